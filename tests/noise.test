# ==============================================================================
# noise.test    bhaws noise: probit fit, checks and bench logs
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set runs [file join $root runs tests noise]
lappend auto_path [file join $root lib]
package require bhaws
package require math::special
file delete -force $runs
file mkdir $runs
cd $root

# the run folder of signoff comes only from the tests that set it
unset -nocomplain ::env(SIGNOFF_DIR)

# ------------------------------------------------------------------------------
# helpers
# ------------------------------------------------------------------------------

# Phi of the tests, from tcllib's erf: its erfc returns 0 for arguments
# below -7.07, where it is near 2.
proc Phi {z} {
    expr {0.5 * (1.0 + [math::special::erf [expr {$z / sqrt(2.0)}]])}
}

proc ones_of {offsets sigma mean count} {
    lmap offset $offsets {expr {round($count * [Phi [expr {($offset - $mean) / $sigma}]])}}
}

proc steps {first last step} {
    set values {}
    for {set index 0} {$first + $index * $step <= $last + 1e-9} {incr index} {
        lappend values [expr {$first + $index * $step}]
    }
    return $values
}

proc near {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance * abs($expected)} {
        return ok
    }
    return "[format %.10g $value], expected [format %.10g $expected]"
}

proc fit {offsets ones count} {
    ::bhaws::noise::fit_gaussian $offsets $ones $count
}

# the first case: sigma 0.40 mV, mean 0.05 mV, count 1000
set offsets [steps -1.0 1.0 0.25]
set ones    [ones_of $offsets 0.40 0.05 1000]

# A bench log of the first case, ngspice's number format, with lines
# changed, added or left out: {name value} replaces, {name ""} drops.
proc log_lines {args} {
    set lines [dict create noise_count 1000 noise_points [llength $::offsets]]
    set index 0
    foreach offset $::offsets {
        dict set lines noise_offset_[incr index]_mv [format %e $offset]
    }
    set index 0
    foreach value $::ones {
        dict set lines noise_ones_[incr index] [format %e $value]
    }
    dict set lines noise_step_ps 2.000000e+01
    dict set lines preamp_bandwidth_mhz 1.000000e+03
    foreach {name value} $args {
        if {$value eq ""} {
            dict unset lines $name
        } else {
            dict set lines $name $value
        }
    }
    set text {}
    dict for {name value} $lines {
        lappend text "$name = $value"
    }
    return $text
}

proc write_log {name lines} {
    set file [file join $::runs $name]
    file mkdir [file dirname $file]
    set channel [open $file w]
    puts $channel [join $lines \n]
    close $channel
    return $file
}

proc shell {args} {
    set status [catch {exec [file join $::root bin bhaws] {*}$args 2>@1} output]
    return [list $status [regsub {\nchild process exited abnormally$} $output {}]]
}

# ------------------------------------------------------------------------------
# normal distribution
# ------------------------------------------------------------------------------

# Reference values of 0.5 erfc(z/sqrt(2)) from Python's math.erfc.
test normal-1.1 {the upper tail matches reference values from the centre to z = 37} -body {
    set results {}
    foreach {z expected} {
        -8    0.9999999999999993
        -3    0.9986501019683699
        -1    0.8413447460685429
         0    0.5
         1    0.15865525393145707
         2.5  0.006209665325776139
         3    0.0013498980316300957
         5    2.866515718791946e-07
         8    6.220960574271819e-16
        20    2.7536241186063314e-89
        37    5.725571222525139e-300
    } {
        lappend results [near [expr {exp([lindex [::bhaws::noise::tail $z] 0])}] $expected 1e-12]
    }
    return $results
} -result {ok ok ok ok ok ok ok ok ok ok ok}

test normal-1.2 {the tail is continuous where the series meets the continued fraction} -body {
    list [near [::bhaws::noise::cumulative -2.999999999] [::bhaws::noise::cumulative -3.000000001] 1e-8] \
        [near [lindex [::bhaws::noise::tail 2.999999999] 1] [lindex [::bhaws::noise::tail 3.000000001] 1] 1e-8]
} -result {ok ok}

test normal-1.3 {the probit undoes Phi in both tails} -body {
    set results {}
    foreach {counted count} {1 1000000 500 1000 999 1000 999999 1000000} {
        set z [::bhaws::noise::probit $counted $count]
        lappend results [near [::bhaws::noise::cumulative $z] [expr {($counted + 0.5) / ($count + 1.0)}] 1e-12]
    }
    return $results
} -result {ok ok ok ok}

