namespace eval ::blesize::write_path {}

# SETTINGS
# The enable's input of 1.3 fF keeps the wordline stacks within one finger of the row cell's nfet row, so that
# their inner nodes need no metal3 track and the cell fits the bitcell's row pitch.
proc ::blesize::write_path::defaults {} {
    return [dict merge [dict filter [::blesize::read_path::defaults] key keeper_*] [dict create \
        budget_corner ss_85 \
        pin_input_ff 8.0 \
        address_input_ff 2.0 \
        timing_input_ff 4.0 \
        enable_input_ff 1.3 \
        rail_input_ff 1.0 \
        static_effort 4.0 \
        taper 1.2 \
        row_wire_um 4.0 \
        strip_wire_um 40.0 \
        rail_wire_um 20.0 \
        bitline_wire_um 10.0 \
        precharge_ns 0.15 \
        legs {{true 2 complement 1} {true 2 complement 3} {true 4 complement 3}} \
        driver_counts {1 3}]]
}

proc ::blesize::write_path::settings {spec {settings {}}} {
    return [dict merge [defaults] [dict create words [dict get $spec words] bits [dict get $spec bits]] $settings]
}

proc ::blesize::write_path::cap {entry type size} {
    return [::blesize::read_path::cap $entry $type $size]
}

proc ::blesize::write_path::add_gate {name entry prefix kind cin} {
    upvar 1 $name sizes
    dict for {suffix size} [::blesize::effort::gate_sizes $entry $kind $cin] {
        dict set sizes ${prefix}_$suffix $size
    }
}

proc ::blesize::write_path::ordered {cell connections sizes} {
    set result [dict create]
    foreach name [dict keys $connections] {
        if {![dict exists $sizes $name]} {
            error "$cell: no size for device $name"
        }
        dict set result $name [dict get $sizes $name]
    }
    return $result
}

# LOADS
# A write wordline and its complement: the row's passgate gates of one port and the wire over the row.
proc ::blesize::write_path::wordline_loads {entry bitcell settings port} {
    lassign [::blesize::read_path::tile $bitcell] width
    set bits [dict get $settings bits]
    set wire [expr {($bits * $width + [dict get $settings row_wire_um]) * [::blesize::read_path::wire]}]
    return [list [expr {$bits * [cap $entry nfet [dict get $bitcell w${port}_n]] + $wire}] \
        [expr {$bits * [cap $entry pfet [dict get $bitcell w${port}_p]] + $wire}]]
}

# A rail: one input of half the words' decoders and the wire up the row strip.
proc ::blesize::write_path::rail_load {entry bitcell decoder settings} {
    lassign [::blesize::read_path::tile $bitcell] - height
    set words [dict get $settings words]
    set wire [expr {($words * $height + [dict get $settings rail_wire_um]) * [::blesize::read_path::wire]}]
    return [expr {$words / 2 * [cap $entry nfet [dict get $decoder nor_n1]] + $wire}]
}

# A write bitline: the drains of a column's passgates of one port and the wire down the array.
proc ::blesize::write_path::bitline_load {entry bitcell settings} {
    lassign [::blesize::read_path::tile $bitcell] - height
    set words [dict get $settings words]
    set junctions [expr {[::blesize::transient::junction_cap $entry nfet [dict get $bitcell wa_n w]] \
        + [::blesize::transient::junction_cap $entry pfet [dict get $bitcell wa_p w]]}]
    return [expr {$words * $junctions + ($words * $height + [dict get $settings bitline_wire_um]) * [::blesize::read_path::wire]}]
}

# STACKS
# The widths of a series stack tapered by taper per device towards the rail, from the top, and the logical
# effort of its foot: the stack pulls down as one nfet of W_eq = 1 / sum(1 / W_i).
proc ::blesize::write_path::series {foot count taper} {
    set widths {}
    for {set index [expr {$count - 1}]} {$index >= 0} {incr index -1} {
        lappend widths [expr {$foot / pow($taper, $index)}]
    }
    return $widths
}

proc ::blesize::write_path::foot_effort {entry count taper} {
    set sum 0.0
    for {set index 0} {$index < $count} {incr index} {
        set sum [expr {$sum + pow($taper, $index)}]
    }
    return [expr {[::blesize::transient::gate_cap $entry nfet 1.0 0.15] * $sum / [dict get [::blesize::effort::unit $entry] unit]}]
}

