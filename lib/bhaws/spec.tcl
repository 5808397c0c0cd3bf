# ==============================================================================
# spec.tcl    specification files of the sizer
# ==============================================================================

namespace eval ::bhaws::spec {

    # Required entries of a spec file of each topology: a key path and what
    # its value must be.
    variable schemas {
        fbcascode {
            cell                    name
            topology                name
            limits                  file
            supply                  positive
            {source resistance}     positive
            {source coupling}       {word dc}
            {driver lowpass resistance}   positive
            {driver lowpass capacitance}  positive
            {load pad}              positive
            {load comparator}       positive
            {comparator cell}       name
            {comparator stage}      name
            {estimates wiring}      positive
            {estimates wiring_in}   positive
            {estimates wiring_in_x} positive
            {estimates wiring_x}    positive
            {estimates gate_sheet}  positive
            {replica ratios}        numbers
            {replica offset}        positive
            {replica noise}         positive
            {replica current}       positive
            {replica band}          numbers
            {replica corner}        positive
            {replica supply_return} positive
            margins                 dict
            choices                 dict
        }
        preamp_latch {
            cell                    name
            topology                name
            limits                  file
            supply                  positive
            clock                   positive
            {preamp gain}           positive
            {preamp bandwidth}      positive
            {noise fraction}        positive
            {noise frequency}       positive
            {noise step}            positive
            {noise offsets}         numbers
            {noise count}           count
            {noise latch_frequency} positive
            {noise static_length}   positive
            {function step}         positive
            {function cycles}       count
            {offset span}           positive
            {offset steps}          count
            {offset cycles}         count
            {system span}           positive
            {system steps}          count
            {estimates wiring}      positive
            margins                 dict
            choices                 dict
        }
    }
}

# ------------------------------------------------------------------------------
# errors
# ------------------------------------------------------------------------------

proc ::bhaws::spec::fail {message} {
    return -code error -errorcode {BHAWS SPEC} $message
}

# ------------------------------------------------------------------------------
# values
# ------------------------------------------------------------------------------

proc ::bhaws::spec::is_number {value} {
    return [expr {[string is double -strict $value] && $value == $value
        && abs($value) <= 1.7976931348623157e308}]
}

# Checks value against one kind of the schema; returns an error text or "".
proc ::bhaws::spec::kind_error {kind value} {
    switch -- [lindex $kind 0] {
        name {
            if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $value]} {
                return "'$value' is not a name"
            }
        }
        file {
            if {![file readable $value]} {
                return "file '$value' cannot be read"
            }
        }
        positive {
            if {![is_number $value] || $value <= 0} {
                return "'$value' is not a positive number"
            }
        }
        number {
            if {![is_number $value]} {
                return "'$value' is not a number"
            }
        }
        word {
            if {$value ni [lrange $kind 1 end]} {
                return "'$value' is not one of [join [lrange $kind 1 end] {, }]"
            }
        }
        dict {
            if {[catch {dict size $value}] || [llength $value] == 0} {
                return "'$value' is not a list of keys and values"
            }
        }
        numbers {
            if {[catch {llength $value} count] || $count == 0} {
                return "'$value' is not a list of numbers"
            }
            foreach number $value {
                if {![is_number $number]} {
                    return "'$value' is not a list of numbers"
                }
            }
        }
        count {
            if {![string is integer -strict $value] || $value < 1} {
                return "'$value' is not a whole number of one or more"
            }
        }
    }
    return ""
}

# A value at a key path of a dict, or a clear error naming the path.
proc ::bhaws::spec::value {spec path {kind ""}} {
    if {[catch {dict exists $spec {*}$path} present] || !$present} {
        fail "spec has no entry '[join $path { }]'"
    }
    set value [dict get $spec {*}$path]
    if {$kind ne ""} {
        set problem [kind_error $kind $value]
        if {$problem ne ""} {
            fail "spec entry '[join $path { }]': $problem"
        }
    }
    return $value
}

# ------------------------------------------------------------------------------
# reading
# ------------------------------------------------------------------------------

