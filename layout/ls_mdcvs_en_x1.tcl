source [file join [file dirname [info script]] template.tcl]
source [file join [file dirname [info script]] devices.tcl]
namespace import template::both template::rect device::strip device::gate_contact device::via1

# The nA side of the latch is drawn in the lower half and the nB side in the
# upper half. Every net that crosses the middle rail does so on poly in the
# PWell gaps beside the VDDL island, where no tie lies under the rail, or on
# Mp3's own gates.
template::begin ls_mdcvs_en_x1 27
template::frame {2.45 5.05}

# FOOTERS ON EN
# Mn5, Mn6 and Mn7 share one vertical gate in the left gap, which carries EN
# from the lower half to the upper half.
strip n 0.96 0.48 1.00 {c 0.13 c}
strip n 0.96 6.08 1.00 {c 0.13 c}
rect 1.30 0.30 1.43 7.26 poly
both 1.03 0.00 1.19 2.46 metal1

# Mn7 under Mn6, contacted clear of the VDD rail
rect 0.96 3.87 1.77 4.87 ndiff
rect 1.30 3.87 1.43 4.87 nmos
device::cut_column 1.03 4.27 4.77 ndiffc
device::cut_column 1.54 4.27 4.77 ndiffc
rect 1.03 4.22 1.19 5.10 metal1

# EN out of the gap
rect 1.43 2.55 2.10 2.72 poly
rect 1.97 1.56 2.10 2.72 poly
gate_contact 2.035 1.41

# PULL-DOWNS
# Seven fingers, five of 0.86 um and two of 0.85 um, so that the merged width
# is 6 um exactly. Eight fingers would push Mn8 and Mn4 past 27 sites. A poly
# bar on the rail side ties the gates. The source contacts sit low and the
# drain contacts in the middle, and the strip ends on a drain next to the
# output stage. The width steps down 0.31 um past the fifth gate, since Act.c
# asks 0.23 um of the wider diffusion beyond its gate.
both 2.30 0.48 8.47 1.34 ndiff
both 8.47 0.48 10.86 1.33 ndiff
for {set finger 0} {$finger < 7} {incr finger} {
    set x [expr {2.64 + 1.18 * $finger}]
    set top [expr {$finger < 5 ? 1.34 : 1.33}]
    both $x 0.48 [expr {$x + 0.80}] $top nmos
    both $x 0.28 [expr {$x + 0.80}] 0.48 poly
    both $x $top [expr {$x + 0.80}] 1.52 poly
}
both 2.64 0.28 10.52 0.41 poly
foreach x {2.37 4.73 7.09 9.45} {
    both $x 0.55 [expr {$x + 0.16}] 0.71 ndiffc
}
foreach x {3.55 5.91 8.27 10.63} {
    both $x 0.99 [expr {$x + 0.16}] 1.15 ndiffc
}
both 1.49 0.50 9.61 0.76 metal1

# The first finger of Mn1 reaches up to A
rect 2.64 1.52 3.44 1.80 poly

# INPUT INVERTER
# Mp3 is three fingers that reach across the middle rail, two of 2.665 um and
# one of 2.67 um, with the step next to the middle gate for the same reason
# as in the pull-downs. Its sources are contacted in the lower half, where
# VDDL runs, and its drains in the upper half next to Mn2 and Mn3.
rect 2.76 2.80 3.91 5.465 pdiff
rect 3.91 2.80 4.74 5.47 pdiff
rect 3.10 2.80 3.28 5.465 pmos
rect 3.66 2.80 3.84 5.465 pmos
rect 4.22 2.80 4.40 5.47 pmos
foreach x {3.10 3.66 4.22} {
    rect $x 2.62 [expr {$x + 0.18}] 2.80 poly
    rect $x 5.46 [expr {$x + 0.18}] 5.65 poly
}
device::cut_column 2.83 2.87 3.03 pdiffc
device::cut_column 3.95 2.87 3.03 pdiffc
device::cut_column 3.39 5.23 5.39 pdiffc
device::cut_column 4.51 5.23 5.39 pdiffc
template::psd 2.58 2.62 4.92 5.65

