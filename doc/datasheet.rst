Geotrim front stage datasheet
=============================

Geotrim samples a 0.8 V differential input on four 200 fF MIM units per side, resolves 2.5 bits with six dual-pair comparators, and passes on the residue r = 4 vin - D Vref for the back end of a 10-bit, 10 MS/s pipeline. The three DAC units are 3-level elements whose order is scrambled every cycle, and a bridged 4-bit trim moves the gain in 0.2 % steps in both directions. Every figure below is from the transistor schematic (no layout is drawn yet), from one run of ``signoff run signoff/geotrim.toml`` on the commit that added this datasheet, which CI repeats.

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
   * - Rebuilt input error over a 100-cycle ramp (% FS)
     - 0.032
     - 0.047 (ss_cold)
     - 0.1 at tt, 0.2 at every corner
   * - Residue settling error after a full-scale step (% FS)
     - 0.0022
     - 0.0041 (ss_hot)
     - 0.1
   * - The same at 20 MS/s (% FS)
     - 0.0018
     - 0.0046 (ss_hot)
     - 0.1 (stretch)
   * - Gain error after trim, 27 C code held over 1.14 to 1.26 V and 0 to 85 C (%)
     - 0.076
     - 0.15 (ss_hot, 0 C, 1.14 V)
     - 0.3
   * - Gain error before trim, code 8, 27 C, 1.2 V (%)
     - -0.175
     - -0.185 (ss_hot)
     -
   * - Differential phase margin in hold (deg)
     - 69.2
     - 67.7 (ff_cold)
     - 60
   * - Common-mode phase margin in hold (deg)
     - 98.2
     - 96.6 (ss_cold)
     - 60
   * - OTA DC gain (dB)
     - 77.2
     - 75.5 (ss_hot)
     - 74 (design target)
   * - Worst comparator threshold error, 20 mismatch samples (mV)
     - 24
     - 24 (ss_cold)
     - 30
   * - Bias start-up time from a supply ramp (us)
     - 0.99
     - 1.06 (ss_hot)
     - 10
   * - Power at 10 MS/s (mW)
     - 0.77
     - 0.89 (ff_cold)
     - 4 at tt

The rebuilt input is (D Vref + r) / 4 through an ideal back end, with Vref = 0.4 V and no offset or gain fitted out, against the input source sampled when p1e falls. The gain error is the sum of the three residue jumps at the positive thresholds, with DEM frozen, over 3 Vref, less one. Trim picks code 7 at every corner.

.. figure:: ramp_tt.png

   Residue and rebuilt input error over the 100-cycle ramp at tt (schematic), from the stage bench of that run; ``make plots`` draws it from the run's record.

The sawtooth in the error comes from a residue gain slightly below four at trim code 8, which the ramp runs with, and the bend at the left end from the output common mode still settling in the first ramp cycles. The trim search picks code 7, which brings the jump sum within 0.04 % of its ideal at tt.