# ------------------------------------------------------------------------------
# fitting
# ------------------------------------------------------------------------------

test fit-1.1 {sigma 0.40 mV and mean 0.05 mV at count 1000 are recovered} -body {
    set result [fit $offsets $ones 1000]
    list [near [dict get $result sigma] 0.40 0.05] [near [dict get $result mean] 0.05 0.05]
} -result {ok ok}

test fit-1.2 {sigma 1.3 mV and mean -0.2 mV at count 200 are recovered} -body {
    set wide [steps -3.0 3.0 0.5]
    set result [fit $wide [ones_of $wide 1.3 -0.2 200] 200]
    list [near [dict get $result sigma] 1.3 0.05] [near [dict get $result mean] -0.2 0.05]
} -result {ok ok}

test fit-1.3 {offsets in reverse give the same sigma and mean} -body {
    set forward [fit $offsets $ones 1000]
    set reverse [fit [lreverse $offsets] [lreverse $ones] 1000]
    list [near [dict get $reverse sigma] [dict get $forward sigma] 1e-9] \
        [near [dict get $reverse mean] [dict get $forward mean] 1e-9]
} -result {ok ok}

test fit-1.4 {offsets in a shuffled order give the same sigma and mean} -body {
    set forward [fit $offsets $ones 1000]
    set order {4 0 8 2 6 1 7 3 5}
    set shuffled [fit [lmap index $order {lindex $offsets $index}] [lmap index $order {lindex $ones $index}] 1000]
    list [near [dict get $shuffled sigma] [dict get $forward sigma] 1e-9] \
        [near [dict get $shuffled mean] [dict get $forward mean] 1e-9]
} -result {ok ok}

# The outer offsets lie 7.7 sigma out and add next to nothing, so sigma is
# 0.5 mV over the 90% point of Phi, 1.2815515655446008 (Python's
# statistics.NormalDist).
test fit-1.5 {two offsets with both ones and zeros are enough} -body {
    set result [fit {-3.0 -0.5 0.5 3.0} {0 100 900 1000} 1000]
    near [dict get $result sigma] [expr {0.5 / 1.2815515655446008}] 1e-6
} -result ok

test fit-1.6 {one offset with both ones and zeros fails} -body {
    fit {-1.0 -0.5 0.5 1.0} {0 0 900 1000} 1000
} -returnCodes error -errorCode {BHAWS NOISE} -result {1 offset of 4 has both ones and zeros; two are needed for a fit}

test fit-1.7 {all ones at every offset fails} -body {
    fit $offsets [lrepeat 9 1000] 1000
} -returnCodes error -errorCode {BHAWS NOISE} -result {0 offsets of 9 have both ones and zeros; two are needed for a fit}

test fit-1.8 {all zeros at every offset fails} -body {
    fit $offsets [lrepeat 9 0] 1000
} -returnCodes error -errorCode {BHAWS NOISE} -result {0 offsets of 9 have both ones and zeros; two are needed for a fit}

