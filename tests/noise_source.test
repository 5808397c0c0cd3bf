# ==============================================================================
# noise_source.test    seeded noise sources against hand densities
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set runs [file join $root runs tests noise_source]
lappend auto_path [file join $root lib]
package require bhaws

# made before the first test, which is when tcltest lists the files present
file mkdir $runs

set pi        [expr {acos(-1)}]
set step      10e-12
set density   4e-9
set amplitude [::bhaws::noise::amplitude $density $step]
set load_ohm  1000.0
set settle    1000
set decks     [dict create]
set done_runs [dict create]
set rows      {}

# corners of the RC low-passes, in units of 1 / step
set low_corner  0.01
set high_corner 0.3

# ------------------------------------------------------------------------------
# decks
# ------------------------------------------------------------------------------

proc spice_number {value} {
    return [format %.15g $value]
}

proc deck_text {title seed netlist control} {
    return [join [list "* $title" ".option seed=$seed" {*}$netlist .control {*}$control .endc .end] \n]
}

# transient of settle + count steps, at most step / points apart
proc transient {count points} {
    set stop [expr {($::settle + $count) * $::step}]
    return "tran [spice_number $::step] [spice_number $stop] 0 [spice_number [expr {$::step / $points}]]"
}

# rms of a vector after the settling steps
proc rms_line {figure vector count} {
    set start [expr {$::settle * $::step}]
    set stop  [expr {($::settle + $count) * $::step}]
    return "meas tran $figure rms $vector from=[spice_number $start] to=[spice_number $stop]"
}

# resistor and capacitor of a low-pass from out, corner in units of 1 / step
proc low_pass_lines {name corner} {
    set farad [expr {1 / (2 * $::pi * $::load_ohm * $corner / $::step)}]
    return [list "r$name out $name $::load_ohm" "c$name $name 0 [spice_number $farad]"]
}

# The voltage source into the load and both low-passes: 100000 steps
# after settling. The rms of a linearly interpolated sequence spreads by
# 0.73 / sqrt(steps), 0.23%; the low-pass outputs, correlated over
# 1 / (2 pi corner) steps, by about sqrt(1 / (4 pi corner steps)): 0.89%
# at the low corner and 0.16% at the high one.
# meas integrates v^2 by trapezoids, which overstates the rms of a line
# cut into n pieces by up to 1 / (4 n^2): at most ten points a step keep
# that to 0.25%.
set voltage_count 100000
dict set decks voltage [list [deck_text {voltage source, load and low-passes} 7 [list \
    {*}[::bhaws::noise::source_lines noise voltage out 0 $step] \
    "rload out 0 $load_ohm" \
    {*}[low_pass_lines low $low_corner] \
    {*}[low_pass_lines high $high_corner]] [list \
    [::bhaws::noise::amplitude_line noise $amplitude $step] \
    [transient $voltage_count 10] \
    [rms_line out_rms v(out) $voltage_count] \
    [rms_line low_rms v(low) $voltage_count] \
    [rms_line high_rms v(high) $voltage_count]]] {out_rms low_rms high_rms}]

# 20000 steps: the load's rms spreads by 0.52%. The source's current
# leaves at out, so v(out) is +R times the averaged node.
set current_count 20000
dict set decks current [list [deck_text {current source into a load} 8 [list \
    {*}[::bhaws::noise::source_lines noise current 0 out $step] \
    "rload out 0 $load_ohm"] [list \
    [::bhaws::noise::amplitude_line noise $amplitude $step] \
    [transient $current_count 10] \
    [rms_line out_rms v(out) $current_count] \
    "let direction_error = vecmax(abs(v(out) - $load_ohm * v(noise_average)))" \
    "print direction_error"]] {out_rms direction_error}]

