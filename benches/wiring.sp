wiring: ls_mdcvs_en_x1 with Mp7 and Mp8 wired as its netlist draws them

.csparam search = 0
.csparam enable = 1

xdut a en y vdd vddl 0 ls_mdcvs_en_x1
ven en 0 {vdd}

.include shifter.inc
.end
