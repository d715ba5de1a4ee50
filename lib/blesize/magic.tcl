namespace eval ::blesize::magic {}

# Coordinates and sizes here are integer nanometres on the 5 nm grid of sky130A.

# RULES
proc ::blesize::magic::rules {} {
    return {
        diff_space 270 diff_end 285 diff_overhang 250 contact 170 contact_gate 55 contact_end 60
        gate_contact_gate 280 gate_gate 210 jog_gate 325 endcap 130 pc_ndiff 190 pc_pdiff 235
        li_enclosure 80 mcon 170 m1_enclosure 30 m1_enclosure_end 60 via 260 via_enclosure_end 30
        m2_width 140 m2_space 140 implant_enclosure 125
    }
}

proc ::blesize::magic::rule {name} {
    return [dict get [rules] $name]
}

# TEXT
proc ::blesize::magic::um {nm} {
    if {![string is integer -strict $nm] || $nm % 5 != 0} {
        error "coordinate $nm nm is not on the 5 nm grid"
    }
    set sign [expr {$nm < 0 ? "-" : ""}]
    set value [expr {abs($nm)}]
    return [format "%s%d.%03dum" $sign [expr {$value / 1000}] [expr {$value % 1000}]]
}

proc ::blesize::magic::box {x1 y1 x2 y2} {
    if {$x2 <= $x1 || $y2 <= $y1} {
        error "empty box $x1 $y1 $x2 $y2"
    }
    return "box values [um $x1] [um $y1] [um $x2] [um $y2]\n"
}

# A box of no size, which places a cell with its lower left corner there.
proc ::blesize::magic::point {x y} {
    return "box values [um $x] [um $y] [um $x] [um $y]\n"
}

proc ::blesize::magic::paint {layer x1 y1 x2 y2} {
    return "[box $x1 $y1 $x2 $y2]paint $layer\n"
}

proc ::blesize::magic::paint_all {layer rectangles} {
    set text ""
    foreach rectangle $rectangles {
        append text [paint $layer {*}$rectangle]
    }
    return $text
}

proc ::blesize::magic::label {text layer x1 y1 x2 y2} {
    return "[box $x1 $y1 $x2 $y2]label [list $text] c $layer\n"
}

proc ::blesize::magic::port {text index layer x1 y1 x2 y2 {use signal}} {
    if {$use ni {signal power ground}} {
        error "port use $use is not signal, power or ground"
    }
    set class [expr {$use eq "signal" ? "bidirectional" : "default"}]
    return "[label $text $layer $x1 $y1 $x2 $y2]port make $index\nport use $use\nport class $class\n"
}

# CONTACTS
proc ::blesize::magic::centred {x y size} {
    set half [expr {$size / 2}]
    if {$size % 10 != 0} {
        error "size $size nm cannot be centred on the 5 nm grid"
    }
    return [list [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]]
}

# An mcon with the least metal1 that covers it, the longer side along axis x or y.
proc ::blesize::magic::mcon {x1 y1 axis} {
    set size [rule mcon]
    set side [rule m1_enclosure]
    set end [rule m1_enclosure_end]
    lassign [expr {$axis eq "x" ? [list $end $side] : [list $side $end]}] grow_x grow_y
    set x2 [expr {$x1 + $size}]
    set y2 [expr {$y1 + $size}]
    return "[paint mcon $x1 $y1 $x2 $y2][paint m1 [expr {$x1 - $grow_x}] [expr {$y1 - $grow_y}] [expr {$x2 + $grow_x}] [expr {$y2 + $grow_y}]]"
}

# li1 to metal2 at one point: mcon, metal1 pad, via1 and metal2 pad, stretched along y.
proc ::blesize::magic::via_stack {x y} {
    set half [expr {[rule via] / 2}]
    set long [expr {$half + [rule via_enclosure_end]}]
    set text [paint mcon {*}[centred $x $y [rule mcon]]]
    append text [paint m1 [expr {$x - $half}] [expr {$y - $long}] [expr {$x + $half}] [expr {$y + $long}]]
    append text [paint via1 {*}[centred $x $y [rule via]]]
    append text [paint m2 [expr {$x - $half}] [expr {$y - $long}] [expr {$x + $half}] [expr {$y + $long}]]
    return $text
}

