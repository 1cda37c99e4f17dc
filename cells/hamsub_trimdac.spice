* HAMSUB offset trim DAC

.subckt hamsub_trimdac trim4 trim3 trim2 trim1 trim0 trimb4 trimb3 trimb2 trimb1 trimb0 trim_half trim_halfb
+ outp outn ibias vdd vss

* Reference diode
* Five units take the 10 uA, so each sink carries 2 uA. One code moves a unit
* from outp to outn, which steps the flash input by 2 x 2 uA / gm, about 2 mV
* with the filter's output gm of 1.8 to 2.3 mS.
XMD1 ibias ibias vss vss sg13_lv_nmos w=1u l=4u ng=1 $ same unit as the sinks for a 5:1 ratio
XMD2 ibias ibias vss vss sg13_lv_nmos w=1u l=4u ng=1 $ same unit as the sinks for a 5:1 ratio
XMD3 ibias ibias vss vss sg13_lv_nmos w=1u l=4u ng=1 $ same unit as the sinks for a 5:1 ratio
XMD4 ibias ibias vss vss sg13_lv_nmos w=1u l=4u ng=1 $ same unit as the sinks for a 5:1 ratio
XMD5 ibias ibias vss vss sg13_lv_nmos w=1u l=4u ng=1 $ same unit as the sinks for a 5:1 ratio
XCB ibias vss cap_cmim w=10u l=10u $ 150 fF with the diode's 1/gm filters switching kick-back

* Steered sinks
* The on switch is a cascode rather than a closed switch, because its gate is
* too low for triode at 0.8 V, so each tail sits near vdd - 0.55 V at ss_cold.

* Bit 4, 16 units
XMS4_1 tail4 ibias vss vss sg13_lv_nmos w=1u l=4u ng=1 $ 4 um2 at gm/Id 8 for 1.8 percent current sigma
XMS4_2 tail4 ibias vss vss sg13_lv_nmos w=1u l=4u ng=1 $ 4 um2 at gm/Id 8 for 1.8 percent current sigma
XMS4_3 tail4 ibias vss vss sg13_lv_nmos w=1u l=4u ng=1 $ 4 um2 at gm/Id 8 for 1.8 percent current sigma
XMS4_4 tail4 ibias vss vss sg13_lv_nmos w=1u l=4u ng=1 $ 4 um2 at gm/Id 8 for 1.8 percent current sigma
XMS4_5 tail4 ibias vss vss sg13_lv_nmos w=1u l=4u ng=1 $ 4 um2 at gm/Id 8 for 1.8 percent current sigma
XMS4_6 tail4 ibias vss vss sg13_lv_nmos w=1u l=4u ng=1 $ 4 um2 at gm/Id 8 for 1.8 percent current sigma
XMS4_7 tail4 ibias vss vss sg13_lv_nmos w=1u l=4u ng=1 $ 4 um2 at gm/Id 8 for 1.8 percent current sigma
XMS4_8 tail4 ibias vss vss sg13_lv_nmos w=1u l=4u ng=1 $ 4 um2 at gm/Id 8 for 1.8 percent current sigma
XMS4_9 tail4 ibias vss vss sg13_lv_nmos w=1u l=4u ng=1 $ 4 um2 at gm/Id 8 for 1.8 percent current sigma
XMS4_10 tail4 ibias vss vss sg13_lv_nmos w=1u l=4u ng=1 $ 4 um2 at gm/Id 8 for 1.8 percent current sigma
XMS4_11 tail4 ibias vss vss sg13_lv_nmos w=1u l=4u ng=1 $ 4 um2 at gm/Id 8 for 1.8 percent current sigma
XMS4_12 tail4 ibias vss vss sg13_lv_nmos w=1u l=4u ng=1 $ 4 um2 at gm/Id 8 for 1.8 percent current sigma
XMS4_13 tail4 ibias vss vss sg13_lv_nmos w=1u l=4u ng=1 $ 4 um2 at gm/Id 8 for 1.8 percent current sigma
XMS4_14 tail4 ibias vss vss sg13_lv_nmos w=1u l=4u ng=1 $ 4 um2 at gm/Id 8 for 1.8 percent current sigma
XMS4_15 tail4 ibias vss vss sg13_lv_nmos w=1u l=4u ng=1 $ 4 um2 at gm/Id 8 for 1.8 percent current sigma
XMS4_16 tail4 ibias vss vss sg13_lv_nmos w=1u l=4u ng=1 $ 4 um2 at gm/Id 8 for 1.8 percent current sigma
XMN4 outn trim4 tail4 vss sg13_lv_nmos w=2u l=0.13u ng=1 $ keeps tail4 0.19 V above the sinks' vdsat at ss_cold
XMP4 outp trimb4 tail4 vss sg13_lv_nmos w=2u l=0.13u ng=1 $ keeps tail4 0.19 V above the sinks' vdsat at ss_cold

