# ==============================================================================
# compare.test    bhaws compare: its limit, decks and failures
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set runs  [file join $root runs tests compare]
lappend auto_path [file join $root lib]
package require bhaws
file delete -force $runs
file mkdir $runs
cd $root

# ------------------------------------------------------------------------------
# helpers
# ------------------------------------------------------------------------------

# Every compared figure at 100, with one figure changed or left out.
proc values {args} {
    set values [dict create]
    foreach name [concat [::bhaws::compare::figure_names] \
            [::bhaws::compare::figure_names $::bhaws::compare::extracted_figures]] {
        dict set values $name 100.0
    }
    foreach {name value} $args {
        if {$value eq "missing"} {
            dict unset values $name
        } else {
            dict set values $name $value
        }
    }
    return $values
}

# verdict of one figure and the count of failed figures
proc verdict {predicted simulated figure} {
    lassign [::bhaws::compare::judge $predicted $simulated] rows failed
    foreach row $rows {
        if {[lindex $row 0] eq $figure} {
            return [list [lindex $row 4] [lindex $row 5] $failed]
        }
    }
    return "no row of $figure"
}

proc near {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance * abs($expected)} {
        return ok
    }
    return "[format %.6g $value], expected [format %.6g $expected]"
}

# complex arithmetic of the closed forms
proc c {re {im 0.0}} { list $re $im }
proc c_add {a b} { ::bhaws::fbcascode::c_add $a $b }
proc c_mul {a b} { ::bhaws::fbcascode::c_mul $a $b }
proc c_div {a b} { ::bhaws::fbcascode::c_div $a $b }
proc c_abs {a}   { ::bhaws::fbcascode::c_abs $a }

# ------------------------------------------------------------------------------
# limit
# ------------------------------------------------------------------------------

test judge-1.1 {24.9% above the simulation passes} -body {
    verdict [values gain 124.9] [values] gain
} -result {+24.9% pass 0}

test judge-1.2 {25.1% above the simulation fails} -body {
    verdict [values gain 125.1] [values] gain
} -result {+25.1% FAIL 1}

test judge-1.3 {24.9% below the simulation passes} -body {
    verdict [values gain 75.1] [values] gain
} -result {-24.9% pass 0}

test judge-1.4 {25.1% below the simulation fails} -body {
    verdict [values gain 74.9] [values] gain
} -result {-25.1% FAIL 1}

test judge-1.5 {the error is taken over the simulated value, not the predicted one} -body {
    # 100 against 80 is 25% of 80 but 20% of 100
    list [verdict [values miller 100.0] [values miller 80.0] miller] \
        [verdict [values miller 80.0] [values miller 100.0] miller]
} -result {{+25.0% pass 0} {-20.0% pass 0}}

test judge-1.6 {a negative simulated value is judged on its magnitude} -body {
    list [verdict [values rin_ohm -124.0] [values rin_ohm -100.0] rin_ohm] \
        [verdict [values rin_ohm -126.0] [values rin_ohm -100.0] rin_ohm]
} -result {{-24.0% pass 0} {-26.0% FAIL 1}}

test judge-1.7 {a figure missing from the prediction fails} -body {
    verdict [values f3db_mhz missing] [values] f3db_mhz
} -result {- MISSING 1}

test judge-1.8 {a figure missing from the simulation fails} -body {
    verdict [values] [values excess_noise missing] excess_noise
} -result {- MISSING 1}

test judge-1.9 {a value that is not a number is an error} -body {
    ::bhaws::compare::judge [values] [values gm1_ms nan]
} -returnCodes error -errorCode {BHAWS COMPARE} -result {the simulated value of gm1_ms, 'nan', is not a number}

test judge-1.10 {a simulated zero is an error} -body {
    ::bhaws::compare::judge [values] [values gm2_ms 0]
} -returnCodes error -errorCode {BHAWS COMPARE} -result {the simulated value of gm2_ms is zero, so no relative error can be taken}

