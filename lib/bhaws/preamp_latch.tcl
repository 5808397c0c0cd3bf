# ==============================================================================
# preamp_latch.tcl    preamplifier, StrongARM latch and SR latch
# ==============================================================================

namespace eval ::bhaws::preamp_latch {}

# ------------------------------------------------------------------------------
# connections
# ------------------------------------------------------------------------------

# Nets of each device, in the kit symbol's pin order: drain gate source body
# for a transistor, plus and minus for a resistor, whose body is VSS. With
# INP above INN, OP rises, P and then LON fall, DP rises and the SR latch
# sets OUTP high. The preamplifier is a subcell of its own, so that the
# amplifier's benches can load OUT with it alone.
proc ::bhaws::preamp_latch::preamp_connections {} {
    return {
        m1a    {ON   INP  TAIL VSS}
        m1b    {OP   INN  TAIL VSS}
        mt     {TAIL NB   VSS  VSS}
        mb     {NB   NB   VSS  VSS}
        rla    {VDD  ON}
        rlb    {VDD  OP}
        rb     {VDD  NB}
    }
}

proc ::bhaws::preamp_latch::preamp_ports {} {
    return {INP in INN in OP out ON out VDD inout VSS inout}
}

proc ::bhaws::preamp_latch::connections {} {
    return {
        ms     {LT   CLK  VSS  VSS}
        m2a    {P    OP   LT   VSS}
        m2b    {Q    ON   LT   VSS}
        m3a    {LON  LOP  P    VSS}
        m3b    {LOP  LON  Q    VSS}
        m4a    {LON  LOP  VDD  VDD}
        m4b    {LOP  LON  VDD  VDD}
        m5a    {LON  CLK  VDD  VDD}
        m5b    {LOP  CLK  VDD  VDD}
        m6a    {P    CLK  VDD  VDD}
        m6b    {Q    CLK  VDD  VDD}
        mia_p  {DP   LON  VDD  VDD}
        mia_n  {DP   LON  VSS  VSS}
        mib_p  {DN   LOP  VDD  VDD}
        mib_n  {DN   LOP  VSS  VSS}
        msa_p1 {SA   DN   VDD  VDD}
        msa_p2 {OUTP OUTN SA   VDD}
        msa_n1 {OUTP DN   VSS  VSS}
        msa_n2 {OUTP OUTN VSS  VSS}
        msb_p1 {SB   DP   VDD  VDD}
        msb_p2 {OUTN OUTP SB   VDD}
        msb_n1 {OUTN DP   VSS  VSS}
        msb_n2 {OUTN OUTP VSS  VSS}
    }
}

# Ports of the cell and their directions, in the order of the subcircuit.
proc ::bhaws::preamp_latch::ports {} {
    return {INP in INN in CLK in OUTP out OUTN out VDD inout VSS inout}
}

# ------------------------------------------------------------------------------
# devices
# ------------------------------------------------------------------------------

proc ::bhaws::preamp_latch::devices {params} {
    set preamp [list xpreamp cell [dict create cell preamp ports [preamp_ports]] {INP INN OP ON VDD VSS}]
    return [list $preamp {*}[::bhaws::fbcascode::connected_devices $params [connections]]]
}

proc ::bhaws::preamp_latch::subcells {params} {
    return [dict create preamp [list [preamp_ports] \
        [::bhaws::fbcascode::connected_devices $params [preamp_connections]]]]
}

# ==============================================================================
# Hand equations of the topology. The procedures below use the device and
# resistor tables and the amplifier's noise bench, so they need the whole
# bhaws package.
# ==============================================================================

namespace eval ::bhaws::preamp_latch {
    variable boltzmann 1.380649e-23

    # saturation margin of the pair and the tail at every corner, in V
    variable headroom 0.1

    # Device groups of the choices drawn as they are, and the devices of
    # each; the clock switch is drawn at twice the latch pair.
    variable drawn_groups {
        latch_pair {m2a m2b}
        cross_n    {m3a m3b}
        cross_p    {m4a m4b}
        precharge  {m5a m5b m6a m6b}
        buffer_n   {mia_n mib_n}
        buffer_p   {mia_p mib_p}
        sr_n       {msa_n1 msa_n2 msb_n1 msb_n2}
        sr_p       {msa_p1 msa_p2 msb_p1 msb_p2}
    }
}

proc ::bhaws::preamp_latch::fail {message} {
    return -code error -errorcode {BHAWS SIZE} $message
}

proc ::bhaws::preamp_latch::choice {spec path kind} {
    return [::bhaws::fbcascode::choice $spec $path $kind]
}

# A spec file, its errors as the sizer's.
proc ::bhaws::preamp_latch::read_spec {file} {
    try {
        return [::bhaws::spec::read $file]
    } trap {BHAWS LIMITS} message {
        fail "spec file $file: $message"
    } trap {BHAWS SPEC} message {
        fail $message
    }
}

# ------------------------------------------------------------------------------
# amplifier ahead
# ------------------------------------------------------------------------------

# A bench of a cell as a deck for one corner: the netlist of the cell's
# schematic in place of the bench circuit's, the corner's models in place
# of the bench's own, every include absolute, and extra control lines
# before the end of the control block.
proc ::bhaws::preamp_latch::bench_deck {cell bench corner library extra} {
    set folder  [file join design $cell]
    set deck    [file join $folder bench_$bench.sp]
    set circuit [file join $folder bench_circuit.sp]
    set netlist [file normalize [file join build $cell $cell.spice]]
    foreach {file what} [list $deck "$bench bench" $circuit "bench circuit" $netlist "netlist of the schematic"] {
        if {![file readable $file]} {
            fail "$cell has no $what $file"
        }
    }

    # circuit with the netlist of the schematic
    set circuit_text [::bhaws::compare::absolute_includes [::bhaws::ngspice::read_file $circuit] $folder]
    if {![regsub -line {^\s*\.include\s+\S*build/[^\s/]+/[^\s/]+\.spice\s*$} $circuit_text ".include $netlist" circuit_text]} {
        fail "$circuit includes no built netlist to replace"
    }

    # bench: its models replaced by the corner's, its circuit inlined
    # seed 1, as signoff gives a nominal run, so that the noise sources
    # draw the sequence that sign-off draws
    set lines [list "* $cell $bench bench at [dict get $corner process], [dict get $corner temp] C" \
        {*}[::bhaws::resistor::model_lines $library [::bhaws::resistor::corner_of $corner]] \
        ".temp [dict get $corner temp]" ".option seed=1"]
    set found 0
    set ended 0
    foreach line [lrange [split [::bhaws::ngspice::read_file $deck] \n] 1 end] {
        if {[regexp {^\s*\.lib\s} $line]} {
            continue
        }
        if {[regexp {^\s*\.include\s+"?bench_circuit\.sp"?\s*$} $line]} {
            lappend lines $circuit_text
            set found 1
            continue
        }
        if {[regexp {^\s*\.endc\s*$} $line]} {
            lappend lines {*}$extra
            set ended 1
        }
        lappend lines [::bhaws::compare::absolute_includes $line $folder]
    }
    if {!$found || !$ended} {
        fail "$deck does not include bench_circuit.sp and close a .control block"
    }
    return "[join $lines \n]\n"
}

