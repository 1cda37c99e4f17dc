Filter start-up from a supply ramp

* supply and references ramp together, 10 ns to 60 ns
Vdd vdd 0 pwl(0 0 10n 0 60n {vdd})
Vrefp vrefp 0 pwl(0 0 10n 0 60n 0.89375)
Vrefn vrefn 0 pwl(0 0 10n 0 60n 0.70625)

* LO held, input shorted as during reset
Elop lop_src 0 vdd 0 1
Vlon lon_src 0 0
Rlop lop_src lop 50
Rlon lon_src lon 50
Ecal cal_src 0 vdd 0 1
Vcalb calb_src 0 0
Rcal cal_src cal_short 50
Rcalb calb_src cal_shortb 50

* Leave the RF pins open. A source coupling capacitor would hang on vcm
* through the termination and charge through the 2.5 kohm divider.
Rrfp rfp 0 1g
Rrfn rfn 0 1g

* path
Xmixer rfp rfn lop lon cal_short cal_shortb vcm bbp bbn vdd 0 hamsub_mixer
Xfilter bbp bbn outp outn vrefp vrefn vcm code2 code1 code0 vdd 0 hamsub_filter
Ecode2 code2 0 vdd 0 1
Vcode1 code1 0 0
Vcode0 code0 0 0

* output loads at mid trim code, clock held low
Xtrim tr4 tr3 tr2 tr1 tr0 tb4 tb3 tb2 tb1 tb0 th thb outp outn vrefn tibias vdd 0 hamsub_trimdac
Etr4 tr4 0 vdd 0 1
Vtr3 tr3 0 0
Vtr2 tr2 0 0
Vtr1 tr1 0 0
Vtr0 tr0 0 0
Vtb4 tb4 0 0
Etb3 tb3 0 vdd 0 1
Etb2 tb2 0 vdd 0 1
Etb1 tb1 0 vdd 0 1
Etb0 tb0 0 vdd 0 1
Vth th 0 0
Ethb thb 0 vdd 0 1
Itrim vdd tibias 10u
Xflash outp outn vrefp vrefn clk t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 fibias vdd 0 hamsub_flash
Vclk clk_src 0 0
Rclk clk_src clk 50
Iflash vdd fibias 20u

.include ../cells/hamsub_mixer.spice
.include ../cells/hamsub_filter.spice
.include ../cells/hamsub_trimdac.spice
.include ../cells/hamsub_flash.spice

.save v(xfilter.nb1) v(xfilter.n1p) v(xfilter.n1n) v(xfilter.n2p) v(xfilter.n2n) v(outp) v(outn) v(vdd) v(xtrim.force)

.control
tran 0.1n 300n 0 0.2n
echo "transient done"

* Take the last time each signal lay outside 10 mV of its final value.
let ramp_end = 60e-9
let bias = v(xfilter.nb1)
let cm1 = (v(xfilter.n1p) + v(xfilter.n1n))/2
let cm2 = (v(xfilter.n2p) + v(xfilter.n2n))/2
let cm3 = (v(outp) + v(outn))/2
let final_bias = bias[length(bias) - 1]
let final_cm1 = cm1[length(cm1) - 1]
let final_cm2 = cm2[length(cm2) - 1]
let final_cm3 = cm3[length(cm3) - 1]
let late_bias = vecmax(time*(abs(bias - final_bias) gt 0.01))
let late_cm1 = vecmax(time*(abs(cm1 - final_cm1) gt 0.01))
let late_cm2 = vecmax(time*(abs(cm2 - final_cm2) gt 0.01))
let late_cm3 = vecmax(time*(abs(cm3 - final_cm3) gt 0.01))
echo "bias core: $&final_bias V, last outside at $&late_bias s"
echo "node 1: $&final_cm1 V, last outside at $&late_cm1 s"
echo "node 2: $&final_cm2 V, last outside at $&late_cm2 s"
echo "node 3: $&final_cm3 V, last outside at $&late_cm3 s"
let settle = ramp_end
if late_bias > settle
  let settle = late_bias
end
if late_cm1 > settle
  let settle = late_cm1
end
if late_cm2 > settle
  let settle = late_cm2
end
if late_cm3 > settle
  let settle = late_cm3
end

* Refuse a run that ends with the bias core off, a node away from vcm, or a
* node still moving at the end.
let stray = abs(final_cm1 - 0.8) + abs(final_cm2 - 0.8) + abs(final_cm3 - 0.8)
if final_bias < 0.2 or stray > 0.1 or settle > 250e-9
  echo "filter did not settle"
  let settle = 1
end
let settle_ns = (settle - ramp_end)*1e9
echo "settle_ns = $&settle_ns"

* The trim DAC's reference within 1 percent of its final level, which sets the
* unit current for the first calibration step.
let force = v(xtrim.force)
let final_force = force[length(force) - 1]
let late_force = vecmax(time*(abs(force - final_force) gt 0.01*final_force))
let trim_settle_ns = (late_force - ramp_end)*1e9
echo "trim_settle_ns = $&trim_settle_ns"
.endc
.end