test judge-1.11 {after extraction no figure fails on its error, a missing one still does} -body {
    set figures $::bhaws::compare::extracted_figures
    list [lrange [::bhaws::compare::judge [values gain 160.0] [values] $figures none] 1 1] \
        [lindex [::bhaws::compare::judge [values] [values wiring_ff missing] $figures none] 1]
} -result {0 1}

# ------------------------------------------------------------------------------
# listed misses
# ------------------------------------------------------------------------------

# rows of two corners from predicted values over a simulated 100
proc corner_rows {tt ss_hot} {
    dict create \
        tt     [lindex [::bhaws::compare::judge $tt [values]] 0] \
        ss_hot [lindex [::bhaws::compare::judge $ss_hot [values]] 0]
}

test listing-1.1 {5.1% off at one corner is a miss, 4.9% at both is none} -body {
    list [::bhaws::compare::misses [corner_rows [values gain 105.1] [values gain 104.9]] 0.05] \
        [::bhaws::compare::misses [corner_rows [values gain 104.9] [values gain 95.1]] 0.05]
} -result {{gain {tt +5.1%}} {}}

test listing-1.2 {a miss is kept at every corner that has it, in either order} -body {
    list [::bhaws::compare::misses [corner_rows [values loop_pole_mhz 107.0] [values loop_pole_mhz 91.0]] 0.05] \
        [::bhaws::compare::misses [corner_rows [values loop_pole_mhz 91.0] [values loop_pole_mhz 107.0]] 0.05]
} -result {{loop_pole_mhz {tt +7.0% ss_hot -9.0%}} {loop_pole_mhz {tt -9.0% ss_hot +7.0%}}}

test listing-1.2b {5.04% off is a miss and 4.96% none, though both print as 5.0%} -body {
    list [::bhaws::compare::misses [corner_rows [values gain 105.04] [values]] 0.05] \
        [::bhaws::compare::misses [corner_rows [values gain 95.04] [values]] 0.05]
} -result {{gain {tt +5.0%}} {}}

test listing-1.3 {10.1% off after extraction is a miss, 9.9% none} -body {
    list [::bhaws::compare::misses [corner_rows [values gain 110.1] [values]] 0.10] \
        [::bhaws::compare::misses [corner_rows [values gain 90.1] [values]] 0.10]
} -result {{gain {tt +10.1%}} {}}

test listing-1.4 {a miss with its row is listed, one without is a fault} -body {
    set misses [dict create gain {tt +5.1%} rin_ohm {ss_hot -6.0%}]
    ::bhaws::compare::listing ifamp schematic $misses {gain rin_ohm} {bhaws:compare_ifamp_gain} 1 0.05
} -result {{{listed     bhaws:compare_ifamp_gain: +5.1% at tt} {NOT LISTED bhaws:compare_ifamp_rin_ohm: -6.0% at ss_hot}} 1}

test listing-1.5 {a row without a miss is stale when every corner ran, and left alone when not} -body {
    list [::bhaws::compare::listing ifamp schematic {} {gain} {bhaws:compare_ifamp_gain} 1 0.05] \
        [::bhaws::compare::listing ifamp schematic {} {gain} {bhaws:compare_ifamp_gain} 0 0.05]
} -result {{{{STALE      bhaws:compare_ifamp_gain: within 5% at every corner; the row must be removed}} 1} {{{every figure within 5% at every corner}} 0}}

test listing-1.6 {rows after extraction and of another cell are not this listing's} -body {
    set misses [dict create gain {tt +12.0%}]
    list [::bhaws::compare::listing ifamp extracted $misses {gain} {bhaws:compare_ifamp_gain} 1 0.10] \
        [::bhaws::compare::listing ifamp schematic {} {gain} {bhaws:compare_ifamp_light_gain} 1 0.05]
} -result {{{{NOT LISTED bhaws:compare_ifamp_extracted_gain: +12.0% at tt}} 1} {{{every figure within 5% at every corner}} 0}}

