# HAMSUB

HAMSUB is the in-phase path of the upper channel of a two-channel frequency-translating hybrid ADC, built as
transistor-level IP on IHP SG13G2 with sg13_lv devices at 1.2 V. A passive ring mixer driven by a 375 MHz LO
moves the 250 to 500 MHz band to baseband. A third-order Butterworth Gm-C lowpass at 125 MHz removes the sum
products, and a 4-bit flash converts the result at 500 MS/s. At power-up a binary search in SystemVerilog sets a
5-bit trim DAC at the flash input, which cancels the path offset and the mid-scale comparator offset.

The flash's fifteen comparators and its rppd ladder are drawn as one array by `layout/hamsub_flash.py`, the
filter's transconductor unit by `layout/hamsub_gm.py` and the trim DAC by `layout/hamsub_trimdac.py`, all from the
kit's KLayout cells. Every bench simulates the array, the seven units of the filter and the trim DAC as extracted.
The other blocks, and the filter's levels around its units, are schematics with estimated wire loads.

```
 rfp/rfn   +--------------------+ bbp/bbn +------------------+ outp/outn +------------------+ t15..t1 +------------+
 -------->| hamsub_mixer       |-------->| hamsub_filter    |---------->| hamsub_flash     |-------->| hamsub_    |--> d3..d0
           | 100 ohm term.,     |         | Gm-C, 3rd order, |     ^     | rppd ladder,     |         | encoder    |
           | cal short, TG ring |         | constant-gm bias |     |     | 15 comparators   |         | (sg13g2)   |
           +--------------------+         +------------------+     |     +------------------+         +------------+
              ^ lop/lon  ^ cal_short         ^ bias_code2..0  +-----------------+    ^ vrefp vrefn ^ clk     |
                         |                                    | hamsub_trimdac  |<- trim4..0 -+             | comp_mid = t8
                         |                                    +-----------------+             |             v
                         +------------------------------------------------------------ hamsub_cal (rtl/, SystemVerilog)
```

## Results

Every figure below comes from run CI. The comparator array and its ladder, the filter's seven transconductor
units and the trim DAC are simulated as extracted from their drawn layouts (capacitance only), through the
finger-merged netlists described under Drawn array, Drawn transconductor and Drawn trim DAC, in every bench that
holds them. The mixer, the filter's levels around its units and the encoder are schematics with estimated wire
loads. Rows with samples
draw fixed-seed mismatch. Power is a row at tt only, so the corner figures are in parentheses. The runs are
deterministic, so `signoff sim` gives the same figures. `doc/datasheet.md` gives the same table, written by
`make datasheet` from the records of run CI, run M and run T.

| Run | What was run |
|---|---|
| CI | `bash .ci/run` on a clean clone of commit 3bc093f with an empty HOME, alone on an 8-core machine: 290 Python tests passed, and `signoff run` ended SIGNOFF PASS on signoff/hamsub.toml, signoff/hamsub_flash.toml, signoff/hamsub_gm.toml and signoff/hamsub_trimdac.toml, in 1212 s. The same run on commit 764fd0e, which changes documents only, passed the same 290 tests and gave the same values.csv in all four configurations, alone on the machine in 1635 s with 11149 s of CPU against 8055 s, so the machine ran the same work slower then |
| M | `make -j3 model` in the clone of run CI after it: `signoff sim signoff/hamsub.toml model --corner CORNER` at tt, ss_cold and ff_hot, then `python3 -m model` on the three run folders; 559 s of CPU and 199 s of wall time |
| T | `make tune` in the same clone after run M, alone on the machine (see Tuning mode) |

| Row | Limit | tt | ss_cold | ff_hot | Netlist |
|---|---|---|---|---|---|
| function_tt (path.sndr_db) | at least 21 dB, tt | 23.49 | | | array, units and DAC extracted |
| function (path.signal_dbfs) | -2.94 to -0.94 dBFS | -2.05 | -2.43 | -2.04 | array, units and DAC extracted |
| sndr (path.sndr_db) | at least 21 dB | 23.49 | 22.48 | 23.56 | array, units and DAC extracted |
| thd (thd.thd_dbc) | at most -30 dBc | -42.5 | -40.8 | -44.3 | array, units and DAC extracted |
| fc (filter.f3db_mhz) at -20, 27, 85 C | 93.75 to 156.25 MHz | 116.4, 118.0, 115.3 | 94.8, 97.1, 95.0 | 139.8, 138.9, 134.2 | array, units and DAC extracted |
| rejection (filter.rej375_db), lowest of the three temperatures | at least 22 dB | 28.11 | 33.23 | 23.20 | array, units and DAC extracted |
| comp_offset (flash.offset_mv), mean of 12 samples | at most 4 mV | 2.88 | | | array extracted |
| residual_offset (cal.residual_mv), worst of 5 samples | at most 4 mV | 1.09 | 1.36 | 1.07 | array, units and DAC extracted |
| cal_cycles (cal.cal_cycles) | at most 256 | 72 | 72 | 72 | array, units and DAC extracted |
| power (path.power_mw) | at most 28 mW, tt | 24.1 | (16.4) | (35.4) | array, units and DAC extracted |
| model (path.model_error_db) | at most 1.5 dB | 0.63 | 0.48 | 0.71 | model against the path with array, units and DAC extracted |
| cmfb_stability (stability.phase_margin_deg) | at least 45 deg | 58.9 | 64.0 | 57.5 | units and DAC extracted, array as load |
| startup (startup.settle_ns) | at most 200 ns | 136.5 | 63.9 | 173.5 | array, units and DAC extracted |
| logic_bench (logic.failures) | 0 cases | 0 of 37 | | | RTL |
| logic_reset (reset.unknown_outputs) | 0 bits | 0 | | | RTL |
| flow_setup (flow.setup_slack_ns), slow corner | at least 0 ns | 0.275 | | | routed logic |
| flow_hold (flow.hold_slack_ns), fast corner | at least 0 ns | 0.091 | | | routed logic |
| flow_violations (flow.route_violations) | 0 | 0 | | | routed logic |
| sndr_stretch | at least 23 dB | 23.49 | 22.48, missed | 23.56 | array, units and DAC extracted |
| comp_offset_stretch | at most 3 mV | 2.88 | | | array extracted |

The project's own rows:

| Row | Limit | tt | ss_cold | ff_hot | Netlist |
|---|---|---|---|---|---|
| preamp_pole (preamp.pole_mhz) | at least 170 MHz | 200.0 | 203.1 | 200.8 | array extracted |
| preamp_gain_mid_tt (preamp.gain_mid) | at least 5, tt | 5.58 | | | array extracted |
| preamp_gain_end (preamp.gain_end) | at least 3 | 5.15 | 5.17 | 4.95 | array extracted |
| preamp_gain_end_tt (preamp.gain_end) | at least 4, tt | 5.15 | | | array extracted |
| encoder_bubble (encoder.encoder_error_lsb) | at most 1 LSB, tt | 1 | | | schematic |
| startup_low_supply (startup.settle_ns at 1.08 V) | at most 200 ns, tt and ff_hot | 148.7 | | 189.1 | array, units and DAC extracted |
| array_preamp_pole, array_preamp_gain_end (hamsub_flash.toml) | at least 170 MHz, at least 3 | 200.0, 5.15 | 203.1, 5.17 | 200.8, 4.95 | array extracted |
| gm_linearity (hamsub_gm.toml, gm.gm_error_pct) | at most 1 % | 0.252 | 0.180 | 0.253 | unit extracted |
| trimdac_step (hamsub_trimdac.toml, trimdac.step_error), worst of 10 samples | at most 0.5 of a step | 0.220 | 0.255 | 0.190 | DAC extracted |
| trim_span (trim_span.span_mv) | at least 62 mV | 67.6 | 74.6 | 65.9 | array, units and DAC extracted |
| trimdac_loop (trim_span.loop_margin_deg) | at least 45 deg | 73.1 | 76.6 | 70.7 | array, units and DAC extracted |

The tone level leaves 0.89 dB to the function row's lower limit at tt, 0.90 dB at ff_hot and 0.51 dB at ss_cold.
The twelve flash samples read 2.83, 2.87, 3.79, 2.20, 2.87, 3.06, 3.56, 2.45, 2.27, 3.60, 2.66 and 2.36 mV, so
comp_offset meets its limit and its 3 mV stretch row, by 0.12 mV. The filter keeps 1.09 MHz to the low end of the
fc window (ss_cold, -20 C) and 1.20 dB of rejection at ff_hot, -20 C. The trim DAC spans 65.9 to 74.6 mV at the flash input in
steps of 2.13 to 2.41 mV (Drawn trim DAC). The flow's slacks are taken with OpenRCX
wiring scaled by 1.1 (slow) and 0.9 (fast) and a 5 percent derate.

