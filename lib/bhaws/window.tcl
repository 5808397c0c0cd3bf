# ==============================================================================
# window.tcl    measured driver window of a block, by bisection
# ==============================================================================

namespace eval ::bhaws::window {

    # options: value, or flag for one without a value
    variable options {
        -corners    value
        -supplies   value
        -span       value
        -j          value
        -runs       value
        -schematic  flag
    }

    # defaults: the crossing study's supplies and a span of four windows
    variable supplies {1.71 1.8 1.89}
    variable span     -0.2:0.2

    # state of a run: free slots, coroutines waiting for one, results
    variable free    0
    variable waiting {}
    variable running 0
    variable jobs    0
    variable results
}

# ------------------------------------------------------------------------------
# errors
# ------------------------------------------------------------------------------

proc ::bhaws::window::fail {message} {
    return -code error -errorcode {BHAWS WINDOW} $message
}

# ------------------------------------------------------------------------------
# options
# ------------------------------------------------------------------------------

# Span A:B in volts -> {low high} in whole millivolts, low below zero and
# high above it.
proc ::bhaws::window::span_mv {span} {
    if {![regexp {^([^:]+):([^:]+)$} $span -> low high]
            || ![string is double -strict $low] || ![string is double -strict $high]} {
        fail "span '$span' is not A:B with two numbers of volts"
    }
    set ends {}
    foreach volts [list $low $high] {
        set millivolts [expr {round($volts * 1000.0)}]
        if {abs($volts * 1000.0 - $millivolts) > 1e-6} {
            fail "span end $volts V is not a whole number of millivolts"
        }
        lappend ends $millivolts
    }
    lassign $ends low_mv high_mv
    if {!($low_mv < 0 && $high_mv > 0)} {
        fail "span '$span' does not hold zero offset inside it"
    }
    return $ends
}

# Supplies, workers and runs folder of the options given, each with its
# default: the crossing study's supplies, a worker a core.
# The design's name and the given options of a study's words; a first
# word that is missing or an option is the usage.
proc ::bhaws::window::command_words {words options usage fail} {
    if {[llength $words] < 1 || [string match -* [lindex $words 0]]} {
        {*}$fail $usage
    }
    return [list [lindex $words 0] [::bhaws::lut::flag_option_values $options [lrange $words 1 end] $fail]]
}

proc ::bhaws::window::study_options {given runs} {
    variable supplies
    set chosen [dict create supplies $supplies workers [::bhaws::lut::worker_count] runs $runs]
    foreach {option key} {-supplies supplies -j workers -runs runs} {
        if {[dict exists $given $option]} {
            dict set chosen $key [dict get $given $option]
        }
    }
    check_supplies [dict get $chosen supplies]
    set workers [dict get $chosen workers]
    if {![regexp {^[0-9]+$} $workers] || $workers < 1} {
        fail "-j '$workers' is not a positive integer"
    }
    return $chosen
}

proc ::bhaws::window::check_supplies {supplies} {
    if {[catch {llength $supplies}] || [llength $supplies] == 0} {
        fail "-supplies '$supplies' is not a list of volts"
    }
    foreach supply $supplies {
        if {![string is double -strict $supply] || $supply <= 0} {
            fail "-supplies: '$supply' is not a positive number of volts"
        }
    }
    if {[llength [lsort -unique -real $supplies]] != [llength $supplies]} {
        fail "-supplies names a supply twice"
    }
}

# ------------------------------------------------------------------------------
# rows of a run
# ------------------------------------------------------------------------------

# Rows that signoff sim judged: name -> {status value unit limits}. Every
# line that starts with "row " must be a met or missed row; a row that was
# not measured is a failed run.
proc ::bhaws::window::rows {output} {
    set found [dict create]
    foreach line [split $output \n] {
        if {![string match "row *" $line]} {
            continue
        }
        if {[regexp {^row \S+, not measured} $line]} {
            fail "a bench run gave no value: $line"
        }
        if {![regexp {^row (\S+), (met|missed)(?: on the schematic)?: (\S+)((?: [^ (]+)?) \(([^)]+)\) at .+$} \
                $line -> row status value unit limits]} {
            fail "cannot read signoff's line '$line'"
        }
        if {![::bhaws::ngspice::finite $value]} {
            fail "row $row has the value '$value', not a number"
        }
        if {[dict exists $found $row]} {
            fail "row $row is judged twice in one run"
        }
        dict set found $row [dict create status $status value $value unit [string trim $unit] limits $limits]
    }
    if {[dict size $found] == 0} {
        fail "signoff sim judged no row"
    }
    return $found
}

