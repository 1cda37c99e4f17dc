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

The path bench keeps ngspice's XSPICE setting of trtol 1 (no xtrtol), and every bench now runs with KLU because
the comparator array is simulated as extracted. With that, the path bench at tt ran to its end on the adopted
preamp, the Gray encoder and the extracted array: 23.14 dB SNDR, -2.10 dBFS, 22.3 mW (`signoff run
signoff/hamsub.toml` in the work tree on the content of commit 1d9a5ea). The same circuit was not run with xtrtol,
so the stop is only attributed to it, not proven.
