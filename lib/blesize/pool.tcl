namespace eval ::blesize::pool {
    variable wanted {}
    variable workers {}
    variable table {}
}

# WORKERS
# A worker is a child tclsh running `blesize worker`, which loads the device table once and then answers one
# script at a time. A message is its length in bytes on a line of its own, followed by the text.

proc ::blesize::pool::cores {} {
    if {[catch {exec getconf _NPROCESSORS_ONLN} count] || ![string is integer -strict $count] || $count < 1} {
        return 1
    }
    return $count
}

# Readies count workers with the device table of spec, read from the cache under build. They start with the first
# jobs. With fewer than two, every job runs in this process.
proc ::blesize::pool::prepare {spec build count} {
    variable wanted
    if {![string is integer -strict $count] || $count < 1} {
        error "the count of sizing workers '$count' is not a positive whole number"
    }
    stop
    set wanted [expr {$count < 2 ? {} : [list $spec [file normalize $build] $count]}]
}

proc ::blesize::pool::active {} {
    variable wanted
    return [expr {[llength $wanted] > 0}]
}

# The count of workers readied, or 1 where the jobs run in this process.
proc ::blesize::pool::size {} {
    variable wanted
    return [expr {[active] ? [lindex $wanted 2] : 1}]
}

proc ::blesize::pool::start {} {
    variable wanted
    variable workers
    lassign $wanted spec build count
    set command [list [info nameofexecutable] [file join $::blesize::root bin blesize] worker]
    try {
        for {set k 0} {$k < $count} {incr k} {
            set channel [open |[list {*}$command 2>@ stderr] r+]
            fconfigure $channel -translation binary -buffering full
            lappend workers $channel
        }
        foreach channel $workers {
            send $channel [list ::blesize::pool::load $spec $build]
        }
        foreach channel $workers {
            receive $channel
        }
    } on error {message options} {
        stop
        return -options $options $message
    }
}

# Stops the workers, and with finish also forgets the ones readied.
proc ::blesize::pool::stop {{finish 0}} {
    variable workers
    variable wanted
    foreach channel $workers {
        catch {close $channel}
    }
    set workers {}
    if {$finish} {
        set wanted {}
    }
}

proc ::blesize::pool::load {spec build} {
    variable table
    set table [::blesize::devices::table $spec $build]
    return [dict size $table]
}

proc ::blesize::pool::send {channel script} {
    set data [encoding convertto utf-8 $script]
    puts -nonewline $channel "[string length $data]\n$data"
    flush $channel
}

proc ::blesize::pool::receive {channel} {
    if {[gets $channel length] < 0 || ![string is integer -strict $length]} {
        error "a sizing worker stopped without an answer"
    }
    set data [read $channel $length]
    if {[string length $data] != $length} {
        error "a sizing worker stopped in the middle of an answer"
    }
    lassign [encoding convertfrom utf-8 $data] code result
    if {$code != 0} {
        error "a sizing worker failed: $result"
    }
    return $result
}

# The loop of a worker, on its standard input and output.
proc ::blesize::pool::serve {} {
    fconfigure stdin -translation binary
    fconfigure stdout -translation binary -buffering full
    while {[gets stdin length] >= 0} {
        set script [encoding convertfrom utf-8 [read stdin $length]]
        set code [catch {uplevel #0 $script} result]
        set data [encoding convertto utf-8 [list $code $result]]

        # The pool closes a worker's pipe when a job fails elsewhere, so a reply that cannot be written ends it.
        if {[catch {puts -nonewline stdout "[string length $data]\n$data"; flush stdout}]} {
            return
        }
    }
}

# JOBS

# Results of jobs {corner command argument ...}, in order: command is called with the table's entry of the corner
# before its arguments. Each idle worker takes the next job; without workers the jobs run here.
proc ::blesize::pool::map {table jobs} {
    variable workers
    if {[active] && ![llength $workers] && [llength $jobs] > 1} {
        start
    }
    if {![llength $workers]} {
        return [lmap job $jobs {
            lassign $job corner command
            {*}$command [dict get $table $corner] {*}[lrange $job 2 end]
        }]
    }
    variable ready
    set results [lrepeat [llength $jobs] {}]
    set next 0
    set running [dict create]
    try {
        while {$next < [llength $jobs] || [dict size $running]} {
            foreach channel $workers {
                if {$next < [llength $jobs] && ![dict exists $running $channel]} {
                    send $channel [list ::blesize::pool::run {*}[lindex $jobs $next]]
                    dict set running $channel $next
                    fileevent $channel readable [list set ::blesize::pool::ready $channel]
                    incr next
                }
            }
            vwait ::blesize::pool::ready
            set channel $ready
            fileevent $channel readable {}
            lset results [dict get $running $channel] [receive $channel]
            dict unset running $channel
        }
    } on error {message options} {
        stop
        return -options $options $message
    }
    return $results
}

proc ::blesize::pool::run {corner command args} {
    variable table
    return [{*}$command [dict get $table $corner] {*}$args]
}
