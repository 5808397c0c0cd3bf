# ==============================================================================
# lut.tcl    gm/ID tables from ngspice sweeps
# ==============================================================================

namespace eval ::bhaws::lut {

    # Default lengths and body-source grids of each device; the nfet grid
    # reaches past the cascode's own VSB of about 0.45 V.
    variable devices {
        sky130_fd_pr__nfet_01v8 {
            polarity  n
            lengths   {0.15 0.25 0.5 1.0}
            vsb       {0 0.15 0.3 0.45 0.6 0.8}
        }
        sky130_fd_pr__pfet_01v8 {
            polarity  p
            lengths   {0.15 0.25 0.5 1.0}
            vsb       {0 0.2 0.4}
        }
    }
    variable processes {tt ss ff sf fs}
    variable room_temperature 27

    # grids, in magnitudes
    variable vds_grid {0.05 0.1 0.15 0.2 0.3 0.4 0.5 0.6 0.7 0.8 1.0 1.2 1.5 1.8}
    variable vgs_from 0.1
    variable vgs_to   1.8
    variable vgs_step 0.025

    # The reference is one finger inside a multi-finger device, whose drain
    # and source diffusions are each shared with a neighbour. The 0.29 um
    # diffusion length is the one the kit's schematic symbols use, so that
    # the tables and the written schematics count the same junctions.
    variable finger_width     5.0
    variable diffusion_length 0.29

    # analyses
    variable ac_frequency      1e6
    variable noise_frequencies {1e6 1e8}
    variable boltzmann         1.380649e-23

    # columns and units
    variable columns {
        l        um
        vds      V
        vsb      V
        vgs      V
        id_w     uA/um
        gm_id    1/V
        gm_gds   1
        gmb_gm   1
        ft       GHz
        cgg      fF/um
        cgs      fF/um
        cgd      fF/um
        cdg      fF/um
        cdd      fF/um
        vth      V
        vdsat    V
        gamma    1
        flicker  A2/um
    }

    # fields of a raw point, in the order that points returns them
    variable point_fields {l vds vsb vgs id gm gds gsum cgg cgs cgd cdg cdd vth vdsat noise_low noise_high}

    # header keys of a table file
    variable header_keys {kit library device corner finger signs analyses noise command grid_l grid_vds grid_vsb grid_vgs points}

    # file of a run's printed figures, in its run folder
    variable values_file values.txt

    variable cache [dict create]
    variable minimum_lengths [dict create]
    variable progress stdout
    variable finished 0
    variable made     [dict create]
    variable claimed  {}
}

# ------------------------------------------------------------------------------
# errors
# ------------------------------------------------------------------------------

proc ::bhaws::lut::fail {message} {
    return -code error -errorcode {BHAWS LUT} $message
}

# ------------------------------------------------------------------------------
# names
# ------------------------------------------------------------------------------

# Full model name of a device, from it or from the name without the
# library prefix.
proc ::bhaws::lut::device_name {name} {
    variable devices
    foreach full [list $name sky130_fd_pr__$name] {
        if {[dict exists $devices $full]} {
            return $full
        }
    }
    fail "unknown device '$name'; known: [join [dict keys $devices] {, }]"
}

proc ::bhaws::lut::pdk_root {} {
    global env
    if {[info exists env(PDK_ROOT)] && $env(PDK_ROOT) ne ""} {
        return $env(PDK_ROOT)
    }
    return /opt/pdk
}

# Model library of a kit under PDK_ROOT.
proc ::bhaws::lut::library {kit} {
    set root [pdk_root]
    if {$kit eq "" || ![file isdirectory [file join $root $kit]]} {
        fail "kit '$kit' is not under PDK_ROOT ($root)"
    }
    set file [file join $root $kit libs.tech combined sky130.lib.spice]
    if {![file readable $file]} {
        fail "kit '$kit' has no model library libs.tech/combined/sky130.lib.spice"
    }
    return $file
}

# Shortest length of a device in um: the least lmin of the bins of the
# model that the device's subcircuit in the kit's continuous models uses.
proc ::bhaws::lut::minimum_length {device library} {
    variable minimum_lengths
    set key $library/$device
    if {[dict exists $minimum_lengths $key]} {
        return [dict get $minimum_lengths $key]
    }
    set file [file join [file dirname $library] continuous models_fet.spice]
    if {![file readable $file]} {
        fail "the kit has no model file $file, which gives the shortest length of $device"
    }
    set channel [open $file r]
    set text [::read $channel]
    close $channel
    if {![regexp -line "^M$device\\s+\\S+\\s+\\S+\\s+\\S+\\s+\\S+\\s+(\\S+)" $text -> model]} {
        fail "$file has no subcircuit of $device with its model"
    }
    set shortest ""
    set inside 0
    foreach line [split $text \n] {
        if {[regexp {^\.model\s+(\S+)} $line -> name]} {
            set inside [expr {[string match $model.* $name] && [string is integer -strict [string range $name [string length $model.] end]]}]
        }
        if {$inside && [regexp {\mlmin\s*=\s*(\S+)} $line -> value]} {
            if {![::bhaws::ngspice::finite $value]} {
                fail "$file: lmin '$value' of a bin of $model is not a number"
            }
            set micrometres [expr {$value * 1e6}]
            if {$shortest eq "" || $micrometres < $shortest} {
                set shortest $micrometres
            }
            set inside 0
        }
    }
    if {$shortest eq ""} {
        fail "$file gives no lmin of the bins of $model, the model of $device"
    }
    set shortest [format %.6g $shortest]
    dict set minimum_lengths $key $shortest
    return $shortest
}

