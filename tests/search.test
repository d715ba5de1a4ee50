package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require blesize

set root [file dirname [file dirname [file normalize [info script]]]]
set scratch [file join $root build tests search]
file mkdir $scratch

proc two_corners {} {
    set spec [::blesize::spec::read [file join $::root spec rf16x8.spec] $::root]
    dict set spec corners [lmap corner [dict get $spec corners] {
        if {[dict get $corner name] ni {tt_85 ss_m40}} continue
        set corner
    }]
    return $spec
}

# A test that counts its calls and holds from a threshold up.
proc counted {threshold value} {
    incr ::calls
    return [expr {$value >= $threshold}]
}

# The bisection that last_holding and grid_cell stand for: the last grid index where value stays above zero.
proc bisected {a b levels value} {
    set low $a
    set high $b
    set index 0
    for {set level [expr {$levels - 1}]} {$level >= 0} {incr level -1} {
        set middle [expr {($low + $high) / 2}]
        if {[{*}$value $middle] > 0} {
            set low $middle
            incr index [expr {1 << $level}]
        } else {
            set high $middle
        }
    }
    return [list $index $low $high]
}

proc line {zero x} {
    return [expr {$zero - $x}]
}

proc bent {zero x} {
    return [expr {exp(-8.0 * $x) - exp(-8.0 * $zero)}]
}

proc on_grid {a b levels function index} {
    return [{*}$function [lindex [::blesize::search::grid_cell $a $b $levels $index] 0]]
}

# KNOWN VALUES
test search-1.1 {values at or past the known ends are answered without the test, and one between narrows them} -body {
    set ::calls 0
    set known {0.40 0.50}
    set answers [list [::blesize::search::known known {counted 0.45} 0.40] [::blesize::search::known known {counted 0.45} 0.50] \
        [::blesize::search::known known {counted 0.45} 0.39] [::blesize::search::known known {counted 0.45} 0.51]]
    lappend answers $::calls [::blesize::search::known known {counted 0.45} 0.46] $known \
        [::blesize::search::known known {counted 0.45} 0.44] $known $::calls
} -result {0 1 0 1 0 1 {0.40 0.46} 0 {0.44 0.46} 2}

test search-1.2 {a value just past the threshold holds and one just short of it fails} -body {
    set known {-Inf Inf}
    list [::blesize::search::known known {counted 0.45} 0.4500001] [::blesize::search::known known {counted 0.45} 0.4499999] $known
} -result {1 0 {0.4499999 0.4500001}}

test search-1.3 {a garbled value fails} -body {
    set known {-Inf Inf}
    ::blesize::search::known known {counted 0.45} high
} -returnCodes error -result {the value 'high' to test is not a number}

# GRID CELLS
test search-2.1 {the ends of every cell are the numbers a bisection of the same interval tests} -body {
    set found {}
    foreach zero {0.123456 0.9 0.0001} {
        lassign [bisected 1.2 0.0 12 [list apply {{zero v} {expr {$v - $zero}}} $zero]] index low high
        lappend found [expr {[::blesize::search::grid_cell 1.2 0.0 12 $index] eq [list $low $high]}]
    }
    set found
} -result {1 1 1}

test search-2.2 {the first and last cells start and end on the interval's ends} -body {
    list [lindex [::blesize::search::grid_cell 0.0 1.2 12 0] 0] [lindex [::blesize::search::grid_cell 0.0 1.2 12 4095] 1]
} -result {0.0 1.2}

test search-2.3 {an index just past the last cell fails} -body {
    ::blesize::search::grid_cell 0.0 1.2 12 4096
} -returnCodes error -result {grid index '4096' lies outside the 12-step bisection}

test search-2.4 {a garbled index fails} -body {
    ::blesize::search::grid_cell 0.0 1.2 12 1.5
} -returnCodes error -result {grid index '1.5' lies outside the 12-step bisection}

# LAST HOLDING INDEX
test search-3.1 {the last holding index of a straight and of a bent function is the bisection's, in fewer steps} -body {
    set found {}
    foreach function {{line 0.7321} {bent 0.2001} {bent 0.95}} {
        lassign [bisected 0.0 1.0 12 $function] index
        set ::calls 0
        set value [list apply {{a b levels function index} {incr ::calls; on_grid $a $b $levels $function $index}} 0.0 1.0 12 $function]
        set last [::blesize::search::last_holding 0 [{*}$function 0.0] 4096 [{*}$function 1.0] $value]
        lappend found [expr {$last == $index}] [expr {$::calls < 12}]
    }
    set found
} -result {1 1 1 1 1 1}

