# Filter corner frequency left no room for the array load

## Symptom

The first cut measured fc from 94.1 MHz (ss_cold, -20 C) to 155.2 MHz (ff_hot,
27 C) and 22.23 dB of rejection at ff_hot, about 0.5 percent inside the row
at each end. The drawn comparator array is expected to add about 30 fF a side
to the output node. With two 30 fF wire loads added on outp and outn in a copy
of the filter testbench that was not kept, fc at ss_cold and -20 C fell by 0.7
percent, which takes the first cut to about 93.5 MHz, below 93.75 MHz. The comparator input
stage changed while this was measured, and fc at ss_cold and -20 C moved
between 91.3 and 95.7 MHz with the comparator alone, so the filter's margin
depends as much on the flash input as on the filter.

## Cause

The rppd resistor and the cmim capacitors spread fc by about 1.49:1. The
transistors, the supply and the temperature add the rest, through the
triode-degenerated units whose gm does not follow the constant-gm core
exactly, and the row's window is only 1.67:1.

## Fix

The nominal current is re-centred so that the low end of fc and the rejection
at the high end both keep margin. With the array estimate XR3 became 17.4 um
long. The drawn array then loaded the output node more than estimated, and fc
at ss_cold and -20 C fell to 91.2 MHz (`signoff sim signoff/hamsub.toml filter
--corner tt,ss_cold,ff_hot`, filter schematic, flash extracted), so XR3 is now
16.4 um (2.1 kohm). The same command then gives fc from 95.0 to 141.6 MHz and
at least 22.81 dB of rejection, 1.4 percent and 0.81 dB inside the rows. The
figures are in the crossed-corner guide.

A replica transconductor held at gm R = 1 against an rppd resistor, which sets
the tail bias through a small loop, was built and measured but not kept. It
narrowed fc from 1.49:1 to 1.41:1 at the same comparator load (101.4 to
143.0 MHz), with a loop margin of 93 deg at tt and 117 deg at ss_cold. Its DC
loop gain was only 2 to 4.5 dB, so it removed about half of the transistors'
share. The replica unit and its common-mode loop add about 14 percent to the
capacitance of the vbn and vbp lines, which slowed start-up at ff_hot from
188 ns to beyond the testbench's 190 ns window, and the extra tail current at
ss_cold left the filter nodes 31 to 39 mV below vcm, past the testbench's
guard. A faster bias start and more loop gain are needed before it can
replace the re-centring.
