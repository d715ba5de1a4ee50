package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require blesize

namespace eval ::coupling_test {
    namespace import ::tcltest::*

    variable corner {name tt_85 process tt temp 85}

    variable log [join {
        {Measurements for Transient Analysis}
        {}
        {low_rbl0_3          =  1.190000e+00 at=  2.000000e-09}
        {low_rbl1_3          =  1.164566e+00 at=  1.050000e-09}
        {}
    } \n]

    proc rounded {falls} {
        return [dict map {net fall} $falls {format %.6f $fall}]
    }

    proc deck {case} {
        variable corner
        return [::blesize::coupling::deck $case rf_array.spice sky130.lib.spice $corner 1.2 2 1]
    }

    # The array's ports and the nets the deck gives them.
    proc array_nets {text} {
        regexp -line {^Xarray (.*) rf_array$} $text -> nets
        set found [dict create]
        foreach port [::blesize::rf_array::ports 2 1] net $nets {
            dict set found [lindex $port 0] $net
        }
        return $found
    }

    # Initial conditions as node and value.
    proc initial {text} {
        set found [dict create]
        foreach {all node value} [regexp -all -inline {v\((\S+)\)=(\S+)} [join [regexp -all -inline -line {^\.ic .*$} $text] \n]] {
            dict set found $node $value
        }
        return $found
    }

    # NODES
    test coupling-node "bus bits become lower case nodes with the index after an underscore" -body {
        lmap net {RBL1[7] WWLAB[12] VDD RBL0} {::blesize::coupling::node $net}
    } -result {rbl1_7 wwlab_12 vdd rbl0}

    # FALLS
    test coupling-falls "each holding bitline falls from VDD to its measured least voltage" -body {
        variable log
        rounded [::blesize::coupling::falls $log {RBL0[3] RBL1[3]} 1.2]
    } -result {{RBL0[3]} 0.010000 {RBL1[3]} 0.035434}

    test coupling-falls-missing "a holding bitline without its measure fails" -body {
        variable log
        ::blesize::coupling::falls $log {RBL1[3] RBL1[4]} 1.2
    } -returnCodes error -result {no measure of RBL1[4]}

    test coupling-falls-nan "a measure of nan fails" -body {
        ::blesize::coupling::falls "low_rbl1_3          =  nan at=  1.050000e-09\n" {RBL1[3]} 1.2
    } -returnCodes error -result {the measure of rbl1_3 is 'nan', not a number}

    test coupling-falls-garbled "a garbled measure fails" -body {
        ::blesize::coupling::falls "low_rbl1_3          =  1.1x at=  1.050000e-09\n" {RBL1[3]} 1.2
    } -returnCodes error -result {the measure of rbl1_3 is '1.1x', not a number}

    test coupling-falls-twice "a measure given twice fails" -body {
        variable log
        ::blesize::coupling::falls "$log\nlow_rbl1_3          =  1.170000e+00 at=  1.100000e-09\n" {RBL1[3]} 1.2
    } -returnCodes error -result {the measure of rbl1_3 is given twice}

    test coupling-falls-empty "an empty log fails" -body {
        ::blesize::coupling::falls "" {RBL1[3]} 1.2
    } -returnCodes error -result {no measure of RBL1[3]}

    # LARGEST FALL
    test coupling-largest-first-case "the largest fall in the first case" -body {
        ::blesize::coupling::largest {writes {RBL0[0] 0.030 RBL1[0] 0.010} read0 {RBL1[0] 0.020}}
    } -result {writes {RBL0[0]} 0.030}

    test coupling-largest-second-case "the largest fall in the second case" -body {
        ::blesize::coupling::largest {writes {RBL0[0] 0.010 RBL1[0] 0.020} read0 {RBL1[0] 0.030}}
    } -result {read0 {RBL1[0]} 0.030}

    test coupling-largest-first-bitline "the largest fall on the first bitline of a case" -body {
        ::blesize::coupling::largest {read1 {RBL0[0] 0.030 RBL0[3] 0.020 RBL0[7] 0.010}}
    } -result {read1 {RBL0[0]} 0.030}

    test coupling-largest-last-bitline "the largest fall on the last bitline of a case" -body {
        ::blesize::coupling::largest {read1 {RBL0[0] 0.010 RBL0[3] 0.020 RBL0[7] 0.030}}
    } -result {read1 {RBL0[7]} 0.030}