The cal bench reads comparator 8's threshold on a rising and a falling ramp and takes their mean, which cancels
the comparator's lag and its memory band from the reading (Calibration logic). The residual offset of each
calibration sample in run CI, before the half step (uncentred_mv) and after it (residual_mv, the row's figure),
with the lag, the half step and the trim step that the cal bench measures:

| Corner | uncentred_mv, samples 1 to 5 | residual_mv, samples 1 to 5 | residual_lag_mv | half_step_mv | step_mv |
|---|---|---|---|---|---|
| tt | 2.02, 0.02, 0.41, 1.21, 1.18 | 0.94, 1.09, 0.71, 0.12, 0.11 | 0.68 to 1.08 | 1.07 to 1.11 | 2.12 to 2.30 |
| ss_cold | 0.87, 0.10, 2.55, 2.59, 2.55 | 0.32, 1.12, 1.32, 1.36, 1.35 | 1.63 to 1.69 | 1.19 to 1.23 | 2.15 to 2.54 |
| ff_hot | 1.65, 1.67, 0.11, 0.85, 0.43 | 0.51, 0.50, 1.07, 0.30, 0.70 | 0.83 to 1.21 | 1.13 to 1.18 | 2.08 to 2.28 |

Comparator 8 of the drawn array keeps its last decision over a band of about 2 mV at ss_cold, against 0.4 mV for
the schematic comparator, so a search can end up to half that band beyond one step below the threshold. In run CI
ss_cold samples 3, 4 and 5 end 2.55, 2.59 and 2.55 mV below the threshold against steps of 2.54, 2.34 and 2.39 mV,
and sample 4's residual after the half step, 1.36 mV, is the worst of the run. `doc/failures/cal-centring-memory.md` gives the
runs that separate the lag, the memory and the LO residue, and the two latch changes that were tried.

Each planted fault was caught in run CI: in `signoff/hamsub.toml` the filter's output capacitors sized without
the flash input (fc, and `make pole`, whose fitted pair moves), the swapped CMFB sense polarity (cmfb_stability),
and the flipped vote comparison (logic_bench); the ladder tap slip of `signoff/hamsub_flash.toml`, the triode
gate slip of `signoff/hamsub_gm.toml` and the unit slip of `signoff/hamsub_trimdac.toml`, each by lvs.

The model of run M, fitted at each corner (noise is an estimate from .noise with the LO held and the latches in
reset):

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| SNDR, path record (15 of 128), noiseless | 22.86 dB | 22.96 dB | 22.86 dB |
| SNDR, 8192 samples, noiseless / with noise | 22.74 / 22.72 dB | 22.81 / 22.80 dB | 22.80 / 22.78 dB |
| SNDR over 200 draws of comparator offsets at 2.88 mV, mean / worst | 22.48 / 21.42 dB | 22.50 / 21.74 dB | 22.49 / 21.51 dB |
| DNL / INL, largest | 0.019 / 0.050 LSB | 0.016 / 0.105 LSB | 0.019 / 0.038 LSB |
| Residual before / after the half step | -0.935 / 0.158 mV | -1.948 / -0.735 mV | -0.656 / 0.402 mV |
| Offset spur | -61.5 dBFS | -48.1 dBFS | -53.4 dBFS |
| Filter -3 dB frequency, fitted | 118.7 MHz | 95.3 MHz | 134.6 MHz |

The model's offset spur comes from its own calibration of the nominal path, which settles on the transistor
path's code at tt and ss_cold (15 and 16) and one code below it at ff_hot (15 against 16), so it is an estimate
within one trim step (2.0 to 2.3 mV). The model's search has no comparator memory, so its residual before
the half step lies between zero and one step below the threshold, as the search intends.

`signoff/pending`, which CI prints, holds no binding row and no part of the specification. It lists two figures
of the project's own that are not met: the tuning mode's window at ss_cold and 85 C (Tuning mode) and the flash
bench's late decision at one crossed corner (`doc/crossed_corners.md`). Each design failure met so far has a note in
`doc/failures/` with its cause and its fix, `doc/crossed_corners.md` gives the crossed corners, and
`doc/design_review.rst` keeps the reviews of the plan.

## Drawn array

`layout/hamsub_flash.py` draws hamsub_flash from the kit's nmos, pmos and rppd PCells. It reads the device
sizes from the schematic files in cells/, so a resized device needs no change to the script, while a new or
removed device must be placed in its row lists. Each comparator is one cell of three bands: an nmos row with
the tails, pairs, degeneration and load resistors and the StrongARM, a routing channel with one metal 4 track
a net, and a pmos row in one n-well. Device terminals reach their tracks on metal 3 from below and metal 5 from
above. The input and reference pairs are split in halves and placed ABBA between dummy fingers.

The latch and its SR latch are an exact mirror image about the axis between the two halves of the clock
transistor. Devices right of the axis are placed flipped, the pmos half is centred on the same axis, the mid
nodes and the set and clear nodes each share one track with their mirror image, and the two decision nodes swap
tracks at the axis, crossing on metal 3 and metal 5. Every femtofarad of difference between the decision nodes
moves the threshold by about 3 mV (`doc/failures/flash-latch-balance.md`). The latch nets lie around a vss
shield, and the preamp outputs lie apart from them around a vdd shield among the quiet bias and reference nets,
to keep the latch nodes off their own side's preamp output. The extraction still leaves 0.77 fF from outp to midn
and 0.90 fF from outn to midp in comparator 8.

The reference pairs' length of 2.27 um is set on the extracted array, not on the schematic. While the latches
evaluate, the drawn array's kickback pulls the flash input toward mid-scale by up to 3.9 mV near the ends of the
range, and a comparator close to its threshold sees part of that, so the end thresholds read about 1.9 mV outward.
The longer reference pair moves the static end thresholds inward by the same amount. At tt the extracted array's
thresholds then lie within 1.2 mV of the ideal (0.57 mV RMS), and the schematic alone, which lacks most of that
kickback, reads its end thresholds inside the ideal. The failure note "End thresholds spread outward on the
extracted array" gives the runs.

The fifteen comparators sit in one column at one pitch beside a straight ladder of 32 rppd halves and two dummy
halves, so comparator i lies level with tap i, and taps i and 16 - i lie symmetric about the ladder's middle.
Tap i runs straight across to comparator i's refp, and tap 16 - i reaches its refn on its own metal 5 line. inp
and inn run as a pair on metal 5 between the ladder and the column, and vss, vdd, ibias and the buffered clock
run on metal 5 on the far side, with the bias diode and clock buffer at mid-height. Every port is labelled on
metal in the top cell. The array measures 231 um by 800 um.

### Merged netlist

Every configuration simulates the array through `build/merged/hamsub_flash.spice`, which `make flash-netlist`
writes from the flat netlist of `signoff extract` with `tools/merge_fingers.py`. Magic gives every finger its own
instance (1216 MOS), and the time of an ngspice run grows with the number of instances. The script merges the
parallel fingers of each drawn device into one instance with w at the finger's width and m the number of
fingers, and so it merges separate devices on the same nets with the same sizes (the halves of a split pair or of
the clock transistor) too. Each net's drain or source area and perimeter are averaged over the fingers, so every
net keeps its total junction. Capacitors, resistors and pre_layout=0 are kept as written, and the 60 dummies tied
to vss are dropped as LVS drops them, which leaves 484 MOS instances.

The kit's model scales the threshold and mobility spread of an instance with 1/sqrt(m w l), so a merged device
draws the same spread as its separate fingers. It draws the width and length offsets (dw_mm and dl_mm, 4 nm and
2 nm sigma for either type) once an instance on its own w and l, and its m copies share them. A merged device
therefore carries the whole offset of one finger, where n separate parts would have averaged theirs. Each device
adds sqrt(2) (I/G) sqrt((4 nm/w)^2 + (2 nm/l)^2) / sqrt(n) to the offset sigma of its pair, with w the finger's
width, n = 1 when merged, I the device's current at tt and G the transconductance that refers it to the input. G is
the device's own gm in a pair, 6.85 mS (twice the triode conductance between the sources) for a transconductor tail
and the transconductor's 3.0 mS for a load. I and G come from an .op at tt of the flash schematic at the preamp
bench's bias with both inputs at 0.8 V, and of the filter bench's path (output integrator Xg7). The triode devices
carry no current at balance, so they add no offset, only about 0.1 percent of spread in the transconductance. The
schematics draw both offsets once on a device's whole width and length, so their figures lie within 0.06 mV of the
merged ones.

| Devices | Finger w / l, parts joined | Threshold and mobility | Width and length, merged | Width and length, separate parts | Run P, merged / separate |
|---|---|---|---|---|---|
| Comparator input pair (XMinp, XMinn) | 4.8 / 1.04 um, 2 halves | 1.77 mV | 0.41 mV | 0.29 mV | 0.34 / 0.22 mV |
| Comparator reference pair (XMrefp, XMrefn) | 4.8 / 2.27 um, 4 fingers in 2 halves | 0.84 mV | 0.24 mV | 0.12 mV | 0.25 / 0.13 mV |
| Transconductor input pair (XM1, XM2) | 8 / 1 um, 8 fingers | 0.70 mV | 0.40 mV | 0.14 mV | 0.31 / 0.10 mV |
| Transconductor tails (XM5, XM6) | 10 / 1.2 um, 16 fingers | 0.43 mV | 0.26 mV | 0.07 mV | |
| Transconductor main loads (XM7, XM8) | 15 / 1.5 um, 35 fingers | 0.19 mV | 0.34 mV | 0.06 mV | |
| Transconductor common-mode loads (XM9, XM10) | 8 / 0.5 um, 12 fingers | 0.31 mV | 0.35 mV | 0.10 mV | |

The table gives the input-referred offset sigma of each pair, computed from the kit's model at the schematic's
operating points, except the last column. For the comparator the merge raises the two pairs' offset sigma from 1.99
to 2.02 mV, which errs toward a larger comp_offset. The transconductor is simulated through its merged netlist, so each
calibration sample draws the merged column's width and length offsets, most of them on the main loads (0.34 mV
against 0.06 mV). That errs toward a larger untrimmed offset, which the calibration cancels. Run P is a hand run on
2026-12-22 of one sg13_lv_nmos pair at its tt current, gates at 0.8 V and drains held at 0.73 V, in ngspice 45 on
one thread with the kit's `mos_tt_mismatch` section and `.param` lines after it that set delvto_mm and factuo_mm to
zero, so that only the width and length offsets are drawn. Each pair was run merged (w at the finger, m = n) and as
n separate instances, with seeds 1 to 200 (`.option seed`), which fixes the sigma to about 5 percent. The offset is
the differential gate voltage at equal drain currents. At 1 um the run reads less than the formula, because the
kit's current moves by less than 2 nm/l. In a run without mismatch, one comparator input device made 2 nm longer
moved its pair by 0.18 mV, where the formula gives 0.26 mV, so the computed figures are upper bounds at that
length.

