* HAMSUB offset trim DAC

.subckt hamsub_trimdac trim4 trim3 trim2 trim1 trim0 trimb4 trimb3 trimb2 trimb1 trimb0 trim_half trim_halfb
+ outp outn vref ibias vdd vss

* Reference current
* One code moves a unit from outp to outn, so the step at the flash input is
* 2 units over the output node's conductance, 2.1 to 2.8 mS a side over the
* corners. That conductance is the filter's gm and follows 1/R of its
* constant-gm rppd resistor. The loop holds vref across an rppd resistor of the
* same kind, so the unit current follows 1/R too and the step stays within
* 2.1 to 2.4 mV.
XMB ibias ibias vss vss sg13_lv_nmos w=8u l=2u ng=2 $ takes the 10 uA bias from the pin
XMT tail ibias vss vss sg13_lv_nmos w=8u l=2u ng=2 $ 10 uA OTA tail, low vdsat under the pair
XMA1 ota_mirror force tail vss sg13_lv_nmos w=4u l=1u ng=1 $ 2.8 mV pair sigma, 0.4 percent of the unit current
XMA2 ota_out vref tail vss sg13_lv_nmos w=4u l=1u ng=1 $ 2.8 mV pair sigma, 0.4 percent of the unit current
XML1 ota_mirror ota_mirror vdd vdd sg13_lv_pmos w=4u l=1u ng=1 $ OTA load
XML2 ota_out ota_mirror vdd vdd sg13_lv_pmos w=4u l=1u ng=1 $ OTA load
XMV force ota_out vdd vdd sg13_lv_pmos w=12u l=1u ng=2 $ wide for saturation with 0.37 V across it at 1.08 V
XMR iref ota_out vdd vdd sg13_lv_pmos w=12u l=1u ng=2 $ copies the resistor current to the diode
XRT1 force rt1 vss rppd w=1u l=28u b=0 $ seven segments as drawn, 51 kohm in all for 13.8 uA from 0.706 V
XRT2 rt1 rt2 vss rppd w=1u l=28u b=0 $ seven segments as drawn, 51 kohm in all for 13.8 uA from 0.706 V
XRT3 rt2 rt3 vss rppd w=1u l=28u b=0 $ seven segments as drawn, 51 kohm in all for 13.8 uA from 0.706 V
XRT4 rt3 rt4 vss rppd w=1u l=28u b=0 $ seven segments as drawn, 51 kohm in all for 13.8 uA from 0.706 V
XRT5 rt4 rt5 vss rppd w=1u l=28u b=0 $ seven segments as drawn, 51 kohm in all for 13.8 uA from 0.706 V
XRT6 rt5 rt6 vss rppd w=1u l=28u b=0 $ seven segments as drawn, 51 kohm in all for 13.8 uA from 0.706 V
XRT7 rt6 vss vss rppd w=1u l=28u b=0 $ seven segments as drawn, 51 kohm in all for 13.8 uA from 0.706 V
XRZ ota_out miller vss rppd w=1u l=24.5u b=0 $ 6.5 kohm puts the Miller zero in the left half plane
XCC force miller cap_cmim w=20u l=20u $ 0.6 pF Miller capacitor for a 17 MHz loop, bottom plate on the OTA side

* Reference diode
* Five units take the reference current, so each sink carries a fifth of it,
* 2.6 to 3.0 uA over the corners.
XMD1 iref iref vss vss sg13_lv_nmos w=1u l=4u ng=1 $ same unit as the sinks for a 5:1 ratio
XMD2 iref iref vss vss sg13_lv_nmos w=1u l=4u ng=1 $ same unit as the sinks for a 5:1 ratio
XMD3 iref iref vss vss sg13_lv_nmos w=1u l=4u ng=1 $ same unit as the sinks for a 5:1 ratio
XMD4 iref iref vss vss sg13_lv_nmos w=1u l=4u ng=1 $ same unit as the sinks for a 5:1 ratio
XMD5 iref iref vss vss sg13_lv_nmos w=1u l=4u ng=1 $ same unit as the sinks for a 5:1 ratio
XCB iref vss cap_cmim w=10u l=10u $ 150 fF with the diode's 1/gm filters switching kick-back

