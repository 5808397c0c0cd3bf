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
test ngspice-spiceinit {.spiceinit in HOME and in the run folder unread} -setup {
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

cleanupTests
