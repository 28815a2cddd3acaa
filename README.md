# Geotrim

Geotrim is the front stage of a 10-bit, 10 MS/s pipelined ADC on IHP SG13G2. It is a 2.5-bit flip-around MDAC with an interstage gain of four. The three sub-DAC capacitors are fully differential 3-level elements whose order is scrambled every cycle (zero-order DEM), and a bridged 4-bit trim sets the gain to four at production test. It runs from 1.14 to 1.26 V on sg13_lv devices over 0 to 85 C, with a full scale of 0.8 V differential and a 0.4 V reference.

```
 vinp/vinn ─┬────────────────────────► array (4 MIM units/side, bottom-plate TGs,
            │                          DAC and trim switches) ──xp/xn──► ota ──► outp/outn
            └─► subadc: ladder + 6 comparators ─ th[5:0] ─► dem_scrambler ─ pos/neg[2:0], trim_q ─► drivers ─► array
 clk ─► clockgen ─► p1 p1e p2 p2e p2d lat clk_logic        bias ─► ota, cmfb, vcmi      cmfb ◄─► ota
```

## Results

Every analog block is a first-cut transistor schematic, and the scrambler runs in the loop through ngspice's d_cosim. The figures below come from `signoff run signoff/geotrim.toml` on this commit, the run that CI repeats. Each is the worst over the corners and samples that its row names (tt, ss_hot, ss_cold and ff_cold unless the row says otherwise). No layout is drawn yet, so every transistor figure is from the schematic.

| Row | Limit | Figure | Where | Source |
|---|---|---|---|---|
| ramp_typical (rebuilt input error, 100-cycle ramp) | 0.1 % FS | 0.032 % FS | tt | schematic |
| ramp_corners | 0.2 % FS | 0.047 % FS | ss_cold | schematic array (the row asks for the extracted array, which is not drawn yet) |
| power | 4 mW | 0.77 mW | tt | schematic |
| residue_mismatch (peak residue around the thresholds) | 100 % of Vref | 63 % | 3 mismatch samples at tt | schematic |
| settling (full-scale step) | 0.1 % FS | 0.0041 % FS | ss_hot | schematic array (the row asks for the extracted array) |
| gain_after_trim | 0.3 % | 0.15 % | ss_hot, 0 C, 1.14 V | schematic, code 7 at every corner |
| phase_margin | 60 deg | 67.7 deg | ff_cold | schematic |
| cm_phase_margin | 60 deg | 96.6 deg | ss_cold | schematic |
| startup_time | 10 us | 1.06 us | ss_hot | schematic |
| startup_current | 1 uA | 8.0 uA | ss_cold | schematic |
| comparator_threshold | 30 mV | 24 mV | 20 mismatch samples at tt and at ss_cold | schematic |
| scrambler_bench, scrambler_reset | 0 | 0 | one LFSR period | RTL, Icarus |
| permutation_balance | 1 % | 0.113 % | one LFSR period | RTL, Icarus |
| settling_20msps (stretch) | 0.1 % FS | 0.0046 % FS | ss_hot | schematic array |
| model_agreement, model_spurs, dem_sfdr_gain | | not measured | | the real-number model is not built yet |
| flow_setup_slack, flow_hold_slack, flow_route_violations | | not measured | | the scrambler's flow is not built yet |

Open items are listed in `signoff/pending`, which CI prints. The rebuilt-input error of the tt ramp is plotted in `doc/ramp_tt.png` (made by `make plots` from that run).

## Use

Run the whole stage at typical (builds the co-simulation model first):

    make sim BENCH=stage CORNER=tt

Pass the project's own tests:

    make test

`make signoff` runs every bench at every corner, as CI does. It took 120 CPU minutes and 17 minutes of wall time on eight cores.

## Tools

The project needs `signoff`, the sign-off command installed on the design machines, together with ngspice (with d_cosim), Icarus Verilog, Python 3 with pytest, and the IHP SG13G2 kit under `$PDK_ROOT`. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`. `make plots` also needs matplotlib.

## How the stage works

During p1 the bottom plates of the four 200 fF units on each side track the input, and the top plates (xp, xn) are held at vcmi = 0.3 V. p1e opens the top-plate switches first, which sets the sampling instant, and lat starts the six comparators at the same moment. In p2 the fourth unit flips around the OTA, and from p2d on each DAC unit goes to VREFP/VREFN, VREFN/VREFP or VCM as the scrambler's pos and neg lines say. The residue is r = 4 vin - D Vref, read when p2e falls. The trim units sit on a bridge node behind a 3.4 fF capacitor, and a clear bit moves its unit to the other side, so the code moves the gain in both directions in 0.2 % steps (code 7 gives the jump sum closest to four here).

The OTA's first stage holds its own common mode through its loads, and the switched-capacitor CMFB drives half of the second stage's PMOS sources, so the output common-mode loop has a single inversion. During p1 the OTA outputs are shorted and its first-stage outputs are equalised, so no cycle remembers the previous residue.

## Benches

| Bench | Kind | Prints | Time of one run (one thread, eight at once on eight cores) |
|---|---|---|---|
| stage | command `benches/stage/ramp.py`: 100-cycle ramp over 97.5 % of full scale after ten warm-up cycles, logic in d_cosim, next-stage load | error_pct, residue_peak_pct, power_mw, ref_dc_ua | 8 to 9.2 min |
| window | deck with `benches/window_post.py`: 36 cycles, six inputs around each threshold | residue_peak_pct | 3.9 min |
| settle | deck: -FS to +FS step after 2 us of warm-up, read against a hold four times as long | error_pct, nonoverlap_ns | 2.6 min on average, 3.3 at most |
| trim | command `benches/stage/trim.py`: jumps at code 8 and 27 C, 1.2 V with DEM frozen, one check at the chosen code, then the gain at the run's supply and temperature | gain_error_pct, code | 3.5 min |
| loop | deck: hold-phase AC loop gain, differential and common mode | pm_deg, cm_pm_deg, dc_gain_db, ugf_mhz | under 3 s |
| startup | deck: supply ramp from 0 V with every node discharged | time_us, iref_ua | under 3 s |
| comparators | deck: ladder and six comparators, each threshold found in 30 cycles | threshold_error_mv | 17 s |
| logic | command: scrambler testbench and reset test in Icarus | failures, reset_unknowns, perm_error_pct | seconds |

`tests/cases/` also holds check decks that were run while designing and that CI does not run: the clock generator's timing, the array's gain and trim step with a stand-in amplifier, and the comparator's decision time with 1 mV overdrive.

The stage benches ramp the supply from 0 V with every node discharged, because the summing nodes and bridge nodes have no DC path and the operating point does not converge. They run trapezoidal steps at ngspice's default tolerance, which moved no residue by more than 0.02 mV against gear at reltol = 1e-4 at a third of the cost.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one hand-written subcircuit a file; subadc and stage are parents that the benches include |
| benches/ | ngspice decks, the stage's command benches and the scrambler testbench |
| rtl/ | synthesisable SystemVerilog: the scrambler and its d_cosim wrapper |
| model/, trim/, layout/ | real-number model, production trim and array layout (not built yet) |
| signoff/ | the locked rows, the configuration and the open items |
| tests/ | own tests, planted faults in tests/faults/, own inputs in tests/cases/ |
| doc/ | design review, design failures and the datasheet plot |
