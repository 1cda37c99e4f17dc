# Flash comparator: latch stalls at ss_cold behind a faster preamp

## Symptom

A faster preamp kept the PMOS common-mode loads and resized them with the rest of the stage (210 uA tails,
40 um by 1.2 um fixed loads, 20 um by 0.5 um common-mode loads, 23 kohm gain resistors). On the preamp bench it
met every gain and pole row (schematic, `signoff sim signoff/hamsub.toml preamp --corner CORNER`):

| Corner | Gain, mid-scale | Gain at +-164 mV | Pole | Output common mode |
|---|---|---|---|---|
| tt | 5.48 | 5.13 | 188 MHz | 0.71 V |
| ss_cold | 5.30 | 3.98 | 185 MHz | 0.51 V |
| ff_hot | 4.10 | 3.93 | 212 MHz | 0.92 V |

In a short deck of the flash alone at ss_cold (a 1 mV step at comparator 8, 6.5 ns before a clock edge, not
kept), comparator 8 did not decide before its clock fell. The committed cell decided in 1.02 ns in the same deck.

## Cause

The preamp output common mode is the StrongARM's input common mode. PMOS common-mode loads hold it at
vdd - Vtp - Vov, 0.51 V at ss_cold, where the latch input pair (threshold near 0.47 V) barely conducts. With an
ideal 5 mV input to the latch alone at ss_cold, the decision took 0.66 ns at 0.55 V of input common mode,
0.51 ns at 0.60 V and 0.45 ns at 0.65 V, and none came at 0.50 V.

Wider common-mode loads raise the output at ss_cold but also at ff_hot, where vdd - Vtp is 0.92 V or more.
There the fixed loads have less source-drain voltage than their own saturation voltage, and the gain falls.
In short decks of the comparator alone (not kept), with 32 um common-mode loads the output rose only to 0.56 V
at ss_cold, while the mid-scale gain at ff_hot fell to 2.8. When the fixed loads were shortened to 0.9 um they took the whole pair current, the common-mode loads
turned off and the outputs rose to within 0.24 V of vdd, with a mid-scale gain of 1.9 at tt.

The input pairs and the latch need a higher output at ss_cold, and the fixed loads need a lower one at ff_hot.
A level that follows vdd - Vtp moves the wrong way at both ends, so no size of the PMOS loads serves all three
corners.

## Fix

The common-mode loads were replaced by a common-mode loop. A small NMOS pair compares the midpoint of the
gain resistors with refp and refn and steers the current of the fixed loads' PMOS diode. The outputs now sit
at 0.74 V at tt, 0.69 V at ss_cold and 0.76 V at ff_hot, and comparator 8 decides in 0.68 ns at ss_cold in the
same deck. The figures of the adopted cell are in the note on the preamp bandwidth.
