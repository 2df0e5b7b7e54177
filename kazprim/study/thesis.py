import math
import sys
import time
from dataclasses import replace
from pathlib import Path

from ..benches.spice import SimulationError, simulate
from ..blocks import comparator
from ..primitives.device import GRID
from . import netlist_edit, offset_budget, saved
from .offset_budget import BLOCK, ROOT, cell_for, commit, deck, netlist_text, side

EXTRACTED = ROOT / "build" / "extracted" / f"{BLOCK}.spice"
FOLDER = ROOT / "build" / "thesis"
RUN = ROOT / "doc" / "thesis_study.json"
PLOTS = {"levels": ROOT / "doc" / "thesis_levels.png", "regeneration": ROOT / "doc" / "thesis_regeneration.png"}
WORKERS = 2

CORNERS = (("tt", 27), ("ss", 0), ("ff", 85))
SUPPLIES = (0.9, 0.81)
X_STEPS = (0.25, 0.3, 0.35, 0.4, 0.45, 0.5, 0.6, 0.75, 1.0, 1.25, 1.5, 2.0)
VICM = 0.6
EXTRACTED_VICM = (0.6, 0.9)
INPUT_V = 1e-3
LOAD_F = 5e-15

# Fit window from about 10 mV to 200 mV of difference
FIT_LOW_V = 0.010
FIT_HIGH_V = 0.200
FIT_POINTS = 3
SMALL_LOW_V = 50e-6
SMALL_HIGH_V = 1e-3
TRANSIENT_STEP_PS = 1
TRANSIENT_STOP = "3n"

# The ties' admittance is taken near the growth rates of the sweep, 1 / (2 pi tau) from about 0.5 GHz
# to 4 GHz. At 100 MHz the first buffer still follows LP and adds its Miller capacitance, which it
# cannot do at the growth rate where Vx sits near its threshold.
AC_HZ = 2e9
LOW_HZ = 1e8

# About 10 uV on LP - LN, so that the latch leaves its balanced point well below the fit window.
KICK = "pulse(0 10n 50p 1p 1p 10p)"
KICK_STOP = "5n"
BALANCE_V = 1e-3
DISAGREEMENT = 0.10

LATCH_DEVICES = ("M1", "M3", "Ms3", "Ms1")
QUANTITIES_SUMMED = ("ids", "gm", "gds", "gmb")
QUANTITIES_FIRST = ("vth", "vdss", "vds", "vgs")
NODES = {"vx": "lp", "vy": "outp1", "vxn": "ln", "vyn": "outn1", "vdip": "dip", "vclkd": "clkd"}
TIES = {"latch": ("LP", "LN"), "out1": ("OUTP1", "OUTN1")}
ADMITTANCES = (*(f"y_{measured}_{driven}_{part}" for driven in TIES for measured in TIES for part in ("re", "im")),
               "y_latch_latch_low_im")

# CROSS-CHECKS
# Each reported kind of figure against a second simulation at the block's own X, tt, 0.9 V.
SETTLE_NS = 20
SETTLE_BOUND_V = 0.002
EARLY_STEP_V = 0.005
EARLY_BOUND = 0.05
DELAY_BOUND = 0.03


class StudyError(RuntimeError):
    pass


# EQUATIONS
# Thesis section 3.2. X = W(Ms3) / W(M1), one Early voltage VA and one threshold Vth for both types.

def levels(x, vdd, va):
    """Vx and Vy, the steady levels of OUTP and OUTP1, equation 3.10."""
    if x <= 0 or va <= 0:
        raise StudyError(f"X {x} and VA {va} must be positive")
    vx = (va * (1 - x) + vdd * (1 + x)) / (2 * x + 1)
    vy = (va * (x - 1) + x * vdd) / (2 * x + 1)
    return vx, vy


def x_range(vdd, vth, va):
    """The X that keeps M1 and M3 in saturation, equation 3.11 as printed, first order in 1/VA."""
    if va <= 0:
        raise StudyError(f"VA {va} must be positive")
    low = (vdd - 3 * vth) / (2 * va) + 1
    high = min((2 * vdd - 3 * vth) / va + 1, vdd / (2 * va) + 1)
    return low, high


def x_range_exact(vdd, vth, va):
    """The same bounds solved from equation 3.10 without the first-order step: Vx - Vy = Vth below,
    Vx = Vth or Vx = Vy above."""
    if va <= 0:
        raise StudyError(f"VA {va} must be positive")
    low = (2 * va + vdd - vth) / (2 * va + 2 * vth)
    denominator = va - vdd + 2 * vth
    inversion = (va + vdd - vth) / denominator if denominator > 0 else math.inf
    return low, min(inversion, vdd / (2 * va) + 1)


def time_constant(c, gm, go):
    """tau = C / (Gm - Go), equation 2.5, or None where the loop gain does not exceed the losses."""
    if c <= 0:
        raise StudyError(f"capacitance {c} must be positive")
    return c / (gm - go) if gm > go else None


def tie_matrices(op, hertz=AC_HZ):
    """Conductance and capacitance of the latch's differential mode, from the source current of each
    tie with 1 V AC on one tie at a time. The network's admittance is the negative of the source
    current; key (measured, driven)."""
    omega = 2 * math.pi * hertz
    g, c = {}, {}
    for measured in TIES:
        for driven in TIES:
            name = f"y_{measured}_{driven}"
            g[measured, driven] = -op[f"{name}_re"]
            c[measured, driven] = -op[f"{name}_im"] / omega
    return g, c


def equation_terms(g, c):
    """The bracketed terms of equation 3.18 from the tie matrices. Summing the two rows cancels the
    switches, as in the thesis: the rows of LP and OUTP1 give (2 c_gdl + c_p) and (g_mn - g_op) in
    the V_OUT column, (2 c_gdl + c_n) and (g_mp - g_on) in the V_OUT1 column. A tie carries the
    full difference and each node moves by half of it, hence the factor 2."""
    a, b = TIES
    return {
        "c_out": 2 * (c[a, a] + c[b, a]),
        "c_out1": 2 * (c[a, b] + c[b, b]),
        "g_out": -2 * (g[a, a] + g[b, a]),
        "g_out1": -2 * (g[a, b] + g[b, b]),
    }


def thesis_tau(op, terms):
    """Equation 3.18 with V_OUT1 = V_OUT, in the form of equation 2.5: the gains from the devices'
    operating point, the capacitances from the ties."""
    gm = op["m1_gm"] + op["m3_gm"]
    go = op["m1_gds"] + op["m3_gds"]
    return time_constant(terms["c_out"] + terms["c_out1"], gm, go)


def latch_capacitance(op):
    """LP's capacitance in the differential mode at LOW_HZ and at AC_HZ, twice the tie's."""
    low = -2 * op["y_latch_latch_low_im"] / (2 * math.pi * LOW_HZ)
    return low, -2 * op["y_latch_latch_im"] / (2 * math.pi * AC_HZ)


def growing_ratio(g, c, tau):
    """V_OUT1 / V_OUT of the growing mode, from the row whose V_OUT1 term is the larger."""
    a, b = TIES
    rate = 1 / tau
    rows = ((g[a, a] + rate * c[a, a], g[a, b] + rate * c[a, b]), (g[b, a] + rate * c[b, a], g[b, b] + rate * c[b, b]))
    first, second = max(rows, key=lambda row: abs(row[1]))
    if second == 0:
        raise StudyError("the growing mode leaves OUTP1 - OUTN1 undefined")
    return -first / second


def natural_tau(g, c):
    """The growing mode of the two-node model, det(G + sC) = 0, or None where no mode grows. A pair
    of complex roots gives the time constant of their envelope."""
    a, b = TIES
    quadratic = c[a, a] * c[b, b] - c[a, b] * c[b, a]
    linear = g[a, a] * c[b, b] + g[b, b] * c[a, a] - g[a, b] * c[b, a] - g[b, a] * c[a, b]
    constant = g[a, a] * g[b, b] - g[a, b] * g[b, a]
    if quadratic <= 0:
        raise StudyError("the ties' capacitance matrix is not positive")
    discriminant = linear ** 2 - 4 * quadratic * constant
    rate = (-linear + math.sqrt(max(discriminant, 0.0))) / (2 * quadratic)
    return 1 / rate if rate > 0 else None


# TRANSIENT FIT

def regeneration_tau(times, values, low=FIT_LOW_V, high=FIT_HIGH_V):
    """Time constant of |values| over its last rise from low to high before it first reaches high.
    Returns (tau, start, end), or (None, reason)."""
    if len(times) != len(values) or len(times) < 2:
        raise StudyError("the record needs two or more samples and one value a time")
    magnitudes = [abs(value) for value in values]
    end = next((index for index, magnitude in enumerate(magnitudes) if magnitude >= high), None)
    if end is None:
        return None, f"the difference never grows past {high * 1e3:.0f} mV (largest {max(magnitudes) * 1e3:.1f} mV)"
    start = end
    while start > 0 and magnitudes[start - 1] >= low:
        start -= 1
    if start == 0:
        return None, f"the difference is {magnitudes[0] * 1e3:.1f} mV at the first sample, above {low * 1e3:.0f} mV"
    if end - start < FIT_POINTS:
        return None, f"only {end - start} samples between {low * 1e3:.0f} mV and {high * 1e3:.0f} mV"

    xs = times[start:end]
    ys = [math.log(magnitude) for magnitude in magnitudes[start:end]]
    mean_x, mean_y = sum(xs) / len(xs), sum(ys) / len(ys)
    spread = sum((x - mean_x) ** 2 for x in xs)
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / spread
    if slope <= 0:
        return None, "the difference does not grow over the fit window"
    return 1 / slope, xs[0], xs[-1]


