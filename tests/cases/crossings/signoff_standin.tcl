# ==============================================================================
# signoff_standin.tcl    stand-in of signoff sim for crossings tests
# ==============================================================================

# Prints the captured output of the kind of point that the words name: the
# fixed level, ifamp at a crossing, or the comparator. CROSSINGS_CASE
# spoils one kind of point instead.

set folder [file dirname [file normalize [info script]]]
set config [lindex $argv 1]
set case [expr {[info exists env(CROSSINGS_CASE)] ? $env(CROSSINGS_CASE) : "replay"}]
set fixed    [expr {[lsearch -glob $argv driver_level=*] >= 0}]
set tracking [expr {"driver_track=1" in $argv}]
set low      [expr {"vdd=1.71" in $argv}]

# captured output
switch -glob -- $config {
    *ifamp.toml                  {set capture ifamp_level.txt}
    *ifamp_crossings.toml        {set capture ifamp_fixed.txt}
    *preamp_latch_crossings.toml {set capture preamp_latch_both.txt}
    default {
        puts "SIGNOFF ERROR: the stand-in has no output for $config"
        exit 2
    }
}
set channel [open [file join $folder $capture] r]
set lines [lsearch -all -inline -not -regexp [split [read $channel] \n] {^(#.*)?$}]
close $channel

# spoiled points
switch -- $case {
    crash {
        if {$tracking} {
            puts "SIGNOFF ERROR: the bench deck cannot be read"
            exit 2
        }
    }
    unmeasured {
        if {$fixed} {
            set index [lsearch -glob $lines "row nf,*"]
            lset lines $index "row nf, not measured: 1 of 1 runs gave no value: at fast_hot vdd=1.89,\
no line 'nf_db = number' was printed (only: none)"
        }
    }
    missing {
        if {$capture eq "preamp_latch_both.txt" && $low} {
            set lines [lsearch -all -inline -not -glob $lines "row tail_margin,*"]
        }
    }
    nolevel {
        if {$capture eq "ifamp_level.txt"} {
            set lines [lmap line $lines {regsub { in_v=[^,]*,} $line {}}]
        }
    }
}
puts [join $lines \n]
exit [expr {[lsearch -glob $lines "row *, missed*"] >= 0}]
