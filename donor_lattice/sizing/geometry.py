import math
import re
from pathlib import Path

from donor_lattice.design import REPOSITORY

LAYOUT = REPOSITORY / "layout" / "retina_pixel.tcl"

# drawing constants of layout/retina_pixel.tcl, TCL_NAMES gives their names there
PITCH = 39.5
SD_STRIPE = 0.29
GUARD_SIDE = 1.0
GUARD_ENDS = 2.58
HOLE_MARGIN = 0.9
DEEP_NWELL_MARGIN = 1.1
NWELL_MARGIN = 0.5
FINGER_GRID = 0.01
RAIL_GAP = 2.0
RAIL_STEP = 1.5
RAILS = 10
SWITCH_GAP = 4.0
ARRAY_GAP = 5.0
PNP_PITCH = 6.44
PNP_SIZE = 6.7
COLUMNS = 5
LEAST_FINGER_WIDTH = 2.5

TCL_NAMES = {
    "pitch": PITCH,
    "sd_stripe": SD_STRIPE,
    "guard_side": GUARD_SIDE,
    "guard_ends": GUARD_ENDS,
    "hole_margin": HOLE_MARGIN,
    "dnw_margin": DEEP_NWELL_MARGIN,
    "nwell_margin": NWELL_MARGIN,
    "finger_grid": FINGER_GRID,
    "rail_gap": RAIL_GAP,
    "rail_step": RAIL_STEP,
    "switch_gap": SWITCH_GAP,
    "array_gap": ARRAY_GAP,
    "pnp_pitch": PNP_PITCH,
    "pnp_size": PNP_SIZE,
    "columns": COLUMNS,
    "least_finger_w": LEAST_FINGER_WIDTH,
}

# sky130A deep n-well to deep n-well spacing, 6.3 um: rule dnwell.2 of
# $PDK_ROOT/sky130A/libs.tech/klayout/drc/sky130A_mr.drc, and
# "spacing dnwell dnwell 6300" (nm) in the drc section of
# $PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech
DEEP_NWELL_SPACING = 6.3

# centre spacing the layout keeps between m3 risers (riser_space). It is left
# out of TCL_NAMES because the layout_*.tcl cases have no such line, and a test
# of its own keeps the two in step.
RISER_SPACE = 0.8

# every column needs a second row, which carries the base bar of its half
LEAST_PNP_COUNT = 2 * COLUMNS

# lengths are compared on a 0.1 nm scale to absorb float noise
TOLERANCE = 1e-4


class GeometryError(Exception):
    pass


# link

def finger_pitch(length):
    return length + SD_STRIPE


def finger_width(total_width, fingers):
    return math.floor(total_width / fingers / FINGER_GRID + 0.5) * FINGER_GRID


def junction(width, shared):
    """area in um2 and perimeter in um of one source or drain as the layout draws it: a stripe shared
    with the next finger in a link, or a stripe of its own in a single device."""
    if shared:
        return width * SD_STRIPE / 2, width + SD_STRIPE
    return width * SD_STRIPE, 2 * (width + SD_STRIPE)


def deep_nwell_width(length, fingers):
    return fingers * finger_pitch(length) + 2 * (GUARD_SIDE + HOLE_MARGIN + DEEP_NWELL_MARGIN)


def deep_nwell_gap(length, fingers):
    return PITCH - deep_nwell_width(length, fingers)


def check_length(length):
    if isinstance(length, bool) or not isinstance(length, (int, float)) or not length > 0:
        raise GeometryError(f"the link length must be a positive number, got {length!r}")


def gate_riser_index(length, fingers):
    pitch = finger_pitch(length)
    drain = (fingers if fingers % 2 else fingers - 1) * pitch
    for index in range(fingers):
        gate = (index + 0.5) * pitch
        if min(gate, abs(drain - gate)) > RISER_SPACE - TOLERANCE:
            return index
    raise GeometryError(f"no gate of {fingers} fingers of L = {length:g} um clears the source and drain risers "
                        f"by {RISER_SPACE:g} um")


