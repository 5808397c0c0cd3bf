# ==============================================================================
# model.tcl    Verilog-A model of a block, fitted and checked
# ==============================================================================

namespace eval ::bhaws::model {
    variable compiler openvaf

    # measurement code that the benches include
    variable measure_folder [file normalize [file join [file dirname [info script]] measure]]

    # fit
    # The input impedance is fitted over the band of S11, the transfer from
    # the 10 MHz point of the gain to 6 dB below it; the white noise is
    # taken at the frequency of NF, the flicker noise below the hump of the
    # bias network's noise (100 kHz to some tens of MHz at tt).
    variable sweep             {dec 100 1e6 50e9}
    variable input_band        {1e6 500e6}
    variable gain_hz           10e6
    variable transfer_fall_db  6
    variable output_hz         10e6
    variable white_hz          100e6
    variable flicker_hz        10e3
    variable iterations        1000

    # columns of the ac deck's response table, after the frequency
    variable response {
        impedance_real  impedance_imaginary
        transfer_real   transfer_imaginary
        gain_real       gain_imaginary
    }

    # fitted parameters: unit and description
    variable fitted_parameters {
        in_level           V       {IN, undriven}
        out_level          V       {OUT at the IN level}
        input_resistance   ohm     {series with the inductance}
        input_inductance   H       {rise of Zin as the loop gain falls}
        input_capacitance  F       {IN to VSS}
        gain               V/V     {low-frequency gain, inverting}
        first_pole         Hz      {}
        second_pole        Hz      {}
        output_resistance  ohm     {}
        supply_current     A       {VDD to VSS}
        noise_white        V^2/Hz  {at OUT, open circuit}
        noise_flicker      V^2     {at OUT, open circuit, at 1 Hz}
    }

    # checked figures: unit, tolerance, kind of tolerance, format
    variable checks {
        gain_db     dB   0.3    absolute  %.3f
        f3db_mhz    MHz  0.10   relative  %.1f
        peaking_db  dB   0.3    absolute  %.3f
        s11_db      dB   1.5    absolute  %.2f
        nf_db       dB   0.3    absolute  %.3f
        idd_ma      mA   0.03   relative  %.4f
        in_v        V    0.010  absolute  %.4f
    }
    variable table_columns {figure unit model transistors difference tolerance verdict}
}

# ------------------------------------------------------------------------------
# errors
# ------------------------------------------------------------------------------

proc ::bhaws::model::fail {message} {
    return -code error -errorcode {BHAWS MODEL} $message
}

# ------------------------------------------------------------------------------
# judging
# ------------------------------------------------------------------------------

# Rows {figure unit model transistors difference tolerance verdict} and the
# count of failed figures. A figure fails outside its tolerance and when
# either side is missing; a value that is not a number is an error.
proc ::bhaws::model::judge {model transistors} {
    variable checks
    set rows {}
    set failed 0
    foreach {figure unit tolerance kind form} $checks {
        set values [::bhaws::ngspice::side_values $figure [list model $model transistor $transistors] \
            ::bhaws::model::fail]
        lassign $values m t
        set allowed [tolerance_text $tolerance $kind]
        if {"-" in $values} {
            incr failed
            lappend rows [list $figure $unit [expr {$m eq "-" ? $m : [format $form $m]}] \
                [expr {$t eq "-" ? $t : [format $form $t]}] - $allowed MISSING]
            continue
        }
        if {$kind eq "relative"} {
            if {$t == 0} {
                fail "the transistor value of $figure is zero, so no relative difference can be taken"
            }
            set inside [expr {abs($m - $t) <= $tolerance * abs($t)}]
            set difference [format %+.2f%% [expr {100.0 * ($m - $t) / abs($t)}]]
        } else {
            set inside [expr {abs($m - $t) <= $tolerance}]
            set difference [format [string map {% %+} $form] [expr {$m - $t}]]
        }
        if {!$inside} {
            incr failed
        }
        lappend rows [list $figure $unit [format $form $m] [format $form $t] $difference $allowed \
            [expr {$inside ? "pass" : "FAIL"}]]
    }
    return [list $rows $failed]
}

proc ::bhaws::model::tolerance_text {tolerance kind} {
    if {$kind eq "relative"} {
        return [format %g%% [expr {100.0 * $tolerance}]]
    }
    return [format %g $tolerance]
}

proc ::bhaws::model::table {rows} {
    variable table_columns
    set form "%-11s %-4s %12s %12s %11s %10s  %s"
    set lines [list [format $form {*}$table_columns]]
    foreach row $rows {
        lappend lines [format $form {*}$row]
    }
    return $lines
}

