# ==============================================================================
# comparator_measure.test    comparator measurement code on stand-in circuits
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set runs  [file join $root runs tests comparator_measure]
lappend auto_path [file join $root lib]
package require bhaws

# made before the first test, which is when tcltest lists the files present
file mkdir $runs

set pi         [expr {acos(-1)}]
set noise_step 5e-12

# ngspice's Boltzmann constant and its default temperature, 27 C
set boltzmann  1.38064852e-23
set kelvin     300.15

set done_runs  [dict create]
set variants   [dict create]
set rows       {}

# figures each fragment prints; a run must print them all
set fragment_figures {
    comparator_op       {preamp_out_v tail_v idd_ua}
    comparator_preamp   {preamp_gain preamp_bandwidth_mhz preamp_spot_nv preamp_density_nv preamp_noise_rms_uv}
    comparator_latch    {latch_density_pa}
    comparator_sources  {}
    comparator_static   {tran_rms_uv static_points}
    comparator_count    {noise_step_ps noise_count noise_points}
    comparator_function {decision_ps wrong_decisions}
    comparator_tail     {tail_margin_v}
}

# ------------------------------------------------------------------------------
# reference decks
# ------------------------------------------------------------------------------

proc read_text {file} {
    set channel [open $file r]
    set text [read $channel]
    close $channel
    return $text
}

# A variant is a deck of tests/cases with pieces of its text replaced;
# each piece must occur exactly once.
proc variant {name base args} {
    dict set ::variants $name [list $base $args]
}

proc source_text {name} {
    if {![dict exists $::variants $name]} {
        return [read_text [file join $::cases $name.sp]]
    }
    lassign [dict get $::variants $name] base changes
    set text [read_text [file join $::cases $base.sp]]
    foreach {old new} $changes {
        set first [string first $old $text]
        if {$first < 0 || $first != [string last $old $text]} {
            error "variant $name: '$old' is not in $base.sp exactly once"
        }
        set text [string replace $text $first [expr {$first + [string length $old] - 1}] $new]
    }
    return $text
}

# The decks include the fragments relative to tests/cases, as the benches do
# from design/preamp_latch; the copy in the run folder gets absolute paths.
proc deck_text {name} {
    set lines {}
    foreach line [split [source_text $name] \n] {
        if {[regexp {^(\.include\s+)(\S+)\s*$} $line -> keyword path]} {
            set line $keyword[file normalize [file join $::cases $path]]
        }
        lappend lines $line
    }
    return [join $lines \n]
}

proc deck_figures {name} {
    set figures {}
    foreach {- fragment} [regexp -all -inline -line {^\.include\s+\S*measure/(\w+)\.sp} [source_text $name]] {
        lappend figures {*}[dict get $::fragment_figures $fragment]
    }
    return $figures
}

# .param values of a deck; plain numbers only.
proc deck_values {name} {
    set values [dict create]
    foreach line [split [source_text $name] \n] {
        if {[regexp {^\.param\s+(.*)$} $line -> pairs]} {
            foreach pair $pairs {
                lassign [split $pair =] key value
                dict set values $key $value
            }
        }
    }
    dict for {key value} $values {
        if {![string is double -strict $value]} {
            error "$name.sp: $key=$value is not a plain number"
        }
    }
    return $values
}

# The deck's lines from its "* lines of ::bhaws::noise::source_lines ..."
# comment up to the next blank line.
proc deck_source_lines {name} {
    set lines [split [source_text $name] \n]
    set first [lsearch -glob $lines {* lines of ::bhaws::noise::source_lines *}]
    if {$first < 0} {
        error "$name.sp names no source_lines call"
    }
    set last [lsearch -start $first -exact $lines {}]
    return [lrange $lines $first+1 $last-1]
}

# One run per deck; later tests of the deck reuse its figures or its error.
proc result {name} {
    if {![dict exists $::done_runs $name]} {
        set code [catch {
            ::bhaws::ngspice::run [file join $::runs $name] [deck_text $name] [deck_figures $name]
        } result options]
        dict set ::done_runs $name [list $code $result $options]
    }
    lassign [dict get $::done_runs $name] code result options
    if {$code} {
        return -options $options $result
    }
    return $result
}

