namespace eval ::blesize::rf_read_sense {
    variable ports {PCHB RBL SENSE VDD VSS}
    variable directions {PCHB in RBL inout SENSE out VDD inout VSS inout}
    variable connections {
        pre_p   {pfet RBL   PCHB  VDD VDD}
        keep_p  {pfet RBL   SENSE VDD VDD}
        sense_p {pfet SENSE RBL   VDD VDD}
        sense_n {nfet SENSE RBL   VSS VSS}
    }
}

# SETTINGS

proc ::blesize::rf_read_sense::defaults {} {
    return [dict create \
        precharge_ns 0.5 \
        restore_share 0.9 \
        bitline_step_ns 0.60 \
        latch_step_ns 0.55 \
        budget_corner ss_85 \
        sense_share 0.15 \
        sense_fanout 1.0 \
        head_wire_ff 1.0 \
        pin_load_ff 50.0 \
        bits 8 \
        input_edge_ns 0.15 \
        driver {nfet {w 1.50 l 0.15} pfet {w 3.00 l 0.35}}]
}

proc ::blesize::rf_read_sense::settings {spec {settings {}}} {
    return [dict merge [defaults] [dict create words [dict get $spec words] bits [dict get $spec bits]] $settings]
}

proc ::blesize::rf_read_sense::budget_entry {table settings} {
    set corner [dict get $settings budget_corner]
    if {![dict exists $table $corner]} {
        error "rf_read_sense: the budget corner $corner is not in the device table"
    }
    return [dict get $table $corner]
}

# BITLINE

# The read bitline's capacitance apart from the head: the drains of the read stacks, the wire over the array
# and the wire in the strip.
proc ::blesize::rf_read_sense::array_cap {entry bitcell settings} {
    set words [dict get $settings words]
    set wire [dict get [::blesize::rf_bitcell::defaults] wire_ff_per_um]
    set height [::blesize::rf_bitcell::tile_height $bitcell]
    return [expr {$words * [::blesize::transient::junction_cap $entry nfet [dict get $bitcell r0_t w]] \
        + ($words * $height * $wire + [dict get $settings head_wire_ff]) * 1e-15}]
}

# Devices as the solver takes them, {name type drain gate source body w l}.
proc ::blesize::rf_read_sense::solver_devices {connections sizes {prefix ""}} {
    set found {}
    dict for {name connection} $connections {
        lassign $connection type d g s b
        set nodes [lmap node [list $d $g $s $b] {expr {$node in {VDD VSS} ? $node : "$prefix$node"}}]
        lappend found [list $prefix$name $type {*}$nodes [dict get $sizes $name w] [dict get $sizes $name l]]
    }
    return $found
}

proc ::blesize::rf_read_sense::head_devices {sizes} {
    variable connections
    return [solver_devices $connections $sizes]
}

# Switching point of the sense inverter, where its two devices carry the same current.
proc ::blesize::rf_read_sense::trip {entry sizes} {
    set vdd [dict get $entry vdd]
    set low 0.0
    set high $vdd
    for {set i 0} {$i < 24} {incr i} {
        set v [expr {($low + $high) / 2}]
        set down [::blesize::devices::current $entry nfet {*}[dict values [dict get $sizes sense_n]] $v $v 0.0 0.0]
        set up [expr {-[::blesize::devices::current $entry pfet {*}[dict values [dict get $sizes sense_p]] $v $v $vdd $vdd]}]
        if {$down > $up} {
            set high $v
        } else {
            set low $v
        }
    }
    return [expr {($low + $high) / 2}]
}

# PRECHARGE

# Time for the precharge pfet to lift a fully discharged bitline to the restore level, the sense output
# starting high.
proc ::blesize::rf_read_sense::restore_time {entry bitcell sizes settings} {
    set vdd [dict get $entry vdd]
    set devices [head_devices $sizes]
    set caps [::blesize::transient::node_caps $entry $devices [dict create RBL [array_cap $entry $bitcell $settings]]]
    set sources [dict create VDD $vdd VSS 0.0 PCHB 0.0]
    set initial [dict create RBL 0.0 SENSE $vdd]
    set level [expr {[dict get $settings restore_share] * $vdd}]
    return [::blesize::transient::crossing $entry $devices $caps $sources $initial RBL $level rise 5e-9 0.01 5e-12]
}

