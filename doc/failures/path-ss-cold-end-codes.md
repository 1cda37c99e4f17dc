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

Made in three steps, each checked on the extracted array at ss_cold with comparator 8 driven through 10 ohm
from a clean differential step (a deck of the extracted array alone, not kept).

1. The clock buffer's output stage was 16u/8u, so clkbuf, which carries 0.45 pF of drawn spine and 0.25 pF of
   gates, rose in about 0.5 ns at ss_cold and the latches started late. It is now 64u/32u behind a 12u/6u
   first stage, and clkbuf rises in 0.1 ns.
2. The channel no longer puts the two decision nodes on adjacent tracks (10.8 fF between them), and the q and qb
   nodes of the SR latch no longer lie side by side. The SR latch's stacks and pull-ups were doubled.
3. The latch is drawn as an exact mirror image, which takes out a systematic offset of up to -5 mV that the
   reordered channel had introduced (`flash-latch-balance.md`).

A decision with 200 mV of overdrive at ss_cold now takes 0.69 ns from the clock edge to the output instead of
1.19 ns (0.47 ns on the schematic). Ramped in 0.25 mV steps, comparator 8 switches at -0.6 mV going down and
+1.4 mV going up at ss_cold, and no decision is left between the rails 1.8 ns after its edge. A stretched
evaluation phase was tried on the way and dropped (`flash-stretched-evaluation.md`).

The path at ss_cold (`signoff sim signoff/hamsub.toml path --corner ss_cold` on the content of commit c70488f,
extracted array) now gives 22.50 dB of SNDR at -2.51 dBFS. Its codes reach 1 and 13:

| Run | First codes after calibration | Range |
|---|---|---|
| before (run W of the README, commit 1d9a5ea) | 13 10 5 2 2 5 9 13 13 13 7 4 3 3 7 11 13 13 10 6 2 2 5 9 | 2 to 13 |
| after (commit c70488f) | 13 9 5 2 2 4 9 13 13 11 7 3 1 3 6 11 13 13 10 5 2 2 4 9 | 1 to 13 |

The residual offset at ss_cold over the same two samples as before (`signoff sim signoff/hamsub.toml cal
--corner ss_cold --samples 2`, commit c70488f) fell from 3.81 and 5.03 mV to 1.55 and 2.15 mV.
