#!/usr/bin/env python3
"""Trim search at 27 C and 1.2 V with DEM frozen, then the gain at the run's supply and temperature."""

import common
from common import residue

SEARCH_VDD = 1.2
SEARCH_TEMP = 27
START_CODE = 8
WARMUP = 8
OFFSET = 0.02
THRESHOLDS = [0.05, 0.15, 0.25]
# code change in the hold phase before a group, so that clk_logic registers it at the group's p1
CHANGE_NS = 60


def measure(run, name, codes, vdd, header):
    """Gain error in % and signal gain at each trim code in turn, and the worst common-mode error.

    Each code gets one group of six cycles, an input just below and just above each positive
    threshold, with DEM frozen.
    """
    period = 1000.0 / run.fs_mhz
    group = [level + sign * OFFSET for level in THRESHOLDS for sign in (-1, 1)]
    inputs = group * len(codes)
    points = [(0, inputs[0])]
    for k, vin in enumerate(inputs):
        start = (WARMUP + k) * period
        points += [(start + common.INPUT_EDGE_NS, points[-1][1]), (start + common.INPUT_EDGE_NS + 1, vin)]
    tstop = (WARMUP + len(inputs)) * period + 5
    points.append((tstop, inputs[-1]))
    steps = [(0, codes[0])] + [((WARMUP + len(group) * g - 1) * period + CHANGE_NS, code)
                               for g, code in enumerate(codes) if g]
    sources = common.input_sources(points)
    sources += common.control_sources(vdd, steps, freeze=True, release_ns=2 * period + 20)
    title = f"trim jumps at code{'s' if len(codes) > 1 else ''} {' '.join(map(str, codes))}"
    deck = run.deck(name, title, sources, tstop, 1, header=header)
    run.simulate(deck)
    table = run.table(name)
    records = residue.cycles(table, vdd, start=WARMUP * period * 1e-9)
    if len(records) != len(inputs):
        raise SystemExit(f"{name}: {len(records)} cycles, {len(inputs)} expected")
    common_mode = common.common_mode_mv(table, vdd, WARMUP * period * 1e-9, len(inputs))

    results = []
    for g, code in enumerate(codes):
        cycles = records[len(group) * g:len(group) * (g + 1)]
        pairs = []
        for k, level in enumerate(THRESHOLDS):
            below, above = cycles[2 * k], cycles[2 * k + 1]
            if above[1] != below[1] + 1:
                raise SystemExit(f"{name}: codes {below[1]} and {above[1]} around {level} V at trim "
                                 f"code {code}: threshold off by over {OFFSET} V")
            pairs.append(((below[0], below[2]), (above[0], above[2])))
        gain = residue.signal_gain(cycles)
        results.append((residue.jump_gain_error_pct(pairs, gain), gain))
    return results, common_mode


def main():
    run = common.Run()

    # search at two neighbouring codes in one run, which gives the error and the step per code
    search = run.header_at(SEARCH_VDD, SEARCH_TEMP)
    lower = START_CODE - 1
    [(first, gain), (second, _)], cm_search = measure(run, "search", [START_CODE, lower], SEARCH_VDD, search)
    step = residue.trim_step_pct(first, START_CODE, second, lower)
    code = residue.trim_code(first, START_CODE, step)

    [(final, _)], cm_final = measure(run, "gain", [code], run.vdd, None)
    print(f"search_error_pct = {first:.4f}")
    print(f"signal_gain = {gain:.5f}")
    print(f"second_error_pct = {second:.4f}")
    print(f"step_pct = {step:.4f}")
    print(f"code = {code}")
    print(f"gain_error_pct = {abs(final):.4f}")
    print(f"cm_error_mv = {max(cm_search, cm_final):.2f}")


if __name__ == "__main__":
    main()
