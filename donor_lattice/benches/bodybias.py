import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from donor_lattice import design as design_file
from donor_lattice import line as line_file
from donor_lattice import benches, ngspice
from donor_lattice.benches import number
from donor_lattice.design import REPOSITORY, DesignError, read_length, read_table
from donor_lattice.generators import line as line_generator
from donor_lattice.generators import pixel as pixel_generator
from donor_lattice.generators.pixel import instance_line
from donor_lattice.sizing import corners
from donor_lattice.sizing.corners import CornerError

# the deck's enable edge and run lengths, by case
EDGE = 1e-6
CASES = {"wake": 300e-6, "entry": 20e-6, "deselect": 5.001e-3}
GATES = ("vg0", "vg33")
PIXELS = 16
READ_PIXEL = 7
BAND = 0.01
LEAST_POINTS = 10
BODY = "xdut.vbi"
DISCHARGE = "xdut.discharge"
BODY_LOW = 0.3
# the discharge switches count as closing once their gate passes 0.5 V, below threshold
DISCHARGE_START = 0.5

PIXEL_DESIGN = REPOSITORY / "design" / "pixel.toml"
LINE_DESIGN = REPOSITORY / "design" / "line.toml"
GENERATOR_TABLE = REPOSITORY / "doc" / "line_generator.csv"
MIRROR_AGREEMENT = 0.1
DEFAULT_FOLDER = REPOSITORY / "build" / "bodybias"
STIMULUS = 20e-9
HAND_LIMIT = 0.010


class BodyBiasError(Exception):
    pass


def base_names():
    return [f"ps{index}" for index in range(PIXELS)]


# figures from the bench's waveforms

def read_case(folder, case, gate):
    path = Path(folder) / f"bodybias_{case}_{gate}.raw"
    try:
        waves = ngspice.read(path, ["time", BODY, DISCHARGE, *base_names()])
    except ngspice.NgspiceError as error:
        raise BodyBiasError(str(error)) from None
    time = np.real(waves["time"]).ravel()
    body = np.real(waves[BODY]).ravel()
    discharge = np.real(waves[DISCHARGE]).ravel()
    bases = np.vstack([np.real(waves[name]).ravel() for name in base_names()])
    if time.size < LEAST_POINTS or body.size != time.size or discharge.size != time.size or bases.shape[1] != time.size:
        raise BodyBiasError(f"{path}: {time.size} points, too few or of unequal length")
    if np.any(np.diff(time) <= 0):
        raise BodyBiasError(f"{path}: time does not rise")
    end = CASES[case]
    if time[-1] < end * (1 - 1e-6):
        raise BodyBiasError(f"{path}: the run stops at {time[-1]:.4g} s, before {end:.4g} s")
    return time, body, discharge, bases


def excess(body, bases):
    return float(np.max(body - np.min(bases, axis=0)))


def settle(time, wave, edge=EDGE, band=BAND):
    final = float(wave[-1])
    if final == 0:
        raise BodyBiasError("the final value is 0 V, so a band relative to it is empty")
    after = time >= edge
    outside = np.nonzero(after & (np.abs(wave - final) > band * abs(final)))[0]
    if outside.size == 0:
        return 0.0
    settled = float(time[outside[-1] + 1] - edge)
    if settled > 0.9 * (time[-1] - edge):
        raise BodyBiasError(f"the wave settles only {1e6 * settled:.4g} us after the edge, in the last tenth of the run")
    return settled


def first_after(time, condition, edge, what):
    found = np.nonzero((time >= edge) & condition)[0]
    if found.size == 0:
        raise BodyBiasError(f"{what} never happens after the edge")
    return float(time[found[0]])


def discharge_lead(time, body, discharge, edge=EDGE):
    low = first_after(time, body < BODY_LOW, edge, f"VBI below {BODY_LOW} V")
    start = first_after(time, discharge > DISCHARGE_START, edge, f"DISCHARGE above {DISCHARGE_START} V")
    return start - low


def figures(folder):
    worst = {case: -math.inf for case in CASES}
    body_settle = base_settle = 0.0
    lead = math.inf
    for gate in GATES:
        for case in CASES:
            time, body, discharge, bases = read_case(folder, case, gate)
            worst[case] = max(worst[case], excess(body, bases))
            if case == "wake":
                body_settle = max(body_settle, settle(time, body))
                base_settle = max(base_settle, settle(time, bases[READ_PIXEL]))
            else:
                lead = min(lead, discharge_lead(time, body, discharge))
    result = {"vbi_excess_v": max(worst.values())}
    result.update({f"excess_{case}_v": value for case, value in worst.items()})
    result["vbi_settle_us"] = body_settle * 1e6
    result["base7_settle_us"] = base_settle * 1e6
    result["discharge_lead_ns"] = lead * 1e9
    return result


