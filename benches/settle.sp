HAMSUB shorted-path settling after reset and trim steps

.include ../cells/hamsub_mixer.spice
.include ../cells/hamsub_filter.spice
.include ../cells/hamsub_trimdac.spice
.include ../cells/hamsub_flash.spice

* Clock edges cross half supply at 1.025 + 2k ns. Every control moves 0.175 ns
* after an edge, where the calibration logic's flip-flops would move it:
*   1.2 ns    reset values, short closed and code 00000 to 10000
*   33.2 ns   MSB cleared, 16 codes down
*   61.2 ns   bit 3 set, 8 codes up
*   89.2 ns   bit 0 set, 1 code up
*   109.2 ns  short opened
*   129.2 ns  half unit on
* Every event is followed by at least 20 ns, so the last common period of clock
* and LO (8 ns) before the next one can serve as the settled waveform.

* supplies and references
Vdd vdd 0 {vdd}
Vrefp vrefp 0 0.89375
Vrefn vrefn 0 0.70625
Iflash vdd fibias 20u
Itrim vdd tibias 10u
Vcode2 code2 0 {vdd}
Vcode1 code1 0 0
Vcode0 code0 0 0

* clock and LO
Vclk clk_src 0 pulse(0 {vdd} 1n 50p 50p 0.95n 2n)
Rclk clk_src clk 50
Vlop lop_src 0 pulse(0 {vdd} 0.5n 50p 50p 1.283333n 2.666667n)
Rlop lop_src lop 50
Vlon lon_src 0 pulse({vdd} 0 0.5n 50p 50p 1.283333n 2.666667n)
Rlon lon_src lon 50

* input at rest
Vsp srcp 0 0.8
Vsn srcn 0 0.8
Rsp srcp rfp 50
Rsn srcn rfn 50

* calibration controls at fixed times
Vshort short_in 0 pwl(0 0 1.2n 0 1.25n {vdd} 109.2n {vdd} 109.25n 0)
Vtrim4 trim4_in 0 pwl(0 0 1.2n 0 1.25n {vdd} 33.2n {vdd} 33.25n 0)
Vtrim3 trim3_in 0 pwl(0 0 61.2n 0 61.25n {vdd})
Vtrim2 trim2_in 0 0
Vtrim1 trim1_in 0 0
Vtrim0 trim0_in 0 pwl(0 0 89.2n 0 89.25n {vdd})
Vhalf half_in 0 pwl(0 0 129.2n 0 129.25n {vdd})

* kit buffers in place of the logic's outputs
Xbuf_short cal_short short_in vdd 0 sg13g2_buf_2
Xbuf_trim4 trim4 trim4_in vdd 0 sg13g2_buf_2
Xbuf_trim3 trim3 trim3_in vdd 0 sg13g2_buf_2
Xbuf_trim2 trim2 trim2_in vdd 0 sg13g2_buf_2
Xbuf_trim1 trim1 trim1_in vdd 0 sg13g2_buf_2
Xbuf_trim0 trim0 trim0_in vdd 0 sg13g2_buf_2
Xbuf_half trim_half half_in vdd 0 sg13g2_buf_2

* complements of the calibration controls
Xinv_short cal_shortb cal_short vdd 0 sg13g2_inv_1
Xinv_trim4 trimb4 trim4 vdd 0 sg13g2_inv_1
Xinv_trim3 trimb3 trim3 vdd 0 sg13g2_inv_1
Xinv_trim2 trimb2 trim2 vdd 0 sg13g2_inv_1
Xinv_trim1 trimb1 trim1 vdd 0 sg13g2_inv_1
Xinv_trim0 trimb0 trim0 vdd 0 sg13g2_inv_1
Xinv_half trim_halfb trim_half vdd 0 sg13g2_inv_1

* path, loaded by the flash
Xmixer rfp rfn lop lon cal_short cal_shortb vcm bbp bbn vdd 0 hamsub_mixer
Xfilter bbp bbn outp outn vrefp vrefn vcm code2 code1 code0 vdd 0 hamsub_filter
Xtrimdac trim4 trim3 trim2 trim1 trim0 trimb4 trimb3 trimb2 trimb1 trimb0 trim_half trim_halfb outp outn vrefn tibias vdd 0 hamsub_trimdac
Xflash outp outn vrefp vrefn clk t15 t14 t13 t12 t11 t10 t9 comp_mid t7 t6 t5 t4 t3 t2 t1 fibias vdd 0 hamsub_flash

* Gear damps the ringing of the reference nodes when the fifteen latches fire
* together, as on the cal bench.
.options method=gear
.tran 50p 150n 0 50p

.control
save clk outp outn trim4 trim3 trim0 trim_half cal_short
run
let vd = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata settle_wave.txt v(clk) vd v(trim4) v(trim3) v(trim0) v(trim_half) v(cal_short)
.endc
.end
