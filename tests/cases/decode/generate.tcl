#!/usr/bin/env tclsh
# Writes the waveform cases of tests/decode.test: four writes to 4 words of 2 bits, each net as straight lines
# between the points below, with one change in each case from the good run. Sourced, it only defines the
# procs, which the test uses for the bench's own plan.
lappend auto_path [file join [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]] lib]
package require blesize

namespace eval ::decode_cases {
    variable rail 1.2
    variable words 4
    variable bits 2
    variable writes {{tp 0.3 a 1 b 2} {tp 0.3 a 3 b 3} {tp 10.0 a 0 b {- 1}} {tp 0.3 a {- 0} b 2}}
    variable plan_times {
        ready 1.0 gap 0.5 edge 0.2 idle 100000.0
        wats_d 0.3 enable 0.6 inhibit 0.25 width 1.0 reset_after 0.2 reset 1.0
    }

    # Delays in ns after the edge that starts each step.
    variable delays {
        ab 0.08 at 0.16 rt 0.2 rf 0.22 rail_fall 0.3 decoder 0.45 decoder_word 0.01 decoder_rise 0.5
        pb 0.05 node 0.1 node_rise 0.15 wordline 0.2 wordline_fall 0.2 flip 0.15 bitline 0.3
    }
}

# A ramp of 0.1 ns centred on a time, from one level to another.
proc ::decode_cases::edge {name time from to} {
    upvar 1 points points
    dict lappend points $name [expr {$time - 0.05}] $from [expr {$time + 0.05}] $to
}

proc ::decode_cases::level {name value} {
    upvar 1 points points
    dict lappend points $name -1 $value
}

# A waveform's value at time t from its points, held before the first and after the last.
proc ::decode_cases::value {list t} {
    set pairs [lsort -real -index 0 [lmap {time level} $list {list $time $level}]]
    lassign [lindex $pairs 0] before_t before_v
    if {$t <= $before_t} {
        return $before_v
    }
    foreach pair $pairs {
        lassign $pair time level
        if {$t <= $time} {
            return [expr {$before_v + ($level - $before_v) * ($t - $before_t) / ($time - $before_t)}]
        }
        lassign $pair before_t before_v
    }
    return $before_v
}