# the held trrandom alone, without the averaging, into the high corner
set held_count 20000
dict set decks held [list [deck_text {held trrandom into the high corner} 9 [list \
    "vheld out 0 dc 0 trrandom(2 [spice_number $step] 0 [spice_number $amplitude] 0)" \
    {*}[low_pass_lines high $high_corner]] [list \
    [transient $held_count 10] \
    [rms_line high_rms v(high) $held_count]]] {high_rms}]

# Sampled at the steps the averaged sequence is the held one, white, so
# the correlation of two independent sources spreads by 1 / sqrt(20001),
# 0.0071. The second figure, of the first against the sum, is 1 / sqrt(2)
# and shows that the figure sees a correlation where there is one.
set pair_count 20000
set centred_square {mean(first_centred * first_centred)}
dict set decks pair [list [deck_text {two sources in one deck} 10 [list \
    {*}[::bhaws::noise::source_lines first voltage first 0 $step] \
    {*}[::bhaws::noise::source_lines second voltage second 0 $step] \
    "rfirst first 0 $load_ohm" \
    "rsecond second 0 $load_ohm"] [list \
    "tran [spice_number $step] [spice_number [expr {$pair_count * $step}]] 0 [spice_number [expr {$step / 2}]]" \
    "linearize v(first) v(second)" \
    "let first_centred = v(first) - mean(v(first))" \
    "let second_centred = v(second) - mean(v(second))" \
    "let sum_centred = first_centred + second_centred" \
    "let correlation = mean(first_centred * second_centred) / sqrt($centred_square * mean(second_centred * second_centred))" \
    "let correlation_sum = mean(first_centred * sum_centred) / sqrt($centred_square * mean(sum_centred * sum_centred))" \
    "let points = length(first_centred)" \
    "print correlation" \
    "print correlation_sum" \
    "print points"]] {correlation correlation_sum points}]

# short decks for the repeat and the amplitude
set short_count 2000
proc short_deck {seed} {
    return [deck_text "short run, seed $seed" $seed [list \
        {*}[::bhaws::noise::source_lines noise voltage out 0 $::step] \
        "rload out 0 $::load_ohm"] [list \
        [::bhaws::noise::amplitude_line noise $::amplitude $::step] \
        [transient $::short_count 10] \
        [rms_line out_rms v(out) $::short_count]]]
}
dict set decks repeat_first  [list [short_deck 11] {out_rms}]
dict set decks repeat_second [list [short_deck 11] {out_rms}]
dict set decks repeat_other  [list [short_deck 12] {out_rms}]

# Amplitude 1, and 0.5 through a control-language variable, in two decks
# of one seed. Within one deck, a run after reset gave an rms 1.2e-5 off
# the first run of the same amplitude.
proc amplitude_deck {title setting figure} {
    return [deck_text $title 13 [list \
        {*}[::bhaws::noise::source_lines noise voltage out 0 $::step] \
        "rload out 0 $::load_ohm"] [list \
        {*}$setting \
        [transient $::short_count 10] \
        [rms_line $figure v(out) $::short_count]]]
}
dict set decks full [list [amplitude_deck {amplitude 1} \
    [list [::bhaws::noise::amplitude_line noise 1 $step]] full_rms] {full_rms}]
dict set decks half [list [amplitude_deck {amplitude 0.5} \
    [list "set amplitude = 0.5" [::bhaws::noise::amplitude_line noise {$amplitude} $step]] half_rms] {half_rms}]

# A clock edge on a step multiple beside the source. With the samples on
# the same breakpoints the comparator's function bench stopped there with
# "timestep too small"; this small deck ran either way, so it holds only
# that the delayed samples keep their rms.
dict set decks breakpoint [list [deck_text {clock edge on a step} 7 [list \
    {*}[::bhaws::noise::source_lines noise voltage out 0 $step] \
    "rload out 0 $load_ohm" \
    "vclock clock 0 pulse(0 1.8 [spice_number [expr {50 * $step}]] [spice_number [expr {2 * $step}]] [spice_number [expr {2 * $step}]] [spice_number [expr {100 * $step}]] [spice_number [expr {200 * $step}]])" \
    "rclock clock 0 $load_ohm"] [list \
    [::bhaws::noise::amplitude_line noise $amplitude $step] \
    [transient 1000 4] \
    [rms_line out_rms v(out) 1000]]] {out_rms}]

