kind = "cells"
kit = "ihp-sg13g2"

[vars]
vddl_min = "0.22"
unused = "low"

[[corner]]
name = "typ"
process = "tt"
vdd = 1.2
temp = 25
params = {vddl = "$vddl_lowest"}
