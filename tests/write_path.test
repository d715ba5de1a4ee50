package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require blesize

namespace eval ::write_path_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable scratch [file join $root build tests write_path]
    file mkdir $scratch

    proc corners {names} {
        variable root
        set spec [::blesize::spec::read [file join $root spec rf16x8.spec] $root]
        dict set spec corners [lmap corner [dict get $spec corners] {
            if {[dict get $corner name] ni $names} continue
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

    proc near {value expected {within 1e-3}} {
        return [expr {abs($value / $expected - 1) <= $within}]
    }

    variable spec [corners {ss_85 ff_85 fs_85}]
    variable table [::blesize::devices::table $spec $scratch]
    variable entry [dict get $table ss_85]
    variable bitcell [::blesize::rf_bitcell::minimum_sizes]
    dict set bitcell wa_p w 1.50
    dict set bitcell wb_p w 1.50
    variable settings [::blesize::write_path::settings $spec]
}

# WORDLINE
test write-1.1 {the fork's legs take equal delays, N (f + 1), however the legs are split} -body {
    set loads {12e-15 32e-15}
    set result {}
    foreach legs {{true 2 complement 1} {true 2 complement 3} {true 4 complement 3}} {
        set inputs [::blesize::write_path::fork_inputs $loads $legs 2.5]
        set delays {}
        foreach leg {true complement} load $loads {
            set count [dict get $legs $leg]
            lappend delays [expr {$count * (pow($load / [dict get $inputs $leg], 1.0 / $count) + 1)}]
        }
        lappend result [expr {abs([lindex $delays 0] - [lindex $delays 1]) < 1e-9}]
    }
    set result
} -result {1 1 1}

test write-1.2 {each port's foot is the fixed input and the stack tapers towards the rail} -body {
    namespace eval ::write_path_test {
        lassign [::blesize::write_path::size_wordline $table $bitcell $settings] gates sizes notes
        set cn [::blesize::transient::gate_cap $entry nfet 1.0 0.15]
        set foot [expr {[dict get $settings enable_input_ff] * 1e-15}]
        list [near [dict get $notes a caps foot] $foot 1e-6] [near [dict get $notes b caps foot] $foot 1e-6] \
            [expr {[dict get $sizes da_n1 w] < [dict get $sizes da_n2 w] && [dict get $sizes da_n2 w] < [dict get $sizes da_n3 w]}] \
            [near [expr {[dict get $sizes da_n3 w] * $cn}] $foot 0.01] [near [expr {[dict get $sizes db_n2 w] * $cn}] $foot 0.01]
    }
} -result {1 1 1 1 1}

test write-1.3 {the legs of least delay are taken, and port B follows port A's} -body {
    namespace eval ::write_path_test {
        lassign [::blesize::write_path::size_wordline $table $bitcell $settings] gates sizes notes
        set delays [lmap trial [dict get $notes a tried] {dict get $trial delay}]
        list [expr {[dict get $notes a delay] == [tcl::mathfunc::min {*}$delays]}] [llength $delays] \
            [expr {[dict get $notes a legs] eq [dict get $notes b legs]}] [llength [dict get $notes b tried]]
    }
} -result {1 3 1 1}

test write-1.4 {a foot input so large that the stage effort falls under one is refused} -body {
    namespace eval ::write_path_test {
        ::blesize::write_path::size_wordline $table $bitcell [dict replace $settings enable_input_ff 400.0]
    }
} -returnCodes error -match glob -result {rf_write_wordline: the foot's input of 400.0 fF leaves a stage effort of *, under one}

# STACKS
test write-2.1 {a series stack leaks as its leakiest device, in either order of widths} -body {
    namespace eval ::write_path_test {
        set one [::blesize::write_path::stack_leakage {0.5 2.0} series $entry]
        set two [::blesize::write_path::stack_leakage {2.0 0.5} series $entry]
        set wide [::blesize::write_path::stack_leakage {2.0} series $entry]
        list [expr {$one == $two}] [expr {$one == $wide}]
    }
} -result {1 1}

test write-2.2 {a parallel stack leaks through every input at once} -body {
    namespace eval ::write_path_test {
        set four [::blesize::write_path::stack_leakage {1.0 1.0 1.0 1.0} parallel $entry]
        set one [::blesize::write_path::stack_leakage {1.0} parallel $entry]
        near $four [expr {4 * $one}] 1e-9
    }
} -result 1

test write-2.3 {the decoder's keeper takes its corners from the table in either order} -body {
    namespace eval ::write_path_test {
        lassign [::blesize::write_path::size_wordline $table $bitcell $settings] gates wordline
        lassign [::blesize::write_path::size_decoder $table $bitcell $wordline $settings] one one_notes
        lassign [::blesize::write_path::size_decoder [reversed $table] $bitcell $wordline $settings] two two_notes
        list [dict get $one_notes keeper leakiest] [dict get $one_notes keeper ratio_corner] \
            [dict get $two_notes keeper leakiest] [dict get $two_notes keeper ratio_corner] \
            [expr {[dict get $one nor_keep] eq [dict get $two nor_keep]}]
    }
} -result {ff_85 fs_85 ff_85 fs_85 1}

test write-2.4 {the precharge pfet restores its node within the time given} -body {
    namespace eval ::write_path_test {
        set size [::blesize::write_path::precharge $entry 10e-15 $settings]
        set time [expr {10e-15 * 0.9 * [dict get $entry vdd] / ([dict get $entry pfet ion] * [dict get $size w])}]
        list [expr {$time <= 0.15e-9}] [expr {$time > 0.14e-9}]
    }
} -result {1 1}

# RAIL AND DRIVER
test write-3.1 {the rail's foot is the fixed input and the rails are drawn alike} -body {
    namespace eval ::write_path_test {
        lassign [::blesize::write_path::size_wordline $table $bitcell $settings] gates wordline
        lassign [::blesize::write_path::size_decoder $table $bitcell $wordline $settings] decoder
        lassign [::blesize::write_path::size_rail $table $bitcell $decoder $settings] rail notes
        set alike 1
        foreach suffix {n1 n2 pre keep} {
            set alike [expr {$alike && [dict get $rail dt_$suffix] eq [dict get $rail df_$suffix]}]
        }
        list [near [lindex [dict get $notes caps] 0] 4e-15 1e-6] $alike \
            [expr {[dict get $rail ot_n] eq [dict get $rail of_n] && [dict get $rail ot_p] eq [dict get $rail of_p]}]
    }
} -result {1 1 1}

test write-3.2 {the driver takes two inverters for the bitline, four for a load a hundred times larger} -body {
    namespace eval ::write_path_test {
        set two [::blesize::write_path::size_driver $table $bitcell $settings]
        set heavy [::blesize::read_path::best_chain $entry 8e-15 inv {1 3} 4e-12]
        list [llength [lindex $two 0]] [dict get $heavy count]
    }
} -result {2 3}

# GATE LISTS
test write-4.1 {wordline legs that lose a sense are refused} -body {
    set refused {}
    foreach legs {{true 1 complement 1} {true 2 complement 2} {true 2 complement 0} {true x complement 1}} {
        lappend refused [catch {::blesize::rf_write_wordline::gates $legs}]
    }
    set refused
} -result {1 1 1 1}

test write-4.2 {a write driver of an odd or garbled count is refused} -body {
    lmap count {3 0 x 2} {catch {::blesize::rf_write_driver::gates $count}}
} -result {1 1 1 0}

# BUILD
test write-5.1 {a build through a cell other than all or rf_bitcell is refused before anything is read} -body {
    list [catch {::blesize::build::run nowhere.spec nowhere rf_array} message] $message
} -result {1 {the build runs through all cells or through rf_bitcell, not 'rf_array'}}

cleanupTests
