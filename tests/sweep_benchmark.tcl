# ==============================================================================
# sweep_benchmark.tcl    wall time and ngspice count of a sweep
# ==============================================================================

# Not a test: it prints figures and judges nothing. The call is the user's
# of the characterisation issue, into a run folder of its own. signoff sim
# gives each ngspice run a folder of its own under spec/BENCH/, which are
# counted.

set root [file dirname [file dirname [file normalize [info script]]]]
set runs [file join $root runs benchmark sweep]
cd $root
file delete -force $runs
file mkdir $runs

# the sweep
set call {sweep ifamp -param Rfb -span 0.5:2 -steps 9}
set start [clock milliseconds]
if {[catch {exec [file join $root bin bhaws] {*}$call -runs $runs 2>@1} output]} {
    puts stderr "sweep_benchmark: the sweep failed:\n$output"
    exit 1
}
set seconds [expr {([clock milliseconds] - $start) / 1000.0}]

# figures
set started [llength [glob -nocomplain -type d -directory $runs ifamp-Rfb/step_*/sim/spec/*/*]]
set cores [exec nproc]
puts "call           bhaws $call"
puts "steps          [llength [glob -nocomplain -type d -directory $runs ifamp-Rfb/step_*]]"
puts "ngspice runs   $started"
puts "cores          $cores"
puts "wall time      [format %.1f $seconds] s"
