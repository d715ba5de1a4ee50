namespace eval ::blesize::rf_decoder_nor4 {
    variable ports {R0 R1 R2 R3 RESET DEC VDD VSS}
    variable directions {R0 in R1 in R2 in R3 in RESET in DEC out VDD inout VSS inout}
}

# The four rails that mismatch the word discharge the node, so DEC stays high only on the selected word. The
# foot opens with the end of the reset, so that the precharge never fights a rail that is still high.
proc ::blesize::rf_decoder_nor4::gates {} {
    return [list \
        [dict create kind inv name rst in RESET out PB] \
        [dict create kind domino name nor in {R0 R1 R2 R3} out N precharge PB keeper K form parallel foot PB] \
        [dict create kind inv name keep in N out K] \
        [dict create kind inv name out in K out DEC]]
}

proc ::blesize::rf_decoder_nor4::connections {} {
    return [::blesize::gates::connections [gates]]
}

proc ::blesize::rf_decoder_nor4::devices {sizes} {
    return [::blesize::cell_devices rf_decoder_nor4 [connections] $sizes]
}

proc ::blesize::rf_decoder_nor4::schematic {sizes {note ""}} {
    set ports [::blesize::build::ports_of rf_decoder_nor4]
    return [::blesize::xschem::drawing rf_decoder_nor4 $ports [devices $sizes] [::blesize::gates::sheet [gates] $ports 4] $note]
}