proc ::blesize::write_path::nfet {w} {
    return [dict create w [::blesize::effort::round_width $w] l 0.15]
}

# The precharge pfet restores its node's capacitance by 90% of the supply within precharge_ns at the budget
# corner, carrying the table's on-current per um on average.
proc ::blesize::write_path::precharge {entry node settings} {
    set current [dict get $entry pfet ion]
    set w [expr {$node * 0.9 * [dict get $entry vdd] / ($current * [dict get $settings precharge_ns] * 1e-9)}]
    return [dict create w [::blesize::effort::round_width $w] l 0.35]
}

# LEAKAGE AND CONTENTION
# A series stack leaks most with one device off and the others on; it pulls down with all on, the node at
# half the supply. A parallel stack leaks through every input at once, and pulls down through one input and
# its foot.
proc ::blesize::write_path::stack_leakage {widths form entry} {
    set vdd [dict get $entry vdd]
    set leaks [lmap w $widths {::blesize::devices::current $entry nfet $w 0.15 0.0 $vdd 0.0 0.0}]
    if {$form eq "parallel"} {
        return [tcl::mathop::+ {*}$leaks]
    }
    return [tcl::mathfunc::max {*}$leaks]
}

proc ::blesize::write_path::stack_current {widths entry} {
    set vdd [dict get $entry vdd]
    set inverse 0.0
    foreach w $widths {
        set inverse [expr {$inverse + 1.0 / $w}]
    }
    return [::blesize::devices::current $entry nfet [expr {1.0 / $inverse}] 0.15 $vdd [expr {$vdd / 2}] 0.0 0.0]
}

proc ::blesize::write_path::keeper {cell table settings leak_widths form on_widths} {
    return [::blesize::effort::keeper $cell $table $settings \
        [list ::blesize::write_path::stack_leakage $leak_widths $form] [list ::blesize::write_path::stack_current $on_widths]]
}

# WORDLINE
# From a foot of enable_input_ff to the wordline and its complement: the domino gate, the NOR with CUT and a
# fork of two inverter legs. The longer leg runs at the path's stage effort f; the shorter is sized so that
# both legs take the same delay, N_long (f + 1), as logical effort sizes a fork. For each choice of legs f is
# found so that the foot's input is the fixed one, and the legs of least delay N f + P are taken.
proc ::blesize::write_path::fork_inputs {loads legs effort} {
    set longest [tcl::mathfunc::max [dict get $legs true] [dict get $legs complement]]
    set delay [expr {$longest * ($effort + 1.0)}]
    set inputs {}
    foreach leg {true complement} load $loads {
        set count [dict get $legs $leg]
        set leg_effort [expr {$delay / $count - 1.0}]
        dict set inputs $leg [expr {$load / pow($leg_effort, $count)}]
    }
    return $inputs
}

proc ::blesize::write_path::wordline_caps {entry loads legs g_foot keeper_inverter effort} {
    set fork [fork_inputs $loads $legs $effort]
    set x [expr {[dict get $fork true] + [dict get $fork complement]}]
    set nor [expr {[::blesize::effort::logical $entry nor2] * $x / $effort}]
    set node [expr {$nor + $keeper_inverter}]
    set foot [expr {$g_foot * $node / $effort}]
    return [dict create fork $fork x $x nor $nor node $node foot $foot]
}

