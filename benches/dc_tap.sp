vddl_tap2h: capacitance of VDDL and VDD

* CELLS
* Each tap has one supply driven and the others held, so a single AC run gives
* VDDL's and VDD's capacitance with the coupling between them apart.
xvddl vdd_held vddl_driven 0 vddl_tap2h
xvdd vdd_driven vddl_held 0 vddl_tap2h

* SUPPLIES
vvddl vddl_driven 0 dc {vddl} ac 1
vvddheld vdd_held 0 dc {vdd}
vvdd vdd_driven 0 dc {vdd} ac 1
vvddlheld vddl_held 0 dc {vddl}

.control
* CAPACITANCE BY AC AT 1 MHZ
ac lin 1 1meg 1meg
let af = 1e18 / (2 * pi * 1e6)
let tap_vddl_cap_af = -imag(i(vvddl)) * af
let tap_vddl_vdd_cap_af = imag(i(vvddheld)) * af
let tap_vddl_vss_cap_af = tap_vddl_cap_af - tap_vddl_vdd_cap_af
let tap_vdd_vss_cap_af = -imag(i(vvdd)) * af - imag(i(vvddlheld)) * af
print tap_vddl_cap_af tap_vddl_vdd_cap_af tap_vddl_vss_cap_af tap_vdd_vss_cap_af
.endc
.end
