# ==============================================================================
# noise.tcl    comparator noise from counted decisions
# ==============================================================================

namespace eval ::bhaws::noise {

    # probit fit
    variable iterations   100
    variable halvings     60
    variable decrement    1e-20

    # normal distribution
    variable log_root_two_pi  0.91893853320467274178
    variable fraction_depth   80
    variable series_terms     100
    variable quantile_steps   100

    # figures of a bench log
    variable usage "usage: bhaws noise fit ?-log FILE?"
}

# ------------------------------------------------------------------------------
# errors
# ------------------------------------------------------------------------------

proc ::bhaws::noise::fail {message} {
    return -code error -errorcode {BHAWS NOISE} $message
}

# ------------------------------------------------------------------------------
# values
# ------------------------------------------------------------------------------

# The value as a decimal number, or "" when it is not a finite number;
# Tcl's expr reads "010" as octal, so the value is read back with scan.
proc ::bhaws::noise::decimal {value} {
    if {![::bhaws::ngspice::finite $value]} {
        return ""
    }
    scan $value %g number
    return $number
}

proc ::bhaws::noise::positive {value what} {
    set number [decimal $value]
    if {$number eq "" || $number <= 0} {
        fail "$what '$value' is not a positive number"
    }
    return $number
}

proc ::bhaws::noise::whole {value} {
    return [regexp {^(0|[1-9][0-9]*)$} $value]
}

# ------------------------------------------------------------------------------
# normal distribution
# ------------------------------------------------------------------------------

# {log Q(z), phi(z)/Q(z), phi(z)/Q(z) - z} with Q the upper tail of the
# standard normal. The logarithm and the ratios come from the Mills ratio
# in the tails, so that they neither underflow nor cancel at large |z|;
# math::special::erfc loses 28% of Q at z = 8 and returns 0 in place of 2
# for arguments below -7.07.
proc ::bhaws::noise::tail {z} {
    variable log_root_two_pi
    variable fraction_depth
    variable series_terms
    set z [expr {double($z)}]

    # upper tail: continued fraction of the Mills ratio, from its last term
    if {$z >= 3.0} {
        set inner $z
        for {set term $fraction_depth} {$term >= 2} {incr term -1} {
            set inner [expr {$z + $term / $inner}]
        }
        set excess [expr {1.0 / $inner}]
        set hazard [expr {$z + $excess}]
        return [list [expr {-log($hazard) - $z * $z / 2 - $log_root_two_pi}] $hazard $excess]
    }

    # lower tail: Q near one
    set density [expr {exp(-$z * $z / 2 - $log_root_two_pi)}]
    if {$z <= -3.0} {
        set upper [expr {exp([lindex [tail [expr {-$z}]] 0])}]
        set q [expr {1.0 - $upper}]
        set hazard [expr {$density / $q}]
        return [list [expr {log($q)}] $hazard [expr {$hazard - $z}]]
    }

    # centre: series of Phi(z) - 1/2, about 33 terms at |z| = 3
    set sum  0.0
    set term $z
    for {set index 1} {$index <= $series_terms} {incr index} {
        set next [expr {$sum + $term}]
        if {$next == $sum} {
            break
        }
        set sum  $next
        set term [expr {$term * $z * $z / (2 * $index + 1)}]
    }
    set q [expr {0.5 - $density * $sum}]
    set hazard [expr {$density / $q}]
    return [list [expr {log($q)}] $hazard [expr {$hazard - $z}]]
}

# Phi(z), the lower tail.
proc ::bhaws::noise::cumulative {z} {
    return [expr {exp([lindex [tail [expr {-$z}]] 0])}]
}

# z >= 0 with Q(z) = q, for q in (0, 0.5]. Newton on log Q, which is
# concave, comes to the root from above after its first step.
proc ::bhaws::noise::upper_quantile {q} {
    variable quantile_steps
    set target [expr {log($q)}]
    set z 0.0
    for {set step 1} {$step <= $quantile_steps} {incr step} {
        lassign [tail $z] log_q hazard
        set next [expr {$z + ($log_q - $target) / $hazard}]
        if {abs($next - $z) <= 1e-14 * (1.0 + $z)} {
            return $next
        }
        set z $next
    }
    fail "the normal quantile of $q did not settle in $quantile_steps steps"
}

