# ==============================================================================
# bench.test    bhaws bench: summary, bad input and one run
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set runs  [file join $root runs tests bench]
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

# A values.csv as signoff writes it, with CRLF line ends, from the text's
# lines without their indent.
proc values_file {name text} {
    set lines [list row,where,value,unit,netlist]
    foreach line [split $text \n] {
        if {[string trim $line] ne ""} {
            lappend lines [string trim $line]
        }
    }
    set file [file join $::runs $name values.csv]
    write_text $file [join $lines \r\n]\r\n
    return $file
}

# summary rows of a values.csv
proc summary_of {name text} {
    return [::bhaws::bench::summary [::bhaws::bench::read_values [values_file $name $text]]]
}

# Rows of one row name at one where, with each figure in a fixed form.
proc summary_row {rows row where} {
    foreach found $rows {
        if {[lindex $found 0] eq $row && [lindex $found 1] eq $where} {
            return [lmap value $found {
                if {[string is double -strict $value] && ![string is integer -strict $value]} {
                    format %.4f $value
                } else {
                    string cat $value
                }
            }]
        }
    }
    return "no row $row at $where"
}

proc shell {args} {
    set status [catch {exec [file join $::root bin bhaws] {*}$args 2>@1} output]
    return [list $status [regsub {\nchild process exited abnormally$} $output {}]]
}

# status and last line of a call
proc shell_end {args} {
    lassign [shell {*}$args] status output
    return [list $status [lindex [split $output \n] end]]
}

# bhaws bench ifamp through the stand-in signoff of tests/cases/NAME
proc stand_in {name args} {
    set path $::env(PATH)
    set ::env(PATH) [file join $::cases $name]:$path
    try {
        return [shell bench ifamp {*}$args]
    } finally {
        set ::env(PATH) $path
    }
}

# ------------------------------------------------------------------------------
# summary statistics
# ------------------------------------------------------------------------------

test bench-1.1 {least first, greatest last} -body {
    summary_row [summary_of first_last {
        gain,tt,21.5,dB,schematic
        gain,tt sample 1,-2,dB,schematic
        gain,tt sample 2,3,dB,schematic
        gain,tt sample 3,1,dB,schematic
        gain,tt sample 4,8,dB,schematic
    }] gain tt
} -result {gain tt dB 21.5000 -2 8 2.5000 4.2032 4}

test bench-1.2 {greatest first, least last} -body {
    summary_row [summary_of last_first {
        gain,tt sample 1,8,dB,schematic
        gain,tt sample 2,3,dB,schematic
        gain,tt sample 3,1,dB,schematic
        gain,tt sample 4,-2,dB,schematic
    }] gain tt
} -result {gain tt dB - -2 8 2.5000 4.2032 4}

# By hand: mean (1 + 2 + 3 + 4) / 4 = 2.5; squares about it 2.25 + 0.25 +
# 0.25 + 2.25 = 5; sd sqrt(5 / 3) = 1.2910.
test bench-1.3 {mean and sample standard deviation of 1, 2, 3, 4} -body {
    lassign [lrange [lindex [summary_of known {
        idd,ss_hot sample 7,3,mA,layout
        idd,ss_hot sample 8,1,mA,layout
        idd,ss_hot sample 9,4,mA,layout
        idd,ss_hot sample 10,2,mA,layout
    }] 0] 6 7] mean deviation
    list [format %.4f $mean] [format %.4f $deviation] [expr {abs($deviation - sqrt(5.0 / 3.0)) < 1e-12}]
} -result {2.5000 1.2910 1}

test bench-1.4 {the printed table rounds to five digits and aligns the columns} -body {
    ::bhaws::bench::table [summary_of table {
        idd,ss_hot sample 1,1,mA,layout
        idd,ss_hot sample 2,2,mA,layout
        idd,ss_hot sample 3,3,mA,layout
        idd,ss_hot sample 4,4,mA,layout
    }]
} -result [list \
    "row  where   unit  nominal  least  greatest  mean     sd  samples" \
    "idd  ss_hot  mA          -      1         4   2.5  1.291        4"]

