# ==============================================================================
# schematic.tcl    xschem schematic and symbol from a parameter file
# ==============================================================================

namespace eval ::bhaws::schematic {
    variable header "v {xschem version=3.4.5 file_version=1.2}"
    variable pitch  240
    variable columns 8

    # topologies whose namespaces give connections, ports and devices
    variable topologies {fbcascode preamp_latch replica}
}

# ------------------------------------------------------------------------------
# parameters
# ------------------------------------------------------------------------------

# A parameter file is Tcl that fills the dict params; it runs in a child
# interpreter so that nothing else it sets leaks into the caller.
proc ::bhaws::schematic::read_params {file} {
    return [lindex [read_design $file] 1]
}

# The topology and the parameters of a parameter file; a file that names
# no topology is of fbcascode, the amplifier's.
proc ::bhaws::schematic::read_design {file} {
    variable topologies
    if {![file readable $file]} {
        error "no parameter file $file"
    }
    if {[catch {::bhaws::spec::evaluate $file {params topology}} values]} {
        error "parameter file $file $values"
    }
    if {![dict exists $values params]} {
        error "parameter file $file: $file sets no dict params"
    }
    set topology fbcascode
    if {[dict exists $values topology]} {
        set topology [dict get $values topology]
    }
    if {$topology ni $topologies} {
        error "parameter file $file: topology '$topology' is not one of [join $topologies {, }]"
    }
    return [list $topology [dict get $values params]]
}

# ------------------------------------------------------------------------------
# instances
# ------------------------------------------------------------------------------

# Pin offsets of the kit symbols, in drawing units.
proc ::bhaws::schematic::pin_offsets {kind model} {
    switch -- $kind/$model {
        mos/nfet_01v8 { return {{20 -30} {-20 0} {20 30} {20 0}} }
        mos/pfet_01v8 { return {{20 30} {-20 0} {20 -30} {20 0}} }
        resistor/     { return {{0 -30} {0 30} {-20 0}} }
    }
    error "no symbol for a $kind $model"
}

proc ::bhaws::schematic::number {value} {
    return [string trimright [string trimright [format %.4f $value] 0] .]
}

proc ::bhaws::schematic::resistor_model {width} {
    set models {0.35 0p35  0.69 0p69  1.41 1p41  2.85 2p85  5.73 5p73}
    dict for {drawn suffix} $models {
        if {abs($width - $drawn) < 1e-6} {
            return res_high_po_$suffix
        }
    }
    error "res_high_po has no width $width"
}

# One C line for a device and one lab_pin per pin, placed on a grid. A
# device of kind cell is an instance of a subcell, whose sizes name the
# cell and give its ports; its pins lie where write_sym draws them.
proc ::bhaws::schematic::instance_lines {device index} {
    variable pitch
    variable columns
    lassign $device name kind sizes nets
    set x [expr {($index % $columns) * $pitch}]
    set y [expr {($index / $columns) * $pitch}]

    # symbol and attributes
    if {$kind eq "cell"} {
        set symbol  [dict get $sizes cell].sym
        set places  [pin_places [dict get $sizes ports]]
        set offsets [lmap {port direction} [dict get $sizes ports] {lrange [dict get $places $port] 0 1}]
        set attributes "name=[string tolower $name]"
    } elseif {$kind eq "mos"} {
        set model   [dict get $sizes model]
        set fingers [dict get $sizes fingers]
        set width   [expr {$fingers * [dict get $sizes finger_width]}]
        set symbol  sky130_fd_pr/$model.sym
        set offsets [pin_offsets mos $model]
        set attributes "name=[string toupper $name] L=[number [dict get $sizes length]] W=[number $width]\
nf=$fingers mult=1 model=$model spiceprefix=X"
    } else {
        set model   [resistor_model [dict get $sizes width]]
        set symbol  sky130_fd_pr/$model.sym
        set offsets [pin_offsets resistor {}]
        set attributes "name=[string toupper $name] L=[number [dict get $sizes segment_length]]\
model=$model spiceprefix=X mult=1"
        lappend nets VSS
    }
    set lines [list "C {$symbol} $x $y 0 0 {$attributes}"]

    # net labels on the pins
    foreach offset $offsets net $nets {
        lassign $offset dx dy
        set side [expr {$dx < 0 ? 0 : 2}]
        lappend lines "C {devices/lab_pin.sym} [expr {$x + $dx}] [expr {$y + $dy}] 0 [expr {$side / 2}] {name=l[incr ::bhaws::schematic::label] lab=$net}"
    }
    return $lines
}