test listing-1.7 {keys of a pending file: comments and blank lines skipped, a missing file lists none} -body {
    set file [file join $runs pending]
    set channel [open $file w]
    puts $channel "# rows\n\nbhaws:compare_ifamp_gain   +5.1% at tt\nifamp:spec:window_s11  reason"
    close $channel
    list [::bhaws::compare::pending_keys $file] [::bhaws::compare::pending_keys [file join $runs no_pending]]
} -result {{bhaws:compare_ifamp_gain ifamp:spec:window_s11} {}}

# ------------------------------------------------------------------------------
# decks against closed forms
# ------------------------------------------------------------------------------

# The decks run on a linear stand-in of the cell: transistors as a
# transconductance and a resistance, VCAS an ideal source, the bench's
# 50 ohm source and a load of 0.43 pF, from a bench circuit of the case's
# own. Every figure then has a closed form.
set spec    [::bhaws::spec::read specs/ifamp.tcl]
set params  [::bhaws::schematic::read_params design/ifamp/ifamp_params.tcl]
set library [::bhaws::lut::library sky130A]
set corner  [dict get $spec corners tt]
set linear  [file join $cases compare_linear.spice]
set texts   [::bhaws::compare::decks $spec $params [file join $cases compare_linear_bench] $linear $library $corner]
set measured [::bhaws::compare::simulate $texts [file join $runs linear] 3 {
    ac      {gain f3db_mhz miller rin_ohm loop_pole_mhz}
    output  {out_pole_mhz}
    cascode {rout_cascode_kohm}
}]

# closed forms
set two_pi [expr {2 * acos(-1)}]
set gm1 0.05;  set g1 [expr {1 / 500.0}]
set gm2 0.06;  set g2 [expr {1 / 300.0}]
set gs [expr {1 / 50.0}];  set gx [expr {1 / 2000.0}];  set gf [expr {1 / 600.0}]
set cload [expr {0.40e-12 + 30e-15}]
set rcas [expr {500.0 + 300.0 + $gm2 * 300.0 * 500.0}]
set gm_cascode [expr {$gm1 * ($gm2 + $g2) / ($gm2 + $g2 + $g1)}]
set go [expr {1 / 300.0 + 1 / $rcas}]
proc loop_gain {f} {
    global gm_cascode gf go cload two_pi
    c_div [c [expr {$gm_cascode - $gf}]] [c [expr {$go + $gf}] [expr {$two_pi * $f * $cload}]]
}
proc input_impedance {f} {
    global gx gf
    set a [loop_gain $f]
    c_div [c 1.0] [c [expr {$gx + $gf * (1 + [lindex $a 0])}] [expr {$gf * [lindex $a 1]}]]
}

# a single pole fp read 3 dB below its 10 MHz value
proc edge_of {fp} {
    expr {$fp * sqrt(1 + 2 * pow(10e6 / $fp, 2))}
}

test decks-1.1 {cascode output resistance is ro1 + ro2 + gm2 ro2 ro1} -body {
    near [dict get $measured rout_cascode_kohm] [expr {$rcas / 1000}] 1e-4
} -result ok

test decks-1.2 {the loop pole is that of v(OUT)/v(IN), (Go + Gf)/(2 pi C)} -body {
    near [dict get $measured loop_pole_mhz] [expr {[edge_of [expr {($go + $gf) / ($two_pi * $cload)}]] / 1e6}] 2e-3
} -result ok

test decks-1.3 {Rin is the real part of Zin at 1 MHz} -body {
    near [dict get $measured rin_ohm] [lindex [input_impedance 1e6] 0] 1e-4
} -result ok

test decks-1.4 {the gain is |2 v(OUT)/v(S)| at 10 MHz} -body {
    set zin [input_impedance 10e6]
    set t [c_div [c_mul [loop_gain 10e6] $zin] [c_add $zin [c 50.0]]]
    near [dict get $measured gain] [expr {2 * [c_abs $t]}] 1e-4
} -result ok

