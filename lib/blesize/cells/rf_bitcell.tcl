namespace eval ::blesize::rf_bitcell {
    variable ports {WWLA WWLAB WWLB WWLBB RWL0 RWL1 WBLA WBLB RBL0 RBL1 VDD VSS}
    variable directions {WWLA in WWLAB in WWLB in WWLBB in RWL0 in RWL1 in WBLA inout WBLB inout RBL0 inout RBL1 inout VDD inout VSS inout}
    variable connections {
        fwd_n {nfet QB   Q     VSS VSS}
        fwd_p {pfet QB   Q     VDD VDD}
        fb_n  {nfet Q    QB    VSS VSS}
        fb_p  {pfet Q    QB    VDD VDD}
        wa_n  {nfet WBLA WWLA  Q   VSS}
        wa_p  {pfet WBLA WWLAB Q   VDD}
        wb_n  {nfet WBLB WWLB  Q   VSS}
        wb_p  {pfet WBLB WWLBB Q   VDD}
        r0_t  {nfet RBL0 RWL0  N0  VSS}
        r0_b  {nfet N0   QB    VSS VSS}
        r1_t  {nfet RBL1 RWL1  N1  VSS}
        r1_b  {nfet N1   QB    VSS VSS}
    }
}

proc ::blesize::rf_bitcell::defaults {} {
    return [dict create \
        pulse_ns 0.5 \
        write_share 0.7 \
        edge_ns 0.1 \
        storage_wire_ff 1.7 \
        storage_coupling_ff 0.3 \
        margin_mv 200.0 \
        guard_sigma 4.0 \
        snm_mv 150.0 \
        wire_ff_per_um 0.2 \
        keeper_share 0.1 \
        keeper_l 0.5 \
        stack_um {0.42 1.2} \
        passes 3 \
        step_um 0.01 \
        longest_um 3.0 \
        rounds 8 \
        guard_near 0.8 \
        widest_um {wa_p 1.5 fwd_n 1.5 fwd_p 1.5 wa_n 1.5}]
}

proc ::blesize::rf_bitcell::check {sizes} {
    variable connections
    set limits {nfet {0.42 0.15} pfet {0.42 0.35}}
    dict for {name connection} $connections {
        if {![dict exists $sizes $name w] || ![dict exists $sizes $name l]} {
            error "rf_bitcell: device $name has no size"
        }
        lassign [dict get $limits [lindex $connection 0]] wmin lmin
        set w [dict get $sizes $name w]
        set l [dict get $sizes $name l]
        if {![string is double -strict $w] || ![string is double -strict $l] || $w < $wmin - 1e-9 || $l < $lmin - 1e-9} {
            error "rf_bitcell: device $name has W $w and L $l, below the least W $wmin and L $lmin"
        }
    }
    return $sizes
}

proc ::blesize::rf_bitcell::devices {sizes} {
    variable connections
    set found {}
    dict for {name connection} $connections {
        lassign $connection type d g s b
        lappend found [dict create name $name model [string map {nfet nfet_01v8_lvt pfet pfet_01v8_lvt} $type] \
            d $d g $g s $s b $b w [dict get $sizes $name w] l [dict get $sizes $name l]]
    }
    return $found
}

proc ::blesize::rf_bitcell::minimum_sizes {} {
    variable connections
    set sizes [dict create]
    dict for {name connection} $connections {
        dict set sizes $name [dict get $::blesize::devices::minimum [lindex $connection 0]]
    }
    return $sizes
}

# Sizes of the passgate test: minimum width at twice the least length.
proc ::blesize::rf_bitcell::with_weak_passgates {sizes} {
    foreach name {wa_n wb_n wa_p wb_p} type {nfet nfet pfet pfet} {
        set least [dict get $::blesize::devices::minimum $type]
        dict set sizes $name [dict create w [dict get $least w] l [expr {2 * [dict get $least l]}]]
    }
    return $sizes
}

# ELECTRICAL MODEL

# Current from node a into node b through one device of the cell, from the device table.
proc ::blesize::rf_bitcell::through {entry sizes name voltages {shifts {}}} {
    variable connections
    lassign [dict get $connections $name] type d g s b
    set shift [expr {[dict exists $shifts $name] ? [dict get $shifts $name] : 0.0}]
    return [::blesize::devices::current $entry $type [dict get $sizes $name w] [dict get $sizes $name l] \
        [dict get $voltages $g] [dict get $voltages $d] [dict get $voltages $s] [dict get $voltages $b] $shift]
}

# The cell's devices resolved at one corner, as devices::drain takes them.
proc ::blesize::rf_bitcell::resolved {entry sizes} {
    variable connections
    variable cells
    set key "[dict get $entry corner] [dict get $entry vdd] $sizes"
    if {![info exists cells($key)]} {
        set found [dict create]
        dict for {name connection} $connections {
            dict set found $name [::blesize::devices::resolve $entry [lindex $connection 0] \
                [dict get $sizes $name w] [dict get $sizes $name l]]
        }
        set cells($key) $found
    }
    return $cells($key)
}

# Threshold shift of one device, zero where none is given.
proc ::blesize::rf_bitcell::shift {shifts name} {
    if {[dict exists $shifts $name]} {
        return [dict get $shifts $name]
    }
    return 0.0
}

proc ::blesize::rf_bitcell::rails {entry} {
    return [dict create VDD [dict get $entry vdd] VSS 0.0]
}

# Switching threshold of the forward inverter, where its two devices carry the same current.
proc ::blesize::rf_bitcell::threshold {entry sizes {shifts {}}} {
    variable thresholds
    set key [list [dict get $entry corner] [dict get $sizes fwd_n] [dict get $sizes fwd_p] \
        [dict filter $shifts key fwd_*]]
    if {[info exists thresholds] && [dict exists $thresholds $key]} {
        return [dict get $thresholds $key]
    }
    dict set thresholds $key [switching_point $entry $sizes $shifts]
    return [dict get $thresholds $key]
}

# The forward inverter's resolved devices and their shifts: {nfet pfet nfet_shift pfet_shift}.
proc ::blesize::rf_bitcell::forward_devices {entry sizes shifts} {
    set devices [resolved $entry $sizes]
    return [list [dict get $devices fwd_n] [dict get $devices fwd_p] [shift $shifts fwd_n] [shift $shifts fwd_p]]
}

proc ::blesize::rf_bitcell::switching_point {entry sizes shifts} {
    set vdd [dict get $entry vdd]
    lassign [forward_devices $entry $sizes $shifts] fwd_n fwd_p sn sp
    set low 0.0
    set high $vdd
    for {set i 0} {$i < 24} {incr i} {
        set v [expr {($low + $high) / 2}]
        set pull_down [::blesize::devices::drain $fwd_n $v $v 0.0 0.0 $sn]
        set pull_up [expr {-[::blesize::devices::drain $fwd_p $v $v $vdd $vdd $sp]}]
        if {$pull_down > $pull_up} {
            set high $v
        } else {
            set low $v
        }
    }
    return [expr {($low + $high) / 2}]
}

# Current that the feedback inverter pushes into Q while QB still holds the old state.
proc ::blesize::rf_bitcell::feedback_current {entry sizes vq vqb {shifts {}}} {
    set devices [resolved $entry $sizes]
    set vdd [dict get $entry vdd]
    return [expr {-[::blesize::devices::drain [dict get $devices fb_n] $vqb $vq 0.0 0.0 [shift $shifts fb_n]] \
        - [::blesize::devices::drain [dict get $devices fb_p] $vqb $vq $vdd $vdd [shift $shifts fb_p]]}]
}

# Output of the forward inverter with Q at vq.
proc ::blesize::rf_bitcell::forward {entry sizes vq shifts} {
    set vdd [dict get $entry vdd]
    lassign [forward_devices $entry $sizes $shifts] fwd_n fwd_p sn sp
    set low 0.0
    set high $vdd
    for {set i 0} {$i < 24} {incr i} {
        set vqb [expr {($low + $high) / 2}]
        if {[::blesize::devices::drain $fwd_n $vq $vqb 0.0 0.0 $sn] > -[::blesize::devices::drain $fwd_p $vq $vqb $vdd $vdd $sp]} {
            set high $vqb
        } else {
            set low $vqb
        }
    }
    return [expr {($low + $high) / 2}]
}

# The stretch of Q where the old state and the unstable point of a write can lie: where QB, from the forward
# inverter, has not yet fallen below a tenth of VDD (write 1) or risen above nine tenths (write 0).
proc ::blesize::rf_bitcell::span {entry sizes data shifts {points 30}} {
    variable spans
    set key [list [dict get $entry corner] [dict get $sizes fwd_n] [dict get $sizes fwd_p] \
        [dict filter $shifts key fwd_*] $data]
    if {[info exists spans] && [dict exists $spans $key]} {
        return [dict get $spans $key]
    }
    set vdd [dict get $entry vdd]
    set found {}
    for {set k 0} {$k <= $points} {incr k} {
        set vq [expr {$vdd * $k / $points}]
        set vqb [forward $entry $sizes $vq $shifts]
        if {$data == 1 && $vqb >= 0.1 * $vdd || $data == 0 && $vqb <= 0.9 * $vdd} {
            lappend found $vq $vqb
        }
    }
    dict set spans $key $found
    return $found
}

