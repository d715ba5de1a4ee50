package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches standin.tcl]
set scratch [file join $root build tests standin]
file delete -force $scratch
file mkdir $scratch

proc log_text {{points 8602}} {
    return [join [list \
        "Total elapsed time (seconds) = 10.31" \
        "Total analysis time (seconds) = 1094" \
        "Transient analysis time = 1081" \
        "Total iterations = 28746" \
        "Transient timepoints = $points" \
        "Rejected timepoints = 12" \
        "Circuit Equations = 6021" \
        "Total elapsed time (seconds) = 1104.6"] \n]
}

proc waveform {name rows} {
    set path [file join $::scratch $name.txt]
    set channel [open $path w]
    puts $channel "time v(wwla_0) v(xcell_0_0.q)"
    foreach row $rows {
        puts $channel $row
    }
    close $channel
    return $path
}

# LOG FIGURES
test standin-1.1 {the figures of a log are read, the last report of each} -body {
    set found [::blesize::standin::statistics standin [log_text]]
    list [dict get $found loaded] [dict get $found finished] [dict get $found points]
} -result {10.31 1104.6 8602}

test standin-1.2 {a log without a rusage report fails} -body {
    ::blesize::standin::statistics standin "Transient timepoints = 59\n"
} -returnCodes error -result {standin: no rusage report in the log}

test standin-1.3 {a log without its time points fails} -body {
    ::blesize::standin::statistics standin [string map {"Transient timepoints = 8602\n" ""} [log_text]]
} -returnCodes error -result {standin: no 'Transient timepoints' in the log}

test standin-1.4 {a log with an error line fails} -body {
    ::blesize::standin::statistics standin "Error: no such vector v(x)\n[log_text]"
} -returnCodes error -result {standin: Error: no such vector v(x)}

# ACTIVITY
test standin-2.1 {edges across a third and two thirds of VDD are counted, and crossings interpolated} -body {
    set path [waveform good {"0 0 1.2" "1e-9 1.2 1.2" "2e-9 1.2 0" "3e-9 0 0"}]
    set found [::blesize::standin::activity $path 1.2]
    list [dict get $found classes wwla edges] [dict get $found classes {cell q} edges] [dict get $found crossings wwla_0]
} -result {2 1 {5e-10 2.5e-9}}

test standin-2.2 {an empty waveform file fails} -body {
    ::blesize::standin::activity [waveform empty {}] 1.2
} -returnCodes error -match glob -result {no time points in *empty.txt}

test standin-2.3 {a garbled line fails} -body {
    ::blesize::standin::activity [waveform garbled {"0 0 1.2" "1e-9 nan 1.2"}] 1.2
} -returnCodes error -match glob -result {garbled line in *garbled.txt: 1e-9 nan 1.2}

test standin-2.4 {a file without a header of vectors fails} -body {
    set path [file join $scratch bare.txt]
    close [open $path w]
    ::blesize::standin::activity $path 1.2
} -returnCodes error -match glob -result {no vectors in *bare.txt}

# SHIFT
test standin-3.1 {the largest crossing shift is found in either order of the nodes} -body {
    set reference [dict create a {1e-9} b {2e-9}]
    set first [dict create a {1.005e-9} b {2.009e-9}]
    set second [dict create b {2.009e-9} a {1.005e-9}]
    lmap pair [list [::blesize::standin::shift $reference $first] [::blesize::standin::shift [dict create b {2e-9} a {1e-9}] $second]] {
        list [format %.3f [lindex $pair 0]] [lindex $pair 1]
    }
} -result {{9.000 0} {9.000 0}}

test standin-3.2 {a node that crosses a different number of times counts as unequal} -body {
    ::blesize::standin::shift [dict create a {1e-9 2e-9} b {3e-9}] [dict create a {1e-9} b {3e-9}]
} -result {0.0 1}

file delete -force $scratch
cleanupTests
