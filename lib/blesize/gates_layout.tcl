namespace eval ::blesize::gates::drawing {}

# Coordinates are integer nanometres on the 5 nm grid, as in ::blesize::magic.

# SIZES
# A domino gate's keeper may be long, so that it holds its node against leakage without fighting the stack.
proc ::blesize::gates::drawing::limits {gates} {
    set ranges {nfet {w {0.42 8.0} l {0.15 0.5}} pfet {w {0.42 16.0} l {0.35 0.7}}}
    set keepers [lmap gate $gates {expr {[dict get $gate kind] eq "domino" ? "[dict get $gate name]_keep" : [continue]}}]
    set limits [dict create]
    dict for {device connection} [::blesize::gates::connections $gates] {
        set type [lindex $connection 0]
        dict set limits $device [dict merge [dict create type $type] [dict get $ranges $type]]
        if {$device in $keepers} {
            dict set limits $device l {0.35 4.0}
        }
    }
    return $limits
}

proc ::blesize::gates::drawing::check_sizes {cell gates sizes} {
    return [::blesize::periphery::check_sizes $cell [limits $gates] $sizes]
}

# FINGERS
# The widest finger of each row, unless a frame gives it as widest {n NM p NM}. A clock driver of 6 and 12 um
# takes three fingers in both rows.
proc ::blesize::gates::drawing::finger_limit {type {widest {}}} {
    set row [expr {$type eq "nfet_01v8_lvt" ? "n" : "p"}]
    if {[dict exists $widest $row]} {
        return [dict get $widest $row]
    }
    return [dict get {nfet_01v8_lvt 2000 pfet_01v8_lvt 4000} $type]
}

proc ::blesize::gates::drawing::needed {sizes device {widest {}}} {
    set limit [finger_limit [dict get $sizes $device type] $widest]
    return [expr {([dict get $sizes $device w] + $limit - 1) / $limit}]
}

# A device split over the columns of its input, or over fewer where a finger would fall under the kit's least
# width, as a dict of finger -> {w l}.
proc ::blesize::gates::drawing::fingered {sizes device columns} {
    set count [expr {min($columns, [dict get $sizes $device w] / 420)}]
    return [::blesize::periphery::finger_gates $sizes $device $count]
}

# UNITS
# A unit is one gate drawn as columns side by side. Each column is a poly line on one input through an nfet
# finger, a pfet finger or both; nets lists, for the nfet and the pfet row, the net contacted at each boundary
# of the columns ("" for none), and pads each input with the place of its gate contact: a boundary with no
# signal contact, left or right of the columns, or {slot K}: in a space widened at boundary K, against the
# column on its left, which must be on the input.
proc ::blesize::gates::drawing::blank {inputs} {
    return [lmap input $inputs {dict create input $input n "" p ""}]
}

proc ::blesize::gates::drawing::fill {columns row first fingers} {
    set index $first
    foreach finger [dict keys $fingers] {
        lset columns $index [dict replace [lindex $columns $index] $row $finger]
        incr index
    }
    return $columns
}

# The nets of a row whose fingers fill the columns from first, alternating from the net given for first.
proc ::blesize::gates::drawing::alternate {count first fingers even odd} {
    set nets {}
    for {set k 0} {$k <= $count} {incr k} {
        if {$k < $first || $k > $first + [dict size $fingers]} {
            lappend nets ""
        } else {
            lappend nets [expr {($k - $first) % 2 ? $odd : $even}]
        }
    }
    return $nets
}

proc ::blesize::gates::drawing::inverter {name in out sizes {widest {}}} {
    set count [expr {max([needed $sizes ${name}_n $widest], [needed $sizes ${name}_p $widest])}]
    set n [fingered $sizes ${name}_n $count]
    set p [fingered $sizes ${name}_p $count]
    set columns [fill [fill [blank [lrepeat $count $in]] n 0 $n] p 0 $p]
    set nets [dict create n [alternate $count 0 $n VSS $out] p [alternate $count 0 $p VDD $out]]
    return [dict create kind inv name $name columns $columns nets $nets fingers [dict merge $n $p] \
        pads [list [list $in 0]]]
}

# A NAND's nfets and a NOR's pfets stand in series, input a's fingers ending and input b's starting at the
# boundary between the inputs, so that the middle node is contacted only where a device has more than one
# finger. The series row runs from the output (NAND) or VDD (NOR) through a to b and on to VSS or the output.
# The other row alternates from its rail at that boundary, so that its output never meets the middle node's
# contact.
proc ::blesize::gates::drawing::pair {kind name a b out sizes {widest {}}} {
    set middle [string toupper $name]_S
    lassign [dict get {nand2 {n p} nor2 {p n}} $kind] series parallel
    set rail [dict get {n VSS p VDD} $parallel]
    lassign [expr {$kind eq "nand2" ? [list $out VSS] : [list VDD $out]}] head tail
    set count_a [expr {max([needed $sizes ${name}_na $widest], [needed $sizes ${name}_pa $widest])}]
    set count_b [expr {max([needed $sizes ${name}_nb $widest], [needed $sizes ${name}_pb $widest])}]
    foreach row {n p} {
        set fingers(${row}a) [fingered $sizes ${name}_${row}a $count_a]
        set fingers(${row}b) [fingered $sizes ${name}_${row}b $count_b]
    }
    set count [expr {$count_a + $count_b}]
    set first [expr {$count_a - [dict size $fingers(${series}a)]}]
    set columns [blank [concat [lrepeat $count_a $a] [lrepeat $count_b $b]]]
    set columns [fill [fill $columns $series $first $fingers(${series}a)] $series $count_a $fingers(${series}b)]
    set columns [fill [fill $columns $parallel 0 $fingers(${parallel}a)] $parallel $count_a $fingers(${parallel}b)]

    # NETS
    set odd [expr {[dict size $fingers(${series}a)] % 2}]
    set lower [alternate $count $first $fingers(${series}a) [expr {$odd ? $head : $middle}] [expr {$odd ? $middle : $head}]]
    set upper [alternate $count $count_a $fingers(${series}b) $middle $tail]
    set nets($series) [lmap one $lower other $upper {expr {$one ne "" ? $one : $other}}]
    if {[llength [lsearch -all -exact $nets($series) $middle]] == 1} {
        lset nets($series) $count_a ""
    }
    set left [alternate $count 0 $fingers(${parallel}a) [expr {$count_a % 2 ? $out : $rail}] [expr {$count_a % 2 ? $rail : $out}]]
    set right [alternate $count $count_a $fingers(${parallel}b) $rail $out]
    set nets($parallel) [lmap one $left other $right {expr {$one ne "" ? $one : $other}}]
    return [dict create kind $kind name $name columns $columns nets [dict create n $nets(n) p $nets(p)] \
        fingers [dict merge $fingers(na) $fingers(nb) $fingers(pa) $fingers(pb)] pads [list [list $a left] [list $b right]]]
}

