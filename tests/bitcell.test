package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require blesize

set root [file dirname [file dirname [file normalize [info script]]]]
set scratch [file join $root build tests bitcell]
file mkdir $scratch

proc two_corners {} {
    set spec [::blesize::spec::read [file join $::root spec rf16x8.spec] $::root]
    dict set spec corners [lmap corner [dict get $spec corners] {
        if {[dict get $corner name] ni {tt_85 ss_m40}} continue
        set corner
    }]
    return $spec
}

proc changed {sizes name key value} {
    dict set sizes $name $key $value
    return $sizes
}

proc reversed {table} {
    set other [dict create]
    foreach name [lreverse [dict keys $table]] {
        dict set other $name [dict get $table $name]
    }
    return $other
}

# The sizes that the committed size report gives.
set sizes [::blesize::rf_bitcell::minimum_sizes]
foreach {name w l} {fwd_p 0.65 0.35 fb_n 0.42 1.60 fb_p 0.42 0.35 wa_p 1.40 0.35 wb_p 1.40 0.35 r0_t 0.48 0.15 r0_b 0.48 0.15 r1_t 0.48 0.15 r1_b 0.48 0.15} {
    dict set sizes $name [dict create w $w l $l]
}

# SIZE CHECKS
test bitcell-1.1 {a width below the least fails naming the device} -body {
    ::blesize::rf_bitcell::check [changed $sizes r1_b w 0.41]
} -returnCodes error -result {rf_bitcell: device r1_b has W 0.41 and L 0.15, below the least W 0.42 and L 0.15}

test bitcell-1.2 {a pfet length below the least fails} -body {
    ::blesize::rf_bitcell::check [changed $sizes fb_p l 0.34]
} -returnCodes error -match glob -result {rf_bitcell: device fb_p has W 0.42 and L 0.34*}

test bitcell-1.3 {a missing device fails} -body {
    ::blesize::rf_bitcell::check [dict remove $sizes wb_n]
} -returnCodes error -result {rf_bitcell: device wb_n has no size}

test bitcell-1.4 {the passgate test sizes are the least width at twice the least length} -body {
    set weak [::blesize::rf_bitcell::with_weak_passgates $sizes]
    list [dict get $weak wa_n] [dict get $weak wb_p] [dict get $weak fb_n]
} -result {{w 0.42 l 0.3} {w 0.42 l 0.7} {w 0.42 l 1.60}}

test bitcell-1.5 {the devices carry the twelve transistors with their nets} -body {
    set devices [::blesize::rf_bitcell::devices $sizes]
    set first [lindex $devices 0]
    list [llength $devices] [dict get $first name] [dict get $first d] [dict get $first g] [dict get $first model]
} -result {12 fwd_n QB Q nfet_01v8_lvt}

# PREDICTIONS
test bitcell-2.1 {a longer feedback nfet raises the predicted margin of a write of 1} -body {
    set entry [dict get [::blesize::devices::table [two_corners] $scratch] tt_85]
    set short [::blesize::rf_bitcell::margin $entry [changed $sizes fb_n l 1.0] A 1]
    set long [::blesize::rf_bitcell::margin $entry $sizes A 1]
    expr {$long > $short + 0.05}
} -result 1

test bitcell-2.2 {the passgate test sizes lower the predicted margin at every corner of the table} -body {
    set table [::blesize::devices::table [two_corners] $scratch]
    set weak [::blesize::rf_bitcell::with_weak_passgates $sizes]
    lmap corner {tt_85 ss_m40} {
        expr {[::blesize::rf_bitcell::margin [dict get $table $corner] $weak A 1] < [::blesize::rf_bitcell::margin [dict get $table $corner] $sizes A 1]}
    }
} -result {1 1}

test bitcell-2.3 {the predicted hold SNM at tt_85 lies within 10% of the bench's 387.5 mV on the extracted cell} -body {
    set entry [dict get [::blesize::devices::table [two_corners] $scratch] tt_85]
    set snm [expr {min([::blesize::rf_bitcell::predicted_snm $entry $sizes 0.0], [::blesize::rf_bitcell::predicted_snm $entry $sizes 1.2])}]
    expr {abs($snm / 0.3875 - 1) < 0.1}
} -result 1

test bitcell-2.4 {the predicted write margin at tt_85 lies within 10% of the bench's 427.5 mV on the extracted cell} -body {
    set entry [dict get [::blesize::devices::table [two_corners] $scratch] tt_85]
    set margin [expr {min([::blesize::rf_bitcell::margin $entry $sizes A 1], [::blesize::rf_bitcell::margin $entry $sizes A 0])}]
    expr {abs($margin / 0.4275 - 1) < 0.1}
} -result 1

