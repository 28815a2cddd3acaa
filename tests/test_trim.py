"""Known answers for the production trim: search, code choice, check and the known-error netlist."""

import importlib.util
import json
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
# the project's root first, because benches/stage/trim.py would hide the trim package
sys.path.insert(0, str(ROOT))

from trim import cells, check, folder, procedure, run  # noqa: E402
from trim.procedure import residue  # noqa: E402

spec = importlib.util.spec_from_file_location("array_gain_error", ROOT / "tests" / "cases" / "array_gain_error.py")
generator = importlib.util.module_from_spec(spec)
spec.loader.exec_module(generator)

STAGE_THRESHOLDS = [-0.25, -0.15, -0.05, 0.05, 0.15, 0.25]


# a stage whose jump sum reads error_at(code), in place of the simulator

class FakeRun:
    """Writes no deck; each table holds ideal cycles of a stage with a known gain error per trim code."""

    fs_mhz = 10.0

    def __init__(self, error_at, gain=3.9905, thresholds=STAGE_THRESHOLDS, vdd=1.2):
        self.error_at = error_at
        self.gain = gain
        self.thresholds = thresholds
        self.vdd = vdd
        self.decks = {}

    def header_at(self, vdd, temp):
        return f"header at {vdd} V and {temp} C"

    def deck(self, name, title, sources, tstop_ns, step_ns, measures=(), options="", header=None):
        codes = [int(word) for word in title.split("code")[-1].lstrip("s").split()]
        self.decks[name] = (codes, header, sources)
        return name

    def simulate(self, deck):
        return ""

    def table(self, name):
        codes, _, sources = self.decks[name]
        points = sources[0].split("pwl(")[1].rstrip(")").split()
        times = [float(point.rstrip("n")) for point in points[::2]]
        levels = [2 * (float(point) - 0.6) for point in points[1::2]]
        period = 100.0
        cycles = procedure.WARMUP + 6 * len(codes)

        def vin_at(t_ns):
            value = levels[0]
            for time, level in zip(times, levels):
                if time <= t_ns:
                    value = level
            return value

        table = {name: [] for name in ["time", "vinp_src", "vinn_src", "outp", "outn", "p1e", "p2e",
                                       "code0", "code1", "code2"]}
        for cycle in range(cycles):
            vin = vin_at(cycle * period + 40)
            group = max(0, cycle - procedure.WARMUP) // 6
            error = self.error_at(codes[min(group, len(codes) - 1)])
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


@pytest.mark.parametrize("before, step, code", [(-0.2617, 0.2052, 7), (0.7458, 0.2073, 12), (-1.3, 0.19, 1)])
def test_search_reads_the_error_and_step_and_picks_the_code(before, step, code):
    fake = FakeRun(linear(before, step))
    found = procedure.search(fake)
    assert found.error_pct == pytest.approx(before, abs=1e-6)
    assert found.second_pct == pytest.approx(before + step, abs=1e-6)
    assert found.step_pct == pytest.approx(step, abs=1e-6)
    assert found.gain == pytest.approx(3.9905, abs=1e-9)
    assert found.code == code
    assert fake.decks["search"][0] == [8, 7]
    assert fake.decks["search"][1] == "header at 1.2 V and 27 C"


def test_check_measures_the_chosen_code_only():
    fake = FakeRun(linear(0.7458, 0.2073))
    error, common_mode = procedure.gain_error(fake, "check", 12, 1.2)
    assert error == pytest.approx(0.7458 - 4 * 0.2073, abs=1e-6)
    assert common_mode == pytest.approx(0.0, abs=1e-9)
    assert fake.decks["check"][0] == [12]
    assert fake.decks["check"][1] is None


def test_threshold_beyond_the_offset_stops_the_search():
    moved = list(STAGE_THRESHOLDS)
    moved[4] += 0.03
    with pytest.raises(SystemExit):
        procedure.search(FakeRun(linear(-0.26, 0.2), thresholds=moved))


# code choice and before/after arithmetic

def test_choice_from_the_two_codes():
    step, code = procedure.choose(-0.2617, -0.0565)
    assert step == pytest.approx(0.2052)
    assert code == 7
    step, code = procedure.choose(0.7458, 0.9531)
    assert step == pytest.approx(0.2073)
    assert code == 12


def test_trim_that_raises_the_gain_fails():
    # errors read in the wrong order give a negative step, which must stop the trim
    with pytest.raises(residue.RecordError):
        procedure.choose(-0.0565, -0.2617)


def test_predicted_error_after_trim():
    assert procedure.predicted_after_pct(-0.2617, 8, 0.2052, 7) == pytest.approx(-0.0565)
    assert procedure.predicted_after_pct(0.7458, 8, 0.2073, 12) == pytest.approx(-0.0834)
    assert procedure.predicted_after_pct(0.7458, 8, 0.2073, 8) == pytest.approx(0.7458)


