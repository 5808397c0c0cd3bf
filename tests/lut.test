# ==============================================================================
# lut.test    device tables: build, reading, lookup and errors
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set runs  [file join $root runs tests lut]
lappend auto_path [file join $root lib]
package require bhaws
file delete -force $runs
file mkdir $runs
cd $root

set ::bhaws::lut::progress ""
package require sha256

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

# relative error of each measured figure against the table, and the
# figures off by more than the tolerance
proc misses {pairs tolerance} {
    set found {}
    foreach {name table measured} $pairs {
        set error [expr {abs($table - $measured) / abs($measured)}]
        if {$error > $tolerance} {
            lappend found "$name: table [format %.5g $table], run [format %.5g $measured]"
        }
    }
    return [expr {$found eq "" ? "ok" : $found}]
}

# A small table in the file format, with every column but gm_id linear in
# the grid coordinates, so that an interpolated value has a closed form.
# gm_id rises to its peak at the second VGS on the lines of L 0.15 and
# starts at its peak on those of L 0.5.
set small_grid {l {0.15 0.5} vds {0.2 0.6} vsb {0 0.4} vgs {0.2 0.4 0.6 0.8 1.0}}
set small_gm_id {0.15 {15 16 14 12 10} 0.5 {17 16 14 12 10}}
set small_columns {l vds vsb vgs id_w gm_id gm_gds gmb_gm ft cgg cgs cgd cdg cdd vth vdsat gamma flicker}
set small_units   {um V V V uA/um 1/V 1 1 GHz fF/um fF/um fF/um fF/um fF/um V V 1 A2/um}

proc small_value {column l vds vsb vgs} {
    set index [lsearch $::small_columns $column]
    if {$column eq "id_w"} {
        return [expr {10 * $vgs + 2 * $vds + 3 * $vsb + 4 * $l}]
    }
    return [expr {$index + $l + $vds + $vsb + $vgs}]
}

proc small_table_text {} {
    global small_grid small_gm_id small_columns small_units
    set lines [list \
        "# ==============================================================================" \
        "# small.tsv    synthetic table of lut.test" \
        "# ==============================================================================" \
        "# kit        sky130A" \
        "# library    synthetic" \
        "# device     sky130_fd_pr__nfet_01v8" \
        "# corner     tt: process tt, 27 C" \
        "# finger     w 5.0 um" \
        "# signs      as simulated" \
        "# analyses   none" \
        "# noise      none" \
        "# command    lut.test" \
        "# grid_l     [dict get $small_grid l]" \
        "# grid_vds   [dict get $small_grid vds]" \
        "# grid_vsb   [dict get $small_grid vsb]" \
        "# grid_vgs   [dict get $small_grid vgs]" \
        "# points     40"]
    lappend lines [join [lmap column $small_columns unit $small_units {string cat $column \[ $unit \]}] \t]
    foreach l [dict get $small_grid l] {
        foreach vds [dict get $small_grid vds] {
            foreach vsb [dict get $small_grid vsb] {
                foreach vgs [dict get $small_grid vgs] gm_id [dict get $small_gm_id $l] {
                    set row {}
                    foreach column $small_columns {
                        switch -- $column {
                            l       { lappend row $l }
                            vds     { lappend row $vds }
                            vsb     { lappend row $vsb }
                            vgs     { lappend row $vgs }
                            gm_id   { lappend row $gm_id }
                            default { lappend row [small_value $column $l $vds $vsb $vgs] }
                        }
                    }
                    lappend lines [join $row \t]
                }
            }
        }
    }
    return [join $lines \n]\n
}

set small_file [write_text [file join $runs small sky130_fd_pr__nfet_01v8 tt.tsv] [small_table_text]]
set small [::bhaws::lut::read $small_file]

# a copy of the small table with one change
proc garbled {name pattern replacement} {
    set text [regsub -line $pattern [small_table_text] $replacement]
    return [write_text [file join $::runs garbled $name.tsv] $text]
}

proc near {value expected} {
    if {abs($value - $expected) <= 1e-9 * max(1.0, abs($expected))} {
        return ok
    }
    return "got $value, expected $expected"
}

# ------------------------------------------------------------------------------
# the built tables against separate runs
# ------------------------------------------------------------------------------

# The point of each device is in saturation with gm/gds above 10, so that a
# table with gm and gds swapped is off by more than ten times there.
set check_points {
    sky130_fd_pr__nfet_01v8 {l 0.5 vds 0.6 vsb 0.3 vgs 0.7}
    sky130_fd_pr__pfet_01v8 {l 0.5 vds 0.7 vsb 0.2 vgs 1.2}
}
set check_corners {tt ss_hot ff_cold}
set check_step 1e-3
set check_band 2e4

# One device alone: ID and its central differences in VGS, VDS and VBS from
# op runs, the capacitances from AC runs with the gate, the drain and the
# source driven in turn, and the drain noise sensed by a unit
# transresistance and integrated over a band of 2% about each frequency,
# which the integrated-noise plot gives without a plot name.
proc check_deck {device point header} {
    global check_step check_band
    regexp {^(\S+) section (\S+)$} [dict get $header library] -> library process
    regexp {, (-?[0-9.]+) C$} [dict get $header corner] -> temp
    regexp {ad as (\S+) um2, pd ps (\S+) um} [dict get $header finger] -> area perimeter
    set sign [expr {[string match *pfet* $device] ? -1 : 1}]
    set model "@m.xm.m$device"
    dict with point {}
    set gate  [expr {$sign * $vgs}]
    set drain [expr {$sign * $vds}]
    set bulk  [expr {-$sign * $vsb}]
    set lines [list \
        "* lut check point" \
        ".lib $library $process" \
        ".temp $temp" \
        "vg     g      0      dc $gate ac 1" \
        "vd     d      0      dc $drain" \
        "vs     s      0      dc 0" \
        "vb     b      0      dc $bulk" \
        "vsense dd     d      dc 0" \
        "xm     dd     g      s      b      $device l=$l w=5 nf=1 ad=$area as=$area pd=$perimeter ps=$perimeter" \
        "hn     nout   0      vsense 1" \
        ".control" \
        "set num_threads=1" \
        "op" \
        "let id_at = abs(i(vsense))" \
        "let vth_run = abs($model\[vth\])" \
        "let vdsat_run = abs($model\[vdsat\])" \
        "print id_at vth_run vdsat_run"]

    # differences, each towards more current first
    foreach {name source rest} [list gate vg $gate drain vd $drain bulk vb $bulk] {
        foreach {side step} {up 1 down -1} {
            lappend lines \
                "alter $source dc = [expr {$rest + $step * $sign * $check_step}]" \
                "op" \
                "let id_${name}_$side = abs(i(vsense))" \
                "print id_${name}_$side"
        }
        lappend lines "alter $source dc = $rest"
    }

    # capacitances
    lappend lines \
        "ac lin 1 1e6 1e6" \
        "let cgg_run = -imag(i(vg))/(2*pi*1e6)" \
        "let cdg_run = imag(i(vd))/(2*pi*1e6)" \
        "print cgg_run cdg_run" \
        "alter vg acmag = 0" \
        "alter vd acmag = 1" \
        "ac lin 1 1e6 1e6" \
        "let cgd_run = imag(i(vg))/(2*pi*1e6)" \
        "let cdd_run = -imag(i(vd))/(2*pi*1e6)" \
        "print cgd_run cdd_run" \
        "alter vd acmag = 0" \
        "alter vs acmag = 1" \
        "ac lin 1 1e6 1e6" \
        "let cgs_run = imag(i(vg))/(2*pi*1e6)" \
        "print cgs_run" \
        "alter vs acmag = 0" \
        "alter vg acmag = 1"

    # noise
    lappend lines \
        "noise v(nout) vg lin 2 [expr {1e6 - $check_band / 2}] [expr {1e6 + $check_band / 2}]" \
        "let noise_low = onoise_total" \
        "print noise_low" \
        "noise v(nout) vg lin 2 [expr {1e8 - 100 * $check_band / 2}] [expr {1e8 + 100 * $check_band / 2}]" \
        "let noise_high = onoise_total" \
        "print noise_high" \
        ".endc" \
        ".end"
    return [join $lines \n]\n
}

