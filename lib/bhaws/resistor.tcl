# ==============================================================================
# resistor.tcl    res_high_po tables of resistance and capacitance
# ==============================================================================

namespace eval ::bhaws::resistor {
    variable device  sky130_fd_pr__res_high_po
    variable widths  {0.35 0.69 1.41 2.85 5.73}
    variable lengths {10 20}

    # res and cap corner of a limits file -> words of the kit's file names
    variable parameter_words {nominal nom high high low low}
    variable rescap_words    {nominal typical high high low low}

    variable columns {
        w          um
        r_fixed    ohm
        r_length   ohm/um
        c_fixed    fF
        c_length   fF/um
    }
    variable header_keys {kit library device corner model command points}
    variable cache [dict create]
}

# ------------------------------------------------------------------------------
# errors
# ------------------------------------------------------------------------------

proc ::bhaws::resistor::fail {message} {
    return -code error -errorcode {BHAWS RESISTOR} $message
}

# ------------------------------------------------------------------------------
# corners
# ------------------------------------------------------------------------------

# Corner name -> {process P temp T res R cap C}; a process named alone is
# at room temperature with nominal resistors and capacitors.
proc ::bhaws::resistor::corner {name named library} {
    set corner [::bhaws::lut::corner $name $named $library]
    foreach key {res cap} {
        set value nominal
        if {[dict exists $named $name $key]} {
            set value [dict get $named $name $key]
        }
        if {$value ni {nominal high low}} {
            fail "corner '$name': $key '$value' is not nominal, high or low"
        }
        dict set corner $key $value
    }
    return $corner
}

# Corner of a limits file as model_lines takes it, nominal where it names
# no resistor or capacitor corner.
proc ::bhaws::resistor::corner_of {corner} {
    set result [dict create process [dict get $corner process] temp [dict get $corner temp]]
    foreach key {res cap} {
        dict set result $key [expr {[dict exists $corner $key] ? [dict get $corner $key] : "nominal"}]
    }
    return $result
}

# Model lines of the process section, with the resistor and capacitor
# files of the corner in place of the nominal ones and every path absolute.
proc ::bhaws::resistor::model_lines {library corner} {
    variable parameter_words
    variable rescap_words
    set process [dict get $corner process]
    set section {}
    set inside  0
    foreach line [split [::bhaws::ngspice::read_file $library] \n] {
        if {[regexp {^\s*\.lib\s+(\S+)\s*$} $line -> name]} {
            set inside [expr {$name eq $process}]
        } elseif {[regexp {^\s*\.endl\M} $line]} {
            set inside 0
        } elseif {$inside} {
            lappend section $line
        }
    }
    if {[llength $section] == 0} {
        fail "no section $process in $library"
    }
    set res [dict get $corner res]
    set cap [dict get $corner cap]
    set swaps [list \
        parameters_res_nom.spice      parameters_res_[dict get $parameter_words $res].spice \
        parameters_cap_nom.spice      parameters_cap_[dict get $parameter_words $cap].spice \
        res_typical__cap_typical      res_[dict get $rescap_words $res]__cap_[dict get $rescap_words $cap]]
    foreach {from to} $swaps {
        if {![string match "*$from*" [join $section \n]]} {
            fail "section $process of $library names no $from to replace"
        }
    }
    set folder [file dirname $library]
    set lines {}
    foreach line $section {
        if {[regexp {^\s*\.param\s} $line]} {
            lappend lines [string trim $line]
        } elseif {[regexp {^\s*\.include\s+"?([^"\s]+)"?} $line -> path]} {
            set path [file join $folder [string map $swaps $path]]
            if {![file readable $path]} {
                fail "model file $path is missing"
            }
            lappend lines ".include $path"
        }
    }
    return $lines
}

# ------------------------------------------------------------------------------
# deck
# ------------------------------------------------------------------------------