* Steered sinks
* The on switch is a cascode rather than a closed switch, because its gate is
* too low for triode at 0.8 V, so each tail sits near vdd - 0.55 V at ss_cold.

* Bit 4, 16 units
XMS4_1 tail4 iref vss vss sg13_lv_nmos w=1u l=4u ng=1 $ 4 um2 at gm/Id 8 for 1.8 percent current sigma
XMS4_2 tail4 iref vss vss sg13_lv_nmos w=1u l=4u ng=1 $ 4 um2 at gm/Id 8 for 1.8 percent current sigma
XMS4_3 tail4 iref vss vss sg13_lv_nmos w=1u l=4u ng=1 $ 4 um2 at gm/Id 8 for 1.8 percent current sigma
XMS4_4 tail4 iref vss vss sg13_lv_nmos w=1u l=4u ng=1 $ 4 um2 at gm/Id 8 for 1.8 percent current sigma
XMS4_5 tail4 iref vss vss sg13_lv_nmos w=1u l=4u ng=1 $ 4 um2 at gm/Id 8 for 1.8 percent current sigma
XMS4_6 tail4 iref vss vss sg13_lv_nmos w=1u l=4u ng=1 $ 4 um2 at gm/Id 8 for 1.8 percent current sigma
XMS4_7 tail4 iref vss vss sg13_lv_nmos w=1u l=4u ng=1 $ 4 um2 at gm/Id 8 for 1.8 percent current sigma
XMS4_8 tail4 iref vss vss sg13_lv_nmos w=1u l=4u ng=1 $ 4 um2 at gm/Id 8 for 1.8 percent current sigma
XMS4_9 tail4 iref vss vss sg13_lv_nmos w=1u l=4u ng=1 $ 4 um2 at gm/Id 8 for 1.8 percent current sigma
XMS4_10 tail4 iref vss vss sg13_lv_nmos w=1u l=4u ng=1 $ 4 um2 at gm/Id 8 for 1.8 percent current sigma
XMS4_11 tail4 iref vss vss sg13_lv_nmos w=1u l=4u ng=1 $ 4 um2 at gm/Id 8 for 1.8 percent current sigma
XMS4_12 tail4 iref vss vss sg13_lv_nmos w=1u l=4u ng=1 $ 4 um2 at gm/Id 8 for 1.8 percent current sigma
XMS4_13 tail4 iref vss vss sg13_lv_nmos w=1u l=4u ng=1 $ 4 um2 at gm/Id 8 for 1.8 percent current sigma
XMS4_14 tail4 iref vss vss sg13_lv_nmos w=1u l=4u ng=1 $ 4 um2 at gm/Id 8 for 1.8 percent current sigma
XMS4_15 tail4 iref vss vss sg13_lv_nmos w=1u l=4u ng=1 $ 4 um2 at gm/Id 8 for 1.8 percent current sigma
XMS4_16 tail4 iref vss vss sg13_lv_nmos w=1u l=4u ng=1 $ 4 um2 at gm/Id 8 for 1.8 percent current sigma
XMN4 outn trim4 tail4 vss sg13_lv_nmos w=2u l=0.13u ng=1 $ keeps tail4 0.19 V above the sinks' vdsat at ss_cold
XMP4 outp trimb4 tail4 vss sg13_lv_nmos w=2u l=0.13u ng=1 $ keeps tail4 0.19 V above the sinks' vdsat at ss_cold

* Bit 3, 8 units
XMS3_1 tail3 iref vss vss sg13_lv_nmos w=1u l=4u ng=1 $ 4 um2 at gm/Id 8 for 1.8 percent current sigma
XMS3_2 tail3 iref vss vss sg13_lv_nmos w=1u l=4u ng=1 $ 4 um2 at gm/Id 8 for 1.8 percent current sigma
XMS3_3 tail3 iref vss vss sg13_lv_nmos w=1u l=4u ng=1 $ 4 um2 at gm/Id 8 for 1.8 percent current sigma
XMS3_4 tail3 iref vss vss sg13_lv_nmos w=1u l=4u ng=1 $ 4 um2 at gm/Id 8 for 1.8 percent current sigma
XMS3_5 tail3 iref vss vss sg13_lv_nmos w=1u l=4u ng=1 $ 4 um2 at gm/Id 8 for 1.8 percent current sigma
XMS3_6 tail3 iref vss vss sg13_lv_nmos w=1u l=4u ng=1 $ 4 um2 at gm/Id 8 for 1.8 percent current sigma
XMS3_7 tail3 iref vss vss sg13_lv_nmos w=1u l=4u ng=1 $ 4 um2 at gm/Id 8 for 1.8 percent current sigma
XMS3_8 tail3 iref vss vss sg13_lv_nmos w=1u l=4u ng=1 $ 4 um2 at gm/Id 8 for 1.8 percent current sigma
XMN3 outn trim3 tail3 vss sg13_lv_nmos w=1u l=0.13u ng=1 $ same current density as the MSB switch
XMP3 outp trimb3 tail3 vss sg13_lv_nmos w=1u l=0.13u ng=1 $ same current density as the MSB switch

