"""Trim search and gain readings from the residue jumps, shared by make trim and the trim bench."""

import math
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
# Codes 8 and 7 give the step that the row trim_step holds. The stage's optimum lies between 7 and
# 6 at the trim bench's three corners, so the first run reads 6 as well and usually ends the search.
FIRST_CODES = (8, 7, 6)
ROUNDS = 4
# the output common mode is within 20 mV of 0.6 V by 0.6 us at every corner and supply
WARMUP = 6
OFFSET = 0.02
THRESHOLDS = [0.05, 0.15, 0.25]
# code change in the hold phase before a group, so that clk_logic registers it at the group's p1
CHANGE_NS = 60
# A 2 ns maximum step, as the other stage benches take, stopped the search at ff_cold with a
# time step too small, so the trim's decks keep the 1 ns print step as their maximum.
MAX_STEP_NS = 1
# limit of the gain_after_trim row, which the check at 27 C must meet too
AFTER_LIMIT_PCT = 0.3

# noise estimate at ss_hot (uV rms at the input) and the lower bound of the row trim_step
STAGE_GAIN = 4
NOISE_UV = 229
STEP_MIN_PCT = 0.18
MARGIN = 4
# ngspice's devices are silent in transient, so a netlist run reads each input once
SIMULATOR_CYCLES = 1


class TrimError(RuntimeError):
    """A search that cannot settle on a code, or readings that cannot be trusted."""


@dataclass
class Search:
    errors: dict
    gain: float
    code: int
    runs: int
    cm_error_mv: float

    @property
    def error_pct(self):
        return self.errors[START_CODE]

    @property
    def second_pct(self):
        return self.errors[START_CODE - 1]

    @property
    def step_pct(self):
        return residue.trim_step_pct(self.error_pct, START_CODE, self.second_pct, START_CODE - 1)


def reading_sigma_pct(noise_uv, offset=OFFSET, thresholds=THRESHOLDS):
    """Spread in % of one gain reading taken from single cycles, for input-referred noise in uV rms.

    With the signal gain fitted inside each code, the jump sum weighs the two outer residues by
    one and the four inner ones by 1 + 3 offset / spacing, where spacing is the distance between
    the inputs that share a sub-ADC code.
    """
    spacing = thresholds[1] - thresholds[0] - 2 * offset
    inner = 1 + 3 * offset / spacing
    weight = math.sqrt(2 + 4 * inner ** 2)
    return 100 * STAGE_GAIN * noise_uv * 1e-6 * weight / (3 * residue.VREF)


def cycles_per_input(noise_uv=NOISE_UV, step_pct=STEP_MIN_PCT):
    """Cycles to average at each input so that the search holds against the stage's own noise."""
    # The search acts on differences of two readings: the step between codes, and the sum of two
    # adjacent codes' errors, whose sign picks between them. Each spreads by sqrt(2) readings.
    # We hold that to a quarter of the smallest step, so a step reads at or below zero in under
    # 1e-4 of parts, and a wrong pick between adjacent codes costs a quarter step or so.
    spread = math.sqrt(2) * reading_sigma_pct(noise_uv)
    return max(1, math.ceil((MARGIN * spread / step_pct) ** 2))


def group_inputs(cycles):
    """Inputs of one code's group: just below and just above each threshold, each held for cycles."""
    return [level + sign * OFFSET for level in THRESHOLDS for sign in (-1, 1) for _ in range(cycles)]


def readings(records, codes, cycles=1, name="search"):
    """(gain error in %, signal gain) at each code, from the (vin, D, r) records of its group."""
    size = len(group_inputs(cycles))
    if cycles < 1 or len(records) != size * len(codes):
        raise TrimError(f"{name}: {len(records)} cycles, {size * len(codes)} expected")
    found = []
    for number, code in enumerate(codes):
        averaged = []
        for start in range(number * size, (number + 1) * size, cycles):
            held = records[start:start + cycles]
            decisions = {decision for _, decision, _ in held}
            if len(decisions) != 1:
                raise TrimError(f"{name}: sub-ADC codes {sorted(decisions)} at one input at trim code {code}")
            averaged.append((sum(vin for vin, _, _ in held) / cycles, decisions.pop(),
                             sum(r for _, _, r in held) / cycles))

        pairs = []
        for k, level in enumerate(THRESHOLDS):
            below, above = averaged[2 * k], averaged[2 * k + 1]
            if above[1] != below[1] + 1:
                raise TrimError(f"{name}: codes {below[1]} and {above[1]} around {level} V at trim code {code}: "
                                f"threshold off by over {OFFSET} V")
            pairs.append(((below[0], below[2]), (above[0], above[2])))
        try:
            gain = residue.signal_gain(averaged)
            error = residue.jump_gain_error_pct(pairs, gain)
        except residue.RecordError as failure:
            raise TrimError(f"{name}: trim code {code}: {failure}") from failure
        if not math.isfinite(error):
            raise TrimError(f"{name}: gain error {error!r} at trim code {code}")
        found.append((error, gain))
    return found


