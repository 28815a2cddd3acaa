Geotrim front stage datasheet
=============================

Geotrim is the first stage of a 10-bit, 10 MS/s pipelined ADC on IHP SG13G2. It samples a 0.8 V differential input on four 200 fF MIM units per side, resolves 2.5 bits with six dual-pair comparators, and hands the residue r = 4 vin - D Vref to the back end with the code D (-3 to +3). The three DAC units are 3-level elements whose order is scrambled every cycle by the scrambler (zero-order DEM), and a bridged 4-bit trim moves the interstage gain in 0.2 % steps in both directions, so that production test can set it to four.

The capacitor array is drawn, and every bench that holds it simulates its extraction (capacitance only). The other analog blocks are transistor schematics, and the scrambler is synthesisable SystemVerilog that runs in the benches through ngspice's d_cosim. A real-number model of the stage in SystemVerilog serves chip simulation.

Unless a line says otherwise, the figures come from one run of ``.ci/run`` on a clean clone of commit 27dc27c, the run that CI repeats (later commits change only documents). Its ``signoff run`` ended in SIGNOFF PASS for signoff/array.toml and in SIGNOFF OPEN for signoff/geotrim.toml, whose one open item, settling_30msps, is listed in signoff/pending. The rate modes, power-down and timing sections name their own runs.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level and use
   * - vdd, vss
     - supply
     - 1.14 to 1.26 V, with 9 pF of decoupling inside the stage
   * - clk
     - input
     - square wave at the sample rate (5, 10, 20 or 30 MHz); the stage samples while it is high (p1)
   * - rate1, rate0
     - input, static
     - rate code: 00 for 5 MS/s, 01 for 10 MS/s, 10 for 20 MS/s and 11 for 30 MS/s; the OTA's current is 0.5, 1, 2 and 4 times that of 10 MS/s
   * - pd
     - input, static
     - power-down while high; every bias branch and the start-up off, every switch open, outputs held at vcm
   * - vinp, vinn
     - input
     - 0.6 V common mode, 0.8 V differential full scale
   * - vrefp, vrefn, vcm
     - input
     - 0.8, 0.4 and 0.6 V; DAC charge only, no DC current
   * - vrefp_ladder, vrefn_ladder
     - input
     - 0.8 and 0.4 V; 12.6 uA through the comparator ladder
   * - outp, outn
     - output
     - residue, 0.6 V common mode, valid when p2e falls
   * - th[5:0]
     - output
     - comparator decisions, to the scrambler
   * - pos[2:0], neg[2:0], trim_q[3:0]
     - input
     - element levels and registered trim code, from the scrambler
   * - clk_logic
     - output
     - scrambler clock, rising with p1

The scrambler (rtl/dem_scrambler.sv) sits between th and pos/neg. Its own pins are clk_logic, rst_n, freeze (holds the identity order and stops the LFSR), th[5:0], trim[3:0] (from the fuse register) and the outputs pos, neg, code (the sum that the DAC applied, for the back end) and trim_q.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - Supply
     - 1.14 to 1.26 V
   * - Temperature
     - 0 to 85 C
   * - Clock
     - 5, 10, 20 or 30 MHz with the matching rate code, 50 % duty cycle, from a 50 ohm source with 100 ps edges (30 MHz misses the 0.1 % FS settling at the slow corners, see Rate modes)
   * - Reference and input sources
     - 50 ohm each
   * - Load on outp and outn
     - the next 1.5-bit stage (two 100 fF units a side behind transmission gates) and two comparator inputs

Inputs and references that are driven while VDD is off pass current through the PMOS switches of the input gates and of the reference switches into the unpowered supply. They must therefore not be driven before VDD comes up, or their current must be limited.

At power-up a detector in the CMFB holds cmc at vcmref and the outputs at vcm until the bias carries current. On supply ramps shorter than about 0.3 us this gives the sense caps their working charge. A slower ramp releases the detector early, at 0.45 to 0.59 V of supply, and the detector does not re-arm after a dip of the supply to 0.7 V (the design review of the finished stage, R18). The refresh caps then settle the common mode while the supply rises. After a 10 us ramp the output common mode was within 20 mV of 0.6 V from 8.6 us on and 4.4 mV off at the ends of cycles 105 to 110 at ss_cold (8.4 us and 1.0 mV at ss_hot), as after the 100 ns ramp of the powerup row. These figures come from one run at each corner of the powerup_slow bench (``make powerup-slow``, transistors with the extracted array) on the circuits of commit cafc0dc, outside CI. That bench drives the references and the input through 50 ohm from the start of the ramp, as the powerup bench does.

