# ==============================================================================
# ngspice.test    runner: figures, one thread, and failed runs
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set runs [file join $root runs tests ngspice]
lappend auto_path [file join $root lib]
package require bhaws

# made before the first test, which is when tcltest lists the files present
file mkdir $runs

# A divider of two 1k resistors from 1 V, with control lines added.
proc divider_deck {control} {
    return [join [list \
        "* runner test" \
        "vs    src  0  dc 1 ac 1" \
        "rtop  src  out  1k" \
        "rbot  out  0    1k" \
        ".control" \
        "set num_threads=1" \
        "op" \
        {*}$control \
        ".endc" \
        ".end"] \n]
}

proc run_deck {name deck {wanted {}}} {
    ::bhaws::ngspice::run [file join $::runs $name] $deck $wanted
}

proc read_text {file} {
    set channel [open $file r]
    set text [read $channel]
    close $channel
    return $text
}

# ------------------------------------------------------------------------------
# figures
# ------------------------------------------------------------------------------

# print, echo, and meas with its "at=" tail
test ngspice-figures {print, echo and meas lines are read} -body {
    set deck [divider_deck {
        {let half = v(out)}
        {print half}
        {echo "echoed = -3.5e-3"}
        {ac lin 3 1e6 3e6}
        {meas ac largest max vm(out)}
    }]
    set result [run_deck figures $deck {half echoed largest}]
    lmap name {half echoed largest} {format %.4g [dict get $result $name]}
} -result {0.5 -0.0035 0.5}

test ngspice-finite {finite numbers only} -body {
    lmap value {1.5 -2e-3 .5 -0.000000e+00 1e999 nan inf -inf 1.2.3 {} 5e+09,0e+00 12abc} {
        ::bhaws::ngspice::finite $value
    }
} -result {1 1 1 1 0 0 0 0 0 0 0 0}

test ngspice-error-lines {error lines found, the title ignored} -body {
    ::bhaws::ngspice::error_lines [join {
        "Circuit: * undefined error case"
        "doAnalyses: TRAN:  Timestep too small; time = 1e-9"
        "No. of Data Rows : 370"
        " meas ac edge_hz when transfer_db=-3 fall=1 from=10e6 failed!"
    } \n]
} -result {{doAnalyses: TRAN:  Timestep too small; time = 1e-9} {meas ac edge_hz when transfer_db=-3 fall=1 from=10e6 failed!}}

# ngspice 45's report of an instance that no model bin takes: the reason
# stands two lines below the line that names the error.
test ngspice-error-reason {a line ending in a colon is quoted with the two lines after it} -body {
    ::bhaws::ngspice::error_lines [join {
        "Error on line 770 or its substitute:"
        "  m.xg1.msky130_fd_pr__nfet_01v8 dg1 gg1 0 b nshort_model l=5e-08 w=5"
        ""
        "could not find a valid modelname"
        "    Simulation interrupted due to error!"
    } \n]
} -result {{Error on line 770 or its substitute: m.xg1.msky130_fd_pr__nfet_01v8 dg1 gg1 0 b nshort_model l=5e-08 w=5 could not find a valid modelname} {could not find a valid modelname} {Simulation interrupted due to error!}}

# One line for each pattern, so that the word filter in front of the
# patterns is seen to let every one of them through.
test ngspice-error-words {a line of each error pattern is found} -body {
    set lines {
        "Error: on line 3"
        "a fatal error in the parser"
        "no such vector v(x)"
        "vector x is not available or has zero length"
        "no such command 'plot2'"
        "parameter r_missing undefined"
        "can't find model nshort"
        "could not find include file"
        "cannot compute the operating point"
        "doAnalyses: Timestep too small"
        "singular matrix: check node x"
        "gmin stepping: iteration limit reached"
        "tran simulation(s) aborted"
        "meas ac edge when vm(out)=1 failed!"
    }
    expr {[llength [::bhaws::ngspice::error_lines [join $lines \n]]] == [llength $lines]
          && [llength $lines] == [llength $::bhaws::ngspice::error_patterns] + 2}
} -result 1

# ------------------------------------------------------------------------------
# one thread, no .spiceinit
# ------------------------------------------------------------------------------

test ngspice-thread-added {set num_threads=1 added after .control} -body {
    set deck [string map {"set num_threads=1\n" ""} [divider_deck {{print v(out)}}]]
    run_deck thread_added $deck
    set lines [split [read_text [file join $runs thread_added deck.sp]] \n]
    lrange $lines [lsearch $lines .control] [lsearch $lines .control]+1
} -result {.control {set num_threads=1}}