test fit-1.9 {a fraction of ones that falls with the offset fails} -body {
    fit $offsets [lreverse $ones] 1000
} -returnCodes error -errorCode {BHAWS NOISE} -match glob -result {the fraction of ones does not rise with the offset: the fit's slope is -* per mV}

test fit-1.10 {the same fraction at every offset fails} -body {
    fit {-1.0 0.0 1.0} {500 500 500} 1000
} -returnCodes error -errorCode {BHAWS NOISE} -result {the fraction of ones does not rise with the offset: the fit's slope is 0 per mV}

test fit-1.11 {an offset that is a word fails} -body {
    fit {-1.0 zero 1.0} {100 500 900} 1000
} -returnCodes error -errorCode {BHAWS NOISE} -result {offset 'zero' is not a number}

test fit-1.12 {ones that are a word fail} -body {
    fit {-1.0 0.0 1.0} {100 half 900} 1000
} -returnCodes error -errorCode {BHAWS NOISE} -result {ones 'half' at offset 0.0 mV is not a whole number from 0 to the count 1000}

test fit-1.13 {a negative count fails} -body {
    fit {-1.0 0.0 1.0} {100 500 900} -1000
} -returnCodes error -errorCode {BHAWS NOISE} -result {count '-1000' is not a positive whole number}

test fit-1.14 {a count of zero fails} -body {
    fit {-1.0 0.0 1.0} {0 0 0} 0
} -returnCodes error -errorCode {BHAWS NOISE} -result {count '0' is not a positive whole number}

test fit-1.15 {ones one above the count fail} -body {
    fit {-1.0 0.0 1.0} {100 500 1001} 1000
} -returnCodes error -errorCode {BHAWS NOISE} -result {ones '1001' at offset 1.0 mV is not a whole number from 0 to the count 1000}

test fit-1.16 {negative ones fail} -body {
    fit {-1.0 0.0 1.0} {-1 500 900} 1000
} -returnCodes error -errorCode {BHAWS NOISE} -result {ones '-1' at offset -1.0 mV is not a whole number from 0 to the count 1000}

test fit-1.17 {offsets and ones of unequal length fail} -body {
    fit {-1.0 0.0 1.0} {100 500} 1000
} -returnCodes error -errorCode {BHAWS NOISE} -result {offsets and ones differ in length: 3 offsets, 2 ones}

test fit-1.18 {an offset given twice, in another spelling, fails} -body {
    fit {-1.0 0.25 2.5e-1 1.0} {100 400 500 900} 1000
} -returnCodes error -errorCode {BHAWS NOISE} -result {offset 0.25 mV is given twice}

test fit-1.19 {a fit that does not converge in its count of iterations fails} -setup {
    set ::bhaws::noise::iterations 2
} -body {
    fit $offsets $ones 1000
} -cleanup {
    set ::bhaws::noise::iterations 100
} -returnCodes error -errorCode {BHAWS NOISE} -result {the probit fit did not converge in 2 iterations}

test fit-1.20 {a probit that does not settle in its count of steps fails} -setup {
    set ::bhaws::noise::quantile_steps 2
} -body {
    ::bhaws::noise::probit 0 1000
} -cleanup {
    set ::bhaws::noise::quantile_steps 100
} -returnCodes error -errorCode {BHAWS NOISE} -result {the normal quantile of 0.0004995004995004995 did not settle in 2 steps}

test fit-1.21 {offsets that are not a list fail} -body {
    fit "\{-1.0 0.0" {100 500} 1000
} -returnCodes error -errorCode {BHAWS NOISE} -result "offsets '\{-1.0 0.0' and ones '100 500' are not both lists"

# ------------------------------------------------------------------------------
# static check
# ------------------------------------------------------------------------------

proc static {tran noise tolerance} {
    set result [::bhaws::noise::static_check $tran $noise $tolerance]
    list [format %.4f [dict get $result ratio]] [dict get $result pass]
}

test static-1.1 {tran rms 9.9% above the noise rms passes} -body {
    static 1.099e-3 1.0e-3 0.1
} -result {1.0990 1}

test static-1.2 {tran rms 9.9% below the noise rms passes} -body {
    static 0.901e-3 1.0e-3 0.1
} -result {0.9010 1}

test static-1.3 {tran rms 10.1% above the noise rms fails} -body {
    static 1.101e-3 1.0e-3 0.1
} -result {1.1010 0}

test static-1.4 {tran rms 10.1% below the noise rms fails} -body {
    static 0.899e-3 1.0e-3 0.1
} -result {0.8990 0}

test static-1.5 {the ratio is tran over noise, in both orders} -body {
    list [static 2.0e-3 1.0e-3 0.6] [static 1.0e-3 2.0e-3 0.6]
} -result {{2.0000 0} {0.5000 1}}

test static-1.6 {a source off by sqrt(2) in amplitude fails} -body {
    static [expr {sqrt(2) * 1.0e-3}] 1.0e-3 0.1
} -result {1.4142 0}

test static-1.7 {a zero tran rms is an error} -body {
    ::bhaws::noise::static_check 0 1.0e-3 0.1
} -returnCodes error -errorCode {BHAWS NOISE} -result {tran rms '0' is not a positive number}

test static-1.8 {a negative noise rms is an error} -body {
    ::bhaws::noise::static_check 1.0e-3 -1.0e-3 0.1
} -returnCodes error -errorCode {BHAWS NOISE} -result {noise rms '-1.0e-3' is not a positive number}

test static-1.9 {a noise rms that is not a number is an error} -body {
    ::bhaws::noise::static_check 1.0e-3 nan 0.1
} -returnCodes error -errorCode {BHAWS NOISE} -result {noise rms 'nan' is not a positive number}

test static-1.10 {a tolerance of 0, of 1 or of a word is an error} -body {
    lmap tolerance {0 1 ten} {
        catch {::bhaws::noise::static_check 1.0e-3 1.0e-3 $tolerance} message
        set message
    }
} -result {{tolerance '0' is not a number between 0 and 1} {tolerance '1' is not a number between 0 and 1} {tolerance 'ten' is not a number between 0 and 1}}

# ------------------------------------------------------------------------------
# step check
# ------------------------------------------------------------------------------

test step-1.1 {a step just inside 1/(20 fp) passes and gives the limit} -body {
    near [::bhaws::noise::step_check 49.9e-12 1e9] 50e-12 1e-12
} -result ok

test step-1.2 {a step just outside 1/(20 fp) fails} -body {
    ::bhaws::noise::step_check 50.1e-12 1e9
} -returnCodes error -errorCode {BHAWS NOISE} -result {noise step 50.1 ps is above 1/(20 fp) = 50 ps at fp 1000 MHz}

test step-1.3 {a step that is not a number is an error} -body {
    ::bhaws::noise::step_check 50ps 1e9
} -returnCodes error -errorCode {BHAWS NOISE} -result {noise step '50ps' is not a positive number}

test step-1.4 {a zero bandwidth is an error} -body {
    ::bhaws::noise::step_check 50e-12 0
} -returnCodes error -errorCode {BHAWS NOISE} -result {bandwidth '0' is not a positive number}

test step-1.5 {a negative step is an error} -body {
    ::bhaws::noise::step_check -50e-12 1e9
} -returnCodes error -errorCode {BHAWS NOISE} -result {noise step '-50e-12' is not a positive number}

# ------------------------------------------------------------------------------
# bench logs
# ------------------------------------------------------------------------------

test log-1.1 {a good log gives sigma, mean, count and points} -body {
    set result [::bhaws::noise::fit_log [write_log good.log [log_lines]]]
    list [near [dict get $result vn_in_mv] 0.40 0.05] [near [dict get $result mean_mv] 0.05 0.05] \
        [dict get $result count] [dict get $result points]
} -result {ok ok 1000 9}

test log-1.2 {other ngspice lines are passed over} -body {
    set lines [list "Circuit: * comparator noise bench" \
        "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000" "" \
        "No. of Data Rows : 1309" {*}[log_lines] "Total analysis time (seconds) = 0.5" \
        "binary raw file \"noise.raw\""]
    set chatty [::bhaws::noise::fit_log [write_log chatty.log $lines]]
    set good [::bhaws::noise::fit_log [write_log good.log [log_lines]]]
    expr {$chatty eq $good}
} -result 1

test log-1.3 {a missing file is an error} -body {
    ::bhaws::noise::fit_log [file join $runs missing.log]
} -returnCodes error -errorCode {BHAWS NOISE} -match glob -result {cannot read the bench log */runs/tests/noise/missing.log}

test log-1.4 {a missing noise_ones_3 is an error} -body {
    ::bhaws::noise::fit_log [write_log no_ones.log [log_lines noise_ones_3 ""]]
} -returnCodes error -errorCode {BHAWS NOISE} -match glob -result {bench log */no_ones.log printed no noise_ones_3}

test log-1.5 {a garbled value is an error} -body {
    ::bhaws::noise::fit_log [write_log garbled.log [log_lines noise_offset_2_mv -7.5e-01x]]
} -returnCodes error -errorCode {BHAWS NOISE} -match glob -result {bench log */garbled.log printed 'noise_offset_2_mv = -7.5e-01x', which is not a finite number}

test log-1.6 {ones with a fraction are an error} -body {
    ::bhaws::noise::fit_log [write_log fraction.log [log_lines noise_ones_2 2.25e+01]]
} -returnCodes error -errorCode {BHAWS NOISE} -match glob -result {bench log */fraction.log printed 'noise_ones_2 = 2.25e+01', which is not a whole number}

test log-1.7 {a step above 1/(20 fp) is an error} -body {
    ::bhaws::noise::fit_log [write_log step.log [log_lines noise_step_ps 5.01e+01]]
} -returnCodes error -errorCode {BHAWS NOISE} -match glob -result {bench log */step.log: noise step 50.1 ps is above 1/(20 fp) = 50 ps at fp 1000 MHz}

test log-1.8 {noise_points below the printed offsets is an error} -body {
    ::bhaws::noise::fit_log [write_log short.log [log_lines noise_points 8]]
} -returnCodes error -errorCode {BHAWS NOISE} -match glob -result {bench log */short.log printed noise_offset_9_mv, which is not among its noise_points = 8 offsets}

test log-1.9 {noise_points above the printed offsets is an error} -body {
    ::bhaws::noise::fit_log [write_log long.log [log_lines noise_points 1.000000e+01]]
} -returnCodes error -errorCode {BHAWS NOISE} -match glob -result {bench log */long.log printed no noise_offset_10_mv}

test log-1.10 {a missing bandwidth is an error} -body {
    ::bhaws::noise::fit_log [write_log no_bandwidth.log [log_lines preamp_bandwidth_mhz ""]]
} -returnCodes error -errorCode {BHAWS NOISE} -match glob -result {bench log */no_bandwidth.log printed no preamp_bandwidth_mhz}

test log-1.11 {a log whose fit cannot be made is an error} -body {
    set lines [log_lines {*}[concat {*}[lmap index {1 2 3 4 5 6 7 8 9} {list noise_ones_$index 1000}]]]
    ::bhaws::noise::fit_log [write_log all_ones.log $lines]
} -returnCodes error -errorCode {BHAWS NOISE} -match glob -result {bench log */all_ones.log: 0 offsets of 9 have both ones and zeros; two are needed for a fit}

test log-1.12 {a count of zero is an error} -body {
    ::bhaws::noise::fit_log [write_log no_count.log [log_lines noise_count 0]]
} -returnCodes error -errorCode {BHAWS NOISE} -match glob -result {bench log */no_count.log printed noise_count = 0 and noise_points = 9; both must be 1 or more}

# ------------------------------------------------------------------------------
# command
# ------------------------------------------------------------------------------

set good_log [write_log good.log [log_lines]]
set good_fit [::bhaws::noise::fit_log $good_log]
set printed  "vn_in_mv = [format %.6g [dict get $good_fit vn_in_mv]]\nnoise_mean_mv = [format %.6g [dict get $good_fit mean_mv]]"

test command-1.1 {bin/bhaws noise fit -log prints sigma and mean} -body {
    lassign [shell noise fit -log $good_log] status output
    list $status [expr {$output eq $printed}] [near [lindex [split $output] 2] 0.40 0.05]
} -result {0 1 ok}

test command-1.2 {bin/bhaws noise fit reads run.log in SIGNOFF_DIR} -setup {
    write_log [file join signoff run.log] [log_lines]
    set ::env(SIGNOFF_DIR) [file join $runs signoff]
} -body {
    lassign [shell noise fit] status output
    list $status [expr {$output eq $printed}]
} -cleanup {
    unset -nocomplain ::env(SIGNOFF_DIR)
} -result {0 1}

test command-1.3 {bin/bhaws noise fit without SIGNOFF_DIR and -log fails} -body {
    shell noise fit
} -result {1 {bhaws: no -log FILE and no SIGNOFF_DIR to find run.log in; usage: bhaws noise fit ?-log FILE?}}

test command-1.4 {bin/bhaws noise fit on a missing file fails} -body {
    shell noise fit -log [file join $runs missing.log]
} -match glob -result {1 {bhaws: cannot read the bench log */runs/tests/noise/missing.log}}

test command-1.5 {bin/bhaws noise fit on a step above 1/(20 fp) fails} -body {
    shell noise fit -log [write_log step.log [log_lines noise_step_ps 5.01e+01]]
} -match glob -result {1 {bhaws: bench log */step.log: noise step 50.1 ps is above 1/(20 fp) = 50 ps at fp 1000 MHz}}

test command-1.6 {bin/bhaws noise fit on a log without noise_ones_3 fails} -body {
    shell noise fit -log [write_log no_ones.log [log_lines noise_ones_3 ""]]
} -match glob -result {1 {bhaws: bench log */no_ones.log printed no noise_ones_3}}

test command-1.7 {an unknown verb is a usage error} -body {
    ::bhaws::noise::command fits -log $good_log
} -returnCodes error -errorCode {BHAWS NOISE} -result {unknown noise command 'fits'; usage: bhaws noise fit ?-log FILE?}

test command-1.8 {no verb is a usage error} -body {
    shell noise
} -result {1 {bhaws: usage: bhaws noise fit ?-log FILE?}}

test command-1.9 {an unknown option is a usage error} -body {
    ::bhaws::noise::command fit -file $good_log
} -returnCodes error -errorCode {BHAWS NOISE} -result {unknown option '-file'; known: -log; usage: bhaws noise fit ?-log FILE?}

test command-1.10 {-log without a file is a usage error} -body {
    ::bhaws::noise::command fit -log
} -returnCodes error -errorCode {BHAWS NOISE} -result {option -log has no value; usage: bhaws noise fit ?-log FILE?}

cleanupTests
