namespace eval ::blesize::gates {}

# A gate is a dict of kind, name, in (its input nets) and, but for loads, out. The kinds are inv, nand2
# (input A on the nfet next to the output), nor2 (input A on the pfet next to VDD), domino, cap (gate
# capacitance on its input, of the types it lists) and wire (a metal line of length_um on its input, with no
# devices). A domino gate's out is its dynamic node, with a precharge pfet on the net precharge and a keeper
# pfet on the net keeper; its nfets on the inputs (2 to 4) stand in series or, with form parallel, side by
# side over an optional foot nfet on the net foot.

proc ::blesize::gates::check {gates} {
    set names {}
    set driven {}
    foreach gate $gates {
        if {[catch {dict size $gate}] || ![dict exists $gate kind] || ![dict exists $gate name] || ![dict exists $gate in]} {
            error "gate '$gate' has no kind, name or inputs"
        }
        set name [dict get $gate name]
        set kind [dict get $gate kind]
        if {![regexp {^[a-z][a-z0-9]*$} $name]} {
            error "gate name '$name' is not a lower-case word"
        }
        if {$name in $names} {
            error "gate $name is given twice"
        }
        lappend names $name
        set counts {inv {1 1} nand2 {2 2} nor2 {2 2} domino {2 4} cap {1 1} wire {1 1}}
        if {![dict exists $counts $kind]} {
            error "gate $name has the unknown kind $kind"
        }
        lassign [dict get $counts $kind] least most
        set count [llength [dict get $gate in]]
        if {$count < $least || $count > $most} {
            error "gate $name of kind $kind has inputs [dict get $gate in]"
        }
        if {$kind in {nor2 domino}} {
            check_keys $gate
        }
        if {$kind in {inv nand2 nor2 domino}} {
            if {![dict exists $gate out]} {
                error "gate $name has no output"
            }
            set out [dict get $gate out]
            if {$out in $driven || $out in {VDD VSS}} {
                error "gate $name drives $out, which another gate or a supply drives"
            }
            lappend driven $out
        }
    }
    return $gates
}

# The keys of a nor2 or domino gate: each one required, foot only on a parallel domino, no other.
proc ::blesize::gates::check_keys {gate} {
    set name [dict get $gate name]
    set required [dict get {nor2 {kind name in out} domino {kind name in out precharge keeper form}} [dict get $gate kind]]
    foreach key $required {
        if {![dict exists $gate $key]} {
            error "gate $name has no $key"
        }
    }
    foreach key [dict keys $gate] {
        if {$key ni $required && !($key eq "foot" && [dict get $gate kind] eq "domino")} {
            error "gate $name has the unknown key $key"
        }
    }
    if {[dict get $gate kind] ne "domino"} {
        return
    }
    set form [dict get $gate form]
    if {$form ni {series parallel}} {
        error "gate $name: form '$form' is not series or parallel"
    }
    if {[dict exists $gate foot] && $form ne "parallel"} {
        error "gate $name: a foot needs the parallel form"
    }
    foreach key {out precharge keeper foot} {
        if {[dict exists $gate $key] && [llength [dict get $gate $key]] != 1} {
            error "gate $name: $key '[dict get $gate $key]' is not one net"
        }
    }
}

