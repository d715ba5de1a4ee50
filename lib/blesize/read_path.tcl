namespace eval ::blesize::read_path {}

# SETTINGS
proc ::blesize::read_path::defaults {} {
    return [dict create \
        budget_corner ss_85 \
        pin_input_ff 8.0 \
        control_input_ff 8.0 \
        latch_input_ff 4.0 \
        margin_stages 0 \
        word_stage_effort 2.2 \
        taper 1.2 \
        skew 3.0 \
        row_wire_um 10.0 \
        keeper_droop 0.1 \
        keeper_hold_margin 10.0 \
        keeper_share 0.1 \
        keeper_lengths {0.35 0.5 0.75 1.0 1.5 2.0 3.0 4.0}]
}

proc ::blesize::read_path::settings {spec {settings {}}} {
    return [dict merge [defaults] [dict create words [dict get $spec words] bits [dict get $spec bits]] $settings]
}

proc ::blesize::read_path::entry {table settings} {
    set corner [dict get $settings budget_corner]
    if {![dict exists $table $corner]} {
        error "read path: the budget corner $corner is not in the device table"
    }
    return [dict get $table $corner]
}

proc ::blesize::read_path::wire {} {
    return [expr {[dict get [::blesize::rf_bitcell::defaults] wire_ff_per_um] * 1e-15}]
}

# The bitcell tile's width and height in um.
proc ::blesize::read_path::tile {bitcell} {
    set plan [::blesize::rf_bitcell::tile::plan [::blesize::rf_bitcell::tile::check_sizes $bitcell]]
    return [list [expr {[dict get $plan width] / 1000.0}] [expr {[dict get $plan height] / 1000.0}]]
}

proc ::blesize::read_path::cap {entry type size} {
    return [::blesize::transient::gate_cap $entry $type [dict get $size w] [dict get $size l]]
}

# LOADS
# A read wordline: the top devices of the row's read stacks, the wire over the array and in the strip, and
# the keeper's gate.
proc ::blesize::read_path::wordline_load {entry bitcell settings {keeper {w 0.42 l 0.35}}} {
    lassign [tile $bitcell] width
    set bits [dict get $settings bits]
    return [expr {$bits * [cap $entry nfet [dict get $bitcell r0_t]] \
        + ($bits * $width + [dict get $settings row_wire_um]) * [wire] + [cap $entry pfet $keeper]}]
}

# A predecoded line: the word gates of a quarter of the words and the wire along the array's height.
proc ::blesize::read_path::line_load {entry bitcell wordline settings} {
    lassign [tile $bitcell] - height
    set words [dict get $settings words]
    return [expr {$words / 4 * [cap $entry nfet [dict get $wordline top_n]] + $words * $height * [wire]}]
}

proc ::blesize::read_path::word_clock_load {entry bitcell wordline settings} {
    lassign [tile $bitcell] - height
    set words [dict get $settings words]
    return [expr {$words * ([cap $entry nfet [dict get $wordline foot_n]] + [cap $entry pfet [dict get $wordline pre_p]]) \
        + $words * $height * [wire]}]
}

proc ::blesize::read_path::latch_clock_load {entry bitcell latch settings} {
    lassign [tile $bitcell] width
    set bits [dict get $settings bits]
    set clock 0.0
    foreach {name type} {clk_n nfet clk_p pfet in_nc nfet fb_pc pfet} {
        set clock [expr {$clock + [cap $entry $type [dict get $latch $name]]}]
    }
    set replica [expr {[cap $entry nfet [dict get $latch clk_n]] + [cap $entry pfet [dict get $latch clk_p]]}]
    return [expr {$bits * $clock + $bits * $width * [wire] + $replica}]
}

proc ::blesize::read_path::precharge_load {entry bitcell sense settings} {
    lassign [tile $bitcell] width
    set bits [dict get $settings bits]
    return [expr {$bits * [cap $entry pfet [dict get $sense pre_p]] + $bits * $width * [wire]}]
}