The configurations name the netlist through the `extracted` key of the hamsub_flash cell (variable
flash_netlist). signoff still matches it against the schematic and checks that it holds at least half of Magic's
capacitance, and DRC and LVS still check the layout. `-D flash_netlist=` takes the key away, so that signoff
simulates its own per-finger extraction. A layout that does not match the schematic already stops
`make flash-netlist` at `signoff extract`, so the planted ladder tap slip is built with `make flash-gds` and caught
by lvs.

`make compare-netlists` runs three benches on both netlists, two at a time, and prints their figures side by
side with the CPU seconds of each run (the whole `signoff sim` command, which includes signoff's own extraction
and match of a few seconds). The thresholds must agree within the flash bench's resolution of 1.5 mV, the
preamp's pole and gains within 1 percent, fc within 0.2 MHz and the rejection within 0.1 dB. It stays out of CI.

| Run | What was run |
|---|---|
| N | `make compare-netlists` on 2026-12-22 on the content of commit e43fa9d (the rising and falling flash ramp, the reference pair at 2.27 um): `signoff sim signoff/hamsub.toml` flash at tt with `--samples 0`, preamp at tt and filter at ss_cold, each with `-D flash_netlist=` (per-finger) and without it (merged), two at a time on an otherwise idle 8-core machine except for one other simulation |

| Figure (run N) | Corner | Per-finger | Merged |
|---|---|---|---|
| t1, t8, t15 thresholds | tt | -164.20, -0.45, 164.84 mV | -164.19, -0.45, 164.83 mV |
| t1 to t15 thresholds, largest difference | tt | | 0.01 mV |
| preamp pole | tt | 199.999 MHz | 199.999 MHz |
| preamp gain at mid-scale, at +-164 mV | tt | 5.580, 5.152 | 5.580, 5.152 |
| fc at -20, 27, 85 C | ss_cold | 94.991, 97.116, 94.878 MHz | 94.991, 97.116, 94.878 MHz |
| rejection at -20, 27, 85 C | ss_cold | 34.18, 33.41, 33.25 dB | 34.18, 33.41, 33.25 dB |
| CPU, flash bench | tt | 476.9 s | 223.7 s |
| CPU, preamp bench | tt | 10.7 s | 8.9 s |
| CPU, filter bench | ss_cold | 20.8 s | 14.8 s |

Every figure agrees. The same comparison on the earlier rising-only flash bench, with its 2 mV steps, read t1 one
step apart (-165.70 mV per-finger, -163.67 mV merged), because t1's threshold lay within about 0.01 mV of a ramp
sample. A ramp rising by 0.05 mV a cycle then put t1 between -165.51 and -165.46 mV on the per-finger netlist and
between -165.50 and -165.45 mV on the merged one.

## Drawn transconductor

`layout/hamsub_gm.py` draws one hamsub_gm unit with the array's row drawer (`layout/rows.py`) and reads the
device sizes from `cells/hamsub_gm.spice`. The nmos row holds the tails in quarters placed ABBAABBA, then the
input pair and the triode devices, each in halves placed ABBA between dummy fingers. The pmos row holds all four
loads in one n-well. The main loads are split in quarters of 9, 9, 9 and 8 fingers and placed ABAB and BABA on
either side of the common-mode loads, which are placed ABBA in halves between dummies. A substrate ring surrounds
the nmos row and an n-well ring surrounds the pmos row. The channel tracks are mirrored about the vss shield, and
outp/outn, inp/inn and sp/sn each run as a pair over equal spans. Every port is labelled on metal 4 in the top
cell, with the inputs and bias lines at the left edge, the outputs at the right edge and vdd and vss at both. The
unit measures 187.5 um by 44.3 um (8303 um2), and the filter's seven units about 0.058 mm2.

The 35 fingers of a main load cannot be split evenly, so the two main loads' centroids lie 6.4 nm apart, while
the centroids of the other four pairs coincide. The script prints these distances when it runs.

