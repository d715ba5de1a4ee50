package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require blesize

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases slice]
set scratch [file join $root build tests slice]
file delete -force $scratch
file mkdir $scratch

# The case files' schedule: 4 words, 2 bits, RCLK rising at 1, 8 and 15 ns and falling 4 ns later, the file
# ending at 22 ns. From cycle to cycle every output of both ports changes. The rest of a read, after RCLK's
# rise: rd crosses half the supply 0.2 ns later, the addressed wordline 0.6 ns, the sense output of a bit
# read as 0 0.9 ns, and the output 3.0 ns, unless a case says otherwise.
set schedule [list \
    [dict create phase A rise 1.0 fall 5.0 change 1.0 timed 0 toggle 0 words {0 0 1 3}] \
    [dict create phase A rise 8.0 fall 12.0 change 8.0 timed 1 toggle 0 words {0 1 1 2}] \
    [dict create phase A rise 15.0 fall 19.0 change 15.0 timed 1 toggle 0 words {0 3 1 0}]]

proc measure {file {cycles {}}} {
    if {$cycles eq {}} {
        set cycles $::schedule
    }
    return [::blesize::slice::measure [file join $::cases $file] $cycles 4 2]
}

proc near {value expected {within 1e-6}} {
    return [expr {abs($value - $expected) <= $within}]
}

# A copy of a case file in the scratch folder whose rows pass through a filter, a command taking the row's
# fields and returning them, changed or not, or nothing to drop the row. The note and the header are kept.
proc edited {name file filter} {
    set channel [open [file join $::cases $file]]
    set lines [split [string trimright [read $channel]] \n]
    close $channel
    set kept {}
    while {[string match "#*" [lindex $lines 0]]} {
        lappend kept [lindex $lines 0]
        set lines [lrange $lines 1 end]
    }
    lappend kept [lindex $lines 0]
    foreach line [lrange $lines 1 end] {
        set fields [{*}$filter [regexp -all -inline {\S+} $line]]
        if {[llength $fields]} {
            lappend kept [join $fields " "]
        }
    }
    set path [file join $::scratch $name.txt]
    set channel [open $path w]
    puts $channel [join $kept \n]
    close $channel
    return $path
}

# Rows kept while their time in ns, t, passes a test.
proc rows_where {test} {
    return [list apply {{test fields} {
        set t [expr {[lindex $fields 0] * 1e9}]
        if {[expr $test]} {
            return $fields
        }
        return {}
    }} $test]
}

# A column set to a value from one time to another, in ns.
proc column_between {column from to value} {
    return [list apply {{column from to value fields} {
        set t [expr {[lindex $fields 0] * 1e9}]
        if {$t > $from && $t < $to} {
            lset fields $column $value
        }
        return $fields
    }} $column $from $to $value]
}

# The schedule's cycles by index, each followed by the keys and values it changes.
proc cycles {args} {
    set chosen {}
    foreach change $args {
        set cycle [lindex $::schedule [lindex $change 0]]
        foreach {key value} [lrange $change 1 end] {
            dict set cycle $key $value
        }
        lappend chosen $cycle
    }
    return $chosen
}

# ACCESS
test slice-1.1 {reads that all change their outputs 3.0 ns after RCLK rises, without an error} -body {
    set result [measure good.txt]
    list [near [dict get $result access_ns] 3.0] [near [dict get $result access_min_ns] 3.0] \
        [dict get $result reads] [dict get $result errors] [dict get $result error_list]
} -result {1 1 6 0 {}}

# The outputs of cycle 1 change between 10.901 and 11.101 ns, crossing half the supply at 11.001 ns.
test slice-1.2 {an access of 3.001 ns is measured and over 3 ns} -body {
    set result [measure access_3p001.txt]
    set access [dict get $result access_ns]
    list [near $access 3.001] [expr {$access > 3.0}] [dict get $result access_read] \
        [near [dict get $result access_min_ns] 3.0]
} -result {1 1 {cycle 1 port 0 bit 0} 1}

