namespace eval ::blesize::decode {
    # Times in ns. The power-up reset ends at ready; each write starts as WATS rises, and every later edge is
    # a delay after the one that starts it in the write path. The next write starts gap after READY.
    variable times {
        ready 1.0 gap 0.5 edge 0.2 idle 100000.0
        wats_d 0.6 enable 1.5 inhibit 0.25 width 1.2 reset_after 0.2 reset 1.0
    }

    # The writes in order: TP's width in ns, then each port's word, or - and the word where the port is not
    # enabled and its address only picks rails. Port B's data is the complement of port A's, and both toggle in
    # every bit from one write to the next. A write marked idle follows the idle with every timing input low.
    variable writes {
        {tp 0.3 a 3 b {- 12}} {tp 0.3 a {- 10} b 5} {tp 0.3 a 6 b 9} {tp 0.3 a 0 b 0} {tp 0.3 a 15 b 15}
        {tp 10.0 a 12 b {- 3}} {tp 10.0 a {- 5} b 10} {tp 10.0 a 2 b 13} {tp 10.0 a 1 b 1} {tp 10.0 a 14 b 14}
        {tp 0.3 a 7 b 8 idle 1}
    }

    # Port A's data in the first write.
    variable first_data 0x5A
}

# SCHEDULE
# From writes listed as the variable writes lists them: the power-up READY, the end of the run, the words'
# contents before the first write, and the writes, each a dict of index, tp_width, ports (a and b, each with
# enabled, word and data) and the 50% times in ns of start (WATS), tp_rise, tp_fall, enable (WEB1, the ungated
# enable timing), wea, cut_b, cut_a, reset (RESET rises and the enables fall) and ready (CUT and RESET fall).
# A word's first write flips all of its bits.
proc ::blesize::decode::plan {words bits writes {times ""}} {
    variable first_data
    if {$times eq ""} {
        set times $::blesize::decode::times
    }
    dict with times {}
    set mask [expr {(1 << $bits) - 1}]
    set schedule {}
    set start [expr {$ready + $gap}]
    set data [expr {$first_data & $mask}]
    set contents [lrepeat $words ""]
    set index 0
    foreach entry $writes {
        if {[dict exists $entry idle]} {
            set start [expr {[dict get [lindex $schedule end] ready] + $idle}]
        }
        if {![dict exists $entry tp] || ![::blesize::measure::is_number [dict get $entry tp]] || [dict get $entry tp] <= 0} {
            error "decode: write $index has no positive TP width"
        }
        set write [dict create index $index tp_width [dict get $entry tp] start $start]
        foreach port {a b} value [list $data [expr {~$data & $mask}]] {
            set word [expr {[dict exists $entry $port] ? [lindex [dict get $entry $port] end] : ""}]
            if {![string is integer -strict $word] || $word < 0 || $word >= $words} {
                error "decode: write $index, port $port: word '$word' is not one of 0 to [expr {$words - 1}]"
            }
            dict set write ports $port [dict create enabled [expr {[lindex [dict get $entry $port] 0] ne "-"}] \
                word $word data $value]
        }
        # timing
        set tp_rise [expr {$start + $wats_d}]
        set enable_rise [expr {$tp_rise + $enable}]
        set wea_rise [expr {$enable_rise + $inhibit}]
        set cut_a_rise [expr {$wea_rise + $width}]
        set tp_fall [expr {$tp_rise + [dict get $entry tp]}]
        set reset_rise [expr {max($tp_fall, $cut_a_rise) + $reset_after}]
        set ready_fall [expr {$reset_rise + $reset}]
        foreach {key time} [list tp_rise $tp_rise tp_fall $tp_fall enable $enable_rise wea $wea_rise \
            cut_b [expr {$enable_rise + $width}] cut_a $cut_a_rise reset $reset_rise ready $ready_fall] {
            dict set write $key [expr {round($time * 1e6) / 1e6}]
        }

        foreach port {b a} {
            if {[dict get $write ports $port enabled]} {
                set word [dict get $write ports $port word]
                if {[lindex $contents $word] eq ""} {
                    lset contents $word [expr {~[dict get $write ports $port data] & $mask}]
                }
            }
        }
        lappend schedule $write
        set start [expr {[dict get $write ready] + $gap}]
        set data [expr {~$data & $mask}]
        incr index
    }
    set contents [lmap value $contents {expr {$value eq "" ? $first_data & $mask : $value}}]
    return [dict create ready $ready stop [expr {[dict get [lindex $schedule end] ready] + $gap}] \
        contents $contents writes $schedule]
}

