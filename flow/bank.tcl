namespace eval bank {}

# CELL LIST
# Cells of the list, in its order, that the netlist does not hold and the
# flow does not place
proc bank::unused {listed held placed} {
    set unused {}
    foreach cell $listed {
        if {$cell ni $held && $cell ni $placed} {
            lappend unused $cell
        }
    }
    return $unused
}
