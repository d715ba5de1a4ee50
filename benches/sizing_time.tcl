#!/usr/bin/env tclsh

# OPTIONS
# They are read before blesize is loaded, because -repo may name a worktree of an older commit, whose blesize
# must be the one that runs.
set options [dict create -repo [file dirname [file dirname [file normalize [info script]]]] -build build \
    -work build/sizing_time -workers cores -profile no]
if {[llength $argv] % 2 != 0} {
    puts stderr "usage: sizing_time.tcl ?-repo DIR? ?-build DIR? ?-work DIR? ?-workers N|cores? ?-profile yes|no?"
    exit 2
}
foreach {key value} $argv {
    if {![dict exists $options $key]} {
        puts stderr "sizing_time.tcl: unknown option $key"
        exit 2
    }
    dict set options $key $value
}
if {[dict get $options -profile] ni {yes no}} {
    puts stderr "sizing_time.tcl: -profile takes yes or no, not '[dict get $options -profile]'"
    exit 2
}
if {[dict get $options -workers] ne "cores" && (![string is integer -strict [dict get $options -workers]]
        || [dict get $options -workers] < 1)} {
    puts stderr "sizing_time.tcl: -workers takes a positive whole number or cores, not '[dict get $options -workers]'"
    exit 2
}
set repo [file normalize [dict get $options -repo]]
set build [file normalize [dict get $options -build]]
set work [file normalize [dict get $options -work]]
cd $repo
lappend auto_path [file join $repo lib]
package require blesize

set spec [::blesize::spec::read spec/rf16x8.spec]
set table [::blesize::devices::table $spec $build]

# PROFILE
# Each named proc that the checkout has is wrapped in a counter of its calls and of its time, self and callees.
set watched {}
if {[dict get $options -profile] eq "yes"} {
    foreach name {rf_bitcell::size rf_bitcell::feedback rf_bitcell::meets rf_bitcell::guarded rf_bitcell::fetch_margins
            rf_bitcell::fetch_spreads rf_bitcell::margin_spread rf_bitcell::margin rf_bitcell::span
            rf_bitcell::slowest_guarded rf_bitcell::fetch_guarded rf_bitcell::time_spread rf_bitcell::write_time
            rf_bitcell::timed_write rf_bitcell::pulse_writes rf_bitcell::write_path rf_bitcell::read_step
            rf_read_sense::head transient::crossings rf_bitcell::snm_spread rf_bitcell::predicted_snm rf_bitcell::report
            rf_bitcell::worst_margin pool::map pool::start} {
        set name ::blesize::$name
        if {[info procs $name] eq ""} {
            continue
        }
        lappend watched $name
        set calls($name) 0
        set spent($name) 0
        rename $name ${name}__counted
        proc $name args [string map [list NAME $name] {
            incr ::calls(NAME)
            set start [clock microseconds]
            set code [catch {uplevel 1 [list NAME__counted {*}$args]} result options]
            incr ::spent(NAME) [expr {[clock microseconds] - $start}]
            dict incr options -level
            return -options $options $result
        }]
    }
}

# SIZING
set workers [dict get $options -workers]
if {$workers eq "cores"} {
    set workers [expr {[info commands ::blesize::pool::cores] ne "" ? [::blesize::pool::cores] : 1}]
}
if {$workers > 1 && [info procs ::blesize::pool::prepare] eq ""} {
    error "the checkout $repo has no sizing workers; give -workers 1"
}
file delete -force $work
file mkdir $work
set start [clock milliseconds]
if {$workers > 1} {
    ::blesize::pool::prepare $spec $build $workers
}
try {
    lassign [::blesize::build::size_bitcell $spec $table $work] sizes report
} finally {
    if {$workers > 1} {
        ::blesize::pool::stop 1
    }
}
set seconds [expr {([clock milliseconds] - $start) / 1000.0}]

# REPORT
package require sha256
set text [join [lrange [split $report \n] 1 end] \n]
puts [format "rf_bitcell sized from scratch in %.1f s with %d worker%s" $seconds $workers [expr {$workers == 1 ? "" : "s"}]]
puts "sizes: $sizes"
puts "size report after its first line: sha256 [::sha2::sha256 -hex $text]"
if {[llength $watched]} {
    puts ""
    puts "| Proc | Calls | Seconds |"
    puts "|---|---|---|"
    foreach name [lsort -command {apply {{a b} {expr {$::spent($b) - $::spent($a)}}}} $watched] {
        if {$calls($name)} {
            puts [format "| %s | %s | %.0f |" [string range $name 11 end] $calls($name) [expr {$spent($name) / 1e6}]]
        }
    }
}
