namespace eval ::blesize::spec {
    variable keys {
        kit         {word}
        models      {word}
        limits      {word}
        words       {integer 4 256}
        bits        {integer 1 128}
        write_ports {integer 1 2}
        read_ports  {integer 1 2}
        vdd         {real 0.9 1.95}
        mc_samples  {integer 2 10000}
    }
    variable processes {tt ss ff sf fs}
}

# Reads a spec file and everything it names. Every fault stops the read with "FILE:LINE: KEY: reason", before
# anything is written.
proc ::blesize::spec::read {path {root .}} {
    variable keys
    if {![file readable $path]} {
        error "$path:0: cannot read the spec file"
    }
    set channel [open $path r]
    set lines [split [::read $channel] \n]
    close $channel

    # KEYS AND CORNERS
    set spec [dict create file $path corners {}]
    set where [dict create]
    set number 0
    foreach line $lines {
        incr number
        set line [string trim [regsub {#.*$} $line ""]]
        if {$line eq ""} {
            continue
        }
        if {[catch {llength $line} count] || $count < 2} {
            error "$path:$number: cannot read the line '$line'"
        }
        set key [lindex $line 0]
        if {$key eq "corner"} {
            dict lappend spec corners [corner $line $path $number]
            continue
        }
        if {![dict exists $keys $key]} {
            error "$path:$number: $key: unknown key"
        }
        if {[dict exists $where $key]} {
            error "$path:$number: $key: given twice, first on line [dict get $where $key]"
        }
        if {$count != 2} {
            error "$path:$number: $key: takes one value"
        }
        dict set spec $key [checked $key [lindex $line 1] $path $number]
        dict set where $key $number
    }
    dict set spec lines $where

    # MISSING KEYS
    foreach key [dict keys $keys] {
        if {![dict exists $spec $key]} {
            error "$path:[llength $lines]: $key: missing"
        }
    }
    if {[llength [dict get $spec corners]] == 0} {
        error "$path:[llength $lines]: corner: no corner is given"
    }

    # KIT AND MODELS
    set kits [kit_root]
    set kit [dict get $spec kit]
    if {![file isdirectory [file join $kits $kit]]} {
        error "$path:[dict get $where kit]: kit: $kit is not installed under $kits"
    }
    set models [file join $kits $kit [dict get $spec models]]
    if {![file readable $models]} {
        error "$path:[dict get $where models]: models: $models cannot be read"
    }
    dict set spec models_file $models

    # CORNERS AGAINST THE LIMITS
    set limits [file join $root [dict get $spec limits]]
    if {[catch {::blesize::toml::read $limits} document]} {
        error "$path:[dict get $where limits]: limits: $document"
    }
    dict set spec limits_file $limits
    compare_corners $spec $document $path
    return $spec
}

proc ::blesize::spec::kit_root {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    return $::env(PDK_ROOT)
}

proc ::blesize::spec::checked {key value path number} {
    variable keys
    lassign [dict get $keys $key] kind low high
    switch -- $kind {
        word {
            return $value
        }
        integer {
            if {![string is entier -strict $value]} {
                error "$path:$number: $key: '$value' is not a whole number"
            }
        }
        real {
            if {![string is double -strict $value]} {
                error "$path:$number: $key: '$value' is not a number"
            }
        }
    }
    if {$value < $low || $value > $high} {
        error "$path:$number: $key: $value is out of the range $low to $high"
    }
    return $value
}

proc ::blesize::spec::corner {line path number} {
    variable processes
    if {[llength $line] != 4} {
        error "$path:$number: corner: write it as 'corner NAME PROCESS TEMPERATURE'"
    }
    lassign $line -> name process temperature
    if {$process ni $processes} {
        error "$path:$number: corner: $name has process '$process', not one of $processes"
    }
    if {![string is double -strict $temperature] || $temperature < -55 || $temperature > 150} {
        error "$path:$number: corner: $name has temperature '$temperature', not a number from -55 to 150"
    }
    return [dict create name $name process $process temp $temperature line $number]
}

# Every corner of the spec must be a corner of the limits file, with the same process, temperature and supply.
proc ::blesize::spec::compare_corners {spec document path} {
    set locked [dict create]
    if {![dict exists $document corner]} {
        error "$path:[dict get $spec lines limits]: limits: [dict get $spec limits_file] has no \[\[corner\]\]"
    }
    foreach entry [dict get $document corner] {
        foreach field {name process temp vdd} {
            if {![dict exists $entry $field]} {
                error "$path:[dict get $spec lines limits]: limits: the corner on line [dict get $entry _line] of\
                       [dict get $spec limits_file] has no $field"
            }
        }
        dict set locked [dict get $entry name] $entry
    }
    set seen {}
    set last 0
    foreach corner [dict get $spec corners] {
        set name [dict get $corner name]
        set number [dict get $corner line]
        set last [expr {max($last, $number)}]
        if {$name in $seen} {
            error "$path:$number: corner: $name is given twice"
        }
        lappend seen $name
        if {![dict exists $locked $name]} {
            error "$path:$number: corner: $name is not a corner of [dict get $spec limits_file]"
        }
        set entry [dict get $locked $name]
        if {[dict get $entry process] ne [dict get $corner process]} {
            error "$path:$number: corner: $name has process [dict get $corner process] here and\
                   [dict get $entry process] in the limits"
        }
        if {abs([dict get $entry temp] - [dict get $corner temp]) > 1e-9} {
            error "$path:$number: corner: $name is at [dict get $corner temp] C here and\
                   [dict get $entry temp] C in the limits"
        }
        if {abs([dict get $entry vdd] - [dict get $spec vdd]) > 1e-9} {
            error "$path:[dict get $spec lines vdd]: vdd: [dict get $spec vdd] V differs from the\
                   [dict get $entry vdd] V of corner $name in the limits"
        }
    }
    foreach name [dict keys $locked] {
        if {$name ni $seen} {
            error "$path:$last: corner: $name of the limits is missing"
        }
    }
}

proc ::blesize::spec::corner_names {spec} {
    set names {}
    foreach corner [dict get $spec corners] {
        lappend names [dict get $corner name]
    }
    return $names
}