# The nominal value, the samples and a where with conditions: three rows.
test bench-1.5 {nominal apart from the samples; conditions make a row of their own} -body {
    set rows [summary_of nominal {
        gain,tt,10,dB,schematic
        gain,tt sample 110001,1,dB,schematic
        gain,tt sample 110002,2,dB,schematic
        gain,tt vdd=1.71,9,dB,schematic
        gain,tt vdd=1.71 sample 110001,3,dB,schematic
        gain,ff_cold,11,dB,schematic
    }]
    list [llength $rows] [summary_row $rows gain tt] [summary_row $rows gain {tt vdd=1.71}] [summary_row $rows gain ff_cold]
} -result {3 {gain tt dB 10 1 2 1.5000 0.7071 2} {gain {tt vdd=1.71} dB 9 3 3 3.0000 - 1} {gain ff_cold dB 11 - - - - 0}}

test bench-1.6 {the summary file holds the printed cells, tab-separated} -body {
    set file [::bhaws::bench::write_summary [file join $runs tsv summary.tsv] [summary_of tsv {
        nf,tt,3.5373677505,dB,schematic
    }]]
    set channel [open $file r]
    set text [read $channel]
    close $channel
    set text
} -result "row\twhere\tunit\tnominal\tleast\tgreatest\tmean\tsd\tsamples\nnf\ttt\tdB\t3.5374\t-\t-\t-\t-\t0\n"

# A folder stands where the new summary would be written.
test bench-1.7 {a summary that cannot be written whole leaves the last one} -body {
    set file [write_text [file join $runs unwritten summary.tsv] "last summary\n"]
    file mkdir $file.partial
    set status [catch {::bhaws::bench::write_summary $file [summary_of unwritten {
        nf,tt,3.5373677505,dB,schematic
    }]} message]
    list $status [string match "$file is left as it was: couldn't open *" $message] [read_text $file] [file exists $file.partial]
} -result [list 1 1 "last summary\n" 0]

# ------------------------------------------------------------------------------
# garbled values
# ------------------------------------------------------------------------------

test bench-2.1 {a missing column} -body {
    set file [write_text [file join $runs no_unit values.csv] "row,where,value,netlist\r\ngain,tt,21.5,schematic\r\n"]
    ::bhaws::bench::read_values $file
} -returnCodes error -errorCode {BHAWS BENCH} -match glob -result {*values.csv: no column unit in 'row,where,value,netlist'}

test bench-2.2 {a value that is not a number} -body {
    summary_of not_number {
        gain,tt,21.5,dB,schematic
        gain,tt sample 1,nan,dB,schematic
    }
} -returnCodes error -errorCode {BHAWS BENCH} -match glob -result {*values.csv line 3: value 'nan' of gain is not a number}

test bench-2.3 {a short row} -body {
    summary_of short {
        gain,tt,21.5,dB,schematic
        gain,tt sample 1,21.4
    }
} -returnCodes error -errorCode {BHAWS BENCH} -match glob -result {*values.csv line 3: 3 fields, not 5, in 'gain,tt sample 1,21.4'}

test bench-2.4 {an empty value} -body {
    summary_of empty {
        gain,tt,,dB,schematic
    }
} -returnCodes error -errorCode {BHAWS BENCH} -match glob -result {*values.csv line 2: value '' of gain is not a number}

test bench-2.5 {a sample without its number} -body {
    summary_of no_number {
        gain,tt sample,21.5,dB,schematic
    }
} -returnCodes error -errorCode {BHAWS BENCH} -match glob -result {*values.csv line 2: where 'tt sample' has no single sample number}

test bench-2.6 {a header without rows} -body {
    summary_of header_only {}
} -returnCodes error -errorCode {BHAWS BENCH} -match glob -result {*values.csv holds no values}

test bench-2.7 {no values file} -body {
    ::bhaws::bench::read_values [file join $runs missing values.csv]
} -returnCodes error -errorCode {BHAWS BENCH} -match glob -result {no values file */missing/values.csv}

test bench-2.8 {two nominal values of one row and where} -body {
    summary_of twice {
        gain,tt,21.5,dB,schematic
        gain,tt,21.6,dB,schematic
    }
} -returnCodes error -errorCode {BHAWS BENCH} -result {row gain at tt has two nominal values}

