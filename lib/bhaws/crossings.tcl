# ==============================================================================
# crossings.tcl    a block and its comparator at the crossings
# ==============================================================================

namespace eval ::bhaws::crossings {

    # options: value, or flag for one without a value
    variable options {
        -crossings  value
        -supplies   value
        -j          value
        -runs       value
        -doc        value
        -schematic  flag
    }

    # corners of the study; its supplies are those of window
    variable crossings_file signoff/crossings.toml

    # benches of the block and of its comparator
    variable block_benches      {op ac noise}
    variable comparator_benches {function}

    # The fixed driver sits at op.in_v of this corner, at the spec's supply.
    variable level_corner tt

    # The noise row, and the resistance that takes the low-pass out of the
    # tracking driver: 1 mohm in place of its 10 kohm leaves the filter's
    # pole far above the band.
    variable noise_row   nf
    variable lowpass_off 1e-3

    # drivers of the block's points, and their words
    variable drivers {
        fixed       {fixed driver}
        tracking    {tracking driver}
        unfiltered  {tracking driver without the low-pass}
        level       {fixed level}
    }

    # printed figures
    variable value_format  %.4g
    variable margin_format %+.4g

    # results of a study: point key -> rows, level or error
    variable results
}

# ------------------------------------------------------------------------------
# errors
# ------------------------------------------------------------------------------

proc ::bhaws::crossings::fail {message} {
    return -code error -errorcode {BHAWS CROSSINGS} $message
}

# ------------------------------------------------------------------------------
# margins
# ------------------------------------------------------------------------------

# Limits of signoff's row line -> {min MIN max MAX}, "" where a side has
# none. signoff writes "at least X", "at most Y" or both, comma between.
proc ::bhaws::crossings::limits {text} {
    if {![regexp {^at least (\S+), at most (\S+)$} $text -> low high]
            && ![regexp {^at least (\S+)$} $text -> low]
            && ![regexp {^at most (\S+)$} $text -> high]} {
        fail "cannot read the limits '$text'"
    }
    set bounds [dict create min "" max ""]
    foreach {side value} [list min [expr {[info exists low] ? $low : ""}] max [expr {[info exists high] ? $high : ""}]] {
        if {$value eq ""} {
            continue
        }
        if {![::bhaws::ngspice::finite $value]} {
            fail "the limit '$value' in '$text' is not a number"
        }
        dict set bounds $side $value
    }
    return $bounds
}

# Value - min for a lower limit, max - value for an upper one; with both,
# the smaller. Negative when the row is missed.
proc ::bhaws::crossings::margin {value text} {
    set bounds [limits $text]
    set margins {}
    if {[dict get $bounds min] ne ""} {
        lappend margins [expr {$value - [dict get $bounds min]}]
    }
    if {[dict get $bounds max] ne ""} {
        lappend margins [expr {[dict get $bounds max] - $value}]
    }
    return [tcl::mathfunc::min {*}$margins]
}

# Rows of a point, as window reads them, each with its margin. The driver
# window's rows repeat the nominal ones at zero offset, and a crossing row
# holds one point of this study at its own temperature whatever the
# corner; both are left out.
# A margin whose sign differs from signoff's verdict is an error, so the
# rows that window's missed names are those of negative margin.
proc ::bhaws::crossings::judged {rows} {
    set found [dict create]
    dict for {name row} $rows {
        if {[string match window_* $name] || [string match crossing_* $name]} {
            continue
        }
        set margin [margin [dict get $row value] [dict get $row limits]]
        if {($margin < 0) != ([dict get $row status] eq "missed")} {
            fail "row $name is [dict get $row status] at [dict get $row value]\
with a margin of [format %g $margin] to '[dict get $row limits]'"
        }
        dict set row margin $margin
        dict set found $name $row
    }
    if {[dict size $found] == 0} {
        fail "signoff sim judged no row but the driver window's and the crossings'"
    }
    return $found
}

# ------------------------------------------------------------------------------
# picks
# ------------------------------------------------------------------------------

# The key of least score in a dict key -> score. Of equal scores the key
# first in sorted order wins, so that no pick hangs on the order in which
# the points came.
proc ::bhaws::crossings::least {scores} {
    set best ""
    foreach key [lsort -dictionary [dict keys $scores]] {
        set score [dict get $scores $key]
        if {$best eq "" || $score < $lowest} {
            set best   $key
            set lowest $score
        }
    }
    return $best
}