test bitcell-2.5 {the predicted write time at tt_85 lies within 20% of the bench's 0.1846 ns on the extracted cell} -body {
    set entry [dict get [::blesize::devices::table [two_corners] $scratch] tt_85]
    set settings [::blesize::rf_bitcell::defaults]
    set time [expr {max([::blesize::rf_bitcell::write_time $entry $sizes A 1 $settings], [::blesize::rf_bitcell::write_time $entry $sizes A 0 $settings])}]
    expr {abs($time / 0.1846e-9 - 1) < 0.2}
} -result 1

# WORST CASES
test bitcell-3.1 {the least margin is picked in either order of the corners} -body {
    set table [::blesize::devices::table [two_corners] $scratch]
    list [lrange [::blesize::rf_bitcell::worst_margin {} $table $sizes 0] 1 3] \
        [lrange [::blesize::rf_bitcell::worst_margin {} [reversed $table] $sizes 0] 1 3]
} -result {{ss_m40 A 0} {ss_m40 A 0}}

test bitcell-3.2 {the slowest guarded write is picked in either order of the corners} -body {
    set spec [two_corners]
    set table [::blesize::devices::table $spec $scratch]
    set settings [dict replace [::blesize::rf_bitcell::defaults] guard_near 0.0]
    set times [lmap corner {tt_85 ss_m40} {lindex [::blesize::rf_bitcell::time_spread $spec [dict get $table $corner] $sizes 1 $settings] 1}]
    set slower [expr {[lindex $times 0] > [lindex $times 1] ? "tt_85" : "ss_m40"}]
    set both [::blesize::rf_bitcell::slowest_guarded $spec $table $sizes 1 $settings]
    set again [::blesize::rf_bitcell::slowest_guarded $spec [reversed $table] $sizes 1 $settings]
    list [expr {[lindex $times 0] != [lindex $times 1]}] [expr {[lindex $both 1] eq $slower}] [expr {[lindex $again 1] eq $slower}] \
        [expr {[lindex $both 0] == max([lindex $times 0], [lindex $times 1])}]
} -result {1 1 1 1}

test bitcell-3.2.1 {a corner whose nominal write time is below the share guard_near of the slowest is not guarded} -body {
    set spec [two_corners]
    set table [::blesize::devices::table $spec $scratch]
    set settings [dict replace [::blesize::rf_bitcell::defaults] guard_near 0.999]
    set nominal [lmap corner {tt_85 ss_m40} {::blesize::rf_bitcell::time_of [dict get $table $corner] $sizes 1 $settings}]
    set slower [expr {[lindex $nominal 0] > [lindex $nominal 1] ? "tt_85" : "ss_m40"}]
    expr {[lindex [::blesize::rf_bitcell::slowest_guarded $spec $table $sizes 1 $settings] 1] eq $slower}
} -result 1

test bitcell-3.3 {the leakiest corner is picked in either order} -body {
    set table [::blesize::devices::table [two_corners] $scratch]
    set script {expr {[dict get $entry pfet ioff] + [dict get $entry nfet ioff]}}
    list [lindex [::blesize::devices::worst $table $script greatest] 0] [lindex [::blesize::devices::worst [reversed $table] $script greatest] 0]
} -result {tt_85 tt_85}

# WRITE TRANSIENT
test bitcell-4.1 {the wordline pulse has its 50% width, also as a triangle below one ramp} -body {
    set ramp 0.125e-9
    set wide [lmap t {0.0625e-9 0.3e-9 0.3624e-9 0.3626e-9} {lindex [::blesize::rf_bitcell::wordline $t 0.3e-9 $ramp 1.2] 0}]
    set narrow [lmap t {0.0625e-9 0.1125e-9 0.1624e-9 0.1626e-9} {lindex [::blesize::rf_bitcell::wordline $t 0.1e-9 $ramp 1.2] 0}]
    list [lmap v $wide {format %.2f $v}] [lmap v $narrow {format %.2f $v}]
} -result {{0.60 1.20 0.60 0.60} {0.60 1.08 0.60 0.60}}

