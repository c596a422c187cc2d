* fill2h_1 with one junction diode
.subckt fill2h_1 VDD VSS
Cw0 VDD VSS 5.43e-17
D0 VSS VDD dantenna_area area=3.8976
.ends fill2h_1
