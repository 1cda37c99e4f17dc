# Crossed corners

The locked corners move every parameter the same way: ss_cold has slow transistors, worst-case passives, 1.08 V
and -20 C, and ff_hot has fast transistors, best-case passives, 1.32 V and 85 C. A block can still fail where the
parameters part, for example fast transistors with slow passives, or fast and hot at the lowest supply. The crossed
corners test those cases on every bench, outside CI.

| Corner | Transistors | Passives (res, cap, hbt) | Supply | Temperature |
|---|---|---|---|---|
| ss_cold_low_bcs | ss | bcs | 1.08 V | -20 C |
| ff_hot_low_bcs | ff | bcs | 1.08 V | 85 C |
| ff_wcs | ff | wcs | 1.2 V | 27 C |
| ss_bcs | ss | bcs | 1.2 V | 27 C |
| sf | sf | typical | 1.2 V | 27 C |
| fs | fs | typical | 1.2 V | 27 C |
| ss_hot_low_wcs | ss | wcs | 1.08 V | 85 C |

The first six carry every bench with corners: filter, thd, stability, startup, preamp, flash, cal and encoder, and
the transconductor's gm and the trim DAC's step benches of their own configurations. At
sf and fs the NMOS tails and the PMOS loads of the filter part, so the common-mode loops must cover the difference.
The last corner runs only the whole path, in case the flash decision is slowest hot.

## Running them

`make crossed` runs `signoff run corners/crossed.toml`, which holds these corners and rows with the
specification's limits. The configuration lies outside `signoff/`, because CI runs every configuration there. fc
and rejection are judged at the crossing's own temperature. The flash and calibration rows have no samples, so
they judge the nominal circuit, and mismatch stays with the locked rows in `signoff/hamsub.toml`. The array, the
transconductor unit and the trim DAC are simulated through their merged netlists, so run `make flash-netlist
gm-netlist trimdac-netlist` first if you call signoff yourself. To run one
bench at one crossing, use for example

```
signoff sim corners/crossed.toml filter --corner sf --out build/crossed/sf
```

## Results

Run X2 is `make crossed` on commit 094ffdb (`signoff run corners/crossed.toml -j 8`, then
`python3 tools/crossed_table.py corners/crossed.toml build/signoff/crossed/spec/values.csv`, which prints the
table below), on the design before the trim DAC took its unit current from its reference loop: the comparator array, the transconductor units and the trim
DAC drawn and simulated through their merged extracted netlists, the mixer, the filter's levels and the encoder as
schematics, the cal bench reading both ramps. It took 4762 CPU seconds and 16.7 minutes on 8 cores, with nothing
else running but short tests. Each figure is followed by its margin, the distance to the nearer limit, and the last column gives
the least margin of each row. signoff ended SIGNOFF FAIL, because one run of the flash row gave no figure.

