# ==============================================================================
# compare.tcl    hand equations against ngspice at each corner
# ==============================================================================

namespace eval ::bhaws::compare {

    # figures on the schematic: unit and format; S11 as the magnitude of
    # the reflection, so that its error is relative like the others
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
        reflection        1     %.4f
        excess_noise      1     %.4f
        cascode_ff        fF    %.2f
        mp_ff             fF    %.2f
        mp_us             uS    %.2f
        rd_ff             fF    %.3f
        rd_us             uS    %.1f
        rfb_ff            fF    %.3f
        rfb_us            uS    %.1f
        comparator_ff     fF    %.2f
    }

    # figures after extraction
    variable extracted_figures {
        gain              V/V   %.3f
        f3db_mhz          MHz   %.1f
        loop_pole_mhz     MHz   %.1f
        reflection        1     %.4f
        excess_noise      1     %.4f
        wiring_ff         fF    %.2f
        wiring_in_ff      fF    %.2f
        wiring_in_x_ff    fF    %.2f
        wiring_x_ff       fF    %.2f
    }

    # a figure fails past the first on the schematic; one past the listing
    # share must stand in signoff/pending
    variable tolerance 0.25
    variable listing   {schematic 0.05 extracted 0.10}

    # Parts at OUT, measured alone: instances of the cell by name, and the
    # comparator's stage of the bench circuit.
    variable parts {
        cascode  {XM1 XM2}
        mp       {XMP}
        rd       {XRD*}
        rfb      {XRFB*}
    }
    variable stage_instance xload
    variable part_frequency 10e6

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

# Rows {figure unit predicted simulated error verdict share} and the count
# of failed figures, share being the unrounded error. A figure fails when |predicted - simulated| exceeds the
# tolerance times |simulated|, and when either side is missing; a value
# that is not a number is an error. An empty tolerance fails no figure
# that both sides give.
proc ::bhaws::compare::judge {predicted simulated {figures ""} {tolerance ""}} {
    if {$figures eq ""} {
        set figures $::bhaws::compare::figures
    }
    if {$tolerance eq ""} {
        set tolerance $::bhaws::compare::tolerance
    } elseif {$tolerance eq "none"} {
        set tolerance ""
    }
    set rows {}
    set failed 0
    foreach {figure unit form} $figures {
        set values [::bhaws::ngspice::side_values $figure [list predicted $predicted simulated $simulated] \
            ::bhaws::compare::fail]
        lassign $values p s
        if {"-" in $values} {
            incr failed
            lappend rows [list $figure $unit [expr {$p eq "-" ? $p : [format $form $p]}] \
                [expr {$s eq "-" ? $s : [format $form $s]}] - MISSING -]
            continue
        }
        if {$s == 0} {
            fail "the simulated value of $figure is zero, so no relative error can be taken"
        }
        set error [expr {($p - $s) / abs($s)}]
        set verdict pass
        if {$tolerance ne "" && abs($p - $s) > $tolerance * abs($s)} {
            set verdict FAIL
            incr failed
        }
        lappend rows [list $figure $unit [format $form $p] [format $form $s] [format %+.1f%% [expr {100 * $error}]] \
            $verdict $error]
    }
    return [list $rows $failed]
}

proc ::bhaws::compare::figure_names {{figures ""}} {
    if {$figures eq ""} {
        set figures $::bhaws::compare::figures
    }
    set names {}
    foreach {name unit form} $figures {
        lappend names $name
    }
    return $names
}

proc ::bhaws::compare::table {rows} {
    set lines [list [format "%-18s %-5s %12s %12s %8s  %s" figure unit predicted simulated error verdict]]
    foreach row $rows {
        lappend lines [format "%-18s %-5s %12s %12s %8s  %s" {*}[lrange $row 0 5]]
    }
    return $lines
}

# ------------------------------------------------------------------------------
# listed misses
# ------------------------------------------------------------------------------

# Key of the pending row that lists a figure of a cell.
proc ::bhaws::compare::pending_key {cell mode figure} {
    if {$mode eq "extracted"} {
        return "bhaws:compare_${cell}_extracted_$figure"
    }
    return "bhaws:compare_${cell}_$figure"
}