proc measured {name figure} {
    set figures [result $name]
    if {![dict exists $figures $figure]} {
        error "$name printed no $figure"
    }
    return [dict get $figures $figure]
}

# "failed" when the run fails with an ngspice error whose message matches
# pattern; otherwise what it did, with the named figures where it ran.
proc failure {name {pattern *} {figures {}}} {
    if {[catch {result $name} message options]} {
        if {[string match {BHAWS NGSPICE *} [dict get $options -errorcode]] && [string match $pattern $message]} {
            return failed
        }
        return "failed with [dict get $options -errorcode]: $message"
    }
    return [join [list "ran without error" {*}[lmap figure $figures {
        string cat $figure " = " [measured $name $figure]
    }]] ", "]
}

# Tolerance in the unit of the figure, or in percent of the expected value.
proc compare {name figure expected tolerance} {
    set value [measured $name $figure]
    if {[string match *% $tolerance]} {
        set limit [expr {abs($expected) * [string trimright $tolerance %] / 100.0}]
    } else {
        set limit $tolerance
    }
    lappend ::rows [list $name $figure $expected $value $tolerance]
    if {abs($value - $expected) <= $limit} {
        return ok
    }
    return "$figure measured $value, expected [format %.6g $expected] within $tolerance"
}

# ------------------------------------------------------------------------------
# closed forms of the stand-ins
# ------------------------------------------------------------------------------

proc pole_hz {values} {
    dict with values {}
    return [expr {1 / (2 * $::pi * $r_pole * $c_pole)}]
}

# |H|^2 of the pole, over its DC value
proc pole_square {values hertz} {
    return [expr {1 / (1 + ($hertz / [pole_hz $values]) ** 2)}]
}

proc sinc4 {hertz} {
    set angle [expr {$::pi * $hertz * $::noise_step}]
    return [expr {(sin($angle) / $angle) ** 4}]
}

# r_pole's noise through the pole, r_flat's whole, V^2/Hz at op - on
proc output_density {values hertz} {
    dict with values {}
    set thermal [expr {4 * $::boltzmann * $::kelvin}]
    return [expr {$thermal * ($r_pole * [pole_square $values $hertz] + $r_flat)}]
}

proc gain_square {values hertz} {
    return [expr {[dict get $values gain] ** 2 * [pole_square $values $hertz]}]
}

proc weighted {spectrum values hertz} {
    return [expr {[$spectrum $values $hertz] * [sinc4 $hertz]}]
}

# Integral of a command prefix of frequency from low to high: the midpoint
# rule in the logarithm of frequency, 20000 intervals.
proc band_integral {function low high} {
    set intervals 20000
    set width [expr {log(double($high) / $low) / $intervals}]
    set sum 0.0
    for {set index 0} {$index < $intervals} {incr index} {
        set hertz [expr {$low * exp(($index + 0.5) * $width)}]
        set sum [expr {$sum + [{*}$function $hertz] * $hertz}]
    }
    return [expr {$sum * $width}]
}

# band of comparator_preamp.sp: band_low to one over the noise step
proc band_area {spectrum values} {
    return [band_integral [list weighted $spectrum $values] 2.5e6 [expr {1 / $::noise_step}]]
}

proc hand_rms_uv {values} {
    return [expr {sqrt([band_area output_density $values]) * 1e6}]
}

proc hand_density_nv {values} {
    return [expr {sqrt([band_area output_density $values] / [band_area gain_square $values]) * 1e9}]
}

proc hand_spot_nv {values hertz} {
    return [expr {sqrt([output_density $values $hertz] / [gain_square $values $hertz]) * 1e9}]
}

# The edge is 3 dB below the value at 10 MHz: 1 + (f / fp)^2 = 2 (1 + u)
# with u = (10 MHz / fp)^2.
proc hand_bandwidth_mhz {values} {
    set pole [pole_hz $values]
    return [expr {$pole * sqrt(1 + 2 * (10e6 / $pole) ** 2) / 1e6}]
}

