# ==============================================================================
# all.tcl    runs every tests/*.test and totals the results
# ==============================================================================

# Each file runs in its own tclsh, so that one file's state or a crash
# cannot reach the others; arguments are passed on to tcltest in each.
set folder [file dirname [file normalize [info script]]]
set passed 0
set failed 0

foreach file [lsort [glob -nocomplain -directory $folder *.test]] {
    set name [file tail $file]
    puts $name
    flush stdout

    # output, with the totals line of tcltest
    set totals {}
    set pipe [open |[list [info nameofexecutable] $file {*}$argv 2>@1] r]
    while {[gets $pipe line] >= 0} {
        if {[regexp {^\S+:\tTotal\t\d+\tPassed\t(\d+)\tSkipped\t\d+\tFailed\t(\d+)} $line -> pass fail]} {
            set totals [list $pass $fail]
        }
        puts $line
        flush stdout
    }
    set status [catch {close $pipe} message]

    # a file that stops early or exits with an error counts as one failure
    if {[llength $totals] == 2} {
        incr passed [lindex $totals 0]
        incr failed [lindex $totals 1]
    }
    if {[llength $totals] != 2 || $status} {
        puts "$name: stopped before its totals or exited with an error ($message)"
        incr failed
    }
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
