#!/usr/bin/env python3
"""100-cycle ramp of the whole stage with the scrambler co-simulated."""

import sys

import common
from common import residue

sys.path.insert(0, str(common.ROOT / "benches" / "model"))
import blocks  # noqa: E402

CYCLES = 100
# the output common mode is within 20 mV of 0.6 V by 0.5 us at every corner
WARMUP = 6
SPAN = 0.975 * residue.VREF
TRIM_CODE = 8


def main():
    run = common.Run()
    period = 1000.0 / run.fs_mhz
    first = WARMUP * period + period / 2
    last = first + (CYCLES - 1) * period
    tstop = last + period
    points = [(0, -SPAN), (first, -SPAN), (last, SPAN), (tstop, SPAN)]
    sources = common.input_sources(points)
    sources += common.control_sources(run.vdd, TRIM_CODE, freeze=False, release_ns=2 * period + 20)
    start, stop = f"{WARMUP * period}n", f"{(WARMUP + CYCLES) * period}n"
    measures = [
        f"meas tran idd avg i(vdd) from={start} to={stop}",
        f"meas tran irp avg i(vrp) from={start} to={stop}",
        f"meas tran irn avg i(vrn) from={start} to={stop}",
    ]
    deck = run.deck("ramp", "stage ramp over 97.5 % of full scale", sources, tstop, 1, measures)
    text = run.simulate(deck)
    table = run.table("ramp")
    common.check_logic_moves(table, run.vdd)

    records = residue.cycles(table, run.vdd, start=WARMUP * period * 1e-9)[:CYCLES]
    if len(records) < CYCLES:
        raise SystemExit(f"only {len(records)} of {CYCLES} cycles in the record")
    common_mode = common.common_mode_mv(table, run.vdd, WARMUP * period * 1e-9, CYCLES)
    with open(run.folder / "ramp_cycles.csv", "w") as out:
        out.write("vin,code,residue\n")
        out.writelines(f"{vin:.6f},{code},{r:.6f}\n" for vin, code, r in records)
    model = model_residues(run, deck, table, records, points, period)
    with open(run.folder / "model_cycles.csv", "w") as out:
        out.write("vin,code,residue,model_residue\n")
        out.writelines(f"{vin:.6f},{code},{r:.6f},{m:.6f}\n" for (vin, code, r), m in zip(records, model))

    power = -common.measured(text, "idd") * run.vdd * 1e3
    reference = max(abs(common.measured(text, "irp")), abs(common.measured(text, "irn"))) * 1e6
    print(f"error_pct = {residue.ramp_error_pct(records):.5f}")
    print(f"residue_peak_pct = {residue.residue_peak_pct(records):.3f}")
    print(f"power_mw = {power:.4f}")
    print(f"ref_dc_ua = {reference:.4f}")
    print(f"cm_error_mv = {common_mode:.2f}")
    print(f"model_error_pct = {blocks.model_error_pct([r for _, _, r in records], model):.5f}")


def model_residues(run, deck, table, records, points, period):
    """The stage model's residue in each cycle, for the transistors' input and element levels.

    Its parameters come from this corner's netlist and block runs at the rate code that the deck
    drove; its thresholds from this ramp.
    """
    try:
        rate = blocks.deck_rate_code(deck.read_text(), run.vdd)
        values = blocks.stage_parameters(run, run.header, run.netlist, period, rate)
        values.update({f"threshold{k}": fraction for k, fraction in enumerate(blocks.ramp_thresholds(records))})
        blocks.write_parameters(run.folder / "model_params.txt", values)

        start = WARMUP * period * 1e-9
        instants = residue.read_instants(table, run.vdd, start)[:CYCLES]
        levels = residue.element_levels(table, run.vdd, start)[:CYCLES]
        (run.folder / "model_input.txt").write_text("".join(f"{t:.4f} {v:.7f}\n" for t, v in points))
        (run.folder / "model_cycles.txt").write_text("".join(
            f"{sample * 1e9:.4f} {(read - sample) * 1e9:.4f} {blocks.levels_text(pos, neg)} {TRIM_CODE}\n"
            for (sample, read), (pos, neg) in zip(instants, levels)))
        output = blocks.icarus(run.folder, common.ROOT / "benches" / "model" / "replay_tb.sv", "replay",
                               ["+geotrim_params=model_params.txt", "+input=model_input.txt",
                                "+cycles=model_cycles.txt", f"+rate={rate}"])
        return [r for _, r in blocks.replay_residues(output, len(records))]
    except (blocks.BlockError, residue.RecordError) as error:
        sys.exit(f"stage model: {error}")


if __name__ == "__main__":
    main()
