# ==============================================================================
# ifamp.tcl    layout of the feedback cascode amplifier
# ==============================================================================

# Run by Magic from the project root. Lengths are in um, snapped to the 5 nm
# grid. Bias routes run on met2 across the resistor bodies and on met3 up
# and down, so that they cross one another on different layers.

set instances      0
set sizes_seen     [dict create]
set parameter_file design/ifamp/ifamp_params.tcl
set gds_file       build/layout/ifamp.gds
set lef_file       build/lef/ifamp.lef

# ------------------------------------------------------------------------------
# drawing rules
# ------------------------------------------------------------------------------

set rail_height      5.0     ;# VSS and VDD rails, carry the branch current
set rail_inset       0.3     ;# ring strip below the top edge of its rail
set rail_space       0.4     ;# rail to other met1 (met1.3b beside wide metal)
set pin_height       2.0     ;# bare met1 along the outer edge of each rail
set tap_width        0.41    ;# tap strip of every guard ring
set ring_clearance   0.5     ;# devices and wires to the ring strip
set resistor_clear   0.6     ;# resistor poly to its ring strip (poly.9 is 0.48)
set bar_width        0.5     ;# met1 gate bar beyond the poly contact row
set row_space        1.0     ;# between gate bars of stacked rows, IN beside VCAS
set device_space     1.0     ;# between diffusions of devices in one row
set joint_space      0.5     ;# diffusion edge to gate joint
set joint_width      0.6     ;# met1 joint of a device's two gate bars
set bus_split        0.3     ;# half the gap between the two met2 buses of a row
set contact_cover    40      ;# percent of a finger's length under contacts
set strap_width      2.0     ;# met2 straps of OUT between M2 and MP
set strap_pitch      10.0
set trunk_height     1.0     ;# met2 OUT trunk, carries the RD current only
set trunk_margin     0.6     ;# trunk to the ring strips on either side
set spine_width      1.0     ;# met1 VSS spine along each side edge
set channel_width    3.0     ;# room for met3 risers beside the core
set route_width      0.6     ;# met2 and met3 bias routes
set strap_clear      0.3     ;# met2 over a gate bar to a crossing strap
set bus_clear        0.45    ;# met2 over a gate bar to its row's bus
set via_piece        2.0     ;# via areas along wide IN and OUT metal
set via_pitch        2.5
set pad_margin       0.4     ;# resistor contact head to a route over the body
set finger_limit     5.0     ;# widest finger of M1 and M2

# M1's gate bars feed all its gates from the left end. bar_lines lines them
# with met2 and met3, which carry most of the gate current along the row.
set bar_widths       [dict create m1 1.5]

# Contacts cover the middle 40% of a wide finger that has two nets. The
# rest of its length is diffusion 1.5 um long, which adds a few millivolts
# of drop at 30 uA a finger, and the li and met1 of drain and source no
# longer run side by side over the whole finger (a third of OUT's wiring).
# On M1's source stripes mcon and met1 still cover the whole contact: their
# resistance degenerates the input device, and X beside them is a
# low-impedance node.
set full_contacts    [dict create m1 VSS]

# The poly contact rows of the kit's MOS generator sit this far outside the
# diffusion edge (ruleset gate_to_polycont, and 0.32 for the pfet).
set poly_contact_offset {n 0.275 p 0.32}

# ------------------------------------------------------------------------------
# geometry helpers
# ------------------------------------------------------------------------------

proc internal {value} {
    return [expr {round($value / $::scale)}]
}

