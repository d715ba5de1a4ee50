namespace eval ::blesize::coupling {
    variable times {release 0.5 event 1.0 edge 0.05 stop 4.0}

    # Which read bitlines hold in each case, which discharge, and what moves. In the read cases word 0
    # stores 0 and word 1 stores 1 in every column, so the port that reads word 1 must hold its bitline.
    variable cases {
        writes {hold {RBL0 RBL1} discharge {} reads {}}
        read0 {hold {RBL1} discharge {RBL0} reads {RWL0 0 RWL1 1}}
        read1 {hold {RBL0} discharge {RBL1} reads {RWL1 0 RWL0 1}}
    }
}

proc ::blesize::coupling::node {net} {
    if {![regexp {^([A-Z]+[0-9]?[A-Z]*)\[([0-9]+)\]$} $net -> name index]} {
        return [string tolower $net]
    }
    return "[string tolower $name]_$index"
}

# DECK
# Every read bitline is precharged through a switch that opens at the release, with no head on it.
# In the case "writes" every write bitline then falls from VDD to 0; in the read cases one port
# discharges its bitline in every column while the other port reads a stored 1.
proc ::blesize::coupling::deck {case netlist models corner vdd words bits} {
    variable times
    variable cases
    if {![dict exists $cases $case]} {
        error "unknown case '$case'; the cases are [dict keys $cases]"
    }
    set reads [dict get $cases $case reads]
    dict with times {}
    set lines [list "coupling of the read bitlines of rf_array, case $case at [dict get $corner name]"]
    lappend lines ".lib $models [dict get $corner process]" ".temp [dict get $corner temp]" \
        ".option klu" ".include $netlist" \
        "Vvdd vdd 0 $vdd" "Vvss vss 0 0" "Voff off 0 0" "Voffb offb 0 $vdd" \
        "Vpre pre 0 PWL(0 $vdd ${release}n $vdd [expr {$release + $edge}]n 0)" \
        ".model release sw vt=[expr {$vdd / 2}] vh=0.05 ron=100 roff=1e12"
    if {$case eq "writes"} {
        lappend lines "Vwbl wbl 0 PWL(0 $vdd ${event}n $vdd [expr {$event + $edge}]n 0)"
    } else {
        lappend lines "Vwbl wbl 0 $vdd" "Vread read 0 PWL(0 0 ${event}n 0 [expr {$event + $edge}]n $vdd)"
    }

    # ARRAY
    set nets {}
    foreach port [::blesize::rf_array::ports $words $bits] {
        set net [lindex $port 0]
        regexp {^([A-Z0-9]+)(?:\[([0-9]+)\])?$} $net -> name index
        switch -glob $name {
            VDD - VSS {
                lappend nets [string tolower $name]
            }
            WWL?B {
                lappend nets offb
            }
            WWL* {
                lappend nets off
            }
            RWL* {
                lappend nets [expr {[dict exists $reads $name] && [dict get $reads $name] == $index ? "read" : "off"}]
            }
            WBL* {
                lappend nets wbl
            }
            RBL* {
                set bitline [node $net]
                lappend nets $bitline
                lappend lines "S$bitline $bitline vdd pre 0 release"
            }
        }
    }
    lappend lines "Xarray [join $nets] rf_array"

    # STORED WORDS
    set initial {}
    for {set word 0} {$word < $words} {incr word} {
        set value [expr {$case ne "writes" && $word == 1}]
        for {set bit 0} {$bit < $bits} {incr bit} {
            set cell [::blesize::rf_array::instance_name $word $bit]
            lappend initial "v(xarray.${cell}_q)=[expr {$value ? $vdd : 0}]" "v(xarray.${cell}_qb)=[expr {$value ? 0 : $vdd}]"
        }
    }
    foreach {a b c d} $initial {
        lappend lines ".ic $a $b $c $d"
    }

    # MEASURES
    lappend lines ".control" "tran 5p ${stop}n"
    foreach port [dict get $cases $case hold] {
        for {set bit 0} {$bit < $bits} {incr bit} {
            set bitline [node "$port\[$bit\]"]
            lappend lines "meas tran low_$bitline min v($bitline) from=${release}n to=${stop}n"
        }
    }
    foreach port [dict get $cases $case discharge] {
        for {set bit 0} {$bit < $bits} {incr bit} {
            set bitline [node "$port\[$bit\]"]
            lappend lines "meas tran end_$bitline find v($bitline) at=${stop}n"
        }
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}

# MEASUREMENT
# ngspice's measures of one kind (low or end) for the given nets, by net. A missing, repeated or
# garbled measure stops the study.
proc ::blesize::coupling::measures {text kind nets} {
    set found [dict create]
    foreach line [split $text \n] {
        if {[regexp "^\\s*${kind}_(\\S+)\\s*=\\s*(\\S+)" $line -> bitline value]} {
            if {[dict exists $found $bitline]} {
                error "the measure of $bitline is given twice"
            }
            if {![::blesize::measure::is_number $value]} {
                error "the measure of $bitline is '$value', not a number"
            }
            dict set found $bitline $value
        }
    }
    set values [dict create]
    foreach net $nets {
        set bitline [node $net]
        if {![dict exists $found $bitline]} {
            error "no measure of $net"
        }
        dict set values $net [dict get $found $bitline]
    }
    return $values
}

# The fall of each bitline that must hold, from VDD to its least voltage after the release.
proc ::blesize::coupling::falls {text holding vdd} {
    return [dict map {net low} [measures $text low $holding] {expr {$vdd - $low}}]
}

# A read case only tests its holding neighbour if the reading port really discharged its bitline, so
# each such bitline must end below half of VDD.
proc ::blesize::coupling::check_discharged {text discharging vdd} {
    dict for {net end} [measures $text end $discharging] {
        if {!($end < $vdd / 2)} {
            error "$net ends at $end V, not below [expr {$vdd / 2}] V, so its read did not discharge it"
        }
    }
}

# The deck wires the array by position, so the extracted netlist must list rf_array's ports in the
# order that the deck assumes.
proc ::blesize::coupling::check_ports {text words bits} {
    ::blesize::check_subckt_ports $text rf_array [lmap port [::blesize::rf_array::ports $words $bits] {lindex $port 0}] \
        "rf_array's $words words of $bits bits"
}

# The largest fall over all cases, as {case bitline fall}.
proc ::blesize::coupling::largest {results} {
    set worst {}
    dict for {case falls} $results {
        dict for {bitline fall} $falls {
            if {$worst eq {} || $fall > [lindex $worst 2]} {
                set worst [list $case $bitline $fall]
            }
        }
    }
    if {$worst eq {}} {
        error "no bitline was measured"
    }
    return $worst
}

# The nets of one role (hold or discharge) in a case.
proc ::blesize::coupling::bitlines {case role bits} {
    variable cases
    set nets {}
    foreach port [dict get $cases $case $role] {
        for {set bit 0} {$bit < $bits} {incr bit} {
            lappend nets "$port\[$bit\]"
        }
    }
    return $nets
}

# The aim is met at or below the share of VDD.
proc ::blesize::coupling::meets {fall vdd aim_pct} {
    return [expr {100.0 * $fall / $vdd <= $aim_pct}]
}
