* ls_mdcvs_en_x1 at the sizing search's start point
.subckt ls_mdcvs_en_x1 A EN Y VDD VDDL VSS
*.PININFO A:I VDDL:B EN:I Y:O VDD:B VSS:B
XMp3 A_N A VDDL VDDL sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMn3 A_N A s3 VSS sg13_lv_nmos w=0.5u l=0.35u ng=1 m=1
XMn7 s3 EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMp1 nC nD VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 m=1
XMp5 nA nA nC VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMn1 nA A s1 VSS sg13_lv_nmos w=2u l=0.35u ng=1 m=1
XMn5 s1 EN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMp2 nD nC VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 m=1
XMp6 nB nB nD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMn2 nB A_N s2 VSS sg13_lv_nmos w=2u l=0.35u ng=1 m=1
XMn6 s2 EN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMp7 nC VDD VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMp8 nD VDD VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMp4 Y nC VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 m=1
XMn4 Y nA s4 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMn8 s4 EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMp9 Y EN VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 m=1
.ends
