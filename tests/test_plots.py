"""Known answers for the datasheet plot generator's record readers, and its handling of missing records."""

import cmath
import math
import sys
from pathlib import Path

import pytest
from PIL import Image

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))

import plots  # noqa: E402

CYCLES = [17, 15, 14, 13, 14, 16]


def comparator_log(cycles=CYCLES, worst=None):
    errors = [abs(3 * cycle - 40.5) for cycle in cycles]
    lines = [f"comparator th{k}: first high in cycle {cycle}, threshold error {error} mV"
             for k, (cycle, error) in enumerate(zip(cycles, errors))]
    lines.append(f"threshold_error_mv = {max(errors) if worst is None else worst:.10e}")
    return "\n".join(lines) + "\n"


def loop_record(path, crossover=50e6, dc_gain=600.0):
    """wrdata of a one-pole loop gain, real and imaginary columns under one name."""
    lines = [" frequency         tdiff             tdiff"]
    for k in range(121):
        f = 1e4 * 10 ** (k / 20)
        value = dc_gain / (1 + 1j * f * dc_gain / crossover)
        lines.append(f" {f:.10e}  {value.real:.10e}  {value.imag:.10e}")
    path.write_text("\n".join(lines) + "\n")


# readers

def test_csv_columns_are_read_as_numbers(tmp_path):
    (tmp_path / "a.csv").write_text("vin,code,residue\n-0.1,-1,0.0125\n0.2,2,-0.05\n")
    table = plots.read_csv(tmp_path / "a.csv", ["vin", "code", "residue"])
    assert table == {"vin": [-0.1, 0.2], "code": [-1.0, 2.0], "residue": [0.0125, -0.05]}


@pytest.mark.parametrize("text", ["vin,code\n0.1,1\n", "vin,code,residue\n0.1,1,x\n", "vin,code,residue\n0.1,1\n",
                                  "vin,code,residue\n", "vin,code,residue\n0.1,1,nan\n", ""])
def test_a_garbled_csv_fails(tmp_path, text):
    (tmp_path / "a.csv").write_text(text)
    with pytest.raises(plots.PlotError):
        plots.read_csv(tmp_path / "a.csv", ["vin", "code", "residue"])


def test_a_missing_csv_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="missing"):
        plots.read_csv(tmp_path / "none.csv", ["vin"])


def test_deck_parameter_is_the_first_definition(tmp_path):
    (tmp_path / "run.sp").write_text("* run at tt\n.param vdd=1.14\n.param fs_mhz=20\n.param per={1u/fs_mhz}\n"
                                     ".param vdd=1.26\n")
    assert plots.deck_parameter(tmp_path / "run.sp", "vdd") == 1.14
    assert plots.deck_parameter(tmp_path / "run.sp", "fs_mhz") == 20
    with pytest.raises(plots.PlotError):
        plots.deck_parameter(tmp_path / "run.sp", "per")
    with pytest.raises(plots.PlotError):
        plots.deck_parameter(tmp_path / "run.sp", "temp")


def test_printed_figure(tmp_path):
    (tmp_path / "run.log").write_text("Doing analysis\npm_deg = 76.7873\nugf_mhz = 55.1692\n")
    assert plots.printed_figure(tmp_path / "run.log", "ugf_mhz") == 55.1692
    assert plots.printed_figure(tmp_path / "run.log", "pm_deg") == 76.7873


@pytest.mark.parametrize("text", ["pm_deg = 76\npm_deg = 77\n", "pm_deg = abc\n", "ugf_mhz = 55\n"])
def test_a_missing_twice_or_garbled_figure_fails(tmp_path, text):
    (tmp_path / "run.log").write_text(text)
    with pytest.raises(plots.PlotError):
        plots.printed_figure(tmp_path / "run.log", "pm_deg")


def test_comparator_errors_are_signed_from_the_first_high_cycle(tmp_path):
    (tmp_path / "run.log").write_text(comparator_log())
    assert plots.comparator_errors_mv(tmp_path / "run.log") == [10.5, 4.5, 1.5, -1.5, 1.5, 7.5]


def test_comparator_errors_in_the_other_order(tmp_path):
    (tmp_path / "run.log").write_text(comparator_log(list(reversed(CYCLES))))
    assert plots.comparator_errors_mv(tmp_path / "run.log") == [7.5, 1.5, -1.5, 1.5, 4.5, 10.5]


@pytest.mark.parametrize("change", ["drop", "twice", "worst"])
def test_a_short_doubled_or_inconsistent_comparator_log_fails(tmp_path, change):
    text = comparator_log(worst=12 if change == "worst" else None)
    lines = text.splitlines()
    if change == "drop":
        del lines[2]
    elif change == "twice":
        lines.insert(0, lines[3])
    (tmp_path / "run.log").write_text("\n".join(lines) + "\n")
    with pytest.raises(plots.PlotError):
        plots.comparator_errors_mv(tmp_path / "run.log")


def test_samples_come_in_numeric_order(tmp_path):
    for number in (10, 2, 1):
        (tmp_path / f"tt_sample_{number}").mkdir()
    (tmp_path / "ss_cold_sample_3").mkdir()
    assert [number for number, _ in plots.sample_folders(tmp_path, "tt")] == [1, 2, 10]
    with pytest.raises(plots.PlotError):
        plots.sample_folders(tmp_path, "ff_cold")


