# ==============================================================================
# resistor.test    res_high_po tables: values, reading and errors
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set runs  [file join $root runs tests resistor]
lappend auto_path [file join $root lib]
package require bhaws
package require sha256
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

proc near {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance * abs($expected)} {
        return ok
    }
    return "[format %.6g $value], expected [format %.6g $expected]"
}

# The tt table that make built, with one exact piece of text replaced.
proc table_variant {name from to} {
    set text [read_text lut/sky130_fd_pr__res_high_po/tt.tsv]
    if {[string first $from $text] < 0} {
        error "the table has no '$from'"
    }
    return [write_text [file join $::runs $name.tsv] [string map [list $from $to] $text]]
}

proc read_error {file} {
    try {
        ::bhaws::resistor::read $file
    } on error {message options} {
        return [list [dict get $options -errorcode] $message]
    }
    return "read"
}

# ------------------------------------------------------------------------------
# values against the kit's model by hand
# ------------------------------------------------------------------------------

# res_high_po: R = 345.8312 head/(weff + 0.1558) + rsh (l + 0.247)/weff,
# the body with tc1 0.514e-3 and tc2 0.122e-5 about 30 C; weff is
# w - 0.001 + 2e6 polycd; the substrate capacitance is 0.106 fF/um2 over
# weff (l + 2.08). At tt rsh is 325, head 1 and polycd 0; at ss_hot rsh is
# 370, head 1.125 and polycd 5.5e-9, at 85 C.
proc hand {w rsh head polycd temp} {
    set weff [expr {$w - 0.001 + 2e6 * $polycd + 2 * $polycd}]
    set dt [expr {$temp - 30.0}]
    set body [expr {$rsh * (1 + 0.514e-3 * $dt + 0.122e-5 * $dt * $dt) / $weff}]
    set r_fixed [expr {345.8312 * $head / ($weff + 0.1558) + $body * 0.247}]
    return [list $r_fixed $body [expr {0.106 * $weff * 2.08}] [expr {0.106 * $weff}]]
}

test resistor-1.1 {w 2.85 um at tt against the model by hand} -body {
    set row [dict get [::bhaws::resistor::table tt] 2.85]
    lmap value $row expected [hand 2.85 325 1.0 0 27] {near $value $expected 2e-3}
} -result {ok ok ok ok}

test resistor-1.2 {w 0.69 um at ss_hot against the model by hand} -body {
    # the capacitance at ss_hot is scaled by the cap corner, so only R is compared
    set row [dict get [::bhaws::resistor::table ss_hot] 0.69]
    lmap value [lrange $row 0 1] expected [lrange [hand 0.69 370 1.125 5.5e-9 85] 0 1] {near $value $expected 2e-3}
} -result {ok ok}

test resistor-1.3 {series and parallel arrays of equal segments} -body {
    set table [dict create 2.85 {100.0 10.0 0.5 0.25}]
    # a segment of 10 um: 100 + 10 x 10 = 200 ohm and 0.5 + 0.25 x 10 = 3 fF
    set series   [::bhaws::resistor::array $table {width 2.85 segment_length 10 segments 3 joined series}]
    set parallel [::bhaws::resistor::array $table {width 2.85 segment_length 10 segments 4 joined parallel}]
    lmap value [concat $series $parallel] expected {600.0 9e-15 50.0 12e-15} {near $value $expected 1e-12}
} -result {ok ok ok ok}

test resistor-1.4 {the segment length gives back the resistance asked for} -body {
    set table [dict create 2.85 {100.0 10.0 0.5 0.25}]
    list [::bhaws::resistor::segment_length $table {width 2.85 segments 3 joined series} 600.0] \
        [::bhaws::resistor::segment_length $table {width 2.85 segments 4 joined parallel} 50.0]
} -result {10.0 10.0}

test resistor-1.5 {a width that the table lacks} -body {
    ::bhaws::resistor::array [dict create 2.85 {100.0 10.0 0.5 0.25}] {width 1.41 segment_length 10 segments 1 joined series}
} -returnCodes error -errorCode {BHAWS RESISTOR} -result {res_high_po has no width 1.41 in the table}

