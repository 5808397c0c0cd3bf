# ==============================================================================
# size.test    spec reader, hand equations and the sizer's errors
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set runs  [file join $root runs tests size]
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

# The spec of ifamp with one exact piece of text replaced.
proc spec_variant {name from to} {
    set text [read_text specs/ifamp.tcl]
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

proc near {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance * abs($expected)} {
        return ok
    }
    return "[format %.6g $value], expected [format %.6g $expected]"
}

# A network of the hand equations from its conductances and capacitances;
# by default M1 has no gain, no capacitor is drawn and the gate of M2 sits
# on a 1 F capacitor, an AC ground.
proc network {args} {
    set net [dict create gs 0.02 gx 0.0 gf 0.0 gd 0.003 gdsp 0.0 \
        gm1 0.0 gds1 0.0 gm2 0.06 gmb2 0.0 gds2 0.003 \
        cin_base 0.0 cgd1 0.0 cout 0.0 cx 0.0 \
        cascode_gate {r 1e4 c 1.0 cgs 0.0 cgd 0.0}]
    return [dict merge $net $args]
}

# ------------------------------------------------------------------------------
# spec reader
# ------------------------------------------------------------------------------

test spec-1.1 {the spec of ifamp reads, with targets from the limits file} -body {
    set spec [::bhaws::spec::read specs/ifamp.tcl]
    set found {}
    dict for {row target} [dict get $spec targets] {
        lappend found $row [dict get $target sense] [dict get $target target]
    }
    list $found [dict keys [dict get $spec corners]]
} -result {{gain min 20.0 f3db min 800 peaking max 0.5 s11 max -12.5 nf max 4.7 idd max 5.5} {tt ss_hot ff_cold}}

test spec-1.2 {a spec file that is not Tcl} -body {
    spec_error [spec_variant garbled "dict set spec supply 1.8" "dict set spec supply \{1.8"]
} -match glob -result {{BHAWS SPEC} {spec file */garbled.tcl line *: *}}

test spec-1.3 {a spec file without an entry} -body {
    spec_error [spec_variant no_source "dict set spec source" "dict set spec generator"]
} -match glob -result {{BHAWS SPEC} {spec file */no_source.tcl: spec has no entry 'source resistance'}}

test spec-1.4 {an entry of the wrong kind} -body {
    spec_error [spec_variant supply_word "dict set spec supply 1.8" "dict set spec supply high"]
} -match glob -result {{BHAWS SPEC} {spec file */supply_word.tcl: spec entry 'supply': 'high' is not a positive number}}

test spec-1.5 {a row without a margin} -body {
    spec_error [spec_variant no_margin "                     nf       0.3\n" ""]
} -match glob -result {{BHAWS SPEC} {spec file */no_margin.tcl: no margin for row nf}}

test spec-1.6 {a margin of no row} -body {
    spec_error [spec_variant extra_margin "                     idd      0.5\n" "                     idd      0.5\n                     offset   1\n"]
} -match glob -result {{BHAWS SPEC} {spec file */extra_margin.tcl: margin for 'offset', which is no row*}}

test spec-1.7 {a negative margin} -body {
    spec_error [spec_variant negative_margin "                     nf       0.3" "                     nf       -0.3"]
} -match glob -result {{BHAWS SPEC} {spec file */negative_margin.tcl: margin '-0.3' of row nf is not a number of zero or more}}

test spec-1.8 {a missing limits file} -body {
    spec_error [spec_variant no_limits "signoff/ifamp.limits.toml" "signoff/nokit.limits.toml"]
} -match glob -result {{BHAWS SPEC} {spec file */no_limits.tcl: spec entry 'limits': file 'signoff/nokit.limits.toml' cannot be read}}

test spec-1.9 {a spec file that sets no spec} -body {
    spec_error [write_text [file join $runs specs empty.tcl] "set other 1\n"]
} -match glob -result {{BHAWS SPEC} {spec file */empty.tcl sets no dict spec}}

test spec-1.10 {no spec file} -body {
    spec_error [file join $runs specs missing.tcl]
} -match glob -result {{BHAWS SPEC} {no spec file */missing.tcl}}

