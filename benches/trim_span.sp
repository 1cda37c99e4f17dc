Trim DAC span at the flash input

* supplies and references, 2 ohm as from a reference buffer
Vdd vdd 0 {vdd}
Vrefp_src vrefp_src 0 0.89375
Vrefn_src vrefn_src 0 0.70625
Rrefp vrefp_src vrefp 2
Rrefn vrefn_src vrefn 2

* the trim DAC's reference from its own 2 ohm branch, to drive its loop alone in .ac
Vref_src vref_src 0 dc 0.70625 ac 1
Rref vref_src dac_vref 2
Iflash vdd fibias 20u
Itrim vdd tibias 10u

* held LO, path released
Vlop lop_src 0 {vdd}
Vlon lon_src 0 0
Vcal cal_src 0 0
Rlop lop_src lop 50
Rlon lon_src lon 50
Rcal cal_src cal_short 50
Xinv_short cal_shortb cal_short vdd 0 sg13g2_inv_1

* 50 ohm source a side at the termination's common mode
Vrfp srcp 0 0.8
Vrfn srcn 0 0.8
Rsp srcp rfp 50
Rsn srcn rfn 50

* nominal bias code 100
Vcode2 code2 0 {vdd}
Vcode1 code1 0 0
Vcode0 code0 0 0

* trim controls through the top level's inverters
V4 trim4_src 0 0
V3 trim3_src 0 0
V2 trim2_src 0 0
V1 trim1_src 0 0
V0 trim0_src 0 0
Vh trim_half_src 0 0
R4 trim4_src trim4 50
R3 trim3_src trim3 50
R2 trim2_src trim2 50
R1 trim1_src trim1 50
R0 trim0_src trim0 50
Rh trim_half_src trim_half 50
Xinv_trim4 trimb4 trim4 vdd 0 sg13g2_inv_1
Xinv_trim3 trimb3 trim3 vdd 0 sg13g2_inv_1
Xinv_trim2 trimb2 trim2 vdd 0 sg13g2_inv_1
Xinv_trim1 trimb1 trim1 vdd 0 sg13g2_inv_1
Xinv_trim0 trimb0 trim0 vdd 0 sg13g2_inv_1
Xinv_half trim_halfb trim_half vdd 0 sg13g2_inv_1

* front end with the flash as load, clock held low
Xmixer rfp rfn lop lon cal_short cal_shortb vcm bbp bbn vdd 0 hamsub_mixer
Xfilter bbp bbn outp outn vrefp vrefn vcm code2 code1 code0 vdd 0 hamsub_filter
Xtrimdac trim4 trim3 trim2 trim1 trim0 trimb4 trimb3 trimb2 trimb1 trimb0 trim_half trim_halfb outp outn dac_vref tibias vdd 0 hamsub_trimdac
Xflash outp outn vrefp vrefn clk t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 fibias vdd 0 hamsub_flash
Vclk clk_src 0 0
Rclk clk_src clk 50

.include ../cells/hamsub_mixer.spice
.include ../cells/hamsub_filter.spice
.include ../cells/hamsub_trimdac.spice
.include ../cells/hamsub_flash.spice

.control
* Tighten the tolerances because one step is a millivolt or two on a 0.8 V node.
option reltol=1e-6 abstol=1e-14 vntol=1e-9

* Keep the records in the const plot, because every op opens a plot of its own.
setplot const
let supply = 0
let level_low = 0
let level_mid = 0
let level_high = 0
op
let const.supply[0] = v(vdd)

* code 00000
op
let const.level_low[0] = v(outp) - v(outn)

* code 10000
alter v4 dc = $&const.supply
op
let const.level_mid[0] = v(outp) - v(outn)

* code 11111
alter v3 dc = $&const.supply
alter v2 dc = $&const.supply
alter v1 dc = $&const.supply
alter v0 dc = $&const.supply
op
let const.level_high[0] = v(outp) - v(outn)

* span from 00000 to 11111, mean step, and each code's level
setplot const
let span_mv = 1e3 * (level_high - level_low)
let step_mv = span_mv / 31
let low_mv = 1e3 * level_low
let mid_mv = 1e3 * level_mid
let high_mv = 1e3 * level_high
echo "span_mv = $&span_mv"
echo "step_mv = $&step_mv"
echo "low_mv = $&low_mv"
echo "mid_mv = $&mid_mv"
echo "high_mv = $&high_mv"

* Closed loop from the reference to the resistor, so the loop gain is T / (1 - T).
ac dec 40 10k 10g
let closed = v(xtrimdac.force) / v(dac_vref)
let loop = closed / (1 - closed)
let loop_db = db(loop)
let loop_phase = 180 / pi * cph(loop)
meas ac unity_hz when loop_db=0 fall=1
meas ac phase_at find loop_phase at=unity_hz
let loop_margin_deg = 180 + phase_at
let unity_mhz = unity_hz / 1e6
let dc_loop_db = loop_db[0]
echo "loop_unity_mhz = $&unity_mhz"
echo "loop_dc_db = $&dc_loop_db"
echo "loop_margin_deg = $&loop_margin_deg"
.endc
.end
