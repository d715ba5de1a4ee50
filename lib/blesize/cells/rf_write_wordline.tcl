namespace eval ::blesize::rf_write_wordline {
    variable ports {DECA DECB WEA WEB1 CUT_A CUT_B RESET WWLA WWLAB WWLB WWLBB VDD VSS}
    variable directions {DECA in DECB in WEA in WEB1 in CUT_A in CUT_B in RESET in WWLA out WWLAB out
        WWLB out WWLBB out VDD inout VSS inout}
}

# Both ports' wordlines of one word. Port A's stack takes the inverted A-inhibit term, a NAND of port B's
# decoder output and WEB1, so that port B wins an equal address. Each domino node drives its keeper's
# inverter and a NOR with its port's CUT. The NOR's output forks into a leg of legs(true) inverters to the
# wordline and one of legs(complement) inverters to its complement, which must be even and odd.
proc ::blesize::rf_write_wordline::gates {{legs {true 2 complement 1}}} {
    set true [dict get $legs true]
    set complement [dict get $legs complement]
    if {![string is integer -strict $true] || ![string is integer -strict $complement] || $true < 2 || $true % 2
            || $complement < 1 || $complement % 2 == 0} {
        error "rf_write_wordline: legs '$legs' do not give the wordline and its complement their senses"
    }
    set gates [list \
        [dict create kind inv name rst in RESET out PB] \
        [dict create kind nand2 name inh in {DECB WEB1} out INHB]]
    foreach port {a b} stack [list {DECA INHB WEA} {DECB WEB1}] cut {CUT_A CUT_B} wordline {WWLA WWLB} {
        set upper [string toupper $port]
        lappend gates \
            [dict create kind domino name d$port in $stack out N$upper precharge PB keeper K$upper form series] \
            [dict create kind inv name k$port in N$upper out K$upper] \
            [dict create kind nor2 name c$port in [list N$upper $cut] out X$upper]
        lappend gates {*}[leg ${port}t X$upper $wordline $true]
        lappend gates {*}[leg ${port}c X$upper ${wordline}B $complement]
    }
    return $gates
}

# A chain of count inverters named PREFIX1 ... from one net to another, through the nets PREFIX_1 ...
proc ::blesize::rf_write_wordline::leg {prefix from to count} {
    set stem [string toupper $prefix]
    set gates {}
    set in $from
    for {set stage 1} {$stage <= $count} {incr stage} {
        set out [expr {$stage == $count ? $to : "${stem}_$stage"}]
        lappend gates [dict create kind inv name $prefix$stage in $in out $out]
        set in $out
    }
    return $gates
}

proc ::blesize::rf_write_wordline::connections {gates} {
    return [::blesize::gates::connections $gates]
}

proc ::blesize::rf_write_wordline::devices {gates sizes} {
    return [::blesize::cell_devices rf_write_wordline [connections $gates] $sizes]
}

proc ::blesize::rf_write_wordline::schematic {gates sizes {note ""}} {
    set ports [::blesize::build::ports_of rf_write_wordline]
    return [::blesize::xschem::drawing rf_write_wordline $ports [devices $gates $sizes] [::blesize::gates::sheet $gates $ports 6] $note]
}
