Common-mode loop gain of the filter

* supplies and references
Vdd vdd 0 {vdd}
Vrefp vrefp 0 0.89375
Vrefn vrefn 0 0.70625

* static LO, path open to the input
Vlop lop_src 0 {vdd}
Vlon lon_src 0 0
Vcal cal_src 0 0
Vcalb calb_src 0 {vdd}
Rlop lop_src lop 50
Rlon lon_src lon 50
Rcal cal_src cal_short 50
Rcalb calb_src cal_shortb 50
Vrfp srcp 0 0
Vrfn srcn 0 0
Rsp srcp rsp 50
Rsn srcn rsn 50
Ccp rsp rfp 100n
Ccn rsn rfn 100n

* filter for bias and vcm
Xmixer rfp rfn lop lon cal_short cal_shortb vcm bbp bbn vdd 0 hamsub_mixer
Xfilter bbp bbn outp outn vrefp vrefn vcm code2 code1 code0 vdd 0 hamsub_filter
Vcode2 code2 0 {vdd}
Vcode1 code1 0 0
Vcode0 code0 0 0

* Open the loops on a second integrator core, biased from the filter's own vbn
* and vbp, because a loop can only be broken outside the block.
Xcore bbp bbn c1p c1n c2p c2n cop con fbb1 fbb2 fbb3 xfilter.vbn xfilter.vbp vdd 0 hamsub_filter_core
Xcm1 c1p c1n vcm fba1 xfilter.vbn vdd 0 hamsub_cmfb
Xcm2 c2p c2n vcm fba2 xfilter.vbn vdd 0 hamsub_cmfb
Xcm3 cop con vcm fba3 xfilter.vbn vdd 0 hamsub_cmfb

* loop breaks, loop side b, common-mode amplifier side a
Vz1 fbb1 fba1 dc 0 ac 0
Iz1 0 fbb1 dc 0 ac 0
Vz2 fbb2 fba2 dc 0 ac 0
Iz2 0 fbb2 dc 0 ac 0
Vz3 fbb3 fba3 dc 0 ac 0
Iz3 0 fbb3 dc 0 ac 0

* output loads at mid trim code
Xtrim tr4 tr3 tr2 tr1 tr0 tb4 tb3 tb2 tb1 tb0 th thb cop con vrefn tibias vdd 0 hamsub_trimdac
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
Xflash cop con vrefp vrefn clk t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 fibias vdd 0 hamsub_flash
Vclk clk_src 0 0
Rclk clk_src clk 50
Iflash vdd fibias 20u

* the real filter output carries the same loads
Xtrim2 tr4 tr3 tr2 tr1 tr0 tb4 tb3 tb2 tb1 tb0 th thb outp outn vrefn tibias2 vdd 0 hamsub_trimdac
Itrim2 vdd tibias2 10u
Xflash2 outp outn vrefp vrefn clk u15 u14 u13 u12 u11 u10 u9 u8 u7 u6 u5 u4 u3 u2 u1 fibias2 vdd 0 hamsub_flash
Iflash2 vdd fibias2 20u

.include ../cells/hamsub_mixer.spice
.include ../cells/hamsub_filter.spice
.include ../cells/hamsub_trimdac.spice
.include ../cells/hamsub_flash.spice

.control
let worst = 360

* Inject by voltage and then by current at each break, and combine the two
* after Middlebrook.
foreach k 1 2 3
  echo "loop $k"
  alter Vz$k ac = 1
  ac dec 20 10k 10g
  set vplot = $curplot
  alter Vz$k ac = 0
  alter Iz$k ac = 1
  ac dec 20 10k 10g
  alter Iz$k ac = 0
  let tv = -{$vplot}.v(fba$k)/{$vplot}.v(fbb$k)
  let ti = i(Vz$k)/(1 - i(Vz$k))
  let loopgain = (tv*ti - 1)/(tv + ti + 2)
  let gain_db = db(loopgain)
  let margin = 180 + cph(loopgain)*180/pi
  let dc_gain = real(loopgain[0])
  let dc_db = gain_db[0]

  * A loop of the wrong sign latches instead of regulating, and its gain need
  * never cross unity, so it is given -180 degrees without a search.
  if dc_gain < 0
    let margin_deg = -180
    echo "loop $k: dc gain $&dc_db dB of the wrong sign, margin $&margin_deg deg"
  else
    meas ac unity_hz when gain_db=0 fall=1
    meas ac margin_at_unity find margin at=unity_hz
    let unity_mhz = unity_hz/1e6
    let margin_deg = margin_at_unity
    echo "loop $k: dc gain $&dc_db dB, unity gain at $&unity_mhz MHz, margin $&margin_deg deg"
  end
  if margin_deg < worst
    let worst = margin_deg
  end
end
echo "phase_margin_deg = $&worst"
.endc
.end
