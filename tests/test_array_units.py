"""Known answers for the array_units deck's figures, on an array of ideal capacitors and switches."""

import re
import subprocess
from pathlib import Path

import pytest

DECK = Path(__file__).resolve().parents[1] / "benches" / "array_units.sp"

PORTS = """vdd vss vinp vinn vrefp vrefn vcm vcmi xp xn outp outn p1 p1b p1e bootp bootn p2 p2b
+ dp0 dpb0 dn0 dnb0 dz0 dzb0 dp1 dpb1 dn1 dnb1 dz1 dzb1 dp2 dpb2 dn2 dnb2 dz2 dzb2
+ t0 tb0 t1 tb1 t2 tb2 t3 tb3"""

NOMINAL = {"bfp": 200.0, "bfn": 200.0, "ep0": 200.0, "en0": 200.0, "ep1": 200.0, "en1": 200.0,
           "ep2": 200.0, "en2": 200.0}


def ideal_array(caps_ff):
    lines = [f".subckt array {PORTS}"]
    for name, value in caps_ff.items():
        side = name[2] if name.startswith("bf") else name[1]
        lines.append(f"C{name} x{side} {name} {value}f")
    # ngspice's sw element stays open in AC here, so each switch is a conductance set by its gate
    switches = [("bfp", "outp", "p2"), ("bfn", "outn", "p2")]
    for k in range(3):
        switches += [(f"ep{k}", "vrefp", f"dp{k}"), (f"ep{k}", "vrefn", f"dn{k}"), (f"ep{k}", "vcm", f"dz{k}"),
                     (f"en{k}", "vrefp", f"dn{k}"), (f"en{k}", "vrefn", f"dp{k}"), (f"en{k}", "vcm", f"dz{k}")]
    for plate, source, gate in switches:
        lines.append(f"B{plate}{source} {plate} {source} I = (v({plate}) - v({source})) * (v({gate}) > 0.6 ? 1 : 1e-12)")
    lines.append(".ends array")
    return "\n".join(lines) + "\n"


def run(tmp_path, caps_ff):
    (tmp_path / "array.sp").write_text(ideal_array(caps_ff))
    title, body = DECK.read_text().split("\n", 1)
    (tmp_path / "run.sp").write_text(f"{title}\n.param vdd=1.2\n.include array.sp\n{body}")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    log = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120).stdout
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", log, re.M)}


def with_errors(**errors_pct):
    caps = dict(NOMINAL)
    for name, error in errors_pct.items():
        caps[name] *= 1 + error / 100
    return caps


def test_equal_units(tmp_path):
    figures = run(tmp_path, NOMINAL)
    assert figures["feedback_ff"] == pytest.approx(200.0, abs=1e-3)
    for name in ("unit_error_pct", "element_error_pct", "spread_pct"):
        assert abs(figures[name]) < 1e-5


def test_known_errors(tmp_path):
    # elements +0.1, -0.1 and +0.05 % differentially, so their mean is +0.01667 %
    figures = run(tmp_path, with_errors(ep0=0.2, ep1=-0.1, en1=-0.1, en2=0.1))
    assert figures["unit_error_pct"] == pytest.approx(0.2, abs=1e-4)
    assert figures["element_error_pct"] == pytest.approx(0.1, abs=1e-4)
    assert figures["spread_pct"] == pytest.approx(0.1 - 0.05 / 3, abs=1e-4)


def test_feedback_error_leaves_the_spread(tmp_path):
    # a larger feedback unit makes every element low alike, which the trim takes out
    figures = run(tmp_path, with_errors(bfp=0.3))
    assert figures["feedback_ff"] == pytest.approx(200.3, abs=1e-3)
    assert figures["unit_error_pct"] == pytest.approx(0.3 / 1.003, abs=1e-4)
    assert figures["element_error_pct"] == pytest.approx(0.15 / 1.003, abs=1e-4)
    assert abs(figures["spread_pct"]) < 1e-5


@pytest.mark.parametrize("worst", ["ep0", "en2"])
def test_worst_unit_in_both_orders(tmp_path, worst):
    other = "en2" if worst == "ep0" else "ep0"
    figures = run(tmp_path, with_errors(**{worst: -0.25, other: 0.1}))
    assert figures["unit_error_pct"] == pytest.approx(0.25, abs=1e-4)
    assert figures["element_error_pct"] == pytest.approx(0.125, abs=1e-4)


def test_spread_sign(tmp_path):
    assert run(tmp_path, with_errors(ep0=-0.3))["spread_pct"] == pytest.approx(-0.1, abs=1e-4)
    assert run(tmp_path, with_errors(en1=-0.3))["spread_pct"] == pytest.approx(0.05, abs=1e-4)
