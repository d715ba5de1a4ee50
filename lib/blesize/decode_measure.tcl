namespace eval ::blesize::decode {
    # Shares of the supply: a wordline, rail or decoder output that must hold moves less than the first, a
    # stored value stands within the second of a rail.
    variable stray_share 0.25
    variable rail_share 0.1

    # Times in ns. The stored words are read this long before the next write. The timing inputs must cross
    # half the supply this close to the schedule.
    variable sample_before 0.1
    variable time_within 0.005

    variable window_least 5
}

# COLUMNS
proc ::blesize::decode::columns {words bits} {
    if {![string is integer -strict $bits] || $bits < 1} {
        error "decode: bits '$bits' is not a positive integer"
    }
    return [list time {*}[dict keys [signals $words $bits]]]
}

# SCHEDULE
# Each write's window in seconds as start, sample and end, from its start to the next write's, the last to the
# file's end, which must reach the plan's; a window before the first write holds the power-up.
proc ::blesize::decode::windows {path plan times} {
    variable sample_before
    variable time_within
    set writes [dict get $plan writes]
    if {![llength $writes]} {
        error "$path: the plan has no writes"
    }
    set starts [lmap write $writes {dict get $write start}]
    foreach before [lrange $starts 0 end-1] after [lrange $starts 1 end] {
        if {$after <= $before} {
            error "$path: write at $after ns starts before the write at $before ns"
        }
    }
    if {[lindex $times 0] > 0} {
        error "$path: the file starts at [::blesize::measure::nanoseconds [lindex $times 0]] ns, not at 0"
    }
    set stop [dict get $plan stop]
    if {[lindex $times end] < ($stop - $time_within) * 1e-9} {
        error "$path: the file ends at [::blesize::measure::nanoseconds [lindex $times end]] ns, before the plan's end at\
               [format %.3f $stop] ns"
    }
    return [list [list [lindex $times 0] [expr {[lindex $starts 0] * 1e-9}]] \
        {*}[::blesize::measure::windows_from $starts $times $sample_before]]
}

# Every timing input must cross half the supply where the plan says, and nowhere else.
proc ::blesize::decode::check_sources {path plan curve half} {
    variable time_within
    set times [dict get $curve time]
    dict for {name change} [timing_changes $plan] {
        lassign $change start_high expected
        set levels [dict get $curve $name]
        if {([lindex $levels 0] > $half) != $start_high} {
            error "$path: $name starts [expr {$start_high ? "low" : "high"}], the plan says [expr {$start_high ? "high" : "low"}]"
        }
        set found [lmap {time direction} [::blesize::slice::crossings $times $levels $half] {set time}]
        if {[llength $found] != [llength $expected]} {
            error "$path: $name crosses half the supply [llength $found] times, the plan has [llength $expected] edges"
        }
        foreach time $found plan_time $expected {
            if {abs($time * 1e9 - $plan_time) > $time_within} {
                error "$path: $name crosses half the supply at [::blesize::measure::nanoseconds $time] ns, the plan says\
                       [format %.3f $plan_time] ns"
            }
        }
    }
}

# CROSSINGS
# The first crossing of half the supply in a direction (1 rising, -1 falling) within a span in seconds, or "".
proc ::blesize::decode::first_crossing {times values half direction from to} {
    lassign [::blesize::slice::span $times $values $from $to] span_times span_values
    foreach {time way} [::blesize::slice::crossings $span_times $span_values $half] {
        if {$way == $direction} {
            return $time
        }
    }
    return ""
}

proc ::blesize::decode::extreme {times values from to which} {
    lassign [::blesize::slice::span $times $values $from $to] span_times span_values
    return [tcl::mathfunc::$which {*}$span_values]
}

