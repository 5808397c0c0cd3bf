# ==============================================================================
# bench.tcl    corners and mismatch through the project's own benches
# ==============================================================================

namespace eval ::bhaws::bench {

    # options: value, or flag for one without a value
    variable options {
        -corners    value
        -mc         value
        -seed       value
        -j          value
        -runs       value
        -schematic  flag
    }

    # columns of signoff's values.csv and of the summary
    variable value_columns   {row where value unit netlist}
    variable summary_columns {row where unit nominal least greatest mean sd samples}

    # figures of the summary
    variable figure_format %.5g
}

# ------------------------------------------------------------------------------
# errors
# ------------------------------------------------------------------------------

proc ::bhaws::bench::fail {message} {
    return -code error -errorcode {BHAWS BENCH} $message
}

# ------------------------------------------------------------------------------
# options
# ------------------------------------------------------------------------------

# Options given, each with its value; a flag given has the value 1.
proc ::bhaws::bench::option_values {words} {
    variable options
    set values [::bhaws::lut::flag_option_values $options $words ::bhaws::bench::fail]

    # counts and seed, in decimal digits only
    if {[dict exists $values -mc] && ![regexp {^[0-9]+$} [dict get $values -mc]]} {
        fail "-mc '[dict get $values -mc]' is not a whole number of samples, 0 or more"
    }
    if {[dict exists $values -seed] && ![regexp {^-?[0-9]+$} [dict get $values -seed]]} {
        fail "-seed '[dict get $values -seed]' is not an integer"
    }
    if {[dict exists $values -j] && (![regexp {^[0-9]+$} [dict get $values -j]] || [dict get $values -j] < 1)} {
        fail "-j '[dict get $values -j]' is not a positive integer"
    }
    return $values
}

# ------------------------------------------------------------------------------
# configuration
# ------------------------------------------------------------------------------