# Tab-separated, one header line; a relative difference and tolerance
# carry a % sign, an absolute one is in the figure's unit.
proc ::bhaws::model::write_table {file rows} {
    variable table_columns
    set lines [list [join $table_columns \t]]
    foreach row $rows {
        lappend lines [join $row \t]
    }
    write_whole $file [join $lines \n]\n
}

# ------------------------------------------------------------------------------
# files
# ------------------------------------------------------------------------------

# Written beside the target and renamed into place, so that a run that
# stops half-way leaves the earlier file as it was.
proc ::bhaws::model::write_whole {file text} {
    file mkdir [file dirname $file]
    set partial $file.partial
    try {
        ::bhaws::ngspice::write_file $partial $text
        file rename -force $partial $file
    } on error message {
        file delete $partial
        fail "cannot write $file: $message"
    }
    return $file
}

# Columns of a wrdata file written with wr_singlescale and wr_vecnames:
# a dict of name -> list of values, in the order of names.
proc ::bhaws::model::read_columns {file names} {
    if {![file readable $file]} {
        fail "ngspice wrote no $file"
    }
    set lines [split [string trim [::bhaws::ngspice::read_file $file]] \n]
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {$header ne $names} {
        fail "$file has the columns '$header', not '$names'"
    }
    set columns [dict create]
    foreach name $names {
        dict set columns $name {}
    }
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $names]} {
            fail "line $number of $file has [llength $fields] fields, not [llength $names]"
        }
        foreach name $names value $fields {
            if {![::bhaws::ngspice::finite $value]} {
                fail "line $number of $file holds '$value', which is not a finite number"
            }
            dict lappend columns $name $value
        }
    }
    if {$number < 3} {
        fail "$file holds no rows"
    }
    set previous 0
    foreach frequency [dict get $columns [lindex $names 0]] {
        if {$frequency <= $previous} {
            fail "the frequencies of $file do not rise"
        }
        set previous $frequency
    }
    return $columns
}

# Values of the parameters of a written model, as a dict.
proc ::bhaws::model::parameters {file} {
    if {![file readable $file]} {
        fail "no model $file"
    }
    set values [dict create]
    foreach {- name value} [regexp -all -inline -line \
        {^\s*parameter\s+real\s+(\w+)\s*=\s*(\S+?)\s*;} [::bhaws::ngspice::read_file $file]] {
        dict set values $name $value
    }
    return $values
}

# ------------------------------------------------------------------------------
# design
# ------------------------------------------------------------------------------

# Benches, spec, netlist of the schematic, model library and the limits
# file's first corner, the typical one.
proc ::bhaws::model::design {cell kit} {
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $cell]} {
        fail "'$cell' is not a design name"
    }
    set bench_folder [file join design $cell]
    set circuit_file [file join $bench_folder bench_circuit.sp]
    if {![file readable $circuit_file]} {
        fail "design '$cell' has no benches: $circuit_file is missing"
    }
    set spec_file [file join specs $cell.tcl]
    try {
        set spec [::bhaws::spec::read $spec_file]
    } trap {BHAWS SPEC} message {
        fail $message
    } trap {BHAWS LIMITS} message {
        fail "spec file $spec_file: $message"
    }
    set netlist [file normalize [file join build $cell $cell.spice]]
    if {![file readable $netlist]} {
        fail "no netlist $netlist of the schematic; run make first"
    }
    try {
        set library [::bhaws::lut::library $kit]
    } trap {BHAWS LUT} message {
        fail $message
    }
    set corner_name [lindex [dict keys [dict get $spec corners]] 0]
    set corner [dict get $spec corners $corner_name]
    try {
        set models [::bhaws::resistor::model_lines $library [::bhaws::resistor::corner_of $corner]]
    } trap {BHAWS RESISTOR} message {
        fail $message
    }
    set circuit [::bhaws::compare::absolute_includes [::bhaws::ngspice::read_file $circuit_file] $bench_folder]
    return [dict create cell $cell circuit_file $circuit_file circuit $circuit netlist $netlist \
        corner_name $corner_name corner $corner models $models]
}

# Head of a deck: the corner's models and temperature, and the bench
# circuit with its cell taken from netlist.
proc ::bhaws::model::head {design netlist} {
    set circuit [dict get $design circuit]
    if {![regsub -line {^\s*\.include\s+\S*build/[^\s/]+/[^\s/]+\.spice\s*$} $circuit ".include $netlist" circuit]} {
        fail "[dict get $design circuit_file] includes no built netlist to replace"
    }
    return [list {*}[dict get $design models] ".temp [dict get $design corner temp]" $circuit]
}

