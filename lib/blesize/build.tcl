namespace eval ::blesize::build {}

proc ::blesize::build::magic_command {script} {
    set rc [file join [::blesize::spec::kit_root] sky130A libs.tech magic sky130A.magicrc]
    if {[auto_execok magic] eq ""} {
        error "magic is not on the PATH"
    }
    return [list magic -dnull -noconsole -rcfile $rc $script]
}

# SIZING CACHE
# The sources that each cell's sizing reads. An edit to one of them, a new device table or new inputs size the
# cell again; otherwise its sizes are read back.
namespace eval ::blesize::build {
    variable recipes {
        rf_bitcell {devices.tcl transient.tcl search.tcl pool.tcl cells/rf_bitcell.tcl cells/rf_bitcell_layout.tcl
            cells/rf_read_sense_model.tcl cells/rf_read_latch.tcl}
        rf_read_sense {devices.tcl transient.tcl search.tcl pool.tcl cells/rf_bitcell.tcl cells/rf_bitcell_layout.tcl
            cells/rf_read_sense_model.tcl cells/rf_read_latch.tcl cells/rf_read_sense.tcl}
        read_path {devices.tcl transient.tcl search.tcl pool.tcl effort.tcl gates.tcl read_path.tcl cells/rf_bitcell.tcl
            cells/rf_bitcell_layout.tcl cells/rf_read_sense_model.tcl cells/rf_read_latch.tcl cells/rf_read_sense.tcl
            cells/rf_read_wordline.tcl cells/rf_read_predecode.tcl cells/rf_read_control.tcl}
        write_path {devices.tcl transient.tcl effort.tcl gates.tcl read_path.tcl write_path.tcl cells/rf_bitcell.tcl
            cells/rf_bitcell_layout.tcl cells/rf_dual_rail.tcl cells/rf_decoder_nor4.tcl cells/rf_write_wordline.tcl
            cells/rf_write_driver.tcl}
    }
}

proc ::blesize::build::recipe_key {spec cell inputs} {
    variable recipes
    package require sha256
    set sources {}
    foreach part [dict get $recipes $cell] {
        append sources [::blesize::read_file [file join $::blesize::library $part]]
    }
    set shape [dict filter $spec key words bits vdd corners]
    return [::sha2::sha256 -hex [list [::blesize::devices::keys $spec] $shape $inputs $sources]]
}

# The result of script, kept in folder under the key.
proc ::blesize::build::cached {folder key script} {
    set cache [file join $folder sizing.tcl]
    if {[file readable $cache]} {
        set stored [::blesize::read_file $cache]
        if {![catch {llength $stored} count] && $count == 2 && [lindex $stored 0] eq $key} {
            return [lindex $stored 1]
        }
    }
    set result [uplevel 1 $script]
    ::blesize::write_file $cache [list $key $result]\n
    return $result
}

proc ::blesize::build::size_bitcell {spec table folder} {
    set key [recipe_key $spec rf_bitcell [::blesize::rf_bitcell::defaults]]
    return [cached $folder $key {
        lassign [::blesize::rf_bitcell::size $spec $table] sizes notes settings
        set report [::blesize::rf_bitcell::report $spec $table $sizes $notes $settings]
        set guard [dict get $settings guard_sigma]
        set worst [::blesize::rf_bitcell::worst_margin $spec $table $sizes $guard]
        set weak [::blesize::rf_bitcell::worst_margin $spec $table [::blesize::rf_bitcell::with_weak_passgates $sizes] 0]
        set slowest [lindex [dict get $notes rounds] end 1]
        list $sizes $report $settings $worst $weak $slowest
    }]
}

proc ::blesize::build::size_column {spec table bitcell folder} {
    set key [recipe_key $spec rf_read_sense [list $bitcell [::blesize::rf_read_sense::defaults] [::blesize::rf_read_sense::keeper_defaults]]]
    return [cached $folder $key {
        lassign [::blesize::rf_read_sense::size $spec $table $bitcell] sense latch notes settings
        set predicted [::blesize::rf_read_sense::predictions $table $bitcell $sense $latch $settings]
        set sense_report [::blesize::rf_read_sense::report $spec $table $bitcell $sense $latch $notes $settings $predicted]
        set latch_report [::blesize::rf_read_latch::report $spec $latch $notes $settings]
        list $sense $latch $sense_report $latch_report $predicted
    }]
}

