source [file join [file dirname [info script]] template.tcl]
namespace import template::both template::cuts

template::begin decap2h_8 8
template::frame

# NMOS GATE CAPACITOR
# Gate on VDD, source and drain on VSS. Kept short because thin-oxide NMOS
# leaks about six times more gate current per um2 than PMOS.
both 0.12 0.48 2.27 1.44 ndiff
both 0.46 0.48 1.93 1.44 nmos
both 0.46 0.30 1.93 0.48 poly
both 0.46 1.44 1.93 1.62 poly
cuts 0.19 0.55 1.05 ndiffc
cuts 2.04 0.55 1.37 ndiffc

# NMOS gate contact under the VDD strap
both 0.12 1.51 0.66 1.81 poly
both 0.19 1.58 0.35 1.74 polycont

# PMOS GATE CAPACITOR
# Gate on VSS, source and drain on VDD
both 0.12 2.17 3.72 3.30 pdiff
both 0.46 2.17 3.38 3.30 pmos
both 0.46 1.99 3.38 2.17 poly
both 0.46 3.30 3.38 3.48 poly
cuts 0.19 2.24 3.23 pdiffc
cuts 3.49 2.24 3.23 pdiffc

# PMOS gate contacts on the VSS straps
both 0.86 1.80 1.16 2.10 poly
both 0.93 1.87 1.09 2.03 polycont
both 2.88 1.80 3.18 2.10 poly
both 2.95 1.87 3.11 2.03 polycont

# METAL1
both 0.14 0.00 0.40 1.10 metal1
both 1.99 0.00 2.25 1.42 metal1
both 0.88 0.00 1.14 2.08 metal1
both 2.90 0.00 3.16 2.08 metal1
both 0.14 1.53 0.40 3.78 metal1
both 3.44 2.19 3.70 3.78 metal1

template::finish decap2h_8 "CORE SPACER"
quit -noprompt
