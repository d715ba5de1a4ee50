namespace eval ::blesize::rf_read_wordline {}
namespace eval ::blesize::rf_read_wordline::drawing {}

# SIZES
proc ::blesize::rf_read_wordline::drawing::limits {} {
    return {
        top_n  {type nfet w {0.42 3.0} l {0.15 0.15}}  mid_n  {type nfet w {0.42 3.0} l {0.15 0.15}}
        foot_n {type nfet w {0.42 3.0} l {0.15 0.15}}  drv_n  {type nfet w {0.42 3.0} l {0.15 0.15}}
        drv_p  {type pfet w {0.42 6.0} l {0.35 0.35}}  pre_p  {type pfet w {0.42 1.5} l {0.35 0.35}}
        keep_p {type pfet w {0.42 1.0} l {0.35 4.0}}
    }
}

proc ::blesize::rf_read_wordline::drawing::check_sizes {sizes} {
    return [::blesize::periphery::check_sizes rf_read_wordline [limits] $sizes]
}

# The row the cell is drawn to, a dict of height and the read wordline tracks RWL0 and RWL1 in nm, as the
# bitcell's tile plan gives them. RWL1 keeps a metal1 space off the VSS rail and off the RWL0 line, and the
# nfets start a diffusion space above the tap.
proc ::blesize::rf_read_wordline::drawing::check_tile {tile} {
    if {[catch {dict size $tile}] || ![dict exists $tile height] || ![dict exists $tile RWL0] || ![dict exists $tile RWL1]} {
        error "rf_read_wordline: tile '$tile' is not a dict of height, RWL0 and RWL1"
    }
    dict for {key value} $tile {
        if {![string is integer -strict $value] || $value % 5 != 0} {
            error "rf_read_wordline: tile $key '$value' is not a whole number of nm on the 5 nm grid"
        }
    }
    dict with tile {}
    if {$height % 10 != 0} {
        error "rf_read_wordline: a tile of $height nm is off the 10 nm grid"
    }
    set clear [expr {115 + 140}]
    if {$RWL1 - $clear < [::blesize::periphery::rail_half] || $RWL0 - 115 < $RWL1 + $clear
            || $RWL0 - 145 < 145 + [::blesize::magic::rule diff_space]} {
        error "rf_read_wordline: tracks RWL0 $RWL0 and RWL1 $RWL1 leave no room for the VSS tap and the free RWL1 track"
    }
    return $tile
}

# TURNED ROWS
# The nfets are drawn as a row along y and turned on their side, x and y exchanged, so that their widths
# run across the cell and their gates lie along the wordline tracks, under the input bars.
proc ::blesize::rf_read_wordline::drawing::turned {text} {
    regsub -all -line {^box values (\S+) (\S+) (\S+) (\S+)$} $text {box values \2 \1 \4 \3} text
    return $text
}

proc ::blesize::rf_read_wordline::drawing::turn {box} {
    lassign $box u1 v1 u2 v2
    return [list $v1 $u1 $v2 $u2]
}

proc ::blesize::rf_read_wordline::drawing::column_gate {plan gate} {
    return [turn [::blesize::periphery::gate_box [dict get $plan column] $gate]]
}

proc ::blesize::rf_read_wordline::drawing::column_contact {plan contact} {
    return [turn [::blesize::periphery::contact_box [dict get $plan column] $contact]]
}

proc ::blesize::rf_read_wordline::drawing::middle {low high} {
    return [expr {($low + $high) / 2}]
}

# The precharge and keeper pfets share N; the output fingers after them alternate RWL and VDD.
proc ::blesize::rf_read_wordline::drawing::pfet_elements {count} {
    set elements {{end VDD1} {gate pre_p} {contact N 400} {gate keep_p} {contact VDD2 325} {gate drv_p.1}}
    for {set finger 2} {$finger <= $count} {incr finger} {
        set net [expr {$finger % 2 ? "VDD" : "RWL"}]
        lappend elements [list contact $net$finger] [list gate drv_p.$finger]
    }
    lappend elements [list end [expr {$count % 2 ? "RWL" : "VDD"}]E]
    return $elements
}

