package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require blesize

set decode_root [file dirname [file dirname [file normalize [info script]]]]
set decode_cases [file join $decode_root tests cases decode]
set decode_scratch [file join $decode_root build tests decode]
file delete -force $decode_scratch
file mkdir $decode_scratch

# The case files' plan: 4 words of 2 bits. Write 0 goes through A to word 1 and B to word 2, write 1 through
# both to word 3, write 2 through A alone to word 0 with TP 10 ns wide, write 3 through B alone to word 2.
# After TP's rise a rail crosses half the supply 0.2 ns later (true) or 0.22 ns (complement), an unselected
# decoder output of word w 0.45 + 0.01 w ns later; a wordline rises 0.2 ns after its enable and falls 0.2 ns
# after its CUT, and a cell flips 0.15 ns after its wordline rises, unless a case says otherwise.
set decode_writes {{tp 0.3 a 1 b 2} {tp 0.3 a 3 b 3} {tp 10.0 a 0 b {- 1}} {tp 0.3 a {- 0} b 2}}
set decode_times {
    ready 1.0 gap 0.5 edge 0.2 idle 100000.0
    wats_d 0.3 enable 0.6 inhibit 0.25 width 1.0 reset_after 0.2 reset 1.0
}
set decode_plan [::blesize::decode::plan 4 2 $decode_writes $decode_times]

proc decode_measure {file {plan {}}} {
    if {$plan eq {}} {
        set plan $::decode_plan
    }
    return [::blesize::decode::measure [file join $::decode_cases $file] $plan 4 2]
}

proc decode_near {value expected {within 1e-6}} {
    return [expr {abs($value - $expected) <= $within}]
}

# A copy of a case file in the scratch folder with its lines passed through a command.
proc decode_edited {name file command} {
    set lines [split [string trimright [::blesize::read_file [file join $::decode_cases $file]]] \n]
    set path [file join $::decode_scratch $name.txt]
    ::blesize::write_file $path [join [{*}$command $lines] \n]\n
    return $path
}

# PLAN
# The kind of each of the bench's writes with its TP width.
proc decode_kinds {} {
    set kinds {}
    foreach write [dict get [::blesize::decode::plan 16 8 $::blesize::decode::writes] writes] {
        set a [dict get $write ports a]
        set b [dict get $write ports b]
        set kind [expr {![dict get $b enabled] ? "a" : ![dict get $a enabled] ? "b" :
            [dict get $a word] == [dict get $b word] ? "same" : "apart"}]
        lappend kinds "$kind [dict get $write tp_width]"
    }
    return $kinds
}

# The address bits of the bench's writes that are not 0 in one write and 1 in another.
proc decode_unturned_bits {} {
    set writes [dict get [::blesize::decode::plan 16 8 $::blesize::decode::writes] writes]
    set missing {}
    foreach port {a b} {
        for {set bit 0} {$bit < 4} {incr bit} {
            set seen [lsort -unique [lmap write $writes {expr {([dict get $write ports $port word] >> $bit) & 1}}]]
            if {$seen ne {0 1}} {
                lappend missing "$port $bit"
            }
        }
    }
    return $missing
}

# The writes of the bench whose data does not toggle or whose ports agree in a bit, and the words whose first
# write leaves a bit as it was.
proc decode_data_faults {} {
    set plan [::blesize::decode::plan 16 8 $::blesize::decode::writes]
    set faults {}
    set previous {}
    foreach write [dict get $plan writes] {
        set a [dict get $write ports a data]
        set b [dict get $write ports b data]
        if {($a ^ $b) != 0xFF} {
            lappend faults "write [dict get $write index]: A and B"
        }
        if {$previous ne {} && (($a ^ [lindex $previous 0]) != 0xFF || ($b ^ [lindex $previous 1]) != 0xFF)} {
            lappend faults "write [dict get $write index]: no toggle"
        }
        set previous [list $a $b]
    }
    set contents [dict get $plan contents]
    set seen {}
    foreach write [dict get $plan writes] {
        dict for {word data} [::blesize::decode::written $write] {
            if {$word ni $seen && ($data ^ [lindex $contents $word]) != 0xFF} {
                lappend faults "word $word"
            }
            lappend seen $word
        }
    }
    return $faults
}

