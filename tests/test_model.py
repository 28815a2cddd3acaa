"""Known answers for the stage model's parameter reads, comparison and spur arithmetic."""

import importlib.util
import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches" / "model"))

import blocks  # noqa: E402
import residue  # noqa: E402
import spurs  # noqa: E402


# capacitances from a netlist

@pytest.fixture
def kit(tmp_path):
    """A capacitor corner file and model card shaped like the kit's, with round numbers."""
    (tmp_path / "cornerCAP.lib").write_text(
        ".LIB cap_typ\n.param cap_carea = 1.5E-15\n.ENDL cap_typ\n"
        ".LIB cap_wcs\n.param cap_carea = 1.1*1.5E-15\n.ENDL cap_wcs\n")
    (tmp_path / "capacitors_mod.lib").write_text(".model cmim_core C (TC1=3.6E-6 CJ=cap_carea CJSW=40E-18)\n")
    return tmp_path


def header(kit, corner="cap_typ"):
    return f"* tt\n.lib {kit}/cornerCAP.lib {corner}\n"


UNIT = "cap_cmim w=10u l=10u"
ARRAY = f"""* cells
.subckt array xp xn ep0 en0 ep1 en1 ep2 en2 bfp bfn bp bn trp0 trn0 trp1 trn1 trp2 trn2 trp3 trn3 vss
X0 xp ep0 {UNIT}
X1 xn en0 {UNIT}
X2 xp ep1 {UNIT}
X3 xn en1 {UNIT}
X4 xp ep2 {UNIT}
X5 xn en2 {UNIT}
X6 xp bfp {UNIT}
X7 xn bfn {UNIT}
X8 xp bp cap_cmim w=1u l=1u
X9 xn bn cap_cmim w=1u l=1u
C1 ep0 xp 1f
C2 ep0 xn 0.2f
C3 bp vss 10f
C4 bn vss 10f
X10 bp trp0 cap_cmim w=1u l=1u
X11 bn trn0 cap_cmim w=1u l=1u
X12 bp trp1 cap_cmim w=1u l=1u
X13 bn trn1 cap_cmim w=1u l=1u
X14 bp trp2 cap_cmim w=1u l=1u
X15 bn trn2 cap_cmim w=1u l=1u
X16 bp trp3 cap_cmim w=1u l=1u
X17 bn trn3 cap_cmim w=1u l=1u
.ends array
.subckt ota o1a za
XCCA o1a za cap_cmim w=20u l=20u
.ends ota
"""


def test_unit_capacitance_with_couplings(kit):
    values = blocks.array_capacitances(ARRAY, header(kit))
    unit = 1.5e-15 * 100 + 40e-18 * 40
    assert values["c_unit1"] == pytest.approx(unit, rel=1e-9)
    assert values["c_feedback"] == pytest.approx(unit, rel=1e-9)
    # 1 fF to its own node, 0.2 fF to the other side's: half of 1 - 0.2 on the differential
    assert values["c_unit0"] == pytest.approx(unit + 0.4e-15, rel=1e-9)


def test_bridged_trim_unit(kit):
    values = blocks.array_capacitances(ARRAY, header(kit))
    small = 1.5e-15 + 40e-18 * 4
    bridge = 5 * small + 10e-15
    assert values["c_trim2"] == pytest.approx(small * small / bridge, rel=1e-9)


def test_capacitor_corner_scales_units(kit):
    typical = blocks.array_capacitances(ARRAY, header(kit))["c_unit1"]
    worst = blocks.array_capacitances(ARRAY, header(kit, "cap_wcs"))["c_unit1"]
    assert worst == pytest.approx(1.1 * 1.5e-15 * 100 + 40e-18 * 40, rel=1e-9)
    assert worst > typical


def test_missing_plate_fails(kit):
    with pytest.raises(blocks.BlockError):
        blocks.array_capacitances(ARRAY.replace("X2 xp ep1", "X2 xq ep1"), header(kit))


