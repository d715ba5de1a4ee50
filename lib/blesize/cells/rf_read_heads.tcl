namespace eval ::blesize::rf_read_heads {
    variable width 4490
}

# Centres of the strip's metal2 tracks, in nm from a column's left edge. RBL0 and RBL1 are the array's.
proc ::blesize::rf_read_heads::tracks {} {
    return {RBL0 640 RBL1 2220 SENSE0 2900 SENSE1 3300 Q0 1900 Q1 2340}
}

# Supply lines in metal2, {net x1 x2}, as the array's shields: the one at the left edge and the VDD line
# run the whole strip and join its rails, the right VSS line shields RBL1 up to the latches.
proc ::blesize::rf_read_heads::straps {} {
    return {{VSS 0 140} {VDD 1360 1500} {VSS 2490 2630}}
}

# PORTS AND INSTANCES
proc ::blesize::rf_read_heads::check_bits {bits} {
    if {![string is integer -strict $bits] || $bits < 1} {
        error "rf_read_heads: bits '$bits' is not a positive whole number"
    }
}

proc ::blesize::rf_read_heads::ports {bits} {
    check_bits $bits
    set ports {{PCHB0 in} {PCHB1 in} {RCLKD0 in} {RCLKD1 in}}
    foreach {name direction} {RBL0 inout RBL1 inout R0_DATA out R1_DATA out} {
        for {set bit 0} {$bit < $bits} {incr bit} {
            lappend ports [list "$name\[$bit\]" $direction]
        }
    }
    lappend ports {VDD inout} {VSS inout}
    return $ports
}

# Bottom to top: the sense cells of ports 0 and 1, then the latches of ports 0 and 1, every second row
# mirrored so that neighbouring rows share their rails; the bottom edge is VSS.
proc ::blesize::rf_read_heads::rows {sense_plan latch_plan} {
    set sense [dict get $sense_plan height]
    set latch [dict get $latch_plan height]
    return [list \
        [dict create cell rf_read_sense instance xsense0 y 0 height $sense flip 0] \
        [dict create cell rf_read_sense instance xsense1 y $sense height $sense flip 1] \
        [dict create cell rf_read_latch instance xlatch0 y [expr {2 * $sense}] height $latch flip 0] \
        [dict create cell rf_read_latch instance xlatch1 y [expr {2 * $sense + $latch}] height $latch flip 1]]
}

# A height inside a row's cell, in the strip's coordinates.
proc ::blesize::rf_read_heads::place_y {row y} {
    if {[dict get $row flip]} {
        return [expr {[dict get $row y] + [dict get $row height] - $y}]
    }
    return [expr {[dict get $row y] + $y}]
}

# The centre heights of the metal1 bars and lines in the strip: each row's lines and its rails.
proc ::blesize::rf_read_heads::heights {sense_plan latch_plan} {
    lassign [rows $sense_plan $latch_plan] sense0 sense1 latch0 latch1
    set sense_bars [::blesize::rf_read_sense::drawing::bars $sense_plan]
    set latch_bars [::blesize::rf_read_latch::drawing::bars $latch_plan]
    set middle {{box} {expr {([lindex $box 1] + [lindex $box 3]) / 2}}}
    set heights [dict create]
    foreach port {0 1} {
        set sense [set sense$port]
        set latch [set latch$port]
        dict set heights RBL$port [place_y $sense [apply $middle [dict get $sense_bars RBL]]]
        dict set heights SENSE$port [place_y $sense [apply $middle [dict get $sense_bars SENSE]]]
        dict set heights PCHB$port [place_y $sense [dict get $sense_plan lines PCHB]]
        dict set heights D$port [place_y $latch [apply $middle [dict get $latch_bars D]]]
        dict set heights Q$port [place_y $latch [apply $middle [dict get $latch_bars Q]]]
        dict set heights RCLKD$port [place_y $latch [dict get $latch_plan levels CLK]]
    }
    dict set heights top [expr {[dict get $latch1 y] + [dict get $latch1 height]}]
    dict set heights VSS [list 0 [dict get $latch0 y] [dict get $heights top]]
    dict set heights VDD [list [dict get $sense1 y] [dict get $latch1 y]]
    return $heights
}

proc ::blesize::rf_read_heads::instance_name {row bit} {
    return [dict get $row instance]_bit$bit
}

# ROUTING
proc ::blesize::rf_read_heads::line {x y1 y2} {
    set half [expr {[::blesize::magic::rule m2_width] / 2}]
    return [::blesize::magic::paint m2 [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]]
}

# A via1 on a metal1 rail or bar, its metal1 pad stretched along the rail.
proc ::blesize::rf_read_heads::via {x y} {
    set half [expr {[::blesize::magic::rule via] / 2}]
    set long [expr {$half + [::blesize::magic::rule via_enclosure_end]}]
    set text [::blesize::magic::paint m1 [expr {$x - $long}] [expr {$y - $half}] [expr {$x + $long}] [expr {$y + $half}]]
    append text [::blesize::periphery::via1 $x $y]
    return $text
}

