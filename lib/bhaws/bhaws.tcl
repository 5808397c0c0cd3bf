# ==============================================================================
# bhaws.tcl    command dispatch of the bhaws package
# ==============================================================================

namespace eval ::bhaws {
    namespace export bhaws
}

# ------------------------------------------------------------------------------
# commands
# ------------------------------------------------------------------------------

proc ::bhaws::bhaws {command args} {
    switch -- $command {
        schematic {
            if {[llength $args] == 1} {
                return [::bhaws::schematic::write [lindex $args 0]]
            }
            if {[llength $args] == 3 && [lindex $args 1] eq "-o"} {
                return [::bhaws::schematic::write [lindex $args 0] [lindex $args 2]]
            }
            error "usage: bhaws schematic PARAMS_FILE ?-o FOLDER?"
        }
        lut {
            return [::bhaws::lut::command {*}$args]
        }
        default {
            error "unknown command '$command'; known: schematic, lut"
        }
    }
}

package provide bhaws 0.1