# A to the gates of Mp3, the first finger of Mn1 and the pin
rect 3.10 2.45 4.40 2.62 poly
rect 3.10 1.73 3.74 2.62 poly
gate_contact 3.37 1.80 0

# Mn3 in the right gap
# Mn3 is turned so that its 0.8 um gate fits the gap. A reaches the gate over
# the island top, A_N leaves at the top of Mn3 and s3 at the bottom.
rect 3.10 5.65 4.94 5.78 poly
rect 4.81 4.49 4.94 5.78 poly
rect 5.36 4.15 5.86 5.63 ndiff
rect 5.36 4.49 5.86 5.29 nmos
rect 4.81 4.49 5.36 5.29 poly
rect 5.86 4.49 6.04 5.29 poly
rect 5.53 4.22 5.69 4.38 ndiffc
rect 5.53 5.40 5.69 5.56 ndiffc
rect 1.54 4.22 5.74 4.38 metal1

# A_N to Mp3's drains and to the third finger of Mn2
rect 3.39 5.23 5.69 5.39 metal1
rect 5.32 5.23 5.69 5.61 metal1
gate_contact 5.40 5.85 0
rect 5.25 5.85 5.55 6.04 poly
rect 5.32 5.56 5.48 5.98 metal1

# VDDL TIE AND PIN
# The island tie sits under Mp3's left source, so the island is no wider
# than the three fingers of Mp3.
rect 2.73 1.99 3.03 2.40 nsubdiff
device::cut_column 2.80 2.06 2.33 nsubdiffcont
rect 2.80 2.06 2.96 3.11 metal1
rect 0.33 2.60 0.63 3.11 metal1
rect 0.33 2.85 4.11 3.11 metal1
rect 0.38 0.84 0.58 2.94 metal2
via1 0.48 2.75

# CROSSINGS IN THE RIGHT GAP
# nC crosses on the left line and nD on the right line. Each line turns
# into the long gate of its own half.
rect 6.36 1.78 6.49 5.76 poly
gate_contact 6.425 1.93
rect 6.36 5.57 7.73 5.76 poly
rect 6.76 1.80 7.73 1.99 poly
rect 6.76 1.80 6.89 5.39 poly
gate_contact 6.825 5.24 0

# CROSS-COUPLED PULL-UPS AND DIODES
# Mp1 and Mp5 share the nC drain. Mp1 is 0.15 um wide with its contacts
# widened towards the rail, so that Mp7 fits above its gate.
both 7.16 2.06 9.60 2.21 pdiff
both 7.16 2.06 7.46 2.36 pdiff
both 9.60 2.06 10.41 3.06 pdiff
both 7.53 2.06 9.53 2.21 pmos
both 9.94 2.06 10.07 3.06 pmos
both 7.53 1.88 9.53 2.06 poly
both 7.53 2.21 9.53 2.39 poly
both 9.94 1.88 10.07 2.06 poly
both 9.94 3.06 10.07 3.24 poly
foreach x {7.23 9.67 10.18} {
    device::cut_column $x 2.13 [expr {$x == 7.23 ? 2.29 : 2.99}] pdiffc
    device::cut_column $x [expr {$x == 7.23 ? 5.27 : 4.57}] 5.43 pdiffc
}
both 7.23 2.08 7.39 3.78 metal1

# The diode's gate contact sits above it and joins the drain column
gate_contact 10.005 3.30
gate_contact 10.005 4.26
both 9.875 3.22 10.34 3.38 metal1
both 10.18 2.09 10.34 3.38 metal1

# OFF-BIASED TRIMS
# Mp7 and Mp8 stand above the long gates, their gates contacted to VDD past
# the source end.
strip p 8.55 2.75 0.50 {c 0.13 c}
strip p 8.55 4.31 0.50 {c 0.13 c}
both 8.89 3.25 9.02 3.56 poly
both 8.18 3.43 9.02 3.56 poly
gate_contact 8.33 3.41 0
gate_contact 8.33 4.15 0
both 8.25 3.28 8.41 3.78 metal1
both 8.62 2.87 8.78 3.78 metal1
both 9.13 2.87 9.83 3.03 metal1

