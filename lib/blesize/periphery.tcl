namespace eval ::blesize::periphery {}

# Coordinates are integer nanometres on the 5 nm grid, as in ::blesize::magic.

# SIZES
proc ::blesize::periphery::nanometres {cell device key value} {
    if {![string is double -strict $value]} {
        error "$cell: device $device: $key '$value' is not a number"
    }
    set nm [expr {round($value * 1000.0)}]
    if {abs($value * 1000.0 - $nm) > 1e-6 || $nm % 5 != 0} {
        error "$cell: device $device: $key $value um is not on the 0.005 um grid"
    }
    return $nm
}

# Sizes in um, a dict of device -> {w W l L}, checked against limits, a dict of
# device -> {type nfet|pfet w {LEAST MOST} l {LEAST MOST}} in um. Returns the sizes in nm with
# the kit's device names.
proc ::blesize::periphery::check_sizes {cell limits sizes} {
    if {[catch {dict size $sizes}]} {
        error "$cell: the sizes are not a dict of devices"
    }
    foreach device [dict keys $sizes] {
        if {![dict exists $limits $device]} {
            error "$cell: unknown device $device"
        }
    }
    set checked [dict create]
    dict for {device limit} $limits {
        if {![dict exists $sizes $device]} {
            error "$cell: device $device has no size"
        }
        set size [dict get $sizes $device]
        if {[catch {dict size $size}]} {
            error "$cell: device $device: size '$size' is not a dict of w and l"
        }
        foreach key {w l} {
            if {![dict exists $size $key]} {
                error "$cell: device $device has no $key"
            }
            set value [dict get $size $key]
            set nm [nanometres $cell $device $key $value]
            lassign [dict get $limit $key] least most
            if {$nm < round($least * 1000) || $nm > round($most * 1000)} {
                error "$cell: device $device: $key $value um is outside $least to $most um"
            }
            dict set checked $device $key $nm
        }
        dict set checked $device type [dict get {nfet nfet_01v8_lvt pfet pfet_01v8_lvt} [dict get $limit type]]
    }
    return $checked
}

# The widest finger drawn; a wider device is split into parallel fingers.
proc ::blesize::periphery::finger_limit {} {
    return 5000
}

# Finger widths that add up to w, all but the last equal, on the 5 nm grid.
proc ::blesize::periphery::fingers {w {count 0}} {
    if {$count == 0} {
        set count [expr {($w + [finger_limit] - 1) / [finger_limit]}]
    }
    set each [expr {$w / $count / 5 * 5}]
    if {$each < 420} {
        error "a device of $w nm cannot be split into $count fingers of at least 420 nm"
    }
    set widths [lrepeat [expr {$count - 1}] $each]
    lappend widths [expr {$w - $each * ($count - 1)}]
    return $widths
}

# The gates of a device's fingers, named DEVICE.1, DEVICE.2 ..., as a dict of name -> {w l}.
proc ::blesize::periphery::finger_gates {sizes device {count 0}} {
    set gates [dict create]
    set index 0
    foreach w [fingers [dict get $sizes $device w] $count] {
        dict set gates $device.[incr index] [dict create w $w l [dict get $sizes $device l]]
    }
    return $gates
}

# ROWS
proc ::blesize::periphery::between {gates left right contact} {
    if {[dict get $gates $left w] != [dict get $gates $right w]} {
        return [::blesize::magic::rule jog_gate]
    }
    return [::blesize::magic::rule [expr {$contact ? "gate_contact_gate" : "gate_gate"}]]
}