# A gate load: devices of each type with the gate on the input and the rest on the type's rail.
proc ::blesize::gates::drawing::load {name in types sizes {widest {}}} {
    set count 1
    foreach type $types {
        set count [expr {max($count, [needed $sizes ${name}_[string index $type 0] $widest])}]
    }
    set columns [blank [lrepeat $count $in]]
    set nets [dict create n [lrepeat [expr {$count + 1}] ""] p [lrepeat [expr {$count + 1}] ""]]
    set fingers [dict create]
    foreach type $types {
        set row [string index $type 0]
        set rail [expr {$row eq "n" ? "VSS" : "VDD"}]
        set these [fingered $sizes ${name}_$row $count]
        set columns [fill $columns $row 0 $these]
        dict set nets $row [alternate $count 0 $these $rail $rail]
        set fingers [dict merge $fingers $these]
    }
    return [dict create kind cap name $name columns $columns nets $nets fingers $fingers pads [list [list $in 0]]]
}

# DOMINO
# The precharge and keeper pfets share one diffusion, alternating from VDD so that it ends on VDD where the
# nfets start. A series stack runs from the node to VSS with its inner nodes between the devices, so that a
# device between two inner nodes takes an odd number of fingers. A parallel stack alternates between the node
# and VSS or the foot, whose fingers end on the foot's net where the stack starts. A foot on the precharge net
# shares the precharge's columns, unless their rows would put two signals on one boundary, and stands next to
# them otherwise; the keeper comes first then, so that the precharge net's columns stay side by side.
proc ::blesize::gates::drawing::domino {gate sizes {widest {}}} {
    dict with gate {}
    set node $out
    set stem [string toupper $name]
    set count [llength $in]
    set pre_count [needed $sizes ${name}_pre $widest]
    set keep [fingered $sizes ${name}_keep [needed $sizes ${name}_keep $widest]]

    # STACK
    # Each group is an input, its fingers and the nets that they alternate between from their first boundary.
    set groups {}
    if {$form eq "series"} {
        for {set k 1} {$k <= $count} {incr k} {
            set device ${name}_n$k
            set near [expr {$k == 1 ? $node : "${stem}_S[expr {$k - 1}]"}]
            set far [expr {$k == $count ? "VSS" : "${stem}_S$k"}]
            set middle [expr {$k > 1 && $k < $count}]
            set columns [needed $sizes $device $widest]
            if {$middle && $columns % 2 == 0} {
                incr columns
            }
            set these [fingered $sizes $device $columns]
            if {$middle && [dict size $these] % 2 == 0} {
                error "gate $name: $device of [dict get $sizes $device w] nm cannot take an odd number of fingers"
            }
            if {$k == 1 && [dict size $these] % 2 == 0} {
                lassign [list $far $near] near far
            }
            lappend groups [list [lindex $in $k-1] $these $near $far]
        }
    } else {
        for {set k 1} {$k <= $count} {incr k} {
            set device ${name}_n$k
            lappend groups [list [lindex $in $k-1] [fingered $sizes $device [needed $sizes $device $widest]] "" ""]
        }
    }

    # ARRANGEMENT
    if {[info exists foot] && $foot eq $precharge} {
        set shared [expr {max($pre_count, [needed $sizes ${name}_foot $widest])}]
        set unit [domino_unit $gate $sizes $widest $keep $pre_count $groups shared $shared]
        if {[agree $unit]} {
            return $unit
        }
    }
    return [domino_unit $gate $sizes $widest $keep $pre_count $groups apart 0]
}

proc ::blesize::gates::drawing::domino_unit {gate sizes widest keep pre_count groups arrangement shared} {
    dict with gate {}
    set node $out
    set stem [string toupper $name]
    set inputs {}
    set p_fingers {}
    set fingers $keep

    # PFETS AND FOOT
    if {$arrangement eq "shared"} {
        set pre [fingered $sizes ${name}_pre $shared]
        set feet [fingered $sizes ${name}_foot $shared]
        lappend inputs {*}[lrepeat [dict size $keep] $keeper] {*}[lrepeat $shared $precharge]
        lappend p_fingers [list 0 $keep] [list [dict size $keep] $pre]
        set foot_first [expr {[dict size $keep] + $shared - [dict size $feet]}]
    } elseif {[info exists foot] && $foot eq $precharge} {
        set pre [fingered $sizes ${name}_pre $pre_count]
        lappend inputs {*}[lrepeat [dict size $keep] $keeper] {*}[lrepeat [dict size $pre] $precharge]
        lappend p_fingers [list 0 $keep] [list [dict size $keep] $pre]
    } else {
        set pre [fingered $sizes ${name}_pre $pre_count]
        lappend inputs {*}[lrepeat [dict size $pre] $precharge] {*}[lrepeat [dict size $keep] $keeper]
        lappend p_fingers [list 0 $pre] [list [dict size $pre] $keep]
    }
    if {$arrangement ne "shared" && [info exists foot]} {
        set feet [fingered $sizes ${name}_foot [needed $sizes ${name}_foot $widest]]
        set foot_first [llength $inputs]
        lappend inputs {*}[lrepeat [dict size $feet] $foot]
    }
    set fingers [dict merge $fingers $pre]
    set stack_first [llength $inputs]
    foreach group $groups {
        lassign $group input these
        lappend inputs {*}[lrepeat [dict size $these] $input]
        set fingers [dict merge $fingers $these]
    }
    set count [llength $inputs]
    set columns [blank $inputs]
    foreach piece $p_fingers {
        set columns [fill $columns p {*}$piece]
    }

    # NETS
    set pfets [dict merge $keep $pre]
    set total [dict size $pfets]
    set p [alternate $count 0 $pfets [expr {$total % 2 ? $node : "VDD"}] [expr {$total % 2 ? "VDD" : $node}]]
    set n [lrepeat [expr {$count + 1}] ""]
    if {[info exists feet]} {
        set columns [fill $columns n $foot_first $feet]
        set fingers [dict merge $fingers $feet]
        set size [dict size $feet]
        set n [merge_nets $n [alternate $count $foot_first $feet [expr {$size % 2 ? "VSS" : "${stem}_F"}] \
            [expr {$size % 2 ? "${stem}_F" : "VSS"}]]]
    }
    set first $stack_first
    if {$form eq "series"} {
        foreach group $groups {
            lassign $group input these start other
            set columns [fill $columns n $first $these]
            set n [merge_nets $n [alternate $count $first $these $start $other]]
            incr first [dict size $these]
        }
        for {set k 1} {$k < [llength $groups]} {incr k} {
            set places [lsearch -all -exact $n ${stem}_S$k]
            if {[llength $places] == 1} {
                lset n [lindex $places 0] ""
            }
        }
    } else {
        set stack [dict create]
        foreach group $groups {
            set stack [dict merge $stack [lindex $group 1]]
        }
        set columns [fill $columns n $first $stack]
        set source [expr {[info exists foot] ? "${stem}_F" : "VSS"}]
        set n [merge_nets $n [alternate $count $first $stack $source $node]]
    }
    set unit [dict create kind domino name $name columns $columns nets [dict create n $n p $p] fingers $fingers]
    return [dict set unit pads [gate_pads $unit]]
}

