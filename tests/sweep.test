# ==============================================================================
# sweep.test    sensitivity studies: steps, arithmetic, runs and errors
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set runs  [file join $root runs tests sweep]
lappend auto_path [file join $root lib]
package require bhaws
file delete -force $runs
file mkdir $runs
cd $root

# ------------------------------------------------------------------------------
# helpers
# ------------------------------------------------------------------------------

proc write_text {file text} {
    file mkdir [file dirname $file]
    set channel [open $file w]
    puts -nonewline $channel $text
    close $channel
    return $file
}

proc read_text {file} {
    set channel [open $file r]
    set text [read $channel]
    close $channel
    return $text
}

proc near {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance * abs($expected)} {
        return ok
    }
    return "[format %.6g $value], expected [format %.6g $expected]"
}

# exit status and output of bin/bhaws, with an environment prefix
proc shell {environment args} {
    set status [catch {exec env {*}$environment [file join $::root bin bhaws] {*}$args 2>@1} output options]
    regsub {\nchild process exited abnormally$} $output {} output
    return [list [expr {$status ? [lindex [dict get $options -errorcode] 2] : 0}] $output]
}

proc sweep {args} {
    return [shell {} sweep {*}$args -runs $::runs]
}

proc last_line {text} {
    return [lindex [split [string trim $text] \n] end]
}

# signoff sim into a log; it exits with 1 when a row is missed, as the
# window rows are at tt and 1.89 V, and its figures still stand.
proc signoff_sim {log args} {
    try {
        exec signoff sim {*}$args > $log 2>@1
    } trap CHILDSTATUS {- options} {
        set status [lindex [dict get $options -errorcode] 2]
        if {$status != 1 || [regexp -line {^row \S+, not measured} [read_text $log]]} {
            error "signoff sim exited with $status; see $log"
        }
    }
}

proc sweep_error {args} {
    try {
        {*}$args
    } trap {BHAWS SWEEP} message {
        return $message
    }
    return "no error"
}

# values.csv of signoff with the six figures at tt, one line changed
proc values_file {name {from ""} {to ""}} {
    set text "row,where,value,unit,netlist
gain,tt,21.594,dB,schematic
gain_mismatch,tt sample 1,21.6,dB,schematic
f3db,tt,1726.6,MHz,schematic
peaking,tt,0.0,dB,schematic
s11,tt,-21.067,dB,schematic
nf,tt,3.5374,dB,schematic
idd,tt,4.8682,mA,schematic
window_gain,tt offset=-0.05 vdd=1.71,19.257,dB,schematic
"
    if {$from ne ""} {
        set text [string map [list $from $to] $text]
    }
    return [write_text [file join $::runs values $name.csv] $text]
}

# ------------------------------------------------------------------------------
# steps
# ------------------------------------------------------------------------------

test sweep-1.1 {an odd count: the middle step is the design point exactly} -body {
    set factors [::bhaws::sweep::factors 0.5:2 9]
    list [llength $factors] [lindex $factors 0] [lindex $factors 4] [lindex $factors 8]
} -result {9 0.5 1.0 2.0}

test sweep-1.2 {each side is geometric, with its own ratio} -body {
    set factors [::bhaws::sweep::factors 0.5:4 5]
    list [near [expr {[lindex $factors 1] / [lindex $factors 0]}] [expr {sqrt(2)}] 1e-12] \
        [near [expr {[lindex $factors 4] / [lindex $factors 3]}] 2.0 1e-12]
} -result {ok ok}

test sweep-1.3 {an even count straddles the design point} -body {
    set factors [::bhaws::sweep::factors 0.5:2 4]
    list [::bhaws::sweep::centre_pair 4] [near [expr {[lindex $factors 1] * [lindex $factors 2]}] 1.0 1e-12]
} -result {{1 2} ok}

test sweep-1.4 {the pair beside the middle of an odd count} -body {
    list [::bhaws::sweep::centre_pair 9] [::bhaws::sweep::centre_pair 3] [::bhaws::sweep::centre_pair 2]
} -result {{3 5} {0 2} {0 1}}

