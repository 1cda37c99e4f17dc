# HAMSUB

HAMSUB is the in-phase path of the upper channel of a two-channel frequency-translating hybrid ADC, built as
transistor-level IP on IHP SG13G2 with sg13_lv devices at 1.2 V. A passive ring mixer driven by a 375 MHz LO
moves the 250 to 500 MHz band to baseband. A third-order Butterworth Gm-C lowpass at 125 MHz removes the sum
products, and a 4-bit flash converts the result at 500 MS/s. At power-up a binary search in SystemVerilog sets a
5-bit trim DAC at the flash input, which cancels the path offset and the mid-scale comparator offset.

The flash's fifteen comparators and its rppd ladder are drawn as one array by `layout/hamsub_flash.py` from the
kit's KLayout cells, and every bench simulates that array as extracted. The other blocks are schematics with
estimated wire loads.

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

Every figure comes from the schematic, because no block is drawn yet. "CI" is `bash .ci/run` on a clean clone of
commit 53ddf40. "CI, flash with gear" is the same on commit 645d1b1, after the flash deck moved to gear
integration (the earlier run lost one of its samples). Rows with samples draw fixed-seed mismatch. Power is a
row at tt only, so the corner figures are in parentheses. The runs are deterministic, so `signoff sim` gives
the same figures.

| Row | Limit | tt | ss_cold | ff_hot | Run |
|---|---|---|---|---|---|
| function_tt (path.sndr_db) | at least 21 dB, tt | 23.48 | | | CI |
| function (path.signal_dbfs) | -2.94 to -0.94 dBFS | -2.90 | -2.69 | -2.79 | CI |
| sndr (path.sndr_db) | at least 21 dB | 23.48 | 19.11, missed | 23.32 | CI |
| thd (thd.thd_dbc) | at most -30 dBc | -43.3 | -50.0 | -42.6 | CI |
| fc (filter.f3db_mhz) at -20, 27, 85 C | 93.75 to 156.25 MHz | 121.8, 124.4, 122.1 | 94.1, 97.9, 97.3 | 154.2, 155.2, 151.9 | CI |
| rejection (filter.rej375_db), lowest of the three temperatures | at least 22 dB | 28.0 | 33.7 | 22.23 | CI |
| comp_offset (flash.offset_mv), mean of 12 samples | at most 4 mV | 2.74 | | | CI, flash with gear |
| residual_offset (cal.residual_mv), worst of 5 samples | at most 4 mV | 1.87 | 1.70 | 0.34 | CI |
| cal_cycles (cal.cal_cycles) | at most 256 | 120 | 120 | 120 | CI |
| power (path.power_mw) | at most 28 mW, tt | 15.3 | (9.7) | (24.0) | CI |
| model (path.model_error_db) | at most 1.5 dB | not built | | | |
| cmfb_stability (stability.phase_margin_deg) | at least 45 deg | 78.3 | 83.8 | 75.6 | CI |
| startup (startup.settle_ns) | at most 200 ns | 143.3 | 165.3 | 188.1 | CI |
| logic_bench, logic_reset, flow_setup, flow_hold, flow_violations | | not built | | | |
| sndr_stretch | at least 23 dB | 23.48 | 19.11 | 23.32 | CI |
| comp_offset_stretch | at most 3 mV | 2.74 | | | CI, flash with gear |

Open rows and parts are listed in `signoff/pending`, which CI prints. The output spectrum at tt and a calibration
record are in `doc/plots/`. Each design failure met so far has a note in `doc/failures/` with its cause and its fix, or the fix still open,
and `doc/design_review.rst` keeps the review of the plan.

## Drawn array

`layout/hamsub_flash.py` draws hamsub_flash from the kit's nmos, pmos and rppd PCells. It reads the device
sizes from the schematic files in cells/, so a resized device needs no change to the script, while a new or
removed device must be placed in its row lists. Each comparator is one cell of three bands: an nmos row with
the tails, pairs, degeneration and load resistors and the StrongARM, a routing channel with one metal 4 track
a net, and a pmos row in one n-well. Device terminals reach their tracks on metal 3 from below and metal 5 from
above. The input and reference pairs are split in halves and placed ABBA between dummy fingers, and the latch is
mirrored about its clock device, with its pmos half on the same axis. Each differential pair of nets takes two
adjacent tracks of equal span, with vss between outp and outn.

The fifteen comparators sit in one column at one pitch beside a straight ladder of 32 rppd halves and two dummy
halves, so comparator i lies level with tap i, and taps i and 16 - i lie symmetric about the ladder's middle.
Tap i runs straight across to comparator i's refp, and tap 16 - i reaches its refn on its own metal 5 line. inp
and inn run as a pair on metal 5 between the ladder and the column, and vss, vdd, ibias and the buffered clock
run on metal 5 on the far side, with the bias diode and clock buffer at mid-height. Every port is labelled on
metal in the top cell. The array measures 221 um by 741 um.

## Using it

Two commands set up and run everything on a fresh machine:

| Command | What it does |
|---|---|
| `make tt` | runs the whole path at typical (calibration, then 128 codes of a 433.59375 MHz tone) and writes `build/plots/tt_spectrum.png` |
| `make test` | installs the Python packages, builds the cosimulated logic, runs the Python tests, then `signoff run` on every configuration in `signoff/`, and prints `signoff/pending` |

`make cal` runs the start-up calibration at typical and plots the trim code and the flash-input offset against
time (`build/plots/cal.png`).

`make flash-layout` draws the comparator array and its ladder into `build/layout/hamsub_flash.gds`, runs the
kit's DRC, LVS and extraction on it through `signoff run signoff/hamsub_flash.toml --only drc,lvs,pex`, and writes
a picture of it (`build/plots/flash_array.png`). `make flash-gds` only draws it; every `signoff` command that
simulates the flash needs that file first, and `make tt`, `make cal` and `make test` make it.

`make crossed` runs the short benches at the crossed corners of `doc/crossed_corners.md`, outside CI.

The project needs these tools on the machine: `signoff` (the sign-off command), ngspice 45 with XSPICE and KLU,
Verilator, KLayout 0.30 with the IHP kit's PCell library under `$PDK_ROOT`, GNU make and Python 3.11. `signoff run` ends with one verdict line, and only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Ports

| Port | Direction | Level |
|---|---|---|
| rfp, rfn | in | RF, 100 ohm differential termination to vcm, about 250 mVpp at the pins |
| lop, lon | in | complementary 375 MHz LO, 0 to vdd |
| clk | in | 500 MHz sample clock, 0 to vdd |
| vrefp, vrefn | in | 0.89375 V and 0.70625 V from sources of at most 2 ohm |
| ibias_flash | in | 20 uA into the flash bias diode |
| ibias_trim | in | 10 uA into the trim DAC bias diode |
| bias_code2..0 | in | filter bias code, 100 nominal |
| trim4..0, cal_short | in | from hamsub_cal |
| rst_n | in | encoder and calibration reset, active low |
| d3..d0 | out | offset-binary code, two clocks after the decision (Gray code in the first rank) |
| comp_mid | out | comparator 8 (mid-scale), to hamsub_cal |
| vdd, vss | supply | 1.08 to 1.32 V |

The top cell `cells/hamsub.spice` takes two bias currents, one for the flash and one for the trim DAC, because
each mirrors its own bias diode. It makes trimb4..0 and cal_shortb with sg13g2 inverters.

## Files

| Folder | Contents |
|---|---|
| cells/ | one block a file: hamsub_mixer, hamsub_filter (with hamsub_filter_core, hamsub_gm and hamsub_cmfb), hamsub_trimdac, hamsub_flash (with hamsub_ladder and hamsub_comparator), hamsub_encoder, and the top hamsub |
| layout/ | hamsub_flash.py, the KLayout script that draws the comparator array and its ladder |
| rtl/ | hamsub_cal.sv, its cosimulation wrapper and build rules |
| benches/ | the ngspice decks and the path bench |
| model/ | Python measurements: spectrum, thresholds, residual offset |
| tests/ | pytest tests of the measurements; faults/, the planted test bugs |
| signoff/ | configurations (hamsub.toml for the path, hamsub_flash.toml for the drawn array, crossed.toml for the crossed corners outside CI), the copy of the locked limits, the pending list |
| tools/ | plots of the spectrum, the calibration and the layout |
| doc/ | design review, crossed corners, notes on design failures, plots |

## Run time

CPU time of one run of each bench at tt on this machine (ngspice, one thread):

| Bench | CPU at tt | Runs in CI |
|---|---|---|
| path (levelling run and whole path, 549 ns) | 37.5 min | 3 corners |
| cal (calibration and residual ramp, 334 ns) | about 10 min a sample | 5 samples at 3 corners |
| flash (ramp across all fifteen thresholds, 384 ns) | about 4 min a sample | 12 samples at tt |
| thd (two 100 ns runs, levelled) | 6.0 min | 3 corners |
| filter (.ac at three temperatures) | 14 s | 3 corners |
| stability | 54 s | 3 corners |
| startup | 40 s | 3 corners |

The path time is from `signoff sim` at tt, thd from the same at tt, cal from a two-sample run at ss_cold and
ff_hot, and the rest from runs made while the blocks were designed (filter, stability and startup then ran at
gear and reltol=1e-4).

Every bench runs with trapezoidal integration at reltol=1e-3, which made the whole path 3.2 times faster than gear
at 1e-4 and moved its filter output by at most 0.4 mV on a 128 mV tone. Any XSPICE device (the cosimulated logic
and its bridges) makes ngspice cut the truncation error tolerance from 7 to 1 for the whole circuit, so the path
and calibration benches take about 60 percent more time points than the same circuit without the logic.

`bash .ci/run` on a clean clone of commit 645d1b1 took 67 minutes of wall time on 8 cores, 66.5 of them in the
spec check, and ended SIGNOFF OPEN. For its first 33 minutes it shared the machine with another full CI run, so a
run alone should take less. The three path runs and the fifteen calibration samples set its length.