# Probit of the fraction of ones, with half a count added to each side.
proc ::bhaws::noise::probit {ones count} {
    set lower [expr {($ones + 0.5) / ($count + 1.0)}]
    set upper [expr {($count - $ones + 0.5) / ($count + 1.0)}]
    if {$upper <= 0.5} {
        return [upper_quantile $upper]
    }
    return [expr {-[upper_quantile $lower]}]
}

# ------------------------------------------------------------------------------
# fitting
# ------------------------------------------------------------------------------

# Log-likelihood of p = Phi(a + b u) with its gradient and Hessian:
# {l da db daa dab dbb}.
proc ::bhaws::noise::likelihood {points count a b} {
    set l   0.0
    set da  0.0
    set db  0.0
    set daa 0.0
    set dab 0.0
    set dbb 0.0
    foreach {u ones} $points {
        set zeros [expr {$count - $ones}]
        set z     [expr {$a + $b * $u}]
        lassign [tail $z] log_q hazard_q excess_q
        lassign [tail [expr {-$z}]] log_p hazard_p excess_p

        set l     [expr {$l + $ones * $log_p + $zeros * $log_q}]
        set slope [expr {$ones * $hazard_p - $zeros * $hazard_q}]
        set curve [expr {-($ones * $hazard_p * $excess_p + $zeros * $hazard_q * $excess_q)}]

        set da  [expr {$da + $slope}]
        set db  [expr {$db + $slope * $u}]
        set daa [expr {$daa + $curve}]
        set dab [expr {$dab + $curve * $u}]
        set dbb [expr {$dbb + $curve * $u * $u}]
    }
    return [list $l $da $db $daa $dab $dbb]
}

