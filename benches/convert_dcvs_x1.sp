convert_dcvs_x1: ls_dcvs_x1 shifting A at 500 kHz into 10 fF

.csparam search = 0
.csparam enable = 0

xdut a y vdd vddl 0 ls_dcvs_x1

.include shifter.inc
.end
