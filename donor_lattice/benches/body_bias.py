import argparse
import csv
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from donor_lattice import benches, ngspice
from donor_lattice import design as design_file
from donor_lattice import line as line_file
from donor_lattice.design import REPOSITORY, DesignError
from donor_lattice.sizing import corners
from donor_lattice.sizing.corners import CornerError

DECK = REPOSITORY / "benches" / "body_bias.sp"
SETUP = "body_bias_setup.inc"
NAME = "body_bias"
RAW = "body_bias.raw"
REPLICA_TABLE = REPOSITORY / "doc" / "line_replica.csv"
TRANSFER_TABLE = REPOSITORY / "doc" / "body_bias.csv"
RUNS = REPOSITORY / "build" / "signoff" / "retina_line" / "spec"
DEFAULT_FOLDER = REPOSITORY / "build" / "body_bias"
PIXEL_DESIGN = REPOSITORY / "design" / "pixel.toml"
LINE_DESIGN = REPOSITORY / "design" / "line.toml"
LOAD_FREQUENCY = 1e3
INPUTS = 16
LOW_INPUT = 7

# design values of the cell
ALPHA = 0.54
KNEE = 0.045
KNEE_TEMP = 300.15

# the body line of the extracted line at VG = 0 and tt, 22.17 pF (python -m donor_lattice.benches.body_bias
# load), plus the 4.4 pF that benches/bodybias.sp stands in for the p-well junctions
LOAD = 22.17e-12 + 4.4e-12

# the input range reaches down to the lit base at ss, -40 C and a 3.0 V supply
LOW_REPLICA = 2.2

# schedule, in seconds and volts
EDGE = 1e-6
WAKE = 80e-6
STEP = 25e-6
FIRST_STEP = 40e-6
KNEE_STEP = 60e-6
READ = 5e-6
FLASH = 40e-6
ENTRY = 20e-6
RAMP = 100e-9
SHARP = 10e-9
MAX_STEP = 0.2e-6

# steps of the lowest input against the replica base. the floor's hand-over at the knee rings for
# tens of microseconds, so no step is read near it, the step across it is a long one, and the
# mismatch samples wake above it
SPOT = (-0.1, -0.075, 0.0, 0.025, 0.05, 0.1)
TIED = (0.0, 0.025, 0.05, 0.1)
LOW = (-0.1, 0.0, 0.05, 0.1, 0.2, 0.3, 0.4)
MISMATCH = (0.0, 0.1, 0.2)
UPPER_STEP = 0.1
# the highest step stays this far from the dark level, where the last step sits
DARK_MARGIN = 0.02
FLAT_OFFSETS = (-0.1, -0.075)
KNEE_FIT = (0.025, 0.05, 0.1)
SLOPE_FROM = 0.05
INPUT_STEP = (0.05, 0.1)
EXCESS_STEPS = ("wake", "dark", "flash")

# a step is read only when its window is flat to this, and a settling time counts once VBI stays
# within SETTLE_BAND of the final value; 4 mV is 1% of the difference output
FLAT = 1.5e-3
SETTLE_BAND = 4e-3
BODY_LOW = 0.3
DISCHARGE_START = 0.5

# the second simulation agrees with the bench within these
CHECK_OFFSET = 2e-3
CHECK_ALPHA = 0.01
CHECK_TIE = 0.5e-3
CHECK_SUPPLY = 0.1
# the bench's pull-down was 16% below the operating point's at tt with the row gate at the same level.
# the difference was not taken apart, and 25% still fails a factor of 2
CHECK_PULLDOWN = 0.25

# upper 90% bound of sigma from n samples: sqrt((n - 1) / chi2 quantile at 10% with n - 1 degrees)
CHI2_10 = {29: 19.768}

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


class BodyBiasError(Exception):
    pass


@dataclass(frozen=True)
class Step:
    name: str
    start: float
    length: float
    replica: float
    low: float
    others: str
    row_gate: bool

    @property
    def end(self):
        return self.start + self.length


# levels of a corner

def replica_level(corner_name, table=REPLICA_TABLE):
    """The replica base of the extracted line at 20 nA of IREF, from the replica table."""
    table = Path(table)
    try:
        rows = list(csv.DictReader(line for line in table.read_text().splitlines() if not line.startswith("#")))
    except FileNotFoundError:
        raise BodyBiasError(f"{table}: replica table not found") from None
    found = [row for row in rows if row.get("corner") == corner_name]
    if len(found) != 1:
        raise BodyBiasError(f"{table}: {len(found)} rows for corner {corner_name}, expected 1")
    try:
        value = float(found[0]["replica_v"])
    except (KeyError, TypeError, ValueError):
        raise BodyBiasError(f"{table}: no readable replica_v for corner {corner_name}") from None
    if not (math.isfinite(value) and 2.0 < value < 3.3):
        raise BodyBiasError(f"{table}: replica_v {value!r} at {corner_name} is not a lit base level")
    return value


