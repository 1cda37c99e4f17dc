# Model: filter fit without a delay

## Symptom

The first fit of the model's filter, three poles with no delay, weighted for the absolute error of H, missed
the extracted-array .ac record of the model bench at tt (`signoff sim signoff/hamsub.toml model --corner tt`)
by 26 percent in magnitude at 250 MHz and by 1.7 degrees in phase at 60 MHz. Its Q came out at 1.05 with
the pair at 120 MHz, close to the Butterworth target, but the rejection at 375 MHz was wrong by 3 dB.

## Cause

The path has poles well above the band (mixer switch resistance into the filter input, the flash's input
capacitance on the output node, wiring). They add phase that grows with frequency, which three poles alone can
only absorb by bending the fitted pair. Weighting for the absolute error also left the stopband almost unweighted.

## Fix

The fit now has a pure delay beside the three poles, and it weights for the relative error. At tt the delay
comes out at 0.30 ns, the real pole at 144.7 MHz, the pair at 124.1 MHz with Q 0.88, and the fit stays within
1.7 percent of the record up to 300 MHz. The fitted -3 dB frequency is 119.2 MHz, against 118.5 MHz from the
filter bench at 27 C (run V of the README), which loads the output with the trim DAC at mid code.
