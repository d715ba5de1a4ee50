package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require blesize

set root [file dirname [file dirname [file normalize [info script]]]]
set scratch [file join $root build tests read_path]
file mkdir $scratch

proc corners {names} {
    set spec [::blesize::spec::read [file join $::root spec rf16x8.spec] $::root]
    dict set spec corners [lmap corner [dict get $spec corners] {
        if {[dict get $corner name] ni $names} continue
        set corner
    }]
    return $spec
}

proc reversed {table} {
    set other [dict create]
    foreach name [lreverse [dict keys $table]] {
        dict set other $name [dict get $table $name]
    }
    return $other
}

proc near {value expected {within 1e-3}} {
    return [expr {abs($value / $expected - 1) <= $within}]
}

set spec [corners {ss_85 ff_85 fs_85}]
set table [::blesize::devices::table $spec $scratch]
set entry [dict get $table ss_85]
set bitcell [::blesize::rf_bitcell::minimum_sizes]
foreach name {r0_t r0_b r1_t r1_b} {
    dict set bitcell $name w 0.94
}
set sense {pre_p {w 2.57 l 0.35} keep_p {w 0.46 l 0.35} sense_p {w 2.28 l 0.35} sense_n {w 0.42 l 0.15}}
set latch {clk_p {w 0.42 l 0.35} clk_n {w 0.42 l 0.15} in_pd {w 1.93 l 0.35} in_pc {w 1.93 l 0.35} in_nc {w 1.06 l 0.15}
    in_nd {w 1.06 l 0.15} fwd_p {w 2.67 l 0.35} fwd_n {w 1.47 l 0.15} fb_pd {w 0.42 l 0.35} fb_pc {w 0.42 l 0.35}
    fb_nc {w 0.42 l 0.15} fb_nd {w 0.42 l 0.15} out_p {w 6.87 l 0.35} out_n {w 3.79 l 0.15}}
set settings [::blesize::read_path::settings $spec]

# LOGICAL EFFORT
test effort-1.1 {one inverter from 4 fF into 16 fF has a stage effort of 4} -body {
    lassign [::blesize::effort::path [list [dict create g 1.0 load ::blesize::effort::alone]] 4e-15 16e-15] effort caps
    list [near $effort 4.0] [near [lindex $caps 0] 4e-15]
} -result {1 1}

test effort-1.2 {two inverters from 1 fF into 16 fF take 4 each, with 4 fF between them} -body {
    set stage [dict create g 1.0 load ::blesize::effort::alone]
    lassign [::blesize::effort::path [list $stage $stage] 1e-15 16e-15] effort caps
    list [near $effort 4.0] [near [lindex $caps 1] 4e-15]
} -result {1 1}

test effort-1.3 {a branch to a second equal gate doubles the path effort} -body {
    set stages [list [dict create g 1.0 load {::blesize::effort::times 2 0.0}] [dict create g 1.0 load ::blesize::effort::alone]]
    lassign [::blesize::effort::path $stages 1e-15 8e-15] effort
    near $effort 4.0
} -result 1

