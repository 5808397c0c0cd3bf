# ==============================================================================
# model.test    bhaws model: fit, compiled model, check and failures
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set runs  [file join $root runs tests model]
lappend auto_path [file join $root lib]
package require bhaws
file delete -force $runs
file mkdir $runs
cd $root

# ------------------------------------------------------------------------------
# helpers
# ------------------------------------------------------------------------------

# Every checked figure at a typical value, with one figure changed or
# left out.
proc values {args} {
    set values [dict create gain_db 21.0 f3db_mhz 1000.0 peaking_db 0.5 s11_db -21.0 \
        nf_db 3.5 idd_ma 5.0 in_v 0.75]
    foreach {name value} $args {
        if {$value eq "missing"} {
            dict unset values $name
        } else {
            dict set values $name $value
        }
    }
    return $values
}

# difference, verdict and the count of failed figures
proc verdict {model transistors figure} {
    lassign [::bhaws::model::judge $model $transistors] rows failed
    foreach row $rows {
        if {[lindex $row 0] eq $figure} {
            return [list [lindex $row 4] [lindex $row 6] $failed]
        }
    }
    return "no row of $figure"
}

proc read_text {file} {
    set channel [open $file r]
    set text [read $channel]
    close $channel
    return $text
}

# error code and message of a command, or "done"
proc outcome {script} {
    try {
        uplevel 1 $script
    } on error {message options} {
        return [list [dict get $options -errorcode] $message]
    }
    return done
}

# ------------------------------------------------------------------------------
# judge
# ------------------------------------------------------------------------------

# Tolerances of the model check, each just inside and just outside with the
# model above and below the transistors: figure, transistors, inside
# above, inside below, outside above, outside below.
set edges {
    gain_db     21.0    21.29   20.71   21.31   20.69
    f3db_mhz    1000.0  1099.0  901.0   1101.0  899.0
    peaking_db  0.5     0.79    0.21    0.81    0.19
    s11_db      -21.0   -19.51  -22.49  -19.49  -22.51
    nf_db       3.5     3.79    3.21    3.81    3.19
    idd_ma      5.0     5.149   4.851   5.151   4.849
    in_v        0.75    0.7599  0.7401  0.7601  0.7399
}
set number 0
foreach {figure transistors above below beyond_above beyond_below} $edges {
    incr number
    foreach {case model verdict failed} [list \
        {just inside, model above}  $above        pass 0 \
        {just inside, model below}  $below        pass 0 \
        {just outside, model above} $beyond_above FAIL 1 \
        {just outside, model below} $beyond_below FAIL 1] {
        incr index($figure)
        test judge-$number.$index($figure) "$figure $case" -body {
            lrange [verdict [values $figure $model] [values $figure $transistors] $figure] 1 2
        } -result [list $verdict $failed]
    }
}

test judge-8.1 {an absolute difference is in the figure's unit, signed} -body {
    list [verdict [values gain_db 21.25] [values] gain_db] [verdict [values s11_db -21.4] [values] s11_db]
} -result {{+0.250 pass 0} {-0.40 pass 0}}

test judge-8.2 {a relative difference is taken over the transistors' value} -body {
    # 1100 against 1000 is 10% of 1000 but 9.1% of 1100
    list [verdict [values f3db_mhz 1099.0] [values] f3db_mhz] \
        [verdict [values] [values f3db_mhz 1099.0] f3db_mhz]
} -result {{+9.90% pass 0} {-9.01% pass 0}}

test judge-8.3 {a figure missing from the model fails} -body {
    verdict [values nf_db missing] [values] nf_db
} -result {- MISSING 1}

test judge-8.4 {a figure missing from the transistors fails} -body {
    verdict [values] [values in_v missing] in_v
} -result {- MISSING 1}

test judge-8.5 {a garbled model value is an error} -body {
    ::bhaws::model::judge [values nf_db 3.5.1] [values]
} -returnCodes error -errorCode {BHAWS MODEL} -result {the model value of nf_db, '3.5.1', is not a number}

test judge-8.6 {a transistor value that is no number is an error} -body {
    ::bhaws::model::judge [values] [values idd_ma nan]
} -returnCodes error -errorCode {BHAWS MODEL} -result {the transistor value of idd_ma, 'nan', is not a number}

test judge-8.7 {a relative figure of zero at the transistors is an error} -body {
    ::bhaws::model::judge [values] [values f3db_mhz 0]
} -returnCodes error -errorCode {BHAWS MODEL} -result {the transistor value of f3db_mhz is zero, so no relative difference can be taken}

