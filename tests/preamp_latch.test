# ==============================================================================
# preamp_latch.test    comparator sizer: spec, errors and predictions
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root  [file dirname [file dirname [file normalize [info script]]]]
set runs  [file join $root runs tests preamp_latch]
set entry [file join $root bin bhaws]
lappend auto_path [file join $root lib]
package require bhaws
file delete -force $runs
file mkdir $runs
cd $root

# ------------------------------------------------------------------------------
# helpers
# ------------------------------------------------------------------------------

proc read_text {file} {
    set channel [open $file r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {file text} {
    file mkdir [file dirname $file]
    set channel [open $file w]
    puts -nonewline $channel $text
    close $channel
    return $file
}

# The spec of the comparator with one exact piece of text replaced.
proc spec_variant {name from to} {
    set text [read_text specs/preamp_latch.tcl]
    if {[string first $from $text] < 0} {
        error "the spec has no '$from'"
    }
    return [write_text [file join $::runs specs $name.tcl] [string map [list $from $to] $text]]
}

proc spec_error {file} {
    try {
        ::bhaws::spec::read $file
    } on error {message options} {
        return [list [dict get $options -errorcode] $message]
    }
    return "read"
}

# bin/bhaws in a folder: its exit status and its last line.
proc shell {folder args} {
    set here [pwd]
    cd $folder
    try {
        set status [catch {exec $::entry {*}$args 2>@1} output]
    } finally {
        cd $here
    }
    regsub {\n?child process exited abnormally$} $output {} output
    return [list $status [lindex [split [string trim $output] \n] end]]
}

proc near {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance * abs($expected)} {
        return ok
    }
    return "[format %.6g $value], expected [format %.6g $expected]"
}

# A project folder with the amplifier's spec, limits, benches and netlist,
# and the comparator's spec, for the sizer's errors; the tables stay where
# make built them.
proc project {name {bench ""}} {
    set folder [file join $::runs $name]
    foreach file {specs/ifamp.tcl specs/preamp_latch.tcl signoff/ifamp.limits.toml
                  signoff/preamp_latch.limits.toml design/ifamp/bench_circuit.sp
                  design/ifamp/bench_noise.sp build/ifamp/ifamp.spice} {
        file mkdir [file dirname [file join $folder $file]]
        file copy -force $file [file join $folder $file]
    }
    file link -symbolic [file join $folder lut] [file join $::root lut]
    file link -symbolic [file join $folder lib] [file join $::root lib]
    if {$bench eq "missing"} {
        file delete [file join $folder design/ifamp/bench_noise.sp]
    } elseif {$bench ne ""} {
        write_text [file join $folder design/ifamp/bench_noise.sp] $bench
    }
    return $folder
}

set size_words {size preamp_latch -from ifamp -noise-source .noise}

# ------------------------------------------------------------------------------
# spec reader
# ------------------------------------------------------------------------------

test spec-1.1 {the comparator's spec reads, with the noise row's target} -body {
    set spec [::bhaws::spec::read specs/preamp_latch.tcl]
    list [dict get $spec targets noise sense] [dict get $spec targets noise target] \
        [dict keys [dict get $spec corners]]
} -result {max 0.7 {tt ss_hot ff_cold}}

test spec-1.2 {a spec file that is not Tcl} -body {
    spec_error [spec_variant garbled "dict set spec clock  500e6" "dict set spec clock  \{500e6"]
} -match glob -result {{BHAWS SPEC} {spec file */garbled.tcl line *: *}}

test spec-1.3 {a spec without the noise step} -body {
    spec_error [spec_variant no_step "    step             5e-12\n" ""]
} -match glob -result {{BHAWS SPEC} {spec file */no_step.tcl: spec has no entry 'noise step'}}

test spec-1.4 {offsets that are not numbers} -body {
    spec_error [spec_variant offsets_word "{-2 -1 -0.5 0 0.5 1 2}" "{-2 -1 half 0 0.5 1 2}"]
} -match glob -result {{BHAWS SPEC} {spec file */offsets_word.tcl: spec entry 'noise offsets': *is not a list of numbers}}

test spec-1.5 {a count of comparisons that is not whole} -body {
    spec_error [spec_variant count_half "    count            64\n" "    count            64.5\n"]
} -match glob -result {{BHAWS SPEC} {spec file */count_half.tcl: spec entry 'noise count': '64.5' is not a whole number of one or more}}

test spec-1.6 {a topology that no schema knows} -body {
    spec_error [spec_variant nokind "dict set spec topology preamp_latch" "dict set spec topology nokind"]
} -match glob -result {{BHAWS SPEC} {spec file */nokind.tcl: no topology 'nokind'; known: fbcascode, preamp_latch}}

# ------------------------------------------------------------------------------
# sizer's errors: one line and a non-zero exit, nothing written
# ------------------------------------------------------------------------------

test size-1.1 {no -from} -body {
    shell $root size preamp_latch -noise-source .noise
} -result {1 {bhaws: bhaws size preamp_latch needs -from}}

test size-1.2 {a noise source other than .noise} -body {
    shell $root size preamp_latch -from ifamp -noise-source table
} -result {1 {bhaws: noise source 'table' is not known; the one source is .noise}}

test size-1.3 {an amplifier with no spec} -body {
    shell $root size preamp_latch -from nocell -noise-source .noise -o [file join $runs nocell]
} -match glob -result {1 {bhaws: the amplifier nocell: no spec file specs/nocell.tcl}}

test size-1.4 {a missing noise bench of the amplifier} -body {
    set folder [project missing_bench missing]
    list [shell $folder {*}$size_words -o out] [file exists [file join $folder out]]
} -result {{1 {bhaws: ifamp has no noise bench design/ifamp/bench_noise.sp}} 0}

test size-1.5 {a run of the noise bench that fails} -body {
    set bench [string map {{.include ../../lib/bhaws/measure/noise.sp} {noise v(nonode) vs lin 1 1e8 1e8}} \
        [read_text design/ifamp/bench_noise.sp]]
    set folder [project failing_bench $bench]
    list [shell $folder {*}$size_words -o out] [file exists [file join $folder out]]
} -match glob -result {{1 {bhaws: the noise bench of ifamp failed: ngspice *}} 0}

test size-1.6 {a garbled spec file} -body {
    set file [spec_variant size_garbled "dict set spec supply 1.8" "dict set spec supply \{1.8"]
    shell $root {*}$size_words -spec $file -o [file join $runs garbled]
} -match glob -result {1 {bhaws: spec file */size_garbled.tcl line *: *}}

test size-1.7 {a noise row the comparator cannot reach is named} -body {
    set file [spec_variant tight_noise "                     noise   0.3" "                     noise   0.95"]
    set folder [file join $runs tight]
    set result [shell $root {*}$size_words -spec $file -o $folder]
    list [lindex $result 0] [string match "*row noise at *target at most 0.05*" [lindex $result 1]] [file exists $folder]
} -result {1 1 0}

test size-1.8 {a preamplifier bandwidth the comparator cannot reach is named} -body {
    set file [spec_variant wide_band "bandwidth 1.0e9" "bandwidth 20.0e9"]
    set folder [file join $runs wide]
    set result [shell $root {*}$size_words -spec $file -o $folder]
    list [lindex $result 0] [string match "*preamplifier bandwidth at *target at least 20000 MHz" [lindex $result 1]] \
        [file exists $folder]
} -result {1 1 0}

test size-1.9 {a noise step above 1/(20 fp)} -body {
    set file [spec_variant long_step "    step             5e-12" "    step             50e-12"]
    set folder [file join $runs long_step]
    list {*}[shell $root {*}$size_words -spec $file -o $folder] [file exists $folder]
} -match glob -result {1 {bhaws: noise step 50 ps is above 1/(20 fp) = * ps at *, where fp is * MHz without wiring} 0}

# ------------------------------------------------------------------------------
# hand equations against closed forms
# ------------------------------------------------------------------------------

test equations-1.1 {input density of the pair alone is sqrt(2 4kT gamma/gm)} -body {
    set kt [expr {4 * 1.380649e-23 * 300.15}]
    set pair [dict create gm 2e-3 gamma 1.5 flicker 0.0]
    near [::bhaws::preamp_latch::input_density $kt $pair 1e15 1e8] [expr {sqrt(2 * $kt * 1.5 / 2e-3)}] 1e-6
} -result ok

test equations-1.2 {the loads add 4kT/RL of each half, referred by gm} -body {
    set kt [expr {4 * 1.380649e-23 * 300.15}]
    set pair [dict create gm 2e-3 gamma 0.0 flicker 0.0]
    near [::bhaws::preamp_latch::input_density $kt $pair 3000.0 1e8] [expr {sqrt(2 * $kt / 3000.0) / 2e-3}] 1e-6
} -result ok

test equations-1.3 {flicker falls with frequency, once for each half} -body {
    set pair [dict create gm 2e-3 gamma 0.0 flicker 4e-15]
    list [near [::bhaws::preamp_latch::input_density 0.0 $pair 1e30 1e8] [expr {sqrt(2 * 4e-15 / 1e8) / 2e-3}] 1e-6] \
        [near [::bhaws::preamp_latch::input_density 0.0 $pair 1e30 4e8] [expr {sqrt(2 * 4e-15 / 4e8) / 2e-3}] 1e-6]
} -result {ok ok}

test equations-1.4 {a target just met and just missed, for an upper and a lower limit} -body {
    set upper [dict create sense max target 0.7 limit 1.0 margin 0.3 unit mV]
    set lower [dict create sense min target 1000 limit 800 margin 200 unit MHz]
    list [::bhaws::spec::miss noise tt 0.6999 $upper] [::bhaws::spec::miss noise tt 0.7001 $upper] \
        [::bhaws::spec::miss band tt 1000.1 $lower] [::bhaws::spec::miss band tt 999.9 $lower]
} -result {{} {row noise at tt: 0.7001 mV predicted, target at most 0.7 (limit 1, margin 0.3)} {} {row band at tt: 999.9 MHz predicted, target at least 1000 (limit 800, margin 200)}}

# ------------------------------------------------------------------------------
# predictions against the simulated schematic at tt
# ------------------------------------------------------------------------------

# The committed design's predictions, and its function bench run on the
# netlist that make built; the input capacitance from a deck of its own.
# The schematic has no wiring, so the prediction leaves out its estimate.
set spec      [::bhaws::spec::read specs/preamp_latch.tcl]
dict set spec estimates wiring 0.0
set library   [::bhaws::lut::library sky130A]
set amplifier [::bhaws::preamp_latch::amplifier ifamp tt $library [dict get $spec noise frequency] [file join $runs amplifier]]
set params    [::bhaws::schematic::read_params design/preamp_latch/preamp_latch_params.tcl]
set predicted [dict get [::bhaws::preamp_latch::predict $params $spec $amplifier tt] figures]
set corner    [dict get $spec corners tt]

test predict-1.1 {preamplifier gain, bandwidth and spot density within 25% of the function bench} -body {
    set deck [::bhaws::preamp_latch::bench_deck preamp_latch function $corner $library {}]
    set simulated [::bhaws::ngspice::run [file join $runs function] $deck \
        {preamp_gain preamp_bandwidth_mhz preamp_spot_nv}]
    list [near [dict get $predicted gain] [dict get $simulated preamp_gain] 0.25] \
        [near [dict get $predicted bandwidth_mhz] [dict get $simulated preamp_bandwidth_mhz] 0.25] \
        [near [dict get $predicted density_nv] [dict get $simulated preamp_spot_nv] 0.25]
} -result {ok ok ok}

test predict-1.2 {input capacitance within 25% of an ac run with INN held} -body {
    # INP driven at 10 MHz with the clock low; Cin is the imaginary part of
    # the current over 2 pi f v
    set netlist [file normalize build/preamp_latch/preamp_latch.spice]
    set level [format %.4f [dict get $amplifier level]]
    set deck [join [list "* input capacitance of preamp_latch" \
        {*}[::bhaws::resistor::model_lines $library [::bhaws::resistor::corner_of $corner]] ".temp 27" \
        ".include $netlist" \
        "xdut inp inn clk outp outn vdd 0 preamp_latch" \
        "vdd  vdd 0 1.8" "vclk clk 0 0" "vinn inn 0 $level" "vinp inp 0 dc $level ac 1" \
        ".control" "ac lin 1 10e6 10e6" \
        "let input_ff = -imag(i(vinp))/(2*pi*10e6)*1e15" "print input_ff" ".endc" ".end"] \n]
    set simulated [::bhaws::ngspice::run [file join $runs input] $deck {input_ff}]
    near [dict get $predicted input_ff] [dict get $simulated input_ff] 0.25
} -result ok

cleanupTests
