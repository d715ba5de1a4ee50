# SCRIPT
proc ::blesize::rf_read_control::layout {gates sizes {folder .}} {
    variable ports
    return [::blesize::gates::layout rf_read_control "the gate list of the read control" $ports $gates $sizes $folder]
}
