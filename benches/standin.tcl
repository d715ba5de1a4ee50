#!/usr/bin/env tclsh
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require blesize

namespace eval ::blesize::standin {}

# Widths and lengths in um, the kit scale being 1e-6.
proc ::blesize::standin::sizes {} {
    return {
        bit_forward_n {0.84 0.15}  bit_forward_p {0.42 0.35}
        bit_feedback_n {0.42 0.5}  bit_feedback_p {0.42 1.0}
        bit_pass_n {0.84 0.15}     bit_pass_p {0.84 0.35}
        bit_read_n {1.0 0.15}
        inverter_n {0.42 0.15}     inverter_p {2.0 0.35}
        precharge_p {1.0 0.35}     keeper_p {0.42 1.0}
        stack_n {1.0 0.15}         nor_n {0.84 0.15}
        bitline_precharge_p {2.0 0.35}
    }
}

proc ::blesize::standin::timing {} {
    return {
        vdd 1.2 temperature 85 corner tt
        cycle_ns 4 cycles 20 edge_ns 0.05
        rclk_delay_ns 0.2 rclk_width_ns 1.8
        wats_delay_ns 1.0 wats_width_ns 1.4
        step_ns 0.01 coarse_step_ns 0.05 short_ns 0.01
        bitline_ff 15 wordline_ff 8 clock_ff 30 pin_ff 10
    }
}

proc ::blesize::standin::number {value} {
    return [format %.4g $value]
}

# DEVICES

# Drain and source areas as Magic extracts them, with a 0.29 um diffusion beside the gate.
proc ::blesize::standin::fet {type name drain gate source size {scale 1}} {
    lassign $size width length
    set width [expr {$width * $scale}]
    set body [expr {$type eq "n" ? "vss" : "vdd"}]
    set area [number [expr {$width * 0.29}]]
    set perimeter [number [expr {2 * ($width + 0.29)}]]
    return "XM$name $drain $gate $source $body sky130_fd_pr__${type}fet_01v8_lvt\
        w=[number $width] l=$length ad=$area as=$area pd=$perimeter ps=$perimeter"
}

proc ::blesize::standin::inverter {name in out {drive 1}} {
    set size [sizes]
    return [list \
        [fet p ${name}p $out $in vdd [dict get $size inverter_p] $drive] \
        [fet n ${name}n $out $in vss [dict get $size inverter_n] $drive]]
}

proc ::blesize::standin::subcircuit {name ports lines} {
    set seen {}
    foreach line $lines {
        set instance [lindex $line 0]
        if {$instance in $seen} {
            error "$instance drawn twice in $name"
        }
        lappend seen $instance
    }
    return [join [list ".subckt $name $ports vdd vss" {*}$lines ".ends $name"] \n]
}

# CELLS

proc ::blesize::standin::bitcell {} {
    set size [sizes]
    set lines [list \
        [fet p 1 qb q vdd [dict get $size bit_forward_p]] \
        [fet n 2 qb q vss [dict get $size bit_forward_n]] \
        [fet p 3 q qb vdd [dict get $size bit_feedback_p]] \
        [fet n 4 q qb vss [dict get $size bit_feedback_n]]]
    foreach port {a b} {
        lappend lines \
            [fet n 5$port wbl$port wwl$port q [dict get $size bit_pass_n]] \
            [fet p 6$port wbl$port wwl${port}b q [dict get $size bit_pass_p]]
    }
    foreach port {0 1} {
        lappend lines \
            [fet n 7$port rbl$port rwl$port stack$port [dict get $size bit_read_n]] \
            [fet n 8$port stack$port qb vss [dict get $size bit_read_n]]
    }
    return [subcircuit standin_bitcell {wwla wwlab wwlb wwlbb rwl0 rwl1 wbla wblb rbl0 rbl1} $lines]
}

proc ::blesize::standin::receiver {} {
    return [subcircuit standin_receiver {in true complement} [concat \
        [inverter 1 in complement] [inverter 2 complement true]]]
}