Timing
------

The clock generator derives every phase from clk. p1 follows clk high and p2 clk low, with a non-overlap of 0.67 ns at ff_cold to 1.26 ns at ss_hot (settle bench). p1e falls ahead of p1 and sets the sampling instant, and lat rises with it, so the comparators decide on the same sample. p2d, a delayed copy of p2, engages the DAC once the comparators and the scrambler have settled (the scrambler's worst path from th to pos or neg is 0.95 ns at the kit's slow Liberty corner with 5 % derate). The residue is read when p2e falls at the end of the hold, and the next stage samples it then. A trim code written on trim[3:0] takes effect at the next p1. Like trim[3:0], freeze is sampled on the rising edge of clk_logic at the start of p1. When it is high at an edge, the LFSR holds its state and the elements take the identity order (element k at rank k) in the cycle that the edge starts, and the first edge after freeze falls resumes the scrambling from the held state. rst_n acts at once, without the clock, and th reaches pos and neg through gates alone.

The clock generator's delays are the same at every rate, so the top rate sets the budget. The timing bench runs the clock generator at 30 MHz with one comparator deciding 1 mV either side of its threshold every cycle. The slower decision takes 1.37 ns at tt and 2.08 ns at ss_hot, more than the 1 ns that the plan gave it, but p2d's long-channel delay slows down with it. With the scrambler's 0.95 ns added, p2d still rises 0.48 ns later at ff_cold, 0.86 ns at tt, 1.00 ns at ss_cold and 1.45 ns at ss_hot (own row decision_slack, at least 0.3 ns at ff_cold and ss_hot). The DAC then has 11.9 ns at ss_hot until p2e falls (14.0 ns at ff_cold). These figures come from one run of the timing bench at each corner on the schematic clock generator and comparator (``signoff sim``, commit e0b256e). The scrambler's flow is constrained with clk_logic at 30 MHz, and its worst path is still the 1 ns bound from th to pos and neg.

Rate modes
----------

The rate pins set the sample rate and the OTA's current together. The OTA is built from four current legs, each a full slice of the amplifier (tail, loads, cascodes, second stage, its common-mode source and a slice of the cascode replica) switched at its gates, so every device keeps its density and every replica follows the rate. Code 00 runs leg 0 alone, and each faster code adds the next leg. The first stage stops at 1.375 times its 10 MS/s current, because the 60 um pair's tail leaves saturation above about 1.4 times at ss_hot, and the two top rates take a smaller Miller capacitor instead (0.6 pF against 1.06 pF). vcmref, vcmi and the start-up detector stay at one unit. The clock must run at the rate of the code.

.. list-table::
   :header-rows: 1

   * - Code
     - Sample rate (MS/s)
     - Power at tt (mW)
     - Settling, worst corner (% FS)
     - Noise at tt (uV rms)
     - Loop crossover at ss_hot (MHz)
   * - 00
     - 5
     - 0.49
     - 0.034 (ss_hot)
     - 140
     - 17.5
   * - 01
     - 10
     - 0.90
     - 0.018 (ss_hot)
     - 145
     - 27.5
   * - 10
     - 20
     - 1.50
     - 0.024 (ss_cold)
     - 174
     - 56.2
   * - 11
     - 30
     - 2.06
     - 0.159 (ss_cold), missed; void at ss_hot
     - 183
     - 63.7

Power comes from the power bench at tt (0.5 us of warm-up, then eight cycles of a ramp over 97.5 % of full scale), settling from the settle bench at every corner, noise from the noise bench at tt and the crossover from the loop bench, all on the schematic OTA, CMFB and bias with the extracted array (``make rate-grid`` and single ``signoff sim`` runs of commit cb3b80b, outside CI except the rows named below). The noise budget of 170 uV holds at the specification's 10 MS/s. At 20 and 30 MS/s the smaller Miller capacitor lets more of the first stage's noise through, and the estimate exceeds it.

