# SCRIPT
proc ::blesize::rf_dual_rail::layout {sizes {folder .}} {
    variable ports
    return [::blesize::gates::layout rf_dual_rail "the gate list of the dual-rail generator" $ports [gates] $sizes $folder]
}