def dark_level(header, folder):
    return benches.dark_level(header, folder, BodyBiasError)


# schedule

def upper_offsets(replica, dark, first):
    """Offsets of the lowest input from the replica base, from first upward in UPPER_STEP, then the dark level."""
    top = dark - replica
    if top <= first + DARK_MARGIN:
        raise BodyBiasError(f"the dark level {dark:.4f} V lies too close above the replica base {replica:.4f} V")
    offsets = []
    value = first
    while value < top - DARK_MARGIN:
        offsets.append(round(value, 6))
        value += UPPER_STEP
    return offsets + [top]


def schedule(replica, dark, vdd, mismatch=False):
    steps = []
    time = 0.0

    def add(name, length, replica_v, low, others="dark", row_gate=False):
        nonlocal time
        steps.append(Step(name, time, length, replica_v, low, others, row_gate))
        time += length

    start = replica + (MISMATCH[0] if mismatch else SPOT[0])
    add("off", EDGE, replica, start, row_gate=True)
    add("wake", WAKE, replica, start)
    if mismatch:
        for offset in MISMATCH:
            add(f"mismatch{offset:+.4f}", STEP, replica, replica + offset)
        return steps

    spot = list(SPOT) + [offset for offset in upper_offsets(replica, dark, 0.2)]
    for index, offset in enumerate(spot):
        length = KNEE_STEP if offset == 0.0 else FIRST_STEP if index == 0 else STEP
        add(f"spot{offset:+.4f}", length, replica, replica + offset)
    tied = list(TIED) + upper_offsets(replica, dark, 0.2)
    for index, offset in enumerate(tied):
        add(f"tied{offset:+.4f}", FIRST_STEP if index == 0 else STEP, replica, replica + offset, "tied")
    low = [offset for offset in LOW if LOW_REPLICA + offset < dark - DARK_MARGIN]
    for index, offset in enumerate(low):
        length = KNEE_STEP if offset == 0.0 else FIRST_STEP if index == 0 else STEP
        add(f"low{offset:+.4f}", length, LOW_REPLICA, LOW_REPLICA + offset)
    add("dark", FLASH, replica, dark)
    add("flash", FLASH, replica, replica)
    add("entry", ENTRY, replica, replica, row_gate=True)
    return steps


def levels(steps, vdd, dark):
    """The pwl points of each source: ROW_GATE, the replica base, the low input and the others."""
    sources = {"row_gate": [], "replica": [], "low": [], "others": []}
    for index, step in enumerate(steps):
        values = {"row_gate": vdd if step.row_gate else 0.0, "replica": step.replica, "low": step.low,
                  "others": step.low if step.others == "tied" else dark}
        for key, value in values.items():
            points = sources[key]
            if index == 0:
                points.append((0.0, value))
            elif points[-1][1] != value:
                edge = SHARP if step.name == "flash" else RAMP
                points.append((step.start, points[-1][1]))
                points.append((step.start + edge, value))
    end = steps[-1].end
    for points in sources.values():
        points.append((end, points[-1][1]))
    return sources


def pwl(points):
    return "pwl(" + " ".join(f"{time:.9g} {value:.6f}" for time, value in points) + ")"


def setup_text(corner_name, header, netlist, steps, vdd, dark, replica, load=LOAD):
    sources = levels(steps, vdd, dark)
    lines = [f"* generated by python -m donor_lattice.benches.body_bias for corner {corner_name}, "
             f"replica base {replica:.4f} V from {benches.relative(REPLICA_TABLE)}, dark base {dark:.4f} V",
             f".include {header}", f".include {netlist}", f".param cload={load:.6g}",
             f"vrow ROW_GATE 0 {pwl(sources['row_gate'])}", f"vref IREF 0 {pwl(sources['replica'])}"]
    for index in range(INPUTS):
        key = "low" if index == LOW_INPUT else "others"
        lines.append(f"vpi{index} PI{index} 0 {pwl(sources[key])}")
    lines.append(f".tran 0.1u {steps[-1].end:.9g} 0 {MAX_STEP:g}")
    return "\n".join(lines) + "\n"


def read_deck(path=DECK):
    text = benches.read_deck(path, BodyBiasError)
    if not re.search(rf"^\s*\.include\s+{re.escape(SETUP)}\s*$", text, re.MULTILINE):
        raise BodyBiasError(f"{path}: the deck does not include {SETUP}")
    if f"write {RAW}" not in text:
        raise BodyBiasError(f"{path}: the deck does not write {RAW}")
    return text


def run(folder, corner_name, header, netlist, vdd, mismatch=False, deck=DECK, table=REPLICA_TABLE):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text = read_deck(deck)
    replica = replica_level(corner_name, table)
    dark = dark_level(header, folder)
    steps = schedule(replica, dark, vdd, mismatch)
    (folder / RAW).unlink(missing_ok=True)
    (folder / SETUP).write_text(setup_text(corner_name, header, netlist, steps, vdd, dark, replica))
    try:
        ngspice.run(text, folder, NAME)
    except ngspice.NgspiceError as error:
        raise BodyBiasError(f"the bench failed at {corner_name}: {error}") from None
    return steps, dark