test resistor-1.6 {a joining that is neither series nor parallel} -body {
    ::bhaws::resistor::array [dict create 2.85 {100.0 10.0 0.5 0.25}] {width 2.85 segment_length 10 segments 2 joined across}
} -returnCodes error -errorCode {BHAWS RESISTOR} -result {joined 'across' is neither series nor parallel}

# ------------------------------------------------------------------------------
# reading
# ------------------------------------------------------------------------------

test resistor-2.1 {the tables that make built read} -body {
    lmap corner {tt ss_hot ff_cold} {dict size [::bhaws::resistor::read lut/sky130_fd_pr__res_high_po/$corner.tsv]}
} -result {5 5 5}

test resistor-2.2 {a field that is not a number} -body {
    read_error [table_variant garbled "\n2.85\t" "\n2.85x\t"]
} -match glob -result {{BHAWS RESISTOR} {*/garbled.tsv: field '2.85x' of row * is not a number}}

test resistor-2.3 {a missing header line} -body {
    read_error [table_variant no_model "# model " "# about "]
} -match glob -result {{BHAWS RESISTOR} {*/no_model.tsv: header keys 'kit library device corner command points' are not 'kit library device corner model command points'}}

test resistor-2.4 {a missing row} -body {
    set text [read_text lut/sky130_fd_pr__res_high_po/tt.tsv]
    regsub -line {^5\.73\t.*\n?} $text {} text
    read_error [write_text [file join $runs no_row.tsv] $text]
} -match glob -result {{BHAWS RESISTOR} {*/no_row.tsv: no row of width 5.73}}

test resistor-2.5 {a misplaced column} -body {
    read_error [table_variant columns "r_fixed\[ohm\]\tr_length\[ohm/um\]" "r_length\[ohm/um\]\tr_fixed\[ohm\]"]
} -match glob -result {{BHAWS RESISTOR} {*/columns.tsv: column line * is not *}}

test resistor-2.6 {a short row} -body {
    read_error [table_variant short "\n0.69\t" "\n0.69\n"]
} -match glob -result {{BHAWS RESISTOR} {*/short.tsv: row '0.69' has 1 fields, not 5}}

test resistor-2.7 {no table} -body {
    read_error [file join $runs missing.tsv]
} -match glob -result {{BHAWS RESISTOR} {no resistor table */missing.tsv; run bhaws lut resistors}}

# ------------------------------------------------------------------------------
# runs
# ------------------------------------------------------------------------------

test resistor-3.1 {an output without a value of one width at one length} -body {
    set lines {}
    foreach width $::bhaws::resistor::widths {
        foreach length $::bhaws::resistor::lengths {
            if {!($width == 1.41 && $length == 20)} {
                lappend lines "res_dc $width $length 1000" "res_ac $width $length 1.0"
            }
        }
    }
    lappend lines "res_ac 1.41 20 1.0"
    ::bhaws::resistor::rows [join $lines \n]
} -returnCodes error -errorCode {BHAWS RESISTOR} -result {no dc value of width 1.41 at length 20}

test resistor-3.2 {a value that is not a positive number} -body {
    ::bhaws::resistor::rows "res_dc 0.35 10 -5"
} -returnCodes error -errorCode {BHAWS RESISTOR} -result {'res_dc 0.35 10 -5' holds no positive number}

test resistor-3.3 {an ngspice run that fails leaves the old table as it was} -setup {
    set target [file join $runs failed tables sky130_fd_pr__res_high_po tt.tsv]
    file mkdir [file dirname $target]
    file copy -force [file join lut sky130_fd_pr__res_high_po tt.tsv] $target
    set before [::sha2::sha256 -hex -filename $target]
    set ::bhaws::ngspice::program [file join $cases ngspice_exit.sh]
} -body {
    catch {::bhaws::resistor::build -corners tt -o [file join $runs failed tables] -runs [file join $runs failed runs]} message
    list $message [expr {[::sha2::sha256 -hex -filename $target] eq $before}] [file exists $target.partial]
} -cleanup {
    set ::bhaws::ngspice::program ngspice
} -match glob -result {{ngspice exited with status 3 in *: Error: stand-in run failed} 1 0}

