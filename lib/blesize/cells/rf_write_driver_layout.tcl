namespace eval ::blesize::rf_write_driver {}
namespace eval ::blesize::rf_write_driver::drawing {}

# SIZES
# The inverters of the chain in order from D, as the gate list gives them.
proc ::blesize::rf_write_driver::drawing::stages {gates} {
    set stages {}
    foreach gate [::blesize::gates::check $gates] {
        if {[dict get $gate kind] ne "inv"} {
            error "rf_write_driver: gate [dict get $gate name] is a [dict get $gate kind], not an inverter"
        }
        lappend stages [dict get $gate name]
    }
    if {[llength $stages] < 2 || [llength $stages] % 2} {
        error "rf_write_driver: [llength $stages] inverters are not an even count of two or more"
    }
    return $stages
}

proc ::blesize::rf_write_driver::drawing::limits {stages} {
    set limits [dict create]
    foreach stage $stages {
        dict set limits ${stage}_n {type nfet w {0.42 8.0} l {0.15 0.5}}
        dict set limits ${stage}_p {type pfet w {0.42 16.0} l {0.35 0.7}}
    }
    return $limits
}

proc ::blesize::rf_write_driver::drawing::check_sizes {gates sizes} {
    return [::blesize::periphery::check_sizes rf_write_driver [limits [stages $gates]] $sizes]
}

# FINGERS
# The fingers of a stage for fingers of about reach nm: as many as the wider device needs, but no
# more than the narrower one can be split into, so that every nfet finger has a pfet finger above it.
proc ::blesize::rf_write_driver::drawing::finger_count {sizes stage reach} {
    set wn [dict get $sizes ${stage}_n w]
    set wp [dict get $sizes ${stage}_p w]
    set count [expr {max(($wn + $reach - 1) / $reach, ($wp + $reach - 1) / $reach)}]
    return [expr {max(1, min($count, min($wn, $wp) / 420))}]
}

# A row of terminals and gates: a stage's fingers alternate between supply (S) and output (O)
# terminals. Each stage starts on a supply terminal, which it shares with the stage before when that
# stage ends on one; otherwise the diffusion breaks. Only the first stage starts on its output when
# its count is odd, so that its last terminal is a supply for the second. Returns the items, each
# {term KIND INDEX STAGE}, {gate STAGE FINGER} or break.
proc ::blesize::rf_write_driver::drawing::terminals {stages counts} {
    set items {}
    set last ""
    set index 0
    foreach stage $stages count $counts {
        set start [expr {$last eq "" && $count % 2 ? "O" : "S"}]
        if {$last ne "S"} {
            if {$last ne ""} {
                lappend items break
            }
            lappend items [list term $start [incr index] $stage]
        }
        set kind $start
        for {set finger 1} {$finger <= $count} {incr finger} {
            lappend items [list gate $stage $finger]
            set kind [expr {$kind eq "S" ? "O" : "S"}]
            lappend items [list term $kind [incr index] $stage]
        }
        set last $kind
    }
    return $items
}

proc ::blesize::rf_write_driver::drawing::terminal_name {item} {
    lassign $item - kind index
    return $kind$index
}

# The element lists of each diffusion of the row, nfets and pfets, with their lengths aligned.
proc ::blesize::rf_write_driver::drawing::segments {gates_n gates_p items} {
    set segments {}
    set run {}
    foreach item [concat $items break] {
        if {$item ne "break"} {
            lappend run $item
            continue
        }
        set elements_n {}
        set elements_p {}
        set last [expr {[llength $run] - 1}]
        for {set i 0} {$i <= $last} {incr i} {
            set item [lindex $run $i]
            if {[lindex $item 0] eq "gate"} {
                lassign $item - stage finger
                lappend elements_n [list gate ${stage}_n.$finger]
                lappend elements_p [list gate ${stage}_p.$finger]
            } else {
                set kind [expr {$i == 0 || $i == $last ? "end" : "contact"}]
                lappend elements_n [list $kind [terminal_name $item]]
                lappend elements_p [list $kind [terminal_name $item]]
            }
        }
        lappend segments [::blesize::periphery::aligned $gates_n $elements_n $gates_p $elements_p]
        set run {}
    }
    return $segments
}

proc ::blesize::rf_write_driver::drawing::row_span {gates_p segments} {
    set length [expr {([llength $segments] - 1) * [::blesize::magic::rule diff_space]}]
    foreach segment $segments {
        incr length [::blesize::periphery::row_length $gates_p [lindex $segment 1]]
    }
    return $length
}

