# Trim DAC switches too narrow for the row drawer

## Symptom

The first run of `layout/hamsub_trimdac.py` stopped with "XMP2: finger of 500 nm is too narrow for two bars",
before any shape was written.

## Cause

The row drawer contacts every transistor with a source bar along the bottom of its finger and a drain bar along
the top, which needs a finger of at least 0.89 um. The steering switches of bits 2, 1 and 0 and of the half unit
were drawn in the schematic at 0.5 um, for little drain load on outp and outn.

## Fix

Those eight switches are now 1 um wide, like the switches of bit 3. Each adds about one junction of a 1 um by
0.13 um device to its output, against the flash input and the filter's output capacitors of several hundred
femtofarads on the same node, and the lower current density gives the tails more headroom. The README's section
Drawn trim DAC gives the cal bench's step and residual on the schematic with 0.5 um switches and on the drawn
DAC with 1 um switches.
