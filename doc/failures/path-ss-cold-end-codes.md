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

The decisions near a threshold come too late at ss_cold in the drawn array. The flash bench on the extracted
array at ss_cold with nominal devices (`signoff sim` of a copy of `signoff/hamsub_flash.toml` that carries the
flash bench, not kept) stopped in its post script, because 1.8 ns after the edge the output of the comparator at
its own threshold still sat between the rails. That happened at comparators 1, 2, 6, 7, 8, 9, 13 and 14, each in
the cycle where the ramp crossed its threshold, so a decision with an overdrive of about 1 mV takes more than
1.8 ns there, against 0.45 ns for the schematic comparator. In the path the tone is slowest at its peaks, where
comparators 14 and 2 see only 0 to 7 mV of overdrive after the preamp's 0.32 dB of tone loss, so their decisions
miss the next clock edge and the codes stop at 13 and 2. At tt and ff_hot the latch is fast enough.

The most likely cause is the wiring that the drawing adds to the latch: 32 fF on each decision node (decp,
decn), 15 fF on each mid node and 25 fF on the SR latch's qb, because each of these nets has its own
track across the channel and straps from both rows. Statically the end comparators hold their thresholds at
ss_cold (comparators 1 and 15 within 1.3 mV, a copy of the array preamp deck with the preamp outputs printed, not
kept), so the preamp is not the cause. The schematic path at ss_cold with the same preamp and encoder gave
22.97 dB.

The calibration at ss_cold shows the same slowness. Two of the five mismatch samples of the cal bench
(`signoff sim signoff/hamsub.toml cal --corner ss_cold --samples 2`) left 3.81 and 5.03 mV of residual offset
against the row's 4 mV, where the first cut, on the schematic, left at most 1.70 mV. The mid-scale comparator votes
and marks the transition with decisions of small overdrive, which come late there.

## Fix

Open. The latch and SR latch should be drawn as one compact group whose decision and mid nodes stay on short
metal 1 and 2 inside the nmos and pmos rows instead of channel tracks, and the decision time at ss_cold should be
checked on the extracted array before the path is run again. The row sndr stands on `signoff/pending` with this
figure, and residual_offset with its own.