# WORDLINE
# The domino gate and the output inverter take a stage effort of word_stage_effort each, from the read
# wordline's load back to the foot. The inverter is skewed for the rising wordline, its nfet 1/skew of the
# usual ratio. The stack tapers by taper per device towards the rail and pulls down as an nfet of width
# W_eq = 1 / (1/W_top + 1/W_mid + 1/W_foot), so the foot's logical effort is C_foot / (unit W_eq).
proc ::blesize::read_path::size_wordline {table bitcell settings} {
    set entry [entry $table $settings]
    set effort [dict get $settings word_stage_effort]
    set taper [dict get $settings taper]
    set skew [dict get $settings skew]
    set unit_gate [::blesize::effort::unit $entry]
    dict with unit_gate {}
    set cn [::blesize::transient::gate_cap $entry nfet 1.0 0.15]
    set cp [::blesize::transient::gate_cap $entry pfet 1.0 0.35]

    set keeper [dict create w 0.42 l 0.35]
    for {set pass 0} {$pass < 2} {incr pass} {
        set load [wordline_load $entry $bitcell $settings $keeper]
        set g_inverter [expr {($cp + $cn / ($ratio * $skew)) / ($cp + $cn / $ratio)}]
        set c_driver [expr {$g_inverter * $load / $effort}]
        set wp [expr {$c_driver / ($cp + $cn / ($ratio * $skew))}]
        set g_foot [expr {$cn * $taper * $taper * (1 + 1 / $taper + 1 / ($taper * $taper)) / $unit}]
        set c_foot [expr {$g_foot * $c_driver / $effort}]
        set w_foot [expr {$c_foot / $cn}]
        set sizes [dict create \
            pre_p {w 0.42 l 0.35} \
            keep_p $keeper \
            top_n [dict create w [::blesize::effort::round_width [expr {$w_foot / ($taper * $taper)}]] l 0.15] \
            mid_n [dict create w [::blesize::effort::round_width [expr {$w_foot / $taper}]] l 0.15] \
            foot_n [dict create w [::blesize::effort::round_width $w_foot] l 0.15] \
            drv_n [dict create w [::blesize::effort::round_width [expr {$wp / ($ratio * $skew)}]] l 0.15] \
            drv_p [dict create w [::blesize::effort::round_width $wp] l 0.35]]
        lassign [size_keeper $table $sizes $settings] keeper keeper_notes
        dict set sizes keep_p $keeper
    }
    set notes [dict create load $load g_inverter $g_inverter c_driver $c_driver g_foot $g_foot c_foot $c_foot \
        effort $effort ratio $ratio unit $unit keeper $keeper_notes corner [dict get $entry corner]]
    return [list $sizes $notes]
}

# KEEPER
# The leakage of an unselected word's stack with one device off and the others on, which leaks most.
proc ::blesize::read_path::stack_leakage {sizes entry} {
    set vdd [dict get $entry vdd]
    set worst 0.0
    foreach name {top_n mid_n foot_n} {
        set size [dict get $sizes $name]
        set leak [::blesize::devices::current $entry nfet [dict get $size w] [dict get $size l] 0.0 $vdd 0.0 0.0]
        set worst [expr {max($worst, $leak)}]
    }
    return $worst
}

# The stack's current with every device on and the node at half the supply, as one nfet of width W_eq.
proc ::blesize::read_path::stack_current {sizes entry} {
    set vdd [dict get $entry vdd]
    set inverse 0.0
    foreach name {top_n mid_n foot_n} {
        set inverse [expr {$inverse + 1.0 / [dict get $sizes $name w]}]
    }
    return [::blesize::devices::current $entry nfet [expr {1.0 / $inverse}] 0.15 $vdd [expr {$vdd / 2}] 0.0 0.0]
}

proc ::blesize::read_path::keeper_current {entry keeper v} {
    return [::blesize::effort::keeper_current $entry $keeper $v]
}

proc ::blesize::read_path::size_keeper {table sizes settings} {
    return [::blesize::effort::keeper rf_read_wordline $table $settings \
        [list ::blesize::read_path::stack_leakage $sizes] [list ::blesize::read_path::stack_current $sizes]]
}

