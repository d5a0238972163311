import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from donor_lattice import design as design_file
from donor_lattice import ngspice
from donor_lattice.design import REPOSITORY, DesignError
from donor_lattice.sizing import corners, geometry
from donor_lattice.sizing.corners import CornerError

PIXELS = 16
REFERENCE_CURRENT = 20e-9
EDGE_TIME = 1e-6
EDGE_RISE = 10e-9
STOP_TIME = 500e-6
MAX_STEP = 0.1e-6
SETTLE_BAND = 0.01
FLAT_BAND = 0.001
FLAT_SHARE = 0.1
TARGETS = (0.15, 0.3, 0.45, 0.6)
DECADE_CURRENT = REFERENCE_CURRENT / 10
LIT = 7
GATE_FLOOR = 2.5
RUN_NAME = "line"
DEFAULT_FOLDER = REPOSITORY / "build" / "bareline"

# trapezoidal integration left the emitter ammeter currents ringing and
# drifting for hundreds of microseconds after the rail edge, so use gear
INTEGRATION = ".option method=gear\n"

# with the junctions, switches and discharge switches in, the first sweep point of a profile at tt
# fell back to the transient operating point, and 1e14 Ohm node shunts (0.03 pA a node) avoid it
SHUNT = ".option rshunt=1e14\n"


class BarelineError(Exception):
    pass


def number(value):
    return f"{value:.12g}"


def check_lit(lit):
    if isinstance(lit, bool) or not isinstance(lit, (int, np.integer)) or not 0 <= lit < PIXELS:
        raise BarelineError(f"lit pixel must be an integer from 0 to {PIXELS - 1}, got {lit!r}")


def check_photocurrent(photocurrent):
    if not (isinstance(photocurrent, (int, float)) and math.isfinite(photocurrent) and photocurrent > 0):
        raise BarelineError(f"photocurrent must be a positive number of amperes, got {photocurrent!r}")


# replica base

def replica_base(design, corner, current, folder, switches=True):
    """base of a lone replica at current, with the line's two emitter switches unless switches is false."""
    check_photocurrent(current)
    emitter = "er" if switches else "ve"
    devices = [f"xq{index} 0 base {emitter} {design.pnp_cell}" for index in range(design.pnp_count)]
    if switches:
        devices += switch_devices(design, "er", "ve")
    deck = f"""* replica base, {design.pnp_count} x {design.pnp_cell}
{ngspice.header(design.kit_library, corner.process, corner.temp)}{chr(10).join(devices)}
vemitter ve 0 {number(corner.vdd)}
iload base 0 {number(current)}
"""
    return ngspice.operating_point(deck, {"base": "v(base)"}, folder)["base"]


# line deck

def line_devices(design, photocurrent, lit, isolated, replica=None, switches=True):
    lines = []
    for pixel in range(PIXELS):
        for index in range(design.pnp_count):
            lines.append(f"xq{pixel}_{index} 0 b{pixel} e{pixel} {design.pnp_cell}")
        if switches:
            lines.append(f"vam{pixel} ve s{pixel} 0")
            lines += switch_devices(design, f"e{pixel}", f"s{pixel}")
        else:
            lines.append(f"vam{pixel} ve e{pixel} 0")
    if replica:
        for index in range(design.pnp_count):
            lines.append(f"xqr_{index} 0 {replica} er {design.pnp_cell}")
        lines += switch_devices(design, "er", "ve")
        lines.append(f"iref {replica} 0 {number(REFERENCE_CURRENT)}")

    lines += link_devices(design, replica)

    lines.append(f"iphoto b{lit} 0 {number(photocurrent)}")

    if isolated:
        for index in range(design.pnp_count):
            lines.append(f"xqi_{index} 0 bi ei {design.pnp_cell}")
        lines.append("vamiso ve ei 0")
        lines.append(f"iphotoiso bi 0 {number(photocurrent)}")
    return "\n".join(lines)


def junction_size(width, shared):
    area, perimeter = geometry.junction(width, shared)
    return f"ad={number(area)} as={number(area)} pd={number(perimeter)} ps={number(perimeter)}"


