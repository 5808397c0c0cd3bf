# ==============================================================================
# replica.test    the replica's scaling, budget and choice of ratio
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set runs [file join $root runs tests replica]
lappend auto_path [file join $root lib]
package require bhaws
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
    return "[format %.6g $value], expected [format %.6g $expected] within [expr {100 * $tolerance}]%"
}

# The error code's last word and the message of a script, or "no error".
proc failure {script} {
    try {
        uplevel 1 $script
    } on error {message options} {
        return [list [lindex [dict get $options -errorcode] end] $message]
    }
    return "no error"
}

# The spec of ifamp with exact pieces of text replaced.
proc spec_variant {name args} {
    set text [read_text specs/ifamp.tcl]
    foreach {from to} $args {
        if {[string first $from $text] < 0} {
            error "the spec has no '$from'"
        }
        set text [string map [list $from $to] $text]
    }
    return [::bhaws::spec::read [write_text [file join $::runs specs $name.tcl] $text]]
}

set library [::bhaws::lut::library sky130A]
set corner  [dict get [::bhaws::limits::corners signoff/ifamp.limits.toml] tt]
set models  [::bhaws::resistor::model_lines $library [::bhaws::resistor::corner_of $corner]]
set spec    [::bhaws::spec::read specs/ifamp.tcl]
set params  [::bhaws::schematic::read_params design/ifamp/ifamp_params.tcl]
set replica_values [::bhaws::spec::evaluate design/ifamp_ref/ifamp_ref_params.tcl {ratio params}]
set replica_ratio [dict get $replica_values ratio]

# ------------------------------------------------------------------------------
# scaling
# ------------------------------------------------------------------------------

test replica-1.1 {the nearest multiple, a tie going up, never below the ratio} -body {
    lmap {count divisor} {5 2  5 4  1 4  187 2  70 4  3 1  12 8} {::bhaws::replica::multiple $count $divisor}
} -result {6 4 4 188 72 3 16}

test replica-1.2 {series arrays gain segments, parallel ones lose them or turn series} -body {
    list [dict get [::bhaws::replica::scaled_array RX {width 2.85 segment_length 7.25 segments 2 joined series} 4] segments] \
        [::bhaws::replica::scaled_array RD {width 2.85 segment_length 9.85 segments 4 joined parallel} 2] \
        [::bhaws::replica::scaled_array RFB {width 2.85 segment_length 10.05 segments 2 joined parallel} 4]
} -result {8 {width 2.85 segment_length 9.85 segments 2 joined parallel} {width 2.85 segment_length 10.05 segments 2 joined series}}

test replica-1.3 {a parallel array that the ratio cannot scale in equal segments is an error} -body {
    list [failure {::bhaws::replica::scaled_array RD {width 2.85 segment_length 9.85 segments 4 joined parallel} 3}] \
        [failure {::bhaws::replica::scaled_array RFB {width 2.85 segment_length 10.05 segments 3 joined parallel} 2}]
} -result {{SIZE {RD of 4 segments in parallel cannot be scaled by 3 in equal segments}} {SIZE {RFB of 3 segments in parallel cannot be scaled by 2 in equal segments}}}

test replica-1.4 {a finger count that the ratio does not divide is an error naming the device} -body {
    failure {::bhaws::replica::scaled [dict replace $params m1 [dict replace [dict get $params m1] fingers 187]] 2 {}}
} -result {SIZE {M1 has 187 fingers, which 2 does not divide}}

