convert_mdcvs_x1: ls_mdcvs_en_x1 shifting A at 500 kHz into 10 fF

.csparam search = 0
.csparam enable = 1

xdut a en y vdd vddl 0 ls_mdcvs_en_x1
ven en 0 {vdd}

.include shifter.inc
.end