# Least net current into the old state over its stretch, with the port's bitline at vbl: positive where the port
# leaves no point of the stretch where the cell could rest. The feedback currents along the stretch come with it.
# The least net current is taken from a parabola through the grid point where it is least and its two
# neighbours, so that the margin moves smoothly with the sizes and thresholds.
proc ::blesize::rf_bitcell::least_net {entry sizes port data vbl shifts stretch} {
    set vdd [dict get $entry vdd]
    set sense [expr {$data == 1 ? 1.0 : -1.0}]
    set prefix [expr {$port eq "A" ? "wa" : "wb"}]
    set devices [resolved $entry $sizes]
    set pass_n [dict get $devices ${prefix}_n]
    set pass_p [dict get $devices ${prefix}_p]
    set sn [shift $shifts ${prefix}_n]
    set sp [shift $shifts ${prefix}_p]
    set nets {}
    set k -1
    foreach {vq held} $stretch {
        set pushed [expr {[::blesize::devices::drain $pass_n $vdd $vbl $vq 0.0 $sn] \
            + [::blesize::devices::drain $pass_p 0.0 $vbl $vq $vdd $sp]}]
        set net [expr {$sense * ($pushed + $held)}]
        if {$k < 0 || $net < $lowest} {
            set lowest $net
            set k [llength $nets]
        }
        lappend nets $net
    }
    if {$k > 0 && $k < [llength $nets] - 1} {
        lassign [lrange $nets [expr {$k - 1}] [expr {$k + 1}]] before here after
        set curvature [expr {$before - 2 * $here + $after}]
        if {$curvature > 0} {
            set lowest [expr {$here - ($after - $before) ** 2 / (8 * $curvature)}]
        }
    }
    return $lowest
}

# Predicted write margin in volts: the bitline voltage at which the old state of the cell disappears, found as
# a DC solution of the port, the feedback inverter and the forward inverter's transfer curve. A cell that no
# bitline voltage up to the rail writes gives a margin just below zero. The bitline voltage is the middle of the
# cell of a 12-step bisection from the driven level towards the idle one where the write stops; the cell is found
# by interpolating the least net current between the grid points that bracket it.
proc ::blesize::rf_bitcell::margin {entry sizes port data {shifts {}}} {
    set vdd [dict get $entry vdd]
    set drive [expr {$data == 1 ? $vdd : 0.0}]
    set idle [expr {$data == 1 ? 0.0 : $vdd}]
    set stretch {}
    foreach {vq vqb} [span $entry $sizes $data $shifts] {
        lappend stretch $vq [feedback_current $entry $sizes $vq $vqb $shifts]
    }
    set writing [least_net $entry $sizes $port $data $drive $shifts $stretch]
    if {$writing <= 0} {
        return -0.001
    }
    set levels 12
    set last [expr {1 << $levels}]
    set failing [least_net $entry $sizes $port $data $idle $shifts $stretch]
    if {$failing > 0} {
        set index [expr {$last - 1}]
    } else {
        set index [::blesize::search::last_holding 0 $writing $last $failing \
            [list ::blesize::rf_bitcell::net_on_grid $entry $sizes $port $data $shifts $stretch $drive $idle $levels]]
    }
    lassign [::blesize::search::grid_cell $drive $idle $levels $index] low high
    return [expr {abs($drive - ($low + $high) / 2)}]
}

proc ::blesize::rf_bitcell::net_on_grid {entry sizes port data shifts stretch drive idle levels index} {
    set vbl [lindex [::blesize::search::grid_cell $drive $idle $levels $index] 0]
    return [least_net $entry $sizes $port $data $vbl $shifts $stretch]
}

# One sigma of the write margin, from its sensitivity to each threshold and the kit's mismatch, and the margin
# at the guard point: every threshold moved against the margin along that sensitivity, so that together they make
# guard sigmas. The margin is taken there rather than extrapolated, because it bends where the nfet passgate
# alone can nearly write a 1. Returns {sigma guarded}.
proc ::blesize::rf_bitcell::margin_spread {spec entry sizes port data guard} {
    variable spreads_seen
    set key [list [dict get $entry corner] $sizes $port $data $guard]
    if {![info exists spreads_seen] || ![dict exists $spreads_seen $key]} {
        dict set spreads_seen $key [spread_at $entry $spec $sizes $port $data $guard]
    }
    return [dict get $spreads_seen $key]
}

proc ::blesize::rf_bitcell::spread_at {entry spec sizes port data guard} {
    if {$guard == 0} {
        return [list 0.0 [margin_of $entry $sizes $port $data]]
    }
    lassign [margin_guard $spec $entry $sizes $port $data $guard] spread shifts
    if {$spread == 0} {
        return [list $spread [margin_of $entry $sizes $port $data]]
    }
    return [list $spread [margin_of $entry $sizes $port $data $shifts]]
}

# Threshold moves of the write margin's sensitivities: each device of the port and both inverters up and down by
# 20 mV.
proc ::blesize::rf_bitcell::margin_moves {port} {
    set prefix [expr {$port eq "A" ? "wa" : "wb"}]
    set moves {}
    foreach name [list ${prefix}_n ${prefix}_p fb_n fb_p fwd_n fwd_p] {
        lappend moves [dict create $name 0.02] [dict create $name -0.02]
    }
    return $moves
}

# One sigma of the write margin and the threshold shifts of its guard point: {sigma shifts}.
proc ::blesize::rf_bitcell::margin_guard {spec entry sizes port data guard} {
    lassign [spread_parts $spec $sizes [margin_moves $port] [list ::blesize::rf_bitcell::margin_of $entry $sizes $port $data]] \
        spread parts
    set shifts [dict create]
    if {$spread != 0} {
        dict for {name pair} $parts {
            lassign $pair part sigma
            dict set shifts $name [expr {-$guard * $sigma * $part / $spread}]
        }
    }
    return [list $spread $shifts]
}

# One sigma of a figure from its central differences at the threshold moves {up down ...}, which value gives
# with the moved shifts appended, and each device's part and threshold sigma: {sigma {name {part sigma} ...}}.
proc ::blesize::rf_bitcell::spread_parts {spec sizes moves value} {
    variable connections
    set delta 0.02
    set parts [dict create]
    set sum 0.0
    foreach {up_shift down_shift} $moves {
        set name [lindex $up_shift 0]
        set type [lindex [dict get $connections $name] 0]
        set up [{*}$value $up_shift]
        set down [{*}$value $down_shift]
        set sigma [::blesize::devices::sigma_vt $spec $type [dict get $sizes $name w] [dict get $sizes $name l]]
        set part [expr {($up - $down) / (2 * $delta) * $sigma}]
        dict set parts $name [list $part $sigma]
        set sum [expr {$sum + $part ** 2}]
    }
    return [list [expr {sqrt($sum)}] $parts]
}

# Worst guarded margin over ports, data values and corners: {value corner port data nominal sigma}.
proc ::blesize::rf_bitcell::worst_margin {spec table sizes guard} {
    set worst {}
    dict for {corner entry} $table {
        foreach port {A B} {
            foreach data {0 1} {
                set nominal [margin_of $entry $sizes $port $data]
                lassign [margin_spread $spec $entry $sizes $port $data $guard] sigma value
                if {$worst eq "" || $value < [lindex $worst 0]} {
                    set worst [list $value $corner $port $data $nominal $sigma]
                }
            }
        }
    }
    return $worst
}

# Q of a stored 0 lifted by both off passgates with their bitlines at VDD, against the feedback nfet.
proc ::blesize::rf_bitcell::hold_lift {entry sizes} {
    return [feedback_output $entry $sizes [dict get $entry vdd] [dict get $entry vdd]]
}

# Output of the feedback inverter with QB at vqb, both write bitlines at wbl and both ports off.
proc ::blesize::rf_bitcell::feedback_output {entry sizes vqb wbl {shifts {}}} {
    set vdd [dict get $entry vdd]
    set devices [resolved $entry $sizes]
    set ports {}
    foreach name {wa_n wa_p wb_n wb_p} gate [list 0.0 $vdd 0.0 $vdd] body [list 0.0 $vdd 0.0 $vdd] {
        lappend ports [list [dict get $devices $name] $gate $body [shift $shifts $name]]
    }
    set low 0.0
    set high $vdd
    for {set i 0} {$i < 24} {incr i} {
        set vq [expr {($low + $high) / 2}]
        set into [feedback_current $entry $sizes $vq $vqb $shifts]
        foreach port $ports {
            lassign $port device gate body shift
            set into [expr {$into + [::blesize::devices::drain $device $gate $wbl $vq $body $shift]}]
        }
        if {$into > 0} {
            set low $vq
        } else {
            set high $vq
        }
    }
    return [expr {($low + $high) / 2}]
}

