# ==============================================================================
# lut_benchmark.tcl    table build against the per-length build, timed
# ==============================================================================

# Not a test: it prints figures and the two speed targets of the
# device-table issue, and fails only when a build cannot run. The per-length
# build is the tool at ede581a, taken from git into a run folder. Each build
# runs in a tclsh of its own, on all cores and pinned to two, and a wrapper
# counts the ngspice processes it starts. The builds take turns, three
# times over, and the medians are compared: single runs on this machine
# vary by a fifth.

set root [file dirname [file dirname [file normalize [info script]]]]
set runs [file join $root runs benchmark lut]
cd $root

# ------------------------------------------------------------------------------
# settings
# ------------------------------------------------------------------------------

set reference  ede581a
set call       {-device sky130_fd_pr__nfet_01v8 -L {0.15 0.3 0.5} -corners {tt ss ff}}
set pinned     {0 1}
set repeats    3
set two_core_limit 0.667
set all_core_limit 1.0

# ------------------------------------------------------------------------------
# helpers
# ------------------------------------------------------------------------------

proc stop {message} {
    puts stderr "lut_benchmark: $message"
    exit 1
}

proc write_text {file text} {
    set channel [open $file w]
    puts -nonewline $channel $text
    close $channel
}

# median of a figure over the turns
proc median {runs key} {
    set values [lsort -real [lmap run $runs {dict get $run $key}]]
    return [lindex $values [expr {[llength $values] / 2}]]
}

proc read_text {file} {
    set channel [open $file r]
    set text [read $channel]
    close $channel
    return $text
}

# ------------------------------------------------------------------------------
# run folder, reference tool and wrapper
# ------------------------------------------------------------------------------

file delete -force $runs
file mkdir $runs
set ngspice [auto_execok ngspice]
set taskset [auto_execok taskset]
foreach {name path} [list ngspice $ngspice taskset $taskset] {
    if {$path eq ""} {
        stop "$name not found on PATH"
    }
}
set cores [exec nproc]
if {$cores < [llength $pinned]} {
    stop "$cores cores, fewer than the [llength $pinned] to pin to"
}

# the per-length build, with the limits files that name its corners
set old_root [file join $runs $reference]
file mkdir $old_root
if {[catch {exec git -C $root archive $reference lib signoff | tar -x -C $old_root} message]} {
    stop "cannot take lib and signoff of $reference from git: $message"
}

# Each build is one tclsh, so that its CPU time is its own and that of the
# ngspice runs it waited for.
set driver [file join $runs driver.tcl]
write_text $driver [join {
    {lassign $argv library program output folder}
    {lappend auto_path $library}
    {package require bhaws}
    {set ::bhaws::ngspice::program $program}
    {set ::bhaws::lut::progress ""}
    {::bhaws::lut::build {*}[lrange $argv 4 end] -o $output -runs $folder}
    {set channel [open /proc/self/stat r]}
    {set stat [split [string trim [read $channel]]]}
    {close $channel}
    {puts "cpu_ticks [expr {[lindex $stat 13] + [lindex $stat 14] + [lindex $stat 15] + [lindex $stat 16]}]"}
} \n]\n

# ------------------------------------------------------------------------------
# builds
# ------------------------------------------------------------------------------

set ticks [exec getconf CLK_TCK]
set results [dict create]
for {set turn 1} {$turn <= $repeats} {incr turn} {
    foreach cores_used [list all 2] {
        foreach {build project} [list $reference $old_root this $root] {
            set name    $build-$cores_used
            set folder  [file join $runs $name-$turn]
            set counted [file join $folder started.txt]
            set wrapper [file join $folder ngspice]
            file mkdir $folder
            write_text $wrapper "#!/bin/sh\necho started >> '$counted'\nexec '$ngspice' \"\$@\"\n"
            file attributes $wrapper -permissions 0755
            set command [list [info nameofexecutable] $driver [file join $project lib] $wrapper \
                [file join $folder tables] [file join $folder runs] {*}$call]
            if {$cores_used ne "all"} {
                set command [list $taskset -c [join $pinned ,] {*}$command]
            }

            # the call, from the build's own project folder
            set start [clock milliseconds]
            cd $project
            set failed [catch {exec {*}$command 2>@1} output]
            cd $root
            set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
            if {$failed || ![regexp -line {^cpu_ticks (\d+)$} $output -> used]} {
                stop "the build of $name failed:\n$output"
            }
            dict lappend results $name [dict create wall $seconds cpu [expr {double($used) / $ticks}] \
                runs [llength [split [string trim [read_text $counted]] \n]] \
                tables [glob -directory [file join $folder tables] */*.tsv]]
        }
    }
}

# ------------------------------------------------------------------------------
# agreement of the two builds' tables
# ------------------------------------------------------------------------------

lappend auto_path [file join $root lib]
package require bhaws
set largest 0.0
set where   ""
foreach file [dict get [lindex [dict get $results this-all] 0] tables] {
    set name [file join [file tail [file dirname $file]] [file tail $file]]
    set new [::bhaws::lut::read $file]
    set old [::bhaws::lut::read [file join $runs $reference-all-1 tables $name]]
    foreach new_row [dict get $new rows] old_row [dict get $old rows] {
        foreach column [lrange [dict get $new columns] 4 end] a [lrange $new_row 4 end] b [lrange $old_row 4 end] {
            if {$column eq "gmb_gm" || max(abs($a), abs($b)) == 0} {
                continue
            }
            set difference [expr {abs($a - $b) / max(abs($a), abs($b))}]
            if {$difference > $largest} {
                set largest $difference
                set where "$column in $name at [lrange $new_row 0 3]"
            }
        }
    }
}

# ------------------------------------------------------------------------------
# report
# ------------------------------------------------------------------------------

puts "call           bhaws lut build $call"
puts "cores          $cores; pinned runs use cores [join $pinned ,]"
puts "turns          $repeats; the medians are given, the wall times' range in brackets"
puts ""
puts [format "%-10s %-6s %9s %15s %9s %14s %7s" build cores "wall s" "range s" "CPU s" "ngspice runs" tables]
foreach cores_used [list all 2] {
    foreach build [list $reference this] {
        set runs_of [dict get $results $build-$cores_used]
        set walls   [lsort -real [lmap run $runs_of {dict get $run wall}]]
        set counts  [lsort -unique [lmap run $runs_of {dict get $run runs}]]
        puts [format "%-10s %-6s %9.1f %15s %9.1f %14s %7d" $build $cores_used \
            [median $runs_of wall] [format "(%.1f to %.1f)" [lindex $walls 0] [lindex $walls end]] \
            [median $runs_of cpu] [join $counts ,] [llength [dict get [lindex $runs_of 0] tables]]]
    }
}
puts ""
puts [format "%-44s %9s %7s  %s" target measured limit verdict]
foreach {cores_used limit} [list 2 $two_core_limit all $all_core_limit] {
    set ratio [expr {[median [dict get $results this-$cores_used] wall] / [median [dict get $results $reference-$cores_used] wall]}]
    puts [format "%-44s %9.3f %7.3f  %s" "median wall on $cores_used cores, this / $reference" $ratio $limit \
        [expr {$ratio <= $limit ? "met" : "missed"}]]
}
puts ""
puts [format "largest difference between the builds' tables: %.2g of the value, %s (gmb_gm, a difference of three conductances, left out)" $largest $where]
