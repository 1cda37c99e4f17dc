# Transconductor degeneration compressed the gain

## Symptom

The first transconductor placed its two triode devices in series between the
input-pair sources, each gated by one input. Its transconductance fell by 5
percent at 80 mV differential input and by 20 percent at 160 mV, at a 650 uA
tail and 2 mS unit gm. That is far too compressive for the filter's 300 mVpp
output.

## Cause

In the series connection the device on the falling side loses gate drive as
its drain-source voltage grows, so the total degeneration resistance rises with
the signal. Both this and the input pair's own square law compress, so nothing
cancels.

## Fix

Both triode devices now sit in parallel across the sources, one gated by each
input. One device gains conductance as the other loses it, and the sum stays
nearly constant. With the final sizing (650 uA tail, 2.5 mS unit gm) the
transconductance moves by 1 percent at 80 mV and by 4 percent at 160 mV
differential, at tt and at ss_cold alike.