| Bench | Figure | Limit | ss_cold_low_bcs | ff_hot_low_bcs | ff_wcs | ss_bcs | sf | fs | ss_hot_low_wcs | Least margin |
|---|---|---|---|---|---|---|---|---|---|---|
| filter | f3db_mhz | 93.75 to 156.25 MHz | 117.2 (23.5) | 118.8 (25.1) | 111.3 (17.5) | 125.1 (31.1) | 117.1 (23.4) | 117.4 (23.7) |  | 17.5 at ff_wcs |
| filter | rej375_db | at least 22 dB | 27.86 (5.86) | 25.4 (3.4) | 29.47 (7.47) | 26.61 (4.61) | 28.13 (6.13) | 28.21 (6.21) |  | 3.4 at ff_hot_low_bcs |
| thd | thd_dbc | at most -30 dBc | -40.93 (10.9) | -38.43 (8.43) | -41.34 (11.3) | -42.13 (12.1) | -42.78 (12.8) | -42.64 (12.6) |  | 8.43 at ff_hot_low_bcs |
| stability | phase_margin_deg | at least 45 deg | 61.36 (16.4) | 73.03 (28) | 58.52 (13.5) | 58.11 (13.1) | 58.26 (13.3) | 59.19 (14.2) |  | 13.1 at ss_bcs |
| startup | settle_ns | at most 200 ns | 90.7 (109) | 189.1 (10.9) | 141.5 (58.5) | 134.7 (65.3) | 137.1 (62.9) | 135.9 (64.1) |  | 10.9 at ff_hot_low_bcs |
| flash | offset_mv | at most 4 mV | not measured | 1.000 (3.00) | 0.7153 (3.28) | 0.6319 (3.37) | 0.6557 (3.34) | 0.5949 (3.41) |  | 3.00 at ff_hot_low_bcs, five crossings |
| cal | residual_mv | at most 4 mV | 0.8633 (3.14) | 1.028 (2.97) | 0.7323 (3.27) | 0.6851 (3.31) | 0.7066 (3.29) | 0.7114 (3.29) |  | 2.97 at ff_hot_low_bcs |
| cal | cal_cycles | at most 256 cycles | 72 (184) | 72 (184) | 72 (184) | 72 (184) | 72 (184) | 72 (184) |  | 184 at ss_cold_low_bcs |
| preamp | pole_mhz | at least 170 MHz | 222.8 (52.8) | 229.9 (59.9) | 200.2 (30.2) | 201.4 (31.4) | 196.3 (26.3) | 203.2 (33.2) |  | 26.3 at sf |
| preamp | gain_end | at least 3 | 4.894 (1.89) | 3.156 (0.156) | 5.18 (2.18) | 5.041 (2.04) | 5.088 (2.09) | 5.218 (2.22) |  | 0.156 at ff_hot_low_bcs |
| encoder | encoder_error_lsb | at most 1 LSB | 1 (0) | 1 (0) | 1 (0) | 1 (0) | 1 (0) | 1 (0) |  | 0 at ss_cold_low_bcs |
| gm | gm_error_pct | at most 1 % | 0.1798 (0.82) | 0.2527 (0.747) | 0.2876 (0.712) | 0.2303 (0.77) | 0.2406 (0.759) | 0.2698 (0.73) |  | 0.712 at ff_wcs |
| trimdac | step_error | at most 0.5 | 0.1154 (0.385) | 0.08786 (0.412) | 0.08405 (0.416) | 0.09371 (0.406) | 0.0917 (0.408) | 0.08689 (0.413) |  | 0.385 at ss_cold_low_bcs |
| path | sndr_db | at least 21 dB |  |  |  |  |  |  | 22.86 (1.86) | 1.86 at ss_hot_low_wcs |
| path | signal_dbfs | -2.94 to -0.94 dBFS |  |  |  |  |  |  | -2.694 (0.246) | 0.246 at ss_hot_low_wcs |

The flash bench did not measure ss_cold_low_bcs. On the falling ramp the clock edge at 429.025 ns sampled
comparator 4 at -96.36 mV, so close to its threshold that its output read 0.524 V at the bench's read instant, 1.8
ns after the edge, and 0.491 V at 1.95 ns, and the bench refuses a level between the rails
(`doc/failures/flash-late-decision.md`, the same comparator and input level as in the previous run). signoff keeps
no figure of a row that has a failed run, so the five flash figures above are the offset_mv lines of the same
run's post logs (build/signoff/crossed/spec/flash/CORNER/post.log), written into the table by hand. The row is
listed in `signoff/pending`.

Every other figure meets its limit. The encoder figure of 1 LSB is the bound that a single bubble costs by design,
so it is met with no margin at every corner, as at tt. The low-supply crossings carry the thinnest margins: the end
comparators' preamp gain at ff_hot_low_bcs (3.16 against 3), and the filter's start-up (189.1 ns against 200 ns)
and rejection (25.4 dB against 22 dB) there. The cal residual now reads the mean of a rising and a falling ramp,
so the ramp's lag and the comparator's memory band no longer enter the reading itself (0.86 mV at
ss_cold_low_bcs, against 2.23 mV on the rising ramp alone in the previous run), while the memory's effect on where
the search ends stays in the figure (`doc/failures/cal-centring-memory.md`). The drawn trim DAC keeps its steps within 0.12 of a
mean step at every crossing, and the transconductor's gm within 0.29 percent, with its bias held at the tt
currents.

## Trim DAC span and reference loop

The rows trim_span and trimdac_loop joined the configuration with the trim DAC's reference loop (commit 211bd6a),
after run X2, and `make crossed` has not been run on that design. Run X3 is the trim_span bench alone at the six
crossings, `signoff sim corners/crossed.toml trim_span --corner ss_cold_low_bcs,ff_hot_low_bcs,ff_wcs,ss_bcs,sf,fs
-j 3`, on the drawn DAC, array and transconductor units extracted. The other figures of the table above were not
rerun on the new DAC.

| Figure | Limit | ss_cold_low_bcs | ff_hot_low_bcs | ff_wcs | ss_bcs | sf | fs |
|---|---|---|---|---|---|---|---|
| span_mv | at least 62 mV | 75.91 | 70.29 | 64.29 | 70.91 | 67.82 | 67.38 |
| step_mv | | 2.449 | 2.267 | 2.074 | 2.287 | 2.188 | 2.173 |
| loop_margin_deg | at least 45 deg | 72.9 | 71.0 | 74.4 | 71.9 | 73.3 | 72.8 |

ff_wcs keeps the least span, 2.3 mV over its limit. There the fast transistors lift the node conductance furthest
above the 1/R that the unit current follows.

