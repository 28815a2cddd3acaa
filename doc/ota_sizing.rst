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

With the current legs described under Rate modes, the loop crossover at 10 MS/s is 32.5 MHz at tt and 27.5 MHz at ss_hot, with at least 73.5 degrees of differential margin at every corner and at the fast-and-hot crossing. The settle bench gives 0.018 % FS or less at every corner at 10 MS/s, against 0.1 %.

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

The 60 um pair leaves weak inversion and its tail device goes into triode at four times the current (0.135 V across it at tt), so the crossover stalls near 50 MHz. The common-mode loop at k of 2 and more is regenerative in the loop bench (its CMFB and M8 were not scaled in this run), which confirms B1 of the design review: the CMFB must follow the rate as well. The scaled netlists were written for this calculation only and are not kept in the repository. These runs fed the bench's supply through 50 ohm, which took 100 mV off the OTA at four times the current; the loop and noise benches now use 1 ohm, as the stage's fixture does.

Rate modes
----------

The rate pins turn on one to four current legs, each a full slice of the OTA switched at its gates. Leg 0 runs alone at 5 MS/s, and every faster code adds the next leg:

.. list-table::
   :header-rows: 1

   * - Code
     - Rate (MS/s)
     - Legs on
     - Second stage (x 150 uA a side)
     - First stage (x 255 uA)
     - Miller capacitance (pF)
   * - 00
     - 5
     - 0
     - 0.5
     - 0.5
     - 1.06
   * - 01
     - 10
     - 0, 1
     - 1
     - 1
     - 1.06
   * - 10
     - 20
     - 0 to 2
     - 2
     - 1.25
     - 0.6
   * - 11
     - 30
     - 0 to 3
     - 3
     - 1.375
     - 0.6

The first stage does not follow the second, and the two top rates get their speed from a smaller Miller capacitor. The reasons are below, in the order in which we met them.

Idle legs
~~~~~~~~~

A leg that is off still hangs its devices on the shared nodes. Its loads M3 and drivers M5 had their gates on cm1 and o1a, with their drains floating down to vss, so their channels stayed inverted and put about 50 fF a half-unit on those nodes. At 10 MS/s, with six of eight half-units idle, that cost 5 degrees of differential margin (from o1a) and 14 degrees of common-mode margin (from cm1, 58 degrees at ss_cold). Each leg now switches these gates too, and pulls them to vss when it is off. The driver's switch sits in series with M5's gate, where its channel resistance adds noise at the second stage's input: at 1 um a half-unit it gave 16 % of the output noise at ss_cold, at 8 um 1.5 %. The cascodes M4 went from 1 um to 0.5 um at the same density, which halves their drain junction on o1a.

First-stage headroom
~~~~~~~~~~~~~~~~~~~~

The tail needs the supply less the pair's source-gate voltage and the input common mode vcmi. At ss_hot (1.14 V, 85 C) vcmi is 0.33 V and the tail keeps 47 mV above saturation at 10 MS/s. With the first stage at four times that current the tail sits 107 mV into triode, and at twice the current 33 mV. A wider pair helps little, because the 60 um pair already runs near its threshold: at 90 and 120 um the tail gained about 30 mV and still sat 108 mV in triode at four times the current. A shorter pair (0.35 um) gained about 20 mV, at 1 dB of gain and more flicker noise. The first stage therefore takes at most about 1.4 times its 10 MS/s current, and the legs for 20 and 30 MS/s carry a quarter and an eighth of their second stage's share in the first stage.

The tail device is 0.5 um long. Its gate then holds a quarter of the capacitance on vbp, which the bias must charge at start-up, and its gate-drain coupling (below) halves. It carries 11 % less than a 1 um device of the same W/L, so it is 54 um a half-unit.

Common-mode loop
~~~~~~~~~~~~~~~~

With the legs in place, the common-mode loop was regenerative from 20 MS/s up at ss_hot. The loop bench traced this to a path that the CMFB does not see. The feedback capacitors bring part of the output common mode back to the summing nodes, the pair follows it as a source follower, and the tail's current changes with its drain voltage. The loads turn that change into a first-stage common-mode shift, and M5 amplifies it back into the outputs with the opposite sign to the CMFB. The path grows with the tail's output conductance, which is large in triode, and with the tail node's capacitance at high frequency. With a saturated tail it still cost about 20 degrees at 30 MS/s, where the second stage is large against the first.

Three changes close the loop at every rate:

* M7, the fixed half of the second-stage sources, mirrors a copy of the load current (M9, cascoded to the loads' drain voltage) instead of vbp. A change in the tail current then moves M5 and M7 together, which removes the half of the path that M7 carries, and the output balance no longer depends on the tail.
* M8, the half on cmc, is 0.5 um long. Its gate divides the CMFB's sense capacitors a quarter as much as at 1 um. Its width centres the output common mode on vcm within about 10 mV over the corners.
* The sense capacitors are 150 fF and the refresh capacitors 300 fF, and the output loads 300 fF, so the outputs carry about the same capacitance as before.

With the last two, the common-mode loop gain at low frequency is about 19 at 10 MS/s and 9 at 30 MS/s at tt, against 6 and 1.6 with M8 1 um long and 60 fF sense capacitors.

The second-stage cascode M6 is 1 um long, because its gate coupling from the outputs into gn cost common-mode margin at 30 MS/s, and the replica's diode and resistor are copies of the unit in each leg: a single wide diode and a short resistor in the larger legs had pulled vcasn 25 mV low. A 1 pF decoupling capacitor on each leg's tail gate added 6 degrees at ss_hot and 30 MS/s, but it slowed the bias at start-up and left the output common mode 23 mV off at ss_cold and 10 MS/s, so it was removed once M7 followed the first stage. A 5 pF capacitor on vcasn helped the margin as much and upset start-up more.

Top rates
~~~~~~~~~

At 20 and 30 MS/s a 0.46 pF section of each Miller capacitor is switched off (on l2b), which leaves 0.6 pF. The switch sits on the o1 side, where its gate has 0.75 V of drive, and the switched-off section hangs from za to vss. The crossover rises to 54 to 80 MHz at 20 MS/s and 61 to 91 MHz at 30 MS/s, and the second stage, at two and three times its current, keeps the second pole beyond it. The noise rises with the smaller capacitor (below), which the specification does not bound at these rates.

Operating point
~~~~~~~~~~~~~~~

The loop bench prints the least Vds - Vdsat of the on legs' loads, cascodes, M5, M6 and tails (load_margin_mv, cascode_margin_mv, m5_margin_mv, m6_margin_mv, tail_margin_mv). The loads and cascodes share the space between vss and o1a, which is M3's gate voltage, and the replica's lift of about 0.16 V places the cascodes' sources in it. At tt, ss_hot, ss_cold and ff_cold the loads keep 14 mV or more, the cascodes 49 mV, M5 23 mV and M6 199 mV at every rate. At 85 C and the fast or typical process, which the phase_margin_fast_hot row visits, the space is narrower than the two devices' saturation voltages, and the cascodes sit 5 to 64 mV into triode. The differential margin there is still 66 degrees or more.

Results
~~~~~~~

The rate grid (make rate-grid) runs the loop bench at every rate and the settle bench at 5, 20 and 30 MS/s, at every corner, and keeps its table in the repository. The least margins over the four corners, the crossover's range, the noise estimate at tt, and the worst settling error:

.. list-table::
   :header-rows: 1

   * - Rate (MS/s)
     - Phase margin (deg)
     - Common-mode margin (deg)
     - Crossover (MHz)
     - DC gain (dB)
     - Noise at tt (uV)
     - Settling (% FS)
   * - 5
     - 66.9
     - 89.0
     - 16.9 to 24.9
     - 71.4 to 73.8
     - 139.5
     - 0.034
   * - 10
     - 73.6
     - 83.6
     - 26.4 to 38.9
     - 70.8 to 73.1
     - 145.4
     - 0.018
   * - 20
     - 68.8
     - 75.5
     - 54.2 to 80.2
     - 70.6 to 72.9
     - 174.1
     - 0.024
   * - 30
     - 73.3
     - 69.6
     - 61.2 to 91.0
     - 70.5 to 72.8
     - 183.0
     - 0.024 (tt), 0.013 (ff_cold), 0.159 (ss_cold), void (ss_hot)

At 10 MS/s the noise estimate is 145.4 uV at tt, 157.3 uV at ss_hot, 147.2 uV at ss_cold and 144.5 uV at ff_cold.

30 MS/s at the slow corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~

At 30 MS/s the settle bench meets 0.1 % at tt and ff_cold but not at the slow corners. At ss_cold the step settles to 0.159 %, and at ss_hot the output common mode is 25 mV off at the reads, which voids the run. Two limits meet there. The first stage cannot take more current at ss_hot (above), so the speed comes from the Miller capacitor alone, and the crossover at ss_cold, 61 MHz, leaves the step 0.06 % short. The output common mode, meanwhile, is still settling from start-up when the bench reads it: the bias at the slow corners releases the CMFB's precharge 0.35 to 0.4 us after the supply ramp, and the common mode takes ten to fifteen cycles at 30 MS/s to come within 20 mV. Each full-scale step then moves it by 30 to 40 mV, which the loop removes only over several cycles. A second stage at four times its current (0.235 % at ss_cold, void at ss_hot) and a 0.45 pF Miller capacitor at 30 MS/s (void at both) did worse, and the records of these three attempts are kept under doc/records. Meeting 30 MS/s at ss_hot would take a lower input common mode (50 mV less vcmi gives the tail room for twice the current) and a bias that settles sooner after start-up.

Power
-----

At tt the OTA with its bias and CMFB draws 0.44, 0.81, 1.32 and 1.79 mW at 5, 10, 20 and 30 MS/s (operating point of the loop bench). The copy of the load current that M7 mirrors adds about 38 uA at 10 MS/s. The clocks, comparators, drivers and switches take about 0.06 mW at 10 MS/s and scale with the rate, so the stage stays near 2 mW at 30 MS/s, well under the 4 mW limit. The power bench gives the whole stage at tt: 0.49, 0.90, 1.50 and 2.06 mW at 5, 10, 20 and 30 MS/s (one run at each rate, schematic with the extracted array, commit cb3b80b).

Conclusion
----------

Power does not limit the fastest rate; the tail's headroom at ss_hot does. With the 60 um pair and vcmi at 0.33 V, the first stage takes at most about 1.4 times its 10 MS/s current there, so the top rates reach their crossover with a 0.6 pF Miller capacitor instead, at about 180 uV of noise. The rate modes are 5, 10, 20 and 30 MS/s. 5, 10 and 20 MS/s settle within 0.1 % at every corner, and 30 MS/s at tt and ff_cold. The replicas follow B1: the cascode replica is a unit copy in each leg, M8's legs switch with M7's, and vcmref and the start-up detector stay at one unit.
