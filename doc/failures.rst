Design failures
===============

Scrambler reset test never saw a reset
--------------------------------------

The testbench first drove ``rst_n`` low from its declaration, so the asynchronous reset saw no falling edge and ``trim_q`` and the state stayed unknown. The testbench now starts ``rst_n`` unknown and drives it low after 1 ns, as a real power-up does.

``$isunknown`` on a concatenation in Icarus
-------------------------------------------

In Icarus 13 ``$isunknown({pos, neg, code, trim_q})`` inside a task reported every cycle as unknown while each signal printed as known. The checks now use a reduction XOR compared with ``1'bx``, which is exact for any unknown bit.

Adjacent LFSR fields made successive orderings dependent
--------------------------------------------------------

With each 3-bit field taken from three adjacent state bits, fifteen steps of the two-tap register leave two of a field's next bits equal to its present ones, so each ordering has only two possible successors (worst successor share 163 % off one sixth over a period). Each field now takes bits k, k+5 and k+10, and the worst successor share is 8.05 % off over a period. The own test ``tests/test_logic.py`` keeps both cases.

OTA gain far short with plain NMOS loads
----------------------------------------

The first OTA, with uncascoded NMOS loads in both stages, gave 61 to 67 dB, because sg13_lv NMOS have a poor output resistance (gds/Id of 0.5 to 0.75 per volt at L of 0.5 to 1 um). The first-stage loads and the second-stage NMOS are now cascoded, at a lower current density, which brought the gain to 73.6 dB at tt.

Common-mode oscillation of the first stage
------------------------------------------

The first stage's common mode rang at about 7.5 MHz in the start-up bench, with the outputs swinging rail to rail. The 500 kohm averaging strings and the load gates made a pole near the crossover of the local common-mode loop. A 100 fF cap_cmim across each string fixed it.

Reference current twice its target
----------------------------------

The constant-gm core sat in moderate inversion, so the weak-inversion estimate of its resistor was too small and the reference ran at 21.5 uA. The resistor went from 5 to about 7.5 kohm, which gives 10.75 uA at tt.

Loop phase read off a low-frequency lead
----------------------------------------

Gate and junction leakage on x and cmc give up to 60 degrees of phase lead at 100 Hz, so a phase referred to the first sweep point read a common-mode margin of 234 degrees. The loop bench now sweeps from 10 kHz and reads the margin from the wrapped phase.

Ladder taps 25 mV low
---------------------

The first ladder had nine segments above its centre node and seven below, so every tap sat 25 mV low and the references' common mode was 0.575 V against the input's 0.6 V. That scales a dual-pair threshold, and the outer comparators missed the bench's window. The taps are now counted from the bottom, and each segment is an rppd of 2 by 15 um (2 kohm, 12.6 uA in all).

Comparator hysteresis from the SR latch
---------------------------------------

The SR latch hung directly on the latch nodes dn and dp, whose load then depended on the state it held, which gave about 16 mV of hysteresis on a rising input. Inverters now buffer dn and dp into a NOR SR latch, so both nodes see the same load in reset.

Kickback from a common comparator tail
--------------------------------------

With one clocked tail under both pairs, the tail fell by about 0.3 V when lat rose and each pair device pulled channel charge in proportion to its overdrive. The higher tap moved enough to pull the 250 mV thresholds about 60 mV toward zero. Dummy devices on lat to cancel that charge were far too sensitive. The clock switches now sit between the pairs and the latch, so the pair sources stay at vss, and the error without mismatch is at most 4 mV at tt and 8 mV at ss_cold.

Comparator offset set by the switches and latch
-----------------------------------------------

With the switches above the pairs, the pairs start in triode, so small switches and latch devices set the offset and mismatch runs showed up to 60 mV. Switches of 8 by 0.5 um and latch devices of 4 by 0.5 um brought the worst draw to 36 mV at tt, still over the 30 mV row, and slowed the 1 mV decision to 1.3 ns at ss_cold and 1.5 ns at ss_hot. The comparator was then rebuilt as a double-tail latch (next sections).

Double-tail preamplifier discharged before the latch woke
---------------------------------------------------------

In the first double-tail cut, pairs of 8 by 0.5 um pulled the preamplifier outputs fn and fp to ground before the latch tail had switched on, and the coupling of that fall set the decision, with the wrong sign. Pairs of 4 by 1 um and a 3 by 3 um cap_cmim on each preamplifier output fixed it.

Latch state leaking back as hysteresis
--------------------------------------

The latch nodes rise together to about 0.57 V before they part, which is where mid-rail buffers switch, so the SR latch's state leaked back into the decision as about 1 mV of hysteresis. Skewed buffers that switch near 0.8 V removed it.

Latch offset from the length spread of minimum devices
------------------------------------------------------

