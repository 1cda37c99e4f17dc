# Crossed corners

The locked corners move every parameter the same way: ss_cold has slow transistors, worst-case passives, 1.08 V
and -20 C, and ff_hot has fast transistors, best-case passives, 1.32 V and 85 C. A block can still fail where the
parameters part, for example fast transistors with slow passives, or fast and hot at the lowest supply. The crossed
corners test those cases once on each block's shortest bench, outside CI.

| Corner | Transistors | Passives (res, cap, hbt) | Supply | Temperature |
|---|---|---|---|---|
| ss_cold_low_bcs | ss | bcs | 1.08 V | -20 C |
| ff_hot_low_bcs | ff | bcs | 1.08 V | 85 C |
| ff_wcs | ff | wcs | 1.2 V | 27 C |
| ss_bcs | ss | bcs | 1.2 V | 27 C |
| sf | sf | typical | 1.2 V | 27 C |
| fs | fs | typical | 1.2 V | 27 C |
| ss_hot_low_wcs | ss | wcs | 1.08 V | 85 C |

The first six carry the short benches. At sf and fs the NMOS tails and the PMOS loads of the filter part, so the
common-mode loops must cover the difference. The last corner runs only the whole path, in case the flash decision
is slowest hot.

## Running them

`make crossed` runs `signoff run corners/crossed.toml`, which holds these corners and rows with the
specification's limits. fc and rejection are judged at the crossing's own temperature. The flash and calibration
rows have no samples, so they judge the nominal circuit, and mismatch stays with the locked rows in
`signoff/hamsub.toml`. The flash is simulated as the drawn array, so run `make flash-gds` first if you call
signoff yourself. A whole run took about three CPU hours on the schematic flash, most of it the calibration
bench and the path. CI leaves this configuration out. To run one bench at one crossing, use for example

```
signoff sim signoff/crossed.toml filter --corner sf --out build/crossed/sf
```

## Results

The two low-supply crossings failed in the first runs (below) and were run again once the filter's loads were
widened for 1.08 V (`doc/failures/filter-low-supply-common-mode.md`). Run H is `signoff sim signoff/crossed.toml
filter stability startup --corner ff_hot_low_bcs,ss_cold_low_bcs` on the final filter cells with XR3 15.0 um
long and the drawn array of commit a7e5796 as the load, all schematic except the array.

| Bench | Figure | Limit | ss_cold_low_bcs | ff_hot_low_bcs | Run |
|---|---|---|---|---|---|
| filter | f3db_mhz | 93.75 to 156.25 MHz | 120.8 | 121.1 | H |
| filter | rej375_db | at least 22 dB | 27.48 | 25.20 | H |
| stability | phase_margin_deg | at least 45 deg | 60.3 | 72.3 | H |
| startup | settle_ns | at most 200 ns | 90.3 | 189.1 | H |

Both now meet every limit. The other four crossings and the thd, flash, calibration and path rows were not run
again after the filter change and the rebalanced array, nor after the calibration logic's start wait was cut to
16 cycles and the cal and path decks took gear integration with xtrtol.

The table below is from the earlier design: every
figure there is from the schematic, with the flash as schematic too (crossed.toml had no layout key then). The
comparator's preamp was being redesigned while these runs were made, so the flash input that loads the filter
differs between runs, and XR3 was 17.4 um long.

| Run | Command |
|---|---|
| S | `signoff sim signoff/crossed.toml filter stability startup` (all six crossings) |
| C | `signoff sim signoff/crossed.toml cal` (all six crossings) |
| T | `signoff sim signoff/crossed.toml thd flash` (all six crossings) |
| P | `signoff sim signoff/crossed.toml path --corner ss_hot_low_wcs` |
| L | `signoff sim signoff/hamsub.toml filter stability startup --corner tt,ss_cold,ff_hot` |

| Bench | Figure | Limit | ss_cold_low_bcs | ff_hot_low_bcs | ff_wcs | ss_bcs | sf | fs | Run |
|---|---|---|---|---|---|---|---|---|---|
| filter | f3db_mhz | 93.75 to 156.25 MHz | 124.3 | 123.2 | 115.1 | 132.8 | 122.9 | 122.6 | S |
| filter | rej375_db | at least 22 dB | 27.75 | 25.21 | 29.62 | 26.24 | 28.06 | 28.09 | S |
| stability | phase_margin_deg | at least 45 deg | 83.8 | failed | 77.6 | 76.6 | 76.2 | 79.1 | S |
| startup | settle_ns | at most 200 ns | refused | refused | 157.1 | 134.7 | 145.5 | 145.9 | S |
| thd | thd_dbc | at most -30 dBc | -40.2 | -42.8 | -40.7 | -41.4 | -41.3 | -42.3 | T |
| flash | offset_mv | at most 4 mV | 1.03 | 2.02 | 0.79 | 0.64 | 0.73 | 0.78 | T |
| cal | residual_mv | at most 4 mV | 1.20 | 1.02 | 1.25 | 1.27 | 1.26 | 1.26 | C |
| cal | cal_cycles | at most 256 | 120 | 120 | 120 | 120 | 120 | 120 | C |

In that earlier design every value met its limit except the two marked refused and the one marked failed.

At the slow hot corner (ss_hot_low_wcs) the whole path gave 22.74 dB of SNDR against at least 21 dB and
-2.49 dBFS of signal against -2.94 to -0.94 dBFS (run P, 28 CPU minutes). An earlier run on the first-cut
comparator and encoder gave 21.94 dB and -2.64 dBFS.

