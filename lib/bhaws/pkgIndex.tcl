# ==============================================================================
# pkgIndex.tcl    package index of bhaws
# ==============================================================================

package ifneeded bhaws 0.1 [list apply {{folder} {
    foreach part {fbcascode replica preamp_latch schematic ngspice limits lut resistor spec compare sweep bench model datasheet noise noise_source window crossings} {
        source [file join $folder $part.tcl]
    }
    source [file join $folder bhaws.tcl]
}} $dir]
