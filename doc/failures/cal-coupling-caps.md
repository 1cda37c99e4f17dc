# Cal bench stalls after the operating point

## Symptom

The first cal bench ran its operating point and then stopped about 2 ps into the transient with "Timestep too small", naming the branch of the RF source.

## Cause

The RF source reached the mixer through 100 nF coupling capacitors, as in the path bench. At the operating point the logic outputs are still low, so the trim code is 00000 and the short is open. In the first picoseconds the logic takes its reset state and every comparator latch leaves its metastable operating point, and the 100 nF capacitors behind 50 ohm then turned those steps into currents that the solver could not follow with gear integration at a relative tolerance of 1e-4.

## Fix

The RF source now sits at the common mode (0.8 V, the mid-point of the references) and drives the pins through 50 ohm with no coupling capacitor. The termination then carries no DC current, and the bench starts without a stall.
