# Path bench: timestep too small with xtrtol

## Symptom

`set xtrtol=7` in the control block of the whole-path deck restores the truncation error tolerance that the
cosimulated logic cuts to 1 (the log then says "Override trtol to 7 for xspice 'A' devices"). On the circuit of
commit cfd347c at tt it left the figures where they were and saved about a quarter of the CPU time (schematic,
`signoff sim signoff/hamsub.toml path --corner tt`):

| Figure | trtol 1, CI | xtrtol 7, signoff sim |
|---|---|---|
| sndr_db | 23.48 | 23.481 |
| signal_dbfs | -2.90 | -2.8964 |
| power_mw | 15.3 | 15.313 |
| CPU, levelling and whole path | 37.5 min | about 29 min (3.2 and 25.6) |

With the Gray encoder and the revised comparator and filter the same setting also ran at ss_cold (22.94 dB,
-2.15 dBFS) and at ff_hot (23.84 dB, -1.97 dBFS), in about 33 and 34 CPU minutes. A later run at tt, after
further changes to the comparator and the filter, stopped at 528.71 ns with "Timestep too small", 0.21 ns after a
clock edge, where the fifteen latches fire together. A second run of that tree at tt stopped at the same time
(see the note on the path bench stop at tt with the adopted preamp).

## Cause

Not established. The same circuit was not run with trtol 1, so it is not known whether the looser tolerance or
the circuit change stopped the run. The cal bench failed the same way at ff_hot with xtrtol (see the note on the
cal bench run time), and both stops came shortly after a clock edge.

## Fix

Both stops came where the fifteen latches kick the ladder taps together, the event that also stopped a
trapezoidal flash run on vrefp (see the note on the flash bench stop). Gear integration damps that ringing, so
the path and cal decks now set `.options method=gear` together with `set xtrtol=7`.

The cal deck of the drawn array at tt (nominal devices) and at ff_hot (mismatch sample 1) was run in these
settings on the circuit of commit 128062c, six runs side by side on the 8 cores with ngspice on one thread each
and up to two other simulations beside them. CPU is the user time of each run.

| Setting | tt CPU | tt time points | tt residual_mv | ff_hot sample 1 CPU | ff_hot residual_mv |
|---|---|---|---|---|---|
| trapezoidal, trtol 1 (as before) | 1608 s | 20877 | 1.6773 | not run | 1.77 (CI) |
| trapezoidal, xtrtol 7 | 1052 s | 13477 | 1.6762 | 971 s | 1.7645 |
| gear, xtrtol 7 | 1219 s | 15251 | 1.6725 | 1241 s | 1.7598 |

None of these runs stopped. Gear costs 16 percent more than trapezoidal integration with xtrtol and still saves
24 percent against the old setting, and it is the one that has not stopped on this circuit, so it was taken.
The path bench was then run with it at the three corners (see the README for the run).