proc ::blesize::build::size_read_path {spec table bitcell sense latch folder} {
    set key [recipe_key $spec read_path [list $bitcell $sense $latch [::blesize::read_path::defaults]]]
    return [cached $folder $key {
        set result [::blesize::read_path::size $spec $table $bitcell $sense $latch]
        dict set result reports [dict create \
            rf_read_wordline [::blesize::read_path::wordline_report $spec $result] \
            rf_read_predecode [::blesize::read_path::predecode_report $spec $result] \
            rf_read_control [::blesize::read_path::control_report $spec $result]]
        dict set result predicted [::blesize::read_path::predictions $spec $table $bitcell $sense $latch $result]
        set result
    }]
}

proc ::blesize::build::size_write_path {spec table bitcell folder} {
    set key [recipe_key $spec write_path [list $bitcell [::blesize::write_path::defaults]]]
    return [cached $folder $key {
        set result [::blesize::write_path::size $spec $table $bitcell]
        dict set result reports [dict create \
            rf_write_wordline [::blesize::write_path::wordline_report $spec $result] \
            rf_decoder_nor4 [::blesize::write_path::decoder_report $spec $result] \
            rf_dual_rail [::blesize::write_path::rail_report $spec $result] \
            rf_write_driver [::blesize::write_path::driver_report $spec $result]]
        set result
    }]
}

# FILES
# A file is written only where its text changes, so that the steps after it can tell what is new.
proc ::blesize::build::update {path text} {
    if {[file readable $path] && [::blesize::read_file $path] eq $text} {
        return 0
    }
    ::blesize::write_file $path $text
    return 1
}

proc ::blesize::build::stale {target sources} {
    if {![file exists $target]} {
        return 1
    }
    foreach source $sources {
        if {![file exists $source] || [file mtime $source] > [file mtime $target]} {
            return 1
        }
    }
    return 0
}

# Runs a cell's layout script in its folder, where the script writes the .mag and the GDS, unless the GDS is
# newer than the script and every subcell that it reads.
proc ::blesize::build::run_magic {folder cell {subcells {}}} {
    set sources [list [file join $folder ${cell}_layout.tcl]]
    foreach subcell $subcells {
        lappend sources [file join [file dirname $folder] $subcell $subcell.mag]
    }
    if {![stale [file join $folder $cell.gds] $sources] && [file exists [file join $folder $cell.mag]]} {
        return
    }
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
        file delete -force [file join $folder $cell.gds]
        error "Magic reported '$trouble'; see [file join $folder magic.log]"
    }
}

# Schematic, symbol and netlist of a cell. xschem runs only where the schematic, or a symbol or schematic of a
# cell that it places, is newer than the netlist.
proc ::blesize::build::views {folder cell ports schematic note {libraries {}} {devices {}}} {
    set sch [file join $folder $cell.sch]
    update $sch $schematic
    update [file join $folder $cell.sym] [::blesize::xschem::symbol $cell $ports $note]
    set symbols [list $sch]
    foreach library $libraries {
        lappend symbols {*}[glob -nocomplain -directory $library *.sym *.sch]
    }
    if {[stale [file join $folder $cell.spice] $symbols]} {
        if {[llength $devices]} {
            ::blesize::xschem::netlist $sch $folder $libraries $devices
        } else {
            ::blesize::xschem::netlist $sch $folder $libraries
        }
    }
}

proc ::blesize::build::ports_of {namespace} {
    set ports [set ::blesize::${namespace}::ports]
    set directions [set ::blesize::${namespace}::directions]
    return [lmap port $ports {list $port [dict get $directions $port]}]
}

