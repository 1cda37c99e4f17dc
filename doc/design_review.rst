Design review
=============

The plan was reviewed before any circuit existed, by reading and hand arithmetic only. Each finding below
was answered by a change to the plan, and the last column names the run or test that now shows it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With a constant bias current, gm follows sqrt(beta I) and beta falls with temperature, so fc spreads
       1.6 to 1.9:1 over corners against the 1.67:1 that the fc row allows.
     - high
     - The transconductors are biased from a constant-gm cell with an rppd resistor, so fc follows 1/(R C).
       fc is centred near 120 MHz because rejection at 375 MHz holds only below about 160 MHz.
     - rows fc and rejection at -20, 27 and 85 C at every corner; row startup for the self-biased cell
   * - 2
     - A tone present during calibration leaks past a shunt short and moves the votes with its phase,
       so the trim ends anywhere.
     - high
     - Series transmission gates open during calibration and shunt gates tie the ring's inputs to vcm.
     - path bench, which runs its tone from the start through calibration (rows function_tt, sndr)
   * - 3
     - The comparator offset budget counted one preamp pair, but a differential-difference preamp has four
       matched devices.
     - medium
     - Input pair 10 um2, reference pair 40 um2, node C rescaled to 3 pF a side.
     - row comp_offset, mean RMS threshold error of all fifteen comparators over 12 samples
   * - 4
     - Undegenerated preamp pairs steer fully near 136 mV, so the end comparators lose gain and their
       offset grows to 7 to 15 mV sigma.
     - high
     - Both preamp pairs are degenerated for at least 240 mV of linear range.
     - flash bench ramp across all fifteen thresholds (row comp_offset)
   * - 5
     - References fed through 50 ohm shrink full scale to 292 mVpp, so a levelled input clips.
     - high
     - References are DC sources of at most 2 ohm, and the ladder is 1.6 kohm.
     - row function (tone level in dBFS) at every corner
   * - 6
     - Trim current into an output node that carries the biquad's damping has no DC effect, so the
       search runs to a rail.
     - medium
     - The biquad's damping loads its first node and its output integrator is lossless.
     - cal bench prints the step per code (step_mv); rows residual_offset and cal_cycles
   * - 7
     - CI time: residual faults and a path bench near the default 30 minute time-out would not fit.
     - high
     - Faults are aimed at short benches, sample counts are fixed, the path bench gets 90 minutes.
     - CPU time of each bench and CI wall time in the README
   * - 8
     - Small filter current sources give about 14 mV of path offset, beyond the trim range in some samples.
     - medium
     - Tails and loads are sized for 0.4 to 0.6 percent matching, and their capacitance is counted in C.
     - cal bench prints the untrimmed offset (untrimmed_mv); row residual_offset
   * - 9
     - A 4 to 4 tie that clears the bit, with a 125 MHz LO residue, leaves up to 4.8 mV of residual.
     - medium
     - A bit is cleared only on 5 or more of 8, and the residue at the flash input is held below 1 mV. The
       72-cycle calibration keeps the rule as 3 or more of 4 votes, one whole residue period.
     - row residual_offset; row logic_bench, whose testbench runs a periodic residue at a four-sample
       period (cases lo_residue_00 to lo_residue_06) and a tie in one vote (tie_in_one_vote)
   * - 10
     - At vcm = 0.75 V the input pair has about 45 mV of headroom at ss_cold.
     - medium
     - vcm is 0.8 V, which balances the input pair against the PMOS loads at 1.08 V and -20 C.
     - rows thd and sndr at ss_cold; the crossed-corner runs of ``doc/crossed_corners.md``

Second review
-------------

A second reading of the plan raised one case against the benches.

.. list-table::
   :header-rows: 1
   :widths: 4 40 30 26

   * - #
     - Failing case
     - Fix
     - Covered by
   * - R1
     - The residual offset was signed while its row has only an upper limit. A path offset of +40 mV
       ends the search at 00000 with 9 mV left and reads -9 mV, which passes. A reversed case reads -36 mV
       and passes too.
     - residual_mv is the magnitude of the difference, and the cal bench fails when it finds no 7-to-8
       transition.
     - tests/test_residual.py, with a large offset of each sign