# Variables of a Tcl data file, run in a safe child interpreter: only
# the words of data (set, dict, list, expr and the like) exist there, so
# that exit, exec, file, open or source in the file is an error with its
# line, and the host keeps running. Returns name -> value of the names
# that the file sets.
proc ::bhaws::spec::evaluate {file names} {
    set channel [open $file r]
    set text [::read $channel]
    close $channel
    set child [interp create -safe]
    try {
        # The line is read inside the child: across interpreters it is lost.
        $child eval [list set ::bhaws_text $text]
        if {[$child eval {catch $::bhaws_text bhaws_message bhaws_options}]} {
            set message [$child eval {set bhaws_message}]
            set line [$child eval {dict get $bhaws_options -errorline}]
            if {[regexp {^invalid command name "([^"]+)"$} $message -> word]
                    && $word in {exit exec file open source cd glob load socket}} {
                set message "'$word' is not allowed in a data file"
            }
            return -code error "line $line: [lindex [split $message \n] 0]"
        }
        set values [dict create]
        foreach name $names {
            if {[$child eval [list info exists $name]]} {
                dict set values $name [$child eval [list set $name]]
            }
        }
        return $values
    } finally {
        interp delete $child
    }
}

# A spec file is Tcl that fills the dict spec; it runs in a child
# interpreter, so that nothing else it sets reaches the caller.
proc ::bhaws::spec::read {file} {
    variable schemas
    if {![file readable $file]} {
        fail "no spec file $file"
    }
    if {[catch {evaluate $file spec} values]} {
        fail "spec file $file $values"
    }
    if {![dict exists $values spec]} {
        fail "spec file $file sets no dict spec"
    }
    set spec [dict get $values spec]
    if {[catch {dict size $spec}]} {
        fail "spec file $file: spec is not a dict"
    }

    # entries of the spec's topology
    try {
        set topology [value $spec topology name]
    } trap {BHAWS SPEC} message {
        fail "spec file $file: $message"
    }
    if {![dict exists $schemas $topology]} {
        fail "spec file $file: no topology '$topology'; known: [join [dict keys $schemas] {, }]"
    }
    foreach {path kind} [dict get $schemas $topology] {
        try {
            value $spec $path $kind
        } trap {BHAWS SPEC} message {
            fail "spec file $file: $message"
        }
    }

    # limits and the margin of every row
    set limits [::bhaws::limits::read [dict get $spec limits]]
    try {
        dict set spec targets [targets $limits [dict get $spec margins]]
    } trap {BHAWS SPEC} message {
        fail "spec file $file: $message"
    }
    dict set spec corners [::bhaws::limits::corners [list [dict get $spec limits]]]
    return $spec
}

# ------------------------------------------------------------------------------
# targets
# ------------------------------------------------------------------------------

# Row name -> {figure F sense S limit L margin M target T unit U}: S lists
# the bounds of the row, min, max or both, and L and T hold one value for
# each, in the same order. Each row of the limits file needs a margin,
# except the mismatch rows, which the hand equations cannot predict; a
# margin of no row is an error.
proc ::bhaws::spec::targets {limits margins} {
    set targets [dict create]
    set rows    {}
    foreach row [dict get $limits tables spec] {
        set name [dict get $row name]
        if {[dict exists $row samples]} {
            continue
        }
        lappend rows $name
        if {![dict exists $margins $name]} {
            fail "no margin for row $name"
        }
        set margin [dict get $margins $name]
        if {![is_number $margin] || $margin < 0} {
            fail "margin '$margin' of row $name is not a number of zero or more"
        }
        set senses  {}
        set bounds  {}
        set goals   {}
        foreach sense {min max} {
            if {[dict exists $row $sense]} {
                set limit [dict get $row $sense]
                lappend senses $sense
                lappend bounds $limit
                lappend goals  [expr {$sense eq "min" ? $limit + $margin : $limit - $margin}]
            }
        }
        if {[llength $senses] == 0} {
            fail "row $name has neither min nor max"
        }
        if {[llength $senses] == 2 && [lindex $goals 0] > [lindex $goals 1]} {
            fail "row $name: margin $margin leaves nothing between min [lindex $bounds 0] and max [lindex $bounds 1]"
        }
        dict set targets $name [dict create figure [dict get $row figure] sense $senses \
            limit $bounds margin $margin target $goals unit [dict get $row unit]]
    }
    foreach name [dict keys $margins] {
        if {$name ni $rows} {
            fail "margin for '$name', which is no row of the limits file outside the mismatch rows"
        }
    }
    return $targets
}

# The line that names a missed target, or "" when the predicted value
# meets every bound of it.
proc ::bhaws::spec::miss {row corner value target} {
    foreach sense [dict get $target sense] limit [dict get $target limit] goal [dict get $target target] {
        if {($sense eq "min" && $value >= $goal) || ($sense eq "max" && $value <= $goal)} {
            continue
        }
        return [format "row %s at %s: %.4g %s predicted, target %s %g (limit %g, margin %g)" \
            $row $corner $value [dict get $target unit] \
            [expr {$sense eq "min" ? "at least" : "at most"}] \
            $goal $limit [dict get $target margin]]
    }
    return ""
}