def test_missing_corner_fails(kit):
    with pytest.raises(blocks.BlockError):
        blocks.array_capacitances(ARRAY, "* no capacitor library\n")
    with pytest.raises(blocks.BlockError):
        blocks.array_capacitances(ARRAY, header(kit, "cap_none"))


def test_miller_and_unit_area(kit):
    assert blocks.miller_capacitance(ARRAY, header(kit)) == pytest.approx(1.5e-15 * 400 + 40e-18 * 80)
    assert blocks.unit_area_um2(ARRAY) == pytest.approx(100)
    with pytest.raises(blocks.BlockError):
        blocks.miller_capacitance(ARRAY.replace("o1a za", "o1a zb"), header(kit))
    # the switched section, 10 um a side, adds its own value and nothing of the switch
    switched = ARRAY.replace("XCCA o1a za cap_cmim w=20u l=20u\n", "XCCA o1a za cap_cmim w=20u l=20u\n"
                             "XCSA ya za cap_cmim w=10u l=10u\nXSCA o1a l2b ya vss sg13_lv_nmos w=10u l=0.13u\n")
    assert switched != ARRAY
    assert blocks.miller_capacitance(switched, header(kit)) == pytest.approx(
        1.5e-15 * 400 + 40e-18 * 80 + 1.5e-15 * 100 + 40e-18 * 40)


# hold loop

LOOP_OUTPUT = """ugf_mhz = 50.0
model_closed_loop_hz = 80e6
model_loop_gain = 500
model_dc_gain = 5000
model_tail_a = -8e-05
model_swing_high = 1.10 1.12
model_swing_low = 0.05 0.08
"""
CAPACITANCES = {"c_unit0": 200e-15, "c_unit1": 200e-15, "c_unit2": 200e-15, "c_feedback": 200e-15,
                "c_trim0": 0.2e-15, "c_trim1": 0.4e-15, "c_trim2": 0.8e-15, "c_trim3": 1.6e-15}


def test_loop_parameters():
    values = blocks.loop_parameters(LOOP_OUTPUT, CAPACITANCES, 400e-15)
    # code 8: 200.2 fF of feedback, 800.2 fF in all; beta = 0.1 gives 2001.8 fF
    assert values["c_summing"] == pytest.approx(200.2e-15 * 10 - 800.2e-15)
    # from the 80 MHz closed-loop bandwidth, not the 50 MHz crossover
    assert values["loop_tau_ns"] == pytest.approx(1e9 / (2 * math.pi * 80e6))
    assert values["slew_v_per_ns"] == pytest.approx(0.4)
    # the smaller of 1.10 - 0.6 and 0.6 - 0.08, on both outputs
    assert values["clip_v"] == pytest.approx(2 * 0.5)


def test_loop_parameters_missing_or_garbled():
    with pytest.raises(blocks.BlockError):
        blocks.loop_parameters(LOOP_OUTPUT.replace("ugf_mhz = 50.0\n", ""), CAPACITANCES, 400e-15)
    with pytest.raises(blocks.BlockError):
        blocks.loop_parameters(LOOP_OUTPUT.replace("5000", "5k0"), CAPACITANCES, 400e-15)
    with pytest.raises(blocks.BlockError):
        blocks.loop_parameters(LOOP_OUTPUT.replace("model_closed_loop_hz = 80e6\n", ""), CAPACITANCES, 400e-15)
    # a bandwidth under half the crossover, or over four times it, belongs to another loop
    for closed in ("20e6", "250e6"):
        with pytest.raises(blocks.BlockError):
            blocks.loop_parameters(LOOP_OUTPUT.replace("80e6", closed), CAPACITANCES, 400e-15)
    with pytest.raises(blocks.BlockError):
        blocks.loop_parameters(LOOP_OUTPUT.replace("model_loop_gain = 500", "model_loop_gain = 50000"),
                               CAPACITANCES, 400e-15)


def test_loaded_gains():
    values = dict(CAPACITANCES, c_summing=1e-12, dc_gain=1e9)
    gain, dac = blocks.loaded_gains(values, 15)
    # code 15: every trim unit adds, 203 fF of feedback
    assert gain == pytest.approx(803e-15 / 203e-15, rel=1e-6)
    assert dac[0] == pytest.approx(200 / 203, rel=1e-6)
    assert blocks.loaded_gains(values, 0)[0] == pytest.approx(797 / 197, rel=1e-6)