test ngspice-thread-other {a deck with four threads is refused} -body {
    run_deck thread_other [string map {num_threads=1 num_threads=4} [divider_deck {}]]
} -returnCodes error -errorCode {BHAWS NGSPICE DECK} -match glob -result {*num_threads=4*}

test ngspice-no-control {a deck without .control is refused} -body {
    run_deck no_control "* runner test\nr1 a 0 1k\n.end\n"
} -returnCodes error -errorCode {BHAWS NGSPICE DECK} -result {deck has no .control block to set one thread in}

# Both .spiceinit files would print a figure if ngspice read them.
test ngspice-spiceinit {the runner's start-up file replaces those in HOME and in the run folder} -setup {
    set home [file join $runs home]
    file mkdir $home [file join $runs spiceinit]
    foreach folder [list $home [file join $runs spiceinit]] {
        set channel [open [file join $folder .spiceinit] w]
        puts $channel {echo "from_spiceinit = 1"}
        close $channel
    }
    set saved_home $env(HOME)
    set env(HOME) $home
} -body {
    dict exists [run_deck spiceinit [divider_deck {{print v(out)}}]] from_spiceinit
} -cleanup {
    set env(HOME) $saved_home
} -result 0

# Without the kit's HSPICE compatibility a device of ten fingers carries
# about 8% more than ten devices of one finger.
test ngspice-compatibility {ten fingers of nfet_01v8 carry ten times one finger} -body {
    set library [::bhaws::lut::library sky130A]
    set deck [join [list \
        "* compatibility test" \
        ".lib $library tt" \
        "xten  d10 g 0 0 sky130_fd_pr__nfet_01v8 l=0.25 w=50 nf=10 ad=7.25 as=7.25 pd=52.9 ps=52.9" \
        "xone  d1  g 0 0 sky130_fd_pr__nfet_01v8 l=0.25 w=5 nf=1 ad=0.725 as=0.725 pd=5.29 ps=5.29" \
        "vd10  d10 0 0.3" \
        "vd1   d1  0 0.3" \
        "vg    g   0 0.75" \
        ".control" "op" "let ratio = i(vd10)/i(vd1)" "print ratio" ".endc" ".end"] \n]
    set ratio [dict get [run_deck compatibility $deck ratio] ratio]
    expr {abs($ratio - 10) < 1e-4 ? "ten" : $ratio}
} -result ten

# ------------------------------------------------------------------------------
# failed runs
# ------------------------------------------------------------------------------

test ngspice-no-program {ngspice missing} -setup {
    set ::bhaws::ngspice::program no-such-ngspice
} -body {
    run_deck no_program [divider_deck {}]
} -cleanup {
    set ::bhaws::ngspice::program ngspice
} -returnCodes error -errorCode {BHAWS NGSPICE PROGRAM} -result {no-such-ngspice not found on PATH}

test ngspice-exit-status {undefined parameter: non-zero exit} -body {
    run_deck exit_status [string map {"1k\n.control" "{r_missing}\n.control"} [divider_deck {}]]
} -returnCodes error -errorCode {BHAWS NGSPICE EXIT} -match glob -result {*status 1*r_missing*}

test ngspice-error-line {vector that does not exist, exit 0} -body {
    run_deck error_line [divider_deck {{print v(nowhere)}}]
} -returnCodes error -errorCode {BHAWS NGSPICE LOG} -match glob -result {*nowhere*}

test ngspice-meas-failed {meas that finds no crossing} -body {
    run_deck meas_failed [divider_deck {{ac lin 3 1e6 3e6} {meas ac never when vm(out)=2 cross=1}}]
} -returnCodes error -errorCode {BHAWS NGSPICE LOG} -match glob -result {*never*}

test ngspice-garbled {value that is not a number} -body {
    run_deck garbled [divider_deck {{echo "broken = 1.2.3"}}]
} -returnCodes error -errorCode {BHAWS NGSPICE VALUE} -match glob -result {*broken = 1.2.3*}

test ngspice-twice {figure printed twice} -body {
    run_deck twice [divider_deck {{let half = v(out)} {print half} {print half}}]
} -returnCodes error -errorCode {BHAWS NGSPICE VALUE} -match glob -result {*half twice*}

