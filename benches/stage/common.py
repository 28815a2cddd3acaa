"""Deck writing and ngspice runs for the benches built on the whole stage."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))

import residue  # noqa: E402

MODEL = ROOT / "build/logic/dem_scrambler_cosim.vvp"
# Trapezoidal steps at the default tolerance move no residue by more than 0.02 mV against
# gear at reltol=1e-4, at a third of the cost. The charge tolerance sets the step control on
# the small switched nodes: five times ngspice's default cuts the ramp's time points at tt by a
# third and moves no residue by more than 0.012 mV. chgtol=1e-13 moved one by 0.022 mV, and it,
# or reltol=2e-3 beside 5e-14, stopped some runs with a time step too small.
OPTIONS = "method=trap reltol=1e-3 chgtol=5e-14"
# Without a maximum step ngspice takes the 1 ns print step as one, and a third of each cycle's time
# points fall in the quiet stretches between the clock edges. A 2 ns maximum cuts the Newton
# iterations of the ramp at tt by 9 % and moved none of its residues by more than 0.012 mV.
MAX_STEP_NS = 2
# Stepped inputs move this far into a cycle, after p2e has fallen and the previous residue is
# read, so that their edge does not couple into a residue at its read instant.
INPUT_EDGE_NS = 10
SAVED = ["vinp_src", "vinn_src", "outp", "outn", "xstage.p1e", "xstage.p2e", "code0", "code1", "code2",
         "pos0", "pos1", "pos2", "neg0", "neg1", "neg2"]


class Run:
    """One corner's run folder, supply and sign-off files, from signoff's environment."""

    def __init__(self):
        try:
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.header = os.environ["SIGNOFF_HEADER"]
            self.netlist = os.environ["SIGNOFF_NETLIST"]
            self.vdd = float(os.environ["SIGNOFF_VDD"])
        except KeyError as error:
            sys.exit(f"{error.args[0]} is not set: run this bench through signoff")
        self.fs_mhz = float(os.environ.get("SIGNOFF_FS_MHZ", "10"))
        if not MODEL.exists():
            sys.exit(f"{MODEL} is missing: run make first")

    def header_text_at(self, vdd, temp):
        """signoff's header at another supply and temperature, same process."""
        text = Path(self.header).read_text()
        text, temps = re.subn(r"(?mi)^\.temp\s+\S+", f".temp {temp:g}", text)
        text, supplies = re.subn(r"(?mi)^\.param\s+vdd\s*=\s*\S+", f".param vdd={vdd:g}", text)
        if temps != 1 or supplies != 1:
            sys.exit(f"{self.header}: expected one .temp and one .param vdd line")
        return text

    def header_at(self, vdd, temp):
        """A copy of signoff's header at another supply and temperature, written to the run folder."""
        path = self.folder / f"header_{vdd:g}v_{temp:g}c.spice"
        path.write_text(self.header_text_at(vdd, temp))
        return path

    def deck(self, name, title, sources, tstop_ns, step_ns, measures=(), options="", header=None,
             max_step_ns=MAX_STEP_NS):
        """Writes NAME.sp: header, cells, the stage, its fixture, the given sources and a run."""
        link = self.folder / MODEL.name
        if not link.exists():
            link.symlink_to(MODEL)
        columns = " ".join(SAVED)
        lines = [
            f"* {title}",
            f".include {header or self.header}",
            f".include {self.netlist}",
            f".include {ROOT}/circuits/subadc.sp",
            f".include {ROOT}/circuits/stage.sp",
            f".include {ROOT}/benches/stage/fixture.sp",
            clock_source(self.fs_mhz),
            *sources,
            f".options {options or OPTIONS}",
            f".tran {step_ns}n {tstop_ns}n 0 {max_step_ns}n uic",
            ".save " + " ".join(f"v({node})" for node in SAVED) + " i(vdd) i(vrp) i(vrn)",
            ".control",
            "run",
            *measures,
            "set wr_singlescale",
            "set wr_vecnames",
            f"wrdata {name}.dat {columns}",
            ".endc",
            ".end",
        ]
        path = self.folder / f"{name}.sp"
        path.write_text("\n".join(lines) + "\n")
        return path

    def simulate(self, deck):
        """Runs ngspice on deck in the run folder; returns its output, and stops on any error."""
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, capture_output=True, text=True)
        text = result.stdout + result.stderr
        log = self.folder / (deck.stem + ".log")
        log.write_text(text)
        failed = failures(text)
        if result.returncode != 0 or failed:
            sys.exit(f"ngspice failed on {deck.name} (see {log}): {failed[:3]}")
        return text

    def table(self, name):
        return read_record(self.folder / f"{name}.dat")