With minimum-length latch devices the mismatch runs reached 37 mV, mostly from the 2 nm length spread of 0.13 um devices. A length of 0.25 to 0.3 um fixed it, while 0.5 um was too slow (1.9 ns at ss_hot).

Ladder taps kicked by the pairs
-------------------------------

When lat rises, the pairs leave triode and give back about a third of their channel charge, which lifted both taps by 20 to 30 mV and, through the unequal gm of the high and low devices, moved the 250 mV thresholds out by 10 to 22 mV. A 600 fF cap_cmim from each reference input to vss inside the comparator brought the error to about 2.5 mV.

Decision-time deck compared vectors, not names
----------------------------------------------

In the decision-time check deck, ``if $output eq th3`` compared the saved vectors th3 and th5 rather than their names, so one threshold was never found and the run ended on an empty alterparam. The branch now uses a counter.

Non-overlap close to its limit at ss_hot
----------------------------------------

The first clock generator gave 1.42 ns of non-overlap at ss_hot against the 1.5 ns budget. The non-overlap delay's channel length went from 1.2 to 1.05 um, which gives 1.38 ns at ss_hot and 0.69 ns at ff_cold.

lat fell after p1 rose
----------------------

The larger comparator switches raised the load on lat to about 0.5 pF, and lat fell 0.1 to 0.15 ns after p1 rose, so the comparators left reset while the input was still tracked. Larger lat buffers make lat fall 30 to 64 ps before p1 rises.

Input read at the pins at the sampling edge
-------------------------------------------

The array check first read vin at the stage's input pins exactly at p1e's fall, where the top-plate switches kick the pins through the 50 ohm sources by about 0.25 mV, and showed 0.176 % error at ss_cold. The input is now read at the sources, the signal the stage must convert, in the array check and in the stage benches.

No operating point for the whole stage
--------------------------------------

With the array in the deck, the DC operating point failed (NaN, then "timestep too small"), because the summing nodes, the bridge nodes and the DAC bottom plates connect only to capacitors and to switches that are off at t = 0. The stage benches now ramp the supply from 0 V in 100 ns with every node discharged (uic) and give the stage ten cycles to start, which also shows the bias start-up inside the stage.

Residue remembered the previous cycle
-------------------------------------

The first 100-cycle ramp at tt gave 0.148 % of full scale. Each cycle after a change of code was 4.5 mV off in residue, and the residue at the end of sampling still held half of the previous cycle's. The first stage of the OTA keeps its differential state on the Miller caps while its inputs are reset, and that state reaches x through the input pair's Cgd when p1e falls. A p1 transmission gate across the first-stage outputs (o1a to o1b) now clears it, and the residue error of a 30-cycle ramp at tt dropped to 1.7 mV at most.

Co-simulation runs voided by the Icarus shim
--------------------------------------------

Every run of the settle deck was voided, because the Icarus shim of d_cosim printed "Error: time reversal" whenever ngspice rejected a time step after the logic had advanced (141 such steps back in four runs, the longest 21 ps). The shim reports only a step back longer than one tick of the simulation precision, so the scrambler, its wrapper and its testbench now use a precision of 100 ps. The logic has no delays of its own, and its integer-nanosecond testbench is unchanged.

ngspice without the kit's device models
---------------------------------------

The first stage bench wrote its own ``.spiceinit`` into the run folder, which hid the one that signoff provides, so the PSP models were never loaded and every MOS card failed. The command benches now leave the start-up file to signoff.

OTA loads at the edge of triode
-------------------------------

In the first OTA the first-stage loads and the second-stage NMOS sat up to 13 mV below saturation at every corner, so their gds/Id reached 1.2 per volt and about 2 dB of gain was lost (73.6 dB at tt, 71.7 dB at ss_hot against 74 dB). Cascodes of lower Vgs (2 um on the loads, 1.5 um on the second stage) lift the cascode sources by 20 to 40 mV with the same vcasn, and the gain is now 75.5 to 77.8 dB over the corners.

Common-mode margin lost to longer cascodes
------------------------------------------

With 2 um second-stage cascodes the common-mode margin fell to 25 degrees at ff_cold. The output common-mode loop had a peak at 3 to 6 MHz from the first stage's averaging strings (resistance with its bypass cap), coupled to the output by the Miller caps. Strings of 2 Mohm per side with 200 fF across each move the peak below the crossover, for a common-mode margin near 97 degrees at some 3 degrees of differential margin, and the second-stage cascode stays at 1.5 um.

Settling read while the stage was still starting
------------------------------------------------