test decks-1.5 {the Miller factor is 1 + |v(X)/v(IN)| at 10 MHz} -body {
    # v(X)/v(IN) = -(gm1 + g2 A)/(gm2 + g2 + g1), with v(OUT) = -A v(IN)
    set top [c_add [c $gm1] [c_mul [c $g2] [loop_gain 10e6]]]
    near [dict get $measured miller] [expr {1 + [c_abs [c_div $top [c [expr {$gm2 + $g2 + $g1}]]]]}] 1e-4
} -result ok

test decks-1.6 {edge of T and output pole: one pole D0/(2 pi C Gi) without Cin} -body {
    set gi [expr {$gs + $gx + $gf}]
    set d0 [expr {$gi * ($go + $gf) + $gf * ($gm_cascode - $gf)}]
    set expected [expr {[edge_of [expr {$d0 / ($two_pi * $cload * $gi)}]] / 1e6}]
    list [near [dict get $measured f3db_mhz] $expected 2e-3] [near [dict get $measured out_pole_mhz] $expected 2e-3]
} -result {ok ok}

test decks-1.7 {a netlist without the cascode is an error} -body {
    set netlist [file join $runs no_cascode.spice]
    set channel [open $netlist w]
    puts $channel ".subckt ifamp IN OUT VDD VSS\nXM1 X IN VSS VSS linear_fet\n.ends"
    close $channel
    ::bhaws::compare::cascode_copies $netlist
} -returnCodes error -errorCode {BHAWS COMPARE} -match glob -result {netlist */no_cascode.spice has no instance XM2}

test decks-1.8 {a cascode on a net the copy does not know is an error} -body {
    set netlist [file join $runs odd_net.spice]
    set channel [open $netlist w]
    puts $channel ".subckt ifamp IN OUT VDD VSS\nXM1 X IN VSS VSS linear_fet\nXM2 OUT VCAS Y VSS linear_fet\n.ends"
    close $channel
    ::bhaws::compare::cascode_copies $netlist
} -returnCodes error -errorCode {BHAWS COMPARE} -match glob -result {instance XM2 of */odd_net.spice is on net Y, which the cascode copy does not know}

# ------------------------------------------------------------------------------
# parts at OUT against closed forms
# ------------------------------------------------------------------------------

# The parts deck on a stand-in of resistors, capacitors and controlled
# sources: the cascode shows M2's drain capacitance and part of the 1 pF
# at X, gds2 (gds1 + jw Cx)/(gm2 + gds2 + gds1 + jw Cx); each resistor
# array half its capacitance; the comparator's stage 20 fF + 5 fF (1 + 4)
# with its output free, 25 fF were the output held.
set parts_texts [::bhaws::compare::decks $spec $params [file join $cases compare_parts_bench] \
    [file join $cases compare_parts.spice] $library $corner]
set parts_measured [::bhaws::compare::simulate $parts_texts [file join $runs parts] 1 \
    [dict create parts {cascode_ff cascode_us mp_ff mp_us rd_ff rd_us rfb_ff rfb_us comparator_ff}]]

proc part_admittance {f} {
    set w [expr {2 * acos(-1) * $f}]
    set g1 [expr {1 / 500.0}]
    set g2 [expr {1 / 300.0}]
    set top [c_mul [c $g2] [c $g1 [expr {$w * 1e-12}]]]
    set y [c_div $top [c [expr {0.06 + $g2 + $g1}] [expr {$w * 1e-12}]]]
    c_add $y [c 0.0 [expr {$w * 150e-15}]]
}

test parts-1.1 {the cascode alone: M2's drain and its share of X} -body {
    set y [part_admittance 10e6]
    list [near [dict get $parts_measured cascode_ff] [expr {[lindex $y 1] / (2 * acos(-1) * 10e6) * 1e15}] 1e-4] \
        [near [dict get $parts_measured cascode_us] [expr {[lindex $y 0] * 1e6}] 1e-4]
} -result {ok ok}