`signoff/hamsub_gm.toml` checks the unit alone: DRC, LVS, extraction, the planted triode gate slip
(`tests/faults/gm_triode_gate_slip.patch`, which puts XM4's gate on inp and is caught by lvs) and the row
gm_linearity. Its bench `benches/gm.sp` biases one unit from bench currents into copies of the filter's bias
diodes, at the filter's currents at tt and code 100, holds both outputs at vcm and sweeps the differential input
from 0 to +80 mV and to -80 mV. The row takes the largest deviation of the large-signal gm, (Iout(vd) - Iout(0)) / vd,
from the small-signal gm at vd = 0, and holds it to the 1 percent that the unit is designed for.

Every configuration that simulates the filter names the unit's merged netlist `build/merged/hamsub_gm.spice`
through the `extracted` key of its hamsub_gm cell (variables gm_layout and gm_netlist), and `make gm-netlist`
writes it as `make flash-netlist` writes the array's. hamsub_gm is the listed leaf, and hamsub_filter,
hamsub_filter_core and hamsub_cmfb are included by the decks, because a listed parent hides its child's layout.
The command benches include those levels from `levels.spice`, which `benches/simulation.py` writes from the
schematic files without the subcircuits that signoff's netlist already holds. The filter core's estimated wire
loads between the units stay, since the filter level is not drawn. Magic's extraction of one unit holds 156 MOS
instances, 10 of them dummies tied to vss, and the merge leaves 10, one a device, with 46 capacitors. The seven
units therefore add 70 MOS instances to a bench, as many as the schematic had, where per-finger extraction would
add 1022.

### The filter on the drawn units

`make compare-gm` runs the filter, thd, stability and cal benches on three netlists of the unit, at most six at a
time: the schematic (`-D gm_layout= -D gm_netlist=`), signoff's per-finger extraction (`-D gm_netlist=`) and the
merged netlist. It prints the figures side by side and holds the merged netlist to the per-finger one within fc
0.2 MHz, rejection 0.1 dB, thd 0.2 dB, phase margin 0.5 deg and untrimmed offset 0.05 mV. The array is extracted
and merged in every run, and the cal run has no mismatch.

| Run | What was run |
|---|---|
| R0 | `make compare-gm` on commit 96f78a3, the drawn unit with the filter's capacitors as they were |
| R1 | `make compare-gm` on commit 705c51f, the filter's capacitors re-centred on the drawn unit |

The drawn unit adds wiring capacitance on its ports (474.7 fF on each output against 414.5 fF on the schematic,
424.3 fF on each input against 396.4 fF, from an .ac run of the unit alone at tt), so fc fell by about 3.7
percent in run R0 and missed its lower limit at ss_cold. Each node's cmim capacitors are now smaller by what its
units add (three outputs and two inputs on n1 and on n2, one of each on the output node), so every node keeps its
total capacitance (`doc/failures/filter-drawn-unit-capacitance.md`). The schematic unit in run R1 shows what the
smaller capacitors alone would do.

| Figure (filter, thd and stability with the unit's netlist named) | R0 schematic | R0 merged | R1 merged | R1 schematic |
|---|---|---|---|---|
| fc at ss_cold, -20 / 27 / 85 C | 94.99 / 97.12 / 94.88 MHz | 91.51 / 93.54 / 91.40 MHz | 94.99 / 97.11 / 94.90 MHz | 98.68 / 101.05 / 98.58 MHz |
| rejection at ss_cold, -20 / 27 / 85 C | 34.18 / 33.41 / 33.25 dB | 35.35 / 34.58 / 34.39 dB | 34.12 / 33.37 / 33.21 dB | 32.89 / 32.14 / 32.03 dB |
| fc at ff_hot, -20 / 27 / 85 C | 140.77 / 140.15 / 135.49 MHz | 135.45 / 134.87 / 130.43 MHz | 140.05 / 139.43 / 134.85 MHz | 145.69 / 145.08 / 140.27 MHz |
| rejection at ff_hot, -20 / 27 / 85 C | 23.08 / 23.18 / 23.78 dB | 24.20 / 24.31 / 24.91 dB | 23.15 / 23.26 / 23.87 dB | 21.98 / 22.09 / 22.71 dB |
| thd at tt, ss_cold | -42.62, -41.45 dBc | -42.35, -41.26 dBc | -42.50, -41.09 dBc | -42.79, -41.33 dBc |
| cmfb_stability at tt | 58.44 deg | 59.32 deg | 58.76 deg | 57.90 deg |
| untrimmed offset of the cal bench at tt | 0.408 mV | 0.408 mV | 0.408 mV | 0.408 mV |

With the re-centred capacitors fc keeps 1.15 MHz to its lower limit at ss_cold and 85 C, and the rejection keeps
1.15 dB at ff_hot and -20 C, where the schematic unit kept 1.13 MHz and 1.08 dB. Both margins grew a little
because the extracted wiring does not follow the capacitor corners. In both runs every figure of the merged
netlist agreed with the per-finger one to within 0.0001 of its printed value. The
schematic unit with the re-centred capacitors would miss the rejection row at ff_hot, so the capacitors are sized
for the drawn unit only. Without mismatch the untrimmed offset is the same on every netlist
to within 0.001 mV.

| CPU of one run (R1) | Schematic | Per-finger | Merged |
|---|---|---|---|
| filter at ss_cold, ff_hot | 16.2, 13.6 s | 24.4, 25.2 s | 16.3, 18.8 s |
| thd at tt, ss_cold | 126.7, 128.6 s | 307.1, 299.2 s | 138.6, 121.9 s |
| stability at tt | 30.2 s | 62.0 s | 34.7 s |
| cal at tt, no mismatch | 175.3 s | 418.0 s | 183.2 s |

The runs shared the 8-core machine with up to seven others, so the CPU figures compare netlists within the same
run only.

### Cost

The three benches below were timed on one 8-core machine in one session (2026-12-22) as `signoff sim
signoff/hamsub.toml BENCH --corner CORNER -j 1` under `/usr/bin/time -v`, user plus system CPU of signoff and its
children. Run U0 timed commit b67a263 alone, three commands together, before the unit was drawn, while other
builds ran beside them. In run U1 the same commands on commit b67a263 (before) and on commit fb77475 (after, the
drawn unit merged and the capacitors re-centred) ran side by side, six at a time on a machine that was otherwise idle but for a 15-second test run.

| Bench | U0 before | U1 before | U1 after | After / before, U1 |
|---|---|---|---|---|
| filter at ss_cold | 16.8 s | 13.0 s | 14.1 s | 1.08 |
| thd at tt | 129.6 s | 135.2 s | 141.1 s | 1.04 |
| path at tt | 544.8 s | 555.8 s | 556.5 s | 1.00 |
| total | 691.1 s | 704.1 s | 711.7 s | **1.01** |

The drawn unit costs about one percent more CPU on these benches, because the merged netlist holds as many MOS
instances as the schematic and adds only the 46 wiring capacitors of each unit. The path at tt gave the same 128
codes on both (sndr 23.51 dB, power 24.035 mW), and thd at tt read -42.50 dBc against -42.62 dBc.

## Drawn trim DAC

The trim DAC steers 31 unit sinks in binary groups, and a half unit, between outp and outn. One code moves one
unit from outp to outn, so the step at the flash input is two units over the conductance of the flash node. That
conductance is the filter's output gm, 2.56 mS a side at tt, 2.15 mS at ss_cold and 2.84 mS at ff_hot, and it
follows 1/R of the constant-gm rppd resistor in the filter's bias. The unit current therefore comes from a
reference loop that follows 1/R too: a five-transistor OTA drives a PMOS pair so that vref (vrefn, 0.706 V) stands
across a 51 kohm rppd resistor of seven series segments, and the pair's second device copies the resistor's
current into the five reference diodes, so each unit carries a fifth of it (2.6 to 3.0 uA over the corners). The
10 uA on ibias only biases the OTA. The loop is compensated by a 0.6 pF Miller capacitor with a 6.5 kohm nulling
resistor. The resistor is sized for 2.13 mV a step at ff_hot, the corner with the highest conductance.

| Corner | Span, 00000 to 11111 | Mean step | Loop unity gain | Loop phase margin |
|---|---|---|---|---|
| tt | 67.6 mV (+-33.8 mV) | 2.181 mV | 17.0 MHz | 73.1 deg |
| ss_cold | 74.6 mV (+-37.3 mV) | 2.407 mV | 17.3 MHz | 76.6 deg |
| ff_hot | 65.9 mV (+-33.0 mV) | 2.127 mV | 16.3 MHz | 70.7 deg |

The figures come from the bench `benches/trim_span.sp` in run CI, with the array, the transconductor units and the
trim DAC extracted. It builds the front end as the top level wires it: the mixer with a 50 ohm source a side at
the termination's common mode, the LO held, the filter at bias code 100, the trim DAC and the array as the
filter's load, the trim controls through the top level's inverters, the references from 2 ohm sources, 20 uA into
the flash's bias and 10 uA into the DAC's. An .op at codes 00000, 10000 and 11111, with trim_half low, reads
outp - outn. The row trim_span holds the span to at least 62 mV (+-31 mV) at every corner, and the bench prints
the mean step beside it. The same bench drives the DAC's vref through its own 2 ohm source with an .ac source,
reads the loop's closed-loop response T from vref to the resistor, and takes the loop gain as T / (1 - T). The
row trimdac_loop holds its phase margin to at least 45 degrees. At the six crossed corners the span reads 64.3 to
75.9 mV, least at ff_wcs, and the margin 71.0 to 74.4 degrees (run X3 of `doc/crossed_corners.md`).

The start-up bench also prints trim_settle_ns, the time after the supply ramp at which the loop's resistor
voltage last lay outside 1 percent of its final value: 13.7, 0.1 and 14.7 ns at tt, ss_cold and ff_hot, and
11.5 and 12.5 ns at 1.08 V (tt, ff_hot). The loop has settled long before the filter, and before calibration can
start.

### Layout

`layout/hamsub_trimdac.py` draws hamsub_trimdac with the row drawer and reads every size from
`cells/hamsub_trimdac.spice`. The 31 unit sinks of the five bits, the half unit's two series devices and the five
reference diodes, all 1 um by 4 um, sit in one array of three rows of thirteen units. A dummy unit closes each
row at both ends, and a row of dummies runs below and above, so every unit sees the same neighbours. Each unit
row is one cell of the row drawer with its own routing channel (one metal 4 track a net) and no pmos row. The
map below is the script's own, top row first, with the half unit's upper device (drain tailh) as H, its lower
device (drain stackh) as S, the diodes as D and the one inner dummy as d.

| Row | Units, left to right |
|---|---|
| top | 4 3 D 4 1 4 H 4 3 4 D 2 3 |
| middle | 4 3 4 2 4 d 0 D 4 2 4 3 4 |
| bottom | 3 2 D 4 3 4 S 4 1 4 D 3 4 |

Bit 0 takes the centre, and every other bit and the half unit's pair is point-symmetric about it, so a linear
gradient moves no step. Five diodes and one dummy cannot both be symmetric, so the odd diode sits one column
right of the centre. That scales every bit alike and leaves the steps alone. The script prints each group's
centroid against the centre of the 39 places when it runs:

| Group | Units | Centroid, x and y |
|---|---|---|
| bit 4 | 16 | 0.0, 0.0 nm |
| bit 3 | 8 | 0.0, 0.0 nm |
| bit 2 | 4 | 0.0, 0.0 nm |
| bit 1 | 2 | 0.0, 0.0 nm |
| bit 0 | 1 | 0.0, 0.0 nm |
| half unit (H and S) | 2 | 0.0, 0.0 nm |
| reference diodes | 5 | +1207.0, 0.0 nm (a fifth of the 6.035 um column pitch) |

The twelve steering switches sit in one row below the array, with outp and outn on tracks of equal span about a
vss shield, and the 10 um by 10 um bias capacitor below the array's right end. Metal 5 columns left of the array
carry vss, tail4 to tail0, tailh and stackh between the unit rows and the switch row, and two columns on the right
carry iref and vss to the capacitor, whose top plate reaches the iref column through a top via. The reference
loop stands right of those columns: one row of the row drawer holds the OTA's bias, tail and input pair below and
its loads and the PMOS pair above in one n-well, a second row holds the reference resistor, folded in seven so
that its ends lie on opposite sides, and the nulling resistor, and the Miller capacitor sits on top. Five metal 5
columns join the rows and the capacitor (miller, force, ota_out, vss and vdd), and the iref track runs into the
iref column on metal 4. A substrate ring on vss surrounds the block, and an n-well ring on vdd surrounds that,
where the vdd column lands. The switch inputs and the outputs are labelled on metal 4 at the switch row's left
edge, ibias and vref on metal 4 at the reference row's left edge, vss on metal 5 and vdd on the well ring's metal
1. The DAC measures 177.8 um by 85.0 um (15119 um2, signoff's hamsub_trimdac.area_um2).

The switches of bits 2, 1 and 0 and of the half unit are drawn 1 um wide, because the row drawer needs 0.89 um of
finger for its source and drain bars (`doc/failures/trimdac-narrow-switches.md`).

### Step row

`signoff/hamsub_trimdac.toml` checks the DAC alone: DRC, LVS, extraction, the planted unit slip and the row
trimdac_step. Its bench `benches/trimdac.sp` feeds ibias with 10 uA and vref with 0.70625 V through 2 ohm, loads
each output with 390 ohm to vcm = 0.8 V, which stands for the flash node's 2.56 mS at tt, and puts 0.5 pF on each
output for the flash input. A .control loop sets each of the 32 codes, with the half unit off and then on, and
runs an .op for each. The mean step is the rise of outp - outn from code 0 to code 31 over 31. The row's figure
(trimdac.step_error) is the largest of the 31 code steps' errors and of the half step's error against half a mean
step, in mean steps, over all 32 codes. Its limit of 0.5 keeps every step positive, so the DAC stays monotonic, and
leaves the search no gap wider than 1.5 steps. The row draws 10 fixed-seed mismatch samples at each of tt,
ss_cold and ff_hot, so it lists its corners, and the bench also prints each bit and the half unit in mean units.
The fixed load does not follow the filter, so this bench's step (2.22, 1.97 and 2.48 mV without mismatch) is not
the path's: the trim_span bench gives that.

The planted fault `tests/faults/trimdac_unit_slip.patch` ties the drain of XMS3_8, one unit of bit 3, to tail2
in the script, so bit 3 draws seven units and bit 2 five. It is built with `make trimdac-gds` and caught by lvs.

### Merged netlist and mismatch

Every configuration names the DAC's merged netlist `build/merged/hamsub_trimdac.spice` through the `extracted`
key of its hamsub_trimdac cell (variables trimdac_layout and trimdac_netlist), and `make trimdac-netlist` writes
it as the array's is written. Every `signoff` command that simulates the DAC needs that netlist first, and every
make target that simulates it makes it. Magic's extraction holds 99 MOS instances, 37 of them dummies tied to
vss. The merge drops the dummies and joins the units of each bit, the five diodes and each device's fingers into
one instance each, so the 16 units of bit 4 become one instance with m = 16, and the netlist holds 28 MOS
instances, 8 rppd devices and 317 capacitors.

The kit's model scales the threshold and mobility spread of a merged instance with 1/sqrt(m w l), as for separate
units, but draws the width and length offsets once for the whole instance. For one unit at tt at the 2 uA of run K (gm/Id
of 8.56, from an .op of one unit diode) the threshold spread gives 1.67 percent of current, the mobility 0.25 percent
and the width and length offsets 0.40 and 0.05 percent, 1.74 percent in all. The bench divides by the mean step,
so a bit's figure in mean units carries its own error less the share of the whole. The table gives the sigma of
each bit over fixed-seed runs at tt on signoff's per-finger extraction and on the merged netlist, beside what the
model's spreads give for separate units and for one merged instance a bit.

| Run | What was run |
|---|---|
| K | `signoff sim signoff/hamsub_trimdac.toml trimdac --corner tt --samples 100 -j 1`, once with `-D trimdac_netlist=` (per-finger) and once without (merged), on commit 33dd00d, whose DAC took its unit current from ibias through the same array and diodes; the sigma is the one that signoff prints over the 100 samples |

| Bit | Units | Sigma per-finger (run K) | Sigma merged (run K) | Model, separate units | Model, one merged instance |
|---|---|---|---|---|---|
| 4 | 16 | 0.049 | 0.058 | 0.048 | 0.060 |
| 3 | 8 | 0.048 | 0.051 | 0.042 | 0.051 |
| 2 | 4 | 0.030 | 0.034 | 0.032 | 0.036 |
| 1 | 2 | 0.023 | 0.022 | 0.024 | 0.025 |
| 0 | 1 | 0.018 | 0.016 | 0.017 | 0.017 |
| half unit | 2 in series | 0.0066 | 0.0065 | | |

Sigmas are in mean units. The model's columns take the spreads above with each bit's share of the 31 units,
sigma = sqrt(n^2 (1 - n/31)^2 V(n) + sum over the other bits of n^2 (m/31)^2 V(m)), with V(n) the variance of a bit of
n units: 1.74 percent squared over n for separate units, and 1.69 percent squared over n plus 0.40 percent squared
for one merged instance. With 100 samples a sigma is known to about 7 percent. The first runs of 30 samples
(same commands with `--samples 30`) gave 0.058 / 0.059 on bit 4 and 0.044 / 0.051 on bit 3, per-finger / merged.

The merge raises the spread of bit 4 by about a quarter and of bit 3 by a fifth, because each bit's 16 or 8
units then share one width offset of 0.4 percent. The step at the MSB transition is bit 4 less bits 3 to 0, and
the steps at bit 3's transitions are bit 3 less the bits below, so a wider spread of the upper bits widens them,
and the merged netlist errs toward a larger step_error, the safe side for the row. Over run K the sigma of
step_error was 0.054 per-finger and 0.060 merged, and its worst of 100 samples 0.271 and 0.267, so at 100 samples
the difference in the worst sample is below the sampling spread. The merged netlist took 65 s of user CPU for the
100 samples and the per-finger one 186 s.

The per-finger and merged netlists of the present DAC were run side by side without mismatch: `signoff sim
signoff/hamsub_trimdac.toml trimdac --corner tt,ss_cold,ff_hot --samples 0` and `signoff sim signoff/hamsub.toml
trim_span --corner tt,ss_cold,ff_hot`, each once with `-D trimdac_netlist=` (per-finger) and once without
(merged). Every printed figure agreed to its last digit, among them step_error 0.09192 / 0.11858 / 0.06144, the
span 67.603 / 74.607 / 65.923 mV and the loop's phase margin 73.05 / 76.60 / 70.70 degrees (tt / ss_cold /
ff_hot).

## Calibration logic

`rtl/hamsub_cal.sv` holds the path's input shorted and the trim DAC at 10000, with its half unit off, while rst_n
is low. After release it waits 4 cycles and then searches the five trim bits from the MSB. Each bit is set, given
8 cycles to reach the flash, and judged on 4 decisions of comp_mid, which span exactly one period of the LO residue
(125 MHz at 500 MS/s). A bit is cleared on 3 or more high decisions, so a 2-2 tie keeps it. After bit 0 the short
is released, and 8 cycles later trim_half and cal_done rise together, 72 cycles after reset release. cal_sat marks
a final code of 00000 or 11111.

The search keeps the largest code at which comparator 8 still decides low, so it leaves the flash input between
zero and one trim step below the threshold. trim_half then moves the trim DAC's half unit (half a
unit current, two unit sinks in series) from outp to outn. That raises the flash input by half a step, in the same
direction as one more code, so the residual lies within half a step of zero, widened by the vote's dead band
where the LO residue is large and by half the band over which comparator 8 keeps its last decision.

| Port | Direction | Meaning |
|---|---|---|
| clk | in | 500 MHz sample clock |
| rst_n | in | active-low reset, from a synchroniser on clk |
| comp_mid | in | comparator 8 (t8) of the flash |
| trim[4:0] | out | trim DAC code, 10000 in reset |
| trim_half | out | trim DAC half unit, asserted with cal_done |
| cal_short | out | high while the input is shorted |
| cal_done | out | high once the search has ended |
| cal_sat | out | the final code sits at a rail |

The start wait and the settle time come from the settle bench (`benches/settle.sp`), which you run with
`make settle`. It holds the input at rest through 50 ohm with the LO and clock running, drives the trim bits, the
short and the half unit through kit buffers just after a clock edge, as the logic does, and loads the path with
the flash. The table gives how long the flash input takes to stay within 0.3 mV of its settled waveform. That
waveform is the last 8 ns before the next event, repeated backward, so the LO residue and the latches' kickback,
which repeat every 8 ns (four clock and three LO periods), are not counted as error.

| Event at the flash input (`make settle`, 2026-12-22, commit d4d9120, before the trim DAC's reference loop) | tt | ss_cold | ff_hot |
|---|---|---|---|
| Short closed and code 00000 to 10000 (the reset edge) | 9.50 ns | 12.99 ns | 7.80 ns |
| 16-code step | 9.69 ns | 13.46 ns | 7.88 ns |
| 8-code step | 6.13 ns | 12.48 ns | 5.16 ns |
| 1-code step | 4.31 ns | 6.03 ns | 3.17 ns |
| Half step | 1.14 ns | 1.46 ns | 0.97 ns |
| Trim step, half step | 1.558 mV, 0.776 mV | 1.851 mV, 0.933 mV | 1.402 mV, 0.693 mV |
| Level change when the short opens | below 0.01 mV | below 0.01 mV | below 0.01 mV |

The run has no mismatch, with the mixer, filter and trim DAC as schematics and the array as the merged extracted
netlist. Its three corners took 393 CPU seconds together. At tt the 8-code step's undershoot, 8 ns after the step,
peaks at 0.297 mV, just inside the criterion, so its time ends with the first swing. The 16-code step's
undershoot is twice as large (0.59 mV) and sets its time.

The largest step inside the search is 8 codes, because bit 3 is set at the edge where bit 4 may be cleared. At
ss_cold an 8-code step still reads 0.39 mV off at the sixth decision after it and at most 0.12 mV from the seventh
on, so the 8 settle cycles (16 ns) leave 3.5 ns over the 12.5 ns that it needs, and 2.5 ns over the 16-code step.
The first decision comes 12 cycles after release, and the shorted path needs 6.5 cycles after the reset edge at
ss_cold, so the 4 start cycles leave 5 cycles of margin even for a reset that ends at its first edge. The short
moves the flash input by less than 0.01 mV, so the cal bench reads the uncentred level on the released input over
edges 68 to 72, just before the half step, and the centred level over edges 76 to 80.

From 162 ns the input steps the flash input to about 6 mV below the centred level, ramps it to about 6 mV above
and back down, at about 0.8 mV a cycle, and the run ends at 230 ns. The residual is the
mean of comparator 8's rising and falling transition minus the zero-input level, as the flash bench reads its
thresholds, and half_step_mv and uncentred_mv are read the same way. The mean cancels the preamp's delay, the
ramp's increment and any memory of the comparator, to within half an increment. The bench prints both
transitions (residual_rising_mv and residual_falling_mv, from the centred level) and half their difference
(residual_lag_mv) beside residual_mv.

| Figure (array and transconductor units extracted, trim DAC schematic) | tt | ss_cold | ff_hot |
|---|---|---|---|
| residual_lag_mv, five samples (`signoff sim signoff/hamsub.toml cal --corner CORNER`, commit 1834ce7) | 0.67 to 0.70 | 1.21 to 1.69 | 0.84 to 1.22 |
| Comparator 8's band at held levels, no mismatch (`signoff sim signoff/hamsub.toml cal_memory --corner CORNER --samples 0`, commit e2b5207) | 0.41 | 2.04 | 0.82 |
| residual_lag_mv, five samples, trim DAC extracted too (the same command, commit c7d5d02) | 0.67 to 1.10 | 1.62 to 1.69 | 0.79 to 1.21 |

At tt the lag of most samples is the preamp's delay and half an increment, and the band without mismatch is one
step of the held levels. At ss_cold comparator 8 of the drawn array also holds its last decision over a band of
about 2 mV, because its latch does not resolve an input within about 1 mV of its threshold before the clock falls,
and the SR latch keeps its state. The search can then end up to half the band more than one step below the centre
of the band, and a rising ramp alone reads the top of the band. That made ss_cold samples 2 and 4 of the previous release's run CI
read 3.10 and 2.50 mV before the half step. Both ramps read them at 2.09 and 1.25 mV against steps of 1.84 and 2.22 mV.
The band itself is open. The failure note "Calibration: comparator memory offsets the centred residual" gives the
runs, which include the held-level benches cal_memory and comparator_memory and the cal bench with the LO held
(cal_lo_held), all outside CI.

`tb/hamsub_cal_tb.sv` checks the logic in Icarus Verilog around a model of the path (`tb/cal_path_model.sv`:
input offset, trim step, half step, the LO residue at a four-sample period and optional noise from a fixed seed).
Its 37 cases cover offsets across and beyond the trim range, the residue at twelve phases 30 degrees apart, a tie
in one vote and in every vote, resets in the middle of the search and the cycle count. Each case checks the
residual before the half step against one step and after it against half a step, and that trim_half follows
cal_done. It prints the number of failed cases for the row logic_bench. `tb/hamsub_cal_reset_tb.sv` drives reset
with the clock and comp_mid unknown or at either level and counts output bits that are X or Z, for the row
logic_reset.

`flow/run.sh` takes the logic through the kit's stock OpenROAD-flow-scripts flow at a 2.0 ns clock, repaired at
its slow and fast Liberty corners, and then times the routed design in OpenSTA one corner at a time with a 5
percent derate (1.05 late and 0.95 early on cells and nets). The platform has one nominal extraction rules file,
so the OpenRCX wiring is scaled by 1.1 at the slow corner and by 0.9 at the fast one. comp_mid arrives 0.5 ns
after the clock (0.2 ns for hold), and the outputs are timed as one-cycle paths with 0.5 ns outside and a 10 fF
load, although the trim DAC and the mixer's gates have at least 8 cycles to settle.

| Figure (run CI, routed logic) | Value |
|---|---|
| Worst setup slack, slow corner, derated | 0.275 ns |
| Worst hold slack, fast corner, derated | 0.091 ns |
| Detailed-routing violations | 0 |
| Cells, cell area | 126, 2043 um2 |
| Power at the typical corner, comp_mid toggling in half the cycles, rst_n held | 0.77 mW |

## Path bench

`benches/path.py` makes three runs at each corner before the model's block runs. A levelling run (mixer, filter,
trim DAC and flash, 74 ns) fits the flash input's tone over two of its periods after 40 ns and sets the RF level
for 300 mVpp there. The conversion run simulates the top cell for 423.5 ns: the 72-cycle calibration with the
tone present from the start, cosimulated hamsub_cal, and 128 codes from 4 cycles after cal_done. Its encoder is
logic that `benches/encoder_logic.py` writes from `cells/hamsub_encoder.spice`: each kit cell becomes the XSPICE
gates of its function, as the kit's Verilog model gives it, and each input pin on a port of the encoder leaves
its capacitance from the kit's Liberty (typical) on that port, with the netlist's wire load on clk, so the latches
and the clock drive the gates' load. The run records the fifteen decisions. The encoder run then drives the
encoder's 534 transistors with the recorded clock and decisions (piecewise linear, within 30 mV of the record),
from 4 cycles before the record over its first 16 codes. Their codes must equal the logic's, or the bench fails,
and their supply current over those codes is the encoder's share of the power row.

The encoder's transistors made almost half of the conversion run's CPU. Run E gives the evidence behind the split;
`make encoder-check` repeats the check over the whole record (bench path_check, outside CI).

| Run | What was run |
|---|---|
| K | `make encoder-check` on commit d0a1727, 2026-12-22, three corners side by side: the path bench with the encoder's transistors replayed over all 128 codes |
| E | the conversion deck that the path bench of commit 3002755 wrote at tt, run by hand with ngspice on one thread on 2026-12-22, three ways: as written, with the encoder's transistors; with the encoder as the logic above (its flip-flops then switching 130 ps after the clock, against 120 ps now); and with the encoder as its load only, followed by the encoder's transistors on the recorded decisions over all 128 codes |

| Figure (run E, tt) | Encoder's transistors in the run | Encoder as logic | Load, then the transistors replayed |
|---|---|---|---|
| 128 codes | | the same as the transistors' | the same as the transistors' |
| sndr, signal | 23.51 dB, -2.03 dBFS | 23.51 dB, -2.03 dBFS | 23.51 dB, -2.03 dBFS |
| power | 24.030 mW | 23.847 mW, without the encoder | 24.031 mW, of which the encoder 0.181 mW |
| CPU of the conversion run | 808.7 s | 428.5 s | 448.7 s |
| CPU of the encoder run | | | 378 s within 2 mV of the record, 200 s within 30 mV; 46 s over the first 32 codes within 30 mV |

In run K the encoder's transistors gave the logic's 128 codes at every corner. sndr read 23.51, 22.39 and 23.65 dB
at tt, ss_cold and ff_hot, as with the encoder's transistors in the conversion run (run CI of the previous release),
and the encoder drew 0.180, 0.136 and 0.232 mW over the whole record. Over the first 16 codes, as the path bench
takes it, it drew 0.187 mW at tt, 4 percent more, which moves the power row by 0.007 mW.

## Tuning mode

The filter's bias code (bias_code2..0) is static. It scales the mirror legs that bias every transconductor: a
fixed 4/8 leg and switched legs of 4/8, 2/8 and 1/8 of the unit current, so the codes run from 4/8 (000) to 11/8
(111) in eighths and code 100 is the unit current. Every row of the specification is judged at code 100. gm rises
at most as the square root of the current, so each step of the code moves fc by 3 to 15 percent. You can choose one code per
part, at 27 C, to bring fc nearest 125 MHz, and hold it over temperature.

`make tune` runs the tune bench (`benches/tune.sp`, the filter bench's circuit: mixer, filter on its extracted
units, trim DAC at mid code and the extracted array as load, .ac) over the eight codes at tt, ss_cold and ff_hot,
each at -20, 27 and 85 C, and `tools/tune.py` prints the table, the chosen codes and the window that they reach.
No row reads the bench, and CI does not run it. Run T below made this table, in fc (MHz) and rejection at 375 MHz
(dB), with the chosen code of each corner in bold.

| Run | What was run |
|---|---|
| T | `make tune` on commit 3bc093f, 2026-12-23, in the clone of run CI after run M (`signoff sim signoff/hamsub.toml tune --corner tt,ss_cold,ff_hot --at temp=-20,27,85 --samples 0 -j 3 --out build/tune`, then `python3 tools/tune.py --run build/tune`), array, transconductor units and trim DAC extracted, mixer and filter levels schematic; 272 s of CPU (user plus system of the whole make target, which also draws and extracts the three blocks) and 113 s of wall time, alone on the machine |

| Code | Current | tt -20 C | tt 27 C | tt 85 C | ss_cold -20 C | ss_cold 27 C | ss_cold 85 C | ff_hot -20 C | ff_hot 27 C | ff_hot 85 C |
|---|---|---|---|---|---|---|---|---|---|---|
| 000 | 4/8 | 76.6 / 39.4 | 79.5 / 38.6 | 79.8 / 38.3 | 61.4 / 45.9 | 64.7 / 44.5 | 65.8 / 43.6 | 92.4 / 33.6 | 94.8 / 33.2 | 93.7 / 33.4 |
| 001 | 5/8 | 88.0 / 35.8 | 90.5 / 35.1 | 90.1 / 35.1 | 71.1 / 42.1 | 74.1 / 40.8 | 74.6 / 40.2 | 106.7 / 30.2 | 107.5 / 30.0 | 105.5 / 30.3 |
| 010 | 6/8 | 98.1 / 32.9 | 100.4 / 32.4 | 99.3 / 32.5 | 79.8 / 38.9 | 82.5 / 37.9 | 82.2 / 37.5 | 118.6 / 27.4 | 118.9 / 27.3 | 115.9 / 27.8 |
| 011 | 7/8 | 107.6 / 30.4 | 109.5 / 30.1 | 107.7 / 30.3 | 87.6 / 36.3 | 90.2 / 35.4 | 89.0 / 35.2 | **129.6 / 25.1** | **129.3 / 25.2** | **125.5 / 25.7** |
| 100 | 8/8 | 116.4 / 28.4 | 118.0 / 28.1 | 115.3 / 28.4 | 94.8 / 34.2 | 97.1 / 33.4 | 95.0 / 33.2 | 139.8 / 23.2 | 138.9 / 23.3 | 134.2 / 23.9 |
| 101 | 9/8 | **124.9 / 26.6** | **126.1 / 26.4** | **122.5 / 26.7** | 101.7 / 32.2 | 103.6 / 31.6 | 100.3 / 31.5 | 149.5 / 21.5 | 148.0 / 21.7 | 142.5 / 22.3 |
| 110 | 10/8 | 133.0 / 25.0 | 133.6 / 24.9 | 129.0 / 25.2 | 108.1 / 30.5 | 109.7 / 30.0 | 104.6 / 30.0 | 158.6 / 20.0 | 156.4 / 20.3 | 150.1 / 20.9 |
| 111 | 11/8 | 140.7 / 23.5 | 140.7 / 23.5 | 134.8 / 23.8 | **114.2 / 29.0** | **115.5 / 28.5** | **107.6 / 28.7** | 167.2 / 18.7 | 164.3 / 19.0 | 157.0 / 19.6 |

Code 100 gives the figures of the fc and rejection rows in run CI to every printed digit. The chosen codes
are 101 at tt (126.1 MHz), 111 at ss_cold (115.5 MHz) and 011 at ff_hot (129.3 MHz). On them fc stays within
107.6 MHz (ss_cold, 85 C) and 129.6 MHz (ff_hot, -20 C), with at least 25.13 dB of rejection (ff_hot, -20 C). The
window of 125 MHz +-12 percent (110 to 140 MHz) with 22 dB of rejection is met everywhere except at ss_cold and
85 C, where the top code gives 107.6 MHz. There the filter runs out of headroom at 1.08 V, so more current no
longer raises fc, and wider legs (up to 15/8) reached no more than 108.7 MHz on the schematic trim DAC
(`doc/failures/filter-tuning-reach.md`). The legs are therefore unchanged. `doc/plots/tune_fc.png` shows the
table, and `make datasheet` gives the table and the plot from the recorded run (run T in the clone of run CI).

![fc against bias code](doc/plots/tune_fc.png)

### Linearity and the path on the chosen codes

The thd and path benches take the code as a parameter, and the path bench also the tone's bin of its 128-point
record: `--at bias_code=N` reaches a deck as `.param bias_code` and the path bench as SIGNOFF_BIAS_CODE, and
`--at tone_bin=B` (an odd bin) reaches the path bench as SIGNOFF_TONE_BIN. Without them both benches run at code
100 and bin 15 (58.59375 MHz), as every row does, and write the same decks as before. The levelling run uses the
same code and bin, so the flash sees 300 mVpp in each case. The model is fitted on code 100 at bin 15 only, so
with another code or bin the path bench prints no model_error_db, and `signoff sim` reports the model row as not
measured.

| Run | What was run |
|---|---|
| P | on commit a52a883, 2026-12-22, at most three at a time and beside other benches on the machine: `signoff sim signoff/hamsub.toml path --corner CORNER --samples 0` with `--at bias_code=7` (ss_cold) or `--at bias_code=3` (ff_hot) or neither, each with and without `--at tone_bin=31`, and `signoff sim signoff/hamsub.toml thd --corner CORNER --samples 0` with and without the same code; array and units extracted, mixer, filter levels, trim DAC and encoder schematic |

| Figure (run P) | ss_cold, 100 | ss_cold, 111 | ff_hot, 100 | ff_hot, 011 |
|---|---|---|---|---|
| thd_dbc, 30 MHz | -41.09 | -40.35 | -44.50 | -43.88 |
| sndr_db, bin 15 (58.59375 MHz) | 22.43 | 22.21 | 23.61 | 23.52 |
| signal_dbfs, bin 15 | -2.44 | -2.42 | -2.02 | -2.05 |
| flash_mvpp, bin 15 | 297.6 | 297.2 | 298.9 | 298.8 |
| rf_source_mvpp, bin 15 | 625.9 | 626.9 | 647.4 | 647.0 |
| power_mw, bin 15 | 16.39 | 19.20 | 35.29 | 32.76 |
| trim code and half step, bin 15 | 16, 1 | 16, 1 | 16, 1 | 16, 1 |
| sndr_db, bin 31 (121.09375 MHz) | 20.96 | 21.73 | 23.28 | 23.28 |
| signal_dbfs, bin 31 | -3.94 | -3.61 | -2.98 | -3.00 |
| flash_mvpp, bin 31 | 282.3 | 290.2 | 296.9 | 296.2 |
| rf_source_mvpp, bin 31 | 1321.2 | 944.9 | 806.6 | 856.5 |
| power_mw, bin 31 | 16.49 | 19.33 | 35.47 | 32.93 |
| trim code and half step, bin 31 | 15, 1 | 16, 1 | 16, 1 | 16, 1 |

On code 100 the runs give the figures of the previous release's run CI (sndr 22.43 and 23.61 dB, thd -41.1 and -44.5 dBc, power 16.4
and 35.3 mW, model_error_db 0.39 and 0.64 dB), so the default code and bin are unchanged. At ss_cold the top code
costs 0.74 dB of thd, 0.22 dB of sndr at bin 15 and 2.8 mW, and its figures stay inside the specification's
limits for thd, sndr and tone level. At bin 31 it needs 0.72 times the RF drive of code 100 for the same swing at
the flash, because fc moves from 97 to 115 MHz, and gives 0.77 dB more sndr. Note that at bin 31 on code 100 at
ss_cold the path reads 20.96 dB, below the 21 dB that the specification asks at bin 15. At ff_hot code 011 saves
2.5 mW and changes sndr by at most 0.09 dB. At bin 31 the flash's swing over the 128 codes falls short of the
levelling run's 300 mVpp by more as the RF drive grows (18 mVpp at 1321 mVpp of drive, 10 at 945, 3 to 4 at 807
and 857), and the cause of that shortfall was not separated.

