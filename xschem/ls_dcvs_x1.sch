v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input inverter on VDDL} -400 -260 0 0 0.3 0.3 {}
T {DCVS latch} 40 -480 0 0 0.3 0.3 {}
T {output inverter} 500 -480 0 0 0.3 0.3 {}
N -320 -100 -320 -20 {lab=A}
N -320 -20 -320 50 {lab=A}
N -420 -20 -320 -20 {lab=A}
N -280 -70 -280 -20 {lab=A_N}
N -280 -20 -280 20 {lab=A_N}
N -280 -20 -200 -20 {lab=A_N}
N -280 -180 -280 -130 {lab=VDDL}
N -360 -180 -280 -180 {lab=VDDL}
N -280 80 -280 150 {lab=VSS}
N 20 -270 20 20 {lab=nA}
N 20 -400 20 -330 {lab=VDD}
N 20 80 20 150 {lab=VSS}
N 280 -270 280 20 {lab=nB}
N 280 -400 280 -330 {lab=VDD}
N 280 80 280 150 {lab=VSS}
N 520 -300 520 50 {lab=nA}
N 560 -270 560 -120 {lab=Y}
N 560 -120 560 20 {lab=Y}
N 560 -120 680 -120 {lab=Y}
N 560 -400 560 -330 {lab=VDD}
N 560 80 560 150 {lab=VSS}
N -400 -400 20 -400 {lab=VDD}
N 20 -400 280 -400 {lab=VDD}
N 280 -400 560 -400 {lab=VDD}
N -400 150 -280 150 {lab=VSS}
N -280 150 20 150 {lab=VSS}
N 20 150 280 150 {lab=VSS}
N 280 150 560 150 {lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -100 0 0 {name=Mp3
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -280 -100 0 1 {name=l1 sig_type=std_logic lab=VDDL}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 50 0 0 {name=Mn3
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -280 50 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {ipin.sym} -420 -20 0 0 {name=p1 lab=A}
C {lab_pin.sym} -200 -20 0 1 {name=l3 sig_type=std_logic lab=A_N}
C {iopin.sym} -360 -180 0 1 {name=p2 lab=VDDL}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=Mp1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 -300 0 0 {name=l4 sig_type=std_logic lab=nB}
C {lab_pin.sym} 20 -300 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 50 0 0 {name=Mn1
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 50 0 0 {name=l6 sig_type=std_logic lab=A}
C {lab_pin.sym} 20 50 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -120 0 1 {name=l8 sig_type=std_logic lab=nA}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 -300 0 0 {name=Mp2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 240 -300 0 0 {name=l9 sig_type=std_logic lab=nA}
C {lab_pin.sym} 280 -300 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 50 0 0 {name=Mn2
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 240 50 0 0 {name=l11 sig_type=std_logic lab=A_N}
C {lab_pin.sym} 280 50 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 -120 0 1 {name=l13 sig_type=std_logic lab=nB}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 -300 0 0 {name=Mp4
l=0.13u
w=1.12u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 560 -300 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 50 0 0 {name=Mn4
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 560 50 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 -120 0 0 {name=l16 sig_type=std_logic lab=nA}
C {opin.sym} 680 -120 0 0 {name=p3 lab=Y}
C {iopin.sym} -400 -400 0 1 {name=p4 lab=VDD}
C {iopin.sym} -400 150 0 1 {name=p5 lab=VSS}
