DEM gain over pooled draws
==========================

The stretch row dem_sfdr_gain is the median, over 40 drawn sets of unit errors, of the model's SFDR with DEM on less its SFDR with DEM off. Each set draws the three DAC units and the feedback unit at the kit's cap_cmim sigma (1 % over the square root of the area, 0.087 % per unit, p and n sides drawn apart), and each is trimmed as production would trim it. One draw's gain can be anything from a few decibels of loss to 20 dB, so a median of 40 draws moves by more than a decibel with the seed. ``make dem-pool`` therefore runs the model alone over 200 sets with the same seed, sine and parameters. The first 40 sets are the model bench's own.

The figures below come from the model, with the parameters that the model bench wrote at tt (its record's ``model_params.txt``, block runs of the schematic with the extracted array), and were made by

.. code-block:: sh

   signoff sim signoff/geotrim.toml model --corner tt --out build/model/tt -j 2
   make dem-pool POOL_RECORD=build/model/tt/spec/model/tt

.. list-table::
   :header-rows: 1

   * - Draws
     - Median SFDR gain
   * - 1 to 40 (the model bench's dem_sfdr_gain)
     - 6.27 dB
   * - 41 to 80
     - 3.77 dB
   * - 81 to 120
     - 5.41 dB
   * - 121 to 160
     - 4.49 dB
   * - 161 to 200
     - 6.51 dB
   * - all 200
     - 5.19 dB

Over the 200 draws the gain runs from -4.7 to 20.6 dB, with quartiles of 1.1 and 10.4 dB, and 45 % of the draws gain 6 dB or more. The row's 6.27 dB therefore lies in the upper part of what 40 draws can give, and the pooled median is about 1 dB short of 6 dB. The gain follows the ratio of the element mismatch to the DAC step error that the trim leaves common to every element (up to half a step, 0.1 %), because DEM spreads the mismatch but not the common error, whose third harmonic remains with DEM on. Read from the 200 draws' parameters and codes, the common error has a median of 0.056 % and the rms element mismatch one of 0.041 %. The quarter of the draws with the smallest ratio gains a median of 0.5 dB and the quarter with the largest 14.0 dB.

The pooled run takes about 130 CPU seconds (two Icarus runs at a time) and writes each draw's trim code and gain to ``gains.csv`` in ``build/model/pool``.