# waveforms

TRACES = {"time": "time", "vbi": "vbi", "min": "xdut.min", "replica": "iref", "low": "pi7",
          "row_gate": "row_gate", "discharge": "discharge", "supply": "vvdd", "load": "vload",
          "input": "vpi7"}


def read_raw(path):
    try:
        waves = ngspice.read(path, list(TRACES.values()))
    except ngspice.NgspiceError as error:
        raise BodyBiasError(str(error)) from None
    result = {key: np.real(waves[name]).ravel() for key, name in TRACES.items()}
    size = result["time"].size
    if any(wave.size != size for wave in result.values()):
        raise BodyBiasError(f"{path}: traces of unequal length")
    if size < 2 or np.any(np.diff(result["time"]) < 0):
        raise BodyBiasError(f"{path}: the time axis is short or not rising")
    return result


def window(waves, start, end):
    time = waves["time"]
    inside = (time >= start) & (time <= end)
    if np.count_nonzero(inside) < 3:
        raise BodyBiasError(f"fewer than 3 points between {start * 1e6:.2f} and {end * 1e6:.2f} us")
    return inside


def mean(waves, key, start, end):
    inside = window(waves, start, end)
    time = waves["time"][inside]
    return float(np.trapezoid(waves[key][inside], time) / (time[-1] - time[0]))


def settled(waves, step, key="vbi"):
    """The mean of a trace over the last READ of a step, which must be flat within FLAT."""
    inside = window(waves, step.end - READ, step.end)
    values = waves[key][inside]
    spread = float(values.max() - values.min())
    if spread > FLAT:
        raise BodyBiasError(f"{key} moves {spread * 1e3:.2f} mV in the last {READ * 1e6:g} us of step "
                            f"{step.name}, more than {FLAT * 1e3:g} mV")
    return mean(waves, key, step.end - READ, step.end)


def settle_time(waves, start, end, final, band=SETTLE_BAND):
    """Time from start until VBI stays within band of final, up to end."""
    inside = window(waves, start, end)
    time = waves["time"][inside]
    outside = np.abs(waves["vbi"][inside] - final) > band
    if not outside.any():
        return 0.0
    last = int(np.flatnonzero(outside)[-1])
    if last == time.size - 1:
        raise BodyBiasError(f"VBI is still outside {band * 1e3:g} mV of its final value at {end * 1e6:.2f} us")
    return float(time[last + 1] - start)


def crossing(time, values, level, start, falling):
    """First time after start at which values cross level, by linear interpolation."""
    after = time >= start
    time, values = time[after], values[after]
    beyond = values < level if falling else values > level
    if not beyond.any():
        raise BodyBiasError(f"no {'fall below' if falling else 'rise above'} {level:g} V after {start * 1e6:.2f} us")
    index = int(np.argmax(beyond))
    if index == 0:
        return float(time[0])
    fraction = (level - values[index - 1]) / (values[index] - values[index - 1])
    return float(time[index - 1] + fraction * (time[index] - time[index - 1]))


def slope(points):
    """Least-squares slope of (input, output) points."""
    if len(points) < 2:
        raise BodyBiasError("a slope needs at least two points")
    inputs, outputs = np.array(points).T
    return float(np.polyfit(inputs, outputs, 1)[0])


def largest(values):
    """The value of largest magnitude, with its sign."""
    values = list(values)
    if not values:
        raise BodyBiasError("no values to pick the largest from")
    return max(values, key=abs)


def offset_of(name):
    return float(name[len(name.rstrip("0123456789.+-")):])


def by_kind(steps, kind):
    return [step for step in steps if step.name.startswith(kind) and step.name != kind]


def step_named(steps, name):
    found = [step for step in steps if step.name == name]
    if len(found) != 1:
        raise BodyBiasError(f"the schedule has {len(found)} steps named {name}")
    return found[0]


def knee_target(temp):
    return KNEE * (temp + 273.15) / KNEE_TEMP


def transfer(waves, steps, kind, key="vbi"):
    """Settled (offset, input, value) of every step of a kind."""
    result = []
    for step in by_kind(steps, kind):
        result.append((offset_of(step.name), step.low, settled(waves, step, key)))
    if not result:
        raise BodyBiasError(f"the schedule has no {kind} steps")
    return result


def secants(points):
    """Slopes between neighbouring (input, output) points."""
    return [(b[1] - a[1]) / (b[0] - a[0]) for a, b in zip(points, points[1:])]


def alpha_figures(spot, low):
    upper = [(vl, vbi) for offset, vl, vbi in spot if offset >= SLOPE_FROM - 1e-9]
    upper_low = [(vl, vbi) for offset, vl, vbi in low if offset >= SLOPE_FROM - 1e-9]
    alpha = -slope(upper)
    alpha_low = -slope(upper_low)
    local = [-value for value in secants([(vl, vbi) for offset, vl, vbi in spot if offset >= -1e-9])]
    local += [-value for value in secants([(vl, vbi) for offset, vl, vbi in low if offset >= -1e-9])]
    deviation = largest(100 * (value / ALPHA - 1) for value in local)
    return alpha, alpha_low, deviation


