"""Known answers for the settle bench's reading of its record."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import residue  # noqa: E402
import settle_post  # noqa: E402


def phases(holds, gap12=1e-9, gap21=1e-9, vdd=1.2, period=100e-9, step=0.1e-9):
    """p1, p2 and p2e of consecutive cycles; holds[k] stretches cycle k's p2 by that many periods."""
    edges = {"p1": [], "p2": [], "p2e": []}
    start = 0.0
    for extra in holds:
        p1_fall = start + period / 2
        p2_rise = p1_fall + gap12
        p2_fall = start + period * (1 + extra) - gap21
        edges["p1"].append((start, p1_fall))
        edges["p2"].append((p2_rise, p2_fall))
        edges["p2e"].append((p2_rise, p2_fall - 0.5e-9))
        start += period * (1 + extra)
    table = {"time": [], "xstage.p1": [], "xstage.p2": [], "xstage.p2e": []}
    count = int(start / step)
    for k in range(count):
        t = k * step
        table["time"].append(t)
        for name, spans in edges.items():
            high = any(rise <= t < fall for rise, fall in spans)
            table["xstage." + name].append(vdd if high else 0.0)
    return table, edges


def test_reads_pick_the_step_cycle_and_the_long_hold():
    table, edges = phases([0, 0, 0, 0, 0, 2, 0])
    step, long, read = settle_post.reads(table, 1.2)
    assert step == pytest.approx(edges["p2e"][3][1], abs=0.2e-9)
    assert long == pytest.approx(edges["p2e"][5][1], abs=0.2e-9)
    assert len(read) == 3


def test_record_without_a_long_hold_fails():
    table, _ = phases([0, 0, 0, 0, 0, 0])
    with pytest.raises(residue.RecordError):
        settle_post.reads(table, 1.2)


@pytest.mark.parametrize("gap12, gap21", [(0.8e-9, 1.3e-9), (1.3e-9, 0.8e-9)])
def test_nonoverlap_is_the_smaller_gap_in_either_order(gap12, gap21):
    table, edges = phases([0, 0, 0, 0, 0, 2, 0], gap12=gap12, gap21=gap21)
    step, _, _ = settle_post.reads(table, 1.2)
    assert settle_post.nonoverlap_ns(table, 1.2, step) == pytest.approx(0.8, abs=0.15)