test judge-8.8 {the table file has one header line and a row per figure} -body {
    set file [file join $runs judged.tsv]
    lassign [::bhaws::model::judge [values] [values]] rows failed
    ::bhaws::model::write_table $file $rows
    set lines [split [string trimright [read_text $file] \n] \n]
    list [llength $lines] [lindex $lines 0] [lindex $lines 2]
} -result [list 8 "figure\tunit\tmodel\ttransistors\tdifference\ttolerance\tverdict" \
    "f3db_mhz\tMHz\t1000.0\t1000.0\t+0.00%\t10%\tpass"]

# ------------------------------------------------------------------------------
# compiled model against a hand calculation
# ------------------------------------------------------------------------------

set osdi [file join $runs ifamp.osdi]
set parameters [::bhaws::model::parameters model/ifamp.va]

test compile-1.1 {openvaf compiles the committed model} -body {
    ::bhaws::model::compile model/ifamp.va $osdi
    expr {[file size $osdi] > 0}
} -result 1

test compile-1.2 {an openvaf error is an error, and leaves no file} -body {
    set broken [file join $runs broken.va]
    set channel [open $broken w]
    puts $channel "`include \"disciplines.vams\"\nmodule broken(a);\n    inout a;\n    electrical a;\n    analog I(a) <+ ;\nendmodule"
    close $channel
    lassign [outcome {::bhaws::model::compile $broken [file join $runs broken.osdi]}] code message
    list $code [string match "openvaf failed on */broken.va: error: unexpected token* at */broken.va:5:*" $message] \
        [file exists [file join $runs broken.osdi]]
} -result {{BHAWS MODEL} 1 0}

# The model alone between ideal sources: v(OUT)/v(IN) at 1 kHz, four
# decades below the first pole, is the gain, and Re v(IN)/i(IN) at 1 MHz
# is the input resistance.
set alone [::bhaws::ngspice::run [file join $runs alone] [join [list \
    "* ifamp model alone" \
    "nmodel in out vdd 0 ifamp_model" \
    ".model ifamp_model ifamp" \
    "vin in  0 dc [dict get $parameters in_level] ac 1" \
    "vdd vdd 0 1.8" \
    ".control" \
    "pre_osdi [file normalize $osdi]" \
    "ac lin 1 1e3 1e3" \
    "let low_gain = abs(v(out)/v(in))" \
    "print low_gain" \
    "ac lin 1 1e6 1e6" \
    "let input_ohm = real(v(in)/(-i(vin)))" \
    "print input_ohm" \
    ".endc" ".end"] \n]\n {low_gain input_ohm}]
puts "model alone: |v(OUT)/v(IN)| [dict get $alone low_gain] at 1 kHz against gain\
[dict get $parameters gain]; Re Zin [dict get $alone input_ohm] ohm at 1 MHz against\
input_resistance [dict get $parameters input_resistance]"

test hand-1.1 {the low-frequency gain of the model is its gain parameter} -body {
    expr {abs([dict get $alone low_gain] / [dict get $parameters gain] - 1) < 1e-6}
} -result 1

test hand-1.2 {the input resistance at 1 MHz is the model's Rin within 1%} -body {
    expr {abs([dict get $alone input_ohm] / [dict get $parameters input_resistance] - 1) < 0.01}
} -result 1

# ------------------------------------------------------------------------------
# fit
# ------------------------------------------------------------------------------

test fit-1.1 {the committed model equals a fresh fit} -body {
    set fresh [file join $runs fresh ifamp.va]
    ::bhaws::model::command ifamp -o $fresh -runs [file join $runs fresh]
    expr {[read_text $fresh] eq [read_text model/ifamp.va]}
} -result 1

test fit-1.2 {every parameter of the template is written} -body {
    lsort [dict keys $parameters]
} -result [lsort {in_level out_level input_resistance input_inductance input_capacitance gain
    first_pole second_pole output_resistance supply_current noise_white noise_flicker}]

# ------------------------------------------------------------------------------
# bad input
# ------------------------------------------------------------------------------

test bad-1.1 {a design without benches: one line, non-zero exit, no model} -body {
    set status [catch {exec [info nameofexecutable] bin/bhaws model nosuch} message]
    list $status [llength [split $message \n]] $message [file exists model/nosuch.va]
} -result {1 1 {bhaws: design 'nosuch' has no benches: design/nosuch/bench_circuit.sp is missing} 0}