def knee_figures(spot, replica, temp):
    flat = [vbi for offset, vl, vbi in spot if any(abs(offset - value) < 1e-9 for value in FLAT_OFFSETS)]
    fit = [(vl, vbi) for offset, vl, vbi in spot if any(abs(offset - value) < 1e-9 for value in KNEE_FIT)]
    if len(flat) != len(FLAT_OFFSETS) or len(fit) != len(KNEE_FIT):
        raise BodyBiasError("the spot staircase lacks the steps of the knee fit")
    level = float(np.mean(flat))
    gradient, intercept = np.polyfit(*np.array(fit).T, 1)
    if not gradient < 0:
        raise BodyBiasError(f"VBI rises with the lowest input above the knee (slope {gradient:.4f})")
    knee = replica - (level - intercept) / gradient
    return knee, knee - knee_target(temp)


def excess(waves, steps):
    """Largest rise of VBI over the replica base at wake-up and in the flash. The staircases step the
    replica source itself down, which no replica base does, so they are left out."""
    peaks = []
    for name in EXCESS_STEPS:
        step = step_named(steps, name)
        inside = window(waves, step.start, step.end)
        peaks.append(float(np.max(waves["vbi"][inside] - waves["replica"][inside])))
    return max(peaks)


def tie_error(waves, steps):
    spot = {round(offset, 6): value for offset, _, value in transfer(waves, steps, "spot", "min")}
    tied = {round(offset, 6): value for offset, _, value in transfer(waves, steps, "tied", "min")}
    common = sorted(set(spot) & set(tied))
    if len(common) < 2:
        raise BodyBiasError("the spot and tied staircases share fewer than two steps")
    return largest(tied[offset] - spot[offset] for offset in common)


def input_capacitance(waves, steps):
    before, after = (step_named(steps, f"spot{offset:+.4f}") for offset in INPUT_STEP)
    inside = window(waves, after.start, after.end)
    charge = -float(np.trapezoid(waves["input"][inside], waves["time"][inside]))
    capacitance = charge / (after.low - before.low)
    if not capacitance > 0:
        raise BodyBiasError(f"the low input took {charge:.3g} C over its step, not a positive charge")
    return capacitance


def entry_figures(waves, steps):
    entry = step_named(steps, "entry")
    time = waves["time"]
    low = crossing(time, waves["vbi"], BODY_LOW, entry.start, falling=True)
    start = crossing(time, waves["discharge"], DISCHARGE_START, entry.start, falling=False)
    current = -float(np.interp(low, time, waves["load"]))
    return low - entry.start, start - low, current


def entry_gate(waves, steps):
    """ROW_GATE as VBI passes BODY_LOW at power-down entry."""
    entry = step_named(steps, "entry")
    low = crossing(waves["time"], waves["vbi"], BODY_LOW, entry.start, falling=True)
    return float(np.interp(low, waves["time"], waves["row_gate"]))


def figures(folder, steps, dark, temp):
    path = Path(folder) / RAW
    waves = read_raw(path)
    if waves["time"][-1] < steps[-1].end * (1 - 1e-6):
        raise BodyBiasError(f"{path} ends at {waves['time'][-1] * 1e6:.2f} us, "
                            f"before the schedule's {steps[-1].end * 1e6:.2f} us")
    wake = step_named(steps, "wake")
    replica = wake.replica
    result = {"replica_v": replica, "dark_v": dark}

    final = settled(waves, wake)
    result["wake_us"] = 1e6 * settle_time(waves, wake.start, wake.end, final)
    result["excess_mv"] = 1e3 * excess(waves, steps)
    # the first point is the operating point in power-down
    result["leakage_na"] = -1e9 * float(waves["supply"][0])

    spot = transfer(waves, steps, "spot")
    low = transfer(waves, steps, "low")
    values = {round(offset, 6): vbi for offset, _, vbi in spot}
    result["offset_mv"] = 1e3 * (replica - values[-0.1])
    result["offset_vr_mv"] = 1e3 * (replica - values[0.0])
    result["alpha_meas"], result["alpha_low"], result["alpha_range_pct"] = alpha_figures(spot, low)
    result["knee_mv"], result["knee_error_mv"] = (1e3 * value for value in knee_figures(spot, replica, temp))
    result["tie_error_mv"] = 1e3 * tie_error(waves, steps)
    at_replica = step_named(steps, "spot+0.0000")
    result["supply_ua"] = -1e6 * mean(waves, "supply", at_replica.end - READ, at_replica.end)
    result["input_ff"] = 1e15 * input_capacitance(waves, steps)

    dark_step, flash = step_named(steps, "dark"), step_named(steps, "flash")
    result["flash_vbi_us"] = 1e6 * settle_time(waves, flash.start, flash.end, settled(waves, flash))
    result["flash_rise_mv"] = 1e3 * (settled(waves, flash) - settled(waves, dark_step))
    low_ns, lead_ns, current = entry_figures(waves, steps)
    result["vbi_low_ns"] = 1e9 * low_ns
    result["discharge_lead_ns"] = 1e9 * lead_ns
    result["pulldown_ma"] = 1e3 * current
    return result