# difference of the two copy currents, A/rtHz
proc hand_latch_density {values} {
    dict with values {}
    set thermal [expr {4 * $::boltzmann * $::kelvin}]
    return [expr {sqrt($thermal / $r_first + $thermal / $r_second)}]
}

# ------------------------------------------------------------------------------
# hand integral
# ------------------------------------------------------------------------------

test comparator_measure-hand-pole {hand integral of a bare pole: fp (atan(fh / fp) - atan(fl / fp)) within 1e-6} -body {
    set values   [deck_values comparator_preamp]
    set pole     [pole_hz $values]
    set value    [band_integral [list pole_square $values] 2.5e6 200e9]
    set expected [expr {$pole * (atan(200e9 / $pole) - atan(2.5e6 / $pole))}]
    expr {abs($value / $expected - 1) < 1e-6 ? "ok" : "integral $value, closed form $expected"}
} -result ok

# Without the sinc^4 weighting r_flat's noise would count to 200 GHz, not
# to about 67 GHz: the rms would read 659 uV, not 460.
test comparator_measure-hand-weighting {stand-in: the rms without sinc^4 is more than 2% above the hand figure} -body {
    set values     [deck_values comparator_preamp]
    set unweighted [expr {sqrt([band_integral [list output_density $values] 2.5e6 200e9]) * 1e6}]
    expr {$unweighted > 1.02 * [hand_rms_uv $values] ? "ok" : "unweighted $unweighted uV"}
} -result ok

# r_flat's noise, white at the output, is not white at the input: the
# density over the band, 2.08 nV/rtHz, is not the spot figure, 1.48.
test comparator_measure-hand-density {stand-in: the band density is more than 2% from the spot density} -body {
    set values [deck_values comparator_preamp]
    set spot   [hand_spot_nv $values 100e6]
    set band   [hand_density_nv $values]
    expr {abs($band / $spot - 1) > 0.02 ? "ok" : "band $band, spot $spot nV/rtHz"}
} -result ok

# ------------------------------------------------------------------------------
# ones counted in blocks
# ------------------------------------------------------------------------------

set planted_ones    {3 8 0 1 2 3}
set planted_offsets {-1.2 -0.6 -0.15 0 0.45 1.2}
set block_notes {
    {three ones, one in the first cycle of the run}
    {all ones}
    {none}
    {one, in the last cycle of the block}
    {two, one in the first cycle of the block}
    {three, one in the last cycle of the run}
}

set block 0
foreach ones $planted_ones offset $planted_offsets note $block_notes {
    incr block
    test comparator_measure-count-ones-$block "block $block, $note: noise_ones_$block $ones exactly" -body {
        compare comparator_count noise_ones_$block $ones 0
    } -result ok

    test comparator_measure-count-offset-$block "block $block: noise_offset_${block}_mv $offset exactly" -body {
        compare comparator_count noise_offset_${block}_mv $offset 0
    } -result ok
}

test comparator_measure-count-settings {count: noise_count 8, noise_points 6, noise_step_ps 5 printed} -body {
    list [compare comparator_count noise_count 8 0] \
         [compare comparator_count noise_points 6 0] \
         [compare comparator_count noise_step_ps 5.0 1e-9]
} -result {ok ok ok}

# The last decision is read at 96 ns, point 48 of the 2 ns grid.
variant comparator_count_end comparator_count {tran 2e-9 9.8e-08 0 10e-12} {tran 2e-9 9.6e-08 0 10e-12}
variant comparator_count_short comparator_count {tran 2e-9 9.8e-08 0 10e-12} {tran 2e-9 9.4e-08 0 10e-12}

test comparator_measure-count-end {transient ending on the last decision: the six counts as planted} -body {
    lmap block {1 2 3 4 5 6} ones $planted_ones {
        compare comparator_count_end noise_ones_$block $ones 0
    }
} -result {ok ok ok ok ok ok}

test comparator_measure-count-short {transient ending 2 ns early, the last decision missing: the run fails} -body {
    failure comparator_count_short * {noise_ones_6}
} -result failed

variant comparator_count_few_offsets comparator_count \
    {(0.00045) (0.0012)} {(0.00045)}

