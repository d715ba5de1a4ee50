namespace eval ::blesize::rf_write_driver {
    variable ports {D WBL VDD VSS}
    variable directions {D in WBL out VDD inout VSS inout}
}

# An even chain of inverters from the data input to the write bitline, so that the bitline takes D.
proc ::blesize::rf_write_driver::gates {{count 2}} {
    if {![string is integer -strict $count] || $count < 2 || $count % 2} {
        error "rf_write_driver: '$count' is not an even count of inverters of two or more"
    }
    set gates {}
    set in D
    for {set stage 1} {$stage <= $count} {incr stage} {
        set out [expr {$stage == $count ? "WBL" : "D_$stage"}]
        lappend gates [dict create kind inv name drv$stage in $in out $out]
        set in $out
    }
    return $gates
}

proc ::blesize::rf_write_driver::connections {gates} {
    return [::blesize::gates::connections $gates]
}

proc ::blesize::rf_write_driver::devices {gates sizes} {
    return [::blesize::cell_devices rf_write_driver [connections $gates] $sizes]
}

proc ::blesize::rf_write_driver::schematic {gates sizes {note ""}} {
    set ports [::blesize::build::ports_of rf_write_driver]
    return [::blesize::xschem::drawing rf_write_driver $ports [devices $gates $sizes] [::blesize::gates::sheet $gates $ports 4] $note]
}
