namespace eval ::blesize::measure {
    namespace export read_curve is_number hold_snm hold_snm_by_search flip_point write_time worst bitcell \
        hold_windows window_values droop

    variable hold_columns {v-sweep qb_of_q q_of_qb vdd}
    variable write_columns {wbl q qb vdd}
    variable write_cases {write1_a 1 write1_b 1 write0_a 0 write0_b 0}
    variable time_columns {pulse q qb vdd}
    variable droop_columns {time pchb vdd rbl0 rbl1 sense0 sense1}
    variable droop_least 10

    # The droop bench's hold windows in time order, each with the port that holds and the port that
    # discharges its bitline.
    variable droop_windows {{hold 1 discharge 0} {hold 0 discharge 1}}

    # A window holds while the precharge enable stays within 5% of the supply, where the precharge pfet is off.
    # Its gate couples the bitline down as it turns on again, and that edge ends the hold.
    variable droop_off_share 0.95
}

# READING
proc ::blesize::measure::read_curve {path columns {least 3}} {
    if {![file isfile $path]} {
        error "$path: no such file"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set header {}
    set rows {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields]} {
            continue
        }
        if {$header eq {}} {
            # A note before the columns names the script that wrote a test case.
            if {[string index [lindex $fields 0] 0] eq "#"} {
                continue
            }
            if {$fields ne $columns} {
                error "$path line $number: columns '$fields', expected '$columns'"
            }
            set header $fields
            continue
        }
        if {[llength $fields] != [llength $columns]} {
            error "$path line $number: [llength $fields] fields, expected [llength $columns]"
        }
        foreach field $fields {
            if {![is_number $field]} {
                error "$path line $number: '$field' is not a finite number"
            }
        }
        lappend rows $fields
    }
    if {[llength $rows] < $least} {
        error "$path: [llength $rows] points, at least $least needed"
    }

    set curve {}
    foreach column $columns {
        dict set curve $column {}
    }
    foreach row $rows {
        foreach column $columns field $row {
            dict lappend curve $column [expr {double($field)}]
        }
    }
    return $curve
}

proc ::blesize::measure::is_number {text} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]} {
        return 0
    }
    return [expr {abs(double($text)) < 1e12}]
}

proc ::blesize::measure::supply_level {path rails} {
    set rail [lindex $rails 0]
    foreach value $rails {
        if {abs($value - $rail) > 1e-6} {
            error "$path: the supply column is not constant"
        }
    }
    if {$rail <= 0} {
        error "$path: supply of $rail V"
    }
    return $rail
}

# INTERPOLATION
proc ::blesize::measure::interpolate {xs ys x} {
    set low 0
    set high [expr {[llength $xs] - 1}]
    if {$x <= [lindex $xs $low]} {
        return [lindex $ys $low]
    }
    if {$x >= [lindex $xs $high]} {
        return [lindex $ys $high]
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $xs $middle] <= $x} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set x0 [lindex $xs $low]
    set x1 [lindex $xs $high]
    set y0 [lindex $ys $low]
    set y1 [lindex $ys $high]
    return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
}

proc ::blesize::measure::check_sweep {name inputs outputs} {
    if {[llength $inputs] != [llength $outputs]} {
        error "$name: [llength $inputs] inputs and [llength $outputs] outputs"
    }
    if {[llength $inputs] < 3} {
        error "$name: [llength $inputs] points, at least 3 needed"
    }
    foreach a [lrange $inputs 0 end-1] b [lrange $inputs 1 end] {
        if {$b <= $a} {
            error "$name: forced voltage does not rise at $b V"
        }
    }
}

# HOLD SNM
# A curve in the butterfly plane as pairs of c = y - x and t = x + y, c rising.
proc ::blesize::measure::diagonal {name inputs outputs forced} {
    set pairs {}
    foreach input $inputs output $outputs {
        if {$forced eq "x"} {
            lappend pairs [expr {$output - $input}] [expr {$input + $output}]
        } else {
            lappend pairs [expr {$input - $output}] [expr {$input + $output}]
        }
    }
    if {$forced eq "x"} {
        set reversed {}
        foreach {c t} $pairs {
            set reversed [linsert $reversed 0 $c $t]
        }
        set pairs $reversed
    }
    set previous {}
    foreach {c t} $pairs {
        if {$previous ne {} && $c <= $previous} {
            error "$name: the transfer curve does not fall monotonically"
        }
        set previous $c
    }
    return $pairs
}

