# Flow figure names

## Symptom

The first complete run of the calibration logic's flow (`flow/run.sh`) routed with no violation and printed the slacks, the violation count, the power and the cell count, then stopped with "flow: no single figure area_um2" and exit status 1.

## Cause

The script gathers the figures from its timing logs with a pattern for names made of lowercase letters and underscores, so `area_um2`, which holds a digit, was never gathered.

## Resolution

The pattern admits digits. The final check that stopped the run is kept, because it is what turns a missing figure into a failed run.