test bitcell-4.2 {a gate below its threshold loads the body, an open channel splits half and half, a saturated one goes to the source} -body {
    set entry [dict get [::blesize::devices::table [two_corners] $scratch] tt_85]
    set device [lreplace [::blesize::rf_bitcell::gate_device $entry nfet 1.0 1.0 0.0] end end 0.0]
    lassign [::blesize::rf_bitcell::gate_caps $device 0.0 0.0 0.0] s0 d0 b0
    lassign [::blesize::rf_bitcell::gate_caps $device 1.2 0.0 0.0] s1 d1 b1
    lassign [::blesize::rf_bitcell::gate_caps $device 1.0 1.2 0.0] s2 d2 b2
    list [expr {$s0 == 0 && $d0 == 0 && $b0 > 0}] [expr {abs($s1 - $d1) < 1e-18 && $b1 < 0.01 * $s1}] [expr {$s2 > 0 && $d2 == 0}]
} -result {1 1 1}

test bitcell-4.3 {the least width found from above and from below is the same, and none where nothing holds} -body {
    set test {apply {w {expr {$w >= 0.87}}}}
    list [::blesize::rf_bitcell::least_from 1.4 0.42 1.5 0.01 $test] [::blesize::rf_bitcell::least_from 0.5 0.42 1.5 0.01 $test] \
        [::blesize::rf_bitcell::least_from 0.5 0.42 0.8 0.01 $test]
} -result {0.87 0.87 {}}

test bitcell-4.4 {a write that no pulse completes has no write time} -body {
    set entry [dict get [::blesize::devices::table [two_corners] $scratch] tt_85]
    set weak [changed [changed $sizes wa_p w 0.42] fb_n l 0.15]
    ::blesize::rf_bitcell::write_time $entry [changed $weak wa_p l 2.0] A 1 [::blesize::rf_bitcell::defaults]
} -result Inf

# SEARCHES
# The plain searches that the margin, the write time and the feedback search stand for, as they were written
# before the grid searches replaced them.
proc plain_margin {entry sizes port data shifts} {
    set vdd [dict get $entry vdd]
    set drive [expr {$data == 1 ? $vdd : 0.0}]
    set idle [expr {$data == 1 ? 0.0 : $vdd}]
    set stretch {}
    foreach {vq vqb} [::blesize::rf_bitcell::span $entry $sizes $data $shifts] {
        lappend stretch $vq [::blesize::rf_bitcell::feedback_current $entry $sizes $vq $vqb $shifts]
    }
    if {[::blesize::rf_bitcell::least_net $entry $sizes $port $data $drive $shifts $stretch] <= 0} {
        return -0.001
    }
    set low $drive
    set high $idle
    for {set i 0} {$i < 12} {incr i} {
        set vbl [expr {($low + $high) / 2}]
        if {[::blesize::rf_bitcell::least_net $entry $sizes $port $data $vbl $shifts $stretch] > 0} {
            set low $vbl
        } else {
            set high $vbl
        }
    }
    return [expr {abs($drive - ($low + $high) / 2)}]
}

proc plain_write_time {entry sizes data settings shifts} {
    set vdd [dict get $entry vdd]
    set ramp [expr {[dict get $settings edge_ns] * 1e-9 / 0.8}]
    set setup [::blesize::rf_bitcell::write_setup $entry $sizes A $data $settings $shifts]
    set q [expr {$data == 1 ? 0.0 : $vdd}]
    set held [::blesize::rf_bitcell::write_path $setup $data 1.0 $ramp 0.0 $q [expr {$vdd - $q}] 1]
    set end [lindex $held end 0]
    set low 0.0
    set high $end
    if {![::blesize::rf_bitcell::pulse_writes $setup $data $ramp $held $ramp]} {
        set low $ramp
    } else {
        set high $ramp
    }
    while {$high - $low > 1e-12} {
        set middle [expr {($low + $high) / 2}]
        if {[::blesize::rf_bitcell::pulse_writes $setup $data $ramp $held $middle]} {
            set high $middle
        } else {
            set low $middle
        }
    }
    return $high
}

test bitcell-5.1 {the margin is the one a plain 12-step bisection finds, for both ports, both writes and moved thresholds} -body {
    set table [::blesize::devices::table [two_corners] $scratch]
    set found {}
    foreach corner {tt_85 ss_m40} {
        set entry [dict get $table $corner]
        foreach port {A B} {
            foreach data {1 0} {
                foreach shifts {{} {fb_n 0.02 wa_p -0.03}} {
                    lappend found [expr {[::blesize::rf_bitcell::margin $entry $sizes $port $data $shifts] == [plain_margin $entry $sizes $port $data $shifts]}]
                }
            }
        }
    }
    set weak [changed [changed [changed $sizes wa_p w 0.42] fb_n l 0.15] wa_p l 2.0]
    list [llength $found] [lsort -unique $found] [::blesize::rf_bitcell::margin [dict get $table tt_85] $weak A 1] \
        [plain_margin [dict get $table tt_85] $weak A 1 {}]
} -result {16 1 -0.001 -0.001}