# Footed domino AND per rail
proc ::blesize::standin::dual_rail {} {
    set size [sizes]
    set lines {}
    foreach rail {true complement} {
        lappend lines \
            [fet p ${rail}_pre node_$rail clock vdd [dict get $size precharge_p]] \
            [fet n ${rail}_in node_$rail $rail foot_$rail [dict get $size stack_n]] \
            [fet n ${rail}_foot foot_$rail clock vss [dict get $size stack_n]] \
            [fet p ${rail}_keep node_$rail rail_$rail vdd [dict get $size keeper_p]]
        lappend lines {*}[inverter ${rail}_out node_$rail rail_$rail 2]
    }
    return [subcircuit standin_dual_rail {clock true complement rail_true rail_complement} $lines]
}

# No foot: the rails are low while the node precharges.
proc ::blesize::standin::nor4 {} {
    set size [sizes]
    set lines [list [fet p pre decode clock vdd [dict get $size precharge_p]]]
    foreach input {a b c d} {
        lappend lines [fet n $input decode $input vss [dict get $size nor_n]]
    }
    lappend lines {*}[inverter out decode decode_b]
    lappend lines [fet p keep decode decode_b vdd [dict get $size keeper_p]]
    return [subcircuit standin_nor4 {clock a b c d decode} $lines]
}

proc ::blesize::standin::write_wordline {inputs} {
    set size [sizes]
    set lines [list [fet p pre node clock vdd [dict get $size precharge_p]]]
    set above node
    foreach input [list {*}$inputs clock] {
        set below [expr {$input eq "clock" ? "vss" : "stack_$input"}]
        lappend lines [fet n $input $above $input $below [dict get $size stack_n]]
        set above $below
    }
    lappend lines [fet p keep node drive vdd [dict get $size keeper_p]]
    lappend lines {*}[inverter 1 node drive 2] {*}[inverter 2 drive wwlb 4] {*}[inverter 3 wwlb wwl 4]
    set name standin_write_wordline[llength $inputs]
    return [subcircuit $name [list clock {*}$inputs wwl wwlb] $lines]
}

proc ::blesize::standin::write_driver {} {
    return [subcircuit standin_write_driver {in wbl} [concat [inverter 1 in middle] [inverter 2 middle wbl 4]]]
}

proc ::blesize::standin::predecoder {} {
    set size [sizes]
    set lines {}
    foreach output {0 1 2 3} {
        set high [expr {$output & 2 ? "true1" : "complement1"}]
        set low [expr {$output & 1 ? "true0" : "complement0"}]
        lappend lines \
            [fet p ${output}_high_p nand$output $high vdd [dict get $size inverter_p]] \
            [fet p ${output}_low_p nand$output $low vdd [dict get $size inverter_p]] \
            [fet n ${output}_high_n nand$output $high stack$output [dict get $size stack_n]] \
            [fet n ${output}_low_n stack$output $low vss [dict get $size stack_n]]
        lappend lines {*}[inverter ${output}out nand$output line$output 2]
    }
    return [subcircuit standin_predecoder {true1 complement1 true0 complement0 line0 line1 line2 line3} $lines]
}

proc ::blesize::standin::read_wordline {} {
    set size [sizes]
    set lines [list \
        [fet p pre node clock vdd [dict get $size precharge_p]] \
        [fet n high node high stack_high [dict get $size stack_n]] \
        [fet n low stack_high low stack_low [dict get $size stack_n]] \
        [fet n foot stack_low clock vss [dict get $size stack_n]] \
        [fet p keep node drive vdd [dict get $size keeper_p]]]
    lappend lines {*}[inverter 1 node drive] {*}[inverter 2 drive rwlb 2] {*}[inverter 3 rwlb rwl 4]
    return [subcircuit standin_read_wordline {clock high low rwl} $lines]
}

proc ::blesize::standin::read_sense {} {
    set size [sizes]
    set lines [list \
        [fet p pre rbl clock vdd [dict get $size bitline_precharge_p]] \
        [fet p keep rbl sense vdd [dict get $size keeper_p]]]
    lappend lines {*}[inverter 1 rbl sense 2]
    return [subcircuit standin_read_sense {clock rbl sense} $lines]
}

# Transparent while the clock is high
proc ::blesize::standin::read_latch {} {
    set size [sizes]
    set lines [list \
        [fet n pass_n sense clock latch [dict get $size stack_n]] \
        [fet p pass_p sense clock_b latch [dict get $size inverter_p]]]
    lappend lines {*}[inverter 1 latch latch_b]
    lappend lines \
        [fet p feedback_p pull_up latch_b vdd [dict get $size inverter_p]] \
        [fet p hold_p pull_up clock latch [dict get $size inverter_p]] \
        [fet n hold_n latch clock_b pull_down [dict get $size inverter_n]] \
        [fet n feedback_n pull_down latch_b vss [dict get $size inverter_n]]
    lappend lines {*}[inverter out latch_b out 4]
    return [subcircuit standin_read_latch {clock clock_b sense out} $lines]
}

