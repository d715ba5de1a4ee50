package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require blesize

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases droop]
set scratch [file join $root build tests droop]
file delete -force $scratch
file mkdir $scratch

# A run folder with one case file for each bit, in bit order.
proc run_folder {name files} {
    set folder [file join $::scratch $name]
    file mkdir $folder
    set bit 0
    foreach file $files {
        file copy -force [file join $::cases $file] [file join $folder droop_bit$bit.txt]
        incr bit
    }
    return $folder
}

proc measure {name files} {
    return [::blesize::measure::droop [run_folder $name $files] [llength $files]]
}

proc near {value expected {within 1e-6}} {
    return [expr {abs($value - $expected) <= $within}]
}

proc blesize {args} {
    return [exec [info nameofexecutable] [file join $::root bin blesize] {*}$args]
}

# DROOP AGAINST THE LIMIT
test droop-1.1 {a droop of 10.1 % is measured and over the limit} -body {
    set result [measure over {droop_10p1.txt}]
    set percent [dict get $result droop_pct]
    list [near $percent 10.1] [expr {$percent > 10}] [dict get $result droop_worst]
} -result {1 1 {RBL1[0]}}

test droop-1.2 {a droop of 9.9 % is measured and within the limit} -body {
    set result [measure under {droop_9p9.txt}]
    set percent [dict get $result droop_pct]
    list [near $percent 9.9] [expr {$percent <= 10}] [dict get $result droop_worst]
} -result {1 1 {RBL0[0]}}

test droop-1.3 {a quiet bitline droops by 1 %} -body {
    near [dict get [measure quiet {quiet.txt}] droop_pct] 1.0
} -result 1

# LARGEST FALL
test droop-2.1 {the larger fall is reported when it is on the second window's bitline} -body {
    set result [measure falls68 {falls_6_8.txt}]
    list [near [dict get $result droop_pct] 8.0] [dict get $result droop_worst]
} -result {1 {RBL0[0]}}

test droop-2.2 {the larger fall is reported when it is on the first window's bitline} -body {
    set result [measure falls86 {falls_8_6.txt}]
    list [near [dict get $result droop_pct] 8.0] [dict get $result droop_worst]
} -result {1 {RBL1[0]}}

test droop-2.3 {the larger fall is reported when it is on the second bit} -body {
    set result [measure bits_quiet_first {quiet.txt falls_6_8.txt}]
    list [near [dict get $result droop_pct] 8.0] [dict get $result droop_worst]
} -result {1 {RBL0[1]}}

test droop-2.4 {the larger fall is reported when it is on the first bit} -body {
    set result [measure bits_quiet_last {falls_6_8.txt quiet.txt}]
    list [near [dict get $result droop_pct] 8.0] [dict get $result droop_worst]
} -result {1 {RBL0[0]}}

# Window 1 ends at 23.05 ns, where the enable falling from 1.2 V at 23 ns to 0 V at 24 ns leaves 1.14 V. The
# bitline, falling from 1.17 V at 23 ns to 1.05 V at 24 ns, stands at 1.164 V there: a fall of 0.036 V, 3.0 % of
# 1.2 V. The 1.05 V after the window does not count.
test droop-2.5 {a fall at the window's end is interpolated there, and what follows the window is left out} -body {
    near [dict get [measure end {end_interpolated.txt}] droop_pct] 3.0
} -result 1

test droop-2.6 {a holding port whose sense output crosses half the supply gives 100 %} -body {
    set result [measure flip {sense_flip.txt}]
    list [dict get $result droop_pct] [dict get $result droop_worst]
} -result {100.0 {RBL0[0]}}

test droop-2.7 {a sense output that flips on one bit gives 100 % over quiet bits in either order} -body {
    list [dict get [measure flip_last {quiet.txt sense_flip.txt}] droop_pct] \
        [dict get [measure flip_first {sense_flip.txt quiet.txt}] droop_pct]
} -result {100.0 100.0}

# HOLD TIME
# A window runs while the enable is above 95% of the supply, 1.14 V. In quiet.txt the enable rises from 0 V at
# 1 ns to 1.2 V at 2 ns and falls from 1.2 V at 23 ns to 0 V at 24 ns, so the window runs from 1.95 to 23.05 ns;
# the second, from 25.95 to 47.05 ns.
test droop-3.1 {both windows of 21.1 ns} -body {
    near [dict get [measure hold21 {quiet.txt}] hold_ns] 21.1
} -result 1

# The enable falls from 1.2 V at 22 ns to 0.9 V at 23 ns, through 1.14 V at 22 + 0.06/0.3 ns, so the first window
# is 20.25 ns long; the second is 21.1 ns.
test droop-3.2 {the shorter first window is reported, ending where the samples cross 1.14 V} -body {
    near [dict get [measure first {short_first.txt}] hold_ns] [expr {22 + 0.06 / 0.3 - 1.95}]
} -result 1

test droop-3.3 {the shorter second window is reported} -body {
    near [dict get [measure second {short_second.txt}] hold_ns] [expr {47.05 - (26 + 2 * 0.84 / 0.9)}]
} -result 1

test droop-3.4 {the shorter window of two bits is reported in either order} -body {
    list [near [dict get [measure hold_bits_a {quiet.txt short_first.txt}] hold_ns] 20.25] \
        [near [dict get [measure hold_bits_b {short_first.txt quiet.txt}] hold_ns] 20.25]
} -result {1 1}