# .noise of a load driven by the source sees none of the source's own
# resistors: the ideal output holds the node.
dict set decks quiet [list [deck_text {source in .noise} 7 [list \
    {*}[::bhaws::noise::source_lines noise voltage out 0 $step] \
    "rseries out load $load_ohm noisy=0" "rload load 0 1e15 noisy=0" "vprobe probe 0 dc 0 ac 1" "rprobe probe 0 1"] [list \
    "noise v(load) vprobe lin 1 1e6 1e6" \
    "let quiet_density = onoise_spectrum" \
    "print quiet_density"]] {quiet_density}]

# meas prints six digits unless this asks for more, too few for the
# repeat and the amplitude ratio.
proc precise_run {folder deck wanted} {
    set ::env(NGSPICE_MEAS_PRECISION) 12
    try {
        return [::bhaws::ngspice::run $folder $deck $wanted]
    } finally {
        unset ::env(NGSPICE_MEAS_PRECISION)
    }
}

# One run per deck; later tests of the deck reuse its figures or its error.
proc measured {name figure} {
    if {![dict exists $::done_runs $name]} {
        lassign [dict get $::decks $name] deck wanted
        set code [catch {precise_run [file join $::runs $name] $deck $wanted} result options]
        dict set ::done_runs $name [list $code $result $options]
    }
    lassign [dict get $::done_runs $name] code result options
    if {$code} {
        return -options $options $result
    }
    return [dict get $result $figure]
}

# relative tolerance
proc compare {name figure expected tolerance} {
    set value [measured $name $figure]
    lappend ::rows [list $name $figure $expected $value $tolerance]
    if {abs($value - $expected) <= $tolerance * abs($expected)} {
        return ok
    }
    return "$figure measured $value, expected [format %.6g $expected] within [expr {100 * $tolerance}]%"
}

# ------------------------------------------------------------------------------
# hand figures
# ------------------------------------------------------------------------------

# rms through a low-pass at corner / step, with the density
# 2 amplitude^2 step sinc^power(f step); power 0 is a flat density.
# Midpoint rule in steps of 1e-4 / step up to 20 / step: the tail past the
# end holds less than 1e-6 amplitude^2 and the rule's error is below 1e-5
# of the low corner's mean square, 0.03 amplitude^2.
proc filtered_rms {amplitude step corner power} {
    set width  [expr {1e-4 / $step}]
    set corner [expr {$corner / $step}]
    set sum    0.0
    for {set index 0} {$index < 200000} {incr index} {
        set frequency [expr {($index + 0.5) * $width}]
        set angle     [expr {$::pi * $frequency * $step}]
        set sinc      [expr {sin($angle) / $angle}]
        set sum       [expr {$sum + $sinc ** $power / (1 + ($frequency / $corner) ** 2)}]
    }
    return [expr {sqrt(2 * $amplitude ** 2 * $step * $sum * $width)}]
}

test noise_source-hand-flat {hand integral, flat density: the closed form 2 A^2 T fc atan(20 / (T fc)) within 1e-5} -body {
    set corner   [expr {$low_corner / $step}]
    set expected [expr {sqrt(2 * $step * $corner * atan(20 / ($step * $corner)))}]
    set value    [filtered_rms 1.0 $step $low_corner 0]
    expr {abs($value / $expected - 1) < 1e-5 ? "ok" : "flat $value, closed form $expected"}
} -result ok

test noise_source-hand-total {hand integral, sinc^4 and no filter: mean square 2/3 within 1e-5} -body {
    set value [expr {[filtered_rms 1.0 $step 1e12 4] ** 2}]
    expr {abs($value / (2 / 3.0) - 1) < 1e-5 ? "ok" : "mean square $value"}
} -result ok