# track constant, aperture and offset

def track_table(tau_of, aperture=0.0, offset=0.0, k=0.8, vdd=1.2, period=100.0):
    """A record of the track deck: plates lag by tau(v) times the slope, and the top plates carry
    -k times the differential input taken the aperture (ns) early, plus the offset."""
    slope = 2 * blocks.TRACK_SPAN / (blocks.TRACK_CYCLES / 2 * period)
    start = blocks.TRACK_WARMUP * period
    apex = start + blocks.TRACK_CYCLES / 2 * period

    def rise(t):
        if t < start:
            return 0.0
        if t < apex:
            return (t - start) * slope
        return max(0.0, (apex - start) * slope - (t - apex) * slope)

    table = {name: [] for name in blocks.TRACK_COLUMNS}
    held = 0.0
    for k_ns in range(int((blocks.TRACK_WARMUP + blocks.TRACK_CYCLES + 1) * period)):
        phase = k_ns % int(period)
        vinp = blocks.VCM - blocks.TRACK_SPAN + rise(k_ns)
        vinn = 2 * blocks.VCM - vinp
        direction = 1 if k_ns < apex else -1
        if phase == 50:
            # p1e crosses vdd/2 half a nanosecond before this point
            earlier = 2 * (rise(k_ns - 0.5 - aperture) - rise(k_ns))
            held = -k * (vinp - vinn + earlier + offset)
        table["time"].append(k_ns * 1e-9)
        table["vinp"].append(vinp)
        table["vinn"].append(vinn)
        table["xarray.ep0"].append(vinp - direction * tau_of(vinp - blocks.VCM) * slope)
        table["xarray.en0"].append(vinn + direction * tau_of(vinn - blocks.VCM) * slope)
        table["p1e"].append(vdd if phase < 50 else 0.0)
        table["p2"].append(vdd if 52 <= phase < 98 else 0.0)
        table["xp"].append(0.3 + held / 2 if 50 <= phase < 98 else 0.3)
        table["xn"].append(0.3 - held / 2 if 50 <= phase < 98 else 0.3)
    return table


def test_track_fit_known_quadratic():
    fit = blocks.track_fit(track_table(lambda x: 0.5 + 2.0 * x + 3.0 * x * x), 1.2, 100.0)
    assert fit == pytest.approx([0.5, 2.0, 3.0], abs=0.02)


def test_track_fit_needs_edges():
    table = track_table(lambda x: 0.5)
    table["p1e"] = [0.0] * len(table["p1e"])
    with pytest.raises(blocks.BlockError):
        blocks.track_fit(table, 1.2, 100.0)


def test_aperture_and_offset_known_answer():
    aperture, offset = blocks.aperture_and_offset(track_table(lambda x: 0.0, 0.5, 2e-4), 1.2, 100.0)
    assert aperture == pytest.approx(0.5, abs=0.01)
    assert offset == pytest.approx(2e-4, abs=1e-6)
    late, negative = blocks.aperture_and_offset(track_table(lambda x: 0.0, -0.3, -1e-4), 1.2, 100.0)
    assert late == pytest.approx(-0.3, abs=0.01)
    assert negative == pytest.approx(-1e-4, abs=1e-6)


def test_aperture_needs_a_sample_on_the_plates():
    with pytest.raises(blocks.BlockError):
        blocks.aperture_and_offset(track_table(lambda x: 0.0, k=0.0), 1.2, 100.0)


def test_quadratic_degenerate():
    with pytest.raises(blocks.BlockError):
        blocks.quadratic([(1.0, 2.0), (1.0, 3.0), (1.0, 4.0)])


# thresholds

