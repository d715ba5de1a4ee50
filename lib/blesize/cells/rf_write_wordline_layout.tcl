namespace eval ::blesize::rf_write_wordline {}

# SCRIPT
# Drawn in the frame of the write row strip, which runs its lines in the cell's left margin and takes the
# wordlines on to rf_array's tracks at its right edge.
proc ::blesize::rf_write_wordline::layout {gates sizes tile {folder .}} {
    variable ports
    return [::blesize::gates::layout rf_write_wordline "the gate list of the write wordline driver" $ports $gates $sizes \
        $folder [::blesize::rf_write_rows::frame rf_write_wordline [dict get $tile height]]]
}