The headroom at ss_cold is least when it is hot (see the tuning table above), so thd and the path at bin 15 were
also run there at 85 C (run P85: `signoff sim signoff/hamsub.toml BENCH --corner ss_cold --at temp=85 --at
bias_code=4,7 --samples 0` for thd and path, on commit f98c5fa, whose benches differ from run P's only in refusing a
bias code or tone bin that is not finite).

| Figure (run P85, ss_cold at 85 C) | 100 | 111 |
|---|---|---|
| thd_dbc, 30 MHz (output level) | -41.39 (297.0 mVpp) | -38.93 (290.3 mVpp) |
| sndr_db, bin 15 | 22.94 | 23.23 |
| signal_dbfs, bin 15 | -2.69 | -2.79 |
| flash_mvpp, bin 15 | 293.7 | 286.1 |
| rf_source_mvpp, bin 15 | 715.9 | 804.0 |
| power_mw, bin 15 | 20.60 | 24.36 |
| trim code and half step, bin 15 | 16, 1 | 16, 1 |

On code 111 at 85 C the filter's gain at 30 MHz is 1.1 dB lower than on code 100, so the thd bench's single
rescaling leaves the output at 290.3 mVpp, and thd is 2.5 dB worse (-38.93 dBc), still 8.9 dB inside the
specification's -30 dBc. The path needs 1.12 times the RF drive and gives 0.28 dB more sndr.

