# ==============================================================================
# measure.test    measurement fragments against closed-form networks
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set runs  [file join $root runs tests measure]
lappend auto_path [file join $root lib]
package require bhaws

# made before the first test, which is when tcltest lists the files present
file mkdir $runs

set pi          [expr {acos(-1)}]
set source_ohm  50.0
set done_runs   [dict create]
set rows        {}

# figures each fragment prints; a reference run must print them all
set fragment_figures {
    quiescent {}
    ac        {gain_db f3db_mhz peaking_db s11_db}
    noise     {nf_db}
    op        {idd_ma in_v out_v}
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

# The decks include the fragments relative to tests/cases, as the benches do
# from design/ifamp; the copy in the run folder gets absolute paths.
proc deck_text {name} {
    set lines {}
    foreach line [split [read_text [file join $::cases $name.sp]] \n] {
        if {[regexp {^(\.include\s+)(\S+)\s*$} $line -> keyword path]} {
            set line $keyword[file normalize [file join $::cases $path]]
        }
        lappend lines $line
    }
    return [join $lines \n]
}

proc deck_figures {name} {
    set figures {}
    foreach {- fragment} [regexp -all -inline {measure/(\w+)\.sp} [read_text [file join $::cases $name.sp]]] {
        lappend figures {*}[dict get $::fragment_figures $fragment]
    }
    return $figures
}

# .param values and .temp of a deck; plain numbers only.
proc deck_values {name} {
    set values [dict create temp 27.0]
    foreach line [split [read_text [file join $::cases $name.sp]] \n] {
        if {[regexp {^\.param\s+(.*)$} $line -> pairs]} {
            foreach pair $pairs {
                lassign [split $pair =] key value
                dict set values $key $value
            }
        } elseif {[regexp {^\.temp\s+(\S+)} $line -> temp]} {
            dict set values temp $temp
        }
    }
    dict for {key value} $values {
        if {![string is double -strict $value]} {
            error "$name.sp: $key=$value is not a plain number"
        }
    }
    return $values
}

# One run per deck; later tests of the deck reuse its figures or its error.
proc measured {name figure} {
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
    return [dict get $result $figure]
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
# complex arithmetic
# ------------------------------------------------------------------------------

# A complex number is a list {real imaginary}.
proc complex_sum {args} {
    set real 0.0
    set imaginary 0.0
    foreach term $args {
        set real      [expr {$real + [lindex $term 0]}]
        set imaginary [expr {$imaginary + [lindex $term 1]}]
    }
    return [list $real $imaginary]
}

proc complex_difference {a b} {
    lassign $a a_real a_imaginary
    lassign $b b_real b_imaginary
    return [list [expr {$a_real - $b_real}] [expr {$a_imaginary - $b_imaginary}]]
}

proc complex_product {args} {
    set result {1.0 0.0}
    foreach factor $args {
        lassign $result a_real a_imaginary
        lassign $factor b_real b_imaginary
        set result [list [expr {$a_real * $b_real - $a_imaginary * $b_imaginary}] \
                         [expr {$a_real * $b_imaginary + $a_imaginary * $b_real}]]
    }
    return $result
}

proc complex_quotient {a b} {
    lassign $a a_real a_imaginary
    lassign $b b_real b_imaginary
    set square [expr {$b_real * $b_real + $b_imaginary * $b_imaginary}]
    return [list [expr {($a_real * $b_real + $a_imaginary * $b_imaginary) / $square}] \
                 [expr {($a_imaginary * $b_real - $a_real * $b_imaginary) / $square}]]
}

proc magnitude {a} {
    return [expr {hypot([lindex $a 0], [lindex $a 1])}]
}

proc decibels {a} {
    return [expr {20 * log10([magnitude $a])}]
}

# ------------------------------------------------------------------------------
# impedances and sections
# ------------------------------------------------------------------------------

proc resistor {ohm} {
    return [list [expr {double($ohm)}] 0.0]
}

proc inductor {henry hertz} {
    return [list 0.0 [expr {2 * $::pi * $hertz * $henry}]]
}

proc capacitor {farad hertz} {
    return [list 0.0 [expr {-1.0 / (2 * $::pi * $hertz * $farad)}]]
}

proc parallel {a b} {
    return [complex_quotient [complex_product $a $b] [complex_sum $a $b]]
}

# input voltage per volt of the 50 ohm source
proc source_division {input} {
    return [complex_quotient $input [complex_sum $input [resistor $::source_ohm]]]
}

proc reflection {input} {
    set source [resistor $::source_ohm]
    return [complex_quotient [complex_difference $input $source] [complex_sum $input $source]]
}

# series R and L into a shunt C, output across C
proc low_pass {ohm henry farad hertz} {
    set shunt [capacitor $farad $hertz]
    return [complex_quotient $shunt [complex_sum [resistor $ohm] [inductor $henry $hertz] $shunt]]
}

# series C into a shunt L parallel with R, output across L
proc high_pass {farad henry ohm hertz} {
    set shunt [parallel [inductor $henry $hertz] [resistor $ohm]]
    return [complex_quotient $shunt [complex_sum [capacitor $farad $hertz] $shunt]]
}

# ------------------------------------------------------------------------------
# searches over a closed form
# ------------------------------------------------------------------------------

# Largest value of a real function of frequency from low to high: a log grid
# of 4000 steps, then golden sections between the neighbours of the best.
proc largest {function low high} {
    set steps 4000
    set ratio [expr {pow(double($high) / $low, 1.0 / $steps)}]
    set best_index 0
    set best [{*}$function $low]
    for {set index 1} {$index <= $steps} {incr index} {
        set value [{*}$function [expr {$index == $steps ? double($high) : $low * pow($ratio, $index)}]]
        if {$value > $best} {
            set best $value
            set best_index $index
        }
    }

    # refinement
    set golden [expr {(sqrt(5.0) - 1) / 2}]
    set lower  [expr {max(double($low), $low * pow($ratio, $best_index - 1))}]
    set upper  [expr {min(double($high), $low * pow($ratio, $best_index + 1))}]
    for {set step 0} {$step < 80} {incr step} {
        set left  [expr {$upper - $golden * ($upper - $lower)}]
        set right [expr {$lower + $golden * ($upper - $lower)}]
        if {[{*}$function $left] > [{*}$function $right]} {
            set upper $right
        } else {
            set lower $left
        }
    }
    return [expr {max($best, [{*}$function [expr {($lower + $upper) / 2}]])}]
}

# Lowest frequency above low where a real function of frequency falls to
# level: the first step of a log grid that ends at or below it, then bisection.
proc first_fall {function level low high} {
    set steps 4000
    set ratio [expr {pow(double($high) / $low, 1.0 / $steps)}]
    set previous [expr {double($low)}]
    for {set index 1} {$index <= $steps} {incr index} {
        set hertz [expr {$low * pow($ratio, $index)}]
        if {[{*}$function $hertz] <= $level} {
            set lower $previous
            set upper $hertz
            for {set step 0} {$step < 80} {incr step} {
                set middle [expr {($lower + $upper) / 2}]
                if {[{*}$function $middle] <= $level} {
                    set upper $middle
                } else {
                    set lower $middle
                }
            }
            return [expr {($lower + $upper) / 2}]
        }
        set previous $hertz
    }
    error "no fall to $level between $low and $high Hz"
}

# ------------------------------------------------------------------------------
# closed forms of the reference networks
# ------------------------------------------------------------------------------

# RC: shunt r_in at the input, r_series into c_load.
proc rc_transfer {values hertz} {
    dict with values {}
    set load  [capacitor $c_load $hertz]
    set input [parallel [resistor $r_in] [complex_sum [resistor $r_series] $load]]
    set output [complex_quotient $load [complex_sum [resistor $r_series] $load]]
    return [complex_product {2.0 0.0} [source_division $input] $output]
}

# Edge of one pole with tau = (r_in || 50 + r_series) * c_load, taken 3 dB
# below the value at 10 MHz rather than at DC.
proc rc_edge_mhz {values} {
    dict with values {}
    set thevenin  [expr {$r_in * $::source_ohm / ($r_in + $::source_ohm)}]
    set tau       [expr {($thevenin + $r_series) * $c_load}]
    set omega_tau [expr {2 * $::pi * 10e6 * $tau}]
    return [expr {sqrt(1 + 2 * $omega_tau ** 2) / (2 * $::pi * $tau) / 1e6}]
}

# Buffered pole: r_load at the input, a buffer, r_pole into c_pole.
proc buffered_pole_transfer {values hertz} {
    dict with values {}
    set pole [low_pass $r_pole 0.0 $c_pole $hertz]
    return [complex_product {2.0 0.0} [source_division [resistor $r_load]] $pole]
}

# Notch: r_in parallel with the series notch at the input, a buffer, and a pole.
proc notch_transfer {values hertz} {
    dict with values {}
    set notch [complex_sum [resistor $r_notch] [inductor $l_notch $hertz] [capacitor $c_notch $hertz]]
    set input [parallel [resistor $r_in] $notch]
    set pole  [low_pass $r_pole 0.0 $c_pole $hertz]
    return [complex_product {2.0 0.0} [source_division $input] $pole]
}

# Series RLC: the source's 50 ohm in series with r_damp and l_series.
proc rlc_transfer {values hertz} {
    dict with values {}
    set pole [low_pass [expr {$::source_ohm + $r_damp}] $l_series $c_load $hertz]
    return [complex_product {2.0 0.0} $pole]
}

# |T|^2 = 4 / ((1 - u)^2 + u / Q^2) with u = (f / f0)^2; the edge is the
# larger root of u^2 - (2 - 1 / Q^2) u + 1 - L = 0, where L is
# 2 ((1 - u10)^2 + u10 / Q^2) at 10 MHz.
proc rlc_edge_mhz {values} {
    dict with values {}
    set ohm       [expr {$::source_ohm + $r_damp}]
    set resonance [expr {1 / (2 * $::pi * sqrt($l_series * $c_load))}]
    set quality   [expr {sqrt($l_series / $c_load) / $ohm}]
    set start     [expr {(10e6 / $resonance) ** 2}]
    set level     [expr {2 * ((1 - $start) ** 2 + $start / $quality ** 2)}]
    set middle    [expr {2 - 1 / $quality ** 2}]
    set root      [expr {($middle + sqrt($middle ** 2 - 4 * (1 - $level))) / 2}]
    return [expr {sqrt($root) * $resonance / 1e6}]
}

# Largest |T| of a second-order low-pass, 2 Q / sqrt(1 - 1 / 4 Q^2), over
# its value at 10 MHz.
proc rlc_peaking_db {values} {
    dict with values {}
    set ohm     [expr {$::source_ohm + $r_damp}]
    set quality [expr {sqrt($l_series / $c_load) / $ohm}]
    set largest [expr {2 * $quality / sqrt(1 - 1 / (4 * $quality ** 2))}]
    return [expr {20 * log10($largest) - [decibels [rlc_transfer $values 10e6]]}]
}

# Buffered sections: a high-pass near 12 MHz, a notch fed through r_feed
# where the deck has one, and a low-pass in the GHz range.
proc two_peak_transfer {values hertz} {
    dict with values {}
    set high  [high_pass $c_high $l_high $r_high $hertz]
    set low   [low_pass $r_low $l_low $c_low $hertz]
    set notch {1.0 0.0}
    if {[dict exists $values r_feed]} {
        set shunt [complex_sum [resistor $r_notch] [inductor $l_notch $hertz] [capacitor $c_notch $hertz]]
        set notch [complex_quotient $shunt [complex_sum [resistor $r_feed] $shunt]]
    }
    return [complex_product {2.0 0.0} [source_division [resistor $r_in]] $high $notch $low]
}

# lowest fall 3 dB below the 10 MHz value, in MHz
proc edge_mhz {transfer values} {
    set level [expr {[decibels [$transfer $values 10e6]] - 3}]
    set function [list apply {{transfer values hertz} {
        decibels [$transfer $values $hertz]
    }} $transfer $values]
    return [expr {[first_fall $function $level 10e6 5e9] / 1e6}]
}

proc low_pass_transfer {values hertz} {
    dict with values {}
    set low [low_pass $r_low $l_low $c_low $hertz]
    return [complex_product {2.0 0.0} [source_division [resistor $r_in]] $low]
}

# |T| over its 10 MHz value in dB, at one frequency
proc rise_db {transfer values hertz} {
    return [expr {[decibels [$transfer $values $hertz]] - [decibels [$transfer $values 10e6]]}]
}

proc peaking_db {transfer values} {
    return [expr {max(0.0, [largest [list rise_db $transfer $values] 10e6 5e9])}]
}

proc series_input {values hertz} {
    dict with values {}
    return [complex_sum [capacitor $c_series $hertz] [inductor $l_series $hertz] [resistor $r_end]]
}

proc reflection_db {values hertz} {
    return [decibels [reflection [series_input $values $hertz]]]
}

# Pad with its output open: the source and the first arm reach the middle
# node through r_shunt's divider, r_shunt through the other one, and the
# second arm reaches out whole. Only the source is taken at 290 K.
proc pad_nf_db {values} {
    dict with values {}
    set kelvin [expr {$temp + 273.15}]
    set total  [expr {$::source_ohm + $r_arm + $r_shunt}]
    set source [expr {$r_shunt / $total}]
    set shunt  [expr {($::source_ohm + $r_arm) / $total}]
    set added  [expr {$r_arm * $source ** 2 + $r_shunt * $shunt ** 2 + $r_arm}]
    set ratio  [expr {$added / ($::source_ohm * $source ** 2)}]
    return [expr {10 * log10(1 + $ratio * $kelvin / 290.0)}]
}

proc shunt_nf_db {values} {
    dict with values {}
    set kelvin [expr {$temp + 273.15}]
    return [expr {10 * log10(1 + $::source_ohm / $r_shunt * $kelvin / 290.0)}]
}

proc supply_ma {values} {
    dict with values {}
    return [expr {1000 * ($v_supply / $r_supply + $v_supply / ($r_top + $r_bottom))}]
}

# ------------------------------------------------------------------------------
# gain and edge: RC low-pass
# ------------------------------------------------------------------------------

# Edges 494.9 and 505.7 MHz; 1% keeps each on its side of 500 MHz.
foreach {name side} {rc_edge_below below rc_edge_above above} {
    test measure-$name-gain "RC, edge $side 500 MHz: gain_db within 0.05 dB" -body {
        set values [deck_values $name]
        compare $name gain_db [decibels [rc_transfer $values 10e6]] 0.05
    } -result ok

    test measure-$name-edge "RC, edge $side 500 MHz: f3db_mhz within 1%" -body {
        compare $name f3db_mhz [rc_edge_mhz [deck_values $name]] 1%
    } -result ok
}

test measure-rc_edge_below-peaking {RC: peaking_db zero, never negative, within 0.01 dB} -body {
    compare rc_edge_below peaking_db [peaking_db rc_transfer [deck_values rc_edge_below]] 0.01
} -result ok

# ------------------------------------------------------------------------------
# gain and edge: RC low-pass, edge above 5 GHz
# ------------------------------------------------------------------------------

# Edges 5.50 and 8.00 GHz, past the 5 GHz end of peaking; the sweep runs
# on to 50 GHz.
foreach {name edge} {rc_edge_5500mhz {5.5 GHz} rc_edge_8ghz {8 GHz}} {
    test measure-$name-gain "RC, edge at $edge: gain_db within 0.01 dB" -body {
        set values [deck_values $name]
        compare $name gain_db [decibels [rc_transfer $values 10e6]] 0.01
    } -result ok

    test measure-$name-edge "RC, edge at $edge: f3db_mhz within 1%" -body {
        compare $name f3db_mhz [rc_edge_mhz [deck_values $name]] 1%
    } -result ok

    test measure-$name-peaking "RC, edge at $edge: peaking_db 0 within 0.01 dB" -body {
        compare $name peaking_db [peaking_db rc_transfer [deck_values $name]] 0.01
    } -result ok
}

# ------------------------------------------------------------------------------
# edge near the start and near the end of the range
# ------------------------------------------------------------------------------

test measure-edge_notch_start-edge {notch: f3db_mhz at the first fall, 10.5 MHz, within 1%} -body {
    compare edge_notch_start f3db_mhz [edge_mhz notch_transfer [deck_values edge_notch_start]] 1%
} -result ok

test measure-edge_peak_end-edge {RLC: f3db_mhz after the peak, 4.5 GHz, within 1%} -body {
    compare edge_peak_end f3db_mhz [rlc_edge_mhz [deck_values edge_peak_end]] 1%
} -result ok

test measure-edge_peak_end-peaking {RLC: peaking_db against the closed-form maximum, within 0.05 dB} -body {
    compare edge_peak_end peaking_db [rlc_peaking_db [deck_values edge_peak_end]] 0.05
} -result ok

# ------------------------------------------------------------------------------
# peaking near the start and at the end of the range
# ------------------------------------------------------------------------------

test measure-peaking_start-peaking {peaks at 13 MHz and, lower, at 3 GHz: peaking_db within 0.05 dB} -body {
    compare peaking_start peaking_db [peaking_db two_peak_transfer [deck_values peaking_start]] 0.05
} -result ok

# The sweep reaches the low-pass peak near 5.8 GHz, 10.4 dB; peaking_db
# must stop at 5 GHz.
test measure-peaking_end-peaking {peak at 15 MHz, higher at 5 GHz: peaking_db within 0.05 dB} -body {
    compare peaking_end peaking_db [peaking_db two_peak_transfer [deck_values peaking_end]] 0.05
} -result ok

test measure-peaking_end-edge {rises to 15 MHz, falls into the notch: f3db_mhz within 1%} -body {
    compare peaking_end f3db_mhz [edge_mhz two_peak_transfer [deck_values peaking_end]] 1%
} -result ok

test measure-peaking_before_range-peaking {peak at 6.8 MHz, below the range: peaking_db 0 within 0.05 dB} -body {
    compare peaking_before_range peaking_db [peaking_db low_pass_transfer [deck_values peaking_before_range]] 0.05
} -result ok

# ------------------------------------------------------------------------------
# input reflection
# ------------------------------------------------------------------------------

test measure-s11_load_75-s11 {75 ohm: s11_db -13.98 dB within 0.01 dB} -body {
    set values [deck_values s11_load_75]
    compare s11_load_75 s11_db [decibels [reflection [resistor [dict get $values r_load]]]] 0.01
} -result ok

test measure-s11_worst_start-s11 {series C dominates: s11_db worst at 1 MHz within 0.02 dB} -body {
    set values [deck_values s11_worst_start]
    compare s11_worst_start s11_db [largest [list reflection_db $values] 1e6 500e6] 0.02
} -result ok

test measure-s11_worst_end-s11 {series L dominates: s11_db worst at 500 MHz within 0.02 dB} -body {
    set values [deck_values s11_worst_end]
    compare s11_worst_end s11_db [largest [list reflection_db $values] 1e6 500e6] 0.02
} -result ok

# The floor of ac.sp is a reflection of 1e-5.
test measure-s11_matched-s11 {50 ohm, matched: s11_db at the floor, -100 dB, within 0.01 dB} -body {
    compare s11_matched s11_db -100.0 0.01
} -result ok

test measure-s11_matched-figures {50 ohm, matched: gain_db, f3db_mhz and peaking_db still print, as the closed form} -body {
    set values [deck_values s11_matched]
    list [compare s11_matched gain_db [decibels [buffered_pole_transfer $values 10e6]] 0.01] \
         [compare s11_matched f3db_mhz [edge_mhz buffered_pole_transfer $values] 1%] \
         [compare s11_matched peaking_db [peaking_db buffered_pole_transfer $values] 0.01]
} -result {ok ok ok}

# ------------------------------------------------------------------------------
# noise figure
# ------------------------------------------------------------------------------

test measure-nf_pad_290k-nf {6 dB pad at 290 K: nf_db 6.02 dB within 0.02 dB} -body {
    compare nf_pad_290k nf_db [pad_nf_db [deck_values nf_pad_290k]] 0.02
} -result ok

test measure-nf_pad_27c-nf {6 dB pad at 27 C: nf_db 6.13 dB within 0.02 dB} -body {
    compare nf_pad_27c nf_db [pad_nf_db [deck_values nf_pad_27c]] 0.02
} -result ok

test measure-nf_shunt-nf {200 ohm shunt at 290 K: nf_db 0.97 dB within 0.02 dB} -body {
    compare nf_shunt nf_db [shunt_nf_db [deck_values nf_shunt]] 0.02
} -result ok

# ------------------------------------------------------------------------------
# supply current
# ------------------------------------------------------------------------------

test measure-idd_resistor-idd {resistors from VDD: idd_ma V/R within 0.1%} -body {
    compare idd_resistor idd_ma [supply_ma [deck_values idd_resistor]] 0.1%
} -result ok

# The divider would be loaded by the 50 ohm if the source were not set to
# the quiescent input level.
test measure-idd_resistor-input {resistors from VDD: in_v at the divider level within 1 mV} -body {
    set values [deck_values idd_resistor]
    dict with values {}
    compare idd_resistor in_v [expr {$v_supply * $r_bottom / ($r_top + $r_bottom)}] 0.001
} -result ok

# OUT is 1.5 times IN, so that a level read from the wrong node is off by
# a third of its value or more.
test measure-idd_resistor-output {resistors from VDD: out_v at 1.5 times the divider level within 1 mV} -body {
    set values [deck_values idd_resistor]
    dict with values {}
    compare idd_resistor out_v [expr {$a_out * $v_supply * $r_bottom / ($r_top + $r_bottom)}] 0.001
} -result ok

# ------------------------------------------------------------------------------
# failures
# ------------------------------------------------------------------------------

proc run_case {name wanted} {
    ::bhaws::ngspice::run [file join $::runs $name] [deck_text $name] $wanted
}

test measure-fail-ngspice-error {output node misnamed: ngspice error raises} -body {
    run_case fail_no_out_node {gain_db f3db_mhz peaking_db s11_db}
} -returnCodes error -errorCode {BHAWS NGSPICE LOG} -match glob -result {*vector out is not available*}

test measure-fail-edge-missing {flat transfer: f3db missing raises} -body {
    run_case fail_edge_missing {gain_db f3db_mhz peaking_db s11_db}
} -returnCodes error -errorCode {BHAWS NGSPICE LOG} -match glob -result {*edge_hz*}

test measure-fail-garbled {complex figure printed: raises} -body {
    run_case fail_complex_figure {gain_db f3db_mhz peaking_db s11_db}
} -returnCodes error -errorCode {BHAWS NGSPICE VALUE} -match glob -result {*zin_ohm*}

test measure-fail-not-printed {nf_db asked of an ac deck: raises} -body {
    run_case s11_load_75 {s11_db nf_db}
} -returnCodes error -errorCode {BHAWS NGSPICE FIGURE} -match glob -result {*printed no nf_db*}

# A comparison must not pass on a run that failed.
test measure-fail-compare {comparison on a failed run raises, never passes} -body {
    compare fail_edge_missing f3db_mhz 500.0 1%
} -returnCodes error -errorCode {BHAWS NGSPICE LOG} -match glob -result {*edge_hz*}

# ------------------------------------------------------------------------------
# table of figures
# ------------------------------------------------------------------------------

# Expected and measured values of this run, beside the run folders.
file mkdir $runs
set channel [open [file join $runs figures.txt] w]
puts $channel [format {%-22s %-12s %12s %12s  %s} deck figure expected measured tolerance]
foreach row $rows {
    lassign $row name figure expected value tolerance
    puts $channel [format {%-22s %-12s %12.5g %12.5g  %s} $name $figure $expected $value $tolerance]
}
close $channel

cleanupTests