proc ::blesize::write_path::wordline_path {entry loads stack settings keeper_inverter} {
    set input [expr {[dict get $settings enable_input_ff] * 1e-15}]
    set g_foot [foot_effort $entry $stack [dict get $settings taper]]
    set best ""
    set tried {}
    foreach legs [dict get $settings legs] {
        set low 0.5
        set high 100.0
        for {set pass 0} {$pass < 100} {incr pass} {
            set effort [expr {sqrt($low * $high)}]
            if {[dict get [wordline_caps $entry $loads $legs $g_foot $keeper_inverter $effort] foot] > $input} {
                set low $effort
            } else {
                set high $effort
            }
        }
        set longest [tcl::mathfunc::max [dict get $legs true] [dict get $legs complement]]
        set delay [expr {[::blesize::effort::delay $effort {domino nor2}] + $longest * ($effort + 1.0)}]
        lappend tried [dict create legs $legs effort $effort delay $delay]
        if {$best eq "" || $delay < [dict get $best delay]} {
            set best [dict create legs $legs effort $effort delay $delay \
                caps [wordline_caps $entry $loads $legs $g_foot $keeper_inverter $effort]]
        }
    }
    if {[dict get $best effort] < 1.0} {
        error "rf_write_wordline: the foot's input of [dict get $settings enable_input_ff] fF leaves a stage effort of\
               [format %.2f [dict get $best effort]], under one"
    }
    dict set best tried $tried
    dict set best g_foot $g_foot
    return $best
}

# Both ports share the legs of port A's choice, so that their wordlines follow the same chain.
proc ::blesize::write_path::size_wordline {table bitcell settings} {
    set entry [::blesize::read_path::entry $table $settings]
    set taper [dict get $settings taper]
    set effort_static [dict get $settings static_effort]
    set cn [::blesize::transient::gate_cap $entry nfet 1.0 0.15]
    set least [::blesize::effort::gate_sizes $entry inv 0.0]
    set keeper_inverter [expr {[cap $entry nfet [dict get $least n]] + [cap $entry pfet [dict get $least p]]}]

    set sizes [dict create]
    set notes [dict create corner [dict get $entry corner]]
    set choices $settings
    foreach port {a b} stack {3 2} {
        set loads [wordline_loads $entry $bitcell $settings $port]
        set path [wordline_path $entry $loads $stack $choices $keeper_inverter]
        set legs [dict get $path legs]
        dict set choices legs [list $legs]
        set caps [dict get $path caps]
        set widths [series [expr {[dict get $caps foot] / $cn}] $stack $taper]
        set index 1
        foreach w $widths {
            dict set sizes d${port}_n$index [nfet $w]
            incr index
        }
        dict set sizes d${port}_pre [precharge $entry [dict get $caps node] $settings]
        dict set sizes k${port}_n [dict get $least n]
        dict set sizes k${port}_p [dict get $least p]
        add_gate sizes $entry c$port nor2 [dict get $caps nor]
        dict for {leg input} [dict get $caps fork] {
            set count [dict get $legs $leg]
            set load [lindex $loads [expr {$leg eq "true" ? 0 : 1}]]
            set step [expr {pow($load / $input, 1.0 / $count)}]
            set stage_input $input
            for {set stage 1} {$stage <= $count} {incr stage} {
                add_gate sizes $entry $port[string index $leg 0]$stage inv $stage_input
                set stage_input [expr {$stage_input * $step}]
            }
        }
        dict set notes $port [dict merge $path [dict create loads $loads widths $widths]]
    }

    # INHIBIT AND RESET
    set middle [cap $entry nfet [dict get $sizes da_n2]]
    add_gate sizes $entry inh nand2 [expr {[::blesize::effort::logical $entry nand2] * $middle / $effort_static}]
    set pb [expr {[cap $entry pfet [dict get $sizes da_pre]] + [cap $entry pfet [dict get $sizes db_pre]]}]
    add_gate sizes $entry rst inv [expr {$pb / $effort_static}]

    # KEEPERS
    foreach port {a b} {
        set widths [lmap name [lsort [dict keys $sizes d${port}_n*]] {dict get $sizes $name w}]
        lassign [keeper rf_write_wordline $table $settings $widths series $widths] keeper keeper_notes
        dict set sizes d${port}_keep $keeper
        dict set notes $port keeper $keeper_notes
    }
    set gates [::blesize::rf_write_wordline::gates $legs]
    dict set notes legs $legs
    return [list $gates [ordered rf_write_wordline [::blesize::rf_write_wordline::connections $gates] $sizes] $notes]
}

