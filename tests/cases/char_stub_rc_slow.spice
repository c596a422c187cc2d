* Behavioural stand-in for ls_dcvs_x1. Y follows A at VDDL / 2 through
* 60 kohm into the load, so its delay is R C ln 2 and its 20% to 80% slew
* R C ln 4 from the middle of the input edge.
.subckt ls_dcvs_x1 A Y VDD VDDL VSS
bswitch s vss v = v(vdd, vss) * (1 + tanh((v(a, vss) - v(vddl, vss) / 2) / 0.1m)) / 2
rout s y 60k
.ends
