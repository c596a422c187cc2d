v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -40 -60 0 0 {name=p1 lab=VDD}
C {iopin.sym} 40 -60 0 0 {name=p2 lab=VDDL}
C {iopin.sym} -40 60 0 0 {name=p3 lab=VSS}
