# ==============================================================================
# levels.test    driver offset shift and headroom measurements
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set runs  [file join $root runs tests levels]
lappend auto_path [file join $root lib]
package require bhaws
file delete -force $runs
file mkdir $runs

# ------------------------------------------------------------------------------
# helpers
# ------------------------------------------------------------------------------

# A deck with its includes made absolute and one .param line replaced.
proc deck_text {file {parameter ""} {value ""}} {
    set lines {}
    foreach line [split [::bhaws::ngspice::read_file $file] \n] {
        if {[regexp {^(\.(?:include|lib)\s+)(\S+)(.*)$} $line -> keyword path rest] && ![string match {$*} $path]} {
            set line $keyword[file normalize [file join [file dirname $file] $path]]$rest
        }
        if {$parameter ne "" && [regexp "^\\.param $parameter=" $line]} {
            set line ".param $parameter=$value"
        }
        lappend lines $line
    }
    return [join $lines \n]
}

proc network {name offset} {
    return [::bhaws::ngspice::run [file join $::runs $name] \
        [deck_text [file join $::cases levels_network.sp] offset $offset] {vds1_v vds2_v vsd_mp_v out_shift_v_per_v}]
}

proc near {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "measured $value, expected $expected within $tolerance"
}

# ------------------------------------------------------------------------------
# closed form
# ------------------------------------------------------------------------------

# IN rests at 0.72 V behind 1.2 kohm, so a source step reaches it as
# 1200/1250; OUT moves by a_out times that.
set rest_in     0.72
set input_share [expr {1200.0 / 1250.0}]
proc expected_levels {offset} {
    set in  [expr {$::rest_in + $offset * $::input_share}]
    set out [expr {5.32 - 6.0 * $in}]
    return [list [expr {0.5 * $in}] [expr {$out - 0.5 * $in}] [expr {1.8 - $out}]]
}

# ------------------------------------------------------------------------------
# shift
# ------------------------------------------------------------------------------

test levels-1.1 {shift of an inverting block is negative and A*Rin/(Rin+Rs)} -body {
    near [dict get [network rest 0] out_shift_v_per_v] [expr {-6.0 * $input_share}] 0.001
} -result ok

# ------------------------------------------------------------------------------
# window, both senses of the offset
# ------------------------------------------------------------------------------

test levels-2.1 {driver high lowers OUT: cascode headroom shrinks} -body {
    set figures [network high 0.05]
    lassign [expected_levels 0.05] vds1 vds2 vsd
    list [near [dict get $figures vds1_v] $vds1 1e-4] [near [dict get $figures vds2_v] $vds2 1e-4] [near [dict get $figures vsd_mp_v] $vsd 1e-4]
} -result {ok ok ok}

test levels-2.2 {driver low raises OUT: load headroom shrinks} -body {
    set figures [network low -0.05]
    lassign [expected_levels -0.05] vds1 vds2 vsd
    list [near [dict get $figures vds1_v] $vds1 1e-4] [near [dict get $figures vds2_v] $vds2 1e-4] [near [dict get $figures vsd_mp_v] $vsd 1e-4]
} -result {ok ok ok}

# ------------------------------------------------------------------------------
# shift on the amplifier against its ac transfer
# ------------------------------------------------------------------------------

# The shift from two op runs 10 mV apart must equal the small-signal
# transfer v(OUT)/v(S) at 1 kHz, with a negative sign. The ac bench starts
# at 1 MHz, where the cascode's gate is no longer held by its bypass and T
# already reads about 3% below its DC value, so this run is its own. It
# needs the netlist that make writes, and fails without it.
test levels-3.1 {amplifier shift matches the transfer at 1 kHz} -body {
    set design [file join $root design ifamp]
    set op [::bhaws::ngspice::run [file join $runs amplifier_op] \
        [deck_text [file join $design bench_op.sp]] {out_shift_v_per_v}]
    set low_frequency "ac lin 1 1e3 1e3\nlet transfer_real = real(v(out)/v(src))\nprint transfer_real"
    set deck [regsub {\.include \S+/measure/ac\.sp} [deck_text [file join $design bench_ac.sp]] $low_frequency]
    set ac [::bhaws::ngspice::run [file join $runs amplifier_ac] $deck {transfer_real}]
    near [dict get $op out_shift_v_per_v] [dict get $ac transfer_real] [expr {0.01 * abs([dict get $ac transfer_real])}]
} -result ok

# ------------------------------------------------------------------------------
# bad inputs
# ------------------------------------------------------------------------------

test levels-4.1 {a block with no inner node X fails} -body {
    set deck [string map {{ex      x        vss} {ex      y        vss}} [deck_text [file join $cases levels_network.sp]]]
    ::bhaws::ngspice::run [file join $runs no_node] $deck {vds1_v vds2_v vsd_mp_v out_shift_v_per_v}
} -returnCodes error -errorCode {BHAWS NGSPICE LOG} -match glob -result {ngspice run in */no_node: *vector xdut.x is not available*}

test levels-4.2 {a source named otherwise fails the quiescent step} -body {
    set deck [string map {{vs      base} {vsig    base}} [deck_text [file join $cases levels_network.sp]]]
    ::bhaws::ngspice::run [file join $runs no_source] $deck {out_shift_v_per_v}
} -returnCodes error -errorCode {BHAWS NGSPICE LOG} -match glob -result {ngspice run in */no_source: *no such device or model name vs*}

cleanupTests
