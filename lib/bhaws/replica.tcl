# ==============================================================================
# replica.tcl    scaled replica of ifamp for the comparator's reference
# ==============================================================================

namespace eval ::bhaws::replica {}

# ------------------------------------------------------------------------------
# connections
# ------------------------------------------------------------------------------

# The amplifier's devices with IN brought out as VQ, and OUT brought out
# as REF through a resistor and a MOS capacitor to VSS.
proc ::bhaws::replica::connections {} {
    set connections [dict create]
    dict for {name nets} [::bhaws::fbcascode::connections] {
        dict set connections $name [lmap net $nets {expr {$net eq "IN" ? "VQ" : $net}}]
    }
    dict set connections rout  {OUT REF}
    dict set connections mcref {VSS REF VSS VSS}
    return $connections
}

proc ::bhaws::replica::ports {} {
    return {VQ out REF out VDD inout VSS inout}
}

proc ::bhaws::replica::devices {params} {
    return [::bhaws::fbcascode::connected_devices $params [connections]]
}

# ==============================================================================
# Scaling and the hand budget of the replica. The procedures below use the
# amplifier's hand equations, so they need the whole bhaws package.
# ==============================================================================

namespace eval ::bhaws::replica {
    variable boltzmann 1.380649e-23

    # Threshold mismatch of the kit's models in V um, and the sheet
    # mismatch of res_high_po in um, from the kit's models_global.spice.
    variable vth_mismatch   {nfet_01v8 3.356e-3 pfet_01v8 5.856e-3}
    variable sheet_mismatch 2.060e-2

    # res_high_po's head: its sheet mismatch in um^0.5, and its resistance
    # in ohm um over the width and 0.1558 um
    variable head_mismatch  6.300e-2
    variable head_sheet     345.8312

    # devices and arrays that the replica scales
    variable scaled_devices {m1 m2 mp mpb mcf mcc}
    variable scaled_arrays  {rd rfb rx rref rfilt rcas_top rcas_bottom}
}

proc ::bhaws::replica::fail {message} {
    return -code error -errorcode {BHAWS SIZE} $message
}

# ------------------------------------------------------------------------------
# scaling
# ------------------------------------------------------------------------------

# The multiple of ratio nearest to count, at least ratio; a tie goes up.
proc ::bhaws::replica::multiple {count ratio} {
    set lower [expr {($count / $ratio) * $ratio}]
    set upper [expr {$lower + $ratio}]
    set nearest [expr {$count - $lower < $upper - $count ? $lower : $upper}]
    return [expr {max($ratio, $nearest)}]
}

# A resistor array of ratio times the resistance, with the same width and
# segment length: series arrays take ratio times the segments, parallel
# arrays drop to a part of theirs or turn into a series array.
proc ::bhaws::replica::scaled_array {name sizes ratio} {
    set segments [dict get $sizes segments]
    if {[dict get $sizes joined] eq "series"} {
        return [dict replace $sizes segments [expr {$segments * $ratio}]]
    }
    if {$segments % $ratio == 0} {
        return [dict replace $sizes segments [expr {$segments / $ratio}]]
    }
    if {$ratio % $segments == 0} {
        return [dict replace $sizes segments [expr {$ratio / $segments}] joined series]
    }
    fail "$name of $segments segments in parallel cannot be scaled by $ratio in equal segments"
}

# The replica's parameters: finger counts divided by ratio, which must
# divide them, resistances multiplied by it, lengths unchanged, and the
# reference filter as given.
proc ::bhaws::replica::scaled {params ratio filter} {
    variable scaled_devices
    variable scaled_arrays
    set replica [dict create]
    foreach name $scaled_devices {
        set sizes [dict get $params $name]
        set fingers [dict get $sizes fingers]
        if {$fingers % $ratio != 0} {
            fail "[string toupper $name] has $fingers fingers, which $ratio does not divide"
        }
        dict set replica $name [dict replace $sizes fingers [expr {$fingers / $ratio}]]
    }
    foreach name $scaled_arrays {
        dict set replica $name [scaled_array [string toupper $name] [dict get $params $name] $ratio]
    }
    return [dict merge $replica $filter]
}