def measure(run, name, codes, vdd, header, cycles=SIMULATOR_CYCLES):
    """Readings at each trim code in turn, with DEM frozen, and the worst common-mode error.

    header None takes the run's own.
    """
    period = 1000.0 / run.fs_mhz
    group = group_inputs(cycles)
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
    title = (f"trim jumps at code{'s' if len(codes) > 1 else ''} {' '.join(map(str, codes))}, "
             f"{cycles} cycle{'s' if cycles > 1 else ''} per input")
    deck = run.deck(name, title, sources, tstop, 1, header=header, max_step_ns=MAX_STEP_NS)
    run.simulate(deck)
    try:
        table = run.table(name)
        records = residue.cycles(table, vdd, start=WARMUP * period * 1e-9)
    except residue.RecordError as error:
        raise TrimError(f"{name}: {error}") from error
    common_mode = common.common_mode_mv(table, vdd, WARMUP * period * 1e-9, len(inputs))
    return readings(records, codes, cycles, name), common_mode


def settled(errors, codes=CODES):
    """The best code once two adjacent measured codes straddle zero, else None.

    errors maps each measured code to its gain error. A higher code adds feedback capacitance, so
    the error must fall from each measured code to the next one up. At an end of the trim range
    the end code is best when its error asks for a code beyond it.
    """
    ordered = sorted(errors)
    for low, high in zip(ordered, ordered[1:]):
        if high == low + 1 and not errors[low] > errors[high]:
            raise TrimError(f"the gain error reads {errors[low]:+.4f} % at code {low} and {errors[high]:+.4f} % "
                            f"at {high}: the trim does not lower the gain there")
    for low, high in zip(ordered, ordered[1:]):
        if high == low + 1 and errors[low] >= 0 >= errors[high]:
            return low if abs(errors[low]) <= abs(errors[high]) else high
    if 0 in errors and 1 in errors and errors[0] < 0:
        return 0
    if codes - 1 in errors and codes - 2 in errors and errors[codes - 1] > 0:
        return codes - 1
    return None


def fitted_step(errors):
    """Gain error removed per code, fitted over every measured code."""
    ordered = sorted(errors)
    mean_code = sum(ordered) / len(ordered)
    mean_error = sum(errors.values()) / len(errors)
    spread = sum((code - mean_code) ** 2 for code in ordered)
    if spread <= 0:
        raise TrimError("one code measured, so the step is unknown")
    return -sum((code - mean_code) * (errors[code] - mean_error) for code in ordered) / spread


def next_codes(errors, codes=CODES):
    """Codes for the next run: the predicted code and its neighbour towards zero, less those measured."""
    step = fitted_step(errors)
    if not (math.isfinite(step) and step > 0):
        raise TrimError(f"trim step {step:+.4f} % per code over codes {sorted(errors)}: "
                        "the trim does not lower the gain")
    nearest = min(sorted(errors), key=lambda code: abs(errors[code]))
    predicted = min(codes - 1, max(0, nearest + round(errors[nearest] / step)))
    neighbour = predicted + 1 if errors[nearest] - (predicted - nearest) * step > 0 else predicted - 1
    if not 0 <= neighbour < codes:
        neighbour = 2 * predicted - neighbour
    wanted = [code for code in (predicted, neighbour) if code not in errors]
    if not wanted:
        # the prediction is measured already; step from the nearest code towards zero
        wanted = [nearest + (1 if errors[nearest] > 0 else -1)]
    if not all(0 <= code < codes for code in wanted):
        raise TrimError(f"code {wanted[0]} is outside the trim range")
    return wanted


def find(read, first=FIRST_CODES, rounds=ROUNDS, codes=CODES):
    """Runs read(name, codes) until two adjacent codes straddle zero, and returns the search.

    read returns a (gain error, signal gain) pair for each code it is given, and the worst
    common-mode error of its run.
    """
    if START_CODE not in first or START_CODE - 1 not in first:
        raise TrimError(f"the first run must read codes {START_CODE} and {START_CODE - 1}")
    errors, gains, common_mode = {}, {}, 0.0
    wanted = list(first)
    for number in range(1, rounds + 1):
        values, run_common_mode = read("search" if number == 1 else f"search{number}", wanted)
        if len(values) != len(wanted):
            raise TrimError(f"{len(values)} readings for codes {wanted}")
        for code, (error, gain) in zip(wanted, values):
            errors[code], gains[code] = error, gain
        common_mode = max(common_mode, run_common_mode)
        best = settled(errors, codes)
        if best is not None:
            return Search(errors, gains[START_CODE], best, number, common_mode)
        wanted = next_codes(errors, codes)
    readout = ", ".join(f"{code}: {errors[code]:+.4f}" for code in sorted(errors))
    raise TrimError(f"no two adjacent codes straddle zero after {rounds} runs ({readout} %)")


def search(run, cycles=SIMULATOR_CYCLES):
    """The search at 27 C and 1.2 V, one run per round."""
    header = run.header_at(SEARCH_VDD, SEARCH_TEMP)
    return find(lambda name, codes: measure(run, name, codes, SEARCH_VDD, header, cycles))


def neighbours(code, codes=CODES):
    return [near for near in (code - 1, code, code + 1) if 0 <= near < codes]


def gain_error(run, name, code, vdd, header=None):
    """Gain error in % at one code, and the worst common-mode error."""
    [(error, _)], common_mode = measure(run, name, [code], vdd, header)
    return error, common_mode