# PREDECODER
# From the address pin's input capacitance to the predecoded line through the receiver, the second inverter,
# the NAND and the line driver. The receiver also drives the complement inputs of two NANDs, and the second
# inverter the true inputs of two, one of them on the path.
proc ::blesize::read_path::size_predecode {table bitcell wordline settings} {
    set entry [entry $table $settings]
    set input [expr {[dict get $settings pin_input_ff] * 1e-15}]
    set load [line_load $entry $bitcell $wordline $settings]
    set g_nand [::blesize::effort::logical $entry nand2]
    set nand $input
    for {set pass 0} {$pass < 30} {incr pass} {
        set stages [list \
            [dict create g 1.0 load [list ::blesize::effort::plus [expr {2 * $nand}]]] \
            [dict create g 1.0 load {::blesize::effort::times 2 0.0}] \
            [dict create g $g_nand load ::blesize::effort::alone] \
            [dict create g 1.0 load ::blesize::effort::alone]]
        lassign [::blesize::effort::path $stages $input $load] effort caps
        set nand [lindex $caps 2]
    }
    lassign $caps c_rx c_tx c_nand c_drv
    set sizes [dict create]
    foreach bit {0 1} {
        dict for {suffix size} [::blesize::effort::gate_sizes $entry inv $c_rx] {
            dict set sizes rx${bit}_$suffix $size
        }
        dict for {suffix size} [::blesize::effort::gate_sizes $entry inv $c_tx] {
            dict set sizes tx${bit}_$suffix $size
        }
    }
    for {set line 0} {$line < 4} {incr line} {
        dict for {suffix size} [::blesize::effort::gate_sizes $entry nand2 $c_nand] {
            dict set sizes nand${line}_$suffix $size
        }
        dict for {suffix size} [::blesize::effort::gate_sizes $entry inv $c_drv] {
            dict set sizes drv${line}_$suffix $size
        }
    }
    set ordered [dict create]
    foreach name [dict keys [::blesize::rf_read_predecode::connections]] {
        dict set ordered $name [dict get $sizes $name]
    }
    return [list $ordered [dict create load $load input $input effort $effort caps $caps g_nand $g_nand \
        corner [dict get $entry corner]]]
}

# CONTROL
# Each clock path starts from control_input_ff with a gate of kind first, followed by one of counts
# inverters, those that keep its sense; it takes the count with the least delay N f + P.
proc ::blesize::read_path::best_chain {entry input first counts load} {
    set g_first [::blesize::effort::logical $entry $first]
    set best ""
    set tried {}
    foreach count $counts {
        set stages [list [dict create g $g_first load ::blesize::effort::alone]]
        set kinds [list $first]
        for {set stage 0} {$stage < $count} {incr stage} {
            lappend stages [dict create g 1.0 load ::blesize::effort::alone]
            lappend kinds inv
        }
        lassign [::blesize::effort::path $stages $input $load] effort caps
        set delay [::blesize::effort::delay $effort $kinds]
        lappend tried [dict create count $count effort $effort delay $delay]
        if {$best eq "" || $delay < [dict get $best delay]} {
            set best [dict create count $count effort $effort delay $delay caps $caps]
        }
    }
    dict set best tried $tried
    dict set best load $load
    return $best
}