# A row of transistors on one diffusion, bottoms aligned at y, from the bitcell's strips. Elements
# are {end NAME ?LENGTH?}, {gate NAME}, {contact NAME ?LENGTH?} and {gap ?LENGTH?}; gates is a dict
# of gate name -> {w l}. An end contact sits at the outer end of its diffusion and a contact between
# gates next to the gate on its right, so that contacts line up where gates do. Between gates of
# unequal width the wider diffusion runs the least overhang past the wider gate.
proc ::blesize::periphery::row {gates type x y elements} {
    set order {}
    foreach element $elements {
        if {[lindex $element 0] eq "gate"} {
            if {![dict exists $gates [lindex $element 1]]} {
                error "row: no size for gate [lindex $element 1]"
            }
            lappend order [lindex $element 1]
        }
    }
    set end [::blesize::magic::rule diff_end]
    set near [::blesize::magic::rule contact_gate]
    set size [::blesize::magic::rule contact]
    set inset [::blesize::magic::rule contact_end]
    set overhang [::blesize::magic::rule diff_overhang]
    set rectangles {}
    set boxes [dict create]
    set contacts [dict create]
    set cursor $x
    set last ""
    set next 0
    set top $y
    foreach element $elements {
        lassign $element kind name length
        switch $kind {
            end {
                set length [expr {$length eq "" ? $end : max($end, $length)}]
                set w [dict get $gates [expr {$last eq "" ? [lindex $order 0] : $last}] w]
                set licon [expr {$last eq "" ? $cursor + $inset : $cursor + $length - $inset - $size}]
                lappend rectangles [list $cursor $y [expr {$cursor + $length}] [expr {$y + $w}]]
                dict set contacts $name [list $licon [expr {$y + $inset}] [expr {$licon + $size}] [expr {$y + $w - $inset}]]
                incr cursor $length
            }
            gate {
                set w [dict get $gates $name w]
                dict set boxes $name [list $cursor $y [expr {$cursor + [dict get $gates $name l]}] [expr {$y + $w}]]
                set top [expr {max($top, $y + $w)}]
                incr cursor [dict get $gates $name l]
                set last $name
                incr next
            }
            contact - gap {
                if {$kind eq "gap"} {
                    set length $name
                }
                set right [lindex $order $next]
                set least [between $gates $last $right [expr {$kind eq "contact"}]]
                set length [expr {$length eq "" ? $least : max($least, $length)}]
                set left_w [dict get $gates $last w]
                set right_w [dict get $gates $right w]
                set narrow [expr {min($left_w, $right_w)}]
                set x2 [expr {$cursor + $length}]
                lappend rectangles [list $cursor $y $x2 [expr {$y + $narrow}]]
                if {$left_w > $right_w} {
                    lappend rectangles [list $cursor $y [expr {$cursor + $overhang}] [expr {$y + $left_w}]]
                } elseif {$right_w > $left_w} {
                    lappend rectangles [list [expr {$x2 - $overhang}] $y $x2 [expr {$y + $right_w}]]
                }
                if {$kind eq "contact"} {
                    set licon [expr {$x2 - $near - $size}]
                    dict set contacts $name [list $licon [expr {$y + $inset}] [expr {$licon + $size}] [expr {$y + $narrow - $inset}]]
                }
                set cursor $x2
            }
            default {
                error "unknown row element $kind"
            }
        }
    }
    return [dict create type $type x1 $x x2 $cursor y1 $y y2 $top rectangles $rectangles gates $boxes contacts $contacts]
}

# The least length of each element of a row, in order, with 0 for gates.
proc ::blesize::periphery::least_lengths {gates elements} {
    set order [lmap element $elements {expr {[lindex $element 0] eq "gate" ? [lindex $element 1] : [continue]}}]
    set lengths {}
    set last ""
    set next 0
    foreach element $elements {
        lassign $element kind name length
        switch $kind {
            end {
                set least [::blesize::magic::rule diff_end]
            }
            gate {
                set least 0
                set last $name
                incr next
            }
            contact - gap {
                if {$kind eq "gap"} {
                    set length $name
                }
                set least [between $gates $last [lindex $order $next] [expr {$kind eq "contact"}]]
            }
        }
        lappend lengths [expr {$length eq "" || $length < $least ? $least : $length}]
    }
    return $lengths
}

