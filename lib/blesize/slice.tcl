namespace eval ::blesize::slice {
    # Times in ns. RCLK rises at start and every period after; the idle holds RCLK low between the two phases.
    variable times {start 1.0 period 7.0 high 4.0 edge 0.2 idle 100000.0 toggle 1.0 toggle_edge 0.1}

    # Words read by each port, cycle by cycle. The first read of phase A sets up the outputs and is not timed.
    # From one word to the next an odd number of address bits changes, so every output changes in every
    # cycle, and across each phase every address bit of both ports rises and falls. In phase A the address
    # changes as RCLK rises, in phase B as RCLK falls before the read, and in phase B every write bitline of
    # the array toggles.
    variable phases {
        A {edge rise toggle 0 words {0 {1 0 7 15 8 0} 1 {14 15 8 0 7 15}}}
        B {edge fall toggle 1 words {0 {14 6 1 9 8} 1 {1 9 14 6 7}}}
    }
}

# Bit b of word w: words with an even number of ones store 0x55, the others 0xAA.
proc ::blesize::slice::stored {word bit} {
    set ones 0
    for {set rest $word} {$rest} {set rest [expr {$rest >> 1}]} {
        incr ones [expr {$rest & 1}]
    }
    return [expr {($ones + $bit + 1) % 2}]
}

# The reads in order, each a dict of phase, rise and fall (RCLK's 50% points in ns), change (the time its
# address edge reaches its 50% point), timed, toggle, and words (port -> word). Phase B starts after the idle.
proc ::blesize::slice::schedule {} {
    variable times
    variable phases
    dict with times {}
    set cycles {}
    set rise $start
    set previous_fall ""
    dict for {phase setting} $phases {
        set words [dict get $setting words]
        set count [llength [dict get $words 0]]
        if {$phase ne "A"} {
            set rise [expr {$previous_fall + $idle}]
        }
        for {set index 0} {$index < $count} {incr index} {
            set fall [expr {$rise + $high}]
            set change [expr {[dict get $setting edge] eq "rise" || $previous_fall eq "" ? $rise : $previous_fall}]
            lappend cycles [dict create phase $phase rise $rise fall $fall change $change \
                timed [expr {$phase ne "A" || $index > 0}] toggle [dict get $setting toggle] \
                words [dict create 0 [lindex [dict get $words 0] $index] 1 [lindex [dict get $words 1] $index]]]
            set previous_fall $fall
            set rise [expr {$rise + $period}]
        }
    }
    return $cycles
}

# The end of the run in ns, one period after the last rise.
proc ::blesize::slice::stop {} {
    variable times
    return [expr {[dict get [lindex [schedule] end] rise] + [dict get $times period]}]
}

# DECK
# The points of a two-level waveform that starts at start_high and changes at the given 50% times, each edge
# taking edge ns from 10 to 90%, so 1.25 edge from rail to rail. Times in ns.
proc ::blesize::slice::pwl {start_high changes edge} {
    set full [expr {$edge / 0.8}]
    set level [expr {$start_high ? "{vdd}" : "0"}]
    set points [list 0 $level]
    foreach time $changes {
        lappend points [format %.4fn [expr {$time - $full / 2}]] $level
        set level [expr {$level eq "0" ? "{vdd}" : "0"}]
        lappend points [format %.4fn [expr {$time + $full / 2}]] $level
    }
    return "PWL([join $points])"
}

# A port's address bits over the schedule: the first word stands from the start, and each later word's bits
# change at its cycle's change time.
proc ::blesize::slice::address_changes {cycles port bit} {
    set first [expr {([dict get [lindex $cycles 0] words $port] >> $bit) & 1}]
    set level $first
    set changes {}
    foreach cycle [lrange $cycles 1 end] {
        set value [expr {([dict get $cycle words $port] >> $bit) & 1}]
        if {$value != $level} {
            lappend changes [dict get $cycle change]
            set level $value
        }
    }
    return [list $first $changes]
}

proc ::blesize::slice::bus {name count} {
    set nets {}
    for {set index 0} {$index < $count} {incr index} {
        lappend nets ${name}_$index
    }
    return $nets
}

# A netlist line folded into continuation lines of at most 110 characters.
proc ::blesize::slice::fold {words} {
    set lines {}
    set line [lindex $words 0]
    foreach word [lrange $words 1 end] {
        if {[string length "$line $word"] > 110} {
            lappend lines $line
            set line "+"
        }
        append line " $word"
    }
    lappend lines $line
    return $lines
}

proc ::blesize::slice::instance {name nets cell} {
    return [fold [list $name {*}$nets $cell]]
}

# The bench's nets for each port of a cell, from its port list: a bus bit NAME[i] becomes name_i, VDD the
# supply net and VSS vss; map renames nets.
proc ::blesize::slice::nets {ports {map {}}} {
    set nets {}
    foreach port $ports {
        set name [lindex $port 0]
        if {[regexp {^([A-Za-z0-9_]+)\[([0-9]+)\]$} $name -> stem index]} {
            set net "[string tolower $stem]_$index"
        } else {
            set net [string tolower $name]
        }
        set net [string map {vdd supply} $net]
        if {[dict exists $map $net]} {
            set net [dict get $map $net]
        }
        lappend nets $net
    }
    return $nets
}