proc ::blesize::standin::chain {name drives} {
    set lines {}
    set previous in
    set last [expr {[llength $drives] - 1}]
    foreach drive $drives stage [lsearch -all $drives *] {
        set next [expr {$stage == $last ? "out" : "stage$stage"}]
        lappend lines {*}[inverter $stage $previous $next $drive]
        set previous $next
    }
    return [subcircuit $name {in out} $lines]
}

proc ::blesize::standin::cells {} {
    return [dict create \
        standin_bitcell [bitcell] \
        standin_receiver [receiver] \
        standin_dual_rail [dual_rail] \
        standin_nor4 [nor4] \
        standin_write_wordline3 [write_wordline {decode enable port_enable}] \
        standin_write_wordline2 [write_wordline {decode enable}] \
        standin_write_driver [write_driver] \
        standin_predecoder [predecoder] \
        standin_read_wordline [read_wordline] \
        standin_read_sense [read_sense] \
        standin_read_latch [read_latch] \
        standin_clock_chain [chain standin_clock_chain {1 3 9 27}] \
        standin_enable_chain [chain standin_enable_chain {1 4 16 48}] \
        standin_inverter [subcircuit standin_inverter {in out} [inverter 1 in out 16]]]
}

# STIMULI

# Bit of the cycle count, or of 15 less it
proc ::blesize::standin::counter {name node bit reversed delay timing} {
    set cycle [dict get $timing cycle_ns]
    set edge [dict get $timing edge_ns]
    set vdd [dict get $timing vdd]
    set span [expr {(1 << $bit) * $cycle}]
    lassign [expr {$reversed ? [list $vdd 0] : [list 0 $vdd]}] first second
    return "V$name $node vss PULSE($first $second [number [expr {$span + $delay * $cycle}]]n ${edge}n ${edge}n\
        [number [expr {$span - $edge}]]n [number [expr {2 * $span}]]n)"
}

proc ::blesize::standin::data {name node starts_high timing} {
    set cycle [dict get $timing cycle_ns]
    set edge [dict get $timing edge_ns]
    set vdd [dict get $timing vdd]
    lassign [expr {$starts_high ? [list $vdd 0] : [list 0 $vdd]}] first second
    return "V$name $node vss PULSE($first $second ${cycle}n ${edge}n ${edge}n\
        [number [expr {$cycle - $edge}]]n [number [expr {2 * $cycle}]]n)"
}

proc ::blesize::standin::stimuli {timing} {
    set vdd [dict get $timing vdd]
    set cycle [dict get $timing cycle_ns]
    set edge [dict get $timing edge_ns]
    set lines [list \
        "Vdd vdd 0 $vdd" \
        "Vss vss 0 0" \
        "Vwats wats vss PULSE(0 $vdd [dict get $timing wats_delay_ns]n ${edge}n ${edge}n\
            [dict get $timing wats_width_ns]n ${cycle}n)" \
        "Vrclk rclk vss PULSE(0 $vdd [dict get $timing rclk_delay_ns]n ${edge}n ${edge}n\
            [dict get $timing rclk_width_ns]n ${cycle}n)" \
        "Vwa_en wa_en vss $vdd"]

    # A writes word n and B word 15-n, so each word gets a value and later its complement. Port 0 reads what
    # A wrote a cycle before, port 1 what B wrote.
    foreach {port reversed delay} {wa 0 0 wb 1 0 r0 0 1 r1 1 1} {
        for {set bit 0} {$bit < 4} {incr bit} {
            lappend lines [counter ${port}_addr$bit ${port}_addr_$bit $bit $reversed $delay $timing]
        }
    }
    for {set bit 0} {$bit < 8} {incr bit} {
        lappend lines [data wa_data$bit wa_data_$bit [expr {$bit % 2 == 0}] $timing]
        lappend lines [data wb_data$bit wb_data_$bit [expr {$bit % 2 == 0}] $timing]
    }
    return $lines
}

# NETLIST

