# ==============================================================================
# compare.tcl    hand equations against ngspice at the typical corner
# ==============================================================================

namespace eval ::bhaws::compare {

    # compared figures: unit and format
    variable figures {
        gm1_ms            mS    %.3f
        gm2_ms            mS    %.3f
        gmp_ms            mS    %.3f
        rout_cascode_kohm kohm  %.3f
        miller            1     %.3f
        gain              V/V   %.3f
        rin_ohm           ohm   %.2f
        out_pole_mhz      MHz   %.1f
        f3db_mhz          MHz   %.1f
        loop_pole_mhz     MHz   %.1f
        excess_noise      1     %.4f
    }
    variable tolerance 0.25

    # measurement code that the benches include
    variable measure_folder [file normalize [file join [file dirname [info script]] measure]]
}

# ------------------------------------------------------------------------------
# errors
# ------------------------------------------------------------------------------

proc ::bhaws::compare::fail {message} {
    return -code error -errorcode {BHAWS COMPARE} $message
}

# ------------------------------------------------------------------------------
# judging
# ------------------------------------------------------------------------------

# Rows {figure unit predicted simulated error verdict} and the count of
# failed figures. A figure fails when |predicted - simulated| exceeds the
# tolerance times |simulated|, and when either side is missing; a value
# that is not a number is an error.
proc ::bhaws::compare::judge {predicted simulated} {
    variable figures
    variable tolerance
    set rows {}
    set failed 0
    foreach {figure unit form} $figures {
        set values [::bhaws::ngspice::side_values $figure [list predicted $predicted simulated $simulated] \
            ::bhaws::compare::fail]
        lassign $values p s
        if {"-" in $values} {
            incr failed
            lappend rows [list $figure $unit [expr {$p eq "-" ? $p : [format $form $p]}] \
                [expr {$s eq "-" ? $s : [format $form $s]}] - MISSING]
            continue
        }
        if {$s == 0} {
            fail "the simulated value of $figure is zero, so no relative error can be taken"
        }
        set error [expr {($p - $s) / abs($s)}]
        set verdict [expr {abs($p - $s) <= $tolerance * abs($s) ? "pass" : "FAIL"}]
        if {$verdict ne "pass"} {
            incr failed
        }
        lappend rows [list $figure $unit [format $form $p] [format $form $s] [format %+.1f%% [expr {100 * $error}]] $verdict]
    }
    return [list $rows $failed]
}

proc ::bhaws::compare::figure_names {} {
    variable figures
    set names {}
    foreach {name unit form} $figures {
        lappend names $name
    }
    return $names
}

proc ::bhaws::compare::table {rows} {
    set lines [list [format "%-18s %-5s %12s %12s %8s  %s" figure unit predicted simulated error verdict]]
    foreach row $rows {
        lappend lines [format "%-18s %-5s %12s %12s %8s  %s" {*}$row]
    }
    return $lines
}

# ------------------------------------------------------------------------------
# decks
# ------------------------------------------------------------------------------

# Deck text with every relative .include made absolute from folder.
proc ::bhaws::compare::absolute_includes {text folder} {
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^(\s*\.include\s+)"?([^"\s]+)"?\s*$} $line -> head path]} {
            set line "$head[file normalize [file join $folder $path]]"
        }
        lappend lines $line
    }
    return [join $lines \n]
}

# Inner device of a kit transistor of the cell, for @...[gm].
proc ::bhaws::compare::device {params name} {
    return "@m.xdut.x$name.msky130_fd_pr__[dict get $params $name model]"
}