def switch_devices(design, emitter, rail):
    """The row and column switches of a smoothing emitter, both on, as the pixel draws them."""
    size = f"w={number(design.switch_w)} l={number(design.switch_l)} {junction_size(design.switch_w, shared=False)}"
    return [f"xsr{emitter} {emitter} 0 m{emitter} ve {design.switch_device} {size}",
            f"xsc{emitter} m{emitter} 0 {rail} ve {design.switch_device} {size}"]


def link_devices(design, replica=None):
    """Link fingers with the layout's source and drain stripes, so that their junction leakage is in,
    the last pixel's own link with both ends on its base, and a discharge switch, off, on every base."""
    finger = design.link_finger_w
    size = f"w={number(finger)} l={number(design.link_l)} {junction_size(finger, shared=True)}"
    ends = [(f"b{pixel + 1}", f"b{pixel}") for pixel in range(PIXELS - 1)] + [(f"b{PIXELS - 1}", f"b{PIXELS - 1}")]
    bases = [f"b{pixel}" for pixel in range(PIXELS)]
    if replica:
        ends.append((replica, replica))
        bases.append(replica)
    lines = []
    for index, (drain, source) in enumerate(ends):
        for finger_index in range(design.link_fingers):
            lines.append(f"xl{index}_{finger_index} {drain} vg {source} vbi {design.link_device} {size}")
    discharge = (f"w={number(design.discharge_w)} l={number(design.discharge_l)} "
                 f"{junction_size(design.discharge_w, shared=False)}")
    for base in bases:
        lines.append(f"xd{base} {base} 0 0 0 {design.discharge_device} {discharge}")
    return lines


def base_nodeset(bases):
    bases = np.broadcast_to(np.asarray(bases, dtype=float), (PIXELS,))
    return ".nodeset " + " ".join(f"v(b{pixel})={number(voltage)}" for pixel, voltage in enumerate(bases))


def emitter_names():
    return [f"emitter{pixel}" for pixel in range(PIXELS)]


def emitter_lets():
    return [f"let emitter{pixel} = i(vam{pixel})" for pixel in range(PIXELS)]


# profile

def gate_steps(gates):
    values = np.sort(np.asarray(gates, dtype=float).ravel())[::-1]
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise BarelineError(f"gate voltages must be finite and at least one, got {gates!r}")
    if values.size == 1:
        return values, 0.0
    steps = -np.diff(values)
    step = float(steps.mean())
    if step <= 0 or np.max(np.abs(steps - step)) > 1e-9:
        raise BarelineError("gate voltages must be distinct and evenly spaced for one DC sweep")
    return values, step


def check_currents(currents):
    currents = np.asarray(currents, dtype=float)
    if currents.size == 0:
        raise BarelineError("no emitter currents")
    bad = ~(np.isfinite(currents) & (currents > 0))
    if np.any(bad):
        point = tuple(int(index) for index in np.argwhere(bad)[0])
        raise BarelineError(f"emitter current {currents[point]!r} at {point} is not positive, "
                            "so a DC step failed silently")
    return currents


def profile(design, corner, vbi, gates, photocurrent, lit, folder, base=None):
    check_lit(lit)
    check_photocurrent(photocurrent)
    folder = Path(folder)
    values, step = gate_steps(gates)
    if base is None:
        base = replica_base(design, corner, photocurrent, folder / "replica")

    # the dark bases float once the links turn off, so the sweep must start with them on
    sweep = f"dc vgate {number(values[0])} {number(values[-1])} {number(-step if step else 1.0)}"
    deck = f"""* bare smoothing line, pixel {lit} lit at {number(photocurrent)} A
{ngspice.header(design.kit_library, corner.process, corner.temp)}{SHUNT}{line_devices(design, photocurrent, lit, False)}
vemitter ve 0 {number(corner.vdd)}
vgate vg 0 {number(values[0])}
vbody vbi 0 {number(vbi)}
{base_nodeset(base)}
.control
{sweep}
let gate = v(vg)
{chr(10).join(emitter_lets())}
write profile.raw gate {' '.join(emitter_names())}
quit
.endc
.end
"""
    (folder / "profile" / "profile.raw").unlink(missing_ok=True)
    ngspice.run(deck, folder / "profile", RUN_NAME)
    waves = ngspice.read(folder / "profile" / "profile.raw", ["gate"] + emitter_names())

    swept = np.real(waves["gate"]).astype(float)
    if swept.size != values.size or np.max(np.abs(swept - values)) > 1e-6:
        raise BarelineError(f"the sweep in {folder / 'profile'} gave {swept.size} points, "
                            f"{values.size} were asked for")
    currents = np.column_stack([np.real(waves[name]).astype(float) for name in emitter_names()])
    return swept, check_currents(currents)


