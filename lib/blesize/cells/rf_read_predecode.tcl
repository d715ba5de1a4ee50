namespace eval ::blesize::rf_read_predecode {
    variable ports {A0 A1 P0 P1 P2 P3 VDD VSS}
    variable directions {A0 in A1 in P0 out P1 out P2 out P3 out VDD inout VSS inout}
}

# Each address bit has a receiver giving its complement and a second inverter giving it back true. Line k is
# high when the two bits read k: a NAND of the true or complement rails and an inverter that drives the line.
proc ::blesize::rf_read_predecode::gates {} {
    set gates {}
    foreach bit {0 1} {
        lappend gates [dict create kind inv name rx$bit in A$bit out A${bit}B]
        lappend gates [dict create kind inv name tx$bit in A${bit}B out A${bit}T]
    }
    for {set line 0} {$line < 4} {incr line} {
        set low [expr {$line & 1 ? "A0T" : "A0B"}]
        set high [expr {$line & 2 ? "A1T" : "A1B"}]
        lappend gates [dict create kind nand2 name nand$line in [list $low $high] out M$line]
        lappend gates [dict create kind inv name drv$line in M$line out P$line]
    }
    return $gates
}

proc ::blesize::rf_read_predecode::connections {} {
    return [::blesize::gates::connections [gates]]
}

proc ::blesize::rf_read_predecode::devices {sizes} {
    return [::blesize::cell_devices rf_read_predecode [connections] $sizes]
}

proc ::blesize::rf_read_predecode::schematic {sizes {note ""}} {
    set ports [::blesize::build::ports_of rf_read_predecode]
    return [::blesize::xschem::drawing rf_read_predecode $ports [devices $sizes] [::blesize::gates::sheet [gates] $ports 4] $note]
}
