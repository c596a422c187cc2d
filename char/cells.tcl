namespace eval cells {
    # INDEX GRIDS
    # Input slews are 20% to 80% of the input's own swing, so 6 ns is the
    # paper's 10 ns edge. Loads run to 80 fF, the heaviest in the drive table.
    variable slews {0.1e-9 1e-9 6e-9 20e-9}
    variable loads {2e-15 5e-15 10e-15 20e-15 40e-15 80e-15}

    # Every trial runs for its input ramp and the cell's window, with its
    # step at most that time over points. ngspice shortens the step further
    # by the [spice] options of the configuration (doc/characterisation.rst).
    variable points 200

    # SHIFTERS
    # Each input names the supply that sets its swing. An arc holds every
    # other input at the level that lets the output follow. The window must
    # cover the slowest edge at every corner and the settling of the latch
    # after it, because signoff holds each state far longer. A cell with an
    # enable names the two nodes of the latch that keeps its state in sleep.
    variable shifters {
        ls_mdcvs_en_x1 {
            function "A | !EN"
            inputs {A VDDL EN VDD}
            data A
            enable EN
            latch {nC nD}
            arcs {
                A {sense positive_unate side {EN 1}}
                EN {sense negative_unate side {A 0}}
            }
            window 12e-6
            input_range {vddl_min 1.2}
        }
        ls_dcvs_x1 {
            function A
            inputs {A VDDL}
            data A
            arcs {
                A {sense positive_unate side {}}
            }
            window 20e-9
            input_range {0.66 1.2}
        }
    }
    variable output_range {1.08 1.2}

    # The lowest VDDL of the modified shifter is the one of the low-VDDL
    # configuration, which names its corners by it.
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable vddl_config [file join $root signoff peerrail_vmin.toml]
}

# An input range whose bound is vddl_min takes the configuration's [vars] entry.
proc cells::input_range {cell} {
    variable vddl_config
    variable root
    set range {}
    foreach bound [dict get [cells::shifter $cell] input_range] {
        if {$bound eq "vddl_min"} {
            set bound [config::var [config::table $vddl_config vars $root] vddl_min "the input range of $cell"]
        }
        lappend range $bound
    }
    return $range
}

proc cells::shifter {cell} {
    variable shifters
    if {![dict exists $shifters $cell]} {
        error "cells: $cell is not a shifter that the characteriser knows"
    }
    return [dict get $shifters $cell]
}

proc cells::is_shifter {cell} {
    variable shifters
    dict exists $shifters $cell
}