# Corner name -> {process P temp T}: a corner of a limits file, or one of
# the kit's process corners at room temperature.
proc ::bhaws::lut::corner {name named library} {
    variable processes
    variable room_temperature
    if {[dict exists $named $name]} {
        set corner [dict create process [dict get $named $name process] temp [dict get $named $name temp]]
    } elseif {$name in $processes} {
        set corner [dict create process $name temp $room_temperature]
    } else {
        set known [lsort -unique [concat [dict keys $named] $processes]]
        fail "unknown corner '$name'; known: [join $known {, }]"
    }

    # the process must be a section of the library
    set process [dict get $corner process]
    set text [::bhaws::ngspice::read_file $library]
    if {![regexp -line "^\\.lib\\s+[regsub -all {\W} $process {\\&}]\\s*$" $text]} {
        fail "corner '$name': process '$process' is not a section of $library"
    }
    return $corner
}

# ------------------------------------------------------------------------------
# grids
# ------------------------------------------------------------------------------

proc ::bhaws::lut::default_vgs {} {
    variable vgs_from
    variable vgs_to
    variable vgs_step
    set count [expr {int(round(($vgs_to - $vgs_from) / $vgs_step))}]
    set values {}
    for {set step 0} {$step <= $count} {incr step} {
        lappend values [format %.6g [expr {$vgs_from + $step * $vgs_step}]]
    }
    return $values
}

# A grid is a non-empty list of numbers, rising, none below the floor;
# inclusive says whether the floor itself is allowed.
proc ::bhaws::lut::check_grid {name values floor inclusive} {
    if {[llength $values] == 0} {
        fail "$name grid is empty"
    }
    set last ""
    foreach value $values {
        if {![::bhaws::ngspice::finite $value]} {
            fail "$name value '$value' is not a number"
        }
        if {$value < $floor || (!$inclusive && $value == $floor)} {
            fail "$name value $value is [expr {$inclusive ? "below" : "not above"}] $floor"
        }
        if {$last ne "" && $value <= $last} {
            fail "$name grid does not rise at $value"
        }
        set last $value
    }
    return $values
}

# ------------------------------------------------------------------------------
# deck
# ------------------------------------------------------------------------------

# AD (= AS) in um2 and PD (= PS) in um of the reference finger.
proc ::bhaws::lut::finger_geometry {} {
    variable finger_width
    variable diffusion_length
    return [list [format %.6g [expr {$finger_width * $diffusion_length / 2}]] \
        [format %.6g [expr {$finger_width + $diffusion_length}]]]
}

# Each length has three copies of the device on the shared bias. Each copy
# is driven at one terminal by an AC source and sensed at the others by
# zero-volt sources, so that one AC run gives the terminal conductances and
# the capacitances of every length; the copies driven at the gate carry the
# drain noise, sensed by unit transresistances in series, and the noise
# analysis gives each copy's part of it. The length is written as a number,
# as in a netlist: at the ss and ff corners the kit picks a length bin's
# corner parameters by the length's rounding, and with HSPICE compatibility
# a length from a parameter falls into the bin below a written one (ID of
# nfet_01v8 at L 0.25 um, ff, -40 C, VGS 0.7 V, VDS 0.6 V and VSB 0.3 V:
# 1.256 against 1.011 uA).
proc ::bhaws::lut::deck {device corner library grid} {
    variable values_file
    variable devices
    variable finger_width
    variable ac_frequency
    variable noise_frequencies
    set polarity [dict get $devices $device polarity]
    set sign     [expr {$polarity eq "n" ? "" : "-"}]
    set bulk     [expr {$polarity eq "n" ? "-" : ""}]
    set process  [dict get $corner process]
    set temp     [dict get $corner temp]
    set model    [model_name $device]
    lassign [finger_geometry] area perimeter
    lassign $noise_frequencies low high
    set lengths  [dict get $grid l]
    set count    [llength $lengths]

    set lines [list \
        "* bhaws lut: $device, process $process, $temp C, L [join $lengths { }] um" \
        ".lib $library $process" \
        ".temp $temp" \
        "" \
        "* bias shared by every copy" \
        "vgate   g      0      dc 0" \
        "vdrain  d      0      dc 0" \
        "vbulk   b      0      dc 0"]
    set index 0
    foreach length $lengths {
        incr index
        set geometry "l=$length w=$finger_width nf=1 ad=$area as=$area pd=$perimeter ps=$perimeter"
        set noise_from [expr {$index == 1 ? "0" : "noise[expr {$index - 1}]"}]
        set noise_to   [expr {$index == $count ? "noise" : "noise$index"}]
        lappend lines \
            "" \
            "* L $length um driven at the gate: gm, Cgg, Cdg and drain noise" \
            "vgg$index   gg$index   g      dc 0 ac 1" \
            "vgd$index   dg$index   d      dc 0" \
            "xg$index    dg$index   gg$index   0      b      $device $geometry" \
            "hnoise$index [format %-6s $noise_to] [format %-6s $noise_from] vgd$index 1" \
            "" \
            "* L $length um driven at the drain: gds, Cgd and Cdd" \
            "vdg$index   gd$index   g      dc 0" \
            "vdd$index   dd$index   d      dc 0 ac 1" \
            "xd$index    dd$index   gd$index   0      b      $device $geometry" \
            "" \
            "* L $length um driven at the source: gm + gds + gmb and Cgs" \
            "vsg$index   gs$index   g      dc 0" \
            "vsd$index   sd$index   d      dc 0" \
            "vss$index   ss$index   0      dc 0 ac 1" \
            "xs$index    sd$index   gs$index   ss$index   b      $device $geometry"
    }

    # One print per point gives every length's branch currents, real and
    # imaginary; a let per figure would take twice the time. The model's
    # values and the noise of each length follow on the point's line. Both
    # go to a file in the run folder, apart from the analyses' messages.
    set printed {}
    set echoed  {}
    for {set index 1} {$index <= $count} {incr index} {
        foreach source {vgd vgg vdd vdg vsd vsg} {
            lappend printed $source$index#branch
        }
        foreach value {id vth vdsat} {
            lappend echoed "\$&@m.xg$index.$model\[$value\]"
        }
        lappend echoed "\$&onoise.m.xg$index.$model"
    }
    lappend lines \
        "" \
        ".control" \
        "set num_threads=1" \
        "" \
        "foreach vds [dict get $grid vds]" \
        "  alter vdrain dc = $sign\$vds" \
        "  foreach vsb [dict get $grid vsb]" \
        "    alter vbulk dc = $bulk\$vsb" \
        "    foreach vgs [dict get $grid vgs]" \
        "      alter vgate dc = $sign\$vgs" \
        "" \
        "      ac lin 1 $ac_frequency $ac_frequency" \
        "      print [join $printed { }] >> $values_file" \
        "" \
        "      noise v(noise) vgg1 lin 2 $low $high 1" \
        "      setplot previous" \
        "      echo lut_point \$vds \$vsb \$vgs [join $echoed { }] >> $values_file" \
        "      destroy all" \
        "    end" \
        "  end" \
        "end" \
        ".endc" \
        ".end"
    return [join $lines \n]\n
}