# ------------------------------------------------------------------------------
# configuration
# ------------------------------------------------------------------------------

test bench-3.1 {the benches of ifamp and its limits file} -body {
    ::bhaws::bench::configuration signoff/ifamp.toml
} -result {benches {ac noise op} includes signoff/ifamp.limits.toml}

test bench-3.2 {a bench key line that cannot be read} -body {
    set file [write_text [file join $runs garbled.toml] "include = \"signoff/ifamp.limits.toml\"\n\n\[\[bench\]\]\nname = ac\n"]
    ::bhaws::bench::configuration $file
} -returnCodes error -errorCode {BHAWS BENCH} -match glob -result {*garbled.toml line 4: cannot read 'name = ac'}

test bench-3.3 {a bench without a name} -body {
    set file [write_text [file join $runs unnamed.toml] "\[\[bench\]\]\ndeck = \"a.sp\"\n"]
    ::bhaws::bench::configuration $file
} -returnCodes error -errorCode {BHAWS BENCH} -match glob -result {*unnamed.toml line 1: the \[\[bench\]\] has no name}

test bench-3.4 {a configuration that cannot be read} -body {
    ::bhaws::bench::configuration [file join $runs absent.toml]
} -returnCodes error -errorCode {BHAWS BENCH} -match glob -result {cannot read */absent.toml: *}

# ------------------------------------------------------------------------------
# bad input
# ------------------------------------------------------------------------------

test bench-4.1 {an unknown design} -body {
    shell bench nodesign -corners tt -mc 0
} -result {1 {bhaws: unknown design 'nodesign': no signoff/nodesign.toml}}

test bench-4.2 {a corner that is not in the configuration} -body {
    shell bench ifamp -corners \{tt nocorner\} -mc 0
} -result {1 {bhaws: -corners: no corner 'nocorner' in the configuration; known: tt, ss_hot, ff_cold}}

test bench-4.3 {a negative sample count} -body {
    shell bench ifamp -corners tt -mc -3
} -result {1 {bhaws: -mc '-3' is not a whole number of samples, 0 or more}}

test bench-4.4 {a sample count that is not an integer} -body {
    shell bench ifamp -corners tt -mc 2.5
} -result {1 {bhaws: -mc '2.5' is not a whole number of samples, 0 or more}}

test bench-4.5 {a seed that is not an integer} -body {
    shell bench ifamp -corners tt -mc 3 -seed 1.5
} -result {1 {bhaws: -seed '1.5' is not an integer}}

test bench-4.6 {an unknown option} -body {
    shell bench ifamp -corner tt
} -result {1 {bhaws: unknown option '-corner'; known: -corners, -mc, -seed, -j, -runs, -schematic}}

test bench-4.7 {an option without its value} -body {
    shell bench ifamp -corners tt -mc
} -result {1 {bhaws: option -mc has no value}}

# The stand-in signoff prints its words: the corners go in one --corner.
test bench-4.8 {a bench run that fails} -body {
    set path $::env(PATH)
    set ::env(PATH) [file join $cases signoff_exit]:$path
    try {
        shell bench ifamp -corners \{tt ff_cold\} -mc 5 -seed 11 -schematic -j 2 -runs [file join $runs stub]
    } finally {
        set ::env(PATH) $path
    }
} -result [list 1 [join [list \
    "stand-in signoff sim signoff/ifamp.toml ac noise op --corner tt,ff_cold --samples 5 --seed 11 --schematic -j 2 --out [file join $runs stub signoff]" \
    "SIGNOFF ERROR: stand-in run failed" \
    "bhaws: signoff sim exited with status 4; its lines are above"] \n]]

# signoff exits with 1 when a row is missed: the summary still comes.
test bench-4.9 {a run that misses a row is characterised} -body {
    set path $::env(PATH)
    set ::env(PATH) [file join $cases signoff_missed]:$path
    try {
        lassign [shell bench ifamp -corners tt -mc 0 -runs [file join $runs missed]] status output
    } finally {
        set ::env(PATH) $path
    }
    list $status [regexp -line {^gain\s+tt\s+dB\s+17.5\s} $output]
} -result {0 1}