test ngspice-missing-figure {asked-for figure not printed} -body {
    run_deck missing_figure [divider_deck {{let half = v(out)} {print half}}] {half gain_db}
} -returnCodes error -errorCode {BHAWS NGSPICE FIGURE} -match glob -result {*printed no gain_db}

# ------------------------------------------------------------------------------
# parallel runs
# ------------------------------------------------------------------------------

proc echo_deck {value} {
    return [divider_deck [list "echo \"value = $value\""]]
}

test ngspice-parallel-order {outputs by key, whatever order the runs end in} -body {
    set jobs {}
    foreach value {3 1 2} {
        lappend jobs [list job$value [file join $runs parallel job$value] [echo_deck $value]]
    }
    set outputs [::bhaws::ngspice::run_all $jobs 3]
    list [dict keys $outputs] [lmap key [dict keys $outputs] {
        dict get [::bhaws::ngspice::figures [dict get $outputs $key]] value
    }]
} -result {{job3 job1 job2} {3 1 2}}

test ngspice-parallel-lines {every line of standard output reaches on_line} -body {
    set ::seen {}
    ::bhaws::ngspice::run_all [list [list one [file join $runs lines one] [echo_deck 7]]] 1 \
        [list apply {{key line} {if {[string match value* $line]} {lappend ::seen $key $line}}}]
    set ::seen
} -result {one {value = 7}}

test ngspice-parallel-failed {one failed run is the error once all have ended} -body {
    set jobs [list \
        [list good  [file join $runs failed good]  [echo_deck 1]] \
        [list bad   [file join $runs failed bad]   [divider_deck {{print v(nowhere)}}]] \
        [list later [file join $runs failed later] [echo_deck 2]]]
    set status [catch {::bhaws::ngspice::run_all $jobs 1} message options]
    list $status [dict get $options -errorcode] [string match *bad*nowhere* $message] \
        [file exists [file join $runs failed later ngspice.log]]
} -result {1 {BHAWS NGSPICE LOG} 1 1}

test ngspice-parallel-handler {an error in on_line ends the run as failed, not waiting} -body {
    ::bhaws::ngspice::run_all [list [list one [file join $runs handler one] [echo_deck 7]]] 1 \
        [list apply {{key line} {error "handler broke"}}]
} -returnCodes error -errorCode {BHAWS NGSPICE EXIT} -match glob -result {*handler broke}

test ngspice-parallel-end {on_end hears each run as it ends, a failed one too} -body {
    set ::ended {}
    set jobs [list \
        [list good [file join $runs ended good] [echo_deck 1]] \
        [list bad  [file join $runs ended bad]  [divider_deck {{print v(nowhere)}}]]]
    catch {::bhaws::ngspice::run_all $jobs 1 {} [list apply {{key status} {lappend ::ended $key $status}}]}
    set ::ended
} -result {good ok bad LOG}

test ngspice-parallel-end-error {an error in on_end fails the run, once} -body {
    ::bhaws::ngspice::run_all [list [list one [file join $runs end_error one] [echo_deck 7]]] 1 {} \
        [list apply {{key status} {error "end broke"}}]
} -returnCodes error -errorCode {BHAWS NGSPICE EXIT} -match glob -result {*end broke}

test ngspice-parallel-workers {a worker count of 0} -body {
    ::bhaws::ngspice::run_all [list [list one [file join $runs workers one] [echo_deck 7]]] 0
} -returnCodes error -errorCode {BHAWS NGSPICE DECK} -result {worker count '0' is not a positive integer}

test ngspice-parallel-keys {two jobs with one key} -body {
    ::bhaws::ngspice::run_all [list [list one a [echo_deck 1]] [list one b [echo_deck 2]]] 2
} -returnCodes error -errorCode {BHAWS NGSPICE DECK} -result {two jobs share a key}

# ngspice writes the two streams unsynchronised, so they go to two files;
# an error on standard error still fails the run.
test ngspice-parallel-streams {standard error kept apart and searched} -body {
    set folder [file join $runs streams one]
    set status [catch {::bhaws::ngspice::run_all [list [list one $folder [divider_deck {{print v(nowhere)}}]]] 1}]
    list $status [string match *nowhere* [read_text [file join $folder ngspice.err]]] \
        [string match *nowhere* [read_text [file join $folder ngspice.log]]]
} -result {1 1 0}

cleanupTests
