package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require blesize

set root [file dirname [file dirname [file normalize [info script]]]]
set scratch [file join $root build tests column]
file delete -force [file join $scratch cache]
file mkdir [file join $scratch cache]

proc two_corners {} {
    set spec [::blesize::spec::read [file join $::root spec rf16x8.spec] $::root]
    dict set spec corners [lmap corner [dict get $spec corners] {
        if {[dict get $corner name] ni {ss_85 fs_85}} continue
        set corner
    }]
    return $spec
}

proc reversed {table} {
    set other [dict create]
    foreach name [lreverse [dict keys $table]] {
        dict set other $name [dict get $table $name]
    }
    return $other
}

set spec [two_corners]
set table [::blesize::devices::table $spec $scratch]
set entry [dict get $table ss_85]
set bitcell [::blesize::rf_bitcell::minimum_sizes]
foreach name {fwd_p wa_p wb_p} w {0.65 1.40 1.40} {
    dict set bitcell $name w $w
}
dict set bitcell fb_n l 1.60
set sense {pre_p {w 2.00 l 0.35} keep_p {w 0.42 l 1.0} sense_p {w 1.50 l 0.35} sense_n {w 0.42 l 0.15}}
set settings [::blesize::rf_read_sense::settings $spec [::blesize::rf_read_sense::keeper_defaults]]

# SOLVER
test column-1.1 {one nfet discharging a capacitor takes C dV over the mean current of its two end points} -body {
    set devices {{m nfet X G VSS VSS 1.0 0.15}}
    set caps {X 20e-15}
    set time [::blesize::transient::crossing $entry $devices $caps {G 1.2 VSS 0.0} {X 1.2} X 1.0 fall 1e-9]
    set mean [expr {([::blesize::devices::current $entry nfet 1.0 0.15 1.2 1.2 0 0] + [::blesize::devices::current $entry nfet 1.0 0.15 1.2 1.0 0 0]) / 2}]
    set expected [expr {20e-15 * 0.2 / $mean}]
    expr {abs($time / $expected - 1) < 0.02 ? "agrees" : "solver [expr {$time * 1e12}] ps, C dV / I [expr {$expected * 1e12}] ps"}
} -result agrees

test column-1.2 {a node with no initial voltage fails} -body {
    ::blesize::transient::crossing $entry {{m nfet X G Y VSS 1.0 0.15}} {X 1e-15} {G 1.2 VSS 0.0} {X 1.2} X 0.6 fall 1e-9
} -returnCodes error -result {node Y has no initial voltage and no source}

test column-1.3 {a free node with no capacitance fails} -body {
    ::blesize::transient::crossing $entry {{m nfet X G VSS VSS 1.0 0.15}} {} {G 1.2 VSS 0.0} {X 1.2} X 0.6 fall 1e-9
} -returnCodes error -result {node X has no capacitance}

test column-1.4 {a node that never crosses fails instead of giving a time} -body {
    ::blesize::transient::crossing $entry {{m nfet X G VSS VSS 1.0 0.15}} {X 1e-15} {G 0.0 VSS 0.0} {X 1.2} X 0.6 fall 0.2e-9
} -returnCodes error -match glob -result {node X does not fall to 0.600 V within 0.2 ns}

test column-1.5 {a watch sense other than rise or fall fails} -body {
    ::blesize::transient::crossing $entry {{m nfet X G VSS VSS 1.0 0.15}} {X 1e-15} {G 1.2 VSS 0.0} {X 1.2} X 0.6 down 1e-9
} -returnCodes error -result {crossing sense 'down' is not rise or fall}

test column-1.5.1 {the indexed solver gives the former dict-based solver's times, to 1e-12} -body {
    set trial_bitcell [::blesize::rf_bitcell::minimum_sizes]
    set trial_settings [::blesize::rf_read_sense::settings $spec]
    set trial_sense {pre_p {w 1.0 l 0.35} keep_p {w 0.42 l 0.35} sense_p {w 2.0 l 0.35} sense_n {w 0.42 l 0.15}}
    lassign [::blesize::rf_read_latch::size $entry 3e-15 $trial_settings] trial_latch

    # Printed by the solver at ecb3e78 on the same table entry.
    set trial_former {8.0795004043325452e-10 1.0065102419043678e-9 1.2264413312083453e-9 1.6083233712175367e-9}
    set trial_times [list [::blesize::rf_read_sense::restore_time $entry $trial_bitcell $trial_sense $trial_settings] \
        {*}[dict values [::blesize::rf_read_sense::read_delays $entry $trial_bitcell $trial_sense $trial_latch $trial_settings 0 {SENSE X Q}]]]
    lmap time $trial_times value $trial_former {expr {abs($time - $value) <= 1e-12 * $value}}
} -result {1 1 1 1}