test slice-1.3 {an access of 2.999 ns is measured and under 3 ns} -body {
    set result [measure access_2p999.txt]
    set access [dict get $result access_ns]
    list [near $access 2.999] [expr {$access < 3.0}] [near [dict get $result access_min_ns] 2.999]
} -result {1 1 1}

test slice-1.4 {the slower read first: 3.2 ns on r0_0 in cycle 1, 2.8 ns on r1_1 in cycle 2} -body {
    set result [measure slow_first.txt]
    list [near [dict get $result access_ns] 3.2] [dict get $result access_read] \
        [near [dict get $result access_min_ns] 2.8] [dict get $result access_min_read]
} -result {1 {cycle 1 port 0 bit 0} 1 {cycle 2 port 1 bit 1}}

test slice-1.5 {the slower read last: 2.8 ns on r0_0 in cycle 1, 3.2 ns on r1_1 in cycle 2} -body {
    set result [measure slow_last.txt]
    list [near [dict get $result access_ns] 3.2] [dict get $result access_read] \
        [near [dict get $result access_min_ns] 2.8] [dict get $result access_min_read]
} -result {1 {cycle 2 port 1 bit 1} 1 {cycle 1 port 0 bit 0}}

test slice-1.6 {an untimed cycle is checked but not timed} -body {
    set result [measure slow_first.txt [cycles {0 timed 0} {1 timed 0} {2 timed 1}]]
    list [near [dict get $result access_ns] 3.0] [near [dict get $result access_min_ns] 2.8] \
        [dict get $result reads] [dict get $result errors]
} -result {1 1 6 0}

# r0_0 falls through half the supply at 11.0 ns, rises through it again at 11.15 ns and falls for good at 11.3 ns.
test slice-1.7 {an output that crosses half the supply three times is timed at its last crossing} -body {
    set result [measure bounce.txt]
    list [near [dict get $result access_ns] 3.3] [dict get $result access_read] \
        [near [dict get $result step_latch_ns] 2.4]
} -result {1 {cycle 1 port 0 bit 0} 1}

# r0_1 falls from 14.9 to 15.0 ns, ahead of its read in cycle 2.
test slice-1.8 {an output is read 0.1 ns before the next rise} -body {
    set result [measure late.txt]
    list [dict get $result errors] [dict get $result error_list] [near [dict get $result access_ns] 3.0]
} -result {0 {} 1}

# STEPS OF THE SLOWEST READ OF A 0
test slice-2.1 {the steps of a read of 0: 0.2, 0.4, 0.3 and 2.1 ns} -body {
    set result [measure good.txt]
    list [near [dict get $result step_rclkd_ns] 0.2] [near [dict get $result step_word_ns] 0.4] \
        [near [dict get $result step_bitline_ns] 0.3] [near [dict get $result step_latch_ns] 2.1]
} -result {1 1 1 1}

test slice-2.2 {the steps follow the slowest read of a 0, r1_1 in cycle 2, through its own wordline} -body {
    set result [measure slow_last.txt]
    list [dict get $result step_read] [near [dict get $result step_word_ns] 0.4] \
        [near [dict get $result step_latch_ns] 2.3]
} -result {{cycle 2 port 1 bit 1} 1 1}

# In cycle 1 r0_1 rises at 3.3 ns, the slowest read; in cycle 2 it falls at 3.1 ns, its sense output
# crossing half the supply 1.2 ns after RCLK's rise.
test slice-2.3 {the steps follow a read of 0 when a read of 1 is slower} -body {
    set result [measure zero_steps.txt]
    list [near [dict get $result access_ns] 3.3] [dict get $result access_read] [dict get $result step_read] \
        [near [dict get $result step_rclkd_ns] 0.2] [near [dict get $result step_word_ns] 0.4] \
        [near [dict get $result step_bitline_ns] 0.6] [near [dict get $result step_latch_ns] 1.9]
} -result {1 {cycle 1 port 0 bit 1} {cycle 2 port 0 bit 1} 1 1 1 1}

# ERRORS
test slice-3.1 {an output that keeps its old value latches the wrong value} -body {
    set result [measure wrong_value.txt]
    list [dict get $result errors] [dict get $result error_list] [near [dict get $result access_ns] 3.0]
} -result {1 {{cycle 2 at 15.000 ns, port 1: r1_1 latches 1, word 0 stores 0}} 1}