# One column's metal2: the read bitlines from the bottom edge to their sense cells between their
# supply lines, each sense output up to its latch's D bar and each latch output up to the top edge.
proc ::blesize::rf_read_heads::route_column {heights offset} {
    set tracks [tracks]
    set top [dict get $heights top]
    set text ""

    # SUPPLY LINES
    set long [expr {[::blesize::magic::rule via] / 2 + [::blesize::magic::rule via_enclosure_end]}]
    foreach strap [straps] {
        lassign $strap net x1 x2
        set end [expr {$x1 == 0 || $net eq "VDD" ? $top : [lindex [dict get $heights VSS] 1]}]
        append text [::blesize::magic::paint m2 [expr {$offset + $x1}] 0 [expr {$offset + $x2}] $end]
        # The via keeps its metal1 pad inside the column, as the array's do.
        set x [expr {$offset + max(($x1 + $x2) / 2, $long)}]
        foreach y [dict get $heights $net] {
            if {$y <= $end} {
                append text [via $x $y]
            }
        }
    }

    # BITLINES, SENSE OUTPUTS AND DATA
    foreach {track from to} [list RBL0 0 RBL0 RBL1 0 RBL1 SENSE0 SENSE0 D0 SENSE1 SENSE1 D1 Q0 Q0 top Q1 Q1 top] {
        set x [expr {$offset + [dict get $tracks $track]}]
        set y1 [expr {$from eq "0" ? 0 : [dict get $heights $from]}]
        set y2 [dict get $heights $to]
        append text [line $x $y1 $y2]
        foreach y [list $y1 $y2] end [list $from $to] {
            if {$end ni {0 top}} {
                append text [::blesize::periphery::via1 $x $y]
            }
        }
    }
    return $text
}

# PINS
# Bitlines at the bottom edge and data at the top edge on metal2, the row lines and supplies on
# metal1 at the left edge.
proc ::blesize::rf_read_heads::pins {heights bits} {
    set width $::blesize::rf_read_heads::width
    set tracks [tracks]
    set top [dict get $heights top]
    set pins {}
    foreach port {PCHB0 PCHB1 RCLKD0 RCLKD1} {
        set y [dict get $heights $port]
        lappend pins [list $port m1 40 [expr {$y - 70}] 180 [expr {$y + 70}] signal]
    }
    foreach {name track edge} {RBL0 RBL0 bottom RBL1 RBL1 bottom R0_DATA Q0 top R1_DATA Q1 top} {
        for {set bit 0} {$bit < $bits} {incr bit} {
            set x [expr {$bit * $width + [dict get $tracks $track]}]
            set y1 [expr {$edge eq "bottom" ? 40 : $top - 180}]
            lappend pins [list "$name\[$bit\]" m2 [expr {$x - 70}] $y1 [expr {$x + 70}] [expr {$y1 + 140}] signal]
        }
    }
    set y [lindex [dict get $heights VDD] 0]
    lappend pins [list VDD m1 40 [expr {$y - 100}] 180 [expr {$y - 20}] power]
    lappend pins [list VSS m1 40 20 180 100 ground]
    return $pins
}

# LAYOUT
proc ::blesize::rf_read_heads::layout {sense_sizes latch_sizes bits {folder .}} {
    variable width
    check_bits $bits
    set sense_plan [::blesize::rf_read_sense::drawing::plan [::blesize::rf_read_sense::drawing::check_sizes $sense_sizes]]
    set latch_plan [::blesize::rf_read_latch::drawing::plan [::blesize::rf_read_latch::drawing::check_sizes $latch_sizes]]
    set heights [heights $sense_plan $latch_plan]
    set steps {}

    # PLACE CELLS
    foreach row [rows $sense_plan $latch_plan] {
        set text ""
        for {set bit 0} {$bit < $bits} {incr bit} {
            append text [::blesize::magic::point [expr {$bit * $width}] [dict get $row y]]
            append text "getcell [dict get $row cell][expr {[dict get $row flip] ? " v" : ""}]\n"
            append text "identify [instance_name $row $bit]\n"
        }
        lappend steps "[dict get $row instance] row" $text
    }

    # ROUTE
    set text ""
    for {set bit 0} {$bit < $bits} {incr bit} {
        append text [route_column $heights [expr {$bit * $width}]]
    }
    lappend steps "route metal2" $text

    # LABEL PINS
    lappend steps "label pins" [::blesize::periphery::pin_labels [pins $heights $bits]]

    return [::blesize::periphery::script rf_read_heads "the bitline heads and read latches, $bits columns" \
        [expr {$bits * $width}] [dict get $heights top] $steps $folder {../rf_read_sense ../rf_read_latch}]
}