# The points of every column. The changes are keyed by kind: width,WRITE,PORT (the wordline's width in ns),
# lost,WRITE,PORT (the port's cells keep their values), pulse,WRITE,PORT (the port's wordline pulses on its
# word though it is not addressed), stray,NET,T0,T1,T2 (a pulse of a net from t0 up to the value at t1 and
# down at t2) and stuck,PORT,BIT (the write bitline keeps its first level).
proc ::decode_cases::waveforms {changes} {
    variable rail
    variable words
    variable bits
    variable writes
    variable delays
    variable plan_times
    dict with delays {}
    set plan [::blesize::decode::plan $words $bits $writes $plan_times]
    set points [dict create]

    # TIMING INPUTS AND PINS
    dict for {name change} [::blesize::decode::timing_changes $plan] {
        lassign $change high times
        level $name [expr {$high ? $rail : 0}]
        foreach time $times {
            edge $name $time [expr {$high ? $rail : 0}] [expr {$high ? 0 : $rail}]
            set high [expr {!$high}]
        }
    }
    set address_bits [::blesize::decode::address_bits $words]
    foreach port {a b} {
        for {set bit 0} {$bit < $address_bits} {incr bit} {
            lassign [::blesize::decode::bit_changes $plan $port word $bit] high times
            level at_$port$bit [expr {$high ? $rail : 0}]
            level ab_$port$bit [expr {$high ? 0 : $rail}]
            foreach time $times {
                edge ab_$port$bit [expr {$time + $ab}] [expr {$high ? 0 : $rail}] [expr {$high ? $rail : 0}]
                edge at_$port$bit [expr {$time + $at}] [expr {$high ? $rail : 0}] [expr {$high ? 0 : $rail}]
                set high [expr {!$high}]
            }
        }
    }
    for {set bit 0} {$bit < $bits} {incr bit} {
        foreach port {a b} {
            lassign [::blesize::decode::bit_changes $plan $port data $bit] high times
            level wbl$port$bit [expr {$high ? $rail : 0}]
            if {[dict exists $changes stuck,$port,$bit]} {
                continue
            }
            foreach time $times {
                edge wbl$port$bit [expr {$time + $bitline}] [expr {$high ? $rail : 0}] [expr {$high ? 0 : $rail}]
                set high [expr {!$high}]
            }
        }
    }
    level pb 0
    edge pb [expr {[dict get $plan ready] + $pb}] 0 $rail

    # WRITES
    set contents [dict get $plan contents]
    for {set word 0} {$word < $words} {incr word} {
        for {set bit 0} {$bit < $bits} {incr bit} {
            level q${word}_$bit [expr {([lindex $contents $word] >> $bit) & 1 ? $rail : 0}]
        }
        foreach port {a b} {
            foreach stem [list dec_$port node_$port wwl${port}b] {
                level $stem$word $rail
            }
            foreach stem [list wwl$port rt_$port rf_$port] {
                level $stem$word 0
            }
        }
    }
    foreach write [dict get $plan writes] {
        dict with write {}
        set addressed [::blesize::decode::addressed $write]
        foreach port {a b} {
            set word [dict get $ports $port word]
            for {set bit 0} {$bit < $address_bits} {incr bit} {
                set rail_name [expr {($word >> $bit) & 1 ? "rt" : "rf"}]
                edge ${rail_name}_$port$bit [expr {$tp_rise + [set $rail_name]}] 0 $rail
                edge ${rail_name}_$port$bit [expr {$reset + $rail_fall}] $rail 0
            }
            for {set other 0} {$other < $words} {incr other} {
                if {$other != $word} {
                    edge dec_$port$other [expr {$tp_rise + $decoder + $decoder_word * $other}] $rail 0
                    edge dec_$port$other [expr {$reset + $decoder_rise}] 0 $rail
                }
            }
            if {[dict exists $addressed $port] || [dict exists $changes pulse,$index,$port]} {
                set start_edge [expr {$port eq "a" ? $wea : $enable}]
                set end_edge [expr {$port eq "a" ? $cut_a : $cut_b}]
                set rise [expr {$start_edge + $wordline}]
                set fall [expr {$end_edge + $wordline_fall}]
                if {[dict exists $changes width,$index,$port]} {
                    set fall [expr {$rise + [dict get $changes width,$index,$port]}]
                }
                edge node_$port$word [expr {$start_edge + $node}] $rail 0
                edge node_$port$word [expr {$reset + $node_rise}] 0 $rail
                edge wwl$port$word $rise 0 $rail
                edge wwl$port$word $fall $rail 0
                edge wwl${port}b$word $rise $rail 0
                edge wwl${port}b$word $fall 0 $rail
                if {[dict exists $addressed $port] && ![dict exists $changes lost,$index,$port]} {
                    set old [lindex $contents $word]
                    set new [dict get $ports $port data]
                    for {set bit 0} {$bit < $bits} {incr bit} {
                        set one [expr {($new >> $bit) & 1}]
                        if {(($old >> $bit) & 1) != $one} {
                            edge q${word}_$bit [expr {$rise + $flip}] [expr {$one ? 0 : $rail}] [expr {$one ? $rail : 0}]
                        }
                    }
                    lset contents $word $new
                }
            }
        }
        edge pb [expr {$reset + $pb}] $rail 0
        edge pb [expr {$ready + $pb}] 0 $rail
    }

    # PULSES
    foreach {key value} $changes {
        if {[string match stray,* $key]} {
            lassign [split $key ,] - name t0 t1 t2
            set base [value [dict get $points $name] $t0]
            dict lappend points $name $t0 $base $t1 $value $t2 $base
        }
    }
    return [list $plan $points]
}

# The file: a note, the columns, then one row at every point of any waveform, in aligned columns.
proc ::decode_cases::text {changes} {
    variable words
    variable bits
    lassign [waveforms $changes] plan points
    set columns [::blesize::decode::columns $words $bits]
    set times [list 0.0000 [format %.4f [dict get $plan stop]]]
    dict for {name list} $points {
        foreach {time level} $list {
            if {$time >= 0} {
                lappend times [format %.4f $time]
            }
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
    set lines [list "# generated by tests/cases/decode/generate.tcl"]
    foreach row $table {
        lappend lines [join $row " "]
    }
    return [join $lines \n]\n
}

# CASES
if {[file normalize [info script]] ne [file normalize $::argv0]} {
    return
}
set folder [file dirname [file normalize [info script]]]
foreach {name changes} {
    good.txt {}
    stray.txt {stray,wwlb1,14.2,14.3,14.6 0.301}
    stray_under.txt {stray,wwlb1,14.2,14.3,14.6 0.299}
    lost_a.txt {lost,2,a 1}
    lost_b.txt {lost,3,b 1}
    pulse_a.txt {pulse,1,a 1}
    narrow_first.txt {width,0,a 0.9 width,2,a 1.1 width,0,b 0.8 width,3,b 1.2}
    narrow_last.txt {width,0,a 1.1 width,2,a 0.9 width,0,b 1.2 width,3,b 0.8}
    stuck.txt {stuck,b,1 1}
} {
    ::blesize::write_file [file join $folder $name] [::decode_cases::text $changes]
}
