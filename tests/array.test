package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require blesize

namespace eval ::array_test {
    namespace import ::tcltest::*

    variable provisional {
        fwd_n {w 0.42 l 0.15} fwd_p {w 0.42 l 0.35} fb_n {w 0.42 l 3.0} fb_p {w 0.42 l 0.7}
        wa_n {w 0.42 l 0.15} wa_p {w 0.84 l 0.35} wb_n {w 0.42 l 0.15} wb_p {w 0.84 l 0.35}
        r0_t {w 0.42 l 0.15} r0_b {w 0.42 l 0.15} r1_t {w 0.42 l 0.15} r1_b {w 0.42 l 0.15}
    }

    # tile of 4520 by 5560 nm
    variable plan [::blesize::rf_bitcell::tile::plan [::blesize::rf_bitcell::tile::check_sizes $provisional]]

    proc names {ports} {
        return [lmap port $ports {lindex $port 0}]
    }

    # PORTS
    test array-ports-count "16 words of 8 bits have 130 ports" -body {
        llength [::blesize::rf_array::ports 16 8]
    } -result 130

    test array-ports-order "row ports word by word, column ports bit by bit, then the supplies" -body {
        set expected {}
        foreach port {WWLA WWLAB WWLB WWLBB RWL0 RWL1} {
            for {set word 0} {$word < 16} {incr word} {
                lappend expected "$port\[$word\]"
            }
        }
        foreach port {WBLA WBLB RBL0 RBL1} {
            for {set bit 0} {$bit < 8} {incr bit} {
                lappend expected "$port\[$bit\]"
            }
        }
        lappend expected VDD VSS
        set names [names [::blesize::rf_array::ports 16 8]]
        list [expr {$names eq $expected}] [lmap index {0 15 16 95 96 127 128 129} {lindex $names $index}]
    } -result {1 {{WWLA[0]} {WWLA[15]} {WWLAB[0]} {RWL1[15]} {WBLA[0]} {RBL1[7]} VDD VSS}}

    test array-ports-directions "wordlines are inputs, bitlines and supplies inout" -body {
        set wrong {}
        set counts [dict create]
        foreach port [::blesize::rf_array::ports 16 8] {
            lassign $port name direction
            dict incr counts $direction
            if {$direction ne ([string match *WL* $name] ? "in" : "inout")} {
                lappend wrong $port
            }
        }
        list $counts $wrong
    } -result {{in 96 inout 34} {}}

    # SHAPE
    test array-shape-zero "no words are refused" -body {
        ::blesize::rf_array::check_shape 0 8
    } -returnCodes error -result {rf_array: words '0' is not a positive whole number}

    test array-shape-text "a word count that is no number is refused" -body {
        ::blesize::rf_array::check_shape sixteen 8
    } -returnCodes error -result {rf_array: words 'sixteen' is not a positive whole number}

    test array-shape-bits "no bits are refused" -body {
        ::blesize::rf_array::check_shape 16 0
    } -returnCodes error -result {rf_array: bits '0' is not a positive whole number}

    test array-shape-odd "an odd word count is refused" -body {
        ::blesize::rf_array::check_shape 3 8
    } -returnCodes error -result {rf_array: 3 words cannot pair their rows about the rails}

    test array-shape-layout "the layout is not written for an odd word count" -body {
        variable provisional
        ::blesize::rf_array::layout $provisional 15 8
    } -returnCodes error -result {rf_array: 15 words cannot pair their rows about the rails}

    # INSTANCES
    test array-nets "a cell takes the row nets of its word and the column nets of its bit" -body {
        set nets [::blesize::rf_array::nets 3 7]
        list [dict size $nets] [lmap port {RBL1 WBLB WWLA WWLBB RWL0 VDD VSS} {dict get $nets $port}]
    } -result {12 {{RBL1[7]} {WBLB[7]} {WWLA[3]} {WWLBB[3]} {RWL0[3]} VDD VSS}}

    test array-instance-name "a cell is named after its word and bit" -body {
        ::blesize::rf_array::instance_name 3 7
    } -result xword3_bit7

    # PLACEMENT
    test array-placement "even words stand upright, odd words are mirrored, one tile apart" -body {
        variable plan
        lmap {word bit} {0 0 1 0 2 7 15 7} {::blesize::rf_array::placement $plan $word $bit}
    } -result {{0 0 0} {0 5560 v} {31640 11120 0} {31640 83400 v}}

    test array-place-box-even "a box of an even word moves up by its rows" -body {
        variable plan
        list [::blesize::rf_array::place_box $plan 0 {10 100 50 400}] [::blesize::rf_array::place_box $plan 2 {10 100 50 400}]
    } -result {{10 100 50 400} {10 11220 50 11520}}

    test array-place-box-odd "a box of an odd word is mirrored within its row" -body {
        variable plan
        list [::blesize::rf_array::place_box $plan 1 {10 100 50 400}] [::blesize::rf_array::place_box $plan 3 {10 100 50 400}]
    } -result {{10 10720 50 11020} {10 21840 50 22140}}

    # PINS
    test array-pins-once "every port has one pin" -body {
        variable plan
        set names [names [::blesize::rf_array::pins $plan 16 8]]
        list [llength $names] [llength [lsort -unique $names]] \
            [expr {[lsort $names] eq [lsort [names [::blesize::rf_array::ports 16 8]]]}]
    } -result {130 130 1}

