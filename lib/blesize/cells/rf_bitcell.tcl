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
        write_share 0.5 \
        margin_mv 200.0 \
        guard_sigma 4.0 \
        snm_mv 150.0 \
        words 16 \
        wire_ff_per_um 0.2 \
        head_ff 3.0 \
        discharge_ns 0.40 \
        sense_trip 0.7 \
        keeper_share 0.2 \
        step_um 0.01 \
        longest_um 3.0]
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

proc ::blesize::rf_bitcell::switching_point {entry sizes shifts} {
    set vdd [dict get $entry vdd]
    set low 0.0
    set high $vdd
    for {set i 0} {$i < 24} {incr i} {
        set v [expr {($low + $high) / 2}]
        set voltages [dict merge [rails $entry] [dict create Q $v QB $v]]
        set pull_down [through $entry $sizes fwd_n $voltages $shifts]
        set pull_up [expr {-[through $entry $sizes fwd_p $voltages $shifts]}]
        if {$pull_down > $pull_up} {
            set high $v
        } else {
            set low $v
        }
    }
    return [expr {($low + $high) / 2}]
}

# Current that a write port pushes into Q at bitline voltage vbl with Q at vq, port on.
proc ::blesize::rf_bitcell::port_current {entry sizes port vbl vq {shifts {}}} {
    set vdd [dict get $entry vdd]
    set nets [dict create A {WBLA WWLA WWLAB wa} B {WBLB WWLB WWLBB wb}]
    lassign [dict get $nets $port] line on complement prefix
    set voltages [dict merge [rails $entry] [dict create $line $vbl $on $vdd $complement 0.0 Q $vq]]
    return [expr {[through $entry $sizes ${prefix}_n $voltages $shifts] + [through $entry $sizes ${prefix}_p $voltages $shifts]}]
}

# Current that the feedback inverter pushes into Q while QB still holds the old state.
proc ::blesize::rf_bitcell::feedback_current {entry sizes vq vqb {shifts {}}} {
    set voltages [dict merge [rails $entry] [dict create Q $vq QB $vqb]]
    return [expr {-[through $entry $sizes fb_n $voltages $shifts] - [through $entry $sizes fb_p $voltages $shifts]}]
}

