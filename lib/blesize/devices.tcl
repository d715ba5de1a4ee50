namespace eval ::blesize::devices {
    variable models {
        nfet sky130_fd_pr__nfet_01v8_lvt
        pfet sky130_fd_pr__pfet_01v8_lvt
    }
    variable minimum {nfet {w 0.42 l 0.15} pfet {w 0.42 l 0.35}}
    variable widths {0.42 1.0}
    variable lengths {
        nfet {0.15 0.18 0.25 0.35 0.5 0.75 1 1.5 2 3 4 6 8}
        pfet {0.35 0.5 0.7 1 1.5 2 3 4 6}
    }
    variable step 0.05
    variable body {0 0.3 0.6}
    variable long 1.0
}

# CHARACTERISATION

# The table of every corner of the spec, from the cache where the models, corner, temperature and supply
# are unchanged.
proc ::blesize::devices::table {spec build} {
    set folder [file join $build devices]
    set jobs {}
    set wanted {}
    foreach corner [dict get $spec corners] {
        set deck [deck $spec $corner]
        set key [key $spec $corner $deck]
        set cache [file join $folder $key.tcl]
        if {![file readable $cache] || [catch {load_cache $cache} entry]} {
            lappend jobs [list [file join $folder run_[dict get $corner name]] $deck]
        }
        lappend wanted $corner $cache [file join $folder run_[dict get $corner name]]
    }
    set fresh [lmap job $jobs {lindex $job 0}]
    if {[llength $jobs] > 0} {
        ::blesize::ngspice::run_all $jobs
    }

    set table [dict create]
    foreach {corner cache run} $wanted {
        if {$run in $fresh} {
            set entry [parse $spec $corner $run]
            ::blesize::write_file $cache [list blesize_device_table $entry]\n
        }
        dict set table [dict get $corner name] [load_cache $cache]
    }
    return $table
}

# The cache keys of the table's corners, which name it without reading it.
proc ::blesize::devices::keys {spec} {
    return [lmap corner [dict get $spec corners] {key $spec $corner [deck $spec $corner]}]
}

proc ::blesize::devices::key {spec corner deck} {
    package require sha256
    set models [::blesize::read_file [dict get $spec models_file]]
    return [::sha2::sha256 -hex [join [list $models [dict get $corner name] [dict get $corner process] \
        [dict get $corner temp] [dict get $spec vdd] $deck] \n]]
}

proc ::blesize::devices::load_cache {path} {
    set text [::blesize::read_file $path]
    if {[catch {llength $text} count] || $count != 2 || [lindex $text 0] ne "blesize_device_table"} {
        error "$path is not a device table"
    }
    set entry [lindex $text 1]
    foreach field {corner process temp vdd nfet pfet} {
        if {![dict exists $entry $field]} {
            error "$path has no $field"
        }
    }
    return $entry
}

