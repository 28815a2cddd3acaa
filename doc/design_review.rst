Design review
=============

The plan was reviewed before any circuit existed, by reading and hand calculation, and fixed. A second reading of the plan added R1. The table gives each finding, its severity, the fix and what covers it now.

.. list-table::
   :header-rows: 1

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - A passive SC CMFB on the first-stage NMOS loads closes a positive common-mode loop, and the outputs run to a rail.
     - serious
     - cmc drives part of the second stage's PMOS sources; the first stage holds its own common mode.
     - loop bench, cm_pm_deg 96.6 to 98.2 degrees at the four corners; the stage ramp holds the output common mode near 0.6 V at every corner. A planted fault that crosses the loop bench's feedback units must read a negative margin.
   * - F2
     - Ladder current through the 50 ohm reference sources shifts the DAC level by 0.625 mV and the rebuilt input by 0.117 % FS.
     - serious
     - The ladder has its own reference pins.
     - stage bench prints ref_dc_ua, 0.35 to 0.40 uA at the four corners (the charge of the DAC units, no ladder current); ramp_typical met at 0.032 % FS
   * - F3
     - A residue peak in % of 0.8 V could never reach 100, so a comparator 60 mV off would pass.
     - serious
     - residue_peak_pct is 100 max|r| / Vref.
     - ``tests/test_residue.py``: a clean ramp peaks at 90, a threshold moved 60 mV either way peaks above 100, missing or garbled records fail
   * - F4
     - CI's CPU time was about 220 minutes.
     - serious
     - Only the stage ramp runs 100 cycles; mismatch runs a 36-cycle window; trim from one measurement; model rows at tt.
     - the first full run measured about 130 CPU minutes (stage 44, trim 48, settle 14, window 14, comparators 12, the rest under 2); the closing record gives the per-bench figures
   * - F5
     - At ss_cold the comparator pairs have about 0.2 V overdrive and offset grows.
     - minor
     - comparator_threshold runs its 20 samples at tt and ss_cold.
     - comparators bench, 20 samples at tt and at ss_cold: 24 mV worst at both
   * - F6
     - A 66 dB gain floor leaves 0.28 % gain drift against 0.3 %.
     - minor
     - DC gain at least 74 dB at every corner, 1/(A beta) moves at most 0.1 % within a process.
     - loop bench dc_gain_db 75.5 to 77.8 dB at the four corners; trim bench holds the 27 C code over supply and temperature with 0.15 % worst
   * - F7
     - The CM crossover sat close to the non-dominant pole, giving 51 degrees.
     - minor
     - Non-dominant pole at least 2.5 times the larger crossover.
     - loop bench: differential margin 67.7 degrees or more and common-mode margin 96.6 degrees or more at the four corners
   * - F8
     - C_x left out the input pair, so beta is 0.20 and settling at 20 MS/s misses.
     - minor
     - C_x = 200 fF in the budget, GBW target 350 MHz.
     - settle bench at 20 MHz (stretch row): 0.0046 % FS worst on the schematic array
   * - F9
     - The DAC could first apply the previous cycle's code when p2 rises.
     - minor
     - DAC switches engage on p2d, drivers are break-before-make.
     - settle bench, step from -FS to +FS: 0.0041 % FS worst at 10 MHz on the schematic array
   * - F10
     - Unregistered trim pins would change the feedback capacitance during hold.
     - minor
     - trim is registered on clk_logic.
     - scrambler testbench: a trim change between edges reaches trim_q only at the next edge (met, logic bench)
   * - F11
     - Timing budgets were stated at ss_cold, while gates are slower at ss_hot.
     - minor
     - Budgets hold at the slower of ss_hot and ss_cold.
     - stage and settle benches run at ss_hot; the settle bench prints the p1/p2 non-overlap (1.24 ns at ss_hot, 0.66 ns at ff_cold)
   * - F12
     - The trim step in signal gain and in the jump sum differ; the gain was not defined.
     - minor
     - Gain error is the jump sum over 3 Vref, less one.
     - trim bench sums the jumps with DEM frozen; ``tests/test_residue.py`` checks the jump sum and the code choice on known answers
   * - R1
     - Fields of three adjacent LFSR bits let each ordering have only two successors, so the DEM is not zero-order and mismatch noise is coloured.
     - serious
     - Field k takes state bits k, k+5 and k+10.
     - scrambler testbench prints pair_error_pct (8.05 % over one period); ``tests/test_logic.py`` fails it above 15 % and shows the adjacent fields at 163 %
