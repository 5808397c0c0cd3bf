# ==============================================================================
# datasheet.test    bhaws datasheet: tables, check, bad input and plots
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root    [file dirname [file dirname [file normalize [info script]]]]
set cases   [file join $root tests cases]
set fixture [file join $cases datasheet ifamp]
set runs    [file join $root runs tests datasheet]
lappend auto_path [file join $root lib]
package require bhaws
file delete -force $runs
file mkdir $runs
cd $root

set corner_names {tt ss_hot ff_cold}

# ------------------------------------------------------------------------------
# helpers
# ------------------------------------------------------------------------------

proc read_text {file} {
    set channel [open $file r]
    fconfigure $channel -encoding utf-8
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {file text} {
    file mkdir [file dirname $file]
    set channel [open $file w]
    fconfigure $channel -encoding utf-8 -translation lf
    puts -nonewline $channel $text
    close $channel
    return $file
}

# A copy of the fixture run under runs, with each {file from to} replaced
# once in its text.
proc run_copy {name args} {
    set folder [file join $::runs $name]
    file delete -force $folder
    file copy $::fixture $folder
    foreach {file from to} $args {
        set path [file join $folder $file]
        set text [read_text $path]
        if {[string first $from $text] < 0} {
            error "$file holds no '$from'"
        }
        write_text $path [string map [list $from $to] $text]
    }
    return $folder
}

proc fixture_run {{folder ""}} {
    if {$folder eq ""} {
        set folder $::fixture
    }
    return [::bhaws::datasheet::read_run $folder $::corner_names]
}

# a model check file of the form that bhaws model writes
proc model_file {name} {
    return [write_text [file join $::runs $name ifamp_check.tsv] \
        "figure\tunit\tmodel\ttransistors\tdifference\ttolerance\tverdict\ngain_db\tdB\t21.300\t21.330\t-0.030\t0.3\tpass\n"]
}

# The datasheet text of a run, from the project's own views; the plots are
# named and not drawn.
proc doc_text {run} {
    set configuration [::bhaws::bench::configuration signoff/ifamp.toml]
    set context [dict create cell ifamp run $run tables [::bhaws::datasheet::run_tables ifamp $run] \
        corners [::bhaws::datasheet::corners [dict get $configuration includes]] \
        pins [::bhaws::datasheet::pins design/ifamp/ifamp.sym lef/ifamp.lef ifamp] \
        params [::bhaws::schematic::read_params design/ifamp/ifamp_params.tcl] \
        conditions [::bhaws::datasheet::test_conditions design/ifamp/bench_circuit.sp] \
        model [::bhaws::datasheet::read_model_check [model_file doc]] model_file build/model/ifamp_check.tsv \
        pending [read_text signoff/pending] commit 0000000 \
        images {gain ifamp_gain.png s11 ifamp_s11.png nf ifamp_nf.png} layout_image ifamp_layout.png]
    return [::bhaws::datasheet::document $context]
}

# differences of a datasheet text against the fixture run
proc differences {text {run ""}} {
    if {$run eq ""} {
        set run [fixture_run]
    }
    return [::bhaws::datasheet::differences $text datasheet.rst [::bhaws::datasheet::run_tables ifamp $run]]
}

# the rows of one table of the fixture run whose first cell is key
proc table_row {name key} {
    foreach table [::bhaws::datasheet::run_tables ifamp [fixture_run]] {
        if {[dict get $table name] eq $name} {
            return [lsearch -inline -index 0 -exact [dict get $table rows] $key]
        }
    }
    return "no table $name"
}

# Status, line count and output of bin/bhaws, and whether the committed
# datasheet and the sentinel file are as they were.
proc shell {args} {
    set committed [file join $::root doc ifamp.rst]
    set before [expr {[file exists $committed] ? [read_text $committed] : "absent"}]
    set sentinel [write_text [file join $::runs out ifamp.rst] "sentinel\n"]
    set status [catch {exec [file join $::root bin bhaws] datasheet {*}$args 2>@1} output]
    set output [regsub {\nchild process exited abnormally$} $output {}]
    set after [expr {[file exists $committed] ? [read_text $committed] : "absent"}]
    set kept [expr {$before eq $after && [read_text $sentinel] eq "sentinel\n"}]
    return [list $status [llength [split $output \n]] $kept $output]
}

# ------------------------------------------------------------------------------
# reading the run
# ------------------------------------------------------------------------------

test datasheet-1.1 {rows of the fixture run and their kinds} -body {
    set run [fixture_run]
    lmap name [dict get $run names] {list $name [dict get $run rows $name kind]}
} -result {{gain nominal} {gain_mismatch mismatch} {f3db nominal} {peaking nominal} {s11 nominal} {nf nominal} {idd nominal} {window_gain window} {window_cascode window} {window_load window}}

test datasheet-1.2 {levels of the op logs} -body {
    dict get [fixture_run] levels tt
} -result {in_v 7.5177809519e-01 out_v 1.0093525362e+00 out_shift_v_per_v -5.970900000e+00}

# Unequal values in both orders, for a lower and an upper limit.
test datasheet-1.3 {worst sample, least first and last, at least} -body {
    set row {relation at_least bound 18 places {{tt 1 21.5} {tt 2 20.1} {tt 3 22.0}}}
    set reversed [dict replace $row places [lreverse [dict get $row places]]]
    list [::bhaws::datasheet::worst_places $row] [::bhaws::datasheet::worst_places $reversed] \
        [format %.2f [::bhaws::datasheet::margin $row]] [format %.2f [::bhaws::datasheet::margin $reversed]]
} -result {2 2 2.10 2.10}

test datasheet-1.4 {worst place, greatest first and last, at most} -body {
    set row {relation at_most bound -10 places {{ss_hot {} -12.0} {tt {} -17.6} {ff_cold {} -18.1}}}
    set reversed [dict replace $row places [lreverse [dict get $row places]]]
    list [::bhaws::datasheet::worst_places $row] [::bhaws::datasheet::worst_places $reversed] \
        [format %.2f [::bhaws::datasheet::margin $row]] [format %.2f [::bhaws::datasheet::margin $reversed]]
} -result {ss_hot ss_hot 2.00 2.00}

test datasheet-1.5 {equal values at every corner are worst at every corner} -body {
    table_row run-corners ``peaking``
} -result [list ``peaking`` {largest rise of 2\*v(OUT)/v(S) above its 10 MHz value, 10 MHz to 5 GHz} \
    "0.00 dB" "0.00 dB" "0.00 dB" "\u2264 1 dB" "every corner" "1.00 dB"]

test datasheet-1.6 {a nominal row over the corners} -body {
    table_row run-corners ``s11``
} -result [list ``s11`` {worst input reflection against 50 ohm, 1 MHz to 500 MHz} \
    "\u221218.12 dB" "\u221217.63 dB" "\u221212.02 dB" "\u2264 \u221210 dB" ss_hot "2.02 dB"]

# Min and Max of the corners table over unequal values, with the least
# last, first and in the middle, and the greatest likewise.
test datasheet-1.6b {Min and Max of a nominal row whichever corner holds them} -body {
    set found {}
    foreach places {
        {{tt {} 20.0} {ss_hot {} 22.0} {ff_cold {} 18.0}}
        {{ff_cold {} 18.0} {ss_hot {} 22.0} {tt {} 20.0}}
        {{tt {} 20.0} {ff_cold {} 18.0} {ss_hot {} 22.0}}
    } {
        set run [fixture_run]
        dict set run rows gain places $places
        foreach table [::bhaws::datasheet::run_tables ifamp $run] {
            if {[dict get $table name] eq "run-corners"} {
                lappend found [lrange [lsearch -inline -index 0 -exact [dict get $table rows] ``gain``] 2 4]
            }
        }
    }
    set found
} -result {{{18.00 dB} {20.00 dB} {22.00 dB}} {{18.00 dB} {20.00 dB} {22.00 dB}} {{18.00 dB} {20.00 dB} {22.00 dB}}}

# By hand from the ten samples of values.csv.
test datasheet-1.7 {mean and sample standard deviation of gain_mismatch} -body {
    set values {21.29745 21.34293 21.3688 21.33352 21.34428 21.3289 21.31197 21.31279 21.33408 21.32001}
    set mean [expr {(21.29745 + 21.34293 + 21.3688 + 21.33352 + 21.34428 + 21.3289 + 21.31197 + 21.31279 + 21.33408 + 21.32001) / 10.0}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) * ($value - $mean)}]
    }
    set row [table_row run-mismatch ``gain_mismatch``]
    list [expr {[lindex $row 3] eq "[format %.2f $mean] dB"}] [expr {[lindex $row 4] eq "[format %.3f [expr {sqrt($squares / 9)}]] dB"}] $row
} -result [list 1 1 [list ``gain_mismatch`` tt 10 "21.33 dB" "0.020 dB" "21.30 dB" "21.37 dB" "\u2265 18 dB" 1 "3.30 dB"]]

