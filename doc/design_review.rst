Design review
=============

The plan was reviewed before any circuit existed, by reading and hand calculation, and fixed. A second reading of the plan added R1, and a review of the whole stage at schematic level added R2 to R9, of which R7 to R9 concern the model. The review of the finished stage added R10 to R20, and a review of the plan beyond the specification (rate modes, power-down, noise, comparator offset, CI budget) added B1 to B5. A reading of the datasheet against the current circuit added D1. The table gives each finding, its severity, the fix and what covers it now.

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
     - loop bench, cm_pm_deg 78.9 to 93.5 degrees at the four corners; the stage benches fail when the output common mode is more than 20 mV from 0.6 V in a cycle that they read. A planted fault that crosses the array's outputs in the loop bench must read a negative margin.
   * - F2
     - Ladder current through the 50 ohm reference sources shifts the DAC level by 0.625 mV and the rebuilt input by 0.117 % FS.
     - serious
     - The ladder has its own reference pins.
     - stage bench prints ref_dc_ua, 0.35 to 0.40 uA at the four corners (the charge of the DAC units, no ladder current); ramp_typical met at 0.030 % FS
   * - F3
     - A residue peak in % of 0.8 V could never reach 100, so a comparator 60 mV off would pass.
     - serious
     - residue_peak_pct is 100 max|r| / Vref.
     - ``tests/test_residue.py``: a clean ramp peaks at 90, a threshold moved 60 mV either way peaks above 100, missing or garbled records fail
   * - F4
     - CI's CPU time was about 220 minutes.
     - serious
     - Only the stage ramp runs 100 cycles; mismatch runs a 36-cycle window; trim from one measurement; model rows at tt.
     - the full runs are timed bench by bench, and the closing record of each change gives CI's CPU minutes
   * - F5
     - At ss_cold the comparator pairs have about 0.2 V overdrive and offset grows.
     - minor
     - comparator_threshold runs its 20 samples at tt and ss_cold.
     - comparators bench, 20 samples at tt and at ss_cold: 24 mV worst at both
   * - F6
     - A 66 dB gain floor leaves 0.28 % gain drift against 0.3 %.
     - minor
     - DC gain at least 74 dB at every corner, 1/(A beta) moves at most 0.1 % within a process.
     - loop bench dc_gain_db 75.4 to 77.8 dB at the four corners (70.2 to 72.7 dB for the fast process at 85 C, a crossing, see doc/crossings.rst); trim bench holds the 27 C code over supply and temperature with 0.19 % worst
   * - F7
     - The CM crossover sat close to the non-dominant pole, giving 51 degrees.
     - minor
     - Non-dominant pole at least 2.5 times the larger crossover.
     - loop bench with the extracted array: differential margin 75.3 degrees or more and common-mode margin 78.9 degrees or more at the four corners, and 67.5 degrees or more for the fast process at 85 C (row phase_margin_fast_hot)
   * - F8
     - C_x left out the input pair, so beta is 0.20 and settling at 20 MS/s misses.
     - minor
     - C_x = 200 fF in the budget, GBW target 350 MHz.
     - settle bench at 20 MHz (stretch row): 0.028 % FS worst on the extracted array
   * - F9
     - The DAC could first apply the previous cycle's code when p2 rises.
     - minor
     - DAC switches engage on p2d, drivers are break-before-make.
     - settle bench, step from -FS to +FS: 0.0017 % FS worst at 10 MHz on the extracted array
   * - F10
     - Unregistered trim pins would change the feedback capacitance during hold.
     - minor
     - trim is registered on clk_logic.
     - scrambler testbench: a trim change between edges reaches trim_q only at the next edge (met, logic bench)
   * - F11
     - Timing budgets were stated at ss_cold, while gates are slower at ss_hot.
     - minor
     - Budgets hold at the slower of ss_hot and ss_cold.
     - stage and settle benches run at ss_hot; the settle bench prints the p1/p2 non-overlap (1.25 ns at ss_hot, 0.66 ns at ff_cold)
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
   * - R2
     - The jump sum added the input's share of each step back at the ideal gain of 4, which read the gain error 10 (4 - G) % high and the trim step as 0.138 % per code.
     - serious
     - The share is added back with the signal gain fitted in the same run, within each code.
     - ``tests/test_residue.py``: G = 3.96 with exact DAC steps gives 0 (+0.4 % at the ideal gain), and gain and steps both off give the known error. The trim bench searches at codes 8 and 7 in one run and prints step_pct, held to 0.18 to 0.22 % by the row trim_step: 0.204 to 0.208 % per code at tt, ss_hot and ff_cold on the extracted array
   * - R3
     - After the supply ramp the output common mode came within 20 mV of VCM only at 1.8 to 2.1 us, while the trim bench read its jumps from 0.8 us.
     - serious
     - cm1 is reset to the equalised first-stage outputs in p1, a detector in the CMFB holds cmc at vcmref and the outputs at vcm until the bias carries current, and the refresh caps are 120 fF.
     - powerup bench and the row powerup_common_mode (20 mV at the ends of cycles 10 to 15): 4.4 mV at worst (ss_cold), within 20 mV by 0.38 to 0.48 us. The stage, window, settle and trim benches fail when the common mode is more than 20 mV off in a cycle that they read (``residue.check_common_mode``, tested in ``tests/test_residue.py``), and the settle bench warms up for 1 us instead of 2.
   * - R4
     - The loop bench closed the hold loop through stand-in capacitors.
     - minor
     - The loop bench holds circuits/array.sp in its hold state, simulated from the drawn array's extraction.
     - loop bench at every corner: 75.3 degrees or more, common mode 78.9 degrees or more; at the crossings in ``doc/crossings.rst``
   * - R5
     - The OTA's vbn port was not used.
     - minor
     - Dropped from the OTA.
     - Reading of circuits/ota.sp and its instances.
   * - R6
     - The input transmission gates are near threshold at mid-rail at ss_cold, which gives a sampled third harmonic near -35 dBc near Nyquist.
     - serious
     - One bootstrapped gate line a side (circuits/bootstrap.sp) for the input NMOS, with the PMOS kept.
     - sampling bench and the row sampling_hd3 (at most -70 dBc at every corner): -84.1 dBc at tt, -79.4 dBc at ss_cold. Without the bootstrap the same bench read -34.2 dBc at ss_cold.
   * - R7
     - The model's sub-ADC and the transistors can decide differently on a ramp sample within 2 mV of a threshold, which moves one residue by Vref.
     - serious
     - The model applies the element levels that the transistors applied in each cycle, and its own sub-ADC is checked in the model bench.
     - stage bench: model_error_pct at every corner, 0.013 (ss_cold) to 0.021 (ss_hot) % FS against 0.1 (row model_agreement). tests/test_model.py runs the model's own sub-ADC in Icarus against known thresholds.
   * - R8
     - A closed form from the element errors alone misses the model's third harmonic by 3.5 to 15 dB, because finite gain, the summing node and the trim add a DAC step error.
     - serious
     - The closed form uses the same static errors as the model, at a low input frequency, with element errors clear of a null.
     - model bench at tt: 0.027 dB (row model_spurs). tests/test_model.py checks the closed form against the spectrum of a known staircase within 0.05 dB.
   * - R9
     - A comparator on the wrong ladder tap lives only in subadc.sp, so a model whose thresholds come from the ladder alone would not move.
     - serious
     - The model bench reads its thresholds from a block run of subadc as wired.
     - The fault subadc_wrong_tap (a comparator on the +-250 mV taps instead of +-150 mV) moves the model's third harmonic 28.2 dB off the closed form, and model_spurs fails.
   * - R10
     - The array's unit row saw neither placement nor dummies: a row with no common centroid, unmirrored sides or no dummies passed DRC, LVS and the row.
     - serious
     - benches/array_placement.py reads each main unit's position from the GDS and prints the element error per unit density gradient in x and y and the main units lacking a neighbour; unit_error is tightened to 0.03 %.
     - signoff/array.toml rows placement_gradient_x/y (0) and placement_neighbours (0); faults array_netlist_order (45 um), array_end_dummies (2) and array_band_short (unit_error 0.045 to 0.055 %) are caught. A layout whose sides are unmirrored but keep a common centroid is not seen by the gradient figure.
   * - R11
     - The array's matching row ran without mismatch.
     - serious
     - array_units holds one copy of the array under mismatch; the row element_spread takes the sigma over 30 fixed seeds.
     - element_spread 0.051 % at tt against 0.085 % (0.050 % predicted from the kit's sigma); unit_error stays as the systematic figure.
   * - R12
     - The model bench never reset the scrambler, so dem_sfdr_gain compared two frozen orders.
     - serious
     - The bench resets the scrambler as its own testbench does, stops on an unknown state and requires all six orders with DEM on.
     - model bench at tt: 6.27 dB over the 40 draws, 5.19 dB over 200 pooled draws (``make dem-pool``); ``tests/test_model.py`` runs the old reset and a scrambler missing one order, and both fail.
   * - R13
     - The model's sampler compared intervals exactly and dropped the slope when an input update fell on the sampling edge.
     - serious
     - Intervals are compared with a margin of half a picosecond.
     - ``tests/test_model.py``: a 4.84 MHz sine updated every 0.1 ns holds within 20 uV of the lagged sine, and the exact compare fails in a copy.
   * - R14
     - The production trim read one cycle per input, which the stage's own noise defeats.
     - serious
     - The procedure averages N cycles per input, N from the noise estimate (104 at 229 uV); netlist runs use one and print it.
     - ``tests/test_trim.py`` with seeded noise at 229 uV: 180 of 200 parts on their best code, none stopped, against 153 stopped with one cycle.
   * - R15
     - The trim's code was extrapolated from codes 8 and 7, and its check shared the extrapolation.
     - moderate
     - The search reads codes 8, 7 and 6 and then the predicted code and its neighbour until two adjacent codes straddle zero; ``make trim-check`` reads the chosen code and both neighbours and requires the best.
     - ``make trim-check`` (outside CI): the array with -1 % feedback units picked 11, the measured best (+0.092 %, against -0.118 % at 12); a test with unequal bit weights.
   * - R16
     - The bootstrap put more than 1.5 V across XMOP at ff_cold at the clock edges, and the sampling bench's 1 ns step read it low.
     - serious
     - XMOP is 3 um wide and ctl has 10 fF to vss; a bench on a 20 ps step.
     - row bootstrap_stress at ff_cold: 1.315 V against 1.5 V, 1.48 V with the input 0.2 V beyond full scale (printed).
   * - R17
     - The comparator row never visited ss_hot, and its 4 mV step was coarse.
     - moderate
     - The project's own row at ss_hot with 20 samples; a 3 mV step. The bench prints each comparator's signed error, and CI prints their mean and sigma (``make comparator-stats``). The input and reference pairs are 10 um2 (2.5 times), with 8 um clock switches, 100 fF integrating caps, 2.4 pF tap decoupling and 0.5 um latch devices.
     - comparator_threshold_hot 13.5 mV at ss_hot; the locked row 13.5 mV at tt and ss_cold. Sigma 4.7 mV at tt, 4.3 mV at ss_cold, 4.7 mV at ss_hot, against 6 mV; the worst error 13.5 mV.
   * - R18
     - The start-up detector's claim held only for fast supply ramps; the datasheet lacked power sequencing and freeze timing.
     - minor
     - The detector is unchanged, and the comment in circuits/cmfb.sp, the README and the datasheet now say that it gives the sense caps their working charge only on ramps under about 0.3 us. The datasheet states the power sequencing and that freeze is sampled on the rising edge of clk_logic.
     - powerup_slow bench, outside CI (``make powerup-slow``): after a 10 us ramp, 4.4 mV at cycles 105 to 110 at ss_cold and 1.0 mV at ss_hot, as after the 100 ns ramp, and within 20 mV from 8.6 and 8.4 us on. The dip to 0.7 V was not run again.
   * - R19
     - The input-referred noise estimate (211 to 229 uV) is as large as the quantization noise.
     - serious
     - The OTA has 1.06 pF Miller caps with three times the first stage's current, a 0.8 kohm zero, 600 fF on each output and a second stage at 150 uA a side (the sizing calculation in doc/ota_sizing.rst).
     - row total_noise (170 uV, every corner): 149 uV at tt, 161 uV at ss_hot.
   * - R20
     - CI took 271 to 344 CPU minutes.
     - serious
     - Charge tolerance and a 2 ns maximum step in the stage-level benches, shorter warm-ups, the trim search once a corner, the window read at the inputs next to each threshold, a coarse and a fine pass in the comparators bench, and trapezoidal steps in the model's block runs.
     - .ci/run on a clean clone of d1ddc8d, with the rate legs, power-down and their rows: 139.9 CPU minutes, 10.1 times the 833 s of one stage bench run at tt of 782669b timed beside it, over the budget of 7; the legs add about 31 % to every stage-level bench. On 1afa487, with the resized OTA and comparators and the noise row: 91.8 CPU minutes, 6.1 times the 897 s of one stage bench run at tt of 782669b timed beside it. On 8d4b366: 86.6 CPU minutes, 6.1 times 848 s. Before that, on de150d9: 67.1 CPU minutes, 6.1 times the 657 s of the same stage run on the same machine. A later run of the same code took 91.7 minutes while the machine ran slower, 5.8 times that stage run timed again after it (951 s). The stage bench takes 40 % of the simulator's time, trim 22 %, settle 9 %, comparators 7 %, powerup 6 %, sampling 6 % and window 5 %.
   * - B1
     - Scaling the OTA current by switched mirror legs breaks its replicas: the loads and M5 go into triode at four times the current, and cmc falls under the level where M6 leaves saturation at ss_hot.
     - serious
     - The OTA's current is in four legs, each a full slice switched at its gates (tail, loads, cascodes, second stage, M8 and unit copies of the cascode replica), so every device keeps its density and the replica follows the rate with a fixed lift. M8's legs switch with M7's. vcmref, vcmi and the start-up detector stay at one unit. The first stage stops at 1.375 times its current, where the pair's tail leaves saturation at ss_hot.
     - The loop bench's operating-point check at every rate and corner (make rate-grid): loads at least 14 mV, cascodes 49 mV, M5 24 mV, M6 199 mV and the tail 13 mV above saturation. Rows phase_margin_rates and cm_phase_margin_rates at 5 and 30 MS/s, every corner: at least 66.9 and 69.6 degrees. Power-up at half the current: the powerdown bench's case with pd held from power-up, at 5 MS/s in make powerdown-grid.
   * - B2
     - The noise budget took 2kT/C at 27 C, while the row holds at 85 C.
     - serious
     - The noise bench takes 2kT/C at the run's temperature and prints each device group's share. The breakdown at ss_hot showed the second stage's share, which fell with its current and the output load rather than with longer M7 and M8.
     - row total_noise at every corner; the shares are printed.
   * - B3
     - Noise, speed and power were planned apart, and four times the current with the noise changes reaches about 4.1 mW at 40 MS/s.
     - serious
     - One sizing calculation (doc/ota_sizing.rst). Power does not limit the top rate: with Cc fixed by the noise, four times the current gives a 49 MHz crossover at ss_hot, which settles at 30 MS/s, so the top rate is 30 MS/s at about 2.7 mW.
     - The power bench at tt: 0.49, 0.90, 1.50 and 2.06 mW at 5, 10, 20 and 30 MS/s (row power_top_rate). The settle bench at 30 MS/s meets 0.1 % at tt and ff_cold but reads 0.159 % at ss_cold and is void at ss_hot, so settling_30msps is open after three recorded attempts; the top rate is limited by the first stage's headroom, not by power.
   * - B4
     - The power-up common-mode row reads cycles 10 to 15, which at 40 MS/s is 0.25 to 0.375 us, before a 60 mV error at the detector's release has fallen under 20 mV.
     - moderate
     - Wake-up is stated in time: row wakeup, at most 2 us, worst of pd from power-up, pd while clocked and a 100 ns pulse; the powerup row stays at 10 MS/s.
     - wakeup 0.53 us at ss_cold and 10 MS/s (0.23 to 0.38 us at the other corners); make powerdown-grid runs every rate and corner.
   * - B5
     - The named levers could not bring CI under 200 CPU minutes, and the mode rows at every corner would add more.
     - serious
     - The trim search runs once a corner, the window bench reads the inputs next to each threshold, the stage benches take a 2 ns maximum step and shorter warm-ups, settle and powerup a larger charge tolerance, the model's block runs trapezoidal steps. New rows run at their binding corners.
     - The CI run's CPU time against one stage run (R20): 6.1 on 1afa487, 10.1 on d1ddc8d with the rate legs, so B5 is open again. The levers measured since: chgtol=1e-13 in the stage bench saved 16 % of its CPU and moved model_error_pct by 0.009 % FS at ss_cold; the rate decoder was cut from 36 to 26 devices; leg 0 without its gate switches would save 16 devices.
   * - D1
     - The datasheet's characteristics and trim tables kept figures from before the rate legs, giving code 7 where the stage trims to code 6.
     - moderate
     - Refilled from one clean-clone CI run, which the datasheet names.
     - clean-clone CI run of 27dc27c
