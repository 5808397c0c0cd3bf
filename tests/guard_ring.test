# ==============================================================================
# guard_ring.test    substrate guard ring check on drawn cases
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root   [file dirname [file dirname [file normalize [info script]]]]
set cases  [file join $root tests cases]
set runs   [file join $root runs tests guard_ring]
set python [expr {[info exists env(PYTHON_EXE)] && $env(PYTHON_EXE) ne "" ? $env(PYTHON_EXE) : "python3"}]
set check  [file join $root layout guard_ring.py]
file delete -force $runs
file mkdir $runs
cd $root

# ------------------------------------------------------------------------------
# helpers
# ------------------------------------------------------------------------------

# exit status and last line of the check, on one file or none
proc judge {args} {
    set status [catch {exec $::python $::check {*}$args 2>@1} output options]
    set code 0
    if {$status} {
        set error [dict get $options -errorcode]
        if {[lindex $error 0] ne "CHILDSTATUS"} {
            return [list crashed $output]
        }
        set code [lindex $error 2]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    return [list $code [lindex [split [string trim $output] \n] end]]
}

proc case {name} {
    return [judge [file join $::runs $name.gds]]
}

# all output of the check on one file
proc found {file} {
    catch {exec $::python $::check $file 2>@1} output
    return $output
}

test guard_ring-0.1 {the cases are drawn} -body {
    llength [exec $python [file join $cases guard_ring_cases.py] $runs]
} -result 22

# ------------------------------------------------------------------------------
# rings
# ------------------------------------------------------------------------------

test guard_ring-1.1 {a closed ring tied to VSS} -body {
    case closed
} -result {0 {guard_ring: PASS}}

test guard_ring-1.2 {a ring with one gap of 1 um} -body {
    case gap
} -result {1 {guard_ring: FAIL: no closed ring of substrate tap: every piece is open}}

test guard_ring-1.3 {a ring whose tap has a gap of 5 nm} -body {
    case gap_5nm
} -result {1 {guard_ring: FAIL: no closed ring of substrate tap: every piece is open}}

test guard_ring-1.4 {no ring} -body {
    case no_ring
} -result {1 {guard_ring: FAIL: no substrate tap in the layout}}

test guard_ring-1.5 {a ring of n-tap, not substrate tap} -body {
    case n_tap_ring
} -result {1 {guard_ring: FAIL: no substrate tap in the layout}}

test guard_ring-1.6 {a ring tied to VSS through via1 and met2} -body {
    case tied_by_via
} -result {0 {guard_ring: PASS}}

# ------------------------------------------------------------------------------
# fingers
# ------------------------------------------------------------------------------

test guard_ring-2.1 {a ring that leaves one finger out} -body {
    case finger_out
} -result {1 {guard_ring: FAIL: 1 of 6 fingers lie outside the ring, the first at (12.58, 3.00)}}

test guard_ring-2.2 {a finger whose edge lies on the ring's inner edge} -body {
    case finger_on_edge
} -result {0 {guard_ring: PASS}}

test guard_ring-2.3 {a finger 5 nm into the ring} -body {
    case finger_past_edge
} -result {1 {guard_ring: FAIL: 1 of 6 fingers lie outside the ring, the first at (9.52, 6.75)}}

test guard_ring-2.4 {no n-channel gate} -body {
    case no_gate
} -result {1 {guard_ring: FAIL: no n-channel gate in the layout}}

# Two rings side by side: the check takes the one that holds most fingers,
# whichever side it is on.
test guard_ring-2.5 {the enclosing ring on the left of an empty one} -body {
    case ring_left
} -result {0 {guard_ring: PASS}}

test guard_ring-2.6 {the enclosing ring on the right of an empty one} -body {
    case ring_right
} -result {0 {guard_ring: PASS}}

test guard_ring-2.7 {devices split between two rings, three fingers on the left} -body {
    list [case split_left] [regexp -line {^ring at \(5.00, 4.50\): encloses 3 of 4 fingers$} \
        [found [file join $runs split_left.gds]]]
} -result {{1 {guard_ring: FAIL: 1 of 4 fingers lie outside the ring, the first at (14.58, 6.00)}} 1}

test guard_ring-2.8 {devices split between two rings, three fingers on the right} -body {
    list [case split_right] [regexp -line {^ring at \(17.00, 4.50\): encloses 3 of 4 fingers$} \
        [found [file join $runs split_right.gds]]]
} -result {{1 {guard_ring: FAIL: 1 of 4 fingers lie outside the ring, the first at (2.58, 6.00)}} 1}

# ------------------------------------------------------------------------------
# contacts and net
# ------------------------------------------------------------------------------

test guard_ring-3.1 {li with a gap over a closed tap ring} -body {
    case li_gap
} -result {1 {guard_ring: FAIL: the li over the ring is not closed around the fingers}}

test guard_ring-3.2 {met1 with a gap over a closed tap ring} -body {
    case met1_gap
} -result {1 {guard_ring: FAIL: the met1 over the ring is not closed around the fingers}}

test guard_ring-3.3 {no licon on the ring} -body {
    case no_licon
} -result {1 {guard_ring: FAIL: the ring has no licon to li}}

test guard_ring-3.4 {no mcon on the ring} -body {
    case no_mcon
} -result {1 {guard_ring: FAIL: the ring has no mcon to met1}}

test guard_ring-3.5 {a ring tied to VDD} -body {
    case untied
} -result {1 {guard_ring: FAIL: the ring is not tied to VSS alone}}

test guard_ring-3.6 {a ring on a net with no label} -body {
    case unlabelled
} -result {1 {guard_ring: FAIL: the ring is not tied to VSS alone}}

test guard_ring-3.7 {a ring on a net labelled both VSS and VDD} -body {
    list [case shorted] [regexp -line {^ring net: VDD, VSS$} [found [file join $runs shorted.gds]]]
} -result {{1 {guard_ring: FAIL: the ring is not tied to VSS alone}} 1}

# ------------------------------------------------------------------------------
# files
# ------------------------------------------------------------------------------

test guard_ring-4.1 {a missing file} -body {
    judge [file join $runs absent.gds]
} -match glob -result {2 {guard_ring: ERROR: no such file: */absent.gds}}

test guard_ring-4.2 {a file that is not GDS} -body {
    case garbled
} -match glob -result {2 {guard_ring: ERROR: can't read */garbled.gds: *}}

test guard_ring-4.3 {a file with two top cells} -body {
    case two_tops
} -match glob -result {2 {guard_ring: ERROR: */two_tops.gds has 2 top cells, not one}}

test guard_ring-4.4 {no file named} -body {
    judge
} -result {2 {usage: guard_ring.py FILE.gds}}

# ------------------------------------------------------------------------------
# the built layout
# ------------------------------------------------------------------------------

# The devices that the check finds by their layers, against the parameter
# file: M1 and M2 must be among them, finger for finger.
test guard_ring-5.1 {the built layout passes, with M1 and M2 found} -body {
    source design/ifamp/ifamp_params.tcl
    set output [found build/layout/ifamp.gds]
    set seen {}
    foreach name {m1 m2 mcc} {
        set sizes [dict get $params $name]
        set line [format {: %d fingers, W %.3f um, L %.3f um} [dict get $sizes fingers] \
            [dict get $sizes finger_width] [dict get $sizes length]]
        lappend seen $name [expr {[string first $line $output] >= 0}]
    }
    list $seen [lindex [split [string trim $output] \n] end]
} -result {{m1 1 m2 1 mcc 1} {guard_ring: PASS}}

cleanupTests
