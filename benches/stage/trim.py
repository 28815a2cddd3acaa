#!/usr/bin/env python3
"""Trim search at 27 C and 1.2 V with DEM frozen, then the gain at the run's supply and temperature."""

import sys
from pathlib import Path

# The project's root goes first, because this file's own name would hide the trim package.
sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

import common  # noqa: E402
from trim import procedure  # noqa: E402


def main():
    run = common.Run()

    # The production procedure reads the chosen code and its neighbours again at 27 C and 1.2 V.
    # Here the final measurement at the run's own supply and temperature stands in for that check.
    try:
        found = procedure.search(run)
        final, cm_final = procedure.gain_error(run, "gain", found.code, run.vdd)
    except procedure.TrimError as error:
        sys.exit(f"trim: {error}")

    print(f"cycles_per_input = {procedure.SIMULATOR_CYCLES}")
    print(f"search_error_pct = {found.error_pct:.4f}")
    print(f"signal_gain = {found.gain:.5f}")
    print(f"second_error_pct = {found.second_pct:.4f}")
    print(f"step_pct = {found.step_pct:.4f}")
    print(f"search_runs = {found.runs}")
    print(f"code = {found.code}")
    print(f"search_after_pct = {found.errors[found.code]:.4f}")
    print(f"gain_error_pct = {abs(final):.4f}")
    print(f"cm_error_mv = {max(found.cm_error_mv, cm_final):.2f}")


if __name__ == "__main__":
    main()
