# Filter common mode ran out of range, fast and hot at low supply

## Symptom

At the crossing of fast transistors, 85 C and 1.08 V with best-case passives
(`signoff sim corners/crossed.toml filter stability startup --corner
ff_hot_low_bcs`, schematic), the start-up testbench refused the run. The three
filter nodes settled at 0.721, 0.736 and 0.782 V instead of vcm (0.8 V). The
common-mode loops kept 2.3, 2.9 and 0.3 dB of DC loop gain against 13.6, 14.5
and 23.8 dB at tt, and the filter's DC gain fell from -2.2 to -4.1 dB. The
phase margin printed there (142.8 deg) is not a margin, because no loop has
gain to speak of. Every other crossing and every locked corner settled. The
same testbench at the locked corners with the supply at 1.08 V
(`signoff sim signoff/hamsub.toml startup --corner tt,ss_cold,ff_hot`, which
runs the row startup_low_supply) refused tt as well, with the nodes at 0.747,
0.756 and 0.772 V, and passed ss_cold (160.3 ns).

## Cause

The constant-gm core sets its current by the rppd resistor and the electron
mobility, so best-case resistors and high temperature both raise it. The tails
then draw more current than at any locked corner, while 1.08 V leaves the PMOS
loads only vdd - vcm = 0.28 V. At the operating point the main loads have 0.54 V
source-gate, the common-mode loads 0.61 V, and both sit at the edge of triode
with 0.35 V across them. The common-mode amplifier is almost fully steered and
cannot pull the nodes up further. The locked corners do not show it, because
ff_hot has 1.32 V and ss_cold has the low current of slow, cold devices. The
re-centred bias of the fc margin note raises the current by about 3 percent
and so moves the nodes a few millivolts further down. After it, the crossing of
slow transistors with best-case passives at 1.08 V and -20 C (ss_cold_low_bcs)
was refused too, with the nodes at 0.758, 0.765 and 0.775 V against 0.760, 0.767
and 0.774 V before, just past the testbench's 0.1 V guard on the three nodes'
summed error. At ff_hot_low_bcs the third loop then had -1.5 dB of DC gain,
so the stability testbench found no unity-gain point and failed.

## Fix

The common-mode loads now carry a quarter of the tail instead of 15 percent.
The loop's gain rises with that share, because the sense pairs run near weak
inversion and their transconductance follows their current. The changes are
listed below.

| Device | Before | After |
|---|---|---|
| hamsub_gm XM7, XM8 (main loads, l = 1.5 um) | 375 um | 525 um |
| hamsub_gm XM9, XM10 (common-mode loads, l = 0.5 um) | 20 um | 96 um |
| hamsub_cmfb XM7, XM8 (diode loads, l = 0.5 um) | 16.5 um | 48 um |
| hamsub_filter_core XMC1, XMC2 (l = 0.5 um) | 8 um | 24 um |
| hamsub_filter XMB3 (l = 1.5 um) | 187.5 um | 298 um |
| hamsub_filter XMB2 (l = 1.2 um) | 65 um | 63 um |
| hamsub_filter XR3 (w = 2 um) | 16.4 um | 15.0 um |

The common-mode loads mirror the diode loads of hamsub_cmfb twice, and XMC1
and XMC2 keep their share of the trim DAC current. The main loads are wider
than the 75 percent share alone needs. At 330 um they sat at the edge of
triode at ss_cold and 85 C with 0.28 V across them, and their output
conductance lowered the filter's DC gain and widened the fc spread across
corners. The wider loads run at a lower saturation voltage and stay
saturated there. XMB3 keeps the mirror ratio of 1.76. The wider loads also
raised the nodes above vcm at ff_hot and 1.32 V, towards the start-up
testbench's 0.1 V guard on the summed error, so XMB2 was trimmed down to
bring them back. XR3 then re-centres fc.

The cost is start-up time and phase margin. The wider loads add about 40 percent
to the gate area on vbp, so start-up at ff_hot and 1.08 V takes 189.1 ns
of the 200 ns allowed. The higher loop gain lowers the phase margin from
76.9 to 56.3 deg.

## Results

The locked corners come from `signoff sim signoff/hamsub.toml filter stability
startup --corner tt,ss_cold,ff_hot`, which runs the row startup_low_supply
too, and the crossings from `signoff sim corners/crossed.toml filter stability
startup --corner ff_hot_low_bcs,ss_cold_low_bcs`. All figures are from the
schematic with the drawn comparator array of commit a7e5796 as the filter's
load. fc and rejection are the extremes over the three locked corners at -20,
27 and 85 C. With the rebalanced array of commit c70488f, which loads the
filter a little more, the same locked-corner command gives a lowest fc of
94.92 MHz, a highest of 140.85 MHz, a lowest rejection of 23.08 dB and a lowest
phase margin of 56.7 deg, with the start-up figures unchanged.

| Figure | Before | After |
|---|---|---|
| f3db_mhz, lowest (ss_cold, 85 C) | 95.04 | 96.22 |
| f3db_mhz, highest (ff_hot, -20 C) | 141.62 | 143.25 |
| rej375_db, lowest (ff_hot, -20 C) | 22.81 | 22.91 |
| phase_margin_deg, lowest of the locked corners (ff_hot) | 76.9 | 56.3 |
| settle_ns, tt | 148.1 | 136.1 |
| settle_ns, ss_cold | 149.9 | 62.3 |
| settle_ns, ff_hot | 185.1 | 173.3 |
| settle_ns, tt at 1.08 V | refused | 148.3 |
| settle_ns, ff_hot at 1.08 V | refused | 189.1 |
| settle_ns, ff_hot_low_bcs | refused | 189.1 |
| settle_ns, ss_cold_low_bcs | refused | 90.3 |
| phase_margin_deg, ff_hot_low_bcs | no unity-gain point | 72.3 |
| phase_margin_deg, ss_cold_low_bcs | 84.8 | 60.3 |
