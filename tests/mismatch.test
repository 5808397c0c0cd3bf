# ==============================================================================
# mismatch.test    a mismatch draw kept through a search
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set runs  [file join $root runs tests mismatch]
lappend auto_path [file join $root lib]
package require bhaws
file delete -force $runs
file mkdir $runs

# one run per deck
set done [dict create]
proc currents {name} {
    if {![dict exists $::done $name]} {
        dict set ::done $name [::bhaws::ngspice::run [file join $::runs $name] \
            [::bhaws::ngspice::read_file [file join $::cases $name.sp]] {first_ua stepped_ua repeated_ua}]
    }
    return [dict get $::done $name]
}

# ------------------------------------------------------------------------------
# one draw through alterparam and reset
# ------------------------------------------------------------------------------

# A search that steps its input by alterparam and reset must test one
# device throughout. With .option seed set, as in every run here, ngspice
# keeps the draw; the same current at the first level, before and after,
# shows it, and a current unlike the nominal one shows that mismatch acts.

test mismatch-1.1 {the first level gives the same current after reset} -body {
    set drawn [currents mismatch_reset]
    expr {abs([dict get $drawn repeated_ua] - [dict get $drawn first_ua]) <= 1e-6 * abs([dict get $drawn first_ua])}
} -result 1

test mismatch-1.2 {the drawn device differs from the nominal one by over 1%} -body {
    set drawn   [currents mismatch_reset]
    set nominal [currents nominal_reset]
    expr {abs([dict get $drawn first_ua] - [dict get $nominal first_ua]) > 0.01 * [dict get $nominal first_ua]}
} -result 1

test mismatch-1.3 {the stepped level moves the current} -body {
    set drawn [currents mismatch_reset]
    expr {[dict get $drawn stepped_ua] > 1.5 * [dict get $drawn first_ua]}
} -result 1

cleanupTests