# ------------------------------------------------------------------------------
# mismatch of one device
# ------------------------------------------------------------------------------

# Threshold sigma in V of a transistor of the parameter file, as the kit's
# models draw it: the nfet's term is scaled by its length and width terms,
# the pfet's is not.
proc ::bhaws::replica::vth_sigma {sizes} {
    variable vth_mismatch
    set model [dict get $sizes model]
    if {![dict exists $vth_mismatch $model]} {
        fail "no threshold mismatch for the model $model"
    }
    set l [dict get $sizes length]
    set w [expr {[dict get $sizes fingers] * [dict get $sizes finger_width]}]
    set sigma [expr {[dict get $vth_mismatch $model] / sqrt($l * $w)}]
    if {$model eq "nfet_01v8"} {
        set sigma [expr {$sigma * (0.008 * 8 / $l + 0.992) * (0.035 * 7 / $w + 0.965) * (0.001 * 56 / ($w * $l) + 0.999)}]
    }
    return $sigma
}

# Relative sigma of a resistor array of equal segments. The kit draws the
# head of each segment and its body apart, the head by its width alone;
# the body is the segment's resistance in the table less the head.
proc ::bhaws::replica::resistor_sigma {table sizes} {
    variable sheet_mismatch
    variable head_mismatch
    variable head_sheet
    set width  [dict get $sizes width]
    set length [dict get $sizes segment_length]
    set total  [lindex [::bhaws::resistor::array $table [dict replace $sizes segments 1 joined series]] 0]
    set head   [expr {$head_sheet / ($width + 0.1558)}]
    set head_sigma [expr {$head * $head_mismatch / sqrt($width)}]
    set body_sigma [expr {($total - $head) * $sheet_mismatch / sqrt($width * $length)}]
    return [expr {hypot($head_sigma, $body_sigma) / $total / sqrt([dict get $sizes segments])}]
}

# ------------------------------------------------------------------------------
# DC network
# ------------------------------------------------------------------------------

# Change of OUT and IN of the amplifier's two-node network at DC for a
# current j_out into OUT, j_in into IN and a source step vs behind the
# source conductance gs; gs 0 leaves IN undriven, as in the replica.
proc ::bhaws::replica::dc_change {net gs j_out j_in vs} {
    set gm [dict get $net gm_cascode]
    set go [dict get $net go]
    set gf [dict get $net gf]
    set gx [dict get $net gx]
    set a11 [expr {-($go + $gf)}]
    set a12 [expr {$gf - $gm}]
    set a21 $gf
    set a22 [expr {-($gf + $gx + $gs)}]
    set b1 [expr {-$j_out}]
    set b2 [expr {-$j_in - $gs * $vs}]
    set determinant [expr {$a11 * $a22 - $a12 * $a21}]
    return [list [expr {($b1 * $a22 - $a12 * $b2) / $determinant}] [expr {($a11 * $b2 - $b1 * $a21) / $determinant}]]
}

# Currents into OUT and IN per unit of each mismatch source of one
# amplifier, with the sigma of the source in params: name -> {sigma
# j_out j_in}. A unit of a transistor is a volt of the kit's delvto, which
# raises an nfet's threshold and lowers a pfet's: M1 passes gm eta of it
# to OUT, and MP or the mirror's diode MPB move the load current. A unit
# of a resistor is its relative change, by which it carries its DC
# current less; a higher Rref lowers the mirror's gate drive.
proc ::bhaws::replica::sources {op net params table} {
    set res  [dict get $op resistors]
    set mpb  [dict get $op devices mpb]
    set gmp  [dict get $net gmp]
    set rref [dict get $res rref r]
    set gmb  [dict get $mpb gm]
    set i_fb [expr {([dict get $op vout] - [dict get $op vin]) / [dict get $res rfb r]}]
    set i_x  [expr {[dict get $op vin] / [dict get $res rx r]}]
    set i_rd [dict get $op i_rd]
    set diode [expr {$gmb / ($gmb + 1.0 / $rref)}]
    set gate  [expr {[dict get $mpb id] / ($gmb + 1.0 / $rref)}]
    return [dict create \
        m1   [list [vth_sigma [dict get $params m1]]  [dict get $net gm_cascode] 0.0] \
        mp   [list [vth_sigma [dict get $params mp]]  $gmp 0.0] \
        mpb  [list [vth_sigma [dict get $params mpb]] [expr {-$gmp * $diode}] 0.0] \
        rref [list [resistor_sigma $table [dict get $params rref]] [expr {-$gmp * $gate}] 0.0] \
        rfb  [list [resistor_sigma $table [dict get $params rfb]] $i_fb [expr {-$i_fb}]] \
        rx   [list [resistor_sigma $table [dict get $params rx]]  0.0 $i_x] \
        rd   [list [resistor_sigma $table [dict get $params rd]]  [expr {-$i_rd}] 0.0]]
}