proc ::blesize::standin::top {timing} {
    set lines {}
    set bitline [dict get $timing bitline_ff]f
    set wordline [dict get $timing wordline_ff]f
    set clock [dict get $timing clock_ff]f

    # CLOCKS
    lappend lines \
        "Xwats_chain wats wats_d vdd vss standin_clock_chain" \
        "Xenable_chain wats_d enable vdd vss standin_enable_chain" \
        "Xrclk_chain rclk rclk_d vdd vss standin_clock_chain" \
        "Xrclk_inverter rclk_d rclk_db vdd vss standin_inverter"
    foreach net {wats_d enable rclk_d rclk_db} {
        lappend lines "C$net $net vss $clock"
    }

    # WRITE PORTS
    foreach port {a b} {
        for {set bit 0} {$bit < 4} {incr bit} {
            lappend lines \
                "Xw${port}_receiver$bit w${port}_addr_$bit w${port}_true_$bit w${port}_complement_$bit vdd vss\
                    standin_receiver" \
                "Xw${port}_rail$bit wats_d w${port}_true_$bit w${port}_complement_$bit w${port}_rail_true_$bit\
                    w${port}_rail_complement_$bit vdd vss standin_dual_rail"
        }
        for {set word 0} {$word < 16} {incr word} {
            set rails {}
            for {set bit 0} {$bit < 4} {incr bit} {
                lappend rails [expr {$word >> $bit & 1 ? "w${port}_rail_complement_$bit" : "w${port}_rail_true_$bit"}]
            }
            set decode w${port}_decode_$word
            lappend lines "Xw${port}_nor$word wats_d [join $rails] $decode vdd vss standin_nor4"
            if {$port eq "a"} {
                lappend lines "Xwa_wordline$word wats_d $decode enable wa_en wwla_$word wwlab_$word vdd vss\
                    standin_write_wordline3"
            } else {
                lappend lines "Xwb_wordline$word wats_d $decode enable wwlb_$word wwlbb_$word vdd vss\
                    standin_write_wordline2"
            }
            lappend lines "Cwwl${port}_$word wwl${port}_$word vss $wordline" \
                "Cwwl${port}b_$word wwl${port}b_$word vss $wordline"
        }
        for {set bit 0} {$bit < 8} {incr bit} {
            lappend lines \
                "Xw${port}_driver$bit w${port}_data_$bit wbl${port}_$bit vdd vss standin_write_driver" \
                "Cwbl${port}_$bit wbl${port}_$bit vss $bitline"
        }
    }

    # READ PORTS
    foreach port {0 1} {
        for {set bit 0} {$bit < 4} {incr bit} {
            lappend lines "Xr${port}_receiver$bit r${port}_addr_$bit r${port}_true_$bit r${port}_complement_$bit vdd vss\
                standin_receiver"
        }
        foreach {half high low} {low 1 0 high 3 2} {
            lappend lines "Xr${port}_predecoder_$half r${port}_true_$high r${port}_complement_$high r${port}_true_$low\
                r${port}_complement_$low r${port}_${half}_0 r${port}_${half}_1 r${port}_${half}_2 r${port}_${half}_3\
                vdd vss standin_predecoder"
        }
        for {set word 0} {$word < 16} {incr word} {
            lappend lines \
                "Xr${port}_wordline$word rclk_d r${port}_high_[expr {$word >> 2}] r${port}_low_[expr {$word & 3}]\
                    rwl${port}_$word vdd vss standin_read_wordline" \
                "Crwl${port}_$word rwl${port}_$word vss $wordline"
        }
        for {set bit 0} {$bit < 8} {incr bit} {
            lappend lines \
                "Xr${port}_sense$bit rclk_d rbl${port}_$bit r${port}_sense_$bit vdd vss standin_read_sense" \
                "Xr${port}_latch$bit rclk_d rclk_db r${port}_sense_$bit r${port}_data_$bit vdd vss standin_read_latch" \
                "Crbl${port}_$bit rbl${port}_$bit vss $bitline" \
                "Cr${port}_data_$bit r${port}_data_$bit vss [dict get $timing pin_ff]f"
        }
    }

    # ARRAY
    for {set row 0} {$row < 16} {incr row} {
        for {set column 0} {$column < 8} {incr column} {
            lappend lines "Xcell_${row}_$column wwla_$row wwlab_$row wwlb_$row wwlbb_$row rwl0_$row rwl1_$row\
                wbla_$column wblb_$column rbl0_$column rbl1_$column vdd vss standin_bitcell"
        }
    }
    return $lines
}