# Keys of a pending file, the first word of each row; a missing file
# lists nothing.
proc ::bhaws::compare::pending_keys {file} {
    if {![file exists $file]} {
        return {}
    }
    set keys {}
    foreach line [split [::bhaws::ngspice::read_file $file] \n] {
        if {[regexp {^\s*(#|$)} $line]} {
            continue
        }
        lappend keys [lindex [regexp -inline {\S+} $line] 0]
    }
    return $keys
}

# Misses past the listing share, by figure: {corner error ...}, from the
# rows of each corner, judged on the unrounded error. A missing figure is
# no listed miss: it fails.
proc ::bhaws::compare::misses {rows_by_corner share} {
    set misses [dict create]
    dict for {corner rows} $rows_by_corner {
        foreach row $rows {
            lassign $row figure unit p s error verdict unrounded
            if {$unrounded eq "-"} {
                continue
            }
            if {abs($unrounded) > $share} {
                dict lappend misses $figure $corner $error
            }
        }
    }
    return $misses
}

# Lines naming each miss and its row, and the count of faults: a miss
# without its row, and, when every corner ran, a row of a figure that
# no corner misses.
proc ::bhaws::compare::listing {cell mode misses figure_names keys every_corner share} {
    set lines {}
    set faults 0
    set percent [format %.0f%% [expr {100 * $share}]]
    foreach figure $figure_names {
        set key [pending_key $cell $mode $figure]
        if {[dict exists $misses $figure]} {
            set where [join [lmap {corner error} [dict get $misses $figure] {string cat "$error at $corner"}] {, }]
            if {$key in $keys} {
                lappend lines "listed     $key: $where"
            } else {
                lappend lines "NOT LISTED $key: $where"
                incr faults
            }
        } elseif {$every_corner && $key in $keys} {
            lappend lines "STALE      $key: within $percent at every corner; the row must be removed"
            incr faults
        }
    }
    if {[llength $lines] == 0} {
        lappend lines "every figure within $percent at every corner"
    }
    return [list $lines $faults]
}

# ------------------------------------------------------------------------------
# netlists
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

# Elements of a netlist text, continuations joined: {name nets rest}. A
# subcircuit's nets end before its cell, the word before the first
# parameter; two-terminal elements take two nets and controlled sources four.
proc ::bhaws::compare::elements {text} {
    regsub -all {\n\+} $text { } text
    set found {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set letter [string tolower [string index [lindex $words 0] 0]]
        switch -- $letter {
            x {
                set end [llength $words]
                for {set index 1} {$index < [llength $words]} {incr index} {
                    if {[string first = [lindex $words $index]] >= 0} {
                        set end $index
                        break
                    }
                }
                set count [expr {$end - 2}]
            }
            r - c - l - v - i - d {
                set count 2
            }
            e - g {
                set count 4
            }
            default {
                continue
            }
        }
        if {$count < 1 || [llength $words] < $count + 2} {
            continue
        }
        lappend found [list [lindex $words 0] [lrange $words 1 $count] [join [lrange $words [expr {$count + 1}] end] { }]]
    }
    return $found
}

# A netlist text without its subcircuit definitions.
proc ::bhaws::compare::top_level {text} {
    set lines {}
    set inside 0
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.subckt\M} $line]} {
            set inside 1
        } elseif {[regexp -nocase {^\s*\.ends\M} $line]} {
            set inside 0
        } elseif {!$inside} {
            lappend lines $line
        }
    }
    return [join $lines \n]
}