The settle bench first stepped the input after eight cycles, and the schematic missed the settling row at ss_hot (0.21 %) and ss_cold (0.17 %), because a discharged stage takes about 1.2 us at the slow corners for its bias and output common mode to settle, so the step cycle and the long-hold cycle saw different operating points. At 20 MHz the eight cycles were even shorter than the bias start-up. The settle deck now warms up for 2 us whatever the clock rate and gives 0.0041 % at worst at 10 MHz and 0.0046 % at 20 MHz.

Output common mode late after power-up
--------------------------------------

After the 100 ns supply ramp the outputs sat near 0 V until about 0.7 us, and the output common mode came within 20 mV of 0.6 V only at 1.8 to 2.1 us, so the trim bench read its jumps 40 to 140 mV off that level. Two slow paths were found in a power-up run. The first stage's sense strings (2 Mohm with 200 fF) settle its common mode with a 0.4 us time constant, so o1a and o1b sat near VDD and held the outputs low. Meanwhile cmc rose with VDD on the 1 pF gate of the second stage's cmc devices, and 30 fF refresh caps took that charge off at only 0.85 a cycle. cm1 is now tied to the equalised first-stage outputs during p1, a detector in the CMFB holds cmc at vcmref and both outputs at vcm until the bias carries current, and the refresh caps are 120 fF. The common mode is within 20 mV by 0.30 to 0.60 us at the four corners and the four supply and temperature crossings. The larger refresh caps cost common-mode margin (75.7 degrees at ss_cold against 96.6).

Precharge released too early at fast and hot
--------------------------------------------

With the precharge alone and 30 fF refresh caps, ff at 85 C and 1.14 V was still 22.7 mV off at the tenth cycle. The detector let go while vcmref was 30 mV high, and that error on cmc came back about twice as large at the outputs and decayed at 0.85 a cycle. The 120 fF refresh caps bring the decay to about 0.5 a cycle.

Bootstrap bottom plate pulled below ground
------------------------------------------

In the first bootstrap the hold capacitor's bottom switch was driven by p1b, so it opened as p1 began, before the gate line had risen. When the top plate shared its charge with the gate line, the floating bottom plate went 0.3 V below vss and put 1.52 V across the control devices at tt. The bottom switch now follows the inverse of the clamped gate line, so it stays on until the line is up, and a long, narrow control pull-down lets the line rise over about 0.5 ns.

Loop bench without an operating point
-------------------------------------

With the array in its hold state in the loop bench, the bridge nodes have no DC path (their reset switches are open), and ngspice's operating point failed through gmin and source stepping and then took minutes in its transient fallback. The bridge nodes now get the same 1 TH inductor to vcmi as the summing nodes, which gives the operating point that the reset leaves and is open in the sweep.

Feedback units left unwired in the first layout
-----------------------------------------------

The first array layout read the side of a unit from the second letter of its net name, which is wrong for bfp and bfn, so the feedback units got no top-plate vias and no switches and LVS counted four NMOS and four PMOS short. The side now comes from a proper test of the net name. The same slip is kept as the layout fault ``tests/faults/array_feedback_via.patch``.

Small MIM top plates under the TopMetal1 width
----------------------------------------------

The 1.6 um and 1.45 um cap_cmim PCells draw their TopMetal1 1.26 um wide, under the kit's 1.64 um minimum (TM1.a). Each small plate now gets a 1.64 um TopMetal1 strap across it.

Long parallel bus lines coupled the two sides
---------------------------------------------

Full-width Metal2 lines in the first layout put 71 fF between outp and outn and 72 fF between bfp and bfn, about 80 fF on each feedback plate, which cost 3.4 degrees of phase margin at ff_cold. Each line now spans only its own vias, the two sides' lines are kept apart, and bfp and bfn run on Metal4 outside the source buses (3.3 fF between the sides).

Unit error from neighbour coupling
----------------------------------

With the feedback units in the middle of the row and the summing lines stopping at their last unit, the worst DAC unit differed from its feedback unit by 0.066 % at ss_cold. Summing lines across the whole row and the feedback units at the row ends give 0.015 %.

Input edges read as settling error on the extracted array
---------------------------------------------------------

With the extracted array the settle bench read 0.29 % at tt and, after the bus lines were reordered, 0.055 % at tt and 0.117 % at ss_hot. The bench stepped its input 0.4 V in 1 ns at the start of each cycle, which is also where p2e falls and the residue is read, and about 1.7 fF from each input line onto outp and bfp kicked the residue at that instant. A real input moves at most 13 mV/ns near Nyquist, 30 times slower. Every stepped input of the stage benches now moves 10 ns into its cycle, after the read, and a run of the settle bench alone on the extracted array (``signoff sim``) then read 0.0009 % at ss_hot, as did the full run.

Phase margin at fast and hot
----------------------------

