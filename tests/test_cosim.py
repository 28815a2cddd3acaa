"""The co-simulation model runs in ngspice's d_cosim and its outputs move."""

import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_cosim_outputs_move(tmp_path):
    model = ROOT / "build/logic/dem_scrambler_cosim.vvp"
    assert model.exists(), "run make first"
    # ngspice lowers the case of sim_args, so the model is linked beside the deck
    (tmp_path / model.name).symlink_to(model)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    deck = tmp_path / "cosim_check.sp"
    deck.write_text((ROOT / "tests/cases/cosim_check.sp").read_text())
    text = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=120).stdout
    swings = {name: float(value) for name, value in re.findall(r"(?m)^(\w+_swing)\s+=\s+(\S+)", text)}
    assert len(swings) == 6, text[-2000:]
    for name, swing in swings.items():
        assert abs(swing - 1.2) < 0.05, (name, swing)
