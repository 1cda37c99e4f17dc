# Filter corner frequency fell below its window on the drawn units

## Symptom

With the seven transconductor units simulated through the merged netlist of the drawn unit, and the node
capacitors of the schematic filter left as they were, fc at ss_cold and 85 C fell from 94.88 to 91.40 MHz, below
the row's 93.75 MHz, and fc at ss_cold and -20 C to 91.51 MHz. At ff_hot and -20 C it fell from 140.77 to
135.45 MHz, and the rejection rose from 23.08 to 24.20 dB. The figures come from `make compare-gm` on commit
96f78a3 (run R0 in the README, schematic and merged netlists of the unit, the array extracted in both).

## Cause

The drawn unit's wiring adds capacitance on each of its ports, which the schematic left out because hamsub_gm
had no estimated wire load. An .ac run of the unit alone at tt, with its outputs and then its inputs driven
differentially and the other ports held at their bias, reads 474.7 fF on each output of the merged netlist against
414.5 fF on the schematic, and 424.3 fF on each input against 396.4 fF. Nodes n1 and n2 each carry three unit
outputs and two unit inputs, so each gained about 236 fF, about a tenth of its capacitance, and the output node
gained 88 fF from one output and one input.

## Fix

Each node's cmim capacitors are reduced by what the drawn units add to it (XC4 and XC5 from 38 to 35.87 um a
side, XC6 and XC7 from 41.7 to 39.77 um, XC8 and XC9 from 20.8 to 19.34 um), so every node keeps its total
capacitance and the Butterworth ratios stay as they were. Run R1, the same on commit 705c51f, then gives fc of
94.90 MHz at ss_cold and 85 C and 23.15 dB of rejection at ff_hot and -20 C, so both ends keep at least the margin
that the schematic unit had (1.13 MHz and 1.08 dB). The extracted wiring does not follow the capacitor corners,
which is why both margins grew a little.
