# Calibration: comparator memory offsets the centred residual

## Symptom

With the half step in place, the cal bench (`signoff sim signoff/hamsub.toml cal --corner CORNER --samples 5`,
extracted array, and `--samples 2` at ff_hot) read the residual before the half step above one trim step in
several samples. At ss_cold the five samples read 1.85 to 3.16 mV before and 0.96 to 2.26 mV after the half step,
with sample 1 at 3.16 mV against its step of 1.92 mV. At ff_hot the two samples read 1.93 and 2.46 mV before and
1.24 and 1.76 mV after it against steps of 1.44 and 1.42 mV. At tt the samples read 0.62 to 1.92 mV before and
0.07 to 1.17 mV after it. The half step itself measured 0.69 to 0.94 mV, half a code to within 3 percent.

## Cause

Comparator 8 keeps its last decision over a band of about half a millivolt at ss_cold and ff_hot. In ss_cold
sample 1 the bit 0 vote saw 1.29 mV at the flash input after a run of high decisions and decided high four
times, so bit 0 was cleared. The rising ramp that follows, after a run of low decisions, read low at 1.41 and
2.04 mV and high only at 2.69 mV. In ff_hot sample 2 the vote decided high at 0.60 mV, while the ramp read low at
0.61 and 1.23 mV. The ramp's own lag (0.25 mV behind the 200 MHz preamp pole) and its 0.64 mV increments
explain only part of this. At tt sample 1 the vote decided low at 1.39 mV and the ramp flipped between 1.62 and 2.26 mV,
with no sign of the memory, and the excess of at most 0.4 mV in two tt samples fits the ramp's lag and increments.

The search and the residual ramp therefore read the threshold from opposite sides of the band, and the residual
carries the band's width on top of the trim step, whether or not the half step is added.

## Fix

Open. The residual still meets its limit (worst 2.26 mV at ss_cold against 4 mV), and the half step lowers it
by half a step in every sample. The memory sits in comparator 8 of the drawn array
(`cells/hamsub_comparator.spice`, whose SR latch load was balanced once for the same effect on the schematic,
see the note on SR latch hysteresis). A rising and a falling residual ramp would separate the memory from the
offset in the bench.
