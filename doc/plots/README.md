# Plots

These pictures are generated, and each is written again by the command in its row from the records of the CI
run of commit 53ddf40 (`bash .ci/run` on a clean clone, schematic netlists).

| Picture | Generator | Record |
|---|---|---|
| tt_spectrum.png | `tools/plot_spectrum.py` | build/signoff/hamsub/spec/path/tt/codes.txt, the 128 codes of the path bench at tt |
| cal_tt.png | `tools/plot_cal.py` | build/signoff/hamsub/spec/cal/tt_sample_1/cal_wave.txt, the cal bench at tt, mismatch sample 1 |

The spectrum shows the 58.59375 MHz tone after calibration, with SNDR 23.5 dB at -2.90 dBFS. The calibration plot
shows the trim code through the binary search and the flash-input voltage, which settles within one step of zero
and then follows the residual-offset ramp after cal_done (dashed line).
