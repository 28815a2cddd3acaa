#!/usr/bin/env python3
"""Copy of the array netlist with both feedback units changed by a known share of their capacitance."""

import argparse
import re
import sys
from pathlib import Path

# cmim_core at cap_typ: area and perimeter terms, with w and l in um
AREA_FF = 1.5
PERIMETER_FF = 0.04
FEEDBACK = re.compile(r"^(x\S*\s+(?:xp\s+bfp|xn\s+bfn)\s+cap_cmim\b)(.*)$", re.I)
SIZE = re.compile(r"\b([wl])\s*=\s*([0-9.]+(?:e-?\d+)?)u\b", re.I)
# widths are written to 1 nm, which moves the change by under 0.005 % of the unit
TOLERANCE_PCT = 0.01


def capacitance_ff(width, length):
    return AREA_FF * width * length + PERIMETER_FF * 2 * (width + length)


def width_for(width, length, change_pct):
    """Width that moves the unit's capacitance by change_pct %, length kept, to 1 nm."""
    target = capacitance_ff(width, length) * (1 + change_pct / 100)
    return round((target - 2 * PERIMETER_FF * length) / (AREA_FF * length + 2 * PERIMETER_FF), 3)


def change_feedback(text, change_pct):
    """The netlist with each side's feedback unit resized, and the change realised in %."""
    lines = text.splitlines()
    found = {}
    for number, line in enumerate(lines):
        match = FEEDBACK.match(line)
        if not match:
            continue
        side = match[1].split()[1].lower()
        if side in found:
            raise ValueError(f"two feedback units on {side}")
        sizes = {key.lower(): float(value) for key, value in SIZE.findall(match[2])}
        if set(sizes) != {"w", "l"}:
            raise ValueError(f"no w and l in micrometres: {line.strip()}")
        width = width_for(sizes["w"], sizes["l"], change_pct)
        realised = 100 * (capacitance_ff(width, sizes["l"]) / capacitance_ff(sizes["w"], sizes["l"]) - 1)
        if abs(realised - change_pct) > TOLERANCE_PCT:
            raise ValueError(f"{change_pct} % is out of reach of this unit ({realised:.4f} %)")
        rest = SIZE.sub(lambda size: f"{size[1]}={width:g}u" if size[1].lower() == "w" else size[0], match[2])
        lines[number] = match[1] + rest
        found[side] = realised
    if sorted(found) != ["xn", "xp"]:
        raise ValueError(f"feedback units found on {', '.join(sorted(found)) or 'neither side'}, xp and xn expected")
    if ".subckt array" not in text.lower():
        raise ValueError("no subcircuit array")
    return "\n".join(lines) + "\n", found["xp"]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("array", type=Path)
    parser.add_argument("out", type=Path)
    parser.add_argument("--change", type=float, default=-1.0, help="capacitance change in %% (default: %(default)s)")
    args = parser.parse_args(argv)
    try:
        text, realised = change_feedback(args.array.read_text(), args.change)
    except (OSError, ValueError) as error:
        sys.exit(f"{args.array}: {error}")
    title = f"* array with both feedback units {realised:+.4f} % in capacitance, from {args.array}\n"
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(title + text)
    print(f"feedback_change_pct = {realised:.4f}")


if __name__ == "__main__":
    main()