# Output level and output noise density of the amplifier cell, from its
# own noise bench run on the netlist of its schematic at one corner; two
# figures are printed after the bench's own.
proc ::bhaws::preamp_latch::amplifier_deck {cell corner library frequency} {
    return [bench_deck $cell noise $corner $library [list \
        "noise v(out) vs lin 1 $frequency $frequency" \
        "let amplifier_noise_nv = onoise_spectrum*1e9" \
        "print amplifier_noise_nv" \
        "op" \
        "let amplifier_out_v = v(out)" \
        "print amplifier_out_v"]]
}

proc ::bhaws::preamp_latch::amplifier {cell corner_name library frequency runs} {
    set spec_file [file join specs $cell.tcl]
    try {
        set amplifier_spec [::bhaws::spec::read $spec_file]
        set corners [dict get $amplifier_spec corners]
    } trap {BHAWS SPEC} message {
        fail "the amplifier $cell: $message"
    } trap {BHAWS LIMITS} message {
        fail "the amplifier $cell: $message"
    }
    if {![dict exists $corners $corner_name]} {
        fail "the amplifier $cell has no corner $corner_name"
    }
    set deck [amplifier_deck $cell [dict get $corners $corner_name] $library $frequency]
    try {
        set figures [::bhaws::ngspice::run [file join $runs $cell-$corner_name] $deck \
            {amplifier_noise_nv amplifier_out_v}]
    } trap {BHAWS NGSPICE} message {
        fail "the noise bench of $cell failed: $message"
    }
    return [dict create cell $cell corner $corner_name \
        source [dict get $amplifier_spec source resistance] pad [dict get $amplifier_spec load pad] \
        level [dict get $figures amplifier_out_v] \
        density [expr {[dict get $figures amplifier_noise_nv] * 1e-9}]]
}

# ------------------------------------------------------------------------------
# sizing
# ------------------------------------------------------------------------------

proc ::bhaws::preamp_latch::transistor {model fingers finger_width length} {
    return [dict create model $model fingers $fingers finger_width $finger_width length $length]
}

# Input-referred density of the preamplifier, both halves, from the pair's
# channel and flicker noise and the load resistors' noise at frequency f.
proc ::bhaws::preamp_latch::input_density {kt pair rl frequency} {
    set gm [dict get $pair gm]
    set drain [expr {$kt * [dict get $pair gamma] * $gm + [dict get $pair flicker] / $frequency + $kt / $rl}]
    return [expr {sqrt(2 * $drain) / $gm}]
}

# The parameter set at the spec's first corner. The pair's gm meets the
# input-referred noise budget with its gm/ID, the loads give the gain, the
# tail carries both halves at the node the pair leaves it, and a resistor
# into a diode sets the tail's gate.
proc ::bhaws::preamp_latch::size {spec amplifier {folder lut}} {
    variable boltzmann
    variable drawn_groups
    set corner_name [lindex [dict keys [dict get $spec corners]] 0]
    set corner [dict get $spec corners $corner_name]
    set tables [::bhaws::fbcascode::corner_tables $corner_name $folder]
    set nfet   [dict get $tables nfet_01v8]
    set vdd    [dict get $spec supply]
    set kt     [expr {4 * $boltzmann * ([dict get $corner temp] + 273.15)}]
    set finger_width [choice $spec finger_width positive]
    set params [dict create]

    # noise budget
    set frequency [dict get $spec noise frequency]
    set budget [expr {sqrt([dict get $spec noise fraction]) * [dict get $amplifier density]}]
    set vcm    [dict get $amplifier level]
    set gain   [dict get $spec preamp gain]

    # pair: gm from the budget, in closed form at the looked-up densities
    set length [choice $spec {pair length} positive]
    set gmid   [choice $spec {pair gmid} positive]
    set tail_v 0.3
    set out_v  [expr {$vdd - 0.5}]
    for {set step 0} {$step < 40} {incr step} {
        set query [list -l $length -vds [expr {$out_v - $tail_v}] -vsb $tail_v -gmid $gmid]
        set id_w   [::bhaws::lut::lookup $nfet id_w {*}$query]
        set gm_gds [::bhaws::lut::lookup $nfet gm_gds {*}$query]
        set gamma  [::bhaws::lut::lookup $nfet gamma {*}$query]
        set flicker [::bhaws::lut::lookup $nfet flicker {*}$query]
        set load_term [expr {1.0 - $gain / $gm_gds}]
        if {$load_term <= 0} {
            fail [format "a gain of %g needs more than the pair's gm/gds of %.3g" $gain $gm_gds]
        }
        set gm [expr {(2 * $kt * $gamma + 2 * $flicker / ($gmid * $id_w * 1e-6 * $frequency) \
            + 2 * $kt * $load_term / $gain) / ($budget * $budget)}]
        set current [expr {$gm / $gmid}]
        set rl [expr {$gain / ($gm * $load_term)}]
        set out_v [expr {$vdd - $current * $rl}]
        set tail_v [expr {$vcm - [::bhaws::lut::lookup $nfet vgs {*}$query]}]
        if {$out_v - $tail_v < 0.1 || $tail_v < 0.05} {
            fail [format "the pair at %.3g mA each leaves %.3g V across it and %.3g V at the tail" \
                [expr {$current * 1e3}] [expr {$out_v - $tail_v}] $tail_v]
        }
    }
    set fingers [::bhaws::fbcascode::fingers $current $id_w $finger_width "the input pair"]
    foreach name {m1a m1b} {
        dict set params $name [transistor nfet_01v8 $fingers $finger_width $length]
    }
    set resistor_table [dict get $tables resistor]
    set load [::bhaws::fbcascode::resistor_array $resistor_table [choice $spec load dict] $rl "the load"]
    dict set params rla $load
    dict set params rlb $load

    # tail at the pair's source node, and its mirror
    set tail_length [choice $spec {tail length} positive]
    set tail_query [list -l $tail_length -vds $tail_v -vsb 0 -gmid [choice $spec {tail gmid} positive]]
    set tail_fingers [::bhaws::fbcascode::fingers [expr {2 * $current}] \
        [::bhaws::lut::lookup $nfet id_w {*}$tail_query] $finger_width "the tail"]
    set bias_v [::bhaws::lut::lookup $nfet vgs {*}$tail_query]
    dict set params mt [transistor nfet_01v8 $tail_fingers $finger_width $tail_length]
    set ratio [choice $spec {mirror ratio} positive]
    set mb [transistor nfet_01v8 [expr {max(1, int(round($tail_fingers / double($ratio))))}] $finger_width $tail_length]
    dict set params mb $mb
    set reference [::bhaws::fbcascode::current $tables $mb $bias_v $bias_v 0]
    dict set params rb [::bhaws::fbcascode::resistor_array $resistor_table [choice $spec reference dict] \
        [expr {($vdd - $bias_v) / $reference}] "the reference"]

    # latch and SR latch as drawn; the clock switch at twice the pair
    dict for {group names} $drawn_groups {
        set sizes [choice $spec $group dict]
        foreach key {model fingers finger_width length} {
            if {![dict exists $sizes $key]} {
                fail "choice $group has no $key"
            }
        }
        foreach name $names {
            dict set params $name [transistor [dict get $sizes model] [dict get $sizes fingers] \
                [dict get $sizes finger_width] [dict get $sizes length]]
        }
    }
    set latch_pair [dict get $params m2a]
    dict set params ms [dict replace $latch_pair fingers [expr {2 * [dict get $latch_pair fingers]}]]
    return $params
}

