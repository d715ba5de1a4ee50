package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require blesize

set root [file dirname [file dirname [file normalize [info script]]]]

test toml-1.1 {the limits file gives its ten corners with their supply} -body {
    set document [::blesize::toml::read [file join $root signoff rf16x8.limits.toml]]
    set corners [dict get $document corner]
    list [llength $corners] [dict get [lindex $corners 0] name] [dict get [lindex $corners 0] vdd] \
        [dict get [lindex $corners end] temp]
} -result {10 tt_m40 1.2 85}

test toml-1.2 {tables, inline tables, arrays and a hash inside a string} -body {
    set document [::blesize::toml::parse {
title = "a # b"   # comment
[limits]
size = 3
[[spec]]
at = {vdd = 0.9, corners = ["tt", "ss"]}
flag = true
}]
    list [dict get $document title] [dict get $document limits size] \
        [dict get [lindex [dict get $document spec] 0] at corners] [dict get [lindex [dict get $document spec] 0] flag]
} -result {{a # b} 3 {tt ss} 1}

test toml-2.1 {a line that is not TOML fails with its line} -body {
    ::blesize::toml::parse "a = 1\nthis is not toml\n" limits
} -returnCodes error -result {limits:2: cannot read the line 'this is not toml'}

test toml-2.2 {an array left open fails} -body {
    ::blesize::toml::parse "corners = \[\"tt\", \"ss\"\n" limits
} -returnCodes error -match glob -result {limits:1: corners: *}

test toml-2.3 {a key given twice in one table fails} -body {
    ::blesize::toml::parse "\[\[corner\]\]\nname = \"a\"\nname = \"b\"\n" limits
} -returnCodes error -result {limits:3: key name is given twice}

test toml-2.4 {text after a value fails} -body {
    ::blesize::toml::parse "vdd = 1.2 V\n" limits
} -returnCodes error -result {limits:1: vdd: unexpected text 'V' after the value}

test toml-2.5 {a missing file fails} -body {
    ::blesize::toml::read [file join $root tests cases none.toml]
} -returnCodes error -match glob -result {*none.toml: cannot read the file}

cleanupTests
