* a netlist merged already
.subckt twice a g vss
X0 a g vss vss sg13_lv_nmos ad=5.75e-13 pd=3.31e-06 as=4.55e-13 ps=2.955e-06 w=2u l=0.13u pre_layout=0 m=4
.ends twice