# Predicted hold SNM in volts, from the two transfer curves of the table model and the bench's own square
# measure.
proc ::blesize::rf_bitcell::predicted_snm {entry sizes wbl {shifts {}} {points 48}} {
    set vdd [dict get $entry vdd]
    set forced {}
    set forward {}
    set feedback {}
    for {set k 0} {$k <= $points} {incr k} {
        set v [expr {$vdd * $k / $points}]
        lappend forced $v
        lappend forward [forward $entry $sizes $v $shifts]
        lappend feedback [feedback_output $entry $sizes $v $wbl $shifts]
    }
    return [dict get [::blesize::measure::hold_snm $forced $forward $feedback "predicted curves"] snm]
}

# Worst predicted hold SNM of the two bitline levels and its guard point, as for the write margin.
# Returns {snm sigma guarded wbl}.
proc ::blesize::rf_bitcell::snm_spread {spec entry sizes guard} {
    set corner [dict get $entry corner]
    set table [dict create $corner $entry]
    set levels [list 0.0 [dict get $entry vdd]]
    set requests {}
    foreach wbl $levels {
        foreach shifts [list {} {*}[snm_moves]] {
            lappend requests [list $corner $wbl $shifts]
        }
    }
    fetch_snms $table $sizes $requests
    set points [dict create]
    foreach wbl $levels {
        dict set points $wbl [snm_guard $spec $entry $sizes $guard $wbl]
    }
    fetch_snms $table $sizes [lmap wbl $levels {list $corner $wbl [lindex [dict get $points $wbl] 2]}]
    set worst {}
    foreach wbl $levels {
        lassign [dict get $points $wbl] nominal spread shifts
        set guarded [snm_of $entry $sizes $wbl $shifts]
        if {$worst eq "" || $guarded < [lindex $worst 2]} {
            set worst [list $nominal $spread $guarded $wbl]
        }
    }
    return $worst
}

# Threshold moves of the hold SNM's sensitivities: each inverter device up and down by 20 mV.
proc ::blesize::rf_bitcell::snm_moves {} {
    set moves {}
    foreach name {fwd_n fwd_p fb_n fb_p} {
        lappend moves [dict create $name 0.02] [dict create $name -0.02]
    }
    return $moves
}

# The nominal hold SNM at one bitline level, its sigma and the shifts of its guard point: {snm sigma shifts}.
proc ::blesize::rf_bitcell::snm_guard {spec entry sizes guard wbl} {
    set nominal [snm_of $entry $sizes $wbl {}]
    lassign [spread_parts $spec $sizes [snm_moves] [list ::blesize::rf_bitcell::snm_of $entry $sizes $wbl]] spread parts
    set shifts [dict create]
    dict for {name pair} $parts {
        lassign $pair part sigma
        dict set shifts $name [expr {$spread > 0 ? -$guard * $sigma * $part / $spread : 0.0}]
    }
    return [list $nominal $spread $shifts]
}

# Predicted hold SNM, kept for the run.
proc ::blesize::rf_bitcell::snm_of {entry sizes wbl shifts} {
    variable snms_seen
    set key [list [dict get $entry corner] $sizes $wbl $shifts]
    if {![info exists snms_seen] || ![dict exists $snms_seen $key]} {
        dict set snms_seen $key [predicted_snm $entry $sizes $wbl $shifts]
    }
    return [dict get $snms_seen $key]
}

# Predicted hold SNMs of many points at one size, each {corner wbl shifts}, for snm_of to keep.
proc ::blesize::rf_bitcell::fetch_snms {table sizes requests} {
    set entries {}
    foreach request $requests {
        lassign $request corner wbl shifts
        lappend entries [list $corner $sizes $wbl $shifts] [list $corner ::blesize::rf_bitcell::predicted_snm $sizes $wbl $shifts]
    }
    keep snms_seen $table $entries
}

# Results of jobs, given as {key job ...}, that the named cache does not hold yet, taken together on the pool's
# workers where it has any and kept under their keys. Returns {keys results} of the jobs that ran.
proc ::blesize::rf_bitcell::keep {cache table entries} {
    variable $cache
    if {![info exists $cache]} {
        set $cache [dict create]
    }
    set keys {}
    set jobs {}
    foreach {key job} $entries {
        if {![dict exists [set $cache] $key] && $key ni $keys} {
            lappend keys $key
            lappend jobs $job
        }
    }
    set results [::blesize::pool::map $table $jobs]
    foreach key $keys result $results {
        dict set $cache $key $result
    }
    return [list $keys $results]
}

# JUNCTIONS

proc ::blesize::rf_bitcell::drain_cap {entry sizes name} {
    variable connections
    set type [lindex [dict get $connections $name] 0]
    return [expr {[dict get $entry $type cj] * [dict get $sizes $name w]}]
}

# WRITE TRANSIENT

# Top and start of the fall of a wordline pulse of 50% width w whose edges take ramp.
proc ::blesize::rf_bitcell::pulse_corners {width ramp} {
    set top [expr {($width + $ramp) / 2.0}]
    if {$ramp < $top} {
        set top $ramp
    }
    set fall $width
    if {$top > $fall} {
        set fall $top
    }
    return [list $top $fall]
}

# Wordline voltage and slope at time t of a pulse of 50% width w whose edges take ramp from 0 to VDD, rising
# from t = 0. A pulse narrower than one ramp is a triangle of the same 50% width.
proc ::blesize::rf_bitcell::wordline {t width ramp vdd} {
    set rate [expr {$vdd / $ramp}]
    lassign [pulse_corners $width $ramp] top fall
    set peak [expr {$rate * $top}]
    if {$t < 0} {
        return {0.0 0.0}
    }
    if {$t < $top} {
        return [list [expr {$rate * $t}] $rate]
    }
    if {$t < $fall} {
        return [list $peak 0.0]
    }
    set v [expr {$peak - $rate * ($t - $fall)}]
    if {$v <= 0} {
        return {0.0 0.0}
    }
    return [list $v [expr {-$rate}]]
}

# A device as gate_caps and write_rates take it: {type w l shift curve cov vt resolved steps off on third
# overlap}, with the C-V curve's last index, its ends, two thirds of its top and the overlap of one edge.
proc ::blesize::rf_bitcell::gate_device {entry type w l shift} {
    set curve [dict get $entry $type cv]
    set cov [dict get $entry $type cov]
    return [list $type $w $l $shift $curve $cov [expr {[dict get $entry $type vt] + $shift}] \
        [::blesize::devices::resolve $entry $type $w $l] [expr {[llength $curve] - 1.001}] [lindex $curve 0] \
        [lindex $curve end] [expr {2.0 / 3.0 * [lindex $curve end]}] [expr {$cov * $w}]]
}

# Capacitance of a gate to its source, drain and body. The long gate's curve of the device table gives the gate
# capacitance per um2 at the gate's voltage over its source. The share that has formed an inversion layer is
# split between source and drain as the Meyer model does (half each at no drain voltage, two thirds to the
# source in saturation), and the rest, the depletion below the threshold, goes to the body.
proc ::blesize::rf_bitcell::gate_caps {device vg vd vs} {
    lassign $device type w l shift curve cov vt - steps off on third overlap
    if {$type eq "pfet"} {
        set vg [expr {-$vg}]
        set vd [expr {-$vd}]
        set vs [expr {-$vs}]
    }
    set swap [expr {$vd < $vs}]
    if {$swap} {
        set low $vd
        set vd $vs
        set vs $low
    }
    set along [expr {($vg - $vs - $shift) / 0.1}]
    if {$along < 0.0} {
        set along 0.0
    } elseif {$along > $steps} {
        set along $steps
    }
    set k [expr {int($along)}]
    set share [expr {$along - $k}]
    set c [expr {(1 - $share) * [lindex $curve $k] + $share * [lindex $curve $k+1]}]
    set formed [expr {($c - $off) / ($on - $off)}]
    if {$formed < 0.0} {
        set formed 0.0
    } elseif {$formed > 1.0} {
        set formed 1.0
    }
    set depletion [expr {$c - $formed * $on}]
    if {$depletion < 0.0} {
        set depletion 0.0
    }
    set body [expr {$depletion * $w * $l}]
    set full [expr {$third * $formed * $w * $l}]
    set overdrive [expr {$vg - $vs - $vt}]
    if {$overdrive < 0.05} {
        set overdrive 0.05
    }
    set vds [expr {$vd - $vs}]
    if {$vds >= $overdrive} {
        set source $full
        set drain 0.0
    } else {
        set denominator [expr {2 * $overdrive - $vds}]
        set source [expr {$full * (1 - (($overdrive - $vds) / $denominator) ** 2)}]
        set drain [expr {$full * (1 - ($overdrive / $denominator) ** 2)}]
    }
    if {$swap} {
        return [list [expr {$drain + $overlap}] [expr {$source + $overlap}] $body]
    }
    return [list [expr {$source + $overlap}] [expr {$drain + $overlap}] $body]
}