    test coupling-largest-empty "no falls fail" -body {
        ::blesize::coupling::largest {}
    } -returnCodes error -result {no bitline was measured}

    test coupling-largest-empty-case "a case without falls alone fails" -body {
        ::blesize::coupling::largest {writes {}}
    } -returnCodes error -result {no bitline was measured}

    # AIM
    test coupling-meets "a fall meets the aim up to 3% of VDD" -body {
        lmap fall {0.036 0.03601 0.0359} {::blesize::coupling::meets $fall 1.2 3.0}
    } -result {1 0 1}

    # HOLDING BITLINES
    test coupling-holding-writes "both read bitlines of every bit hold while the write bitlines fall" -body {
        ::blesize::coupling::bitlines writes hold 8
    } -result {{RBL0[0]} {RBL0[1]} {RBL0[2]} {RBL0[3]} {RBL0[4]} {RBL0[5]} {RBL0[6]} {RBL0[7]} {RBL1[0]} {RBL1[1]} {RBL1[2]} {RBL1[3]} {RBL1[4]} {RBL1[5]} {RBL1[6]} {RBL1[7]}}

    test coupling-holding-read0 "RBL1 holds while port 0 reads" -body {
        ::blesize::coupling::bitlines read0 hold 8
    } -result {{RBL1[0]} {RBL1[1]} {RBL1[2]} {RBL1[3]} {RBL1[4]} {RBL1[5]} {RBL1[6]} {RBL1[7]}}

    test coupling-discharge-read0 "port 0 discharges RBL0 while port 1 holds RBL1; writes discharge nothing" -body {
        list [::blesize::coupling::bitlines read0 discharge 2] [::blesize::coupling::bitlines writes discharge 2]
    } -result {{{RBL0[0]} {RBL0[1]}} {}}

    # DISCHARGED BITLINES
    test coupling-discharged "bitlines that end below half of VDD pass" -body {
        ::blesize::coupling::check_discharged "end_rbl0_3 = 5.990000e-01\nend_rbl0_4 = 1.0e-03\n" {RBL0[3] RBL0[4]} 1.2
    } -result {}

    test coupling-discharged-half "a bitline that ends at half of VDD fails, in either place" -body {
        list [catch {::blesize::coupling::check_discharged "end_rbl0_3 = 6.0e-01\nend_rbl0_4 = 1.0e-03\n" {RBL0[3] RBL0[4]} 1.2} first] $first \
            [catch {::blesize::coupling::check_discharged "end_rbl0_3 = 1.0e-03\nend_rbl0_4 = 6.0e-01\n" {RBL0[3] RBL0[4]} 1.2} second] $second
    } -result {1 {RBL0[3] ends at 6.0e-01 V, not below 0.6 V, so its read did not discharge it} 1 {RBL0[4] ends at 6.0e-01 V, not below 0.6 V, so its read did not discharge it}}

    test coupling-discharged-missing "a discharging bitline without its measure fails" -body {
        ::blesize::coupling::check_discharged "low_rbl0_3 = 1.0e-03\n" {RBL0[3]} 1.2
    } -returnCodes error -result {no measure of RBL0[3]}

    test coupling-discharged-garbled "a garbled end voltage fails" -body {
        ::blesize::coupling::check_discharged "end_rbl0_3 = -nan\n" {RBL0[3]} 1.2
    } -returnCodes error -result {the measure of rbl0_3 is '-nan', not a number}

    # PORT ORDER
    proc header {ports} {
        return "* rf_array\n.subckt rf_array [join [lrange $ports 0 9]]\n+ [join [lrange $ports 10 end]]\nX0 a b c d m\n.ends\n"
    }

    test coupling-ports "an extracted netlist with rf_array's ports in order passes, over a continued line" -body {
        ::blesize::coupling::check_ports [header [lmap port [::blesize::rf_array::ports 2 1] {lindex $port 0}]] 2 1
    } -result {}

    test coupling-ports-swapped "two ports swapped fail" -body {
        set names [lmap port [::blesize::rf_array::ports 2 1] {lindex $port 0}]
        set names [lreplace $names 12 13 [lindex $names 13] [lindex $names 12]]
        ::blesize::coupling::check_ports [header $names] 2 1
    } -returnCodes error -result {the netlist's rf_array ports are not in the order of rf_array's 2 words of 1 bits}