# The key of the point of least margin of a row, over point key -> rows.
proc ::bhaws::crossings::worst {points name} {
    set scores [dict create]
    dict for {key rows} $points {
        if {[dict exists $rows $name]} {
            dict set scores $key [dict get $rows $name margin]
        }
    }
    return [least $scores]
}

# The key of the point where a row's value is highest.
proc ::bhaws::crossings::highest {points name} {
    set scores [dict create]
    dict for {key rows} $points {
        if {[dict exists $rows $name]} {
            dict set scores $key [expr {-[dict get $rows $name value]}]
        }
    }
    return [least $scores]
}

# ------------------------------------------------------------------------------
# figures
# ------------------------------------------------------------------------------

# A figure of signoff sim's line "BENCH WHERE: name=value, ...".
proc ::bhaws::crossings::figure {output bench name} {
    foreach line [split $output \n] {
        if {![regexp "^$bench \[^:\]+: (.*)\$" $line -> words]} {
            continue
        }
        foreach word [split $words ,] {
            if {[regexp {^\s*([^=\s]+)=(\S+)\s*$} $word -> found value] && $found eq $name} {
                if {![::bhaws::ngspice::finite $value]} {
                    fail "figure $bench.$name is '$value', not a number"
                }
                return $value
            }
        }
    }
    fail "signoff sim printed no figure $bench.$name"
}

# ------------------------------------------------------------------------------
# points
# ------------------------------------------------------------------------------

# What signoff sim runs for one point: configuration, benches, corner,
# settings, netlist and run folder. The comparator has no layout yet and
# takes its inputs from the replica, so no driver applies to it.
proc ::bhaws::crossings::point {study crossing supply driver} {
    variable block_benches
    variable comparator_benches
    variable lowpass_off
    set config    [dict get $study crossings_config]
    set benches   $block_benches
    set settings  [list vdd=$supply offset=0]
    set schematic [dict get $study schematic]
    switch -- $driver {
        fixed {
            lappend settings driver_level=[dict get $study level]
        }
        tracking {
            lappend settings driver_track=1
        }
        unfiltered {
            lappend settings driver_track=1 lowpass_ohm=$lowpass_off
            set benches noise
        }
        level {
            set config  [dict get $study config]
            set benches op
        }
        - {
            set config    [dict get $study comparator_config]
            set benches   $comparator_benches
            set settings  [list vdd=$supply]
            set schematic 1
        }
    }
    set key [list $crossing $supply $driver]
    set tag [expr {$driver eq "-" ? [dict get $study comparator] : $driver}]
    return [dict create key $key config $config benches $benches \
        crossing $crossing settings $settings schematic $schematic \
        folder [file join [dict get $study folder] ${crossing}_${supply}V_$tag] \
        place [place $key [dict get $study comparator]]]
}

proc ::bhaws::crossings::signoff_command {point} {
    set command [list signoff sim [dict get $point config] {*}[dict get $point benches] \
        --corner [dict get $point crossing]]
    foreach setting [dict get $point settings] {
        lappend command --at $setting
    }
    lappend command --samples 0 -j 1 --out [dict get $point folder]
    if {[dict get $point schematic]} {
        lappend command --schematic
    }
    return $command
}

# ------------------------------------------------------------------------------
# runs
# ------------------------------------------------------------------------------

# Rows of one point, inside a coroutine that shares window's worker slots.
proc ::bhaws::crossings::simulate {point} {
    set place  [dict get $point place]
    set output [::bhaws::window::signoff_output [signoff_command $point] $place]
    try {
        set rows [judged [::bhaws::window::rows $output]]
    } trap {BHAWS WINDOW} message {
        fail "$place: $message"
    } trap {BHAWS CROSSINGS} message {
        fail "$place: $message"
    }
    return $rows
}

# Coroutine bodies: one point, and the fixed level, whose run starts the
# points of the fixed driver.
proc ::bhaws::crossings::point_body {point} {
    variable results
    set key [dict get $point key]
    try {
        set rows [simulate $point]
        dict set results $key rows $rows
        if {[lindex $key 2] eq "unfiltered"} {
            puts "[dict get $point place]: stated, not judged"
        } elseif {[llength [set names [::bhaws::window::missed $rows]]] > 0} {
            puts "[dict get $point place]: missed [join $names {, }]"
        } else {
            puts "[dict get $point place]: every row met"
        }
    } on error message {
        dict set results $key error $message
        puts $message
    }
    flush stdout
    ::bhaws::window::finish
}

