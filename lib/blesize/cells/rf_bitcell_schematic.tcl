namespace eval ::blesize::rf_bitcell {}

# The passgates lie on their side from bitline to Q, the nfet's gate above and the pfet's below. The
# feedback inverter is mirrored under the forward one, so that Q and QB close the loop without a crossing.
proc ::blesize::rf_bitcell::sheet {} {
    return [dict create places {
        wa_n  {240 -300 3 1}
        wa_p  {240 -60 1 1}
        wb_n  {240 140 3 1}
        wb_p  {240 380 1 1}
        fwd_p {560 -60 0 0}
        fwd_n {560 60 0 0}
        fb_p  {600 280 0 1}
        fb_n  {600 400 0 1}
        r0_t  {840 -100 0 0}
        r0_b  {840 0 0 0}
        r1_t  {840 220 0 0}
        r1_b  {840 320 0 0}
    } pins {
        WWLA  {0 -360 left}
        WWLAB {0 0 left}
        WWLB  {0 80 left}
        WWLBB {0 440 left}
        RWL0  {0 520 left}
        RWL1  {0 560 left}
        WBLA  {0 -180 left}
        WBLB  {0 260 left}
        RBL0  {1000 -160 right}
        RBL1  {1000 160 right}
        VDD   {0 600 left}
        VSS   {0 640 left}
    } wires {
        {0 -360 240 -360 240 -320}
        {0 0 240 0 240 -40}
        {0 -180 210 -180}
        {210 -280 210 -80}
        {270 -280 270 -80}
        {240 -280 240 -240}
        {240 -80 240 -120}

        {0 80 240 80 240 120}
        {0 440 240 440 240 400}
        {0 260 210 260}
        {210 160 210 360}
        {270 160 270 360}
        {240 160 240 200}
        {240 360 240 320}

        {270 -180 400 -180 400 340 580 340}
        {270 260 400 260}
        {400 0 520 0}

        {540 -60 520 -60 520 60 540 60}
        {580 -30 580 30}
        {580 0 820 0}
        {580 -90 580 -120}
        {580 -60 600 -60}
        {580 90 580 120}
        {580 60 600 60}

        {580 310 580 370}
        {620 280 640 280 640 400 620 400}
        {720 0 720 360 640 360}
        {580 250 580 220}
        {580 430 580 460}
        {580 280 560 280}
        {580 400 560 400}

        {860 -130 860 -160 1000 -160}
        {860 -70 860 -30}
        {820 -100 800 -100}
        {860 30 860 60}
        {860 -100 880 -100}
        {860 0 880 0}

        {860 190 860 160 1000 160}
        {860 250 860 290}
        {820 220 800 220}
        {720 320 820 320}
        {860 350 860 380}
        {860 220 880 220}
        {860 320 880 320}
    } labels {
        {VSS 240 -240 down}
        {VDD 240 -120 up}
        {VSS 240 200 down}
        {VDD 240 320 up}

        {VDD 580 -120 up}
        {VDD 600 -60 right}
        {VSS 580 120 down}
        {VSS 600 60 right}
        {VDD 580 220 up}
        {VSS 580 460 down}
        {VDD 560 280 left}
        {VSS 560 400 left}

        {RWL0 800 -100 left}
        {VSS 860 60 down}
        {VSS 880 -100 right}
        {VSS 880 0 right}
        {RWL1 800 220 left}
        {VSS 860 380 down}
        {VSS 880 220 right}
        {VSS 880 320 right}
    } names {
        {Q 460 0 left}
        {QB 640 0 left}
        {N0 860 -60 down}
        {N1 860 260 down}
    }]
}

proc ::blesize::rf_bitcell::schematic {sizes {note ""}} {
    variable ports
    variable directions
    set pairs [lmap port $ports {list $port [dict get $directions $port]}]
    return [::blesize::xschem::drawing rf_bitcell $pairs [devices $sizes] [sheet] $note]
}