Each path run of run P took 437 to 511 s of CPU (user plus system under `/usr/bin/time -v`, the model's block
runs included on code 100) and each thd run 120 to 154 s. The two path runs of run P85 took 944 s together and the
two thd runs 239 s.

## Error model

`model/` describes the path by its fitted parameters: the mixer's conversion gain, the filter's real pole and
complex pair with a small delay, the preamp's pole, the fifteen thresholds, the DC offset at the flash input at
trim code 15 with the trim step and the half step, and the noise at the flash input. `benches/blocks.py` makes the block runs at
one corner (filter .ac and .noise through the mixer with the LO held, in two decks, since KLU gives the .ac
response to 1e-7 of Sparse in a fifth of the time but wrong .noise results; a 63 ns flash ramp over comparators 1, 8
and 15, a 60 ns offset run with the input shorted at trim codes 15 and 16 and then at 16 with the half unit flipped), and the path bench adds its own
levelling run for the mixer gain. The model fills the unmeasured thresholds from the ladder's fitted offset,
gain and bow, runs the binary search of the logic on its own offset and adds the half step, and quantises a coherent tone. Its noise is
an estimate from .noise, because ngspice has no periodic noise analysis and its devices are silent in transient.

The path bench prints model_error_db, the difference between the model's noiseless SNDR on the bench's own
128-sample record and the transistors' SNDR. `make model` fits the model at the three corners and prints the
long-record figures (8192 samples, 967 cycles), DNL, INL, the offset spur (the residual offset that the
reconstruction moves to the LO frequency) and the SNDR over 200 draws of comparator offsets with the sigma of
the last flash bench run.

