#!/usr/bin/env python3
"""Datasheet plots from a sign-off run's records: python3 doc/plots.py RECORDS OUT_FOLDER."""

import cmath
import csv
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy  # noqa: E402

BENCHES = Path(__file__).resolve().parents[1] / "benches"
sys.path.insert(0, str(BENCHES))

import residue  # noqa: E402
import sampling_post  # noqa: E402
import settle_post  # noqa: E402
import spectrum  # noqa: E402

VREF = 0.4
FULL_SCALE = 0.8
DPI = 90
WIDTH_PX = 600
EXTRACTED = "transistors, extracted array"

# comparator bench: cycle n samples 3 mV x n - 39 mV from the nominal threshold
COMPARATOR_STEP_MV = 3
COMPARATOR_START_MV = -40.5
THRESHOLDS_MV = [-250, -150, -50, 50, 150, 250]
THRESHOLD_LIMIT_MV = 30
COMPARATOR_LINE = re.compile(r"comparator th(\d): first high in cycle (\d+), threshold error (\S+) mV")


class PlotError(RuntimeError):
    """A record that a plot needs is missing or garbled."""


# records

def need(path):
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    return path


def read_csv(path, columns):
    """Named columns of a CSV record as lists of floats."""
    try:
        with open(need(path), newline="") as handle:
            reader = csv.DictReader(handle)
            missing = [name for name in columns if name not in (reader.fieldnames or [])]
            if missing:
                raise PlotError(f"{path}: no column {', '.join(missing)}")
            table = {name: [] for name in columns}
            for number, row in enumerate(reader, start=2):
                for name in columns:
                    try:
                        value = float(row[name])
                    except (TypeError, ValueError) as error:
                        raise PlotError(f"{path}:{number}: {name} is {row[name]!r}") from error
                    if not math.isfinite(value):
                        raise PlotError(f"{path}:{number}: {name} is {row[name]!r}")
                    table[name].append(value)
    except csv.Error as error:
        raise PlotError(f"{path}: {error}") from error
    if not table[columns[0]]:
        raise PlotError(f"{path}: no rows")
    return table


def deck_parameter(path, name):
    """Value of the first '.param NAME=number' line of a run's deck."""
    pattern = re.compile(rf"^\.param\s+{re.escape(name)}\s*=\s*([-+0-9.eE]+)\s*$", re.IGNORECASE)
    for line in need(path).read_text().splitlines():
        match = pattern.match(line.strip())
        if match:
            return float(match.group(1))
    raise PlotError(f"{path}: no .param {name}")


def printed_figure(path, name):
    """The one 'name = number' line that a bench printed into its log."""
    values = []
    for line in need(path).read_text().splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[0] == name and fields[1] == "=":
            try:
                values.append(float(fields[2]))
            except ValueError as error:
                raise PlotError(f"{path}: {line.strip()!r}") from error
    if len(values) != 1:
        raise PlotError(f"{path}: {len(values)} values of {name}")
    return values[0]


def complex_record(path, name):
    """Frequency and complex values of a wrdata record, where a complex vector fills two columns."""
    try:
        with open(need(path)) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise PlotError(f"{path}: {error}") from error
    if len(lines) < 3 or lines[0] != ["frequency", name, name]:
        raise PlotError(f"{path}: expected the columns frequency, {name} (real), {name} (imaginary)")
    frequency, values = [], []
    for number, fields in enumerate(lines[1:], start=2):
        try:
            f, real, imaginary = (float(field) for field in fields)
        except ValueError as error:
            raise PlotError(f"{path}:{number}: {' '.join(fields)!r}") from error
        if not all(math.isfinite(v) for v in (f, real, imaginary)):
            raise PlotError(f"{path}:{number}: {' '.join(fields)!r}")
        frequency.append(f)
        values.append(complex(real, imaginary))
    if any(later <= earlier for earlier, later in zip(frequency, frequency[1:])) or frequency[0] <= 0:
        raise PlotError(f"{path}: the frequencies are not positive and increasing")
    return frequency, values


