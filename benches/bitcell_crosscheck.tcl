#!/usr/bin/env tclsh
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require blesize

namespace eval ::blesize::crosscheck {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

proc ::blesize::crosscheck::corner_of {name} {
    if {![regexp {^(tt|ss|ff|sf|fs)_(m?)([0-9]+)$} $name -> process minus temp]} {
        error "corner '$name' is not of the form PROCESS_TEMP (tt_85, ss_m40)"
    }
    return [dict create process $process temp [expr {$minus eq "m" ? -$temp : $temp}]]
}

proc ::blesize::crosscheck::run_tool {folder args} {
    file mkdir $folder
    set log [file join $folder run.log]
    set status [catch {exec {*}$args >& $log} message]
    set channel [open $log r]
    set text [read $channel]
    close $channel
    return [list $status "$message, see $log" $text]
}

# SIGNOFF BENCH
proc ::blesize::crosscheck::run_bench {config corner schematic work} {
    set out [file join $work sim]
    set command [list signoff sim $config bitcell --corner $corner --samples 0 -j 1 --out $out]
    if {$schematic} {
        lappend command --schematic
    }
    # signoff sim exits non-zero on a missed row too, which still has its figures to compare.
    lassign [run_tool $work {*}$command] status message text
    if {![regexp "bitcell $corner: hold_snm_mv=(\[-0-9.e+\]+), write_margin_mv=(\[-0-9.e+\]+)" $text -> snm margin]} {
        error "signoff sim printed no figures for bitcell at $corner ($message):\n$text"
    }
    set folder [file join $out spec bitcell $corner]
    if {![file isdirectory $folder]} {
        error "no run folder $folder"
    }
    return [dict create hold_snm_mv $snm write_margin_mv $margin folder $folder]
}

# TRANSIENT DECKS
proc ::blesize::crosscheck::header {title netlist corner rail} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set models [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {![file isfile $models]} {
        error "no models at $models"
    }
    return [join [list $title \
        ".lib $models [dict get $corner process]" \
        ".temp [dict get $corner temp]" \
        ".param vdd=$rail" \
        ".include $netlist" \
        "Vvdd vdd 0 {vdd}" \
        "Vvss vss 0 0" \
        "Vlow low 0 0" \
        "Vhigh high 0 {vdd}"] \n]
}

# One cell for each write: the bitline source comes from the caller, the other port is off with its
# bitline at the old value, and the cell starts in the old state.
proc ::blesize::crosscheck::cell_lines {index port value rail} {
    set other [expr {$value ? "low" : "high"}]
    if {$port eq "a"} {
        set ports "on onb low high low low bl$index $other high high vdd vss"
    } else {
        set ports "low high on onb low low $other bl$index high high vdd vss"
    }
    set q [expr {$value ? 0 : $rail}]
    set qb [expr {$value ? $rail : 0}]
    return [join [list "x$index $ports rf_bitcell" ".ic v(x$index.q)=$q v(x$index.qb)=$qb"] \n]
}

proc ::blesize::crosscheck::hold_deck {netlist corner rail writes} {
    set lines [list [header "bitcell write held inside and outside the margin" $netlist $corner $rail]]
    lappend lines "Von on 0 PWL(0 0 1n 0 1.05n {vdd} 201n {vdd} 201.05n 0)"
    lappend lines "Vonb onb 0 PWL(0 {vdd} 1n {vdd} 1.05n 0 201n 0 201.05n {vdd})"
    set index 0
    foreach write $writes {
        incr index
        lappend lines "Vbl$index bl$index 0 [dict get $write level]"
        lappend lines [cell_lines $index [dict get $write port] [dict get $write value] $rail]
    }
    lappend lines ".control" "tran 0.05n 220n"
    for {set i 1} {$i <= $index} {incr i} {
        foreach {name node at} {before q 0.9n beforeb qb 0.9n after q 219n afterb qb 219n} {
            lappend lines "meas tran $name$i find v(x$i.$node) at=$at"
        }
        lappend lines "echo result $i \$&before$i \$&beforeb$i \$&after$i \$&afterb$i"
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}

# The ramp crosses only a window about the flip point, which keeps it slow at a modest run time; the
# cell starts held at the near edge of the window, which the transient hold has shown to hold.
proc ::blesize::crosscheck::ramp_deck {netlist corner rail writes window span} {
    set lines [list [header "bitcell write by a slow bitline ramp" $netlist $corner $rail]]
    lappend lines "Von on 0 PWL(0 0 1n 0 1.05n {vdd})"
    lappend lines "Vonb onb 0 PWL(0 {vdd} 1n {vdd} 1.05n 0)"
    set index 0
    foreach write $writes {
        incr index
        set toward [expr {[dict get $write value] ? 1 : -1}]
        set from [expr {[dict get $write flip] - $toward * $window}]
        set to [expr {[dict get $write flip] + $toward * $window}]
        lappend lines "Vbl$index bl$index 0 PWL(0 $from 2n $from [expr {2 + $span}]n $to)"
        lappend lines [cell_lines $index [dict get $write port] [dict get $write value] $rail]
    }
    lappend lines ".control" "tran 0.2n [expr {4 + $span}]n"
    for {set i 1} {$i <= $index} {incr i} {
        lappend lines "meas tran flip$i find v(bl$i) when v(x$i.q)=v(x$i.qb)"
        lappend lines "echo result $i \$&flip$i"
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}

proc ::blesize::crosscheck::simulate {folder deck} {
    file delete -force $folder
    file mkdir $folder
    ::blesize::write_file [file join $folder .spiceinit] [::blesize::ngspice::init_text]
    ::blesize::write_file [file join $folder check.spice] $deck

    set here [pwd]
    cd $folder
    set status [catch {run_tool . ngspice -b check.spice} outcome]
    cd $here
    if {$status} {
        error $outcome
    }
    lassign $outcome status message text
    if {$status} {
        error "ngspice failed ($message)"
    }
    set results {}
    foreach line [split $text \n] {
        if {[regexp {^result ([0-9]+) (.*)$} $line -> index values]} {
            foreach value $values {
                if {![::blesize::measure::is_number $value]} {
                    error "ngspice gave '$value' for cell $index, see $folder/run.log"
                }
            }
            dict set results $index $values
        }
    }
    return $results
}

# COMPARISONS
proc ::blesize::crosscheck::compare_snm {folder step} {
    set rows {}
    set failures {}
    foreach side {0 1} {
        set path [file join $folder hold_wbl_$side.txt]
        set curve [::blesize::measure::read_curve $path $::blesize::measure::hold_columns 50]
        set forced [dict get $curve v-sweep]
        set first [::blesize::measure::hold_snm $forced [dict get $curve qb_of_q] [dict get $curve q_of_qb] $path]
        set second [::blesize::measure::hold_snm_by_search $forced [dict get $curve qb_of_q] \
            [dict get $curve q_of_qb] $step $path]
        foreach lobe {upper lower} {
            set a [expr {1000 * [dict get $first $lobe]}]
            set b [expr {1000 * [dict get $second $lobe]}]
            set agree [expr {abs($a - $b) <= 1000 * $step + 1}]
            lappend rows [format "| %s | %s | %.1f | %.1f | %s |" \
                [expr {$side ? "VDD" : "0"}] $lobe $a $b [expr {$agree ? "agree" : "DISAGREE"}]]
            if {!$agree} {
                lappend failures [format "hold SNM, bitlines at %s, %s lobe: %.1f mV against %.1f mV" \
                    [expr {$side ? "VDD" : "0"}] $lobe $a $b]
            }
        }
    }
    return [list $rows $failures]
}

proc ::blesize::crosscheck::writes_of {folder} {
    set measured [::blesize::measure::bitcell $folder]
    set writes {}
    foreach {case value} $::blesize::measure::write_cases {
        set flip [dict get $measured write $case flip]
        set margin [dict get $measured write $case margin]
        set rail [dict get $measured write $case rail]
        lappend writes [dict create case $case value $value port [string index $case end] \
            flip $flip margin $margin rail $rail]
    }
    return $writes
}

proc ::blesize::crosscheck::compare_hold {folder work netlist corner offset} {
    set writes [writes_of $folder]
    set rail [dict get [lindex $writes 0] rail]
    set cells {}
    foreach write $writes {
        set toward [expr {[dict get $write value] ? 1 : -1}]
        foreach {where sign} {inside 1 outside -1} {
            lappend cells [dict merge $write [dict create where $where \
                level [expr {[dict get $write flip] + $sign * $toward * $offset}]]]
        }
    }
    set results [simulate [file join $work hold] [hold_deck $netlist $corner $rail $cells]]

    set rows {}
    set failures {}
    set index 0
    foreach cell $cells {
        incr index
        if {![dict exists $results $index]} {
            error "no transient result for [dict get $cell case] [dict get $cell where]"
        }
        lassign [dict get $results $index] before beforeb after afterb
        set value [dict get $cell value]
        set started [expr {$value ? $before < $beforeb : $before > $beforeb}]
        set flipped [expr {$value ? $after > $afterb : $after < $afterb}]
        set expected [expr {[dict get $cell where] eq "inside"}]
        set agree [expr {$started && $flipped == $expected}]
        lappend rows [format "| %s | %s | %.1f | %.3f | %s | %s |" [dict get $cell case] [dict get $cell where] \
            [expr {1000 * [dict get $cell margin]}] [dict get $cell level] \
            [expr {!$started ? "did not start in the old state" : $flipped ? "flips" : "holds"}] \
            [expr {$agree ? "agree" : "DISAGREE"}]]
        if {!$agree} {
            lappend failures [format "write margin, %s %s: bitline at %.4f V %s" [dict get $cell case] \
                [dict get $cell where] [dict get $cell level] [expr {$flipped ? "flips" : "holds"}]]
        }
    }
    return [list $rows $failures]
}

proc ::blesize::crosscheck::compare_ramp {folder work netlist corner window span lag} {
    set writes [writes_of $folder]
    set rail [dict get [lindex $writes 0] rail]
    set results [simulate [file join $work ramp] [ramp_deck $netlist $corner $rail $writes $window $span]]

    set rows {}
    set failures {}
    set index 0
    foreach write $writes {
        incr index
        if {![dict exists $results $index]} {
            error "the ramp never flipped [dict get $write case]"
        }
        set ramp [lindex [dict get $results $index] 0]
        set toward [expr {[dict get $write value] ? 1 : -1}]
        set late [expr {1000 * $toward * ($ramp - [dict get $write flip])}]
        set agree [expr {$late >= -2 && $late <= 1000 * $lag}]
        lappend rows [format "| %s | %.4f | %.4f | %+.1f | %s |" [dict get $write case] [dict get $write flip] \
            $ramp $late [expr {$agree ? "agree" : "DISAGREE"}]]
        if {!$agree} {
            lappend failures [format "write flip, %s: ramp at %.4f V, operating points at %.4f V" \
                [dict get $write case] $ramp [dict get $write flip]]
        }
    }
    return [list $rows $failures]
}

# MAIN
proc ::blesize::crosscheck::main {argv} {
    variable root
    set options [dict create -corner tt_85 -config signoff/rf16x8.toml -step 0.002 -offset 0.02 \
        -window 0.06 -ramp_ns 2400 -lag 0.015]
    set options [::blesize::options $options $argv]
    set corner [dict get $options -corner]
    set conditions [corner_of $corner]
    cd $root

    set extracted build/extracted/rf_bitcell.spice
    set schematic [expr {![file isfile $extracted]}]
    set netlist [file normalize [expr {$schematic ? "build/cells/rf_bitcell/rf_bitcell.spice" : $extracted}]]
    if {![file isfile $netlist]} {
        error "no netlist $netlist"
    }
    set work [file normalize build/bitcell_crosscheck/$corner]
    file delete -force $work

    set bench [run_bench [dict get $options -config] $corner $schematic $work]
    set folder [dict get $bench folder]

    # The transients take the cells from the bench's run folder, since the cell may be rebuilt meanwhile.
    if {[file isfile [file join $folder cells.spice]]} {
        set netlist [file join $folder cells.spice]
    }
    set again [::blesize::measure::bitcell $folder]
    set failures {}
    foreach figure {hold_snm_mv write_margin_mv} {
        if {abs([dict get $again $figure] - [dict get $bench $figure]) > 0.1} {
            lappend failures "$figure printed as [dict get $bench $figure], measured again as [dict get $again $figure]"
        }
    }

    lassign [compare_snm $folder [dict get $options -step]] snm_rows snm_failures
    lassign [compare_hold $folder $work $netlist $conditions [dict get $options -offset]] hold_rows hold_failures
    lassign [compare_ramp $folder $work $netlist $conditions [dict get $options -window] \
        [dict get $options -ramp_ns] [dict get $options -lag]] ramp_rows ramp_failures
    lappend failures {*}$snm_failures {*}$hold_failures {*}$ramp_failures

    puts "bitcell at $corner on the [expr {$schematic ? "schematic" : "extracted netlist"}], cells from $netlist"
    puts "hold_snm_mv = [dict get $bench hold_snm_mv], write_margin_mv = [dict get $bench write_margin_mv]"
    puts "\n| Write bitlines | Lobe | Diagonal method (mV) | Grid search (mV) | Result |"
    puts "|---|---|---|---|---|"
    puts [join $snm_rows \n]
    puts "\n| Write | Bitline | Margin (mV) | Bitline held (V) | Transient | Result |"
    puts "|---|---|---|---|---|---|"
    puts [join $hold_rows \n]
    puts "\n| Write | Flip, operating points (V) | Flip, ramp (V) | Ramp later by (mV) | Result |"
    puts "|---|---|---|---|---|"
    puts [join $ramp_rows \n]
    if {[llength $failures]} {
        puts "\nThe two methods disagree:"
        foreach failure $failures {
            puts "  $failure"
        }
        return 1
    }
    puts "\nThe two methods agree."
    return 0
}

if {[catch {::blesize::crosscheck::main $argv} status]} {
    puts stderr "bitcell_crosscheck: $status"
    exit 1
}
exit $status