# The largest square in a lobe has its diagonal on a line of constant y - x with its corners on the two
# curves, so its side is half the largest gap in x + y between the curves along such lines; this holds
# because both transfer curves fall monotonically.
proc ::blesize::measure::hold_snm {forced qb_of_q q_of_qb {name curves}} {
    check_sweep $name $forced $qb_of_q
    check_sweep $name $forced $q_of_qb
    set forward [diagonal "$name, QB(Q)" $forced $qb_of_q x]
    set feedback [diagonal "$name, Q(QB)" $forced $q_of_qb y]

    set forward_c {}
    set forward_t {}
    foreach {c t} $forward {
        lappend forward_c $c
        lappend forward_t $t
    }
    set feedback_c {}
    set feedback_t {}
    foreach {c t} $feedback {
        lappend feedback_c $c
        lappend feedback_t $t
    }

    # common range of c
    set low [expr {max([lindex $forward_c 0], [lindex $feedback_c 0])}]
    set high [expr {min([lindex $forward_c end], [lindex $feedback_c end])}]
    if {$high <= $low} {
        error "$name: the two transfer curves do not overlap"
    }
    set lines [list $low $high]
    foreach c [concat $forward_c $feedback_c] {
        if {$c > $low && $c < $high} {
            lappend lines $c
        }
    }

    # widest gap each way
    set upper 0.0
    set lower 0.0
    set upper_at {}
    set lower_at {}
    foreach c $lines {
        set gap [expr {[interpolate $forward_c $forward_t $c] - [interpolate $feedback_c $feedback_t $c]}]
        if {$gap > $upper} {
            set upper $gap
            set upper_at $c
        }
        if {-$gap > $lower} {
            set lower [expr {-$gap}]
            set lower_at $c
        }
    }
    if {$upper_at eq {} || $lower_at eq {}} {
        error "$name: the transfer curves enclose one lobe only, the cell holds one state"
    }
    if {$upper_at <= $lower_at} {
        error "$name: the lobes lie on the wrong sides of the butterfly (a cell without gain or swapped curves)"
    }

    set upper [expr {$upper / 2.0}]
    set lower [expr {$lower / 2.0}]
    return [dict create upper $upper lower $lower snm [expr {min($upper, $lower)}]]
}

# A grid search that assumes nothing about the curves' shape: every grid point below QB(Q) and right of
# Q(QB) is in the upper lobe, and the largest all-inside square of grid points is found by the usual
# dynamic programme. The side found is within one step of the true one.
proc ::blesize::measure::hold_snm_by_search {forced qb_of_q q_of_qb step {name curves}} {
    check_sweep $name $forced $qb_of_q
    check_sweep $name $forced $q_of_qb
    set count [expr {int(floor([lindex $forced end] / $step + 1e-9))}]
    set forward_at {}
    set feedback_at {}
    for {set i 0} {$i <= $count} {incr i} {
        set v [expr {$i * $step}]
        lappend forward_at [interpolate $forced $qb_of_q $v]
        lappend feedback_at [interpolate $forced $q_of_qb $v]
    }

    set result {}
    foreach lobe {upper lower} {
        set best 0
        set row [lrepeat [expr {$count + 1}] 0]
        for {set j 0} {$j <= $count} {incr j} {
            set y [expr {$j * $step}]
            set left [lindex $feedback_at $j]
            set next {}
            set diagonal 0
            set before 0
            for {set i 0} {$i <= $count} {incr i} {
                set x [expr {$i * $step}]
                set top [lindex $forward_at $i]
                if {$lobe eq "upper"} {
                    set inside [expr {$y <= $top && $x >= $left}]
                } else {
                    set inside [expr {$y >= $top && $x <= $left}]
                }
                set above [lindex $row $i]
                if {$inside} {
                    set size [expr {min($above, $before, $diagonal) + 1}]
                    if {$size > $best} {
                        set best $size
                    }
                } else {
                    set size 0
                }
                lappend next $size
                set diagonal $above
                set before $size
            }
            set row $next
        }
        if {$best < 2} {
            error "$name: no $lobe lobe on a grid of [expr {$step * 1000}] mV"
        }
        dict set result $lobe [expr {$best * $step}]
    }
    dict set result snm [expr {min([dict get $result upper], [dict get $result lower])}]
    return $result
}

