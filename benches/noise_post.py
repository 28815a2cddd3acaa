#!/usr/bin/env python3
"""Input-referred noise estimate of the stage (OTA in hold plus sampled kT/C), and the OTA's noise by device group."""

import math
import os
import re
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

# The devices' integrated powers must add up to the output's within this fraction, and so must
# each device's parts to its total.
RECORD_TOLERANCE = 0.03

# groups of the breakdown by instance path, the first match winning
GROUPS = (
    ("pair", r"xota\.xm1[ab]"),
    ("m3", r"xota\.(xleg\d\.)?xm3[ab]"),
    ("m4", r"xota\.(xleg\d\.)?xm4[ab]"),
    ("m5", r"xota\.(xleg\d\.)?xm5[ab]"),
    ("m6", r"xota\.(xleg\d\.)?xm6[ab]"),
    ("m7", r"xota\.(xleg\d\.)?xm7[ab]"),
    ("m8", r"xota\.(xleg\d\.)?xm8[ab]"),
    ("zero_resistors", r"xota\.xrz[ab]"),
    ("sense", r"xota\.xr[ab]\d+"),
    ("cmfb", r"xcmfb\..+"),
    ("bias", r"xbias\..+|xota\.(xleg\d\.)?(xmbc|xmbd|xrbc|xmbs)"),
    ("array", r"xarray\..+"),
)
OTHER = "other"

# primitive elements that make noise in .noise
NOISY_PRIMITIVES = "rdjmnq"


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


