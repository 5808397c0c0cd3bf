# ==============================================================================
# hosts.test    bhaws in tclsh, xschem and Magic, from outside
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root  [file dirname [file dirname [file normalize [info script]]]]
set runs  [file join $root runs tests hosts]
lappend auto_path [file join $root lib]
package require bhaws
file delete -force $runs
file mkdir $runs
cd $root

# ------------------------------------------------------------------------------
# helpers
# ------------------------------------------------------------------------------

proc write_text {file text} {
    file mkdir [file dirname $file]
    set channel [open $file w]
    puts -nonewline $channel $text
    close $channel
    return $file
}

# Command line of a host that runs a script and ends; a host that is not
# installed fails the test.
proc host_command {host script} {
    switch -- $host {
        tclsh  {set program tclsh;  set line [list tclsh $script]}
        xschem {set program xschem; set line [list xschem --no_x -r -q --script $script]}
        magic  {set program magic;  set line [list magic -dnull -noconsole $script]}
    }
    unset -nocomplain ::auto_execs($program)
    if {[auto_execok $program] eq ""} {
        error "host $host is not installed"
    }
    return $line
}

# Lines of the script's own output, marked "bhaws>", run by the host in
# the folder /, which is outside every project.
proc host_run {host body} {
    set script [write_text [file join $::runs $host.tcl] \
        "lappend auto_path [list [file join $::root lib]]\npackage require bhaws\n$body\n"]
    set line [host_command $host $script]
    set output [exec sh -c "cd / && [join [lmap word $line {format '%s' $word}] { }] < /dev/null 2>&1"]
    return [lmap text [lsearch -all -inline [split $output \n] "bhaws> *"] {string range $text 7 end}]
}

# The calls of the user's first session: a lookup and a sizing into a run
# folder, and one call without -project.
proc session_body {host} {
    set out [file join $::runs $host size]
    return [string map [list ROOT [list $::root] OUT [list $out]] {
        puts "bhaws> [join [bhaws -project ROOT lut lookup -device nfet_01v8 -corner tt -L 0.15 -vds 0.9 -vsb 0 -gmid 12 id_w] {; }]"
        puts "bhaws> [lindex [bhaws -project ROOT size fbcascode -spec specs/ifamp.tcl -gmid 18 -o OUT] 0]"
        puts "bhaws> [file exists [file join OUT ifamp_params.tcl]]"
        catch {bhaws lut lookup -device nfet_01v8 -corner tt -L 0.15 -vds 0.9 -vsb 0 -gmid 12 id_w} message
        puts "bhaws> $message"
        puts "bhaws> [pwd]"
    }]
}

set session_result [list \
    "id_w = 17.2004" \
    "bhaws size fbcascode -spec specs/ifamp.tcl -gmid 18: every target met" \
    1 \
    "no bhaws project at or above /: no folder holds signoff/ and specs/; give -project DIR" \
    /]

# A spec with one word that the spec's interpreter refuses, sized in
# Magic; the console must answer the next command.
proc refused_spec {word line} {
    set spec [write_text [file join $::runs refused $word.tcl] \
        "set spec \[dict create cell ifamp\]\n$line\ndict set spec topology fbcascode\n"]
    set body [string map [list ROOT [list $::root] SPEC [list $spec]] {
        catch {bhaws -project ROOT size fbcascode -spec SPEC -gmid 18 -o /nonexistent} message
        puts "bhaws> $message"
        puts "bhaws> next [expr {6 * 7}]"
    }]
    return [host_run magic $body]
}

# ------------------------------------------------------------------------------
# hosts
# ------------------------------------------------------------------------------

test hosts-1 {tclsh: the global command from outside the project} -body {
    host_run tclsh [session_body tclsh]
} -result $session_result

test hosts-2 {xschem: the global command from outside the project} -body {
    host_run xschem [session_body xschem]
} -result $session_result

test hosts-3 {Magic: the global command from outside the project} -body {
    host_run magic [session_body magic]
} -result $session_result

test hosts-4 {a missing host fails} -body {
    host_command tclsh /dev/null
    set path $::env(PATH)
    set ::env(PATH) /nonexistent
    try {
        host_command magic /dev/null
    } finally {
        set ::env(PATH) $path
    }
} -returnCodes error -result {host magic is not installed}

