namespace eval ::blesize::rf_read_latch {}
namespace eval ::blesize::rf_read_latch::drawing {}

# SIZES
proc ::blesize::rf_read_latch::drawing::limits {} {
    return {
        clk_p {type pfet w {0.42 2.0} l {0.35 0.7}}  clk_n {type nfet w {0.42 2.0} l {0.15 0.5}}
        in_pd {type pfet w {0.42 2.0} l {0.35 0.7}}  in_pc {type pfet w {0.42 2.0} l {0.35 0.7}}
        in_nc {type nfet w {0.42 2.0} l {0.15 0.5}}  in_nd {type nfet w {0.42 2.0} l {0.15 0.5}}
        fwd_p {type pfet w {0.42 4.0} l {0.35 0.7}}  fwd_n {type nfet w {0.42 4.0} l {0.15 0.5}}
        fb_pd {type pfet w {0.42 2.0} l {0.35 0.7}}  fb_pc {type pfet w {0.42 2.0} l {0.35 0.7}}
        fb_nc {type nfet w {0.42 2.0} l {0.15 0.5}}  fb_nd {type nfet w {0.42 2.0} l {0.15 0.5}}
        out_p {type pfet w {0.42 10.0} l {0.35 0.7}} out_n {type nfet w {0.42 6.0} l {0.15 0.5}}
    }
}

proc ::blesize::rf_read_latch::drawing::check_sizes {sizes} {
    return [::blesize::periphery::check_sizes rf_read_latch [limits] $sizes]
}

# Metal1 lanes that carry VSS from the middle tap band down to the bottom rail and VDD from the
# lower n-well tap band up to the top rail, right of every row, as {x1 x2}.
proc ::blesize::rf_read_latch::drawing::lanes {} {
    return {VSS {3610 3840} VDD {3980 4210}}
}

# The two rows of a stage, elements {end} {gate first} {contact} {gate second} {gap} {gate third} {end},
# with their gates lined up. The contact after the first gate and the gap before the third leave room
# for a gate contact that keeps a li1 space off an end contact on one side and a poly space off the next
# column on the other: 625 nm with the longer gate beside it.
proc ::blesize::rf_read_latch::drawing::stage_elements {sizes elements_n elements_p} {
    foreach {index beside} {2 1 4 5} {
        set reference [expr {max([dict get $sizes [lindex $elements_n $beside 1] l], [dict get $sizes [lindex $elements_p $beside 1] l])}]
        set length [expr {max(0, 625 - $reference)}]
        foreach name {elements_n elements_p} {
            set element [lindex [set $name] $index]
            lset $name $index [expr {[lindex $element 0] eq "gap" ? [list gap $length] : [list {*}$element $length]}]
        }
    }
    return [::blesize::periphery::aligned $sizes $elements_n $sizes $elements_p]
}

# Lengthens the last element of a row's elements by extra.
proc ::blesize::rf_read_latch::drawing::stretch_end {elements extra} {
    set last [lindex $elements end]
    lset elements end [list [lindex $last 0] [lindex $last 1] [expr {[lindex $last 2] + $extra}]]
    return $elements
}

