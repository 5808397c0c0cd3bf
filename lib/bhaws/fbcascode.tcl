# ==============================================================================
# fbcascode.tcl    resistive-feedback cascode topology
# ==============================================================================

namespace eval ::bhaws::fbcascode {}

# ------------------------------------------------------------------------------
# connections
# ------------------------------------------------------------------------------

# Nets of each device, in the kit symbol's pin order: drain gate source body
# for a transistor, plus and minus for a resistor, whose body is VSS.
proc ::bhaws::fbcascode::connections {} {
    return {
        m1          {X    IN   VSS  VSS}
        m2          {OUT  VCAS X    VSS}
        mp          {OUT  PG   VDD  VDD}
        mpb         {PB   PB   VDD  VDD}
        mcf         {VDD  PG   VDD  VDD}
        mcc         {VSS  VCAS VSS  VSS}
        rd          {VDD  OUT}
        rfb         {OUT  IN}
        rx          {IN   VSS}
        rref        {PB   VSS}
        rfilt       {PB   PG}
        rcas_top    {VDD  VCAS}
        rcas_bottom {VCAS VSS}
    }
}

# ------------------------------------------------------------------------------
# devices
# ------------------------------------------------------------------------------

# Ports of the cell and their directions, in the order of the subcircuit.
proc ::bhaws::fbcascode::ports {} {
    return {IN in OUT out VDD inout VSS inout}
}

proc ::bhaws::fbcascode::devices {params} {
    return [connected_devices $params [connections]]
}

# One entry per schematic instance: a resistor array becomes one instance
# per segment, with inner nets NAME_1, NAME_2 ... between series segments.
proc ::bhaws::fbcascode::connected_devices {params connections} {
    set devices {}
    dict for {name nets} $connections {
        if {![dict exists $params $name]} {
            error "the parameters have no entry for $name"
        }
        set sizes [dict get $params $name]
        if {[dict exists $sizes model]} {
            lappend devices [list $name mos $sizes $nets]
            continue
        }
        lassign $nets plus minus
        set count [dict get $sizes segments]
        for {set segment 1} {$segment <= $count} {incr segment} {
            if {[dict get $sizes joined] eq "parallel"} {
                set ends [list $plus $minus]
            } else {
                set from [expr {$segment == 1      ? $plus  : "[string toupper $name]_[expr {$segment - 1}]"}]
                set to   [expr {$segment == $count ? $minus : "[string toupper $name]_$segment"}]
                set ends [list $from $to]
            }
            lappend devices [list $name$segment resistor $sizes $ends]
        }
    }
    return $devices
}

# ==============================================================================
# Hand equations of the topology. The procedures below use the device and
# resistor tables, so they need the whole bhaws package; the layout script
# sources this file for the connections alone and calls none of them.
# ==============================================================================

namespace eval ::bhaws::fbcascode {
    variable boltzmann              1.380649e-23
    variable reference_temperature  290.0
    variable noise_frequency        100e6
    variable gain_frequency         10e6
    variable s11_band               {1e6 500e6}
    variable edge_band              {10e6 5e9}
}

proc ::bhaws::fbcascode::fail {message} {
    return -code error -errorcode {BHAWS SIZE} $message
}

# ------------------------------------------------------------------------------
# devices at a bias
# ------------------------------------------------------------------------------

# Small-signal figures of a transistor of the parameter file at |VGS|,
# |VDS| and |VSB|, in SI units, from the table of its model.
proc ::bhaws::fbcascode::mos {tables sizes vgs vds vsb} {
    set table [dict get $tables [dict get $sizes model]]
    set width [expr {[dict get $sizes fingers] * [dict get $sizes finger_width]}]
    set query [list -l [dict get $sizes length] -vds $vds -vsb $vsb -vgs $vgs]
    set value [dict create]
    foreach column {id_w gm_id gm_gds gmb_gm cgg cgs cgd cdg cdd gamma flicker vdsat} {
        dict set value $column [::bhaws::lut::lookup $table $column {*}$query]
    }
    set id [expr {[dict get $value id_w] * $width * 1e-6}]
    set gm [expr {[dict get $value gm_id] * $id}]
    set figures [dict create width $width vgs $vgs vds $vds vsb $vsb id $id gm $gm \
        gds [expr {$gm / [dict get $value gm_gds]}] gmb [expr {$gm * [dict get $value gmb_gm]}] \
        gamma [dict get $value gamma] flicker [expr {[dict get $value flicker] * $width}] \
        vdsat [dict get $value vdsat]]
    foreach column {cgg cgs cgd cdg cdd} {
        dict set figures $column [expr {[dict get $value $column] * $width * 1e-15}]
    }
    return $figures
}

# Drain current alone, for the searches of the operating point.
proc ::bhaws::fbcascode::current {tables sizes vgs vds vsb} {
    set table [dict get $tables [dict get $sizes model]]
    set width [expr {[dict get $sizes fingers] * [dict get $sizes finger_width]}]
    return [expr {[::bhaws::lut::lookup $table id_w -l [dict get $sizes length] \
        -vds $vds -vsb $vsb -vgs $vgs] * $width * 1e-6}]
}

# Gate capacitance of a MOS capacitor, whose length is beyond the tables:
# the largest length's Cgg per um, scaled by length, at VDS 0.05 V.
proc ::bhaws::fbcascode::mos_capacitor {tables sizes vgs} {
    set table   [dict get $tables [dict get $sizes model]]
    set longest [lindex [dict get $table grid l] end]
    set width   [expr {[dict get $sizes fingers] * [dict get $sizes finger_width]}]
    set cgg [::bhaws::lut::lookup $table cgg -l $longest -vds 0.05 -vsb 0 -vgs $vgs]
    return [expr {$cgg * $width * [dict get $sizes length] / $longest * 1e-15}]
}

# ------------------------------------------------------------------------------
# bisection
# ------------------------------------------------------------------------------

# Root of a decreasing function between low and high, to a count of
# halvings; a bracket without a sign change is an error naming what.
proc ::bhaws::fbcascode::bisect {function low high what} {
    set at_low  [{*}$function $low]
    set at_high [{*}$function $high]
    if {$at_low < 0 || $at_high > 0} {
        fail "no $what between [format %.4g $low] and [format %.4g $high]"
    }
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {0.5 * ($low + $high)}]
        if {[{*}$function $middle] > 0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {0.5 * ($low + $high)}]
}

# ------------------------------------------------------------------------------
# corner data
# ------------------------------------------------------------------------------

# Device tables by model and resistor table of a corner.
proc ::bhaws::fbcascode::corner_tables {corner folder} {
    set tables [dict create]
    foreach model {nfet_01v8 pfet_01v8} {
        dict set tables $model [::bhaws::lut::table $model $corner $folder]
    }
    dict set tables resistor [::bhaws::resistor::table $corner $folder]
    return $tables
}

proc ::bhaws::fbcascode::resistors {tables params} {
    set values [dict create]
    foreach name {rd rfb rx rref rfilt rcas_top rcas_bottom} {
        lassign [::bhaws::resistor::array [dict get $tables resistor] [dict get $params $name]] r c
        dict set values $name [dict create r $r c $c]
    }
    return $values
}

# ------------------------------------------------------------------------------
# operating point
# ------------------------------------------------------------------------------

