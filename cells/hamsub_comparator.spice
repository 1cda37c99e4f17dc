* HAMSUB comparator
.subckt hamsub_comparator inp inn refp refn clk q ibias vdd vss

* tails
XMtailin tailin ibias vss vss sg13_lv_nmos w=70u l=0.5u ng=8 $ 10x the bias diode, about 210 uA
XMtailref tailref ibias vss vss sg13_lv_nmos w=70u l=0.5u ng=8 $ same current as the input tail

* loads
XMloadp outp pbias vdd vdd sg13_lv_pmos w=48u l=1.2u ng=8 $ 58 um2, 0.75 mV at the input
XMloadn outn pbias vdd vdd sg13_lv_pmos w=48u l=1.2u ng=8 $ 58 um2, 0.75 mV at the input
XRloadp outp loadcm vss rppd w=0.5u l=45u b=0 $ 23 kohm, gain 5.5 with the pairs' output resistance
XRloadn outn loadcm vss rppd w=0.5u l=45u b=0 $ 23 kohm, gain 5.5 with the pairs' output resistance

* common-mode feedback to the loads
* The loop holds the outputs between 0.69 and 0.76 V over the corners, below the mean of refp
* and refn. PMOS loads on the resistor midpoint would sit at vdd - Vtp instead, 0.51 V at
* ss_cold, where the StrongARM can't decide within the clock's high phase.
XMcmtail cmsource ibias vss vss sg13_lv_nmos w=6.8u l=0.5u $ 20 uA, one bias diode
XMcmsense vdd loadcm cmsource vss sg13_lv_nmos w=8u l=1u $ twice the two reference devices, so the outputs settle below 0.8 V
XMcmrefp pbias refp cmsource vss sg13_lv_nmos w=2u l=1u
XMcmrefn pbias refn cmsource vss sg13_lv_nmos w=2u l=1u
XMpdiode pbias pbias vdd vdd sg13_lv_pmos w=1.37u l=1.2u $ 1:35 to the loads, about 50 degrees of loop margin

* input pair
XMinp outn inp sourceinp vss sg13_lv_nmos w=9.6u l=1.04u ng=2 $ 10 um2 for 1.74 mV pair sigma
XMinn outp inn sourceinn vss sg13_lv_nmos w=9.6u l=1.04u ng=2 $ 10 um2 for 1.74 mV pair sigma
XRdegip sourceinp tailin vss rppd w=4u l=4.4u b=0 $ 300 ohm, gain at +-164 mV within 10 percent of mid-scale
XRdegin sourceinn tailin vss rppd w=4u l=4.4u b=0 $ 300 ohm, gain at +-164 mV within 10 percent of mid-scale

* reference pair
XMrefp outp refp sourcerefp vss sg13_lv_nmos w=19.2u l=2.27u ng=4 $ 44 um2, length trimmed on the extracted array for zero error at comparators 1 and 15
XMrefn outn refn sourcerefn vss sg13_lv_nmos w=19.2u l=2.27u ng=4 $ 44 um2, length trimmed on the extracted array for zero error at comparators 1 and 15
XRdegrp sourcerefp tailref vss rppd w=4u l=4.4u b=0 $ matches the input pair degeneration
XRdegrn sourcerefn tailref vss rppd w=4u l=4.4u b=0 $ matches the input pair degeneration

* strongarm latch
XMclk foot clk vss vss sg13_lv_nmos w=6u l=0.13u ng=2 $ sized for 0.5 ns decisions at ss_cold
XMlatchp midn outp foot vss sg13_lv_nmos w=5u l=0.2u ng=2 $ 1 um2 keeps latch offset near 5.5 mV
XMlatchn midp outn foot vss sg13_lv_nmos w=5u l=0.2u ng=2 $ 1 um2 keeps latch offset near 5.5 mV
XMcrossnp decn decp midn vss sg13_lv_nmos w=3u l=0.13u $ regeneration
XMcrossnn decp decn midp vss sg13_lv_nmos w=3u l=0.13u $ regeneration
XMcrosspp decn decp vdd vdd sg13_lv_pmos w=2u l=0.13u $ regeneration
XMcrosspn decp decn vdd vdd sg13_lv_pmos w=2u l=0.13u $ regeneration
XMresetdp decn clk vdd vdd sg13_lv_pmos w=1u l=0.13u $ precharge
XMresetdn decp clk vdd vdd sg13_lv_pmos w=1u l=0.13u $ precharge
XMresetmp midn clk vdd vdd sg13_lv_pmos w=1u l=0.13u $ precharge
XMresetmn midp clk vdd vdd sg13_lv_pmos w=1u l=0.13u $ precharge

* nand sr latch
* The StrongARM outputs drive the grounded-source transistor of each stack. At the top of
* the stack their load would follow the stored state and add 2.5 mV of hysteresis.
XMsetp q decn vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 $ drives the output track and the encoder within 0.2 ns at ss_cold
XMsetq q qb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 $ drives the output track and the encoder within 0.2 ns at ss_cold
XMsetn1 q qb setmid vss sg13_lv_nmos w=2u l=0.13u $ stacked pull-down, as strong as the pull-up
XMsetn2 setmid decn vss vss sg13_lv_nmos w=2u l=0.13u $ stacked pull-down, as strong as the pull-up
XMclrp qb decp vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 $ mirrors the output side
XMclrq qb q vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 $ mirrors the output side
XMclrn1 qb q clrmid vss sg13_lv_nmos w=2u l=0.13u $ mirrors the output side
XMclrn2 clrmid decp vss vss sg13_lv_nmos w=2u l=0.13u $ mirrors the output side

.ends
