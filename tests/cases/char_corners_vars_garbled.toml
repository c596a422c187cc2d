kind = "cells"
kit = "ihp-sg13g2"

[vars]
vddl_min = "0.2x"
unused = "low"

[[corner]]
name = "typ"
process = "tt"
vdd = 1.2
temp = 25
params = {vddl = "$vddl_min"}