# Node voltages and device figures with the source undriven, as the
# benches bias it. IN sets OUT through Rfb and Rx, the cascode node follows
# from equal currents in M1 and M2, and IN is found where the currents of
# RD and MP meet those of M2 and Rfb. Every device is looked up at its own
# VDS and VSB.
proc ::bhaws::fbcascode::operating_point {params tables vdd} {
    set res  [resistors $tables $params]
    set rfb  [dict get $res rfb r]
    set rx   [dict get $res rx r]
    set rd   [dict get $res rd r]
    set rref [dict get $res rref r]
    set vcas [expr {$vdd * [dict get $res rcas_bottom r] / ([dict get $res rcas_top r] + [dict get $res rcas_bottom r])}]

    # mirror reference, a diode into rref
    set mpb [dict get $params mpb]
    set vsg [bisect [list apply {{tables mpb rref vdd vsg} {
        expr {($vdd - $vsg) / $rref - [::bhaws::fbcascode::current $tables $mpb $vsg $vsg 0]}
    }} $tables $mpb $rref $vdd] 0.1 1.8 "reference level of the mirror"]
    set vpg [expr {$vdd - $vsg}]

    # IN, with the cascode node solved inside
    set point [list apply {{params tables vdd vcas vsg rfb rx rd vin} {
        set vout [expr {$vin * (1 + $rfb / $rx)}]
        set vx [lindex [::bhaws::fbcascode::cascode_node $params $tables $vin $vout $vcas] 0]
        set i1 [::bhaws::fbcascode::current $tables [dict get $params m1] $vin $vx 0]
        set ip [::bhaws::fbcascode::current $tables [dict get $params mp] $vsg [expr {$vdd - $vout}] 0]
        expr {($vdd - $vout) / $rd + $ip - $i1 - $vin / $rx}
    }} $params $tables $vdd $vcas $vsg $rfb $rx $rd]
    set top [expr {min(1.8, ($vdd - 0.0501) / (1 + $rfb / $rx))}]
    set vin  [bisect $point 0.2 $top "input level that balances the output node"]
    set vout [expr {$vin * (1 + $rfb / $rx)}]
    lassign [cascode_node $params $tables $vin $vout $vcas] vx where
    if {$where ne "inside"} {
        fail "the cascode node is held at the $where end of the tables at the operating point"
    }

    # devices
    set devices [dict create \
        m1  [mos $tables [dict get $params m1] $vin $vx 0] \
        m2  [mos $tables [dict get $params m2] [expr {$vcas - $vx}] [expr {$vout - $vx}] $vx] \
        mp  [mos $tables [dict get $params mp] $vsg [expr {$vdd - $vout}] 0] \
        mpb [mos $tables [dict get $params mpb] $vsg $vsg 0]]
    set i_rd  [expr {($vdd - $vout) / $rd}]
    set i_div [expr {$vdd / ([dict get $res rcas_top r] + [dict get $res rcas_bottom r])}]
    set idd   [expr {$i_rd + [dict get $devices mp id] + [dict get $devices mpb id] + $i_div}]
    return [dict create vdd $vdd vin $vin vx $vx vout $vout vcas $vcas vpg $vpg \
        idd $idd i_rd $i_rd i_fb [expr {$vin / $rx}] i_div $i_div resistors $res devices $devices]
}

# Cascode node where M1 and M2 carry one current. Far from the operating
# point one device leaves the tables' VDS range first, and the node is then
# held at that end, so that the search over IN can pass through; the
# operating point itself must lie inside.
proc ::bhaws::fbcascode::cascode_node {params tables vin vout vcas} {
    set largest_vsb [lindex [dict get $tables [dict get $params m2 model] grid vsb] end]
    set low  0.0501
    set high [expr {min($vout - 0.0501, $vcas - 0.1001, $largest_vsb - 0.0001)}]
    set function [list apply {{params tables vin vout vcas vx} {
        set i2 [::bhaws::fbcascode::current $tables [dict get $params m2] [expr {$vcas - $vx}] [expr {$vout - $vx}] $vx]
        set i1 [::bhaws::fbcascode::current $tables [dict get $params m1] $vin $vx 0]
        expr {$i2 - $i1}
    }} $params $tables $vin $vout $vcas]
    if {$high <= $low || [{*}$function $high] > 0} {
        return [list [expr {max($low, $high)}] high]
    }
    if {[{*}$function $low] < 0} {
        return [list $low low]
    }
    return [list [bisect $function $low $high "cascode node"] inside]
}

# ------------------------------------------------------------------------------
# small-signal network
# ------------------------------------------------------------------------------

# Element values of the two-node network IN, OUT that every prediction
# uses. The cascode passes the drain current of M1 with the efficiency
# eta, and its output resistance is ro1 + ro2 + (gm2 + gmb2) ro2 ro1.
proc ::bhaws::fbcascode::network {op tables params conditions} {
    set m1  [dict get $op devices m1]
    set m2  [dict get $op devices m2]
    set mp  [dict get $op devices mp]
    set res [dict get $op resistors]
    foreach name {gm gds cgg cgs cgd cdd} {
        set ${name}1 [dict get $m1 $name]
        set ${name}2 [dict get $m2 $name]
        set ${name}p [dict get $mp $name]
    }
    set gmb2 [dict get $m2 gmb]

    # wiring between IN and X lies beside Cgd1, which K multiplies
    set cgd1 [expr {$cgd1 + [dict get $conditions wiring_in_x]}]
    set cgg1 [expr {$cgg1 + [dict get $conditions wiring_in_x]}]

    # cascode
    set ro1 [expr {1.0 / $gds1}]
    set ro2 [expr {1.0 / $gds2}]
    set rcas [expr {$ro1 + $ro2 + ($gm2 + $gmb2) * $ro2 * $ro1}]
    set into_source [expr {$gm2 + $gmb2 + $gds2}]
    set eta [expr {$into_source / ($into_source + $gds1)}]
    set gm_cascode [expr {$gm1 * $eta}]

    # conductances
    set gs [expr {1.0 / [dict get $conditions source]}]
    set gx [expr {1.0 / [dict get $res rx r]}]
    set gf [expr {1.0 / [dict get $res rfb r]}]
    set gd [expr {1.0 / [dict get $res rd r]}]
    set go [expr {$gd + $gdsp + 1.0 / $rcas}]

    # capacitances; half of each resistor array's capacitance at each end
    set cout [expr {[dict get $conditions pad] + [dict get $conditions comparator] + [dict get $conditions wiring] \
        + $cdd2 + $cddp + 0.5 * ([dict get $res rfb c] + [dict get $res rd c])}]
    set cin_base [expr {$cgg1 - $cgd1 + [dict get $conditions wiring_in] + 0.5 * ([dict get $res rx c] + [dict get $res rfb c])}]
    set cx [expr {$cdd1 + $cgs2 + ($cdd2 - $cgd2) + [dict get $conditions wiring_in_x] + [dict get $conditions wiring_x]}]

    # gate of M2: its bypass capacitor and divider
    set rtop [dict get $res rcas_top r]
    set rbot [dict get $res rcas_bottom r]
    set cascode_gate [dict create \
        r [expr {$rtop * $rbot / ($rtop + $rbot)}] \
        c [mos_capacitor $tables [dict get $params mcc] [dict get $op vcas]] \
        cgs $cgs2 cgd [dict get $m2 cgd]]

    # each part at OUT alone, with its other nets held: M2's drain
    # conductance carries Cx gds2 (gm2 + gmb2 + gds2)/(gm2 + gmb2 + gds2 + gds1)^2
    # of the cascode node's capacitance to OUT
    set cascode_share [expr {$cx * $gds2 * $into_source / pow($into_source + $gds1, 2)}]
    set out_parts [dict create \
        cascode    [list c [expr {$cdd2 + $cascode_share}] g [expr {1.0 / $rcas}]] \
        mp         [list c $cddp g $gdsp] \
        rd         [list c [expr {0.5 * [dict get $res rd c]}] g $gd] \
        rfb        [list c [expr {0.5 * [dict get $res rfb c]}] g $gf] \
        comparator [list c [dict get $conditions comparator] g 0.0]]

    set net [dict create gs $gs gx $gx gf $gf gd $gd go $go gm1 $gm1 gm2 $gm2 gmb2 $gmb2 \
        gds1 $gds1 gds2 $gds2 gdsp $gdsp gmp $gmp rcas $rcas gm_cascode $gm_cascode \
        cout $cout cin_base $cin_base cgd1 $cgd1 \
        cx $cx into_source $into_source cascode_gate $cascode_gate out_parts $out_parts]

    # Miller factor of Cgd1 at 10 MHz; the time constants take Cin there
    set factor [miller_factor $net $::bhaws::fbcascode::gain_frequency]
    dict set net miller [expr {1.0 + [c_abs [c_add {1.0 0.0} [c_mul {-1.0 0.0} $factor]]]}]
    dict set net cin [expr {$cin_base + $cgd1 * [lindex $factor 0]}]
    return $net
}

