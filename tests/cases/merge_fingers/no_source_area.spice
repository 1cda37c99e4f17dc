* a finger whose source diffusion went to another device
.subckt bare a g b vss
X0 a g b vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X1 b g a vss sg13_lv_nmos ad=0.38p pd=2.38u as=0 ps=0 w=2u l=0.13u pre_layout=0
.ends bare