# Capacitors from OUT to ground in the bench circuit: the load.
proc ::bhaws::model::load_capacitors {design} {
    set names {}
    foreach line [split [dict get $design circuit] \n] {
        if {[regexp -nocase {^\s*(c\S*)\s+(\S+)\s+(\S+)\s} $line -> name first second]
            && [lsort [string tolower [list $first $second]]] eq {0 out}} {
            lappend names [string tolower $name]
        }
    }
    if {[llength $names] == 0} {
        fail "[dict get $design circuit_file] has no load capacitor from out to 0"
    }
    return $names
}

# ------------------------------------------------------------------------------
# fit decks
# ------------------------------------------------------------------------------

proc ::bhaws::model::fit_decks {design} {
    variable measure_folder
    variable response
    variable sweep
    variable output_hz
    variable white_hz
    variable flicker_hz
    set head [head $design [dict get $design netlist]]
    set quiescent ".include [file join $measure_folder quiescent.sp]"
    set load [join [lmap name [load_capacitors $design] {string cat @ $name {[capacitance]}}] " + "]

    set decks [dict create]

    # levels, supply current, source and load
    dict set decks op [list {*}$head ".control" $quiescent \
        ".include [file join $measure_folder op.sp]" \
        "let supply_v = v(vdd) - v(vss)" \
        "let rs_ohm = @rs\[resistance\]" \
        "let load_f = $load" \
        "print supply_v" "print rs_ohm" "print load_f" ".endc" ".end"]

    # input impedance, transfer from the source and v(OUT)/v(IN)
    dict set decks ac [list {*}$head ".control" $quiescent \
        "ac $sweep" \
        "set wr_singlescale" "set wr_vecnames" \
        "let impedance_real = real(v(in)/i(vsense))" "let impedance_imaginary = imag(v(in)/i(vsense))" \
        "let transfer_real = real(2*v(out)/v(src))" "let transfer_imaginary = imag(2*v(out)/v(src))" \
        "let gain_real = real(v(out)/v(in))" "let gain_imaginary = imag(v(out)/v(in))" \
        "wrdata response.txt [join $response]" ".endc" ".end"]

    # output resistance: OUT driven by a current, the source quiet
    dict set decks output [list {*}$head "iprobe 0 out dc 0 ac 1" ".control" $quiescent \
        "alter vs acmag = 0" \
        "ac lin 1 $output_hz $output_hz" \
        "let output_ohm = real(v(out))" \
        "print output_ohm" ".endc" ".end"]

    # noise added at OUT, at the flicker and the white point
    dict set decks noise [list {*}$head ".control" $quiescent \
        "noise v(out) vs lin 1 $flicker_hz $flicker_hz 1" \
        "let added_flicker_v2 = onoise_spectrum^2 - onoise_rs^2" \
        "print added_flicker_v2" \
        "noise v(out) vs lin 1 $white_hz $white_hz 1" \
        "let added_white_v2 = onoise_spectrum^2 - onoise_rs^2" \
        "print added_white_v2" ".endc" ".end"]

    set texts [dict create]
    dict for {name lines} $decks {
        dict set texts $name "* [dict get $design cell] model fit: $name\n[join $lines \n]\n"
    }
    return $texts
}

# Printed figures of each fit deck, and the response table of the ac deck.
proc ::bhaws::model::fit_runs {texts folder workers} {
    variable response
    set wanted {
        op      {in_v out_v idd_ma supply_v rs_ohm load_f}
        output  {output_ohm}
        noise   {added_flicker_v2 added_white_v2}
    }
    set outputs [run $texts $folder $workers]
    set figures [dict create]
    dict for {name names} $wanted {
        set printed [printed $outputs $name $folder]
        foreach figure $names {
            if {![dict exists $printed $figure]} {
                fail "ngspice run in [file normalize [file join $folder $name]] printed no $figure"
            }
            dict set figures $figure [dict get $printed $figure]
        }
    }
    set columns [read_columns [file join $folder ac response.txt] \
        [list frequency {*}$response]]
    return [list $figures $columns]
}

proc ::bhaws::model::run {texts folder workers} {
    set jobs {}
    dict for {name text} $texts {
        lappend jobs [list $name [file join $folder $name] $text]
    }
    try {
        return [::bhaws::ngspice::run_all $jobs $workers]
    } trap {BHAWS NGSPICE} message {
        fail $message
    }
}

