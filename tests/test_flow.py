"""Known answers for the reader of the scrambler's flow reports."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "flow"))

import reports  # noqa: E402


def timing_log(corner, setup, hold):
    return (
        "read_sdc ...\n"
        "Startpoint: th[1] (input port clocked by clk_logic)\n"
        "                              1.886   data arrival time\n"
        f"corner {corner}\n"
        f"worst slack max {setup}\n"
        f"worst slack min {hold}\n"
    )


ROUTE_LOG = """[INFO DRT-0195] Start 0th optimization iteration.
    Completing 100% with 11 violations.
[INFO DRT-0199]   Number of violations = 11.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 17.
[INFO DRT-0195] Start 5th stubborn tiles iteration.
    Completing 100% with 3 violations.
[INFO DRT-0199]   Number of violations = 3.
[INFO DRT-0198] Complete detail routing.
"""


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return str(path)


def run(tmp_path, capsys, slow, fast, route=ROUTE_LOG):
    paths = [write(tmp_path, "timing_slow.log", slow), write(tmp_path, "timing_fast.log", fast)]
    code = reports.main(["--timing", *paths, "--route", write(tmp_path, "route.log", route)])
    return code, capsys.readouterr().out


def test_known_answer(tmp_path, capsys):
    code, out = run(tmp_path, capsys, timing_log("slow", "-0.8864", "0.2814"), timing_log("fast", "0.2190", "0.0802"))
    assert code == 0
    assert out == "setup_slack_ns = -0.8864\nhold_slack_ns = 0.0802\nroute_violations = 3\n"


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_in_both_orders(order):
    logs = {
        "slow": ("slow.log", timing_log("slow", "0.5000", "0.3000")),
        "fast": ("fast.log", timing_log("fast", "2.0000", "0.1000")),
    }
    result = reports.figures([logs[name] for name in order], ROUTE_LOG)
    assert result["setup_slack_ns"] == 0.5
    assert result["hold_slack_ns"] == 0.1


@pytest.mark.parametrize("swap", [False, True])
def test_worst_setup_and_hold_from_different_corners(swap):
    one = ("a", timing_log("slow", "-0.2500", "0.4000"))
    two = ("b", timing_log("fast", "0.3000", "-0.0500"))
    result = reports.figures([two, one] if swap else [one, two], ROUTE_LOG)
    assert (result["setup_slack_ns"], result["hold_slack_ns"]) == (-0.25, -0.05)


def test_last_route_count_is_taken():
    assert reports.read_route(ROUTE_LOG) == 3
    assert reports.read_route(ROUTE_LOG + "[INFO DRT-0199]   Number of violations = 0.\n") == 0


def test_missing_report_fails(tmp_path, capsys):
    slow = write(tmp_path, "timing_slow.log", timing_log("slow", "1.0", "0.2"))
    code = reports.main(["--timing", slow, str(tmp_path / "absent.log"), "--route", write(tmp_path, "route.log", ROUTE_LOG)])
    assert code == 1
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize(
    "slow, fast, route",
    [
        (timing_log("slow", "1.0", "0.2"), timing_log("slow", "0.9", "0.1"), ROUTE_LOG),  # one corner twice
        (timing_log("slow", "1.0", "0.2"), timing_log("typical", "0.9", "0.1"), ROUTE_LOG),  # wrong corner
        (timing_log("slow", "1.0", "0.2"), timing_log("fast", "0.9", "0.1").replace("corner fast\n", ""), ROUTE_LOG),
        (timing_log("slow", "1.0", "0.2"), timing_log("fast", "0.9x", "0.1"), ROUTE_LOG),  # garbled number
        (timing_log("slow", "INF", "0.2"), timing_log("fast", "0.9", "0.1"), ROUTE_LOG),  # nothing timed
        (timing_log("slow", "1.0", "0.2"), timing_log("fast", "0.9", "0.1").replace("worst slack min 0.1\n", ""), ROUTE_LOG),
        (timing_log("slow", "1.0", "0.2") + "[ERROR STA-0357] cannot read spef\n", timing_log("fast", "0.9", "0.1"), ROUTE_LOG),
        (timing_log("slow", "1.0", "0.2"), timing_log("fast", "0.9", "0.1"), "[INFO DRT-0195] Start 0th optimization iteration.\n"),
        (timing_log("slow", "1.0", "0.2"), timing_log("fast", "0.9", "0.1"), "[INFO DRT-0199]   Number of violations = many.\n"),
    ],
)
def test_garbled_input_fails(tmp_path, capsys, slow, fast, route):
    code, out = run(tmp_path, capsys, slow, fast, route)
    assert code == 1
    assert out == ""