def subadc_table(levels, vdd=1.2, period=100.0):
    """Decisions of comparators with the given thresholds on the subadc deck's staircase."""
    table = {"time": []} | {f"th{k}": [] for k in range(6)}
    for k in range(blocks.THRESHOLD_CYCLES + 1):
        level = blocks.THRESHOLD_START + k * blocks.THRESHOLD_STEP
        for t in (k + 0.5, k + 1.0, k + 1.49):
            table["time"].append(t * period * 1e-9)
            for index, threshold in enumerate(levels):
                table[f"th{index}"].append(vdd if level > threshold else 0.0)
    return table


def test_thresholds_known_answer():
    levels = [-0.251, -0.149, -0.0505, 0.0522, 0.150, 0.2499]
    fractions = blocks.thresholds(subadc_table(levels), 1.2, 100.0)
    for fraction, level in zip(fractions, levels):
        assert fraction * residue.VREF == pytest.approx(level, abs=blocks.THRESHOLD_STEP / 2)


def test_threshold_on_the_wrong_tap_is_read():
    levels = [-0.25, -0.15, -0.05, 0.15, 0.15, 0.25]
    fractions = blocks.thresholds(subadc_table(levels), 1.2, 100.0)
    assert fractions[3] * residue.VREF == pytest.approx(0.15, abs=0.004)


def test_threshold_beyond_the_range_fails():
    with pytest.raises(blocks.BlockError):
        blocks.thresholds(subadc_table([-0.25, -0.15, -0.05, 0.05, 0.15, 0.40]), 1.2, 100.0)


def test_ramp_thresholds():
    records = []
    for k in range(100):
        vin = -0.39 + 0.78 * k / 99
        records.append((vin, sum(vin > t for t in [-0.25, -0.15, -0.05, 0.05, 0.15, 0.25]) - 3, 0.0))
    fractions = blocks.ramp_thresholds(records)
    assert [f * residue.VREF for f in fractions] == pytest.approx([-0.25, -0.15, -0.05, 0.05, 0.15, 0.25],
                                                                   abs=0.0045)
    # a decision out of order (code 0 above an input decided as 1)
    garbled = [(vin, 0 if code == 1 and vin > 0.1 else code, r) for vin, code, r in records]
    with pytest.raises(blocks.BlockError):
        blocks.ramp_thresholds(garbled)


# comparison with the transistors

def test_model_error_pct():
    assert blocks.model_error_pct([0.1, 0.2], [0.1, 0.2008]) == pytest.approx(0.1)
    assert blocks.model_error_pct([0.1, 0.2], [0.1004, 0.2]) == pytest.approx(0.05)
    assert blocks.model_error_pct([0.1004, 0.2], [0.1, 0.2]) == pytest.approx(0.05)
    assert blocks.model_error_pct([0.1, 0.2], [0.1016, 0.2008]) == pytest.approx(0.2)
    with pytest.raises(blocks.BlockError):
        blocks.model_error_pct([0.1, 0.2], [0.1])
    with pytest.raises(blocks.BlockError):
        blocks.model_error_pct([], [])


def test_replay_residues():
    output = "cycle 0 0.1 0.2\ncycle 1 0.3 -0.1\ncycles 2\n"
    assert blocks.replay_residues(output, 2) == [(0.1, 0.2), (0.3, -0.1)]
    with pytest.raises(blocks.BlockError):
        blocks.replay_residues("cycle 0 0.1 0.2\ncycles 2\n", 2)
    with pytest.raises(blocks.BlockError):
        blocks.replay_residues("cycle 0 0.1 x\ncycle 1 0.3 -0.1\ncycles 2\n", 2)
    with pytest.raises(blocks.BlockError):
        blocks.replay_residues("cycle 0 0.1 0.2\ncycle 1 0.3 -0.1\n", 2)


def test_levels_text_order():
    assert blocks.levels_text([True, False, False], [False, False, True]) == "0 0 1 1 0 0"


