# Plots

These pictures are generated, and each is written again by the command in its row. The eight pictures of the
datasheet were written by `make datasheet` from the records of run CI in the README (`bash .ci/run` on a clean
clone of commit 3bc093f, drawn array, transconductor units and trim DAC extracted) and from the block runs of
`make model` and the sweep of `make tune` in that clone (runs M and T).

| Picture | Generator | Record |
|---|---|---|
| flash_array.png | `tools/plot_layout.py`, run by `make flash-layout` | build/layout/hamsub_flash.gds, drawn by `make flash-gds` |
| spectrum_tt.png | `tools/plot_spectrum.py`, run by `make datasheet` | build/signoff/hamsub/spec/path/tt/codes.txt, the path bench at tt in the last `signoff run signoff/hamsub.toml` |
| filter_response.png | `tools/plot_filter.py`, run by `make datasheet` | build/model/CORNER/spec/model/CORNER/model_ac.txt at tt, ss_cold and ff_hot, the model bench's .ac runs from `make model` |
| thresholds_dnl.png | `tools/plot_thresholds.py`, run by `make datasheet` | build/signoff/hamsub/spec/flash/tt_sample_1/flash_ramp.txt, the flash bench at tt, mismatch sample 1, with the model's fitted thresholds at tt |
| cal_trace.png | `tools/plot_cal.py`, run by `make datasheet` | build/signoff/hamsub/spec/cal/tt_sample_1/cal_wave.txt, the cal bench at tt, mismatch sample 1 |
| array_layout.png | `tools/plot_layout.py` (turned on its side), run by `make datasheet` | build/layout/hamsub_flash.gds, drawn by `make flash-gds` |
| gm_layout.png | `tools/plot_layout.py` at 1000 by 300 pixels, run by `make datasheet` (and by `make gm-layout` as build/plots/gm_unit.png) | build/layout/hamsub_gm.gds, drawn by `make gm-gds` |
| trimdac_layout.png | `tools/plot_layout.py` at 800 by 500 pixels, run by `make datasheet` and by `make trimdac-layout` | build/layout/hamsub_trimdac.gds, drawn by `make trimdac-gds` |
| tune_fc.png | `tools/plot_tune.py`, run by `make datasheet` | build/tune/spec/tune/CORNER_temp_TEMP/run.log, the tune bench at tt, ss_cold and ff_hot and at -20, 27 and 85 C from `make tune` |

The spectrum shows the 58.59375 MHz tone after calibration, with SNDR 23.49 dB at -2.05 dBFS. The calibration
trace shows the trim code through the binary search and the flash-input voltage, which settles within one step of
zero and then follows the residual-offset ramp after cal_done (dashed line).

The array picture shows the ladder on the left, the fifteen comparator rows with their nmos row, routing channel
and pmos row, the input pair's metal 5 lines between the ladder and the comparators, and the supply, bias and
clock columns on the right with the clock buffer at mid-height.

The tuning picture gives fc against bias code at each corner and temperature, from `make tune` in the clone of
run CI (drawn array, transconductor units and trim DAC extracted, mixer and filter levels schematic), with the
window of 110 to 140 MHz shaded and the code chosen at 27 C circled.

The transconductor picture shows the pmos row inside its n-well ring at the top, the routing channel, and the
nmos row inside its substrate ring at the bottom left, with the tails, the input pair and the triode devices
from left to right.

The trim DAC picture shows the unit array with its dummy rows at the top left, the metal 5 bus columns at its
left and right, the switch row below the array at the left and the bias capacitor below it at the right. Right of
the bus columns stands the reference loop: the Miller capacitor at the top, the folded reference resistor and the
nulling resistor in the middle, and the OTA and PMOS pair at the bottom, all inside the substrate and n-well
rings.

The last eight pictures belong to the datasheet, and `make datasheet` writes them again together with it from the
last recorded runs. It runs no simulation, and it fails with the name of the missing run when a record is absent.
