"""Residue measurements of the stage benches: records, edges, reconstruction and jumps."""

import math

VREF = 0.4
FULL_SCALE = 0.8
VCM = 0.6
CM_LIMIT_MV = 20.0


class RecordError(ValueError):
    """A simulation record that is missing, short or garbled."""


def read_table(path, columns):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise RecordError(f"{path}: {error}") from error
    if len(lines) < 3:
        raise RecordError(f"{path}: {len(lines)} lines")
    header = lines[0]
    missing = [name for name in columns if name not in header]
    if missing:
        raise RecordError(f"{path}: no column {', '.join(missing)} in {' '.join(header)}")
    table = {name: [] for name in header}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise RecordError(f"{path}:{number}: {len(fields)} fields, {len(header)} expected")
        for name, field in zip(header, fields):
            try:
                value = float(field)
            except ValueError as error:
                raise RecordError(f"{path}:{number}: {field!r} is no number") from error
            if not math.isfinite(value):
                raise RecordError(f"{path}:{number}: {field!r}")
            table[name].append(value)
    time = table[header[0]]
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise RecordError(f"{path}: time does not increase")
    return table


def crossings(time, values, level, falling):
    """Times at which values cross level in one direction, linearly interpolated."""
    found = []
    for k in range(1, len(time)):
        before, after = values[k - 1] - level, values[k] - level
        if (falling and before > 0 >= after) or (not falling and before < 0 <= after):
            share = before / (before - after)
            found.append(time[k - 1] + share * (time[k] - time[k - 1]))
    return found


def sample(time, values, instant):
    """Value at instant, linearly interpolated."""
    if not time[0] <= instant <= time[-1]:
        raise RecordError(f"instant {instant:.4g} s outside the record")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= instant:
            low = middle
        else:
            high = middle
    span = time[high] - time[low]
    share = (instant - time[low]) / span if span else 0.0
    return values[low] + share * (values[high] - values[low])


def code_value(bits):
    """Three-bit two's complement code from its bit levels (True for a one), LSB first."""
    value = sum(1 << k for k, bit in enumerate(bits) if bit)
    if value == 4:
        raise RecordError("code -4 is never sent")
    return value - 8 if value & 4 else value


def follow(first, second):
    """Each instant of first with the earliest instant of second after it, while there is one."""
    pairs = []
    for instant in first:
        later = [t for t in second if t > instant]
        if not later:
            break
        pairs.append((instant, later[0]))
    return pairs


def read_instants(table, vdd, start=0.0):
    """(sampling, read) instants of every cycle: p1e falling after start, and p2e falling next."""
    time = table["time"]
    half = vdd / 2
    sampling = [t for t in crossings(time, table["p1e"], half, True) if t > start]
    return follow(sampling, crossings(time, table["p2e"], half, True))


def cycles(table, vdd, start=0.0):
    """(vin, D, r) of every cycle whose sampling edge (p1e falling) comes after start.

    vin is sampled when p1e falls; D and r are read when p2e falls next.
    """
    time = table["time"]
    vin = [p - n for p, n in zip(table["vinp_src"], table["vinn_src"])]
    residue = [p - n for p, n in zip(table["outp"], table["outn"])]
    records = []
    for instant, read in read_instants(table, vdd, start):
        bits = [sample(time, table[f"code{k}"], read) > vdd / 2 for k in range(3)]
        records.append((sample(time, vin, instant), code_value(bits), sample(time, residue, read)))
    return records


def read_common_modes(table, vdd, start=0.0):
    """Output common mode (outp + outn) / 2 when p2e falls, in every cycle that cycles() reads."""
    common = [(p + n) / 2 for p, n in zip(table["outp"], table["outn"])]
    return [sample(table["time"], common, read) for _, read in read_instants(table, vdd, start)]


def common_mode_error_mv(values, vcm=VCM):
    """Worst distance of the output common mode from vcm, in mV."""
    if not values:
        raise RecordError("no cycles")
    return 1e3 * max(abs(value - vcm) for value in values)


