# ==============================================================================
# window.test    bhaws window: bisection, signoff's rows and bad input
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set runs  [file join $root runs tests window]
lappend auto_path [file join $root lib]
package require bhaws
file delete -force $runs
file mkdir $runs
cd $root

# ------------------------------------------------------------------------------
# helpers
# ------------------------------------------------------------------------------

# A stand-in point: rows linear in the offset, each {name unit limit value
# at zero, change per mV}, all "at most". Each call is counted.
proc linear_rows {rows offset_mv} {
    incr ::calls
    set found [dict create]
    foreach {name unit limit zero slope} $rows {
        set value [expr {$zero + $slope * $offset_mv}]
        set status [expr {$value > $limit ? "missed" : "met"}]
        dict set found $name [dict create status $status value $value unit $unit limits "at most $limit"]
    }
    return $found
}

proc edge_of {rows end_mv} {
    set ::calls 0
    set evaluate [list linear_rows $rows]
    ::bhaws::window::edge $evaluate $end_mv [{*}$evaluate 0]
}

proc bound_rows {side} {
    lmap bound [dict get $side bounds] {dict get $bound row}
}

proc failure {script} {
    if {[catch {uplevel 1 $script} message options]} {
        return [list [lindex [dict get $options -errorcode] 1] $message]
    }
    return "no error"
}

# The stand-in of signoff first on the search path, as the program
# 'signoff'; WINDOW_CASE picks its case.
set standin [file join $runs bin]
file mkdir $standin
set program [file join $standin signoff]
set channel [open $program w]
puts $channel "#!/bin/sh"
puts $channel "exec tclsh [file join $cases window_signoff.tcl] \"\$@\""
close $channel
file attributes $program -permissions 0755

proc standin_window {case args} {
    set path $::env(PATH)
    set ::env(PATH) "$::standin:$path"
    set ::env(WINDOW_CASE) $case
    try {
        return [::bhaws::window::command ifamp -runs [file join $::runs $case] -j 2 {*}$args]
    } finally {
        set ::env(PATH) $path
        unset ::env(WINDOW_CASE)
    }
}

# rows of signoff sim
set met_line    "row s11, met: -12.02 dB (at most -10) at ss_hot offset=0.000 vdd=1.8"
set missed_line "row nf, missed on the schematic: 5.5 dB (at most 5) at ss_hot offset=-0.050 vdd=1.71"

# ------------------------------------------------------------------------------
# span
# ------------------------------------------------------------------------------

test span-1 {a span about zero, in millivolts} {
    ::bhaws::window::span_mv -0.2:0.15
} {-200 150}

test span-2 {a span above zero fails} {
    failure {::bhaws::window::span_mv 0.01:0.2}
} {WINDOW {span '0.01:0.2' does not hold zero offset inside it}}

test span-3 {a span below zero fails} {
    failure {::bhaws::window::span_mv -0.2:-0.001}
} {WINDOW {span '-0.2:-0.001' does not hold zero offset inside it}}

test span-4 {a span that ends at zero fails} {
    failure {::bhaws::window::span_mv -0.2:0}
} {WINDOW {span '-0.2:0' does not hold zero offset inside it}}

test span-5 {a garbled span fails} {
    failure {::bhaws::window::span_mv -0.2..0.2}
} {WINDOW {span '-0.2..0.2' is not A:B with two numbers of volts}}

test span-6 {an end between millivolts fails} {
    failure {::bhaws::window::span_mv -0.2005:0.2}
} {WINDOW {span end -0.2005 V is not a whole number of millivolts}}

# ------------------------------------------------------------------------------
# rows of signoff sim
# ------------------------------------------------------------------------------

test rows-1 {met and missed rows, on either netlist} {
    set rows [::bhaws::window::rows "ac tt: s11_db=-12.02\n$met_line\n$missed_line\nNot a sign-off."]
    list [dict get $rows s11] [dict get $rows nf status] [::bhaws::window::missed $rows]
} {{status met value -12.02 unit dB limits {at most -10}} missed nf}

test rows-2 {a row without a unit} {
    dict get [::bhaws::window::rows "row count, met: 0 (at most 0) at tt"] count
} {status met value 0 unit {} limits {at most 0}}

test rows-3 {a row not measured is a failed run} {
    failure {::bhaws::window::rows "$met_line\nrow nf, not measured: no nf_db"}
} {WINDOW {a bench run gave no value: row nf, not measured: no nf_db}}

