* Behavioural stand-in for ls_mdcvs_en_x1 with Y = A | !EN. Y follows A at
* VDDL / 2 through 50 kohm while EN is high, and is held high while EN is low.
.subckt ls_mdcvs_en_x1 A EN Y VDD VDDL VSS
bswitch s vss v = v(vdd, vss) * (1 - (1 - (1 + tanh((v(a, vss) - v(vddl, vss) / 2) / 0.1m)) / 2) * (1 + tanh((v(en, vss) - v(vdd, vss) / 2) / 0.1m)) / 2)
rout s y 50k
.ends
