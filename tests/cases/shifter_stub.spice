* Behavioural stand-in for ls_mdcvs_en_x1. Y follows A past a fixed input
* threshold, between stub_low and stub_high times VDD. VDD draws 1 uA per volt
* of EN, and VDDL draws 1 uA per volt of VDDL and again per volt of A. EN
* itself draws 1 uA per volt. The latch nodes nC and nD sit at 0.3 and 0.9
* times VDD while A is high, and the other way round while A is low. As EN
* falls, nC drifts by stub_drift times VDD towards the other side, and below
* EN = VDD / 2 nC steps by stub_step_c and nD by stub_step_d.
.param stub_drift = 0
.param stub_step_c = 0
.param stub_step_d = 0
.param stub_threshold = 0.105
.param stub_width = 1m
.param stub_low = 0
.param stub_high = 1
.subckt ls_mdcvs_en_x1 A EN Y VDD VDDL VSS
by y vss v = v(vdd, vss) * ({stub_low} + ({stub_high} - {stub_low}) * (1 + tanh((v(a, vss) - {stub_threshold}) / {stub_width})) / 2)
bvdd vdd vss i = v(en, vss) * 1u
rvddl vddl vss 1meg
ren en vss 1meg
bvddl vddl vss i = v(a, vss) * 1u
bside side vss v = tanh((v(a, vss) - v(vddl, vss) / 2) / 1m)
bsleep sleep vss v = (1 - tanh((v(en, vss) - v(vdd, vss) / 2 - 0.5m) / 1u)) / 2
bnc nc vss v = v(vdd, vss) * (0.6 - 0.3 * v(side, vss) + {stub_drift} * v(side, vss) * (1 - v(en, vss) / v(vdd, vss))) + {stub_step_c} * v(sleep, vss)
bnd nd vss v = v(vdd, vss) * (0.6 + 0.3 * v(side, vss)) + {stub_step_d} * v(sleep, vss)
.ends
