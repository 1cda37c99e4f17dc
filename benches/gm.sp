Transconductor linearity at vcm

* Bias currents are the filter's at tt and bias code 100, from an operating
* point of hamsub_filter with its inputs at vcm (vcmfb from the first loop,
* fb1). They stay fixed at every corner, so the constant-gm bias spread is left
* out of the row.
.param ibn = 192.5u
.param ibp = 309.9u
.param icmfb = 102.9u

* feed supply and common mode
Vdd vdd 0 {vdd}
Vcm vcm 0 0.8

* bias the tails from a quarter-unit diode
Ibn vdd vbn {ibn}
XMB1 vbn vbn 0 0 sg13_lv_nmos w=40u l=1.2u ng=4

* bias the main loads from the filter's load diode
Ibp vbp 0 {ibp}
XMB3 vbp vbp vdd vdd sg13_lv_pmos w=298u l=1.5u ng=25

* bias the common-mode loads from a hamsub_cmfb diode
Icmfb vcmfb 0 {icmfb}
XMC7 vcmfb vcmfb vdd vdd sg13_lv_pmos w=48u l=0.5u ng=6

* Take vd as the whole differential input, inp - inn, so 80 mV is the peak of
* a 160 mVpp swing and covers the mixer's 150 mVpp.
Vd diff 0 dc 0 ac 1
Ep srcp vcm diff 0 0.5
En srcn vcm diff 0 -0.5

* drive the inputs through the mixer's 50 ohm a side
Rsp srcp inp 50
Rsn srcn inn 50

* hold the outputs at vcm and read their currents
Xgm inp inn outp outn vbn vbp vcmfb vdd 0 hamsub_gm
Voutp outp vcm 0
Voutn outn vcm 0

.include ../cells/hamsub_gm.spice

.control
* Tighten the tolerances because a 1 mV step moves the output by microamps on
* tail currents near a milliamp.
option reltol=1e-6 abstol=1e-14 vntol=1e-9

* bias and common-mode error at vd = 0
op
let iout0 = i(voutp) - i(voutn)
let cm_error_ua = 1e6 * (i(voutp) + i(voutn)) / 2
let vbn_v = v(vbn)
let vbp_v = v(vbp)
let vcmfb_v = v(vcmfb)
echo "cm_error_ua = $&cm_error_ua"
echo "vbn_v = $&vbn_v"
echo "vbp_v = $&vbp_v"
echo "vcmfb_v = $&vcmfb_v"
set iout0_value = "$&iout0"

* small-signal gm at vd = 0
ac lin 1 1k 1k
let gm0 = real(i(voutp) - i(voutn))
let gm0_ms = gm0 * 1e3
echo "gm0_ms = $&gm0_ms"
set gm0_value = "$&gm0"

* Sweep up and then down from zero. The current at vd = 0 is taken out of
* G(vd), so an offset of the extracted unit is not read as compression.
dc Vd 1m 80m 1m
let gain = (i(voutp) - i(voutn) - $iout0_value) / v(diff)
let error = 100 * abs(gain / $gm0_value - 1)
let gm_error_up_pct = vecmax(error)
echo "gm_error_up_pct = $&gm_error_up_pct"
set error_up_value = "$&gm_error_up_pct"
dc Vd -1m -80m -1m
let gain = (i(voutp) - i(voutn) - $iout0_value) / v(diff)
let error = 100 * abs(gain / $gm0_value - 1)
let gm_error_down_pct = vecmax(error)
echo "gm_error_down_pct = $&gm_error_down_pct"

* worst of both directions
let gm_error_pct = $error_up_value
if gm_error_down_pct > gm_error_pct
  let gm_error_pct = gm_error_down_pct
end
echo "gm_error_pct = $&gm_error_pct"
.endc
.end