proc ::bhaws::crossings::level_body {study} {
    variable results
    variable level_corner
    set point [point $study $level_corner [dict get $study supply] level]
    set key   [dict get $point key]
    try {
        set output [::bhaws::window::signoff_output [signoff_command $point] [dict get $point place]]
        try {
            set level [figure $output op in_v]
        } trap {BHAWS CROSSINGS} message {
            fail "[dict get $point place]: $message"
        }
        dict set results $key level $level
        puts "[dict get $point place]: op.in_v $level V"
        dict set study level $level
        foreach crossing [dict get $study crossings] {
            foreach supply [dict get $study supplies] {
                ::bhaws::window::start [list ::bhaws::crossings::point_body [point $study $crossing $supply fixed]]
            }
        }
    } on error message {
        dict set results $key error $message
        puts $message
    }
    flush stdout
    ::bhaws::window::finish
}

# Errors of the results: a failed run, or a row that other points of the
# same block judged and this one did not, or in another unit.
proc ::bhaws::crossings::errors {keys comparator} {
    variable results
    set errors {}
    set units  [dict create]
    foreach key $keys {
        if {[dict exists $results $key error]} {
            lappend errors [dict get $results $key error]
            continue
        }
        set block [expr {[lindex $key 2] eq "-"}]
        dict for {name row} [dict get $results $key rows] {
            dict set units $block $name [dict get $row unit]
        }
    }
    foreach key $keys {
        if {[dict exists $results $key error]} {
            continue
        }
        set rows [dict get $results $key rows]
        dict for {name unit} [dict get $units [expr {[lindex $key 2] eq "-"}]] {
            if {![dict exists $rows $name]} {
                lappend errors "[place $key $comparator]: no row $name, which other points judged"
            } elseif {[dict get $rows $name unit] ne $unit} {
                lappend errors "[place $key $comparator]: row $name in [dict get $rows $name unit], elsewhere in $unit"
            }
        }
    }
    return $errors
}

# ------------------------------------------------------------------------------
# tables
# ------------------------------------------------------------------------------

# Row names of the points in their order, each with its unit and limits.
proc ::bhaws::crossings::columns {points} {
    set columns [dict create]
    dict for {key rows} $points {
        dict for {name row} $rows {
            if {![dict exists $columns $name]} {
                dict set columns $name [dict create unit [dict get $row unit] limits [dict get $row limits]]
            }
        }
    }
    return $columns
}

proc ::bhaws::crossings::heading_words {name unit} {
    return [expr {$unit eq "" ? $name : "$name ($unit)"}]
}

proc ::bhaws::crossings::value_text {value} {
    variable value_format
    return [format $value_format $value]
}

proc ::bhaws::crossings::margin_text {margin} {
    variable margin_format
    return [format $margin_format $margin]
}

# Console lines: one line a point, each row's value and margin, then the
# rows missed.
proc ::bhaws::crossings::table_lines {points} {
    set columns [columns $points]
    set header [list crossing supply driver]
    dict for {name column} $columns {
        lappend header [heading_words $name [dict get $column unit]]
    }
    lappend header missed
    set lines [list $header]
    dict for {key rows} $points {
        lassign $key crossing supply driver
        set line [list $crossing "$supply V" $driver]
        foreach name [dict keys $columns] {
            if {[dict exists $rows $name]} {
                lappend line "[value_text [dict get $rows $name value]] ([margin_text [dict get $rows $name margin]])"
            } else {
                lappend line -
            }
        }
        set names [::bhaws::window::missed $rows]
        lappend line [expr {[llength $names] ? [join $names {, }] : "none"}]
        lappend lines $line
    }
    return [::bhaws::window::aligned $lines]
}

# Place words of a point key.
proc ::bhaws::crossings::place {key comparator} {
    variable drivers
    lassign $key crossing supply driver
    return "$crossing, $supply V, [expr {$driver eq "-" ? $comparator : [dict get $drivers $driver]}]"
}

# Console lines: the worst point of each row.
proc ::bhaws::crossings::worst_lines {points comparator} {
    set lines [list {row limits value margin point}]
    dict for {name column} [columns $points] {
        set key [worst $points $name]
        set row [dict get $points $key $name]
        lappend lines [list $name [dict get $row limits] \
            [string trim "[value_text [dict get $row value]] [dict get $row unit]"] \
            [margin_text [dict get $row margin]] [place $key $comparator]]
    }
    return [::bhaws::window::aligned $lines]
}

