"""Known answers for the rate grid's reading of the loop and settle benches' records."""

import subprocess
import sys
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parents[1] / "benches"
sys.path.insert(0, str(BENCHES))

import rate_grid  # noqa: E402

LOOP_LOG = """Circuit: * run at tt
load_margin_mv = 27.2
cascode_margin_mv = 70.7
m5_margin_mv = 30.8
m6_margin_mv = 250.0
tail_margin_mv = 189.2
pm_deg = 75.36
ugf_mhz = 32.48
cm_pm_deg = 86.82
cm_ugf_mhz = 21.07
dc_gain_db = 72.52
"""

SETTLE_LOG = """step_residue_v = 0.39894
nonoverlap_ns = 0.8819
cm_error_mv = 3.27
error_pct = 0.00352
"""

VOID_LOG = "the residues are void: output common mode 23.6 mV from 0.6 V (first in cycle 1 read), over 20 mV\n"


def write_runs(folder, bench, log, names, text_of):
    for name in names:
        run = folder / "spec" / bench / name
        run.mkdir(parents=True)
        (run / log).write_text(text_of(name))


def loop_records(folder, text_of=lambda name: LOOP_LOG):
    names = [f"{corner}_rate_{rate}.0" for corner in rate_grid.CORNERS for rate in rate_grid.RATES]
    names.append("ff_cold_rate_1.0_temp_85_vdd_1.14")
    write_runs(folder / "loop", "loop", "run.log", names, text_of)


def settle_records(folder, text_of=lambda name: SETTLE_LOG):
    names = [f"{corner}_fs_mhz_{clock}.0" for corner in rate_grid.CORNERS for clock in rate_grid.CLOCKS_MHZ]
    write_runs(folder / "settle", "settle", "post.log", names, text_of)


def test_run_key():
    assert rate_grid.run_key("ss_hot_rate_3.0") == ("ss_hot", {"rate": 3.0})
    assert rate_grid.run_key("ff_cold_rate_1.0_temp_85_vdd_1.14") == (
        "ff_cold", {"rate": 1.0, "temp": 85.0, "vdd": 1.14})
    assert rate_grid.run_key("tt_fs_mhz_30.0") == ("tt", {"fs_mhz": 30.0})
    for name in ("xx_rate_1.0", "tt_rate", "tt_1.0", "ss_hot_fs_mhz_3x"):
        with pytest.raises(rate_grid.RecordError):
            rate_grid.run_key(name)


def test_figures_all_or_nothing():
    found = rate_grid.figures(LOOP_LOG, rate_grid.LOOP_FIGURES)
    assert found["pm_deg"] == 75.36 and found["cm_pm_deg"] == 86.82
    assert found["load_margin_mv"] == 27.2 and found["tail_margin_mv"] == 189.2
    with pytest.raises(rate_grid.RecordError):
        rate_grid.figures(LOOP_LOG.replace("cm_pm_deg = 86.82\n", ""), rate_grid.LOOP_FIGURES)
    for garbled in ("7x5", "nan", "inf"):
        with pytest.raises(rate_grid.RecordError):
            rate_grid.figures(LOOP_LOG.replace("75.36", garbled), rate_grid.LOOP_FIGURES)


def test_table_from_records(tmp_path):
    loop_records(tmp_path)
    # a different margin at one corner and rate lands on its own line, not on its neighbour's
    settle_records(tmp_path, lambda name: VOID_LOG if name == "ss_hot_fs_mhz_30.0"
                   else SETTLE_LOG.replace("0.00352", "0.161") if name == "ss_cold_fs_mhz_30.0" else SETTLE_LOG)
    output = tmp_path / "grid.txt"
    rate_grid.main(["rate_grid.py", str(tmp_path), str(output)])
    lines = output.read_text().splitlines()
    settle = [line for line in lines if line.split()[:2] in (["ss_cold", "fs_mhz=30"], ["ss_hot", "fs_mhz=30"],
                                                             ["tt", "fs_mhz=30"])]
    assert len(settle) == 3
    assert settle[0].split()[:3] == ["tt", "fs_mhz=30", "0.00352"]
    assert settle[1].split()[:3] == ["ss_hot", "fs_mhz=30", "void:"] and "23.6 mV" in settle[1]
    assert settle[2].split()[:3] == ["ss_cold", "fs_mhz=30", "0.161"]
    crossing = [line for line in lines if line.split()[1:2] == ["rate=1"] and "temp=85" in line]
    assert len(crossing) == 1 and crossing[0].split()[0] == "ff_cold"
    # corners in the order tt, ss_hot, ss_cold, ff_cold, rates ascending
    loop = [line.split()[:2] for line in lines if "rate=" in line and "temp" not in line]
    assert loop[:5] == [["tt", "rate=0"], ["tt", "rate=1"], ["tt", "rate=2"], ["tt", "rate=3"], ["ss_hot", "rate=0"]]


def test_missing_or_garbled_records_fail(tmp_path):
    loop_records(tmp_path / "a")
    settle_records(tmp_path / "a")
    (tmp_path / "a" / "settle" / "spec" / "settle" / "tt_fs_mhz_20.0" / "post.log").unlink()
    loop_records(tmp_path / "b", lambda name: LOOP_LOG.replace("pm_deg = 75.36", "pm_deg = nan?")
                 if name == "tt_rate_2.0" else LOOP_LOG)
    settle_records(tmp_path / "b")
    loop_records(tmp_path / "c")
    settle_records(tmp_path / "c")
    missing = tmp_path / "c" / "loop" / "spec" / "loop" / "ss_cold_rate_3.0"
    for path in missing.iterdir():
        path.unlink()
    missing.rmdir()
    for case in ("a", "b", "c"):
        output = tmp_path / f"{case}.txt"
        result = subprocess.run([sys.executable, str(BENCHES / "rate_grid.py"), str(tmp_path / case), str(output)],
                                capture_output=True, text=True)
        assert result.returncode != 0, case
        assert not output.exists(), case
