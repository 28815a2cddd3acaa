# Geotrim

Geotrim is the front stage of a 10-bit, 10 MS/s pipelined ADC on IHP SG13G2. It is a 2.5-bit flip-around MDAC with an interstage gain of four. The three sub-DAC capacitors are fully differential 3-level elements whose order is scrambled every cycle (zero-order DEM), and a bridged 4-bit trim sets the gain to four at production test. It runs from 1.14 to 1.26 V on sg13_lv devices over 0 to 85 C, with a full scale of 0.8 V differential and a 0.4 V reference.

```
 vinp/vinn ─┬─► bootstrap ───────────► array (4 MIM units/side, bottom-plate TGs,
            │                          DAC and trim switches) ──xp/xn──► ota ──► outp/outn
            └─► subadc: ladder + 6 comparators ─ th[5:0] ─► dem_scrambler ─ pos/neg[2:0], trim_q ─► drivers ─► array
 clk ─► clockgen ─► p1 p1e p2 p2e p2d lat clk_logic        bias ─► ota, cmfb, vcmi      cmfb ◄─► ota
```

## Results

Every analog block is a transistor schematic, except the capacitor array, which is drawn (layout/array.py) and simulated from its extraction (capacitance only) in every bench that holds it. The scrambler runs in the loop through ngspice's d_cosim. The figures below come from `.ci/run` on a clean clone of the commit that bootstrapped the input gates and drew the array (`signoff run` on signoff/array.toml and signoff/geotrim.toml), the run that CI repeats. Later commits changed only documents. Each is the worst over the corners and samples that its row names (tt, ss_hot, ss_cold and ff_cold unless the row says otherwise).

| Row | Limit | Worst figure, where | Source |
|---|---|---|---|
| ramp_typical (rebuilt input error, 100-cycle ramp) | 0.1 % FS | 0.030 % FS at tt | transistors, extracted array |
| ramp_corners | 0.2 % FS | 0.033 % FS at ss_hot | transistors, extracted array |
| power | 4 mW | 0.78 mW at tt | transistors, extracted array |
| residue_mismatch (peak residue around the thresholds, 3 mismatch samples) | 100 % of Vref | 63.6 % at tt | transistors, extracted array |
| settling (full-scale step) | 0.1 % FS | 0.0017 % FS at ss_cold | transistors, extracted array |
| gain_after_trim (27 C code held at 0 and 85 C, 1.14 and 1.26 V) | 0.3 % | 0.19 % at ff_cold, 85 C, 1.14 V | transistors, extracted array |
| phase_margin | 60 deg | 75.3 deg at ff_cold | transistors, extracted array |
| cm_phase_margin | 60 deg | 78.9 deg at ss_cold | transistors, extracted array |
| startup_time | 10 us | 1.07 us at ss_hot | schematic |
| startup_current | 1 uA | 8.0 uA at ss_cold | schematic |
| comparator_threshold (20 mismatch samples at tt and at ss_cold) | 30 mV | 24 mV | schematic |
| scrambler_bench, scrambler_reset (one LFSR period) | 0 | 0, 0 | RTL, Icarus |
| permutation_balance (one LFSR period) | 1 % | 0.113 % | RTL, Icarus |
| settling_20msps (stretch) | 0.1 % FS | 0.028 % FS at ss_hot | transistors, extracted array |
| model_agreement, model_spurs, dem_sfdr_gain | | not measured | the real-number model is not built yet |
| flow_setup_slack, flow_hold_slack, flow_route_violations | | not measured | the scrambler's flow is not built yet |

The project adds rows of its own, from its design review and its crossings:

| Row | Limit | Figure | Source |
|---|---|---|---|
| sampling_hd3 (third harmonic of the sampled values near Nyquist) | -70 dBc | -79.4 dBc at ss_cold | transistors, extracted array |
| trim_step (gain error removed per trim code, at 27 C and 1.2 V) | 0.18 to 0.22 % | 0.204 to 0.208 % at tt, ss_hot and ff_cold | transistors, extracted array |
| powerup_common_mode (output common mode, cycles 10 to 15 after a supply ramp) | 20 mV | 4.4 mV at ss_cold | transistors, extracted array |
| phase_margin_fast_hot (ff at 85 C, 1.14 and 1.26 V) | 60 deg | 67.5 deg at 1.26 V | transistors, extracted array |
| unit_error (signoff/array.toml: worst DAC unit charge against the feedback unit) | 0.1 % | 0.015 % at ff_hot | extracted array, tt, ss_cold and ff_hot |

Open items are listed in `signoff/pending`, which CI prints. The crossings of supply, temperature and passives that no sign-off corner reaches are in `doc/crossings.rst`. The rebuilt-input error of the tt ramp is plotted in `doc/ramp_tt.png` and the drawn array in `doc/array_layout.png` (both made by `make plots`).

## Use

Run the whole stage at typical (builds the co-simulation model and the array layout first):

    make sim BENCH=stage CORNER=tt

Pass the project's own tests:

    make test

`make signoff` runs every bench of signoff/geotrim.toml at every corner, as CI does, and `make crossings` runs the short benches at the crossings. `.ci/run` on a clean clone with an empty HOME took 366 CPU minutes and 55 minutes of wall time on eight cores of the machine that made the figures above. That machine ran an unchanged 14-cycle stage deck about 3.4 times slower than the one that made the previous full run, so the same CI is estimated at about 110 CPU minutes there; the bench times below are from the slower machine.

