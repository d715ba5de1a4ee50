package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require blesize

set root [file dirname [file dirname [file normalize [info script]]]]
set scratch [file join $root build tests measure]
file delete -force $scratch
file mkdir $scratch

# SYNTHETIC CURVES
proc range {count step} {
    set values {}
    for {set i 0} {$i < $count} {incr i} {
        lappend values [expr {$i * $step}]
    }
    return $values
}

# Ideal inverters stepping at t1 (QB of Q) and t2 (Q of QB): the lobes are min(t1, rail - t2) and
# min(rail - t1, t2).
proc step_curves {t1 t2 {rail 1.2}} {
    set forced [range [expr {int(round($rail / 0.001)) + 1}] 0.001]
    set qb_of_q {}
    set q_of_qb {}
    foreach v $forced {
        lappend qb_of_q [expr {$v <= $t1 + 1e-9 ? $rail : 0.0}]
        lappend q_of_qb [expr {$v <= $t2 + 1e-9 ? $rail : 0.0}]
    }
    return [list $forced $qb_of_q $q_of_qb]
}

proc smooth_curves {t1 t2 gain {rail 1.2}} {
    set forced [range [expr {int(round($rail / 0.001)) + 1}] 0.001]
    set qb_of_q {}
    set q_of_qb {}
    foreach v $forced {
        lappend qb_of_q [expr {$rail / 2 * (1 - tanh($gain * ($v - $t1)))}]
        lappend q_of_qb [expr {$rail / 2 * (1 - tanh($gain * ($v - $t2)))}]
    }
    return [list $forced $qb_of_q $q_of_qb]
}

proc hold_text {curves {rail 1.2}} {
    lassign $curves forced qb_of_q q_of_qb
    set lines [list "v-sweep qb_of_q q_of_qb vdd"]
    foreach v $forced a $qb_of_q b $q_of_qb {
        lappend lines [format "%.10e %.10e %.10e %.10e" $v $a $b $rail]
    }
    return [join $lines \n]\n
}

# Points in the order the bench takes them: 10 mV steps to the first flip, then 1 mV steps from the last
# held point, up to 0.4 V past the rail.
proc write_text {value flip {rail 1.2} {fine 0.001}} {
    set toward [expr {$value ? 1 : -1}]
    set start [expr {$value ? 0.0 : $rail}]
    set rows {}
    set last $start
    set step 0.01
    set level $start
    set phase coarse
    while {$toward * ($level - $start) < $rail + 0.4005} {
        set flipped [expr {$toward * ($level - $flip) >= 0}]
        set q [expr {$flipped ? $rail - $start : $start + 0.5 * ($level - $start)}]
        set qb [expr {$rail - ($flipped ? $rail - $start : $start)}]
        lappend rows [format "%.10e %.10e %.10e %.10e" $level $q $qb $rail]
        if {$flipped} {
            if {$phase eq "fine" || [llength $rows] == 1} {
                break
            }
            set phase fine
            set step $fine
            set level [expr {$last + $toward * $step}]
        } else {
            set last $level
            set level [expr {$level + $toward * $step}]
        }
    }
    return "wbl q qb vdd\n[join $rows \n]\n"
}