# ------------------------------------------------------------------------------
# operating point
# ------------------------------------------------------------------------------

# Node levels with the clock low and both inputs at the common level vcm.
# The reference sets the tail's gate; the tail node is where the tail's
# current meets that of both halves, each at its own drain level.
proc ::bhaws::preamp_latch::operating_point {params tables vdd vcm} {
    lassign [::bhaws::resistor::array [dict get $tables resistor] [dict get $params rla]] rl rl_c
    lassign [::bhaws::resistor::array [dict get $tables resistor] [dict get $params rb]] rb rb_c

    # tail gate
    set mb [dict get $params mb]
    set bias_v [::bhaws::fbcascode::bisect [list apply {{tables mb rb vdd level} {
        expr {($vdd - $level) / $rb - [::bhaws::fbcascode::current $tables $mb $level $level 0]}
    }} $tables $mb $rb $vdd] 0.1 [expr {$vdd - 0.01}] "level of the tail's gate"]

    # tail node
    set half [list apply {{params tables vdd vcm rl tail} {
        set current 0.0
        for {set step 0} {$step < 20} {incr step} {
            set drain [expr {max(0.0501 + $tail, $vdd - $current * $rl)}]
            set current [::bhaws::fbcascode::current $tables [dict get $params m1a] \
                [expr {$vcm - $tail}] [expr {$drain - $tail}] $tail]
        }
        list $current $drain
    }} $params $tables $vdd $vcm $rl]
    set balance [list apply {{params tables half bias tail} {
        expr {2 * [lindex [{*}$half $tail] 0] - [::bhaws::fbcascode::current $tables [dict get $params mt] $bias $tail 0]}
    }} $params $tables $half $bias_v]
    set largest_vsb [lindex [dict get $tables [dict get $params m1a model] grid vsb] end]
    set tail_v [::bhaws::fbcascode::bisect $balance 0.05 [expr {min($vcm - 0.1, $largest_vsb)}] "tail node"]
    lassign [{*}$half $tail_v] current out_v

    # devices
    set devices [dict create \
        pair [::bhaws::fbcascode::mos $tables [dict get $params m1a] [expr {$vcm - $tail_v}] [expr {$out_v - $tail_v}] $tail_v] \
        tail [::bhaws::fbcascode::mos $tables [dict get $params mt] $bias_v $tail_v 0] \
        reference [::bhaws::fbcascode::mos $tables $mb $bias_v $bias_v 0]]
    set reference_current [expr {($vdd - $bias_v) / $rb}]
    return [dict create vdd $vdd vcm $vcm bias_v $bias_v tail_v $tail_v out_v $out_v current $current \
        reference_current $reference_current rl $rl rl_c $rl_c rb $rb devices $devices \
        idd [expr {2 * $current + $reference_current}]]
}

# ------------------------------------------------------------------------------
# latch
# ------------------------------------------------------------------------------

