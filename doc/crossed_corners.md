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

The first six carry every bench with corners: filter, thd, stability, startup, preamp, flash, cal and encoder. At
sf and fs the NMOS tails and the PMOS loads of the filter part, so the common-mode loops must cover the difference.
The last corner runs only the whole path, in case the flash decision is slowest hot.

## Running them

`make crossed` runs `signoff run corners/crossed.toml`, which holds these corners and rows with the
specification's limits. The configuration lies outside `signoff/`, because CI runs every configuration there. fc
and rejection are judged at the crossing's own temperature. The flash and calibration rows have no samples, so
they judge the nominal circuit, and mismatch stays with the locked rows in `signoff/hamsub.toml`. The array is
simulated through its merged netlist, so run `make flash-netlist` first if you call signoff yourself. To run one
bench at one crossing, use for example

```
signoff sim corners/crossed.toml filter --corner sf --out build/crossed/sf
```

## Results

Run X is `signoff run corners/crossed.toml -j 5` on the content of commit e43fa9d (72-cycle calibration with the
half step, the rising and falling flash ramp, the reference pair at 2.27 um, the merged netlist of the drawn
array). It took 5633 CPU seconds and 30 minutes on 8 cores that it shared with up to five other simulations. The mixer,
filter, trim DAC and encoder are schematics, and the comparator array is extracted. The margin is the distance to
the nearer limit. The path, flash and cal benches have changed since run X, and it was not repeated:
the path bench now runs the encoder as logic with its transistors on 16 codes (README, Path bench), the flash
ramp spans +-180 mV instead of +-189 mV, and the cal run ramps up and back down and ends at 230 ns instead of
228 ns.

| Bench | Figure | Limit | ss_cold_low_bcs | ff_hot_low_bcs | ff_wcs | ss_bcs | sf | fs | Least margin |
|---|---|---|---|---|---|---|---|---|---|
| filter | f3db_mhz | 93.75 to 156.25 MHz | 118.5 | 119.6 | 111.4 | 126.7 | 117.8 | 118.3 | 17.6 at ff_wcs |
| filter | rej375_db | at least 22 dB | 27.64 | 25.34 | 29.59 | 26.35 | 28.10 | 28.13 | 3.34 at ff_hot_low_bcs |
| thd | thd_dbc | at most -30 dBc | -41.3 | -38.4 | -41.5 | -42.4 | -42.9 | -42.9 | 8.4 at ff_hot_low_bcs |
| stability | phase_margin_deg | at least 45 deg | 61.0 | 72.7 | 58.1 | 57.7 | 57.9 | 58.7 | 12.7 at ss_bcs |
| startup | settle_ns | at most 200 ns | 90.3 | 189.1 | 141.5 | 134.3 | 136.9 | 135.7 | 10.9 at ff_hot_low_bcs |
| preamp | pole_mhz | at least 170 MHz | 222.8 | 229.9 | 200.2 | 201.4 | 196.3 | 203.2 | 26.3 at sf |
| preamp | gain_end | at least 3 | 4.89 | 3.16 | 5.18 | 5.04 | 5.09 | 5.22 | 0.16 at ff_hot_low_bcs |
| flash | offset_mv | at most 4 mV | not measured | 1.00 | 0.72 | 0.63 | 0.65 | 0.59 | 3.00 at ff_hot_low_bcs |
| cal | residual_mv | at most 4 mV | 2.23 | 1.39 | 0.13 | 0.07 | 0.10 | 0.11 | 1.77 at ss_cold_low_bcs |
| cal | cal_cycles | at most 256 | 72 | 72 | 72 | 72 | 72 | 72 | 184 at every crossing |
| encoder | encoder_error_lsb | at most 1 LSB | 1 | 1 | 1 | 1 | 1 | 1 | 0 at every crossing |
| path | sndr_db | at least 21 dB | | | | | | | 1.81 at ss_hot_low_wcs (22.81) |
| path | signal_dbfs | -2.94 to -0.94 dBFS | | | | | | | 0.27 at ss_hot_low_wcs (-2.67) |

Every figure that was measured meets its limit. The flash bench did not measure ss_cold_low_bcs: at 447 ns, on
the falling ramp, comparator 4 was sampled so close to its threshold that its latch was still resolving when the
bench reads the decision, 1.8 ns after the edge, and the bench refuses a level between the rails
(`doc/failures/flash-late-decision.md`). The encoder figure of 1 LSB is the bound that a single bubble costs by
design, so it is met with no margin at every corner, as at tt. The two low-supply crossings carry the thinnest
margins: the end comparators' preamp gain at ff_hot_low_bcs (3.16 against 3), and the filter's start-up (189.1 ns
against 200 ns) and rejection (25.34 dB against 22 dB) there. The residual at ss_cold_low_bcs, 2.23 mV on the
nominal circuit, carries the comparator memory of `doc/failures/cal-centring-memory.md`.