proc ::bhaws::model::printed {outputs name folder} {
    if {![dict exists $outputs $name]} {
        fail "no run of the $name deck"
    }
    try {
        return [::bhaws::ngspice::figures [dict get $outputs $name]]
    } trap {BHAWS NGSPICE VALUE} message {
        fail "ngspice run in [file normalize [file join $folder $name]] $message"
    }
}

# ------------------------------------------------------------------------------
# minimiser
# ------------------------------------------------------------------------------

# Nelder-Mead simplex over a fixed count of iterations; function takes a
# point (a list of numbers) and returns the value to minimise.
proc ::bhaws::model::minimise {function start step count} {
    set size [llength $start]
    set points [list $start]
    for {set index 0} {$index < $size} {incr index} {
        set point $start
        lset point $index [expr {[lindex $point $index] + $step}]
        lappend points $point
    }
    set values [lmap point $points {{*}$function $point}]

    for {set iteration 0} {$iteration < $count} {incr iteration} {

        # best first
        set order  [lsort -real -indices $values]
        set points [lmap index $order {lindex $points $index}]
        set values [lmap index $order {lindex $values $index}]
        set worst  [lindex $points end]

        # centre of all but the worst
        set centre [lrepeat $size 0.0]
        foreach point [lrange $points 0 end-1] {
            set centre [lmap sum $centre coordinate $point {expr {$sum + $coordinate / $size}}]
        }

        # reflection, expansion, contraction, shrink
        set reflected [along $centre $worst -1.0]
        set value [{*}$function $reflected]
        if {$value < [lindex $values 0]} {
            set expanded [along $centre $worst -2.0]
            set expanded_value [{*}$function $expanded]
            if {$expanded_value < $value} {
                set reflected $expanded
                set value $expanded_value
            }
            lset points end $reflected
            lset values end $value
        } elseif {$value < [lindex $values end-1]} {
            lset points end $reflected
            lset values end $value
        } else {
            set contracted [along $centre $worst 0.5]
            set contracted_value [{*}$function $contracted]
            if {$contracted_value < [lindex $values end]} {
                lset points end $contracted
                lset values end $contracted_value
            } else {
                set best [lindex $points 0]
                for {set index 1} {$index <= $size} {incr index} {
                    set point [along $best [lindex $points $index] 0.5]
                    lset points $index $point
                    lset values $index [{*}$function $point]
                }
            }
        }
    }
    return [lindex $points [lindex [lsort -real -indices $values] 0]]
}

# The point from origin towards target by share of their distance.
proc ::bhaws::model::along {origin target share} {
    return [lmap from $origin to $target {expr {$from + $share * ($to - $from)}}]
}

# ------------------------------------------------------------------------------
# fit
# ------------------------------------------------------------------------------

# Impedance {real imaginary} of (R + jwL) || 1/(jwC).
proc ::bhaws::model::input_impedance {resistance inductance capacitance omega} {
    set reactance [expr {$omega * $inductance}]
    set below_real      [expr {1 - $omega * $omega * $inductance * $capacitance}]
    set below_imaginary [expr {$omega * $resistance * $capacitance}]
    set below [expr {$below_real ** 2 + $below_imaginary ** 2}]
    return [list [expr {($resistance * $below_real + $reactance * $below_imaginary) / $below}] \
        [expr {($reactance * $below_real - $resistance * $below_imaginary) / $below}]]
}

# Reflection {real imaginary} of an impedance against the source.
proc ::bhaws::model::reflection {real imaginary source} {
    set below [expr {($real + $source) ** 2 + $imaginary ** 2}]
    return [list [expr {($real ** 2 - $source ** 2 + $imaginary ** 2) / $below}] \
        [expr {2 * $source * $imaginary / $below}]]
}

# Squared distance of the model's reflection from the schematic's, summed
# over points {omega real imaginary}; the point is {ln R, ln L, ln C}.
proc ::bhaws::model::reflection_error {points source point} {
    lassign [lmap value $point {expr {exp($value)}}] resistance inductance capacitance
    set sum 0.0
    foreach {omega target_real target_imaginary} $points {
        lassign [reflection {*}[input_impedance $resistance $inductance $capacitance $omega] $source] \
            real imaginary
        set sum [expr {$sum + ($real - $target_real) ** 2 + ($imaginary - $target_imaginary) ** 2}]
    }
    return $sum
}

# Squared distance of ln|A| of two poles from the target, summed over
# points {frequency ln|A|}; the point is {ln gain, ln first pole}, and
# the second pole is turn_square over the first.
proc ::bhaws::model::transfer_error {points turn_square point} {
    lassign $point log_gain log_pole
    set first  [expr {exp($log_pole)}]
    set second [expr {$turn_square / $first}]
    set sum 0.0
    foreach {frequency target} $points {
        set model [expr {$log_gain - 0.5 * log(1 + ($frequency / $first) ** 2)
            - 0.5 * log(1 + ($frequency / $second) ** 2)}]
        set sum [expr {$sum + ($model - $target) ** 2}]
    }
    return $sum
}

