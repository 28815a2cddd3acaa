"""Known-error check: trim a netlist with changed feedback units beside the same netlist unchanged."""

import argparse
import json
import math
import subprocess
import sys
from pathlib import Path

from trim import procedure

CODE_TOLERANCE = 1
NUMBERS = ["error_before_pct", "step_pct", "error_after_pct"]
CODES = ["start_code", "code"]


class CheckError(ValueError):
    """A trim result that is missing or garbled."""


def read_result(path):
    try:
        result = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise CheckError(f"{path}: {error}") from error
    if not isinstance(result, dict):
        raise CheckError(f"{path}: no figures")
    for name in NUMBERS:
        value = result.get(name)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise CheckError(f"{path}: {name} is {value!r}")
    for name in CODES:
        value = result.get(name)
        if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value < procedure.CODES:
            raise CheckError(f"{path}: {name} is {value!r}")
    return result


def expected_code(error_pct, start, step_pct, change_pct, codes=procedure.CODES):
    """Code that cancels the gain error of the changed netlist, continuous and rounded.

    The unchanged netlist reads error_pct at code start and step_pct per code. Feedback
    capacitance change_pct % larger lowers the gain by that share, as change_pct / step_pct codes
    would, so the optimum moves by that many codes the other way.
    """
    for value in (error_pct, step_pct, change_pct):
        if not math.isfinite(value):
            raise CheckError(f"figure {value!r}")
    if step_pct <= 0:
        raise CheckError(f"trim step {step_pct} % per code")
    optimum = start + (error_pct - change_pct) / step_pct
    return optimum, min(codes - 1, max(0, round(optimum)))


def expected_before_pct(error_pct, change_pct):
    """Gain error of the changed netlist at the start code."""
    return 100 * ((1 + error_pct / 100) / (1 + change_pct / 100) - 1)


def failures(expected, code, after_pct, tolerance=CODE_TOLERANCE, limit=procedure.AFTER_LIMIT_PCT):
    found = []
    if abs(code - expected) > tolerance:
        found.append(f"code {code}, {expected} expected within {tolerance}")
    if not abs(after_pct) <= limit:
        found.append(f"{after_pct:+.4f} % after trim, over {limit} %")
    return found


def trim_both(netlists, folder):
    """Runs the trim on each netlist side by side, and reads each result."""
    runs = []
    for name, netlist in netlists.items():
        result = folder / name / "result.json"
        result.unlink(missing_ok=True)
        log = folder / f"{name}.log"
        command = [sys.executable, "-m", "trim", str(netlist), "--folder", str(result.parent)]
        with open(log, "w") as output:
            process = subprocess.Popen(command, cwd=procedure.ROOT, stdout=output, stderr=subprocess.STDOUT)
        runs.append((name, result, log, process))
    codes = [process.wait() for *_, process in runs]

    results = {}
    for (name, result, log, _), code in zip(runs, codes):
        if code and not result.exists():
            raise CheckError(f"the {name} trim failed (see {log})")
        results[name] = read_result(result)
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m trim.check", description=__doc__)
    parser.add_argument("nominal", type=Path, help="cells file as drawn")
    parser.add_argument("known", type=Path, help="the same cells with the feedback units changed")
    parser.add_argument("--change", type=float, required=True, help="feedback capacitance change of known, in %%")
    parser.add_argument("--folder", type=Path, default=procedure.ROOT / "build" / "trim" / "check")
    args = parser.parse_args(argv)
    args.folder.mkdir(parents=True, exist_ok=True)

    try:
        results = trim_both({"nominal": args.nominal, "known": args.known}, args.folder)
        nominal, known = results["nominal"], results["known"]
        optimum, expected = expected_code(nominal["error_before_pct"], nominal["start_code"], nominal["step_pct"],
                                          args.change)
    except CheckError as error:
        sys.exit(f"trim check: {error}")

    print(f"nominal_code = {nominal['code']}")
    print(f"nominal_after_pct = {nominal['error_after_pct']}")
    print(f"expected_before_pct = {expected_before_pct(nominal['error_before_pct'], args.change):.4f}")
    print(f"error_before_pct = {known['error_before_pct']}")
    print(f"expected_optimum = {optimum:.2f}")
    print(f"expected_code = {expected}")
    print(f"code = {known['code']}")
    print(f"error_after_pct = {known['error_after_pct']}")
    found = failures(expected, known["code"], known["error_after_pct"])
    if abs(nominal["error_after_pct"]) > procedure.AFTER_LIMIT_PCT:
        found.append(f"the unchanged netlist reads {nominal['error_after_pct']:+.4f} % after its own trim")
    if found:
        sys.exit("trim check failed: " + "; ".join(found))
    print("trim check passed")


if __name__ == "__main__":
    main()
