"""Production trim of one stage netlist at tt, 27 C and 1.2 V, printed and written to result.json."""

import argparse
import json
import sys
from pathlib import Path

from trim import procedure
from trim.cells import leaf_schematics
from trim.folder import Folder, SetupError


def figures(found, after, common_mode):
    """What a trim run reports, in print order."""
    start = procedure.START_CODE
    return {
        "start_code": start,
        "error_before_pct": round(found.error_pct, 4),
        "signal_gain": round(found.gain, 5),
        "second_error_pct": round(found.second_pct, 4),
        "step_pct": round(found.step_pct, 4),
        "code": found.code,
        "predicted_after_pct": round(procedure.predicted_after_pct(found.error_pct, start, found.step_pct,
                                                                   found.code), 4),
        "error_after_pct": round(after, 4),
        "cm_error_mv": round(max(found.cm_error_mv, common_mode), 2),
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

    found = procedure.search(run)
    after, common_mode = procedure.gain_error(run, "check", found.code, procedure.SEARCH_VDD)

    values = figures(found, after, common_mode)
    for name, value in values.items():
        print(f"{name} = {value}")
    result.write_text(json.dumps({"netlist": str(run.netlist), **values}, indent=1) + "\n")
    if abs(after) > procedure.AFTER_LIMIT_PCT:
        sys.exit(f"trim: {after:+.4f} % after trim at code {found.code}, over {procedure.AFTER_LIMIT_PCT} %")


if __name__ == "__main__":
    main()
