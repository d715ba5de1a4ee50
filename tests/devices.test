package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require blesize

set root [file dirname [file dirname [file normalize [info script]]]]
set scratch [file join $root build tests devices]
file delete -force $scratch
file mkdir $scratch

# Two corners of the spec, characterised once into the scratch folder.
proc two_corners {} {
    set spec [::blesize::spec::read [file join $::root spec rf16x8.spec] $::root]
    dict set spec corners [lmap corner [dict get $spec corners] {
        if {[dict get $corner name] ni {tt_85 ss_m40}} continue
        set corner
    }]
    return $spec
}

proc second_simulation {spec deck} {
    set folder [file join $::scratch second]
    lassign [::blesize::ngspice::run_all [list [list $folder $deck]] 1] log
    return [::blesize::ngspice::values $log]
}

# CHARACTERISATION
test devices-1.1 {the table holds both corners with positive on-currents} -body {
    set spec [two_corners]
    set table [::blesize::devices::table $spec $scratch]
    list [lsort [dict keys $table]] [expr {[dict get $table tt_85 nfet ion] > 0}] [expr {[dict get $table ss_m40 pfet ion] > 0}]
} -result {{ss_m40 tt_85} 1 1}

test devices-1.2 {on- and off-current at tt_85 equal a separate operating point of a 1 um device} -body {
    set spec [two_corners]
    set entry [dict get [::blesize::devices::table $spec $scratch] tt_85]
    set values [second_simulation $spec [join [list "* second simulation" \
        ".lib \"[dict get $spec models_file]\" tt" ".temp 85" \
        "vd d 0 1.2" "vg g 0 1.2" "vz z 0 0" "xn d g 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 [::blesize::devices::diffusion 1]" \
        "xo d z 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 [::blesize::devices::diffusion 1]" \
        "vp p 0 0" "vq q 0 0" "vh h 0 1.2" "xp p q h h sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 [::blesize::devices::diffusion 1]" \
        ".control" "op" "let ion = @m.xn.msky130_fd_pr__nfet_01v8_lvt\[id\]" "let ioff = @m.xo.msky130_fd_pr__nfet_01v8_lvt\[id\]" \
        "let pon = i(vp)" "print ion ioff pon" ".endc" ".end"] \n]]
    list [expr {abs([dict get $entry nfet ion] / [dict get $values ion] - 1) < 0.01}] \
        [expr {abs([dict get $entry nfet ioff] / [dict get $values ioff] - 1) < 0.05}] \
        [expr {abs([dict get $entry pfet ion] / [dict get $values pon] - 1) < 0.01}]
} -result {1 1 1}

test devices-1.3 {the gate capacitance at tt_85 lies within 20% of Cox W L at the kit's oxide} -body {
    set entry [dict get [::blesize::devices::table [two_corners] $scratch] tt_85]
    set cox [expr {3.9 * 8.854e-12 / 4.148e-9}]
    set hand [expr {$cox * 1e-6 * 0.15e-6}]
    expr {abs([dict get $entry nfet cg] / $hand - 1) < 0.2}
} -result 1

test devices-1.4 {the drain capacitance at tt_85 lies within 25% of a small-signal drain capacitance at VDD/2} -body {
    set spec [two_corners]
    set entry [dict get [::blesize::devices::table $spec $scratch] tt_85]
    set values [second_simulation $spec [join [list "* second simulation" \
        ".lib \"[dict get $spec models_file]\" tt" ".temp 85" \
        "vd d 0 dc 0.6 ac 1" "xn d 0 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 [::blesize::devices::diffusion 1]" \
        ".control" "ac lin 1 1meg 1meg" "let cd = imag(-i(vd)) / (2 * pi * 1e6)" "print cd" ".endc" ".end"] \n]]
    expr {abs([dict get $entry nfet cj] / [dict get $values cd] - 1) < 0.25}
} -result 1

