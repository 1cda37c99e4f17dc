# Codes held between 2 and 13 at ss_cold with the drawn array

## Symptom

With the Gray encoder, the new preamp and the extracted array, the path bench gives 23.14 dB at tt and 23.34 dB at
ff_hot but 17.28 dB at ss_cold (`signoff run signoff/hamsub.toml` in the work tree on the content of commit
1d9a5ea, run W of the README). The tone level there is -2.69 dBFS and the flash input carries 299.2 mVpp. Over the
128 codes the output never leaves 2 to 13: comparator 2 stays high at every trough and comparator 14 stays low at
every peak. At the clock edges the flash input reaches -152.9 and +145.8 mV, past both thresholds (-140.6 and
+140.6 mV), while at ff_hot, with the same input range, the codes reach 1 and 14. The clipped codes leave fit
errors of up to 1.9 LSB near the peaks and troughs, which costs about 6 dB.

## Cause

Not found yet. What is known:

- Statically the end comparators hold their thresholds inside the array at ss_cold. With the input at +-164 mV
  and the clock low, comparators 15 and 1 sit 6.7 mV (preamp output) from their decision, 1.3 mV at the input
  (a copy of the array preamp deck with the preamp outputs printed, not kept). Comparators 2 and 14 were not
  measured at their own thresholds.
- The preamp keeps a 212 MHz pole and 0.32 dB of tone loss at ss_cold (run P), so the peaks reach the latch at
  about 140.5 and -147.4 mV, only 0 and 7 mV past the thresholds of comparators 14 and 2.
- The schematic path at ss_cold with the same preamp and encoder gave 22.97 dB before the array was drawn.

The nominal extracted array at tt shows a systematic shift of about -1.4 mV with a slope along the column
(comparators 1 to 8 near -2.5 mV, 9 to 15 near -0.5 mV, flash bench, `doc/failures/flash-array-wiring.md`). A
dynamic offset of that kind that grows at ss_cold, or a decision that comes too late at the peak, would hold the
end comparators where the path shows them. The flash bench on the extracted array at ss_cold, nominal devices, is
the next run to make, followed by the path at ss_cold with t1 to t15 saved.

## Fix

Open. The row sndr stands on `signoff/pending` with this figure.