At 30 MS/s the stage settles to 0.024 % at tt and 0.013 % at ff_cold, but to 0.159 % at ss_cold, and at ss_hot the output common mode is still 25 mV off at the reads, which voids the run. Three attempts are recorded under doc/records (the second stage at four times its current, and a smaller Miller capacitor), and settling_30msps stays open in signoff/pending with its best figure. The first stage cannot take more current with vcmi at 0.33 V, so the next step is a lower vcmi or a larger tail device, which move the bias and the pair.

The project's own rows hold both loop margins at 5 and at 30 MS/s at every corner (phase_margin_rates, cm_phase_margin_rates), settling at 5 MS/s at ss_cold (settling_5msps) and at 30 MS/s at ss_cold (settling_30msps, open), and the power at 30 MS/s at tt under 4 mW (power_top_rate). The loop bench prints the least Vds - Vdsat of the loads, cascodes, M5, M6 and tails of the legs that are on. Over every rate and corner the loads keep 14 mV, the cascodes 49 mV, M5 24 mV, M6 199 mV and the tail 13 mV (ss_hot, 30 MS/s). At 85 C with the tt or ff process, crossings that no sign-off corner reaches, the cascodes sit 5 to 64 mV into triode and the phase margin stays over 66 degrees (doc/rate_grid.txt).

Power-down
----------

While pd is high every bias branch and the start-up are off, the clock generator holds both phases low so that every switch of the stage is open, the clock input is gated off, and the ladder is cut from its bottom reference pin. The bias pulls vcmref to vdd, so the CMFB's detector arms its precharge, which ties the outputs to vcm and cmc to vcmref. On release the bias starts as from power-up, and the precharge lets go once it carries current.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - Limit
   * - Supply current in power-down, clock running (uA)
     - 0.16
     - 0.35
     - 0.018
     - 0.29
     - 1 at tt and 27 C
   * - Wake-up from pd falling, worst of three cases (us)
     - 0.38
     - 0.38
     - 0.53
     - 0.38
     - 2

The supply current is read from the transient, over whole cycles from 0.45 us after pd rises, with pd held from power-up and with pd raised while running. At 85 C it is 1.44 uA at tt and 5.19 uA at ff, junction and subthreshold leakage of the idle devices (same runs, outside CI; no row holds it). The wake-up runs from pd falling to the first residue within 0.1 % FS of its settled value with the output common mode within 20 mV of vcm, for pd held from power-up, pd raised while clocked and a 100 ns pulse. These figures come from one run of the powerdown bench at each corner at 10 MS/s (schematic with the extracted array, commit 9cae1b4). The rows powerdown_current (tt) and wakeup (ss_cold) run in CI, and ``make powerdown-grid`` runs the wake-up at every rate and corner. A planted fault that leaves the bias core's power-down pull-downs unwired keeps the core running, and powerdown_current catches it.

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
     - 0.035
     - 0.038 (ss_hot)
     - 0.1 at tt, 0.2 at every corner
     - transistors, extracted array
   * - Residue settling error after a full-scale step (% FS)
     - 0.0041
     - 0.018 (ss_hot)
     - 0.1
     - transistors, extracted array
   * - The same at 20 MS/s (% FS)
     - 0.016
     - 0.024 (ss_cold)
     - 0.1 (stretch)
     - transistors, extracted array
   * - Gain error after trim, 27 C code held over 1.14 to 1.26 V and 0 to 85 C (%)
     - 0.104 (0 C, 1.26 V)
     - 0.131 (ss process, 0 C, 1.26 V)
     - 0.3
     - transistors, extracted array
   * - Trim step at 27 C and 1.2 V (% per code)
     - 0.2048
     - 0.2025 to 0.2069 (ss_hot, ff_cold)
     - 0.18 to 0.22 (own row)
     - transistors, extracted array
   * - Differential phase margin in hold (deg)
     - 75.3
     - 73.6 (ss_cold); 73.5 at ff, 85 C, 1.14 V (own row)
     - 60
     - transistors, extracted array
   * - Common-mode phase margin in hold (deg)
     - 86.8
     - 83.6 (ss_hot)
     - 60
     - transistors, extracted array
   * - OTA DC gain (dB)
     - 72.4
     - 70.8 (ss_hot); 66.9 at ff, 85 C, 1.14 V
     - 74 (design target)
     - transistors, extracted array
   * - Third harmonic of the sampled input near Nyquist (dBc)
     - -85.4
     - -78.8 (ss_cold)
     - -70 (own row)
     - transistors, extracted array
   * - Largest voltage across a bootstrap or input device, input at the top of its range (V)
     -
     - 1.315 (ff_cold)
     - 1.5 (own row)
     - transistors, extracted array
   * - Output common mode, cycles 10 to 15 after a supply ramp (mV from 0.6 V)
     - 0.6
     - 7.9 (ss_cold)
     - 20 (own row)
     - transistors, extracted array
   * - Peak residue around the thresholds, 3 mismatch samples (% of Vref)
     - 42.4
     -
     - 100
     - transistors, extracted array
   * - Worst comparator threshold error, 20 mismatch samples (mV)
     - 13.5
     - 13.5 (ss_cold)
     - 30
     - schematic
   * - The same at ss_hot, 20 mismatch samples (mV)
     -
     - 13.5 (ss_hot)
     - 30 (own row)
     - schematic
   * - Bias start-up time from a supply ramp (us)
     - 0.82
     - 0.84 (ss_cold)
     - 10
     - schematic
   * - Bias reference current at the end of start-up (uA)
     - 10.7
     - 8.0 (ss_cold)
     - at least 1
     - schematic
   * - Power at 10 MS/s (mW)
     - 0.90
     - 1.04 (ff_cold)
     - 4 at tt
     - transistors, extracted array
   * - Input-referred noise, estimate (uV rms)
     - 145
     - 157 (ss_hot)
     - 170 (own row)
     - .noise and kT/C, extracted array
   * - Worst DAC unit charge against the feedback unit (%)
     - 0.014
     - 0.015 (ff, 85 C, 1.26 V)
     - 0.03 (own row)
     - extracted array alone
   * - Sigma of element 0's error about the three elements' mean, 30 mismatch samples (%)
     - 0.051
     -
     - 0.085 (own row)
     - extracted array alone
   * - Element error for a density gradient of 1 % per um, in x and in y (%)
     - 0
     - 0 (every corner)
     - 0.005 (own row)
     - drawn array, positions from the GDS
   * - Main units lacking a unit or dummy beside them
     - 0
     - 0 (every corner)
     - 0 (own row)
     - drawn array, positions from the GDS