# ------------------------------------------------------------------------------
# offset budget
# ------------------------------------------------------------------------------

# Sigma of OUT - REF at the comparator from each mismatch source of the
# amplifier and of the replica, and of the source level that undoes it.
# The driver follows VQ, so a change of the replica reaches OUT through
# the amplifier's shift per volt of driver as well as REF directly. Every
# current of the replica is 1/ratio of the amplifier's through ratio times
# its resistances, so the replica's changes per unit are the amplifier's
# undriven ones.
proc ::bhaws::replica::offset_budget {op net params replica_params table} {
    set gs [dict get $net gs]
    set shift [lindex [dc_change $net $gs 0.0 0.0 1.0] 0]
    set terms [dict create]
    set total 0.0
    foreach {side sizes gs_side} [list amplifier $params $gs replica $replica_params 0.0] {
        dict for {name source} [sources $op $net $sizes $table] {
            lassign $source sigma j_out j_in
            lassign [dc_change $net $gs_side $j_out $j_in 0.0] out in
            if {$side eq "amplifier"} {
                set difference $out
            } else {
                set difference [expr {[lindex [dc_change $net $gs 0.0 0.0 $in] 0] - $out}]
            }
            set at_comparator [expr {abs($difference) * $sigma}]
            dict set terms $side $name [dict create sigma $sigma per_unit $difference comparator $at_comparator \
                source [expr {$at_comparator / abs($shift)}]]
            set total [expr {$total + $at_comparator * $at_comparator}]
        }
    }
    set comparator [expr {sqrt($total)}]
    return [dict create terms $terms shift $shift comparator $comparator source [expr {$comparator / abs($shift)}]]
}

# OUT - REF per volt of M1 threshold shift of the amplifier alone, for
# the systematic offset of a supply return that the replica does not
# scale. The return lifts M1's source by its drop, which the body effect
# adds to by gmb/gm of it, and the replica's by a ratio-th of that.
proc ::bhaws::replica::m1_shift {net} {
    set gs [dict get $net gs]
    return [lindex [dc_change $net $gs [dict get $net gm_cascode] 0.0 0.0] 0]
}

# ------------------------------------------------------------------------------
# noise at REF
# ------------------------------------------------------------------------------

# Integral over f1 to f2 of a white density through a single pole at fc,
# and of a density 1/f through it, per unit density.
proc ::bhaws::replica::white_band {f1 f2 fc} {
    return [expr {$fc * (atan($f2 / $fc) - atan($f1 / $fc))}]
}

proc ::bhaws::replica::flicker_band {f1 f2 fc} {
    return [expr {log($f2 / $f1) - 0.5 * log((1 + pow($f2 / $fc, 2)) / (1 + pow($f1 / $fc, 2)))}]
}