proc ::blesize::slice::deck {words bits} {
    variable times
    set cycles [schedule]
    set edge [dict get $times edge]
    set lines [list "rf16x8 read slice on extracted cells, from RCLK and the read addresses to the output pins (generated by benches/read_slice.tcl)" ""]
    lappend lines ".option klu" "" \
        "* The supply net is not named vdd: ngspice takes a node after the hundredth of an instance line for a" \
        "* parameter when it bears a parameter's name, and rf_array has 130 ports." \
        "Vsupply supply 0 {vdd}" "Vvss vss 0 0" "Voff off 0 0" "Voffb offb 0 {vdd}" ""

    # TIMING
    lappend lines "* TIMING" \
        "* RCLK rises every [format %g [dict get $times period]] ns and stays high [format %g [dict get $times high]] ns.\
           Phase A changes each address as RCLK rises." \
        "* After [format %g [expr {[dict get $times idle] / 1000}]] us with RCLK low, phase B changes each address as RCLK\
           falls before its read." \
        "* Every input edge takes $edge ns from 10 to 90%."
    set rises {}
    foreach cycle $cycles {
        lappend rises [dict get $cycle rise] [dict get $cycle fall]
    }
    lappend lines {*}[fold [list Vrclk rclk 0 {*}[split [pwl 0 $rises $edge]]]]
    foreach port {0 1} {
        for {set bit 0} {$bit < 4} {incr bit} {
            lassign [address_changes $cycles $port $bit] first changes
            lappend lines {*}[fold [list Vr${port}_addr_$bit r${port}_addr_$bit 0 {*}[split [pwl $first $changes $edge]]]]
        }
    }

    # WRITE BITLINES
    set toggled [lmap cycle $cycles {expr {[dict get $cycle toggle] ? $cycle : [continue]}}]
    set from [expr {[dict get [lindex $toggled 0] rise] - [dict get $times toggle]}]
    set toggle [dict get $times toggle]
    set toggle_edge [dict get $times toggle_edge]
    lappend lines "" "* WRITE BITLINES" \
        "* From [format %g $from] ns every write bitline of the array toggles every $toggle ns with edges of $toggle_edge ns,\
           its wordlines off." \
        "Vwbl wbl 0 PULSE(0 {vdd} ${from}n ${toggle_edge}n ${toggle_edge}n [format %g [expr {$toggle - $toggle_edge}]]n [format %g [expr {2 * $toggle}]]n)"

    # CELLS
    lappend lines "" "* READ CONTROL AND PREDECODERS"
    lappend lines {*}[instance Xcontrol [nets [::blesize::build::ports_of rf_read_control]] rf_read_control]
    foreach port {0 1} {
        foreach half {low high} lines_name {pa pb} first {0 2} {
            set map [dict create a0 r${port}_addr_$first a1 r${port}_addr_[expr {$first + 1}]]
            for {set line 0} {$line < 4} {incr line} {
                dict set map p$line ${lines_name}${port}_$line
            }
            lappend lines {*}[instance Xpredecode${port}_$half [nets [::blesize::build::ports_of rf_read_predecode] $map] rf_read_predecode]
        }
    }
    lappend lines "" "* READ ROW STRIP, ARRAY AND COLUMN HEADS"
    lappend lines {*}[instance Xrows [nets [::blesize::rf_read_rows::ports $words]] rf_read_rows]
    set map {}
    foreach port [::blesize::rf_array::ports $words $bits] {
        set net [lindex [nets [list $port]] 0]
        switch -glob $net {
            wwlab_* - wwlbb_* { dict set map $net offb }
            wwla_* - wwlb_* { dict set map $net off }
            wbl* { dict set map $net wbl }
        }
    }
    lappend lines {*}[instance Xarray [nets [::blesize::rf_array::ports $words $bits] $map] rf_array]
    lappend lines {*}[instance Xheads [nets [::blesize::rf_read_heads::ports $bits]] rf_read_heads]
    lappend lines "" "* OUTPUT LOADS"
    foreach port {0 1} {
        for {set bit 0} {$bit < $bits} {incr bit} {
            lappend lines "Cr${port}_$bit r${port}_data_$bit 0 50f"
        }
    }

    # STORED WORDS
    lappend lines "" "* STORED WORDS" "* Words with an even number of ones store 0x55, the others 0xAA."
    set initial {}
    for {set word 0} {$word < $words} {incr word} {
        for {set bit 0} {$bit < $bits} {incr bit} {
            set cell [::blesize::rf_array::instance_name $word $bit]
            set value [stored $word $bit]
            lappend initial "v(xarray.$cell.q)=[expr {$value ? "{vdd}" : 0}]" "v(xarray.$cell.qb)=[expr {$value ? 0 : "{vdd}"}]"
        }
    }
    foreach {a b c d} $initial {
        lappend lines ".ic $a $b $c $d"
    }

    # RUN
    set lets [list "let vdd = v(supply)" "let rd = v(xcontrol.rd)"]
    foreach port {0 1} {
        for {set bit 0} {$bit < $bits} {incr bit} {
            lappend lets "let sense${port}_$bit = v(xheads.sense${port}_$bit)" "let r${port}_$bit = v(r${port}_data_$bit)"
        }
    }
    # Twelve digits keep picoseconds in times near 100 us.
    lappend lines "" ".control" "set wr_singlescale" "set wr_vecnames" "set numdgt=12"
    # The largest step spans the idle; the edges' breakpoints and the truncation error hold it short elsewhere.
    lappend lines "tran 20p [format %g [stop]]n 0 1u" {*}$lets
    set line "wrdata slice.txt"
    foreach name [lrange [columns $words $bits] 1 end] {
        append line " $name"
    }
    lappend lines $line ".endc" "" ".end"
    return [join $lines \n]\n
}
