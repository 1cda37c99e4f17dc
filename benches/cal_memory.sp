HAMSUB comparator 8 of the array at held levels

.include ../cells/hamsub_mixer.spice
.include ../cells/hamsub_filter.spice
.include ../cells/hamsub_trimdac.spice
.include ../cells/hamsub_flash.spice
.include hamsub_cal_logic.inc

* The circuit holds the cal bench's instances in the same order, so each sample
* draws the same mismatch, but the flash is driven through 500 ohm a side by
* 15 levels, each reached from above and from below, in place of the filter.
* Steps land 0.5 ns after a clock edge.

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
Vlop lop_src 0 pulse(0 {vdd} 0.5n 50p 50p 1.283333n 2.666667n)
Rlop lop_src lop 50
Vlon lon_src 0 pulse({vdd} 0 0.5n 50p 50p 1.283333n 2.666667n)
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

* held levels
* Block b holds its level from 21.525 + 8b ns: the first 2 ns at 6 mV above (b
* even) or below (b odd) it, for one decision, then the level for three. Level
* k = b/2 sits at -1.6 + 0.4k mV, up to +4.0 mV after 30 blocks.
Blevel level 0 V = u(time-21.525n)*u(261.525n-time)*(-1.6m + 0.4m*floor((time-21.525n)/16n)
+ + 6m*(1 - 2*(floor((time-21.525n)/8n) - 2*floor((time-21.525n)/16n)))*u(23.525n + 8n*floor((time-21.525n)/8n) - time))
Bfp fsrcp 0 V = 0.8 + v(level)/2
Bfn fsrcn 0 V = 0.8 - v(level)/2
Rfp fsrcp flash_inp 500
Rfn fsrcn flash_inn 500

* path
Xmixer rfp rfn lop lon cal_short cal_shortb vcm bbp bbn vdd 0 hamsub_mixer
Xfilter bbp bbn outp outn vrefp vrefn vcm code2 code1 code0 vdd 0 hamsub_filter
Xtrimdac trim4 trim3 trim2 trim1 trim0 trimb4 trimb3 trimb2 trimb1 trimb0 trim_half trim_halfb outp outn vrefn tibias vdd 0 hamsub_trimdac
Xflash flash_inp flash_inn vrefp vrefn clk t15 t14 t13 t12 t11 t10 t9 comp_mid t7 t6 t5 t4 t3 t2 t1 fibias vdd 0 hamsub_flash

* Gear damps the ringing of the stiff reference nodes when the fifteen latches
* fire together, which stopped trapezoidal runs with xtrtol on a too-small step.
.options method=gear
.tran 50p 263n 0 50p

.control
* The cosimulated logic cuts trtol to 1 for the whole circuit; restore it.
set xtrtol=7
save clk rst_n outp outn flash_inp flash_inn comp_mid xflash.xcomp8_decn xflash.xcomp8_decp xflash.xcomp8_midn xflash.xcomp8_midp xflash.xcomp8_outp xflash.xcomp8_outn xflash.clkbuf trim4 trim3 trim2 trim1 trim0 trim_half cal_short cal_done
run
let vd = v(flash_inp) - v(flash_inn)
let vpath = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata memory_wave.txt v(clk) v(rst_n) vd vpath v(comp_mid) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(trim_half) v(cal_short) v(cal_done)
wrdata memory_latch.txt v(xflash.clkbuf) v(xflash.xcomp8_decn) v(xflash.xcomp8_decp) v(xflash.xcomp8_midn) v(xflash.xcomp8_midp) v(xflash.xcomp8_outp) v(xflash.xcomp8_outn)
.endc
.end
