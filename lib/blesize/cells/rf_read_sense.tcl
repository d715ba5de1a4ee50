namespace eval ::blesize::rf_read_sense {}

# Settings of the keeper alone, apart from the column model that the bitcell's sizing shares.
proc ::blesize::rf_read_sense::keeper_defaults {} {
    return [dict create \
        toggle_ns 2.0 \
        coupled_mv 14.7 \
        keeper_use 1.0 \
        keeper_lengths {0.35 0.5 0.75 1.0 1.5 2.0}]
}

proc ::blesize::rf_read_sense::devices {sizes} {
    variable connections
    return [::blesize::cell_devices rf_read_sense $connections $sizes]
}

proc ::blesize::rf_read_sense::check {sizes} {
    variable connections
    set ranges {pre_p {0.42 4.0 0.35 0.35} keep_p {0.42 2.0 0.35 2.0} sense_p {0.42 4.0 0.35 0.35} sense_n {0.42 2.0 0.15 1.0}}
    dict for {name range} $ranges {
        lassign $range wmin wmax lmin lmax
        if {![dict exists $sizes $name w] || ![dict exists $sizes $name l]} {
            error "rf_read_sense: device $name has no size"
        }
        set w [dict get $sizes $name w]
        set l [dict get $sizes $name l]
        if {![string is double -strict $w] || ![string is double -strict $l] || $w < $wmin - 1e-9 || $w > $wmax + 1e-9
                || $l < $lmin - 1e-9 || $l > $lmax + 1e-9} {
            error "rf_read_sense: device $name has W $w and L $l, outside W $wmin to $wmax and L $lmin to $lmax"
        }
    }
    return $sizes
}

# KEEPER

# Current of the read stacks of the other words, off at their top device, out of a bitline at VDD.
proc ::blesize::rf_read_sense::leakage {entry bitcell words} {
    set vdd [dict get $entry vdd]
    set stack [::blesize::devices::current $entry nfet [dict get $bitcell r0_t w] [dict get $bitcell r0_t l] 0.0 $vdd 0.0 0.0]
    return [expr {($words - 1) * $stack}]
}

# The step a holding bitline must recover from: the coupled step of the extracted array and the charge that
# the selected stack's middle node, left at 0 V, takes from the bitline when its wordline rises.
proc ::blesize::rf_read_sense::disturbance {entry bitcell sense settings} {
    set vdd [dict get $entry vdd]
    set middle [expr {[::blesize::transient::junction_cap $entry nfet [dict get $bitcell r0_t w]] \
        + [::blesize::transient::junction_cap $entry nfet [dict get $bitcell r0_b w]]}]
    set bitline [dict get [::blesize::transient::node_caps $entry [head_devices $sense] \
        [dict create RBL [array_cap $entry $bitcell $settings]]] RBL]
    set shared [expr {$middle * $vdd / ($bitline + $middle)}]
    return [list [expr {[dict get $settings coupled_mv] * 1e-3 + $shared}] $shared $bitline]
}

# Least keeper width at length l that restores the step within one write bitline toggle while it also carries
# the leakage of the other words' stacks, at each corner; the widest such width over the table.
proc ::blesize::rf_read_sense::keeper_least {table bitcell sense settings l} {
    set widest {}
    dict for {corner entry} $table {
        lassign [disturbance $entry $bitcell $sense $settings] step shared bitline
        set leak [leakage $entry $bitcell [dict get $settings words]]
        set needed [expr {$bitline * $step / ([dict get $settings toggle_ns] * 1e-9) + $leak}]
        set w [expr {$needed / [keeper_current $entry 1.0 $l [expr {[dict get $entry vdd] - $step}]]}]
        if {$widest eq "" || $w > [lindex $widest 0]} {
            set widest [list $w $corner $needed $step $shared $leak $bitline]
        }
    }
    return $widest
}

# SIZING

