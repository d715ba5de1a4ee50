namespace eval ::blesize::rf_write_rows {}

# FRAME
# The row cells are drawn to the bitcell row pitch with the same row levels, so that they abut with their
# wells and implants meeting. A decoder's right margin keeps its
# inner tracks a metal3 space off the next cell's ports. CUT_A and CUT_B, used only far right in the wordline
# cell, reach its right edge and the spacer's lines: tracks from its left edge would need an eleventh lane.
proc ::blesize::rf_write_rows::frame {cell height} {
    set sides [dict create]
    foreach port [set ::blesize::${cell}::ports] {
        if {$port in {VDD VSS}} {
            continue
        }
        set input [expr {[dict get [set ::blesize::${cell}::directions] $port] eq "in"}]
        set right [expr {$cell eq "rf_write_wordline" && (!$input || [dict exists [dict get [spacer] lines] $port])}]
        dict set sides $port [expr {$right ? "right" : "left"}]
    }
    return [dict create height $height rows {n 1200 p 1800} fingers {n 1200 p 1800} labels yes sides $sides margin [margin $cell]]
}

# Centres of the strip's metal2 lines in the left margin of each cell, in nm from the cell's left edge. The
# supply lines take a via on every rail; a signal line next to them keeps a via pitch off their vias. The
# VSS line's vias on the strip's bottom and top rails are wider, to stay inside the strip.
proc ::blesize::rf_write_rows::lines {cell} {
    return [dict get {
        rf_decoder_nor4 {VSS 230 VDD 600 T0 1020 T1 1370 T2 1720 T3 2070 F0 2420 F1 2770 F2 3120 F3 3470 RESET 3820}
        rf_write_wordline {VSS 230 VDD 600 WEA 1020 WEB1 1370}
    } $cell]
}

# The metal4 columns of a row: in a decoder's margin the via of DEC and that of RESET, in the wordline
# cell's margin the three columns that DECA, DECB and RESET take down to their tracks. The vias keep a
# metal3 enclosure inside the ports' tracks, which stop 150 nm short of the cells' edges.
proc ::blesize::rf_write_rows::columns {} {
    return {DEC 400 RESET 1030 wordline {400 1030 1660}}
}

proc ::blesize::rf_write_rows::margin {cell} {
    set last [expr {[tcl::mathfunc::max {*}[dict values [lines $cell]]] + 140 + 70}]
    if {$cell eq "rf_write_wordline"} {
        set last [expr {max($last, [lindex [dict get [columns] wordline] end] + 160 + 180)}]
    }
    return [dict create left $last right [expr {$cell eq "rf_decoder_nor4" ? 300 : 0}]]
}

# PORTS AND INSTANCES
proc ::blesize::rf_write_rows::check_words {words} {
    if {![string is integer -strict $words] || $words < 2 || $words > 16 || $words % 2} {
        error "rf_write_rows: words '$words' is not an even number from 2 to 16"
    }
}

proc ::blesize::rf_write_rows::ports {words} {
    check_words $words
    set ports {}
    foreach name {RTA RFA RTB RFB} {
        for {set bit 0} {$bit < 4} {incr bit} {
            lappend ports [list "$name\[$bit\]" in]
        }
    }
    foreach name {WEA WEB1 CUT_A CUT_B RESET} {
        lappend ports [list $name in]
    }
    foreach name {WWLA WWLAB WWLB WWLBB} {
        for {set word 0} {$word < $words} {incr word} {
            lappend ports [list "$name\[$word\]" out]
        }
    }
    lappend ports {VDD inout} {VSS inout}
    return $ports
}

proc ::blesize::rf_write_rows::check_port {port} {
    if {$port ni {A B}} {
        error "rf_write_rows: port '$port' is not A or B"
    }
}

# The rails that mismatch a word: input R<b> of its decoder takes the false rail of bit b where the bit is
# 1 and the true rail where it is 0, so that only the word's own address leaves every input low.
proc ::blesize::rf_write_rows::rails {word port} {
    check_port $port
    set rails [dict create]
    for {set bit 0} {$bit < 4} {incr bit} {
        dict set rails R$bit "R[expr {($word >> $bit) & 1 ? "F" : "T"}]$port\[$bit\]"
    }
    return $rails
}

