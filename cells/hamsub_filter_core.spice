* Gm-C integrator core

.subckt hamsub_filter_core bbp bbn n1p n1n n2p n2n outp outn fb1 fb2 fb3 vbn vbp vdd vss

* lossy input integrator, gain 2
Xg1 bbp bbn n1p n1n vbn vbp fb1 vdd vss hamsub_gm
Xg2 bbp bbn n1p n1n vbn vbp fb1 vdd vss hamsub_gm
Xg3 n1n n1p n1p n1n vbn vbp fb1 vdd vss hamsub_gm
XC4 n1p vss cap_cmim w=35.87u l=35.87u $ 1.94 pF, 1.43 times node 3 to match the biquad pole, less the drawn units' 0.24 pF
XC5 n1n vss cap_cmim w=35.87u l=35.87u $ 1.94 pF, 1.43 times node 3 to match the biquad pole, less the drawn units' 0.24 pF

* biquad, damped first node
Xg4 n1p n1n n2p n2n vbn vbp fb2 vdd vss hamsub_gm
Xg5 n2n n2p n2p n2n vbn vbp fb2 vdd vss hamsub_gm
Xg6 outn outp n2p n2n vbn vbp fb2 vdd vss hamsub_gm
XC6 n2p vss cap_cmim w=39.77u l=39.77u $ 2.38 pF, 1.6 times node 3 restores Q = 1, less the drawn units' 0.24 pF
XC7 n2n vss cap_cmim w=39.77u l=39.77u $ 2.38 pF, 1.6 times node 3 restores Q = 1, less the drawn units' 0.24 pF

* biquad, lossless output node
Xg7 n2p n2n outp outn vbn vbp fb3 vdd vss hamsub_gm
XMC1 outp fb3 vdd vdd sg13_lv_pmos w=24u l=0.5u ng=3 $ carries the trim DAC mid-scale current
XMC2 outn fb3 vdd vdd sg13_lv_pmos w=24u l=0.5u ng=3 $ carries the trim DAC mid-scale current
XC8 outp vss cap_cmim w=19.34u l=19.34u $ 0.56 pF, the flash input and the drawn units supply the rest
XC9 outn vss cap_cmim w=19.34u l=19.34u $ 0.56 pF, the flash input and the drawn units supply the rest

* wire loads
XCw3 n1p vss cparasitic c=30f
XCw4 n1n vss cparasitic c=30f
XCw5 n2p vss cparasitic c=30f
XCw6 n2n vss cparasitic c=30f
XCw7 outp vss cparasitic c=40f
XCw8 outn vss cparasitic c=40f

.ends