def ratio(currents, lit):
    check_lit(lit)
    currents = np.asarray(currents, dtype=float)
    if currents.shape[-1] != PIXELS:
        raise BarelineError(f"expected {PIXELS} emitter currents, got shape {currents.shape}")
    neighbours = [pixel for pixel in (lit - 1, lit + 1) if 0 <= pixel < PIXELS]
    return currents[..., neighbours].mean(axis=-1) / currents[..., lit]


# gate bias for a ratio

def crossing(gates, ratios, target):
    gates = np.asarray(gates, dtype=float)
    ratios = np.asarray(ratios, dtype=float)
    if gates.shape != ratios.shape or gates.ndim != 1 or gates.size < 2:
        raise BarelineError("crossing needs two or more gate voltages with one ratio each")
    order = np.argsort(gates)
    gates = gates[order]
    ratios = ratios[order]
    rising = np.nonzero((ratios[:-1] < target) & (ratios[1:] >= target))[0]
    if rising.size == 0:
        return None
    index = rising[0]
    share = (target - ratios[index]) / (ratios[index + 1] - ratios[index])
    return float(gates[index] + share * (gates[index + 1] - gates[index]))


def gate_for_ratio(design, corner, vbi, target, photocurrent, lit, folder,
                   low=GATE_FLOOR, high=None, coarse=0.05, fine=0.005, base=None):
    folder = Path(folder)
    high = corner.vdd if high is None else high
    if base is None:
        base = replica_base(design, corner, photocurrent, folder / "replica")

    count = int(round((high - low) / coarse))
    gates, currents = profile(design, corner, vbi, high - coarse * np.arange(count + 1),
                              photocurrent, lit, folder / "coarse", base=base)
    rough = crossing(gates, ratio(currents, lit), target)
    if rough is None:
        return None

    # the fine sweep starts at the top too, because a sweep that started with
    # the links half off failed. 2 mV steps failed at ss_cold where 5 mV held.
    bottom = gates[gates < rough].max() if np.any(gates < rough) else rough
    count = int(np.ceil((high - bottom) / fine - 1e-9))
    gates, currents = profile(design, corner, vbi, high - fine * np.arange(count + 1),
                              photocurrent, lit, folder / "fine", base=base)
    found = crossing(gates, ratio(currents, lit), target)
    if found is None:
        raise BarelineError(f"ratio {target} was crossed in the coarse sweep near {rough:.3f} V "
                            "but not in the fine one")
    return found


# decade shift

# a first operating point at 2 nA fails gmin and source stepping, so the line
# is walked down in gate bias from the rail at 20 nA, as in a profile, and its
# base voltages there seed a second run that sweeps the stimulus to 2 nA.
# Some single points, such as 3.17433 V at tt, lose convergence from every
# start on the femtoampere currents of the dark bases, while points 0.1 mV away
# converge. A point that fails is therefore taken again 50 uV and then 100 uV
# to either side, which moves the ratio by 0.13% of itself at most (tt, 0.3).
NUDGES = (0.0, 50e-6, -50e-6, 100e-6, -100e-6)
WALK_STEP = 0.01
# one stimulus step needs the fewest solutions, so it is tried first. The
# 2 nA point at ss_cold and 0.45 converges only when it is approached in 1 nA steps
DECADE_STEPS = (18e-9, 6e-9, 1e-9)


@dataclass(frozen=True)
class Walk:
    vg: float
    ratio: float
    bases: tuple


@dataclass(frozen=True)
class Decade:
    vg: float
    bright: float
    dim: float
    step: float

    def shift(self, target):
        return 100.0 * (self.dim / target - 1.0)