# Output of the forward inverter with Q at vq.
proc ::blesize::rf_bitcell::forward {entry sizes vq shifts} {
    set low 0.0
    set high [dict get $entry vdd]
    for {set i 0} {$i < 24} {incr i} {
        set vqb [expr {($low + $high) / 2}]
        set voltages [dict merge [rails $entry] [dict create Q $vq QB $vqb]]
        if {[through $entry $sizes fwd_n $voltages $shifts] > -[through $entry $sizes fwd_p $voltages $shifts]} {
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

# Whether the port at bitline voltage vbl leaves no point of the old state's stretch where the cell could rest.
# The feedback currents along the stretch come with it. The least net current is taken from a parabola through
# the grid point where it is least and its two neighbours, so that the margin moves smoothly with the sizes and
# thresholds.
proc ::blesize::rf_bitcell::writes {entry sizes port data vbl shifts stretch} {
    set vdd [dict get $entry vdd]
    set sense [expr {$data == 1 ? 1.0 : -1.0}]
    set prefix [expr {$port eq "A" ? "wa" : "wb"}]
    lassign [dict get $sizes ${prefix}_n] - wn - ln
    lassign [dict get $sizes ${prefix}_p] - wp - lp
    set sn [expr {[dict exists $shifts ${prefix}_n] ? [dict get $shifts ${prefix}_n] : 0.0}]
    set sp [expr {[dict exists $shifts ${prefix}_p] ? [dict get $shifts ${prefix}_p] : 0.0}]
    set nets {}
    foreach {vq held} $stretch {
        set pushed [expr {[::blesize::devices::current $entry nfet $wn $ln $vdd $vbl $vq 0.0 $sn] \
            + [::blesize::devices::current $entry pfet $wp $lp 0.0 $vbl $vq $vdd $sp]}]
        lappend nets [expr {$sense * ($pushed + $held)}]
    }
    set lowest [tcl::mathfunc::min {*}$nets]
    set k [lsearch -exact -real $nets $lowest]
    if {$k > 0 && $k < [llength $nets] - 1} {
        lassign [lrange $nets [expr {$k - 1}] [expr {$k + 1}]] before here after
        set curvature [expr {$before - 2 * $here + $after}]
        if {$curvature > 0} {
            set lowest [expr {$here - ($after - $before) ** 2 / (8 * $curvature)}]
        }
    }
    return [expr {$lowest > 0}]
}

# Predicted write margin in volts: the bitline voltage at which the old state of the cell disappears, found as
# a DC solution of the port, the feedback inverter and the forward inverter's transfer curve. A cell that no
# bitline voltage up to the rail writes gives a margin just below zero.
proc ::blesize::rf_bitcell::margin {entry sizes port data {shifts {}}} {
    set vdd [dict get $entry vdd]
    set drive [expr {$data == 1 ? $vdd : 0.0}]
    set idle [expr {$data == 1 ? 0.0 : $vdd}]
    set stretch {}
    foreach {vq vqb} [span $entry $sizes $data $shifts] {
        lappend stretch $vq [feedback_current $entry $sizes $vq $vqb $shifts]
    }
    if {![writes $entry $sizes $port $data $drive $shifts $stretch]} {
        return -0.001
    }
    set low $drive
    set high $idle
    for {set i 0} {$i < 12} {incr i} {
        set vbl [expr {($low + $high) / 2}]
        if {[writes $entry $sizes $port $data $vbl $shifts $stretch]} {
            set low $vbl
        } else {
            set high $vbl
        }
    }
    return [expr {abs($drive - ($low + $high) / 2)}]
}

# One sigma of the write margin, from its sensitivity to each threshold and the kit's mismatch, and the margin
# at the guard point: every threshold moved against the margin along that sensitivity, so that together they make
# guard sigmas. The margin is taken there rather than extrapolated, because it bends where the nfet passgate
# alone can nearly write a 1. Returns {sigma guarded}.
proc ::blesize::rf_bitcell::margin_spread {spec entry sizes port data guard} {
    variable connections
    if {$guard == 0} {
        return [list 0.0 [margin_of $entry $sizes $port $data]]
    }
    set prefix [expr {$port eq "A" ? "wa" : "wb"}]
    set delta 0.02
    set parts [dict create]
    set sum 0.0
    foreach name [list ${prefix}_n ${prefix}_p fb_n fb_p fwd_n fwd_p] {
        set type [lindex [dict get $connections $name] 0]
        set up [margin_of $entry $sizes $port $data [dict create $name $delta]]
        set down [margin_of $entry $sizes $port $data [dict create $name [expr {-$delta}]]]
        set sigma [::blesize::devices::sigma_vt $spec $type [dict get $sizes $name w] [dict get $sizes $name l]]
        set part [expr {($up - $down) / (2 * $delta) * $sigma}]
        dict set parts $name [list $part $sigma]
        set sum [expr {$sum + $part ** 2}]
    }
    set spread [expr {sqrt($sum)}]
    if {$spread == 0} {
        return [list $spread [margin_of $entry $sizes $port $data]]
    }
    set shifts [dict create]
    dict for {name pair} $parts {
        lassign $pair part sigma
        dict set shifts $name [expr {-$guard * $sigma * $part / $spread}]
    }
    return [list $spread [margin_of $entry $sizes $port $data $shifts]]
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
    set low 0.0
    set high $vdd
    for {set i 0} {$i < 24} {incr i} {
        set vq [expr {($low + $high) / 2}]
        set voltages [dict merge [rails $entry] [dict create Q $vq QB $vqb WBLA $wbl WBLB $wbl \
            WWLA 0.0 WWLB 0.0 WWLAB $vdd WWLBB $vdd]]
        set into [feedback_current $entry $sizes $vq $vqb $shifts]
        foreach name {wa_n wa_p wb_n wb_p} {
            set into [expr {$into + [through $entry $sizes $name $voltages $shifts]}]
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
    variable connections
    set worst {}
    foreach wbl [list 0.0 [dict get $entry vdd]] {
        set nominal [predicted_snm $entry $sizes $wbl]
        set delta 0.02
        set parts [dict create]
        set sum 0.0
        foreach name {fwd_n fwd_p fb_n fb_p} {
            set type [lindex [dict get $connections $name] 0]
            set up [predicted_snm $entry $sizes $wbl [dict create $name $delta]]
            set down [predicted_snm $entry $sizes $wbl [dict create $name [expr {-$delta}]]]
            set sigma [::blesize::devices::sigma_vt $spec $type [dict get $sizes $name w] [dict get $sizes $name l]]
            set part [expr {($up - $down) / (2 * $delta) * $sigma}]
            dict set parts $name [list $part $sigma]
            set sum [expr {$sum + $part ** 2}]
        }
        set spread [expr {sqrt($sum)}]
        set shifts [dict create]
        dict for {name pair} $parts {
            lassign $pair part sigma
            dict set shifts $name [expr {$spread > 0 ? -$guard * $sigma * $part / $spread : 0.0}]
        }
        set guarded [predicted_snm $entry $sizes $wbl $shifts]
        if {$worst eq "" || $guarded < [lindex $worst 2]} {
            set worst [list $nominal $spread $guarded $wbl]
        }
    }
    return $worst
}

# NODE CAPACITANCE

proc ::blesize::rf_bitcell::gate_cap {entry sizes name} {
    variable connections
    set type [lindex [dict get $connections $name] 0]
    set least [dict get $::blesize::devices::minimum $type l]
    return [expr {[dict get $entry $type cg] * [dict get $sizes $name w] * [dict get $sizes $name l] / $least}]
}

proc ::blesize::rf_bitcell::drain_cap {entry sizes name} {
    variable connections
    set type [lindex [dict get $connections $name] 0]
    return [expr {[dict get $entry $type cj] * [dict get $sizes $name w]}]
}

proc ::blesize::rf_bitcell::node_cap {entry sizes node} {
    variable connections
    set total 0.5e-15
    dict for {name connection} $connections {
        lassign $connection type d g s
        if {$g eq $node} {
            set total [expr {$total + [gate_cap $entry $sizes $name]}]
        }
        foreach terminal [list $d $s] {
            if {$terminal eq $node} {
                set total [expr {$total + [drain_cap $entry $sizes $name]}]
            }
        }
    }
    return $total
}

# Time to pull Q to the forward threshold and to turn QB over after it. The feedback is taken as a constant
# current equal to what the port drives at the flip point with the bitline at the margin limit, which is as strong
# as the margin lets it be.
proc ::blesize::rf_bitcell::write_time {entry sizes port data limit {steps 8}} {
    set vdd [dict get $entry vdd]
    set vm [threshold $entry $sizes]
    if {$data == 1} {
        set hold [port_current $entry $sizes $port [expr {$vdd - $limit}] $vm]
        lassign [list 0.0 $vm $vdd 1.0] from to drive sense
        set inverter fwd_n
    } else {
        set hold [expr {-[port_current $entry $sizes $port $limit $vm]}]
        lassign [list $vdd $vm 0.0 -1.0] from to drive sense
        set inverter fwd_p
    }
    set capacitance [node_cap $entry $sizes Q]
    set step [expr {($to - $from) / $steps}]
    set seconds 0.0
    for {set k 0} {$k < $steps} {incr k} {
        set vq [expr {$from + ($k + 0.5) * $step}]
        set net [expr {$sense * [port_current $entry $sizes $port $drive $vq] - $hold}]
        if {$net <= 0} {
            return Inf
        }
        set seconds [expr {$seconds + $capacitance * abs($step) / $net}]
    }
    set type [lindex [dict get $::blesize::rf_bitcell::connections $inverter] 0]
    set turn [expr {[dict get $entry $type ion] * [dict get $sizes $inverter w] \
        * [dict get $::blesize::devices::minimum $type l] / [dict get $sizes $inverter l]}]
    return [expr {$seconds + [node_cap $entry $sizes QB] * $vdd / 2 / $turn}]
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

proc ::blesize::rf_bitcell::bitline_time {entry sizes settings height} {
    set vdd [dict get $entry vdd]
    set words [dict get $settings words]
    set load [expr {$words * [drain_cap $entry $sizes r0_t] + ($words * $height * [dict get $settings wire_ff_per_um] \
        + [dict get $settings head_ff]) * 1e-15}]
    set swing [expr {(1 - [dict get $settings sense_trip]) * $vdd}]
    set average [expr {(1 - [dict get $settings keeper_share]) * ([stack_current $entry $sizes $vdd] \
        + [stack_current $entry $sizes [expr {$vdd - $swing}]]) / 2}]
    return [list [expr {$load * $swing / $average}] $load $average]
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

# Worst write time over corners for one data value: {seconds corner}.
proc ::blesize::rf_bitcell::slowest_write {table sizes data limit} {
    set worst {}
    dict for {corner entry} $table {
        set seconds [write_time $entry $sizes A $data $limit]
        if {$worst eq "" || $seconds > [lindex $worst 0]} {
            set worst [list $seconds $corner]
        }
    }
    return $worst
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

# Least guarded margin of one write over the corners: {value corner nominal sigma}. A corner whose nominal
# margin lies more than 0.3 V above the least one is not guarded, since no guard point there came near.
proc ::blesize::rf_bitcell::guarded {spec table sizes data guard} {
    set nominal [dict create]
    dict for {corner entry} $table {
        dict set nominal $corner [margin_of $entry $sizes A $data]
    }
    set least [tcl::mathfunc::min {*}[dict values $nominal]]
    set worst {}
    dict for {corner value} $nominal {
        if {$value > $least + 0.3} {
            continue
        }
        lassign [margin_spread $spec [dict get $table $corner] $sizes A $data $guard] sigma guarded
        if {$worst eq "" || $guarded < [lindex $worst 0]} {
            set worst [list $guarded $corner $value $sigma]
        }
    }
    return $worst
}

# Least value from low up to high for which the test holds, scanned in coarse steps and then halved down to
# the step, since the guarded margin need not rise steadily over the whole range. Returns {} where none holds.
proc ::blesize::rf_bitcell::least {low high step test} {
    set coarse [expr {25 * $step}]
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
    set low [expr {round($previous / $step)}]
    set high [expr {round($found / $step)}]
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

proc ::blesize::rf_bitcell::meets {spec table sizes data guard limit} {
    return [expr {[lindex [guarded $spec $table $sizes $data $guard] 0] >= $limit}]
}

proc ::blesize::rf_bitcell::meets_with {spec table sizes data guard limit names key value} {
    foreach name $names {
        dict set sizes $name $key $value
    }
    return [meets $spec $table $sizes $data $guard $limit]
}

proc ::blesize::rf_bitcell::size {spec table {settings {}}} {
    set settings [dict merge [defaults] $settings]
    set vdd [dict get $spec vdd]
    set limit [expr {[dict get $settings margin_mv] / 1000.0}]
    set target [expr {[dict get $settings write_share] * [dict get $settings pulse_ns] * 1e-9}]
    set step [dict get $settings step_um]
    set sizes [minimum_sizes]
    set notes {}

    # PASSGATES FROM WRITE TIME
    foreach data {1 0} device {p n} {
        while 1 {
            lassign [slowest_write $table $sizes $data $limit] seconds corner
            if {$seconds <= $target} {
                break
            }
            set sizes [widen $sizes [list wa_$device wb_$device] $step]
        }
        dict set notes write$data [list $seconds $corner]
    }

    dict set notes passgates $sizes

    # FEEDBACK FROM WRITE MARGIN
    # Each feedback device gets the least length that meets its write's guarded margin, up to a cap set by the
    # tile width. Where no length up to the cap does, the passgate of that write widens. The two writes share
    # the forward inverter and the passgates, so the steps repeat until the sizes settle.
    set guard [dict get $settings guard_sigma]
    set cap [dict get $settings longest_um]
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
            set l [least $shortest $cap $step [list meets_with $spec $table $sizes $data $guard $limit $device l]]
            set sizes [lengthen $sizes $device $l]
        }
        if {$sizes eq $before} {
            break
        }
    }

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

    # READ STACK FROM THE BITLINE BUDGET
    set budget [expr {[dict get $settings discharge_ns] * 1e-9}]
    while 1 {
        set worst {}
        dict for {corner entry} $table {
            set timing [bitline_time $entry $sizes $settings [tile_height $sizes]]
            if {$worst eq "" || [lindex $timing 0] > [lindex $worst 0]} {
                set worst [list {*}$timing $corner]
            }
        }
        if {[lindex $worst 0] <= $budget} {
            break
        }
        set sizes [widen $sizes {r0_t r0_b r1_t r1_b} $step]
    }
    dict set notes read $worst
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
    set ff {apply {farads {format %.2f [expr {$farads * 1e15}]}}}
    set ua {apply {amperes {format %.1f [expr {$amperes * 1e6}]}}}
    set lines [list "Generated by blesize from [dict get $spec file]; rebuild with make rather than editing." "" \
        "# rf_bitcell sizes" "" \
        "The cell is sized in three steps, each from blesize's device table of the $vdd V corners of the spec.\
         Every worst case below was picked by evaluating the equation at every corner of the table."]

    # STEP 1
    set target [expr {[dict get $settings write_share] * [dict get $settings pulse_ns]}]
    lassign [dict get $notes write1] t1 c1
    lassign [dict get $notes write0] t0 c0
    set first [dict get $notes passgates]
    set e1 [dict get $table $c1]
    lappend lines "" "## Passgates from the write time" "" \
        "The port must pull Q through the forward inverter's threshold V_M and the forward inverter must then turn QB\
         over, within [format %g [expr {100 * [dict get $settings write_share]}]]% of the narrowest wordline pulse of\
         [dict get $settings pulse_ns] ns." \
        "The feedback is taken as a constant current I_hold, the port's own current at Q = V_M with the bitline at the\
         margin limit of $limit mV, because the next step makes the feedback that strong." "" \
        "    t_write = sum over 8 steps of Q (C_Q * dV / (I_port(V_drive, V_Q) - I_hold)) + C_QB * VDD / 2 / I_fwd" \
        "    t_write <= $target ns" "" \
        "| write | slowest corner | V_M (mV) | C_Q (fF) | C_QB (fF) | I_hold (uA) | t_write (ps) |" "|---|---|---|---|---|---|---|"
    foreach data {1 0} seconds [list $t1 $t0] corner [list $c1 $c0] {
        set entry [dict get $table $corner]
        set vm [threshold $entry $first]
        set hold [expr {$data == 1 ? [port_current $entry $first A [expr {$vdd - $limit / 1000.0}] $vm] \
            : -[port_current $entry $first A [expr {$limit / 1000.0}] $vm]}]
        lappend lines "| $data | $corner | [{*}$mv $vm] | [{*}$ff [node_cap $entry $first Q]] | [{*}$ff [node_cap $entry $first QB]]\
            | [{*}$ua $hold] | [{*}$ps $seconds] |"
    }
    lappend lines "" "The write time alone asks for passgates of nfet W [dict get $first wa_n w] um and pfet W\
        [dict get $first wa_p w] um."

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
    dict for {corner entry} $table {
        lappend lines "| $corner | [{*}$mv [predicted_snm $entry $sizes 0.0]] | [{*}$mv [predicted_snm $entry $sizes $vdd]] |"
    }

    # STEP 3
    lassign [dict get $notes read] seconds load current corner
    lappend lines "" "## Read stack from the read access budget" "" \
        "The read bitline of [dict get $settings words] words must fall to the sense inverter's trip at\
         [dict get $settings sense_trip] VDD within [dict get $settings discharge_ns] ns of the 0.60 ns step of the read\
         access budget, with [dict get $settings keeper_share] of the stack current taken by the keeper." "" \
        "    C_RBL = words * C_drain(r_t) + words * height * C_wire + C_head" \
        "    t_bl = C_RBL * (1 - trip) * VDD / ((1 - keeper share) * I_stack) <= [dict get $settings discharge_ns] ns" "" \
        "At $corner, the slowest corner, C_RBL is [{*}$ff $load] fF with the tile height of\
         [format %.2f [tile_height $sizes]] um from the layout's floorplan and [dict get $settings wire_ff_per_um] fF/um\
         of wire, the mean stack current is [{*}$ua $current] uA, and t_bl is [{*}$ps $seconds] ps." \
        "The forward inverter drives only gates, and the read ports do not load QB, so it stays at the least size.\
         It would widen only where the write time asked for it."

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
