#!/usr/bin/env tclsh
# Writes the waveform cases of tests/slice.test: three reads of 4 words and 2 bits, RCLK rising at 1, 8 and 15 ns,
# each as straight lines between the points below, with one change in each case from the good run.
lappend auto_path [file join [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]] lib]
package require blesize

namespace eval ::slice_cases {
    variable rail 1.2
    variable rises {1 8 15}
    variable words {0 {0 1 3} 1 {3 2 0}}
    variable stop 22
}

proc ::slice_cases::ramp {name t0 v0 t1 v1} {
    upvar 1 points points
    dict lappend points $name $t0 $v0 $t1 $v1
}

# A waveform's value at time t from its points, held before the first and after the last.
proc ::slice_cases::value {list t} {
    if {![llength $list]} {
        return 0
    }
    set pairs [lsort -real -index 0 [lmap {time level} $list {list $time $level}]]
    if {$t <= [lindex $pairs 0 0]} {
        return [lindex $pairs 0 1]
    }
    lassign [lindex $pairs 0] before_t before_v
    foreach pair $pairs {
        lassign $pair time level
        if {$t <= $time} {
            return [expr {$before_v + ($level - $before_v) * ($t - $before_t) / ($time - $before_t)}]
        }
        lassign $pair before_t before_v
    }
    return $before_v
}

# The points of every column. The changes are keyed by kind, cycle and net: at (an output's transition time
# after RCLK's rise, for a cycle or one net), level (an output's final level), late (an output that changes as
# RCLK rises), sense (a sense output's rise), nopulse (an addressed wordline that stays low), and bounce and
# stray (a pulse of a net from t0 up to the value at t1 and down at t2).
proc ::slice_cases::waveforms {changes} {
    variable rail
    variable rises
    variable words
    set points [dict create]
    foreach column [::blesize::slice::columns 4 2] {
        dict set points $column {}
    }
    set outputs {0 0 0 0}
    set index 0
    foreach rise $rises {
        set fall [expr {$rise + 4}]

        # CLOCKS
        foreach {name on} {rclk 0 rd 0.2 wclk0 0.4 wclk1 0.4} {
            ramp $name [expr {$rise + $on - 0.1}] 0 [expr {$rise + $on + 0.1}] $rail
            ramp $name [expr {$fall + $on - 0.1}] $rail [expr {$fall + $on + 0.1}] 0
        }

        foreach port {0 1} {
            set word [lindex [dict get $words $port] $index]

            # WORDLINE
            set name rwl${port}_$word
            if {![dict exists $changes nopulse,$index,$name]} {
                ramp $name [expr {$rise + 0.5}] 0 [expr {$rise + 0.7}] $rail
                ramp $name [expr {$fall + 0.5}] $rail [expr {$fall + 0.7}] 0
            }

            for {set bit 0} {$bit < 2} {incr bit} {
                set stored [::blesize::slice::stored $word $bit]

                # SENSE OUTPUT
                if {!$stored} {
                    set sense [expr {[dict exists $changes sense,$index,$port,$bit] ? [dict get $changes sense,$index,$port,$bit] : 0.9}]
                    ramp sense${port}_$bit [expr {$rise + $sense - 0.2}] 0 [expr {$rise + $sense + 0.2}] $rail
                    ramp sense${port}_$bit [expr {$fall + 0.7}] $rail [expr {$fall + 1.1}] 0
                }

                # OUTPUT
                set name r${port}_$bit
                set slot [expr {2 * $port + $bit}]
                set before [lindex $outputs $slot]
                set after [expr {$stored ? $rail : 0}]
                if {[dict exists $changes level,$index,$name]} {
                    set after [dict get $changes level,$index,$name]
                }
                set at 3.0
                if {[dict exists $changes at,$index]} {
                    set at [dict get $changes at,$index]
                }
                if {[dict exists $changes at,$index,$name]} {
                    set at [dict get $changes at,$index,$name]
                }
                if {[dict exists $changes late,$index,$name]} {
                    ramp $name [expr {$rise - 0.1}] $before $rise $after
                } elseif {$before != $after} {
                    ramp $name [expr {$rise + $at - 0.1}] $before [expr {$rise + $at + 0.1}] $after
                }
                lset outputs $slot $after
            }
        }
        incr index
    }

    # PULSES
    foreach {key value} $changes {
        if {[string match bounce,* $key] || [string match stray,* $key]} {
            lassign [split $key ,] - name t0 t1 t2
            dict lappend points $name $t0 0 $t1 $value $t2 0
        }
    }
    return $points
}

# The file: a note, the columns, then one row at every point of any waveform, in aligned columns.
proc ::slice_cases::text {changes} {
    variable stop
    set points [waveforms $changes]
    set columns [::blesize::slice::columns 4 2]
    set times [list 0.0000 [format %.4f $stop]]
    dict for {name list} $points {
        foreach {time level} $list {
            lappend times [format %.4f $time]
        }
    }
    set table [list $columns]
    foreach time [lsort -real -unique $times] {
        set row [list "[string trimright [string trimright [format %.4f $time] 0] .]e-09"]
        foreach column [lrange $columns 1 end] {
            if {$column eq "vdd"} {
                lappend row 1.2
                continue
            }
            lappend row [string trimright [string trimright [format %.3f [value [dict get $points $column] $time]] 0] .]
        }
        lappend table $row
    }
    set widths {}
    for {set index 0} {$index < [llength $columns]} {incr index} {
        lappend widths [tcl::mathfunc::max {*}[lmap row $table {string length [lindex $row $index]}]]
    }
    set lines [list "# generated by tests/cases/slice/generate.tcl"]
    foreach row $table {
        set line ""
        foreach field $row width $widths {
            append line " " [format "%-${width}s" $field]
        }
        lappend lines [string trimright $line]
    }
    return [join $lines \n]\n
}

# CASES
set folder [file dirname [file normalize [info script]]]
foreach {name changes} {
    good.txt {}
    access_3p001.txt {at,1 3.001}
    access_2p999.txt {at,1 2.999 at,2 2.999}
    slow_first.txt {at,1,r0_0 3.2 at,2,r1_1 2.8}
    slow_last.txt {at,1,r0_0 2.8 at,2,r1_1 3.2}
    zero_steps.txt {at,1,r0_1 3.3 at,2,r0_1 3.1 sense,2,0,1 1.2}
    wrong_value.txt {level,2,r1_1 1.2}
    stray.txt {stray,rwl0_3,12.5,12.7,13.1 0.301}
    stray_under.txt {stray,rwl0_3,12.5,12.7,13.1 0.299}
    missing_pulse.txt {nopulse,2,rwl1_0 1}
    mid_rail.txt {level,1,r0_1 0.9}
    bounce.txt {bounce,r0_0,11.1,11.2,11.4 1.2}
    late.txt {late,2,r0_1 1}
} {
    ::blesize::write_file [file join $folder $name] [::slice_cases::text $changes]
}
