import argparse
import math
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from donor_lattice import design as design_file
from donor_lattice import ngspice
from donor_lattice.design import REPOSITORY, DesignError
from donor_lattice.sizing import corners, kit
from donor_lattice.sizing.__main__ import body_offset, csv_text
from donor_lattice.sizing.bareline import (DECADE_CURRENT, LIT, PIXELS, REFERENCE_CURRENT, BarelineError,
                                           check_currents, emitter_lets, emitter_names, line_devices, number, ratio)
from donor_lattice.sizing.corners import CornerError
from donor_lattice.sizing.model import COMPENSATE_BODY, COMPENSATE_GATE, RAIL_MARGIN, CornerModel, Sizes

TARGETS = (0.15, 0.3, 0.45, 0.6)
SWEEP_STEP = 0.005
SWEEP_SPAN = 0.5
REPLICA = "rep"
DEFAULT_FOLDER = REPOSITORY / "build" / "standin"

# the femtoampere abstol of the bare line left the first point at 2 nA to the transient operating
# point, so the bench's default is kept. At 1e15 Ohm of node shunt one point of the 2 nA sweep at
# ss and -40 C still needed it, and 1e14 Ohm (0.03 pA a node) does not
SOLVER = ".option abstol=1e-12 rshunt=1e14\n"


@dataclass(frozen=True)
class StandIn:
    alpha: float
    compensate: str = COMPENSATE_GATE
    offset: float = 0.0
    rail_margin: float = RAIL_MARGIN


def lowest_base():
    expression = f"v(b{PIXELS - 1})"
    for pixel in range(PIXELS - 2, -1, -1):
        expression = f"min(v(b{pixel}), {expression})"
    return expression


def line_sources(stand_in, body_offset, vdd):
    """The ideal generator and the ideal compensation stand-in, as behavioural sources."""
    if stand_in.compensate not in (COMPENSATE_GATE, COMPENSATE_BODY):
        raise BarelineError(f"unknown compensated line {stand_in.compensate!r}")
    rise = f"({lowest_base()} - v({REPLICA}))"
    fall = f"{number(stand_in.alpha)} * {rise} - {number(stand_in.offset)}"
    if stand_in.compensate == COMPENSATE_GATE:
        gate = f"min(v(vset) - {fall}, {number(vdd - stand_in.rail_margin)})"
        body = f"v({REPLICA}) - {number(body_offset)}"
    else:
        gate = "v(vset)"
        body = f"v({REPLICA}) - {number(body_offset)} - {fall}"
    return f"bgate vg 0 V = {gate}\nbbody vbi 0 V = {body}"


def deck(design, corner, vdd, body_offset, stand_in, low):
    return f"""* bare smoothing line with an ideal compensation stand-in, pixel {LIT} lit
{ngspice.header(design.kit_library, corner.process, corner.temp)}{SOLVER}{line_devices(design, REFERENCE_CURRENT, LIT, False, REPLICA)}
vemitter ve 0 {number(vdd)}
vset vset 0 {number(vdd)}
{line_sources(stand_in, body_offset, vdd)}
.control
set num_threads=1
dc vset {number(vdd)} {number(low)} {number(-SWEEP_STEP * (1 - 1e-7))}
let gate = v(vg)
let body = v(vbi)
{chr(10).join(emitter_lets())}
write bright.raw gate body {' '.join(emitter_names())}
alter iphoto dc={number(DECADE_CURRENT)}
dc vset {number(vdd)} {number(low)} {number(-SWEEP_STEP * (1 - 1e-7))}
let gate = v(vg)
let body = v(vbi)
{chr(10).join(emitter_lets())}
write dim.raw gate body {' '.join(emitter_names())}
quit
.endc
.end
"""


def read_sweep(path, count):
    waves = ngspice.read(path, ["v-sweep", "gate", "body"] + emitter_names())
    sets = np.real(waves["v-sweep"]).astype(float)
    if sets.size != count:
        raise BarelineError(f"{path}: {sets.size} points, expected {count}")
    currents = check_currents(np.column_stack([np.real(waves[name]).astype(float) for name in emitter_names()]))
    return sets, ratio(currents, LIT), np.real(waves["gate"]).astype(float), np.real(waves["body"]).astype(float)


