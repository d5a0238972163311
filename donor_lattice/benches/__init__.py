"""The Python side of the benches, one module a bench: post scripts, hand checks and command lines."""

import math
import os
import re
import tomllib
from pathlib import Path

import numpy as np
from spicelib import RawRead, RawWrite, Trace

from donor_lattice import design as design_file
from donor_lattice import ngspice
from donor_lattice.design import REPOSITORY, DesignError
from donor_lattice.generators import line as line_generator

CONFIG = REPOSITORY / "signoff" / "retina_line.toml"
PIXEL_DESIGN = REPOSITORY / "design" / "pixel.toml"
LINE_PIXELS = 16
READ_PIXEL = 7
STIMULUS = 20e-9


def read_deck(path, error):
    """The text of a bench deck whose first line is a title; a missing deck or title raises error."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise error(f"{path}: bench deck not found") from None
    title = text.partition("\n")[0]
    if not title.strip() or title.lstrip()[0] in ".*+":
        raise error(f"{path}: the first line must be a title, got '{title}'")
    return text


def environment(name, error):
    """A variable of signoff's environment for a [[bench]] command; a missing one raises error."""
    value = os.environ.get(name)
    if not value:
        raise error(f"{name} is not set; the run command is for signoff's [[bench]] entry")
    return value


def relative(path):
    """path inside the repository as it is named in generated files, or as given outside it."""
    try:
        return Path(path).resolve().relative_to(REPOSITORY).as_posix()
    except ValueError:
        return Path(path).as_posix()


def number(value):
    return f"{value:.12g}"


def active_line_deck(netlist, kit_library, corner, line, gate=None):
    """The extracted line active with pixel 7 lit and read, the gate line at gate (default the supply)."""
    gate = corner.vdd if gate is None else gate
    selects = "\n".join(
        f"vsel{index} SEL_B{index} 0 {0 if index == READ_PIXEL else number(corner.vdd)}\n"
        f"vdsel{index} DSEL_B{index} 0 {number(corner.vdd) if index == READ_PIXEL else 0}"
        for index in range(LINE_PIXELS))
    light = f"ipi{READ_PIXEL} PI{READ_PIXEL} VSS {number(STIMULUS)}\nips{READ_PIXEL} PS{READ_PIXEL} VSS {number(STIMULUS)}"
    ports = " ".join(line_generator.ports(line))
    return f"""* retina_line active, pixel 7 lit
{ngspice.header(kit_library, corner.process, corner.temp)}.option rshunt=1e14
.include {netlist}
vvdd33 VDD33 0 {number(corner.vdd)}
vvss VSS 0 0
vpd PD 0 0
vrow ROW_B 0 0
vvg VG 0 {number(gate)}
iiref IREF VSS {number(STIMULUS)}
viso ISO 0 {number(corner.vdd)}
vsmo SMO 0 {number(corner.vdd)}
{selects}
{light}
xdut {ports} retina_line
"""


def spice_options(error, path=CONFIG):
    """signoff's [spice] options from the configuration; a missing or empty entry raises error."""
    try:
        table = tomllib.loads(Path(path).read_text())
    except (FileNotFoundError, tomllib.TOMLDecodeError) as problem:
        raise error(f"{path}: cannot read the signoff configuration ({problem})") from None
    options = table.get("spice", {}).get("options")
    if not isinstance(options, str) or not options.strip():
        raise error(f"{path}: no [spice] options")
    return options


def check_header(corner, folder, error, design=PIXEL_DESIGN):
    """The header that signoff writes, with the kit's combined library in place of its includes."""
    try:
        library = design_file.load(design).kit_library
    except DesignError as problem:
        raise error(str(problem)) from None
    text = (f"* {corner.name}\n.lib {library} {corner.process}\n"
            f".option {spice_options(error)}\n.temp {corner.temp:g}\n.param vdd={corner.vdd:g}\n")
    path = Path(folder) / "header.spice"
    path.write_text(text)
    return path


# operating point of the line with the body_bias cell

# the divider string of the body_bias cell has false solutions hundreds of volts up, where the
# resistors' voltage coefficients turn negative, and its reference has a state without current that
# only the start-up pulse leaves. gmin stepping on the line lands on both, so every DC bench first
# wakes its own circuit from power-down in a transient and sets every node to where it ends. Node names
# are not relied on, because a netlist extracted from a patched layout names none of the cell's nets
WAKE_EDGE = 5e-6
WAKE_LENGTH = 60e-6
WAKE_STEP = 0.2e-6
WAKE_LIMIT = 0.5

