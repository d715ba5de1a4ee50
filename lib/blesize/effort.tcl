namespace eval ::blesize::effort {
    # Parasitic delays in units of an inverter's, for the choice of stage count.
    variable parasitic {inv 1.0 nand2 2.0 nor2 2.0 domino 3.0}
}

# UNIT GATES
# An inverter whose pfet is sqrt(I_on,n / I_on,p) times as wide as its nfet, the ratio of least delay for
# rising and falling edges together; unit is its input capacitance per um of nfet.
proc ::blesize::effort::unit {entry} {
    set ratio [expr {sqrt([dict get $entry nfet ion] / [dict get $entry pfet ion])}]
    set unit [expr {[::blesize::transient::gate_cap $entry nfet 1.0 0.15] + $ratio * [::blesize::transient::gate_cap $entry pfet 1.0 0.35]}]
    return [dict create ratio $ratio unit $unit]
}

# The logical effort of each input of a gate kind: the input capacitance for the drive of a unit inverter.
proc ::blesize::effort::logical {entry kind} {
    set cn [::blesize::transient::gate_cap $entry nfet 1.0 0.15]
    set cp [::blesize::transient::gate_cap $entry pfet 1.0 0.35]
    set ratio [dict get [unit $entry] ratio]
    switch $kind {
        inv {
            return 1.0
        }
        nand2 {
            return [expr {(2 * $cn + $ratio * $cp) / ($cn + $ratio * $cp)}]
        }
        nor2 {
            return [expr {($cn + 2 * $ratio * $cp) / ($cn + $ratio * $cp)}]
        }
        default {
            error "no logical effort for a gate of kind $kind"
        }
    }
}

proc ::blesize::effort::round_width {w} {
    return [format %.2f [expr {max(0.42, round($w * 100) / 100.0)}]]
}

# The devices of a gate of the kind whose input capacitance is cin, as name suffix -> {w l}.
proc ::blesize::effort::gate_sizes {entry kind cin} {
    set cn [::blesize::transient::gate_cap $entry nfet 1.0 0.15]
    set cp [::blesize::transient::gate_cap $entry pfet 1.0 0.35]
    set ratio [dict get [unit $entry] ratio]
    switch $kind {
        inv {
            set wn [expr {$cin / ($cn + $ratio * $cp)}]
            return [dict create n [dict create w [round_width $wn] l 0.15] p [dict create w [round_width [expr {$ratio * $wn}]] l 0.35]]
        }
        nand2 {
            set wn [expr {$cin / (2 * $cn + $ratio * $cp)}]
            set n [dict create w [round_width [expr {2 * $wn}]] l 0.15]
            set p [dict create w [round_width [expr {$ratio * $wn}]] l 0.35]
            return [dict create na $n nb $n pa $p pb $p]
        }
        nor2 {
            set wn [expr {$cin / ($cn + 2 * $ratio * $cp)}]
            set n [dict create w [round_width $wn] l 0.15]
            set p [dict create w [round_width [expr {2 * $ratio * $wn}]] l 0.35]
            return [dict create na $n nb $n pa $p pb $p]
        }
        default {
            error "no sizes for a gate of kind $kind"
        }
    }
}

# Input capacitance of a gate's input from its sizes, given the suffixes of the devices that the input drives.
proc ::blesize::effort::input_cap {entry sizes devices} {
    set total 0.0
    foreach device $devices {
        set type [expr {[string index [lindex [split $device _] end] 0] eq "p" ? "pfet" : "nfet"}]
        set size [dict get $sizes $device]
        set total [expr {$total + [::blesize::transient::gate_cap $entry $type [dict get $size w] [dict get $size l]]}]
    }
    return $total
}

