# ==============================================================================
# datasheet.tcl    datasheet of a block from its sign-off run
# ==============================================================================

package require json
package require sha256

namespace eval ::bhaws::datasheet {

    # options: value, or flag for one without a value
    variable options {
        -run    value
        -doc    value
        -model  value
        -check  flag
    }

    # printed decimals of each unit, and the unit as printed
    variable units {
        dB   {2 dB}
        MHz  {1 MHz}
        mA   {2 mA}
        V    {3 V}
        um2  {0 \u00b5m\u00b2}
        fF   {1 fF}
    }

    # headings of the conditions of a window row: heading, scale, decimals
    # The degree sign is an escape: a source file is read in the system
    # encoding, which is not UTF-8 under an empty environment.
    variable conditions [dict create \
        vdd           {{VDD (V)}              1     2} \
        offset        {{Driver offset (mV)}   1000  0} \
        temp          [list "Temperature (\u00b0C)" 1 0] \
        driver_level  {{Fixed driver (V)}     1     4}]

    # measurement code that the benches include
    variable measure_folder [file normalize [file join [file dirname [info script]] measure]]

    # columns of the model check file
    variable model_columns {figure unit model transistors difference tolerance verdict}

    # The plots agree with the run to this many units or this fraction of
    # the value, whichever is more; the plot runs sweep more coarsely.
    variable plot_tolerance {0.01 0.001}

    # plots: file suffix, data file, column, axis label
    variable plots {
        gain  ac.data     2  {|T| (dB)}
        s11   ac.data     3  {S11 (dB)}
        nf    noise.data  2  {NF (dB)}
    }

    # text of each block that has a datasheet
    variable blocks {
        ifamp {
            title {feedback cascode amplifier}
            pins {
                IN  {signal input, self-biased and DC-coupled to the source}
                OUT {output to the comparator's input and the pad}
                VDD {positive supply}
                VSS {ground and substrate}
            }
            description {
                {``ifamp`` is an inductorless, DC-coupled, resistive-feedback cascode amplifier in SKY130. Its signal path is one cascode, M1 in common source and M2 in common gate, with a load of a PMOS current source MP in parallel with a resistor RD to VDD. The feedback resistor Rfb returns OUT to IN, and a resistor Rx from IN to VSS divides the output's DC level down to the gate, which lifts the output and gives the cascode headroom.}
                {The bias is made inside the block. A reference resistor into a diode-connected PMOS sets the load current through a mirror, and a resistor divider from VDD sets the cascode gate VCAS. The gate of MP is filtered by a resistor and a MOS capacitor to VDD, and VCAS is bypassed by a MOS capacitor to VSS. There is no capacitor in the signal path and no external reference. All resistors are ``sky130_fd_pr__res_high_po``, and all transistors ``nfet_01v8`` or ``pfet_01v8``.}
                {Gain, edge and peaking are taken on the transfer from the source, T = 2\u00b7v(OUT)/v(S), where v(S) is the open-circuit voltage of the source; T contains the input network and the output pole that the comparator sees. The figures are defined in *bhaws architecture*, Section 3.3.}
            }
        }
    }
}

# ------------------------------------------------------------------------------
# errors
# ------------------------------------------------------------------------------

proc ::bhaws::datasheet::fail {message} {
    return -code error -errorcode {BHAWS DATASHEET} $message
}

proc ::bhaws::datasheet::usage {} {
    return "usage: bhaws datasheet NAME ?-run FOLDER? ?-doc FILE? ?-model FILE? ?-check?"
}

# ------------------------------------------------------------------------------
# files
# ------------------------------------------------------------------------------

proc ::bhaws::datasheet::read_text {file what} {
    if {![file isfile $file] || ![file readable $file]} {
        fail "no $what $file"
    }
    set channel [open $file r]
    fconfigure $channel -encoding utf-8
    set text [read $channel]
    close $channel
    return $text
}

# Written beside its place and renamed, so that a failed run leaves the
# last file as it was.
proc ::bhaws::datasheet::write_text {file text} {
    set partial $file.partial
    set channel [open $partial w]
    fconfigure $channel -encoding utf-8 -translation lf
    puts -nonewline $channel $text
    close $channel
    return $partial
}

# path of file as seen from folder
proc ::bhaws::datasheet::relative {file folder} {
    set to   [file split [file normalize $file]]
    set from [file split [file normalize $folder]]
    set common 0
    while {$common < [llength $from] && $common < [llength $to]
            && [lindex $from $common] eq [lindex $to $common]} {
        incr common
    }
    set parts [lrepeat [expr {[llength $from] - $common}] ..]
    return [file join {*}$parts {*}[lrange $to $common end]]
}

# ------------------------------------------------------------------------------
# printed figures
# ------------------------------------------------------------------------------

proc ::bhaws::datasheet::minus {text} {
    return [string map {- \u2212} $text]
}

proc ::bhaws::datasheet::number {value decimals} {
    set text [format %.${decimals}f $value]
    if {[regexp {^-0\.?0*$} $text]} {
        set text [string range $text 1 end]
    }
    return [minus $text]
}

proc ::bhaws::datasheet::decimals {unit} {
    variable units
    if {![dict exists $units $unit]} {
        fail "no printed form for the unit '$unit'; known: [join [dict keys $units] {, }]"
    }
    return [lindex [dict get $units $unit] 0]
}

# value with its unit, at the unit's decimals and more
proc ::bhaws::datasheet::quantity {value unit {more 0}} {
    variable units
    set decimals [expr {[decimals $unit] + $more}]
    return "[number $value $decimals] [lindex [dict get $units $unit] 1]"
}

proc ::bhaws::datasheet::limit_text {row} {
    set sign [dict get {at_least \u2265 at_most \u2264} [dict get $row relation]]
    return "$sign [minus [dict get $row bound]] [lindex [dict get $::bhaws::datasheet::units [dict get $row unit]] 1]"
}

# Words of running text; characters that rst would read as markup are
# escaped.
proc ::bhaws::datasheet::plain {text} {
    return [string map {\\ \\\\ * \\* ` \\` | \\| _ \\_} $text]
}

# ------------------------------------------------------------------------------
# sign-off run
# ------------------------------------------------------------------------------

proc ::bhaws::datasheet::read_report {file} {
    set text [read_text $file "sign-off report"]
    if {[catch {::json::validate $text} valid] || !$valid} {
        fail "$file is not JSON"
    }
    if {[catch {::json::json2dict $text} report]} {
        fail "$file is not JSON: $report"
    }
    if {[catch {dict size $report}]} {
        fail "$file holds no JSON object"
    }
    foreach key {verdict not_run figures checks inputs} {
        if {![dict exists $report $key]} {
            fail "$file has no $key"
        }
    }
    if {![dict exists $report checks spec items]} {
        fail "$file has no items of the spec check"
    }
    dict for {key value} [dict get $report figures] {
        if {![::bhaws::ngspice::finite $value]} {
            fail "$file: figure $key, '$value', is not a number"
        }
    }
    return $report
}

# Rows {about limit worst unit where least greatest status} of table.md.
proc ::bhaws::datasheet::read_table_md {file} {
    set lines [split [string map {\r ""} [read_text $file "spec table"]] \n]
    set header {| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |}
    if {[lindex $lines 0] ne $header} {
        fail "$file: the first line is not '$header'"
    }
    if {![regexp {^\|(---\|)+$} [lindex $lines 1]]} {
        fail "$file line 2: no rule under the header"
    }
    set rows {}
    set number 2
    foreach line [lrange $lines 2 end] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^\|(.*)\|$} $line -> inside]} {
            fail "$file line $number: cannot read '$line'"
        }
        set fields [lmap field [split $inside |] {string trim $field}]
        if {[llength $fields] != 8} {
            fail "$file line $number: [llength $fields] fields, not 8, in '$line'"
        }
        lappend rows $fields
    }
    if {[llength $rows] == 0} {
        fail "$file holds no rows"
    }
    return $rows
}

