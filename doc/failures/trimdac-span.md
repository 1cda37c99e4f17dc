# Trim DAC span short of +-31 mV at the flash input

## Symptom

The trim_span bench (`signoff sim signoff/hamsub.toml trim_span`, the front end with the drawn trim DAC, array and
transconductor units extracted, nominal bias code, .op at codes
00000 and 11111) read a span of 48.5 mV at tt, 57.7 mV at ss_cold and 43.6 mV at ff_hot, in mean steps of 1.565,
1.863 and 1.406 mV. The specification asks for 2 mV steps over +-31 mV, a span of 62 mV.

## Cause

The step is two unit currents over the conductance of the flash node. The unit was sized for an output gm of 1.8
to 2.3 mS, but the node sees 2.56 mS a side at tt, 2.15 mS at ss_cold and 2.84 mS at ff_hot. That conductance is
the filter's gm and follows its constant-gm bias, while the unit current came from the fixed 10 uA of the ibias
pin, so the step also spread 1.32:1 over the corners. The trim DAC's own bench loaded each output with 500 ohm as
a stand-in for 1/gm and read 1.95 to 2.13 mV, and no row held the step or the span at the flash input.

## Fix

The unit current now comes from a loop that holds vref (vrefn, 0.706 V) across a 51 kohm rppd resistor and copies
its current into the five reference diodes. The filter's gm follows 1/R of the same kind of resistor, so the
node conductance times the filter's 1.9 kohm bias resistor varies only from 4.6 to 5.1 over the corners, and the
step spread falls to 1.13:1. The resistor is sized for 2.13 mV at ff_hot, the corner with the highest conductance. With the array, the transconductor units and the
drawn DAC extracted, the span reads 67.6, 74.6 and 65.9 mV and the step 2.181, 2.407 and 2.127 mV (tt, ss_cold, ff_hot). A
fixed current cannot reach 2 mV at ff_hot without 2.65 mV steps at ss_cold.

The loop is a five-transistor OTA driving a PMOS pair, compensated by 0.6 pF of Miller capacitance with a 6.5 kohm
nulling resistor: 17 MHz unity gain with 71 to 77 degrees of phase margin. The rows trim_span (at least 62 mV) and
trimdac_loop (at least 45 degrees) hold both at every corner. The DAC gained the port vref, and its reference loop is
drawn to the right of the bias bus. The reference resistor is drawn as seven folded segments, an odd number so
that its ends lie on opposite sides of the fold. Eight segments put both ends on one side and the two straps
shorted force to vss, which LVS found.
