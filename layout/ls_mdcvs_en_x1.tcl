source [file join [file dirname [info script]] template.tcl]
source [file join [file dirname [info script]] devices.tcl]
namespace import template::both template::rect device::strip device::gate_contact device::via1

# The nA side of the latch is drawn in the lower half and the nB side in the
# upper half. Every net that crosses the middle rail does so on poly in the
# PWell gaps beside the VDDL island, where no tie lies under the rail, or on
# Mp3's own gates.
template::begin ls_mdcvs_en_x1 33
template::frame {2.45 4.39}

# FOOTERS ON EN
# Mn5, Mn6 and Mn7 share one vertical gate in the left gap, which carries EN
# from the lower half to the upper half.
strip n 0.96 0.48 2.00 {c 0.13 c}
strip n 0.96 5.08 2.00 {c 0.13 c}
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
# Nine fingers, eight of 0.89 um and one of 0.88 um, since the row holds no
# finger over 0.96 um between the tap and the NWell. A poly bar on the rail
# side ties the gates. The source contacts sit low and the drain contacts in
# the middle.
both 2.30 0.48 12.01 1.37 ndiff
both 12.01 0.48 13.22 1.36 ndiff
for {set finger 0} {$finger < 9} {incr finger} {
    set x [expr {2.64 + 1.18 * $finger}]
    set top [expr {$finger == 8 ? 1.36 : 1.37}]
    both $x 0.48 [expr {$x + 0.80}] $top nmos
    both $x 0.28 [expr {$x + 0.80}] 0.48 poly
    both $x $top [expr {$x + 0.80}] 1.55 poly
}
both 2.64 0.28 12.88 0.41 poly
foreach x {2.37 4.73 7.09 9.45 11.81} {
    both $x 0.55 [expr {$x + 0.16}] 0.71 ndiffc
}
foreach x {3.55 5.91 8.27 10.63 12.99} {
    both $x 0.99 [expr {$x + 0.16}] 1.15 ndiffc
}
both 1.49 0.50 11.97 0.76 metal1

# The first finger reaches up to A and down to A_N
both 2.64 1.55 3.44 1.80 poly

# INPUT INVERTER
# Mp3 reaches across the middle rail. Its sources are contacted in the lower
# half, where VDDL runs, and its drain in the upper half next to Mn2 and Mn3.
rect 2.76 2.85 4.08 4.85 pdiff
rect 3.10 2.85 3.23 4.85 pmos
rect 3.61 2.85 3.74 4.85 pmos
rect 3.10 2.67 3.23 2.85 poly
rect 3.61 2.67 3.74 2.85 poly
rect 3.10 4.85 3.23 5.03 poly
rect 3.61 4.85 3.74 5.50 poly
device::cut_column 2.83 2.92 3.08 pdiffc
device::cut_column 3.85 2.92 3.08 pdiffc
device::cut_column 3.34 4.61 4.77 pdiffc
template::psd 2.58 2.67 4.26 5.03

# A to the first pull-down finger and the pin
rect 3.10 1.73 3.74 2.67 poly
gate_contact 3.37 1.80 0

# Mn3 in the right gap
# A reaches its gate over the island top. A_N comes back over the island to
# Mp3's drain contact on Metal1, and s3 runs below it to Mn7.
rect 3.61 5.37 5.17 5.50 poly
rect 4.70 4.30 5.51 5.30 ndiff
rect 5.04 4.30 5.17 5.30 nmos
rect 5.04 4.12 5.17 4.30 poly
rect 5.04 5.30 5.17 5.50 poly
device::cut_column 4.77 4.61 5.23 ndiffc
device::cut_column 5.28 4.37 5.23 ndiffc
rect 3.34 4.56 4.93 4.82 metal1
rect 1.54 4.22 5.44 4.38 metal1

# A_N to the first finger of Mn2
rect 3.34 4.56 3.50 5.96 metal1
gate_contact 3.42 5.83 0

# VDDL TIE AND PIN
# The island tie sits under Mp3's left source, so the island is no wider
# than the two fingers of Mp3.
rect 2.73 1.99 3.03 2.49 nsubdiff
device::cut_column 2.80 2.16 2.32 nsubdiffcont
rect 2.80 2.11 2.96 3.13 metal1
rect 0.33 2.60 0.63 3.13 metal1
rect 0.33 2.87 4.01 3.13 metal1
rect 0.38 0.84 0.58 2.94 metal2
via1 0.48 2.75

# CROSSINGS IN THE RIGHT GAP
# Each long gate leaves its row on poly next to the pull-down side and
# crosses the middle in the right gap, nD on the right line and nC on the left.
rect 5.70 1.80 5.83 5.78 poly
gate_contact 5.765 1.93
rect 5.70 5.57 7.00 5.78 poly
rect 6.10 1.80 7.00 1.99 poly
rect 6.10 1.80 6.23 5.39 poly
gate_contact 6.165 5.24
rect 6.085 5.16 6.245 5.86 metal1

# CROSS-COUPLED PULL-UPS
strip p 6.50 2.135 0.15 {c 6 c 0.13 c}
strip p 6.50 5.275 0.15 {c 6 c 0.13 c}
both 6.57 2.08 6.73 3.78 metal1

