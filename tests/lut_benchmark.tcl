# ==============================================================================
# lut_benchmark.tcl    wall time and ngspice count of a table build
# ==============================================================================

# Not a test: it prints figures and judges nothing. The call is the one of
# the device-table issue, into a run folder of its own.

set root [file dirname [file dirname [file normalize [info script]]]]
set runs [file join $root runs benchmark lut]
lappend auto_path [file join $root lib]
package require bhaws
cd $root
file delete -force $runs
file mkdir $runs

# A wrapper counts the ngspice processes that the build starts.
set count_file [file join $runs started.txt]
set wrapper    [file join $runs ngspice]
set ngspice    [auto_execok ngspice]
if {$ngspice eq ""} {
    puts stderr "lut_benchmark: ngspice not found on PATH"
    exit 1
}
set channel [open $wrapper w]
puts $channel "#!/bin/sh\necho started >> '$count_file'\nexec '$ngspice' \"\$@\""
close $channel
file attributes $wrapper -permissions 0755
set ::bhaws::ngspice::program $wrapper

# the build
set call {-device sky130_fd_pr__nfet_01v8 -L {0.15 0.3 0.5} -corners {tt ss ff}}
set start [clock milliseconds]
set written [::bhaws::lut::build {*}$call -o [file join $runs tables] -runs [file join $runs runs]]
set seconds [expr {([clock milliseconds] - $start) / 1000.0}]

# figures
set channel [open $count_file r]
set started [llength [split [string trim [read $channel]] \n]]
close $channel
set points 0
foreach file $written {
    incr points [llength [dict get [::bhaws::lut::read $file] rows]]
}
puts "call           bhaws lut build $call"
puts "tables         [llength $written]"
puts "points         $points"
puts "ngspice runs   $started"
puts "cores          [::bhaws::lut::worker_count]"
puts "wall time      [format %.1f $seconds] s"
