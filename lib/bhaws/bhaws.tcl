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
        size {
            switch -- [lindex $args 0] {
                fbcascode {
                    return [::bhaws::fbcascode::size_command {*}[lrange $args 1 end]]
                }
                preamp_latch {
                    return [::bhaws::preamp_latch::size_command {*}[lrange $args 1 end]]
                }
            }
            error "usage: bhaws size fbcascode -spec FILE -gmid G ?-o FOLDER? ?-lut FOLDER?,\
or bhaws size preamp_latch -from CELL -noise-source .noise ?-spec FILE? ?-o FOLDER? ?-lut FOLDER?;\
known topologies: fbcascode, preamp_latch"
        }
        compare {
            return [::bhaws::compare::command {*}$args]
        }
        sweep {
            return [::bhaws::sweep::command {*}$args]
        }
        bench {
            return [::bhaws::bench::command {*}$args]
        }
        model {
            return [::bhaws::model::command {*}$args]
        }
        datasheet {
            return [::bhaws::datasheet::command {*}$args]
        }
        noise {
            return [::bhaws::noise::command {*}$args]
        }
        static {
            return [::bhaws::preamp_latch::static_command {*}$args]
        }
        window {
            return [::bhaws::window::command {*}$args]
        }
        default {
            error "unknown command '$command'; known: schematic, lut, size, compare, sweep, bench, model, datasheet, noise, static, window"
        }
    }
}

package provide bhaws 0.1
