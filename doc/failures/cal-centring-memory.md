# Calibration: comparator memory offsets the centred residual

## Symptom

With the half step in place, the cal bench (`signoff sim signoff/hamsub.toml cal --corner CORNER --samples 2`,
extracted array) read the residual before the half step at more than one trim step wherever the comparator's
decision depended on its history. At tt both samples read 0.69 and 0.70 mV before and 0.07 and 0.10 mV after the
half step. At ss_cold sample 1 read 3.16 mV before and 2.26 mV after it against a step of 1.92 mV, and at ff_hot
the two samples read 1.93 and 2.46 mV before and 1.24 and 1.76 mV after it against steps of 1.44 and 1.42 mV. The
half step itself measured 0.69 to 0.94 mV, half a code to within 3 percent.

## Cause

Comparator 8 keeps its last decision over a band of about half a millivolt at ss_cold and ff_hot. In ss_cold
sample 1 the bit 0 vote saw 1.29 mV at the flash input after a run of high decisions and decided high four
times, so bit 0 was cleared. The rising ramp that follows, after a run of low decisions, read low at 1.41 and
2.04 mV and high only at 2.69 mV. In ff_hot sample 2 the vote decided high at 0.60 mV, while the ramp read low at
0.61 and 1.23 mV. The ramp's own lag (0.25 mV behind the 200 MHz preamp pole) and its 0.64 mV increments
explain only part of this. At tt the vote decided low at 1.39 mV and the ramp flipped between 1.62 and 2.26 mV,
with no sign of the memory.

The search and the residual ramp therefore read the threshold from opposite sides of the band, and the residual
carries the band's width on top of the trim step, whether or not the half step is added.

## Fix

Open. The residual still meets its limit (worst 2.26 mV of the six samples against 4 mV), and the half step
lowers it by half a step in every sample. The memory sits in comparator 8 of the drawn array
(`cells/hamsub_comparator.spice`, whose SR latch load was balanced once for the same effect on the schematic,
see the note on SR latch hysteresis). A rising and a falling residual ramp would separate the memory from the
offset in the bench.