def comparator_errors_mv(path):
    """Signed threshold error of each comparator, th0 to th5, from one sample's log.

    A first high decision in cycle n puts the threshold 3 mV x n - 40.5 mV from nominal. The largest
    magnitude must equal the threshold_error_mv that the sample printed.
    """
    found = {}
    for line in need(path).read_text().splitlines():
        match = COMPARATOR_LINE.search(line)
        if match:
            index, cycle = int(match.group(1)), int(match.group(2))
            if index in found:
                raise PlotError(f"{path}: comparator th{index} appears twice")
            found[index] = COMPARATOR_STEP_MV * cycle + COMPARATOR_START_MV
    if sorted(found) != list(range(len(THRESHOLDS_MV))):
        raise PlotError(f"{path}: decisions of comparators {sorted(found)}, expected th0 to th5")
    errors = [found[index] for index in range(len(THRESHOLDS_MV))]
    worst = printed_figure(path, "threshold_error_mv")
    if abs(max(abs(error) for error in errors) - worst) > 1e-6:
        raise PlotError(f"{path}: worst error {max(map(abs, errors))} mV, but the bench printed {worst} mV")
    return errors


def sample_folders(folder, corner):
    """The mismatch samples of a corner, in sample order."""
    pattern = re.compile(rf"^{re.escape(corner)}_sample_(\d+)$")
    found = sorted((int(match.group(1)), path) for path in folder.glob(f"{corner}_sample_*")
                   if (match := pattern.match(path.name)))
    if not found:
        raise PlotError(f"{folder}: no {corner}_sample_N folders")
    return found


def gain_db_at(frequency, values, at):
    """|T| in dB at frequency at, interpolated on a log frequency axis."""
    if not frequency[0] <= at <= frequency[-1]:
        raise PlotError(f"{at:.4g} Hz is outside the sweep")
    for k in range(1, len(frequency)):
        if frequency[k] >= at:
            share = math.log(at / frequency[k - 1]) / math.log(frequency[k] / frequency[k - 1])
            low, high = (20 * math.log10(abs(values[j])) for j in (k - 1, k))
            return low + share * (high - low)
    raise PlotError(f"{at:.4g} Hz is outside the sweep")


def levels_dbc(levels, signal_bin):
    """Bin levels relative to the signal's bin, in dB, floored at -200 dB."""
    reference = levels[signal_bin]
    if not reference > 0:
        raise PlotError("the signal bin is empty")
    return [20 * math.log10(max(level / reference, 1e-10)) for level in levels]


def hold_start(table, vdd, read):
    """The rising edge of p2e that opens the hold phase read at instant read."""
    rises = [t for t in residue.crossings(table["time"], table["xstage.p2e"], vdd / 2, False) if t < read]
    if not rises:
        raise PlotError("no hold phase before the read instant")
    return rises[-1]


# drawing

def figure(height_px, rows=1, sharex=True):
    return plt.subplots(rows, 1, figsize=(WIDTH_PX / DPI, height_px / DPI), sharex=sharex)


def save(fig, target, sources):
    fig.tight_layout()
    fig.savefig(target, dpi=DPI, metadata={
        "Software": "doc/plots.py",
        "Description": "Generated by make plots from " + ", ".join(str(path) for path in sources),
    })
    plt.close(fig)


def plot_residue(records, target):
    source = records / "stage/tt/ramp_cycles.csv"
    table = read_csv(source, ["vin", "code", "residue"])
    fig, axis = figure(400)
    axis.plot(table["vin"], table["residue"], ".", markersize=4, label="simulated")
    for code in sorted(set(int(c) for c in table["code"])):
        span = [v for v, c in zip(table["vin"], table["code"]) if int(c) == code]
        ends = [min(span), max(span)]
        axis.plot(ends, [4 * v - code * VREF for v in ends], color="grey", linewidth=0.8,
                  label="4 vin - D Vref" if code == table["code"][0] else None)
    for level in (-VREF, VREF):
        axis.axhline(level, color="grey", linestyle="--", linewidth=0.8)
    axis.set_xlabel("differential input (V)")
    axis.set_ylabel("residue (V)")
    axis.set_title(f"Residue transfer, 100-cycle ramp, tt ({EXTRACTED})", fontsize=10)
    axis.legend(fontsize=8)
    axis.grid(True, linewidth=0.3)
    save(fig, target, [source])


