v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -100 -60 -40 -60 {lab=VDD}
N -100 60 -40 60 {lab=VSS}
C {iopin.sym} -100 -60 0 1 {name=p1 lab=VDD}
C {iopin.sym} -100 60 0 1 {name=p2 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 100 0 0 {name=MN1
l=1.47u
w=0.96u
ng=1
m=2
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 60 100 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 100 70 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 100 130 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 100 100 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 -100 0 0 {name=MP1
l=2.92u
w=1.13u
ng=1
m=2
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 60 -100 0 0 {name=l5 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 100 -130 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 100 -70 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 100 -100 0 1 {name=l8 sig_type=std_logic lab=VDD}
