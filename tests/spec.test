package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require blesize

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set scratch [file join $root build tests spec]
file delete -force $scratch
file mkdir $scratch

proc case_error {name} {
    set path [file join $::cases $name]
    catch {::blesize::spec::read $path $::root} message
    return [string map [list $path SPEC] $message]
}

# GOOD SPEC
test spec-1.1 {the spec of rf16x8 reads with its ten corners} -body {
    set spec [::blesize::spec::read [file join $root spec rf16x8.spec] $root]
    list [dict get $spec words] [dict get $spec bits] [dict get $spec vdd] [llength [::blesize::spec::corner_names $spec]] \
        [file tail [dict get $spec models_file]]
} -result {16 8 1.2 10 sky130.lib.spice}

# KEYS
test spec-2.1 {a missing key names the file, the last line and the key} -body {
    case_error spec_missing_key.spec
} -result {SPEC:24: mc_samples: missing}

test spec-2.2 {a value out of range names its line and key} -body {
    case_error spec_words_range.spec
} -result {SPEC:7: words: 512 is out of the range 4 to 256}

test spec-2.3 {a value that is no number fails} -body {
    case_error spec_vdd_text.spec
} -result {SPEC:11: vdd: 'high' is not a number}

test spec-2.4 {a key given twice fails} -body {
    case_error spec_key_twice.spec
} -result {SPEC:9: bits: given twice, first on line 8}

test spec-2.5 {an unknown key fails} -body {
    case_error spec_unknown_key.spec
} -result {SPEC:9: columns: unknown key}

test spec-2.6 {a kit that is not on the machine fails} -body {
    case_error spec_nokit.spec
} -match glob -result {SPEC:3: kit: nokit is not installed under *}

test spec-2.7 {a missing spec file fails} -body {
    catch {::blesize::spec::read [file join $scratch none.spec] $root} message
    string match "*none.spec:0: cannot read the spec file" $message
} -result 1

# CORNERS AGAINST THE LIMITS
test spec-3.1 {a corner of the limits left out fails} -body {
    case_error spec_corner_missing.spec
} -result {SPEC:23: corner: fs_85 of the limits is missing}

test spec-3.2 {an extra corner fails} -body {
    case_error spec_corner_extra.spec
} -match glob -result {SPEC:25: corner: tt_25 is not a corner of *rf16x8.limits.toml}

test spec-3.3 {a corner with a changed process fails} -body {
    case_error spec_corner_process.spec
} -result {SPEC:22: corner: sf_85 has process fs here and sf in the limits}

test spec-3.4 {a corner with a changed temperature fails} -body {
    case_error spec_corner_temperature.spec
} -result {SPEC:18: corner: ss_85 is at 125 C here and 85 C in the limits}

test spec-3.5 {a spec at 0.9 V fails against corners at 1.2 V} -body {
    case_error spec_low_vdd.spec
} -result {SPEC:11: vdd: 0.9 V differs from the 1.2 V of corner tt_m40 in the limits}

test spec-3.6 {a garbled corner line fails} -body {
    case_error spec_corner_garbled.spec
} -result {SPEC:16: corner: write it as 'corner NAME PROCESS TEMPERATURE'}

test spec-3.7 {a limits file that cannot be read fails on the limits line} -body {
    set path [file join $scratch other.spec]
    set text [::blesize::read_file [file join $root spec rf16x8.spec]]
    ::blesize::write_file $path [string map {signoff/rf16x8.limits.toml tests/cases/none.toml} $text]
    catch {::blesize::spec::read $path $root} message
    string match "*other.spec:5: limits: *none.toml: cannot read the file" $message
} -result 1

# NOTHING WRITTEN
test spec-4.1 {a bad spec stops blesize before anything is written to the build folder} -body {
    set build [file join $scratch build]
    file delete -force $build
    set status [catch {exec [info nameofexecutable] [file join $root bin blesize] build \
        --spec [file join $cases spec_corner_missing.spec] --build $build} output]
    list $status [string match "*spec_corner_missing.spec:23: corner: fs_85 of the limits is missing*" $output] \
        [file exists $build]
} -result {1 1 0}

test spec-4.2 {a bad spec leaves an existing build folder as it was} -body {
    set build [file join $scratch kept]
    file mkdir $build
    ::blesize::write_file [file join $build marker] unchanged
    set status [catch {exec [info nameofexecutable] [file join $root bin blesize] build \
        --spec [file join $cases spec_nokit.spec] --build $build} output]
    list $status [glob -tails -directory $build *] [::blesize::read_file [file join $build marker]]
} -result {1 marker unchanged}

file delete -force $scratch
cleanupTests
