namespace eval ::blesize::rf_bitcell {}
namespace eval ::blesize::rf_bitcell::tile {}

# SIZES
proc ::blesize::rf_bitcell::tile::devices {} {
    return {
        fwd_n {type nfet_01v8_lvt lmax 2} fwd_p {type pfet_01v8_lvt lmax 2}
        fb_n {type nfet_01v8_lvt lmax 6} fb_p {type pfet_01v8_lvt lmax 2}
        wa_n {type nfet_01v8_lvt lmax 2} wa_p {type pfet_01v8_lvt lmax 2}
        wb_n {type nfet_01v8_lvt lmax 2} wb_p {type pfet_01v8_lvt lmax 2}
        r0_t {type nfet_01v8_lvt lmax 2} r0_b {type nfet_01v8_lvt lmax 2}
        r1_t {type nfet_01v8_lvt lmax 2} r1_b {type nfet_01v8_lvt lmax 2}
    }
}

proc ::blesize::rf_bitcell::tile::nanometres {device key value} {
    if {![string is double -strict $value]} {
        error "rf_bitcell: device $device: $key '$value' is not a number"
    }
    set nm [expr {round($value * 1000.0)}]
    if {abs($value * 1000.0 - $nm) > 1e-6 || $nm % 5 != 0} {
        error "rf_bitcell: device $device: $key $value um is not on the 0.005 um grid"
    }
    return $nm
}

# The sizes in um, checked against the ranges the layout is drawn for; returns them in nm.
proc ::blesize::rf_bitcell::tile::check_sizes {sizes} {
    if {[catch {dict size $sizes}]} {
        error "rf_bitcell: the sizes are not a dict of devices"
    }
    set devices [devices]
    foreach device [dict keys $sizes] {
        if {![dict exists $devices $device]} {
            error "rf_bitcell: unknown device $device"
        }
    }
    set checked [dict create]
    dict for {device limits} $devices {
        if {![dict exists $sizes $device]} {
            error "rf_bitcell: device $device has no size"
        }
        set size [dict get $sizes $device]
        if {[catch {dict size $size}]} {
            error "rf_bitcell: device $device: size '$size' is not a dict of w and l"
        }
        set kind [dict get [::blesize::magic::mos_kinds] [dict get $limits type]]
        set ranges [list w [list [dict get $kind wmin] 1500] l [list [dict get $kind lmin] [expr {[dict get $limits lmax] * 1000}]]]
        foreach key {w l} {
            if {![dict exists $size $key]} {
                error "rf_bitcell: device $device has no $key"
            }
            set value [dict get $size $key]
            set nm [nanometres $device $key $value]
            lassign [dict get $ranges $key] least most
            if {$nm < $least || $nm > $most} {
                error "rf_bitcell: device $device: $key $value um is outside [expr {$least / 1000.0}] to [expr {$most / 1000.0}] um"
            }
            dict set checked $device $key $nm
        }
        dict set checked $device type [dict get $limits type]
    }
    return $checked
}

# STRIPS
proc ::blesize::rf_bitcell::tile::between {sizes left right contact} {
    set equal [expr {[dict get $sizes $left w] == [dict get $sizes $right w]}]
    if {!$equal} {
        return [::blesize::magic::rule jog_gate]
    }
    return [::blesize::magic::rule [expr {$contact ? "gate_contact_gate" : "gate_gate"}]]
}

