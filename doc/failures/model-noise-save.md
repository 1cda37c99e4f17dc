# Model bench: .noise aborted after a save

## Symptom

The first run of the model's small-signal deck (`signoff sim signoff/hamsub.toml model --corner tt`, extracted
array) finished its .ac sweep and then stopped both .noise analyses with "no data saved for Noise analysis;
analysis not run", followed by "Too many iterations without convergence" and "no such plot named noise1". The
bench failed at tt and at ss_cold.

## Cause

The deck's control block began with `save` of the four nodes that the .ac record needs. In ngspice a `save` list
holds for every later analysis, and .noise keeps no node voltages, so it was left with nothing to save and
refused to run.

## Fix

The deck saves nothing and writes the .ac record from `let` vectors. The same deck, run by hand on the netlist
of that run, then finished .ac and both .noise analyses in 74 s of CPU at tt.