# Only the [[bench]] names and the included files are read here; signoff
# reads the rest itself. Every line of a [[bench]] table must read as a
# limits-file key line, so that a garbled entry is an error and not a
# bench fewer.
proc ::bhaws::bench::configuration {file} {
    set key_pattern    $::bhaws::limits::key_pattern
    set string_pattern $::bhaws::limits::string_pattern
    set number_pattern $::bhaws::limits::number_pattern
    set truth_pattern  $::bhaws::limits::truth_pattern
    if {[catch {::bhaws::ngspice::read_file $file} text]} {
        fail "cannot read $file: $text"
    }

    set benches  {}
    set includes {}
    set table    ""
    set start    0
    set name     ""
    set number   0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]

        # comments and blank lines
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }

        # table headers
        if {[regexp {^\[\[([A-Za-z_][A-Za-z0-9_.]*)\]\]\s*(#.*)?$} $line -> header]
                || [regexp {^\[([A-Za-z_][A-Za-z0-9_.]*)\]\s*(#.*)?$} $line -> header]} {
            if {$table eq "bench"} {
                add_bench benches $file $start $name
            }
            set table $header
            set start $number
            set name  ""
            continue
        }

        # included files, before any table
        if {$table eq "" && [regexp "${key_pattern}(.*)\$" $line -> key value] && $key eq "include"} {
            if {[regexp "^$string_pattern" $value -> path]} {
                lappend includes $path
            } elseif {[regexp {^\[((?:\s*"[^"\\]*"\s*,?)*)\]\s*(#.*)?$} $value -> inside]} {
                foreach {- path} [regexp -all -inline {"([^"\\]*)"} $inside] {
                    lappend includes $path
                }
            } else {
                fail "$file line $number: cannot read '$line'"
            }
            continue
        }

        # bench key lines
        if {$table eq "bench"} {
            if {![regexp $key_pattern$string_pattern $line -> key value]
                    && ![regexp $key_pattern$number_pattern $line -> key value]
                    && ![regexp $key_pattern$truth_pattern $line -> key value]} {
                fail "$file line $number: cannot read '$line'"
            }
            if {$key eq "name"} {
                if {$name ne ""} {
                    fail "$file line $number: a second name in one \[\[bench\]\]"
                }
                set name $value
            }
        }
    }
    if {$table eq "bench"} {
        add_bench benches $file $start $name
    }
    if {[llength $benches] == 0} {
        fail "$file has no \[\[bench\]\] entries"
    }
    return [dict create benches $benches includes $includes]
}

proc ::bhaws::bench::add_bench {benches_name file start name} {
    upvar 1 $benches_name benches
    if {$name eq ""} {
        fail "$file line $start: the \[\[bench\]\] has no name"
    }
    if {$name in $benches} {
        fail "$file: bench $name is named twice"
    }
    lappend benches $name
}

# Corner name -> corner, from the limits files that the configuration includes.
proc ::bhaws::bench::corners {file includes} {
    try {
        set corners [::bhaws::limits::corners $includes]
    } trap {BHAWS LIMITS} message {
        fail "limits of $file: $message"
    }
    if {[dict size $corners] == 0} {
        fail "$file includes no limits file with corners"
    }
    return $corners
}

proc ::bhaws::bench::check_corners {names corners} {
    if {[catch {llength $names}]} {
        fail "-corners '$names' is not a list of names"
    }
    if {[llength $names] == 0} {
        fail "-corners names no corner"
    }
    set seen {}
    foreach name $names {
        if {![dict exists $corners $name]} {
            fail "-corners: no corner '$name' in the configuration; known: [join [dict keys $corners] {, }]"
        }
        if {$name in $seen} {
            fail "-corners names $name twice"
        }
        lappend seen $name
    }
}

# ------------------------------------------------------------------------------
# run
# ------------------------------------------------------------------------------

# A --corner given twice keeps only the last one, so the corners go in one
# call, with commas between them, as signoff sim -h says.
proc ::bhaws::bench::signoff_command {file benches options workers folder} {
    set command [list signoff sim $file {*}$benches]
    foreach {option word} {-corners --corner -mc --samples -seed --seed} {
        if {[dict exists $options $option]} {
            lappend command $word [join [dict get $options $option] ,]
        }
    }
    if {[dict exists $options -schematic]} {
        lappend command --schematic
    }
    lappend command -j $workers --out $folder
    return $command
}

# signoff's lines, each printed as it comes. signoff sim exits with 1 when
# a row is missed, which characterisation expects, and also when a run gave
# no value, which is a failed bench run; any other status is a failure.
proc ::bhaws::bench::run {command {folder ""} {total 0}} {
    variable watch
    set earlier [expr {$folder ne "" ? [log_times $folder] : {}}]
    if {[catch {open |[list {*}$command 2>@1] r} pipe]} {
        fail "cannot start signoff: $pipe"
    }
    set unmeasured {}

    # signoff prints when every run has ended, so the run folders are
    # watched meanwhile, and a line is printed as each one ends.
    set watch [dict create done {} text "" total $total folder $folder earlier $earlier]
    fconfigure $pipe -blocking 0
    fileevent $pipe readable [list ::bhaws::bench::pipe_event $pipe]
    while {![dict exists $watch ended]} {
        set tick [after 500 {dict set ::bhaws::bench::watch tick 1}]
        vwait ::bhaws::bench::watch
        after cancel $tick
        if {$folder ne ""} {
            progress
        }
    }
    fileevent $pipe readable {}
    fconfigure $pipe -blocking 1
    if {$folder ne ""} {
        progress
    }
    foreach line [split [string trimright [dict get $watch text] \n] \n] {
        puts $line
        if {[regexp {^row \S+, not measured} $line]} {
            lappend unmeasured $line
        }
    }
    flush stdout
    try {
        close $pipe
    } trap CHILDSTATUS {- options} {
        set status [lindex [dict get $options -errorcode] 2]
        if {$status != 1} {
            fail "signoff sim exited with status $status; its lines are above"
        }
        if {[llength $unmeasured] > 0} {
            fail "a bench run gave no value: [lindex $unmeasured 0]"
        }
    } trap CHILDKILLED {- options} {
        fail "signoff sim was killed by [lindex [dict get $options -errorcode] 2]"
    } on error message {
        fail "signoff sim: $message"
    }
}

proc ::bhaws::bench::pipe_event {pipe} {
    variable watch
    dict append watch text [read $pipe]
    if {[eof $pipe]} {
        dict set watch ended 1
    }
}

# ------------------------------------------------------------------------------
# progress
# ------------------------------------------------------------------------------

# Run folders of signoff: spec/BENCH/PLACE, each with its run.log.
proc ::bhaws::bench::run_folders {folder} {
    return [lsort [lmap log [glob -nocomplain -directory [file join $folder spec] */*/run.log] {file dirname $log}]]
}

# Modification time of each run folder's log, by folder, before a run.
proc ::bhaws::bench::log_times {folder} {
    set times [dict create]
    foreach run [run_folders $folder] {
        if {![catch {file mtime [file join $run run.log]} time]} {
            dict set times [file normalize $run] $time
        }
    }
    return $times
}

# Working folders of the running processes. A process that has ended
# between the listing and the reading is left out.
proc ::bhaws::bench::busy_folders {} {
    set busy {}
    foreach entry [glob -nocomplain -directory /proc {[0-9]*}] {
        if {![catch {file readlink [file join $entry cwd]} cwd]} {
            lappend busy $cwd
        }
    }
    return $busy
}

# A run has ended when its log holds output and no process works in its
# folder: signoff opens the log just before it starts the simulator, so
# an empty log is a run about to start. signoff empties its folder only
# some time after it starts, so a log left by an earlier run counts once
# it has been written anew, and a folder removed meanwhile is passed by.
proc ::bhaws::bench::progress {} {
    variable watch
    set busy [busy_folders]
    foreach run [run_folders [dict get $watch folder]] {
        set key [file normalize $run]
        set log [file join $run run.log]
        if {$key in [dict get $watch done] || $key in $busy
                || [catch {file size $log} size] || $size == 0 || [catch {file mtime $log} time]} {
            continue
        }
        if {[dict exists $watch earlier $key] && [dict get $watch earlier $key] == $time} {
            continue
        }
        dict lappend watch done $key
        set count [llength [dict get $watch done]]
        set total [dict get $watch total]

        # no total once the count has passed it
        set of [expr {$count <= $total ? " of $total" : ""}]
        puts "run $count$of done: [file tail $run], [file tail [file dirname $run]]"
        flush stdout
    }
}

# Count of the runs that signoff sim makes: for each bench, the distinct
# places of the rows that read it, each a corner with one combination of
# the row's conditions or one mismatch sample.
proc ::bhaws::bench::run_count {file includes benches options all_corners} {
    set rows {}
    foreach path [list {*}$includes $file] {
        lappend rows {*}[spec_rows $path]
    }
    set typical [lindex [dict keys $all_corners] 0]
    dict for {name corner} $all_corners {
        if {[dict get $corner process] eq "tt"} {
            set typical $name
            break
        }
    }
    set places [dict create]
    foreach row $rows {
        if {![regexp {^([A-Za-z0-9_]+)\.} [dict get $row figure] -> bench] || $bench ni $benches} {
            continue
        }
        set corners [dict get $row corners]
        if {[dict exists $options -corners]} {
            set corners [dict get $options -corners]
        } elseif {[llength $corners] == 0} {
            set corners [dict keys $all_corners]
        }
        set samples [dict get $row samples]
        if {$samples > 0} {
            if {[dict exists $options -mc]} {
                set samples [dict get $options -mc]
            }
            if {![dict exists $options -corners] && [llength [dict get $row corners]] == 0} {
                set corners [list $typical]
            }
            for {set index 1} {$index <= $samples} {incr index} {
                foreach corner $corners {
                    dict set places $bench "$corner sample $index" 1
                }
            }
            continue
        }
        foreach corner $corners {
            foreach combination [dict get $row combinations] {
                dict set places $bench "$corner $combination" 1
            }
        }
    }
    set count 0
    dict for {bench keys} $places {
        incr count [dict size $keys]
    }
    return $count
}

# [[spec]] rows of one file: figure, corners, samples and the combinations
# of its conditions.
proc ::bhaws::bench::spec_rows {file} {
    if {[catch {::bhaws::ngspice::read_file $file} text]} {
        fail "cannot read $file: $text"
    }
    set rows {}
    set row ""
    foreach line [concat [split $text \n] {[[end]]}] {
        set line [string trim $line]
        if {[regexp {^\[\[?([A-Za-z_.]+)\]\]?} $line -> table]} {
            if {$row ne ""} {
                lappend rows $row
            }
            set row [expr {$table eq "spec" ? [dict create figure "" corners {} samples 0 combinations {{}}] : ""}]
            continue
        }
        if {$row eq ""} {
            continue
        }
        if {[regexp {^figure\s*=\s*"([^"]*)"} $line -> figure]} {
            dict set row figure $figure
        } elseif {[regexp {^samples\s*=\s*([0-9]+)} $line -> samples]} {
            dict set row samples $samples
        } elseif {[regexp {^corners\s*=\s*\[([^\]]*)\]} $line -> inside]} {
            dict set row corners [regexp -all -inline {[A-Za-z0-9_]+} $inside]
        } elseif {[regexp {^at\s*=\s*\{(.*)\}\s*(#.*)?$} $line -> inside]} {
            set combinations {{}}
            foreach {- key list scalar} [regexp -all -inline {([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(?:\[([^\]]*)\]|([^,\s]+))} $inside] {
                set values [expr {$list ne "" ? [regexp -all -inline {[^,\s"]+} $list] : [list $scalar]}]
                set next {}
                foreach combination $combinations {
                    foreach value $values {
                        lappend next [concat $combination [list $key=$value]]
                    }
                }
                set combinations $next
            }
            dict set row combinations $combinations
        } elseif {[regexp {^at\s*=} $line]} {
            fail "$file: cannot read the conditions '$line'"
        }
    }
    set found {}
    foreach row $rows {
        if {[dict get $row figure] ne ""} {
            lappend found $row
        }
    }
    return $found
}

# ------------------------------------------------------------------------------
# values
# ------------------------------------------------------------------------------

# A where of "CORNER sample K" or "CORNER name=value ..."; returns the where
# without its sample part, and the sample number or "" for the nominal case.
proc ::bhaws::bench::where_parts {where} {
    set words [regexp -all -inline {\S+} $where]
    set index [lsearch -exact $words sample]
    if {$index < 0} {
        return [list [join $words " "] ""]
    }
    set sample [lindex $words $index+1]
    if {![string is integer -strict $sample] || [lsearch -exact [lrange $words $index+1 end] sample] >= 0} {
        fail "where '$where' has no single sample number"
    }
    return [list [join [lreplace $words $index $index+1] " "] $sample]
}

# Records {row where sample value unit} of a values.csv. A missing column,
# a row with a field more or less, a quoted field or a value that is not a
# number is an error.
proc ::bhaws::bench::read_values {file} {
    variable value_columns
    if {![file readable $file]} {
        fail "no values file $file"
    }
    set lines [split [::bhaws::ngspice::read_file $file] \n]

    # columns
    set header [split [lindex $lines 0] ,]
    set places [dict create]
    foreach column $value_columns {
        set place [lsearch -exact $header $column]
        if {$place < 0} {
            fail "$file: no column $column in '[lindex $lines 0]'"
        }
        dict set places $column $place
    }

    # rows
    set records {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {[string first \" $line] >= 0} {
            fail "$file line $number: a quoted field in '$line'"
        }
        set fields [split $line ,]
        if {[llength $fields] != [llength $header]} {
            fail "$file line $number: [llength $fields] fields, not [llength $header], in '$line'"
        }
        set field [dict create]
        dict for {column place} $places {
            dict set field $column [lindex $fields $place]
        }
        set value [dict get $field value]
        if {![::bhaws::ngspice::finite $value]} {
            fail "$file line $number: value '$value' of [dict get $field row] is not a number"
        }
        if {[dict get $field row] eq "" || [string trim [dict get $field where]] eq ""} {
            fail "$file line $number: no row or where in '$line'"
        }
        try {
            lassign [where_parts [dict get $field where]] where sample
        } trap {BHAWS BENCH} message {
            fail "$file line $number: $message"
        }
        lappend records [list [dict get $field row] $where $sample $value [dict get $field unit]]
    }
    if {[llength $records] == 0} {
        fail "$file holds no values"
    }
    return $records
}

# ------------------------------------------------------------------------------
# summary
# ------------------------------------------------------------------------------

# Summary rows {row where unit nominal least greatest mean sd samples}, one
# per row and where, in the order of the records; "-" where there is no
# value. The standard deviation is the sample one, over n - 1.
proc ::bhaws::bench::summary {records} {
    set groups [dict create]
    foreach record $records {
        lassign $record row where sample value unit
        set key [list $row $where]
        if {![dict exists $groups $key]} {
            dict set groups $key [dict create unit $unit nominal - samples {}]
        }
        if {[dict get $groups $key unit] ne $unit} {
            fail "row $row at $where has values in [dict get $groups $key unit] and in $unit"
        }
        if {$sample eq ""} {
            if {[dict get $groups $key nominal] ne "-"} {
                fail "row $row at $where has two nominal values"
            }
            dict set groups $key nominal $value
        } else {
            dict set groups $key samples [concat [dict get $groups $key samples] [list $value]]
        }
    }

    set rows {}
    dict for {key group} $groups {
        set values [dict get $group samples]
        set count  [llength $values]
        lassign {- - - -} least greatest mean deviation
        if {$count > 0} {
            set least    [tcl::mathfunc::min {*}$values]
            set greatest [tcl::mathfunc::max {*}$values]
            set mean     [expr {[tcl::mathop::+ {*}$values] / double($count)}]
        }
        if {$count > 1} {
            set squares 0.0
            foreach value $values {
                set squares [expr {$squares + ($value - $mean) ** 2}]
            }
            set deviation [expr {sqrt($squares / ($count - 1))}]
        }
        lappend rows [list {*}$key [dict get $group unit] [dict get $group nominal] \
            $least $greatest $mean $deviation $count]
    }
    return $rows
}

# Summary rows as text cells; "-" stays as it is.
proc ::bhaws::bench::cells {rows} {
    variable figure_format
    set result {}
    foreach row $rows {
        # format in an if: expr would read "2.5000" back as the number 2.5
        set figures [lmap value [lrange $row 3 7] {
            if {$value eq "-"} {
                string cat -
            } else {
                format $figure_format $value
            }
        }]
        lappend result [list {*}[lrange $row 0 2] {*}$figures [lindex $row 8]]
    }
    return $result
}

# Aligned lines: the names left, the figures right.
proc ::bhaws::bench::table {rows} {
    variable summary_columns
    set texts [linsert [cells $rows] 0 $summary_columns]
    set widths [lmap column $summary_columns {string length $column}]
    foreach text $texts {
        set index 0
        foreach cell $text {
            lset widths $index [expr {max([lindex $widths $index], [string length $cell])}]
            incr index
        }
    }
    set lines {}
    foreach text $texts {
        set line {}
        set index 0
        foreach cell $text width $widths {
            lappend line [format [expr {$index < 3 ? "%-*s" : "%*s"}] $width $cell]
            incr index
        }
        lappend lines [string trimright [join $line "  "]]
    }
    return $lines
}

# The summary is written beside its file and read back whole before it
# takes the file's place, so that a stopped or failed run leaves the last
# summary as it was.
proc ::bhaws::bench::write_summary {file rows} {
    variable summary_columns
    set lines [list [join $summary_columns \t]]
    foreach text [cells $rows] {
        lappend lines [join $text \t]
    }
    set partial $file.partial
    try {
        ::bhaws::ngspice::write_file $partial [join $lines \n]\n
        set back [split [string trimright [::bhaws::ngspice::read_file $partial] \n] \n]
        if {$back ne $lines} {
            fail "$partial reads back [llength $back] lines, not the [llength $lines] written"
        }
    } on error message {
        file delete $partial
        fail "$file is left as it was: $message"
    }
    file rename -force $partial $file
    return $file
}

# ------------------------------------------------------------------------------
# command
# ------------------------------------------------------------------------------

proc ::bhaws::bench::usage {} {
    return "usage: bhaws bench NAME ?-corners LIST? ?-mc N? ?-seed S? ?-schematic? ?-j N? ?-runs FOLDER?"
}

# bhaws bench NAME ?-corners LIST? ?-mc N? ?-seed S? ?-schematic? ?-j N? ?-runs FOLDER?
# Without -corners each row keeps its own corners, without -mc its own
# sample count, and without -seed signoff's own seed. The figures are not
# judged: a run that completes returns normally whatever signoff says of
# the rows.
proc ::bhaws::bench::command {args} {
    if {[llength $args] < 1 || [string match -* [lindex $args 0]]} {
        fail [usage]
    }
    set cell [lindex $args 0]
    set options [option_values [lrange $args 1 end]]

    # design
    set file [file join signoff $cell.toml]
    if {![regexp {^[A-Za-z0-9_]+$} $cell] || ![file isfile $file]} {
        fail "unknown design '$cell': no $file"
    }
    set configuration [configuration $file]
    if {[dict exists $options -corners]} {
        check_corners [dict get $options -corners] [corners $file [dict get $configuration includes]]
    }
    if {[dict exists $options -j]} {
        set workers [dict get $options -j]
    } else {
        set workers [::bhaws::lut::worker_count]
    }

    # signoff empties its output folder as it starts, so the summary lies
    # outside it and stays until a whole new one replaces it.
    set folder [file join runs bench $cell]
    if {[dict exists $options -runs]} {
        set folder [dict get $options -runs]
    }
    set signoff_folder [file join $folder signoff]
    set values_file    [file join $signoff_folder spec values.csv]
    set summary_file   [file join $folder summary.tsv]

    # A run that leaves no values must not read those of an earlier one.
    file delete $values_file

    set total [run_count $file [dict get $configuration includes] [dict get $configuration benches] $options \
        [corners $file [dict get $configuration includes]]]
    run [signoff_command $file [dict get $configuration benches] $options $workers $signoff_folder] \
        $signoff_folder $total

    # summary
    set rows [summary [read_values $values_file]]
    write_summary $summary_file $rows
    puts ""
    puts "bhaws bench $cell: [llength $rows] rows from $values_file"
    puts ""
    puts [join [table $rows] \n]
    flush stdout
    return [list "" "summary in $summary_file"]
}
