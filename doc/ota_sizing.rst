OTA sizing for noise, settling and power
========================================

The OTA is sized at 10 MS/s, the specification's operating point, so that it meets the noise budget there, and so that the rate modes can reach their fastest rate by scaling its currents. This note gives the calculation and the runs behind each number. Every figure here comes from ``signoff sim`` of one bench at one corner on the schematic OTA, CMFB and bias with the drawn array from its extraction, unless it says otherwise.

Noise
-----

The stage's input-referred noise is the OTA's hold-phase output noise divided by the stage gain of four, added in power to the 2kT/C of the 0.8 pF that each side samples. The kT/C part is 101 uV at 27 C and 106 uV at 85 C (ss_hot, where the capacitors are 10 % larger), so a total of 170 uV leaves the OTA 533 uV at the output at ss_hot. The aim of 150 uV at tt leaves it 444 uV.

In the hold loop the OTA's output noise has three parts, which scale differently:

* The first stage (input pair and loads). Its density at the input is that of the pair times a factor (1 + gm3/gm1 and the cascodes' share), and the loop passes it up to its closed-loop bandwidth with a gain of 1/beta. Its power at the output is therefore about kT (1 + gm3/gm1) / (beta Cc), independent of gm1 for a given Miller capacitance Cc. This is the term that Cc sets.
* The second stage. Above the loop's crossover its sources' noise current (M5, M7 and M8, in proportion to their gm) flows into the output node, so it scales with the second stage's current and falls as 1/CL^2 with the output load. A large zero resistor takes away the second stage's local feedback above about 100 MHz, where this part peaked.
* The array's switches in hold. Their resistance noise reaches the output through the DAC units' gain, within the loop's bandwidth. The array is drawn, and this part was left as it is: 14 % of the output noise at tt, 24 % at ss_hot.

The per-device breakdown of the noise bench at ss_hot before the change gave 812 uV at the output: input pair 37 %, first-stage loads 16 %, array switches 16 %, M7 10 %, M8 7 %, M5 5 %, cascodes M4 3 %, M6 3 % and the zero resistors 4 %. With about 28 % in the second stage and 16 % in the array, Cc alone could not bring the output under 533 uV, so all three parts were addressed:

.. list-table::
   :header-rows: 1

   * - Change
     - Reason
     - Output noise at tt (uV)
   * - Before
     -
     - 742
   * - Cc 350 fF to 700 fF, first stage doubled, zero resistor halved
     - first-stage part with 1/Cc, zero held near three times the crossover
     - 602
   * - 300 fF on each output
     - second-stage part with 1/CL^2
     - 545
   * - Second stage from 224 uA to 150 uA a side, first stage three times its old current, Cc 940 fF, 440 fF on each output
     - second-stage part with its current
     - 467
   * - Cascodes M4 from 2 um to 1 um long
     - their 1.2 pF source node let their noise through above 100 MHz, and it cost 8 degrees at ff and 85 C
     - 465
   * - Cc 1.06 pF, zero resistor 0.8 kohm, 600 fF on each output, cascodes 1 um at the replica's density
     - first-stage part, margin still over 65 degrees
     - 432
   * - Input pair back from 150 um to 60 um, cascodes at half the replica's density (96 um)
     - loop gain at low frequency (below), loads out of triode at ss_cold
     - 439

The input pair's width turned out not to matter for the noise. At 150 um it gave 432 uV and at 60 um 436 uV, because the larger gm of the wide pair was offset by its gate capacitance on the summing node, which lowers beta. The wide pair halved the hold loop's gain at low frequency, though, since its Cgd multiplied by the first stage's gain dominates the summing node's capacitance there (the model's c_summing went from 1.5 pF to 3.9 pF). The pair therefore stays at 60 um. The cascodes run at half the replica's density so that the loads keep 38 mV or more above saturation at ss_cold.

The resulting OTA (commit be49554) gives, from the noise bench run at each corner:

.. list-table::
   :header-rows: 1

   * - Corner
     - OTA output (uV)
     - kT/C (uV)
     - Total input-referred (uV)
   * - tt
     - 439
     - 101
     - 149
   * - ss_hot
     - 485
     - 106
     - 161
   * - ss_cold
     - 473
     - 92
     - 150
   * - ff_cold
     - 435
     - 102
     - 149

At tt the pair gives 40 % of the output noise, the loads 27 %, the array 14 %, M7 6 %, M8 4 %, M5 4 %, M6 2 % and the zero resistors 3 %. About a tenth of the total is the pair's and the loads' flicker noise between 10 kHz and 1 MHz.

Settling
--------

The loop crossover at 10 MS/s is 33 MHz at tt and 27.5 MHz at ss_hot, with at least 67 degrees of margin at every corner, the least at ff and 85 C. The settle bench gives 0.005 % FS or less at every corner at 10 MS/s, against 0.1 %. At 20 MS/s it gives 0.02 % or less at tt, ss_cold and ff_cold and 0.11 % at ss_hot, where the stretch row asks for 0.1 %.

The plan's estimate for 40 MS/s takes the DAC's 8 ns window after the clock generator's delays and a single-pole loop, which asks for a 1.1 ns time constant and a crossover of 145 MHz at ss_hot. The measured settling is faster than that rule says: at 20 MS/s the window is about 20.5 ns, and a single pole at 27.5 MHz would leave 3 % of the step, where the bench reads 0.11 %. The loop's second pole and its zero make the step decay at about the closed-loop bandwidth, 1.6 times the crossover. We therefore scale from the measured point: for 0.1 %, the window times the crossover must be at least about 20.5 ns x 28 MHz = 0.58. At 40 MS/s (8 ns) that asks for about 72 MHz at ss_hot, at 30 MS/s (12.2 ns) for about 48 MHz. This rule rests on one point, and the 20 MS/s figure moved between 0.04 and 0.25 % with the output load and the second stage's current at the same crossover, so the settle bench at each rate must decide.

The crossover does not follow the current in proportion. Scaling every current leg by k (tail, M7, M8 and the cascode replica, and the NMOS loads, M4, M5 and M6 in width so that their densities stay) with the pair and Cc fixed, the loop bench at ss_hot gives:

.. list-table::
   :header-rows: 1

   * - k
     - Crossover at ss_hot, 60 um pair (MHz)
     - Crossover at ss_hot, 150 um pair (MHz)
     - Pair gm/Id at tt, 60 um pair
   * - 1
     - 27.5
     - 29.0
     - 10.7
   * - 2
     - 40.2
     - 45.3
     - 8.1
   * - 3
     - 46.5
     - 58.0
     - 6.9
   * - 4
     - 49.2
     - 67.8
     - 6.2

The 60 um pair leaves weak inversion and its tail device goes into triode at four times the current (0.135 V across it at tt), so the crossover stalls near 50 MHz. The common-mode loop at k of 2 and more is regenerative in the loop bench (its CMFB and M8 were not scaled in this run), which confirms B1 of the design review: the CMFB must follow the rate as well. The scaled netlists were written for this calculation only and are not kept in the repository.

Power
-----

The stage bench gave 0.80 mW at tt and 10 MS/s with the comparators before their resizing for offset (0.85 mW after it, clean-clone CI run of 1afa487). Of that, the OTA takes 0.69 mW (253 uA of tail, 2 x 150 uA in the second stage and 11 uA in the cascode replica at 1.2 V), the bias about 0.06 mW, and the clocks, comparators, drivers and switches about 0.06 mW, which scale with the rate. Four times the OTA's current with the dynamic part at 40 MS/s gives about 2.7 mW at tt, and at 1.26 V about 2.9 mW.

Conclusion
----------

Power is not what limits the fastest rate. With the noise budget held by a fixed 1.06 pF of Cc, the crossover at four times the current reaches 49 MHz at ss_hot, just enough for a 12.2 ns window. The fastest rate that fits is therefore 30 MS/s, at four times the current (about 2.7 mW at tt), and 40 MS/s does not fit. Reaching 72 MHz would need about six times the current with a wider pair and a larger tail device, about 4.5 mW, or a smaller Cc at the top rate, which would raise the noise there to about 190 uV. The rate modes are therefore 5, 10, 20 and 30 MS/s with currents of 0.5, 1, 2 and 4 times. Their replicas follow B1: the cascode replica's current scales with the rate while its lift stays fixed (its resistor switched with the legs), M8's legs switch with M7's, the NMOS loads, cascodes and second stage switch legs so that their densities stay, and vcmref and the start-up detector stay at one unit. The tail device and the CMFB need resizing for the top rate, and the settle bench at each rate decides.