# The devices of each gate, as a cell's connections: name -> {type drain gate source body}.
proc ::blesize::gates::connections {gates} {
    set connections [dict create]
    foreach gate [check $gates] {
        set name [dict get $gate name]
        set in [dict get $gate in]
        switch [dict get $gate kind] {
            inv {
                set out [dict get $gate out]
                dict set connections ${name}_n [list nfet $out $in VSS VSS]
                dict set connections ${name}_p [list pfet $out $in VDD VDD]
            }
            nand2 {
                set out [dict get $gate out]
                lassign $in a b
                set middle [string toupper $name]_S
                dict set connections ${name}_na [list nfet $out $a $middle VSS]
                dict set connections ${name}_nb [list nfet $middle $b VSS VSS]
                dict set connections ${name}_pa [list pfet $out $a VDD VDD]
                dict set connections ${name}_pb [list pfet $out $b VDD VDD]
            }
            nor2 {
                set out [dict get $gate out]
                lassign $in a b
                set middle [string toupper $name]_S
                dict set connections ${name}_pa [list pfet $middle $a VDD VDD]
                dict set connections ${name}_pb [list pfet $out $b $middle VDD]
                dict set connections ${name}_na [list nfet $out $a VSS VSS]
                dict set connections ${name}_nb [list nfet $out $b VSS VSS]
            }
            domino {
                set node [dict get $gate out]
                dict set connections ${name}_pre [list pfet $node [dict get $gate precharge] VDD VDD]
                dict set connections ${name}_keep [list pfet $node [dict get $gate keeper] VDD VDD]
                set stem [string toupper $name]
                set count [llength $in]
                if {[dict get $gate form] eq "series"} {
                    set drain $node
                    for {set k 1} {$k <= $count} {incr k} {
                        set source [expr {$k == $count ? "VSS" : "${stem}_S$k"}]
                        dict set connections ${name}_n$k [list nfet $drain [lindex $in $k-1] $source VSS]
                        set drain $source
                    }
                } else {
                    set source [expr {[dict exists $gate foot] ? "${stem}_F" : "VSS"}]
                    for {set k 1} {$k <= $count} {incr k} {
                        dict set connections ${name}_n$k [list nfet $node [lindex $in $k-1] $source VSS]
                    }
                    if {[dict exists $gate foot]} {
                        dict set connections ${name}_foot [list nfet $source [dict get $gate foot] VSS VSS]
                    }
                }
            }
            cap {
                foreach type [dict get $gate types] {
                    set rail [expr {$type eq "nfet" ? "VSS" : "VDD"}]
                    dict set connections ${name}_[string index $type 0] [list $type $rail $in $rail $rail]
                }
            }
            wire {}
        }
    }
    return $connections
}

proc ::blesize::gates::find {gates name} {
    foreach gate $gates {
        if {[dict get $gate name] eq $name} {
            return $gate
        }
    }
    error "no gate $name"
}