# rwl0_3, read by port 0 in cycle 2, rises to 0.301 V as RCLK falls in cycle 1: 25% of 1.2 V is 0.3 V.
test slice-3.2 {a pulse of 0.301 V on an unaddressed word is a stray pulse} -body {
    set result [measure stray.txt]
    list [dict get $result errors] [dict get $result error_list]
} -result {1 {{cycle 1 at 8.000 ns, port 0: stray pulse of 0.301 V on rwl0_3}}}

test slice-3.3 {a pulse of 0.299 V on an unaddressed word is no error, and is the largest excursion} -body {
    set result [measure stray_under.txt]
    list [dict get $result errors] [dict get $result error_list] [format %.1f [dict get $result stray_peak_mv]]
} -result {0 {} 299.0}

test slice-3.7 {the largest excursion of an unaddressed wordline is 0 where none moves} -body {
    dict get [measure good.txt] stray_peak_mv
} -result 0.0

test slice-3.4 {an addressed wordline that stays low is a missing pulse} -body {
    set result [measure missing_pulse.txt]
    list [dict get $result errors] [dict get $result error_list]
} -result {1 {{cycle 2 at 15.000 ns, port 1: rwl1_0 of the addressed word does not rise above 0.600 V}}}

test slice-3.5 {an output that rises only to 0.9 V stands between the rails} -body {
    set result [measure mid_rail.txt]
    list [dict get $result errors] [dict get $result error_list]
} -result {1 {{cycle 1 at 8.000 ns, port 0: r0_1 stands at 0.900 V, between the rails}}}

test slice-3.6 {errors of several reads add up} -body {
    set path [edited errors wrong_value.txt [column_between 13 12.4 13.2 0.35]]
    set result [::blesize::slice::measure $path $schedule 4 2]
    list [dict get $result errors] [dict get $result error_list]
} -result {2 {{cycle 1 at 8.000 ns, port 1: stray pulse of 0.350 V on rwl1_3} {cycle 2 at 15.000 ns, port 1: r1_1 latches 1, word 0 stores 0}}}

# BAD INPUT
test slice-4.1 {a missing file fails} -body {
    measure nothing.txt
} -returnCodes error -match glob -result {*nothing.txt: no such file}

test slice-4.18 {a note is read only before the columns; after them it is a garbled row} -body {
    set path [file join $::scratch note_after.txt]
    set lines [split [string trimright [::blesize::read_file [file join $::cases good.txt]]] \n]
    ::blesize::write_file $path [join [linsert [lrange $lines 1 end] 2 [lindex $lines 0]] \n]\n
    ::blesize::slice::measure $path $::schedule 4 2
} -returnCodes error -match glob -result {*note_after.txt line 3: 4 fields, expected 22}

test slice-4.2 {a garbled value fails} -body {
    measure garbled.txt
} -returnCodes error -match glob -result {*garbled.txt line 23: '1..2' is not a finite number}

test slice-4.3 {a value that is not finite fails} -body {
    set path [edited nan good.txt [column_between 19 10.8 11.0 nan]]
    ::blesize::slice::measure $path $schedule 4 2
} -returnCodes error -match glob -result {*nan.txt line 24: 'nan' is not a finite number}

test slice-4.4 {a missing column fails} -body {
    measure columns.txt
} -returnCodes error -match glob -result {*columns.txt line 1: columns '* r0_1 r1_0', expected '* r0_1 r1_0 r1_1'}

test slice-4.5 {an extra column fails} -body {
    ::blesize::slice::measure [file join $cases good.txt] $schedule 4 1
} -returnCodes error -match glob -result {*good.txt line 2: columns '* r1_0 r1_1', expected '* r0_0 r1_0'}