# R, L and C of the input from the reflection over the band of S11.
# The schematic's Zin rises inductively inside the band as the loop gain
# falls (53.8 + j6.3 ohm at 424 MHz at tt), which a shunt capacitance
# cannot follow: fitted without the inductance, C went to zero and the
# model's S11 read -31.6 dB against the schematic's -21.2 dB.
proc ::bhaws::model::fit_input {columns source} {
    variable input_band
    variable iterations
    lassign $input_band low high
    set points {}
    foreach frequency [dict get $columns frequency] real [dict get $columns impedance_real] \
        imaginary [dict get $columns impedance_imaginary] {
        if {$frequency >= $low * (1 - 1e-9) && $frequency <= $high * (1 + 1e-9)} {
            lappend points [expr {2 * acos(-1) * $frequency}] {*}[reflection $real $imaginary $source]
        }
    }
    if {[llength $points] < 30} {
        fail "the ac sweep has [expr {[llength $points] / 3}] points from $low to $high Hz; the input fit needs 10"
    }

    # start: R of the first point, 1 nH, 1 pF
    set start [list [expr {log([lindex [dict get $columns impedance_real] 0])}] \
        [expr {log(1e-9)}] [expr {log(1e-12)}]]
    set result [minimise [list ::bhaws::model::reflection_error $points $source] $start 0.5 $iterations]
    return [lmap value $result {expr {exp($value)}}]
}

# Frequency where -v(OUT)/v(IN) of the schematic, with the pole of the
# output resistance and the load taken out, passes -90 degrees.
proc ::bhaws::model::quarter_turn {columns output load} {
    set quarter [expr {acos(-1) / 2}]
    set previous_phase {}
    set previous_frequency {}
    foreach frequency [dict get $columns frequency] real [dict get $columns gain_real] \
        imaginary [dict get $columns gain_imaginary] {
        set load_term [expr {2 * acos(-1) * $frequency * $output * $load}]
        set phase [expr {atan2(-$imaginary - $real * $load_term, -$real + $imaginary * $load_term)}]
        if {$previous_phase eq ""} {
            if {abs($phase) > $quarter / 2} {
                fail "v(OUT)/v(IN) of the schematic is not inverting at [format %g $frequency] Hz"
            }
        } else {
            set phase [expr {$phase - 4 * $quarter * round(($phase - $previous_phase) / (4 * $quarter))}]
            if {$phase <= -$quarter} {
                set share [expr {(-$quarter - $previous_phase) / ($phase - $previous_phase)}]
                return [expr {exp(log($previous_frequency) + $share * (log($frequency) - log($previous_frequency)))}]
            }
        }
        set previous_phase $phase
        set previous_frequency $frequency
    }
    fail "-v(OUT)/v(IN) of the schematic does not pass -90 degrees below [format %g $previous_frequency] Hz"
}

# Gain and poles of the transfer behind the output resistance.
# The target is the transfer that gives the schematic's T = 2 v(OUT)/v(S)
# with the fitted input impedance and the bench's load, so that T holds
# where the impedance fit is loose. The magnitude alone would push the
# second pole out of reach, because feed-forward through the feedback
# resistor flattens |v(OUT)/v(IN)| above a few GHz; it is placed so that
# the model's phase passes -90 degrees where the schematic's does.
proc ::bhaws::model::fit_transfer {columns input source output load} {
    variable gain_hz
    variable transfer_fall_db
    variable iterations
    lassign $input resistance inductance capacitance
    set turn [quarter_turn $columns $output $load]

    # points from the 10 MHz one to the fall
    set reference {}
    set points {}
    foreach frequency [dict get $columns frequency] real [dict get $columns transfer_real] \
        imaginary [dict get $columns transfer_imaginary] {
        if {$frequency < $gain_hz * (1 - 1e-9)} {
            continue
        }
        set magnitude [expr {hypot($real, $imaginary)}]
        if {$reference eq ""} {
            set reference $magnitude
        } elseif {20 * log10($magnitude / $reference) < -$transfer_fall_db} {
            break
        }
        set omega [expr {2 * acos(-1) * $frequency}]
        lassign [input_impedance $resistance $inductance $capacitance $omega] z_real z_imaginary
        set target [expr {$magnitude * hypot($z_real + $source, $z_imaginary) / (2 * hypot($z_real, $z_imaginary))
            * hypot(1, $omega * $output * $load)}]
        lappend points $frequency [expr {log($target)}]
    }
    if {[llength $points] < 20} {
        fail "T falls $transfer_fall_db dB within [expr {[llength $points] / 2}] points of\
[format %g $gain_hz] Hz; the transfer fit needs 10"
    }

    # start: the gain at 10 MHz, a pole a decade below the turn
    set start [list [lindex $points 1] [expr {log($turn / 10)}]]
    lassign [minimise [list ::bhaws::model::transfer_error $points [expr {$turn ** 2}]] \
        $start 0.5 $iterations] log_gain log_pole
    set first [expr {exp($log_pole)}]
    if {$first >= $turn} {
        fail "the first pole, [format %g $first] Hz, is not below the -90 degree point, [format %g $turn] Hz"
    }
    return [list [expr {exp($log_gain)}] $first [expr {$turn ** 2 / $first}]]
}