# DECKS
# A deck, drawn from its VSS edge at y = 0: the VSS rail and substrate tap, the nfet row, a channel, the
# pfet row and the n-well tap under the VDD rail. A run of inverters stands left to right in its pair of
# rows, each finger's gate a poly column across the channel. The channel holds two levels: on the lower
# the first stage's gate bar and its contact under the input bar in metal1, on the upper the other
# stages' gate bars and contacts, the li1 bars that join each stage's outputs to the next stage's
# contact, and the output bar in metal1. Fingers are made as short as lets the row fit the column.
# Returns the deck, or nothing where the run does not fit.
proc ::blesize::rf_write_driver::drawing::deck {sizes stages input output} {
    set width $::blesize::rf_write_drivers::width
    set x0 180
    set n nfet_01v8_lvt
    set p pfet_01v8_lvt
    set room [expr {$width - 2 * $x0}]

    # FINGERS
    set fitted 0
    for {set reach 420} {$reach <= [::blesize::periphery::finger_limit]} {incr reach 10} {
        set counts [lmap stage $stages {finger_count $sizes $stage $reach}]
        set gates_n [dict create]
        set gates_p [dict create]
        set fit 1
        foreach stage $stages count $counts {
            foreach type {n p} {
                set gates [::blesize::periphery::finger_gates $sizes ${stage}_$type $count]
                if {[tcl::mathfunc::max {*}[lmap {name gate} $gates {dict get $gate w}]] > [::blesize::periphery::finger_limit]} {
                    set fit 0
                }
                set gates_$type [dict merge [set gates_$type] $gates]
            }
        }
        set items [terminals $stages $counts]
        set segments [segments $gates_n $gates_p $items]
        if {$fit && [row_span $gates_p $segments] <= $room} {
            set fitted 1
            break
        }
    }
    if {!$fitted} {
        return {}
    }

    # ROWS
    set floor [::blesize::periphery::edge_reach bottom]
    set ntop [expr {$floor + [tcl::mathfunc::max {*}[lmap {name gate} $gates_n {dict get $gate w}]]}]
    # The lower level's li1 keeps a space off the nfet contacts, which reach 20 nm into the channel.
    set level_d [expr {$ntop + 20 + 170 + 80}]
    set level_g [expr {$level_d + 250 + 170 + 80}]
    set bottom [expr {$level_g + 250 + 170 + 20}]
    set ptop [expr {$bottom + [tcl::mathfunc::max {*}[lmap {name gate} $gates_p {dict get $gate w}]]}]
    set height [expr {($ptop + [::blesize::periphery::edge_reach top] + 9) / 10 * 10}]
    set rows {}
    set x $x0
    foreach segment $segments {
        lassign $segment elements_n elements_p
        set nrow [::blesize::periphery::row $gates_n $n $x $floor $elements_n]
        set prow [::blesize::periphery::row $gates_p $p $x $bottom $elements_p]
        lappend rows [list $nrow $prow]
        set x [expr {[dict get $prow x2] + [::blesize::magic::rule diff_space]}]
    }

    # TERMINALS
    set outputs [dict create]
    set supplies {}
    foreach item $items {
        if {[lindex $item 0] eq "term"} {
            lassign $item - kind - stage
            if {$kind eq "O"} {
                dict lappend outputs $stage [terminal_name $item]
            } else {
                lappend supplies [terminal_name $item]
            }
        }
    }

    set deck [dict create width $width height $height stages $stages counts $counts input $input output $output \
        rows $rows outputs $outputs supplies $supplies levels [dict create D $level_d G $level_g] \
        floor $floor ntop $ntop bottom $bottom ptop $ptop y 0 flip 0]

    # GATE CONTACTS
    # A stage that starts on its output has its contact a li1 space right of the output column,
    # the others at the left edge of their first finger.
    set contacts [dict create]
    foreach stage $stages {
        lassign [gate_box $deck n ${stage}_n.1] left
        set x $left
        lassign [contact_box $deck n [lindex [dict get $outputs $stage] 0]] - - right
        if {$right < $left} {
            set x [expr {max($left, $right + 170)}]
        }
        dict set contacts $stage $x
    }
    dict set deck contacts $contacts
    return $deck
}

proc ::blesize::rf_write_driver::drawing::row_holding {deck type key name} {
    set index [expr {$type eq "n" ? 0 : 1}]
    foreach pair [dict get $deck rows] {
        set row [lindex $pair $index]
        if {[dict exists $row $key $name]} {
            return $row
        }
    }
    error "rf_write_driver: no $key $name in the $type row"
}