# the separate runs, all at once
# Besides the tables that make built, a table of each device at tt with a
# few points about its check point is built now with the code under test,
# so that a change to the writer fails here without a rebuild.
set fresh [file join $runs fresh]
foreach {device point} $check_points {
    dict with point {}
    ::bhaws::lut::build -device $device -corners tt -L $l -vds $vds -vsb $vsb \
        -vgs [list [expr {$vgs - 0.05}] $vgs [expr {$vgs + 0.05}]] \
        -o [file join $fresh tables] -runs [file join $fresh runs]
}

set check_jobs {}
set check_rows [dict create]
foreach {device point} $check_points {
    foreach corner [list {*}$check_corners fresh] {
        if {$corner eq "fresh"} {
            set table [::bhaws::lut::table $device tt [file join $fresh tables]]
        } else {
            set table [::bhaws::lut::table $device $corner]
        }
        set row {}
        foreach column [dict get $table columns] {
            if {$column in {l vds vsb vgs}} {
                lappend row [dict get $point $column]
            } else {
                dict with point {}
                lappend row [::bhaws::lut::lookup $table $column -l $l -vds $vds -vsb $vsb -vgs $vgs]
            }
        }
        dict set check_rows $device/$corner [dict create header [dict get $table header] \
            row [dict create {*}[concat {*}[lmap column [dict get $table columns] value $row {list $column $value}]]]]
        lappend check_jobs [list $device/$corner [file join $runs check $device $corner] \
            [check_deck $device $point [dict get $table header]]]
    }
}
set check_outputs [::bhaws::ngspice::run_all $check_jobs [::bhaws::lut::worker_count]]

proc check {device corner} {
    global check_outputs check_rows check_step check_band
    set figures [::bhaws::ngspice::figures [dict get $check_outputs $device/$corner]]
    set row    [dict get $check_rows $device/$corner row]
    set header [dict get $check_rows $device/$corner header]
    regexp {, (-?[0-9.]+) C$} [dict get $header corner] -> temp
    dict with figures {}

    # measured
    set gm_run  [expr {($id_gate_up - $id_gate_down) / (2 * $check_step)}]
    set gds_run [expr {($id_drain_up - $id_drain_down) / (2 * $check_step)}]
    set gmb_run [expr {($id_bulk_up - $id_bulk_down) / (2 * $check_step)}]
    set noise_low_run  [expr {$noise_low ** 2 / $check_band}]
    set noise_high_run [expr {$noise_high ** 2 / (100 * $check_band)}]

    # from the table
    set id    [expr {[dict get $row id_w] * 5 * 1e-6}]
    set gm    [expr {[dict get $row gm_id] * $id}]
    set gds   [expr {$gm / [dict get $row gm_gds]}]
    set gmb   [expr {$gm * [dict get $row gmb_gm]}]
    set white [expr {4 * 1.380649e-23 * ($temp + 273.15) * [dict get $row gamma] * $gm}]
    set low   [expr {$white + [dict get $row flicker] * 5 / 1e6}]
    set high  [expr {$white + [dict get $row flicker] * 5 / 1e8}]
    set cgg   [expr {[dict get $row cgg] * 5 * 1e-15}]
    set ft    [expr {[dict get $row ft] * 1e9}]
    set pairs [list id $id $id_at gm $gm $gm_run gds $gds $gds_run gmb $gmb $gmb_run \
        vth [dict get $row vth] $vth_run vdsat [dict get $row vdsat] $vdsat_run \
        noise_1MHz $low $noise_low_run noise_100MHz $high $noise_high_run \
        ft $ft [expr {$gm_run / (2 * acos(-1) * $cgg_run)}] \
        ft_of_row $ft [expr {$gm / (2 * acos(-1) * $cgg)}]]
    foreach name {cgg cgs cgd cdg cdd} {
        lappend pairs $name [expr {[dict get $row $name] * 5 * 1e-15}] [set ${name}_run]
    }
    set result [misses $pairs 0.01]
    if {[dict get $row gm_gds] <= 10} {
        set result [concat [lsearch -all -inline -not $result ok] \
            [list "gm/gds is [dict get $row gm_gds] at the check point, too low to show a swap"]]
    }
    return $result
}

foreach {device point} $check_points {
    foreach corner $check_corners {
        test lut-1.$device.$corner "$device at $corner: every column within 1% of separate runs" -body {
            check $device $corner
        } -result ok
    }
    test lut-1.fresh.$device "$device at tt, table built by the code under test: every column within 1% of separate runs" -body {
        check $device fresh
    } -result ok
}

# The test itself: gm and gds swapped in the table row miss by over ten times.
test lut-1.swapped {the check fails a row whose gm and gds are swapped} -body {
    set key sky130_fd_pr__nfet_01v8/tt
    set saved [dict get $check_rows $key row]
    set row $saved
    set gm_gds [dict get $row gm_gds]
    dict set row gm_id [expr {[dict get $row gm_id] / $gm_gds}]
    dict set row gm_gds [expr {1.0 / $gm_gds}]
    dict set check_rows $key row $row
    set result [check sky130_fd_pr__nfet_01v8 tt]
    dict set check_rows $key row $saved
    list [llength [lsearch -all $result "gm: *"]] [llength [lsearch -all $result "gds: *"]]
} -result {1 1}

# ------------------------------------------------------------------------------
# build
# ------------------------------------------------------------------------------

set build_grid {-L {0.15 0.5} -vds {0.3 0.6} -vsb {0 0.45} -vgs {0.4 0.7 1.0}}

proc small_build {name args} {
    set output [file join $::runs $name tables]
    set folder [file join $::runs $name runs]
    return [::bhaws::lut::build {*}[dict merge $::build_grid [list -o $output -runs $folder] $args]]
}

