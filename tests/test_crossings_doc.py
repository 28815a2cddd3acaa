"""Known answers for the crossing table writer."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))

import crossings  # noqa: E402


def write_values(path, override=None, drop=None):
    lines = ["row,where,value,unit,netlist"]
    typical = {"phase_margin": 65, "cm_phase_margin": 90, "dc_gain": 76, "startup_time": 1, "startup_current": 10,
               "comparator_threshold": 4, "settling": 0.01, "sampling_hd3": -85, "powerup_common_mode": 3}
    for row, value in typical.items():
        for corner in crossings.CORNERS:
            if (row, corner) == drop:
                continue
            value_here = (override or {}).get((row, corner), value)
            lines.append(f"{row},{corner},{value_here},u,extracted")
    path.write_text("\n".join(lines) + "\n")


def cells_of(text, row):
    lines = text.splitlines()
    start = lines.index(f"   * - {row}")
    return [line.strip()[2:] for line in lines[start + 3:start + 3 + len(crossings.CORNERS)]]


def test_misses_marked_at_their_corner_for_min_and_max_rows(tmp_path):
    values = tmp_path / "values.csv"
    write_values(values, {("phase_margin", "ff_hot_high"): 56.07, ("settling", "ss_bcs_cold"): 0.2,
                          ("sampling_hd3", "ff_hot_low"): -69.5})
    crossings.main(values, tmp_path / "table.rst")
    text = (tmp_path / "table.rst").read_text()
    assert cells_of(text, "phase_margin") == ["65", "56.07 (missed)", "65", "65", "65"]
    assert cells_of(text, "settling") == ["0.01", "0.01", "0.01", "0.2 (missed)", "0.01"]
    assert cells_of(text, "sampling_hd3")[0] == "-69.5 (missed)"
    assert "(missed)" not in "".join(cells_of(text, "dc_gain"))


def test_missing_figure_fails(tmp_path):
    values = tmp_path / "values.csv"
    write_values(values, drop=("settling", "ff_wcs_hot"))
    with pytest.raises(SystemExit):
        crossings.main(values, tmp_path / "table.rst")


def test_garbled_value_fails(tmp_path):
    values = tmp_path / "values.csv"
    write_values(values, {("dc_gain", "ff_hot_low"): "n/a"})
    with pytest.raises(ValueError):
        crossings.main(values, tmp_path / "table.rst")