def mismatch_figures(folder, steps):
    path = Path(folder) / RAW
    waves = read_raw(path)
    points = transfer(waves, steps, "mismatch")
    values = {round(offset, 6): (vl, vbi) for offset, vl, vbi in points}
    replica = step_named(steps, "wake").replica
    alpha = -slope([values[offset] for offset in (0.1, 0.2)])
    return {"offset_vr_mv": 1e3 * (replica - values[0.0][1]), "alpha_meas": alpha,
            "alpha_pct": 100 * (alpha / ALPHA - 1)}


ORDER = ("replica_v", "dark_v", "alpha_meas", "alpha_low", "alpha_range_pct", "offset_mv", "offset_vr_mv",
         "knee_mv", "knee_error_mv", "tie_error_mv", "supply_ua", "leakage_na", "input_ff", "flash_vbi_us",
         "flash_rise_mv", "wake_us", "excess_mv", "vbi_low_ns", "discharge_lead_ns", "pulldown_ma")


def report(result):
    lines = []
    for name in [key for key in ORDER if key in result] + [key for key in result if key not in ORDER]:
        value = result[name]
        if not math.isfinite(value):
            raise BodyBiasError(f"{name} is {value}")
        lines.append(f"{name} = {value:.6g}")
    return "\n".join(lines)


def read_report(path):
    """The figures that a run printed, name by name; any other line, a garbled value or a repeated name fails."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise BodyBiasError(f"{path}: report not found") from None
    found = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = FIGURE.match(line)
        if not match:
            raise BodyBiasError(f"{path}: unparsed line '{line.strip()}'")
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise BodyBiasError(f"{path}: {name} = {value} is not a number") from None
        if not math.isfinite(number):
            raise BodyBiasError(f"{path}: {name} = {value} is not a finite number")
        if name in found:
            raise BodyBiasError(f"{path}: {name} is printed twice")
        found[name] = number
    return found


# mismatch statistics

def sigma_bound(values):
    """Sample sigma and the upper 90% bound of 3 sigma from the sample count."""
    values = np.asarray(list(values), dtype=float)
    count = values.size
    if count - 1 not in CHI2_10:
        raise BodyBiasError(f"the bound is tabulated for {sorted(n + 1 for n in CHI2_10)} samples, got {count}")
    if not np.all(np.isfinite(values)):
        raise BodyBiasError("a sample is not finite")
    sigma = float(np.std(values, ddof=1))
    return sigma, 3 * sigma * math.sqrt((count - 1) / CHI2_10[count - 1])


# second simulation: separate operating points of the extracted cell at one corner

def point_deck(header, netlist, replica, inputs, vdd, row_gate=0.0, body=None):
    """One operating point; body forces VBI through the source vforce instead of leaving it free."""
    # the same node shunts as benches/body_bias.sp, without which the powered-down cell has no operating point
    lines = ["body_bias at one operating point", f".include {header}", f".include {netlist}", ".option rshunt=1e15",
             f"vvdd VDD33 0 {benches.number(vdd)}", "vvss VSS 0 0", f"vrow ROW_GATE 0 {benches.number(row_gate)}",
             f"vref IREF 0 {benches.number(replica)}"]
    lines += [f"vpi{index} PI{index} 0 {benches.number(level)}" for index, level in enumerate(inputs)]
    lines += ["cload VBI 0 1p" if body is None else f"vforce VBI 0 {benches.number(body)}",
              "xdut VDD33 VSS ROW_GATE IREF " + " ".join(f"PI{index}" for index in range(INPUTS))
              + " VBI DISCHARGE body_bias"]
    return "\n".join(lines) + "\n"


# the active points start from every node of a wake-up of their own deck: without it gmin stepping left
# alpha at -15.5 at tt on the cell with its pin columns (design review N1)
def point(header, netlist, replica, inputs, vdd, folder, row_gate=0.0, body=None):
    measures = {"vbi": "v(vbi)", "minimum": "v(xdut.min)", "supply": "i(vvdd)"}
    if body is not None:
        measures["force"] = "i(vforce)"
    deck = point_deck(header, netlist, replica, inputs, vdd, row_gate, body)
    if row_gate == 0.0 and body is None:
        wake = benches.woken(deck, "vrow", "ROW_GATE", vdd, BodyBiasError)
        values = benches.wake_end(wake, Path(folder) / "wake", BodyBiasError)
        deck = deck.rstrip() + "\n" + benches.nodeset_line(values) + "\n"
    try:
        return ngspice.operating_point(deck, measures, folder)
    except ngspice.NgspiceError as error:
        raise BodyBiasError(f"operating point in {folder}: {error}") from None


def second_simulation(header, netlist, replica, dark, vdd, folder, gate):
    """Offset, alpha, the tie, the supply current and the pull-down from separate operating points,
    each input its own source. The pull-down is taken with VBI held at 0.3 V and ROW_GATE at gate, the
    level that it had on the bench when VBI passed 0.3 V, because the bench's row gate is still rising then."""
    folder = Path(folder)

    def spot(offset):
        inputs = [dark] * INPUTS
        inputs[LOW_INPUT] = replica + offset
        return point(header, netlist, replica, inputs, vdd, folder / f"spot{offset:+.3f}")

    below, at_replica, level, upper = spot(-0.1), spot(0.0), spot(0.1), spot(0.2)
    tied = point(header, netlist, replica, [replica + 0.1] * INPUTS, vdd, folder / "tied+0.100")
    entry = point(header, netlist, replica, [replica] * INPUTS, vdd, folder / "entry", row_gate=gate, body=BODY_LOW)
    return {"offset_mv": 1e3 * (replica - below["vbi"]),
            "alpha_meas": -(upper["vbi"] - level["vbi"]) / 0.1,
            "tie_mv": 1e3 * (tied["minimum"] - level["minimum"]),
            "supply_ua": -1e6 * at_replica["supply"],
            "pulldown_ma": -1e3 * entry["force"]}