proc ::blesize::standin::initial {timing} {
    set vdd [dict get $timing vdd]
    set lines {}
    for {set row 0} {$row < 16} {incr row} {
        for {set column 0} {$column < 8} {incr column} {
            set q [expr {($row + $column) % 2 ? $vdd : 0}]
            set qb [expr {$q == 0 ? $vdd : 0}]
            lappend lines ".ic v(xcell_${row}_$column.q)=$q v(xcell_${row}_$column.qb)=$qb"
        }
    }
    return $lines
}

proc ::blesize::standin::count {cells lines} {
    set total 0
    foreach line $lines {
        if {[regexp {^X\S+\s.*\s(\S+)$} $line -> cell]} {
            if {![dict exists $cells $cell]} {
                error "instance of unknown cell $cell: $line"
            }
            incr total [regexp -all -line {^XM\S+ .* sky130_fd_pr__[np]fet_01v8_lvt } [dict get $cells $cell]]
        }
    }
    return $total
}

proc ::blesize::standin::watched {} {
    set nodes {}
    for {set word 0} {$word < 16} {incr word} {
        lappend nodes wwla_$word wwlb_$word rwl0_$word rwl1_$word
    }
    for {set bit 0} {$bit < 8} {incr bit} {
        lappend nodes wbla_$bit wblb_$bit rbl0_$bit rbl1_$bit r0_data_$bit r1_data_$bit
    }
    for {set row 0} {$row < 16} {incr row} {
        for {set column 0} {$column < 8} {incr column} {
            lappend nodes xcell_${row}_$column.q
        }
    }
    return $nodes
}

# DECKS

proc ::blesize::standin::control {analysis activity watched} {
    set lines [list .control "rusage all"]
    if {$analysis ne ""} {
        lappend lines $analysis "rusage all"
    }
    if {$activity ne ""} {
        lappend lines "set wr_singlescale" "set wr_vecnames" \
            "wrdata $activity [join [lmap node $watched {string cat v( $node )}]]"
    }
    lappend lines quit .endc
    return $lines
}

proc ::blesize::standin::header {title pdk timing} {
    return [list $title \
        ".lib $pdk/sky130A/libs.tech/combined/sky130.lib.spice [dict get $timing corner]" \
        ".temp [dict get $timing temperature]"]
}

proc ::blesize::standin::single {pdk timing} {
    set size [sizes]
    set lines [header "stand-in library load, one transistor" $pdk $timing]
    lappend lines "Vdd vdd 0 [dict get $timing vdd]" "Vss vss 0 0" "Rload vdd out 10k" \
        [fet n 1 out vdd vss [dict get $size inverter_n]]
    return [join [list {*}$lines {*}[control op {} {}] .end] \n]\n
}

# Deck name, simulated ns (none for loading only), time step in ns, solver option and whether the storage
# nodes get an .ic. ngspice takes the time step as the largest step too.
proc ::blesize::standin::variants {timing} {
    set stop [expr {[dict get $timing cycle_ns] * [dict get $timing cycles]}]
    set short [dict get $timing short_ns]
    set step [dict get $timing step_ns]
    return [list \
        standin_load {} $step {} 0 \
        standin_short $short $step {} 0 \
        standin $stop $step {} 0 \
        standin_klu_short $short $step klu 0 \
        standin_klu $stop $step klu 0 \
        standin_klu_coarse $stop [dict get $timing coarse_step_ns] klu 0 \
        standin_ic_short $short $step {} 1]
}

# Pairs of decks whose waveforms should agree
proc ::blesize::standin::comparisons {} {
    return {standin standin_klu standin_klu standin_klu_coarse}
}

proc ::blesize::standin::long {timing} {
    return [lmap {name span step solver start} [variants $timing] {
        if {$span eq "" || $span <= [dict get $timing short_ns]} continue
        set name
    }]
}