# The committed replica against the committed amplifier, through the
# resistor table: every resistance is the ratio times the amplifier's and
# every finger count its part.
test replica-1.5 {the committed replica is the committed amplifier scaled by its ratio} -body {
    set table [dict get [::bhaws::fbcascode::corner_tables tt lut] resistor]
    set replica [dict get $replica_values params]
    set found {}
    foreach name {m1 m2 mp mpb mcf mcc} {
        if {[dict get $params $name fingers] != $replica_ratio * [dict get $replica $name fingers]
                || [dict get $params $name length] != [dict get $replica $name length]} {
            lappend found $name
        }
    }
    foreach name {rd rfb rx rref rfilt rcas_top rcas_bottom} {
        set amplifier [lindex [::bhaws::resistor::array $table [dict get $params $name]] 0]
        set copy      [lindex [::bhaws::resistor::array $table [dict get $replica $name]] 0]
        if {[near $copy [expr {$replica_ratio * $amplifier}] 1e-9] ne "ok"
                || [dict get $params $name segment_length] != [dict get $replica $name segment_length]} {
            lappend found $name
        }
    }
    list $replica_ratio $found
} -result {4 {}}

test replica-1.6 {the replica's connections bring IN out as VQ and OUT through the filter as REF} -body {
    set connections [::bhaws::replica::connections]
    list [dict get $connections m1] [dict get $connections rfb] [dict get $connections rout] \
        [dict get $connections mcref] [::bhaws::replica::ports]
} -result {{X VQ VSS VSS} {OUT VQ} {OUT REF} {VSS REF VSS VSS} {VQ out REF out VDD inout VSS inout}}

# ------------------------------------------------------------------------------
# mismatch of one device against the kit's draws
# ------------------------------------------------------------------------------

