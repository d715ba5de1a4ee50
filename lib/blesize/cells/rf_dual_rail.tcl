namespace eval ::blesize::rf_dual_rail {
    variable ports {A TP RESET RT RF VDD VSS}
    variable directions {A in TP in RESET in RT out RF out VDD inout VSS inout}
}

# The receiver gives the bit's complement and a second inverter gives it back true. The two rails are the
# same footed domino AND with TP at the foot, one on each polarity, so that either fires as fast as the
# other. RESET precharges both nodes through a local inverter.
proc ::blesize::rf_dual_rail::gates {} {
    return [list \
        [dict create kind inv name rst in RESET out PB] \
        [dict create kind inv name rx in A out AB] \
        [dict create kind inv name tx in AB out AT] \
        [dict create kind domino name dt in {AT TP} out NT precharge PB keeper RT form series] \
        [dict create kind inv name ot in NT out RT] \
        [dict create kind domino name df in {AB TP} out NF precharge PB keeper RF form series] \
        [dict create kind inv name of in NF out RF]]
}

proc ::blesize::rf_dual_rail::connections {} {
    return [::blesize::gates::connections [gates]]
}

proc ::blesize::rf_dual_rail::devices {sizes} {
    return [::blesize::cell_devices rf_dual_rail [connections] $sizes]
}

proc ::blesize::rf_dual_rail::schematic {sizes {note ""}} {
    set ports [::blesize::build::ports_of rf_dual_rail]
    return [::blesize::xschem::drawing rf_dual_rail $ports [devices $sizes] [::blesize::gates::sheet [gates] $ports 4] $note]
}