test decode-1.1 {the bench's writes: both ports, each alone, apart and on one word, each with TP of 0.3 and 10 ns} -body {
    decode_kinds
} -result {{a 0.3} {b 0.3} {apart 0.3} {same 0.3} {same 0.3} {a 10.0} {b 10.0} {apart 10.0} {same 10.0} {same 10.0} {apart 0.3}}

test decode-1.2 {every address bit of both ports is 0 in one write and 1 in another} -body {
    decode_unturned_bits
} -result {}

test decode-1.3 {every write bitline toggles, A and B differ in every bit, and each first write flips its word} -body {
    decode_data_faults
} -result {}

test decode-1.4 {the order of one write: TP, WEB1, WEA, CUT, then RESET after TP's fall and CUT_A's rise} -body {
    set decode_write [lindex [dict get [::blesize::decode::plan 4 2 $decode_writes $decode_times] writes] 2]
    lmap decode_key {start tp_rise enable wea cut_b cut_a tp_fall reset ready} {dict get $decode_write $decode_key}
} -result {9.2 9.5 10.1 10.35 11.1 11.35 19.5 19.7 20.7}

test decode-1.5 {the last write follows 100 us of idle} -body {
    set decode_writes_made [dict get [::blesize::decode::plan 16 8 $::blesize::decode::writes] writes]
    expr {[dict get [lindex $decode_writes_made end] start] - [dict get [lindex $decode_writes_made end-1] ready]}
} -result 100000.0

test decode-1.6 {B wins a word that both ports write, and A's wordline is not addressed} -body {
    set decode_write [lindex [dict get $decode_plan writes] 1]
    list [::blesize::decode::written $decode_write] [::blesize::decode::addressed $decode_write]
} -result {{3 2} {b 3}}

test decode-1.7 {a word outside the array fails} -body {
    ::blesize::decode::plan 4 2 {{tp 0.3 a 4 b 0}}
} -returnCodes error -result {decode: write 0, port a: word '4' is not one of 0 to 3}

test decode-1.8 {a word count that is not a power of 2 fails} -body {
    ::blesize::decode::columns 12 8
} -returnCodes error -result {decode: words '12' is not a power of 2 of at least 2}

# DECK
test decode-2.1 {the deck writes the columns that the measurement reads, in order} -body {
    set decode_deck [::blesize::decode::deck 16 8]
    regexp -line {^wrdata decode.txt (.*)$} $decode_deck -> decode_names
    expr {[list time {*}$decode_names] eq [::blesize::decode::columns 16 8]}
} -result 1

test decode-2.2 {the committed deck is the generator's} -body {
    expr {[::blesize::read_file [file join $decode_root benches write_decode.spice]] eq [::blesize::decode::deck 16 8]}
} -result 1

test decode-2.3 {a port's data pin toggles at every write's start} -body {
    ::blesize::decode::bit_changes $decode_plan a data 0
} -result {0 {5.35 9.2 21.2}}

# MEASUREMENT
test decode-3.1 {four writes without an error, and the decode's figures} -body {
    set decode_result [decode_measure good.txt]
    list [dict get $decode_result writes] [dict get $decode_result errors] [dict get $decode_result error_list] \
        [decode_near [dict get $decode_result tp_rail_ns] 0.22] [decode_near [dict get $decode_result rail_decoder_ns] 0.27] \
        [decode_near [dict get $decode_result enable_wordline_ns] 0.2] [decode_near [dict get $decode_result wordline_flip_ns] 0.15] \
        [decode_near [dict get $decode_result margin_address_ns] 0.14] [decode_near [dict get $decode_result margin_decoder_ns] 0.12] \
        [decode_near [dict get $decode_result margin_precharge_ns] 0.15] [decode_near [dict get $decode_result margin_foot_ns] 0.75] \
        [lmap {rail skew} [dict get $decode_result rail_skew_ns] {list $rail [decode_near $skew 0.02]}] \
        [decode_near [dict get $decode_result data_bitline_ns] 0.34] [decode_near [dict get $decode_result margin_bitline_ns] 0.76]
} -result {4 0 {} 1 1 1 1 1 1 1 1 {{a0 1} {a1 1} {b0 1} {b1 1}} 1 1}

