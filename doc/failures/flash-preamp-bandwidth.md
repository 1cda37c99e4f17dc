# Tone reads 1 dB low at the flash

## Symptom

With the whole path at tt (schematic, `signoff sim signoff/hamsub.toml path --corner tt`), the flash input carries
299.6 mVpp differential at 58.59375 MHz, which should read about -1.9 dBFS. The codes read -2.90 dBFS, 0.04 dB
inside the function row's -2.94 dBFS limit. The flash bench also shows a +1.1 mV mean threshold shift on its
1 mV/ns ramp.

## Cause

The comparator preamp's output pole sits near 120 MHz at every corner. Each output node has a 45 kohm rppd load
against about 85 fF, most of it the drain capacitance of the wide PMOS loads (20 um fixed, 40 um common-mode) and
of the 42 um2 reference pair. At 58.6 MHz the StrongARM sees the input about 1.3 ns late and 0.89 times as
large, so the sampled tone loses 1 dB.

## Fix

A first trial traded gain for bandwidth (180 uA tails, 400 ohm degeneration, 31 kohm gain resistors, a 19 um2
reference pair). Measured on the flash alone it reached 358 MHz, but its gain at +-164 mV fell to 3.6 at tt and
2.0 at ff_hot, and comp_offset rose from 2.74 to 3.00 mV, so it was not adopted.

The adopted preamp keeps the gain and buys the bandwidth with current and a lighter output node:

- Each pair runs on a 210 uA tail (10 times the bias diode) with 300 ohm of degeneration, about 620 uS of
  effective transconductance against 390 uS before.
- The PMOS common-mode loads are gone. A common-mode loop (a 20 uA NMOS pair comparing the midpoint of the gain
  resistors with refp and refn) sets the current of the 48 um by 1.2 um fixed loads through their diode, so the
  output sits between 0.69 and 0.76 V at the three corners instead of at vdd - Vtp. The failure note on the latch common mode
  gives the reason.
- The input pair is 9.6 um by 1.04 um (10 um2) and the reference pair 19.2 um by 2.2 um (42 um2). The reference
  length is trimmed so that comparator 15 has no systematic threshold error at tt.
- The gain resistors are 23 kohm. With the pairs' output resistance they give a gain of about 5.5.
- The output wire loads are 20 fF and refp and refn carry 15 fF each, the drawn-array estimates.

The loop has 36 to 80 of DC gain and a phase margin of 47 to 50 degrees at a 100 to 130 MHz crossing, measured by
breaking it at the sense gate in a short deck of the comparator alone at each corner (not kept).

Preamp bench, schematic (`signoff sim signoff/hamsub.toml preamp --corner CORNER`). The committed cell was run
with 5 fF output wire loads, the adopted cell with 20 fF.

| Figure | Corner | Committed cell | Adopted cell |
|---|---|---|---|
| Gain, mid-scale | tt | 5.82 | 5.53 |
| | ss_cold | 6.19 | 5.57 |
| | ff_hot | 3.51 | 5.20 |
| Gain at +-164 mV | tt | 5.08 | 5.11 |
| | ss_cold | 4.69 | 5.13 |
| | ff_hot | 3.12 | 4.90 |
| Output pole | tt | 114 MHz | 201 MHz |
| | ss_cold | 114 MHz | 199 MHz |
| | ff_hot | 116 MHz | 208 MHz |
| Loss at 58.6 MHz | tt | 1.02 dB | 0.36 dB |
| | ss_cold | 1.01 dB | 0.36 dB |
| | ff_hot | 0.99 dB | 0.34 dB |
| Output common mode | tt | 0.75 V | 0.74 V |
| | ss_cold | 0.56 V | 0.69 V |
| | ff_hot | 0.94 V | 0.76 V |

Flash bench, schematic. The adopted cell was run with `signoff sim signoff/hamsub.toml flash --corner tt -j 4`
(12 fixed-seed samples, 68 CPU minutes). At the time the flash schematic carried no wire loads on its inputs,
clock and bias, because they had been taken out for the drawn array. The committed cell's figures are those
recorded above.

| Figure | Committed cell | Adopted cell |
|---|---|---|
| comp_offset, mean of 12 samples at tt | 2.74 mV | 2.88 mV (1.81 to 3.72) |
| Mean threshold error over all samples | +1.1 mV | +0.31 mV |
| flash_power_mw at tt | 4.0 mW | 8.59 mW (8.21 to 8.90) |

The preamp bench also times a 1 mV decision at mid-scale, from the clock pin to q, with the clock driven through
50 ohm. At ss_cold the adopted cell decides in 0.45 ns (0.21 ns at tt, 0.14 ns at ff_hot). The same deck with the
committed cell, run outside signoff with the kit's corner models and not kept, gave 0.77 ns (0.21 ns at tt,
0.12 ns at ff_hot). The StrongARM and SR latch were not changed. The speed-up comes from the higher latch input
common mode at ss_cold alone.

Without mismatch (`signoff sim signoff/hamsub.toml flash --corner CORNER --samples 0`, about 5 CPU minutes each)
the adopted array reads every threshold within 2.5 mV of ideal at the two extremes. The largest errors sit at
comparators 1 and 15 (ss_cold -1.5 and +2.1 mV, ff_hot +2.5 and -2.0 mV), where the reference length trimmed at tt
no longer matches the input pair exactly. offset_mv is 1.03 mV at ss_cold and 1.22 mV at ff_hot, and
flash_power_mw is 7.17 mW at ss_cold and 10.2 mW at ff_hot. The committed cell was not run there.

In the path bench at ss_cold (`signoff sim signoff/hamsub.toml path --corner ss_cold`, schematic, 30 CPU
minutes) the adopted cell gave 22.97 dB SNDR against 19.1 dB before, -2.14 dBFS for the tone and 14.0 mW in all.
The same bench at tt stopped with a timestep error (see the note on the path bench timestep at tt). The cal and
thd benches, the path at ff_hot and the extracted array were not run with the adopted cell.
