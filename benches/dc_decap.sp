decap2h_8 against sg13g2_decap_8: capacitance and leakage

.param step = 0.02

* The sources' DC level, which the leakage point sets to 1.2 V
.param bias = {vdd}

* CELLS
xdecap vdd_decap 0 decap2h_8
xkit vdd_kit 0 sg13g2_decap_8

* SUPPLIES
vdecap vdd_decap 0 dc {bias} ac 1 pwl(0 '{vdd} - step / 2' 10n '{vdd} - step / 2' 11n '{vdd} + step / 2' 60n '{vdd} + step / 2')
vkit vdd_kit 0 dc {bias} ac 1 pwl(0 '{vdd} - step / 2' 10n '{vdd} - step / 2' 11n '{vdd} + step / 2' 60n '{vdd} + step / 2')

.control
* CAPACITANCE BY AC AT 1 MHZ
ac lin 1 1meg 1meg
let decap_cap_ac_ff = -imag(i(vdecap)) / (2 * pi * 1e6) * 1e15
let kit_cap_ac_ff = -imag(i(vkit)) / (2 * pi * 1e6) * 1e15
print decap_cap_ac_ff kit_cap_ac_ff

* CAPACITANCE BY CHARGE OVER THE STEP
* The transient starts from the operating point at vdd and first drops to the
* step's lower level, so saving starts at 5 ns, once that has settled. The
* supply current before and after the step is taken off the charge, so that
* leakage over the window does not count as capacitance. Each analysis after
* the first follows a reset, so that none starts from the state of another.
reset
tran 10p 60n 5n
let last = length(time) - 1
let swing = v(vdd_decap)[last] - v(vdd_decap)[0]
let decap_cap_ff = -(integ(i(vdecap))[last] - i(vdecap)[0] * 5.5n - i(vdecap)[last] * 49.5n) / swing * 1e15
let kit_cap_ff = -(integ(i(vkit))[last] - i(vkit)[0] * 5.5n - i(vkit)[last] * 49.5n) / swing * 1e15
print decap_cap_ff kit_cap_ff
set decap_cap = $&decap_cap_ff
set kit_cap = $&kit_cap_ff

* LEAKAGE AT 1.2 V
* Leakage is taken at 1.2 V at every corner, the bias that the rows state,
* while capacitance is taken around the corner's own supply. The level is a
* parameter, since the reset would undo an alter of the sources.
alterparam bias = 1.2
reset
op
let decap_leak_pa = -i(vdecap) * 1e12
let kit_leak_pa = -i(vkit) * 1e12
print decap_leak_pa kit_leak_pa

* RATIOS
let decap_area_um2 = 3.84 * 7.56
let kit_area_um2 = 3.36 * 3.78
let cap_per_area_ratio = ($decap_cap / decap_area_um2) / ($kit_cap / kit_area_um2)
let leak_per_cap_ratio = (decap_leak_pa / $decap_cap) / (kit_leak_pa / $kit_cap)
print decap_area_um2 kit_area_um2 cap_per_area_ratio leak_per_cap_ratio
.endc
.end
