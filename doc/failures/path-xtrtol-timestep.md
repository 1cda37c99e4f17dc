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

xtrtol was not adopted, and the path bench keeps ngspice's XSPICE setting of trtol 1. To take it up again, run
the path bench with and without it on the same circuit at all three corners, and keep it only if no run stops.