# Whether a precharge pfet of the given width restores the bitline within the limit at every corner. The corner
# that missed it last is tried first, and the first miss ends the test; on the pool's workers all corners are
# taken together.
proc ::blesize::rf_read_sense::restores {table bitcell settings limit sizes width} {
    variable missed
    dict set sizes pre_p w [format %.2f $width]
    set corners [dict keys $table]
    if {[info exists missed] && $missed in $corners} {
        set corners [linsert [lsearch -all -inline -exact -not $corners $missed] 0 $missed]
    }
    set times [dict create]
    if {[::blesize::pool::active]} {
        foreach corner $corners time [::blesize::pool::map $table [lmap corner $corners {
            list $corner ::blesize::rf_read_sense::restore_time $bitcell $sizes $settings
        }]] {
            dict set times $corner $time
        }
    }
    foreach corner $corners {
        if {![dict exists $times $corner]} {
            dict set times $corner [restore_time [dict get $table $corner] $bitcell $sizes $settings]
        }
        set time [dict get $times $corner]
        if {$time > $limit} {
            set missed $corner
            return 0
        }
    }
    return 1
}

# READ

# One column of a read: the wordline driver of the bench, the selected cell's read stack, the head and, for the
# part "column", the latch, with every other cell's stack drain on the bitline. For the part "head" the latch is
# only the capacitance of its input. A stored 0 discharges the bitline with the latch open. A stored 1 leaves it
# high, and the latch opens together with the wordline's driver, holding the previous 0 until then.
proc ::blesize::rf_read_sense::read_setup {entry bitcell sense latch settings data part} {
    set vdd [dict get $entry vdd]
    set edge [expr {[dict get $settings input_edge_ns] * 1e-9}]
    set start [expr {2 * $edge}]
    set driver [dict get $settings driver]
    set devices [list \
        [list drive_n nfet RWL WLIN VSS VSS {*}[dict values [dict get $driver nfet]]] \
        [list drive_p pfet RWL WLIN VDD VDD {*}[dict values [dict get $driver pfet]]] \
        [list r_t nfet RBL RWL N VSS [dict get $bitcell r0_t w] [dict get $bitcell r0_t l]] \
        [list r_b nfet N QB VSS VSS [dict get $bitcell r0_b w] [dict get $bitcell r0_b l]]]
    lappend devices {*}[head_devices $sense]
    set extra [dict create]
    if {$part eq "column"} {
        lappend devices {*}[::blesize::rf_read_latch::solver_devices $latch SENSE]
        dict set extra Q [expr {[dict get $settings pin_load_ff] * 1e-15}]
    } else {
        dict set extra SENSE [::blesize::rf_read_latch::input_cap $entry $latch]
    }

    set gate [::blesize::transient::gate_cap $entry nfet [dict get $bitcell r0_t w] [dict get $bitcell r0_t l]]
    set width [dict get [::blesize::rf_bitcell::tile::plan [::blesize::rf_bitcell::tile::check_sizes $bitcell]] width]
    set wire [dict get [::blesize::rf_bitcell::defaults] wire_ff_per_um]
    set bits [dict get $settings bits]
    dict set extra RWL [expr {($bits - 1) * $gate + $bits * $width * 1e-3 * $wire * 1e-15}]
    dict set extra RBL [expr {[array_cap $entry $bitcell $settings] - [::blesize::transient::junction_cap $entry nfet [dict get $bitcell r0_t w]]}]
    set caps [::blesize::transient::node_caps $entry $devices $extra]

    set sources [dict create VDD $vdd VSS 0.0 PCHB $vdd WLIN [::blesize::transient::ramp $start $edge $vdd 0.0]]
    set initial [dict create RWL 0.0 N 0.0 RBL $vdd SENSE 0.0]
    if {$data == 0} {
        dict set sources QB $vdd
        if {$part eq "column"} {
            dict set sources CLK $vdd
            set initial [dict merge $initial [dict create CLKB 0.0 X $vdd Y 0.0 Q $vdd IN_P $vdd IN_N 0.0 FB_P $vdd FB_N 0.0]]
        }
    } else {
        dict set sources QB 0.0
        dict set sources CLK [::blesize::transient::ramp $start $edge 0.0 $vdd]
        set initial [dict merge $initial [dict create CLKB $vdd X 0.0 Y $vdd Q 0.0 IN_P $vdd IN_N 0.0 FB_P $vdd FB_N 0.0]]
    }
    return [list $devices $caps $sources $initial]
}

# Time from the read wordline's 50% point to each watched node's crossing of VDD/2, as a dict.
proc ::blesize::rf_read_sense::read_delays {entry bitcell sense latch settings data watches} {
    set vdd [dict get $entry vdd]
    set half [expr {$vdd / 2}]
    set part [expr {$watches eq "SENSE" ? "head" : "column"}]
    lassign [read_setup $entry $bitcell $sense $latch $settings $data $part] devices caps sources initial
    set list [list [list RWL $half rise]]
    foreach node $watches {
        set rising [expr {$data == 0 ? $node in {SENSE Y} : $node in {X Q}}]
        lappend list [list $node $half [expr {$rising ? "rise" : "fall"}]]
    }
    set times [::blesize::transient::crossings $entry $devices $caps $sources $initial $list 5e-9]
    set delays [dict create]
    foreach node $watches time [lrange $times 1 end] {
        dict set delays $node [expr {$time - [lindex $times 0]}]
    }
    return $delays
}