proc snap_um {value} {
    return [expr {round($value / 0.005) * 0.005}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [internal $x1] [internal $y1] [internal $x2] [internal $y2]
    paint $layer
}

proc grow {rectangle amount} {
    lassign $rectangle x1 y1 x2 y2
    return [list [expr {$x1 - $amount}] [expr {$y1 - $amount}] [expr {$x2 + $amount}] [expr {$y2 + $amount}]]
}

# Metals are painted before the cut, with enough overlap for either
# direction of the enclosure rules.
proc via {kind x1 y1 x2 y2} {
    set area [list $x1 $y1 $x2 $y2]

    # Magic writes no cut for an area below the minimum, and says nothing.
    set least [dict get {mcon 0.17 via1 0.26 via2 0.28} $kind]
    if {$x2 - $x1 < $least - 0.001 || $y2 - $y1 < $least - 0.001} {
        error "$kind area $area is below its minimum of $least um"
    }

    switch -- $kind {
        mcon { rect m1 {*}[grow $area 0.06] }
        via1 { rect m1 {*}[grow $area 0.05]; rect m2 {*}[grow $area 0.05] }
        via2 { rect m2 {*}[grow $area 0.05]; rect m3 {*}[grow $area 0.05] }
    }
    rect $kind {*}$area
}

# via at a point, of the minimum size of its kind
proc via_at {kind x y} {
    set half [dict get {via1 0.13 via2 0.14} $kind]
    via $kind [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Via areas along the longer side of a wide route, via_piece long at about
# via_pitch. Magic extracts each via area as one node at its centre, so a
# single long area would join the two metals at one point only.
proc via_pieces {kind x1 y1 x2 y2} {
    set along [expr {$x2 - $x1 >= $y2 - $y1}]
    lassign [expr {$along ? [list $x1 $x2] : [list $y1 $y2]}] start end
    set room  [expr {$end - $start - $::via_piece}]
    set count [expr {$room <= 0 ? 1 : int(floor($room / $::via_pitch)) + 2}]
    for {set index 0} {$index < $count} {incr index} {
        set a [snap_um [expr {$count == 1 ? $start : $start + $index * $room / ($count - 1)}]]
        set b [expr {$count == 1 ? $end : $a + $::via_piece}]
        if {$along} {
            via $kind $a $y1 $b $y2
        } else {
            via $kind $x1 $a $x2 $b
        }
    }
}

# Tap strip with licon, li, mcon and met1 along its whole length.
proc tap_strip {type x1 y1 x2 y2} {
    set diffusion [dict get {p psd n nsd} $type]
    set contact   [dict get {p psc n nsc} $type]
    set inset     0.12
    set cut [list [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]]
    rect $diffusion $x1 $y1 $x2 $y2
    rect li {*}[grow $cut 0.08]
    rect $contact {*}$cut
    via mcon {*}$cut
}

# Closed ring of four tap strips; the rectangle is its outer edge.
proc tap_ring {type x1 y1 x2 y2} {
    set width $::tap_width
    tap_strip $type $x1 $y1 $x2 [expr {$y1 + $width}]
    tap_strip $type $x1 [expr {$y2 - $width}] $x2 $y2
    tap_strip $type $x1 $y1 [expr {$x1 + $width}] $y2
    tap_strip $type [expr {$x2 - $width}] $y1 $x2 $y2
}

# ------------------------------------------------------------------------------
# MOS devices
# ------------------------------------------------------------------------------

# The generator places the cell with its lower left corner at the box; a
# scratch cell gives the size first. min_allc 0 keeps a poly contact at both
# ends of every finger, and the gate bars drawn later join the contact rows
# that would otherwise sit closer than the poly and li spacing.
proc mos_parameters {sizes} {
    set model [dict get $sizes model]
    set parameters [sky130::sky130_fd_pr__${model}_defaults]
    return [dict merge $parameters [dict create \
        w          [dict get $sizes finger_width] \
        l          [dict get $sizes length] \
        nf         [dict get $sizes fingers] \
        m          1 \
        guard      0 \
        topc       1 \
        botc       1 \
        min_allc   0 \
        full_metal 1 \
        viasrc     100 \
        viadrn     100 \
        viagate    100]]
}

# Each call needs a fresh instance name: gencell edits an instance that
# already carries the name.
proc generate {model parameters x y} {
    box values [internal $x] [internal $y] [internal $x] [internal $y]
    magic::gencell sky130::sky130_fd_pr__$model device[incr ::instances] {*}$parameters
    return [lmap value [sky130::getbox] { snap_um $value }]
}

# Sizes are kept, since Magic refuses a second copy of an instance on top of
# the first.
proc measure {model parameters} {
    set key [list $model $parameters]
    if {![dict exists $::sizes_seen $key]} {
        load scratch -silent
        lassign [generate $model $parameters 0 0] x1 y1 x2 y2
        load ifamp -silent
        dict set ::sizes_seen $key [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
    }
    return [dict get $::sizes_seen $key]
}

# Outline of a MOS cell relative to its diffusion: the pfet cell carries
# its own n-well 0.18 beyond the diffusion.
proc mos_outline {model} {
    set type   [string index $model 0]
    set offset [dict get $::poly_contact_offset $type]
    set side   [expr {$type eq "p" ? 0.18 : 0.0}]
    set end    [expr {$type eq "p" ? $offset + 0.18 : $offset + 0.165}]
    return [list $type $side $end]
}

# Places a transistor by its diffusion's left edge and middle. The stripes
# of lower_net join a met2 bus over the lower half of the row, those of
# upper_net one over the upper half; the generator's even stripes, the two
# outer ones among them, carry outer_net. Where the two nets differ, the
# contacts cover the middle of a wide finger only and each stripe's met1
# its own half, so that drain and source li and met1 run side by side for
# as short a length as possible.
proc mos_device {name x_diffusion y_center lower_net upper_net outer_net} {
    global params
    set sizes [dict get $params $name]
    set model [dict get $sizes model]
    set inner_net [expr {$outer_net eq $lower_net ? $upper_net : $lower_net}]
    set finger_width [dict get $sizes finger_width]
    set parameters [mos_parameters $sizes]
    set cover 100
    if {$lower_net ne $upper_net} {
        set needed [expr {int(ceil(200 * ($::bus_split + 0.55) / ($finger_width - 0.12)))}]
        set cover  [expr {min(100, max($::contact_cover, $needed))}]
        dict set parameters diffcov $cover
        dict set parameters viadrn  0
        dict set parameters viasrc  0
    }
    set contact [expr {($finger_width - 0.12) * $cover / 200.0}]
    if {$lower_net ne $upper_net && $contact - $::bus_split - 0.1 < 0.4} {
        error "$name: fingers of $finger_width um are too narrow for two buses"
    }
    lassign [mos_outline $model] type side end
    lassign [measure $model $parameters] width height

    set x [snap_um [expr {$x_diffusion - $side}]]
    set y [snap_um [expr {$y_center - $height / 2.0}]]
    lassign [generate $model $parameters $x $y] x1 y1 x2 y2
    set dx1 [expr {$x1 + $side}]
    set dx2 [expr {$x2 - $side}]
    set dy1 [snap_um [expr {$y_center - $finger_width / 2.0}]]
    set dy2 [snap_um [expr {$y_center + $finger_width / 2.0}]]
    if {abs(($y2 - $y1) - ($finger_width + 2 * $end)) > 0.011} {
        error "$name: generated cell is [expr {$y2 - $y1}] um high, expected [expr {$finger_width + 2 * $end}]"
    }

    # source and drain stripes
    set fingers [dict get $sizes fingers]
    set pitch [expr {($dx2 - $dx1 - 0.29) / $fingers}]
    set stripes {}
    for {set index 0} {$index <= $fingers} {incr index} {
        lappend stripes [snap_um [expr {$dx1 + 0.145 + $index * $pitch}]]
    }

    # contact rows of the gates
    set offset [dict get $::poly_contact_offset $type]
    set top_row    [snap_um [expr {$dy2 + $offset}]]
    set bottom_row [snap_um [expr {$dy1 - $offset}]]

    return [dict create name $name type $type model $model \
        diffusion [list $dx1 $dy1 $dx2 $dy2] middle [snap_um $y_center] \
        contact [list [snap_um [expr {$y_center - $contact + 0.01}]] [snap_um [expr {$y_center + $contact - 0.01}]]] \
        stripes $stripes top_row $top_row bottom_row $bottom_row \
        length [dict get $sizes length] \
        lower_net $lower_net upper_net $upper_net \
        even_net $outer_net odd_net $inner_net]
}

# met1 bar over each contact row, run on to a joint where asked. Poly and li
# bars join the contact heads only where the heads stand closer than the
# poly or li spacing; elsewhere they would add capacitance to the gate.
proc bar_width {device} {
    set name [dict get $device name]
    return [expr {[dict exists $::bar_widths $name] ? [dict get $::bar_widths $name] : $::bar_width}]
}

proc gate_bars {device {left {}} {right {}}} {
    lassign [dict get $device diffusion] dx1 dy1 dx2 dy2
    set bar_left  [expr {$left  eq "" ? $dx1 : $left}]
    set bar_right [expr {$right eq "" ? $dx2 : $right}]
    set stripes   [dict get $device stripes]
    set pitch     [expr {[lindex $stripes 1] - [lindex $stripes 0]}]
    set head_gap  [expr {$pitch - max([dict get $device length], 0.33)}]
    set width     [bar_width $device]
    foreach row [list [dict get $device top_row] [dict get $device bottom_row]] \
            direction {1 -1} {
        if {$head_gap < 0.21} {
            rect poly $dx1 [expr {$row - 0.165}] $dx2 [expr {$row + 0.165}]
        }
        if {$head_gap < 0.17} {
            rect li $dx1 [expr {$row - 0.085}] $dx2 [expr {$row + 0.085}]
        }
        set inner [expr {$row - $direction * 0.115}]
        set outer [expr {$row + $direction * ($width - 0.115)}]
        rect m1 $bar_left [expr {min($inner, $outer)}] $bar_right [expr {max($inner, $outer)}]
    }
}

# outer edges of the gate bars
proc bar_extent {device} {
    set width  [bar_width $device]
    set top    [expr {[dict get $device top_row] + $width - 0.115}]
    set bottom [expr {[dict get $device bottom_row] - $width + 0.115}]
    return [list $bottom $top]
}

# Lines over the gate bars of a device that carries the signal: met3 along
# each whole bar, and met2 over it between the straps that cross it, tied
# down to the bar by via1 and up to the line by via2. crossings holds the
# left edges of the straps over the bottom bar and over the top one. Both
# metals stand back from the row's buses, to which they would add coupling.
proc bar_lines {device left crossings} {
    lassign [dict get $device diffusion] - dy1 dx2 dy2
    lassign [bar_extent $device] bottom top
    set lines [dict create \
        bottom [list $bottom [expr {min($bottom + [bar_width $device], $dy1 - $::bus_clear)}]] \
        top    [list [expr {max($top - [bar_width $device], $dy2 + $::bus_clear)}] $top]]
    foreach side {bottom top} straps $crossings {
        lassign [dict get $lines $side] low high
        rect m3 $left $low $dx2 $high

        # met2 between the straps
        set gaps {}
        set x $left
        foreach strap [lsort -real $straps] {
            lappend gaps $x [expr {$strap - $::strap_clear}]
            set x [expr {$strap + $::strap_width + $::strap_clear}]
        }
        lappend gaps $x $dx2
        foreach {x1 x2} $gaps {
            if {$x2 - $x1 < 0.5} { continue }
            set area [list [expr {$x1 + 0.06}] [expr {$low + 0.06}] [expr {$x2 - 0.06}] [expr {$high - 0.06}]]
            rect m2 $x1 $low $x2 $high
            via_pieces via1 {*}$area
            via_pieces via2 {*}$area
        }
    }
}

# Via1 columns on the stripes: each stripe joins the bus of its own net,
# the lower half, the upper half or both. Where the generator drew no mcon,
# mcon and met1 cover the stripe's own half of the contact, or all of it on
# the device's net in full_contacts.
proc stripe_vias {device} {
    lassign [dict get $device diffusion] dx1 dy1 dx2 dy2
    lassign [dict get $device contact] contact_low contact_high
    set name      [dict get $device name]
    set middle    [dict get $device middle]
    set lower_net [dict get $device lower_net]
    set upper_net [dict get $device upper_net]
    set full_net  [expr {[dict exists $::full_contacts $name] ? [dict get $::full_contacts $name] : ""}]
    set gap       [expr {$::bus_split + 0.1}]
    set index 0
    foreach stripe [dict get $device stripes] {
        set net [dict get $device [expr {$index % 2 == 0 ? "even_net" : "odd_net"}]]
        incr index
        if {$lower_net eq $upper_net} {
            via via1 [expr {$stripe - 0.13}] [expr {$dy1 + 0.15}] [expr {$stripe + 0.13}] [expr {$dy2 - 0.15}]
            continue
        }
        if {$net eq $lower_net} {
            set span [list $contact_low [expr {$middle - $gap}]]
        } else {
            set span [list [expr {$middle + $gap}] $contact_high]
        }
        lassign $span low high
        lassign [expr {$net eq $full_net ? [list $contact_low $contact_high] : $span}] mcon_low mcon_high
        via mcon [expr {$stripe - 0.085}] $mcon_low [expr {$stripe + 0.085}] $mcon_high
        via via1 [expr {$stripe - 0.13}] [expr {$low + 0.06}] [expr {$stripe + 0.13}] [expr {$high - 0.06}]
    }
}

# met2 bus over the lower or upper half of a row
proc bus {device half {left {}}} {
    lassign [dict get $device diffusion] dx1 dy1 dx2 dy2
    set middle [dict get $device middle]
    set x1 [expr {$left eq "" ? $dx1 : $left}]
    if {$half eq "lower"} {
        rect m2 $x1 $dy1 $dx2 [expr {$middle - $::bus_split}]
    } else {
        rect m2 $x1 [expr {$middle + $::bus_split}] $dx2 $dy2
    }
}

# ------------------------------------------------------------------------------
# resistor arrays
# ------------------------------------------------------------------------------

# One generator array of segments + 2 equal stripes; the outer two are
# dummies. Returns the stripe centres, the contact heads and the body.
proc resistor_parameters {sizes} {
    set width  [dict get $sizes width]
    set suffix [string map {. p} [format %.2f $width]]
    set device res_high_po_$suffix
    set parameters [sky130::sky130_fd_pr__${device}_defaults]
    set parameters [dict merge $parameters [dict create \
        l [dict get $sizes segment_length] nx [expr {[dict get $sizes segments] + 2}] \
        m 1 guard 0]]
    return [list $device $parameters]
}

proc resistor_size {name} {
    lassign [resistor_parameters [dict get $::params $name]] device parameters
    return [measure $device $parameters]
}

# outer edge of an array's ring, for an array whose poly starts at x, y
proc ring_size {name} {
    lassign [resistor_size $name] width height
    set border [expr {$::resistor_clear + $::tap_width}]
    return [list [expr {$width + 2 * $border}] [expr {$height + 2 * $border}]]
}

# Draws the array with its ring placed by the ring's lower left corner, the
# dummies tied to the ring and the segments joined. start_net sits on the
# start_side head of the first segment; a series array of an even count
# ends on the same side.
proc resistor_array {name ring_x ring_y start_net start_side} {
    global params
    set sizes [dict get $params $name]
    lassign [resistor_parameters $sizes] device parameters
    set border [expr {$::resistor_clear + $::tap_width}]
    lassign [generate $device $parameters [expr {$ring_x + $border}] [expr {$ring_y + $border}]] \
        x1 y1 x2 y2
    set ring [list $ring_x $ring_y [expr {$x2 + $border}] [expr {$y2 + $border}]]
    tap_ring p {*}$ring

    # stripes and contact heads
    set width    [dict get $sizes width]
    set segments [dict get $sizes segments]
    set count    [expr {$segments + 2}]
    set pitch    [expr {($x2 - $x1 - $width) / ($count - 1)}]
    set head     [expr {max($width - 0.16, 0.17) / 2.0}]
    set centres  {}
    for {set index 0} {$index < $count} {incr index} {
        lappend centres [snap_um [expr {$x1 + $width / 2.0 + $index * $pitch}]]
    }
    set heads [dict create \
        bottom [list [expr {$y1 + 0.15}] [expr {$y1 + 1.95}]] \
        top    [list [expr {$y2 - 1.95}] [expr {$y2 - 0.15}]]]
    set ring_rows [dict create \
        bottom [expr {$ring_y + $::tap_width / 2.0}] \
        top    [expr {[lindex $ring 3] - $::tap_width / 2.0}]]
    set other_side [dict get {bottom top top bottom} $start_side]

    # dummies: each head tied out to the ring's side
    foreach index [list 0 [expr {$count - 1}]] side [list $ring_x [lindex $ring 2]] {
        set centre [lindex $centres $index]
        set outer  [expr {$index == 0 ? $side + 0.2 : $side - 0.2}]
        foreach head_side {bottom top} {
            lassign [dict get $heads $head_side] low high
            rect m1 [expr {min($outer, $centre - $head)}] $low [expr {max($outer, $centre + $head)}] $high
        }
    }

    # segments
    if {[dict get $sizes joined] eq "parallel"} {
        set first [lindex $centres 1]
        set last  [lindex $centres $segments]
        foreach side {bottom top} {
            lassign [dict get $heads $side] low high
            rect m1 [expr {$first - $head}] $low [expr {$last + $head}] $high
        }
        set active [lrange $centres 1 $segments]
        set sides  [list $start_side $other_side]
        set groups [list $active $active]
    } else {
        for {set index 1} {$index < $segments} {incr index} {
            set side [expr {$index % 2 == 1 ? $other_side : $start_side}]
            lassign [dict get $heads $side] low high
            rect m1 [expr {[lindex $centres $index] - $head}] $low \
                [expr {[lindex $centres [expr {$index + 1}]] + $head}] $high
        }
        set sides  [list $start_side [expr {$segments % 2 == 1 ? $other_side : $start_side}]]
        set groups [list [list [lindex $centres 1]] [list [lindex $centres $segments]]]
    }

    # nets of the two terminals
    lassign [dict get [::bhaws::fbcascode::connections] $name] plus minus
    set nets [expr {$start_net eq $plus ? [list $plus $minus] : [list $minus $plus]}]
    set result [dict create name $name poly [list $x1 $y1 $x2 $y2] head $head \
        heads $heads ring $ring ring_rows $ring_rows \
        window [list [expr {$y1 + 2.135 + $::pad_margin}] [expr {$y2 - 2.135 - $::pad_margin}]]]
    foreach side $sides group $groups net $nets {
        dict lappend result terminals [dict create net $net side $side centres $group]
    }

    # VSS terminals straight to the ring
    foreach terminal [dict get $result terminals] {
        if {[dict get $terminal net] ne "VSS"} { continue }
        set side [dict get $terminal side]
        lassign [dict get $heads $side] low high
        set ring_row [dict get $ring_rows $side]
        foreach centre [dict get $terminal centres] {
            rect m1 [expr {$centre - $head}] [expr {min($low, $ring_row)}] \
                [expr {$centre + $head}] [expr {max($high, $ring_row)}]
        }
    }
    return $result
}

# head rows of a terminal, as {low high}
proc terminal_heads {array net} {
    return [dict get $array heads [dict get [terminal $array $net] side]]
}

# x extent of a terminal's heads
proc terminal_span {array net} {
    set centres [dict get [terminal $array $net] centres]
    set head [dict get $array head]
    return [list [expr {[lindex $centres 0] - $head}] [expr {[lindex $centres end] + $head}]]
}

proc terminal {array net} {
    foreach terminal [dict get $array terminals] {
        if {[dict get $terminal net] eq $net} { return $terminal }
    }
    error "[dict get $array name] has no terminal on $net"
}

# met2 over every head of a terminal, with via1 in each head
proc terminal_plate {array net x1 x2 y1 y2} {
    set terminal [terminal $array $net]
    set head [dict get $array head]
    lassign [dict get $array heads [dict get $terminal side]] low high
    set half [expr {max(0.13, min($head, 1.0) - 0.05)}]
    foreach centre [dict get $terminal centres] {
        via via1 [expr {$centre - $half}] [expr {$low + 0.1}] [expr {$centre + $half}] [expr {$high - 0.1}]
    }
    rect m2 $x1 $y1 $x2 $y2
}

# Via stack from a terminal head up to met3 and a met3 riser to height y;
# returns the riser's x. Lower heads rise from the first stripe and upper
# ones from the last, so that the two risers of an array stand apart.
proc riser_x {array net} {
    set terminal [terminal $array $net]
    return [lindex [dict get $terminal centres] [expr {[dict get $terminal side] eq "bottom" ? 0 : "end"}]]
}

proc terminal_riser {array net y} {
    set terminal [terminal $array $net]
    set centre [riser_x $array $net]
    lassign [dict get $array heads [dict get $terminal side]] low high
    set middle [expr {($low + $high) / 2.0}]
    via via1 [expr {$centre - 0.13}] [expr {$low + 0.1}] [expr {$centre + 0.13}] [expr {$middle - 0.15}]
    rect m2 [expr {$centre - 0.2}] [expr {$low + 0.05}] [expr {$centre + 0.2}] [expr {$high - 0.05}]
    via via2 [expr {$centre - 0.14}] [expr {$middle + 0.1}] [expr {$centre + 0.14}] [expr {$high - 0.15}]
    set half [expr {$::route_width / 2.0}]
    rect m3 [expr {$centre - $half}] [expr {min($middle, $y) - $half}] \
        [expr {$centre + $half}] [expr {max($middle, $y) + $half}]
    via_at via2 $centre $y
    return $centre
}

# A bias net: met2 from a gate joint at y_exit out to a met3 riser at
# x_channel, then met2 at y_route over the arrays to each terminal's riser.
proc bias_route {joint_x y_exit x_channel y_route terminals} {
    set half [expr {$::route_width / 2.0}]
    via_at via1 $joint_x $y_exit
    rect m2 [expr {min($joint_x, $x_channel) - $half}] [expr {$y_exit - $half}] \
        [expr {max($joint_x, $x_channel) + $half}] [expr {$y_exit + $half}]
    if {abs($y_exit - $y_route) < 1.5} {
        # a short jog stays on met2, where no other route fits between
        rect m2 [expr {$x_channel - $half}] [expr {min($y_exit, $y_route) - $half}] \
            [expr {$x_channel + $half}] [expr {max($y_exit, $y_route) + $half}]
    } else {
        via_at via2 $x_channel $y_exit
        rect m3 [expr {$x_channel - $half}] [expr {min($y_exit, $y_route) - $half}] \
            [expr {$x_channel + $half}] [expr {max($y_exit, $y_route) + $half}]
        via_at via2 $x_channel $y_route
    }
    set far $x_channel
    foreach {array net} $terminals {
        set x [terminal_riser $array $net $y_route]
        set far [expr {abs($x - $x_channel) > abs($far - $x_channel) ? $x : $far}]
    }
    rect m2 [expr {min($far, $x_channel) - $half}] [expr {$y_route - $half}] \
        [expr {max($far, $x_channel) + $half}] [expr {$y_route + $half}]
}

# Height for a route over the bodies of some arrays, nearest to want.
proc route_height {want arrays} {
    set low -1e9
    set high 1e9
    foreach array $arrays {
        lassign [dict get $array window] window_low window_high
        set low  [expr {max($low, $window_low + $::route_width / 2.0)}]
        set high [expr {min($high, $window_high - $::route_width / 2.0)}]
    }
    if {$low > $high} {
        error "no room for a route over [lmap array $arrays { dict get $array name }]"
    }
    return [snap_um [expr {min(max($want, $low), $high)}]]
}

# Height for a route over the bodies of some arrays, nearest to want and
# clear of the routes at the heights in taken.
proc free_height {want arrays taken} {
    set clearance [expr {$::route_width + 0.4}]
    for {set step 0} {$step < 400} {incr step} {
        foreach sign {1 -1} {
            set y [route_height [expr {$want + $sign * $step * 0.1}] $arrays]
            set free 1
            foreach other $taken {
                if {abs($y - $other) < $clearance} { set free 0 }
            }
            if {$free} { return $y }
        }
    }
    error "no free height for a route over [lmap array $arrays { dict get $array name }]"
}

# Routes for two nets with risers in one array: when both risers stand on
# one stripe (a single segment), the net of the lower head takes the lowest
# height over the arrays and the other the highest.
proc route_pair {array first first_want first_arrays second second_want second_arrays {taken {}}} {
    set first_route [free_height $first_want $first_arrays {}]
    set second_route [free_height $second_want $second_arrays [list $first_route {*}$taken]]
    if {[riser_x $array $first] != [riser_x $array $second]} {
        return [list $first_route $second_route]
    }
    set first_low [expr {[dict get [terminal $array $first] side] eq "bottom"}]
    if {$first_low == ($first_route < $second_route)} {
        return [list $first_route $second_route]
    }
    set bottom [route_height -1e9 [expr {$first_low ? $first_arrays : $second_arrays}]]
    set top    [route_height 1e9 [expr {$first_low ? $second_arrays : $first_arrays}]]
    if {$top - $bottom < $::route_width + 0.4} {
        error "[dict get $array name]: no room for two routes over one stripe"
    }
    return [expr {$first_low ? [list $bottom $top] : [list $top $bottom]}]
}

proc clamp {value low high} {
    return [snap_um [expr {min(max($value, $low), $high)}]]
}

# ==============================================================================
# layout
# ==============================================================================

if {[catch {

# ------------------------------------------------------------------------------
# parameters and sizes
# ------------------------------------------------------------------------------

source lib/bhaws/fbcascode.tcl
source $parameter_file

units internal
snap internal
drc off
set scale [cif scale out]
load ifamp -silent

# half height of a row with its gate bars, and diffusion length
set half   [dict create]
set length [dict create]
foreach name {mcc m1 m2 mpb mp mcf} {
    set sizes [dict get $params $name]
    set model [dict get $sizes model]
    lassign [mos_outline $model] type side end
    lassign [measure $model [mos_parameters $sizes]] width height
    dict set length $name [expr {$width - 2 * $side}]
    dict set half $name [expr {[dict get $sizes finger_width] / 2.0 \
        + [dict get $poly_contact_offset $type] + [bar_width [dict create name $name]] - 0.115}]
}

set ring_sizes [dict create]
foreach name {rd rfb rx rref rfilt rcas_top rcas_bottom} {
    dict set ring_sizes $name [ring_size $name]
}
proc ring_width  {name} { lindex [dict get $::ring_sizes $name] 0 }
proc ring_height {name} { lindex [dict get $::ring_sizes $name] 1 }

foreach name {m1 m2} {
    if {[dict get $params $name finger_width] > $finger_limit} {
        error "$name: fingers of [dict get $params $name finger_width] um, wider than $finger_limit um"
    }
}

# RFB and RD need their two terminals on opposite sides.
foreach name {rfb rd} {
    set sizes [dict get $params $name]
    if {[dict get $sizes joined] eq "series" && [dict get $sizes segments] % 2 == 0} {
        error "$name: a series array needs an odd segment count here"
    }
}

# ------------------------------------------------------------------------------
# floorplan: heights
# ------------------------------------------------------------------------------

# Core from the bottom: MCC, M1 and M2 in the substrate ring, the OUT trunk,
# then MPB and MP, and MCF in the n-well ring. The bottom and top ring
# strips lie under the rails. shift lifts the core where a side column
# needs more room below it.
proc core_heights {shift} {
    global half rail_height rail_space ring_clearance row_space tap_width \
        trunk_margin trunk_height
    set y [dict create]
    set bottom [expr {$rail_height + $rail_space + $shift}]
    dict set y mcc [expr {$bottom + [dict get $half mcc]}]
    dict set y m1  [expr {[dict get $y mcc] + [dict get $half mcc] + $row_space + [dict get $half m1]}]
    dict set y m2  [expr {[dict get $y m1] + [dict get $half m1] + $row_space + [dict get $half m2]}]
    dict set y p_strip [expr {[dict get $y m2] + [dict get $half m2] + $ring_clearance}]
    dict set y trunk [expr {[dict get $y p_strip] + $tap_width + $trunk_margin}]
    dict set y n_strip [expr {[dict get $y trunk] + $trunk_height + $trunk_margin}]
    set row_d [expr {max([dict get $half mpb], [dict get $half mp])}]
    dict set y mp  [expr {[dict get $y n_strip] + $tap_width + $ring_clearance + $row_d}]
    dict set y mcf [expr {[dict get $y mp] + $row_d + $row_space + [dict get $half mcf]}]
    dict set y top [expr {[dict get $y mcf] + [dict get $half mcf] + $rail_space}]
    dict for {key value} $y { dict set y $key [snap_um $value] }
    return $y
}

set border [expr {$resistor_clear + $tap_width}]
set heights [core_heights 0]

# RX below RFB, their shared ring strip level with M1; RD's lower heads on
# the trunk, RCAS_BOTTOM and RCAS_TOP below it.
proc left_low {heights} {
    return [expr {[dict get $heights m1] - [ring_height rx] + $::tap_width / 2.0}]
}
proc rd_ring_bottom {heights} {
    return [expr {[dict get $heights trunk] + $::trunk_height / 2.0 - 1.05 - $::border}]
}
# The lowest rings lie with their bottom strip under the VSS rail, like the
# substrate ring; no contact head may reach under a rail.
set lowest [expr {$rail_height - $rail_inset - $tap_width}]
set rcas_height [expr {max([ring_height rcas_top], [ring_height rcas_bottom])}]
set shift [expr {max(0.0, $lowest - [left_low $heights], \
    $lowest + $rcas_height + $rail_inset - [rd_ring_bottom $heights])}]
set heights [core_heights [snap_um $shift]]

set rx_y    [snap_um [left_low $heights]]
set rfb_y   [expr {$rx_y + [ring_height rx] - $tap_width}]
set trunk_y [dict get $heights trunk]
set upper_y [snap_um [expr {max($rfb_y + [ring_height rfb], $trunk_y + $trunk_height) + $rail_inset}]]
set rd_y    [snap_um [rd_ring_bottom $heights]]
set rcas_y  $lowest

set total_height [snap_um [expr {max([dict get $heights top], \
    $upper_y + max([ring_height rref], [ring_height rfilt]) + $rail_inset, \
    $rd_y + [ring_height rd] + $rail_inset) + $rail_height}]]

# ------------------------------------------------------------------------------
# floorplan: widths
# ------------------------------------------------------------------------------

set column_x   $rail_inset
set left_right [expr {$column_x + max([ring_width rx], [ring_width rfb], \
    [ring_width rref] + [ring_width rfilt] - $tap_width)}]
set ring_left  [expr {$left_right + $channel_width}]
set inner      [expr {$tap_width + $ring_clearance + $joint_width + $joint_space}]
set x0         [snap_um [expr {$ring_left + $inner}]]

set substrate_right [expr {$x0 + max([dict get $length mcc], [dict get $length m1], [dict get $length m2])}]
set mp_x        [snap_um [expr {$x0 + [dict get $length mpb] + $device_space}]]
set well_right  [expr {max($mp_x + [dict get $length mp], $x0 + [dict get $length mcf])}]
set core_right  [expr {max($substrate_right, $well_right) + $inner}]
set right_width [expr {max([ring_width rd], [ring_width rcas_bottom] + [ring_width rcas_top] - $tap_width)}]
set total_width [snap_um [expr {$core_right + $channel_width + $right_width + $rail_inset}]]

set rd_x          [expr {$total_width - $rail_inset - [ring_width rd]}]
set rcas_top_x    [expr {$total_width - $rail_inset - [ring_width rcas_top]}]
set rcas_bottom_x [expr {$rcas_top_x - [ring_width rcas_bottom] + $tap_width}]

# ------------------------------------------------------------------------------
# transistors
# ------------------------------------------------------------------------------

# The outer stripes go to the net with the least need of a small junction:
# X in M2 and VDD in MP leave OUT the inner, shared drains.
#                       name  diffusion x  row middle                lower  upper  outer
set mcc [mos_device     mcc   $x0          [dict get $heights mcc]   VSS    VSS    VSS]
set m1  [mos_device     m1    $x0          [dict get $heights m1]    VSS    X      VSS]
set m2  [mos_device     m2    $x0          [dict get $heights m2]    X      OUT    X]
set mpb [mos_device     mpb   $x0          [dict get $heights mp]    PB     VDD    VDD]
set mp  [mos_device     mp    $mp_x        [dict get $heights mp]    OUT    VDD    VDD]
set mcf [mos_device     mcf   $x0          [dict get $heights mcf]   VDD    VDD    VDD]

# gate joints left and right of the rows
set joint_left  [expr {$x0 - $joint_space - $joint_width}]
set vcas_joint  [expr {$substrate_right + $joint_space}]
set pg_joint    [expr {$well_right + $joint_space}]

gate_bars $mcc {} [expr {$vcas_joint + $joint_width}]
gate_bars $m1  $joint_left
gate_bars $m2  {} [expr {$vcas_joint + $joint_width}]
gate_bars $mpb $joint_left
gate_bars $mp  {} [expr {$pg_joint + $joint_width}]
gate_bars $mcf $joint_left [expr {$pg_joint + $joint_width}]

set joints [dict create \
    in   [list $joint_left {*}[bar_extent $m1]] \
    vcas [list $vcas_joint [lindex [bar_extent $mcc] 0] [lindex [bar_extent $m2] 1]] \
    pb   [list $joint_left {*}[bar_extent $mpb]] \
    pg   [list $joint_left {*}[bar_extent $mcf]] \
    pg_right [list $pg_joint [lindex [bar_extent $mp] 0] [lindex [bar_extent $mcf] 1]]]
dict for {net joint} $joints {
    lassign $joint x low high
    rect m1 $x $low [expr {$x + $joint_width}] $high
}

# source and drain stripes to their buses
foreach device [list $mcc $m1 $m2 $mpb $mp $mcf] {
    stripe_vias $device
}

# ------------------------------------------------------------------------------
# rails, rings and spines
# ------------------------------------------------------------------------------

# Via1 fills the inner part of each rail; the outer part is bare met1 and
# carries the port label, since Magic makes a pin of the labelled layer only.
set vdd_y [expr {$total_height - $rail_height}]
rect m1 0 0 $total_width $rail_height
rect m1 0 $vdd_y $total_width $total_height
via via1 0.3 [expr {$pin_height + 0.3}] [expr {$total_width - 0.3}] [expr {$rail_height - 0.3}]
via via1 0.3 [expr {$vdd_y + 0.3}] [expr {$total_width - 0.3}] [expr {$total_height - $pin_height - 0.3}]

set substrate_ring [list $ring_left [expr {$rail_height - $rail_inset - $tap_width}] \
    [expr {$substrate_right + $inner}] [expr {[dict get $heights p_strip] + $tap_width}]]
set well_ring [list $ring_left [dict get $heights n_strip] \
    [expr {$well_right + $inner}] [expr {$vdd_y + $rail_inset + $tap_width}]]
tap_ring p {*}$substrate_ring
tap_ring n {*}$well_ring
rect nwell {*}[grow $well_ring 0.18]

set spine_top [expr {$vdd_y - $rail_inset}]
rect m1 0 0 $spine_width $spine_top
rect m1 [expr {$total_width - $spine_width}] 0 $total_width $spine_top

# ------------------------------------------------------------------------------
# resistor arrays
# ------------------------------------------------------------------------------

proc start_side {name} {
    set sizes [dict get $::params $name]
    expr {[dict get $sizes joined] eq "series" && [dict get $sizes segments] % 2 == 0 ? "top" : "bottom"}
}

#                               name         ring x          ring y     start net  start side
set rx    [resistor_array       rx           $column_x       $rx_y      VSS        [start_side rx]]
set rfb   [resistor_array       rfb          $column_x       $rfb_y     IN         bottom]
set rref  [resistor_array       rref         $column_x       $upper_y   VSS        bottom]
set rfilt [resistor_array       rfilt        [expr {$column_x + [ring_width rref] - $tap_width}] \
                                                             $upper_y   PB         bottom]
set rd    [resistor_array       rd           $rd_x           $rd_y      OUT        bottom]
set rcas_bottom [resistor_array rcas_bottom  $rcas_bottom_x  $rcas_y    VSS        bottom]
set rcas_top    [resistor_array rcas_top     $rcas_top_x     $rcas_y    VCAS       bottom]

# ------------------------------------------------------------------------------
# buses and straps
# ------------------------------------------------------------------------------

# Rows are joined by met2 straps rather than whole plates, which keeps met2
# off most of the gate bars that lie between the rows.
proc straps {low high bottom top} {
    if {$high - $low < $::strap_width} {
        error "rows overlap by [expr {$high - $low}] um, too little for a strap"
    }
    set count [expr {max(1, round(($high - $low) / $::strap_pitch))}]
    set room  [expr {$high - $low - $::strap_width}]
    set lefts {}
    for {set index 0} {$index < $count} {incr index} {
        set x [snap_um [expr {$low + ($count == 1 ? $room / 2.0 : $index * $room / ($count - 1))}]]
        rect m2 $x $bottom [expr {$x + $::strap_width}] $top
        lappend lefts $x
    }
    return $lefts
}

proc overlap_of {first second} {
    lassign [dict get $first diffusion] x1 - x2 -
    lassign [dict get $second diffusion] x3 - x4 -
    return [list [expr {max($x1, $x3)}] [expr {min($x2, $x4)}]]
}

set split $bus_split
lassign [dict get $mcc diffusion] - - - mcc_top

# VSS: the rail, MCC whole and M1's lower half
rect m2 $x0 0 $substrate_right $mcc_top
bus $m1 lower
set vss_straps [straps {*}[overlap_of $m1 $m1] $mcc_top [expr {[dict get $heights m1] - $split}]]

# X: M1's upper half to M2's lower half
bus $m1 upper
bus $m2 lower
set x_straps [straps {*}[overlap_of $m1 $m2] \
    [expr {[dict get $heights m1] + $split}] [expr {[dict get $heights m2] - $split}]]

# OUT: M2's upper half across both rings and the trunk to MP's lower half
bus $m2 upper
bus $mp lower
set out_straps [straps {*}[overlap_of $m2 $mp] [expr {[dict get $heights m2] + $split}] [expr {[dict get $heights mp] - $split}]]

# PB: MPB's lower half, out over its gate joint
bus $mpb lower $joint_left

# VDD: MPB and MP's upper halves, MCF and the rail
rect m2 $x0 [expr {[dict get $heights mp] + $split}] $well_right $total_height

# Trunk from RFB to the first strap and from the last strap over RD's lower
# heads to the right edge; between the straps the buses carry OUT.
set trunk_top [expr {$trunk_y + $trunk_height}]
lassign [terminal_span $rfb OUT] rfb_out_x1 rfb_out_x2
lassign [terminal_heads $rfb OUT] low high
terminal_plate $rfb OUT $rfb_out_x1 $rfb_out_x2 [expr {min($low, $trunk_y)}] [expr {max($high, $trunk_top)}]
rect m2 $rfb_out_x1 $trunk_y [expr {[lindex $out_straps 0] + $strap_width}] $trunk_top
rect m2 [lindex $out_straps end] $trunk_y $total_width $trunk_top
lassign [terminal_span $rd OUT] x1 x2
lassign [terminal_heads $rd OUT] low high
terminal_plate $rd OUT $x1 $x2 [expr {min($low, $trunk_y)}] [expr {max($high, $trunk_top)}]

# RD to the VDD rail
lassign [terminal_span $rd VDD] x1 x2
lassign [terminal_heads $rd VDD] low high
terminal_plate $rd VDD $x1 $x2 $low [expr {$vdd_y + 0.5}]

# ------------------------------------------------------------------------------
# IN
# ------------------------------------------------------------------------------

# One band from the left edge to M1's gate joint, over the IN heads of RX
# and RFB and no taller than they are, which keeps it off the resistor
# bodies: met2, and met3 joined to it by via2 along its length. The met3
# stops rail_inset short of the cell's edge, where the met2 port is.
lassign [terminal_heads $rx IN] in_low -
lassign [terminal_heads $rfb IN] - in_high
set joint_right [expr {$joint_left + $joint_width}]
terminal_plate $rx  IN 0 $joint_right $in_low $in_high
terminal_plate $rfb IN 0 $joint_right $in_low $in_high
rect m3 $rail_inset $in_low $joint_right $in_high
via_pieces via2 [expr {$rail_inset + 0.1}] [expr {$in_low + 0.1}] \
    [expr {$joint_left - 0.1}] [expr {$in_high - 0.1}]

# M1's gate joint: met2 and met3 over its whole height, via1 down to the
# joint and the ends of the bars, via2 up to the lines over the bars
lassign [dict get $joints in] - joint_low joint_high
rect m2 $joint_left $joint_low $joint_right $joint_high
rect m3 $joint_left $joint_low $joint_right $joint_high
via_pieces via1 [expr {$joint_left + 0.17}] [expr {$joint_low + 0.1}] \
    [expr {$joint_right - 0.17}] [expr {$joint_high - 0.1}]
via_pieces via2 [expr {$joint_left + 0.16}] [expr {$joint_low + 0.1}] \
    [expr {$joint_right - 0.16}] [expr {$joint_high - 0.1}]

# lines over M1's gate bars, between the VSS and X straps
bar_lines $m1 $joint_left [list $vss_straps $x_straps]

# ------------------------------------------------------------------------------
# bias routes
# ------------------------------------------------------------------------------

# PB and PG leave the well ring on the left, VCAS and the VDD of RCAS_TOP
# run on the right.
set channel_pg   [snap_um [expr {$left_right + 0.9}]]
set channel_pb   [snap_um [expr {$left_right + 2.1}]]
set channel_vcas [snap_um [expr {$core_right + 0.9}]]
set channel_vdd  [snap_um [expr {$core_right + 2.1}]]

proc joint_height {net want} {
    lassign [dict get $::joints $net] x low high
    return [clamp $want [expr {$low + 0.6}] [expr {$high - 0.6}]]
}
proc joint_x {net} {
    return [expr {[lindex [dict get $::joints $net] 0] + $::joint_width / 2.0}]
}

set exit_pg  [joint_height pg [dict get $heights mcf]]
lassign [dict get $mpb diffusion] - mpb_y1 - -
set exit_pb  [joint_height pb [expr {($mpb_y1 + [dict get $heights mp]) / 2.0}]]
lassign [route_pair $rfilt PG $exit_pg [list $rfilt] PB $exit_pb [list $rref $rfilt] [list $exit_pg]] \
    route_pg route_pb
if {abs($route_pb - $exit_pg) < $route_width + 0.4} {
    error "the PB route meets the PG exit at [format %.2f $exit_pg] um"
}
bias_route [joint_x pg] $exit_pg $channel_pg $route_pg [list $rfilt PG]

bias_route [joint_x pb] $exit_pb $channel_pb $route_pb [list $rfilt PB $rref PB]

set exit_vcas  [joint_height vcas [dict get $heights m2]]
set rcas [list $rcas_bottom $rcas_top]
lassign [route_pair $rcas_top VCAS $exit_vcas $rcas VDD [expr {$exit_vcas - 1.5}] $rcas] route_vcas route_vdd
bias_route [joint_x vcas] $exit_vcas $channel_vcas $route_vcas \
    [list $rcas_bottom VCAS $rcas_top VCAS]

# VDD of RCAS_TOP comes down from the rail on met3.
set half_route [expr {$route_width / 2.0}]
via_at via2 $channel_vdd [expr {$vdd_y + $rail_height / 2.0}]
rect m3 [expr {$channel_vdd - $half_route}] [expr {$route_vdd - $half_route}] \
    [expr {$channel_vdd + $half_route}] [expr {$vdd_y + $rail_height / 2.0 + $half_route}]
via_at via2 $channel_vdd $route_vdd
set riser [terminal_riser $rcas_top VDD $route_vdd]
rect m2 [expr {$channel_vdd - $half_route}] [expr {$route_vdd - $half_route}] \
    [expr {$riser + $half_route}] [expr {$route_vdd + $half_route}]

# ------------------------------------------------------------------------------
# OUT line
# ------------------------------------------------------------------------------

# met3 over the trunk from the last strap to the right edge, over the
# trunk's margins too, in two pieces either side of the VDD riser. The
# trunk alone is 1 um of met2 across most of the cell, between the drains
# and RD and the port. Like the IN band's met3, the line stops rail_inset
# short of the cell's edge.
set line_low  [expr {$trunk_y - $trunk_margin}]
set line_high [expr {$trunk_top + $trunk_margin}]
set riser_gap [expr {$half_route + 0.4}]
foreach {x1 x2} [list [lindex $out_straps end] [expr {$channel_vdd - $riser_gap}] \
        [expr {$channel_vdd + $riser_gap}] [expr {$total_width - $rail_inset}]] {
    rect m3 $x1 $line_low $x2 $line_high
    via_pieces via2 [expr {$x1 + 0.1}] [expr {$trunk_y + 0.1}] \
        [expr {$x2 - 0.1}] [expr {$trunk_top - 0.1}]
}

# ------------------------------------------------------------------------------
# ports
# ------------------------------------------------------------------------------

set pin_top [expr {$total_height - $pin_height}]
#   name  layer  rectangle                                                      index  class   use
set ports [list \
    IN    m2     [list 0 $in_low 0.5 $in_high]                                  1      input   signal \
    OUT   m2     [list [expr {$total_width - 0.5}] $trunk_y $total_width $trunk_top] 2      output  signal \
    VDD   m1     [list 0 $pin_top $total_width $total_height]                       3      inout   power \
    VSS   m1     [list 0 0 $total_width $pin_height]                                4      inout   ground]
foreach {name layer area index class use} $ports {
    box values {*}[lmap value $area { internal $value }]
    label $name c $layer
    port make $index
    port class $class
    port use $use
}

# ------------------------------------------------------------------------------
# output
# ------------------------------------------------------------------------------

select top cell
puts "ifamp: [format %.2f $total_width] um x [format %.2f $total_height] um"
file mkdir [file dirname $gds_file] [file dirname $lef_file]
gds write $gds_file
lef write $lef_file -hide

# banner on the abstract, which is committed as a generated view
set channel [open $lef_file r]
set abstract [read $channel]
close $channel
set channel [open $lef_file w]
puts $channel "# [string repeat = 78]"
puts $channel "# ifamp.lef    abstract written by layout/ifamp.tcl; do not edit"
puts $channel "# [string repeat = 78]"
puts -nonewline $channel $abstract
close $channel

} problem]} {
    puts stderr "ifamp.tcl: $problem"
    puts stderr $errorInfo
    exit 1
}
quit -noprompt