set hand_low  [filtered_rms $amplitude $step $low_corner 4]
set hand_high [filtered_rms $amplitude $step $high_corner 4]
set held_high [filtered_rms $amplitude $step $high_corner 2]

# ------------------------------------------------------------------------------
# amplitude and density
# ------------------------------------------------------------------------------

# 4 nV / sqrt(2 * 10 ps) = 894.4 uV; at 10 ns it is 28.28 uV.
test noise_source-amplitude {4 nV/rtHz: 894.4 uV at 10 ps, 28.28 uV at 10 ns} -body {
    list [format %.4g [::bhaws::noise::amplitude 4e-9 10e-12]] \
         [format %.4g [::bhaws::noise::amplitude 4e-9 10e-9]]
} -result {0.0008944 2.828e-05}

test noise_source-density-zero {density at 0 Hz: en^2, 1.6e-17 V^2/Hz} -body {
    format %.6g [::bhaws::noise::density $amplitude $step 0]
} -result 1.6e-17

# (2 / pi)^4 = 0.164256
test noise_source-density-half {density at 1 / (2 T): (2 / pi)^4 of en^2} -body {
    set ratio [expr {[::bhaws::noise::density $amplitude $step [expr {0.5 / $step}]] / $density ** 2}]
    list [format %.6f $ratio] [expr {abs($ratio / (2 / $pi) ** 4 - 1) < 1e-12}]
} -result {0.164256 1}

test noise_source-density-null {density at 1 / T: zero} -body {
    expr {[::bhaws::noise::density $amplitude $step [expr {1 / $step}]] < 1e-40}
} -result 1

# ------------------------------------------------------------------------------
# netlist text
# ------------------------------------------------------------------------------

test noise_source-lines-comment {first line a comment, sample source of sigma 1} -body {
    set lines [::bhaws::noise::source_lines x voltage a b 10e-12]
    list [string index [lindex $lines 0] 0] [lindex $lines 1]
} -result {* {vx_sample   x_sample   0 dc 0 trrandom(2 1e-11 5e-12 1 0)}}

test noise_source-lines-output {output element: E for voltage, G for current, plus then minus} -body {
    list [lindex [::bhaws::noise::source_lines x voltage a b 1e-11] end] \
         [lindex [::bhaws::noise::source_lines x current a b 1e-11] end]
} -result {{ex_output   a b x_average 0 1} {gx_output   a b x_average 0 1}}

# a name that is another name and a suffix shares no element or inner net
test noise_source-lines-names {sources a and a_sample: no element or inner net in common} -body {
    set names {}
    foreach name {a a_sample} {
        set own {}
        foreach line [lrange [::bhaws::noise::source_lines $name voltage p m 1e-11] 1 end] {
            lappend own [string tolower [lindex $line 0]]
            lappend own {*}[lsearch -all -inline -regexp [lrange $line 1 end] {^[A-Za-z]\w*_\w+$}]
        }
        lappend names [lsort -unique $own]
    }
    lassign $names first second
    list [llength $first] [llength $second] [llength [lsort -unique [concat $first $second]]]
} -result {14 14 28}

test noise_source-amplitude-line {alter line: number and variable} -body {
    list [::bhaws::noise::amplitude_line x 0.5 10e-12] [::bhaws::noise::amplitude_line x {$level} 1e-11]
} -result {{alter vx_sample trrandom = [ 2 1e-11 5e-12 0.5 0 ]} {alter vx_sample trrandom = [ 2 1e-11 5e-12 $level 0 ]}}

test noise_source-lines-limits {step 1e-300 and amplitude 0 pass} -body {
    list [llength [::bhaws::noise::source_lines x voltage a b 1e-300]] \
         [::bhaws::noise::amplitude_line x 0 1e-300] \
         [::bhaws::noise::density 0 1e-300 0]
} -result {10 {alter vx_sample trrandom = [ 2 1e-300 5e-301 0 0 ]} 0.0}

