.subckt role_nmos d g s b w=1u l=1u
XM d g s b sg13_lv_nmos w={w} l={l}
.ends role_nmos

.subckt role_pmos d g s b w=1u l=1u
XM d g s b sg13_lv_pmos w={w} l={l}
.ends role_pmos
