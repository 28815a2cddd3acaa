"""Trim search and gain measurement from the residue jumps, shared by make trim and the trim bench."""

import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "stage"))

import common  # noqa: E402
from common import residue  # noqa: E402

SEARCH_VDD = 1.2
SEARCH_TEMP = 27
START_CODE = 8
CODES = 16
WARMUP = 8
OFFSET = 0.02
THRESHOLDS = [0.05, 0.15, 0.25]
# code change in the hold phase before a group, so that clk_logic registers it at the group's p1
CHANGE_NS = 60
# limit of the gain_after_trim row, which the check at 27 C must meet too
AFTER_LIMIT_PCT = 0.3


@dataclass
class Search:
    error_pct: float
    gain: float
    second_pct: float
    step_pct: float
    code: int
    cm_error_mv: float


def measure(run, name, codes, vdd, header):
    """Gain error in % and signal gain at each trim code in turn, and the worst common-mode error.

    Each code gets one group of six cycles, an input just below and just above each positive
    threshold, with DEM frozen. header None takes the run's own.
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


def choose(first, second, start=START_CODE):
    """Step per code and the trim code, from the errors at start and at the code below it."""
    step = residue.trim_step_pct(first, start, second, start - 1)
    return step, residue.trim_code(first, start, step, CODES)


def predicted_after_pct(before, start, step, code):
    """Gain error expected at code, from the error at start and the step per code."""
    return before - (code - start) * step


def search(run):
    """Jumps at the start code and the one below in one run at 27 C and 1.2 V, and the code they give."""
    header = run.header_at(SEARCH_VDD, SEARCH_TEMP)
    lower = START_CODE - 1
    [(first, gain), (second, _)], common_mode = measure(run, "search", [START_CODE, lower], SEARCH_VDD, header)
    step, code = choose(first, second)
    return Search(first, gain, second, step, code, common_mode)


def gain_error(run, name, code, vdd, header=None):
    """Gain error in % at one code, and the worst common-mode error."""
    [(error, _)], common_mode = measure(run, name, [code], vdd, header)
    return error, common_mode