# PLAN
# Bottom to top: the VSS rail over a substrate tap centred on the edge, the RWL1 track kept free, the nfet
# column from the RWL line up (drv_n, foot_n, mid_n and top_n, gates across the cell), a channel with the
# N level and the pfet gate contacts, the pfet row and the n-well tap under the VDD rail. Left of the
# column N climbs from drv_n's gate to the channel and WCLK from foot_n's gate to the precharge gate,
# each on a lane of li1; VSS comes down on the right. The WCLK, PB and PA bars lie over foot_n's, mid_n's
# and top_n's gate contacts; RWL climbs in metal1 on the right from the RWL line to the pfet outputs.
proc ::blesize::rf_read_wordline::drawing::plan {sizes tile} {
    set tile [check_tile $tile]
    set height [dict get $tile height]
    set n nfet_01v8_lvt
    set p pfet_01v8_lvt
    set lanes {WCLK 300 N 640}
    set v0 1000
    set x0 180

    # NFET COLUMN
    set u0 [expr {[dict get $tile RWL0] - 145}]
    set column [::blesize::periphery::row $sizes $n $u0 $v0 \
        {{end RWL} {gate drv_n} {contact VSS 360} {gate foot_n} {gap 350} {gate mid_n} {gap 350} {gate top_n} {end N}}]
    set widest 0
    foreach device {drv_n foot_n mid_n top_n} {
        set widest [expr {max($widest, [dict get $sizes $device w])}]
    }
    # Gate contacts right of the column keep the licon space off its widest diffusion.
    set right [expr {$v0 + $widest + [::blesize::periphery::contact_clearance $n]}]
    set ntop [dict get $column x2]

    # CHANNEL
    lassign [::blesize::periphery::gate_box $column top_n] - - top_end
    lassign [::blesize::periphery::contact_box $column N] - - n_top
    set n_level [expr {max($n_top + 170, $top_end + 60 + 210 + 80, $ntop + [::blesize::periphery::contact_clearance $n])}]
    set gate_level [expr {$n_level + 170 + 170}]
    set pbottom [expr {$gate_level + 170 + [::blesize::periphery::contact_clearance $p]}]

    # PFET ROW
    set room [expr {$height - [::blesize::periphery::edge_reach top] - $pbottom}]
    foreach device {pre_p keep_p} {
        if {[dict get $sizes $device w] > $room} {
            error "rf_read_wordline: a tile of $height nm leaves $room nm for the pfets, too little for $device"
        }
    }
    set w [dict get $sizes drv_p w]
    set count [expr {max(($w + $room - 1) / $room, ($w + [::blesize::periphery::finger_limit] - 1) / [::blesize::periphery::finger_limit])}]
    set gates [dict merge [dict filter $sizes key pre_p keep_p] [::blesize::periphery::finger_gates $sizes drv_p $count]]
    set prow [::blesize::periphery::row $gates $p $x0 $pbottom [pfet_elements $count]]

    # PFET GATE CONTACTS
    lassign [::blesize::periphery::gate_box $prow pre_p] pre_left - pre_right
    lassign [::blesize::periphery::contact_box $prow N] n_left
    lassign [::blesize::periphery::gate_box $prow keep_p] keep_left - keep_right
    set pre_x [expr {($pre_left + $pre_right - 170) / 2 / 5 * 5}]
    set keep_x [expr {max($n_left + 170 + 170 + 80, ($keep_left + $keep_right - 170) / 2 / 5 * 5)}]
    if {$pre_x + 250 + 170 > $n_left} {
        error "rf_read_wordline: no room for N to pass the precharge gate contact"
    }
    lassign [::blesize::periphery::gate_box $prow drv_p.1] drive_left - drive_right
    set drive_x [expr {($drive_left + $drive_right - 170) / 2 / 5 * 5}]
    if {min($drive_x - 50, $drive_left) - max($keep_x + 220, $keep_right) < 210} {
        error "rf_read_wordline: no room between the keeper's gate contact and the output gates"
    }

    # WIDTH
    set plan [dict create sizes $sizes tile $tile height $height lanes $lanes v0 $v0 right $right \
        column $column ntop $ntop prow $prow count $count \
        levels [dict create RWL0 [dict get $tile RWL0] RWL1 [dict get $tile RWL1] N $n_level gates $gate_level] \
        contacts [dict create pre $pre_x keep $keep_x drive $drive_x]]
    set reach 0
    foreach {name box} [bars $plan] {
        set reach [expr {max($reach, [lindex $box 2])}]
    }
    set riser [expr {($reach + 140 + 9) / 10 * 10}]
    # RWL stops short of the right edge, where the strip brings the next port's RWL down to its track.
    set width [expr {(max($riser + 260 + 400, [dict get $prow x2] + $x0) + 9) / 10 * 10}]
    dict set plan riser $riser
    dict set plan width $width
    return $plan
}

# The metal1 bars of the inputs, as {x1 y1 x2 y2}: each runs under the strip's lines of its input and
# over its gate contact.
proc ::blesize::rf_read_wordline::drawing::bars {plan} {
    set half [::blesize::periphery::rail_half]
    set tracks [::blesize::rf_read_rows::tracks]
    set reach [expr {[::blesize::magic::rule via] / 2 + [::blesize::magic::rule via_enclosure_end]}]
    set end [::blesize::magic::rule m1_enclosure_end]
    set bars [dict create]
    foreach {input gate x} [list WCLK foot_n [dict get $plan lanes WCLK] PB mid_n [dict get $plan right] PA top_n [dict get $plan right]] {
        lassign [column_gate $plan $gate] - y1 - y2
        set y [middle $y1 $y2]
        set lines [lmap {name line} $tracks {expr {[string match $input* $name] ? $line : [continue]}}]
        set x1 [expr {min($x - $end, [tcl::mathfunc::min {*}$lines] - $reach)}]
        set x2 [expr {max($x + 170 + $end, [tcl::mathfunc::max {*}$lines] + $reach)}]
        dict set bars $input [list $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]]
    }
    return $bars
}