# ------------------------------------------------------------------------------
# spec files
# ------------------------------------------------------------------------------

test spec-1 {exit in a spec: one line with file and line, Magic goes on} -body {
    refused_spec exit "exit 3"
} -match glob -result {{spec file */refused/exit.tcl line 2: 'exit' is not allowed in a data file} {next 42}}

test spec-2 {exec in a spec} -body {
    refused_spec exec "exec touch /tmp/bhaws_refused"
} -match glob -result {{spec file */refused/exec.tcl line 2: 'exec' is not allowed in a data file} {next 42}}

test spec-3 {file delete in a spec} -body {
    refused_spec file "file delete -force /tmp/bhaws_refused"
} -match glob -result {{spec file */refused/file.tcl line 2: 'file' is not allowed in a data file} {next 42}}

test spec-4 {source in a spec} -body {
    refused_spec source "source /dev/null"
} -match glob -result {{spec file */refused/source.tcl line 2: 'source' is not allowed in a data file} {next 42}}

# ------------------------------------------------------------------------------
# messages
# ------------------------------------------------------------------------------

test message-1 {bhaws alone prints the usage with its commands} -body {
    catch {bhaws} message
    set message
} -result {usage: bhaws ?-project DIR? COMMAND ?WORDS ...?; commands: schematic, lut, size, compare, sweep, bench, window, crossings, model, datasheet, noise, static}

test message-2 {-project on a folder that is not a project} -body {
    catch {bhaws -project $runs lut lookup} message
    set message
} -result "-project $runs holds no signoff/ and specs/"

test message-3 {the caller's folder is kept after a failed command} -body {
    cd $runs
    catch {bhaws lut lookup -device nfet_01v8 -corner nokit -L 0.15 -vds 0.9 -vsb 0 -gmid 12 id_w} message
    set here [pwd]
    cd $root
    list $message [expr {$here eq $runs}]
} -result {{unknown corner 'nokit'; corners with tables of sky130_fd_pr__nfet_01v8: ff_cold, ss_hot, tt} 1}

# ------------------------------------------------------------------------------
# options of every command
# ------------------------------------------------------------------------------

# the first words of the usage that -help after each command returns
test options-1 {-help after any command returns its usage} -body {
    lmap command $::bhaws::commands {
        lrange [split [lindex [bhaws $command -help] 0]] 0 2
    }
} -result {{usage: bhaws schematic} {usage: bhaws lut} {usage: bhaws size} {usage: bhaws compare} {usage: bhaws sweep} {usage: bhaws bench} {usage: bhaws window} {usage: bhaws crossings} {usage: bhaws model} {usage: bhaws datasheet} {usage: bhaws noise} {usage: bhaws static}}

# Each command stops on the repeated option before it reads or runs
# anything else.
test options-2 {an option given twice is an error in every command} -body {
    set found {}
    foreach words {
        {size fbcascode -spec specs/ifamp.tcl -gmid 18 -gmid 12}
        {size preamp_latch -from ifamp -from ifamp}
        {compare ifamp -corners tt -corners ss_hot}
        {sweep ifamp -steps 3 -steps 5}
        {bench ifamp -mc 1 -mc 2}
        {window ifamp -span 0:1 -span 0:2}
        {crossings ifamp -j 1 -j 2}
        {model ifamp -j 1 -j 2}
        {datasheet ifamp -doc a -doc b}
        {noise fit -log a -log b}
        {static preamp_latch -corner tt -corner tt}
        {lut build -L 0.15 -L 0.5}
        {lut lookup -L 0.15 -L 0.5 id_w}
    } {
        catch {bhaws {*}$words} message
        lappend found [string match "*option * is given twice*" $message]
    }
    set found
} -result {1 1 1 1 1 1 1 1 1 1 1 1 1}

test options-3 {an empty -corners is an error, not every corner} -body {
    lmap words {{lut build -corners {}} {compare ifamp -corners {}} {bench ifamp -corners {}} {window ifamp -corners {}}} {
        catch {bhaws {*}$words} message
        set message
    }
} -result [lrepeat 4 {option -corners is empty; leave it out for every one}]

test options-4 {a list that cannot be read names its option} -body {
    catch {bhaws lut build -L "\{0.15 0.3"} message
    set message
} -result "option -L: '\{0.15 0.3' is not a list"

cleanupTests