# Columns of a write sweep or of write trials: at least three rows, of equal length, for a written 0 or 1.
proc ::blesize::measure::check_write {name scale qs qbs value rows} {
    if {[llength $scale] < 3} {
        error "$name: [llength $scale] $rows, at least 3 needed"
    }
    if {[llength $qs] != [llength $scale] || [llength $qbs] != [llength $scale]} {
        error "$name: columns of unequal length"
    }
    if {$value ni {0 1}} {
        error "$name: written value '$value' is not 0 or 1"
    }
}

# WRITE MARGIN
proc ::blesize::measure::flip_point {levels qs qbs value {name sweep} {widest 0.002}} {
    check_write $name $levels $qs $qbs $value points

    # sweep order
    set points {}
    foreach level $levels q $qs qb $qbs {
        set flipped [expr {$value ? $q > $qb : $q < $qb}]
        lappend points [list $level $flipped]
    }
    set points [lsort -real -index 0 [expr {$value ? "-increasing" : "-decreasing"}] $points]

    if {[lindex $points 0 1]} {
        error "$name: the cell was not in its old state at [lindex $points 0 0] V"
    }
    set held {}
    set flip {}
    foreach point $points {
        lassign $point level flipped
        if {$flip eq {}} {
            if {$flipped} {
                set flip $level
            } else {
                set held $level
            }
        } elseif {!$flipped} {
            error "$name: the cell flips back at $level V"
        }
    }
    if {$flip eq {}} {
        error "$name: the cell never flips up to [lindex $points end 0] V"
    }
    if {abs($flip - $held) > $widest + 1e-9} {
        error "$name: flip bracketed only between $held and $flip V"
    }
    return [expr {($held + $flip) / 2.0}]
}

proc ::blesize::measure::margin_from_flip {flip rail value} {
    if {$value} {
        return [expr {$rail - $flip}]
    }
    return $flip
}

# WRITE TIME
# The shortest 50% wordline width that left the cell written, from the trials of the bench's bisection in
# any order. A trial writes the cell where Q and QB have swapped at its end. The narrowest trial must have
# left the old state clearly standing and the widest must have written it clearly, so that the bracket holds
# the flip; near the flip a cell may still be settling.
proc ::blesize::measure::write_time {widths qs qbs value rail {name trials} {widest 2e-12}} {
    check_write $name $widths $qs $qbs $value trials
    set sense [expr {$value ? 1.0 : -1.0}]
    set trials {}
    foreach width $widths q $qs qb $qbs {
        lappend trials [list $width [expr {$sense * ($q - $qb)}]]
    }
    set trials [lsort -real -index 0 $trials]

    lassign [lindex $trials 0] narrowest split
    if {$split > -0.5 * $rail} {
        error "$name: the narrowest pulse of [seconds_text $narrowest] did not leave the old state standing"
    }
    lassign [lindex $trials end] broadest split
    if {$split < 0.5 * $rail} {
        return -code error -errorcode {BLESIZE UNWRITTEN} \
            "$name: the cell is not written by the widest pulse of [seconds_text $broadest]"
    }
    set held {}
    set flip {}
    foreach trial $trials {
        lassign $trial width split
        if {$flip eq {}} {
            if {$split > 0} {
                set flip $width
            } else {
                set held $width
            }
        } elseif {$split <= 0} {
            error "$name: the cell is written by a pulse of [seconds_text $flip] but not by one of [seconds_text $width]"
        }
    }
    if {$flip - $held > $widest + 1e-15} {
        error "$name: the write is bracketed only between [seconds_text $held] and [seconds_text $flip]"
    }
    return $flip
}

proc ::blesize::measure::seconds_text {seconds} {
    return "[format %.1f [expr {$seconds * 1e12}]] ps"
}

