#!/usr/bin/env python3
"""Trim search at 27 C and 1.2 V with DEM frozen, then the gain at the run's supply and temperature."""

import common
from common import residue

SEARCH_VDD = 1.2
SEARCH_TEMP = 27
START_CODE = 8
STEP_PCT = 0.2
WARMUP = 8
OFFSET = 0.02
THRESHOLDS = [0.05, 0.15, 0.25]


def measure(run, name, code, vdd, header):
    """Gain error in % from the three positive jumps, DEM frozen, at one trim code."""
    period = 1000.0 / run.fs_mhz
    inputs = [level + sign * OFFSET for level in THRESHOLDS for sign in (-1, 1)]
    points = [(0, inputs[0])]
    for k, vin in enumerate(inputs):
        start = (WARMUP + k) * period
        points += [(start, points[-1][1]), (start + 1, vin)]
    tstop = (WARMUP + len(inputs)) * period + 5
    points.append((tstop, inputs[-1]))
    sources = common.input_sources(points)
    sources += common.control_sources(vdd, code, freeze=True, release_ns=2 * period + 20)
    deck = run.deck(name, f"trim jumps at code {code}", sources, tstop, 1, header=header)
    run.simulate(deck)
    table = run.table(name)
    records = residue.cycles(table, vdd, start=WARMUP * period * 1e-9)
    if len(records) != len(inputs):
        raise SystemExit(f"{name}: {len(records)} cycles, {len(inputs)} expected")
    pairs = []
    for k, level in enumerate(THRESHOLDS):
        below, above = records[2 * k], records[2 * k + 1]
        if above[1] != below[1] + 1:
            raise SystemExit(f"{name}: codes {below[1]} and {above[1]} around {level} V: threshold off by over {OFFSET} V")
        pairs.append(((below[0], below[2]), (above[0], above[2])))
    return residue.jump_gain_error_pct(pairs)


def main():
    run = common.Run()
    search = run.header_at(SEARCH_VDD, SEARCH_TEMP)
    first = measure(run, "search", START_CODE, SEARCH_VDD, search)
    code = residue.trim_code(first, START_CODE, STEP_PCT)
    check = measure(run, "check", code, SEARCH_VDD, search)
    final = measure(run, "gain", code, run.vdd, None)
    print(f"search_error_pct = {first:.4f}")
    print(f"check_error_pct = {check:.4f}")
    print(f"code = {code}")
    print(f"gain_error_pct = {abs(final):.4f}")


if __name__ == "__main__":
    main()