# Loop gain A = -v(OUT)/v(IN) and K = 1 - v(X)/v(IN), the factor that
# multiplies Cgd1, both complex, from the currents at the cascode node and
# at OUT. M2's gate is no AC ground: its bypass capacitor and divider let
# it follow the source through Cgs2 and the drain through Cgd2, and the
# cascode node carries Cx. At low frequency A is (gm eta - Gf)/(Go + Gf)
# with Go = 1/RD + gdsp + 1/(ro1 + ro2 + (gm2 + gmb2) ro2 ro1).
proc ::bhaws::fbcascode::cascode_solution {net frequency} {
    set w    [expr {2 * acos(-1) * $frequency}]
    set gate [dict get $net cascode_gate]
    set cgs  [dict get $gate cgs]
    set cgd  [dict get $gate cgd]
    set y    [list [expr {1.0 / [dict get $gate r]}] [expr {$w * ([dict get $gate c] + $cgs + $cgd)}]]
    set k_source [c_div [list 0.0 [expr {$w * $cgs}]] $y]
    set k_drain  [c_div [list 0.0 [expr {$w * $cgd}]] $y]
    foreach name {gm1 gds1 gm2 gmb2 gds2 gf gd gdsp cout cx} {
        set $name [dict get $net $name]
    }

    # v(X) = (gm1 v(IN) - b v(OUT))/a
    set a  [c_add [c_mul [list $gm2 0.0] [c_add $k_source {-1.0 0.0}]] \
        [list [expr {-$gmb2 - $gds2 - $gds1}] [expr {-$w * $cx}]]]
    set b  [c_add [c_mul [list $gm2 0.0] $k_drain] [list $gds2 0.0]]
    set y1 [list $gds1 [expr {$w * $cx}]]

    # A = (gm1 (1 + y1/a) - Gf)/(Gf + YL - y1 b/a)
    set ratio [c_div $y1 $a]
    set top    [c_add [c_mul [list $gm1 0.0] [c_add {1.0 0.0} $ratio]] [list [expr {-$gf}] 0.0]]
    set bottom [c_add [list [expr {$gf + $gd + $gdsp}] [expr {$w * $cout}]] [c_mul {-1.0 0.0} [c_mul $ratio $b]]]
    set gain [c_div $top $bottom]
    set factor [c_add {1.0 0.0} [c_mul {-1.0 0.0} [c_div [c_add [list $gm1 0.0] [c_mul $b $gain]] $a]]]
    return [list $gain $factor]
}

proc ::bhaws::fbcascode::miller_factor {net frequency} {
    return [lindex [cascode_solution $net $frequency] 1]
}

# Input capacitance at a frequency, complex: Cgd1 multiplied by K(jw).
proc ::bhaws::fbcascode::input_capacitance {net frequency} {
    set factor [miller_factor $net $frequency]
    set cgd1 [dict get $net cgd1]
    return [list [expr {[dict get $net cin_base] + $cgd1 * [lindex $factor 0]}] [expr {$cgd1 * [lindex $factor 1]}]]
}

# ------------------------------------------------------------------------------
# complex arithmetic
# ------------------------------------------------------------------------------

proc ::bhaws::fbcascode::c_add {a b} {
    return [list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]]
}

proc ::bhaws::fbcascode::c_mul {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc ::bhaws::fbcascode::c_div {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    return [list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]]
}

proc ::bhaws::fbcascode::c_abs {a} {
    return [expr {hypot([lindex $a 0], [lindex $a 1])}]
}

# ------------------------------------------------------------------------------
# transfer and input impedance
# ------------------------------------------------------------------------------

# Loop gain A(jw), near (gm - Gf) (Ro || Rfb)/(1 + jw (Ro || Rfb) Cout).
proc ::bhaws::fbcascode::loop_gain {net frequency} {
    return [lindex [cascode_solution $net $frequency] 0]
}

# Zin = Rx || 1/(jw Cin(jw)) || Rfb/(1 + A(jw)).
proc ::bhaws::fbcascode::input_impedance {net frequency} {
    set w [expr {2 * acos(-1) * $frequency}]
    set a [loop_gain $net $frequency]
    set c [input_capacitance $net $frequency]
    set y [list [expr {[dict get $net gx] + [dict get $net gf] * (1 + [lindex $a 0]) - $w * [lindex $c 1]}] \
        [expr {$w * [lindex $c 0] + [dict get $net gf] * [lindex $a 1]}]]
    return [c_div {1.0 0.0} $y]
}

# T = 2 v(OUT)/v(S) = -2 A(jw) Zin/(Zin + Rs).
proc ::bhaws::fbcascode::transfer {net frequency} {
    set zin [input_impedance $net $frequency]
    set rs  [expr {1.0 / [dict get $net gs]}]
    set t [c_div [c_mul [loop_gain $net $frequency] $zin] [c_add $zin [list $rs 0.0]]]
    return [list [expr {-2 * [lindex $t 0]}] [expr {-2 * [lindex $t 1]}]]
}

proc ::bhaws::fbcascode::reflection_db {net frequency} {
    set zin [input_impedance $net $frequency]
    set rs  [expr {1.0 / [dict get $net gs]}]
    return [expr {20 * log10([c_abs [c_div [c_add $zin [list [expr {-$rs}] 0.0]] [c_add $zin [list $rs 0.0]]]])}]
}

# ------------------------------------------------------------------------------
# time constants and edge
# ------------------------------------------------------------------------------

# Denominator 1 + b1 s + b2 s^2 + b3 s^3 of the three nodes IN, OUT and
# the cascode node X, each with its capacitance to ground, from the
# conductance matrix G: D(s) = det(G + sC)/det(G). Open-circuit time
# constants with X's resistance taken with OUT shorted leave out the part of
# Cx that M2's drain conductance carries to OUT, 52 fF at tt (Sizer and
# prediction check of ifamp, Section 6.4), so the matrix is solved whole.
proc ::bhaws::fbcascode::time_constants {net} {
    foreach name {gs gx gf gd gdsp gm1 gds1 gds2 into_source cin cout cx} {
        set $name [dict get $net $name]
    }

    # conductance matrix, rows and columns IN, OUT, X
    set g_ii [expr {$gs + $gx + $gf}]
    set g_oo [expr {$gf + $gd + $gdsp + $gds2}]
    set g_xx [expr {$gds1 + $into_source}]
    set g_io [expr {-$gf}]
    set g_oi [expr {-$gf}]
    set g_ox [expr {-$into_source}]
    set g_xo [expr {-$gds2}]
    set g_xi $gm1
    set det [expr {$g_ii * ($g_oo * $g_xx - $g_ox * $g_xo) - $g_io * ($g_oi * $g_xx - $g_ox * $g_xi)}]

    # principal minors: each node's resistance with the others open
    set minor_in  [expr {$g_oo * $g_xx - $g_ox * $g_xo}]
    set minor_out [expr {$g_ii * $g_xx}]
    set minor_x   [expr {$g_ii * $g_oo - $g_io * $g_oi}]
    set b1 [expr {($cin * $minor_in + $cout * $minor_out + $cx * $minor_x) / $det}]
    set b2 [expr {($cin * $cout * $g_xx + $cin * $cx * $g_oo + $cout * $cx * $g_ii) / $det}]
    set b3 [expr {$cin * $cout * $cx / $det}]

    # zeros of Zout: IN and X with OUT held
    set tau_zero   [expr {$cin / $g_ii}]
    set tau_zero_x [expr {$cx / $g_xx}]
    return [dict create tau_zero $tau_zero tau_zero_x $tau_zero_x b1 $b1 b2 $b2 b3 $b3]
}