def test_element_levels_from_a_record():
    vdd = 1.2
    table = {"time": [0, 1e-9, 2e-9, 3e-9, 4e-9, 5e-9], "p1e": [vdd, 0, 0, vdd, 0, 0],
             "p2e": [0, vdd, 0, 0, vdd, 0],
             "pos0": [0, vdd, vdd, 0, 0, 0], "pos1": [0] * 6, "pos2": [0, 0, 0, vdd, vdd, vdd],
             "neg0": [0] * 6, "neg1": [vdd] * 6, "neg2": [0] * 6}
    levels = residue.element_levels(table, vdd)
    assert levels == [([True, False, False], [False, True, False]), ([False, False, True], [False, True, False])]
    table["pos1"] = [vdd] * 6
    with pytest.raises(residue.RecordError):
        residue.element_levels(table, vdd)


def test_parameters_file_rejects_a_missing_number(tmp_path):
    blocks.write_parameters(tmp_path / "p.txt", {"a": 1.0})
    assert (tmp_path / "p.txt").read_text() == "a 1.000000000e+00\n"
    with pytest.raises(blocks.BlockError):
        blocks.write_parameters(tmp_path / "p.txt", {"a": float("nan")})


# spurs

THRESHOLDS = [-0.25, -0.15, -0.05, 0.05, 0.15, 0.25]


def staircase(samples, signal_bin, amplitude, gain, steps):
    x = amplitude * numpy.sin(2 * numpy.pi * signal_bin * (numpy.arange(samples) + 0.5) / samples)
    return x * gain / 4 + sum(height * (x > level) for level, height in steps)


def test_closed_form_matches_a_staircase():
    steps = spurs.frozen_steps(THRESHOLDS, [0.998, 1.001, 1.001])
    measured = spurs.harmonic_dbc(staircase(4096, 13, 0.39, 3.99, steps), 13)
    assert spurs.closed_form_hd3_dbc(0.39, 3.99, steps) == pytest.approx(measured, abs=0.05)
    # twice the element errors is 6 dB more
    doubled = spurs.frozen_steps(THRESHOLDS, [0.996, 1.002, 1.002])
    assert spurs.closed_form_hd3_dbc(0.39, 3.99, doubled) == pytest.approx(measured + 6.02, abs=0.05)


def test_frozen_steps_order_and_sign():
    steps = spurs.frozen_steps(THRESHOLDS, [0.9, 1.0, 1.1])
    # element 0 switches at the innermost thresholds, and a small DAC gain leaves a positive step
    assert steps[0] == (-0.05, pytest.approx(0.01))
    assert steps[1] == (0.05, pytest.approx(0.01))
    assert steps[4] == (-0.25, pytest.approx(-0.01))
    with pytest.raises(spurs.SpurError):
        spurs.frozen_steps(list(reversed(THRESHOLDS)), [1, 1, 1])
    with pytest.raises(spurs.SpurError):
        spurs.frozen_steps(THRESHOLDS[:5], [1, 1, 1])


def test_harmonic_and_sfdr_known_answer():
    n = numpy.arange(1024)
    record = numpy.sin(2 * numpy.pi * 7 * n / 1024) + 0.001 * numpy.sin(2 * numpy.pi * 21 * n / 1024) \
        + 0.002 * numpy.sin(2 * numpy.pi * 40 * n / 1024)
    assert spurs.harmonic_dbc(record, 7) == pytest.approx(-60.0, abs=0.01)
    assert spurs.sfdr_db(record, 7) == pytest.approx(53.98, abs=0.01)
    with pytest.raises(spurs.SpurError):
        spurs.harmonic_dbc(record, 40)
    with pytest.raises(spurs.SpurError):
        spurs.harmonic_dbc(record, 8)
    with pytest.raises(spurs.SpurError):
        spurs.spectrum_db([0.0, float("nan")] * 8)


def test_rebuilt_saturates_the_back_end():
    assert spurs.rebuilt([1, -3], [0.1, -0.6]) == pytest.approx([0.125, -0.4])
    with pytest.raises(spurs.SpurError):
        spurs.rebuilt([1], [0.1, 0.2])


def test_median():
    assert spurs.median([3.0, 1.0, 2.0]) == 2.0
    assert spurs.median([4.0, 1.0, 2.0, 3.0]) == 2.5
    with pytest.raises(spurs.SpurError):
        spurs.median([])


# the model's own sub-ADC, in Icarus