    test coupling-ports-shape "a netlist of another shape fails" -body {
        ::blesize::coupling::check_ports [header [lmap port [::blesize::rf_array::ports 2 1] {lindex $port 0}]] 4 1
    } -returnCodes error -result {the netlist's rf_array ports are not in the order of rf_array's 4 words of 1 bits}

    test coupling-ports-none "a netlist without rf_array fails" -body {
        ::blesize::coupling::check_ports "* empty\n" 2 1
    } -returnCodes error -result {the netlist holds no .subckt rf_array}

    # DECK
    test coupling-deck-array "one array with a net for each of its ports" -body {
        set lines [regexp -all -inline -line {^Xarray .*$} [deck writes]]
        list [llength $lines] [expr {[llength [lindex $lines 0]] - 2}] [llength [::blesize::rf_array::ports 2 1]]
    } -result {1 18 18}

    test coupling-deck-writes "writes: a switch per read bitline, the write bitlines fall, every cell stores 0" -body {
        set text [deck writes]
        list [regexp -all -inline -line {^S\S+ \S+ vdd pre 0 release$} $text] \
            [regexp -all -inline -line {^Vwbl .*$} $text] [initial $text] \
            [lmap port {WBLA[0] WBLB[0] RBL0[0] RBL1[0] RWL0[0] RWL1[1]} {dict get [array_nets $text] $port}]
    } -result {{{Srbl0_0 rbl0_0 vdd pre 0 release} {Srbl1_0 rbl1_0 vdd pre 0 release}} {{Vwbl wbl 0 PWL(0 1.2 1.0n 1.2 1.05n 0)}} {xarray.xword0_bit0_q 0 xarray.xword0_bit0_qb 1.2 xarray.xword1_bit0_q 0 xarray.xword1_bit0_qb 1.2} {wbl wbl rbl0_0 rbl1_0 off off}}

    test coupling-deck-read0 "read0: word 1 stores 1, port 0 reads word 0 and port 1 reads word 1" -body {
        set text [deck read0]
        set nets [array_nets $text]
        list [initial $text] [lmap port {RWL0[0] RWL0[1] RWL1[0] RWL1[1]} {dict get $nets $port}] \
            [regexp -all -inline -line {^Vwbl .*$} $text]
    } -result {{xarray.xword0_bit0_q 0 xarray.xword0_bit0_qb 1.2 xarray.xword1_bit0_q 1.2 xarray.xword1_bit0_qb 0} {read off off read} {{Vwbl wbl 0 1.2}}}

    test coupling-deck-read1 "read1: port 1 reads word 0 and port 0 reads word 1" -body {
        lmap port {RWL0[0] RWL0[1] RWL1[0] RWL1[1]} {dict get [array_nets [deck read1]] $port}
    } -result {off read read off}

    test coupling-deck-wordlines "write wordlines stay off, their complements at VDD" -body {
        set nets [array_nets [deck writes]]
        lmap port {WWLA[0] WWLB[1] WWLAB[0] WWLBB[1] VDD VSS} {dict get $nets $port}
    } -result {off off offb offb vdd vss}

    test coupling-deck-measures "each case measures the bitlines that must hold" -body {
        set found {}
        foreach case {writes read0 read1} {
            set names [lmap {line name} [regexp -all -inline -line {^meas tran low_(\S+) min } [deck $case]] {set name}]
            lappend found [expr {$names eq [lmap net [::blesize::coupling::bitlines $case hold 1] {::blesize::coupling::node $net}]}] $names
        }
        set found
    } -result {1 {rbl0_0 rbl1_0} 1 rbl1_0 1 rbl0_0}

    test coupling-deck-ends "each read case measures where its discharging bitlines end" -body {
        lmap case {writes read0 read1} {
            lmap {line name} [regexp -all -inline -line {^meas tran end_(\S+) find v\(\S+\) at=4.0n$} [deck $case]] {set name}
        }
    } -result {{} rbl0_0 rbl1_0}

    test coupling-deck-unknown "an unknown case fails" -body {
        deck reads
    } -returnCodes error -result {unknown case 'reads'; the cases are writes read0 read1}

    cleanupTests
}
namespace delete ::coupling_test
