"""Production trim of one stage netlist at tt, 27 C and 1.2 V, printed and written to result.json."""

import argparse
import json
import sys
from pathlib import Path

from trim import procedure
from trim.cells import leaf_schematics
from trim.folder import Folder, SetupError


def figures(found, checked, common_mode, cycles=procedure.SIMULATOR_CYCLES):
    """What a trim run reports, in print order; the per-code errors last."""
    return {
        "cycles_per_input": cycles,
        "production_cycles_per_input": procedure.cycles_per_input(),
        "start_code": procedure.START_CODE,
        "error_before_pct": round(found.error_pct, 4),
        "signal_gain": round(found.gain, 5),
        "second_error_pct": round(found.second_pct, 4),
        "step_pct": round(found.step_pct, 4),
        "search_runs": found.runs,
        "code": found.code,
        "error_after_pct": round(checked[found.code], 4),
        "cm_error_mv": round(max(found.cm_error_mv, common_mode), 2),
        "search_errors_pct": {code: round(found.errors[code], 4) for code in sorted(found.errors)},
        "check_errors_pct": {code: round(checked[code], 4) for code in sorted(checked)},
    }


def parse(argv):
    parser = argparse.ArgumentParser(prog="python3 -m trim", description=__doc__)
    parser.add_argument("netlist", type=Path, help="cells file holding every leaf block, as signoff's SIGNOFF_NETLIST")
    parser.add_argument("--folder", type=Path, default=procedure.ROOT / "build" / "trim" / "run",
                        help="run folder (default: %(default)s)")
    return parser.parse_args(argv)


def main(argv=None):
    args = parse(argv)
    result = args.folder / "result.json"
    result.unlink(missing_ok=True)
    try:
        run = Folder(args.folder, args.netlist, procedure.SEARCH_VDD, procedure.SEARCH_TEMP,
                     [cell for cell, _ in leaf_schematics()])
    except (SetupError, ValueError) as error:
        sys.exit(f"trim: {error}")

    # The check reads the chosen code and both its neighbours again in a run of their own.
    try:
        found = procedure.search(run)
        codes = procedure.neighbours(found.code)
        values, common_mode = procedure.measure(run, "check", codes, procedure.SEARCH_VDD, None)
    except procedure.TrimError as error:
        sys.exit(f"trim: {error}")
    checked = {code: error for code, (error, _) in zip(codes, values)}

    values = figures(found, checked, common_mode)
    for name, value in values.items():
        if isinstance(value, dict):
            for code, error in value.items():
                print(f"{name.removesuffix('s_pct')}_code{code}_pct = {error}")
        else:
            print(f"{name} = {value}")
    result.write_text(json.dumps({"netlist": str(run.netlist), **values}, indent=1) + "\n")
    after = checked[found.code]
    if abs(after) > procedure.AFTER_LIMIT_PCT:
        sys.exit(f"trim: {after:+.4f} % after trim at code {found.code}, over {procedure.AFTER_LIMIT_PCT} %")


if __name__ == "__main__":
    main()