test lut-2.1 {one table and one ngspice run per corner, with every length, and a progress line as each ends} -setup {
    set progress_file [file join $runs build_progress.txt]
    set ::bhaws::lut::progress [open $progress_file w]
} -body {
    set written [small_build build -device sky130_fd_pr__nfet_01v8 -corners {tt ss ff}]
    close $::bhaws::lut::progress
    set decks [glob -directory [file join $runs build runs sky130_fd_pr__nfet_01v8] */deck.sp]
    set lines [split [string trim [read_text $progress_file]] \n]
    list [lmap file $written {file tail $file}] [llength $decks] [llength $lines] \
        [lsort [lmap line $lines {regsub { \(\d of 3\)$} $line {}}]] [lsort [lmap line $lines {lindex [regexp -inline {\(\d of 3\)$} $line] 0}]]
} -cleanup {
    set ::bhaws::lut::progress ""
} -result {{tt.tsv ss.tsv ff.tsv} 3 3 {{lut: sky130_fd_pr__nfet_01v8 at ff, L 0.15 0.5 um done} {lut: sky130_fd_pr__nfet_01v8 at ss, L 0.15 0.5 um done} {lut: sky130_fd_pr__nfet_01v8 at tt, L 0.15 0.5 um done}} {{(1 of 3)} {(2 of 3)} {(3 of 3)}}}

# A length from a parameter selects another of the kit's corner bins than
# the same length written as a number, as netlists write it.
test lut-2.2 {each sweep loads the models once, each length's copies written with it as a number} -body {
    set deck [read_text [file join $runs build runs sky130_fd_pr__nfet_01v8 tt deck.sp]]
    list [regexp -all -line {^\.lib } $deck] [regexp -all -line {^\s*(reset|alterparam)\M} $deck] \
        [regexp -all -line {^x[gds]\d+ .* l=0\.15 w=5\.0 } $deck] [regexp -all -line {^x[gds]\d+ .* l=0\.5 w=5\.0 } $deck] \
        [regexp -all -line {^\s*(ac|noise) } $deck] [regexp -all -line {^set num_threads=1$} $deck]
} -result {1 0 3 3 2 1}

# The wrapper is the benchmark's: it counts the processes the build starts.
test lut-2.2a {one ngspice process per device and corner} -setup {
    set folder  [file join $runs count]
    set counted [file join $folder started.txt]
    set wrapper [write_text [file join $folder ngspice] "#!/bin/sh\necho started >> '$counted'\nexec ngspice \"\$@\"\n"]
    file attributes $wrapper -permissions 0755
    set ::bhaws::ngspice::program $wrapper
} -body {
    small_build count -device {nfet_01v8 pfet_01v8} -corners {tt ss} -L {0.15 0.5} -vds 0.6 -vsb 0 -vgs {0.7 1.0}
    llength [split [string trim [read_text $counted]] \n]
} -cleanup {
    set ::bhaws::ngspice::program ngspice
} -result 4

test lut-2.3 {header names kit, corner, finger, command and grid; the table reads back} -body {
    set table [::bhaws::lut::read [file join $runs build tables sky130_fd_pr__nfet_01v8 ss.tsv]]
    set header [dict get $table header]
    list [dict get $header kit] [dict get $header corner] [dict get $header finger] \
        [string match "bhaws lut build *-corners {tt ss ff}*" [dict get $header command]] \
        [dict get $table grid] [llength [dict get $table rows]]
} -result {sky130A {ss: process ss, 27 C} {w 5.0 um, nf 1, ad as 0.725 um2, pd ps 5.29 um (diffusions shared with neighbours)} 1 {l {0.15 0.5} vds {0.3 0.6} vsb {0 0.45} vgs {0.4 0.7 1.0}} 24}

test lut-2.4 {a corner of a limits file carries its temperature} -body {
    small_build limits_corner -device nfet_01v8 -corners ss_hot
    set table [::bhaws::lut::read [file join $runs limits_corner tables sky130_fd_pr__nfet_01v8 ss_hot.tsv]]
    list [dict get $table header corner] [regexp -line {^\.temp 85$} [read_text [file join $runs limits_corner runs sky130_fd_pr__nfet_01v8 ss_hot deck.sp]]]
} -result {{ss_hot: process ss, 85 C} 1}

test lut-2.5 {pfet values are magnitudes; an nfet and a pfet in one call} -body {
    small_build pfet -device {nfet_01v8 pfet_01v8} -corners tt -L 0.5 -vds 0.7 -vsb 0 -vgs {1.0 1.3}
    set table [::bhaws::lut::read [file join $runs pfet tables sky130_fd_pr__pfet_01v8 tt.tsv]]
    set negative {}
    foreach row [dict get $table rows] {
        foreach column [dict get $table columns] value $row {
            if {$column ni {flicker vsb} && $value <= 0 || $value < 0 && $column ne "flicker"} {
                lappend negative $column
            }
        }
    }
    list [lsort -unique $negative] [file exists [file join $runs pfet tables sky130_fd_pr__nfet_01v8 tt.tsv]]
} -result {{} 1}

# ------------------------------------------------------------------------------
# build errors
# ------------------------------------------------------------------------------

test lut-3.1 {unknown device} -body {
    small_build unknown_device -device nfet_99v9 -corners tt
} -returnCodes error -errorCode {BHAWS LUT} -match glob -result {unknown device 'nfet_99v9'; known: *}

test lut-3.2 {unknown corner} -body {
    small_build unknown_corner -device nfet_01v8 -corners {tt slow_hot}
} -returnCodes error -errorCode {BHAWS LUT} -match glob -result {unknown corner 'slow_hot'; known: *ss_hot*}

test lut-3.3 {a kit that is not on this machine} -body {
    small_build no_kit -device nfet_01v8 -corners tt -kit nokit
} -returnCodes error -errorCode {BHAWS LUT} -match glob -result {kit 'nokit' is not under PDK_ROOT*}

test lut-3.4 {unknown option} -body {
    small_build unknown_option -device nfet_01v8 -corner tt
} -returnCodes error -errorCode {BHAWS LUT} -match glob -result {unknown option '-corner'*}

test lut-3.5 {a VDS grid that reaches 0} -body {
    small_build zero_vds -device nfet_01v8 -corners tt -vds {0 0.6}
} -returnCodes error -errorCode {BHAWS LUT} -result {VDS value 0 is not above 0}

test lut-3.6 {a grid that does not rise} -body {
    small_build falling -device nfet_01v8 -corners tt -vgs {0.7 0.4}
} -returnCodes error -errorCode {BHAWS LUT} -result {VGS grid does not rise at 0.4}

test lut-3.13 {no corner given and no limits file} -body {
    small_build no_corners -device nfet_01v8 -limits {}
} -returnCodes error -errorCode {BHAWS LUT} -result {no corners given and no limits file names any}

test lut-3.14 {no device given} -body {
    small_build no_device -device {} -corners tt
} -returnCodes error -errorCode {BHAWS LUT} -result {no device given}