test column-1.6 {a ramp's 10 and 90% points are one edge apart around its 50% point} -body {
    set ramp [::blesize::transient::ramp 1e-9 0.15e-9 0.0 1.0]
    list [format %.4f [expr {[::blesize::transient::level $ramp 0.925e-9]}]] [format %.4f [::blesize::transient::level $ramp 1.075e-9]] \
        [::blesize::transient::level $ramp 0.0] [::blesize::transient::level $ramp 2e-9]
} -result {0.1000 0.9000 0.0 1.0}

test column-1.7 {node capacitance holds each gate on its gate node and each junction on its drain and source} -body {
    set caps [::blesize::transient::node_caps $entry {{a nfet X G VSS VSS 1.0 0.15} {b pfet X G VDD VDD 2.0 0.35}} {X 1e-15}]
    set gate [expr {[dict get $entry nfet cg] + 2 * [dict get $entry pfet cg]}]
    set drain [expr {[dict get $entry nfet cj] + 2 * [dict get $entry pfet cj] + 1e-15}]
    list [expr {abs([dict get $caps G] - $gate) < 1e-20}] [expr {abs([dict get $caps X] - $drain) < 1e-20}]
} -result {1 1}

# HEAD
test column-2.1 {a wider sense pfet raises the trip point} -body {
    set wider [dict replace $sense sense_p {w 3.00 l 0.35}]
    expr {[::blesize::rf_read_sense::trip $entry $wider] > [::blesize::rf_read_sense::trip $entry $sense]}
} -result 1

test column-2.2 {the keeper's hold bound is the widest over the corners, in either order} -body {
    set one [::blesize::rf_read_sense::keeper_least $table $bitcell $sense $settings 1.0]
    set two [::blesize::rf_read_sense::keeper_least [reversed $table] $bitcell $sense $settings 1.0]
    set each [lmap corner {ss_85 fs_85} {lindex [::blesize::rf_read_sense::keeper_least [dict create $corner [dict get $table $corner]] $bitcell $sense $settings 1.0] 0}]
    list [expr {[lindex $one 0] == [lindex $two 0]}] [expr {[lindex $one 0] == [tcl::mathfunc::max {*}$each]}]
} -result {1 1}

test column-2.2.1 {the precharge test fails at the corner that misses, in either order of the corners, and holds where none does} -body {
    set trial_bitcell [::blesize::rf_bitcell::minimum_sizes]
    set trial_settings [::blesize::rf_read_sense::settings $spec]
    set trial_sense {pre_p {w 1.0 l 0.35} keep_p {w 0.42 l 0.35} sense_p {w 2.0 l 0.35} sense_n {w 0.42 l 0.15}}
    set trial_slow [::blesize::rf_read_sense::restore_time [dict get $table ss_85] $trial_bitcell $trial_sense $trial_settings]
    set trial_fast [::blesize::rf_read_sense::restore_time [dict get $table fs_85] $trial_bitcell $trial_sense $trial_settings]
    set trial_limit [expr {($trial_slow + $trial_fast) / 2}]
    set trial_found {}
    foreach trial_order [list $table [reversed $table]] {
        unset -nocomplain ::blesize::rf_read_sense::missed
        lappend trial_found [::blesize::rf_read_sense::restores $trial_order $trial_bitcell $trial_settings $trial_limit $trial_sense 1.0] \
            $::blesize::rf_read_sense::missed \
            [::blesize::rf_read_sense::restores $trial_order $trial_bitcell $trial_settings [expr {$trial_slow * 1.001}] $trial_sense 1.0]
    }
    list [expr {$trial_slow > $trial_fast}] {*}$trial_found
} -result {1 0 ss_85 1 0 ss_85 1}

test column-2.2.2 {a garbled precharge width fails} -body {
    set trial_bitcell [::blesize::rf_bitcell::minimum_sizes]
    set trial_settings [::blesize::rf_read_sense::settings $spec]
    set trial_sense {pre_p {w 1.0 l 0.35} keep_p {w 0.42 l 0.35} sense_p {w 2.0 l 0.35} sense_n {w 0.42 l 0.15}}
    ::blesize::rf_read_sense::restores $table $trial_bitcell $trial_settings 1e-9 $trial_sense wide
} -returnCodes error -match glob -result {*expected floating-point number*}