# Deck texts and device count
proc ::blesize::standin::decks {pdk} {
    set timing [timing]
    set cells [cells]
    set top [top $timing]
    set devices [count $cells $top]
    set watched [watched]

    set decks [dict create one [single $pdk $timing]]
    foreach {name span step solver start} [variants $timing] {
        set title "stand-in register file, $devices devices,\
            [expr {$span eq "" ? "loading only" : "$span ns in steps of $step ns"}]"
        if {$solver ne ""} {
            append title ", $solver"
        }
        set lines [header $title $pdk $timing]
        if {$solver ne ""} {
            lappend lines ".option $solver"
        }
        lappend lines {*}[dict values $cells] {*}[stimuli $timing] {*}$top
        if {$start} {
            lappend lines {*}[initial $timing]
        }
        set analysis [expr {$span eq "" ? "" : "tran ${step}n ${span}n"}]
        if {$name in [long $timing]} {
            lappend lines {*}[lmap node $watched {string cat ".save v(" $node ")"}]
            lappend lines {*}[control $analysis activity_$name.txt $watched]
        } else {
            lappend lines ".save v(r0_data_0)" {*}[control $analysis {} {}]
        }
        lappend lines .end
        dict set decks $name [join $lines \n]\n
    }
    return [list $decks $devices]
}

proc ::blesize::standin::write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc ::blesize::standin::generate {folder} {
    if {![info exists ::env(PDK_ROOT)] || ![file readable \
        [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]]} {
        error "PDK_ROOT does not hold sky130A/libs.tech/combined/sky130.lib.spice"
    }
    lassign [decks $::env(PDK_ROOT)] decks devices
    file mkdir $folder
    write [file join $folder .spiceinit] [::blesize::ngspice::init_text]
    dict for {name text} $decks {
        write [file join $folder $name.spice] $text
    }
    return $devices
}

# MEASUREMENT

# rusage reports wall time in this ngspice, so the CPU time of each run is taken from the shell's children.
proc ::blesize::standin::start {folder deck} {
    set log [file rootname $deck].log
    set script {cd "$1" && ngspice -b "$2" > "$3" 2>&1; status=$?; times; exit $status}
    set channel [open |[list bash -c $script bash $folder $deck $log] r]
    fconfigure $channel -blocking 0
    return $channel
}