# ------------------------------------------------------------------------------
# points
# ------------------------------------------------------------------------------

# A field ngspice printed, as a finite double, or an error naming it.
proc ::bhaws::lut::number {value what} {
    if {![string is double -strict $value] || [catch {expr {abs($value) <= 1.7976931348623157e308}} finite] || !$finite} {
        fail "$what is '$value', not a number"
    }
    return [expr {double($value)}]
}

# Raw points of one run's output, in the table's order: each bias point
# of the grid in sweep order, its printed values before its lut_point line.
# The loop is written for speed: a run of four lengths prints some 7 MB.
proc ::bhaws::lut::points {output grid} {
    variable ac_frequency
    set lengths [dict get $grid l]
    set count   [llength $lengths]
    set omega   [expr {2 * acos(-1) * $ac_frequency}]
    set expected {}
    foreach vds [dict get $grid vds] {
        foreach vsb [dict get $grid vsb] {
            foreach vgs [dict get $grid vgs] {
                lappend expected [list $vds $vsb $vgs]
            }
        }
    }

    # printed currents of each length
    set names {}
    for {set index 1} {$index <= $count} {incr index} {
        lappend names [list vgd$index#branch vgg$index#branch vdd$index#branch \
            vdg$index#branch vsd$index#branch vsg$index#branch]
    }

    set by_length [lrepeat $count {}]
    set printed [dict create]
    set done 0
    foreach line [split $output \n] {
        set at [string first " = " $line]
        if {$at > 0} {
            dict set printed [string range $line 0 $at-1] [string range $line $at+3 end]
            continue
        }
        if {![string match lut_* $line]} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] ne "lut_point" || [llength $words] != 4 + 5 * $count} {
            fail "cannot read the line '$line'"
        }
        set where [lrange $words 1 3]
        set want  [lindex $expected $done]
        if {$want eq ""} {
            fail "more points than the grid has"
        }
        foreach value $where grid_value $want {
            if {abs([number $value "point '$where': grid value"] - $grid_value) > 1e-9} {
                fail "point '$where' is out of sweep order; expected '$want'"
            }
        }

        # one raw point per length
        for {set index 0} {$index < $count} {incr index} {
            set values {}
            set fields {}
            foreach name [lindex $names $index] {
                if {![dict exists $printed $name]} {
                    fail "point '$where' printed no $name"
                }
                set value [split [dict get $printed $name] ,]
                if {[llength $value] != 2} {
                    fail "point '$where' has $name '[join $value ,]', not a complex number"
                }
                lappend values {*}$value
                lappend fields $name $name
            }
            set first [expr {4 + 5 * $index}]
            lappend values {*}[lrange $words $first [expr {$first + 4}]]
            lappend fields id vth vdsat noise_low noise_high

            # all fields at once, and one by one only to name a bad one
            if {[catch {lmap value $values {expr {abs($value) <= 1.7976931348623157e308 ? double($value) : "-"}}} numbers]
                    || "-" in $numbers} {
                foreach value $values name $fields {
                    number $value "point '$where': $name"
                }
            }
            lassign $numbers gd_re gd_im gg_re gg_im dd_re dd_im dg_re dg_im sd_re sd_im sg_re sg_im \
                id vth vdsat noise_low noise_high
            lset by_length $index end+1 [list [lindex $lengths $index] {*}$where $id \
                [expr {-$gd_re}] [expr {-$dd_re}] $sd_re \
                [expr {-$gg_im / $omega}] [expr {$sg_im / $omega}] [expr {$dg_im / $omega}] \
                [expr {$gd_im / $omega}] [expr {-$dd_im / $omega}] \
                $vth $vdsat $noise_low $noise_high]
        }
        set printed [dict create]
        incr done
    }
    if {$done != [llength $expected]} {
        fail "printed [expr {$done * $count}] of [expr {[llength $expected] * $count}] points"
    }
    return [concat {*}$by_length]
}

