* fill2h_1, cut short
.subckt fill2h_1 VDD VSS
Cw0 VDD VSS 5.43e-17