# Every deck runs the bench circuit with the netlist of the schematic, at
# the corner's models, resistor and capacitor corner and temperature, with
# the source set to the quiescent input as the benches set it.
proc ::bhaws::compare::decks {spec params bench_folder netlist library corner} {
    set circuit [::bhaws::ngspice::read_file [file join $bench_folder bench_circuit.sp]]
    set circuit [absolute_includes $circuit $bench_folder]
    if {![regsub -line {^\s*\.include\s+\S*build/[^\s/]+/[^\s/]+\.spice\s*$} $circuit ".include $netlist" circuit]} {
        fail "[file join $bench_folder bench_circuit.sp] includes no built netlist to replace"
    }
    set head [list {*}[::bhaws::resistor::model_lines $library [::bhaws::resistor::corner_of $corner]] \
        ".temp [dict get $corner temp]" $circuit]
    set quiescent ".include [file join $::bhaws::compare::measure_folder quiescent.sp]"
    set m1 [device $params m1]
    set m2 [device $params m2]
    set mp [device $params mp]

    set decks [dict create]

    # transconductances at the bench's operating point
    dict set decks op [list {*}$head ".control" $quiescent "op" \
        "let gm1_ms = $m1\[gm\]*1000" "let gm2_ms = $m2\[gm\]*1000" "let gmp_ms = $mp\[gm\]*1000" \
        "print gm1_ms gm2_ms gmp_ms" ".endc" ".end"]

    # transfer, Miller factor, Rin and the loop pole from v(OUT)/v(IN)
    dict set decks ac [list {*}$head ".control" $quiescent \
        "ac dec 100 1e6 5e9" \
        "let transfer = abs(2*v(out)/v(src))" \
        "meas ac gain find transfer at=10e6" \
        "let edge_level = gain/sqrt(2)" \
        "meas ac edge_hz when transfer=edge_level fall=1 from=10e6" \
        "let f3db_mhz = edge_hz/1e6" \
        "let miller_factor = 1 + abs(v(xdut.x)/v(in))" \
        "meas ac miller find miller_factor at=10e6" \
        "let input_resistance = real(v(in)/i(vsense))" \
        "meas ac rin_ohm find input_resistance at=1e6" \
        "let loop = abs(v(out)/v(in))" \
        "meas ac loop_low find loop at=10e6" \
        "let loop_level = loop_low/sqrt(2)" \
        "meas ac loop_hz when loop=loop_level fall=1 from=10e6" \
        "let loop_pole_mhz = loop_hz/1e6" \
        "print f3db_mhz loop_pole_mhz" ".endc" ".end"]

    # closed-loop output pole: OUT driven by a current, the source quiet
    dict set decks output [list {*}$head "iprobe 0 out dc 0 ac 1" ".control" $quiescent \
        "alter vs acmag = 0" \
        "ac dec 100 1e6 5e9" \
        "let impedance = abs(v(out))" \
        "meas ac zout_low find impedance at=10e6" \
        "let zout_level = zout_low/sqrt(2)" \
        "meas ac zout_hz when impedance=zout_level fall=1 from=10e6" \
        "let out_pole_mhz = zout_hz/1e6" \
        "print out_pole_mhz" ".endc" ".end"]

    # noise factor
    dict set decks noise [list {*}$head ".control" $quiescent \
        ".include [file join $::bhaws::compare::measure_folder noise.sp]" ".endc" ".end"]

    # cascode alone, at the bench's levels, without load and feedback
    set copies [cascode_copies $netlist]
    dict set decks cascode [list {*}$head {*}$copies \
        "vcopy_in   copy_in   0 dc 0" \
        "vcopy_cas  copy_cas  0 dc 0" \
        "vcopy_out  copy_out  0 dc 0 ac 1" \
        ".control" $quiescent "op" \
        "let level_in = v(in)" "let level_cas = v(xdut.vcas)" "let level_out = v(out)" \
        {set level_in = "$&level_in"} {set level_cas = "$&level_cas"} {set level_out = "$&level_out"} \
        {alter vcopy_in dc = $level_in} {alter vcopy_cas dc = $level_cas} {alter vcopy_out dc = $level_out} \
        "ac lin 1 1e3 1e3" \
        "let rout_cascode_kohm = 1/abs(real(i(vcopy_out)))/1000" \
        "print rout_cascode_kohm" ".endc" ".end"]

    set texts [dict create]
    dict for {name lines} $decks {
        dict set texts $name "* [dict get $spec cell] compare: $name\n[join $lines \n]\n"
    }
    return $texts
}

# M1 and M2 of the netlist, renamed and moved to nets of their own.
proc ::bhaws::compare::cascode_copies {netlist} {
    set text [::bhaws::ngspice::read_file $netlist]
    regsub -all {\n\+} $text { } text
    set copies {}
    set nets {X copy_x IN copy_in VCAS copy_cas OUT copy_out VSS 0}
    foreach name {XM1 XM2} {
        if {![regexp -line "^$name\\s+(\\S+)\\s+(\\S+)\\s+(\\S+)\\s+(\\S+)\\s+(.*)$" $text -> d g s b rest]} {
            fail "netlist $netlist has no instance $name"
        }
        set mapped {}
        foreach net [list $d $g $s $b] {
            if {![dict exists $nets $net]} {
                fail "instance $name of $netlist is on net $net, which the cascode copy does not know"
            }
            lappend mapped [dict get $nets $net]
        }
        lappend copies "xcopy_[string tolower [string range $name 1 end]] [join $mapped { }] $rest"
    }
    return $copies
}

# ------------------------------------------------------------------------------
# simulation
# ------------------------------------------------------------------------------

