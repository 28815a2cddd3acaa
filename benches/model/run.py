#!/usr/bin/env python3
"""Model bench: block runs of the array, OTA, input gates and subadc, then the model's spurs."""

import random
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches" / "stage"))

import common  # noqa: E402
from common import residue  # noqa: E402

import blocks  # noqa: E402
import spurs  # noqa: E402

TESTBENCH = ROOT / "benches" / "model" / "spur_tb.sv"
AMPLITUDE = 0.39
TRIM_CODE = 7
# frozen-DEM check: 13 periods in 4096 samples (31.7 kHz at 10 MS/s), where tracking and
# settling stay far below the static spurs
SPUR_SAMPLES = 4096
SPUR_BIN = 13
# element errors clear of a null of the third harmonic
ELEMENT_ERRORS = [0.002, -0.001, -0.001]
# DEM on against off, at the kit's cap_cmim mismatch
DRAWS = 40
DRAW_SAMPLES = 2048
DRAW_BIN = 13
SEED = 20261222
CMIM_SIGMA = 0.01


def model_run(folder, name, values, samples, signal_bin, freeze, rate, trim_code=TRIM_CODE, testbench=TESTBENCH):
    """Rebuilt input of each sample of the model with the scrambler, clocked at rate code rate."""
    if rate not in range(len(blocks.RATE_MHZ)):
        raise blocks.BlockError(f"{rate!r} is no rate code")
    blocks.write_parameters(Path(folder) / f"{name}.txt", values)
    output = blocks.icarus(folder, testbench, name,
                           [f"+geotrim_params={name}.txt", f"+samples={samples}", f"+bin={signal_bin}",
                            f"+amplitude={AMPLITUDE}", f"+freeze={int(freeze)}", f"+trim={trim_code}",
                            f"+rate={rate}", f"+period={1000 / blocks.RATE_MHZ[rate]:.6f}"],
                           extra_sources=[blocks.SCRAMBLER])
    found = {}
    orders = {}
    for line in output.splitlines():
        fields = line.split()
        try:
            if len(fields) == 4 and fields[0] == "sample":
                found[int(fields[1])] = (int(fields[2]), float(fields[3]))
            elif len(fields) == 3 and fields[0] == "order":
                orders[int(fields[1])] = int(fields[2])
        except ValueError as error:
            raise blocks.BlockError(f"{name}: garbled line {line!r}") from error
    if sorted(found) != list(range(samples)):
        raise blocks.BlockError(f"{name}: {len(found)} of {samples} samples")
    check_orders(name, orders, freeze)
    return spurs.rebuilt([found[k][0] for k in range(samples)], [found[k][1] for k in range(samples)])


def check_orders(name, orders, freeze):
    """Frozen DEM applies the identity order alone, and running DEM every one of the six."""
    if sorted(orders) != list(range(6)):
        raise blocks.BlockError(f"{name}: counts of {len(orders)} of the six orders")
    seen = [order for order in range(6) if orders[order] > 0]
    if freeze and seen != [0]:
        raise blocks.BlockError(f"{name}: DEM frozen, but orders {seen} were applied")
    if not freeze and len(seen) < 6:
        missing = [order for order in range(6) if order not in seen]
        raise blocks.BlockError(f"{name}: DEM on, but orders {missing} never occurred")


def draw_sets(values, sigma, count, seed=SEED):
    """Parameter sets with drawn unit errors, p and n units drawn apart."""
    draws = random.Random(seed)
    sets = []
    for _ in range(count):
        drawn = dict(values)
        for name in ("c_unit0", "c_unit1", "c_unit2", "c_feedback"):
            drawn[name] *= 1 + (draws.gauss(0, sigma) + draws.gauss(0, sigma)) / 2
        sets.append(drawn)
    return sets


def sfdr_gain(folder, name, drawn, rate, spectra=None):
    """SFDR with DEM on less DEM off for one drawn set, trimmed as production would trim it,
    because a feedback unit's error is a gain error."""
    code = blocks.trimmed_code(drawn)
    off = model_run(folder, f"{name}_off", drawn, DRAW_SAMPLES, DRAW_BIN, True, rate, code)
    on = model_run(folder, f"{name}_on", drawn, DRAW_SAMPLES, DRAW_BIN, False, rate, code)
    if spectra:
        with open(spectra, "w") as out:
            out.write("bin,dem_off_db,dem_on_db\n")
            for k, (a, b) in enumerate(zip(spurs.spectrum_db(off), spurs.spectrum_db(on))):
                out.write(f"{k},{a:.3f},{b:.3f}\n")
    return spurs.sfdr_db(on, DRAW_BIN) - spurs.sfdr_db(off, DRAW_BIN)


def main():
    run = common.Run()
    period = 1000.0 / run.fs_mhz
    try:
        rate = blocks.rate_code(run.fs_mhz)
        values = blocks.stage_parameters(run, run.header, run.netlist, period, rate)
        deck = run.folder / "model_subadc.sp"
        deck.write_text(blocks.subadc_deck(run.header, run.netlist, period))
        run.simulate(deck)
        table = residue.read_table(run.folder / "subadc.dat", ["time"] + [f"th{k}" for k in range(6)])
        fractions = blocks.thresholds(table, run.vdd, period)
        values.update({f"threshold{k}": fraction for k, fraction in enumerate(fractions)})

        # the model bench's parameters, with the draws' sigma, for longer runs of the model alone
        sigma = CMIM_SIGMA / blocks.unit_area_um2(Path(run.netlist).read_text()) ** 0.5
        blocks.write_parameters(run.folder / "model_params.txt", dict(values, unit_sigma=sigma))

        # frozen DEM with given element errors, against the closed form
        given = dict(values)
        for element, error in enumerate(ELEMENT_ERRORS):
            given[f"c_unit{element}"] *= 1 + error
        model_hd3 = spurs.harmonic_dbc(model_run(run.folder, "spurs", given, SPUR_SAMPLES, SPUR_BIN, True, rate),
                                       SPUR_BIN)
        gain, dac_gains = blocks.loaded_gains(given, TRIM_CODE)
        levels = [fraction * residue.VREF for fraction in fractions]
        closed_hd3 = spurs.closed_form_hd3_dbc(AMPLITUDE, gain, spurs.frozen_steps(levels, dac_gains))

        # DEM on against off over drawn unit errors
        gains = [sfdr_gain(run.folder, f"draw{draw}", drawn, rate, run.folder / "spectra.csv" if draw == 0 else None)
                 for draw, drawn in enumerate(draw_sets(values, sigma, DRAWS))]
    except (blocks.BlockError, spurs.SpurError, residue.RecordError) as error:
        sys.exit(f"model bench: {error}")

    for k, fraction in enumerate(fractions):
        print(f"threshold{k}_mv = {1e3 * fraction * residue.VREF:.1f}")
    print(f"model_hd3_dbc = {model_hd3:.3f}")
    print(f"closed_hd3_dbc = {closed_hd3:.3f}")
    print(f"spur_error_db = {abs(model_hd3 - closed_hd3):.3f}")
    print(f"sfdr_gain_db = {spurs.median(gains):.2f}")


if __name__ == "__main__":
    main()