test bad-1.2 {a kit that is not there} -body {
    ::bhaws::model::command ifamp -kit nokit -o [file join $runs nokit.va]
} -returnCodes error -errorCode {BHAWS MODEL} -match glob -result {kit 'nokit' is not under PDK_ROOT*}

test bad-1.3 {an option that does not exist} -body {
    ::bhaws::model::command ifamp -corner nocorner
} -returnCodes error -errorCode {BHAWS MODEL} -match glob -result {unknown option '-corner'; known: *; usage: bhaws model NAME *}

# A failed fit leaves the model it would have replaced as it was.
proc failed_fit {fault {stand_in ngspice_model_fit.sh}} {
    set folder [file join $::runs $fault]
    set kept [file join $folder ifamp.va]
    file mkdir $folder
    file copy -force model/ifamp.va $kept
    set ::bhaws::ngspice::program [file join $::cases $stand_in]
    set ::env(STAND_IN_FAULT) $fault
    try {
        set result [outcome {::bhaws::model::command ifamp -o $kept -runs $folder -j 2}]
    } finally {
        set ::bhaws::ngspice::program ngspice
        unset ::env(STAND_IN_FAULT)
    }
    lappend result [expr {[read_text $kept] eq [read_text model/ifamp.va]}] \
        [file exists $kept.partial]
    return $result
}

test bad-2.1 {a garbled figure of the simulation} -body {
    failed_fit garbled
} -match glob -result {{BHAWS MODEL} {ngspice run in */garbled/fit/op printed 'in_v = 0.75.1', which is not a finite number} 1 0}

test bad-2.2 {a figure missing from the simulation} -body {
    failed_fit short
} -match glob -result {{BHAWS MODEL} {ngspice run in */short/fit/op printed no out_v} 1 0}

test bad-2.3 {a garbled response table} -body {
    failed_fit table
} -match glob -result {{BHAWS MODEL} {line 3 of */table/fit/ac/response.txt holds 'abc', which is not a finite number} 1 0}

test bad-2.4 {no response table} -body {
    failed_fit notable
} -match glob -result {{BHAWS MODEL} {ngspice wrote no */notable/fit/ac/response.txt} 1 0}

test bad-2.5 {an ngspice run that fails} -body {
    failed_fit exit ngspice_exit.sh
} -match glob -result {{BHAWS MODEL} {ngspice exited with status 3 in *: Error: stand-in run failed} 1 0}

test bad-3.1 {a check without its compiled model} -body {
    ::bhaws::model::command ifamp -check -osdi [file join $runs none.osdi] -runs [file join $runs none] \
        -table [file join $runs none.tsv]
} -returnCodes error -errorCode {BHAWS MODEL} -match glob -result {no compiled model */none.osdi; run make build/model/ifamp.osdi}

test bad-3.2 {a check with a compiled model older than the model} -body {
    set stale [file join $runs stale.osdi]
    file copy -force $osdi $stale
    file mtime $stale [expr {[file mtime model/ifamp.va] - 10}]
    ::bhaws::model::command ifamp -check -osdi $stale -runs [file join $runs stale] \
        -table [file join $runs stale.tsv]
} -returnCodes error -errorCode {BHAWS MODEL} -match glob -result {*/stale.osdi is older than model/ifamp.va; run make build/model/ifamp.osdi}

test bad-3.3 {a check with a figure missing fails and tables it} -body {
    set table [file join $runs short_check.tsv]
    set ::bhaws::ngspice::program [file join $cases ngspice_model_check_short.sh]
    try {
        set result [outcome {::bhaws::model::command ifamp -check -osdi $osdi \
            -runs [file join $runs short_check] -table $table -j 2}]
    } finally {
        set ::bhaws::ngspice::program ngspice
    }
    list $result [lsearch -inline [split [read_text $table] \n] nf_db*]
} -match glob -result [list {{BHAWS MODEL} {1 of 7 figures are missing or outside their tolerance; table in */short_check.tsv}} \
    "nf_db\tdB\t-\t-\t-\t0.3\tMISSING"]

# ------------------------------------------------------------------------------
# check
# ------------------------------------------------------------------------------

test check-1.1 {the model meets the transistors at tt} -body {
    set table [file join $runs check.tsv]
    set result [::bhaws::model::command ifamp -check -osdi $osdi -runs [file join $runs check] -table $table]
    list $result [llength [split [string trimright [read_text $table] \n] \n]]
} -match glob -result {{{} {all 7 figures within their tolerance; table in */check.tsv}} 8}

cleanupTests