# Noise at REF over the band: the replica's noise currents at OUT and IN
# through the undriven network, which is ratio times the amplifier's per
# unit of a current 1/ratio as large, so the density at OUT is ratio
# times the amplifier's undriven one; then the filter's pole, and the
# filter resistor's own noise. The mirror's noise is taken without the
# gate filter of MP, and M2 and VCAS are left out.
proc ::bhaws::replica::reference_noise {op net ratio temp band filter_r filter_c} {
    variable boltzmann
    set kt  [expr {4 * $boltzmann * ($temp + 273.15)}]
    set res [dict get $op resistors]
    set m1  [dict get $op devices m1]
    set mp  [dict get $op devices mp]
    set mpb [dict get $op devices mpb]
    set eta [expr {[dict get $net into_source] / ([dict get $net into_source] + [dict get $net gds1])}]
    set rref [dict get $res rref r]
    set y_pb [expr {[dict get $mpb gm] + 1.0 / $rref}]
    set gmp  [dict get $net gmp]

    # each current: white density, flicker density times f, at OUT and IN
    set currents [list \
        m1     [expr {$kt * [dict get $m1 gamma] * [dict get $m1 gm] * $eta * $eta}] [expr {[dict get $m1 flicker] * $eta * $eta}] 1.0 0.0 \
        mp     [expr {$kt * [dict get $mp gamma] * [dict get $mp gm]}] [dict get $mp flicker] 1.0 0.0 \
        mirror [expr {($kt / $rref + $kt * [dict get $mpb gamma] * [dict get $mpb gm]) * pow($gmp / $y_pb, 2)}] \
               [expr {[dict get $mpb flicker] * pow($gmp / $y_pb, 2)}] 1.0 0.0 \
        rd     [expr {$kt / [dict get $res rd r]}] 0.0 1.0 0.0 \
        rfb    [expr {$kt / [dict get $res rfb r]}] 0.0 1.0 -1.0 \
        rx     [expr {$kt / [dict get $res rx r]}] 0.0 0.0 1.0]
    set white 0.0
    set flicker 0.0
    foreach {name density coefficient j_out j_in} $currents {
        set out [lindex [dc_change $net 0.0 $j_out $j_in 0.0] 0]
        set white   [expr {$white + $density * $out * $out}]
        set flicker [expr {$flicker + $coefficient * $out * $out}]
    }
    set white   [expr {$white * $ratio}]
    set flicker [expr {$flicker * $ratio}]

    # through the filter, with its resistor
    lassign $band f1 f2
    set corner [expr {1.0 / (2 * acos(-1) * $filter_r * $filter_c)}]
    set variance [expr {($white + $kt * $filter_r) * [white_band $f1 $f2 $corner] + $flicker * [flicker_band $f1 $f2 $corner]}]
    return [dict create rms [expr {sqrt($variance)}] corner $corner white_density [expr {sqrt($white)}] \
        flicker_coefficient $flicker]
}

# ------------------------------------------------------------------------------
# choice of the ratio
# ------------------------------------------------------------------------------

# The filter of REF: the MOS capacitor as chosen, at the output level, and
# the resistor that gives the corner.
proc ::bhaws::replica::filter {spec tables level} {
    set capacitor [::bhaws::fbcascode::choice $spec mcref dict]
    set c [::bhaws::fbcascode::mos_capacitor $tables $capacitor $level]
    set r [expr {1.0 / (2 * acos(-1) * [::bhaws::spec::value $spec {replica corner} positive] * $c)}]
    set resistor [::bhaws::fbcascode::resistor_array [dict get $tables resistor] \
        [::bhaws::fbcascode::choice $spec rout dict] $r ROUT]
    lassign [::bhaws::resistor::array [dict get $tables resistor] $resistor] r_drawn
    return [dict create params [dict create rout $resistor mcref $capacitor] r $r_drawn c $c]
}

# The band of the noise at REF: two frequencies, the lower first.
proc ::bhaws::replica::band {spec} {
    set band [::bhaws::spec::value $spec {replica band} numbers]
    lassign $band low high
    if {[llength $band] != 2 || $low <= 0 || $high <= $low} {
        fail "spec entry 'replica band': '$band' is not two frequencies above zero, the lower first"
    }
    return $band
}