# |1/D(jw)|, D(s) = 1 + b1 s + b2 s^2 + b3 s^3.
proc ::bhaws::fbcascode::pole_response {taus frequency} {
    set w [expr {2 * acos(-1) * $frequency}]
    set re [expr {1 - [dict get $taus b2] * $w * $w}]
    set im [expr {[dict get $taus b1] * $w - [dict get $taus b3] * $w * $w * $w}]
    return [expr {1.0 / hypot($re, $im)}]
}

# |A(jw)|, whose edge is the loop pole. (Go + Gf)/(2 pi Cout) alone read
# it 12 to 25% high on two designs: M2's drain conductance carries part of
# Cx to OUT.
proc ::bhaws::fbcascode::loop_magnitude {net frequency} {
    return [c_abs [loop_gain $net $frequency]]
}

# Lowest frequency where the response falls 3 dB below its 10 MHz value,
# by a scan of 200 points per decade and a bisection in the last step.
proc ::bhaws::fbcascode::edge {taus {response pole_response}} {
    variable gain_frequency
    variable edge_band
    set level [expr {[$response $taus $gain_frequency] / sqrt(2)}]
    set low $gain_frequency
    set steps [expr {int(200 * log10([lindex $edge_band 1] / $gain_frequency))}]
    for {set step 1} {$step <= $steps} {incr step} {
        set high [expr {$gain_frequency * pow(10, $step / 200.0)}]
        if {[$response $taus $high] < $level} {
            for {set half 0} {$half < 50} {incr half} {
                set middle [expr {sqrt($low * $high)}]
                if {[$response $taus $middle] < $level} {
                    set high $middle
                } else {
                    set low $middle
                }
            }
            return [expr {sqrt($low * $high)}]
        }
        set low $high
    }
    fail "the 3 dB edge of $response is above [format %.3g [lindex $edge_band 1]] Hz"
}

# |Zout| with the source at rest, over its low-frequency value Rout:
# |1 + jw Cin/Gii| |1 + jw Cx/Gxx|/|D(jw)|, the input capacitance shorting
# the feedback and Cx the source of M2 as frequency rises.
proc ::bhaws::fbcascode::output_response {taus frequency} {
    set w [expr {2 * acos(-1) * $frequency}]
    return [expr {hypot(1.0, $w * [dict get $taus tau_zero]) * hypot(1.0, $w * [dict get $taus tau_zero_x]) \
        * [pole_response $taus $frequency]}]
}

# Largest rise of the response above its 10 MHz value, in dB, never negative.
proc ::bhaws::fbcascode::peaking_db {taus} {
    variable gain_frequency
    variable edge_band
    set base [pole_response $taus $gain_frequency]
    set largest 0.0
    set steps [expr {int(200 * log10([lindex $edge_band 1] / $gain_frequency))}]
    for {set step 0} {$step <= $steps} {incr step} {
        set f [expr {$gain_frequency * pow(10, $step / 200.0)}]
        set largest [expr {max($largest, 20 * log10([pole_response $taus $f] / $base))}]
    }

    # The grid stops short of the band's end, which is taken as well.
    set end [lindex $edge_band 1]
    return [expr {max($largest, 20 * log10([pole_response $taus $end] / $base))}]
}

# Worst reflection over the S11 band, 200 points per decade and both ends.
proc ::bhaws::fbcascode::worst_reflection_db {net} {
    variable s11_band
    lassign $s11_band low high
    set steps [expr {int(ceil(200 * log10($high / $low)))}]
    set worst -1e9
    for {set step 0} {$step <= $steps} {incr step} {
        set f [expr {min($high, $low * pow(10, $step / 200.0))}]
        set worst [expr {max($worst, [reflection_db $net $f])}]
    }
    return $worst
}

# ------------------------------------------------------------------------------
# noise factor
# ------------------------------------------------------------------------------

# Terms of F - 1 at the noise frequency, each the density of one noise
# current, weighted by its transfer to OUT relative to that of the source's
# own noise current, over the source noise 4 k 290 Gs. The block's noise is
# at the corner's temperature, which carries the factor T/290. A current at
# OUT is weighted by k = (Gs + Gx + Gf + jw Cin)/(gm - Gf), the current of
# Rfb, which leaves IN and enters OUT, by 1 + k.
proc ::bhaws::fbcascode::noise_terms {op tables params net conditions temp} {
    variable boltzmann
    variable reference_temperature
    variable noise_frequency
    set f  $noise_frequency
    set w  [expr {2 * acos(-1) * $f}]
    set kt [expr {4 * $boltzmann * ($temp + 273.15)}]
    set source_noise [expr {4 * $boltzmann * $reference_temperature * [dict get $net gs]}]
    set res [dict get $op resistors]
    set m1  [dict get $op devices m1]
    set m2  [dict get $op devices m2]
    set mp  [dict get $op devices mp]
    set mpb [dict get $op devices mpb]

    # weights
    set cin [input_capacitance $net $f]
    set gi [list [expr {[dict get $net gs] + [dict get $net gx] + [dict get $net gf] - $w * [lindex $cin 1]}] \
        [expr {$w * [lindex $cin 0]}]]
    set gain_current [list [expr {[dict get $net gm_cascode] - [dict get $net gf]}] 0.0]
    set k_out [c_abs [c_div $gi $gain_current]]
    set k_fb  [c_abs [c_div [c_add $gi $gain_current] $gain_current]]

    # the cascode passes a current at X to OUT by eta, one in M2 by y1/(sum)
    set y1   [list [dict get $net gds1] [expr {$w * [dict get $net cx]}]]
    set sum  [c_add $y1 [list [dict get $net into_source] 0.0]]
    set eta  [c_abs [c_div [list [dict get $net into_source] 0.0] $sum]]
    set leak [c_abs [c_div $y1 $sum]]

    # M1: channel, flicker and gate resistance
    set channel1 [expr {$kt * [dict get $m1 gamma] * [dict get $m1 gm]}]
    set flicker1 [expr {[dict get $m1 flicker] / $f}]
    set sizes1   [dict get $params m1]
    set finger   [expr {[dict get $conditions gate_sheet] * [dict get $sizes1 finger_width] / [dict get $sizes1 length]}]
    set rgate    [expr {$finger / (12.0 * [dict get $sizes1 fingers])}]
    set gate1    [expr {$kt * $rgate * pow([dict get $m1 gm], 2)}]

    # M2 and VCAS through the cascode
    set channel2 [expr {$kt * [dict get $m2 gamma] * [dict get $m2 gm] + [dict get $m2 flicker] / $f}]
    set rtop [dict get $res rcas_top r]
    set rbot [dict get $res rcas_bottom r]
    set rcas_par [expr {$rtop * $rbot / ($rtop + $rbot)}]
    set ccas [mos_capacitor $tables [dict get $params mcc] [dict get $op vcas]]
    set vcas_noise [expr {$kt * $rcas_par / (1 + pow($w * $rcas_par * $ccas, 2))}]
    set cascode_gate [expr {$vcas_noise * pow([dict get $m2 gm], 2)}]

    # MP, and the mirror through the gate filter
    set channelp [expr {$kt * [dict get $mp gamma] * [dict get $mp gm] + [dict get $mp flicker] / $f}]
    set rref  [dict get $res rref r]
    set rfilt [dict get $res rfilt r]
    set y_pb  [expr {[dict get $mpb gm] + [dict get $mpb gds] + 1.0 / $rref}]
    set i_pb  [expr {$kt / $rref + $kt * [dict get $mpb gamma] * [dict get $mpb gm] + [dict get $mpb flicker] / $f}]
    set v_pb  [expr {$i_pb / ($y_pb * $y_pb)}]
    set cfilt [expr {[mos_capacitor $tables [dict get $params mcf] [expr {[dict get $op vdd] - [dict get $op vpg]}]] \
        + [dict get $mp cgs]}]
    set filter [expr {1.0 / (1 + pow($w * ($rfilt + 1.0 / $y_pb) * $cfilt, 2))}]
    set mirror [expr {($v_pb + $kt * $rfilt) * $filter * pow([dict get $mp gm], 2)}]

    # terms
    set terms [dict create \
        m1_channel  [expr {$channel1 * $eta * $eta * $k_out * $k_out}] \
        m1_flicker  [expr {$flicker1 * $eta * $eta * $k_out * $k_out}] \
        m1_gate     [expr {$gate1 * $eta * $eta * $k_out * $k_out}] \
        m2          [expr {$channel2 * $leak * $leak * $k_out * $k_out}] \
        vcas        [expr {$cascode_gate * $leak * $leak * $k_out * $k_out}] \
        mp          [expr {$channelp * $k_out * $k_out}] \
        mirror      [expr {$mirror * $k_out * $k_out}] \
        rd          [expr {$kt / [dict get $res rd r] * $k_out * $k_out}] \
        rfb         [expr {$kt / [dict get $res rfb r] * $k_fb * $k_fb}] \
        rx          [expr {$kt / [dict get $res rx r]}]]
    dict for {name value} $terms {
        dict set terms $name [expr {$value / $source_noise}]
    }
    return [dict create terms $terms filter_corner [expr {1.0 / (2 * acos(-1) * ($rfilt + 1.0 / $y_pb) * $cfilt)}] \
        vcas_corner [expr {1.0 / (2 * acos(-1) * $rcas_par * $ccas)}] gate_resistance $rgate]
}