test bitcell-5.2 {the write time is the plain bisection's with no hint, a close hint and a hint far off either way} -body {
    set table [::blesize::devices::table [two_corners] $scratch]
    set settings [::blesize::rf_bitcell::defaults]
    set entry [dict get $table ss_m40]
    set plain [plain_write_time $entry $sizes 1 $settings {}]
    lassign [::blesize::rf_bitcell::timed_write $entry $sizes A 1 $settings {} {}] first split
    set found [list [expr {$first == $plain}]]
    foreach hint [list $split [expr {$split - 0.3}] [expr {$split + 0.3}]] {
        lappend found [expr {[lindex [::blesize::rf_bitcell::timed_write $entry $sizes A 1 $settings {} $hint] 0] == $plain}]
    }
    set found
} -result {1 1 1 1}

test bitcell-5.3 {a write that no held wordline completes gives no split for a hint} -body {
    set entry [dict get [::blesize::devices::table [two_corners] $scratch] tt_85]
    set weak [changed [changed [changed $sizes wa_p w 0.42] fb_n l 0.15] wa_p l 2.0]
    ::blesize::rf_bitcell::timed_write $entry $weak A 1 [::blesize::rf_bitcell::defaults] {} 0.1
} -result {Inf {}}

test bitcell-5.4 {the margin test decides as the least guarded margin over the near corners, in either order of the corners} -body {
    set table [::blesize::devices::table [two_corners] $scratch]
    set least {}
    dict for {corner entry} $table {
        set value [lindex [::blesize::rf_bitcell::margin_spread [two_corners] $entry $sizes A 1 4.0] 1]
        if {$least eq "" || $value < $least} {
            set least $value
        }
    }
    set found {}
    foreach limit [list [expr {$least - 1e-6}] [expr {$least + 1e-6}]] {
        lappend found [::blesize::rf_bitcell::meets [two_corners] $table $sizes 1 4.0 $limit] \
            [::blesize::rf_bitcell::meets [two_corners] [reversed $table] $sizes 1 4.0 $limit]
    }
    set found
} -result {1 1 0 0}

test bitcell-5.5 {the local search finds the least value from the answer, one step either side and far off, in few tests} -body {
    set found {}
    foreach start {0.87 0.86 0.88 0.42 1.50} {
        set ::tests 0
        lappend found [::blesize::rf_bitcell::least_from $start 0.42 1.5 0.01 {apply {w {incr ::tests; expr {$w >= 0.87}}}}] $::tests
    }
    set found
} -result {0.87 2 0.87 2 0.87 4 0.87 12 0.87 14}

test bitcell-5.6 {a value holding at the least bound is returned, and a garbled start fails} -body {
    list [::blesize::rf_bitcell::least_from 0.50 0.42 1.5 0.01 {apply {w {expr {$w >= 0.1}}}}] \
        [catch {::blesize::rf_bitcell::least_from wide 0.42 1.5 0.01 {apply {w {expr {$w >= 0.87}}}}} message] $message
} -result {0.42 1 {rf_bitcell: the search cannot start from 'wide'}}

test bitcell-5.7 {two workers give the slowest guarded write times of this process} -body {
    set spec [two_corners]
    set table [::blesize::devices::table $spec $scratch]
    set settings [::blesize::rf_bitcell::defaults]
    set here [list [::blesize::rf_bitcell::slowest_guarded $spec $table $sizes 1 $settings] \
        [::blesize::rf_bitcell::slowest_guarded $spec $table $sizes 0 $settings]]
    set ::blesize::rf_bitcell::times_seen [dict create]
    array unset ::blesize::rf_bitcell::critical
    ::blesize::pool::prepare $spec $scratch 2
    try {
        set there [list [::blesize::rf_bitcell::slowest_guarded $spec $table $sizes 1 $settings] \
            [::blesize::rf_bitcell::slowest_guarded $spec $table $sizes 0 $settings]]
    } finally {
        ::blesize::pool::stop 1
    }
    list [expr {$here eq $there}] [llength [lindex $there 0]]
} -result {1 4}

cleanupTests
