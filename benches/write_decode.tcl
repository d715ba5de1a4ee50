#!/usr/bin/env tclsh
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require blesize

set options [::blesize::options [dict create -spec spec/rf16x8.spec -out benches/write_decode.spice] $argv]
cd [file dirname [file dirname [file normalize [info script]]]]
set spec [::blesize::spec::read [dict get $options -spec]]
::blesize::write_file [dict get $options -out] [::blesize::decode::deck [dict get $spec words] [dict get $spec bits]]