test devices-1.5 {a garbled cache file is characterised again} -body {
    set spec [two_corners]
    ::blesize::devices::table $spec $scratch
    set cache [lindex [glob -directory [file join $scratch devices] *.tcl] 0]
    ::blesize::write_file $cache "garbled \{"
    set table [::blesize::devices::table $spec $scratch]
    list [dict size $table] [llength [::blesize::read_file $cache]]
} -result {2 2}

test devices-1.6 {a grid file with a missing row fails the parse} -body {
    set spec [two_corners]
    set corner [lindex [dict get $spec corners] 0]
    ::blesize::devices::table $spec $scratch
    set run [file join $scratch cut]
    file delete -force $run
    file copy [file join $scratch devices run_[dict get $corner name]] $run
    set path [file join $run grid_0.txt]
    set lines [split [string trim [::blesize::read_file $path]] \n]
    ::blesize::write_file $path [join [lrange $lines 0 end-1] \n]
    ::blesize::devices::parse $spec $corner $run
} -returnCodes error -match glob -result {*grid_0.txt holds 624 rows, not 625}

# LOOKUP
test devices-2.1 {a pfet that conducts draws current out of its drain, and swapping source and drain turns the sign} -body {
    set entry [dict get [::blesize::devices::table [two_corners] $scratch] tt_85]
    set forward [::blesize::devices::current $entry pfet 0.42 0.35 0.0 0.0 1.2 1.2]
    set reverse [::blesize::devices::current $entry pfet 0.42 0.35 0.0 1.2 0.0 1.2]
    list [expr {$forward < 0}] [expr {abs($forward + $reverse) < 1e-12}]
} -result {1 1}

test devices-2.1.1 {currents equal those of the former lookup, which clamped with Tcl's min and max, to 1e-12} -body {
    set entry [dict get [::blesize::devices::table [two_corners] $scratch] tt_85]

    # Printed by devices::current at ecb3e78 on the same table entry.
    set former {5.207945290619329e-05 -4.2620278385804515e-07 -4.1291647854575652e-05 5.2611309810162037e-05 -1.36322084482269e-05}
    set found {}
    foreach terminals {{nfet 0.42 0.15 1.2 0.6 0.1 0.0 0.0} {nfet 1.3 0.5 0.7 0.2 0.9 0.0 0.02} {pfet 0.7 0.35 0.0 0.3 1.2 1.2 0.0}
            {pfet 1.5 0.35 0.4 1.3 -0.1 1.2 -0.03} {nfet 0.42 1.48 1.4 -0.2 0.5 0.0 0.0}} value $former {
        set current [::blesize::devices::current $entry {*}$terminals]
        set resolved [::blesize::devices::drain [::blesize::devices::resolve $entry {*}[lrange $terminals 0 2]] {*}[lrange $terminals 3 end]]
        lappend found [expr {abs($current - $value) <= 1e-12 * abs($value) && $resolved == $current}]
    }
    set found
} -result {1 1 1 1 1}

test devices-2.2 {a length outside the characterised range fails} -body {
    set entry [dict get [::blesize::devices::table [two_corners] $scratch] tt_85]
    ::blesize::devices::current $entry nfet 0.42 9.0 1.2 1.2 0 0
} -returnCodes error -match glob -result {nfet length 9.0 um lies outside the characterised range*}

test devices-2.3 {the kit's Pelgrom coefficients are read from its models} -body {
    set spec [::blesize::spec::read [file join $root spec rf16x8.spec] $root]
    list [::blesize::devices::pelgrom $spec nfet] [::blesize::devices::pelgrom $spec pfet]
} -result {5.456e-03 1.089e-02}

# GATE CAPACITANCE
test devices-2.4 {the nfet channel capacitance at tt_85 lies within 30% of the kit's oxide, 3.9 e0 over toxe 4.148 nm} -body {
    set entry [dict get [::blesize::devices::table [two_corners] $scratch] tt_85]
    set oxide [expr {3.9 * 8.854e-12 / 4.148e-9 * 1e-12}]
    set ratio [expr {[dict get $entry nfet cox] / $oxide}]
    list [expr {$ratio > 0.7 && $ratio < 1.3}] [expr {[dict get $entry nfet cov] > 0}]
} -result {1 1}