def print_figures(folder):
    for name, value in figures(folder).items():
        print(f"{name} = {value:.6g}")


# hand check: the body line of the whole line against the replica alone

def replica_deck(pixel, corner, body, emitter):
    # the replica as the line wires it, with VE where the line's switch leaves it
    return f"""* replica alone
{ngspice.header(pixel.kit_library, corner.process, corner.temp)}{pixel_generator.plain_netlist(pixel)}
vvdd33 VDD33 0 {number(corner.vdd)}
vve VE 0 {number(emitter)}
vvss VSS 0 0
vvg VG 0 {number(corner.vdd)}
vvbi VBI 0 {number(body)}
vzero ZERO 0 0
iiref IREF VSS {number(STIMULUS)}
xreplica VDD33 VE VSS VG VBI ZERO ZERO VDD33 VSS VDD33 VDD33 VDD33 IREF IREF {pixel_generator.CELL}
"""


def read_offset(path):
    return read_length(read_table(path), "body_bias", "offset_v", path)


def hand_check(netlist, corner, folder, pixel, line, offset):
    netlist = Path(netlist)
    if not netlist.is_file():
        raise BodyBiasError(f"{netlist}: line netlist not found")
    folder = Path(folder)
    try:
        whole = ngspice.operating_point(benches.active_line_deck(netlist.resolve(), pixel.kit_library, corner, line),
                                        {"body": f"v({BODY})", "replica": "v(iref)", "emitter": "v(ve_sense)"},
                                        folder / "line")
        alone = ngspice.operating_point(replica_deck(pixel, corner, whole["body"], whole["emitter"]),
                                        {"replica": "v(iref)"}, folder / "replica")
    except ngspice.NgspiceError as error:
        raise BodyBiasError(f"hand check at {corner.name}: {error}") from None
    expected = alone["replica"] - offset
    return whole, alone, expected