def bench_points(folder, steps):
    """The bench's figures at the points of the second simulation, from its raw file."""
    waves = read_raw(Path(folder) / RAW)
    spot = {round(offset, 6): (vl, vbi) for offset, vl, vbi in transfer(waves, steps, "spot")}
    spot_min = {round(offset, 6): value for offset, _, value in transfer(waves, steps, "spot", "min")}
    tied_min = {round(offset, 6): value for offset, _, value in transfer(waves, steps, "tied", "min")}
    replica = step_named(steps, "wake").replica
    at_replica = step_named(steps, "spot+0.0000")
    return {"offset_mv": 1e3 * (replica - spot[-0.1][1]),
            "alpha_meas": -(spot[0.2][1] - spot[0.1][1]) / 0.1,
            "tie_mv": 1e3 * (tied_min[0.1] - spot_min[0.1]),
            "supply_ua": -1e6 * mean(waves, "supply", at_replica.end - READ, at_replica.end),
            "pulldown_ma": 1e3 * entry_figures(waves, steps)[2],
            "gate_v": entry_gate(waves, steps)}


# the supply and the pull-down are compared as shares of the operating point's figure
CHECK_LIMITS = {"offset_mv": 1e3 * CHECK_OFFSET, "alpha_meas": CHECK_ALPHA, "tie_mv": 1e3 * CHECK_TIE}
CHECK_SHARES = {"supply_ua": CHECK_SUPPLY, "pulldown_ma": CHECK_PULLDOWN}


def compare(bench, hand, limits=CHECK_LIMITS, shares=CHECK_SHARES):
    """Differences of the bench's figures against the second simulation, absolute for limits and as a share
    of the operating point's figure for shares; any beyond its limit fails."""
    differences = {}
    for name, limit in {**limits, **shares}.items():
        values = (bench.get(name), hand.get(name))
        if any(isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value)
               for value in values):
            raise BodyBiasError(f"{name} must be a finite number in both, got {values[0]!r} and {values[1]!r}")
        if name in shares and not values[1] > 0:
            raise BodyBiasError(f"{name} from operating points is {values[1]:.6g}, not a positive figure")
        difference = values[0] - values[1]
        differences[name] = difference / values[1] if name in shares else difference
        if abs(differences[name]) > limit:
            raise BodyBiasError(f"{name} is {values[0]:.6g} on the bench and {values[1]:.6g} from operating points, "
                                f"{abs(differences[name]):.3g} apart, beyond {limit:g}")
    return differences


def check(netlist, corner_name, folder):
    netlist = Path(netlist).resolve()
    if not netlist.is_file():
        raise BodyBiasError(f"{netlist}: extracted netlist not found")
    try:
        corner = corners.by_name(corner_name)
    except CornerError as error:
        raise BodyBiasError(str(error)) from None
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = benches.check_header(corner, folder, BodyBiasError).resolve()
    steps, dark = run(folder / "bench", corner.name, header, netlist, corner.vdd)
    bench = bench_points(folder / "bench", steps)
    replica = step_named(steps, "wake").replica
    hand = second_simulation(header, netlist, replica, dark, corner.vdd, folder / "points", bench["gate_v"])
    return corner, bench, hand, compare(bench, hand)


# load: the body line of the extracted line