# ------------------------------------------------------------------------------
# predictions
# ------------------------------------------------------------------------------

# Conditions of the benches and estimates, from a spec.
proc ::bhaws::fbcascode::conditions {spec} {
    return [dict create \
        source      [dict get $spec source resistance] \
        pad         [dict get $spec load pad] \
        comparator  [dict get $spec load comparator] \
        wiring      [dict get $spec estimates wiring] \
        wiring_in   [dict get $spec estimates wiring_in] \
        wiring_in_x [dict get $spec estimates wiring_in_x] \
        wiring_x    [dict get $spec estimates wiring_x] \
        gate_sheet  [dict get $spec estimates gate_sheet]]
}

# Every predicted figure of a parameter set at one corner of the spec. A
# figure that cannot be computed is left out of figures, and errors holds
# its reason; without an operating point every figure is left out.
proc ::bhaws::fbcascode::predict {params spec corner {folder lut}} {
    variable gain_frequency
    variable predicted_figures
    if {![dict exists $spec corners $corner]} {
        fail "no corner '$corner' in the limits file"
    }
    set conditions [conditions $spec]
    set vdd    [dict get $spec corners $corner vdd]
    set temp   [dict get $spec corners $corner temp]
    set tables [corner_tables $corner $folder]
    set result [dict create figures {} errors {}]
    try {
        set op   [operating_point $params $tables $vdd]
        set net  [network $op $tables $params $conditions]
        set taus [time_constants $net]
    } on error message {
        foreach {name -} $predicted_figures {
            dict set result errors $name $message
        }
        return $result
    }
    dict set result op $op
    dict set result net $net
    dict set result taus $taus
    try {
        set noise [noise_terms $op $tables $params $net $conditions $temp]
        set excess [tcl::mathop::+ {*}[dict values [dict get $noise terms]]]
        dict set result noise $noise
    } on error message {
        set noise_error $message
    }
    set two_pi [expr {2 * acos(-1)}]
    foreach {name formula} $predicted_figures {
        if {$name in {excess_noise nf_db} && [info exists noise_error]} {
            dict set result errors $name $noise_error
            continue
        }
        try {
            dict set result figures $name [eval $formula]
        } on error message {
            dict set result errors $name $message
        }
    }
    return $result
}

namespace eval ::bhaws::fbcascode {
    # formulas of the predicted figures, over op, net, taus and excess
    variable predicted_figures {
        gm1_ms            {expr {[dict get $net gm1] * 1e3}}
        gm2_ms            {expr {[dict get $net gm2] * 1e3}}
        gmp_ms            {expr {[dict get $net gmp] * 1e3}}
        rout_cascode_kohm {expr {[dict get $net rcas] / 1e3}}
        miller            {dict get $net miller}
        gain              {c_abs [transfer $net $gain_frequency]}
        rin_ohm           {lindex [input_impedance $net 1e6] 0}
        out_pole_mhz      {expr {[edge $taus ::bhaws::fbcascode::output_response] / 1e6}}
        f3db_mhz          {expr {[edge $taus] / 1e6}}
        loop_pole_mhz     {expr {[edge $net ::bhaws::fbcascode::loop_magnitude] / 1e6}}
        cascode_ff        {expr {[dict get $net out_parts cascode c] * 1e15}}
        mp_ff             {expr {[dict get $net out_parts mp c] * 1e15}}
        mp_us             {expr {[dict get $net out_parts mp g] * 1e6}}
        rd_ff             {expr {[dict get $net out_parts rd c] * 1e15}}
        rd_us             {expr {[dict get $net out_parts rd g] * 1e6}}
        rfb_ff            {expr {[dict get $net out_parts rfb c] * 1e15}}
        rfb_us            {expr {[dict get $net out_parts rfb g] * 1e6}}
        comparator_ff     {expr {[dict get $net out_parts comparator c] * 1e15}}
        excess_noise      {set excess}
        gain_db           {expr {20 * log10([c_abs [transfer $net $gain_frequency]])}}
        peaking_db        {peaking_db $taus}
        s11_db            {worst_reflection_db $net}
        nf_db             {expr {10 * log10(1 + $excess)}}
        idd_ma            {expr {[dict get $op idd] * 1e3}}
    }
}

# ------------------------------------------------------------------------------
# sizing
# ------------------------------------------------------------------------------

namespace eval ::bhaws::fbcascode {
    # resistor segment lengths are drawn on this grid, within these bounds
    variable length_grid   0.05
    variable length_bounds {1.0 100.0}
}

proc ::bhaws::fbcascode::choice {spec path kind} {
    try {
        return [::bhaws::spec::value $spec [list choices {*}$path] $kind]
    } trap {BHAWS SPEC} message {
        fail $message
    }
}

# Fingers of a device that carries current at the table's current density.
proc ::bhaws::fbcascode::fingers {current id_w finger_width what} {
    set count [expr {int(round($current / ($id_w * 1e-6) / $finger_width))}]
    if {$count < 1} {
        fail "$what needs less than one finger of $finger_width um"
    }
    return $count
}

