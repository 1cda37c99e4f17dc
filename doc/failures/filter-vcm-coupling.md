# Common mode held down by the input coupling capacitor

## Symptom

In the first start-up testbench the RF source was coupled through 100 nF as in
the AC testbench. After the supply ramp, vcm stayed near 20 mV, and every filter
node stayed near ground.

## Cause

The termination ties rfp and rfn to vcm, so any coupling capacitor on the RF
pins charges through the 2.5 kohm source impedance of the vcm divider. 100 nF
gives a time constant of about 250 us.

## Fix

The start-up testbench leaves the RF pins open, because the series gates
isolate the ring during reset and the source is outside the IP. Note that a
system must either precharge its coupling capacitor or keep it small. The
time constant is 2.5 kohm times the sum of both pins' coupling capacitors and
the 2.4 pF vcm decoupling capacitor.