# Records {row where sample value unit} of values.csv; every value must
# come from the extracted netlist.
proc ::bhaws::datasheet::read_values {file} {
    if {![file isfile $file]} {
        fail "no values file $file"
    }
    try {
        set records [::bhaws::bench::read_values $file]
    } trap {BHAWS BENCH} message {
        fail $message
    }
    set lines  [split [string map {\r ""} [read_text $file "values file"]] \n]
    set column [lsearch -exact [split [lindex $lines 0] ,] netlist]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {$line ne "" && [lindex [split $line ,] $column] ne "layout"} {
            fail "$file line $number: not from the extracted netlist: '$line'"
        }
    }
    return $records
}

# Corner name -> where and the conditions of a where "CORNER NAME=VALUE ...".
proc ::bhaws::datasheet::place {where} {
    set words [regexp -all -inline {\S+} $where]
    set found [dict create]
    foreach word [lrange $words 1 end] {
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)=(\S+)$} $word -> name value]} {
            fail "cannot read the place '$where'"
        }
        dict set found $name $value
    }
    return [list [lindex $words 0] $found]
}

# "VALUE UNIT (at least|at most BOUND) at WHERE; ..." of a spec item; a
# row of one place has nothing after WHERE.
proc ::bhaws::datasheet::item_parts {name text} {
    if {![regexp {^(\S+) (\S+) \((at least|at most) (\S+)\) at ([^;]+)(?:;|$)} $text -> value unit relation bound where]} {
        fail "report.json: cannot read the spec item of $name: '$text'"
    }
    return [list $value $unit [string map {{ } _} $relation] $bound $where]
}

# Figures of the op log of each corner's nominal run.
proc ::bhaws::datasheet::read_levels {folder corners} {
    set levels [dict create]
    foreach corner $corners {
        set file [file join $folder spec op $corner run.log]
        set log [read_text $file "op log"]
        try {
            set printed [::bhaws::ngspice::figures $log]
        } trap {BHAWS NGSPICE VALUE} message {
            fail "$file $message"
        }
        foreach name {in_v out_v out_shift_v_per_v} {
            if {![dict exists $printed $name]} {
                fail "$file prints no $name"
            }
            dict set levels $corner $name [dict get $printed $name]
        }
    }
    return $levels
}

# The run as the datasheet reads it. Rows are the report's spec figures in
# their order, each checked against table.md and values.csv.
proc ::bhaws::datasheet::read_run {folder corners} {
    set report_file [file join $folder report.json]
    set table_file  [file join $folder spec table.md]
    set values_file [file join $folder spec values.csv]
    set report  [read_report $report_file]
    set table   [read_table_md $table_file]
    set records [read_values $values_file]
    if {[llength [dict get $report not_run]] > 0} {
        fail "$report_file: the run left out [join [dict get $report not_run] {, }]; a datasheet needs a whole run"
    }

    # spec items by name
    set items [dict create]
    foreach item [dict get $report checks spec items] {
        foreach key {name status text} {
            if {![dict exists $item $key]} {
                fail "$report_file: a spec item has no $key"
            }
        }
        dict set items [dict get $item name] $item
    }

    # every row of the spec check has its figure
    foreach name [dict keys $items] {
        if {$name ne "corners" && ![dict exists $report figures spec.$name]} {
            fail "$report_file has no figure spec.$name"
        }
    }

    # rows
    set names {}
    dict for {key value} [dict get $report figures] {
        if {[regexp {^spec\.(.+)$} $key -> name]} {
            lappend names $name
        }
    }
    if {[llength $names] == 0} {
        fail "$report_file has no spec figures"
    }
    if {[llength $names] != [llength $table]} {
        fail "$table_file has [llength $table] rows, $report_file [llength $names]"
    }
    set rows [dict create]
    foreach name $names fields $table {
        if {![dict exists $items $name]} {
            fail "$report_file has no spec item of $name"
        }
        lassign [item_parts $name [dict get $items $name text]] - unit relation bound where
        lassign $fields about limit - table_unit table_where
        set item_limit "[string map {_ { }} $relation] $bound"
        if {$limit ne $item_limit || $table_unit ne $unit || $table_where ne $where} {
            fail "$table_file row '$about' does not match row $name of $report_file"
        }
        decimals $unit
        dict set rows $name [dict create about $about relation $relation bound $bound unit $unit \
            where $where worst [dict get $report figures spec.$name] places {}]
    }

    # values of each row
    foreach record $records {
        lassign $record name where sample value unit
        if {![dict exists $rows $name]} {
            fail "$values_file: row $name is not in $report_file"
        }
        if {$unit ne [dict get $rows $name unit]} {
            fail "$values_file: row $name in $unit, not [dict get $rows $name unit]"
        }
        dict set rows $name places [concat [dict get $rows $name places] [list [list $where $sample $value]]]
    }
    dict for {name row} $rows {
        if {[llength [dict get $row places]] == 0} {
            fail "$values_file has no value of row $name"
        }
        dict set rows $name kind [row_kind $name [dict get $row places]]
    }

    # worst of each row as the report gives it
    dict for {name row} $rows {
        set worst [worst_value $row]
        set given [dict get $row worst]
        if {abs($worst - $given) > 1e-9 * max(1.0, abs($given))} {
            fail "$report_file gives spec.$name = $given, but the worst in $values_file is $worst"
        }
    }

    set levels [read_levels $folder $corners]
    return [dict create folder $folder report $report rows $rows names $names levels $levels]
}

# nominal: plain corners; mismatch: samples; window: conditions; crossing:
# a row named crossing_*, which holds one case of the crossing study
proc ::bhaws::datasheet::row_kind {name places} {
    if {[string match crossing_* $name]} {
        foreach item $places {
            if {[lindex $item 1] ne ""} {
                fail "crossing row $name has samples, which the datasheet has no table for"
            }
        }
        return crossing
    }
    set kinds {}
    foreach item $places {
        lassign $item where sample
        lassign [place $where] - conditions
        if {$sample ne "" && [dict size $conditions] == 0} {
            lappend kinds mismatch
        } elseif {$sample eq "" && [dict size $conditions] == 0} {
            lappend kinds nominal
        } elseif {$sample eq ""} {
            lappend kinds window
        } else {
            fail "row $name has samples under conditions at '$where', which the datasheet has no table for"
        }
    }
    set kinds [lsort -unique $kinds]
    if {[llength $kinds] != 1} {
        fail "row $name mixes [join $kinds { and }] values"
    }
    return [lindex $kinds 0]
}

proc ::bhaws::datasheet::worst_value {row} {
    set values [lmap item [dict get $row places] {lindex $item 2}]
    if {[dict get $row relation] eq "at_least"} {
        return [tcl::mathfunc::min {*}$values]
    }
    return [tcl::mathfunc::max {*}$values]
}

# places, or sample numbers, that hold the worst value
proc ::bhaws::datasheet::worst_places {row} {
    set worst [worst_value $row]
    set found {}
    foreach item [dict get $row places] {
        lassign $item where sample value
        if {$value == $worst} {
            lappend found [expr {$sample eq "" ? $where : $sample}]
        }
    }
    return $found
}

proc ::bhaws::datasheet::margin {row} {
    set worst [worst_value $row]
    set bound [dict get $row bound]
    if {[dict get $row relation] eq "at_least"} {
        return [expr {$worst - $bound}]
    }
    return [expr {$bound - $worst}]
}

# ------------------------------------------------------------------------------
# project
# ------------------------------------------------------------------------------

