# Filter common mode ran out of range, fast and hot at low supply

## Symptom

At the crossing of fast transistors, 85 C and 1.08 V with best-case passives
(`signoff sim signoff/crossed.toml filter stability startup --corner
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

Not made yet. Either the loads in hamsub_gm get more width for this current at
0.28 V, or the tail current stops rising with temperature at the fast corner.
Extra common-mode devices on nodes 1 and 2, each balanced by a tail-biased sink,
were tried and moved the nodes by less than 1 mV, because the sinks take back
at the operating point what the added devices give. The row startup_low_supply (start-up at tt and ff_hot with vdd = 1.08 V)
keeps this case in CI and stands on the pending list.
