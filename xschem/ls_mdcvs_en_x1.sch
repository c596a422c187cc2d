v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input inverter on VDDL} -620 -260 0 0 0.3 0.3 {}
T {diode-limited latch} 40 -480 0 0 0.3 0.3 {}
T {Mp7, Mp8 off-biased trims} -280 -480 0 0 0.3 0.3 {}
T {output, high in sleep} 760 -480 0 0 0.3 0.3 {}
T {sleep footers Mn5 to Mn8} 40 340 0 0 0.3 0.3 {}
N -540 -100 -540 -20 {lab=A}
N -540 -20 -540 50 {lab=A}
N -640 -20 -540 -20 {lab=A}
N -500 -70 -500 -20 {lab=A_N}
N -500 -20 -500 20 {lab=A_N}
N -500 -20 -420 -20 {lab=A_N}
N -500 -180 -500 -130 {lab=VDDL}
N -580 -180 -500 -180 {lab=VDDL}
N -500 80 -500 170 {lab=s3}
N -640 200 -540 200 {lab=EN}
N -500 230 -500 300 {lab=VSS}
N 20 -400 20 -330 {lab=VDD}
N 20 -270 20 -230 {lab=nC}
N 20 -230 20 -180 {lab=nC}
N 20 -120 20 -80 {lab=nA}
N 20 -80 20 20 {lab=nA}
N -40 -150 -20 -150 {lab=nA}
N -40 -150 -40 -80 {lab=nA}
N -40 -80 20 -80 {lab=nA}
N 20 80 20 170 {lab=s1}
N 20 230 20 300 {lab=VSS}
N 280 -400 280 -330 {lab=VDD}
N 280 -270 280 -230 {lab=nD}
N 280 -230 280 -180 {lab=nD}
N 280 -120 280 -80 {lab=nB}
N 280 -80 280 20 {lab=nB}
N 220 -150 240 -150 {lab=nB}
N 220 -150 220 -80 {lab=nB}
N 220 -80 280 -80 {lab=nB}
N 280 80 280 170 {lab=s2}
N 280 230 280 300 {lab=VSS}
N -220 -400 -220 -330 {lab=VDD}
N -220 -270 -220 -230 {lab=nC}
N -220 -230 20 -230 {lab=nC}
N 540 -400 540 -330 {lab=VDD}
N 540 -270 540 -230 {lab=nD}
N 280 -230 540 -230 {lab=nD}
N 820 -270 820 -60 {lab=Y}
N 820 -60 820 20 {lab=Y}
N 820 -60 1060 -60 {lab=Y}
N 1060 -60 1140 -60 {lab=Y}
N 1060 -270 1060 -60 {lab=Y}
N 820 80 820 170 {lab=s4}
N 820 -400 820 -330 {lab=VDD}
N 1060 -400 1060 -330 {lab=VDD}
N 820 230 820 300 {lab=VSS}
N -620 -400 -220 -400 {lab=VDD}
N -220 -400 20 -400 {lab=VDD}
N 20 -400 280 -400 {lab=VDD}
N 280 -400 540 -400 {lab=VDD}
N 540 -400 820 -400 {lab=VDD}
N 820 -400 1060 -400 {lab=VDD}
N -620 300 -500 300 {lab=VSS}
N -500 300 20 300 {lab=VSS}
N 20 300 280 300 {lab=VSS}
N 280 300 820 300 {lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -520 -100 0 0 {name=Mp3
l=0.18u
w=8u
ng=3
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -500 -100 0 1 {name=l1 sig_type=std_logic lab=VDDL}
C {sg13g2_pr/sg13_lv_nmos.sym} -520 50 0 0 {name=Mn3
l=0.8u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -500 50 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {ipin.sym} -640 -20 0 0 {name=p1 lab=A}
C {lab_pin.sym} -420 -20 0 1 {name=l3 sig_type=std_logic lab=A_N}
C {iopin.sym} -580 -180 0 1 {name=p2 lab=VDDL}
C {sg13g2_pr/sg13_lv_nmos.sym} -520 200 0 0 {name=Mn7
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -500 200 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -500 120 0 1 {name=l5 sig_type=std_logic lab=s3}
C {ipin.sym} -640 200 0 0 {name=p3 lab=EN}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=Mp1
l=2u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 -300 0 0 {name=l6 sig_type=std_logic lab=nD}
C {lab_pin.sym} 20 -300 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -150 0 0 {name=Mp5
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -150 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 50 0 0 {name=Mn1
l=0.8u
w=6u
ng=7
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 50 0 0 {name=l9 sig_type=std_logic lab=A}
C {lab_pin.sym} 20 50 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=Mn5
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 200 0 0 {name=l11 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 200 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -230 0 1 {name=l13 sig_type=std_logic lab=nC}
C {lab_pin.sym} 20 -80 0 1 {name=l14 sig_type=std_logic lab=nA}
C {lab_pin.sym} 20 120 0 1 {name=l15 sig_type=std_logic lab=s1}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 -300 0 0 {name=Mp2
l=2u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 240 -300 0 0 {name=l16 sig_type=std_logic lab=nC}
C {lab_pin.sym} 280 -300 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 -150 0 0 {name=Mp6
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 280 -150 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 50 0 0 {name=Mn2
l=0.8u
w=6u
ng=7
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 240 50 0 0 {name=l19 sig_type=std_logic lab=A_N}
C {lab_pin.sym} 280 50 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 200 0 0 {name=Mn6
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 240 200 0 0 {name=l21 sig_type=std_logic lab=EN}
C {lab_pin.sym} 280 200 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 -230 0 0 {name=l23 sig_type=std_logic lab=nD}
C {lab_pin.sym} 280 -80 0 1 {name=l24 sig_type=std_logic lab=nB}
C {lab_pin.sym} 280 120 0 1 {name=l25 sig_type=std_logic lab=s2}
C {sg13g2_pr/sg13_lv_pmos.sym} -240 -300 0 0 {name=Mp7
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -260 -300 0 0 {name=l26 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -220 -300 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -300 0 0 {name=Mp8
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 500 -300 0 0 {name=l28 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 -300 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -300 0 0 {name=Mp4
l=0.5u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 780 -300 0 0 {name=l30 sig_type=std_logic lab=nC}
C {lab_pin.sym} 820 -300 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 50 0 0 {name=Mn4
l=0.13u
w=0.96u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 780 50 0 0 {name=l32 sig_type=std_logic lab=nA}
C {lab_pin.sym} 820 50 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=Mn8
l=0.13u
w=0.96u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 780 200 0 0 {name=l34 sig_type=std_logic lab=EN}
C {lab_pin.sym} 820 200 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 -300 0 0 {name=Mp9
l=0.5u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1020 -300 0 0 {name=l36 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1060 -300 0 1 {name=l37 sig_type=std_logic lab=VDD}
C {opin.sym} 1140 -60 0 0 {name=p4 lab=Y}
C {lab_pin.sym} 820 120 0 1 {name=l38 sig_type=std_logic lab=s4}
C {iopin.sym} -620 -400 0 1 {name=p5 lab=VDD}
C {iopin.sym} -620 300 0 1 {name=p6 lab=VSS}