# A row of transistors on one diffusion, bottoms aligned at y. Elements are {end NAME},
# {gate DEVICE}, {contact NAME ?LENGTH?} and {gap ?LENGTH?}; contacts sit next to the gate on their left.
# Between gates of unequal width the wider diffusion runs the least overhang past the wider gate.
proc ::blesize::rf_bitcell::tile::strip {sizes type x y inset elements} {
    set order {}
    foreach element $elements {
        if {[lindex $element 0] eq "gate"} {
            lappend order [lindex $element 1]
        }
    }
    set end [::blesize::magic::rule diff_end]
    set near [::blesize::magic::rule contact_gate]
    set size [::blesize::magic::rule contact]
    set overhang [::blesize::magic::rule diff_overhang]
    set rectangles {}
    set gates [dict create]
    set contacts [dict create]
    set middles {}
    set cursor $x
    set last ""
    set next 0
    set top $y
    foreach element $elements {
        lassign $element kind name length
        switch $kind {
            end {
                if {$last eq ""} {
                    set w [dict get $sizes [lindex $order 0] w]
                    set licon [expr {$cursor + [::blesize::magic::rule contact_end]}]
                } else {
                    set w [dict get $sizes $last w]
                    set licon [expr {$cursor + $near}]
                }
                lappend rectangles [list $cursor $y [expr {$cursor + $end}] [expr {$y + $w}]]
                dict set contacts $name [list $licon [expr {$y + $inset}] [expr {$licon + $size}] [expr {$y + $w - [::blesize::magic::rule contact_end]}]]
                incr cursor $end
            }
            gate {
                set w [dict get $sizes $name w]
                set l [dict get $sizes $name l]
                dict set gates $name [list $cursor $y [expr {$cursor + $l}] [expr {$y + $w}]]
                set top [expr {max($top, $y + $w)}]
                incr cursor $l
                set last $name
                incr next
            }
            contact - gap {
                if {$kind eq "gap"} {
                    set length $name
                }
                set right [lindex $order $next]
                set least [between $sizes $last $right [expr {$kind eq "contact"}]]
                set length [expr {$length eq "" ? $least : max($least, $length)}]
                set left_w [dict get $sizes $last w]
                set right_w [dict get $sizes $right w]
                set narrow [expr {min($left_w, $right_w)}]
                set x2 [expr {$cursor + $length}]
                lappend rectangles [list $cursor $y $x2 [expr {$y + $narrow}]]
                if {$left_w > $right_w} {
                    lappend rectangles [list $cursor $y [expr {$cursor + $overhang}] [expr {$y + $left_w}]]
                } elseif {$right_w > $left_w} {
                    lappend rectangles [list [expr {$x2 - $overhang}] $y $x2 [expr {$y + $right_w}]]
                }
                if {$kind eq "contact"} {
                    set licon [expr {$cursor + $near}]
                    dict set contacts $name [list $licon [expr {$y + $inset}] [expr {$licon + $size}] [expr {$y + $narrow - [::blesize::magic::rule contact_end]}]]
                }
                lappend middles [list $cursor $x2]
                set cursor $x2
            }
            default {
                error "unknown strip element $kind"
            }
        }
    }
    return [dict create type $type x1 $x x2 $cursor y1 $y y2 $top rectangles $rectangles gates $gates contacts $contacts middles $middles]
}

# Spans between two taller parts of a bottom-aligned outline, from the right edge of the left
# part to the left edge of the right part; parts apart are spans over nothing.
proc ::blesize::rf_bitcell::tile::notch_spans {rectangles} {
    set edges [lsort -integer -unique [concat {*}[lmap box $rectangles {list [lindex $box 0] [lindex $box 2]}]]]
    set segments {}
    foreach a [lrange $edges 0 end-1] b [lrange $edges 1 end] {
        set h 0
        foreach box $rectangles {
            lassign $box x1 y1 x2 y2
            if {$x1 <= $a && $x2 >= $b} {
                set h [expr {max($h, $y2)}]
            }
        }
        lappend segments [list $a $b $h]
    }
    set spans {}
    for {set i 0} {$i < [llength $segments]} {incr i} {
        set floor -1
        for {set j [expr {$i + 1}]} {$j < [llength $segments]} {incr j} {
            lassign [lindex $segments $i] - left hi
            lassign [lindex $segments $j] right - hj
            if {$floor >= 0 && $floor < min($hi, $hj)} {
                lappend spans [list $left $right]
            }
            set floor [expr {max($floor, $hj)}]
        }
    }
    return $spans
}

# Magic grows LVTN 180 nm round the gates and closes gaps of up to 370 nm only, so a gap of 735 nm
# between gates is left open at 375 nm and fails the 380 nm spacing. The implants need no such care,
# because they are drawn as bands over the whole tile.
proc ::blesize::rf_bitcell::tile::open_gaps {strip} {
    set found {}
    foreach span [notch_spans [dict values [dict get $strip gates]]] {
        if {[lindex $span 1] - [lindex $span 0] == 735} {
            lappend found $span
        }
    }
    return $found
}

# The read strip, whose two stacks share the VSS contact in the middle.
proc ::blesize::rf_bitcell::tile::read_strip {sizes x y} {
    return [strip $sizes nfet_01v8_lvt $x $y 60 {{end RBL0} {gate r0_t} {gap} {gate r0_b} {contact VSS} {gate r1_b} {gap} {gate r1_t} {end RBL1}}]
}