# ------------------------------------------------------------------------------
# garbled input
# ------------------------------------------------------------------------------

foreach {case command pattern} {
    name-empty      {source_lines {} voltage a b 1e-11}         {*name ''*}
    name-dash       {source_lines a-b voltage a b 1e-11}        {*name 'a-b'*}
    name-space      {source_lines {a b} voltage a b 1e-11}      {*name 'a b'*}
    kind-unknown    {source_lines x noise a b 1e-11}            {*kind 'noise'*}
    kind-case       {source_lines x Voltage a b 1e-11}          {*kind 'Voltage'*}
    net-empty       {source_lines x voltage {} b 1e-11}         {*plus net ''*}
    net-space       {source_lines x voltage a {b c} 1e-11}      {*minus net 'b c'*}
    step-zero       {source_lines x voltage a b 0}              {*step '0'*}
    step-negative   {source_lines x voltage a b -1e-11}         {*step '-1e-11'*}
    step-unit       {source_lines x voltage a b 10p}            {*step '10p'*}
    step-missing    {source_lines x voltage a b {}}             {*step ''*}
    step-infinite   {source_lines x voltage a b Inf}            {*step 'Inf'*}
    line-name       {amplitude_line x.y 1 1e-11}                {*name 'x.y'*}
    line-negative   {amplitude_line x -1e-9 1e-11}              {*amplitude '-1e-9'*}
    line-garbled    {amplitude_line x 1mV 1e-11}                {*amplitude '1mV'*}
    line-variable   {amplitude_line x {$1x} 1e-11}              {*amplitude '$1x'*}
    line-dollar     {amplitude_line x {$} 1e-11}                {*amplitude '$'*}
    line-step       {amplitude_line x 1 0}                      {*step '0'*}
    amplitude-neg   {amplitude -1e-30 1e-11}                    {*density '-1e-30'*}
    amplitude-text  {amplitude 4nV 1e-11}                       {*density '4nV'*}
    amplitude-step  {amplitude 4e-9 0}                          {*step '0'*}
    amplitude-nan   {amplitude NaN 1e-11}                       {*density 'NaN'*}
    density-neg     {density -1 1e-11 0}                        {*amplitude '-1'*}
    density-step    {density 1 -1e-300 0}                       {*step '-1e-300'*}
    density-freq    {density 1 1e-11 -1e-3}                     {*frequency '-1e-3'*}
    density-missing {density 1 1e-11 {}}                        {*frequency ''*}
} {
    test noise_source-fail-$case "garbled input, $case: raises" -body {
        ::bhaws::noise::[lindex $command 0] {*}[lrange $command 1 end]
    } -returnCodes error -errorCode {BHAWS NOISE} -match glob -result $pattern
}

