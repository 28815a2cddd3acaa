Crossings
=========

The sign-off corners put slow devices with weak passives and fast devices with strong passives, and each at one end of the supply and temperature ranges. The specification's ranges allow more combinations, so each block's shortest bench is also run at the crossings below with ``make crossings``, outside CI. The run uses the configuration ``benches/crossings.toml`` with the drawn array simulated from its extraction.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Temperature
     - Supply
     - Resistors and capacitors
   * - ff_hot_low
     - ff
     - 85 C
     - 1.14 V
     - bcs
   * - ff_hot_high
     - ff
     - 85 C
     - 1.26 V
     - bcs
   * - ss_cold_high
     - ss
     - 0 C
     - 1.26 V
     - wcs
   * - ss_bcs_cold
     - ss
     - 0 C
     - 1.14 V
     - bcs
   * - ff_wcs_hot
     - ff
     - 85 C
     - 1.26 V
     - wcs

Slow and cold at 1.14 V is the sign-off corner ss_cold. The passives are crossed against the transistors where the blocks are weakest: slow devices cold at the low supply (headroom, switch resistance, sampling linearity) and fast devices hot at the high supply (loop margin, leakage).

The benches are loop (hold-loop margin and DC gain), startup (bias), comparators (nominal devices, no mismatch), sampling (bootstrapped input gates), powerup (output common mode after a supply ramp, stage with the scrambler) and settle (full-scale step, 10 MHz).

Figures
-------

The table holds every figure of the last ``make crossings`` run, made on commit 783acf0 with the OTA resized for noise (1.06 pF Miller caps with a 0.8 kohm zero, 600 fF output loads) and the comparators before their resizing for offset (transistor schematics with the extracted array). A figure outside its limit is marked as missed.

The crossings were not run again after the OTA took its rate legs (commit d1ddc8d and later), so the table holds figures of the earlier circuit. The rate grid (doc/rate_grid.txt, ``make rate-grid`` on commit cb3b80b) runs the loop bench at 85 C and both supplies for every process and rate, the crossing that phase_margin_fast_hot covers.

.. include:: crossings_table.rst

Misses and what was done
------------------------

The first run was made on the schematic array with the first Miller network (270 fF, 1.5 kohm) and the settle bench's input edges still at the read instant. Its figures were kept from that run's values before the next run replaced them.

.. include:: crossings_first_table.rst

The first run, with the schematic array and the first Miller network (270 fF, 1.5 kohm), missed the hold-loop phase margin for the fast process at 85 C: 57.2 degrees at 1.14 V and 56.1 degrees at 1.26 V (54.4 degrees with the extracted array). The Miller network is now 350 fF with 2.2 kohm, and the case is kept as the row phase_margin_fast_hot of ``signoff/geotrim.toml`` (ff_cold process at 85 C and both supplies), which CI runs.

The OTA's DC gain misses the plan's floor of 74 dB for the fast process at 85 C in every run. With the OTA resized for noise it reads 67.8 dB at 1.14 V, 69.2 dB at 1.26 V and 70.1 dB with wcs passives, about 2.5 dB under the earlier OTA (70.2, 71.7 and 72.7 dB). The floor is a design target of the plan, not a row of the specification. It protects the gain after trim, and gain_after_trim is run by CI at exactly these conditions (ff_cold process at 85 C and 1.14 and 1.26 V), where it reads 0.23 % against 0.3 %. The gain was not raised.
