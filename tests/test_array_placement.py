"""Known answers for the array's placement figures, from synthetic rows and from drawn GDS."""

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import array_placement as placement  # noqa: E402

PITCH = 15.0
DRAWN = ["bfp", "en2", "en1", "ep0", "en0", "ep1", "ep2", "bfn"]
NETLIST_ORDER = ["bfp", "ep0", "ep1", "ep2", "bfn", "en0", "en1", "en2"]
PYTHON = os.environ.get("PYTHON_EXE", sys.executable)


def row(order, y=0.0):
    return {name: ((k - 3.5) * PITCH, y) for k, name in enumerate(order)}


def ring(skip=()):
    """The drawn grid: the main row, a dummy at each end and a row of dummies above and below."""
    units = [(-67.5 + PITCH * k, y) for k in range(10) for y in (-PITCH, 0.0, PITCH)]
    return [unit for unit in units if unit not in skip]


# gradient

def test_common_centroid_gives_zero():
    assert placement.worst_offsets(row(DRAWN)) == (0.0, 0.0)


def test_netlist_order_gives_15_to_45_um():
    offsets = placement.element_offsets(row(NETLIST_ORDER))
    assert offsets == [(15.0, 0.0), (30.0, 0.0), (45.0, 0.0)]
    assert placement.worst_offsets(row(NETLIST_ORDER)) == (45.0, 0.0)


def test_gradient_in_y():
    # feedback units one row above the DAC units, all in common centroid along x
    positions = row(DRAWN)
    positions["bfp"] = (-7.5, PITCH)
    positions["bfn"] = (7.5, PITCH)
    assert placement.worst_offsets(positions) == (0.0, PITCH)


def test_one_side_moved_counts_half():
    # ep1 moved one pitch: the element's p and n plates are averaged
    positions = row(DRAWN)
    positions["ep1"] = (positions["ep1"][0] + PITCH, 0.0)
    assert placement.element_offsets(positions)[1] == (PITCH / 2, 0.0)


@pytest.mark.parametrize("worst_element", [0, 2])
def test_worst_element_in_both_orders(worst_element):
    order = list(NETLIST_ORDER)
    if worst_element == 0:
        order = [name.replace("0", "x").replace("2", "0").replace("x", "2") for name in order]
    offsets = placement.element_offsets(row(order))
    assert max(range(3), key=lambda k: abs(offsets[k][0])) == worst_element
    assert placement.worst_offsets(row(order)) == (45.0, 0.0)


def test_missing_main_unit_fails():
    positions = row(DRAWN)
    del positions["en1"]
    with pytest.raises(placement.PlacementError, match="en1"):
        placement.worst_offsets(positions)


# neighbours

def test_full_ring_misses_nothing():
    assert placement.missing_neighbours(row(DRAWN), ring()) == 0


def test_end_dummies_left_out():
    assert placement.missing_neighbours(row(DRAWN), ring(skip=[(-67.5, 0.0), (67.5, 0.0)])) == 2


def test_unit_missing_two_neighbours_counts_once():
    assert placement.missing_neighbours(row(DRAWN), ring(skip=[(67.5, PITCH), (67.5, -PITCH)])) == 1


def test_dummy_off_grid_is_missing():
    units = ring(skip=[(-67.5, PITCH)]) + [(-67.5 + 0.5, PITCH)]
    assert placement.missing_neighbours(row(DRAWN), units) == 1


def test_pitch_from_a_single_row():
    assert placement.grid_pitch(list(row(DRAWN).values())) == (PITCH, PITCH)


def test_scattered_units_have_no_grid():
    with pytest.raises(placement.PlacementError):
        placement.grid_pitch([(0.0, 0.0), (10.0, 20.0)])


# identification by nets

def test_identify_units():
    assert placement.identify({"bootp", "p1b", "p2", "p2b", "t0", "tb0"}, "xp") == "bfp"
    assert placement.identify({"bootn", "p1b", "dnb1", "dp1", "dz1", "dzb1"}, "xn") == "en1"
    assert placement.identify({"t0", "tb0"}, "vss") is None
    assert placement.identify(set(), "vss") is None


