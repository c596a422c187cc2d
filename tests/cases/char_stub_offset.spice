* Behavioural stand-in for ls_dcvs_x1 whose Y follows A but never falls
* below 1.1% of VDD.
.subckt ls_dcvs_x1 A Y VDD VDDL VSS
bswitch s vss v = v(vdd, vss) * (0.011 + 0.989 * (1 + tanh((v(a, vss) - v(vddl, vss) / 2) / 0.1m)) / 2)
rout s y 1k
.ends