# ------------------------------------------------------------------------------
# datasheet
# ------------------------------------------------------------------------------

# The commit of the tree, with "+ changes" where a tracked file differs.
proc ::bhaws::crossings::commit {} {
    if {[catch {exec git rev-parse --short HEAD} commit] || [catch {exec git status --porcelain} status]} {
        fail "cannot name the commit: $commit"
    }
    foreach line [split $status \n] {
        if {$line ne "" && ![string match "\\?\\?*" $line]} {
            return "$commit + changes"
        }
    }
    return $commit
}

proc ::bhaws::crossings::doc_number {value format} {
    return [::bhaws::datasheet::minus [format $format $value]]
}

# A list-table with a sentence before it.
proc ::bhaws::crossings::doc_table {sentence widths header rows} {
    return [list $sentence "" {*}[::bhaws::sweep::rst_table $widths $header $rows] ""]
}

# Values of the points of one driver, or of the comparator: a line for
# each crossing and supply.
proc ::bhaws::crossings::doc_results {points driver} {
    set chosen [dict filter $points script {key rows} {expr {[lindex $key 2] eq $driver}}]
    set columns [columns $chosen]
    set header [list Crossing {Supply (V)}]
    dict for {name column} $columns {
        lappend header [heading_words "``$name``" [dict get $column unit]]
    }
    set body {}
    dict for {key rows} $chosen {
        set line [lrange $key 0 1]
        foreach name [dict keys $columns] {
            lappend line [doc_number [dict get $rows $name value] $::bhaws::crossings::value_format]
        }
        lappend body $line
    }
    set width [expr {max(8, 72 / max(1, [dict size $columns]))}]
    return [list [list 16 12 {*}[lrepeat [dict size $columns] $width]] $header $body]
}

