# ==============================================================================
# window_signoff.tcl    stand-in of signoff sim for window tests
# ==============================================================================

# Rows linear in the offset, in whole thousandths: S11 crosses -10 dB
# below -40 mV and the supply 6 mA above +50 mV. WINDOW_CASE picks a
# failed run instead.

set offset_mv ""
set corner    ""
foreach word $argv {
    regexp {^offset=(.+)$} $word -> volts
}
set index [lsearch -exact $argv --corner]
set corner [lindex $argv $index+1]
set offset_mv [expr {round($volts * 1000.0)}]
set where "$corner offset=$volts"
set case [expr {[info exists env(WINDOW_CASE)] ? $env(WINDOW_CASE) : "linear"}]

# failed runs
switch -- $case {
    crash {
        puts "SIGNOFF ERROR: the bench deck cannot be read"
        exit 2
    }
    unmeasured {
        puts "row s11, not measured: the run printed no s11_db"
        exit 1
    }
    garbled {
        puts "row s11 met -12"
        exit 0
    }
}

# rows
set s11_milli [expr {-12000 - 50 * $offset_mv}]
set idd_milli [expr {5000 + 20 * $offset_mv}]
set missed 0
foreach {row milli unit sense limit_milli} [list \
        s11 $s11_milli dB "at most" -10000 \
        idd $idd_milli mA "at most" 6000] {
    set status [expr {$milli > $limit_milli ? "missed" : "met"}]
    if {$status eq "missed"} {
        set missed 1
    }
    puts [format "row %s, %s: %g %s (%s %g) at %s" $row $status \
        [expr {$milli / 1000.0}] $unit $sense [expr {$limit_milli / 1000.0}] $where]
}
exit $missed
