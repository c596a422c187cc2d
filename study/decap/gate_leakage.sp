gate leakage of 1 um2 thin-oxide gates at 1.2 V
.lib cornerMOSlv.lib mos_tt
.temp 25

* NMOS GATE ON THE SUPPLY
vn gate_n 0 1.2
xn 0 gate_n 0 0 sg13_lv_nmos w=1u l=1u ng=1 m=1

* PMOS GATE AT GROUND
vp well_p 0 1.2
xp well_p 0 well_p well_p sg13_lv_pmos w=1u l=1u ng=1 m=1

.control
op
let nmos_leak_pa = -i(vn) * 1e12
let pmos_leak_pa = -i(vp) * 1e12
print nmos_leak_pa pmos_leak_pa
.endc
.end