The rebuilt input is (D Vref + r) / 4 through an ideal back end, with Vref = 0.4 V and no offset or gain fitted out, against the input source sampled when p1e falls. The ramp runs with the trim at code 8. The last three digits of a figure are the simulator's, not the circuit's.

The window bench reads the peak residue around the thresholds at an input 12 mV below and 12 mV above each threshold, with DEM running and the trim at code 8. The peak sits at those two inputs for any comparator within 36 mV of its threshold, and a comparator further off would already fail the comparator row's 30 mV.

The comparators bench finds each threshold to 3 mV in two transients of one run, so both see the same mismatch draw. A coarse pass latches every third level in 9 cycles, and a fine pass steps 3 mV a cycle through the two levels above the last low coarse level. When the passes disagree, all 27 levels are read in a third transient. The locked row draws 20 samples at tt and at ss_cold, and the project's own row comparator_threshold_hot draws 20 at ss_hot, where the same draws read the largest errors. Both rows read 13.5 mV against 30 mV, at tt, ss_cold and ss_hot alike (design review of the finished stage, R17). The bench also prints each comparator's signed error, and ``make comparator-stats``, which CI runs, gives their mean and sigma over all six comparators of all samples: +0.47 and 4.66 mV at tt, +0.38 and 4.26 mV at ss_cold, +0.40 and 4.70 mV at ss_hot, against the 6 mV that puts three sigma inside 20 mV. The input and reference pairs are 10 um2 each, 2.5 times their earlier area, and the latch devices are longer, because the preamplifier's gain of 1.1 to 1.3 leaves the latch's own mismatch in the threshold. Before that resizing the sigma was 9.3, 8.7 and 9.8 mV and the worst error 25.5 mV. The thresholds are read in 3 mV steps, which alone would give a sigma of 0.87 mV.

The bootstrap bench runs both bootstraps with the array on a 20 ps step, because the spikes at the clock edges last 30 to 90 ps and a 1 ns step reads them about 0.1 V low. The p input sits at the top of its range and the n input 0.2 V beyond it. The project's own row bootstrap_stress holds the largest gate-source, gate-drain or drain-source voltage of a bootstrap or input device at ff_cold to 1.5 V, the maximum drain-source voltage that the kit's lv MOS model files state. It read 1.315 V, and 1.48 V with the input beyond full scale, which is printed but not judged (design review of the finished stage, R16). XMOP was widened to hold this stress, which took 14 mV from the gate drive at the top of the range and 0.7 dB from the sampled third harmonic at ss_cold (Design failures, "Bootstrap devices past the kit's drain-source limit").

