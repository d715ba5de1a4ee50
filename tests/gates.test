package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require blesize

namespace eval ::gates_test {
    namespace import ::tcltest::*

    variable stages {margin 2 word 3 latch 4 precharge 2}

    # Every device of a gate list at one size for each type.
    proc sizes_of {gates n p} {
        set sizes [dict create]
        dict for {device connection} [::blesize::gates::connections $gates] {
            dict set sizes $device [expr {[lindex $connection 0] eq "nfet" ? $n : $p}]
        }
        return $sizes
    }

    proc predecoder {} {
        return [::blesize::rf_read_predecode::gates]
    }

    proc control {} {
        variable stages
        return [::blesize::rf_read_control::gates $stages 107.84]
    }

    proc typical {gates} {
        return [sizes_of $gates {w 1.00 l 0.15} {w 1.80 l 0.35}]
    }

    proc refusal {gates sizes} {
        set failed [catch {::blesize::gates::drawing::check_sizes rf_read_predecode $gates $sizes} message]
        return [list $failed $message]
    }

    proc with {sizes device key value} {
        dict set sizes $device $key $value
        return $sizes
    }

    # SIZE CHECKS
    test gates-size-missing "a sizes dict without a device is refused" -body {
        refusal [predecoder] [dict remove [typical [predecoder]] drv2_p]
    } -result {1 {rf_read_predecode: device drv2_p has no size}}

    test gates-size-wide-nfet "an nfet past 8 um is refused, naming the device" -body {
        refusal [predecoder] [with [typical [predecoder]] nand1_nb w 8.005]
    } -result {1 {rf_read_predecode: device nand1_nb: w 8.005 um is outside 0.42 to 8.0 um}}

    test gates-size-wide-pfet "a pfet past 16 um is refused, naming the device" -body {
        refusal [predecoder] [with [typical [predecoder]] drv0_p w 16.005]
    } -result {1 {rf_read_predecode: device drv0_p: w 16.005 um is outside 0.42 to 16.0 um}}

    test gates-size-short-pfet "a pfet under 0.35 um long is refused" -body {
        refusal [predecoder] [with [typical [predecoder]] rx1_p l 0.15]
    } -result {1 {rf_read_predecode: device rx1_p: l 0.15 um is outside 0.35 to 0.7 um}}

    test gates-size-off-grid "a size off the 5 nm grid is refused" -body {
        refusal [predecoder] [with [typical [predecoder]] tx0_n w 1.002]
    } -result {1 {rf_read_predecode: device tx0_n: w 1.002 um is not on the 0.005 um grid}}

    test gates-size-unknown "an unknown device is refused" -body {
        refusal [predecoder] [dict set [typical [predecoder]] drv4_n {w 1.0 l 0.15}]
    } -result {1 {rf_read_predecode: unknown device drv4_n}}

    test gates-size-limits "every device is taken at the least and the most sizes" -body {
        set gates [control]
        list [dict size [::blesize::gates::drawing::check_sizes rf_read_control $gates [sizes_of $gates {w 0.42 l 0.15} {w 0.42 l 0.35}]]] \
            [dict get [::blesize::gates::drawing::check_sizes rf_read_control $gates [sizes_of $gates {w 8.0 l 0.5} {w 16.0 l 0.7}]] copy_pb]
    } -result {77 {w 16000 l 700 type pfet_01v8_lvt}}

    test gates-layout-refuses-first "no script is written for a size out of range" -body {
        list [catch {::blesize::rf_read_predecode::layout [with [typical [predecoder]] drv3_n l 0.505]} message] $message \
            [catch {::blesize::rf_read_control::layout [control] [dict remove [typical [control]] gates_n]} message] $message
    } -result {1 {rf_read_predecode: device drv3_n: l 0.505 um is outside 0.15 to 0.5 um} 1 {rf_read_control: device gates_n has no size}}

    # UNITS
    proc unit_of {kind in out sizes} {
        set gate [dict create kind $kind name g in $in out $out]
        set checked [::blesize::gates::drawing::check_sizes test [list $gate] $sizes]
        return [::blesize::gates::drawing::unit test $gate $checked]
    }

