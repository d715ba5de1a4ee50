namespace eval ::blesize::rf_read_sense {}
namespace eval ::blesize::rf_read_sense::drawing {}

# SIZES
proc ::blesize::rf_read_sense::drawing::limits {} {
    return {
        pre_p   {type pfet w {0.42 4.0} l {0.35 0.35}}
        keep_p  {type pfet w {0.42 2.0} l {0.35 2.0}}
        sense_p {type pfet w {0.42 4.0} l {0.35 0.35}}
        sense_n {type nfet w {0.42 2.0} l {0.15 1.0}}
    }
}

proc ::blesize::rf_read_sense::drawing::check_sizes {sizes} {
    return [::blesize::periphery::check_sizes rf_read_sense [limits] $sizes]
}

# PLAN
# Bottom to top: VSS rail and substrate tap, the nfet row, a channel with the RBL bar, the PCHB line
# and the SENSE bar in metal1, the pfet row and the n-well tap under the VDD rail. SENSE runs up the
# left edge in li1 between the two rows; the sense gates share one poly column.
proc ::blesize::rf_read_sense::drawing::plan {sizes} {
    set width 4490
    # The pfet row keeps the n-well's enclosure inside the cell.
    set x0 180
    set n nfet_01v8_lvt
    set p pfet_01v8_lvt
    set pitch 400
    set floor [::blesize::periphery::edge_reach bottom]

    # ROWS
    set nrow [::blesize::periphery::row $sizes $n $x0 $floor {{end SENSE} {gate sense_n} {end VSS}}]
    set ntop [dict get $nrow y2]
    set rbl [expr {$ntop + [::blesize::periphery::contact_clearance $n] + 85}]
    set pchb [expr {$rbl + $pitch}]
    set sense [expr {$pchb + $pitch}]
    set bottom [expr {$sense + 85 + [::blesize::periphery::contact_clearance $p]}]
    set prow [::blesize::periphery::row $sizes $p $x0 $bottom \
        {{end SENSE} {gate sense_p} {contact VDD1} {gate pre_p} {contact RBL} {gate keep_p} {end VDD2}}]
    if {[dict get $prow x2] > $width - $x0} {
        error "rf_read_sense: the pfet row ends at [dict get $prow x2] nm, past the cell"
    }
    set height [expr {([dict get $prow y2] + [::blesize::periphery::edge_reach top] + 9) / 10 * 10}]

    # GATE CONTACTS
    lassign [::blesize::periphery::gate_box $nrow sense_n] column
    set column_right [expr {$column + min([dict get $sizes sense_n l], [dict get $sizes sense_p l])}]
    lassign [::blesize::periphery::contact_box $nrow SENSE] - - sense_right
    lassign [::blesize::periphery::contact_box $prow RBL] rbl_left - rbl_right
    # The pads stay a li1 space off SENSE and RBL and a poly space off the sense column.
    set sense_x [expr {$sense_right + 170 + 80}]
    lassign [::blesize::periphery::gate_box $prow sense_p] - - sense_p_right
    set pre_x [expr {$sense_p_right + 210 + 50}]
    if {$pre_x + 250 > $rbl_left - 170} {
        error "rf_read_sense: no room for the precharge gate contact"
    }
    set keep_x [expr {$rbl_right + 170 + 80}]

    return [dict create sizes $sizes width $width height $height nrow $nrow prow $prow \
        column $column column_right $column_right lines [dict create RBL $rbl PCHB $pchb SENSE $sense] \
        contacts [dict create sense $sense_x pre $pre_x keep $keep_x]]
}

# The metal1 bars that the strip lands its vias on, as {x1 y1 x2 y2}.
proc ::blesize::rf_read_sense::drawing::bars {plan} {
    set lines [dict get $plan lines]
    set half [::blesize::periphery::rail_half]
    set tracks [::blesize::rf_read_heads::tracks]
    lassign [::blesize::periphery::contact_box [dict get $plan prow] RBL] rbl_left - rbl_right
    set sense_x [dict get $plan contacts sense]
    set keep_x [dict get $plan contacts keep]
    set y [dict get $lines RBL]
    set reach [expr {[::blesize::magic::rule via] / 2 + [::blesize::magic::rule via_enclosure_end]}]
    set rbl [list [expr {min([dict get $tracks RBL0] - $reach, $sense_x + 85 - 145)}] [expr {$y - $half}] \
        [expr {max([dict get $tracks RBL1] + $reach, ($rbl_left + $rbl_right) / 2 + 145)}] [expr {$y + $half}]]
    set y [dict get $lines SENSE]
    set sense [list 0 [expr {$y - $half}] \
        [expr {max([dict get $tracks SENSE1] + $reach, $keep_x + 85 + 145)}] [expr {$y + $half}]]
    return [dict create RBL $rbl SENSE $sense]
}

# STEPS
proc ::blesize::rf_read_sense::drawing::place_devices {plan} {
    return "[::blesize::periphery::draw_row [dict get $plan nrow]][::blesize::periphery::draw_row [dict get $plan prow]]"
}