test datasheet-1.8 {the window's worst places and margins} -body {
    lmap key {``window_gain`` ``window_cascode`` ``window_load``} {lrange [table_row run-window-limits $key] 3 4}
} -result [list [list "ff_cold, \u221250 mV, 1.71 V" "0.52 dB"] [list "ss_hot, 50 mV, 1.89 V" "0.070 V"] [list "ff_cold, \u221250 mV, 1.71 V" "0.089 V"]]

test datasheet-1.9 {levels, layout and verdict rows} -body {
    list [table_row run-levels tt] [table_row run-layout ``ifamp.area_um2``] [table_row run-checks verdict]
} -result [list [list tt 0.752 1.009 "\u22125.97"] [list ``ifamp.area_um2`` "10634 \u00b5m\u00b2" "area of the cell's outline"] \
    {verdict PASS {32 of 32} {every check was run}}]

# A clone without the locked limits beside it: the lock check is not
# applicable, and the tables are those of the run whose lock passed.
test datasheet-1.13 {the lock check is not quoted, whatever its status} -body {
    set text [read_text [file join $fixture report.json]]
    set start [string first {"lock": } $text]
    set end [string first {"drc": } $text]
    set lock {"lock": {"status": "n/a", "seconds": 0.0, "items": [], "figures": {}, "notes": ["no locked limits beside the project"]},
  }
    set folder [run_copy no_lock report.json [string range $text $start [expr {$end - 1}]] $lock]
    set with [::bhaws::datasheet::run_tables ifamp [fixture_run]]
    set without [::bhaws::datasheet::run_tables ifamp [fixture_run $folder]]
    list [expr {$with eq $without}] [lsearch -index 0 -exact [dict get [lindex $with end] rows] ``lock``]
} -result {1 -1}

