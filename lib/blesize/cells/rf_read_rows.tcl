namespace eval ::blesize::rf_read_rows {}

# Centres of each port's metal2 lines, in nm from its cell's left edge. The input lines lie over their bars;
# the supply lines need none, since they meet the rails.
proc ::blesize::rf_read_rows::tracks {} {
    return {
        WCLK 440 PA0 780 PA1 1120 PA2 1460 PA3 1800 PB0 2140 PB1 2480 PB2 2820 PB3 3160
        VSS 3500 VDD 3840
    }
}

# PORTS AND INSTANCES
# Four PA lines and four PB lines select one of 16 words; rows pair about their rails as rf_array's do.
proc ::blesize::rf_read_rows::check_words {words} {
    if {![string is integer -strict $words] || $words < 2 || $words > 16 || $words % 2} {
        error "rf_read_rows: words '$words' is not an even number from 2 to 16"
    }
}

proc ::blesize::rf_read_rows::ports {words} {
    check_words $words
    set ports {{WCLK0 in} {WCLK1 in}}
    foreach name {PA0 PB0 PA1 PB1} {
        for {set line 0} {$line < 4} {incr line} {
            lappend ports [list "$name\[$line\]" in]
        }
    }
    foreach name {RWL0 RWL1} {
        for {set word 0} {$word < $words} {incr word} {
            lappend ports [list "$name\[$word\]" out]
        }
    }
    lappend ports {VDD inout} {VSS inout}
    return $ports
}

# The predecoded lines that select a word, by index: PA by its low two bits, PB by its high two.
proc ::blesize::rf_read_rows::selected {word} {
    return [dict create PA [expr {$word % 4}] PB [expr {$word / 4}]]
}

proc ::blesize::rf_read_rows::nets {word port} {
    set nets [dict create]
    dict for {input line} [selected $word] {
        dict set nets $input "$input$port\[$line\]"
    }
    return [dict merge $nets [dict create WCLK WCLK$port RWL "RWL$port\[$word\]" VDD VDD VSS VSS]]
}

proc ::blesize::rf_read_rows::instance_name {word port} {
    return xword${word}_port$port
}

# Each row is drawn as it is placed: word 0 at the bottom, port 0 on the left. Nets join by label, as in
# rf_array.
proc ::blesize::rf_read_rows::schematic {words {note ""}} {
    set instances {}
    for {set word 0} {$word < $words} {incr word} {
        foreach port {0 1} {
            lappend instances [dict create name [instance_name $word $port] symbol rf_read_wordline \
                x [expr {400 + 400 * $port}] y [expr {200 * ($words - 1 - $word)}] nets [nets $word $port]]
        }
    }
    set symbols [dict create rf_read_wordline [::blesize::build::ports_of rf_read_wordline]]
    return [::blesize::xschem::placed rf_read_rows [ports $words] $symbols $instances $note]
}

# ROWS
proc ::blesize::rf_read_rows::tile {bitcell_sizes} {
    set plan [::blesize::rf_bitcell::tile::plan [::blesize::rf_bitcell::tile::check_sizes $bitcell_sizes]]
    return [dict create height [dict get $plan height] RWL0 [dict get $plan tracks RWL0] RWL1 [dict get $plan tracks RWL1]]
}

# A height inside a word's cell, in the strip's coordinates. Odd words are mirrored about the VDD rail that
# they share with the word below.
proc ::blesize::rf_read_rows::place_y {tile word y} {
    set height [dict get $tile height]
    if {$word % 2} {
        return [expr {($word + 1) * $height - $y}]
    }
    return [expr {$word * $height + $y}]
}

proc ::blesize::rf_read_rows::place_box {tile word box} {
    lassign $box x1 y1 x2 y2
    set first [place_y $tile $word $y1]
    set second [place_y $tile $word $y2]
    return [list $x1 [expr {min($first, $second)}] $x2 [expr {max($first, $second)}]]
}

# ROUTING
# Port 1's RWL leaves its cell on the RWL0 track, drops to the RWL1 track at the right edge of port 0's
# cell, where that cell's RWL line stops short, and runs over port 0's cell to the strip's left edge.
proc ::blesize::rf_read_rows::route_wordlines {tile width words} {
    dict with tile {}
    set text ""
    for {set word 0} {$word < $words} {incr word} {
        append text [::blesize::magic::paint m1 {*}[place_box $tile $word [list 0 [expr {$RWL1 - 115}] $width [expr {$RWL1 + 115}]]]]
        append text [::blesize::magic::paint m1 {*}[place_box $tile $word [list [expr {$width - 260}] [expr {$RWL1 - 115}] $width [expr {$RWL0 + 115}]]]]
    }
    return $text
}

