* Behavioural stand-in for ls_dcvs_x1. Y follows A past a fixed input
* threshold. VDD draws 1 uA per volt of VDD, and VDDL draws 1 uA per volt of
* VDDL and again per volt of A.
.param stub_threshold = 0.105
.subckt ls_dcvs_x1 A Y VDD VDDL VSS
by y vss v = v(vdd, vss) * (1 + tanh((v(a, vss) - {stub_threshold}) / 1m)) / 2
rvdd vdd vss 1meg
rvddl vddl vss 1meg
bvddl vddl vss i = v(a, vss) * 1u
.ends