# Port B's bitline 1 keeps its first level, so it fails to settle in every write that changes it.
test decode-3.1.1 {a write bitline that does not follow its data is an error} -body {
    set decode_result [decode_measure stuck.txt]
    list [dict get $decode_result errors] [lsort -unique [lmap decode_text [dict get $decode_result error_list] {
        regsub {^write \d+ at [0-9.]+ ns: } $decode_text {}}]]
} -result {3 {{wblb1 does not settle at 0} {wblb1 does not settle at 1}}}

test decode-3.2 {a pulse of 0.301 V on an unaddressed wordline is an error} -body {
    set decode_result [decode_measure stray.txt]
    list [dict get $decode_result errors] [dict get $decode_result error_list]
} -result {1 {{write 2 at 9.200 ns: stray pulse of 0.301 V on wwlb1}}}

test decode-3.3 {a pulse of 0.299 V on an unaddressed wordline is no error} -body {
    dict get [decode_measure stray_under.txt] errors
} -result 0

# Word 0 is not written again, so its bits stay wrong after the next write too.
test decode-3.4 {a write lost by A leaves the word's old bits} -body {
    set decode_result [decode_measure lost_a.txt]
    list [dict get $decode_result errors] [lrange [dict get $decode_result error_list] 0 1] [lindex [dict get $decode_result error_list] end]
} -result {4 {{write 2 at 9.200 ns: q0_0 holds 1, word 0 should hold 0x02} {write 2 at 9.200 ns: q0_1 holds 0, word 0 should hold 0x02}} {write 3 at 21.200 ns: q0_1 holds 0, word 0 should hold 0x02}}

test decode-3.5 {a write lost by B leaves the word's old bits} -body {
    set decode_result [decode_measure lost_b.txt]
    list [dict get $decode_result errors] [dict get $decode_result error_list]
} -result {2 {{write 3 at 21.200 ns: q2_0 holds 1, word 2 should hold 0x02} {write 3 at 21.200 ns: q2_1 holds 0, word 2 should hold 0x02}}}

test decode-3.6 {A's wordline pulsing on the word that B writes is an error on both its lines} -body {
    set decode_result [decode_measure pulse_a.txt]
    list [dict get $decode_result errors] [dict get $decode_result error_list]
} -result {2 {{write 1 at 5.350 ns: stray pulse of 1.200 V on wwla3} {write 1 at 5.350 ns: stray dip to 0.000 V on wwlab3}}}

test decode-3.7 {the narrower pulse first: least and greatest width of each port} -body {
    set decode_result [decode_measure narrow_first.txt]
    lmap key {width_a_min_ns width_a_max_ns width_b_min_ns width_b_max_ns} {format %.3f [dict get $decode_result $key]}
} -result {0.900 1.100 0.800 1.200}

test decode-3.8 {the narrower pulse last: least and greatest width of each port} -body {
    set decode_result [decode_measure narrow_last.txt]
    lmap key {width_a_min_ns width_a_max_ns width_b_min_ns width_b_max_ns} {format %.3f [dict get $decode_result $key]}
} -result {0.900 1.100 0.800 1.200}

# BAD INPUT
test decode-4.1 {a missing file fails} -body {
    decode_measure nothing.txt
} -returnCodes error -match glob -result {*nothing.txt: no such file}

test decode-4.2 {a garbled value fails} -body {
    set decode_path [decode_edited garbled good.txt {apply {{lines} {
        lset lines 20 [regsub { 1\.2 } [lindex $lines 20] { 1..2 }]
        return $lines
    }}}]
    ::blesize::decode::measure $decode_path $decode_plan 4 2
} -returnCodes error -match glob -result {*garbled.txt line 21: '1..2' is not a finite number}

test decode-4.3 {a missing column fails} -body {
    set decode_path [decode_edited column good.txt {apply {{lines} {
        lmap line $lines {regsub { [^ ]+$} $line {}}
    }}}]
    ::blesize::decode::measure $decode_path $decode_plan 4 2
} -returnCodes error -match glob -result {*column.txt line 2: columns '* q3_0', expected '* q3_0 q3_1'}

