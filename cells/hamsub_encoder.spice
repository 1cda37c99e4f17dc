* HAMSUB thermometer encoder
.subckt hamsub_encoder t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 clk rst_n d3 d2 d1 d0 vdd vss

* one-hot lines, active low
Xhot1 hot1 t2 t1 vdd vss sg13g2_nand2b_1
Xhot2 hot2 t3 t1 t2 vdd vss sg13g2_nand3b_1
Xhot3 hot3 t4 t2 t3 vdd vss sg13g2_nand3b_1
Xhot4 hot4 t5 t3 t4 vdd vss sg13g2_nand3b_1
Xhot5 hot5 t6 t4 t5 vdd vss sg13g2_nand3b_1
Xhot6 hot6 t7 t5 t6 vdd vss sg13g2_nand3b_1
Xhot7 hot7 t8 t6 t7 vdd vss sg13g2_nand3b_1
Xhot8 hot8 t9 t7 t8 vdd vss sg13g2_nand3b_1
Xhot9 hot9 t10 t8 t9 vdd vss sg13g2_nand3b_1
Xhot10 hot10 t11 t9 t10 vdd vss sg13g2_nand3b_1
Xhot11 hot11 t12 t10 t11 vdd vss sg13g2_nand3b_1
Xhot12 hot12 t13 t11 t12 vdd vss sg13g2_nand3b_1
Xhot13 hot13 t14 t12 t13 vdd vss sg13g2_nand3b_1
Xhot14 hot14 t15 t13 t14 vdd vss sg13g2_nand3b_1
Xhot15 hot15 t14 t15 vdd vss sg13g2_nand2_1

* or of eight one-hot lines per bit
Xor3low any3low hot8 hot9 hot10 hot11 vdd vss sg13g2_nand4_1
Xor3high any3high hot12 hot13 hot14 hot15 vdd vss sg13g2_nand4_1
Xor3 code3 any3low any3high vdd vss sg13g2_or2_1
Xor2low any2low hot4 hot5 hot6 hot7 vdd vss sg13g2_nand4_1
Xor2high any2high hot12 hot13 hot14 hot15 vdd vss sg13g2_nand4_1
Xor2 code2 any2low any2high vdd vss sg13g2_or2_1
Xor1low any1low hot2 hot3 hot6 hot7 vdd vss sg13g2_nand4_1
Xor1high any1high hot10 hot11 hot14 hot15 vdd vss sg13g2_nand4_1
Xor1 code1 any1low any1high vdd vss sg13g2_or2_1
Xor0low any0low hot1 hot3 hot5 hot7 vdd vss sg13g2_nand4_1
Xor0high any0high hot9 hot11 hot13 hot15 vdd vss sg13g2_nand4_1
Xor0 code0 any0low any0high vdd vss sg13g2_or2_1

* output flops
Xflop3 d3 clk code3 rst_n vdd vss sg13g2_dfrbpq_1
Xflop2 d2 clk code2 rst_n vdd vss sg13g2_dfrbpq_1
Xflop1 d1 clk code1 rst_n vdd vss sg13g2_dfrbpq_1
Xflop0 d0 clk code0 rst_n vdd vss sg13g2_dfrbpq_1

* wire loads
XCwclk clk vss cparasitic c=10f
XCwcode3 code3 vss cparasitic c=3f
XCwcode2 code2 vss cparasitic c=3f
XCwcode1 code1 vss cparasitic c=3f
XCwcode0 code0 vss cparasitic c=3f
.ends