proc ::blesize::rf_write_rows::decoder_nets {word port} {
    return [dict merge [rails $word $port] [dict create RESET RESET DEC "DEC$port\[$word\]" VDD VDD VSS VSS]]
}

proc ::blesize::rf_write_rows::wordline_nets {word} {
    set nets [dict create DECA "DECA\[$word\]" DECB "DECB\[$word\]"]
    foreach name {WEA WEB1 CUT_A CUT_B RESET VDD VSS} {
        dict set nets $name $name
    }
    foreach name {WWLA WWLAB WWLB WWLBB} {
        dict set nets $name "$name\[$word\]"
    }
    return $nets
}

proc ::blesize::rf_write_rows::decoder_name {word port} {
    return xdecoder${word}_[string tolower $port]
}

proc ::blesize::rf_write_rows::wordline_name {word} {
    return xwordline$word
}

# Each row is drawn as it is placed: word 0 at the bottom, the decoders of ports A and B, then the wordline
# cell. Nets join by label.
proc ::blesize::rf_write_rows::schematic {words {note ""}} {
    check_words $words
    set instances {}
    for {set word 0} {$word < $words} {incr word} {
        set y [expr {240 * ($words - 1 - $word)}]
        foreach port {A B} x {400 800} {
            lappend instances [dict create name [decoder_name $word $port] symbol rf_decoder_nor4 \
                x $x y $y nets [decoder_nets $word $port]]
        }
        lappend instances [dict create name [wordline_name $word] symbol rf_write_wordline x 1200 y $y \
            nets [wordline_nets $word]]
    }
    set symbols [dict create rf_decoder_nor4 [::blesize::build::ports_of rf_decoder_nor4] \
        rf_write_wordline [::blesize::build::ports_of rf_write_wordline]]
    return [::blesize::xschem::placed rf_write_rows [ports $words] $symbols $instances $note]
}

# ROWS
proc ::blesize::rf_write_rows::tile {bitcell_sizes} {
    set plan [::blesize::rf_bitcell::tile::plan [::blesize::rf_bitcell::tile::check_sizes $bitcell_sizes]]
    set tile [dict create height [dict get $plan height]]
    foreach name {WWLA WWLB WWLAB WWLBB} {
        dict set tile $name [dict get $plan tracks $name]
    }
    return $tile
}

proc ::blesize::rf_write_rows::place_y {tile word y} {
    set height [dict get $tile height]
    if {$word % 2} {
        return [expr {($word + 1) * $height - $y}]
    }
    return [expr {$word * $height + $y}]
}

proc ::blesize::rf_write_rows::place_box {tile word box} {
    lassign $box x1 y1 x2 y2
    set first [place_y $tile $word $y1]
    set second [place_y $tile $word $y2]
    return [list $x1 [expr {min($first, $second)}] $x2 [expr {max($first, $second)}]]
}

# PLANS
# The plans of both row cells as the drawer makes them, with the checks that the strip's routing needs:
# the cells are as high as the tile, every port of a decoder reaches its left edge, every input of the
# wordline cell its left edge and every output its right edge.
proc ::blesize::rf_write_rows::plans {decoder_sizes wordline_gates wordline_sizes tile} {
    set plans [dict create]
    foreach cell {rf_decoder_nor4 rf_write_wordline} gates [list [::blesize::rf_decoder_nor4::gates] $wordline_gates] \
            sizes [list $decoder_sizes $wordline_sizes] {
        set ports [set ::blesize::${cell}::ports]
        set checked [::blesize::gates::drawing::check_sizes $cell $gates $sizes]
        set frame [frame $cell [dict get $tile height]]
        set plan [::blesize::gates::drawing::plan $cell $ports $gates $checked $frame]
        if {[dict get $plan height] != [dict get $tile height]} {
            error "rf_write_rows: $cell is [dict get $plan height] nm high, the bitcell row [dict get $tile height] nm"
        }
        set width [dict get $plan width]
        set first [expr {[dict get [columns] DEC] - 190}]
        set reach [dict get [margin $cell] left]
        foreach port $ports {
            if {$port in {VDD VSS}} {
                continue
            }
            lassign [dict get $plan tracks $port] - x1 x2
            set side [dict get $frame sides $port]
            if {$side eq "left" ? $x1 > $first || $x2 < $reach : $x2 != $width} {
                error "rf_write_rows: the track of $cell's $port does not cross its $side margin"
            }
        }
        dict set plans $cell $plan
    }
    return $plans
}

