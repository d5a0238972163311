import sys
from dataclasses import dataclass
from pathlib import Path

from donor_lattice.design import REPOSITORY, DesignError, read_count, read_key, read_length, read_name, read_table

CELL = "body_bias"
INPUTS = 16

# role, kind, size, drain, gate, source and body. a role with {k} in a net is
# repeated for every input k
WIRING = (
    # enable, the row gate inverted
    ("enable_p", "pfet", "switch", "ENABLE", "ROW_GATE", "VDD33", "VDD33"),
    ("enable_n", "nfet", "switch", "ENABLE", "ROW_GATE", "VSS", "VSS"),

    # discharge waits for the body line: a slow falling copy of enable, then
    # discharge = row gate and not the slow copy, released at once at wake-up
    ("delay_p", "pfet", "switch", "SLOW", "ROW_GATE", "VDD33", "VDD33"),
    ("delay_n", "nfet", "delay", "SLOW", "ROW_GATE", "VSS", "VSS"),
    ("delay_cap", "nfet", "delay_cap", "VSS", "SLOW", "VSS", "VSS"),
    ("discharge_p1", "pfet", "switch", "DISCHARGE_MID", "ENABLE", "VDD33", "VDD33"),
    ("discharge_p2", "pfet", "switch", "DISCHARGE", "SLOW", "DISCHARGE_MID", "VDD33"),
    ("discharge_n1", "nfet", "switch", "DISCHARGE", "ENABLE", "VSS", "VSS"),
    ("discharge_n2", "nfet", "switch", "DISCHARGE", "SLOW", "VSS", "VSS"),

    # constant-gm reference, I = n Vt ln(4) / R, off with the row gate
    ("reference_diode", "nfet", "unit", "NB", "NB", "VSS", "VSS"),
    ("reference_wide", "nfet", "reference_wide", "PBB", "NB", "RS", "VSS"),
    ("reference_mirror_p1", "pfet", "reference_mirror", "PBB", "PBB", "VDD33", "VDD33"),
    ("reference_mirror_p2", "pfet", "reference_mirror", "NB", "PBB", "VDD33", "VDD33"),
    ("reference_off_n", "nfet", "switch", "NB", "ROW_GATE", "VSS", "VSS"),
    ("reference_off_p", "pfet", "switch", "PBB", "ENABLE", "VDD33", "VDD33"),

    # start-up: for a few microseconds after enable, pull the mirror gate down
    # until NB has risen
    ("late_p1", "pfet", "delay", "LATE_MID", "ROW_GATE", "VDD33", "VDD33"),
    ("late_p2", "pfet", "delay", "LATE", "ROW_GATE", "LATE_MID", "VDD33"),
    ("late_n", "nfet", "start_small", "LATE", "ROW_GATE", "VSS", "VSS"),
    ("late_cap", "nfet", "delay_cap", "VSS", "LATE", "VSS", "VSS"),
    ("start_p1", "pfet", "delay", "START_MID", "ROW_GATE", "VDD33", "VDD33"),
    ("start_p2", "pfet", "delay", "START", "LATE", "START_MID", "VDD33"),
    ("start_sense", "nfet", "start_sense", "START", "NB", "VSS", "VSS"),
    ("start_off", "nfet", "start_small", "START", "ROW_GATE", "VSS", "VSS"),
    ("start", "nfet", "delay", "PBB", "START", "VSS", "VSS"),

    # bias of the pmos sources
    ("pbias_n", "nfet", "unit", "PB", "NB", "VSS", "VSS"),
    ("pbias_p", "pfet", "pbias", "PB", "PB", "VDD33", "VDD33"),
    ("pbias_off", "pfet", "switch", "PB", "ENABLE", "VDD33", "VDD33"),

    # minimum of the isolated bases: each input has an amplifier whose follower
    # pulls MIN down to its base, and MIN rests at VDD33 in power-down
    ("pull_up", "pfet", "pull_up", "MIN", "PB", "VDD33", "VDD33"),
    ("precharge", "pfet", "switch", "MIN", "ENABLE", "VDD33", "VDD33"),
    ("limit", "nfet", "limit", "FL", "NB", "VSS", "VSS"),
    ("cell{k}_tail", "nfet", "cell_tail", "T{k}", "NB", "VSS", "VSS"),
    ("cell{k}_input", "nfet", "cell_input", "D{k}", "PI{k}", "T{k}", "VSS"),
    ("cell{k}_feedback", "nfet", "cell_input", "O{k}", "MIN", "T{k}", "VSS"),
    ("cell{k}_diode", "pfet", "cell_mirror", "D{k}", "D{k}", "DS{k}", "VDD33"),
    ("cell{k}_diode_top", "pfet", "cell_mirror", "DS{k}", "D{k}", "VDD33", "VDD33"),
    ("cell{k}_output", "pfet", "cell_mirror", "O{k}", "D{k}", "OS{k}", "VDD33"),
    ("cell{k}_output_top", "pfet", "cell_mirror", "OS{k}", "D{k}", "VDD33", "VDD33"),
    ("cell{k}_follower", "pfet", "cell_follower", "FL", "O{k}", "MIN", "MIN"),
    ("cell{k}_cap", "nfet", "cell_cap", "VSS", "O{k}", "VSS", "VSS"),
    ("cell{k}_hold", "pfet", "switch", "O{k}", "ENABLE", "VDD33", "VDD33"),

    # floor: MIN never falls below the replica base less the knee, whose
    # width ratio of 5 to 2 sets it
    ("floor_tail", "nfet", "floor_tail", "FLOOR_TAIL", "NB", "VSS", "VSS"),
    ("floor_replica", "nfet", "floor_replica", "FLOOR_OUT", "IREF", "FLOOR_TAIL", "VSS"),
    ("floor_input", "nfet", "floor_input", "FLOOR_DIODE", "MIN", "FLOOR_TAIL", "VSS"),
    ("floor_diode", "pfet", "floor_mirror", "FLOOR_DIODE", "FLOOR_DIODE", "VDD33", "VDD33"),
    ("floor_output", "pfet", "floor_mirror", "FLOOR_OUT", "FLOOR_DIODE", "VDD33", "VDD33"),
    ("floor_pull", "pfet", "floor_pull", "MIN", "FLOOR_OUT", "VDD33", "VDD33"),
    ("floor_hold", "pfet", "switch", "FLOOR_OUT", "ENABLE", "VDD33", "VDD33"),
    ("floor_cap", "nfet", "floor_cap", "VSS", "FLOOR_OUT", "VSS", "VSS"),

    # the divider's far end opens in power-down, so that MIN can rest high
    ("divider_switch", "pfet", "divider_switch", "MIN_TAP", "ROW_GATE", "MIN", "VDD33"),

    # follower: TAP = VR - c, with c set by the 20 to 8 width ratio of its inputs
    ("follower_tail", "nfet", "follower_tail", "FOLLOWER_TAIL", "NB", "VSS", "VSS"),
    ("follower_replica", "nfet", "follower_replica", "FOLLOWER_DIODE", "IREF", "FOLLOWER_TAIL", "VSS"),
    ("follower_input", "nfet", "follower_input", "VBI", "TAP", "FOLLOWER_TAIL", "VSS"),
    ("follower_diode", "pfet", "follower_mirror", "FOLLOWER_DIODE", "FOLLOWER_DIODE", "VDD33", "VDD33"),
    ("follower_output", "pfet", "follower_mirror", "VBI", "FOLLOWER_DIODE", "VDD33", "VDD33"),
    ("pull_down", "nfet", "pull_down", "VBI", "ROW_GATE", "VSS", "VSS"),

    # boost, lifts the body line to a threshold below the replica base at wake-up
    ("boost", "nfet", "boost", "BOOST", "IREF", "VBI", "VSS"),
    ("boost_switch", "pfet", "boost", "BOOST", "ROW_GATE", "VDD33", "VDD33"),

    # clamp, pulls the body line down once it comes within about 25 mV of the replica base
    ("clamp_tail", "nfet", "clamp_tail", "CLAMP_TAIL", "NB", "VSS", "VSS"),
    ("clamp_replica", "nfet", "clamp_replica", "CLAMP_DIODE", "IREF", "CLAMP_TAIL", "VSS"),
    ("clamp_input", "nfet", "clamp_input", "CLAMP_OUT", "VBI", "CLAMP_TAIL", "VSS"),
    ("clamp_diode", "pfet", "clamp_mirror", "CLAMP_DIODE", "CLAMP_DIODE", "VDD33", "VDD33"),
    ("clamp_output", "pfet", "clamp_mirror", "CLAMP_OUT", "CLAMP_DIODE", "VDD33", "VDD33"),
    ("clamp_hold", "pfet", "switch", "CLAMP_OUT", "ENABLE", "VDD33", "VDD33"),
    ("clamp", "pfet", "clamp", "VSS", "CLAMP_OUT", "VBI", "VBI"),
)

