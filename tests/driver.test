# ==============================================================================
# driver.test    the test driver's choice of files and its exit status
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

# status and the driver's last line, run in a tclsh of its own
proc driver {args} {
    set status [catch {exec [info nameofexecutable] [file join $::root tests all.tcl] {*}$args 2>@1} output]
    set output [regsub {\nchild process exited abnormally$} $output {}]
    return [list $status [lindex [split [string trim $output] \n] end]]
}

test driver-1.1 {-file picks one file, and -match goes to tcltest in it} -body {
    driver -file limits.test -match limits-1.1
} -result {0 {1 passed, 0 failed}}

test driver-1.2 {a pattern that matches no file fails} -body {
    driver -file nofile.test
} -result {1 {all.tcl: no test file matches 'nofile.test'}}

test driver-1.3 {an option without its value fails} -body {
    driver -file
} -result {1 {all.tcl: options come in pairs; got '-file'}}

cleanupTests
