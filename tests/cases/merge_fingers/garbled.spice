* a device card cut short
.subckt broken a g vss
X0 a g vss vss sg13_lv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X1 a g vss vss sg13_lv_nmos ad=0.68p pd=4.68u as=0.6#8p ps=4.68u w=2u l=0.13u pre_layout=0
.ends broken
