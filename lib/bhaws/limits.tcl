# ==============================================================================
# limits.tcl    corners and rows of a limits file
# ==============================================================================

namespace eval ::bhaws::limits {
    variable key_pattern    {^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*}
    variable string_pattern {"([^"\\]*)"\s*(#.*)?$}
    variable number_pattern {([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)\s*(#.*)?$}
    variable truth_pattern  {(true|false)\s*(#.*)?$}
}

# ------------------------------------------------------------------------------
# errors
# ------------------------------------------------------------------------------

proc ::bhaws::limits::fail {message} {
    return -code error -errorcode {BHAWS LIMITS} $message
}

# ------------------------------------------------------------------------------
# reading
# ------------------------------------------------------------------------------

# The limits files use a small part of TOML: comments, [[TABLE]] headers and
# KEY = VALUE lines whose value is a quoted string, a number, true or false.
# Anything else is an error, so that a garbled file never reads as a
# shorter one.
proc ::bhaws::limits::read {file} {
    variable key_pattern
    variable string_pattern
    variable number_pattern
    variable truth_pattern
    if {![file readable $file]} {
        fail "no limits file $file"
    }
    set text [::bhaws::ngspice::read_file $file]

    set top    [dict create]
    set tables [dict create]
    set entry  ""
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]

        # comments and blank lines
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }

        # table header
        if {[regexp {^\[\[([A-Za-z_][A-Za-z0-9_]*)\]\]$} $line -> table]} {
            flush_entry tables $entry
            set entry [list $table [dict create]]
            continue
        }

        # key and value
        if {[regexp $key_pattern$number_pattern $line -> key value]} {
            # as in TOML; Tcl reads 010 as octal 8
            if {[regexp {^[-+]?0[0-9]} $value]} {
                fail "$file line $number: number '$value' has a leading zero"
            }
        } elseif {![regexp $key_pattern$string_pattern $line -> key value]
            && ![regexp $key_pattern$truth_pattern $line -> key value]} {
            fail "$file line $number: cannot read '$line'"
        }
        if {$entry eq ""} {
            set fields $top
        } else {
            set fields [lindex $entry 1]
        }
        if {[dict exists $fields $key]} {
            fail "$file line $number: $key is given twice"
        }
        dict set fields $key $value
        if {$entry eq ""} {
            set top $fields
        } else {
            lset entry 1 $fields
        }
    }
    flush_entry tables $entry
    return [dict create top $top tables $tables]
}

proc ::bhaws::limits::flush_entry {tables_name entry} {
    upvar 1 $tables_name tables
    if {$entry ne ""} {
        dict lappend tables {*}$entry
    }
}

# ------------------------------------------------------------------------------
# corners
# ------------------------------------------------------------------------------

# Corner name -> {process P temp T ...} from the [[corner]] tables of each
# file; a name given twice must mean the same corner in every file.
proc ::bhaws::limits::corners {files} {
    set corners [dict create]
    foreach file $files {
        set limits [read $file]
        set tables [dict get $limits tables]
        if {![dict exists $tables corner]} {
            continue
        }
        foreach corner [dict get $tables corner] {
            foreach key {name process temp} {
                if {![dict exists $corner $key]} {
                    fail "$file: a corner has no $key"
                }
            }
            set name [dict get $corner name]
            if {[dict exists $corners $name] && [dict get $corners $name] ne $corner} {
                fail "$file: corner $name differs from the one of the same name in another file"
            }
            dict set corners $name $corner
        }
    }
    return $corners
}
