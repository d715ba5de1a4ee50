namespace eval ::blesize::rf_read_latch {
    variable ports {CLK D Q VDD VSS}
    variable directions {CLK in D in Q out VDD inout VSS inout}
    variable connections {
        clk_p {pfet CLKB CLK  VDD  VDD}
        clk_n {nfet CLKB CLK  VSS  VSS}
        in_pd {pfet IN_P D    VDD  VDD}
        in_pc {pfet X    CLKB IN_P VDD}
        in_nc {nfet X    CLK  IN_N VSS}
        in_nd {nfet IN_N D    VSS  VSS}
        fwd_p {pfet Y    X    VDD  VDD}
        fwd_n {nfet Y    X    VSS  VSS}
        fb_pd {pfet FB_P Y    VDD  VDD}
        fb_pc {pfet X    CLK  FB_P VDD}
        fb_nc {nfet X    CLKB FB_N VSS}
        fb_nd {nfet FB_N Y    VSS  VSS}
        out_p {pfet Q    Y    VDD  VDD}
        out_n {nfet Q    Y    VSS  VSS}
    }
}

proc ::blesize::rf_read_latch::devices {sizes} {
    variable connections
    return [::blesize::cell_devices rf_read_latch $connections $sizes]
}

proc ::blesize::rf_read_latch::check {sizes} {
    variable connections
    dict for {name connection} $connections {
        set type [lindex $connection 0]
        set wide {fwd_p 4.0 fwd_n 4.0 out_p 10.0 out_n 6.0}
        set widest [expr {[dict exists $wide $name] ? [dict get $wide $name] : 2.0}]
        lassign [expr {$type eq "nfet" ? {0.15 0.5} : {0.35 0.7}}] lmin lmax
        if {![dict exists $sizes $name w] || ![dict exists $sizes $name l]} {
            error "rf_read_latch: device $name has no size"
        }
        set w [dict get $sizes $name w]
        set l [dict get $sizes $name l]
        if {![string is double -strict $w] || ![string is double -strict $l] || $w < 0.42 - 1e-9 || $w > $widest + 1e-9
                || $l < $lmin - 1e-9 || $l > $lmax + 1e-9} {
            error "rf_read_latch: device $name has W $w and L $l, outside W 0.42 to $widest and L $lmin to $lmax"
        }
    }
    return $sizes
}

# The devices as the solver takes them, with D on the given node.
proc ::blesize::rf_read_latch::solver_devices {sizes input} {
    variable connections
    set found {}
    dict for {name connection} $connections {
        lassign $connection type d g s b
        set nodes [lmap node [list $d $g $s $b] {expr {$node eq "D" ? $input : $node}}]
        lappend found [list $name $type {*}$nodes [dict get $sizes $name w] [dict get $sizes $name l]]
    }
    return $found
}