# signoff exits with 1 too when a run gives no value, which must fail.
test bench-4.10 {a run that gives no value} -body {
    set path $::env(PATH)
    set ::env(PATH) [file join $cases signoff_unmeasured]:$path
    try {
        lassign [shell bench ifamp -corners tt -mc 0 -runs [file join $runs unmeasured]] status output
    } finally {
        set ::env(PATH) $path
    }
    list $status [lindex [split $output \n] end]
} -result {1 {bhaws: a bench run gave no value: row nf, not measured: 1 of 1 runs gave no value: at tt, ngspice: stand-in error}}

# The stand-in ends 21 runs one by one: tt and the six window places of
# each bench. The count of 26 also holds the five places of the crossing
# rows, which the stand-in does not print.
test bench-4.11 {a line as each run ends, with the count of the total} -body {
    set path $::env(PATH)
    set ::env(PATH) [file join $cases signoff_progress]:$path
    try {
        lassign [shell bench ifamp -corners tt -mc 0 -runs [file join $runs progress]] status output
    } finally {
        set ::env(PATH) $path
    }
    set lines [split $output \n]
    set runs_lines [lsearch -all -inline $lines "run *"]
    list $status [llength $runs_lines] [lindex $runs_lines 0] [lindex $runs_lines end] \
        [expr {[lsearch $lines "run 21 of 26 done: *"] < [lsearch $lines "row gain, *"]}]
} -result {0 21 {run 1 of 26 done: tt, ac} {run 21 of 26 done: tt_offset_0.05_vdd_1.89, op} 1}

test bench-4.12 {the count of runs, from the rows' conditions and samples} -body {
    set configuration [::bhaws::bench::configuration signoff/ifamp.toml]
    set includes [dict get $configuration includes]
    set corners [::bhaws::bench::corners signoff/ifamp.toml $includes]
    set benches [dict get $configuration benches]
    list [::bhaws::bench::run_count signoff/ifamp.toml $includes $benches {-corners {tt ss_hot} -mc 2} $corners] \
        [::bhaws::bench::run_count signoff/ifamp.toml $includes $benches {-corners tt -mc 0} $corners] \
        [::bhaws::bench::run_count signoff/ifamp.toml $includes $benches {} $corners]
} -result {64 26 98}

test bench-4.13 {garbled conditions of a row fail the count} -body {
    set file [write_text [file join $runs garbled_at.toml] "\[\[spec\]\]\nname = \"gain\"\nfigure = \"ac.gain_db\"\nat = vdd 1.8\n"]
    ::bhaws::bench::spec_rows $file
} -returnCodes error -errorCode {BHAWS BENCH} -result "[file join $runs garbled_at.toml]: cannot read the conditions 'at = vdd 1.8'"

test bench-4.14 {a missing configuration fails the count} -body {
    ::bhaws::bench::spec_rows [file join $runs no_such.toml]
} -returnCodes error -errorCode {BHAWS BENCH} -match glob -result "cannot read [file join $runs no_such.toml]: *"

# ------------------------------------------------------------------------------
# one run
# ------------------------------------------------------------------------------

set real [file join $runs real]
lassign [shell bench ifamp -corners tt -mc 0 -schematic -runs $real] real_status real_output

# The summary's lines, from its header to the blank line after it.
proc real_lines {} {
    set lines [split $::real_output \n]
    set start [lsearch -regexp $lines {^row\s+where\s+unit\s+nominal}]
    if {$start < 0} {
        return {}
    }
    set end [lsearch -exact [lrange $lines $start end] ""]
    return [lrange $lines $start+1 [expr {$end < 0 ? "end" : $start + $end - 1}]]
}

# Lines of the rows at a corner alone, by row/corner.
proc real_summary {} {
    set rows [dict create]
    foreach line [real_lines] {
        if {[llength $line] == 9} {
            dict set rows [lindex $line 0]/[lindex $line 1] $line
        }
    }
    return $rows
}

test bench-5.1 {bin/bhaws bench ifamp at tt, nominal only, on the schematic} -body {
    list $real_status [lindex [split $real_output \n] end]
} -result [list 0 "summary in [file join $real summary.tsv]"]