test devices-2.5 {the long gate's curve rises from the depleted to the inverted channel at both corners} -body {
    set table [::blesize::devices::table [two_corners] $scratch]
    lmap corner {tt_85 ss_m40} {
        set curve [dict get $table $corner nfet cv]
        list [llength $curve] [expr {[lindex $curve end] > 2 * [lindex $curve 0]}]
    }
} -result {{13 1} {13 1}}

proc gate_values {slope} {
    set values [dict create]
    for {set k 0} {$k <= 12} {incr k} {
        dict set values cv_nfet_$k [expr {-(2e-6 + $slope * $k)}]
    }
    return $values
}

test devices-2.6 {a long gate whose capacitance does not rise fails} -body {
    ::blesize::devices::gate_curve [gate_values 0.0] nfet 1.2 0.0 run.log
} -returnCodes error -result {the gate capacitance of the long nfet does not rise from 0 V to 1.2 V; see run.log}

test devices-2.7 {a missing point of the long gate's curve fails} -body {
    ::blesize::devices::gate_curve [dict remove [gate_values 1e-7] cv_nfet_7] nfet 1.2 0.0 run.log
} -returnCodes error -result {the measure cv_nfet_7 is missing; see run.log}

test devices-2.8 {a garbled point of the long gate's curve fails} -body {
    ::blesize::devices::gate_curve [dict replace [gate_values 1e-7] cv_nfet_3 failed] nfet 1.2 0.0 run.log
} -returnCodes error -result {the measure cv_nfet_3 is missing; see run.log}

test devices-2.9 {gate charges whose long gate holds less than the short one fail} -body {
    ::blesize::devices::gate_split {vdd 1.2 nfet {cg 1.1e-15 cl 0.9e-15 vt 0.48}} nfet
} -returnCodes error -match glob -result {the gate charges of the nfet give no channel and overlap capacitance*}

# WORST OF THE TABLE
test devices-3.1 {the least figure is picked in either order of the corners} -body {
    set first [dict create a {nfet {ion 2.0}} b {nfet {ion 1.0}}]
    set second [dict create b {nfet {ion 1.0}} a {nfet {ion 2.0}}]
    list [::blesize::devices::worst $first {dict get $entry nfet ion}] [::blesize::devices::worst $second {dict get $entry nfet ion}]
} -result {{b 1.0} {b 1.0}}

test devices-3.2 {the greatest figure is picked in either order of the corners} -body {
    set first [dict create a {pfet {ioff 5.0}} b {pfet {ioff 7.0}}]
    set second [dict create b {pfet {ioff 7.0}} a {pfet {ioff 5.0}}]
    list [::blesize::devices::worst $first {dict get $entry pfet ioff} greatest] \
        [::blesize::devices::worst $second {dict get $entry pfet ioff} greatest]
} -result {{b 7.0} {b 7.0}}

# NGSPICE RUNS
test devices-4.1 {a deck that ngspice cannot run fails the batch} -body {
    ::blesize::ngspice::run_all [list [list [file join $scratch broken] "* broken\nxm 1 2 nomodel\n.end\n"]] 1
} -returnCodes error -match glob -result {ngspice failed in 1 of 1 runs*}

test devices-4.2 {without ngspice on the path the batch fails} -body {
    set saved $env(PATH)
    set env(PATH) [file join $scratch empty]
    unset -nocomplain ::auto_execs
    set status [catch {::blesize::ngspice::run_all [list [list [file join $scratch none] "* none\n.end\n"]] 1} message]
    set env(PATH) $saved
    unset -nocomplain ::auto_execs
    list $status $message
} -result {1 {ngspice is not on the PATH}}

cleanupTests
