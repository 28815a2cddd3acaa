# Geotrim

Geotrim is the front stage of a 10-bit, 10 MS/s pipelined ADC on IHP SG13G2. It is a 2.5-bit flip-around MDAC with an interstage gain of four. The three sub-DAC capacitors are fully differential 3-level elements whose order is scrambled every cycle (zero-order DEM), and a bridged 4-bit trim sets the gain to four at production test. It runs from 1.14 to 1.26 V on sg13_lv devices over 0 to 85 C, with a full scale of 0.8 V differential and a 0.4 V reference.

```
 vinp/vinn ─┬─► bootstrap ───────────► array (4 MIM units/side, bottom-plate TGs,
            │                          DAC and trim switches) ──xp/xn──► ota ──► outp/outn
            └─► subadc: ladder + 6 comparators ─ th[5:0] ─► dem_scrambler ─ pos/neg[2:0], trim_q ─► drivers ─► array
 clk ─► clockgen ─► p1 p1e p2 p2e p2d lat clk_logic        bias ─► ota, cmfb, vcmi      cmfb ◄─► ota
```

## Results

Every analog block is a transistor schematic, except the capacitor array, which is drawn (layout/array.py) and simulated from its extraction (capacitance only) in every bench that holds it. The scrambler runs in the loop through ngspice's d_cosim. The real-number model in model/ takes its parameters from block runs of the same corner. The figures below come from `.ci/run` on a clean clone of commit d1ddc8d (`signoff run` on signoff/array.toml and signoff/geotrim.toml), the run that CI repeats. Later commits change only documents, and a clean-clone run of 27dc27c, which the datasheet quotes, gave the same figures. Each is the worst over the corners and samples that its row names (tt, ss_hot, ss_cold and ff_cold unless the row says otherwise).

| Row | Limit | Worst figure, where | Source |
|---|---|---|---|
| ramp_typical (rebuilt input error, 100-cycle ramp) | 0.1 % FS | 0.035 % FS at tt | transistors, extracted array |
| ramp_corners | 0.2 % FS | 0.038 % FS at ss_hot | transistors, extracted array |
| power | 4 mW | 0.90 mW at tt | transistors, extracted array |
| residue_mismatch (peak residue around the thresholds, 3 mismatch samples) | 100 % of Vref | 42.4 % at tt | transistors, extracted array |
| settling (full-scale step) | 0.1 % FS | 0.018 % FS at ss_hot | transistors, extracted array |
| gain_after_trim (27 C code held at 0 and 85 C, 1.14 and 1.26 V) | 0.3 % | 0.131 % | transistors, extracted array |
| phase_margin | 60 deg | 73.6 deg at ss_cold | transistors, extracted array |
| cm_phase_margin | 60 deg | 83.6 deg at ss_hot | transistors, extracted array |
| startup_time | 10 us | 0.84 us at ss_cold | schematic |
| startup_current | 1 uA | 8.0 uA at ss_cold | schematic |
| comparator_threshold (20 mismatch samples at tt and at ss_cold) | 30 mV | 13.5 mV at tt and ss_cold | schematic |
| model_agreement (model residue against the transistors, every ramp cycle) | 0.1 % FS | 0.032 % FS at ss_cold | model against transistors, extracted array |
| model_spurs (third harmonic with DEM frozen against the closed form, tt) | 1 dB | 0.108 dB | model |
| scrambler_bench, scrambler_reset (one LFSR period) | 0 | 0, 0 | RTL, Icarus |
| permutation_balance (one LFSR period) | 1 % | 0.113 % | RTL, Icarus |
| flow_setup_slack, flow_hold_slack (slow and fast, 5 % derate) | 0 ns | 0.049 ns, 0.151 ns | routed scrambler, OpenROAD |
| flow_route_violations | 0 | 0 | routed scrambler, OpenROAD |
| settling_20msps (stretch) | 0.1 % FS | 0.024 % FS at ss_cold, met at the 20 MS/s rate code (printed only) | transistors, extracted array |
| dem_sfdr_gain (stretch, median of 40 draws, tt) | at least 6 dB | 1.5 dB, missed (printed only); 5.09 dB before the rate legs, 6.27 dB before the OTA's resizing for noise | model |

The project adds rows of its own, from its design review and its crossings:

| Row | Limit | Figure | Source |
|---|---|---|---|
| sampling_hd3 (third harmonic of the sampled values near Nyquist) | -70 dBc | -78.8 dBc at ss_cold | transistors, extracted array |
| trim_step (gain error removed per trim code, at 27 C and 1.2 V) | 0.18 to 0.22 % | 0.203 to 0.207 % at ss_hot, tt and ff_cold | transistors, extracted array |
| powerup_common_mode (output common mode, cycles 10 to 15 after a supply ramp) | 20 mV | 7.9 mV at ss_cold | transistors, extracted array |
| phase_margin_fast_hot (ff at 85 C, 1.14 and 1.26 V) | 60 deg | 73.5 deg at 1.14 V | transistors, extracted array |
| unit_error (signoff/array.toml: worst DAC unit charge against the feedback unit, without mismatch, systematic) | 0.03 % | 0.015 % at ff_hot | extracted array, tt, ss_cold and ff_hot |
| element_spread (signoff/array.toml: sigma of element 0's differential error about the three elements' mean, 30 mismatch samples) | 0.085 % | 0.051 % at tt | extracted array |
| placement_gradient_x, placement_gradient_y (element error per 1 %/um density gradient) | 0.005 | 0, 0 | drawn GDS |
| placement_neighbours (main units lacking a unit or dummy beside them) | 0 | 0 | drawn GDS |
| bootstrap_stress (largest voltage across a bootstrap or input device, 20 ps step) | 1.5 V | 1.315 V at ff_cold (1.48 V with the input 0.2 V beyond full scale, printed) | transistors |
| comparator_threshold_hot (20 mismatch samples at ss_hot) | 30 mV | 13.5 mV | schematic |
| total_noise (input-referred noise estimate, .noise of the hold loop and 2kT/C) | 170 uV | 157 uV at ss_hot, 145 uV at tt | transistors, extracted array |

The rate pins (rate1, rate0: 5, 10, 20 and 30 MS/s) and the power-down pin pd have rows of their own. The clean-clone run above gave the figures in brackets after the first; the others come from `signoff sim` runs of the named commits (transistors with the extracted array), and the modes' figures at every corner from `make rate-grid` (doc/rate_grid.txt) and `make powerdown-grid`:

| Row | Limit | Figure | Run |
|---|---|---|---|
| phase_margin_rates, cm_phase_margin_rates (5 and 30 MS/s, every corner) | 60 deg | 66.9 deg (ss_hot, 5 MS/s), 69.6 deg (ss_hot, 30 MS/s), the same in CI | make rate-grid, cb3b80b |
| settling_5msps (ss_cold) | 0.1 % FS | 0.031 % FS (CI: 0.031 %); 0.034 % at ss_hot | make rate-grid, cb3b80b |
| settling_30msps (ss_cold) | 0.1 % FS | 0.159 % FS (CI: 0.159 %), missed and open in signoff/pending after three recorded attempts; void at ss_hot | make rate-grid, cb3b80b |
| power_top_rate (30 MS/s, tt) | 4 mW | 2.06 mW (CI: 2.06 mW); 0.49, 0.90 and 1.50 mW at 5, 10 and 20 MS/s | power bench, cb3b80b |
| powerdown_current (tt, 27 C) | 1 uA | 0.16 uA (CI: 0.16 uA); 5.2 uA at ff_cold and 85 C, outside CI | powerdown bench, 9cae1b4 |
| wakeup (ss_cold) | 2 us | 0.53 us (CI: 0.53 us); 0.23 to 0.38 us at the other corners | powerdown bench, 9cae1b4 |
| decision_slack (30 MS/s, ff_cold and ss_cold) | 0.3 ns | 0.48 ns at ff_cold, 0.98 ns at ss_cold (the same in CI) | timing bench, 9cae1b4 |