def plot_ramp(records, target):
    source = records / "stage/tt/ramp_cycles.csv"
    table = read_csv(source, ["vin", "code", "residue"])
    vin, code, residue_v = table["vin"], table["code"], table["residue"]
    error = [100 * (v - (c * VREF + r) / 4) / FULL_SCALE for v, c, r in zip(vin, code, residue_v)]
    fig, (top, bottom) = figure(500, rows=2)
    top.plot(vin, residue_v, ".-", markersize=3)
    for level in (-VREF, VREF):
        top.axhline(level, color="grey", linestyle="--", linewidth=0.8)
    top.set_ylabel("residue (V)")
    top.set_title(f"Stage ramp, tt ({EXTRACTED})", fontsize=10)
    top.grid(True, linewidth=0.3)
    bottom.plot(vin, error, ".-", markersize=3)
    for level in (-0.1, 0.1):
        bottom.axhline(level, color="red", linestyle="--", linewidth=0.8)
    bottom.set_ylabel("rebuilt input error (% FS)")
    bottom.set_xlabel("differential input (V)")
    bottom.grid(True, linewidth=0.3)
    save(fig, target, [source])


def plot_settling(records, target):
    folder = records / "settle/tt"
    vdd = deck_parameter(folder / "run.sp", "vdd")
    try:
        table = residue.read_table(need(folder / "settle.dat"), settle_post.COLUMNS)
        step, long, _ = settle_post.reads(table, vdd)
        time = table["time"]
        diff = [p - n for p, n in zip(table["outp"], table["outn"])]
        final = residue.sample(time, diff, long)
        read = residue.sample(time, diff, step)
    except residue.RecordError as error:
        raise PlotError(f"{folder / 'settle.dat'}: {error}") from error
    start = hold_start(table, vdd, step)
    error_pct = 100 * abs(read - final) / FULL_SCALE
    if abs(error_pct - printed_figure(folder / "post.log", "error_pct")) > 2e-5:
        raise PlotError(f"{folder}: the record gives {error_pct:.5f} % FS, unlike its post.log")

    fig, (top, bottom) = figure(500, rows=2, sharex=False)
    window = [k for k, t in enumerate(time) if start - 60e-9 <= t <= long + 10e-9]
    top.plot([1e9 * time[k] for k in window], [diff[k] for k in window], linewidth=0.9)
    top.plot([1e9 * step, 1e9 * long], [read, final], "o", color="red", markersize=4, label="residue reads")
    top.set_xlabel("time (ns)")
    top.set_ylabel("residue (V)")
    top.set_title(f"Full-scale step and long hold, tt ({EXTRACTED})", fontsize=10)
    top.legend(fontsize=8)
    top.grid(True, linewidth=0.3)

    hold = [k for k, t in enumerate(time) if start <= t <= step]
    bottom.semilogy([1e9 * (time[k] - start) for k in hold],
                    [max(100 * abs(diff[k] - final) / FULL_SCALE, 1e-6) for k in hold], linewidth=0.9)
    bottom.axhline(0.1, color="red", linestyle="--", linewidth=0.8, label="0.1 % FS")
    bottom.axvline(1e9 * (step - start), color="grey", linestyle=":", linewidth=0.8)
    bottom.annotate(f"{error_pct:.4f} % FS at the read", (1e9 * (step - start), max(error_pct, 1e-6)),
                    xytext=(-150, 20), textcoords="offset points", fontsize=8,
                    arrowprops={"arrowstyle": "->", "linewidth": 0.6})
    bottom.set_xlabel("time from the start of hold (ns)")
    bottom.set_ylabel("error to the long hold (% FS)")
    bottom.legend(fontsize=8)
    bottom.grid(True, which="both", linewidth=0.3)
    save(fig, target, [folder / "settle.dat"])