test decode-4.4 {a file that ends before the plan fails} -body {
    set decode_path [decode_edited short good.txt {apply {{lines} {lrange $lines 0 end-5}}}]
    ::blesize::decode::measure $decode_path $decode_plan 4 2
} -returnCodes error -match glob -result {*short.txt: the file ends at * ns, before the plan's end at 25.050 ns}

test decode-4.5 {a timing input that does not cross where the plan says fails} -body {
    set decode_late $decode_plan
    set decode_write [lindex [dict get $decode_late writes] 1]
    dict set decode_write wea 6.6
    dict set decode_late writes [lreplace [dict get $decode_late writes] 1 1 $decode_write]
    decode_measure good.txt $decode_late
} -returnCodes error -match glob -result {*good.txt: wea crosses half the supply at 6.500 ns, the plan says 6.600 ns}

# ENTRY POINT
source [file join $decode_cases generate.tcl]

# A run folder holding decode.txt for the bench's own plan, 16 words of 8 bits, from the case generator.
proc decode_bench_folder {name {changes {}}} {
    set ::decode_cases::words 16
    set ::decode_cases::bits 8
    set ::decode_cases::writes $::blesize::decode::writes
    set ::decode_cases::plan_times $::blesize::decode::times
    set folder [file join $::decode_scratch $name]
    ::blesize::write_file [file join $folder decode.txt] [::decode_cases::text $changes]
    return $folder
}

# The cases' wordlines rise 0.2 ns after their enable and fall 0.2 ns after their CUT, the true address rail
# settles 0.16 ns after the pin, the slowest decoder output falls 0.6 ns after TP and a write bitline settles
# 0.34 ns after its pin, so the width and three margins follow the bench's timing settings.
test decode-5.3 {the entry point prints the figures of the bench's eleven writes} -body {
    ::blesize::measure_decode [decode_bench_folder entry]
} -output [join [list \
    "writes = 11" "errors = 0" {*}[lmap decode_name {width_a_min_ns width_a_max_ns width_b_min_ns width_b_max_ns} {
        format "%s = %.4f" $decode_name [dict get $::blesize::decode::times width]}] \
    "tp_rail_ns = 0.2200" "rail_decoder_ns = 0.3900" "enable_wordline_ns = 0.2000" "wordline_flip_ns = 0.1500" \
    [format "margin_address_ns = %.4f" [expr {[dict get $::blesize::decode::times wats_d] - 0.16}]] \
    [format "margin_decoder_ns = %.4f" [expr {[dict get $::blesize::decode::times enable] - 0.6}]] \
    "margin_precharge_ns = 0.1500" "margin_foot_ns = 0.7500" "data_bitline_ns = 0.3400" \
    [format "margin_bitline_ns = %.4f" [expr {[dict get $::blesize::decode::times wats_d] + [dict get $::blesize::decode::times enable] - 0.14}]] \
    "rail_skew_a0_ns = 0.0200" "rail_skew_a1_ns = 0.0200" \
    "rail_skew_a2_ns = 0.0200" "rail_skew_a3_ns = 0.0200" "rail_skew_b0_ns = 0.0200" "rail_skew_b1_ns = 0.0200" \
    "rail_skew_b2_ns = 0.0200" "rail_skew_b3_ns = 0.0200"] \n]\n

# Word 5, written by B in write 1, keeps its old bits through the last write.
test decode-5.4 {the entry point prints the errors on stderr} -body {
    ::blesize::measure_decode [decode_bench_folder entry_lost {lost,1,b 1}]
} -match glob -output "*\nerrors = 80\n*" -errorOutput "blesize: write 1 at *: q5_0 holds 1, word 5 should hold 0x5A\n*"

test decode-5.1 {the entry point fails when the run folder has no decode.txt} -body {
    set decode_folder [file join $decode_scratch entry_empty]
    file mkdir $decode_folder
    ::blesize::measure_decode $decode_folder
} -returnCodes error -match glob -result {*entry_empty/decode.txt: no such file}

test decode-5.2 {the entry point fails without a run folder} -body {
    ::blesize::measure_decode [file join $decode_scratch nowhere]
} -returnCodes error -match glob -result {*nowhere: no such run folder}

file delete -force $decode_scratch
cleanupTests
