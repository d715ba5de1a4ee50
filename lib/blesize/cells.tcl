namespace eval ::blesize {}

# The device list of a cell for its schematic, from its connections and sizes.
proc ::blesize::cell_devices {cell connections sizes} {
    set found {}
    dict for {name connection} $connections {
        if {![dict exists $sizes $name w] || ![dict exists $sizes $name l]} {
            error "$cell: device $name has no size"
        }
        lassign $connection type d g s b
        lappend found [dict create name $name model [string map {nfet nfet_01v8_lvt pfet pfet_01v8_lvt} $type] \
            d $d g $g s $s b $b w [dict get $sizes $name w] l [dict get $sizes $name l]]
    }
    return $found
}

# The closing section of a size report: each device with its nets and size, and the count.
proc ::blesize::size_table {connections sizes} {
    set lines [list "" "## Sizes" "" "| device | type | drain gate source body | W (um) | L (um) |" "|---|---|---|---|---|"]
    dict for {name connection} $connections {
        lassign $connection type d g s b
        lappend lines "| $name | $type | $d $g $s $b | [dict get $sizes $name w] | [dict get $sizes $name l] |"
    }
    lappend lines "" "The cell holds [dict size $connections] transistors."
    return $lines
}
