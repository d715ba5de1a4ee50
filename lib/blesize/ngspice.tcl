namespace eval ::blesize::ngspice {
    variable init {
        set num_threads=1
        set ng_nomodcheck
        set norefvalue
        set ngbehavior=hsa
    }
}

proc ::blesize::ngspice::init_text {} {
    variable init
    return [join [lmap line [split [string trim $init] \n] {string trim $line}] \n]\n
}

proc ::blesize::ngspice::cores {} {
    if {[info exists ::env(BLESIZE_JOBS)] && [string is integer -strict $::env(BLESIZE_JOBS)] && $::env(BLESIZE_JOBS) > 0} {
        return $::env(BLESIZE_JOBS)
    }
    if {[catch {exec nproc} count] || ![string is integer -strict $count] || $count < 1} {
        return 1
    }
    return $count
}

# Writes each deck into its own run folder with the same init file that signoff uses, and runs up to the
# core count of them at once. Returns the log texts in the order of the jobs; a failed run raises an error.
proc ::blesize::ngspice::run_all {jobs {cores {}}} {
    if {$cores eq ""} {
        set cores [cores]
    }
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on the PATH"
    }
    set waiting {}
    foreach job $jobs {
        lassign $job folder deck
        file mkdir $folder
        file delete -force [file join $folder status] [file join $folder run.log]
        ::blesize::write_file [file join $folder .spiceinit] [init_text]
        ::blesize::write_file [file join $folder run.sp] $deck
        lappend waiting $folder
    }

    # POOL OF WORKERS
    set ::blesize::ngspice::open 0
    set failures {}
    set started [lrange $waiting 0 [expr {$cores - 1}]]
    set queue [lrange $waiting $cores end]
    foreach folder $started {
        start $folder
    }
    while {$::blesize::ngspice::open > 0} {
        vwait ::blesize::ngspice::open
        while {[llength $queue] > 0 && $::blesize::ngspice::open < $cores} {
            start [lindex $queue 0]
            set queue [lrange $queue 1 end]
        }
    }

    # LOGS
    set logs {}
    foreach folder $waiting {
        set log [file join $folder run.log]
        set text [expr {[file readable $log] ? [::blesize::read_file $log] : ""}]
        set status [expr {[file readable [file join $folder status]] ? [string trim [::blesize::read_file [file join $folder status]]] : "none"}]
        set trouble [errors $text]
        if {$status ne "0" || [llength $trouble] > 0} {
            lappend failures "$folder: exit $status[expr {[llength $trouble] ? ", [lindex $trouble 0]" : ""}]"
        }
        lappend logs $text
    }
    if {[llength $failures] > 0} {
        error "ngspice failed in [llength $failures] of [llength $jobs] runs: [lindex $failures 0]; see its run.log"
    }
    return $logs
}

proc ::blesize::ngspice::start {folder} {
    set script {cd "$1" && ngspice -b run.sp > run.log 2>&1; echo $? > status}
    set channel [open |[list sh -c $script sh $folder] r]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list ::blesize::ngspice::finished $channel]
    incr ::blesize::ngspice::open
}

proc ::blesize::ngspice::finished {channel} {
    ::read $channel
    if {[eof $channel]} {
        fconfigure $channel -blocking 1
        catch {close $channel}
        incr ::blesize::ngspice::open -1
    }
}

proc ::blesize::ngspice::errors {text} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such vector|could not find a valid modelname|unable to open} $line]} {
            lappend found [string trim $line]
        }
    }
    return $found
}

proc ::blesize::ngspice::values {text} {
    set found [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)(\s.*)?$} $line -> name value] && [string is double -strict $value]} {
            dict set found [string tolower $name] $value
        }
    }
    return $found
}

proc ::blesize::read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc ::blesize::write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# A study script's options, given in pairs over the defaults; an unknown or unpaired option fails.
proc ::blesize::options {defaults arguments} {
    if {[llength $arguments] % 2} {
        error "options come in pairs: [dict keys $defaults]"
    }
    set options $defaults
    foreach {key value} $arguments {
        if {![dict exists $defaults $key]} {
            error "unknown option '$key'; options are [dict keys $defaults]"
        }
        dict set options $key $value
    }
    return $options
}

# A netlist's subcircuit must list its ports in the order that a deck wiring it by position assumes.
proc ::blesize::check_subckt_ports {text cell expected what} {
    set header ""
    set inside 0
    foreach line [split $text \n] {
        if {[regexp -nocase "^\\.subckt\\s+$cell\\s" $line]} {
            set header $line
            set inside 1
        } elseif {$inside && [string match +* $line]} {
            append header " [string range $line 1 end]"
        } else {
            set inside 0
        }
    }
    if {$header eq ""} {
        error "the netlist holds no .subckt $cell"
    }
    if {[lrange [regexp -all -inline {\S+} $header] 2 end] ne $expected} {
        error "the netlist's $cell ports are not in the order of $what"
    }
}