proc ::blesize::rf_read_sense::size {spec table bitcell {settings {}}} {
    set settings [settings $spec [dict merge [keeper_defaults] $settings]]
    set budget [budget_entry $table $settings]
    lassign [head $table $bitcell $settings] sizes latch notes
    set restore {}
    dict for {corner entry} $table {
        set time [restore_time $entry $bitcell $sizes $settings]
        if {$restore eq "" || $time > [lindex $restore 0]} {
            set restore [list $time $corner]
        }
    }
    dict set notes precharge $restore

    # KEEPER
    # The upper bound is the share of the stack current that the bitline and sense step can give up at the budget
    # corner, applied at the corner of the table where the keeper is strongest against the stack. The keeper takes
    # the share keeper_use of that bound, at the shortest length that leaves it at least the least width.
    lassign [::blesize::devices::worst $table {expr {[dict get $entry pfet ion] / [dict get $entry nfet ion]}} greatest] strongest
    set limit [expr {[dict get $settings bitline_step_ns] * 1e-9}]
    set chosen {}
    foreach l [dict get $settings keeper_lengths] {
        if {[step_with_share $table $bitcell $sizes $latch $settings $l 0.0] > $limit} {
            error "rf_read_sense: the bitline and sense step is over [dict get $settings bitline_step_ns] ns at\
                   [dict get $settings budget_corner] even without a keeper"
        }
        set low 0.0
        set high 0.9
        for {set i 0} {$i < 12} {incr i} {
            set share [expr {($low + $high) / 2}]
            if {[step_with_share $table $bitcell $sizes $latch $settings $l $share] <= $limit} {
                set low $share
            } else {
                set high $share
            }
        }
        set most [keeper_width [dict get $table $strongest] $bitcell $sizes $l $low]
        lassign [keeper_least $table $bitcell $sizes $settings $l] least least_corner needed step shared leak capacitance
        set w [expr {floor([dict get $settings keeper_use] * $most * 100) / 100.0}]
        if {$w >= 0.42} {
            set chosen [dict create l $l w $w most $most least $least share $low strongest $strongest \
                least_corner $least_corner needed $needed step $step shared $shared leak $leak bitline $capacitance]
            break
        }
    }
    if {$chosen eq ""} {
        error "rf_read_sense: no keeper length up to [lindex [dict get $settings keeper_lengths] end] um leaves the keeper\
               at least 0.42 um wide within its contention bound"
    }
    if {[dict get $chosen w] < [dict get $chosen least]} {
        error "rf_read_sense: the keeper must be at least [format %.2f [dict get $chosen least]] um wide to hold the bitline,\
               but [format %.2f [dict get $chosen w]] um is the most that the contention bound allows"
    }
    dict set sizes keep_p [dict create w [format %.2f [dict get $chosen w]] l [dict get $chosen l]]

    # BUDGET
    # The bound was found with the latch as a load on the sense output. With the latch's devices in place the
    # step can come out a little longer, and then the keeper narrows until it fits.
    while 1 {
        set delays [read_delays $budget $bitcell $sizes $latch $settings 0 {SENSE Q}]
        if {[dict get $delays SENSE] <= $limit} {
            break
        }
        set w [expr {[dict get $sizes keep_p w] - 0.01}]
        if {$w < 0.42 - 1e-9 || $w < [dict get $chosen least]} {
            error "rf_read_sense: with the latch in place the bitline and sense step takes\
                   [format %.0f [expr {[dict get $delays SENSE] * 1e12}]] ps at [dict get $settings budget_corner]"
        }
        dict set sizes keep_p w [format %.2f $w]
    }
    dict set chosen w [dict get $sizes keep_p w]
    dict set notes keeper $chosen
    dict set notes budget $delays
    return [list [check $sizes] [::blesize::rf_read_latch::check $latch] $notes $settings]
}

# PREDICTIONS

# At every corner: the bitline and sense step and the read wordline to output delay of a read of 0, the
# latch step between them, and the delay of a read of 1.
proc ::blesize::rf_read_sense::predictions {table bitcell sense latch settings} {
    set predicted [dict create]
    dict for {corner entry} $table {
        set zero [read_delays $entry $bitcell $sense $latch $settings 0 {SENSE Q}]
        set one [read_delays $entry $bitcell $sense $latch $settings 1 Q]
        dict set predicted $corner [list [dict get $zero SENSE] [expr {[dict get $zero Q] - [dict get $zero SENSE]}] \
            [dict get $zero Q] [dict get $one Q]]
    }
    return $predicted
}

