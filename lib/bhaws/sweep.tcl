# ==============================================================================
# sweep.tcl    one-parameter sensitivity studies of a design
# ==============================================================================

namespace eval ::bhaws::sweep {

    # figures of a step: row of the configuration, unit, kind
    # A dB figure's sensitivity is dB per doubling; the others' d ln y / d ln p.
    variable figures {
        gain_db     gain     dB   db
        f3db_mhz    f3db     MHz  log
        peaking_db  peaking  dB   db
        s11_db      s11      dB   db
        nf_db       nf       dB   db
        idd_ma      idd      mA   log
    }

    # parameters: kind, entries of the parameter file or bench parameter, unit
    variable parameters {
        Rfb    {resistor   rfb                      ohm}
        RD     {resistor   rd                       ohm}
        Rx     {resistor   rx                       ohm}
        VCAS   {divider    {rcas_top rcas_bottom}   V}
        Iload  {reference  rref                     ohm}
        M1     {fingers    m1                       um}
        M2     {fingers    m2                       um}
        MP     {fingers    mp                       um}
        Rs     {bench      rsource                  ohm}
        Cpad   {bench      cpad                     pF}
    }

    # words for the tables
    variable abouts {
        Rfb    {feedback resistor Rfb}
        RD     {load resistor RD}
        Rx     {resistor Rx from IN to VSS}
        VCAS   {cascode gate level, by the divider's ratio at its total resistance}
        Iload  {load current, by the mirror's reference resistor Rref; the value is Rref and the current goes as 1/Rref}
        M1     {width of M1 in whole fingers}
        M2     {width of M2 in whole fingers}
        MP     {width of MP in whole fingers; the mirror scales MP's current with it}
        Rs     {source resistance, the thesis's Rin}
        Cpad   {pad load at OUT; the thesis's Rout is a 50 ohm port, which this block does not drive}
    }

    # Directions that the inductorless thesis states, Section 6.3, as the
    # sign of the figure's change when the parameter rises. Flatness is read
    # as less peaking.
    variable thesis {
        RD    {gain_db    {+1 {Table 14: higher Rd gives higher gain}}}
        Rfb   {gain_db    {+1 {Table 14: higher Rfb gives higher gain}}
               peaking_db {-1 {Table 14: higher Rfb gives better flatness}}}
        Rs    {gain_db    {-1 {Table 14: lower Rin gives higher gain}}
               f3db_mhz   {-1 {Table 14: lower Rin gives a wider frequency response}}}
    }

    # benches and corner of every step
    variable benches {ac noise op}
}

# ------------------------------------------------------------------------------
# errors
# ------------------------------------------------------------------------------

proc ::bhaws::sweep::fail {message} {
    return -code error -errorcode {BHAWS SWEEP} $message
}

# ------------------------------------------------------------------------------
# steps
# ------------------------------------------------------------------------------

# Factors from A to B, geometric on each side of 1, so that an odd count
# has the design point exactly in the middle.
proc ::bhaws::sweep::factors {span steps} {
    if {![regexp {^([^:]+):([^:]+)$} $span -> low high]
            || ![string is double -strict $low] || ![string is double -strict $high]} {
        fail "span '$span' is not A:B with two numbers"
    }
    if {!($low > 0 && $low < 1.0 && $high > 1.0)} {
        fail "span '$span' must hold the design point: 0 < A < 1 < B"
    }
    if {![string is integer -strict $steps] || $steps < 2} {
        fail "step count '$steps' is not an integer of at least 2"
    }
    set factors {}
    for {set index 0} {$index < $steps} {incr index} {
        set place [expr {2.0 * $index / ($steps - 1) - 1.0}]
        if {$place < 0} {
            lappend factors [expr {exp(-$place * log($low))}]
        } elseif {$place > 0} {
            lappend factors [expr {exp($place * log($high))}]
        } else {
            lappend factors 1.0
        }
    }
    return $factors
}

# The two steps either side of the middle: beside it for an odd count,
# straddling it for an even one.
proc ::bhaws::sweep::centre_pair {count} {
    if {$count < 2} {
        fail "a sensitivity needs two steps or more, not $count"
    }
    if {$count % 2} {
        return [list [expr {$count / 2 - 1}] [expr {$count / 2 + 1}]]
    }
    return [list [expr {$count / 2 - 1}] [expr {$count / 2}]]
}

# Sensitivity of a figure between two steps, each {parameter figure}: dB
# per doubling of the parameter for kind db, d ln y / d ln p for kind log.
proc ::bhaws::sweep::sensitivity {kind first second} {
    lassign $first p1 y1
    lassign $second p2 y2
    foreach value [list $p1 $y1 $p2 $y2] {
        if {![string is double -strict $value]} {
            fail "sensitivity of '$value', which is not a number"
        }
    }
    if {$p1 <= 0 || $p2 <= 0 || $p1 == $p2} {
        fail "sensitivity between parameter values $p1 and $p2"
    }
    set span [expr {log($p2) - log($p1)}]
    switch -- $kind {
        db {
            return [expr {($y2 - $y1) / ($span / log(2.0))}]
        }
        log {
            if {$y1 <= 0 || $y2 <= 0} {
                fail "a logarithmic sensitivity of figures $y1 and $y2, not both positive"
            }
            return [expr {(log($y2) - log($y1)) / $span}]
        }
    }
    fail "sensitivity kind '$kind' is neither db nor log"
}

# agrees, differs, no change or not stated, and the thesis's words
proc ::bhaws::sweep::verdict {parameter figure value} {
    variable thesis
    if {![dict exists $thesis $parameter $figure]} {
        return [list "not stated" ""]
    }
    lassign [dict get $thesis $parameter $figure] sign stated
    if {$value == 0} {
        return [list "no change" $stated]
    }
    return [list [expr {$value * $sign > 0 ? "agrees" : "differs"}] $stated]
}

# ------------------------------------------------------------------------------
# scaled designs
# ------------------------------------------------------------------------------

# Resistor sizes for resistance r, at the design's segment count where the
# length can be drawn, else at the nearest count that can.
proc ::bhaws::sweep::resistor_sizes {table sizes r what} {
    set count [dict get $sizes segments]
    set counts [lsort -integer -unique [list $count {*}[lmap n {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16} {set n}]]]
    set counts [lsort -command [list apply {{count a b} {
        expr {abs($a - $count) - abs($b - $count)}}} $count] $counts]
    foreach segments $counts {
        set trial [dict replace $sizes segments $segments]
        if {![catch {::bhaws::fbcascode::resistor_array $table $trial $r $what} drawn]} {
            return $drawn
        }
    }
    fail [format "%s of %.4g ohm cannot be drawn at any count of 1 to 16 segments" $what $r]
}

proc ::bhaws::sweep::resistance {table sizes} {
    return [lindex [::bhaws::resistor::array $table $sizes] 0]
}

# The design with one parameter scaled by factor. Returns a dict: params,
# value (as simulated, in the parameter's unit), realised (the factor
# drawn) and at (a bench parameter for signoff sim, or empty).
proc ::bhaws::sweep::scaled {params design parameter factor} {
    variable parameters
    lassign [dict get $parameters $parameter] kind entries
    set table [dict get $design resistors]
    switch -- $kind {
        resistor {
            set sizes [dict get $params $entries]
            set before [resistance $table $sizes]
            set drawn [resistor_sizes $table $sizes [expr {$before * $factor}] $parameter]
            set after [resistance $table $drawn]
            dict set params $entries $drawn
            return [dict create params $params value $after realised [expr {$after / $before}] at ""]
        }
        reference {
            set sizes [dict get $params $entries]
            set before [resistance $table $sizes]
            set drawn [resistor_sizes $table $sizes [expr {$before / $factor}] $parameter]
            set after [resistance $table $drawn]
            dict set params $entries $drawn
            return [dict create params $params value $after realised [expr {$before / $after}] at ""]
        }
        divider {
            lassign $entries top_name bottom_name
            set top    [resistance $table [dict get $params $top_name]]
            set bottom [resistance $table [dict get $params $bottom_name]]
            set total  [expr {$top + $bottom}]
            set ratio  [expr {$bottom / $total * $factor}]
            if {$ratio >= 1.0} {
                fail [format "VCAS at a factor of %.4g would lie above the supply" $factor]
            }
            set top_sizes    [resistor_sizes $table [dict get $params $top_name] [expr {$total * (1 - $ratio)}] RCAS_TOP]
            set bottom_sizes [resistor_sizes $table [dict get $params $bottom_name] [expr {$total * $ratio}] RCAS_BOTTOM]
            dict set params $top_name $top_sizes
            dict set params $bottom_name $bottom_sizes
            set vdd [dict get $design supply]
            set before [expr {$vdd * $bottom / $total}]
            set top_after    [resistance $table $top_sizes]
            set bottom_after [resistance $table $bottom_sizes]
            set after [expr {$vdd * $bottom_after / ($top_after + $bottom_after)}]
            return [dict create params $params value $after realised [expr {$after / $before}] at ""]
        }
        fingers {
            set sizes [dict get $params $entries]
            set before [dict get $sizes fingers]
            set after [expr {max(1, int(round($before * $factor)))}]
            dict set params $entries fingers $after
            set width [dict get $sizes finger_width]
            return [dict create params $params value [expr {$after * $width}] \
                realised [expr {double($after) / $before}] at ""]
        }
        bench {
            set base [dict get $design $entries]
            set value [expr {$base * $factor}]
            set shown [expr {$entries eq "cpad" ? $value * 1e12 : $value}]
            return [dict create params $params value $shown realised $factor \
                at [format "%s=%.6g" $entries $value]]
        }
    }
    fail "parameter kind '$kind' is unknown"
}

# ------------------------------------------------------------------------------
# runs
# ------------------------------------------------------------------------------

# Script of one step: netlist of the scaled schematic, then the benches
# through signoff sim, one thread. signoff sim exits with 1 when a row is
# missed or not measured, and 2 when it cannot run; the netlist's own
# failure is 3.
proc ::bhaws::sweep::step_script {root folder cell corner at} {
    variable benches
    set rcfile [file join [::bhaws::lut::pdk_root] sky130A libs.tech xschem xschemrc]
    set lines [list \
        "xschem -n -s -q -x --rcfile '$rcfile' --tcl 'set top_is_subckt 1; set undo_type memory' -o '$folder' -N $cell.spice '$folder/$cell.sch' > '$folder/xschem.log' 2>&1 || { echo 'xschem failed; see $folder/xschem.log'; exit 3; }" \
        "grep -q '^\\.subckt $cell ' '$folder/$cell.spice' || { echo 'xschem wrote no subcircuit $cell'; exit 3; }" \
        "cd '$root' || exit 3"]
    set sim [list signoff sim signoff/$cell.toml {*}$benches --schematic --corner $corner --samples 0 -j 1 \
        -D netlist=$folder/$cell.spice --out $folder/sim]
    if {$at ne ""} {
        lappend sim --at $at
    }
    lappend lines [join $sim " "]
    return [join $lines \n]\n
}

# Runs each job {key script_file} with sh, at most workers at a time, and
# calls on_done with the key, the exit status and the output as each ends.
proc ::bhaws::sweep::run_jobs {jobs workers on_done} {
    variable pool
    if {![string is integer -strict $workers] || $workers < 1} {
        fail "worker count '$workers' is not a positive integer"
    }
    set pool [dict create waiting $jobs running 0]
    while {[llength [dict get $pool waiting]] > 0 || [dict get $pool running] > 0} {
        while {[dict get $pool running] < $workers && [llength [dict get $pool waiting]] > 0} {
            lassign [lindex [dict get $pool waiting] 0] key script
            dict set pool waiting [lrange [dict get $pool waiting] 1 end]
            set pipe [open |[list sh $script 2>@1] r]
            fconfigure $pipe -blocking 0
            set ::bhaws::sweep::output($key) ""
            fileevent $pipe readable [list ::bhaws::sweep::job_event $key $pipe $on_done]
            dict incr pool running
        }
        vwait ::bhaws::sweep::pool
    }
}

# Exit status of a finished pipe's program: a number, or the signal that
# ended it. The pipe is closed.
proc ::bhaws::sweep::pipe_status {pipe} {
    fileevent $pipe readable {}
    fconfigure $pipe -blocking 1
    try {
        close $pipe
    } trap CHILDSTATUS {- options} {
        return [lindex [dict get $options -errorcode] 2]
    } trap CHILDKILLED {- options} {
        return "killed ([lindex [dict get $options -errorcode] 2])"
    } on error message {
        return "unknown: $message"
    }
    return 0
}

proc ::bhaws::sweep::job_event {key pipe on_done} {
    variable pool
    variable output
    append output($key) [read $pipe]
    if {![eof $pipe]} {
        return
    }
    set status [pipe_status $pipe]
    try {
        {*}$on_done $key $status $output($key)
    } on error message {
        puts stderr "bhaws sweep: step $key: $message"
    }
    unset output($key)
    dict incr pool running -1
}

# Figures of one step from signoff's values.csv: the value of each row at
# the corner, with the step's bench parameter where it has one.
proc ::bhaws::sweep::step_figures {file corner at} {
    variable figures
    if {![file readable $file]} {
        fail "no values file $file"
    }
    set channel [open $file r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        fail "$file: header '[lindex $lines 0]' is not row,where,value,unit,netlist"
    }
    set where $corner
    if {$at ne ""} {
        lassign [split $at =] name value
        set where "$corner $name="
    }
    set found [dict create]
    foreach line [lrange $lines 1 end] {
        set fields [split $line ,]
        if {[llength $fields] != 5} {
            fail "$file: line '$line' has [llength $fields] fields, not 5"
        }
        lassign $fields row place value
        if {$at eq ""} {
            set match [expr {$place eq $corner}]
        } else {
            set match [expr {[string match "$where*" $place] && [llength $place] == 2}]
        }
        if {!$match} {
            continue
        }
        foreach {figure name unit kind} $figures {
            if {$row eq $name} {
                if {![string is double -strict $value]} {
                    fail "$file: $row at $place is '$value', not a number"
                }
                if {[dict exists $found $figure]} {
                    fail "$file: two values of $row at $corner"
                }
                dict set found $figure $value
            }
        }
    }
    foreach {figure name unit kind} $figures {
        if {![dict exists $found $figure]} {
            fail "$file: no value of $name at $corner"
        }
    }
    return $found
}

# ------------------------------------------------------------------------------
# tables
# ------------------------------------------------------------------------------

proc ::bhaws::sweep::figure_names {} {
    variable figures
    return [lmap {figure name unit kind} $figures {set figure}]
}

proc ::bhaws::sweep::figure_kind {figure} {
    variable figures
    foreach {name row unit kind} $figures {
        if {$name eq $figure} {
            return $kind
        }
    }
    fail "no figure $figure"
}

# Sensitivity rows {figure value unit verdict stated} at the design point,
# from step rows {step factor value realised figures}.
proc ::bhaws::sweep::sensitivities {parameter rows} {
    lassign [centre_pair [llength $rows]] first second
    set result {}
    foreach figure [figure_names] {
        set kind [figure_kind $figure]
        set ends {}
        foreach index [list $first $second] {
            set row [lindex $rows $index]
            lappend ends [list [lindex $row 3] [dict get [lindex $row 4] $figure]]
        }
        set value [sensitivity $kind {*}$ends]
        lassign [verdict $parameter $figure $value] word stated
        lappend result [list $figure $value [expr {$kind eq "db" ? "dB per doubling" : "d ln y / d ln p"}] $word $stated]
    }
    return $result
}

proc ::bhaws::sweep::table_lines {parameter unit rows} {
    set lines [list [format "%-5s %-8s %-12s %9s %9s %11s %9s %8s %8s" \
        step factor "value/$unit" gain_db f3db_mhz peaking_db s11_db nf_db idd_ma]]
    foreach row $rows {
        lassign $row step factor value realised found
        lappend lines [format "%-5d %-8.4f %-12.5g %9.3f %9.1f %11.3f %9.3f %8.3f %8.4f" \
            $step $factor $value {*}[lmap figure [figure_names] {dict get $found $figure}]]
    }
    return $lines
}

proc ::bhaws::sweep::sensitivity_lines {parameter rows} {
    lassign [centre_pair [llength $rows]] first second
    set lines [list "sensitivity at the design point, steps [expr {$first + 1}] and [expr {$second + 1}]"]
    foreach item [sensitivities $parameter $rows] {
        lassign $item figure value unit word stated
        set line [format "  %-11s %+9.4f %-16s %s" $figure $value $unit $word]
        if {$stated ne ""} {
            append line " ($stated)"
        }
        if {$word eq "differs"} {
            append line "; a finding, not an error"
        }
        lappend lines $line
    }
    return $lines
}

proc ::bhaws::sweep::write_table {file header rows} {
    set lines {}
    foreach {key value} $header {
        lappend lines "# $key\t$value"
    }
    lappend lines [join [list step factor value realised {*}[figure_names]] \t]
    foreach row $rows {
        lassign $row step factor value realised found
        lappend lines [join [list $step $factor $value $realised {*}[lmap figure [figure_names] {dict get $found $figure}]] \t]
    }
    set channel [open $file w]
    puts $channel [join $lines \n]
    close $channel
}

# Header dict and step rows of a table.tsv; every field is checked.
proc ::bhaws::sweep::read_table {file} {
    if {![file readable $file]} {
        fail "no sweep table $file"
    }
    set channel [open $file r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set header [dict create]
    set rows {}
    set columns [join [list step factor value realised {*}[figure_names]] \t]
    set seen_columns 0
    foreach line $lines {
        if {[regexp {^# (\w+)\t(.*)$} $line -> key value]} {
            dict set header $key $value
            continue
        }
        if {!$seen_columns} {
            if {$line ne $columns} {
                fail "$file: column line '$line' is not '$columns'"
            }
            set seen_columns 1
            continue
        }
        set fields [split $line \t]
        if {[llength $fields] != [llength [split $columns \t]]} {
            fail "$file: line '$line' has [llength $fields] fields"
        }
        foreach field $fields {
            if {![string is double -strict $field]} {
                fail "$file: field '$field' of line '$line' is not a number"
            }
        }
        set found [dict create]
        foreach figure [figure_names] value [lrange $fields 4 end] {
            dict set found $figure $value
        }
        lappend rows [list {*}[lrange $fields 0 3] $found]
    }
    foreach key {design parameter unit command commit} {
        if {![dict exists $header $key]} {
            fail "$file: no '# $key' line"
        }
    }
    if {[llength $rows] < 2} {
        fail "$file: [llength $rows] steps, fewer than 2"
    }
    return [list $header $rows]
}

# ------------------------------------------------------------------------------
# command
# ------------------------------------------------------------------------------

proc ::bhaws::sweep::usage {} {
    variable parameters
    return "usage: bhaws sweep NAME -param P -span A:B -steps N ?-corner C? ?-j N?, or bhaws sweep NAME -report FILE; parameters: [join [dict keys $parameters] {, }]"
}

proc ::bhaws::sweep::command {args} {
    variable parameters
    if {[llength $args] < 1 || [string match -* [lindex $args 0]]} {
        fail [usage]
    }
    set cell [lindex $args 0]
    set options [::bhaws::lut::option_values [lrange $args 1 end] \
        [dict create -param "" -span "" -steps "" -corner "" -j "" -report "" -runs [file join runs sweep]]]

    # design
    set config [file join signoff $cell.toml]
    set spec_file [file join specs $cell.tcl]
    set params_file [file join design $cell ${cell}_params.tcl]
    foreach file [list $config $spec_file $params_file] {
        if {![file readable $file]} {
            fail "unknown design '$cell': no $file"
        }
    }
    if {[dict get $options -report] ne ""} {
        return [report $cell [dict get $options -runs] [dict get $options -report]]
    }
    set parameter [dict get $options -param]
    if {![dict exists $parameters $parameter]} {
        fail "unknown parameter '$parameter'; known: [join [dict keys $parameters] {, }]"
    }
    set factors [factors [dict get $options -span] [dict get $options -steps]]
    try {
        set spec [::bhaws::spec::read $spec_file]
    } trap {BHAWS LIMITS} message {
        fail "spec file $spec_file: $message"
    }
    set corner [dict get $options -corner]
    if {$corner eq ""} {
        set corner [lindex [dict keys [dict get $spec corners]] 0]
    }
    if {![dict exists $spec corners $corner]} {
        fail "no corner '$corner' in the configuration; known: [join [dict keys [dict get $spec corners]] {, }]"
    }
    set workers [dict get $options -j]
    if {$workers eq ""} {
        set workers [::bhaws::lut::worker_count]
    }
    if {![string is integer -strict $workers] || $workers < 1} {
        fail "-j '$workers' is not a positive integer"
    }
    set params [::bhaws::schematic::read_params $params_file]
    set design [dict create \
        resistors [::bhaws::resistor::table $corner] \
        supply    [dict get $spec supply] \
        rsource   [dict get $spec source resistance] \
        cpad      [dict get $spec load pad]]
    set unit [lindex [dict get $parameters $parameter] 2]
    set command "bhaws sweep $cell -param $parameter -span [dict get $options -span] -steps [dict get $options -steps]"
    set commit [commit_name]

    # Steps are written to a new folder, which replaces the last table of
    # the same sweep only when every step has run.
    set root [pwd]
    set final [file normalize [file join [dict get $options -runs] $cell-$parameter]]
    set work "$final.partial"
    file delete -force $work
    file mkdir $work [file join $::env(HOME) .xschem]
    set jobs {}
    set steps [dict create]
    set index 0
    foreach factor $factors {
        incr index
        set folder [file join $work step_$index]
        file mkdir $folder
        try {
            set step [scaled $params $design $parameter $factor]
        } trap {BHAWS SWEEP} message {
            dict set steps $index [dict create factor $factor status failed reason $message]
            continue
        }
        set text [::bhaws::fbcascode::params_text $cell [dict get $step params] "$command, step $index"]
        set step_params [file join $folder ${cell}_params.tcl]
        ::bhaws::schematic::write_file $step_params [string trimright $text \n]
        ::bhaws::schematic::write $step_params $folder
        set script [file join $folder run.sh]
        ::bhaws::schematic::write_file $script [string trimright [step_script $root $folder $cell $corner [dict get $step at]] \n]
        dict set steps $index [dict merge $step [dict create factor $factor status running folder $folder]]
        lappend jobs [list $index $script]
    }

    # runs, a line as each ends
    variable state [dict create steps $steps corner $corner count [llength $factors]]
    foreach index [dict keys $steps] {
        if {[dict get $steps $index status] eq "failed"} {
            progress_line $index
        }
    }
    run_jobs $jobs $workers ::bhaws::sweep::step_done
    set steps [dict get $state steps]

    # table
    set rows {}
    set failed {}
    dict for {index step} $steps {
        if {[dict get $step status] ne "done"} {
            lappend failed $index
            continue
        }
        lappend rows [list $index [dict get $step factor] [dict get $step value] [dict get $step realised] [dict get $step figures]]
    }
    set lines [list "" "$command at $corner, schematic" "[dict get $::bhaws::sweep::abouts $parameter]" ""]
    lappend lines {*}[table_lines $parameter $unit $rows]
    if {[llength $failed] > 0} {
        puts [join $lines \n]
        flush stdout
        set which [expr {[llength $failed] == 1 ? "step" : "steps"}]
        fail "[llength $failed] of [llength $factors] steps failed ($which [join $failed {, }]); the last table of this sweep is left in place"
    }
    write_table [file join $work table.tsv] [list design $cell parameter $parameter unit $unit \
        command $command commit $commit corner $corner] $rows
    file delete -force $final
    file rename $work $final
    lappend lines "" {*}[sensitivity_lines $parameter $rows] "" "table: [file join $final table.tsv]"
    return $lines
}

# The tree's commit, or none: a tree that is no checkout, or one that git
# refuses because another user owns it, is swept all the same.
proc ::bhaws::sweep::commit_name {} {
    if {[catch {exec git describe --always --dirty --abbrev=7 2>/dev/null} commit]} {
        return none
    }
    return $commit
}

proc ::bhaws::sweep::step_done {index status output} {
    variable state
    variable figures
    set step [dict get $state steps $index]
    set lines [lsearch -all -inline -not [split [string trim $output] \n] {}]
    if {$status ni {0 1}} {
        dict set step status failed
        dict set step reason "exit $status: [lindex $lines end]"
    } else {
        try {
            dict set step figures [step_figures [file join [dict get $step folder] sim spec values.csv] \
                [dict get $state corner] [dict get $step at]]
            dict set step status done
        } trap {BHAWS SWEEP} message {
            # signoff's own line for a figure that was not measured
            foreach {figure row unit kind} $figures {
                set unmeasured [lsearch -inline $lines "row $row, not measured*"]
                if {$unmeasured ne ""} {
                    set message $unmeasured
                    break
                }
            }
            dict set step status failed
            dict set step reason $message
        }
    }
    dict set state steps $index $step
    progress_line $index
}

proc ::bhaws::sweep::progress_line {index} {
    variable state
    set step [dict get $state steps $index]
    set head [format "step %d of %d, factor %.4f:" $index [dict get $state count] [dict get $step factor]]
    if {[dict get $step status] eq "done"} {
        set found [dict get $step figures]
        puts [format "%s gain %.2f dB, edge %.0f MHz, S11 %.2f dB, NF %.2f dB, %.3f mA" $head \
            [dict get $found gain_db] [dict get $found f3db_mhz] [dict get $found s11_db] \
            [dict get $found nf_db] [dict get $found idd_ma]]
    } else {
        puts "$head failed: [dict get $step reason]"
    }
    flush stdout
}

# ------------------------------------------------------------------------------
# report
# ------------------------------------------------------------------------------

proc ::bhaws::sweep::rst_table {widths header rows} {
    set lines [list ".. list-table::" "   :header-rows: 1" "   :widths: [join $widths { }]" ""]
    foreach row [list $header {*}$rows] {
        set first 1
        foreach cell $row {
            lappend lines [expr {$first ? "   * - $cell" : "     - $cell"}]
            set first 0
        }
    }
    return $lines
}

# The datasheet of every study whose table lies under runs, written to
# file; the tables are read, never run again.
proc ::bhaws::sweep::report {cell runs file} {
    variable parameters
    variable abouts
    variable thesis
    set studies {}
    foreach parameter [dict keys $parameters] {
        set table [file join $runs $cell-$parameter table.tsv]
        if {![file exists $table]} {
            fail "no table of the study $parameter: $table; run 'bhaws sweep $cell -param $parameter' first"
        }
        lappend studies $parameter [read_table $table]
    }
    set rule ".. [string repeat = 77]"
    set name [file tail $file]
    set lines [list $rule ".. $name    sensitivity studies of $cell" $rule "" \
        ".. Generated by 'bhaws sweep $cell -report $file' from the tables of" \
        ".. 'bhaws sweep'; do not edit." "" \
        [string repeat = 40] "Sensitivity studies of ``$cell``" [string repeat = 40] ""]

    # purpose and method
    lappend lines "1. Purpose" "==========" "" \
        "The studies below repeat the one-parameter studies of the inductorless thesis (Section 6.3, Tables 10 to 14) on \`\`$cell\`\`: each sweeps one parameter of the design and prints the figures of the project's ac, noise and op benches. They are characterisation while designing and give no verdict; the limits are held by \`\`signoff\`\`." "" \
        "2. Method" "=========" "" \
        "Each study scales one parameter by factors from A to B, stepped geometrically on either side of 1, so that the middle of an odd step count is the design point. Every step writes a scaled parameter file, the schematic and its netlist, and runs \`\`signoff sim\`\` on it at the corner named with each table, on the schematic. Finger counts are whole and resistor segments are drawn to 0.05 um, so the value column gives what was simulated, not the factor asked for." "" \
        "The sensitivity at the design point is taken by a central difference between the two steps next to the middle, with the realised factors: d ln y / d ln p for the edge and the supply current, and dB per doubling of the parameter for the gain, peaking, S11 and NF. Where the thesis states a direction for a parameter, the sign of the sensitivity is marked as agreeing or differing, or as no change where the two steps give the same figure; the thesis's amplifier is a different multi-stage circuit at a higher supply, so a difference is a finding, not an error." ""

    # studies
    lappend lines "3. Studies" "==========" ""
    set number 0
    set findings {}
    foreach {parameter study} $studies {
        incr number
        lassign $study header rows
        set title "3.$number $parameter"
        lappend lines $title [string repeat - [string length $title]] ""
        lappend lines "The parameter is the [dict get $abouts $parameter]. The table below was made by \`\`[dict get $header command]\`\` at [dict get $header corner], commit [dict get $header commit]." ""
        set body {}
        foreach row $rows {
            lassign $row step factor value realised found
            lappend body [list $step [format %.4f $factor] [format %.5g $value] \
                {*}[lmap figure [figure_names] form {%.2f %.1f %.3f %.2f %.3f %.3f} {format $form [dict get $found $figure]}]]
        }
        lappend lines {*}[rst_table {6 9 12 10 10 10 10 10 10} \
            [list Step Factor "Value ([dict get $header unit])" "Gain (dB)" "Edge (MHz)" "Peaking (dB)" "S11 (dB)" "NF (dB)" "Supply (mA)"] $body] ""
        lassign [centre_pair [llength $rows]] first second
        lappend lines "The sensitivities at the design point, between steps [lindex $rows $first 0] and [lindex $rows $second 0], are listed below." ""
        set body {}
        foreach item [sensitivities $parameter $rows] {
            lassign $item figure value unit word stated
            lappend body [list "``$figure``" [format %+.4f $value] $unit [expr {$stated eq "" ? "not stated" : $stated}] $word]
            if {$word ne "not stated"} {
                set ends [list [dict get [lindex $rows 0 4] $figure] [dict get [lindex $rows end 4] $figure]]
                lappend findings [list $parameter $figure $value $unit $word $stated $ends]
            }
        }
        lappend lines {*}[rst_table {15 12 20 38 15} [list Figure Sensitivity Unit "Thesis" Verdict] $body] ""
    }

    # comparison
    lappend lines "4. Comparison with the thesis" "=============================" "" \
        "The thesis states a direction for the figures listed below; every other figure and parameter is not stated there. The thesis's widths (Table 13) belong to devices of its own multi-stage circuit with no one-to-one counterpart here, and its bias voltages (Tables 10 to 12) are levels of separate supplies, so neither is compared." ""
    set body {}
    foreach finding $findings {
        lassign $finding parameter figure value unit word stated
        lappend body [list $parameter "``$figure``" $stated [format "%+.4f %s" $value $unit] $word]
    }
    lappend lines {*}[rst_table {10 15 40 20 15} [list Parameter Figure Thesis Found Verdict] $body] ""
    foreach finding $findings {
        lassign $finding parameter figure value unit word stated ends
        set words [string range $stated [expr {[string first : $stated] + 2}] end]
        set span [format "from %.4g at the first step to %.4g at the last" {*}$ends]
        switch -- $word {
            differs {
                lappend lines [format "%s: the thesis states that %s; here %s moves the other way, %+.4f %s at the design point, %s." \
                    $parameter $words $figure $value $unit $span] ""
            }
            "no change" {
                lappend lines [format "%s: the thesis states that %s; here %s does not move between the two steps beside the design point, and runs %s." \
                    $parameter $words $figure $span] ""
            }
        }
    }
    ::bhaws::schematic::write_file $file [string trimright [join $lines \n] \n]
    return [list "wrote $file from [expr {[llength $studies] / 2}] studies"]
}
