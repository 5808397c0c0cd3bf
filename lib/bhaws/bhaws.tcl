# ==============================================================================
# bhaws.tcl    command dispatch of the bhaws package
# ==============================================================================

namespace eval ::bhaws {
    namespace export bhaws

    # commands, in the order of the usage line
    variable commands {schematic lut size compare sweep bench window crossings model datasheet noise static}
}

# ------------------------------------------------------------------------------
# project
# ------------------------------------------------------------------------------

proc ::bhaws::is_project {folder} {
    return [expr {[file isdirectory [file join $folder signoff]] && [file isdirectory [file join $folder specs]]}]
}

# The project's root: the folder given, or the first one at or above the
# working folder that holds signoff/ and specs/.
proc ::bhaws::project_root {given} {
    if {$given ne ""} {
        set folder [file normalize $given]
        if {![is_project $folder]} {
            error "-project $given holds no signoff/ and specs/"
        }
        return $folder
    }
    set start [file normalize [pwd]]
    set folder $start
    while {1} {
        if {[is_project $folder]} {
            return $folder
        }
        set parent [file dirname $folder]
        if {$parent eq $folder} {
            error "no bhaws project at or above $start: no folder holds signoff/ and specs/; give -project DIR"
        }
        set folder $parent
    }
}

proc ::bhaws::usage {} {
    variable commands
    return "usage: bhaws ?-project DIR? COMMAND ?WORDS ...?; commands: [join $commands {, }]"
}

# ------------------------------------------------------------------------------
# commands
# ------------------------------------------------------------------------------

# Every command runs in the project's root, so that its tables, specs and
# relative paths are the project's; the caller's folder is restored.
proc ::bhaws::bhaws {args} {
    set project ""
    if {[lindex $args 0] eq "-project"} {
        if {[llength $args] < 2} {
            error "-project has no folder; [usage]"
        }
        set project [lindex $args 1]
        set args [lrange $args 2 end]
    }
    if {[llength $args] == 0} {
        error [usage]
    }
    set root [project_root $project]
    set here [pwd]
    cd $root
    try {
        return [dispatch {*}$args]
    } finally {
        cd $here
    }
}

# Usage line of each command, which -help after it returns.
proc ::bhaws::command_usage {command} {
    switch -- $command {
        schematic {
            return "usage: bhaws schematic PARAMS_FILE ?-o FOLDER?"
        }
        size {
            return "usage: bhaws size fbcascode -spec FILE -gmid G ?-o FOLDER? ?-lut FOLDER?,\
or bhaws size preamp_latch -from CELL -noise-source .noise ?-spec FILE? ?-o FOLDER? ?-lut FOLDER?;\
known topologies: fbcascode, preamp_latch"
        }
        noise {
            return $::bhaws::noise::usage
        }
        static {
            return [::bhaws::preamp_latch::static_usage]
        }
        lut - compare - sweep - bench - model - datasheet - window - crossings {
            return [::bhaws::${command}::usage]
        }
    }
    error "unknown command '$command'; [usage]"
}

proc ::bhaws::dispatch {command args} {
    if {"-help" in $args} {
        return [list [command_usage $command]]
    }
    switch -- $command {
        schematic {
            if {[llength $args] == 1} {
                return [::bhaws::schematic::write [lindex $args 0]]
            }
            if {[llength $args] == 3 && [lindex $args 1] eq "-o"} {
                return [::bhaws::schematic::write [lindex $args 0] [lindex $args 2]]
            }
            error [command_usage schematic]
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
            error [command_usage size]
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
        crossings {
            return [::bhaws::crossings::command {*}$args]
        }
        default {
            error "unknown command '$command'; [usage]"
        }
    }
}

# the command of the global namespace, for tclsh, xschem and Magic
interp alias {} ::bhaws {} ::bhaws::bhaws

package provide bhaws 0.1
