# Equal node capacitors gave a droopy response

## Symptom

With one capacitance on all three nodes, as in the ideal synthesis, the
response drooped by 0.9 dB at 69 MHz. The -3 dB frequency was 25 percent below
gm/(2 pi C), and the 375 MHz rejection was 3 to 5 dB short of the ideal
third-order Butterworth at the same corner frequency.

## Cause

Each unit has an output conductance of about 5 percent of its gm (0.12 mS
against 2.5 mS). Three units on each inner node add about 20 percent to the
damping there, and the output node is no longer lossless. This lowers the
biquad's Q and moves the first integrator's pole above the biquad's.

## Fix

The capacitors are scaled to restore the response with the measured losses.
Node 2 carries 1.6 times the capacitance of node 3 (Q back to 1), and node 1
carries 1.43 times (first pole equal to the biquad's). The effective values are
about 3.9, 4.3 and 2.7 pF. The DC gain stays 1.6 dB below the ideal 6 dB
because of the same losses.