# SCHEMATIC
# A sheet for xschem's drawing: each gate drawn as its transistors, pfets over nfets, gates left to right in
# rows of per_row, nets joined by labels at the gates' inputs and outputs. Ports stand in a column on the left,
# each on a short wire to a label of its net.
proc ::blesize::gates::sheet {gates ports {per_row 8}} {
    set places [dict create]
    set wires {}
    set labels {}
    set names {}
    set pins [dict create]

    # PORTS
    set y 0
    foreach port $ports {
        set name [lindex $port 0]
        set side [expr {[lindex $port 1] eq "in" ? "left" : "right"}]
        dict set pins $name [list -400 $y $side]
        lappend wires [list -400 $y -340 $y]
        lappend labels [list $name -340 $y right]
        incr y 40
    }

    # GATES
    set x 0
    set top 0
    set count 0
    set pitch 400
    foreach gate [check $gates] {
        set kind [dict get $gate kind]
        if {$kind eq "wire"} {
            continue
        }
        if {$count == $per_row} {
            set x 0
            incr top $pitch
            set count 0
            set pitch 400
        }
        incr count
        set name [dict get $gate name]
        set in [dict get $gate in]
        set x0 [expr {$x + 60}]
        set y0 $top
        switch $kind {
            inv {
                set out [dict get $gate out]
                dict set places ${name}_p [list $x0 $y0 0 0]
                dict set places ${name}_n [list $x0 [expr {$y0 + 120}] 0 0]
                lappend wires [list [expr {$x0 + 20}] [expr {$y0 + 30}] [expr {$x0 + 20}] [expr {$y0 + 90}]] \
                    [list [expr {$x0 + 20}] [expr {$y0 + 60}] [expr {$x0 + 60}] [expr {$y0 + 60}]] \
                    [list [expr {$x0 - 20}] $y0 [expr {$x0 - 40}] $y0 [expr {$x0 - 40}] [expr {$y0 + 120}] [expr {$x0 - 20}] [expr {$y0 + 120}]] \
                    [list [expr {$x0 - 40}] [expr {$y0 + 60}] [expr {$x0 - 60}] [expr {$y0 + 60}]]
                lappend labels [list $out [expr {$x0 + 60}] [expr {$y0 + 60}] right] \
                    [list [lindex $in 0] [expr {$x0 - 60}] [expr {$y0 + 60}] left]
                set wide 120
            }
            nand2 {
                set out [dict get $gate out]
                lassign $in a b
                dict set places ${name}_pa [list $x0 $y0 0 0]
                dict set places ${name}_pb [list [expr {$x0 + 140}] $y0 0 0]
                dict set places ${name}_na [list $x0 [expr {$y0 + 120}] 0 0]
                dict set places ${name}_nb [list $x0 [expr {$y0 + 200}] 0 0]
                lappend wires \
                    [list [expr {$x0 + 20}] [expr {$y0 + 30}] [expr {$x0 + 20}] [expr {$y0 + 60}] [expr {$x0 + 160}] [expr {$y0 + 60}] [expr {$x0 + 160}] [expr {$y0 + 30}]] \
                    [list [expr {$x0 + 20}] [expr {$y0 + 60}] [expr {$x0 + 20}] [expr {$y0 + 90}]] \
                    [list [expr {$x0 + 160}] [expr {$y0 + 60}] [expr {$x0 + 200}] [expr {$y0 + 60}]] \
                    [list [expr {$x0 + 20}] [expr {$y0 + 150}] [expr {$x0 + 20}] [expr {$y0 + 170}]] \
                    [list [expr {$x0 - 20}] $y0 [expr {$x0 - 40}] $y0 [expr {$x0 - 40}] [expr {$y0 + 120}] [expr {$x0 - 20}] [expr {$y0 + 120}]] \
                    [list [expr {$x0 - 40}] [expr {$y0 + 60}] [expr {$x0 - 60}] [expr {$y0 + 60}]] \
                    [list [expr {$x0 + 120}] $y0 [expr {$x0 + 80}] $y0] \
                    [list [expr {$x0 - 20}] [expr {$y0 + 200}] [expr {$x0 - 60}] [expr {$y0 + 200}]] \
                    [list [expr {$x0 + 160}] $y0 [expr {$x0 + 180}] $y0] \
                    [list [expr {$x0 + 160}] [expr {$y0 - 30}] [expr {$x0 + 160}] [expr {$y0 - 60}]] \
                    [list [expr {$x0 + 20}] [expr {$y0 + 200}] [expr {$x0 + 40}] [expr {$y0 + 200}]] \
                    [list [expr {$x0 + 20}] [expr {$y0 + 230}] [expr {$x0 + 20}] [expr {$y0 + 260}]]
                lappend labels [list $out [expr {$x0 + 200}] [expr {$y0 + 60}] right] \
                    [list $a [expr {$x0 - 60}] [expr {$y0 + 60}] left] \
                    [list $b [expr {$x0 + 80}] $y0 left] \
                    [list $b [expr {$x0 - 60}] [expr {$y0 + 200}] left] \
                    [list VDD [expr {$x0 + 180}] $y0 right] \
                    [list VDD [expr {$x0 + 160}] [expr {$y0 - 60}] up] \
                    [list VSS [expr {$x0 + 40}] [expr {$y0 + 200}] right] \
                    [list VSS [expr {$x0 + 20}] [expr {$y0 + 260}] down]
                lappend names [list [string toupper $name]_S [expr {$x0 + 20}] [expr {$y0 + 160}] down]
                set wide 260
            }
            nor2 {
                set out [dict get $gate out]
                lassign $in a b
                dict set places ${name}_pa [list $x0 $y0 0 0]
                dict set places ${name}_pb [list $x0 [expr {$y0 + 80}] 0 0]
                dict set places ${name}_na [list $x0 [expr {$y0 + 200}] 0 0]
                dict set places ${name}_nb [list [expr {$x0 + 140}] [expr {$y0 + 200}] 0 0]
                lappend wires [list [expr {$x0 + 20}] [expr {$y0 + 30}] [expr {$x0 + 20}] [expr {$y0 + 50}]] \
                    [list [expr {$x0 + 20}] [expr {$y0 + 110}] [expr {$x0 + 20}] [expr {$y0 + 170}]] \
                    [list [expr {$x0 + 20}] [expr {$y0 + 140}] [expr {$x0 + 200}] [expr {$y0 + 140}]] \
                    [list [expr {$x0 + 160}] [expr {$y0 + 140}] [expr {$x0 + 160}] [expr {$y0 + 170}]] \
                    [list [expr {$x0 - 20}] $y0 [expr {$x0 - 60}] $y0] \
                    [list [expr {$x0 - 20}] [expr {$y0 + 80}] [expr {$x0 - 60}] [expr {$y0 + 80}]] \
                    [list [expr {$x0 - 20}] [expr {$y0 + 200}] [expr {$x0 - 60}] [expr {$y0 + 200}]] \
                    [list [expr {$x0 + 120}] [expr {$y0 + 200}] [expr {$x0 + 80}] [expr {$y0 + 200}]] \
                    [list [expr {$x0 + 20}] [expr {$y0 + 80}] [expr {$x0 + 40}] [expr {$y0 + 80}]] \
                    [list [expr {$x0 + 20}] [expr {$y0 + 200}] [expr {$x0 + 40}] [expr {$y0 + 200}]] \
                    [list [expr {$x0 + 160}] [expr {$y0 + 200}] [expr {$x0 + 180}] [expr {$y0 + 200}]] \
                    [list [expr {$x0 + 20}] [expr {$y0 + 230}] [expr {$x0 + 20}] [expr {$y0 + 260}]] \
                    [list [expr {$x0 + 160}] [expr {$y0 + 230}] [expr {$x0 + 160}] [expr {$y0 + 260}]]
                lappend labels [list $out [expr {$x0 + 200}] [expr {$y0 + 140}] right] \
                    [list $a [expr {$x0 - 60}] $y0 left] \
                    [list $b [expr {$x0 - 60}] [expr {$y0 + 80}] left] \
                    [list $a [expr {$x0 - 60}] [expr {$y0 + 200}] left] \
                    [list $b [expr {$x0 + 80}] [expr {$y0 + 200}] left] \
                    [list VDD [expr {$x0 + 40}] [expr {$y0 + 80}] right] \
                    [list VSS [expr {$x0 + 40}] [expr {$y0 + 200}] right] \
                    [list VSS [expr {$x0 + 180}] [expr {$y0 + 200}] right] \
                    [list VSS [expr {$x0 + 20}] [expr {$y0 + 260}] down] \
                    [list VSS [expr {$x0 + 160}] [expr {$y0 + 260}] down]
                lappend names [list [string toupper $name]_S [expr {$x0 + 20}] [expr {$y0 + 40}] down]
                set wide 240
            }
            domino {
                lassign [domino_sheet $gate $x0 $y0] device_places domino_wires domino_labels domino_names wide bottom
                set places [dict merge $places $device_places]
                lappend wires {*}$domino_wires
                lappend labels {*}$domino_labels
                lappend names {*}$domino_names
                set pitch [expr {max($pitch, $bottom + 120)}]
            }
            cap {
                set types [dict get $gate types]
                if {"pfet" in $types} {
                    dict set places ${name}_p [list $x0 $y0 0 0]
                    lappend wires [list [expr {$x0 - 20}] $y0 [expr {$x0 - 60}] $y0] \
                        [list [expr {$x0 + 20}] [expr {$y0 + 30}] [expr {$x0 + 40}] [expr {$y0 + 30}]]
                    lappend labels [list [lindex $in 0] [expr {$x0 - 60}] $y0 left] \
                        [list VDD [expr {$x0 + 40}] [expr {$y0 + 30}] right]
                }
                if {"nfet" in $types} {
                    dict set places ${name}_n [list $x0 [expr {$y0 + 120}] 0 0]
                    lappend wires [list [expr {$x0 - 20}] [expr {$y0 + 120}] [expr {$x0 - 60}] [expr {$y0 + 120}]] \
                        [list [expr {$x0 + 20}] [expr {$y0 + 90}] [expr {$x0 + 40}] [expr {$y0 + 90}]] \
                        [list [expr {$x0 + 20}] [expr {$y0 + 150}] [expr {$x0 + 20}] [expr {$y0 + 180}]] \
                        [list [expr {$x0 + 20}] [expr {$y0 + 120}] [expr {$x0 + 40}] [expr {$y0 + 120}]]
                    lappend labels [list [lindex $in 0] [expr {$x0 - 60}] [expr {$y0 + 120}] left] \
                        [list VSS [expr {$x0 + 40}] [expr {$y0 + 90}] right] \
                        [list VSS [expr {$x0 + 20}] [expr {$y0 + 180}] down] \
                        [list VSS [expr {$x0 + 40}] [expr {$y0 + 120}] right]
                }
                set wide 120
            }
        }

        # SUPPLIES
        if {$kind in {inv nor2} || ($kind eq "cap" && "pfet" in [dict get $gate types])} {
            lappend wires [list [expr {$x0 + 20}] $y0 [expr {$x0 + 40}] $y0]
            lappend labels [list VDD [expr {$x0 + 40}] $y0 right]
        }
        if {$kind in {inv nand2 nor2} || ($kind eq "cap" && "pfet" in [dict get $gate types])} {
            lappend wires [list [expr {$x0 + 20}] [expr {$y0 - 30}] [expr {$x0 + 20}] [expr {$y0 - 60}]]
            lappend labels [list VDD [expr {$x0 + 20}] [expr {$y0 - 60}] up]
        }
        if {$kind eq "inv"} {
            lappend wires [list [expr {$x0 + 20}] [expr {$y0 + 120}] [expr {$x0 + 40}] [expr {$y0 + 120}]] \
                [list [expr {$x0 + 20}] [expr {$y0 + 150}] [expr {$x0 + 20}] [expr {$y0 + 180}]]
            lappend labels [list VSS [expr {$x0 + 40}] [expr {$y0 + 120}] right] \
                [list VSS [expr {$x0 + 20}] [expr {$y0 + 180}] down]
        }
        if {$kind eq "nand2"} {
            lappend wires [list [expr {$x0 + 20}] $y0 [expr {$x0 + 40}] $y0] \
                [list [expr {$x0 + 20}] [expr {$y0 + 120}] [expr {$x0 + 40}] [expr {$y0 + 120}]]
            lappend labels [list VDD [expr {$x0 + 40}] $y0 right] [list VSS [expr {$x0 + 40}] [expr {$y0 + 120}] right]
        }
        incr x [expr {$wide + 120}]
    }
    return [dict create places $places wires $wires pins $pins labels $labels names $names]
}

