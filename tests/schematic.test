# ==============================================================================
# schematic.test    schematic writer against a small parameter set
# ==============================================================================

package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] lib]
package require bhaws

set cases  [file join $here cases]
set folder [file join [file dirname $here] runs tests schematic]
file delete -force $folder
file mkdir $folder

# ------------------------------------------------------------------------------
# helpers
# ------------------------------------------------------------------------------

# instance lines of a written schematic, as {name symbol attributes}
proc instances {file} {
    set channel [open $file]
    set text [read $channel]
    close $channel
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^C \{sky130_fd_pr/([^\}]+)\.sym\} \S+ \S+ \S+ \S+ \{name=(\S+) (.*)\}$} $line -> symbol name attributes]} {
            lappend found [list $name $symbol $attributes]
        }
    }
    return $found
}

# labels of a written schematic, as a list of net names
proc labels {file} {
    set channel [open $file]
    set text [read $channel]
    close $channel
    return [regexp -all -inline {lab=[A-Z0-9_]+} $text]
}

# a copy of the small set with one line changed
proc variant {name pattern replacement} {
    global cases folder
    set channel [open [file join $cases small_params.tcl]]
    set text [read $channel]
    close $channel
    set changed [regsub -line $pattern $text $replacement]
    set file [file join $folder ${name}_params.tcl]
    set channel [open $file w]
    puts -nonewline $channel $changed
    close $channel
    return $file
}

# ------------------------------------------------------------------------------
# normal writing
# ------------------------------------------------------------------------------

test schematic-1.1 {one instance per transistor and per resistor segment} -body {
    set written [::bhaws::schematic::write [file join $cases small_params.tcl] [file join $folder small]]
    llength [instances [lindex $written 0]]
} -result [expr {6 + 3 + 1 + 1 + 1 + 3 + 1 + 2}]

test schematic-1.2 {total width and finger count of a transistor} -body {
    set found [instances [file join $folder small small.sch]]
    set mp [lsearch -inline -index 0 $found MP]
    list [lindex $mp 1] [regexp -inline {W=\S+} [lindex $mp 2]] [regexp -inline {nf=\S+} [lindex $mp 2]] [regexp -inline {L=\S+} [lindex $mp 2]]
} -result {pfet_01v8 W=8 nf=2 L=0.5}

test schematic-1.3 {resistor width chooses the kit model} -body {
    set found [instances [file join $folder small small.sch]]
    list [lindex [lsearch -inline -index 0 $found RD1] 1] [lindex [lsearch -inline -index 0 $found RFILT2] 1]
} -result {res_high_po_2p85 res_high_po_0p69}

test schematic-1.4 {series segments chain through inner nets} -body {
    set nets [labels [file join $folder small small.sch]]
    list [llength [lsearch -all $nets lab=RFILT_1]] [llength [lsearch -all $nets lab=RFILT_2]] [llength [lsearch -all $nets lab=RFILT_3]]
} -result {2 2 0}

test schematic-1.5 {parallel segments share both ends} -body {
    set nets [labels [file join $folder small small.sch]]
    llength [lsearch -all $nets lab=RD_1]
} -result 0

test schematic-1.6 {symbol carries the four ports in order} -body {
    set channel [open [file join $folder small small.sym]]
    set text [read $channel]
    close $channel
    regexp -all -inline {name=(?:IN|OUT|VDD|VSS) dir=[a-z]+} $text
} -result {{name=IN dir=in} {name=OUT dir=out} {name=VDD dir=inout} {name=VSS dir=inout}}

# ------------------------------------------------------------------------------
# bad inputs
# ------------------------------------------------------------------------------

test schematic-2.1 {missing parameter file fails} -body {
    ::bhaws::schematic::write [file join $folder nothing_params.tcl] [file join $folder nothing]
} -returnCodes error -match glob -result {no parameter file *}

# an unclosed brace
set garbled "dict set params rx \{width 2.85"

test schematic-2.2 {garbled parameter file fails} -body {
    ::bhaws::schematic::write [variant garbled {^dict set params rx .*$} $garbled] [file join $folder garbled]
} -returnCodes error -match glob -result {parameter file *}

test schematic-2.3 {a device left out fails with its name} -body {
    ::bhaws::schematic::write [variant short {^dict set params rref .*$} {}] [file join $folder short]
} -returnCodes error -result {the parameters have no entry for rref}

test schematic-2.4 {a resistor width the kit lacks fails} -body {
    ::bhaws::schematic::write [variant wide {width 2.85  segment_length 9.0} {width 3.00  segment_length 9.0}] [file join $folder wide]
} -returnCodes error -result {res_high_po has no width 3.00}

test schematic-2.5 {a file that sets no params fails} -body {
    set file [file join $folder empty_params.tcl]
    set channel [open $file w]
    puts $channel "set other 1"
    close $channel
    ::bhaws::schematic::write $file [file join $folder empty]
} -returnCodes error -match glob -result {*sets no dict params}

# ------------------------------------------------------------------------------
# shell entry
# ------------------------------------------------------------------------------

set entry [file join [file dirname $here] bin bhaws]

test schematic-3.1 {bin/bhaws writes the schematic and names the files} -body {
    exec $entry schematic [file join $cases small_params.tcl] -o [file join $folder shell]
} -result "[file join $folder shell small.sch]\n[file join $folder shell small.sym]"

test schematic-3.2 {bin/bhaws fails on an unknown command} -body {
    exec $entry nothing
} -returnCodes error -match glob -result {bhaws: unknown command 'nothing'*}

test schematic-3.3 {bin/bhaws fails on a missing parameter file} -body {
    exec $entry schematic [file join $folder absent_params.tcl]
} -returnCodes error -match glob -result {bhaws: no parameter file *}

cleanupTests
