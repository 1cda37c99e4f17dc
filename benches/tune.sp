Filter response over the bias codes

.param bias_code = 4

* supplies and references
Vdd vdd 0 {vdd}
Vrefp vrefp 0 0.89375
Vrefn vrefn 0 0.70625

* static LO and calibration controls
Vlop lop_src 0 {vdd}
Vlon lon_src 0 0
Vcal cal_src 0 0
Vcalb calb_src 0 {vdd}
Rlop lop_src lop 50
Rlon lon_src lon 50
Rcal cal_src cal_short 50
Rcalb calb_src cal_shortb 50

* differential source, 50 ohm a side, AC coupled
Vrfp srcp 0 dc 0 ac 0.5
Vrfn srcn 0 dc 0 ac -0.5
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

* output loads at mid trim code
Xtrim tr4 tr3 tr2 tr1 tr0 tb4 tb3 tb2 tb1 tb0 th thb outp outn vrefn tibias vdd 0 hamsub_trimdac
Vtr4 tr4 0 {vdd}
Vtr3 tr3 0 0
Vtr2 tr2 0 0
Vtr1 tr1 0 0
Vtr0 tr0 0 0
Vtb4 tb4 0 0
Vtb3 tb3 0 {vdd}
Vtb2 tb2 0 {vdd}
Vtb1 tb1 0 {vdd}
Vtb0 tb0 0 {vdd}
Vth th 0 0
Vthb thb 0 {vdd}
Itrim vdd tibias 10u
Xflash outp outn vrefp vrefn clk t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 fibias vdd 0 hamsub_flash
Vclk clk_src 0 0
Rclk clk_src clk 50
Iflash vdd fibias 20u

.include ../cells/hamsub_mixer.spice
.include ../cells/hamsub_filter.spice
.include ../cells/hamsub_trimdac.spice
.include ../cells/hamsub_flash.spice

.ac dec 40 1meg 2g

.control
* Sweep the eight codes, each against its own DC gain
foreach code 0 1 2 3 4 5 6 7
  alterparam bias_code = $code
  reset
  run
  let gain = db(v(outp) - v(outn))
  meas ac gain_dc find gain at=1meg
  let level = gain_dc - 3
  meas ac f3db when gain=$&level
  meas ac gain_375 find gain at=375meg
  let f3db_mhz = f3db / 1e6
  let rej375_db = gain_dc - gain_375
  echo "dc_gain_db_code$code = $&gain_dc"
  echo "f3db_mhz_code$code = $&f3db_mhz"
  echo "rej375_db_code$code = $&rej375_db"
  destroy all
end
.endc
.end
