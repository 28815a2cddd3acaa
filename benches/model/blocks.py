"""Block runs that give the stage model its parameters, and the model's Icarus runs."""

import math
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))

import residue  # noqa: E402

MODEL_SOURCES = [ROOT / "model" / name for name in ("params.sv", "sampler.sv", "subadc.sv", "mdac.sv", "stage.sv")]
SCRAMBLER = ROOT / "rtl" / "dem_scrambler.sv"
VCM = 0.6
# the bench's loop deck; the model's AC run is that deck swept from a lower frequency
LOOP_DECK = ROOT / "benches" / "loop.sp"
# trim code that the loop deck holds
LOOP_DECK_CODE = 8
# sample rate of each rate code (rate1 rate0), MS/s
RATE_MHZ = (5.0, 10.0, 20.0, 30.0)


class BlockError(RuntimeError):
    """A block run or a netlist that cannot give a model parameter."""


# --- capacitances from the netlist -------------------------------------------------------

def subcircuit(text, name):
    """Lines of subcircuit name in a netlist, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    match = re.search(rf"(?ims)^\.subckt\s+{name}\s.*?^\.ends", joined)
    if not match:
        raise BlockError(f"no subcircuit {name} in the netlist")
    return match.group(0).splitlines()


def cmim_constants(header_text):
    """Area and sidewall capacitance of cap_cmim at the header's capacitor corner (F/um2, F/um)."""
    match = re.search(r"(?im)^\.lib\s+(\S*cornerCAP\.lib)\s+(\S+)", header_text)
    if not match:
        raise BlockError("the header selects no capacitor corner")
    library, corner = Path(match.group(1)), match.group(2)
    text = library.read_text()
    section = re.search(rf"(?ims)^\.lib\s+{re.escape(corner)}\s*$(.*?)^\.endl", text)
    if not section:
        raise BlockError(f"{library} has no section {corner}")
    area = re.search(r"(?im)^\.param\s+cap_carea\s*=\s*([0-9.eE*+-]+)", section.group(1))
    model = re.search(r"(?i)\.model\s+cmim_core\s+C\s*\(([^)]*)\)", (library.parent / "capacitors_mod.lib").read_text())
    if not area or not model:
        raise BlockError(f"{library}: no cap_carea in {corner}, or no cmim_core model")
    edge = re.search(r"(?i)CJSW\s*=\s*([0-9.eE+-]+)", model.group(1))
    if not edge:
        raise BlockError("cmim_core gives no sidewall capacitance")
    if not re.fullmatch(r"[0-9.eE+-]+(\*[0-9.eE+-]+)*", area.group(1)):
        raise BlockError(f"cap_carea {area.group(1)!r} is not a product of numbers")
    return math.prod(float(factor) for factor in area.group(1).split("*")), float(edge.group(1))


def micrometres(text):
    match = re.fullmatch(r"([0-9.eE+-]+)(u?)", text)
    if not match:
        raise BlockError(f"{text!r} is no length")
    return float(match.group(1)) * (1 if match.group(2) else 1e6)


def farads(text):
    units = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "a": 1e-18}
    match = re.fullmatch(r"([0-9.eE+-]+)([fpna]?)", text.lower())
    if not match:
        raise BlockError(f"{text!r} is no capacitance")
    return float(match.group(1)) * units.get(match.group(2), 1.0)


def couplings(lines, area, edge):
    """Capacitance between every pair of nets of a subcircuit: cap_cmim devices and plain C."""
    pairs = {}
    for line in lines:
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0][0] in "Xx" and len(fields) >= 4 and fields[3] == "cap_cmim":
            values = dict(field.split("=", 1) for field in fields[4:] if "=" in field)
            if "w" not in values or "l" not in values:
                raise BlockError(f"cap_cmim without w and l: {line}")
            width, length = micrometres(values["w"]), micrometres(values["l"])
            value = area * width * length + edge * 2 * (width + length)
        elif fields[0][0] in "Cc" and len(fields) >= 4:
            value = farads(fields[3])
        else:
            continue
        key = frozenset(fields[1:3])
        pairs[key] = pairs.get(key, 0.0) + value
    return pairs