# Everything a write transient needs that does not change along it: the devices with their thresholds and
# channel capacitances, and the fixed capacitance of Q and QB (junctions, the idle port's gate overlaps and
# the wire).
proc ::blesize::rf_bitcell::write_setup {entry sizes port data settings shifts} {
    variable connections
    set vdd [dict get $entry vdd]
    set prefix [expr {$port eq "A" ? "wa" : "wb"}]
    set idle [expr {$port eq "A" ? "wb" : "wa"}]
    set devices [dict create]
    dict for {name connection} $connections {
        set type [lindex $connection 0]
        set w [dict get $sizes $name w]
        set l [dict get $sizes $name l]
        set shift [expr {[dict exists $shifts $name] ? [dict get $shifts $name] : 0.0}]
        dict set devices $name [gate_device $entry $type $w $l $shift]
    }
    set wire [expr {[dict get $settings storage_wire_ff] * 1e-15}]
    set fixed [dict create Q $wire QB $wire]
    dict for {name connection} $connections {
        lassign $connection type d g s
        foreach node {Q QB} {
            foreach terminal [list $d $s] {
                if {$terminal eq $node} {
                    dict set fixed $node [expr {[dict get $fixed $node] + [drain_cap $entry $sizes $name]}]
                }
            }
        }
    }
    foreach name [list ${idle}_n ${idle}_p] {
        dict set fixed Q [expr {[dict get $fixed Q] + [dict get $entry [lindex [dict get $connections $name] 0] cov] * [dict get $sizes $name w]}]
    }
    return [list $entry $vdd [expr {$data == 1 ? $vdd : 0.0}] [expr {[dict get $settings storage_coupling_ff] * 1e-15}] \
        [dict get $devices ${prefix}_n] [dict get $devices ${prefix}_p] [dict get $devices fb_n] [dict get $devices fb_p] \
        [dict get $devices fwd_n] [dict get $devices fwd_p] [dict get $devices r0_b] [dict get $devices r1_b] \
        [dict get $fixed Q] [dict get $fixed QB]]
}

# dQ/dt and dQB/dt with the wordline at wl rising at slope. The capacitance of Q and QB holds each gate's
# channel and overlaps, with the parts between Q and QB and between Q and the wordlines kept apart, so that a
# moving Q pushes QB and the wordline edges push Q.
proc ::blesize::rf_bitcell::write_rates {setup q qb wl slope} {
    lassign $setup entry vdd line cm pass_n pass_p fb_n fb_p fwd_n fwd_p read0 read1 cq cqb
    set wlb [expr {$vdd - $wl}]

    # CURRENTS
    set into [::blesize::devices::drain [lindex $pass_n 7] $wl $line $q 0.0 [lindex $pass_n 3]]
    set into [expr {$into + [::blesize::devices::drain [lindex $pass_p 7] $wlb $line $q $vdd [lindex $pass_p 3]]}]
    set into [expr {$into - [::blesize::devices::drain [lindex $fb_n 7] $qb $q 0.0 0.0 [lindex $fb_n 3]]}]
    set into [expr {$into - [::blesize::devices::drain [lindex $fb_p 7] $qb $q $vdd $vdd [lindex $fb_p 3]]}]
    set intob [expr {-[::blesize::devices::drain [lindex $fwd_n 7] $q $qb 0.0 0.0 [lindex $fwd_n 3]]}]
    set intob [expr {$intob - [::blesize::devices::drain [lindex $fwd_p 7] $q $qb $vdd $vdd [lindex $fwd_p 3]]}]

    # CAPACITANCE
    foreach device [list $fwd_n $fwd_p] rail [list 0.0 $vdd] {
        lassign [gate_caps $device $q $qb $rail] source drain body
        set cq [expr {$cq + $source + $body}]
        set cm [expr {$cm + $drain}]
    }
    foreach device [list $fb_n $fb_p] rail [list 0.0 $vdd] {
        lassign [gate_caps $device $qb $q $rail] source drain body
        set cqb [expr {$cqb + $source + $body}]
        set cm [expr {$cm + $drain}]
    }
    foreach device [list $read0 $read1] {
        lassign [gate_caps $device $qb 0.0 0.0] source drain body
        set cqb [expr {$cqb + ($source + $drain + $body)}]
    }
    foreach device [list $pass_n $pass_p] gate [list $wl $wlb] sense {1.0 -1.0} {
        set c [lindex [gate_caps $device $gate $line $q] 0]
        set cq [expr {$cq + $c}]
        set into [expr {$into + $sense * $c * $slope}]
    }
    set cq [expr {$cq + $cm}]
    set cqb [expr {$cqb + $cm}]
    set determinant [expr {$cq * $cqb - $cm * $cm}]
    return [list [expr {($into * $cqb + $cm * $intob) / $determinant}] [expr {($cq * $intob + $cm * $into) / $determinant}]]
}

# Integrates Q and QB from time t with the wordline pulse of the given 50% width, by Heun's method with steps
# of at most 80 mV and 20 ps that stop at the corners of the pulse. With the wordline held on it stops once the
# cell is written; after a release, once the cell has settled to either state. Returns the points {t Q QB}.
proc ::blesize::rf_bitcell::write_path {setup data width ramp t q qb held} {
    set vdd [lindex $setup 1]
    set sense [expr {$data == 1 ? 1.0 : -1.0}]
    lassign [pulse_corners $width $ramp] top fall
    set off [expr {$fall + $top}]
    set events [list $top $fall $off]
    set stop [expr {$t + 4e-9}]
    set path [list [list $t $q $qb]]
    while {$t < $stop} {
        lassign [wordline [expr {$t + 1e-15}] $width $ramp $vdd] wl slope
        lassign [write_rates $setup $q $qb $wl $slope] f g
        set fastest [expr {abs($f)}]
        if {abs($g) > $fastest} {
            set fastest [expr {abs($g)}]
        }
        if {1e6 > $fastest} {
            set fastest 1e6
        }
        set dt [expr {0.08 / $fastest}]
        if {$dt >= 20e-12} {
            set dt 20e-12
        }
        foreach event $events {
            if {$event > $t + 1e-15 && $t + $dt > $event} {
                set dt [expr {$event - $t}]
            }
        }
        set next [expr {$t + $dt}]
        lassign [wordline [expr {$next - 1e-15}] $width $ramp $vdd] wl
        lassign [write_rates $setup [expr {$q + $dt * $f}] [expr {$qb + $dt * $g}] $wl $slope] f1 g1
        set q [clamp [expr {$q + $dt * ($f + $f1) / 2}] -0.3 [expr {$vdd + 0.3}]]
        set qb [clamp [expr {$qb + $dt * ($g + $g1) / 2}] -0.3 [expr {$vdd + 0.3}]]
        set t $next
        lappend path [list $t $q $qb]
        set split [expr {$sense * ($q - $qb)}]
        if {$held ? $split > 0.9 * $vdd : $t >= $off && abs($split) > 0.5 * $vdd} {
            break
        }
    }
    return $path
}

proc ::blesize::rf_bitcell::clamp {value low high} {
    if {$value < $low} {
        return $low
    }
    if {$value > $high} {
        return $high
    }
    return $value
}

proc ::blesize::rf_bitcell::path_at {path t} {
    set before [lindex $path 0]
    foreach point $path {
        if {[lindex $point 0] >= $t} {
            lassign $before t0 q0 qb0
            lassign $point t1 q1 qb1
            set share [expr {$t1 > $t0 ? ($t - $t0) / ($t1 - $t0) : 1.0}]
            return [list [expr {$q0 + $share * ($q1 - $q0)}] [expr {$qb0 + $share * ($qb1 - $qb0)}]]
        }
        set before $point
    }
    return [lrange [lindex $path end] 1 2]
}

# Whether a pulse of the given 50% width writes the cell. A pulse of at least one ramp starts its fall from the
# held path; a narrower one is integrated from the old state.
proc ::blesize::rf_bitcell::pulse_writes {setup data ramp held width} {
    set vdd [lindex $setup 1]
    set sense [expr {$data == 1 ? 1.0 : -1.0}]
    if {$width >= $ramp} {
        lassign [path_at $held $width] q qb
        set path [write_path $setup $data $width $ramp $width $q $qb 0]
    } else {
        lassign [lrange [lindex $held 0] 1 2] q qb
        set path [write_path $setup $data $width $ramp 0.0 $q $qb 0]
    }
    lassign [lindex $path end] - q qb
    return [expr {$sense * ($q - $qb) > 0}]
}

# Split of Q and QB towards the new state, sense * (Q - QB), along the held path at time t, and the first time
# at which the split reaches a level, or {} where it does not.
proc ::blesize::rf_bitcell::split_at {held sense t} {
    lassign [path_at $held $t] q qb
    return [expr {$sense * ($q - $qb)}]
}

proc ::blesize::rf_bitcell::split_time {held sense level} {
    set before {}
    foreach point $held {
        lassign $point t q qb
        set split [expr {$sense * ($q - $qb)}]
        if {$split >= $level} {
            if {$before eq ""} {
                return $t
            }
            lassign $before t0 split0
            return [expr {$t0 + ($t - $t0) * ($level - $split0) / ($split - $split0)}]
        }
        set before [list $t $split]
    }
    return {}
}

# Predicted write time: the shortest 50% width of a wordline pulse with the edge of the settings (10 to 90%)
# that leaves the cell written, bisected to 1 ps as the bench does in ngspice. The cell starts in the old
# state with the port's bitline at the new value. Inf where even a held wordline does not write. The last write
# time of the same corner, port and data gives the hint.
proc ::blesize::rf_bitcell::write_time {entry sizes port data settings {shifts {}}} {
    variable critical
    set key [hint_key $entry $port $data]
    set hint [expr {[info exists critical($key)] ? $critical($key) : ""}]
    lassign [timed_write $entry $sizes $port $data $settings $shifts $hint] time split
    if {$split ne ""} {
        set critical($key) $split
    }
    return $time
}