proc ::blesize::read_path::size_control {table bitcell wordline predecode sense latch settings} {
    set entry [entry $table $settings]
    set input [expr {[dict get $settings control_input_ff] * 1e-15}]
    lassign [tile $bitcell] - height
    set words [dict get $settings words]

    # CLOCK PATHS
    set word [best_chain $entry $input nand2 {1 3} [word_clock_load $entry $bitcell $wordline $settings]]
    set latch_input [expr {[dict get $settings latch_input_ff] * 1e-15}]
    set latch_chain [best_chain $entry $latch_input inv {1 3} [latch_clock_load $entry $bitcell $latch $settings]]
    set precharge [best_chain $entry $input nand2 {0 2} [precharge_load $entry $bitcell $sense $settings]]
    set margin [dict get $settings margin_stages]
    set stages [dict create margin $margin word [dict get $word count] latch [expr {[dict get $latch_chain count] + 1}] \
        precharge [dict get $precharge count]]

    # MARGIN
    # RCLK_D drives the word clock NANDs and the latch clock chains of both ports.
    set rd [expr {2 * $input + 2 * $latch_input}]
    set margin_effort 0.0
    set margin_caps {}
    if {$margin} {
        lassign [::blesize::effort::path [lrepeat $margin [dict create g 1.0 load ::blesize::effort::alone]] $input $rd] \
            margin_effort margin_caps
    }

    set gates [::blesize::rf_read_control::gates $stages [format %.2f [expr {$words * $height}]]]
    set sizes [dict create]
    set add {{prefix kind cin} {
        upvar 1 sizes sizes entry entry
        dict for {suffix size} [::blesize::effort::gate_sizes $entry $kind $cin] {
            dict set sizes ${prefix}_$suffix $size
        }
    }}

    # COPY OF THE PREDECODER
    foreach {name copied} {rx rx0 tx tx0 line drv0} {
        foreach suffix {n p} {
            dict set sizes ${name}_$suffix [dict get $predecode ${copied}_$suffix]
        }
    }
    foreach suffix {na nb pa pb} {
        dict set sizes copy_$suffix [dict get $predecode nand0_$suffix]
    }
    set gate_w [expr {$words / 4 * [dict get $wordline top_n w]}]
    dict set sizes gates_n [dict create w [format %.2f $gate_w] l [dict get $wordline top_n l]]
    for {set stage 1} {$stage <= $margin} {incr stage} {
        apply $add margindrv$stage inv [lindex $margin_caps [expr {$stage - 1}]]
    }
    apply $add rb inv $input

    # PORTS
    foreach port {0 1} {
        apply $add word$port nand2 [lindex [dict get $word caps] 0]
        for {set stage 1} {$stage <= [dict get $word count]} {incr stage} {
            apply $add word${port}drv$stage inv [lindex [dict get $word caps] $stage]
        }
        # The latch clock's first inverter is the input stage of its chain, so the chain holds one more.
        set caps [dict get $latch_chain caps]
        for {set stage 1} {$stage <= [dict get $stages latch]} {incr stage} {
            apply $add latch${port}drv$stage inv [lindex $caps [expr {$stage - 1}]]
        }
        foreach suffix {n p} name {clk_n clk_p} {
            dict set sizes closed${port}_$suffix [dict get $latch $name]
        }
        dict set sizes clkb${port}_n [dict get $latch fb_nc]
        dict set sizes clkb${port}_p [dict get $latch in_pc]
        apply $add pre$port nand2 [lindex [dict get $precharge caps] 0]
        for {set stage 1} {$stage <= [dict get $precharge count]} {incr stage} {
            apply $add pre${port}drv$stage inv [lindex [dict get $precharge caps] $stage]
        }
    }

    set ordered [dict create]
    foreach name [dict keys [::blesize::rf_read_control::connections $gates]] {
        if {![dict exists $sizes $name]} {
            error "rf_read_control: no size for device $name"
        }
        dict set ordered $name [dict get $sizes $name]
    }
    return [list $gates $ordered [dict create word $word latch $latch_chain precharge $precharge \
        margin_effort $margin_effort rd $rd input $input latch_input $latch_input corner [dict get $entry corner] \
        stages $stages]]
}

# ALL CELLS
proc ::blesize::read_path::size {spec table bitcell sense latch {overrides {}}} {
    set settings [settings $spec $overrides]
    lassign [size_wordline $table $bitcell $settings] wordline wordline_notes
    lassign [size_predecode $table $bitcell $wordline $settings] predecode predecode_notes
    lassign [size_control $table $bitcell $wordline $predecode $sense $latch $settings] gates control control_notes
    return [dict create wordline $wordline predecode $predecode control $control gates $gates settings $settings \
        notes [dict create wordline $wordline_notes predecode $predecode_notes control $control_notes]]
}

# REPORTS
proc ::blesize::read_path::ff {farads} {
    return [format %.2f [expr {$farads * 1e15}]]
}

proc ::blesize::read_path::report_head {spec cell title} {
    return [list "Generated by blesize from [dict get $spec file]; rebuild with make rather than editing." "" "# $cell sizes" "" $title ""]
}