proc ::blesize::gates::drawing::merge_nets {ones others} {
    return [lmap one $ones other $others {expr {$one ne "" ? $one : $other}}]
}

# Whether the rows never hold two different signals at one boundary, which would share a riser.
proc ::blesize::gates::drawing::agree {unit} {
    foreach n [dict get $unit nets n] p [dict get $unit nets p] {
        if {$n ni {"" VDD VSS} && $p ni {"" VDD VSS} && $n ne $p} {
            return 0
        }
    }
    return 1
}

# The place of each input's gate contact: the first boundary of the unit, or a boundary between two of the
# input's columns, where neither row holds a signal; else right of the last column, or a slot after the
# input's columns.
proc ::blesize::gates::drawing::gate_pads {unit} {
    set columns [dict get $unit columns]
    set count [llength $columns]
    set spans [dict create]
    set index 0
    foreach column $columns {
        set input [dict get $column input]
        if {[dict exists $spans $input]} {
            dict set spans $input [list [lindex [dict get $spans $input] 0] $index]
        } else {
            dict set spans $input [list $index $index]
        }
        incr index
    }
    set pads {}
    dict for {input span} $spans {
        lassign $span first last
        set place ""
        for {set k [expr {$first == 0 ? 0 : $first + 1}]} {$k <= $last} {incr k} {
            if {![signal_at $unit $k]} {
                set place $k
                break
            }
        }
        if {$place eq ""} {
            set place [expr {$first == 0 ? "left" : $last == $count - 1 ? "right" : [list slot [expr {$last + 1}]]}]
        }
        lappend pads [list $input $place]
    }
    return $pads
}

proc ::blesize::gates::drawing::signal_at {unit boundary} {
    foreach row {n p} {
        if {[lindex [dict get $unit nets $row] $boundary] ni {"" VDD VSS}} {
            return 1
        }
    }
    return 0
}

proc ::blesize::gates::drawing::unit {cell gate sizes {widest {}}} {
    set name [dict get $gate name]
    set in [dict get $gate in]
    switch [dict get $gate kind] {
        inv {
            return [inverter $name $in [dict get $gate out] $sizes $widest]
        }
        nand2 {
            return [pair nand2 $name {*}$in [dict get $gate out] $sizes $widest]
        }
        nor2 {
            return [pair nor2 $name {*}$in [dict get $gate out] $sizes $widest]
        }
        domino {
            return [domino $gate $sizes $widest]
        }
        cap {
            return [load $name $in [dict get $gate types] $sizes $widest]
        }
        wire {
            if {![dict exists $gate length_um]} {
                error "$cell: wire $name has no length_um"
            }
            set length [::blesize::periphery::nanometres $cell $name length_um [dict get $gate length_um]]
            return [dict create kind wire name $name net $in length $length]
        }
    }
}

# ARRANGEMENT
proc ::blesize::gates::drawing::longest {fingers column} {
    set length 0
    foreach row {n p} {
        if {[dict get $column $row] ne ""} {
            set length [expr {max($length, [dict get $fingers [dict get $column $row] l])}]
        }
    }
    return $length
}

# The places of a unit's columns from its first at 0: x, the left edge of each column, and c, the licon of the
# contacts at each boundary, 55 nm off the gate on either side, so that the contacts of both rows line up.
# A row that starts again after a break keeps a diffusion space off its last piece. Each pad's licon keeps
# a riser pitch off the contacts beside it.
proc ::blesize::gates::drawing::arrange {unit} {
    set columns [dict get $unit columns]
    set fingers [dict get $unit fingers]
    set count [llength $columns]
    check_columns $unit
    set slots [dict create]
    foreach pad [dict get $unit pads] {
        if {[lindex $pad 1 0] eq "slot"} {
            dict set slots [lindex $pad 1 1] [slot_space [signal_at $unit [lindex $pad 1 1]]]
        }
    }
    set x [list 0]
    set c [list -225]
    set ends [dict create n "" p ""]
    for {set k 0} {$k < $count - 1} {incr k} {
        set column [lindex $columns $k]
        set next [lindex $columns [expr {$k + 1}]]
        set left [lindex $x $k]
        set place [expr {$left + [longest $fingers $column] + 280}]
        foreach row {n p} {
            set here [dict get $column $row]
            set there [dict get $next $row]
            if {$here ne "" && $there ne "" && [dict get $fingers $here w] != [dict get $fingers $there w]} {
                set place [expr {max($place, $left + [dict get $fingers $here l] + [::blesize::magic::rule jog_gate])}]
            }
            if {$here ne "" && $there eq ""} {
                dict set ends $row [expr {$k + 1}]
            }
            if {$here eq "" && $there ne "" && [dict get $ends $row] ne ""} {
                set place [expr {max($place, [lindex $c [dict get $ends $row]] + 560 + 225)}]
            }
        }
        if {[dict exists $slots [expr {$k + 1}]]} {
            set place [expr {max($place, $left + [longest $fingers $column] + [dict get $slots [expr {$k + 1}]])}]
        }
        lappend x $place
        lappend c [expr {$place - 225}]
    }
    lappend c [expr {[lindex $x end] + [longest $fingers [lindex $columns end]] + 55}]

    set pitch [riser_pitch]
    set pads {}
    foreach pad [dict get $unit pads] {
        lassign $pad input place
        set licon [switch [lindex $place 0] {
            left {expr {[lindex $c 0] - $pitch}}
            right {expr {[lindex $c end] + $pitch}}
            slot {expr {[lindex $x [lindex $place 1]-1] + [longest $fingers [lindex $columns [lindex $place 1]-1]] + 50}}
            default {lindex $c $place}
        }]
        foreach row {n p} {
            if {[lindex $place 0] ni {left right slot} && [lindex [dict get $unit nets $row] $place] ni {"" VDD VSS}} {
                error "gate [dict get $unit name]: the gate contact of $input falls on a signal contact"
            }
        }
        lappend pads [list $input $licon]
    }
    return [dict merge $unit [dict create x $x c $c licons $pads]]
}