# WORST CASE
# The key of the least figure, or of the greatest with sense greatest.
proc ::blesize::measure::worst {figures {sense least}} {
    if {![dict size $figures]} {
        error "no figures to pick the worst of"
    }
    set chosen {}
    dict for {key figure} $figures {
        if {$chosen eq {} || ($sense eq "least" ? $figure < [dict get $figures $chosen] : $figure > [dict get $figures $chosen])} {
            set chosen $key
        }
    }
    return [list $chosen [dict get $figures $chosen]]
}

# BENCH
proc ::blesize::measure::bitcell {folder} {
    variable hold_columns
    variable write_columns
    variable write_cases
    variable time_columns
    if {![file isdirectory $folder]} {
        error "$folder: no such run folder"
    }

    set result {}
    set snms {}
    foreach side {0 1} {
        set path [file join $folder hold_wbl_$side.txt]
        set curve [read_curve $path $hold_columns 50]
        set rail [supply_level $path [dict get $curve vdd]]
        set forced [dict get $curve v-sweep]
        if {abs([lindex $forced 0]) > 1e-3 || abs([lindex $forced end] - $rail) > 1e-3} {
            error "$path: forced voltage runs from [lindex $forced 0] to [lindex $forced end] V, not 0 to $rail V"
        }
        set lobes [hold_snm $forced [dict get $curve qb_of_q] [dict get $curve q_of_qb] $path]
        dict set result hold wbl_$side $lobes
        dict set snms wbl_$side [dict get $lobes snm]
    }
    lassign [worst $snms] side snm
    dict set result hold_snm_mv [expr {$snm * 1000.0}]
    dict set result hold_worst $side

    set margins {}
    foreach {case value} $write_cases {
        set path [file join $folder $case.txt]
        set curve [read_curve $path $write_columns]
        set rail [supply_level $path [dict get $curve vdd]]
        set levels [dict get $curve wbl]
        set start [expr {$value ? [tcl::mathfunc::min {*}$levels] : $rail - [tcl::mathfunc::max {*}$levels]}]
        if {abs($start) > 1e-3} {
            error "$path: the bitline sweep does not start at the rail of the old state"
        }
        set flip [flip_point $levels [dict get $curve q] [dict get $curve qb] $value $path]
        set margin [margin_from_flip $flip $rail $value]
        dict set result write $case [dict create flip $flip margin $margin rail $rail]
        dict set margins $case $margin
    }
    lassign [worst $margins] case margin
    dict set result write_margin_mv [expr {$margin * 1000.0}]
    dict set result write_worst $case

    # A cell that even the widest pulse does not write has no write time. The other figures still stand, so
    # that a weak port fails the margin rather than voiding the run.
    set times {}
    set unwritten {}
    foreach {case value} $write_cases {
        set path [file join $folder time_$case.txt]
        set curve [read_curve $path $time_columns]
        set rail [supply_level $path [dict get $curve vdd]]
        if {[catch {write_time [dict get $curve pulse] [dict get $curve q] [dict get $curve qb] $value $rail $path} seconds options]} {
            if {[dict get $options -errorcode] ne {BLESIZE UNWRITTEN}} {
                return -options $options $seconds
            }
            lappend unwritten $seconds
            continue
        }
        dict set result time $case $seconds
        dict set times $case $seconds
    }
    if {[llength $unwritten]} {
        dict set result write_time_error [join $unwritten "; "]
        return $result
    }
    lassign [worst $times greatest] case seconds
    dict set result write_time_ns [expr {$seconds * 1e9}]
    dict set result time_worst $case
    return $result
}

# BITLINE DROOP
proc ::blesize::measure::check_rising {name times} {
    foreach a [lrange $times 0 end-1] b [lrange $times 1 end] {
        if {$b <= $a} {
            error "$name: time does not rise at $b s"
        }
    }
}

