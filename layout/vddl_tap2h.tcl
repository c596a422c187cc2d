source [file join [file dirname [info script]] template.tcl]
source [file join [file dirname [info script]] devices.tcl]
namespace import template::rect device::via1

template::begin vddl_tap2h 12
template::frame {2.45 3.31}

# ISLAND TIE
rect 2.73 1.99 3.03 2.97 nsubdiff
device::cut_column 2.80 2.06 2.90 nsubdiffcont
rect 2.76 1.53 3.00 2.95 metal1
via1 2.88 1.68

# STRAP LANDING
# The block flow drops its own Via2 on every VDDL pin that the strap crosses,
# so the Via2 arrays stay 0.33 um clear of a Via2 on the pin track. They also
# leave a gap around the tie's Via1.
rect 0.15 1.26 5.61 2.10 metal2
rect 0.15 1.26 5.61 2.10 metal3
rect 0.90 1.31 2.60 2.05 via2
rect 3.16 1.31 5.56 2.05 via2

# PINS
rect 0.38 0.84 0.58 2.94 metal2
template::pin VDDL 0.38 0.84 0.58 2.94 metal2 power

template::order {VDD VDDL VSS}
template::finish vddl_tap2h "CORE WELLTAP"
quit -noprompt