The first run of the crossings gave 56.1 and 57.2 degrees of hold-loop margin for the fast process at 85 C (1.26 and 1.14 V), and 54.4 degrees with the extracted array, because the second stage's gm falls when hot and the nulling resistor of 1.5 kohm left the zero far above the crossover. Miller caps of 350 fF (from 270 fF) and 2.2 kohm nulling resistors give 67.5 to 68.1 degrees there and 75.3 degrees at ff_cold, at some 20 % of the crossover frequency. The case is kept as the row phase_margin_fast_hot.

Power-up bench read before the hold ended
-----------------------------------------

The powerup bench's first read window ended at the clock period's boundary, but p2e falls about 1.2 ns later, so it missed the end of every hold phase. The window now wraps past the boundary up to the fall of p2e.

Array bench read the feedback unit low
--------------------------------------

At 1 MHz the feedback unit's transmission gate (about 10 kohm at mid-rail at ss_cold) took 0.018 % off the feedback unit's charge in the array's own bench. The bench now reads at 10 kHz.

Trim step at the edge of its range on the extracted array
---------------------------------------------------------

With the extracted array the trim step read 0.217 % per code at tt and 0.219 % at ff_cold, against 0.18 to 0.22 %, because the bridge node's wiring couples to the summing node. The bridge capacitor went from 1.45 to 1.40 um on a side (3.39 to 3.16 fF), and the step reads 0.204 to 0.208 %.

Track constant of the model below zero
--------------------------------------

The first run of the stage model gave held samples near -1160 V. The input gates' lag at the sampling edge is only 30 to 50 ps times the slope, close to the simulator's resolution, and the quadratic fit of tau over the input range went below zero where it was evaluated outside that range (the plate started from 0 V). tau is now evaluated within the span it was fitted over and never below zero, and the plate starts from the first input.

Loop gain of the model read below the plateau
---------------------------------------------

The model's AC run first read the loop gain at its lowest frequency, 387 at 100 Hz at tt, where gate and junction leakage on the summing nodes lower it. The hold phase is far too short for that leakage to act, and with that gain the model's gain was 0.07 % below the transistors'. The model now takes the top of the loop gain's plateau (555 at tt, near 3 kHz). The summing-node capacitance that follows from it is 1.7 pF, because the input pair's gate-drain capacitance is multiplied by the first stage's gain, so it is read from the loop and not from the netlist.

Ramp residue offset in the model
--------------------------------

On the tt and ss_hot ramps of the previous CI run the model's residue stood 0.16 and 0.27 mV above the transistors' over the whole ramp, while at the trim bench's settled inputs the two agreed within 0.1 mV. The transistors take their sample about 0.36 ns (tt) before p1e crosses half the supply, which on the ramp's 79 mV/us is an offset. The model's track run now drives a rising and a falling ramp and reads the aperture and the sampling offset from the floating top plates, and model_error_pct on the tt record went from 0.046 to 0.034 % FS.

Model's DEM draws held at one trim code
---------------------------------------

The first SFDR draws of the model bench held the trim at code 7, although a drawn feedback unit's error is a gain error that DEM cannot scramble. Each draw is now trimmed as production would trim it. The figures first given here (a median DEM gain of -0.06 dB at code 7 and 2.21 dB after trim) and the reading that the trim's half step left DEM nothing to spread came from runs in which the scrambler was never reset (see the section on it below), so they compared two frozen orders and are withdrawn. With the reset the same 40 draws give 6.27 dB at tt, and 200 pooled draws give 5.19 dB (DEM gain over pooled draws). The spur left with DEM on does come from the DAC step error that the trim leaves common to every element, up to half a step (0.1 %), which DEM does not spread.

Noise above the plan's budget
-----------------------------

The noise bench estimates 211 uV rms at the input at tt and 229 uV at ss_hot, against about 150 uV in the plan's OTA budget and 225 uV of 10-bit quantization noise. Most of it is the OTA's closed-loop noise between 10 MHz and 1 GHz (input pair 41 %, first-stage loads 18 %, second stage 23 % of the power). No row of the specification holds the noise, and the OTA was not changed.

Scrambler's threshold paths over 1 ns
-------------------------------------

The first routed scrambler took 1.90 ns from th to code and 1.15 to 1.46 ns from th to pos and neg at the kit's slow corner (1.08 V, 125 C) with 5 % derate, against 1 ns. The code was summed from the permuted drives, so an adder sat behind the rank multiplexers and loaded the drive nets. The rank of each element is now held one-hot in registers, so th reaches each drive through one AND-OR, and the code is summed from the threshold pairs, which every ordering covers once. The code goes to the back end at p2d and has no 1 ns bound of its own. The worst path, th[1] to pos[2], now takes 0.951 ns (flow bench, 0.049 ns of setup slack).

Model sampler ran on after the input stopped
--------------------------------------------