proc ::blesize::rf_bitcell::tile::centre {box} {
    return [expr {([lindex $box 0] + [lindex $box 2]) / 2}]
}

proc ::blesize::rf_bitcell::tile::contact_of_strip {strip contact} {
    return [dict get $strip contacts $contact]
}

# Least distance between the centres of two bitline contacts with a shield between them. Beside the
# strips the bitlines have via pads and the shield is a bare line; at the rail it is the other way
# round, which needs the same room.
proc ::blesize::rf_bitcell::tile::shielded_pitch {} {
    return [expr {[::blesize::magic::rule via] + 2 * [::blesize::magic::rule m2_space] + [::blesize::magic::rule m2_width]}]
}

proc ::blesize::rf_bitcell::tile::widest {sizes devices} {
    set w 0
    foreach device $devices {
        set w [expr {max($w, [dict get $sizes $device w])}]
    }
    return $w
}

proc ::blesize::rf_bitcell::tile::ceiling {value step} {
    return [expr {(($value + $step - 1) / $step) * $step}]
}

# PLAN
# Bottom to top: VSS rail, the read strip s5 and write nfets s3 (band B, b1 to b2), the inverter
# nfets s1 (band A, a1 to a2), the inverter pfets s2 and write pfets s4 (band C, from c1), VDD rail.
# Wordlines run in metal1 over their gate contacts, bitlines in metal2 over the strips' ends, with a
# supply line in metal2 on each side of each read bitline.
proc ::blesize::rf_bitcell::tile::plan {sizes} {
    set n nfet_01v8_lvt
    set p pfet_01v8_lvt
    set rail 130
    set track 370
    set to_track [expr {[::blesize::magic::rule pc_ndiff] + 85}]

    # VERTICAL
    set rwl1 [expr {$rail + 140 + 115}]
    set rwl0 [expr {$rwl1 + $track}]
    set b1 [expr {$rwl0 + $to_track}]
    set b2 [expr {$b1 + [widest $sizes {r0_t r0_b r1_t r1_b wa_n wb_n}]}]
    set wwla [expr {$b2 + $to_track}]
    set wwlb [expr {$wwla + $track}]
    # li1 of the WWLB contact, and a space, below the contacts of band A
    set a1 [expr {$wwlb + 85 + 170 - 60}]
    set a2 [expr {$a1 + [widest $sizes {fwd_n fb_n}]}]
    # QB and Q levels of li1 between the gate contacts, off the nfets by 190 and the pfets by 235
    set c1 [expr {$a2 + 190 + 170 + 170 + 170 + 235}]
    set c2 [expr {$c1 + [widest $sizes {fwd_p fb_p}]}]
    set c4 [expr {$c1 + [widest $sizes {wa_p wb_p}]}]
    set wwlab [expr {$c4 + [::blesize::magic::rule pc_pdiff] + 85}]
    set wwlbb [expr {$wwlab + $track}]
    # the n-well tap below the top edge stays a diffusion space off the pfets
    set height [ceiling [expr {max($wwlbb + 115 + 140 + $rail, $c2 + 270 + 145 + [tap_drop])}] 10]

    # STORAGE STRIPS
    set x0 180
    set f0 [expr {$x0 + [::blesize::magic::rule diff_end]}]
    set fb0 [expr {$f0 + max([dict get $sizes fwd_n l] + [between $sizes fwd_n fb_n 1], [dict get $sizes fwd_p l] + [between $sizes fwd_p fb_p 1])}]
    # Gate gaps of 735 nm leave LVTN open; 780 nm leaves NPC between the two gate contacts open.
    while {$fb0 - $f0 - [dict get $sizes fwd_n l] == 735 || $fb0 - $f0 - [dict get $sizes fwd_p l] == 735 || $fb0 - $f0 == 780} {
        incr fb0 5
    }
    set s1 [strip $sizes $n $x0 $a1 140 [list {end QB} {gate fwd_n} [list contact VSS [expr {$fb0 - $f0 - [dict get $sizes fwd_n l]}]] {gate fb_n} {end Q}]]
    set s2 [strip $sizes $p $x0 $c1 60 [list {end QB} {gate fwd_p} [list contact VDD [expr {$fb0 - $f0 - [dict get $sizes fwd_p l]}]] {gate fb_p} {end Q}]]

    # READ AND WRITE STRIPS
    set reach [expr {[::blesize::magic::rule diff_end] + [dict get $sizes r0_t l] + [between $sizes r0_t r0_b 0]}]
    # RBL0's via pad keeps a metal2 space off the left edge shield
    set clear [expr {[::blesize::magic::rule m2_width] + [::blesize::magic::rule m2_space] + [::blesize::magic::rule via] / 2 \
        - [::blesize::magic::rule contact_end] - [::blesize::magic::rule contact] / 2}]
    set s5 [read_strip $sizes [expr {max($x0, $fb0 - $reach, $clear)}] $b1]
    set space [::blesize::magic::rule diff_space]
    set x3 [expr {max([dict get $s5 x2], [dict get $s2 x2]) + $space}]
    # WBLA's track stays far enough from RBL1's for a shield with its via between them
    set rbl1 [centre [contact_of_strip $s5 RBL1]]
    set wbla [expr {$x3 + [::blesize::magic::rule contact_end] + [::blesize::magic::rule contact] / 2}]
    set x3 [expr {$x3 + max(0, $rbl1 + [shielded_pitch] - $wbla)}]
    set s3 [strip $sizes $n $x3 $b1 60 {{end WBLA} {gate wa_n} {contact Q} {gate wb_n} {end WBLB}}]
    set s4 [strip $sizes $p $x3 $c1 60 {{end WBLA} {gate wa_p} {contact Q} {gate wb_p} {end WBLB}}]
    foreach name {s1 s2 s3 s4 s5} {
        if {[llength [open_gaps [set $name]]]} {
            error "rf_bitcell: strip $name leaves an LVTN gap open"
        }
    }

    # RIGHT COLUMN OF Q
    set column [expr {max([dict get $s1 x2] - 230, [dict get $s3 x2] + 110, $fb0 + 470)}]
    set width [ceiling [expr {max([dict get $s1 x2] + 135, [dict get $s3 x2] + 135, [dict get $s4 x2] + 180, [dict get $s2 x2] + 180, $column + 170 + 85)}] 10]

    # BITLINE TRACKS AND SHIELDS
    set columns [dict create]
    foreach {bitline names} {RBL0 s5 RBL1 s5 WBLA {s3 s4} WBLB {s3 s4}} {
        dict set columns $bitline [tcl::mathfunc::max {*}[lmap name $names {centre [contact_of_strip [set $name] $bitline]}]]
    }
    set line [::blesize::magic::rule m2_width]
    set space [::blesize::magic::rule m2_space]
    set half [expr {[::blesize::magic::rule via] / 2}]
    dict with columns {
        lassign [list $RBL0 $RBL1 $WBLA] rbl0 rbl1 wbla
    }
    set middle [expr {(($rbl0 + $rbl1) / 2 / 5) * 5 - $line / 2}]
    set right [expr {(($rbl1 + $wbla) / 2 / 5) * 5 - $line / 2}]
    set shields [list [list VSS 0 $line] [list VDD $middle [expr {$middle + $line}]] [list VSS $right [expr {$right + $line}]]]
    if {$rbl0 - $half - $line < $space} {
        error "rf_bitcell: RBL0 leaves no room for the shield on the tile's left edge"
    }

    # The shield between RBL1 and WBLA goes down to li1 beside the strips' end contacts.
    set strap_x [expr {$right + $line / 2}]
    set strap [list [expr {$strap_x - 85}] -85 [expr {$strap_x + 85}] $b2]
    if {[lindex $strap 0] - [lindex [contact_of_strip $s5 RBL1] 2] < 170 || [lindex [contact_of_strip $s3 WBLA] 0] - [lindex $strap 2] < 170} {
        error "rf_bitcell: no room for the li1 shield between RBL1 and WBLA"
    }

    return [dict create sizes $sizes width $width height $height rail $rail \
        x0 $x0 f0 $f0 fb0 $fb0 column $column shields $shields strap $strap columns $columns \
        b1 $b1 b2 $b2 a1 $a1 a2 $a2 c1 $c1 c2 $c2 c4 $c4 \
        tracks [dict create RWL0 $rwl0 RWL1 $rwl1 WWLA $wwla WWLB $wwlb WWLAB $wwlab WWLBB $wwlbb] \
        strips [dict create s1 $s1 s2 $s2 s3 $s3 s4 $s4 s5 $s5]]
}

