Mixer and filter distortion at 30 MHz baseband

.param amp = 0.14
.param bias_code = 4

* supplies and references
Vdd vdd 0 {vdd}
Vrefp vrefp 0 0.89375
Vrefn vrefn 0 0.70625

* 375 MHz LO and 500 MHz clock, 50 ohm, 50 ps edges
Vlop lop_src 0 pulse(0 {vdd} 0 50p 50p 1.2833n 2.6667n)
Vlon lon_src 0 pulse({vdd} 0 0 50p 50p 1.2833n 2.6667n)
Rlop lop_src lop 50
Rlon lon_src lon 50
Vclk clk_src 0 pulse(0 {vdd} 0.1n 50p 50p 0.95n 2n)
Rclk clk_src clk 50

* path released
Vcal cal_src 0 0
Vcalb calb_src 0 {vdd}
Rcal cal_src cal_short 50
Rcalb calb_src cal_shortb 50

* 405 MHz tone, 50 ohm a side, AC coupled
Vrfp srcp 0 dc 0 sin(0 {amp} 405meg)
Vrfn srcn 0 dc 0 sin(0 {-amp} 405meg)
Rsp srcp rsp 50
Rsn srcn rsn 50
Ccp rsp rfp 100n
Ccn rsn rfn 100n

* path
Xmixer rfp rfn lop lon cal_short cal_shortb vcm bbp bbn vdd 0 hamsub_mixer
Xfilter bbp bbn outp outn vrefp vrefn vcm code2 code1 code0 vdd 0 hamsub_filter

* bias code pins from the code's bits
Vcode2 code2 0 {vdd*floor(bias_code/4)}
Vcode1 code1 0 {vdd*(floor(bias_code/2) - 2*floor(bias_code/4))}
Vcode0 code0 0 {vdd*(bias_code - 2*floor(bias_code/2))}

* trim DAC at mid code 10000 and the flash as load
Xtrim tr4 tr3 tr2 tr1 tr0 tb4 tb3 tb2 tb1 tb0 th thb outp outn vrefn tibias vdd 0 hamsub_trimdac
Vtr4 tr4_src 0 {vdd}
Vtr3 tr3_src 0 0
Vtr2 tr2_src 0 0
Vtr1 tr1_src 0 0
Vtr0 tr0_src 0 0
Vtb4 tb4_src 0 0
Vtb3 tb3_src 0 {vdd}
Vtb2 tb2_src 0 {vdd}
Vtb1 tb1_src 0 {vdd}
Vtb0 tb0_src 0 {vdd}
Vth th_src 0 0
Vthb thb_src 0 {vdd}
Rtr4 tr4_src tr4 50
Rtr3 tr3_src tr3 50
Rtr2 tr2_src tr2 50
Rtr1 tr1_src tr1 50
Rtr0 tr0_src tr0 50
Rtb4 tb4_src tb4 50
Rtb3 tb3_src tb3 50
Rtb2 tb2_src tb2 50
Rtb1 tb1_src tb1 50
Rtb0 tb0_src tb0 50
Rth th_src th 50
Rthb thb_src thb 50
Itrim vdd tibias 10u
Xflash outp outn vrefp vrefn clk t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 fibias vdd 0 hamsub_flash
Iflash vdd fibias 20u

.include ../cells/hamsub_mixer.spice
.include ../cells/hamsub_filter.spice
.include ../cells/hamsub_trimdac.spice
.include ../cells/hamsub_flash.spice

.save v(outp) v(outn)

.control
let target = 0.15

* Run once at the estimated level, then rescale the tone so the output
* fundamental is 150 mV peak differential (300 mVpp) and run again. Fourier
* reads the last 30 MHz period, which starts 37 ns after the tone, long after
* the filter has settled.
tran 20p 70n 0 20p
let vout = v(outp) - v(outn)
fourier 30meg vout
let magnitudes = fourier11[1]
let first = magnitudes[1]
let newamp = 0.14*target/first
echo "first run: output $&first V peak, tone rescaled to $&newamp V a side"
alterparam amp = $&newamp
reset
tran 20p 70n 0 20p
let vout = v(outp) - v(outn)
fourier 30meg vout
let magnitudes = fourier21[1]
let level_mvpp = magnitudes[1]*2000
let thd_dbc = 20*log10(thd21/100)
echo "output level = $&level_mvpp mVpp"
echo "thd_dbc = $&thd_dbc"
.endc
.end
