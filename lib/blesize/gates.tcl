namespace eval ::blesize::gates {}

# A gate is a dict of kind, name, in (its input nets) and, but for loads, out. The kinds are inv, nand2
# (input A on the nfet next to the output), cap (gate capacitance on its input, of the types it lists) and
# wire (a metal line of length_um on its input, with no devices).

proc ::blesize::gates::check {gates} {
    set names {}
    set driven {}
    foreach gate $gates {
        if {[catch {dict size $gate}] || ![dict exists $gate kind] || ![dict exists $gate name] || ![dict exists $gate in]} {
            error "gate '$gate' has no kind, name or inputs"
        }
        set name [dict get $gate name]
        if {![regexp {^[a-z][a-z0-9]*$} $name]} {
            error "gate name '$name' is not a lower-case word"
        }
        if {$name in $names} {
            error "gate $name is given twice"
        }
        lappend names $name
        set count [dict get {inv 1 nand2 2 cap 1 wire 1} [dict get $gate kind]]
        if {[llength [dict get $gate in]] != $count} {
            error "gate $name of kind [dict get $gate kind] has inputs [dict get $gate in]"
        }
        if {[dict get $gate kind] in {inv nand2}} {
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
            cap {
                foreach type [dict get $gate types] {
                    set rail [expr {$type eq "nfet" ? "VSS" : "VDD"}]
                    dict set connections ${name}_[string index $type 0] [list $type $rail $in $rail $rail]
                }
            }
            wire {}
            default {
                error "gate $name has the unknown kind [dict get $gate kind]"
            }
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
    foreach gate [check $gates] {
        set kind [dict get $gate kind]
        if {$kind eq "wire"} {
            continue
        }
        if {$count == $per_row} {
            set x 0
            incr top 400
            set count 0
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
        if {$kind eq "inv" || ($kind eq "cap" && "pfet" in [dict get $gate types])} {
            lappend wires [list [expr {$x0 + 20}] $y0 [expr {$x0 + 40}] $y0]
            lappend labels [list VDD [expr {$x0 + 40}] $y0 right]
        }
        if {$kind in {inv nand2} || ($kind eq "cap" && "pfet" in [dict get $gate types])} {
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