test datasheet-1.10 {printed numbers: minus sign, no negative zero, limits} -body {
    list [::bhaws::datasheet::number -0.001 2] [::bhaws::datasheet::number -1.006 2] [::bhaws::datasheet::quantity 1276.506 MHz] \
        [::bhaws::datasheet::limit_text {relation at_most bound -10 unit dB}]
} -result [list 0.00 "\u22121.01" "1276.5 MHz" "\u2264 \u221210 dB"]

test datasheet-1.11 {a unit without a printed form} -body {
    ::bhaws::datasheet::quantity 1 kohm
} -returnCodes error -errorCode {BHAWS DATASHEET} -result {no printed form for the unit 'kohm'; known: dB, MHz, mA, V, um2, fF}

# ------------------------------------------------------------------------------
# document and check
# ------------------------------------------------------------------------------

# The bench circuit's load and reference, from a copy of the design's
# bench circuit beside a copy of the replica's parameter file; a circuit
# without the stage or the replica, and a replica without its ratio, fail.
proc conditions_of {name circuit {replica ""}} {
    set folder [file join $::runs conditions $name]
    file delete -force $folder
    write_text [file join $folder ifamp bench_circuit.sp] $circuit
    if {$replica ne ""} {
        write_text [file join $folder ifamp_ref ifamp_ref_params.tcl] $replica
    }
    try {
        return [::bhaws::datasheet::test_conditions [file join $folder ifamp bench_circuit.sp]]
    } on error {message options} {
        return [list [lindex [dict get $options -errorcode] end] $message]
    }
}

test datasheet-1.9 {the load, the reference and the driver's low-pass of the bench circuit, and their errors} -body {
    set circuit [read_text design/ifamp/bench_circuit.sp]
    set replica [read_text design/ifamp_ref/ifamp_ref_params.tcl]
    set good [conditions_of good $circuit $replica]
    list [dict get $good stage] [dict get $good reference] [dict get $good ratio] [dict get $good cpad] \
        [dict get $good lowpass_ohm] [dict get $good lowpass_farad] \
        [conditions_of no_lowpass [regsub -line {^\.param lowpass_ohm=.*$} $circuit {}] $replica] \
        [conditions_of no_stage [regsub -line {^xload .*$} $circuit {}] $replica] \
        [conditions_of no_replica [regsub -line {^xreference .*$} $circuit {}] $replica] \
        [conditions_of no_ratio $circuit [regsub -line {^set ratio .*$} $replica {}]] \
        [conditions_of no_file $circuit]
} -match glob -result {preamp ifamp_ref 4 0.40e-12 10e3 16e-12 {DATASHEET {*/no_lowpass/ifamp/bench_circuit.sp gives no lowpass_ohm as a number}} {DATASHEET {*/no_stage/ifamp/bench_circuit.sp has no comparator stage xload from out to ref}} {DATASHEET {*/no_replica/ifamp/bench_circuit.sp has no replica xreference from vq to ref}} {DATASHEET {*/no_ratio/ifamp_ref/ifamp_ref_params.tcl gives no whole ratio of the replica ifamp_ref}} {DATASHEET {*/no_file/ifamp_ref/ifamp_ref_params.tcl gives no whole ratio of the replica ifamp_ref}}}