test rows-4 {a garbled row line fails} {
    failure {::bhaws::window::rows "$met_line\nrow nf missed 5.5"}
} {WINDOW {cannot read signoff's line 'row nf missed 5.5'}}

test rows-5 {a value that is not a number fails} {
    failure {::bhaws::window::rows "row nf, missed: nan dB (at most 5) at tt"}
} {WINDOW {row nf has the value 'nan', not a number}}

test rows-6 {no row fails} {
    failure {::bhaws::window::rows "SIGNOFF ERROR: no deck"}
} {WINDOW {signoff sim judged no row}}

test rows-7 {a row judged twice fails} {
    failure {::bhaws::window::rows "$met_line\n$met_line"}
} {WINDOW {row s11 is judged twice in one run}}

# ------------------------------------------------------------------------------
# one side
# ------------------------------------------------------------------------------

# S11 -12 dB at zero, rising 0.05 dB per mV toward the low side: -10 dB at
# -40 mV is met, -9.95 dB at -41 mV missed.
set s11_low {s11 dB -10 -12.0 -0.05}

test edge-1 {an edge found to the millivolt} {
    set side [edge_of $s11_low -200]
    list [dict get $side status] [dict get $side edge] [dict get $side outside] [bound_rows $side] \
        [format %.3f [dict get [lindex [dict get $side bounds] 0] outside]] \
        [format %.3f [dict get [lindex [dict get $side bounds] 0] inside]]
} {found -40 -41 s11 -9.950 -10.000}

# zero, the span's end, then -100, -50, -25, -38, -44, -41 and -40 mV
test edge-2 {bisection: a count of runs that halves the span} {
    edge_of $s11_low -200
    set ::calls
} 9

test edge-3 {an edge just inside the span's end} {
    set side [edge_of {s11 dB -10 -12.0 -0.01002} -200]
    list [dict get $side status] [dict get $side edge] [dict get $side outside]
} {found -199 -200}

test edge-4 {a figure at its limit at the span's end is met} {
    set side [edge_of {s11 dB -10 -12.0 -0.01} -200]
    list [dict get $side status] [dict get $side edge]
} {beyond -200}

test edge-5 {an edge just past the span's end is beyond it} {
    set side [edge_of {s11 dB -10 -12.0 -0.00999} -200]
    list [dict get $side status] [dict get $side edge]
} {beyond -200}

test edge-6 {the row that fails first bounds the low side} {
    set side [edge_of {s11 dB -10 -12.0 -0.05  nf dB 5 4.0 -0.02} -200]
    list [dict get $side edge] [bound_rows $side]
} {-40 s11}

test edge-7 {the other row first on the low side} {
    set side [edge_of {s11 dB -10 -12.0 -0.02  nf dB 5 4.0 -0.05} -200]
    list [dict get $side edge] [bound_rows $side]
} {-20 nf}

test edge-8 {the row that fails first bounds the high side} {
    set side [edge_of {s11 dB -10 -12.0 0.05  idd mA 6 5.0 0.02} 200]
    list [dict get $side edge] [bound_rows $side]
} {40 s11}

test edge-9 {the other row first on the high side} {
    set side [edge_of {s11 dB -10 -12.0 0.02  idd mA 6 5.0 0.05} 200]
    list [dict get $side edge] [bound_rows $side]
} {20 idd}

test edge-10 {two rows that fail at one offset both bound it} {
    set side [edge_of {s11 dB -10 -12.0 -0.05  window_s11 dB -10 -12.0 -0.05} -200]
    list [dict get $side edge] [bound_rows $side]
} {-40 {s11 window_s11}}

test edge-11 {a run that fails stops the search} {
    proc broken {offset_mv} {
        if {$offset_mv < -100} {
            return -code error -errorcode {BHAWS WINDOW} "tt, 1.8 V, $offset_mv mV: signoff sim ended with status 2"
        }
        linear_rows {s11 dB -10 -12.0 -0.05} $offset_mv
    }
    failure {::bhaws::window::edge broken -200 [broken 0]}
} {WINDOW {tt, 1.8 V, -200 mV: signoff sim ended with status 2}}

# ------------------------------------------------------------------------------
# window
# ------------------------------------------------------------------------------

test window-1 {both sides, each with its own row} {
    set ::calls 0
    set window [::bhaws::window::window [list linear_rows {s11 dB -10 -12.0 -0.05  idd mA 6 5.0 0.02}] -200 200]
    list [dict get $window status] \
        [dict get $window low edge] [bound_rows [dict get $window low]] \
        [dict get $window high edge] [bound_rows [dict get $window high]]
} {open -40 s11 50 idd}

test window-2 {a row missed at zero leaves no window} {
    set window [::bhaws::window::window [list linear_rows {s11 dB -10 -9.5 -0.05}] -200 200]
    list [dict get $window status] [lmap bound [dict get $window bounds] {dict get $bound row}]
} {none s11}

test window-3 {the table names each edge and bound, and beyond} {
    set low  [edge_of {s11 dB -10 -12.0 -0.05  window_s11 dB -10 -12.0 -0.05} -200]
    set high [edge_of {idd mA 6 5.0 0.001} 200]
    set none [::bhaws::window::window [list linear_rows {s11 dB -10 -9.5 -0.05}] -200 200]
    ::bhaws::window::table_lines [list \
        [list tt 1.8 [dict create status open low $low high $high]] \
        [list ss_hot 1.71 $none]]
} {{corner   supply   low edge   bounded by                              high edge        bounded by} {tt       1.8 V    -40 mV     s11 and window_s11 -9.95 dB at -41 mV   beyond +200 mV   none in the span} {ss_hot   1.71 V   none       s11 -9.5 dB at +0 mV                    none}}

# ------------------------------------------------------------------------------
# command, through a stand-in of signoff
# ------------------------------------------------------------------------------

test command-1 {a window through signoff sim's lines} {
    set lines [standin_window linear -corners tt -supplies 1.8]
    lrange $lines end-1 end
} {{corner   supply   low edge   bounded by               high edge   bounded by} {tt       1.8 V    -40 mV     s11 -9.95 dB at -41 mV   +50 mV      idd 6.02 mA at +51 mV}}

test command-2 {two corners and supplies share the workers} {
    set lines [standin_window linear -corners {tt ff_cold} -supplies {1.71 1.89} -span -0.1:0.06]
    lmap line [lrange $lines 2 end] {lrange $line 0 3}
} {{tt 1.71 V -40} {tt 1.89 V -40} {ff_cold 1.71 V -40} {ff_cold 1.89 V -40}}

test command-3 {a run that cannot run fails the command} {
    failure {standin_window crash -corners tt -supplies 1.8}
} {WINDOW {1 of 1 windows not found; first: tt, 1.8 V, +0 mV: signoff sim ended with status 2: SIGNOFF ERROR: the bench deck cannot be read}}

test command-4 {a row not measured fails the command} {
    failure {standin_window unmeasured -corners tt -supplies 1.8}
} {WINDOW {1 of 1 windows not found; first: tt, 1.8 V, +0 mV: a bench run gave no value: row s11, not measured: the run printed no s11_db}}

test command-5 {a garbled line fails the command} {
    failure {standin_window garbled -corners tt -supplies 1.8}
} {WINDOW {1 of 1 windows not found; first: tt, 1.8 V, +0 mV: cannot read signoff's line 'row s11 met -12'}}

test command-6 {a corner not in the configuration fails} {
    failure {::bhaws::window::command ifamp -corners nocorner -runs [file join $runs nocorner]}
} {WINDOW {no corner 'nocorner' in signoff/ifamp.toml; known: tt, ss_hot, ff_cold}}

test command-7 {a span without zero fails} {
    failure {::bhaws::window::command ifamp -span 0.01:0.2 -runs [file join $runs span]}
} {WINDOW {span '0.01:0.2' does not hold zero offset inside it}}

test command-8 {an unknown design fails} {
    failure {::bhaws::window::command nodesign}
} {WINDOW {unknown design 'nodesign': no signoff/nodesign.toml}}

test command-9 {a garbled supply fails} {
    failure {::bhaws::window::command ifamp -supplies {1.8 low}}
} {WINDOW {-supplies: 'low' is not a positive number of volts}}

test command-10 {a failed command through the shell entry exits non-zero on one line} {
    exec sh -c "'[file join $root bin bhaws]' window ifamp -corners nocorner 2>&1; echo exit \$?"
} {bhaws: no corner 'nocorner' in signoff/ifamp.toml; known: tt, ss_hot, ff_cold
exit 1}

cleanupTests