# Diode PMOS Mp5 and Mp6
both 13.31 2.285 13.44 2.49 poly
gate_contact 13.375 2.64
gate_contact 13.375 4.92
both 13.245 2.56 13.74 2.72 metal1
both 13.58 2.08 13.74 2.72 metal1

# LEAKAGE PMOS
# Mp7 and Mp8 are ten fingers of 0.40 um each above the long gates, the
# widest that keeps their gates 0.33 um from the VDD tie. Their gates share
# one poly bar, contacted to VDD past the end.
both 6.50 2.85 11.90 3.25 pdiff
for {set finger 0} {$finger < 10} {incr finger} {
    set x [expr {6.84 + 0.51 * $finger}]
    both $x 2.85 [expr {$x + 0.13}] 3.25 pmos
    both $x 2.67 [expr {$x + 0.13}] 2.85 poly
    both $x 3.25 [expr {$x + 0.13}] 3.56 poly
}
both 6.84 3.43 12.27 3.56 poly
gate_contact 12.12 3.41 0
gate_contact 12.12 4.15 0
both 11.88 3.28 12.20 3.78 metal1
for {set contact 0} {$contact <= 10} {incr contact} {
    set x [expr {6.57 + 0.51 * $contact}]
    if {$contact % 2} {
        both $x 2.92 [expr {$x + 0.16}] 3.08 pdiffc
        both $x 1.72 [expr {$x + 0.16}] 3.13 metal1
    } else {
        both $x 3.02 [expr {$x + 0.16}] 3.18 pdiffc
        both [expr {$x - 0.05}] 3.02 [expr {$x + 0.21}] 3.78 metal1
    }
}

# nC and nD
# nC leaves Mp1's drain to the left above the pull-down, so that the corridor
# under Mp5 stays free for nA, and reaches Mp4's gate on Metal2.
rect 5.635 1.72 12.60 1.88 metal1
rect 12.44 1.72 12.60 2.34 metal1
rect 12.44 2.065 13.17 2.355 metal1
rect 6.085 5.68 13.17 5.84 metal1
rect 13.01 5.22 13.17 5.84 metal1
via1 12.80 2.21
via1 14.91 2.21
rect 12.70 2.11 15.01 2.31 metal2
rect 12.70 2.06 12.90 2.36 metal2
rect 14.81 2.06 15.01 2.36 metal2

# nA and nB
rect 3.50 0.99 14.46 1.15 metal1
rect 13.58 0.99 13.74 2.34 metal1
rect 14.30 0.99 14.46 1.74 metal1
rect 3.50 6.41 13.74 6.57 metal1
rect 13.58 5.22 13.74 6.57 metal1

# OUTPUT STAGE
# Mn8 and Mn4 stand past the end of the pull-down row, and Mp9 and Mp4 past
# the end of Mp1's row. EN reaches Mn8 on poly under nA, and Mn8's gate runs
# on up as Mp9's gate.
rect 13.43 0.48 15.43 1.44 ndiff
rect 13.77 0.48 13.90 1.44 nmos
rect 13.77 0.30 13.90 0.48 poly
rect 13.77 1.44 13.90 1.77 poly
rect 14.50 0.48 14.63 1.44 nmos
rect 14.50 0.30 14.63 0.48 poly
rect 14.50 1.44 14.63 1.62 poly
gate_contact 14.565 1.66
rect 13.50 0.55 13.66 0.71 ndiffc
rect 13.50 0.00 13.66 0.76 metal1
device::cut_column 15.20 0.55 1.37 ndiffc

rect 13.06 1.51 14.01 1.77 poly
rect 13.88 1.51 14.01 2.81 poly
gate_contact 13.21 1.62

rect 13.44 2.99 15.50 3.29 pdiff
rect 13.78 2.99 14.28 3.29 pmos
rect 14.66 2.99 15.16 3.29 pmos
rect 13.78 2.81 14.28 2.99 poly
rect 13.78 3.29 14.28 3.47 poly
rect 14.66 2.81 15.16 2.99 poly
rect 14.66 3.29 15.16 3.47 poly
rect 14.76 2.45 15.06 2.81 poly
gate_contact 14.91 2.32 0
rect 14.805 1.98 15.015 2.45 metal1
foreach x {13.51 14.39 15.27} {
    rect $x 3.06 [expr {$x + 0.16}] 3.22 pdiffc
}
rect 13.46 3.06 13.72 3.78 metal1
rect 15.22 3.06 15.48 3.78 metal1

# EN
rect 1.905 1.33 13.34 1.49 metal1
rect 13.08 1.33 13.34 1.70 metal1
rect 2.27 1.33 2.53 2.245 metal1

# A
rect 3.23 1.67 3.49 2.665 metal1

# Y
rect 14.39 2.63 14.55 3.27 metal1
rect 14.39 2.63 15.36 2.79 metal1
rect 15.20 0.50 15.36 2.79 metal1
rect 15.20 0.735 15.465 2.205 metal1

# PINS
template::pin A 3.23 1.67 3.49 2.665 metal1 signal input
template::pin EN 2.27 1.33 2.53 2.245 metal1 signal input
template::pin Y 15.20 0.735 15.465 2.205 metal1 signal output
template::pin VDDL 0.38 0.84 0.58 2.94 metal2 power

template::order {A EN Y VDD VDDL VSS}
template::finish ls_mdcvs_en_x1 "CORE"
quit -noprompt