# A pad in a slot stands against the column on its left with its poly from that column's edge. The column on
# its right keeps a poly space off the pad, and a riser pitch off it where the slot's boundary holds a signal
# contact, which lies next to that column.
proc ::blesize::gates::drawing::slot_space {signal} {
    if {$signal} {
        return [expr {50 + 85 + [riser_pitch] + 140}]
    }
    return [expr {270 + [lindex [dict get [spaces] poly] 0]}]
}

# Each input's columns stand side by side, since its poly bridge spans them; a pad at a boundary or in a slot
# touches only its input's columns; the rows never hold two signals at one boundary.
proc ::blesize::gates::drawing::check_columns {unit} {
    set name [dict get $unit name]
    set inputs [lmap column [dict get $unit columns] {dict get $column input}]
    set seen {}
    set last ""
    foreach input $inputs {
        if {$input ne $last && $input in $seen} {
            error "gate $name: the columns of $input are not side by side"
        }
        lappend seen $input
        set last $input
    }
    foreach pad [dict get $unit pads] {
        lassign $pad input place
        if {[lindex $place 0] eq "slot"} {
            set touched [list [expr {[lindex $place 1] - 1}]]
        } elseif {[string is integer -strict $place]} {
            set touched [expr {$place == 0 ? {0} : [list [expr {$place - 1}] $place]}]
        } else {
            continue
        }
        foreach index $touched {
            if {[lindex $inputs $index] ne $input} {
                error "gate $name: the gate contact of $input at $place touches a column of [lindex $inputs $index]"
            }
        }
    }
    if {![agree $unit]} {
        error "gate $name: its rows put two signals on one boundary"
    }
}

# The runs of columns with a finger in a row, as {first last} pairs.
proc ::blesize::gates::drawing::pieces {unit row} {
    set pieces {}
    set first ""
    set index 0
    foreach column [dict get $unit columns] {
        if {[dict get $column $row] ne "" && $first eq ""} {
            set first $index
        } elseif {[dict get $column $row] eq "" && $first ne ""} {
            lappend pieces [list $first [expr {$index - 1}]]
            set first ""
        }
        incr index
    }
    if {$first ne ""} {
        lappend pieces [list $first [expr {$index - 1}]]
    }
    return $pieces
}

# The row elements of a piece, with every length written out so that its contacts fall on the unit's places.
proc ::blesize::gates::drawing::elements {unit row piece} {
    lassign $piece first last
    dict with unit {}
    set nets [dict get $nets $row]
    set elements [list [list end b$first [expr {[lindex $x $first] - [lindex $c $first] + 60}]]]
    for {set k $first} {$k <= $last} {incr k} {
        set finger [dict get [lindex $columns $k] $row]
        lappend elements [list gate $finger]
        set right [expr {[lindex $x $k] + [dict get $fingers $finger l]}]
        set boundary [expr {$k + 1}]
        if {$k < $last} {
            set length [expr {[lindex $x $boundary] - $right}]
            lappend elements [expr {[lindex $nets $boundary] eq "" ? [list gap $length] : [list contact b$boundary $length]}]
        } else {
            lappend elements [list end b$boundary [expr {[lindex $c $boundary] + 230 - $right}]]
        }
    }
    return $elements
}

# The left and right edge of each layer of an arranged unit, as a dict of layer -> {left right}.
proc ::blesize::gates::drawing::extents {unit} {
    if {[dict get $unit kind] eq "wire"} {
        return [dict create m2 [list 0 [dict get $unit span]]]
    }
    dict with unit {}
    set half [expr {[riser_pitch] / 2 - 70}]
    set diff {}
    set li {}
    set m2 {}
    foreach row {n p} {
        foreach piece [pieces $unit $row] {
            lassign $piece first last
            lappend diff [expr {[lindex $c $first] - 60}] [expr {[lindex $c [expr {$last + 1}]] + 230}]
        }
        set k 0
        foreach net [dict get $nets $row] {
            if {$net ne ""} {
                lappend li [lindex $c $k] [expr {[lindex $c $k] + 170}]
            }
            if {$net ni {"" VDD VSS}} {
                lappend m2 [expr {[lindex $c $k] + 85 - $half}] [expr {[lindex $c $k] + 85 + $half}]
            }
            incr k
        }
    }
    set poly [list [lindex $x 0] [expr {[lindex $x end] + [longest $fingers [lindex $columns end]]}]]
    foreach pad $licons {
        set licon [lindex $pad 1]
        lappend poly [expr {$licon - 50}] [expr {$licon + 220}]
        lappend li [expr {$licon - 80}] [expr {$licon + 250}]
        lappend m2 [expr {$licon + 85 - $half}] [expr {$licon + 85 + $half}]
    }
    set extents [dict create]
    foreach layer {diff poly li m2} {
        set values [set $layer]
        if {[llength $values]} {
            dict set extents $layer [list [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values]]
        }
    }
    return $extents
}

# Least spaces between units and least margins to the cell's sides, by layer. The diffusion margin keeps the
# n-well's enclosure of the pfets inside the cell.
proc ::blesize::gates::drawing::spaces {} {
    return {diff {270 180} poly {210 105} li {170 85} m2 {140 70}}
}

# ROUTING GRID
# Risers climb in metal2 at least this far apart, wide enough for a via2 and a metal2 space between.
proc ::blesize::gates::drawing::riser_pitch {} {
    return 420
}

proc ::blesize::gates::drawing::track_width {} {
    return 330
}

proc ::blesize::gates::drawing::track_pitch {} {
    return 630
}

# The shortest track that keeps metal3's least area. Tracks between two pins are longer.
proc ::blesize::gates::drawing::shortest_track {} {
    return 730
}

