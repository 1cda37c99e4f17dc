# One wrong code at ss_cold

## Symptom

The path bench at ss_cold (1.08 V, -20 C, schematic, `signoff sim signoff/hamsub.toml path --corner ss_cold`)
gives 19.1 dB SNDR against 23.5 dB at tt and 23.3 dB at ff_hot. A sine fitted to the 128 codes leaves one
large error. Sample 120 reads code 4 where the fit gives 7.6, and every other code is within about one LSB of the
fit.

## Cause

Codes 7 (0111) and 8 (1000) differ in every bit. Code 4 (0100) is what the output flip-flops hold when they
sample while the mid-scale comparator's output is still changing, so that d2 is taken from 7 and d3, d1 and d0
from 8. The mid-scale decision therefore most likely settled close to the next rising clock edge. The comparator's decision
time grows at ss_cold (0.73 ns at 1 mV of overdrive against 0.22 ns at tt). The comparator outputs were not saved
in that run, so which comparator decided late, and why, was not examined. One such error in 128 codes costs
about 4 dB.

## Fix

Not made yet. The row sndr stands on `signoff/pending` with this figure. Two changes are open: faster
regeneration of the StrongARM and SR latch at ss_cold, and an encoder in which a late comparator moves only one
output bit (thermometer to Gray code ahead of the flip-flops). The second changes the encoder's architecture
and needs a design review first.
