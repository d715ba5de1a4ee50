namespace eval ::blesize::rf_read_control {
    variable ports {RCLK WCLK0 WCLK1 RCLKD0 RCLKD1 PCHB0 PCHB1 VDD VSS}
    variable directions {RCLK in WCLK0 out WCLK1 out RCLKD0 out RCLKD1 out PCHB0 out PCHB1 out VDD inout VSS inout}
}

# RCLK_D is RCLK through a copy of the predecoder's slowest path, the receiver, the second inverter, a NAND
# switched on its input next to the rail with the other input held high, and a line driver loaded as a
# predecoded line, then a margin of an even number of inverters. For each read port the word clock is RCLK
# AND RCLK_D, the latch clock is RCLK_D buffered, and the precharge enable is low only while RCLK is low and a copy of the latch's clock inverter, on the latch
# clock, reads the latch closed.
#
# stages: the inverters of the margin (even), after the word clock's NAND (odd), in the latch clock's buffer
# (even) and after the precharge NAND (even). line_um: the length of the replica wire.
proc ::blesize::rf_read_control::gates {stages line_um} {
    dict with stages {}
    if {$word % 2 != 1 || $latch % 2 != 0 || $latch < 2 || $precharge % 2 != 0 || $margin % 2 != 0} {
        error "rf_read_control: stage counts $stages do not keep the clocks' senses"
    }
    set copy [expr {$margin ? "C4" : "RD"}]
    set gates [list \
        [dict create kind inv name rx in RCLK out C1] \
        [dict create kind inv name tx in C1 out C2] \
        [dict create kind nand2 name copy in {VDD C2} out C3] \
        [dict create kind inv name line in C3 out $copy] \
        [dict create kind cap name gates in $copy types nfet] \
        [dict create kind wire name wire in $copy length_um $line_um]]
    lappend gates {*}[chain margin $copy RD $margin]
    lappend gates [dict create kind inv name rb in RCLK out RB]
    foreach port {0 1} {
        lappend gates [dict create kind nand2 name word$port in {RD RCLK} out WORD${port}_0]
        lappend gates {*}[chain word$port WORD${port}_0 WCLK$port $word]
        lappend gates {*}[chain latch$port RD RCLKD$port $latch]
        lappend gates [dict create kind inv name closed$port in RCLKD$port out CL$port]
        lappend gates [dict create kind cap name clkb$port in CL$port types {nfet pfet}]
        lappend gates [dict create kind nand2 name pre$port in [list CL$port RB] out [expr {$precharge ? "PRE${port}_0" : "PCHB$port"}]]
        if {$precharge} {
            lappend gates {*}[chain pre$port PRE${port}_0 PCHB$port $precharge]
        }
    }
    return $gates
}

# A chain of count inverters named PREFIXdrv1 ... from one net to another, through the nets PREFIX_1 ...
proc ::blesize::rf_read_control::chain {prefix from to count} {
    set stem [string toupper $prefix]
    set gates {}
    set in $from
    for {set stage 1} {$stage <= $count} {incr stage} {
        set out [expr {$stage == $count ? $to : "${stem}_$stage"}]
        lappend gates [dict create kind inv name ${prefix}drv$stage in $in out $out]
        set in $out
    }
    return $gates
}

proc ::blesize::rf_read_control::connections {gates} {
    return [::blesize::gates::connections $gates]
}

proc ::blesize::rf_read_control::devices {gates sizes} {
    return [::blesize::cell_devices rf_read_control [connections $gates] $sizes]
}

proc ::blesize::rf_read_control::schematic {gates sizes {note ""}} {
    set ports [::blesize::build::ports_of rf_read_control]
    return [::blesize::xschem::drawing rf_read_control $ports [devices $gates $sizes] [::blesize::gates::sheet $gates $ports] $note]
}
