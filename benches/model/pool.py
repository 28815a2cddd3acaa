#!/usr/bin/env python3
"""DEM on against off over a pooled set of drawn unit errors, with a model bench's parameters."""

import argparse
import math
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import blocks  # noqa: E402
import run as bench  # noqa: E402
import spurs  # noqa: E402


def read_parameters(path):
    """The model_params.txt that the model bench writes: one "name value" pair a line."""
    path = Path(path)
    if not path.is_file():
        raise blocks.BlockError(f"{path} is missing")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        try:
            if len(fields) != 2:
                raise ValueError
            values[fields[0]] = float(fields[1])
        except ValueError as error:
            raise blocks.BlockError(f"{path}:{number}: garbled line {line!r}") from error
        if not math.isfinite(values[fields[0]]):
            raise blocks.BlockError(f"{path}:{number}: {fields[0]} is {fields[1]}")
    if not values.get("unit_sigma", 0) > 0:
        raise blocks.BlockError(f"{path} gives no unit_sigma")
    return values


def one_draw(folder, draw, drawn, rate):
    return bench.sfdr_gain(folder, f"draw{draw}", drawn, rate)


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", help="folder of a model bench run, holding model_params.txt")
    parser.add_argument("--draws", type=int, default=200)
    parser.add_argument("--folder", required=True, help="folder for the runs and gains.csv")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--rate", type=int, default=1, choices=range(len(blocks.RATE_MHZ)),
                        help="rate code of the record's block runs (1, 10 MS/s, by default)")
    options = parser.parse_args(arguments)
    if options.draws < 1 or not 1 <= options.jobs <= 2:
        parser.error("at least one draw, and one or two jobs")

    folder = Path(options.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        values = read_parameters(Path(options.record) / "model_params.txt")
        sigma = values.pop("unit_sigma")
        # the same seed as the model bench, so the first draws are the bench's own
        sets = bench.draw_sets(values, sigma, options.draws)
        with ProcessPoolExecutor(options.jobs) as pool:
            gains = list(pool.map(one_draw, [folder] * len(sets), range(len(sets)), sets,
                                  [options.rate] * len(sets)))
        with open(folder / "gains.csv", "w") as out:
            out.write("draw,code,sfdr_gain_db\n")
            out.writelines(f"{draw},{blocks.trimmed_code(drawn)},{gain:.3f}\n"
                           for draw, (drawn, gain) in enumerate(zip(sets, gains)))
        first = gains[:bench.DRAWS]
        print(f"draws = {len(gains)}")
        print(f"unit_sigma_pct = {100 * sigma:.4f}")
        print(f"sfdr_gain_db = {spurs.median(gains):.2f}")
        print(f"first_{len(first)}_sfdr_gain_db = {spurs.median(first):.2f}")
    except (blocks.BlockError, spurs.SpurError) as error:
        sys.exit(f"dem pool: {error}")


if __name__ == "__main__":
    main()
