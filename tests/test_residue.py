"""Known answers for the residue measurements of the stage benches."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import residue  # noqa: E402

THRESHOLDS = [-0.25, -0.15, -0.05, 0.05, 0.15, 0.25]


def ideal(vin, thresholds=THRESHOLDS, gain=4.0):
    code = sum(vin > level for level in thresholds) - 3
    return code, gain * vin - code * residue.VREF


def ramp(thresholds=THRESHOLDS, gain=4.0, cycles=100, span=0.39):
    records = []
    for k in range(cycles):
        vin = -span + 2 * span * k / (cycles - 1)
        code, r = ideal(vin, thresholds, gain)
        records.append((vin, code, r))
    return records


# reconstruction

def test_clean_ramp_rebuilds_exactly():
    assert residue.ramp_error_pct(ramp()) < 1e-9


def test_gain_error_of_one_percent():
    # 1 % on a residue of at most 0.36 V is 0.9 mV at the input, 0.1125 % of 0.8 V
    records = [(vin, code, 1.01 * r) for vin, code, r in ramp()]
    assert residue.ramp_error_pct(records) == pytest.approx(0.1125, rel=0.01)


def test_residue_of_wrong_sign_is_caught():
    records = [(vin, code, -r) for vin, code, r in ramp()]
    assert residue.ramp_error_pct(records) > 10


def test_worst_cycle_found_in_either_order():
    records = ramp()
    first = [(records[0][0] + 0.001, records[0][1], records[0][2])] + records[1:]
    last = records[:-1] + [(records[-1][0] - 0.002, records[-1][1], records[-1][2])]
    assert residue.ramp_error_pct(first) == pytest.approx(0.125, rel=1e-6)
    assert residue.ramp_error_pct(last) == pytest.approx(0.25, rel=1e-6)
    assert residue.ramp_error_pct(last[::-1]) == pytest.approx(0.25, rel=1e-6)


# residue peak (design review F3)

def test_clean_ramp_peaks_near_ninety():
    assert residue.residue_peak_pct(ramp()) == pytest.approx(90, abs=0.5)


@pytest.mark.parametrize("index, shift", [(5, 0.06), (0, -0.06), (3, 0.06)])
def test_threshold_moved_sixty_millivolts_leaves_the_range(index, shift):
    moved = list(THRESHOLDS)
    moved[index] += shift
    assert residue.residue_peak_pct(ramp(moved, cycles=400)) > 100


def test_empty_record_fails():
    with pytest.raises(residue.RecordError):
        residue.residue_peak_pct([])
    with pytest.raises(residue.RecordError):
        residue.ramp_error_pct([])


# gain error from the jumps

def jump_points(dac_gain, gain=4.0, step=0.02):
    points = []
    for level in THRESHOLDS[3:]:
        below, above = level - step, level + step
        code = sum(below > t for t in THRESHOLDS) - 3
        points.append(((below, gain * below - code * residue.VREF * dac_gain),
                       (above, gain * above - (code + 1) * residue.VREF * dac_gain)))
    return points


@pytest.mark.parametrize("dac_gain, expected", [(1.0, 0.0), (1.005, 0.5), (0.997, -0.3)])
def test_jump_sum_gives_the_gain_error(dac_gain, expected):
    assert residue.jump_gain_error_pct(jump_points(dac_gain), 4.0) == pytest.approx(expected, abs=1e-6)


def test_jump_sum_adds_the_input_share_back_at_the_measured_gain():
    points = jump_points(1.0, gain=3.96)
    assert residue.jump_gain_error_pct(points, 3.96) == pytest.approx(0.0, abs=1e-9)
    # the ideal gain of 4 would read 10 (4 - G) % high, +0.4 % here
    assert residue.jump_gain_error_pct(points, 4.0) == pytest.approx(0.4, abs=1e-9)


@pytest.mark.parametrize("gain, dac_gain, expected", [(3.98, 1.003, 0.3), (4.03, 0.996, -0.4)])
def test_jump_sum_with_gain_and_steps_both_off(gain, dac_gain, expected):
    points = jump_points(dac_gain, gain=gain)
    assert residue.jump_gain_error_pct(points, gain) == pytest.approx(expected, abs=1e-9)


def test_absurd_signal_gain_fails():
    for gain in (2.0, float("nan"), 8.0):
        with pytest.raises(residue.RecordError):
            residue.jump_gain_error_pct(jump_points(1.0), gain)


def trim_records(gain, dac_gain=1.0, offset=0.001):
    inputs = [level + sign * 0.02 for level in THRESHOLDS[3:] for sign in (-1, 1)]
    records = []
    for vin in inputs:
        code = sum(vin > t for t in THRESHOLDS) - 3
        records.append((vin, code, gain * vin - code * residue.VREF * dac_gain + offset))
    return records


@pytest.mark.parametrize("gain", [3.96, 3.9905, 4.02])
def test_signal_gain_is_fitted_within_codes(gain):
    assert residue.signal_gain(trim_records(gain, dac_gain=1.004)) == pytest.approx(gain, abs=1e-9)


def test_signal_gain_needs_two_inputs_in_one_code():
    records = trim_records(3.99)
    with pytest.raises(residue.RecordError):
        residue.signal_gain([records[0], records[1], records[3], records[5]])
    with pytest.raises(residue.RecordError):
        residue.signal_gain([])


def test_trim_step_from_two_codes():
    # code 8 reads -0.27 %, code 7 reads -0.07 %: 0.2 % per code, whichever run comes first
    assert residue.trim_step_pct(-0.27, 8, -0.07, 7) == pytest.approx(0.2)
    assert residue.trim_step_pct(-0.07, 7, -0.27, 8) == pytest.approx(0.2)
    assert residue.trim_step_pct(0.5, 8, 0.1, 10) == pytest.approx(0.2)
    with pytest.raises(residue.RecordError):
        residue.trim_step_pct(0.1, 8, 0.1, 8)


def test_jump_points_in_wrong_order_fail():
    points = jump_points(1.0)
    points[1] = (points[1][1], points[1][0])
    with pytest.raises(residue.RecordError):
        residue.jump_gain_error_pct(points, 4.0)
    with pytest.raises(residue.RecordError):
        residue.jump_gain_error_pct(points[:2], 4.0)


# trim code

@pytest.mark.parametrize("error, code", [(-0.2019, 7), (0.41, 10), (-0.09, 8), (0.11, 9), (-5.0, 0), (5.0, 15)])
def test_trim_code_moves_against_the_error(error, code):
    assert residue.trim_code(error, 8, 0.2) == code


def test_trim_code_of_garbled_error_fails():
    with pytest.raises(residue.RecordError):
        residue.trim_code(float("nan"), 8, 0.2)


def test_trim_code_with_a_measured_step():
    # -0.3 % at code 8 with 0.15 % per code is two codes down; with 0.3 % per code, one
    assert residue.trim_code(-0.3, 8, 0.15) == 6
    assert residue.trim_code(-0.3, 8, 0.3) == 7
    for step in (0.0, -0.2, float("nan")):
        with pytest.raises(residue.RecordError):
            residue.trim_code(-0.3, 8, step)


# records and edges

def synthetic_table(path, vdd=1.2, cycles=4):
    """Sampling edge at 44.75 ns and read edge at 94.75 ns of each 100 ns cycle, 0.5 ns points.

    The input moves by 1 mV a ns and the residue changes at 70 ns, so reading either at the
    wrong edge gives another answer.
    """
    rows = []
    for step in range(cycles * 200 + 1):
        t = step * 0.5e-9
        phase = (step * 0.5) % 100
        vin = -0.1 + 1e6 * t
        cycle = int(step * 0.5 // 100)
        code = [2, -1, 3, -3][cycle % 4]
        r = 0.1 * (cycle + 1) if phase >= 70 else -0.3
        p1e = vdd if phase < 45 else 0.0
        p2e = vdd if 52 <= phase < 95 else 0.0
        bits = [(code & 7) >> k & 1 for k in range(3)]
        drives = [vdd * (cycle % 2)] * 6
        rows.append([t, 0.6 + vin / 2, 0.6 - vin / 2, 0.6 + r / 2, 0.6 - r / 2, p1e, p2e]
                    + [vdd * bit for bit in bits] + drives)
    names = ["time", "vinp_src", "vinn_src", "outp", "outn", "xstage.p1e", "xstage.p2e", "code0", "code1", "code2",
             "pos0", "pos1", "pos2", "neg0", "neg1", "neg2"]
    path.write_text(" ".join(names) + "\n" + "".join(" ".join(f"{v:.9e}" for v in row) + "\n" for row in rows))
    return names


def test_cycles_read_each_value_at_its_own_edge(tmp_path):
    names = synthetic_table(tmp_path / "ramp.dat")
    table = residue.read_table(tmp_path / "ramp.dat", names)
    table["p1e"], table["p2e"] = table.pop("xstage.p1e"), table.pop("xstage.p2e")
    records = residue.cycles(table, 1.2)
    assert len(records) == 4
    for k, (vin, code, r) in enumerate(records):
        assert vin == pytest.approx(-0.1 + 1e6 * (k * 100 + 44.75) * 1e-9, abs=2e-6)
        assert code == [2, -1, 3, -3][k]
        assert r == pytest.approx(0.1 * (k + 1), abs=1e-9)


def test_start_skips_early_cycles(tmp_path):
    names = synthetic_table(tmp_path / "ramp.dat")
    table = residue.read_table(tmp_path / "ramp.dat", names)
    table["p1e"], table["p2e"] = table.pop("xstage.p1e"), table.pop("xstage.p2e")
    assert [code for _, code, _ in residue.cycles(table, 1.2, start=150e-9)] == [3, -3]


def test_code_minus_four_is_garbled():
    with pytest.raises(residue.RecordError):
        residue.code_value([False, False, True])
    assert residue.code_value([True, True, True]) == -1
    assert residue.code_value([True, True, False]) == 3


def test_missing_column_fails(tmp_path):
    names = synthetic_table(tmp_path / "ramp.dat")
    with pytest.raises(residue.RecordError):
        residue.read_table(tmp_path / "ramp.dat", names + ["p2d"])


def test_garbled_number_fails(tmp_path):
    synthetic_table(tmp_path / "ramp.dat")
    lines = (tmp_path / "ramp.dat").read_text().splitlines()
    fields = lines[7].split()
    fields[3] = "nan"
    lines[7] = " ".join(fields)
    (tmp_path / "bad.dat").write_text("\n".join(lines) + "\n")
    with pytest.raises(residue.RecordError):
        residue.read_table(tmp_path / "bad.dat", ["time"])
    lines[7] = " ".join(fields[:-1])
    (tmp_path / "short.dat").write_text("\n".join(lines) + "\n")
    with pytest.raises(residue.RecordError):
        residue.read_table(tmp_path / "short.dat", ["time"])


def test_missing_file_fails(tmp_path):
    with pytest.raises(residue.RecordError):
        residue.read_table(tmp_path / "none.dat", ["time"])


def test_sample_outside_record_fails():
    with pytest.raises(residue.RecordError):
        residue.sample([0.0, 1.0], [0.0, 1.0], 2.0)
    assert residue.sample([0.0, 1.0, 3.0], [0.0, 1.0, 5.0], 2.0) == pytest.approx(3.0)


def test_crossings_keep_their_direction():
    time = [0, 1, 2, 3, 4]
    values = [0, 1, 0, 1, 0]
    assert residue.crossings(time, values, 0.5, True) == pytest.approx([1.5, 3.5])
    assert residue.crossings(time, values, 0.5, False) == pytest.approx([0.5, 2.5])


# output common mode at the read instants

def common_mode_table(levels, vdd=1.2, period=100e-9, points=40):
    """Clean phases with the output common mode at levels[k] through cycle k, and 0.1 V differential."""
    table = {name: [] for name in ["time", "p1e", "p2e", "outp", "outn"]}
    for k, level in enumerate(levels):
        for j in range(points):
            phase = j / points
            table["time"].append((k + phase) * period)
            table["p1e"].append(vdd if phase < 0.45 else 0.0)
            table["p2e"].append(vdd if 0.5 <= phase < 0.95 else 0.0)
            table["outp"].append(level + 0.05)
            table["outn"].append(level - 0.05)
    return table


def test_common_mode_read_at_each_p2e_fall():
    values = residue.read_common_modes(common_mode_table([0.5, 0.61, 0.595, 0.6]), 1.2)
    assert values == pytest.approx([0.5, 0.61, 0.595, 0.6])
    assert residue.common_mode_error_mv(values) == pytest.approx(100.0)


def test_common_mode_start_skips_the_warm_up():
    values = residue.read_common_modes(common_mode_table([0.5, 0.61, 0.595, 0.6]), 1.2, start=100e-9)
    assert values == pytest.approx([0.61, 0.595, 0.6])
    assert residue.check_common_mode(values) == pytest.approx(10.0)


@pytest.mark.parametrize("values", [[0.6, 0.579, 0.61], [0.61, 0.579, 0.6], [0.6, 0.621, 0.59]])
def test_common_mode_off_by_21_mv_fails_in_either_order(values):
    assert residue.common_mode_error_mv(values) == pytest.approx(21.0)
    with pytest.raises(residue.RecordError):
        residue.check_common_mode(values)


def test_common_mode_of_no_cycles_fails():
    with pytest.raises(residue.RecordError):
        residue.check_common_mode([])