The array's own rows run on the array alone (signoff/array.toml). The row unit_error is nominal. It takes the worst DAC unit's charge against its side's feedback unit without mismatch, which only the wiring sets, and holds it to 0.03 %. The row element_spread is sampled. It takes the sigma over 30 fixed-seed mismatch samples of element 0's differential error about the three elements' mean, and read 0.051 % at tt against 0.085 %, where the kit's 0.087 % per unit predicts 0.050 %. The placement rows read the main units' positions from the GDS. The element error for a density gradient of 1 % per um reads 0 in x and in y against 0.005, and no main unit lacks a unit or dummy beside it (design review of the finished stage, R10 and R11).

Gain and trim
-------------

The interstage gain error is the sum of the three residue jumps at the positive thresholds, with DEM frozen, over 3 Vref, less one. Each jump is read from one input 20 mV below and one 20 mV above its threshold, and the input's share of the step is added back with the signal gain fitted in the same run.

Production trim searches for the code at 27 C and 1.2 V with DEM frozen. The first run reads codes 8, 7 and 6. Each further run reads the code that the errors so far predict and its neighbour towards zero, until two adjacent codes straddle zero, and the one of the two with the smaller error is kept. We read the codes rather than extrapolate from 8 and 7, because the step from 8 to 7 is the binary trim's worst transition, where every bit changes, and it stands for the other steps only as well as the four bit weights match. Codes 8 and 7 still give the step per code that the row trim_step holds. At the trim bench's three corners the optimum lies between 7 and 6, so the first run ends the search.

Each reading averages the residues of N cycles at every input. N was chosen with the noise estimate of the OTA before its resizing for noise (211 uV rms at tt, 229 uV at ss_hot), where a reading from single cycles spreads by 0.30 %, more than one step. N is such that the difference of two readings spreads by a quarter of the smallest step that trim_step allows (0.18 %), which gives 104 cycles at 229 uV. The stage as it now stands gives 145 and 157 uV, so 104 cycles leave margin. In the project's tests of the search with seeded noise of 229 uV on a stage with ideal bit weights, 180 of 200 parts land on their best code and the rest one code off, while with single cycles 153 of the 200 searches stop. ngspice's devices are silent in transient, so the netlist runs read one cycle per input and print that number.

``make trim`` runs exactly that procedure (trim/) on the stage with the extracted array at tt, and then reads the chosen code and both its neighbours again in a run of its own. The trim bench runs the same search. It does not depend on the supply and temperature of a run, so it is simulated once per corner, and the corner's four supply and temperature points read its result and measure the gain error with that code held at their own supply and temperature.

.. list-table::
   :header-rows: 1

   * - Process
     - Before trim, code 8, 27 C, 1.2 V (%)
     - Step (% per code)
     - Code
     - After, 27 C 1.2 V
     - After, 0 C 1.14 V
     - After, 0 C 1.26 V
     - After, 85 C 1.14 V
     - After, 85 C 1.26 V
   * - tt
     - -0.340
     - 0.2048
     - 6
     - 0.081
     - 0.070
     - 0.104
     - 0.007
     - 0.046
   * - ss_hot
     - -0.321
     - 0.2025
     - 6
     - 0.095
     - 0.006
     - 0.131
     - 0.053
     - 0.114
   * - ff_cold
     - -0.396
     - 0.2069
     - 6
     - 0.031
     - 0.021
     - 0.070
     - 0.122
     - 0.053

The after-trim figures are magnitudes, against the 0.3 % of the specification. The error before trim was measured at 27 C and 1.2 V only. Over the trim's 16 codes the step spans 3.1 %, about +-1.5 % around code 7.5. In the CI run every process read a negative error at code 7 and a positive one at code 6, so the first run of the search ended it, and code 6 had the smaller error and was kept at every process: +0.081 % against -0.135 % at 7 with the tt process, +0.095 % against -0.118 % with ss and +0.031 % against -0.189 % with ff.