proc ::blesize::rf_write_rows::level {plan net} {
    return [lindex [dict get $plan tracks $net] 0]
}

# METAL4
# In each row DECA runs from the port A decoder and DECB from the port B decoder to the wordline cell, and
# RESET from the port A decoder's RESET track to both other cells' RESET tracks, all over the cells in
# metal4, which the cells leave free. DECB and RESET stay on their decoder track levels; DECA climbs in the
# port A decoder's margin to a level clear of both. In the wordline cell's margin each net drops to its track
# in a column of its own; the columns are ordered so that no level crosses another net's drop.
proc ::blesize::rf_write_rows::metal4 {plans} {
    set decoder [dict get $plans rf_decoder_nor4]
    set wordline [dict get $plans rf_write_wordline]
    set height [dict get $decoder height]
    set width [dict get $decoder width]
    set columns [columns]
    set dec [dict get $columns DEC]
    set reset [dict get $columns RESET]
    set base [expr {2 * $width}]
    set pitch 630
    set low [::blesize::gates::drawing::lowest_track]
    set reset_y [level $decoder RESET]
    set dec_y [level $decoder DEC]
    set targets [dict create RESET [level $wordline RESET] DECA [level $wordline DECA] DECB [level $wordline DECB]]

    # LEVEL AND COLUMNS
    set candidates {}
    for {set y $low} {$y <= $height - $low} {incr y 5} {
        if {abs($y - $reset_y) >= $pitch && abs($y - $dec_y) >= $pitch} {
            lappend candidates [list [expr {abs($y - $dec_y)}] $y]
        }
    }
    set found {}
    foreach candidate [lsort -integer -index 0 $candidates] {
        set levels [dict create RESET $reset_y DECB $dec_y DECA [lindex $candidate 1]]
        foreach order {{RESET DECA DECB} {RESET DECB DECA} {DECA RESET DECB} {DECA DECB RESET} {DECB RESET DECA} {DECB DECA RESET}} {
            if {[clear $order $levels $targets $pitch]} {
                set found [list $levels $order]
                break
            }
        }
        if {[llength $found]} {
            break
        }
    }
    if {![llength $found]} {
        error "rf_write_rows: no metal4 level takes DECA past the RESET and DEC tracks of the decoders"
    }
    lassign $found levels order

    # WIRES
    set drops [dict create]
    foreach net $order x [dict get $columns wordline] {
        dict set drops $net [expr {$base + $x}]
    }
    set wires [list \
        [list RESET $reset $reset_y [dict get $drops RESET] $reset_y] \
        [list DECB [expr {$width + $dec}] $dec_y [dict get $drops DECB] $dec_y] \
        [list DECA $dec $dec_y $dec [dict get $levels DECA]] \
        [list DECA $dec [dict get $levels DECA] [dict get $drops DECA] [dict get $levels DECA]]]
    set vias [list [list RESET $reset $reset_y] [list RESET [expr {$width + $reset}] $reset_y] \
        [list DECA $dec $dec_y] [list DECB [expr {$width + $dec}] $dec_y]]
    foreach net {RESET DECA DECB} {
        set x [dict get $drops $net]
        lappend wires [list $net $x [dict get $levels $net] $x [dict get $targets $net]]
        lappend vias [list $net $x [dict get $targets $net]]
    }
    return [dict create wires $wires vias $vias]
}

