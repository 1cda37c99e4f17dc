* HAMSUB comparator
.subckt hamsub_comparator inp inn refp refn clk q ibias vdd vss

* tails and load bias
XMtailin tailin ibias vss vss sg13_lv_nmos w=34u l=0.5u ng=8 $ 5x the bias diode, about 90 uA at low overdrive
XMtailref tailref ibias vss vss sg13_lv_nmos w=34u l=0.5u ng=8 $ same current as the input tail
XMleg pbias ibias vss vss sg13_lv_nmos w=3.4u l=0.5u $ half the bias diode for the load bias
XMpdiode pbias pbias vdd vdd sg13_lv_pmos w=2.4u l=2.5u $ fixed loads carry about 70 percent of the pair current
XMloadp outp pbias vdd vdd sg13_lv_pmos w=20u l=2.5u ng=2 $ 50 um2 keeps load mismatch near 0.6 mV
XMloadn outn pbias vdd vdd sg13_lv_pmos w=20u l=2.5u ng=2 $ 50 um2 keeps load mismatch near 0.6 mV

* common-mode loads
XMcmp outp loadcm vdd vdd sg13_lv_pmos w=40u l=1u ng=4 $ near threshold, holds the output near vdd - Vtp
XMcmn outn loadcm vdd vdd sg13_lv_pmos w=40u l=1u ng=4 $ near threshold, holds the output near vdd - Vtp
XRloadp outp loadcm vss rppd w=0.5u l=87u b=0 $ 45 kohm sets the differential gain
XRloadn outn loadcm vss rppd w=0.5u l=87u b=0 $ 45 kohm sets the differential gain

* input pair
XMinp outn inp sourceinp vss sg13_lv_nmos w=12u l=0.84u ng=2 $ 10 um2 for 1.74 mV pair sigma
XMinn outp inn sourceinn vss sg13_lv_nmos w=12u l=0.84u ng=2 $ 10 um2 for 1.74 mV pair sigma
XRdegip sourceinp tailin vss rppd w=2u l=5.2u b=0 $ 700 ohm for +-240 mV linear range
XRdegin sourceinn tailin vss rppd w=2u l=5.2u b=0 $ 700 ohm for +-240 mV linear range

* reference pair
XMrefp outp refp sourcerefp vss sg13_lv_nmos w=23.5u l=1.78u ng=4 $ 42 um2, length trimmed to match the input pair gm
XMrefn outn refn sourcerefn vss sg13_lv_nmos w=23.5u l=1.78u ng=4 $ 42 um2, length trimmed to match the input pair gm
XRdegrp sourcerefp tailref vss rppd w=2u l=5.2u b=0 $ matches the input pair degeneration
XRdegrn sourcerefn tailref vss rppd w=2u l=5.2u b=0 $ matches the input pair degeneration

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
XMsetp q decn vdd vdd sg13_lv_pmos w=2u l=0.13u $ fast rise at ss_cold
XMsetq q qb vdd vdd sg13_lv_pmos w=2u l=0.13u $ fast rise at ss_cold
XMsetn1 q qb setmid vss sg13_lv_nmos w=1u l=0.13u $ stacked pull-down
XMsetn2 setmid decn vss vss sg13_lv_nmos w=1u l=0.13u $ minimum
XMclrp qb decp vdd vdd sg13_lv_pmos w=2u l=0.13u $ fast rise at ss_cold
XMclrq qb q vdd vdd sg13_lv_pmos w=2u l=0.13u $ fast rise at ss_cold
XMclrn1 qb q clrmid vss sg13_lv_nmos w=1u l=0.13u $ stacked pull-down
XMclrn2 clrmid decp vss vss sg13_lv_nmos w=1u l=0.13u $ minimum

* wire loads
XCwoutp outp vss cparasitic c=5f
XCwoutn outn vss cparasitic c=5f
XCwq q vss cparasitic c=3f
.ends
