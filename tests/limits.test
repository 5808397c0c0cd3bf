# ==============================================================================
# limits.test    reader of the limits files and their corners
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set runs [file join $root runs tests limits]
lappend auto_path [file join $root lib]
package require bhaws
file delete -force $runs
file mkdir $runs

# ------------------------------------------------------------------------------
# helpers
# ------------------------------------------------------------------------------

proc limits_file {name text} {
    set file [file join $::runs $name.limits.toml]
    set channel [open $file w]
    puts -nonewline $channel $text
    close $channel
    return $file
}

set corner_text {
kind = "analog"   # a comment after a value

[[corner]]
name    = "tt"
process = "tt"
temp    = 27

[[corner]]
name    = "cold"
process = "ff"
temp    = -40
vdd     = 1.8e0
}

# ------------------------------------------------------------------------------
# reading
# ------------------------------------------------------------------------------

test limits-1.1 {corners of the locked files} -body {
    set corners [::bhaws::limits::corners [list \
        [file join $root signoff ifamp.limits.toml] [file join $root signoff preamp_latch.limits.toml]]]
    lmap name [dict keys $corners] {list $name [dict get $corners $name process] [dict get $corners $name temp]}
} -result {{tt tt 27} {ss_hot ss 85} {ff_cold ff -40}}

test limits-1.2 {strings, numbers, comments and tables} -body {
    set limits [::bhaws::limits::read [limits_file small $corner_text]]
    list [dict get $limits top] [llength [dict get $limits tables corner]] [dict get [lindex [dict get $limits tables corner] 1] vdd]
} -result {{kind analog} 2 1.8e0}

test limits-1.3 {the locked ifamp file has its seven rows and three corners} -body {
    set tables [dict get [::bhaws::limits::read [file join $root signoff ifamp.limits.toml]] tables]
    list [llength [dict get $tables spec]] [llength [dict get $tables corner]]
} -result {7 3}

test limits-1.4 {numbers without a leading zero read as written} -body {
    set limits [::bhaws::limits::read [limits_file numbers "zero = 0\nhalf = 0.5\nten = 10\nmilli = 1e-3\nnone = 0e0\n"]]
    set top [dict get $limits top]
    list $top [lmap key [dict keys $top] {expr {[dict get $top $key] + 0}}]
} -result {{zero 0 half 0.5 ten 10 milli 1e-3 none 0e0} {0 0.5 10 0.001 0.0}}

# ------------------------------------------------------------------------------
# errors
# ------------------------------------------------------------------------------

test limits-2.1 {a missing file} -body {
    ::bhaws::limits::read [file join $runs none.limits.toml]
} -returnCodes error -errorCode {BHAWS LIMITS} -match glob -result {no limits file *none.limits.toml}

test limits-2.2 {a line that is not TOML of the kind read} -body {
    ::bhaws::limits::read [limits_file garbled [string map {{temp    = 27} {temp    27}} $corner_text]]
} -returnCodes error -errorCode {BHAWS LIMITS} -match glob -result {*garbled.limits.toml line 7: cannot read 'temp    27'}

test limits-2.3 {an unclosed string} -body {
    ::bhaws::limits::read [limits_file open_string [string map {{"tt"} {"tt}} $corner_text]]
} -returnCodes error -errorCode {BHAWS LIMITS} -match glob -result {*line 5: cannot read 'name    = "tt'}

test limits-2.4 {a key given twice in one table} -body {
    ::bhaws::limits::read [limits_file twice [string map {{temp    = 27} "temp    = 27\ntemp    = 28"} $corner_text]]
} -returnCodes error -errorCode {BHAWS LIMITS} -match glob -result {*line 8: temp is given twice}

test limits-2.5 {a corner without its temperature} -body {
    ::bhaws::limits::corners [list [limits_file no_temp [string map {{temp    = -40} {}} $corner_text]]]
} -returnCodes error -errorCode {BHAWS LIMITS} -match glob -result {*no_temp.limits.toml: a corner has no temp}

test limits-2.6 {one corner name meaning two corners in two files} -body {
    ::bhaws::limits::corners [list [limits_file first $corner_text] \
        [limits_file second [string map {{temp    = -40} {temp    = -30}} $corner_text]]]
} -returnCodes error -errorCode {BHAWS LIMITS} -match glob -result {*second.limits.toml: corner cold differs from the one of the same name in another file}

# Tcl's expr reads a leading zero as octal: 010 is 8.
proc leading_zero {value} {
    try {
        ::bhaws::limits::read [limits_file leading_zero [string map [list {temp    = 27} "temp    = $value"] $::corner_text]]
    } trap {BHAWS LIMITS} message {
        return [file tail $message]
    }
    return "read"
}

test limits-2.7 {a number with a leading zero} -body {
    lmap value {010 -010 +007} {leading_zero $value}
} -result {{leading_zero.limits.toml line 7: number '010' has a leading zero} {leading_zero.limits.toml line 7: number '-010' has a leading zero} {leading_zero.limits.toml line 7: number '+007' has a leading zero}}

cleanupTests
