package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require blesize

namespace eval ::drivers_test {
    namespace import ::tcltest::*

    variable typical {drv1_n {w 0.6 l 0.15} drv1_p {w 1.2 l 0.35} drv2_n {w 2.0 l 0.15} drv2_p {w 4.0 l 0.35}}
    variable least {drv1_n {w 0.42 l 0.15} drv1_p {w 0.42 l 0.35} drv2_n {w 0.42 l 0.15} drv2_p {w 0.42 l 0.35}}
    variable large {drv1_n {w 1.0 l 0.15} drv1_p {w 2.0 l 0.35} drv2_n {w 4.0 l 0.15} drv2_p {w 8.0 l 0.35}}
    variable four {
        drv1_n {w 0.6 l 0.15} drv1_p {w 1.2 l 0.35} drv2_n {w 1.0 l 0.15} drv2_p {w 2.0 l 0.35}
        drv3_n {w 2.0 l 0.15} drv3_p {w 4.0 l 0.35} drv4_n {w 4.0 l 0.15} drv4_p {w 8.0 l 0.35}
    }
    # The bitcell of the array built from the committed spec.
    variable bitcell {
        fwd_n {w 0.42 l 0.15} fwd_p {w 0.70 l 0.35} fb_n {w 0.42 l 1.48} fb_p {w 0.42 l 0.35}
        wa_n {w 0.42 l 0.15} wa_p {w 1.50 l 0.35} wb_n {w 0.42 l 0.15} wb_p {w 1.50 l 0.35}
        r0_t {w 0.94 l 0.15} r0_b {w 0.94 l 0.15} r1_t {w 0.94 l 0.15} r1_b {w 0.94 l 0.15}
    }

    proc with {device key value} {
        variable typical
        set sizes $typical
        dict set sizes $device $key $value
        return $sizes
    }

    proc chain {sizes} {
        return [::blesize::rf_write_driver::gates [expr {[dict size $sizes] / 2}]]
    }

    proc refusal {sizes {gates {}}} {
        if {$gates eq ""} {
            set gates [::blesize::rf_write_driver::gates 2]
        }
        set failed [catch {::blesize::rf_write_driver::drawing::check_sizes $gates $sizes} message]
        return [list $failed $message]
    }

    proc plan {sizes} {
        set gates [chain $sizes]
        return [::blesize::rf_write_driver::drawing::plan $gates [::blesize::rf_write_driver::drawing::check_sizes $gates $sizes]]
    }

    proc decks {sizes} {
        return [lmap deck [dict get [plan $sizes] decks] {dict get $deck stages}]
    }

    # PORTS AND NETS
    test drivers-ports "8 columns have 34 ports, data in, bitlines out, in order" -body {
        set ports [::blesize::rf_write_drivers::ports 8]
        list [llength $ports] [lrange $ports 0 1] [lindex $ports 8] [lindex $ports 16] [lindex $ports 31] [lrange $ports end-1 end]
    } -result {34 {{{DA[0]} in} {{DA[1]} in}} {{DB[0]} in} {{WBLA[0]} out} {{WBLB[7]} out} {{VDD inout} {VSS inout}}}

    foreach bits {0 -1 2.5 8x {}} {
        test drivers-bits-[string map {- minus . point} $bits] "a bit count of '$bits' is refused" -body {
            list [catch {::blesize::rf_write_drivers::ports $bits} message] $message \
                [catch {::blesize::rf_write_drivers::layout [::blesize::rf_write_driver::gates 2] $::drivers_test::typical \
                    $::drivers_test::bitcell $bits} message] $message
        } -result [list 1 "rf_write_drivers: bits '$bits' is not a positive whole number" \
            1 "rf_write_drivers: bits '$bits' is not a positive whole number"]
    }

    test drivers-bits-one "one column is the least" -body {
        llength [::blesize::rf_write_drivers::ports 1]
    } -result 6

    test drivers-nets "each column's drivers take their port's data and bitline and share the supplies" -body {
        list [::blesize::rf_write_drivers::instance_name 3 A] [::blesize::rf_write_drivers::nets 3 A] \
            [::blesize::rf_write_drivers::instance_name 7 B] [::blesize::rf_write_drivers::nets 7 B]
    } -result {xdriver3_a {D {DA[3]} WBL {WBLA[3]} VDD VDD VSS VSS} xdriver7_b {D {DB[7]} WBL {WBLB[7]} VDD VDD VSS VSS}}

    test drivers-schematic "the schematic places both drivers of every column on their nets" -body {
        set text [::blesize::rf_write_drivers::schematic 2]
        list [regexp -all {C \{rf_write_driver.sym\}} $text] \
            [regexp -all -line {^C \S+ \S+ \S+ 0 0 \{name=(xdriver\d_[ab])\}$} $text] \
            [regexp {name=l_xdriver1_b_D lab=DB\[1\]} $text] [regexp {name=l_xdriver1_a_WBL lab=WBLA\[1\]} $text]
    } -result {4 4 1 1}

