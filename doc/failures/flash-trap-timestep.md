# Flash bench stopped on vrefp

## Symptom

With the project's trapezoidal integration at reltol=1e-3, mismatch sample 11 of the flash bench stopped at 65 ns
with "Timestep too small" and "trouble with node vrefp". The other eleven samples ran. The comp_offset row then
had no value, so it failed.

## Cause

Every clock edge the fifteen StrongARM latches kick the ladder taps together, and vrefp is a stiff node (a
source of at most 2 ohm with the ladder's tap capacitance). Trapezoidal integration rings on such a node and
can drive the step to zero.

## Fix

The flash deck sets `.options method=gear` for itself. The same sample then runs to the end in 268 s of CPU and
reads 2.72 mV, which is the figure that gear gave for that seed when the bench was designed.