def array_capacitances(netlist_text, header_text):
    """Differential unit, feedback and bridged trim capacitances of the array, in F.

    A plate's capacitance counts what it has to its own summing node less what it has to the other
    side's, so couplings across the two halves enter with their sign. A trim unit reaches the
    summing node through the bridge: Cb Ct / C_B, with C_B every capacitance on the bridge node.
    Junctions of the switches are not in the netlist, so the bridge node lacks the reset switch's
    drain (about 1 fF of some 70 fF).
    """
    area, edge = cmim_constants(header_text)
    pairs = couplings(subcircuit(netlist_text, "array"), area, edge)

    def between(a, b):
        return pairs.get(frozenset((a, b)), 0.0)

    def total(node):
        return sum(value for key, value in pairs.items() if node in key and len(key) == 2)

    def plate(p_plate, n_plate):
        if not (between("xp", p_plate) > 0 and between("xn", n_plate) > 0):
            raise BlockError(f"no capacitor from {p_plate} to xp or from {n_plate} to xn")
        own = between("xp", p_plate) + between("xn", n_plate)
        cross = between("xp", n_plate) + between("xn", p_plate)
        return (own - cross) / 2

    result = {f"c_unit{e}": plate(f"ep{e}", f"en{e}") for e in range(3)}
    result["c_feedback"] = plate("bfp", "bfn")
    for bit in range(4):
        sides = []
        for own, other, bridge in (("p", "n", "bp"), ("n", "p", "bn")):
            node = f"tr{own}{bit}"
            through = between(f"x{own}", bridge) * between(bridge, node) / total(bridge)
            sides.append(through + between(f"x{own}", node) - between(f"x{other}", node))
        result[f"c_trim{bit}"] = sum(sides) / 2
    for name, value in result.items():
        if not value > 0:
            raise BlockError(f"{name} is {value!r}: the array's nets are not the expected ones")
    return result


def miller_capacitance(netlist_text, header_text):
    """The OTA's Miller capacitance at 10 MS/s, from its netlist.

    XCCA runs from o1a to za, and the section from ya to za joins o1a through a switch that is
    closed up to 10 MS/s.
    """
    area, edge = cmim_constants(header_text)
    pairs = couplings(subcircuit(netlist_text, "ota"), area, edge)
    value = pairs.get(frozenset(("o1a", "za")), 0.0)
    if not value > 0:
        raise BlockError("no Miller capacitor from o1a to za in the OTA")
    return value + pairs.get(frozenset(("ya", "za")), 0.0)


# --- OTA and hold loop ------------------------------------------------------------------

AC_EXTRA = """
* open-loop instances for the swing, second-stage sources at vcmref
Vswing_hi swing_hi vcmi dc 0.05
Vswing_lo swing_lo vcmi dc -0.05
Xswing vdd 0 swing_hi swing_lo swing_p swing_n vcmref vbp low high pdb pdi l1 l1b l2 l2b l3 l3b ota
Xswing2 vdd 0 swing_lo swing_hi swing2_p swing2_n vcmref vbp low high pdb pdi l1 l1b l2 l2b l3 l3b ota
"""