test parts-1.2 {MP, RD and Rfb alone} -body {
    list [near [dict get $parts_measured mp_ff] 80.0 1e-4] [near [dict get $parts_measured mp_us] [expr {1e6 / 6000}] 1e-4] \
        [near [dict get $parts_measured rd_ff] 14.0 1e-4] [near [dict get $parts_measured rd_us] [expr {2e6 / 600}] 1e-4] \
        [near [dict get $parts_measured rfb_ff] 8.0 1e-4] [near [dict get $parts_measured rfb_us] [expr {2e6 / 1200}] 1e-4]
} -result {ok ok ok ok ok ok}

test parts-1.3 {the comparator's stage with its output free} -body {
    near [dict get $parts_measured comparator_ff] 45.0 1e-4
} -result ok

test parts-1.4 {the predicted cascode share of X is the closed form's at low frequency} -body {
    # Cx gds2 G/(G + gds1)^2 against Im(y)/w less Cd2 at 1 kHz
    set net [dict create gm1 0.05 gds1 [expr {1 / 500.0}] gm2 0.06 gmb2 0.0 gds2 [expr {1 / 300.0}] cx 1e-12]
    set g [expr {0.06 + 1 / 300.0}]
    set share [expr {1e-12 * (1 / 300.0) * $g / pow($g + 1 / 500.0, 2)}]
    set y [part_admittance 1e3]
    near $share [expr {[lindex $y 1] / (2 * acos(-1) * 1e3) - 150e-15}] 1e-6
} -result ok

test parts-1.5 {a cell without one of the parts is an error} -body {
    set netlist [file join $runs no_mp.spice]
    set channel [open $netlist w]
    puts $channel ".subckt ifamp IN OUT VDD VSS\nXM1 X IN VSS VSS linear_fet\nXM2 OUT VCAS X VSS linear_fet\n.ends"
    close $channel
    ::bhaws::compare::part_copies $netlist ifamp [::bhaws::ngspice::read_file [file join $cases compare_parts_bench bench_circuit.sp]]
} -returnCodes error -errorCode {BHAWS COMPARE} -match glob -result {netlist */no_mp.spice has no instance of the part mp (XMP)}

# ------------------------------------------------------------------------------
# extracted netlist
# ------------------------------------------------------------------------------

# A project folder with a sign-off run: a report whose committed input is
# the parameter file, and the run's netlist.
proc signoff_run {name netlist_text {hash ""}} {
    set folder [file join $::runs $name]
    file delete -force $folder
    file mkdir [file join $folder build signoff ifamp netlists] [file join $folder design ifamp]
    set params [file join $folder design ifamp ifamp_params.tcl]
    file copy design/ifamp/ifamp_params.tcl $params
    if {$hash eq ""} {
        set hash [::sha2::sha256 -hex -filename $params]
    }
    set channel [open [file join $folder build signoff ifamp report.json] w]
    puts $channel "{\"verdict\": \"OPEN\", \"not_run\": \[\], \"figures\": {}, \"checks\": {\"spec\": {\"items\": \[\]}},\
 \"inputs\": {\"design/ifamp/ifamp_params.tcl\": \"$hash\"}}"
    close $channel
    if {$netlist_text ne "missing"} {
        set channel [open [file join $folder build signoff ifamp netlists ifamp.spice] w]
        puts $channel $netlist_text
        close $channel
    }
    return $folder
}

set extracted_text "* ifamp, extracted\n.subckt ifamp IN OUT VDD VSS\nX0 X IN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.25\n\
Cw0 OUT__label1xn2 VSS 10e-15\nCw1 OUT x__a1 5e-15\nCw2 OUT OUT__label1xn2 3e-15\nCw3 IN__a2 x__a1 7e-15\n\
Cw4 IN VSS 11e-15\nCw5 x__a3 vcas__a4 4e-15\n.ends"

