* HAMSUB in-phase path

.subckt hamsub rfp rfn lop lon clk vrefp vrefn ibias_flash ibias_trim bias_code2 bias_code1 bias_code0
+ trim4 trim3 trim2 trim1 trim0 trim_half cal_short rst_n d3 d2 d1 d0 comp_mid vdd vss

* signal path
Xmixer rfp rfn lop lon cal_short cal_shortb vcm bbp bbn vdd vss hamsub_mixer
Xfilter bbp bbn outp outn vrefp vrefn vcm bias_code2 bias_code1 bias_code0 vdd vss hamsub_filter
Xtrimdac trim4 trim3 trim2 trim1 trim0 trimb4 trimb3 trimb2 trimb1 trimb0 trim_half trim_halfb outp outn vrefn ibias_trim vdd vss
+ hamsub_trimdac
Xflash outp outn vrefp vrefn clk t15 t14 t13 t12 t11 t10 t9 comp_mid t7 t6 t5 t4 t3 t2 t1 ibias_flash vdd vss hamsub_flash
Xencoder t15 t14 t13 t12 t11 t10 t9 comp_mid t7 t6 t5 t4 t3 t2 t1 clk rst_n d3 d2 d1 d0 vdd vss hamsub_encoder

* complements of the calibration controls
Xinvshort cal_shortb cal_short vdd vss sg13g2_inv_1
Xinvtrim4 trimb4 trim4 vdd vss sg13g2_inv_1
Xinvtrim3 trimb3 trim3 vdd vss sg13g2_inv_1
Xinvtrim2 trimb2 trim2 vdd vss sg13g2_inv_1
Xinvtrim1 trimb1 trim1 vdd vss sg13g2_inv_1
Xinvtrim0 trimb0 trim0 vdd vss sg13g2_inv_1
Xinvhalf trim_halfb trim_half vdd vss sg13g2_inv_1

.ends hamsub
