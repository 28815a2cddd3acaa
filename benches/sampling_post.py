#!/usr/bin/env python3
"""Third harmonic and SFDR of the values sampled by the sampling bench, from its record."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import residue  # noqa: E402
import spectrum  # noqa: E402

# as in benches/sampling.sp
SAMPLES = 64
SIGNAL_BIN = 31
WARMUP = 4
COLUMNS = ["time", "xp", "xn", "p1e", "p2", "bootp", "bootn", "vinp", "vinn"]

# The top plates are read this long before p2 falls, while every bottom plate is still on vcm.
READ_BEFORE = 2e-9


def samples_and_drive(table, vdd, period):
    """The sampled differential values and the smallest gate drive at a sampling instant."""
    times = table["time"]
    start = (WARMUP + 0.5) * period
    reads = [t for t in residue.crossings(times, table["p2"], vdd / 2, falling=True) if t > start]
    instants = [t for t in residue.crossings(times, table["p1e"], vdd / 2, falling=True) if t > WARMUP * period]
    if len(reads) < SAMPLES or len(instants) < SAMPLES:
        raise residue.RecordError(f"{min(len(reads), len(instants))} of {SAMPLES} samples in the record")

    values = []
    for instant in reads[:SAMPLES]:
        at = instant - READ_BEFORE
        values.append(residue.sample(times, table["xp"], at) - residue.sample(times, table["xn"], at))

    drive = min(
        residue.sample(times, table["boot" + side], instant) - residue.sample(times, table["vin" + side], instant)
        for instant in instants[:SAMPLES]
        for side in "pn"
    )
    return values, drive


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as error:
        sys.exit(f"{error.args[0]} is not set: run this bench through signoff")
    period = 1e-6 / float(os.environ.get("SIGNOFF_FS_MHZ", "10"))
    try:
        table = residue.read_table(folder / "sampling.dat", COLUMNS)
        values, drive = samples_and_drive(table, vdd, period)
        result = spectrum.analyse(values, SIGNAL_BIN, SAMPLES)
    except (residue.RecordError, spectrum.SpectrumError) as error:
        sys.exit(str(error))
    print(f"hd3_dbc = {result['hd3_dbc']:.2f}")
    print(f"sfdr_db = {result['sfdr_db']:.2f}")
    print(f"gate_drive_pct = {100 * drive / vdd:.1f}")


if __name__ == "__main__":
    main()
