# End thresholds spread outward on the extracted array

## Symptom

On the rising and falling flash bench at tt without mismatch (`signoff sim signoff/hamsub.toml flash --corner tt
--samples 0`), the per-finger extracted array read 1.32 mV RMS against 0.59 mV for the schematic. The errors grew
with the distance from mid-scale, about 0.27 mV a step, from -1.65 mV at t1 to +2.30 mV at t15, and their mean was
+0.36 mV. The reference pair's length had been trimmed on the schematic, where the ends read +0.21 and +0.54 mV.

## Cause

The preamps do not cause it. A DC sweep of the array with the clock held low (a deck of the array alone, not kept)
puts every preamp's zero crossing at the same input on the schematic and on the extracted netlist, to within
0.1 uV. Both are slightly compressive (t15 crosses at 163.66 mV, 0.41 mV inside the ideal, most of it the drop
across the 2 ohm reference sources).

The error comes from kickback into the flash input. Within each clock cycle the extracted array pulls the input
toward mid-scale while the latches evaluate, by an amount that follows the number of comparators deciding high
less the number deciding low. The table gives the input's departure from a straight line between two edges in
the records of the rising-ramp runs below, 0.2 to 1.0 ns after the edge:

| Input level | Extracted, largest excursion in the high phase | Schematic, largest excursion in the high phase |
|---|---|---|
| -164 mV | +3.9 mV | +1.5 mV for about 0.2 ns |
| -100 mV | +2.5 mV | +1.0 mV |
| 0 mV | +0.3 mV | 0 mV |
| +100 mV | -2.2 mV | -0.9 mV |
| +164 mV | -3.6 mV | -1.4 mV |

The bench samples the input 50 ps after the edge, before the excursion, but a comparator close to its threshold
decides slowly and sees part of it. At t15 the other fourteen comparators pull the input down, so t15 switches late
on both ramps and reads high, and t1 reads low. In the extracted netlist inp and inn reach the latch only through
the preamp: each comparator couples inp to outn by 2.5 fF and inn to outp by 2.7 fF, mostly the input devices'
gate-drain overlap, and no latch node couples to them directly.

## Fix

The reference pair is lengthened from 2.2 um to 2.27 um, which lowers its transconductance against the input
pair's and moves the static end thresholds inward by about 1.9 mV (the DC sweep puts t15 at 161.7 mV, and at
160.9 mV for 2.3 um). That cancels the kickback's share at t1 and t15 at tt for the filter's output impedance
that the bench models (400 ohm and 3 pF a side). The area grows from 42 to 44 um2, and the flash power, the
preamp pole and its gains stay within 1 percent.

| Run, tt, no mismatch | RMS | t1 | t2 | t3 | t4 | t5 | t6 | t7 | t8 | t9 | t10 | t11 | t12 | t13 | t14 | t15 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| rising ramp, schematic, 2.2 um | 0.59 | 0.35 | 0.92 | -0.52 | 0.05 | 0.61 | -0.82 | -0.24 | 0.33 | 0.89 | -0.55 | -0.01 | 0.53 | 1.07 | -0.38 | 0.18 |
| rising ramp, extracted, 2.2 um | 2.01 | -1.64 | -0.83 | 0.00 | -1.19 | -0.35 | 0.47 | 1.29 | 2.11 | 0.90 | 1.70 | 2.52 | 3.34 | 2.16 | 2.98 | 3.80 |
| both ramps, schematic, 2.2 um | 0.59 | 0.21 | -0.73 | -0.17 | 0.38 | 0.94 | -0.01 | -0.94 | -0.38 | 0.19 | 0.76 | -0.19 | -1.13 | -0.58 | -0.02 | 0.54 |
| both ramps, extracted, 2.2 um | 1.32 | -1.65 | -0.82 | -1.52 | -0.69 | 0.14 | -0.56 | 0.26 | -0.45 | 0.36 | 1.18 | 2.00 | 1.31 | 2.15 | 1.47 | 2.30 |
| both ramps, extracted, 2.27 um | 0.57 | -0.13 | 0.69 | 0.00 | -0.68 | 0.14 | 0.96 | 0.26 | -0.45 | 0.36 | 1.17 | 0.48 | -0.21 | 0.63 | -0.05 | 0.77 |
| both ramps, schematic, 2.27 um | 1.51 | 1.71 | 2.27 | 1.33 | 0.38 | 0.94 | 1.49 | -0.94 | -0.38 | 0.19 | 0.76 | -1.69 | -1.13 | -0.58 | -3.02 | -2.46 |

Errors and RMS are in mV. The extracted rows are signoff's per-finger extraction.

The redrawn array crosses zero at DC at 161.75 mV for t15. With mismatch, the flash bench over the 12 locked
samples at tt (`signoff sim signoff/hamsub.toml flash --corner tt -j 2`) reads comp_offset at 2.75 mV, the samples
from 2.00 to 3.49 mV. The draws of a sample fall on other devices than in the runs before this change, so single
samples do not compare with earlier runs.

Three differences between the halves of the drawn comparator remain and may hold part of the +0.26 mV mean of the
extracted 2.27 um row. decp carries 29.87 fF and decn 30.07 fF, mostly because the q and qb tracks couple unequally to the
two decision tracks (about 0.6 mV by the latch balance rule of 3 mV a femtofarad). inp lies on the track beside
pbias and couples to it by 1.7 fF a comparator, inn by 0.16 fF. sourceinn lies beside sourcerefp and couples to it
by 7.8 fF, while sourceinp and sourcerefn couple by 0.05 fF.
