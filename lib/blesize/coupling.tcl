namespace eval ::blesize::coupling {
    variable times {release 0.5 event 1.0 edge 0.05 stop 4.0}

    # Which read bitlines hold in each case, and what moves. In the read cases word 0 stores 0 and
    # word 1 stores 1 in every column, so the port that reads word 1 must hold its bitline.
    variable cases {
        writes {hold {RBL0 RBL1} reads {}}
        read0 {hold {RBL1} reads {RWL0 0 RWL1 1}}
        read1 {hold {RBL0} reads {RWL1 0 RWL0 1}}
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
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}

# MEASUREMENT
# The fall of each bitline that must hold, from VDD to its least voltage after the release, taken
# from ngspice's measures. A missing, repeated or garbled measure stops the study.
proc ::blesize::coupling::falls {text holding vdd} {
    set found [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*low_(\S+)\s*=\s*(\S+)} $line -> bitline value]} {
            if {[dict exists $found $bitline]} {
                error "the measure of $bitline is given twice"
            }
            if {![::blesize::measure::is_number $value]} {
                error "the measure of $bitline is '$value', not a number"
            }
            dict set found $bitline $value
        }
    }
    set falls [dict create]
    foreach net $holding {
        set bitline [node $net]
        if {![dict exists $found $bitline]} {
            error "no measure of $net"
        }
        dict set falls $net [expr {$vdd - [dict get $found $bitline]}]
    }
    return $falls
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

proc ::blesize::coupling::holding {case bits} {
    variable cases
    set nets {}
    foreach port [dict get $cases $case hold] {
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