proc ::bhaws::window::missed {rows} {
    set names {}
    dict for {row fields} $rows {
        if {[dict get $fields status] eq "missed"} {
            lappend names $row
        }
    }
    return $names
}

# ------------------------------------------------------------------------------
# search
# ------------------------------------------------------------------------------

# One side of the window: the last whole millivolt from zero toward end_mv
# at which every row is met, and the rows missed one millivolt further
# out. The rows must hold at zero, and are taken to fail once and for all
# as the offset moves outward; evaluate is called with an offset in mV and
# returns the rows of that point.
proc ::bhaws::window::edge {evaluate end_mv zero} {
    set outer [{*}$evaluate $end_mv]
    if {[llength [missed $outer]] == 0} {
        return [dict create status beyond edge $end_mv]
    }
    set inside  0
    set outside $end_mv
    set inner   $zero
    while {abs($outside - $inside) > 1} {
        set middle [expr {$inside + ($outside - $inside) / 2}]
        set rows [{*}$evaluate $middle]
        if {[llength [missed $rows]] == 0} {
            set inside $middle
            set inner  $rows
        } else {
            set outside $middle
            set outer   $rows
        }
    }
    set bounds {}
    foreach row [missed $outer] {
        if {![dict exists $inner $row]} {
            fail "row $row is judged at $outside mV but not at $inside mV"
        }
        lappend bounds [dict create row $row \
            outside [dict get $outer $row value] inside [dict get $inner $row value] \
            unit [dict get $outer $row unit] limits [dict get $outer $row limits]]
    }
    return [dict create status found edge $inside outside $outside bounds $bounds]
}

# The window of one corner and supply: each side's edge, or none where a
# row is missed at zero offset.
proc ::bhaws::window::window {evaluate low_mv high_mv} {
    set zero [{*}$evaluate 0]
    if {[llength [missed $zero]] > 0} {
        return [none $zero]
    }
    return [dict create status open \
        low [edge $evaluate $low_mv $zero] high [edge $evaluate $high_mv $zero]]
}

proc ::bhaws::window::none {zero} {
    set bounds {}
    foreach row [missed $zero] {
        lappend bounds [dict create row $row value [dict get $zero $row value] \
            unit [dict get $zero $row unit] limits [dict get $zero $row limits]]
    }
    return [dict create status none bounds $bounds]
}

# ------------------------------------------------------------------------------
# words
# ------------------------------------------------------------------------------

proc ::bhaws::window::signed {millivolts} {
    return [format %+d $millivolts]
}

# Bounding rows with their value: rows of one figure and limit, such as a
# nominal row and its window row, share one value.
proc ::bhaws::window::bound_words {bounds key} {
    set groups [dict create]
    foreach bound $bounds {
        set figure [list [format %.5g [dict get $bound $key]] [dict get $bound unit] [dict get $bound limits]]
        dict lappend groups $figure [dict get $bound row]
    }
    set words {}
    dict for {figure names} $groups {
        lassign $figure value unit
        lappend words [string trim "[join $names { and }] $value $unit"]
    }
    return [join $words {; }]
}

# Edge and bounding rows of one side, as two table cells.
proc ::bhaws::window::side_cells {side} {
    if {[dict get $side status] eq "beyond"} {
        return [list "beyond [signed [dict get $side edge]] mV" "none in the span"]
    }
    return [list "[signed [dict get $side edge]] mV" \
        "[bound_words [dict get $side bounds] outside] at [signed [dict get $side outside]] mV"]
}