proc ::blesize::build::run {spec_path build {through all}} {
    if {$through ni {all rf_bitcell}} {
        error "the build runs through all cells or through rf_bitcell, not '$through'"
    }
    set spec [::blesize::spec::read $spec_path]
    set note "from [dict get $spec file]"
    set words [dict get $spec words]
    set bits [dict get $spec bits]

    # DEVICE TABLE
    set start [clock milliseconds]
    set table [::blesize::devices::table $spec $build]
    update [file join $build devices table.md] [::blesize::devices::summary $table]\n
    puts "device table: [dict size $table] corners in [file join $build devices] ([seconds $start])"
    ::blesize::pool::prepare $spec $build [::blesize::pool::cores]

    # BITCELL
    set start [clock milliseconds]
    set cell rf_bitcell
    set folder [file join $build cells $cell]
    file mkdir $folder
    lassign [size_bitcell $spec $table [file join $build sizing $cell]] sizes report settings worst weak slowest
    update [file join $folder sizes.md] $report
    views $folder $cell [ports_of rf_bitcell] [::blesize::rf_bitcell::schematic $sizes $note] $note {} \
        [::blesize::rf_bitcell::devices $sizes]
    update [file join $folder ${cell}_layout.tcl] [::blesize::rf_bitcell::layout $sizes .]
    run_magic $folder $cell
    set count [llength [::blesize::rf_bitcell::devices $sizes]]
    puts "$cell: $count transistors ([seconds $start])"
    lassign $worst guarded corner port data nominal sigma
    lassign $weak weak weak_corner weak_port weak_data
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

    if {$through eq "rf_bitcell"} {
        puts "rf_bitcell: the build stops here, as asked"
        return
    }

    # ARRAY
    set start [clock milliseconds]
    set array [file join $build cells rf_array]
    file mkdir $array
    views $array rf_array [::blesize::rf_array::ports $words $bits] [::blesize::rf_array::schematic $words $bits $note] $note [list $folder]
    update [file join $array rf_array_layout.tcl] [::blesize::rf_array::layout $sizes $words $bits .]
    run_magic $array rf_array rf_bitcell
    puts "rf_array: $words words of $bits bits, [expr {$words * $bits * $count}] transistors ([seconds $start])"

    # COLUMN HEADS
    set start [clock milliseconds]
    lassign [size_column $spec $table $sizes [file join $build sizing rf_read_sense]] sense latch sense_report latch_report predicted
    puts "rf_read_sense and rf_read_latch: sized together ([seconds $start])"
    set column_settings [::blesize::rf_read_sense::settings $spec]
    foreach {cell cell_sizes cell_report} [list rf_read_sense $sense $sense_report rf_read_latch $latch $latch_report] {
        set cell_start [clock milliseconds]
        set folder [file join $build cells $cell]
        file mkdir $folder
        update [file join $folder sizes.md] $cell_report
        views $folder $cell [ports_of $cell] [::blesize::${cell}::schematic $cell_sizes $note] $note {} \
            [::blesize::${cell}::devices $cell_sizes]
        update [file join $folder ${cell}_layout.tcl] [::blesize::${cell}::layout $cell_sizes .]
        run_magic $folder $cell
        puts "$cell: [llength [::blesize::${cell}::devices $cell_sizes]] transistors ([seconds $cell_start])"
    }
    lassign [dict get $predicted [dict get $column_settings budget_corner]] step latch_step read0 read1
    puts [format "rf_read_sense: predicted bitline and sense step %.0f ps, latch step %.0f ps at %s" \
        [expr {$step * 1e12}] [expr {$latch_step * 1e12}] [dict get $column_settings budget_corner]]
    foreach {name corner value} [::blesize::rf_read_sense::slowest_reads $predicted] {
        puts [format "rf_read_sense: predicted column delay, read wordline to output, of a %s %.0f ps at %s" $name [expr {$value * 1e12}] $corner]
    }

    # COLUMN HEAD STRIP
    set cell_start [clock milliseconds]
    set strip [file join $build cells rf_read_heads]
    file mkdir $strip
    set libraries [list [file join $build cells rf_read_sense] [file join $build cells rf_read_latch]]
    views $strip rf_read_heads [::blesize::rf_read_heads::ports $bits] [::blesize::rf_read_heads::schematic $bits $note] $note $libraries
    update [file join $strip rf_read_heads_layout.tcl] [::blesize::rf_read_heads::layout $sense $latch $bits .]
    run_magic $strip rf_read_heads {rf_read_sense rf_read_latch}
    set heads [expr {2 * $bits * ([llength [::blesize::rf_read_sense::devices $sense]] + [llength [::blesize::rf_read_latch::devices $latch]])}]
    puts "rf_read_heads: $bits columns of both read ports, $heads transistors ([seconds $cell_start])"

    # READ DECODE
    set start [clock milliseconds]
    set decode [size_read_path $spec $table $sizes $sense $latch [file join $build sizing read_path]]
    puts "rf_read_wordline, rf_read_predecode and rf_read_control: sized together ([seconds $start])"
    set tile [::blesize::rf_read_rows::tile $sizes]
    set gates [dict get $decode gates]
    set decode_count 0
    foreach cell {rf_read_wordline rf_read_predecode rf_read_control} key {wordline predecode control} {
        set cell_start [clock milliseconds]
        set cell_sizes [dict get $decode $key]
        if {$cell eq "rf_read_control"} {
            set devices [::blesize::rf_read_control::devices $gates $cell_sizes]
            set schematic [::blesize::rf_read_control::schematic $gates $cell_sizes $note]
            set script [::blesize::rf_read_control::layout $gates $cell_sizes .]
        } else {
            set devices [::blesize::${cell}::devices $cell_sizes]
            set schematic [::blesize::${cell}::schematic $cell_sizes $note]
            if {$cell eq "rf_read_wordline"} {
                set script [::blesize::rf_read_wordline::layout $cell_sizes $tile .]
            } else {
                set script [::blesize::rf_read_predecode::layout $cell_sizes .]
            }
        }
        set instances [dict get {rf_read_wordline 32 rf_read_predecode 4 rf_read_control 1} $cell]
        incr decode_count [leaf $build $cell [dict get $decode reports $cell] $devices $schematic $script $note \
            $instances $cell_start]
    }

    # READ ROW STRIP
    set cell_start [clock milliseconds]
    set rows [file join $build cells rf_read_rows]
    file mkdir $rows
    views $rows rf_read_rows [::blesize::rf_read_rows::ports $words] [::blesize::rf_read_rows::schematic $words $note] $note \
        [list [file join $build cells rf_read_wordline]]
    update [file join $rows rf_read_rows_layout.tcl] [::blesize::rf_read_rows::layout [dict get $decode wordline] $sizes $words .]
    run_magic $rows rf_read_rows rf_read_wordline
    puts "rf_read_rows: $words words of both read ports ([seconds $cell_start])"
    set budget_corner [dict get $decode settings budget_corner]
    set steps [dict get $decode predicted $budget_corner]
    puts [format "read path: predicted at %s RCLK_D %.0f ps, word clock %.0f ps, wordline %.0f ps, bitline and sense\
        %.0f ps, latch %.0f ps after the wordline" $budget_corner {*}[lmap key {rclkd word_clock wordline bitline latch} {
        expr {[dict get $steps $key] * 1e12}}]]
    lassign [::blesize::read_path::slowest [dict get $decode predicted]] corner access
    puts [format "read path: predicted access %.0f ps at %s, the slowest corner" [expr {$access * 1e12}] $corner]

    # WRITE DECODE
    set start [clock milliseconds]
    set write [size_write_path $spec $table $sizes [file join $build sizing write_path]]
    puts "rf_dual_rail, rf_decoder_nor4, rf_write_wordline and rf_write_driver: sized together ([seconds $start])"
    set write_tile [::blesize::rf_write_rows::tile $sizes]
    set write_count 0
    foreach cell {rf_dual_rail rf_decoder_nor4 rf_write_wordline rf_write_driver} key {rail decoder wordline driver} {
        set cell_start [clock milliseconds]
        set cell_sizes [dict get $write $key]
        set shape [expr {$cell in {rf_decoder_nor4 rf_write_wordline} ? [list $write_tile] : {}}]
        if {$cell in {rf_write_wordline rf_write_driver}} {
            set cell_gates [dict get $write ${key}_gates]
            set devices [::blesize::${cell}::devices $cell_gates $cell_sizes]
            set schematic [::blesize::${cell}::schematic $cell_gates $cell_sizes $note]
            set script [::blesize::${cell}::layout $cell_gates $cell_sizes {*}$shape .]
        } else {
            set devices [::blesize::${cell}::devices $cell_sizes]
            set schematic [::blesize::${cell}::schematic $cell_sizes $note]
            set script [::blesize::${cell}::layout $cell_sizes {*}$shape .]
        }
        set instances [dict get {rf_dual_rail 8 rf_decoder_nor4 32 rf_write_wordline 16 rf_write_driver 16} $cell]
        incr write_count [leaf $build $cell [dict get $write reports $cell] $devices $schematic $script $note \
            $instances $cell_start]
    }

    # WRITE STRIPS
    set cell_start [clock milliseconds]
    set rows [file join $build cells rf_write_rows]
    file mkdir $rows
    views $rows rf_write_rows [::blesize::rf_write_rows::ports $words] [::blesize::rf_write_rows::schematic $words $note] $note \
        [list [file join $build cells rf_decoder_nor4] [file join $build cells rf_write_wordline]]
    update [file join $rows rf_write_rows_layout.tcl] [::blesize::rf_write_rows::layout [dict get $write decoder] \
        [dict get $write wordline_gates] [dict get $write wordline] $sizes $words .]
    run_magic $rows rf_write_rows {rf_decoder_nor4 rf_write_wordline}
    puts "rf_write_rows: $words words of both write ports ([seconds $cell_start])"
    set cell_start [clock milliseconds]
    set drivers [file join $build cells rf_write_drivers]
    file mkdir $drivers
    views $drivers rf_write_drivers [::blesize::rf_write_drivers::ports $bits] [::blesize::rf_write_drivers::schematic $bits $note] \
        $note [list [file join $build cells rf_write_driver]]
    update [file join $drivers rf_write_drivers_layout.tcl] [::blesize::rf_write_drivers::layout [dict get $write driver_gates] \
        [dict get $write driver] $sizes $bits .]
    run_magic $drivers rf_write_drivers rf_write_driver
    puts "rf_write_drivers: $bits columns of both write ports ([seconds $cell_start])"

    # SUMMARY
    set total [expr {$words * $bits * $count + $heads + $decode_count + $write_count}]
    puts "rf16x8: $total transistors in the array, the column heads, the read decode and the write path so far;\
          rf_write_control is not built yet"
}