# Ports and body of one subcircuit of a netlist file.
proc ::bhaws::compare::subcircuit {netlist cell} {
    set text [::bhaws::ngspice::read_file $netlist]
    regsub -all {\n\+} $text { } text
    if {![regexp -nocase -line "^\\s*\\.subckt\\s+$cell\\s+(.*)$" $text line ports]} {
        fail "netlist $netlist has no subcircuit $cell"
    }
    set start [expr {[string first $line $text] + [string length $line]}]
    if {![regexp -nocase -indices -line -start $start {^\s*\.ends\M} $text ends]} {
        fail "netlist $netlist does not end the subcircuit $cell"
    }
    return [list [regexp -all -inline {\S+} $ports] [string range $text $start [expr {[lindex $ends 0] - 1}]]]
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

# Copies of each part at OUT, and of the bench's comparator stage, each
# driven at OUT by a source of its own. A net that only the part's own
# elements touch stays free; every other net is held by a source at the
# bench's level of it. Returns {lines holds}: holds maps each holding
# source to the vector of its level.
proc ::bhaws::compare::part_copies {netlist cell circuit} {
    variable parts
    variable stage_instance
    lassign [subcircuit $netlist $cell] ports body
    set elements [elements $body]
    set bench [elements [top_level $circuit]]

    # the cell's ports on the bench's nets
    set dut {}
    foreach element $bench {
        if {[string equal -nocase [lindex $element 0] xdut]} {
            set dut $element
        }
    }
    if {$dut eq "" || [llength [lindex $dut 1]] != [llength $ports]} {
        fail "the bench circuit has no instance xdut of the cell's [llength $ports] ports"
    }
    set port_nets [dict create]
    foreach port $ports net [lindex $dut 1] {
        dict set port_nets [string toupper $port] [string tolower $net]
    }
    if {![dict exists $port_nets OUT]} {
        fail "netlist $netlist: the cell $cell has no port OUT"
    }

    # groups: the cell's parts, then the stage on the bench
    set groups {}
    dict for {part patterns} $parts {
        set members {}
        foreach element $elements {
            foreach pattern $patterns {
                if {[string match -nocase $pattern [lindex $element 0]]} {
                    lappend members $element
                    break
                }
            }
        }
        if {[llength $members] == 0} {
            fail "netlist $netlist has no instance of the part $part ([join $patterns {, }])"
        }
        lappend groups $part cell $members
    }
    set stage {}
    foreach element $bench {
        if {[string equal -nocase [lindex $element 0] $stage_instance]} {
            set stage [list $element]
        }
    }
    if {$stage eq ""} {
        fail "the bench circuit has no comparator stage $stage_instance"
    }
    lappend groups comparator bench $stage

    set lines {}
    set held [dict create]
    foreach {part where members} $groups {
        set all [expr {$where eq "cell" ? $elements : $bench}]
        set own [lmap element $members {lindex $element 0}]
        set out [expr {$where eq "cell" ? "OUT" : [dict get $port_nets OUT]}]
        set driven 0
        foreach element $members {
            lassign $element name nets rest
            set mapped {}
            foreach net $nets {
                if {[string equal -nocase $net $out]} {
                    lappend mapped part_${part}_out
                    set driven 1
                    continue
                }
                set users {}
                foreach other $all {
                    if {[lsearch -exact -nocase [lindex $other 1] $net] >= 0} {
                        lappend users [lindex $other 0]
                    }
                }
                set others [lmap user $users {if {$user in $own} continue; set user}]
                if {[llength $others] == 0} {
                    lappend mapped part_${part}_[string tolower $net]
                    continue
                }
                if {$where eq "bench"} {
                    set level "v([string tolower $net])"
                } elseif {[dict exists $port_nets [string toupper $net]]} {
                    set level "v([dict get $port_nets [string toupper $net]])"
                } else {
                    set level "v(xdut.[string tolower $net])"
                }
                if {![dict exists $held $level]} {
                    dict set held $level "hold_[expr {[dict size $held] + 1}]"
                }
                lappend mapped [dict get $held $level]
            }
            lappend lines "xpart_${part}_[string tolower [string range $name 1 end]] [join $mapped { }] $rest"
        }
        if {!$driven} {
            fail "no instance of the part $part is on OUT"
        }
        lappend lines "vpart_$part part_${part}_out 0 dc 0 ac 1"
    }
    set holds [dict create]
    dict for {level node} $held {
        lappend lines "v$node $node 0 dc 0"
        dict set holds v$node $level
    }
    return [list $lines $holds]
}

# ------------------------------------------------------------------------------
# decks
# ------------------------------------------------------------------------------

# Inner device of a kit transistor of the cell, for @...[gm].
proc ::bhaws::compare::device {params name} {
    return "@m.xdut.x$name.msky130_fd_pr__[dict get $params $name model]"
}

# Every deck runs the bench circuit with the given netlist, at the
# corner's models, resistor and capacitor corner and temperature, with the
# source set to the quiescent input as the benches set it. On the
# schematic every deck is written; an extracted netlist has no node X and
# no devices by the schematic's names, so only the ac, s11 and noise decks
# are written for it, the first without the Miller factor.
proc ::bhaws::compare::decks {spec params bench_folder netlist library corner {mode schematic}} {
    variable part_frequency
    set circuit [::bhaws::ngspice::read_file [file join $bench_folder bench_circuit.sp]]
    set circuit [absolute_includes $circuit $bench_folder]
    set cell [dict get $spec cell]
    if {![regsub -line {^\s*\.include\s+\S*build/[^\s/]+/[^\s/]+\.spice\s*$} $circuit ".include $netlist" circuit]} {
        fail "[file join $bench_folder bench_circuit.sp] includes no built netlist to replace"
    }
    set head [list {*}[::bhaws::resistor::model_lines $library [::bhaws::resistor::corner_of $corner]] \
        ".temp [dict get $corner temp]" $circuit]
    set quiescent ".include [file join $::bhaws::compare::measure_folder quiescent.sp]"

    set decks [dict create]

    # transfer, Miller factor, Rin and the loop pole from v(OUT)/v(IN)
    set miller {}
    if {$mode eq "schematic"} {
        set miller [list \
            "let miller_factor = 1 + abs(v(xdut.x)/v(in))" \
            "meas ac miller find miller_factor at=10e6"]
    }
    dict set decks ac [list {*}$head ".control" $quiescent \
        "ac dec 100 1e6 5e9" \
        "let transfer = abs(2*v(out)/v(src))" \
        "meas ac gain find transfer at=10e6" \
        "let edge_level = gain/sqrt(2)" \
        "meas ac edge_hz when transfer=edge_level fall=1 from=10e6" \
        "let f3db_mhz = edge_hz/1e6" \
        {*}$miller \
        "let input_resistance = real(v(in)/i(vsense))" \
        "meas ac rin_ohm find input_resistance at=1e6" \
        "let loop = abs(v(out)/v(in))" \
        "meas ac loop_low find loop at=10e6" \
        "let loop_level = loop_low/sqrt(2)" \
        "meas ac loop_hz when loop=loop_level fall=1 from=10e6" \
        "let loop_pole_mhz = loop_hz/1e6" \
        "print f3db_mhz loop_pole_mhz" ".endc" ".end"]

    # noise factor
    dict set decks noise [list {*}$head ".control" $quiescent \
        ".include [file join $::bhaws::compare::measure_folder noise.sp]" ".endc" ".end"]

    # worst S11 over the band, as the ac bench takes it
    dict set decks s11 [list {*}$head ".control" $quiescent \
        ".include [file join $::bhaws::compare::measure_folder ac.sp]" ".endc" ".end"]

    if {$mode eq "schematic"} {
        set m1 [device $params m1]
        set m2 [device $params m2]
        set mp [device $params mp]

        # transconductances at the bench's operating point
        dict set decks op [list {*}$head ".control" $quiescent "op" \
            "let gm1_ms = $m1\[gm\]*1000" "let gm2_ms = $m2\[gm\]*1000" "let gmp_ms = $mp\[gm\]*1000" \
            "print gm1_ms gm2_ms gmp_ms" ".endc" ".end"]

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

        # each part at OUT alone: C and G of its current at one frequency
        lassign [part_copies $netlist $cell $circuit] copies holds
        set levels [list "let level_out = v(out)" {set level_out = "$&level_out"}]
        dict for {source level} $holds {
            set name [string range $source 1 end]
            lappend levels "let $name = $level" "set $name = \"\$&$name\"" "alter $source dc = \$$name"
        }
        set measures {}
        set printed {}
        foreach part [list {*}[dict keys $::bhaws::compare::parts] comparator] {
            lappend levels "alter vpart_$part dc = \$level_out"
            lappend measures \
                "let ${part}_ff = imag(-i(vpart_$part))/(2*pi*$part_frequency)*1e15" \
                "let ${part}_us = real(-i(vpart_$part))*1e6"
            lappend printed ${part}_ff ${part}_us
        }
        dict set decks parts [list {*}$head {*}$copies ".control" $quiescent "op" {*}$levels \
            "ac lin 1 $part_frequency $part_frequency" {*}$measures "print [join $printed { }]" ".endc" ".end"]
    }

    set texts [dict create]
    dict for {name lines} $decks {
        dict set texts $name "* $cell compare: $name\n[join $lines \n]\n"
    }
    return $texts
}

# ------------------------------------------------------------------------------
# simulation
# ------------------------------------------------------------------------------

# Figures of each deck that the comparison reads.
proc ::bhaws::compare::wanted {{mode schematic}} {
    if {$mode eq "extracted"} {
        return {
            ac      {gain f3db_mhz loop_pole_mhz}
            s11     {s11_db}
            noise   {nf_db}
        }
    }
    return {
        op      {gm1_ms gm2_ms gmp_ms}
        ac      {gain f3db_mhz miller rin_ohm loop_pole_mhz}
        output  {out_pole_mhz}
        noise   {nf_db}
        s11     {s11_db}
        cascode {rout_cascode_kohm}
        parts   {cascode_ff mp_ff mp_us rd_ff rd_us rfb_ff rfb_us comparator_ff}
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
        fail [join [split [string trim $message] \n] {; }]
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
    if {[dict exists $simulated s11_db]} {
        dict set simulated reflection [expr {pow(10, [dict get $simulated s11_db] / 20.0)}]
    }
    return $simulated
}

# ------------------------------------------------------------------------------
# extracted netlist
# ------------------------------------------------------------------------------

# Extracted capacitance by pair of nets, each capacitor once under its two
# nets in name order; Magic names the pieces of a net NET__... and a
# capacitor within one net is left out.
proc ::bhaws::compare::net_capacitances {netlist cell} {
    lassign [subcircuit $netlist $cell] ports body
    set pairs [dict create]
    set count 0
    foreach element [elements $body] {
        lassign $element name nets rest
        if {![string match -nocase c* $name]} {
            continue
        }
        set value [lindex $rest 0]
        if {![::bhaws::ngspice::finite $value]} {
            fail "netlist $netlist: capacitor $name has the value '$value', which is not a number"
        }
        set bases [lmap net $nets {string toupper [regsub {__.*$} $net {}]}]
        if {[lindex $bases 0] eq [lindex $bases 1]} {
            continue
        }
        set pair [lsort $bases]
        if {![dict exists $pairs $pair]} {
            dict set pairs $pair 0.0
        }
        dict set pairs $pair [expr {[dict get $pairs $pair] + $value}]
        incr count
    }
    if {$count == 0} {
        fail "netlist $netlist holds no capacitance between nets; it is not an extracted netlist"
    }
    return $pairs
}

# The extraction's wiring as the estimates take it: at OUT, at IN but for
# IN to X, IN to X, and at X but for IN to X, in fF.
proc ::bhaws::compare::wiring {netlist cell} {
    set pairs [net_capacitances $netlist $cell]
    set sums [dict create OUT 0.0 IN 0.0 X 0.0]
    set coupling 0.0
    dict for {pair value} $pairs {
        if {$pair eq {IN X}} {
            set coupling [expr {$coupling + $value}]
            continue
        }
        foreach net $pair {
            if {[dict exists $sums $net]} {
                dict set sums $net [expr {[dict get $sums $net] + $value}]
            }
        }
    }
    return [dict create wiring_ff [expr {[dict get $sums OUT] * 1e15}] wiring_in_ff [expr {[dict get $sums IN] * 1e15}] \
        wiring_in_x_ff [expr {$coupling * 1e15}] wiring_x_ff [expr {[dict get $sums X] * 1e15}]]
}

# The last sign-off run's extracted netlist, refused when it is missing,
# is not a netlist of the cell, or comes from other committed inputs.
proc ::bhaws::compare::extracted_netlist {cell root} {
    set folder  [file join $root build signoff $cell]
    set netlist [file normalize [file join $folder netlists $cell.spice]]
    set report  [file join $folder report.json]
    if {![file readable $netlist]} {
        fail "no extracted netlist $netlist; run signoff run signoff/$cell.toml first"
    }
    try {
        set run [::bhaws::datasheet::read_report $report]
    } trap {BHAWS DATASHEET} message {
        fail "the sign-off run of the extracted netlist: $message"
    }
    set changed [::bhaws::datasheet::changed_inputs $run $root]
    if {[llength $changed] > 0} {
        fail "the extracted netlist $netlist comes from another commit: [lindex $changed 0]"
    }
    lassign [subcircuit $netlist $cell] ports body
    if {[string toupper $ports] ne {IN OUT VDD VSS}} {
        fail "netlist $netlist: the subcircuit $cell has the ports '$ports', not IN OUT VDD VSS"
    }
    if {[llength [elements $body]] == 0} {
        fail "netlist $netlist: the subcircuit $cell holds no element"
    }
    return $netlist
}

# ------------------------------------------------------------------------------
# command
# ------------------------------------------------------------------------------

# Predicted and simulated figures of one corner.
proc ::bhaws::compare::corner_figures {spec params bench_folder netlist library corner_name options mode} {
    set corner [dict get $spec corners $corner_name]
    try {
        set prediction [::bhaws::fbcascode::predict $params $spec $corner_name [dict get $options -lut]]
    } trap {BHAWS LUT} message {
        fail "device tables: $message"
    } trap {BHAWS RESISTOR} message {
        fail "resistor tables: $message"
    }
    set predicted [dict get $prediction figures]
    if {[dict exists $predicted s11_db]} {
        dict set predicted reflection [expr {pow(10, [dict get $predicted s11_db] / 20.0)}]
    }
    foreach estimate {wiring wiring_in wiring_in_x wiring_x} {
        dict set predicted ${estimate}_ff [expr {[dict get $spec estimates $estimate] * 1e15}]
    }
    set texts [decks $spec $params $bench_folder $netlist $library $corner $mode]
    set folder [file join [dict get $options -runs] $corner_name]
    set simulated [simulate $texts $folder [dict get $options workers] [wanted $mode]]
    return [list $predicted $simulated [dict get $prediction errors]]
}

proc ::bhaws::compare::usage {} {
    return "usage: bhaws compare NAME ?-spec FILE? ?-design FOLDER? ?-corners LIST? ?-extracted? ?-pending FILE?\
?-lut FOLDER? ?-runs FOLDER? ?-j N? ?-kit KIT?"
}

# bhaws compare NAME ?-spec FILE? ?-design FOLDER? ?-corners LIST?
#     ?-extracted? ?-pending FILE? ?-lut FOLDER? ?-runs FOLDER? ?-j N? ?-kit KIT?
# Prints a table per corner and the listed misses; an error after them
# when a figure fails or a miss is not listed.
proc ::bhaws::compare::command {args} {
    variable figures
    variable extracted_figures
    variable tolerance
    variable listing
    if {[llength $args] < 1 || [string match -* [lindex $args 0]]} {
        fail [usage]
    }
    set cell [lindex $args 0]
    set options [::bhaws::lut::flag_option_values \
        {-spec value -design value -corners value -extracted flag -pending value -lut value -runs value -j value -kit value} \
        [lrange $args 1 end] ::bhaws::compare::fail]
    set options [dict merge [dict create -spec [file join specs $cell.tcl] -design [file join design $cell] \
        -corners "" -extracted 0 -pending [file join signoff pending] -lut lut -runs "" -j "" -kit sky130A] $options]
    set mode [expr {[dict get $options -extracted] ? "extracted" : "schematic"}]
    if {[dict get $options -runs] eq ""} {
        dict set options -runs [file join runs compare $cell {*}[expr {$mode eq "extracted" ? "extracted" : ""}]]
    }

    # design
    set spec_file    [dict get $options -spec]
    set bench_folder [dict get $options -design]
    set params_file  [file join $bench_folder ${cell}_params.tcl]
    try {
        set spec [::bhaws::spec::read $spec_file]
    } trap {BHAWS LIMITS} message {
        fail "spec file $spec_file: $message"
    }
    if {[dict get $spec cell] ne $cell} {
        fail "spec file $spec_file is for the cell [dict get $spec cell], not $cell"
    }
    if {$mode eq "extracted"} {
        set netlist [extracted_netlist $cell [pwd]]
        set wiring [wiring $netlist $cell]
    } else {
        set netlist [file normalize [file join build $cell $cell.spice]]
        if {![file readable $netlist]} {
            fail "no netlist $netlist of the schematic; run make first"
        }

        # the schematic holds neither wiring nor gate resistance
        foreach estimate {wiring wiring_in wiring_in_x wiring_x gate_sheet} {
            dict set spec estimates $estimate 0.0
        }
    }
    set params [::bhaws::schematic::read_params $params_file]
    set known [dict keys [dict get $spec corners]]
    set corners [dict get $options -corners]
    if {$corners eq ""} {
        set corners $known
    }
    foreach corner $corners {
        if {$corner ni $known} {
            fail "no corner '$corner' in the limits file; known: [join $known {, }]"
        }
    }
    set workers [dict get $options -j]
    if {$workers eq ""} {
        set workers [::bhaws::lut::worker_count]
    }
    dict set options workers $workers
    set library [::bhaws::lut::library [dict get $options -kit]]
    set compared [expr {$mode eq "extracted" ? $extracted_figures : $figures}]
    set share [dict get $listing $mode]

    # each corner
    set lines {}
    set failed 0
    set rows_by_corner [dict create]
    foreach corner $corners {
        lassign [corner_figures $spec $params $bench_folder $netlist $library $corner $options $mode] \
            predicted simulated errors
        if {$mode eq "extracted"} {
            set simulated [dict merge $simulated $wiring]
            lassign [judge $predicted $simulated $compared none] rows count
            lappend lines "bhaws compare $cell at $corner: hand equations with the estimates against ngspice on\
the extracted netlist $netlist" ""
        } else {
            lassign [judge $predicted $simulated $compared] rows count
            lappend lines "bhaws compare $cell at $corner: hand equations against ngspice on the schematic, with the\
estimates that it lacks set to zero" ""
        }
        incr failed $count
        dict set rows_by_corner $corner $rows
        lappend lines {*}[table $rows]
        dict for {figure message} $errors {
            if {$figure in [figure_names $compared]} {
                lappend lines "no prediction of $figure: $message"
            }
        }
        lappend lines ""
    }

    # misses past the listing share
    set every_corner [expr {[lsort $corners] eq [lsort $known]}]
    set keys [pending_keys [dict get $options -pending]]
    lassign [listing $cell $mode [misses $rows_by_corner $share] [figure_names $compared] $keys $every_corner $share] \
        listed faults
    lappend lines "figures more than [format %.0f%% [expr {100 * $share}]] off, against [dict get $options -pending]" \
        {*}[lmap line $listed {string cat "  " $line}]
    puts [join $lines \n]
    flush stdout
    set total [expr {[llength $corners] * [llength [figure_names $compared]]}]
    if {$failed > 0} {
        if {$mode eq "extracted"} {
            fail "$failed of $total figures are missing"
        }
        fail "$failed of $total figures are missing or more than 25% from the simulation"
    }
    if {$faults > 0} {
        fail "$faults rows of [dict get $options -pending] are missing or stale for the misses above"
    }
    if {$mode eq "extracted"} {
        return [list "" "all $total figures compared after extraction; misses past 10% are listed"]
    }
    return [list "" "all $total figures within 25% of the simulation; misses past 5% are listed"]
}