test datasheet-1.10 {a spec item of one place, as a crossing row has, and of several} -body {
    list [::bhaws::datasheet::item_parts crossing_idd "5.739651 mA (at most 6) at ff_cold temp=85 vdd=1.89"] \
        [::bhaws::datasheet::item_parts gain "20.76 dB (at least 18) at ff_cold; 3 values from 20.76 to 21.91"] \
        [catch {::bhaws::datasheet::item_parts gain "20.76 dB at ff_cold"} message] $message
} -result {{5.739651 mA at_most 6 {ff_cold temp=85 vdd=1.89}} {20.76 dB at_least 18 ff_cold} 1 {report.json: cannot read the spec item of gain: '20.76 dB at ff_cold'}}

test datasheet-1.11 {a crossing row is its own kind, and has no samples} -body {
    list [::bhaws::datasheet::row_kind crossing_idd {{{ff_cold temp=85 vdd=1.89} {} 5.74}}] \
        [::bhaws::datasheet::row_kind window_idd {{{ff_cold offset=0.05 vdd=1.89} {} 6.39}}] \
        [catch {::bhaws::datasheet::row_kind crossing_idd {{ff_cold 3 5.74}}} message] $message
} -result {crossing window 1 {crossing row crossing_idd has samples, which the datasheet has no table for}}

test datasheet-1.12 {the temperature's heading holds one degree sign, whatever the system encoding} -body {
    set heading [lindex [dict get $::bhaws::datasheet::conditions temp] 0]
    list [string equal $heading "Temperature (\u00b0C)"] [string length $heading]
} -result {1 16}

test datasheet-2.1 {the sections of the datasheet} -body {
    set text [doc_text [fixture_run]]
    write_text [file join $runs doc ifamp.rst] $text
    regexp -all -inline -line {^[0-9]+\.[0-9. ]*[A-Z][^.]*$} $text
} -result {{1. Description} {2. Pins} {3. Operating conditions} {4. Electrical characteristics} {4.1 Over the corners} {4.2 Frequency response} {4.3 Mismatch} {5. Driver window} {5.1 Levels and output shift} {5.2 Window} {6. Layout} {7. Views} {8. Sign-off} {9. Open items} {10. This datasheet}}

test datasheet-2.1b {every window row met: the table's span is the stated window} -body {
    set text [doc_text [fixture_run]]
    list [string match "*since every window row holds at each of its places.*" $text] \
        [string match "*measured by ``bhaws window``*" $text]
} -result {1 0}

test datasheet-2.1c {a window row missed: the measured window is stated} -body {
    set run [fixture_run [run_copy window_missed \
        spec/values.csv "window_load,ff_cold offset=-0.05 vdd=1.71,0.43876828603" "window_load,ff_cold offset=-0.05 vdd=1.71,0.34990000000" \
        report.json "\"spec.window_load\": 0.43876828603" "\"spec.window_load\": 0.3499" \
        report.json "\"value\": 0.43876828603" "\"value\": 0.3499"]]
    set text [doc_text $run]
    list [string match "*``window_load`` misses its limit at some of these places*" $text] \
        [string match "*measured by ``bhaws window`` at each corner and supply*" $text] \
        [string match "*since every window row holds*" $text]
} -result {1 1 0}

test datasheet-2.2 {the banner, the run and the commit are named} -body {
    set text [doc_text [fixture_run]]
    list [string match "*Generated by 'bhaws datasheet ifamp'*do not edit.*" $text] \
        [regexp -all {``signoff run signoff/ifamp.toml`` at commit 0000000} $text]
} -result {1 5}

# The check of the text against the run's tables finds nothing, and the
# text's row of s11 reads the fixture's values, typed here by hand.
test datasheet-2.3 {the datasheet agrees with its run} -body {
    set text [doc_text [fixture_run]]
    list [differences $text] \
        [regexp -line "^   \\* - ``s11``\$" $text] \
        [string match "*``s11``\n     - *\n     - \u221218.12 dB\n     - \u221217.63 dB\n     - \u221212.02 dB\n*" $text]
} -result {{} 1 1}

# One unit of the last decimal, or 1% of the value where that is more, is
# the spread of extraction between runs; more is a change.
test datasheet-2.4 {one figure changed by more than 1% fails} -body {
    set text [doc_text [fixture_run]]
    set changed [string map [list "     - 4.43 dB" "     - 4.48 dB"] $text]
    list [expr {$changed ne $text}] [differences $changed]
} -match glob -result [list 1 [list "datasheet.rst table run-corners (line *), row ``nf``, column Max: the datasheet reads '4.48 dB', the run gives '4.43 dB'"]]

