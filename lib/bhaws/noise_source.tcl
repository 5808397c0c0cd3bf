# ==============================================================================
# noise_source.tcl    seeded transient noise sources for benches
# ==============================================================================

namespace eval ::bhaws::noise {}

# ------------------------------------------------------------------------------
# errors
# ------------------------------------------------------------------------------

proc ::bhaws::noise::source_fail {message} {
    return -code error -errorcode {BHAWS NOISE} $message
}

# ------------------------------------------------------------------------------
# netlist
# ------------------------------------------------------------------------------

# trnoise gave another rms in each of two runs of one deck under
# .option seed; trrandom repeats. The held trrandom samples, averaged over
# one step, make the linearly interpolated waveform of trnoise:
# y(t) = (z(t) - z(t - step)) / step, with z the integral of the samples.
# Names that differ only in case clash, as SPICE ignores case.
proc ::bhaws::noise::source_lines {name kind plus minus step} {
    if {![regexp {^[A-Za-z0-9_]+$} $name]} {
        source_fail "noise source name '$name' is not a word of letters, digits and underscores"
    }
    if {$kind ni {voltage current}} {
        source_fail "noise source $name: kind '$kind' is not voltage or current"
    }
    foreach {side net} [list plus $plus minus $minus] {
        if {![regexp {^[^\s()=,]+$} $net]} {
            source_fail "noise source $name: $side net '$net' is not a net name"
        }
    }
    if {![::bhaws::ngspice::finite $step] || $step <= 0} {
        source_fail "noise source $name: step '$step' is not a positive number of seconds"
    }
    set step [format %.15g $step]

    # The samples are integrated before the delay, not after: the line
    # interpolates its history quadratically, so a delayed step does not
    # cancel its undelayed twin exactly, and an integrator after the line
    # summed those errors into a drift of 0.03 sigma rms over 10000 steps.
    # With the line's default abs, its breakpoints piled up after every
    # sample and a run of 10000 steps had not ended after ten minutes.
    # The copy keeps the line's 50 ohm off the integrating capacitor, and
    # the 1e12 ohm leak gives the integral a DC point. Both resistors are
    # noiseless, so that .noise of a bench sees none of the source.
    # The samples start half a step late: a bench's clock or PWL corner on
    # a sample's breakpoint stopped a run with "timestep too small".
    set delay [format %.15g [expr {$step / 2}]]
    set lines [list \
        "* $name: seeded noise, trrandom of sigma 1 held $step s, averaged over one step" \
        "v${name}_sample   ${name}_sample   0 dc 0 trrandom(2 $step $delay 1 0)" \
        "g${name}_integral 0 ${name}_integral ${name}_sample 0 1" \
        "c${name}_integral ${name}_integral 0 $step" \
        "r${name}_integral ${name}_integral 0 1e12 noisy=0" \
        "e${name}_copy     ${name}_copy     0 ${name}_integral 0 1" \
        "t${name}_delay    ${name}_copy     0 ${name}_delayed 0 z0=50 td=$step abs=1e20" \
        "r${name}_delay    ${name}_delayed  0 50 noisy=0" \
        "e${name}_average  ${name}_average  0 ${name}_integral ${name}_delayed 1"]

    # the current flows from plus through the source to minus, leaving it at minus
    if {$kind eq "voltage"} {
        lappend lines "e${name}_output   $plus $minus ${name}_average 0 1"
    } else {
        lappend lines "g${name}_output   $plus $minus ${name}_average 0 1"
    }
    return $lines
}

# Control line setting the amplitude, a number of volts (amperes for the
# current kind) or a control-language $variable.
proc ::bhaws::noise::amplitude_line {name amplitude step} {
    if {![regexp {^[A-Za-z0-9_]+$} $name]} {
        source_fail "noise source name '$name' is not a word of letters, digits and underscores"
    }
    if {[regexp {^\$[A-Za-z_][A-Za-z0-9_]*$} $amplitude]} {
        set value $amplitude
    } elseif {[::bhaws::ngspice::finite $amplitude] && $amplitude >= 0} {
        set value [format %.15g $amplitude]
    } else {
        source_fail "noise source $name: amplitude '$amplitude' is not a number at least 0 or a \$variable"
    }
    if {![::bhaws::ngspice::finite $step] || $step <= 0} {
        source_fail "noise source $name: step '$step' is not a positive number of seconds"
    }
    return "alter v${name}_sample trrandom = \[ 2 [format %.15g $step] [format %.15g [expr {$step / 2}]] $value 0 \]"
}

# ------------------------------------------------------------------------------
# density
# ------------------------------------------------------------------------------

# amplitude of a one-sided density, per root hertz, at low frequency
proc ::bhaws::noise::amplitude {density step} {
    if {![::bhaws::ngspice::finite $density] || $density < 0} {
        source_fail "noise density '$density' is not a number at least 0"
    }
    if {![::bhaws::ngspice::finite $step] || $step <= 0} {
        source_fail "noise step '$step' is not a positive number of seconds"
    }
    return [expr {$density / sqrt(2.0 * $step)}]
}

# one-sided density of the linearly interpolated samples, squared units per hertz
proc ::bhaws::noise::density {amplitude step frequency} {
    if {![::bhaws::ngspice::finite $amplitude] || $amplitude < 0} {
        source_fail "noise amplitude '$amplitude' is not a number at least 0"
    }
    if {![::bhaws::ngspice::finite $step] || $step <= 0} {
        source_fail "noise step '$step' is not a positive number of seconds"
    }
    if {![::bhaws::ngspice::finite $frequency] || $frequency < 0} {
        source_fail "noise frequency '$frequency' is not a number at least 0"
    }
    set angle [expr {acos(-1) * $frequency * $step}]
    set sinc  [expr {$angle == 0 ? 1.0 : sin($angle) / $angle}]
    return [expr {2.0 * $amplitude ** 2 * $step * $sinc ** 4}]
}