# The replica's figures at one ratio: the amplifier sized with finger
# counts that the ratio divides, the replica, its current, its noise at
# REF and the offset budget, all at the spec's first corner.
proc ::bhaws::replica::figures {spec gmid ratio folder} {
    set corner_name [lindex [dict keys [dict get $spec corners]] 0]
    set corner [dict get $spec corners $corner_name]
    set tables [::bhaws::fbcascode::corner_tables $corner_name $folder]
    set params [::bhaws::fbcascode::size $spec $gmid $folder $ratio]
    set op  [::bhaws::fbcascode::operating_point $params $tables [dict get $corner vdd]]
    set net [::bhaws::fbcascode::network $op $tables $params [::bhaws::fbcascode::conditions $spec]]
    set filter [filter $spec $tables [dict get $op vout]]
    set replica [scaled $params $ratio [dict get $filter params]]
    set noise [reference_noise $op $net $ratio [dict get $corner temp] [band $spec] [dict get $filter r] [dict get $filter c]]
    set budget [offset_budget $op $net $params $replica [dict get $tables resistor]]
    set supply_return [::bhaws::spec::value $spec {replica supply_return} positive]
    set m1 [dict get $op devices m1]
    set return_shift [expr {[dict get $m1 id] * $supply_return * (1.0 + [dict get $m1 gmb] / [dict get $m1 gm]) \
        * (1.0 - 1.0 / $ratio)}]
    return [dict create ratio $ratio params $params replica $replica \
        current [expr {[dict get $op idd] / $ratio}] noise $noise budget $budget \
        return_offset [expr {abs([m1_shift $net] * $return_shift)}] \
        return_source [expr {abs([m1_shift $net] * $return_shift / [dict get $budget shift])}]]
}

# Figures at every ratio of the spec, and the largest ratio whose offset
# and noise meet their budgets; its current must meet the current's.
proc ::bhaws::replica::choose {spec gmid folder} {
    set ratios [::bhaws::spec::value $spec {replica ratios} numbers]
    foreach ratio $ratios {
        if {![string is integer -strict $ratio] || $ratio < 1} {
            fail "spec entry 'replica ratios': '$ratio' is not a whole number of one or more"
        }
    }
    set offset_budget  [::bhaws::spec::value $spec {replica offset} positive]
    set noise_budget   [::bhaws::spec::value $spec {replica noise} positive]
    set current_budget [::bhaws::spec::value $spec {replica current} positive]
    set candidates [dict create]
    set chosen ""
    foreach ratio [lsort -integer -unique $ratios] {
        set figures [figures $spec $gmid $ratio $folder]
        dict set candidates $ratio $figures
        if {[dict get $figures budget source] <= $offset_budget && [dict get $figures noise rms] <= $noise_budget} {
            set chosen $ratio
        }
    }
    if {$chosen eq ""} {
        fail [format "no replica ratio of %s meets the offset budget of %g mV at the source and the noise budget of %g mV at REF" \
            [join $ratios {, }] [expr {$offset_budget * 1e3}] [expr {$noise_budget * 1e3}]]
    }
    set current [dict get $candidates $chosen current]
    if {$current > $current_budget} {
        fail [format "the replica at ratio %d, the largest that meets the offset and noise budgets, draws %.3g mA, above the budget of %g mA" \
            $chosen [expr {$current * 1e3}] [expr {$current_budget * 1e3}]]
    }
    return [dict create chosen $chosen candidates $candidates]
}

# ------------------------------------------------------------------------------
# written files
# ------------------------------------------------------------------------------

