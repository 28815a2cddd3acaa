#!/usr/bin/env python3
"""Settling error, phase non-overlap and output common mode from the settle bench's record."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent / "stage"))

import common  # noqa: E402
from common import residue  # noqa: E402

COLUMNS = ["time", "outp", "outn", "xstage.p1", "xstage.p2", "xstage.p2e", "pos0", "neg0"]


def reads(table, vdd):
    """Residue read instants (p2e falling) of the step cycle and of the long hold.

    The long hold is the longest p2e pulse, and the step cycle is two cycles before it.
    """
    time, p2e, half = table["time"], table["xstage.p2e"], vdd / 2
    rises = residue.crossings(time, p2e, half, False)
    falls = residue.crossings(time, p2e, half, True)
    pulses = [(fall - rise, fall) for rise, fall in residue.follow(rises, falls)]
    if len(pulses) < 4:
        raise residue.RecordError(f"{len(pulses)} hold phases in the record")
    longest = max(range(len(pulses)), key=lambda k: pulses[k][0])
    if longest < 2 or pulses[longest][0] < 3 * sorted(width for width, _ in pulses)[len(pulses) // 2]:
        raise residue.RecordError("no long hold two cycles after a normal one")
    return pulses[longest - 2][1], pulses[longest][1], [fall for _, fall in pulses[longest - 2:longest + 1]]


def nonoverlap_ns(table, vdd, instant):
    """Smaller gap between p1 falling and p2 rising, and p2 falling and p1 rising, around instant."""
    time, half = table["time"], vdd / 2
    p1_falls = [t for t in residue.crossings(time, table["xstage.p1"], half, True) if t < instant]
    p2_rises = [t for t in residue.crossings(time, table["xstage.p2"], half, False) if t < instant]
    p2_falls = [t for t in residue.crossings(time, table["xstage.p2"], half, True) if t > instant]
    p1_rises = [t for t in residue.crossings(time, table["xstage.p1"], half, False) if t > instant]
    if not (p1_falls and p2_rises and p2_falls and p1_rises):
        raise residue.RecordError("phase edges missing around the step cycle")
    return 1e9 * min(p2_rises[-1] - p1_falls[-1], p1_rises[0] - p2_falls[0])


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    table = residue.read_table(folder / "settle.dat", COLUMNS)
    common.check_logic_moves(table, vdd, ["pos0", "neg0"])
    step, long, read = reads(table, vdd)
    time = table["time"]
    diff = [p - n for p, n in zip(table["outp"], table["outn"])]
    mid = [(p + n) / 2 for p, n in zip(table["outp"], table["outn"])]
    r_step = residue.sample(time, diff, step)
    r_long = residue.sample(time, diff, long)
    try:
        common_mode = residue.check_common_mode([residue.sample(time, mid, t) for t in read])
    except residue.RecordError as error:
        sys.exit(f"the residues are void: {error}")
    print(f"step_residue_v = {r_step:.5f}")
    print(f"nonoverlap_ns = {nonoverlap_ns(table, vdd, step):.4f}")
    print(f"cm_error_mv = {common_mode:.2f}")
    print(f"error_pct = {100 * abs(r_step - r_long) / residue.FULL_SCALE:.5f}")


if __name__ == "__main__":
    main()
