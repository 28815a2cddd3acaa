#!/usr/bin/env python3
"""Placement of the drawn array's main units: $PYTHON_EXE benches/array_placement.py ARRAY.gds [EXTRACTED.spice]

Each main unit is found by its nets in the GDS: the summing node on its top plate and the
switch gates that reach its bottom plate (bootp or bootn for the side, p2 for a feedback
unit, dz0 to dz2 for a DAC element). Each must appear once, at the same size, in the
extracted netlist ($SIGNOFF_NETLIST by default). We then print how a linear gradient of
capacitance density moves each DAC element against the feedback unit, and how many main
units lack a unit-size capacitor at one of their eight neighbouring grid positions.
"""

import math
import os
import re
import sys

MAIN = ("bfp", "bfn", "ep0", "ep1", "ep2", "en0", "en1", "en2")

# GDS layers of SG13G2 and the text layers that carry the port labels
CONDUCTORS = [
    "cont", "m1", "via1", "m2", "via2", "m3", "via3", "m4", "via4", "m5", "topvia1", "tm1", "topvia2", "tm2",
]
LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "via1": (19, 0), "m2": (10, 0),
    "via2": (29, 0), "m3": (30, 0), "via3": (49, 0), "m4": (50, 0), "via4": (66, 0), "m5": (67, 0),
    "topvia1": (125, 0), "tm1": (126, 0), "topvia2": (133, 0), "tm2": (134, 0), "mim": (36, 0),
}
TEXTS = {"m1": (8, 25), "m2": (10, 25), "m3": (30, 25), "tm2": (134, 25)}

# Centres closer than this are one grid position, in um.
SNAP = 0.1


class PlacementError(Exception):
    pass


def element_offsets(positions):
    """Differential element error per unit linear gradient, in um, for each DAC element.

    With a capacitance density c0 (1 + gx x + gy y), element k's charge against the
    feedback unit's, p and n sides summed as the stage uses them, is off by
    gx dx_k + gy dy_k, where dx_k = (x_epk + x_enk - x_bfp - x_bfn) / 2. So dx_k in um is
    the element's error in % for a gradient of 1 % per um. It is 0 for a common centroid.
    """
    missing = [name for name in MAIN if name not in positions]
    if missing:
        raise PlacementError("main units not found: " + " ".join(missing))
    feedback = [positions["bfp"][axis] + positions["bfn"][axis] for axis in (0, 1)]
    offsets = []
    for k in range(3):
        pair = [positions[f"ep{k}"][axis] + positions[f"en{k}"][axis] for axis in (0, 1)]
        offsets.append(tuple((pair[axis] - feedback[axis]) / 2 for axis in (0, 1)))
    return offsets


def worst_offsets(positions):
    offsets = element_offsets(positions)
    return max(abs(dx) for dx, _ in offsets), max(abs(dy) for _, dy in offsets)


def grid_pitch(points):
    """Smallest spacing between main units along a row and along a column; a square grid if only one is seen."""
    def smallest(axis):
        other = 1 - axis
        steps = [abs(a[axis] - b[axis]) for a in points for b in points
                 if abs(a[other] - b[other]) < SNAP and abs(a[axis] - b[axis]) >= SNAP]
        return min(steps) if steps else None

    across, along = smallest(0), smallest(1)
    if across is None and along is None:
        raise PlacementError("no two main units share a row or a column, so the grid is unknown")
    return across or along, along or across


def missing_neighbours(positions, units):
    """Main units with no unit-size capacitor at one or more of their eight neighbouring positions."""
    pitch_x, pitch_y = grid_pitch(list(positions.values()))
    count = 0
    for x, y in positions.values():
        for i in (-1, 0, 1):
            for j in (-1, 0, 1):
                if i == 0 and j == 0:
                    continue
                want = (x + i * pitch_x, y + j * pitch_y)
                if not any(math.hypot(u[0] - want[0], u[1] - want[1]) < SNAP for u in units):
                    count += 1
                    break
            else:
                continue
            break
    return count


def identify(gates, top_net):
    """Name of a main unit from the gate nets on its bottom plate, or None for a capacitor with no switch."""
    sides = [side for side in "pn" if f"boot{side}" in gates]
    roles = (["bf"] if "p2" in gates else []) + [f"e{k}" for k in range(3) if f"dz{k}" in gates]
    if not sides and not roles:
        return None
    if len(sides) != 1 or len(roles) != 1:
        raise PlacementError(f"a unit's bottom plate reaches gates {sorted(gates)}")
    side, role = sides[0], roles[0]
    name = f"bf{side}" if role == "bf" else f"e{side}{role[1]}"
    if top_net != f"x{side}":
        raise PlacementError(f"top plate of {name} is on {top_net or 'an unlabelled net'}, not x{side}")
    return name


def extracted_units(text):
    """(top net, bottom net, w, l) in um of every cap_cmim in a flat SPICE netlist."""
    caps = []
    for line in text.replace("\n+", " ").splitlines():
        words = line.split()
        if len(words) < 4 or words[3].lower() != "cap_cmim":
            continue
        sizes = dict(re.findall(r"(\w+)=([0-9.eE+-]+)u\b", line))
        if "w" not in sizes or "l" not in sizes:
            raise PlacementError(f"no size in: {line.strip()}")
        caps.append((words[1].lower(), words[2].lower(), float(sizes["w"]), float(sizes["l"])))
    return caps