# Resistor array of the choices with the segment length that gives r,
# on the drawing grid.
proc ::bhaws::fbcascode::resistor_array {table sizes r what} {
    variable length_grid
    variable length_bounds
    set length [::bhaws::resistor::segment_length $table $sizes $r]
    set length [expr {round($length / $length_grid) * $length_grid}]
    lassign $length_bounds shortest longest
    if {$length < $shortest || $length > $longest} {
        fail [format "%s of %.4g ohm needs segments of %.4g um, outside %g to %g um; change its segment count or width" \
            $what $r $length $shortest $longest]
    }
    return [dict create width [dict get $sizes width] segment_length [format %.2f $length] \
        segments [dict get $sizes segments] joined [dict get $sizes joined]]
}

# The parameter set from the spec's choices at its first corner, by the
# hand equations of the topology. Every finger count is a multiple of
# ratio, so that a replica scaled down by it is exact.
proc ::bhaws::fbcascode::size {spec gmid {folder lut} {ratio 1}} {
    if {![::bhaws::spec::is_number $gmid] || $gmid <= 0} {
        fail "gm/ID '$gmid' is not a positive number"
    }
    set corner [lindex [dict keys [dict get $spec corners]] 0]
    set tables [corner_tables $corner $folder]
    set nfet   [dict get $tables nfet_01v8]
    set pfet   [dict get $tables pfet_01v8]
    set vdd    [dict get $spec supply]
    set finger_width [choice $spec finger_width positive]
    set params [dict create]

    # M1 at its gm/ID, current and VDS
    set l1   [choice $spec {m1 length} positive]
    set i1   [choice $spec {m1 current} positive]
    set vx   [choice $spec {m1 vds} positive]
    set query1 [list -l $l1 -vds $vx -vsb 0 -gmid $gmid]
    set vin  [::bhaws::lut::lookup $nfet vgs {*}$query1]
    set nf1  [::bhaws::replica::multiple [fingers $i1 [::bhaws::lut::lookup $nfet id_w {*}$query1] $finger_width M1] $ratio]
    dict set params m1 [dict create model nfet_01v8 fingers $nf1 finger_width $finger_width length $l1]

    # M2 at the same current, VSB at the cascode node
    set vout  [choice $spec out_level positive]
    set l2    [choice $spec {m2 length} positive]
    set gmid2 [choice $spec {m2 gmid} positive]
    set query2 [list -l $l2 -vds [expr {$vout - $vx}] -vsb $vx -gmid $gmid2]
    set vcas [expr {$vx + [::bhaws::lut::lookup $nfet vgs {*}$query2]}]
    set nf2  [::bhaws::replica::multiple [fingers $i1 [::bhaws::lut::lookup $nfet id_w {*}$query2] $finger_width M2] $ratio]
    dict set params m2 [dict create model nfet_01v8 fingers $nf2 finger_width $finger_width length $l2]

    # Rfb and Rx from the input resistance, Rx || Rfb/(1 + A0), and the
    # output level
    set loop_gain [choice $spec loop_gain positive]
    set rin [choice $spec {match resistance} positive]
    if {$vout <= $vin} {
        fail [format "the output level %.3g V is not above the input level %.3g V" $vout $vin]
    }
    set rfb [expr {$rin * ($loop_gain + $vout / $vin)}]
    set rx  [expr {$rfb * $vin / ($vout - $vin)}]

    # RD and MP from the loop gain, (gm - Gf)/(Go + Gf)
    set gm1  [expr {$gmid * $i1}]
    set gds1 [expr {$gm1 / [::bhaws::lut::lookup $nfet gm_gds {*}$query1]}]
    set gm2  [expr {$gmid2 * $i1}]
    set gds2 [expr {$gm2 / [::bhaws::lut::lookup $nfet gm_gds {*}$query2]}]
    set gmb2 [expr {$gm2 * [::bhaws::lut::lookup $nfet gmb_gm {*}$query2]}]
    set rcas [expr {1 / $gds1 + 1 / $gds2 + ($gm2 + $gmb2) / ($gds1 * $gds2)}]
    set gm_cascode [expr {$gm1 * ($gm2 + $gmb2 + $gds2) / ($gm2 + $gmb2 + $gds2 + $gds1)}]
    set load [expr {($gm_cascode - 1 / $rfb) / $loop_gain - 1 / $rfb - 1 / $rcas}]
    set lp    [choice $spec {mp length} positive]
    set gmidp [choice $spec {mp gmid} positive]
    set queryp [list -l $lp -vds [expr {$vdd - $vout}] -vsb 0 -gmid $gmidp]
    set gdsp 0.0
    for {set step 0} {$step < 30} {incr step} {
        set rd [expr {1 / ($load - $gdsp)}]
        set ip [expr {$i1 + $vin / $rx - ($vdd - $vout) / $rd}]
        if {$load - $gdsp <= 0 || $ip <= 0} {
            fail [format "a loop gain of %g needs more output resistance than RD and MP in parallel give at %.3g mA in M1" \
                $loop_gain [expr {$i1 * 1e3}]]
        }
        set gdsp [expr {$gmidp * $ip / [::bhaws::lut::lookup $pfet gm_gds {*}$queryp]}]
    }
    set nfp [::bhaws::replica::multiple [fingers $ip [::bhaws::lut::lookup $pfet id_w {*}$queryp] $finger_width MP] $ratio]
    set mp  [dict create model pfet_01v8 fingers $nfp finger_width $finger_width length $lp]
    dict set params mp $mp

    # mirror: the gate level at which MP carries its current at its own VSD
    set mirror_ratio [choice $spec {mirror ratio} positive]
    set nfpb  [::bhaws::replica::multiple [expr {max(1, int(round($nfp / double($mirror_ratio))))}] $ratio]
    set mpb   [dict create model pfet_01v8 fingers $nfpb finger_width $finger_width length $lp]
    dict set params mpb $mpb
    set vsg [bisect [list apply {{tables mp vsd ip vsg} {
        expr {$ip - [::bhaws::fbcascode::current $tables $mp $vsg $vsd 0]}
    }} $tables $mp [expr {$vdd - $vout}] $ip] 0.1 1.8 "gate level of MP"]
    set iref [current $tables $mpb $vsg $vsg 0]

    # MOS capacitors as chosen
    foreach name {mcf mcc} {
        set sizes [choice $spec $name dict]
        dict set params $name [dict replace $sizes fingers [::bhaws::replica::multiple [dict get $sizes fingers] $ratio]]
    }

    # resistors
    set resistor_table [dict get $tables resistor]
    foreach {name value} [list rd $rd rfb $rfb rx $rx rref [expr {($vdd - $vsg) / $iref}]] {
        dict set params $name [resistor_array $resistor_table [choice $spec $name dict] $value [string toupper $name]]
    }

    # VCAS divider: equal segments, the nearest ratio to the level
    set count [choice $spec {divider segments} positive]
    set bottom [expr {min($count - 1, max(1, int(round($count * $vcas / $vdd))))}]
    set segment [expr {$vdd / [choice $spec {divider current} positive] / $count}]
    set width [choice $spec {divider width} positive]
    foreach {name segments} [list rcas_top [expr {$count - $bottom}] rcas_bottom $bottom] {
        set sizes [dict create width $width segments $segments joined series]
        dict set params $name [resistor_array $resistor_table $sizes [expr {$segment * $segments}] "the VCAS divider"]
    }

    # gate filter of MP: its MOS capacitor and gate in parallel
    set cgs_p [expr {[::bhaws::lut::lookup $pfet cgs {*}$queryp] * $nfp * $finger_width * 1e-15}]
    set cfilt [expr {[mos_capacitor $tables [dict get $params mcf] $vsg] + $cgs_p}]
    set rfilt [expr {1 / (2 * acos(-1) * [choice $spec {filter corner} positive] * $cfilt)}]
    dict set params rfilt [resistor_array $resistor_table [choice $spec rfilt dict] $rfilt RFILT]
    return $params
}

