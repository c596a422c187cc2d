vmin_dcvs_x1: lowest VDDL at which ls_dcvs_x1 converts

.csparam search = 1
.csparam enable = 0

xdut a y vdd vddl 0 ls_dcvs_x1

.include shifter.inc
.end
