namespace eval ::blesize::column {
    # Each cycle precharges, then both ports read one word with RCLK_D rising as the wordline driver's input
    # falls. Words A and B store complementary patterns, so every bit's output changes in every cycle after the
    # first, and each bit sees a read of 0 and a read of 1 after the opposite value.
    variable times {period 5.0 precharge_end 1.6 read 2.0 read_end 4.0 close 4.2 precharge 4.4 edge 0.15}
    variable read_words {A 2 B 13}
    variable cycles {A B A}
}

# The value a word stores in a bit.
proc ::blesize::column::stored {word bit} {
    variable read_words
    set odd [expr {$bit % 2}]
    return [expr {$word == [dict get $read_words A] ? $odd : $word == [dict get $read_words B] ? 1 - $odd : 0}]
}

# The points of a waveform that moves between two levels at the given 50% times, with the given edge (10 to 90%).
proc ::blesize::column::pwl {low high start_high changes edge} {
    set full [expr {$edge / 0.8}]
    set level [expr {$start_high ? $high : $low}]
    set points [list 0 $level]
    foreach time $changes {
        lappend points [format %.4fn [expr {$time - $full / 2}]] $level
        set level [expr {$level == $high ? $low : $high}]
        lappend points [format %.4fn [expr {$time + $full / 2}]] $level
    }
    return "PWL([join $points])"
}

