#!/usr/bin/env python3
"""Residue peak of the window bench, from the record its deck wrote."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent / "stage"))

import common  # noqa: E402
from common import residue  # noqa: E402

WARMUP = 6
POINTS = 12


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    table = common.read_record(folder / "window.dat")
    common.check_logic_moves(table, vdd)
    period = 1e-6 / float(os.environ.get("SIGNOFF_FS_MHZ", "10"))
    records = residue.cycles(table, vdd, start=WARMUP * period)
    if len(records) < POINTS:
        sys.exit(f"only {len(records)} of {POINTS} cycles in the record")
    common_mode = common.common_mode_mv(table, vdd, WARMUP * period, POINTS)
    print(f"residue_peak_pct = {residue.residue_peak_pct(records[:POINTS]):.3f}")
    print(f"cm_error_mv = {common_mode:.2f}")


if __name__ == "__main__":
    main()
