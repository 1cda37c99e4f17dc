# Drawn array: wiring that slowed the preamp and shifted every threshold

## Symptom

The first drawn array (`make flash-layout`, then the array preamp deck and the flash bench on the extracted
netlist at tt, nominal devices) passed DRC and LVS but missed badly in simulation:

| Layout | Preamp pole | Flash input wiring | Thresholds, nominal devices |
|---|---|---|---|
| inputs leaving on the right, loads laid straight, outp and outn on neighbouring tracks | 118 MHz | 690 fF a side | not run |
| inputs leaving on the left, loads folded in three | 157 MHz | 200 fF a side | not run |
| outp and outn on the first and last tracks of the channel | 201 MHz | 205 fF a side | every comparator +10.4 mV RMS |
| pairs on adjacent tracks of equal span, vss between outp and outn, pmos latch on the nmos latch's axis (drawn now) | 209 MHz | 210 fF a side | 1.90 mV RMS, mean -1.4 mV |

The comparator's preamp was still being resized during the first two rows, so those rows compare layouts, not
final figures. The runs used copies of the configurations in build/ that carried the layout key before it was
committed, so they are not kept.

## Cause

The drawing script gives every net of a comparator one metal 4 track in the channel between its nmos and pmos rows. With the inputs leaving at the far
edge, each comparator added a 170 um input track, fifteen times over, to the filter's output node. The two
45 um load resistors laid straight made the preamp outputs span the whole row, and on neighbouring tracks the
11.6 fF between outp and outn counted twice in the differential pole.

Moving outp and outn to the first and last tracks removed that coupling but gave the two outputs, and the
StrongARM's mid nodes, straps and tracks of different length: midp carried 20.2 fF of wiring and midn 25.4 fF.
A StrongARM turns such an imbalance into a dynamic offset. The 10 mV seen at the flash input in every comparator
alike is about 55 mV at the latch after the preamp's gain of 5.5, and balancing the pairs' wiring (below) removed
it.

## Fix

inp and inn leave on the ladder side and run as a pair on metal 5 beside the column. The load resistors are
folded in three series segments, which LVS merges into the schematic's one resistor. Each differential pair of
nets (outp and outn, the mid and decision nodes, the degeneration sources, the SR latch's stack nodes) takes two
adjacent tracks of equal span, with vss between outp and outn. The pmos half of the latch is placed on the nmos
half's axis, so mirrored devices have mirrored straps. Wiring on outp and outn is now 23.4 and 24.4 fF, and on
midp and midn 15.1 and 14.2 fF.

The folded loads have four more contact heads than the schematic's resistor, about 1 percent more resistance in
simulation, which the preamp rows include.

## Two slips found on the way

LVS first reported vdd and vss shorted. The metal 5 columns of vdd and vss, each 3 um wide, were placed on a 2 um
pitch and overlapped. Their places are now computed from their widths.

The flash bench's post script refused the first extracted run, because the latches' first decisions kick the
input back by about 2 mV before the ramp has moved that far, so the record did not rise monotonically. It now
skips the first two cycles, which lie 25 mV below the lowest threshold.

## Solver

The flash bench on the extracted array did not finish within signoff's 30 minutes with ngspice's sparse solver,
because the 5,200 coupling capacitors make each factorisation slow. KLU took 43 s for the first 20 ns against
122 s for sparse, and 11 minutes for the whole bench, so every bench now runs with `.options klu`.