def failures(text):
    """ngspice's error lines in a run's output.

    An operating point whose gmin stepping fails and whose source stepping then completes has
    converged, so those gmin lines are dropped; a gmin failure without a completed source stepping
    after it stays an error. The Icarus shim cannot step back when ngspice rejects a time step; it
    reports the few picoseconds of reversal and goes on, which moves no edge that the figures read.
    """
    lines = text.splitlines()
    found = []
    for index, line in enumerate(lines):
        lower = line.lower()
        if "time reversal" in line:
            continue
        if not (lower.startswith(("error", "fatal")) or "failed" in lower or "timestep too small" in lower):
            continue
        if "gmin stepping failed" in lower and source_stepping_completes(lines[index + 1:]):
            continue
        found.append(line)
    return found


def source_stepping_completes(lines):
    """Whether the first source stepping that ends in these lines completes."""
    for line in lines:
        lower = line.lower()
        if "source stepping" in lower and ("completed" in lower or "failed" in lower):
            return "completed" in lower
    return False


def read_record(path):
    """The saved nodes of a stage run, with the sampling and read phases as p1e and p2e."""
    table = residue.read_table(path, ["time"] + SAVED)
    table["p1e"] = table.pop("xstage.p1e")
    table["p2e"] = table.pop("xstage.p2e")
    return table


def clock_source(fs_mhz):
    """Square clock with 100 ps edges, high in the first half of each cycle."""
    period = 1000.0 / fs_mhz
    return f"Vclk clk_src 0 pulse(0 {{vdd}} 0 100p 100p {period / 2 - 0.1:.4f}n {period:.4f}n)"


def levels(logic_high, time_ns=None):
    """PWL text for a logic input: a constant, or low until time_ns then high."""
    if time_ns is None:
        return f"dc {logic_high}"
    return f"pwl(0 0 {time_ns}n 0 {time_ns + 0.1}n {logic_high})"


def control_sources(vdd, trim_code, freeze, release_ns):
    """Reset, freeze and trim inputs of the logic.

    trim_code is one code, or (time_ns, code) steps, the first at time 0. The logic registers
    the trim on clk_logic, so a step takes effect at the next p1 after it.
    """
    sources = [f"Vrst rst_src 0 {levels(vdd, release_ns)}",
               f"Vfreeze freeze_src 0 dc {vdd if freeze else 0}"]
    steps = [(0, trim_code)] if isinstance(trim_code, int) else list(trim_code)
    if not steps or steps[0][0] != 0 or any(b[0] <= a[0] for a, b in zip(steps, steps[1:])):
        raise ValueError(f"trim steps {steps!r} must start at 0 and rise in time")
    for bit in range(4):
        values = [vdd if code >> bit & 1 else 0 for _, code in steps]
        if len(steps) == 1:
            sources.append(f"Vtrim{bit} trim{bit}_src 0 dc {values[0]}")
            continue
        points = [f"0 {values[0]}"]
        for (time_ns, _), before, after in zip(steps[1:], values, values[1:]):
            points.append(f"{time_ns}n {before} {time_ns + 0.1:g}n {after}")
        sources.append(f"Vtrim{bit} trim{bit}_src 0 pwl({' '.join(points)})")
    sources += [f"Vrate0 rate0_src 0 dc {vdd}", "Vrate1 rate1_src 0 dc 0", "Vpd pd_src 0 dc 0"]
    return sources


def input_sources(points):
    """Differential input about 0.6 V from (time_ns, vin) points."""
    positive = " ".join(f"{t:.4f}n {0.6 + v / 2:.6f}" for t, v in points)
    negative = " ".join(f"{t:.4f}n {0.6 - v / 2:.6f}" for t, v in points)
    return [f"Vinp vinp_src 0 pwl({positive})", f"Vinn vinn_src 0 pwl({negative})"]


def check_logic_moves(table, vdd, names=("pos0", "pos1", "pos2", "neg0", "neg1", "neg2")):
    """Every element drive must reach both levels, or the logic did not run."""
    for name in names:
        values = table[name]
        if max(values) < 0.9 * vdd or min(values) > 0.1 * vdd:
            sys.exit(f"the logic's {name} never switched: the co-simulation did not run")


def common_mode_mv(table, vdd, start, count=None):
    """Worst output common-mode error in mV over the cycles read; stops the bench past 20 mV."""
    values = residue.read_common_modes(table, vdd, start)[:count]
    try:
        return residue.check_common_mode(values)
    except residue.RecordError as error:
        sys.exit(f"the residues are void: {error}")


def measured(text, name):
    """Value of a 'name = number' line of ngspice's output; stops if it is missing."""
    for line in text.splitlines():
        fields = line.split()
        if len(fields) >= 3 and fields[0] == name and fields[1] == "=":
            try:
                return float(fields[2])
            except ValueError:
                break
    sys.exit(f"ngspice printed no value for {name}")
