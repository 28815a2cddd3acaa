"""Known answers for the comparators' mean, sigma and worst over the samples of a record."""

import math
import subprocess
import sys
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parent.parent / "benches"
sys.path.insert(0, str(BENCHES))

import comparator_stats  # noqa: E402

SHIFTS = {
    ("tt", 1): [3.0, -6.0, 1.5, 0.0, 4.5, -1.5],
    ("tt", 2): [-3.0, 10.5, -1.5, 1.5, 0.0, 1.5],
    ("ss_hot", 1): [-12.0, 1.5, 0.0, 3.0, -1.5, 1.5],
    ("ss_hot", 2): [1.5, -1.5, 7.5, -4.5, 0.0, -3.0],
}


def log_text(shifts, worst=None):
    lines = ["Doing analysis at TEMP = 27.000000"]
    lines += [f"threshold_shift{index}_mv = {value:.6e}" for index, value in enumerate(shifts)]
    lines.append(f"threshold_error_mv = {max(abs(value) for value in shifts) if worst is None else worst:.6e}")
    return "\n".join(lines) + "\n"


def record(tmp_path, shifts=SHIFTS, rows=None):
    spec = tmp_path / "spec"
    lines = ["row,where,value,unit,netlist"]
    for (corner, sample), values in shifts.items():
        row = "comparator_threshold_hot" if corner == "ss_hot" else "comparator_threshold"
        worst = max(abs(value) for value in values)
        lines.append(f"{row},{corner} sample {sample},{worst},mV,schematic")
        folder = spec / "comparators" / f"{corner}_sample_{sample}"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(log_text(values))
    lines.append("total_noise,tt,152.27,uV,schematic")
    (spec / "values.csv").write_text("\n".join(rows or lines) + "\n")
    return tmp_path


def expected(corner):
    values = [value for (name, _), shifts in SHIFTS.items() if name == corner for value in shifts]
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return mean, sigma


def test_known_mean_sigma_and_worst(tmp_path):
    result = comparator_stats.statistics(record(tmp_path))
    assert set(result) == {"tt", "ss_hot"}
    for corner in ("tt", "ss_hot"):
        mean, sigma = expected(corner)
        assert result[corner]["samples"] == 2
        assert result[corner]["mean_mv"] == pytest.approx(mean)
        assert result[corner]["sigma_mv"] == pytest.approx(sigma)
    # tt: +10.5 mV in sample 2 beats -6 in sample 1; ss_hot: -12 in sample 1 beats +7.5 in sample 2
    assert (result["tt"]["worst_mv"], result["tt"]["worst_sample"], result["tt"]["worst_comparator"]) == (10.5, 2, 1)
    assert (result["ss_hot"]["worst_mv"], result["ss_hot"]["worst_sample"],
            result["ss_hot"]["worst_comparator"]) == (12.0, 1, 0)
    # the sign is kept: tt's mean is positive and ss_hot's negative here
    assert result["tt"]["mean_mv"] > 0 > result["ss_hot"]["mean_mv"]
    assert result["tt"]["mean_mv"] == pytest.approx(0.875)
    assert result["tt"]["sigma_mv"] == pytest.approx(4.1183, abs=1e-3)


def test_spec_folder_or_its_parent(tmp_path):
    folder = record(tmp_path)
    assert comparator_stats.statistics(folder / "spec") == comparator_stats.statistics(folder)


def test_missing_values_or_run(tmp_path):
    with pytest.raises(comparator_stats.RecordError):
        comparator_stats.statistics(tmp_path)
    folder = record(tmp_path)
    (folder / "spec" / "comparators" / "tt_sample_2" / "run.log").unlink()
    with pytest.raises(comparator_stats.RecordError):
        comparator_stats.statistics(folder)


@pytest.mark.parametrize("text", [
    log_text(SHIFTS["tt", 1]).replace("threshold_shift3_mv = 0.000000e+00\n", ""),
    log_text(SHIFTS["tt", 1]).replace("threshold_shift3_mv = 0.000000e+00", "threshold_shift3_mv = zero"),
    log_text(SHIFTS["tt", 1], worst=9.0),
    log_text(SHIFTS["tt", 1]) + "threshold_shift0_mv = 3.0\n",
])
def test_garbled_or_inconsistent_log(tmp_path, text):
    folder = record(tmp_path)
    (folder / "spec" / "comparators" / "tt_sample_1" / "run.log").write_text(text)
    with pytest.raises(comparator_stats.RecordError):
        comparator_stats.statistics(folder)


def test_values_that_disagree_with_the_runs(tmp_path):
    folder = record(tmp_path)
    values = folder / "spec" / "values.csv"
    values.write_text(values.read_text().replace("tt sample 2,10.5", "tt sample 2,4.5"))
    with pytest.raises(comparator_stats.RecordError):
        comparator_stats.statistics(folder)
    values.write_text(values.read_text().replace("tt sample 2,4.5", "tt sample two,10.5"))
    with pytest.raises(comparator_stats.RecordError):
        comparator_stats.statistics(folder)


def test_a_sample_folder_without_a_row(tmp_path):
    folder = record(tmp_path)
    extra = folder / "spec" / "comparators" / "tt_sample_3"
    extra.mkdir()
    (extra / "run.log").write_text(log_text(SHIFTS["tt", 1]))
    with pytest.raises(comparator_stats.RecordError):
        comparator_stats.statistics(folder)


def test_command_line(tmp_path):
    folder = record(tmp_path)
    done = subprocess.run([sys.executable, str(BENCHES / "comparator_stats.py"), str(folder)],
                          capture_output=True, text=True)
    assert done.returncode == 0
    assert "tt: 2 samples, mean +0.88 mV, sigma 4.12 mV, worst 10.5 mV (sample 2, th1)" in done.stdout
    failed = subprocess.run([sys.executable, str(BENCHES / "comparator_stats.py"), str(tmp_path / "none")],
                            capture_output=True, text=True)
    assert failed.returncode != 0