AC_PRINTS = """
* model parameters: the loop gain at the top of its low-frequency plateau, where gate and junction
* leakage no longer lower it and the dominant pole has not yet, with the OTA's gain there
let tplateau = mag(tdiff)
let top_gain = 0
let top_index = 0
let index = 0
while index < length(tplateau)
  if tplateau[index] > top_gain
    let top_gain = tplateau[index]
    let top_index = index
  end
  let index = index + 1
end
let top_ota = mag(gain[top_index])
let top_hz = freq[top_index]
echo "model_loop_gain = $&top_gain"
echo "model_dc_gain = $&top_ota"
echo "model_plateau_hz = $&top_hz"

* closed-loop bandwidth, T / (1 + T) 3 dB under its plateau value, interpolated on log f
* The loop has a second pole and a zero near three times its crossover, so its step decays
* faster than the crossover alone says, about as fast as this bandwidth gives.
let closed = mag(tdiff / (1 + tdiff))
let closed_top = closed[top_index]
let closed_hz = 0
let index = top_index
while index < length(closed) - 1
  if closed_hz = 0
    if closed[index + 1] < closed_top / sqrt(2)
      let w = (log(closed[index]) - log(closed_top / sqrt(2))) / (log(closed[index]) - log(closed[index + 1]))
      let closed_hz = exp(log(freq[index]) + w * (log(freq[index + 1]) - log(freq[index])))
    end
  end
  let index = index + 1
end
if closed_hz > 0
  echo "model_closed_loop_hz = $&closed_hz"
end
let tail = @n.xota.xleg0.xmt.nsg13_lv_pmos[ids] + @n.xota.xleg1.xmt.nsg13_lv_pmos[ids]
let tail = tail + @n.xota.xleg2.xmt.nsg13_lv_pmos[ids] + @n.xota.xleg3.xmt.nsg13_lv_pmos[ids]
echo "model_tail_a = $&tail"
let high_p = op1.v(swing_p)
let low_n = op1.v(swing_n)
let high_n = op1.v(swing2_n)
let low_p = op1.v(swing2_p)
echo "model_swing_high = $&high_p $&high_n"
echo "model_swing_low = $&low_p $&low_n"
"""


def rate_code(fs_mhz):
    """The rate code whose sample rate is fs_mhz."""
    for code, rate in enumerate(RATE_MHZ):
        if abs(fs_mhz - rate) < 1e-9:
            return code
    raise BlockError(f"no rate code runs at {fs_mhz:g} MS/s")


def deck_rate_code(text, vdd):
    """The rate code that a stage deck's Vrate0 and Vrate1 sources hold, each at 0 or vdd."""
    bits = []
    for bit in range(2):
        found = re.findall(rf"(?im)^Vrate{bit}\s+\S+\s+0\s+dc\s+(\S+)\s*$", text)
        if len(found) != 1:
            raise BlockError(f"the deck has {len(found)} constant sources for rate{bit}")
        try:
            level = float(found[0])
        except ValueError as error:
            raise BlockError(f"rate{bit} is driven at {found[0]!r}") from error
        if abs(level) > 0.01 * vdd and abs(level - vdd) > 0.01 * vdd:
            raise BlockError(f"rate{bit} is driven at {level} V, neither 0 nor {vdd} V")
        bits.append(int(level > vdd / 2))
    return bits[0] + 2 * bits[1]


def ac_deck(header, netlist, rate):
    """The loop bench's deck at a rate code, swept from 100 Hz, with an operating point and
    open-loop copies."""
    if rate not in range(len(RATE_MHZ)):
        raise BlockError(f"{rate!r} is no rate code")
    text = LOOP_DECK.read_text()
    text, sweeps = re.subn(r"(?m)^ac dec 20 10k 10g$", "ac dec 20 100 10g", text)
    text, ends = re.subn(r"(?m)^\.endc$", AC_PRINTS + ".endc", text)
    # The loop deck's control block opens with its operating point, which the swing reads as op1.
    text, saves = re.subn(r"(?m)^\.control\n(\*[^\n]*\n)*op$", lambda m: AC_EXTRA + m.group(0), text)
    text, rates = re.subn(r"(?m)^\.param\s+rate\s*=\s*\S+\s*$", f".param rate={rate}", text)
    if sweeps != 4 or ends != 1 or saves != 1 or rates != 1:
        raise BlockError(f"{LOOP_DECK} no longer has the four sweeps, one control block opening with op, and one rate")
    return "\n".join([
        "* hold loop of the stage model: gain, loop gain, crossover, tail current and swing",
        f".include {header}",
        f".include {netlist}",
        text,
    ])