# PLAN
# Three stages from bottom to top, each a row of nfets and a row of pfets across a channel: stage A
# holds the clock inverter and the input clocked inverter, with the D bar and the CLK line in its
# channel; stage B, mirrored about an n-well tap band, the forward inverter and the feedback clocked
# inverter; stage C, above a substrate tap band, the output inverter with the Q bar. Stages A and B
# line up their X contacts at the right; CLK, CLKB and X climb from stage A to stage B in metal1 and
# Y from stage B to stage C.
proc ::blesize::rf_read_latch::drawing::plan {sizes} {
    set width 4490
    set x0 180
    set n nfet_01v8_lvt
    set p pfet_01v8_lvt
    set pitch 400
    set clear_n [::blesize::periphery::contact_clearance $n]
    set clear_p [::blesize::periphery::contact_clearance $p]
    set tap 415
    set floor [::blesize::periphery::edge_reach bottom]

    # ELEMENTS
    lassign [stage_elements $sizes \
        {{end CLKB} {gate clk_n} {contact VSS} {gate in_nd} {gap} {gate in_nc} {end X}} \
        {{end CLKB} {gate clk_p} {contact VDD} {gate in_pd} {gap} {gate in_pc} {end X}}] a_n a_p
    lassign [stage_elements $sizes \
        {{end Y} {gate fwd_n} {contact VSS} {gate fb_nd} {gap} {gate fb_nc} {end X}} \
        {{end Y} {gate fwd_p} {contact VDD} {gate fb_pd} {gap} {gate fb_pc} {end X}}] b_n b_p
    set a_length [::blesize::periphery::row_length $sizes $a_p]
    set b_length [::blesize::periphery::row_length $sizes $b_p]
    set right [expr {$x0 + max($a_length, $b_length)}]
    lassign [dict get [lanes] VSS] lane
    if {$right - 60 + 170 > $lane} {
        error "rf_read_latch: the rows end at $right nm, too near the supply lanes"
    }
    foreach name {a_n a_p} {
        set $name [stretch_end [set $name] [expr {$right - $x0 - $a_length}]]
    }
    foreach name {b_n b_p} {
        set $name [stretch_end [set $name] [expr {$right - $x0 - $b_length}]]
    }

    # STAGE A
    set n1 [::blesize::periphery::row $sizes $n $x0 $floor $a_n]
    set level1 [expr {[dict get $n1 y2] + $clear_n}]
    set d_line [expr {$level1 + 85 + $pitch}]
    set clk_line [expr {$d_line + $pitch}]
    # CLKB's via to metal1 on the top level keeps a metal1 space off the CLK line.
    set top1 [expr {$clk_line + $pitch + 20 - 85}]
    set p1 [::blesize::periphery::row $sizes $p $x0 [expr {$top1 + 170 + $clear_p}] $a_p]

    # STAGE B
    set vdd_band [expr {[dict get $p1 y2] + $tap}]
    set p2 [::blesize::periphery::row $sizes $p $x0 [expr {$vdd_band + $tap}] $b_p]
    set level_p [expr {[dict get $p2 y2] + $clear_p}]
    set level_x [expr {$level_p + $pitch}]
    set level_y [expr {$level_x + $pitch}]
    set level_n [expr {$level_y + $pitch}]
    set n2 [::blesize::periphery::row $sizes $n $x0 [expr {$level_n + 170 + $clear_n}] $b_n]

    # STAGE C
    set vss_band [expr {[dict get $n2 y2] + $tap}]
    set out_n [::blesize::periphery::finger_gates $sizes out_n]
    set out_p [::blesize::periphery::finger_gates $sizes out_p]
    set bridge_n [expr {[dict size $out_n] > 1}]
    set bridge_p [expr {[dict size $out_p] > 1}]
    set c_n [expr {$bridge_n ? {{end VSS1} {gate out_n.1} {contact Q} {gate out_n.2} {end VSS2}} : {{end VSS1} {gate out_n.1} {end Q}}}]
    set c_p [expr {$bridge_p ? {{end VDD1} {gate out_p.1} {contact Q} {gate out_p.2} {end VDD2}} : {{end VDD1} {gate out_p.1} {end Q}}}]
    # A bridge of poly joins the second finger below the nfet row, clear of the tap band.
    set y3 [expr {$vss_band + ($bridge_n ? 145 + 75 + 280 : $tap)}]
    set n3 [::blesize::periphery::row $out_n $n $x0 $y3 $c_n]
    set level3 [expr {[dict get $n3 y2] + $clear_n}]
    set p3 [::blesize::periphery::row $out_p $p $x0 [expr {$level3 + 170 + $clear_p}] $c_p]
    lassign [::blesize::periphery::contact_box $n3 Q] qn
    lassign [::blesize::periphery::contact_box $p3 Q] qp
    set shift [expr {abs($qn - $qp)}]
    if {$qn < $qp} {
        set n3 [::blesize::periphery::row $out_n $n $x0 $y3 [stretch_q $out_n $c_n $shift]]
    } elseif {$qp < $qn} {
        set p3 [::blesize::periphery::row $out_p $p $x0 [dict get $p3 y1] [stretch_q $out_p $c_p $shift]]
    }
    # The bridge over the output pfets keeps a poly space off the n-well tap band.
    set height [expr {([dict get $p3 y2] + [::blesize::periphery::edge_reach top] + ($bridge_p ? 80 : 0) + 9) / 10 * 10}]

    # GATE CONTACTS
    set stage_a [contact_places $sizes $n1 CLKB in_nd in_pd]
    set stage_b [contact_places $sizes $n2 Y fb_nd fb_pd]
    # CLK and CLKB climb to stage B a li1 space right of the Y column, a metal1 pitch apart.
    set clk [expr {$x0 + 230 + 170 + 85 + 30}]
    set clkb [expr {$clk + 370}]
    if {$clkb + 85 + 170 > [dict get $stage_a c]} {
        error "rf_read_latch: no room for CLKB to climb from stage A"
    }

    return [dict create sizes $sizes width $width height $height x0 $x0 right $right \
        rows [dict create n1 $n1 p1 $p1 n2 $n2 p2 $p2 n3 $n3 p3 $p3] bridges [list $bridge_n $bridge_p] \
        levels [dict create one $level1 D $d_line CLK $clk_line top $top1 p $level_p x $level_x y $level_y n $level_n three $level3] \
        bands [dict create VDD $vdd_band VSS $vss_band] \
        stage_a $stage_a stage_b $stage_b climb [dict create CLK $clk CLKB $clkb]]
}