# Table row of a raw point: magnitudes, per um of width, noise split into
# a white part 4kT gamma gm and a flicker part K/f fitted at both
# frequencies, so that the row gives back both simulated densities.
proc ::bhaws::lut::row {point temp} {
    variable point_fields
    variable finger_width
    variable noise_frequencies
    variable boltzmann
    foreach name $point_fields value $point {
        set $name [expr {double($value)}]
    }
    lassign $noise_frequencies low high
    set id [expr {abs($id)}]
    set width $finger_width
    set kt4 [expr {4 * $boltzmann * ($temp + 273.15)}]
    set density_low  [expr {$noise_low ** 2}]
    set density_high [expr {$noise_high ** 2}]
    try {
        set white   [expr {($density_high * $high - $density_low * $low) / ($high - $low)}]
        set flicker [expr {($density_low - $density_high) * $low * $high / ($high - $low)}]
        set values [list \
            [expr {1e6 * $id / $width}] \
            [expr {$gm / $id}] \
            [expr {$gm / $gds}] \
            [expr {($gsum - $gm - $gds) / $gm}] \
            [expr {$gm / (2 * acos(-1) * $cgg) / 1e9}] \
            [expr {1e15 * $cgg / $width}] \
            [expr {1e15 * $cgs / $width}] \
            [expr {1e15 * $cgd / $width}] \
            [expr {1e15 * $cdg / $width}] \
            [expr {1e15 * $cdd / $width}] \
            [expr {abs($vth)}] \
            [expr {abs($vdsat)}] \
            [expr {$white / ($kt4 * $gm)}] \
            [expr {$flicker / $width}]]
    } on error message {
        fail "point '[lrange $point 0 3]': $message"
    }
    set row [lrange $point 0 3]
    foreach value $values {
        lappend row [format %.6g $value]
    }
    return $row
}

# ------------------------------------------------------------------------------
# table files
# ------------------------------------------------------------------------------

proc ::bhaws::lut::table_file {folder device corner} {
    return [file join $folder $device $corner.tsv]
}

proc ::bhaws::lut::header_line {key value} {
    return [format "# %-10s %s" $key $value]
}

# A table is written beside its file and read back whole; the build
# renames it into place only once every table of the build has been, so
# that a failed, garbled or stopped build leaves the old tables as they
# were. Rows are lists of fields or tab-joined lines.
proc ::bhaws::lut::write_partial {file header rows} {
    variable columns
    set lines [list \
        "# [string repeat = 78]" \
        "# [file tail $file]    gm/ID table, written by bhaws lut build; do not edit" \
        "# [string repeat = 78]"]
    foreach {key value} $header {
        lappend lines [header_line $key $value]
    }
    set names {}
    foreach {name unit} $columns {
        lappend names "$name\[$unit\]"
    }
    lappend lines [join $names \t]
    foreach row $rows {
        lappend lines [join $row \t]
    }
    file mkdir [file dirname $file]
    set partial $file.partial
    set channel [open $partial w]
    puts $channel [join $lines \n]
    close $channel
    try {
        set table [read $partial]
        if {[llength [dict get $table rows]] != [llength $rows]} {
            fail "$partial reads back [llength [dict get $table rows]] of [llength $rows] rows"
        }
    } on error message {
        file delete $partial
        fail "$file is left as it was: $message"
    }
    return $partial
}

# ------------------------------------------------------------------------------
# build
# ------------------------------------------------------------------------------

# Options {option value} over their defaults. An option given twice, a
# value that is no Tcl list, and an empty list of corners, crossings or
# supplies, which would read as every one, are errors; they go through
# fail, so that each command keeps its code.
proc ::bhaws::lut::option_values {args_list defaults {fail ::bhaws::lut::fail}} {
    set options $defaults
    if {[llength $args_list] % 2} {
        {*}$fail "options come in pairs; got '$args_list'"
    }
    set given {}
    foreach {option value} $args_list {
        if {![dict exists $defaults $option]} {
            {*}$fail "unknown option '$option'; known: [join [dict keys $defaults] {, }]"
        }
        if {$option in $given} {
            {*}$fail "option $option is given twice"
        }
        lappend given $option
        option_value $option $value $fail
        dict set options $option $value
    }
    return $options
}

# Options of a table {option value|flag}, in any order; a flag given has
# the value 1. The errors are those of option_values.
proc ::bhaws::lut::flag_option_values {options words fail} {
    set values [dict create]
    for {set index 0} {$index < [llength $words]} {incr index} {
        set option [lindex $words $index]
        if {![dict exists $options $option]} {
            {*}$fail "unknown option '$option'; known: [join [dict keys $options] {, }]"
        }
        if {[dict exists $values $option]} {
            {*}$fail "option $option is given twice"
        }
        if {[dict get $options $option] eq "flag"} {
            dict set values $option 1
            continue
        }
        if {$index + 1 >= [llength $words]} {
            {*}$fail "option $option has no value"
        }
        set value [lindex $words [incr index]]
        option_value $option $value $fail
        dict set values $option $value
    }
    return $values
}

proc ::bhaws::lut::option_value {option value fail} {
    if {![string is list $value]} {
        {*}$fail "option $option: '$value' is not a list"
    }
    if {$option in {-corners -crossings -supplies} && [llength $value] == 0} {
        {*}$fail "option $option is empty; leave it out for every one"
    }
}

# Corners of the limits files and the names asked for by -corners, all of
# them where it is empty.
proc ::bhaws::lut::corner_names {options} {
    set named [::bhaws::limits::corners [dict get $options -limits]]
    set names [dict get $options -corners]
    if {$names eq ""} {
        set names [dict keys $named]
    }
    if {[llength $names] == 0} {
        fail "no corners given and no limits file names any"
    }
    return [list $named $names]
}

# Runs at a time: -j, or the number of cores.
proc ::bhaws::lut::workers {options} {
    if {[dict get $options -j] ne ""} {
        return [dict get $options -j]
    }
    return [worker_count]
}

proc ::bhaws::lut::worker_count {} {
    if {[catch {exec nproc} count] || ![string is integer -strict $count] || $count < 1} {
        fail "cannot count the cores (nproc: $count)"
    }
    return $count
}

proc ::bhaws::lut::report {line} {
    variable progress
    if {$progress ne ""} {
        puts $progress $line
        flush $progress
    }
}