foreach {name span} {dash 0.5-2 reversed 2:0.5 zero 0:2 word half:2 three 0.5:1:2 above 1.2:2} {
    test sweep-1.5.$name "a garbled span: $span" -body {
        sweep_error ::bhaws::sweep::factors $span 9
    } -match glob -result "span '$span' *"
}

foreach steps {1 2.5 x} {
    test sweep-1.6.$steps "a step count of $steps" -body {
        sweep_error ::bhaws::sweep::factors 0.5:2 $steps
    } -result "step count '$steps' is not an integer of at least 2"
}

# ------------------------------------------------------------------------------
# sensitivity arithmetic
# ------------------------------------------------------------------------------

# y = 3 p^0.7 gives 0.7 exactly; in dB, 20 log10 y gives 20 x 0.7 x
# log10(2) = 4.2144 dB per doubling.
proc power {p} { expr {3.0 * pow($p, 0.7)} }

test sweep-2.1 {a power law gives its exponent} -body {
    near [::bhaws::sweep::sensitivity log [list 0.8 [power 0.8]] [list 1.25 [power 1.25]]] 0.7 1e-12
} -result ok

test sweep-2.2 {the same law in dB, per doubling} -body {
    near [::bhaws::sweep::sensitivity db [list 0.8 [expr {20 * log10([power 0.8])}]] \
        [list 1.25 [expr {20 * log10([power 1.25])}]]] [expr {20 * 0.7 * log10(2)}] 1e-12
} -result ok

test sweep-2.3 {a falling and a rising figure have opposite signs} -body {
    list [expr {[::bhaws::sweep::sensitivity log {0.8 2.0} {1.25 1.0}] < 0}] \
        [expr {[::bhaws::sweep::sensitivity log {0.8 1.0} {1.25 2.0}] > 0}]
} -result {1 1}

test sweep-2.4 {the steps in either order give the same value} -body {
    set forward  [::bhaws::sweep::sensitivity db {0.8 20.0} {1.25 22.0}]
    set backward [::bhaws::sweep::sensitivity db {1.25 22.0} {0.8 20.0}]
    list [near $backward $forward 1e-12] [expr {$forward > 0}]
} -result {ok 1}

test sweep-2.5 {equal parameter values have no sensitivity} -body {
    sweep_error ::bhaws::sweep::sensitivity log {1.0 2.0} {1.0 3.0}
} -result {sensitivity between parameter values 1.0 and 1.0}

test sweep-2.6 {a logarithmic sensitivity of a negative figure} -body {
    sweep_error ::bhaws::sweep::sensitivity log {0.8 -2.0} {1.25 3.0}
} -result {a logarithmic sensitivity of figures -2.0 and 3.0, not both positive}

test sweep-2.7 {verdicts against the thesis} -body {
    list [lindex [::bhaws::sweep::verdict Rfb gain_db 3.7] 0] [lindex [::bhaws::sweep::verdict Rfb gain_db -0.1] 0] \
        [lindex [::bhaws::sweep::verdict Rs gain_db -1.0] 0] [lindex [::bhaws::sweep::verdict M1 gain_db 1.0] 0]
} -result {agrees differs agrees {not stated}}

# ------------------------------------------------------------------------------
# values of a step
# ------------------------------------------------------------------------------

test sweep-3.1 {the six figures at the corner, samples and conditions left out} -body {
    ::bhaws::sweep::step_figures [values_file plain] tt ""
} -result {gain_db 21.594 f3db_mhz 1726.6 peaking_db 0.0 s11_db -21.067 nf_db 3.5374 idd_ma 4.8682}

test sweep-3.2 {the figures of a step with a bench parameter} -body {
    set file [values_file at "gain,tt," "gain,tt rsource=100.0,"]
    set text [string map {",tt," ",tt rsource=100.0,"} [read_text $file]]
    write_text $file $text
    dict get [::bhaws::sweep::step_figures $file tt rsource=100] gain_db
} -result 21.594