# resistor strings: role, the key of their unit count, first and last net.
# VBI - TAP - MIN_TAP is the divider whose ratio sets alpha
STRINGS = (
    ("divider_low", "divider_low", "VBI", "TAP"),
    ("divider_high", "divider_high", "TAP", "MIN_TAP"),
    ("reference_resistor", "reference", "RS", "VSS"),
)

# role, top plate and bottom plate
CAPACITORS = (
    ("feedforward", "TAP", "VBI"),
    ("floor", "FLOOR_OUT", "MIN"),
)

SIZES = tuple(dict.fromkeys(size for _, _, size, *_ in WIRING))


@dataclass(frozen=True)
class Size:
    w: float
    l: float
    count: int


@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    cell: str
    nets: tuple
    w: float = None
    l: float = None


@dataclass(frozen=True)
class BodyBias:
    inputs: int
    nfet: str
    pfet: str
    resistor: str
    resistor_l: float
    units: dict
    capacitor: str
    capacitors: dict
    sizes: dict
    source: Path

    @property
    def source_name(self):
        try:
            return self.source.resolve().relative_to(REPOSITORY).as_posix()
        except ValueError:
            return self.source.as_posix()


def port_names(inputs):
    return ("VDD33", "VSS", "ROW_GATE", "IREF", *(f"PI{k}" for k in range(inputs)), "VBI", "DISCHARGE")


