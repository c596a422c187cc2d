* Behavioural stand-in for ls_dcvs_x1 whose Y rises at 30% of VDDL on A,
* falls again at 60% and rises for good at 90%.
.subckt ls_dcvs_x1 A Y VDD VDDL VSS
bswitch s vss v = v(vdd, vss) * ((1 + tanh((v(a, vss) - 0.3 * v(vddl, vss)) / 1m)) - (1 + tanh((v(a, vss) - 0.6 * v(vddl, vss)) / 1m)) + (1 + tanh((v(a, vss) - 0.9 * v(vddl, vss)) / 1m))) / 2
rout s y 1k
.ends
