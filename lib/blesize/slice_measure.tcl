namespace eval ::blesize::slice {
    # Shares of the supply: an unaddressed wordline stays below the first, a latched output stands within the
    # second of a rail.
    variable stray_share 0.25
    variable rail_share 0.1

    # Times in ns. An output is read this long before the next rise. RCLK's rises and the file's end must
    # match the schedule this closely.
    variable sample_before 0.1
    variable time_within 0.005

    variable window_least 5
}

# COLUMNS
proc ::blesize::slice::columns {words bits} {
    foreach {name count} [list words $words bits $bits] {
        if {![string is integer -strict $count] || $count < 1} {
            error "slice: $name '$count' is not a positive integer"
        }
    }
    set columns {time vdd rclk rd wclk0 wclk1}
    foreach port {0 1} {
        for {set word 0} {$word < $words} {incr word} {
            lappend columns rwl${port}_$word
        }
    }
    foreach stem {sense r} {
        foreach port {0 1} {
            for {set bit 0} {$bit < $bits} {incr bit} {
                lappend columns $stem${port}_$bit
            }
        }
    }
    return $columns
}

# SPANS
# The samples strictly inside a span of time, with the values interpolated at its two ends, as two lists.
proc ::blesize::slice::span {times values start end} {
    set first [expr {[lsearch -bisect -real $times $start] + 1}]
    set last [lsearch -bisect -real $times $end]
    if {$last >= 0 && [lindex $times $last] == $end} {
        incr last -1
    }
    set span_times [list $start {*}[lrange $times $first $last] $end]
    set span_values [list [::blesize::measure::interpolate $times $values $start] {*}[lrange $values $first $last] \
        [::blesize::measure::interpolate $times $values $end]]
    return [list $span_times $span_values]
}

# Where the values cross a level, as pairs of time and direction, 1 rising and -1 falling.
proc ::blesize::slice::crossings {times values level} {
    set found {}
    foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] v0 [lrange $values 0 end-1] v1 [lrange $values 1 end] {
        if {($v0 < $level) == ($v1 < $level)} {
            continue
        }
        lappend found [expr {$t0 + ($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}] [expr {$v1 < $level ? -1 : 1}]
    }
    return $found
}

proc ::blesize::slice::first_rising {times values level} {
    foreach {time direction} [crossings $times $values $level] {
        if {$direction > 0} {
            return $time
        }
    }
    return ""
}

# SCHEDULE
# Each cycle's window in seconds as start, sample and end, from its RCLK rise to the next. The deck runs one
# period past the last rise, so the last window, which runs to the file's end, must be as long as the
# shortest of the others; a lone cycle must reach its fall.
proc ::blesize::slice::windows {path schedule words times} {
    variable sample_before
    variable time_within
    if {![llength $schedule]} {
        error "$path: the schedule has no cycles"
    }

    # rises and words
    set rises {}
    set index 0
    foreach cycle $schedule {
        set rise [dict get $cycle rise]
        if {[llength $rises] && $rise <= [lindex $rises end]} {
            error "schedule cycle $index: RCLK rises at $rise ns, not after the cycle before"
        }
        foreach port {0 1} {
            set word [dict get $cycle words $port]
            if {![string is integer -strict $word] || $word < 0 || $word >= $words} {
                error "schedule cycle $index: port $port reads word '$word', not one of 0 to [expr {$words - 1}]"
            }
        }
        lappend rises $rise
        incr index
    }

    # file's reach
    if {[llength $rises] > 1} {
        set spacings {}
        foreach before [lrange $rises 0 end-1] after [lrange $rises 1 end] {
            lappend spacings [expr {$after - $before}]
        }
        set reach [expr {[lindex $rises end] + [tcl::mathfunc::min {*}$spacings]}]
    } else {
        set reach [dict get [lindex $schedule end] fall]
    }
    if {[lindex $times 0] >= [lindex $rises 0] * 1e-9} {
        error "$path: the file starts at [::blesize::measure::nanoseconds [lindex $times 0]] ns, not before the first RCLK rise at\
               [format %.3f [lindex $rises 0]] ns"
    }
    if {[lindex $times end] < ($reach - $time_within) * 1e-9} {
        error "$path: the file ends at [::blesize::measure::nanoseconds [lindex $times end]] ns, before the schedule's last window\
               ends at [format %.3f $reach] ns"
    }

    return [::blesize::measure::windows_from $rises $times $sample_before]
}