# STEPS
proc ::blesize::rf_read_wordline::drawing::place_devices {plan} {
    return "[turned [::blesize::periphery::draw_row [dict get $plan column]]][::blesize::periphery::draw_row [dict get $plan prow]]"
}

# The output fingers are bridged under the pfet row, with one gate contact on the N level.
proc ::blesize::rf_read_wordline::drawing::connect_gates {plan} {
    dict with plan {}
    set text ""

    # NFET COLUMN
    set places [list drv_n [dict get $lanes N] foot_n [dict get $lanes WCLK] mid_n $right top_n $right]
    set column_text ""
    foreach {gate v} $places {
        lassign [::blesize::periphery::gate_box $column $gate] u1
        append column_text [::blesize::periphery::gate_contact $column $gate [expr {$u1 - 10}] $v]
    }
    append text [turned $column_text]

    # PFET ROW
    append text [::blesize::periphery::gate_contact $prow pre_p [dict get $contacts pre] [dict get $levels gates]]
    append text [::blesize::periphery::gate_contact $prow keep_p [dict get $contacts keep] [dict get $levels gates]]
    append text [::blesize::periphery::gate_contact $prow drv_p.1 [dict get $contacts drive] [dict get $levels N]]
    if {$count > 1} {
        lassign [::blesize::periphery::gate_box $prow drv_p.1] x1 y1
        lassign [::blesize::periphery::gate_box $prow drv_p.$count] - - x2
        append text [::blesize::magic::paint poly $x1 [expr {$y1 - 280}] $x2 [expr {$y1 - 130}]]
    }
    return $text
}

proc ::blesize::rf_read_wordline::drawing::route_signals {plan} {
    dict with plan {}
    set n_level [dict get $levels N]
    set gate_level [dict get $levels gates]
    set pbottom [dict get $prow y1]
    set text ""

    # RWL
    set rwl [dict get $levels RWL0]
    set top [expr {$gate_level + 85 + 130}]
    append text [::blesize::magic::paint m1 0 [expr {$rwl - 115}] [expr {$riser + 260}] [expr {$rwl + 115}]]
    append text [::blesize::periphery::mcon [expr {$v0 + 145}] $rwl]
    append text [::blesize::magic::paint m1 $riser [expr {$rwl - 115}] [expr {$riser + 260}] $top]
    set keep [dict get $contacts keep]
    set reach [expr {$riser + 260}]
    append text [::blesize::periphery::mcon [expr {$keep + 85}] [expr {$gate_level + 85}]]
    dict for {name box} [dict get $prow contacts] {
        if {[string match RWL* $name]} {
            lassign $box x1
            append text [::blesize::magic::paint li $x1 $gate_level [expr {$x1 + 170}] [expr {$pbottom + 60}]]
            append text [::blesize::periphery::mcon [expr {$x1 + 85}] [expr {$gate_level + 85}]]
            set reach [expr {max($reach, $x1 + 170 + 60)}]
        }
    }
    append text [::blesize::magic::paint m1 [expr {$keep - 60}] [expr {$gate_level + 85 - 130}] $reach $top]

    # N
    set lane [dict get $lanes N]
    lassign [column_gate $plan drv_n] - y1
    lassign [column_contact $plan N] - n1 - n2
    append text [::blesize::magic::paint li $lane [expr {$y1 - 90}] [expr {$lane + 170}] [expr {$n_level + 170}]]
    append text [::blesize::magic::paint li $lane $n1 $v0 $n2]
    set drive [dict get $contacts drive]
    append text [::blesize::magic::paint li $lane $n_level [expr {$drive + 250}] [expr {$n_level + 170}]]
    lassign [::blesize::periphery::contact_box $prow N] x1
    append text [::blesize::magic::paint li $x1 $n_level [expr {$x1 + 170}] [expr {$pbottom + 60}]]

    # WCLK
    set lane [dict get $lanes WCLK]
    lassign [column_gate $plan foot_n] - y1
    append text [::blesize::magic::paint li $lane [expr {$y1 - 90}] [expr {$lane + 170}] [expr {$gate_level + 170}]]
    append text [::blesize::magic::paint li $lane $gate_level [expr {[dict get $contacts pre] + 250}] [expr {$gate_level + 170}]]

    # BARS
    set bars [bars $plan]
    foreach {input gate x} [list WCLK foot_n [dict get $lanes WCLK] PB mid_n $right PA top_n $right] {
        lassign [column_gate $plan $gate] - y1 - y2
        append text [::blesize::periphery::mcon [expr {$x + 85}] [middle $y1 $y2]]
        append text [::blesize::magic::paint m1 {*}[dict get $bars $input]]
    }
    return $text
}