proc ::bhaws::replica::params_text {cell params ratio command} {
    set rule [::bhaws::fbcascode::rule =]
    set lines [list $rule "# ${cell}_params.tcl    sizes of $cell, written by bhaws size" $rule ""]
    lappend lines \
        "# Written by '$command'" \
        "# from the amplifier's sizes, scaled by $ratio; do not edit. Finger counts" \
        "# are the amplifier's divided by $ratio and resistances its multiplied by" \
        "# $ratio, with the same widths, lengths and segment lengths. Widths and" \
        "# lengths are in um." \
        "" "set topology replica" "set ratio    $ratio" "set params \[dict create\]" ""
    set groups {
        transistors        {m1 m2 mp mpb}
        {MOS capacitors}   {mcf mcc mcref}
        resistors          {rd rfb rx rref rfilt rcas_top rcas_bottom rout}
    }
    foreach {title names} $groups {
        lappend lines [::bhaws::fbcascode::rule -] "# $title" [::bhaws::fbcascode::rule -] ""
        switch -- $title {
            transistors {
                lappend lines "#                           model        fingers       finger width       length"
            }
            {MOS capacitors} {
                lappend lines "# mcf filters the gate of mp to VDD, mcc bypasses VCAS to VSS, mcref filters REF."
            }
            resistors {
                lappend lines "# rout and mcref filter OUT into REF." \
                    "#                           width          segment length        segments      joined"
            }
        }
        foreach name $names {
            lappend lines [::bhaws::fbcascode::params_line $name [dict get $params $name]]
        }
        lappend lines ""
    }
    return [join [lrange $lines 0 end-1] \n]\n
}

# Report lines: the three figures at every ratio, the chosen one, its
# offset terms and the systematic offset of an unscaled supply return.
proc ::bhaws::replica::report {spec choice} {
    set chosen  [dict get $choice chosen]
    set figures [dict get $choice candidates $chosen]
    set lines [list "replica [dict get $spec cell]_ref, from the hand equations at [lindex [dict keys [dict get $spec corners]] 0]"]
    lappend lines [format "  %-6s %12s %16s %20s %16s" ratio "current mA" "REF noise mV" "offset at OUT-REF mV" "at the source mV"]
    dict for {ratio candidate} [dict get $choice candidates] {
        lappend lines [format "  %-6s %12.3f %16.4f %20.3f %16.4f%s" $ratio \
            [expr {[dict get $candidate current] * 1e3}] [expr {[dict get $candidate noise rms] * 1e3}] \
            [expr {[dict get $candidate budget comparator] * 1e3}] [expr {[dict get $candidate budget source] * 1e3}] \
            [expr {$ratio == $chosen ? "   chosen" : ""}]]
    }
    lappend lines [format "  %-6s %12s %16s %20s %16s" budget \
        [format "<= %g" [expr {[dict get $spec replica current] * 1e3}]] \
        [format "<= %g" [expr {[dict get $spec replica noise] * 1e3}]] "" \
        [format "<= %g" [expr {[dict get $spec replica offset] * 1e3}]]]
    lappend lines [format "  The ratio is %d, the largest whose offset and noise meet their budgets. REF noise is\
taken over %g to %g MHz through the filter's pole at %.3g MHz." $chosen \
        [expr {[lindex [dict get $spec replica band] 0] / 1e6}] [expr {[lindex [dict get $spec replica band] 1] / 1e6}] \
        [expr {[dict get $figures noise corner] / 1e6}]]
    lappend lines "" [format "  offset terms at ratio %d, mV sigma (the amplifier's DC shift is %.3f V/V)" \
        $chosen [dict get $figures budget shift]]
    lappend lines [format "  %-10s %-10s %12s %14s %12s" side source "sigma" "at OUT-REF" "at the source"]
    dict for {side terms} [dict get $figures budget terms] {
        dict for {name term} $terms {
            set unit [expr {[string match r* $name] ? "%" : "mV"}]
            set sigma [expr {$unit eq "%" ? 100 * [dict get $term sigma] : 1e3 * [dict get $term sigma]}]
            lappend lines [format "  %-10s %-10s %9.3f %-2s %14.3f %12.4f" $side $name $sigma $unit \
                [expr {[dict get $term comparator] * 1e3}] [expr {[dict get $term source] * 1e3}]]
        }
    }
    lappend lines "" [format "  A supply return of %g ohm under M1 that the replica keeps at %g ohm, not %g times it,\
gives a systematic offset of %.2f mV at OUT-REF, %.3f mV at the source." \
        [dict get $spec replica supply_return] [dict get $spec replica supply_return] $chosen \
        [expr {[dict get $figures return_offset] * 1e3}] [expr {[dict get $figures return_source] * 1e3}]]
    return $lines
}