def printed(text, name, count=1):
    """Numbers after 'name =' in ngspice's output."""
    for line in text.splitlines():
        fields = line.split()
        if len(fields) >= 2 + count and fields[0] == name and fields[1] == "=":
            try:
                return [float(field) for field in fields[2:2 + count]]
            except ValueError:
                break
    raise BlockError(f"ngspice printed no value for {name}")


def loop_parameters(text, capacitances, miller):
    """Model parameters from the AC run's output and the array's capacitances.

    The loop's time constant comes from its closed-loop 3 dB bandwidth.

    The summing node's capacitance follows from the feedback factor, beta = T / A, with the trim at
    the loop deck's code 8 (bit 3 set): Cp = Cfb / beta - Csum. It holds the input pair's
    gate-drain capacitance multiplied by the first stage's gain, well over a picofarad, so it is
    read from the loop gain and not from the netlist.
    """
    gain = printed(text, "model_dc_gain")[0]
    loop = printed(text, "model_loop_gain")[0]
    crossover = printed(text, "ugf_mhz")[0] * 1e6
    closed = printed(text, "model_closed_loop_hz")[0]
    tail = abs(printed(text, "model_tail_a")[0])
    highs = printed(text, "model_swing_high", 2)
    lows = printed(text, "model_swing_low", 2)
    if not (gain > 1 and 0 < loop < gain and crossover > 0 and tail > 0):
        raise BlockError(f"gain {gain}, loop gain {loop}, crossover {crossover} Hz, tail {tail} A")
    # a closed-loop bandwidth under the crossover, or far above it, is not this loop's
    if not crossover / 2 < closed < 4 * crossover:
        raise BlockError(f"closed-loop bandwidth {closed} Hz against a crossover of {crossover} Hz")
    feedback = feedback_capacitance(capacitances, LOOP_DECK_CODE)
    total = feedback + sum(capacitances[f"c_unit{e}"] for e in range(3))
    summing = feedback * gain / loop - total
    swing = min(min(highs) - VCM, VCM - max(lows))
    if not (summing > 0 and swing > 0):
        raise BlockError(f"summing-node capacitance {summing} F, swing {swing} V")
    return {
        "dc_gain": gain,
        "c_summing": summing,
        "loop_tau_ns": 1e9 / (2 * math.pi * closed),
        # the first stage's tail into one Miller capacitor, on both outputs
        "slew_v_per_ns": 2 * tail / miller * 1e-9,
        "clip_v": 2 * swing,
    }


# --- input gates: track constant, aperture and offset ---------------------------------------

TRACK_CYCLES = 12
TRACK_WARMUP = 3
TRACK_SPAN = 0.2
TRACK_COLUMNS = ["time", "vinp", "vinn", "xarray.ep0", "xarray.en0", "xp", "xn", "p1e", "p2"]
# the top plates are read this long before p2 falls, while every bottom plate is still on vcm
TRACK_READ_BEFORE = 2e-9