# only the wake-up's last microsecond is written: spicelib took 4.4 GB to read every node of the whole
# 60 us, and signoff's parallel benches then ran out of memory (profile killed with -9 at two corners).
# The step limit is given, because ngspice otherwise limits the step to a fiftieth of the kept time
WAKE_KEPT = 1e-6


def woken(circuit, source, net, vdd, error):
    """circuit with the line 'source net 0 0' replaced by a source that holds net at vdd until WAKE_EDGE
    and then falls, the line appearing exactly once."""
    held = re.compile(rf"^{re.escape(source)} {re.escape(net)} 0 0$", re.MULTILINE)
    if len(held.findall(circuit)) != 1:
        raise error(f"the deck must hold {net} with '{source} {net} 0 0' exactly once")
    level = vdd if isinstance(vdd, str) else number(vdd)
    edge = f"pwl(0 {level} {number(WAKE_EDGE)} {level} {number(WAKE_EDGE + 10e-9)} 0)"
    return held.sub(f"{source} {net} 0 {edge}", circuit)


def wake_end(circuit, folder, error, setting=()):
    """Every node voltage at the end of a wake-up transient of circuit, which must wake itself (a source
    with a falling edge at WAKE_EDGE), after the control lines of setting."""
    tran = f"tran {number(WAKE_STEP)} {number(WAKE_LENGTH)} {number(WAKE_LENGTH - WAKE_KEPT)} {number(WAKE_STEP)} uic"
    control = [".control", "set num_threads=1", *setting, tran, "write wake.raw all", "quit", ".endc", ".end"]
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "wake.raw").unlink(missing_ok=True)
    try:
        ngspice.run(circuit.rstrip() + "\n" + "\n".join(control), folder, "wake")
        raw = RawRead(str(folder / "wake.raw"), verbose=False)
        values = {}
        for name in raw.get_trace_names():
            key = name.lower()
            if key.startswith("v(") and "#" not in key:
                values[key[2:-1]] = float(np.real(raw.get_wave(name))[-1])
    except ngspice.NgspiceError as problem:
        raise error(f"wake-up before the operating point: {problem}") from None
    except Exception as problem:
        raise error(f"cannot read {folder / 'wake.raw'}: {problem}") from None
    if not values:
        raise error(f"{folder / 'wake.raw'} holds no node voltage")
    return values


def wake_nodes(circuit, netlist, vdd, folder, error, setting=()):
    """Every node voltage at the end of a wake-up of circuit, a bench's deck before its control block with
    PD held by 'vpd PD 0 0', after the control lines of setting (the light and gate of the case)."""
    path = Path(netlist)
    if not path.is_file():
        raise error(f"{path}: line netlist not found")
    values = wake_end(woken(circuit, "vpd", "PD", vdd, error), folder, error, setting)
    for net in ("xdut.vbi", "iref"):
        if net not in values or not math.isfinite(values[net]):
            raise error(f"the wake-up wrote no {net}")
    below = values["iref"] - values["xdut.vbi"]
    if not 0 < below < WAKE_LIMIT:
        raise error(f"after the wake-up VBI sits {1e3 * below:.1f} mV below the replica base, outside 0 to "
                    f"{1e3 * WAKE_LIMIT:g} mV, so the cell did not start")
    return values


def nodeset_line(values):
    return ".nodeset " + "\n+ ".join(f"v({net})={value:.6g}" for net, value in values.items())


def settled_nodeset(circuit, netlist, vdd, folder, error, setting=()):
    """A .nodeset line of every node at the end of a wake-up of circuit (see wake_nodes)."""
    return nodeset_line(wake_nodes(circuit, netlist, vdd, folder, error, setting))


def solve_at(circuit, setup_text, setup, place, state, written, raw, error, vdd="{vdd}"):
    """One operating point of circuit after the control lines of state, set to every node of a wake-up
    in that state, written to raw. setup_text is the bench's include, named setup in the circuit,
    whose own nodeset is replaced."""
    base = setup_text.split("\n.nodeset", 1)[0].rstrip("\n") + "\n"
    place = Path(place)
    place.mkdir(parents=True, exist_ok=True)
    (place / setup).write_text(base)
    nodes = wake_nodes(circuit, netlist_of(base, error), vdd, place, error, state)
    (place / setup).write_text(base + nodeset_line(nodes) + "\n")
    control = [".control", "set num_threads=1", *state, "op", f"write {Path(raw).resolve()} {written}", f"print {written}",
               "quit", ".endc", ".end"]
    try:
        ngspice.run(circuit.rstrip() + "\n" + "\n".join(control), place, "again")
    except ngspice.NgspiceError as problem:
        raise error(f"{raw}: the operating point solved again failed: {problem}") from None