# As each run ends, its rows are made while the other runs go on, and a
# progress line is printed; an error here fails the run.
proc ::bhaws::lut::run_end {plans total key status} {
    variable values_file
    variable finished
    variable made
    incr finished
    set plan [dict get $plans $key]
    set line "lut: [dict get $plan device] at [dict get $plan name], L [join [dict get $plan grid l] { }] um"
    if {$status ne "ok"} {
        report "$line failed ($finished of $total)"
        return
    }
    try {
        set grid   [dict get $plan grid]
        set output [::bhaws::ngspice::read_file [file join [dict get $plan folder] $values_file]]
        set points [points $output $grid]
        set block  [expr {[llength $points] / [llength [dict get $grid l]]}]
        set blocks [dict create]
        set index  0
        foreach length [dict get $grid l] {
            set rows {}
            foreach point [lrange $points [expr {$index * $block}] [expr {($index + 1) * $block - 1}]] {
                lappend rows [row $point [dict get $plan temp]]
            }
            dict set blocks $length $rows
            incr index
        }
        dict set made $key [write_partial [dict get $plan file] {*}[table_of $plan $blocks]]
    } on error message {
        report "$line failed ($finished of $total)"
        return -code error $message
    }
    report "$line done ($finished of $total)"
}

# Instance model of a device, as the kit's subcircuit names it.
proc ::bhaws::lut::model_name {device} {
    return "msky130_fd_pr__[regsub {^sky130_fd_pr__} $device {}]"
}

# Index of a value in a list of numbers, or -1.
proc ::bhaws::lut::grid_index {values value} {
    set index 0
    foreach at $values {
        if {abs($at - $value) <= 1e-9} {
            return $index
        }
        incr index
    }
    return -1
}

proc ::bhaws::lut::same_grid {one other} {
    if {[llength $one] != [llength $other]} {
        return 0
    }
    foreach a $one b $other {
        if {![::bhaws::ngspice::finite $a] || abs($a - $b) > 1e-9} {
            return 0
        }
    }
    return 1
}

# Header of a table of a build, without its command, lengths and count.
proc ::bhaws::lut::fixed_header {kit device name corner library grid} {
    variable devices
    variable finger_width
    variable ac_frequency
    variable noise_frequencies
    lassign [finger_geometry] area perimeter
    set polarity [dict get $devices $device polarity]
    return [list \
        kit      $kit \
        library  "$library section [dict get $corner process]" \
        device   $device \
        corner   "$name: process [dict get $corner process], [dict get $corner temp] C" \
        finger   "w $finger_width um, nf 1, ad as $area um2, pd ps $perimeter um (diffusions shared with neighbours)" \
        signs    [expr {$polarity eq "n" ? "as simulated" : "magnitudes: vgs, vds and vsb are -VGS, -VDS and VBS; id_w, vth and vdsat are magnitudes"}] \
        analyses "ac at $ac_frequency Hz for conductances and capacitances; noise at [join $noise_frequencies { and }] Hz" \
        noise    "drain current noise S(f) = 4 k T gamma gm + flicker w / f, fitted at both noise frequencies" \
        grid_vds [dict get $grid vds] \
        grid_vsb [dict get $grid vsb] \
        grid_vgs [dict get $grid vgs]]
}

