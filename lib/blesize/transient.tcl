namespace eval ::blesize::transient {}

# CAPACITANCE

# Gate capacitance of a device of width w and length l in um, charged to VDD from its source, drain and body,
# interpolated in length between the table's least and long gate.
proc ::blesize::transient::gate_cap {entry type w l} {
    set short [dict get $::blesize::devices::minimum $type l]
    set long $::blesize::devices::long
    set cg [dict get $entry $type cg]
    set cl [dict get $entry $type cl]
    return [expr {$w * ($cg + ($cl - $cg) * ($l - $short) / ($long - $short))}]
}

proc ::blesize::transient::junction_cap {entry type w} {
    return [expr {$w * [dict get $entry $type cj]}]
}

# Capacitance of every node of a device list: each gate on its gate node, each drain and source junction on
# its node, and the extra capacitance given for a node (wire, pin load).
proc ::blesize::transient::node_caps {entry devices extra} {
    set caps [dict create]
    foreach device $devices {
        lassign $device name type d g s b w l
        add caps $g [gate_cap $entry $type $w $l]
        foreach node [list $d $s] {
            add caps $node [junction_cap $entry $type $w]
        }
    }
    dict for {node value} $extra {
        add caps $node $value
    }
    return $caps
}

proc ::blesize::transient::add {name key value} {
    upvar 1 $name caps
    set before [expr {[dict exists $caps $key] ? [dict get $caps $key] : 0.0}]
    dict set caps $key [expr {$before + $value}]
}

# WAVEFORMS

# A source's voltage at time t: a constant, or a list of time and voltage points joined by straight lines.
proc ::blesize::transient::level {source t} {
    if {[llength $source] == 1} {
        return $source
    }
    set previous_t [lindex $source 0]
    set previous_v [lindex $source 1]
    if {$t <= $previous_t} {
        return $previous_v
    }
    foreach {time value} [lrange $source 2 end] {
        if {$t <= $time} {
            return [expr {$previous_v + ($value - $previous_v) * ($t - $previous_t) / ($time - $previous_t)}]
        }
        set previous_t $time
        set previous_v $value
    }
    return $previous_v
}

# A ramp from one level to another, whose 10 to 90% transition takes edge seconds and whose 50% point is at t50.
proc ::blesize::transient::ramp {t50 edge from to} {
    set full [expr {$edge / 0.8}]
    return [list [expr {$t50 - $full / 2}] $from [expr {$t50 + $full / 2}] $to]
}

# SOLVER

# Integrates the node voltages of a device list by forward Euler with device table currents, from the initial
# voltages, with the sources driven. Devices are {name type drain gate source body w l}. The step is cut so that
# no node moves more than step_v in one step. Watches are {node level rise|fall}; returns the time of each
# watch's first crossing, in order, or an error if one has not crossed by stop.
proc ::blesize::transient::crossings {entry devices caps sources initial watches stop {step_v 0.005} {longest 2e-12}} {
    set voltages [dict merge $initial [dict map {node source} $sources {level $source 0.0}]]
    foreach device $devices {
        foreach node [lrange $device 2 5] {
            if {![dict exists $voltages $node]} {
                error "node $node has no initial voltage and no source"
            }
        }
    }
    set free [lmap node [dict keys $voltages] {expr {[dict exists $sources $node] ? [continue] : $node}}]
    foreach node $free {
        if {![dict exists $caps $node] || [dict get $caps $node] <= 0} {
            error "node $node has no capacitance"
        }
    }
    set times {}
    set before {}
    foreach watch $watches {
        lassign $watch node level sense
        if {![dict exists $voltages $node]} {
            error "watched node $node is not in the circuit"
        }
        if {$sense ni {rise fall}} {
            error "crossing sense '$sense' is not rise or fall"
        }
        lappend times {}
        lappend before [dict get $voltages $node]
    }

    set t 0.0
    while {$t < $stop} {
        set currents [dict create]
        foreach node $free {
            dict set currents $node 0.0
        }
        foreach device $devices {
            lassign $device name type d g s b w l
            set into [::blesize::devices::current $entry $type $w $l [dict get $voltages $g] \
                [dict get $voltages $d] [dict get $voltages $s] [dict get $voltages $b]]
            if {[dict exists $currents $d]} {
                dict set currents $d [expr {[dict get $currents $d] - $into}]
            }
            if {[dict exists $currents $s]} {
                dict set currents $s [expr {[dict get $currents $s] + $into}]
            }
        }
        set dt $longest
        dict for {node current} $currents {
            set rate [expr {abs($current) / [dict get $caps $node]}]
            if {$rate * $dt > $step_v} {
                set dt [expr {$step_v / $rate}]
            }
        }
        set dt [expr {max($dt, 1e-16)}]
        dict for {node current} $currents {
            dict set voltages $node [expr {[dict get $voltages $node] + $current * $dt / [dict get $caps $node]}]
        }
        set t [expr {$t + $dt}]
        dict for {node source} $sources {
            dict set voltages $node [level $source $t]
        }

        # CROSSINGS
        set open 0
        for {set index 0} {$index < [llength $watches]} {incr index} {
            lassign [lindex $watches $index] node level sense
            set now [dict get $voltages $node]
            set then [lindex $before $index]
            if {[lindex $times $index] eq "" && (($sense eq "rise" && $then < $level && $now >= $level)
                    || ($sense eq "fall" && $then > $level && $now <= $level))} {
                lset times $index [expr {$t - $dt * ($now - $level) / ($now - $then)}]
            }
            if {[lindex $times $index] eq ""} {
                incr open
            }
            lset before $index $now
        }
        if {!$open} {
            return $times
        }
    }
    foreach watch $watches time $times {
        if {$time eq ""} {
            lassign $watch node level sense
            error "node $node does not [expr {$sense eq "rise" ? "rise" : "fall"}] to [format %.3f $level] V\
                   within [format %.3g [expr {$stop * 1e9}]] ns"
        }
    }
}

proc ::blesize::transient::crossing {entry devices caps sources initial watch level sense stop {step_v 0.005} {longest 2e-12}} {
    return [lindex [crossings $entry $devices $caps $sources $initial [list [list $watch $level $sense]] $stop $step_v $longest] 0]
}
