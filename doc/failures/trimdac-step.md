# Trim DAC step above 2.5 mV

## Symptom

With 2.5 uA sinks the cal bench measured a step of 2.58 mV a code at the flash input at tt, above the 1.7 to 2.4 mV planned for the trim DAC.

## Cause

The step is 2 I / gm, because each code moves one unit sink from outp to outn. The unit current came from a 4:1 mirror sized for a unit gm of 2.4 mS, but the filter's output transconductor was built near 2 mS.

## Fix

The reference diode is now five units, so each sink carries 2 uA. The cal bench then measures 1.82 mV a code at tt and 2.25 mV at ss_cold, for a range of at least +-28 mV. The unit current now follows the filter's gm through its own reference loop (trimdac-span.md).