# Lengthens the Q element of an output row so that its contact moves right by shift.
proc ::blesize::rf_read_latch::drawing::stretch_q {gates elements shift} {
    set lengths [::blesize::periphery::least_lengths $gates $elements]
    set index [lsearch -index 1 $elements Q]
    set element [lindex $elements $index]
    lset elements $index [list [lindex $element 0] Q [expr {[lindex $lengths $index] + $shift}]]
    return $elements
}

# The licon x of each gate contact of a stage: the first gate's keeps a li1 space off the end
# contact, the second's is flush with its gate and the third's keeps a poly space off the second's
# column.
proc ::blesize::rf_read_latch::drawing::contact_places {sizes row end second_n second_p} {
    lassign [::blesize::periphery::contact_box $row $end] - - end_right
    lassign [::blesize::periphery::gate_box $row $second_n] second
    set first [expr {$end_right + 170 + 80}]
    set third [expr {$second + max([dict get $sizes $second_n l], [dict get $sizes $second_p l]) + 210 + 50}]
    lassign [::blesize::periphery::contact_box $row X] x_left
    if {$third + 250 > $x_left - 170} {
        error "rf_read_latch: no room for a gate contact beside the X contact"
    }
    return [dict create a $first b [expr {$second + 50}] c $third]
}

proc ::blesize::rf_read_latch::drawing::row_of {plan name} {
    return [dict get $plan rows $name]
}

# The metal1 bars that the strip lands its vias on, as {x1 y1 x2 y2}.
proc ::blesize::rf_read_latch::drawing::bars {plan} {
    set half [::blesize::periphery::rail_half]
    set tracks [::blesize::rf_read_heads::tracks]
    set reach [expr {[::blesize::magic::rule via] / 2 + [::blesize::magic::rule via_enclosure_end]}]
    set y [dict get $plan levels D]
    set x [expr {[dict get $plan stage_a b] + 85}]
    set d [list [expr {min($x - 145, [dict get $tracks SENSE0] - $reach)}] [expr {$y - $half}] \
        [expr {max($x + 145, [dict get $tracks SENSE1] + $reach)}] [expr {$y + $half}]]
    lassign [::blesize::periphery::contact_box [row_of $plan n3] Q] x1 - x2
    set x [expr {($x1 + $x2) / 2}]
    set y [expr {[dict get $plan levels three] + 85}]
    set q [list [expr {min($x - 145, [dict get $tracks Q0] - $reach)}] [expr {$y - $half}] \
        [expr {max($x + 145, [dict get $tracks Q1] + $reach)}] [expr {$y + $half}]]
    return [dict create D $d Q $q]
}

# STEPS
proc ::blesize::rf_read_latch::drawing::place_devices {plan} {
    set text ""
    foreach name {n1 p1 p2 n2 n3 p3} {
        append text [::blesize::periphery::draw_row [row_of $plan $name]]
    }
    return $text
}

# A poly column shared by an nfet and a pfet of a stage, as wide as the shorter gate.
proc ::blesize::rf_read_latch::drawing::column {lower lower_gate upper upper_gate} {
    lassign [::blesize::periphery::gate_box $lower $lower_gate] x1 - x2 y1
    lassign [::blesize::periphery::gate_box $upper $upper_gate] u1 y2 u2
    return [::blesize::magic::paint poly $x1 $y1 [expr {$x1 + min($x2 - $x1, $u2 - $u1)}] $y2]
}

proc ::blesize::rf_read_latch::drawing::contact {row gate x y} {
    return [::blesize::periphery::gate_contact $row $gate $x $y]
}

