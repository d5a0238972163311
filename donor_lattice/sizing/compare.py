import argparse
import csv
import io
import math
import shlex
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from donor_lattice import design as design_file
from donor_lattice import ngspice
from donor_lattice.design import REPOSITORY, DesignError
from donor_lattice.sizing import bareline, corners, kit, model, solve
from donor_lattice.sizing.bareline import BarelineError
from donor_lattice.sizing.corners import CornerError
from donor_lattice.sizing.kit import CharacterisationError
from donor_lattice.sizing.model import ModelError

COMMAND = "python -m donor_lattice.sizing.compare"
DEFAULT_DESIGN = REPOSITORY / "design" / "pixel.toml"
DEFAULT_WINDOW = REPOSITORY / "design" / "window.csv"
DEFAULT_FOLDER = REPOSITORY / "build" / "compare"

TARGETS = solve.TARGETS
RATIO_POINTS = (0.3, 0.6)
SHIFT_POINTS = solve.BINDING

# agreement rule, percent of the target ratio and points of decade shift
RATIO_LIMIT = 10.0
SHIFT_LIMIT = 5.0


class CompareError(Exception):
    pass


@dataclass
class Row:
    corner: str
    offset: float
    tool_vbi: float = None
    bare_vbi: float = None
    gates: dict = field(default_factory=dict)
    tool_shift: dict = field(default_factory=dict)
    bare_ratio: dict = field(default_factory=dict)
    bare_shift: dict = field(default_factory=dict)
    taken: dict = field(default_factory=dict)
    failures: list = field(default_factory=list)


# agreement rule

def ratio_error(measured, target):
    return 100.0 * (measured / target - 1.0)


def ratio_agrees(measured, target):
    return abs(ratio_error(measured, target)) <= RATIO_LIMIT


def shift_difference(tool, bare):
    return bare - tool


def shift_agrees(tool, bare):
    # a zero shift counts with the rises
    return abs(shift_difference(tool, bare)) <= SHIFT_LIMIT and (tool < 0) == (bare < 0)


def verdict(row):
    if row.failures:
        return "failed", list(row.failures)
    reasons = []
    for target in RATIO_POINTS:
        measured = row.bare_ratio[target]
        if not ratio_agrees(measured, target):
            reasons.append(f"ratio {measured:.4f} at the tool's {target} gate bias is "
                           f"{ratio_error(measured, target):+.1f}% off")
    for target in SHIFT_POINTS:
        tool, bare = row.tool_shift[target], row.bare_shift[target]
        if not shift_agrees(tool, bare):
            reasons.append(f"decade shift at {target} is {tool:+.1f}% in the tool and {bare:+.1f}% on the bare line")
    return ("pass" if not reasons else "miss"), reasons


# one corner

def tool_figures(row, data, design, offset):
    sizes = model.Sizes(design.pnp_cell, design.pnp_count, design.link_w, design.link_l, offset)
    try:
        line = model.CornerModel(data, row.corner).line(sizes)
    except ModelError as error:
        row.failures.append(f"tool: {error}")
        return
    row.tool_vbi = line.vbi
    for target in TARGETS:
        try:
            gate = line.gate_for_ratio(target)
        except ModelError as error:
            row.gates[target] = None
            row.failures.append(f"tool gate bias for {target}: {error}")
            continue
        row.gates[target] = gate
        if gate is None:
            if target in RATIO_POINTS or target in SHIFT_POINTS:
                row.failures.append(f"tool: ratio {target} is not reached at {model.GATE_MAX} V")
            continue
        try:
            row.tool_shift[target] = line.decade_shift(gate, target)
        except ModelError as error:
            row.failures.append(f"tool decade shift at {target}: {error}")


def bare_figures(row, design, corner, offset, folder):
    try:
        reference = bareline.replica_base(design, corner, bareline.REFERENCE_CURRENT, folder / "replica")
    except (BarelineError, ngspice.NgspiceError) as error:
        row.failures.append(f"bare line replica base: {error}")
        return
    row.bare_vbi = reference - offset

    for target in SHIFT_POINTS:
        gate = row.gates.get(target)
        if gate is None:
            continue
        try:
            result = bareline.decade(design, corner, row.bare_vbi, gate, folder / tag(target),
                                     base=reference)
        except (BarelineError, ngspice.NgspiceError) as error:
            row.failures.append(f"bare line decade at {target}: {error}")
            continue
        row.bare_shift[target] = result.shift(target)
        row.taken[target] = result.vg
        if target in RATIO_POINTS:
            row.bare_ratio[target] = result.bright

    for target in RATIO_POINTS:
        gate = row.gates.get(target)
        if gate is None or target in row.bare_ratio:
            continue
        try:
            result = bareline.walk(design, corner, row.bare_vbi, gate, folder / f"{tag(target)}_ratio",
                                   base=reference)
        except (BarelineError, ngspice.NgspiceError) as error:
            row.failures.append(f"bare line ratio at {target}: {error}")
            continue
        row.bare_ratio[target] = result.ratio
        row.taken[target] = result.vg


