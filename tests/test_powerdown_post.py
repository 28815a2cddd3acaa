"""Known answers for the powerdown bench's reading of its record."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import powerdown_post  # noqa: E402
import residue  # noqa: E402

VDD = 1.2
PERIOD = 100e-9
STEP = 1e-9
SETTLED = -0.08


def record(pd_spans, residues, cycles, supply=None, common=0.6, read_in_pd=False):
    """A stage record of whole cycles: pd high over pd_spans, residues[k] read at the end of cycle k.

    The residue read at the end of cycle k holds from the middle of cycle k to past its read, and
    the clock and p2e stop while pd is high unless read_in_pd.
    """
    table = {name: [] for name in powerdown_post.COLUMNS}
    for k in range(int(cycles * PERIOD / STEP)):
        t = k * STEP
        cycle, phase = divmod(t, PERIOD)
        cycle = int(cycle)
        pd = any(start <= t < stop for start, stop in pd_spans)
        # p2e is high in the second half of the cycle and falls 2 ns before it ends
        held = pd and not read_in_pd
        p2e = VDD if (not held and PERIOD / 2 <= phase < PERIOD - 2e-9) else 0.0
        value = residues[cycle] if phase >= PERIOD / 2 else residues[max(cycle - 1, 0)]
        cm = common(t) if callable(common) else common
        table["time"].append(t)
        table["outp"].append(cm + value / 2)
        table["outn"].append(cm - value / 2)
        table["vinp_src"].append(0.64)
        table["vinn_src"].append(0.56)
        table["clk"].append(VDD if phase < PERIOD / 2 else 0.0)
        table["pd"].append(VDD if pd else 0.0)
        table["xstage.p2e"].append(p2e)
        for name in ("pos0", "pos1", "pos2"):
            table[name].append(VDD * (cycle % 2))
        table["supply"].append(supply(t) if supply else (0.2e-6 if pd else 1e-3))
    return table


def read_times(table):
    return residue.crossings(table["time"], table["xstage.p2e"], VDD / 2, True)


# pd rises with the supply, then while clocked, then for one cycle
SPANS = [(0.05e-6, 1.025e-6), (2.05e-6, 3.05e-6), (4.05e-6, 4.15e-6)]
CYCLES = 60


def residues_with(wake_cycles):
    """Residue per cycle: off by 5 mV for wake_cycles[k] cycles after release k, settled otherwise."""
    values = [SETTLED] * CYCLES
    for (_, stop), count in zip(SPANS, wake_cycles):
        first = int(stop / PERIOD)
        for cycle in range(first, first + count):
            values[cycle] = SETTLED + 0.005
    return values


def test_currents_and_wake_times_of_each_case():
    table = record(SPANS, residues_with([3, 5, 2]), CYCLES)
    currents, wakes, settled = powerdown_post.measure(table, VDD)
    assert settled == pytest.approx(SETTLED, abs=1e-6)
    assert set(currents) == {"powerup", "clocked"}
    assert currents["powerup"] == pytest.approx(0.2, rel=1e-3)
    assert currents["clocked"] == pytest.approx(0.2, rel=1e-3)
    # release at 1.025 us, cycles 10 to 12 off, first settled read at the end of cycle 13
    assert wakes["powerup"] == pytest.approx(14 * 0.1 - 1.025 - 0.002, abs=2e-3)
    assert wakes["clocked"] == pytest.approx(3.6 - 3.05 - 0.002, abs=2e-3)
    assert wakes["pulse"] == pytest.approx(4.4 - 4.15 - 0.002, abs=2e-3)


def test_current_is_averaged_over_the_second_half_only():
    def supply(t):
        if 2.05e-6 <= t < 3.05e-6:
            return 50e-6 if t < 2.5e-6 else 3e-6
        return 0.2e-6 if t < 1.025e-6 else 1e-3

    table = record(SPANS, residues_with([0, 0, 0]), CYCLES, supply=supply)
    currents, _, _ = powerdown_post.measure(table, VDD)
    assert currents["clocked"] == pytest.approx(3.0, rel=1e-3)


@pytest.mark.parametrize("order", [(0.3e-6, 0.9e-6), (0.9e-6, 0.3e-6)])
def test_worst_current_in_either_order(order):
    first, second = order

    def supply(t):
        if t < 1.025e-6:
            return first
        return second if 2.05e-6 <= t < 3.05e-6 else 1e-3

    table = record(SPANS, residues_with([0, 0, 0]), CYCLES, supply=supply)
    currents, _, _ = powerdown_post.measure(table, VDD)
    assert max(currents.values()) == pytest.approx(0.9, rel=1e-3)
    assert currents["powerup"] == pytest.approx(first * 1e6, rel=1e-3)


def test_residue_that_swings_through_the_band_is_not_settled():
    values = residues_with([0, 4, 0])
    values[int(3.05e-6 / PERIOD) + 1] = SETTLED
    table = record(SPANS, values, CYCLES)
    _, wakes, _ = powerdown_post.measure(table, VDD)
    assert wakes["clocked"] == pytest.approx(3.5 - 3.05 - 0.002, abs=2e-3)


def test_residue_off_by_less_than_the_tolerance_is_settled():
    values = residues_with([0, 0, 0])
    first = int(3.05e-6 / PERIOD)
    values[first] = SETTLED + 0.0009
    values[first + 1] = SETTLED - 0.0007
    table = record(SPANS, values, CYCLES)
    _, wakes, _ = powerdown_post.measure(table, VDD)
    assert wakes["clocked"] == pytest.approx(3.2 - 3.05 - 0.002, abs=2e-3)


def test_common_mode_holds_the_wake_up_back():
    def common(t):
        return 0.63 if 3.05e-6 <= t < 3.45e-6 else 0.6

    table = record(SPANS, residues_with([0, 0, 0]), CYCLES, common=common)
    _, wakes, _ = powerdown_post.measure(table, VDD)
    assert wakes["clocked"] == pytest.approx(3.5 - 3.05 - 0.002, abs=2e-3)


def test_stage_that_never_settles_fails():
    values = residues_with([0, 0, 0])
    first = int(3.05e-6 / PERIOD)
    for cycle in range(first, int(4.05e-6 / PERIOD)):
        values[cycle] = SETTLED + 0.005
    table = record(SPANS, values, CYCLES)
    with pytest.raises(residue.RecordError, match="clocked"):
        powerdown_post.measure(table, VDD)


def test_stuck_residue_far_from_its_ideal_fails():
    table = record(SPANS, [0.3] * CYCLES, CYCLES)
    with pytest.raises(residue.RecordError, match="ideal"):
        powerdown_post.measure(table, VDD)


def test_reads_in_power_down_fail():
    table = record(SPANS, residues_with([0, 0, 0]), CYCLES, read_in_pd=True)
    with pytest.raises(residue.RecordError, match="power-down"):
        powerdown_post.measure(table, VDD)


def test_missing_case_fails():
    table = record(SPANS[:2], residues_with([0, 0, 0]), CYCLES)
    with pytest.raises(residue.RecordError, match="intervals"):
        powerdown_post.measure(table, VDD)


def test_power_down_too_short_for_a_current_reading_fails():
    spans = [SPANS[0], (2.05e-6, 2.45e-6), SPANS[2]]
    table = record(spans, residues_with([0, 0, 0]), CYCLES)
    with pytest.raises(residue.RecordError, match="clocked: pd held"):
        powerdown_post.measure(table, VDD)


def test_record_ending_in_power_down_fails():
    table = record(SPANS[:2] + [(4.05e-6, 9e-6)], residues_with([0, 0, 0]), CYCLES)
    with pytest.raises(residue.RecordError):
        powerdown_post.measure(table, VDD)


def test_missing_or_garbled_record_fails(tmp_path):
    with pytest.raises(residue.RecordError):
        residue.read_table(tmp_path / "powerdown.dat", powerdown_post.COLUMNS)
    path = tmp_path / "powerdown.dat"
    path.write_text(" ".join(powerdown_post.COLUMNS) + "\n" + "0 " * 11 + "x\n" + "1 " * 12 + "\n")
    with pytest.raises(residue.RecordError):
        residue.read_table(path, powerdown_post.COLUMNS)


def test_main_stops_on_a_missing_record(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    with pytest.raises(SystemExit) as stop:
        powerdown_post.main()
    assert stop.value.code not in (0, None)
    assert "wakeup_us" not in capsys.readouterr().out


def write_record(path, table):
    names = powerdown_post.COLUMNS
    rows = zip(*(table[name] for name in names))
    path.write_text(" ".join(names) + "\n" + "".join(" ".join(f"{v:.9g}" for v in row) + "\n" for row in rows))


@pytest.mark.parametrize("wake_cycles, worst", [([6, 2, 1], 0.673), ([1, 2, 6], 0.648)])
def test_main_prints_each_case_and_the_worst(tmp_path, monkeypatch, capsys, wake_cycles, worst):
    write_record(tmp_path / "powerdown.dat", record(SPANS, residues_with(wake_cycles), CYCLES))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    powerdown_post.main()
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["wakeup_us"]) == pytest.approx(worst, abs=2e-3)
    assert float(figures["pd_current_ua"]) == pytest.approx(0.2, rel=1e-3)
    assert {"wakeup_powerup_us", "wakeup_clocked_us", "wakeup_pulse_us", "pd_current_clocked_ua"} <= set(figures)