Review of the first cut
-----------------------

After the first cut was simulated at every corner, the whole path was read again as netlists and benches and
the plan was revised for the corner and layout work. These findings came from that reading and from hand
arithmetic, and each changed the plan.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - sndr at ss_cold is 19.1 dB: one code in 128 reads 4 where the fit gives 7.6, a mix of 0111 and 1000
       from a late mid-scale decision that the binary one-hot encoder spreads over all four flip-flops.
     - high
     - The late decision came from the preamp's 0.5 V output level and 120 MHz pole at ss_cold, both changed
       in the new preamp. The encoder converts to Gray code before its first flip-flops, so a late comparator
       moves one bit, and then to binary in a second rank.
     - row sndr at every corner, whose path bench runs the encoder as logic written from its netlist over the
       record and its transistors on the array's decisions over 16 codes, which must agree; encoder bench (row
       encoder_bubble); the codes before and after in ``doc/failures/path-mid-scale-sparkle.md``
   * - 12
     - Gray equations alone drop the bubble correction: t1 to t7 and t9 high with t8 low reads 6.
     - medium
     - A majority of three neighbours, from nand2 and o21ai cells, ahead of the Gray terms.
     - encoder bench over every code and every single bubble at tt (row encoder_bubble, at most 1 LSB)
   * - 13
     - The preamp's 120 MHz pole costs the 58.6 MHz tone 0.96 dB, leaving the function row 0.04 dB inside its
       limit, and the drawn array only adds capacitance.
     - high
     - Preamp pole above 170 MHz at every corner on the extracted array.
     - array preamp bench on the extracted array (row preamp_pole at every corner); row function
   * - 14
     - End gain times bandwidth grows only with current at 1.08 V, so a 220 MHz pole with end gain 4 at every
       corner does not fit in 9 mW.
     - high
     - End gain at least 4 at tt and 3 elsewhere, pole above 170 MHz, flash up to 10 mW at tt.
     - rows preamp_gain_end_tt, preamp_gain_end, preamp_gain_mid_tt, comp_offset, comp_offset_stretch and power
   * - 15
     - fc spreads 1.65:1 against the 1.67:1 window, and the array's input capacitance lands on the output node.
     - medium
     - Re-centre the nominal code with the extracted array as load; a replica transconductor loop where that
       is not enough.
     - rows fc and rejection at every corner on the extracted array; the crossed corners in
       ``doc/crossed_corners.md``
   * - 16
     - A constant-gm resistor switched from the clock has no DC path, so the .ac benches would see an unbiased
       filter.
     - high
     - The fallback is the replica loop, which is defined at DC.
     - rows fc, rejection and cmfb_stability, whose .ac benches need a biased filter
   * - 17
     - The stability bench rebuilt the filter's three nodes by hand, so a changed filter could be judged on a
       stale copy.
     - medium
     - The integrator core is one subcircuit that hamsub_filter and the stability bench both instantiate, with
       the loops closed in the filter and broken in the bench.
     - row cmfb_stability
   * - 18
     - CPU: extraction, the model's block runs and XSPICE's trtol of 1 push CI towards 90 minutes.
     - medium
     - The array's own configuration carries one short row without mismatch. Every bench uses KLU, which the
       extracted array needs. The path and cal decks restore trtol 7 with ``set xtrtol=7`` and use gear
       integration, because trapezoidal runs with xtrtol stopped on a too-small timestep where the latches fire
       together. The logic waits 16 cycles after reset instead of 32, so calibration takes 104 cycles, and the
       cal deck's residual ramp and the thd runs are shorter. The model's block runs add about 6 minutes to each
       path run. Calibration has since been cut to 72 cycles, and the array is simulated through its
       finger-merged netlist (findings 19 and 20). The path bench runs the encoder's 534 transistors only on
       the recorded decisions over 16 codes, and the encoder as logic in the conversion run, which took the
       conversion run from 808.7 to 428.5 CPU seconds at tt (run E in the README).
     - CPU time of each bench and CI's wall time in the README