def track_deck(header, netlist, period_ns):
    """Input gates with their bootstraps, units and top-plate switches, the input ramping over
    each side's whole range and back; in hold every bottom plate goes to vcm and the top plates
    float, so they carry the sample."""
    start = TRACK_WARMUP * period_ns
    apex = start + TRACK_CYCLES / 2 * period_ns
    stop = start + TRACK_CYCLES * period_ns
    high, low = VCM + TRACK_SPAN, VCM - TRACK_SPAN
    return f"""* input gates of the stage model: track lag, aperture and offset over the input range
.include {header}
.include {netlist}
Vdd vdd_src 0 pwl(0 0 100n {{vdd}})
Rdd vdd_src vdd 1
Vrp vrefp_src 0 0.8
Rrp vrefp_src vrefp 50
Vrn vrefn_src 0 0.4
Rrn vrefn_src vrefn 50
Vcm vcm_src 0 {VCM}
Rcm vcm_src vcm 50
Vcmi vcmi_src 0 0.3
Rcmi vcmi_src vcmi 50
Vclk clk_src 0 pulse(0 {{vdd}} 0 100p 100p {period_ns / 2 - 0.1:.4f}n {period_ns:.4f}n)
Rclk clk_src clk 50
Xclock vdd 0 clk p1 p1b p1e p1eb p2 p2b p2e p2eb p2d p2db lat latb clk_logic 0 clockgen
Vinp vinp_src 0 pwl(0 {low} {start}n {low} {apex}n {high} {stop}n {low})
Rinp vinp_src vinp 50
Vinn vinn_src 0 pwl(0 {high} {start}n {high} {apex}n {low} {stop}n {high})
Rinn vinn_src vinn 50
Xbootp vdd 0 vinp p1 p1b bootp bootstrap
Xbootn vdd 0 vinn p1 p1b bootn bootstrap
Xarray vdd 0 vinp vinn vrefp vrefn vcm vcmi xp xn vcm vcm p1 p1b p1e bootp bootn p2 p2b
+ 0 vdd 0 vdd p2 p2b 0 vdd 0 vdd p2 p2b 0 vdd 0 vdd p2 p2b
+ vdd 0 vdd 0 vdd 0 0 vdd array
Cw_vinp vinp 0 40f
Cw_vinn vinn 0 40f
* trapezoidal steps at reltol=1e-3 took a third of gear's time at 1e-4 and moved model_spurs at tt
* from 0.027 to 0.028 dB
.options method=trap reltol=1e-3
.tran 1n {stop + period_ns / 2}n uic
.save v(vinp) v(vinn) v(xarray.ep0) v(xarray.en0) v(xp) v(xn) v(p1e) v(p2)
.control
run
set wr_singlescale
set wr_vecnames
wrdata track.dat {" ".join(TRACK_COLUMNS[1:])}
.endc
.end
"""


def track_cycles(table, vdd, period_ns):
    """(instant, read, slope sign) of each sampling edge on the ramps, apex cycles left out."""
    time = table["time"]
    start = TRACK_WARMUP * period_ns * 1e-9
    apex = start + TRACK_CYCLES / 2 * period_ns * 1e-9
    stop = start + TRACK_CYCLES * period_ns * 1e-9
    edges = residue.read_instants({"time": time, "p1e": table["p1e"], "p2e": table["p2"]}, vdd, start)
    found = [(t, read, 1 if t < apex else -1) for t, read in edges if t < stop]
    if len(found) < TRACK_CYCLES - 2 or {sign for _, _, sign in found} != {1, -1}:
        raise BlockError(f"{len(found)} sampling edges on the track run's ramps")
    return found


def track_fit(table, vdd, period_ns):
    """tau(v) = tau0 + tau1 (v - vcm) + tau2 (v - vcm)^2 in ns, from the lag at each sampling edge.

    On a ramp of slope s a first-order track lags by tau s, so each side gives one point a cycle.
    """
    slope = 2 * TRACK_SPAN / (TRACK_CYCLES / 2 * period_ns)
    time = table["time"]
    points = []
    for instant, _, sign in track_cycles(table, vdd, period_ns):
        for pin, plate, side in (("vinp", "xarray.ep0", 1), ("vinn", "xarray.en0", -1)):
            level = residue.sample(time, table[pin], instant)
            lag = sign * side * (level - residue.sample(time, table[plate], instant))
            points.append((level - VCM, lag / slope))
    return quadratic(points)


