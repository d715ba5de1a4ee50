# SCRIPT
proc ::blesize::rf_read_predecode::layout {sizes {folder .}} {
    variable ports
    return [::blesize::gates::layout rf_read_predecode "the gate list of the read predecoder" $ports [gates] $sizes $folder]
}
