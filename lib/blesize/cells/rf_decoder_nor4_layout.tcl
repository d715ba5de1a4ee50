namespace eval ::blesize::rf_decoder_nor4 {}

# SCRIPT
# Drawn in the frame of the write row strip, which runs its lines in the cell's left margin.
proc ::blesize::rf_decoder_nor4::layout {sizes tile {folder .}} {
    variable ports
    return [::blesize::gates::layout rf_decoder_nor4 "the gate list of the write decoder" $ports [gates] $sizes $folder \
        [::blesize::rf_write_rows::frame rf_decoder_nor4 [dict get $tile height]]]
}