def interpolate(sets, values, point):
    order = np.argsort(sets)
    return float(np.interp(point, sets[order], values[order]))


def set_point(sets, ratios, target):
    """Set voltage at which the ratio reaches target, from the log ratio between grid points, or None."""
    order = np.argsort(sets)
    sets, logs = sets[order], np.log(ratios[order])
    goal = math.log(target)
    above = np.nonzero((logs[:-1] < goal) & (logs[1:] >= goal))[0]
    if above.size == 0:
        return None
    index = above[0]
    share = (goal - logs[index]) / (logs[index + 1] - logs[index])
    return float(sets[index] + share * (sets[index + 1] - sets[index]))


def study(design, corner, body_offset, stand_in, folder, vdd=None, low=None):
    """set voltages, driven lines and shifts at every target; the sweep stops at low, because below
    the 0.15 point the dark bases float and the operating point needs ngspice's transient fallback."""
    vdd = corner.vdd if vdd is None else vdd
    folder = Path(folder)
    low = vdd - SWEEP_SPAN if low is None else low
    count = int(round((vdd - low) / SWEEP_STEP)) + 1
    low = vdd - SWEEP_STEP * (count - 1)
    for name in ("bright.raw", "dim.raw"):
        (folder / name).unlink(missing_ok=True)
    ngspice.run(deck(design, corner, vdd, body_offset, stand_in, low), folder, "standin")
    sets, bright, gate, body = read_sweep(folder / "bright.raw", count)
    dim_sets, dim, dim_gate, _ = read_sweep(folder / "dim.raw", count)
    if np.max(np.abs(dim_sets - sets)) > 1e-6:
        raise BarelineError(f"{folder}: the two sweeps ran on different set voltages")
    results = {}
    for target in TARGETS:
        found = set_point(sets, bright, target)
        if found is None:
            results[target] = None
            continue
        results[target] = {"vset": found, "gate": interpolate(sets, gate, found), "body": interpolate(sets, body, found),
                           "gate_dim": interpolate(sets, dim_gate, found),
                           "shift": 100 * (math.exp(interpolate(sets, np.log(dim), found)) / target - 1)}
    return results


# second simulation of attempt 4: the tool against the bare line at three corners, and the
# 0.6 point with the stand-in limited below a 3.0 V emitter supply at ss and -40 C

TABLE_CORNERS = ("ss_cold", "tt", "ff_hot")
LOW_SUPPLY = 3.0
TABLE_COLUMNS = ("corner", "vdd_v", "target", "tool_vset_v", "bare_vset_v", "tool_gate_v", "bare_gate_v",
                 "tool_body_v", "bare_body_v", "tool_shift_pct", "bare_shift_pct", "difference_points")


def tool_line(data, name, sizes, vdd):
    corner = CornerModel(data, name)
    corner.vdd = vdd
    return corner.line(sizes)


def table_rows(design, data, sizes, folder, cases):
    stand_in = StandIn(sizes.alpha, sizes.compensate, sizes.line_offset)
    rows = []
    for name, vdd in cases:
        corner = corners.by_name(name)
        line = tool_line(data, name, sizes, vdd)
        gates = {target: line.gate_for_ratio(target, high=vdd) for target in TARGETS}
        if gates[0.15] is None:
            raise BarelineError(f"the tool does not reach 0.15 at {name} and {vdd:g} V")
        low = gates[0.15] - 0.04
        found = study(replace(design, link_w=sizes.link_w), corner, sizes.offset, stand_in,
                      Path(folder) / f"{name}_{vdd:g}", vdd, low)
        for target in TARGETS:
            tool = gates[target]
            bare = found[target]
            tool_shift = None if tool is None else line.decade_shift(tool, target)
            driven = (None, None, None) if tool is None else line.operating(tool, line.stimulus())
            cells = [name, f"{vdd:g}", f"{target:g}", tool, None if bare is None else bare["vset"], driven[1],
                     None if bare is None else bare["gate"], driven[2], None if bare is None else bare["body"],
                     tool_shift, None if bare is None else bare["shift"]]
            difference = None if tool_shift is None or bare is None else tool_shift - bare["shift"]
            rows.append(cells + [difference])
    return rows