test comparator_measure-count-few-offsets {five offsets for six blocks: the run fails} -body {
    failure comparator_count_few_offsets * {noise_offset_6_mv}
} -result failed

foreach {vector line} {
    noise_step    {let noise_step      = 5e-12}
    noise_count   {let noise_count     = 8}
    noise_points  {let noise_points    = 6}
    noise_offsets {compose noise_offsets values (-0.0012) (-0.0006) (-0.00015) (0) (0.00045) (0.0012)}
} {
    variant comparator_count_no_$vector comparator_count $line\n {}
    test comparator_measure-count-no-$vector "count without $vector: the run fails" -body {
        failure comparator_count_no_$vector "*$vector*"
    } -result failed
}

variant comparator_count_no_op comparator_count \
    ".include ../../lib/bhaws/measure/comparator_op.sp\n" {}

test comparator_measure-count-no-vdd-half {count without comparator_op.sp, vdd_half unset: the run fails} -body {
    failure comparator_count_no_op {*vdd_half*}
} -result failed

# ------------------------------------------------------------------------------
# decisions and decision time
# ------------------------------------------------------------------------------

# The output changes the planted delay after the clock edge, which the
# fragment puts a quarter period and 10 ps into the cycle.
foreach {name note wrong} {
    comparator_function_first    {largest at the first change}                 0
    comparator_function_third    {largest at the third change}                 0
    comparator_function_wrong    {largest at the second change, one wrong bit} 1
    comparator_function_late     {first settled 10 ps before its cycle ends}   0
    comparator_function_too_late {first starting 10 ps after its cycle ends}   1
} {
    test comparator_measure-$name-decision "$note: decision_ps the largest planted delay within 0.5 ps" -body {
        set values [deck_values $name]
        dict with values {}
        compare $name decision_ps [expr {max($first_delay, $second_delay, $third_delay) * 1e12}] 0.5
    } -result ok

    test comparator_measure-$name-wrong "$note: wrong_decisions $wrong" -body {
        compare $name wrong_decisions $wrong 0
    } -result ok
}

test comparator_measure-function-decisions {one wrong bit: decision_1 to decision_16 as planted, the last one high} -body {
    lmap cycle {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16} {
        expr {int([measured comparator_function_wrong decision_$cycle])}
    }
} -result {1 1 1 1 0 0 0 0 1 1 1 1 0 0 0 1}

test comparator_measure-function-flat {an output that never changes: the run fails at first_decision} -body {
    failure comparator_function_flat {*first_decision*}
} -result failed

test comparator_measure-function-stuck {an output stuck low after its first fall: the run fails at second_decision} -body {
    failure comparator_function_stuck {*second_decision*}
} -result failed

# The wrong bit of the last cycle is read at 32 ns, point 16.
variant comparator_function_short comparator_function_wrong {tran 2e-9 3.2e-08 0 5e-12} {tran 2e-9 3.0e-08 0 5e-12}

test comparator_measure-function-short {transient ending 2 ns early, the last decision missing: the run fails} -body {
    failure comparator_function_short * {wrong_decisions}
} -result failed

foreach {vector line} {
    function_cycles {let function_cycles = 4}
    clock_period    {let clock_period    = 2e-09}
} {
    variant comparator_function_no_$vector comparator_function_first $line\n {}
    test comparator_measure-function-no-$vector "function without $vector: the run fails" -body {
        failure comparator_function_no_$vector "*$vector*"
    } -result failed
}

# ------------------------------------------------------------------------------
# tail margin
# ------------------------------------------------------------------------------

# The device alone and flat, at the stand-in's levels from ground, in a
# run of its own: its VDS less the vdsat that this run gives.
proc tail_alone {} {
    set values [deck_values comparator_tail]
    dict with values {}
    set deck [join [list "* tail device alone" \
        ".lib \$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt" \
        "xmt    drain  gate  source  source  sky130_fd_pr__nfet_01v8 l=0.5 w=20 nf=10" \
        "vdrain drain  0  $v_tail" "vsource source 0 $v_ground" "vgate gate 0 $v_gate" \
        ".control" "set num_threads=1" "op" \
        "let alone_vdsat_v = @m.xmt.msky130_fd_pr__nfet_01v8\[vdsat\]" "print alone_vdsat_v" \
        ".endc" ".end"] \n]
    set figures [::bhaws::ngspice::run [file join $::runs tail_alone] $deck alone_vdsat_v]
    return [expr {$v_tail - $v_ground - [dict get $figures alone_vdsat_v]}]
}

