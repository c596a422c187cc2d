* Behavioural stand-in for ls_mdcvs_en_x1 whose Y follows A at 0.6 V, late by
* stub_delay through a matched lossless line. The latch nodes nC and nD stay
* at 0.3 and 0.9 times VDD.
.param stub_delay = 990n
.subckt ls_mdcvs_en_x1 A EN Y VDD VDDL VSS
bsend send vss v = 2 * v(vdd, vss) * (1 + tanh((v(a, vss) - 0.6) / 1m)) / 2
rsend send near 50
tline near vss far vss z0=50 td={stub_delay}
rfar far vss 50
ey y vss far vss 1
bnc nc vss v = 0.3 * v(vdd, vss)
bnd nd vss v = 0.9 * v(vdd, vss)
.ends