proc ::blesize::read_path::wordline_report {spec result} {
    set notes [dict get $result notes wordline]
    set settings [dict get $result settings]
    set sizes [dict get $result wordline]
    dict with notes {}
    set taper [dict get $settings taper]
    set lines [report_head $spec rf_read_wordline \
        "The word clock WCLK opens the foot of a footed domino AND of the two predecoded lines PA and PB, and the\
         output inverter drives the read wordline. Both stages take a stage effort of [format %g $effort], from the\
         wordline's load back to the foot, at $corner. The pfets of a plain inverter are sqrt(I_on,n / I_on,p) =\
         [format %.2f $ratio] times as wide as its nfets, which gives [ff $unit] fF of input per um of nfet."]
    lappend lines \
        "    C_RWL = [dict get $settings bits] read stack gates + wire over the row and in the strip + keeper gate = [ff $load] fF" \
        "    output inverter, nfet at 1/[format %g [dict get $settings skew]] of the ratio: g = [format %.3f $g_inverter],  C_in = g C_RWL / f = [ff $c_driver] fF" \
        "    stack tapered by [format %g $taper] towards the rail: g_foot = C_foot / (unit W_eq) = [format %.3f $g_foot]" \
        "    C_foot = g_foot C_in / f = [ff $c_foot] fF" "" \
        "The domino gate and one inverter are the fewest stages that keep the wordline's sense. Their stage effort of\
         [format %g $effort] is below the 4 of least delay for the two stages alone: a larger output inverter sharpens\
         the wordline's edge, which shortens the bitline step that follows, and the read slice on extracted cells\
         set the value (see the note Read access)."
    dict with keeper {}
    lappend lines "" "## Keeper" "" \
        "The half-latch keeper holds an unselected word's node against its stack, which leaks most with one device\
         off, [format %.3g [expr {$leak * 1e9}]] nA at $leakiest, the leakiest corner of the table. With the node\
         [format %g [expr {100 * [dict get $settings keeper_droop]}]]% below the supply it must carry\
         [format %g [dict get $settings keeper_hold_margin]] times that, [format %.3g [expr {$need * 1e9}]] nA; it carries\
         [format %.2f [expr {$hold * 1e6}]] uA. Its contention with a selected word's stack, at half the supply, at\
         $ratio_corner, the corner with the largest pfet to nfet current ratio, is [format %.2f [expr {$contention * 1e6}]] uA\
         against a stack current of [format %.2f [expr {$stack * 1e6}]] uA, within the [format %g [expr {100 * [dict get $settings keeper_share]}]]%\
         allowed. The keeper is the least width at the shortest length that keeps both bounds:\
         [dict get $sizes keep_p w] / [dict get $sizes keep_p l] um."
    lappend lines {*}[::blesize::size_table $::blesize::rf_read_wordline::connections $sizes]
    return [join $lines \n]\n
}

proc ::blesize::read_path::predecode_report {spec result} {
    set notes [dict get $result notes predecode]
    set settings [dict get $result settings]
    dict with notes {}
    lassign $caps c_rx c_tx c_nand c_drv
    set lines [report_head $spec rf_read_predecode \
        "Each predecoder takes two address bits. A receiver gives each bit's complement and a second inverter gives\
         it back true, a NAND of one rail of each bit and an inverter drive each of the four lines. The path from the\
         pin through the receiver, the second inverter, the NAND and the line driver is sized by logical effort at\
         $corner. The receiver also drives two NANDs' complement inputs and the second inverter two NANDs' true\
         inputs, one of them on the path."]
    lappend lines \
        "    C_line = [expr {[dict get $settings words] / 4}] word gates + wire along the array = [ff $load] fF,  C_pin = [ff $input] fF" \
        "    g = 1, 1, [format %.3f $g_nand], 1;  branches at the receiver (C_tx + 2 C_nand) / C_tx and the second inverter 2" \
        "    f = [format %.3f $effort]: C_in of receiver, second inverter, NAND and driver = [ff $c_rx], [ff $c_tx], [ff $c_nand], [ff $c_drv] fF"
    lappend lines {*}[::blesize::size_table [::blesize::rf_read_predecode::connections] [dict get $result predecode]]
    return [join $lines \n]\n
}

proc ::blesize::read_path::control_report {spec result} {
    set notes [dict get $result notes control]
    set settings [dict get $result settings]
    dict with notes {}
    set lines [report_head $spec rf_read_control \
        "RCLK_D is RCLK through a copy of the predecoder's path, the receiver, the second inverter, the NAND switched\
         on its input next to the rail and the line driver, loaded by [expr {[dict get $settings words] / 4}] word gates\
         and a shielded metal2 wire as long as the array[expr {[dict get $stages margin] ? ", then a margin of [dict get $stages margin] inverters" : ""}]. The word\
         clock and precharge paths start from a gate of [ff $input] fF, the latch clock path from one of\
         [ff [dict get $notes latch_input]] fF, and each takes, of the stage counts that keep its sense, the one of\
         least delay N f + P at $corner (P of 1 for an inverter, 2 for a NAND)."]
    lappend lines "| path | load (fF) | inverters after the first gate: f, N f + P | inverters chosen |" "|---|---|---|---|"
    foreach {name key} {"word clock, RCLK AND RCLK_D" word "latch clock, RCLK_D buffered" latch "precharge enable, NAND of RCLK low and latch closed" precharge} {
        set chain [dict get $notes $key]
        set tried [join [lmap trial [dict get $chain tried] {format "%d: %.2f, %.1f" [dict get $trial count] [dict get $trial effort] [dict get $trial delay]}] "; "]
        set count [dict get $chain count]
        lappend lines "| $name | [ff [dict get $chain load]] | $tried | $count |"
    }
    if {[dict get $stages margin]} {
        lappend lines "" "The margin drives RCLK_D's load, the inputs of both ports' word clock and latch clock paths,\
            [ff $rd] fF, at a stage effort of [format %.2f $margin_effort]."
    } else {
        lappend lines "" "No inverters are added for margin. The copy's line driver carries RCLK_D's load, the inputs of\
            both ports' word clock and latch clock paths, [ff $rd] fF, beside its replica load, so RCLK_D rises after a\
            predecoded line would, and the word clock's NAND and inverter follow before a domino foot opens."
    }
    lappend lines "" "The latch-closed replica is the latch's clock inverter loaded as its CLKB."
    lappend lines {*}[::blesize::size_table [::blesize::rf_read_control::connections [dict get $result gates]] [dict get $result control]]
    return [join $lines \n]\n
}