proc ::blesize::rf_read_wordline::drawing::route_supplies {plan} {
    dict with plan {}
    set rail [::blesize::periphery::rail_half]

    # VSS
    # The tap and the rail's mcons are centred on the edge, where the mirrored row puts its own.
    set text [::blesize::magic::paint m1 0 [expr {-$rail}] $width $rail]
    append text [::blesize::magic::paint psd 0 -145 $width 145]
    append text [::blesize::magic::paint psc 200 -85 [expr {$width - 200}] 85]
    append text [::blesize::magic::paint li 0 -85 $width 85]
    append text [::blesize::magic::paint mcon 200 -85 [expr {$width - 200}] 85]
    lassign [column_contact $plan VSS] - y1 - y2
    append text [::blesize::magic::paint li $v0 $y1 [expr {$right + 170}] $y2]
    append text [::blesize::magic::paint li $right 0 [expr {$right + 170}] $y2]

    # VDD
    append text [::blesize::periphery::supply_edge top $width $height]
    dict for {name box} [dict get $prow contacts] {
        if {[string match VDD* $name]} {
            lassign $box x1 - x2 y2
            append text [::blesize::magic::paint li $x1 $y2 $x2 [expr {$height - 300}]]
        }
    }
    return $text
}

# The LVTN bands round the nfet column and the pfet row, as {y1 y2}. rf_array's LVTN ends at least 240 nm
# inside its right edge, so the bands start 140 nm inside the cell's left edge, a LVTN space off it; the
# strip joins them across the boundary between the ports.
proc ::blesize::rf_read_wordline::drawing::lvtn_bands {plan} {
    set prow [dict get $plan prow]
    return [list [list [expr {[dict get $plan column x1] - 180}] [expr {[dict get $plan ntop] + 180}]] \
        [list [expr {[dict get $prow y1] - 180}] [expr {[dict get $prow y2] + 180}]]]
}

proc ::blesize::rf_read_wordline::drawing::lvtn_inset {} {
    return 140
}

proc ::blesize::rf_read_wordline::drawing::mark_wells {plan} {
    dict with plan {}
    set bottom [dict get $column x1]
    set pbottom [dict get $prow y1]
    set ptop [dict get $prow y2]
    set grow [::blesize::magic::rule implant_enclosure]
    set text [::blesize::magic::paint nwell 0 [expr {$pbottom - 180}] $width $height]
    append text [::blesize::periphery::mask_hint NSDM 0 [expr {$bottom - $grow}] $width [expr {$ntop + $grow}]]
    append text [::blesize::periphery::mask_hint PSDM 0 [expr {$pbottom - $grow}] $width [expr {$ptop + $grow}]]
    append text [::blesize::periphery::mask_hints LVTN [lmap band [lvtn_bands $plan] {list [lvtn_inset] [lindex $band 0] $width [lindex $band 1]}]]
    return $text
}

proc ::blesize::rf_read_wordline::drawing::pins {plan} {
    set pins [dict create]
    dict for {input box} [bars $plan] {
        lassign $box x1 y1 - y2
        dict set pins $input [list m1 [expr {$x1 + 40}] [expr {$y1 + 60}] [expr {$x1 + 180}] [expr {$y2 - 60}]]
    }
    set rwl [dict get $plan levels RWL0]
    dict set pins RWL [list m1 40 [expr {$rwl - 70}] 180 [expr {$rwl + 70}]]
    set height [dict get $plan height]
    dict set pins VDD [list m1 40 [expr {$height - 100}] 180 [expr {$height - 20}]]
    dict set pins VSS {m1 40 20 180 100}
    return $pins
}

proc ::blesize::rf_read_wordline::drawing::label_ports {plan} {
    return [::blesize::periphery::label_ports $::blesize::rf_read_wordline::ports [pins $plan]]
}

# SCRIPT
# tile: the bitcell row's height and read wordline tracks, {height H RWL0 Y0 RWL1 Y1} in nm.
proc ::blesize::rf_read_wordline::layout {sizes tile {folder .}} {
    set plan [drawing::plan [drawing::check_sizes $sizes] $tile]
    set steps {}
    foreach step {place_devices connect_gates route_signals route_supplies mark_wells label_ports} {
        lappend steps [string map {_ " "} $step] [drawing::$step $plan]
    }
    return [::blesize::periphery::script rf_read_wordline "the sizing of the read wordline driver" \
        [dict get $plan width] [dict get $plan height] $steps $folder]
}