# PATHS
# A path of stages from a fixed input capacitance to its load. Each stage is a dict of g (logical effort) and
# load, a command prefix that, given the next stage's input capacitance (the path load for the last stage),
# returns the whole capacitance the stage drives, the branches off the path included. The stage effort f is
# found so that the inputs, taken backwards from the load as C_in = g C_out / f, end at the fixed input.
# Returns f and the input capacitance of every stage.
proc ::blesize::effort::path {stages input load} {
    set low 0.05
    set high 1000.0
    for {set pass 0} {$pass < 200} {incr pass} {
        set effort [expr {sqrt($low * $high)}]
        set first [lindex [inputs $stages $load $effort] 0]
        if {$first > $input} {
            set low $effort
        } else {
            set high $effort
        }
    }
    set effort [expr {sqrt($low * $high)}]
    if {$effort < 0.1 || $effort > 900} {
        error "no stage effort brings the path's load of [format %.2f [expr {$load * 1e15}]] fF to its input of\
               [format %.2f [expr {$input * 1e15}]] fF"
    }
    return [list $effort [inputs $stages $load $effort]]
}

proc ::blesize::effort::inputs {stages load effort} {
    set caps {}
    set next $load
    foreach stage [lreverse $stages] {
        set out [{*}[dict get $stage load] $next]
        set next [expr {[dict get $stage g] * $out / $effort}]
        set caps [linsert $caps 0 $next]
    }
    return $caps
}

# Load command prefixes: the next input alone, or with a fixed branch, or repeated.
proc ::blesize::effort::alone {next} {
    return $next
}

proc ::blesize::effort::plus {extra next} {
    return [expr {$next + $extra}]
}

proc ::blesize::effort::times {count extra next} {
    return [expr {$count * $next + $extra}]
}

# The delay of a path in units of an inverter's, N f + P, from its stage effort and the kinds of its stages.
proc ::blesize::effort::delay {effort kinds} {
    variable parasitic
    set total [expr {[llength $kinds] * $effort}]
    foreach kind $kinds {
        set total [expr {$total + [dict get $parasitic $kind]}]
    }
    return $total
}

# KEEPER
proc ::blesize::effort::keeper_current {entry keeper v} {
    set vdd [dict get $entry vdd]
    return [expr {-[::blesize::devices::current $entry pfet [dict get $keeper w] [dict get $keeper l] 0.0 $v $vdd $vdd]}]
}

# A half-latch keeper holds a precharged node against its off pull-down: with the node keeper_droop below the
# supply it must carry keeper_hold_margin times the pull-down's leakage at the leakiest corner of the table.
# Its contention with the pull-down switched on, at half the supply, must stay within keeper_share at the
# corner with the largest pfet to nfet current ratio. The keeper is the least width at the shortest length of
# keeper_lengths that keeps both. leakage and current are command prefixes that take a table entry.
proc ::blesize::effort::keeper {cell table settings leakage current} {
    set leakiest ""
    set ratio_corner ""
    dict for {corner entry} $table {
        set leak [{*}$leakage $entry]
        if {$leakiest eq "" || $leak > $worst_leak} {
            set leakiest $corner
            set worst_leak $leak
        }
        set ratio [expr {[dict get $entry pfet ion] / [dict get $entry nfet ion]}]
        if {$ratio_corner eq "" || $ratio > $worst_ratio} {
            set ratio_corner $corner
            set worst_ratio $ratio
        }
    }
    set leaky [dict get $table $leakiest]
    set strong [dict get $table $ratio_corner]
    set need [expr {[dict get $settings keeper_hold_margin] * $worst_leak}]
    set droop_v [expr {(1 - [dict get $settings keeper_droop]) * [dict get $leaky vdd]}]
    set stack [{*}$current $strong]
    set allowed [expr {[dict get $settings keeper_share] * $stack}]
    foreach l [dict get $settings keeper_lengths] {
        set keeper [dict create w 0.42 l $l]
        set hold [keeper_current $leaky $keeper $droop_v]
        set contention [keeper_current $strong $keeper [expr {[dict get $strong vdd] / 2}]]
        if {$hold < $need} {
            error "$cell: a keeper of 0.42 / $l um carries [format %.3g $hold] A at $leakiest, under the\
                   [format %.3g $need] A that holding the node asks"
        }
        if {$contention <= $allowed} {
            return [list $keeper [dict create leakiest $leakiest leak $worst_leak need $need hold $hold \
                ratio_corner $ratio_corner stack $stack allowed $allowed contention $contention]]
        }
    }
    error "$cell: no keeper of 0.42 um at lengths [dict get $settings keeper_lengths] keeps its contention\
           within [dict get $settings keeper_share] of the stack current at $ratio_corner"
}