# ------------------------------------------------------------------------------
# schematic and symbol
# ------------------------------------------------------------------------------

proc ::bhaws::schematic::write_sch {file cell devices ports generator} {
    variable header
    set ::bhaws::schematic::label 0
    set lines [list $header "G {}" "K {}" "V {}" "S {}" "E {}"]
    lappend lines "T {$cell, written by $generator; do not edit} 0 -160 0 0 0.4 0.4 {}"

    # ports
    set y -80
    foreach {port direction} $ports {
        set symbol [dict get {in ipin out opin inout iopin} $direction]
        lappend lines "C {devices/$symbol.sym} -200 $y 0 0 {name=p[incr ::bhaws::schematic::label] lab=$port}"
        incr y 40
    }

    # devices
    set index 0
    foreach device $devices {
        lappend lines {*}[instance_lines $device $index]
        incr index
    }
    write_file $file [join $lines \n]
}

proc ::bhaws::schematic::write_sym {file cell ports generator} {
    variable header
    set lines [list $header "G {}"]
    lappend lines "K {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}"
    lappend lines "V {}" "S {}" "E {}"

    # body
    lappend lines "L 4 -60 -60 60 -60 {}" "L 4 60 -60 60 60 {}" "L 4 60 60 -60 60 {}" "L 4 -60 60 -60 -60 {}"
    lappend lines "T {@symname} -40 -10 0 0 0.3 0.3 {}" "T {@name} -40 -90 0 0 0.2 0.2 {}"
    lappend lines "T {written by $generator} -40 70 0 0 0.1 0.1 {}"

    # pins: inputs left and outputs right, each side centred on the middle,
    # VDD top, VSS bottom
    set places [pin_places $ports]
    foreach {port direction} $ports {
        lassign [dict get $places $port] x y tx ty
        lappend lines "B 5 [expr {$x - 2.5}] [expr {$y - 2.5}] [expr {$x + 2.5}] [expr {$y + 2.5}] {name=$port dir=$direction}"
        lappend lines "L 7 $x $y [expr {$x == 0 ? 0 : $x * 3 / 4}] [expr {$y == 0 ? 0 : $y * 3 / 4}] {}"
        lappend lines "T {$port} $tx $ty 0 0 0.15 0.15 {}"
    }
    write_file $file [join $lines \n]
}

# Pin end and label place of each port, 40 units apart along a side.
proc ::bhaws::schematic::pin_places {ports} {
    set sides [dict create in {} out {}]
    foreach {port direction} $ports {
        if {$port ni {VDD VSS}} {
            dict lappend sides $direction $port
        }
    }
    set places [dict create VDD {0 -80 0 -70} VSS {0 80 0 70}]
    foreach {direction x tx} {in -80 -55 out 80 55} {
        set names [dict get $sides $direction]
        set count [llength $names]
        foreach name $names index [lsearch -all $names *] {
            set y [expr {40 * $index - 20 * ($count - 1)}]
            dict set places $name [list $x $y $tx $y]
        }
    }
    return $places
}

proc ::bhaws::schematic::write_file {file text} {
    set channel [open $file w]
    puts $channel $text
    close $channel
}

# ------------------------------------------------------------------------------
# entry
# ------------------------------------------------------------------------------

# Writes NAME.sch and NAME.sym from the parameter file NAME_params.tcl,
# into folder or beside the parameter file.
proc ::bhaws::schematic::write {params_file {folder ""}} {
    if {$folder eq ""} {
        set folder [file dirname $params_file]
    }
    file mkdir $folder
    set cell   [regsub {_params\.tcl$} [file tail $params_file] {}]
    lassign [read_design $params_file] topology params
    set ports  [::bhaws::${topology}::ports]
    set generator "bhaws schematic from [file tail $params_file]"

    # subcells first, each a schematic and symbol of its own
    set written {}
    if {[info commands ::bhaws::${topology}::subcells] ne ""} {
        dict for {subcell about} [::bhaws::${topology}::subcells $params] {
            lassign $about subcell_ports subcell_devices
            write_sch [file join $folder $subcell.sch] $subcell $subcell_devices $subcell_ports $generator
            write_sym [file join $folder $subcell.sym] $subcell $subcell_ports $generator
            lappend written [file join $folder $subcell.sch] [file join $folder $subcell.sym]
        }
    }

    set devices [::bhaws::${topology}::devices $params]
    write_sch [file join $folder $cell.sch] $cell $devices $ports $generator
    write_sym [file join $folder $cell.sym] $cell $ports $generator
    return [list {*}$written [file join $folder $cell.sch] [file join $folder $cell.sym]]
}
