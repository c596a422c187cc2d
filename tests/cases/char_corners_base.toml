kind = "cells"
kit = "ihp-sg13g2"

[[corner]]
name = "typ"
process = "tt"
vdd = 1.2
temp = 25
params = {vddl = 0.3}

[[corner]]
name = "slow"
process = "ss"
vdd = 1.08
temp = 125
params = {vddl = 0.3}