# DECODER
# From one rail's input of rail_input_ff through the NOR, the keeper's inverter and the output inverter to the
# decoder output's load: the top of a wordline stack, port B's inhibit NAND and the wire across the strip.
# The foot is taper times an input's width, and an input pulls down through it as one nfet of
# W_eq = 1 / (1/W_in + 1/W_foot).
proc ::blesize::write_path::size_decoder {table bitcell wordline settings} {
    set entry [::blesize::read_path::entry $table $settings]
    set taper [dict get $settings taper]
    set cn [::blesize::transient::gate_cap $entry nfet 1.0 0.15]
    set unit [dict get [::blesize::effort::unit $entry] unit]
    set wire [expr {[dict get $settings strip_wire_um] * [::blesize::read_path::wire]}]
    set load [expr {[cap $entry nfet [dict get $wordline db_n1]] + [cap $entry nfet [dict get $wordline inh_na]] \
        + [cap $entry pfet [dict get $wordline inh_pa]] + $wire}]
    set input [expr {[dict get $settings rail_input_ff] * 1e-15}]
    set g_input [expr {$cn * (1 + 1 / $taper) / $unit}]

    set keeper [dict create w 0.42 l 0.35]
    for {set pass 0} {$pass < 2} {incr pass} {
        set stages [list \
            [dict create g $g_input load ::blesize::effort::alone] \
            [dict create g 1.0 load [list ::blesize::effort::plus [cap $entry pfet $keeper]]] \
            [dict create g 1.0 load ::blesize::effort::alone]]
        lassign [::blesize::effort::path $stages $input $load] effort caps
        lassign $caps c_input c_keep c_out
        set w_input [expr {$c_input / $cn}]
        set sizes [dict create]
        add_gate sizes $entry keep inv $c_keep
        add_gate sizes $entry out inv $c_out
        foreach index {1 2 3 4} {
            dict set sizes nor_n$index [nfet $w_input]
        }
        dict set sizes nor_foot [nfet [expr {$taper * $w_input}]]
        set node [expr {$c_keep + 4 * [::blesize::transient::junction_cap $entry nfet $w_input]}]
        dict set sizes nor_pre [precharge $entry $node $settings]
        set leak [lrepeat 4 [dict get $sizes nor_n1 w]]
        set on [list [dict get $sizes nor_n1 w] [dict get $sizes nor_foot w]]
        lassign [keeper rf_decoder_nor4 $table $settings $leak parallel $on] keeper keeper_notes
        dict set sizes nor_keep $keeper
    }
    set pb [expr {[cap $entry pfet [dict get $sizes nor_pre]] + [cap $entry nfet [dict get $sizes nor_foot]]}]
    add_gate sizes $entry rst inv [expr {$pb / [dict get $settings static_effort]}]
    return [list [ordered rf_decoder_nor4 [::blesize::rf_decoder_nor4::connections] $sizes] \
        [dict create load $load input $input g_input $g_input effort $effort caps $caps keeper $keeper_notes \
            corner [dict get $entry corner]]]
}