# Table lines of the windows: {corner supply window} each.
proc ::bhaws::window::table_lines {windows} {
    set header {corner supply {low edge} {bounded by} {high edge} {bounded by}}
    set rows {}
    foreach entry $windows {
        lassign $entry corner supply window
        set supply_cell "$supply V"
        if {[dict get $window status] eq "none"} {
            lappend rows [list $corner $supply_cell none \
                "[bound_words [dict get $window bounds] value] at +0 mV" none ""]
            continue
        }
        lappend rows [list $corner $supply_cell \
            {*}[side_cells [dict get $window low]] {*}[side_cells [dict get $window high]]]
    }
    return [aligned [list $header {*}$rows]]
}

# Lines of a table's rows, each cell left in a column as wide as its
# widest cell.
proc ::bhaws::window::aligned {rows} {
    set widths {}
    foreach column [lsearch -all [lindex $rows 0] *] {
        set width 0
        foreach row $rows {
            set width [expr {max($width, [string length [lindex $row $column]])}]
        }
        lappend widths $width
    }
    set lines {}
    foreach row $rows {
        set cells {}
        foreach cell $row width $widths {
            lappend cells [format %-*s $width $cell]
        }
        lappend lines [string trimright [join $cells "   "]]
    }
    return $lines
}

# ------------------------------------------------------------------------------
# runs
# ------------------------------------------------------------------------------

# Worker slots of a study: all free, and no coroutine waiting or running.
proc ::bhaws::window::pool {workers} {
    variable free
    variable waiting
    variable running
    set free    $workers
    set waiting {}
    set running 0
}

# Runs of all points share the worker slots; a coroutine waits for one.
proc ::bhaws::window::acquire {} {
    variable free
    variable waiting
    while {$free == 0} {
        lappend waiting [info coroutine]
        yield
    }
    incr free -1
}

proc ::bhaws::window::release {} {
    variable free
    variable waiting
    incr free
    if {[llength $waiting] > 0} {
        set next [lindex $waiting 0]
        set waiting [lrange $waiting 1 end]
        after 0 $next
    }
}

# One signoff sim run at an offset in mV, inside a coroutine: the rows it
# judged.
proc ::bhaws::window::simulate {point offset_mv} {
    set corner [dict get $point corner]
    set supply [dict get $point supply]
    set volts  [format %.3f [expr {$offset_mv / 1000.0}]]
    set folder [file join [dict get $point folder] "offset_[signed $offset_mv]mV"]
    set command [list signoff sim [dict get $point config] {*}[dict get $point benches] \
        --corner $corner --at vdd=$supply --at offset=$volts --samples 0 -j 1 --out $folder]
    if {[dict get $point schematic]} {
        lappend command --schematic
    }
    set place "$corner, $supply V, [signed $offset_mv] mV"
    set output [signoff_output $command $place]
    try {
        set rows [rows $output]
    } trap {BHAWS WINDOW} message {
        fail "$place: $message"
    }
    set verdict [expr {[llength [missed $rows]] ? "missed [join [missed $rows] {, }]" : "every row met"}]
    puts "$place: $verdict"
    flush stdout
    return $rows
}

# The output of one signoff sim command, inside a coroutine that waits for
# a worker slot. signoff sim exits with 1 when a row is missed; any other
# status but 0 is a failed run.
proc ::bhaws::window::signoff_output {command place} {
    acquire
    if {[catch {open |[list {*}$command 2>@1] r} pipe]} {
        release
        fail "$place: cannot start signoff: $pipe"
    }
    fconfigure $pipe -blocking 0
    fileevent $pipe readable [list [info coroutine]]
    set output ""
    while {1} {
        yield
        append output [read $pipe]
        if {[eof $pipe]} {
            break
        }
    }
    set status [::bhaws::sweep::pipe_status $pipe]
    release

    set lines [lsearch -all -inline -not [split [string trim $output] \n] {}]
    if {$status ni {0 1}} {
        fail "$place: signoff sim ended with status $status: [lindex $lines end]"
    }
    return $output
}