# Whether no net's level crosses the drop of a net in a column left of its own, a metal4 pitch apart.
proc ::blesize::rf_write_rows::clear {order levels targets pitch} {
    foreach net $order {
        set level [dict get $levels $net]
        foreach other $order {
            if {$other eq $net} {
                break
            }
            set ends [list [dict get $levels $other] [dict get $targets $other]]
            if {$level > [tcl::mathfunc::min {*}$ends] - $pitch && $level < [tcl::mathfunc::max {*}$ends] + $pitch} {
                return 0
            }
        }
    }
    return 1
}

# SPACER
# Between the wordline cell and rf_array the strip draws a spacer with no wells or implants, so that the
# cells' implant and LVTN bands keep their spaces off the array's. Each wordline's track runs on to a via2,
# drops in metal2 and meets the tile's metal1 track, which runs to the edge. Its via1 sits 15 nm off that
# track, away from the neighbouring one, since the via's metal1 is 30 nm higher than a track. WWLBB takes the
# leftmost column, because its via under the VDD rail stands out towards WWLAB's track three columns on.
proc ::blesize::rf_write_rows::outputs {} {
    return {WWLBB -15 WWLA -15 WWLB 15 WWLAB -15}
}

proc ::blesize::rf_write_rows::spacer {} {
    return [dict create lines {CUT_A 350 CUT_B 700} first 1120 pitch 420 width 2950]
}

proc ::blesize::rf_write_rows::check_tile {tile} {
    dict with tile {}
    set rail [::blesize::periphery::rail_half]
    set gaps [list [expr {$WWLA - 145 - $rail}] [expr {$WWLB - $WWLA - 230}] [expr {$WWLAB - $WWLB - 290}] \
        [expr {$WWLBB - $WWLAB - 230}] [expr {$height - $rail - $WWLBB - 115}]]
    if {[tcl::mathfunc::min {*}$gaps] < 140} {
        error "rf_write_rows: the write wordline tracks of the tile, $WWLA $WWLB $WWLAB $WWLBB in $height nm, leave no metal1 space for their vias"
    }
    return $tile
}

# ROUTING
proc ::blesize::rf_write_rows::via2 {x y} {
    set text [::blesize::magic::paint via2 [expr {$x - 140}] [expr {$y - 140}] [expr {$x + 140}] [expr {$y + 140}]]
    append text [::blesize::magic::paint m2 [expr {$x - 140}] [expr {$y - 185}] [expr {$x + 140}] [expr {$y + 185}]]
    return $text
}

proc ::blesize::rf_write_rows::via3 {x y} {
    set text [::blesize::magic::paint via3 [expr {$x - 160}] [expr {$y - 160}] [expr {$x + 160}] [expr {$y + 160}]]
    append text [::blesize::magic::paint m4 [expr {$x - 165}] [expr {$y - 165}] [expr {$x + 165}] [expr {$y + 165}]]
    return $text
}

# A via1 on an edge rail, inside the strip: its metal1 and metal2 overlap it along the rail.
proc ::blesize::rf_write_rows::edge_via {x y} {
    set text [::blesize::magic::paint via1 [expr {$x - 130}] [expr {$y - 130}] [expr {$x + 130}] [expr {$y + 130}]]
    append text [::blesize::magic::paint m1 [expr {$x - 160}] [expr {$y - 130}] [expr {$x + 160}] [expr {$y + 130}]]
    append text [::blesize::magic::paint m2 [expr {$x - 160}] [expr {$y - 130}] [expr {$x + 160}] [expr {$y + 130}]]
    return $text
}

proc ::blesize::rf_write_rows::offsets {plans} {
    set width [dict get $plans rf_decoder_nor4 width]
    set wordline [expr {2 * $width}]
    return [dict create A 0 B $width wordline $wordline spacer [expr {$wordline + [dict get $plans rf_write_wordline width]}]]
}

