# Path bench stops at tt with the adopted preamp

## Symptom

With the adopted comparator preamp (common-mode loop, 210 uA tails), the path bench at tt (schematic,
`signoff sim signoff/hamsub.toml path --corner tt`) stopped in its convert run at 528.7 ns of 549 ns with
"Timestep too small", and the bench exited with an error. The same tree passed at ss_cold (22.97 dB SNDR,
-2.14 dBFS). Both runs took about 30 CPU minutes.

## Cause

Not found yet. The run used trapezoidal integration with `set xtrtol=7`, which the path bench had just taken up,
and the flash bench needs gear because fifteen latches kick the ladder at once (the note on the flash bench
timestep). The adopted preamp draws twice the current of the committed one, and its common-mode loop puts a
small NMOS gate on each ladder tap, so the kick at each clock edge is larger than before. The node that stalled
was not recorded.

## Fix

Open. The path bench at tt should be rerun first with the adopted cell and the committed path bench, and then with
xtrtol=7, to tell the two changes apart.