# WIRE
# The replica of a predecoded line is a metal2 line of the line's length folded into legs 680 nm apart, with a
# supply line between each two legs and beside the outer ones, so that each leg has a grounded neighbour 200 nm
# away on both sides as the line has its neighbours in the row strip. A shield between two legs joined at the
# floor drops from the VDD rail, one between legs joined at the ceiling rises from the VSS rail.
proc ::blesize::gates::drawing::leg_pitch {} {
    return 680
}

# The levels between which the legs run, clear of the shields' vias to the rails.
proc ::blesize::gates::drawing::wire_floor {} {
    return 700
}

proc ::blesize::gates::drawing::wire_ceiling {height} {
    return [expr {$height - 720}]
}

# The line's centre points from a via2 at x y: to the floor, then up and down between floor and ceiling. The
# second leg stands 40 nm further off, so that the shield beside the via2's metal2 keeps its space.
proc ::blesize::gates::drawing::serpentine {x y floor ceiling length} {
    set points [list [list $x $y]]
    set left $length
    set level $y
    set target $floor
    set step [expr {[leg_pitch] + 40}]
    while {$left > 0} {
        set run [expr {min($left, abs($level - $target))}]
        set level [expr {$level + ($target > $level ? $run : -$run)}]
        lappend points [list $x $level]
        set left [expr {$left - $run}]
        if {$left <= 0} {
            break
        }
        set run [expr {min($left, $step)}]
        set step [leg_pitch]
        incr x $run
        lappend points [list $x $level]
        set left [expr {$left - $run}]
        set target [expr {$target == $floor ? $ceiling : $floor}]
    }
    return $points
}

# The shields of a serpentine, as {x rail}: one 360 nm left of the first leg, one between each two legs and
# one right of the last, each rising from VSS unless its legs are joined at the floor.
proc ::blesize::gates::drawing::shields {points floor} {
    set legs {}
    set joints {}
    foreach from [lrange $points 0 end-1] to [lrange $points 1 end] {
        if {[lindex $from 0] == [lindex $to 0]} {
            lappend legs [lindex $from 0]
        } else {
            lappend joints [list [lindex $from 0] [lindex $from 1]]
        }
    }
    set shields [list [list [expr {[lindex $legs 0] - 360}] VSS]]
    set offset 360
    foreach joint $joints {
        lassign $joint x level
        lappend shields [list [expr {$x + $offset}] [expr {$level == $floor ? "VDD" : "VSS"}]]
        set offset [expr {[leg_pitch] / 2}]
    }
    lappend shields [list [expr {[lindex $legs end] + [leg_pitch] / 2}] VSS]
    return $shields
}

# The width of the wire's slot when the via2 lies on the floor, the longest that the line can take.
proc ::blesize::gates::drawing::wire_span {height length} {
    set floor [wire_floor]
    set right 0
    foreach point [serpentine 500 $floor $floor [wire_ceiling $height] $length] {
        set right [expr {max($right, [lindex $point 0])}]
    }
    return [expr {$right + [leg_pitch] / 2 + 130}]
}

# PLAN
# The widest finger of each row, as {n NM p NM}.
proc ::blesize::gates::drawing::widest {units} {
    set widest [dict create n 0 p 0]
    foreach unit $units {
        if {[dict get $unit kind] eq "wire"} {
            continue
        }
        foreach column [dict get $unit columns] {
            foreach row {n p} {
                set finger [dict get $column $row]
                if {$finger ne ""} {
                    dict set widest $row [expr {max([dict get $widest $row], [dict get $unit fingers $finger w])}]
                }
            }
        }
    }
    return $widest
}

# The rows' levels: the nfets over the VSS rail and the substrate tap band, the gate contacts in the channel
# above them, the pfets under the n-well tap band and the VDD rail. A frame's rows give the rows' widths.
proc ::blesize::gates::drawing::levels {units {rows {}}} {
    set widest [expr {[dict size $rows] ? $rows : [widest $units]}]
    set n_y [::blesize::periphery::edge_reach bottom]
    set n_top [expr {$n_y + [dict get $widest n]}]
    set gate_y [expr {$n_top + [::blesize::periphery::contact_clearance nfet_01v8_lvt]}]
    set p_y [expr {$gate_y + 170 + [::blesize::periphery::contact_clearance pfet_01v8_lvt]}]
    set p_top [expr {$p_y + [dict get $widest p]}]
    set height [expr {($p_top + [::blesize::periphery::edge_reach top] + 9) / 10 * 10}]
    return [dict create n $n_y n_top $n_top gate $gate_y p $p_y p_top $p_top height $height \
        floor [lowest_track] ceiling [expr {$height - [lowest_track]}]]
}

proc ::blesize::gates::drawing::lowest_track {} {
    return [expr {[track_width] / 2 + 150}]
}

# The units from left to right in the order of the gate list, each as close to the last as its layers allow.
# Returns the cell's width, the units with their offsets and rows, the drawn rows, the pins and the gates
# tied to a supply. A margin {left NM right NM} widens the cell on its sides.
proc ::blesize::gates::drawing::place {units levels {margin {left 0 right 0}}} {
    set arranged {}
    foreach unit $units {
        if {[dict get $unit kind] eq "wire"} {
            lappend arranged [dict set unit span [wire_span [dict get $levels height] [dict get $unit length]]]
        } else {
            lappend arranged [arrange $unit]
        }
    }

    # OFFSETS
    set spaces [spaces]
    set reach [dict create]
    dict for {layer space} $spaces {
        lassign $space gap inset
        dict set reach $layer [expr {[dict get $margin left] + $inset - $gap}]
    }
    set offsets {}
    foreach unit $arranged {
        set extents [extents $unit]
        set offset [expr {-1 << 30}]
        dict for {layer edges} $extents {
            set offset [expr {max($offset, [dict get $reach $layer] + [lindex [dict get $spaces $layer] 0] - [lindex $edges 0])}]
        }
        dict for {layer edges} $extents {
            dict set reach $layer [expr {max([dict get $reach $layer], $offset + [lindex $edges 1])}]
        }
        lappend offsets $offset
    }
    set width 0
    dict for {layer right} $reach {
        set width [expr {max($width, $right + [lindex [dict get $spaces $layer] 1])}]
    }
    set width [expr {($width + [dict get $margin right] + 9) / 10 * 10}]

    # ROWS AND PINS
    set rows {}
    set pins {}
    set ties {}
    set placed {}
    foreach unit $arranged offset $offsets {
        if {[dict get $unit kind] eq "wire"} {
            lappend pins [dict create net [dict get $unit net] x [expr {$offset + 500}] y "" kind wire]
            lappend placed [dict merge $unit [dict create offset $offset]]
            continue
        }
        set unit_rows [dict create]
        foreach {row type y} [list n nfet_01v8_lvt [dict get $levels n] p pfet_01v8_lvt [dict get $levels p]] {
            foreach piece [pieces $unit $row] {
                set start [expr {$offset + [lindex [dict get $unit c] [lindex $piece 0]] - 60}]
                set drawn [::blesize::periphery::row [dict get $unit fingers] $type $start $y [elements $unit $row $piece]]
                dict lappend unit_rows $row $drawn
                lappend rows $drawn
            }
            set k 0
            foreach net [dict get $unit nets $row] {
                if {$net ni {"" VDD VSS}} {
                    lassign [contact_of [dict get $unit_rows $row] b$k] x1 y1 - y2
                    lappend pins [dict create net $net x [expr {$x1 + 85}] y [expr {$y1 + ($y2 - $y1) / 10 * 5}] kind contact]
                }
                incr k
            }
        }
        foreach pad [dict get $unit licons] {
            lassign $pad input licon
            set x [expr {$offset + $licon + 85}]
            if {$input in {VDD VSS}} {
                lappend ties [dict create net $input x $x]
            } else {
                lappend pins [dict create net $input x $x y [expr {[dict get $levels gate] + 85}] kind gate]
            }
        }
        lappend placed [dict merge $unit [dict create offset $offset rows $unit_rows]]
    }
    return [dict create width $width units $placed rows $rows pins $pins ties $ties]
}