# The latch at the start of integration, in two phases (the StrongARM's
# usual hand model): each half's current discharges P until the
# cross-coupled NMOS turns on, one NMOS threshold below VDD, and then P
# and LON together until the cross-coupled PMOS turns on, one PMOS
# threshold below VDD. The pair sits with its gate at the preamplifier's
# output level, its drain at VDD and its source on the clock switch, which
# carries both halves. The pair's drain noise integrated over both phases,
# both halves, is referred to the latch input. Devices that are off are
# taken at a VGS of 0.1 V, the tables' smallest.
proc ::bhaws::preamp_latch::latch {params tables vdd level kt frequency} {
    set pair_sizes [dict get $params m2a]

    # source node, where the switch carries both halves
    set balance [list apply {{params tables vdd level node} {
        set half [::bhaws::fbcascode::current $tables [dict get $params m2a] \
            [expr {$level - $node}] [expr {$vdd - $node}] $node]
        expr {2 * $half - [::bhaws::fbcascode::current $tables [dict get $params ms] $vdd $node 0]}
    }} $params $tables $vdd $level]
    set largest_vsb [lindex [dict get $tables [dict get $pair_sizes model] grid vsb] end]
    set node [::bhaws::fbcascode::bisect $balance 0.05 [expr {min($level - 0.15, $largest_vsb)}] "latch's source node"]
    set pair [::bhaws::fbcascode::mos $tables $pair_sizes [expr {$level - $node}] [expr {$vdd - $node}] $node]

    # capacitances of P and of LON
    set half_vdd [expr {$vdd / 2}]
    set off [dict create]
    foreach name {m2a m3a m4a m5a m6a} {
        dict set off $name [::bhaws::fbcascode::mos $tables [dict get $params $name] 0.1 $half_vdd 0]
    }
    set gates [dict create]
    foreach name {m3b m4b mia_n mia_p} {
        dict set gates $name [::bhaws::fbcascode::mos $tables [dict get $params $name] $half_vdd $half_vdd 0]
    }
    set node_p [expr {[dict get $pair cdd] + [dict get $off m3a cdd] + [dict get $off m6a cdd]}]
    set node_out [expr {[dict get $off m3a cdd] + [dict get $off m4a cdd] + [dict get $off m5a cdd]}]
    dict for {name figures} $gates {
        set node_out [expr {$node_out + [dict get $figures cgg]}]
    }

    # thresholds and time
    set nmos [::bhaws::lut::lookup [dict get $tables nfet_01v8] vth \
        -l [dict get $params m3a length] -vds $half_vdd -vsb 0 -vgs 0.1]
    set pmos [::bhaws::lut::lookup [dict get $tables pfet_01v8] vth \
        -l [dict get $params m4a length] -vds $half_vdd -vsb 0 -vgs 0.1]
    set current [dict get $pair id]
    set time [expr {($node_p * $nmos + ($node_p + $node_out) * abs($pmos)) / $current}]

    # noise of both halves over the time, at the latch input
    set gm [dict get $pair gm]
    set drain [expr {$kt * [dict get $pair gamma] * $gm + [dict get $pair flicker] / $frequency}]
    return [dict create pair $pair node_v $node node_p $node_p node_out $node_out time $time \
        drain_density $drain input_variance [expr {$drain / ($gm * $gm * $time)}]]
}

# ------------------------------------------------------------------------------
# predictions
# ------------------------------------------------------------------------------

# Every predicted figure at one corner, with the input common level of the
# amplifier read at the first corner.
proc ::bhaws::preamp_latch::predict {params spec amplifier corner_name {folder lut}} {
    variable boltzmann
    if {![dict exists $spec corners $corner_name]} {
        fail "no corner '$corner_name' in the limits file"
    }
    set corner [dict get $spec corners $corner_name]
    set vdd    [dict get $corner vdd]
    set kt     [expr {4 * $boltzmann * ([dict get $corner temp] + 273.15)}]
    set tables [::bhaws::fbcascode::corner_tables $corner_name $folder]
    set op     [operating_point $params $tables $vdd [dict get $amplifier level]]
    set pair   [dict get $op devices pair]
    set tail   [dict get $op devices tail]
    set two_pi [expr {2 * acos(-1)}]

    # gain and bandwidth
    set rl  [dict get $op rl]
    set ro  [expr {1.0 / (1.0 / $rl + [dict get $pair gds])}]
    set gain [expr {[dict get $pair gm] * $ro}]
    set latch [latch $params $tables $vdd [dict get $op out_v] $kt [dict get $spec noise latch_frequency]]
    set load [expr {[dict get $pair cdd] + [dict get $pair cgd] / $gain + [dict get $latch pair cgg] \
        + 0.5 * [dict get $op rl_c] + [dict get $spec estimates wiring]}]
    set bandwidth [expr {1.0 / ($two_pi * $ro * $load)}]

    # The noise step is held to the schematic's bandwidth, which has no
    # wiring and is the higher one.
    set bare_bandwidth [expr {1.0 / ($two_pi * $ro * ($load - [dict get $spec estimates wiring]))}]

    # noise: the preamplifier over its own pole and the latch's
    # integration, and the latch pair referred through the gain
    set density [input_density $kt $pair $rl [dict get $spec noise frequency]]
    set noise_bandwidth [expr {1.0 / (2 * [dict get $latch time] + 2.0 / (acos(-1) * $bandwidth))}]
    set preamp_variance [expr {$density * $density * $noise_bandwidth}]
    set latch_variance  [expr {[dict get $latch input_variance] / ($gain * $gain)}]

    # input capacitance with INN held: half of Cgs, Cgb, and Cgd multiplied
    # by the gain to one output
    set cgs [dict get $pair cgs]
    set cgd [dict get $pair cgd]
    set input [expr {$cgs / 2 + ([dict get $pair cgg] - $cgs - $cgd) + $cgd * (1 + $gain / 2)}]

    set figures [dict create \
        gain            $gain \
        bandwidth_mhz   [expr {$bandwidth / 1e6}] \
        density_nv      [expr {$density * 1e9}] \
        vn_in_mv        [expr {sqrt($preamp_variance + $latch_variance) * 1e3}] \
        preamp_noise_mv [expr {sqrt($preamp_variance) * 1e3}] \
        latch_noise_mv  [expr {sqrt($latch_variance) * 1e3}] \
        integration_ps  [expr {[dict get $latch time] * 1e12}] \
        input_ff        [expr {$input * 1e15}] \
        load_ff         [expr {$load * 1e15}] \
        gm_ms           [expr {[dict get $pair gm] * 1e3}] \
        out_v           [dict get $op out_v] \
        tail_v          [dict get $op tail_v] \
        pair_margin_v   [expr {[dict get $op out_v] - [dict get $op tail_v] - [dict get $pair vdsat]}] \
        tail_margin_v   [expr {[dict get $op tail_v] - [dict get $tail vdsat]}] \
        step_bound_ps   [expr {1e12 / (20 * $bare_bandwidth)}] \
        idd_ua          [expr {[dict get $op idd] * 1e6}]]
    return [dict create op $op latch $latch figures $figures]
}

