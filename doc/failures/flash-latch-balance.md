# Latch halves unbalanced by the drawn channel

## Symptom

After the channel of the drawn comparator was reordered to take the two decision nodes
off adjacent tracks, every comparator of the nominal extracted array moved by the same
amount. Comparator 8, ramped slowly across its threshold in 0.25 mV steps (a deck of
the extracted array alone, comparator 8's output read 1.8 ns after each edge, not kept),
switched at -3.75 mV at tt, and at -5.0 mV once the clock transistor was split in two.
The flash bench at tt (`signoff sim signoff/hamsub.toml flash --corner tt --samples 0`)
gave a mean threshold error of about -2.5 mV over the fifteen comparators.

## Cause

The halves of the StrongARM latch carried different wire. The decision and mid nodes of
one half sat below the vss shield and those of the other half above it, so one half's
straps from the pmos row ran 3 to 5 um further beside the vdd and clock straps. decp
carried 7.4 fF to vdd against 5.6 fF on decn, and midp 2.1 fF to the clock against
1.1 fF on midn. With every capacitance of comparator 8 that touches one half set to the
mean of itself and its mirror image, the threshold came back to 0.0 mV. Averaging only
the decision nodes' capacitances, or only the mid nodes', each took away about half of
the shift.

## Fix

The latch is drawn as an exact mirror image about the axis between the two halves of
the clock transistor. Devices right of the axis are placed flipped, the mid nodes and
the set and clear nodes each share one track with their mirror image (each stays on its
own side), and the decision nodes swap tracks at the axis, crossing on metal 3 and
metal 5. The extracted decision nodes then carry 29.9 and 30.1 fF and the mid nodes
16.0 fF each.