proc ::blesize::rf_bitcell::tile::strip_of {plan name} {
    return [dict get $plan strips $name]
}

proc ::blesize::rf_bitcell::tile::gate_of {plan name device} {
    return [dict get $plan strips $name gates $device]
}

proc ::blesize::rf_bitcell::tile::contact_of {plan name contact} {
    return [dict get $plan strips $name contacts $contact]
}

# STEPS
proc ::blesize::rf_bitcell::tile::place_devices {plan} {
    set text ""
    foreach name {s1 s2 s3 s4 s5} {
        set strip [strip_of $plan $name]
        set type [dict get $strip type]
        set kind [dict get [::blesize::magic::mos_kinds] $type]
        append text [::blesize::magic::paint_all [dict get $kind diff] [dict get $strip rectangles]]
        dict for {device box} [dict get $strip gates] {
            lassign $box x1 y1 x2 y2
            append text [::blesize::magic::gate $type $x1 $y1 [expr {$y2 - $y1}] [expr {$x2 - $x1}]]
        }
        dict for {contact box} [dict get $strip contacts] {
            lassign $box x1 y1 x2 y2
            append text [::blesize::magic::paint [dict get $kind contact] {*}$box]
            append text [::blesize::magic::paint li $x1 [expr {$y1 - 80}] $x2 [expr {$y2 + 80}]]
        }
    }
    return $text
}

