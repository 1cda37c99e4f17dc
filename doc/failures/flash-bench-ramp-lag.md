# Flash bench read its own step and the comparators' lag

## Symptom

The flash bench at tt without mismatch (`signoff sim signoff/hamsub.toml flash --corner tt --samples 0`) read the
nominal extracted array at 2.01 mV RMS, with t1 at -1.64 mV, t8 at +2.11 mV and t15 at +3.80 mV. The schematic on
the same bench read 0.59 mV RMS, with errors scattered between -0.82 and +1.07 mV from one comparator to the next
although its preamps cross zero within 0.41 mV of the ideal levels at DC.

## Cause

The bench ramped upward only, at 1 mV/ns, and took each threshold as the midpoint of the last low and the first high
decision. Each reading was therefore quantised to the 2 mV step of one clock cycle (0.58 mV RMS), and each read
late by the ramp's slope times the comparators' lag. Because the RMS of the row includes the common mean, a perfect
comparator array read about 0.6 to 1 mV on that bench, near the 0.7 mV budget of the systematic error.

The lag was measured as half the difference between a rising and a falling reading. It is about 0.33 ns on the
schematic and 0.9 ns on the per-finger extracted array, so the preamp pole (0.79 ns at 201 MHz) gives its size
on the extracted array only.

## Fix

The bench ramps from -189 mV to +189 mV and back at 1.5 mV/ns (3 mV a cycle) and holds the top for 1.5 ns. Each
threshold is the mean of its rising and its falling reading, which cancels the lag, and half their difference is
printed as the lag. With the lag of the extracted array at tt (1.33 mV), the falling ramp's samples fall half a
step from the rising ramp's, so the mean resolves 1.5 mV (0.43 mV RMS). On the schematic the lag is smaller, the
two grids nearly coincide, and single readings still scatter by up to 1.1 mV.

| Bench | Simulated time | CPU of one run, extracted array | CPU of one run, schematic |
|---|---|---|---|
| rising ramp at 1 mV/ns | 384 ns | 300 s | 104 s |
| rising and falling ramp at 1.5 mV/ns | 507.5 ns | 399 to 402 s | 138 s |

The CPU times are ngspice's user time under `/usr/bin/time -v` at tt without mismatch, per-finger extraction, on one
machine while six other simulations shared its 8 cores.