# The spec of ifamp on tests/cases/gain_bounds.limits.toml, whose gain row
# has both a min of 18 and a max of 24 dB, with the gain's margin given.
proc gain_bounds_spec {name margin} {
    set text [read_text specs/ifamp.tcl]
    foreach from {"signoff/ifamp.limits.toml" "gain     2.0"} {
        if {[string first $from $text] < 0} {
            error "the spec has no '$from'"
        }
    }
    set text [string map [list signoff/ifamp.limits.toml tests/cases/gain_bounds.limits.toml \
        "gain     2.0" "gain     $margin"] $text]
    return [write_text [file join $::runs specs $name.tcl] $text]
}

test spec-1.11 {a row with both bounds keeps a target at each} -body {
    dict get [::bhaws::spec::read [gain_bounds_spec gain_bounds 2.0]] targets gain
} -result {figure ac.gain_db sense {min max} limit {18 24} margin 2.0 target {20.0 22.0} unit dB}

test spec-1.12 {a row with both bounds is missed just outside each, met just inside} -body {
    set target [dict get [::bhaws::spec::read [gain_bounds_spec gain_bounds 2.0]] targets gain]
    lmap value {19.99 20.01 21.99 22.01} {::bhaws::spec::miss gain tt $value $target}
} -result {{row gain at tt: 19.99 dB predicted, target at least 20 (limit 18, margin 2)} {} {} {row gain at tt: 22.01 dB predicted, target at most 22 (limit 24, margin 2)}}

test spec-1.13 {a margin that leaves nothing between both bounds} -body {
    spec_error [gain_bounds_spec gain_crossed 3.5]
} -match glob -result {{BHAWS SPEC} {spec file */gain_crossed.tcl: row gain: margin 3.5 leaves nothing between min 18 and max 24}}

# ------------------------------------------------------------------------------
# hand equations against closed forms
# ------------------------------------------------------------------------------

test equations-1.1 {Zin without capacitance is Rx || Rfb/(1 + A0)} -body {
    # gm 50 mS, Gf 2 mS, RD 333 ohm, no gds1: A0 = 0.048/0.005 = 9.6
    set net [network gx 0.001 gf 0.002 gm1 0.05]
    near [lindex [::bhaws::fbcascode::input_impedance $net 1e6] 0] [expr {1.0 / (0.001 + 0.002 * 10.6)}] 1e-9
} -result ok

test equations-1.2 {a matched 75 ohm input reflects -13.98 dB} -body {
    set net [network gx [expr {1.0 / 75}]]
    near [::bhaws::fbcascode::worst_reflection_db $net] [expr {20 * log10(25.0 / 125)}] 1e-9
} -result ok

test equations-1.3 {the worst reflection is the largest over the band, at either end} -body {
    # Cin alone over Rx 50 ohm reflects more as frequency rises: worst at 500 MHz
    set rising [network gx 0.02 cin_base 1e-12]
    set expected [::bhaws::fbcascode::reflection_db $rising 500e6]
    list [near [::bhaws::fbcascode::worst_reflection_db $rising] $expected 1e-9] \
        [expr {[::bhaws::fbcascode::reflection_db $rising 1e6] < $expected}]
} -result {ok 1}

test equations-1.3b {the worst reflection at the band's start} -body {
    # the loop holds Zin near 20 ohm at 1 MHz; above its 207 MHz pole
    # Zin rises towards Rx || Rfb, 50 ohm
    set falling [network gx 0.01 gf 0.01 gm1 0.05 cout 1e-11]
    set expected [::bhaws::fbcascode::reflection_db $falling 1e6]
    list [near [::bhaws::fbcascode::worst_reflection_db $falling] $expected 1e-9] \
        [expr {[::bhaws::fbcascode::reflection_db $falling 500e6] < $expected}]
} -result {ok 1}

test equations-1.4 {the edge of one pole is near 1/(2 pi b1)} -body {
    # 3 dB below the 10 MHz value: (w b1)^2 = 1 + 2 (w10 b1)^2
    set taus [dict create b1 1e-10 b2 0.0 b3 0.0]
    near [::bhaws::fbcascode::edge $taus] [expr {sqrt(1 + 2 * pow(2 * acos(-1) * 10e6 * 1e-10, 2)) / (2 * acos(-1) * 1e-10)}] 1e-6
} -result ok

test equations-1.5 {two equal poles: the edge is 0.6436 of the pole} -body {
    # (1 + s tau)^2: b1 = 2 tau, b2 = tau^2; |H| = 1/sqrt(2) at w tau = sqrt(sqrt(2) - 1)
    set tau 1e-10
    set taus [dict create b1 [expr {2 * $tau}] b2 [expr {$tau * $tau}] b3 0.0]
    set at_10mhz [expr {1 + pow(2 * acos(-1) * 10e6 * $tau, 2)}]
    near [::bhaws::fbcascode::edge $taus] [expr {sqrt(sqrt(2) * $at_10mhz - 1) / (2 * acos(-1) * $tau)}] 1e-6
} -result ok