# The words written by one write, word -> data: B wins where both ports write the same word.
proc ::blesize::decode::written {write} {
    set result [dict create]
    foreach port {a b} {
        if {[dict get $write ports $port enabled]} {
            dict set result [dict get $write ports $port word] [dict get $write ports $port data]
        }
    }
    return $result
}

# The port that drives each word's wordline in one write, port -> word, without port A where B writes its word.
proc ::blesize::decode::addressed {write} {
    set result [dict create]
    foreach port {a b} {
        if {[dict get $write ports $port enabled]} {
            dict set result $port [dict get $write ports $port word]
        }
    }
    if {[dict exists $result a] && [dict exists $result b] && [dict get $result a] == [dict get $result b]} {
        dict unset result a
    }
    return $result
}

# The contents of every word after each write, one list of words per write.
proc ::blesize::decode::expected {plan} {
    set contents [dict get $plan contents]
    set after {}
    foreach write [dict get $plan writes] {
        dict for {word data} [written $write] {
            lset contents $word $data
        }
        lappend after $contents
    }
    return $after
}

# SOURCES
# Each timing input's level at time 0 and its change times in ns, as name -> {start_high changes}.
proc ::blesize::decode::timing_changes {plan} {
    set ready [dict get $plan ready]
    set changes [dict create tp {0 {}} web1 {0 {}} wea {0 {}} cut_b [list 1 $ready] cut_a [list 1 $ready] \
        reset [list 1 $ready]]
    foreach write [dict get $plan writes] {
        set pairs [dict create tp {tp_rise tp_fall} cut_b {cut_b ready} cut_a {cut_a ready} reset {reset ready}]
        if {[dict get $write ports b enabled]} {
            dict set pairs web1 {enable reset}
        }
        if {[dict get $write ports a enabled]} {
            dict set pairs wea {wea reset}
        }
        dict for {name keys} $pairs {
            lassign [dict get $changes $name] level times
            foreach key $keys {
                lappend times [dict get $write $key]
            }
            dict set changes $name [list $level $times]
        }
    }
    return $changes
}

# A bit of a port's address (field word) or data (field data) over the writes: its level at time 0 and the
# starts of the writes where it changes.
proc ::blesize::decode::bit_changes {plan port field bit} {
    set writes [dict get $plan writes]
    set level [expr {([dict get [lindex $writes 0] ports $port $field] >> $bit) & 1}]
    set first $level
    set changes {}
    foreach write [lrange $writes 1 end] {
        set value [expr {([dict get $write ports $port $field] >> $bit) & 1}]
        if {$value != $level} {
            lappend changes [dict get $write start]
            set level $value
        }
    }
    return [list $first $changes]
}