# Figures of each deck that the comparison reads.
proc ::bhaws::compare::wanted {} {
    return {
        op      {gm1_ms gm2_ms gmp_ms}
        ac      {gain f3db_mhz miller rin_ohm loop_pole_mhz}
        output  {out_pole_mhz}
        noise   {nf_db}
        cascode {rout_cascode_kohm}
    }
}

proc ::bhaws::compare::simulate {texts folder workers {wanted ""}} {
    if {$wanted eq ""} {
        set wanted [wanted]
    }
    set jobs {}
    dict for {name text} $texts {
        if {[dict exists $wanted $name]} {
            lappend jobs [list $name [file join $folder $name] $text]
        }
    }
    try {
        set outputs [::bhaws::ngspice::run_all $jobs $workers]
    } trap {BHAWS NGSPICE} message {
        fail $message
    }
    set simulated [dict create]
    dict for {name names} $wanted {
        if {![dict exists $outputs $name]} {
            fail "no run of the $name deck"
        }
        try {
            set printed [::bhaws::ngspice::figures [dict get $outputs $name]]
        } trap {BHAWS NGSPICE VALUE} message {
            fail "ngspice run in [file normalize [file join $folder $name]] $message"
        }
        foreach figure $names {
            if {![dict exists $printed $figure]} {
                fail "ngspice run in [file normalize [file join $folder $name]] printed no $figure"
            }
            dict set simulated $figure [dict get $printed $figure]
        }
    }
    if {[dict exists $simulated nf_db]} {
        dict set simulated excess_noise [expr {pow(10, [dict get $simulated nf_db] / 10.0) - 1}]
    }
    return $simulated
}

# ------------------------------------------------------------------------------
# command
# ------------------------------------------------------------------------------

# bhaws compare NAME ?-corner C? ?-lut FOLDER? ?-runs FOLDER? ?-j N? ?-kit KIT?
# Prints the table; an error after it when any figure fails. The corner is
# the limits file's first, the typical one, unless -corner names another.
proc ::bhaws::compare::command {args} {
    if {[llength $args] < 1 || [string match -* [lindex $args 0]]} {
        fail "usage: bhaws compare NAME ?-corner C? ?-lut FOLDER? ?-runs FOLDER? ?-j N? ?-kit KIT?"
    }
    set cell [lindex $args 0]
    set options [::bhaws::lut::option_values [lrange $args 1 end] \
        [dict create -corner "" -lut lut -runs [file join runs compare $cell] -j "" -kit sky130A]]

    # design
    set spec_file   [file join specs $cell.tcl]
    set bench_folder [file join design $cell]
    set params_file [file join $bench_folder ${cell}_params.tcl]
    set netlist     [file normalize [file join build $cell $cell.spice]]
    try {
        set spec [::bhaws::spec::read $spec_file]
    } trap {BHAWS LIMITS} message {
        fail "spec file $spec_file: $message"
    }
    if {![file readable $netlist]} {
        fail "no netlist $netlist of the schematic; run make first"
    }
    set params [::bhaws::schematic::read_params $params_file]
    set corner_name [dict get $options -corner]
    if {$corner_name eq ""} {
        set corner_name [lindex [dict keys [dict get $spec corners]] 0]
    }
    if {![dict exists $spec corners $corner_name]} {
        fail "no corner '$corner_name' in the limits file; known: [join [dict keys [dict get $spec corners]] {, }]"
    }
    set corner [dict get $spec corners $corner_name]
    set workers [dict get $options -j]
    if {$workers eq ""} {
        set workers [::bhaws::lut::worker_count]
    }

    # predicted and simulated
    try {
        set prediction [::bhaws::fbcascode::predict $params $spec $corner_name [dict get $options -lut]]
        set predicted [dict get $prediction figures]
    } trap {BHAWS LUT} message {
        fail "device tables: $message"
    } trap {BHAWS RESISTOR} message {
        fail "resistor tables: $message"
    }
    set library [::bhaws::lut::library [dict get $options -kit]]
    set texts [decks $spec $params $bench_folder $netlist $library $corner]
    set simulated [simulate $texts [file join [dict get $options -runs] $corner_name] $workers]

    # table
    lassign [judge $predicted $simulated] rows failed
    set lines [list "bhaws compare $cell at $corner_name: hand equations against ngspice on the schematic" ""]
    lappend lines {*}[table $rows]
    dict for {figure message} [dict get $prediction errors] {
        if {$figure in [figure_names]} {
            lappend lines "no prediction of $figure: $message"
        }
    }
    puts [join $lines \n]
    flush stdout
    if {$failed > 0} {
        fail "$failed of [llength $rows] figures are missing or more than 25% from the simulation"
    }
    return [list "" "all [llength $rows] figures within 25% of the simulation"]
}