test equations-1.6 {peaking of two poles with Q 1 is 1.249 dB, of one pole none} -body {
    # w0 = 1/tau, Q = 1: b1 = tau, b2 = tau^2; peak Q/sqrt(1 - 1/(4 Q^2))
    set tau 1e-10
    set peaked [dict create b1 $tau b2 [expr {$tau * $tau}] b3 0.0]
    set flat   [dict create b1 $tau b2 0.0 b3 0.0]
    list [near [::bhaws::fbcascode::peaking_db $peaked] [expr {20 * log10(1 / sqrt(0.75))}] 1e-3] \
        [::bhaws::fbcascode::peaking_db $flat]
} -result {ok 0.0}

# Two poles with Q 2, |H| = 1/sqrt((1 - x^2)^2 + (x/Q)^2) at x = f/f0: at
# 100 MHz the greatest rise comes early in the band and falls after it, at
# 20 GHz the response still rises at the band's end, 5 GHz.
proc two_poles {f0 q} {
    set w0 [expr {2 * acos(-1) * $f0}]
    return [dict create b1 [expr {1 / ($w0 * $q)}] b2 [expr {1 / ($w0 * $w0)}] b3 0.0]
}
proc two_pole_level {f0 q f} {
    set x [expr {double($f) / $f0}]
    return [expr {1 / sqrt(pow(1 - $x * $x, 2) + pow($x / $q, 2))}]
}

test equations-1.6b {peaking is the greatest rise, early in the band or at its end} -body {
    set early [expr {20 * log10(2 / sqrt(1 - 1 / 16.0) / [two_pole_level 100e6 2 10e6])}]
    set late  [expr {20 * log10([two_pole_level 20e9 2 5e9] / [two_pole_level 20e9 2 10e6])}]
    list [near [::bhaws::fbcascode::peaking_db [two_poles 100e6 2]] $early 0.003] \
        [near [::bhaws::fbcascode::peaking_db [two_poles 20e9 2]] $late 1e-4]
} -result {ok ok}

test equations-1.7 {an edge beyond 5 GHz is an error} -body {
    ::bhaws::fbcascode::edge [dict create b1 1e-12 b2 0.0 b3 0.0]
} -returnCodes error -errorCode {BHAWS SIZE} -result {the 3 dB edge of pole_response is above 5e+09 Hz}

# A cascode with the gate of M2 at AC ground and no capacitance: the loop
# gain is (gm1 eta - Gf)/(Gf + 1/RD + 1/Rcas) and v(X)/v(IN) is
# -(gm1 + gds2 A)/(gm2 + gmb2 + gds2 + gds1).
set cascode [network gf 0.002 gd 0.003 gm1 0.05 gds1 0.002 gm2 0.06 gmb2 0.008 gds2 0.003 cgd1 1e-13]
set into [expr {0.06 + 0.008 + 0.003}]
set rcas [expr {1 / 0.002 + 1 / 0.003 + 0.068 / (0.002 * 0.003)}]
set closed_gain [expr {(0.05 * $into / ($into + 0.002) - 0.002) / (0.002 + 0.003 + 1 / $rcas)}]

test equations-1.8 {loop gain of the cascode against its Norton form} -body {
    set gain [::bhaws::fbcascode::loop_gain $cascode 10e6]
    list [near [lindex $gain 0] $closed_gain 1e-9] [expr {abs([lindex $gain 1]) < 1e-12}]
} -result {ok 1}

test equations-1.9 {Miller factor with the cascode gate at AC ground} -body {
    set factor [::bhaws::fbcascode::miller_factor $cascode 10e6]
    near [lindex $factor 0] [expr {1 + (0.05 + 0.003 * $closed_gain) / ($into + 0.002)}] 1e-9
} -result ok

test equations-1.10 {Miller factor rises when the cascode gate follows its source} -body {
    set loose [dict replace $cascode cascode_gate {r 1e4 c 1e-12 cgs 1e-12 cgd 0.0}]
    expr {[::bhaws::fbcascode::c_abs [::bhaws::fbcascode::miller_factor $loose 10e6]] >
          [::bhaws::fbcascode::c_abs [::bhaws::fbcascode::miller_factor $cascode 10e6]]}
} -result 1

