#!/usr/bin/env tclsh
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require blesize

proc ::blesize::coupling::main {argv} {
    set options [dict create -corner tt_85 -netlist build/extracted/rf_array.spice -spec spec/rf16x8.spec \
        -work build/coupling -aim 3.0]
    set options [::blesize::options $options $argv]
    cd [file dirname [file dirname [file normalize [info script]]]]
    set spec [::blesize::spec::read [dict get $options -spec]]
    set name [dict get $options -corner]
    set index [lsearch -exact [::blesize::spec::corner_names $spec] $name]
    if {$index < 0} {
        error "corner '$name' is not a corner of [dict get $spec file]"
    }
    set corner [lindex [dict get $spec corners] $index]
    set vdd [dict get $spec vdd]
    set words [dict get $spec words]
    set bits [dict get $spec bits]
    set netlist [file normalize [dict get $options -netlist]]
    if {![file isfile $netlist]} {
        error "no netlist $netlist; make coupling extracts rf_array first"
    }
    ::blesize::coupling::check_ports [::blesize::read_file $netlist] $words $bits
    set models [file join [::blesize::spec::kit_root] sky130A libs.tech combined sky130.lib.spice]

    # RUNS
    set work [file normalize [file join [dict get $options -work] $name]]
    set jobs {}
    foreach case [dict keys $::blesize::coupling::cases] {
        lappend jobs [list [file join $work $case] [::blesize::coupling::deck $case $netlist $models $corner $vdd $words $bits]]
    }
    set logs [::blesize::ngspice::run_all $jobs]

    # FALLS
    set results [dict create]
    foreach case [dict keys $::blesize::coupling::cases] log $logs {
        ::blesize::coupling::check_discharged $log [::blesize::coupling::bitlines $case discharge $bits] $vdd
        dict set results $case [::blesize::coupling::falls $log [::blesize::coupling::bitlines $case hold $bits] $vdd]
    }
    puts "read bitline coupling of rf_array at $name, from $netlist"
    puts "\n| Case | Largest fall (mV) | Bitline | Share of VDD (%) |"
    puts "|---|---|---|---|"
    dict for {case falls} $results {
        lassign [::blesize::coupling::largest [dict create $case $falls]] - bitline fall
        puts [format "| %s | %.1f | %s | %.2f |" $case [expr {1000 * $fall}] $bitline [expr {100 * $fall / $vdd}]]
    }
    lassign [::blesize::coupling::largest $results] case bitline fall
    puts ""
    puts [format "coupling_fall_mv = %.1f" [expr {1000 * $fall}]]
    puts [format "coupling_fall_pct = %.2f" [expr {100 * $fall / $vdd}]]
    set aim [dict get $options -aim]
    if {![::blesize::coupling::meets $fall $vdd $aim]} {
        puts "The largest fall, on $bitline in case $case, is over the aim of $aim% of VDD."
        return 1
    }
    puts "The largest fall, on $bitline in case $case, is within the aim of $aim% of VDD."
    return 0
}

if {[catch {::blesize::coupling::main $argv} status]} {
    puts stderr "coupling: $status"
    exit 1
}
exit $status
