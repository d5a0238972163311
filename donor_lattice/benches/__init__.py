"""The Python side of the benches, one module a bench: post scripts, hand checks and command lines."""

import os
import tomllib
from pathlib import Path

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