# Every line of the strip as {net x cell group}: the lines in the margins of the port A and B decoders and
# of the wordline cell, then those of the spacer. Only port A's decoder has a RESET line; the other cells
# take RESET in metal4.
proc ::blesize::rf_write_rows::strip_lines {plans} {
    set offsets [offsets $plans]
    set found {}
    foreach {cell group} {rf_decoder_nor4 A rf_decoder_nor4 B rf_write_wordline wordline} {
        dict for {line x} [lines $cell] {
            if {[regexp {^([TF])([0-3])$} $line - rail bit]} {
                set net "R$rail$group\[$bit\]"
            } elseif {$line eq "RESET" && $group ne "A"} {
                continue
            } else {
                set net $line
            }
            lappend found [list $net [expr {[dict get $offsets $group] + $x}] $cell $group]
        }
    }
    dict for {net x} [dict get [spacer] lines] {
        lappend found [list $net [expr {[dict get $offsets spacer] + $x}] rf_write_wordline spacer]
    }
    return $found
}

# Every line runs the full height; a signal line takes a via2 onto the track of each row whose cell it
# feeds, a supply line a via1 on each of its rails. The tracks of the spacer's lines run on to them.
proc ::blesize::rf_write_rows::route_lines {plans tile words} {
    set height [dict get $tile height]
    set top [expr {$words * $height}]
    set start [dict get [offsets $plans] spacer]
    set text ""
    foreach line [strip_lines $plans] {
        lassign $line net x cell group
        set plan [dict get $plans $cell]
        append text [::blesize::magic::paint m2 [expr {$x - 70}] 0 [expr {$x + 70}] $top]
        if {$net in {VDD VSS}} {
            for {set rail [expr {$net eq "VSS" ? 0 : 1}]} {$rail <= $words} {incr rail 2} {
                if {$rail == 0 || $rail == $words} {
                    append text [edge_via $x [expr {$rail ? $top - 130 : 130}]]
                } else {
                    append text [::blesize::periphery::via1 $x [expr {$rail * $height}]]
                }
            }
            continue
        }
        for {set word 0} {$word < $words} {incr word} {
            set inputs [list $net]
            if {$cell eq "rf_decoder_nor4"} {
                set inputs [lmap {input other} [decoder_nets $word $group] {expr {$other eq $net ? $input : [continue]}}]
            }
            foreach input $inputs {
                set y [level $plan $input]
                if {$group eq "spacer"} {
                    append text [::blesize::magic::paint m3 {*}[place_box $tile $word [list $start [expr {$y - 165}] [expr {$x + 165}] [expr {$y + 165}]]]]
                }
                append text [via2 $x [place_y $tile $word $y]]
            }
        }
    }
    return $text
}

proc ::blesize::rf_write_rows::route_metal4 {plans tile words} {
    set routes [metal4 $plans]
    set text ""
    for {set word 0} {$word < $words} {incr word} {
        foreach wire [dict get $routes wires] {
            lassign $wire - x1 y1 x2 y2
            set box [list [expr {min($x1, $x2) - 165}] [expr {min($y1, $y2) - 165}] [expr {max($x1, $x2) + 165}] [expr {max($y1, $y2) + 165}]]
            append text [::blesize::magic::paint m4 {*}[place_box $tile $word $box]]
        }
        foreach via [dict get $routes vias] {
            lassign $via - x y
            append text [via3 $x [place_y $tile $word $y]]
        }
    }
    return $text
}

proc ::blesize::rf_write_rows::width {plans} {
    return [expr {2 * [dict get $plans rf_decoder_nor4 width] + [dict get $plans rf_write_wordline width] + [dict get [spacer] width]}]
}