    # SIZE CHECKS
    dict for {device limit} [::blesize::rf_write_driver::drawing::limits {drv1 drv2}] {
        foreach key {w l} {
            lassign [dict get $limit $key] low high
            foreach value [list [format %.3f [expr {$low - 0.005}]] [format %.3f [expr {$high + 0.005}]]] {
                test drivers-size-$device-$key-$value "rf_write_driver refuses $device $key $value um, naming the device" -body {
                    lassign [refusal [with $device $key $value]] failed message
                    list $failed [string match "rf_write_driver: device $device: $key*outside*" $message]
                } -result {1 1}
            }
        }
    }

    test drivers-size-garbled "a size that is not a number is refused" -body {
        refusal [with drv2_p w 4.0x]
    } -result {1 {rf_write_driver: device drv2_p: w '4.0x' is not a number}}

    test drivers-size-grid "a size off the 5 nm grid is refused" -body {
        refusal [with drv1_n w 0.603]
    } -result {1 {rf_write_driver: device drv1_n: w 0.603 um is not on the 0.005 um grid}}

    test drivers-size-missing "a missing device is refused" -body {
        variable typical
        refusal [dict remove $typical drv2_p]
    } -result {1 {rf_write_driver: device drv2_p has no size}}

    test drivers-size-not-dict "sizes that are not a dict are refused" -body {
        refusal {drv1_n {w 0.6 l 0.15} drv1_p}
    } -result {1 {rf_write_driver: the sizes are not a dict of devices}}

    test drivers-size-unknown "a device of no inverter of the chain is refused" -body {
        variable typical
        refusal [dict merge $typical {drv3_n {w 1.0 l 0.15}}]
    } -result {1 {rf_write_driver: unknown device drv3_n}}

    test drivers-gates-odd "an odd count of inverters is refused" -body {
        refusal {} [lrange [::blesize::rf_write_driver::gates 4] 0 2]
    } -result {1 {rf_write_driver: 3 inverters are not an even count of two or more}}

    test drivers-gates-kind "a gate that is not an inverter is refused" -body {
        refusal {} [list [dict create kind nand2 name drv1 in {D E} out D_1] [dict create kind inv name drv2 in D_1 out WBL]]
    } -result {1 {rf_write_driver: gate drv1 is a nand2, not an inverter}}

    # FINGERS
    test drivers-fingers-wider "the wider device sets the finger count, either way round" -body {
        set sizes {a_n {w 2000} a_p {w 4000} b_n {w 4000} b_p {w 2000}}
        list [::blesize::rf_write_driver::drawing::finger_count $sizes a 1000] \
            [::blesize::rf_write_driver::drawing::finger_count $sizes b 1000]
    } -result {4 4}

    test drivers-fingers-narrower "the narrower device bounds the finger count, either way round" -body {
        set sizes {a_n {w 600} a_p {w 4000} b_n {w 4000} b_p {w 900}}
        list [::blesize::rf_write_driver::drawing::finger_count $sizes a 1000] \
            [::blesize::rf_write_driver::drawing::finger_count $sizes b 1000]
    } -result {1 2}

    test drivers-terminals "the first stage of odd fingers starts on its output and shares its supply" -body {
        ::blesize::rf_write_driver::drawing::terminals {drv1 drv2} {1 2}
    } -result {{term O 1 drv1} {gate drv1 1} {term S 2 drv1} {gate drv2 1} {term O 3 drv2} {gate drv2 2} {term S 4 drv2}}

    test drivers-terminals-break "every stage that ends on its output breaks the diffusion before the next" -body {
        lsearch -all [::blesize::rf_write_driver::drawing::terminals {drv1 drv2 drv3 drv4} {1 1 1 1}] break
    } -result {5 9}