def compare_corner(design, corner, offset, characterisation, folder):
    row = Row(corner=corner.name, offset=offset)
    try:
        data = kit.load(characterisation)
    except CharacterisationError as error:
        row.failures.append(str(error))
        return row
    tool_figures(row, data, design, offset)
    bare_figures(row, design, corner, offset, Path(folder))
    return row


def crashed(corner, offset, error):
    row = Row(corner=corner.name, offset=offset)
    row.failures.append(f"the worker stopped with {type(error).__name__}: {error}")
    return row


def run_corners(design, selected, offsets, characterisation, folder, workers):
    if workers == 1:
        rows = []
        for corner in selected:
            try:
                rows.append(compare_corner(design, corner, offsets[corner.name], characterisation,
                                           folder / corner.name))
            except Exception as error:
                rows.append(crashed(corner, offsets[corner.name], error))
        return rows

    with ProcessPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(compare_corner, design, corner, offsets[corner.name], characterisation,
                               folder / corner.name) for corner in selected]
        rows = []
        for corner, future in zip(selected, futures):
            try:
                rows.append(future.result())
            except Exception as error:
                rows.append(crashed(corner, offsets[corner.name], error))
    return rows


# offsets

def window_offsets(path, names):
    path = Path(path)
    try:
        lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    except FileNotFoundError:
        raise CompareError(f"{path}: window table not found, give --offset") from None
    offsets = {}
    try:
        for entry in csv.DictReader(lines):
            offsets[entry["corner"]] = float(entry["offset_v"])
    except (KeyError, TypeError, ValueError) as error:
        raise CompareError(f"{path}: no readable corner and offset_v columns ({error})") from None
    missing = [name for name in names if name not in offsets]
    if missing:
        raise CompareError(f"{path}: no offset_v for {', '.join(missing)}")
    return {name: offsets[name] for name in names}


# output

def figure(value, digits, signed=False):
    if value is None or not math.isfinite(value):
        return "none"
    return f"{value:+.{digits}f}" if signed else f"{value:.{digits}f}"


def tag(target):
    return f"r{100 * target:02.0f}"


CSV_COLUMNS = (["corner", "result", "offset_v", "tool_vbi_v", "bare_vbi_v"]
               + [f"vg_{tag(target)}_v" for target in TARGETS]
               + ["tool_shift_r15_pct"]
               + [name for target in RATIO_POINTS
                  for name in (f"bare_ratio_{tag(target)}", f"ratio_error_{tag(target)}_pct")]
               + [name for target in SHIFT_POINTS
                  for name in (f"tool_shift_{tag(target)}_pct", f"bare_shift_{tag(target)}_pct",
                               f"shift_difference_{tag(target)}_pt")]
               + ["bare_vg_moved_uv", "reason"])


def measured(row, target):
    value = row.bare_ratio.get(target)
    return value, None if value is None else ratio_error(value, target)


def shifts(row, target):
    tool, bare = row.tool_shift.get(target), row.bare_shift.get(target)
    return tool, bare, None if tool is None or bare is None else shift_difference(tool, bare)


def moved(row):
    return " ".join(f"{target}:{1e6 * (row.taken[target] - row.gates[target]):+.0f}"
                    for target in sorted(row.taken) if abs(row.taken[target] - row.gates[target]) > 1e-6)


def csv_row(row):
    result, reasons = verdict(row)
    cells = [row.corner, result, figure(row.offset, 4), figure(row.tool_vbi, 4), figure(row.bare_vbi, 4)]
    cells += [figure(row.gates.get(target), 4) for target in TARGETS]
    cells.append(figure(row.tool_shift.get(0.15), 1))
    for target in RATIO_POINTS:
        value, error = measured(row, target)
        cells += [figure(value, 4), figure(error, 1)]
    for target in SHIFT_POINTS:
        tool, bare, difference = shifts(row, target)
        cells += [figure(tool, 1), figure(bare, 1), figure(difference, 1)]
    cells += [moved(row), "; ".join(reasons)]
    return cells


