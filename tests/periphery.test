package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require blesize

namespace eval ::periphery_test {
    namespace import ::tcltest::*

    variable sense {
        pre_p {w 1.20 l 0.35} keep_p {w 0.42 l 1.00} sense_p {w 1.50 l 0.35} sense_n {w 0.42 l 0.15}
    }
    variable latch {
        clk_p {w 0.84 l 0.35} clk_n {w 0.42 l 0.15} in_pd {w 1.00 l 0.35} in_pc {w 1.00 l 0.35}
        in_nc {w 0.50 l 0.15} in_nd {w 0.50 l 0.15} fwd_p {w 2.00 l 0.35} fwd_n {w 1.00 l 0.15}
        fb_pd {w 0.42 l 0.35} fb_pc {w 0.42 l 0.35} fb_nc {w 0.42 l 0.15} fb_nd {w 0.42 l 0.15}
        out_p {w 6.00 l 0.35} out_n {w 3.00 l 0.15}
    }

    proc with {cell device key value} {
        variable $cell
        set sizes [set $cell]
        dict set sizes $device $key $value
        return $sizes
    }

    proc refusal {cell sizes} {
        set failed [catch {::blesize::${cell}::drawing::check_sizes $sizes} message]
        return [list $failed $message]
    }

    # SIZE CHECKS
    foreach {cell short} {rf_read_sense sense rf_read_latch latch} {
        dict for {device limit} [::blesize::${cell}::drawing::limits] {
            foreach key {w l} {
                lassign [dict get $limit $key] least most
                foreach value [list [format %.3f [expr {$least - 0.005}]] [format %.3f [expr {$most + 0.005}]]] {
                    test periphery-size-$device-$key-$value "$cell refuses $device $key $value um, naming the device" -body {
                        lassign [refusal $cell [with $short $device $key $value]] failed message
                        list $failed [string match "$cell: device $device: $key*outside*" $message]
                    } -result {1 1}
                }
                foreach value [list $least $most] {
                    test periphery-size-$device-$key-$value-limit "$cell takes $device $key $value um at the limit" -body {
                        dict get [::blesize::${cell}::drawing::check_sizes [with $short $device $key $value]] $device $key
                    } -result [expr {round($value * 1000)}]
                }
            }
        }
    }

    test periphery-size-missing "a sizes dict without a device is refused" -body {
        variable sense
        refusal rf_read_sense [dict remove $sense keep_p]
    } -result {1 {rf_read_sense: device keep_p has no size}}

    test periphery-size-no-w "a device without w is refused" -body {
        refusal rf_read_latch [with latch out_n w {}]
    } -result {1 {rf_read_latch: device out_n: w '' is not a number}}

    test periphery-size-no-key "a size without l is refused" -body {
        variable latch
        set sizes $latch
        refusal rf_read_latch [dict set sizes fb_nd {w 0.42}]
    } -result {1 {rf_read_latch: device fb_nd has no l}}

    test periphery-size-garbled "a size that is no number is refused" -body {
        refusal rf_read_sense [with sense sense_n l 0.1S]
    } -result {1 {rf_read_sense: device sense_n: l '0.1S' is not a number}}

    test periphery-size-off-grid "a size off the 5 nm grid is refused" -body {
        refusal rf_read_latch [with latch fwd_p w 2.002]
    } -result {1 {rf_read_latch: device fwd_p: w 2.002 um is not on the 0.005 um grid}}

    test periphery-size-unknown "an unknown device is refused" -body {
        variable sense
        set sizes $sense
        refusal rf_read_sense [dict set sizes keep_n {w 0.42 l 0.15}]
    } -result {1 {rf_read_sense: unknown device keep_n}}

    test periphery-size-not-dict "sizes that are no dict are refused" -body {
        refusal rf_read_sense {pre_p {w 1.2 l 0.35} keep_p}
    } -result {1 {rf_read_sense: the sizes are not a dict of devices}}

    test periphery-layout-refuses-first "no script is written for a size out of range" -body {
        list [catch {::blesize::rf_read_sense::layout [with sense keep_p l 2.005]} message] $message \
            [catch {::blesize::rf_read_latch::layout [with latch out_p w 10.005]} message] $message
    } -result {1 {rf_read_sense: device keep_p: l 2.005 um is outside 0.35 to 2.0 um} 1 {rf_read_latch: device out_p: w 10.005 um is outside 0.42 to 10.0 um}}

    # FINGERS
    test periphery-fingers-limit "a device at the finger limit is one finger, just past it two" -body {
        list [::blesize::periphery::fingers 5000] [::blesize::periphery::fingers 5005] [::blesize::periphery::fingers 9995]
    } -result {5000 {2500 2505} {4995 5000}}

