namespace eval ::blesize::build {}

proc ::blesize::build::magic_command {script} {
    set rc [file join [::blesize::spec::kit_root] sky130A libs.tech magic sky130A.magicrc]
    if {[auto_execok magic] eq ""} {
        error "magic is not on the PATH"
    }
    return [list magic -dnull -noconsole -rcfile $rc $script]
}

# Sizes are searched once for each device table, setting and sizing source, since the search takes a minute.
proc ::blesize::build::sized {spec table folder cell} {
    set sources {}
    foreach part [list devices.tcl cells/$cell.tcl cells/${cell}_layout.tcl] {
        append sources [::blesize::read_file [file join $::blesize::library $part]]
    }
    package require sha256
    set key [::sha2::sha256 -hex [list $table [::blesize::${cell}::defaults] $sources]]
    set cache [file join $folder sizing.tcl]
    if {[file readable $cache]} {
        set stored [::blesize::read_file $cache]
        if {![catch {llength $stored} count] && $count == 2 && [lindex $stored 0] eq $key} {
            return [lindex $stored 1]
        }
    }
    lassign [::blesize::${cell}::size $spec $table] sizes notes settings
    set report [::blesize::${cell}::report $spec $table $sizes $notes $settings]
    set guard [dict get $settings guard_sigma]
    set worst [::blesize::${cell}::worst_margin $spec $table $sizes $guard]
    set weak [::blesize::${cell}::worst_margin $spec $table [::blesize::${cell}::with_weak_passgates $sizes] 0]
    set slowest [lindex [dict get $notes rounds] end 1]
    set result [list $sizes $report $settings $worst $weak $slowest]
    ::blesize::write_file $cache [list $key $result]\n
    return $result
}