# PROBES
# The columns of the deck's waveform file after time, as name -> what it probes: a net of the bench, a net in a
# rail cell, a decoder output, a net in a row of the strip, or a cell's Q.
proc ::blesize::decode::signals {words bits} {
    set signals [dict create vdd {net supply}]
    foreach name {tp wea web1 cut_a cut_b reset} {
        dict set signals $name [list net $name]
    }
    foreach port {a b} {
        for {set bit 0} {$bit < [address_bits $words]} {incr bit} {
            dict set signals at_$port$bit [list rail xrail${bit}_$port at]
            dict set signals ab_$port$bit [list rail xrail${bit}_$port ab]
            dict set signals rt_$port$bit [list net rt${port}_$bit]
            dict set signals rf_$port$bit [list net rf${port}_$bit]
        }
    }
    foreach port {a b} {
        for {set word 0} {$word < $words} {incr word} {
            dict set signals dec_$port$word [list decoder $word $port]
        }
    }
    dict set signals pb {row decoder 0 a pb}
    foreach port {a b} {
        for {set word 0} {$word < $words} {incr word} {
            dict set signals node_$port$word [list row wordline $word $port n$port]
        }
    }
    foreach stem {wwla wwlab wwlb wwlbb} {
        for {set word 0} {$word < $words} {incr word} {
            dict set signals $stem$word [list net ${stem}_$word]
        }
    }
    foreach port {a b} {
        for {set bit 0} {$bit < $bits} {incr bit} {
            dict set signals wbl$port$bit [list net wbl${port}_$bit]
        }
    }
    for {set word 0} {$word < $words} {incr word} {
        for {set bit 0} {$bit < $bits} {incr bit} {
            dict set signals q${word}_$bit [list cell $word $bit]
        }
    }
    return $signals
}

# The deck's vector for a signal. A bus bit's name is quoted, or ngspice takes its brackets for an index.
proc ::blesize::decode::vector {signal} {
    set rest [lassign $signal kind]
    switch -- $kind {
        net {
            return v([lindex $rest 0])
        }
        rail {
            return v([join $rest .])
        }
        decoder {
            lassign $rest word port
            set net [dict get [::blesize::rf_write_rows::decoder_nets $word [string toupper $port]] DEC]
            return "v(\"xrows.[string tolower $net]\")"
        }
        row {
            lassign $rest cell word port net
            if {$cell eq "decoder"} {
                set instance [::blesize::rf_write_rows::decoder_name $word [string toupper $port]]
            } else {
                set instance [::blesize::rf_write_rows::wordline_name $word]
            }
            return v(xrows.$instance.$net)
        }
        cell {
            return v(xarray.[::blesize::rf_array::instance_name {*}$rest].q)
        }
    }
    error "decode: no probe of kind '$kind'"
}

proc ::blesize::decode::address_bits {words} {
    if {![string is integer -strict $words] || $words < 2 || ($words & ($words - 1))} {
        error "decode: words '$words' is not a power of 2 of at least 2"
    }
    set count 0
    while {(1 << $count) < $words} {
        incr count
    }
    return $count
}

# DECK
# A comment of the deck in lines of at most 110 characters.
proc ::blesize::decode::note {text} {
    set lines {}
    set line "*"
    foreach word [regexp -all -inline {\S+} $text] {
        if {[string length "$line $word"] > 110} {
            lappend lines $line
            set line "*"
        }
        append line " $word"
    }
    lappend lines $line
    return $lines
}