# The denominator of IN, OUT and X against the two-node network of the
# old open-circuit form when X carries no capacitance: D0 = Gi (Go + Gf) +
# Gf (gm1 eta - Gf), b1 = (Cin (Go + Gf) + Cout Gi)/D0, b2 = Cin Cout/D0.
set nodes [network gx 0.0005 gf 0.002 gdsp 0.0001 gm1 0.05 gds1 0.002 gmb2 0.008 \
    into_source 0.071 cin 2e-12 cout 0.7e-12 cx 0.0]
set nodes_go [expr {0.003 + 0.0001 + 1 / $rcas}]
set nodes_gi [expr {0.02 + 0.0005 + 0.002}]
set nodes_d0 [expr {$nodes_gi * ($nodes_go + 0.002) + 0.002 * (0.05 * $into / ($into + 0.002) - 0.002)}]

test equations-1.13 {without Cx the three nodes give the two-node b1 and b2} -body {
    set taus [::bhaws::fbcascode::time_constants $nodes]
    list [near [dict get $taus b1] [expr {(2e-12 * ($nodes_go + 0.002) + 0.7e-12 * $nodes_gi) / $nodes_d0}] 1e-9] \
        [near [dict get $taus b2] [expr {2e-12 * 0.7e-12 / $nodes_d0}] 1e-9] [dict get $taus b3]
} -result {ok ok 0.0}

# With 1 pF at X, v(OUT)/v(IN) from the currents at OUT and X alone:
# (Gf (Gxx + sCx) - G gm1)/((Go' + sCout)(Gxx + sCx) - G gds2), with
# G = gm2 + gmb2 + gds2, Gxx = G + gds1 and Go' = Gf + Gd + gdsp + gds2.
test equations-1.14 {the loop gain at 1 GHz with Cx against the two-node solution} -body {
    set loaded [dict replace $nodes cx 1e-12]
    set s [expr {2 * acos(-1) * 1e9}]
    set gxx [expr {$into + 0.002}]
    set top [::bhaws::fbcascode::c_add [list [expr {0.002 * $gxx - $into * 0.05}] 0.0] [list 0.0 [expr {0.002 * $s * 1e-12}]]]
    set bottom [::bhaws::fbcascode::c_add [::bhaws::fbcascode::c_mul [list [expr {0.002 + 0.003 + 0.0001 + 0.003}] [expr {$s * 0.7e-12}]] \
        [list $gxx [expr {$s * 1e-12}]]] [list [expr {-$into * 0.003}] 0.0]]
    set expected [::bhaws::fbcascode::c_div $top $bottom]
    set gain [::bhaws::fbcascode::loop_gain $loaded 1e9]
    list [near [lindex $gain 0] [expr {-[lindex $expected 0]}] 1e-9] [near [lindex $gain 1] [expr {-[lindex $expected 1]}] 1e-9]
} -result {ok ok}

test equations-1.15 {the loop pole without Cx is (Go + Gf)/(2 pi Cout) read 3 dB below 10 MHz} -body {
    set b1 [expr {0.7e-12 / ($nodes_go + 0.002)}]
    near [::bhaws::fbcascode::edge $nodes ::bhaws::fbcascode::loop_magnitude] \
        [expr {sqrt(1 + 2 * pow(2 * acos(-1) * 10e6 * $b1, 2)) / (2 * acos(-1) * $b1)}] 1e-6
} -result ok

test equations-1.11 {bisection finds the root of a decreasing function} -body {
    near [::bhaws::fbcascode::bisect {apply {{x} {expr {0.7 - $x}}}} 0.1 1.8 root] 0.7 1e-12
} -result ok

test equations-1.12 {bisection without a sign change names what it sought} -body {
    ::bhaws::fbcascode::bisect {apply {{x} {expr {2.0 - $x}}}} 0.1 1.8 "input level"
} -returnCodes error -errorCode {BHAWS SIZE} -result {no input level between 0.1 and 1.8}

# ------------------------------------------------------------------------------
# sizer
# ------------------------------------------------------------------------------

proc size_error {folder args} {
    try {
        ::bhaws::fbcascode::size_command {*}$args -o $folder
    } on error {message options} {
        return [list [dict get $options -errorcode] $message [glob -nocomplain -directory $folder *]]
    }
    return "sized"
}

