# ==============================================================================
# offset.test    the comparator's offset search and its repeat test
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root  [file dirname [file dirname [file normalize [info script]]]]
set runs  [file join $root runs tests offset]
set measure [file join $root lib bhaws measure]
lappend auto_path [file join $root lib]
package require bhaws
file delete -force $runs
file mkdir $runs
cd $root

# ------------------------------------------------------------------------------
# helpers
# ------------------------------------------------------------------------------

proc near {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "[format %.6g $value], expected [format %.6g $expected] within $tolerance"
}

# The figures of a deck's run, or its error line with the error code.
proc outcome {name deck figures} {
    try {
        return [::bhaws::ngspice::run [file join $::runs $name] $deck $figures]
    } on error {message options} {
        return [list [lindex [dict get $options -errorcode] end] $message]
    }
}

# ------------------------------------------------------------------------------
# the search on an ideal comparator
# ------------------------------------------------------------------------------

# OUTP is 1.8 V where the input is above an offset held by vvos, else 0;
# the mark is a resistor's value. between holds lines run after the search
# and before the repeat test, as a new draw would act there.
proc stand_in {offset {between {}} {output ""}} {
    if {$output eq ""} {
        set output "(v(difference) - v(vos)) > 0 ? 1.8 : 0"
    }
    return [join [list \
        "* stand-in: an ideal comparator with an offset of $offset V" \
        "vdifference difference 0 dc 0" \
        "vvos        vos        0 dc $offset" \
        "bout        outp       0 v = $output" \
        "rmark       mark       0 1000" \
        "vmark       mark       0 1" \
        ".control" \
        "let clock_period  = 2e-9" \
        "let noise_step    = 5e-12" \
        "let offset_span   = 0.04" \
        "let offset_steps  = 12" \
        "let offset_cycles = 2" \
        "set vdd_half      = 0.9" \
        "set offset_source = vdifference" \
        "set offset_output = outp" \
        "set offset_figure = vos_mv" \
        "set offset_resolution = resolution_mv" \
        "set offset_sign   = 1" \
        {set offset_mark   = "@rmark[resistance]"} \
        ".include [file join $::measure comparator_offset.sp]" \
        {*}$between \
        ".include [file join $::measure comparator_offset_repeat.sp]" \
        ".endc" ".end"] \n]\n
}

# The resolution is 2 x 40 mV / 2^12, 0.0195 mV.
test offset-1.1 {an offset inside the span, either sign, within the resolution} -body {
    set found {}
    foreach offset {3.2e-3 -3.2e-3} {
        set figures [outcome stand_in_[expr {$offset > 0 ? "high" : "low"}] [stand_in $offset] {vos_mv resolution_mv}]
        lappend found [near [dict get $figures vos_mv] [expr {$offset * 1000}] [dict get $figures resolution_mv]] \
            [format %.4f [dict get $figures resolution_mv]]
    }
    set found
} -result {ok 0.0195 ok 0.0195}

test offset-1.2 {an offset just inside either end of the span} -body {
    set found {}
    foreach offset {39.9e-3 -39.9e-3} {
        set figures [outcome inside_[expr {$offset > 0 ? "high" : "low"}] [stand_in $offset] {vos_mv resolution_mv}]
        lappend found [near [dict get $figures vos_mv] [expr {$offset * 1000}] [dict get $figures resolution_mv]]
    }
    set found
} -result {ok ok}

test offset-1.3 {an offset just outside the top of the span voids the run} -body {
    outcome outside_high [stand_in 40.1e-3] {vos_mv}
} -match glob -result {LOG {ngspice run in */outside_high: Error: the decision is low at the top of the span, +0.04 V; the offset lies outside the span*}}

test offset-1.4 {an offset just outside the bottom of the span voids the run} -body {
    outcome outside_low [stand_in -40.1e-3] {vos_mv}
} -match glob -result {LOG {ngspice run in */outside_low: Error: the decision is high at the bottom of the span, -0.04 V; the offset lies outside the span*}}

test offset-1.5 {a decision that never changes is a failed run, never a zero} -body {
    list [outcome never_high [stand_in 0 {} 1.8] {vos_mv}] [outcome never_low [stand_in 0 {} 0] {vos_mv}]
} -match glob -result {{LOG {ngspice run in */never_high: Error: the decision is high at the bottom of the span*}} {LOG {ngspice run in */never_low: Error: the decision is low at the top of the span*}}}

test offset-1.6 {the first level deciding otherwise when applied again voids the run} -body {
    outcome repeat_decision [stand_in 3.2e-3 {{alter vvos dc = 0.045}}] {vos_mv}
} -match glob -result {LOG {ngspice run in */repeat_decision: Error: the first level of the search decides otherwise when applied again*}}