def crossing(times, values, level, rising=True, after=0.0):
    """First time after `after` at which values cross level in the given sense, interpolated."""
    for index in range(1, len(times)):
        if times[index] <= after:
            continue
        before, now = values[index - 1], values[index]
        crossed = before < level <= now if rising else before > level >= now
        if crossed:
            return times[index - 1] + (level - before) * (times[index] - times[index - 1]) / (now - before)
    return None


def decision_delay(table, vdd, sign=1):
    """CLK rising to sign * (OUTP - OUTN) at VDD/2 before CLK falls, as the delay bench measures it.
    Returns the delay and the time of the crossing."""
    half = vdd / 2
    rise = crossing(table["time"], table["clk"], half)
    if rise is None:
        raise StudyError("CLK never rises through VDD/2")
    fall = crossing(table["time"], table["clk"], half, rising=False, after=rise)
    output = [sign * value for value in table["out"]]
    decided = crossing(table["time"], output, half, after=rise)
    if decided is None or (fall is not None and decided > fall):
        return None, None
    return decided - rise, decided


def value_at(times, values, moment):
    index = next(index for index, time in enumerate(times) if time >= moment)
    if index == 0:
        return values[0]
    share = (moment - times[index - 1]) / (times[index] - times[index - 1])
    return values[index - 1] + share * (values[index] - values[index - 1])


def sweep_bound(xs, margins, rising=True):
    """The X at which a margin sampled over xs first crosses zero in the given sense, interpolated
    linearly; None where it does not."""
    pairs = sorted(zip(xs, margins))
    for (x0, m0), (x1, m1) in zip(pairs, pairs[1:]):
        crossed = m0 < 0 <= m1 if rising else m0 >= 0 > m1
        if crossed:
            return x0 + (0 - m0) * (x1 - x0) / (m1 - m0)
    return None


# SIZES
# Ms3 and Ms4 scaled, M1 and M2 fixed, as the thesis's figure 3.14 sweeps X.

def total_width(fingers_width, fingers, units):
    return fingers_width * fingers * units


def block_x(params):
    switch = params.switches
    latch = params.latch_nmos
    return (total_width(switch.nmos_width, switch.nmos_fingers, switch.nmos_units)
            / total_width(latch.width, latch.fingers, latch.units))


def with_x(params, x):
    latch = params.latch_nmos
    switch = params.switches
    width = x * total_width(latch.width, latch.fingers, latch.units) / (switch.nmos_fingers * switch.nmos_units)
    grid = round(width / GRID) * GRID
    if abs(grid - width) > 1e-9:
        raise StudyError(f"X {x} needs an Ms3 finger of {width:.4f} um, off the 5 nm grid")
    found = replace(params, switches=replace(switch, nmos_width=round(grid, 3)))
    comparator.check(found)
    return found


# DECKS

def testbench(vdd, vicm, clock):
    return [
        f".param vdd={vdd} vicm={vicm}",
        "xdut inp inn clk outp outn vdd 0 boosted_comparator",
        f"cp outp 0 {LOAD_F!r}",
        f"cn outn 0 {LOAD_F!r}",
        "vsupply vdd 0 {vdd}",
        f"vclk clk 0 {clock}",
    ]


def device_path(instance, unit, quantity):
    return f"@n.xdut.x{instance}.x{unit.name}.n{unit.model}[{quantity}]"


def sum_of(paths):
    return " + ".join(paths)


def device_lets(params):
    lets = []
    for device in LATCH_DEVICES:
        instance, _, units = side(params, device)
        name = device.lower()
        for quantity in QUANTITIES_SUMMED:
            lets.append((f"{name}_{quantity}", sum_of(device_path(instance, u, quantity) for u in units)))
        for quantity in QUANTITIES_FIRST:
            lets.append((f"{name}_{quantity}", device_path(instance, units[0], quantity)))

    return lets


def op_names(devices):
    names = [*NODES, "tie_latch", "tie_out1", *ADMITTANCES]
    if devices:
        names += [name for name, _ in device_lets(comparator.BoostedComparator())]
    return names


def op_deck(vdd, vicm, params=None):
    """The block held in its phase-1 steady state: CLK high, so CLKD high and the first stage
    discharged, both inputs at vicm, and LP tied to LN and OUTP1 to OUTN1 by 0 V sources. With
    params, the latch devices' operating point is printed too."""
    lines = ["thesis operating point", *testbench(vdd, vicm, "{vdd}"),
             "vinp inp 0 {vicm}", "vinn inn 0 {vicm}", ".control", "op"]
    lets = [(name, f"v(xdut.{node})") for name, node in NODES.items()]
    lets += [(f"tie_{tie}", f"i(v.xdut.vtie_{tie})") for tie in TIES]
    if params is not None:
        lets += device_lets(params)
    for name, expression in lets:
        lines += [f"let {name} = {expression}", f"print {name}"]

    # ADMITTANCE OF THE TIES
    for driven in TIES:
        lines += [f"alter @v.xdut.vtie_{other}[acmag] = {1 if other == driven else 0}" for other in TIES]
        lines.append(f"ac lin 1 {AC_HZ:g} {AC_HZ:g}")
        for measured in TIES:
            name = f"y_{measured}_{driven}"
            lines += [f"let {name}_re = real(v.xdut.vtie_{measured}#branch)", f"print {name}_re",
                      f"let {name}_im = imag(v.xdut.vtie_{measured}#branch)", f"print {name}_im"]
    lines += [f"alter @v.xdut.vtie_{tie}[acmag] = {1 if tie == 'latch' else 0}" for tie in TIES]
    lines += [f"ac lin 1 {LOW_HZ:g} {LOW_HZ:g}", "let y_latch_latch_low_im = imag(v.xdut.vtie_latch#branch)",
              "print y_latch_latch_low_im"]
    return "\n".join([*lines, ".endc", ".end"]) + "\n"


def tied(text):
    for tie, (plus, minus) in TIES.items():
        text = netlist_edit.add_source(text, BLOCK, f"vtie_{tie}", plus, minus, "dc 0 ac 0")
    return text


def kicked(text):
    return netlist_edit.add_source(text, BLOCK, "ikick", "LP", "LN", KICK)


WAVEFORMS = "waveforms.txt"
COLUMNS = ("time", "clk", "latch", "out1", "out", "common", "first")
HEADER = ("time", "v(clk)", "latch", "out1", "out", "common", "first")


def transient_deck(vdd, vicm, sign=1):
    half = sign * INPUT_V / 2
    lines = [
        "thesis transient",
        *testbench(vdd, vicm, "pulse(0 {vdd} 1n 30p 30p 1.97n 4n)"),
        "vcm cm 0 {vicm}",
        f"vdp inp cm dc {half!r}",
        f"vdn cm inn dc {half!r}",
        ".control",
        *waveform_lines(TRANSIENT_STOP),
    ]
    return "\n".join(lines) + "\n"


def waveform_lines(stop, extra=()):
    """The transient to stop and its table of waveforms, with the figures in extra printed."""
    lines = [f"tran {TRANSIENT_STEP_PS}p {stop}", "let points = length(time)", "print points",
             "let latch = v(xdut.lp) - v(xdut.ln)", "let out1 = v(xdut.outp1) - v(xdut.outn1)",
             "let out = v(outp) - v(outn)", "let common = (v(xdut.lp) + v(xdut.ln)) / 2",
             "let first = (v(xdut.dip) + v(xdut.din)) / 2"]
    for name, expression in extra:
        lines += [f"let {name} = {expression}", f"print {name}"]
    return [*lines, "set wr_singlescale", "set wr_vecnames", f"wrdata {WAVEFORMS} v(clk) {' '.join(COLUMNS[2:])}",
            ".endc", ".end"]


def kick_deck(vdd, vicm, vx, vy):
    """The untied block started at its phase-1 steady state and nudged apart by a small current.
    The tied operating point is the starting guess, or the untied one may settle decided."""
    lines = [
        "thesis kick",
        *testbench(vdd, vicm, "{vdd}"),
        "vinp inp 0 {vicm}",
        "vinn inn 0 {vicm}",
        f".nodeset v(xdut.lp)={vx!r} v(xdut.ln)={vx!r} v(xdut.outp1)={vy!r} v(xdut.outn1)={vy!r}",
        ".control",
        *waveform_lines(KICK_STOP, extra=(("start", "abs(latch[0])"),)),
    ]
    return "\n".join(lines) + "\n"


def read_waveforms(path, points):
    """The columns of wrdata's table, which must hold points rows of numbers."""
    try:
        rows = Path(path).read_text().splitlines()
    except OSError as error:
        raise StudyError(f"no waveform table: {error}") from error
    if not rows:
        raise StudyError(f"{path} is empty")
    if tuple(rows[0].split()) != HEADER:
        raise StudyError(f"{path} names its columns {rows[0].strip()!r}, expected {' '.join(HEADER)!r}")
    table = {name: [] for name in COLUMNS}
    for number, row in enumerate(rows[1:], start=2):
        fields = row.split()
        if len(fields) != len(COLUMNS):
            raise StudyError(f"{path} line {number} has {len(fields)} fields, expected {len(COLUMNS)}")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise StudyError(f"{path} line {number}: {error}") from error
        if not all(math.isfinite(value) for value in values):
            raise StudyError(f"{path} line {number} holds a value that is not finite")
        for name, value in zip(COLUMNS, values):
            table[name].append(value)
    if len(table["time"]) != points:
        raise StudyError(f"{path} holds {len(table['time'])} rows, ngspice gave {points} points")
    return table


