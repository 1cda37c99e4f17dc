HAMSUB comparator 8 at held levels after calibration

.include ../cells/hamsub_mixer.spice
.include ../cells/hamsub_filter.spice
.include ../cells/hamsub_trimdac.spice
.include ../cells/hamsub_flash.spice
.include hamsub_cal_logic.inc

* The calibration runs as in the cal bench, with the same instances in the same
* order, so each sample draws the same mismatch. From 161.5 ns a source in series
* with each flash input adds 12 levels, 0.3 mV apart from -0.9 to +2.4 mV above
* the path's calibrated level. Each level is reached once from 4 mV above and
* once from 4 mV below: one decision at the approach level, then three at the
* level itself. Steps land 0.5 ns after a clock edge. lohold=1 stops the LO for
* the whole run, calibration included.
.param lohold=0

* supplies and references
Vdd vdd 0 {vdd}
Vrefp vrefp 0 0.89375
Vrefn vrefn 0 0.70625
Iflash vdd fibias 20u
Itrim vdd tibias 10u
Vcode2 code2 0 {vdd}
Vcode1 code1 0 0
Vcode0 code0 0 0

* clock, LO and reset
Vclk clk_src 0 pulse(0 {vdd} 1n 50p 50p 0.95n 2n)
Rclk clk_src clk 50
Vlop lop_src 0 pulse({vdd*lohold} {vdd} 0.5n 50p 50p 1.283333n 2.666667n)
Rlop lop_src lop 50
Vlon lon_src 0 pulse({vdd*(1-lohold)} 0 0.5n 50p 50p 1.283333n 2.666667n)
Rlon lon_src lon 50
Vrst rst_src 0 pwl(0 0 2n 0 2.05n {vdd})
Rrst rst_src rst_n 50

* input at rest
Vrfp srcp 0 0.8
Vrfn srcn 0 0.8
Rsp srcp rfp 50
Rsn srcn rfn 50

* complements of the calibration controls
Xinv_short cal_shortb cal_short vdd 0 sg13g2_inv_1
Xinv_trim4 trimb4 trim4 vdd 0 sg13g2_inv_1
Xinv_trim3 trimb3 trim3 vdd 0 sg13g2_inv_1
Xinv_trim2 trimb2 trim2 vdd 0 sg13g2_inv_1
Xinv_trim1 trimb1 trim1 vdd 0 sg13g2_inv_1
Xinv_trim0 trimb0 trim0 vdd 0 sg13g2_inv_1
Xinv_half trim_halfb trim_half vdd 0 sg13g2_inv_1