    # LAYOUT
    foreach name {least large} {
        test drivers-layout-$name "the $name sizes give a driver and a strip script" -body {
            set sizes [set ::drivers_test::$name]
            set gates [::drivers_test::chain $sizes]
            set cell [::blesize::rf_write_driver::layout $gates $sizes]
            set strip [::blesize::rf_write_drivers::layout $gates $sizes $::drivers_test::bitcell 8]
            list [lindex [split $cell \n] 0] [regexp -all -line {^port make \d+$} $cell] [regexp {save rf_write_driver\n} $cell] \
                [regexp -all -line {^getcell rf_write_driver$} $strip] [regexp -all -line {^getcell rf_write_driver v$} $strip] \
                [regexp -all -line {^port make \d+$} $strip] [regexp -all -line {^addpath ../rf_write_driver$} $strip]
        } -result {{# rf_write_driver layout, generated by blesize from the sizing of the write driver} 4 1 8 8 34 1}
    }

    test drivers-decks-one "two inverters fit in one deck of the column" -body {
        variable large
        decks $large
    } -result {{drv1 drv2}}

    test drivers-decks-two "four inverters that do not fit one deck are split over two, joined by the link" -body {
        variable four
        set text [::blesize::rf_write_driver::layout [chain $four] $four]
        list [decks $four] [regexp -all {paint via1} $text]
    } -result {{{drv1 drv2} {drv3 drv4}} 4}

    test drivers-decks-split "the decks split where the cell comes out lowest, for a growing and a shrinking chain" -body {
        variable four
        set widths [lmap {device size} $four {dict get $size w}]
        set shrinking {}
        foreach {device size} $four w [lreverse $widths] {
            dict set shrinking $device [dict replace $size w $w]
        }
        lmap sizes [list $four $shrinking] {
            set checked [::blesize::rf_write_driver::drawing::check_sizes [::drivers_test::chain $sizes] $sizes]
            set plan [::drivers_test::plan $sizes]
            set heights {}
            foreach split {1 2 3} {
                set stages {drv1 drv2 drv3 drv4}
                set lower [::blesize::rf_write_driver::drawing::deck $checked [lrange $stages 0 $split-1] D LINK]
                set upper [::blesize::rf_write_driver::drawing::deck $checked [lrange $stages $split end] LINK WBL]
                if {[llength $lower] && [llength $upper]} {
                    lappend heights [expr {[dict get $lower height] + [dict get $upper height]}]
                }
            }
            expr {[llength $heights] > 1 && [dict get $plan height] == [tcl::mathfunc::min {*}$heights]}
        }
    } -result {1 1}

    test drivers-decks-none "inverters too wide for two decks are refused" -body {
        set sizes {}
        foreach stage {drv1 drv2 drv3 drv4} {
            dict set sizes ${stage}_n {w 8.0 l 0.5}
            dict set sizes ${stage}_p {w 16.0 l 0.7}
        }
        ::blesize::rf_write_driver::layout [chain $sizes] $sizes
    } -returnCodes error -result {rf_write_driver: the inverters do not fit in two decks of 4490 nm with fingers up to 5000 nm}

    # TRACKS
    proc tile {} {
        variable bitcell
        return [::blesize::rf_bitcell::tile::plan [::blesize::rf_bitcell::tile::check_sizes $bitcell]]
    }

    test drivers-tile "the array's columns meet the strip's tracks" -body {
        ::blesize::rf_write_drivers::check_tile [tile]
    } -result {}

    foreach bitline {WBLA WBLB} {
        foreach shift {-5 5} {
            test drivers-tile-$bitline$shift "an array whose $bitline moves $shift nm off its track is refused" -body [string map [list @BITLINE@ $bitline @SHIFT@ $shift] {
                set tile [::drivers_test::tile]
                set x [expr {[dict get $tile columns @BITLINE@] + @SHIFT@}]
                list [catch {::blesize::rf_write_drivers::check_tile [dict set tile columns @BITLINE@ $x]} message] \
                    [string match "rf_write_drivers: the array's @BITLINE@ is at $x nm, not on the strip's track at *" $message]
            }] -result {1 1}
        }
    }

    test drivers-tile-width "an array of another column pitch is refused" -body {
        ::blesize::rf_write_drivers::check_tile [dict set [tile] width 4500]
    } -returnCodes error -result {rf_write_drivers: the bitcell is 4500 nm wide, not the strip's column of 4490 nm}

    test drivers-tile-shield "an array whose VDD shield comes a via pad and a space off the VSS strap passes, 5 nm nearer fails" -body {
        set tile [tile]
        set shields [lmap shield [dict get $tile shields] {
            lassign $shield net x1 x2
            expr {$net eq "VDD" ? [list VDD 1305 1445] : $shield}
        }]
        set pass [::blesize::rf_write_drivers::check_tile [dict replace $tile shields $shields]]
        set shields [lmap shield $shields {
            lassign $shield net x1 x2
            expr {$net eq "VDD" ? [list VDD 1300 1440] : $shield}
        }]
        list $pass [catch {::blesize::rf_write_drivers::check_tile [dict replace $tile shields $shields]} message] $message
    } -result {{} 1 {rf_write_drivers: the array's VDD shield at 1370 nm is too near the VSS strap at 1035 nm}}

    test drivers-clear "a line a metal2 space and a via pad off the strap passes, 5 nm nearer on either side fails" -body {
        set pass [::blesize::rf_write_drivers::check_clear 1035 {RBL0 695 70 RBL1 1375 70}]
        list $pass [catch {::blesize::rf_write_drivers::check_clear 1035 {RBL0 700 70}} message] $message \
            [catch {::blesize::rf_write_drivers::check_clear 1035 {RBL1 1370 70}} message] $message
    } -result {{} 1 {rf_write_drivers: the array's RBL0 at 700 nm is too near the VSS strap at 1035 nm}\
        1 {rf_write_drivers: the array's RBL1 at 1370 nm is too near the VSS strap at 1035 nm}}

    test drivers-tracks-top "no data line or via of the strip comes within a metal2 space and a via pad of the top edge" -body {
        variable least
        set heights [::blesize::rf_write_drivers::heights [plan $least]]
        set top [dict get $heights top]
        lmap key {DA DB WBLA WBLB} {expr {[dict get $heights $key] + 160 <= $top - 160 - 140}}
    } -result {1 1 1 1}
}

namespace delete ::drivers_test
cleanupTests
