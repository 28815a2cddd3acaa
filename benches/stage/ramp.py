#!/usr/bin/env python3
"""100-cycle ramp of the whole stage with the scrambler co-simulated."""

import common
from common import residue

CYCLES = 100
WARMUP = 10
SPAN = 0.975 * residue.VREF
TRIM_CODE = 8


def main():
    run = common.Run()
    period = 1000.0 / run.fs_mhz
    first = WARMUP * period + period / 2
    last = first + (CYCLES - 1) * period
    tstop = last + period
    sources = common.input_sources([(0, -SPAN), (first, -SPAN), (last, SPAN), (tstop, SPAN)])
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

    power = -common.measured(text, "idd") * run.vdd * 1e3
    reference = max(abs(common.measured(text, "irp")), abs(common.measured(text, "irn"))) * 1e6
    print(f"error_pct = {residue.ramp_error_pct(records):.5f}")
    print(f"residue_peak_pct = {residue.residue_peak_pct(records):.3f}")
    print(f"power_mw = {power:.4f}")
    print(f"ref_dc_ua = {reference:.4f}")
    print(f"cm_error_mv = {common_mode:.2f}")


if __name__ == "__main__":
    main()