* held levels at the flash input
Vsetp flash_inp outp pwl(0 0
+ 161.525n +0.000m 161.575n +1.550m 163.525n +1.550m 163.575n -0.450m 169.525n -0.450m 169.575n -2.450m 171.525n -2.450m 171.575n -0.450m
+ 177.525n -0.450m 177.575n +1.700m 179.525n +1.700m 179.575n -0.300m 185.525n -0.300m 185.575n -2.300m 187.525n -2.300m 187.575n -0.300m
+ 193.525n -0.300m 193.575n +1.850m 195.525n +1.850m 195.575n -0.150m 201.525n -0.150m 201.575n -2.150m 203.525n -2.150m 203.575n -0.150m
+ 209.525n -0.150m 209.575n +2.000m 211.525n +2.000m 211.575n -0.000m 217.525n -0.000m 217.575n -2.000m 219.525n -2.000m 219.575n -0.000m
+ 225.525n -0.000m 225.575n +2.150m 227.525n +2.150m 227.575n +0.150m 233.525n +0.150m 233.575n -1.850m 235.525n -1.850m 235.575n +0.150m
+ 241.525n +0.150m 241.575n +2.300m 243.525n +2.300m 243.575n +0.300m 249.525n +0.300m 249.575n -1.700m 251.525n -1.700m 251.575n +0.300m
+ 257.525n +0.300m 257.575n +2.450m 259.525n +2.450m 259.575n +0.450m 265.525n +0.450m 265.575n -1.550m 267.525n -1.550m 267.575n +0.450m
+ 273.525n +0.450m 273.575n +2.600m 275.525n +2.600m 275.575n +0.600m 281.525n +0.600m 281.575n -1.400m 283.525n -1.400m 283.575n +0.600m
+ 289.525n +0.600m 289.575n +2.750m 291.525n +2.750m 291.575n +0.750m 297.525n +0.750m 297.575n -1.250m 299.525n -1.250m 299.575n +0.750m
+ 305.525n +0.750m 305.575n +2.900m 307.525n +2.900m 307.575n +0.900m 313.525n +0.900m 313.575n -1.100m 315.525n -1.100m 315.575n +0.900m
+ 321.525n +0.900m 321.575n +3.050m 323.525n +3.050m 323.575n +1.050m 329.525n +1.050m 329.575n -0.950m 331.525n -0.950m 331.575n +1.050m
+ 337.525n +1.050m 337.575n +3.200m 339.525n +3.200m 339.575n +1.200m 345.525n +1.200m 345.575n -0.800m 347.525n -0.800m 347.575n +1.200m
+ 353.525n +1.200m 353.575n 0)
Vsetn flash_inn outn pwl(0 0
+ 161.525n -0.000m 161.575n -1.550m 163.525n -1.550m 163.575n +0.450m 169.525n +0.450m 169.575n +2.450m 171.525n +2.450m 171.575n +0.450m
+ 177.525n +0.450m 177.575n -1.700m 179.525n -1.700m 179.575n +0.300m 185.525n +0.300m 185.575n +2.300m 187.525n +2.300m 187.575n +0.300m
+ 193.525n +0.300m 193.575n -1.850m 195.525n -1.850m 195.575n +0.150m 201.525n +0.150m 201.575n +2.150m 203.525n +2.150m 203.575n +0.150m
+ 209.525n +0.150m 209.575n -2.000m 211.525n -2.000m 211.575n +0.000m 217.525n +0.000m 217.575n +2.000m 219.525n +2.000m 219.575n +0.000m
+ 225.525n +0.000m 225.575n -2.150m 227.525n -2.150m 227.575n -0.150m 233.525n -0.150m 233.575n +1.850m 235.525n +1.850m 235.575n -0.150m
+ 241.525n -0.150m 241.575n -2.300m 243.525n -2.300m 243.575n -0.300m 249.525n -0.300m 249.575n +1.700m 251.525n +1.700m 251.575n -0.300m
+ 257.525n -0.300m 257.575n -2.450m 259.525n -2.450m 259.575n -0.450m 265.525n -0.450m 265.575n +1.550m 267.525n +1.550m 267.575n -0.450m
+ 273.525n -0.450m 273.575n -2.600m 275.525n -2.600m 275.575n -0.600m 281.525n -0.600m 281.575n +1.400m 283.525n +1.400m 283.575n -0.600m
+ 289.525n -0.600m 289.575n -2.750m 291.525n -2.750m 291.575n -0.750m 297.525n -0.750m 297.575n +1.250m 299.525n +1.250m 299.575n -0.750m
+ 305.525n -0.750m 305.575n -2.900m 307.525n -2.900m 307.575n -0.900m 313.525n -0.900m 313.575n +1.100m 315.525n +1.100m 315.575n -0.900m
+ 321.525n -0.900m 321.575n -3.050m 323.525n -3.050m 323.575n -1.050m 329.525n -1.050m 329.575n +0.950m 331.525n +0.950m 331.575n -1.050m
+ 337.525n -1.050m 337.575n -3.200m 339.525n -3.200m 339.575n -1.200m 345.525n -1.200m 345.575n +0.800m 347.525n +0.800m 347.575n -1.200m
+ 353.525n -1.200m 353.575n 0)

* path
Xmixer rfp rfn lop lon cal_short cal_shortb vcm bbp bbn vdd 0 hamsub_mixer
Xfilter bbp bbn outp outn vrefp vrefn vcm code2 code1 code0 vdd 0 hamsub_filter
Xtrimdac trim4 trim3 trim2 trim1 trim0 trimb4 trimb3 trimb2 trimb1 trimb0 trim_half trim_halfb outp outn tibias vdd 0 hamsub_trimdac
Xflash flash_inp flash_inn vrefp vrefn clk t15 t14 t13 t12 t11 t10 t9 comp_mid t7 t6 t5 t4 t3 t2 t1 fibias vdd 0 hamsub_flash

* Gear damps the ringing of the stiff reference nodes when the fifteen latches
* fire together, which stopped trapezoidal runs with xtrtol on a too-small step.
.options method=gear
.tran 50p 356n 0 50p

.control
* The cosimulated logic cuts trtol to 1 for the whole circuit; restore it.
set xtrtol=7
save clk rst_n outp outn flash_inp flash_inn comp_mid trim4 trim3 trim2 trim1 trim0 trim_half cal_short cal_done
run
let vd = v(flash_inp) - v(flash_inn)
let vpath = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata memory_wave.txt v(clk) v(rst_n) vd vpath v(comp_mid) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(trim_half) v(cal_short) v(cal_done)
.endc
.end