# A poly contact: licon at x1 y1, its poly pad and the li1 that covers it along axis.
proc ::blesize::magic::poly_contact {x1 y1 pad axis} {
    set size [rule contact]
    set x2 [expr {$x1 + $size}]
    set y2 [expr {$y1 + $size}]
    set grow [rule li_enclosure]
    lassign [expr {$axis eq "x" ? [list $grow 0] : [list 0 $grow]}] grow_x grow_y
    set text [paint poly {*}$pad]
    append text [paint pc $x1 $y1 $x2 $y2]
    append text [paint li [expr {$x1 - $grow_x}] [expr {$y1 - $grow_y}] [expr {$x2 + $grow_x}] [expr {$y2 + $grow_y}]]
    return $text
}

# TRANSISTOR
proc ::blesize::magic::mos_kinds {} {
    return {
        nfet_01v8_lvt {diff ndiff gate nfetlvt contact ndc lmin 150 wmin 420}
        pfet_01v8_lvt {diff pdiff gate pfetlvt contact pdc lmin 350 wmin 420}
    }
}

proc ::blesize::magic::mos_defaults {type} {
    if {![dict exists [mos_kinds] $type]} {
        error "unknown transistor type $type"
    }
    set kind [dict get [mos_kinds] $type]
    return [dict create type $type w [dict get $kind wmin] l [dict get $kind lmin] x 0 y 0 source 1 drain 1]
}

proc ::blesize::magic::mos_check {parameters} {
    if {![dict exists $parameters type]} {
        error "transistor parameters lack a type"
    }
    set values [dict merge [mos_defaults [dict get $parameters type]] $parameters]
    set kind [dict get [mos_kinds] [dict get $values type]]
    foreach key {w l x y} {
        set value [dict get $values $key]
        if {![string is integer -strict $value] || $value % 5 != 0} {
            error "transistor $key $value is not an integer of nm on the 5 nm grid"
        }
    }
    foreach key {w l} {
        set least [dict get $kind ${key}min]
        if {[dict get $values $key] < $least} {
            error "transistor $key [dict get $values $key] nm is below the kit's $least nm"
        }
    }
    foreach key {source drain} {
        if {[dict get $values $key] ni {0 1}} {
            error "transistor $key contact flag [dict get $values $key] is not 0 or 1"
        }
    }
    return $values
}

# The channel of one transistor with its poly end caps; x y is its lower left corner.
proc ::blesize::magic::gate {type x y w l} {
    set kind [dict get [mos_kinds] $type]
    set endcap [rule endcap]
    set text [paint [dict get $kind diff] $x $y [expr {$x + $l}] [expr {$y + $w}]]
    append text [paint poly $x [expr {$y - $endcap}] [expr {$x + $l}] [expr {$y + $w + $endcap}]]
    append text [paint [dict get $kind gate] $x $y [expr {$x + $l}] [expr {$y + $w}]]
    return $text
}

# A diffusion contact column in a region of height w that starts at y.
proc ::blesize::magic::diff_contact {type x1 y w} {
    set kind [dict get [mos_kinds] $type]
    set end [rule contact_end]
    set x2 [expr {$x1 + [rule contact]}]
    set y1 [expr {$y + $end}]
    set y2 [expr {$y + $w - $end}]
    set grow [rule li_enclosure]
    set text [paint [dict get $kind contact] $x1 $y1 $x2 $y2]
    append text [paint li $x1 [expr {$y1 - $grow}] $x2 [expr {$y2 + $grow}]]
    return $text
}

# One transistor alone, drawn as the kit's generators draw it: source left, drain right.
proc ::blesize::magic::mos_draw {parameters} {
    set values [mos_check $parameters]
    dict with values {}
    set kind [dict get [mos_kinds] $type]
    set end [rule diff_end]
    set text [paint [dict get $kind diff] [expr {$x - $end}] $y [expr {$x + $l + $end}] [expr {$y + $w}]]
    append text [gate $type $x $y $w $l]
    set near [expr {[rule contact_gate] + [rule contact]}]
    if {$source} {
        append text [diff_contact $type [expr {$x - $near}] $y $w]
    }
    if {$drain} {
        append text [diff_contact $type [expr {$x + $l + [rule contact_gate]}] $y $w]
    }
    return $text
}

proc ::blesize::magic::mos_extent {parameters} {
    set values [mos_check $parameters]
    set end [rule diff_end]
    set endcap [rule endcap]
    dict with values {}
    return [list [expr {$x - $end}] [expr {$y - $endcap}] [expr {$x + $l + $end}] [expr {$y + $w + $endcap}]]
}