def format_row(row):
    text = []
    for index, value in enumerate(row):
        if value is None:
            text.append("not reached")
        elif isinstance(value, float):
            text.append(f"{value:.4f}" if index in (3, 4, 5, 6, 7, 8) else f"{value:+.2f}")
        else:
            text.append(str(value))
    return text


def parser():
    top = argparse.ArgumentParser(prog="python -m donor_lattice.sizing.standin")
    top.add_argument("design", help="design file, for example design/pixel.toml")
    top.add_argument("--corner", default="tt")
    top.add_argument("--offset", type=float, required=True, help="VBI below the replica base, in volts")
    top.add_argument("--alpha", type=float, required=True)
    top.add_argument("--compensate", choices=(COMPENSATE_GATE, COMPENSATE_BODY), default=COMPENSATE_GATE)
    top.add_argument("--line-offset", type=float, default=0.0, help="offset added to the driven line, in volts")
    top.add_argument("--vdd", type=float, default=None, help="emitter supply, the corner's by default")
    top.add_argument("--width", type=float, default=None, help="link width in um in place of the design's")
    top.add_argument("--low", type=float, default=None, help="lowest set voltage of the sweep, in volts")
    top.add_argument("--folder", type=Path, default=None)
    return top


def table_parser():
    top = argparse.ArgumentParser(prog="python -m donor_lattice.sizing.standin table")
    top.add_argument("design", help="design file, for example design/pixel.toml")
    top.add_argument("--alpha", type=float, required=True)
    top.add_argument("--compensate", choices=(COMPENSATE_GATE, COMPENSATE_BODY), default=COMPENSATE_GATE)
    top.add_argument("--width", type=float, required=True, help="link width in um")
    top.add_argument("--csv", type=Path, default=REPOSITORY / "doc" / "sizing_standin.csv")
    top.add_argument("--folder", type=Path, default=DEFAULT_FOLDER / "table")
    return top


def table_main(arguments):
    options = table_parser().parse_args(arguments)
    design = design_file.load(options.design)
    data = kit.load()
    sizes = Sizes(design.pnp_cell, design.pnp_count, options.width, design.link_l,
                  body_offset(options.design), alpha=options.alpha, compensate=options.compensate)
    cases = [(name, corners.by_name(name).vdd) for name in TABLE_CORNERS] + [("ss_cold", LOW_SUPPLY)]
    rows = [format_row(row) for row in table_rows(design, data, sizes, options.folder, cases)]
    command = ("python -m donor_lattice.sizing.standin table " + " ".join(arguments)).strip()
    text = csv_text(f"# generated by {command}, do not edit", TABLE_COLUMNS, rows)
    options.csv.write_text(text)
    print(text, end="")
    return 0


def main(arguments):
    if arguments[:1] == ["table"]:
        return table_main(arguments[1:])
    options = parser().parse_args(arguments)
    design = design_file.load(options.design)
    if options.width is not None:
        design = replace(design, link_w=options.width)
    corner = corners.by_name(options.corner)
    vdd = corner.vdd if options.vdd is None else options.vdd
    folder = options.folder or DEFAULT_FOLDER / f"{corner.name}_{options.compensate}_{vdd:g}"
    stand_in = StandIn(options.alpha, options.compensate, options.line_offset)
    results = study(design, corner, options.offset, stand_in, folder, vdd, options.low)
    print(f"corner = {corner.name}")
    print(f"vdd_v = {vdd:g}")
    print(f"alpha = {options.alpha:g}")
    for target, found in results.items():
        if found is None:
            print(f"r{round(100 * target):02d} = not reached")
            continue
        print(f"r{round(100 * target):02d}: vset_v = {found['vset']:.4f}, gate_v = {found['gate']:.4f}, "
              f"gate_2na_v = {found['gate_dim']:.4f}, body_v = {found['body']:.4f}, shift_pct = {found['shift']:+.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (BarelineError, DesignError, CornerError, ngspice.NgspiceError, kit.CharacterisationError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
