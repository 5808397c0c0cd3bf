# ==============================================================================
# crossings.test    bhaws crossings: margins, picks, signoff's lines, one point
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases crossings]
set runs  [file join $root runs tests crossings]
lappend auto_path [file join $root lib]
package require bhaws
file delete -force $runs
file mkdir $runs
cd $root

# ------------------------------------------------------------------------------
# helpers
# ------------------------------------------------------------------------------

proc failure {script} {
    if {[catch {uplevel 1 $script} message options]} {
        return [list [lindex [dict get $options -errorcode] 1] $message]
    }
    return "no error"
}

# captured output of signoff sim, without its comment lines
proc capture {name} {
    set channel [open [file join $::cases $name] r]
    set lines [lsearch -all -inline -not -regexp [split [read $channel] \n] {^(#.*)?$}]
    close $channel
    return [join $lines \n]
}

proc capture_line {name row} {
    return [lsearch -inline -glob [split [capture $name] \n] "row $row,*"]
}

proc judged_line {line} {
    return [::bhaws::crossings::judged [::bhaws::window::rows $line]]
}

# A stand-in point's rows: {name margin ...}, each a row "at most 0".
proc margin_rows {args} {
    set rows [dict create]
    foreach {name margin} $args {
        dict set rows $name [dict create status [expr {$margin < 0 ? "missed" : "met"}] \
            value [expr {-$margin}] unit dB limits "at most 0" margin $margin]
    }
    return $rows
}

# The stand-in of signoff first on the search path, as the program
# 'signoff'; CROSSINGS_CASE picks its case.
set standin [file join $runs bin]
file mkdir $standin
set program [file join $standin signoff]
set channel [open $program w]
puts $channel "#!/bin/sh"
puts $channel "exec tclsh [file join $cases signoff_standin.tcl] \"\$@\""
close $channel
file attributes $program -permissions 0755

proc standin_crossings {case args} {
    set path $::env(PATH)
    set ::env(PATH) "$::standin:$path"
    set ::env(CROSSINGS_CASE) $case
    set folder [file join $::runs $case]
    try {
        return [::bhaws::crossings::command ifamp -runs $folder -doc [file join $folder doc.rst] -j 2 {*}$args]
    } finally {
        set ::env(PATH) $path
        unset ::env(CROSSINGS_CASE)
    }
}

# ------------------------------------------------------------------------------
# margins
# ------------------------------------------------------------------------------

test margin-1 {a figure just above a lower limit is inside it} {
    format %.4f [::bhaws::crossings::margin 18.001 "at least 18"]
} 0.0010

test margin-2 {a figure just below a lower limit is outside it} {
    format %.4f [::bhaws::crossings::margin 17.999 "at least 18"]
} -0.0010

test margin-3 {a figure just below an upper limit is inside it} {
    format %.4f [::bhaws::crossings::margin 4.999 "at most 5"]
} 0.0010

test margin-4 {a figure just above an upper limit is outside it} {
    format %.4f [::bhaws::crossings::margin 5.001 "at most 5"]
} -0.0010

test margin-5 {a figure at its limit has no margin and is met} {
    list [::bhaws::crossings::margin -10 "at most -10"] [::bhaws::crossings::margin 18 "at least 18"]
} {0 0}

test margin-6 {with both limits, the smaller margin, inside and outside each} {
    lmap value {1.001 0.999 999.9 1000.1 400} {
        format %.4f [::bhaws::crossings::margin $value "at least 1, at most 1000"]
    }
} {0.0010 -0.0010 0.1000 -0.1000 399.0000}

test margin-7 {limits of another form fail} {
    failure {::bhaws::crossings::margin 3 "no limit"}
} {CROSSINGS {cannot read the limits 'no limit'}}

test margin-8 {a limit that is not a number fails} {
    failure {::bhaws::crossings::margin 3 "at most five"}
} {CROSSINGS {the limit 'five' in 'at most five' is not a number}}

# ------------------------------------------------------------------------------
# worst points
# ------------------------------------------------------------------------------

set small_miss [margin_rows idd -0.5 nf 1.2]
set large_miss [margin_rows idd -1.1 nf 0.4]

test worst-1 {the larger miss is the worst, first in order} {
    ::bhaws::crossings::worst [dict create {slow_cold 1.71 fixed} $large_miss {fast_hot 1.89 fixed} $small_miss] idd
} {slow_cold 1.71 fixed}

test worst-2 {the larger miss is the worst, last in order} {
    ::bhaws::crossings::worst [dict create {fast_hot 1.89 fixed} $small_miss {slow_cold 1.71 fixed} $large_miss] idd
} {slow_cold 1.71 fixed}

test worst-3 {the smaller of two positive margins, first in order} {
    ::bhaws::crossings::worst [dict create {slow_cold 1.71 fixed} $large_miss {fast_hot 1.89 fixed} $small_miss] nf
} {slow_cold 1.71 fixed}

test worst-4 {the smaller of two positive margins, last in order} {
    ::bhaws::crossings::worst [dict create {fast_hot 1.89 fixed} $small_miss {slow_cold 1.71 fixed} $large_miss] nf
} {slow_cold 1.71 fixed}

test worst-5 {equal margins go to the first point in sorted order, either way} {
    set first  [dict create {skewed_sf 1.8 tracking} [margin_rows nf 0.3] {fast_hot 1.8 tracking} [margin_rows nf 0.3]]
    set second [dict create {fast_hot 1.8 tracking} [margin_rows nf 0.3] {skewed_sf 1.8 tracking} [margin_rows nf 0.3]]
    list [::bhaws::crossings::worst $first nf] [::bhaws::crossings::worst $second nf]
} {{fast_hot 1.8 tracking} {fast_hot 1.8 tracking}}

test worst-6 {the highest value, either order} {
    set low  [margin_rows nf 1.5]
    set high [margin_rows nf 0.2]
    list [::bhaws::crossings::highest [dict create {a 1.8 tracking} $low {b 1.8 tracking} $high] nf] \
        [::bhaws::crossings::highest [dict create {b 1.8 tracking} $high {a 1.8 tracking} $low] nf]
} {{b 1.8 tracking} {b 1.8 tracking}}

# The summary names for each row the point of least margin: idd at the
# larger miss, nf at the smaller positive margin, in both orders.
test worst-7 {the summary of worst rows, whichever order the points come in} {
    set forward  [dict create {slow_cold 1.71 fixed} $large_miss {fast_hot 1.89 fixed} $small_miss]
    set backward [dict create {fast_hot 1.89 fixed} $small_miss {slow_cold 1.71 fixed} $large_miss]
    set lines [::bhaws::crossings::worst_lines $forward preamp_latch]
    list [expr {$lines eq [::bhaws::crossings::worst_lines $backward preamp_latch]}] {*}$lines
} {1 {row   limits      value     margin   point} {idd   at most 0   1.1 dB    -1.1     slow_cold, 1.71 V, fixed driver} {nf    at most 0   -0.4 dB   +0.4     slow_cold, 1.71 V, fixed driver}}

test worst-8 {the missed rows of a point} {
    ::bhaws::window::missed [margin_rows gain 0.5 idd -0.1 nf -2 s11 0]
} {idd nf}

# ------------------------------------------------------------------------------
# signoff's lines
# ------------------------------------------------------------------------------

test lines-1 {a real row with a lower limit} {
    set row [dict get [judged_line [capture_line ifamp_fixed.txt gain]] gain]
    list [dict get $row status] [dict get $row value] [dict get $row unit] [dict get $row limits] \
        [format %.5f [dict get $row margin]]
} {met 21.28433 dB {at least 18} 3.28433}

test lines-2 {a real row with an upper limit, missed} {
    set row [dict get [judged_line [capture_line ifamp_fixed.txt idd]] idd]
    list [dict get $row status] [dict get $row value] [dict get $row limits] [format %.6f [dict get $row margin]]
} {missed 7.124692 {at most 6} -1.124692}

test lines-3 {a real row with both limits} {
    set row [dict get [judged_line [capture_line preamp_latch_both.txt decision_span]] decision_span]
    list [dict get $row value] [dict get $row unit] [dict get $row limits] [format %.2f [dict get $row margin]]
} {190.89 ps {at least 1, at most 1000} 189.89}

test lines-4 {a real row without "on the schematic", from the extracted netlist} {
    set row [dict get [judged_line [capture_line ifamp_level.txt idd]] idd]
    list [dict get $row status] [dict get $row value] [format %.5f [dict get $row margin]]
} {met 4.78678 1.21322}

test lines-5 {the driver window's rows are left out} {
    dict keys [judged_line [capture ifamp_fixed.txt]]
} {gain f3db peaking s11 nf idd}

test lines-6 {a garbled line fails} {
    failure {judged_line "[capture ifamp_fixed.txt]\nrow nf met 3.7 dB"}
} {WINDOW {cannot read signoff's line 'row nf met 3.7 dB'}}

test lines-7 {a row not measured fails} {
    failure {judged_line "row nf, not measured: 1 of 1 runs gave no value: at fast_hot vdd=1.89, no line 'nf_db = number' was printed (only: none)"}
} {WINDOW {a bench run gave no value: row nf, not measured: 1 of 1 runs gave no value: at fast_hot vdd=1.89, no line 'nf_db = number' was printed (only: none)}}

test lines-8 {a value that is not a number fails} {
    failure {judged_line "row nf, met on the schematic: nan dB (at most 5) at fast_hot vdd=1.89"}
} {WINDOW {row nf has the value 'nan', not a number}}

test lines-9 {a verdict against the margin fails} {
    failure {judged_line "row nf, met: 5.2 dB (at most 5) at fast_hot vdd=1.89"}
} {CROSSINGS {row nf is met at 5.2 with a margin of -0.2 to 'at most 5'}}

test lines-10 {a run of the driver window's rows alone fails} {
    failure {judged_line [capture_line ifamp_fixed.txt window_nf]}
} {CROSSINGS {signoff sim judged no row but the driver window's and the crossings'}}

test lines-10b {a crossing row alone is left out too} {
    failure {judged_line "row crossing_idd, met on the schematic: 5.7 mA (at most 6) at fast_hot temp=85.0 vdd=1.89"}
} {CROSSINGS {signoff sim judged no row but the driver window's and the crossings'}}

test lines-11 {the fixed level from the figures of a real op run} {
    ::bhaws::crossings::figure [capture ifamp_level.txt] op in_v
} 0.75145

test lines-12 {a missing figure fails} {
    failure {::bhaws::crossings::figure [capture ifamp_fixed.txt] op vq_v}
} {CROSSINGS {signoff sim printed no figure op.vq_v}}

test lines-13 {a figure that is not a number fails} {
    failure {::bhaws::crossings::figure "op tt offset=0.0 vdd=1.8: idd_ma=4.7868, in_v=none" op in_v}
} {CROSSINGS {figure op.in_v is 'none', not a number}}

# ------------------------------------------------------------------------------
# command, through a stand-in of signoff
# ------------------------------------------------------------------------------

test command-1 {a line for each point, two drivers and the comparator} {
    set lines [standin_crossings replay -crossings {fast_hot slow_cold} -supplies {1.71 1.89}]
    set start [lsearch -glob $lines "crossing *"]
    lmap line [lrange $lines $start+1 $start+12] {lrange $line 0 3}
} {{fast_hot 1.71 V fixed} {fast_hot 1.71 V tracking} {fast_hot 1.71 V -} {fast_hot 1.89 V fixed} {fast_hot 1.89 V tracking} {fast_hot 1.89 V -} {slow_cold 1.71 V fixed} {slow_cold 1.71 V tracking} {slow_cold 1.71 V -} {slow_cold 1.89 V fixed} {slow_cold 1.89 V tracking} {slow_cold 1.89 V -}}

test command-2 {the datasheet names its generator and its run} {
    set channel [open [file join $runs replay doc.rst] r]
    set lines [lrange [split [read $channel] \n] 4 5]
    close $channel
    list [lindex $lines 0] [regexp {^\.\. Run at commit [0-9a-f]+( \+ changes)? as: bin/bhaws crossings ifamp -runs } [lindex $lines 1]]
} {{.. Generated by 'bin/bhaws crossings ifamp'; do not edit.} 1}

test command-3 {a bench run that fails is an error naming its point} {
    failure {standin_crossings crash -crossings fast_hot -supplies 1.89}
} {CROSSINGS {1 errors at 3 points; first: fast_hot, 1.89 V, tracking driver: signoff sim ended with status 2: SIGNOFF ERROR: the bench deck cannot be read}}

test command-4 {a row not measured is an error naming its point} {
    failure {standin_crossings unmeasured -crossings fast_hot -supplies 1.89}
} {CROSSINGS {1 errors at 3 points; first: fast_hot, 1.89 V, fixed driver: a bench run gave no value: row nf, not measured: 1 of 1 runs gave no value: at fast_hot vdd=1.89, no line 'nf_db = number' was printed (only: none)}}

test command-5 {a row missing at one point is an error naming it} {
    failure {standin_crossings missing -crossings fast_hot -supplies {1.71 1.89}}
} {CROSSINGS {1 errors at 6 points; first: fast_hot, 1.71 V, preamp_latch: no row tail_margin, which other points judged}}

test command-6 {a level run without op.in_v is an error} {
    failure {standin_crossings nolevel -crossings fast_hot -supplies 1.89}
} {CROSSINGS {no fixed level: tt, 1.8 V, fixed level: signoff sim printed no figure op.in_v}}

test command-7 {an unknown crossing fails} {
    failure {::bhaws::crossings::command ifamp -crossings nocorner -runs [file join $runs nocorner]}
} {CROSSINGS {no crossing 'nocorner' in signoff/crossings.toml; known: slow_cold, fast_hot, passives_slow, passives_fast, skewed_sf, skewed_fs}}

test command-8 {an unknown crossing through the shell entry: one line, exit status 1} {
    set stderr [file join $runs nocorner.stderr]
    set status [exec sh -c "'[file join $root bin bhaws]' crossings ifamp -crossings nocorner 2>'$stderr'; echo \$?"]
    set channel [open $stderr r]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    list $status [llength $lines] {*}$lines
} {1 1 {bhaws: no crossing 'nocorner' in signoff/crossings.toml; known: slow_cold, fast_hot, passives_slow, passives_fast, skewed_sf, skewed_fs}}

test command-9 {a garbled supply fails} {
    failure {::bhaws::crossings::command ifamp -supplies {1.8 low}}
} {WINDOW {-supplies: 'low' is not a positive number of volts}}

test command-10 {an unknown design fails} {
    failure {::bhaws::crossings::command nodesign}
} {CROSSINGS {unknown design 'nodesign': no signoff/nodesign.toml}}

# ------------------------------------------------------------------------------
# one point, against signoff sim run directly
# ------------------------------------------------------------------------------

# signoff sim's output; it exits with 1 when a row is missed.
proc direct {name args} {
    set folder [file join $::runs direct $name]
    if {[catch {exec signoff sim {*}$args -j 1 --out $folder 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS" || [lindex $code 2] != 1} {
            error "signoff sim for $name ended with $code: $output"
        }
        set output [regsub {\nchild process exited abnormally$} $output {}]
    }
    return $output
}

# Row name -> value as signoff printed it, without the driver window's
# and the crossings'.
proc printed_rows {output} {
    set rows [dict create]
    foreach {- name value} [regexp -all -inline -line {^row (\S+), (?:met|missed) on the schematic: (\S+) } $output] {
        if {![string match window_* $name] && ![string match crossing_* $name]} {
            dict set rows $name $value
        }
    }
    return $rows
}

proc reported_rows {key} {
    set rows [dict create]
    dict for {name row} [dict get $::bhaws::crossings::results $key rows] {
        dict set rows $name [dict get $row value]
    }
    return $rows
}

set study [file join $runs study]
set study_lines [::bhaws::crossings::command ifamp -crossings fast_hot -supplies 1.89 -schematic -j 4 \
    -runs $study -doc [file join $study doc.rst]]
set study_results $::bhaws::crossings::results

set level_output [direct level signoff/ifamp.toml op --corner tt --at vdd=1.8 --at offset=0 --samples 0 --schematic]
regexp -line {^op tt [^:]*: .* in_v=([^,]+)} $level_output -> level
set point {--corner fast_hot --at vdd=1.89 --at offset=0 --samples 0 --schematic}
set direct_fixed [printed_rows [direct fixed signoff/ifamp_crossings.toml op ac noise {*}$point --at driver_level=$level]]
set direct_tracking [printed_rows [direct tracking signoff/ifamp_crossings.toml op ac noise {*}$point --at driver_track=1]]
set direct_comparator [printed_rows [direct comparator signoff/preamp_latch_crossings.toml function \
    --corner fast_hot --at vdd=1.89 --samples 0 --schematic]]
set direct_unfiltered [printed_rows [direct unfiltered signoff/ifamp_crossings.toml noise {*}$point \
    --at driver_track=1 --at lowpass_ohm=1e-3]]

test study-1 {the fixed level is op.in_v of signoff's own run} {
    list [dict get $study_results {tt 1.8 level} level] [expr {[dict get $study_results {tt 1.8 level} level] eq $level}]
} [list $level 1]

test study-2 {every figure of the fixed driver as signoff printed it} {
    expr {[reported_rows {fast_hot 1.89 fixed}] eq $direct_fixed ? "same" : "[reported_rows {fast_hot 1.89 fixed}] against $direct_fixed"}
} same

test study-3 {every figure of the tracking driver as signoff printed it} {
    expr {[reported_rows {fast_hot 1.89 tracking}] eq $direct_tracking ? "same" : "[reported_rows {fast_hot 1.89 tracking}] against $direct_tracking"}
} same

test study-4 {every figure of the comparator as signoff printed it} {
    expr {[reported_rows {fast_hot 1.89 -}] eq $direct_comparator ? "same" : "[reported_rows {fast_hot 1.89 -}] against $direct_comparator"}
} same

test study-5 {NF without the low-pass as signoff printed it} {
    expr {[reported_rows {fast_hot 1.89 unfiltered}] eq $direct_unfiltered ? "same" : "[reported_rows {fast_hot 1.89 unfiltered}] against $direct_unfiltered"}
} same

# The rows compared above hold at least the nominal rows of each block,
# so that no comparison was of two empty sets.
test study-6 {the nominal rows of ifamp and of the comparator were compared} {
    list [lmap name {gain f3db peaking s11 nf idd} {dict exists $direct_fixed $name}] \
        [lmap name {function_decisions decision_time tail_margin} {dict exists $direct_comparator $name}]
} {{1 1 1 1 1 1} {1 1 1}}

# The console table rounds as the runner does; built here from the direct
# runs' values, it must match the one the runner printed.
test study-7 {the printed table is that of the direct runs' figures} {
    set points [dict create]
    foreach {key direct} [list {fast_hot 1.89 fixed} $direct_fixed {fast_hot 1.89 tracking} $direct_tracking \
            {fast_hot 1.89 -} $direct_comparator] {
        set rows [dict create]
        dict for {name value} $direct {
            set row [dict get $study_results $key rows $name]
            dict set row value $value
            dict set row margin [::bhaws::crossings::margin $value [dict get $row limits]]
            dict set rows $name $row
        }
        dict set points $key $rows
    }
    set table [::bhaws::crossings::table_lines $points]
    set start [lsearch -exact $study_lines [lindex $table 0]]
    expr {$start >= 0 && [lrange $study_lines $start $start+3] eq $table ? "same" : [join $study_lines \n]}
} same

test study-8 {the NF with and without the low-pass, as the last figures} {
    set line [lsearch -inline -glob $study_lines "nf at *"]
    expr {$line eq "nf at fast_hot, 1.89 V, tracking driver: [format %.4g [dict get $direct_tracking nf]] dB with the low-pass,\
[format %.4g [dict get $direct_unfiltered nf]] dB without it (stated, not judged)" ? "same" : $line}
} same

cleanupTests