# DECK
proc ::blesize::column::deck {array heads models corner vdd words bits driver} {
    variable times
    variable cycles
    variable read_words
    dict with times {}
    set lines [list "column read of rf_array and rf_read_heads at [dict get $corner name]"]
    lappend lines ".lib $models [dict get $corner process]" ".temp [dict get $corner temp]" ".option klu" \
        ".include $array" ".include $heads" "Vvdd vdd 0 $vdd" "Vvss vss 0 0" "Voff off 0 0" "Voffb offb 0 $vdd" \
        "Vwbl wbl 0 0"

    # TIMING
    set releases {}
    set opens {}
    set drives [dict create]
    set count [llength $cycles]
    for {set cycle 0} {$cycle < $count} {incr cycle} {
        set t0 [expr {$cycle * $period}]
        if {$cycle > 0} {
            lappend releases [expr {$t0 - $period + $precharge}]
        }
        lappend releases [expr {$t0 + $precharge_end}]
        lappend opens [expr {$t0 + $read}] [expr {$t0 + $close}]
        dict lappend drives [dict get $read_words [lindex $cycles $cycle]] [expr {$t0 + $read}] [expr {$t0 + $read_end}]
    }
    lappend lines "Vpchb pchb 0 [pwl 0 $vdd 0 $releases $edge]" "Vclk rclkd 0 [pwl 0 $vdd 0 $opens $edge]"
    dict for {word changes} $drives {
        lappend lines "Vin$word in$word 0 [pwl 0 $vdd 1 $changes $edge]"
    }

    # WORDLINE DRIVERS
    set n [dict get $driver nfet]
    set p [dict get $driver pfet]
    set nets {}
    foreach port [::blesize::rf_array::ports $words $bits] {
        regexp {^([A-Z0-9]+)(?:\[([0-9]+)\])?$} [lindex $port 0] -> name index
        switch -glob $name {
            VDD - VSS { lappend nets [string tolower $name] }
            WWL?B { lappend nets offb }
            WWL* { lappend nets off }
            WBL* { lappend nets wbl }
            RWL* {
                if {[dict exists $drives $index]} {
                    set net "[string tolower $name]_$index"
                    lappend nets $net
                    lappend lines "Xdn_$net $net in$index vss vss sky130_fd_pr__nfet_01v8_lvt w=[dict get $n w] l=[dict get $n l] [::blesize::devices::diffusion [dict get $n w]]" \
                        "Xdp_$net $net in$index vdd vdd sky130_fd_pr__pfet_01v8_lvt w=[dict get $p w] l=[dict get $p l] [::blesize::devices::diffusion [dict get $p w]]"
                } else {
                    lappend nets off
                }
            }
            RBL* { lappend nets "[string tolower $name]_$index" }
        }
    }
    lappend lines "Xarray [join $nets] rf_array"

    # HEADS
    set nets {}
    foreach port [::blesize::rf_read_heads::ports $bits] {
        set net [lindex $port 0]
        regexp {^([A-Z0-9_]+)(?:\[([0-9]+)\])?$} $net -> name index
        switch -glob $name {
            PCHB* { lappend nets pchb }
            RCLKD* { lappend nets rclkd }
            VDD - VSS { lappend nets [string tolower $name] }
            default { lappend nets "[string tolower $name]_$index" }
        }
    }
    lappend lines "Xheads [join $nets] rf_read_heads"
    for {set bit 0} {$bit < $bits} {incr bit} {
        lappend lines "Cr0_$bit r0_data_$bit 0 50f" "Cr1_$bit r1_data_$bit 0 50f"
    }

    # STORED WORDS
    set initial {}
    for {set word 0} {$word < $words} {incr word} {
        for {set bit 0} {$bit < $bits} {incr bit} {
            set cell [::blesize::rf_array::instance_name $word $bit]
            set value [stored $word $bit]
            lappend initial "v(xarray.${cell}_q)=[expr {$value ? $vdd : 0}]" "v(xarray.${cell}_qb)=[expr {$value ? 0 : $vdd}]"
        }
    }
    foreach {a b c d} $initial {
        lappend lines ".ic $a $b $c $d"
    }

    # MEASURES
    lappend lines ".control" "tran 5p [expr {$count * $period}]n"
    for {set cycle 1} {$cycle < $count} {incr cycle} {
        set t0 [expr {$cycle * $period}]
        set word [dict get $read_words [lindex $cycles $cycle]]
        foreach port {0 1} {
            for {set bit 0} {$bit < $bits} {incr bit} {
                set value [stored $word $bit]
                set sense [expr {$value ? "rise" : "fall"}]
                set from [format %.3fn [expr {$t0 + $read - 0.5}]]
                set trig "trig v(rwl${port}_$word) val=[expr {$vdd / 2}] rise=1 td=$from"
                lappend lines "meas tran out_${port}_${bit}_$cycle $trig targ v(r${port}_data_$bit) val=[expr {$vdd / 2}] $sense=1 td=$from"
                if {$value == 0} {
                    lappend lines "meas tran step_${port}_${bit}_$cycle $trig targ v(xheads.sense${port}_$bit) val=[expr {$vdd / 2}] rise=1 td=$from"
                }
            }
        }
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}

# MEASUREMENT
# Every delay the deck asks for, by name; a missing, repeated or garbled one stops the study.
proc ::blesize::column::delays {text bits cycles} {
    set found [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*((?:out|step)_[01]_[0-9]+_[0-9]+)\s*=\s*(\S+)} $line -> name value]} {
            if {[dict exists $found $name]} {
                error "the measure $name is given twice"
            }
            if {![::blesize::measure::is_number $value]} {
                error "the measure $name is '$value', not a number"
            }
            dict set found $name $value
        }
    }
    set result [dict create]
    for {set cycle 1} {$cycle < $cycles} {incr cycle} {
        set word [dict get $::blesize::column::read_words [lindex $::blesize::column::cycles $cycle]]
        foreach port {0 1} {
            for {set bit 0} {$bit < $bits} {incr bit} {
                set names [list out_${port}_${bit}_$cycle]
                if {[stored $word $bit] == 0} {
                    lappend names step_${port}_${bit}_$cycle
                }
                foreach name $names {
                    if {![dict exists $found $name]} {
                        error "no measure $name: the output or sense of port $port bit $bit did not move in cycle $cycle"
                    }
                    dict set result $name [dict get $found $name]
                }
            }
        }
    }
    return $result
}

# The slowest delay of each kind and port: read of 0 and of 1 to the output, and the bitline and sense step.
proc ::blesize::column::slowest {delays bits} {
    set result [dict create]
    dict for {name value} $delays {
        lassign [split $name _] kind port bit cycle
        set word [dict get $::blesize::column::read_words [lindex $::blesize::column::cycles $cycle]]
        set key [expr {$kind eq "step" ? "step" : "read[stored $word $bit]"}]
        if {![dict exists $result $port $key] || $value > [dict get $result $port $key]} {
            dict set result $port $key $value
        }
    }
    foreach port {0 1} {
        foreach key {step read0 read1} {
            if {![dict exists $result $port $key]} {
                error "no $key delay of port $port was measured"
            }
        }
    }
    return $result
}