test lut-3.15 {a worker count of 0} -body {
    small_build no_workers -device nfet_01v8 -corners tt -j 0
} -returnCodes error -errorCode {BHAWS LUT} -result {worker count '0' is not a positive integer}

# An earlier table of the build's grid, copied from lut-2.1's build, and
# whether its checksum is the same after a build that fails.
proc failed_build {name program args} {
    set target [file join $::runs $name tables sky130_fd_pr__nfet_01v8 tt.tsv]
    file mkdir [file dirname $target]
    file copy -force [file join $::runs build tables sky130_fd_pr__nfet_01v8 tt.tsv] $target
    set before [::sha2::sha256 -hex -filename $target]
    set ::bhaws::ngspice::program $program
    try {
        small_build $name -device nfet_01v8 -corners tt {*}$args
    } on error {message options} {
        return [list [dict get $options -errorcode] $message \
            [expr {[::sha2::sha256 -hex -filename $target] eq $before}] [file exists $target.partial]]
    } finally {
        set ::bhaws::ngspice::program ngspice
    }
    return "built"
}

test lut-3.7 {an ngspice run that fails leaves the old table} -body {
    failed_build exit [file join $cases ngspice_exit.sh]
} -match glob -result {{BHAWS LUT} {ngspice exited with status 3 in *: Error: stand-in run failed} 1 0}

test lut-3.8 {an ngspice run that stops short leaves the old table} -body {
    failed_build short [file join $cases ngspice_short.sh]
} -match glob -result {{BHAWS LUT} {ngspice run in */tt: printed 4 of 24 points} 1 0}