# Each width at two lengths, twice: one copy driven across its ends for
# the resistance, one driven at both ends against the substrate for the
# capacitance.
proc ::bhaws::resistor::deck {corner library} {
    variable widths
    variable lengths
    set lines [list "* res_high_po table at [dict get $corner process], [dict get $corner temp] C,\
res [dict get $corner res], cap [dict get $corner cap]"]
    lappend lines {*}[model_lines $library $corner] ".temp [dict get $corner temp]"
    set points {}
    foreach width $widths {
        set model [::bhaws::schematic::resistor_model $width]
        foreach length $lengths {
            set name [string map {. p} ${width}_$length]
            lappend lines "xr$name r$name 0 0 sky130_fd_pr__$model l=$length"
            lappend lines "vr$name r$name 0 dc 1"
            lappend lines "xc$name c$name c$name 0 sky130_fd_pr__$model l=$length"
            lappend lines "vc$name c$name 0 dc 0 ac 1"
            lappend points $name $width $length
        }
    }
    lappend lines ".control" "set num_threads=1" "op"
    foreach {name width length} $points {
        lappend lines "let r$name = -1/i(vr$name)" "echo res_dc $width $length \$&r$name"
    }
    lappend lines "ac lin 1 1e6 1e6"
    foreach {name width length} $points {
        lappend lines "let c$name = -imag(i(vc$name))/(2*pi*1e6)*1e15" "echo res_ac $width $length \$&c$name"
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}

# Rows {w r_fixed r_length c_fixed c_length} from the echoed points.
proc ::bhaws::resistor::rows {output} {
    variable widths
    variable lengths
    set values [dict create]
    foreach line [split $output \n] {
        if {![regexp {^res_(dc|ac)\s} $line]} {
            continue
        }
        if {[llength $line] != 4} {
            fail "cannot read '$line'"
        }
        lassign $line kind width length value
        set kind [string range $kind 4 end]
        if {$width ni $widths || $length ni $lengths} {
            fail "'$line' is of no width and length of the deck"
        }
        if {![::bhaws::ngspice::finite $value] || $value <= 0} {
            fail "'$line' holds no positive number"
        }
        if {[dict exists $values $kind/$width/$length]} {
            fail "'$line' gives a second $kind value of width $width at length $length"
        }
        # echo writes whole values as integers
        dict set values $kind/$width/$length [expr {double($value)}]
    }
    lassign $lengths short long
    set rows {}
    foreach width $widths {
        set row [list $width]
        foreach kind {dc ac} {
            foreach length $lengths {
                if {![dict exists $values $kind/$width/$length]} {
                    fail "no $kind value of width $width at length $length"
                }
            }
            set low  [dict get $values $kind/$width/$short]
            set high [dict get $values $kind/$width/$long]
            set slope [expr {($high - $low) / ($long - $short)}]
            lappend row [expr {$low - $slope * $short}] $slope
        }
        lappend rows $row
    }
    return $rows
}

# ------------------------------------------------------------------------------
# table files
# ------------------------------------------------------------------------------

proc ::bhaws::resistor::table_file {folder corner} {
    variable device
    return [file join $folder $device $corner.tsv]
}

# A table is written beside its file and read back whole; the build
# renames every table into place only once all of them have been, so that
# a failed, garbled or stopped build leaves the old tables as they were.
proc ::bhaws::resistor::write_partial {file header rows} {
    variable columns
    set lines [list \
        "# [string repeat = 78]" \
        "# [file tail $file]    resistor table, written by bhaws lut resistors; do not edit" \
        "# [string repeat = 78]"]
    foreach {key value} $header {
        lappend lines [format "# %-10s %s" $key $value]
    }
    set names {}
    foreach {name unit} $columns {
        lappend names "$name\[$unit\]"
    }
    lappend lines [join $names \t]
    foreach row $rows {
        lappend lines [join [lmap value $row {format %.6g $value}] \t]
    }
    file mkdir [file dirname $file]
    set partial $file.partial
    set channel [open $partial w]
    puts $channel [join $lines \n]
    close $channel
    try {
        read $partial
    } on error message {
        file delete $partial
        fail "$file is left as it was: $message"
    }
    return $partial
}

# ------------------------------------------------------------------------------
# build
# ------------------------------------------------------------------------------

proc ::bhaws::resistor::build {args} {
    set options [::bhaws::lut::option_values $args [dict create \
        -corners "" \
        -kit     sky130A \
        -limits  [lsort [glob -nocomplain signoff/*.limits.toml]] \
        -o       lut \
        -runs    [file join runs lut] \
        -j       ""]]

    # kit and corners
    set library [::bhaws::lut::library [dict get $options -kit]]
    lassign [::bhaws::lut::corner_names $options] named names
    set workers [::bhaws::lut::workers $options]

    # one run per corner
    set jobs    {}
    set corners [dict create]
    foreach name $names {
        dict set corners $name [corner $name $named $library]
        file delete [table_file [dict get $options -o] $name].partial
        lappend jobs [list $name [file join [dict get $options -runs] res_high_po $name] \
            [deck [dict get $corners $name] $library]]
    }
    try {
        set outputs [::bhaws::ngspice::run_all $jobs $workers]
    } trap {BHAWS NGSPICE} message {
        fail $message
    }

    # tables, renamed into place once every one is written
    set partials {}
    set written  {}
    try {
        foreach job $jobs {
            lassign $job name folder
            set corner [dict get $corners $name]
            try {
                set rows [rows [dict get $outputs $name]]
            } trap {BHAWS RESISTOR} message {
                fail "ngspice run in [file normalize $folder]: $message"
            }
            set header [list \
                kit     [dict get $options -kit] \
                library "$library section [dict get $corner process], res [dict get $corner res], cap [dict get $corner cap]" \
                device  "sky130_fd_pr__res_high_po_W, one segment" \
                corner  "$name: [dict get $corner temp] C" \
                model   "R(l) = r_fixed + r_length l from an op run; C(l) = c_fixed + c_length l, both ends to the substrate, from an ac run at 1 MHz; at l 10 and 20 um" \
                command "bhaws lut resistors $args" \
                points  [llength $rows]]
            lappend partials [write_partial [table_file [dict get $options -o] $name] $header $rows]
        }
    } on error {message options} {
        foreach partial $partials {
            file delete $partial
        }
        return -options $options $message
    }
    foreach partial $partials {
        set file [file rootname $partial]
        file rename -force $partial $file
        lappend written $file
    }
    return $written
}

# ------------------------------------------------------------------------------
# reading
# ------------------------------------------------------------------------------

proc ::bhaws::resistor::read {file} {
    variable columns
    variable header_keys
    variable widths
    if {![file readable $file]} {
        fail "no resistor table $file; run bhaws lut resistors"
    }
    set keys  {}
    set names {}
    foreach {name unit} $columns {
        lappend names "$name\[$unit\]"
    }
    set rows [dict create]
    set seen_columns 0
    foreach line [split [::bhaws::ngspice::read_file $file] \n] {
        if {[regexp {^# (\S+)\s} $line -> key] && $key in $header_keys} {
            lappend keys $key
            continue
        }
        if {[string match "#*" $line] || [string trim $line] eq ""} {
            continue
        }
        set fields [split $line \t]
        if {!$seen_columns} {
            if {$fields ne $names} {
                fail "$file: column line '$line' is not '[join $names { }]'"
            }
            set seen_columns 1
            continue
        }
        if {[llength $fields] != [llength $names]} {
            fail "$file: row '$line' has [llength $fields] fields, not [llength $names]"
        }
        foreach field $fields {
            if {![::bhaws::ngspice::finite $field]} {
                fail "$file: field '$field' of row '$line' is not a number"
            }
        }
        dict set rows [expr {double([lindex $fields 0])}] [lrange $fields 1 end]
    }
    if {$keys ne $header_keys} {
        fail "$file: header keys '$keys' are not '$header_keys'"
    }
    foreach width $widths {
        if {![dict exists $rows [expr {double($width)}]]} {
            fail "$file: no row of width $width"
        }
    }
    if {[dict size $rows] != [llength $widths]} {
        fail "$file: [dict size $rows] rows, not [llength $widths]"
    }
    return $rows
}

proc ::bhaws::resistor::table {corner {folder lut}} {
    variable cache
    set file [file normalize [table_file $folder $corner]]
    if {![dict exists $cache $file]} {
        dict set cache $file [read $file]
    }
    return [dict get $cache $file]
}

# ------------------------------------------------------------------------------
# arrays
# ------------------------------------------------------------------------------

# {R C} of an array of equal segments, joined in series or in parallel;
# C is the capacitance of every segment to the substrate.
proc ::bhaws::resistor::array {table sizes} {
    set width [expr {double([dict get $sizes width])}]
    if {![dict exists $table $width]} {
        fail "res_high_po has no width $width in the table"
    }
    lassign [dict get $table $width] r_fixed r_length c_fixed c_length
    set length   [dict get $sizes segment_length]
    set segments [dict get $sizes segments]
    set r [expr {$r_fixed + $r_length * $length}]
    set c [expr {($c_fixed + $c_length * $length) * 1e-15 * $segments}]
    switch -- [dict get $sizes joined] {
        series   { return [list [expr {$r * $segments}] $c] }
        parallel { return [list [expr {$r / $segments}] $c] }
    }
    fail "joined '[dict get $sizes joined]' is neither series nor parallel"
}

# Segment length that gives resistance r with the segments and joining
# of sizes, before rounding.
proc ::bhaws::resistor::segment_length {table sizes r} {
    set width [expr {double([dict get $sizes width])}]
    if {![dict exists $table $width]} {
        fail "res_high_po has no width $width in the table"
    }
    lassign [dict get $table $width] r_fixed r_length
    set segments [dict get $sizes segments]
    set per_segment [expr {[dict get $sizes joined] eq "series" ? $r / $segments : $r * $segments}]
    return [expr {($per_segment - $r_fixed) / $r_length}]
}