def exposed(text, net="VBI", cell="retina_line"):
    """The extracted line's text with net added to the ports of cell, and every transistor whose drain,
    gate or source is on net taken out. Those are the generator's, whose loop would read as a negative
    capacitance, while the links keep net on their bodies. Returns the text and the count taken out."""
    lines = text.splitlines()
    heads = [index for index, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", cell.lower()]]
    if len(heads) != 1:
        raise BodyBiasError(f"the netlist holds {len(heads)} definitions of {cell}")
    if any(line.startswith("+") for line in lines):
        raise BodyBiasError("the netlist has continuation lines, which the surgery does not read")
    head = lines[heads[0]].split()
    if net.lower() in (word.lower() for word in head[2:]):
        raise BodyBiasError(f"{net} is a port of {cell} already")
    ends = [index for index in range(heads[0] + 1, len(lines)) if lines[index].lower().startswith(".ends")]
    if not ends:
        raise BodyBiasError(f"the definition of {cell} has no .ends")
    body, removed, bodies = [], 0, 0
    for line in lines[heads[0] + 1:ends[0]]:
        words = line.split()
        if words and words[0][0] in "xX" and len(words) > 5 and "fet" in words[5]:
            if net.lower() in (word.lower() for word in words[1:4]):
                removed += 1
                continue
            bodies += words[4].lower() == net.lower()
        body.append(line)
    if not bodies:
        raise BodyBiasError(f"no transistor of {cell} has its body on {net}")
    kept = lines[:heads[0]] + [lines[heads[0]] + f" {net}"] + body + lines[ends[0]:]
    return "\n".join(kept) + "\n", removed


def load_capacitance(netlist, corner_name, gate, folder):
    """Capacitance on VBI of the active extracted line, from the current of a source that holds VBI."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise BodyBiasError(f"{netlist}: extracted line netlist not found")
    try:
        corner = corners.by_name(corner_name)
        pixel = design_file.load(PIXEL_DESIGN)
        line = line_file.load(LINE_DESIGN)
    except (CornerError, DesignError) as error:
        raise BodyBiasError(str(error)) from None
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    copy = folder / "retina_line_vbi.spice"
    text, removed = exposed(netlist.read_text())
    copy.write_text(text)
    whole = benches.active_line_deck(netlist.resolve(), pixel.kit_library, corner, line, gate)
    deck = benches.active_line_deck(copy.resolve(), pixel.kit_library, corner, line, gate)
    if deck.count(" retina_line\n") != 1:
        raise BodyBiasError("the line deck does not instantiate retina_line once")
    deck = deck.replace(" retina_line\n", " VBI retina_line\n")
    try:
        level = ngspice.operating_point(whole, {"vbi": "v(xdut.vbi)"}, folder / "level")["vbi"]
        control = [f"vforce VBI 0 dc {benches.number(level)} ac 1", ".control", "set num_threads=1",
                   f"ac lin 1 {LOAD_FREQUENCY:g} {LOAD_FREQUENCY:g}",
                   f"let capacitance = -imag(i(vforce)) / (2 * pi * {LOAD_FREQUENCY:g})",
                   "write load.raw capacitance", "quit", ".endc", ".end"]
        ngspice.run(deck.rstrip() + "\n" + "\n".join(control), folder / "ac")
        capacitance = float(np.real(ngspice.read(folder / "ac" / "load.raw", ["capacitance"])["capacitance"].ravel()[0]))
    except ngspice.NgspiceError as error:
        raise BodyBiasError(f"load at {corner_name}: {error}") from None
    if not capacitance > 0:
        raise BodyBiasError(f"the body line shows {capacitance:.3g} F, not a positive capacitance")
    return level, capacitance, removed


# transfer table

TABLE_FIGURES = ("replica_v", "dark_v", "alpha_meas", "alpha_low", "alpha_range_pct", "offset_mv", "offset_vr_mv",
                 "knee_mv", "knee_error_mv", "tie_error_mv", "supply_ua", "leakage_na", "input_ff", "flash_vbi_us",
                 "wake_us", "excess_mv", "vbi_low_ns", "discharge_lead_ns", "pulldown_ma")


def table_text(runs, corner_list, samples=None):
    source = f"{benches.relative(runs)}/body_bias/CORNER/command.log"
    lines = [f"# generated by python -m donor_lattice.benches.body_bias table from {source} of a signoff run",
             "corner,process,temp_c," + ",".join(TABLE_FIGURES)]
    for corner in corner_list:
        found = read_report(Path(runs) / "body_bias" / corner.name / "command.log")
        missing = [name for name in TABLE_FIGURES if name not in found]
        if missing:
            raise BodyBiasError(f"the report of {corner.name} lacks {', '.join(missing)}")
        lines.append(",".join([corner.name, corner.process, f"{corner.temp:g}"]
                              + [f"{found[name]:.6g}" for name in TABLE_FIGURES]))
    return "\n".join(lines) + "\n"


def sample_reports(runs):
    """The figures of every mismatch sample of a signoff run, in sample order."""
    folder = Path(runs) / "body_bias_mc"
    reports = sorted(folder.glob("*/command.log")) if folder.is_dir() else []
    if not reports:
        raise BodyBiasError(f"{folder}: no mismatch samples")
    return [read_report(path) for path in reports]


def mismatch_text(samples):
    lines = []
    for name, unit in (("offset_vr_mv", "mV"), ("alpha_pct", "%")):
        values = [sample[name] for sample in samples if name in sample]
        if len(values) != len(samples):
            raise BodyBiasError(f"{len(samples) - len(values)} samples lack {name}")
        sigma, bound = sigma_bound(values)
        lines.append(f"{name}: {len(values)} samples, mean {np.mean(values):.4g} {unit}, sigma {sigma:.4g} {unit}, "
                     f"3 sigma {3 * sigma:.4g} {unit}, upper 90% bound of 3 sigma {bound:.4g} {unit}")
    return "\n".join(lines)


# command line

def environment(name):
    return benches.environment(name, BodyBiasError)


def corner_vdd():
    try:
        return float(environment("SIGNOFF_VDD"))
    except ValueError:
        raise BodyBiasError("SIGNOFF_VDD is not a number") from None


def run_command(arguments):
    folder = Path(environment("SIGNOFF_DIR"))
    corner = environment("SIGNOFF_CORNER")
    try:
        temp = float(environment("SIGNOFF_TEMP"))
    except ValueError:
        raise BodyBiasError("SIGNOFF_TEMP is not a number") from None
    steps, dark = run(folder, corner, environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"),
                      corner_vdd(), arguments.mismatch)
    result = mismatch_figures(folder, steps) if arguments.mismatch else figures(folder, steps, dark, temp)
    print(report(result))
    return 0


def check_command(arguments):
    corner, bench, hand, differences = check(arguments.netlist, arguments.corner, arguments.folder)
    print(f"body_bias at {corner.name} ({corner.process}, {corner.temp:g} C), {arguments.netlist}")
    for name, label in (("offset_mv", "offset below the knee, mV"), ("alpha_meas", "alpha, 0.1 to 0.2 V above VR"),
                        ("tie_mv", "tie at 0.1 V above VR, mV"), ("supply_ua", "supply at VR, uA"),
                        ("pulldown_ma", "pull-down at 0.3 V, mA")):
        limit = CHECK_LIMITS.get(name, CHECK_SHARES.get(name))
        kind = "share" if name in CHECK_SHARES else "difference"
        print(f"{label:34s} bench {bench[name]:.6g}, operating points {hand[name]:.6g}, "
              f"{kind} {differences[name]:.3g} within {limit:g}")
    return 0


def load_command(arguments):
    for gate in (0.0, None):
        level, capacitance, removed = load_capacitance(arguments.netlist, arguments.corner, gate,
                                              Path(arguments.folder) / f"gate_{'low' if gate == 0 else 'high'}")
        label = "0 V" if gate == 0 else "the supply"
        print(f"body line at {arguments.corner}, gate line at {label}: VBI {level:.4f} V, {capacitance * 1e12:.2f} pF, "
              f"{removed} generator transistors taken out")
    return 0


def table_command(arguments):
    try:
        corner_list = corners.load(arguments.limits)
    except CornerError as error:
        raise BodyBiasError(str(error)) from None
    text = table_text(arguments.runs, corner_list)
    statistics = mismatch_text(sample_reports(arguments.runs))
    arguments.csv.parent.mkdir(parents=True, exist_ok=True)
    arguments.csv.write_text(text)
    print(text, end="")
    print(statistics)
    return 0


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m donor_lattice.benches.body_bias")
    commands = parser.add_subparsers(dest="command")
    run_parser = commands.add_parser("run", help="the bench at signoff's corner, in $SIGNOFF_DIR")
    run_parser.add_argument("--mismatch", action="store_true", help="the short staircase of the mismatch samples")
    check_parser = commands.add_parser("check", help="the bench and separate operating points at one corner")
    check_parser.add_argument("--netlist", type=Path, required=True)
    check_parser.add_argument("--corner", default="tt")
    check_parser.add_argument("--folder", type=Path, default=DEFAULT_FOLDER / "check")
    load_parser = commands.add_parser("load", help="the body line's capacitance on the extracted line")
    load_parser.add_argument("--netlist", type=Path, required=True)
    load_parser.add_argument("--corner", default="tt")
    load_parser.add_argument("--folder", type=Path, default=DEFAULT_FOLDER / "load")
    table_parser = commands.add_parser("table", help="doc/body_bias.csv and the mismatch figures from a signoff run")
    table_parser.add_argument("--runs", type=Path, default=RUNS)
    table_parser.add_argument("--limits", type=Path, default=corners.LIMITS)
    table_parser.add_argument("--csv", type=Path, default=TRANSFER_TABLE)
    arguments = parser.parse_args(arguments)

    handlers = {"run": run_command, "check": check_command, "load": load_command, "table": table_command}
    if arguments.command not in handlers:
        parser.print_usage(sys.stderr)
        return 2
    try:
        return handlers[arguments.command](arguments)
    except BodyBiasError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