@pytest.mark.skipif(shutil.which("iverilog") is None, reason="never skipped in CI, which installs Icarus")
def test_model_subadc_decisions(tmp_path):
    (tmp_path / "p.txt").write_text("".join(f"threshold{k} {t / 0.4}\n" for k, t in enumerate(
        [-0.25, -0.15, -0.05, 0.05, 0.15, 0.2])))
    bench = ROOT / "tests" / "cases" / "subadc_model_tb.sv"
    target = tmp_path / "subadc.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(target), str(ROOT / "model" / "params.sv"),
                    str(ROOT / "model" / "subadc.sv"), str(bench)], check=True)
    result = subprocess.run(["vvp", "-n", str(target), f"+geotrim_params={tmp_path / 'p.txt'}"],
                            capture_output=True, text=True, check=True)
    lines = dict(line.split() for line in result.stdout.splitlines() if line.startswith(("-", "0")))
    assert lines["-0.300"] == "000000"
    assert lines["0.000"] == "000111"
    assert lines["0.180"] == "011111"
    assert lines["0.210"] == "111111"
    missing = subprocess.run(["vvp", "-n", str(target)], capture_output=True, text=True)
    assert missing.returncode != 0 or "FATAL" in missing.stdout.upper()


def test_trimmed_code_follows_the_feedback_unit():
    values = dict(CAPACITANCES, c_summing=1e-12, dc_gain=1e12)
    # trim units of 0.2 fF per code step: 0.4 fF per code on the feedback capacitance
    assert blocks.trimmed_code(values) in (7, 8)
    larger = dict(values, c_feedback=values["c_feedback"] * 1.008)
    assert blocks.trimmed_code(larger) == pytest.approx(blocks.trimmed_code(values) - 4, abs=1)
    smaller = dict(values, c_feedback=values["c_feedback"] * 0.992)
    assert blocks.trimmed_code(smaller) == pytest.approx(blocks.trimmed_code(values) + 4, abs=1)


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="never skipped in CI, which installs Icarus")
def test_model_sampler_lag_aperture_and_stop(tmp_path):
    (tmp_path / "p.txt").write_text("track_tau0_ns 0.1\ntrack_tau1_ns_per_v 0\ntrack_tau2_ns_per_v2 0\n"
                                    "track_span_v 0.2\naperture_ns 0.3\n")
    target = tmp_path / "sampler.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(target), str(ROOT / "model" / "params.sv"),
                    str(ROOT / "model" / "sampler.sv"), str(ROOT / "tests" / "cases" / "sampler_model_tb.sv")],
                   check=True)
    result = subprocess.run(["vvp", "-n", str(target), f"+geotrim_params={tmp_path / 'p.txt'}"],
                            capture_output=True, text=True, check=True)
    (running, last), (stopped, final) = [tuple(map(float, line.split())) for line in result.stdout.splitlines()
                                         if line[:1].isdigit()]
    # on the ramp: the input at the edge (0.3 ns past the last update) less 10 mV/ns times tau
    # plus the aperture
    assert running == pytest.approx(last + 0.003 - 0.01 * 0.4, abs=1e-6)
    # stopped 2 ns before the edge: the lag has died away and the aperture sees no slope
    assert stopped == pytest.approx(final, abs=1e-6)


# model runs with a planted bug, each applied to a copy

def patched_copy(tmp_path, patch, source):
    """source (relative to the project) copied under tmp_path with tests/faults/PATCH applied."""
    target = tmp_path / "patched" / source
    target.parent.mkdir(parents=True, exist_ok=True)
    shutil.copy(ROOT / source, target)
    result = subprocess.run(["patch", "-p1", "--fuzz=0", "-d", str(tmp_path / "patched"), "-i",
                             str(ROOT / "tests" / "faults" / patch)], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return target


def grid_edges(tmp_path, sampler):
    """(edge in ns, held) of the grid case with the given sampler source."""
    (tmp_path / "p.txt").write_text("track_tau0_ns 0.1\ntrack_tau1_ns_per_v 0\ntrack_tau2_ns_per_v2 0\n"
                                    "track_span_v 0.2\naperture_ns 0.3\n")
    target = tmp_path / "grid.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(target), str(ROOT / "model" / "params.sv"), str(sampler),
                    str(ROOT / "tests" / "cases" / "sampler_grid_tb.sv")], check=True)
    result = subprocess.run(["vvp", "-n", str(target), f"+geotrim_params={tmp_path / 'p.txt'}"],
                            capture_output=True, text=True, check=True)
    edges = [tuple(map(float, line.split()[1:])) for line in result.stdout.splitlines() if line.startswith("edge")]
    assert len(edges) == 64
    return edges


