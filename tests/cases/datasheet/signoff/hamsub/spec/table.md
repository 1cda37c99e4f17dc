| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Path SNDR at typical, whole path after calibration, 58.6 MHz baseband | at least 21 dB | 1 | dB | tt | 1 | 1 | met |
| Output tone level with the flash input at 300 mVpp differential (0.8 of full scale, -1.94 dBFS) | -2.94 to -0.94 dBFS | 1 | dBFS | tt | 1 | 1 | met |
| Path SNDR at 58.6 MHz baseband, flash at 300 mVpp, after calibration, with the extracted array | at least 21 dB | 1 | dB | tt | 1 | 1 | met |
| Mixer-filter THD, 30 MHz baseband tone at 300 mVpp differential output | at most -30 dBc | 1 | dBc | tt | 1 | 1 | met |
| Filter -3 dB frequency at the nominal bias code, 125 MHz within 25 percent | 93.75 to 156.25 MHz | 1 | MHz | tt | 1 | 1 | met |
| Filter rejection at 375 MHz relative to its DC gain, nominal bias code | at least 22 dB | 1 | dB | tt | 1 | 1 | met |
| Comparator offset sigma, untrimmed, extracted array: RMS threshold error of all fifteen comparators in a sample, mean of 12 samples | at most 4 mV | 1 | mV | tt | 1 | 1 | met |
| Residual offset after calibration at the mid-scale transition, referred to the flash input | at most 4 mV | 1 | mV | tt | 1 | 1 | met |
| Clock cycles from reset release to calibration done | at most 256 cycles | 1 | cycles | tt | 1 | 1 | met |
| Power from every DC source while converting, 1.2 V, 27 C | at most 28 mW | 1 | mW | tt | 1 | 1 | met |
| Model SNDR with its noise off against the transistor path, absolute difference | at most 1.5 dB | 1 | dB | tt | 1 | 1 | met |
| Worst phase margin of the filter's common-mode feedback loops | at least 45 deg | 1 | deg | tt | 1 | 1 | met |
| Time from the supply ramp's end until every filter node sits within 10 mV of its final common mode | at most 200 ns | 1 | ns | tt | 1 | 1 | met |
| Failed cases of the self-checking calibration logic testbench | at most 0 cases | 1 | cases | tt | 1 | 1 | met |
| Output bits that are unknown after reset in Icarus | at most 0 bits | 1 | bits | tt | 1 | 1 | met |
| Worst setup slack of the routed calibration logic, slow corner, 5 percent derate | at least 0 ns | 1 | ns | tt | 1 | 1 | met |
| Worst hold slack of the routed calibration logic, fast corner, 5 percent derate | at least 0 ns | 1 | ns | tt | 1 | 1 | met |
| Detailed-routing violations of the calibration logic | at most 0 markers | 1 | markers | tt | 1 | 1 | met |
| Path SNDR, stretch | at least 23 dB | 1 | dB | tt | 1 | 1 | met (stretch) |
| Comparator offset sigma, stretch | at most 3 mV | 1 | mV | tt | 1 | 1 | missed (stretch) |
| Comparator preamp output pole at mid-scale, differential | at least 170 MHz | 1 | MHz | tt | 1 | 1 | met |
| Comparator preamp differential gain at mid-scale | at least 5 | 1 |  | tt | 1 | 1 | met |
| Comparator preamp differential gain at +-164 mV, comparators 1 and 15 | at least 3 | 1 |  | tt | 1 | 1 | met |
| Comparator preamp differential gain at +-164 mV at typical | at least 4 | 1 |  | tt | 1 | 1 | met |
| Largest encoder code error over the 16 codes and every single bubble | at most 1 LSB | 1 | LSB | tt | 1 | 1 | met |
| Filter start-up at 1.08 V, typical and fast corners | at most 200 ns | 1 | ns | tt | 1 | 1 | met |
| Trim DAC span at the flash input from code 00000 to 11111, front end with the flash as load, nominal bias code | at least 62 mV | 65.9 | mV | ff_hot | 65.9 | 74.6 | met |
| Phase margin of the trim DAC's reference current loop, from its closed-loop response to the reference | at least 45 deg | 70.7 | deg | ff_hot | 70.7 | 76.6 | met |