# Each net with pins at two places, and each port, takes a metal3 track from its first pin to its last, a
# port's on to its side in sides (port -> left|right) or else the nearer side. A side with a margin stops the
# port's track half a metal3 space short of the edge, so that the tracks of cells abutted there never touch.
# Tracks are packed into lanes from the left; returns net -> {lane x1 x2}.
proc ::blesize::gates::drawing::lanes {pins ports width {sides {}} {margin {left 0 right 0}}} {
    set left_end [expr {[dict get $margin left] > 0 ? 150 : 0}]
    set right_end [expr {$width - ([dict get $margin right] > 0 ? 150 : 0)}]
    set half [expr {[track_width] / 2}]
    set spans {}
    dict for {net xs} [places $pins] {
        if {[llength $xs] < 2 && $net ni $ports} {
            continue
        }
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - $half}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + $half}]
        if {$net in $ports} {
            if {[dict exists $sides $net] ? [dict get $sides $net] eq "left" : $x1 < $width - $x2} {
                set x1 $left_end
                set x2 [expr {max($x2, $left_end + [shortest_track])}]
            } else {
                set x2 $right_end
                set x1 [expr {min($x1, $right_end - [shortest_track])}]
            }
        }
        lappend spans [list $net $x1 $x2]
    }
    set ends {}
    set lanes [dict create]
    foreach span [lsort -integer -index 1 $spans] {
        lassign $span net x1 x2
        set lane 0
        while {$lane < [llength $ends] && [lindex $ends $lane] + 300 > $x1} {
            incr lane
        }
        if {$lane == [llength $ends]} {
            lappend ends $x2
        } else {
            lset ends $lane $x2
        }
        dict set lanes $net [list $lane $x1 $x2]
    }
    return $lanes
}

# FRAME
# A frame draws cells that stand side by side in a strip at one pitch: height (nm, the rails at 0 and there),
# rows {n NM p NM} (the rows' widths, so that every cell of the frame has the same levels, wells and
# implants), fingers {n NM p NM} (the widest finger of each row), sides (port -> left|right, where its track
# ends), margin {left NM right NM} (width on each side with only rails, taps, wells, implants and the ports'
# tracks) and labels (yes: each inner net's track is labelled with its name). Returns the frame with every key.
proc ::blesize::gates::drawing::frame {cell ports frame} {
    set checked [dict create height "" rows {} fingers {} sides {} margin {left 0 right 0} labels no]
    if {[catch {dict size $frame}]} {
        error "$cell: the frame '$frame' is not a dict"
    }
    dict for {key value} $frame {
        switch $key {
            height {
                frame_length $cell height $value 10
            }
            rows - fingers {
                if {[catch {dict size $value}] || [lsort [dict keys $value]] ne {n p}} {
                    error "$cell: frame $key '$value' is not {n NM p NM}"
                }
                dict for {row width} $value {
                    frame_length $cell "$key $row" $width 5
                    if {$width < 420} {
                        error "$cell: frame $key $row $width nm is under the least width of 420 nm"
                    }
                }
            }
            sides {
                if {[catch {dict size $value}]} {
                    error "$cell: frame sides '$value' is not a dict of port and side"
                }
                dict for {port side} $value {
                    if {$port ni $ports || $port in {VDD VSS}} {
                        error "$cell: frame sides names $port, which is no signal port"
                    }
                    if {$side ni {left right}} {
                        error "$cell: frame side of $port '$side' is not left or right"
                    }
                }
            }
            margin {
                if {[catch {dict size $value}] || [lsort [dict keys $value]] ne {left right}} {
                    error "$cell: frame margin '$value' is not {left NM right NM}"
                }
                dict for {side width} $value {
                    frame_length $cell "margin $side" $width 10 0
                }
            }
            labels {
                if {$value ni {yes no}} {
                    error "$cell: frame labels '$value' is not yes or no"
                }
            }
            default {
                error "$cell: the frame has the unknown key $key"
            }
        }
        dict set checked $key $value
    }
    return $checked
}

proc ::blesize::gates::drawing::frame_length {cell what value grid {least 1}} {
    if {![string is integer -strict $value] || $value < $least || $value % $grid != 0} {
        error "$cell: frame $what '$value' is not a [expr {$least ? "positive" : "whole"}] length in nm on the $grid nm grid"
    }
}