# The sense gates share a poly column with its contact on the RBL bar; the precharge and keeper gates
# have theirs under the pfet row, on the PCHB line and the SENSE bar.
proc ::blesize::rf_read_sense::drawing::connect_gates {plan} {
    dict with plan {}
    set level [expr {[dict get $lines RBL] - 85}]
    set top [expr {[dict get $lines SENSE] - 85}]
    lassign [::blesize::periphery::gate_box $nrow sense_n] - - - ntop
    lassign [::blesize::periphery::gate_box $prow sense_p] - pbottom
    set text [::blesize::magic::paint poly $column $ntop $column_right $pbottom]
    append text [::blesize::periphery::gate_contact $nrow sense_n [dict get $contacts sense] $level]
    append text [::blesize::periphery::gate_contact $prow pre_p [dict get $contacts pre] $top]
    append text [::blesize::periphery::gate_contact $prow keep_p [dict get $contacts keep] $top]
    return $text
}

# li1 from the contacts and gate contacts to the metal1 lines, with their mcons.
proc ::blesize::rf_read_sense::drawing::route_signals {plan} {
    dict with plan {}
    dict with lines {}
    set top [expr {$SENSE - 85}]

    # SENSE
    lassign [::blesize::periphery::contact_box $nrow SENSE] x1 - x2 y1
    lassign [::blesize::periphery::contact_box $prow SENSE] - y2
    set text [::blesize::magic::paint li $x1 $y1 $x2 $y2]
    append text [::blesize::periphery::mcon [expr {($x1 + $x2) / 2}] $SENSE]
    append text [::blesize::periphery::mcon [expr {[dict get $contacts keep] + 85}] $SENSE]

    # RBL
    lassign [::blesize::periphery::contact_box $prow RBL] x1 y2 x2
    append text [::blesize::magic::paint li $x1 [expr {$RBL - 85}] $x2 $y2]
    append text [::blesize::periphery::mcon [expr {($x1 + $x2) / 2}] $RBL]
    append text [::blesize::periphery::mcon [expr {[dict get $contacts sense] + 85}] $RBL]

    # PCHB
    set x [dict get $contacts pre]
    append text [::blesize::magic::paint li $x [expr {$PCHB - 85}] [expr {$x + 170}] $top]
    append text [::blesize::periphery::mcon [expr {$x + 85}] $PCHB]

    # LINES
    set half [::blesize::periphery::rail_half]
    append text [::blesize::magic::paint m1 0 [expr {$PCHB - $half}] $width [expr {$PCHB + $half}]]
    dict for {name box} [bars $plan] {
        append text [::blesize::magic::paint m1 {*}$box]
    }
    return $text
}

# Rails on the bottom and top edges over their tap bands, with li1 from the supply contacts.
proc ::blesize::rf_read_sense::drawing::route_supplies {plan} {
    dict with plan {}
    set text [::blesize::periphery::supply_edge bottom $width $height]
    append text [::blesize::periphery::supply_edge top $width $height]
    lassign [::blesize::periphery::contact_box $nrow VSS] x1 y1 x2
    append text [::blesize::magic::paint li $x1 0 $x2 $y1]
    foreach contact {VDD1 VDD2} {
        lassign [::blesize::periphery::contact_box $prow $contact] x1 - x2 y2
        append text [::blesize::magic::paint li $x1 $y2 $x2 [expr {$height - 300}]]
    }
    return $text
}

proc ::blesize::rf_read_sense::drawing::mark_wells {plan} {
    dict with plan {}
    set text [::blesize::magic::paint nwell 0 [expr {[dict get $prow y1] - 180}] $width $height]
    append text [::blesize::periphery::implants $width [list $nrow $prow]]
    append text [::blesize::periphery::lvtn $width $nrow $prow]
    return $text
}

# The label box of each port on its metal, near the cell's left edge.
proc ::blesize::rf_read_sense::drawing::pins {plan} {
    dict with plan {}
    set bars [bars $plan]
    set pins [dict create]
    dict set pins PCHB [list m1 40 [expr {[dict get $lines PCHB] - 70}] 180 [expr {[dict get $lines PCHB] + 70}]]
    lassign [dict get $bars RBL] x1 y1 - y2
    dict set pins RBL [list m1 [expr {$x1 + 40}] [expr {$y1 + 60}] [expr {$x1 + 180}] [expr {$y2 - 60}]]
    lassign [dict get $bars SENSE] x1 y1 - y2
    dict set pins SENSE [list m1 [expr {$x1 + 40}] [expr {$y1 + 60}] [expr {$x1 + 180}] [expr {$y2 - 60}]]
    dict set pins VDD [list m1 40 [expr {$height - 100}] 180 [expr {$height - 20}]]
    dict set pins VSS {m1 40 20 180 100}
    return $pins
}

proc ::blesize::rf_read_sense::drawing::label_ports {plan} {
    return [::blesize::periphery::label_ports $::blesize::rf_read_sense::ports [pins $plan]]
}

# SCRIPT
proc ::blesize::rf_read_sense::layout {sizes {folder .}} {
    set plan [drawing::plan [drawing::check_sizes $sizes]]
    set steps {}
    foreach step {place_devices connect_gates route_signals route_supplies mark_wells label_ports} {
        lappend steps [string map {_ " "} $step] [drawing::$step $plan]
    }
    return [::blesize::periphery::script rf_read_sense "the sizing of the bitline head" \
        [dict get $plan width] [dict get $plan height] $steps $folder]
}
