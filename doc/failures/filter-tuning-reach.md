# Tuning mode short of 110 MHz at ss_cold and 85 C

## Symptom

With the code chosen at 27 C and held over temperature, the tune bench (`make tune` on commit 40292de, drawn array
and transconductor units extracted, mixer, filter levels and trim DAC schematic) gives fc from 107.30 to 129.76 MHz
over tt, ss_cold and ff_hot at -20, 27 and 85 C, with at least 25.08 dB of rejection. The low end misses 125 MHz
-12 percent (110 MHz) at ss_cold and 85 C, where code 111 (11/8 of the unit current) gives 107.30 MHz against
115.49 MHz at 27 C. At that point fc grows less with each code than at the other temperatures (code 110 gives
104.37 MHz and code 111 only 2.9 MHz more), and the filter's DC gain through the mixer falls from -2.42 dB on code
000 to -3.02 dB on code 100 and -3.94 dB on code 111, where at ss_cold and -20 C it stays within -2.03 to -2.32 dB.
On code 111 at ss_cold and 85 C, thd reads -38.93 dBc against -41.39 dBc on code 100, and the path gives 23.23
against 22.94 dB of sndr at bin 15 (run P85 under Tuning mode in the README, on commit f98c5fa).

## Cause

The filter runs out of headroom at the slow corner's 1.08 V when it is hot. An operating point of a copy of the
tune deck at ss_cold and 85 C, which was not kept, puts the units' source nodes (the tails' drains) at 0.221 V on
code 100 and 0.194 V on code 111, against 0.264 V on code 100 at -20 C, and the loads' drains (the output nodes)
at 0.27 V below the supply. More current raises the overdrive of the tails and loads at fixed voltages across
them, so the units lose output resistance and gm instead of gaining gm.

## Fix

Wider legs were tried and not adopted. With the switched legs at 4/8, 5/8 and 2/8 (code 100 still 8/8, the codes
then 4/8 to 15/8 in eighths, with every code distinct and code 011 at 11/8), the same sweep on
the bench of commit 40292de (`signoff sim signoff/hamsub.toml tune --corner ss_cold,ff_hot,tt --at temp=85,-20,27
--samples 0`, the filter edited in place and then restored) gave 108.67 MHz on 13/8 and 106.70 MHz on 15/8 at
ss_cold and 85 C, with the DC gain at -5.48 and -8.59 dB. The filter's peak fc there is about 108.7 MHz whatever the current. The trial cost 64 um of
PMOS mirror width (80 and 32 um against 32 and 16 um at 2 um length, about 128 um2 of gate) and up to 15/8 of the
filter's current on the top code, and bought no fc at the corner that binds. The legs are therefore kept, and
the tuning mode states the window that the codes reach, 107.3 to 129.8 MHz. Reaching 110 MHz at ss_cold and 85 C
needs headroom in the transconductor (its tails and loads at 1.08 V), not more bias range.
