# Encoder: six LSB from a single bubble

## Symptom

The encoder bench applies the 16 thermometer codes and every single bubble (one comparator output flipped in
every code, 212 distinct words for 256 cases), each for one clock. On the first-cut encoder (one-hot lines
ORed into binary) it gave `encoder_error_lsb = 6` at tt (schematic, `signoff sim signoff/hamsub.toml encoder
--corner tt`, run with the read-out moved one clock earlier for that encoder's latency). The clean codes were all
exact. 41 of the 256 cases missed by 2 LSB or more, and the worst was code 9 with t7 low, which read 15.

## Cause

A bubble makes two one-hot lines active, here hot6 (t6 high, t7 low) and hot9 (t9 high, t10 low). The
encoder ORs the binary codes of all active lines, so 0110 and 1001 give 1111. A plain thermometer-to-Gray
encoder without correction does better but still misses by 2 LSB next to every transition (t1 to t7 and t9 high
with t8 low reads 6).

## Fix

Made. Every comparator output first passes a majority of itself and its two neighbours (t0 taken high and t16
low), built from nand2 and o21ai cells. The corrected word is turned into Gray code ahead of the first flip-flop
rank and into offset binary after it, with a second rank at the outputs, so codes appear two clocks after the
decision. The same bench then gives `encoder_error_lsb = 1` at tt, ss_cold and ff_hot (`--corner` each), and
every clean code is exact. One LSB is the floor of this figure, because a flipped output next to the transition
turns one clean code into its neighbour.