test slice-4.6 {a file that ends before the schedule fails} -body {
    set path [edited ends_early good.txt [rows_where {$t <= 20.1}]]
    ::blesize::slice::measure $path $schedule 4 2
} -returnCodes error -match glob -result {*ends_early.txt: the file ends at 20.100 ns, before the schedule's last window ends at 22.000 ns}

test slice-4.7 {a file that starts after the first RCLK rise fails} -body {
    set path [edited starts_late good.txt [rows_where {$t > 1.05}]]
    ::blesize::slice::measure $path $schedule 4 2
} -returnCodes error -match glob -result {*starts_late.txt: the file starts at 1.100 ns, not before the first RCLK rise at 1.000 ns}

test slice-4.8 {time that does not rise fails} -body {
    set path [edited backwards good.txt [column_between 0 12.0 12.2 11.8e-09]]
    ::blesize::slice::measure $path $schedule 4 2
} -returnCodes error -match glob -result {*backwards.txt: time does not rise at 1.18e-8 s}

test slice-4.9 {a supply that is not constant fails} -body {
    set path [edited supply good.txt [column_between 1 12.0 12.2 1.1]]
    ::blesize::slice::measure $path $schedule 4 2
} -returnCodes error -match glob -result {*supply.txt: the supply column is not constant}

test slice-4.10 {a window with too few points fails} -body {
    set path [edited sparse good.txt [rows_where {$t < 15.2 || $t > 21.9}]]
    ::blesize::slice::measure $path $schedule 4 2
} -returnCodes error -match glob -result {*sparse.txt: 1 points in the window of cycle 2 at 15.000 ns, at least 5 needed}

test slice-4.11 {RCLK that does not rise where the schedule says fails} -body {
    measure good.txt [cycles {0} {1 rise 8.1} {2}]
} -returnCodes error -match glob -result {*good.txt: rclk rises at 8.000 ns in cycle 1, the schedule says 8.100 ns}

test slice-4.12 {RCLK that rises more often than the schedule has cycles fails} -body {
    measure good.txt [cycles {0} {1}]
} -returnCodes error -match glob -result {*good.txt: rclk rises 3 times, the schedule has 2 cycles}

test slice-4.13 {a schedule without a timed change fails rather than giving an access of zero} -body {
    measure good.txt [cycles {0} {1 timed 0} {2 timed 0}]
} -returnCodes error -match glob -result {*good.txt: no timed read changed an output, so there is no access time}

# In cycle 0 the outputs of both ports rise from 0 V and none falls.
test slice-4.14 {a lone cycle is measured to the file's end, and without a read of 0 it fails} -body {
    set path [edited lone good.txt [rows_where {$t < 7.95}]]
    ::blesize::slice::measure $path [cycles {0 timed 1}] 4 2
} -returnCodes error -match glob -result {*lone.txt: no timed read of a 0 changed an output, so the read path's steps cannot be timed}

test slice-4.15 {a lone cycle whose file ends before its RCLK fall fails} -body {
    set path [edited lone_short good.txt [rows_where {$t < 4.95}]]
    ::blesize::slice::measure $path [cycles {0 timed 1}] 4 2
} -returnCodes error -match glob -result {*lone_short.txt: the file ends at 4.900 ns, before the schedule's last window ends at 5.000 ns}

test slice-4.16 {a read of 0 whose rd does not rise before its output falls has no steps} -body {
    set path [edited no_rd slow_last.txt [column_between 3 15.0 20.0 0]]
    ::blesize::slice::measure $path $schedule 4 2
} -returnCodes error -match glob -result {*no_rd.txt: rd does not rise before r1_1 falls in cycle 2 at 15.000 ns, so the read path's steps cannot be timed}

test slice-4.17 {a word outside the array fails} -body {
    measure good.txt [cycles {0} {1 words {0 4 1 2}} {2}]
} -returnCodes error -result {schedule cycle 1: port 0 reads word '4', not one of 0 to 3}

# ENTRY POINT
proc ramp {t center width} {
    return [expr {min(1.0, max(0.0, ($t - $center) / $width + 0.5))}]
}

proc pulse {t on off width} {
    return [expr {1.2 * ([ramp $t $on $width] - [ramp $t $off $width])}]
}

# One row of the bench's file, offset ns after RCLK rises in a cycle reading words, the outputs changing from
# the levels old to new as in the case files, crossing half the supply 2.5 ns after the rise.
proc bench_row {time offset words old new} {
    set row [list [format %.12e [expr {$time * 1e-9}]] 1.2]
    foreach {on off} {0.0 4.0 0.2 4.2 0.4 4.4 0.4 4.4} {
        lappend row [pulse $offset $on $off 0.2]
    }
    foreach port {0 1} {
        for {set word 0} {$word < 16} {incr word} {
            lappend row [expr {$word == [dict get $words $port] ? [pulse $offset 0.6 4.6 0.2] : 0.0}]
        }
    }
    foreach port {0 1} {
        for {set bit 0} {$bit < 8} {incr bit} {
            lappend row [expr {[lindex $new $port $bit] < 0.6 ? [pulse $offset 0.9 4.9 0.4] : 0.0}]
        }
    }
    foreach port {0 1} {
        for {set bit 0} {$bit < 8} {incr bit} {
            set before [lindex $old $port $bit]
            lappend row [expr {$before + ([lindex $new $port $bit] - $before) * [ramp $offset 2.5 0.2]}]
        }
    }
    return [join $row " "]
}

# A run folder holding slice.txt for the bench's own schedule, 16 words and 8 bits. A stuck output, a list of
# cycle, port and bit, keeps its level in that cycle.
proc bench_folder {name {stuck {}}} {
    set zeros [list [lrepeat 8 0.0] [lrepeat 8 0.0]]
    set lines [list [join [::blesize::slice::columns 16 8] " "]]
    lappend lines [bench_row 0.0 -100.0 {0 0 1 0} $zeros $zeros]
    set old $zeros
    set index 0
    foreach cycle [::blesize::slice::schedule] {
        set rise [dict get $cycle rise]
        set words [dict get $cycle words]
        set new {}
        foreach port {0 1} {
            set levels {}
            for {set bit 0} {$bit < 8} {incr bit} {
                if {[list $index $port $bit] eq $stuck} {
                    lappend levels [lindex $old $port $bit]
                } else {
                    lappend levels [expr {1.2 * [::blesize::slice::stored [dict get $words $port] $bit]}]
                }
            }
            lappend new $levels
        }
        foreach offset {-0.1 0.1 0.3 0.5 0.7 1.1 2.4 2.6 3.9 4.1 4.3 4.5 4.7 5.1} {
            lappend lines [bench_row [expr {$rise + $offset}] $offset $words $old $new]
        }
        set old $new
        incr index
    }
    set last [lindex [::blesize::slice::schedule] end]
    lappend lines [bench_row [::blesize::slice::stop] 100.0 [dict get $last words] $old $old]

    set folder [file join $::scratch $name]
    file mkdir $folder
    set channel [open [file join $folder slice.txt] w]
    puts $channel [join $lines \n]
    close $channel
    return $folder
}

test slice-5.1 {blesize measure slice prints the figures for the bench's schedule, 22 reads} -body {
    exec [info nameofexecutable] [file join $root bin blesize] measure slice [bench_folder entry]
} -result [join {
    "access_ns = 2.5000" "access_min_ns = 2.5000" "reads = 22" "errors = 0" "stray_peak_mv = 0.0" "step_rclkd_ns = 0.2000"
    "step_word_ns = 0.4000" "step_bitline_ns = 0.3000" "step_latch_ns = 1.6000"
} \n]

# Port 1 reads word 8 in cycle 2 and word 0 in cycle 3, whose bit 5 stores 0.
test slice-5.2 {the entry point prints the errors on stderr} -body {
    ::blesize::measure_slice [bench_folder entry_stuck {3 1 5}]
} -match glob -output "*\nerrors = 1\n*" \
    -errorOutput "blesize: cycle 3 at 22.000 ns, port 1: r1_5 latches 1, word 0 stores 0\n"

test slice-5.3 {the entry point fails when the run folder has no slice.txt} -body {
    set folder [file join $scratch entry_empty]
    file mkdir $folder
    ::blesize::measure_slice $folder
} -returnCodes error -match glob -result {*entry_empty/slice.txt: no such file}

test slice-5.4 {the entry point fails without a run folder} -body {
    ::blesize::measure_slice [file join $scratch nowhere]
} -returnCodes error -match glob -result {*nowhere: no such run folder}

file delete -force $scratch
cleanupTests