# Two rows of the same elements with their gates and their end contacts lined up: every element
# takes the longer of its two lengths plus what the shorter gate before it leaves. Returns the
# element lists of both rows with their lengths written out.
proc ::blesize::periphery::aligned {gates_a elements_a gates_b elements_b} {
    if {[llength $elements_a] != [llength $elements_b]} {
        error "aligned rows have $elements_a and $elements_b"
    }
    set least_a [least_lengths $gates_a $elements_a]
    set least_b [least_lengths $gates_b $elements_b]
    set cursor_a 0
    set cursor_b 0
    set out_a {}
    set out_b {}
    foreach a $elements_a b $elements_b la $least_a lb $least_b {
        if {[lindex $a 0] ne [lindex $b 0]} {
            error "aligned rows differ at $a and $b"
        }
        if {[lindex $a 0] eq "gate"} {
            lappend out_a $a
            lappend out_b $b
            incr cursor_a [dict get $gates_a [lindex $a 1] l]
            incr cursor_b [dict get $gates_b [lindex $b 1] l]
            continue
        }
        set reach [expr {max($cursor_a + $la, $cursor_b + $lb)}]
        set kind [lindex $a 0]
        set length_a [expr {$reach - $cursor_a}]
        set length_b [expr {$reach - $cursor_b}]
        lappend out_a [expr {$kind eq "gap" ? [list gap $length_a] : [list $kind [lindex $a 1] $length_a]}]
        lappend out_b [expr {$kind eq "gap" ? [list gap $length_b] : [list $kind [lindex $b 1] $length_b]}]
        set cursor_a $reach
        set cursor_b $reach
    }
    return [list $out_a $out_b]
}

# The length of a row whose elements all have their lengths written out, as aligned gives them.
proc ::blesize::periphery::row_length {gates elements} {
    set total 0
    foreach element $elements {
        switch [lindex $element 0] {
            gate {
                incr total [dict get $gates [lindex $element 1] l]
            }
            gap {
                incr total [lindex $element 1]
            }
            default {
                incr total [lindex $element 2]
            }
        }
    }
    return $total
}

proc ::blesize::periphery::gate_box {row gate} {
    return [dict get $row gates $gate]
}

proc ::blesize::periphery::contact_box {row contact} {
    return [dict get $row contacts $contact]
}

# The diffusion, gates and contacts of a row, each contact under li1 that runs past it by 80 nm.
proc ::blesize::periphery::draw_row {row} {
    set type [dict get $row type]
    set kind [dict get [::blesize::magic::mos_kinds] $type]
    set grow [::blesize::magic::rule li_enclosure]
    set text [::blesize::magic::paint_all [dict get $kind diff] [dict get $row rectangles]]
    dict for {gate box} [dict get $row gates] {
        lassign $box x1 y1 x2 y2
        append text [::blesize::magic::gate $type $x1 $y1 [expr {$y2 - $y1}] [expr {$x2 - $x1}]]
    }
    dict for {contact box} [dict get $row contacts] {
        lassign $box x1 y1 x2 y2
        append text [::blesize::magic::paint [dict get $kind contact] {*}$box]
        append text [::blesize::magic::paint li $x1 [expr {$y1 - $grow}] $x2 [expr {$y2 + $grow}]]
    }
    return $text
}

# The least gap between a gate contact's licon and the diffusion of a row of type.
proc ::blesize::periphery::contact_clearance {type} {
    return [::blesize::magic::rule [expr {$type eq "nfet_01v8_lvt" ? "pc_ndiff" : "pc_pdiff"}]]
}

# GATE CONTACTS
# A gate contact whose licon has its lower left corner at x y, above or below the gate's row: poly
# from the gate to a pad round the licon and li1 over the licon, 80 nm past it along x. The pad
# reaches over the whole gate, so that a licon beside the gate still joins it.
proc ::blesize::periphery::gate_contact {row gate x y} {
    lassign [gate_box $row $gate] gx1 gy1 gx2 gy2
    set size [::blesize::magic::rule contact]
    set grow [::blesize::magic::rule li_enclosure]
    set clear [contact_clearance [dict get $row type]]
    if {$y >= $gy2 + $clear} {
        set stub [list $gx1 $gy2 $gx2 [expr {$y - 80}]]
    } elseif {$y + $size <= $gy1 - $clear} {
        set stub [list $gx1 [expr {$y + $size + 80}] $gx2 $gy1]
    } else {
        error "gate contact of $gate at $y nm is too near its row"
    }
    if {$x - 50 >= $gx2 || $x + $size + 50 <= $gx1} {
        error "gate contact of $gate at $x nm does not reach the gate"
    }
    set text [::blesize::magic::paint poly {*}$stub]
    append text [::blesize::magic::paint poly [expr {min($x - 50, $gx1)}] [expr {$y - 80}] [expr {max($x + $size + 50, $gx2)}] [expr {$y + $size + 80}]]
    append text [::blesize::magic::paint pc $x $y [expr {$x + $size}] [expr {$y + $size}]]
    append text [::blesize::magic::paint li [expr {$x - $grow}] $y [expr {$x + $size + $grow}] [expr {$y + $size}]]
    return $text
}