def plot_loop(records, target):
    folder = records / "loop/tt"
    frequency, loop = complex_record(folder / "loop.dat", "tdiff")
    margin = printed_figure(folder / "run.log", "pm_deg")
    crossover = 1e6 * printed_figure(folder / "run.log", "ugf_mhz")
    if abs(gain_db_at(frequency, loop, crossover)) > 0.5:
        raise PlotError(f"{folder}: the loop gain at the printed crossover is not 0 dB")

    magnitude = [20 * math.log10(abs(value)) for value in loop]
    phase = numpy.degrees(numpy.unwrap([cmath.phase(value) for value in loop]))
    phase_at = float(numpy.interp(math.log(crossover), numpy.log(frequency), phase))
    fig, (top, bottom) = figure(500, rows=2)
    top.semilogx(frequency, magnitude, linewidth=1)
    top.axhline(0, color="grey", linewidth=0.8)
    top.axvline(crossover, color="grey", linestyle=":", linewidth=0.8)
    top.set_ylabel("loop gain (dB)")
    top.set_title(f"Differential hold loop, tt ({EXTRACTED})", fontsize=10)
    top.grid(True, which="both", linewidth=0.3)
    bottom.semilogx(frequency, phase, linewidth=1)
    bottom.axhline(-180, color="red", linestyle="--", linewidth=0.8)
    bottom.axvline(crossover, color="grey", linestyle=":", linewidth=0.8)
    bottom.annotate("", (crossover, phase_at), xytext=(crossover, -180),
                    arrowprops={"arrowstyle": "<->", "color": "red", "linewidth": 0.8})
    bottom.text(crossover * 1.3, (phase_at - 180) / 2,
                f"{margin:.1f} deg at {crossover / 1e6:.1f} MHz", fontsize=8, color="red")
    bottom.set_xlabel("frequency (Hz)")
    bottom.set_ylabel("phase (deg)")
    bottom.set_ylim(min(-200, min(phase) - 10), 20)
    bottom.grid(True, which="both", linewidth=0.3)
    save(fig, target, [folder / "loop.dat", folder / "run.log"])


def plot_comparators(records, target):
    folder = records / "comparators"
    fig, axes = figure(700, rows=3)
    sources = []
    for axis, corner in zip(axes, ("tt", "ss_cold", "ss_hot")):
        samples = sample_folders(folder, corner)
        errors = [comparator_errors_mv(path / "run.log") for _, path in samples]
        numbers = [number for number, _ in samples]
        for index, threshold in enumerate(THRESHOLDS_MV):
            axis.plot(numbers, [row[index] for row in errors], "o-", markersize=3, linewidth=0.6,
                      label=f"{threshold:+d} mV")
        for level in (-THRESHOLD_LIMIT_MV, THRESHOLD_LIMIT_MV):
            axis.axhline(level, color="red", linestyle="--", linewidth=0.8)
        axis.set_ylabel("threshold error (mV)")
        axis.set_title(f"Comparator thresholds over {len(samples)} mismatch samples, {corner} (schematic)",
                       fontsize=10)
        axis.grid(True, linewidth=0.3)
        sources.append(folder / f"{corner}_sample_N/run.log")
    axes[0].legend(fontsize=7, ncol=6, loc="lower center")
    axes[-1].set_xlabel("mismatch sample")
    save(fig, target, sources)