def read_raw(path):
    """Vector names and columns of an ngspice ascii raw file of one real plot."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise residue.RecordError(f"{path}: {error}") from error
    header = {}
    for line in lines:
        if line in ("Variables:", "Values:"):
            break
        key, colon, value = line.partition(":")
        if colon:
            header[key.strip()] = value.strip()
    else:
        raise residue.RecordError(f"{path}: no variables and values, or not an ascii raw file")
    if header.get("Plotname") != "Noise Spectral Density Curves" or header.get("Flags") != "real":
        raise residue.RecordError(f"{path}: plot {header.get('Plotname')!r} with flags {header.get('Flags')!r}, "
                                  "not the real noise densities")
    try:
        count, points = int(header["No. Variables"]), int(header["No. Points"])
        start = lines.index("Variables:") + 1
        values = lines.index("Values:")
    except (KeyError, ValueError) as error:
        raise residue.RecordError(f"{path}: no variable or point count, or no variables or values") from error
    if values != start + count:
        raise residue.RecordError(f"{path}: {values - start} variables listed, {count} counted")

    names = []
    for index, line in enumerate(lines[start:values]):
        fields = line.split()
        if len(fields) < 2 or fields[0] != str(index):
            raise residue.RecordError(f"{path}:{start + index + 1}: {line.strip()!r} is not variable {index}")
        names.append(fields[1])
    if points < 2 or names[0] != "frequency":
        raise residue.RecordError(f"{path}: {points} points of {names[0]}, not a frequency sweep")

    words = " ".join(lines[values + 1:]).split()
    if len(words) != points * (count + 1):
        raise residue.RecordError(f"{path}: {len(words)} values for {points} points of {count} variables")
    columns = [[] for _ in names]
    for point in range(points):
        block = words[point * (count + 1):(point + 1) * (count + 1)]
        if block[0] != str(point):
            raise residue.RecordError(f"{path}: point {block[0]!r} where point {point} was due")
        for column, word in zip(columns, block[1:]):
            try:
                value = float(word)
            except ValueError as error:
                raise residue.RecordError(f"{path}: point {point}: {word!r} is no number") from error
            if not math.isfinite(value):
                raise residue.RecordError(f"{path}: point {point}: {word!r}")
            column.append(value)
    return names, columns


def split_record(names):
    """Each device's total and its parts, as indices into the names of a noise1 record.

    ngspice gives each device a bare entry for its total density and entries with a suffix for the
    parts of that total, some of them under one name twice (the PSP devices' two flicker sources,
    the rppd's two body and two end sources). A device's entries share everything up to the last
    dot, and a part is its total's name followed by an underscore and the source.
    """
    scopes = {}
    for index, name in enumerate(names):
        if name.startswith("onoise_") and name != "onoise_spectrum":
            scope, _, leaf = name.rpartition(".")
            scopes.setdefault(scope, []).append((leaf, index))
    totals, owned = {}, []
    for scope, entries in scopes.items():
        leaves = {leaf for leaf, _ in entries}
        for leaf, index in entries:
            owners = [other for other in leaves if leaf.startswith(other + "_")]
            name = ".".join(filter(None, (scope, max(owners, key=len) if owners else leaf)))
            if owners:
                owned.append((name, index))
            elif name in totals:
                raise residue.RecordError(f"the device total {name} is in the record twice")
            else:
                totals[name] = index
    parts = {}
    for name, index in owned:
        if name not in totals:
            raise residue.RecordError(f"{names[index]} is a part of {name}, which is itself a part")
        parts.setdefault(name, []).append(index)
    missing = sorted(name for name in totals if name not in parts)
    if missing:
        raise residue.RecordError(f"{len(missing)} device totals without parts, such as {missing[0]}")
    return totals, parts


def device_powers(names, columns, band=BAND_HZ):
    """Noise power of each device at the output over the band, and the output's, checked against each other.

    Densities add as squares, so a device's parts add up to its total and the totals to the output.
    """
    if "onoise_spectrum" not in names:
        raise residue.RecordError("no onoise_spectrum in the noise record")
    frequency = columns[0]

    def power(index):
        try:
            return integrated_rms(frequency, columns[index], *band) ** 2
        except residue.RecordError as error:
            raise residue.RecordError(f"{names[index]}: {error}") from error

    output = power(names.index("onoise_spectrum"))
    if not output > 0:
        raise residue.RecordError("the output noise integrates to zero")
    totals, parts = split_record(names)
    powers = {}
    for name, index in totals.items():
        powers[name] = power(index)
        summed = sum(power(part) for part in parts[name])
        if abs(summed - powers[name]) > RECORD_TOLERANCE * powers[name]:
            raise residue.RecordError(f"the parts of {name} add up to {summed:.4g} V2, "
                                      f"its total is {powers[name]:.4g} V2")
    summed = sum(powers.values())
    if abs(summed - output) > RECORD_TOLERANCE * output:
        raise residue.RecordError(f"the device totals add up to {summed:.4g} V2, the output to {output:.4g} V2")
    return powers, output


def netlist_statements(text):
    """Element and dot lines of a netlist, in lower case, continuations joined, control blocks left out."""
    statements, control = [], False
    for line in text.lower().splitlines():
        line = re.sub(r"\s*=\s*", "=", line.strip())
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not statements:
                raise residue.RecordError(f"the netlist begins with a continuation: {line!r}")
            statements[-1] += " " + line[1:].strip()
        elif line.startswith(".control"):
            control = True
        elif line.startswith(".endc"):
            control = False
        elif not control:
            statements.append(line)
    return statements


def noisy_instances(*paths):
    """Flat paths of the circuit's kit devices and noisy primitives, from the deck and its cells.

    A subcircuit that the files do not define is the kit's, and each of the kit's devices holds a
    noisy element (the capacitor its series resistor).
    """
    text = ""
    for path in paths:
        try:
            text += Path(path).read_text() + "\n"
        except OSError as error:
            raise residue.RecordError(f"{path}: {error}") from error
    top, definitions, body = [], {}, None
    for statement in netlist_statements(text):
        words = statement.split()
        if words[0] == ".subckt":
            if body is not None or len(words) < 2:
                raise residue.RecordError(f"a nested or nameless subcircuit: {statement!r}")
            body = definitions.setdefault(words[1], [])
        elif words[0] == ".ends":
            if body is None:
                raise residue.RecordError(f"{statement!r} closes no subcircuit")
            body = None
        elif not statement.startswith("."):
            (top if body is None else body).append(words)
    if body is not None:
        raise residue.RecordError("a subcircuit is not closed")

    instances = {}

    def expand(elements, prefix, depth):
        if depth > 20:
            raise residue.RecordError(f"subcircuits nested too deeply under {prefix}")
        for words in elements:
            name = prefix + words[0]
            if words[0].startswith("x"):
                plain = [word for word in words[1:] if "=" not in word]
                if len(plain) < 2:
                    raise residue.RecordError(f"the instance {name} names no subcircuit")
                if plain[-1] in definitions:
                    expand(definitions[plain[-1]], name + ".", depth + 1)
                else:
                    instances[name] = plain[-1]
            elif words[0][0] in NOISY_PRIMITIVES:
                instances[name] = words[0][0]

    expand(top, "", 0)
    return instances


def instance_of(device, instances):
    """The circuit's instance that holds a device of the record, such as xota.xm1a for n.xota.xm1a.nsg13_lv_pmos."""
    parts = device.removeprefix("onoise_").split(".")
    if len(parts) > 1:
        parts = parts[1:]
    for end in range(len(parts), 0, -1):
        path = ".".join(parts[:end])
        if path in instances:
            return path
    raise residue.RecordError(f"the record's {device} is no device of the circuit")


def group_of(instance):
    for group, pattern in GROUPS:
        if re.fullmatch(pattern, instance):
            return group
    return OTHER


def noise_shares(powers, output, instances):
    """Each group's share of the output noise power in percent.

    Every noisy instance of the circuit must be in the record, so a group reads zero only where the
    circuit has none of its devices.
    """
    if not any(group_of(instance) == "pair" for instance in instances):
        raise residue.RecordError("the circuit has no OTA input pair")
    found = {}
    for device, power in powers.items():
        instance = instance_of(device, instances)
        found[instance] = found.get(instance, 0) + power
    missing = sorted(set(instances) - set(found))
    if missing:
        raise residue.RecordError(f"{len(missing)} devices of the circuit are not in the noise record, "
                                  f"such as {', '.join(missing[:3])}")
    shares = {group: 0.0 for group, _ in GROUPS} | {OTHER: 0.0}
    for instance, power in found.items():
        shares[group_of(instance)] += 100 * power / output
    return shares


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

        powers, output = device_powers(*read_raw(folder / "noise1.raw"))
        # one output in both records
        if abs(math.sqrt(output) / figures["ota_out_noise"] - 1) > 1e-4:
            raise residue.RecordError(f"noise1.raw gives {1e6 * math.sqrt(output):.2f} uV at the output, "
                                      f"noise.dat {1e6 * figures['ota_out_noise']:.2f} uV")
        shares = noise_shares(powers, output, noisy_instances(folder / "run.sp", folder / "cells.spice"))
    except residue.RecordError as error:
        sys.exit(str(error))
    for name in ("ota_out_noise", "ota_noise", "ktc_noise", "total_noise"):
        print(f"{name}_uv = {1e6 * figures[name]:.2f}")
    for group, share in shares.items():
        print(f"noise_share_{group}_pct = {share:.2f}")


if __name__ == "__main__":
    main()