proc ::blesize::standin::finish {folder deck output failed} {
    set log [file join $folder [file rootname $deck].log]
    if {$failed ne ""} {
        error "ngspice failed on $deck, see $log: $failed"
    }
    set children [lindex [split [string trim $output] \n] end]
    if {![regexp {^(\d+)m([\d.]+)s (\d+)m([\d.]+)s$} $children -> user_m user_s system_m system_s]} {
        error "no CPU time for $deck: $output"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    return [dict create cpu [expr {60 * $user_m + $user_s + 60 * $system_m + $system_s}] {*}[statistics $deck $text]]
}

# Pool of runs, figures by deck and repeat
proc ::blesize::standin::run_all {folder runs jobs} {
    set results [dict create]
    set running [dict create]
    set failures {}
    while {[llength $runs] > 0 || [dict size $running] > 0} {
        while {[llength $runs] > 0 && [dict size $running] < $jobs} {
            set runs [lassign $runs deck repeat]
            set channel [start [file join $folder run$repeat] $deck.spice]
            dict set running $channel [list $deck $repeat {}]
            fileevent $channel readable [list set ::blesize::standin::event $channel]
        }
        vwait ::blesize::standin::event
        set channel $::blesize::standin::event
        lassign [dict get $running $channel] deck repeat output
        append output [read $channel]
        if {![eof $channel]} {
            dict set running $channel [list $deck $repeat $output]
            continue
        }
        fconfigure $channel -blocking 1
        set failed [expr {[catch {close $channel} message] ? $message : ""}]
        dict unset running $channel
        if {[catch {finish [file join $folder run$repeat] $deck.spice $output $failed} figures]} {
            lappend failures $figures
            continue
        }
        dict set results $deck $repeat $figures
        puts stderr "$deck run $repeat: [dict get $figures cpu] s CPU"
    }
    if {[llength $failures] > 0} {
        error [join $failures \n]
    }
    return $results
}

proc ::blesize::standin::statistics {deck text} {
    if {[regexp -line -nocase {^\s*(error|fatal).*$|timestep too small.*$|simulation\(s\) aborted.*$} $text trouble]} {
        error "$deck: $trouble"
    }
    set elapsed [regexp -all -inline -line {^Total elapsed time \(seconds\) = ([\d.]+)} $text]
    set found [dict create]
    if {[llength $elapsed] == 0} {
        error "$deck: no rusage report in the log"
    }
    dict set found loaded [lindex $elapsed 1]
    dict set found finished [lindex $elapsed end]
    foreach {key label} {
        analysis {Total analysis time \(seconds\)}
        transient {Transient analysis time}
        iterations {Total iterations}
        points {Transient timepoints}
        rejected {Rejected timepoints}
        equations {Circuit Equations}
    } {
        set values [regexp -all -inline -line "^$label = (\[-+\\d.eE\]+)" $text]
        if {[llength $values] == 0} {
            error "$deck: no '[string map {\\ {}} $label]' in the log"
        }
        dict set found $key [lindex $values end]
    }
    return $found
}

# Edges are swings across a third and two thirds of the supply; crossings are the interpolated times at half
# the supply. Returns both by node, and the edges added up by kind of node.
proc ::blesize::standin::activity {path vdd} {
    set channel [open $path r]
    set names [lrange [regexp -all -inline {\S+} [gets $channel]] 1 end]
    if {[llength $names] == 0} {
        close $channel
        error "no vectors in $path"
    }
    set states [lrepeat [llength $names] {}]
    set edges [lrepeat [llength $names] 0]
    set crossings [lrepeat [llength $names] {}]
    set last {}
    set rows 0
    while {[gets $channel line] >= 0} {
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != [llength $names] + 1 || ![string is list $values]
            || [lsearch -not -regexp $values {^[-+]?[0-9.]+(e[-+]?[0-9]+)?$}] >= 0} {
            close $channel
            error "garbled line in $path: $line"
        }
        set time [lindex $values 0]
        set index 0
        foreach value [lrange $values 1 end] {
            set state [expr {$value > 2 * $vdd / 3 ? 1 : ($value < $vdd / 3 ? 0 : "")}]
            set previous [lindex $states $index]
            if {$state ne "" && $state ne $previous} {
                if {$previous ne ""} {
                    lset edges $index [expr {[lindex $edges $index] + 1}]
                }
                lset states $index $state
            }
            if {$last ne ""} {
                set before [lindex $last $index+1]
                if {($before - $vdd / 2) * ($value - $vdd / 2) < 0} {
                    set then [lindex $last 0]
                    set at [expr {$then + ($time - $then) * ($vdd / 2 - $before) / ($value - $before)}]
                    lset crossings $index [list {*}[lindex $crossings $index] $at]
                }
            }
            incr index
        }
        set last $values
        incr rows
    }
    close $channel
    if {$rows == 0} {
        error "no time points in $path"
    }

    set classes [dict create]
    set nodes [dict create]
    foreach name $names count $edges times $crossings {
        if {![regexp {^v\((.*)\)$} $name -> node]} {
            error "unexpected vector $name in $path"
        }
        regsub {^xcell_\d+_\d+\.} $node {cell } class
        regsub {_\d+$} $class {} class
        dict update classes $class entry {
            dict incr entry nodes
            dict incr entry edges $count
        }
        dict set nodes $node $times
    }
    return [dict create classes $classes crossings $nodes]
}

# Largest crossing shift in ps, unequal nodes
proc ::blesize::standin::shift {reference other} {
    set largest 0.0
    set unequal 0
    dict for {node times} $reference {
        if {![dict exists $other $node] || [llength [dict get $other $node]] != [llength $times]} {
            incr unequal
            continue
        }
        foreach a $times b [dict get $other $node] {
            set largest [expr {max($largest, abs($a - $b) * 1e12)}]
        }
    }
    return [list $largest $unequal]
}