# A gate contact above (up) or below (down) the band edge, its pad flush with the gate's
# left or right edge. Returns the licon's lower left corner and the text.
proc ::blesize::rf_bitcell::tile::gate_contact {plan name device side flush edge} {
    lassign [gate_of $plan $name $device] x1 y1 x2 y2
    set strip [strip_of $plan $name]
    set clear [::blesize::magic::rule [expr {[dict get $strip type] eq "nfet_01v8_lvt" ? "pc_ndiff" : "pc_pdiff"}]]
    if {$side eq "up"} {
        set contact_y [expr {$edge + $clear}]
        set pad_y [list [expr {$contact_y - 80}] [expr {$contact_y + 250}]]
        set stub [list $x1 $y2 $x2 [lindex $pad_y 0]]
    } else {
        set contact_y [expr {$edge - $clear - 170}]
        set pad_y [list [expr {$contact_y - 80}] [expr {$contact_y + 250}]]
        set stub [list $x1 [lindex $pad_y 1] $x2 $y1]
    }
    if {$flush eq "right"} {
        set pad_x [list [expr {min($x1, $x2 - 270)}] $x2]
        set contact_x [expr {$x2 - 220}]
    } else {
        set pad_x [list $x1 [expr {max($x2, $x1 + 270)}]]
        set contact_x [expr {$x1 + 50}]
    }
    lassign $pad_x px1 px2
    lassign $pad_y py1 py2
    set text [::blesize::magic::paint poly {*}$stub]
    append text [::blesize::magic::poly_contact $contact_x $contact_y [list $px1 $py1 $px2 $py2] x]
    return [list $contact_x $contact_y $text]
}

# Poly joins the forward gates (Q) and the feedback gates (QB) across the well edge, and
# the read stack's QB gates to the feedback nfet below band A.
proc ::blesize::rf_bitcell::tile::connect_gates {plan} {
    dict with plan {}

    # FORWARD GATES
    lassign [gate_of $plan s1 fwd_n] - - - top
    set text [::blesize::magic::paint poly $f0 $top [expr {$f0 + min([dict get $sizes fwd_n l], [dict get $sizes fwd_p l])}] $c1]
    # The pad reaches the pfet's end cap, so that no notch of poly is left between them.
    set pad [list $f0 [expr {$a2 + 450}] [expr {$f0 + max(415, min([dict get $sizes fwd_n l], [dict get $sizes fwd_p l]))}] [expr {$c1 - 130}]]
    append text [::blesize::magic::poly_contact [expr {$f0 + 195}] [expr {$a2 + 530}] $pad x]

    # FEEDBACK GATES
    set bridge [expr {$fb0 + min([dict get $sizes fb_n l], [dict get $sizes fb_p l])}]
    lassign [gate_of $plan s1 fb_n] - - - top
    append text [::blesize::magic::paint poly $fb0 $top $bridge $c1]
    set pad [list $fb0 [expr {$a2 + 110}] [expr {max($bridge, $fb0 + 270)}] [expr {$a2 + 440}]]
    append text [::blesize::magic::poly_contact [expr {$fb0 + 50}] [expr {$a2 + 190}] $pad x]

    # READ STACK GATES
    lassign [gate_of $plan s5 r0_b] left - - top0
    lassign [gate_of $plan s5 r1_b] - - right top1
    set bar [list [expr {min($left, $fb0)}] [expr {$a1 - 280}] [expr {max($right, $fb0 + 150)}] [expr {$a1 - 130}]]
    append text [::blesize::magic::paint poly {*}$bar]
    foreach device {r0_b r1_b} {
        lassign [gate_of $plan s5 $device] x1 y1 x2 y2
        append text [::blesize::magic::paint poly $x1 $y2 $x2 [lindex $bar 3]]
    }
    return $text
}

