"""Scrambler testbench figures, including the independence of successive orderings."""

import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def run_bench(tmp_path, rtl):
    out = tmp_path / "tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(out), str(rtl), str(ROOT / "benches/logic/dem_scrambler_tb.sv")], check=True)
    text = subprocess.run(["vvp", "-n", str(out)], check=True, capture_output=True, text=True).stdout
    figures = dict(re.findall(r"(?m)^(\w+) = (\S+)$", text))
    assert {"failures", "reset_unknowns", "perm_error_pct", "pair_error_pct"} <= figures.keys(), text[-2000:]
    return {name: float(value) for name, value in figures.items()}


def test_scrambler_clean(tmp_path):
    figures = run_bench(tmp_path, ROOT / "rtl/dem_scrambler.sv")
    assert figures["failures"] == 0
    assert figures["reset_unknowns"] == 0
    assert figures["perm_error_pct"] < 1
    # fields of bits k, k+5, k+10 give each successor within 15 % of one sixth (8.05 % over a period)
    assert figures["pair_error_pct"] < 15


def test_adjacent_fields_are_caught(tmp_path):
    # Fields of three adjacent bits leave only two successors of each ordering.
    text = (ROOT / "rtl/dem_scrambler.sv").read_text()
    old = "field = {state_next[k + 10], state_next[k + 5], state_next[k]};"
    assert old in text
    rtl = tmp_path / "dem_scrambler.sv"
    rtl.write_text(text.replace(old, "field = state_next[3 * k +: 3];"))
    figures = run_bench(tmp_path, rtl)
    assert figures["pair_error_pct"] > 100
    assert figures["perm_error_pct"] < 1
