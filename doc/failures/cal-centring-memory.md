# Calibration: comparator memory offsets the centred residual

## Symptom

In run CI of the README's Results section (commit 2ebe4e1, array and transconductor units extracted) the cal
bench read the residual of ss_cold samples 2 and 4 before the half step (uncentred_mv) at 3.10 mV against a trim
step of 1.84 mV and at 2.50 mV against 2.22 mV. The search keeps the largest code at which comparator 8 still decides
low, so it should end between zero and one step below the threshold. The bench then read comparator 8 on a
rising ramp alone.

## Cause

Three effects can put a reading more than a step from the threshold: the comparator's memory (a decision that
depends on the decisions before it), the LO residue in the four votes of a bit, and the rising ramp's own lag
(the preamp's delay and the ramp's 0.64 mV increments). The runs below tell them apart. All ran on this
machine with the merged extracted array and the drawn transconductor units, the mixer and trim DAC as
schematics, at the locked seeds.

| Run | Command | Commit |
|---|---|---|
| B | `signoff sim signoff/hamsub.toml cal --corner CORNER -j 3` (rising ramp alone) | 40bbc70 |
| A | the same command with the rising and falling ramp | 1834ce7 |
| H | `signoff sim signoff/hamsub.toml cal_memory --corner ss_cold --samples 2`, and with `--samples 0` | a90912c, e2b5207 |
| S | `signoff sim signoff/hamsub.toml comparator_memory --corner ss_cold --samples 0` | e2b5207 |
| L | `signoff sim signoff/hamsub.toml cal_lo_held --corner ss_cold --samples 2` | e2b5207 |

The cal_memory bench keeps the cal bench's instances in their order, so each sample draws the same mismatch, but
drives the flash through 500 ohm a side from a source. It takes 15 levels 0.4 mV apart, each reached once from
6 mV above and once from 6 mV below, and holds each for three decisions. The comparator_memory bench does the
same to one schematic comparator. Their post prints the threshold seen from each side on the third decision,
and the band between them.

**The ramp's lag.** Read with both ramps (run A), the lag (half the difference of the rising and the falling
transition) is 1.21 to 1.69 mV in the ss_cold samples, 0.84 to 1.22 mV at ff_hot and 0.67 to 0.70 mV at tt. At
tt that is the preamp's delay (about 0.8 ns at 0.41 mV/ns) and half an increment, so these tt samples show no
memory. The mean of both transitions cancels all of
it, and sample 4's uncentred residual drops from 2.50 mV (run B) to 1.25 mV (run A), within its step of
2.22 mV. Sample 4's search ended where it should, and the rising ramp alone made it look a step off.

**The memory.** At ss_cold comparator 8 of the drawn array holds its last decision over a band of 2.04 mV
(run H):

| Run H, ss_cold | From above | From below | Band |
|---|---|---|---|
| no mismatch | -0.71 mV | 1.33 mV | 2.04 mV |
| sample 1 | 0.90 mV | 2.95 mV | 2.04 mV |
| sample 2 | 0.51 mV | 2.55 mV | 2.04 mV |
| one schematic comparator, no mismatch (run S) | 0.20 mV | 0.60 mV | 0.40 mV, one level step |

Without mismatch the same bench reads a band of 0.41 mV at tt (one level step) and 0.82 mV at ff_hot, and the
schematic comparator 0.40 and 0.41 mV (run S at each corner).

In sample 2 the centre of the band lies at 1.53 mV at the flash input. The bit 1 vote saw 1.39 mV, below that
centre, after the high decisions of bit 2, and decided high four times, so the search ended on code 10001 at
-0.36 mV. That is 1.89 mV below the centre against the step of 1.84 mV, one step within the levels' 0.2 mV
resolution. Read with both ramps (run A), sample 2's uncentred residual drops from 3.10 to 2.09 mV, within the
0.4 mV that half a ramp increment leaves to the mean. The rising ramp alone read the top of the
band, 1.0 mV above its centre, plus its own lag.

**The LO residue.** It plays no part. The four vote samples of every bit in the five ss_cold samples of run A
differ by at most 0.066 mV. With the LO held through the whole run and the ramp applied at DC (run L), sample 2
searched through the same codes with the same votes and read 2.08 mV uncentred against 2.09 mV, with a lag of
1.62 against 1.63 mV.

**Where the memory comes from.** Run H at ss_cold without mismatch records comparator 8's decision nodes. Of
the 30 decisions with the input inside the band, 19 left both decn and decp above 0.3 V when the clock fell, so
the NAND SR latch kept its last state. The node that fell in a decision also starts the next one up to 7.8 mV
below the other, because its precharge is not complete. The schematic comparator alone resolves every decision
within 0.7 mV of its threshold to below 0.05 V before the clock falls, with 0.1 mV between the nodes at the
edge. The drawn latch is slower: its extraction puts 8.3 fF between decn and decp and 4.0 fF from each
decision node to its mid node, which the schematic lacks. This is the slow regeneration near the threshold
that the note "Flash bench: a decision still resolving when it is read" describes, seen from the calibration.
At tt and ff_hot every decision near the threshold resolves before the clock falls, and the nodes start within
1.1 mV of each other, so the 0.82 mV band at ff_hot has another source, which was not found.