Review after the specification was built
----------------------------------------

Once both configurations signed off, the plan was revised for the cost of verifying the design, its offsets, the
drawn transconductor and trim DAC, and a tuning mode. A fresh reviewer read the specification, the revised plan,
the cells, the benches and the recorded sign-off run, worked cases by hand and ran no circuit. Each finding
changed the plan.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 19
     - A finger-merged netlist taken from Magic's raw output keeps neither the schematic's net names, so the
       preamp bench and the model's probes of xcomp8_outp come to nothing, nor pre_layout=0, so the kit adds its
       own overlap estimate of about 1.3 fF on each input device. The preamp's gain multiplies that onto the
       filter's output and takes fc at ss_cold below its limit. A check on the flash bench alone sees neither.
     - high
     - The merge starts from ``signoff extract`` (schematic names), keeps every capacitor and pre_layout=0, and
       writes each device's fingers as w per finger and m fingers with each net's junction areas averaged. It was
       adopted only once the flash thresholds, the preamp's pole and gains and fc at ss_cold matched the
       per-finger netlist side by side.
     - ``make compare-netlists`` (run N in the README: flash and preamp at tt, filter at ss_cold on both
       netlists); ``tests/test_merge_fingers.py``; rows fc, preamp_pole and comp_offset on the merged netlist
   * - 20
     - Drawing the transconductor undoes the saving: hamsub_gm has 146 fingers, so seven units extracted finger
       by finger add 1022 instances, more than merging the array removes.
     - high
     - Every drawn block goes through the same finger-merged netlist, about ten instances a unit, and CPU is
       measured with the drawn blocks included.
     - ``make compare-gm`` (runs R0 and R1 in the README: filter, thd, stability and cal on the unit's
       schematic, per-finger and merged netlists, with 10 merged instances a unit against 156); the CPU table U
       of the README (filter, thd and path before and after the drawn unit, side by side); run CI. The drawn trim
       DAC's 50 fingers merge into 20 instances, and its bits' mismatch before and after the merge is in the
       README's Drawn trim DAC section
   * - 21
     - The tuning mode's window: gm rises at most as the square root of the current, so code 111 lifts fc by about
       17 percent, to 111 to 114 MHz at ss_cold, and the top code raises every overdrive where ss_cold has 55 to
       65 mV of headroom.
     - medium
     - Give the legs upward range or state the window that the codes reach, and run thd and sndr at ss_cold on
       the top code. The locked fc row stays at code 100.
     - ``make tune`` (run T in the README: fc and rejection on the eight codes at tt, ss_cold and ff_hot and at -20,
       27 and 85 C, on the drawn array, units and trim DAC); thd and path on the chosen codes at ss_cold and ff_hot,
       at bins 15 and 31 (run P in the README). The codes reach 107.0 to 128.8 MHz over temperature, short of
       110 MHz at ss_cold and 85 C, which ``signoff/pending`` lists with its attempt
   * - 22
     - The systematic threshold budget of 0.7 mV sits under the flash bench's own floor: the row's RMS includes
       the common mean, a rising ramp lags through the preamp's pole and 2 mV steps quantise, so a perfect
       comparator reads about 0.98 mV. One unit device for both preamp pairs costs about 11 mW or doubles the
       reference pair's share of the offset.
     - medium
     - The flash bench reads each threshold as the mean of a rising and a falling ramp whose samples fall half a
       step apart, which cancels the lag. The reference pair keeps its area, and its length is set on the
       extracted array (2.27 um), where the latches' kickback spreads the end thresholds outward.
     - flash bench (rows comp_offset and comp_offset_stretch); ``tests/test_transitions.py``; the nominal
       thresholds before and after in ``doc/failures/flash-kickback-gain.md``