# RCLK must rise once in each cycle, where the schedule says.
proc ::blesize::slice::check_clock {path schedule times levels half} {
    variable time_within
    set rises {}
    foreach {time direction} [crossings $times $levels $half] {
        if {$direction > 0} {
            lappend rises $time
        }
    }
    if {[llength $rises] != [llength $schedule]} {
        error "$path: rclk rises [llength $rises] times, the schedule has [llength $schedule] cycles"
    }
    set index 0
    foreach time $rises cycle $schedule {
        set rise [dict get $cycle rise]
        if {abs($time * 1e9 - $rise) > $time_within} {
            error "$path: rclk rises at [::blesize::measure::nanoseconds $time] ns in cycle $index, the schedule says [format %.3f $rise] ns"
        }
        incr index
    }
}

# MEASUREMENT
# Every read of the schedule, both ports, checked on the deck's waveform file: the addressed word's pulse,
# no other word's, and the latched value of every bit. The reads that change an output are timed from their
# RCLK rise to the output's last crossing of half the supply, and the slowest read of a 0 is split into the
# steps of the read path.
proc ::blesize::slice::measure {path schedule words bits} {
    variable stray_share
    variable rail_share
    variable window_least

    # waveforms and schedule
    set curve [::blesize::measure::read_curve $path [columns $words $bits] $window_least]
    set rail [::blesize::measure::supply_level $path [dict get $curve vdd]]
    set half [expr {$rail / 2.0}]
    set times [dict get $curve time]
    ::blesize::measure::check_rising $path $times
    set windows [windows $path $schedule $words $times]
    check_clock $path $schedule $times [dict get $curve rclk] $half

    set problems {}
    set stray_peak 0.0
    set accesses {}
    set slowest_zero {}
    set reads 0
    set index 0
    foreach cycle $schedule window $windows {
        lassign $window start sample end
        set rise [dict get $cycle rise]
        set where "cycle $index at [format %.3f $rise] ns"
        set count [expr {[llength [lindex [span $times $times $start $end] 0]] - 2}]
        if {$count < $window_least} {
            error "$path: $count points in the window of $where, at least $window_least needed"
        }

        foreach port {0 1} {
            incr reads
            set word [dict get $cycle words $port]

            # WORDLINES
            for {set other 0} {$other < $words} {incr other} {
                set name rwl${port}_$other
                lassign [span $times [dict get $curve $name] $start $end] span_times span_values
                if {$other == $word} {
                    if {[first_rising $span_times $span_values $half] eq ""} {
                        lappend problems "$where, port $port: $name of the addressed word does not rise above\
                                          [format %.3f $half] V"
                    }
                    continue
                }
                set peak [tcl::mathfunc::max {*}$span_values]
                set stray_peak [expr {max($stray_peak, $peak)}]
                if {$peak >= $stray_share * $rail} {
                    lappend problems "$where, port $port: stray pulse of [format %.3f $peak] V on $name"
                }
            }

            # OUTPUTS
            for {set bit 0} {$bit < $bits} {incr bit} {
                set name r${port}_$bit
                lassign [span $times [dict get $curve $name] $start $sample] span_times span_values
                set after [lindex $span_values end]
                set value [expr {$after > $half}]
                set stored [stored $word $bit]
                if {$after > $rail_share * $rail && $after < (1.0 - $rail_share) * $rail} {
                    lappend problems "$where, port $port: $name stands at [format %.3f $after] V, between the rails"
                } elseif {$value != $stored} {
                    lappend problems "$where, port $port: $name latches $value, word $word stores $stored"
                }

                if {![dict get $cycle timed] || ([lindex $span_values 0] > $half) == $value} {
                    continue
                }
                set crossing [lindex [crossings $span_times $span_values $half] end-1]
                set access [expr {$crossing * 1e9 - $rise}]
                lappend accesses [list $access $index $port $bit]
                if {!$value && ($slowest_zero eq {} || $access > [lindex $slowest_zero 0])} {
                    set slowest_zero [list $access $index $port $bit $crossing]
                }
            }
        }
        incr index
    }

    # LARGEST AND SMALLEST ACCESS
    if {![llength $accesses]} {
        error "$path: no timed read changed an output, so there is no access time"
    }
    set largest [lindex $accesses 0]
    set smallest $largest
    foreach entry $accesses {
        if {[lindex $entry 0] > [lindex $largest 0]} {
            set largest $entry
        }
        if {[lindex $entry 0] < [lindex $smallest 0]} {
            set smallest $entry
        }
    }

    # STEPS OF THE SLOWEST READ OF A 0
    if {$slowest_zero eq {}} {
        error "$path: no timed read of a 0 changed an output, so the read path's steps cannot be timed"
    }
    lassign $slowest_zero access index port bit crossing
    set cycle [lindex $schedule $index]
    set rise [dict get $cycle rise]
    set marks [list $rise]
    foreach name [list rd rwl${port}_[dict get $cycle words $port] sense${port}_$bit] {
        lassign [span $times [dict get $curve $name] [expr {$rise * 1e-9}] $crossing] span_times span_values
        set time [first_rising $span_times $span_values $half]
        if {$time eq ""} {
            error "$path: $name does not rise before r${port}_$bit falls in cycle $index at [format %.3f $rise] ns,\
                   so the read path's steps cannot be timed"
        }
        lappend marks [expr {$time * 1e9}]
    }
    lappend marks [expr {$crossing * 1e9}]
    set steps {}
    foreach before [lrange $marks 0 end-1] after [lrange $marks 1 end] {
        lappend steps [expr {$after - $before}]
    }
    lassign $steps rclkd word_step bitline latch

    return [dict create \
        access_ns [lindex $largest 0] access_read [read_place $largest] \
        access_min_ns [lindex $smallest 0] access_min_read [read_place $smallest] \
        reads $reads errors [llength $problems] error_list $problems stray_peak_mv [expr {1000 * $stray_peak}] \
        step_rclkd_ns $rclkd step_word_ns $word_step step_bitline_ns $bitline step_latch_ns $latch \
        step_read [read_place [lrange $slowest_zero 0 3]]]
}

proc ::blesize::slice::read_place {entry} {
    lassign $entry access cycle port bit
    return [dict create cycle $cycle port $port bit $bit]
}

# ENTRY POINT
proc ::blesize::measure_slice {folder {words 16} {bits 8}} {
    set folder [measure_folder $folder]
    if {![file isdirectory $folder]} {
        error "$folder: no such run folder"
    }
    set result [::blesize::slice::measure [file join $folder slice.txt] [::blesize::slice::schedule] $words $bits]
    puts [format "access_ns = %.4f" [dict get $result access_ns]]
    puts [format "access_min_ns = %.4f" [dict get $result access_min_ns]]
    puts "reads = [dict get $result reads]"
    puts "errors = [dict get $result errors]"
    puts [format "stray_peak_mv = %.1f" [dict get $result stray_peak_mv]]
    foreach key {step_rclkd_ns step_word_ns step_bitline_ns step_latch_ns} {
        puts [format "$key = %.4f" [dict get $result $key]]
    }
    foreach description [dict get $result error_list] {
        puts stderr "blesize: $description"
    }
}