test datasheet-2.4.1 {one figure one unit off in its last digit passes} -body {
    set text [doc_text [fixture_run]]
    set changed [string map [list "     - 4.43 dB" "     - 4.44 dB"] $text]
    list [expr {$changed ne $text}] [differences $changed]
} -result {1 {}}

test datasheet-2.4.2 {cells that agree, and cells that do not} -body {
    lmap {first second} [list "1514.9 MHz" "1514.8 MHz" "1514.8 MHz" "1514.9 MHz" "4.43 dB" "4.45 dB" \
            "\u221212.02 dB" "\u221212.01 dB" "\u221212.02 dB" "12.02 dB" 30 31 "0.57 dB" "0.570 dB" "1.0 V" "0.9 mV" \
            "4.87 MHz" "4.83 MHz" "4.87 MHz" "4.82 MHz" "4.82 MHz" "4.87 MHz" "1500.0 MHz" "1514.9 MHz" "1499.0 MHz" "1514.9 MHz"] {
        ::bhaws::datasheet::cells_agree $first $second
    }
} -result {1 1 1 1 0 0 0 0 1 0 0 1 0}

test datasheet-2.5 {one quoted figure deleted fails} -body {
    set text [doc_text [fixture_run]]
    set deleted [regsub -line {^     - 759\.7 fF\n} $text {}]
    list [expr {$deleted ne $text}] [differences $deleted]
} -match glob -result {1 {{datasheet.rst table run-layout (line *), row ``ifamp.wiring_fF``: 2 cells, not 3}}}

test datasheet-2.6 {a row deleted fails} -body {
    set text [doc_text [fixture_run]]
    differences [regsub {   \* - ss_hot\n     - 0.736\n     - 0.988\n     - \u22126.36\n} $text {}]
} -match glob -result {{datasheet.rst table run-levels (line *): no row ss_hot}}

test datasheet-2.7 {a line that cannot be read inside a quoting table fails} -body {
    set text [doc_text [fixture_run]]
    differences [string map [list "     - 0.57 dB" "     - 0.57 dB\n       continued"] $text]
} -returnCodes error -errorCode {BHAWS DATASHEET} -match glob -result {datasheet.rst line *: cannot read '       continued' in table run-corners}

test datasheet-2.8 {a quoting table left out fails} -body {
    set text [doc_text [fixture_run]]
    differences [string map [list ":name: run-levels" ""] $text]
} -result {{datasheet.rst has no table run-levels}}

test datasheet-2.9 {a change of the design without a new datasheet fails} -body {
    set text [doc_text [fixture_run]]
    set folder [run_copy changed_nf report.json 4.4323467983 4.5323467983 spec/values.csv 4.4323467983 4.5323467983]
    differences $text [fixture_run $folder]
} -match glob -result {{datasheet.rst table run-corners (line *), row ``nf``, column Max: the datasheet reads '4.43 dB', the run gives '4.53 dB'} {datasheet.rst table run-corners (line *), row ``nf``, column Margin: the datasheet reads '0.57 dB', the run gives '0.47 dB'}}

test datasheet-2.10 {a table of the run that the datasheet quotes twice fails} -body {
    set text [doc_text [fixture_run]]
    set first [string first ".. list-table::\n   :header-rows: 1\n   :widths: 20 20 20 40\n   :name: run-levels" $text]
    set end [string first "\n\n" $text [string first "   * - ff_cold" $text $first]]
    differences "$text\n[string range $text $first $end]"
} -returnCodes error -errorCode {BHAWS DATASHEET} -match glob -result {datasheet.rst line *: a second table run-levels}

# ------------------------------------------------------------------------------
# bad input
# ------------------------------------------------------------------------------

set out [file join $runs out ifamp.rst]

test datasheet-3.1 {a made-up design} -body {
    shell nosuch -doc $out
} -result {1 1 1 {bhaws: unknown design 'nosuch': no signoff/nosuch.toml}}

test datasheet-3.2 {garbled report.json} -body {
    set folder [run_copy garbled report.json {"verdict": "PASS",} {"verdict": "PASS"}]
    lassign [shell ifamp -run $folder -doc $out -model [model_file garbled]] status count kept message
    list $status $count $kept [string match "bhaws: [file join $runs garbled report.json] is not JSON: unexpected token*" $message]
} -result {1 1 1 1}

test datasheet-3.3 {a truncated report.json} -body {
    set folder [run_copy truncated]
    set file [file join $folder report.json]
    write_text $file [string range [read_text $file] 0 2000]
    shell ifamp -run $folder -doc $out -model [model_file truncated]
} -result [list 1 1 1 "bhaws: [file join $runs truncated report.json] is not JSON"]