variant comparator_tail_missing comparator_tail {xmt   tail} {xmn   tail}

test comparator_measure-tail-margin {tail_margin_v is VDS above VSS less the device's own vdsat, within 0.1%} -body {
    set expected [tail_alone]
    list [expr {$expected > 0.05 && $expected < 0.25}] [compare comparator_tail tail_margin_v $expected 0.1%]
} -result {1 ok}

test comparator_measure-tail-missing {a comparator without the tail device: the run fails} -body {
    failure comparator_tail_missing "*xmt*"
} -result failed

# ------------------------------------------------------------------------------
# preamplifier: levels, gain, bandwidth and noise
# ------------------------------------------------------------------------------

# op sits v_offset above on, so their mean is half of it above on.
test comparator_measure-preamp-levels {divider: idd_ua V/R, preamp_out_v and tail_v its levels, within 0.1%} -body {
    set values [deck_values comparator_preamp]
    dict with values {}
    set total [expr {$r_top + $r_middle + $r_bottom}]
    set on    [expr {$v_supply * ($r_middle + $r_bottom) / $total}]
    list [compare comparator_preamp idd_ua [expr {$v_supply / $total * 1e6}] 0.1%] \
         [compare comparator_preamp preamp_out_v [expr {$on + $v_offset / 2}] 0.1%] \
         [compare comparator_preamp tail_v [expr {$v_supply * $r_bottom / $total}] 0.1%]
} -result {ok ok ok}

test comparator_measure-preamp-gain {gain 4, pole at 2 GHz: preamp_gain at 10 MHz within 1%} -body {
    set values [deck_values comparator_preamp]
    compare comparator_preamp preamp_gain [expr {[dict get $values gain] * sqrt([pole_square $values 10e6])}] 1%
} -result ok

test comparator_measure-preamp-bandwidth {pole at 2 GHz: preamp_bandwidth_mhz within 1%} -body {
    compare comparator_preamp preamp_bandwidth_mhz [hand_bandwidth_mhz [deck_values comparator_preamp]] 1%
} -result ok

test comparator_measure-preamp-spot {input-referred density at 100 MHz: preamp_spot_nv 1.475 within 1%} -body {
    compare comparator_preamp preamp_spot_nv [hand_spot_nv [deck_values comparator_preamp] 100e6] 1%
} -result ok

test comparator_measure-preamp-rms {output rms, sinc^4 weighted, 2.5 MHz to 200 GHz: preamp_noise_rms_uv within 2%} -body {
    compare comparator_preamp preamp_noise_rms_uv [hand_rms_uv [deck_values comparator_preamp]] 2%
} -result ok

test comparator_measure-preamp-density {input density of the same weighted output: preamp_density_nv within 2%} -body {
    compare comparator_preamp preamp_density_nv [hand_density_nv [deck_values comparator_preamp]] 2%
} -result ok

foreach {vector line} {
    noise_step      {let noise_step      = 5e-12}
    noise_frequency {let noise_frequency = 100e6}
    band_low        {let band_low        = 2.5e+06}
} {
    variant comparator_preamp_no_$vector comparator_preamp $line\n {}
    test comparator_measure-preamp-no-$vector "preamplifier without $vector: the run fails" -body {
        failure comparator_preamp_no_$vector "*$vector*"
    } -result failed
}

# ------------------------------------------------------------------------------
# noise sources, and the preamplifier's in .tran
# ------------------------------------------------------------------------------

foreach {name source kind plus minus} {
    comparator_static         preamp voltage inp    inp_drive
    comparator_static_doubled preamp voltage inp    inp_drive
    comparator_latch          latch  current xdut.p xdut.q
} {
    test comparator_measure-$name-source "$name.sp: its $source source's lines are those of source_lines" -body {
        set wanted [::bhaws::noise::source_lines $source $kind $plus $minus $noise_step]
        expr {[deck_source_lines $name] eq $wanted ? "ok" : "deck lines differ from: [join $wanted \n]"}
    } -result ok
}