test offset-1.7 {device values unlike the first level's when applied again void the run} -body {
    outcome repeat_mark [stand_in 3.2e-3 {{alter rmark resistance = 1001}}] {vos_mv}
} -match glob -result {LOG {ngspice run in */repeat_mark: Error: the device values of the first level differ when it is applied again*}}

# The first mark, 1000, is kept exactly; a move of 0.05 uV in the device
# value passes and one of 0.2 uV voids the run.
test offset-1.8 {device values a hair inside and a hair past the repeat test's 0.1 uV} -body {
    list [dict exists [outcome mark_inside [stand_in 3.2e-3 {{alter rmark resistance = 1000.00000005}}] {vos_mv}] vos_mv] \
        [lindex [outcome mark_past [stand_in 3.2e-3 {{alter rmark resistance = 1000.0000002}}] {vos_mv}] 0]
} -result {1 LOG}

# The system's search lowers the source below VQ by the searched level,
# because the amplifier inverts; the stand-in decides high while the
# source lies below VQ plus its offset, and the printed figure is the
# source's level above VQ, of the offset's own sign.
proc system_stand_in {offset} {
    return [join [list \
        "* stand-in: an inverting amplifier and comparator, offset $offset V at the source" \
        "vq          vq             0              dc 0.75" \
        "esystem     system_base    0              vq  0  1" \
        "vsystem     system_base    system_source  dc 0" \
        "bout        system_outp    0 v = (v(system_source) - v(vq) - $offset) < 0 ? 1.8 : 0" \
        "rmark       mark           0 1000" \
        "vmark       mark           0 1" \
        ".control" \
        "let clock_period  = 2e-9" \
        "let noise_step    = 5e-12" \
        "let offset_span   = 0.01" \
        "let offset_steps  = 12" \
        "let offset_cycles = 2" \
        "set vdd_half      = 0.9" \
        "set offset_source = vsystem" \
        "set offset_output = system_outp" \
        "set offset_figure = system_vos_mv" \
        "set offset_resolution = system_resolution_mv" \
        "set offset_sign   = -1" \
        {set offset_mark   = "@rmark[resistance]"} \
        ".include [file join $::measure comparator_offset.sp]" \
        ".include [file join $::measure comparator_offset_repeat.sp]" \
        ".endc" ".end"] \n]\n
}

# The resolution is 2 x 10 mV / 2^12, 0.0049 mV.
test offset-1.9 {the system's offset at the source, either sign, with its own names} -body {
    set found {}
    foreach offset {0.8e-3 -0.8e-3} {
        set figures [outcome system_[expr {$offset > 0 ? "high" : "low"}] [system_stand_in $offset] \
            {system_vos_mv system_resolution_mv}]
        lappend found [near [dict get $figures system_vos_mv] [expr {$offset * 1000}] [dict get $figures system_resolution_mv]] \
            [format %.4f [dict get $figures system_resolution_mv]] [dict exists $figures vos_mv]
    }
    set found
} -result {ok 0.0049 0 ok 0.0049 0}

test offset-1.10 {a system offset just past the span's end voids the run} -body {
    outcome system_outside [system_stand_in -10.1e-3] {system_vos_mv}
} -match glob -result {LOG {ngspice run in */system_outside: Error: the decision is low at the top of the span, +0.01 V; the offset lies outside the span*}}

# ------------------------------------------------------------------------------
# the committed bench on the comparator in one mismatch draw
# ------------------------------------------------------------------------------

# The offset bench at tt with the kit's mismatch switched on and seed 3,
# as signoff runs one sample; the same draw is kept by the seed in each
# deck.
set library [::bhaws::lut::library sky130A]
set corner  [dict get [::bhaws::limits::corners signoff/preamp_latch.limits.toml] tt]
proc drawn {deck seed} {
    set deck [regsub -line {^\.param MC_MM_SWITCH=0$} $deck {.param MC_MM_SWITCH=1}]
    if {$seed eq ""} {
        return [regsub -line {^\.option seed=1$} $deck {}]
    }
    return [regsub -line {^\.option seed=1$} $deck ".option seed=$seed"]
}
# Both marks are printed by name, as each search leaves offset_mark at
# its own.
set own_mark    "@m.xdut.xpreamp.xm1a.msky130_fd_pr__nfet_01v8\[delvto\] - @m.xdut.xpreamp.xm1b.msky130_fd_pr__nfet_01v8\[delvto\]"
set system_mark "@m.xamplifier.xm1.msky130_fd_pr__nfet_01v8\[delvto\] - @m.xreference.xm1.msky130_fd_pr__nfet_01v8\[delvto\]"
set bench_text  [::bhaws::preamp_latch::bench_deck preamp_latch offset $corner $library \
    [list "let mark_v = $own_mark" "let system_mark_v = $system_mark" {print mark_v system_mark_v}]]