def check_extracted(positions, size, caps):
    """Every main unit once in the extracted netlist, between its summing node and its own net, at the drawn size."""
    for name in positions:
        top = "x" + (name[2] if name.startswith("bf") else name[1])
        found = [cap for cap in caps if cap[:2] == (top, name)]
        if len(found) != 1:
            raise PlacementError(f"the extracted netlist has {len(found)} cap_cmim from {top} to {name}")
        if abs(found[0][2] - size[0]) > 0.01 or abs(found[0][3] - size[1]) > 0.01:
            raise PlacementError(f"{name} is {found[0][2]} by {found[0][3]} um extracted, {size[0]} by {size[1]} um in the GDS")


def read_units(path):
    """Main unit positions by name, and the centres of all capacitors of the main units' size, in um."""
    import klayout.db as db

    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise PlacementError(f"cannot read {path}: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise PlacementError(f"{path} has {len(tops)} top cells")
    top = tops[0]
    top.flatten(True)

    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    region = {name: l2n.make_polygon_layer(layout.layer(*LAYERS[name]), name) for name in LAYERS}
    sd = region["activ"] - region["poly"]
    gate = region["activ"] & region["poly"]
    l2n.register(sd, "sd")
    l2n.register(gate, "gate")
    l2n.extract_devices(db.DeviceExtractorMOS3Transistor("MOS"), {"SD": sd, "G": gate, "P": region["poly"]})

    l2n.connect(sd)
    l2n.connect(region["poly"])
    l2n.connect(sd, region["cont"])
    l2n.connect(region["poly"], region["cont"])
    for lower, upper in zip(CONDUCTORS, CONDUCTORS[1:]):
        l2n.connect(region[lower])
        l2n.connect(region[lower], region[upper])
    l2n.connect(region[CONDUCTORS[-1]])
    for metal, text in TEXTS.items():
        l2n.connect(region[metal], l2n.make_text_layer(layout.layer(*text), f"{metal}_text"))
    l2n.extract_netlist()

    circuit = l2n.netlist().circuit_by_name(top.name)
    gates_on = {}
    for device in circuit.each_device():
        gate_net = device.net_for_terminal("G")
        for terminal in ("S", "D"):
            net = device.net_for_terminal(terminal)
            if net is not None and gate_net is not None:
                gates_on.setdefault(net.cluster_id, set()).add(gate_net.name or "")

    dbu = layout.dbu
    caps = []
    for polygon in db.Region(top.begin_shapes_rec(layout.layer(*LAYERS["mim"]))).merged().each():
        box = polygon.bbox()
        centre = box.center()
        bottom = l2n.probe_net(region["m5"], centre)
        top_plate = l2n.probe_net(region["tm1"], centre)
        if bottom is None or top_plate is None:
            raise PlacementError(f"a capacitor at {centre.x * dbu:.3f}, {centre.y * dbu:.3f} um lacks a plate")
        name = identify(gates_on.get(bottom.cluster_id, set()), top_plate.name)
        caps.append((name, centre.x * dbu, centre.y * dbu, box.width() * dbu, box.height() * dbu))

    positions = {}
    for name, x, y, _, _ in caps:
        if name is None:
            continue
        if name in positions:
            raise PlacementError(f"two units are {name}")
        positions[name] = (x, y)
    missing = [name for name in MAIN if name not in positions]
    if missing:
        raise PlacementError("main units not found: " + " ".join(missing))

    sizes = {(w, h) for name, _, _, w, h in caps if name is not None}
    if len(sizes) != 1:
        raise PlacementError(f"main units differ in size: {sorted(sizes)}")
    (width, height), = sizes
    units = [(x, y) for _, x, y, w, h in caps if abs(w - width) < 0.01 and abs(h - height) < 0.01]
    return positions, units, (width, height)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) not in (1, 2):
        sys.exit("usage: array_placement.py ARRAY.gds [EXTRACTED.spice]")
    netlist = argv[1] if len(argv) == 2 else os.environ.get("SIGNOFF_NETLIST")
    try:
        if not netlist:
            raise PlacementError("no extracted netlist given and SIGNOFF_NETLIST is not set")
        try:
            text = open(netlist).read()
        except OSError as error:
            raise PlacementError(f"cannot read {netlist}: {error}") from None
        positions, units, size = read_units(argv[0])
        check_extracted(positions, size, extracted_units(text))
        worst_x, worst_y = worst_offsets(positions)
        missing = missing_neighbours(positions, units)
    except PlacementError as error:
        print(f"array_placement: {error}", file=sys.stderr)
        return 1
    for name in MAIN:
        print(f"* {name} at {positions[name][0]:.3f}, {positions[name][1]:.3f} um")
    print(f"gradient_x_um = {worst_x:.4f}")
    print(f"gradient_y_um = {worst_y:.4f}")
    print(f"neighbours_missing = {missing}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