def base_names():
    return [f"base{pixel}" for pixel in range(PIXELS)]


def check_gate(corner, vg):
    if isinstance(vg, bool) or not (isinstance(vg, (int, float, np.floating)) and math.isfinite(vg)
                                    and GATE_FLOOR <= vg < corner.vdd):
        raise BarelineError(f"gate bias must lie from {GATE_FLOOR} V up to the {corner.vdd:g} V rail, got {vg!r}")


def walk_count(corner, vg):
    return max(1, int(math.ceil((corner.vdd - vg) / WALK_STEP - 1e-9)))


def walk_deck(design, corner, vbi, vg, lit, base):
    # ngspice drops the last point of a sweep that overshoots its end by a
    # rounding error, so the step is made short by 1e-7 of itself
    step = (corner.vdd - vg) / walk_count(corner, vg) * (1 - 1e-7)
    return f"""* bare smoothing line, pixel {lit} lit at {number(REFERENCE_CURRENT)} A, gate walked down to {number(vg)} V
{ngspice.header(design.kit_library, corner.process, corner.temp)}{SHUNT}{line_devices(design, REFERENCE_CURRENT, lit, False)}
vemitter ve 0 {number(corner.vdd)}
vgate vg 0 {number(corner.vdd)}
vbody vbi 0 {number(vbi)}
{base_nodeset(base)}
.control
dc vgate {number(corner.vdd)} {number(vg)} {number(-step)}
let gate = v(vg)
{chr(10).join(emitter_lets())}
{chr(10).join(f"let base{pixel} = v(b{pixel})" for pixel in range(PIXELS))}
write walk.raw gate {' '.join(emitter_names())} {' '.join(base_names())}
quit
.endc
.end
"""


def read_walk(path, corner, vg, lit):
    waves = ngspice.read(path, ["gate"] + emitter_names() + base_names())
    gates = np.real(waves["gate"]).astype(float)
    count = walk_count(corner, vg)
    if gates.size != count + 1 or abs(gates[-1] - vg) > 1e-6:
        raise BarelineError(f"the gate sweep in {path.parent} gave {gates.size} points ending at {gates[-1]:.6f} V, "
                            f"{count + 1} ending at {vg:.6f} V were asked for")
    currents = check_currents([float(np.real(waves[name][-1])) for name in emitter_names()])
    bases = tuple(float(np.real(waves[name][-1])) for name in base_names())
    return Walk(vg=float(gates[-1]), ratio=float(ratio(currents, lit)), bases=bases)


def decade_deck(design, corner, vbi, vg, lit, bases, step):
    return f"""* bare smoothing line, pixel {lit} lit, stimulus swept from {number(REFERENCE_CURRENT)} A down to {number(DECADE_CURRENT)} A
{ngspice.header(design.kit_library, corner.process, corner.temp)}{SHUNT}{line_devices(design, REFERENCE_CURRENT, lit, False)}
vemitter ve 0 {number(corner.vdd)}
vgate vg 0 {number(vg)}
vbody vbi 0 {number(vbi)}
{base_nodeset(bases)}
.control
dc iphoto {number(REFERENCE_CURRENT)} {number(DECADE_CURRENT)} {number(-step)}
{chr(10).join(emitter_lets())}
write decade.raw {' '.join(emitter_names())}
quit
.endc
.end
"""


def stimulus_steps(step):
    count = int(round((REFERENCE_CURRENT - DECADE_CURRENT) / step))
    return REFERENCE_CURRENT - step * np.arange(count + 1)


def read_decade(path, step, lit):
    # ngspice names the scale of a current-source sweep i-sweep
    waves = ngspice.read(path, ["i-sweep"] + emitter_names())
    stimulus = np.real(waves["i-sweep"]).astype(float)
    expected = stimulus_steps(step)
    if stimulus.size != expected.size or np.max(np.abs(stimulus - expected)) > 1e-3 * step:
        raise BarelineError(f"the stimulus sweep in {path.parent} gave {stimulus.size} points, "
                            f"{expected.size} from {number(REFERENCE_CURRENT)} A to {number(DECADE_CURRENT)} A "
                            "were asked for")
    currents = np.column_stack([np.real(waves[name]).astype(float) for name in emitter_names()])
    return float(ratio(check_currents(currents), lit)[-1])