# Q and QB in li1: QB at the left edge and a low level between bands A and C, Q on a high
# level there and down a column at the right edge to the write nfets.
proc ::blesize::rf_bitcell::tile::route_storage {plan} {
    dict with plan {}
    set right [expr {$column + 170}]

    # QB
    set text [::blesize::magic::paint li [expr {$x0 + 60}] [expr {$a1 + 60}] [expr {$x0 + 230}] [expr {$c1 + 60}]]
    append text [::blesize::magic::paint li [expr {$x0 + 60}] [expr {$a2 + 190}] [expr {$fb0 + 300}] [expr {$a2 + 360}]]

    # Q
    set level $right
    foreach name {s2 s4} {
        lassign [contact_of $plan $name Q] x1 y1 x2 y2
        append text [::blesize::magic::paint li $x1 [expr {$a2 + 530}] $x2 $y1]
        set level [expr {max($level, $x2)}]
    }
    append text [::blesize::magic::paint li [expr {$f0 + 115}] [expr {$a2 + 530}] $level [expr {$a2 + 700}]]
    lassign [contact_of $plan s1 Q] x1 y1 x2 y2
    append text [::blesize::magic::paint li $x1 [expr {$y1 - 80}] $right [expr {$y2 + 80}]]
    append text [::blesize::magic::paint li $column [expr {$b1 - 360}] $right [expr {$a2 + 700}]]
    lassign [contact_of $plan s3 Q] x1 y1 x2 y2
    append text [::blesize::magic::paint li $x1 [expr {$b1 - 360}] $x2 $y1]
    append text [::blesize::magic::paint li $x1 [expr {$b1 - 360}] $right [expr {$b1 - 190}]]
    return $text
}

# Wordline tracks in metal1 over their gate contacts.
proc ::blesize::rf_bitcell::tile::route_wordlines {plan} {
    set width [dict get $plan width]
    set text ""
    set contacts {
        RWL0 {s5 r0_t down right 0 b1} RWL1 {s5 r1_t down left 1 b1}
        WWLA {s3 wa_n up right 0 b2} WWLB {s3 wb_n up left 1 b2}
        WWLAB {s4 wa_p up right 0 c4} WWLBB {s4 wb_p up left 1 c4}
    }
    dict for {wordline contact} $contacts {
        lassign $contact name device side flush far edge
        lassign [gate_contact $plan $name $device $side $flush [dict get $plan $edge]] contact_x contact_y made
        append text $made
        set centre [dict get $plan tracks $wordline]
        set mcon_y [expr {$centre - 85}]
        if {$far} {
            append text [::blesize::magic::paint li $contact_x [expr {min($contact_y, $mcon_y)}] [expr {$contact_x + 170}] [expr {max($contact_y, $mcon_y) + 170}]]
        }
        append text [::blesize::magic::mcon $contact_x $mcon_y x]
        append text [::blesize::magic::paint m1 0 [expr {$centre - 115}] $width [expr {$centre + 115}]]
    }
    return $text
}