test noise_source-fail-arguments {a missing argument: raises} -body {
    ::bhaws::noise::source_lines x voltage a b
} -returnCodes error -match glob -result {wrong # args*}

# ------------------------------------------------------------------------------
# rms
# ------------------------------------------------------------------------------

test noise_source-rms-voltage {voltage source into 1 kohm: rms A sqrt(2/3) within 3%} -body {
    compare voltage out_rms [expr {$amplitude * sqrt(2 / 3.0)}] 0.03
} -result ok

test noise_source-rms-current {current source into 1 kohm: rms of the voltage A R sqrt(2/3) within 3%} -body {
    compare current out_rms [expr {$amplitude * $load_ohm * sqrt(2 / 3.0)}] 0.03
} -result ok

test noise_source-current-direction {current source from 0 to out: v(out) is +R times the averaged node} -body {
    expr {[measured current direction_error] < 1e-6 * [measured current out_rms] ? "ok" : "off by [measured current direction_error] V"}
} -result ok

# ------------------------------------------------------------------------------
# density through low-passes
# ------------------------------------------------------------------------------

# At 0.01 / T every density of the same level gives nearly one figure; the
# 5% (5.6 times the spread) catches a factor of 2 in density or corner.
test noise_source-low-corner {RC at 0.01 / T: rms against the sinc^4 integral within 5%} -body {
    compare voltage low_rms $hand_low 0.05
} -result ok

# At 0.3 / T a held source's sinc^2 density gives 8.8% more and a flat one
# 42% more than sinc^4; 3% is 18 times the spread.
test noise_source-high-corner {RC at 0.3 / T: rms against the sinc^4 integral within 3%} -body {
    compare voltage high_rms $hand_high 0.03
} -result ok

test noise_source-held-misses {held trrandom alone at 0.3 / T: off the sinc^4 figure by more than 3%} -body {
    set value [measured held high_rms]
    lappend rows [list held high_rms $hand_high $value miss]
    expr {abs($value / $hand_high - 1) > 0.03 ? "ok" : "held $value, sinc^4 figure $hand_high"}
} -result ok

test noise_source-held-sinc2 {held trrandom alone at 0.3 / T: on the sinc^2 figure within 3%} -body {
    compare held high_rms $held_high 0.03
} -result ok

# ------------------------------------------------------------------------------
# repeat and seed
# ------------------------------------------------------------------------------

test noise_source-repeat-digits {meas prints twelve digits} -body {
    regexp {^[-+]?[0-9]\.([0-9]+)e} [measured repeat_first out_rms] -> digits
    expr {[string length $digits] >= 11}
} -result 1

test noise_source-repeat-same {one deck twice: same rms within 1e-9} -body {
    compare repeat_second out_rms [measured repeat_first out_rms] 1e-9
} -result ok

test noise_source-repeat-other {seed 12 against seed 11: rms differs by more than 1e-6} -body {
    set first [measured repeat_first out_rms]
    set other [measured repeat_other out_rms]
    expr {abs($other / $first - 1) > 1e-6}
} -result 1

# ------------------------------------------------------------------------------
# two sources
# ------------------------------------------------------------------------------

test noise_source-pair-points {two sources: 20001 points at the steps} -body {
    format %.0f [measured pair points]
} -result 20001

test noise_source-pair-uncorrelated {two sources: |correlation| below 0.05, 7 times its spread} -body {
    set value [measured pair correlation]
    expr {abs($value) < 0.05 ? "ok" : "correlation $value"}
} -result ok

test noise_source-pair-sum {first source against the sum: correlation 1 / sqrt(2) within 0.05} -body {
    set value [measured pair correlation_sum]
    expr {abs($value - sqrt(0.5)) < 0.05 ? "ok" : "correlation $value"}
} -result ok

# ------------------------------------------------------------------------------
# amplitude
# ------------------------------------------------------------------------------

test noise_source-breakpoint {a clock edge on a step multiple: the run ends, rms A sqrt(2/3) within 5%} -body {
    compare breakpoint out_rms [expr {$amplitude * sqrt(2 / 3.0)}] 0.05
} -result ok

test noise_source-quiet {.noise through the source: below 1e-15 V/rtHz, where a 50 ohm would give 9e-10} -body {
    expr {[measured quiet quiet_density] < 1e-15 ? "ok" : "[measured quiet quiet_density] V/rtHz"}
} -result ok

test noise_source-amplitude-half {amplitude 0.5 against 1, one seed: half the rms within 1e-6} -body {
    compare half half_rms [expr {[measured full full_rms] / 2}] 1e-6
} -result ok

# ------------------------------------------------------------------------------
# table of figures
# ------------------------------------------------------------------------------

# Expected and measured values of this run, beside the run folders.
set channel [open [file join $runs figures.txt] w]
puts $channel [format {%-14s %-16s %14s %14s  %s} deck figure expected measured tolerance]
foreach row $rows {
    lassign $row name figure expected value tolerance
    puts $channel [format {%-14s %-16s %14.6g %14.6g  %s} $name $figure $expected $value $tolerance]
}
close $channel

cleanupTests
