"""Known answers for the helpers of the stage's command benches."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "stage"))

import common  # noqa: E402


def test_input_sources_split_the_difference_about_the_common_mode():
    positive, negative = common.input_sources([(0, 0.2), (100, -0.39)])
    assert positive == "Vinp vinp_src 0 pwl(0.0000n 0.700000 100.0000n 0.405000)"
    assert negative == "Vinn vinn_src 0 pwl(0.0000n 0.500000 100.0000n 0.795000)"


def test_control_sources_set_the_trim_bits_lsb_first():
    lines = common.control_sources(1.2, 0b0110, freeze=True, release_ns=220)
    assert "Vfreeze freeze_src 0 dc 1.2" in lines
    assert "Vtrim0 trim0_src 0 dc 0" in lines
    assert "Vtrim1 trim1_src 0 dc 1.2" in lines
    assert "Vtrim2 trim2_src 0 dc 1.2" in lines
    assert "Vtrim3 trim3_src 0 dc 0" in lines
    assert lines[0] == "Vrst rst_src 0 pwl(0 0 220n 0 220.1n 1.2)"


def test_measured_reads_its_own_name_only():
    text = "idd = -6.4e-04\nirp                 =  -1.79e-07 from= 1e-06\n"
    assert common.measured(text, "idd") == pytest.approx(-6.4e-4)
    assert common.measured(text, "irp") == pytest.approx(-1.79e-7)
    with pytest.raises(SystemExit):
        common.measured(text, "irn")
    with pytest.raises(SystemExit):
        common.measured("idd = failed\n", "idd")


def test_dead_logic_fails():
    table = {name: [0.0, 1.2, 0.0] for name in ["pos0", "pos1", "pos2", "neg0", "neg1", "neg2"]}
    common.check_logic_moves(table, 1.2)
    table["neg2"] = [0.0, 0.05, 0.0]
    with pytest.raises(SystemExit):
        common.check_logic_moves(table, 1.2)


def test_header_moves_supply_and_temperature(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text(".lib models mos_ss\n.temp 85\n.param vdd=1.14\n")
    model = tmp_path / "logic.vvp"
    model.write_text("")
    monkeypatch.setattr(common, "MODEL", model)
    for name, value in [("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_HEADER", str(header)),
                        ("SIGNOFF_NETLIST", "cells.spice"), ("SIGNOFF_VDD", "1.14"), ("SIGNOFF_TEMP", "85")]:
        monkeypatch.setenv(name, value)
    run = common.Run()
    text = run.header_at(1.2, 27).read_text()
    assert ".temp 27\n" in text and ".param vdd=1.2\n" in text and "mos_ss" in text
    header.write_text(".lib models mos_ss\n.param vdd=1.14\n")
    with pytest.raises(SystemExit):
        run.header_at(1.2, 27)


def test_trim_steps_switch_each_bit_at_its_time():
    lines = common.control_sources(1.2, [(0, 8), (1460, 7)], freeze=True, release_ns=220)
    assert "Vtrim0 trim0_src 0 pwl(0 0 1460n 0 1460.1n 1.2)" in lines
    assert "Vtrim1 trim1_src 0 pwl(0 0 1460n 0 1460.1n 1.2)" in lines
    assert "Vtrim2 trim2_src 0 pwl(0 0 1460n 0 1460.1n 1.2)" in lines
    assert "Vtrim3 trim3_src 0 pwl(0 1.2 1460n 1.2 1460.1n 0)" in lines


def test_trim_steps_out_of_order_fail():
    with pytest.raises(ValueError):
        common.control_sources(1.2, [(0, 8), (500, 7), (400, 6)], freeze=True, release_ns=220)
    with pytest.raises(ValueError):
        common.control_sources(1.2, [(100, 8)], freeze=True, release_ns=220)


def test_gmin_failure_with_completed_source_stepping_is_no_error():
    text = ("Warning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\n"
            "Warning: True gmin stepping failed\nNote: Starting source stepping\n"
            "Note: Source stepping completed\n")
    assert common.failures(text) == []


def test_gmin_failure_without_completed_source_stepping_is_an_error():
    text = ("Warning: Dynamic gmin stepping failed\nNote: Starting source stepping\n"
            "Warning: source stepping failed\n")
    assert common.failures(text) == ["Warning: Dynamic gmin stepping failed", "Warning: source stepping failed"]
    assert common.failures("Warning: True gmin stepping failed\n") == ["Warning: True gmin stepping failed"]


def test_errors_and_small_steps_stay_errors():
    assert common.failures("Error: no such vector\nNote: Source stepping completed\n") == ["Error: no such vector"]
    assert common.failures("doAnalyses: TRAN:  Timestep too small\n") == ["doAnalyses: TRAN:  Timestep too small"]
    assert common.failures("time reversal of 2 ps, failed to step back\n") == []