test bench-5.2 {the summary holds gain, f3db, s11, nf and idd at tt, without samples} -body {
    set summary [real_summary]
    lmap row {gain f3db s11 nf idd} {
        if {![dict exists $summary $row/tt]} {
            set row "no $row"
        } else {
            lassign [dict get $summary $row/tt] name where unit nominal least greatest mean sd samples
            expr {[::bhaws::ngspice::finite $nominal] && $samples == 0 ? "$row $unit" : "$row: [dict get $summary $row/tt]"}
        }
    }
} -result {{gain dB} {f3db MHz} {s11 dB} {nf dB} {idd mA}}

# signoff prints each figure of a bench to five digits, as the summary does
test bench-5.3 {the summary's idd is the one signoff printed} -body {
    if {![regexp -line {^op tt: idd_ma=(\S+?),} $real_output -> printed]} {
        return "signoff printed no idd_ma at tt"
    }
    set summary [real_summary]
    if {![dict exists $summary idd/tt]} {
        return "no idd at tt in the summary"
    }
    set nominal [lindex [dict get $summary idd/tt] 3]
    list [expr {$nominal == $printed}] [::bhaws::ngspice::finite $nominal]
} -result {1 1}

test bench-5.4 {the summary file has the printed rows} -body {
    set channel [open [file join $real summary.tsv] r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    list [lindex $lines 0] [expr {[llength $lines] - 1 == [llength [real_lines]] && [llength [real_lines]] > 0}]
} -result [list "row\twhere\tunit\tnominal\tleast\tgreatest\tmean\tsd\tsamples" 1]

# ------------------------------------------------------------------------------
# a run after an earlier one
# ------------------------------------------------------------------------------

# The stand-in empties its --out folder as signoff does, then stops bhaws
# with SIGINT. The first call, through signoff_missed, gives the summary.
test bench-6.1 {a run stopped by Ctrl-C leaves the last summary as it was} -body {
    set folder [file join $runs interrupted]
    lassign [stand_in signoff_missed -corners tt -mc 0 -runs $folder] first_status
    set last [read_text [file join $folder summary.tsv]]
    lassign [stand_in bench_signoff_interrupt -corners tt -mc 0 -runs $folder] status output
    list $first_status [regexp -line {^gain\ttt\tdB\t17.5\t} $last] $status [lindex [split $output \n] end] \
        [expr {[read_text [file join $folder summary.tsv]] eq $last}] [glob -nocomplain -directory $folder *.partial]
} -result {0 1 1 {child killed: interrupt} 1 {}}

# The stand-in writes no values and leaves those of the first call.
test bench-6.2 {a run without values fails, reads no earlier ones and leaves the last summary} -body {
    set folder [file join $runs silent]
    lassign [stand_in signoff_missed -corners tt -mc 0 -runs $folder] first_status
    set last [read_text [file join $folder summary.tsv]]
    lassign [stand_in bench_signoff_silent -corners tt -mc 0 -runs $folder] status output
    list $first_status $status [string match "bhaws: no values file *values.csv" [lindex [split $output \n] end]] \
        [expr {[read_text [file join $folder summary.tsv]] eq $last}]
} -result {0 1 1 1}

# The stand-in empties its folder 1.5 s after it starts, as signoff does
# once it has read its configuration: the first call's 27 run folders,
# with two samples, are there for the second call's first looks.
test bench-6.3 {a run counts only its own run folders, never more than the total} -body {
    set folder [file join $runs again]
    lassign [stand_in bench_signoff_late -corners tt -mc 2 -seed 11 -runs $folder] first_status first_output
    lassign [stand_in bench_signoff_late -corners tt -mc 0 -seed 11 -runs $folder] status output
    set lines [lsearch -all -inline [split $output \n] "run *"]
    set beyond {}
    foreach line $lines {
        if {![regexp {^run ([0-9]+) of ([0-9]+) done: } $line -> count total] || $count > $total} {
            lappend beyond $line
        }
    }
    list $first_status [llength [lsearch -all -inline [split $first_output \n] "run *"]] \
        $status [llength $lines] [lindex $lines end] [lsearch -all -inline $lines *sample*] $beyond
} -result {0 27 0 21 {run 21 of 26 done: tt_offset_0.05_vdd_1.89, op} {} {}}

cleanupTests
