* Behavioural stand-in for ls_mdcvs_en_x1 that remembers how A was held. Node m
* follows A with a time constant of 10 us, so its operating point is A's held
* level and it then settles near VDDL / 2 while A toggles. With stub_memory = 1,
* Y stays high while m is above 0.75 VDDL, which keeps it high through the
* first low half period after A was held high. With stub_memory = -1, Y stays
* low while m is below 0.25 VDDL, through the first high half period after A
* was held low. VDD draws 1 uA per volt of EN, times 1 + stub_skew. The latch
* nodes nC and nD stay at 0.3 and 0.9 times VDD.
.param stub_memory = 0
.param stub_skew = 0
.param stub_low = 0
.subckt ls_mdcvs_en_x1 A EN Y VDD VDDL VSS
rmemory a m 10meg
cmemory m vss 1p
bfollow follow vss v = (1 + tanh((v(a, vss) - v(vddl, vss) / 2) / 1m)) / 2
bhigh high vss v = (1 + tanh((v(m, vss) - 0.75 * v(vddl, vss)) / 1m)) / 2
blow low vss v = (1 + tanh((v(m, vss) - 0.25 * v(vddl, vss)) / 1m)) / 2
by y vss v = v(vdd, vss) * ({stub_low} + (1 - {stub_low}) * ({stub_memory} > 0.5 ? max(v(follow, vss), v(high, vss)) : {stub_memory} < -0.5 ? min(v(follow, vss), v(low, vss)) : v(follow, vss)))
bvdd vdd vss i = v(en, vss) * 1u * (1 + {stub_skew})
ren en vss 1meg
rvddl vddl vss 1meg
bnc nc vss v = 0.3 * v(vdd, vss)
bnd nd vss v = 0.9 * v(vdd, vss)
.ends
* The planted deck patches read these, so that one patch serves every offset.
.param stub_sweep_skew = 0
.param stub_sweep_low = 0
.param stub_run_skew = 0
.csparam stub_sweep_skew = {stub_sweep_skew}
.csparam stub_sweep_low = {stub_sweep_low}
.csparam stub_run_skew = {stub_run_skew}
