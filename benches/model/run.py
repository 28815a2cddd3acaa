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


def model_run(run, name, values, samples, signal_bin, freeze, trim_code=TRIM_CODE):
    """Rebuilt input of each sample of the model with the scrambler."""
    blocks.write_parameters(run.folder / f"{name}.txt", values)
    output = blocks.icarus(run.folder, TESTBENCH, name,
                           [f"+geotrim_params={name}.txt", f"+samples={samples}", f"+bin={signal_bin}",
                            f"+amplitude={AMPLITUDE}", f"+freeze={int(freeze)}", f"+trim={trim_code}"],
                           extra_sources=[blocks.SCRAMBLER])
    found = {}
    for line in output.splitlines():
        fields = line.split()
        if len(fields) == 4 and fields[0] == "sample":
            found[int(fields[1])] = (int(fields[2]), float(fields[3]))
    if sorted(found) != list(range(samples)):
        raise blocks.BlockError(f"{name}: {len(found)} of {samples} samples")
    return spurs.rebuilt([found[k][0] for k in range(samples)], [found[k][1] for k in range(samples)])


def main():
    run = common.Run()
    period = 1000.0 / run.fs_mhz
    try:
        values = blocks.stage_parameters(run, run.header, run.netlist, period)
        deck = run.folder / "model_subadc.sp"
        deck.write_text(blocks.subadc_deck(run.header, run.netlist, period))
        run.simulate(deck)
        table = residue.read_table(run.folder / "subadc.dat", ["time"] + [f"th{k}" for k in range(6)])
        fractions = blocks.thresholds(table, run.vdd, period)
        values.update({f"threshold{k}": fraction for k, fraction in enumerate(fractions)})

        # frozen DEM with given element errors, against the closed form
        given = dict(values)
        for element, error in enumerate(ELEMENT_ERRORS):
            given[f"c_unit{element}"] *= 1 + error
        model_hd3 = spurs.harmonic_dbc(model_run(run, "spurs", given, SPUR_SAMPLES, SPUR_BIN, True), SPUR_BIN)
        gain, dac_gains = blocks.loaded_gains(given, TRIM_CODE)
        levels = [fraction * residue.VREF for fraction in fractions]
        closed_hd3 = spurs.closed_form_hd3_dbc(AMPLITUDE, gain, spurs.frozen_steps(levels, dac_gains))

        # DEM on against off over drawn unit errors, p and n units drawn apart, each draw trimmed
        # as production would trim it, because a feedback unit's error is a gain error
        sigma = CMIM_SIGMA / blocks.unit_area_um2(Path(run.netlist).read_text()) ** 0.5
        draws = random.Random(SEED)
        gains = []
        for draw in range(DRAWS):
            drawn = dict(values)
            for name in ("c_unit0", "c_unit1", "c_unit2", "c_feedback"):
                drawn[name] *= 1 + (draws.gauss(0, sigma) + draws.gauss(0, sigma)) / 2
            code = blocks.trimmed_code(drawn)
            off = model_run(run, f"draw{draw}_off", drawn, DRAW_SAMPLES, DRAW_BIN, True, code)
            on = model_run(run, f"draw{draw}_on", drawn, DRAW_SAMPLES, DRAW_BIN, False, code)
            gains.append(spurs.sfdr_db(on, DRAW_BIN) - spurs.sfdr_db(off, DRAW_BIN))
            if draw == 0:
                with open(run.folder / "spectra.csv", "w") as out:
                    out.write("bin,dem_off_db,dem_on_db\n")
                    for k, (a, b) in enumerate(zip(spurs.spectrum_db(off), spurs.spectrum_db(on))):
                        out.write(f"{k},{a:.3f},{b:.3f}\n")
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