# What the table a build replaces gives it: the lengths it holds that the
# build does not sweep, kept as their lines where its header matches the
# build's and swept again where it does not. A table that cannot be read
# holds nothing to keep.
proc ::bhaws::lut::previous {file fixed lengths} {
    set nothing [dict create kept {} sweep {} note ""]
    if {![file exists $file]} {
        return $nothing
    }
    try {
        set table [read $file]
    } trap {BHAWS LUT} message {
        return [dict replace $nothing note "$file cannot be read and is replaced ($message)"]
    }
    set others {}
    foreach length [dict get $table grid l] {
        if {[grid_index $lengths $length] < 0} {
            lappend others $length
        }
    }
    if {[llength $others] == 0} {
        return $nothing
    }
    set header [dict get $table header]
    foreach {key value} $fixed {
        set same [expr {[string match grid_* $key] ? [same_grid [dict get $header $key] $value]
                                                    : [dict get $header $key] eq $value}]
        if {!$same} {
            return [dict replace $nothing sweep $others \
                note "L [join $others { }] um of $file swept again: its $key differs from the build's"]
        }
    }

    # the kept lengths' lines, in blocks of one length
    set lines [split [string trimright [::bhaws::ngspice::read_file $file] \n] \n]
    set first [lsearch -not -glob $lines #*]
    set data  [lrange $lines [expr {$first + 1}] end]
    set grid  [dict get $table grid]
    set block [expr {[llength [dict get $grid vds]] * [llength [dict get $grid vsb]] * [llength [dict get $grid vgs]]}]
    set kept  [dict create]
    set index 0
    foreach length [dict get $grid l] {
        if {$length in $others} {
            dict set kept $length [lrange $data [expr {$index * $block}] [expr {($index + 1) * $block - 1}]]
        }
        incr index
    }
    return [dict replace $nothing kept $kept note "L [join $others { }] um kept from $file"]
}

# Header and rows of a table from a run's blocks of rows by length and
# the blocks kept from the table it replaces.
proc ::bhaws::lut::table_of {plan blocks} {
    variable header_keys
    set blocks  [dict merge [dict get $plan kept] $blocks]
    set lengths [lsort -real [dict keys $blocks]]
    set rows {}
    foreach length $lengths {
        lappend rows {*}[dict get $blocks $length]
    }
    set command [dict get $plan command]
    if {[dict size [dict get $plan kept]] > 0} {
        append command "; L [join [lsort -real [dict keys [dict get $plan kept]]] { }] um kept from the table before"
    }
    set header [dict merge [dict get $plan fixed] [dict create command $command grid_l $lengths points [llength $rows]]]
    return [list [concat {*}[lmap key $header_keys {list $key [dict get $header $key]}]] $rows]
}

proc ::bhaws::lut::build {args} {
    variable devices
    variable vds_grid
    variable finished
    variable made
    variable values_file
    set options [option_values $args [dict create \
        -device  [dict keys $devices] \
        -L       "" \
        -corners "" \
        -vds     $vds_grid \
        -vsb     "" \
        -vgs     [default_vgs] \
        -kit     sky130A \
        -limits  [lsort [glob -nocomplain signoff/*.limits.toml]] \
        -o       lut \
        -runs    [file join runs lut] \
        -j       ""]]

    # kit, corners and devices
    set library [library [dict get $options -kit]]
    lassign [corner_names $options] named corner_names
    set corners [dict create]
    foreach name $corner_names {
        dict set corners $name [corner $name $named $library]
    }
    set device_names {}
    foreach name [dict get $options -device] {
        lappend device_names [device_name $name]
    }
    if {[llength $device_names] == 0} {
        fail "no device given"
    }
    set workers [workers $options]

    # One run per device and corner, with every length. Each run folder is
    # held from before its old values are cleared until its table is in
    # place, and let go however the build ends.
    set jobs  {}
    set plans [dict create]
    try {
        foreach device $device_names {
            set grid [dict create \
                l   [dict get $options -L] \
                vds [dict get $options -vds] \
                vsb [dict get $options -vsb] \
                vgs [dict get $options -vgs]]
            foreach {key field} {l lengths vsb vsb} {
                if {[dict get $grid $key] eq ""} {
                    dict set grid $key [dict get $devices $device $field]
                }
            }
            check_grid L   [dict get $grid l]   0 0
            set shortest [minimum_length $device $library]
            foreach length [dict get $grid l] {
                if {$length < $shortest * (1 - 1e-9)} {
                    fail "L $length um of $device is below the kit's shortest length, $shortest um"
                }
            }
            check_grid VDS [dict get $grid vds] 0 0
            check_grid VSB [dict get $grid vsb] 0 1
            check_grid VGS [dict get $grid vgs] 0 1
            foreach name $corner_names {
                set key    $device/$name
                set corner [dict get $corners $name]
                set file   [table_file [dict get $options -o] $device $name]
                set folder [file join [dict get $options -runs] $device $name]
                claim $folder $device $name
                file delete $file.partial [file join $folder $values_file]
                set fixed  [fixed_header [dict get $options -kit] $device $name $corner $library $grid]
                set old    [previous $file $fixed [dict get $grid l]]
                if {[dict get $old note] ne ""} {
                    report "lut: [dict get $old note]"
                }
                set swept [dict replace $grid l [lsort -real [concat [dict get $grid l] [dict get $old sweep]]]]
                dict set plans $key [dict create device $device name $name file $file folder $folder \
                    temp [dict get $corner temp] fixed $fixed grid $swept kept [dict get $old kept] \
                    command "bhaws lut build $args"]
                lappend jobs [list $key $folder [deck $device $corner $library $swept]]
            }
        }

        # runs, each table written beside its file as its run ends
        set finished 0
        set made [dict create]
        try {
            ::bhaws::ngspice::run_all $jobs $workers {} [list ::bhaws::lut::run_end $plans [llength $jobs]]
        } trap {BHAWS NGSPICE} message {
            foreach partial [dict values $made] {
                file delete $partial
            }
            fail $message
        }
        set written {}
        dict for {key plan} $plans {
            file rename -force [dict get $made $key] [dict get $plan file]
            lappend written [dict get $plan file]
        }
        return $written
    } finally {
        release
    }
}

# ------------------------------------------------------------------------------
# one build per table
# ------------------------------------------------------------------------------

# A build holds each run folder by a file FOLDER.lock that names its
# process; a second build refuses at once while that process lives. A lock
# whose process has ended, as after an interrupt, is taken over. A refusal
# releases what this build had claimed.
proc ::bhaws::lut::claim {folder device corner} {
    variable claimed
    set lock $folder.lock
    file mkdir [file dirname $lock]
    for {set attempt 0} {$attempt < 2} {incr attempt} {
        if {![catch {open $lock {WRONLY CREAT EXCL}} channel]} {
            puts $channel [pid]
            close $channel
            lappend claimed $lock
            return
        }
        set holder ""
        catch {
            set reader [open $lock r]
            set holder [string trim [::read $reader]]
            close $reader
        }
        if {[string is integer -strict $holder] && [file isdirectory /proc/$holder]} {
            release
            fail "another build (process $holder) holds the table of $device at $corner through $lock; nothing was started"
        }
        file delete $lock
    }
    release
    fail "cannot claim $lock for the table of $device at $corner"
}

proc ::bhaws::lut::release {} {
    variable claimed
    foreach lock $claimed {
        file delete $lock
    }
    set claimed {}
}

# ------------------------------------------------------------------------------
# reading
# ------------------------------------------------------------------------------

# A table as a dict: file, header, grid (l vds vsb vgs), columns and rows
# in sweep order, every field a double. Anything short or garbled fails.
proc ::bhaws::lut::read {file} {
    variable columns
    variable header_keys
    if {![file readable $file]} {
        fail "no table $file"
    }
    set text [::bhaws::ngspice::read_file $file]

    # header
    set lines  [split [string trimright $text \n] \n]
    set header [dict create]
    set number 0
    foreach line $lines {
        if {[string index $line 0] ne "#"} {
            break
        }
        incr number
        if {[regexp {^# (\w+)\s+(.*)$} $line -> key value] && $key in $header_keys} {
            dict set header $key $value
        }
    }
    foreach key $header_keys {
        if {![dict exists $header $key]} {
            fail "$file: the header has no $key line"
        }
    }
    set grid [dict create]
    foreach axis {l vds vsb vgs} {
        set values [dict get $header grid_$axis]
        try {
            check_grid $axis $values -1e9 1
        } trap {BHAWS LUT} message {
            fail "$file: $message"
        }
        dict set grid $axis $values
    }

    # column line
    set names [split [lindex $lines $number] \t]
    incr number
    set expected {}
    foreach {name unit} $columns {
        lappend expected "$name\[$unit\]"
    }
    foreach column $expected {
        if {$column ni $names} {
            fail "$file: no column $column"
        }
    }
    if {$names ne $expected} {
        fail "$file: the columns are not in the order [join $expected { }]"
    }

    # rows, at the grid points in sweep order
    set count [expr {[llength [dict get $grid l]] * [llength [dict get $grid vds]]
                     * [llength [dict get $grid vsb]] * [llength [dict get $grid vgs]]}]
    if {[dict get $header points] ne $count} {
        fail "$file: the header counts [dict get $header points] points, the grid $count"
    }
    set rows {}
    foreach l [dict get $grid l] {
        foreach vds [dict get $grid vds] {
            foreach vsb [dict get $grid vsb] {
                foreach vgs [dict get $grid vgs] {
                    set line [lindex $lines $number]
                    incr number
                    if {$number > [llength $lines]} {
                        fail "$file: [llength $rows] of $count rows; the table is cut short"
                    }
                    set fields [split $line \t]
                    if {[llength $fields] != [llength $expected]} {
                        fail "$file line $number: [llength $fields] fields, not [llength $expected]"
                    }
                    if {[catch {lmap field $fields {expr {abs($field) <= 1.7976931348623157e308 ? double($field) : "-"}}} row]
                            || "-" in $row} {
                        foreach field $fields column $expected {
                            number $field "$file line $number: $column"
                        }
                    }
                    foreach value [lrange $row 0 3] want [list $l $vds $vsb $vgs] {
                        if {abs($value - $want) > 1e-9} {
                            fail "$file line $number: not at the grid point $l $vds $vsb $vgs"
                        }
                    }
                    lappend rows $row
                }
            }
        }
    }
    if {$number != [llength $lines]} {
        fail "$file line [expr {$number + 1}]: more rows than the grid has"
    }
    set names {}
    foreach {name unit} $columns {
        lappend names $name
    }
    return [dict create file $file header $header grid $grid columns $names rows $rows]
}

# A table of lut/DEVICE/CORNER.tsv, read once while the file is unchanged.
proc ::bhaws::lut::table {device corner {folder lut}} {
    variable cache
    set device [device_name $device]
    set file [table_file $folder $device $corner]
    if {![file exists $file]} {
        set built [lsort [lmap path [glob -nocomplain -directory [file dirname $file] *.tsv] {file rootname [file tail $path]}]]
        set with [expr {[llength $built] ? "corners with tables of $device: [join $built {, }]" : "no corner has a table of $device"}]
        if {[catch {dict keys [::bhaws::limits::corners [glob -nocomplain signoff/*.limits.toml]]} known]} {
            fail "no table $file, and the project's corners cannot be read: $known"
        }

        # a corner that another device has tables of is known too
        lappend known {*}[lmap path [glob -nocomplain -directory $folder */*.tsv] {file rootname [file tail $path]}]
        if {$corner ni $known} {
            fail "unknown corner '$corner'; $with"
        }
        fail "no table of $device at $corner ($file); build it with bhaws lut build -device $device -corners $corner; $with"
    }
    set stamp [list [file mtime $file] [file size $file]]
    if {[dict exists $cache $file] && [dict get $cache $file stamp] eq $stamp} {
        return [dict get $cache $file table]
    }
    set table [read $file]
    dict set cache $file [dict create stamp $stamp table $table]
    return $table
}

# ------------------------------------------------------------------------------
# lookup
# ------------------------------------------------------------------------------

# Bracketing grid indices of value and the weight of the upper one; a grid
# value itself gives one index, so that a lookup there is exact.
proc ::bhaws::lut::bracket {values value name unit} {
    set last [expr {[llength $values] - 1}]
    if {$value < [lindex $values 0]} {
        fail "$name $value is below the table's smallest [lindex $values 0] $unit"
    }
    if {$value > [lindex $values end]} {
        fail "$name $value is above the table's largest [lindex $values end] $unit"
    }
    for {set index 0} {$index <= $last} {incr index} {
        set at [lindex $values $index]
        if {$value == $at} {
            return [list $index $index 0.0]
        }
        set next [lindex $values $index+1]
        if {$value < $next} {
            return [list $index [expr {$index + 1}] [expr {($value - $at) / ($next - $at)}]]
        }
    }
    fail "$name $value cannot be placed in the table"
}

# Column along VGS at one grid point of L, VDS and VSB, at a VGS or at a
# gm/ID. gm/ID is taken on the side of its peak towards strong inversion,
# at the lowest VGS that reaches it.
proc ::bhaws::lut::line_value {table column_index line by value} {
    set grid  [dict get $table grid]
    set vgs   [dict get $grid vgs]
    set count [llength $vgs]
    set rows  [lrange [dict get $table rows] [expr {$line * $count}] [expr {($line + 1) * $count - 1}]]
    set series {}
    foreach row $rows {
        lappend series [lindex $row $column_index]
    }
    if {$by eq "vgs"} {
        lassign [bracket $vgs $value VGS V] lower upper weight
        return [expr {[lindex $series $lower] + $weight * ([lindex $series $upper] - [lindex $series $lower])}]
    }

    # gm/ID
    set gm_id {}
    foreach row $rows {
        lappend gm_id [lindex $row 5]
    }
    lassign [lindex $rows 0] l vds vsb
    set where [format "at L %g um, VDS %g V, VSB %g V" $l $vds $vsb]
    set peak 0
    for {set index 1} {$index < $count} {incr index} {
        if {[lindex $gm_id $index] > [lindex $gm_id $peak]} {
            set peak $index
        }
    }
    set largest [lindex $gm_id $peak]
    if {$value > $largest} {
        fail "gm/ID $value is above the table's largest [format %.6g $largest] $where"
    }
    for {set index $peak} {$index < $count} {incr index} {
        set here [lindex $gm_id $index]
        if {$value == $here} {
            return [lindex $series $index]
        }
        if {$index + 1 < $count} {
            set next [lindex $gm_id $index+1]
            if {$here > $value && $value > $next} {
                set weight [expr {($here - $value) / ($here - $next)}]
                set lower [lindex $series $index]
                return [expr {$lower + $weight * ([lindex $series $index+1] - $lower)}]
            }
        }
    }
    set smallest [tcl::mathfunc::min {*}[lrange $gm_id $peak end]]
    fail "gm/ID $value is below the table's smallest [format %.6g $smallest] $where"
}

# Any column at a length of the table, at VDS and VSB and at one of gm/ID
# or VGS:
#   lookup $table id_w -l 0.15 -vds 0.6 -vsb 0 -gmid 12
proc ::bhaws::lut::lookup {table column args} {
    variable columns
    set options [option_values $args {-l "" -vds "" -vsb "" -gmid "" -vgs ""}]
    foreach option {-l -vds -vsb} {
        if {![::bhaws::ngspice::finite [dict get $options $option]]} {
            fail "lookup needs $option as a number, got '[dict get $options $option]'"
        }
    }
    set gmid [dict get $options -gmid]
    set vgs  [dict get $options -vgs]
    if {($gmid eq "") == ($vgs eq "")} {
        fail "lookup needs one of -gmid and -vgs"
    }
    set by    [expr {$gmid ne "" ? "gm_id" : "vgs"}]
    set value [expr {$gmid ne "" ? $gmid : $vgs}]
    if {![::bhaws::ngspice::finite $value]} {
        fail "lookup needs -$by as a number, got '$value'"
    }
    set index [lsearch -exact [dict get $table columns] $column]
    if {$index < 0} {
        fail "no column '$column'; columns: [join [dict get $table columns] {, }]"
    }

    # The kit's models are binned in length, so a value between two of the
    # table's lengths would mix bins: only its own lengths are looked up.
    set grid [dict get $table grid]
    if {[grid_index [dict get $grid l] [dict get $options -l]] < 0} {
        fail "L [dict get $options -l] um is not on the length grid [join [dict get $grid l] { }] um of [dict get $table file]; add it with bhaws lut build -L [dict get $options -l]"
    }

    # bracketing lines of L, VDS and VSB
    set brackets {}
    foreach axis {l vds vsb} name {L VDS VSB} unit {um V V} {
        lappend brackets [bracket [dict get $grid $axis] [dict get $options -$axis] $name $unit]
    }
    set count_vds [llength [dict get $grid vds]]
    set count_vsb [llength [dict get $grid vsb]]

    # weighted sum over the corners of the cell
    set total 0.0
    foreach corner_l [corner_weights [lindex $brackets 0]] {
        foreach corner_vds [corner_weights [lindex $brackets 1]] {
            foreach corner_vsb [corner_weights [lindex $brackets 2]] {
                lassign $corner_l il wl
                lassign $corner_vds ids wds
                lassign $corner_vsb isb wsb
                set line [expr {($il * $count_vds + $ids) * $count_vsb + $isb}]
                set total [expr {$total + $wl * $wds * $wsb * [line_value $table $index $line $by $value]}]
            }
        }
    }
    return $total
}

# {index weight} pairs of a bracket, leaving out zero weights.
proc ::bhaws::lut::corner_weights {bracket} {
    lassign $bracket lower upper weight
    if {$lower == $upper} {
        return [list [list $lower 1.0]]
    }
    set pairs {}
    if {$weight < 1.0} {
        lappend pairs [list $lower [expr {1.0 - $weight}]]
    }
    if {$weight > 0.0} {
        lappend pairs [list $upper $weight]
    }
    return $pairs
}

# ------------------------------------------------------------------------------
# commands
# ------------------------------------------------------------------------------

#   bhaws lut build ?options?
#   bhaws lut lookup -device D -corner C -L L -vds V -vsb V -gmid G|-vgs V COLUMN ...
proc ::bhaws::lut::usage {} {
    return "usage: bhaws lut build ?options? | bhaws lut resistors ?options? | bhaws lut lookup options COLUMN ..."
}

proc ::bhaws::lut::command {args} {
    set verb [lindex $args 0]
    set rest [lrange $args 1 end]
    switch -- $verb {
        build {
            return [build {*}$rest]
        }
        resistors {
            return [::bhaws::resistor::build {*}$rest]
        }
        lookup {
            set known {-device -corner -L -vds -vsb -gmid -vgs -dir}
            set pairs {}
            while {[string match -* [lindex $rest 0]]} {
                if {[lindex $rest 0] ni $known || [llength $rest] < 2} {
                    fail "lookup option '[lindex $rest 0]' is unknown or has no value; known: [join $known {, }]"
                }
                lappend pairs {*}[lrange $rest 0 1]
                set rest [lrange $rest 2 end]
            }
            if {[llength $rest] == 0} {
                fail "lookup names no column"
            }
            set options [option_values $pairs {-device "" -corner "" -L "" -vds "" -vsb "" -gmid "" -vgs "" -dir lut}]
            set table [table [dict get $options -device] [dict get $options -corner] [dict get $options -dir]]
            set query [list -l [dict get $options -L] -vds [dict get $options -vds] -vsb [dict get $options -vsb]]
            foreach option {-gmid -vgs} {
                if {[dict get $options $option] ne ""} {
                    lappend query $option [dict get $options $option]
                }
            }
            set lines {}
            foreach column $rest {
                lappend lines "$column = [format %.6g [lookup $table $column {*}$query]]"
            }
            return $lines
        }
        default {
            fail [usage]
        }
    }
}
