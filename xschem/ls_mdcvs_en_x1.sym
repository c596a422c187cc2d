v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 -80 60 80 60 {}
L 4 -80 -60 -80 60 {}
L 4 80 -60 80 60 {}
L 7 -100 -20 -80 -20 {}
L 7 -100 20 -80 20 {}
L 7 80 0 100 0 {}
L 7 -20 -80 -20 -60 {}
L 7 20 -80 20 -60 {}
L 7 0 60 0 80 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=A dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=EN dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=Y dir=out}
B 5 -22.5 -82.5 -17.5 -77.5 {name=VDD dir=inout}
B 5 17.5 -82.5 22.5 -77.5 {name=VDDL dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {@symname} 0 10 0 0 0.2 0.2 {hcenter=true vcenter=true}
T {@name} 85 -55 0 0 0.2 0.2 {}
T {A} -75 -26 0 0 0.15 0.15 {}
T {EN} -75 14 0 0 0.15 0.15 {}
T {Y} 75 -6 0 1 0.15 0.15 {}
T {VDD} -20 -55 0 0 0.15 0.15 {hcenter=true}
T {VDDL} 20 -55 0 0 0.15 0.15 {hcenter=true}
T {VSS} 0 45 0 0 0.15 0.15 {hcenter=true}