test lut-3.9 {an ngspice run that prints a broken point leaves the old table} -body {
    failed_build garbled [file join $cases ngspice_garbled.sh]
} -match glob -result {{BHAWS LUT} {ngspice run in */tt: point '0.3 0 0.4': vdd1#branch is 'nan', not a number} 1 0}

# ngspice would start and fail on 0.05 um, with its reason two lines
# below its error line; the stand-in fails otherwise, so that a run would
# show.
test lut-3.16 {a length below the kit's shortest is refused before ngspice starts, naming the shortest} -body {
    failed_build rejected [file join $cases ngspice_exit.sh] -L 0.05
} -result {{BHAWS LUT} {L 0.05 um of sky130_fd_pr__nfet_01v8 is below the kit's shortest length, 0.15 um} 1 0}

# A kit of one model file: the device's bins in the order given, and a
# bin of another model with a shorter lmin, which must not count.
proc model_kit {name bins} {
    set folder [file join $::runs kits $name]
    write_text [file join $folder sky130.lib.spice] "* library\n"
    set lines [list ".subckt sky130_fd_pr__nfet_01v8 d g s b" \
        "Msky130_fd_pr__nfet_01v8 d g s b nshort_model l = {l}" ".ends" \
        ".model nother_model.1 nmos" "+ level = 54 lmin = 1E-8 lmax = 1E-6"]
    set index 0
    foreach lmin $bins {
        lappend lines ".model nshort_model.[incr index] nmos" "+ level = 54 lmin = $lmin lmax = 2E-5"
    }
    write_text [file join $folder continuous models_fet.spice] [join $lines \n]\n
    return [file join $folder sky130.lib.spice]
}

test lut-3.28 {the shortest length is the least lmin of the device's own bins, in either order} -body {
    list [::bhaws::lut::minimum_length sky130_fd_pr__nfet_01v8 [model_kit rising {1.8E-7 5E-7}]] \
        [::bhaws::lut::minimum_length sky130_fd_pr__nfet_01v8 [model_kit falling {5E-7 1.8E-7}]]
} -result {0.18 0.18}

test lut-3.29 {a missing model file, a device without its subcircuit and a garbled lmin fail} -body {
    set missing [file join $runs kits missing sky130.lib.spice]
    set garbled [model_kit garbled {1.8E-7x}]
    list [catch {::bhaws::lut::minimum_length sky130_fd_pr__nfet_01v8 $missing} one] $one \
        [catch {::bhaws::lut::minimum_length sky130_fd_pr__pfet_01v8 $garbled} two] $two \
        [catch {::bhaws::lut::minimum_length sky130_fd_pr__nfet_01v8 $garbled} three] $three
} -match glob -result {1 {the kit has no model file */missing/continuous/models_fet.spice, which gives the shortest length of sky130_fd_pr__nfet_01v8} 1 {*/garbled/continuous/models_fet.spice has no subcircuit of sky130_fd_pr__pfet_01v8 with its model} 1 {*/garbled/continuous/models_fet.spice: lmin '1.8E-7x' of a bin of nshort_model is not a number}}

# A build that another process holds: the lock names this test's own
# process, which lives; the stand-in would fail otherwise.
proc locked_build {name corners locked holder} {
    set folder [file join $::runs $name runs sky130_fd_pr__nfet_01v8]
    file mkdir [file join $folder $locked]
    write_text [file join $folder $locked.lock] "$holder\n"
    write_text [file join $folder $locked values.txt] "held\n"
    set ::bhaws::ngspice::program [file join $::cases ngspice_exit.sh]
    try {
        small_build $name -device nfet_01v8 -corners $corners -j 1
    } on error {message options} {
        return [list [dict get $options -errorcode] $message]
    } finally {
        set ::bhaws::ngspice::program ngspice
    }
    return built
}

test lut-3.25 {a second build refuses at once and leaves the first's run folder as it was} -body {
    set result [locked_build held tt tt [pid]]
    set folder [file join $runs held runs sky130_fd_pr__nfet_01v8]
    list $result [read_text [file join $folder tt.lock]] [read_text [file join $folder tt values.txt]]
} -match glob -result [list [list {BHAWS LUT} "another build (process [pid]) holds the table of sky130_fd_pr__nfet_01v8 at tt through */held/runs/sky130_fd_pr__nfet_01v8/tt.lock; nothing was started"] "[pid]\n" "held\n"]

test lut-3.26 {a refusal at the second corner releases the first} -body {
    set result [locked_build second {tt ss} ss [pid]]
    list [lindex $result 0] [string match "another build (process [pid]) holds the table of * at ss *" [lindex $result 1]] \
        [file exists [file join $runs second runs sky130_fd_pr__nfet_01v8 tt.lock]]
} -result {{BHAWS LUT} 1 0}

test lut-3.27 {a lock whose process has ended is taken over and released} -body {
    set ended [exec sh -c {echo $$}]
    set result [locked_build ended tt tt $ended]
    list $result [file exists [file join $runs ended runs sky130_fd_pr__nfet_01v8 tt.lock]]
} -match glob -result {{{BHAWS LUT} {ngspice exited with status 3 in */tt: Error: stand-in run failed}} 0}

test lut-3.17 {a real run whose figures are cut short leaves the old table} -body {
    failed_build cut [file join $cases ngspice_cut.sh]
} -match glob -result {{BHAWS LUT} {ngspice run in */tt: printed 12 of 24 points} 1 0}

# The build runs in a tclsh of its own, which the stand-in interrupts
# after the run at tt has ended and its table has been written beside the
# old one.
test lut-3.18 {a build stopped by SIGINT leaves every old table} -setup {
    set folder [file join $runs interrupted]
    set tables [file join $folder tables]
    set sums {}
    foreach corner {tt ss} {
        set target [file join $tables sky130_fd_pr__nfet_01v8 $corner.tsv]
        file mkdir [file dirname $target]
        file copy -force [file join $runs build tables sky130_fd_pr__nfet_01v8 $corner.tsv] $target
        lappend sums [::sha2::sha256 -hex -filename $target]
    }
    set script [write_text [file join $folder build.tcl] [join [list \
        [list lappend auto_path [file join $root lib]] \
        "package require bhaws" \
        [list set ::bhaws::ngspice::program [file join $cases ngspice_interrupt.sh]] \
        [list set ::bhaws::lut::progress ""] \
        [list ::bhaws::lut::build {*}$build_grid -device nfet_01v8 -corners {tt ss} -j 1 \
            -o $tables -runs [file join $folder runs]]] \n]\n]
} -body {
    set status [catch {exec [info nameofexecutable] $script} message options]
    set code [dict get $options -errorcode]
    list $status [lindex $code 0] [lindex $code 2] \
        [lmap corner {tt ss} sum $sums {expr {[::sha2::sha256 -hex -filename [file join $tables sky130_fd_pr__nfet_01v8 $corner.tsv]] eq $sum}}] \
        [file exists [file join $tables sky130_fd_pr__nfet_01v8 tt.tsv.partial]]
} -result {1 CHILDKILLED SIGINT {1 1} 1}

# A table that does not read back is never put in place: a row with a
# field that is no number, written beside an earlier table.
test lut-3.23 {a table that does not read back leaves the old one and no partial file} -body {
    set target [file join $runs unread tables sky130_fd_pr__nfet_01v8 tt.tsv]
    file mkdir [file dirname $target]
    file copy -force [file join $runs build tables sky130_fd_pr__nfet_01v8 tt.tsv] $target
    set before [::sha2::sha256 -hex -filename $target]
    set table [::bhaws::lut::read $target]
    set rows  [dict get $table rows]
    lset rows 0 4 twelve
    set header [concat {*}[lmap key $::bhaws::lut::header_keys {list $key [dict get $table header $key]}]]
    list [catch {::bhaws::lut::write_partial $target $header $rows} message] \
        [string match "*/tt.tsv is left as it was: */tt.tsv.partial line 19: id_w\\\[uA/um\\\] is 'twelve', not a number" $message] \
        [expr {[::sha2::sha256 -hex -filename $target] eq $before}] [file exists $target.partial]
} -result {1 1 1 0}

# One run good and one failed: the good run's table, written beside its
# old one, is dropped, and neither old table changes.
test lut-3.24 {a build whose second run fails leaves every old table and no partial file} -body {
    set tables [file join $runs fail_late tables]
    set sums {}
    foreach corner {tt ss} {
        set target [file join $tables sky130_fd_pr__nfet_01v8 $corner.tsv]
        file mkdir [file dirname $target]
        file copy -force [file join $runs build tables sky130_fd_pr__nfet_01v8 $corner.tsv] $target
        lappend sums [::sha2::sha256 -hex -filename $target]
    }
    set ::bhaws::ngspice::program [file join $cases ngspice_fail_late.sh]
    set status [catch {small_build fail_late -device nfet_01v8 -corners {tt ss} -j 1} message]
    set ::bhaws::ngspice::program ngspice
    list $status [string match "ngspice exited with status 3 in */ss: Error: stand-in run failed" $message] \
        [lmap corner {tt ss} sum $sums {expr {[::sha2::sha256 -hex -filename [file join $tables sky130_fd_pr__nfet_01v8 $corner.tsv]] eq $sum}}] \
        [llength [glob -nocomplain -directory [file join $tables sky130_fd_pr__nfet_01v8] *.partial]]
} -result {1 1 {1 1} 0}

# Printed currents of one length at one point, for the tests of points.
proc printed_point {} {
    join [lmap source {vgd vgg vdd vdg vsd vsg} {string cat $source "1#branch = -1e-05,2e-09"}] \n
}

test lut-3.10 {a point out of sweep order} -body {
    ::bhaws::lut::points "[printed_point]\nlut_point 0.6 0 0.7 1e-6 0.5 0.05 1e-12 1e-13" \
        {l 0.15 vds 0.6 vsb 0 vgs {0.5 0.7}}
} -returnCodes error -result {point '0.6 0 0.7' is out of sweep order; expected '0.6 0 0.5'}

test lut-3.11 {a lut line that cannot be read} -body {
    ::bhaws::lut::points "[printed_point]\nlut_point 0.6 0 0.5 1e-6 0.5" {l 0.15 vds 0.6 vsb 0 vgs 0.5}
} -returnCodes error -result {cannot read the line 'lut_point 0.6 0 0.5 1e-6 0.5'}

test lut-3.12 {a lut line with a stray brace} -body {
    ::bhaws::lut::points "lut_point 0.6 0 \{0.5" {l 0.15 vds 0.6 vsb 0 vgs 0.5}
} -returnCodes error -result "cannot read the line 'lut_point 0.6 0 \{0.5'"

test lut-3.19 {a point without one of its currents} -body {
    ::bhaws::lut::points "[regsub -line {^vsd1.*$} [printed_point] {}]\nlut_point 0.6 0 0.5 1e-6 0.5 0.05 1e-12 1e-13" \
        {l 0.15 vds 0.6 vsb 0 vgs 0.5}
} -returnCodes error -result {point '0.6 0 0.5' printed no vsd1#branch}

test lut-3.20 {a current printed without its imaginary part} -body {
    ::bhaws::lut::points "[regsub -line {^(vsg1#branch = \S+),\S+$} [printed_point] {\1}]\nlut_point 0.6 0 0.5 1e-6 0.5 0.05 1e-12 1e-13" \
        {l 0.15 vds 0.6 vsb 0 vgs 0.5}
} -returnCodes error -result {point '0.6 0 0.5' has vsg1#branch '-1e-05', not a complex number}

test lut-3.21 {a noise that is infinite} -body {
    ::bhaws::lut::points "[printed_point]\nlut_point 0.6 0 0.5 1e-6 0.5 0.05 inf 1e-13" \
        {l 0.15 vds 0.6 vsb 0 vgs 0.5}
} -returnCodes error -result {point '0.6 0 0.5': noise_low is 'inf', not a number}

# The signs and the scale of each figure, against a hand calculation from
# made-up currents at 1 MHz: gm is -Re I(vgd), gds -Re I(vdd), gm + gds +
# gmb Re I(vsd), and each capacitance Im I / (2 pi 1 MHz) with the sign of
# the current that flows into its terminal.
test lut-3.22 {each figure from its printed current} -body {
    set text [join {
        "vgd1#branch = -1e-04,6.283185307e-09"
        "vgg1#branch = 0,-1.256637061e-08"
        "vdd1#branch = -2e-06,-3.141592654e-09"
        "vdg1#branch = 0,1.884955592e-09"
        "vsd1#branch = 1.3e-04,0"
        "vsg1#branch = 0,2.513274123e-08"
        "lut_point 0.6 0 0.5 1e-6 0.5 0.05 2e-12 1e-12"
    } \n]
    set point [lindex [::bhaws::lut::points $text {l 0.15 vds 0.6 vsb 0 vgs 0.5}] 0]
    lmap value $point {format %.4g $value}
} -result {0.15 0.6 0 0.5 1e-06 0.0001 2e-06 0.00013 2e-15 4e-15 3e-16 1e-15 5e-16 0.5 0.05 2e-12 1e-12}

# ------------------------------------------------------------------------------
# lengths merged
# ------------------------------------------------------------------------------

# A copy of lut-2.1's table at tt, L 0.15 and 0.5 um, as the earlier table
# of a build into name; returns its data lines.
proc earlier_table {name} {
    set target [file join $::runs $name tables sky130_fd_pr__nfet_01v8 tt.tsv]
    file mkdir [file dirname $target]
    file copy -force [file join $::runs build tables sky130_fd_pr__nfet_01v8 tt.tsv] $target
    return [lsearch -all -inline -regexp [split [read_text $target] \n] {^[0-9]}]
}

# A build into name with its progress lines, and the table it leaves.
proc merged_build {name args} {
    set progress_file [file join $::runs $name progress.txt]
    set ::bhaws::lut::progress [open $progress_file w]
    try {
        small_build $name -device nfet_01v8 -corners tt {*}$args
    } finally {
        close $::bhaws::lut::progress
        set ::bhaws::lut::progress ""
    }
    set file [file join $::runs $name tables sky130_fd_pr__nfet_01v8 tt.tsv]
    return [dict create table [::bhaws::lut::read $file] lines [split [read_text $file] \n] \
        progress [split [string trim [read_text $progress_file]] \n] \
        deck [read_text [file join $::runs $name runs sky130_fd_pr__nfet_01v8 tt deck.sp]]]
}

test lut-9.1 {a length the table lacks is added; the lengths it holds keep their lines} -body {
    set earlier [earlier_table merge]
    set result  [merged_build merge -L 0.3]
    set table   [dict get $result table]
    set kept 0
    foreach line $earlier {
        incr kept [expr {$line in [dict get $result lines]}]
    }
    list [dict get $table grid l] [llength [dict get $table rows]] $kept [llength $earlier] \
        [regexp -all -line {^x[gds]\d+ } [dict get $result deck]] \
        [string match "*; L 0.15 0.5 um kept from the table before" [dict get $table header command]] \
        [string match "lut: L 0.15 0.5 um kept from */tt.tsv" [lindex [dict get $result progress] 0]]
} -result {{0.15 0.3 0.5} 36 24 24 3 1 1}

test lut-9.2 {a length the table holds is swept again, and not twice in the table} -body {
    earlier_table again
    set table [dict get [merged_build again -L {0.15 0.3}] table]
    list [dict get $table grid l] [llength [dict get $table rows]] \
        [string match "*; L 0.5 um kept from the table before" [dict get $table header command]]
} -result {{0.15 0.3 0.5} 36 1}

test lut-9.3 {a table of another VGS grid has its lengths swept again on the build's grid} -body {
    earlier_table regrid
    set result [merged_build regrid -L 0.3 -vgs {0.4 0.7}]
    set table  [dict get $result table]
    list [dict get $table grid] [regexp -all -line {^x[gds]\d+ } [dict get $result deck]] \
        [string match "* kept from *" [dict get $table header command]] \
        [string match "lut: L 0.15 0.5 um of */tt.tsv swept again: its grid_vgs differs from the build's" [lindex [dict get $result progress] 0]]
} -result {{l {0.15 0.3 0.5} vds {0.3 0.6} vsb {0 0.45} vgs {0.4 0.7}} 9 0 1}

test lut-9.4 {a table of another corner temperature has its lengths swept again} -body {
    earlier_table warm
    set file [file join $runs warm tables sky130_fd_pr__nfet_01v8 tt.tsv]
    write_text $file [string map {"tt: process tt, 27 C" "tt: process tt, 85 C"} [read_text $file]]
    set result [merged_build warm -L 0.3]
    list [dict get $result table grid l] [dict get $result table header corner] \
        [string match "lut: L 0.15 0.5 um of */tt.tsv swept again: its corner differs from the build's" [lindex [dict get $result progress] 0]]
} -result {{0.15 0.3 0.5} {tt: process tt, 27 C} 1}

test lut-9.5 {a table that cannot be read is replaced, and says so} -body {
    write_text [file join $runs unreadable tables sky130_fd_pr__nfet_01v8 tt.tsv] "earlier table\n"
    set result [merged_build unreadable -L 0.3]
    list [dict get $result table grid l] \
        [string match "lut: */tt.tsv cannot be read and is replaced (*: the header has no kit line)" [lindex [dict get $result progress] 0]]
} -result {0.3 1}

# The README's own call, in a copy of the project with the tables that
# make built, and the sizer after it with make's gm/ID: the lengths of the
# call join the tables, and the sizes stay those committed.
test lut-10.1 {the README's table call after make leaves the sizer's parameter file as committed} -setup {
    set project [file join $runs readme]
    file mkdir $project
    foreach folder {signoff specs lut} {
        file copy -force $folder [file join $project $folder]
    }
    regexp -line {^\s+bhaws (lut build .*)$} [read_text README.md] -> call
    regexp -line {^IFAMP_GMID\s*:=\s*(\S+)$} [read_text Makefile] -> gmid
} -body {
    exec [file join $root bin bhaws] -project $project {*}[regexp -all -inline {\S+} $call] 2>@1
    exec [file join $root bin bhaws] -project $project size fbcascode -spec specs/ifamp.tcl -gmid $gmid -o build/size/ifamp 2>@1
    list [dict get [::bhaws::lut::read [file join $project lut sky130_fd_pr__nfet_01v8 tt.tsv]] grid l] \
        [expr {[read_text [file join $project build size ifamp ifamp_params.tcl]] eq [read_text design/ifamp/ifamp_params.tcl]}]
} -result {{0.15 0.25 0.3 0.5 1.0} 1}

# ------------------------------------------------------------------------------
# reading
# ------------------------------------------------------------------------------

test lut-4.1 {the small table reads back whole} -body {
    list [dict get $small grid] [llength [dict get $small rows]] [llength [dict get $small columns]]
} -result {{l {0.15 0.5} vds {0.2 0.6} vsb {0 0.4} vgs {0.2 0.4 0.6 0.8 1.0}} 40 18}

test lut-4.2 {a missing table} -body {
    ::bhaws::lut::read [file join $runs no_such.tsv]
} -returnCodes error -errorCode {BHAWS LUT} -match glob -result {no table *no_such.tsv}

test lut-4.3 {a missing column} -body {
    ::bhaws::lut::read [garbled no_column {\tcgd\[fF/um\]} {}]
} -returnCodes error -errorCode {BHAWS LUT} -match glob -result {*: no column cgd\[fF/um\]}

test lut-4.4 {a field that is not a number} -body {
    ::bhaws::lut::read [garbled not_number {^(0.5\t0.6\t0.4\t0.8\t[^\t]+\t)12\t} "\\1twelve\t"]
} -returnCodes error -errorCode {BHAWS LUT} -match glob -result {*line 57: gm_id\[1/V\] is 'twelve', not a number}

test lut-4.5 {a table cut in the middle of a row} -body {
    set text [small_table_text]
    ::bhaws::lut::read [write_text [file join $runs garbled cut_row.tsv] [string range $text 0 end-40]]
} -returnCodes error -errorCode {BHAWS LUT} -match glob -result {*line 58: * fields, not 18}

test lut-4.6 {a table cut at the end of a row} -body {
    set lines [split [string trimright [small_table_text] \n] \n]
    ::bhaws::lut::read [write_text [file join $runs garbled cut_end.tsv] [join [lrange $lines 0 end-3] \n]\n]
} -returnCodes error -errorCode {BHAWS LUT} -match glob -result {*: 37 of 40 rows; the table is cut short}

test lut-4.7 {a header without its points line} -body {
    ::bhaws::lut::read [garbled no_points {^# points .*$} {}]
} -returnCodes error -errorCode {BHAWS LUT} -match glob -result {*: the header has no points line}

test lut-4.8 {a row more than the grid has} -body {
    ::bhaws::lut::read [write_text [file join $runs garbled extra.tsv] "[small_table_text][lindex [split [small_table_text] \n] end-1]\n"]
} -returnCodes error -errorCode {BHAWS LUT} -match glob -result {*line 59: more rows than the grid has}

test lut-4.9 {a row off its grid point} -body {
    ::bhaws::lut::read [garbled off_grid {^0.15\t0.2\t0\t0.4\t} "0.15\t0.2\t0\t0.45\t"]
} -returnCodes error -errorCode {BHAWS LUT} -match glob -result {*line 20: not at the grid point 0.15 0.2 0 0.4}

# ------------------------------------------------------------------------------
# lookup
# ------------------------------------------------------------------------------

test lut-5.1 {exact at a grid point by VGS} -body {
    set value [::bhaws::lut::lookup $small cdd -l 0.5 -vds 0.6 -vsb 0.4 -vgs 0.8]
    expr {$value == [lindex [dict get $small rows] 38 13]}
} -result 1

test lut-5.2 {exact at a grid point by gm/ID} -body {
    set value [::bhaws::lut::lookup $small id_w -l 0.15 -vds 0.2 -vsb 0.4 -gmid 14]
    expr {$value == [lindex [dict get $small rows] 7 4]}
} -result 1

test lut-5.3 {between grid points in VDS, VSB and VGS, by VGS} -body {
    near [::bhaws::lut::lookup $small id_w -l 0.5 -vds 0.5 -vsb 0.1 -vgs 0.7] [small_value id_w 0.5 0.5 0.1 0.7]
} -result ok

test lut-5.4 {between grid points in VDS and VSB, by gm/ID} -body {
    list [near [::bhaws::lut::lookup $small vgs -l 0.5 -vds 0.5 -vsb 0.1 -gmid 13] 0.7] \
        [near [::bhaws::lut::lookup $small cgd -l 0.5 -vds 0.5 -vsb 0.1 -gmid 13] [small_value cgd 0.5 0.5 0.1 0.7]]
} -result {ok ok}

# The kit's models are binned in length; no value between two lengths.
test lut-5.10 {a length between the table's lengths is refused, naming them} -body {
    ::bhaws::lut::lookup $small id_w -l 0.3 -vds 0.6 -vsb 0 -vgs 0.6
} -returnCodes error -errorCode {BHAWS LUT} -match glob -result {L 0.3 um is not on the length grid 0.15 0.5 um of */small/*/tt.tsv; add it with bhaws lut build -L 0.3}

# gm/ID rises to 16 then falls on the L 0.15 lines, and falls from 17 on
# the L 0.5 lines: the side above the peak is taken in both.
test lut-5.5 {gm/ID below the peak is taken above it, peak second} -body {
    near [::bhaws::lut::lookup $small vgs -l 0.15 -vds 0.2 -vsb 0 -gmid 15.5] 0.45
} -result ok

test lut-5.6 {gm/ID below the peak is taken above it, peak first} -body {
    near [::bhaws::lut::lookup $small vgs -l 0.5 -vds 0.2 -vsb 0 -gmid 16.5] 0.3
} -result ok

test lut-5.7 {gm/ID above the largest, peak second} -body {
    ::bhaws::lut::lookup $small vgs -l 0.15 -vds 0.2 -vsb 0 -gmid 16.001
} -returnCodes error -errorCode {BHAWS LUT} -result {gm/ID 16.001 is above the table's largest 16 at L 0.15 um, VDS 0.2 V, VSB 0 V}

test lut-5.8 {gm/ID above the largest, peak first} -body {
    ::bhaws::lut::lookup $small vgs -l 0.5 -vds 0.2 -vsb 0 -gmid 17.001
} -returnCodes error -errorCode {BHAWS LUT} -result {gm/ID 17.001 is above the table's largest 17 at L 0.5 um, VDS 0.2 V, VSB 0 V}

test lut-5.9 {gm/ID just inside and just outside its smallest} -body {
    list [near [::bhaws::lut::lookup $small vgs -l 0.15 -vds 0.2 -vsb 0 -gmid 10.001] 0.9999] \
        [catch {::bhaws::lut::lookup $small vgs -l 0.15 -vds 0.2 -vsb 0 -gmid 9.999} message] $message
} -result {ok 1 {gm/ID 9.999 is below the table's smallest 10 at L 0.15 um, VDS 0.2 V, VSB 0 V}}

# each bound of VDS, VSB and VGS, a hair inside and a hair outside
set bounds {
    -vds 0.2  0.6  VDS V
    -vsb 0    0.4  VSB V
    -vgs 0.2  1.0  VGS V
}
set at {-l 0.5 -vds 0.4 -vsb 0.2 -vgs 0.6}
set number 0
foreach {option low high name unit} $bounds {
    foreach {edge hair} [list $low 1e-6 $high -1e-6] {
        set inside  [dict replace $at $option [expr {$edge + $hair}]]
        set outside [dict replace $at $option [expr {$edge - $hair}]]
        set side [expr {$hair > 0 ? "below the table's smallest" : "above the table's largest"}]
        test lut-6.[incr number] "$name just inside and just outside [expr {$hair > 0 ? "its smallest" : "its largest"}]" -body {
            list [catch {::bhaws::lut::lookup $small id_w {*}$inside}] \
                [catch {::bhaws::lut::lookup $small id_w {*}$outside} message] $message
        } -result [list 0 1 "$name [expr {$edge - $hair}] is $side $edge $unit"]
    }
}

# each length of the table, and a hair either side of it
foreach length {0.15 0.5} {
    foreach hair {-1e-6 1e-6} {
        test lut-6.[incr number] "L a hair [expr {$hair > 0 ? "above" : "below"}] $length um is off the grid" -body {
            list [catch {::bhaws::lut::lookup $small id_w {*}[dict replace $at -l $length]}] \
                [catch {::bhaws::lut::lookup $small id_w {*}[dict replace $at -l [expr {$length + $hair}]]} message] \
                [string match "L * um is not on the length grid 0.15 0.5 um of *" $message]
        } -result {0 1 1}
    }
}

test lut-7.1 {an unknown column} -body {
    ::bhaws::lut::lookup $small gain -l 0.15 -vds 0.2 -vsb 0 -vgs 0.4
} -returnCodes error -errorCode {BHAWS LUT} -match glob -result {no column 'gain'; columns: *}

test lut-7.2 {neither gm/ID nor VGS} -body {
    ::bhaws::lut::lookup $small id_w -l 0.15 -vds 0.2 -vsb 0
} -returnCodes error -errorCode {BHAWS LUT} -result {lookup needs one of -gmid and -vgs}

test lut-7.3 {both gm/ID and VGS} -body {
    ::bhaws::lut::lookup $small id_w -l 0.15 -vds 0.2 -vsb 0 -vgs 0.4 -gmid 12
} -returnCodes error -errorCode {BHAWS LUT} -result {lookup needs one of -gmid and -vgs}

test lut-7.4 {a length that is not a number} -body {
    ::bhaws::lut::lookup $small id_w -l short -vds 0.2 -vsb 0 -vgs 0.4
} -returnCodes error -errorCode {BHAWS LUT} -result {lookup needs -l as a number, got 'short'}

# ------------------------------------------------------------------------------
# shell entry
# ------------------------------------------------------------------------------

proc shell {args} {
    set status [catch {exec [file join $::root bin bhaws] {*}$args 2>@1} output]
    return [list $status [regsub {\nchild process exited abnormally$} $output {}]]
}

test lut-8.1 {bin/bhaws lut lookup prints each column} -body {
    shell lut lookup -device nfet_01v8 -corner tt -L 0.5 -vds 0.5 -vsb 0.1 -gmid 13 -dir [file join $runs small] vgs id_w
} -result [list 0 "vgs = 0.7\nid_w = [format %.6g [small_value id_w 0.5 0.5 0.1 0.7]]"]

# The words as a shell passes them: {tt and ss} apart.
test lut-8.2 {bin/bhaws takes braced lists as the Tcl console does} -body {
    shell lut build -device nfet_01v8 -corners \{tt ss\} -L \{0.15 0.5\} -vds \{0.3 0.6\} -vsb 0 -vgs \{0.5 0.9\} \
        -o [file join $runs shell tables] -runs [file join $runs shell runs]
} -match glob -result {0 {*tt.tsv*ss.tsv}}

test lut-8.3 {bin/bhaws fails in one line on an unknown device} -body {
    shell lut lookup -device nfet_99v9 -corner tt -L 0.3 -vds 0.5 -vsb 0.1 -gmid 13 id_w
} -match glob -result {1 {bhaws: unknown device 'nfet_99v9'; known: *}}

test lut-8.4 {bin/bhaws fails on a table not built} -body {
    shell lut lookup -device nfet_01v8 -corner ss_hot -L 0.3 -vds 0.5 -vsb 0.1 -gmid 13 -dir [file join $runs small] id_w
} -match glob -result {1 {bhaws: no table of sky130_fd_pr__nfet_01v8 at ss_hot (*ss_hot.tsv); build it with bhaws lut build -device sky130_fd_pr__nfet_01v8 -corners ss_hot; corners with tables of sky130_fd_pr__nfet_01v8: *tt}}

test lut-8.4a {bin/bhaws names an unknown corner, with the corners that have tables} -body {
    shell lut lookup -device nfet_01v8 -corner nokit -L 0.3 -vds 0.5 -vsb 0.1 -gmid 13 -dir [file join $runs small] id_w
} -match glob -result {1 {bhaws: unknown corner 'nokit'; corners with tables of sky130_fd_pr__nfet_01v8: *tt}}

# ss is no corner of the limits files, but the nfet has a table there.
test lut-8.4c {a corner that another device has tables of is no unknown corner} -body {
    set folder [file join $runs other_device]
    file mkdir [file join $folder sky130_fd_pr__nfet_01v8]
    file copy -force [file join $runs small sky130_fd_pr__nfet_01v8 tt.tsv] [file join $folder sky130_fd_pr__nfet_01v8 ss.tsv]
    shell lut lookup -device pfet_01v8 -corner ss -L 0.3 -vds 0.5 -vsb 0.1 -gmid 13 -dir $folder id_w
} -match glob -result {1 {bhaws: no table of sky130_fd_pr__pfet_01v8 at ss (*ss.tsv); build it with bhaws lut build -device sky130_fd_pr__pfet_01v8 -corners ss; no corner has a table of sky130_fd_pr__pfet_01v8}}

test lut-8.4b {a garbled limits file is an error, not an unknown corner} -body {
    set project [file join $runs garbled_project]
    file mkdir [file join $project signoff] [file join $project specs]
    set channel [open [file join $project signoff bad.limits.toml] w]
    puts $channel "\[\[corner\]\]\nname = "
    close $channel
    set here [pwd]
    cd $project
    try {
        catch {::bhaws::lut::table nfet_01v8 nokit [file join $runs small]} message
    } finally {
        cd $here
    }
    set message
} -match glob -result {no table *nokit.tsv, and the project's corners cannot be read: *}

test lut-8.5 {bin/bhaws fails on an unknown lookup option} -body {
    shell lut lookup -device nfet_01v8 -corner tt -L 0.3 -vds 0.5 -vsb 0.1 -gm 13 -dir [file join $runs small] id_w
} -match glob -result {1 {bhaws: lookup option '-gm' is unknown or has no value; known: *}}

test lut-8.6 {bin/bhaws fails on a lookup without a column} -body {
    shell lut lookup -device nfet_01v8 -corner tt -L 0.3 -vds 0.5 -vsb 0.1 -gmid 13 -dir [file join $runs small]
} -result {1 {bhaws: lookup names no column}}

# An open brace that the shell never closes.
test lut-8.7 {bin/bhaws fails on a command line it cannot read} -body {
    shell lut build -device nfet_01v8 -L \{0.15 0.5
} -result [list 1 "bhaws: cannot read the command line 'lut build -device nfet_01v8 -L \{0.15 0.5'"]

cleanupTests