proc ::blesize::rf_write_rows::route_outputs {plans tile words} {
    set wordline [dict get $plans rf_write_wordline]
    set start [dict get [offsets $plans] spacer]
    set width [width $plans]
    set height [dict get $tile height]
    set rail [::blesize::periphery::rail_half]
    set spacer [spacer]
    set text ""

    # RAILS
    for {set line 0} {$line <= $words} {incr line} {
        set y [expr {$line * $height}]
        append text [::blesize::magic::paint m1 $start [expr {$y - $rail}] $width [expr {$y + $rail}]]
    }

    # WORDLINES
    for {set word 0} {$word < $words} {incr word} {
        set column 0
        foreach {output shift} [outputs] {
            set x [expr {$start + [dict get $spacer first] + $column * [dict get $spacer pitch]}]
            set track [level $wordline $output]
            set target [dict get $tile $output]
            set via [expr {$target + $shift}]
            append text [::blesize::magic::paint m3 {*}[place_box $tile $word [list $start [expr {$track - 165}] [expr {$x + 165}] [expr {$track + 165}]]]]
            append text [via2 $x [place_y $tile $word $track]]
            if {$track != $via} {
                append text [::blesize::magic::paint m2 {*}[place_box $tile $word [list [expr {$x - 130}] [expr {min($track, $via)}] [expr {$x + 130}] [expr {max($track, $via)}]]]]
            }
            append text [::blesize::periphery::via1 $x [place_y $tile $word $via]]
            append text [::blesize::magic::paint m1 {*}[place_box $tile $word [list [expr {$x - 160}] [expr {$via - 130}] [expr {$x + 160}] [expr {$via + 130}]]]]
            append text [::blesize::magic::paint m1 {*}[place_box $tile $word [list [expr {$x - 160}] [expr {$target - 115}] $width [expr {$target + 115}]]]]
            incr column
        }
    }
    return $text
}

# PINS
# The lines at the bottom edge on metal2, the wordlines on metal1 at the right edge where rf_array takes them.
proc ::blesize::rf_write_rows::pins {plans tile words} {
    set places [dict create]
    foreach line [strip_lines $plans] {
        dict set places [lindex $line 0] [lindex $line 1]
    }
    set width [width $plans]
    set height [dict get $tile height]
    set pins {}
    foreach port [ports $words] {
        lassign $port name direction
        if {$direction eq "in"} {
            set x [dict get $places $name]
            lappend pins [list $name m2 [expr {$x - 70}] 40 [expr {$x + 70}] 180 signal]
        } elseif {$direction eq "out"} {
            regexp {^(\w+)\[(\d+)\]$} $name - wordline word
            set y [dict get $tile $wordline]
            lappend pins [list $name m1 {*}[place_box $tile $word [list [expr {$width - 180}] [expr {$y - 70}] [expr {$width - 40}] [expr {$y + 70}]]] signal]
        }
    }
    lappend pins [list VDD m1 40 [expr {$height - 100}] 180 [expr {$height - 20}] power]
    lappend pins [list VSS m1 40 20 180 100 ground]
    return $pins
}

# LAYOUT
proc ::blesize::rf_write_rows::layout {decoder_sizes wordline_gates wordline_sizes bitcell_sizes words {folder .}} {
    check_words $words
    set tile [check_tile [tile $bitcell_sizes]]
    set plans [plans $decoder_sizes $wordline_gates $wordline_sizes $tile]
    set height [dict get $tile height]
    set steps {}

    # PLACE CELLS
    set offsets [offsets $plans]
    set text ""
    for {set word 0} {$word < $words} {incr word} {
        set flip [expr {$word % 2 ? " v" : ""}]
        foreach {cell port name} [list rf_decoder_nor4 A [decoder_name $word A] rf_decoder_nor4 B [decoder_name $word B] \
                rf_write_wordline wordline [wordline_name $word]] {
            append text [::blesize::magic::point [dict get $offsets $port] [expr {$word * $height}]]
            append text "getcell $cell$flip\nidentify $name\n"
        }
    }
    lappend steps "rows" $text

    # ROUTE
    lappend steps "route metal2" [route_lines $plans $tile $words]
    lappend steps "route metal4" [route_metal4 $plans $tile $words]
    lappend steps "route wordlines" [route_outputs $plans $tile $words]

    # LABEL PINS
    lappend steps "label pins" [::blesize::periphery::pin_labels [pins $plans $tile $words]]

    return [::blesize::periphery::script rf_write_rows "the write decoders and wordline drivers of both ports, $words words" \
        [width $plans] [expr {$words * $height}] $steps $folder {../rf_decoder_nor4 ../rf_write_wordline}]
}