# The cell is as tall as its rows or its tracks need, whichever is more, with the tracks spread evenly over
# it. The wire's slot depends on the height and the tracks on the slot, so a cell that its tracks make taller
# is placed again with the wire on the new height. A frame's height is kept or refused.
proc ::blesize::gates::drawing::plan {cell ports gates sizes {frame {}}} {
    set frame [frame $cell $ports $frame]
    set widest [dict get $frame fingers]
    set units [lmap gate [::blesize::gates::check $gates] {unit $cell $gate $sizes $widest}]
    foreach port $ports {
        if {$port ni {VDD VSS} && ![net_exists $units $port]} {
            error "$cell: port $port is on no gate"
        }
    }
    set rows [dict get $frame rows]
    dict for {row width} $rows {
        if {[dict get [widest $units] $row] > $width} {
            error "$cell: a finger of [dict get [widest $units] $row] nm is wider than the frame's $row row of $width nm"
        }
    }
    set levels [levels $units $rows]
    set height [dict get $levels height]
    set fixed [dict get $frame height]
    if {$fixed ne ""} {
        if {$height > $fixed} {
            error "$cell: the rows need a height of $height nm, more than the frame's $fixed nm"
        }
        set height $fixed
    }
    while 1 {
        dict set levels height $height
        dict set levels ceiling [expr {$height - [lowest_track]}]
        set placed [place $units $levels [dict get $frame margin]]
        set lanes [lanes [dict get $placed pins] $ports [dict get $placed width] [dict get $frame sides] \
            [dict get $frame margin]]
        set count [tcl::mathfunc::max 0 {*}[lmap {net lane} $lanes {expr {[lindex $lane 0] + 1}}]]
        set needed [expr {($count * [track_pitch] + 9) / 10 * 10}]
        if {$needed <= $height} {
            break
        }
        if {$fixed ne ""} {
            error "$cell: $count tracks need a height of $needed nm, more than the frame's $fixed nm"
        }
        set height $needed
    }

    # TRACKS
    set lowest [lowest_track]
    set step [expr {$count > 1 ? max([track_pitch], ($height - 2 * $lowest) / ($count - 1) / 5 * 5) : 0}]
    set tracks [dict create]
    dict for {net lane} $lanes {
        lassign $lane index x1 x2
        dict set tracks $net [list [expr {$lowest + $index * $step}] $x1 $x2]
    }
    return [dict merge $placed [dict create cell $cell ports $ports height $height tracks $tracks levels $levels \
        frame $frame]]
}

proc ::blesize::gates::drawing::net_exists {units net} {
    foreach unit $units {
        if {[dict get $unit kind] eq "wire"} {
            if {[dict get $unit net] eq $net} {
                return 1
            }
            continue
        }
        if {$net in [dict get $unit nets n] || $net in [dict get $unit nets p]} {
            return 1
        }
        foreach column [dict get $unit columns] {
            if {[dict get $column input] eq $net} {
                return 1
            }
        }
    }
    return 0
}

proc ::blesize::gates::drawing::contact_of {rows name} {
    foreach row $rows {
        if {[dict exists $row contacts $name]} {
            return [dict get $row contacts $name]
        }
    }
    error "no contact $name"
}

# The x of every pin of each net, as a dict of net -> xs. Two nets never share an x.
proc ::blesize::gates::drawing::places {pins} {
    set places [dict create]
    set owners [dict create]
    foreach pin $pins {
        set net [dict get $pin net]
        set x [dict get $pin x]
        dict for {other_x owner} $owners {
            if {$owner ne $net && abs($other_x - $x) < [riser_pitch]} {
                error "pins of $owner and $net are [expr {abs($other_x - $x)}] nm apart"
            }
        }
        dict set owners $x $net
        if {![dict exists $places $net] || $x ni [dict get $places $net]} {
            dict lappend places $net $x
        }
    }
    return $places
}

# STEPS
proc ::blesize::gates::drawing::place_devices {plan} {
    set text ""
    foreach row [dict get $plan rows] {
        append text [::blesize::periphery::draw_row $row]
    }
    return $text
}

# Each input's columns run in poly from their fingers to a bridge in the channel, which also holds the input's
# gate contact.
proc ::blesize::gates::drawing::connect_gates {plan} {
    dict with plan {}
    set gate_y [dict get $levels gate]
    set text ""
    foreach unit $units {
        if {[dict get $unit kind] eq "wire"} {
            continue
        }
        set offset [dict get $unit offset]
        set bridges [dict create]
        foreach column [dict get $unit columns] left [dict get $unit x] {
            set x1 [expr {$offset + $left}]
            foreach {row type} {n nfet_01v8_lvt p pfet_01v8_lvt} {
                set finger [dict get $column $row]
                if {$finger eq ""} {
                    continue
                }
                lassign [gate_box [dict get $unit rows $row] $finger] - bottom right top
                if {$row eq "n"} {
                    append text [::blesize::magic::paint poly $x1 $top $right [expr {$gate_y - 80}]]
                } else {
                    append text [::blesize::magic::paint poly $x1 [expr {$gate_y + 250}] $right $bottom]
                }
            }
            dict lappend bridges [dict get $column input] $x1 [expr {$x1 + [longest [dict get $unit fingers] $column]}]
        }
        foreach pad [dict get $unit licons] {
            lassign $pad input licon
            set licon [expr {$offset + $licon}]
            dict lappend bridges $input [expr {$licon - 50}] [expr {$licon + 220}]
            append text [::blesize::magic::paint pc $licon $gate_y [expr {$licon + 170}] [expr {$gate_y + 170}]]
            append text [::blesize::magic::paint li [expr {$licon - 80}] $gate_y [expr {$licon + 250}] [expr {$gate_y + 170}]]
        }
        dict for {input edges} $bridges {
            append text [::blesize::magic::paint poly [tcl::mathfunc::min {*}$edges] [expr {$gate_y - 80}] \
                [tcl::mathfunc::max {*}$edges] [expr {$gate_y + 250}]]
        }
    }
    return $text
}

proc ::blesize::gates::drawing::gate_box {rows finger} {
    foreach row $rows {
        if {[dict exists $row gates $finger]} {
            return [dict get $row gates $finger]
        }
    }
    error "no gate $finger"
}