# KEEPER CONTENTION

# Current of the keeper, on with the sense output low, into a bitline at vbl.
proc ::blesize::rf_read_sense::keeper_current {entry w l vbl} {
    set vdd [dict get $entry vdd]
    return [expr {-[::blesize::devices::current $entry pfet $w $l 0.0 $vbl $vdd $vdd]}]
}

# Share of the stack current that a keeper of width w and length l takes halfway from VDD to the trip.
proc ::blesize::rf_read_sense::keeper_share {entry bitcell sense w l} {
    set vdd [dict get $entry vdd]
    set middle [expr {($vdd + [trip $entry $sense]) / 2}]
    return [expr {[keeper_current $entry $w $l $middle] / [::blesize::rf_bitcell::stack_current $entry $bitcell $middle]}]
}

# The keeper width that takes the given share of the stack current at a corner.
proc ::blesize::rf_read_sense::keeper_width {entry bitcell sense l share} {
    return [expr {$share / [keeper_share $entry $bitcell $sense 1.0 $l]}]
}

# HEAD

# The sense inverter and the precharge, and the latch that loads the sense output, for a given bitcell. The
# keeper is left at the least size.
proc ::blesize::rf_read_sense::head {table bitcell settings} {
    set budget [budget_entry $table $settings]

    # SENSE INVERTER
    # The input takes a share of the bitline's capacitance. The nfet stays at the least size and the pfet takes
    # the rest, which skews the trip point high.
    set bitline [array_cap $budget $bitcell $settings]
    set share [expr {[dict get $settings sense_share] * $bitline}]
    set nfet [::blesize::transient::gate_cap $budget nfet 0.42 0.15]
    set per_um [::blesize::transient::gate_cap $budget pfet 1.0 0.35]
    set wp [expr {max(0.42, round(($share - $nfet) / $per_um * 100) / 100.0)}]
    set sizes [dict create pre_p {w 0.42 l 0.35} keep_p {w 0.42 l 0.35} sense_p [dict create w [format %.2f $wp] l 0.35] sense_n {w 0.42 l 0.15}]
    set input [expr {$nfet + [::blesize::transient::gate_cap $budget pfet $wp 0.35]}]

    # PRECHARGE
    # The search tries the last width found and the step below it first; each test ends at the first corner that
    # misses the limit.
    variable precharge
    set limit [expr {[dict get $settings precharge_ns] * 1e-9}]
    set low 0.42
    set high 4.0
    set known {-Inf Inf}
    set test [list ::blesize::rf_read_sense::restores $table $bitcell $settings $limit $sizes]
    if {[info exists precharge]} {
        foreach width [list $precharge [expr {round(($precharge - 0.01) * 100) / 100.0}]] {
            ::blesize::search::known known $test $width
        }
    }
    if {![::blesize::search::known known $test $high]} {
        error "rf_read_sense: even a precharge pfet of $high um cannot restore the bitline within [dict get $settings precharge_ns] ns"
    }
    if {[::blesize::search::known known $test $low]} {
        set high $low
    }
    while {$high - $low > 0.011} {
        set middle [expr {round(($low + $high) / 2 * 100) / 100.0}]
        if {[::blesize::search::known known $test $middle]} {
            set high $middle
        } else {
            set low $middle
        }
    }
    set precharge $high
    dict set sizes pre_p w [format %.2f $high]

    # LATCH
    # The sense inverter is slowed by the bitline's slope more than by its load, so the latch's input is
    # held to the sense inverter's own input, and the latch takes the rest of the path's effort.
    lassign [::blesize::rf_read_latch::size $budget [expr {[dict get $settings sense_fanout] * $input}] $settings] latch latch_notes
    return [list $sizes $latch [dict create bitline $bitline input $input latch $latch_notes]]
}

# The bitline and sense step at the budget corner with a keeper of length l that takes the given share of the
# stack current there.
proc ::blesize::rf_read_sense::step_with_share {table bitcell sense latch settings l share} {
    set budget [budget_entry $table $settings]
    set w [keeper_width $budget $bitcell $sense $l $share]
    set trial [dict replace $sense keep_p [dict create w $w l $l]]
    return [dict get [read_delays $budget $bitcell $trial $latch $settings 0 SENSE] SENSE]
}