# Stage A: the clock gates share a column with its contact on the CLK line and the input gates one on
# the D bar; the clocked gates have theirs under and over the channel. Stage B likewise, with the
# forward and feedback gates on their own levels. Stage C's first output gates share a column; a second
# finger is bridged on the outer side of its row.
proc ::blesize::rf_read_latch::drawing::connect_gates {plan} {
    dict with plan {}
    dict with rows {}
    set text ""

    # STAGE A
    append text [column $n1 clk_n $p1 clk_p] [column $n1 in_nd $p1 in_pd]
    append text [contact $n1 clk_n [dict get $stage_a a] [expr {[dict get $levels CLK] - 85}]]
    append text [contact $n1 in_nd [dict get $stage_a b] [expr {[dict get $levels D] - 85}]]
    append text [contact $n1 in_nc [dict get $stage_a c] [dict get $levels one]]
    append text [contact $p1 in_pc [dict get $stage_a c] [dict get $levels top]]

    # STAGE B
    append text [column $p2 fwd_p $n2 fwd_n] [column $p2 fb_pd $n2 fb_nd]
    append text [contact $p2 fwd_p [dict get $stage_b a] [dict get $levels x]]
    append text [contact $p2 fb_pd [dict get $stage_b b] [dict get $levels y]]
    append text [contact $p2 fb_pc [dict get $stage_b c] [dict get $levels p]]
    append text [contact $n2 fb_nc [dict get $stage_b c] [dict get $levels n]]

    # STAGE C
    append text [column $n3 out_n.1 $p3 out_p.1]
    append text [contact $n3 out_n.1 [expr {$x0 + 100}] [dict get $levels three]]
    lassign $bridges bridge_n bridge_p
    if {$bridge_n} {
        lassign [::blesize::periphery::gate_box $n3 out_n.1] x1 y1
        lassign [::blesize::periphery::gate_box $n3 out_n.2] - - x2
        append text [::blesize::magic::paint poly $x1 [expr {$y1 - 280}] $x2 [expr {$y1 - 130}]]
    }
    if {$bridge_p} {
        lassign [::blesize::periphery::gate_box $p3 out_p.1] x1
        lassign [::blesize::periphery::gate_box $p3 out_p.2] - - x2
        set y2 [dict get $p3 y2]
        append text [::blesize::magic::paint poly $x1 [expr {$y2 + 125}] $x2 [expr {$y2 + 275}]]
    }
    return $text
}

# A li1 column over a contact of one row to a contact of another.
proc ::blesize::rf_read_latch::drawing::join_contacts {lower upper name} {
    lassign [::blesize::periphery::contact_box $lower $name] x1 - x2 y1
    lassign [::blesize::periphery::contact_box $upper $name] u1 y2 u2
    return [::blesize::magic::paint li [expr {min($x1, $u1)}] $y1 [expr {max($x2, $u2)}] $y2]
}

proc ::blesize::rf_read_latch::drawing::centre {box} {
    return [expr {([lindex $box 0] + [lindex $box 2]) / 2}]
}