test column-2.3 {a stronger keeper lengthens the bitline and sense step} -body {
    lassign [::blesize::rf_read_latch::size $entry 3e-15 $settings] latch
    set none [::blesize::rf_read_sense::step_with_share $table $bitcell $sense $latch $settings 1.0 0.0]
    set some [::blesize::rf_read_sense::step_with_share $table $bitcell $sense $latch $settings 1.0 0.1]
    expr {$some > $none}
} -result 1

test column-2.4 {a sense width outside its range fails naming the device} -body {
    ::blesize::rf_read_sense::check [dict replace $sense keep_p {w 0.40 l 1.0}]
} -returnCodes error -result {rf_read_sense: device keep_p has W 0.40 and L 1.0, outside W 0.42 to 2.0 and L 0.35 to 2.0}

test column-2.5 {a missing sense device fails} -body {
    ::blesize::rf_read_sense::check [dict remove $sense pre_p]
} -returnCodes error -result {rf_read_sense: device pre_p has no size}

test column-2.6 {the slowest read of each value is picked in either order} -body {
    set predicted {a {1 2 3e-10 5e-10} b {1 2 4e-10 2e-10}}
    set flipped {b {1 2 4e-10 2e-10} a {1 2 3e-10 5e-10}}
    list [::blesize::rf_read_sense::slowest_reads $predicted] [::blesize::rf_read_sense::slowest_reads $flipped]
} -result {{0 b 4e-10 1 a 5e-10} {0 b 4e-10 1 a 5e-10}}

# LATCH
test column-3.1 {the latch's stages meet the input and the pin load at one stage effort} -body {
    lassign [::blesize::rf_read_latch::size $entry 3e-15 $settings] latch notes
    dict with notes {}
    set load [expr {[dict get $settings pin_load_ff] * 1e-15}]
    list [expr {abs($out * $effort / $load - 1) < 1e-6}] [expr {abs($clocked * $effort / (2 * $forward) - 1) < 1e-6}] \
        [expr {abs(2 * $branch * $load / $effort ** 3 / $input - 1) < 1e-6}]
} -result {1 1 1}

test column-3.2 {a latch width outside its range fails} -body {
    lassign [::blesize::rf_read_latch::size $entry 3e-15 $settings] latch
    ::blesize::rf_read_latch::check [dict replace $latch out_p {w 10.5 l 0.35}]
} -returnCodes error -result {rf_read_latch: device out_p has W 10.5 and L 0.35, outside W 0.42 to 10.0 and L 0.35 to 0.7}

# BUILD CACHE
test column-4.1 {a cached result is read back under its key and made again under another} -body {
    set folder [file join $scratch cache]
    set ::made 0
    set first [::blesize::build::cached $folder one {incr ::made; list a}]
    set again [::blesize::build::cached $folder one {incr ::made; list b}]
    set other [::blesize::build::cached $folder two {incr ::made; list c}]
    list $first $again $other $::made
} -result {a a c 2}

test column-4.2 {a garbled cache is made again} -body {
    set folder [file join $scratch cache]
    ::blesize::write_file [file join $folder sizing.tcl] "\{ unbalanced\n"
    ::blesize::build::cached $folder two {list d}
} -result d

test column-4.3 {a file is written only when its text changes} -body {
    set path [file join $scratch cache view.txt]
    file delete $path
    list [::blesize::build::update $path x] [::blesize::build::update $path x] [::blesize::build::update $path y]
} -result {1 0 1}

test column-4.4 {a target older than a source, or missing, is stale} -body {
    set folder [file join $scratch cache]
    ::blesize::write_file [file join $folder source.txt] s
    ::blesize::write_file [file join $folder target.txt] t
    file mtime [file join $folder source.txt] [expr {[clock seconds] - 10}]
    set fresh [::blesize::build::stale [file join $folder target.txt] [list [file join $folder source.txt]]]
    file mtime [file join $folder source.txt] [expr {[clock seconds] + 10}]
    set old [::blesize::build::stale [file join $folder target.txt] [list [file join $folder source.txt]]]
    list $fresh $old [::blesize::build::stale [file join $folder none.txt] {}]
} -result {0 1 1}