test extracted-1.1 {the wiring at OUT, at IN, from IN to X and at X, pieces of a net joined} -body {
    set folder [signoff_run wiring $extracted_text]
    set netlist [::bhaws::compare::extracted_netlist ifamp $folder]
    dict map {name value} [::bhaws::compare::wiring $netlist ifamp] {format %.3f $value}
} -result {wiring_ff 15.000 wiring_in_ff 11.000 wiring_in_x_ff 7.000 wiring_x_ff 9.000}

test extracted-1.2 {a missing extracted netlist is a one-line error} -body {
    ::bhaws::compare::extracted_netlist ifamp [signoff_run missing missing]
} -returnCodes error -errorCode {BHAWS COMPARE} -match glob -result {no extracted netlist */missing/build/signoff/ifamp/netlists/ifamp.spice; run signoff run signoff/ifamp.toml first}

test extracted-1.3 {a garbled extracted netlist is a one-line error} -body {
    ::bhaws::compare::extracted_netlist ifamp [signoff_run garbled "X0 garbled lines\n+ of no subcircuit"]
} -returnCodes error -errorCode {BHAWS COMPARE} -match glob -result {netlist */garbled/build/signoff/ifamp/netlists/ifamp.spice has no subcircuit ifamp}

test extracted-1.4 {a netlist of other committed inputs is a one-line error} -body {
    ::bhaws::compare::extracted_netlist ifamp [signoff_run other $extracted_text [string repeat 0 64]]
} -returnCodes error -errorCode {BHAWS COMPARE} -match glob -result {the extracted netlist */other/build/signoff/ifamp/netlists/ifamp.spice comes from another commit: its input design/ifamp/ifamp_params.tcl has changed}

test extracted-1.5 {an unended subcircuit and a capacitance that is no number fail} -body {
    set first [signoff_run unended "* ifamp\n.subckt ifamp IN OUT VDD VSS\nCw0 OUT VSS 1e-15"]
    set second [signoff_run bad_value "* ifamp\n.subckt ifamp IN OUT VDD VSS\nCw0 OUT VSS 1e-1x5\n.ends"]
    list [catch {::bhaws::compare::extracted_netlist ifamp $first} one] $one \
        [catch {::bhaws::compare::wiring [file join $second build signoff ifamp netlists ifamp.spice] ifamp} two] $two
} -match glob -result {1 {netlist */unended/build/signoff/ifamp/netlists/ifamp.spice does not end the subcircuit ifamp} 1 {netlist */bad_value/build/signoff/ifamp/netlists/ifamp.spice: capacitor Cw0 has the value '1e-1x5', which is not a number}}

test extracted-1.6 {a netlist without capacitance between nets is no extracted netlist} -body {
    set folder [signoff_run bare "* ifamp\n.subckt ifamp IN OUT VDD VSS\nX0 X IN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.25\n.ends"]
    ::bhaws::compare::wiring [file join $folder build signoff ifamp netlists ifamp.spice] ifamp
} -returnCodes error -errorCode {BHAWS COMPARE} -match glob -result {netlist */bare/build/signoff/ifamp/netlists/ifamp.spice holds no capacitance between nets; it is not an extracted netlist}

# ------------------------------------------------------------------------------
# transconductances against each device alone
# ------------------------------------------------------------------------------

# compare's op deck on the netlist of the schematic at tt, which also
# prints the levels of M1 and M2; then each device alone, as the netlist
# draws it, with its nets held at those levels. compare reads the model's
# gm, which leaves out the source and drain resistances, so the device
# alone is read the same way: central differences at its terminals came
# 1.3% (M1) and 2.8% (M2) lower. M1 and M2 carry one current at gm/ID 16
# and 13.5, so a swap of the two misses by some 17%.
set schematic_netlist [file normalize build/ifamp/ifamp.spice]
set op_text [dict get [::bhaws::compare::decks $spec $params design/ifamp $schematic_netlist $library $corner] op]
set op_text [string map [list "print gm1_ms gm2_ms gmp_ms" \
    "print gm1_ms gm2_ms gmp_ms\nlet level_in = v(in)\nlet level_x = v(xdut.x)\nlet level_cas = v(xdut.vcas)\nlet level_out = v(out)\nprint level_in level_x level_cas level_out"] $op_text]