# DUAL RAIL
# The rail gate from a foot of timing_input_ff to the rail, the domino gate and its output inverter, which
# also drives the keeper. The receiver path runs from the pin through the receiver and the second inverter to
# the top of a rail's stack; the receiver also drives the complement rail's top.
proc ::blesize::write_path::size_rail {table bitcell decoder settings} {
    set entry [::blesize::read_path::entry $table $settings]
    set taper [dict get $settings taper]
    set cn [::blesize::transient::gate_cap $entry nfet 1.0 0.15]
    set load [rail_load $entry $bitcell $decoder $settings]
    set input [expr {[dict get $settings timing_input_ff] * 1e-15}]
    set g_foot [foot_effort $entry 2 $taper]

    set keeper [dict create w 0.42 l 0.35]
    for {set pass 0} {$pass < 2} {incr pass} {
        set stages [list \
            [dict create g $g_foot load ::blesize::effort::alone] \
            [dict create g 1.0 load ::blesize::effort::alone]]
        lassign [::blesize::effort::path $stages $input [expr {$load + [cap $entry pfet $keeper]}]] effort caps
        lassign $caps c_foot c_out
        set sizes [dict create]
        lassign [series [expr {$c_foot / $cn}] 2 $taper] w_top w_foot
        foreach rail {t f} {
            dict set sizes d${rail}_n1 [nfet $w_top]
            dict set sizes d${rail}_n2 [nfet $w_foot]
            add_gate sizes $entry o$rail inv $c_out
            set node [expr {$c_out + [::blesize::transient::junction_cap $entry nfet $w_top]}]
            dict set sizes d${rail}_pre [precharge $entry $node $settings]
        }
        set widths [list [dict get $sizes dt_n1 w] [dict get $sizes dt_n2 w]]
        lassign [keeper rf_dual_rail $table $settings $widths series $widths] keeper keeper_notes
        dict set sizes dt_keep $keeper
        dict set sizes df_keep $keeper
    }

    # RECEIVER
    set top [cap $entry nfet [dict get $sizes dt_n1]]
    set pin [expr {[dict get $settings address_input_ff] * 1e-15}]
    lassign [::blesize::effort::path [list \
        [dict create g 1.0 load [list ::blesize::effort::plus $top]] \
        [dict create g 1.0 load ::blesize::effort::alone]] $pin $top] receiver_effort receiver_caps
    add_gate sizes $entry rx inv [lindex $receiver_caps 0]
    add_gate sizes $entry tx inv [lindex $receiver_caps 1]
    set pb [expr {[cap $entry pfet [dict get $sizes dt_pre]] + [cap $entry pfet [dict get $sizes df_pre]]}]
    add_gate sizes $entry rst inv [expr {$pb / [dict get $settings static_effort]}]
    return [list [ordered rf_dual_rail [::blesize::rf_dual_rail::connections] $sizes] \
        [dict create load $load input $input g_foot $g_foot effort $effort caps $caps keeper $keeper_notes \
            receiver_effort $receiver_effort receiver_caps $receiver_caps pin $pin corner [dict get $entry corner]]]
}

# WRITE DRIVER
# From the data pin through an even chain of inverters to the write bitline, the count of least delay.
proc ::blesize::write_path::size_driver {table bitcell settings} {
    set entry [::blesize::read_path::entry $table $settings]
    set load [bitline_load $entry $bitcell $settings]
    set pin [expr {[dict get $settings pin_input_ff] * 1e-15}]
    set chain [::blesize::read_path::best_chain $entry $pin inv [dict get $settings driver_counts] $load]
    set count [expr {[dict get $chain count] + 1}]
    set gates [::blesize::rf_write_driver::gates $count]
    set sizes [dict create]
    for {set stage 1} {$stage <= $count} {incr stage} {
        add_gate sizes $entry drv$stage inv [lindex [dict get $chain caps] [expr {$stage - 1}]]
    }
    return [list $gates [ordered rf_write_driver [::blesize::rf_write_driver::connections $gates] $sizes] \
        [dict merge $chain [dict create corner [dict get $entry corner]]]]
}

# ALL CELLS
proc ::blesize::write_path::size {spec table bitcell {overrides {}}} {
    set settings [settings $spec $overrides]
    lassign [size_wordline $table $bitcell $settings] wordline_gates wordline wordline_notes
    lassign [size_decoder $table $bitcell $wordline $settings] decoder decoder_notes
    lassign [size_rail $table $bitcell $decoder $settings] rail rail_notes
    lassign [size_driver $table $bitcell $settings] driver_gates driver driver_notes
    return [dict create settings $settings wordline $wordline wordline_gates $wordline_gates decoder $decoder \
        rail $rail driver $driver driver_gates $driver_gates \
        notes [dict create wordline $wordline_notes decoder $decoder_notes rail $rail_notes driver $driver_notes]]
}

# REPORTS
proc ::blesize::write_path::keeper_lines {notes settings sizes name {heading "## Keeper"}} {
    dict with notes {}
    return [list "" $heading "" \
        "The half-latch keeper holds the precharged node against its pull-down, which leaks\
         [format %.3g [expr {$leak * 1e9}]] nA at $leakiest, the leakiest corner of the table. With the node\
         [format %g [expr {100 * [dict get $settings keeper_droop]}]]% below the supply it must carry\
         [format %g [dict get $settings keeper_hold_margin]] times that, [format %.3g [expr {$need * 1e9}]] nA; it carries\
         [format %.2f [expr {$hold * 1e6}]] uA. Its contention with the pull-down switched on, at half the supply, at\
         $ratio_corner, the corner with the largest pfet to nfet current ratio, is [format %.2f [expr {$contention * 1e6}]] uA\
         against [format %.2f [expr {$stack * 1e6}]] uA, within the [format %g [expr {100 * [dict get $settings keeper_share]}]]%\
         allowed. The keeper is the least width at the shortest length that keeps both bounds:\
         [dict get $sizes $name w] / [dict get $sizes $name l] um."]
}