proc write_case {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Trials in the order the bench takes them: both ends of the bracket from 0 to 1.5 ns, then 11 halvings.
# A pulse at least as wide as the write time leaves the cell written.
proc time_text {value needed {rail 1.2}} {
    set old [expr {$value ? 0.0 : $rail}]
    set low 0.0
    set high 1.5e-9
    set rows {}
    for {set n 0} {$n < 13} {incr n} {
        set width [expr {$n == 0 ? $low : $n == 1 ? $high : ($low + $high) / 2}]
        set written [expr {$width >= $needed}]
        set q [expr {$written ? $rail - $old : $old}]
        lappend rows [format "%.10e %.10e %.10e %.10e" $width $q [expr {$rail - $q}] $rail]
        if {$n > 1} {
            if {$written} {
                set high $width
            } else {
                set low $width
            }
        }
    }
    return "pulse q qb vdd\n[join $rows \n]\n"
}

# run folder with all ten files
proc run_folder {name holds margins {times {0.3e-9 0.3e-9 0.3e-9 0.3e-9}} {rail 1.2}} {
    set folder [file join $::scratch $name]
    file mkdir $folder
    foreach side {0 1} curves $holds {
        write_case [file join $folder hold_wbl_$side.txt] [hold_text $curves $rail]
    }
    foreach {case value} {write1_a 1 write1_b 1 write0_a 0 write0_b 0} margin $margins needed $times {
        set flip [expr {$value ? $rail - $margin : $margin}]
        write_case [file join $folder $case.txt] [write_text $value $flip $rail]
        write_case [file join $folder time_$case.txt] [time_text $value $needed $rail]
    }
    return $folder
}

proc near {value expected {within 1.0}} {
    return [expr {abs($value - $expected) <= $within}]
}

set wide [step_curves 0.6 0.6]
set fair {0.4 0.4 0.4 0.4}

# HOLD SNM
test measure-snm-1.1 {an SNM of 149 mV is measured within 1 mV and below the limit} -body {
    set result [::blesize::measure::bitcell [run_folder snm149 [list [step_curves 0.149 0.6] $wide] $fair]]
    set snm [dict get $result hold_snm_mv]
    list [near $snm 149] [expr {$snm < 150}]
} -result {1 1}

test measure-snm-1.2 {an SNM of 151 mV is measured within 1 mV and above the limit} -body {
    set result [::blesize::measure::bitcell [run_folder snm151 [list $wide [step_curves 0.151 0.6]] $fair]]
    set snm [dict get $result hold_snm_mv]
    list [near $snm 151] [expr {$snm >= 150}]
} -result {1 1}

test measure-snm-2.1 {the smaller lobe is picked when the upper lobe is smaller} -body {
    lassign [step_curves 0.3 0.6] forced qb_of_q q_of_qb
    set lobes [::blesize::measure::hold_snm $forced $qb_of_q $q_of_qb]
    list [near [expr {1000 * [dict get $lobes upper]}] 300] [near [expr {1000 * [dict get $lobes lower]}] 600] \
        [near [expr {1000 * [dict get $lobes snm]}] 300]
} -result {1 1 1}

test measure-snm-2.2 {the smaller lobe is picked when the lower lobe is smaller} -body {
    lassign [step_curves 0.9 0.6] forced qb_of_q q_of_qb
    set lobes [::blesize::measure::hold_snm $forced $qb_of_q $q_of_qb]
    list [near [expr {1000 * [dict get $lobes upper]}] 600] [near [expr {1000 * [dict get $lobes lower]}] 300] \
        [near [expr {1000 * [dict get $lobes snm]}] 300]
} -result {1 1 1}

test measure-snm-2.3 {the lower lobe set by Q(QB) alone is picked} -body {
    lassign [step_curves 0.6 0.25] forced qb_of_q q_of_qb
    set lobes [::blesize::measure::hold_snm $forced $qb_of_q $q_of_qb]
    list [near [expr {1000 * [dict get $lobes upper]}] 600] [near [expr {1000 * [dict get $lobes snm]}] 250]
} -result {1 1}

test measure-snm-3.1 {the worse bitline condition is picked when it is bitlines at 0} -body {
    set result [::blesize::measure::bitcell [run_folder worse0 [list [step_curves 0.3 0.6] [step_curves 0.4 0.6]] $fair]]
    list [near [dict get $result hold_snm_mv] 300] [dict get $result hold_worst]
} -result {1 wbl_0}

test measure-snm-3.2 {the worse bitline condition is picked when it is bitlines at VDD} -body {
    set result [::blesize::measure::bitcell [run_folder worse1 [list [step_curves 0.4 0.6] [step_curves 0.3 0.6]] $fair]]
    list [near [dict get $result hold_snm_mv] 300] [dict get $result hold_worst]
} -result {1 wbl_1}

test measure-snm-4.1 {smooth curves: the diagonal method and the grid search agree, upper lobe smaller} -body {
    lassign [smooth_curves 0.5 0.7 12] forced qb_of_q q_of_qb
    set first [::blesize::measure::hold_snm $forced $qb_of_q $q_of_qb]
    set second [::blesize::measure::hold_snm_by_search $forced $qb_of_q $q_of_qb 0.005]
    list [expr {[dict get $first upper] < [dict get $first lower]}] \
        [near [dict get $first upper] [dict get $second upper] 0.006] \
        [near [dict get $first lower] [dict get $second lower] 0.006]
} -result {1 1 1}

test measure-snm-4.2 {smooth curves: the diagonal method and the grid search agree, lower lobe smaller} -body {
    lassign [smooth_curves 0.7 0.5 12] forced qb_of_q q_of_qb
    set first [::blesize::measure::hold_snm $forced $qb_of_q $q_of_qb]
    set second [::blesize::measure::hold_snm_by_search $forced $qb_of_q $q_of_qb 0.005]
    list [expr {[dict get $first lower] < [dict get $first upper]}] \
        [near [dict get $first upper] [dict get $second upper] 0.006] \
        [near [dict get $first lower] [dict get $second lower] 0.006]
} -result {1 1 1}

test measure-snm-4.3 {the grid search finds the step lobes within one step} -body {
    lassign [step_curves 0.3 0.6] forced qb_of_q q_of_qb
    set lobes [::blesize::measure::hold_snm_by_search $forced $qb_of_q $q_of_qb 0.005]
    list [near [dict get $lobes upper] 0.3 0.0055] [near [dict get $lobes lower] 0.6 0.0055]
} -result {1 1}

# HOLD SNM, BAD INPUT
test measure-snm-5.1 {a missing hold file fails} -body {
    set folder [run_folder missing [list $wide $wide] $fair]
    file delete [file join $folder hold_wbl_1.txt]
    ::blesize::measure::bitcell $folder
} -returnCodes error -match glob -result {*hold_wbl_1.txt: no such file}

test measure-snm-5.2 {an empty hold file fails} -body {
    set folder [run_folder empty [list $wide $wide] $fair]
    write_case [file join $folder hold_wbl_0.txt] {}
    ::blesize::measure::bitcell $folder
} -returnCodes error -match glob -result {*hold_wbl_0.txt: 0 points, at least 50 needed}

test measure-snm-5.3 {a hold file with too few points fails} -body {
    set path [write_case [file join $scratch few_hold.txt] [join [lrange [split [hold_text $wide] \n] 0 49] \n]]
    ::blesize::measure::read_curve $path {v-sweep qb_of_q q_of_qb vdd} 50
} -returnCodes error -match glob -result {*49 points, at least 50 needed}

test measure-snm-5.4 {a garbled number fails} -body {
    set folder [run_folder garbled [list $wide $wide] $fair]
    set text [string map {"6.0000000000e-01 " "6.00000x0000e-01 "} [hold_text $wide]]
    write_case [file join $folder hold_wbl_0.txt] $text
    ::blesize::measure::bitcell $folder
} -returnCodes error -match glob -result {*'6.00000x0000e-01' is not a finite number}

test measure-snm-5.5 {a NaN fails} -body {
    set folder [run_folder nan [list $wide $wide] $fair]
    set lines [split [hold_text $wide] \n]
    lset lines 300 "2.99e-01 nan 1.2 1.2"
    write_case [file join $folder hold_wbl_1.txt] [join $lines \n]
    ::blesize::measure::bitcell $folder
} -returnCodes error -match glob -result {*line 301: 'nan' is not a finite number}

test measure-snm-5.6 {a row with a missing field fails} -body {
    set folder [run_folder short [list $wide $wide] $fair]
    set lines [split [hold_text $wide] \n]
    lset lines 10 "9e-03 1.2 1.2"
    write_case [file join $folder hold_wbl_0.txt] [join $lines \n]
    ::blesize::measure::bitcell $folder
} -returnCodes error -match glob -result {*line 11: 3 fields, expected 4}

test measure-snm-5.7 {unexpected columns fail} -body {
    set folder [run_folder columns [list $wide $wide] $fair]
    write_case [file join $folder hold_wbl_0.txt] [string map {"qb_of_q q_of_qb" "q_of_qb qb_of_q"} [hold_text $wide]]
    ::blesize::measure::bitcell $folder
} -returnCodes error -match glob -result {*columns 'v-sweep q_of_qb qb_of_q vdd', expected*}

test measure-snm-5.8 {a forced sweep that stops short of the rail fails} -body {
    set folder [run_folder partial [list $wide $wide] $fair]
    set lines [split [hold_text $wide] \n]
    write_case [file join $folder hold_wbl_0.txt] [join [lrange $lines 0 1000] \n]
    ::blesize::measure::bitcell $folder
} -returnCodes error -match glob -result {*not 0 to 1.2 V}

test measure-snm-5.9 {a rising transfer curve fails} -body {
    lassign $wide forced qb_of_q q_of_qb
    ::blesize::measure::hold_snm $forced [lreverse $qb_of_q] $q_of_qb
} -returnCodes error -match glob -result {*does not fall monotonically}

test measure-snm-5.10 {curves that enclose one lobe only fail} -body {
    lassign $wide forced qb_of_q q_of_qb
    ::blesize::measure::hold_snm $forced $qb_of_q [lrepeat [llength $forced] 1.2]
} -returnCodes error -match glob -result {*one lobe only*}

test measure-snm-5.11 {curves without gain fail} -body {
    set forced [range 1201 0.001]
    set flat {}
    foreach v $forced {
        lappend flat [expr {0.9 - 0.5 * $v}]
    }
    ::blesize::measure::hold_snm $forced $flat $flat
} -returnCodes error -match glob -result {*wrong sides*}

test measure-snm-5.12 {a supply column that changes fails} -body {
    set folder [run_folder supply [list $wide $wide] $fair]
    set lines [split [hold_text $wide] \n]
    lset lines 5 "4e-03 1.2 1.2 1.1"
    write_case [file join $folder hold_wbl_1.txt] [join $lines \n]
    ::blesize::measure::bitcell $folder
} -returnCodes error -match glob -result {*supply column is not constant}

# WRITE MARGIN
test measure-write-1.1 {a write 1 margin of 199 mV is measured within 1 mV and below the limit} -body {
    set margin [dict get [::blesize::measure::bitcell [run_folder w199 [list $wide $wide] {0.199 0.4 0.4 0.4}]] \
        write_margin_mv]
    list [near $margin 199] [expr {$margin < 200}]
} -result {1 1}

test measure-write-1.2 {a write 1 margin of 201 mV is measured within 1 mV and above the limit} -body {
    set margin [dict get [::blesize::measure::bitcell [run_folder w201 [list $wide $wide] {0.4 0.201 0.4 0.4}]] \
        write_margin_mv]
    list [near $margin 201] [expr {$margin >= 200}]
} -result {1 1}

test measure-write-1.3 {a write 0 margin of 199 mV is measured within 1 mV and below the limit} -body {
    set margin [dict get [::blesize::measure::bitcell [run_folder w0199 [list $wide $wide] {0.4 0.4 0.199 0.4}]] \
        write_margin_mv]
    list [near $margin 199] [expr {$margin < 200}]
} -result {1 1}

test measure-write-1.4 {a write 0 margin of 201 mV is measured within 1 mV and above the limit} -body {
    set margin [dict get [::blesize::measure::bitcell [run_folder w0201 [list $wide $wide] {0.4 0.4 0.4 0.201}]] \
        write_margin_mv]
    list [near $margin 201] [expr {$margin >= 200}]
} -result {1 1}

set cases {write1_a write1_b write0_a write0_b}
foreach worst $cases index {0 1 2 3} {
    foreach order {rising falling} others [list {0.30 0.35 0.40} {0.40 0.35 0.30}] {
        set margins [linsert $others $index 0.25]
        test measure-write-2.$worst.$order "the worst write is $worst, the others $order" -body {
            set result [::blesize::measure::bitcell [run_folder w_${worst}_$order [list $wide $wide] $margins]]
            list [dict get $result write_worst] [near [dict get $result write_margin_mv] 250]
        } -result [list $worst 1]
    }
}

test measure-write-3.1 {the worst is picked in either order} -body {
    list [::blesize::measure::worst {a 0.3 b 0.2}] [::blesize::measure::worst {a 0.2 b 0.3}]
} -result {{b 0.2} {a 0.2}}

# WRITE MARGIN, BAD INPUT
test measure-write-4.1 {a cell that does not flip 0.4 V past the rail fails} -body {
    set folder [run_folder never [list $wide $wide] $fair]
    write_case [file join $folder write1_b.txt] [write_text 1 1.7]
    ::blesize::measure::bitcell $folder
} -returnCodes error -match glob -result {*write1_b.txt: the cell never flips up to 1.6 V}

test measure-write-4.2 {a cell that starts in the new state fails} -body {
    set folder [run_folder started [list $wide $wide] $fair]
    write_case [file join $folder write0_a.txt] "wbl q qb vdd\n1.2 0 1.2 1.2\n1.19 0 1.2 1.2\n1.189 0 1.2 1.2\n"
    ::blesize::measure::bitcell $folder
} -returnCodes error -match glob -result {*write0_a.txt: the cell was not in its old state at 1.2 V}

test measure-write-4.3 {a cell that flips back fails} -body {
    set levels {0.0 0.1 0.2 0.201 0.202}
    ::blesize::measure::flip_point $levels {0.0 0.05 1.2 0.1 1.2} {1.2 1.2 0.0 1.2 0.0} 1
} -returnCodes error -match glob -result {*flips back at 0.201 V}

test measure-write-4.4 {a flip bracketed more coarsely than 2 mV fails} -body {
    ::blesize::measure::flip_point {0.0 0.01 0.02} {0.0 0.005 1.2} {1.2 1.2 0.0} 1
} -returnCodes error -match glob -result {*bracketed only between 0.01 and 0.02 V}

test measure-write-4.5 {a missing write file fails} -body {
    set folder [run_folder nowrite [list $wide $wide] $fair]
    file delete [file join $folder write1_a.txt]
    ::blesize::measure::bitcell $folder
} -returnCodes error -match glob -result {*write1_a.txt: no such file}

test measure-write-4.6 {a write file with a header only fails} -body {
    set folder [run_folder header [list $wide $wide] $fair]
    write_case [file join $folder write0_b.txt] "wbl q qb vdd\n"
    ::blesize::measure::bitcell $folder
} -returnCodes error -match glob -result {*write0_b.txt: 0 points, at least 3 needed}

test measure-write-4.7 {a garbled write file fails} -body {
    set folder [run_folder wgarbled [list $wide $wide] $fair]
    write_case [file join $folder write1_a.txt] "wbl q qb vdd\n0 0 1.2 1.2\nError: no such vector\n"
    ::blesize::measure::bitcell $folder
} -returnCodes error -match glob -result {*line 3: 'Error:' is not a finite number}

test measure-write-4.8 {a NaN in a write file fails} -body {
    set folder [run_folder wnan [list $wide $wide] $fair]
    write_case [file join $folder write1_a.txt] "wbl q qb vdd\n0 0 1.2 1.2\n0.01 NaN 1.2 1.2\n0.011 1.2 0 1.2\n"
    ::blesize::measure::bitcell $folder
} -returnCodes error -match glob -result {*'NaN' is not a finite number}

test measure-write-4.9 {a write file with too few points fails} -body {
    set folder [run_folder wfew [list $wide $wide] $fair]
    write_case [file join $folder write1_a.txt] "wbl q qb vdd\n0 0 1.2 1.2\n0.001 1.2 0 1.2\n"
    ::blesize::measure::bitcell $folder
} -returnCodes error -match glob -result {*2 points, at least 3 needed}

test measure-write-4.10 {a sweep that does not start at the old rail fails} -body {
    set folder [run_folder wstart [list $wide $wide] $fair]
    write_case [file join $folder write1_a.txt] "wbl q qb vdd\n0.5 0 1.2 1.2\n0.501 0 1.2 1.2\n0.502 1.2 0 1.2\n"
    ::blesize::measure::bitcell $folder
} -returnCodes error -match glob -result {*does not start at the rail of the old state}

test measure-write-4.11 {a missing run folder fails} -body {
    ::blesize::measure::bitcell [file join $scratch nowhere]
} -returnCodes error -match glob -result {*no such run folder}

test measure-write-5.1 {a cell that flips only past the rail has a margin below zero} -body {
    set result [::blesize::measure::bitcell [run_folder beyond [list $wide $wide] {0.4 0.4 -0.1 0.4}]]
    list [near [dict get $result write_margin_mv] -100] [dict get $result write_worst]
} -result {1 write0_a}

# WRITE TIME
test measure-time-1.1 {a write time of 0.351 ns is measured within 1 ps and above the limit} -body {
    set result [::blesize::measure::bitcell [run_folder t351 [list $wide $wide] $fair {0.3e-9 0.351e-9 0.3e-9 0.3e-9}]]
    set time [dict get $result write_time_ns]
    list [near $time 0.351 0.001] [expr {$time > 0.35}] [dict get $result time_worst]
} -result {1 1 write1_b}

test measure-time-1.2 {a write time of 0.349 ns is measured within 1 ps and below the limit} -body {
    set result [::blesize::measure::bitcell [run_folder t349 [list $wide $wide] $fair {0.3e-9 0.3e-9 0.349e-9 0.3e-9}]]
    set time [dict get $result write_time_ns]
    list [near $time 0.349 0.001] [expr {$time <= 0.35}] [dict get $result time_worst]
} -result {1 1 write0_a}

foreach slowest $cases index {0 1 2 3} {
    foreach order {rising falling} others [list {0.20e-9 0.22e-9 0.24e-9} {0.24e-9 0.22e-9 0.20e-9}] {
        set times [linsert $others $index 0.31e-9]
        test measure-time-2.$slowest.$order "the slowest write is $slowest, the others $order" -body {
            set result [::blesize::measure::bitcell [run_folder t_${slowest}_$order [list $wide $wide] $fair $times]]
            list [dict get $result time_worst] [near [dict get $result write_time_ns] 0.31 0.001]
        } -result [list $slowest 1]
    }
}

test measure-time-2.1 {the greatest is picked in either order} -body {
    list [::blesize::measure::worst {a 0.3 b 0.2} greatest] [::blesize::measure::worst {a 0.2 b 0.3} greatest]
} -result {{a 0.3} {b 0.3}}

# WRITE TIME, BAD INPUT
test measure-time-3.1 {a bisection whose bracket never flips gives no write time rather than its end} -body {
    set folder [run_folder tnever [list $wide $wide] $fair]
    write_case [file join $folder time_write1_a.txt] [time_text 1 2e-9]
    set result [::blesize::measure::bitcell $folder]
    list [dict exists $result write_time_ns] [string match "*time_write1_a.txt: the cell is not written by the widest pulse of 1500.0 ps" \
        [dict get $result write_time_error]] [dict exists $result write_margin_mv]
} -result {0 1 1}

test measure-time-3.1.1 {the bisection alone fails when its bracket never flips} -body {
    ::blesize::measure::write_time {0 7.5e-10 1.5e-9} {0 0 0} {1.2 1.2 1.2} 1 1.2
} -returnCodes error -result {trials: the cell is not written by the widest pulse of 1500.0 ps}

test measure-time-3.2 {a cell written by the narrowest pulse fails} -body {
    set folder [run_folder tnarrow [list $wide $wide] $fair]
    write_case [file join $folder time_write0_b.txt] [time_text 0 0.0]
    ::blesize::measure::bitcell $folder
} -returnCodes error -match glob -result {*time_write0_b.txt: the narrowest pulse of 0.0 ps did not leave the old state standing}

test measure-time-3.3 {a cell written by a pulse but not by a wider one fails} -body {
    ::blesize::measure::write_time {0 1e-10 2e-10 3e-10} {0 1.2 0 1.2} {1.2 0 1.2 0} 1 1.2
} -returnCodes error -match glob -result {*written by a pulse of 100.0 ps but not by one of 200.0 ps}

test measure-time-3.4 {a write bracketed more coarsely than 2 ps fails} -body {
    ::blesize::measure::write_time {0 3e-10 3.03e-10 1.5e-9} {0 0 1.2 1.2} {1.2 1.2 0 0} 1 1.2
} -returnCodes error -match glob -result {*bracketed only between 300.0 ps and 303.0 ps}

test measure-time-3.5 {a missing write time file fails} -body {
    set folder [run_folder tmissing [list $wide $wide] $fair]
    file delete [file join $folder time_write0_a.txt]
    ::blesize::measure::bitcell $folder
} -returnCodes error -match glob -result {*time_write0_a.txt: no such file}

test measure-time-3.6 {a garbled write time file fails} -body {
    set folder [run_folder tgarbled [list $wide $wide] $fair]
    write_case [file join $folder time_write1_b.txt] "pulse q qb vdd\n0 0 1.2 1.2\n1.5e-9 1.2 0 1.2\nError: tran failed now\n"
    ::blesize::measure::bitcell $folder
} -returnCodes error -match glob -result {*line 4: 'Error:' is not a finite number}

test measure-time-3.7 {a write time file with two trials fails} -body {
    set folder [run_folder tfew [list $wide $wide] $fair]
    write_case [file join $folder time_write1_b.txt] "pulse q qb vdd\n0 0 1.2 1.2\n1.5e-9 1.2 0 1.2\n"
    ::blesize::measure::bitcell $folder
} -returnCodes error -match glob -result {*2 points, at least 3 needed}

test measure-time-3.8 {a write time file with the margin's columns fails} -body {
    set folder [run_folder tcolumns [list $wide $wide] $fair]
    file copy -force [file join $folder write1_a.txt] [file join $folder time_write1_a.txt]
    ::blesize::measure::bitcell $folder
} -returnCodes error -match glob -result {*columns 'wbl q qb vdd', expected 'pulse q qb vdd'}

# ENTRY POINT
test measure-entry-1.1 {the entry point prints the three figures from SIGNOFF_DIR} -body {
    set folder [run_folder entry [list [step_curves 0.3 0.6] $wide] {0.4 0.25 0.4 0.4} {0.3e-9 0.32e-9 0.3e-9 0.3e-9}]
    set env(SIGNOFF_DIR) $folder
    set output [exec [info nameofexecutable] [file join $root bin blesize] measure bitcell]
    unset env(SIGNOFF_DIR)
    set output
} -match regexp -result {^hold_snm_mv = 30[01]\.[0-9]\nwrite_margin_mv = 25[01]\.[0-9]\nwrite_time_ns = 0\.320[0-9]$}

test measure-entry-1.1.1 {the entry point prints no write time, and says why, for a cell that no pulse writes} -body {
    set folder [run_folder entryunwritten [list $wide $wide] $fair]
    write_case [file join $folder time_write0_b.txt] [time_text 0 2e-9]
    set status [catch {exec -ignorestderr [info nameofexecutable] [file join $root bin blesize] measure bitcell $folder 2>@1} output]
    list $status [string match "*write_margin_mv = *" $output] [string match "*write_time_ns*" $output] \
        [string match "*no write time: *time_write0_b.txt: the cell is not written by the widest pulse*" $output]
} -result {0 1 0 1}

test measure-entry-1.2 {the entry point fails with a message and prints no figure when a file is missing} -body {
    set folder [run_folder entrymissing [list $wide $wide] $fair]
    file delete [file join $folder write0_a.txt]
    set status [catch {exec [info nameofexecutable] [file join $root bin blesize] measure bitcell $folder} output]
    list $status [string match "*write0_a.txt: no such file*" $output] [string match "*= *" $output]
} -result {1 1 0}

test measure-entry-1.3 {the entry point fails without a run folder} -body {
    set saved [array get env SIGNOFF_DIR]
    unset -nocomplain env(SIGNOFF_DIR)
    set status [catch {exec [info nameofexecutable] [file join $root bin blesize] measure bitcell} output]
    array set env $saved
    list $status $output
} -result {1 {blesize: no run folder given and SIGNOFF_DIR is not set}}

file delete -force $scratch
cleanupTests