test size-1.1 {gm/ID 12 misses S11 and NF, and nothing is written} -body {
    size_error [file join $runs gmid12] -spec specs/ifamp.tcl -gmid 12
} -match glob -result {{BHAWS SIZE} {gm/ID 12 cannot reach every target; nothing is written:
  row s11 at tt: * dB predicted, target at most -12.5 (limit -10, margin 2.5)
  row nf at tt: * dB predicted, target at most 4.7 (limit 5, margin 0.3)
  row s11 at ss_hot: * dB predicted, target at most -12.5 (limit -10, margin 2.5)
  row nf at ss_hot: * dB predicted, target at most 4.7 (limit 5, margin 0.3)} {}}

test size-1.2 {missing device tables} -body {
    size_error [file join $runs no_tables] -spec specs/ifamp.tcl -gmid 16 -lut [file join $runs empty]
} -match glob -result {{BHAWS SIZE} {device tables: no table of sky130_fd_pr__nfet_01v8 at tt (*/empty/sky130_fd_pr__nfet_01v8/tt.tsv); build it with bhaws lut build -device sky130_fd_pr__nfet_01v8 -corners tt; no corner has a table of sky130_fd_pr__nfet_01v8} {}}

test size-1.3 {missing resistor table} -setup {
    set folder [file join $runs devices_only]
    foreach device {sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8} {
        file mkdir [file join $folder $device]
        file copy -force [file join lut $device tt.tsv] [file join $folder $device tt.tsv]
    }
} -body {
    size_error [file join $runs no_resistors] -spec specs/ifamp.tcl -gmid 16 -lut $folder
} -match glob -result {{BHAWS SIZE} {resistor tables: no resistor table */devices_only/sky130_fd_pr__res_high_po/tt.tsv; run bhaws lut resistors} {}}

test size-1.4 {a garbled spec file} -body {
    size_error [file join $runs garbled] -spec [spec_variant size_garbled "dict set spec supply 1.8" "dict set spec supply \{1.8"] -gmid 16
} -match glob -result {{BHAWS SPEC} {spec file */size_garbled.tcl line *: *} {}}

test size-1.5 {a gm/ID that is not a number} -body {
    size_error [file join $runs gmid_word] -spec specs/ifamp.tcl -gmid high
} -result {{BHAWS SIZE} {gm/ID 'high' is not a positive number} {}}