An equaliser across the decision nodes (a 1 um pmos gated by the clock, placed at the end of the pmos row, drc
and lvs clean in `make flash-layout`) was tried on commit e2b5207 and not kept. In run H without mismatch the
comparator then never turned high from below up to 4.0 mV while it turned low from above at 0.9 mV, 36 of 48
decisions near the threshold ended unresolved, and the nodes started every decision 7 mV apart from the
clock's feedthrough.

Stronger regeneration narrows the band but does not remove it. With the cross-coupled pairs at twice their
width (6 um nmos and 4 um pmos, in two fingers) and the decision nodes' precharge devices at 2 um, run H without
mismatch read a band of 1.23 mV, with 0.62 mV at most between the nodes at the edge and 7 of 36 decisions near
the threshold unresolved. The extraction then puts 4.2 fF between decn and decp. At three times the pairs'
width the band was 1.22 mV, with 4 of 37 unresolved. Both ran on commit e2b5207 with the change, drc and lvs
clean, and were not kept: they move the latch's kickback, which the reference pairs' length was trimmed
against, and they were not run through the flash, preamp and path benches.

## Fix

The cal bench now ramps the flash input up and back down, and the residual is the mean of the rising and the
falling transition minus the zero-input level, as the flash bench reads its thresholds. half_step_mv and
uncentred_mv are read the same way, and residual_lag_mv prints half the difference of the two transitions. The
run grows from 216 to 230 ns. The run B and run A commands were run side by side with `-j 1` under
`/usr/bin/time -v`, five samples each, at tt and then at ff_hot, and a sample is a fifth of the user CPU:

| Corner | Rising ramp alone (run B) | Both ramps (run A) | A / B |
|---|---|---|---|
| tt | 180.7 s | 191.3 s | 1.06 |
| ff_hot | 192.5 s | 202.7 s | 1.05 |

Each sample before (run B) and after (run A), in mV and signed, with the transitions from the centred level and
the step from run A (the search is the same in both):

| Corner, sample | step_mv | B uncentred | B residual | A rising | A falling | A uncentred | A residual | A lag |
|---|---|---|---|---|---|---|---|---|
| tt 1 | 1.68 | +1.91 | +1.15 | +1.45 | +0.07 | +1.52 | +0.76 | 0.69 |
| tt 2 | 1.59 | +1.29 | +0.52 | +0.62 | -0.73 | +0.72 | -0.05 | 0.68 |
| tt 3 | 1.55 | +1.21 | +0.46 | +0.56 | -0.79 | +0.64 | -0.11 | 0.67 |
| tt 4 | 1.81 | +1.26 | +0.50 | +0.61 | -0.78 | +0.67 | -0.08 | 0.70 |
| tt 5 | 1.62 | +1.26 | +0.48 | +0.59 | -0.78 | +0.68 | -0.10 | 0.68 |
| ss_cold 1 | 1.89 | +1.21 | +0.33 | +1.19 | -2.11 | +0.43 | -0.46 | 1.65 |
| ss_cold 2 | 1.84 | +3.10 | +2.17 | +2.79 | -0.47 | +2.09 | +1.16 | 1.63 |
| ss_cold 3 | 1.82 | +1.17 | +0.29 | +0.32 | -2.11 | -0.01 | -0.89 | 1.21 |
| ss_cold 4 | 2.22 | +2.50 | +1.60 | +2.05 | -1.34 | +1.25 | +0.35 | 1.69 |
| ss_cold 5 | 2.01 | +1.87 | +0.96 | +1.20 | -2.10 | +0.45 | -0.45 | 1.65 |
| ff_hot 1 | 1.49 | +1.29 | +0.60 | +0.74 | -1.67 | +0.22 | -0.46 | 1.20 |
| ff_hot 2 | 1.43 | +1.34 | +0.64 | +0.78 | -1.61 | +0.28 | -0.42 | 1.19 |
| ff_hot 3 | 1.40 | +0.62 | -0.06 | +0.67 | -1.71 | +0.16 | -0.52 | 1.19 |
| ff_hot 4 | 1.60 | +1.25 | +0.57 | +0.71 | -1.73 | +0.17 | -0.51 | 1.22 |
| ff_hot 5 | 1.44 | +0.69 | -0.01 | -0.06 | -1.74 | -0.20 | -0.90 | 0.84 |

| Corner, run A | uncentred_mv | residual_mv | residual_lag_mv |
|---|---|---|---|
| tt | 0.64 to 1.52 | 0.05 to 0.76 | 0.67 to 0.70 |
| ss_cold | 0.01 to 2.09 | 0.35 to 1.16 | 1.21 to 1.69 |
| ff_hot | 0.16 to 0.28 | 0.42 to 0.90 | 0.84 to 1.22 |

With the drawn trim DAC merged from the main line (commit c7d5d02, the same command with the trim DAC
extracted), each sample draws other mismatch, and the worst residual_mv is 0.42, 1.16 and 0.87 mV at tt, ss_cold
and ff_hot, all in 72 cycles:

| Corner, sample | step_mv | rising | falling | uncentred | residual | lag |
|---|---|---|---|---|---|---|
| ss_cold 1 | 1.81 | +2.81 | -0.49 | +2.05 | +1.16 | 1.65 |
| ss_cold 2 | 1.85 | +2.02 | -1.24 | +1.28 | +0.39 | 1.63 |
| ss_cold 3 | 1.83 | +1.18 | -2.07 | +0.49 | -0.45 | 1.62 |
| ss_cold 4 | 1.82 | +2.04 | -1.34 | +1.27 | +0.35 | 1.69 |
| ss_cold 5 | 1.92 | +1.22 | -2.07 | +0.52 | -0.42 | 1.65 |
| tt 1 | 1.52 | +0.55 | -0.80 | +0.63 | -0.12 | 0.68 |
| tt 2 | 1.57 | +0.71 | -0.63 | +0.81 | +0.04 | 0.67 |
| tt 3 | 1.56 | +1.44 | -0.73 | +1.12 | +0.35 | 1.08 |
| tt 4 | 1.52 | +0.61 | -0.78 | +0.69 | -0.08 | 0.70 |
| tt 5 | 1.62 | +0.68 | -1.52 | +0.38 | -0.42 | 1.10 |
| ff_hot 1 | 1.37 | +0.67 | -0.90 | +0.57 | -0.11 | 0.79 |
| ff_hot 2 | 1.42 | +0.92 | -1.45 | +0.43 | -0.26 | 1.18 |
| ff_hot 3 | 1.41 | -0.02 | -1.60 | -0.12 | -0.81 | 0.79 |
| ff_hot 4 | 1.39 | -0.05 | -1.68 | -0.18 | -0.87 | 0.82 |
| ff_hot 5 | 1.44 | +0.82 | -1.60 | +0.33 | -0.39 | 1.21 |

No sample now reads its search more than one step below the threshold, or above it, beyond the reading's
resolution of half an increment. The
memory of comparator 8 remains at ss_cold. It widens the search's end by up to half the band beyond one step
(about 1 mV), and the half step leaves the residual within half a step and half the band of zero, so at most
about 2 mV against the row's 4 mV. Its remedy lies in the drawn latch and is open. Stronger regeneration takes
the band to about 1.2 mV, and the rest, like the 0.82 mV at ff_hot, has a source that was not found. cal_memory
at ss_cold shows whether a change removes the band.

The figures above take the zero-input level as the time average of the flash input over its window, while the
transitions are read at the clock edges, where the latches' kickback leaves the input 0.06 to 0.28 mV below that
average. The zero level is now the mean of the flash input at the window's clock edges, so both are read at the
same instants. On the same records of commit c7d5d02 this moved residual_mv by 0.01 to 0.18 mV, up in some samples
and down in others. Run CI of the README (commit d2397dd, every corner and sample, the trim DAC extracted) then
read, in signed mV:

| Corner, sample | step_mv | rising | falling | uncentred | residual | lag |
|---|---|---|---|---|---|---|
| tt 1 | 1.52 | +0.79 | -0.57 | +0.87 | +0.11 | 0.68 |
| tt 2 | 1.57 | +0.78 | -0.56 | +0.89 | +0.11 | 0.67 |
| tt 3 | 1.56 | +1.61 | -0.56 | +1.31 | +0.53 | 1.09 |
| tt 4 | 1.52 | +0.81 | -0.59 | +0.89 | +0.11 | 0.70 |
| tt 5 | 1.62 | +0.78 | -1.42 | +0.48 | -0.32 | 1.10 |
| ss_cold 1 | 1.81 | +2.99 | -0.31 | +2.25 | +1.34 | 1.65 |
| ss_cold 2 | 1.85 | +2.11 | -1.14 | +1.41 | +0.49 | 1.63 |
| ss_cold 3 | 1.83 | +1.30 | -1.95 | +0.64 | -0.32 | 1.62 |
| ss_cold 4 | 1.82 | +2.20 | -1.18 | +1.46 | +0.51 | 1.69 |
| ss_cold 5 | 1.92 | +1.32 | -1.98 | +0.65 | -0.33 | 1.65 |
| ff_hot 1 | 1.37 | +0.89 | -0.68 | +0.88 | +0.10 | 0.79 |
| ff_hot 2 | 1.42 | +0.88 | -1.48 | +0.47 | -0.30 | 1.18 |
| ff_hot 3 | 1.41 | +0.10 | -1.48 | +0.10 | -0.69 | 0.79 |
| ff_hot 4 | 1.39 | +0.12 | -1.51 | +0.09 | -0.70 | 0.82 |
| ff_hot 5 | 1.44 | +0.90 | -1.53 | +0.49 | -0.32 | 1.21 |

The uncentred column is the residual before the half step, signed as measured, and the rising and falling
columns are taken after it. ss_cold sample 1 ends its search 2.25 mV below the threshold against a step of 1.81
mV, 0.44 mV beyond one step and about half an increment of the ramp, which is the memory band's share described
above. Its residual after the half step, 1.34 mV, is the worst of run CI, against the row's 4 mV.