# Predictions at every corner and the targets that are missed: the noise
# row with its margin, the preamplifier's bandwidth, the saturation margin
# of the pair and the tail, and the noise source's step.
proc ::bhaws::preamp_latch::check {params spec amplifier {folder lut}} {
    variable headroom
    set predictions [dict create]
    set misses {}
    set step [dict get $spec noise step]
    foreach corner [dict keys [dict get $spec corners]] {
        set prediction [predict $params $spec $amplifier $corner $folder]
        dict set predictions $corner $prediction
        set figures [dict get $prediction figures]

        # rows of the limits file
        dict for {row target} [dict get $spec targets] {
            set figure [lindex [split [dict get $target figure] .] end]
            if {![dict exists $figures $figure]} {
                fail "row $row: the hand equations predict no $figure"
            }
            set miss [::bhaws::spec::miss $row $corner [dict get $figures $figure] $target]
            if {$miss ne ""} {
                lappend misses $miss
            }
        }

        # targets of the spec file
        set bandwidth [expr {[dict get $figures bandwidth_mhz] * 1e6}]
        if {$bandwidth < [dict get $spec preamp bandwidth]} {
            lappend misses [format "preamplifier bandwidth at %s: %.4g MHz predicted, target at least %g MHz" \
                $corner [expr {$bandwidth / 1e6}] [expr {[dict get $spec preamp bandwidth] / 1e6}]]
        }
        foreach {name what} {pair_margin_v "pair" tail_margin_v "tail"} {
            if {[dict get $figures $name] < $headroom} {
                lappend misses [format "%s saturation margin at %s: %.3g V predicted, target at least %g V" \
                    $what $corner [dict get $figures $name] $headroom]
            }
        }
        set bound [expr {[dict get $figures step_bound_ps] * 1e-12}]
        if {$step > $bound} {
            fail [format "noise step %g ps is above 1/(20 fp) = %.3g ps at %s, where fp is %.4g MHz without wiring" \
                [expr {$step * 1e12}] [expr {$bound * 1e12}] $corner [expr {1e-6 / (20 * $bound)}]]
        }
    }
    return [list $predictions $misses]
}

# ------------------------------------------------------------------------------
# written files
# ------------------------------------------------------------------------------

namespace eval ::bhaws::preamp_latch {
    # groups of the parameter file and their devices
    variable params_groups {
        preamplifier {m1a m1b mt mb}
        latch        {ms m2a m2b m3a m3b m4a m4b m5a m5b m6a m6b}
        {SR latch}   {mia_n mib_n mia_p mib_p msa_n1 msa_n2 msb_n1 msb_n2 msa_p1 msa_p2 msb_p1 msb_p2}
        resistors    {rla rlb rb}
    }
}

proc ::bhaws::preamp_latch::params_text {cell params command} {
    variable params_groups
    set rule [::bhaws::fbcascode::rule =]
    set lines [list $rule "# ${cell}_params.tcl    sizes of $cell, written by bhaws size" $rule ""]
    lappend lines \
        "# Written by '$command'" \
        "# from the device and resistor tables and the amplifier's noise bench;" \
        "# do not edit. Widths and lengths are in um. A resistor is an array of" \
        "# equal res_high_po segments, joined in parallel or in series." \
        "" "set topology preamp_latch" "set params \[dict create\]" ""
    foreach {title names} $params_groups {
        lappend lines [::bhaws::fbcascode::rule -] "# $title" [::bhaws::fbcascode::rule -] ""
        if {$title eq "resistors"} {
            lappend lines "#                      width          segment length       segments      joined"
        } else {
            lappend lines "#                      model        fingers      finger width       length"
        }
        foreach name $names {
            set sizes [dict get $params $name]
            if {[dict exists $sizes model]} {
                lappend lines [format "dict set params %-6s {model %s  fingers %-3d finger_width %.1f  length %.2f}" \
                    $name [dict get $sizes model] [dict get $sizes fingers] [dict get $sizes finger_width] [dict get $sizes length]]
            } else {
                lappend lines [format "dict set params %-6s {width %.2f  segment_length %-6s segments %-2d joined %s}" \
                    $name [dict get $sizes width] [dict get $sizes segment_length] [dict get $sizes segments] [dict get $sizes joined]]
            }
        }
        lappend lines ""
    }
    return [join [lrange $lines 0 end-1] \n]\n
}

# An instance line of a kit transistor, with the junctions that the kit's
# schematic symbols give a multi-finger device.
proc ::bhaws::preamp_latch::kit_transistor {name nets sizes} {
    set fingers [dict get $sizes fingers]
    set width [::bhaws::schematic::number [expr {$fingers * [dict get $sizes finger_width]}]]
    return [format "%-14s %s sky130_fd_pr__%s L=%s W=%s nf=%d ad='int((nf+1)/2) * W/nf * 0.29'\
as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'" \
        $name [join $nets { }] [dict get $sizes model] [::bhaws::schematic::number [dict get $sizes length]] $width $fingers]
}

