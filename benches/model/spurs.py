"""Third harmonic of the stage with DEM frozen: from the model's samples and in closed form.

The closed form follows "Analysis of Dynamic Element Matching (DEM) in Pipelined ADCs"
(Taherzadeh-Sani and Hamoui), Section II: with the back end ideal, the rebuilt input is the
input plus a gain term plus a staircase, one step for each threshold that an element switches
at, and a sine of amplitude A through a step of height h at level t gives the odd harmonic n
the amplitude 2 h cos(n asin(t / A)) / (n pi).
"""

import math

import numpy

VREF = 0.4


class SpurError(ValueError):
    """Inputs that cannot give a spectrum or a closed form."""


def rebuilt(codes, residues, vref=VREF):
    """Input rebuilt by an ideal back end that saturates at +-vref: (D vref + r) / 4."""
    if len(codes) != len(residues) or not codes:
        raise SpurError(f"{len(codes)} codes against {len(residues)} residues")
    return [(code * vref + min(vref, max(-vref, r))) / 4 for code, r in zip(codes, residues)]


def spectrum_db(samples):
    """Each bin's amplitude in dB relative to the largest bin other than DC."""
    values = numpy.asarray(samples, dtype=float)
    if values.ndim != 1 or len(values) < 8 or not numpy.all(numpy.isfinite(values)):
        raise SpurError("samples must be a finite record of at least 8 values")
    levels = numpy.abs(numpy.fft.rfft(values - values.mean())) / len(values)
    peak = levels[1:].max()
    if peak <= 0:
        raise SpurError("the record holds no signal")
    return 20 * numpy.log10(numpy.maximum(levels, peak * 1e-15) / peak)


def harmonic_dbc(samples, signal_bin, harmonic=3):
    """Harmonic level in dBc of a coherent sine whose signal sits in signal_bin."""
    count = len(samples)
    if not 0 < signal_bin < count // 2 or math.gcd(signal_bin, count) != 1:
        raise SpurError(f"bin {signal_bin} of {count} is not a coherent signal bin")
    levels = spectrum_db(samples)
    if levels[signal_bin] < 0 or levels.argmax() != signal_bin:
        raise SpurError(f"bin {signal_bin} is not the largest")
    folded = (harmonic * signal_bin) % count
    return float(levels[min(folded, count - folded)])


def sfdr_db(samples, signal_bin):
    """Signal over the largest other bin, DC excluded."""
    levels = spectrum_db(samples)
    if levels.argmax() != signal_bin:
        raise SpurError(f"bin {signal_bin} is not the largest")
    others = numpy.delete(levels[1:], signal_bin - 1)
    return float(-others.max())


def frozen_steps(thresholds, dac_gains, vref=VREF):
    """(level, height) of every step of the rebuilt input's staircase with DEM frozen.

    thresholds holds the six comparator levels in V, lowest first (two may coincide). Element e (rank e) goes from
    -1 to 0 at threshold 2 - e and from 0 to +1 at threshold 3 + e, and each of its steps moves
    the rebuilt input by vref (1 - a_e) / 4, where a_e is its DAC gain (C_e over the loaded
    feedback capacitance).
    """
    if len(thresholds) != 6 or len(dac_gains) != 3:
        raise SpurError("six thresholds and three DAC gains are needed")
    if any(b < a for a, b in zip(thresholds, thresholds[1:])):
        raise SpurError("the thresholds fall")
    steps = []
    for element, gain in enumerate(dac_gains):
        height = vref * (1 - gain) / 4
        steps += [(thresholds[2 - element], height), (thresholds[3 + element], height)]
    return steps


def closed_form_hd3_dbc(amplitude, signal_gain, steps):
    """Third harmonic in dBc of a sine of amplitude through gain signal_gain / 4 and the steps."""
    if not amplitude > 0:
        raise SpurError(f"amplitude {amplitude!r}")
    fundamental = amplitude * signal_gain / 4
    third = 0.0
    for level, height in steps:
        if abs(level) >= amplitude:
            continue
        angle = math.asin(level / amplitude)
        fundamental += 2 * height * math.cos(angle) / math.pi
        third += 2 * height * math.cos(3 * angle) / (3 * math.pi)
    if third == 0:
        raise SpurError("the steps give no third harmonic")
    return 20 * math.log10(abs(third) / abs(fundamental))


def median(values):
    ordered = sorted(values)
    if not ordered:
        raise SpurError("no values")
    middle = len(ordered) // 2
    return ordered[middle] if len(ordered) % 2 else (ordered[middle - 1] + ordered[middle]) / 2
