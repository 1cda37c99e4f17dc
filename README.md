# HAMSUB

HAMSUB is the in-phase path of the upper channel of a two-channel frequency-translating hybrid ADC, built as
transistor-level IP on IHP SG13G2 with sg13_lv devices at 1.2 V. A passive ring mixer driven by a 375 MHz LO
moves the 250 to 500 MHz band to baseband. A third-order Butterworth Gm-C lowpass at 125 MHz removes the sum
products, and a 4-bit flash converts the result at 500 MS/s. At power-up a binary search in SystemVerilog sets a
5-bit trim DAC at the flash input, which cancels the path offset and the mid-scale comparator offset.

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

Figures from the runs named in the last column, all on the schematic (no block is drawn yet). "sim tt" is
`signoff sim signoff/hamsub.toml BENCH --corner tt`; "sim corners" adds `--corner ss_cold,ff_hot`. The
calibration and flash figures with samples draw fixed-seed mismatch.

| Row | Limit | tt | ss_cold | ff_hot | Run |
|---|---|---|---|---|---|
RESULTS_TABLE

Open rows and parts are listed in `signoff/pending`, which CI prints.

## Using it

Two commands set up and run everything on a fresh machine:

| Command | What it does |
|---|---|
| `make tt` | runs the whole path at typical (calibration, then 128 codes of a 433.59375 MHz tone) and writes `build/plots/tt_spectrum.png` |
| `make test` | installs the Python packages, builds the cosimulated logic, runs the Python tests, then `signoff run` on every configuration in `signoff/`, and prints `signoff/pending` |

`make cal` runs the start-up calibration at typical and plots the trim code and the flash-input offset against
time (`build/plots/cal.png`).

The project needs these tools on the machine: `signoff` (the sign-off command), ngspice 45 with XSPICE,
Verilator, GNU make and Python 3.11. `signoff run` ends with one verdict line, and only SIGNOFF PASS is signed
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
| d3..d0 | out | offset-binary code, one clock after the decision |
| comp_mid | out | comparator 8 (mid-scale), to hamsub_cal |
| vdd, vss | supply | 1.08 to 1.32 V |

The top cell `cells/hamsub.spice` takes two bias currents, one for the flash and one for the trim DAC, because
each mirrors its own bias diode. It makes trimb4..0 and cal_shortb with sg13g2 inverters.

## Files

| Folder | Contents |
|---|---|
| cells/ | one block a file: hamsub_mixer, hamsub_filter (with hamsub_gm and hamsub_cmfb), hamsub_trimdac, hamsub_flash (with hamsub_ladder and hamsub_comparator), hamsub_encoder, and the top hamsub |
| rtl/ | hamsub_cal.sv, its cosimulation wrapper and build rules |
| benches/ | the ngspice decks and the path bench |
| model/ | Python measurements: spectrum, thresholds, residual offset |
| tests/ | pytest tests of the measurements |
| signoff/ | configuration, the copy of the locked limits, the pending list |
| doc/ | design review, notes on design failures |

## Run time

CPU time of one run of each bench at tt on this machine (ngspice, one thread):

BENCH_TIMES

Every bench runs with trapezoidal integration at reltol=1e-3, which made the whole path 3.2 times faster than gear
at 1e-4 and moved its filter output by at most 0.4 mV on a 128 mV tone. Any XSPICE device (the cosimulated logic
and its bridges) makes ngspice cut the truncation error tolerance from 7 to 1 for the whole circuit, so the path
and calibration benches take about 60 percent more time points than the same circuit without the logic.

CI_TIME
