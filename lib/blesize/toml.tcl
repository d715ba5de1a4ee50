namespace eval ::blesize::toml {}

# A reader for the part of TOML that limits files use: tables, arrays of tables, strings, numbers, booleans,
# inline arrays and inline tables. Anything else stops the read with the file and line.

proc ::blesize::toml::read {path} {
    if {![file readable $path]} {
        error "$path: cannot read the file"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel
    return [parse $text $path]
}

proc ::blesize::toml::parse {text {source toml}} {
    set document [dict create]
    set place {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim [strip_comment $line]]
        if {$line eq ""} {
            continue
        }

        # TABLE HEADERS
        if {[regexp {^\[\[\s*([A-Za-z0-9_.-]+)\s*\]\]$} $line -> name]} {
            set entries [expr {[dict exists $document $name] ? [dict get $document $name] : {}}]
            lappend entries [dict create _line $number]
            dict set document $name $entries
            set place [list array $name]
            continue
        }
        if {[regexp {^\[\s*([A-Za-z0-9_.-]+)\s*\]$} $line -> name]} {
            if {[dict exists $document $name]} {
                error "$source:$number: table \[$name\] is defined twice"
            }
            dict set document $name [dict create _line $number]
            set place [list table $name]
            continue
        }

        # KEY AND VALUE
        if {![regexp {^([A-Za-z0-9_-]+)\s*=\s*(.+)$} $line -> key rest]} {
            error "$source:$number: cannot read the line '$line'"
        }
        if {[catch {value $rest} result]} {
            error "$source:$number: $key: $result"
        }
        lassign $result value left
        if {[string trim $left] ne ""} {
            error "$source:$number: $key: unexpected text '[string trim $left]' after the value"
        }
        set document [store $document $place $key $value $source $number]
    }
    return $document
}

proc ::blesize::toml::store {document place key value source number} {
    lassign $place kind name
    switch -- $kind {
        array {
            set entries [dict get $document $name]
            set entry [lindex $entries end]
            if {[dict exists $entry $key]} {
                error "$source:$number: key $key is given twice"
            }
            dict set entry $key $value
            lset entries end $entry
            dict set document $name $entries
        }
        table {
            if {[dict exists $document $name $key]} {
                error "$source:$number: key $key is given twice"
            }
            dict set document $name $key $value
        }
        default {
            if {[dict exists $document $key]} {
                error "$source:$number: key $key is given twice"
            }
            dict set document $key $value
        }
    }
    return $document
}

proc ::blesize::toml::strip_comment {line} {
    set quoted 0
    set index 0
    foreach character [split $line ""] {
        if {$character eq "\""} {
            set quoted [expr {!$quoted}]
        } elseif {$character eq "#" && !$quoted} {
            return [string range $line 0 [expr {$index - 1}]]
        }
        incr index
    }
    return $line
}

# Returns the value and the text left after it.
proc ::blesize::toml::value {text} {
    set text [string trimleft $text]
    if {[regexp {^"((?:[^"\\]|\\.)*)"(.*)$} $text -> body rest]} {
        return [list [subst -nocommands -novariables $body] $rest]
    }
    if {[regexp {^(true|false)\M(.*)$} $text -> word rest]} {
        return [list [expr {$word eq "true"}] $rest]
    }
    if {[regexp {^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(.*)$} $text -> figure rest]} {
        return [list [expr {$figure + 0}] $rest]
    }
    if {[string index $text 0] eq "\["} {
        return [sequence [string range $text 1 end] "\]" list]
    }
    if {[string index $text 0] eq "\{"} {
        return [sequence [string range $text 1 end] "\}" table]
    }
    error "cannot read the value '$text'"
}

proc ::blesize::toml::sequence {text close kind} {
    set items {}
    set table [dict create]
    while 1 {
        set text [string trimleft $text]
        if {[string index $text 0] eq $close} {
            return [list [expr {$kind eq "list" ? $items : $table}] [string range $text 1 end]]
        }
        if {$kind eq "table"} {
            if {![regexp {^([A-Za-z0-9_-]+)\s*=(.*)$} $text -> key text]} {
                error "cannot read the inline table at '$text'"
            }
            lassign [value $text] item text
            dict set table $key $item
        } else {
            lassign [value $text] item text
            lappend items $item
        }
        set text [string trimleft $text]
        if {[string index $text 0] eq ","} {
            set text [string range $text 1 end]
        } elseif {[string index $text 0] ne $close} {
            error "expected ',' or '$close' at '$text'"
        }
    }
}