proc ::blesize::rf_bitcell::hint_key {entry port data} {
    return [list [dict get $entry corner] [dict get $entry vdd] $port $data]
}

# The write time and the split of the held path at it: {time split}, with no split where the time is Inf. A hint,
# the split at an earlier write time, predicts the width, and two pulses 1.5 ps either side of the prediction are
# tried first: the bisection's steps outside them are then known without a transient, and its result is the
# same.
proc ::blesize::rf_bitcell::timed_write {entry sizes port data settings shifts hint} {
    set vdd [dict get $entry vdd]
    set ramp [expr {[dict get $settings edge_ns] * 1e-9 / 0.8}]
    set setup [write_setup $entry $sizes $port $data $settings $shifts]
    set q [expr {$data == 1 ? 0.0 : $vdd}]
    set held [write_path $setup $data 1.0 $ramp 0.0 $q [expr {$vdd - $q}] 1]
    lassign [lindex $held end] end q qb
    set sense [expr {$data == 1 ? 1.0 : -1.0}]
    if {$sense * ($q - $qb) <= 0.9 * $vdd} {
        return {Inf {}}
    }
    set known {-Inf Inf}
    set writes [list ::blesize::rf_bitcell::pulse_writes $setup $data $ramp $held]
    if {$hint ne ""} {
        set predicted [split_time $held $sense $hint]
        if {$predicted ne ""} {
            foreach width [list [expr {$predicted - 1.5e-12}] [expr {$predicted + 1.5e-12}]] {
                ::blesize::search::known known $writes $width
            }
        }
    }
    if {![::blesize::search::known known $writes $end]} {
        return {Inf {}}
    }
    set low 0.0
    set high $end
    if {![::blesize::search::known known $writes $ramp]} {
        set low $ramp
    } else {
        set high $ramp
    }
    while {$high - $low > 1e-12} {
        set middle [expr {($low + $high) / 2}]
        if {[::blesize::search::known known $writes $middle]} {
            set high $middle
        } else {
            set low $middle
        }
    }
    return [list $high [split_at $held $sense [expr {($low + $high) / 2}]]]
}

# Read stack current with RWL and QB at VDD and the bitline at the sense trip.
proc ::blesize::rf_bitcell::stack_current {entry sizes vbl} {
    set vdd [dict get $entry vdd]
    set low 0.0
    set high $vbl
    for {set i 0} {$i < 24} {incr i} {
        set vn [expr {($low + $high) / 2}]
        set voltages [dict merge [rails $entry] [dict create RBL0 $vbl RWL0 $vdd N0 $vn QB $vdd]]
        if {[through $entry $sizes r0_t $voltages] > [through $entry $sizes r0_b $voltages]} {
            set low $vn
        } else {
            set high $vn
        }
    }
    set voltages [dict merge [rails $entry] [dict create RBL0 $vbl RWL0 $vdd N0 [expr {($low + $high) / 2}] QB $vdd]]
    return [through $entry $sizes r0_b $voltages]
}

# Height of the tile in um, from the layout's floorplan, which sets the read bitline's wire per word.
proc ::blesize::rf_bitcell::tile_height {sizes} {
    return [expr {[dict get [tile::plan [tile::check_sizes $sizes]] height] / 1000.0}]
}

# The bitline and sense step of a read of 0 at the budget corner, with the head sized for these cells and a
# keeper that takes the given share of the stack current there.
proc ::blesize::rf_bitcell::read_step {spec table sizes settings} {
    set column [::blesize::rf_read_sense::settings $spec]
    lassign [::blesize::rf_read_sense::head $table $sizes $column] sense latch
    set time [::blesize::rf_read_sense::step_with_share $table $sizes $sense $latch $column \
        [dict get $settings keeper_l] [dict get $settings keeper_share]]
    return [list $time [expr {[dict get $column bitline_step_ns] * 1e-9}] [dict get $column budget_corner] $sense]
}

# Whether read stacks of the given width meet the bitline and sense step.
proc ::blesize::rf_bitcell::stack_meets {spec table sizes settings limit width} {
    foreach name {r0_t r0_b r1_t r1_b} {
        dict set sizes $name w [format %.2f $width]
    }
    return [expr {[lindex [read_step $spec $table $sizes $settings] 0] <= $limit}]
}

# SIZING

proc ::blesize::rf_bitcell::widen {sizes names step} {
    foreach name $names {
        dict set sizes $name w [format %.2f [expr {[dict get $sizes $name w] + $step}]]
    }
    return $sizes
}

proc ::blesize::rf_bitcell::lengthen {sizes names l} {
    foreach name $names {
        dict set sizes $name l [format %.2f $l]
    }
    return $sizes
}

# Margin of one write, kept for the run, since the searches below ask for the same sizes many times.
proc ::blesize::rf_bitcell::margin_of {entry sizes port data {shifts {}}} {
    variable margins_seen
    set key [list [dict get $entry corner] $sizes $port $data $shifts]
    if {![info exists margins_seen] || ![dict exists $margins_seen $key]} {
        dict set margins_seen $key [margin $entry $sizes $port $data $shifts]
    }
    return [dict get $margins_seen $key]
}

# Write time of one write, kept for the run like the margins.
proc ::blesize::rf_bitcell::time_of {entry sizes data settings {shifts {}}} {
    variable times_seen
    set key [list [dict get $entry corner] $sizes $data $settings $shifts]
    if {![info exists times_seen] || ![dict exists $times_seen $key]} {
        dict set times_seen $key [write_time $entry $sizes A $data $settings $shifts]
    }
    return [dict get $times_seen $key]
}

# One sigma of the write time and the write time at the guard point, found as for the write margin but with
# one-sided steps of 20 mV, since each point costs a transient. Returns {sigma guarded}.
proc ::blesize::rf_bitcell::time_spread {spec entry sizes data settings} {
    set nominal [time_of $entry $sizes $data $settings]
    if {$nominal == Inf} {
        return [list 0.0 Inf]
    }
    lassign [guard_point $spec $entry $sizes $data $settings] spread shifts
    if {$spread == Inf} {
        return [list Inf Inf]
    }
    if {$spread == 0} {
        return [list 0.0 $nominal]
    }
    return [list $spread [time_of $entry $sizes $data $settings $shifts]]
}

# Threshold moves of the write time's sensitivities: each device of port A and both inverters up by 20 mV.
proc ::blesize::rf_bitcell::time_moves {} {
    return [lmap name {wa_n wa_p fb_n fb_p fwd_n fwd_p} {dict create $name 0.02}]
}

# One sigma of the write time and the threshold shifts of its guard point: {sigma shifts}, with sigma Inf where a
# moved threshold leaves the cell unwritten.
proc ::blesize::rf_bitcell::guard_point {spec entry sizes data settings} {
    variable connections
    set guard [dict get $settings guard_sigma]
    set nominal [time_of $entry $sizes $data $settings]
    set delta 0.02
    set parts [dict create]
    set sum 0.0
    foreach move [time_moves] {
        set name [lindex $move 0]
        set type [lindex [dict get $connections $name] 0]
        set moved [time_of $entry $sizes $data $settings $move]
        if {$moved == Inf} {
            return [list Inf {}]
        }
        set sigma [::blesize::devices::sigma_vt $spec $type [dict get $sizes $name w] [dict get $sizes $name l]]
        set part [expr {($moved - $nominal) / $delta * $sigma}]
        dict set parts $name [list $part $sigma]
        set sum [expr {$sum + $part ** 2}]
    }
    set spread [expr {sqrt($sum)}]
    set shifts [dict create]
    if {$spread > 0} {
        dict for {name pair} $parts {
            lassign $pair part sigma
            dict set shifts $name [expr {$guard * $sigma * $part / $spread}]
        }
    }
    return [list $spread $shifts]
}

# Write times of many writes of port A at one size, each {corner data shifts}, for time_of to keep. Every job
# takes its hint as it stood before the batch, and the hints are kept again in the order of the jobs, so that a
# batch gives the same times on any number of workers.
proc ::blesize::rf_bitcell::fetch_times {table sizes settings requests} {
    variable critical
    variable times_seen
    set entries {}
    foreach request $requests {
        lassign $request corner data shifts
        set hint_key [hint_key [dict get $table $corner] A $data]
        set hint [expr {[info exists critical($hint_key)] ? $critical($hint_key) : ""}]
        lappend entries [list $corner $sizes $data $settings $shifts] \
            [list $corner ::blesize::rf_bitcell::timed_write $sizes A $data $settings $shifts $hint]
    }
    lassign [keep times_seen $table $entries] keys results
    foreach key $keys result $results {
        lassign $key corner - data
        lassign $result time split
        dict set times_seen $key $time
        if {$split ne ""} {
            set critical([hint_key [dict get $table $corner] A $data]) $split
        }
    }
}

