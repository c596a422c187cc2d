* Stand-in for ls_mdcvs_en_x1 whose Y follows A through 100 kOhm when it
* rises and 200 kOhm when it falls. Into 10 fF the 20% to 80% times are
* R C ln 4, 1.386 ns and 2.773 ns. With stub_stuck = 1 Y stays at VSS.
.param stub_stuck = 0
.subckt ls_mdcvs_en_x1 A EN Y VDD VDDL VSS
bdrive drive vss v = (1 - {stub_stuck}) * v(vdd, vss) * (1 + tanh((v(a, vss) - v(vddl, vss) / 2) / 1m)) / 2
bout drive y i = v(drive, y) / (v(drive, vss) > v(vdd, vss) / 2 ? 100k : 200k)
.ends
