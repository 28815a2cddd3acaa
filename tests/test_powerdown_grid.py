"""Known answers for the table of make powerdown-grid."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import powerdown_grid  # noqa: E402

FIGURES = """settled_residue_v = -0.07974
pd_current_powerup_ua = 0.4157
pd_current_clocked_ua = 0.4172
wakeup_powerup_us = {powerup}
wakeup_clocked_us = 0.3262
wakeup_pulse_us = 0.5262
pd_current_ua = 0.4172
wakeup_us = {worst}
"""


def make_runs(folder, worst_at=("ss_cold", 5), worst=0.9, skip=(), fail=()):
    for corner in powerdown_grid.CORNERS:
        for rate in powerdown_grid.RATES:
            if (corner, rate) in skip:
                continue
            run = folder / f"{corner}_fs_mhz_{float(rate)}"
            run.mkdir(parents=True)
            if (corner, rate) in fail:
                (run / "post.log").write_text("powerdown: clocked: not settled within 1.200 us of the release\n")
                continue
            value = worst if (corner, rate) == worst_at else 0.5262
            (run / "post.log").write_text(FIGURES.format(powerup=value, worst=value))
    return folder


@pytest.mark.parametrize("worst_at", [("tt", 5), ("ff_cold", 30)])
def test_worst_wake_up_is_found_wherever_it_is(tmp_path, worst_at):
    runs = powerdown_grid.collect(make_runs(tmp_path, worst_at=worst_at))
    lines, worst, failed = powerdown_grid.table(runs)
    assert worst == (0.9, worst_at[0], worst_at[1])
    assert not failed
    assert len(lines) == 1 + 16
    row = next(line for line in lines if line.split()[:2] == [worst_at[0], str(worst_at[1])])
    assert row.split()[2] == "0.900" and row.split()[5] == "0.900"


def test_missing_run_fails(tmp_path):
    runs = powerdown_grid.collect(make_runs(tmp_path, skip=[("ss_hot", 20)]))
    with pytest.raises(powerdown_grid.GridError, match="ss_hot at 20"):
        powerdown_grid.table(runs)


def test_failed_run_is_listed_and_stops_the_target(tmp_path):
    make_runs(tmp_path / "runs", fail=[("ss_cold", 5)])
    output = tmp_path / "grid.txt"
    with pytest.raises(SystemExit) as stop:
        powerdown_grid.main([str(tmp_path / "runs"), str(output), "--commit", "abc1234"])
    assert stop.value.code not in (0, None)
    text = output.read_text()
    assert "ss_cold at 5 MS/s: powerdown: clocked: not settled" in text
    assert "abc1234" in text and "make powerdown-grid" in text


def test_run_without_figures_counts_as_failed(tmp_path):
    make_runs(tmp_path)
    (tmp_path / "tt_fs_mhz_10.0" / "post.log").unlink()
    _, _, failed = powerdown_grid.table(powerdown_grid.collect(tmp_path))
    assert failed == ["tt at 10 MS/s: no figures (the simulation stopped)"]


@pytest.mark.parametrize("line", ["wakeup_us = nan-ish", "wakeup_us = nan"])
def test_garbled_figure_fails(tmp_path, line):
    make_runs(tmp_path)
    (tmp_path / "tt_fs_mhz_10.0" / "post.log").write_text(line + "\n")
    with pytest.raises(powerdown_grid.GridError):
        powerdown_grid.collect(tmp_path)