# Coroutine bodies: the zero point of a corner and supply, then its two
# sides at once.
proc ::bhaws::window::point_body {key point low_mv high_mv} {
    variable results
    try {
        set evaluate [list ::bhaws::window::simulate $point]
        set zero [{*}$evaluate 0]
        dict set results $key zero $zero
        if {[llength [missed $zero]] == 0} {
            foreach {side end_mv} [list low $low_mv high $high_mv] {
                start [list ::bhaws::window::side_body $key $side $evaluate $end_mv $zero]
            }
        }
    } on error message {
        dict set results $key error $message
    }
    finish
}

proc ::bhaws::window::side_body {key side evaluate end_mv zero} {
    variable results
    try {
        dict set results $key $side [edge $evaluate $end_mv $zero]
    } on error message {
        dict set results $key error $message
    }
    finish
}

proc ::bhaws::window::start {body} {
    variable running
    variable jobs
    incr running
    coroutine ::bhaws::window::job[incr jobs] {*}$body
}

proc ::bhaws::window::finish {} {
    variable running
    incr running -1
}

proc ::bhaws::window::wait_all {} {
    variable running
    while {$running > 0} {
        vwait ::bhaws::window::running
    }
}

# ------------------------------------------------------------------------------
# command
# ------------------------------------------------------------------------------

proc ::bhaws::window::usage {} {
    return "usage: bhaws window NAME ?-corners {C ...}? ?-supplies {V ...}? ?-span A:B? ?-schematic? ?-j N? ?-runs FOLDER?"
}

proc ::bhaws::window::command {args} {
    variable options
    variable span
    variable results
    lassign [command_words $args $options [usage] ::bhaws::window::fail] cell given

    # configuration and corners
    set config [file join signoff $cell.toml]
    if {![file readable $config]} {
        fail "unknown design '$cell': no $config"
    }
    try {
        set configuration [::bhaws::bench::configuration $config]
        set corners [::bhaws::bench::corners $config [dict get $configuration includes]]
    } trap {BHAWS BENCH} message {
        fail $message
    }
    set names [dict keys $corners]
    if {[dict exists $given -corners]} {
        set names [dict get $given -corners]
        if {[catch {llength $names}] || [llength $names] == 0} {
            fail "-corners '$names' is not a list of corner names"
        }
        foreach name $names {
            if {![dict exists $corners $name]} {
                fail "no corner '$name' in $config; known: [join [dict keys $corners] {, }]"
            }
        }
        if {[llength [lsort -unique $names]] != [llength $names]} {
            fail "-corners names a corner twice"
        }
    }
    set chosen [study_options $given [file join runs window]]
    dict with chosen {}
    set chosen_span $span
    if {[dict exists $given -span]} {
        set chosen_span [dict get $given -span]
    }
    lassign [span_mv $chosen_span] low_mv high_mv
    set schematic [dict exists $given -schematic]
    set netlist [expr {$schematic ? "schematic" : "extracted"}]

    # one run folder per point
    set folder [file join $runs $cell]
    file delete -force $folder
    file mkdir $folder
    puts "bhaws window $cell, $netlist, span [signed $low_mv] to [signed $high_mv] mV, bisection to 1 mV"
    flush stdout

    # points
    pool $workers
    set results  [dict create]
    set keys     {}
    foreach corner $names {
        foreach supply $supplies {
            set key [list $corner $supply]
            lappend keys $key
            dict set results $key [dict create]
            set point [dict create config $config benches [dict get $configuration benches] \
                corner $corner supply $supply schematic $schematic \
                folder [file join $folder ${corner}_${supply}V]]
            start [list ::bhaws::window::point_body $key $point $low_mv $high_mv]
        }
    }
    wait_all

    # windows, or the first failed run
    set windows {}
    set errors  {}
    foreach key $keys {
        set result [dict get $results $key]
        if {[dict exists $result error]} {
            lappend errors [dict get $result error]
            continue
        }
        set zero [dict get $result zero]
        if {[llength [missed $zero]] > 0} {
            lappend windows [list {*}$key [none $zero]]
        } else {
            lappend windows [list {*}$key [dict create status open \
                low [dict get $result low] high [dict get $result high]]]
        }
    }
    if {[llength $errors] > 0} {
        fail "[llength $errors] of [llength $keys] windows not found; first: [lindex $errors 0]"
    }
    return [list "" {*}[table_lines $windows]]
}