# Bench decks: a shared circuit with the drivers, the noise sources and a
# copy of the latch pair, and one deck per bench over the measurement code
# of lib/bhaws/measure.
proc ::bhaws::preamp_latch::bench_texts {spec params amplifier predictions command} {
    set cell    [dict get $spec cell]
    set written "Written by '$command'; do not edit."
    set step    [dict get $spec noise step]
    set vdd     [dict get $spec supply]
    set period  [expr {1.0 / [dict get $spec clock]}]
    set first   [lindex [dict keys $predictions] 0]
    set sigma   [expr {[dict get $predictions $first figures vn_in_mv] * 1e-3}]
    set models [list \
        "* Models for a run by hand, which needs the kit's HSPICE compatibility" \
        "* (set ngbehavior=hsa in .spiceinit); ngspice reads a .lib only in the top deck." \
        ".lib \$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt" \
        ".include bench_circuit.sp"]
    set rule  [::bhaws::fbcascode::rule = *]
    set title [::bhaws::fbcascode::rule - *]
    set texts [dict create]

    # shared circuit
    set from    [dict get $amplifier cell]
    set replica ${from}_ref
    set lines [list $rule "* bench_circuit.sp    $cell between its drivers and its clock" $rule "" \
        "* $written" \
        "* The cells for a run by hand from this folder after make; signoff replaces" \
        "* the first, and the models and corner that each bench loads." \
        ".include ../../build/$cell/$cell.spice" \
        ".include ../../build/$replica/$replica.spice" \
        ".include ../../build/$from/$from.spice" \
        ".param vdd=$vdd" "" \
        $title "* circuit" $title "" \
        "xdut    inp    inn    clk    outp    outn    vdd    vss    $cell" \
        "vdd     vdd    0      {vdd}" \
        "vss     vss    0      0" "" \
        "* inputs: INN on REF of the replica of $from, fed by a supply of its" \
        "* own; INP on a copy of REF with the difference added, so that the" \
        "* difference lies between the pins. Each bench drives vdifference, and" \
        "* the preamplifier's noise sits in series with INP." \
        "vreference  vdd_reference  0    {vdd}" \
        "xreference  vq             inn  vdd_reference  vss  $replica" \
        "ecopy       common         0    inn            0    1" \
        "ep          inp_drive      common  difference  0    1" "" \
        {*}[::bhaws::noise::source_lines preamp voltage inp inp_drive $step] "" \
        "* The latch pair's noise: a current between the pair's drains, whose" \
        "* difference it carries twice." \
        {*}[::bhaws::noise::source_lines latch current xdut.p xdut.q $step] "" \
        "* the latch pair at the start of integration: gates at the preamplifier's" \
        "* output level, drains at VDD through current probes, the clock switch on" \
        "vcopy_gate    copy_gate     0             dc 0 ac 1" \
        "vcopy_a       vdd           copy_drain_a  0" \
        "vcopy_b       vdd           copy_drain_b  0" \
        [kit_transistor xcopy_a {copy_drain_a copy_gate copy_tail vss} [dict get $params m2a]] \
        [kit_transistor xcopy_b {copy_drain_b copy_gate copy_tail vss} [dict get $params m2b]] \
        [kit_transistor xcopy_switch {copy_tail vdd vss vss} [dict get $params ms]] \
        "hcopy_a       copy_out_a    0             vcopy_a  1" \
        "hcopy_b       copy_out_b    0             vcopy_b  1"]
    dict set texts bench_circuit.sp [join $lines \n]\n

    # control lines that every bench shares
    set settings [list \
        "* noise source step, band and frequencies" \
        "let noise_step      = $step" \
        "let noise_frequency = [dict get $spec noise frequency]" \
        "let band_low        = [format %.6g [expr {1.0 / [dict get $spec noise static_length]}]]" \
        "let latch_frequency = [dict get $spec noise latch_frequency]"]

    # function: a step either way, then half of it either way
    set function_step [dict get $spec function step]
    set cycles [dict get $spec function cycles]
    set points {}
    set time 0.0
    foreach level [list $function_step [expr {-$function_step}] [expr {$function_step / 2}] [expr {-$function_step / 2}]] {
        lappend points [format %.6g $time] [format %.6g $level] \
            [format %.6g [expr {$time + $cycles * $period - 10e-12}]] [format %.6g $level]
        set time [expr {$time + $cycles * $period}]
    }
    set function_stop [format %.6g $time]

    # noise: offsets at multiples of the predicted sigma, each held for a
    # count of comparisons
    set count [dict get $spec noise count]
    set offsets {}
    set noise_points {}
    set time 0.0
    foreach multiple [dict get $spec noise offsets] {
        set offset [format %.4g [expr {$multiple * $sigma}]]
        lappend offsets $offset
        lappend noise_points [format %.6g $time] $offset \
            [format %.6g [expr {$time + $count * $period - 10e-12}]] $offset
        set time [expr {$time + $count * $period}]
    }
    set noise_stop [format %.6g [expr {$time + $period}]]

    # compose reads its values as one expression, so each is put in
    # parentheses; bare, -0.8 -0.4 is read as a difference
    set clock "vclock  clk  0  dc 0 pulse(0 {vdd} [format %.6g [expr {$period / 4}]] 20p 20p [format %.6g [expr {$period / 2 - 20e-12}]] [format %.6g $period])"
    set tran_max [format %.6g $step]

    set benches [list \
        function [list {decisions, decision time, gain and bandwidth} \
            [list $clock "vdifference  difference  0  dc 0 ac 1 pwl([join $points { }])"] \
            [list "let function_cycles = $cycles" "let clock_period    = [format %.6g $period]"] \
            {comparator_op comparator_tail comparator_preamp} \
            [list "* the sources are off: the function is judged without noise" \
                [::bhaws::noise::amplitude_line preamp 0 $step] [::bhaws::noise::amplitude_line latch 0 $step] \
                "tran $period $function_stop 0 $tran_max" ".include ../../lib/bhaws/measure/comparator_function.sp"]] \
        static [list {preamplifier rms in .tran against .noise, clock held low} \
            [list "vclock  clk  0  dc 0" "vdifference  difference  0  dc 0 ac 1"] \
            {} \
            {comparator_op comparator_preamp comparator_sources} \
            [list "* the latch's source is off: with the clock low its pair carries nothing" \
                [::bhaws::noise::amplitude_line latch 0 $step] \
                "tran $step [format %.6g [dict get $spec noise static_length]] 0 $tran_max" \
                ".include ../../lib/bhaws/measure/comparator_static.sp"]] \
        offset [list {input offset by bisection in one mismatch draw} \
            [list $clock "vdifference  difference  0  dc 0 ac 1" "" \
                "* system: $from from a driver that follows VQ through its source" \
                "* resistance, loaded by the pad and a second comparator whose INN" \
                "* shares REF. vsystem lowers the source below VQ, because $from" \
                "* inverts: a higher level decides high." \
                "esystem     system_base    0              vq             0    1" \
                "vsystem     system_base    system_source  dc 0" \
                "rsystem     system_source  system_in      [dict get $amplifier source]" \
                "vamplifier  vdd_amplifier  0              {vdd}" \
                "xamplifier  system_in      system_out     vdd_amplifier  vss  $from" \
                "cpad        system_out     0              [dict get $amplifier pad]" \
                "xsystem     system_out     inn            clk            system_outp  system_outn  vdd_amplifier  vss  $cell"] \
            [list "let clock_period    = [format %.6g $period]" \
                "let offset_cycles   = [dict get $spec offset cycles]"] \
            {comparator_op} \
            [list "* the sources are off: the offset is judged without noise" \
                [::bhaws::noise::amplitude_line preamp 0 $step] [::bhaws::noise::amplitude_line latch 0 $step] "" \
                "* the comparator's own offset between its pins; the mark is the input" \
                "* pair's difference of threshold shifts, which each mismatch draw sets;" \
                "* the names are the schematic's, as no layout exists yet" \
                "let offset_span     = [dict get $spec offset span]" \
                "let offset_steps    = [dict get $spec offset steps]" \
                "set offset_source   = vdifference" \
                "set offset_output   = outp" \
                "set offset_figure   = vos_mv" \
                "set offset_resolution = resolution_mv" \
                "set offset_sign     = 1" \
                "set offset_mark     = \"@m.xdut.xpreamp.xm1a.msky130_fd_pr__nfet_01v8\[delvto\] - @m.xdut.xpreamp.xm1b.msky130_fd_pr__nfet_01v8\[delvto\]\"" \
                ".include ../../lib/bhaws/measure/comparator_offset.sp" \
                ".include ../../lib/bhaws/measure/comparator_offset_repeat.sp" "" \
                "* the system's offset at the source, above VQ; the mark is the" \
                "* difference of threshold shifts of M1 in $from and in its replica" \
                "let offset_span     = [dict get $spec system span]" \
                "let offset_steps    = [dict get $spec system steps]" \
                "set offset_source   = vsystem" \
                "set offset_output   = system_outp" \
                "set offset_figure   = system_vos_mv" \
                "set offset_resolution = system_resolution_mv" \
                "set offset_sign     = -1" \
                "set offset_mark     = \"@m.xamplifier.xm1.msky130_fd_pr__nfet_01v8\[delvto\] - @m.xreference.xm1.msky130_fd_pr__nfet_01v8\[delvto\]\"" \
                ".include ../../lib/bhaws/measure/comparator_offset.sp" \
                ".include ../../lib/bhaws/measure/comparator_offset_repeat.sp"]] \
        tran_noise [list {input-referred noise from counted decisions} \
            [list $clock "vdifference  difference  0  dc 0 ac 1 pwl([join $noise_points { }])"] \
            [list "let noise_count     = $count" "let noise_points    = [llength $offsets]" \
                "compose noise_offsets values [join [lmap offset $offsets {string cat ( $offset )}] { }]"] \
            {comparator_op comparator_preamp comparator_latch comparator_sources} \
            [list "tran $period $noise_stop 0 $tran_max" \
                ".include ../../lib/bhaws/measure/comparator_count.sp"]]]
    foreach {bench about} $benches {
        lassign $about description drives values parts runs
        set lines [list "* $cell $bench bench" $rule "* bench_$bench.sp    $description" \
            $rule "" "* $written" {*}$models "" {*}$drives "" \
            $title "* measurement" $title "" ".control" "set num_threads=1" {*}$settings {*}$values]
        foreach part $parts {
            lappend lines ".include ../../lib/bhaws/measure/$part.sp"
        }
        lappend lines {*}$runs ".endc" ".end"
        dict set texts bench_$bench.sp [join $lines \n]\n
    }
    return $texts
}