# MEASUREMENT
# Every write of the plan checked on the deck's waveform file: one pulse on each addressed wordline and its
# complement, none on any other word's, every stored bit after the write, the rails and decoder outputs that
# must fire or hold. These count as errors. The decode is timed at each write and each of its figures is the
# worst over the writes: delays the greatest, margins the least.
proc ::blesize::decode::measure {path plan words bits} {
    variable stray_share
    variable rail_share
    variable window_least
    variable times
    set address_bits [address_bits $words]
    set full_edge [expr {[dict get $times edge] / 0.8 * 1e-9}]

    # waveforms and plan
    set curve [::blesize::measure::read_curve $path [columns $words $bits] $window_least]
    set rail [::blesize::measure::supply_level $path [dict get $curve vdd]]
    set half [expr {$rail / 2.0}]
    set stray [expr {$stray_share * $rail}]
    set time [dict get $curve time]
    ::blesize::measure::check_rising $path $time
    set windows [windows $path $plan $time]
    check_sources $path $plan $curve $half
    set expected [expected $plan]

    set problems {}
    set figures [dict create]
    foreach key {tp_rail rail_decoder enable_wordline wordline_flip margin_address margin_decoder margin_precharge
                 margin_foot width_a width_b data_bitline margin_bitline} {
        dict set figures $key {}
    }
    set rail_delays [dict create]
    set old [dict get $plan contents]
    set old_data [dict create]
    foreach port {a b} {
        dict set old_data $port [dict get [lindex [dict get $plan writes] 0] ports $port data]
    }

    # POWER-UP
    lassign [lindex $windows 0] start end
    foreach port {a b} {
        for {set word 0} {$word < $words} {incr word} {
            foreach name [list wwl$port$word wwl${port}b$word] low {0 1} {
                set problem [stray_check $time [dict get $curve $name] $start $end $rail $stray $low $name]
                if {$problem ne ""} {
                    lappend problems "power-up: $problem"
                }
            }
        }
    }

    foreach write [dict get $plan writes] window [lrange $windows 1 end] contents $expected {
        lassign $window start sample end
        set index [dict get $write index]
        set where "write $index at [format %.3f [dict get $write start]] ns"
        set count [expr {[llength [lindex [::blesize::slice::span $time $time $start $end] 0]] - 2}]
        if {$count < $window_least} {
            error "$path: $count points in the window of $where, at least $window_least needed"
        }
        foreach key {tp_rise enable wea reset ready} {
            set at_$key [expr {[dict get $write $key] * 1e-9}]
        }
        set addressed [addressed $write]

        # RAILS
        set rail_rise [dict create]
        set rail_fall {}
        foreach port {a b} {
            set word [dict get $write ports $port word]
            for {set bit 0} {$bit < $address_bits} {incr bit} {
                set one [expr {($word >> $bit) & 1}]
                set fired [expr {$one ? "rt" : "rf"}]_$port$bit
                set held [expr {$one ? "rf" : "rt"}]_$port$bit
                set peak [extreme $time [dict get $curve $held] $start $end max]
                if {$peak >= $stray} {
                    lappend problems "$where: [format %.3f $peak] V on rail $held, which must hold"
                }
                set rise [first_crossing $time [dict get $curve $fired] $half 1 $start $end]
                if {$rise eq ""} {
                    lappend problems "$where: rail $fired does not rise above [format %.3f $half] V"
                    continue
                }
                dict lappend rail_rise $port $rise
                dict lappend rail_delays $port$bit [expr {($rise - $at_tp_rise) * 1e9}]
                dict lappend figures tp_rail [expr {($rise - $at_tp_rise) * 1e9}]
                set fall [first_crossing $time [dict get $curve $fired] $half -1 $at_reset $end]
                if {$fall eq ""} {
                    lappend problems "$where: rail $fired does not fall in the reset"
                } else {
                    lappend rail_fall $fall
                }

                # address settling at the rail cell
                if {$index > 0} {
                    set previous [lindex [dict get $plan writes] [expr {$index - 1}]]
                    if {(([dict get $previous ports $port word] >> $bit) & 1) != $one} {
                        foreach name [list at_$port$bit ab_$port$bit] direction [list [expr {$one ? 1 : -1}] [expr {$one ? -1 : 1}]] {
                            set settle [first_crossing $time [dict get $curve $name] $half $direction [expr {$start - $full_edge / 2}] $end]
                            if {$settle eq ""} {
                                lappend problems "$where: $name does not follow its address pin"
                            } else {
                                dict lappend figures margin_address [expr {($at_tp_rise - $settle) * 1e9}]
                            }
                        }
                    }
                }
            }
        }

        # DECODERS
        foreach port {a b} {
            set selected [dict get $write ports $port word]
            set slowest ""
            for {set word 0} {$word < $words} {incr word} {
                set name dec_$port$word
                if {$word == $selected} {
                    set least [extreme $time [dict get $curve $name] $start $end min]
                    if {$rail - $least >= $stray} {
                        lappend problems "$where: $name of the selected word falls to [format %.3f $least] V"
                    }
                    continue
                }
                set fall [first_crossing $time [dict get $curve $name] $half -1 $start $end]
                if {$fall eq ""} {
                    lappend problems "$where: $name of an unselected word does not fall below [format %.3f $half] V"
                } elseif {$slowest eq "" || $fall > $slowest} {
                    set slowest $fall
                }
            }
            if {$slowest ne "" && [dict exists $rail_rise $port]} {
                dict lappend figures rail_decoder [expr {($slowest - [tcl::mathfunc::max {*}[dict get $rail_rise $port]]) * 1e9}]
                dict lappend figures margin_decoder [expr {($at_enable - $slowest) * 1e9}]
            }
        }

        # WORDLINES
        set rises [dict create]
        foreach port {a b} {
            set enable [expr {$port eq "a" ? $at_wea : $at_enable}]
            for {set word 0} {$word < $words} {incr word} {
                if {![dict exists $addressed $port] || [dict get $addressed $port] != $word} {
                    foreach name [list wwl$port$word wwl${port}b$word] low {0 1} {
                        set problem [stray_check $time [dict get $curve $name] $start $end $rail $stray $low $name]
                        if {$problem ne ""} {
                            lappend problems "$where: $problem"
                        }
                    }
                    continue
                }
                foreach name [list wwl$port$word wwl${port}b$word] low {0 1} {
                    lassign [::blesize::slice::span $time [dict get $curve $name] $start $end] span_times span_values
                    set found [::blesize::slice::crossings $span_times $span_values $half]
                    set directions [lmap {at direction} $found {set direction}]
                    if {$directions ne [expr {$low ? {-1 1} : {1 -1}}]} {
                        lappend problems "$where: $name of the addressed word crosses [format %.3f $half] V\
                                          [llength $directions] times, not once each way"
                        continue
                    }
                    if {!$low} {
                        lassign $found rise - fall
                        dict set rises $port $rise
                        dict lappend figures width_$port [expr {($fall - $rise) * 1e9}]
                        dict lappend figures enable_wordline [expr {($rise - $enable) * 1e9}]
                    }
                }

                # precharge of the wordline node after the enables fall
                set node [dict get $curve node_$port$word]
                set pulled [first_crossing $time $node $half -1 $start $end]
                if {$pulled eq ""} {
                    lappend problems "$where: node_$port$word of the addressed word does not fall"
                    continue
                }
                set restored [first_crossing $time $node $half 1 $pulled $end]
                if {$restored eq ""} {
                    lappend problems "$where: node_$port$word is not precharged in the reset"
                } else {
                    dict lappend figures margin_precharge [expr {($restored - $at_reset) * 1e9}]
                }
            }
        }

        # BITLINES
        # A bitline that changes settles within 10% of its new rail, and the port's wordline must rise after
        # the last of its bitlines has.
        foreach port {a b} {
            set data [dict get $write ports $port data]
            set settled {}
            for {set bit 0} {$bit < $bits} {incr bit} {
                set one [expr {($data >> $bit) & 1}]
                if {$one == (([dict get $old_data $port] >> $bit) & 1)} {
                    continue
                }
                set level [expr {($one ? 0.9 : 0.1) * $rail}]
                set crossing [first_crossing $time [dict get $curve wbl$port$bit] $level [expr {$one ? 1 : -1}] $start $end]
                if {$crossing eq ""} {
                    lappend problems "$where: wbl$port$bit does not settle at $one"
                } else {
                    lappend settled $crossing
                }
            }
            dict set old_data $port $data
            if {![llength $settled]} {
                continue
            }
            set last [tcl::mathfunc::max {*}$settled]
            dict lappend figures data_bitline [expr {($last - $start) * 1e9}]
            if {[dict exists $rises $port]} {
                dict lappend figures margin_bitline [expr {([dict get $rises $port] - $last) * 1e9}]
            }
        }

        # FEET
        set opened [first_crossing $time [dict get $curve pb] $half 1 $at_reset $end]
        if {$opened eq ""} {
            lappend problems "$where: pb does not rise after the reset"
        } elseif {[llength $rail_fall]} {
            dict lappend figures margin_foot [expr {($opened - [tcl::mathfunc::max {*}$rail_fall]) * 1e9}]
        }

        # STORED WORDS
        for {set word 0} {$word < $words} {incr word} {
            set value [lindex $contents $word]
            set before [lindex $old $word]
            for {set bit 0} {$bit < $bits} {incr bit} {
                set name q${word}_$bit
                set levels [dict get $curve $name]
                set level [::blesize::measure::interpolate $time $levels $sample]
                set one [expr {($value >> $bit) & 1}]
                if {$level > $rail_share * $rail && $level < (1.0 - $rail_share) * $rail} {
                    lappend problems "$where: $name stands at [format %.3f $level] V, between the rails"
                    continue
                }
                if {($level > $half) != $one} {
                    lappend problems "$where: $name holds [expr {!$one}], word $word should hold [format 0x%02X $value]"
                    continue
                }
                if {(($before >> $bit) & 1) == $one} {
                    continue
                }
                set port [lindex [dict keys [dict filter $addressed value $word]] 0]
                if {$port eq "" || ![dict exists $rises $port]} {
                    continue
                }
                set flip [first_crossing $time $levels $half [expr {$one ? 1 : -1}] [dict get $rises $port] $end]
                if {$flip eq ""} {
                    lappend problems "$where: $name changes before its wordline rises"
                    continue
                }
                dict lappend figures wordline_flip [expr {($flip - [dict get $rises $port]) * 1e9}]
            }
        }
        set old $contents
    }

    # WORST OF EACH FIGURE
    set result [dict create writes [llength [dict get $plan writes]] errors [llength $problems] error_list $problems]
    foreach {key which name} {
        tp_rail max tp_rail_ns rail_decoder max rail_decoder_ns enable_wordline max enable_wordline_ns
        wordline_flip max wordline_flip_ns margin_address min margin_address_ns margin_decoder min margin_decoder_ns
        margin_precharge min margin_precharge_ns margin_foot min margin_foot_ns
        data_bitline max data_bitline_ns margin_bitline min margin_bitline_ns
        width_a min width_a_min_ns width_a max width_a_max_ns width_b min width_b_min_ns width_b max width_b_max_ns
    } {
        set values [dict get $figures $key]
        if {![llength $values]} {
            error "$path: no write gave a value of $key"
        }
        dict set result $name [tcl::mathfunc::$which {*}$values]
    }
    set skews [dict create]
    foreach port {a b} {
        for {set bit 0} {$bit < $address_bits} {incr bit} {
            if {![dict exists $rail_delays $port$bit]} {
                error "$path: no rail of bit $bit of port $port rose, so it has no skew"
            }
            set delays [dict get $rail_delays $port$bit]
            dict set skews $port$bit [expr {[tcl::mathfunc::max {*}$delays] - [tcl::mathfunc::min {*}$delays]}]
        }
    }
    dict set result rail_skew_ns $skews
    return $result
}