def lagged_sine_errors(edges, tau_ns=0.1, aperture_ns=0.3):
    """Held less a 0.2 V, 4.84 MHz sine through a first-order lag, taken the aperture early."""
    omega = 2 * math.pi * 4.84e-3
    gain = 1 / math.hypot(1, omega * tau_ns)
    return [held - 0.6 - 0.2 * gain * math.sin(omega * (edge - aperture_ns) - math.atan(omega * tau_ns))
            for edge, held in edges]


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="never skipped in CI, which installs Icarus")
def test_model_sampler_with_updates_on_the_clock_grid(tmp_path):
    errors = lagged_sine_errors(grid_edges(tmp_path, ROOT / "model" / "sampler.sv"))
    # the piecewise-linear input leaves under 10 uV; a dropped slope costs up to 1.6 mV
    assert max(abs(error) for error in errors) < 20e-6
    # the same record read against twice the aperture, or a late one, is far off
    assert max(abs(error) for error in lagged_sine_errors(grid_edges(tmp_path, ROOT / "model" / "sampler.sv"),
                                                          aperture_ns=0.6)) > 1e-3
    assert max(abs(error) for error in lagged_sine_errors(grid_edges(tmp_path, ROOT / "model" / "sampler.sv"),
                                                          aperture_ns=-0.3)) > 1e-3


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="never skipped in CI, which installs Icarus")
def test_exact_interval_compare_drops_the_slope_on_the_grid(tmp_path):
    sampler = patched_copy(tmp_path, "sampler_exact_interval.patch", "model/sampler.sv")
    errors = lagged_sine_errors(grid_edges(tmp_path, sampler))
    assert sum(abs(error) > 0.2e-3 for error in errors) >= 10


def bench_module():
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model" / "run.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def model_values():
    """A whole parameter set of the stage model with round numbers."""
    values = dict(CAPACITANCES, c_summing=1.7e-12, dc_gain=5000.0, loop_tau_ns=3.0, slew_v_per_ns=0.4,
                  clip_v=1.0, offset_v=0.0, track_tau0_ns=0.05, track_tau1_ns_per_v=0.0,
                  track_tau2_ns_per_v2=0.0, track_span_v=0.2, aperture_ns=0.3)
    values.update({f"threshold{k}": level / 0.4 for k, level in enumerate(THRESHOLDS)})
    return values


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="never skipped in CI, which installs Icarus")
def test_model_bench_runs_with_its_reset(tmp_path):
    bench = bench_module()
    for freeze in (True, False):
        rebuilt = bench.model_run(tmp_path, f"run{int(freeze)}", model_values(), 64, 3, freeze, 7)
        assert len(rebuilt) == 64
        assert max(rebuilt) == pytest.approx(0.39, abs=0.002)
        assert min(rebuilt) == pytest.approx(-0.39, abs=0.002)


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="never skipped in CI, which installs Icarus")
def test_model_bench_without_reset_fails(tmp_path):
    bench = bench_module()
    testbench = patched_copy(tmp_path, "spur_tb_no_reset.patch", "benches/model/spur_tb.sv")
    for freeze in (True, False):
        with pytest.raises(blocks.BlockError, match="unknown scrambler state"):
            bench.model_run(tmp_path, f"run{int(freeze)}", model_values(), 64, 3, freeze, 7, testbench=testbench)


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="never skipped in CI, which installs Icarus")
def test_model_bench_catches_a_missing_order(tmp_path, monkeypatch):
    bench = bench_module()
    monkeypatch.setattr(blocks, "SCRAMBLER", patched_copy(tmp_path, "dem_scrambler_order_missing.patch",
                                                          "rtl/dem_scrambler.sv"))
    with pytest.raises(blocks.BlockError, match=r"orders \[3\] never occurred"):
        bench.model_run(tmp_path, "missing", model_values(), 64, 3, False, 7)