# Pins rise to their tracks in metal2; gates tied to a supply reach its rail in metal1.
proc ::blesize::gates::drawing::route_signals {plan} {
    dict with plan {}
    set half [expr {[riser_pitch] / 2 - 70}]
    set text ""

    # PINS
    set columns [dict create]
    foreach pin $pins {
        if {[dict get $pin kind] eq "wire"} {
            continue
        }
        set x [dict get $pin x]
        set y [dict get $pin y]
        append text [::blesize::magic::via_stack $x $y]
        dict lappend columns [list [dict get $pin net] $x] [expr {$y - 160}] [expr {$y + 160}]
    }

    # RISERS
    dict for {place edges} $columns {
        lassign $place net x
        if {[dict exists $tracks $net]} {
            set y [lindex [dict get $tracks $net] 0]
            lappend edges [expr {$y - 185}] [expr {$y + 185}]
            append text [::blesize::magic::paint via2 [expr {$x - 140}] [expr {$y - 140}] [expr {$x + 140}] [expr {$y + 140}]]
        }
        append text [::blesize::magic::paint m2 [expr {$x - $half}] [tcl::mathfunc::min {*}$edges] \
            [expr {$x + $half}] [tcl::mathfunc::max {*}$edges]]
    }

    # TRACKS
    set grow [expr {[track_width] / 2}]
    dict for {net track} $tracks {
        lassign $track y x1 x2
        append text [::blesize::magic::paint m3 $x1 [expr {$y - $grow}] $x2 [expr {$y + $grow}]]
    }

    # TIES
    set gate_y [dict get $levels gate]
    foreach tie $ties {
        set x [dict get $tie x]
        append text [::blesize::periphery::mcon $x [expr {$gate_y + 85}]]
        if {[dict get $tie net] eq "VDD"} {
            append text [::blesize::magic::paint m1 [expr {$x - 130}] [expr {$gate_y - 75}] [expr {$x + 130}] $height]
        } else {
            append text [::blesize::magic::paint m1 [expr {$x - 130}] 0 [expr {$x + 130}] [expr {$gate_y + 245}]]
        }
    }

    # WIRES
    foreach unit $units {
        if {[dict get $unit kind] ne "wire"} {
            continue
        }
        set x [expr {[dict get $unit offset] + 500}]
        set y [lindex [dict get $tracks [dict get $unit net]] 0]
        set floor [wire_floor]
        set ceiling [wire_ceiling $height]
        append text [::blesize::magic::paint via2 [expr {$x - 140}] [expr {$y - 140}] [expr {$x + 140}] [expr {$y + 140}]]
        append text [::blesize::magic::paint m2 [expr {$x - 140}] [expr {$y - 185}] [expr {$x + 140}] [expr {$y + 185}]]
        set points [serpentine $x $y $floor $ceiling [dict get $unit length]]
        foreach from [lrange $points 0 end-1] to [lrange $points 1 end] {
            lassign $from ax ay
            lassign $to bx by
            append text [::blesize::magic::paint m2 [expr {min($ax, $bx) - 70}] [expr {min($ay, $by) - 70}] \
                [expr {max($ax, $bx) + 70}] [expr {max($ay, $by) + 70}]]
        }

        # SHIELDS
        foreach shield [shields $points $floor] {
            lassign $shield sx rail
            if {$rail eq "VSS"} {
                append text [::blesize::periphery::via1 $sx 300]
                append text [::blesize::magic::paint m2 [expr {$sx - 70}] 300 [expr {$sx + 70}] [expr {$ceiling - 280}]]
            } else {
                set via [expr {$height - 345}]
                append text [::blesize::magic::paint m1 [expr {$sx - 160}] [expr {$height - 560}] [expr {$sx + 160}] $height]
                append text [::blesize::periphery::via1 $sx $via]
                append text [::blesize::magic::paint m2 [expr {$sx - 70}] [expr {$floor + 280}] [expr {$sx + 70}] $via]
            }
        }
    }
    return $text
}

# Rails and tap bands on the bottom and top edges, with li1 from every supply contact to its band.
proc ::blesize::gates::drawing::route_supplies {plan} {
    dict with plan {}
    set text [::blesize::periphery::supply_edge bottom $width $height]
    append text [::blesize::periphery::supply_edge top $width $height]
    foreach unit $units {
        if {[dict get $unit kind] eq "wire"} {
            continue
        }
        foreach {row rail} {n VSS p VDD} {
            set k 0
            foreach net [dict get $unit nets $row] {
                if {$net eq $rail} {
                    lassign [contact_of [dict get $unit rows $row] b$k] x1 y1 x2 y2
                    if {$row eq "n"} {
                        append text [::blesize::magic::paint li $x1 0 $x2 $y1]
                    } else {
                        append text [::blesize::magic::paint li $x1 $y2 $x2 [expr {$height - 300}]]
                    }
                }
                incr k
            }
        }
    }
    return $text
}

proc ::blesize::gates::drawing::mark_wells {plan} {
    dict with plan {}
    set lower [dict create type nfet_01v8_lvt y1 [dict get $levels n] y2 [dict get $levels n_top]]
    set upper [dict create type pfet_01v8_lvt y1 [dict get $levels p] y2 [dict get $levels p_top]]
    set text [::blesize::magic::paint nwell 0 [expr {[dict get $levels p] - 180}] $width $height]
    append text [::blesize::periphery::implants $width [list $lower $upper]]
    append text [::blesize::periphery::lvtn $width $lower $upper]
    return $text
}

# Signal ports are labelled on their tracks at the side that the track reaches, supplies on their rails.
proc ::blesize::gates::drawing::pins {plan} {
    set height [dict get $plan height]
    set labels [dict create VDD [list m1 40 [expr {$height - 100}] 180 [expr {$height - 20}]] VSS {m1 40 20 180 100}]
    foreach port [dict get $plan ports] {
        if {$port in {VDD VSS}} {
            continue
        }
        lassign [dict get $plan tracks $port] y x1 x2
        set x [expr {$x1 <= [dict get $plan width] - $x2 ? $x1 + 40 : $x2 - 280}]
        dict set labels $port [list m3 $x [expr {$y - 100}] [expr {$x + 240}] [expr {$y + 100}]]
    }
    return $labels
}

# With the frame's labels, each inner net with a track is also labelled on it, not as a port.
proc ::blesize::gates::drawing::label_ports {plan} {
    set text [::blesize::periphery::label_ports [dict get $plan ports] [pins $plan]]
    if {[dict get $plan frame labels] eq "yes"} {
        dict for {net track} [dict get $plan tracks] {
            if {$net ni [dict get $plan ports]} {
                lassign $track y x1
                append text [::blesize::magic::label $net m3 [expr {$x1 + 40}] [expr {$y - 100}] [expr {$x1 + 280}] [expr {$y + 100}]]
            }
        }
    }
    return $text
}

# SCRIPT
# The frame is the plan's, a dict of height, rows, fingers, sides, margin and labels.
proc ::blesize::gates::layout {cell title ports gates sizes folder {frame {}}} {
    set plan [drawing::plan $cell $ports $gates [drawing::check_sizes $cell $gates $sizes] $frame]
    set steps {}
    foreach step {place_devices connect_gates route_signals route_supplies mark_wells label_ports} {
        lappend steps [string map {_ " "} $step] [drawing::$step $plan]
    }
    return [::blesize::periphery::script $cell $title [dict get $plan width] [dict get $plan height] $steps $folder]
}