test sweep-3.3 {a missing figure} -body {
    sweep_error ::bhaws::sweep::step_figures [values_file missing "nf,tt,3.5374,dB,schematic\n" ""] tt ""
} -match glob -result {*missing.csv: no value of nf at tt}

test sweep-3.4 {a value that is not a number} -body {
    sweep_error ::bhaws::sweep::step_figures [values_file garbled "idd,tt,4.8682" "idd,tt,4.86x"] tt ""
} -match glob -result {*garbled.csv: idd at tt is '4.86x', not a number}

test sweep-3.5 {a short line} -body {
    sweep_error ::bhaws::sweep::step_figures [values_file short "nf,tt,3.5374,dB,schematic" "nf,tt,3.5374"] tt ""
} -match glob -result {*short.csv: line 'nf,tt,3.5374' has 3 fields, not 5}

test sweep-3.6 {a header that is not signoff's} -body {
    sweep_error ::bhaws::sweep::step_figures [values_file header "row,where,value" "figure,where,value"] tt ""
} -match glob -result {*header.csv: header 'figure,where,value,unit,netlist' is not row,where,value,unit,netlist}

test sweep-3.7 {a missing values file} -body {
    sweep_error ::bhaws::sweep::step_figures [file join $runs values absent.csv] tt ""
} -match glob -result {no values file */absent.csv}

# ------------------------------------------------------------------------------
# scaled designs
# ------------------------------------------------------------------------------

set params [::bhaws::schematic::read_params design/ifamp/ifamp_params.tcl]
set design [dict create resistors [::bhaws::resistor::table tt] supply 1.8 rsource 50 cpad 0.4e-12]

test sweep-4.1 {widths in whole fingers, the value as drawn} -body {
    set step [::bhaws::sweep::scaled $params $design M1 1.19]
    set fingers [dict get $step params m1 fingers]
    list $fingers [dict get $step value] [near [dict get $step realised] [expr {$fingers / 268.0}] 1e-12]
} -result {319 1595.0 ok}

# By hand from the table's row of the 2.85 um width, R(l) = r_fixed +
# r_length l per segment: RFB is two segments in parallel, RREF two in
# series, and the VCAS divider three segments over five of one size.
lassign [dict get [::bhaws::resistor::table tt] 2.85] r_fixed r_length

# A segment of 10.10 um is 143.22 + 113.901 x 10.10 = 1293.6 ohm at tt;
# twice that needs 21.457 um, drawn as 21.45.
test sweep-4.2 {a resistor on the 0.05 um grid, the value from the table} -body {
    set step [::bhaws::sweep::scaled $params $design Rfb 2.0]
    set sizes [dict get $step params rfb]
    list [dict get $sizes segment_length] [near [dict get $step value] [expr {($r_fixed + $r_length * 21.45) / 2}] 1e-12] \
        [near [dict get $step realised] 2.0 0.01]
} -result {21.45 ok ok}

test sweep-4.3 {the load current goes as one over Rref} -body {
    set step [::bhaws::sweep::scaled $params $design Iload 2.0]
    set before [expr {2 * ($r_fixed + $r_length * [dict get $params rref segment_length])}]
    list [dict get $params rref segments] [dict get $params rref joined] \
        [near [dict get $step realised] [expr {$before / [dict get $step value]}] 1e-12] \
        [near [dict get $step value] [expr {$before / 2}] 0.01]
} -result {2 series ok ok}

test sweep-4.4 {the divider ratio, at its total resistance} -body {
    set step [::bhaws::sweep::scaled $params $design VCAS 0.9]
    list [dict get $params rcas_top segments] [dict get $params rcas_bottom segments] \
        [near [dict get $step value] [expr {0.9 * 1.8 * 5 / 8.0}] 0.005]
} -result {3 5 ok}