# Write times that slowest_guarded takes for each of the data values, in three rounds: the nominal times, the
# moved thresholds of the corners it guards, and their guard points.
proc ::blesize::rf_bitcell::fetch_guarded {spec table sizes datas settings} {
    set near [dict get $settings guard_near]
    fetch_times $table $sizes $settings [concat {*}[lmap data $datas {
        lmap corner [dict keys $table] {list $corner $data {}}
    }]]
    set guarded {}
    foreach data $datas {
        set nominal [dict create]
        dict for {corner entry} $table {
            dict set nominal $corner [time_of $entry $sizes $data $settings]
        }
        set slowest [tcl::mathfunc::max {*}[dict values $nominal]]
        dict for {corner value} $nominal {
            if {$value >= $near * $slowest && $value != Inf} {
                lappend guarded $corner $data
            }
        }
    }
    set requests {}
    foreach {corner data} $guarded {
        foreach move [time_moves] {
            lappend requests [list $corner $data $move]
        }
    }
    fetch_times $table $sizes $settings $requests
    set requests {}
    foreach {corner data} $guarded {
        lassign [guard_point $spec [dict get $table $corner] $sizes $data $settings] spread shifts
        if {$spread != Inf && $spread > 0} {
            lappend requests [list $corner $data $shifts]
        }
    }
    fetch_times $table $sizes $settings $requests
}

# Slowest guarded write time of one data value: {guarded corner nominal sigma}. Only the corners whose
# nominal time is at least the share guard_near of the slowest one are guarded, because the guard adds far
# less than the rest of the spread between corners.
proc ::blesize::rf_bitcell::slowest_guarded {spec table sizes data settings} {
    set near [dict get $settings guard_near]
    fetch_guarded $spec $table $sizes [list $data] $settings
    set nominal [dict create]
    dict for {corner entry} $table {
        dict set nominal $corner [time_of $entry $sizes $data $settings]
    }
    set slowest [tcl::mathfunc::max {*}[dict values $nominal]]
    set worst {}
    dict for {corner value} $nominal {
        if {$value < $near * $slowest} {
            continue
        }
        lassign [time_spread $spec [dict get $table $corner] $sizes $data $settings] sigma guarded
        if {$worst eq "" || $guarded > [lindex $worst 0]} {
            set worst [list $guarded $corner $value $sigma]
        }
    }
    return $worst
}

# Least value for which the test holds, searched from a value near it: steps that double from one step, down
# while it holds or up until it does, then halving down to the step. Returns {} where nothing up to high holds.
proc ::blesize::rf_bitcell::least_from {start low high step test} {
    if {![string is double -strict $start]} {
        error "rf_bitcell: the search cannot start from '$start'"
    }
    set start [clamp $start $low $high]
    set reach $step
    if {[{*}$test [format %.2f $start]]} {
        set holding $start
        while {$holding > $low + 1e-9} {
            set below [clamp [expr {$holding - $reach}] $low $high]
            if {![{*}$test [format %.2f $below]]} {
                return [halve $below $holding $step $test]
            }
            set holding $below
            set reach [expr {2 * $reach}]
        }
        return [format %.2f $holding]
    }
    set failing $start
    while {$failing < $high - 1e-9} {
        set above [clamp [expr {$failing + $reach}] $low $high]
        if {[{*}$test [format %.2f $above]]} {
            return [halve $failing $above $step $test]
        }
        set failing $above
        set reach [expr {2 * $reach}]
    }
    return {}
}

# Least value between a failing and a holding one for which the test holds, halved down to the step.
proc ::blesize::rf_bitcell::halve {failing holding step test} {
    set low [expr {round($failing / $step)}]
    set high [expr {round($holding / $step)}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[{*}$test [format %.2f [expr {$middle * $step}]]]} {
            set high $middle
        } else {
            set low $middle
        }
    }
    return [format %.2f [expr {$high * $step}]]
}

# Least value from low up to high for which the test holds, scanned in coarse steps and then halved down to
# the step, since the guarded margin need not rise steadily over the whole range. Returns {} where none holds.
proc ::blesize::rf_bitcell::least {low high step test {steps 25}} {
    set coarse [expr {$steps * $step}]
    set found {}
    set previous $low
    for {set value $low} {$value < $high + $coarse - 1e-9} {set value [expr {$value + $coarse}]} {
        set value [expr {min($value, $high)}]
        if {[{*}$test [format %.2f $value]]} {
            set found $value
            break
        }
        set previous $value
    }
    if {$found eq ""} {
        return {}
    }
    return [halve $previous $found $step $test]
}

# Margins of many writes at one size, each {corner shifts}, for margin_of to keep.
proc ::blesize::rf_bitcell::fetch_margins {table sizes port data requests} {
    set entries {}
    foreach request $requests {
        lassign $request corner shifts
        lappend entries [list $corner $sizes $port $data $shifts] \
            [list $corner ::blesize::rf_bitcell::margin $sizes $port $data $shifts]
    }
    keep margins_seen $table $entries
}

# Guarded spreads at several corners for margin_spread to keep.
proc ::blesize::rf_bitcell::fetch_spreads {spec table sizes port data guard corners} {
    set entries {}
    foreach corner $corners {
        lappend entries [list $corner $sizes $port $data $guard] \
            [list $corner ::blesize::rf_bitcell::spread_at $spec $sizes $port $data $guard]
    }
    keep spreads_seen $table $entries
}

# Whether the guarded margin of one write meets the limit at every corner. A corner whose nominal margin lies
# more than 0.3 V above the least one is not guarded, since no guard point there came near. The others are tried
# from the least nominal margin up, after the one that failed last, and the first failure ends the test. With
# the pool's workers, the corners are taken as many at a time as there are workers.
proc ::blesize::rf_bitcell::meets {spec table sizes data guard limit} {
    variable failed
    fetch_margins $table $sizes A $data [lmap corner [dict keys $table] {list $corner {}}]
    set nominal [dict create]
    dict for {corner entry} $table {
        dict set nominal $corner [margin_of $entry $sizes A $data]
    }
    set least [tcl::mathfunc::min {*}[dict values $nominal]]
    set order [lsort -real -stride 2 -index 1 [dict filter $nominal script {corner value} {expr {$value <= $least + 0.3}}]]
    set near [dict keys $order]
    if {[info exists failed($data)] && $failed($data) in $near} {
        set near [linsert [lsearch -all -inline -exact -not $near $failed($data)] 0 $failed($data)]
    }
    set wave [::blesize::pool::size]
    for {set k 0} {$k < [llength $near]} {incr k} {
        set corner [lindex $near $k]
        if {$wave > 1 && $k % $wave == 0} {
            fetch_spreads $spec $table $sizes A $data $guard [lrange $near $k [expr {$k + $wave - 1}]]
        }
        lassign [margin_spread $spec [dict get $table $corner] $sizes A $data $guard] sigma value
        if {$value < $limit} {
            set failed($data) $corner
            return 0
        }
    }
    return 1
}

proc ::blesize::rf_bitcell::meets_with {spec table sizes data guard limit names key value} {
    foreach name $names {
        dict set sizes $name $key $value
    }
    return [meets $spec $table $sizes $data $guard $limit]
}

# FEEDBACK FROM WRITE MARGIN
# Each feedback device gets the least length that meets its write's guarded margin, up to a cap set by the
# tile width. Where no length up to the cap does, the passgate of that write widens. The two writes share the
# forward inverter and the passgates, so the steps repeat until the sizes settle. Each search starts from the
# present length, which the rounds of the write time move only a little.
proc ::blesize::rf_bitcell::feedback {spec table sizes settings} {
    set limit [expr {[dict get $settings margin_mv] / 1000.0}]
    set guard [dict get $settings guard_sigma]
    set cap [dict get $settings longest_um]
    set step [dict get $settings step_um]
    for {set round 0} {$round < 4} {incr round} {
        set before $sizes
        foreach data {1 0} device {fb_n fb_p} passgate {p n} {
            set type [lindex [dict get $::blesize::rf_bitcell::connections $device] 0]
            set shortest [dict get $::blesize::devices::minimum $type l]
            set pair [list wa_$passgate wb_$passgate]
            set capped [lengthen $sizes $device $cap]
            if {![meets $spec $table $capped $data $guard $limit]} {
                set w [least [dict get $sizes wa_$passgate w] 3.0 $step [list meets_with $spec $table $capped $data $guard $limit $pair w]]
                if {$w eq ""} {
                    error "rf_bitcell: no passgate up to W 3.0 um meets the write margin of a $data with the feedback at L $cap um"
                }
                foreach name $pair {
                    dict set sizes $name w $w
                }
            }
            set l [least_from [dict get $sizes $device l] $shortest $cap $step [list meets_with $spec $table $sizes $data $guard $limit $device l]]
            set sizes [lengthen $sizes $device $l]
        }
        if {$sizes eq $before} {
            break
        }
    }
    return $sizes
}