# Runs a cell's layout script in its folder, where the script writes the .mag and the GDS.
proc ::blesize::build::run_magic {folder cell} {
    file delete -force [file join $folder $cell.gds] [file join $folder $cell.mag]
    set here [pwd]
    cd $folder
    set failed [catch {exec {*}[magic_command ${cell}_layout.tcl] < /dev/null >& magic.log} message]
    cd $here
    if {$failed || ![file exists [file join $folder $cell.gds]]} {
        error "Magic did not write [file join $folder $cell.gds]; see [file join $folder magic.log]"
    }
    set log [::blesize::read_file [file join $folder magic.log]]
    if {[regexp -line {^.*(Error|error:|couldn't|invalid command).*$} $log trouble]} {
        error "Magic reported '$trouble'; see [file join $folder magic.log]"
    }
}

proc ::blesize::build::run {spec_path build} {
    set spec [::blesize::spec::read $spec_path]

    # DEVICE TABLE
    set table [::blesize::devices::table $spec $build]
    ::blesize::write_file [file join $build devices table.md] [::blesize::devices::summary $table]\n
    puts "device table: [dict size $table] corners in [file join $build devices]"

    # BITCELL
    set cell rf_bitcell
    set folder [file join $build cells $cell]
    file mkdir $folder
    lassign [sized $spec $table [file join $build sizing $cell] $cell] sizes report settings worst weak slowest
    set note "from [dict get $spec file]"
    ::blesize::write_file [file join $folder sizes.md] $report

    # SCHEMATIC, SYMBOL AND NETLIST
    set ports [lmap port $::blesize::rf_bitcell::ports {list $port [dict get $::blesize::rf_bitcell::directions $port]}]
    set devices [::blesize::rf_bitcell::devices $sizes]
    ::blesize::write_file [file join $folder $cell.sch] [::blesize::xschem::schematic $cell $ports $devices $note]
    ::blesize::write_file [file join $folder $cell.sym] [::blesize::xschem::symbol $cell $ports $note]
    ::blesize::xschem::netlist [file join $folder $cell.sch] $folder

    # LAYOUT
    ::blesize::write_file [file join $folder ${cell}_layout.tcl] [::blesize::rf_bitcell::layout $sizes .]
    run_magic $folder $cell

    # ARRAY
    set words [dict get $spec words]
    set bits [dict get $spec bits]
    set array [file join $build cells rf_array]
    file mkdir $array
    set ports [::blesize::rf_array::ports $words $bits]
    ::blesize::write_file [file join $array rf_array.sch] [::blesize::rf_array::schematic $words $bits $note]
    ::blesize::write_file [file join $array rf_array.sym] [::blesize::xschem::symbol rf_array $ports $note]
    ::blesize::xschem::netlist [file join $array rf_array.sch] $array [list $folder]
    ::blesize::write_file [file join $array rf_array_layout.tcl] [::blesize::rf_array::layout $sizes $words $bits .]
    run_magic $array rf_array

    # SUMMARY
    lassign $worst guarded corner port data nominal sigma
    lassign $weak weak weak_corner weak_port weak_data
    puts "$cell: [llength $devices] transistors"
    set sigmas [format %g [dict get $settings guard_sigma]]
    set at_guard [expr {$guarded < 0 ? "no write up to the rail" : [format "%.0f mV" [expr {$guarded * 1000}]]}]
    puts [format "%s: predicted write margin %.0f mV, write of %s on port %s at %s (%s at the %s sigma guard point)" \
        $cell [expr {$nominal * 1000}] $data $port $corner $at_guard $sigmas]
    foreach data {1 0} {
        lassign [dict get $slowest $data] guarded corner nominal
        puts [format "%s: predicted write time of a %s %.0f ps at %s (%.0f ps at the %s sigma guard point)" \
            $cell $data [expr {$nominal * 1e12}] $corner [expr {$guarded * 1e12}] $sigmas]
    }
    if {$weak < 0} {
        puts "$cell: predicted write margin with the passgate test sizes below zero: no bitline voltage up to the rail\
              writes a $weak_data through port $weak_port at $weak_corner"
    } else {
        puts [format "%s: predicted write margin with the passgate test sizes %.0f mV, write of %s on port %s at %s" \
            $cell [expr {$weak * 1000}] $weak_data $weak_port $weak_corner]
    }
    puts "rf_array: $words words of $bits bits, [expr {$words * $bits * [llength $devices]}] transistors"
    puts "rf16x8: [expr {$words * $bits * [llength $devices]}] transistors in the array so far; the periphery is not built yet"
}

proc ::blesize::measure_bitcell {folder} {
    if {$folder eq ""} {
        if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
            error "no run folder given and SIGNOFF_DIR is not set"
        }
        set folder $::env(SIGNOFF_DIR)
    }
    set result [::blesize::measure::bitcell $folder]
    puts [format "hold_snm_mv = %.1f" [dict get $result hold_snm_mv]]
    puts [format "write_margin_mv = %.1f" [dict get $result write_margin_mv]]
    if {[dict exists $result write_time_error]} {
        puts stderr "blesize: no write time: [dict get $result write_time_error]"
    } else {
        puts [format "write_time_ns = %.4f" [dict get $result write_time_ns]]
    }
}

proc ::blesize::main {arguments} {
    set usage "usage: blesize build|table|check ?--spec FILE? ?--build DIR?, or blesize measure bitcell ?RUN_FOLDER?"
    set command [lindex $arguments 0]
    if {$command eq "measure"} {
        if {[lindex $arguments 1] ne "bitcell" || [llength $arguments] > 3} {
            puts stderr $usage
            return 2
        }
        if {[catch {::blesize::measure_bitcell [lindex $arguments 2]} message]} {
            puts stderr "blesize: $message"
            return 1
        }
        return 0
    }
    set options [dict create --spec spec/rf16x8.spec --build build]
    foreach {key value} [lrange $arguments 1 end] {
        if {![dict exists $options $key] || $value eq ""} {
            puts stderr $usage
            return 2
        }
        dict set options $key $value
    }
    set spec_path [dict get $options --spec]
    set build [dict get $options --build]
    if {[catch {
        switch -- $command {
            build {
                ::blesize::build::run $spec_path $build
            }
            table {
                set spec [::blesize::spec::read $spec_path]
                puts [::blesize::devices::summary [::blesize::devices::table $spec $build]]
            }
            check {
                set spec [::blesize::spec::read $spec_path]
                puts "[dict get $spec file]: [llength [dict get $spec corners]] corners agree with [dict get $spec limits_file]"
            }
            default {
                error $usage
            }
        }
    } message]} {
        puts stderr "blesize: $message"
        return 1
    }
    return 0
}
