# Plots

These pictures are generated, and each is written again by the command in its row. The spectrum and the
calibration plot come from the records of the CI run of commit 53ddf40 (`bash .ci/run` on a clean clone,
schematic netlists, first-cut comparator and encoder), and have not been made again since.

| Picture | Generator | Record |
|---|---|---|
| tt_spectrum.png | `tools/plot_spectrum.py` | build/signoff/hamsub/spec/path/tt/codes.txt, the 128 codes of the path bench at tt |
| cal_tt.png | `tools/plot_cal.py` | build/signoff/hamsub/spec/cal/tt_sample_1/cal_wave.txt, the cal bench at tt, mismatch sample 1 |
| flash_array.png | `tools/plot_layout.py`, run by `make flash-layout` | build/layout/hamsub_flash.gds, drawn by `make flash-gds` |

The spectrum shows the 58.59375 MHz tone after calibration, with SNDR 23.5 dB at -2.90 dBFS. The calibration plot
shows the trim code through the binary search and the flash-input voltage, which settles within one step of zero
and then follows the residual-offset ramp after cal_done (dashed line).

The array picture shows the ladder on the left, the fifteen comparator rows with their nmos row, routing channel
and pmos row, the input pair's metal 5 lines between the ladder and the comparators, and the supply, bias and
clock columns on the right with the clock buffer at mid-height.