* Bit 2, 4 units
XMS2_1 tail2 iref vss vss sg13_lv_nmos w=1u l=4u ng=1 $ 4 um2 at gm/Id 8 for 1.8 percent current sigma
XMS2_2 tail2 iref vss vss sg13_lv_nmos w=1u l=4u ng=1 $ 4 um2 at gm/Id 8 for 1.8 percent current sigma
XMS2_3 tail2 iref vss vss sg13_lv_nmos w=1u l=4u ng=1 $ 4 um2 at gm/Id 8 for 1.8 percent current sigma
XMS2_4 tail2 iref vss vss sg13_lv_nmos w=1u l=4u ng=1 $ 4 um2 at gm/Id 8 for 1.8 percent current sigma
XMN2 outn trim2 tail2 vss sg13_lv_nmos w=1u l=0.13u ng=1 $ narrowest finger that takes a source and a drain bar, for little drain load on the output
XMP2 outp trimb2 tail2 vss sg13_lv_nmos w=1u l=0.13u ng=1 $ narrowest finger that takes a source and a drain bar, for little drain load on the output

* Bit 1, 2 units
XMS1_1 tail1 iref vss vss sg13_lv_nmos w=1u l=4u ng=1 $ 4 um2 at gm/Id 8 for 1.8 percent current sigma
XMS1_2 tail1 iref vss vss sg13_lv_nmos w=1u l=4u ng=1 $ 4 um2 at gm/Id 8 for 1.8 percent current sigma
XMN1 outn trim1 tail1 vss sg13_lv_nmos w=1u l=0.13u ng=1 $ narrowest finger that takes a source and a drain bar, for little drain load on the output
XMP1 outp trimb1 tail1 vss sg13_lv_nmos w=1u l=0.13u ng=1 $ narrowest finger that takes a source and a drain bar, for little drain load on the output

* Bit 0, 1 unit
XMS0_1 tail0 iref vss vss sg13_lv_nmos w=1u l=4u ng=1 $ 4 um2 at gm/Id 8 for 1.8 percent current sigma
XMN0 outn trim0 tail0 vss sg13_lv_nmos w=1u l=0.13u ng=1 $ narrowest finger that takes a source and a drain bar, for little drain load on the output
XMP0 outp trimb0 tail0 vss sg13_lv_nmos w=1u l=0.13u ng=1 $ narrowest finger that takes a source and a drain bar, for little drain load on the output

* Half unit
* Two unit sinks in series carry half a unit from the same device as the bits, so
* the half step tracks the whole step over corners, where a 0.5 um wide sink
* would add its own narrow-width error. It rests on outp and moves to outn when
* the search ends, which raises the flash input by half a step, as one more
* code would by a whole one.
XMSH_1 tailh iref stackh vss sg13_lv_nmos w=1u l=4u ng=1 $ series pair acts as one 1u/8u sink, 8 um2 for 1.3 percent current sigma
XMSH_2 stackh iref vss vss sg13_lv_nmos w=1u l=4u ng=1 $ series pair acts as one 1u/8u sink, 8 um2 for 1.3 percent current sigma
XMNH outn trim_half tailh vss sg13_lv_nmos w=1u l=0.13u ng=1 $ narrowest finger that takes a source and a drain bar, for little drain load on the output
XMPH outp trim_halfb tailh vss sg13_lv_nmos w=1u l=0.13u ng=1 $ narrowest finger that takes a source and a drain bar, for little drain load on the output

.ends