# The rst text of the study. Context holds cell, comparator, command,
# commit, netlist, crossings, names, supplies, level, conditions, points,
# unfiltered and peak.
proc ::bhaws::crossings::document {file context} {
    variable noise_row
    variable lowpass_off
    variable level_corner
    dict with context {}
    set rule ".. [string repeat = 77]"
    set title [::bhaws::datasheet::heading "Crossings of ``$cell``" =]
    set lines [list $rule ".. [file tail $file]    $cell and its comparator at the crossings" $rule "" \
        ".. Generated by 'bin/bhaws crossings $cell'; do not edit." \
        ".. Run at commit $commit as: $command" "" [lindex $title 1] {*}$title]

    # conditions
    lappend lines {*}[::bhaws::datasheet::heading "1. Conditions" =]
    set body {}
    foreach name $names {
        set corner [dict get $crossings $name]
        set passives {}
        foreach part {res cap} {
            lappend passives [expr {[dict exists $corner $part] ? [dict get $corner $part] : "typical"}]
        }
        lappend body [list $name [dict get $corner process] [doc_number [dict get $corner temp] %g] {*}$passives]
    }
    lappend lines {*}[doc_table "``$cell`` and its comparator ``$comparator`` are run at the crossings of\
``signoff/crossings.toml`` listed below, each at every supply, with no mismatch sample." \
        {20 16 20 22 22} [list Crossing Process "Temperature (\u00b0C)" Resistors Capacitors] $body]
    set volts [lmap supply $supplies {string cat "$supply V"}]
    set supply_words "The supply is [lindex $volts 0]."
    if {[llength $volts] > 1} {
        set supply_words "The supplies are [join [lrange $volts 0 end-1] {, }] and [lindex $volts end]."
    }
    lappend lines "$supply_words ``$cell`` runs on its\
$netlist with the driver offset at 0 V. ``$comparator`` runs on its schematic, since it has no layout yet, and takes\
its inputs from the replica ``[dict get $conditions reference]``, so no driver applies to it." ""
    lappend lines "``$cell`` is run with two drivers. The fixed driver holds the source at [doc_number $level %g] V,\
the quiescent input level ``op.in_v`` of ``$cell`` at $level_corner and [dict get $context supply] V on the same netlist.\
The tracking driver follows VQ of ``[dict get $conditions reference]`` through a low-pass of\
[format %g [expr {[dict get $conditions lowpass_ohm] / 1e3}]] k\u03a9 and\
[format %g [expr {[dict get $conditions lowpass_farad] * 1e12}]] pF." ""

    # results
    set number 2
    foreach {driver words} {fixed {the fixed driver} tracking {the tracking driver}} {
        lappend lines {*}[::bhaws::datasheet::heading "$number. Results with $words" =]
        lappend lines {*}[doc_table "The figures of ``$cell`` with $words are listed below, a line for each crossing and supply." \
            {*}[doc_results $points $driver]]
        incr number
    }
    lappend lines {*}[::bhaws::datasheet::heading "$number. The comparator" =]
    lappend lines {*}[doc_table "The figures of ``$comparator`` are listed below, a line for each crossing and supply." \
        {*}[doc_results $points -]]
    incr number

    # worst points and misses
    lappend lines {*}[::bhaws::datasheet::heading "$number. Worst points and misses" =]
    set body {}
    dict for {name column} [columns $points] {
        set key [worst $points $name]
        lappend body [list "``$name``" [string trim "[::bhaws::datasheet::minus [dict get $column limits]] [dict get $column unit]"] \
            [place $key $comparator] \
            [string trim "[doc_number [dict get $points $key $name margin] $::bhaws::crossings::margin_format] [dict get $column unit]"]]
    }
    lappend lines {*}[doc_table "The point of least margin of each row is listed below. The margin is the value less\
a lower limit, or an upper limit less the value, and is negative where the row is missed." \
        {14 22 40 24} {Row Limit {Worst point} Margin} $body]
    set body {}
    dict for {key rows} $points {
        set names [::bhaws::window::missed $rows]
        if {[llength $names] > 0} {
            lappend body [list [place $key $comparator] [join [lmap name $names {string cat "``$name``"}] {, }]]
        }
    }
    if {[llength $body] == 0} {
        lappend lines "No row is missed at any point." ""
    } else {
        lappend lines {*}[doc_table "Rows are missed at [llength $body] of [dict size $points] points, listed below." \
            {50 50} {Point {Missed rows}} $body]
    }
    incr number

    # low-pass
    set with    [dict get $points $peak $noise_row value]
    set without [dict get $unfiltered $noise_row value]
    set unit    [dict get $unfiltered $noise_row unit]
    lappend lines {*}[::bhaws::datasheet::heading "$number. The low-pass's effect on NF" =]
    lappend lines {*}[doc_table "The tracking driver's ``$noise_row`` is highest at [lindex $peak 0] and [lindex $peak 1] V.\
There the tracking driver was run once more without its low-pass, with ``lowpass_ohm`` at [format %g $lowpass_off] \u03a9;\
the two figures are listed below. The figure without the low-pass is stated, not judged." \
        {50 50} [list Driver [heading_words "``$noise_row``" $unit]] \
        [list [list "tracking, with the low-pass" [doc_number $with $::bhaws::crossings::value_format]] \
            [list "tracking, without the low-pass" [doc_number $without $::bhaws::crossings::value_format]]]]
    return [join [lrange $lines 0 end-1] \n]\n
}

# ------------------------------------------------------------------------------
# command
# ------------------------------------------------------------------------------

proc ::bhaws::crossings::usage {} {
    return "usage: bhaws crossings NAME ?-crossings {C ...}? ?-supplies {V ...}? ?-schematic? ?-j N? ?-runs FOLDER? ?-doc FILE?"
}

proc ::bhaws::crossings::check_crossings {names crossings} {
    variable crossings_file
    if {[catch {lsort -unique $names} unique] || [llength $names] == 0 || [llength $unique] != [llength $names]} {
        fail "-crossings '$names' is not a list of distinct crossing names"
    }
    foreach name $names {
        if {![dict exists $crossings $name]} {
            fail "no crossing '$name' in $crossings_file; known: [join [dict keys $crossings] {, }]"
        }
    }
}