# CONTACTS AND VIAS
# An mcon centred at x y; the li1 and metal1 round it are drawn by the caller.
proc ::blesize::periphery::mcon {x y} {
    return [::blesize::magic::paint mcon {*}[::blesize::magic::centred $x $y [::blesize::magic::rule mcon]]]
}

# A via1 centred at x y with metal2 over it stretched along y; the metal1 under it is the caller's.
proc ::blesize::periphery::via1 {x y} {
    set half [expr {[::blesize::magic::rule via] / 2}]
    set long [expr {$half + [::blesize::magic::rule via_enclosure_end]}]
    set text [::blesize::magic::paint via1 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]]
    append text [::blesize::magic::paint m2 [expr {$x - $half}] [expr {$y - $long}] [expr {$x + $half}] [expr {$y + $long}]]
    return $text
}

# RAILS AND TAPS
proc ::blesize::periphery::rail_half {} {
    return 130
}

# The supply edge of a cell: a metal1 rail centred on the edge over mcons, and a tap band inside the
# cell from edge to edge under li1, on the cell's bottom (VSS, substrate tap) or top (VDD, n-well tap).
# The n-well tap stays 180 nm inside the well that ends on the edge and at the cell's sides.
proc ::blesize::periphery::supply_edge {side width height} {
    set rail [rail_half]
    set margin 200
    if {$side eq "bottom"} {
        # The bottom edge meets other cells' substrate taps and rail mcons, rf_array's at its own
        # places, so this cell's licons and mcons keep a contact space inside the edge and the rail
        # is widened over its mcons.
        set text [::blesize::magic::paint m1 0 [expr {-$rail}] $width $rail]
        append text [::blesize::magic::paint m1 [expr {$margin - 60}] 70 [expr {$width - $margin + 60}] 505]
        append text [::blesize::magic::paint mcon $margin 275 [expr {$width - $margin}] 445]
        append text [::blesize::magic::paint psd 0 0 $width 485]
        append text [::blesize::magic::paint psc $margin 255 [expr {$width - $margin}] 425]
        append text [::blesize::magic::paint li 0 -85 $width 445]
        return $text
    }
    set text [::blesize::magic::paint m1 0 [expr {$height - $rail}] $width [expr {$height + $rail}]]
    append text [::blesize::magic::paint nsd 180 [expr {$height - 470}] [expr {$width - 180}] [expr {$height - 180}]]
    append text [::blesize::magic::paint nsc 300 [expr {$height - 410}] [expr {$width - 300}] [expr {$height - 240}]]
    append text [::blesize::magic::paint li 0 [expr {$height - 410}] $width [expr {$height + 85}]]
    append text [::blesize::magic::paint mcon $margin [expr {$height - 85}] [expr {$width - $margin}] [expr {$height + 85}]]
    return $text
}

# How near its bottom or top edge a cell's transistor rows may come, a diffusion space off the tap band.
proc ::blesize::periphery::edge_reach {side} {
    set space [::blesize::magic::rule diff_space]
    return [expr {$side eq "bottom" ? 485 + $space : 470 + $space}]
}