# Maximum-likelihood probit fit of the counted ones; dict mean sigma in
# the offsets' unit. The points are sorted by offset first, so that any
# order of the same points gives the same sums and the same figures.
proc ::bhaws::noise::fit_gaussian {offsets ones count} {
    variable iterations
    variable halvings
    variable decrement

    # inputs
    if {[catch {llength $offsets}] || [catch {llength $ones}]} {
        fail "offsets '$offsets' and ones '$ones' are not both lists"
    }
    if {[llength $offsets] != [llength $ones]} {
        fail "offsets and ones differ in length: [llength $offsets] offsets, [llength $ones] ones"
    }
    if {![whole $count] || $count < 1} {
        fail "count '$count' is not a positive whole number"
    }
    set values {}
    foreach offset $offsets {
        set value [decimal $offset]
        if {$value eq ""} {
            fail "offset '$offset' is not a number"
        }
        lappend values $value
    }
    foreach value $ones offset $values {
        if {![whole $value] || $value > $count} {
            fail "ones '$value' at offset $offset mV is not a whole number from 0 to the count $count"
        }
    }

    # points in offset order
    set order  [lsort -real -indices $values]
    set sorted {}
    set counts {}
    foreach index $order {
        lappend sorted [lindex $values $index]
        lappend counts [lindex $ones $index]
    }
    foreach left [lrange $sorted 0 end-1] right [lrange $sorted 1 end] {
        if {$left == $right} {
            fail "offset $left mV is given twice"
        }
    }
    set mixed 0
    foreach value $counts {
        if {$value > 0 && $value < $count} {
            incr mixed
        }
    }
    if {$mixed < 2} {
        set noun [expr {$mixed == 1 ? "offset of [llength $counts] has" : "offsets of [llength $counts] have"}]
        fail "$mixed $noun both ones and zeros; two are needed for a fit"
    }

    # start: least squares of the probits about the middle offset
    set centre [expr {([lindex $sorted 0] + [lindex $sorted end]) / 2.0}]
    set points  {}
    set probits {}
    foreach value $sorted n $counts {
        lappend points [expr {$value - $centre}] $n
        lappend probits [probit $n $count]
    }
    set size [llength $probits]
    set mean_u 0.0
    set mean_y 0.0
    foreach {u -} $points y $probits {
        set mean_u [expr {$mean_u + $u / $size}]
        set mean_y [expr {$mean_y + $y / $size}]
    }
    set cross  0.0
    set spread 0.0
    foreach {u -} $points y $probits {
        set cross  [expr {$cross + ($u - $mean_u) * ($y - $mean_y)}]
        set spread [expr {$spread + ($u - $mean_u) * ($u - $mean_u)}]
    }
    set b [expr {$cross / $spread}]
    set a [expr {$mean_y - $b * $mean_u}]

    # Newton-Raphson with step halving
    set state [likelihood $points $count $a $b]
    set converged 0
    for {set iteration 1} {$iteration <= $iterations} {incr iteration} {
        lassign $state l da db daa dab dbb
        set determinant [expr {$daa * $dbb - $dab * $dab}]
        if {!($daa < 0 && $determinant > 0)} {
            fail "the probit fit met a likelihood that is not concave at iteration $iteration"
        }
        set step_a [expr {-($dbb * $da - $dab * $db) / $determinant}]
        set step_b [expr {-($daa * $db - $dab * $da) / $determinant}]
        if {$da * $step_a + $db * $step_b <= $decrement} {
            set a [expr {$a + $step_a}]
            set b [expr {$b + $step_b}]
            set converged 1
            break
        }

        # Near the top a full step raises l by less than its rounding, so
        # a fall within that rounding is taken as no fall.
        set slack    [expr {1e-12 * (1.0 + abs($l))}]
        set length   1.0
        set accepted 0
        for {set halving 0} {$halving <= $halvings} {incr halving} {
            set trial [likelihood $points $count [expr {$a + $length * $step_a}] [expr {$b + $length * $step_b}]]
            if {[lindex $trial 0] >= $l - $slack} {
                set accepted 1
                break
            }
            set length [expr {$length / 2}]
        }
        if {!$accepted} {
            fail "the probit fit found no step that raises the likelihood at iteration $iteration"
        }
        set a [expr {$a + $length * $step_a}]
        set b [expr {$b + $length * $step_b}]
        set state $trial
    }
    if {!$converged} {
        fail "the probit fit did not converge in $iterations iterations"
    }

    # the fraction of ones must rise with the offset
    if {$b <= 0} {
        fail "the fraction of ones does not rise with the offset: the fit's slope is [format %.6g $b] per mV"
    }
    return [dict create mean [expr {$centre - $a / $b}] sigma [expr {1.0 / $b}]]
}

# ------------------------------------------------------------------------------
# checks
# ------------------------------------------------------------------------------

# Output rms of the .tran with the noise source on against the output
# noise that .noise integrates over the same band.
proc ::bhaws::noise::static_check {tran_rms noise_rms tolerance} {
    set tran  [positive $tran_rms "tran rms"]
    set noise [positive $noise_rms "noise rms"]
    set limit [decimal $tolerance]
    if {$limit eq "" || $limit <= 0 || $limit >= 1} {
        fail "tolerance '$tolerance' is not a number between 0 and 1"
    }
    set ratio [expr {$tran / $noise}]
    return [dict create ratio $ratio pass [expr {abs($ratio - 1) <= $limit}]]
}

# Largest step of the noise source, 1/(20 fp) in seconds, from the step
# in s and the preamplifier's bandwidth in Hz.
proc ::bhaws::noise::step_check {step bandwidth} {
    set step      [positive $step "noise step"]
    set bandwidth [positive $bandwidth bandwidth]
    set limit [expr {1.0 / (20 * $bandwidth)}]
    if {$step > $limit} {
        fail [format "noise step %.6g ps is above 1/(20 fp) = %.6g ps at fp %.6g MHz" \
            [expr {$step * 1e12}] [expr {$limit * 1e12}] [expr {$bandwidth / 1e6}]]
    }
    return $limit
}