proc ::blesize::rf_read_latch::drawing::route_signals {plan} {
    dict with plan {}
    dict with rows {}
    set half [::blesize::periphery::rail_half]
    set m1 [expr {[::blesize::magic::rule mcon] / 2 + [::blesize::magic::rule m1_enclosure]}]
    set text ""

    # STAGE A
    append text [join_contacts $n1 $p1 CLKB] [join_contacts $n1 $p1 X]
    set c [dict get $stage_a c]
    set top [dict get $levels top]
    # in_nc's contact climbs to the CLK line on the right half of its pad.
    append text [::blesize::magic::paint li [expr {$c + 80}] [dict get $levels one] [expr {$c + 250}] [expr {[dict get $levels CLK] + 85}]]
    append text [::blesize::periphery::mcon [expr {$c + 165}] [dict get $levels CLK]]
    lassign [::blesize::periphery::contact_box $p1 CLKB] x1
    append text [::blesize::magic::paint li $x1 $top [expr {$c + 250}] [expr {$top + 170}]]
    append text [::blesize::periphery::mcon [expr {[dict get $stage_a a] + 85}] [dict get $levels CLK]]
    append text [::blesize::periphery::mcon [expr {[dict get $stage_a b] + 85}] [dict get $levels D]]
    append text [::blesize::magic::paint m1 0 [expr {[dict get $levels CLK] - $half}] $width [expr {[dict get $levels CLK] + $half}]]
    append text [::blesize::magic::paint m1 {*}[dict get [bars $plan] D]]

    # STAGE B
    append text [join_contacts $p2 $n2 Y] [join_contacts $p2 $n2 X]
    set a [dict get $stage_b a]
    set c [dict get $stage_b c]
    lassign [::blesize::periphery::contact_box $p2 X] - - x2
    append text [::blesize::magic::paint li [expr {$a - 80}] [dict get $levels x] $x2 [expr {[dict get $levels x] + 170}]]
    lassign [::blesize::periphery::contact_box $p2 Y] x1
    append text [::blesize::magic::paint li $x1 [dict get $levels y] [expr {[dict get $stage_b b] + 250}] [expr {[dict get $levels y] + 170}]]

    # CLIMBS FROM STAGE A TO STAGE B
    dict with climb {}
    append text [::blesize::magic::paint li [expr {$CLK - 85}] [dict get $levels p] [expr {$c + 250}] [expr {[dict get $levels p] + 170}]]
    append text [::blesize::periphery::mcon $CLK [expr {[dict get $levels p] + 85}]]
    append text [::blesize::magic::paint m1 [expr {$CLK - 115}] [dict get $levels CLK] [expr {$CLK + 115}] [expr {[dict get $levels p] + 85 + $m1 + 30}]]
    append text [::blesize::magic::paint li [expr {$CLKB - 85}] [dict get $levels n] [expr {$c + 250}] [expr {[dict get $levels n] + 170}]]
    append text [::blesize::periphery::mcon $CLKB [expr {$top + 85}]]
    append text [::blesize::periphery::mcon $CLKB [expr {[dict get $levels n] + 85}]]
    append text [::blesize::magic::paint m1 [expr {$CLKB - 115}] [expr {$top + 85 - $m1 - 30}] [expr {$CLKB + 115}] [expr {[dict get $levels n] + 85 + $m1 + 30}]]
    lassign [::blesize::periphery::contact_box $p1 X] x1 y1 x2 y2
    lassign [::blesize::periphery::contact_box $p2 X] - u1 - u2
    set x [expr {($x1 + $x2) / 2}]
    append text [::blesize::periphery::mcon $x [expr {$y2 - 85}]]
    append text [::blesize::periphery::mcon $x [expr {$u1 + 85}]]
    append text [::blesize::magic::paint m1 [expr {$x - 115}] [expr {$y2 - 85 - $m1 - 30}] [expr {$x + 115}] [expr {$u1 + 85 + $m1 + 30}]]

    # STAGE C
    append text [join_contacts $n3 $p3 Q]
    set three [dict get $levels three]
    lassign [::blesize::periphery::contact_box $n2 Y] x1 - x2 y2
    set x [expr {($x1 + $x2) / 2}]
    append text [::blesize::periphery::mcon $x [expr {$y2 - 85}]]
    append text [::blesize::periphery::mcon $x [expr {$three + 85}]]
    append text [::blesize::magic::paint m1 [expr {$x - 115}] [expr {$y2 - 85 - $m1 - 30}] [expr {$x + 115}] [expr {$three + 85 + $m1 + 30}]]
    append text [::blesize::periphery::mcon [centre [::blesize::periphery::contact_box $n3 Q]] [expr {$three + 85}]]
    append text [::blesize::magic::paint m1 {*}[dict get [bars $plan] Q]]
    return $text
}

