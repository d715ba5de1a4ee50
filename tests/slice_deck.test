package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require blesize

set root [file dirname [file dirname [file normalize [info script]]]]

proc ones {value} {
    set count 0
    for {} {$value} {set value [expr {$value >> 1}]} {
        incr count [expr {$value & 1}]
    }
    return $count
}

# SCHEDULE
test slice-deck-1.1 {words with an even number of ones store 0x55 and the others 0xAA} -body {
    lmap word {0 1 3 7 15} {
        set value 0
        for {set bit 0} {$bit < 8} {incr bit} {
            set value [expr {$value | ([::blesize::slice::stored $word $bit] << $bit)}]
        }
        format %02X $value
    }
} -result {55 AA 55 AA 55}

test slice-deck-1.2 {each read changes an odd number of address bits, so every output changes} -body {
    set cycles [::blesize::slice::schedule]
    set even {}
    foreach before [lrange $cycles 0 end-1] after [lrange $cycles 1 end] {
        foreach port {0 1} {
            set changed [expr {[dict get $before words $port] ^ [dict get $after words $port]}]
            if {[ones $changed] % 2 == 0} {
                lappend even [dict get $after rise] $port
            }
        }
    }
    set even
} -result {}

test slice-deck-1.3 {in each phase every address bit of both ports rises and falls} -body {
    set missing {}
    set cycles [::blesize::slice::schedule]
    foreach phase {A B} {
        foreach port {0 1} {
            for {set bit 0} {$bit < 4} {incr bit} {
                set seen {}
                foreach before [lrange $cycles 0 end-1] after [lrange $cycles 1 end] {
                    if {[dict get $after phase] ne $phase} continue
                    set old [expr {([dict get $before words $port] >> $bit) & 1}]
                    set new [expr {([dict get $after words $port] >> $bit) & 1}]
                    if {$old != $new} {
                        lappend seen [expr {$new ? "rise" : "fall"}]
                    }
                }
                foreach edge {rise fall} {
                    if {$edge ni $seen} {
                        lappend missing "$phase port $port bit $bit $edge"
                    }
                }
            }
        }
    }
    set missing
} -result {}

test slice-deck-1.4 {phase B follows the idle and changes its addresses as RCLK falls before each read} -body {
    set cycles [::blesize::slice::schedule]
    set first [lsearch -index 1 $cycles B]
    set before [lindex $cycles [expr {$first - 1}]]
    set after [lindex $cycles $first]
    list [expr {[dict get $after rise] - [dict get $before fall]}] [expr {[dict get $after change] == [dict get $before fall]}]
} -result {100000.0 1}

# SOURCES
test slice-deck-2.1 {a source's edges take 0.2 ns from 10 to 90%, 0.25 ns from rail to rail, about the change} -body {
    ::blesize::column::pwl 0 {{vdd}} 0 {1.0 5.0} 0.2
} -result {PWL(0 0 0.8750n 0 1.1250n {vdd} 4.8750n {vdd} 5.1250n 0)}

test slice-deck-2.2 {an address bit changes only where the next word differs in it} -body {
    set cycles [list {rise 1.0 change 1.0 words {0 0 1 0}} {rise 8.0 change 8.0 words {0 1 1 0}} \
        {rise 15.0 change 12.0 words {0 3 1 0}} {rise 22.0 change 22.0 words {0 2 1 0}}]
    list [::blesize::slice::address_changes $cycles 0 0] [::blesize::slice::address_changes $cycles 0 1]
} -result {{0 {8.0 22.0}} {0 12.0}}

# DECK
test slice-deck-3.1 {the deck writes the columns that the measurement reads, in order} -body {
    set deck [::blesize::slice::deck 16 8]
    regexp -line {^wrdata slice.txt (.*)$} $deck -> names
    expr {[list time {*}$names] eq [::blesize::slice::columns 16 8]}
} -result 1

test slice-deck-3.2 {the committed deck is the generator's} -body {
    expr {[::blesize::read_file [file join $root benches read_slice.spice]] eq [::blesize::slice::deck 16 8]}
} -result 1

cleanupTests
