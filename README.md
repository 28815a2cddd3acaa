# Geotrim

Geotrim is the front stage of a 10-bit, 10 MS/s pipelined ADC on IHP SG13G2. It is a 2.5-bit flip-around MDAC with an interstage gain of four. The three sub-DAC capacitors are fully differential 3-level elements whose order is scrambled every cycle (zero-order DEM), and a bridged 4-bit trim sets the gain to four at production test. It runs from 1.14 to 1.26 V on sg13_lv devices over 0 to 85 C, with a full scale of 0.8 V differential and a 0.4 V reference.

```
 vinp/vinn ─┬────────────────────────► array (4 MIM units/side, bottom-plate TGs,
            │                          DAC and trim switches) ──xp/xn──► ota ──► outp/outn
            └─► subadc: ladder + 6 comparators ─ th[5:0] ─► dem_scrambler ─ pos/neg[2:0], trim_q ─► drivers ─► array
 clk ─► clockgen ─► p1 p1e p2 p2e p2d lat clk_logic        bias ─► ota, cmfb, vcmi      cmfb ◄─► ota
```

## Results

Figures come from `signoff run signoff/geotrim.toml` in CI on this commit. Only the scrambler logic is built so far; every other row of the specification is open and listed in `signoff/pending`.

| Row | Limit | Figure | Source |
|---|---|---|---|
| scrambler_bench (failures) | 0 | 0 | RTL, Icarus |
| scrambler_reset (unknown outputs) | 0 | 0 | RTL, Icarus |
| permutation_balance | 1 % | 0.113 % | RTL, Icarus, one LFSR period |
| Successive ordering pairs (own test) | 15 % | 8.05 % | RTL, Icarus, one LFSR period |
| Co-simulation model in d_cosim (own test) | every output switches | all six element drives swing 1.2 V | RTL in ngspice with Icarus |
| All transistor, model and flow rows | see the specification | not measured yet | open |

## Use

Run the sign-off of the stage (all benches built so far, at every corner):

    make signoff

Pass the project's own tests:

    make test

`make` builds the scrambler's co-simulation model (build/logic/dem_scrambler_cosim.vvp) for ngspice's d_cosim, and `make sim BENCH=loop CORNER=tt` runs one bench at one corner while designing.

## Tools

The project needs `signoff`, the sign-off command installed on the design machines, together with ngspice, Icarus Verilog, Yosys and the IHP SG13G2 kit under `$PDK_ROOT`. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one hand-written subcircuit a file |
| benches/ | ngspice decks and the scrambler testbench |
| rtl/ | synthesisable SystemVerilog |
| model/, trim/, layout/ | real-number model, production trim, array layout |
| signoff/ | the locked rows, the configuration and the open items |
| tests/ | own tests, with inputs in tests/cases/ and outside files in tests/fixtures/ |
| doc/ | design review and design failures |
