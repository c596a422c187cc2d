kind = "cells"
kit = "ihp-sg13g2"

# The study corner slow_1p08V_n40C at VDDL = 0.30 V, where ngspice's EN
# sweep of the extracted ls_mdcvs_en_x1 falls back to its transient op.
[[corner]]
name = "cold"
process = "ss"
vdd = 1.08
temp = -40
params = {vddl = 0.3}

[spice]
options = "method=gear reltol=1e-6 chgtol=1e-16"
