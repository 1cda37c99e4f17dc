# Flash comparator: preamp output common mode at ss_cold

## Symptom

With PMOS current-source loads biased from a fixed mirror and 45 kohm resistors to vdd, the preamp output common mode was 0.78 V at tt but 0.52 V at ss_cold (1.08 V, -20 C). At ss_cold the input pairs at the end thresholds entered triode, so the gain at +-164 mV fell from 6 to 2.7, and the StrongARM input pair, biased by the same common mode, took more than 1 ns to decide.

## Cause

The resistors carried only the difference between the NMOS tail current and the PMOS load current, about 10 percent of the tail. The NMOS and PMOS mirror ratios drift by a few percent over corners, because their drain voltages differ from those of the diodes, and the resistor current with them. Together with the higher rppd resistance at wcs and -20 C, the drop across the resistors rose from 0.40 V to 0.56 V.

## Fix

The fixed PMOS loads now carry about 70 percent of the pair current. The remainder flows through a second pair of PMOS loads whose gates sit at the midpoint of the two 45 kohm resistors, which are placed between the outputs. These devices run near threshold and act as a diode for the common mode only, so the output common mode follows vdd - Vtp (0.75 V at tt, 0.56 V at ss_cold) and no longer depends on a current difference. The latch input pair, tail and cross-coupled NMOS were widened so that a 10 mV decision still completes in 0.5 ns at ss_cold.