# White and flicker parts from the noise added at the two points. Model
# noise reaches the bench's OUT through the output resistance and the
# load, so the open-circuit density is the added one times
# |1 + jw Rout Cload|^2.
proc ::bhaws::model::fit_noise {figures output load} {
    variable white_hz
    variable flicker_hz
    set densities {}
    foreach {name frequency} [list added_flicker_v2 $flicker_hz added_white_v2 $white_hz] {
        lappend densities [expr {[dict get $figures $name] * (1 + (2 * acos(-1) * $frequency * $output * $load) ** 2)}]
    }
    lassign $densities at_flicker at_white
    set flicker [expr {($at_flicker - $at_white) / (1.0 / $flicker_hz - 1.0 / $white_hz)}]
    set white   [expr {$at_white - $flicker / $white_hz}]
    if {$flicker <= 0 || $white <= 0} {
        fail "the added noise at OUT, [format %.4g $at_flicker] V^2/Hz at [format %g $flicker_hz] Hz\
and [format %.4g $at_white] V^2/Hz at [format %g $white_hz] Hz, has no positive white and flicker part"
    }
    return [list $white $flicker]
}

# Parameters of the model from the fit runs.
proc ::bhaws::model::fit {figures columns} {
    set source [dict get $figures rs_ohm]
    set load   [dict get $figures load_f]
    set output [dict get $figures output_ohm]
    if {$output <= 0 || $load <= 0 || $source <= 0} {
        fail "output resistance $output ohm, load $load F and source $source ohm must be positive"
    }
    set input [fit_input $columns $source]
    lassign $input resistance inductance capacitance
    lassign [fit_transfer $columns $input $source $output $load] gain first second
    lassign [fit_noise $figures $output $load] white flicker
    return [dict create \
        in_level          [dict get $figures in_v] \
        out_level         [dict get $figures out_v] \
        input_resistance  $resistance \
        input_inductance  $inductance \
        input_capacitance $capacitance \
        gain              $gain \
        first_pole        $first \
        second_pole       $second \
        output_resistance $output \
        supply_current    [expr {[dict get $figures idd_ma] / 1000.0}] \
        noise_white       $white \
        noise_flicker     $flicker]
}

# ------------------------------------------------------------------------------
# Verilog-A text
# ------------------------------------------------------------------------------

proc ::bhaws::model::rule {character indent} {
    return "$indent// [string repeat $character [expr {77 - [string length $indent]}]]"
}

