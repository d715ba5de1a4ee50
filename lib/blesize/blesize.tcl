package require Tcl 8.6

namespace eval ::blesize {
    variable library [file dirname [file normalize [info script]]]
    variable root [file dirname [file dirname $library]]
}

foreach ::blesize::part [lsort [glob -directory $::blesize::library *.tcl cells/*.tcl]] {
    if {[file tail $::blesize::part] ni {blesize.tcl pkgIndex.tcl}} {
        source $::blesize::part
    }
}
unset ::blesize::part

package provide blesize 0.1
