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

Not in the committed cell yet. A trial preamp traded gain for bandwidth: tails of about 180 uA, 400 ohm
degeneration, 16 um by 1.2 um fixed loads at 90 percent of the pair current, 16 um by 0.4 um common-mode loads,
31 kohm gain resistors and a 19 um2 reference pair whose length is trimmed for equal gm. It was measured on the
flash alone (a 58.59375 MHz, 300 mVpp tone, 128 codes; `.ac` with the clock low).

| Figure | Committed cell | Trial cell |
|---|---|---|
| Mid-scale gain and pole, tt | 5.8, 119 MHz | 3.9, 358 MHz |
| Mid-scale gain and pole, ss_cold | 6.2, 121 MHz | 5.6, 304 MHz |
| Gain at +-164 mV, tt | 5.1 | 3.6 |
| Gain at +-164 mV, ff_hot | 3.1 | 2.0 |
| Tone level, tt | -2.95 dBFS | -1.93 dBFS |
| Tone level, ss_cold | not run | -2.17 dBFS |
| comp_offset, mean of 12 samples at tt | 2.74 mV | 3.00 mV |
| Flash power, tt | 4.0 mW | 7.6 mW |

The trial was not adopted, because its gain at the end thresholds falls below 4 at tt and to 2 at ff_hot, and
its offset reaches the 3 mV stretch bar. It was not run in the path, cal or thd benches. The next preamp should
keep the bandwidth while holding the end gain at 4, for example with the same current and a smaller load
capacitance rather than a lower gain.

Note that the common-mode loads set the output level near vdd - Vtp. If the fixed loads take the whole tail
current, the common-mode loads turn off, the outputs rise into the supply and the gain collapses. Check the
common-mode load current at ff_hot and ss_cold after any change to the load or bias sizes.