proc ::blesize::standin::measure {folder repeats jobs devices} {
    set timing [timing]
    set decks [list one {*}[lmap {name span step solver start} [variants $timing] {set name}]]

    # RUN FOLDERS
    set runs {}
    for {set repeat 1} {$repeat <= $repeats} {incr repeat} {
        set run [file join $folder run$repeat]
        file delete -force $run
        file mkdir $run
        file copy [file join $folder .spiceinit] $run
        foreach deck $decks {
            file copy [file join $folder $deck.spice] $run
            lappend runs $deck $repeat
        }
    }
    set results [run_all $folder $runs $jobs]

    set report [list "| Deck | Run | CPU s | Elapsed at analysis s | Elapsed at end s | Analysis s | Iterations |\
        Timepoints |" "|---|---|---|---|---|---|---|---|"]
    foreach deck $decks {
        for {set repeat 1} {$repeat <= $repeats} {incr repeat} {
            set figures [dict get $results $deck $repeat]
            lappend report "| $deck | $repeat | [number [dict get $figures cpu]] | [dict get $figures loaded] |\
                [dict get $figures finished] | [number [dict get $figures analysis]] | [dict get $figures iterations] |\
                [dict get $figures points] |"
        }
    }

    set stop [expr {[dict get $timing cycle_ns] * [dict get $timing cycles]}]
    set figures {
        "library load, s" {$one}
        "loading per transistor, ms" {1000.0 * ($standin_load - $one) / ($devices - 1)}
        "setup and operating point, s" {$standin_short - $standin_load}
        "transient per simulated ns, s" {($standin - $standin_short) / $stop}
        "setup and operating point with klu, s" {$standin_klu_short - $standin_load}
        "transient per simulated ns with klu, s" {($standin_klu - $standin_klu_short) / $stop}
        ".ic on the storage nodes, s" {$standin_ic_short - $standin_short}
    }
    set header "| Figure (CPU) |"
    for {set repeat 1} {$repeat <= $repeats} {incr repeat} {
        append header " Run $repeat |"
    }
    lappend report "" $header "|---|[string repeat ---| $repeats]"
    foreach {label formula} $figures {
        set row "| $label |"
        for {set repeat 1} {$repeat <= $repeats} {incr repeat} {
            set values [lmap deck $decks {dict get $results $deck $repeat cpu}]
            set value [apply [list [list devices stop {*}$decks] [list expr $formula]] $devices $stop {*}$values]
            append row " [number $value] |"
        }
        lappend report $row
    }

    set long [long $timing]
    set counts [dict create]
    set crossings [dict create]
    foreach deck $long {
        for {set repeat 1} {$repeat <= $repeats} {incr repeat} {
            set found [activity [file join $folder run$repeat activity_$deck.txt] [dict get $timing vdd]]
            dict set crossings $deck $repeat [dict get $found crossings]
            if {$repeat == 1} {
                dict for {class entry} [dict get $found classes] {
                    dict set counts $class nodes [dict get $entry nodes]
                    dict set counts $class $deck [dict get $entry edges]
                }
            }
        }
    }
    set columns [lmap deck $long {string cat "Edges in $stop ns, " $deck ", run 1"}]
    lappend report "" "| Watched nodes | Count | [join $columns { | }] |" \
        "|---|---|[string repeat ---| [llength $long]]"
    dict for {class entry} $counts {
        lappend report "| $class | [dict get $entry nodes] | [join [lmap deck $long {dict get $entry $deck}] { | }] |"
    }

    # SAME WAVEFORMS
    set pairs {}
    foreach deck $long {
        for {set repeat 2} {$repeat <= $repeats} {incr repeat} {
            lappend pairs $deck 1 $deck $repeat
        }
    }
    foreach {reference other} [comparisons] {
        lappend pairs $reference 1 $other 1
    }
    lappend report "" "| Run | Against | Largest crossing shift ps | Nodes crossing unequally often |" \
        "|---|---|---|---|"
    foreach {reference first other second} $pairs {
        lassign [shift [dict get $crossings $reference $first] [dict get $crossings $other $second]] largest unequal
        lappend report "| $other, run $second | $reference, run $first | [number $largest] | $unequal |"
    }
    return [join $report \n]\n
}

# COMMAND LINE

proc ::blesize::standin::main {arguments} {
    set usage "usage: tclsh benches/standin.tcl OUTDIR ?-time REPEATS? ?-jobs 1|2?"
    if {[llength $arguments] % 2 != 1} {
        error $usage
    }
    set options [dict create -time 0 -jobs 1]
    foreach {key value} [lrange $arguments 1 end] {
        if {![dict exists $options $key] || ![string is integer -strict $value] || $value < 0} {
            error $usage
        }
        dict set options $key $value
    }

    # Other workers share the machine, so no more than two runs go at once.
    if {[dict get $options -jobs] ni {1 2}} {
        error "-jobs must be 1 or 2"
    }
    set folder [lindex $arguments 0]
    set devices [generate $folder]
    puts "standin: $devices devices in [file join $folder standin.spice]"
    if {[dict get $options -time] > 0} {
        set report [measure $folder [dict get $options -time] [dict get $options -jobs] $devices]
        write [file join $folder budget.md] $report
        puts -nonewline $report
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::blesize::standin::main $argv} message]} {
        puts stderr "standin: $message"
        exit 1
    }
}