proc ::blesize::write_path::precharge_line {settings} {
    return "Each precharge pfet restores its node by 90% of the supply within [format %g [dict get $settings precharge_ns]] ns\
        at the budget corner, carrying the table's on-current per um: W = 0.9 C_node VDD / (I_on,p t)."
}

proc ::blesize::write_path::wordline_report {spec result} {
    set notes [dict get $result notes wordline]
    set settings [dict get $result settings]
    set sizes [dict get $result wordline]
    set corner [dict get $notes corner]
    set legs [dict get $notes legs]
    set lines [::blesize::read_path::report_head $spec rf_write_wordline \
        "The cell holds both ports' write wordlines of one word. Port A's domino stack takes the decoder output DECA,\
         the inverted A-inhibit term INHB = NAND(DECB, WEB1) and WEA at the foot; port B's takes DECB and WEB1 at the\
         foot. Each node drives its keeper's inverter and a NOR with its port's CUT, whose output forks into a leg of\
         [dict get $legs true] inverters to the wordline and one of [dict get $legs complement] to its complement. The\
         path from a foot of [format %g [dict get $settings enable_input_ff]] fF to the wordlines is sized by logical\
         effort at $corner. The longer leg runs at the path's stage effort f, and the shorter leg is sized for the same\
         delay, N_long (f + 1), so that both wordline edges arrive together."]
    foreach port {a b} name {A B} {
        set path [dict get $notes $port]
        lassign [dict get $path loads] true complement
        set caps [dict get $path caps]
        lappend lines "" "## Port $name" "" \
            "    C_WWL$name = [dict get $settings bits] nfet passgate gates + wire = [::blesize::read_path::ff $true] fF,\
             C_WWL${name}B = [dict get $settings bits] pfet passgate gates + wire = [::blesize::read_path::ff $complement] fF" \
            "    stack of [llength [dict get $path widths]] tapered by [format %g [dict get $settings taper]]: g_foot = C_foot / (unit W_eq) = [format %.3f [dict get $path g_foot]]" \
            "    C_X = C_in(true leg) + C_in(complement leg) = [::blesize::read_path::ff [dict get $caps fork true]] + [::blesize::read_path::ff [dict get $caps fork complement]] fF" \
            "    C_NOR = g_nor C_X / f = [::blesize::read_path::ff [dict get $caps nor]] fF,  C_node = C_NOR + keeper inverter = [::blesize::read_path::ff [dict get $caps node]] fF" \
            "    C_foot = g_foot C_node / f = [::blesize::read_path::ff [dict get $caps foot]] fF" \
            "" "| legs (true, complement) | f | N f + P |" "|---|---|---|"
        foreach trial [dict get $path tried] {
            lappend lines [format "| %d, %d | %.2f | %.1f |" [dict get $trial legs true] [dict get $trial legs complement] \
                [dict get $trial effort] [dict get $trial delay]]
        }
        lappend lines {*}[keeper_lines [dict get $path keeper] $settings $sizes d${port}_keep "### Keeper of port $name"]
    }
    if {[llength [dict get $notes b tried]] == 1} {
        lappend lines "" "Port B takes the legs that port A chose, so that both ports' wordlines pass the same number of stages."
    }
    lappend lines "" "The inhibit NAND drives the middle of port A's stack at a stage effort of\
        [format %g [dict get $settings static_effort]], and the reset inverter both precharge pfets at the same effort.\
        [precharge_line $settings]"
    lappend lines {*}[::blesize::size_table [::blesize::rf_write_wordline::connections [dict get $result wordline_gates]] $sizes]
    return [join $lines \n]\n
}

