#!/usr/bin/env python3
"""Table of the loop and settle benches over rates and corners: python3 benches/rate_grid.py RECORDS OUTPUT."""

import math
import re
import sys
from pathlib import Path

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
RATES = (0, 1, 2, 3)
CLOCKS_MHZ = (5, 20, 30)

LOOP_FIGURES = ("pm_deg", "ugf_mhz", "cm_pm_deg", "cm_ugf_mhz", "dc_gain_db",
                "load_margin_mv", "cascode_margin_mv", "m5_margin_mv", "m6_margin_mv", "tail_margin_mv")
SETTLE_FIGURES = ("error_pct", "cm_error_mv", "step_residue_v", "nonoverlap_ns")

FIGURE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*(\S+)\s*$")
NUMBER = re.compile(r"^-?\d+(\.\d+)?$")
# the settle post's own reason for voiding a run, the only failure that the table records
VOID = re.compile(r"^the residues are void: (.+)$")


class RecordError(RuntimeError):
    """A run that the table needs is missing, or its log is garbled."""


def run_key(name, corners=CORNERS):
    """Corner and swept values of a run folder, such as ss_hot_rate_3.0_temp_85_vdd_1.14."""
    corner = max((c for c in corners if name == c or name.startswith(c + "_")), key=len, default=None)
    if corner is None:
        raise RecordError(f"{name}: no known corner")
    words = [word for word in name[len(corner):].split("_") if word]
    values, key = {}, []
    for word in words:
        if NUMBER.match(word):
            if not key:
                raise RecordError(f"{name}: a value with no name")
            values["_".join(key)] = float(word)
            key = []
        else:
            key.append(word)
    if key:
        raise RecordError(f"{name}: {'_'.join(key)} has no value")
    return corner, values


def figures(text, names):
    """The named figures that a log prints as 'name = number'; all of them, or the log is garbled."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            try:
                value = float(match.group(2))
            except ValueError as error:
                raise RecordError(f"{line.strip()!r} is no number") from error
            if not math.isfinite(value):
                raise RecordError(f"{line.strip()!r} is no number")
            found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise RecordError(f"no {', '.join(missing)}")
    return found


def read_run(folder, log, names, voidable):
    """Figures of one run, or the settle post's reason where it voided the run."""
    path = Path(folder) / log
    try:
        text = path.read_text()
    except OSError as error:
        raise RecordError(f"{path}: {error}") from error
    if voidable:
        for line in text.splitlines():
            match = VOID.match(line.strip())
            if match:
                return {"void": match.group(1)}
    try:
        return figures(text, names)
    except RecordError as error:
        raise RecordError(f"{path}: {error}") from error


def collect(folder, bench, log, names, swept, values, voidable=False, corners=CORNERS):
    """Every run of a bench under a records folder, checked for the full grid of corners and values."""
    runs_folder = Path(folder) / "spec" / bench
    if not runs_folder.is_dir():
        raise RecordError(f"{runs_folder}: no runs")
    runs = {}
    for run in sorted(path for path in runs_folder.iterdir() if path.is_dir()):
        corner, at = run_key(run.name, corners)
        if swept not in at:
            raise RecordError(f"{run}: not run at a value of {swept}")
        where = tuple(sorted(at.items()))
        runs[(corner, where)] = read_run(run, log, names, voidable)
    for corner in corners:
        for value in values:
            if (corner, ((swept, float(value)),)) not in runs:
                raise RecordError(f"{runs_folder}: no run at {corner} with {swept} = {value}")
    return runs


def order(item):
    (corner, where), _ = item
    return (CORNERS.index(corner) if corner in CORNERS else len(CORNERS), corner, len(where), where)


def table(runs, names):
    """Fixed-width lines, one per run, with its corner, its swept values and its figures."""
    header = ["corner", "at"] + list(names)
    rows = []
    for (corner, where), found in sorted(runs.items(), key=order):
        at = " ".join(f"{name}={value:g}" for name, value in where)
        if "void" in found:
            rows.append([corner, at, "void: " + found["void"]])
        else:
            rows.append([corner, at] + [f"{found[name]:.4g}" for name in names])
    widths = [max(len(row[k]) for row in [header] + rows if k < len(row)) for k in range(len(header))]
    lines = []
    for row in [header] + rows:
        cells = [cell.ljust(width) for cell, width in zip(row, widths)]
        lines.append("  ".join(cells).rstrip())
    return lines


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: rate_grid.py RECORDS OUTPUT")
    records, output = Path(argv[1]), Path(argv[2])
    try:
        loop = collect(records / "loop", "loop", "run.log", LOOP_FIGURES, "rate", RATES)
        settle = collect(records / "settle", "settle", "post.log", SETTLE_FIGURES, "fs_mhz", CLOCKS_MHZ,
                         voidable=True)
    except RecordError as error:
        sys.exit(f"rate_grid: {error}")
    lines = [
        "Rate grid of the OTA, generated by `make rate-grid` (benches/rate_grid.py from the loop and settle",
        "benches' records); edit the circuits and run it again rather than this file.",
        "",
        "Loop bench: hold-phase margins, and Vds - Vdsat of the on legs' devices in mV (loads M3, cascodes",
        "M4, M5, M6 and tails). Runs at temp=85 are the fast-and-hot crossing of the phase_margin_fast_hot",
        "row, taken at each corner's process.",
        "",
    ]
    lines += table(loop, LOOP_FIGURES)
    lines += [
        "",
        "Settle bench: settling error after a full-scale step, and the output common mode at the reads. A",
        "run whose common mode is more than 20 mV off at a read is void, and its reason is given.",
        "",
    ]
    lines += table(settle, SETTLE_FIGURES)
    output.write_text("\n".join(lines) + "\n")
    voids = sum("void" in found for found in settle.values())
    print(f"{output}: {len(loop)} loop runs, {len(settle)} settle runs, {voids} void")


if __name__ == "__main__":
    main(sys.argv)