def converged(deck, folder, raw, failures, label):
    # only a run that ngspice itself fails is tried again, never a raw file that cannot be read
    (folder / raw).unlink(missing_ok=True)
    try:
        ngspice.run(deck, folder, RUN_NAME)
    except ngspice.NgspiceError as error:
        failures.append(f"{label}: {error}")
        return False
    return True


def nudged(folder, nudge):
    return folder if nudge == 0 else folder / f"nudge{1e6 * nudge:+.0f}uv"


def walk(design, corner, vbi, vg, folder, lit=LIT, base=None):
    """ratio and base voltages at 20 nA, reached from the rail."""
    check_lit(lit)
    check_gate(corner, vg)
    folder = Path(folder)
    if base is None:
        base = replica_base(design, corner, REFERENCE_CURRENT, folder / "replica")

    failures = []
    for nudge in NUDGES:
        point = vg + nudge
        run_folder = nudged(folder, nudge) / "walk"
        if converged(walk_deck(design, corner, vbi, point, lit, base), run_folder, "walk.raw", failures,
                     f"{point:.5f} V"):
            return read_walk(run_folder / "walk.raw", corner, point, lit)
    raise BarelineError(f"the gate sweep down to {vg:.4f} V failed at every point tried ({'; '.join(failures)})")


def decade(design, corner, vbi, vg, folder, lit=LIT, base=None):
    check_lit(lit)
    check_gate(corner, vg)
    folder = Path(folder)
    if base is None:
        base = replica_base(design, corner, REFERENCE_CURRENT, folder / "replica")

    failures = []
    for nudge in NUDGES:
        point = vg + nudge
        run_folder = nudged(folder, nudge)
        if not converged(walk_deck(design, corner, vbi, point, lit, base), run_folder / "walk", "walk.raw",
                         failures, f"{point:.5f} V at 20 nA"):
            continue
        start = read_walk(run_folder / "walk" / "walk.raw", corner, point, lit)
        for step in DECADE_STEPS:
            sweep_folder = run_folder / f"decade_{step * 1e9:g}na"
            if converged(decade_deck(design, corner, vbi, start.vg, lit, start.bases, step), sweep_folder,
                         "decade.raw", failures, f"{point:.5f} V in {step * 1e9:g} nA steps"):
                dim = read_decade(sweep_folder / "decade.raw", step, lit)
                return Decade(vg=start.vg, bright=start.ratio, dim=dim, step=step)
    raise BarelineError(f"the decade at {vg:.4f} V failed at every point tried ({'; '.join(failures)})")


def decade_shift(design, corner, vbi, vg, target, folder, lit=LIT, base=None):
    """percent change of the ratio, against target, when the stimulus falls from 20 nA to 2 nA at vg."""
    if isinstance(target, bool) or not (isinstance(target, (int, float)) and math.isfinite(target) and target > 0):
        raise BarelineError(f"target ratio must be a positive number, got {target!r}")
    return decade(design, corner, vbi, vg, folder, lit, base).shift(target)


# wake-up

def settle_time(time, difference, start):
    time = np.asarray(time, dtype=float)
    difference = np.asarray(difference, dtype=float)
    if time.ndim != 1 or time.shape != difference.shape or time.size < 2:
        raise BarelineError("settling needs two or more time points with one value each")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(difference))):
        raise BarelineError("settling waveform is not finite")
    if np.any(np.diff(time) <= 0):
        raise BarelineError("settling time points must rise")

    final = difference[-1]
    if final == 0:
        raise BarelineError("the difference output ends at zero, so no settling band can be set")
    error = np.abs(difference - final)

    tail = time >= time[-1] - FLAT_SHARE * (time[-1] - time[0])
    if np.max(error[tail]) > FLAT_BAND * abs(final):
        raise BarelineError(f"the last {FLAT_SHARE:.0%} of the run moves by {np.max(error[tail]):.3g}, "
                            f"more than {FLAT_BAND:.1%} of the final {final:.4g}, so the run is too short")

    # interpolate to the band edge between the last sample outside and the next one
    band = SETTLE_BAND * abs(final)
    outside = np.nonzero(error > band)[0]
    if outside.size == 0:
        return 0.0
    index = outside[-1]
    share = (error[index] - band) / (error[index] - error[index + 1])
    leave = time[index] + share * (time[index + 1] - time[index])
    return max(0.0, float(leave - start))