# nC AND nD
# nC leaves its drain column down to the left line, and nD leaves up to the
# right line. nC reaches Mp4's gate on a Metal2 jumper.
rect 9.67 1.72 9.83 2.09 metal1
rect 6.345 1.72 9.83 1.88 metal1
rect 9.67 5.47 9.83 5.84 metal1
rect 6.745 5.68 9.83 5.84 metal1
rect 6.745 5.11 6.905 5.84 metal1
rect 9.60 2.21 9.90 2.43 metal1
via1 9.75 2.32
rect 9.60 2.22 12.10 2.42 metal2

# nA AND nB
# EN's wire ends at Mn8's gate contact, so nA comes down from Mp5's drain
# just right of it. The lane wire of nA runs on over Mn8 to the gate of Mn4.
rect 3.50 0.99 12.185 1.15 metal1
rect 10.18 2.20 11.41 2.36 metal1
rect 11.25 0.99 11.41 2.36 metal1
rect 3.50 6.41 10.84 6.57 metal1
rect 10.18 5.47 10.34 6.57 metal1

# OUTPUT STAGE
# Mn8 and Mn4 stand past the end of the pull-down row, Mp9 and Mp4 above
# them. EN reaches Mn8 on poly from a contact over the end of the pull-down,
# and Mn8's gate runs on up as Mp9's gate.
rect 11.07 0.48 12.66 1.44 ndiff
rect 11.41 0.48 11.54 1.44 nmos
rect 12.04 0.48 12.17 1.44 nmos
rect 11.41 0.30 11.54 0.48 poly
rect 12.04 0.30 12.17 0.48 poly
rect 12.04 1.44 12.17 1.62 poly
rect 11.14 0.55 11.30 0.71 ndiffc
rect 11.14 0.00 11.30 0.76 metal1
device::cut_column 12.43 0.55 1.37 ndiffc
gate_contact 12.105 1.66 0
rect 12.025 0.99 12.185 1.79 metal1

gate_contact 10.95 1.66 0
rect 10.80 1.51 11.54 1.77 poly
rect 11.41 1.44 11.54 2.81 poly

rect 10.70 2.99 12.76 3.29 pdiff
rect 11.04 2.99 11.54 3.29 pmos
rect 11.92 2.99 12.42 3.29 pmos
rect 11.04 2.81 11.54 2.99 poly
rect 11.04 3.29 11.54 3.47 poly
rect 11.92 2.81 12.42 2.99 poly
rect 11.92 3.29 12.42 3.47 poly
rect 12.10 2.45 12.24 2.81 poly
gate_contact 12.17 2.32 0
rect 11.80 2.21 12.10 2.43 metal1
via1 11.95 2.32
foreach x {10.77 11.65 12.53} {
    rect $x 3.06 [expr {$x + 0.16}] 3.22 pdiffc
}
rect 10.77 3.01 10.93 3.78 metal1
rect 12.53 3.01 12.69 3.78 metal1

# EN
rect 1.905 1.33 11.03 1.49 metal1
rect 10.87 1.33 11.03 1.79 metal1
rect 2.27 1.33 2.53 2.245 metal1

# A
rect 3.23 1.67 3.49 2.665 metal1

# Y
rect 11.65 2.63 11.81 3.27 metal1
rect 11.65 2.63 12.59 2.79 metal1
rect 12.43 0.50 12.59 2.79 metal1
rect 12.40 0.50 12.59 2.00 metal1

# PINS
template::pin A 3.23 1.67 3.49 2.665 metal1 signal input
template::pin EN 2.27 1.33 2.53 2.245 metal1 signal input
template::pin Y 12.40 0.50 12.59 2.00 metal1 signal output
template::pin VDDL 0.38 0.84 0.58 2.94 metal2 power

template::order {A EN Y VDD VDDL VSS}
template::finish ls_mdcvs_en_x1 "CORE"
quit -noprompt