## Using it

Two commands set up and run everything on a fresh machine:

| Command | What it does |
|---|---|
| `make tt` | runs the whole path at typical (calibration, then 128 codes of a 433.59375 MHz tone) and writes `build/plots/tt_spectrum.png` |
| `make test` | installs the Python packages, builds the cosimulated logic, runs the Python tests, then `signoff run` on every configuration in `signoff/`, and prints `signoff/pending` |

`make tt`, `make cal` and `make model` show the bench's own progress lines as signoff writes them to its log, and then signoff's verdict.

`make cal` runs the start-up calibration at typical and plots the trim code and the flash-input offset against
time (`build/plots/cal.png`).

`make flash-layout` draws the comparator array and its ladder into `build/layout/hamsub_flash.gds`, runs the
kit's DRC, LVS and extraction on it through `signoff run signoff/hamsub_flash.toml --only drc,lvs,pex`, and writes
a picture of it (`build/plots/flash_array.png`). `make flash-gds` only draws it. `make flash-netlist` draws it,
extracts it and writes the merged netlist `build/merged/hamsub_flash.spice` (see Merged netlist). Every `signoff`
command that simulates the flash needs that netlist first, and every make target that simulates the flash makes it.

`make crossed` runs the short benches at the crossed corners of `doc/crossed_corners.md`, outside CI.

