* a continuation after a comment
.subckt loose a g vss
X0 a g vss vss sg13_lv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
* comment
+ m=2
.ends loose
