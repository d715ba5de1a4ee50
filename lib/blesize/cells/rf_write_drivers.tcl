namespace eval ::blesize::rf_write_drivers {
    variable width 4490
}

# Centres of the strip's metal2 tracks, in nm from a column's left edge. WBLA and WBLB are the array's;
# the data lines and the supply straps keep a metal2 space off the array's read bitlines and shields,
# which end on the strip's top edge. LINK is the driver's own, between its decks.
proc ::blesize::rf_write_drivers::tracks {} {
    return {WBLA 2900 WBLB 4160 DA 1700 DB 2300 VSS 1035 VDD 500 LINK 3500}
}

# The array's columns, from the plan of its tile, that the strip meets on its top edge: the write
# bitlines on the strip's tracks, and the read bitlines and shields, which end there, a metal2 space off
# the VSS strap's via pad. The VSS shields have via pads on the edge, placed as
# rf_bitcell::tile::shield_bitlines places them.
proc ::blesize::rf_write_drivers::check_tile {tile} {
    variable width
    set tracks [tracks]
    if {[dict get $tile width] != $width} {
        error "rf_write_drivers: the bitcell is [dict get $tile width] nm wide, not the strip's column of $width nm"
    }
    foreach bitline {WBLA WBLB} {
        if {[dict get $tile columns $bitline] != [dict get $tracks $bitline]} {
            error "rf_write_drivers: the array's $bitline is at [dict get $tile columns $bitline] nm, not on the strip's track at\
                [dict get $tracks $bitline] nm"
        }
    }
    set lines [list RBL0 [dict get $tile columns RBL0] 70 RBL1 [dict get $tile columns RBL1] 70]
    foreach shield [dict get $tile shields] {
        lassign $shield net x1 x2
        if {$net eq "VSS"} {
            lappend lines "$net shield" [expr {min(max(($x1 + $x2) / 2, 160), $width - 160)}] 130
        } else {
            lappend lines "$net shield" [expr {($x1 + $x2) / 2}] 70
        }
    }
    check_clear [dict get $tracks VSS] $lines
}

# The VSS strap's via pad at x keeps a metal2 space off each line, given as {NAME CENTRE HALF_WIDTH ...}.
proc ::blesize::rf_write_drivers::check_clear {x lines} {
    set pad [expr {[::blesize::magic::rule via] / 2}]
    foreach {name centre half} $lines {
        if {abs($x - $centre) < $half + [::blesize::magic::rule m2_space] + $pad} {
            error "rf_write_drivers: the array's $name at $centre nm is too near the VSS strap at $x nm"
        }
    }
}

# PORTS AND INSTANCES
proc ::blesize::rf_write_drivers::check_bits {bits} {
    if {![string is integer -strict $bits] || $bits < 1} {
        error "rf_write_drivers: bits '$bits' is not a positive whole number"
    }
}

proc ::blesize::rf_write_drivers::ports {bits} {
    check_bits $bits
    set ports {}
    foreach {name direction} {DA in DB in WBLA out WBLB out} {
        for {set bit 0} {$bit < $bits} {incr bit} {
            lappend ports [list "$name\[$bit\]" $direction]
        }
    }
    lappend ports {VDD inout} {VSS inout}
    return $ports
}

proc ::blesize::rf_write_drivers::instance_name {bit port} {
    return xdriver${bit}_[string tolower $port]
}

proc ::blesize::rf_write_drivers::nets {bit port} {
    return [dict create D "D$port\[$bit\]" WBL "WBL$port\[$bit\]" VDD VDD VSS VSS]
}

# Port A's driver in the bottom row, port B's mirrored above it under the array, so that the rows share
# their middle rail and the top edge is VSS, as the array's bottom edge.
proc ::blesize::rf_write_drivers::rows {plan} {
    set height [dict get $plan height]
    return [list [dict create port A y 0 height $height flip 0] [dict create port B y $height height $height flip 1]]
}

proc ::blesize::rf_write_drivers::place_y {row y} {
    if {[dict get $row flip]} {
        return [expr {[dict get $row y] + [dict get $row height] - $y}]
    }
    return [expr {[dict get $row y] + $y}]
}

# The centre height of each row's D and WBL bars in the strip, and the heights of its rails.
proc ::blesize::rf_write_drivers::heights {plan} {
    set bars [::blesize::rf_write_driver::drawing::bars $plan]
    set rails [::blesize::rf_write_driver::drawing::rails $plan]
    set heights [dict create VSS {} VDD {}]
    foreach row [rows $plan] {
        foreach bar {D WBL} {
            lassign [dict get $bars $bar] - y1 - y2
            dict set heights $bar[dict get $row port] [place_y $row [expr {($y1 + $y2) / 2}]]
        }
        dict for {net list} $rails {
            foreach y $list {
                set y [place_y $row $y]
                if {$y ni [dict get $heights $net]} {
                    dict lappend heights $net $y
                }
            }
        }
    }
    dict set heights top [expr {2 * [dict get $plan height]}]
    return $heights
}

