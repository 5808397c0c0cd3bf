# ==============================================================================
# fbcascode.tcl    resistive-feedback cascode topology
# ==============================================================================

namespace eval ::bhaws::fbcascode {}

# ------------------------------------------------------------------------------
# connections
# ------------------------------------------------------------------------------

# Nets of each device, in the kit symbol's pin order: drain gate source body
# for a transistor, plus and minus for a resistor, whose body is VSS.
proc ::bhaws::fbcascode::connections {} {
    return {
        m1          {X    IN   VSS  VSS}
        m2          {OUT  VCAS X    VSS}
        mp          {OUT  PG   VDD  VDD}
        mpb         {PB   PB   VDD  VDD}
        mcf         {VDD  PG   VDD  VDD}
        mcc         {VSS  VCAS VSS  VSS}
        rd          {VDD  OUT}
        rfb         {OUT  IN}
        rx          {IN   VSS}
        rref        {PB   VSS}
        rfilt       {PB   PG}
        rcas_top    {VDD  VCAS}
        rcas_bottom {VCAS VSS}
    }
}

# ------------------------------------------------------------------------------
# devices
# ------------------------------------------------------------------------------

# One entry per schematic instance: a resistor array becomes one instance
# per segment, with inner nets NAME_1, NAME_2 ... between series segments.
proc ::bhaws::fbcascode::devices {params} {
    set devices {}
    dict for {name nets} [connections] {
        if {![dict exists $params $name]} {
            error "the parameters have no entry for $name"
        }
        set sizes [dict get $params $name]
        if {[dict exists $sizes model]} {
            lappend devices [list $name mos $sizes $nets]
            continue
        }
        lassign $nets plus minus
        set count [dict get $sizes segments]
        for {set segment 1} {$segment <= $count} {incr segment} {
            if {[dict get $sizes joined] eq "parallel"} {
                set ends [list $plus $minus]
            } else {
                set from [expr {$segment == 1      ? $plus  : "[string toupper $name]_[expr {$segment - 1}]"}]
                set to   [expr {$segment == $count ? $minus : "[string toupper $name]_$segment"}]
                set ends [list $from $to]
            }
            lappend devices [list $name$segment resistor $sizes $ends]
        }
    }
    return $devices
}
