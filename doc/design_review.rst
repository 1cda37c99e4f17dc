Design review
=============

The plan was reviewed before any circuit existed, by reading and hand arithmetic only. Each finding below
was answered by a change to the plan, and the last column names the run or test that now shows it. A run
marked pending is on ``signoff/pending`` until it exists.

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
     - A bit is cleared only on 5 or more of 8, and the residue at the flash input is held below 1 mV.
     - row residual_offset; the logic testbench with a periodic residue is pending
   * - 10
     - At vcm = 0.75 V the input pair has about 45 mV of headroom at ss_cold.
     - medium
     - vcm is 0.8 V, which balances the input pair against the PMOS loads at 1.08 V and -20 C.
     - rows thd and sndr at ss_cold; the crossed-corner runs are pending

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