The filter misses at the two low-supply crossings with best-case passives. At ff_hot_low_bcs its three nodes settle
80, 64 and 15 mV below vcm, the third common-mode loop has no DC gain left (so the stability testbench finds no
unity-gain point), and the start-up testbench refuses the run. At ss_cold_low_bcs the nodes sit 42, 35 and 25 mV
low, just past the start-up testbench's 0.1 V guard on their summed error. The same happened at tt with the
supply at 1.08 V. The loads of the transconductors were then widened and the common-mode share raised from 15 to
25 percent (run H above), and the row startup_low_supply in `signoff/hamsub.toml` holds start-up at 1.08 V at tt
and ff_hot in CI.

## Filter margins

The fc row has a window of 156.25/93.75 = 1.67:1, and the rejection row binds the top end first, because at ff_hot
each percent of fc costs about 0.26 dB of rejection. The nominal bias is centred (XR3 of hamsub_filter) so that the
low end of fc and the rejection at the top end both keep some margin with the extracted comparator array as the
output node's load. The margins below are the lowest fc over the row's temperatures against 93.75 MHz, the highest
against 156.25 MHz, and the lowest rejection against 22 dB.

Run V is `signoff sim signoff/hamsub.toml filter --corner tt,ss_cold,ff_hot` on the content of commit c70488f, with
the filter as schematic, its loads widened for 1.08 V, XR3 15.0 um long and the flash as the extracted array.

| Corner | fc at -20, 27, 85 C (MHz) | Rejection at -20, 27, 85 C (dB) | Low end | High end | Rejection | Run |
|---|---|---|---|---|---|---|
| tt | 117.0, 118.5, 115.7 | 28.34, 28.07, 28.34 | 23.4 % | 24.2 % | 6.07 dB | V |
| ss_cold | 95.1, 97.2, 94.9 | 34.18, 33.41, 33.26 | 1.3 % | 37.8 % | 11.26 dB | V |
| ff_hot | 140.9, 140.2, 135.6 | 23.08, 23.18, 23.79 | 44.6 % | 9.9 % | 1.08 dB | V |

The earlier runs below show how the centring moved. Run E is `signoff sim signoff/hamsub.toml filter --corner tt,ss_cold,ff_hot`, with the filter as schematic and the
flash as the extracted array, XR3 16.4 um long. The drawn array loads the output node more than the 30 fF a side
that was first estimated, and with XR3 at 17.4 um it put fc at ss_cold and -20 C at 91.2 MHz, below the row.

| Corner | fc at -20, 27, 85 C (MHz) | Rejection at -20, 27, 85 C (dB) | Low end | High end | Rejection | Run |
|---|---|---|---|---|---|---|
| tt | 118.0, 119.3, 114.8 | 28.18, 27.85, 28.21 | 22.5 % | 23.7 % | 5.85 dB | E |
| ss_cold | 95.6, 98.0, 95.0 | 34.26, 33.44, 33.25 | 1.4 % | 37.3 % | 11.25 dB | E |
| ff_hot | 141.6, 141.1, 135.7 | 22.81, 22.87, 23.54 | 44.7 % | 9.4 % | 0.81 dB | E |

Before the array was drawn, with XR3 17.4 um long and the schematic flash, run L gave these figures, the last two
rows with 30 fF a side added to the output node:

| Corner | fc at -20, 27, 85 C (MHz) | Rejection at -20, 27, 85 C (dB) | Low end | High end | Rejection | Run |
|---|---|---|---|---|---|---|
| tt | 122.0, 123.1, 118.8 | 28.39, 28.02, 28.36 | 26.7 % | 21.2 % | 6.02 dB | L |
| ss_cold | 98.3, 100.9, 98.1 | 34.58, 33.69, 33.52 | 4.7 % | 35.5 % | 11.52 dB | L |
| ff_hot | 145.6, 145.2, 139.9 | 22.94, 22.97, 23.63 | 49.2 % | 6.8 % | 0.94 dB | L |
| ss_cold, 30 fF a side added | 97.7, 100.2, 97.5 | 34.70, 33.81, 33.63 | 3.9 % | 35.9 % | 11.63 dB | L with the load |
| ff_hot, 30 fF a side added | 144.7, 144.3, 139.0 | 23.04, 23.07, 23.73 | 48.3 % | 7.4 % | 1.04 dB | L with the load |

The rows with the added load come from a copy of the filter testbench with two 30 fF wire loads on outp and outn,
which was not kept. At the crossings, which run at their own temperature:

| Corner | fc (MHz) | Rejection (dB) | Low end | High end | Rejection | Run |
|---|---|---|---|---|---|---|
| ss_cold_low_bcs | 124.3 | 27.75 | 32.6 % | 20.5 % | 5.75 dB | S |
| ff_hot_low_bcs | 123.2 | 25.21 | 31.4 % | 21.1 % | 3.21 dB | S |
| ff_wcs | 115.1 | 29.62 | 22.7 % | 26.4 % | 7.62 dB | S |
| ss_bcs | 132.8 | 26.24 | 41.6 % | 15.0 % | 4.24 dB | S |
| sf | 122.9 | 28.06 | 31.1 % | 21.4 % | 6.06 dB | S |
| fs | 122.6 | 28.09 | 30.7 % | 21.6 % | 6.09 dB | S |

No crossing comes near the locked corners' extremes, so the spread is set by ss_cold and ff_hot. With 1.3
percent at the low end and 1.08 dB of rejection at the top (run V), the margins are thin, and the replica loop in
the failure note on the fc margin is the way to widen them.