Six planted faults are caught: a bias start-up device wired to the wrong node (startup_current), the loop bench's feedback crossed (phase_margin), the array's feedback vias left out (LVS of signoff/array.toml), a comparator on the wrong ladder tap (model_spurs), a spare code that the scrambler does not skip (scrambler_bench) and the bias core's power-down pull-downs unwired (powerdown_current). Three more layout slips in signoff/array.toml are caught by the placement and unit rows (the row in netlist order, the end dummies left out, the summing-node bands cut short). signoff/array.toml ended in SIGNOFF PASS and signoff/geotrim.toml in SIGNOFF OPEN, with one open item in `signoff/pending`, which CI prints: settling_30msps reads 0.159 % FS at ss_cold, and its run at ss_hot is void because the output common mode is 25 mV off at the reads, after three recorded attempts (doc/records). `signoff/pending` also lists the drawn OTA, comparator and bootstrap of the plan's last step, which are not built yet (rows of the project's own, with no colon in their keys, which `signoff` does not judge). The stretch row settling_20msps is now met (0.024 % at ss_cold with the 20 MS/s rate code), and dem_sfdr_gain is missed at 1.5 dB: its median follows the gain error that the trim leaves, which moved with the hold loop when the OTA took its rate legs (5.09 dB before, 6.27 dB before the resizing for noise). The comparators' threshold sigma, which CI prints with `make comparator-stats`, is 4.7 mV at tt, 4.3 mV at ss_cold and 4.7 mV at ss_hot, against the plan's 6 mV.

The datasheet (doc/datasheet.rst) gives every figure by corner, with the gain before and after trim, the noise estimate with its shares by device group and the curves. doc/ota_sizing.rst sizes the OTA for noise, settling at the fastest rate and power. The crossings of supply, temperature and passives that no sign-off corner reaches are in doc/crossings.rst.

## Use

Run the whole stage at typical (builds the co-simulation model and the array layout first):

    make sim BENCH=stage CORNER=tt

Pass the project's own tests:

    make test

`make signoff` runs every bench of signoff/geotrim.toml at every corner, as CI does, and `make crossings` runs the short benches at the crossings. `make trim` trims the stage with the extracted array at tt, 27 C and 1.2 V and prints the gain error before and after, and `make trim-check` tests that procedure on an array with a known gain error (two runs of about ten minutes, outside CI). `make model` compiles the real-number model with the scrambler for Icarus, `make plots` draws the datasheet's curves from the records of the last `make signoff`, and `make comparator-stats` prints the mean and sigma of the comparators' signed threshold errors from the same records. `.ci/run` on a clean clone of d1ddc8d with an empty HOME took 139.9 CPU minutes (138.9 user, 1.0 system) and 31.6 minutes of wall time on eight cores. One run of the stage bench at tt of commit 782669b, timed on the same machine at the same time, took 833 s, so CI costs 10.1 such runs, over the 7 that lets a two-core machine finish within CI's two hours. The OTA's four current legs and the rate decoder raised the stage from about 550 to 720 transistors, which costs every stage-level bench about 31 % more (the settle bench at tt took 44 s of CPU before and 58 s after, timed one after the other), and the power-down, power, timing and new settling rows add about 800 s. On 1afa487, before the rate legs, CI took 91.8 CPU minutes, 6.1 times the 897 s of the same stage run. This machine's speed varies from hour to hour, so CI and that stage run are timed together. The bench times below are the CPU times of single runs in the clean-clone CI run of 8d4b366, read per ngspice process.

## Tools

The project needs `signoff`, the sign-off command installed on the design machines, together with ngspice (with d_cosim), Icarus Verilog, OpenROAD with OpenROAD-flow-scripts (`$FLOW_HOME`, /opt/orfs/flow on the design machines), Python 3 with pytest, NumPy and matplotlib, KLayout's Python module (`$PYTHON_EXE`, or `pip install klayout`) and the IHP SG13G2 kit under `$PDK_ROOT`. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

## How the stage works

During p1 the bottom plates of the four 200 fF units on each side track the input through transmission gates whose NMOS gates are bootstrapped (circuits/bootstrap.sp), so their resistance does not depend on the input level, and the top plates (xp, xn) are held at vcmi = 0.3 V. p1e opens the top-plate switches first, which sets the sampling instant, and lat starts the six comparators at the same moment. In p2 the fourth unit flips around the OTA, and from p2d on each DAC unit goes to VREFP/VREFN, VREFN/VREFP or VCM as the scrambler's pos and neg lines say. The residue is r = 4 vin - D Vref, read when p2e falls. The trim units sit on a bridge node behind a 3.2 fF capacitor, and a clear bit moves its unit to the other side, so the code moves the gain in both directions in 0.2 % steps (production trim keeps code 6 with the tt, ss and ff processes, from -0.34, -0.32 and -0.40 % at code 8, in the clean-clone run of 27dc27c).

The OTA's first stage holds its own common mode through its loads, and the switched-capacitor CMFB drives half of the second stage's PMOS sources, so the output common-mode loop has a single inversion. During p1 the OTA outputs are shorted and its first-stage outputs are equalised, with their common mode reset to the level that the sense strings hold, so no cycle remembers the previous residue. At power-up a detector in the CMFB holds cmc at vcmref and the outputs at vcm until the bias carries current. On a supply ramp shorter than about 0.3 us this gives the sense caps their working charge, and the output common mode is within 20 mV of 0.6 V well before the tenth cycle. A slower ramp releases the detector early, at 0.45 to 0.59 V of supply, and the refresh caps then settle the common mode while the supply rises. After a 10 us ramp at ss_cold (`make powerup-slow`, outside CI) it was within 20 mV from 8.6 us on and 4.4 mV off at cycles 105 to 110, the same as after the 100 ns ramp.

The real-number model (model/) has the stage's pins and computes the held residue from the charge equation r = (Csum vs - sum Ci di Vref) / (Cfb + (Csum + Cp) / A) + offset, with slewing, single-pole settling and clipping, and its sampler follows the input through the gates' time constant. Its parameters come from block runs at the corner: the capacitances from the extracted array's netlist, A, Cp and the loop's time constant (from the closed-loop 3 dB bandwidth) from an AC run of the hold loop, the track constant, aperture and offset from a run of the input gates, and the thresholds from subadc as wired. The datasheet lists them.

## Benches

| Bench | Kind | Prints | CPU time of one run in CI |
|---|---|---|---|
| stage | command `benches/stage/ramp.py`: 100-cycle ramp over 97.5 % of full scale after six warm-up cycles, logic in d_cosim, next-stage load; then the model's block runs and the model on the same input with the transistors' element levels | error_pct, residue_peak_pct, power_mw, ref_dc_ua, cm_error_mv, model_error_pct | 7.9 to 8.4 min with the model's block runs |
| window | deck with `benches/window_post.py`: six warm-up cycles, then an input 12 mV either side of each threshold | residue_peak_pct, cm_error_mv | 98 to 101 s |
| settle | deck with `benches/settle_post.py`: -FS to +FS step after 0.5 us of warm-up, read against a hold four times as long | error_pct, nonoverlap_ns, cm_error_mv | 44 to 61 s at 10 MHz, 67 to 72 s at 20 MHz |
| trim | command `benches/stage/trim.py` with the production procedure of trim/: the search at 27 C and 1.2 V with DEM frozen (jumps at codes 8, 7 and 6, then further codes until two adjacent ones straddle zero), once a corner, then the gain at the chosen code and the run's supply and temperature | gain_error_pct, step_pct, code, cm_error_mv | 49 to 72 s, and 112 to 122 s for the search once a corner |
| powerup | deck: the stage for 15 cycles from a discharged supply ramp | cm_time_us, cm_error_mv | 74 to 84 s |
| powerup_slow | deck: the powerup bench with the supply ramped over 10 us, read at cycles 105 to 110; no row, so CI does not run it (`make powerup-slow`) | cm_time_us, cm_error_mv | 4.5 min at ss_cold (outside CI, `/usr/bin/time`) |
| sampling | deck with `benches/sampling_post.py`: input gates with their bootstraps, the array's units and top-plate switches, 64 samples of a sine at 31/64 of the clock, 97.5 % of full scale | hd3_dbc, sfdr_db, gate_drive_pct | 68 to 71 s |
| bootstrap | deck: both bootstraps with the array on a 20 ps step, the p input at the top of its range and the n input 0.2 V beyond it | max_stress_v, over_range_stress_v | 70 s |
| array_placement (signoff/array.toml) | command `benches/array_placement.py`: main units' positions and neighbours read from the GDS | gradient_x_um, gradient_y_um, neighbours_missing | seconds |
| loop | deck: hold-phase AC loop gain, differential and common mode, with the array in its hold state | pm_deg, cm_pm_deg, dc_gain_db, ugf_mhz | under 1 s |
| startup | deck: supply ramp from 0 V with every node discharged | time_us, iref_ua | under 1 s |
| comparators | deck: ladder and six comparators, each threshold found to 3 mV by a coarse pass of 9 cycles and a fine pass of 3, or by all 27 levels when the passes disagree | threshold_error_mv, threshold_shift0_mv to threshold_shift5_mv | 3.6 to 14 s; the samples that read every level take 10 to 14 s |
| logic | command: scrambler testbench and reset test in Icarus | failures, reset_unknowns, perm_error_pct | not read (no ngspice) |
| model | command `benches/model/run.py` at tt: block runs of the hold loop, the input gates and subadc, then the model alone with DEM frozen against the closed form, and 40 drawn sets of unit errors with DEM on and off | spur_error_db, sfdr_gain_db, the thresholds | 57 s of ngspice, then the model in Icarus |
| flow | command `benches/flow/run.sh`: the stock OpenROAD flow on the scrambler, then timing at the kit's slow and fast corners with 5 % derate | setup_slack_ns, hold_slack_ns, route_violations | not read (no ngspice) |
| noise | deck with `benches/noise_post.py`: .noise of the hold loop, plus 2kT/C of the sampling units, and each device group's share of the OTA's output noise from the devices' densities | ota_noise_uv, ktc_noise_uv, total_noise_uv (an estimate), noise_share_*_pct | about 1 s |
| array_units (signoff/array.toml) | deck: AC charge of each unit through the extracted array's own switches | unit_error_pct, feedback_ff | 30 s for the whole configuration, DRC, LVS and extraction included |

Every stage bench (stage, window, settle, trim, powerup) checks the output common mode at each residue it reads and fails when it is more than 20 mV from 0.6 V. Stepped inputs move 10 ns into their cycle, after the previous residue has been read.

`tests/cases/` also holds check decks that were run while designing and that CI does not run: the clock generator's timing, the array's gain and trim step with a stand-in amplifier, and the comparator's decision time with 1 mV overdrive.

The stage benches ramp the supply from 0 V with every node discharged, because the summing nodes and bridge nodes have no DC path and the operating point does not converge. They run trapezoidal steps at ngspice's default tolerance, which moved no residue by more than 0.02 mV against gear at reltol = 1e-4 at a third of the cost. The stage, trim and window benches also take chgtol=5e-14, which cut the ramp's time points at tt by a third and moved no residue by more than 0.012 mV. Settle and powerup take chgtol=3e-14, which cut their Newton iterations by a quarter. The stage, window, settle, powerup and sampling decks run a 2 ns maximum step. The trim's decks keep 1 ns, because 2 ns stopped the search at ff_cold. Without one, ngspice takes the 1 ns print step as the maximum, and a third of each cycle's time points fall between the clock edges. The 2 ns step cut the ramp's iterations at tt by 9 % and moved no residue by more than 0.012 mV. The model's block runs of the input gates and of subadc run trapezoidal steps at reltol=1e-3 in place of gear at 1e-4, at a third of the cost. That moved model_spurs from 0.027 to 0.028 dB, and together with the ramp's shorter warm-up and its maximum step it moved model_agreement at tt from 0.0156 to 0.0146 % FS.

CPU time is what CI spends most carefully, so the stage-level benches simulate no cycle that a figure does not need. The trim bench's search at 27 C and 1.2 V does not depend on the point of the supply and temperature grid that a run holds, so the first run at a corner simulates it in a folder beside the run folders, named by a digest of the header and every file its decks read, and the corner's other runs wait for it and read its result. The window bench reads an input 12 mV either side of each threshold, where the peak residue sits for any comparator within 36 mV of its threshold.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one hand-written subcircuit a file; subadc and stage are parents that the benches include |
| benches/ | ngspice decks, the stage's and the model's command benches, the scrambler testbench and its flow |
| rtl/ | synthesisable SystemVerilog: the scrambler and its d_cosim wrapper |
| layout/ | the array layout script and its picture script |
| model/ | real-number SystemVerilog model of the stage |
| trim/ | production trim procedure, shared by `make trim` and the trim bench |
| signoff/ | the locked rows, the stage's and the array's configurations and the open items |
| tests/ | own tests, planted faults in tests/faults/, own inputs in tests/cases/ |
| doc/ | datasheet, design review, design failures, crossings and their plots |
