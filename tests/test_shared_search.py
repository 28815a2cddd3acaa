"""Known answers for the trim bench's search shared by the supply and temperature points of a corner."""

import importlib.util
import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
# the project's root first, because benches/stage/trim.py would hide the trim package
sys.path.insert(0, str(ROOT))

from trim import procedure  # noqa: E402  (puts benches/stage on the path)
import common  # noqa: E402
import shared  # noqa: E402

# benches/stage/trim.py by its path, since its name is the trim package's
spec = importlib.util.spec_from_file_location("trim_bench", ROOT / "benches" / "stage" / "trim.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

HEADER = "* {corner} temp={temp} vdd={vdd}\n.lib models mos_{corner}\n.option seed=1\n.temp {temp}\n.param vdd={vdd}\n"


def make_run(tmp_path, monkeypatch, point, corner="tt", temp=0, vdd=1.14):
    """A trim run's folder under tmp_path/trim, as signoff lays them out, with its own header."""
    folder = tmp_path / "trim" / point
    folder.mkdir(parents=True)
    header = folder / "header.spice"
    header.write_text(HEADER.format(corner=corner, temp=temp, vdd=vdd))
    netlist = tmp_path / "cells.spice"
    if not netlist.exists():
        netlist.write_text(".subckt ota\n.ends\n")
    model = tmp_path / "logic.vvp"
    model.write_text("vvp")
    monkeypatch.setattr(common, "MODEL", model)
    for name, value in [("SIGNOFF_DIR", str(folder)), ("SIGNOFF_HEADER", str(header)),
                        ("SIGNOFF_NETLIST", str(netlist)), ("SIGNOFF_VDD", str(vdd))]:
        monkeypatch.setenv(name, value)
    return common.Run()


class Counted:
    """A search in place of the simulator, counting its calls; the code follows the header's process."""

    def __init__(self, fail=None):
        self.calls, self.fail = [], fail

    def __call__(self, run):
        self.calls.append(run.folder)
        if self.fail:
            raise self.fail
        code = 7 if "mos_tt" in Path(run.header).read_text() else 6
        return procedure.Search({8: -0.25, 7: -0.05, 6: 0.15, 5: 0.35}, 3.987654321, code, 1, 1.25)


def test_points_of_one_corner_simulate_the_search_once(tmp_path, monkeypatch):
    search = Counted()
    found = []
    for point, temp, vdd in [("tt_temp_0_vdd_1.14", 0, 1.14), ("tt_temp_85_vdd_1.26", 85, 1.26)]:
        run = make_run(tmp_path, monkeypatch, point, temp=temp, vdd=vdd)
        found.append(bench.shared_search(run, search))
    assert len(search.calls) == 1
    (first, folder, simulated), (second, folder2, simulated2) = found
    assert (simulated, simulated2) == (True, False)
    assert folder == folder2 == search.calls[0] and folder.parent == tmp_path / "trim"
    assert first == second and second.code == 7 and second.errors[7] == -0.05 and second.gain == 3.987654321
    assert second.step_pct == pytest.approx(0.20)


def test_other_process_or_netlist_simulates_its_own_search(tmp_path, monkeypatch):
    search = Counted()
    run = make_run(tmp_path, monkeypatch, "tt_temp_0_vdd_1.14")
    tt, _, _ = bench.shared_search(run, search)
    run = make_run(tmp_path, monkeypatch, "ss_hot_temp_0_vdd_1.14", corner="ss")
    ss, _, _ = bench.shared_search(run, search)
    assert (tt.code, ss.code) == (7, 6) and len(search.calls) == 2
    (tmp_path / "cells.spice").write_text(".subckt ota\n* changed\n.ends\n")
    run = make_run(tmp_path, monkeypatch, "tt_temp_85_vdd_1.14", temp=85)
    bench.shared_search(run, search)
    assert len(search.calls) == 3


def test_digest_leaves_out_comments_only(tmp_path):
    source = tmp_path / "a.sp"
    source.write_text("x\n")
    base = shared.digest("* tt temp=0\n.temp 27\n", [source])
    assert shared.digest("* tt temp=85\n.temp 27\n", [source]) == base
    assert shared.digest("* tt temp=0\n.temp 28\n", [source]) != base
    assert shared.digest("* tt temp=0\n.temp 27\n", [source], ["trap"]) != base
    source.write_text("y\n")
    assert shared.digest("* tt temp=0\n.temp 27\n", [source]) != base
    with pytest.raises(OSError):
        shared.digest(".temp 27\n", [tmp_path / "missing.sp"])


def test_failed_search_fails_every_point_without_simulating_again(tmp_path, monkeypatch):
    search = Counted(fail=procedure.TrimError("no two adjacent codes straddle zero"))
    run = make_run(tmp_path, monkeypatch, "tt_temp_0_vdd_1.14")
    with pytest.raises(procedure.TrimError):
        bench.shared_search(run, search)
    run = make_run(tmp_path, monkeypatch, "tt_temp_85_vdd_1.14", temp=85)
    with pytest.raises(shared.SharedError, match="straddle"):
        bench.shared_search(run, search)
    assert len(search.calls) == 1


def test_stopped_simulator_fails_the_other_points(tmp_path, monkeypatch):
    search = Counted(fail=SystemExit("ngspice failed on search.sp"))
    run = make_run(tmp_path, monkeypatch, "tt_temp_0_vdd_1.14")
    with pytest.raises(SystemExit):
        bench.shared_search(run, search)
    run = make_run(tmp_path, monkeypatch, "tt_temp_0_vdd_1.26", vdd=1.26)
    with pytest.raises(shared.SharedError, match="ngspice failed"):
        bench.shared_search(run, search)


@pytest.mark.parametrize("text", ["", "{", "[1, 2]", '{"errors": {"8": 0.4}}', '{"errors": {"x": 1}, "gain": 4, '
                                  '"code": 6, "runs": 1, "cm_error_mv": 1}'])
def test_garbled_or_missing_result_fails(tmp_path, monkeypatch, text):
    search = Counted()
    run = make_run(tmp_path, monkeypatch, "tt_temp_0_vdd_1.14")
    folder = bench.search_folder(run)
    folder.mkdir(parents=True)
    (folder / shared.RESULT).write_text(text)
    with pytest.raises(shared.SharedError):
        bench.shared_search(run, search)
    assert not search.calls


def test_missing_netlist_stops_the_bench(tmp_path, monkeypatch):
    run = make_run(tmp_path, monkeypatch, "tt_temp_0_vdd_1.14")
    (tmp_path / "cells.spice").unlink()
    with pytest.raises(SystemExit):
        bench.shared_search(run, Counted())


def test_result_round_trips_exactly():
    found = procedure.Search({8: 0.1234567891, 7: -0.1}, 4.01, 7, 2, 3.5)
    assert bench.from_json(json.loads(json.dumps(bench.to_json(found)))) == found