In the CI run of commit 955cbfe the model's last ramp cycle stood 0.27 mV above the transistors', against at most 0.11 mV on every other cycle. The ramp's source stops at its last sample, and a value that no longer changes raises no event, so the sampler went on extrapolating the ramp for 1.4 ns and applied the aperture to a slope that was gone. An input that has not moved for longer than its last update interval is now taken as stopped at its last value. Replayed on that run's records, model_error_pct fell from 0.034 to 0.014 % FS at tt and from 0.044 to 0.021 % FS at ss_hot.

Scrambler never reset in the model bench
----------------------------------------

The model bench declared ``rst_n`` low and released it 26 ns later, before the first rising edge of clk_logic. The asynchronous reset saw no falling edge and no clock edge came while it was low, so the LFSR state and the permutation stayed unknown and the rank table's default case applied the reversed order from the first clock edge on. Every run with DEM on therefore held one order, and dem_sfdr_gain (2.21 dB) compared two frozen orders. The bench now starts ``rst_n`` unknown, drives it low after 1 ns and holds it over the first rising edge of clk_logic, as the scrambler's own testbench does. It stops on an unknown state, permutation, rank or element drive in any cycle, and fails unless DEM on applies all six orders and frozen DEM the identity alone. ``tests/test_model.py`` runs a copy of the bench with the old reset, which must stop on the unknown state, and a copy of the scrambler that never applies one order, which must fail.

Model sampler dropped the slope on a fine input grid
----------------------------------------------------

The model's sampler compared the time since the last input event with the last update interval exactly. Event times are whole picoseconds, but their differences as reals are not, so with an input update on the sampling edge one interval read 0.1000000000000227 ns against 0.0999999999999659 ns. The sampler then took the input as stopped and dropped both the slope and the aperture. The replay behind model_error_pct updates its input every 0.5 ns, which a binary real holds exactly, and never met the case. The intervals are now compared with a margin of half a picosecond. ``tests/test_model.py`` samples a 0.2 V, 4.84 MHz sine updated every 0.1 ns (tau 0.1 ns, aperture 0.3 ns), and every one of the 64 held values lies within 20 uV of the lagged sine, against 24 cycles off by up to 1.6 mV with the exact compare restored in a copy.

Array unit bench compared different mismatch draws
--------------------------------------------------