# SCHEMATIC
proc ::blesize::rf_write_drivers::schematic {bits {note ""}} {
    set instances {}
    for {set bit 0} {$bit < $bits} {incr bit} {
        foreach port {A B} y {400 200} {
            lappend instances [dict create name [instance_name $bit $port] symbol rf_write_driver \
                x [expr {400 + 320 * $bit}] y $y nets [nets $bit $port]]
        }
    }
    set symbols [dict create rf_write_driver [::blesize::build::ports_of rf_write_driver]]
    return [::blesize::xschem::placed rf_write_drivers [ports $bits] $symbols $instances $note]
}

# ROUTING
proc ::blesize::rf_write_drivers::line {x y1 y2} {
    set half [expr {[::blesize::magic::rule m2_width] / 2}]
    return [::blesize::magic::paint m2 [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]]
}

# A supply strap in metal2 at x with a via on each rail at the given heights; the vias on the rails of
# the bottom and top edges sit inside their mcon bands, so that no metal2 comes near the array's.
proc ::blesize::rf_write_drivers::strap {x rails top} {
    set heights [lmap y [lsort -integer $rails] {expr {$y == 0 ? 290 : $y == $top ? $top - 290 : $y}}]
    set text [line $x [lindex $heights 0] [lindex $heights end]]
    foreach y $heights {
        append text [::blesize::periphery::via1 $x $y]
    }
    return $text
}

# One column's metal2: each data line from the bottom edge to its driver's D bar, each driver's WBL bar
# up to the top edge, a VSS strap from the bottom rail to the top rail and, where the rows have VDD
# rails of their own, a VDD strap over those.
proc ::blesize::rf_write_drivers::route_column {heights offset} {
    set tracks [tracks]
    set top [dict get $heights top]
    set text ""

    # DATA AND BITLINES
    foreach port {A B} {
        set x [expr {$offset + [dict get $tracks D$port]}]
        set y [dict get $heights D$port]
        append text [line $x 0 $y] [::blesize::periphery::via1 $x $y]
        set x [expr {$offset + [dict get $tracks WBL$port]}]
        set y [dict get $heights WBL$port]
        append text [line $x $y $top] [::blesize::periphery::via1 $x $y]
    }

    # SUPPLY STRAPS
    # A driver of two decks joins its own VSS rails, so the VSS strap lands on the edges' rails only.
    append text [strap [expr {$offset + [dict get $tracks VSS]}] [list 0 $top] $top]
    if {[llength [dict get $heights VDD]] > 1} {
        append text [strap [expr {$offset + [dict get $tracks VDD]}] [dict get $heights VDD] $top]
    }
    return $text
}

# PINS
# Data at the bottom edge and bitlines at the top edge on metal2, the supplies on metal1 at the left edge.
proc ::blesize::rf_write_drivers::pins {heights bits} {
    variable width
    set tracks [tracks]
    set top [dict get $heights top]
    set pins {}
    foreach {name track edge} {DA DA bottom DB DB bottom WBLA WBLA top WBLB WBLB top} {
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
proc ::blesize::rf_write_drivers::layout {gates sizes bitcell bits {folder .}} {
    variable width
    check_bits $bits
    check_tile [::blesize::rf_bitcell::tile::plan [::blesize::rf_bitcell::tile::check_sizes $bitcell]]
    set plan [::blesize::rf_write_driver::drawing::plan $gates [::blesize::rf_write_driver::drawing::check_sizes $gates $sizes]]
    set heights [heights $plan]
    set steps {}

    # PLACE CELLS
    foreach row [rows $plan] {
        set text ""
        for {set bit 0} {$bit < $bits} {incr bit} {
            append text [::blesize::magic::point [expr {$bit * $width}] [dict get $row y]]
            append text "getcell rf_write_driver[expr {[dict get $row flip] ? " v" : ""}]\n"
            append text "identify [instance_name $bit [dict get $row port]]\n"
        }
        lappend steps "port [dict get $row port] row" $text
    }

    # ROUTE
    set text ""
    for {set bit 0} {$bit < $bits} {incr bit} {
        append text [route_column $heights [expr {$bit * $width}]]
    }
    lappend steps "route metal2" $text

    # LABEL PINS
    lappend steps "label pins" [::blesize::periphery::pin_labels [pins $heights $bits]]

    return [::blesize::periphery::script rf_write_drivers "the write drivers of both ports, $bits columns" \
        [expr {$bits * $width}] [dict get $heights top] $steps $folder {../rf_write_driver}]
}
