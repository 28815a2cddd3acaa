"""A run folder of our own outside signoff: kit header, ngspice start-up file and the stage's cells."""

import os
from pathlib import Path

from trim.procedure import ROOT, common

MODELS = "ihp-sg13g2/libs.tech/ngspice/models"
OSDI = "ihp-sg13g2/libs.tech/ngspice/osdi"
# typical sections, as signoff's header names them for a tt corner
SECTIONS = [("cornerMOSlv.lib", "mos_tt"), ("cornerMOShv.lib", "mos_tt"), ("cornerRES.lib", "res_typ"),
            ("cornerCAP.lib", "cap_typ"), ("cornerHBT.lib", "hbt_typ"), ("cornerDIO.lib", "dio_tt")]


class SetupError(ValueError):
    """A kit, netlist or folder that a trim run cannot start from."""


def kit_root(environ=os.environ):
    root = environ.get("PDK_ROOT")
    if not root:
        raise SetupError("PDK_ROOT is not set")
    models = Path(root) / MODELS
    missing = [name for name, _ in SECTIONS if not (models / name).is_file()]
    if missing:
        raise SetupError(f"{models}: no {', '.join(missing)}")
    return Path(root)


def header_text(root, vdd, temp):
    lines = ["* tt"]
    lines += [f".lib {root / MODELS / name} {section}" for name, section in SECTIONS]
    lines += [f".include {root / MODELS / 'sg13g2_bondpad.lib'}", ".option seed=1", f".temp {temp:g}",
              f".param vdd={vdd:g}"]
    return "\n".join(lines) + "\n"


def spiceinit_text(root):
    """One thread and the kit's compiled device models, as signoff loads them."""
    models = sorted((root / OSDI).glob("*.osdi"))
    if not models:
        raise SetupError(f"{root / OSDI}: no compiled device models")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {path}" for path in models]
    lines.append(f"setcs sourcepath = ( $sourcepath '{ROOT}' )")
    return "\n".join(lines) + "\n"


def subcircuits(text):
    return {line.split()[1].lower() for line in text.splitlines()
            if line.lower().startswith(".subckt ") and len(line.split()) > 1}


class Folder(common.Run):
    """common.Run on a folder, header and cells file given here in place of signoff's environment."""

    def __init__(self, folder, netlist, vdd, temp, cells):
        netlist = Path(netlist).resolve()
        try:
            text = netlist.read_text()
        except OSError as error:
            raise SetupError(f"{netlist}: {error.strerror}") from error
        missing = sorted(set(cells) - subcircuits(text))
        if missing:
            raise SetupError(f"{netlist} holds no subcircuit {', '.join(missing)}")
        if not common.MODEL.exists():
            raise SetupError(f"{common.MODEL} is missing: run make rtl first")
        root = kit_root()
        self.folder = Path(folder).resolve()
        self.folder.mkdir(parents=True, exist_ok=True)
        self.header = str(self.folder / "header.spice")
        Path(self.header).write_text(header_text(root, vdd, temp))
        (self.folder / ".spiceinit").write_text(spiceinit_text(root))
        self.netlist = str(netlist)
        self.vdd = vdd
        self.fs_mhz = 10.0
        # common.Run.simulate hands this process's environment to ngspice, which reads its
        # start-up file from SPICE_USERINIT_DIR
        os.environ.update(SPICE_USERINIT_DIR=str(self.folder), OMP_NUM_THREADS="1")
