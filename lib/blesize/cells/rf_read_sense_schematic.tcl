namespace eval ::blesize::rf_read_sense {}

# The keeper is mirrored so that its gate faces the sense inverter; its gate wire returns from SENSE
# over the top.
proc ::blesize::rf_read_sense::sheet {} {
    return [dict create places {
        pre_p   {200 0 0 0}
        keep_p  {480 0 0 1}
        sense_p {640 0 0 0}
        sense_n {640 120 0 0}
    } pins {
        PCHB  {0 0 left}
        RBL   {0 60 left}
        SENSE {840 60 right}
        VDD   {0 -60 left}
        VSS   {0 180 left}
    } wires {
        {0 0 180 0}
        {0 -60 460 -60 460 -30}
        {220 -30 220 -60}
        {0 60 600 60}
        {220 30 220 60}
        {460 30 460 60}
        {220 0 240 0}
        {460 0 440 0}

        {620 0 600 0 600 120 620 120}
        {660 30 660 90}
        {660 60 840 60}
        {500 0 540 0 540 -120 800 -120 800 60}
        {660 -30 660 -60}
        {660 0 680 0}
        {660 120 680 120}
        {0 180 660 180 660 150}
    } labels {
        {VDD 240 0 right}
        {VDD 440 0 left}
        {VDD 660 -60 up}
        {VDD 680 0 right}
        {VSS 680 120 right}
    } names {}]
}

proc ::blesize::rf_read_sense::schematic {sizes {note ""}} {
    variable ports
    variable directions
    set pairs [lmap port $ports {list $port [dict get $directions $port]}]
    return [::blesize::xschem::drawing rf_read_sense $pairs [devices $sizes] [sheet] $note]
}