    test periphery-fingers-narrow "a split into fingers under the kit's least width is refused" -body {
        ::blesize::periphery::fingers 800 2
    } -returnCodes error -result {a device of 800 nm cannot be split into 2 fingers of at least 420 nm}

    test periphery-finger-gates "fingers are named after their device and keep its length" -body {
        ::blesize::periphery::finger_gates {out_p {w 6000 l 350}} out_p
    } -result {out_p.1 {w 3000 l 350} out_p.2 {w 3000 l 350}}

    # ROWS
    proc starts {gates elements} {
        set row [::blesize::periphery::row $gates nfet_01v8_lvt 0 0 $elements]
        return [lmap gate {a b} {lindex [::blesize::periphery::gate_box $row $gate] 0}]
    }

    test periphery-aligned-both-orders "aligned rows put their gates at the same x, the longer gate either side" -body {
        set elements {{end S} {gate a} {contact M} {gate b} {end D}}
        set short {a {w 420 l 150} b {w 420 l 150}}
        set long {a {w 420 l 500} b {w 840 l 150}}
        set result {}
        foreach {first second} [list $short $long $long $short] {
            lassign [::blesize::periphery::aligned $first $elements $second $elements] one two
            lappend result [starts $first $one] [starts $second $two]
        }
        set result
    } -result {{285 1110} {285 1110} {285 1110} {285 1110}}

    test periphery-row-unknown "a row with a gate that has no size is refused" -body {
        ::blesize::periphery::row {a {w 420 l 150}} nfet_01v8_lvt 0 0 {{end S} {gate b} {end D}}
    } -returnCodes error -result {row: no size for gate b}

    test periphery-gate-contact-near "a gate contact inside its row's clearance is refused" -body {
        set row [::blesize::periphery::row {a {w 420 l 150}} nfet_01v8_lvt 0 0 {{end S} {gate a} {end D}}]
        ::blesize::periphery::gate_contact $row a 285 500
    } -returnCodes error -result {gate contact of a at 500 nm is too near its row}

    # SCRIPTS
    foreach {cell short} {rf_read_sense sense rf_read_latch latch} {
        test periphery-script-$cell "$cell's script names its maker, checks the kit, fixes a box on the 10 nm grid and saves" -body {
            variable $short
            set text [::blesize::${cell}::layout [set $short] .]
            set lines [split $text \n]
            regexp {box values 0.000um 0.000um ([0-9.]+)um ([0-9.]+)um\nproperty FIXED_BBOX} $text - width height
            list [string match "# $cell layout, generated by blesize from *" [lindex $lines 0]] \
                [string match "*tech name*sky130A*" [lindex $lines 1]] $width [expr {round($height * 1000) % 10}] \
                [regexp -all -line {^port make} $text] [lrange $lines end-4 end-1]
        } -result [list 1 1 4.490 0 5 [list "cd ." "save $cell" "gds write $cell.gds" "cd \$here"]]
    }

    # STRIP
    test periphery-heads-ports "8 columns have 38 ports in order" -body {
        set names [lmap port [::blesize::rf_read_heads::ports 8] {lindex $port 0}]
        list [llength $names] [lmap index {0 3 4 11 12 20 35 36 37} {lindex $names $index}]
    } -result {38 {PCHB0 RCLKD1 {RBL0[0]} {RBL0[7]} {RBL1[0]} {R0_DATA[0]} {R1_DATA[7]} VDD VSS}}

    test periphery-heads-bits "no bits are refused" -body {
        ::blesize::rf_read_heads::ports 0
    } -returnCodes error -result {rf_read_heads: bits '0' is not a positive whole number}

    test periphery-heads-cells "each column stacks two sense cells and two latches, every second row mirrored" -body {
        variable sense
        variable latch
        set text [::blesize::rf_read_heads::layout $sense $latch 2]
        list [regexp -all -line {^getcell rf_read_sense$} $text] [regexp -all -line {^getcell rf_read_sense v$} $text] \
            [regexp -all -line {^getcell rf_read_latch$} $text] [regexp -all -line {^getcell rf_read_latch v$} $text] \
            [regexp -all -line {^identify xlatch1_bit1$} $text] [regexp -all -line {^port make} $text] \
            [lrange [split $text \n] 2 4]
    } -result {2 2 2 2 1 14 {{drc off} {snap internal} {addpath ../rf_read_sense}}}

    cleanupTests
}
namespace delete ::periphery_test