# A wordline that must hold: one at rest low (low 0) may rise no more than the stray share, one at rest high
# (low 1) fall no more. The problem's text, or "".
proc ::blesize::decode::stray_check {times values start end rail stray low name} {
    if {$low} {
        set least [extreme $times $values $start $end min]
        if {$rail - $least >= $stray} {
            return "stray dip to [format %.3f $least] V on $name"
        }
        return ""
    }
    set peak [extreme $times $values $start $end max]
    if {$peak >= $stray} {
        return "stray pulse of [format %.3f $peak] V on $name"
    }
    return ""
}

# ENTRY POINT
proc ::blesize::measure_decode {folder {words 16} {bits 8}} {
    set folder [measure_folder $folder]
    if {![file isdirectory $folder]} {
        error "$folder: no such run folder"
    }
    set plan [::blesize::decode::plan $words $bits $::blesize::decode::writes]
    set result [::blesize::decode::measure [file join $folder decode.txt] $plan $words $bits]
    puts "writes = [dict get $result writes]"
    puts "errors = [dict get $result errors]"
    foreach key {width_a_min_ns width_a_max_ns width_b_min_ns width_b_max_ns tp_rail_ns rail_decoder_ns
                 enable_wordline_ns wordline_flip_ns margin_address_ns margin_decoder_ns margin_precharge_ns
                 margin_foot_ns data_bitline_ns margin_bitline_ns} {
        puts [format "$key = %.4f" [dict get $result $key]]
    }
    dict for {rail skew} [dict get $result rail_skew_ns] {
        puts [format "rail_skew_${rail}_ns = %.4f" $skew]
    }
    foreach description [dict get $result error_list] {
        puts stderr "blesize: $description"
    }
}
