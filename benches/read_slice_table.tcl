#!/usr/bin/env tclsh
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require blesize

proc ::blesize::slice::table_main {argv} {
    set options [dict create -spec spec/rf16x8.spec -build build -runs build/signoff/rf16x8.sim.read_slice/spec/read_slice]
    set options [::blesize::options $options $argv]
    cd [file dirname [file dirname [file normalize [info script]]]]
    set spec [::blesize::spec::read [dict get $options -spec]]
    set words [dict get $spec words]
    set bits [dict get $spec bits]

    # PREDICTIONS
    # The sizes and predictions come from the build's sizing cache, so they are those of the simulated cells.
    set build [dict get $options -build]
    set table [::blesize::devices::table $spec $build]
    lassign [::blesize::build::size_bitcell $spec $table [file join $build sizing rf_bitcell]] bitcell
    lassign [::blesize::build::size_column $spec $table $bitcell [file join $build sizing rf_read_sense]] sense latch
    set decode [::blesize::build::size_read_path $spec $table $bitcell $sense $latch [file join $build sizing read_path]]
    set predicted [dict get $decode predicted]

    # RUNS
    set results [dict create]
    foreach corner [dict get $spec corners] {
        set name [dict get $corner name]
        set path [file join [dict get $options -runs] $name slice.txt]
        dict set results $name [::blesize::slice::measure $path [::blesize::slice::schedule] $words $bits]
    }

    puts "read slice on the extracted cells, from [dict get $options -runs]"
    puts ""
    puts "| Corner | Access (ns) | Predicted (ns) | Error | Least access (ns) | Reads | Errors | Largest stray (mV) |"
    puts "|---|---|---|---|---|---|---|---|"
    dict for {name result} $results {
        set access [dict get $result access_ns]
        set guess [expr {[dict get $predicted $name access] * 1e9}]
        puts [format "| %s | %.3f | %.3f | %+.0f%% | %.3f | %d | %d | %.0f |" $name $access $guess \
            [expr {100 * ($guess / $access - 1)}] [dict get $result access_min_ns] [dict get $result reads] \
            [dict get $result errors] [dict get $result stray_peak_mv]]
    }
    puts ""
    puts "| Corner | RCLK_D (ns) | Predicted | Word clock, domino and driver (ns) | Predicted | Bitline and sense (ns) | Predicted | Latch and buffer (ns) | Predicted |"
    puts "|---|---|---|---|---|---|---|---|---|"
    dict for {name result} $results {
        set model [dict get $predicted $name]
        set guesses [list [dict get $model rclkd] [expr {[dict get $model wordline] - [dict get $model rclkd]}] \
            [dict get $model bitline] [dict get $model latch]]
        set row [list $name]
        foreach key {step_rclkd_ns step_word_ns step_bitline_ns step_latch_ns} guess $guesses {
            lappend row [format %.3f [dict get $result $key]] [format %.3f [expr {$guess * 1e9}]]
        }
        puts "| [join $row { | }] |"
    }
    foreach {name result} $results {
        foreach description [dict get $result error_list] {
            puts stderr "$name: $description"
        }
    }
    return 0
}

if {[catch {::blesize::slice::table_main $argv} status]} {
    puts stderr "read_slice_table: $status"
    exit 1
}
exit $status