# Row name -> figure of the [[spec]] tables of the configuration and of
# the files it includes.
proc ::bhaws::datasheet::spec_rows {files} {
    set rows [dict create]
    foreach file $files {
        set table ""
        set entry [dict create]
        set number 0
        foreach line [concat [split [read_text $file "configuration"] \n] {[[end]]}] {
            incr number
            set line [string trim $line]
            if {[regexp {^\[\[?([A-Za-z_][A-Za-z0-9_.]*)\]\]?\s*(#.*)?$} $line -> header]} {
                if {$table eq "spec"} {
                    if {![dict exists $entry name]} {
                        fail "$file: a \[\[spec\]\] before line $number has no name"
                    }
                    if {![dict exists $entry figure]} {
                        fail "$file: the \[\[spec\]\] of row [dict get $entry name] has no figure"
                    }
                    dict set rows [dict get $entry name] [dict get $entry figure]
                }
                set table $header
                set entry [dict create]
            } elseif {$table eq "spec" && [regexp {^(name|figure)\s*=\s*"([^"]*)"\s*(#.*)?$} $line -> key value]} {
                dict set entry $key $value
            }
        }
    }
    return $rows
}

# Reasons why the run is not a run of this tree: a row of the
# configuration that it lacks or one that the configuration lacks, and a
# committed input that changed since.
proc ::bhaws::datasheet::stale {run config_rows root} {
    set reasons {}
    set names [dict get $run names]
    foreach name [dict keys $config_rows] {
        if {$name ni $names} {
            lappend reasons "it has no row $name"
        }
    }
    foreach name $names {
        if {![dict exists $config_rows $name]} {
            lappend reasons "its row $name is not in the configuration"
        }
    }
    lappend reasons {*}[changed_inputs [dict get $run report] $root]
    return $reasons
}

# A committed input of a sign-off report that is missing or changed since
# the run; built files are left out, since make writes them again.
proc ::bhaws::datasheet::changed_inputs {report root} {
    set reasons {}
    set root [file normalize $root]
    set checked 0
    dict for {path hash} [dict get $report inputs] {
        set file [file normalize [file join $root $path]]
        set parts [file split [relative $file $root]]
        if {[lindex $parts 0] in {build runs ..}} {
            continue
        }
        incr checked
        if {![file isfile $file]} {
            lappend reasons "its input $path is missing"
        } elseif {[::sha2::sha256 -hex -filename $file] ne $hash} {
            lappend reasons "its input $path has changed"
        }
    }
    if {$checked == 0} {
        lappend reasons "report.json names no committed input"
    }
    return $reasons
}

# Corners of the limits files, in their order.
proc ::bhaws::datasheet::corners {includes} {
    try {
        return [::bhaws::limits::corners $includes]
    } trap {BHAWS LIMITS} message {
        fail $message
    }
}

# rsource, cpad and the tracking driver's low-pass of the bench circuit,
# the cell of the comparator's stage on OUT and the replica whose REF its
# INN takes
proc ::bhaws::datasheet::test_conditions {file} {
    set text [read_text $file "bench circuit"]
    set found [dict create]
    foreach {name pattern} {
        rsource       {^\s*\.param\s+rsource\s*=\s*(\S+)\s*$}
        cpad          {^\s*\.param\s+cpad\s*=\s*(\S+)\s*$}
        lowpass_ohm   {^\s*\.param\s+lowpass_ohm\s*=\s*(\S+)\s*$}
        lowpass_farad {^\s*\.param\s+lowpass_farad\s*=\s*(\S+)\s*$}
    } {
        if {![regexp -line $pattern $text -> value] || ![::bhaws::ngspice::finite $value]} {
            fail "$file gives no $name as a number"
        }
        dict set found $name $value
    }
    if {![regexp -line {^\s*xreference\s+vq\s+ref\s+\S+\s+vss\s+(\S+)\s*$} $text -> reference]} {
        fail "$file has no replica xreference from vq to ref"
    }
    if {![regexp -line {^\s*xload\s+out\s+ref\s+\S+\s+\S+\s+\S+\s+vss\s+(\S+)\s*$} $text -> stage]} {
        fail "$file has no comparator stage xload from out to ref"
    }
    dict set found reference $reference
    dict set found stage $stage

    # the replica's ratio, from its parameter file beside the design's
    set params_file [file join [file dirname [file dirname $file]] $reference ${reference}_params.tcl]
    if {![file readable $params_file] || [catch {::bhaws::spec::evaluate $params_file ratio} values]
            || ![dict exists $values ratio] || ![string is integer -strict [dict get $values ratio]]} {
        fail "$params_file gives no whole ratio of the replica $reference"
    }
    dict set found ratio [dict get $values ratio]
    return $found
}

# Pin -> {direction use layer edge} from the symbol and the LEF, which
# must agree on the pins.
proc ::bhaws::datasheet::pins {symbol_file lef_file cell} {
    set symbol [read_text $symbol_file "symbol"]
    set lef    [read_text $lef_file "LEF"]
    set directions [dict create]
    foreach {- name direction} [regexp -all -inline {\{name=(\S+) dir=(\S+)\}} $symbol] {
        dict set directions $name $direction
    }
    if {![regexp "MACRO $cell\\s.*?SIZE (\\S+) BY (\\S+) ;" $lef -> width height]} {
        fail "$lef_file has no SIZE of macro $cell"
    }
    set found [dict create]
    foreach {- name body} [regexp -all -inline {PIN (\S+)\s(.*?)END \1} $lef] {
        if {![regexp {DIRECTION (\S+) ;} $body -> direction]
                || ![regexp {USE (\S+) ;} $body -> use]
                || ![regexp {LAYER (\S+) ;\s*RECT (\S+) (\S+) (\S+) (\S+) ;} $body -> layer x1 y1 x2 y2]} {
            fail "$lef_file: cannot read pin $name"
        }
        set lef_direction [dict get {INPUT in OUTPUT out INOUT inout} $direction]
        if {![dict exists $directions $name] || [dict get $directions $name] ne $lef_direction} {
            fail "pin $name is [string tolower $direction] in $lef_file but not in $symbol_file"
        }
        if {$x1 == 0 && $x2 == $width} {
            set edge [expr {$y1 == 0 ? "bottom rail" : "top rail"}]
        } elseif {$x1 == 0} {
            set edge "left edge"
        } elseif {$x2 == $width} {
            set edge "right edge"
        } else {
            set edge "inside"
        }
        dict set found $name [dict create direction [string tolower $direction] use [string tolower $use] layer $layer edge $edge]
    }
    if {[lsort [dict keys $found]] ne [lsort [dict keys $directions]]} {
        fail "$symbol_file has pins [join [dict keys $directions] {, }], $lef_file [join [dict keys $found] {, }]"
    }
    return $found
}

# Rows of the model check file, whose first line is its header.
proc ::bhaws::datasheet::read_model_check {file} {
    variable model_columns
    if {![file isfile $file]} {
        fail "no model check file $file; run the model check first"
    }
    set lines [split [string trimright [string map {\r ""} [read_text $file "model check file"]] \n] \n]
    if {[lindex $lines 0] ne [join $model_columns \t]} {
        fail "$file: the first line is not the header '[join $model_columns { }]', tab-separated"
    }
    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split $line \t]
        if {[llength $fields] != [llength $model_columns] || "" in $fields} {
            fail "$file line $number: not [llength $model_columns] fields in '$line'"
        }
        lappend rows $fields
    }
    if {[llength $rows] == 0} {
        fail "$file holds no rows"
    }
    return $rows
}

proc ::bhaws::datasheet::commit {} {
    if {[catch {exec git describe --always --dirty --abbrev=7} commit]} {
        fail "cannot name the commit: $commit"
    }
    return $commit
}

# ------------------------------------------------------------------------------
# tables
# ------------------------------------------------------------------------------

# A table is {name NAME keys K header {..} rows {..} widths {..}}; the
# first K cells of a row name it. The tables of the run are written and
# checked from this one proc, so the checker reads back what the writer
# wrote.
proc ::bhaws::datasheet::run_tables {cell run} {
    variable conditions
    set rows   [dict get $run rows]
    set report [dict get $run report]
    set tables {}

    # nominal rows over the corners
    set body {}
    foreach name [dict get $run names] {
        set row [dict get $rows $name]
        if {[dict get $row kind] ne "nominal"} {
            continue
        }
        set unit [dict get $row unit]
        set by_corner [dict create]
        foreach item [dict get $row places] {
            dict set by_corner [lindex $item 0] [lindex $item 2]
        }
        if {![dict exists $by_corner tt]} {
            fail "row $name has no value at tt"
        }
        set values [dict values $by_corner]
        set where [worst_places $row]
        lappend body [list "``$name``" [plain [dict get $row about]] \
            [quantity [tcl::mathfunc::min {*}$values] $unit] \
            [quantity [dict get $by_corner tt] $unit] \
            [quantity [tcl::mathfunc::max {*}$values] $unit] \
            [limit_text $row] \
            [expr {[llength $where] == [dict size $by_corner] && [llength $where] > 1 ? "every corner" : [join $where {, }]}] \
            [quantity [margin $row] $unit]]
    }
    lappend tables [dict create name run-corners keys 1 widths {12 32 9 9 9 9 10 10} \
        header {Row Figure Min {Typ (tt)} Max Limit {Worst at} Margin} rows $body]

    # mismatch rows
    set body {}
    foreach name [dict get $run names] {
        set row [dict get $rows $name]
        if {[dict get $row kind] ne "mismatch"} {
            continue
        }
        set unit [dict get $row unit]
        set records [lmap item [dict get $row places] {list $name {*}$item $unit}]
        foreach summary [::bhaws::bench::summary $records] {
            lassign $summary - corner - - least greatest mean deviation count
            if {$count < 2} {
                fail "row $name has one sample at $corner; a spread needs two or more"
            }
            set corner_row [dict replace $row places [lsearch -all -inline -index 0 [dict get $row places] $corner]]
            lappend body [list "``$name``" $corner $count [quantity $mean $unit] [quantity $deviation $unit 1] \
                [quantity $least $unit] [quantity $greatest $unit] [limit_text $row] \
                [join [worst_places $corner_row] {, }] [quantity [margin $corner_row] $unit]]
        }
    }
    lappend tables [dict create name run-mismatch keys 2 widths {16 8 8 10 9 10 10 10 9 10} \
        header {Row Corner Samples Mean SD Least Greatest Limit {Worst sample} Margin} rows $body]

    # levels and output shift
    set body {}
    dict for {corner level} [dict get $run levels] {
        lappend body [list $corner [number [dict get $level in_v] 3] [number [dict get $level out_v] 3] \
            [number [dict get $level out_shift_v_per_v] 2]]
    }
    lappend tables [dict create name run-levels keys 1 widths {20 20 20 40} \
        header {Corner {IN (V)} {OUT (V)} {OUT shift per driver offset (mV/mV)}} rows $body]

    # window rows at each place
    set window {}
    foreach name [dict get $run names] {
        if {[dict get $rows $name kind] eq "window"} {
            lappend window $name
        }
    }
    if {[llength $window] > 0} {
        set first [lmap item [dict get $rows [lindex $window 0] places] {lindex $item 0}]
        foreach name $window {
            if {[lmap item [dict get $rows $name places] {lindex $item 0}] ne $first} {
                fail "window rows [lindex $window 0] and $name are not at the same places"
            }
        }
        lassign [place [lindex $first 0]] - named
        set names [dict keys $named]
        set header [list Corner]
        foreach condition $names {
            lappend header [expr {[dict exists $conditions $condition] ? [lindex [dict get $conditions $condition] 0] : $condition}]
        }
        foreach name $window {
            lappend header "``$name`` ([dict get $rows $name unit])"
        }
        set body {}
        foreach where $first index [lsearch -all $first *] {
            lassign [place $where] corner named
            if {[dict keys $named] ne $names} {
                fail "window place '$where' has other conditions than '[lindex $first 0]'"
            }
            set cells [list $corner]
            dict for {condition value} $named {
                if {[dict exists $conditions $condition]} {
                    lassign [dict get $conditions $condition] - scale decimals
                    lappend cells [number [expr {$value * $scale}] $decimals]
                } else {
                    lappend cells [minus $value]
                }
            }
            foreach name $window {
                set row [dict get $rows $name]
                lappend cells [number [lindex [dict get $row places] $index 2] [decimals [dict get $row unit]]]
            }
            lappend body $cells
        }
        lappend tables [dict create name run-window keys [expr {1 + [llength $names]}] \
            widths [lrepeat [llength $header] 10] header $header rows $body]

        set body {}
        set missed {}
        foreach name $window {
            set row [dict get $rows $name]
            set where [lmap item [worst_places $row] {join [window_words $item] {, }}]
            lappend body [list "``$name``" [plain [dict get $row about]] [limit_text $row] \
                [join $where {; }] [quantity [margin $row] [dict get $row unit]]]
            if {[margin $row] < 0} {
                lappend missed "``$name``"
            }
        }
        lappend tables [dict create name run-window-limits keys 1 widths {16 40 10 22 12} \
            header {Row Figure Limit {Worst at} Margin} rows $body missed $missed]
    }

    # crossing rows, a line for each place
    set body {}
    set missed {}
    foreach name [dict get $run names] {
        set row [dict get $rows $name]
        if {[dict get $row kind] ne "crossing"} {
            continue
        }
        set unit [dict get $row unit]
        foreach item [dict get $row places] {
            lassign $item where - value
            set place_row [dict replace $row places [list $item]]
            lappend body [list "``$name``" [join [window_words $where] {, }] [quantity $value $unit] \
                [limit_text $row] [quantity [margin $place_row] $unit]]
        }
        if {[margin $row] < 0} {
            lappend missed "``$name``"
        }
    }
    if {[llength $body] > 0} {
        lappend tables [dict create name run-crossings keys 2 widths {22 38 14 12 14} \
            header {Row Place Value Limit Margin} rows $body missed $missed]
    }

    # layout
    set figures [dict get $report figures]
    foreach key [list $cell.area_um2 $cell.wiring_fF] {
        if {![dict exists $figures $key]} {
            fail "report.json has no figure $key"
        }
    }
    set size [lsearch -inline -index 1 [dict_items $report lef] $cell/size]
    if {![regexp {^(\S+) by (\S+) um$} [lindex $size 2] -> width height]} {
        fail "report.json: the lef check gives no size of $cell"
    }
    set body [list \
        [list "``$cell.area_um2``" [quantity [dict get $figures $cell.area_um2] um2] "area of the cell's outline"] \
        [list "outline" "$width \u00b5m \u00d7 $height \u00b5m" "width and height of the abstract"] \
        [list "``$cell.wiring_fF``" [quantity [dict get $figures $cell.wiring_fF] fF] "capacitance of all wiring in the extracted netlist"]]
    lappend tables [dict create name run-layout keys 1 widths {25 25 50} header {Figure Value Meaning} rows $body]

    # Checks and verdict. The lock's status depends on whether the locked
    # limits lie beside the clone, not on the block, so it is not quoted.
    set body {}
    set passed 0
    set total 0
    dict for {check entry} [dict get $report checks] {
        if {$check eq "lock"} {
            continue
        }
        set items [dict_items $report $check]
        set good [llength [lsearch -all -index 0 -exact $items pass]]
        incr passed $good
        incr total [llength $items]
        set notes [expr {[dict exists $entry notes] ? [dict get $entry notes] : {}}]
        lappend body [list "``$check``" [dict get $entry status] "$good of [llength $items]" \
            [expr {[llength $notes] > 0 ? [plain [join $notes {; }]] : "none"}]]
    }
    set left [dict get $report not_run]
    lappend body [list verdict [dict get $report verdict] "$passed of $total" \
        [expr {[llength $left] > 0 ? "not run: [join $left {, }]" : "every check was run"}]]
    lappend tables [dict create name run-checks keys 1 widths {14 10 14 62} header {Check Status {Items passed} Notes} rows $body]

    return $tables
}

# items {status name text} of a check of the report
proc ::bhaws::datasheet::dict_items {report check} {
    if {![dict exists $report checks $check items] || ![dict exists $report checks $check status]} {
        fail "report.json has no items or status of the check $check"
    }
    set items {}
    foreach item [dict get $report checks $check items] {
        if {![dict exists $item status] || ![dict exists $item name] || ![dict exists $item text]} {
            fail "report.json: an item of the check $check lacks its status, name or text"
        }
        lappend items [list [dict get $item status] [dict get $item name] [dict get $item text]]
    }
    return $items
}

# "ff_cold offset=-0.05 vdd=1.71" -> ff_cold, 1.71 V, \u221250 mV
proc ::bhaws::datasheet::window_words {where} {
    variable conditions
    lassign [place $where] corner named
    set words [list $corner]
    foreach condition [lsort [dict keys $named]] {
        set value [dict get $named $condition]
        if {[dict exists $conditions $condition]} {
            lassign [dict get $conditions $condition] heading scale decimals
            regexp {\((\S+)\)} $heading -> unit
            lappend words "[number [expr {$value * $scale}] $decimals] $unit"
        } else {
            lappend words "$condition [minus $value]"
        }
    }
    return $words
}

# rst lines of a table
proc ::bhaws::datasheet::table_lines {table} {
    set lines [list ".. list-table::" "   :header-rows: 1" "   :widths: [join [dict get $table widths] { }]"]
    if {[dict exists $table name]} {
        lappend lines "   :name: [dict get $table name]"
    }
    lappend lines ""
    foreach row [list [dict get $table header] {*}[dict get $table rows]] {
        set first 1
        foreach cell $row {
            lappend lines [expr {$first ? "   * - $cell" : "     - $cell"}]
            set first 0
        }
    }
    return [concat $lines [list ""]]
}

# ------------------------------------------------------------------------------
# plots
# ------------------------------------------------------------------------------

# One ac and one noise deck per corner: the bench circuit with the run's
# netlist at the corner's models, resistors, capacitors, supply and
# temperature. Each measures as the benches do, so that its figures can be
# held against the run's, and writes its curve.
proc ::bhaws::datasheet::plot_decks {cell bench_circuit netlist library corner_name corner} {
    variable measure_folder
    set measure $measure_folder
    set circuit [::bhaws::ngspice::read_file $bench_circuit]
    set circuit [::bhaws::compare::absolute_includes $circuit [file dirname $bench_circuit]]
    if {![regsub -line {^\s*\.include\s+\S*build/[^\s/]+/[^\s/]+\.spice\s*$} $circuit ".include [file normalize $netlist]" circuit]} {
        fail "$bench_circuit includes no built netlist to replace"
    }
    if {![regsub -line {^\s*\.param\s+vdd\s*=.*$} $circuit ".param vdd=[dict get $corner vdd]" circuit]} {
        fail "$bench_circuit sets no .param vdd"
    }
    set head [list {*}[::bhaws::resistor::model_lines $library [::bhaws::resistor::corner_of $corner]] \
        ".temp [dict get $corner temp]" $circuit]
    set quiescent ".include [file join $measure quiescent.sp]"
    set write {"set wr_singlescale"}

    # The sweep's spectrum is the plot before its integrated noise.
    set decks [dict create]
    dict set decks ac [join [list "* $cell datasheet: ac at $corner_name" {*}$head ".control" $quiescent \
        ".include [file join $measure ac.sp]" {*}$write \
        "wrdata ac.data transfer_db reflection_db" ".endc" ".end"] \n]
    dict set decks noise [join [list "* $cell datasheet: noise at $corner_name" {*}$head ".control" $quiescent \
        ".include [file join $measure noise.sp]" \
        "noise v(out) vs dec 20 1e6 5e9 1" \
        "setplot previous" \
        "let sweep_kelvin = @rs\[temp\] + 273.15" \
        "let sweep_source = onoise_rs^2" \
        "let sweep_added = onoise_spectrum^2 - sweep_source" \
        "let nf_sweep_db = 10*log10(1 + sweep_added/(sweep_source*290/sweep_kelvin))" \
        {*}$write "wrdata noise.data nf_sweep_db" ".endc" ".end"] \n]
    return $decks
}

proc ::bhaws::datasheet::run_ended {total key status} {
    variable ended
    incr ended
    puts "bhaws datasheet: run $ended of $total done: [join [split $key /] {, }] ([string tolower $status])"
    flush stdout
}

# Runs the decks of every corner under folder; returns corner -> printed
# figures of its ac and noise runs.
proc ::bhaws::datasheet::plot_runs {cell bench_circuit netlist library corners folder} {
    set jobs {}
    dict for {name corner} $corners {
        dict for {deck text} [plot_decks $cell $bench_circuit $netlist $library $name $corner] {
            lappend jobs [list $name/$deck [file join $folder $name $deck] $text]
        }
    }
    variable ended 0
    try {
        set outputs [::bhaws::ngspice::run_all $jobs [::bhaws::lut::worker_count] {} \
            [list ::bhaws::datasheet::run_ended [llength $jobs]]]
    } trap {BHAWS NGSPICE} message {
        fail $message
    }
    set printed [dict create]
    dict for {key output} $outputs {
        lassign [split $key /] name deck
        try {
            set figures [::bhaws::ngspice::figures $output]
        } trap {BHAWS NGSPICE VALUE} message {
            fail "ngspice run in [file join $folder $key] $message"
        }
        dict for {figure value} $figures {
            dict set printed $name $figure $value
        }
        if {![file isfile [file join $folder $key $deck.data]]} {
            fail "ngspice run in [file join $folder $key] wrote no $deck.data"
        }
    }
    return $printed
}

# Each nominal row of the ac and noise benches, as the plot run at each
# corner printed it, against the sign-off run's value there.
proc ::bhaws::datasheet::plot_agreement {run config_rows printed} {
    variable plot_tolerance
    lassign $plot_tolerance absolute relative
    set compared 0
    foreach name [dict get $run names] {
        set row [dict get $run rows $name]
        if {[dict get $row kind] ne "nominal" || ![dict exists $config_rows $name]} {
            continue
        }
        lassign [split [dict get $config_rows $name] .] bench figure
        if {$bench ni {ac noise}} {
            continue
        }
        foreach item [dict get $row places] {
            lassign $item corner - value
            if {![dict exists $printed $corner $figure]} {
                fail "the plot run at $corner printed no $figure"
            }
            set plotted [dict get $printed $corner $figure]
            if {abs($plotted - $value) > max($absolute, $relative * abs($value))} {
                fail "the plot run at $corner gives $figure = $plotted, the sign-off run $value; the plots would not be of the run's circuit"
            }
            incr compared
        }
    }
    if {$compared == 0} {
        fail "no figure of the plot runs could be held against the sign-off run"
    }
    return $compared
}

# gnuplot draws each plot from the corners' data files into folder.
proc ::bhaws::datasheet::draw {cell corners folder title_lines} {
    variable plots
    set files {}
    foreach {suffix data column label} $plots {
        set png [file join $folder ${cell}_$suffix.png]
        set curves {}
        foreach corner [dict keys $corners] {
            set deck [file rootname $data]
            lappend curves "'[file join $folder $corner $deck $data]' using 1:$column with lines lw 2 title '$corner'"
        }
        set script [join [list \
            "set terminal png size 640,420 noenhanced" \
            "set output '$png'" \
            "set title \"$cell, $label against frequency\\n[join $title_lines {\n}]\"" \
            "set xlabel 'Frequency'" \
            "set ylabel '$label'" \
            "set logscale x" \
            "set xrange \[1e6:5e9\]" \
            "set xtics ('1 MHz' 1e6, '10 MHz' 1e7, '100 MHz' 1e8, '1 GHz' 1e9)" \
            "set grid" \
            "set key below horizontal" \
            "plot [join $curves {, }]"] \n]
        set script_file [file join $folder ${cell}_$suffix.gp]
        ::bhaws::ngspice::write_file $script_file $script\n
        file delete $png
        # a flat curve is drawn; gnuplot warns of its empty y range
        set output ""
        if {[catch {exec gnuplot $script_file 2>@1} output]
                || [regexp -nocase -line {^(?!warning: empty y range).*(warning|error)} $output]} {
            fail "gnuplot $script_file: [lindex [split [string trim $output] \n] 0]"
        }
        set channel [open $png rb]
        set magic [read $channel 8]
        close $channel
        if {$magic ne "\x89PNG\r\n\x1a\n"} {
            fail "gnuplot wrote no PNG to $png"
        }
        lappend files $suffix $png
    }
    return $files
}

# ------------------------------------------------------------------------------
# document
# ------------------------------------------------------------------------------

proc ::bhaws::datasheet::heading {text mark} {
    return [list $text [string repeat $mark [string length $text]] ""]
}

# The rst text of the datasheet. Context holds cell, command, commit,
# run, tables, corners, conditions, pins, params, model, model_file,
# pending, images (suffix -> path from the document) and layout_image.
proc ::bhaws::datasheet::document {context} {
    variable blocks
    dict with context {}
    if {![dict exists $blocks $cell]} {
        fail "no datasheet text for the design $cell; known: [join [dict keys $blocks] {, }]"
    }
    set block [dict get $blocks $cell]
    set by_name [dict create]
    foreach table $tables {
        dict set by_name [dict get $table name] $table
    }
    set run_words "``signoff run signoff/$cell.toml`` at commit $commit"
    set rule ".. [string repeat = 77]"

    # banner and title
    set title "Datasheet of ``$cell``"
    set lines [list $rule ".. $cell.rst    datasheet of the [dict get $block title]" $rule "" \
        ".. Generated by 'bhaws datasheet $cell' from the sign-off run in" \
        ".. [dict get $run folder]; do not edit." "" \
        [string repeat = [string length $title]] $title [string repeat = [string length $title]] ""]

    # description
    lappend lines {*}[heading "1. Description" =]
    foreach paragraph [dict get $block description] {
        lappend lines [subst -nocommands -novariables $paragraph] ""
    }

    # pins
    lappend lines {*}[heading "2. Pins" =] \
        "The block has the pins listed below. Directions and layers are those of the LEF abstract, and the symbol gives the same directions." ""
    set body {}
    dict for {name text} [dict get $block pins] {
        if {![dict exists $pins $name]} {
            fail "the views have no pin $name"
        }
        set pin [dict get $pins $name]
        lappend body [list $name [dict get $pin direction] [dict get $pin use] \
            "[dict get $pin layer], [dict get $pin edge]" $text]
    }
    if {[dict size $pins] != [dict size [dict get $block pins]]} {
        fail "the views have pins [join [dict keys $pins] {, }], the datasheet [join [dict keys [dict get $block pins]] {, }]"
    }
    lappend lines {*}[table_lines [dict create widths {10 12 12 22 44} \
        header {Pin Direction Use Layer Description} rows $body]]

    # operating conditions
    lappend lines {*}[heading "3. Operating conditions" =] \
        "The block is specified at the corners of its limits file, listed below. Each corner sets the process of the transistors, the supply, the temperature, and the corner of the resistors and capacitors." ""
    set body {}
    dict for {name corner} $corners {
        set rescap nominal
        if {[dict exists $corner res] || [dict exists $corner cap]} {
            set rescap "resistors [dict get $corner res], capacitors [dict get $corner cap]"
        }
        lappend body [list $name [dict get $corner process] "[number [dict get $corner vdd] 2] V" \
            "[minus [dict get $corner temp]] \u00b0C" $rescap]
    }
    lappend lines {*}[table_lines [dict create widths {15 15 15 20 35} \
        header {Corner Process VDD Temperature {Resistors and capacitors}} rows $body]]
    lappend lines "Every bench drives the block from a source through a resistor and loads OUT with the pad and the comparator's input stage, as listed below. The source is DC-coupled at the quiescent input level, which the bench finds with the source resistor opened, so that no DC current flows in it. The stage and the replica are fed by a supply of their own, so that the supply current is the block's alone." ""
    lappend lines {*}[table_lines [dict create widths {30 20 50} header {Condition Value Note} rows [list \
        [list "source resistance" "[format %g [dict get $conditions rsource]] \u03a9" "at the quiescent input level"] \
        [list "pad" "[format %g [expr {[dict get $conditions cpad] * 1e12}]] pF" "at OUT"] \
        [list "comparator's input" "``[dict get $conditions stage]``" \
            "the comparator's preamplifier, a subcell of its schematic, at transistor level on OUT"] \
        [list "comparator's reference" "``[dict get $conditions reference]``" \
            "a replica of the block scaled down by [dict get $conditions ratio], whose REF drives the stage's INN; *Sizer and prediction check of ifamp*, Section 11"]]]]
    lappend lines "A driver that follows the block's level over the corners takes its DC level from VQ of ``[dict get $conditions reference]`` through a low-pass of [format %g [expr {[dict get $conditions lowpass_ohm] / 1e3}]] k\u03a9 and [format %g [expr {[dict get $conditions lowpass_farad] * 1e12}]] pF, which is part of the driver's requirement: VQ carries the replica's own noise, which a driver that followed it at the signal's frequencies would add to the signal. *Crossings of ``$cell``* gives the block's figures with this driver and with a fixed one." ""

    # electrical characteristics
    lappend lines {*}[heading "4. Electrical characteristics" =] \
        "The figures of this section were measured after extraction, on the netlist with the resistance and capacitance of the wiring, by $run_words." ""
    lappend lines {*}[heading "4.1 Over the corners" -] \
        "The table below gives each row of the specification at the corners of Section 3: the typical value at tt, the least and greatest over the corners, the limit, the corner where the row is worst and the margin from the limit there." ""
    lappend lines {*}[table_lines [dict get $by_name run-corners]]
    lappend lines {*}[heading "4.2 Frequency response" -] \
        "The plots below were drawn by ``bhaws datasheet $cell`` at commit $commit from ngspice runs of the bench circuit on the netlist that the sign-off run of Section 4 extracted, at each corner of Section 3, with the source at the quiescent input. The runs measure as the benches do, and their gain, edge, peaking, S11 and NF at each corner agree with the sign-off run's to [lindex $::bhaws::datasheet::plot_tolerance 0] in the row's unit or [expr {100 * [lindex $::bhaws::datasheet::plot_tolerance 1]}]% of the value, whichever is more; the curves are sampled more coarsely than the measurements. NF is 10\u00b7log10(1 + Na/Ns) at each frequency, with Na the output noise added by the block and Ns that of the source referred to 290 K, as the noise bench takes it at its one frequency." ""
    foreach {suffix caption} {
        gain "Magnitude of T = 2\u00b7v(OUT)/v(S) in dB against frequency."
        s11  "S11 against the source resistance in dB against frequency."
        nf   "Noise figure in dB against frequency."
    } {
        lappend lines ".. figure:: [dict get $images $suffix]" "   :width: 80%" "" "   $caption" ""
    }
    lappend lines {*}[heading "4.3 Mismatch" -] \
        "The rows below are held in every sample of a fixed-seed mismatch draw. The table gives, over the samples, the mean, the standard deviation (over n \u2212 1), the least and the greatest value, the sample where the row is worst and the margin there, from $run_words." ""
    lappend lines {*}[table_lines [dict get $by_name run-mismatch]]

    # driver window
    lappend lines {*}[heading "5. Driver window" =] \
        "IN is DC-coupled, so a driver whose level differs from the quiescent input moves OUT by the DC transfer from the source, inverted. The figures of this section come from the op bench of $run_words." ""
    lappend lines {*}[heading "5.1 Levels and output shift" -] \
        "The table below gives the quiescent levels of IN and OUT and the shift of OUT per unit of driver offset at each corner. The shift is taken from two op runs, 5 mV either side of the quiescent input." ""
    lappend lines {*}[table_lines [dict get $by_name run-levels]]
    if {[dict exists $by_name run-window]} {
        set missed [dict get $by_name run-window-limits missed]
        if {[llength $missed] == 0} {
            set stated "The driver window that this datasheet states is the span of driver offsets in the table, over its supplies, since every window row holds at each of its places."
        } else {
            set words [expr {[llength $missed] == 1 ? "[lindex $missed 0] misses its limit" : "[join [lrange $missed 0 end-1] {, }] and [lindex $missed end] miss their limits"}]
            set stated "$words at some of these places, as the margins below show. The driver window that this datasheet states is therefore the one measured by ``bhaws window`` at each corner and supply, which *Design iterations of ``$cell``* records with its run."
        }
        lappend lines {*}[heading "5.2 Window" -] \
            "The window rows hold the gain, the match, the noise figure, the supply current and the headroom of the cascode M2 and the load MP with the driver held off the quiescent input, at each corner and supply of the table below. $stated" ""
        lappend lines {*}[table_lines [dict get $by_name run-window]]
        lappend lines "The limit of each window row, the place where it is worst and the margin there are listed below." ""
        lappend lines {*}[table_lines [dict get $by_name run-window-limits]]
    }
    if {[dict exists $by_name run-crossings]} {
        set missed [dict get $by_name run-crossings missed]
        set stated [expr {[llength $missed] == 0 ? "Every crossing row holds." : "[join [lrange $missed 0 end-1] {, }][expr {[llength $missed] > 1 ? " and " : ""}][lindex $missed end] [expr {[llength $missed] == 1 ? {misses its limit} : {miss their limits}}], with the driver fixed at a level that does not follow the block over the corners."}]
        lappend lines {*}[heading "5.3 Crossings" -] \
            "The crossing rows hold cases of *Crossings of ``$cell``* at the crossing that showed them, each reached from a corner of Section 3 that shares its process and its resistors and capacitors, at the temperature, supply and driver named. $stated Each place is listed below." ""
        lappend lines {*}[table_lines [dict get $by_name run-crossings]]
    }

    # layout
    lappend lines {*}[heading "6. Layout" =] \
        "The layout is drawn in Magic by ``layout/$cell.tcl`` from the parameter file, as *Layout of ``$cell``* describes; the picture below is the built layout, with the VSS rail along the bottom, VDD along the top, IN on the left and OUT on the right." "" \
        ".. image:: $layout_image" "   :width: 100%" ""
    lappend lines "The input device M1, the cascode M2 and the VCAS bypass capacitor MCC lie inside one closed ring of substrate tap tied to VSS, which ``layout/guard_ring.py`` checks (*Layout of ``$cell``*, Section 4). Each resistor is an array of equal ``res_high_po`` segments with one dummy segment at each end; both heads of a dummy are tied to the array's own ring of substrate tap, so that LVS drops it. The arrays are listed below, from the parameter file ``design/$cell/${cell}_params.tcl``." ""
    set body {}
    dict for {name entry} $params {
        if {![dict exists $entry segments]} {
            continue
        }
        lappend body [list [string toupper $name] [dict get $entry segments] 2 \
            "[dict get $entry width] \u00b5m" "[dict get $entry segment_length] \u00b5m" [dict get $entry joined]]
    }
    if {[llength $body] == 0} {
        fail "the parameter file has no resistor arrays"
    }
    lappend lines {*}[table_lines [dict create widths {18 14 14 18 18 18} \
        header {Array Segments Dummies Width {Segment length} Joined} rows $body]]
    lappend lines "The figures of the layout below were given by $run_words." ""
    lappend lines {*}[table_lines [dict get $by_name run-layout]]

    # views
    lappend lines {*}[heading "7. Views" =] \
        "The block is handed over in the views listed below." ""
    lappend lines {*}[table_lines [dict create widths {22 30 48} header {View File {Written by}} rows [list \
        [list symbol "``design/$cell/$cell.sym``" "``bhaws schematic`` from the parameter file; signoff compares it with the built one"] \
        [list "LEF abstract" "``lef/$cell.lef``" "``layout/$cell.tcl`` in Magic; signoff checks its pins and cover and compares it with the built one"] \
        [list "Verilog-A model" "``model/$cell.va``" "compiled with openvaf (*bhaws architecture*, Section 7); its model check is given below"] \
        [list datasheet "``doc/$cell.rst``" "``bhaws datasheet $cell`` from the sign-off run"]]]]
    lappend lines "The model is fitted to the schematic at tt and leaves out the wiring of the layout; Section 4.1 gives the block after extraction." ""
    lappend lines "``bhaws model $cell -check`` runs the benches on the compiled Verilog-A model and on the transistor-level schematic and compares their figures. The table below is its check file ``$model_file`` as it stood when this datasheet was generated at commit $commit." ""
    variable model_columns
    lappend lines {*}[table_lines [dict create widths {20 10 14 14 14 14 14} \
        header [lmap column $model_columns {string totitle $column}] \
        rows [lmap row $model {lmap cell_text $row {plain [minus $cell_text]}}]]]

    # sign-off
    lappend lines {*}[heading "8. Sign-off" =] \
        "The checks of $run_words are listed below with their status and the items that passed; the last line is the run's verdict, with the items of the checks listed. The lock check is left out: it compares the limits with the locked copy beside the project, so its status depends on where the clone sits." ""
    lappend lines {*}[table_lines [dict get $by_name run-checks]]

    # pending
    lappend lines {*}[heading "9. Open items" =] \
        "The pending list ``signoff/pending`` holds the items that are not met or not built yet. It read as below when this datasheet was generated." "" "::" ""
    foreach line [split [string trimright $pending \n] \n] {
        lappend lines [expr {$line eq "" ? "" : "   $line"}]
    }
    lappend lines ""

    # this datasheet
    lappend lines {*}[heading "10. This datasheet" =] \
        "``bhaws datasheet $cell`` writes this file and its plots from the sign-off run in ``[dict get $run folder]``, after ``signoff run signoff/$cell.toml``, which it never starts. It refuses a run that lacks a row of the configuration or whose committed inputs have changed since. ``bhaws datasheet $cell -check`` reads every table of this file that quotes the run back and compares each cell with the current run at the printed precision, allowing one unit of the last decimal or 1% of the value, whichever is more, since extraction differs slightly between runs of one commit; ``make check`` runs it after sign-off, so that a change of the design without a new datasheet fails." ""
    return [join $lines \n]
}

# ------------------------------------------------------------------------------
# check
# ------------------------------------------------------------------------------

# Tables name -> {line header rows} of every list-table whose name starts
# with run-; any other line inside such a table is an error.
proc ::bhaws::datasheet::doc_tables {text file} {
    set lines [split $text \n]
    set count [llength $lines]
    set found [dict create]
    for {set index 0} {$index < $count} {incr index} {
        if {![regexp {^\.\. list-table::} [lindex $lines $index]]} {
            continue
        }
        set start [expr {$index + 1}]

        # options
        set options [dict create]
        set next $start
        while {$next < $count && [regexp {^   :([a-z-]+):(.*)$} [lindex $lines $next] -> key value]} {
            dict set options $key [string trim $value]
            incr next
        }
        if {![dict exists $options name] || ![string match run-* [dict get $options name]]} {
            continue
        }
        set name [dict get $options name]
        if {[dict exists $found $name]} {
            fail "$file line $start: a second table $name"
        }
        if {[lindex $lines $next] ne ""} {
            fail "$file line [expr {$next + 1}]: cannot read '[lindex $lines $next]' in table $name"
        }

        # rows, up to the first blank line
        set rows {}
        for {incr next} {$next < $count && [lindex $lines $next] ne ""} {incr next} {
            set line [lindex $lines $next]
            if {[regexp {^   \* - (.*)$} $line -> cell]} {
                lappend rows [list $cell]
            } elseif {[regexp {^     - (.*)$} $line -> cell] && [llength $rows] > 0} {
                lset rows end [concat [lindex $rows end] [list $cell]]
            } else {
                fail "$file line [expr {$next + 1}]: cannot read '$line' in table $name"
            }
        }
        if {[llength $rows] == 0} {
            fail "$file line $start: table $name has no rows"
        }
        dict set found $name [dict create line $start header [lindex $rows 0] rows [lrange $rows 1 end]]
        set index $next
    }
    return $found
}

# Differences between the datasheet's tables and the run's; an empty list
# when every cell agrees.
proc ::bhaws::datasheet::differences {text file tables} {
    set found [doc_tables $text $file]
    set problems {}
    set expected_names {}
    foreach table $tables {
        set name [dict get $table name]
        lappend expected_names $name
        if {![dict exists $found $name]} {
            lappend problems "$file has no table $name"
            continue
        }
        set doc [dict get $found $name]
        set where "$file table $name (line [dict get $doc line])"
        if {[dict get $doc header] ne [dict get $table header]} {
            lappend problems "$where: the header reads '[join [dict get $doc header] {, }]', not '[join [dict get $table header] {, }]'"
            continue
        }
        set keys [dict get $table keys]
        set doc_rows [dict create]
        foreach row [dict get $doc rows] {
            dict set doc_rows [lrange $row 0 $keys-1] $row
        }
        set run_keys {}
        foreach row [dict get $table rows] {
            set key [lrange $row 0 $keys-1]
            lappend run_keys $key
            if {![dict exists $doc_rows $key]} {
                lappend problems "$where: no row [join $key {, }]"
                continue
            }
            set doc_row [dict get $doc_rows $key]
            if {[llength $doc_row] != [llength $row]} {
                lappend problems "$where, row [join $key {, }]: [llength $doc_row] cells, not [llength $row]"
                continue
            }
            foreach doc_cell $doc_row cell $row column [dict get $table header] {
                if {![cells_agree $doc_cell $cell]} {
                    lappend problems "$where, row [join $key {, }], column $column: the datasheet reads '$doc_cell', the run gives '$cell'"
                }
            }
        }
        foreach key [dict keys $doc_rows] {
            if {$key ni $run_keys} {
                lappend problems "$where: row [join $key {, }] is not in the run"
            }
        }
        if {[llength [dict get $doc rows]] != [dict size $doc_rows]} {
            lappend problems "$where: a row is given twice"
        }
    }
    foreach name [dict keys $found] {
        if {$name ni $expected_names} {
            lappend problems "$file: table $name is not a table of the run"
        }
    }
    return $problems
}

# Two cells agree when they read the same, or when both are one number
# with the same decimals and words and differ by at most one unit of the
# last decimal or 1% of the value, whichever is more. Extraction differs
# between runs of one commit: the edge at tt read 1514.857 MHz in one run
# and 1514.818 MHz in another, and the standard deviation of the edge over
# the mismatch samples at tt 4.87 and 4.85 MHz. Whole numbers, such as
# counts, must read the same.
proc ::bhaws::datasheet::cells_agree {first second} {
    if {$first eq $second} {
        return 1
    }
    set pattern "^(\u2212|-)?(\\d+)\\.(\\d+)(.*)\$"
    if {![regexp $pattern $first -> sign_a whole_a fraction_a rest_a]
            || ![regexp $pattern $second -> sign_b whole_b fraction_b rest_b]} {
        return 0
    }
    if {$rest_a ne $rest_b || [string length $fraction_a] != [string length $fraction_b]} {
        return 0
    }
    set unit [expr {pow(10, -[string length $fraction_a])}]
    set a [expr {($sign_a eq "" ? 1 : -1) * double("$whole_a.$fraction_a")}]
    set b [expr {($sign_b eq "" ? 1 : -1) * double("$whole_b.$fraction_b")}]
    return [expr {abs($a - $b) <= 1.001 * max($unit, 0.01 * abs($b))}]
}

proc ::bhaws::datasheet::cell_count {tables} {
    set count 0
    foreach table $tables {
        foreach row [dict get $table rows] {
            incr count [expr {[llength $row] - [dict get $table keys]}]
        }
    }
    return $count
}

# ------------------------------------------------------------------------------
# command
# ------------------------------------------------------------------------------

proc ::bhaws::datasheet::option_values {words} {
    variable options
    return [::bhaws::lut::flag_option_values $options $words ::bhaws::datasheet::fail]
}

# bhaws datasheet NAME ?-run FOLDER? ?-doc FILE? ?-model FILE? ?-check?
proc ::bhaws::datasheet::command {args} {
    if {[llength $args] < 1 || [string match -* [lindex $args 0]]} {
        fail [usage]
    }
    set cell [lindex $args 0]
    set options [dict merge [dict create \
        -run   [file join build signoff $cell] \
        -doc   [file join doc $cell.rst] \
        -model [file join build model ${cell}_check.tsv]] [option_values [lrange $args 1 end]]]
    set run_folder [dict get $options -run]
    set doc_file   [dict get $options -doc]

    # design
    set config_file [file join signoff $cell.toml]
    if {![regexp {^[A-Za-z0-9_]+$} $cell] || ![file isfile $config_file]} {
        fail "unknown design '$cell': no $config_file"
    }
    try {
        set configuration [::bhaws::bench::configuration $config_file]
    } trap {BHAWS BENCH} message {
        fail $message
    }
    set bench_circuit [file join design $cell bench_circuit.sp]
    if {![file isfile $bench_circuit]} {
        fail "design $cell has no bench circuit $bench_circuit"
    }
    set corners [corners [dict get $configuration includes]]
    set config_rows [spec_rows [list $config_file {*}[dict get $configuration includes]]]

    # inputs besides the run
    if {[dict exists $options -check]} {
        set text [read_text $doc_file datasheet]
    } else {
        set pins [pins [file join design $cell $cell.sym] [file join lef $cell.lef] $cell]
        set model [read_model_check [dict get $options -model]]
        foreach view [list [file join model $cell.va] [file join doc ${cell}_layout.png]] {
            if {![file isfile $view]} {
                fail "no view $view"
            }
        }
        try {
            set params [::bhaws::schematic::read_params [file join design $cell ${cell}_params.tcl]]
        } on error message {
            fail $message
        }
        if {[auto_execok gnuplot] eq ""} {
            fail "gnuplot not found on PATH"
        }
        set conditions [test_conditions $bench_circuit]
        set pending [read_text [file join signoff pending] "pending list"]
        try {
            set library [::bhaws::lut::library sky130A]
        } trap {BHAWS LUT} message {
            fail $message
        }
        set doc_folder [file dirname [file normalize $doc_file]]
        if {![file isdirectory $doc_folder]} {
            fail "no folder $doc_folder for the datasheet"
        }
    }

    # run
    set run [read_run $run_folder [dict keys $corners]]
    set tables [run_tables $cell $run]
    set reasons [stale $run $config_rows [pwd]]
    if {[llength $reasons] > 0} {
        set more [expr {[llength $reasons] > 1 ? " (and [expr {[llength $reasons] - 1}] more)" : ""}]
        fail "the run in $run_folder is not a run of this tree: [lindex $reasons 0]$more; run 'signoff run $config_file' again"
    }

    # check
    if {[dict exists $options -check]} {
        set problems [differences $text $doc_file $tables]
        if {[llength $problems] > 0} {
            set more [expr {[llength $problems] > 1 ? " (and [expr {[llength $problems] - 1}] more)" : ""}]
            fail "[lindex $problems 0]$more; run 'bhaws datasheet $cell' after the sign-off run"
        }
        return [list "$doc_file: [cell_count $tables] figures in [llength $tables] tables agree with $run_folder"]
    }
    set netlist [file join $run_folder netlists $cell.spice]
    if {![file isfile $netlist]} {
        fail "the run in $run_folder has no extracted netlist $netlist"
    }
    set context [dict create cell $cell run $run tables $tables corners $corners pins $pins params $params \
        conditions $conditions model $model model_file [dict get $options -model] \
        pending $pending commit [commit]]

    # plots
    set plot_folder [file normalize [file join runs datasheet $cell]]
    file delete -force $plot_folder
    set printed [plot_runs $cell $bench_circuit $netlist $library $corners $plot_folder]
    plot_agreement $run $config_rows $printed
    set drawn [draw $cell $corners $plot_folder [list "bhaws datasheet $cell at commit [dict get $context commit]" \
        "on the netlist of signoff run signoff/$cell.toml"]]
    set images [dict create]
    foreach {suffix file} $drawn {
        dict set images $suffix [file tail $file]
    }
    dict set context images $images
    dict set context layout_image [relative [file join doc ${cell}_layout.png] $doc_folder]

    # document and plots beside their places, then every file into place
    set moves [list [write_text $doc_file [document $context]\n] $doc_file]
    foreach {suffix file} $drawn {
        set target [file join $doc_folder [file tail $file]]
        file copy -force $file $target.partial
        lappend moves $target.partial $target
    }
    foreach {partial target} $moves {
        file rename -force $partial $target
    }
    return [list "wrote $doc_file and [llength [dict keys $images]] plots from $run_folder at commit [dict get $context commit]"]
}