# The spans where the precharge enable stands above the share of the supply. An enable that does not start and
# end low decides no window.
proc ::blesize::measure::hold_windows {times levels rail name share} {
    set level [expr {$share * $rail}]
    if {[lindex $levels 0] > 0.1 * $rail || [lindex $levels end] > 0.1 * $rail} {
        error "$name: the precharge enable does not start and end low, so its hold windows cannot be decided"
    }
    set windows {}
    for {set i 1} {$i < [llength $times]} {incr i} {
        set t0 [lindex $times $i-1]
        set t1 [lindex $times $i]
        set v0 [lindex $levels $i-1]
        set v1 [lindex $levels $i]
        if {($v0 < $level) == ($v1 < $level)} {
            continue
        }
        set crossing [expr {$t0 + ($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
        if {$v1 >= $level} {
            set start $crossing
        } else {
            lappend windows [list $start $crossing]
        }
    }
    return $windows
}

# The samples inside a window and the values interpolated at its two ends.
proc ::blesize::measure::window_values {times values start end} {
    set inside {}
    foreach time $times value $values {
        if {$time > $start && $time < $end} {
            lappend inside $value
        }
    }
    return [list [interpolate $times $values $start] {*}$inside [interpolate $times $values $end]]
}

# The windows from each start in ns to the next, the last to the file's end, each {start sample end} in
# seconds; a window is sampled before ns before the next start, or at the file's end.
proc ::blesize::measure::windows_from {starts times before} {
    set windows {}
    foreach start $starts next [lrange $starts 1 end] {
        if {$next eq ""} {
            set end [lindex $times end]
            set sample $end
        } else {
            set end [expr {$next * 1e-9}]
            set sample [expr {($next - $before) * 1e-9}]
        }
        lappend windows [list [expr {$start * 1e-9}] $sample $end]
    }
    return $windows
}

proc ::blesize::measure::nanoseconds {seconds} {
    return [format %.3f [expr {$seconds * 1e9}]]
}

# The largest fall below the supply of a bitline over the window in which it holds, in % of the supply,
# over every bit and window, and the shortest window. A holding port whose sense output crosses half the
# supply has failed, and counts as 100 %.
proc ::blesize::measure::droop {folder {bits 8}} {
    variable droop_columns
    variable droop_windows
    variable droop_least
    variable droop_off_share
    if {![file isdirectory $folder]} {
        error "$folder: no such run folder"
    }

    set falls {}
    set lengths {}
    for {set bit 0} {$bit < $bits} {incr bit} {
        set path [file join $folder droop_bit$bit.txt]
        set curve [read_curve $path $droop_columns $droop_least]
        set rail [supply_level $path [dict get $curve vdd]]
        set half [expr {$rail / 2.0}]
        set times [dict get $curve time]
        check_rising $path $times
        set windows [hold_windows $times [dict get $curve pchb] $rail $path $droop_off_share]
        if {[llength $windows] != [llength $droop_windows]} {
            error "$path: [llength $windows] hold windows in the precharge enable, expected [llength $droop_windows]"
        }

        foreach window $windows roles $droop_windows {
            lassign $window start end
            set hold [dict get $roles hold]
            set discharge [dict get $roles discharge]
            set span "from [nanoseconds $start] to [nanoseconds $end] ns"
            set holding [window_values $times [dict get $curve rbl$hold] $start $end]
            set count [expr {[llength $holding] - 2}]
            if {$count < $droop_least} {
                error "$path: $count points in the hold window $span, at least $droop_least needed"
            }

            # The sense inverter is skewed to trip above half the supply, so a bitline that falls below
            # half the supply has passed the trip.
            set low [tcl::mathfunc::min {*}[window_values $times [dict get $curve rbl$discharge] $start $end]]
            if {!($low < $half)} {
                error "$path: rbl$discharge, which port $discharge reads, falls only to $low V $span,\
                       not below the sense trip of $half V, so the bench did not discharge it"
            }

            set sense [tcl::mathfunc::max {*}[window_values $times [dict get $curve sense$hold] $start $end]]
            if {$sense > $half} {
                set percent 100.0
            } else {
                set percent [expr {max(0.0, 100.0 * ($rail - [tcl::mathfunc::min {*}$holding]) / $rail)}]
            }
            dict set falls "RBL$hold\[$bit\]" $percent
            lappend lengths [expr {$end - $start}]
        }
    }

    lassign [worst $falls greatest] bitline percent
    return [dict create droop_pct $percent droop_worst $bitline falls $falls \
        hold_ns [expr {[tcl::mathfunc::min {*}$lengths] * 1e9}]]
}