proc ::bhaws::crossings::command {args} {
    variable options
    variable crossings_file
    variable noise_row
    variable results
    lassign [::bhaws::window::command_words $args $options [usage] ::bhaws::crossings::fail] cell given
    set commit [commit]

    # block, comparator and configurations
    set config [file join signoff $cell.toml]
    if {![regexp {^[A-Za-z0-9_]+$} $cell] || ![file readable $config]} {
        fail "unknown design '$cell': no $config"
    }
    try {
        set spec       [::bhaws::spec::read [file join specs $cell.tcl]]
        set comparator [::bhaws::spec::value $spec {comparator cell} name]
        set conditions [::bhaws::datasheet::test_conditions [file join design $cell bench_circuit.sp]]
        set crossings  [::bhaws::limits::corners [list $crossings_file]]
    } trap {BHAWS} message {
        fail $message
    }
    set study [dict create cell $cell comparator $comparator config $config supply [dict get $spec supply]]
    foreach {key name} [list crossings_config $cell comparator_config $comparator] {
        dict set study $key [file join signoff ${name}_crossings.toml]
        if {![file readable [dict get $study $key]]} {
            fail "no configuration [dict get $study $key] of $name at the crossings"
        }
    }

    # options
    set names [dict keys $crossings]
    if {[dict exists $given -crossings]} {
        set names [dict get $given -crossings]
        check_crossings $names $crossings
    }
    set chosen [::bhaws::window::study_options $given [file join runs crossings]]
    dict with chosen {}
    set doc [file join doc ${cell}_crossings.rst]
    if {[dict exists $given -doc]} {
        set doc [dict get $given -doc]
    }
    set schematic [dict exists $given -schematic]
    set netlist [expr {$schematic ? "schematic" : "extracted netlist"}]
    dict set study schematic $schematic
    dict set study crossings $names
    dict set study supplies  $supplies

    # one run folder per point
    set folder [file join $runs $cell]
    file delete -force $folder
    file mkdir $folder
    dict set study folder $folder
    puts "bhaws crossings $cell, $netlist, with $comparator on its schematic, $workers workers"
    flush stdout

    # the fixed level, then the fixed driver's points; the others meanwhile
    ::bhaws::window::pool $workers
    set results [dict create]
    ::bhaws::window::start [list ::bhaws::crossings::level_body $study]
    set keys {}
    foreach crossing $names {
        foreach supply $supplies {
            lappend keys [list $crossing $supply fixed]
            foreach driver {tracking -} {
                set point [point $study $crossing $supply $driver]
                lappend keys [dict get $point key]
                ::bhaws::window::start [list ::bhaws::crossings::point_body $point]
            }
        }
    }
    ::bhaws::window::wait_all
    set level_key [list $::bhaws::crossings::level_corner [dict get $study supply] level]
    if {[dict exists $results $level_key error]} {
        fail "no fixed level: [dict get $results $level_key error]"
    }
    set errors [errors $keys $comparator]
    if {[llength $errors] > 0} {
        fail "[llength $errors] errors at [llength $keys] points; first: [lindex $errors 0]"
    }
    set points [dict create]
    foreach key $keys {
        dict set points $key [dict get $results $key rows]
    }

    # the tracking driver without its low-pass, where its NF is highest
    set tracking [dict filter $points script {key rows} {expr {[lindex $key 2] eq "tracking"}}]
    set peak [highest $tracking $noise_row]
    if {$peak eq ""} {
        fail "no tracking point judged the row $noise_row"
    }
    lassign $peak crossing supply
    set point [point $study $crossing $supply unfiltered]
    ::bhaws::window::pool 1
    ::bhaws::window::start [list ::bhaws::crossings::point_body $point]
    ::bhaws::window::wait_all
    set key [dict get $point key]
    if {[dict exists $results $key error]} {
        fail [dict get $results $key error]
    }
    set unfiltered [dict get $results $key rows]
    if {![dict exists $unfiltered $noise_row]} {
        fail "[dict get $point place]: no row $noise_row"
    }

    # datasheet
    set context [dict create cell $cell comparator $comparator commit $commit \
        command [list bin/bhaws crossings $cell {*}[lrange $args 1 end]] netlist $netlist \
        crossings $crossings names $names supplies $supplies supply [dict get $study supply] \
        level [dict get $results $level_key level] conditions $conditions \
        points $points unfiltered $unfiltered peak $peak]
    file mkdir [file dirname $doc]
    ::bhaws::ngspice::write_file $doc [document $doc $context]

    # console
    set with    [dict get $points $peak $noise_row]
    set without [dict get $unfiltered $noise_row]
    return [list "" {*}[table_lines $points] "" "worst point of each row" {*}[worst_lines $points $comparator] "" \
        "$noise_row at [place $peak $comparator]: [value_text [dict get $with value]] [dict get $with unit] with the low-pass,\
[value_text [dict get $without value]] [dict get $without unit] without it (stated, not judged)" \
        "" "datasheet written to $doc"]
}