# COLUMN STUDY
# A log that gives every delay of a two-bit column, bit 0 at 300 ps and bit 1 at 400 ps, the steps at 200 ps.
proc study_log {{skip ""} {twice ""} {garble ""}} {
    set lines {}
    foreach cycle {1 2} {
        set word [dict get $::blesize::column::read_words [lindex $::blesize::column::cycles $cycle]]
        foreach port {0 1} {
            foreach bit {0 1} {
                set names [list out_${port}_${bit}_$cycle]
                if {[::blesize::column::stored $word $bit] == 0} {
                    lappend names step_${port}_${bit}_$cycle
                }
                foreach name $names {
                    if {$name eq $skip} continue
                    set value [expr {[string match step* $name] ? 2e-10 : ($bit ? 4e-10 : 3e-10)}]
                    set text [format %g $value]
                    if {$name eq $garble} {
                        set text 3.1e-1O
                    }
                    lappend lines [format "%-20s=  %s" $name $text]
                    if {$name eq $twice} {
                        lappend lines [format "%-20s=  %g" $name $value]
                    }
                }
            }
        }
    }
    return [join $lines \n]
}

test column-5.1 {the deck drives the read words' wordlines through inverters and loads each output pin} -body {
    set deck [::blesize::column::deck array.spice heads.spice models.lib {name ss_85 process ss temp 85} 1.2 16 8 \
        [dict get $settings driver]]
    list [regexp -all -line {^Xd[np]_rwl[01]_(2|13) } $deck] [regexp -all -line {^Cr[01]_[0-7] r[01]_data_[0-7] 0 50f$} $deck] \
        [regexp -all -line {^meas tran out_} $deck] [regexp -all -line {^meas tran step_} $deck]
} -result {8 16 32 16}

test column-5.2 {words A and B store complementary values in every bit} -body {
    set words $::blesize::column::read_words
    lmap bit {0 1 2 3} {expr {[::blesize::column::stored [dict get $words A] $bit] + [::blesize::column::stored [dict get $words B] $bit]}}
} -result {1 1 1 1}

test column-5.3 {the slowest delay of each kind is picked in either order of the bits} -body {
    set delays [::blesize::column::delays [study_log] 2 3]
    set slowest [::blesize::column::slowest $delays 2]
    set flipped [dict create]
    foreach name [lreverse [dict keys $delays]] {
        dict set flipped $name [dict get $delays $name]
    }
    set other [::blesize::column::slowest $flipped 2]
    list [dict get $slowest 0 read0] [dict get $slowest 1 read1] [dict get $slowest 0 step] \
        [dict get $other 0 read0] [dict get $other 1 read1] [dict get $other 0 step]
} -result {4e-10 4e-10 2e-10 4e-10 4e-10 2e-10}

test column-5.4 {a missing delay fails naming the port, bit and cycle} -body {
    ::blesize::column::delays [study_log out_1_0_2] 2 3
} -returnCodes error -result {no measure out_1_0_2: the output or sense of port 1 bit 0 did not move in cycle 2}

test column-5.5 {a delay given twice fails} -body {
    ::blesize::column::delays [study_log "" out_0_1_1] 2 3
} -returnCodes error -result {the measure out_0_1_1 is given twice}

test column-5.6 {a garbled delay fails} -body {
    ::blesize::column::delays [study_log "" "" out_0_0_1] 2 3
} -returnCodes error -result {the measure out_0_0_1 is '3.1e-1O', not a number}

test column-6.1 {study options replace their defaults, and an unknown or unpaired option fails} -body {
    list [::blesize::options {-corner tt_85 -aim 3.0} {-aim 2.5}] \
        [catch {::blesize::options {-corner tt_85} {-corners ss_85}} message] $message \
        [catch {::blesize::options {-corner tt_85} {-corner}} message] $message
} -result {{-corner tt_85 -aim 2.5} 1 {unknown option '-corners'; options are -corner} 1 {options come in pairs: -corner}}

test column-6.2 {a strip netlist whose ports are out of the order the study wires fails, and one in order passes} -body {
    set ports [lmap port [::blesize::rf_read_heads::ports 8] {lindex $port 0}]
    set swapped [list {*}[lrange $ports 1 1] [lindex $ports 0] {*}[lrange $ports 2 end]]
    list [::blesize::check_subckt_ports ".subckt rf_read_heads [join $ports]\n.ends" rf_read_heads $ports strip] \
        [catch {::blesize::check_subckt_ports ".subckt rf_read_heads [join $swapped]\n.ends" rf_read_heads $ports strip} message] $message \
        [catch {::blesize::check_subckt_ports "* nothing" rf_read_heads $ports strip} message] $message
} -result {{} 1 {the netlist's rf_read_heads ports are not in the order of strip} 1 {the netlist holds no .subckt rf_read_heads}}

cleanupTests
