"""Known answers for the spectrum of the sampling bench and for reading its record."""

import math
import subprocess
import sys
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parents[1] / "benches"
sys.path.insert(0, str(BENCHES))

import spectrum  # noqa: E402

COUNT = 64
BIN = 31


def sine(amplitude=0.39, tones=(), count=COUNT, signal_bin=BIN):
    """count samples of a coherent sine plus (bin, amplitude) tones, with unrelated phases."""
    values = []
    for n in range(count):
        value = 0.01 + amplitude * math.sin(2 * math.pi * signal_bin * n / count + 0.3)
        for k, (tone_bin, tone_amplitude) in enumerate(tones):
            value += tone_amplitude * math.sin(2 * math.pi * tone_bin * n / count + 1.1 + k)
        values.append(value)
    return values


# folding

def test_third_harmonic_of_bin_31_folds_to_bin_29():
    assert spectrum.alias(93, 64) == 29


def test_alias_below_half_stays():
    assert spectrum.alias(9, 64) == 9
    assert spectrum.alias(64 + 5, 64) == 5


# known answers

def test_third_harmonic_at_minus_60_dbc():
    result = spectrum.analyse(sine(tones=[(29, 0.39e-3)]), BIN, COUNT)
    assert result["hd3_dbc"] == pytest.approx(-60, abs=0.1)
    assert result["sfdr_db"] == pytest.approx(60, abs=0.1)


def test_third_harmonic_of_a_low_bin_is_not_folded():
    result = spectrum.analyse(sine(tones=[(9, 0.39e-3)], signal_bin=3), 3, COUNT)
    assert result["hd3_dbc"] == pytest.approx(-60, abs=0.1)


def test_fundamental_reads_its_amplitude():
    assert spectrum.analyse(sine(0.39), BIN, COUNT)["fundamental"] == pytest.approx(0.39, rel=1e-9)
    assert spectrum.analyse(sine(0.195), BIN, COUNT)["fundamental"] == pytest.approx(0.195, rel=1e-9)


def test_factor_of_two_in_the_harmonic_shows_as_6_db():
    once = spectrum.analyse(sine(tones=[(29, 0.39e-3)]), BIN, COUNT)["hd3_dbc"]
    twice = spectrum.analyse(sine(tones=[(29, 0.78e-3)]), BIN, COUNT)["hd3_dbc"]
    assert twice - once == pytest.approx(20 * math.log10(2), abs=0.01)


def test_factor_of_two_in_the_fundamental_shows_as_6_db():
    full = spectrum.analyse(sine(0.39, tones=[(29, 0.39e-3)]), BIN, COUNT)["hd3_dbc"]
    half = spectrum.analyse(sine(0.195, tones=[(29, 0.39e-3)]), BIN, COUNT)["hd3_dbc"]
    assert half - full == pytest.approx(20 * math.log10(2), abs=0.01)


def test_spur_in_another_bin_sets_sfdr_only():
    result = spectrum.analyse(sine(tones=[(29, 0.39e-4), (17, 0.39e-3)]), BIN, COUNT)
    assert result["sfdr_db"] == pytest.approx(60, abs=0.1)
    assert result["hd3_dbc"] == pytest.approx(-80, abs=0.1)


def test_dc_is_not_a_spur():
    values = [value + 0.2 for value in sine(tones=[(29, 0.39e-3)])]
    assert spectrum.analyse(values, BIN, COUNT)["sfdr_db"] == pytest.approx(60, abs=0.1)


@pytest.mark.parametrize("tones", [[(5, 0.39e-3), (12, 0.39e-4)], [(5, 0.39e-4), (12, 0.39e-3)]])
def test_larger_of_two_spurs_in_either_order(tones):
    assert spectrum.analyse(sine(tones=tones), BIN, COUNT)["sfdr_db"] == pytest.approx(60, abs=0.1)


# bad input

def test_wrong_sample_count_fails():
    with pytest.raises(spectrum.SpectrumError):
        spectrum.analyse(sine(count=63), BIN, COUNT)
    with pytest.raises(spectrum.SpectrumError):
        spectrum.analyse(sine()[:-1], BIN, COUNT)