# The slowest corner of a read of 0 and of a read of 1, as name, corner and delay.
proc ::blesize::rf_read_sense::slowest_reads {predicted} {
    set result {}
    foreach data {0 1} index {2 3} {
        set slowest {}
        dict for {corner delays} $predicted {
            set value [lindex $delays $index]
            if {$slowest eq "" || $value > [lindex $slowest 1]} {
                set slowest [list $corner $value]
            }
        }
        lappend result $data {*}$slowest
    }
    return $result
}

# REPORT

proc ::blesize::rf_read_sense::report {spec table bitcell sizes latch notes settings predicted} {
    variable connections
    set vdd [dict get $spec vdd]
    set ps {apply {seconds {format %.0f [expr {$seconds * 1e12}]}}}
    set ff {apply {farads {format %.2f [expr {$farads * 1e15}]}}}
    set mv {apply {volts {format %.1f [expr {$volts * 1000}]}}}
    set na {apply {amperes {format %.2f [expr {$amperes * 1e9}]}}}
    set ua {apply {amperes {format %.2f [expr {$amperes * 1e6}]}}}
    set budget_corner [dict get $settings budget_corner]
    set budget [dict get $table $budget_corner]
    set lines [list "Generated by blesize from [dict get $spec file]; rebuild with make rather than editing." "" \
        "# rf_read_sense sizes" "" \
        "The head of each read bitline is sized from blesize's device table for the bitcell as sized, read stacks of\
         [dict get $bitcell r0_t w] um on a bitline of [dict get $spec words] words. Every worst case below was picked\
         by evaluating the equation at every corner of the table. Delays come from integrating the node voltages of\
         the column with the table's currents: the read wordline driven through an inverter (nfet\
         [dict get $settings driver nfet w] um, pfet [dict get $settings driver pfet w] um) from an input edge of\
         [dict get $settings input_edge_ns] ns, the selected cell's stack, the head, and the latch into\
         [format %g [dict get $settings pin_load_ff]] fF."]

    # SENSE INVERTER
    lassign [list [dict get $notes bitline] [dict get $notes input]] bitline input
    lappend lines "" "## Sense inverter" "" \
        "The sense inverter's input takes [format %g [expr {100 * [dict get $settings sense_share]}]]% of the\
         bitline's capacitance apart from the head, which is [{*}$ff $bitline] fF at $budget_corner. The nfet stays at the\
         least size, so the pfet takes the rest and the trip point is skewed high. Its output carries the keeper's\
         gate and the latch's input. The latch's input is held to the sense inverter's own input, because the\
         bitline's slope, not the load, sets the speed of this stage. At the sf corners, with the faster nfet and the\
         slower pfet, the trip falls to about half of VDD." "" \
        "    C_in = [format %g [dict get $settings sense_share]] * C_RBL = [{*}$ff $input] fF,  W_n = [dict get $sizes sense_n w] um,\
         W_p = (C_in - C_g,n) / C_g,p = [dict get $sizes sense_p w] um" "" \
        "| corner | trip (V) | trip / VDD |" "|---|---|---|"
    dict for {corner entry} $table {
        set trip [trip $entry $sizes]
        lappend lines [format "| %s | %.3f | %.2f |" $corner $trip [expr {$trip / $vdd}]]
    }

    # PRECHARGE
    lassign [dict get $notes precharge] restore corner
    lappend lines "" "## Precharge" "" \
        "The precharge pfet must lift a fully discharged bitline to [format %g [expr {100 * [dict get $settings restore_share]}]]%\
         of VDD within the precharge time of [dict get $settings precharge_ns] ns at every corner. It is the\
         least width to 0.01 um that does." "" \
        "    C_RBL dV_RBL/dt = I_pre(V_RBL) + I_keeper(V_RBL, V_SENSE),  t(V_RBL = [format %g [dict get $settings restore_share]] VDD) <= [dict get $settings precharge_ns] ns" "" \
        "With W = [dict get $sizes pre_p w] um the slowest restore takes [{*}$ps $restore] ps, at $corner."

    # KEEPER
    set keeper [dict get $notes keeper]
    dict with keeper {}
    lappend lines "" "## Keeper" "" \
        "The keeper is a pfet from VDD to the bitline with its gate on the sense output. Its lower bound is the hold:\
         it must restore the coupled step of the extracted array ([format %g [dict get $settings coupled_mv]] mV, from the\
         coupling study) plus the charge that the selected stack's middle node takes from the bitline, within one toggle\
         of the write bitlines ([dict get $settings toggle_ns] ns), while it carries the leakage of the\
         [expr {[dict get $spec words] - 1}] other stacks." "" \
        "    I_keeper(VDD - dV) >= C_RBL * dV / t_toggle + (words - 1) * I_off(r_t),  dV = dV_coupled + C_N * VDD / (C_RBL + C_N)" "" \
        "The bound is widest at $least_corner: dV is [{*}$mv $step] mV, of which [{*}$mv $shared] mV is shared charge, C_RBL\
         is [{*}$ff $bitline] fF, the leakage is [{*}$na $leak] nA, and the keeper must carry [{*}$ua $needed] uA, so at L = $l um\
         W >= [format %.3f $least] um." "" \
        "Its upper bound is the contention it adds to a read of 0. At $budget_corner the bitline and sense step may give up\
         [format %.1f [expr {100 * $share}]]% of the stack current to the keeper and still meet the\
         [format %.2f [dict get $settings bitline_step_ns]] ns of the read access budget. That share is applied at\
         $strongest, the corner of the table with the largest pfet to nfet current ratio, taken halfway from VDD to the\
         trip." "" \
        "    I_keeper(W, V_m) / I_stack(V_m) <= s at $strongest,  V_m = (VDD + V_trip) / 2" \
        "    s = largest share with t(V_SENSE = VDD/2) - t(RWL = VDD/2) <= [format %.2f [dict get $settings bitline_step_ns]] ns at $budget_corner" "" \
        "At L = $l um this gives W <= [format %.2f $most] um. The keeper takes [format %g [expr {100 * [dict get $settings keeper_use]}]]%\
         of the upper bound, at the shortest length of [join [dict get $settings keeper_lengths] {, }] um where that is at\
         least the least width, and narrows by 0.01 um at a time while the step with the latch's devices in place, as\
         below, is over the budget: W = [dict get $sizes keep_p w] um, L = [dict get $sizes keep_p l] um." "" \
        "The keeper is as strong as the budget allows, since it is the bitline's only defence against coupling and\
         charge sharing while RCLK is high, and the upper bound already caps what it costs the read."

    # BUDGET
    lassign [dict get $predicted $budget_corner] step latch_step read0 read1
    lappend lines "" "## Predicted column delays" "" \
        "Delays run from the read wordline's 50% point. The bitline and sense step ends at the sense output's 50%\
         point, and the read of 0 at the latch output's. A stored 1 leaves the bitline high, so the output of a read of 1\
         rises when the latch opens, with RCLK_D rising together with the wordline driver's input." "" \
        "| corner | bitline and sense step (ps) | latch step (ps) | read of 0 (ps) | read of 1 (ps) |" "|---|---|---|---|---|"
    dict for {corner delays} $predicted {
        lappend lines "| $corner | [join [lmap value $delays {{*}$ps $value}] { | }] |"
    }
    lappend lines "" "At $budget_corner the budget gives the bitline and sense step [format %.2f [dict get $settings bitline_step_ns]] ns\
        and the latch step [format %.2f [dict get $settings latch_step_ns]] ns."

    # SIZES
    lappend lines {*}[::blesize::size_table $connections $sizes]
    return [join $lines \n]\n
}