def compare(body, expected, limit=HAND_LIMIT):
    for name, value in (("VBI", body), ("the expected VBI", expected)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise BodyBiasError(f"{name} must be a finite number, got {value!r}")
    difference = body - expected
    if abs(difference) > limit:
        raise BodyBiasError(f"VBI {body:.4f} V differs from the replica alone minus the offset, {expected:.4f} V, "
                            f"by {1e3 * difference:+.1f} mV, more than {1e3 * limit:g} mV")
    return difference


# supply current of the generator alone, its replica base held by a source

def generator_deck(pixel, line, corner, replica, active):
    devices = [device for device in line_generator.generator_devices(line) if device.cell != pixel_generator.CELL]
    return f"""* body-bias generator alone, row gate {'on' if active else 'off'}
{ngspice.header(pixel.kit_library, corner.process, corner.temp)}{chr(10).join(instance_line(device) for device in devices)}
vvdd33 VDD33 0 {number(corner.vdd)}
vvss VSS 0 0
vgate ROW_GATE 0 {0 if active else number(corner.vdd)}
viref IREF 0 {number(replica)}
"""


def generator_supply(pixel, line, corner, replica, folder):
    measures = {"supply": "-i(vvdd33)", "bias": "@m.xbias_p0.msky130_fd_pr__pfet_g5v0d10v5[id]", "body": "v(vbi)"}
    try:
        active = ngspice.operating_point(generator_deck(pixel, line, corner, replica, True), measures,
                                         Path(folder) / "active")
        off = ngspice.operating_point(generator_deck(pixel, line, corner, 0.0, False), {"supply": "-i(vvdd33)"},
                                      Path(folder) / "off")
    except ngspice.NgspiceError as error:
        raise BodyBiasError(f"generator alone at {corner.name}: {error}") from None
    return active, off["supply"]


# pull-down of the body line at 0.3 V, and the same from the slope of a capacitor it discharges

PULL_DOWN_AT = 0.3
PULL_DOWN_LOAD = 30e-12
PULL_DOWN_AGREEMENT = 0.1


def pull_down_lines(line):
    devices = line_generator.device_lines(line, "pull_down")
    if not devices:
        raise BodyBiasError("the line generator has no pull-down devices")
    return devices


def pull_down(pixel, line, corner, folder):
    deck = f"""* body-line pull-down at {PULL_DOWN_AT} V
{ngspice.header(pixel.kit_library, corner.process, corner.temp)}{pull_down_lines(line)}
vvss VSS 0 0
vgate ROW_GATE 0 {number(corner.vdd)}
vvbi VBI 0 {number(PULL_DOWN_AT)}
"""
    try:
        return ngspice.operating_point(deck, {"current": "-i(vvbi)"}, folder)["current"]
    except ngspice.NgspiceError as error:
        raise BodyBiasError(f"pull-down at {corner.name}: {error}") from None


def pull_down_slope(pixel, line, corner, folder):
    deck = f"""* body-line pull-down discharging {number(PULL_DOWN_LOAD)} F
{ngspice.header(pixel.kit_library, corner.process, corner.temp)}{pull_down_lines(line)}
vvss VSS 0 0
vgate ROW_GATE 0 {number(corner.vdd)}
cload VBI 0 {number(PULL_DOWN_LOAD)}
.ic v(VBI)={number(corner.vdd)}
.control
set num_threads=1
tran 0.1n 100n 0 0.1n uic
meas tran t_low when v(vbi)={number(PULL_DOWN_AT + 0.01)} fall=1
meas tran t_high when v(vbi)={number(PULL_DOWN_AT - 0.01)} fall=1
let current = {number(PULL_DOWN_LOAD)} * 0.02 / (t_high - t_low)
echo "current = $&current"
quit
.endc
"""
    folder = Path(folder)
    try:
        ngspice.run(deck, folder, "slope")
    except ngspice.NgspiceError as error:
        raise BodyBiasError(f"pull-down slope at {corner.name}: {error}") from None
    found = [line for line in (folder / "slope.log").read_text(errors="replace").splitlines()
             if line.startswith("current = ")]
    if len(found) != 1:
        raise BodyBiasError(f"pull-down slope at {corner.name}: ngspice printed {len(found)} currents")
    try:
        return float(found[0].split("=", 1)[1])
    except ValueError:
        raise BodyBiasError(f"pull-down slope at {corner.name}: '{found[0]}' is not a number") from None


def require_positive(**values):
    for name, value in values.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise BodyBiasError(f"the {name.replace('_', ' ')} must be a positive finite number, got {value!r}")


def check_pull_down(current, slope, tolerance=PULL_DOWN_AGREEMENT):
    require_positive(pull_down_current=current, current_from_the_slope=slope)
    difference = (slope - current) / current
    if abs(difference) > tolerance:
        raise BodyBiasError(f"the pull-down draws {1e3 * current:.3f} mA at {PULL_DOWN_AT} V, but the slope of its "
                            f"load gives {1e3 * slope:.3f} mA, {100 * difference:+.1f}%, more than {100 * tolerance:g}%")
    return difference


def mirror_count(line):
    # every nfet on NB carries one bias current, the diode included, except the
    # clamp's second stage, whose pfet is off while the clamp is idle
    return sum(1 for name, kind, w, l, nets in line_file.generator_devices(line)
               if kind == "nfet" and nets[1] == "NB" and nets[0] != "CLAMP_GATE")


def check_mirror(supply, bias, count, tolerance=MIRROR_AGREEMENT):
    require_positive(supply_current=supply, bias_current=bias)
    expected = count * abs(bias)
    difference = (supply - expected) / expected
    if abs(difference) > tolerance:
        raise BodyBiasError(f"the generator draws {1e6 * supply:.3f} uA, {100 * difference:+.1f}% from "
                            f"{count} x {1e6 * abs(bias):.3f} uA of bias, more than {100 * tolerance:g}%")
    return difference


def supply_table(rows):
    lines = ["# generated by python -m donor_lattice.benches.bodybias supply",
             "corner,process,temp_c,replica_v,vbi_v,offset_mv,bias_ua,active_ua,mirror_pct,powerdown_na,pull_down_ma"]
    for row in rows:
        lines.append(",".join(str(value) for value in row))
    return "\n".join(lines) + "\n"


def supply_command(arguments):
    try:
        pixel = design_file.load(arguments.design)
        line = line_file.load(arguments.line)
        corner_list = corners.load(arguments.limits)
    except (DesignError, CornerError) as error:
        raise BodyBiasError(str(error)) from None
    netlist = Path(arguments.netlist)
    if not netlist.is_file():
        raise BodyBiasError(f"{netlist}: line netlist not found")
    count = mirror_count(line)
    if arguments.slope_corner not in [corner.name for corner in corner_list]:
        raise BodyBiasError(f"no corner named {arguments.slope_corner} for the pull-down slope")
    rows = []
    for corner in corner_list:
        folder = Path(arguments.folder) / "supply" / corner.name
        try:
            found = ngspice.operating_point(benches.active_line_deck(netlist.resolve(), pixel.kit_library, corner, line),
                                            {"body": f"v({BODY})", "replica": "v(iref)"}, folder / "line")
        except ngspice.NgspiceError as error:
            raise BodyBiasError(f"line at {corner.name}: {error}") from None
        active, off = generator_supply(pixel, line, corner, found["replica"], folder)
        difference = check_mirror(active["supply"], active["bias"], count)
        sink = pull_down(pixel, line, corner, folder / "pull_down")
        rows.append((corner.name, corner.process, f"{corner.temp:g}", f"{found['replica']:.4f}", f"{found['body']:.4f}",
                     f"{1e3 * (found['replica'] - found['body']):.2f}", f"{1e6 * abs(active['bias']):.3f}",
                     f"{1e6 * active['supply']:.3f}", f"{100 * difference:+.1f}", f"{1e9 * off:.4f}",
                     f"{1e3 * sink:.3f}"))
        if corner.name == arguments.slope_corner:
            slope = pull_down_slope(pixel, line, corner, folder / "slope")
            agreement = check_pull_down(sink, slope)
    table = supply_table(rows)
    arguments.csv.parent.mkdir(parents=True, exist_ok=True)
    arguments.csv.write_text(table)
    print(table, end="")
    print(f"supply current within {100 * MIRROR_AGREEMENT:g}% of {count} bias currents at every corner")
    print(f"pull-down at {arguments.slope_corner}: the slope of {number(PULL_DOWN_LOAD)} F gives {1e3 * slope:.3f} mA, "
          f"{100 * agreement:+.1f}% from the operating point")
    return 0


# command line

def check_command(arguments):
    try:
        pixel = design_file.load(arguments.design)
        line = line_file.load(arguments.line)
        offset = read_offset(arguments.design)
        corner = corners.by_name(arguments.corner, arguments.limits)
    except (DesignError, CornerError) as error:
        raise BodyBiasError(str(error)) from None
    whole, alone, expected = hand_check(arguments.netlist, corner, arguments.folder, pixel, line, offset)
    difference = compare(whole["body"], expected)
    print(f"body line at {corner.name} ({corner.process}, {corner.temp:g} C), {arguments.netlist}")
    print(f"replica base in the line     {whole['replica']:.4f} V")
    print(f"replica base alone           {alone['replica']:.4f} V")
    print(f"offset from {Path(arguments.design).name:<16} {offset:.4f} V")
    print(f"expected VBI                 {expected:.4f} V")
    print(f"VBI in the line              {whole['body']:.4f} V")
    print(f"difference                   {1e3 * difference:+.2f} mV, within {1e3 * HAND_LIMIT:g} mV")
    return 0


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m donor_lattice.benches.bodybias")
    commands = parser.add_subparsers(dest="command")
    post = commands.add_parser("post", help="figures from the bench's waveforms in FOLDER or $SIGNOFF_DIR")
    post.add_argument("folder", nargs="?", type=Path)
    check = commands.add_parser("check", help="VBI of the line against the replica alone")
    check.add_argument("--netlist", type=Path, required=True)
    check.add_argument("--corner", default="tt")
    check.add_argument("--design", type=Path, default=PIXEL_DESIGN)
    check.add_argument("--line", type=Path, default=LINE_DESIGN)
    check.add_argument("--limits", type=Path, default=corners.LIMITS)
    check.add_argument("--folder", type=Path, default=DEFAULT_FOLDER)
    supply = commands.add_parser("supply", help="the generator's supply current and offset at every corner")
    supply.add_argument("--netlist", type=Path, required=True)
    supply.add_argument("--design", type=Path, default=PIXEL_DESIGN)
    supply.add_argument("--line", type=Path, default=LINE_DESIGN)
    supply.add_argument("--limits", type=Path, default=corners.LIMITS)
    supply.add_argument("--folder", type=Path, default=DEFAULT_FOLDER)
    supply.add_argument("--csv", type=Path, default=GENERATOR_TABLE)
    supply.add_argument("--slope-corner", default="tt")
    arguments = parser.parse_args(arguments)

    try:
        if arguments.command == "check":
            return check_command(arguments)
        if arguments.command == "supply":
            return supply_command(arguments)
        if arguments.command == "post":
            folder = arguments.folder or os.environ.get("SIGNOFF_DIR")
            if not folder:
                raise BodyBiasError("no folder given and SIGNOFF_DIR is not set")
            print_figures(folder)
            return 0
        parser.print_usage(sys.stderr)
        return 2
    except BodyBiasError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
