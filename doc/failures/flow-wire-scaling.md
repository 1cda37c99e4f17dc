# Flow wire scaling

## Symptom

The report script of the calibration logic's flow extracts the routed wires once for each corner and scales them by 1.1 at the slow corner and 0.9 at the fast one. In the first complete run (`flow/run.sh`, which `make flow` runs) the two parasitic files carried the same total capacitance, 0.462 pF over 154 nets, and the setup slack at the slow corner read 0.196 ns.

## Cause

OpenRCX's `adjust_rc` scales the parasitics that are already stored in the database. Called before `extract_parasitics`, it changes nothing and gives no warning.

## Resolution

The script calls `adjust_rc` after `extract_parasitics`. On the same routed design the totals became 0.508 pF at the slow corner and 0.416 pF at the fast one, the setup slack fell to 0.172 ns and the hold slack at the fast corner moved from 0.1285 to 0.1279 ns.