def plot_spectrum(records, target):
    folder = records / "sampling/tt"
    vdd = deck_parameter(folder / "run.sp", "vdd")
    period = 1e-6 / deck_parameter(folder / "run.sp", "fs_mhz")
    try:
        table = residue.read_table(need(folder / "sampling.dat"), sampling_post.COLUMNS)
        values, _ = sampling_post.samples_and_drive(table, vdd, period)
        result = spectrum.analyse(values, sampling_post.SIGNAL_BIN, sampling_post.SAMPLES)
    except (residue.RecordError, spectrum.SpectrumError) as error:
        raise PlotError(f"{folder / 'sampling.dat'}: {error}") from error
    if abs(result["hd3_dbc"] - printed_figure(folder / "post.log", "hd3_dbc")) > 0.01:
        raise PlotError(f"{folder}: the record gives {result['hd3_dbc']:.2f} dBc, unlike its post.log")
    levels = levels_dbc(spectrum.magnitudes(values), sampling_post.SIGNAL_BIN)
    third = spectrum.alias(3 * sampling_post.SIGNAL_BIN, sampling_post.SAMPLES)

    fig, axis = figure(400)
    bins = list(range(1, len(levels)))
    axis.vlines(bins, -200, levels[1:], linewidth=1.5)
    axis.plot([third], [levels[third]], "o", color="red", markersize=4)
    axis.annotate(f"third harmonic {result['hd3_dbc']:.1f} dBc", (third, levels[third]),
                  xytext=(-140, 15), textcoords="offset points", fontsize=8)
    axis.set_ylim(max(-200, min(levels[1:]) - 10), 10)
    axis.set_xlabel(f"bin (of {sampling_post.SAMPLES} samples; the sine is in bin {sampling_post.SIGNAL_BIN})")
    axis.set_ylabel("level (dBc)")
    axis.set_title(f"Sampled sine near Nyquist, tt ({EXTRACTED})", fontsize=10)
    axis.grid(True, linewidth=0.3)
    save(fig, target, [folder / "sampling.dat"])


def plot_model_residue(records, target):
    source = records / "stage/tt/model_cycles.csv"
    table = read_csv(source, ["vin", "code", "residue", "model_residue"])
    fig, (top, bottom) = figure(500, rows=2)
    top.plot(table["vin"], table["residue"], ".", markersize=4, label="transistors, extracted array")
    top.plot(table["vin"], table["model_residue"], "x", markersize=4, label="model")
    top.set_ylabel("residue (V)")
    top.set_title("Model against transistors, tt (model; transistors, extracted array)", fontsize=10)
    top.legend(fontsize=8)
    top.grid(True, linewidth=0.3)
    bottom.plot(table["vin"], [1e3 * (m - r) for m, r in zip(table["model_residue"], table["residue"])],
                ".-", markersize=3)
    bottom.set_xlabel("differential input (V)")
    bottom.set_ylabel("model less transistors (mV)")
    bottom.grid(True, linewidth=0.3)
    save(fig, target, [source])


def plot_dem_spectra(records, target):
    source = records / "model/tt/spectra.csv"
    table = read_csv(source, ["bin", "dem_off_db", "dem_on_db"])
    fig, (top, bottom) = figure(500, rows=2)
    # Below about -140 dB the model's record holds only rounding.
    for axis, name, label in ((top, "dem_off_db", "DEM off"), (bottom, "dem_on_db", "DEM on")):
        axis.plot(table["bin"], table[name], linewidth=0.6)
        axis.set_ylim(-140, 5)
        axis.set_ylabel(f"{label} (dBc)")
        axis.grid(True, linewidth=0.3)
    top.set_title("Output spectrum, first drawn set of unit errors, tt (model)", fontsize=10)
    bottom.set_xlabel("bin of 2048 samples")
    save(fig, target, [source])


PLOTS = [
    ("residue_tt.png", plot_residue),
    ("ramp_tt.png", plot_ramp),
    ("settle_tt.png", plot_settling),
    ("loop_tt.png", plot_loop),
    ("comparators.png", plot_comparators),
    ("sampling_tt.png", plot_spectrum),
    ("model_residue_tt.png", plot_model_residue),
    ("dem_spectra_tt.png", plot_dem_spectra),
]


def main(records, out):
    records, out = Path(records), Path(out)
    if not records.is_dir():
        raise PlotError(f"{records} is not a records folder")
    out.mkdir(parents=True, exist_ok=True)
    failures = []
    for name, draw in PLOTS:
        try:
            draw(records, out / name)
            print(f"wrote {out / name}")
        except PlotError as error:
            failures.append(f"{name}: {error}")
    if failures:
        raise PlotError("\n".join(failures))


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: python3 doc/plots.py RECORDS OUT_FOLDER")
    try:
        main(sys.argv[1], sys.argv[2])
    except PlotError as error:
        sys.exit(f"plots failed:\n{error}")
