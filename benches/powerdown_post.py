#!/usr/bin/env python3
"""Supply current in power-down and wake-up times from the powerdown bench's record."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent / "stage"))

import common  # noqa: E402
from common import residue  # noqa: E402

COLUMNS = ["time", "outp", "outn", "vinp_src", "vinn_src", "clk", "pd", "xstage.p2e", "pos0", "pos1", "pos2",
           "supply"]
# The deck holds pd from power-up, then while clocked, then for a short pulse.
CASES = ["powerup", "clocked", "pulse"]
THRESHOLDS = [-0.25, -0.15, -0.05, 0.05, 0.15, 0.25]

TOLERANCE_V = 0.001 * residue.FULL_SCALE
# The settled residue is the mean of the run's last reads, and a wake-up counts only when
# this many reads after it stay settled too, so a residue that swings through the band is not
# taken for a settled one.
SETTLED_READS = 3
CONFIRMING_READS = 3
# A dead or stuck stage must not set its own settled value.
IDEAL_TOLERANCE_V = 0.02
# The current of the two long cases is averaged over whole clock cycles in the second half of
# their pd interval, which must start well after pd rises, when the detector's slow edge and the
# bias nodes have settled.
CURRENT_CASES = ["powerup", "clocked"]
CURRENT_CYCLES = 2
CURRENT_DELAY = 0.45e-6


def pd_intervals(time, pd, vdd):
    """(rise, fall) of every interval with pd high; the record must end with pd low."""
    half = vdd / 2
    rises = residue.crossings(time, pd, half, False)
    falls = residue.crossings(time, pd, half, True)
    if not rises:
        raise residue.RecordError("pd never rises")
    if len(rises) != len(falls) or any(not rise < fall for rise, fall in zip(rises, falls)) \
            or any(not fall < rise for fall, rise in zip(falls, rises[1:])):
        raise residue.RecordError(f"pd rises {len(rises)} and falls {len(falls)} times out of order")
    return list(zip(rises, falls))


def mean_over(time, values, start, stop):
    """Mean of values from start to stop, trapezoidal on the record's own points."""
    if not time[0] <= start < stop <= time[-1]:
        raise residue.RecordError(f"window {start:.4g} to {stop:.4g} s outside the record")
    points = [(start, residue.sample(time, values, start))]
    points += [(t, v) for t, v in zip(time, values) if start < t < stop]
    points.append((stop, residue.sample(time, values, stop)))
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (stop - start)


def current_window(clock_rises, rise, fall, cycles=CURRENT_CYCLES, delay=CURRENT_DELAY):
    """First and last clock rise in the second half of a pd interval, at least delay after it rises."""
    inside = [t for t in clock_rises if max((rise + fall) / 2, rise + delay) <= t <= fall]
    if len(inside) < cycles + 1:
        raise residue.RecordError(f"pd held {1e6 * (fall - rise):.3f} us, too short for a current reading")
    return inside[0], inside[-1]


def ideal_residue(vin, vref=residue.VREF):
    code = sum(vin > level for level in THRESHOLDS) - 3
    return 4 * vin - code * vref


def settled_residue(reads, count=SETTLED_READS, tolerance=TOLERANCE_V):
    """Mean residue of the last reads, which must agree within the tolerance."""
    if len(reads) < count:
        raise residue.RecordError(f"{len(reads)} reads, {count} needed for the settled residue")
    last = [r for _, r, _ in reads[-count:]]
    if max(last) - min(last) > tolerance:
        raise residue.RecordError(f"the last {count} residues spread {1e3 * (max(last) - min(last)):.2f} mV")
    return sum(last) / count


def wake_time(reads, release, stop, settled, tolerance=TOLERANCE_V, cm_limit_mv=residue.CM_LIMIT_MV,
              confirming=CONFIRMING_READS):
    """Time from release to the first read from which every read before stop is settled.

    reads holds (time, residue, common mode); settled means within tolerance of settled and the
    common mode within cm_limit_mv of vcm. Raises when the stage does not settle in time.
    """
    window = [read for read in reads if release < read[0] < stop]

    def good(read):
        _, r, cm = read
        return abs(r - settled) <= tolerance and 1e3 * abs(cm - residue.VCM) <= cm_limit_mv

    first = len(window)
    while first > 0 and good(window[first - 1]):
        first -= 1
    if len(window) - first < confirming + 1:
        raise residue.RecordError(f"not settled within {1e6 * (stop - release):.3f} us of the release")
    return window[first][0] - release


def reads_of(table, vdd):
    """(time, residue, common mode) at every fall of p2e."""
    time = table["time"]
    diff = [p - n for p, n in zip(table["outp"], table["outn"])]
    mid = [(p + n) / 2 for p, n in zip(table["outp"], table["outn"])]
    return [(t, residue.sample(time, diff, t), residue.sample(time, mid, t))
            for t in residue.crossings(time, table["xstage.p2e"], vdd / 2, True)]


def check_held(reads, intervals, period):
    """No residue is read while pd is high, after the cycle in which it rose."""
    for rise, fall in intervals:
        late = [t for t, _, _ in reads if rise + period < t < fall]
        if late:
            raise residue.RecordError(f"p2e fell at {1e6 * late[0]:.3f} us in power-down")


def measure(table, vdd):
    """Per-case currents in uA and wake-up times in us, each keyed by case name."""
    time = table["time"]
    intervals = pd_intervals(time, table["pd"], vdd)
    if len(intervals) != len(CASES):
        raise residue.RecordError(f"{len(intervals)} power-down intervals, {len(CASES)} expected")
    clock_rises = residue.crossings(time, table["clk"], vdd / 2, False)
    if len(clock_rises) < 2:
        raise residue.RecordError("the clock does not run")
    period = (clock_rises[-1] - clock_rises[0]) / (len(clock_rises) - 1)
    reads = reads_of(table, vdd)
    check_held(reads, intervals, period)

    settled = settled_residue(reads)
    vin = residue.sample(time, [p - n for p, n in zip(table["vinp_src"], table["vinn_src"])], reads[-1][0])
    if abs(settled - ideal_residue(vin)) > IDEAL_TOLERANCE_V:
        raise residue.RecordError(f"settled residue {settled:.4f} V, {ideal_residue(vin):.4f} V ideal")

    currents, wakes = {}, {}
    stops = [rise for rise, _ in intervals[1:]] + [time[-1]]
    for name, (rise, fall), stop in zip(CASES, intervals, stops):
        try:
            if name in CURRENT_CASES:
                currents[name] = 1e6 * mean_over(time, table["supply"], *current_window(clock_rises, rise, fall))
            wakes[name] = 1e6 * wake_time(reads, fall, stop, settled)
        except residue.RecordError as error:
            raise residue.RecordError(f"{name}: {error}") from error
    return currents, wakes, settled


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        table = residue.read_table(folder / "powerdown.dat", COLUMNS)
        common.check_logic_moves(table, vdd, ["pos0", "pos1", "pos2"])
        currents, wakes, settled = measure(table, vdd)
    except residue.RecordError as error:
        sys.exit(f"powerdown: {error}")
    print(f"settled_residue_v = {settled:.5f}")
    for name, value in currents.items():
        print(f"pd_current_{name}_ua = {value:.4f}")
    for name, value in wakes.items():
        print(f"wakeup_{name}_us = {value:.4f}")
    print(f"pd_current_ua = {max(currents.values()):.4f}")
    print(f"wakeup_us = {max(wakes.values()):.4f}")


if __name__ == "__main__":
    main()