def ports(cell):
    return port_names(cell.inputs)


def read_size(table, role, source):
    entry = read_key(table, "device", role, source)
    if not isinstance(entry, dict):
        raise DesignError(f"{source}: device.{role} must be a table of w_um, l_um and count, got {entry!r}")
    name = f"device.{role}"
    section = {name: entry}
    return Size(w=read_length(section, name, "w_um", source), l=read_length(section, name, "l_um", source),
                count=read_count(section, name, "count", source))


def read_plate(table, role, source):
    entry = read_key(table, "capacitor", role, source)
    if not isinstance(entry, dict):
        raise DesignError(f"{source}: capacitor.{role} must be a table of w_um, l_um and count, got {entry!r}")
    name = f"capacitor.{role}"
    section = {name: entry}
    return Size(w=read_length(section, name, "w_um", source), l=read_length(section, name, "l_um", source),
                count=read_count(section, name, "count", source))


def read_inputs(table, source):
    value = read_key(table, "cell", "inputs", source)
    if isinstance(value, bool) or not isinstance(value, int) or value != INPUTS:
        raise DesignError(f"{source}: cell.inputs must be {INPUTS}, got {value!r}")
    return INPUTS


def load(path):
    source = Path(path)
    table = read_table(source, "body_bias")
    return BodyBias(
        inputs=read_inputs(table, source),
        nfet=read_name(table, "mos", "nfet", source),
        pfet=read_name(table, "mos", "pfet", source),
        resistor=read_name(table, "resistor", "device", source),
        resistor_l=read_length(table, "resistor", "l_um", source),
        units={key: read_count(table, "resistor", key, source) for _, key, _, _ in STRINGS},
        capacitor=read_name(table, "capacitor", "device", source),
        capacitors={role: read_plate(table, role, source) for role, _, _ in CAPACITORS},
        sizes={role: read_size(table, role, source) for role in SIZES},
        source=source,
    )


def mos_devices(cell):
    kinds = {"nfet": cell.nfet, "pfet": cell.pfet}
    result = []
    for role, kind, size_key, *nets in WIRING:
        size = cell.sizes[size_key]
        for k in range(cell.inputs) if "{k}" in role else (None,):
            name = role.format(k=k) if k is not None else role
            terminals = tuple(net.format(k=k) for net in nets) if k is not None else tuple(nets)
            for number in range(size.count):
                result.append(Device(f"{name}_{number}", kind, kinds[kind], terminals, size.w, size.l))
    return result


def string_devices(cell):
    result = []
    for role, key, first, last in STRINGS:
        count = cell.units[key]
        nets = [first] + [f"{role.upper()}_{index}" for index in range(1, count)] + [last]
        for index in range(count):
            result.append(Device(f"{role}_{index}", "res", cell.resistor, (nets[index], nets[index + 1], "VSS"),
                                 None, cell.resistor_l))
    return result


def capacitor_devices(cell):
    result = []
    for role, top, bottom in CAPACITORS:
        size = cell.capacitors[role]
        for number in range(size.count):
            result.append(Device(f"{role}_mim_{number}", "mim", cell.capacitor, (top, bottom), size.w, size.l))
    return result


def devices(cell):
    return mos_devices(cell) + string_devices(cell) + capacitor_devices(cell)


def internal_nets(cell):
    port_set = set(ports(cell))
    seen = []
    for device in devices(cell):
        for net in device.nets:
            if net not in port_set and net not in seen:
                seen.append(net)
    return tuple(seen)


def main(arguments):
    if len(arguments) != 3 or arguments[0] != "plan":
        print("usage: python -m donor_lattice.body_bias plan BODY_BIAS.toml OUT.tcl", file=sys.stderr)
        return 2
    from donor_lattice import body_bias_layout

    body_bias_layout.write_plan(load(arguments[1]), arguments[2])
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except DesignError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