def wakeup_waves(design, corner, vbi, vg, photocurrent, lit, folder, stop=STOP_TIME, step=MAX_STEP):
    check_lit(lit)
    check_photocurrent(photocurrent)
    folder = Path(folder)

    # .ic without uic holds the bases at 0 V through the initial operating point
    # and releases them at t = 0. The ideal VBI then forward-biases the link
    # junctions, so the bases stand near 2.2 V (tt) when the rail rises.
    initial = " ".join(f"v(b{pixel})=0" for pixel in range(PIXELS)) + " v(bi)=0"
    # the emitter switches are left out, as the tool's settling leaves them out
    rail = f"pwl(0 0 {number(EDGE_TIME)} 0 {number(EDGE_TIME + EDGE_RISE)} {number(corner.vdd)})"
    deck = f"""* bare smoothing line wake-up, pixel {lit} lit at {number(photocurrent)} A
{ngspice.header(design.kit_library, corner.process, corner.temp)}{SHUNT}{INTEGRATION}{line_devices(design, photocurrent, lit, True, switches=False)}
vemitter ve 0 {rail}
vgate vg 0 {number(vg)}
vbody vbi 0 {number(vbi)}
.ic {initial}
.control
tran {number(step)} {number(stop)} 0 {number(step)}
let isolated = i(vamiso)
let smoothing = i(vam{lit})
write wakeup.raw isolated smoothing
quit
.endc
.end
"""
    ngspice.run(deck, folder / "wakeup", RUN_NAME)
    waves = ngspice.read(folder / "wakeup" / "wakeup.raw", ["time", "isolated", "smoothing"])
    time = np.real(waves["time"]).astype(float)
    if abs(time[-1] - stop) > 1e-3 * stop:
        raise BarelineError(f"the transient in {folder / 'wakeup'} stopped at {time[-1]:.4g} s, not {stop:.4g} s")
    isolated = np.real(waves["isolated"]).astype(float)
    smoothing = np.real(waves["smoothing"]).astype(float)
    return time, isolated, smoothing


def wakeup(design, corner, vbi, vg, photocurrent, lit, folder, stop=STOP_TIME, step=MAX_STEP):
    time, isolated, smoothing = wakeup_waves(design, corner, vbi, vg, photocurrent, lit, folder, stop, step)
    return 1e6 * settle_time(time, isolated - smoothing, EDGE_TIME)


# command line

def gate_range(text):
    try:
        high, low, step = (float(part) for part in text.split(":"))
    except ValueError:
        raise argparse.ArgumentTypeError(f"expected HIGH:LOW:STEP in volts, got {text!r}") from None
    if not (high >= low and step > 0):
        raise argparse.ArgumentTypeError(f"expected HIGH >= LOW and STEP > 0, got {text!r}")
    count = int(round((high - low) / step))
    return high - step * np.arange(count + 1)


def parser():
    top = argparse.ArgumentParser(prog="python -m donor_lattice.sizing.bareline")
    commands = top.add_subparsers(dest="command", required=True)

    def common(command, photocurrent=True):
        command.add_argument("design", help="design file, for example design/pixel.toml")
        command.add_argument("--corner", default="tt", help="corner name of the limits file")
        command.add_argument("--offset", type=float, required=True,
                             help="VBI below the replica base at 20 nA, in volts")
        if photocurrent:
            command.add_argument("--photocurrent", type=float, default=REFERENCE_CURRENT, help="amperes")
        command.add_argument("--lit", type=int, default=LIT, help="lit pixel, 0 to 15")
        command.add_argument("--folder", type=Path, default=None, help="run folder")

    sweep = commands.add_parser("profile", help="ratio over a gate sweep")
    common(sweep)
    sweep.add_argument("--gates", type=gate_range, default=gate_range("3.3:2.9:0.01"), help="HIGH:LOW:STEP")

    settle = commands.add_parser("wakeup", help="settling after the emitter rail steps up")
    common(settle)
    bias = settle.add_mutually_exclusive_group(required=True)
    bias.add_argument("--gate", type=float, help="gate bias in volts")
    bias.add_argument("--ratio", type=float, help="find the gate bias for this ratio first")
    settle.add_argument("--stop", type=float, default=STOP_TIME, help="run length in seconds")

    decade = commands.add_parser("decade", help="ratio change when the stimulus falls from 20 nA to 2 nA")
    common(decade, photocurrent=False)
    bias = decade.add_mutually_exclusive_group(required=True)
    bias.add_argument("--gate", type=float, help="gate bias in volts, needs --target")
    bias.add_argument("--ratio", type=float, help="find the gate bias for this ratio at 20 nA first")
    decade.add_argument("--target", type=float, help="ratio the shift is taken against, --ratio by default")
    return top


