# Cal bench run time

## Symptom

The first complete cal bench took 29.5 CPU minutes at tt for 334 ns, against the 9 minutes a sample planned for the residual offset row. ngspice averaged a time step of 7 ps although the maximum step is 50 ps.

## Cause

When a deck contains XSPICE devices (the d_cosim instance and its bridges), ngspice lowers the truncation error tolerance trtol from its default of 7 to 1 for the whole circuit and reports "Reducing trtol to 1 for xspice 'A' devices". The analog time steps then shrink about threefold.

## Resolution

Setting `set xtrtol=7` in the control block keeps the default tolerance. A 20 ns section then took 73 s instead of 103 s, and a mismatch sample at tt took 7.4 CPU minutes. It was taken out again, because the run at ff_hot then stopped at 101 ns, 0.12 ns after a clock edge, with "Timestep too small", and the same section passes with trtol 1. The deck therefore runs with ngspice's XSPICE setting and costs more than the planned 9 minutes a sample.

Loosening reltol from 1e-4 to 1e-3 made the bench about three times faster, and every bench of the project now runs at reltol=1e-3 with trapezoidal integration (signoff/hamsub.toml). With the same filter and trim DAC the two settings differ by 12 percent in the step and the untrimmed level (2.26 against 2.58 mV, 1.13 against 1.29 mV at 1e-3 and 1e-4). Read residual_mv with about 0.3 mV of numerical uncertainty against its 4 mV limit.