proc ::blesize::read_path::add_cap {name node value} {
    upvar 1 $name caps
    dict set caps $node [expr {([dict exists $caps $node] ? [dict get $caps $node] : 0.0) + $value}]
}

# PREDICTION
# The decode half of a read from RCLK's rise, with the address settled: the copy of the predecoder, the
# margin, port 0's word clock and one selected word's domino and driver, and port 0's latch clock. Port 1's
# inputs on RCLK_D and the other words' gates on the word clock are capacitance. Returns the 50% times of
# RCLK_D, the word clock, the wordline and the latch clock after RCLK's, and the 10 to 90% fall of the domino
# node and rise of the latch clock.
proc ::blesize::read_path::decode_times {entry bitcell sense latch result} {
    set settings [dict get $result settings]
    set vdd [dict get $entry vdd]
    set wordline [dict get $result wordline]
    set control [dict get $result control]
    set gates [dict get $result gates]
    set words [dict get $settings words]
    set bits [dict get $settings bits]
    lassign [tile $bitcell] width height

    set keep {}
    dict for {name connection} [::blesize::rf_read_control::connections $gates] {
        if {[regexp {^(rx|tx|copy|line|margin|word0|latch0)} $name]} {
            dict set keep $name $connection
        }
    }
    set devices [::blesize::rf_read_sense::solver_devices $keep $control]
    lappend devices {*}[::blesize::rf_read_sense::solver_devices \
        [string map {WCLK WCLK0 PA VDD PB VDD} $::blesize::rf_read_wordline::connections] $wordline]

    set extra [dict create]
    set copy [expr {[dict get $result notes control stages margin] ? "C4" : "RD"}]
    dict set extra $copy [expr {[cap $entry nfet [dict get $control gates_n]] + $words * $height * [wire]}]
    set port1 [expr {[cap $entry nfet [dict get $control word1_na]] + [cap $entry pfet [dict get $control word1_pa]] \
        + [cap $entry nfet [dict get $control latch1drv1_n]] + [cap $entry pfet [dict get $control latch1drv1_p]]}]
    add_cap extra RD $port1
    set others [expr {($words - 1) * ([cap $entry nfet [dict get $wordline foot_n]] + [cap $entry pfet [dict get $wordline pre_p]])}]
    dict set extra WCLK0 [expr {$others + $words * $height * [wire]}]
    dict set extra RWL [expr {$bits * [cap $entry nfet [dict get $bitcell r0_t]] + ($bits * $width + [dict get $settings row_wire_um]) * [wire]}]
    dict set extra RCLKD0 [latch_clock_load $entry $bitcell $latch $settings]
    set caps [::blesize::transient::node_caps $entry $devices $extra]

    set edge 0.2e-9
    set start [expr {2 * $edge}]
    set sources [dict create VDD $vdd VSS 0.0 RCLK [::blesize::transient::ramp $start $edge 0.0 $vdd]]
    set initial [dict create C1 $vdd C2 0.0 C3 $vdd C4 0.0 COPY_S 0.0 RD 0.0 WORD0_0 $vdd WORD0_S 0.0 \
        WCLK0 0.0 RCLKD0 0.0 N $vdd S1 $vdd S2 $vdd RWL 0.0]
    if {$copy eq "RD"} {
        dict unset initial C4
    }

    # CHAINS AT REST
    # Each inner net of an inverter chain stands at the opposite level of the net before it, RCLK being low.
    set stages [dict get $result notes control stages]
    foreach {stem first count} [list MARGIN 0.0 [dict get $stages margin] WORD0 $vdd [dict get $stages word] \
            LATCH0 0.0 [dict get $stages latch]] {
        set level $first
        for {set stage 1} {$stage < $count} {incr stage} {
            set level [expr {$vdd - $level}]
            dict set initial ${stem}_$stage $level
        }
    }
    set half [expr {$vdd / 2}]
    set watches [list [list RCLK $half rise] [list RD $half rise] [list WCLK0 $half rise] [list RWL $half rise] \
        [list N [expr {0.9 * $vdd}] fall] [list N [expr {0.1 * $vdd}] fall] \
        [list RCLKD0 $half rise] [list RCLKD0 [expr {0.1 * $vdd}] rise] [list RCLKD0 [expr {0.9 * $vdd}] rise]]
    lassign [::blesize::transient::crossings $entry $devices $caps $sources $initial $watches 6e-9] \
        rclk rd wclk rwl n90 n10 rclkd c10 c90
    return [dict create rclkd [expr {$rd - $rclk}] word_clock [expr {$wclk - $rclk}] wordline [expr {$rwl - $rclk}] \
        node_fall [expr {$n10 - $n90}] latch_clock [expr {$rclkd - $rclk}] latch_edge [expr {$c90 - $c10}]]
}