test resistor-3.4 {a corner whose resistors are neither nominal, high nor low} -body {
    set file [write_text [file join $runs odd.limits.toml] "\[\[corner\]\]\nname = \"odd\"\nprocess = \"tt\"\nvdd = 1.8\ntemp = 27\nres = \"medium\"\n"]
    ::bhaws::resistor::build -corners odd -limits [list $file] -o [file join $runs odd] -runs [file join $runs odd_runs]
} -returnCodes error -errorCode {BHAWS RESISTOR} -result {corner 'odd': res 'medium' is not nominal, high or low}

test resistor-3.5 {a process named alone is at 27 C with nominal resistors} -body {
    ::bhaws::resistor::corner ss [dict create] [::bhaws::lut::library sky130A]
} -result {process ss temp 27 res nominal cap nominal}

# Echoes of the deck made up from lines of known intercept and slope,
# R(l) = r_fixed + r_length l and C(l) = c_fixed + c_length l; the whole
# numbers of 0.69 um leave a slope of 504.5.
set echoes {Circuit: * res_high_po table at tt, 27 C, res nominal, cap nominal
res_dc 0.35 10 10910
res_dc 0.35 20 20860
res_dc 0.69 10 5235
res_dc 0.69 20 10280
res_dc 1.41 10 2660
res_dc 1.41 20 5140
res_dc 2.85 10 1300
res_dc 2.85 20 2530
res_dc 5.73 10 640
res_dc 5.73 20 1250
res_ac 0.35 10 0.42
res_ac 0.35 20 0.77
res_ac 0.69 10 0.79
res_ac 0.69 20 1.51
res_ac 1.41 10 1.55
res_ac 1.41 20 3.03
res_ac 2.85 10 3.1
res_ac 2.85 20 6.1
res_ac 5.73 10 6.2
res_ac 5.73 20 12.2
}

#                  w     r_fixed  r_length  c_fixed  c_length
set echoed_rows {
                  {0.35  960      995       0.07     0.035}
                  {0.69  190      504.5     0.07     0.072}
                  {1.41  180      248       0.07     0.148}
                  {2.85  70       123       0.1      0.3}
                  {5.73  30       61        0.2      0.6}
}

proc echoes_with {from to} {
    if {[string first $from $::echoes] < 0} {
        error "the echoes have no '$from'"
    }
    return [string map [list $from $to] $::echoes]
}

test resistor-3.6 {rows give back the intercept and slope of made-up echoes} -body {
    set wrong {}
    foreach row [::bhaws::resistor::rows $echoes] expected $echoed_rows {
        foreach value $row hand $expected column {w r_fixed r_length c_fixed c_length} {
            set check [near $value $hand 1e-9]
            if {$check ne "ok"} {
                lappend wrong "[lindex $expected 0] um $column: $check"
            }
        }
    }
    set wrong
} -result {}

test resistor-3.7 {an echo without its value} -body {
    ::bhaws::resistor::rows [echoes_with "res_dc 0.69 20 10280" "res_dc 0.69 20 "]
} -returnCodes error -errorCode {BHAWS RESISTOR} -result {cannot read 'res_dc 0.69 20 '}

test resistor-3.8 {a garbled value} -body {
    ::bhaws::resistor::rows [echoes_with "res_ac 1.41 10 1.55" "res_ac 1.41 10 1.5S"]
} -returnCodes error -errorCode {BHAWS RESISTOR} -result {'res_ac 1.41 10 1.5S' holds no positive number}

test resistor-3.9 {a garbled width beside the echoes of every width} -body {
    ::bhaws::resistor::rows [echoes_with "res_dc 2.85 10 1300" "res_dc 2.85 10 1300\nres_dc 2.8S 10 1300"]
} -returnCodes error -errorCode {BHAWS RESISTOR} -result {'res_dc 2.8S 10 1300' is of no width and length of the deck}

test resistor-3.10 {a point echoed twice} -body {
    ::bhaws::resistor::rows [echoes_with "res_ac 5.73 20 12.2" "res_ac 5.73 20 12.2\nres_ac 5.73 20 11.9"]
} -returnCodes error -errorCode {BHAWS RESISTOR} -result {'res_ac 5.73 20 11.9' gives a second ac value of width 5.73 at length 20}

cleanupTests
