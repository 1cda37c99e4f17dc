HAMSUB flash threshold ramp
.include ../cells/hamsub_flash.spice

* supply, references and bias
Vdd vdd 0 {vdd}
Vrefpsrc refpsrc 0 0.89375
Rrefp refpsrc vrefp 2
Vrefnsrc refnsrc 0 0.70625
Rrefn refnsrc vrefn 2
Ibias vdd ibias 20u

* clock, rising edges at 1 ns + k 2 ns
Vclk clksrc 0 pulse(0 {vdd} 1n 50p 50p 0.95n 2n)
Rclk clksrc clk 50

* differential ramp from -180 to +180 mV and back at 1.5 mV/ns through the filter output impedance,
* 15 mV (five sigma of the comparators' offset) past the end thresholds at +-164 mV
* The top is held 1.5 ns, so that on the extracted array at tt the falling ramp's samples sit
* half a 3 mV step from the rising ramp's once each is moved by the comparators' lag, about
* 0.9 ns. The mean of the two thresholds then cancels the lag and resolves 1.5 mV.
Vinp srcp 0 pwl(0 0.71 2n 0.71 242n 0.89 243.5n 0.89 483.5n 0.71)
Vinn srcn 0 pwl(0 0.89 2n 0.89 242n 0.71 243.5n 0.71 483.5n 0.89)
Rsp srcp inp 400
Rsn srcn inn 400
Csp inp 0 3p
Csn inn 0 3p

Xflash inp inn vrefp vrefn clk t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 ibias vdd 0 hamsub_flash

* Integrate with gear. Trapezoidal steps stopped one mismatch sample at 65 ns with
* "timestep too small" on vrefp, where fifteen latches kick the ladder at once.
.options method=gear

.control
save v(inp) v(inn) v(vdd) i(Vdd) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(t11) v(t12) v(t13) v(t14) v(t15)
tran 100p 483.5n 0 100p
let supply_power_mw = -1000*i(Vdd)*v(vdd)
meas tran flash_power_mw avg supply_power_mw from=10n to=476n

* sample on a 100 ps grid for the post script
linearize v(inp) v(inn) v(vdd) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(t11) v(t12) v(t13) v(t14) v(t15)
set wr_singlescale
set wr_vecnames
wrdata flash_ramp.txt v(inp)-v(inn) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(t11) v(t12) v(t13) v(t14) v(t15) v(vdd)
.endc
.end