# A domino gate's part of the sheet at x0 y0: the precharge and keeper pfets side by side, their drains
# joined over the stack, the nfets under them in a column (series) or side by side over the foot
# (parallel). Returns places, wires, labels, names, the width and the lowest point below y0.
proc ::blesize::gates::domino_sheet {gate x0 y0} {
    set name [dict get $gate name]
    set in [dict get $gate in]
    set node [dict get $gate out]
    set count [llength $in]
    set stem [string toupper $name]
    set places [dict create ${name}_pre [list $x0 $y0 0 0] ${name}_keep [list [expr {$x0 + 140}] $y0 0 0]]
    set wires {}
    set labels {}
    set names {}

    # PFETS
    lappend wires [list [expr {$x0 - 20}] $y0 [expr {$x0 - 60}] $y0] \
        [list [expr {$x0 + 120}] $y0 [expr {$x0 + 80}] $y0] \
        [list [expr {$x0 + 20}] $y0 [expr {$x0 + 40}] $y0] \
        [list [expr {$x0 + 160}] $y0 [expr {$x0 + 180}] $y0] \
        [list [expr {$x0 + 20}] [expr {$y0 - 30}] [expr {$x0 + 20}] [expr {$y0 - 60}]] \
        [list [expr {$x0 + 160}] [expr {$y0 - 30}] [expr {$x0 + 160}] [expr {$y0 - 60}]] \
        [list [expr {$x0 + 20}] [expr {$y0 + 30}] [expr {$x0 + 20}] [expr {$y0 + 90}]] \
        [list [expr {$x0 + 160}] [expr {$y0 + 30}] [expr {$x0 + 160}] [expr {$y0 + 60}]]
    lappend labels [list [dict get $gate precharge] [expr {$x0 - 60}] $y0 left] \
        [list [dict get $gate keeper] [expr {$x0 + 80}] $y0 left] \
        [list VDD [expr {$x0 + 40}] $y0 right] [list VDD [expr {$x0 + 180}] $y0 right] \
        [list VDD [expr {$x0 + 20}] [expr {$y0 - 60}] up] [list VDD [expr {$x0 + 160}] [expr {$y0 - 60}] up]

    # NFETS
    if {[dict get $gate form] eq "series"} {
        for {set k 1} {$k <= $count} {incr k} {
            set y [expr {$y0 + 120 + ($k - 1) * 80}]
            dict set places ${name}_n$k [list $x0 $y 0 0]
            lappend wires [list [expr {$x0 - 20}] $y [expr {$x0 - 60}] $y] [list [expr {$x0 + 20}] $y [expr {$x0 + 40}] $y]
            lappend labels [list [lindex $in $k-1] [expr {$x0 - 60}] $y left] [list VSS [expr {$x0 + 40}] $y right]
            if {$k < $count} {
                lappend wires [list [expr {$x0 + 20}] [expr {$y + 30}] [expr {$x0 + 20}] [expr {$y + 50}]]
                lappend names [list ${stem}_S$k [expr {$x0 + 20}] [expr {$y + 40}] down]
            }
        }
        lappend wires [list [expr {$x0 + 20}] [expr {$y + 30}] [expr {$x0 + 20}] [expr {$y + 60}]]
        lappend labels [list VSS [expr {$x0 + 20}] [expr {$y + 60}] down]
        set right [expr {$x0 + 200}]
        set bottom [expr {$y + 60 - $y0}]
    } else {
        set last [expr {$x0 + ($count - 1) * 140}]
        for {set k 1} {$k <= $count} {incr k} {
            set x [expr {$x0 + ($k - 1) * 140}]
            dict set places ${name}_n$k [list $x [expr {$y0 + 120}] 0 0]
            lappend wires [list [expr {$x - 20}] [expr {$y0 + 120}] [expr {$x - 60}] [expr {$y0 + 120}]] \
                [list [expr {$x + 20}] [expr {$y0 + 120}] [expr {$x + 40}] [expr {$y0 + 120}]]
            lappend labels [list [lindex $in $k-1] [expr {$x - 60}] [expr {$y0 + 120}] left] \
                [list VSS [expr {$x + 40}] [expr {$y0 + 120}] right]
            if {$k > 1} {
                lappend wires [list [expr {$x + 20}] [expr {$y0 + 90}] [expr {$x + 20}] [expr {$y0 + 60}]]
            }
        }
        set right [expr {max($x0 + 200, $last + 60)}]
        if {[dict exists $gate foot]} {
            set foot_y [expr {$y0 + 240}]
            dict set places ${name}_foot [list $x0 $foot_y 0 0]
            lappend wires [list [expr {$x0 + 20}] [expr {$y0 + 150}] [expr {$x0 + 20}] [expr {$foot_y - 30}]] \
                [list [expr {$x0 + 20}] [expr {$y0 + 180}] [expr {$last + 20}] [expr {$y0 + 180}]] \
                [list [expr {$x0 - 20}] $foot_y [expr {$x0 - 60}] $foot_y] \
                [list [expr {$x0 + 20}] $foot_y [expr {$x0 + 40}] $foot_y] \
                [list [expr {$x0 + 20}] [expr {$foot_y + 30}] [expr {$x0 + 20}] [expr {$foot_y + 60}]]
            for {set k 2} {$k <= $count} {incr k} {
                set x [expr {$x0 + ($k - 1) * 140 + 20}]
                lappend wires [list $x [expr {$y0 + 150}] $x [expr {$y0 + 180}]]
            }
            lappend labels [list [dict get $gate foot] [expr {$x0 - 60}] $foot_y left] \
                [list VSS [expr {$x0 + 40}] $foot_y right] [list VSS [expr {$x0 + 20}] [expr {$foot_y + 60}] down]
            lappend names [list ${stem}_F [expr {$x0 + 20}] [expr {$y0 + 200}] down]
            set bottom [expr {$foot_y + 60 - $y0}]
        } else {
            for {set k 1} {$k <= $count} {incr k} {
                set x [expr {$x0 + ($k - 1) * 140 + 20}]
                lappend wires [list $x [expr {$y0 + 150}] $x [expr {$y0 + 180}]]
                lappend labels [list VSS $x [expr {$y0 + 180}] down]
            }
            set bottom 180
        }
    }

    # NODE
    lappend wires [list [expr {$x0 + 20}] [expr {$y0 + 60}] $right [expr {$y0 + 60}]]
    lappend labels [list $node $right [expr {$y0 + 60}] right]
    return [list $places $wires $labels $names [expr {$right - $x0 + 40}] $bottom]
}
