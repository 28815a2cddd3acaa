"""Cells file of the stage for a trim run: a given array with the other leaf blocks' schematics."""

import argparse
import sys
import tomllib
from pathlib import Path

from trim.procedure import ROOT

CONFIG = ROOT / "signoff" / "geotrim.toml"


def leaf_schematics(config=CONFIG):
    """(cell, schematic path) of every leaf block that the stage configuration lists."""
    try:
        library = tomllib.loads(Path(config).read_text())["library"]
        cells, pattern = library["cells"], library["schematic"]
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        raise ValueError(f"{config}: no [library] cells and schematic ({error})") from error
    return [(cell, ROOT / pattern.format(cell=cell)) for cell in cells]


def cells_text(array_text, array_name, schematics):
    if ".subckt array " not in array_text.lower():
        raise ValueError(f"{array_name} holds no subcircuit array")
    parts = [f"* cells of the trim run\n* array from {array_name}\n{array_text.rstrip()}\n"]
    for cell, path in schematics:
        if cell != "array":
            parts.append(f"* {cell}\n{path.read_text().rstrip()}\n")
    return "\n".join(parts)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m trim.cells", description=__doc__)
    parser.add_argument("array", type=Path, help="netlist of the array subcircuit, extracted or schematic")
    parser.add_argument("out", type=Path)
    args = parser.parse_args(argv)
    try:
        text = cells_text(args.array.read_text(), args.array, leaf_schematics())
    except (OSError, ValueError) as error:
        sys.exit(f"trim.cells: {error}")
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(text)


if __name__ == "__main__":
    main()