# ------------------------------------------------------------------------------
# bench log
# ------------------------------------------------------------------------------

# ngspice prints whole numbers as 1.000000e+03 and the like, so a count
# is any printed number without a fraction.
proc ::bhaws::noise::printed_count {file figures name} {
    if {![dict exists $figures $name]} {
        fail "bench log $file printed no $name"
    }
    set value [dict get $figures $name]
    scan $value %g number
    if {$number != floor($number) || $number < 0} {
        fail "bench log $file printed '$name = $value', which is not a whole number"
    }
    return [expr {entier($number)}]
}

proc ::bhaws::noise::printed_value {file figures name} {
    if {![dict exists $figures $name]} {
        fail "bench log $file printed no $name"
    }
    scan [dict get $figures $name] %g number
    return $number
}

proc ::bhaws::noise::fit_log {file} {
    if {![file isfile $file] || ![file readable $file]} {
        fail "cannot read the bench log $file"
    }
    try {
        set figures [::bhaws::ngspice::figures [::bhaws::ngspice::read_file $file]]
    } trap {BHAWS NGSPICE VALUE} message {
        fail "bench log $file $message"
    }

    # counts
    set count  [printed_count $file $figures noise_count]
    set points [printed_count $file $figures noise_points]
    if {$count < 1 || $points < 1} {
        fail "bench log $file printed noise_count = $count and noise_points = $points; both must be 1 or more"
    }

    # offsets and ones: 1 to noise_points, and no other
    set offsets {}
    set ones {}
    for {set index 1} {$index <= $points} {incr index} {
        lappend offsets [printed_value $file $figures noise_offset_${index}_mv]
        lappend ones    [printed_count $file $figures noise_ones_$index]
    }
    foreach name [dict keys $figures] {
        if {[regexp {^noise_(?:offset_([^_]+)_mv|ones_(.+))$} $name -> first second]} {
            set index $first$second
            if {![whole $index] || $index < 1 || $index > $points} {
                fail "bench log $file printed $name, which is not among its noise_points = $points offsets"
            }
        }
    }

    # step, then the fit
    set step      [expr {[printed_value $file $figures noise_step_ps] * 1e-12}]
    set bandwidth [expr {[printed_value $file $figures preamp_bandwidth_mhz] * 1e6}]
    try {
        step_check $step $bandwidth
        set fit [fit_gaussian $offsets $ones $count]
    } trap {BHAWS NOISE} message {
        fail "bench log $file: $message"
    }
    return [dict create vn_in_mv [dict get $fit sigma] mean_mv [dict get $fit mean] count $count points $points]
}

# ------------------------------------------------------------------------------
# command
# ------------------------------------------------------------------------------

# bhaws noise fit ?-log FILE?
# Signoff runs it as the bench's post script, with SIGNOFF_DIR the run
# folder that holds run.log.
proc ::bhaws::noise::command {args} {
    variable usage
    if {[llength $args] == 0} {
        fail $usage
    }
    if {[lindex $args 0] ne "fit"} {
        fail "unknown noise command '[lindex $args 0]'; $usage"
    }
    try {
        set options [::bhaws::lut::flag_option_values {-log value} [lrange $args 1 end] ::bhaws::noise::fail]
    } trap {BHAWS NOISE} message {
        fail "$message; $usage"
    }

    # log
    if {[dict exists $options -log]} {
        set file [dict get $options -log]
    } elseif {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set file [file join $::env(SIGNOFF_DIR) run.log]
    } else {
        fail "no -log FILE and no SIGNOFF_DIR to find run.log in; $usage"
    }

    set fit [fit_log $file]
    return [list [format "vn_in_mv = %.6g" [dict get $fit vn_in_mv]] \
        [format "noise_mean_mv = %.6g" [dict get $fit mean_mv]]]
}
