#!/usr/bin/env tclsh
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require blesize

proc ::blesize::column::main {argv} {
    set options [dict create -spec spec/rf16x8.spec -build build -array build/extracted/rf_array.spice \
        -heads build/extracted/rf_read_heads.spice -work build/column -corners all]
    set options [::blesize::options $options $argv]
    cd [file dirname [file dirname [file normalize [info script]]]]
    set spec [::blesize::spec::read [dict get $options -spec]]
    set vdd [dict get $spec vdd]
    set words [dict get $spec words]
    set bits [dict get $spec bits]
    set corners [dict get $spec corners]
    if {[dict get $options -corners] ne "all"} {
        set names [split [dict get $options -corners] ,]
        set corners [lmap corner $corners {expr {[dict get $corner name] in $names ? $corner : [continue]}}]
        if {[llength $corners] != [llength $names]} {
            error "not every corner of '[dict get $options -corners]' is a corner of [dict get $spec file]"
        }
    }
    foreach key {-array -heads} cell {rf_array rf_read_heads} {
        set path [file normalize [dict get $options $key]]
        if {![file isfile $path]} {
            error "no netlist $path; make column extracts $cell first"
        }
        dict set options $key $path
    }
    ::blesize::coupling::check_ports [::blesize::read_file [dict get $options -array]] $words $bits
    ::blesize::check_subckt_ports [::blesize::read_file [dict get $options -heads]] rf_read_heads \
        [lmap port [::blesize::rf_read_heads::ports $bits] {lindex $port 0}] "rf_read_heads' $bits columns"

    # PREDICTIONS
    # The sizes and predictions come from the build's sizing cache, so they are those of the extracted cells.
    set build [dict get $options -build]
    set table [::blesize::devices::table $spec $build]
    lassign [::blesize::build::size_bitcell $spec $table [file join $build sizing rf_bitcell]] bitcell
    lassign [::blesize::build::size_column $spec $table $bitcell [file join $build sizing rf_read_sense]] sense latch - - predicted
    set driver [dict get [::blesize::rf_read_sense::settings $spec] driver]

    # RUNS
    set models [file join [::blesize::spec::kit_root] sky130A libs.tech combined sky130.lib.spice]
    set work [file normalize [dict get $options -work]]
    set jobs {}
    foreach corner $corners {
        lappend jobs [list [file join $work [dict get $corner name]] \
            [deck [dict get $options -array] [dict get $options -heads] $models $corner $vdd $words $bits $driver]]
    }
    set logs [::blesize::ngspice::run_all $jobs]

    # TABLE
    puts "column read of the extracted rf_array and rf_read_heads, from $work"
    puts ""
    puts "| corner | port | bitline and sense step (ps) | predicted | read of 0 (ps) | predicted | read of 1 (ps) | predicted |"
    puts "|---|---|---|---|---|---|---|---|"
    foreach corner $corners log $logs {
        set name [dict get $corner name]
        set slowest [slowest [delays $log $bits [llength $::blesize::column::cycles]] $bits]
        lassign [dict get $predicted $name] step - read0 read1
        foreach port {0 1} {
            set row [list $name $port]
            foreach key {step read0 read1} value [list $step $read0 $read1] {
                lappend row [format %.0f [expr {[dict get $slowest $port $key] * 1e12}]] [format %.0f [expr {$value * 1e12}]]
            }
            puts "| [join $row { | }] |"
        }
    }
    return 0
}

if {[catch {::blesize::column::main $argv} status]} {
    puts stderr "read_column: $status"
    exit 1
}
exit $status