proc ::blesize::rf_write_driver::drawing::gate_box {deck type gate} {
    return [dict get [row_holding $deck $type gates $gate] gates $gate]
}

proc ::blesize::rf_write_driver::drawing::contact_box {deck type contact} {
    return [dict get [row_holding $deck $type contacts $contact] contacts $contact]
}

# The licon level of a stage's gate contact: the deck's first stage on the lower level, the others on the upper.
proc ::blesize::rf_write_driver::drawing::level_of {deck stage} {
    return [dict get $deck levels [expr {$stage eq [lindex [dict get $deck stages] 0] ? "D" : "G"}]]
}

# A box of a deck in the cell's coordinates.
proc ::blesize::rf_write_driver::drawing::place_box {deck box} {
    lassign $box x1 y1 x2 y2
    set y [dict get $deck y]
    if {[dict get $deck flip]} {
        set top [expr {$y + [dict get $deck height]}]
        return [list $x1 [expr {$top - $y2}] $x2 [expr {$top - $y1}]]
    }
    return [list $x1 [expr {$y + $y1}] $x2 [expr {$y + $y2}]]
}

# A deck's drawing, made in its own coordinates, moved to its place in the cell.
proc ::blesize::rf_write_driver::drawing::placed {deck text} {
    set moved ""
    foreach line [split [string trimright $text \n] \n] {
        if {[regexp {^box values (\S+)um (\S+)um (\S+)um (\S+)um$} $line - x1 y1 x2 y2]} {
            append moved [::blesize::magic::box {*}[place_box $deck [lmap value [list $x1 $y1 $x2 $y2] {
                expr {round($value * 1000)}
            }]]]
        } else {
            append moved $line \n
        }
    }
    return $moved
}

# The metal1 bars of a deck, in its coordinates, that vias land on, as a dict of input and output
# -> {x1 y1 x2 y2}: the input bar over the first stage's gate contact and the output bar over the last
# output column, each reaching over the tracks that the bar's net takes: the strip's data or bitline
# tracks, or the cell's own link between decks.
proc ::blesize::rf_write_driver::drawing::deck_bars {deck} {
    set half [::blesize::periphery::rail_half]
    set reach [expr {[::blesize::magic::rule via] / 2 + [::blesize::magic::rule via_enclosure_end]}]
    set tracks [::blesize::rf_write_drivers::tracks]
    set takes {D {DA DB} WBL {WBLA WBLB} LINK LINK}
    set stages [dict get $deck stages]
    set bars [dict create]
    set x [dict get $deck contacts [lindex $stages 0]]
    lassign [contact_box $deck n [lindex [dict get $deck outputs [lindex $stages end]] end]] last
    foreach end {input output} level {D G} x [list $x $last] {
        set centres [lmap track [dict get $takes [dict get $deck $end]] {dict get $tracks $track}]
        set y [expr {[dict get $deck levels $level] + 85}]
        dict set bars $end [list [expr {min($x - 60, [tcl::mathfunc::min {*}$centres] - $reach)}] [expr {$y - $half}] \
            [expr {max($x + 230, [tcl::mathfunc::max {*}$centres] + $reach)}] [expr {$y + $half}]]
    }
    return $bars
}

# PLAN
# The chain in one deck where it fits, else in two: the first stages in a deck from the bottom edge,
# the others in a deck mirrored above it about the VDD rail, so that the cell's top edge is VSS. The
# decks are split where the cell comes out lowest.
proc ::blesize::rf_write_driver::drawing::plan {gates sizes} {
    set stages [stages $gates]
    set decks [list [deck $sizes $stages D WBL]]
    if {[llength [lindex $decks 0]] == 0} {
        set decks {}
        set least {}
        for {set split 1} {$split < [llength $stages]} {incr split} {
            set lower [deck $sizes [lrange $stages 0 $split-1] D LINK]
            set upper [deck $sizes [lrange $stages $split end] LINK WBL]
            if {[llength $lower] && [llength $upper]} {
                set height [expr {[dict get $lower height] + [dict get $upper height]}]
                if {$least eq "" || $height < $least} {
                    set least $height
                    set decks [list $lower $upper]
                }
            }
        }
    }
    if {[llength $decks] == 0} {
        error "rf_write_driver: the inverters do not fit in two decks of $::blesize::rf_write_drivers::width nm\
            with fingers up to [::blesize::periphery::finger_limit] nm"
    }
    set height 0
    set placed {}
    foreach deck $decks {
        dict set deck y $height
        dict set deck flip [llength $placed]
        lappend placed $deck
        incr height [dict get $deck height]
    }
    return [dict create width $::blesize::rf_write_drivers::width height $height decks $placed]
}