# A leaf cell's size report, views and layout; returns its transistors in the macro.
proc ::blesize::build::leaf {build cell report devices schematic script note instances start} {
    set folder [file join $build cells $cell]
    file mkdir $folder
    update [file join $folder sizes.md] $report
    views $folder $cell [ports_of $cell] $schematic $note {} $devices
    update [file join $folder ${cell}_layout.tcl] $script
    run_magic $folder $cell
    puts "$cell: [llength $devices] transistors, $instances in rf16x8 ([seconds $start])"
    return [expr {$instances * [llength $devices]}]
}

proc ::blesize::build::seconds {start} {
    return [format "%.1f s" [expr {([clock milliseconds] - $start) / 1000.0}]]
}

proc ::blesize::measure_folder {folder} {
    if {$folder eq ""} {
        if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
            error "no run folder given and SIGNOFF_DIR is not set"
        }
        set folder $::env(SIGNOFF_DIR)
    }
    return $folder
}

proc ::blesize::measure_bitcell {folder} {
    set result [::blesize::measure::bitcell [measure_folder $folder]]
    puts [format "hold_snm_mv = %.1f" [dict get $result hold_snm_mv]]
    puts [format "write_margin_mv = %.1f" [dict get $result write_margin_mv]]
    if {[dict exists $result write_time_error]} {
        puts stderr "blesize: no write time: [dict get $result write_time_error]"
    } else {
        puts [format "write_time_ns = %.4f" [dict get $result write_time_ns]]
    }
}

proc ::blesize::measure_droop {folder} {
    set result [::blesize::measure::droop [measure_folder $folder]]
    puts [format "droop_pct = %.2f" [dict get $result droop_pct]]
    puts [format "hold_ns = %.3f" [dict get $result hold_ns]]
}

proc ::blesize::main {arguments} {
    set usage "usage: blesize build|table|check ?--spec FILE? ?--build DIR? ?--through all|rf_bitcell?, or blesize measure bitcell|droop|slice|decode ?RUN_FOLDER?"
    set command [lindex $arguments 0]
    if {$command eq "worker" && [llength $arguments] == 1} {
        ::blesize::pool::serve
        return 0
    }
    if {$command eq "measure"} {
        set bench [lindex $arguments 1]
        if {$bench ni {bitcell droop slice decode} || [llength $arguments] > 3} {
            puts stderr $usage
            return 2
        }
        if {[catch {::blesize::measure_$bench [lindex $arguments 2]} message]} {
            puts stderr "blesize: $message"
            return 1
        }
        return 0
    }
    set options [dict create --spec spec/rf16x8.spec --build build --through all]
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
                try {
                    ::blesize::build::run $spec_path $build [dict get $options --through]
                } finally {
                    ::blesize::pool::stop 1
                }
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