def main(arguments):
    top = parser()
    options = top.parse_args(arguments)
    if options.command == "decade" and options.gate is not None and options.target is None:
        top.error("decade: --gate needs --target")
    design = design_file.load(options.design)
    corner = corners.by_name(options.corner)
    folder = options.folder or DEFAULT_FOLDER / f"{options.command}_{corner.name}"

    # the wake-up run leaves the emitter switches out, so its replica does too
    reference = replica_base(design, corner, REFERENCE_CURRENT, folder / "reference",
                             switches=options.command != "wakeup")
    vbi = reference - options.offset
    print(f"corner = {corner.name}")
    print(f"replica_base_v = {reference:.4f}")
    print(f"vbi_v = {vbi:.4f}")

    if options.command == "decade":
        vg = options.gate
        if vg is None:
            vg = gate_for_ratio(design, corner, vbi, options.ratio, REFERENCE_CURRENT, options.lit,
                                folder / "gate", base=reference)
            if vg is None:
                raise BarelineError(f"ratio {options.ratio} is not reached between {GATE_FLOOR} V and {corner.vdd} V")
        target = options.ratio if options.target is None else options.target
        result = decade(design, corner, vbi, vg, folder, options.lit, base=reference)
        print(f"vg_v = {vg:.5f}")
        print(f"vg_taken_v = {result.vg:.5f}")
        print(f"stimulus_step_na = {1e9 * result.step:g}")
        print(f"ratio_20na = {result.bright:.4f}")
        print(f"ratio_2na = {result.dim:.4f}")
        print(f"target = {target:g}")
        print(f"decade_shift_pct = {result.shift(target):.2f}")
        return 0

    base = reference if options.photocurrent == REFERENCE_CURRENT else None
    if options.command == "profile":
        gates, currents = profile(design, corner, vbi, options.gates, options.photocurrent, options.lit, folder,
                                  base=base)
        ratios = ratio(currents, options.lit)
        for gate, value in zip(gates, ratios):
            print(f"ratio_at_{gate:.3f} = {value:.4f}")
        for target in TARGETS:
            found = crossing(gates, ratios, target) if gates.size > 1 else None
            print(f"gate_for_{target:g} = {'not reached' if found is None else f'{found:.4f}'}")
        return 0

    vg = options.gate
    if vg is None:
        vg = gate_for_ratio(design, corner, vbi, options.ratio, options.photocurrent, options.lit,
                            folder / "gate", base=base)
        if vg is None:
            raise BarelineError(f"ratio {options.ratio} is not reached between {GATE_FLOOR} V and {corner.vdd} V")
    time, isolated, smoothing = wakeup_waves(design, corner, vbi, vg, options.photocurrent, options.lit,
                                             folder, stop=options.stop)
    print(f"vg_v = {vg:.4f}")
    print(f"isolated_na = {1e9 * isolated[-1]:.3f}")
    print(f"smoothing_na = {1e9 * smoothing[-1]:.3f}")
    print(f"difference_na = {1e9 * (isolated[-1] - smoothing[-1]):.3f}")
    print(f"settle_us = {1e6 * settle_time(time, isolated - smoothing, EDGE_TIME):.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (BarelineError, DesignError, CornerError, ngspice.NgspiceError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