``make trim-check`` tests the procedure on a netlist with a known gain error, the extracted array with both feedback units made 1.0 % smaller (tests/cases/array_gain_error.py), trimmed at tt beside the unchanged array. Each trim reads its chosen code and both neighbours again, and the check requires the chosen code to be the measured best of the three, with no tolerance, and the error after trim to be within 0.3 %. The changed array's error at code 8 must also lie within 0.02 % of the figure expected from the unchanged one. The check was run once, outside CI, with the OTA before its resizing for noise, on the extracted array with chgtol=1e-13 and one cycle per input (run folder build/trim/check, not committed). The changed array read +0.740 % at code 8 and +0.950 % at 7, which extrapolates to code 12. The search went on to read +0.092 % at 11 and -0.118 % at 12 and picked 11. The check's own run read +0.309, +0.092 and -0.118 % at codes 10, 11 and 12, so 11 is the measured best, and the check passed.

Noise
-----

ngspice has no periodic noise analysis and its devices are silent in transient, so the stage's noise is an estimate in two parts, made by the noise bench. The OTA's part comes from a .noise analysis of the hold loop as the loop bench builds it (OTA, CMFB and bias with the extracted array in its hold state and the next stage's load). The differential output density is integrated from 10 kHz to 10 GHz and divided by the stage gain of four. The band runs that high because the next stage samples the residue through switches much faster than the hold loop, so all the noise that the loop passes folds into its sample. Below 10 kHz the bench's floating summing nodes, which the stage resets every cycle, no longer model the circuit. The sampling network's part is 2kT/C, with C the four units of one side at the corner's capacitor model and T the run's temperature. The two parts add in power.

.. list-table::
   :header-rows: 1

   * - Figure (uV rms unless stated)
     - tt, 1.2 V, 27 C
     - ss_hot, 1.14 V, 85 C
     - ss_cold, 1.14 V, 0 C
     - ff_cold, 1.26 V, 0 C
   * - OTA noise at the output in hold
     - 417
     - 467
     - 459
     - 410
   * - OTA noise referred to the input
     - 104
     - 117
     - 115
     - 103
   * - Sampling capacitance per side (fF)
     - 808
     - 888
     - 888
     - 728
   * - Sampled 2kT/C at the input
     - 101
     - 106
     - 92
     - 102
   * - Total input-referred noise (estimate), row total_noise at most 170
     - 145
     - 157
     - 147
     - 145

These figures come from the noise bench in the CI run named above, with the schematic OTA, CMFB and bias and the extracted array. The bench also prints each device group's share of the OTA's output noise power, from each device's density in ngspice's noise plot:

.. list-table::
   :header-rows: 1

   * - Group (% of the OTA's output noise power)
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Input pair M1
     - 40.6
     - 34.9
     - 27.7
     - 45.3
   * - First-stage loads M3
     - 26.9
     - 22.7
     - 18.8
     - 29.0
   * - Cascodes M4
     - 0.1
     - 0.1
     - 0.1
     - 0.1
   * - Second stage M5, M6, M7, M8
     - 14.0
     - 13.3
     - 10.8
     - 13.7
   * - Miller zero resistors
     - 3.2
     - 2.9
     - 2.6
     - 3.1
   * - Array switches in hold
     - 14.0
     - 24.5
     - 38.4
     - 7.8
   * - CMFB, sense strings and the rest
     - 1.2
     - 1.7
     - 1.8
     - 1.1

The first stage's part at the output is about kT (1 + gm3/gm1) / (beta Cc), so the Miller caps of 1.06 pF set it. The second stage's part is its sources' noise current above the crossover, which the 600 fF output loads and a low zero resistor hold down. The array's switches are drawn and were left as they are. The sizing calculation behind these choices, with the runs that made each step, is doc/ota_sizing.rst. The total costs 1.7 dB of SNR or less against 10-bit quantization noise (225 uV) at every corner.

Real-number model
-----------------

The model (model/) has the stage's pins, with real-valued analog ports, and reads like its equations. Each side's sampler follows the input through the gates' level-dependent time constant and takes its sample an aperture ahead of the falling clock. The sub-ADC compares the input at the falling clock with six thresholds given as fractions of the ladder reference. In hold the MDAC drives

    r = (Csum vs - sum Ci di Vref) / (Cfb + (Csum + Cp) / A) + offset

where Cfb is the feedback unit with the bridged trim units (+ for a set bit, - for a clear one), Csum = Cfb + C0 + C1 + C2, Cp is the summing node's capacitance and A the OTA's gain. The output moves to r at the slew limit and then with the hold loop's single time constant, and it is clipped at the OTA's swing. The chip's scrambler (rtl/dem_scrambler.sv itself) connects between th and pos/neg as it does around the transistors. ``make model`` compiles the model with the scrambler in Icarus.

The model has the rate[1:0] and pd pins too. Its parameters hold at one rate code (00 to 11 for 5, 10, 20 and 30 MS/s), because the AC run of the hold loop sets the loop deck's rate parameter to that code, and the code is written into the parameter file as rate_code. At the start of every hold the model compares its rate pins with that code and stops with $fatal if they differ, so no run uses another rate's loop. The stage bench takes the code from the rate sources of its own deck (01), and the model bench from its sample rate (10 MS/s, code 01). In power-down both clock phases are low, as in the clock generator: the outputs sit at vcm, th is cleared and clk_logic stays low. On release the phase that the clock is in begins. The stage's own wake-up (bias and common-mode precharge) is not modelled, so the first residues after a release say nothing about the transistors.

The model carries no figure of its own. Every parameter comes from block runs at the corner, in the bench that uses the model, through the file given by ``+geotrim_params=``:

.. list-table::
   :header-rows: 1

   * - Parameters
     - Block run
   * - C0, C1, C2, Cf and the bridged trim units
     - read from the netlist that the bench simulates (the extracted array), cap_cmim at the corner's capacitor model plus every extracted coupling, counted differentially
   * - A, Cp, loop time constant
     - AC run of the hold loop (the loop bench's deck from 100 Hz): loop gain at the top of its low-frequency plateau, the OTA's gain there, and the closed-loop 3 dB bandwidth, which sets the time constant (the loop's second pole and zero make the step decay about that fast, 1.6 times the crossover)
   * - slew rate, swing
     - the same run's operating point: the first stage's tail current into the Miller capacitor, and open-loop copies of the OTA driven to each rail
   * - track time constant, aperture, offset
     - transient of both sides' input gates with their bootstraps, units and top-plate switches, the input ramping over its whole range and back
   * - thresholds
     - transient of subadc as wired, its input stepped 8 mV a cycle through the whole range (model bench); in the stage bench, the transistors' own decisions on the ramp

Cp comes out near 1.5 pF at tt, far above the netlist's capacitance on the summing node, because the input pair's gate-drain capacitance is multiplied by the first stage's gain.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - Limit
   * - Model residue against the transistors, worst of 100 ramp cycles (% FS)
     - 0.014
     - 0.028
     - 0.032
     - 0.011
     - 0.1

The stage bench runs the model on the transistors' input and with the element levels that the transistors applied in each cycle, so a sample that lies within a millivolt of a threshold cannot be decided differently by the two.

The model bench checks the model's spurs at tt. With DEM frozen, element errors of +0.2, -0.1 and -0.1 % and a 0.39 V sine at 31.7 kHz (13 periods in 4096 samples), the model's third harmonic is -88.51 dBc, against -88.41 dBc from the closed form of "Analysis of Dynamic Element Matching (DEM) in Pipelined ADCs" (Section II) computed from the same static errors: each element's error and the DAC step error that finite gain, the summing node and the trim code leave. The difference, 0.108 dB, is held to 1 dB. The model takes its settling time constant from the hold loop's closed-loop bandwidth. Taken from the crossover alone (33 MHz), with the OTA before its resizing for noise, it left a settling error that moved the model 2.7 dB off the closed form, while the settle bench read the transistors settled to under 1e-5. With a comparator wired to the wrong ladder tap (planted fault subadc_wrong_tap, run by the same CI), the model's third harmonic rises to -46.3 dBc against -76.5 dBc from the closed form, 30.2 dB apart, and model_spurs fails as it must.

The model bench also draws 40 sets of unit errors at the kit's cap_cmim sigma (1 % over the square root of the area, 0.087 % per unit), trims each as production would trim it, and takes the median gain in SFDR with DEM on, which the stretch row wants to be 6 dB or more. It resets the scrambler as the scrambler's own testbench does, stops on an unknown state, and fails unless DEM on applies all six orders and frozen DEM the identity alone (design review of the finished stage, R12). In the CI run the 40 draws gave a median of 1.5 dB, so the stretch row is missed. Before the OTA's rate legs they gave 5.09 dB, and before its resizing for noise 6.27 dB. The median follows the loaded gain error that the trim leaves: in the model alone with the parameters of the resized OTA before its rate legs, scaling the summing node's capacitance by 0.7, 0.85, 1, 1.15 and 1.3 gave 5.45, 6.19, 5.09, 4.59 and 2.50 dB (``benches/model/pool.py``, 40 draws each, outside CI). One draw's gain can be anything from a few decibels of loss to 20 dB, so ``make dem-pool`` runs the model alone over 200 draws with the same seed and sine and the parameters of a model bench run, the first 40 being the bench's own. With the parameters of the earlier OTA their median was 5.19 dB, with quartiles of 1.1 and 10.4 dB, so the row's margin depends on the seed. Both figures come from the model, and the document "DEM gain over pooled draws" gives the whole spread.

After trim, up to half a step (0.1 %) of DAC step error is common to every element, and DEM spreads only the element mismatch. Over the 200 pooled draws the common error has a median of 0.056 % and the rms element mismatch one of 0.041 %. The quarter of the draws with the smallest ratio of mismatch to common error gains a median of 0.5 dB, and the quarter with the largest 14.0 dB.

Scrambler
---------

The scrambler's testbench checks it against a reference model over one full LFSR period (32767 cycles), with no failure and no unknown output after reset, and each of the six orders within 0.113 % of one sixth. ``benches/flow/run.sh`` takes it through the stock OpenROAD flow with sg13g2_stdcell at the kit's slow and fast corners, with clk_logic at 30 MHz and th to pos and neg held to 1 ns.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
   * - Setup slack, worst of slow and fast, 5 % derate (ns)
     - 0.049 (slow, th[1] to pos[2] in 0.951 ns against 1 ns)
     - at least 0
   * - Hold slack, worst of slow and fast, 5 % derate (ns)
     - 0.151 (fast)
     - at least 0
   * - Router violations
     - 0
     - 0

The kit's slow Liberty is characterised at 1.08 V and 125 C, beyond the stage's supply and temperature range, so the slow figures are pessimistic. The flow's own clock tree and repair steps run at both corners.

Crossings
---------

The crossings of supply, temperature and passives that no sign-off corner reaches are given in the crossings document. That document predates the OTA's rate legs. Every block holds its rows there, except that the OTA's DC gain falls below the plan's 74 dB target for the fast process at 85 C. With the rate legs the CI run's loop bench reads 70.8 to 73.1 dB at the four corners and 66.9 dB at ff, 85 C and 1.14 V, under that target everywhere, and the gain after trim, which the target protects, reads 0.122 % at ff, 85 C and 1.14 V against 0.3 %.

Curves
------

``make plots`` draws every curve from the records of a sign-off run with doc/plots.py, and the array picture with layout/plot.py. The curves here come from the CI run named above.

.. figure:: residue_tt.png

   Residue against input over the 100-cycle ramp at tt, with the ideal 4 vin - D Vref (transistors, extracted array).

.. figure:: ramp_tt.png

   Residue and rebuilt input error over the same ramp (transistors, extracted array). The sawtooth in the error comes from a residue gain slightly below four at code 8.

.. figure:: settle_tt.png

   The full-scale step and the long hold at tt, with the settling error against the long hold on a log scale (transistors, extracted array).

.. figure:: loop_tt.png

   Gain and phase of the differential hold loop at tt, with the crossover and phase margin marked (transistors, extracted array).

.. figure:: comparators.png

   Each comparator's signed threshold error in each of the 20 mismatch samples at tt, ss_cold and ss_hot (schematic).

.. figure:: sampling_tt.png

   Spectrum of the 64 sampled values of a sine near Nyquist at tt, with the third harmonic marked (transistors, extracted array).

.. figure:: model_residue_tt.png

   The model's residue against the transistors' over the tt ramp (model; transistors, extracted array).

.. figure:: dem_spectra_tt.png

   The model's output spectrum with DEM off and on for the first of the 40 drawn sets of unit errors, from the model bench at tt (model).

.. figure:: array_layout.png

   The drawn capacitor array (layout/array.py). The eight main units sit in one common-centroid row with the p side mirroring the n side, ringed by dummy units. Each side's bridge capacitor and fifteen trim units sit at the row's ends, and the switches are placed in the band above.
