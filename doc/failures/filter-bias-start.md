# Filter bias was slow to start

## Symptom

In the start-up testbench the constant-gm core ran about 35 ns after the supply
ramp, but the filter nodes stayed near ground for more than 100 ns and first
reached vcm about 200 ns after the ramp. Earlier, a start-up device that never
switched off also set the core current instead of the rppd resistor, so fc did
not follow the resistor.

## Cause

The tails put about 25 pF of gate capacitance on vbn and the main loads about
70 pF on vbp. The 81 uA and 70 uA mirror branches needed over 100 ns to slew
those lines. The start-up device stayed on because its disabling transistor
(0.13 um long) barely conducted with 0.36 V on its gate.

## Fix

The vbn and vbp branches now run at a quarter and a half of a unit current. Two
kick circuits pull vbn up until it passes about 0.25 V and pull vbp down until
it is about 0.4 V below vdd, and then release. The start-up disabling device is
0.5 um long, so it switches off the start-up path completely. The nodes now
settle within 10 mV of their final common mode about 145 ns after the ramp at tt.
