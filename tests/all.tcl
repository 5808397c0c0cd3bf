# ==============================================================================
# all.tcl    runs every tests/*.test and totals the results
# ==============================================================================

# Each file runs in its own tclsh, so that one file's state or a crash
# cannot reach the others. -file picks the files by a glob pattern, as the
# tcltest option of that name does; the other options go to tcltest in
# each file.
set folder [file dirname [file normalize [info script]]]
set passed 0
set failed 0

set pattern *.test
set options {}
if {[llength $argv] % 2} {
    puts "all.tcl: options come in pairs; got '$argv'"
    exit 1
}
foreach {option value} $argv {
    if {$option eq "-file"} {
        set pattern $value
    } else {
        lappend options $option $value
    }
}
set files [lsort [glob -nocomplain -directory $folder $pattern]]
if {[llength $files] == 0} {
    puts "all.tcl: no test file matches '$pattern'"
    exit 1
}

foreach file $files {
    set name [file tail $file]
    puts $name
    flush stdout

    # output, with the totals line of tcltest
    set totals {}
    set pipe [open |[list [info nameofexecutable] $file {*}$options 2>@1] r]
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
