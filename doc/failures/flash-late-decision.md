# Flash bench: a decision still resolving when it is read

## Symptom

In run X of `doc/crossed_corners.md` (`signoff run corners/crossed.toml`, merged extracted array, nominal devices)
the flash bench at ss_cold_low_bcs stopped with "a decision sits between the rails", so the crossing's
offset_mv was not measured. Every other crossing and every tt sample was read.

Run X2 of the same document (`make crossed` on commit 094ffdb, the flash ramp of +-180 mV) stopped the same way: the
edge at 429.025 ns sampled comparator 4 at -96.36 mV, and its output read 0.524 V at the read instant.

## Cause

On the falling ramp the clock edge at 447.025 ns sampled comparator 4 at -96.36 mV, close enough to its threshold that
its latch took most of the cycle to decide. Its output held high until about 1.4 ns after the edge and then fell through mid-supply, reading 0.49 V
at the bench's read instant, 1.8 ns after the edge, and 0.08 V at 1.95 ns. At 1.08 V with slow transistors the
latch regenerates slowest, so an input this small needs most of the cycle to resolve. The bench reads each
decision at one instant and refuses a level between 20 and 80 percent of the supply, because such a level cannot
be given a value.

## Fix

Open. The event needs the sampled input to fall very close to a threshold, so it is rare, and at tt, where
the locked comp_offset row is judged, the latch resolves long before the read instant. A decision that is
still between the rails at the read instant lies that close to the threshold, so the bench could take such a
sample as the threshold itself and keep the rest of the reading. That changes the measurement code and its tests,
and it has not been made.
