#!/usr/bin/env python3
"""Datasheet plot of the stage ramp: python3 doc/plots.py RAMP_CYCLES_CSV OUT_PNG."""

import csv
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

VREF = 0.4
FULL_SCALE = 0.8


def main(source, target):
    with open(source) as handle:
        rows = [(float(row["vin"]), int(row["code"]), float(row["residue"])) for row in csv.DictReader(handle)]
    vin = [v for v, _, _ in rows]
    residue = [r for _, _, r in rows]
    error = [100 * (v - (code * VREF + r) / 4) / FULL_SCALE for v, code, r in rows]

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    top.plot(vin, residue, ".-", markersize=3)
    for level in (-VREF, VREF):
        top.axhline(level, color="grey", linestyle="--", linewidth=0.8)
    top.set_ylabel("residue (V)")
    top.grid(True, linewidth=0.3)
    bottom.plot(vin, error, ".-", markersize=3)
    for level in (-0.1, 0.1):
        bottom.axhline(level, color="red", linestyle="--", linewidth=0.8)
    bottom.set_ylabel("rebuilt input error (% FS)")
    bottom.set_xlabel("differential input (V)")
    bottom.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(target, dpi=90)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