# 80000 steps through the 2 GHz pole: the rms spreads by about
# 0.5 / sqrt(pi fp T), 1%. The 10 mV offset of op over on must be removed
# by the fragment's mean.
test comparator_measure-static-noise {.tran rms against the .noise figure: tran_rms_uv within 10% of preamp_noise_rms_uv} -body {
    compare comparator_static tran_rms_uv [measured comparator_static preamp_noise_rms_uv] 10%
} -result ok

test comparator_measure-static-hand {.tran rms against the hand figure, 460 uV, within 10%} -body {
    compare comparator_static tran_rms_uv [hand_rms_uv [deck_values comparator_static]] 10%
} -result ok

test comparator_measure-static-points {one point per step over 400 ns: static_points 80001} -body {
    compare comparator_static static_points 80001 0
} -result ok

test comparator_measure-static-doubled {density doubled: tran_rms_uv twice the .noise figure within 10%} -body {
    compare comparator_static_doubled tran_rms_uv [expr {2 * [measured comparator_static_doubled preamp_noise_rms_uv]}] 10%
} -result ok

# one seed in both decks, so the samples are the same and scale exactly
test comparator_measure-static-ratio {density doubled, same seed: tran_rms_uv twice the undoubled within 0.1%} -body {
    compare comparator_static_doubled tran_rms_uv [expr {2 * [measured comparator_static tran_rms_uv]}] 0.1%
} -result ok

variant comparator_static_no_density comparator_static \
    ".include ../../lib/bhaws/measure/comparator_preamp.sp\n" {}

test comparator_measure-static-no-density {sources without comparator_preamp.sp, preamp_density unset: the run fails} -body {
    failure comparator_static_no_density {*preamp_density*}
} -result failed

# ------------------------------------------------------------------------------
# latch pair noise
# ------------------------------------------------------------------------------

test comparator_measure-latch-density {1 and 3 kohm: latch_density_pa sqrt(4kT/R1 + 4kT/R2), 4.70, within 1%} -body {
    compare comparator_latch latch_density_pa [expr {[hand_latch_density [deck_values comparator_latch]] * 1e12}] 1%
} -result ok

# The source's samples have sigma 0.5 en / sqrt(2 NT); its straight pieces
# between them have a mean square of 2/3 sigma^2. The current passes both
# r_pair. Over 20000 steps the rms spreads by about 0.73 / sqrt(20000), 0.5%.
test comparator_measure-latch-amplitude {latch source: v(q) - v(p) rms 2 r_pair sqrt(2/3) 0.5 en / sqrt(2 NT) within 3%} -body {
    set values [deck_values comparator_latch]
    set sigma  [expr {0.5 * [hand_latch_density $values] / sqrt(2 * $noise_step)}]
    set ohm    [expr {2 * [dict get $values r_pair]}]
    compare comparator_latch pair_rms_mv [expr {$ohm * sqrt(2 / 3.0) * $sigma * 1e3}] 3%
} -result ok

foreach {vector line} {
    noise_step      {let noise_step      = 5e-12}
    latch_frequency {let latch_frequency = 1e9}
} {
    variant comparator_latch_no_$vector comparator_latch $line\n {}
    test comparator_measure-latch-no-$vector "latch without $vector: the run fails" -body {
        failure comparator_latch_no_$vector "*$vector*"
    } -result failed
}

# ------------------------------------------------------------------------------
# table of figures
# ------------------------------------------------------------------------------

# Expected and measured values of this run, beside the run folders.
file mkdir $runs
set channel [open [file join $runs figures.txt] w]
puts $channel [format {%-30s %-22s %12s %12s  %s} deck figure expected measured tolerance]
foreach row $rows {
    lassign $row name figure expected value tolerance
    puts $channel [format {%-30s %-22s %12.6g %12.6g  %s} $name $figure $expected $value $tolerance]
}
close $channel

cleanupTests
