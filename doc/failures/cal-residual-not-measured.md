# Cal bench: a centred residual too small for the row

## Symptom

At tt the cal bench printed residual_mv = 0.0697 and 0.0971 for mismatch samples 1 and 2 with the half step in
place, and signoff reported the row residual_offset as not measured: a figure 40 times below its 4 mV limit
looks to it like a figure in the wrong unit.

## Cause

The half step brings the residual within half a step of zero, and the residual ramp rises 0.64 mV a cycle, so a
sample can read a few tens of microvolts. The figure is printed in millivolts, as the row expects.

## Fix

Open. The cal bench entry of `signoff/hamsub.toml` needs `as_printed = ["residual_mv"]`, which tells signoff that
the figure is printed in the row's unit.
