* Behavioural stand-in for ls_dcvs_x1, the RC stand-in with an inner node
* that only a capacitor holds, as a floating gate would be. No DC method
* solves it, so ngspice falls back to its transient op at every analysis.
.subckt ls_dcvs_x1 A Y VDD VDDL VSS
bswitch s vss v = v(vdd, vss) * (1 + tanh((v(a, vss) - v(vddl, vss) / 2) / 0.1m)) / 2
rout s y 50k
cgate gate vss 1f
.ends
