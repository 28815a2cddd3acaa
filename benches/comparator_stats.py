"""Mean, sigma and worst of the comparators' signed threshold errors: python3 benches/comparator_stats.py RECORDS."""

import csv
import math
import re
import sys
from pathlib import Path

ROWS = ("comparator_threshold", "comparator_threshold_hot")
COMPARATORS = 6
WHERE = re.compile(r"^(\w+) sample (\d+)$")
FOLDER = re.compile(r"^(\w+)_sample_(\d+)$")


class RecordError(RuntimeError):
    """A record that the statistics need is missing or garbled."""


def spec_folder(records):
    """The folder that holds values.csv, given it or the run's --out folder."""
    records = Path(records)
    for folder in (records, records / "spec"):
        if (folder / "values.csv").is_file():
            return folder
    raise RecordError(f"{records}: no values.csv, nor spec/values.csv")


def worst_errors(path):
    """The worst error that the rows read in each sample, keyed by (corner, sample)."""
    worst = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if not {"row", "where", "value"} <= set(reader.fieldnames or []):
            raise RecordError(f"{path}: expected the columns row, where and value")
        for number, line in enumerate(reader, start=2):
            if line["row"] not in ROWS:
                continue
            match = WHERE.match(line["where"] or "")
            if not match:
                raise RecordError(f"{path}:{number}: {line['where']!r} names no corner and sample")
            try:
                value = float(line["value"])
            except (TypeError, ValueError) as error:
                raise RecordError(f"{path}:{number}: value {line['value']!r}") from error
            if not math.isfinite(value):
                raise RecordError(f"{path}:{number}: value {line['value']!r}")
            key = (match.group(1), int(match.group(2)))
            if key in worst and worst[key] != value:
                raise RecordError(f"{path}: {line['where']} reads {worst[key]} and {value} mV")
            worst[key] = value
    if not worst:
        raise RecordError(f"{path}: no sample of {' or '.join(ROWS)}")
    return worst


def printed(path, name):
    """The one 'name = number' line of a run's log."""
    values = []
    for line in path.read_text().splitlines():
        fields = line.split()
        if fields[:2] == [name, "="]:
            if len(fields) != 3:
                raise RecordError(f"{path}: {line.strip()!r}")
            try:
                values.append(float(fields[2]))
            except ValueError as error:
                raise RecordError(f"{path}: {line.strip()!r}") from error
    if len(values) != 1 or not math.isfinite(values[0]):
        raise RecordError(f"{path}: {len(values)} values of {name}")
    return values[0]


def shifts_mv(path, worst):
    """Signed threshold errors of comparators 0 to 5 in one sample, checked against its worst."""
    if not path.is_file():
        raise RecordError(f"{path} is missing")
    shifts = [printed(path, f"threshold_shift{index}_mv") for index in range(COMPARATORS)]
    largest = max(abs(shift) for shift in shifts)
    for name, value in (("values.csv", worst), ("threshold_error_mv", printed(path, "threshold_error_mv"))):
        if abs(largest - value) > 1e-6:
            raise RecordError(f"{path}: largest signed error {largest} mV, but {name} reads {value} mV")
    return shifts


def statistics(records):
    """Per corner: samples, mean, sigma and the worst error with its sample and comparator."""
    folder = spec_folder(records)
    worst = worst_errors(folder / "values.csv")
    runs = folder / "comparators"
    found = {(match.group(1), int(match.group(2))) for path in runs.glob("*_sample_*")
             if (match := FOLDER.match(path.name))}
    if found != set(worst):
        raise RecordError(f"{runs}: sample folders {sorted(found)} differ from values.csv's {sorted(worst)}")
    corners = {}
    for corner, sample in sorted(worst):
        shifts = shifts_mv(runs / f"{corner}_sample_{sample}" / "run.log", worst[corner, sample])
        corners.setdefault(corner, []).append((sample, shifts))
    result = {}
    for corner, samples in corners.items():
        values = [shift for _, shifts in samples for shift in shifts]
        if len(values) < 2:
            raise RecordError(f"{corner}: one value gives no sigma")
        mean = sum(values) / len(values)
        sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
        error, sample, index = max((abs(shift), sample, index) for sample, shifts in samples
                                   for index, shift in enumerate(shifts))
        result[corner] = {"samples": len(samples), "mean_mv": mean, "sigma_mv": sigma,
                          "worst_mv": error, "worst_sample": sample, "worst_comparator": index}
    return result


def main(argv):
    if len(argv) != 1:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        result = statistics(argv[0])
    except (OSError, RecordError) as error:
        print(f"comparator_stats: {error}", file=sys.stderr)
        return 1
    for corner, figures in result.items():
        print(f"{corner}: {figures['samples']} samples, mean {figures['mean_mv']:+.2f} mV, "
              f"sigma {figures['sigma_mv']:.2f} mV, worst {figures['worst_mv']:.1f} mV "
              f"(sample {figures['worst_sample']}, th{figures['worst_comparator']})")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
