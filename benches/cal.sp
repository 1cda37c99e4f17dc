HAMSUB start-up calibration and residual offset

.include ../cells/hamsub_mixer.spice
.include ../cells/hamsub_filter.spice
.include ../cells/hamsub_trimdac.spice
.include ../cells/hamsub_flash.spice
.include hamsub_cal_logic.inc

* Reset is released at 2 ns, after the logic has taken its reset state at the
* first clock edge. Clock edge n after release is then at 1.025 + 2n ns, and
* calibration ends at edge 72 (145 ns). The input is zero until 162 ns, then
* steps the flash input to about -6 mV, ramps it to about +6 mV at 194.5 ns and
* back down at about 0.8 mV a cycle. The residual is the mean of the rising
* and the falling transition, which cancels the comparator's lag and memory.
* Where the falling ramp's samples lie against the rising ramp's depends on the
* filter's delay and the lag, so the mean resolves half an increment at worst.
.param tstart=162n tpeak=194.5n arf=13.3m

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

* Ramp the amplitude of a 375 MHz tone in phase with lop, so the mixer turns
* it into a slow ramp at baseband. The source sits at the common mode, because
* coupling capacitors stall the first time steps after the operating point.
Brfp srcp 0 V = 0.8 + 0.5*{arf}*u(time-{tstart})*(1-2*abs(time-{tpeak})/({tpeak}-{tstart}))*sin(2*pi*375e6*(time-0.525e-9))
Brfn srcn 0 V = 0.8 - 0.5*{arf}*u(time-{tstart})*(1-2*abs(time-{tpeak})/({tpeak}-{tstart}))*sin(2*pi*375e6*(time-0.525e-9))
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

* path
Xmixer rfp rfn lop lon cal_short cal_shortb vcm bbp bbn vdd 0 hamsub_mixer
Xfilter bbp bbn outp outn vrefp vrefn vcm code2 code1 code0 vdd 0 hamsub_filter
Xtrimdac trim4 trim3 trim2 trim1 trim0 trimb4 trimb3 trimb2 trimb1 trimb0 trim_half trim_halfb outp outn vrefn tibias vdd 0 hamsub_trimdac
Xflash outp outn vrefp vrefn clk t15 t14 t13 t12 t11 t10 t9 comp_mid t7 t6 t5 t4 t3 t2 t1 fibias vdd 0 hamsub_flash

* Gear damps the ringing of the stiff reference nodes when the fifteen latches
* fire together, which stopped trapezoidal runs with xtrtol on a too-small step.
.options method=gear
.tran 50p 230n 0 50p

.control
* The cosimulated logic cuts trtol to 1 for the whole circuit; restore it.
set xtrtol=7
save clk rst_n outp outn comp_mid trim4 trim3 trim2 trim1 trim0 trim_half cal_short cal_done
run
let vd = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata cal_wave.txt v(clk) v(rst_n) vd v(comp_mid) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(trim_half) v(cal_short) v(cal_done)
.endc
.end