test size-1.6 {a gm/ID beyond the tables names the bound} -body {
    size_error [file join $runs gmid_40] -spec specs/ifamp.tcl -gmid 40
} -match glob -result {{BHAWS SIZE} {device tables: gm/ID 40 is above the table's largest * at L 0.25 um, VDS 0.3 V, VSB 0 V} {}}

test size-1.7 {a loop gain that RD and MP cannot give} -body {
    size_error [file join $runs loop_gain] -spec [spec_variant high_loop_gain "loop_gain     13.0" "loop_gain     200.0"] -gmid 16
} -match glob -result {{BHAWS SIZE} {a loop gain of 200 needs more output resistance than RD and MP in parallel give at 3.8 mA in M1} {}}

test size-1.8 {a resistor that needs segments beyond the drawing bounds} -body {
    size_error [file join $runs long_segments] -spec [spec_variant rd_one_segment "rd            {width 2.85  segments 4  joined parallel}" "rd            {width 2.85  segments 60  joined parallel}"] -gmid 16
} -match glob -result {{BHAWS SIZE} {RD of * ohm needs segments of * um, outside 1 to 100 um; change its segment count or width} {}}

test size-1.10 {a length off the tables' grid names the grid} -body {
    size_error [file join $runs off_grid] -spec [spec_variant off_grid "length 0.25  current" "length 0.30  current"] -gmid 16
} -match glob -result {{BHAWS SIZE} {device tables: L 0.30 um is not on the length grid 0.15 0.25 0.5 1.0 um of lut/sky130_fd_pr__nfet_01v8/tt.tsv; add it with bhaws lut build -L 0.30} {}}

test size-1.9 {no -gmid} -body {
    size_error [file join $runs no_gmid] -spec specs/ifamp.tcl
} -result {{BHAWS SIZE} {bhaws size fbcascode needs -gmid} {}}

test size-2.1 {gm/ID 18 writes the parameters, benches, schematic and symbol} -body {
    set folder [file join $runs gmid18]
    ::bhaws::fbcascode::size_command -spec specs/ifamp.tcl -gmid 18 -o $folder
    set params [::bhaws::schematic::read_params [file join $folder ifamp_params.tcl]]
    list [lsort [lmap file [glob -directory $folder *] {file tail $file}]] \
        [dict get $params m1 fingers] [dict get $params m1 length]
} -result {{bench_ac.sp bench_circuit.sp bench_noise.sp bench_op.sp ifamp.sch ifamp.sym ifamp_params.tcl ifamp_ref.sch ifamp_ref.sym ifamp_ref_params.tcl} 268 0.25}

# The replica beside the amplifier: its ratio, its topology, M1's fingers
# divided by the ratio, and the report's table of every ratio.
test size-2.1b {gm/ID 18 writes the replica at the ratio that its report names} -body {
    set folder [file join $runs gmid18b]
    set report [::bhaws::fbcascode::size_command -spec specs/ifamp.tcl -gmid 18 -o $folder]
    set values [::bhaws::spec::evaluate [file join $folder ifamp_ref_params.tcl] {topology ratio params}]
    list [dict get $values topology] [dict get $values ratio] [dict get $values params m1 fingers] \
        [llength [lsearch -all -regexp $report {^  [1248] .* chosen$}]] \
        [llength [lsearch -all -regexp $report {^  [1248]  }]]
} -result {replica 4 67 1 4}

test size-2.2 {the sized design's prediction meets every target at every corner} -body {
    set spec   [::bhaws::spec::read specs/ifamp.tcl]
    set params [::bhaws::schematic::read_params [file join $runs gmid18 ifamp_params.tcl]]
    lindex [::bhaws::fbcascode::check $params $spec] 1
} -result {}

test size-2.3 {a figure that cannot be predicted is a miss naming the row} -body {
    set spec   [::bhaws::spec::read specs/ifamp.tcl]
    set params [::bhaws::schematic::read_params [file join $runs gmid18 ifamp_params.tcl]]
    dict set params m1 length 0.1
    lindex [::bhaws::fbcascode::check $params $spec] 1 0
} -match glob -result {row gain at tt: no prediction of gain_db: L 0.1 um is not on the length grid 0.15 0.25 0.5 1.0 um of lut/*/tt.tsv; add it with bhaws lut build -L 0.1}

test size-2.4 {the report prints both bounds of a row with both} -body {
    set spec   [::bhaws::spec::read [gain_bounds_spec gain_bounds 2.0]]
    set params [::bhaws::schematic::read_params [file join $runs gmid18 ifamp_params.tcl]]
    lassign [::bhaws::fbcascode::check $params $spec] predictions misses
    set report [::bhaws::fbcascode::report $spec $params $predictions heading]
    list $misses [lsearch -inline -regexp $report {^  gain_db }] [lsearch -inline -regexp $report {^  idd_ma }]
} -match glob -result {{} {  gain_db * dB * >= 20 (18), <= 22 (24)} {  idd_ma * mA * <= 5.5 (6)}}

# A target just past the prediction is missed, one just short of it met,
# for a row with a lower limit and one with an upper limit, on the design
# that size-2.1 wrote.
proc target_misses {row offset} {
    set spec   [::bhaws::spec::read specs/ifamp.tcl]
    set params [::bhaws::schematic::read_params [file join $::runs gmid18 ifamp_params.tcl]]
    set figure [lindex [split [dict get $spec targets $row figure] .] end]
    set worst {}
    foreach corner [dict keys [dict get $spec corners]] {
        lappend worst [dict get [::bhaws::fbcascode::predict $params $spec $corner] figures $figure]
    }
    set sense [dict get $spec targets $row sense]
    set value [expr {$sense eq "min" ? [tcl::mathfunc::min {*}$worst] : [tcl::mathfunc::max {*}$worst]}]
    set target [expr {$sense eq "min" ? $value + $offset : $value - $offset}]
    dict set spec targets [dict create $row [dict replace [dict get $spec targets $row] target $target]]
    llength [lindex [::bhaws::fbcascode::check $params $spec] 1]
}

test size-3.1 {a lower target 0.001 above the worst prediction is missed} -body {
    target_misses gain 0.001
} -result 1

test size-3.2 {a lower target 0.001 below the worst prediction is met} -body {
    target_misses gain -0.001
} -result 0

test size-3.3 {an upper target 0.001 below the worst prediction is missed} -body {
    target_misses nf 0.001
} -result 1

test size-3.4 {an upper target 0.001 above the worst prediction is met} -body {
    target_misses nf -0.001
} -result 0

cleanupTests
