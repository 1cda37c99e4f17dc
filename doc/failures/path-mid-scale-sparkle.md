# One wrong code at ss_cold

## Symptom

The path bench at ss_cold (1.08 V, -20 C, schematic, `signoff sim signoff/hamsub.toml path --corner ss_cold`)
gives 19.1 dB SNDR against 23.5 dB at tt and 23.3 dB at ff_hot. A sine fitted to the 128 codes leaves one
large error. Sample 120 reads code 4 where the fit gives 7.6, and every other code is within about one LSB of the
fit. One such error in 128 codes costs about 4 dB.

## Cause

The run was repeated on the circuit of commit cfd347c with a copy of the path bench that also saves the fifteen
comparator outputs, the flash clock buffer, the StrongARM nodes of comparator 8 and the encoder's inner nets,
run through `signoff sim` at ss_cold (schematic). It gave the same 19.11 dB and these codes:

| Sample | 115 | 116 | 117 | 118 | 119 | 120 | 121 | 122 | 123 | 124 | 125 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| Code | 4 | 9 | 12 | 13 | 12 | 4 | 3 | 2 | 3 | 6 | 10 |
| Fit | 4.27 | 8.41 | 12.04 | 13.28 | 11.49 | 7.60 | 3.61 | 1.61 | 2.62 | 6.12 | 10.30 |

Sample 120 comes from the decision at the clock edge at 520.53 ns. The waveforms show this sequence, with times
from that edge:

| Time | Event |
|---|---|
| +0.19 ns | The flash clock buffer output rises. The flash input is 47 mV below mid-scale and falls at 52 mV/ns, but the preamp output of comparator 8 is still 68 mV on the other side. |
| +0.47 ns | The preamp output crosses zero. It lags the flash input by about 1.05 ns at this corner. |
| +0.2 to +1.2 ns | The preamp output common mode is 0.49 to 0.51 V, so the StrongARM input pair barely conducts. decp and decn fall together to about 0.6 V. |
| +1.18 ns | decp and decn differ by half the supply, just as the clock buffer output falls (its high phase is 1.01 ns). |
| +1.31 ns | The SR latch flips and t8 (comp_mid) falls through half the supply. |
| +1.81 ns | code2, code1 and code0 of the one-hot encoder rise through half the supply, 0.5 ns after t8 (five gate stages). The code nets move from 1000 to 0111. |
| +2.00 ns | The next clock edge. The flip-flops take d3 and d2 from the new code and d1 and d0 from the old one, which gives 0100. |

The late decision is the comparator's. Its StrongARM integrates a preamp output that crosses zero during the
evaluation, so its effective input is small, and at 0.5 V of input common mode it regenerates slowly. Over the
record, comparator 8 flipped 33 times. Its flip time after the clock buffer edge, sorted by the mean preamp
differential over the first 0.5 ns of evaluation, was:

| Preamp differential | Decisions | Median | Latest |
|---|---|---|---|
| below 25 mV | 3 | 0.93 ns | 1.12 ns |
| 25 to 50 mV | 2 | 0.79 ns | 0.83 ns |
| 50 to 100 mV | 4 | 0.65 ns | 0.71 ns |
| above 100 mV | 24 | 0.40 ns | 0.68 ns |

Other comparators behaved alike. In six of the 139 cycles the encoder outputs settled only 0.03 to 0.27 ns
before the next clock edge, after a comparator that flipped 1.01 to 1.16 ns after the clock buffer edge. Sample
120 is the one near miss that split the bits. The clock buffer takes 0.19 ns of the cycle, because the
flip-flops are clocked from clk and the comparators from the buffer.

## Fix

Two changes, one in each block.

The encoder now corrects bubbles with a majority of three neighbours and converts to Gray code ahead of its first
flip-flops (see the note on encoder bubbles). A late t8 reaches only u8, which goes through two gates to the
Gray flip-flop of g3, instead of all four bits through five gates. A flip-flop that samples a late decision
therefore reads 7 or 8, never 4.

The comparator's preamp was revised at the same time (see the notes on the preamp bandwidth and on the latch
common mode). A common-mode loop holds its output near 0.69 V at ss_cold, where the latch input pair has
overdrive, and its pole rose from about 114 MHz to about 199 MHz, which cuts the lag between the flash input and
the latch input.

With both changes, and with `set xtrtol=7` in the path deck for this run only (see the note on xtrtol in the path
bench), the path bench at ss_cold gives 22.94 dB and -2.15 dBFS (schematic, `signoff sim signoff/hamsub.toml
path --corner ss_cold`). No code is more than 0.65 LSB from the fit, and the codes around the former bad sample
are:

| Sample | 115 | 116 | 117 | 118 | 119 | 120 | 121 | 122 | 123 | 124 | 125 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| Code | 2 | 5 | 10 | 13 | 13 | 11 | 6 | 2 | 1 | 3 | 8 |
| Fit | 2.01 | 5.48 | 9.98 | 13.16 | 13.39 | 10.54 | 6.09 | 2.35 | 1.25 | 3.36 | 7.60 |

The codes now arrive one clock later and the revised preamp has a higher pole, so the tone's phase within the
record moved. Samples 78 and 125 have fits as close to mid-scale as the former bad sample (7.62 and 7.60), and
both read 8. The same run also held a filter revision, so the 22.94 dB is not the encoder's and comparator's
figure alone. sndr_stretch (23 dB) is still missed at ss_cold.