# Every deck's rails, as a dict of VSS and VDD -> heights in the cell.
proc ::blesize::rf_write_driver::drawing::rails {plan} {
    set rails [dict create VSS {} VDD {}]
    foreach deck [dict get $plan decks] {
        lassign [place_box $deck [list 0 0 1 [dict get $deck height]]] - low - high
        lassign [expr {[dict get $deck flip] ? [list $high $low] : [list $low $high]}] vss vdd
        foreach net {VSS VDD} y [list $vss $vdd] {
            if {$y ni [dict get $rails $net]} {
                dict lappend rails $net $y
            }
        }
    }
    return $rails
}

# The D bar of the first deck and the WBL bar of the last, in the cell's coordinates.
proc ::blesize::rf_write_driver::drawing::bars {plan} {
    set decks [dict get $plan decks]
    set first [lindex $decks 0]
    set last [lindex $decks end]
    return [dict create \
        D [place_box $first [dict get [deck_bars $first] input]] \
        WBL [place_box $last [dict get [deck_bars $last] output]]]
}

# STEPS
proc ::blesize::rf_write_driver::drawing::place_devices {plan} {
    set text ""
    foreach deck [dict get $plan decks] {
        set part ""
        foreach pair [dict get $deck rows] {
            foreach row $pair {
                append part [::blesize::periphery::draw_row $row]
            }
        }
        append text [placed $deck $part]
    }
    return $text
}

# Each finger's gate is a poly column from its nfet to its pfet, flush with their left edges; a poly bar
# on the stage's level joins the columns and holds the gate contact. Each half of a column is as wide
# as the gate it comes from, which leaves no notch between the gate's end cap and the bar.
proc ::blesize::rf_write_driver::drawing::connect_gates {plan} {
    set text ""
    foreach deck [dict get $plan decks] {
        set part ""
        foreach stage [dict get $deck stages] count [dict get $deck counts] {
            set level [level_of $deck $stage]
            set columns {}
            for {set finger 1} {$finger <= $count} {incr finger} {
                lassign [gate_box $deck n ${stage}_n.$finger] nx1 - nx2 ny2
                lassign [gate_box $deck p ${stage}_p.$finger] px1 py1 px2
                append part [::blesize::magic::paint poly $nx1 $ny2 $nx2 $level]
                append part [::blesize::magic::paint poly $px1 $level $px2 $py1]
                lappend columns $nx1 $nx2 $px2
            }
            set x [dict get $deck contacts $stage]
            set left [tcl::mathfunc::min {*}$columns [expr {$x - 50}]]
            set right [tcl::mathfunc::max {*}$columns [expr {$x + 220}]]
            append part [::blesize::magic::paint poly $left [expr {$level - 80}] $right [expr {$level + 250}]]
            append part [::blesize::magic::paint pc $x $level [expr {$x + 170}] [expr {$level + 170}]]
            append part [::blesize::magic::paint li $x [expr {$level - 80}] [expr {$x + 170}] [expr {$level + 250}]]
        }
        append text [placed $deck $part]
    }
    return $text
}

# Each output column joins its nfet and pfet in li1; on the upper level a li1 bar joins a stage's
# output columns and runs on to the next stage's gate contact. The last stage's bar takes the output
# bar's mcon, the first stage's gate contact the input bar's. Two decks are joined by a metal2 link
# from the lower deck's output bar to the upper deck's input bar, and their VSS rails by a metal2 strap.
proc ::blesize::rf_write_driver::drawing::route_signals {plan} {
    set text ""
    foreach deck [dict get $plan decks] {
        set level [dict get $deck levels G]
        set stages [dict get $deck stages]
        set part ""
        foreach stage $stages next [lrange $stages 1 end] {
            set names [dict get $deck outputs $stage]
            foreach name $names {
                lassign [contact_box $deck n $name] x1 - x2 y1
                lassign [contact_box $deck p $name] - y2
                append part [::blesize::magic::paint li $x1 $y1 $x2 $y2]
            }
            lassign [contact_box $deck n [lindex $names 0]] left
            lassign [contact_box $deck n [lindex $names end]] - - right
            if {$next ne ""} {
                set right [expr {[dict get $deck contacts $next] + 170}]
            }
            append part [::blesize::magic::paint li $left [expr {$level - 80}] $right [expr {$level + 250}]]
        }

        # BARS
        lassign [contact_box $deck n [lindex [dict get $deck outputs [lindex $stages end]] end]] x
        append part [::blesize::magic::paint mcon $x $level [expr {$x + 170}] [expr {$level + 170}]]
        set x [dict get $deck contacts [lindex $stages 0]]
        set low [dict get $deck levels D]
        append part [::blesize::magic::paint mcon $x $low [expr {$x + 170}] [expr {$low + 170}]]
        dict for {name box} [deck_bars $deck] {
            append part [::blesize::magic::paint m1 {*}$box]
        }
        append text [placed $deck $part]
    }

    # LINK AND STRAP
    set decks [dict get $plan decks]
    if {[llength $decks] > 1} {
        set tracks [::blesize::rf_write_drivers::tracks]
        lassign $decks lower upper
        set x [dict get $tracks LINK]
        set ends {}
        foreach deck [list $lower $upper] end {output input} {
            lassign [place_box $deck [dict get [deck_bars $deck] $end]] - y1 - y2
            lappend ends [expr {($y1 + $y2) / 2}]
        }
        append text [::blesize::rf_write_drivers::line $x {*}$ends]
        foreach y $ends {
            append text [::blesize::periphery::via1 $x $y]
        }
        append text [::blesize::rf_write_drivers::strap [dict get $tracks VSS] [dict get [rails $plan] VSS] [dict get $plan height]]
    }
    return $text
}

