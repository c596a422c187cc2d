* Behavioural stand-in for ls_dcvs_x1 whose Y follows A but never falls
* below 11% of VDD, so that its low state is a wrong level.
.subckt ls_dcvs_x1 A Y VDD VDDL VSS
bswitch s vss v = v(vdd, vss) * (0.11 + 0.89 * (1 + tanh((v(a, vss) - v(vddl, vss) / 2) / 0.1m)) / 2)
rout s y 1k
.ends
