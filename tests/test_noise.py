"""Known answers for the noise bench's integration, kT/C and breakdown by device, and for reading its records."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parents[1] / "benches"
sys.path.insert(0, str(BENCHES))

import noise_post  # noqa: E402
import residue  # noqa: E402


CELLS = """* cells of the noise tests
.subckt ota vdd vss inp inn outp outn
XM1A o1a inp tail vdd sg13_lv_pmos w=60u l=0.5u ng=6
XM1B o1b inn tail vdd sg13_lv_pmos w=60u l=0.5u ng=6
XM3A ca cm1 vss vss sg13_lv_nmos w = 8u
+ l=0.5u ng=2
XRZA za outp vss rppd w=2u l=17u
XCCA o1a za cap_cmim w=15.2u l=15.2u
.ends ota
.subckt array vdd vss xp
X3 xp dz2 vcm vss sg13_lv_nmos ad=0.68p w=2u l=0.13u
X0 bn trn3 cap_cmim l=1.6u w=1.6u
Cw1 bn vss 1f
.ends array
"""

DECK = """* run at tt
.include cells.spice
Rdd vdd_src vdd 50
Vnz inp xn dc 0 ac 1
Xota vdd 0 inp xn outp outn ota
Xarray vdd 0 xp array
Lop outp mid 1T
.control
noise v(outp, outn) vnz dec 20 10k 10g 1
.endc
.end
"""

# device, its share of the output power in the band, and its parts
DEVICES = [
    ("n.xota.xm1a.nsg13_lv_pmos", 0.25, ["flicker", "flicker", "idid", "igig"]),
    ("n.xota.xm1b.nsg13_lv_pmos", 0.15, ["flicker", "flicker", "idid", "igig"]),
    ("n.xota.xm3a.nsg13_lv_nmos", 0.30, ["flicker", "flicker", "idid"]),
    ("n.xota.xrza.nr1", 0.10, ["body", "body", "end", "end"]),
    ("r.xota.xcca.r1", 0.0, ["1overf", "thermal"]),
    ("n.xarray.x3.nsg13_lv_nmos", 0.15, ["idid", "rgate"]),
    ("r.xarray.x0.r1", 0.0, ["1overf", "thermal"]),
    ("rdd", 0.05, ["1overf", "thermal"]),
]


def log_sweep(low, high, per_decade=20):
    count = round(per_decade * math.log10(high / low))
    return [low * 10 ** (k / per_decade) for k in range(count + 1)]


def record_vectors(frequency, density):
    """Vectors of a noise1 record whose devices split the output's power by DEVICES.

    Outside the band all of the output's noise is the 50 ohm resistor's, so a breakdown over the
    whole sweep would give it the largest share.
    """
    low, high = noise_post.BAND_HZ
    vectors = [("frequency", list(frequency)), ("inoise_spectrum", [d / 4 for d in density])]
    for device, share, parts in DEVICES:
        total = [d * math.sqrt(share) if low <= f <= high else (d if device == "rdd" else 0.0)
                 for f, d in zip(frequency, density)]
        vectors.append(("onoise_" + device, total))
        weights = [k + 1 for k in range(len(parts))]
        for part, weight in zip(parts, weights):
            vectors.append((f"onoise_{device}_{part}", [t * math.sqrt(weight / sum(weights)) for t in total]))
    vectors.append(("onoise_spectrum", list(density)))
    return vectors


def raw_text(vectors, plotname="Noise Spectral Density Curves"):
    points = len(vectors[0][1])
    lines = ["Title: * run at tt", "Date: Mon Jan  5 10:00:00  2026", "Command: ngspice-45",
             f"Plotname: {plotname}", "Flags: real", f"No. Variables: {len(vectors)}", f"No. Points: {points}",
             "Variables:"]
    lines += [f"\t{k}\t{name}\t{'frequency grid=3' if k == 0 else 'voltage-density'}"
              for k, (name, _) in enumerate(vectors)]
    lines.append("Values:")
    for point in range(points):
        lines.append(f" {point}\t{vectors[0][1][point]:.15e}")
        lines += [f"\t{values[point]:.15e}" for _, values in vectors[1:]]
    return "\n".join(lines) + "\n"


def write_records(folder, frequency, density, cap_ff=800.0):
    lines = [" frequency         onoise_spectrum"]
    lines += [f" {f:.10e}  {d:.10e}" for f, d in zip(frequency, density)]
    (folder / "noise.dat").write_text("\n".join(lines) + "\n")
    (folder / "noise1.raw").write_text(raw_text(record_vectors(frequency, density)))
    (folder / "run.sp").write_text(DECK)
    (folder / "cells.spice").write_text(CELLS)
    (folder / "sample_cap.dat").write_text(
        f" frequency         sample_cap_ff\n 1.0000000000e+06  {cap_ff:.10e}\n")
    (folder / "run.log").write_text("Using SPARSE 1.3 as Direct Linear Solver\nsample_cap_ff = 800\n")


def white_records(folder):
    frequency = log_sweep(1e3, 1e11)
    low, high = noise_post.BAND_HZ
    density = [400e-6 / math.sqrt(high - low) if low <= f <= high else 1e-3 for f in frequency]
    write_records(folder, frequency, density)
    return frequency, density


def post(folder, temp="27"):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_TEMP=temp)
    return subprocess.run([sys.executable, str(BENCHES / "noise_post.py")], env=environment,
                          capture_output=True, text=True)


def printed(run):
    assert run.returncode == 0, run.stderr
    return {name: float(value) for name, value in (line.split(" = ") for line in run.stdout.splitlines())}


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


def test_post_prints_the_share_of_each_group_in_the_band(tmp_path):
    white_records(tmp_path)
    figures = printed(post(tmp_path))
    assert figures["ota_out_noise_uv"] == pytest.approx(400, rel=3e-3)
    expected = {"pair": 40, "m3": 30, "zero_resistors": 10, "array": 15, "other": 5,
                "m4": 0, "m5": 0, "m6": 0, "m7": 0, "m8": 0, "sense": 0, "cmfb": 0, "bias": 0}
    shares = {name[len("noise_share_"):-len("_pct")]: value for name, value in figures.items()
              if name.startswith("noise_share_")}
    assert shares == pytest.approx(expected, abs=0.01)


# the record of device densities

def test_bare_entries_are_totals_and_suffixed_ones_their_parts():
    names = ["frequency", "inoise_spectrum", "onoise_n.xota.xm1a.nsg13_lv_pmos",
             "onoise_n.xota.xm1a.nsg13_lv_pmos_flicker", "onoise_n.xota.xm1a.nsg13_lv_pmos_flicker",
             "onoise_n.xota.xm1a.nsg13_lv_pmos_idid", "onoise_n.xota.xrza.nr1", "onoise_n.xota.xrza.nr1_body",
             "onoise_n.xota.xrza.nr1_end", "onoise_rdd", "onoise_rdd_thermal", "onoise_rdd_1overf",
             "onoise_rddx", "onoise_rddx_thermal", "onoise_spectrum"]
    totals, parts = noise_post.split_record(names)
    assert totals == {"onoise_n.xota.xm1a.nsg13_lv_pmos": 2, "onoise_n.xota.xrza.nr1": 6, "onoise_rdd": 9,
                      "onoise_rddx": 12}
    assert parts == {"onoise_n.xota.xm1a.nsg13_lv_pmos": [3, 4, 5], "onoise_n.xota.xrza.nr1": [7, 8],
                     "onoise_rdd": [10, 11], "onoise_rddx": [13]}


def test_each_device_counts_once_at_its_integrated_density():
    frequency = log_sweep(1e3, 1e11)
    density = [30e-9] * len(frequency)
    names, columns = zip(*record_vectors(frequency, density))
    powers, output = noise_post.device_powers(list(names), list(columns))
    low, high = noise_post.BAND_HZ
    assert output == pytest.approx(30e-9 ** 2 * (high - low), rel=2e-3)
    assert sum(powers.values()) == pytest.approx(output, rel=1e-9)
    assert powers["onoise_n.xota.xm3a.nsg13_lv_nmos"] == pytest.approx(0.3 * output, rel=1e-9)
    assert powers["onoise_n.xota.xm1a.nsg13_lv_pmos"] == pytest.approx(0.25 * output, rel=1e-9)
    assert powers["onoise_n.xota.xm1b.nsg13_lv_pmos"] == pytest.approx(0.15 * output, rel=1e-9)


@pytest.mark.parametrize("scale, fails", [(1.02, False), (0.98, False), (1.05, True), (0.95, True)])
def test_device_totals_must_add_up_to_the_output(scale, fails):
    frequency = log_sweep(1e4, 1e10)
    vectors = record_vectors(frequency, [30e-9] * len(frequency))
    vectors[-1] = ("onoise_spectrum", [d * math.sqrt(scale) for d in vectors[-1][1]])
    names, columns = zip(*vectors)
    if fails:
        with pytest.raises(residue.RecordError):
            noise_post.device_powers(list(names), list(columns))
    else:
        noise_post.device_powers(list(names), list(columns))


@pytest.mark.parametrize("scale", [1.05, 0.95])
def test_parts_must_add_up_to_their_device(tmp_path, scale):
    frequency, density = white_records(tmp_path)
    vectors = record_vectors(frequency, density)
    index = [name for name, _ in vectors].index("onoise_n.xota.xm3a.nsg13_lv_nmos_idid")
    total = dict(vectors)["onoise_n.xota.xm3a.nsg13_lv_nmos"]
    others = [values for name, values in vectors if name.startswith("onoise_n.xota.xm3a.nsg13_lv_nmos_")
              and name != vectors[index][0]]
    vectors[index] = (vectors[index][0], [math.sqrt(scale * t * t - sum(o[k] ** 2 for o in others))
                                          for k, t in enumerate(total)])
    (tmp_path / "noise1.raw").write_text(raw_text(vectors))
    assert post(tmp_path).returncode != 0


def test_a_device_total_without_parts_fails():
    names = ["frequency", "onoise_n.xota.xm1a.nsg13_lv_pmos", "onoise_rdd", "onoise_rdd_thermal", "onoise_spectrum"]
    with pytest.raises(residue.RecordError):
        noise_post.split_record(names)


def test_a_device_total_twice_fails():
    names = ["frequency", "onoise_rdd", "onoise_rdd_thermal", "onoise_rdd", "onoise_spectrum"]
    with pytest.raises(residue.RecordError):
        noise_post.split_record(names)


def garble(text, old, new, count=1):
    assert old in text
    return text.replace(old, new, count)


def value_replaced(text, line, word):
    head, values = text.split("Values:\n")
    lines = values.splitlines()
    assert lines[line].startswith("\t")
    lines[line] = "\t" + word
    return head + "Values:\n" + "\n".join(lines) + "\n"


@pytest.mark.parametrize("change", [
    lambda text: "",
    lambda text: text[:len(text) // 2],
    lambda text: text.rsplit("\t", 1)[0] + "\n",
    lambda text: garble(text, "Values:\n", "Binary:\n"),
    lambda text: garble(text, "Noise Spectral Density Curves", "Integrated Noise"),
    lambda text: garble(text, "Flags: real", "Flags: complex"),
    lambda text: re.sub(r"No. Variables: (\d+)", lambda match: f"No. Variables: {int(match[1]) - 1}", text),
    lambda text: re.sub(r"No. Points: (\d+)", lambda match: f"No. Points: {int(match[1]) - 1}", text),
    lambda text: value_replaced(text, 40, "nan"),
    lambda text: value_replaced(text, 40, "inf"),
    lambda text: value_replaced(text, 40, "-1e-9"),
    lambda text: value_replaced(text, 40, "1.0e-9x"),
    lambda text: garble(text, " 3\t", " 4\t"),
    lambda text: garble(text, "\t2\tonoise", "\t7\tonoise"),
])
def test_post_fails_on_a_garbled_device_record(tmp_path, change):
    white_records(tmp_path)
    text = (tmp_path / "noise1.raw").read_text()
    (tmp_path / "noise1.raw").write_text(change(text))
    assert post(tmp_path).returncode != 0


def test_post_fails_without_the_device_record(tmp_path):
    white_records(tmp_path)
    (tmp_path / "noise1.raw").unlink()
    assert post(tmp_path).returncode != 0


def test_post_fails_when_the_device_record_is_of_another_run(tmp_path):
    frequency, density = white_records(tmp_path)
    (tmp_path / "noise1.raw").write_text(raw_text(record_vectors(frequency, [1.01 * d for d in density])))
    assert post(tmp_path).returncode != 0


# the devices of the circuit

def test_the_netlist_gives_every_noisy_device_by_its_path(tmp_path):
    (tmp_path / "run.sp").write_text(DECK)
    (tmp_path / "cells.spice").write_text(CELLS)
    instances = noise_post.noisy_instances(tmp_path / "run.sp", tmp_path / "cells.spice")
    assert instances == {"rdd": "r", "xota.xm1a": "sg13_lv_pmos", "xota.xm1b": "sg13_lv_pmos",
                         "xota.xm3a": "sg13_lv_nmos", "xota.xrza": "rppd", "xota.xcca": "cap_cmim",
                         "xarray.x3": "sg13_lv_nmos", "xarray.x0": "cap_cmim"}


@pytest.mark.parametrize("instance, group", [
    ("xota.xm1a", "pair"), ("xota.xm1b", "pair"), ("xota.xm3b", "m3"), ("xota.xm4a", "m4"), ("xota.xm5b", "m5"),
    ("xota.xm6a", "m6"), ("xota.xm7b", "m7"), ("xota.xm8a", "m8"), ("xota.xrza", "zero_resistors"),
    ("xota.xra1", "sense"), ("xota.xrb8", "sense"), ("xota.xrbc", "bias"), ("xota.xmbd", "bias"),
    ("xbias.xmn1", "bias"), ("xcmfb.xp2pc", "cmfb"), ("xarray.x108", "array"), ("xota.xmt", "other"),
    ("xota.xmen", "other"), ("rdd", "other"), ("xota.xm1c", "other"), ("xm1a", "other"),
])
def test_each_device_falls_in_its_group(instance, group):
    assert noise_post.group_of(instance) == group


def test_record_devices_are_found_in_the_circuit():
    instances = {"rdd": "r", "xota.xm1a": "sg13_lv_pmos", "xbias.r1": "r"}
    assert noise_post.instance_of("onoise_n.xota.xm1a.nsg13_lv_pmos", instances) == "xota.xm1a"
    assert noise_post.instance_of("onoise_rdd", instances) == "rdd"
    assert noise_post.instance_of("onoise_r.xbias.r1", instances) == "xbias.r1"
    with pytest.raises(residue.RecordError):
        noise_post.instance_of("onoise_n.xota.xm9.nsg13_lv_pmos", instances)


def test_post_fails_when_a_device_of_the_circuit_is_not_in_the_record(tmp_path):
    white_records(tmp_path)
    added = "XM5A da o1a vss vss sg13_lv_nmos w=40u l=0.5u\n.ends ota"
    (tmp_path / "cells.spice").write_text(garble(CELLS, ".ends ota", added))
    assert post(tmp_path).returncode != 0


def test_post_fails_when_a_device_of_the_record_is_not_in_the_circuit(tmp_path):
    white_records(tmp_path)
    (tmp_path / "cells.spice").write_text(garble(CELLS, "X0 bn trn3 cap_cmim l=1.6u w=1.6u\n", ""))
    assert post(tmp_path).returncode != 0


@pytest.mark.parametrize("in_circuit", [True, False])
def test_post_fails_without_the_input_pair(tmp_path, in_circuit):
    frequency, density = white_records(tmp_path)
    vectors = [(name, values) for name, values in record_vectors(frequency, density) if ".xm1" not in name]
    low, high = noise_post.BAND_HZ
    rest = [math.sqrt(0.6) * d if low <= f <= high else d for f, d in zip(frequency, density)]
    vectors[-1] = ("onoise_spectrum", rest)
    (tmp_path / "noise1.raw").write_text(raw_text(vectors))
    lines = [" frequency         onoise_spectrum"] + [f" {f:.10e}  {d:.10e}" for f, d in zip(frequency, rest)]
    (tmp_path / "noise.dat").write_text("\n".join(lines) + "\n")
    if not in_circuit:
        (tmp_path / "cells.spice").write_text("\n".join(line for line in CELLS.splitlines() if "XM1" not in line))
    assert post(tmp_path).returncode != 0


@pytest.mark.parametrize("name", ["run.sp", "cells.spice"])
def test_post_fails_without_the_netlist(tmp_path, name):
    white_records(tmp_path)
    (tmp_path / name).unlink()
    assert post(tmp_path).returncode != 0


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