    proc shape {unit} {
        set rows {}
        foreach row {n p} {
            lappend rows [llength [lmap column [dict get $unit columns] {expr {[dict get $column $row] eq "" ? [continue] : 1}}]]
        }
        return [list [llength [dict get $unit columns]] {*}$rows]
    }

    test gates-unit-driver "a clock driver of 6 and 12 um takes three fingers in both rows" -body {
        set unit [unit_of inv A Y {g_n {w 6.0 l 0.15} g_p {w 12.0 l 0.35}}]
        list [shape $unit] [dict get $unit nets]
    } -result {{3 3 3} {n {VSS Y VSS Y} p {VDD Y VDD Y}}}

    test gates-unit-skewed "a narrow device beside a wide one keeps the kit's least finger" -body {
        set unit [unit_of inv A Y {g_n {w 0.42 l 0.15} g_p {w 16.0 l 0.35}}]
        list [shape $unit] [dict get $unit nets n]
    } -result {{4 1 4} {VSS Y {} {} {}}}

    test gates-unit-nand "a NAND of one finger each leaves its middle node uncontacted" -body {
        set unit [unit_of nand2 {A B} Y {g_na {w 1.0 l 0.15} g_nb {w 1.0 l 0.15} g_pa {w 1.0 l 0.35} g_pb {w 1.0 l 0.35}}]
        list [shape $unit] [dict get $unit nets] [dict get $unit pads]
    } -result {{2 2 2} {n {Y {} VSS} p {Y VDD Y}} {{A left} {B right}}}

    # Wherever both rows hold a signal at one boundary it is the same net, so that they share a riser.
    proc rows_agree {unit} {
        foreach n [dict get $unit nets n] p [dict get $unit nets p] {
            if {$n ni {"" VDD VSS} && $p ni {"" VDD VSS} && $n ne $p} {
                return 0
            }
        }
        return 1
    }

    test gates-unit-nand-mixes "NANDs of every finger mix keep their rows' signals apart" -body {
        set result {}
        foreach wa {0.42 2.0 2.5 4.5 8.0} {
            foreach wb {0.42 3.0 6.5} {
                foreach wp {0.42 5.0 16.0} {
                    set sizes [dict create g_na [list w $wa l 0.15] g_nb [list w $wb l 0.15] \
                        g_pa [list w $wp l 0.35] g_pb [list w [expr {$wp > 1 ? 0.42 : 12.0}] l 0.35]]
                    set unit [::blesize::gates::drawing::arrange [unit_of nand2 {A B} Y $sizes]]
                    lappend result [rows_agree $unit]
                }
            }
        }
        lsort -unique $result
    } -result 1

    test gates-unit-cap "a load on both rails has every contact on a rail" -body {
        set gate {kind cap name g in X types {nfet pfet}}
        set sizes [::blesize::gates::drawing::check_sizes test [list $gate] {g_n {w 4.0 l 0.15} g_p {w 1.0 l 0.35}}]
        set unit [::blesize::gates::drawing::unit test $gate $sizes]
        list [shape $unit] [dict get $unit nets]
    } -result {{2 2 2} {n {VSS VSS VSS} p {VDD VDD VDD}}}

    # ROUTING
    test gates-places-apart "pins of two nets closer than a riser pitch are refused" -body {
        ::blesize::gates::drawing::places {{net A x 1000 y 0} {net A x 1200 y 0} {net B x 1600 y 0}}
    } -returnCodes error -result {pins of A and B are 400 nm apart}

    test gates-wire-length "the replica wire's centre line is as long as asked, from any track" -body {
        set result {}
        foreach y {315 2000 7000} {
            set length 0
            set points [::blesize::gates::drawing::serpentine 0 $y 315 5000 107840]
            foreach from [lrange $points 0 end-1] to [lrange $points 1 end] {
                incr length [expr {abs([lindex $to 0] - [lindex $from 0]) + abs([lindex $to 1] - [lindex $from 1])}]
            }
            lappend result $length
        }
        set result
    } -result {107840 107840 107840}

