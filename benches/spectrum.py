"""Spectrum of the samples of a coherently sampled sine: fundamental, third harmonic and SFDR."""

import cmath
import math


class SpectrumError(ValueError):
    """Samples that cannot give a coherent spectrum."""


def alias(harmonic_bin, count):
    """Bin at which a component in bin harmonic_bin appears among count real samples."""
    folded = harmonic_bin % count
    return min(folded, count - folded)


def magnitudes(samples):
    """Amplitude of each bin from 0 to count/2 (a full-scale sine in its bin reads its amplitude)."""
    count = len(samples)
    levels = []
    for k in range(count // 2 + 1):
        total = sum(value * cmath.exp(-2j * math.pi * k * n / count) for n, value in enumerate(samples))
        scale = 1 if k in (0, count / 2) else 2
        levels.append(scale * abs(total) / count)
    return levels


def analyse(samples, signal_bin, count):
    """Fundamental amplitude, third harmonic in dBc and SFDR in dB of count samples.

    signal_bin is the number of input periods in the record. A record of another length, one
    with a sample that is not a finite number, or one whose largest bin is not the signal's
    raises SpectrumError.
    """
    if len(samples) != count:
        raise SpectrumError(f"{len(samples)} samples, {count} expected")
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in samples):
        raise SpectrumError("a sample is not a finite number")
    if not 0 < signal_bin < count / 2 or math.gcd(signal_bin, count) != 1:
        raise SpectrumError(f"bin {signal_bin} of {count} is not a coherent signal bin")

    levels = magnitudes(samples)
    fundamental = levels[signal_bin]
    spurs = [level for k, level in enumerate(levels) if k not in (0, signal_bin)]
    if fundamental <= 0 or fundamental <= max(spurs):
        raise SpectrumError(f"bin {signal_bin} is not the largest, so the record is not the expected sine")

    third = levels[alias(3 * signal_bin, count)]
    return {
        "fundamental": fundamental,
        "hd3_dbc": 20 * math.log10(max(third, 1e-300) / fundamental),
        "sfdr_db": 20 * math.log10(fundamental / max(max(spurs), 1e-300)),
    }
