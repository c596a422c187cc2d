fill2h_1: capacitance between the rails

* CELL
xfill vdd_fill 0 fill2h_1

* SUPPLY
vfill vdd_fill 0 dc {vdd} ac 1

.control
* CAPACITANCE BY AC AT 1 MHZ
ac lin 1 1meg 1meg
let fill_cap_af = -imag(i(vfill)) / (2 * pi * 1e6) * 1e18
print fill_cap_af
.endc
.end