set offset_deck [drawn $bench_text 3]
set search [outcome search $offset_deck {vos_mv resolution_mv system_vos_mv system_resolution_mv mark_v system_mark_v}]

# The searches of the deck replaced by a ramp of one source over a long
# transient: the level is held at start for three cycles, then ramps to
# stop over 40 cycles; the figure is the level at the first clock edge
# after the hold at which output decides high, less half a cycle's rise,
# times sign.
proc ramped {name source line output start stop sign} {
    set period 2e-9
    set cycles 40
    set hold  [expr {3 * $period}]
    set end   [expr {$hold + $cycles * $period}]
    set deck  [string map [list $line "$line pwl(0 $start $hold $start $end $stop)"] $::offset_deck]
    set first [string first ".include" $deck [string first "set offset_source   = vdifference" $deck]]
    set last  [string first ".endc" $deck]
    if {$first < 0 || $last < $first} {
        error "no searches in the offset bench"
    }
    set deck [string replace $deck $first [expr {$last - 1}] [join [list \
        "tran 5e-12 [expr {$end + $period}] 0 5e-12" \
        "meas tran ramp_rise when v($output)=\$vdd_half rise=1 td=$hold" \
        "let edge_time = floor((ramp_rise - $period/4)/$period)*$period + $period/4" \
        "let ramp_mv = $sign*1000*($start + ($stop - $start)*(edge_time - $period/2 - $hold)/($end - $hold))" \
        "let mark_v = $::own_mark" "let system_mark_v = $::system_mark" \
        "print ramp_mv mark_v system_mark_v" ""] \n]]
    return [outcome $name $deck {ramp_mv mark_v system_mark_v}]
}

# Second method for the comparator's own offset: from 1 mV below the
# search's offset through 2 mV, 0.05 mV a clock cycle.
test offset-2.1 {the search agrees with a slow ramp within its resolution plus 0.2 mV} -body {
    set vos [expr {[dict get $search vos_mv] / 1000}]
    set ramp [ramped ramp vdifference "vdifference  difference  0  dc 0 ac 1" outp \
        [expr {$vos - 1e-3}] [expr {$vos + 1e-3}] 1]
    list [near [dict get $ramp mark_v] [dict get $search mark_v] 1e-6] \
        [near [dict get $ramp ramp_mv] [dict get $search vos_mv] [expr {[dict get $search resolution_mv] + 0.2}]]
} -result {ok ok}

# Second method for the system's offset at the source: vsystem lowers the
# source below VQ, so it ramps up from 0.25 mV below the level that the
# search found, 12.5 uV a clock cycle, and the offset is its negative.
# The bound is the search's resolution plus a sixth of 0.2 mV, as the
# amplifier's gain of about six lies between the source and the
# comparator.
test offset-2.3 {the system's search agrees with a slow ramp of the source} -body {
    set level [expr {-[dict get $search system_vos_mv] / 1000}]
    set ramp [ramped system_ramp vsystem "vsystem     system_base    system_source  dc 0" system_outp \
        [expr {$level - 0.25e-3}] [expr {$level + 0.25e-3}] -1]
    list [near [dict get $ramp system_mark_v] [dict get $search system_mark_v] 1e-6] \
        [near [dict get $ramp ramp_mv] [dict get $search system_vos_mv] \
            [expr {[dict get $search system_resolution_mv] + 0.2 / 6}]]
} -result {ok ok}

# Without a seed, ngspice draws the mismatch again at reset (mismatch.test),
# so a search with reset before each step must fail its repeat test. reset
# also undoes the bench's own alters, which are made again after it.
test offset-2.2 {a search that draws again at each step fails its repeat test} -body {
    set fragment [::bhaws::ngspice::read_file [file join $measure comparator_offset.sp]]
    set copy [file join $runs reset comparator_offset.sp]
    file mkdir [file dirname $copy]
    set again [join [lmap line [regexp -all -inline -line {^alter v\S+ .*$} $bench_text] {string cat "\\1" $line}] \n]
    ::bhaws::ngspice::write_file $copy [regsub -all -line {^(\s*)alter \$offset_source } $fragment "\\1reset\n$again\n\\1alter \$offset_source "]
    set deck [string map [list [file join $measure comparator_offset.sp] $copy] [drawn $bench_text ""]]
    outcome reset_steps $deck {vos_mv}
} -match glob -result {LOG {ngspice run in */reset_steps: Error: the device values of the first level differ when it is applied again*}}

cleanupTests