proc ::blesize::write_path::decoder_report {spec result} {
    set notes [dict get $result notes decoder]
    set settings [dict get $result settings]
    set sizes [dict get $result decoder]
    dict with notes {}
    lassign $caps c_input c_keep c_out
    set lines [::blesize::read_path::report_head $spec rf_decoder_nor4 \
        "A dynamic NOR of the four rails that mismatch the word, footed by its own precharge signal so that the\
         precharge never fights a rail that is still high. The node drives the keeper's inverter, which drives the\
         keeper and the output inverter. The path from one rail input of [format %g [dict get $settings rail_input_ff]] fF\
         to the decoder output is sized by logical effort at $corner. The foot is [format %g [dict get $settings taper]]\
         times an input's width, and an input pulls down through it as one nfet of W_eq = 1 / (1/W_in + 1/W_foot)."]
    lappend lines \
        "    C_DEC = top of port B's stack + one input of the inhibit NAND + wire across the strip = [::blesize::read_path::ff $load] fF" \
        "    g_in = C_in / (unit W_eq) = [format %.3f $g_input];  f = [format %.3f $effort]" \
        "    C_in of NOR input, keeper inverter and output inverter = [::blesize::read_path::ff $c_input], [::blesize::read_path::ff $c_keep], [::blesize::read_path::ff $c_out] fF"
    lappend lines {*}[keeper_lines $keeper $settings $sizes nor_keep]
    lappend lines "" [precharge_line $settings]
    lappend lines {*}[::blesize::size_table [::blesize::rf_decoder_nor4::connections] $sizes]
    return [join $lines \n]\n
}

proc ::blesize::write_path::rail_report {spec result} {
    set notes [dict get $result notes rail]
    set settings [dict get $result settings]
    set sizes [dict get $result rail]
    dict with notes {}
    lassign $caps c_foot c_out
    lassign $receiver_caps c_rx c_tx
    set lines [::blesize::read_path::report_head $spec rf_dual_rail \
        "For one address bit, the receiver gives the complement and a second inverter gives it back true. Two footed\
         domino AND gates of TP with the bit and with its complement, sized and drawn alike, drive the rails. The path\
         from a TP foot of [format %g [dict get $settings timing_input_ff]] fF to the rail is sized by logical effort at\
         $corner, and the receiver from an input of [format %g [dict get $settings address_input_ff]] fF to the top of a\
         rail's stack."]
    lappend lines \
        "    C_rail = [expr {[dict get $settings words] / 2}] decoder inputs + wire up the row strip + keeper gate = [::blesize::read_path::ff $load] fF" \
        "    g_foot = [format %.3f $g_foot];  f = [format %.3f $effort];  C_foot, C_out = [::blesize::read_path::ff $c_foot], [::blesize::read_path::ff $c_out] fF" \
        "    receiver: f = [format %.3f $receiver_effort];  C_in of receiver and second inverter = [::blesize::read_path::ff $c_rx], [::blesize::read_path::ff $c_tx] fF"
    lappend lines {*}[keeper_lines $keeper $settings $sizes dt_keep]
    lappend lines "" "The discharged rail node has no keeper once its rail is high: after TP falls it holds its state on its\
        own charge until the reset precharges it, as the write decode study shows at every corner." "" [precharge_line $settings]
    lappend lines {*}[::blesize::size_table [::blesize::rf_dual_rail::connections] $sizes]
    return [join $lines \n]\n
}

proc ::blesize::write_path::driver_report {spec result} {
    set notes [dict get $result notes driver]
    set settings [dict get $result settings]
    dict with notes {}
    set lines [::blesize::read_path::report_head $spec rf_write_driver \
        "A static buffer from the data pin of [format %g [dict get $settings pin_input_ff]] fF to a write bitline, sized by\
         logical effort at $corner. The chain takes the even count of inverters of least delay N f + P."]
    lappend lines "    C_WBL = [dict get $settings words] passgate drains + wire down the array = [::blesize::read_path::ff $load] fF" \
        "" "| inverters | f | N f + P |" "|---|---|---|"
    foreach trial $tried {
        lappend lines [format "| %d | %.2f | %.1f |" [expr {[dict get $trial count] + 1}] [dict get $trial effort] [dict get $trial delay]]
    }
    lappend lines {*}[::blesize::size_table [::blesize::rf_write_driver::connections [dict get $result driver_gates]] [dict get $result driver]]
    return [join $lines \n]\n
}