# SIZING BY LOGICAL EFFORT
# The latch's path runs from D through the input clocked inverter, the forward inverter and the output inverter
# into the pin load. D's capacitance is given, so the path effort F = G B H sets the stage effort f = F^(1/3),
# and each stage's input follows backwards from the load, C_in = g C_out / f. The feedback clocked inverter, at
# the least size, is the branch at Y. The clock inverter drives the clocked gates on CLKB at an effort of 4.
proc ::blesize::rf_read_latch::size {entry input settings} {
    set ratio [expr {sqrt([dict get $entry nfet ion] / [dict get $entry pfet ion])}]
    set unit [expr {[::blesize::transient::gate_cap $entry nfet 1.0 0.15] + $ratio * [::blesize::transient::gate_cap $entry pfet 1.0 0.35]}]
    set load [expr {[dict get $settings pin_load_ff] * 1e-15}]
    set feedback [expr {[::blesize::transient::gate_cap $entry nfet 0.42 0.15] + [::blesize::transient::gate_cap $entry pfet 0.42 0.35]}]

    set effort [expr {pow(2 * $load / $input, 1 / 3.0)}]
    for {set pass 0} {$pass < 40} {incr pass} {
        set out [expr {$load / $effort}]
        set branch [expr {($out + $feedback) / $out}]
        set effort [expr {pow(2 * $branch * $load / $input, 1 / 3.0)}]
    }
    set out [expr {$load / $effort}]
    set forward [expr {($out + $feedback) / $effort}]
    set clocked [expr {2 * $forward / $effort}]

    set sizes [dict create]
    foreach {stage cap factor} [list out $out 1 fwd $forward 1 in $clocked 2] {
        set wn [expr {$cap / $factor / $unit}]
        set names [expr {$stage eq "in" ? {{in_nd in_nc} {in_pd in_pc}} : [list ${stage}_n ${stage}_p]}]
        foreach group $names w [list [expr {$factor * $wn}] [expr {$factor * $ratio * $wn}]] l {0.15 0.35} {
            foreach name $group {
                dict set sizes $name [dict create w [format %.2f [expr {max(0.42, $w)}]] l $l]
            }
        }
    }
    foreach name {fb_pd fb_pc} {
        dict set sizes $name {w 0.42 l 0.35}
    }
    foreach name {fb_nc fb_nd} {
        dict set sizes $name {w 0.42 l 0.15}
    }
    set clockb [expr {[::blesize::transient::gate_cap $entry pfet [dict get $sizes in_pc w] 0.35] \
        + [::blesize::transient::gate_cap $entry nfet [dict get $sizes fb_nc w] 0.15]}]
    set wn [expr {$clockb / 4 / $unit}]
    dict set sizes clk_n [dict create w [format %.2f [expr {max(0.42, $wn)}]] l 0.15]
    dict set sizes clk_p [dict create w [format %.2f [expr {max(0.42, $ratio * $wn)}]] l 0.35]

    set ordered [dict create]
    foreach name [dict keys $::blesize::rf_read_latch::connections] {
        dict set ordered $name [dict get $sizes $name]
    }
    set notes [dict create effort $effort ratio $ratio unit $unit input $input branch $branch clocked $clocked \
        forward $forward out $out feedback $feedback clockb $clockb corner [dict get $entry corner]]
    return [list $ordered $notes]
}

# Capacitance of D.
proc ::blesize::rf_read_latch::input_cap {entry sizes} {
    set total 0.0
    foreach name {in_pd in_nd} type {pfet nfet} {
        set total [expr {$total + [::blesize::transient::gate_cap $entry $type [dict get $sizes $name w] [dict get $sizes $name l]]}]
    }
    return $total
}

# REPORT

proc ::blesize::rf_read_latch::report {spec sizes notes settings} {
    variable connections
    set ff {apply {farads {format %.2f [expr {$farads * 1e15}]}}}
    set latch [dict get $notes latch]
    dict with latch {}
    set lines [list "Generated by blesize from [dict get $spec file]; rebuild with make rather than editing." "" \
        "# rf_read_latch sizes" "" \
        "The latch is transparent while CLK (RCLK_D) is high and holds while it is low. Its input clocked inverter,\
         forward inverter and output inverter are sized by logical effort at $corner, from the latch's input\
         capacitance to the [format %g [dict get $settings pin_load_ff]] fF of the output pin. The feedback clocked\
         inverter is at the least size and is the branch at Y. The pfets are sqrt(I_on,n / I_on,p) =\
         [format %.2f $ratio] times as wide as the nfets, which gives [{*}$ff $unit] fF of input per um of nfet." "" \
        "    F = G B H = 2 * [format %.3f $branch] * [format %g [dict get $settings pin_load_ff]] fF / [{*}$ff $input] fF,  f = F^(1/3) = [format %.2f $effort]" \
        "    C_out = [format %g [dict get $settings pin_load_ff]] fF / f = [{*}$ff $out] fF" \
        "    C_fwd = (C_out + C_feedback) / f = ([{*}$ff $out] + [{*}$ff $feedback]) fF / f = [{*}$ff $forward] fF" \
        "    C_in = 2 C_fwd / f = [{*}$ff $clocked] fF, in each of two series devices of twice the unit width" "" \
        "The clock inverter drives the [{*}$ff $clockb] fF of the clocked gates on CLKB at an effort of 4."]
    lappend lines {*}[::blesize::size_table $connections $sizes]
    return [join $lines \n]\n
}
