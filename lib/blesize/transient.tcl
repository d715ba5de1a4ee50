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

    # INDEXED CIRCUIT
    # The loop below runs on lists indexed by node, with every device resolved once, because it takes most of
    # the sizing's transients.
    set nodes [dict keys $voltages]
    set values [dict values $voltages]
    set index [dict create]
    foreach node $nodes {
        dict set index $node [dict size $index]
    }
    set terminals {}
    foreach device $devices {
        lassign $device name type d g s b w l
        lappend terminals [list [::blesize::devices::resolve $entry $type $w $l] \
            [dict get $index $d] [dict get $index $g] [dict get $index $s] [dict get $index $b]]
    }
    set free_index [lmap node $free {dict get $index $node}]
    set free_caps [lmap node $free {dict get $caps $node}]
    set driven [lmap {node source} $sources {list [dict get $index $node] $source}]
    set watched [lmap watch $watches {
        lassign $watch node level sense
        list [dict get $index $node] $level [expr {$sense eq "rise"}]
    }]
    set zero [lrepeat [llength $nodes] 0.0]

    set t 0.0
    while {$t < $stop} {
        set currents $zero
        foreach terminal $terminals {
            lassign $terminal device d g s b
            set into [::blesize::devices::drain $device [lindex $values $g] [lindex $values $d] [lindex $values $s] \
                [lindex $values $b]]
            lset currents $d [expr {[lindex $currents $d] - $into}]
            lset currents $s [expr {[lindex $currents $s] + $into}]
        }
        set dt $longest
        foreach k $free_index cap $free_caps {
            set rate [expr {abs([lindex $currents $k]) / $cap}]
            if {$rate * $dt > $step_v} {
                set dt [expr {$step_v / $rate}]
            }
        }
        if {$dt < 1e-16} {
            set dt 1e-16
        }
        foreach k $free_index cap $free_caps {
            lset values $k [expr {[lindex $values $k] + [lindex $currents $k] * $dt / $cap}]
        }
        set t [expr {$t + $dt}]
        foreach pair $driven {
            lassign $pair k source
            lset values $k [level $source $t]
        }

        # CROSSINGS
        set open 0
        set watch 0
        foreach target $watched {
            lassign $target k level rising
            set now [lindex $values $k]
            set then [lindex $before $watch]
            if {[lindex $times $watch] eq "" && ($rising && $then < $level && $now >= $level
                    || !$rising && $then > $level && $now <= $level)} {
                lset times $watch [expr {$t - $dt * ($now - $level) / ($now - $then)}]
            }
            if {[lindex $times $watch] eq ""} {
                incr open
            }
            lset before $watch $now
            incr watch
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
