v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -40 40 -40 {}
L 4 -40 40 40 40 {}
L 4 -40 -40 -40 40 {}
L 4 40 -40 40 40 {}
L 7 -20 -60 -20 -40 {}
L 7 20 -60 20 -40 {}
L 7 0 40 0 60 {}
B 5 -22.5 -62.5 -17.5 -57.5 {name=VDD dir=inout}
B 5 17.5 -62.5 22.5 -57.5 {name=VDDL dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
T {@symname} 0 -5 0 0 0.2 0.2 {hcenter=true vcenter=true}
T {@name} 45 -35 0 0 0.2 0.2 {}
T {VDD} -20 -35 0 0 0.15 0.15 {hcenter=true}
T {VDDL} 20 -35 0 0 0.15 0.15 {hcenter=true}
T {VSS} 0 25 0 0 0.15 0.15 {hcenter=true}