# Bitlines in metal2 over the end contacts of the write and read strips.
proc ::blesize::rf_bitcell::tile::route_bitlines {plan} {
    set height [dict get $plan height]
    set stacks {RBL0 {s5} RBL1 {s5} WBLA {s3 s4} WBLB {s3 s4}}
    set text ""
    dict for {bitline names} $stacks {
        set points {}
        foreach name $names {
            lassign [contact_of $plan $name $bitline] x1 y1 x2 y2
            set y [expr {[dict get [strip_of $plan $name] y1] + 210}]
            lappend points [list [expr {($x1 + $x2) / 2}] $y]
            append text [::blesize::magic::via_stack [expr {($x1 + $x2) / 2}] $y]
        }
        set x [dict get $plan columns $bitline]
        append text [::blesize::magic::paint m2 [expr {$x - 70}] 0 [expr {$x + 70}] $height]
        foreach point $points {
            lassign $point px py
            if {$px != $x} {
                append text [::blesize::magic::paint m2 [expr {$px - 130}] [expr {$py - 160}] [expr {$x + 70}] [expr {$py + 160}]]
            }
        }
    }
    return $text
}

# A supply line in metal2 on each side of every read bitline, the one on the left edge shielding RBL0
# from the neighbouring column's WBLB. Each line has a via to its rail, placed so that the metal1 pad
# stays on the rail inside the tile.
proc ::blesize::rf_bitcell::tile::shield_bitlines {plan} {
    dict with plan {}
    set half [expr {[::blesize::magic::rule via] / 2}]
    set long [expr {$half + [::blesize::magic::rule via_enclosure_end]}]
    set text ""
    foreach shield $shields {
        lassign $shield net x1 x2
        append text [::blesize::magic::paint m2 $x1 0 $x2 $height]
        set x [expr {min(max(($x1 + $x2) / 2, $long), $width - $long)}]
        set y [expr {$net eq "VSS" ? 0 : $height}]
        append text [::blesize::magic::paint via1 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]]
        append text [::blesize::magic::paint m1 [expr {$x - $long}] [expr {$y - $half}] [expr {$x + $long}] [expr {$y + $half}]]
        append text [::blesize::magic::paint m2 [expr {$x - $half}] [expr {$y - $long}] [expr {$x + $half}] [expr {$y + $long}]]
    }
    lassign $strap x1 y1 x2 y2
    append text [::blesize::magic::paint li $x1 $y1 $x2 $y2]
    append text [::blesize::magic::paint mcon $x1 -85 $x2 85]
    return $text
}

# Rails in metal1 on the cell's top and bottom edges, shared with the mirrored rows.
proc ::blesize::rf_bitcell::tile::route_supplies {plan} {
    dict with plan {}
    set text [::blesize::magic::paint m1 0 [expr {-$rail}] $width $rail]
    append text [::blesize::magic::paint m1 0 [expr {$height - $rail}] $width [expr {$height + $rail}]]

    # VSS
    lassign [contact_of $plan s1 VSS] sx1 sy1 sx2 sy2
    lassign [contact_of $plan s5 VSS] vx1 vy1 vx2 vy2
    append text [::blesize::magic::paint li $sx1 [expr {$b2 + 190}] $sx2 $sy1]
    append text [::blesize::magic::paint li $sx1 [expr {$b2 + 190}] $vx2 [expr {$b2 + 360}]]
    append text [::blesize::magic::paint li $vx1 -85 $vx2 [expr {$b2 + 360}]]

    # VDD
    lassign [contact_of $plan s2 VDD] ux1 uy1 ux2 uy2
    append text [::blesize::magic::paint li $ux1 $uy2 $ux2 [expr {$height - 85}]]
    return $text
}

# A substrate tap under the VSS rail and an n-well tap under the VDD rail, on the supplies' li1 columns.
proc ::blesize::rf_bitcell::tile::tie_wells {plan} {
    dict with plan {}
    lassign [contact_of $plan s5 VSS] vx1
    lassign [contact_of $plan s2 VDD] ux1
    set text ""
    foreach {x y diff contact rail} [list $vx1 0 psd psc 0 $ux1 [expr {$height - [tap_drop]}] nsd nsc $height] {
        append text [::blesize::magic::paint $diff [expr {$x - 120}] [expr {$y - 145}] [expr {$x + 290}] [expr {$y + 145}]]
        append text [::blesize::magic::paint $contact $x [expr {$y - 85}] [expr {$x + 170}] [expr {$y + 85}]]
        append text [::blesize::magic::paint li [expr {$x - 80}] [expr {min($y, $rail) - 85}] [expr {$x + 250}] [expr {max($y, $rail) + 85}]]
        append text [::blesize::magic::paint mcon $x [expr {$rail - 85}] [expr {$x + 170}] [expr {$rail + 85}]]
    }
    append text [::blesize::magic::paint nwell 0 [expr {$c1 - 180}] $width $height]
    return $text
}