def test_garbled_samples_fail():
    values = sine()
    values[7] = float("nan")
    with pytest.raises(spectrum.SpectrumError):
        spectrum.analyse(values, BIN, COUNT)
    values[7] = "0.1"
    with pytest.raises(spectrum.SpectrumError):
        spectrum.analyse(values, BIN, COUNT)


def test_record_of_another_signal_fails():
    with pytest.raises(spectrum.SpectrumError):
        spectrum.analyse(sine(signal_bin=29), BIN, COUNT)


def test_silent_record_fails():
    with pytest.raises(spectrum.SpectrumError):
        spectrum.analyse([0.0] * COUNT, BIN, COUNT)


# the bench's post script

COLUMNS = "time xp xn p1e p2 bootp bootn vinp vinn"
PERIOD = 100e-9
VDD = 1.2


def record(path, cycles, third=0.0, boots=(1.75, 1.75)):
    """A sampling record: p1e falls at mid-period, p2 falls at the period's end, top plates hold the sample."""
    lines = [COLUMNS]
    for cycle in range(cycles):
        phase = 2 * math.pi * BIN * (cycle - 4) / COUNT
        sample = -0.3 * (math.sin(phase) + third * math.sin(3 * phase))
        base = cycle * PERIOD
        points = [(0, VDD, 0, 0.0), (49e-9, VDD, 0, 0.0), (51e-9, 0, 0, 0.0), (60e-9, 0, VDD, sample),
                  (99e-9, 0, VDD, sample), (100e-9 - 1e-12, 0, 0, sample)]
        for offset, p1e, p2, value in points:
            lines.append(f"{base + offset:.6e} {0.3 + value / 2:.6e} {0.3 - value / 2:.6e} {p1e} {p2} "
                         f"{boots[0]} {boots[1]} 0.6 0.6")
    path.write_text("\n".join(lines) + "\n")


def post(folder):
    environment = {"SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": str(VDD), "PATH": "/usr/bin:/bin"}
    return subprocess.run([sys.executable, str(BENCHES / "sampling_post.py")], env=environment,
                          capture_output=True, text=True)


def figures(output):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in output.splitlines() if "=" in line)}


def test_post_reads_a_known_third_harmonic(tmp_path):
    record(tmp_path / "sampling.dat", 70, third=1e-3)
    run = post(tmp_path)
    assert run.returncode == 0, run.stderr
    result = figures(run.stdout)
    assert result["hd3_dbc"] == pytest.approx(-60, abs=0.1)
    assert result["sfdr_db"] == pytest.approx(60, abs=0.1)
    assert result["gate_drive_pct"] == pytest.approx(100 * 1.15 / VDD, abs=0.1)


@pytest.mark.parametrize("boots", [(1.75, 1.65), (1.65, 1.75)])
def test_post_reports_the_weaker_gate_drive_of_either_side(tmp_path, boots):
    record(tmp_path / "sampling.dat", 70, boots=boots)
    run = post(tmp_path)
    assert run.returncode == 0, run.stderr
    assert figures(run.stdout)["gate_drive_pct"] == pytest.approx(100 * 1.05 / VDD, abs=0.1)


def test_post_fails_without_a_record(tmp_path):
    run = post(tmp_path)
    assert run.returncode != 0
    assert "hd3_dbc" not in run.stdout


def test_post_fails_on_a_short_record(tmp_path):
    record(tmp_path / "sampling.dat", 40)
    run = post(tmp_path)
    assert run.returncode != 0
    assert "hd3_dbc" not in run.stdout


def test_post_fails_on_a_garbled_record(tmp_path):
    record(tmp_path / "sampling.dat", 70)
    lines = (tmp_path / "sampling.dat").read_text().splitlines()
    lines[100] = lines[100].replace("0.6", "x", 1)
    (tmp_path / "sampling.dat").write_text("\n".join(lines) + "\n")
    run = post(tmp_path)
    assert run.returncode != 0
    assert "hd3_dbc" not in run.stdout