proc ::blesize::devices::deck {spec corner} {
    variable models
    variable long
    variable widths
    variable lengths
    variable step
    variable body
    set vdd [dict get $spec vdd]
    set name [dict get $corner name]
    set lines [list "* blesize device table at $name" \
        ".lib \"[dict get $spec models_file]\" [dict get $corner process]" \
        ".temp [dict get $corner temp]" \
        "vd d 0 0" "vg g 0 0" "vb b 0 0" \
        "ed dm 0 d 0 -1" "eg gm 0 g 0 -1" "eb bm 0 b 0 -1"]

    # GRID DEVICES
    # The pfets sit at the mirrored voltages, so one sweep of Vgs, Vds and Vsb serves both types.
    set meters {}
    foreach type {nfet pfet} {
        set nodes [expr {$type eq "nfet" ? {d g b} : {dm gm bm}}]
        lassign $nodes drain gate bulk
        foreach w $widths {
            foreach l [dict get $lengths $type] {
                set index [llength $meters]
                lappend lines "vi$index $drain x$index 0" \
                    "xm$index x$index $gate 0 $bulk [dict get $models $type] w=$w l=$l [diffusion $w]"
                lappend meters "i(vi$index)"
            }
        }
    }

    # CAPACITANCE DEVICES
    # A second gate of 1 um length splits the gate charge into channel and overlap.
    foreach type {nfet pfet} sign {1 -1} {
        set l [dict get $::blesize::devices::minimum $type l]
        lappend lines "vcg$type g$type 0 pwl(0 0 1n [expr {$sign * $vdd}])" \
            "xcg$type 0 g$type 0 0 [dict get $models $type] w=1 l=$l [diffusion 1]" \
            "vcl$type l$type 0 pwl(0 0 1n [expr {$sign * $vdd}])" \
            "xcl$type 0 l$type 0 0 [dict get $models $type] w=1 l=$long [diffusion 1]" \
            "vcj$type j$type 0 pwl(0 0 1n [expr {$sign * $vdd}])" \
            "xcj$type j$type 0 0 0 [dict get $models $type] w=1 l=$l [diffusion 1]"
    }

    set points [expr {round($vdd / $step)}]
    set top [format %.4g [expr {$points * $step}]]
    lappend lines ".control" "set wr_singlescale" "set wr_vecnames" "option numdgt=12"
    foreach vsb $body {
        lappend lines "alter vb dc = [expr {-$vsb}]" \
            "dc vd 0 $top $step vg 0 $top $step" \
            "wrdata grid_$vsb.txt [join $meters]"
    }
    lappend lines "alter vb dc = 0" "tran 2p 1n" \
        "meas tran cg_nfet integ i(vcgnfet) from=0 to=1n" \
        "meas tran cg_pfet integ i(vcgpfet) from=0 to=1n" \
        "meas tran cl_nfet integ i(vclnfet) from=0 to=1n" \
        "meas tran cl_pfet integ i(vclpfet) from=0 to=1n" \
        "meas tran cj_nfet integ i(vcjnfet) from=0 to=1n" \
        "meas tran cj_pfet integ i(vcjpfet) from=0 to=1n"
    # The long gate's current along the ramp gives its capacitance at every 0.1 V of gate voltage.
    foreach type {nfet pfet} {
        for {set k 0} {$k <= round($vdd / 0.1)} {incr k} {
            set at [expr {max($k * 0.1, 0.02) / $vdd}]
            lappend lines "meas tran cv_${type}_$k find i(vcl$type) at=[format %.6g $at]n"
        }
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}

# Source and drain of one finger with a contact, as the kit's schematic symbols draw them.
proc ::blesize::devices::diffusion {w} {
    set area [format %.4g [expr {0.29 * $w}]]
    set perimeter [format %.4g [expr {2 * ($w + 0.29)}]]
    return "ad=$area as=$area pd=$perimeter ps=$perimeter"
}

proc ::blesize::devices::parse {spec corner run} {
    variable widths
    variable lengths
    variable step
    variable body
    set vdd [dict get $spec vdd]
    set points [expr {round($vdd / $step) + 1}]
    set log [::blesize::read_file [file join $run run.log]]
    set values [::blesize::ngspice::values $log]
    set entry [dict create corner [dict get $corner name] process [dict get $corner process] \
        temp [dict get $corner temp] vdd $vdd step $step body $body widths $widths]

    # GRIDS
    set grids [dict create]
    foreach vsb $body {
        set path [file join $run grid_$vsb.txt]
        if {![file readable $path]} {
            error "$path was not written; see [file join $run run.log]"
        }
        set rows [lrange [split [string trim [::blesize::read_file $path]] \n] 1 end]
        if {[llength $rows] != $points * $points} {
            error "$path holds [llength $rows] rows, not [expr {$points * $points}]"
        }
        set columns {}
        foreach row $rows {
            if {[catch {llength $row} count] || $count < 2} {
                error "$path has a garbled row '$row'"
            }
            lappend columns [lrange $row 1 end]
        }
        dict set grids $vsb $columns
    }
    set index 0
    foreach type {nfet pfet} sign {1 -1} {
        set device [dict create lengths [dict get $lengths $type]]
        foreach w $widths {
            foreach l [dict get $lengths $type] {
                foreach vsb $body {
                    set currents {}
                    foreach row [dict get $grids $vsb] {
                        set value [lindex $row $index]
                        if {![string is double -strict $value]} {
                            error "the grid of $type w=$w l=$l has '$value' where a current belongs"
                        }
                        lappend currents [expr {$sign * $value / $w}]
                    }
                    dict set device grid $w $l $vsb $currents
                }
                incr index
            }
        }

        # SCALAR FIGURES AT UNIT WIDTH AND MINIMUM LENGTH
        set l [lindex [dict get $lengths $type] 0]
        set unit [dict get $device grid 1.0 $l 0]
        dict set device ion [lindex $unit end]
        dict set device ioff [lindex $unit [expr {$points - 1}]]
        foreach figure {cg cl cj} {
            set name ${figure}_$type
            if {![dict exists $values $name]} {
                error "the measure $name is missing; see [file join $run run.log]"
            }
            dict set device $figure [expr {abs([dict get $values $name]) / $vdd}]
        }
        dict set entry $type $device
        dict set entry $type vt [threshold $entry $type]
        dict set entry $type [dict merge [dict get $entry $type] [gate_split $entry $type]]
        dict set entry $type cv [gate_curve $values $type $vdd [dict get $entry $type cov] [file join $run run.log]]
    }
    return $entry
}

# Channel capacitance per um2 of the long gate at every 0.1 V of gate voltage, from its current along the
# ramp, without the overlaps. It must rise from the depleted to the inverted channel.
proc ::blesize::devices::gate_curve {values type vdd cov log} {
    variable long
    set curve {}
    for {set k 0} {$k <= round($vdd / 0.1)} {incr k} {
        set name cv_${type}_$k
        if {![dict exists $values $name] || ![string is double -strict [dict get $values $name]]} {
            error "the measure $name is missing; see $log"
        }
        set total [expr {abs([dict get $values $name]) * 1e-9 / $vdd}]
        lappend curve [expr {max($total - 2 * $cov, 0.0) / $long}]
    }
    if {[lindex $curve end] <= [lindex $curve 0]} {
        error "the gate capacitance of the long $type does not rise from 0 V to $vdd V; see $log"
    }
    return $curve
}

# Channel capacitance per um2 and overlap per um of each gate edge, from the gate charge at VDD of the least
# and the long length, taking the channel as formed above the threshold.
proc ::blesize::devices::gate_split {entry type} {
    variable long
    set vdd [dict get $entry vdd]
    set short [dict get $::blesize::devices::minimum $type l]
    set on [expr {$vdd - [dict get $entry $type vt]}]
    set cox [expr {([dict get $entry $type cl] - [dict get $entry $type cg]) * $vdd / (($long - $short) * $on)}]
    set cov [expr {([dict get $entry $type cg] * $vdd - $cox * $short * $on) / (2 * $vdd)}]
    if {$cox <= 0 || $cov < 0} {
        error "the gate charges of the $type give no channel and overlap capacitance: cg [dict get $entry $type cg], cl [dict get $entry $type cl]"
    }
    return [dict create cox $cox cov $cov]
}

# Constant-current threshold at Vds = VDD: the gate voltage at which the current reaches 100 nA x W/L.
proc ::blesize::devices::threshold {entry type} {
    set l [lindex [dict get $entry $type lengths] 0]
    set target [expr {1e-7 / $l}]
    set low 0.0
    set high [dict get $entry vdd]
    for {set i 0} {$i < 24} {incr i} {
        set middle [expr {($low + $high) / 2}]
        if {[per_micron $entry $type 1.0 $l $middle [dict get $entry vdd] 0] < $target} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {($low + $high) / 2}]
}

# LOOKUP

# Drain current per um of one grid, by bilinear interpolation in Vgs and Vds and linear in Vsb.
proc ::blesize::devices::per_micron {entry type w l vgs vds vsb} {
    return [lookup $entry [dict get $entry $type grid $w $l] $vgs $vds $vsb]
}

proc ::blesize::devices::lookup {entry layers vgs vds vsb} {
    set step [expr {double([dict get $entry step])}]
    set top [expr {double([dict get $entry vdd])}]
    set body [dict get $entry body]
    set points [expr {round($top / $step) + 1}]
    set vgs [expr {min(max($vgs, 0.0), $top)}]
    set vds [expr {min(max($vds, 0.0), $top)}]
    set vsb [expr {min(max($vsb, 0.0), [lindex $body end])}]

    set k 0
    while {$k < [llength $body] - 2 && $vsb > [lindex $body [expr {$k + 1}]]} {
        incr k
    }
    set b0 [lindex $body $k]
    set b1 [lindex $body [expr {$k + 1}]]
    set fb [expr {($vsb - $b0) / ($b1 - $b0)}]

    set gi [expr {min(int($vgs / $step), $points - 2)}]
    set di [expr {min(int($vds / $step), $points - 2)}]
    set fg [expr {$vgs / $step - $gi}]
    set fd [expr {$vds / $step - $di}]
    set corner [expr {$gi * $points + $di}]

    set result 0.0
    foreach vb [list $b0 $b1] wb [list [expr {1 - $fb}] $fb] {
        set currents [dict get $layers $vb]
        set i00 [lindex $currents $corner]
        set i01 [lindex $currents [expr {$corner + 1}]]
        set i10 [lindex $currents [expr {$corner + $points}]]
        set i11 [lindex $currents [expr {$corner + $points + 1}]]
        set value [expr {(1 - $fg) * ((1 - $fd) * $i00 + $fd * $i01) + $fg * ((1 - $fd) * $i10 + $fd * $i11)}]
        set result [expr {$result + $wb * $value}]
    }
    return $result
}

# Current into the drain of a device of width w and length l with terminal voltages vg vd vs vb. Source and
# drain swap where vd lies below vs. A positive shift raises the magnitude of the threshold.
proc ::blesize::devices::current {entry type w l vg vd vs vb {shift 0.0}} {
    return [drain [resolve $entry $type $w $l] $vg $vd $vs $vb $shift]
}

# One device size at one corner as drain takes it: {polarity width step points top b layer0 layer1 layer2}.
proc ::blesize::devices::resolve {entry type w l} {
    variable resolved
    set key "[dict get $entry corner] [dict get $entry vdd] $type $w $l"
    if {![info exists resolved($key)]} {
        set polarity [expr {$type eq "pfet" ? -1.0 : 1.0}]
        set resolved($key) [list $polarity [expr {double($w)}] {*}[curve $entry $type $w $l]]
    }
    return $resolved($key)
}

proc ::blesize::devices::drain {device vg vd vs vb {shift 0.0}} {
    lassign $device sign w step points top b1 layer0 layer1 layer2
    if {$sign < 0} {
        set vg [expr {-$vg}]
        set vd [expr {-$vd}]
        set vs [expr {-$vs}]
        set vb [expr {-$vb}]
    }
    if {$vd < $vs} {
        set swap $vd
        set vd $vs
        set vs $swap
        set sign [expr {-$sign}]
    }

    # Clamps are written out, because Tcl's min and max are procs and cost more than the whole lookup.
    set vgs [expr {$vg - $vs - $shift}]
    if {$vgs < 0.0} {
        set vgs 0.0
    } elseif {$vgs > $top} {
        set vgs $top
    }
    set vds [expr {$vd - $vs}]
    if {$vds < 0.0} {
        set vds 0.0
    } elseif {$vds > $top} {
        set vds $top
    }
    set vsb [expr {$vs - $vb}]
    if {$vsb < 0.0} {
        set vsb 0.0
    } elseif {$vsb > 2 * $b1} {
        set vsb [expr {2 * $b1}]
    }
    set gi [expr {int($vgs / $step)}]
    if {$gi > $points - 2} {
        set gi [expr {$points - 2}]
    }
    set di [expr {int($vds / $step)}]
    if {$di > $points - 2} {
        set di [expr {$points - 2}]
    }
    set fg [expr {$vgs / $step - $gi}]
    set fd [expr {$vds / $step - $di}]
    set k [expr {$gi * $points + $di}]
    set m [expr {$k + $points}]
    if {$vsb > $b1} {
        set lower $layer1
        set upper $layer2
        set fb [expr {$vsb / $b1 - 1}]
    } else {
        set lower $layer0
        set upper $layer1
        set fb [expr {$vsb / $b1}]
    }
    set a [expr {(1 - $fg) * ((1 - $fd) * [lindex $lower $k] + $fd * [lindex $lower $k+1]) \
        + $fg * ((1 - $fd) * [lindex $lower $m] + $fd * [lindex $lower $m+1])}]
    set b [expr {(1 - $fg) * ((1 - $fd) * [lindex $upper $k] + $fd * [lindex $upper $k+1]) \
        + $fg * ((1 - $fd) * [lindex $upper $m] + $fd * [lindex $upper $m+1])}]
    return [expr {$sign * ((1 - $fb) * $a + $fb * $b) * $w}]
}

# The grid of one device size, per um: widths between the characterised ones are interpolated linearly per um,
# lengths log-log. Kept for the run, since sizing asks for the same sizes many times.
proc ::blesize::devices::curve {entry type w l} {
    variable curves
    set key "[dict get $entry corner] [dict get $entry vdd] $type $w $l"
    if {[info exists curves($key)]} {
        return $curves($key)
    }
    set body [dict get $entry body]
    if {[llength $body] != 3 || abs([lindex $body 2] - 2 * [lindex $body 1]) > 1e-9 || [lindex $body 0] != 0} {
        error "the device table's body voltages $body are not 0, b and 2b"
    }
    set lengths [dict get $entry $type lengths]
    if {$l < [lindex $lengths 0] - 1e-9 || $l > [lindex $lengths end] + 1e-9} {
        error "$type length $l um lies outside the characterised range [lindex $lengths 0] to [lindex $lengths end]"
    }
    set k 0
    while {$k < [llength $lengths] - 2 && $l > [lindex $lengths [expr {$k + 1}]]} {
        incr k
    }
    set first [lindex $lengths $k]
    set second [lindex $lengths [expr {$k + 1}]]
    set fl [expr {log(double($l) / $first) / log(double($second) / $first)}]

    set widths [dict get $entry widths]
    set narrow [lindex $widths 0]
    set wide [lindex $widths end]
    set fw [expr {min(max((double($w) - $narrow) / ($wide - $narrow), 0.0), 1.0)}]

    set layers {}
    foreach vsb $body {
        set mixed {}
        foreach width [list $narrow $wide] share [list [expr {1 - $fw}] $fw] {
            if {$share == 0} {
                continue
            }
            set along [lmap i0 [dict get $entry $type grid $width $first $vsb] i1 [dict get $entry $type grid $width $second $vsb] {
                expr {$i0 > 0 && $i1 > 0 ? exp((1 - $fl) * log($i0) + $fl * log($i1)) : $i0 + $fl * ($i1 - $i0)}
            }]
            if {$mixed eq ""} {
                set mixed [lmap value $along {expr {$share * $value}}]
            } else {
                set mixed [lmap value $along before $mixed {expr {$before + $share * $value}}]
            }
        }
        lappend layers $mixed
    }
    set step [expr {double([dict get $entry step])}]
    set top [expr {double([dict get $entry vdd])}]
    set curves($key) [list $step [expr {round($top / $step) + 1}] $top [expr {double([lindex $body 1])}] {*}$layers]
    return $curves($key)
}

# Mismatch of the threshold in volts for one device, from the kit's Pelgrom coefficient.
proc ::blesize::devices::sigma_vt {spec type w l} {
    variable models
    set coefficient [pelgrom $spec $type]
    return [expr {$coefficient / sqrt($w * $l)}]
}

proc ::blesize::devices::pelgrom {spec type} {
    variable models
    set name sw_mm_vth0_[dict get $models $type]
    set folder [file join [file dirname [dict get $spec models_file]] continuous]
    set path [file join $folder models_global.spice]
    if {![file readable $path]} {
        error "$path cannot be read for the mismatch of $type"
    }
    if {![regexp -line "^\\+?\\s*$name\\s*=\\s*(\\S+)" [::blesize::read_file $path] -> value]
        || ![string is double -strict $value]} {
        error "$path gives no $name"
    }
    return $value
}

# Worst corner of a figure over the table: the name whose value is least (or greatest).
proc ::blesize::devices::worst {table script {sense least}} {
    set best {}
    set chosen {}
    dict for {name entry} $table {
        set value [uplevel 1 [list apply [list entry $script] $entry]]
        if {$best eq "" || ($sense eq "least" ? $value < $best : $value > $best)} {
            set best $value
            set chosen $name
        }
    }
    return [list $chosen $best]
}

proc ::blesize::devices::summary {table} {
    set lines [list "| corner | nfet ion (uA/um) | nfet ioff (nA/um) | nfet vt (V) | pfet ion (uA/um) | pfet ioff (nA/um) | pfet vt (V) | nfet cg, cj (fF/um) | pfet cg, cj (fF/um) |" \
        "|---|---|---|---|---|---|---|---|---|"]
    dict for {name entry} $table {
        set n [dict get $entry nfet]
        set p [dict get $entry pfet]
        lappend lines [format "| %s | %.1f | %.3f | %.3f | %.1f | %.3f | %.3f | %.2f, %.2f | %.2f, %.2f |" $name \
            [expr {[dict get $n ion] * 1e6}] [expr {[dict get $n ioff] * 1e9}] [dict get $n vt] \
            [expr {[dict get $p ion] * 1e6}] [expr {[dict get $p ioff] * 1e9}] [dict get $p vt] \
            [expr {[dict get $n cg] * 1e15}] [expr {[dict get $n cj] * 1e15}] \
            [expr {[dict get $p cg] * 1e15}] [expr {[dict get $p cj] * 1e15}]]
    }
    return [join $lines \n]
}
