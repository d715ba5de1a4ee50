#!/usr/bin/env tclsh
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require blesize

proc ::blesize::decode::table_main {argv} {
    set options [dict create -spec spec/rf16x8.spec -runs build/signoff/rf16x8.sim.write_decode/spec/write_decode]
    set options [::blesize::options $options $argv]
    cd [file dirname [file dirname [file normalize [info script]]]]
    set spec [::blesize::spec::read [dict get $options -spec]]
    set words [dict get $spec words]
    set bits [dict get $spec bits]
    set plan [plan $words $bits $::blesize::decode::writes]

    # RUNS
    set results [dict create]
    foreach corner [dict get $spec corners] {
        set name [dict get $corner name]
        dict set results $name [measure [file join [dict get $options -runs] $name decode.txt] $plan $words $bits]
    }

    puts "write decode on the extracted cells, from [dict get $options -runs]"
    puts ""
    puts "| Corner | Errors | TP to rail (ns) | Rail to slowest decoder (ns) | Enable to wordline (ns) | Wordline to cell (ns) | Width A (ns) | Width B (ns) |"
    puts "|---|---|---|---|---|---|---|---|"
    dict for {name result} $results {
        set row [list $name [dict get $result errors]]
        foreach key {tp_rail_ns rail_decoder_ns enable_wordline_ns wordline_flip_ns} {
            lappend row [format %.3f [dict get $result $key]]
        }
        foreach port {a b} {
            lappend row [format "%.3f to %.3f" [dict get $result width_${port}_min_ns] [dict get $result width_${port}_max_ns]]
        }
        puts "| [join $row { | }] |"
    }
    puts ""
    puts "| Corner | Address settled before TP (ns) | Decoders discharged before WEB1 (ns) | Enables low before wordline precharge (ns) | Rails low before decoder feet open (ns) | Data to bitline settled (ns) | Bitline settled before wordline (ns) | Largest rail skew (ns) |"
    puts "|---|---|---|---|---|---|---|---|"
    dict for {name result} $results {
        set row [list $name]
        foreach key {margin_address_ns margin_decoder_ns margin_precharge_ns margin_foot_ns data_bitline_ns margin_bitline_ns} {
            lappend row [format %.3f [dict get $result $key]]
        }
        set skews [dict values [dict get $result rail_skew_ns]]
        lappend row [format %.3f [tcl::mathfunc::max {*}$skews]]
        puts "| [join $row { | }] |"
    }
    dict for {name result} $results {
        foreach description [dict get $result error_list] {
            puts stderr "$name: $description"
        }
    }
    return 0
}

if {[catch {::blesize::decode::table_main $argv} status]} {
    puts stderr "write_decode_table: $status"
    exit 1
}
exit $status