test datasheet-3.4 {a row's figure missing from report.json} -body {
    set folder [run_copy no_nf report.json {"spec.nf": 4.4323467983,} {}]
    shell ifamp -run $folder -doc $out -model [model_file no_nf]
} -result [list 1 1 1 "bhaws: [file join $runs no_nf report.json] has no figure spec.nf"]

test datasheet-3.5 {the area missing from report.json} -body {
    set folder [run_copy no_area report.json {"ifamp.area_um2": 10633.84875,} {}]
    shell ifamp -run $folder -doc $out -model [model_file no_area]
} -result {1 1 1 {bhaws: report.json has no figure ifamp.area_um2}}

test datasheet-3.6 {no report.json} -body {
    set folder [run_copy no_report]
    file delete [file join $folder report.json]
    shell ifamp -run $folder -doc $out -model [model_file no_report]
} -result [list 1 1 1 "bhaws: no sign-off report [file join $runs no_report report.json]"]

test datasheet-3.7 {no values.csv} -body {
    set folder [run_copy no_values]
    file delete [file join $folder spec values.csv]
    shell ifamp -run $folder -doc $out -model [model_file no_values]
} -result [list 1 1 1 "bhaws: no values file [file join $runs no_values spec values.csv]"]

test datasheet-3.8 {a value of values.csv that is no number} -body {
    set folder [run_copy nan_value spec/values.csv 3.6996441349 nan]
    shell ifamp -run $folder -doc $out -model [model_file nan_value]
} -result [list 1 1 1 "bhaws: [file join $runs nan_value spec values.csv] line 24: value 'nan' of nf is not a number"]

test datasheet-3.9 {report.json and values.csv that disagree on the worst} -body {
    set folder [run_copy disagree spec/values.csv 4.4323467983 4.4423467983]
    shell ifamp -run $folder -doc $out -model [model_file disagree]
} -result [list 1 1 1 "bhaws: [file join $runs disagree report.json] gives spec.nf = 4.4323467983, but the worst in [file join $runs disagree spec values.csv] is 4.4423467983"]

test datasheet-3.10 {a value of the schematic, not the extracted netlist} -body {
    set folder [run_copy schematic spec/values.csv "idd,tt,4.7528412112,mA,layout" "idd,tt,4.7528412112,mA,schematic"]
    shell ifamp -run $folder -doc $out -model [model_file schematic]
} -result [list 1 1 1 "bhaws: [file join $runs schematic spec values.csv] line 27: not from the extracted netlist: 'idd,tt,4.7528412112,mA,schematic'"]

test datasheet-3.11 {a table.md row that does not match the report} -body {
    set folder [run_copy table_md spec/table.md "| at most 6 | 5.163 | mA | ff_cold |" "| at most 6 | 5.163 | mA | tt |"]
    shell ifamp -run $folder -doc $out -model [model_file table_md]
} -result [list 1 1 1 "bhaws: [file join $runs table_md spec table.md] row 'DC supply current from VDD' does not match row idd of [file join $runs table_md report.json]"]

test datasheet-3.12 {an op log without the output shift} -body {
    set folder [run_copy no_shift spec/op/ss_hot/run.log out_shift_v_per_v shift]
    shell ifamp -run $folder -doc $out -model [model_file no_shift]
} -result [list 1 1 1 "bhaws: [file join $runs no_shift spec op ss_hot run.log] prints no out_shift_v_per_v"]

test datasheet-3.13 {no model check file} -body {
    shell ifamp -run $fixture -doc $out -model [file join $runs none ifamp_check.tsv]
} -result [list 1 1 1 "bhaws: no model check file [file join $runs none ifamp_check.tsv]; run the model check first"]

test datasheet-3.14 {a model check file with another header} -body {
    set file [write_text [file join $runs model_header ifamp_check.tsv] "figure\tunit\tmodel\nin_v\tV\t0.75\n"]
    shell ifamp -run $fixture -doc $out -model $file
} -result [list 1 1 1 "bhaws: [file join $runs model_header ifamp_check.tsv]: the first line is not the header 'figure unit model transistors difference tolerance verdict', tab-separated"]

test datasheet-3.15 {checking a datasheet that is missing} -body {
    shell ifamp -run $fixture -doc [file join $runs none ifamp.rst] -check
} -result [list 1 1 1 "bhaws: no datasheet [file join $runs none ifamp.rst]"]

