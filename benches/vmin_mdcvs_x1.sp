vmin_mdcvs_x1: lowest VDDL at which ls_mdcvs_en_x1 converts

.csparam search = 1
.csparam enable = 1

xdut a en y vdd vddl 0 ls_mdcvs_en_x1
ven en 0 {vdd}

.include shifter.inc
.end
