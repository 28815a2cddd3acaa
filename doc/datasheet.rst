Geotrim front stage datasheet
=============================

Geotrim samples a 0.8 V differential input on four 200 fF MIM units per side, resolves 2.5 bits with six dual-pair comparators, and passes on the residue r = 4 vin - D Vref for the back end of a 10-bit, 10 MS/s pipeline. The three DAC units are 3-level elements whose order is scrambled every cycle, and a bridged 4-bit trim moves the gain in 0.2 % steps in both directions. The capacitor array is drawn, and every bench that holds it simulates its extraction (capacitance only). The other blocks are transistor schematics. Every figure below is from one run of ``.ci/run`` on a clean clone of the commit that bootstrapped the input gates and drew the array (``signoff run`` on signoff/array.toml and signoff/geotrim.toml), which CI repeats.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
   * - vdd, vss
     - supply
     - 1.14 to 1.26 V
   * - clk
     - input
     - 10 MHz square wave, sampling while high
   * - vinp, vinn
     - input
     - 0.6 V common mode, 0.8 V differential full scale
   * - vrefp, vrefn, vcm
     - input
     - 0.8, 0.4 and 0.6 V; DAC charge only, no DC current
   * - vrefp_ladder, vrefn_ladder
     - input
     - 0.8 and 0.4 V; 12.6 uA through the ladder
   * - outp, outn
     - output
     - residue, 0.6 V common mode, valid when p2e falls
   * - th[5:0]
     - output
     - comparator decisions to the scrambler
   * - pos[2:0], neg[2:0], trim_q[3:0]
     - input
     - element levels and registered trim code from the scrambler
   * - clk_logic
     - output
     - scrambler clock, rising with p1

Characteristics
---------------

.. list-table::
   :header-rows: 1

   * - Figure
     - Typical (tt, 1.2 V, 27 C)
     - Worst corner
     - Limit
     - Source
   * - Rebuilt input error over a 100-cycle ramp (% FS)
     - 0.030
     - 0.033 (ss_hot)
     - 0.1 at tt, 0.2 at every corner
     - extracted array
   * - Residue settling error after a full-scale step (% FS)
     - 0.0007
     - 0.0017 (ss_cold)
     - 0.1
     - extracted array
   * - The same at 20 MS/s (% FS)
     - 0.0049
     - 0.028 (ss_hot)
     - 0.1 (stretch)
     - extracted array
   * - Gain error after trim, 27 C code held over 1.14 to 1.26 V and 0 to 85 C (%)
     - 0.11 (85 C, 1.14 V)
     - 0.19 (ff_cold, 85 C, 1.14 V)
     - 0.3
     - extracted array
   * - Gain error before trim, code 8, 27 C, 1.2 V (%)
     - -0.26
     - -0.29 (ff_cold)
     -
     - extracted array
   * - Trim step at 27 C and 1.2 V (% per code)
     - 0.205
     - 0.204 to 0.208 (ss_hot, ff_cold)
     - 0.18 to 0.22 (own row)
     - extracted array
   * - Differential phase margin in hold (deg)
     - 76.8
     - 75.3 (ff_cold); 67.5 at ff, 85 C, 1.26 V
     - 60
     - extracted array
   * - Common-mode phase margin in hold (deg)
     - 91.6
     - 78.9 (ss_cold)
     - 60
     - extracted array
   * - OTA DC gain (dB)
     - 77.1
     - 75.4 (ss_hot); 70.2 at ff, 85 C, 1.14 V
     - 74 (design target)
     - extracted array
   * - Third harmonic of the sampled input near Nyquist (dBc)
     - -84.1
     - -79.4 (ss_cold)
     - -70 (own row)
     - extracted array
   * - Output common mode, cycles 10 to 15 after a supply ramp (mV from 0.6 V)
     - 1.0
     - 4.4 (ss_cold)
     - 20 (own row)
     - extracted array
   * - Worst comparator threshold error, 20 mismatch samples (mV)
     - 24
     - 24 (ss_cold)
     - 30
     - schematic
   * - Bias start-up time from a supply ramp (us)
     - 0.98
     - 1.07 (ss_hot)
     - 10
     - schematic
   * - Power at 10 MS/s (mW)
     - 0.78
     - 0.91 (ff_cold)
     - 4 at tt
     - extracted array
   * - Worst DAC unit charge against the feedback unit (%)
     - 0.014
     - 0.015 (ff, 85 C, 1.26 V)
     - 0.1 (own row)
     - extracted array alone

The rebuilt input is (D Vref + r) / 4 through an ideal back end, with Vref = 0.4 V and no offset or gain fitted out, against the input source sampled when p1e falls. The gain error is the sum of the three residue jumps at the positive thresholds, with DEM frozen, over 3 Vref, less one. Each jump is read from one input 20 mV below and one 20 mV above its threshold, and the input's share of the step is added back with the signal gain fitted in the same run. Trim picks code 7 at tt, ss_hot and ff_cold.

.. figure:: ramp_tt.png

   Residue and rebuilt input error over the 100-cycle ramp at tt (extracted array), from the stage bench of that run; ``make plots`` draws it from the run's record.

The sawtooth in the error comes from a residue gain slightly below four at trim code 8, which the ramp runs with.

.. figure:: array_layout.png

   The drawn capacitor array (layout/array.py), made by ``make plots``. The eight main units sit in one common-centroid row with the p side mirroring the n side, ringed by dummy units. Each side's bridge capacitor and fifteen trim units sit at the row's ends, and the switches are placed in the band above.

The crossings of supply, temperature and passives that no sign-off corner reaches are given in the crossings document. The noise estimate and the remaining curves of the stage (residue transfer, settling, loop gain, comparator thresholds, sampled spectrum, model against transistors) are not drawn yet.