# WELLS AND IMPLANTS
# Magic derives implants and LVTN cell by cell, so abutted cells would leave gaps under the spacing
# rules at every boundary. Each is therefore also given as a band from edge to edge of the cell.
# Magic keeps one MASKHINTS property for each layer, so all the boxes of a layer go into one property; a
# second property of the layer would replace the first. The corners go to the property as separate words,
# because Magic 8.3 saves a hint given as one word empty.
proc ::blesize::periphery::mask_hints {layer boxes} {
    set text "set hints {}\n"
    foreach box $boxes {
        append text [::blesize::magic::box {*}$box] "lappend hints {*}\[box values\]\n"
    }
    append text "property MASKHINTS_$layer {*}\$hints\n"
    return $text
}

proc ::blesize::periphery::mask_hint {layer x1 y1 x2 y2} {
    return [mask_hints $layer [list [list $x1 $y1 $x2 $y2]]]
}

# The implant of each row, nfet or pfet, as a band from edge to edge round it.
proc ::blesize::periphery::implants {width rows} {
    set grow [::blesize::magic::rule implant_enclosure]
    set boxes [dict create NSDM {} PSDM {}]
    foreach row $rows {
        set layer [expr {[dict get $row type] eq "nfet_01v8_lvt" ? "NSDM" : "PSDM"}]
        dict lappend boxes $layer [list 0 [expr {[dict get $row y1] - $grow}] $width [expr {[dict get $row y2] + $grow}]]
    }
    set text ""
    dict for {layer list} $boxes {
        if {[llength $list]} {
            append text [mask_hints $layer $list]
        }
    }
    return $text
}

# An LVTN band round the gates of each pair of rows, from the lower to the upper, all in one property.
proc ::blesize::periphery::lvtn {width args} {
    if {[llength $args] == 0 || [llength $args] % 2} {
        error "lvtn takes pairs of a lower and an upper row"
    }
    set boxes {}
    foreach {lower upper} $args {
        lappend boxes [list 0 [expr {[dict get $lower y1] - 180}] $width [expr {[dict get $upper y2] + 180}]]
    }
    return [mask_hints LVTN $boxes]
}

# PORTS
proc ::blesize::periphery::port_use {port} {
    return [expr {$port eq "VDD" ? "power" : $port eq "VSS" ? "ground" : "signal"}]
}

# Labels the ports in order, given a dict of port -> {layer x1 y1 x2 y2}.
proc ::blesize::periphery::label_ports {ports pins} {
    set text ""
    set index 0
    foreach port $ports {
        if {![dict exists $pins $port]} {
            error "no pin for port $port"
        }
        append text [::blesize::magic::port $port [incr index] {*}[dict get $pins $port] [port_use $port]]
    }
    return $text
}

# Labels a strip's pins in order, each a list of name, layer, x1 y1 x2 y2 and use.
proc ::blesize::periphery::pin_labels {pins} {
    set text ""
    set index 0
    foreach pin $pins {
        lassign $pin name layer x1 y1 x2 y2 use
        append text [::blesize::magic::port $name [incr index] $layer $x1 $y1 $x2 $y2 $use]
    }
    return $text
}

# SCRIPT
# A cell's Magic script from its named steps, each a {title text} pair, ending with the fixed box
# and the saved cell and GDS, written from inside the folder.
proc ::blesize::periphery::script {cell title width height steps folder {paths {}}} {
    if {$height % 10 != 0 || $width % 10 != 0} {
        error "$cell: a box of $width by $height nm is off the 10 nm grid"
    }
    set text "# $cell layout, generated by blesize from $title\n"
    append text "if {\[tech name\] ne \"sky130A\"} { error \"$cell needs the sky130A technology, not \[tech name\]\" }\n"
    append text "drc off\nsnap internal\n"
    foreach path $paths {
        append text "addpath [list $path]\n"
    }
    append text "cellname create $cell\nload $cell\n"
    foreach {name part} $steps {
        append text "\n# [string toupper $name]\n" $part
    }
    append text "\n# SAVE\n"
    # FIXED_BBOX is read in the units that snap sets, so it is taken from a box given in um.
    append text [::blesize::magic::box 0 0 $width $height] "property FIXED_BBOX \[box values\]\n"
    # Magic renames a cell saved under a path, so both files are written from inside the folder.
    append text "set here \[pwd\]\ncd [list $folder]\nsave $cell\ngds write $cell.gds\ncd \$here\n"
    return $text
}