def csv_text(rows, arguments):
    buffer = io.StringIO()
    buffer.write(f"# generated by {COMMAND} {shlex.join(arguments)}\n")
    writer = csv.writer(buffer, lineterminator="\n")
    writer.writerow(CSV_COLUMNS)
    writer.writerows(csv_row(row) for row in rows)
    return buffer.getvalue()


def cell(text, width):
    return f"{text:<{width}}"


def table_lines(rows):
    gate_width, ratio_width, shift_width = 7, 17, 23
    first = (cell("", 9) + cell("tool gate bias (V)", gate_width * len(TARGETS) + 2)
             + cell("bare-line ratio (error)", ratio_width * len(RATIO_POINTS) + 1)
             + "decade shift tool, bare (%) and difference (points)")
    second = (cell("corner", 9) + "".join(cell(f"{target:g}", gate_width) for target in TARGETS) + "  "
              + "".join(cell(f"at {target:g}", ratio_width) for target in RATIO_POINTS) + " "
              + "".join(cell(f"at {target:g}", shift_width) for target in SHIFT_POINTS) + "result")
    lines = [first, second]
    for row in rows:
        result, _ = verdict(row)
        text = cell(row.corner, 9) + "".join(cell(figure(row.gates.get(target), 4), gate_width) for target in TARGETS)
        text += "  "
        for target in RATIO_POINTS:
            value, error = measured(row, target)
            text += cell("none" if value is None else f"{value:.4f} ({error:+.1f}%)", ratio_width)
        text += " "
        for target in SHIFT_POINTS:
            tool, bare, difference = shifts(row, target)
            text += cell(f"{figure(tool, 1, True):>6} {figure(bare, 1, True):>6} {figure(difference, 1, True):>6}",
                         shift_width)
        lines.append(text + result)
    return lines


# command line

def workers_count(text):
    try:
        value = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"expected a whole number of workers, got {text!r}") from None
    if value < 1:
        raise argparse.ArgumentTypeError(f"expected one worker or more, got {value}")
    return value


def parser():
    top = argparse.ArgumentParser(prog=COMMAND, description="the sizing tool against the bare line in ngspice")
    top.add_argument("design", nargs="?", type=Path, default=DEFAULT_DESIGN, help="design file")
    top.add_argument("--offset", type=float, help="VBI below the replica base at 20 nA in volts, "
                                                  "otherwise offset_v of each corner in --window")
    top.add_argument("--window", type=Path, default=DEFAULT_WINDOW, help="window table")
    top.add_argument("--corner", action="append", help="corner name, repeatable, every corner by default")
    top.add_argument("--characterisation", type=Path, default=kit.CHARACTERISATION)
    top.add_argument("--folder", type=Path, default=DEFAULT_FOLDER, help="run folder, one subfolder per corner")
    top.add_argument("--workers", type=workers_count, default=4)
    top.add_argument("--csv", type=Path, help="write the table here")
    return top


def main(arguments):
    options = parser().parse_args(arguments)
    started = time.time()
    design = design_file.load(options.design)
    kit.load(options.characterisation)
    available = corners.load()
    names = options.corner or [corner.name for corner in available]
    unknown = [name for name in names if name not in {corner.name for corner in available}]
    if unknown:
        raise CornerError(f"no corner named {', '.join(unknown)}")
    selected = [corner for corner in available if corner.name in names]
    if options.offset is not None:
        if not math.isfinite(options.offset):
            raise CompareError(f"offset must be a finite number of volts, got {options.offset}")
        offsets = {corner.name: options.offset for corner in selected}
    else:
        offsets = window_offsets(options.window, [corner.name for corner in selected])

    rows = run_corners(design, selected, offsets, options.characterisation, options.folder, options.workers)

    for line in table_lines(rows):
        print(line)
    misses = 0
    for row in rows:
        result, reasons = verdict(row)
        if result != "pass":
            misses += 1
            for reason in reasons:
                print(f"{row.corner}: {result}, {reason}")
    if options.csv is not None:
        options.csv.parent.mkdir(parents=True, exist_ok=True)
        options.csv.write_text(csv_text(rows, arguments))
        print(f"csv = {options.csv}")
    print(f"compare_s = {time.time() - started:.0f}")
    print(f"misses = {misses} of {len(rows)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (CompareError, DesignError, CornerError, CharacterisationError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
