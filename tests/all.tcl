package require tcltest 2.5
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]

tcltest::configure -testdir [file dirname [file normalize [info script]]] -singleproc 1 -file *.test
tcltest::configure {*}$argv

# COUNT OVER ALL FILES
# In one process the counts add up over the files, so the last call, after the whole run, holds the totals.
namespace eval ::count {
    variable passed 0
    variable failed 0
}
proc tcltest::cleanupTestsHook {} {
    if {[uplevel 1 {set calledFromAllFile}]} {
        set ::count::passed $tcltest::numTests(Passed)
        set ::count::failed $tcltest::numTests(Failed)
    }
}
tcltest::runAllTests
puts "$::count::passed passed, $::count::failed failed"
exit [expr {$::count::failed > 0}]