def aperture_and_offset(table, vdd, period_ns):
    """Aperture in ns and input offset in V of the sampled differential value.

    The floating top plates carry -k times the sample, read in hold against the input when p1e
    fell. A sample taken dt before that edge, with an offset e, reads x = -k (vin - s dt + e) on a
    ramp of slope s, so the fits on the rising and the falling ramp differ by 2 k s dt and share
    -k e. The aperture holds the plates' own lag.
    """
    slope = 2 * 2 * TRACK_SPAN / (TRACK_CYCLES / 2 * period_ns)
    time = table["time"]
    fits = {}
    for sign in (1, -1):
        points = []
        for instant, read, direction in track_cycles(table, vdd, period_ns):
            if direction != sign:
                continue
            vin = residue.sample(time, table["vinp"], instant) - residue.sample(time, table["vinn"], instant)
            at = read - TRACK_READ_BEFORE
            points.append((vin, residue.sample(time, table["xp"], at) - residue.sample(time, table["xn"], at)))
        fits[sign] = line(points)
    (rising, k_rising), (falling, k_falling) = fits[1], fits[-1]
    k = -(k_rising + k_falling) / 2
    if not k > 0.5:
        raise BlockError(f"the top plates carry {k:.3f} of the sample")
    return (rising - falling) / (2 * k * slope), -(rising + falling) / (2 * k)


def line(points):
    """Least-squares intercept and slope through (x, y) points."""
    if len(points) < 3:
        raise BlockError("fewer than three points for a line")
    count = len(points)
    mean_x = sum(x for x, _ in points) / count
    mean_y = sum(y for _, y in points) / count
    spread = sum((x - mean_x) ** 2 for x, _ in points)
    if spread <= 0:
        raise BlockError("the points do not fix a line")
    slope = sum((x - mean_x) * (y - mean_y) for x, y in points) / spread
    return mean_y - slope * mean_x, slope


def quadratic(points):
    """Least-squares a + b x + c x^2 through (x, y) points."""
    if len(points) < 3:
        raise BlockError("fewer than three points for a quadratic")
    sums = [sum(x ** k for x, _ in points) for k in range(5)]
    right = [sum(y * x ** k for x, y in points) for k in range(3)]
    matrix = [[sums[i + j] for j in range(3)] for i in range(3)]
    # Cramer's rule on the normal equations
    def determinant(m):
        return (m[0][0] * (m[1][1] * m[2][2] - m[1][2] * m[2][1])
                - m[0][1] * (m[1][0] * m[2][2] - m[1][2] * m[2][0])
                + m[0][2] * (m[1][0] * m[2][1] - m[1][1] * m[2][0]))
    base = determinant(matrix)
    if abs(base) < 1e-30:
        raise BlockError("the points do not fix a quadratic")
    solution = []
    for column in range(3):
        swapped = [row[:column] + [right[i]] + row[column + 1:] for i, row in enumerate(matrix)]
        solution.append(determinant(swapped) / base)
    return solution


# --- sub-ADC thresholds -------------------------------------------------------------------

# The input ramps 8 mV a cycle through the whole range, and each threshold is read between the
# last cycle that decides low and the first that decides high.
THRESHOLD_START = -0.32
THRESHOLD_STEP = 0.008
THRESHOLD_CYCLES = 81


def subadc_deck(header, netlist, period_ns):
    """subadc as wired, its input held a cycle at each level of a staircase."""
    points = []
    for k in range(THRESHOLD_CYCLES):
        level = THRESHOLD_START + k * THRESHOLD_STEP
        begin = k * period_ns + 20 if k else 0
        points.append((begin, level))
        points.append(((k + 1) * period_ns + 19, level))
    positive = " ".join(f"{t:.3f}n {VCM + v / 2:.5f}" for t, v in points)
    negative = " ".join(f"{t:.3f}n {VCM - v / 2:.5f}" for t, v in points)
    stop = THRESHOLD_CYCLES * period_ns + period_ns / 2
    return f"""* sub-ADC of the stage model: thresholds of subadc as wired
.include {header}
.include {netlist}
.include {ROOT}/circuits/subadc.sp
Vdd vdd_src 0 {{vdd}}
Rdd vdd_src vdd 50
XCdd vdd 0 cap_cmim w=40u l=40u
Vrefp vrefp_src 0 0.8
Rrefp vrefp_src vrefp_ladder 50
Vrefn vrefn_src 0 0.4
Rrefn vrefn_src vrefn_ladder 50
Vlat lat_src 0 pulse(0 {{vdd}} {period_ns / 2:.3f}n 100p 100p {period_ns / 2 - 0.1:.3f}n {period_ns:.3f}n)
Rlat lat_src lat 50
Vinp inp_src 0 pwl({positive})
Rinp inp_src vinp 50
Vinn inn_src 0 pwl({negative})
Rinn inn_src vinn 50
Xsubadc vdd 0 lat vinp vinn vrefp_ladder vrefn_ladder th0 th1 th2 th3 th4 th5 vdd subadc
.options method=trap reltol=1e-3
.tran 1n {stop:.3f}n
.save v(th0) v(th1) v(th2) v(th3) v(th4) v(th5) v(lat)
.control
run
set wr_singlescale
set wr_vecnames
wrdata subadc.dat th0 th1 th2 th3 th4 th5 lat
.endc
.end
"""