# A deck of count copies of one device, each a draw of the kit's
# mismatch; the sigma of the printed values over the copies.
proc drawn_sigma {name lines values} {
    set deck [join [list "* $name: copies of one device, each its own draw" \
        [regsub -all -line {^\.param MC_MM_SWITCH=0$} [join $::models \n] {.param MC_MM_SWITCH=1}] \
        ".option seed=7" {*}$lines ".control" "set num_threads=1" "op" {*}$values ".endc" ".end"] \n]
    set figures [::bhaws::ngspice::run [file join $::runs $name] $deck]
    set numbers [lmap {key value} $figures {set value}]
    set mean [expr {[tcl::mathop::+ {*}$numbers] / [llength $numbers]}]
    set sum 0.0
    foreach value $numbers {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [list [llength $numbers] [expr {sqrt($sum / ([llength $numbers] - 1))}]]
}

# 200 copies put the sigma within about 5% of the kit's; a factor of two
# or a lost length or width term is far outside 12%.
test replica-2.1 {the threshold sigma of M1 and of MPB against 200 draws of the kit} -body {
    set found {}
    foreach {name model device} [list m1 nfet_01v8 [dict get $params m1] mpb pfet_01v8 [dict get $params mpb]] {
        set width [expr {[dict get $device fingers] * [dict get $device finger_width]}]
        set lines {}
        set values {}
        for {set copy 1} {$copy <= 200} {incr copy} {
            lappend lines "xd$copy d$copy 0 0 0 sky130_fd_pr__$model L=[dict get $device length] W=$width nf=[dict get $device fingers]" \
                "vd$copy d$copy 0 0.1"
            lappend values "let mark$copy = @m.xd$copy.msky130_fd_pr__$model\[delvto\]" "print mark$copy"
        }
        lassign [drawn_sigma $name $lines $values] count sigma
        lappend found $count [near [::bhaws::replica::vth_sigma $device] $sigma 0.12]
    }
    set found
} -result {200 ok 200 ok}

# The kit draws each segment's head and body apart. 1000 copies put the
# sigma within about 2.5% of the kit's; the body alone would read 24% low.
test replica-2.2 {the relative sigma of Rx against 1000 draws of the kit} -body {
    set sizes [dict get $params rx]
    set lines {}
    set values {}
    for {set copy 1} {$copy <= 1000} {incr copy} {
        lappend lines "xr$copy r$copy 0 0 sky130_fd_pr__res_high_po_2p85 L=[dict get $sizes segment_length]" \
            "vr$copy r$copy 0 1"
        lappend values "let resistance$copy = -1/i(vr$copy)" "print resistance$copy"
    }
    lassign [drawn_sigma rx $lines $values] count sigma_ohm
    set table [dict get [::bhaws::fbcascode::corner_tables tt lut] resistor]
    set segment [dict replace $sizes segments 1]
    set resistance [lindex [::bhaws::resistor::array $table $segment] 0]
    list $count [near [expr {$sigma_ohm / $resistance}] [::bhaws::replica::resistor_sigma $table $segment] 0.08]
} -result {1000 ok}

# ------------------------------------------------------------------------------
# DC network
# ------------------------------------------------------------------------------

# By hand: gm 0.05, go 0.002, gf 0.002, gx 0.001, gs 0.02, 1 mA into OUT:
# -0.004 o - 0.048 i = -0.001 and 0.002 o - 0.023 i = 0, so
# o = 0.001 * 0.023 / (0.004 * 0.023 + 0.048 * 0.002) = 0.12234 V and
# i = 0.002 o / 0.023 = 0.010638 V.
test replica-3.1 {the DC change of the two-node network against a hand solve} -body {
    set net {gm_cascode 0.05 go 0.002 gf 0.002 gx 0.001}
    lassign [::bhaws::replica::dc_change $net 0.02 1e-3 0.0 0.0] out in
    list [near $out 0.12234 1e-4] [near $in 0.010638 1e-4]
} -result {ok ok}

# The budget's figures of the committed design at tt.
set tables  [::bhaws::fbcascode::corner_tables tt lut]
set op      [::bhaws::fbcascode::operating_point $params $tables 1.8]
set net     [::bhaws::fbcascode::network $op $tables $params [::bhaws::fbcascode::conditions $spec]]
set budget  [::bhaws::replica::offset_budget $op $net $params [dict get $replica_values params] [dict get $tables resistor]]

# The op bench of ifamp on its schematic with its load, the source moved
# to VQ after each op, so that the driver follows the replica; one
# threshold shift of 1 mV at a time in the named device.
proc tracked {name changes {netlists {}}} {
    set lines [list "op" "let vq_v = v(vq)" {set vq = "$&vq_v"} {alter vs dc = $vq} "op" \
        "let base_v = v(out) - v(ref)" {set base = "$&base_v"}]
    set index 0
    foreach change $changes {
        incr index
        lappend lines "alter $change = 1e-3" "op" "let vq_v = v(vq)" {set vq = "$&vq_v"} {alter vs dc = $vq} "op" \
            "let change$index = (v(out) - v(ref) - \$base)/1e-3" "print change$index" "alter $change = 0"
    }
    lappend lines {let base_v = $base} "print base_v"
    set deck [::bhaws::preamp_latch::bench_deck ifamp op $::corner $::library $lines]
    foreach {from to} $netlists {
        set deck [string map [list [file normalize $from] [file normalize $to]] $deck]
    }
    return [::bhaws::ngspice::run [file join $::runs $name] $deck]
}

# A second simulation of each device's change of OUT - REF per volt: the
# replica's M1 through REF and the driver, the amplifier's M1, and the
# replica's diode MPB through the mirror; sign and size within 10%.
test replica-3.2 {the budget's change per volt of threshold against the tracked op bench} -body {
    set figures [tracked shifts [list \
        "@m.xreference.xm1.msky130_fd_pr__nfet_01v8\[delvto\]" \
        "@m.xdut.xm1.msky130_fd_pr__nfet_01v8\[delvto\]" \
        "@m.xreference.xmpb.msky130_fd_pr__pfet_01v8\[delvto\]"]]
    list [near [dict get $figures change1] [dict get $budget terms replica m1 per_unit] 0.1] \
        [near [dict get $figures change2] [dict get $budget terms amplifier m1 per_unit] 0.1] \
        [near [dict get $figures change3] [dict get $budget terms replica mpb per_unit] 0.1] \
        [expr {abs([dict get $figures base_v]) < 1e-4}]
} -result {ok ok ok 1}

test replica-3.3 {the amplifier's DC shift per volt of driver against the op bench's} -body {
    set figures [::bhaws::ngspice::run [file join $runs shift] \
        [::bhaws::preamp_latch::bench_deck ifamp op $corner $library {}] {out_shift_v_per_v}]
    near [dict get $budget shift] [dict get $figures out_shift_v_per_v] 0.03
} -result ok

# The supply return: 0.5 ohm under M1 of the amplifier and of the replica
# alike, in copies of both netlists; the report's figure is the change of
# OUT - REF that it gives.
test replica-3.4 {the unscaled supply return's offset against copies with the return drawn} -body {
    set copies {}
    foreach {cell gate} {ifamp IN ifamp_ref VQ} {
        set text [read_text build/$cell/$cell.spice]
        set drawn [string map [list "XM1 X $gate VSS VSS " "XM1 X $gate SOURCE_RETURN VSS "] $text]
        set drawn [regsub -line {^\.ends$} $drawn "rreturn SOURCE_RETURN VSS [dict get $spec replica supply_return]\n.ends"]
        if {$drawn eq $text} {
            error "no M1 in build/$cell/$cell.spice"
        }
        lappend copies build/$cell/$cell.spice [write_text [file join $runs returns $cell.spice] $drawn]
    }
    set plain [tracked plain {}]
    set returned [tracked returned {} $copies]
    set figures [::bhaws::replica::figures $spec 16 $replica_ratio lut]
    near [expr {abs([dict get $returned base_v] - [dict get $plain base_v])}] [dict get $figures return_offset] 0.1
} -result ok

# The replica alone on its supply, its input undriven, at the corner's
# temperature; a factor of the ratio or of two would be far outside 3%.
test replica-3.5 {the replica's current against an op of the replica alone} -body {
    set deck [join [list "* replica current" {*}$models ".temp [dict get $corner temp]" \
        ".include [file normalize build/ifamp_ref/ifamp_ref.spice]" \
        "xreference vq ref vdd vss ifamp_ref" "vdd vdd 0 1.8" "vss vss 0 0" \
        ".control" "set num_threads=1" "op" "let replica_ma = -i(vdd)*1000" "print replica_ma" ".endc" ".end"] \n]
    set simulated [dict get [::bhaws::ngspice::run [file join $runs current] $deck {replica_ma}] replica_ma]
    set figures [::bhaws::replica::figures $spec 16 $replica_ratio lut]
    near [expr {[dict get $figures current] * 1e3}] $simulated 0.03
} -result ok

# ------------------------------------------------------------------------------
# noise at REF
# ------------------------------------------------------------------------------

# .noise of the replica alone over the spec's band, integrated by ngspice.
test replica-4.1 {the noise at REF against .noise of the replica over the band} -body {
    lassign [dict get $spec replica band] low high
    set deck [join [list "* replica noise at REF" {*}$models ".temp [dict get $corner temp]" \
        ".include [file normalize build/ifamp_ref/ifamp_ref.spice]" \
        "xreference vq ref vdd vss ifamp_ref" "vdd vdd 0 dc 1.8 ac 1" "vss vss 0 0" \
        ".control" "set num_threads=1" "noise v(ref) vdd dec 50 $low $high" \
        "let ref_noise_v = onoise_total" "print ref_noise_v" ".endc" ".end"] \n]
    set simulated [dict get [::bhaws::ngspice::run [file join $runs noise] $deck {ref_noise_v}] ref_noise_v]
    set figures [::bhaws::replica::figures $spec 16 $replica_ratio lut]
    near [dict get $figures noise rms] $simulated 0.15
} -result ok

test replica-4.2 {the band integrals against closed forms at a pole of 1 MHz} -body {
    list [near [::bhaws::replica::white_band 1e-3 1e12 1e6] [expr {1e6 * acos(-1) / 2}] 1e-6] \
        [near [::bhaws::replica::flicker_band 1e3 1e4 1e6] [expr {log(10)}] 1e-3]
} -result {ok ok}

# ------------------------------------------------------------------------------
# choice of the ratio
# ------------------------------------------------------------------------------

# The figures at every ratio with budgets that every ratio meets.
set open_spec [spec_variant open "offset         0.88e-3" "offset         1" "noise          0.1e-3" "noise          1" \
    "current        3e-3" "current        1"]
set open [::bhaws::replica::choose $open_spec 16 lut]

proc at {ratio key} {
    return [dict get $::open candidates $ratio {*}$key]
}

test replica-5.1 {the offset grows and the current falls with the ratio} -body {
    set offsets  [lmap candidate {1 2 4 8} {at $candidate {budget source}}]
    set currents [lmap candidate {1 2 4 8} {at $candidate current}]
    list [dict get $open chosen] [expr {$offsets eq [lsort -real $offsets]}] \
        [expr {$currents eq [lsort -real -decreasing $currents]}]
} -result {8 1 1}

# An offset budget a hair above the figure at 4 takes 4; a hair below it
# takes 2; either order of the list gives the same.
test replica-5.2 {the largest ratio within the offset budget, in either order of the list} -body {
    set just [at 4 {budget source}]
    set found {}
    foreach {budget ratios} [list [expr {$just * 1.001}] "{1 2 4 8}" [expr {$just * 1.001}] "{8 4 2 1}" \
            [expr {$just * 0.999}] "{1 2 4 8}" [expr {$just * 0.999}] "{8 4 2 1}"] {
        set variant [spec_variant offset_budget "offset         0.88e-3" "offset         $budget" \
            "ratios         {1 2 4 8}" "ratios         $ratios"]
        lappend found [dict get [::bhaws::replica::choose $variant 16 lut] chosen]
    }
    set found
} -result {4 4 2 2}

test replica-5.3 {the noise budget a hair below the figure at 2 leaves 1} -body {
    set variant [spec_variant noise_budget "noise          0.1e-3" \
        "noise          [expr {0.9999 * [at 2 {noise rms}]}]" "current        3e-3" "current        1"]
    list [dict get [::bhaws::replica::choose $variant 16 lut] chosen] \
        [expr {[at 1 {noise rms}] < [at 2 {noise rms}]}]
} -result {1 1}

test replica-5.4 {a current just past the budget at the chosen ratio is an error} -body {
    set variant [spec_variant current_budget "current        3e-3" "current        [expr {0.999 * [at 2 current]}]"]
    failure {::bhaws::replica::choose $variant 16 lut}
} -match glob -result {SIZE {the replica at ratio 2, the largest that meets the offset and noise budgets, draws 2.* mA, above the budget of 2.* mA}}

test replica-5.5 {no ratio within the offset budget is an error naming the budgets} -body {
    set variant [spec_variant tight "offset         0.88e-3" "offset         [expr {0.999 * [at 1 {budget source}]}]"]
    failure {::bhaws::replica::choose $variant 16 lut}
} -match glob -result {SIZE {no replica ratio of 1, 2, 4, 8 meets the offset budget of * mV at the source and the noise budget of 0.1 mV at REF}}

test replica-5.6 {a ratio that is not a whole number, and a missing budget, are errors} -body {
    set half [spec_variant half "ratios         {1 2 4 8}" "ratios         {1 2.5}"]
    list [failure {::bhaws::replica::choose $half 16 lut}] \
        [failure {::bhaws::spec::read [write_text [file join $runs specs no_band.tcl] \
            [string map [list "    band           {1e6 1e9}\n" ""] [read_text specs/ifamp.tcl]]]}]
} -match glob -result {{SIZE {spec entry 'replica ratios': '2.5' is not a whole number of one or more}} {SPEC {spec file * spec has no entry 'replica band'}}}

test replica-5.7 {a band of one frequency, or with its ends swapped, is an error} -body {
    set one [spec_variant band_one "band           {1e6 1e9}" "band           {1e6}"]
    set swapped [spec_variant band_swapped "band           {1e6 1e9}" "band           {1e9 1e6}"]
    list [failure {::bhaws::replica::figures $one 16 2 lut}] [failure {::bhaws::replica::figures $swapped 16 2 lut}]
} -result {{SIZE {spec entry 'replica band': '1e6' is not two frequencies above zero, the lower first}} {SIZE {spec entry 'replica band': '1e9 1e6' is not two frequencies above zero, the lower first}}}

cleanupTests