# the isolated base of a pixel with no photocurrent

def dark_deck(header):
    lines = ["dark isolated base, fifteen phototransistors with the emitter on the supply", f".include {header}",
             "ve e 0 {vdd}"]
    lines += [f"xq{index} 0 base e sky130_fd_pr__pnp_05v5_W3p40L3p40" for index in range(15)]
    return "\n".join(lines) + "\n"


def dark_level(header, folder, error):
    """The isolated base with no photocurrent, from an operating point of a bare pixel's fifteen devices."""
    try:
        value = ngspice.operating_point(dark_deck(header), {"dark": "v(base)"}, Path(folder) / "dark")["dark"]
    except ngspice.NgspiceError as problem:
        raise error(f"the dark level failed: {problem}") from None
    if not 2.5 < value < 3.3:
        raise error(f"the dark base sits at {value:.4f} V, outside 2.5 to 3.3 V")
    return value


# points of a DC sweep that gmin stepping left on a false operating point of the body_bias cell, each
# solved again from the bench's nodeset; the sweep's next point is found again by continuation, so the
# false ones stand alone

SWEEP_TRACES = ("point", "column", "vg", "viso", "vsmo", "xdut.vbi", "iref")
SWEEP_VECTORS = "v(point) v(column) v(vg) i(viso) i(vsmo) v(xdut.vbi) v(iref)"
BODY_BELOW_LIMIT = 0.5


def false_points(waves, limit=BODY_BELOW_LIMIT):
    """Indices at which VBI is not between 0 and limit below the replica base."""
    below = np.asarray(waves["iref"], dtype=float) - np.asarray(waves["xdut.vbi"], dtype=float)
    return [int(index) for index in np.nonzero(~((below > 0) & (below < limit)))[0]]


def repair_sweep(path, circuit, folder, setting, error, setup, vdd="{vdd}"):
    """Solve the false points of the sweep written to path once more, each as an operating point of circuit
    set to every node of a wake-up at that point, with the control lines of setting and the point's own
    point and column, and write the sweep back. setup names the include of the circuit in folder, whose
    nodeset is replaced. Returns the number of points solved again; a point that stays false fails."""
    path = Path(path)
    folder = Path(folder)
    try:
        waves = {name: np.real(wave).ravel().astype(float) for name, wave in ngspice.read(path, SWEEP_TRACES).items()}
    except ngspice.NgspiceError as problem:
        raise error(str(problem)) from None
    bad = false_points(waves)
    if not bad:
        return 0
    for order, index in enumerate(bad):
        state = [*setting, f"alter vpoint dc={waves['point'][index]:.0f}", f"alter vcolumn dc={waves['column'][index]:.0f}"]
        place = folder / f"{path.stem}_again{order}"
        solve_at(circuit, (folder / setup).read_text(), setup, place, state, SWEEP_VECTORS, place / "again.raw", error)
        try:
            found = ngspice.read(place / "again.raw", SWEEP_TRACES)
        except ngspice.NgspiceError as problem:
            raise error(f"{path}: the point solved again failed: {problem}") from None
        for name in SWEEP_TRACES:
            waves[name][index] = float(np.real(found[name]).ravel()[0])
    still = false_points(waves)
    if still:
        raise error(f"{path}: point {waves['point'][still[0]]:g} column {waves['column'][still[0]]:g} stays on a "
                    "false operating point of the body_bias cell when solved again")
    raw = RawWrite(plot_name="Transient Analysis", fastacces=False)
    raw.add_trace(Trace("time", np.arange(waves["point"].size, dtype=np.float64)))
    for name, vector in zip(SWEEP_TRACES, SWEEP_VECTORS.split()):
        raw.add_trace(Trace(vector, waves[name]))
    raw.save(str(path))
    return len(bad)


def netlist_of(setup_text, error):
    """The line netlist that a bench's setup include names: the second include, after the header."""
    found = re.findall(r"^\.include (.+)$", setup_text, re.MULTILINE)
    if len(found) < 2:
        raise error("the setup include names no line netlist")
    return found[1].strip()
