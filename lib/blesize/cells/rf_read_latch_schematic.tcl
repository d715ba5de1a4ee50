namespace eval ::blesize::rf_read_latch {}

# The clocked middle pair of each clocked inverter is mirrored, its gates facing away from the data
# gates, so that no clock label sits on the data wire. The feedback inverter is mirrored under the
# forward one.
proc ::blesize::rf_read_latch::sheet {} {
    return [dict create places {
        clk_p {160 280 0 0}
        clk_n {160 400 0 0}
        in_pd {360 -180 0 0}
        in_pc {400 -60 0 1}
        in_nc {400 60 0 1}
        in_nd {360 180 0 0}
        fwd_p {680 -60 0 0}
        fwd_n {680 60 0 0}
        fb_pd {720 300 0 1}
        fb_pc {680 420 0 0}
        fb_nc {680 540 0 0}
        fb_nd {720 660 0 1}
        out_p {920 -60 0 0}
        out_n {920 60 0 0}
    } pins {
        CLK {0 340 left}
        D   {0 0 left}
        Q   {1040 0 right}
        VDD {0 -240 left}
        VSS {0 -200 left}
    } wires {
        {0 340 120 340}
        {140 280 120 280 120 400 140 400}
        {180 310 180 370}
        {180 340 240 340}
        {180 250 180 220}
        {180 280 200 280}
        {180 430 180 460}
        {180 400 200 400}

        {0 0 260 0}
        {340 -180 260 -180 260 180 340 180}
        {380 -150 380 -90}
        {380 -30 380 30}
        {380 90 380 150}
        {380 -210 380 -240}
        {380 210 380 240}
        {380 -180 400 -180}
        {380 180 400 180}
        {380 -60 360 -60}
        {380 60 360 60}
        {420 -60 440 -60}
        {420 60 440 60}
        {380 0 640 0}

        {660 -60 640 -60 640 60 660 60}
        {700 -30 700 30}
        {700 0 880 0}
        {700 -90 700 -120}
        {700 -60 720 -60}
        {700 90 700 120}
        {700 60 720 60}

        {700 330 700 390}
        {700 450 700 510}
        {700 570 700 630}
        {700 270 700 240}
        {700 690 700 720}
        {700 300 680 300}
        {700 660 680 660}
        {700 420 720 420}
        {700 540 720 540}
        {660 420 640 420}
        {660 540 640 540}
        {740 300 840 300 840 660 740 660}
        {840 0 840 300}
        {700 480 560 480 560 0}

        {900 -60 880 -60 880 60 900 60}
        {940 -30 940 30}
        {940 0 1040 0}
        {940 -90 940 -120}
        {940 -60 960 -60}
        {940 90 940 120}
        {940 60 960 60}
    } labels {
        {CLKB 240 340 right}
        {VDD 180 220 up}
        {VDD 200 280 right}
        {VSS 180 460 down}
        {VSS 200 400 right}

        {VDD 380 -240 up}
        {VSS 380 240 down}
        {VDD 400 -180 right}
        {VSS 400 180 right}
        {VDD 360 -60 left}
        {VSS 360 60 left}
        {CLKB 440 -60 right}
        {CLK 440 60 right}

        {VDD 700 -120 up}
        {VDD 720 -60 right}
        {VSS 700 120 down}
        {VSS 720 60 right}

        {VDD 700 240 up}
        {VSS 700 720 down}
        {VDD 680 300 left}
        {VSS 680 660 left}
        {VDD 720 420 right}
        {VSS 720 540 right}
        {CLK 640 420 left}
        {CLKB 640 540 left}

        {VDD 940 -120 up}
        {VDD 960 -60 right}
        {VSS 940 120 down}
        {VSS 960 60 right}
    } names {
        {IN_P 380 -100 up}
        {IN_N 380 100 down}
        {X 500 0 left}
        {Y 760 0 left}
        {FB_P 700 340 down}
        {FB_N 700 620 up}
    }]
}

proc ::blesize::rf_read_latch::schematic {sizes {note ""}} {
    variable ports
    variable directions
    set pairs [lmap port $ports {list $port [dict get $directions $port]}]
    return [::blesize::xschem::drawing rf_read_latch $pairs [devices $sizes] [sheet] $note]
}