## Tools

The project needs `signoff`, the sign-off command installed on the design machines, together with ngspice (with d_cosim), Icarus Verilog, Python 3 with pytest, KLayout's Python module (`$PYTHON_EXE`, or `pip install klayout`) and the IHP SG13G2 kit under `$PDK_ROOT`. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`. `make plots` also needs matplotlib.

## How the stage works

During p1 the bottom plates of the four 200 fF units on each side track the input through transmission gates whose NMOS gates are bootstrapped (circuits/bootstrap.sp), so their resistance does not depend on the input level, and the top plates (xp, xn) are held at vcmi = 0.3 V. p1e opens the top-plate switches first, which sets the sampling instant, and lat starts the six comparators at the same moment. In p2 the fourth unit flips around the OTA, and from p2d on each DAC unit goes to VREFP/VREFN, VREFN/VREFP or VCM as the scrambler's pos and neg lines say. The residue is r = 4 vin - D Vref, read when p2e falls. The trim units sit on a bridge node behind a 3.2 fF capacitor, and a clear bit moves its unit to the other side, so the code moves the gain in both directions in 0.2 % steps (code 7 gives the jump sum closest to four here).

The OTA's first stage holds its own common mode through its loads, and the switched-capacitor CMFB drives half of the second stage's PMOS sources, so the output common-mode loop has a single inversion. During p1 the OTA outputs are shorted and its first-stage outputs are equalised, with their common mode reset to the level that the sense strings hold, so no cycle remembers the previous residue. At power-up a detector in the CMFB holds cmc at vcmref and the outputs at vcm until the bias carries current, so the sense caps start with their working charge and the output common mode is within 20 mV of 0.6 V well before the tenth cycle.

## Benches

| Bench | Kind | Prints | Time of one run (one thread, `signoff sim` on the slower machine below) |
|---|---|---|---|
| stage | command `benches/stage/ramp.py`: 100-cycle ramp over 97.5 % of full scale after ten warm-up cycles, logic in d_cosim, next-stage load | error_pct, residue_peak_pct, power_mw, ref_dc_ua, cm_error_mv | about 36 min |
| window | deck with `benches/window_post.py`: 36 cycles, six inputs around each threshold | residue_peak_pct, cm_error_mv | about 17 min |
| settle | deck with `benches/settle_post.py`: -FS to +FS step after 1 us of warm-up, read against a hold four times as long | error_pct, nonoverlap_ns, cm_error_mv | about 6 min at 10 MHz, 9 at 20 MHz |
| trim | command `benches/stage/trim.py`: jumps at codes 8 and 7 in one run at 27 C and 1.2 V with DEM frozen, which gives the gain error and the step per code, then the gain at the chosen code and the run's supply and temperature | gain_error_pct, step_pct, code, cm_error_mv | about 11 min |
| powerup | deck: the stage for 15 cycles from a discharged supply ramp | cm_time_us, cm_error_mv | about 4 min |
| sampling | deck with `benches/sampling_post.py`: input gates with their bootstraps, the array's units and top-plate switches, 64 samples of a sine at 31/64 of the clock, 97.5 % of full scale | hd3_dbc, sfdr_db, gate_drive_pct, max_stress_v | about 2.7 min |
| loop | deck: hold-phase AC loop gain, differential and common mode, with the array in its hold state | pm_deg, cm_pm_deg, dc_gain_db, ugf_mhz | 8 s |
| startup | deck: supply ramp from 0 V with every node discharged | time_us, iref_ua | 3 s |
| comparators | deck: ladder and six comparators, each threshold found in 30 cycles | threshold_error_mv | about 1 min |
| logic | command: scrambler testbench and reset test in Icarus | failures, reset_unknowns, perm_error_pct | 8 s |
| array_units (signoff/array.toml) | deck: AC charge of each unit through the extracted array's own switches | unit_error_pct, feedback_ff | 30 s for the whole configuration, DRC, LVS and extraction included |

Every stage bench (stage, window, settle, trim, powerup) checks the output common mode at each residue it reads and fails when it is more than 20 mV from 0.6 V. Stepped inputs move 10 ns into their cycle, after the previous residue has been read. The bench's max_stress_v (largest gate-to-source or gate-to-drain voltage of the bootstrap and input devices) includes the spikes at the clock edges, which reach 0.1 to 0.2 V above VDD for a time step or two, and is printed, not judged.

`tests/cases/` also holds check decks that were run while designing and that CI does not run: the clock generator's timing, the array's gain and trim step with a stand-in amplifier, and the comparator's decision time with 1 mV overdrive.

The stage benches ramp the supply from 0 V with every node discharged, because the summing nodes and bridge nodes have no DC path and the operating point does not converge. They run trapezoidal steps at ngspice's default tolerance, which moved no residue by more than 0.02 mV against gear at reltol = 1e-4 at a third of the cost.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one hand-written subcircuit a file; subadc and stage are parents that the benches include |
| benches/ | ngspice decks, the stage's command benches and the scrambler testbench |
| rtl/ | synthesisable SystemVerilog: the scrambler and its d_cosim wrapper |
| layout/ | the array layout script and its picture script |
| model/, trim/ | real-number model and production trim (not built yet) |
| signoff/ | the locked rows, the stage's and the array's configurations and the open items |
| tests/ | own tests, planted faults in tests/faults/, own inputs in tests/cases/ |
| doc/ | datasheet, design review, design failures, crossings and their plots |
