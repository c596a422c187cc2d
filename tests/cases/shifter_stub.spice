* Behavioural stand-in for ls_mdcvs_en_x1. Y follows A past a fixed input
* threshold, between stub_low and stub_high times VDD. VDD draws 1 uA per volt
* of EN, and VDDL draws 1 uA per volt of VDDL and again per volt of A. EN
* itself draws 1 uA per volt.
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
.ends
