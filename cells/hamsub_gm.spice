* Triode-degenerated transconductor
.subckt hamsub_gm inp inn outp outn vbn vbp vcmfb vdd vss

* input pair
XM1 outn inp sp vss sg13_lv_nmos w=64u l=1u ng=8 $ 64 um2 for 0.7 mV pair sigma, long for output resistance
XM2 outp inn sn vss sg13_lv_nmos w=64u l=1u ng=8 $ 64 um2 for 0.7 mV pair sigma, long for output resistance

* Gate one triode device from each input, both across the sources. The pair's
* conductance then rises on one side as it falls on the other, which holds
* gm within 1 percent over 80 mV differential.
XM3 sp inp sn vss sg13_lv_nmos w=12u l=0.5u ng=2 $ sets gm near 2.5 mS
XM4 sp inn sn vss sg13_lv_nmos w=12u l=0.5u ng=2 $ sets gm near 2.5 mS

* tails
XM5 sp vbn vss vss sg13_lv_nmos w=160u l=1.2u ng=16 $ 190 um2 for 0.4 percent match
XM6 sn vbn vss vss sg13_lv_nmos w=160u l=1.2u ng=16 $ 190 um2 for 0.4 percent match

* main loads
XM7 outn vbp vdd vdd sg13_lv_pmos w=525u l=1.5u ng=35 $ 75 percent of the tail, wide to stay saturated at 1.08 V
XM8 outp vbp vdd vdd sg13_lv_pmos w=525u l=1.5u ng=35 $ 75 percent of the tail, wide to stay saturated at 1.08 V

* common-mode loads
XM9 outn vcmfb vdd vdd sg13_lv_pmos w=96u l=0.5u ng=12 $ 25 percent of the tail, short for a fast vcmfb node
XM10 outp vcmfb vdd vdd sg13_lv_pmos w=96u l=0.5u ng=12 $ 25 percent of the tail, short for a fast vcmfb node

.ends
