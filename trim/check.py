"""Known-error check: trim a netlist with changed feedback units beside the same netlist unchanged."""

import argparse
import json
import math
import subprocess
import sys
from pathlib import Path

from trim import procedure

# The change scales the feedback unit alone, while the effective feedback capacitance also holds
# the trim bridge's share and the wiring at the feedback plate, which it leaves as they are. The
# reading at code 8 may therefore stand a few thousandths of a percent off the scaled one, so we
# allow a tenth of the smallest step, far below anything that moves the code.
BEFORE_TOLERANCE_PCT = 0.02
NUMBERS = ["error_before_pct", "step_pct", "error_after_pct"]
CODES = ["start_code", "code"]
TABLES = ["search_errors_pct", "check_errors_pct"]


class CheckError(ValueError):
    """A trim result that is missing or garbled."""


def number(value):
    return not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value)


def code_table(path, name, table):
    if not isinstance(table, dict) or not table:
        raise CheckError(f"{path}: {name} is {table!r}")
    errors = {}
    for key, value in table.items():
        try:
            code = int(key)
        except ValueError:
            raise CheckError(f"{path}: {name} has code {key!r}") from None
        if str(code) != key or not 0 <= code < procedure.CODES or not number(value):
            raise CheckError(f"{path}: {name} has {key!r}: {value!r}")
        errors[code] = value
    return errors


def read_result(path):
    try:
        result = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise CheckError(f"{path}: {error}") from error
    if not isinstance(result, dict):
        raise CheckError(f"{path}: no figures")
    for name in NUMBERS:
        if not number(result.get(name)):
            raise CheckError(f"{path}: {name} is {result.get(name)!r}")
    for name in CODES:
        value = result.get(name)
        if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value < procedure.CODES:
            raise CheckError(f"{path}: {name} is {value!r}")
    for name in TABLES:
        result[name] = code_table(path, name, result.get(name))
    if result["code"] not in result["check_errors_pct"]:
        raise CheckError(f"{path}: the check did not read code {result['code']}")
    return result


def measured_best(errors, codes=procedure.CODES):
    """Best code from the check run's errors, and why it is unknown when it is.

    The best code is known when the errors fall from each code to the next and cross zero within
    the codes read, or at an end of the trim range, because every code beyond them then reads
    further from zero.
    """
    ordered = sorted(errors)
    if ordered != list(range(ordered[0], ordered[-1] + 1)):
        return None, [f"codes {ordered} are not adjacent"]
    missing = [f"the error does not fall from code {low} ({errors[low]:+.4f} %) to {high} ({errors[high]:+.4f} %)"
               for low, high in zip(ordered, ordered[1:]) if not errors[low] > errors[high]]
    if errors[ordered[0]] < 0 and ordered[0] > 0:
        missing.append(f"every code read is negative, so the best code may lie below {ordered[0]}")
    if errors[ordered[-1]] > 0 and ordered[-1] < codes - 1:
        missing.append(f"every code read is positive, so the best code may lie above {ordered[-1]}")
    if missing:
        return None, missing
    return min(ordered, key=lambda code: (abs(errors[code]), code)), []


def expected_before_pct(error_pct, change_pct):
    """Gain error of the changed netlist at the start code, the feedback unit scaled alone."""
    return 100 * ((1 + error_pct / 100) / (1 + change_pct / 100) - 1)


def misses(name, result, limit=procedure.AFTER_LIMIT_PCT):
    """What a trim result misses: its code against the measured best (zero tolerance), and the limit."""
    found = []
    best, unknown = measured_best(result["check_errors_pct"])
    found += [f"{name}: {reason}" for reason in unknown]
    if best is not None and result["code"] != best:
        found.append(f"{name}: code {result['code']} chosen, {best} measured best")
    if not abs(result["error_after_pct"]) <= limit:
        found.append(f"{name}: {result['error_after_pct']:+.4f} % after trim, over {limit} %")
    return found


def before_miss(nominal, known, change_pct, tolerance=BEFORE_TOLERANCE_PCT):
    expected = expected_before_pct(nominal["error_before_pct"], change_pct)
    if abs(known["error_before_pct"] - expected) > tolerance:
        return [f"known: {known['error_before_pct']:+.4f} % before trim, {expected:+.4f} % expected "
                f"within {tolerance} %"]
    return []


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
    except CheckError as error:
        sys.exit(f"trim check: {error}")

    for name, result in results.items():
        print(f"{name}_code = {result['code']}")
        print(f"{name}_measured_best_code = {measured_best(result['check_errors_pct'])[0]}")
        for code, error in sorted(result["check_errors_pct"].items()):
            print(f"{name}_check_code{code}_pct = {error}")
        print(f"{name}_after_pct = {result['error_after_pct']}")
    nominal, known = results["nominal"], results["known"]
    print(f"expected_before_pct = {expected_before_pct(nominal['error_before_pct'], args.change):.4f}")
    print(f"error_before_pct = {known['error_before_pct']}")

    found = misses("nominal", nominal) + misses("known", known) + before_miss(nominal, known, args.change)
    if found:
        sys.exit("trim check missed: " + "; ".join(found))
    print("trim check passed")


if __name__ == "__main__":
    main()
