# Model: mid-scale threshold read high on a rising ramp

## Symptom

From the model bench at tt (`signoff sim signoff/hamsub.toml model --corner tt`, extracted array) the
model's calibration settled on trim code 16 with a residual of -0.12 mV, while the whole path at tt (run V of
the README) calibrated to code 15. The short flash ramp read comparator 8 at +0.91 mV, where no mismatch is
drawn.

## Cause

The ramp rises 3 mV a cycle (1.5 mV/ns), and the preamp's output trails its input by 1/(2 pi fp), 0.86 ns at
the fitted 185.5 MHz pole. Every comparator therefore flips 1.3 mV late, and the trim DAC's step at tt is only
1.59 mV, so the shift moved the calibrated code.

## Fix

The model subtracts the slope times the preamp's time constant from each measured threshold. Comparator 8 then
reads -0.63 mV at tt, the model settles on code 15 with a residual of -0.17 mV, and the path record's model SNDR
did not move (22.67 dB). At ss_cold the model still settles on code 16 where the path settled on 15, so the
residual offset from the model remains an estimate within one trim step.
