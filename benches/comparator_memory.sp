HAMSUB comparator at held levels

.include ../cells/hamsub_comparator.spice

* One comparator at mid-scale, both references on the ladder's middle, driven
* through 500 ohm a side by 15 levels, each reached from above and from below.
* Steps land 0.5 ns after a clock edge, as in the cal_memory bench.

* supplies, references and bias
Vdd vdd 0 {vdd}
Vmid mid 0 0.8
Ibias vdd ibias 20u
XMbias ibias ibias 0 0 sg13_lv_nmos w=6.8u l=0.5u

* clock and a reset marker for the record
Vclk clk_src 0 pulse(0 {vdd} 1n 50p 50p 0.95n 2n)
Rclk clk_src clk 50
Vrst rst_n 0 pwl(0 0 2n 0 2.05n {vdd})

* held levels
* Block b holds its level from 21.525 + 8b ns: the first 2 ns at 6 mV above (b
* even) or below (b odd) it, for one decision, then the level for three. Level
* k = b/2 sits at -1.6 + 0.4k mV, up to +4.0 mV after 30 blocks.
Blevel level 0 V = u(time-21.525n)*u(261.525n-time)*(-1.6m + 0.4m*floor((time-21.525n)/16n)
+ + 6m*(1 - 2*(floor((time-21.525n)/8n) - 2*floor((time-21.525n)/16n)))*u(23.525n + 8n*floor((time-21.525n)/8n) - time))
Binp srcp 0 V = 0.8 + v(level)/2
Binn srcn 0 V = 0.8 - v(level)/2
Rinp srcp inp 500
Rinn srcn inn 500

* comparator, with the encoder's gates on its output
Xcomp inp inn mid mid clk comp_mid ibias vdd 0 hamsub_comparator
Xload comp_mid load vdd 0 sg13g2_inv_1
Xload2 comp_mid load2 vdd 0 sg13g2_inv_1

.tran 50p 263n 0 50p

.control
save clk rst_n inp inn comp_mid xcomp.decn xcomp.decp xcomp.midn xcomp.midp xcomp.outp xcomp.outn
run
let vd = v(inp) - v(inn)
set wr_singlescale
set wr_vecnames
wrdata memory_wave.txt v(clk) v(rst_n) vd v(comp_mid)
wrdata memory_latch.txt v(clk) v(xcomp.decn) v(xcomp.decp) v(xcomp.midn) v(xcomp.midp) v(xcomp.outp) v(xcomp.outn)
.endc
.end