* Bit 3, 8 units
XMS3_1 tail3 ibias vss vss sg13_lv_nmos w=1u l=4u ng=1 $ 4 um2 at gm/Id 8 for 1.8 percent current sigma
XMS3_2 tail3 ibias vss vss sg13_lv_nmos w=1u l=4u ng=1 $ 4 um2 at gm/Id 8 for 1.8 percent current sigma
XMS3_3 tail3 ibias vss vss sg13_lv_nmos w=1u l=4u ng=1 $ 4 um2 at gm/Id 8 for 1.8 percent current sigma
XMS3_4 tail3 ibias vss vss sg13_lv_nmos w=1u l=4u ng=1 $ 4 um2 at gm/Id 8 for 1.8 percent current sigma
XMS3_5 tail3 ibias vss vss sg13_lv_nmos w=1u l=4u ng=1 $ 4 um2 at gm/Id 8 for 1.8 percent current sigma
XMS3_6 tail3 ibias vss vss sg13_lv_nmos w=1u l=4u ng=1 $ 4 um2 at gm/Id 8 for 1.8 percent current sigma
XMS3_7 tail3 ibias vss vss sg13_lv_nmos w=1u l=4u ng=1 $ 4 um2 at gm/Id 8 for 1.8 percent current sigma
XMS3_8 tail3 ibias vss vss sg13_lv_nmos w=1u l=4u ng=1 $ 4 um2 at gm/Id 8 for 1.8 percent current sigma
XMN3 outn trim3 tail3 vss sg13_lv_nmos w=1u l=0.13u ng=1 $ same current density as the MSB switch
XMP3 outp trimb3 tail3 vss sg13_lv_nmos w=1u l=0.13u ng=1 $ same current density as the MSB switch

* Bit 2, 4 units
XMS2_1 tail2 ibias vss vss sg13_lv_nmos w=1u l=4u ng=1 $ 4 um2 at gm/Id 8 for 1.8 percent current sigma
XMS2_2 tail2 ibias vss vss sg13_lv_nmos w=1u l=4u ng=1 $ 4 um2 at gm/Id 8 for 1.8 percent current sigma
XMS2_3 tail2 ibias vss vss sg13_lv_nmos w=1u l=4u ng=1 $ 4 um2 at gm/Id 8 for 1.8 percent current sigma
XMS2_4 tail2 ibias vss vss sg13_lv_nmos w=1u l=4u ng=1 $ 4 um2 at gm/Id 8 for 1.8 percent current sigma
XMN2 outn trim2 tail2 vss sg13_lv_nmos w=1u l=0.13u ng=1 $ narrowest finger that takes a source and a drain bar, for little drain load on the output
XMP2 outp trimb2 tail2 vss sg13_lv_nmos w=1u l=0.13u ng=1 $ narrowest finger that takes a source and a drain bar, for little drain load on the output

* Bit 1, 2 units
XMS1_1 tail1 ibias vss vss sg13_lv_nmos w=1u l=4u ng=1 $ 4 um2 at gm/Id 8 for 1.8 percent current sigma
XMS1_2 tail1 ibias vss vss sg13_lv_nmos w=1u l=4u ng=1 $ 4 um2 at gm/Id 8 for 1.8 percent current sigma
XMN1 outn trim1 tail1 vss sg13_lv_nmos w=1u l=0.13u ng=1 $ narrowest finger that takes a source and a drain bar, for little drain load on the output
XMP1 outp trimb1 tail1 vss sg13_lv_nmos w=1u l=0.13u ng=1 $ narrowest finger that takes a source and a drain bar, for little drain load on the output

* Bit 0, 1 unit
XMS0_1 tail0 ibias vss vss sg13_lv_nmos w=1u l=4u ng=1 $ 4 um2 at gm/Id 8 for 1.8 percent current sigma
XMN0 outn trim0 tail0 vss sg13_lv_nmos w=1u l=0.13u ng=1 $ narrowest finger that takes a source and a drain bar, for little drain load on the output
XMP0 outp trimb0 tail0 vss sg13_lv_nmos w=1u l=0.13u ng=1 $ narrowest finger that takes a source and a drain bar, for little drain load on the output

* Half unit
* Two unit sinks in series carry 1 uA from the same unit device as the bits, so
* the half step tracks the whole step over corners, where a 0.5 um wide sink
* would add its own narrow-width error. It rests on outp and moves to outn when
* the search ends, which raises the flash input by half a step, as one more
* code would by a whole one.
XMSH_1 tailh ibias stackh vss sg13_lv_nmos w=1u l=4u ng=1 $ series pair acts as one 1u/8u sink, 8 um2 for 1.3 percent current sigma
XMSH_2 stackh ibias vss vss sg13_lv_nmos w=1u l=4u ng=1 $ series pair acts as one 1u/8u sink, 8 um2 for 1.3 percent current sigma
XMNH outn trim_half tailh vss sg13_lv_nmos w=1u l=0.13u ng=1 $ narrowest finger that takes a source and a drain bar, for little drain load on the output
XMPH outp trim_halfb tailh vss sg13_lv_nmos w=1u l=0.13u ng=1 $ narrowest finger that takes a source and a drain bar, for little drain load on the output

.ends