Review of the flash's gain, the band and the drawn mixer
--------------------------------------------------------

The landed project's path waveforms were read against an ideal quantiser, and the plan gained the flash's gain
at the slow corner, late decisions, a band bench and the drawn mixer. A fresh reviewer read the specification,
the plan, the cells and the path bench and ran no circuit. Finding 28 came from a run of the landed design at
ss_cold, and finding 29 from a front-end run of it at three corners. The rows below name what covers each finding so far, and say plainly where the covering run has not
been made yet.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 23
     - The preamp's pole is 200 to 203 MHz at every corner, yet the flash's fitted gain is 0.980 at tt and
       ff_hot and 0.950 at ss_cold, so bandwidth does not explain the slow corner's loss. The thresholds' static
       scale carries about 0.8 of its 3 percent (1.0013, 1.0091 and 0.9929 at tt, ss_cold and ff_hot).
     - high
     - Split the loss per corner (static scale, preamp response at 58.59375 and 121.09375 MHz, the flash alone
       driven by both tones) and use a reference pair that tracks the input pair.
     - not yet run: the gain table and the tracking reference pair are the next work on the flash; row
       sndr_stretch is still missed at ss_cold (22.48 dB in run CI of the README)
   * - 24
     - No bandwidth remedy reaches 0.98 at 58.6 MHz at ss_cold within the power, gain and offset budgets (at most
       1.18 times the pole, a degeneration capacitor boosting by at most 1.23).
     - high
     - Targets follow the budgets: static scale within 0.5 percent of one, ss_cold within 1 percent of tt, and
       0.88 or more at 121.1 MHz where the budgets allow, each remedy naming the rows that it spends.
     - not yet run: the preamp rows, comp_offset_stretch and the flash's power before and after a remedy
   * - 25
     - One 128-code record resolves the gain only to about 0.5 percent, and its ideal SNDR is not monotonic in
       gain.
     - medium
     - Judge the gain by continuous figures, keep the code fit as a cross-check and sndr as the path's judge.
     - not yet run: the code fit and its tests are not built yet
   * - 26
     - Levelled to 300 mVpp at the flash, a 121.1 MHz tone at ss_cold on the nominal code needs 2.24 times the
       drive, beyond the range where linearity is shown, and twelve path runs do not fit a 15-minute CI.
     - medium
     - A band bench outside CI holds the RF level that gives 300 mVpp at 58.6 MHz on the same code and corner,
       and judges each bin against an ideal quantiser.
     - partly: the path bench takes ``--at bias_code`` and ``--at tone_bin`` (run P in the README, bin 31 at
       ss_cold and ff_hot, levelled per bin); ``make band`` is not built yet
   * - 27
     - Shorted, the ring inputs see about 120 ohm to vcm, in operation about 55 ohm, so calibration cancels about
       2.2 times the operating self-mixing offset.
     - medium
     - The shunt path presents about the operating impedance, and the drawn mixer gets a row of its own.
     - not yet run: the mixer is still a schematic
   * - 28
     - At ss_cold a comparator near its threshold decided 591 ps before the encoder's clock edge, and the
       encoder's transistors gave a code one LSB off its logic.
     - high
     - Give the encoder's first rank more of the cycle, and measure the decision time against overdrive at
       ss_cold.
     - not yet run: the encoder is unchanged. Run X2 of ``doc/crossed_corners.md`` shows the same slow
       regeneration in the flash bench at ss_cold_low_bcs, and ``doc/failures/cal-centring-memory.md`` shows it
       as a memory band of comparator 8 at ss_cold
   * - 29
     - The trim DAC's fixed unit current against the filter's corner-following gm gave 1.41 to 1.86 mV steps,
       a span of 43.6 to 57.7 mV against 62.
     - medium
     - The unit current follows 1/R of an rppd resistor through a reference loop.
     - rows trim_span and trimdac_loop at every corner