test sweep-4.5 {a divider ratio above the supply} -body {
    sweep_error ::bhaws::sweep::scaled $params $design VCAS 2.0
} -result {VCAS at a factor of 2 would lie above the supply}

test sweep-4.6 {a bench parameter is handed to signoff} -body {
    list [dict get [::bhaws::sweep::scaled $params $design Cpad 2.0] at] \
        [dict get [::bhaws::sweep::scaled $params $design Cpad 2.0] value] \
        [dict get [::bhaws::sweep::scaled $params $design Rs 0.5] at]
} -result {cpad=8e-13 0.8 rsource=25}

# ------------------------------------------------------------------------------
# bad input
# ------------------------------------------------------------------------------

test sweep-5.1 {an unknown design} -body {
    sweep nodesign -param Rfb -span 0.5:2 -steps 9
} -result {1 {bhaws: unknown design 'nodesign': no signoff/nodesign.toml}}

test sweep-5.2 {an unknown parameter lists the known ones} -body {
    sweep ifamp -param Rgate -span 0.5:2 -steps 9
} -result {1 {bhaws: unknown parameter 'Rgate'; known: Rfb, RD, Rx, VCAS, Iload, M1, M2, MP, Rs, Cpad}}

test sweep-5.3 {a garbled span through the shell} -body {
    sweep ifamp -param Rfb -span 2:0.5 -steps 9
} -result {1 {bhaws: span '2:0.5' must hold the design point: 0 < A < 1 < B}}

test sweep-5.4 {a step count that is not an integer} -body {
    sweep ifamp -param Rfb -span 0.5:2 -steps 4.5
} -result {1 {bhaws: step count '4.5' is not an integer of at least 2}}

test sweep-5.5 {a corner that is not in the configuration} -body {
    sweep ifamp -param Rfb -span 0.5:2 -steps 9 -corner nocorner
} -result {1 {bhaws: no corner 'nocorner' in the configuration; known: tt, ss_hot, ff_cold}}

test sweep-5.6 {an unknown option} -body {
    sweep ifamp -param Rfb -span 0.5:2 -steps 9 -seed 3
} -match glob -result {1 {bhaws: unknown option '-seed'; known: *}}

# ------------------------------------------------------------------------------
# runs
# ------------------------------------------------------------------------------

# The design's own sweep; its middle step must be the design as it stands.
test sweep-6.1 {Rfb over 0.5 to 2 in 9 steps} -body {
    lassign [sweep ifamp -param Rfb -span 0.5:2 -steps 9] status output
    lassign [::bhaws::sweep::read_table [file join $runs ifamp-Rfb table.tsv]] header rows
    set middle [lindex $rows 4]
    list $status [llength $rows] [lindex $middle 1] [format %.2f [lindex $middle 2]] \
        [llength [regexp -all -inline -line {^step \d of 9, factor} $output]] \
        [regexp -line {^  gain_db\s+\+\S+ dB per doubling\s+agrees} $output]
} -result {0 9 1.0 646.81 9 1}

test sweep-6.2 {the middle step against signoff on the design's own netlist} -body {
    lassign [::bhaws::sweep::read_table [file join $runs ifamp-Rfb table.tsv]] header rows
    set found [lindex $rows 4 4]
    file delete -force [file join $runs design]
    signoff_sim [file join $runs design.log] signoff/ifamp.toml ac noise op --schematic --corner tt --samples 0 -j 4 \
        --out [file join $runs design]
    set design [::bhaws::sweep::step_figures [file join $runs design spec values.csv] tt ""]
    lmap figure {gain_db f3db_mhz s11_db nf_db idd_ma} {near [dict get $found $figure] [dict get $design $figure] 1e-6}
} -result {ok ok ok ok ok}