set op_figures [::bhaws::ngspice::run [file join $runs transistors op] $op_text \
    {gm1_ms gm2_ms level_in level_x level_cas level_out}]

# A device of the netlist alone, its nets held by sources at the levels.
proc device_alone {name levels} {
    set text [regsub -all {\n\+} [::bhaws::ngspice::read_file $::schematic_netlist] { }]
    regexp -line "^$name\\s+\\S+\\s+\\S+\\s+\\S+\\s+\\S+\\s+(.*)$" $text -> rest
    lassign $levels drain gate source
    set lines [list "* $name alone" {*}[::bhaws::resistor::model_lines $::library [::bhaws::resistor::corner_of $::corner]] \
        ".temp [dict get $::corner temp]" \
        "vd d 0 dc $drain" "vg g 0 dc $gate" "vs s 0 dc $source" \
        "x[string tolower $name] d g s 0 $rest" \
        ".control" "op" \
        "let gm_alone_ms = @m.x[string tolower $name].msky130_fd_pr__nfet_01v8\[gm\]*1000" "print gm_alone_ms" ".endc" ".end"]
    set figures [::bhaws::ngspice::run [file join $::runs transistors $name] [join $lines \n]\n gm_alone_ms]
    return [dict get $figures gm_alone_ms]
}

test transistors-1.1 {gm1_ms of compare's op deck is M1 alone at its levels within 1%} -body {
    dict with op_figures {}
    near $gm1_ms [device_alone XM1 [list $level_x $level_in 0]] 0.01
} -result ok

test transistors-1.2 {gm2_ms of compare's op deck is M2 alone at its levels within 1%} -body {
    dict with op_figures {}
    near $gm2_ms [device_alone XM2 [list $level_out $level_cas $level_x]] 0.01
} -result ok

# ------------------------------------------------------------------------------
# failed runs
# ------------------------------------------------------------------------------

proc stand_in {name script} {
    set ::bhaws::ngspice::program [file join $::cases $script]
    try {
        ::bhaws::compare::simulate $::texts [file join $::runs $name] 2
    } on error {message options} {
        return [list [dict get $options -errorcode] $message]
    } finally {
        set ::bhaws::ngspice::program ngspice
    }
    return "simulated"
}

test runs-1.1 {a line that cannot be parsed fails} -body {
    stand_in garbled ngspice_compare_garbled.sh
} -match glob -result {{BHAWS COMPARE} {ngspice run in */garbled/op printed 'gain = 12.0.1', which is not a finite number}}

test runs-1.2 {a figure missing from the runs fails} -body {
    stand_in short ngspice_compare_short.sh
} -match glob -result {{BHAWS COMPARE} {ngspice run in */short/cascode printed no rout_cascode_kohm}}

test runs-1.3 {an ngspice run that fails} -body {
    stand_in exit ngspice_exit.sh
} -match glob -result {{BHAWS COMPARE} {ngspice exited with status 3 in *: Error: stand-in run failed}}

test runs-1.4 {no netlist of the schematic} -setup {
    set folder [file join $runs no_build]
    file mkdir [file join $folder specs] [file join $folder design ifamp] [file join $folder signoff]
    file copy -force specs/ifamp.tcl [file join $folder specs ifamp.tcl]
    file copy -force signoff/ifamp.limits.toml [file join $folder signoff ifamp.limits.toml]
    file copy -force design/ifamp/ifamp_params.tcl [file join $folder design ifamp ifamp_params.tcl]
    cd $folder
} -body {
    ::bhaws::compare::command ifamp
} -cleanup {
    cd $root
} -returnCodes error -errorCode {BHAWS COMPARE} -match glob -result {no netlist */no_build/build/ifamp/ifamp.spice of the schematic; run make first}

cleanupTests