proc ::bhaws::model::va_text {design fitted figures command} {
    variable fitted_parameters
    set cell   [dict get $design cell]
    set corner [dict get $design corner]

    # parameter lines
    set lines {}
    foreach {name unit about} $fitted_parameters {
        set value [format %.6g [dict get $fitted $name]]
        set comment [string trimright "[format %-7s $unit] $about"]
        lappend lines [format "    parameter real %-18s = %-12s  // %s" $name $value\; $comment]
    }

    set map [list \
        @cell@       $cell \
        @corner@     [dict get $design corner_name] \
        @process@    [dict get $corner process] \
        @temp@       [dict get $corner temp] \
        @vdd@        [format %g [dict get $figures supply_v]] \
        @command@    $command \
        @netlist@    [file join build $cell $cell.spice] \
        @circuit@    [dict get $design circuit_file] \
        @parameters@ [join $lines \n] \
        @rule@       [rule = ""] \
        @section@    [rule - "    "]]
    return [string map $map {@rule@
// @cell@.va    behavioural model of @cell@ at @corner@
@rule@

// Generated by '@command@'; do not edit. The parameters are fitted to
// @netlist@ in @circuit@ at corner @corner@
// (process @process@, @temp@ C, VDD @vdd@ V). The model is linear about that
// quiescent point.

`include "constants.vams"
`include "disciplines.vams"

module @cell@(IN, OUT, VDD, VSS);
    inout IN, OUT, VDD, VSS;
    electrical IN, OUT, VDD, VSS;
    electrical input_tap, first_lag, second_lag;

@section@
    // fitted parameters
@section@

@parameters@

    analog begin

        // input: resistance and inductance to the IN level, capacitance to VSS
        I(IN, input_tap)   <+ V(IN, input_tap) / input_resistance;
        V(input_tap, VSS)  <+ in_level + input_inductance * ddt(I(input_tap, VSS));
        I(IN, VSS)         <+ input_capacitance * ddt(V(IN, VSS));

        // transfer: two lags on internal nodes of one siemens
        I(first_lag, VSS)  <+ V(first_lag, VSS) + gain * (V(IN, VSS) - in_level);
        I(first_lag, VSS)  <+ ddt(V(first_lag, VSS)) / (2 * `M_PI * first_pole);
        I(second_lag, VSS) <+ V(second_lag, VSS) - V(first_lag, VSS);
        I(second_lag, VSS) <+ ddt(V(second_lag, VSS)) / (2 * `M_PI * second_pole);

        // output
        I(OUT, VSS)        <+ (V(OUT, VSS) - out_level - V(second_lag, VSS)) / output_resistance;

        // output noise, a current through the output resistance
        I(OUT, VSS)        <+ white_noise(noise_white / pow(output_resistance, 2), "white");
        I(OUT, VSS)        <+ flicker_noise(noise_flicker / pow(output_resistance, 2), 1, "flicker");

        // supply
        I(VDD, VSS)        <+ supply_current;
    end
endmodule
}]
}

# ------------------------------------------------------------------------------
# compile
# ------------------------------------------------------------------------------

