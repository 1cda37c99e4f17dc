* Passive ring mixer
.subckt hamsub_mixer rfp rfn lop lon cal_short cal_shortb vcm bbp bbn vdd vss

* termination
XR1 rfp vcm vss rppd w=4u l=0.5u b=0 $ 50 ohm
XR2 rfn vcm vss rppd w=4u l=0.5u b=0 $ 50 ohm

* series gates, open during calibration
XMS1n rfp cal_shortb rp vss sg13_lv_nmos w=40u l=0.13u ng=8 $ about 30 ohm with its PMOS
XMS1p rfp cal_short rp vdd sg13_lv_pmos w=80u l=0.13u ng=16 $ carries the on state at 1.08 V
XMS2n rfn cal_shortb rn vss sg13_lv_nmos w=40u l=0.13u ng=8 $ about 30 ohm with its PMOS
XMS2p rfn cal_short rn vdd sg13_lv_pmos w=80u l=0.13u ng=16 $ carries the on state at 1.08 V

* shunt gates, closed during calibration
XMH1n rp cal_short vcm vss sg13_lv_nmos w=10u l=0.13u ng=2 $ only has to hold the ring at vcm
XMH1p rp cal_shortb vcm vdd sg13_lv_pmos w=20u l=0.13u ng=4 $ only has to hold the ring at vcm
XMH2n rn cal_short vcm vss sg13_lv_nmos w=10u l=0.13u ng=2 $ only has to hold the ring at vcm
XMH2p rn cal_shortb vcm vdd sg13_lv_pmos w=20u l=0.13u ng=4 $ only has to hold the ring at vcm

* ring, straight while lop is high
XMR1n rp lop bbp vss sg13_lv_nmos w=40u l=0.13u ng=8 $ about 30 ohm with its PMOS
XMR1p rp lon bbp vdd sg13_lv_pmos w=80u l=0.13u ng=16 $ carries the on state at 1.08 V
XMR2n rn lop bbn vss sg13_lv_nmos w=40u l=0.13u ng=8 $ about 30 ohm with its PMOS
XMR2p rn lon bbn vdd sg13_lv_pmos w=80u l=0.13u ng=16 $ carries the on state at 1.08 V

* ring, crossed while lon is high
XMR3n rp lon bbn vss sg13_lv_nmos w=40u l=0.13u ng=8 $ about 30 ohm with its PMOS
XMR3p rp lop bbn vdd sg13_lv_pmos w=80u l=0.13u ng=16 $ carries the on state at 1.08 V
XMR4n rn lon bbp vss sg13_lv_nmos w=40u l=0.13u ng=8 $ about 30 ohm with its PMOS
XMR4p rn lop bbp vdd sg13_lv_pmos w=80u l=0.13u ng=16 $ carries the on state at 1.08 V

* wire loads
XCw1 rp vss cparasitic c=15f
XCw2 rn vss cparasitic c=15f
XCw3 bbp vss cparasitic c=15f
XCw4 bbn vss cparasitic c=15f

.ends
