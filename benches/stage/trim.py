#!/usr/bin/env python3
"""Trim search at 27 C and 1.2 V with DEM frozen, then the gain at the run's supply and temperature."""

import copy
import sys
from pathlib import Path

# The project's root goes first, because this file's own name would hide the trim package.
sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

import common  # noqa: E402
import shared  # noqa: E402
from trim import procedure  # noqa: E402

# every file that the search's decks and readings come from, beside signoff's netlist
SOURCES = [common.ROOT / path for path in (
    "circuits/subadc.sp", "circuits/stage.sp", "benches/stage/fixture.sp", "benches/stage/common.py",
    "benches/stage/shared.py", "benches/stage/trim.py", "benches/residue.py", "trim/procedure.py")]


def search_folder(run):
    """Folder of the search at this corner, beside the run folders, named by its inputs' digest."""
    header = run.header_text_at(procedure.SEARCH_VDD, procedure.SEARCH_TEMP)
    try:
        key = shared.digest(header, [run.netlist, common.MODEL, *SOURCES], [run.fs_mhz])
    except OSError as error:
        sys.exit(f"trim: {error}")
    return run.folder.parent / f"search_{key}"


def to_json(found):
    return {"errors": {str(code): error for code, error in found.errors.items()}, "gain": found.gain,
            "code": found.code, "runs": found.runs, "cm_error_mv": found.cm_error_mv}


def from_json(value):
    try:
        return procedure.Search({int(code): float(error) for code, error in value["errors"].items()},
                                float(value["gain"]), int(value["code"]), int(value["runs"]),
                                float(value["cm_error_mv"]))
    except (KeyError, TypeError, ValueError, AttributeError) as error:
        raise shared.SharedError(f"the shared search result is garbled: {error!r}") from error


def shared_search(run, search=procedure.search):
    """The search at 27 C and 1.2 V, simulated once for every supply and temperature point of
    this corner, since none of its decks depends on them; (search, folder, simulated here)."""
    folder = search_folder(run)

    def compute(where):
        here = copy.copy(run)
        here.folder = where
        return to_json(search(here))

    value, simulated = shared.once(folder, compute)
    return from_json(value), folder, simulated


def main():
    run = common.Run()

    # The production procedure reads the chosen code and its neighbours again at 27 C and 1.2 V.
    # Here the final measurement at the run's own supply and temperature stands in for that check.
    try:
        found, folder, simulated = shared_search(run)
        print(f"search {'simulated in' if simulated else 'read from'} {folder}", file=sys.stderr)
        final, cm_final = procedure.gain_error(run, "gain", found.code, run.vdd)
    except (procedure.TrimError, shared.SharedError) as error:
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
