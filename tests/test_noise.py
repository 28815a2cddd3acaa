"""Known answers for the noise bench's integration and kT/C, and for reading its records."""

import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parents[1] / "benches"
sys.path.insert(0, str(BENCHES))

import noise_post  # noqa: E402
import residue  # noqa: E402


def log_sweep(low, high, per_decade=20):
    count = round(per_decade * math.log10(high / low))
    return [low * 10 ** (k / per_decade) for k in range(count + 1)]


def write_records(folder, frequency, density, cap_ff=800.0):
    lines = [" frequency         onoise_spectrum"]
    lines += [f" {f:.10e}  {d:.10e}" for f, d in zip(frequency, density)]
    (folder / "noise.dat").write_text("\n".join(lines) + "\n")
    (folder / "sample_cap.dat").write_text(
        f" frequency         sample_cap_ff\n 1.0000000000e+06  {cap_ff:.10e}\n")
    (folder / "run.log").write_text("Using SPARSE 1.3 as Direct Linear Solver\nsample_cap_ff = 800\n")


def post(folder, temp="27"):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_TEMP=temp)
    return subprocess.run([sys.executable, str(BENCHES / "noise_post.py")], env=environment,
                          capture_output=True, text=True)


# integration

def test_white_noise_integrates_to_density_times_root_bandwidth():
    frequency = log_sweep(1e4, 1e9)
    rms = noise_post.integrated_rms(frequency, [10e-9] * len(frequency), 1e4, 1e9)
    assert rms == pytest.approx(10e-9 * math.sqrt(1e9 - 1e4), rel=2e-3)


def test_flicker_noise_gives_its_log_ratio():
    frequency = log_sweep(1e4, 1e8)
    density = [math.sqrt(1e-12 / f) for f in frequency]
    rms = noise_post.integrated_rms(frequency, density, 1e4, 1e8)
    assert rms == pytest.approx(math.sqrt(1e-12 * math.log(1e4)), rel=1e-9)


def test_single_pole_gives_its_noise_bandwidth():
    corner = 1e6
    frequency = log_sweep(1e3, 1e11, per_decade=40)
    density = [1e-8 / math.sqrt(1 + (f / corner) ** 2) for f in frequency]
    rms = noise_post.integrated_rms(frequency, density, 1e3, 1e11)
    assert rms == pytest.approx(1e-8 * math.sqrt(math.pi / 2 * corner), rel=5e-3)


def test_only_the_band_is_counted():
    frequency = log_sweep(1e3, 1e10)
    density = [10e-9 if 1e4 <= f <= 1e9 else 1e-3 for f in frequency]
    rms = noise_post.integrated_rms(frequency, density, 1e4, 1e9)
    assert rms == pytest.approx(10e-9 * math.sqrt(1e9 - 1e4), rel=2e-3)


@pytest.mark.parametrize("low, high", [(1e3, 1e9), (1e4, 1e11)])
def test_a_sweep_short_of_the_band_fails(low, high):
    frequency = log_sweep(1e4, 1e10)
    with pytest.raises(residue.RecordError):
        noise_post.integrated_rms(frequency, [1e-9] * len(frequency), low, high)


@pytest.mark.parametrize("bad", [-1e-9, float("nan"), float("inf")])
def test_a_bad_density_fails(bad):
    frequency = log_sweep(1e4, 1e10)
    density = [1e-9] * len(frequency)
    density[5] = bad
    with pytest.raises(residue.RecordError):
        noise_post.integrated_rms(frequency, density, 1e4, 1e10)


def test_unequal_lengths_fail():
    with pytest.raises(residue.RecordError):
        noise_post.integrated_rms([1e4, 1e5, 1e6], [1e-9, 1e-9], 1e4, 1e6)


# kT/C and the sum

def test_two_sides_of_800_ff_at_27_c_leave_102_uv():
    assert noise_post.sampled_ktc_rms(800e-15, 27) == pytest.approx(101.80e-6, rel=1e-3)


