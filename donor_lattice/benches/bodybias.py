import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from donor_lattice import design as design_file
from donor_lattice import line as line_file
from donor_lattice import benches, ngspice
from donor_lattice.design import REPOSITORY, DesignError
from donor_lattice.sizing import corners, transfer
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
REPLICA_TABLE = REPOSITORY / "doc" / "line_replica.csv"
DEFAULT_FOLDER = REPOSITORY / "build" / "bodybias"
HAND_LIMIT = 0.003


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


# hand check: the body line of the whole line against the body_bias cell's transfer

def line_levels(netlist, corner, folder, pixel, line):
    """VBI, the replica base and the lowest isolated base of the active line with pixel 7 lit."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise BodyBiasError(f"{netlist}: line netlist not found")
    measures = {"body": f"v({BODY})", "replica": "v(iref)",
                **{f"pi{index}": f"v(pi{index})" for index in range(PIXELS)}}
    folder = Path(folder) / corner.name
    deck = benches.active_line_deck(netlist.resolve(), pixel.kit_library, corner, line)
    deck += benches.settled_nodeset(deck, netlist, corner.vdd, folder, BodyBiasError) + "\n"
    try:
        found = ngspice.operating_point(deck, measures, folder)
    except ngspice.NgspiceError as error:
        raise BodyBiasError(f"line at {corner.name}: {error}") from None
    lowest = min(found[f"pi{index}"] for index in range(PIXELS))
    return found["body"], found["replica"], lowest


def expected_body(replica, lowest, corner_name, table=transfer.TABLE):
    try:
        cell = transfer.load(table, [corner_name])[corner_name]
    except transfer.TransferError as error:
        raise BodyBiasError(str(error)) from None
    return cell.body_line(replica, lowest)


def compare(body, expected, limit=HAND_LIMIT):
    for name, value in (("VBI", body), ("the expected VBI", expected)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise BodyBiasError(f"{name} must be a finite number, got {value!r}")
    difference = body - expected
    if abs(difference) > limit:
        raise BodyBiasError(f"VBI {body:.4f} V differs from the cell's transfer, {expected:.4f} V, "
                            f"by {1e3 * difference:+.2f} mV, more than {1e3 * limit:g} mV")
    return difference


# replica base and body line of the line at every corner, which the body_bias bench takes as its replica level

def replica_table(rows):
    lines = ["# generated by python -m donor_lattice.benches.bodybias replica",
             "corner,process,temp_c,replica_v,vbi_v,lowest_pi_v,offset_mv"]
    for corner, body, replica, lowest in rows:
        lines.append(f"{corner.name},{corner.process},{corner.temp:g},{replica:.4f},{body:.4f},{lowest:.4f},"
                     f"{1e3 * (replica - body):.2f}")
    return "\n".join(lines) + "\n"


def replica_command(arguments):
    try:
        pixel = design_file.load(arguments.design)
        line = line_file.load(arguments.line)
        corner_list = corners.load(arguments.limits)
    except (DesignError, CornerError) as error:
        raise BodyBiasError(str(error)) from None
    rows = []
    for corner in corner_list:
        body, replica, lowest = line_levels(arguments.netlist, corner, Path(arguments.folder) / "replica", pixel, line)
        rows.append((corner, body, replica, lowest))
    table = replica_table(rows)
    arguments.csv.parent.mkdir(parents=True, exist_ok=True)
    arguments.csv.write_text(table)
    print(table, end="")
    return 0


# command line

def check_command(arguments):
    try:
        pixel = design_file.load(arguments.design)
        line = line_file.load(arguments.line)
        corner = corners.by_name(arguments.corner, arguments.limits)
    except (DesignError, CornerError) as error:
        raise BodyBiasError(str(error)) from None
    body, replica, lowest = line_levels(arguments.netlist, corner, arguments.folder, pixel, line)
    expected = expected_body(replica, lowest, corner.name, arguments.table)
    difference = compare(body, expected)
    print(f"body line at {corner.name} ({corner.process}, {corner.temp:g} C), {arguments.netlist}")
    print(f"replica base                 {replica:.4f} V")
    print(f"lowest isolated base         {lowest:.4f} V")
    print(f"VBI from {Path(arguments.table).name:<19} {expected:.4f} V")
    print(f"VBI in the line              {body:.4f} V")
    print(f"difference                   {1e3 * difference:+.2f} mV, within {1e3 * HAND_LIMIT:g} mV")
    return 0


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m donor_lattice.benches.bodybias")
    commands = parser.add_subparsers(dest="command")
    post = commands.add_parser("post", help="figures from the bench's waveforms in FOLDER or $SIGNOFF_DIR")
    post.add_argument("folder", nargs="?", type=Path)
    check = commands.add_parser("check", help="VBI of the line against the body_bias cell's transfer")
    check.add_argument("--netlist", type=Path, required=True)
    check.add_argument("--corner", default="tt")
    check.add_argument("--design", type=Path, default=PIXEL_DESIGN)
    check.add_argument("--line", type=Path, default=LINE_DESIGN)
    check.add_argument("--limits", type=Path, default=corners.LIMITS)
    check.add_argument("--table", type=Path, default=transfer.TABLE)
    check.add_argument("--folder", type=Path, default=DEFAULT_FOLDER)
    replica = commands.add_parser("replica", help="the replica base and the body line of the line at every corner")
    replica.add_argument("--netlist", type=Path, required=True)
    replica.add_argument("--design", type=Path, default=PIXEL_DESIGN)
    replica.add_argument("--line", type=Path, default=LINE_DESIGN)
    replica.add_argument("--limits", type=Path, default=corners.LIMITS)
    replica.add_argument("--folder", type=Path, default=DEFAULT_FOLDER)
    replica.add_argument("--csv", type=Path, default=REPLICA_TABLE)
    arguments = parser.parse_args(arguments)

    try:
        if arguments.command == "check":
            return check_command(arguments)
        if arguments.command == "replica":
            return replica_command(arguments)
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