def thresholds(table, vdd, period_ns, vref=residue.VREF):
    """Each comparator's threshold as a fraction of the ladder reference.

    Cycle k's decision is read just before the next lat edge. A comparator must decide low at the
    first level and high at the last, and flip once, or its threshold is beyond the run's range.
    """
    time = table["time"]
    fractions = []
    for index in range(6):
        decisions = []
        for k in range(THRESHOLD_CYCLES):
            instant = (k + 1.5) * period_ns * 1e-9 - 1e-9
            decisions.append(residue.sample(time, table[f"th{index}"], instant) > vdd / 2)
        flips = [k for k in range(1, THRESHOLD_CYCLES) if decisions[k] != decisions[k - 1]]
        if decisions[0] or not decisions[-1] or len(flips) != 1:
            raise BlockError(f"comparator {index} decides {''.join('1' if d else '0' for d in decisions)}")
        level = THRESHOLD_START + (flips[0] - 0.5) * THRESHOLD_STEP
        fractions.append(level / vref)
    return fractions


# --- model runs ---------------------------------------------------------------------------

def write_parameters(path, values):
    lines = []
    for name, value in sorted(values.items()):
        if not (isinstance(value, (int, float)) and math.isfinite(value)):
            raise BlockError(f"parameter {name} is {value!r}")
        lines.append(f"{name} {value:.9e}")
    Path(path).write_text("\n".join(lines) + "\n")


