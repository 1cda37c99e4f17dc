* Common-mode feedback
.subckt hamsub_cmfb outp outn vcm vcmfb vbn vdd vss

* sense pairs
XM1 sense outp ta vss sg13_lv_nmos w=24u l=0.5u ng=4 $ near weak inversion for common-mode gain
XM2 vcmfb vcm ta vss sg13_lv_nmos w=24u l=0.5u ng=4 $ near weak inversion for common-mode gain
XM3 sense outn tb vss sg13_lv_nmos w=24u l=0.5u ng=4 $ near weak inversion for common-mode gain
XM4 vcmfb vcm tb vss sg13_lv_nmos w=24u l=0.5u ng=4 $ near weak inversion for common-mode gain

* tails
XM5 ta vbn vss vss sg13_lv_nmos w=20u l=1.2u ng=2 $ one eighth of a unit tail
XM6 tb vbn vss vss sg13_lv_nmos w=20u l=1.2u ng=2 $ one eighth of a unit tail

* diode loads
XM7 vcmfb vcmfb vdd vdd sg13_lv_pmos w=48u l=0.5u ng=6 $ common-mode loads mirror it twice
XM8 sense sense vdd vdd sg13_lv_pmos w=48u l=0.5u ng=6 $ matches XM7 for equal drain voltages

.ends