@pytest.mark.parametrize("gates, top", [
    ({"bootp", "bootn", "dz0"}, "xp"),
    ({"bootp", "dz0", "dz1"}, "xp"),
    ({"bootp", "p2", "dz2"}, "xp"),
    ({"bootp", "dz0"}, "xn"),
    ({"dz0"}, "xp"),
])
def test_ambiguous_or_crossed_unit_fails(gates, top):
    with pytest.raises(placement.PlacementError):
        placement.identify(gates, top)


def netlist(size=11.55, leave_out=None):
    lines = ["* array, extracted by Magic", ".subckt array xp xn vss"]
    for name in DRAWN:
        if name != leave_out:
            side = name[2] if name.startswith("bf") else name[1]
            lines.append(f"X{name} x{side} {name} cap_cmim l={size}u w={size}u")
    lines += ["X9 vss vss cap_cmim l=11.55u w=11.55u", "X11 xp bp cap_cmim l=1.4u\n+ w=1.4u", ".ends array"]
    return "\n".join(lines) + "\n"


def test_extracted_netlist_agrees():
    caps = placement.extracted_units(netlist())
    assert ("xp", "bp", 1.4, 1.4) in caps
    placement.check_extracted(row(DRAWN), (11.55, 11.55), caps)


@pytest.mark.parametrize("text", [netlist(leave_out="ep2"), netlist(size=11.0)])
def test_extracted_netlist_disagrees(text):
    with pytest.raises(placement.PlacementError):
        placement.check_extracted(row(DRAWN), (11.55, 11.55), placement.extracted_units(text))


# drawn GDS

def draw(path, order):
    script = (
        "import importlib.util, sys\n"
        f"spec = importlib.util.spec_from_file_location('drawn_array', {str(ROOT / 'layout' / 'array.py')!r})\n"
        "module = importlib.util.module_from_spec(spec)\n"
        "spec.loader.exec_module(module)\n"
        f"module.ROW = {order!r}\n"
        f"module.draw().layout.write({str(path)!r})\n"
    )
    subprocess.run([PYTHON, "-c", script], check=True, timeout=300)


def measure(gds, netlist_path):
    result = subprocess.run([PYTHON, str(ROOT / "benches" / "array_placement.py"), str(gds), str(netlist_path)],
                            capture_output=True, text=True, timeout=300)
    figures = {}
    for line in result.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return result.returncode, figures, result.stderr


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("array")
    (folder / "array.spice").write_text(netlist())
    for name, order in (("drawn", DRAWN), ("netlist_order", NETLIST_ORDER)):
        draw(folder / f"{name}.gds", order)
    return folder


def test_drawn_array(drawn):
    code, figures, _ = measure(drawn / "drawn.gds", drawn / "array.spice")
    assert code == 0
    assert figures == {"gradient_x_um": 0.0, "gradient_y_um": 0.0, "neighbours_missing": 0.0}


def test_drawn_netlist_order(drawn):
    code, figures, _ = measure(drawn / "netlist_order.gds", drawn / "array.spice")
    assert code == 0
    assert figures["gradient_x_um"] == 45.0
    assert figures["gradient_y_um"] == 0.0


def test_missing_gds_fails(drawn):
    code, figures, error = measure(drawn / "absent.gds", drawn / "array.spice")
    assert code != 0 and not figures and "absent.gds" in error


def test_garbled_gds_fails(drawn, tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes((drawn / "drawn.gds").read_bytes()[:5000])
    code, figures, _ = measure(garbled, drawn / "array.spice")
    assert code != 0 and not figures


def test_empty_gds_fails(drawn, tmp_path):
    empty = tmp_path / "empty.gds"
    empty.write_bytes(b"")
    code, figures, _ = measure(empty, drawn / "array.spice")
    assert code != 0 and not figures


def test_missing_or_foreign_netlist_fails(drawn, tmp_path):
    foreign = tmp_path / "foreign.spice"
    foreign.write_text(netlist(leave_out="bfn"))
    for path in (tmp_path / "absent.spice", foreign):
        code, figures, _ = measure(drawn / "drawn.gds", path)
        assert code != 0 and not figures