test search-3.2 {a value of exactly zero fails and the least positive one holds} -body {
    set steps {apply {{zero index} {expr {$index <= $zero ? ($index == $zero ? 1e-300 : 1.0) : ($index == $zero + 1 ? 0.0 : -1.0)}}}}
    list [::blesize::search::last_holding 0 1.0 100 -1.0 [list {*}$steps 37]] \
        [::blesize::search::last_holding 0 1.0 100 -1.0 [list {*}$steps 99]] \
        [::blesize::search::last_holding 0 1.0 100 -1.0 [list {*}$steps 0]]
} -result {37 99 0}

test search-3.3 {ends that do not bracket a change of sign fail, in either order} -body {
    list [catch {::blesize::search::last_holding 0 -1.0 100 -2.0 {line 0.5}} one] $one \
        [catch {::blesize::search::last_holding 100 1.0 0 -1.0 {line 0.5}} two] $two
} -result {1 {no bracket: index 0 gives -1.0 and index 100 gives -2.0} 1 {no bracket: index 100 gives 1.0 and index 0 gives -1.0}}

test search-3.4 {a garbled value at an end fails} -body {
    ::blesize::search::last_holding 0 high 100 -1.0 {line 0.5}
} -returnCodes error -result {no bracket: index 0 gives high and index 100 gives -1.0}

# WORKERS
set spec [two_corners]
set table [::blesize::devices::table $spec $scratch]
set sizes [::blesize::rf_bitcell::minimum_sizes]
dict set sizes fb_n l 1.60
dict set sizes wa_p w 1.40
set jobs {}
foreach corner {tt_85 ss_m40 tt_85} port {A B A} data {1 0 0} shifts {{} {fb_n 0.02} {wa_p -0.03}} {
    lappend jobs [list $corner ::blesize::rf_bitcell::margin $sizes $port $data $shifts]
}
lappend jobs [list ss_m40 ::blesize::rf_bitcell::timed_write $sizes A 1 [::blesize::rf_bitcell::defaults] {} {}]

test search-4.1 {two workers give the results of this process, in the order of the jobs} -body {
    set here [::blesize::pool::map $table $jobs]
    ::blesize::pool::prepare $spec $scratch 2
    try {
        set there [::blesize::pool::map $table $jobs]
    } finally {
        ::blesize::pool::stop 1
    }
    list [expr {$here eq $there}] [llength $there] [expr {[lindex $there 3 0] > 1e-10}]
} -result {1 4 1}

test search-4.2 {a job that fails in a worker fails the map with its message} -body {
    ::blesize::pool::prepare $spec $scratch 2
    try {
        ::blesize::pool::map $table [list [lindex $jobs 0] [list tt_85 ::blesize::rf_bitcell::margin [dict remove $sizes fb_n] A 1 {}]]
    } finally {
        ::blesize::pool::stop 1
    }
} -returnCodes error -match glob -result {a sizing worker failed: *}

test search-4.3 {a worker that stops without an answer fails the map} -body {
    ::blesize::pool::prepare $spec $scratch 2
    try {
        ::blesize::pool::map $table [list [lindex $jobs 0] [list tt_85 [list apply {{entry} {exit 3}}]]]
    } finally {
        ::blesize::pool::stop 1
    }
} -returnCodes error -result {a sizing worker stopped without an answer}

test search-4.4 {a corner missing from the workers' table fails} -body {
    ::blesize::pool::prepare $spec $scratch 2
    try {
        ::blesize::pool::map $table [list [lindex $jobs 0] [list nokit_85 ::blesize::rf_bitcell::margin $sizes A 1 {}]]
    } finally {
        ::blesize::pool::stop 1
    }
} -returnCodes error -match glob -result {a sizing worker failed: key "nokit_85" not known in dictionary}

test search-4.4.1 {workers that cannot load the device table fail the map, and none is left running} -body {
    ::blesize::pool::prepare {garbled spec} $scratch 2
    try {
        list [catch {::blesize::pool::map $table [lrange $jobs 0 1]} message] [string match {a sizing worker failed: *} $message] \
            [llength $::blesize::pool::workers]
    } finally {
        ::blesize::pool::stop 1
    }
} -result {1 1 0}

test search-4.4.2 {a garbled or zero count of workers fails} -body {
    list [catch {::blesize::pool::prepare $spec $scratch many} one] $one [catch {::blesize::pool::prepare $spec $scratch 0} two] $two
} -result {1 {the count of sizing workers 'many' is not a positive whole number} 1 {the count of sizing workers '0' is not a positive whole number}}

test search-4.5 {a single worker runs the jobs in this process} -body {
    ::blesize::pool::prepare $spec $scratch 1
    list [::blesize::pool::active] [::blesize::pool::size] [expr {[::blesize::pool::map $table [lrange $jobs 0 1]] eq [lrange $here 0 1]}]
} -result {0 1 1}

cleanupTests