    proc plan_of {cell ports gates sizes} {
        return [::blesize::gates::drawing::plan $cell $ports $gates \
            [::blesize::gates::drawing::check_sizes $cell $gates $sizes]]
    }

    # Tracks on one level keep a metal3 space between them.
    proc tracks_apart {plan} {
        set levels [dict create]
        dict for {net track} [dict get $plan tracks] {
            lassign $track y x1 x2
            dict lappend levels $y [list $x1 $x2]
        }
        dict for {y spans} $levels {
            set last -1000
            foreach span [lsort -integer -index 0 $spans] {
                if {[lindex $span 0] < $last + 300} {
                    return 0
                }
                set last [lindex $span 1]
            }
        }
        return 1
    }

    test gates-plan-tracks "both cells at the least, typical and most sizes keep their tracks apart and inside" -body {
        set result {}
        foreach {cell gates} [list rf_read_predecode [predecoder] rf_read_control [control]] {
            set ports [set ::blesize::${cell}::ports]
            foreach {n p} {{w 0.42 l 0.15} {w 0.42 l 0.35} {w 1.0 l 0.15} {w 1.8 l 0.35} {w 8.0 l 0.5} {w 16.0 l 0.7}} {
                set plan [plan_of $cell $ports $gates [sizes_of $gates $n $p]]
                set inside 1
                dict for {net track} [dict get $plan tracks] {
                    lassign $track y x1 x2
                    if {$x1 < 0 || $x2 > [dict get $plan width] || $y + 165 > [dict get $plan height] - 150} {
                        set inside 0
                    }
                }
                lappend result [tracks_apart $plan] $inside
            }
        }
        lsort -unique $result
    } -result 1

    test gates-plan-ports "each signal port's track reaches a side of the cell" -body {
        set gates [predecoder]
        set plan [plan_of rf_read_predecode $::blesize::rf_read_predecode::ports $gates [typical $gates]]
        lmap port {A0 A1 P0 P1 P2 P3} {
            lassign [dict get $plan tracks $port] - x1 x2
            expr {$x1 == 0 || $x2 == [dict get $plan width]}
        }
    } -result {1 1 1 1 1 1}

    test gates-plan-port-missing "a port on no gate is refused" -body {
        set gates [predecoder]
        plan_of rf_read_predecode {A0 A1 A2 P0 P1 P2 P3 VDD VSS} $gates [typical $gates]
    } -returnCodes error -result {rf_read_predecode: port A2 is on no gate}

    test gates-plan-tie "an input named VDD reaches the top rail in metal1 and takes no track" -body {
        set gates [control]
        set plan [plan_of rf_read_control $::blesize::rf_read_control::ports $gates [typical $gates]]
        list [lsort -unique [lmap tie [dict get $plan ties] {dict get $tie net}]] [dict exists $plan tracks VDD]
    } -result {VDD 0}

    # SCRIPTS
    foreach {cell short} {rf_read_predecode predecoder rf_read_control control} {
        test gates-script-$cell "$cell's script names its maker, checks the kit, labels its ports in order and saves" -body {
            set gates [$short]
            set ports [set ::blesize::${cell}::ports]
            if {$cell eq "rf_read_predecode"} {
                set text [::blesize::rf_read_predecode::layout [typical $gates] .]
            } else {
                set text [::blesize::rf_read_control::layout $gates [typical $gates] .]
            }
            set lines [split $text \n]
            regexp {box values 0.000um 0.000um ([0-9.]+)um ([0-9.]+)um\nproperty FIXED_BBOX} $text - width height
            set labels [regexp -all -inline -line {^label \S+} $text]
            list [string match "# $cell layout, generated by blesize from *" [lindex $lines 0]] \
                [string match "*tech name*sky130A*" [lindex $lines 1]] [expr {round($width * 1000) % 10}] \
                [expr {round($height * 1000) % 10}] [expr {[lmap label $labels {lindex $label 1}] eq $ports}] \
                [lrange $lines end-4 end-1]
        } -result [list 1 1 0 0 1 [list "cd ." "save $cell" "gds write $cell.gds" "cd \$here"]]
    }

    cleanupTests
}
namespace delete ::gates_test
