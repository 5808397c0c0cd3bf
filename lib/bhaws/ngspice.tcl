# ==============================================================================
# ngspice.tcl    batch ngspice runs and their printed figures
# ==============================================================================

namespace eval ::bhaws::ngspice {
    variable program ngspice

    # ngspice -b exits 0 after most errors inside .control, so the log is
    # searched for these lines as well as the exit status checked.
    variable error_patterns {
        {(?i)^\s*error\M}
        {(?i)\mfatal error\M}
        {(?i)no such vector}
        {(?i)not available or has zero length}
        {(?i)no such command}
        {(?i)\mundefined\M}
        {(?i)can't find|could not find|cannot compute}
        {(?i)timestep too small}
        {(?i)singular matrix}
        {(?i)iteration limit reached}
        {(?i)simulation(\(s\))? (aborted|interrupted)}
        {(?i)^\s*meas\M.*\mfailed}
    }

    # start-up file of every run
    variable start_lines {
        {set ngbehavior=hsa}
        {set ng_nomodcheck}
    }

    # Every pattern above holds one of these words; a line without any of
    # them is passed over unread, which keeps long sweep logs fast.
    variable error_words {(?i)^.*(error|fatal|no such|not available|undefined|can't|could not|cannot|timestep|singular|iteration|simulation|failed).*$}
}

# ------------------------------------------------------------------------------
# errors
# ------------------------------------------------------------------------------

proc ::bhaws::ngspice::fail {kind message} {
    return -code error -errorcode [list BHAWS NGSPICE $kind] $message
}

# ------------------------------------------------------------------------------
# deck
# ------------------------------------------------------------------------------

# One thread per run: the line goes at the top of the .control block, so
# that no .spiceinit and no default of the build decides it.
proc ::bhaws::ngspice::thread_deck {deck} {
    foreach {line count} [regexp -all -inline -line {^\s*set\s+num_threads\s*=\s*(\S+)} $deck] {
        if {$count ne "1"} {
            fail DECK "deck sets num_threads=$count; runs use one thread"
        }
    }
    if {![regexp -line -indices {^\s*\.control\s*$} $deck control]} {
        fail DECK "deck has no .control block to set one thread in"
    }
    if {[regexp -line {^\s*set\s+num_threads\s*=\s*1\s*$} $deck]} {
        return $deck
    }
    set end [lindex $control 1]
    return "[string range $deck 0 $end]\nset num_threads=1[string range $deck [expr {$end + 1}] end]"
}

proc ::bhaws::ngspice::write_file {file text} {
    set channel [open $file w]
    puts -nonewline $channel $text
    close $channel
}

proc ::bhaws::ngspice::read_file {file} {
    set channel [open $file r]
    set text [read $channel]
    close $channel
    return $text
}

# ------------------------------------------------------------------------------
# log
# ------------------------------------------------------------------------------

# The title line is the deck's own text and is not searched. A line that
# ends in a colon, as "Error on line 770 or its substitute:", carries its
# reason on the next two lines, which are quoted with it, each cut to
# 160 characters.
proc ::bhaws::ngspice::error_lines {log} {
    variable error_patterns
    variable error_words
    set found {}
    foreach {span -} [regexp -all -inline -line -indices $error_words $log] {
        set line [string range $log {*}$span]
        if {[string match "Circuit: *" $line]} {
            continue
        }
        foreach pattern $error_patterns {
            if {[regexp $pattern $line]} {
                set line [string trim $line]
                if {[string index $line end] eq ":"} {
                    set start [expr {[lindex $span 1] + 1}]
                    set next [lrange [lsearch -all -inline -not -regexp \
                        [split [string range $log $start [expr {$start + 4000}]] \n] {^\s*$}] 0 1]
                    foreach reason $next {
                        append line " " [string range [string trim $reason] 0 159]
                    }
                }
                lappend found $line
                break
            }
        }
    }
    return $found
}

proc ::bhaws::ngspice::finite {value} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
        return 0
    }
    return [expr {abs(double($value)) <= 1.7976931348623157e308}]
}

# Figures are lines "name = value", as print, echo and meas write them;
# meas may add "at= x" and the like after the value.
proc ::bhaws::ngspice::figures {log} {
    set result [dict create]
    foreach line [split $log \n] {
        if {![regexp {^\s*([^\s=]+)\s*=(.*)$} $line -> name rest]} {
            continue
        }
        set rest [string trim $rest]
        regsub {(\s+[A-Za-z]+\s*=\s*\S+)+$} $rest {} value
        if {![finite $value]} {
            fail VALUE "printed '$name = $rest', which is not a finite number"
        }
        if {[dict exists $result $name]} {
            fail VALUE "printed $name twice"
        }
        dict set result $name $value
    }
    return $result
}

# Value of a figure on each side {name dict ...}, or - where a side lacks
# it; a value that is not a number goes to fail, with the caller's code.
proc ::bhaws::ngspice::side_values {figure sides fail} {
    set values {}
    foreach {side given} $sides {
        if {![dict exists $given $figure]} {
            lappend values -
            continue
        }
        set value [dict get $given $figure]
        if {![finite $value]} {
            {*}$fail "the $side value of $figure, '$value', is not a number"
        }
        lappend values $value
    }
    return $values
}

# ------------------------------------------------------------------------------
# parallel runs
# ------------------------------------------------------------------------------

# Each job {key folder deck} runs in its own folder, at most workers at a
# time. Standard error goes to a file of its own, because ngspice writes the
# two streams unsynchronised and a merged log can carry an error message in
# the middle of a printed line. on_line, where given, is called with the key
# and each line of standard output as it arrives, and on_end with the key
# and the status as each run ends. Returns key -> standard output; once
# every run has ended, the first failed job is an error.
proc ::bhaws::ngspice::run_all {jobs workers {on_line {}} {on_end {}}} {
    variable program
    variable pool

    # program and worker count
    set command [auto_execok $program]
    if {$command eq ""} {
        fail PROGRAM "$program not found on PATH"
    }
    if {![string is integer -strict $workers] || $workers < 1} {
        fail DECK "worker count '$workers' is not a positive integer"
    }
    set keys {}
    foreach job $jobs {
        if {[llength $job] != 3} {
            fail DECK "job '$job' is not {key folder deck}"
        }
        lappend keys [lindex $job 0]
    }
    if {[llength [lsort -unique $keys]] != [llength $keys]} {
        fail DECK "two jobs share a key"
    }

    # runs
    set pool [dict create waiting $jobs running 0 results {} command $command on_line $on_line on_end $on_end]
    while {[llength [dict get $pool waiting]] > 0 || [dict get $pool running] > 0} {
        while {[dict get $pool running] < $workers && [llength [dict get $pool waiting]] > 0} {
            set job [lindex [dict get $pool waiting] 0]
            dict set pool waiting [lrange [dict get $pool waiting] 1 end]
            start_job $job
        }
        if {[dict get $pool running] > 0} {
            vwait ::bhaws::ngspice::pool
        }
    }

    # verdicts in job order
    set results [dict get $pool results]
    set outputs [dict create]
    foreach key $keys {
        set result [dict get $results $key]
        if {[dict get $result status] ne "ok"} {
            fail [dict get $result status] [dict get $result message]
        }
        dict set outputs $key [dict get $result output]
    }
    return $outputs
}

proc ::bhaws::ngspice::start_job {job} {
    variable pool
    variable pending
    variable start_lines
    lassign $job key folder deck
    set folder [file normalize $folder]
    file mkdir $folder
    foreach name {deck.sp .spiceinit ngspice.log ngspice.err} {
        file delete [file join $folder $name]
    }

    # a deck that cannot be made is a failed job, not a stop of the others
    try {
        write_file [file join $folder deck.sp] [thread_deck $deck]
    } trap {BHAWS NGSPICE DECK} message {
        dict set pool results $key [dict create status DECK message $message]
        return
    }

    # The kit's models need HSPICE compatibility, without which a device of
    # several fingers carries more current than its fingers alone (7.6% at
    # L 0.25 um, VDS 0.3 V and VGS 0.75 V).
    # ngspice reads a .spiceinit in the folder in place of the one in HOME.
    write_file [file join $folder .spiceinit] [join $start_lines \n]\n
    set here [pwd]
    cd $folder
    try {
        set pipe [open |[list {*}[dict get $pool command] -b deck.sp 2> [file join $folder ngspice.err]] r]
    } finally {
        cd $here
    }
    fconfigure $pipe -blocking 0
    set log [open [file join $folder ngspice.log] w]
    set pending($key) ""
    dict incr pool running
    fileevent $pipe readable [list ::bhaws::ngspice::job_event $key $folder $pipe $log]
}

# An error inside the handler would go to bgerror and leave run_all
# waiting for ever, so it ends the job as failed instead.
proc ::bhaws::ngspice::job_event {key folder pipe log} {
    variable pool
    try {
        job_output $key $folder $pipe $log
    } on error message {
        fileevent $pipe readable {}
        catch {close $log}
        catch {fconfigure $pipe -blocking 1}
        catch {close $pipe}
        dict set pool results $key [dict create status EXIT message "ngspice run in $folder: $message"]
        dict incr pool running -1
    }
}

proc ::bhaws::ngspice::job_output {key folder pipe log} {
    variable pool
    variable pending

    # whole lines to the log and to on_line, the rest kept for the next read
    set chunk [read $pipe]
    puts -nonewline $log $chunk
    set lines [split $pending($key)$chunk \n]
    set pending($key) [lindex $lines end]
    set lines [lrange $lines 0 end-1]
    if {[eof $pipe] && $pending($key) ne ""} {
        lappend lines $pending($key)
        set pending($key) ""
    }
    set on_line [dict get $pool on_line]
    if {$on_line ne ""} {
        foreach line $lines {
            {*}$on_line $key $line
        }
    }
    if {![eof $pipe]} {
        return
    }

    # exit status
    fileevent $pipe readable {}
    fconfigure $pipe -blocking 1
    close $log
    set result [dict create status ok]
    try {
        close $pipe
    } trap CHILDSTATUS {- options} {
        set status [lindex [dict get $options -errorcode] 2]
        set first [lindex [concat [job_errors $folder] [list "no error line"]] 0]
        set result [dict create status EXIT message "ngspice exited with status $status in $folder: $first"]
    } trap CHILDKILLED {- options} {
        set signal [lindex [dict get $options -errorcode] 2]
        set result [dict create status EXIT message "ngspice was killed ($signal) in $folder"]
    }

    # errors in the output
    if {[dict get $result status] eq "ok"} {
        set errors [job_errors $folder]
        if {[llength $errors] > 0} {
            set more [expr {[llength $errors] - 1}]
            set tail [expr {$more > 0 ? " (and $more more, see $folder)" : ""}]
            set result [dict create status LOG message "ngspice run in $folder: [lindex $errors 0]$tail"]
        } else {
            dict set result output [read_file [file join $folder ngspice.log]]
        }
    }
    dict set pool results $key $result
    dict incr pool running -1
    # An error of on_end fails the run; the count above stands.
    set on_end [dict get $pool on_end]
    if {$on_end ne "" && [catch {{*}$on_end $key [dict get $result status]} message]} {
        dict set pool results $key [dict create status EXIT message "ngspice run in $folder: $message"]
    }
}

proc ::bhaws::ngspice::job_errors {folder} {
    set found {}
    foreach name {ngspice.err ngspice.log} {
        set file [file join $folder $name]
        if {[file exists $file]} {
            lappend found {*}[error_lines [read_file $file]]
        }
    }
    return $found
}

# ------------------------------------------------------------------------------
# run
# ------------------------------------------------------------------------------

# Runs deck in folder (made if missing) and returns the dict of printed
# figures; each name in wanted must be among them.
proc ::bhaws::ngspice::run {folder deck {wanted {}}} {
    set output [dict get [run_all [list [list run $folder $deck]] 1] run]

    # figures
    try {
        set result [figures $output]
    } trap {BHAWS NGSPICE VALUE} message {
        fail VALUE "ngspice run in [file normalize $folder] $message"
    }
    foreach name $wanted {
        if {![dict exists $result $name]} {
            fail FIGURE "ngspice run in [file normalize $folder] printed no $name"
        }
    }
    return $result
}
