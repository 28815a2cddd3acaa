#!/usr/bin/env python3
"""Input-referred noise estimate of the stage from the noise bench: OTA in hold plus sampled kT/C."""

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import residue  # noqa: E402

BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15
STAGE_GAIN = 4

# The next stage samples the residue through switches far faster than the hold loop, and all
# the output noise that the loop passes folds into that sample. We therefore integrate up to
# 10 GHz, where the density is decades below its plateau, and down to 10 kHz, where the bench's
# floating x nodes (reset every cycle in the stage) stop being a fair model.
BAND_HZ = (10e3, 10e9)


def integrated_rms(frequency, density, low, high):
    """Root-mean-square value of a noise density (per root hertz) between low and high.

    The variance is integrated as density squared times f over ln f with the trapezoidal rule,
    which is exact for 1/f noise and close for a log sweep of a smooth spectrum.
    """
    if len(frequency) != len(density) or len(frequency) < 2:
        raise residue.RecordError(f"{len(frequency)} frequencies and {len(density)} densities")
    if any(value < 0 or not math.isfinite(value) for value in density):
        raise residue.RecordError("a noise density is negative or not a number")
    if any(later <= earlier for earlier, later in zip(frequency, frequency[1:])) or frequency[0] <= 0:
        raise residue.RecordError("the frequencies are not positive and increasing")
    if frequency[0] > low * (1 + 1e-6) or frequency[-1] < high * (1 - 1e-6):
        raise residue.RecordError(f"the sweep {frequency[0]:.3g} to {frequency[-1]:.3g} Hz does not cover "
                                  f"{low:.3g} to {high:.3g} Hz")
    inside = [(f, d) for f, d in zip(frequency, density) if low * (1 - 1e-6) <= f <= high * (1 + 1e-6)]
    points = [(math.log(f), d * d * f) for f, d in inside]
    variance = sum((x1 - x0) * (y0 + y1) / 2 for (x0, y0), (x1, y1) in zip(points, points[1:]))
    return math.sqrt(variance)


def sampled_ktc_rms(capacitance, temperature_c):
    """Differential rms of the kT/C that each side leaves on its sampling capacitance."""
    if not capacitance > 0:
        raise residue.RecordError(f"sampling capacitance {capacitance!r} F")
    return math.sqrt(2 * BOLTZMANN * (temperature_c + ZERO_CELSIUS) / capacitance)


def estimate(frequency, density, capacitance, temperature_c, band=BAND_HZ, gain=STAGE_GAIN):
    """Noise figures in V rms: OTA at the output and at the input, kT/C, and their sum at the input."""
    output = integrated_rms(frequency, density, *band)
    ktc = sampled_ktc_rms(capacitance, temperature_c)
    return {
        "ota_out_noise": output,
        "ota_noise": output / gain,
        "ktc_noise": ktc,
        "total_noise": math.hypot(output / gain, ktc),
    }


def read_capacitance(path):
    """Sampling capacitance per side in farads, from the deck's one-value record in fF."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise residue.RecordError(f"{path}: {error}") from error
    if len(lines) != 2 or "sample_cap_ff" not in lines[0] or len(lines[1]) != len(lines[0]):
        raise residue.RecordError(f"{path}: no single sample_cap_ff value")
    try:
        value = float(lines[1][lines[0].index("sample_cap_ff")])
    except ValueError as error:
        raise residue.RecordError(f"{path}: {error}") from error
    return value * 1e-15


def check_solver(path):
    """KLU breaks .noise, so a log in which ngspice chose it voids the run."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise residue.RecordError(f"{path}: {error}") from error
    if "KLU" in text or "SPARSE" not in text:
        raise residue.RecordError(f"{path}: the noise analysis must run on the sparse solver, not KLU")


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        temperature = float(os.environ["SIGNOFF_TEMP"])
    except KeyError as error:
        sys.exit(f"{error.args[0]} is not set: run this bench through signoff")
    try:
        check_solver(folder / "run.log")
        table = residue.read_table(folder / "noise.dat", ["frequency", "onoise_spectrum"])
        capacitance = read_capacitance(folder / "sample_cap.dat")
        figures = estimate(table["frequency"], table["onoise_spectrum"], capacitance, temperature)
    except residue.RecordError as error:
        sys.exit(str(error))
    for name in ("ota_out_noise", "ota_noise", "ktc_noise", "total_noise"):
        print(f"{name}_uv = {1e6 * figures[name]:.2f}")


if __name__ == "__main__":
    main()
