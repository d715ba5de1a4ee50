namespace eval ::blesize::rf_read_heads {}

# Each column of the strip is drawn as it is placed: the two sense cells at the bottom, the two latches above,
# with bit 0 on the left. Nets join by label, as in rf_array.
proc ::blesize::rf_read_heads::schematic {bits {note ""}} {
    set cells {
        sense {rf_read_sense PCHB RBL SENSE}
        latch {rf_read_latch CLK D Q}
    }
    set instances {}
    for {set bit 0} {$bit < $bits} {incr bit} {
        foreach port {0 1} {
            set x [expr {400 + 320 * $bit}]
            lappend instances [dict create name xsense${port}_bit$bit symbol rf_read_sense x $x y [expr {600 - 140 * $port}] \
                nets [dict create PCHB PCHB$port RBL "RBL$port\[$bit\]" SENSE sense${port}_$bit VDD VDD VSS VSS]]
            lappend instances [dict create name xlatch${port}_bit$bit symbol rf_read_latch x $x y [expr {300 - 140 * $port}] \
                nets [dict create CLK RCLKD$port D sense${port}_$bit Q "R${port}_DATA\[$bit\]" VDD VDD VSS VSS]]
        }
    }
    set symbols [dict create \
        rf_read_sense [::blesize::build::ports_of rf_read_sense] \
        rf_read_latch [::blesize::build::ports_of rf_read_latch]]
    return [::blesize::xschem::placed rf_read_heads [ports $bits] $symbols $instances $note]
}