proc ::blesize::rf_bitcell::size {spec table {settings {}}} {
    set settings [dict merge [defaults] $settings]
    set vdd [dict get $spec vdd]
    set target [expr {[dict get $settings write_share] * [dict get $settings pulse_ns] * 1e-9}]
    set step [dict get $settings step_um]
    set sizes [minimum_sizes]
    set notes {}

    # WRITE TIME WITH THE FINAL FEEDBACK
    # The feedback sets most of QB's load, so the write time is taken only after the feedback has been sized
    # from the write margin. Where the guarded write time is over the target, the devices that set it widen in
    # proportion to the excess and both steps repeat: the pfet passgates for a write of 1, since a stronger port
    # lets the feedback nfet shorten, then the forward nfet; the forward pfet for a write of 0, then the nfet
    # passgates.
    set guard [dict get $settings guard_sigma]
    set rounds {}
    for {set pass 1} 1 {incr pass} {
        for {set round 1} 1 {incr round} {
            set sizes [feedback $spec $table $sizes $settings]
            set slowest [dict create]
            set over {}
            fetch_guarded $spec $table $sizes {1 0} $settings
            foreach data {1 0} {
                dict set slowest $data [slowest_guarded $spec $table $sizes $data $settings]
                if {[lindex [dict get $slowest $data] 0] > $target} {
                    lappend over $data
                }
            }
            lappend rounds [list $sizes $slowest $pass]
            if {![llength $over]} {
                break
            }
            if {$round == [dict get $settings rounds]} {
                error "rf_bitcell: after $round rounds the guarded write time of a [lindex $over 0] is still\
                       [format %.0f [expr {[lindex [dict get $slowest [lindex $over 0]] 0] * 1e12}]] ps, over the target of\
                       [format %.0f [expr {$target * 1e12}]] ps"
            }
            foreach data $over {
                set time [lindex [dict get $slowest $data] 0]
                set choices [expr {$data == 1 ? {{wa_p wb_p} fwd_n} : {fwd_p {wa_n wb_n}}}]
                foreach names $choices {
                    set name [lindex $names 0]
                    set w [dict get $sizes $name w]
                    set most [dict get $settings widest_um $name]
                    if {$w >= $most - 1e-9} {
                        continue
                    }

                    # The width goes up in proportion to the excess, or along the secant through the last round
                    # where that round widened the same device.
                    set wider [expr {$w * min($time / $target, 2.0)}]
                    if {[llength $rounds] > 1} {
                        lassign [lindex $rounds end-1] sizes_before slowest_before
                        set w_before [dict get $sizes_before $name w]
                        set time_before [lindex [dict get $slowest_before $data] 0]
                        if {$w > $w_before + 1e-9 && $time_before > $time} {
                            set wider [expr {$w + ($time - $target) * ($w - $w_before) / ($time_before - $time)}]
                        }
                    }
                    set wider [expr {min($most, max($w + 0.05, ceil(min($wider, 2 * $w) / 0.05 - 1e-9) * 0.05))}]
                    foreach name $names {
                        dict set sizes $name w [format %.2f $wider]
                    }
                    break
                }
            }
        }
        dict set notes rounds $rounds

        # HOLD AT THE LEAKIEST CORNER
        # The feedback is bounded below by the hold of the cell against the leakage of both off ports, with the
        # write bitlines at either rail, where the table's off-current is largest.
        lassign [::blesize::devices::worst $table {expr {[dict get $entry pfet ioff] + [dict get $entry nfet ioff]}} greatest] leaky
        lassign [snm_spread $spec [dict get $table $leaky] $sizes $guard] snm sigma guarded wbl
        if {$guarded * 1000 < [dict get $settings snm_mv]} {
            error "rf_bitcell: the predicted hold SNM at $leaky with the write bitlines at $wbl V is\
                   [format %.0f [expr {$guarded * 1000}]] mV at the guard point, below [dict get $settings snm_mv] mV"
        }
        dict set notes hold [list $leaky $snm $sigma $guarded $wbl [hold_lift [dict get $table $leaky] $sizes]]

        # READ STACK FROM THE BITLINE AND SENSE STEP
        # The stack is the least width, to 0.01 um, whose bitline and sense step meets the read access budget
        # with the head sized for it. Its gates load QB, so where it widens the write time is taken again.
        lassign [read_step $spec $table $sizes $settings] time limit corner
        if {$time <= $limit} {
            break
        }

        # The width that missed bounds the search, and after the first pass one step wider is tried first.
        lassign [dict get $settings stack_um] low high
        set test [list ::blesize::rf_bitcell::stack_meets $spec $table $sizes $settings $limit]
        set known [list [dict get $sizes r0_t w] Inf]
        if {$pass > 1} {
            ::blesize::search::known known $test [expr {round(([dict get $sizes r0_t w] + $step) * 100) / 100.0}]
        }
        if {![::blesize::search::known known $test $high]} {
            error "rf_bitcell: even read stacks of $high um miss the bitline and sense step of [format %.0f [expr {$limit * 1e12}]] ps at $corner"
        }
        set low [dict get $sizes r0_t w]
        while {$high - $low > 0.011} {
            set middle [format %.2f [expr {round(($low + $high) * 50) / 100.0}]]
            if {[::blesize::search::known known $test $middle]} {
                set high $middle
            } else {
                set low $middle
            }
        }
        foreach name {r0_t r0_b r1_t r1_b} {
            dict set sizes $name w [format %.2f $high]
        }
        if {$pass == [dict get $settings passes]} {
            error "rf_bitcell: the read stack still widens after $pass passes of the write time and read stack steps"
        }
    }
    lassign [read_step $spec $table $sizes $settings] time limit corner sense
    dict set notes read [list $time $limit $corner $sense]
    return [list [check $sizes] $notes $settings]
}

# REPORT

proc ::blesize::rf_bitcell::margins {spec table sizes guard} {
    set rows [dict create]
    dict for {corner entry} $table {
        set row [dict create vm [threshold $entry $sizes]]
        foreach data {1 0} {
            set worst {}
            foreach port {A B} {
                set value [margin $entry $sizes $port $data]
                if {$worst eq "" || $value < $worst} {
                    set worst $value
                }
            }
            dict set row m$data $worst
            lassign [margin_spread $spec $entry $sizes A $data $guard] sigma guarded
            dict set row s$data $sigma
            dict set row g$data $guarded
        }
        dict set rows $corner $row
    }
    return $rows
}