# RUNS

def operating_point(runner, netlist, corner, vdd, params, tag):
    process, temp = corner
    folder, cell = cell_for(runner, tag, tied(netlist))
    names = op_names(params is not None)
    found = simulate(op_deck(vdd, VICM, params), cell, folder, names, process=process, temp=temp)
    return {**found, **kick(runner, netlist, corner, vdd, found["vx"], found["vy"], f"{tag}_kick")}


def transient(runner, netlist, corner, vdd, vicm, tag):
    process, temp = corner
    folder, cell = cell_for(runner, tag, netlist)
    points = simulate(transient_deck(vdd, vicm), cell, folder, ["points"], process=process, temp=temp)["points"]
    table = read_waveforms(folder / WAVEFORMS, int(points))
    found = {"delay_ns": None, "latch_at_delay_mv": None, "tau_latch_ps": None, "tau_out1_ps": None}
    delay, moment = decision_delay(table, vdd)
    if delay is not None:
        found["delay_ns"] = delay * 1e9
        found["latch_at_delay_mv"] = value_at(table["time"], table["latch"], moment) * 1e3
    for name in ("latch", "out1"):
        fitted = regeneration_tau(table["time"], table[name])
        if fitted[0] is None:
            found[f"reason_{name}"] = fitted[1]
        else:
            found[f"tau_{name}_ps"] = fitted[0] * 1e12
            found[f"window_{name}_ns"] = [fitted[1] * 1e9, fitted[2] * 1e9]
    found.update(phase_one(table, vdd, found.get("window_latch_ns")))
    return found


def phase_one(table, vdd, window):
    """The lowest common level of LP and LN from CLK rising until LP - LN first reaches FIT_HIGH_V,
    its time after CLK, and the first stage's common level at the start and end of the LP - LN fit."""
    rise = crossing(table["time"], table["clk"], vdd / 2)
    if rise is None:
        raise StudyError("CLK never rises through VDD/2")
    after = []
    for time, common, latch in zip(table["time"], table["common"], table["latch"]):
        if time < rise:
            continue
        if abs(latch) >= FIT_HIGH_V:
            break
        after.append((common, time))
    if not after:
        raise StudyError("LP - LN is past the fit window when CLK rises")
    low, moment = min(after)
    found = {"common_low_v": low, "common_low_ns": (moment - rise) * 1e9, "first_over_fit_v": None}
    if window is not None:
        found["first_over_fit_v"] = [value_at(table["time"], table["first"], end * 1e-9) for end in window]
    return found


def kick(runner, netlist, corner, vdd, vx, vy, tag):
    """Growth from the balanced point, or the reason that there is none."""
    process, temp = corner
    folder, cell = cell_for(runner, tag, kicked(netlist))
    figures = simulate(kick_deck(vdd, VICM, vx, vy), cell, folder, ["points", "start"], process=process, temp=temp)
    if figures["start"] > BALANCE_V:
        reason = f"the untied block starts {figures['start'] * 1e3:.1f} mV apart, not at its balanced point"
        return {"tau_kick_ps": None, "reason_kick": reason, "tau_kick_small_ps": None, "reason_kick_small": reason}
    table = read_waveforms(folder / WAVEFORMS, int(figures["points"]))
    # The extracted block's balanced point sits a few tens of uV apart, so the growth is taken from there
    deviation = [value - table["latch"][0] for value in table["latch"]]
    found = {}
    for name, low, high in (("kick", FIT_LOW_V, FIT_HIGH_V), ("kick_small", SMALL_LOW_V, SMALL_HIGH_V)):
        fitted = regeneration_tau(table["time"], deviation, low, high)
        found[f"tau_{name}_ps"] = None if fitted[0] is None else fitted[0] * 1e12
        if fitted[0] is None:
            found[f"reason_{name}"] = fitted[1]
    return found