# Predictions at every corner and the rows whose target is missed.
proc ::bhaws::fbcascode::check {params spec {folder lut}} {
    set predictions [dict create]
    set misses {}
    foreach corner [dict keys [dict get $spec corners]] {
        dict set predictions $corner [predict $params $spec $corner $folder]
        set figures [dict get $predictions $corner figures]
        set errors  [dict get $predictions $corner errors]
        dict for {row target} [dict get $spec targets] {
            set figure [lindex [split [dict get $target figure] .] end]
            if {[dict exists $errors $figure]} {
                lappend misses "row $row at $corner: no prediction of $figure: [dict get $errors $figure]"
                continue
            }
            if {![dict exists $figures $figure]} {
                fail "row $row: the hand equations predict no $figure"
            }
            set miss [::bhaws::spec::miss $row $corner [dict get $figures $figure] $target]
            if {$miss ne ""} {
                lappend misses $miss
            }
        }
    }
    return [list $predictions $misses]
}

# ------------------------------------------------------------------------------
# written files
# ------------------------------------------------------------------------------

proc ::bhaws::fbcascode::rule {character {prefix #}} {
    return "$prefix [string repeat $character 78]"
}

proc ::bhaws::fbcascode::params_text {cell params command} {
    set lines [list [rule =] "# ${cell}_params.tcl    sizes of $cell, written by bhaws size" [rule =] ""]
    lappend lines \
        "# Written by '$command'" \
        "# from the device and resistor tables; do not edit. Every size, finger count" \
        "# and segment count of the schematic and the layout comes from here. Widths" \
        "# and lengths are in um. A resistor is an array of equal res_high_po" \
        "# segments, joined in parallel or in series; the layout adds one dummy" \
        "# segment at each end of each array." \
        "" "set params \[dict create\]" ""
    set groups {
        transistors     {m1 m2 mp mpb}
        {MOS capacitors} {mcf mcc}
        resistors       {rd rfb rx rref rfilt rcas_top rcas_bottom}
    }
    foreach {title names} $groups {
        lappend lines [rule -] "# $title" [rule -] ""
        switch -- $title {
            transistors {
                lappend lines "#                           model        fingers       finger width       length"
            }
            {MOS capacitors} {
                lappend lines "# mcf filters the gate of mp to VDD, mcc bypasses VCAS to VSS."
            }
            resistors {
                lappend lines "#                           width          segment length        segments      joined"
            }
        }
        foreach name $names {
            lappend lines [params_line $name [dict get $params $name]]
        }
        lappend lines ""
    }
    return [join [lrange $lines 0 end-1] \n]\n
}

# One line of a parameter file: a transistor or a resistor array.
proc ::bhaws::fbcascode::params_line {name sizes} {
    if {[dict exists $sizes model]} {
        return [format "dict set params %-11s {model %s  fingers %-4d finger_width %.1f  length %.2f}" \
            $name [dict get $sizes model] [dict get $sizes fingers] [dict get $sizes finger_width] [dict get $sizes length]]
    }
    return [format "dict set params %-11s {width %.2f  segment_length %-6s segments %-2d joined %s}" \
        $name [dict get $sizes width] [dict get $sizes segment_length] [dict get $sizes segments] [dict get $sizes joined]]
}

# Bench decks: the shared circuit from the spec's source and load, and one
# deck per bench over the measurement code of lib/bhaws/measure.
proc ::bhaws::fbcascode::bench_texts {spec command} {
    set cell [dict get $spec cell]
    set written "Written by '$command'; do not edit."
    set models [list \
        "* Models for a run by hand, which needs the kit's HSPICE compatibility" \
        "* (set ngbehavior=hsa in .spiceinit); ngspice reads a .lib only in the top deck." \
        ".lib \$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt" \
        ".include bench_circuit.sp"]
    set texts [dict create]

    # shared circuit
    set comparator [dict get $spec comparator cell]
    set stage      [dict get $spec comparator stage]
    dict set texts bench_circuit.sp [join [list \
        [rule = *] "* bench_circuit.sp    $cell between its source and its load" [rule = *] "" \
        "* $written" \
        "* The cells for a run by hand from this folder after make; signoff replaces" \
        "* the first, and the models and corner that each bench loads." \
        ".include ../../build/$cell/$cell.spice" \
        ".include ../../build/${cell}_ref/${cell}_ref.spice" \
        ".include ../../build/$comparator/$comparator.spice" \
        ".param vdd=[dict get $spec supply]" \
        ".param offset=0" \
        ".param driver_level=0" \
        ".param driver_track=0" \
        ".param lowpass_ohm=[dict get $spec driver lowpass resistance]" \
        ".param lowpass_farad=[dict get $spec driver lowpass capacitance]" \
        ".param rsource=[dict get $spec source resistance]" \
        ".param cpad=[dict get $spec load pad]" "" \
        [rule - *] "* circuit" [rule - *] "" \
        "xdut    in     out    vdd    vss    $cell" \
        "vdd     vdd    0      {vdd}" \
        "vss     vss    0      0" "" \
        "* source, with a probe of the input current; driver.sp sets its DC level" \
        "* and {offset} adds a driver offset to it" \
        "vs      base   follow dc 0 ac 1" \
        "voffset src    base   {offset}" \
        "rs      src    sense  {rsource}" \
        "vsense  sense  in     0" "" \
        "* driver: the corner's own quiescent input, a fixed {driver_level} above" \
        "* zero, or with {driver_track} 1 VQ of the replica through the low-pass," \
        "* which keeps the replica's noise off the signal; the probes give" \
        "* driver.sp the two settings" \
        "etrack        follow         0  lowpass  0  {driver_track}" \
        "rlowpass      vq             lowpass     {lowpass_ohm}" \
        "clowpass      lowpass        0           {lowpass_farad}" \
        "vlevel_probe  driver_level   0           {driver_level}" \
        "vtrack_probe  driver_track   0           {driver_track}" "" \
        "* load: the pad, and the comparator's input stage with INN on the" \
        "* replica's REF; both are fed by a supply of their own, so that the" \
        "* supply current is the amplifier's alone" \
        "cpad       out       0      {cpad}" \
        "vload      vdd_load  0      {vdd}" \
        "xreference vq        ref    vdd_load  vss     ${cell}_ref" \
        "xload      out       ref    load_p    load_n  vdd_load  vss  $stage" "" \
        "* REF starts at the output level: from zero, each op of the extracted" \
        "* netlist needed gmin stepping and took five times as long" \
        ".nodeset v(ref)=[dict get $spec choices out_level]"] \n]\n

    # benches
    set benches {
        ac    {{gain, edge, peaking and S11 from the source} {quiescent driver ac}}
        noise {{noise figure at 100 MHz from the source} {quiescent driver noise}}
        op    {{supply current, levels, headroom and offset shift} {quiescent driver op window shift}}
    }
    foreach {bench about} $benches {
        lassign $about description parts
        set lines [list "* $cell $bench bench" [rule = *] "* bench_$bench.sp    $description" \
            [rule = *] "" "* $written" {*}$models "" \
            [rule - *] "* measurement" [rule - *] "" ".control" "set num_threads=1"]
        foreach part $parts {
            lappend lines ".include ../../lib/bhaws/measure/$part.sp"
        }
        lappend lines ".endc" ".end"
        dict set texts bench_$bench.sp [join $lines \n]\n
    }
    return $texts
}

# ------------------------------------------------------------------------------
# report
# ------------------------------------------------------------------------------

namespace eval ::bhaws::fbcascode {
    # predicted figures of the report, with their units and formats
    variable report_figures {
        gain_db           dB    %.2f
        f3db_mhz          MHz   %.0f
        peaking_db        dB    %.2f
        s11_db            dB    %.2f
        nf_db             dB    %.2f
        idd_ma            mA    %.3f
        gain              V/V   %.2f
        rin_ohm           ohm   %.1f
        gm1_ms            mS    %.2f
        gm2_ms            mS    %.2f
        gmp_ms            mS    %.2f
        rout_cascode_kohm kohm  %.2f
        miller            1     %.3f
        out_pole_mhz      MHz   %.0f
        loop_pole_mhz     MHz   %.0f
        excess_noise      1     %.3f
    }
}

proc ::bhaws::fbcascode::report {spec params predictions heading} {
    variable report_figures
    set corners [dict keys $predictions]
    set lines [list $heading ""]

    # sizes
    lappend lines "sizes"
    dict for {name sizes} $params {
        if {[dict exists $sizes model]} {
            lappend lines [format "  %-12s %-10s %4d x %.1f um, L %.2f um" $name [dict get $sizes model] \
                [dict get $sizes fingers] [dict get $sizes finger_width] [dict get $sizes length]]
        }
    }
    set first [lindex $corners 0]
    dict for {name value} [dict get $predictions $first op resistors] {
        set sizes [dict get $params $name]
        lappend lines [format "  %-12s %4d x %.2f um, w %.2f um, %-8s %9.1f ohm at %s" $name \
            [dict get $sizes segments] [dict get $sizes segment_length] [dict get $sizes width] \
            [dict get $sizes joined] [dict get $value r] $first]
    }

    # operating point at each corner
    lappend lines "" "operating point (V, mA)"
    lappend lines [format "  %-8s %7s %7s %7s %7s %7s %7s %7s %7s" corner IN X OUT VCAS PG M1 MP idd]
    foreach corner $corners {
        set op [dict get $predictions $corner op]
        lappend lines [format "  %-8s %7.3f %7.3f %7.3f %7.3f %7.3f %7.3f %7.3f %7.3f" $corner \
            [dict get $op vin] [dict get $op vx] [dict get $op vout] [dict get $op vcas] [dict get $op vpg] \
            [expr {[dict get $op devices m1 id] * 1e3}] [expr {[dict get $op devices mp id] * 1e3}] \
            [expr {[dict get $op idd] * 1e3}]]
    }

    # figures at each corner against the targets
    lappend lines "" "predicted figures"
    set header [format "  %-18s %-5s" figure unit]
    foreach corner $corners {
        append header [format " %9s" $corner]
    }
    lappend lines "$header   target (limit)"
    set targets [dict create]
    dict for {row target} [dict get $spec targets] {
        dict set targets [lindex [split [dict get $target figure] .] end] $target
    }
    foreach {figure unit form} $report_figures {
        set line [format "  %-18s %-5s" $figure $unit]
        foreach corner $corners {
            append line [format " %9s" [format $form [dict get $predictions $corner figures $figure]]]
        }
        if {[dict exists $targets $figure]} {
            set target [dict get $targets $figure]
            set bounds {}
            foreach sense [dict get $target sense] limit [dict get $target limit] goal [dict get $target target] {
                lappend bounds [format "%s %g (%g)" [expr {$sense eq "min" ? ">=" : "<="}] $goal $limit]
            }
            append line "   [join $bounds {, }]"
        }
        lappend lines $line
    }

    # noise terms
    lappend lines "" "terms of F - 1 at 100 MHz"
    set header "  [format %-12s term]"
    foreach corner $corners {
        append header [format " %9s" $corner]
    }
    lappend lines $header
    foreach term [dict keys [dict get $predictions $first noise terms]] {
        set line "  [format %-12s $term]"
        foreach corner $corners {
            append line [format " %9.4f" [dict get $predictions $corner noise terms $term]]
        }
        lappend lines $line
    }
    set noise [dict get $predictions $first noise]
    lappend lines [format "  gate filter corner %.2f MHz, VCAS corner %.3f MHz, gate resistance %.3f ohm, at %s" \
        [expr {[dict get $noise filter_corner] / 1e6}] [expr {[dict get $noise vcas_corner] / 1e6}] \
        [dict get $noise gate_resistance] $first]
    return $lines
}

# ------------------------------------------------------------------------------
# command
# ------------------------------------------------------------------------------

# bhaws size fbcascode -spec FILE -gmid G ?-o FOLDER? ?-lut FOLDER?
proc ::bhaws::fbcascode::size_command {args} {
    set options [::bhaws::lut::option_values $args {-spec "" -gmid "" -o "" -lut lut}]
    foreach option {-spec -gmid} {
        if {[dict get $options $option] eq ""} {
            fail "bhaws size fbcascode needs $option"
        }
    }
    set spec_file [dict get $options -spec]
    set gmid [dict get $options -gmid]
    try {
        set spec [::bhaws::spec::read $spec_file]
    } trap {BHAWS LIMITS} message {
        fail "spec file $spec_file: $message"
    }
    if {[dict get $spec topology] ne "fbcascode"} {
        fail "spec file $spec_file is for the topology [dict get $spec topology], not fbcascode"
    }
    set cell   [dict get $spec cell]
    set folder [dict get $options -o]
    if {$folder eq ""} {
        set folder [file join design $cell]
    }
    set command "bhaws size fbcascode -spec $spec_file -gmid $gmid"

    # Sizes and their check at every corner, first with every finger count
    # free, so that a missed row is named before the replica; then the
    # replica's ratio, and the sizes at it checked again.
    try {
        lassign [check [size $spec $gmid [dict get $options -lut]] $spec [dict get $options -lut]] predictions misses
        if {[llength $misses] > 0} {
            fail "gm/ID $gmid cannot reach every target; nothing is written:\n  [join $misses "\n  "]"
        }
        set choice [::bhaws::replica::choose $spec $gmid [dict get $options -lut]]
        set ratio  [dict get $choice chosen]
        set params [dict get $choice candidates $ratio params]
        lassign [check $params $spec [dict get $options -lut]] predictions misses
    } trap {BHAWS LUT} message {
        fail "device tables: $message"
    } trap {BHAWS RESISTOR} message {
        fail "resistor tables: $message"
    }
    if {[llength $misses] > 0} {
        fail "gm/ID $gmid with finger counts that the replica's ratio $ratio divides cannot reach every target;\
nothing is written:\n  [join $misses "\n  "]"
    }

    # files: parameters, benches, then the schematic and symbol from them
    file mkdir $folder
    set written {}
    set params_file [file join $folder ${cell}_params.tcl]
    ::bhaws::schematic::write_file $params_file [string trimright [params_text $cell $params $command] \n]
    lappend written $params_file
    dict for {name text} [bench_texts $spec $command] {
        ::bhaws::schematic::write_file [file join $folder $name] [string trimright $text \n]
        lappend written [file join $folder $name]
    }
    lappend written {*}[::bhaws::schematic::write $params_file $folder]

    # the replica's parameters, schematic and symbol
    set replica_file [file join $folder ${cell}_ref_params.tcl]
    ::bhaws::schematic::write_file $replica_file [string trimright \
        [::bhaws::replica::params_text ${cell}_ref [dict get $choice candidates $ratio replica] $ratio $command] \n]
    lappend written $replica_file {*}[::bhaws::schematic::write $replica_file $folder]

    set lines [report $spec $params $predictions "$command: every target met"]
    lappend lines "" {*}[::bhaws::replica::report $spec $choice]
    lappend lines "" "written" {*}[lmap file $written {string cat "  " $file}]
    return $lines
}