# ------------------------------------------------------------------------------
# report
# ------------------------------------------------------------------------------

namespace eval ::bhaws::preamp_latch {
    # predicted figures of the report, with their units and formats
    variable report_figures {
        gain            V/V   %.2f
        bandwidth_mhz   MHz   %.0f
        density_nv      nV/rtHz %.3f
        vn_in_mv        mV    %.3f
        preamp_noise_mv mV    %.3f
        latch_noise_mv  mV    %.3f
        integration_ps  ps    %.1f
        input_ff        fF    %.1f
        load_ff         fF    %.1f
        gm_ms           mS    %.3f
        out_v           V     %.3f
        tail_v          V     %.3f
        pair_margin_v   V     %.3f
        tail_margin_v   V     %.3f
        step_bound_ps   ps    %.1f
        idd_ua          uA    %.1f
    }
}

proc ::bhaws::preamp_latch::report {spec params amplifier budget predictions heading} {
    variable report_figures
    set corners [dict keys $predictions]
    set first   [lindex $corners 0]
    set lines [list $heading ""]

    # amplifier ahead and budget
    lappend lines "amplifier ahead, from its noise bench on the schematic"
    lappend lines [format "  %s at %s: output level %.4f V, output noise %.3f nV/rtHz at %g MHz" \
        [dict get $amplifier cell] [dict get $amplifier corner] [dict get $amplifier level] \
        [expr {[dict get $amplifier density] * 1e9}] [expr {[dict get $spec noise frequency] / 1e6}]]
    lappend lines [format "  preamplifier input noise budget %.3f nV/rtHz (%g of that noise power)" \
        [expr {$budget * 1e9}] [dict get $spec noise fraction]]

    # sizes
    lappend lines "" "sizes"
    dict for {name sizes} $params {
        if {[dict exists $sizes model]} {
            lappend lines [format "  %-8s %-10s %3d x %.1f um, L %.2f um" $name [dict get $sizes model] \
                [dict get $sizes fingers] [dict get $sizes finger_width] [dict get $sizes length]]
        }
    }
    set op [dict get $predictions $first op]
    foreach {name value} [list rla [dict get $op rl] rlb [dict get $op rl] rb [dict get $op rb]] {
        set sizes [dict get $params $name]
        lappend lines [format "  %-8s %3d x %.2f um, w %.2f um, %-8s %9.1f ohm at %s" $name \
            [dict get $sizes segments] [dict get $sizes segment_length] [dict get $sizes width] \
            [dict get $sizes joined] $value $first]
    }

    # figures at each corner
    lappend lines "" "predicted figures"
    set header [format "  %-16s %-8s" figure unit]
    foreach corner $corners {
        append header [format " %9s" $corner]
    }
    lappend lines $header
    foreach {figure unit form} $report_figures {
        set line [format "  %-16s %-8s" $figure $unit]
        foreach corner $corners {
            append line [format " %9s" [format $form [dict get $predictions $corner figures $figure]]]
        }
        lappend lines $line
    }
    lappend lines "" [format "  The comparator's input capacitance at INP, with INN held, is %.1f fF at %s." \
        [dict get $predictions $first figures input_ff] $first]
    return $lines
}

# ------------------------------------------------------------------------------
# command
# ------------------------------------------------------------------------------