def test_order_check():
    check = bench_module().check_orders
    check("on", {k: 10 + k for k in range(6)}, False)
    check("off", {0: 64, 1: 0, 2: 0, 3: 0, 4: 0, 5: 0}, True)
    with pytest.raises(blocks.BlockError, match=r"orders \[4\] never"):
        check("on", {0: 12, 1: 9, 2: 11, 3: 20, 4: 0, 5: 12}, False)
    with pytest.raises(blocks.BlockError, match=r"orders \[0\] never"):
        check("on", {0: 0, 1: 9, 2: 11, 3: 20, 4: 12, 5: 12}, False)
    # a frozen run that applied another order, and one whose lines are cut short
    with pytest.raises(blocks.BlockError):
        check("off", {0: 0, 1: 0, 2: 0, 3: 0, 4: 0, 5: 64}, True)
    with pytest.raises(blocks.BlockError):
        check("off", {0: 60, 1: 4, 2: 0, 3: 0, 4: 0, 5: 0}, True)
    with pytest.raises(blocks.BlockError):
        check("on", {k: 10 for k in range(5)}, False)


# pooled draws

def test_pool_reads_the_bench_parameters(tmp_path):
    sys.path.insert(0, str(ROOT / "benches" / "model"))
    import pool
    blocks.write_parameters(tmp_path / "model_params.txt", dict(model_values(), unit_sigma=8.7e-4))
    values = pool.read_parameters(tmp_path / "model_params.txt")
    assert values["unit_sigma"] == pytest.approx(8.7e-4)
    assert values["c_trim3"] == pytest.approx(1.6e-15)
    with pytest.raises(blocks.BlockError):
        pool.read_parameters(tmp_path / "none.txt")
    (tmp_path / "model_params.txt").write_text("c_unit0 2e-13\nunit_sigma 8.7e-4 extra\n")
    with pytest.raises(blocks.BlockError):
        pool.read_parameters(tmp_path / "model_params.txt")
    (tmp_path / "model_params.txt").write_text("c_unit0 2e-13\n")
    with pytest.raises(blocks.BlockError):
        pool.read_parameters(tmp_path / "model_params.txt")


def test_draw_sets_follow_the_seed_and_sigma():
    bench = bench_module()
    values = model_values()
    first = bench.draw_sets(values, 1e-3, 400)
    assert bench.draw_sets(values, 1e-3, 40) == first[:40]
    errors = [drawn["c_unit1"] / values["c_unit1"] - 1 for drawn in first]
    spread = math.sqrt(sum(error * error for error in errors) / len(errors))
    # p and n drawn apart and averaged: sigma over the square root of two
    assert spread == pytest.approx(1e-3 / math.sqrt(2), rel=0.15)
    assert all(drawn["c_trim0"] == values["c_trim0"] for drawn in first)


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="never skipped in CI, which installs Icarus")
def test_pool_runs_and_writes_each_draw(tmp_path, capsys):
    sys.path.insert(0, str(ROOT / "benches" / "model"))
    import pool
    blocks.write_parameters(tmp_path / "model_params.txt", dict(model_values(), unit_sigma=8.7e-4))
    pool.main([str(tmp_path), "--draws", "2", "--folder", str(tmp_path / "pool"), "--jobs", "1"])
    rows = (tmp_path / "pool" / "gains.csv").read_text().splitlines()
    assert rows[0] == "draw,code,sfdr_gain_db" and len(rows) == 3
    assert "draws = 2" in capsys.readouterr().out
    with pytest.raises(SystemExit):
        pool.main([str(tmp_path / "none"), "--draws", "2", "--folder", str(tmp_path / "pool")])