The first array_units deck held four copies of the array, one for the feedback units and one for each DAC element. Without mismatch that is exact, but in a mismatch sample every copy draws its own cap_cmim errors, so each ratio would have set one copy's element against another copy's feedback unit. The deck now holds one copy and measures the four units in four AC runs, changing only the switch lines with ``alter`` in between. The draws stay the same across the runs (a fifth run of the feedback state read the first run's charge to ten digits), and the sampled spread came out at 0.051 %, where the kit's 0.087 % per unit predicts 0.050 %.

Feedback plates left floating in the element runs
-------------------------------------------------

In the first one-copy deck the element runs also opened the feedback switches. With the feedback plates floating, the elements read 0.10 to 0.18 % low against the feedback units at tt, against at most 0.014 % with the plates held. The four copies had kept p2 on in every copy, and the deck now does too, so the outputs hold the feedback plates at DC in the element runs.

Parallel layout builds removed each other's PCell modules
---------------------------------------------------------

With four planted layout faults, signoff builds four copies of the array at once. The kit's PCell library writes each preprocessed module into the system temp folder under a fixed name and deletes it after loading, so one build deleted another's file and stopped with FileNotFoundError. The layout script now points the temp folder at a private folder under build/ for the import. The first version of that fix kept the folder in ``tempfile.tempdir`` and removed it afterwards. Because the script is named array.py, the standard library's socket module, which the kit's import pulls in, loaded the script in place of the array module, and that second run reset ``tempfile.tempdir``. The kit then fell back to /tmp, and the outer script removed the whole of /tmp. The script now takes its own folder off the module search path before the kit is loaded and removes only the folder it created, held in a variable of its own. Under strace, a build deletes nothing outside that folder and its own output.

Trim code extrapolated from codes 8 and 7
-----------------------------------------

The trim took its code from the errors at codes 8 and 7 by extrapolation, and the known-error check took its expected code from the same extrapolation and passed a code one off. The step from 8 to 7 is the binary trim's worst transition, where every bit changes, so it stands for the other steps only as well as the four bit weights match. On the extracted array with both feedback units 1 % smaller (tt, 27 C, 1.2 V) the first trim read (design review of the finished stage, R15) +0.739 % at code 8, +0.090 % at 11 and -0.119 % at 12, and picked 12. The search now reads codes 8, 7 and 6 in its first run, and then the predicted code and its neighbour towards zero, until two adjacent codes straddle zero, and keeps the one with the smaller error. ``make trim-check`` reads the chosen code and both its neighbours again in a run of their own, and the chosen code must be the best of them. In its run (extracted array, chgtol=1e-13) the changed array read +0.740 % at code 8 and +0.950 % at 7, which extrapolates to code 12. The search went on to read +0.092 % at 11 and -0.118 % at 12 and picked 11, and the check read +0.309, +0.092 and -0.118 % at codes 10, 11 and 12.

Trim read from one cycle per input
----------------------------------

The search read every input once. With the stage's noise estimate (211 uV rms at the input, 845 uV in each residue) one gain reading spreads by 0.30 %, more than the 0.2 % step. The design review of the finished stage (R14) puts the parts that read a step at or below zero, and stop, at 31 %, and those that land two or more codes off at 11 %. The netlist runs never showed it, because ngspice's devices are silent in transient. The search now holds each input for N cycles and averages the residues. N follows from the noise estimate and the smallest step of the row trim_step, so that the difference of two readings spreads by a quarter step at most, and it is 104 at the worst estimate (229 uV). With seeded noise of 229 uV on a stage with ideal bit weights, 180 of 200 parts land on their best code and the rest one code off, while with one cycle 153 of the 200 searches stop. The netlist runs keep one cycle per input and print it.

Bootstrap devices past the kit's drain-source limit
---------------------------------------------------

The sampling bench read the stress on the bootstrap on its 1 ns print step, which misses the spikes at the clock edges. A deck of its own on a 20 ps step (benches/bootstrap.sp) read 1.51 V from drain to source across XMOP at ff_cold with the input at the top of its range, and 1.68 V with the input 0.2 V beyond it, against the 1.5 V that the kit's lv MOS model files state. As p1b rises, XMOF pulls mid to ground faster than the 1 um XMOP can drain the boosted gate line, so XMOP holds the whole boosted level for a few tens of picoseconds. ctl, which follows the gate line through the gate capacitance of XMTG and XMCL, overshot it by 1.42 V. XMOP is now 3 um wide and ctl has 10 fF to vss, which give 1.31 V, and 1.48 V beyond full scale. The gate line now takes 0.71 ns instead of 0.38 ns to reach 1.5 V as p1 rises, and its drive at the top of the range is 14 mV lower, which moved the sampled third harmonic at ss_cold from -79.4 to -78.7 dBc. The row bootstrap_stress holds the figure at ff_cold, and the sampling bench no longer prints one.

Looser step control that stopped runs
-------------------------------------

Ten times ngspice's charge tolerance (chgtol=1e-13) halved the stage ramp's time points, but it moved one residue by 0.022 mV and stopped the second mismatch sample of the window bench with a time step too small in the warm-up. reltol=2e-3 beside chgtol=5e-14 stopped the trim bench's search and the sampling bench during the supply ramp the same way. chgtol=5e-14 with reltol=1e-3 also stopped the settle bench at tt and the powerup bench at ss_hot, so only the stage, trim and window benches run with it, where every corner and sample ran. Settle and powerup take chgtol=3e-14, which ran at every corner. On the sampling bench chgtol=3e-14 moved the third harmonic at ff_cold from -88.6 to -79.5 dBc, so sampling keeps ngspice's default. Trapezoidal steps stopped three of the comparators bench's 60 samples, which now run gear steps at reltol=1e-3 with a 5 ns maximum step.

Scrambler sequence that follows the time steps
----------------------------------------------

Two stage ramps at tt that differed only in chgtol applied different element levels in 24 of 100 cycles, all of them cycles whose code uses one or two elements. The co-simulated logic in Icarus cannot step back when ngspice rejects a time step, so a rejected step that crossed a clk_logic edge can advance the LFSR once more, and the two runs then go on with different permutations. The residues stay exact for the levels applied, and the stage bench records those levels and hands them to the model. A comparison of two simulator settings must therefore pair cycles with the same levels.

Window figure at a marginal decision
------------------------------------

The window bench's peak residue moves in steps of about 24 % of Vref, one for each input that lies on the wrong side of a drawn threshold. In the first tt mismatch sample the input 12 mV below the +150 mV threshold sits within a fraction of a millivolt of that comparator's threshold, so its decision, and the sample's figure (63.0 or 39.3 %), follows the simulator's step control. The worst sample, which the row judges, read 63.6 % with either setting.

Truncation tolerance with the co-simulated logic
------------------------------------------------

ngspice sets trtol to 1 in any deck with XSPICE devices, and the scrambler's d_cosim instance is one, so every stage bench runs seven times tighter truncation control than a plain analog deck. ``set xtrtol=2`` lifts that. It cut the trim bench's Newton iterations by 18 % and moved no residue of the stage ramp at tt by more than 0.011 mV, but it stopped the first window sample at tt with a time step too small 251 ns into the warm-up, and xtrtol=3 stopped the trim deck the same way. Every stage bench keeps ngspice's setting. A larger absolute current tolerance (abstol=1e-10 and 1e-9) moved the iteration count by under 1 %, so it is not used either.

Maximum step that stopped the trim search
-----------------------------------------

A 2 ns maximum step ran the stage ramp at every corner and the window, settle and powerup benches, but in the CI run it stopped the trim bench's search at ff_cold (27 C, 1.2 V) with a time step too small 1.15 us into the run, and the four gain_after_trim points of that corner gave no value. The trim's decks keep ngspice's default, the 1 ns print step, as their maximum.

OTA noise over budget after a larger Miller capacitor alone
-----------------------------------------------------------

Doubling Cc and the first stage's current took the OTA's output noise only from 742 to 602 uV at tt, against 444 uV for the 150 uV aim. The second stage's sources put their noise current into the output above the loop's crossover, where a 2.2 kohm zero resistor had left the second stage without local feedback, and that part does not fall with Cc. The second stage now runs at 150 uA a side with 600 fF on each output and a 0.8 kohm zero, which brought the output noise to 439 uV.

Wide input pair halved the loop gain
------------------------------------

A 150 um input pair gave the same noise as the 60 um one, but its Cgd, multiplied by the first stage's gain, raised the summing node's low-frequency capacitance from 1.5 to 3.9 pF and halved the hold loop's gain. The model's frozen-DEM third harmonic then left its closed form by 2.7 dB (model_spurs, limit 1 dB). The pair stays at 60 um.

Model settling from the crossover alone
---------------------------------------

The model took its loop time constant as 1/(2 pi f_c). With the crossover at 33 MHz that gave 4.7 ns and a settling error at the end of hold of about 6e-5 of the step, which showed up in the model's third harmonic, while the settle bench reads under 1e-5 at tt. The loop's second pole and zero make its step decay at about the closed-loop bandwidth, 1.6 times the crossover, and the model now takes its time constant from that bandwidth.

Cascodes at the replica's density at 1 um
-----------------------------------------

Shortening the first-stage cascodes M4 from 2 um to 1 um at the replica's density removed the lift that the longer devices had given ca and cb, and the loads sat 3 mV above saturation at ss_cold. At half the density (96 um) they keep 38 mV or more at every corner.

Smaller output loads that stopped the slow and cold ramp
--------------------------------------------------------

With 390 fF on each output in place of 600 fF the residue at 20 MS/s settled to 0.04 % at ss_hot, against 0.11 %, but it read 0.13 % at ss_cold, and the stage ramp at ss_cold stopped with a time step too small 66 ns into the run. The settling at 20 MS/s moves up and down with the load and the corner rather than with the crossover, so the loads stay at 600 fF, and the 20 MS/s figure waits for the rate modes, which give that rate twice the current.

Reference taps lifted by the larger comparator pairs
----------------------------------------------------

With the 10 um2 input and reference pairs, the channel charge that the pairs give back when lat rises lifted the ladder's taps by 11 to 18 mV at ss_hot behind 600 fF caps and moved the 250 mV thresholds out by 10.5 mV, and 1.5 pF still moved them by 4.5 mV. Each comparator now decouples its two taps with 2.4 pF, which holds the lift to 3 to 6 mV, back under 0.5 mV within 1 ns.

Narrow clock switches under the larger pair current
---------------------------------------------------

The 4 um clock switches, kept with the 2.5 times larger pairs, took gain from the preamplifier and doubled the offset that the latch devices behind it add to the threshold. They are 8 um now.

Slow latch with 1 um loads
--------------------------

Latch loads 1 um long took the decision with 1 mV of overdrive to 3.4 ns at ss_hot, at the edge of the time that p2d leaves at the highest rate. The latch devices are 0.5 um long, with their widths raised for matching.

Time step too small in the comparators bench
--------------------------------------------

With the larger comparator, gear steps at reltol=1e-3 stopped one ss_cold sample of 60 with a time step too small. A truncation tolerance of 3 with chgtol=3e-14 ran all 60 at the same cost, and read 4 of the 360 thresholds one step away from reltol=5e-4.

Halved delay chains in the clock generator
------------------------------------------

Each delay of the clock generator is two long-channel inverters, each squared by a minimum one. One long inverter of twice the length with one squaring inverter would save 20 devices in every stage bench, and with the lengths set to 1.7, 1.1 and 4.8 um it kept the non-overlap within 0.01 ns at every corner. The comparator's decision at 1 mV, read against p2d in the timing bench at 30 MS/s, then moved from 1.7 to 2.4 and 2.6 ns at ss_cold between two such trials, and the slack before p2d fell to 0.1 and 0.37 ns against the 0.3 ns of the row. The chains stay as they were, and decision_slack runs at ss_cold as well as at ff_cold.

Idle legs with inverted channels
--------------------------------

With the OTA's current in four switched legs, an idle leg's loads M3 and drivers M5 kept their gates on cm1 and o1a while their drains sank to vss, so their channels stayed inverted and put about 50 fF a half-unit on those nodes. At 10 MS/s, with six of eight half-units idle, the margins fell to 62.9 degrees in the differential loop and 58.1 degrees in the common-mode loop. Those gates are now switched too and pulled to vss when their leg is off.

Narrow switches in front of the drivers
---------------------------------------

The switch in series with each leg's M5 gate was first 1 um a half-unit, and its channel resistance gave 16 % of the OTA's output noise at ss_cold. At 8 um a half-unit it gives 1.5 %.

First stage at four times its current
-------------------------------------

Scaling the first stage with the second took the 60 um pair's tail 107 mV into triode at ss_hot at 30 MS/s, and the common-mode loop turned regenerative. A wider pair gained only about 30 mV. The first stage now stops at 1.375 times its 10 MS/s current, and the two top rates take a smaller Miller capacitor instead.

A positive common-mode path through the tail
--------------------------------------------

From 20 MS/s up the common-mode loop was regenerative even with the tail saturated: the output common mode reached the input pair through the feedback capacitors, moved the tail's current and the loads' gate, and came back through M5. M7 now mirrors a copy of the load current (M9, M9C and M10 in each leg), so the second stage's pull-up follows its pull-down. Without its cascode M9C the copy ran 26 % high.

M8 dividing the sense capacitors
--------------------------------

With M8 1 um long and four times its width at the top rate, its gate divided the CMFB's sense capacitors so far that the common-mode loop's gain was about 1.6 at 30 MS/s. M8 is 0.5 um long, the sense and refresh capacitors are 150 and 300 fF, and the output loads are cut to 300 fF.

Decoupling that slowed the start-up
-----------------------------------

1 pF on each leg's tail gate and 5 pF on vcasn each added margin, but they delayed the bias at start-up, so the output common mode was still 23 mV and more than 80 mV off at the settle bench's reads. Both were removed.

One wide replica diode for the larger legs
------------------------------------------

A single replica diode with a short resistor for a two-unit leg pulled vcasn 25 mV low at 30 MS/s. Each leg now has unit copies of the replica. A 116 um lift resistor then left the cascodes 52 mV in triode at 85 C, so M4 went to 0.5 um and the resistor to 108 um.

A floating switched Miller plate
--------------------------------

The Miller capacitor's switched section floated when its switch was open, and the operating point hung at ss_cold. Its plate is now pulled down while it is switched out.

Settling at 30 MS/s
-------------------

At 30 MS/s the stage settles to 0.159 % FS at ss_cold, where the crossover is 61 MHz, and at ss_hot the output common mode is still 25 mV off at the reads, because the bias releases the CMFB's precharge 0.35 to 0.4 us after the supply ramp and each full-scale step moves the common mode by about 30 mV. Four times the second stage's current gave 0.235 % at ss_cold, and 0.45 pF of Miller capacitance voided both slow corners. The records are under doc/records, and the row settling_30msps stays open.

Clock buffers running in power-down
-----------------------------------

With a plain inverter at the clock input, the running clock kept charging the clock buffers in power-down, 0.23 uA per 10 MHz at tt and 0.72 uA of 0.88 uA at 30 MS/s. A NOR of clk and pd now holds the first node low, so nothing behind it toggles.

Model sample taken an update early
----------------------------------

Gating the model's clock with pd through a continuous assignment changed the order of events at the sampling edge, so an input update of the same time step could overwrite the state that the edge extrapolates from, and the sample was taken one 10 ns update early (1.5 mV of held input, 6 mV of residue). The sampler now ignores updates during hold and zeroes its slope when tracking starts, and its outputs are again those of the earlier model.

Reset fault hidden by a clock edge at time zero
-----------------------------------------------

With the gated clock, clk_logic went from unknown to 1 at time zero after the scrambler had started waiting, and with the planted reset fault that edge reset the scrambler, so the fault was no longer caught. clk_logic now starts low and follows the clock only after time zero.

Model AC run after the loop deck took its own operating point
--------------------------------------------------------------

The model's AC run put an operating point of its own ahead of the loop deck's, which now opens with one for its operating-point check, and the sweeps' plot names no longer matched the ones that the run reads. Every stage and model run stopped in the first clean-clone run with the rate legs. The AC run now reads the loop deck's own operating point. At ff_cold the open-loop copies of the OTA then needed source stepping after a failed gmin stepping, and the stage bench took the gmin lines for an error; an operating point whose source stepping completes now counts as converged.