    test array-pins-edges "each pin lies on the edge where its periphery sits" -body {
        variable plan
        set width [expr {8 * 4520}]
        set height [expr {16 * 5560}]
        set wrong {}
        foreach pin [::blesize::rf_array::pins $plan 16 8] {
            lassign $pin name layer x1 y1 x2 y2
            switch -glob $name {
                RWL* {
                    set good [expr {$x2 <= $width && $x1 >= $width - 200}]
                }
                WWL* {
                    set good [expr {$x1 >= 0 && $x2 <= 200}]
                }
                WBL* {
                    set good [expr {$y1 >= 0 && $y2 <= 5560}]
                }
                RBL* {
                    set good [expr {$y1 >= $height - 5560 && $y2 <= $height}]
                }
                default {
                    set good 1
                }
            }
            if {!$good} {
                lappend wrong $pin
            }
        }
        set wrong
    } -result {}

    test array-pins-rows "wordline pins lie in their word's row, bitline pins in their bit's column" -body {
        variable plan
        set wrong {}
        foreach pin [::blesize::rf_array::pins $plan 16 8] {
            lassign $pin name layer x1 y1 x2 y2
            if {![regexp {^([A-Z0-9]+)\[([0-9]+)\]$} $name -> port index]} {
                continue
            }
            if {[string match *WL* $port]} {
                set good [expr {$y1 >= $index * 5560 && $y2 <= ($index + 1) * 5560}]
            } else {
                set good [expr {$x1 >= $index * 4520 && $x2 <= ($index + 1) * 4520}]
            }
            if {!$good} {
                lappend wrong $pin
            }
        }
        set wrong
    } -result {}

    test array-pins-mirrored "pins in a mirrored row and in the last column" -body {
        variable plan
        set pins [::blesize::rf_array::pins $plan 16 8]
        lmap name {WWLA[1] RWL0[0] RBL1[7] WBLA[0]} {lindex $pins [lsearch -exact -index 0 $pins $name]}
    } -result {{{WWLA[1]} m1 40 9325 180 9465 signal} {{RWL0[0]} m1 35980 685 36120 825 signal} {{RBL1[7]} m2 33745 88780 33885 88920 signal} {{WBLA[0]} m2 2785 40 2925 180 signal}}

    # LAYOUT
    test array-layout-title "the layout script names what it was made from" -body {
        variable provisional
        lindex [split [::blesize::rf_array::layout $provisional 16 8] \n] 0
    } -result {# rf_array layout, generated by blesize from the rf_bitcell tile, 16 words of 8 bits}

    test array-layout-cells "128 cells, the odd words mirrored, each with its own name" -body {
        variable provisional
        set text [::blesize::rf_array::layout $provisional 16 8]
        set names [regexp -all -inline -line {^identify (\S+)$} $text]
        list [regexp -all -line {^getcell rf_bitcell} $text] [regexp -all -line {^getcell rf_bitcell v$} $text] \
            [expr {[llength $names] / 2}] [llength [lsort -unique [dict values $names]]] \
            [string match "*\n# WORD 1\nbox values 0.000um 5.560um 0.000um 5.560um\ngetcell rf_bitcell v\nidentify xword1_bit0\n*" $text]
    } -result {128 64 128 128 1}

    test array-layout-ports "130 ports numbered in order, bracketed names kept whole" -body {
        variable provisional
        set text [::blesize::rf_array::layout $provisional 16 8]
        set numbers [lmap {line number} [regexp -all -inline -line {^port make (\d+)$} $text] {set number}]
        set expected {}
        for {set index 1} {$index <= 130} {incr index} {
            lappend expected $index
        }
        list [llength $numbers] [expr {$numbers eq $expected}] [regexp -all -line {^label \{WWLA\[[0-9]+\]\} c m1$} $text]
    } -result {130 1 16}

    test array-layout-save "the script ends by fixing the array's box and saving the cell and its GDS" -body {
        variable provisional
        set text [::blesize::rf_array::layout $provisional 16 8 build/out]
        set tail "# SAVE\nbox values 0.000um 0.000um 36.160um 88.960um\nproperty FIXED_BBOX \[box values\]\nset here \[pwd\]\ncd build/out\nsave rf_array\ngds write rf_array.gds\ncd \$here\n"
        expr {[string range $text end-[expr {[string length $tail] - 1}] end] eq $tail}
    } -result 1

    test array-smallest "an array of 2 words of 1 bit" -body {
        variable provisional
        set text [::blesize::rf_array::layout $provisional 2 1]
        set schematic [::blesize::rf_array::schematic 2 1]
        list [llength [::blesize::rf_array::ports 2 1]] [regexp -all -line {^getcell rf_bitcell} $text] \
            [regexp -all -line {^getcell rf_bitcell v$} $text] [regexp -all -line {^port make} $text] \
            [::blesize::xschem::schematic_instances $schematic] [llength [::blesize::xschem::schematic_ports $schematic]]
    } -result {18 2 1 18 2 18}

    # SCHEMATIC
    test array-schematic "128 bitcells and a pin for each port" -body {
        set text [::blesize::rf_array::schematic 16 8]
        list [string match "v {xschem version=* generated by blesize}" [lindex [split $text \n] 0]] \
            [regexp -all -line {^C \{rf_bitcell\.sym\} } $text] [::blesize::xschem::schematic_instances $text] \
            [regexp -all -line {^C \{devices/i?o?pin\.sym\} } $text] \
            [expr {[::blesize::xschem::schematic_ports $text] eq [names [::blesize::rf_array::ports 16 8]]}]
    } -result {1 128 128 130 1}

    cleanupTests
}
namespace delete ::array_test