def test_loop_record_and_gain_at_the_crossover(tmp_path):
    loop_record(tmp_path / "loop.dat", crossover=50e6)
    frequency, values = plots.complex_record(tmp_path / "loop.dat", "tdiff")
    assert len(frequency) == 121
    assert cmath.phase(values[-1]) == pytest.approx(-math.pi / 2, abs=1e-3)
    assert plots.gain_db_at(frequency, values, 50e6) == pytest.approx(0, abs=0.01)
    assert plots.gain_db_at(frequency, values, 5e6) == pytest.approx(20, abs=0.05)


@pytest.mark.parametrize("header", [" frequency tdiff", " frequency tcm tcm", " time tdiff tdiff"])
def test_a_loop_record_with_other_columns_fails(tmp_path, header):
    loop_record(tmp_path / "loop.dat")
    lines = (tmp_path / "loop.dat").read_text().splitlines()
    lines[0] = header
    (tmp_path / "loop.dat").write_text("\n".join(lines) + "\n")
    with pytest.raises(plots.PlotError):
        plots.complex_record(tmp_path / "loop.dat", "tdiff")


def test_a_garbled_loop_record_fails(tmp_path):
    loop_record(tmp_path / "loop.dat")
    lines = (tmp_path / "loop.dat").read_text().splitlines()
    lines[7] = " 1.0e+05  3.0  nan"
    (tmp_path / "loop.dat").write_text("\n".join(lines) + "\n")
    with pytest.raises(plots.PlotError):
        plots.complex_record(tmp_path / "loop.dat", "tdiff")


def test_levels_are_relative_to_the_signal_bin():
    levels = plots.levels_dbc([0.0, 0.39e-3, 0.39, 0.0], 2)
    assert levels[2] == 0
    assert levels[1] == pytest.approx(-60, abs=1e-9)
    assert levels[0] == -200
    with pytest.raises(plots.PlotError):
        plots.levels_dbc([0.1, 0.0], 1)


def test_hold_start_is_the_last_p2e_rise_before_the_read():
    time = [k * 1e-9 for k in range(300)]
    p2e = [1.2 if 60 <= k < 95 or 160 <= k < 195 else 0.0 for k in range(300)]
    table = {"time": time, "xstage.p2e": p2e}
    assert plots.hold_start(table, 1.2, 194.5e-9) == pytest.approx(159.5e-9, abs=1e-12)
    with pytest.raises(plots.PlotError):
        plots.hold_start(table, 1.2, 50e-9)


# plots and the generator

def test_loop_plot_is_drawn_with_its_source(tmp_path):
    folder = tmp_path / "loop/tt"
    folder.mkdir(parents=True)
    loop_record(folder / "loop.dat", crossover=50e6)
    (folder / "run.log").write_text("pm_deg = 90.0\nugf_mhz = 50.0\n")
    plots.plot_loop(tmp_path, tmp_path / "loop.png")
    image = Image.open(tmp_path / "loop.png")
    assert image.size == (600, 500)
    assert "make plots" in image.info["Description"] and "loop.dat" in image.info["Description"]


def test_loop_plot_fails_when_the_log_disagrees_with_the_record(tmp_path):
    folder = tmp_path / "loop/tt"
    folder.mkdir(parents=True)
    loop_record(folder / "loop.dat", crossover=50e6)
    (folder / "run.log").write_text("pm_deg = 90.0\nugf_mhz = 25.0\n")
    with pytest.raises(plots.PlotError):
        plots.plot_loop(tmp_path, tmp_path / "loop.png")


def test_an_empty_records_folder_fails_and_names_every_record(tmp_path):
    (tmp_path / "records").mkdir()
    with pytest.raises(plots.PlotError) as failure:
        plots.main(tmp_path / "records", tmp_path / "out")
    message = str(failure.value)
    for needed in ("ramp_cycles.csv", "settle/tt/run.sp", "loop.dat", "tt_sample_N", "sampling/tt/run.sp",
                   "model_cycles.csv", "spectra.csv"):
        assert needed in message
    assert not list((tmp_path / "out").glob("*.png"))


def test_model_plots_are_drawn_once_their_records_exist(tmp_path):
    (tmp_path / "stage/tt").mkdir(parents=True)
    (tmp_path / "model/tt").mkdir(parents=True)
    rows = [f"{v:.3f},{round(v / 0.1)},{4 * v - round(v / 0.1) * 0.4:.5f},{4 * v - round(v / 0.1) * 0.4 + 1e-4:.5f}"
            for v in (-0.3, -0.1, 0.0, 0.12, 0.33)]
    (tmp_path / "stage/tt/model_cycles.csv").write_text("vin,code,residue,model_residue\n" + "\n".join(rows) + "\n")
    (tmp_path / "model/tt/spectra.csv").write_text("bin,dem_off_db,dem_on_db\n1,-90,-100\n2,-70,-95\n3,0,0\n")
    plots.plot_model_residue(tmp_path, tmp_path / "model.png")
    plots.plot_dem_spectra(tmp_path, tmp_path / "dem.png")
    assert Image.open(tmp_path / "model.png").size == (600, 500)
    assert "spectra.csv" in Image.open(tmp_path / "dem.png").info["Description"]


def test_a_garbled_model_record_fails(tmp_path):
    (tmp_path / "model/tt").mkdir(parents=True)
    (tmp_path / "model/tt/spectra.csv").write_text("bin,dem_off_db\n1,-90\n")
    with pytest.raises(plots.PlotError, match="dem_spectra_tt.png"):
        plots.main(tmp_path, tmp_path / "out")