def test_figures_keep_sign_and_order():
    found = procedure.Search(error_pct=0.74581, gain=3.990512, second_pct=0.95311, step_pct=0.2073,
                             code=12, cm_error_mv=1.234)
    values = run.figures(found, -0.08412, 2.5)
    assert list(values) == ["start_code", "error_before_pct", "signal_gain", "second_error_pct", "step_pct",
                            "code", "predicted_after_pct", "error_after_pct", "cm_error_mv"]
    assert values["error_before_pct"] == 0.7458
    assert values["error_after_pct"] == -0.0841
    assert values["predicted_after_pct"] == pytest.approx(-0.0834)
    assert values["cm_error_mv"] == 2.5


# command line

def test_missing_netlist_fails(tmp_path, capsys):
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


def fake_trim(monkeypatch, tmp_path, after):
    found = procedure.Search(-0.2617, 3.9905, -0.0565, 0.2052, 7, 1.2)
    monkeypatch.setattr(run, "Folder", lambda path, netlist, vdd, temp, names: type(
        "Fake", (), {"netlist": str(netlist), "folder": path})())
    monkeypatch.setattr(procedure, "search", lambda fake: found)
    monkeypatch.setattr(procedure, "gain_error", lambda fake, name, code, vdd: (after, 1.5))
    (tmp_path / "run").mkdir()
    (tmp_path / "run" / "result.json").write_text("{}")
    return [str(tmp_path / "cells.spice"), "--folder", str(tmp_path / "run")]


def test_result_is_written_with_before_and_after(monkeypatch, tmp_path, capsys):
    run.main(fake_trim(monkeypatch, tmp_path, -0.0571))
    result = json.loads((tmp_path / "run" / "result.json").read_text())
    assert result["error_before_pct"] == -0.2617 and result["error_after_pct"] == -0.0571
    assert result["code"] == 7 and result["start_code"] == 8
    assert "error_after_pct = -0.0571" in capsys.readouterr().out


def test_error_over_the_limit_after_trim_fails(monkeypatch, tmp_path):
    with pytest.raises(SystemExit):
        run.main(fake_trim(monkeypatch, tmp_path, 0.3012))
    assert json.loads((tmp_path / "run" / "result.json").read_text())["error_after_pct"] == 0.3012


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
    assert [cell for cell, _ in schematics] == ["ota", "cmfb", "bias", "clockgen", "comparator", "ladder",
                                                "drivers", "array", "bootstrap"]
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


# known-error check

def test_expected_code_of_the_known_change():
    optimum, code = check.expected_code(-0.2617, 8, 0.2052, -1.0)
    assert optimum == pytest.approx(11.598, abs=1e-3)
    assert code == 12
    optimum, code = check.expected_code(-0.2617, 8, 0.2052, 1.0)
    assert optimum == pytest.approx(1.852, abs=1e-3)
    assert code == 2
    assert check.expected_code(-0.2617, 8, 0.2052, -5.0)[1] == 15


def test_expected_code_of_garbled_figures_fails():
    for error, step, change in [(math.nan, 0.2, -1), (-0.26, 0.0, -1), (-0.26, -0.2, -1), (-0.26, 0.2, math.inf)]:
        with pytest.raises(check.CheckError):
            check.expected_code(error, 8, step, change)


def test_expected_error_before_trim():
    assert check.expected_before_pct(-0.2617, -1.0) == pytest.approx(0.7458, abs=1e-4)
    assert check.expected_before_pct(-0.2617, 1.0) == pytest.approx(-1.2492, abs=1e-4)


@pytest.mark.parametrize("code, after, failed", [(12, -0.08, 0), (11, 0.12, 0), (13, -0.29, 0), (10, 0.05, 1),
                                                 (14, -0.05, 1), (12, 0.31, 1), (12, -0.31, 1), (14, math.nan, 2)])
def test_code_within_one_step_and_error_within_the_limit(code, after, failed):
    assert len(check.failures(12, code, after)) == failed


def write_result(path, **changes):
    result = {"start_code": 8, "error_before_pct": 0.7432, "step_pct": 0.2071, "code": 12,
              "error_after_pct": -0.0851}
    result.update(changes)
    path.write_text(json.dumps({name: value for name, value in result.items() if value is not ...}))
    return path


def test_result_is_read_back(tmp_path):
    assert check.read_result(write_result(tmp_path / "result.json"))["code"] == 12


@pytest.mark.parametrize("changes", [{"code": ...}, {"code": 16}, {"code": 11.5}, {"step_pct": "0.2"},
                                     {"error_after_pct": None}, {"error_before_pct": True}, {"start_code": -1}])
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