test droop-3.5 {a window of 19.981 ns is measured and under the limit} -body {
    set hold [dict get [measure hold1998 {hold_19p99.txt}] hold_ns]
    list [near $hold [expr {21.93 + 0.02 * 0.05 - 1.95}]] [expr {$hold < 20}]
} -result {1 1}

test droop-3.6 {a window of 20.011 ns is measured and within the limit} -body {
    set hold [dict get [measure hold2001 {hold_20p01.txt}] hold_ns]
    list [near $hold [expr {21.96 + 0.02 * 0.05 - 1.95}]] [expr {$hold >= 20}]
} -result {1 1}

# BROKEN BENCH AND BAD INPUT
test droop-4.1 {a discharging bitline that stays above the sense trip fails} -body {
    measure undischarged {undischarged.txt}
} -returnCodes error -match glob -result {*droop_bit0.txt: rbl0, which port 0 reads, falls only to 0.7 V from 1.950 to 23.050 ns,*so the bench did not discharge it}

test droop-4.2 {a missing file fails} -body {
    set folder [run_folder missing {quiet.txt quiet.txt}]
    file delete [file join $folder droop_bit1.txt]
    ::blesize::measure::droop $folder 2
} -returnCodes error -match glob -result {*droop_bit1.txt: no such file}

test droop-4.3 {a garbled file fails} -body {
    measure garbled {garbled.txt}
} -returnCodes error -match glob -result {*droop_bit0.txt line 20: 4 fields, expected 7}

test droop-4.4 {a missing column fails} -body {
    measure columns {columns.txt}
} -returnCodes error -match glob -result {*columns 'time pchb vdd rbl0 rbl1 sense0', expected 'time pchb vdd rbl0 rbl1 sense0 sense1'}

test droop-4.5 {a window with too few points fails} -body {
    measure few {few_points.txt}
} -returnCodes error -match glob -result {*droop_bit0.txt: 5 points in the hold window from 25.950 to 47.050 ns, at least 10 needed}

test droop-4.6 {an enable that does not start low decides no window} -body {
    measure high {enable_high.txt}
} -returnCodes error -match glob -result {*does not start and end low, so its hold windows cannot be decided}

test droop-4.7 {an enable with a third window fails} -body {
    measure three {three_windows.txt}
} -returnCodes error -match glob -result {*3 hold windows in the precharge enable, expected 2}

test droop-4.8 {an enable that does not come within 5% of the rail opens no window} -body {
    measure weak {enable_weak.txt}
} -returnCodes error -match glob -result {*1 hold windows in the precharge enable, expected 2}

test droop-4.9 {a file with too few points fails} -body {
    set folder [file join $scratch short]
    file mkdir $folder
    set channel [open [file join $cases quiet.txt]]
    set lines [lrange [split [read $channel] \n] 0 9]
    close $channel
    set channel [open [file join $folder droop_bit0.txt] w]
    puts $channel [join $lines \n]
    close $channel
    ::blesize::measure::droop $folder 1
} -returnCodes error -match glob -result {*droop_bit0.txt: 9 points, at least 10 needed}

test droop-4.10 {time that does not rise fails} -body {
    set folder [file join $scratch backwards]
    file mkdir $folder
    set channel [open [file join $cases quiet.txt]]
    set text [string map {" 12e-09 " " 9e-09  "} [read $channel]]
    close $channel
    set channel [open [file join $folder droop_bit0.txt] w]
    puts -nonewline $channel $text
    close $channel
    ::blesize::measure::droop $folder 1
} -returnCodes error -match glob -result {*droop_bit0.txt: time does not rise at 9e-9 s}

test droop-4.11 {a missing run folder fails} -body {
    ::blesize::measure::droop [file join $scratch nowhere]
} -returnCodes error -match glob -result {*no such run folder}

# ENTRY POINT
test droop-5.1 {the entry point prints both figures for the eight bits of the bench} -body {
    blesize measure droop [run_folder entry {quiet.txt quiet.txt quiet.txt quiet.txt quiet.txt droop_10p1.txt quiet.txt short_second.txt}]
} -result "droop_pct = 10.10\nhold_ns = 19.183"

test droop-5.2 {the entry point reads SIGNOFF_DIR} -body {
    set env(SIGNOFF_DIR) [run_folder entry_signoff [lrepeat 8 quiet.txt]]
    set output [blesize measure droop]
    unset env(SIGNOFF_DIR)
    set output
} -result "droop_pct = 1.00\nhold_ns = 21.100"

test droop-5.3 {the entry point fails with a message and prints no figure when a bit's file is missing} -body {
    set status [catch {blesize measure droop [run_folder entry_missing [lrepeat 7 quiet.txt]]} output]
    list $status [string match "*droop_bit7.txt: no such file*" $output] [string match "*= *" $output]
} -result {1 1 0}

test droop-5.4 {the entry point fails and prints no figure when a read did not discharge} -body {
    set status [catch {blesize measure droop [run_folder entry_undischarged [linsert [lrepeat 7 quiet.txt] 3 undischarged.txt]]} output]
    list $status [string match "*droop_bit3.txt: rbl0*did not discharge it*" $output] [string match "*= *" $output]
} -result {1 1 0}

test droop-5.5 {an unknown bench is a usage error} -body {
    list [catch {blesize measure nothing} output] $output
} -result {1 {usage: blesize build|table|check ?--spec FILE? ?--build DIR? ?--through all|rf_bitcell?, or blesize measure bitcell|droop|slice|decode ?RUN_FOLDER?}}

file delete -force $scratch
cleanupTests
