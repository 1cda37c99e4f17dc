* HAMSUB thermometer encoder
.subckt hamsub_encoder t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 clk rst_n d3 d2 d1 d0 vdd vss

* bubble correction, majority of three neighbours
* With t0 high and t16 low the end majorities reduce to an or and an and.
Xmaj1 u1 t1 t2 vdd vss sg13g2_or2_1
Xpair2 pairn2 t1 t3 vdd vss sg13g2_nand2_1
Xany2 anyn2 t1 t3 t2 vdd vss sg13g2_o21ai_1
Xmaj2 u2 pairn2 anyn2 vdd vss sg13g2_nand2_1
Xpair3 pairn3 t2 t4 vdd vss sg13g2_nand2_1
Xany3 anyn3 t2 t4 t3 vdd vss sg13g2_o21ai_1
Xmaj3 u3 pairn3 anyn3 vdd vss sg13g2_nand2_1
Xpair4 pairn4 t3 t5 vdd vss sg13g2_nand2_1
Xany4 anyn4 t3 t5 t4 vdd vss sg13g2_o21ai_1
Xmaj4 u4 pairn4 anyn4 vdd vss sg13g2_nand2_1
Xpair5 pairn5 t4 t6 vdd vss sg13g2_nand2_1
Xany5 anyn5 t4 t6 t5 vdd vss sg13g2_o21ai_1
Xmaj5 u5 pairn5 anyn5 vdd vss sg13g2_nand2_1
Xpair6 pairn6 t5 t7 vdd vss sg13g2_nand2_1
Xany6 anyn6 t5 t7 t6 vdd vss sg13g2_o21ai_1
Xmaj6 u6 pairn6 anyn6 vdd vss sg13g2_nand2_1
Xpair7 pairn7 t6 t8 vdd vss sg13g2_nand2_1
Xany7 anyn7 t6 t8 t7 vdd vss sg13g2_o21ai_1
Xmaj7 u7 pairn7 anyn7 vdd vss sg13g2_nand2_1
Xpair8 pairn8 t7 t9 vdd vss sg13g2_nand2_1
Xany8 anyn8 t7 t9 t8 vdd vss sg13g2_o21ai_1
Xmaj8 u8 pairn8 anyn8 vdd vss sg13g2_nand2_1
Xpair9 pairn9 t8 t10 vdd vss sg13g2_nand2_1
Xany9 anyn9 t8 t10 t9 vdd vss sg13g2_o21ai_1
Xmaj9 u9 pairn9 anyn9 vdd vss sg13g2_nand2_1
Xpair10 pairn10 t9 t11 vdd vss sg13g2_nand2_1
Xany10 anyn10 t9 t11 t10 vdd vss sg13g2_o21ai_1
Xmaj10 u10 pairn10 anyn10 vdd vss sg13g2_nand2_1
Xpair11 pairn11 t10 t12 vdd vss sg13g2_nand2_1
Xany11 anyn11 t10 t12 t11 vdd vss sg13g2_o21ai_1
Xmaj11 u11 pairn11 anyn11 vdd vss sg13g2_nand2_1
Xpair12 pairn12 t11 t13 vdd vss sg13g2_nand2_1
Xany12 anyn12 t11 t13 t12 vdd vss sg13g2_o21ai_1
Xmaj12 u12 pairn12 anyn12 vdd vss sg13g2_nand2_1
Xpair13 pairn13 t12 t14 vdd vss sg13g2_nand2_1
Xany13 anyn13 t12 t14 t13 vdd vss sg13g2_o21ai_1
Xmaj13 u13 pairn13 anyn13 vdd vss sg13g2_nand2_1
Xpair14 pairn14 t13 t15 vdd vss sg13g2_nand2_1
Xany14 anyn14 t13 t15 t14 vdd vss sg13g2_o21ai_1
Xmaj14 u14 pairn14 anyn14 vdd vss sg13g2_nand2_1
Xmaj15 u15 t14 t15 vdd vss sg13g2_and2_1

* thermometer to Gray code
Xgray2 g2 u12 u4 vdd vss sg13g2_nor2b_1
Xedge2 edgen2 u6 u2 vdd vss sg13g2_nand2b_1
Xedge10 edgen10 u14 u10 vdd vss sg13g2_nand2b_1
Xgray1 g1 edgen2 edgen10 vdd vss sg13g2_nand2_1
Xedge1 edgen1 u3 u1 vdd vss sg13g2_nand2b_1
Xedge5 edgen5 u7 u5 vdd vss sg13g2_nand2b_1
Xedge9 edgen9 u11 u9 vdd vss sg13g2_nand2b_1
Xedge13 edgen13 u15 u13 vdd vss sg13g2_nand2b_1
Xgray0 g0 edgen1 edgen5 edgen9 edgen13 vdd vss sg13g2_nand4_1

* Gray flops
Xgrayflop3 gq3 clk u8 rst_n vdd vss sg13g2_dfrbpq_1
Xgrayflop2 gq2 clk g2 rst_n vdd vss sg13g2_dfrbpq_1
Xgrayflop1 gq1 clk g1 rst_n vdd vss sg13g2_dfrbpq_1
Xgrayflop0 gq0 clk g0 rst_n vdd vss sg13g2_dfrbpq_1

* Gray to offset binary
Xbin2 b2 gq3 gq2 vdd vss sg13g2_xor2_1
Xbin1 b1 b2 gq1 vdd vss sg13g2_xor2_1
Xbin0 b0 b1 gq0 vdd vss sg13g2_xor2_1

* output flops
Xflop3 d3 clk gq3 rst_n vdd vss sg13g2_dfrbpq_1
Xflop2 d2 clk b2 rst_n vdd vss sg13g2_dfrbpq_1
Xflop1 d1 clk b1 rst_n vdd vss sg13g2_dfrbpq_1
Xflop0 d0 clk b0 rst_n vdd vss sg13g2_dfrbpq_1

* wire loads
XCwclk clk vss cparasitic c=15f
XCwu8 u8 vss cparasitic c=3f
XCwg2 g2 vss cparasitic c=3f
XCwg1 g1 vss cparasitic c=3f
XCwg0 g0 vss cparasitic c=3f
XCwgq3 gq3 vss cparasitic c=3f
XCwb2 b2 vss cparasitic c=3f
XCwb1 b1 vss cparasitic c=3f
XCwb0 b0 vss cparasitic c=3f
.ends
