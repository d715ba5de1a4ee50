namespace eval ::blesize::rf_read_wordline {
    variable ports {PA PB WCLK RWL VDD VSS}
    variable directions {PA in PB in WCLK in RWL out VDD inout VSS inout}
    variable connections {
        pre_p  {pfet N   WCLK VDD VDD}
        keep_p {pfet N   RWL  VDD VDD}
        top_n  {nfet N   PA   S1  VSS}
        mid_n  {nfet S1  PB   S2  VSS}
        foot_n {nfet S2  WCLK VSS VSS}
        drv_n  {nfet RWL N    VSS VSS}
        drv_p  {pfet RWL N    VDD VDD}
    }
}

proc ::blesize::rf_read_wordline::devices {sizes} {
    variable connections
    return [::blesize::cell_devices rf_read_wordline $connections $sizes]
}

# SCHEMATIC
# The domino stack under its precharge and keeper pfets, the output inverter to the right; the keeper's gate
# wire returns from RWL over the top.
proc ::blesize::rf_read_wordline::sheet {} {
    return [dict create places {
        pre_p  {200 0 0 0}
        keep_p {320 0 0 1}
        top_n  {200 120 0 0}
        mid_n  {200 200 0 0}
        foot_n {200 280 0 0}
        drv_p  {480 0 0 0}
        drv_n  {480 120 0 0}
    } pins {
        PA   {0 120 left}
        PB   {0 200 left}
        WCLK {0 280 left}
        RWL  {580 60 right}
        VDD  {0 -80 left}
        VSS  {0 360 left}
    } wires {
        {0 120 180 120}
        {0 200 180 200}
        {0 280 180 280}
        {0 -80 60 -80}
        {0 360 220 360 220 310}
        {180 0 160 0}
        {220 30 220 60 300 60 300 30}
        {220 60 220 90}
        {220 150 220 170}
        {220 230 220 250}
        {300 60 440 60}
        {460 0 440 0 440 120 460 120}
        {500 30 500 90}
        {500 60 580 60}
        {340 0 360 0 360 -100 540 -100 540 60}
        {220 -30 220 -60}
        {300 -30 300 -60}
        {500 -30 500 -60}
        {220 0 240 0}
        {300 0 280 0}
        {500 0 520 0}
        {220 120 240 120}
        {220 200 240 200}
        {220 280 240 280}
        {500 120 520 120}
        {500 150 500 180}
    } labels {
        {VDD 60 -80 right}
        {WCLK 160 0 left}
        {VDD 220 -60 up}
        {VDD 300 -60 up}
        {VDD 500 -60 up}
        {VDD 240 0 right}
        {VDD 280 0 left}
        {VDD 520 0 right}
        {VSS 240 120 right}
        {VSS 240 200 right}
        {VSS 240 280 right}
        {VSS 520 120 right}
        {VSS 500 180 down}
    } names {
        {N 380 60 right}
        {S1 220 160 down}
        {S2 220 240 down}
    }]
}

proc ::blesize::rf_read_wordline::schematic {sizes {note ""}} {
    variable ports
    variable directions
    set pairs [lmap port $ports {list $port [dict get $directions $port]}]
    return [::blesize::xschem::drawing rf_read_wordline $pairs [devices $sizes] [sheet] $note]
}