# Second simulation: Rfb 1% either side by its segment length, found here
# from the table's head and body resistance, in two ac runs.
test sweep-6.3 {the gain sensitivity to Rfb against two runs at Rfb +-1%} -body {
    lassign [::bhaws::sweep::read_table [file join $runs ifamp-Rfb table.tsv]] header rows
    set swept [lindex [lindex [::bhaws::sweep::sensitivities Rfb $rows] 0] 1]
    lassign [dict get [::bhaws::resistor::table tt] 2.85] r_fixed r_length
    set length [dict get $params rfb segment_length]
    set segment [expr {$r_fixed + $r_length * $length}]
    set gains {}
    foreach side {low high} scale {0.99 1.01} {
        set new_length [format %.4f [expr {($segment * $scale - $r_fixed) / $r_length}]]
        set text [regsub -all -line {^(XRFB\d .* L=)\S+} [read_text build/ifamp/ifamp.spice] "\\1$new_length"]
        set netlist [write_text [file join $runs rfb_$side ifamp.spice] $text]
        signoff_sim [file join $runs rfb_$side.log] signoff/ifamp.toml ac noise op --schematic --corner tt --samples 0 -j 4 \
            -D netlist=[file normalize $netlist] --out [file join $runs rfb_$side sim]
        lappend gains [dict get [::bhaws::sweep::step_figures [file join $runs rfb_$side sim spec values.csv] tt ""] gain_db]
    }
    set local [expr {([lindex $gains 1] - [lindex $gains 0]) / (log(1.01 / 0.99) / log(2))}]
    near $swept $local 0.20
} -result ok

test sweep-6.4 {failed steps: the others still print, the last table stays} -body {
    set table [file join $runs ifamp-VCAS table.tsv]
    write_text $table "last table\n"
    lassign [sweep ifamp -param VCAS -span 0.5:2 -steps 5] status output
    list $status [regexp -all -line {^step \d of 5, factor \S+ failed: VCAS at a factor of \S+ would lie above the supply$} $output] \
        [regexp -all -line {^step \d of 5, factor \S+ gain} $output] [last_line $output] [read_text $table]
} -result {1 1 4 {bhaws: 1 of 5 steps failed (step 5); the last table of this sweep is left in place} {last table
}}

test sweep-6.5 {a bench run that fails} -body {
    set stubs [file join $cases signoff_exit]
    lassign [shell [list PATH=$stubs:$::env(PATH)] sweep ifamp -param RD -span 0.5:2 -steps 3 -runs $runs] status output
    list $status [regexp -all -line {^step \d of 3, factor \S+ failed: exit 4: SIGNOFF ERROR: stand-in run failed$} $output] [last_line $output] \
        [file exists [file join $runs ifamp-RD table.tsv]]
} -result {1 3 {bhaws: 3 of 3 steps failed (steps 1, 2, 3); the last table of this sweep is left in place} 0}

# GIT_DIR on a folder that does not exist makes the tree no checkout to
# git, as a tree without .git is; the stand-in signoff fails each step.
test sweep-6.7 {a tree that is no checkout is swept, its commit named none} -body {
    set stubs [file join $cases signoff_exit]
    lassign [shell [list PATH=$stubs:$::env(PATH) GIT_DIR=[file join $runs no_checkout .git]] \
        sweep ifamp -param RD -span 0.5:2 -steps 3 -runs [file join $runs no_checkout]] status output
    set ::env(GIT_DIR) [file join $runs no_checkout .git]
    set named [::bhaws::sweep::commit_name]
    unset ::env(GIT_DIR)
    list $status [regexp -all -line {^step \d of 3, factor \S+ failed: exit 4: SIGNOFF ERROR: stand-in run failed$} $output] \
        [string match *commit* $output] $named
} -result {1 3 0 none}

test sweep-6.6 {a table with a garbled line is refused} -body {
    set text [read_text [file join $runs ifamp-Rfb table.tsv]]
    set file [write_text [file join $runs garbled table.tsv] [regsub {\n5\t1.0\t} $text "\n5\t1.0x\t"]]
    sweep_error ::bhaws::sweep::read_table $file
} -match glob -result {*garbled/table.tsv: field '1.0x' of line * is not a number}

cleanupTests
