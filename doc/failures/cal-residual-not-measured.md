# Cal bench: a centred residual too small for the row

## Symptom

At tt the cal bench with two mismatch samples (`signoff sim signoff/hamsub.toml cal --corner tt --samples 2`)
printed residual_mv = 0.0697 and 0.0971 with the half step in place, and signoff reported the row
residual_offset as not measured: a worst figure 40 times below its 4 mV limit looks to it like a figure in the
wrong unit. With the row's five samples the worst tt figure is 1.17 mV and the row is judged.

## Cause

The half step brings the residual within half a step of zero, and the residual ramp rises 0.64 mV a cycle, so a
sample can read a few tens of microvolts. The figure is printed in millivolts, as the row expects.

## Fix

The cal bench entries of `signoff/hamsub.toml` and `corners/crossed.toml` list residual_mv and uncentred_mv in
`as_printed`, which tells signoff that both figures are printed in millivolts, as the row expects, so a
well-centred set of samples is judged like any other.
