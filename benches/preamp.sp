HAMSUB comparator preamp gain and bandwidth in the array

* supply, references and bias
Vdd vdd 0 {vdd}
Vrefpsrc refpsrc 0 0.89375
Rrefp refpsrc vrefp 2
Vrefnsrc refnsrc 0 0.70625
Rrefn refnsrc vrefn 2
Ibias vdd ibias 20u

* clock held low, every latch in reset
Vclk clksrc 0 0
Rclk clksrc clk 50

* differential input through the filter's output impedance
Vinp srcp 0 dc 0.8 ac 0.5
Vinn srcn 0 dc 0.8 ac 0.5 180
Rsp srcp inp 400
Rsn srcn inn 400

Xflash inp inn vrefp vrefn clk t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 ibias vdd 0 hamsub_flash

.control
save v(inp) v(inn) v(xflash.xcomp8.outp) v(xflash.xcomp8.outn) v(xflash.xcomp1.outp) v(xflash.xcomp1.outn)
+ v(xflash.xcomp15.outp) v(xflash.xcomp15.outn)

* mid-scale gain and pole of comparator 8, gain from the flash input pins
op
ac dec 40 1e3 2e9
let gain8 = mag(v(xflash.xcomp8.outp) - v(xflash.xcomp8.outn)) / mag(v(inp) - v(inn))
meas ac gain_mid find gain8 at=2e3
let gain_cut = gain_mid / sqrt(2)
meas ac pole_hz when gain8=gain_cut fall=1
meas ac gain_tone find gain8 at=58.59375e6
let pole_mhz = pole_hz / 1e6
let loss_db = -20 * log10(gain_tone / gain_mid)
echo "pole_mhz = $&pole_mhz"
echo "loss_db = $&loss_db"

* comparator 15 at its threshold, +164 mV
alter Vinp dc = 0.88203125
alter Vinn dc = 0.71796875
op
ac dec 10 1e3 1e4
let gain15 = mag(v(xflash.xcomp15.outp) - v(xflash.xcomp15.outn)) / mag(v(inp) - v(inn))
meas ac gain_c15 find gain15 at=2e3
set end15 = "$&gain_c15"

* comparator 1 at its threshold, -164 mV
alter Vinp dc = 0.71796875
alter Vinn dc = 0.88203125
op
ac dec 10 1e3 1e4
let gain1 = mag(v(xflash.xcomp1.outp) - v(xflash.xcomp1.outn)) / mag(v(inp) - v(inn))
meas ac gain_c1 find gain1 at=2e3
let gain_end = $end15
if gain_c1 < gain_end
  let gain_end = gain_c1
end
echo "gain_end = $&gain_end"
.endc
.end
