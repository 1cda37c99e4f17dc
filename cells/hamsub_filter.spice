* Third-order Gm-C lowpass
.include hamsub_gm.spice
.include hamsub_cmfb.spice
.include hamsub_filter_core.spice

.subckt hamsub_filter bbp bbn outp outn vrefp vrefn vcm bias_code2 bias_code1 bias_code0 vdd vss

* common-mode divider
XR1 vrefp vcm vss rppd w=1u l=19.2u b=0 $ 5 kohm
XR2 vcm vrefn vss rppd w=1u l=19.2u b=0 $ 5 kohm
XC1 vcm vss cap_cmim w=40u l=40u $ 2.4 pF, 6 ns with the divider

* constant-gm core
XMP1 nb1 pg vdd vdd sg13_lv_pmos w=32u l=2u ng=4 $ long for mirror accuracy
XMP2 pg pg vdd vdd sg13_lv_pmos w=32u l=2u ng=4 $ long for mirror accuracy
XMN1 nb1 nb1 vss vss sg13_lv_nmos w=20u l=2u ng=2 $ reference device, gm = 1/R
XMN2 pg nb1 nr vss sg13_lv_nmos w=80u l=2u ng=8 $ four times XMN1
XR3 nr vss vss rppd w=2u l=15.0u b=0 $ 1.9 kohm sets gm and so fc, centred with the extracted array as load

* start-up
XMS1 pg st vss vss sg13_lv_nmos w=1u l=0.5u ng=1 $ pulls the core out of its zero state
XMS2 st vss vdd vdd sg13_lv_pmos w=0.5u l=4u ng=1 $ weak pull-up, a few uA
XMS3 st nb1 vss vss sg13_lv_nmos w=10u l=0.5u ng=2 $ disables start-up once nb1 rises

* code inverters
XMI2p code2b bias_code2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ logic inverter
XMI2n code2b bias_code2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ logic inverter
XMI1p code1b bias_code1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ logic inverter
XMI1n code1b bias_code1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ logic inverter
XMI0p code0b bias_code0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ logic inverter
XMI0n code0b bias_code0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ logic inverter

* code-scaled mirror legs
XML4 vbn pg vdd vdd sg13_lv_pmos w=64u l=2u ng=8 $ fixed 4/8 leg
XML3 leg2 pg vdd vdd sg13_lv_pmos w=64u l=2u ng=8 $ switched 4/8 leg
XML2 leg1 pg vdd vdd sg13_lv_pmos w=32u l=2u ng=4 $ switched 2/8 leg
XML1 leg0 pg vdd vdd sg13_lv_pmos w=16u l=2u ng=2 $ switched 1/8 leg
XMW2 vbn code2b leg2 vdd sg13_lv_pmos w=8u l=0.13u ng=1 $ small drop at 80 uA
XMW1 vbn code1b leg1 vdd sg13_lv_pmos w=8u l=0.13u ng=1 $ small drop at 40 uA
XMW0 vbn code0b leg0 vdd sg13_lv_pmos w=8u l=0.13u ng=1 $ small drop at 20 uA

* tail and load bias
* The tails and loads put about 25 pF on vbn and 100 pF on vbp, so these
* branches run at a quarter and a half of a unit current to settle in time.
XMB1 vbn vbn vss vss sg13_lv_nmos w=40u l=1.2u ng=4 $ a quarter of a unit tail
XMB2 vbp vbn vss vss sg13_lv_nmos w=63u l=1.2u ng=8 $ 1.58 times XMB1, trimmed to hold the nodes near vcm
XMB3 vbp vbp vdd vdd sg13_lv_pmos w=298u l=1.5u ng=25 $ main loads mirror it 1.76 times

* bias line kick
* Pull vbn up until it passes about 0.25 V and vbp down until it is about
* 0.4 V below vdd, because the mirror currents alone would take over 100 ns
* to slew the 25 pF and 100 pF of tail and load gates.
XMK1 kickn vbn vss vss sg13_lv_nmos w=10u l=0.5u ng=1 $ trips near 0.25 V, below every corner's vbn
XMK2 kickn vss vdd vdd sg13_lv_pmos w=0.5u l=4u ng=1 $ weak pull-up, a few uA
XMK3 kickp kickn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ logic inverter
XMK4 kickp kickn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ logic inverter
XMK5 vbn kickp vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 $ about 1 mA into vbn while kicking
XMK6 loadsense vbp vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 $ trips near 0.4 V source-gate, below every corner's vbp
XMK7 loadsense vdd vss vss sg13_lv_nmos w=0.3u l=10u ng=1 $ weak pull-down, a few uA
XMK8 kickload loadsense vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ logic inverter
XMK9 kickload loadsense vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ logic inverter
XMK10 vbp kickload vss vss sg13_lv_nmos w=4u l=0.13u ng=1 $ about 2 mA out of vbp while kicking

* integrator core
Xcore bbp bbn n1p n1n n2p n2n outp outn fb1 fb2 fb3 vbn vbp vdd vss hamsub_filter_core

* common-mode loops, one a node
Xcm1 n1p n1n vcm fb1 vbn vdd vss hamsub_cmfb
Xcm2 n2p n2n vcm fb2 vbn vdd vss hamsub_cmfb
Xcm3 outp outn vcm fb3 vbn vdd vss hamsub_cmfb

* wire loads
XCw1 bbp vss cparasitic c=20f
XCw2 bbn vss cparasitic c=20f
XCw9 vbn vss cparasitic c=20f
XCw10 vbp vss cparasitic c=20f

.ends
