# Flash comparator: hysteresis from the SR latch load

## Symptom

A single comparator driven by a slow ramp switched at +2.6 mV going up and at -2.6 mV going down, with no mismatch. With an input held at +1 mV after a run of negative decisions, the preamp output settled to +4.4 mV at every clock edge, yet the StrongARM kept deciding low. A rising ramp across the flash would read every threshold about 2.5 mV high.

## Cause

The StrongARM outputs (decn, decp) drove the top transistor of each NAND pull-down stack. The gate capacitance of that transistor depends on whether the transistor below it is on, which is set by the stored decision. The output that had lost the previous decision therefore carried more capacitance, fell more slowly and favoured a repeat of the old decision.

Cross-coupled dummy transistors on the latch input pair, which cancel preamp kickback, removed only part of the effect (+-1.6 mV) and were not kept.

## Fix

The StrongARM outputs now drive the bottom transistor of each NAND pull-down stack, whose source is tied to vss, so their load no longer depends on the stored state. The measured hysteresis is below the 0.5 mV step of the test ramp.