test datasheet-3.16 {an unknown option, and an option without its value} -body {
    list [shell ifamp -runs $fixture] [shell ifamp -run]
} -result {{1 1 1 {bhaws: unknown option '-runs'; known: -run, -doc, -model, -check}} {1 1 1 {bhaws: option -run has no value}}}

test datasheet-3.17 {no name} -body {
    shell -check
} -result {1 1 1 {bhaws: usage: bhaws datasheet NAME ?-run FOLDER? ?-doc FILE? ?-model FILE? ?-check?}}

test datasheet-3.18 {a run that left out checks} -body {
    set folder [run_copy partial report.json {"not_run": [],} {"not_run": ["faults"],}]
    shell ifamp -run $folder -doc $out -model [model_file partial]
} -result [list 1 1 1 "bhaws: [file join $runs partial report.json]: the run left out faults; a datasheet needs a whole run"]

test datasheet-3.19 {a LEF pin whose direction the symbol does not give} -body {
    set lef [write_text [file join $runs lef ifamp.lef] [string map {"PIN IN\n    DIRECTION INPUT" "PIN IN\n    DIRECTION OUTPUT"} [read_text lef/ifamp.lef]]]
    ::bhaws::datasheet::pins design/ifamp/ifamp.sym $lef ifamp
} -returnCodes error -errorCode {BHAWS DATASHEET} -result "pin IN is output in $runs/lef/ifamp.lef but not in design/ifamp/ifamp.sym"

# ------------------------------------------------------------------------------
# a run of this tree
# ------------------------------------------------------------------------------

# A tree of one committed input and one built one.
proc tree_run {names inputs} {
    return [dict create names $names report [dict create inputs $inputs]]
}
set tree [file join $runs tree]
write_text [file join $tree design a.sp] "first\n"
set first_hash [::sha2::sha256 -hex -filename [file join $tree design a.sp]]

test datasheet-4.1 {a run of the tree} -body {
    ::bhaws::datasheet::stale [tree_run {gain nf} [list design/a.sp $first_hash build/b.spice 0]] {gain ac.gain_db nf noise.nf_db} $tree
} -result {}

test datasheet-4.2 {a committed input changed since the run} -body {
    write_text [file join $tree design a.sp] "second\n"
    ::bhaws::datasheet::stale [tree_run {gain} [list design/a.sp $first_hash]] {gain ac.gain_db} $tree
} -cleanup {
    write_text [file join $tree design a.sp] "first\n"
} -result {{its input design/a.sp has changed}}

test datasheet-4.3 {a row of the configuration that the run lacks, and one it adds} -body {
    ::bhaws::datasheet::stale [tree_run {gain extra} [list design/a.sp $first_hash]] {gain ac.gain_db nf noise.nf_db} $tree
} -result {{it has no row nf} {its row extra is not in the configuration}}

test datasheet-4.4 {only built inputs, and a missing input} -body {
    list [::bhaws::datasheet::stale [tree_run {gain} {build/b.spice 0 design/../build/c.sp 0}] {gain ac.gain_db} $tree] \
        [::bhaws::datasheet::stale [tree_run {gain} [list design/a.sp $first_hash design/gone.sp 0]] {gain ac.gain_db} $tree]
} -result {{{report.json names no committed input}} {{its input design/gone.sp is missing}}}

test datasheet-4.5 {rows of the configuration and its limits file} -body {
    ::bhaws::datasheet::spec_rows {signoff/ifamp.limits.toml}
} -result {gain ac.gain_db gain_mismatch ac.gain_db f3db ac.f3db_mhz peaking ac.peaking_db s11 ac.s11_db nf noise.nf_db idd op.idd_ma}

test datasheet-4.6 {a row without a figure} -body {
    ::bhaws::datasheet::spec_rows [list [write_text [file join $runs no_figure.toml] "\[\[spec\]\]\nname = \"gain\"\nmin = 18\n"]]
} -returnCodes error -errorCode {BHAWS DATASHEET} -match glob -result {*no_figure.toml: the \[\[spec\]\] of row gain has no figure}

# ------------------------------------------------------------------------------
# plots
# ------------------------------------------------------------------------------

# The plot runs against the run's figures, 0.01 in the unit or 0.1%.
proc printed_at {figure value} {
    set printed [dict create]
    foreach corner $::corner_names {
        foreach {name row} {gain_db gain f3db_mhz f3db peaking_db peaking s11_db s11 nf_db nf} {
            set place [lsearch -inline -index 0 [dict get [fixture_run] rows $row places] $corner]
            dict set printed $corner $name [lindex $place 2]
        }
    }
    dict set printed ss_hot $figure $value
    return $printed
}
set plot_rows [::bhaws::datasheet::spec_rows {signoff/ifamp.limits.toml}]