# The latch's delay from its clock's 50% point to its output's, opening on a sense output that stands low
# after it held a 0, with the output pin's load.
proc ::blesize::read_path::clock_to_output {entry latch edge settings} {
    set vdd [dict get $entry vdd]
    set devices [::blesize::rf_read_latch::solver_devices $latch SENSE]
    set caps [::blesize::transient::node_caps $entry $devices [dict create Q [expr {[dict get $settings pin_load_ff] * 1e-15}]]]
    set start [expr {2 * $edge}]
    set sources [dict create VDD $vdd VSS 0.0 SENSE 0.0 CLK [::blesize::transient::ramp $start $edge 0.0 $vdd]]
    set initial [dict create CLKB $vdd X 0.0 Y $vdd Q 0.0 IN_P $vdd IN_N 0.0 FB_P $vdd FB_N 0.0]
    set half [expr {$vdd / 2}]
    lassign [::blesize::transient::crossings $entry $devices $caps $sources $initial [list [list CLK $half rise] [list Q $half rise]] 5e-9] clock out
    return [expr {$out - $clock}]
}

# At every corner: the decode times, the column from the wordline (the bitcell's stack, the bitline, the head
# and the latch, driven by this wordline driver with the domino node's fall), and the access of a read of 0
# (wordline, then column) and of a read of 1 (latch clock, then the latch opening).
proc ::blesize::read_path::predictions {spec table bitcell sense latch result} {
    set predicted [dict create]
    dict for {corner entry} $table {
        set decode [decode_times $entry $bitcell $sense $latch $result]
        set wordline [dict get $result wordline]
        set column [::blesize::rf_read_sense::settings $spec [dict create \
            driver [dict create nfet [dict get $wordline drv_n] pfet [dict get $wordline drv_p]] \
            input_edge_ns [expr {[dict get $decode node_fall] * 1e9}]]]
        set zero [::blesize::rf_read_sense::read_delays $entry $bitcell $sense $latch $column 0 {SENSE Q}]
        set opening [clock_to_output $entry $latch [dict get $decode latch_edge] $column]
        set read0 [expr {[dict get $decode wordline] + [dict get $zero Q]}]
        set read1 [expr {[dict get $decode latch_clock] + $opening}]
        dict set predicted $corner [dict merge $decode [dict create bitline [dict get $zero SENSE] \
            latch [expr {[dict get $zero Q] - [dict get $zero SENSE]}] read0 $read0 read1 $read1 \
            access [expr {max($read0, $read1)}] opening $opening]]
    }
    return $predicted
}

# The slowest corner's access, as corner and time.
proc ::blesize::read_path::slowest {predicted} {
    set slowest {}
    dict for {corner figures} $predicted {
        if {$slowest eq "" || [dict get $figures access] > [lindex $slowest 1]} {
            set slowest [list $corner [dict get $figures access]]
        }
    }
    return $slowest
}