# One via per cell and input, on its bar under the selected line; the supply lines take a via on every rail.
proc ::blesize::rf_read_rows::route_lines {plan tile words} {
    set tracks [tracks]
    set width [dict get $plan width]
    set height [dict get $tile height]
    set top [expr {$words * $height}]
    set bars [::blesize::rf_read_wordline::drawing::bars $plan]
    set text ""
    foreach port {0 1} {
        set offset [expr {$port * $width}]
        dict for {name x} $tracks {
            append text [::blesize::rf_read_heads::line [expr {$offset + $x}] 0 $top]
        }
        for {set word 0} {$word < $words} {incr word} {
            set chosen {WCLK WCLK}
            dict for {input line} [selected $word] {
                dict set chosen $input $input$line
            }
            dict for {input track} $chosen {
                lassign [dict get $bars $input] - y1 - y2
                set y [place_y $tile $word [expr {($y1 + $y2) / 2}]]
                append text [::blesize::rf_read_heads::via [expr {$offset + [dict get $tracks $track]}] $y]
            }
        }
        for {set rail 0} {$rail <= $words} {incr rail} {
            set net [expr {$rail % 2 ? "VDD" : "VSS"}]
            append text [::blesize::rf_read_heads::via [expr {$offset + [dict get $tracks $net]}] [expr {$rail * $height}]]
        }
    }
    return $text
}

# Each row's LVTN bands, which start inside the cells' left edges, joined across the boundary between the
# ports.
proc ::blesize::rf_read_rows::join_bands {plan tile words} {
    set width [dict get $plan width]
    set boxes {}
    for {set word 0} {$word < $words} {incr word} {
        foreach band [::blesize::rf_read_wordline::drawing::lvtn_bands $plan] {
            lassign $band y1 y2
            lappend boxes [place_box $tile $word [list $width $y1 [expr {$width + [::blesize::rf_read_wordline::drawing::lvtn_inset]}] $y2]]
        }
    }
    return [::blesize::periphery::mask_hints LVTN $boxes]
}

# PINS
# The lines at the bottom edge on metal2, the wordlines at the left edge on metal1, where rf_array takes them.
proc ::blesize::rf_read_rows::pins {plan tile words} {
    set tracks [tracks]
    set width [dict get $plan width]
    set pins {}
    foreach port {0 1} {
        set x [expr {$port * $width + [dict get $tracks WCLK]}]
        lappend pins [list WCLK$port m2 [expr {$x - 70}] 40 [expr {$x + 70}] 180 signal]
    }
    foreach {port input} {0 PA 0 PB 1 PA 1 PB} {
        for {set line 0} {$line < 4} {incr line} {
            set x [expr {$port * $width + [dict get $tracks $input$line]}]
            lappend pins [list "$input$port\[$line\]" m2 [expr {$x - 70}] 40 [expr {$x + 70}] 180 signal]
        }
    }
    foreach port {0 1} {
        set y [dict get $tile RWL$port]
        for {set word 0} {$word < $words} {incr word} {
            lappend pins [list "RWL$port\[$word\]" m1 {*}[place_box $tile $word [list 40 [expr {$y - 70}] 180 [expr {$y + 70}]]] signal]
        }
    }
    set height [dict get $tile height]
    lappend pins [list VDD m1 40 [expr {$height - 100}] 180 [expr {$height - 20}] power]
    lappend pins [list VSS m1 40 20 180 100 ground]
    return $pins
}

# LAYOUT
proc ::blesize::rf_read_rows::layout {wordline_sizes bitcell_sizes words {folder .}} {
    check_words $words
    set tile [tile $bitcell_sizes]
    set plan [::blesize::rf_read_wordline::drawing::plan [::blesize::rf_read_wordline::drawing::check_sizes $wordline_sizes] $tile]
    set width [dict get $plan width]
    set steps {}

    # PLACE CELLS
    set text ""
    for {set word 0} {$word < $words} {incr word} {
        foreach port {0 1} {
            append text [::blesize::magic::point [expr {$port * $width}] [expr {$word * [dict get $tile height]}]]
            append text "getcell rf_read_wordline[expr {$word % 2 ? " v" : ""}]\n"
            append text "identify [instance_name $word $port]\n"
        }
    }
    lappend steps "rows" $text

    # ROUTE
    lappend steps "route metal1" [route_wordlines $tile $width $words]
    lappend steps "route metal2" [route_lines $plan $tile $words]
    lappend steps "join bands" [join_bands $plan $tile $words]

    # LABEL PINS
    lappend steps "label pins" [::blesize::periphery::pin_labels [pins $plan $tile $words]]

    return [::blesize::periphery::script rf_read_rows "the read wordline drivers of both ports, $words words" \
        [expr {2 * $width}] [expr {$words * [dict get $tile height]}] $steps $folder {../rf_read_wordline}]
}
