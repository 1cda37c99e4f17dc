* four fingers, drain and source alternating, end fingers with extra diffusion
.subckt pair inp out tail vdd vss
X0 out inp tail vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X1 tail inp out vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X2 out inp tail vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X3 tail inp out vss sg13_lv_nmos ad=0.38p pd=2.38u as=1.16p
+ ps=6.1u w=2u l=0.13u pre_layout=0
X4 vss vss vss vss sg13_lv_nmos ad=1.632p pd=10.28u as=1.16952n ps=9.65031m w=4.8u l=1.04u pre_layout=0
X5 out tail vss rppd l=15u w=0.5u b=0
Cw0 out tail 1.11273e-15
Cw1 inp vss 2.1321e-16
Rfloat0 net_1 0 1e15
.ends pair
