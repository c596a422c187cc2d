* Behavioural stand-in for ls_mdcvs_en_x1 with Y = A | !EN and a latch. The
* latch nodes nC and nD sit at 0.3 and 0.9 times VDD while A is high, and the
* other way round while A is low. As EN falls, nC drifts by stub_drift times
* VDD towards the other side, and below EN = VDD / 2 nC steps by stub_step_c
* and nD by stub_step_d. Each supply draws 1 uA per volt.
.param stub_drift = 0
.param stub_step_c = 0
.param stub_step_d = 0
.subckt ls_mdcvs_en_x1 A EN Y VDD VDDL VSS
by y vss v = v(vdd, vss) * (1 - (1 - (1 + tanh((v(a, vss) - v(vddl, vss) / 2) / 0.1m)) / 2) * (1 + tanh((v(en, vss) - v(vdd, vss) / 2) / 0.1m)) / 2)
rvdd vdd vss 1meg
rvddl vddl vss 1meg
bside side vss v = tanh((v(a, vss) - v(vddl, vss) / 2) / 1m)
bsleep sleep vss v = (1 - tanh((v(en, vss) - v(vdd, vss) / 2 - 0.5m) / 1u)) / 2
bnc nc vss v = v(vdd, vss) * (0.6 - 0.3 * v(side, vss) + {stub_drift} * v(side, vss) * (1 - v(en, vss) / v(vdd, vss))) + {stub_step_c} * v(sleep, vss)
bnd nd vss v = v(vdd, vss) * (0.6 + 0.3 * v(side, vss)) + {stub_step_d} * v(sleep, vss)
.ends
