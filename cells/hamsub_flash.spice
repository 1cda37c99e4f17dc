* HAMSUB flash array
.include hamsub_ladder.spice
.include hamsub_comparator.spice

.subckt hamsub_flash inp inn vrefp vrefn clk t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 ibias vdd vss

* bias diode
XMbias ibias ibias vss vss sg13_lv_nmos w=6.8u l=0.5u $ 20 uA at the tail overdrive, 1/5 of a tail

* clock buffer
XMclkp1 clkb clk vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4 $ fan-out 5 into the output stage, 25 fF on the clock pin
XMclkn1 clkb clk vss vss sg13_lv_nmos w=6u l=0.13u ng=2 $ fan-out 5 into the output stage, 25 fF on the clock pin
XMclkp2 clkbuf clkb vdd vdd sg13_lv_pmos w=64u l=0.13u ng=16 $ 0.45 pF of drawn spine and 0.25 pF of gates, 0.1 ns rise at ss_cold
XMclkn2 clkbuf clkb vss vss sg13_lv_nmos w=32u l=0.13u ng=8 $ 0.45 pF of drawn spine and 0.25 pF of gates, 0.1 ns fall at ss_cold

* ladder
Xladder vrefp vrefn tap15 tap14 tap13 tap12 tap11 tap10 tap9 tap8 tap7 tap6 tap5 tap4 tap3 tap2 tap1 vss hamsub_ladder

* comparators, threshold (i - 8) LSB
Xcomp1 inp inn tap1 tap15 clkbuf t1 ibias vdd vss hamsub_comparator
Xcomp2 inp inn tap2 tap14 clkbuf t2 ibias vdd vss hamsub_comparator
Xcomp3 inp inn tap3 tap13 clkbuf t3 ibias vdd vss hamsub_comparator
Xcomp4 inp inn tap4 tap12 clkbuf t4 ibias vdd vss hamsub_comparator
Xcomp5 inp inn tap5 tap11 clkbuf t5 ibias vdd vss hamsub_comparator
Xcomp6 inp inn tap6 tap10 clkbuf t6 ibias vdd vss hamsub_comparator
Xcomp7 inp inn tap7 tap9 clkbuf t7 ibias vdd vss hamsub_comparator
Xcomp8 inp inn tap8 tap8 clkbuf t8 ibias vdd vss hamsub_comparator
Xcomp9 inp inn tap9 tap7 clkbuf t9 ibias vdd vss hamsub_comparator
Xcomp10 inp inn tap10 tap6 clkbuf t10 ibias vdd vss hamsub_comparator
Xcomp11 inp inn tap11 tap5 clkbuf t11 ibias vdd vss hamsub_comparator
Xcomp12 inp inn tap12 tap4 clkbuf t12 ibias vdd vss hamsub_comparator
Xcomp13 inp inn tap13 tap3 clkbuf t13 ibias vdd vss hamsub_comparator
Xcomp14 inp inn tap14 tap2 clkbuf t14 ibias vdd vss hamsub_comparator
Xcomp15 inp inn tap15 tap1 clkbuf t15 ibias vdd vss hamsub_comparator

.ends