# The n-well tap sits this far below the top edge, so that the well encloses it inside the tile and ends at the
# edge, where the mirrored row's well continues it.
proc ::blesize::rf_bitcell::tile::tap_drop {} {
    return [expr {145 + 180}]
}

# Magic derives the implants cell by cell, so abutted tiles would leave gaps under the spacing rule
# at every column boundary. Each implant is therefore drawn as a band from edge to edge of the tile.
# The corners go to the property as separate words, because Magic 8.3 saves a hint given as one word empty.
proc ::blesize::rf_bitcell::tile::mark_implants {plan} {
    dict with plan {}
    set grow [::blesize::magic::rule implant_enclosure]
    set text [::blesize::magic::box 0 [expr {$b1 - $grow}] $width [expr {$a2 + $grow}]]
    append text "property MASKHINTS_NSDM {*}\[box values\]\n"
    append text [::blesize::magic::box 0 [expr {$c1 - $grow}] $width [expr {max($c2, $c4) + $grow}]]
    append text "property MASKHINTS_PSDM {*}\[box values\]\n"
    return $text
}

# The label box of a port, on its metal near the tile's left or bottom edge.
proc ::blesize::rf_bitcell::tile::pin {plan port} {
    if {$port ni $::blesize::rf_bitcell::ports} {
        error "rf_bitcell: no port $port"
    }
    set height [dict get $plan height]
    switch -glob $port {
        *WL* {
            set centre [dict get $plan tracks $port]
            return [list m1 40 [expr {$centre - 70}] 180 [expr {$centre + 70}]]
        }
        *BL* {
            set x [dict get $plan columns $port]
            return [list m2 [expr {$x - 70}] 40 [expr {$x + 70}] 180]
        }
        VDD {
            return [list m1 40 [expr {$height - 100}] 180 [expr {$height - 20}]]
        }
        VSS {
            return {m1 40 20 180 100}
        }
    }
}

proc ::blesize::rf_bitcell::tile::label_ports {plan} {
    dict with plan {}
    set text ""
    set index 0
    foreach port $::blesize::rf_bitcell::ports {
        set use [expr {$port eq "VDD" ? "power" : $port eq "VSS" ? "ground" : "signal"}]
        append text [::blesize::magic::port $port [incr index] {*}[pin $plan $port] $use]
    }

    # STORAGE NODES
    set x0 [dict get $plan x0]
    foreach {node x y x1 x2} [list Q $column [expr {$a2 + 530}] [expr {$column - 90}] [expr {$column + 200}] \
            QB [expr {$x0 + 60}] [expr {$a2 + 190}] [expr {$x0 + 30}] [expr {$x0 + 320}]] {
        append text [::blesize::magic::paint mcon $x $y [expr {$x + 170}] [expr {$y + 170}]]
        append text [::blesize::magic::paint m1 $x1 [expr {$y - 60}] $x2 [expr {$y + 230}]]
        append text [::blesize::magic::label $node m1 [expr {$x1 + 40}] [expr {$y + 20}] [expr {$x2 - 40}] [expr {$y + 150}]]
    }
    return $text
}

# SCRIPT
proc ::blesize::rf_bitcell::layout {sizes {folder .}} {
    set plan [tile::plan [tile::check_sizes $sizes]]
    dict with plan {}
    set text "# rf_bitcell layout, generated by blesize from the sizing of the bitcell\n"
    append text "if {\[tech name\] ne \"sky130A\"} { error \"rf_bitcell needs the sky130A technology, not \[tech name\]\" }\n"
    append text "drc off\nsnap internal\ncellname create rf_bitcell\nload rf_bitcell\n"
    foreach step {place_devices connect_gates route_storage route_wordlines route_bitlines shield_bitlines route_supplies tie_wells mark_implants label_ports} {
        append text "\n# [string toupper [string map {_ " "} $step]]\n" [tile::$step $plan]
    }
    append text "\n# SAVE\n"
    # FIXED_BBOX is read in the units that snap sets, so it is taken from a box given in um.
    append text [::blesize::magic::box 0 0 $width $height] "property FIXED_BBOX \[box values\]\n"
    # Magic renames a cell saved under a path, so both files are written from inside the folder.
    append text "set here \[pwd\]\ncd [list $folder]\nsave rf_bitcell\ngds write rf_bitcell.gds\ncd \$here\n"
    return $text
}