proc ::blesize::rf_bitcell::report {spec table sizes notes settings} {
    variable connections
    set vdd [dict get $spec vdd]
    set limit [format %g [dict get $settings margin_mv]]
    set guard [format %g [dict get $settings guard_sigma]]
    set ps {apply {seconds {format %.0f [expr {$seconds * 1e12}]}}}
    set mv {apply {volts {format %.0f [expr {$volts * 1000}]}}}
    set lines [list "Generated by blesize from [dict get $spec file]; rebuild with make rather than editing." "" \
        "# rf_bitcell sizes" "" \
        "The cell is sized from blesize's device table of the $vdd V corners of the spec. The write time and the\
         write margin are sized together in rounds, then the hold and the read stack are checked and sized. Every\
         worst case below was picked by evaluating the equation at every corner of the table."]

    # STEP 1
    set target [expr {[dict get $settings write_share] * [dict get $settings pulse_ns]}]
    lappend lines "" "## Write time with the final feedback" "" \
        "The write time is the shortest 50% width of a write wordline pulse with edges of [dict get $settings edge_ns] ns\
         (10 to 90%) that leaves the cell written, as the bitcell bench bisects it in ngspice. blesize integrates Q\
         and QB through the pulse with the currents of the device table, from the old state with the port's bitline at\
         the new value, and bisects the width to 1 ps. Each node's capacitance holds the junctions, [dict get $settings\
         storage_wire_ff] fF of wire and every gate on it. A gate's capacitance follows the C-V curve of the table's\
         long gate: the inverted part is split between source and drain by the Meyer model, and the depletion part\
         goes to the body. The parts between Q and QB, with [dict get $settings storage_coupling_ff] fF of wire\
         between them, and between Q and the wordlines move with both of their nodes. The wire figures are those of\
         the extracted tile." "" \
        "    \[C_Q  -C_M\]   d \[Q \]   \[I_port(WL(t), Q) + I_fb(QB, Q) + C_WL dWL/dt\]" \
        "    \[-C_M C_QB\]  dt \[QB\] = \[I_fwd(Q, QB)                              \]" \
        "    t_write = least 50% width w of WL(t) after which the cell holds the new state" \
        "    t_write(Vt_i + $guard * sigma_Vt_i * (dt/dVt_i * sigma_Vt_i) / sigma_t) <= $target ns" "" \
        "The target is [format %g [expr {100 * [dict get $settings write_share]}]]% of the narrowest wordline pulse of\
         [dict get $settings pulse_ns] ns, at the guard point of $guard sigma at every corner. The sensitivities are\
         taken by raising each threshold of the port, the feedback and the forward inverter by 20 mV. Only the corners\
         whose nominal write time is at least [format %g [expr {100 * [dict get $settings guard_near]}]]% of the\
         slowest are guarded." ""
    set ps {apply {seconds {expr {$seconds == Inf ? "none" : [format %.0f [expr {$seconds * 1e12}]]}}}}
    lappend lines "| corner | write 1: t, sigma, at the guard point (ps) | write 0: t, sigma, at the guard point (ps) |" \
        "|---|---|---|"
    set slowest [lindex [dict get $notes rounds] end 1]
    set longest [dict create]
    foreach data {1 0} {
        dict set longest $data [tcl::mathfunc::max {*}[lmap entry [dict values $table] {time_of $entry $sizes $data $settings}]]
    }
    dict for {corner entry} $table {
        set cells {}
        foreach data {1 0} {
            set nominal [time_of $entry $sizes $data $settings]
            if {$nominal < [dict get $settings guard_near] * [dict get $longest $data]} {
                lappend cells "[{*}$ps $nominal], not guarded"
            } else {
                lassign [time_spread $spec $entry $sizes $data $settings] sigma guarded
                lappend cells "[{*}$ps $nominal], [{*}$ps $sigma], [{*}$ps $guarded]"
            }
        }
        lappend lines "| $corner | [join $cells { | }] |"
    }
    foreach data {1 0} {
        lassign [dict get $slowest $data] guarded corner
        lappend lines "" "The slowest guarded write of $data is [{*}$ps $guarded] ps at $corner."
    }
    lappend lines "" "The pfet passgates widen for a write of 1, since a stronger port lets the feedback nfet shorten and\
        so unloads QB, then the forward nfet. The forward pfet widens for a write of 0, then the nfet passgates. Each\
        round sizes the feedback from the write margin (next section) before the write time is taken. A second pass\
        follows where the read stack (last section) widened, since its gates load QB." "" \
        "| pass | round | wa_p, wb_p W | fwd_n W | fwd_p W | wa_n, wb_n W | r0_b, r1_b W | fb_n L | fb_p L | guarded write 1 (ps) | guarded write 0 (ps) |" \
        "|---|---|---|---|---|---|---|---|---|---|---|"
    set round 0
    set previous 0
    foreach pair [dict get $notes rounds] {
        lassign $pair kept times pass
        if {$pass != $previous} {
            set round 0
            set previous $pass
        }
        lappend lines "| $pass | [incr round] | [dict get $kept wa_p w] | [dict get $kept fwd_n w] | [dict get $kept fwd_p w] |\
            [dict get $kept wa_n w] | [dict get $kept r0_b w] | [dict get $kept fb_n l] | [dict get $kept fb_p l] |\
            [{*}$ps [lindex [dict get $times 1] 0]] at [lindex [dict get $times 1] 1] |\
            [{*}$ps [lindex [dict get $times 0] 0]] at [lindex [dict get $times 0] 1] |"
    }
    set ps {apply {seconds {format %.0f [expr {$seconds * 1e12}]}}}

    # STEP 2
    lappend lines "" "## Feedback from the write margin" "" \
        "A port writes the cell at the bitline voltage V_BL where the old state disappears: at every point of Q that\
         could hold the old state, with QB taken from the forward inverter's transfer curve, the port's current into Q\
         exceeds that of the feedback inverter. The margin is VDD - V_BL for a write of 1 and V_BL for a write of 0.\
         The mismatch guard moves every threshold against the margin along its sensitivity, so that together they\
         make $guard sigma, and the margin must meet the limit there." "" \
        "    sigma_M^2 = sum over devices of (dM/dVt_i * sigma_Vt_i)^2,  sigma_Vt_i = A_vt / sqrt(W_i L_i)" \
        "    M(Vt_i - $guard * sigma_Vt_i * (dM/dVt_i * sigma_Vt_i) / sigma_M) >= $limit mV" "" \
        "A_vt is [format %.3f [expr {[::blesize::devices::pelgrom $spec nfet] * 1000}]] mV um for the nfet and\
         [format %.3f [expr {[::blesize::devices::pelgrom $spec pfet] * 1000}]] mV um for the pfet, from the kit's\
         mismatch parameters. The sensitivities are taken by moving each threshold of the port, the feedback and the\
         forward inverter by 20 mV either way." \
        "The feedback nfet sets the margin of a write of 1 and the feedback pfet that of a write of 0. Each gets the\
         least length whose guarded margin meets the limit at every corner. The length is capped at\
         [dict get $settings longest_um] um because the device runs along the tile width; where the cap is reached, the\
         passgate device of that write widens." ""
    lappend lines "| corner | V_M (mV) | write 1: M, sigma, at the guard point (mV) | write 0: M, sigma, at the guard point (mV) |" \
        "|---|---|---|---|"
    set rows [margins $spec $table $sizes $guard]
    dict for {corner row} $rows {
        lappend lines "| $corner | [{*}$mv [dict get $row vm]] | [{*}$mv [dict get $row m1]], [{*}$mv [dict get $row s1]],\
            [{*}$mv [dict get $row g1]] | [{*}$mv [dict get $row m0]], [{*}$mv [dict get $row s0]], [{*}$mv [dict get $row g0]] |"
    }
    lassign [worst_margin $spec $table $sizes $guard] value corner port data
    lappend lines "" "The least guarded margin is [{*}$mv $value] mV, a write of $data on port $port at $corner."
    lassign [dict get $notes hold] leaky snm sigma guarded wbl lift
    lappend lines "" "The lower bound on the feedback is the hold of the cell against the leakage of both off ports. At\
        $leaky, the corner of the table with the largest off-current, the two off ports lift a stored 0 to\
        [{*}$mv $lift] mV with the write bitlines at VDD. The hold SNM predicted from the table's transfer curves is\
        [{*}$mv $snm] mV there with the write bitlines at $wbl V, the worse level, and [{*}$mv $guarded] mV at the\
        guard point of $guard sigma (sigma [{*}$mv $sigma] mV), against the limit of [format %g [dict get $settings snm_mv]] mV." "" \
        "| corner | predicted hold SNM, write bitlines at 0 (mV) | at VDD (mV) |" "|---|---|---|"
    set requests {}
    foreach corner [dict keys $table] {
        lappend requests [list $corner 0.0 {}] [list $corner $vdd {}]
    }
    fetch_snms $table $sizes $requests
    dict for {corner entry} $table {
        lappend lines "| $corner | [{*}$mv [snm_of $entry $sizes 0.0 {}]] | [{*}$mv [snm_of $entry $sizes $vdd {}]] |"
    }

    # STEP 3
    lassign [dict get $notes read] seconds limit corner sense
    lappend lines "" "## Read stack from the read access budget" "" \
        "A read of 0 must take the read bitline of [dict get $spec words] words from VDD to the sense inverter's\
         trip and turn the sense output over within the [format %.2f [expr {$limit * 1e9}]] ns that the read access\
         budget gives the bitline and sense step at $corner. blesize integrates the bitline and the sense output with\
         the currents of the device table, from the read wordline's 50% point to the sense output's, with the head\
         that rf_read_sense sizes for these cells (its sense inverter, precharge pfet and the latch input on the sense\
         output) and a keeper of length [dict get $settings keeper_l] um that takes\
         [format %g [expr {100 * [dict get $settings keeper_share]}]]% of the stack current. The stack is the least width, to 0.01 um, that meets the step. Its gates load QB, so the write time\
         and the write margin are taken again after it widens." "" \
        "    C_RBL dV_RBL/dt = -I_stack(RWL(t), V_RBL) + I_keeper(V_RBL)" \
        "    C_SENSE dV_SENSE/dt = I_sense_p(V_RBL, V_SENSE) - I_sense_n(V_RBL, V_SENSE)" \
        "    t(V_SENSE = VDD/2) - t(RWL = VDD/2) <= [format %.2f [expr {$limit * 1e9}]] ns" "" \
        "With read stacks of [dict get $sizes r0_t w] um the step takes [{*}$ps $seconds] ps at $corner, the bitline\
         running [format %.2f [tile_height $sizes]] um a word with [dict get $settings wire_ff_per_um] fF/um of wire.\
         The head of that step has a precharge pfet of [dict get $sense pre_p w] um and a sense inverter of\
         [dict get $sense sense_p w] um (pfet) and [dict get $sense sense_n w] um (nfet); rf_read_sense's own\
         report gives the final head."

    # SIZES
    lappend lines "" "## Sizes" "" "| device | type | drain gate source body | W (um) | L (um) |" "|---|---|---|---|---|"
    dict for {name connection} $connections {
        lassign $connection type d g s b
        lappend lines "| $name | $type | $d $g $s $b | [dict get $sizes $name w] | [dict get $sizes $name l] |"
    }
    lappend lines "" "The cell holds [dict size $connections] transistors."

    # PASSGATE TEST
    set weak [with_weak_passgates $sizes]
    lassign [worst_margin $spec $table $weak 0] value corner port data
    lappend lines "" "## Passgates at minimum width and twice the least length" ""
    if {$value < 0} {
        lappend lines "With the passgates of the passgate test (nfet W 0.42 L 0.30, pfet W 0.42 L 0.70), no bitline\
            voltage up to the rail writes a $data through port $port at $corner, so the predicted margin there is\
            below zero."
    } else {
        lappend lines "With the passgates of the passgate test (nfet W 0.42 L 0.30, pfet W 0.42 L 0.70), the least\
            predicted margin without guard is [{*}$mv $value] mV, a write of $data on port $port at $corner."
    }
    return [join $lines \n]\n
}
