"""Known answers for the production trim: readings, search, noise, check and the known-error netlist."""

import importlib.util
import json
import math
import random
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
# the project's root first, because benches/stage/trim.py would hide the trim package
sys.path.insert(0, str(ROOT))

from trim import cells, check, folder, procedure, run  # noqa: E402
from trim.procedure import TrimError, residue  # noqa: E402

spec = importlib.util.spec_from_file_location("array_gain_error", ROOT / "tests" / "cases" / "array_gain_error.py")
generator = importlib.util.module_from_spec(spec)
spec.loader.exec_module(generator)

STAGE_THRESHOLDS = [-0.25, -0.15, -0.05, 0.05, 0.15, 0.25]


# a stage whose jump sum reads error_at(code), in place of the simulator

def waveform(source):
    """Value at t_ns of a dc or pwl source line as the stage benches write them."""
    if " dc " in source:
        value = float(source.split(" dc ")[1])
        return lambda t_ns: value
    fields = source.split("pwl(")[1].rstrip(")").split()
    points = [(float(time.rstrip("n")), float(value)) for time, value in zip(fields[::2], fields[1::2])]

    def value_at(t_ns):
        return [value for time, value in points if time <= t_ns][-1]
    return value_at


class FakeRun:
    """Writes no deck; each table holds ideal cycles of a stage with a known gain error per trim code.

    The trim code of a cycle is read from the trim sources at the cycle's start, where the logic
    registers it.
    """

    fs_mhz = 10.0

    def __init__(self, error_at, gain=3.9905, thresholds=STAGE_THRESHOLDS, vdd=1.2):
        self.error_at = error_at
        self.gain = gain
        self.thresholds = thresholds
        self.vdd = vdd
        self.decks = {}

    def header_at(self, vdd, temp):
        return f"header at {vdd} V and {temp} C"

    def deck(self, name, title, sources, tstop_ns, step_ns, measures=(), options="", header=None,
             max_step_ns=None):
        self.decks[name] = (title, header, sources, tstop_ns)
        self.max_steps = getattr(self, "max_steps", {})
        self.max_steps[name] = max_step_ns
        return name

    def simulate(self, deck):
        return ""

    def table(self, name):
        _, _, sources, tstop = self.decks[name]
        positive = waveform(sources[0])
        bits = [waveform(source) for source in sources if source.startswith("Vtrim")]
        period = 100.0

        table = {name: [] for name in ["time", "vinp_src", "vinn_src", "outp", "outn", "p1e", "p2e",
                                       "code0", "code1", "code2"]}
        for cycle in range(int(tstop // period)):
            vin = 2 * (positive(cycle * period + 40) - 0.6)
            trim = sum(1 << bit for bit, level in enumerate(bits) if level(cycle * period + 1) > self.vdd / 2)
            error = self.error_at(trim)
            code = sum(vin > level for level in self.thresholds) - 3
            r = self.gain * vin - code * residue.VREF * (1 + error / 100) + 0.002
            for point in range(40):
                phase = point * 2.5
                table["time"].append((cycle * period + phase) * 1e-9)
                table["vinp_src"].append(0.6 + vin / 2)
                table["vinn_src"].append(0.6 - vin / 2)
                table["outp"].append(0.6 + r / 2)
                table["outn"].append(0.6 - r / 2)
                table["p1e"].append(self.vdd if phase < 45 else 0.0)
                table["p2e"].append(self.vdd if 52 <= phase < 95 else 0.0)
                for bit in range(3):
                    table[f"code{bit}"].append(self.vdd * ((code & 7) >> bit & 1))
        return table


def linear(error_at_start, step, start=8):
    return lambda code: error_at_start - (code - start) * step


def test_first_run_reads_three_codes_at_27_c_and_ends_on_a_straddle():
    fake = FakeRun(linear(-0.2617, 0.2052))
    found = procedure.search(fake)
    title, header, _, tstop = fake.decks["search"]
    assert title == "trim jumps at codes 8 7 6, 1 cycle per input"
    assert header == "header at 1.2 V and 27 C"
    assert tstop == pytest.approx((procedure.WARMUP + 18) * 100 + 5)
    assert list(fake.decks) == ["search"] and found.runs == 1
    assert found.error_pct == pytest.approx(-0.2617, abs=1e-6)
    assert found.second_pct == pytest.approx(-0.0565, abs=1e-6)
    assert found.step_pct == pytest.approx(0.2052, abs=1e-6)
    assert found.errors[6] == pytest.approx(0.1487, abs=1e-6)
    assert found.gain == pytest.approx(3.9905, abs=1e-9)
    assert found.code == 7


@pytest.mark.parametrize("before, step, second, code", [(0.7458, 0.2073, [12, 11], 12), (-1.3, 0.19, [1, 2], 1),
                                                        (0.62, 0.2, [11, 12], 11), (2.0, 0.2, [15, 14], 15)])
def test_search_reads_the_predicted_code_and_its_neighbour_towards_zero(before, step, second, code):
    fake = FakeRun(linear(before, step))
    found = procedure.search(fake)
    assert list(fake.decks) == ["search", "search2"] and found.runs == 2
    assert fake.decks["search2"][0] == f"trim jumps at codes {second[0]} {second[1]}, 1 cycle per input"
    assert fake.decks["search2"][1] == "header at 1.2 V and 27 C"
    for number in second:
        assert found.errors[number] == pytest.approx(linear(before, step)(number), abs=1e-6)
    assert found.code == code


def test_cycles_per_input_are_averaged_in_one_deck():
    fake = FakeRun(linear(0.7458, 0.2073))
    [(error, gain)], common_mode = procedure.measure(fake, "check", [12], 1.2, None, cycles=3)
    title, header, _, tstop = fake.decks["check"]
    assert title == "trim jumps at code 12, 3 cycles per input" and header is None
    assert tstop == pytest.approx((procedure.WARMUP + 18) * 100 + 5)
    assert error == pytest.approx(0.7458 - 4 * 0.2073, abs=1e-6)
    assert gain == pytest.approx(3.9905, abs=1e-9)
    assert common_mode == pytest.approx(0.0, abs=1e-9)


def test_gain_error_at_one_code():
    fake = FakeRun(linear(-0.2617, 0.2052))
    error, _ = procedure.gain_error(fake, "gain", 7, 1.14)
    assert error == pytest.approx(-0.0565, abs=1e-6)
    assert "code 7," in fake.decks["gain"][0]


def test_short_or_unreadable_record_stops_the_search(tmp_path):
    fake = FakeRun(linear(-0.26, 0.2))
    whole = fake.table
    fake.table = lambda name: {column: values[:-40] for column, values in whole(name).items()}
    with pytest.raises(TrimError, match="cycles"):
        procedure.search(fake)
    fake.table = lambda name: residue.read_table(tmp_path / "none.dat", ["time"])
    with pytest.raises(TrimError, match="none.dat"):
        procedure.search(fake)


def test_threshold_beyond_the_offset_stops_the_search():
    moved = list(STAGE_THRESHOLDS)
    moved[4] += 0.03
    with pytest.raises(TrimError):
        procedure.search(FakeRun(linear(-0.26, 0.2), thresholds=moved))


# readings from records

def records_of(errors, cycles=1, noise=None, gain=3.99):
    records = []
    for error in errors:
        for vin in procedure.group_inputs(cycles):
            decision = sum(vin > level for level in procedure.THRESHOLDS)
            r = gain * (1 + error / 100) * vin - decision * residue.VREF * (1 + error / 100) + 0.002
            records.append((vin, decision, r + (noise() if noise else 0.0)))
    return records


def test_readings_average_each_input():
    records = records_of([0.3, -0.1], cycles=4)
    # opposite offsets on the repeats of one input cancel in the average
    records = [(vin, decision, r + (1e-3 if k % 2 else -1e-3)) for k, (vin, decision, r) in enumerate(records)]
    [(first, _), (second, _)] = procedure.readings(records, [8, 9], cycles=4)
    assert first == pytest.approx(0.3, abs=1e-9)
    assert second == pytest.approx(-0.1, abs=1e-9)
    assert [vin for vin, _, _ in records[:8]] == pytest.approx([0.03] * 4 + [0.07] * 4)


def test_short_or_garbled_records_fail():
    records = records_of([0.3], cycles=2)
    with pytest.raises(TrimError):
        procedure.readings(records[:-1], [8], cycles=2)
    with pytest.raises(TrimError):
        procedure.readings(records, [8, 7], cycles=2)
    with pytest.raises(TrimError):
        procedure.readings(records, [8], cycles=0)
    flipped = list(records)
    flipped[1] = (flipped[1][0], flipped[1][1] + 1, flipped[1][2])
    with pytest.raises(TrimError):
        procedure.readings(flipped, [8], cycles=2)
    void = list(records)
    void[5] = (void[5][0], void[5][1], math.nan)
    with pytest.raises(TrimError):
        procedure.readings(void, [8], cycles=2)


# code choice

@pytest.mark.parametrize("errors, code", [
    ({7: 0.05, 8: -0.15}, 7), ({8: -0.15, 7: 0.05}, 7),
    ({7: 0.15, 8: -0.05}, 8), ({8: -0.05, 7: 0.15}, 8),
    ({6: 0.25, 7: 0.1, 8: -0.1}, 7), ({6: 0.2, 7: 0.0, 8: -0.2}, 7),
    ({6: 0.35, 7: 0.15, 8: -0.05}, 8), ({6: 0.05, 7: -0.15, 8: -0.35}, 6),
])
def test_straddle_picks_the_smaller_error_in_either_order(errors, code):
    assert procedure.settled(errors) == code


@pytest.mark.parametrize("errors, code", [
    ({6: 0.4, 7: 0.2, 8: 0.05}, None), ({6: -0.05, 7: -0.25, 8: -0.45}, None), ({7: 0.05, 9: -0.15}, None),
    ({14: 0.3, 15: 0.1}, 15), ({0: -0.1, 1: -0.3}, 0), ({15: 0.1}, None),
])
def test_no_straddle_waits_for_another_run_except_at_the_range_ends(errors, code):
    assert procedure.settled(errors) == code


@pytest.mark.parametrize("errors", [{7: -0.1, 8: 0.1}, {6: 0.1, 7: 0.2, 8: -0.1}, {7: 0.1, 8: 0.1}])
def test_error_that_does_not_fall_with_the_code_stops_the_search(errors):
    with pytest.raises(TrimError):
        procedure.settled(errors)


@pytest.mark.parametrize("errors, wanted", [
    ({6: 1.15, 7: 0.95, 8: 0.75}, [12, 11]), ({6: -0.9, 7: -1.1, 8: -1.3}, [2, 1]),
    ({6: 3.0, 7: 2.8, 8: 2.6}, [15, 14]), ({6: -2.4, 7: -2.6, 8: -2.8}, [0, 1]),
    ({6: 1.15, 7: 0.95, 8: 0.75, 11: 0.15, 12: 0.1}, [13]),
])
def test_next_run_reads_the_predicted_code_and_its_neighbour_towards_zero(errors, wanted):
    assert procedure.next_codes(errors) == wanted


def test_step_at_or_below_zero_stops_the_search():
    with pytest.raises(TrimError):
        procedure.next_codes({6: 0.2, 7: 0.2, 8: 0.2})
    with pytest.raises(TrimError):
        procedure.next_codes({8: 0.2})


def test_search_past_its_runs_fails():
    stage = Stage(0.74)
    with pytest.raises(TrimError, match="after 1 runs"):
        procedure.find(stage.reader(1), rounds=1)
    with pytest.raises(TrimError):
        procedure.find(stage.reader(1), first=(8, 9))


# a stage with binary trim bits and gaussian residue noise

class Stage:
    """Records of a stage whose trim bits remove weights[bit] % of gain error each."""

    def __init__(self, before, weights=(0.2, 0.4, 0.8, 1.6), noise_uv=0.0, seed=1):
        self.before = before
        self.weights = weights
        self.sigma = procedure.STAGE_GAIN * noise_uv * 1e-6
        self.random = random.Random(seed)

    def error(self, code):
        start = procedure.START_CODE
        return self.before - sum(weight * ((code >> bit & 1) - (start >> bit & 1))
                                 for bit, weight in enumerate(self.weights))

    def best(self):
        return min(range(procedure.CODES), key=lambda code: (abs(self.error(code)), code))

    def reader(self, cycles):
        def read(name, codes):
            noise = (lambda: self.random.gauss(0, self.sigma)) if self.sigma else None
            records = records_of([self.error(code) for code in codes], cycles, noise)
            return procedure.readings(records, codes, cycles, name), 0.0
        return read


@pytest.mark.parametrize("bit3, before, best", [(1.7, 0.74, 12), (1.5, 0.45, 10)])
def test_unequal_bit_weights_miss_by_extrapolation_and_hit_by_straddle(bit3, before, best):
    # bit 3 half a step heavy or light: the step from 8 to 7 reads 0.3 or 0.1 % against 0.2 %
    stage = Stage(before, weights=(0.2, 0.4, 0.8, bit3))
    assert stage.best() == best
    found = procedure.find(stage.reader(1))
    assert found.step_pct == pytest.approx(bit3 - 1.4, abs=1e-9)
    assert abs(residue.trim_code(found.error_pct, 8, found.step_pct) - best) >= 1
    assert found.code == best
    assert {best - 1, best, best + 1} & set(found.errors) >= {best}


def test_cycles_per_input_from_the_noise_estimate():
    # one reading from single cycles spreads by 0.30 % at 211 uV
    assert procedure.reading_sigma_pct(211) == pytest.approx(0.2984, abs=1e-4)
    assert procedure.reading_sigma_pct(422) == pytest.approx(2 * procedure.reading_sigma_pct(211))
    assert procedure.cycles_per_input(211) == 88
    assert procedure.cycles_per_input(229) == 104
    assert procedure.cycles_per_input() == 104
    assert procedure.cycles_per_input(229, step_pct=0.09) == 415
    assert procedure.cycles_per_input(0.0) == 1


def trimmed_parts(noise_uv, cycles, parts=200):
    """(code off the best, |error| after trim) of each seeded part, None for a search that stopped."""
    draw = random.Random(7)
    outcomes = []
    for part in range(parts):
        stage = Stage(draw.uniform(-1.2, 1.2), noise_uv=noise_uv, seed=1000 + part)
        try:
            found = procedure.find(stage.reader(cycles))
        except TrimError:
            outcomes.append(None)
            continue
        outcomes.append((abs(found.code - stage.best()), abs(stage.error(found.code))))
    return outcomes


def test_averaged_search_holds_against_the_stage_noise():
    # 200 parts at the worst noise estimate, optima spread over codes 2 to 14; these seeds give
    # 180 best codes and 20 one code off
    outcomes = trimmed_parts(229, procedure.cycles_per_input(229))
    assert None not in outcomes
    assert sum(off == 0 for off, _ in outcomes) >= 0.85 * len(outcomes)
    assert max(off for off, _ in outcomes) == 1
    assert max(after for _, after in outcomes) < 0.15


def test_single_cycles_fail_against_the_stage_noise():
    # these seeds stop 153 of 200 searches on a step at or below zero and land 19 on the best code
    outcomes = trimmed_parts(229, 1)
    assert sum(outcome is None for outcome in outcomes) >= 0.5 * len(outcomes)
    assert sum(outcome is not None and outcome[0] == 0 for outcome in outcomes) <= 0.2 * len(outcomes)


# make trim

NOMINAL = procedure.Search({6: 0.1487, 7: -0.0565, 8: -0.2617}, 3.9905, 7, 1, 1.234)


def test_figures_keep_sign_and_order():
    values = run.figures(NOMINAL, {6: 0.14871, 7: -0.05712, 8: -0.26169}, 2.5)
    assert list(values) == ["cycles_per_input", "production_cycles_per_input", "start_code", "error_before_pct",
                            "signal_gain", "second_error_pct", "step_pct", "search_runs", "code", "error_after_pct",
                            "cm_error_mv", "search_errors_pct", "check_errors_pct"]
    assert values["cycles_per_input"] == 1 and values["production_cycles_per_input"] == 104
    assert values["error_before_pct"] == -0.2617 and values["second_error_pct"] == -0.0565
    assert values["step_pct"] == 0.2052
    assert values["error_after_pct"] == -0.0571
    assert values["check_errors_pct"] == {6: 0.1487, 7: -0.0571, 8: -0.2617}
    assert values["cm_error_mv"] == 2.5


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(SystemExit) as stop:
        run.main([str(tmp_path / "none.spice"), "--folder", str(tmp_path / "run")])
    assert "none.spice" in str(stop.value.code)
    with pytest.raises(SystemExit):
        run.main([])


def test_netlist_short_of_a_cell_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n.subckt array a b\n.ends array\n.subckt ota a b\n.ends ota\n")
    with pytest.raises(SystemExit) as stop:
        run.main([str(netlist), "--folder", str(tmp_path / "run")])
    assert "bias" in str(stop.value.code) and "array" not in str(stop.value.code).split("subcircuit")[1]


def fake_trim(monkeypatch, tmp_path, checked):
    monkeypatch.setattr(run, "Folder", lambda path, netlist, vdd, temp, names: type(
        "Fake", (), {"netlist": str(netlist), "folder": path})())
    monkeypatch.setattr(procedure, "search", lambda fake: NOMINAL)
    measured = []

    def measure(fake, name, codes, vdd, header):
        measured.append((name, codes, vdd))
        return [(checked[code], 3.99) for code in codes], 1.5
    monkeypatch.setattr(procedure, "measure", measure)
    (tmp_path / "run").mkdir()
    (tmp_path / "run" / "result.json").write_text("{}")
    return [str(tmp_path / "cells.spice"), "--folder", str(tmp_path / "run")], measured


def test_result_holds_the_check_of_the_code_and_its_neighbours(monkeypatch, tmp_path, capsys):
    argv, measured = fake_trim(monkeypatch, tmp_path, {6: 0.1492, 7: -0.0571, 8: -0.2611})
    run.main(argv)
    assert measured == [("check", [6, 7, 8], 1.2)]
    result = json.loads((tmp_path / "run" / "result.json").read_text())
    assert result["error_before_pct"] == -0.2617 and result["error_after_pct"] == -0.0571
    assert result["check_errors_pct"] == {"6": 0.1492, "7": -0.0571, "8": -0.2611}
    assert result["code"] == 7 and result["start_code"] == 8 and result["cycles_per_input"] == 1
    assert check.read_result(tmp_path / "run" / "result.json")["check_errors_pct"][6] == 0.1492
    printed = capsys.readouterr().out
    assert "error_after_pct = -0.0571" in printed and "check_error_code6_pct = 0.1492" in printed


def test_error_over_the_limit_after_trim_fails(monkeypatch, tmp_path):
    argv, _ = fake_trim(monkeypatch, tmp_path, {6: 0.5, 7: 0.3012, 8: 0.1})
    with pytest.raises(SystemExit):
        run.main(argv)
    assert json.loads((tmp_path / "run" / "result.json").read_text())["error_after_pct"] == 0.3012


def test_search_that_stops_fails(monkeypatch, tmp_path):
    argv, _ = fake_trim(monkeypatch, tmp_path, {})

    def stopped(fake):
        raise TrimError("the gain error reads -0.1000 % at code 7 and +0.1000 % at 8")
    monkeypatch.setattr(procedure, "search", stopped)
    with pytest.raises(SystemExit) as stop:
        run.main(argv)
    assert "code 7" in str(stop.value.code)
    assert not (tmp_path / "run" / "result.json").exists()


# known-error check

@pytest.mark.parametrize("errors, best", [
    ({10: 0.298, 11: 0.090, 12: -0.119}, 11), ({12: -0.119, 11: 0.090, 10: 0.298}, 11),
    ({10: 0.298, 11: 0.119, 12: -0.090}, 12), ({6: 0.149, 7: -0.056, 8: -0.262}, 7),
    ({14: 0.3, 15: 0.1}, 15), ({0: -0.1, 1: -0.3}, 0), ({6: 0.1, 7: 0.0, 8: -0.1}, 7),
])
def test_measured_best_code(errors, best):
    assert check.measured_best(errors) == (best, [])


@pytest.mark.parametrize("errors", [
    {10: 0.5, 11: 0.3, 12: 0.1}, {10: -0.1, 11: -0.3, 12: -0.5}, {10: 0.3, 11: 0.35, 12: -0.1},
    {10: 0.3, 12: -0.1}, {13: 0.3, 14: 0.1},
])
def test_best_code_outside_the_codes_read_is_unknown(errors):
    best, reasons = check.measured_best(errors)
    assert best is None and reasons


def result_of(code=11, after=0.09, before=0.7392, errors=None):
    errors = errors or {10: 0.298, 11: 0.090, 12: -0.119}
    return {"code": code, "error_after_pct": after, "error_before_pct": before, "check_errors_pct": errors}


@pytest.mark.parametrize("result, found", [
    (result_of(), 0), (result_of(code=12, after=-0.119), 1), (result_of(code=10, after=0.298), 1),
    (result_of(after=0.31), 1), (result_of(after=math.nan), 1),
    (result_of(errors={10: 0.5, 11: 0.4, 12: 0.3}, after=0.4), 2),
])
def test_chosen_code_must_be_the_measured_best(result, found):
    assert len(check.misses("known", result)) == found


def test_expected_error_before_trim():
    assert check.expected_before_pct(-0.2617, -1.0) == pytest.approx(0.7458, abs=1e-4)
    assert check.expected_before_pct(-0.2617, 1.0) == pytest.approx(-1.2492, abs=1e-4)
    nominal = result_of(before=-0.2617)
    assert check.before_miss(nominal, result_of(before=0.7392), -1.0) == []
    assert check.before_miss(nominal, result_of(before=0.7678), -1.0) != []
    assert check.before_miss(nominal, result_of(before=0.7238), -1.0) != []
    assert check.before_miss(nominal, result_of(before=-0.7458), -1.0) != []


def write_result(path, **changes):
    result = {"start_code": 8, "error_before_pct": 0.7392, "step_pct": 0.2071, "code": 11,
              "error_after_pct": 0.0901, "search_errors_pct": {"6": 1.15, "7": 0.946, "8": 0.7392, "11": 0.0901,
                                                               "12": -0.119},
              "check_errors_pct": {"10": 0.298, "11": 0.0901, "12": -0.119}}
    result.update(changes)
    path.write_text(json.dumps({name: value for name, value in result.items() if value is not ...}))
    return path


def test_result_is_read_back(tmp_path):
    result = check.read_result(write_result(tmp_path / "result.json"))
    assert result["code"] == 11
    assert result["check_errors_pct"] == {10: 0.298, 11: 0.0901, 12: -0.119}


@pytest.mark.parametrize("changes", [
    {"code": ...}, {"code": 16}, {"code": 11.5}, {"step_pct": "0.2"}, {"error_after_pct": None},
    {"error_before_pct": True}, {"start_code": -1}, {"check_errors_pct": ...}, {"check_errors_pct": {}},
    {"check_errors_pct": {"10": 0.298, "12": -0.119}}, {"check_errors_pct": {"x": 0.1, "11": 0.09}},
    {"check_errors_pct": {"11": "0.09"}}, {"check_errors_pct": {"16": 0.1, "11": 0.09}},
    {"search_errors_pct": [0.7392]},
])
def test_garbled_result_fails(tmp_path, changes):
    with pytest.raises(check.CheckError):
        check.read_result(write_result(tmp_path / "result.json", **changes))


def test_missing_or_unreadable_result_fails(tmp_path):
    with pytest.raises(check.CheckError):
        check.read_result(tmp_path / "none.json")
    (tmp_path / "bad.json").write_text('{"code": 12,')
    with pytest.raises(check.CheckError):
        check.read_result(tmp_path / "bad.json")
    (tmp_path / "list.json").write_text("[12]")
    with pytest.raises(check.CheckError):
        check.read_result(tmp_path / "list.json")


# kit header and cells

def test_header_names_the_typical_sections(tmp_path):
    text = folder.header_text(Path("/kit"), 1.2, 27)
    assert ".lib /kit/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt\n" in text
    assert ".lib /kit/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ\n" in text
    assert text.endswith(".temp 27\n.param vdd=1.2\n")


def test_missing_kit_fails(tmp_path):
    with pytest.raises(folder.SetupError):
        folder.kit_root({})
    with pytest.raises(folder.SetupError):
        folder.kit_root({"PDK_ROOT": str(tmp_path)})


def test_cells_put_the_given_array_among_the_schematics():
    schematics = cells.leaf_schematics()
    assert [cell for cell, _ in schematics] == ["modes", "ota_leg", "ota", "cmfb", "bias", "clockgen",
                                                "comparator", "ladder", "drivers", "array", "bootstrap"]
    text = cells.cells_text(".subckt array a b\nC1 a b 1f\n.ends array\n", "extracted.spice", schematics)
    assert folder.subcircuits(text) == {cell for cell, _ in schematics}
    assert "XMFPN" not in text and "C1 a b 1f" in text


def test_cells_without_an_array_fail(tmp_path):
    with pytest.raises(ValueError):
        cells.cells_text(".subckt ota a b\n.ends ota\n", "ota.sp", cells.leaf_schematics())
    config = tmp_path / "bad.toml"
    config.write_text("[library]\nschematic = 'circuits/{cell}.sp'\n")
    with pytest.raises(ValueError):
        cells.leaf_schematics(config)


# netlist with a known feedback change

def test_unit_capacitance_of_the_kit():
    assert generator.capacitance_ff(11.55, 11.55) == pytest.approx(201.952, abs=1e-3)


@pytest.mark.parametrize("change, width", [(-1.0, 11.434), (1.0, 11.666)])
def test_feedback_units_resized_on_both_sides(change, width):
    text, realised = generator.change_feedback((ROOT / "circuits" / "array.sp").read_text(), change)
    assert realised == pytest.approx(change, abs=generator.TOLERANCE_PCT)
    assert f"XCP3 xp bfp cap_cmim w={width:g}u l=11.55u" in text
    assert f"XCN3 xn bfn cap_cmim w={width:g}u l=11.55u" in text
    assert "XCP2 xp ep2 cap_cmim w=11.55u l=11.55u" in text


def test_extracted_order_of_sizes():
    netlist = ".subckt array xp xn\nX48 xp bfp cap_cmim l=11.55u w=11.55u\nX129 xn bfn cap_cmim l=11.55u w=11.55u\n"
    text, _ = generator.change_feedback(netlist, -1.0)
    assert "X48 xp bfp cap_cmim l=11.55u w=11.434u" in text
    assert "X129 xn bfn cap_cmim l=11.55u w=11.434u" in text


@pytest.mark.parametrize("netlist", [
    ".subckt array xp xn\nX48 xp bfp cap_cmim l=11.55u w=11.55u\n",
    ".subckt array xp xn\nX1 xp bfp cap_cmim l=11.55u w=11.55u\nX2 xp bfp cap_cmim l=11.55u w=11.55u\n"
    "X3 xn bfn cap_cmim l=11.55u w=11.55u\n",
    ".subckt array xp xn\nX1 xp bfp cap_cmim l=11.55u\nX3 xn bfn cap_cmim l=11.55u w=11.55u\n",
    "X1 xp bfp cap_cmim l=11.55u w=11.55u\nX3 xn bfn cap_cmim l=11.55u w=11.55u\n",
])
def test_netlist_without_one_clear_feedback_unit_a_side_fails(netlist):
    with pytest.raises(ValueError):
        generator.change_feedback(netlist, -1.0)


def test_trim_decks_keep_the_1_ns_maximum_step():
    stage = FakeRun(linear(-0.26, 0.205))
    procedure.search(stage)
    procedure.gain_error(stage, "gain", 7, 1.2)
    assert stage.max_steps and set(stage.max_steps.values()) == {1}