def icarus(folder, testbench, name, arguments, extra_sources=()):
    """Compiles the model with a testbench and runs it in folder; returns its output."""
    target = Path(folder) / f"{name}.vvp"
    sources = [str(path) for path in (*MODEL_SOURCES, *extra_sources, testbench)]
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(target), *sources], capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BlockError(f"iverilog failed: {compiled.stderr.strip()[:500]}")
    result = subprocess.run(["vvp", "-n", str(target), *arguments], cwd=folder, capture_output=True, text=True)
    (Path(folder) / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout.upper() or "ERROR" in result.stdout.upper():
        raise BlockError(f"vvp failed on {name}: {(result.stdout + result.stderr).strip()[-500:]}")
    return result.stdout


# --- the stage bench's model run ----------------------------------------------------------

def ramp_thresholds(records, vref=residue.VREF):
    """Thresholds as fractions of vref from a ramp's (vin, D, r) records: each lies halfway
    between the last input below it and the first above it."""
    ordered = sorted(records)
    fractions = []
    for code in range(-2, 4):
        below = [vin for vin, d, _ in ordered if d < code]
        above = [vin for vin, d, _ in ordered if d >= code]
        if not below or not above or max(below) > min(above):
            raise BlockError(f"the ramp does not cross into code {code} once")
        fractions.append((max(below) + min(above)) / 2 / vref)
    return fractions


def levels_text(pos, neg):
    """pos2 pos1 pos0 neg2 neg1 neg0 as 0/1 fields, from LSB-first bit lists."""
    return " ".join(str(int(bit)) for bit in [*reversed(pos), *reversed(neg)])


def replay_residues(output, count):
    """(sampled vin, residue) of each cycle from the replay testbench's output."""
    found = {}
    total = None
    for line in output.splitlines():
        fields = line.split()
        if len(fields) == 4 and fields[0] == "cycle":
            try:
                found[int(fields[1])] = (float(fields[2]), float(fields[3]))
            except ValueError as error:
                raise BlockError(f"garbled replay line {line!r}") from error
        elif len(fields) == 2 and fields[0] == "cycles":
            total = int(fields[1])
    if total != count or sorted(found) != list(range(count)):
        raise BlockError(f"the replay gave {len(found)} of {count} cycles")
    return [found[k] for k in range(count)]


def model_error_pct(transistor, model, full_scale=residue.FULL_SCALE):
    """100 max |r_model - r_transistor| / full scale over paired cycles."""
    if not transistor or len(transistor) != len(model):
        raise BlockError(f"{len(transistor)} transistor cycles against {len(model)} of the model")
    return 100 * max(abs(m - t) for t, m in zip(transistor, model)) / full_scale


def stage_parameters(run, header, netlist, period_ns, rate):
    """Every stage-model parameter but the thresholds: netlist, AC run and track run of this corner,
    the loop at the given rate code. The code goes into the parameters, where the model checks it
    against its rate pins."""
    netlist_text, header_text = Path(netlist).read_text(), Path(header).read_text()
    capacitances = array_capacitances(netlist_text, header_text)
    miller = miller_capacitance(netlist_text, header_text)

    deck = run.folder / "model_ac.sp"
    deck.write_text(ac_deck(header, netlist, rate))
    values = dict(capacitances, rate_code=rate)
    values.update(loop_parameters(run.simulate(deck), capacitances, miller))

    deck = run.folder / "model_track.sp"
    deck.write_text(track_deck(header, netlist, period_ns))
    run.simulate(deck)
    table = residue.read_table(run.folder / "track.dat", TRACK_COLUMNS)
    tau = track_fit(table, run.vdd, period_ns)
    aperture, offset = aperture_and_offset(table, run.vdd, period_ns)
    gain, _ = loaded_gains(values, LOOP_DECK_CODE)
    values.update({"track_tau0_ns": tau[0], "track_tau1_ns_per_v": tau[1], "track_tau2_ns_per_v2": tau[2],
                   "track_span_v": TRACK_SPAN, "aperture_ns": aperture - tau[0], "offset_v": gain * offset})
    return values


def unit_area_um2(netlist_text):
    """Area of the array's main unit (the capacitor from xp to ep0), in um2."""
    for line in subcircuit(netlist_text, "array"):
        fields = line.split()
        if len(fields) >= 4 and fields[3] == "cap_cmim" and set(fields[1:3]) == {"xp", "ep0"}:
            values = dict(field.split("=", 1) for field in fields[4:] if "=" in field)
            return micrometres(values["w"]) * micrometres(values["l"])
    raise BlockError("no unit capacitor from xp to ep0 in the array")


def feedback_capacitance(values, trim_code):
    """The feedback unit with the bridged trim units, + for a set bit and - for a clear one."""
    return values["c_feedback"] + sum((1 if trim_code >> bit & 1 else -1) * values[f"c_trim{bit}"]
                                      for bit in range(4))


def loaded_gains(values, trim_code):
    """Signal gain and each element's DAC gain for a trim code, from the model's parameters."""
    feedback = feedback_capacitance(values, trim_code)
    units = [values[f"c_unit{e}"] for e in range(3)]
    total = feedback + sum(units)
    loaded = feedback + (total + values["c_summing"]) / values["dc_gain"]
    return total / loaded, [unit / loaded for unit in units]


def trimmed_code(values, codes=16):
    """The code that the production trim picks: the mean DAC gain (the jump sum) nearest one."""
    return min(range(codes), key=lambda code: abs(sum(loaded_gains(values, code)[1]) / 3 - 1))
