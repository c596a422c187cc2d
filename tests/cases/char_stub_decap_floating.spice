* Stand-in for decap2h_8 with a gate node that only a capacitor holds, so
* that its operating point is reached only by ngspice's transient op.
.subckt decap2h_8 VDD VSS
rleak VDD VSS 1g
cgate VDD gate 100f
.ends