proc ::blesize::decode::deck {words bits} {
    variable times
    variable writes
    set plan [plan $words $bits $writes]
    set edge [dict get $times edge]
    set fold ::blesize::slice::fold
    set nets ::blesize::slice::nets
    set lines [list "rf16x8 write decode on extracted cells, from TP, the enables, CUT and RESET to the stored words\
        (generated by benches/write_decode.tcl)" ""]
    lappend lines ".option klu" "" \
        "* The supply net is not named vdd: ngspice takes a node after the hundredth of an instance line for a" \
        "* parameter when it bears a parameter's name, and rf_array has 130 ports." \
        "Vsupply supply 0 {vdd}" "Vvss vss 0 0" "Voff off 0 0" ""

    # TIMING
    dict with times {}
    lappend lines "* TIMING" {*}[note "RESET and CUT stand high from power-up to READY at [format %g $ready] ns. Each write\
        starts as WATS rises, its addresses and data changing then. TP rises [format %g $wats_d] ns later, WEB1\
        [format %g $enable] ns after TP and WEA [format %g $inhibit] ns after WEB1, CUT_B and CUT_A [format %g $width] ns\
        after them. RESET rises [format %g $reset_after] ns after the later of TP's fall and CUT_A's rise, clearing WEA\
        and WEB1 at once, and falls with CUT [format %g $reset] ns later (READY); the next write starts\
        [format %g $gap] ns after READY. The last write follows [format %g [expr {$idle / 1000}]] us with every timing\
        input low. Every input edge takes $edge ns from 10 to 90%."]
    dict for {name change} [timing_changes $plan] {
        lassign $change start_high changes
        lappend lines {*}[$fold [list V$name $name 0 {*}[split [::blesize::column::pwl 0 {{vdd}} $start_high $changes $edge]]]]
    }
    lappend lines "" "* ADDRESSES AND DATA"
    foreach field {word data} stem {addr data} count [list [address_bits $words] $bits] {
        foreach port {a b} {
            for {set bit 0} {$bit < $count} {incr bit} {
                lassign [bit_changes $plan $port $field $bit] first changes
                set net w${port}_${stem}_$bit
                lappend lines {*}[$fold [list V$net $net 0 {*}[split [::blesize::column::pwl 0 {{vdd}} $first $changes $edge]]]]
            }
        }
    }

    # CELLS
    lappend lines "" "* DUAL-RAIL GENERATORS"
    set rail_ports [::blesize::build::ports_of rf_dual_rail]
    foreach port {a b} {
        for {set bit 0} {$bit < [address_bits $words]} {incr bit} {
            set map [dict create a w${port}_addr_$bit rt rt${port}_$bit rf rf${port}_$bit]
            lappend lines {*}[::blesize::slice::instance xrail${bit}_$port [$nets $rail_ports $map] rf_dual_rail]
        }
    }
    lappend lines "" "* WRITE ROW STRIP, DRIVERS AND ARRAY" \
        "* The read wordlines are off and the read bitlines stand at the supply."
    lappend lines {*}[::blesize::slice::instance xrows [$nets [::blesize::rf_write_rows::ports $words]] rf_write_rows]
    set map [dict create]
    foreach port [::blesize::rf_write_drivers::ports $bits] {
        set net [lindex [$nets [list $port]] 0]
        if {[regexp {^d([ab])_([0-9]+)$} $net -> port_name bit]} {
            dict set map $net w${port_name}_data_$bit
        }
    }
    lappend lines {*}[::blesize::slice::instance xdrivers [$nets [::blesize::rf_write_drivers::ports $bits] $map] rf_write_drivers]
    set map [dict create]
    foreach port [::blesize::rf_array::ports $words $bits] {
        set net [lindex [$nets [list $port]] 0]
        switch -glob $net {
            rwl* { dict set map $net off }
            rbl* { dict set map $net supply }
        }
    }
    lappend lines {*}[::blesize::slice::instance xarray [$nets [::blesize::rf_array::ports $words $bits] $map] rf_array]

    # STORED WORDS
    lappend lines "" "* STORED WORDS" "* Each written word holds the complement of its first write, so that all of its bits flip."
    set initial {}
    for {set word 0} {$word < $words} {incr word} {
        set value [lindex [dict get $plan contents] $word]
        for {set bit 0} {$bit < $bits} {incr bit} {
            set cell [::blesize::rf_array::instance_name $word $bit]
            set one [expr {($value >> $bit) & 1}]
            lappend initial "v(xarray.$cell.q)=[expr {$one ? "{vdd}" : 0}]" "v(xarray.$cell.qb)=[expr {$one ? 0 : "{vdd}"}]"
        }
    }
    foreach {a b c d} $initial {
        lappend lines ".ic $a $b $c $d"
    }

    # RUN
    set saved {}
    set lets {}
    set line "wrdata decode.txt"
    dict for {name signal} [signals $words $bits] {
        set vector [vector $signal]
        lappend saved [string map {\" ""} $vector]
        lappend lets "let $name = $vector"
        append line " $name"
    }
    lappend lines "" {*}[$fold [list .save {*}$saved]]
    # Twelve digits keep picoseconds in times near 100 us.
    lappend lines "" ".control" "set wr_singlescale" "set wr_vecnames" "set numdgt=12"
    # The largest step spans the idle; the edges' breakpoints and the truncation error hold it short elsewhere.
    lappend lines "tran 20p [format %.3f [dict get $plan stop]]n 0 1u" {*}$lets $line ".endc" "" ".end"
    return [join $lines \n]\n
}