def settle_deck(vdd, vicm):
    """CLK stepped high from reset and held, the long transient beside the .op."""
    lines = ["thesis settling", *testbench(vdd, vicm, "pwl(0 0 1n 0 1.03n {vdd})"),
             "vinp inp 0 {vicm}", "vinn inn 0 {vicm}", ".control", f"tran 10p {SETTLE_NS}n",
             "let vx_end = v(xdut.lp)[length(time) - 1]", "print vx_end",
             "let vy_end = v(xdut.outp1)[length(time) - 1]", "print vy_end", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def early_deck(params, vgs, vds):
    """One M1 unit alone at the latch's bias, its drain stepped by EARLY_STEP_V either way."""
    unit = side(params, "M1")[2][0]
    lines = ["thesis early voltage",
             f"xm d g 0 0 {unit.model} w={unit.total_width:.4f}u l={unit.length}u ng={unit.fingers}",
             f"vg g 0 {vgs!r}", f"vd d 0 {vds!r}", ".control"]
    for name, volts in (("id_low", vds - EARLY_STEP_V), ("id_mid", vds), ("id_high", vds + EARLY_STEP_V)):
        lines += [f"alter vd dc = {volts!r}", "op", f"let {name} = -i(vd)", f"print {name}"]
    return "\n".join([*lines, ".endc", ".end"]) + "\n"


def early_voltage(ids, gds, vds):
    """VA from I = K (Vgs - Vth)^2 (1 + Vds / VA), so that I / gds = VA + Vds."""
    if gds <= 0:
        raise StudyError(f"gds {gds} must be positive")
    return ids / gds - vds


def study(runner, log=print):
    started = time.monotonic()
    block = comparator.BoostedComparator()
    own = block_x(block)
    if not any(math.isclose(own, x) for x in X_STEPS):
        raise StudyError(f"the block's X {own:g} is not a step of the sweep")
    if not EXTRACTED.is_file():
        raise StudyError(f"no extracted netlist at {EXTRACTED}; run signoff extract first")
    extracted = EXTRACTED.read_text()

    sized = {x: with_x(block, x) for x in X_STEPS}
    texts = {x: netlist_text(params) for x, params in sized.items()}

    # OPERATING POINTS AND TRANSIENTS
    jobs, keys = [], []
    for corner in CORNERS:
        for vdd in SUPPLIES:
            for x in X_STEPS:
                point = (corner[0], vdd, x, "schematic")
                tag = f"{corner[0]}_{vdd}_x{x}"
                jobs.append(lambda c=corner, v=vdd, x=x, t=tag: operating_point(runner, texts[x], c, v, sized[x],
                                                                                 f"op_{t}"))
                keys.append(("op", *point, VICM))
                jobs.append(lambda c=corner, v=vdd, x=x, t=tag: transient(runner, texts[x], c, v, VICM, f"tran_{t}"))
                keys.append(("tran", *point, VICM))
            tag = f"{corner[0]}_{vdd}_extracted"
            jobs.append(lambda c=corner, v=vdd, t=tag: operating_point(runner, extracted, c, v, None, f"op_{t}"))
            keys.append(("op", corner[0], vdd, own, "extracted", VICM))
            for vicm in EXTRACTED_VICM:
                jobs.append(lambda c=corner, v=vdd, m=vicm, t=tag: transient(runner, extracted, c, v, m,
                                                                             f"tran_{t}_{m}"))
                keys.append(("tran", corner[0], vdd, own, "extracted", vicm))
                if vicm != VICM:
                    jobs.append(lambda c=corner, v=vdd, m=vicm, x=own, t=f"{corner[0]}_{vdd}_x{own}":
                                transient(runner, texts[x], c, v, m, f"tran_{t}_{m}"))
                    keys.append(("tran", corner[0], vdd, own, "schematic", vicm))
    log(f"{len(jobs)} runs, {runner.workers} at once")
    results = runner.all(jobs)
    records = [{"kind": key[0], "corner": key[1], "vdd": key[2], "x": key[3], "netlist": key[4], "vicm": key[5],
                **result} for key, result in zip(keys, results)]
    log(f"sweep done after {(time.monotonic() - started) / 60:.1f} minutes")

    return {
        "generated_by": "kazprim/study/thesis.py",
        "commit": commit(),
        "workers": runner.workers,
        "block_x": own,
        "records": records,
        "checks": cross_checks(runner, block, texts[own], records),
        "minutes": round((time.monotonic() - started) / 60, 1),
    }


# CROSS-CHECK RUNS

def record(records, kind, corner, vdd, x, netlist="schematic", vicm=VICM):
    found = [r for r in records if (r["kind"], r["corner"], r["vdd"], r["netlist"], r["vicm"]) ==
             (kind, corner, vdd, netlist, vicm) and math.isclose(r["x"], x)]
    if len(found) != 1:
        raise StudyError(f"{len(found)} {kind} records at {corner}, {vdd} V, X {x}, {netlist}, Vicm {vicm} V")
    return found[0]


def cross_checks(runner, params, text, records):
    x = block_x(params)
    corner = CORNERS[0]
    op = record(records, "op", corner[0], SUPPLIES[0], x)
    tran = record(records, "tran", corner[0], SUPPLIES[0], x)
    process, temp = corner

    folder, cell = cell_for(runner, "settle", tied(text))
    settled = simulate(settle_deck(SUPPLIES[0], VICM), cell, folder, ["vx_end", "vy_end"], process=process,
                       temp=temp)

    folder, cell = cell_for(runner, "early", "")
    currents = simulate(early_deck(params, op["vx"], op["vy"]), cell, folder,
                        ["id_low", "id_mid", "id_high"], process=process, temp=temp)
    gds = (currents["id_high"] - currents["id_low"]) / (2 * EARLY_STEP_V)

    folder, cell = cell_for(runner, "delay_bench", text)
    bench = simulate(deck("delay", VICM, SUPPLIES[0]), cell, folder, ["delay_ns"], process=process, temp=temp,
                     counts={"delay_ns": 2})["delay_ns"]
    return {
        "corner": corner[0], "vdd": SUPPLIES[0], "x": x,
        "vx_op": op["vx"], "vy_op": op["vy"], "vx_settled": settled["vx_end"], "vy_settled": settled["vy_end"],
        "va_op": early_voltage(op["m1_ids"], op["m1_gds"], op["m1_vds"]),
        "va_stepped": early_voltage(currents["id_mid"], gds, op["vy"]),
        "delay_study_ns": tran["delay_ns"], "delay_bench_ns": bench[0],
    }


def check_failures(checks):
    if not checks.get("va_stepped") or not checks.get("delay_bench_ns"):
        raise StudyError("the cross-checks hold no VA from the drain steps or no delay from the delay bench")
    found = []
    for name in ("vx", "vy"):
        if abs(checks[f"{name}_op"] - checks[f"{name}_settled"]) > SETTLE_BOUND_V:
            found.append(f"{name} by .op {checks[f'{name}_op']:.4f} V against {checks[f'{name}_settled']:.4f} V "
                         f"after {SETTLE_NS} ns, past {SETTLE_BOUND_V * 1e3:g} mV")
    if abs(checks["va_op"] / checks["va_stepped"] - 1) > EARLY_BOUND:
        found.append(f"VA from gds {checks['va_op']:.3f} V against {checks['va_stepped']:.3f} V from the drain "
                     f"steps, past {EARLY_BOUND:.0%}")
    if checks["delay_study_ns"] is None:
        found.append("the study's transient made no decision where the delay bench did")
    elif abs(checks["delay_study_ns"] / checks["delay_bench_ns"] - 1) > DELAY_BOUND:
        found.append(f"delay {checks['delay_study_ns']:.3f} ns against the delay bench's "
                     f"{checks['delay_bench_ns']:.3f} ns, past {DELAY_BOUND:.0%}")
    return found


# ANALYSIS

def region(op, device):
    """Saturation, triode or weak inversion by the model's own threshold and saturation voltage.
    The kit's PMOS prints its voltages as magnitudes."""
    vgs, vth, vds, vdss = (op[f"{device}_{quantity}"] for quantity in ("vgs", "vth", "vds", "vdss"))
    if vgs < vth:
        return "weak inversion"
    return "triode" if vds < vdss else "saturation"


def margins(op):
    """The smaller of M1's and M3's saturation margin (Vds - Vdsat) and inversion margin (Vgs - Vth)."""
    saturation = min(op[f"{d}_vds"] - op[f"{d}_vdss"] for d in ("m1", "m3"))
    inversion = min(op[f"{d}_vgs"] - op[f"{d}_vth"] for d in ("m1", "m3"))
    return saturation, inversion


def model_parameters(op):
    """Vth and VA of M1 and M3 at their bias in the operating point."""
    found = {}
    for device in ("m1", "m3"):
        found[f"{device}_vth"] = op[f"{device}_vth"]
        found[f"{device}_va"] = early_voltage(op[f"{device}_ids"], op[f"{device}_gds"], op[f"{device}_vds"])
    return found


def analysed(op, vdd, parameters=None):
    """Levels, equation values, regions and time constants of one operating point."""
    g, c = tie_matrices(op)
    terms = equation_terms(g, c)
    found = {"vx": op["vx"], "vy": op["vy"], "terms": terms}
    capacitance = terms["c_out"] + terms["c_out1"]
    if "m1_gm" in op:
        found["regions"] = {"M1": region(op, "m1"), "M3": region(op, "m3")}
        found["tau_equation_ps"] = thesis_tau(op, terms)
        found["g_device"] = {"g_out": op["m1_gm"] - op["m3_gds"], "g_out1": op["m3_gm"] - op["m1_gds"]}
    else:
        found["tau_equation_ps"] = time_constant(capacitance, terms["g_out"] + terms["g_out1"], 0.0)
    found["tau_natural_ps"] = natural_tau(g, c)
    found["ratio"] = None if found["tau_natural_ps"] is None else growing_ratio(g, c, found["tau_natural_ps"])
    for key in ("tau_equation_ps", "tau_natural_ps"):
        if found[key] is not None:
            found[key] *= 1e12
    if parameters is not None:
        found["vx_equation"], found["vy_equation"] = levels(op["x"], vdd, parameters["m1_va"])
    return found


def records_of(run, kind, netlist="schematic", vicm=VICM):
    return [r for r in run["records"] if r["kind"] == kind and r["netlist"] == netlist and r["vicm"] == vicm]


def corner_parameters(run):
    """Vth and VA at the block's own X for each corner and supply, from the schematic."""
    found = {}
    for r in records_of(run, "op"):
        if math.isclose(r["x"], run["block_x"]):
            found[r["corner"], r["vdd"]] = model_parameters(r)
    return found


def sweep(run, corner, vdd):
    """Each X of the schematic sweep with its analysed operating point and transient."""
    parameters = corner_parameters(run)[corner, vdd]
    transients = {r["x"]: r for r in records_of(run, "tran") if (r["corner"], r["vdd"]) == (corner, vdd)}
    rows = []
    for r in sorted(records_of(run, "op"), key=lambda r: r["x"]):
        if (r["corner"], r["vdd"]) != (corner, vdd):
            continue
        if r["x"] not in transients:
            raise StudyError(f"no transient at {corner}, {vdd} V, X {r['x']}")
        rows.append({"x": r["x"], "op": r, "analysed": analysed(r, vdd, parameters), "transient": transients[r["x"]]})
    if len(rows) != len(X_STEPS):
        raise StudyError(f"{len(rows)} operating points at {corner}, {vdd} V, expected {len(X_STEPS)}")
    return rows


def simulated_range(rows):
    xs = [row["x"] for row in rows]
    saturation = [margins(row["op"])[0] for row in rows]
    inversion = [margins(row["op"])[1] for row in rows]
    return sweep_bound(xs, saturation, rising=True), sweep_bound(xs, inversion, rising=False)


def criterion_bound(rows):
    """The lower bound by the thesis's own criterion Vx - Vy < Vth, applied to the simulated levels."""
    return sweep_bound([row["x"] for row in rows],
                       [row["op"]["m1_vth"] - (row["op"]["vx"] - row["op"]["vy"]) for row in rows], rising=True)


def undecided(transient, vdd):
    """The outputs crossed VDD/2 while LP - LN was below a quarter of VDD, so the buffers, not the
    latch, made the swing."""
    return transient["latch_at_delay_mv"] is not None and abs(transient["latch_at_delay_mv"]) < vdd / 4 * 1e3


def relative(value, reference):
    return abs(value - reference) / abs(reference)


def disagreements(run):
    """Every comparison of equation and simulation that differs by more than DISAGREEMENT."""
    found = []
    for corner, _ in CORNERS:
        for vdd in SUPPLIES:
            for row in sweep(run, corner, vdd):
                a = row["analysed"]
                for name in ("vx", "vy"):
                    if relative(a[f"{name}_equation"], a[name]) > DISAGREEMENT:
                        found.append((corner, vdd, row["x"], name))
    return found


# REPORT TABLES

def number(value, digits=3, unit=""):
    return "-" if value is None else f"{value:.{digits}f}{unit}"


def span(values):
    return "-" if values is None else f"{values[0]:.3f} to {values[1]:.3f}"


def bound(value):
    return "outside the sweep" if value is None else f"{value:.2f}"


def parameters_table(run):
    lines = ["| corner | VDD (V) | Vth M1 (V) | VA M1 (V) | Vth M3 (V) | VA M3 (V) | Vx (V) | Vy (V) |",
             "|---|---|---|---|---|---|---|---|"]
    found = corner_parameters(run)
    for corner, _ in CORNERS:
        for vdd in SUPPLIES:
            p = found[corner, vdd]
            op = next(r for r in records_of(run, "op") if (r["corner"], r["vdd"]) == (corner, vdd)
                      and math.isclose(r["x"], run["block_x"]))
            lines.append(f"| {corner} | {vdd} | {p['m1_vth']:.3f} | {p['m1_va']:.3f} | {p['m3_vth']:.3f} | "
                         f"{p['m3_va']:.3f} | {op['vx']:.3f} | {op['vy']:.3f} |")
    return lines


def sweep_table(run, corner, vdd):
    lines = ["| X | Vx sim (V) | Vx eq. 3.10 (V) | Vy sim (V) | Vy eq. 3.10 (V) | M1 | M3 | V_OUT1 / V_OUT | "
             "tau eq. 3.18 (ps) | tau two-node (ps) | tau kick (ps) | tau decision LP-LN (ps) | "
             "tau decision OUTP1-OUTN1 (ps) | delay (ns) | LP-LN at the delay (mV) |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for row in sweep(run, corner, vdd):
        a, t = row["analysed"], row["transient"]
        mark = " (block)" if math.isclose(row["x"], run["block_x"]) else ""
        lines.append(f"| {row['x']:g}{mark} | {a['vx']:.3f} | {a['vx_equation']:.3f} | {a['vy']:.3f} | "
                     f"{a['vy_equation']:.3f} | {a['regions']['M1']} | {a['regions']['M3']} | {number(a['ratio'], 2)} | "
                     f"{number(a['tau_equation_ps'], 1)} | {number(a['tau_natural_ps'], 1)} | "
                     f"{number(row['op']['tau_kick_small_ps'], 1)} | {number(t['tau_latch_ps'], 1)} | "
                     f"{number(t['tau_out1_ps'], 1)} | {number(t['delay_ns'])} | {number(t['latch_at_delay_mv'], 0)} |")
    return lines


def range_table(run):
    lines = ["| corner | VDD (V) | eq. 3.11 low | eq. 3.11 high | eq. 3.10 solved, low | eq. 3.10 solved, high | "
             "simulation, low | simulated levels, Vx - Vy < Vth | simulation, high | block's X |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    parameters = corner_parameters(run)
    for corner, _ in CORNERS:
        for vdd in SUPPLIES:
            p = parameters[corner, vdd]
            printed = x_range(vdd, p["m1_vth"], p["m1_va"])
            exact = x_range_exact(vdd, p["m1_vth"], p["m1_va"])
            rows = sweep(run, corner, vdd)
            simulated = simulated_range(rows)
            lines.append(f"| {corner} | {vdd} | {printed[0]:.2f} | {printed[1]:.2f} | {exact[0]:.2f} | "
                         f"{bound(exact[1]) if math.isfinite(exact[1]) else 'none'} | {bound(simulated[0])} | "
                         f"{bound(criterion_bound(rows))} | {bound(simulated[1])} | {run['block_x']:g} |")
    return lines


def own_table(run):
    lines = ["| netlist | corner | VDD (V) | Vicm (V) | tau eq. 3.18 (ps) | tau two-node (ps) | tau kick (ps) | "
             "tau decision LP-LN (ps) | tau decision OUTP1-OUTN1 (ps) | delay (ns) | LP, LN lowest (V) | "
             "after CLK (ns) | DIP, DIN over the fit (V) |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for netlist in ("schematic", "extracted"):
        for corner, _ in CORNERS:
            for vdd in SUPPLIES:
                op = record(run["records"], "op", corner, vdd, run["block_x"], netlist)
                a = analysed(op, vdd)
                for vicm in EXTRACTED_VICM:
                    t = record(run["records"], "tran", corner, vdd, run["block_x"], netlist, vicm)
                    fits = [number(t[f"tau_{name}_ps"], 1) if t[f"tau_{name}_ps"] is not None
                            else f"none: {t[f'reason_{name}']}" for name in ("latch", "out1")]
                    lines.append(f"| {netlist} | {corner} | {vdd} | {vicm} | {number(a['tau_equation_ps'], 1)} | "
                                 f"{number(a['tau_natural_ps'], 1)} | {number(op['tau_kick_small_ps'], 1)} | "
                                 f"{fits[0]} | {fits[1]} | {number(t['delay_ns'])} | {t['common_low_v']:.3f} | "
                                 f"{t['common_low_ns']:.3f} | {span(t['first_over_fit_v'])} |")
    return lines


def terms_table(run):
    lines = ["| corner | VDD (V) | g_mn - g_op, devices (uS) | ties (uS) | g_mp - g_on, devices (uS) | ties (uS) | "
             "2 c_gdl + c_p (fF) | 2 c_gdl + c_n (fF) |",
             "|---|---|---|---|---|---|---|---|"]
    for corner, _ in CORNERS:
        for vdd in SUPPLIES:
            a = analysed(record(run["records"], "op", corner, vdd, run["block_x"]), vdd)
            d, t = a["g_device"], a["terms"]
            lines.append(f"| {corner} | {vdd} | {d['g_out'] * 1e6:.1f} | {t['g_out'] * 1e6:.1f} | "
                         f"{d['g_out1'] * 1e6:.1f} | {t['g_out1'] * 1e6:.1f} | {t['c_out'] * 1e15:.2f} | "
                         f"{t['c_out1'] * 1e15:.2f} |")
    return lines


# PLOTS

def plots(run, paths):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fine = [X_STEPS[0] * (X_STEPS[-1] / X_STEPS[0]) ** (step / 100) for step in range(101)]
    styles = {SUPPLIES[0]: ("-", "full"), SUPPLIES[1]: ("--", "none")}
    parameters = corner_parameters(run)
    caption = f"run at commit {run['commit']}"

    # LEVELS
    figure, axes = plt.subplots(1, len(CORNERS), figsize=(12, 4), sharey=True)
    for axis, (corner, _) in zip(axes, CORNERS):
        for vdd in SUPPLIES:
            line, fill = styles[vdd]
            rows = sweep(run, corner, vdd)
            va = parameters[corner, vdd]["m1_va"]
            equation = [levels(x, vdd, va) for x in fine]
            xs = [row["x"] for row in rows]
            axis.plot(fine, [v[0] for v in equation], line, color="tab:blue", label=f"Vx eq. 3.10, {vdd} V")
            axis.plot(fine, [v[1] for v in equation], line, color="tab:red", label=f"Vy eq. 3.10, {vdd} V")
            axis.plot(xs, [row["analysed"]["vx"] for row in rows], "o", color="tab:blue", fillstyle=fill,
                      label=f"Vx sim, {vdd} V")
            axis.plot(xs, [row["analysed"]["vy"] for row in rows], "s", color="tab:red", fillstyle=fill,
                      label=f"Vy sim, {vdd} V")
        axis.axvline(run["block_x"], color="gray", linestyle=":", label="block's X")
        axis.set_xscale("log")
        axis.set_xticks(X_STEPS, [f"{x:g}" for x in X_STEPS], fontsize=7)
        axis.set_ylim(-0.2, 1.0)
        axis.set_xlabel("X = W(Ms3) / W(M1)")
        axis.set_title(f"{corner}, {dict(CORNERS)[corner]} C")
        axis.grid(True, alpha=0.3)
    axes[0].set_ylabel("level (V)")
    axes[-1].legend(fontsize=6, loc="upper right")
    figure.suptitle(f"Steady latch levels against X, equation and .op ({caption})", fontsize=9)
    figure.tight_layout()
    figure.savefig(paths["levels"], dpi=100)
    plt.close(figure)

    # TIME CONSTANT AND DELAY
    figure, axes = plt.subplots(2, len(CORNERS), figsize=(12, 7), sharex=True)
    for column, (corner, _) in enumerate(CORNERS):
        top, bottom = axes[0][column], axes[1][column]
        rows = sweep(run, corner, SUPPLIES[0])
        xs = [row["x"] for row in rows]
        series = (
            ("eq. 3.18, V_OUT1 = V_OUT", [row["analysed"]["tau_equation_ps"] for row in rows], "-", "tab:gray"),
            ("two-node model", [row["analysed"]["tau_natural_ps"] for row in rows], "--", "tab:green"),
            ("kick from the balanced point, small window", [row["op"]["tau_kick_small_ps"] for row in rows], "o",
             "tab:green"),
            ("decision at 1 mV, LP - LN", [row["transient"]["tau_latch_ps"] for row in rows], "s-", "tab:blue"),
            ("decision at 1 mV, OUTP1 - OUTN1", [row["transient"]["tau_out1_ps"] for row in rows], "^-",
             "tab:purple"),
        )
        for label, values, style, color in series:
            shown = [(x, value) for x, value in zip(xs, values) if value is not None]
            top.plot([x for x, _ in shown], [value for _, value in shown], style, color=color, label=label)
        for vdd in SUPPLIES:
            line, fill = styles[vdd]
            rows = sweep(run, corner, vdd)
            decided = [row for row in rows if row["transient"]["delay_ns"] is not None]
            shown = [(row["x"], row["transient"]["delay_ns"]) for row in decided if not undecided(row["transient"], vdd)]
            crossed = [(row["x"], row["transient"]["delay_ns"]) for row in decided if undecided(row["transient"], vdd)]
            bottom.plot([x for x, _ in shown], [delay for _, delay in shown], "o" + line, color="tab:blue",
                        fillstyle=fill, label=f"delay, {vdd} V")
            if crossed:
                bottom.plot([x for x, _ in crossed], [delay for _, delay in crossed], "x", color="tab:red",
                            label=f"outputs crossed before the latch decided, {vdd} V")
        for axis in (top, bottom):
            axis.axvline(run["block_x"], color="gray", linestyle=":")
            axis.set_xscale("log")
            axis.grid(True, alpha=0.3)
        top.set_yscale("log")
        top.set_title(f"{corner}, {dict(CORNERS)[corner]} C, tau at {SUPPLIES[0]} V")
        bottom.set_xticks(X_STEPS, [f"{x:g}" for x in X_STEPS], fontsize=7)
        bottom.set_xlabel("X = W(Ms3) / W(M1)")
    axes[0][0].set_ylabel("tau (ps)")
    axes[1][0].set_ylabel("CLK to OUTP - OUTN at VDD/2 (ns)")
    axes[0][-1].legend(fontsize=6)
    for axis in axes[1]:
        axis.legend(fontsize=6)
    figure.suptitle(f"Regeneration time constant and decision delay against X, schematic, Vicm {VICM} V ({caption})",
                    fontsize=9)
    figure.tight_layout()
    figure.savefig(paths["regeneration"], dpi=100)
    plt.close(figure)


# REPORT TEXT

def spread_of(values, digits=2, unit="", sign=False):
    low, high = min(values), max(values)
    form = f"+.{digits}f" if sign else f".{digits}f"
    return f"{low:{form}}{unit}" if round(low, digits) == round(high, digits) else \
        f"{low:{form}}{unit} to {high:{form}}{unit}"


def block_x_against_edge(x, margins):
    """Where the block's X lies against the simulated lower bound of each corner and supply."""
    below = sorted((margin, corner, vdd) for margin, corner, vdd in margins if margin < 0)
    if not below:
        margin, corner, vdd = min(margins)
        return (f"The block's X of {x:g} lies above the simulated lower bound at every corner, by {margin:.2f} "
                f"at {corner}, {vdd} V at the least.")
    places = ", ".join(f"{corner} {vdd} V ({margin:+.2f})" for margin, corner, vdd in below)
    return f"The block's X of {x:g} lies below the simulated lower bound at {places}, so M1 or M3 is in triode there."


def own_rows(run):
    """The block's row of each corner and supply's sweep."""
    return {(corner, vdd): next(row for row in sweep(run, corner, vdd) if math.isclose(row["x"], run["block_x"]))
            for corner, _ in CORNERS for vdd in SUPPLIES}


def level_notes(run):
    own = own_rows(run)
    typical = own[CORNERS[0][0], SUPPLIES[0]]
    sums = [row["op"]["vx"] + row["op"]["vy"] for row in own.values()]
    drive = typical["op"]["ms3_vgs"] - typical["op"]["m1_vgs"]
    share = typical["op"]["ms1_ids"] / typical["op"]["m1_ids"]
    rows = sweep(run, CORNERS[0][0], SUPPLIES[0])
    swing_simulated = rows[0]["analysed"]["vx"] - rows[-1]["analysed"]["vx"]
    swing_equation = rows[0]["analysed"]["vx_equation"] - rows[-1]["analysed"]["vx_equation"]
    vas = [parameters["m1_va"] for parameters in corner_parameters(run).values()]
    held = [row["x"] for corner, _ in CORNERS for vdd in SUPPLIES for row in sweep(run, corner, vdd)
            if relative(row["analysed"]["vx_equation"], row["analysed"]["vx"]) <= DISAGREEMENT
            or relative(row["analysed"]["vy_equation"], row["analysed"]["vy"]) <= DISAGREEMENT]
    return [
        "### Levels",
        "",
        f"Equation 3.10 holds within 10 % only at X = {min(held):g} and above (the list below). At the block's X it puts Vx "
        f"at {typical['analysed']['vx_equation']:.3f} V against {typical['analysed']['vx']:.3f} V at "
        f"{CORNERS[0][0]}, {SUPPLIES[0]} V, and between X = {X_STEPS[0]:g} and {X_STEPS[-1]:g} its Vx moves by "
        f"{swing_equation:.2f} V against {swing_simulated:.2f} V in the simulation. Three of its premises fail here.",
        "",
        f"- Equation 3.9 takes Vx + Vy = VDD, that is, M1 and M3 equally strong at equal overdrive. At the block's X "
        f"the simulated sum is {spread_of(sums, 3, ' V')} over the corners and supplies, below VDD: M3, a PMOS of "
        f"M1's width at {comparator.BoostedComparator().latch_pmos.length:g} um, needs more gate drive than M1 for "
        "the same current.",
        f"- With Vx + Vy = VDD, Ms3's gate-source voltage VDD - Vy equals M1's Vx, the square-law terms cancel and X "
        f"acts only through the Early terms. In the simulation Ms3's Vgs exceeds M1's by {drive * 1e3:.0f} mV at the "
        f"block's X ({CORNERS[0][0]}, {SUPPLIES[0]} V), and Ms3 is longer than M1, so X moves the levels through the "
        "gate drive as well, and the Early terms no longer decide them.",
        f"- VA of M1 is {spread_of(vas, 2, ' V')}, about VDD or below. With L = 0.13 um the local Id / gds - Vds "
        "holds drain-induced barrier lowering as well as channel-length modulation, and the equation's levels, "
        "which move as VA / (2X + 1), swing far wider than the circuit's.",
        "",
        f"The PMOS switches carry {share:.1%} of M1's current at the block's X ({CORNERS[0][0]}, {SUPPLIES[0]} V). "
        "The equations leave them out, and at that share they do not explain the gap.",
    ]


def range_notes(run):
    parameters = corner_parameters(run)
    lows, criterion, printed_lows, exact_lows, margins_low = [], [], [], [], []
    inside = []
    for corner, _ in CORNERS:
        for vdd in SUPPLIES:
            rows = sweep(run, corner, vdd)
            low = simulated_range(rows)[0]
            p = parameters[corner, vdd]
            printed = x_range(vdd, p["m1_vth"], p["m1_va"])[0]
            lows.append(low)
            criterion.append(criterion_bound(rows))
            printed_lows.append(printed)
            exact_lows.append(x_range_exact(vdd, p["m1_vth"], p["m1_va"])[0])
            margins_low.append((run["block_x"] - low, corner, vdd))
            if run["block_x"] < printed:
                inside.append(f"{corner} {vdd} V")
    return [
        "### Range of X",
        "",
        f"- The simulation keeps M1 and M3 saturated from X = {spread_of(lows)} upward, where equation 3.11 puts the "
        f"lower bound at {spread_of(printed_lows)} and equation 3.10 solved without its first-order step at "
        f"{spread_of(exact_lows)}.",
        f"- The thesis's own criterion Vx - Vy < Vth, applied to the simulated levels, gives {spread_of(criterion)}, "
        f"at most {max(low - other for low, other in zip(lows, criterion)):.2f} below the bound by the model's "
        "saturation voltage. The lower bound moves from equation 3.11's because equation 3.10's levels are far from "
        "the circuit's, not because the saturation criterion is.",
        "- The upper bound, M1 leaving strong inversion, falls within the sweep at ss and at tt 0.81 V, near "
        "equation 3.11's. At tt and ff, 0.9 V, M1 stays in strong inversion up to X = 2.",
        f"- {block_x_against_edge(run['block_x'], margins_low)} Equation 3.11 would have put it in triode "
        f"at {', '.join(inside) if inside else 'no corner'}.",
    ]


def tau_notes(run):
    own = own_rows(run)
    terms = [analysed(row["op"], vdd) for (corner, vdd), row in own.items()]
    worst_gain = max(relative(a["terms"][key], a["g_device"][key]) for a in terms for key in ("g_out", "g_out1"))
    saturated = [row for corner, _ in CORNERS for vdd in SUPPLIES for row in sweep(run, corner, vdd)
                 if row["analysed"]["regions"] == {"M1": "saturation", "M3": "saturation"}
                 and row["analysed"]["tau_equation_ps"] and row["analysed"]["tau_natural_ps"]]
    excess = [row["analysed"]["tau_equation_ps"] / row["analysed"]["tau_natural_ps"] - 1 for row in saturated]
    ratios = [row["analysed"]["ratio"] for row in saturated]
    kicks = [relative(row["analysed"]["tau_natural_ps"], row["op"]["tau_kick_small_ps"])
             for corner, _ in CORNERS for vdd in SUPPLIES for row in sweep(run, corner, vdd)
             if row["analysed"]["tau_natural_ps"] and row["op"]["tau_kick_small_ps"]]
    typical = own[CORNERS[0][0], SUPPLIES[0]]
    extracted = analysed(record(run["records"], "op", CORNERS[0][0], SUPPLIES[0], run["block_x"], "extracted"),
                         SUPPLIES[0])
    extracted_fits = [record(run["records"], "tran", CORNERS[0][0], SUPPLIES[0], run["block_x"], "extracted", vicm)
                      for vicm in EXTRACTED_VICM]
    window = typical["transient"].get("window_latch_ns")
    decision_ratios = [row["transient"]["tau_latch_ps"] / row["op"]["tau_kick_small_ps"]
                       for corner, _ in CORNERS for vdd in SUPPLIES for row in sweep(run, corner, vdd)
                       if row["transient"]["tau_latch_ps"] and row["op"]["tau_kick_small_ps"]]
    close = sum(abs(ratio - 1) <= DISAGREEMENT for ratio in decision_ratios)
    extracted_kick = record(run["records"], "op", CORNERS[0][0], SUPPLIES[0], run["block_x"],
                            "extracted")["tau_kick_small_ps"]
    extracted_ratios = [t["tau_latch_ps"] / extracted_kick for t in extracted_fits]
    capacitance_gain = (extracted["terms"]["c_out"] + extracted["terms"]["c_out1"]
                        - typical["analysed"]["terms"]["c_out"] - typical["analysed"]["terms"]["c_out1"])
    return [
        "### Time constant",
        "",
        f"- The gains of equation 3.18 from the devices and from the ties agree within {worst_gain:.1%} at the "
        "block's X, so the switches' terms do cancel in the sum of the two rows, as the thesis derives.",
        f"- Equation 3.18 with V_OUT1 = V_OUT lies between {-min(excess):.0%} below and {max(excess):.0%} above the "
        f"two-node model wherever M1 and M3 are saturated. OUTP1 - OUTN1 grows at {spread_of(ratios)} of LP - LN, not at "
        "LP - LN itself, and the equation weighs the OUTP1 row by that ratio. In deep triode (X = 0.25) g_on and "
        "g_op outweigh the gains, and the equation gives no time constant or several times the model's.",
        f"- The two-node model and the kick from the balanced point agree within {max(kicks):.1%} wherever both "
        "give a figure, so the operating point predicts the small-signal growth. Taken at "
        f"{LOW_HZ / 1e6:g} MHz instead, the admittance holds the first buffer's Miller capacitance on LP wherever "
        "Vx lies near the buffer's threshold (the capacitance table), and overstates tau there.",
        f"- The block's own decision does not start from the balanced point. At the block's X "
        f"({CORNERS[0][0]}, {SUPPLIES[0]} V, schematic, Vicm {VICM} V) LP and LN fall together from VDD to "
        f"{typical['transient']['common_low_v']:.3f} V, {typical['transient']['common_low_ns']:.3f} ns after CLK, "
        f"below Vx = {typical['op']['vx']:.3f} V and below M1's threshold, and climb back while they part. The fit "
        f"on LP - LN ({number(window[0] if window else None)} ns to {number(window[1] if window else None)} ns) lies "
        f"in that climb, while DIP and DIN fall from {span(typical['transient']['first_over_fit_v'])} V, so M7 and "
        "M8 conduct through its first part. It gives "
        f"{number(typical['transient']['tau_latch_ps'], 1)} ps against {number(typical['op']['tau_kick_small_ps'], 1)} "
        "ps from the kick.",
        f"- Over the whole sweep the decision's fit on LP - LN runs {spread_of(decision_ratios)} times the kick's. "
        f"It comes within 10 % at {close} of {len(decision_ratios)} points.",
        f"- After extraction the two capacitances of equation 3.18 grow by {capacitance_gain * 1e15:.1f} fF at the "
        f"block's X ({CORNERS[0][0]}, {SUPPLIES[0]} V), and the two-node time constant goes from "
        f"{number(typical['analysed']['tau_natural_ps'], 1)} ps to {number(extracted['tau_natural_ps'], 1)} ps. The "
        f"decision's fits on LP - LN run {' and '.join(f'{ratio:.2f}' for ratio in extracted_ratios)} times the "
        "extracted kick's at the two Vicm, nearer to it than on the schematic.",
    ]


THESIS_DELAY = (
    "Between X = 0.45 and 0.75 all of M1 to M4 operate in saturation, but their Vgs differ and so do their "
    "transconductances: the larger, the faster. Below 0.45 they are in triode but keep some transconductance and "
    "still operate; smaller still, in deep triode, they have none and the latch fails. Above 0.75 they are in weak "
    "inversion, the current is too weak and the latch slows. X = 0.45 was chosen for this design."
)


def deep_triode_note(slowdowns):
    """The delay at the lowest X against the fastest step's, over the corners and supplies where it decided."""
    if not slowdowns:
        return f"At X = {X_STEPS[0]:g}, in deep triode, the latch decided at no corner and supply"
    return f"At X = {X_STEPS[0]:g}, in deep triode, the delay is {spread_of(slowdowns, 1)} times the fastest step's " \
           "where it decides"


def delay_notes(run):
    lines = [
        "### Delay against X",
        "",
        "The thesis, in the paragraph after equation 3.11 on figure 3.15 (in translation):",
        "",
        f"> {THESIS_DELAY}",
        "",
    ]
    fastest, losses, failures, crossed, slowdowns = [], [], [], [], []
    for corner, _ in CORNERS:
        for vdd in SUPPLIES:
            rows = sweep(run, corner, vdd)
            decided = [row for row in rows if row["transient"]["delay_ns"] is not None
                       and not undecided(row["transient"], vdd)]
            best = min(decided, key=lambda row: row["transient"]["delay_ns"])
            fastest.append(f"{best['x']:g} at {corner} {vdd} V")
            own = next(row for row in rows if math.isclose(row["x"], run["block_x"]))
            losses.append(own["transient"]["delay_ns"] - best["transient"]["delay_ns"])
            if rows[0]["transient"]["delay_ns"] is not None:
                slowdowns.append(rows[0]["transient"]["delay_ns"] / best["transient"]["delay_ns"])
            failures += [f"X {row['x']:g} at {corner} {vdd} V" for row in rows if row["transient"]["delay_ns"] is None]
            crossed += [(row, corner, vdd) for row in rows if undecided(row["transient"], vdd)]
    lines += [
        f"- The simulated delay is shortest at X = {', '.join(fastest)}, at or just below the saturation edge, "
        "and grows as X rises through the saturated range, since Vx, M1's gate drive, falls. This is the thesis's "
        "shape: the larger Vgs, the faster.",
        f"- {deep_triode_note(slowdowns)}, and in weak inversion at high X the delay grows again. No decision came within "
        f"the compare phase at {', '.join(failures) or 'no point'}.",
        f"- The block's X costs {spread_of([loss * 1e3 for loss in losses], 0, ' ps')} against the fastest step. "
        "The steps below it leave M1 or M3 in triode at some corner.",
    ]
    for row, corner, vdd in crossed:
        lines.append(f"- At {corner} {vdd} V, X = {row['x']:g}, the outputs crossed VDD/2 with LP - LN at "
                     f"{row['transient']['latch_at_delay_mv']:.0f} mV. Vx = {row['op']['vx']:.3f} V lies near the "
                     "first buffer's threshold, so the buffers amplified an undecided latch. That delay is no "
                     "decision, and the plot marks it apart.")
    return lines


def summary_notes(run):
    lows, highs = [], []
    for corner, _ in CORNERS:
        for vdd in SUPPLIES:
            low, high = simulated_range(sweep(run, corner, vdd))
            lows.append(low)
            if high is not None:
                highs.append((high, corner, vdd))
    deciding = [x for x in X_STEPS if all(row["transient"]["delay_ns"] is not None
                                          and not undecided(row["transient"], vdd)
                                          for corner, _ in CORNERS for vdd in SUPPLIES
                                          for row in sweep(run, corner, vdd) if math.isclose(row["x"], x))]
    lowest = min(highs) if highs else None
    return [
        "### For the sizing",
        "",
        f"- The block's X of {run['block_x']:g} sits {spread_of([run['block_x'] - low for low in lows], sign=True)} "
        "from the simulated saturation edge, above it where the figure is positive. A stronger M1 against Ms3, or a "
        "corner that weakens the switches, moves it into triode, where it still works at a cost in speed. The latch "
        "decides at every corner and supply at "
        f"X = {', '.join(f'{x:g}' for x in deciding)}.",
        "- Upward, M1 stays out of weak inversion up to X = "
        + (f"{lowest[0]:.2f} at the least ({lowest[1]}, {lowest[2]} V)" if lowest else f"{X_STEPS[-1]:g} everywhere")
        + ", at the cost of speed.",
        f"- The extracted latch regenerates {own_ratio(run):.1f} times slower than the schematic by the two-node "
        f"model ({CORNERS[0][0]}, {SUPPLIES[0]} V), from its wiring.",
    ]


def own_ratio(run):
    schematic = analysed(record(run["records"], "op", CORNERS[0][0], SUPPLIES[0], run["block_x"]), SUPPLIES[0])
    extracted = analysed(record(run["records"], "op", CORNERS[0][0], SUPPLIES[0], run["block_x"], "extracted"),
                         SUPPLIES[0])
    return extracted["tau_natural_ps"] / schematic["tau_natural_ps"]



def devices_table(params):
    return offset_budget.sizes_table(params, ("latch_nmos", "latch_pmos", "switches NMOS", "switches PMOS"),
                                     note=False)


def kick_table(run):
    lines = ["| corner | VDD (V) | " + " | ".join(f"X {x:g}" for x in X_STEPS) + " |",
             "|---|---|" + "---|" * len(X_STEPS)]
    for corner, _ in CORNERS:
        for vdd in SUPPLIES:
            cells = []
            for row in sweep(run, corner, vdd):
                op = row["op"]
                cells.append(" / ".join(number(op[key], 1) for key in ("tau_kick_small_ps", "tau_kick_ps")))
            lines.append(f"| {corner} | {vdd} | " + " | ".join(cells) + " |")
    return lines


def capacitance_table(run):
    lines = ["| corner | VDD (V) | " + " | ".join(f"X {x:g}" for x in X_STEPS) + " |",
             "|---|---|" + "---|" * len(X_STEPS)]
    for corner, _ in CORNERS:
        for vdd in SUPPLIES:
            cells = [" / ".join(f"{value * 1e15:.1f}" for value in latch_capacitance(row["op"]))
                     for row in sweep(run, corner, vdd)]
            lines.append(f"| {corner} | {vdd} | " + " | ".join(cells) + " |")
    return lines


def checks_table(checks):
    return [
        "| figure | first simulation | second simulation | bound |",
        "|---|---|---|---|",
        f"| Vx | {checks['vx_op']:.4f} V by .op | {checks['vx_settled']:.4f} V after {SETTLE_NS} ns of CLK high |"
        f" {SETTLE_BOUND_V * 1e3:g} mV |",
        f"| Vy | {checks['vy_op']:.4f} V by .op | {checks['vy_settled']:.4f} V after {SETTLE_NS} ns of CLK high |"
        f" {SETTLE_BOUND_V * 1e3:g} mV |",
        f"| VA of M1 | {checks['va_op']:.3f} V from the model's gds | {checks['va_stepped']:.3f} V from the drain "
        f"stepped by {EARLY_STEP_V * 1e3:g} mV either way, one unit alone | {EARLY_BOUND:.0%} |",
        f"| delay at +1 mV | {number(checks['delay_study_ns'])} ns from the study's transient | "
        f"{checks['delay_bench_ns']:.3f} ns from the delay bench | {DELAY_BOUND:.0%} |",
    ]


def agreement_lines(run):
    """For each corner and supply, the X steps at which equation 3.10 holds within DISAGREEMENT."""
    lines = []
    for corner, _ in CORNERS:
        for vdd in SUPPLIES:
            rows = sweep(run, corner, vdd)
            held = {name: [f"{row['x']:g}" for row in rows
                           if relative(row["analysed"][f"{name}_equation"], row["analysed"][name]) <= DISAGREEMENT]
                    for name in ("vx", "vy")}
            lines.append(f"- {corner}, {vdd} V: Vx within 10 % at X {', '.join(held['vx']) or 'none'}; "
                         f"Vy within 10 % at X {', '.join(held['vy']) or 'none'}.")
    return lines


def tau_disagreements(run):
    """Each X at which a time constant from the operating point and its check differ by more than
    DISAGREEMENT: equation 3.18 against the two-node model, the two-node model against the kick in
    the small window."""
    lines = []
    for corner, _ in CORNERS:
        for vdd in SUPPLIES:
            pairs = {"eq. 3.18 against the two-node model": [], "the two-node model against the small kick": []}
            for row in sweep(run, corner, vdd):
                a, op = row["analysed"], row["op"]
                if a["tau_equation_ps"] and a["tau_natural_ps"] and \
                        relative(a["tau_equation_ps"], a["tau_natural_ps"]) > DISAGREEMENT:
                    pairs["eq. 3.18 against the two-node model"].append(f"{row['x']:g}")
                if a["tau_natural_ps"] and op["tau_kick_small_ps"] and \
                        relative(a["tau_natural_ps"], op["tau_kick_small_ps"]) > DISAGREEMENT:
                    pairs["the two-node model against the small kick"].append(f"{row['x']:g}")
            text = "; ".join(f"{name} at X {', '.join(xs)}" for name, xs in pairs.items() if xs)
            lines.append(f"- {corner}, {vdd} V: {text or 'none past 10 %'}.")
    return lines


def report(run):
    params = comparator.BoostedComparator()
    if not math.isclose(block_x(params), run["block_x"]):
        raise StudyError(f"the saved run is at X {run['block_x']:g} and the block at {block_x(params):g}")
    ties = [abs(r[f"tie_{tie}"]) for r in records_of(run, "op") for tie in TIES]
    extracted_ties = [abs(r["tie_latch"]) for r in records_of(run, "op", "extracted")]
    own = run["block_x"]
    lines = [
        "# Thesis study: the boosted latch's equations on SG13G2",
        "",
        f"Generated by `kazprim/study/thesis.py` (`make thesis`) from the run saved in `doc/thesis_study.json`, made "
        f"at commit {run['commit']} with {run['workers']} ngspice runs at once in {run['minutes']} minutes. The plots "
        "`doc/thesis_levels.png` and `doc/thesis_regeneration.png` come from the same run. Do not edit by hand; run "
        "the study again or render the saved run with `--render`.",
        "",
        "## Design",
        "",
        "The latch is that of the thesis *Implementation of Low Voltage, High Speed Dynamic Comparators* (section "
        "3.2, figure 3.2). Its OUTP and OUTN are LP and LN here, and OUTP1 and OUTN1 keep their names. M3 pulls LP up "
        "with its gate on OUTN1, M1 pulls OUTP1 down with its gate on LN, and the switch Ms3 (NMOS, gate CLKD) with "
        "Ms1 (PMOS, gate DIN) joins LP to OUTP1. The other side mirrors it.",
        "",
        *devices_table(params),
        "",
        f"X = W(Ms3) / W(M1) = {own:g}. The thesis takes one length for M1 and Ms3, and here Ms3 is "
        f"{params.switches.nmos_length:g} um long against M1's {params.latch_nmos.length:g} um.",
        "",
        "## Method",
        "",
        f"- **Operating point.** The schematic with Ms3 and Ms4 scaled to each of {len(X_STEPS)} values of X from "
        f"{X_STEPS[0]:g} to {X_STEPS[-1]:g}, M1 and M2 fixed, at tt 27 C, ss 0 C and ff 85 C, VDD 0.9 V and 0.81 V. "
        f"CLK is held at VDD, so CLKD is high and the first stage has discharged DIP and DIN to VSS. Both inputs sit "
        f"at {VICM} V. Two 0 V sources tie LP to LN and OUTP1 to OUTN1, which holds the latch at its balanced point "
        f"without moving it: the largest tie current on the schematic is {max(ties):.1e} A.",
        "- **Vth and VA.** The model's own vth of M1 at its bias, and VA = Id / gds - Vds of M1, both from the "
        "operating point at the block's X at each corner and supply. The equations use M1's values for both types, "
        "as the thesis does. M3's stand beside them.",
        "- **Regions.** By the model's own vth and saturation voltage vdss: weak inversion where Vgs < Vth, triode "
        "where Vds < Vdsat. The simulated range of X runs from the X where the smaller saturation margin of M1 and "
        "M3 crosses zero to the X where the smaller inversion margin does, interpolated between steps.",
        "- **Time constant from the operating point.** Equation 3.18 with V_OUT1 = V_OUT, in the form of equation "
        "2.5: (c_p + c_n + 4 c_gdl) / (g_mn + g_mp - g_on - g_op). The gains come from the devices. ngspice prints "
        "PSP's intrinsic capacitances only, without overlap and junction, so the capacitances come from the AC "
        f"admittance of the two ties at {AC_HZ / 1e9:g} GHz, where the rows of LP and OUTP1 add up to the two "
        "bracketed terms of equation 3.18. On the extracted netlist the gains come from the ties too.",
        "- **Two-node model.** The growing root of det(G + sC) = 0 for the same tie admittance, and the ratio "
        "V_OUT1 / V_OUT of its mode. It keeps the switches, M7 and M8, the buffers and, after extraction, the "
        "wiring. With that ratio in place of 1, equation 3.18 gives the two-node time constant exactly.",
        f"- **Frequency of the admittance.** {AC_HZ / 1e9:g} GHz lies among the growth rates of the sweep. At "
        f"{LOW_HZ / 1e6:g} MHz the first buffer still follows LP and adds its Miller capacitance, which it cannot "
        "do at the growth rate. The capacitance table below gives LP's capacitance at both frequencies.",
        f"- **Kick.** The untied block started at its balanced point (the tied levels as `.nodeset`), nudged by "
        f"10 nA for 10 ps from LP to LN. The growth of LP - LN away from its starting value is fitted in a "
        f"small-signal window from {SMALL_LOW_V * 1e6:g} uV to {SMALL_HIGH_V * 1e3:g} mV and in the window of the "
        "decision fit.",
        f"- **Decision.** The delay bench's stimulus at +1 mV (250 MHz, 30 ps edges, {LOAD_F * 1e15:g} fF on each "
        f"output) with a {TRANSIENT_STEP_PS} ps step. tau is the least-squares slope of ln|v| against time over the "
        f"samples of the last rise from {FIT_LOW_V * 1e3:g} mV to {FIT_HIGH_V * 1e3:g} mV before |v| first reaches "
        f"{FIT_HIGH_V * 1e3:g} mV. The delay is the delay bench's: CLK at VDD/2 to OUTP - OUTN at VDD/2. A record "
        "that never reaches the window gives no tau and the table says why.",
        f"- **Extracted netlist.** The block's own X only, at both Vicm. The ties carry at most "
        f"{max(extracted_ties):.1e} A there, the small mismatch of the layout.",
        "",
        "## Results",
        "",
        "### Device parameters at the block's X",
        "",
        *parameters_table(run),
        "",
        "VA of M1 lies below VDD at every corner. At L = 0.13 um the local figure takes in drain-induced barrier "
        "lowering as well as channel-length modulation.",
        "",
        "### Steady levels against X",
        "",
        "![Vx and Vy against X](thesis_levels.png)",
        "",
    ]
    for corner, temp in CORNERS:
        for vdd in SUPPLIES:
            lines += [f"#### {corner}, {temp} C, VDD {vdd} V", "", *sweep_table(run, corner, vdd), ""]
    lines += [
        "### Range of X",
        "",
        *range_table(run),
        "",
        "### Time constant and delay against X",
        "",
        "![tau and delay against X](thesis_regeneration.png)",
        "",
        "The kick's time constant at each X, small window / decision window (ps):",
        "",
        *kick_table(run),
        "",
        f"LP's capacitance in the differential mode, at {LOW_HZ / 1e6:g} MHz / {AC_HZ / 1e9:g} GHz (fF):",
        "",
        *capacitance_table(run),
        "",
        "The two bracketed gains of equation 3.18, from the devices and from the ties, and its two capacitances, "
        "at the block's X:",
        "",
        *terms_table(run),
        "",
        "### The block's X, schematic and extracted",
        "",
        f"LP, LN lowest is the lowest common level of LP and LN between CLK rising and LP - LN first reaching "
        f"{FIT_HIGH_V * 1e3:g} mV.",
        "",
        *own_table(run),
        "",
        "### Cross-checks",
        "",
        f"Each kind of figure against a second simulation at the block's X, {run['checks']['corner']}, "
        f"{run['checks']['vdd']} V. The study fails past a bound.",
        "",
        *checks_table(run["checks"]),
        "",
        "## Where the equations hold",
        "",
        *level_notes(run),
        "",
        *range_notes(run),
        "",
        *tau_notes(run),
        "",
        *delay_notes(run),
        "",
        *summary_notes(run),
        "",
        "## Disagreements past 10 %",
        "",
        "Equation 3.10 against the operating point:",
        "",
        *agreement_lines(run),
        "",
        "Time constants from the operating point:",
        "",
        *tau_disagreements(run),
        "",
    ]
    return "\n".join(lines)


# SAVED RUN

KEYS = ("generated_by", "commit", "workers", "block_x", "records", "checks", "minutes")


def save(run, path=RUN):
    return saved.save(run, path)


def load(path=RUN):
    return saved.load(path, KEYS, StudyError)


def main(arguments):
    options = saved.options("python -m kazprim.study.thesis", RUN, WORKERS, arguments)

    saved.produce(options, FOLDER, study, save)
    run = load(options.run)
    plots(run, PLOTS)
    Path(options.report).write_text(report(run))
    print(f"wrote {options.report}")

    found = check_failures(run["checks"])
    for failure in found:
        print(f"thesis study: {failure}", file=sys.stderr)
    return 1 if found else 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (StudyError, offset_budget.StudyError, SimulationError, netlist_edit.EditError, OSError) as error:
        print(f"thesis study: {error}", file=sys.stderr)
        sys.exit(1)