def largest_fingers(length):
    check_length(length)
    room = PITCH - DEEP_NWELL_SPACING - deep_nwell_width(length, 0)
    fingers = math.floor((room + TOLERANCE) / finger_pitch(length))
    if fingers < 1:
        raise GeometryError(f"no link finger of L = {length:g} um fits the {PITCH:g} um pitch")
    return fingers


def check_fingers(length, fingers):
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
        raise GeometryError(f"the finger count must be an integer of at least 1, got {fingers!r}")
    check_length(length)
    gap = deep_nwell_gap(length, fingers)
    if gap + TOLERANCE < DEEP_NWELL_SPACING:
        raise GeometryError(
            f"{fingers} fingers of L = {length:g} um make a deep n-well {deep_nwell_width(length, fingers):.3f} um wide, "
            f"which leaves {gap:.3f} um to the next pixel's at the {PITCH:g} um pitch, "
            f"less than the kit's {DEEP_NWELL_SPACING:g} um (at most {largest_fingers(length)} fingers fit)")
    gate_riser_index(length, fingers)


# pixel

def array_rows(pnp_count):
    if isinstance(pnp_count, bool) or not isinstance(pnp_count, int) or pnp_count < LEAST_PNP_COUNT:
        raise GeometryError(f"the phototransistor array needs at least {LEAST_PNP_COUNT} a side, got {pnp_count!r}")
    return 2 * math.ceil(pnp_count / COLUMNS)


def check_finger_width(total_width, fingers):
    width = finger_width(total_width, fingers)
    if width + TOLERANCE < LEAST_FINGER_WIDTH:
        raise GeometryError(f"{total_width:g} um of link in {fingers} fingers gives fingers of {width:.2f} um, "
                            f"shorter than the {LEAST_FINGER_WIDTH:g} um that the layout draws")
    return width


def link_height(design):
    ring = HOLE_MARGIN + DEEP_NWELL_MARGIN + NWELL_MARGIN
    return check_finger_width(design.link_w, design.link_fingers) + GUARD_ENDS + 2 * ring


def pixel_width(design):
    check_fingers(design.link_l, design.link_fingers)
    return PITCH


def pixel_height(design):
    check_fingers(design.link_l, design.link_fingers)
    rails = RAIL_GAP + (RAILS - 1) * RAIL_STEP
    array = (array_rows(design.pnp_count) - 1) * PNP_PITCH + PNP_SIZE
    return link_height(design) + rails + SWITCH_GAP + ARRAY_GAP + array


# layout script

SET_LINE = re.compile(r"set\s+(\w+)\s+(.*?)\s*$")
RAIL_NAMES = re.compile(r"set\s+rail_names\s+\{([^}]*)\}\s*$")


def read_tcl(path=LAYOUT):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise GeometryError(f"{path}: layout script not found") from None
    except OSError as error:
        raise GeometryError(f"{path}: cannot read layout script ({error.strerror})") from None

    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        rails = RAIL_NAMES.match(line)
        if rails:
            found["rail_names"] = (len(rails.group(1).split()), number)
            continue
        match = SET_LINE.match(line)
        if not match or match.group(1) not in TCL_NAMES:
            continue
        name, value = match.groups()
        if name in found:
            raise GeometryError(f"{path}:{number}: {name} is set again (first on line {found[name][1]})")
        try:
            found[name] = (float(value), number)
        except ValueError:
            raise GeometryError(f"{path}:{number}: set {name} must be a plain number, got '{value}'") from None

    missing = [name for name in [*TCL_NAMES, "rail_names"] if name not in found]
    if missing:
        raise GeometryError(f"{path}: no top-level set line for {', '.join(missing)}")
    return {name: value for name, (value, _) in found.items()}


def check_tcl(path=LAYOUT):
    found = read_tcl(path)
    expected = dict(TCL_NAMES, rail_names=RAILS)
    drift = [f"{name} is {found[name]:g} there and {value:g} here"
             for name, value in expected.items() if abs(found[name] - value) > 1e-9]
    if drift:
        raise GeometryError(f"{path} and donor_lattice/sizing/geometry.py disagree: {'; '.join(drift)}")
    return found