test effort-1.4 {a path whose load no stage effort can reach fails} -body {
    ::blesize::effort::path [list [dict create g 1.0 load ::blesize::effort::alone]] 1e-15 5000e-15
} -returnCodes error -match glob -result {no stage effort brings the path's load of 5000.00 fF to its input of 1.00 fF}

test effort-1.5 {a NAND2's input is 2 Cn + r Cp over Cn + r Cp of an inverter's} -body {
    set cn [::blesize::transient::gate_cap $entry nfet 1.0 0.15]
    set cp [::blesize::transient::gate_cap $entry pfet 1.0 0.35]
    set ratio [dict get [::blesize::effort::unit $entry] ratio]
    near [::blesize::effort::logical $entry nand2] [expr {(2 * $cn + $ratio * $cp) / ($cn + $ratio * $cp)}]
} -result 1

test effort-1.6 {N f + P counts a NAND's parasitic delay twice an inverter's} -body {
    ::blesize::effort::delay 3.0 {nand2 inv}
} -result 9.0

# GATES
test gates-1.1 {two gates driving one net fail} -body {
    ::blesize::gates::connections {{kind inv name a in X out Y} {kind inv name b in Z out Y}}
} -returnCodes error -result {gate b drives Y, which another gate or a supply drives}

test gates-1.2 {a NAND with one input fails} -body {
    ::blesize::gates::connections {{kind nand2 name a in X out Y}}
} -returnCodes error -result {gate a of kind nand2 has inputs X}

test gates-1.3 {the control's stage counts must keep each clock's sense} -body {
    ::blesize::rf_read_control::gates {margin 2 word 2 latch 2 precharge 2} 100
} -returnCodes error -match glob -result {rf_read_control: stage counts * do not keep the clocks' senses}

test gates-1.4 {every net of the control is driven once, with or without the margin} -body {
    lmap margin {0 2} {
        dict size [::blesize::rf_read_control::connections [::blesize::rf_read_control::gates [dict create margin $margin word 3 latch 4 precharge 2] 100]]
    }
} -result {73 77}

test gates-1.5 {the predecoder's line k is high for address k} -body {
    set lines {}
    foreach gate [::blesize::rf_read_predecode::gates] {
        if {[dict get $gate kind] eq "nand2"} {
            lappend lines [dict get $gate out] [dict get $gate in]
        }
    }
    set lines
} -result {M0 {A0B A1B} M1 {A0T A1B} M2 {A0B A1T} M3 {A0T A1T}}

# WORDLINE
test wordline-1.1 {the stack tapers towards the rail and the foot follows C_foot = g C_in / f} -body {
    lassign [::blesize::read_path::size_wordline $table $bitcell $settings] sizes notes
    set cn [::blesize::transient::gate_cap $entry nfet 1.0 0.15]
    set widths [lmap name {top_n mid_n foot_n} {dict get $sizes $name w}]
    set foot [expr {[dict get $notes g_foot] * [dict get $notes c_driver] / [dict get $notes effort]}]
    list [expr {[lindex $widths 0] < [lindex $widths 1] && [lindex $widths 1] < [lindex $widths 2]}] \
        [near [expr {[dict get $sizes foot_n w] * $cn}] $foot 0.01]
} -result {1 1}

test wordline-1.2 {the keeper's corners come from the table in either order, and it keeps both bounds} -body {
    lassign [::blesize::read_path::size_wordline $table $bitcell $settings] sizes
    set one [::blesize::read_path::size_keeper $table $sizes $settings]
    set two [::blesize::read_path::size_keeper [reversed $table] $sizes $settings]
    set notes [lindex $one 1]
    list [dict get $notes leakiest] [dict get $notes ratio_corner] [expr {[lindex $one 0] eq [lindex $two 0]}] \
        [dict get [lindex $two 1] leakiest] [dict get [lindex $two 1] ratio_corner] \
        [expr {[dict get $notes hold] >= [dict get $notes need] && [dict get $notes contention] <= [dict get $notes allowed]}]
} -result {ff_85 fs_85 1 ff_85 fs_85 1}

test wordline-1.5 {the keeper takes the shortest length that keeps its contention within the share} -body {
    lassign [::blesize::read_path::size_wordline $table $bitcell $settings] sizes
    lassign [::blesize::read_path::size_keeper $table $sizes $settings] keeper notes
    set lengths [dict get $settings keeper_lengths]
    set shorter [lindex $lengths [expr {[lsearch -real $lengths [dict get $keeper l]] - 1}]]
    set strong [dict get $table fs_85]
    expr {$shorter eq "" || [::blesize::read_path::keeper_current $strong [dict create w 0.42 l $shorter] 0.6] > [dict get $notes allowed]}
} -result 1

test wordline-1.3 {a contention bound that no keeper length meets fails} -body {
    lassign [::blesize::read_path::size_wordline $table $bitcell $settings] sizes
    ::blesize::read_path::size_keeper $table $sizes [dict replace $settings keeper_share 0.005]
} -returnCodes error -match glob -result {rf_read_wordline: no keeper of 0.42 um at lengths * keeps its contention within 0.005 *}

test wordline-1.4 {a hold that the least keeper cannot carry fails} -body {
    lassign [::blesize::read_path::size_wordline $table $bitcell $settings] sizes
    ::blesize::read_path::size_keeper $table $sizes [dict replace $settings keeper_hold_margin 1e6]
} -returnCodes error -match glob -result {rf_read_wordline: a keeper of 0.42 / 0.35 um carries * at ff_85, under the * A that holding the node asks}

# PREDECODER AND CONTROL
test predecode-1.1 {the receiver's input is the pin's capacitance and the driver carries the line} -body {
    lassign [::blesize::read_path::size_wordline $table $bitcell $settings] wordline
    lassign [::blesize::read_path::size_predecode $table $bitcell $wordline $settings] sizes notes
    lassign [dict get $notes caps] rx - - driver
    list [near $rx [expr {[dict get $settings pin_input_ff] * 1e-15}] 0.001] \
        [near $driver [expr {[dict get $notes load] / [dict get $notes effort]}] 0.001]
} -result {1 1}

test control-1.1 {each clock path takes the stage count of least N f + P, in either order of trial} -body {
    set load 50e-15
    set one [::blesize::read_path::best_chain $entry 4e-15 nand2 {1 3} $load]
    set two [::blesize::read_path::best_chain $entry 4e-15 nand2 {3 1} $load]
    set light [::blesize::read_path::best_chain $entry 4e-15 nand2 {1 3} 8e-15]
    set heavy [::blesize::read_path::best_chain $entry 4e-15 nand2 {1 3} 2000e-15]
    list [dict get $one count] [dict get $two count] [dict get $light count] [dict get $heavy count]
} -result {1 1 1 3}

test control-1.2 {the copy of the predecoder in the control has the predecoder's sizes} -body {
    set result [::blesize::read_path::size $spec $table $bitcell $sense $latch]
    set predecode [dict get $result predecode]
    set control [dict get $result control]
    list [expr {[dict get $control rx_n] eq [dict get $predecode rx0_n]}] \
        [expr {[dict get $control copy_nb] eq [dict get $predecode nand0_nb]}] \
        [expr {[dict get $control line_p] eq [dict get $predecode drv0_p]}]
} -result {1 1 1}

# PREDICTION
test predict-1.2 {the decode times run with three word clock inverters, four latch clock inverters and two margin inverters} -body {
    set overrides {margin_stages 2}
    set result [::blesize::read_path::size $spec $table $bitcell $sense $latch $overrides]
    dict set result gates [::blesize::rf_read_control::gates {margin 2 word 3 latch 4 precharge 2} 100]
    dict set result notes control stages {margin 2 word 3 latch 4 precharge 2}
    set control [dict get $result control]
    foreach name {word0drv2 word0drv3 latch0drv3 latch0drv4 word1drv2 word1drv3 latch1drv3 latch1drv4 pre0drv1 pre0drv2 pre1drv1 pre1drv2} {
        foreach suffix {n p} {
            dict set control ${name}_$suffix [expr {$suffix eq "n" ? {w 1.0 l 0.15} : {w 2.0 l 0.35}}]
        }
    }
    dict set result control $control
    set times [::blesize::read_path::decode_times $entry $bitcell $sense $latch $result]
    expr {[dict get $times rclkd] < [dict get $times word_clock] && [dict get $times word_clock] < [dict get $times wordline]}
} -result 1

test predict-1.1 {the slowest corner is the one of the largest access, in either order} -body {
    list [::blesize::read_path::slowest {a {access 2e-9} b {access 3e-9}}] [::blesize::read_path::slowest {b {access 3e-9} a {access 2e-9}}]
} -result {{b 3e-9} {b 3e-9}}

cleanupTests