| Command | What it does |
|---|---|
| `make flash-netlist` | draws the comparator array, extracts it with `signoff extract` and merges each device's fingers into `build/merged/hamsub_flash.spice` |
| `make gm-layout` | draws the transconductor unit, writes its merged netlist `build/merged/hamsub_gm.spice`, runs DRC, LVS and extraction on it and writes `build/plots/gm_unit.png` |
| `make gm-netlist` | draws the transconductor unit, extracts it with `signoff extract` and merges each device's fingers into `build/merged/hamsub_gm.spice` |
| `make trimdac-layout` | draws the trim DAC, writes its merged netlist `build/merged/hamsub_trimdac.spice`, runs DRC, LVS and extraction on it and writes `doc/plots/trimdac_layout.png` |
| `make trimdac-netlist` | draws the trim DAC, extracts it with `signoff extract` and merges each bit's units into `build/merged/hamsub_trimdac.spice` |
| `make compare-netlists` | runs the array's benches on the per-finger and the merged netlist and prints them side by side, outside CI |
| `make compare-gm` | runs the filter's benches on the unit's schematic, per-finger and merged netlists and prints them side by side, outside CI |
| `make logic` | runs the calibration testbench and the reset test of hamsub_cal in Icarus Verilog |
| `make flow` | takes hamsub_cal through the kit's OpenROAD flow and times the routed design |
| `make settle` | runs the settle bench at tt, ss_cold and ff_hot and prints how fast the shorted path settles after reset and trim steps |
| `make encoder-check` | runs the path at tt, ss_cold and ff_hot with the encoder's transistors replayed over all 128 codes (bench path_check), which must give the logic's codes, and prints SNDR and power |
| `make model` | runs the model's block simulations at tt, ss_cold and ff_hot and prints the model's figures at each |
| `make pole` | fits the filter's poles at tt as the model does and holds them within 5 percent of their nominal |
| `make tune` | runs the filter over the eight bias codes at tt, ss_cold and ff_hot and at -20, 27 and 85 C (bench tune, outside CI) and prints fc and rejection, each corner's chosen code and the window that they reach |
| `make datasheet` | writes `doc/datasheet.md` and its plots from the last `signoff run`, `make model` and `make tune` |

The project needs these tools on the machine: `signoff` (the sign-off command), ngspice 45 with XSPICE and KLU,
Verilator, Icarus Verilog 13, Yosys and OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, KLayout 0.30 with the IHP kit's PCell library under `$PDK_ROOT`, GNU make and Python 3.11. `signoff run` ends with one verdict line, and only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Ports

| Port | Direction | Level |
|---|---|---|
| rfp, rfn | in | RF, 100 ohm differential termination to vcm, about 250 mVpp at the pins |
| lop, lon | in | complementary 375 MHz LO, 0 to vdd |
| clk | in | 500 MHz sample clock, 0 to vdd |
| vrefp, vrefn | in | 0.89375 V and 0.70625 V from sources of at most 2 ohm; vrefn also sets the trim DAC's unit current |
| ibias_flash | in | 20 uA into the flash bias diode |
| ibias_trim | in | 10 uA into the bias diode of the trim DAC's reference loop |
| bias_code2..0 | in | filter bias code, 100 nominal, chosen once per part in the tuning mode |
| trim4..0, trim_half, cal_short | in | from hamsub_cal |
| rst_n | in | encoder and calibration reset, active low |
| d3..d0 | out | offset-binary code, two clocks after the decision (Gray code in the first rank) |
| comp_mid | out | comparator 8 (mid-scale), to hamsub_cal |
| vdd, vss | supply | 1.08 to 1.32 V |

The top cell `cells/hamsub.spice` takes two bias currents, one for the flash and one for the trim DAC, because
each mirrors its own bias diode. The trim DAC's unit current does not follow ibias_trim, which only biases the
OTA of its reference loop: it is vrefn over an rppd resistor, so it tracks the filter's gm. It makes trimb4..0, trim_halfb and cal_shortb with sg13g2 inverters.

## Files

| Folder | Contents |
|---|---|
| cells/ | one block a file: hamsub_mixer, hamsub_filter (with hamsub_filter_core, hamsub_gm and hamsub_cmfb), hamsub_trimdac, hamsub_flash (with hamsub_ladder and hamsub_comparator), hamsub_encoder, and the top hamsub |
| layout/ | the KLayout scripts hamsub_flash.py, which draws the comparator array and its ladder, hamsub_gm.py, which draws the transconductor unit, hamsub_trimdac.py, which draws the trim DAC, and rows.py, the row drawer that all three use |
| rtl/ | hamsub_cal.sv, its cosimulation wrapper and build rules |
| tb/ | the calibration testbench with its model of the path, and the reset test |
| flow/ | the OpenROAD flow script, configuration and constraints of hamsub_cal |
| benches/ | the ngspice decks, the path bench, the model's block runs, simulation.py, which both of those use, and encoder_logic.py, the encoder as logic for the path bench |
| measure/ | Python measurements: spectrum, thresholds, residual offset |
| model/ | the error model of the path |
| tests/ | pytest tests of the measurements, the model, the finger merge, the log follower, the tuning table and the path bench's code and bin, the encoder's logic (through the encoder bench's 256 cases in ngspice) and the path bench's replayed waveforms; faults/, the planted test bugs |
| signoff/ | the configurations that CI runs (hamsub.toml for the path, hamsub_flash.toml for the drawn array, hamsub_gm.toml for the drawn transconductor, hamsub_trimdac.toml for the drawn trim DAC), the copy of the locked limits, the pending list |
| corners/ | crossed.toml, the crossed corners, which `make crossed` runs outside CI |
| tools/ | plots of the spectrum, the calibration, the layout and fc against bias code, the datasheet writer, tune.py, which tabulates the tune bench and chooses each corner's code, the finger merge of the drawn blocks' netlists and their side-by-side check, and follow.py, which shows a bench's log while `signoff sim` runs |
| doc/ | design review, crossed corners, notes on design failures, plots |

## Run time

Time of each bench's runs in run CI, from the file times of its run folders (ngspice on one thread, KLU), with up
to eight runs sharing the 8 cores. The array, the transconductor units and the trim DAC are simulated through their
merged netlists.

| Bench | Time of one run | Runs in CI |
|---|---|---|
| path (levelling run, whole path with 72-cycle calibration, 423.5 ns, the encoder's transistors over 16 codes, and the model's block runs) | 8.6 to 8.9 min | 3 corners |
| cal (calibration and the rising and falling residual ramp, 230 ns) | 2.7 to 3.2 min a sample | 5 samples at 3 corners |
| flash (rising and falling ramp across all fifteen thresholds, 483.5 ns) | 3.2 to 3.6 min a sample | 12 samples at tt |
| thd (two 70 ns runs, levelled) | 1.9 min | 3 corners |
| encoder (212 words, one a clock) | 2.5 min | tt |
| flow (synthesis to routing of hamsub_cal, two cores) | 2.6 min | once |
| filter (.ac at three temperatures), stability, startup, preamp, gm | under 0.5 min each | 3 corners |
| trimdac (.op at 64 settings) | 3 to 8 s a sample | 10 samples at 3 corners |
| trim_span (.op at 3 codes and .ac of the reference loop) | under 0.5 min | 3 corners |
| logic, reset (Icarus) | seconds | once |
| the faults of hamsub.toml, hamsub_flash.toml, hamsub_gm.toml and hamsub_trimdac.toml | 70 s, 9 s, 4 s and 5 s of wall time | once |

Run CI took 1212 s (20.2 min) of wall time, alone on the machine, with 8055 s of CPU (user plus system). `signoff
run signoff/hamsub.toml` took 1036 s for its rows, most of it the three path runs, which run side by side with the
calibration and flash samples. The CPU of the benches that the drawn transconductor touches is under Drawn
transconductor (run U1, one percent more).

The three benches that make up most of CI's work were measured before and after the changes of the previous release, on
one 8-core machine in one earlier session (2026-12-22), each time with the before and after runs side by side:
`signoff sim signoff/hamsub.toml BENCH --corner tt -j 1` under `/usr/bin/time -v` (user plus system CPU of signoff
and its children), the path once and the cal and flash benches with two samples each, since signoff takes no
single sample; a sample is half of the two. Before is commit 0c4b070, after is commit 45b5854. In run C1 all six
commands ran together; in run C2 the two path runs ran with the two flash runs and then with the two cal runs, at
most four at a time.

| Bench, tt | C1 before | C1 after | C2 before | C2 after | After / before, C1 and C2 |
|---|---|---|---|---|---|
| path | 1810.2 s | 679.3 s | 1902.9 s | 634.4 s | 0.38, 0.33 |
| cal, one sample | 543.9 s | 251.2 s | 539.3 s | 230.1 s | 0.46, 0.43 |
| flash, one sample | 447.2 s | 266.1 s | 421.3 s | 245.4 s | 0.60, 0.58 |
| total | 2801.3 s | 1196.6 s | 2863.5 s | 1109.9 s | **0.43, 0.39** |

Weighted by the runs in CI (3 path runs, 15 cal and 12 flash samples) run C2 gives 18854 and 8300 CPU seconds,
0.44 of before. The same commands on commit 0c4b070 took 1376.9, 384.8 and 297.9 s in an earlier session on this
machine, so the machine ran the same work about 1.4 times slower in this one; that is why only runs of one session
are compared. What took the cost down: the merged netlist of the array (484 MOS instances against
1216 a finger each); the 72-cycle calibration, with the path's conversion run at 423.5 ns against 517 ns and the
cal run at 216 ns against 286 ns; in the path, the encoder as logic with its 534 transistors only on 16 codes
(808.7 against 428.5 s for the conversion run, run E under Path bench), a levelling run of 74 ns against 110 ns
and the model's .ac on KLU (3 s against 12 s). The flash bench's two ramps span +-180 mV in 483.5 ns, against a
rising ramp of 384 ns before, which the merged netlist more than pays for.
