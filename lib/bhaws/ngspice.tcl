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

# The title line is the deck's own text and is not searched.
proc ::bhaws::ngspice::error_lines {log} {
    variable error_patterns
    set found {}
    foreach line [split $log \n] {
        if {[string match "Circuit: *" $line]} {
            continue
        }
        foreach pattern $error_patterns {
            if {[regexp $pattern $line]} {
                lappend found [string trim $line]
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

# ------------------------------------------------------------------------------
# run
# ------------------------------------------------------------------------------

# Runs deck in folder (made if missing) and returns the dict of printed
# figures; each name in wanted must be among them.
proc ::bhaws::ngspice::run {folder deck {wanted {}}} {
    variable program
    set folder    [file normalize $folder]
    set deck_file [file join $folder deck.sp]
    set log_file  [file join $folder ngspice.log]

    # program
    set command [auto_execok $program]
    if {$command eq ""} {
        fail PROGRAM "$program not found on PATH"
    }

    # deck
    file mkdir $folder
    file delete $log_file
    write_file $deck_file [thread_deck $deck]

    # run; -n keeps any .spiceinit in HOME or in the folder out of it
    set here [pwd]
    cd $folder
    try {
        exec {*}$command -b -n deck.sp >& ngspice.log
    } trap CHILDSTATUS {- options} {
        set status [lindex [dict get $options -errorcode] 2]
        set log [read_file $log_file]
        set first [lindex [concat [error_lines $log] [list "no error line"]] 0]
        fail EXIT "ngspice exited with status $status in $folder: $first"
    } trap CHILDKILLED {- options} {
        fail EXIT "ngspice was killed ([lindex [dict get $options -errorcode] 2]) in $folder"
    } finally {
        cd $here
    }

    # errors in the log
    set log [read_file $log_file]
    set errors [error_lines $log]
    if {[llength $errors] > 0} {
        set more [expr {[llength $errors] - 1}]
        set tail [expr {$more > 0 ? " (and $more more, see $log_file)" : ""}]
        fail LOG "ngspice run in $folder: [lindex $errors 0]$tail"
    }

    # figures
    try {
        set result [figures $log]
    } trap {BHAWS NGSPICE VALUE} message {
        fail VALUE "ngspice run in $folder $message"
    }
    foreach name $wanted {
        if {![dict exists $result $name]} {
            fail FIGURE "ngspice run in $folder printed no $name"
        }
    }
    return $result
}