# Rails on each deck's edges over their tap bands, with li1 from the supply contacts.
proc ::blesize::rf_write_driver::drawing::route_supplies {plan} {
    set text ""
    foreach deck [dict get $plan decks] {
        dict with deck {}
        set part [::blesize::periphery::supply_edge bottom $width $height]
        append part [::blesize::periphery::supply_edge top $width $height]
        foreach name $supplies {
            lassign [contact_box $deck n $name] x1 y1 x2
            append part [::blesize::magic::paint li $x1 0 $x2 $y1]
            lassign [contact_box $deck p $name] x1 - x2 y2
            append part [::blesize::magic::paint li $x1 $y2 $x2 [expr {$height - 300}]]
        }
        append text [placed $deck $part]
    }
    return $text
}

# The n-well of each deck, and the implant and LVTN bands of all decks in one property each.
proc ::blesize::rf_write_driver::drawing::mark_wells {plan} {
    set width [dict get $plan width]
    set text ""
    set bands {}
    set pairs {}
    foreach deck [dict get $plan decks] {
        dict with deck {}
        append text [placed $deck [::blesize::magic::paint nwell 0 [expr {$bottom - 180}] $width $height]]
        set pair {}
        foreach type {nfet_01v8_lvt pfet_01v8_lvt} box [list [list 0 $floor 1 $ntop] [list 0 $bottom 1 $ptop]] {
            lassign [place_box $deck $box] - y1 - y2
            lappend pair [dict create type $type y1 $y1 y2 $y2]
        }
        lappend bands {*}$pair
        lappend pairs {*}[lsort -command {apply {{a b} {expr {[dict get $a y1] - [dict get $b y1]}}}} $pair]
    }
    append text [::blesize::periphery::implants $width $bands]
    append text [::blesize::periphery::lvtn $width {*}$pairs]
    return $text
}

# The label box of each port on its metal, near the left end of its bar or on a rail at the left edge.
proc ::blesize::rf_write_driver::drawing::pins {plan} {
    set pins [dict create]
    dict for {port box} [bars $plan] {
        lassign $box x1 y1 - y2
        dict set pins $port [list m1 [expr {$x1 + 40}] [expr {$y1 + 60}] [expr {$x1 + 180}] [expr {$y2 - 60}]]
    }
    set rails [rails $plan]
    set y [lindex [dict get $rails VDD] 0]
    dict set pins VDD [list m1 40 [expr {$y - 100}] 180 [expr {$y - 20}]]
    dict set pins VSS {m1 40 20 180 100}
    return $pins
}

proc ::blesize::rf_write_driver::drawing::label_ports {plan} {
    return [::blesize::periphery::label_ports $::blesize::rf_write_driver::ports [pins $plan]]
}

# SCRIPT
proc ::blesize::rf_write_driver::layout {gates sizes {folder .}} {
    set plan [drawing::plan $gates [drawing::check_sizes $gates $sizes]]
    set steps {}
    foreach step {place_devices connect_gates route_signals route_supplies mark_wells label_ports} {
        lappend steps [string map {_ " "} $step] [drawing::$step $plan]
    }
    return [::blesize::periphery::script rf_write_driver "the sizing of the write driver" \
        [dict get $plan width] [dict get $plan height] $steps $folder]
}