# bhaws size preamp_latch -from CELL -noise-source .noise ?-spec FILE?
#     ?-o FOLDER? ?-lut FOLDER? ?-runs FOLDER? ?-kit KIT?
proc ::bhaws::preamp_latch::size_command {args} {
    set options [::bhaws::lut::option_values $args [dict create -from "" -noise-source "" \
        -spec [file join specs preamp_latch.tcl] -o "" -lut lut -runs [file join runs size preamp_latch] -kit sky130A]]
    foreach option {-from -noise-source} {
        if {[dict get $options $option] eq ""} {
            fail "bhaws size preamp_latch needs $option"
        }
    }
    if {[dict get $options -noise-source] ne ".noise"} {
        fail "noise source '[dict get $options -noise-source]' is not known; the one source is .noise"
    }
    set spec_file [dict get $options -spec]
    set spec [read_spec $spec_file]
    if {[dict get $spec topology] ne "preamp_latch"} {
        fail "spec file $spec_file is for the topology [dict get $spec topology], not preamp_latch"
    }
    set cell   [dict get $spec cell]
    set folder [dict get $options -o]
    if {$folder eq ""} {
        set folder [file join design $cell]
    }
    set from [dict get $options -from]
    set command "bhaws size preamp_latch -from $from -noise-source .noise"

    # the amplifier's level and noise, the sizes and their check
    try {
        set library [::bhaws::lut::library [dict get $options -kit]]
        set first [lindex [dict keys [dict get $spec corners]] 0]
        set amplifier [amplifier $from $first $library [dict get $spec noise frequency] [dict get $options -runs]]
        set budget [expr {sqrt([dict get $spec noise fraction]) * [dict get $amplifier density]}]
        set params [size $spec $amplifier [dict get $options -lut]]
        lassign [check $params $spec $amplifier [dict get $options -lut]] predictions misses
    } trap {BHAWS LUT} message {
        fail "device tables: $message"
    } trap {BHAWS RESISTOR} message {
        fail "resistor tables: $message"
    }
    if {[llength $misses] > 0} {
        fail "the comparator cannot reach every target; nothing is written:\n  [join $misses "\n  "]"
    }

    # files: parameters, benches, then the schematic and symbol from them;
    # every text is made before the first is written
    set texts [dict create ${cell}_params.tcl [params_text $cell $params $command]]
    set texts [dict merge $texts [bench_texts $spec $params $amplifier $predictions $command]]
    file mkdir $folder
    set written {}
    dict for {name text} $texts {
        ::bhaws::schematic::write_file [file join $folder $name] [string trimright $text \n]
        lappend written [file join $folder $name]
    }
    lappend written {*}[::bhaws::schematic::write [file join $folder ${cell}_params.tcl] $folder]

    set lines [report $spec $params $amplifier $budget $predictions "$command: every target met"]
    lappend lines "" "written" {*}[lmap file $written {string cat "  " $file}]
    return $lines
}

# ------------------------------------------------------------------------------
# static check
# ------------------------------------------------------------------------------

namespace eval ::bhaws::preamp_latch {
    # agreement of the .tran rms with the .noise figure
    variable static_tolerance 0.1
}

# bhaws static NAME ?-corner C? ?-runs FOLDER? ?-kit KIT?
proc ::bhaws::preamp_latch::static_usage {} {
    return "usage: bhaws static NAME ?-corner C? ?-runs FOLDER? ?-kit KIT?"
}

# With the clock held low, the preamplifier's output rms in .tran, driven
# by its noise source, against the output noise that .noise integrates
# over the same band with the source's sinc^4 weight. Prints both figures;
# an error when they differ by more than the tolerance.
proc ::bhaws::preamp_latch::static_command {args} {
    variable static_tolerance
    if {[llength $args] < 1 || [string match -* [lindex $args 0]]} {
        fail [static_usage]
    }
    set cell [lindex $args 0]
    set options [::bhaws::lut::option_values [lrange $args 1 end] \
        [dict create -corner "" -runs [file join runs static $cell] -kit sky130A]]
    set spec_file [file join specs $cell.tcl]
    set spec [read_spec $spec_file]
    set corner_name [dict get $options -corner]
    if {$corner_name eq ""} {
        set corner_name [lindex [dict keys [dict get $spec corners]] 0]
    }
    if {![dict exists $spec corners $corner_name]} {
        fail "no corner '$corner_name' in the limits file; known: [join [dict keys [dict get $spec corners]] {, }]"
    }
    set library [::bhaws::lut::library [dict get $options -kit]]
    set deck [bench_deck $cell static [dict get $spec corners $corner_name] $library {}]
    puts "bhaws static $cell: one ngspice run at $corner_name in [file join [dict get $options -runs] $corner_name]"
    flush stdout
    try {
        set figures [::bhaws::ngspice::run [file join [dict get $options -runs] $corner_name] $deck \
            {tran_rms_uv preamp_noise_rms_uv static_points preamp_density_nv preamp_bandwidth_mhz}]
    } trap {BHAWS NGSPICE} message {
        fail "static bench: $message"
    }
    set tran  [dict get $figures tran_rms_uv]
    set noise [dict get $figures preamp_noise_rms_uv]
    set verdict [::bhaws::noise::static_check $tran $noise $static_tolerance]
    set ratio [dict get $verdict ratio]
    puts [join [list "bhaws static $cell at $corner_name: preamplifier output noise, clock low" "" \
        [format "  .tran rms over %d points   %10.3f uV" [expr {int([dict get $figures static_points])}] $tran] \
        [format "  .noise, sinc^4 weighted    %10.3f uV" $noise] \
        [format "  ratio                      %10.4f   (1 +- %g)" $ratio $static_tolerance] \
        [format "  source density %.4f nV/rtHz, preamplifier bandwidth %.1f MHz" \
            [dict get $figures preamp_density_nv] [dict get $figures preamp_bandwidth_mhz]]] \n]
    flush stdout
    if {![dict get $verdict pass]} {
        fail [format "the .tran rms is %.1f%% from the .noise figure, more than %g%%" \
            [expr {100 * ($ratio - 1)}] [expr {100 * $static_tolerance}]]
    }
    return [list "" "the .tran rms agrees with .noise within [expr {round(100 * $static_tolerance)}]%"]
}
