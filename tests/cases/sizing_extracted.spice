* ls_mdcvs_en_x1 cut down to its capacitors, for the sizing tests
.subckt ls_mdcvs_en_x1 A EN Y VDD VDDL VSS
X0 s1 EN VSS VSS sg13_lv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
Cw0 A na 1.8e-16
Cw1 A VDD 6.0e-17
Cw2 EN nc 1.4e-15
Cw3 VSS a_n 1.3e-15
Cw4 VSS nb 3.3e-16
Cw5 na s1 2.1e-16
Cw6 nc nd 8.1e-16
.ends ls_mdcvs_en_x1