def test_ktc_follows_the_temperature_in_kelvin():
    ratio = noise_post.sampled_ktc_rms(800e-15, 85) / noise_post.sampled_ktc_rms(800e-15, 0)
    assert ratio == pytest.approx(math.sqrt(358.15 / 273.15), rel=1e-9)


@pytest.mark.parametrize("cap", [0.0, -1e-12, float("nan")])
def test_a_bad_capacitance_fails(cap):
    with pytest.raises(residue.RecordError):
        noise_post.sampled_ktc_rms(cap, 27)


def test_output_noise_is_referred_to_the_input_through_the_gain_of_four():
    frequency = log_sweep(1e4, 1e10)
    density = [400e-6 / math.sqrt(1e10 - 1e4)] * len(frequency)
    figures = noise_post.estimate(frequency, density, 800e-15, 27)
    assert figures["ota_out_noise"] == pytest.approx(400e-6, rel=2e-3)
    assert figures["ota_noise"] == pytest.approx(100e-6, rel=2e-3)
    assert figures["total_noise"] == pytest.approx(math.hypot(100e-6, 101.80e-6), rel=2e-3)


# the post script on records

def test_post_prints_the_figures(tmp_path):
    frequency = log_sweep(1e4, 1e10)
    write_records(tmp_path, frequency, [400e-6 / math.sqrt(1e10 - 1e4)] * len(frequency))
    run = post(tmp_path)
    assert run.returncode == 0, run.stderr
    printed = dict(line.split(" = ") for line in run.stdout.splitlines())
    assert float(printed["ota_out_noise_uv"]) == pytest.approx(400, rel=3e-3)
    assert float(printed["ota_noise_uv"]) == pytest.approx(100, rel=3e-3)
    assert float(printed["ktc_noise_uv"]) == pytest.approx(101.80, rel=1e-3)
    assert float(printed["total_noise_uv"]) == pytest.approx(142.7, rel=3e-3)


def test_post_fails_without_the_noise_record(tmp_path):
    write_records(tmp_path, log_sweep(1e4, 1e10), [1e-9] * 121)
    (tmp_path / "noise.dat").unlink()
    assert post(tmp_path).returncode != 0


def test_post_fails_on_a_garbled_noise_record(tmp_path):
    frequency = log_sweep(1e4, 1e10)
    write_records(tmp_path, frequency, [1e-9] * len(frequency))
    text = (tmp_path / "noise.dat").read_text().splitlines()
    text[10] = " 1.0e+05  nan"
    (tmp_path / "noise.dat").write_text("\n".join(text) + "\n")
    assert post(tmp_path).returncode != 0


@pytest.mark.parametrize("content", ["", " frequency sample_cap_ff\n", " frequency sample_cap_ff\n 1e6 abc\n",
                                     " frequency other\n 1e6 800\n"])
def test_post_fails_on_a_garbled_capacitance(tmp_path, content):
    frequency = log_sweep(1e4, 1e10)
    write_records(tmp_path, frequency, [1e-9] * len(frequency))
    (tmp_path / "sample_cap.dat").write_text(content)
    assert post(tmp_path).returncode != 0


def test_post_fails_without_a_temperature(tmp_path):
    frequency = log_sweep(1e4, 1e10)
    write_records(tmp_path, frequency, [1e-9] * len(frequency))
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_TEMP"}
    environment["SIGNOFF_DIR"] = str(tmp_path)
    run = subprocess.run([sys.executable, str(BENCHES / "noise_post.py")], env=environment,
                         capture_output=True, text=True)
    assert run.returncode != 0


def test_post_fails_when_the_noise_ran_on_klu(tmp_path):
    frequency = log_sweep(1e4, 1e10)
    write_records(tmp_path, frequency, [1e-9] * len(frequency))
    (tmp_path / "run.log").write_text("Using KLU as Direct Linear Solver\n")
    assert post(tmp_path).returncode != 0
    (tmp_path / "run.log").unlink()
    assert post(tmp_path).returncode != 0