# Rails and tap bands on the edges, tap bands between the stages, li1 from every supply contact to its
# band and the metal1 lanes between the bands. The VSS lane passes under the CLK line and the D bar in
# li1.
proc ::blesize::rf_read_latch::drawing::route_supplies {plan} {
    dict with plan {}
    dict with rows {}
    set text [::blesize::periphery::supply_edge bottom $width $height]
    append text [::blesize::periphery::supply_edge top $width $height]
    set vdd [dict get $bands VDD]
    set vss [dict get $bands VSS]

    # MIDDLE TAP BANDS
    append text [::blesize::magic::paint nsd 180 [expr {$vdd - 145}] [expr {$width - 180}] [expr {$vdd + 145}]]
    append text [::blesize::magic::paint nsc 300 [expr {$vdd - 85}] [expr {$width - 300}] [expr {$vdd + 85}]]
    append text [::blesize::magic::paint li 0 [expr {$vdd - 85}] $width [expr {$vdd + 85}]]
    append text [::blesize::magic::paint psd 0 [expr {$vss - 145}] $width [expr {$vss + 145}]]
    append text [::blesize::magic::paint psc 200 [expr {$vss - 85}] [expr {$width - 200}] [expr {$vss + 85}]]
    append text [::blesize::magic::paint li 0 [expr {$vss - 85}] $width [expr {$vss + 85}]]

    # SUPPLY CONTACTS
    foreach {name contact to} [list n1 VSS 0 p1 VDD $vdd p2 VDD $vdd n2 VSS $vss n3 VSS1 $vss p3 VDD1 $height] {
        lassign [::blesize::periphery::contact_box [set $name] $contact] x1 y1 x2 y2
        append text [::blesize::magic::paint li $x1 [expr {min($y1, $to)}] $x2 [expr {max($y2, $to)}]]
    }
    foreach {name contact to} [list n3 VSS2 $vss p3 VDD2 $height] {
        if {[dict exists [set $name] contacts $contact]} {
            lassign [::blesize::periphery::contact_box [set $name] $contact] x1 y1 x2 y2
            append text [::blesize::magic::paint li $x1 [expr {min($y1, $to)}] $x2 [expr {max($y2, $to)}]]
        }
    }

    # LANES
    lassign [dict get [lanes] VSS] x1 x2
    set x [expr {($x1 + $x2) / 2}]
    set low [expr {[dict get $levels D] - 130 - 140}]
    set high [expr {[dict get $levels CLK] + 130 + 140}]
    append text [::blesize::magic::paint m1 $x1 0 $x2 $low]
    append text [::blesize::magic::paint m1 $x1 $high $x2 $vss]
    # mcons sit 60 nm inside the ends of the lanes, which are only 30 nm wider than them on each side.
    append text [::blesize::periphery::mcon $x [expr {$low - 145}]]
    append text [::blesize::periphery::mcon $x [expr {$high + 145}]]
    append text [::blesize::magic::paint li [expr {$x - 85}] [expr {$low - 230}] [expr {$x + 85}] [expr {$high + 230}]]
    append text [::blesize::magic::paint m1 $x1 $vss $x2 [expr {$vss + 145}]]
    append text [::blesize::periphery::mcon $x $vss]
    lassign [dict get [lanes] VDD] x1 x2
    append text [::blesize::magic::paint m1 $x1 [expr {$vdd - 145}] $x2 $height]
    append text [::blesize::periphery::mcon [expr {($x1 + $x2) / 2}] $vdd]
    return $text
}

# One n-well round the pfets of stages A and B and their tap band, another from stage C's pfets to
# the top edge; LVTN round each stage.
proc ::blesize::rf_read_latch::drawing::mark_wells {plan} {
    dict with plan {}
    dict with rows {}
    set text [::blesize::magic::paint nwell 0 [expr {[dict get $p1 y1] - 180}] $width [expr {[dict get $p2 y2] + 180}]]
    append text [::blesize::magic::paint nwell 0 [expr {[dict get $p3 y1] - 180}] $width $height]
    append text [::blesize::periphery::implants $width [list $n1 $p1 $p2 $n2 $n3 $p3]]
    append text [::blesize::periphery::lvtn $width $n1 $p1 $p2 $n2 $n3 $p3]
    return $text
}

proc ::blesize::rf_read_latch::drawing::pins {plan} {
    dict with plan {}
    set bars [bars $plan]
    set pins [dict create]
    set y [dict get $levels CLK]
    dict set pins CLK [list m1 40 [expr {$y - 70}] 180 [expr {$y + 70}]]
    foreach port {D Q} {
        lassign [dict get $bars $port] x1 y1 - y2
        dict set pins $port [list m1 [expr {$x1 + 40}] [expr {$y1 + 60}] [expr {$x1 + 180}] [expr {$y2 - 60}]]
    }
    dict set pins VDD [list m1 40 [expr {$height - 100}] 180 [expr {$height - 20}]]
    dict set pins VSS {m1 40 20 180 100}
    return $pins
}

proc ::blesize::rf_read_latch::drawing::label_ports {plan} {
    return [::blesize::periphery::label_ports $::blesize::rf_read_latch::ports [pins $plan]]
}

# SCRIPT
proc ::blesize::rf_read_latch::layout {sizes {folder .}} {
    set plan [drawing::plan [drawing::check_sizes $sizes]]
    set steps {}
    foreach step {place_devices connect_gates route_signals route_supplies mark_wells label_ports} {
        lappend steps [string map {_ " "} $step] [drawing::$step $plan]
    }
    return [::blesize::periphery::script rf_read_latch "the sizing of the read latch" \
        [dict get $plan width] [dict get $plan height] $steps $folder]
}