proc ::bhaws::model::compile {va osdi} {
    variable compiler
    set command [auto_execok $compiler]
    if {$command eq ""} {
        fail "$compiler not found on PATH"
    }
    if {![file readable $va]} {
        fail "no model $va"
    }
    file mkdir [file dirname $osdi]
    set partial $osdi.partial
    file delete $partial
    if {[catch {exec {*}$command -o $partial $va 2>@1} output]} {
        file delete $partial
        regsub -all {\x1b\[[0-9;]*m} $output {} output
        set lines [split $output \n]
        set first [lsearch -inline -regexp $lines {(?i)error}]
        if {$first eq ""} {
            set first [lindex [split [string trim $output] \n] 0]
        }
        set place [lsearch -inline -regexp $lines {^\s*-->}]
        if {$place ne ""} {
            regsub {^\s*-->\s*} $place { at } place
        }
        fail "$compiler failed on $va: [string trim $first]$place"
    }
    if {![file exists $partial] || [file size $partial] == 0} {
        fail "$compiler wrote no $osdi from $va"
    }
    file rename -force $partial $osdi
    return $osdi
}

# ------------------------------------------------------------------------------
# check
# ------------------------------------------------------------------------------

# The compiled model as the cell, for the bench circuit's .include.
proc ::bhaws::model::cell_text {cell} {
    return [join [list "* $cell as its Verilog-A model" \
        ".subckt $cell IN OUT VDD VSS" \
        "nmodel IN OUT VDD VSS ${cell}_model" \
        ".ends" \
        ".model ${cell}_model $cell"] \n]\n
}

# Decks {view bench} -> text: the three benches' measurement code on the
# schematic and on the model. The op bench's window.sp and shift.sp are
# left out, as window.sp probes the cascode node, which the model has not.
# pre_osdi in .control runs before the circuit is read, so the model needs
# no .spiceinit of its own.
proc ::bhaws::model::check_decks {design osdi cell_file} {
    variable measure_folder
    set quiescent ".include [file join $measure_folder quiescent.sp]"
    set texts [dict create]
    foreach view {transistors model} {
        if {$view eq "transistors"} {
            set head [head $design [dict get $design netlist]]
            set loading {}
        } else {
            set head [head $design $cell_file]
            set loading [list "pre_osdi [file normalize $osdi]"]
        }
        foreach {bench code} {ac ac.sp noise noise.sp op op.sp} {
            set lines [list {*}$head ".control" {*}$loading $quiescent \
                ".include [file join $measure_folder $code]" ".endc" ".end"]
            dict set texts $view/$bench "* [dict get $design cell] model check: $view $bench\n[join $lines \n]\n"
        }
    }
    return $texts
}

# Figures of both views; a figure that a run does not print is left out.
proc ::bhaws::model::check_runs {texts folder workers} {
    set outputs [run $texts $folder $workers]
    set wanted {
        ac    {gain_db f3db_mhz peaking_db s11_db}
        noise {nf_db}
        op    {idd_ma in_v}
    }
    set views [dict create transistors {} model {}]
    foreach view {transistors model} {
        dict for {bench names} $wanted {
            set printed [printed $outputs $view/$bench $folder]
            foreach name $names {
                if {[dict exists $printed $name]} {
                    dict set views $view $name [dict get $printed $name]
                }
            }
        }
    }
    return $views
}

proc ::bhaws::model::check {design osdi va runs workers table_file} {
    set cell [dict get $design cell]

    # A check that stops must not leave the table of an earlier one.
    file delete $table_file

    if {![file exists $osdi]} {
        fail "no compiled model $osdi; run make build/model/$cell.osdi"
    }
    if {[file exists $va] && [file mtime $osdi] < [file mtime $va]} {
        fail "$osdi is older than $va; run make build/model/$cell.osdi"
    }
    file mkdir $runs
    set cell_file [file normalize [file join $runs model_cell.spice]]
    ::bhaws::ngspice::write_file $cell_file [cell_text $cell]
    set views [check_runs [check_decks $design $osdi $cell_file] $runs $workers]

    lassign [judge [dict get $views model] [dict get $views transistors]] rows failed
    write_table $table_file $rows
    set lines [list "bhaws model $cell -check at [dict get $design corner_name]:\
the model ($osdi) against the schematic" ""]
    lappend lines {*}[table $rows]
    puts [join $lines \n]
    flush stdout
    if {$failed > 0} {
        fail "$failed of [llength $rows] figures are missing or outside their tolerance; table in $table_file"
    }
    return [list "" "all [llength $rows] figures within their tolerance; table in $table_file"]
}

# ------------------------------------------------------------------------------
# command
# ------------------------------------------------------------------------------

proc ::bhaws::model::usage {} {
    return "usage: bhaws model NAME ?-o FILE? ?-runs FOLDER? ?-j N? ?-kit KIT?,\
or bhaws model NAME -check ?-osdi FILE? ?-table FILE? ?-runs FOLDER? ?-j N? ?-kit KIT?"
}

proc ::bhaws::model::option_values {words defaults} {
    return [::bhaws::lut::option_values $words $defaults ::bhaws::model::fail_with_usage]
}

proc ::bhaws::model::fail_with_usage {message} {
    fail "$message; [usage]"
}

# bhaws model NAME fits the model to the schematic at the typical corner
# and writes model/NAME.va; with -check it runs the benches on both.
proc ::bhaws::model::command {args} {
    variable fitted_parameters
    if {[llength $args] < 1 || [string match -* [lindex $args 0]]} {
        fail [usage]
    }
    set cell  [lindex $args 0]
    set words [lrange $args 1 end]
    set checking [expr {"-check" in $words}]
    set words [lsearch -all -inline -not -exact $words -check]
    set defaults [dict create -runs [file join runs model $cell] -j "" -kit sky130A]
    if {$checking} {
        dict set defaults -osdi  [file join build model $cell.osdi]
        dict set defaults -table [file join build model ${cell}_check.tsv]
    } else {
        dict set defaults -o [file join model $cell.va]
    }
    set options [option_values $words $defaults]
    set workers [dict get $options -j]
    if {$workers eq ""} {
        try {
            set workers [::bhaws::lut::worker_count]
        } trap {BHAWS LUT} message {
            fail $message
        }
    }
    set design [design $cell [dict get $options -kit]]
    set runs [dict get $options -runs]

    if {$checking} {
        return [check $design [dict get $options -osdi] [file join model $cell.va] \
            [file join $runs check] $workers [dict get $options -table]]
    }

    # fit
    lassign [fit_runs [fit_decks $design] [file join $runs fit] $workers] figures columns
    set fitted [fit $figures $columns]
    set text [va_text $design $fitted $figures "bhaws model $cell"]
    set file [write_whole [dict get $options -o] $text]

    set lines [list "bhaws model $cell: fitted at [dict get $design corner_name]\
to [dict get $design netlist]" "" [format "%-18s %12s  %s" parameter value unit]]
    foreach {name unit about} $fitted_parameters {
        lappend lines [format "%-18s %12s  %s" $name [format %.6g [dict get $fitted $name]] $unit]
    }
    puts [join $lines \n]
    flush stdout
    return [list "" "model in $file"]
}
