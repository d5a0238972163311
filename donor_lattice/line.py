import sys
from dataclasses import dataclass
from pathlib import Path

from donor_lattice.design import REPOSITORY, DesignError, read_count, read_key, read_length, read_name, read_table

PIXELS = 16

# body-bias generator: role, kind, drain, gate and source. the body is the
# supply of its kind, and a role with a count above 1 is repeated
GENERATOR_WIRING = (
    # enable, the row gate inverted
    ("enable_p", "pfet", "ENABLE", "ROW_GATE", "VDD33"),
    ("enable_n", "nfet", "ENABLE", "ROW_GATE", "VSS"),

    # discharge waits for the body line: a slow falling copy of enable, then
    # discharge = row gate and not the slow copy, released at once at wake-up
    ("delay_p", "pfet", "SLOW", "ROW_GATE", "VDD33"),
    ("delay_n", "nfet", "SLOW", "ROW_GATE", "VSS"),
    ("delay_cap", "nfet", "VSS", "SLOW", "VSS"),
    ("discharge_p", "pfet", "DISCHARGE_MID", "ENABLE", "VDD33"),
    ("discharge_p", "pfet", "DISCHARGE", "SLOW", "DISCHARGE_MID"),
    ("discharge_n", "nfet", "DISCHARGE", "ENABLE", "VSS"),
    ("discharge_n", "nfet", "DISCHARGE", "SLOW", "VSS"),

    # bias, off with the row gate
    ("bias_p", "pfet", "NB", "ROW_GATE", "VDD33"),
    ("bias_n", "nfet", "NB", "NB", "VSS"),
    ("bias_off", "nfet", "NB", "ROW_GATE", "VSS"),

    # buffer, a follower whose wider body-side input sets the offset
    ("tail", "nfet", "TAIL", "NB", "VSS"),
    ("input_replica", "nfet", "MIRROR", "IREF", "TAIL"),
    ("input_body", "nfet", "VBI", "VBI", "TAIL"),
    ("mirror", "pfet", "MIRROR", "MIRROR", "VDD33"),
    ("mirror", "pfet", "VBI", "MIRROR", "VDD33"),
    ("pull_down", "nfet", "VBI", "ROW_GATE", "VSS"),

    # boost, a follower of the replica base that lifts the body line to
    # within a threshold of it while the bases charge, and stops there
    ("boost", "nfet", "BOOST", "IREF", "VBI"),
    ("boost_switch", "pfet", "BOOST", "ROW_GATE", "VDD33"),

    # clamp, pulls the body line down if it passes the replica base
    ("clamp_tail", "nfet", "CLAMP_TAIL", "NB", "VSS"),
    ("clamp_input", "nfet", "CLAMP_MIRROR", "IREF", "CLAMP_TAIL"),
    ("clamp_input", "nfet", "CLAMP_OUT", "VBI", "CLAMP_TAIL"),
    ("clamp_mirror", "pfet", "CLAMP_MIRROR", "CLAMP_MIRROR", "VDD33"),
    ("clamp_mirror", "pfet", "CLAMP_OUT", "CLAMP_MIRROR", "VDD33"),
    ("clamp_hold", "pfet", "CLAMP_OUT", "ENABLE", "VDD33"),
    ("clamp_stage_p", "pfet", "CLAMP_GATE", "CLAMP_OUT", "VDD33"),
    ("clamp_stage_n", "nfet", "CLAMP_GATE", "NB", "VSS"),
    ("clamp_off", "nfet", "CLAMP_GATE", "ROW_GATE", "VSS"),
    ("clamp", "nfet", "VBI", "CLAMP_GATE", "VSS"),
)
GENERATOR_ROLES = tuple(dict.fromkeys(role for role, *_ in GENERATOR_WIRING))
BODY = {"pfet": "VDD33", "nfet": "VSS"}


@dataclass(frozen=True)
class Size:
    w: float
    l: float
    count: int


@dataclass(frozen=True)
class Line:
    pixels: int
    power_device: str
    power_w: float
    power_l: float
    power_fingers: int
    gate_pfet: str
    gate_nfet: str
    gate_w: float
    gate_l: float
    generator: dict
    source: Path

    @property
    def source_name(self):
        try:
            return self.source.resolve().relative_to(REPOSITORY).as_posix()
        except ValueError:
            return self.source.as_posix()


def read_pixels(table, source):
    value = read_key(table, "line", "pixels", source)
    if isinstance(value, bool) or not isinstance(value, int) or value != PIXELS:
        raise DesignError(f"{source}: line.pixels must be {PIXELS}, got {value!r}")
    return PIXELS


def generator_devices(line):
    result = []
    used = {}
    for role, kind, drain, gate, source in GENERATOR_WIRING:
        size = line.generator[role]
        for _ in range(size.count):
            number = used.get(role, 0)
            used[role] = number + 1
            result.append((f"{role}{number}", kind, size.w, size.l, (drain, gate, source, BODY[kind])))
    return result


def read_size(table, role, source):
    entry = read_key(table, "generator", role, source)
    if not isinstance(entry, dict):
        raise DesignError(f"{source}: generator.{role} must be a table of w_um, l_um and count, got {entry!r}")
    section = {f"generator.{role}": entry}
    name = f"generator.{role}"
    return Size(w=read_length(section, name, "w_um", source), l=read_length(section, name, "l_um", source),
                count=read_count(section, name, "count", source))


def load(path):
    source = Path(path)
    table = read_table(source, "line")

    return Line(
        pixels=read_pixels(table, source),
        power_device=read_name(table, "power_switch", "device", source),
        power_w=read_length(table, "power_switch", "w_um", source),
        power_l=read_length(table, "power_switch", "l_um", source),
        power_fingers=read_count(table, "power_switch", "fingers", source),
        gate_pfet=read_name(table, "row_gate", "pfet", source),
        gate_nfet=read_name(table, "row_gate", "nfet", source),
        gate_w=read_length(table, "row_gate", "w_um", source),
        gate_l=read_length(table, "row_gate", "l_um", source),
        generator={role: read_size(table, role, source) for role in GENERATOR_ROLES},
        source=source,
    )


# tcl export

TCL_NAMES = {
    "pixels": "line_pixels",
    "power_device": "switch_device",
    "power_w": "switch_w",
    "power_l": "switch_l",
    "power_fingers": "switch_fingers",
    "gate_pfet": "gate_pfet",
    "gate_nfet": "gate_nfet",
    "gate_w": "gate_w",
    "gate_l": "gate_l",
}


def tcl_lines(line):
    lines = [f"# generated by donor_lattice.line from {line.source_name}"]
    for field, name in TCL_NAMES.items():
        lines.append(f"set {name} {getattr(line, field)}")
    lines.append("set generator_devices {")
    for name, kind, w, l, nets in generator_devices(line):
        lines.append(f"    {{{name} {kind} {w} {l} {' '.join(nets)}}}")
    lines.append("}")
    return lines


def write_tcl(line, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(tcl_lines(line)) + "\n")


def main(arguments):
    if len(arguments) != 3 or arguments[0] != "tcl":
        print("usage: python -m donor_lattice.line tcl LINE.toml OUT.tcl", file=sys.stderr)
        return 2
    write_tcl(load(arguments[1]), arguments[2])
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except DesignError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