test datasheet-5.1 {plot runs within the tolerance} -body {
    list [::bhaws::datasheet::plot_agreement [fixture_run] $plot_rows [printed_at nf_db 4.4413467983]] \
        [::bhaws::datasheet::plot_agreement [fixture_run] $plot_rows [printed_at f3db_mhz 1277.7]]
} -result {15 15}

test datasheet-5.2 {plot runs outside the tolerance} -body {
    list [catch {::bhaws::datasheet::plot_agreement [fixture_run] $plot_rows [printed_at nf_db 4.4433467983]} first] $first \
        [catch {::bhaws::datasheet::plot_agreement [fixture_run] $plot_rows [printed_at f3db_mhz 1278.0]} second] $second
} -result {1 {the plot run at ss_hot gives nf_db = 4.4433467983, the sign-off run 4.4323467983; the plots would not be of the run's circuit} 1 {the plot run at ss_hot gives f3db_mhz = 1278.0, the sign-off run 1276.506; the plots would not be of the run's circuit}}

# The linear stand-in of ifamp at tt in the bench circuit: the curves
# are drawn, and the noise sweep at 100 MHz gives the noise bench's NF.
test datasheet-5.3 {plots of the linear stand-in} -body {
    set folder [file join $runs plots]
    set corners [dict create tt [dict get [::bhaws::datasheet::corners signoff/ifamp.limits.toml] tt]]
    set printed [::bhaws::datasheet::plot_runs ifamp design/ifamp/bench_circuit.sp [file join $cases compare_linear.spice] \
        [::bhaws::lut::library sky130A] $corners $folder]
    set drawn [::bhaws::datasheet::draw ifamp $corners $folder {{a test} {of the stand-in}}]
    set pngs {}
    foreach {suffix file} $drawn {
        set channel [open $file rb]
        lappend pngs $suffix [expr {[read $channel 8] eq "\x89PNG\r\n\x1a\n" && [file size $file] < 60000}]
        close $channel
    }
    set sweep {}
    foreach line [split [read_text [file join $folder tt noise noise.data]] \n] {
        if {[llength $line] == 2 && abs([lindex $line 0] / 1e8 - 1) < 1e-9} {
            set sweep [lindex $line 1]
        }
    }
    list $pngs [expr {$sweep ne "" && abs($sweep - [dict get $printed tt nf_db]) < 1e-6}] \
        [string match "*.include *quiescent.sp*" [read_text [file join $folder tt noise deck.sp]]]
} -result {{gain 1 s11 1 nf 1} 1 1}


# What gnuplot draws, the data file and column that plots names for each
# curve, against the figures that the plot runs of datasheet-5.3 printed:
# the gain curve at 10 MHz, the largest S11 from 1 MHz to 500 MHz and the
# NF curve at 100 MHz. Gain and S11 are some 30 dB apart, so a curve drawn
# from the other's column misses by far more than 0.1 dB.
proc plotted {suffix} {
    foreach {name data column label} $::bhaws::datasheet::plots {
        if {$name eq $suffix} {
            set points {}
            foreach line [split [read_text [file join $::runs plots tt [file rootname $data] $data]] \n] {
                if {[llength $line] >= $column} {
                    lappend points [lindex $line 0] [lindex $line $column-1]
                }
            }
            return $points
        }
    }
    error "no plot $suffix"
}

# a curve's value at a frequency, linear in log frequency between points
proc curve_at {points frequency} {
    set last {}
    foreach {f value} $points {
        if {$last ne "" && [lindex $last 0] <= $frequency && $frequency <= $f} {
            lassign $last f0 v0
            return [expr {$v0 + ($value - $v0) * log($frequency / $f0) / log($f / $f0)}]
        }
        set last [list $f $value]
    }
    return ""
}

test datasheet-5.4 {each curve is drawn from the column of its figure} -body {
    set printed [dict create]
    foreach deck {ac noise} {
        set printed [dict merge $printed [::bhaws::ngspice::figures [read_text [file join $runs plots tt $deck ngspice.log]]]]
    }
    set gain [curve_at [plotted gain] 1e7]
    set s11  -1e9
    foreach {frequency value} [plotted s11] {
        if {$frequency >= 1e6 && $frequency <= 5e8} {
            set s11 [expr {max($s11, $value)}]
        }
    }
    set nf [curve_at [plotted nf] 1e8]
    list [expr {$gain ne "" && abs($gain - [dict get $printed gain_db]) < 0.01}] \
        [expr {abs($s11 - [dict get $printed s11_db]) < 0.1}] \
        [expr {$nf ne "" && abs($nf - [dict get $printed nf_db]) < 0.01}]
} -result {1 1 1}

cleanupTests
