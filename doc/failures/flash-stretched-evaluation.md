# Stretched evaluation phase left the latches with memory

## Symptom

To give the drawn latches more time near a threshold at ss_cold, the clock buffer was
rebuilt as clk OR a copy of clk delayed by four inverters (2u/1u, l = 0.25u) through a
NOR and the output stage, which held clkbuf high for 1.44 ns of the 2 ns period at
ss_cold, 1.33 ns at tt and 1.28 ns at ff_hot (a deck of the buffer alone with 0.8 pF of
load, not kept). On the extracted array at ss_cold, comparator 8 stopped deciding at all:
over a ramp from +4 to -8 mV and back, in 0.25 mV steps a cycle, its output never left
vdd, and the flash bench (`signoff sim signoff/hamsub.toml flash --corner ss_cold
--samples 0`) stopped on a decision between the rails. With the precharge devices
scaled by three (a copy of the extracted netlist, not kept) the comparator decided
again, but its threshold read -6.6 mV on the falling ramp and +1.6 mV on the rising one.

## Cause

The 0.55 ns left for reset at ss_cold is too short. With 1 um precharge devices the
decision nodes reached only 0.85 V of 1.08 V before the next edge, so the latch started
from the last decision. With stronger precharge the nodes recovered, but the kick that
the precharge gives the preamp outputs had less time to decay through the preamp's
0.75 ns output time constant, so the last decision still pulled the next one.

## Fix

The stretched clock was dropped. The clock buffer keeps two inverters, with its output
stage grown to 64u/32u so that clkbuf rises in 0.1 ns at ss_cold instead of 0.5 ns.