def check_common_mode(values, vcm=VCM, limit_mv=CM_LIMIT_MV):
    """Worst common-mode error in mV; a cycle off by more than limit_mv voids the run's residues."""
    worst = common_mode_error_mv(values, vcm)
    if worst > limit_mv:
        first = next(k for k, value in enumerate(values) if 1e3 * abs(value - vcm) > limit_mv)
        raise RecordError(f"output common mode {worst:.1f} mV from {vcm} V (first in cycle {first} read), "
                          f"over {limit_mv:g} mV")
    return worst


def ramp_error_pct(records, vref=VREF, full_scale=FULL_SCALE):
    """100 max |vin - (D vref + r) / 4| / full scale, with no offset or gain fitted out."""
    if not records:
        raise RecordError("no cycles")
    return 100 * max(abs(vin - (code * vref + residue) / 4) for vin, code, residue in records) / full_scale


def residue_peak_pct(records, vref=VREF):
    """100 max |r| / vref, so 100 is the edge of the back end's range."""
    if not records:
        raise RecordError("no cycles")
    return 100 * max(abs(residue) for _, _, residue in records) / vref


def signal_gain(records):
    """Slope of r against vin, fitted within each code so that the DAC steps drop out.

    records holds (vin, D, r); at least one code must hold two different inputs.
    """
    groups = {}
    for vin, code, r in records:
        groups.setdefault(code, []).append((vin, r))
    covariance = spread = 0.0
    for points in groups.values():
        if len(points) < 2:
            continue
        vin_mean = sum(v for v, _ in points) / len(points)
        r_mean = sum(r for _, r in points) / len(points)
        covariance += sum((v - vin_mean) * (r - r_mean) for v, r in points)
        spread += sum((v - vin_mean) ** 2 for v, _ in points)
    if spread <= 0:
        raise RecordError("no code holds two different inputs, so the signal gain is unknown")
    return covariance / spread


def jump_gain_error_pct(points, gain, vref=VREF):
    """Gain error from the residue jumps at the three positive thresholds.

    points holds, for each threshold, (vin, r) just below and (vin, r) just above it. The input's
    own share of the step is added back with the signal gain measured in the same run, so each
    jump is the DAC step at the threshold. The sum of the three jumps over 3 vref, less one, is the
    gain error.
    """
    if len(points) != 3:
        raise RecordError(f"{len(points)} thresholds, 3 expected")
    if not (math.isfinite(gain) and 3 < gain < 5):
        raise RecordError(f"signal gain {gain!r} is no stage gain")
    total = 0.0
    for (vin_below, r_below), (vin_above, r_above) in points:
        if vin_above <= vin_below:
            raise RecordError(f"input {vin_above:.4g} V is not above {vin_below:.4g} V")
        total += r_below - r_above + gain * (vin_above - vin_below)
    return 100 * (total / (3 * vref) - 1)


def trim_step_pct(error_start, start, error_other, other):
    """Gain error removed per trim code, from the errors measured at two codes."""
    if other == start:
        raise RecordError("both runs used one trim code")
    return (error_start - error_other) / (other - start)


def trim_code(error_pct, start, step_pct, codes=16):
    """Trim code that cancels a gain error measured at code start.

    A higher code adds feedback capacitance, so a positive error (gain high) asks for a higher
    code, one step per step_pct.
    """
    if not math.isfinite(error_pct):
        raise RecordError(f"gain error {error_pct!r}")
    if not (math.isfinite(step_pct) and step_pct > 0):
        raise RecordError(f"trim step {step_pct!r} % per code: the trim does not lower the gain")
    return min(codes - 1, max(0, start + round(error_pct / step_pct)))


def element_levels(table, vdd, start=0.0):
    """(pos, neg) bit lists, element 0 first, of every cycle that cycles() reads, at its read instant."""
    time = table["time"]
    levels = []
    for _, read in read_instants(table, vdd, start):
        pos = [sample(time, table[f"pos{e}"], read) > vdd / 2 for e in range(3)]
        neg = [sample(time, table[f"neg{e}"], read) > vdd / 2 for e in range(3)]
        if any(p and n for p, n in zip(pos, neg)):
            raise RecordError(f"an element is driven both ways at {read:.4g} s")
        levels.append((pos, neg))
    return levels
