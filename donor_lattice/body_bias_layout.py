"""Placement and routing of the body_bias cell, written as Magic commands for layout/body_bias.tcl."""

import re
from dataclasses import dataclass, field
from pathlib import Path

from donor_lattice import body_bias as cell_file
from donor_lattice.design import DesignError

# the kit's device generators with guard 1 and full_metal 1, measured on their GDS
GUARD_HALF_W = {"nfet": 1.145, "pfet": 1.29}
GUARD_HALF_H = {"nfet": 1.295, "pfet": 1.485}
GUARD_BAR = {"nfet": 0.965, "pfet": 1.01}
GUARD_SIDE = 0.815
SD_OFFSET = 0.145
GATE_PAD = 0.40
RESISTOR_HALF_W = 0.95
RESISTOR_HALF_H = 7.105
RESISTOR_PAD = 5.25

GAP = 2.5
TRACK_PITCH = 1.0
TRACK_WIDTH = 0.5
CHANNEL_MARGIN = 1.5
RISER_CLEAR = 0.9
LINK_PITCH = 1.0
LINK_WIDTH = 0.4
VIA_PAD = 0.5
GRID = 0.005
TOP = 0.0

# port columns run left to right in this order, followed by PI0 to PI15
SIDE_PORTS = ("IREF", "ROW_GATE", "DISCHARGE", "VBI", "VDD33", "VSS")

# VBI takes the pull-down current at power-down entry, and VDD33 and VSS feed the cell
PORT_WIDTH = {"VBI": 1.0, "VDD33": 1.0, "VSS": 1.0}

# rows from the top; each row names the device roles it holds, in order
ROWS = (
    ("cell", range(0, 2)),
    ("cell", range(2, 4)),
    ("cell", range(4, 6)),
    ("cell", range(6, 8)),
    ("cell", range(8, 10)),
    ("cell", range(10, 12)),
    ("cell", range(12, 14)),
    ("cell", range(14, 16)),
    ("roles", ("follower_tail", "follower_replica", "follower_input", "follower_diode", "follower_output",
               "clamp_tail", "clamp_replica", "clamp_input", "clamp_diode", "clamp_output", "clamp_hold", "clamp")),
    ("roles", ("enable_p", "enable_n", "delay_p", "delay_n", "delay_cap", "discharge_p1", "discharge_p2",
               "discharge_n1", "discharge_n2", "reference_diode", "reference_wide", "reference_mirror_p1",
               "reference_mirror_p2", "reference_off_n", "reference_off_p", "late_p1", "late_p2", "late_n",
               "late_cap", "start_p1", "start_p2", "start_sense", "start_off", "start", "pbias_n", "pbias_p",
               "pbias_off", "precharge", "limit", "floor_tail", "floor_replica", "floor_input", "floor_diode",
               "floor_output", "floor_pull", "floor_hold", "floor_cap", "divider_switch", "pull_down", "boost",
               "boost_switch", "pull_up")),
    ("strings", ("divider_low", "divider_high", "reference_resistor")),
)


def snap(value):
    return round(round(value / GRID) * GRID, 3)


@dataclass
class Terminal:
    net: str
    x: float
    y: float
    side: str


@dataclass
class Placed:
    device: object
    x: float = 0.0
    half_w: float = 0.0
    half_h: float = 0.0
    terminals: list = field(default_factory=list)


def role_of(device):
    return device.name.rsplit("_", 1)[0]


def row_devices(cell):
    """Devices of each row, in placement order; every device is placed exactly once."""
    by_role = {}
    for device in cell_file.devices(cell):
        if device.kind == "mim":
            continue
        by_role.setdefault(role_of(device), []).append(device)
    strings = {}
    for device in cell_file.string_devices(cell):
        strings.setdefault(device.name.rsplit("_", 1)[0], []).append(device)

    rows = []
    used = set()
    for kind, members in ROWS:
        row = []
        if kind == "cell":
            for k in members:
                prefix = f"cell{k}_"
                for role in [r for r in by_role if r.startswith(prefix)]:
                    row += by_role[role]
                    used.add(role)
        elif kind == "roles":
            for role in members:
                if role not in by_role:
                    raise DesignError(f"layout: no device role {role}")
                row += by_role[role]
                used.add(role)
        else:
            for role in members:
                row += strings[role]
                used.add(role)
        rows.append(row)
    left = sorted(set(by_role) - used)
    if left:
        raise DesignError(f"layout: roles without a row: {' '.join(left)}")
    return rows


def footprint(device, sense, flip=False):
    """Half sizes and terminals of a device centred on 0, 0; sense 1 puts its band below."""
    placed = Placed(device)
    if device.kind == "res":
        placed.half_w, placed.half_h = RESISTOR_HALF_W, RESISTOR_HALF_H
        top, bottom = (device.nets[1], device.nets[0]) if flip else (device.nets[0], device.nets[1])
        placed.terminals = [Terminal(top, 0.0, RESISTOR_PAD, "gate" if sense > 0 else "band"),
                            Terminal(bottom, 0.0, -RESISTOR_PAD, "band" if sense > 0 else "gate")]
        return placed

    kind, w, l = device.kind, device.w, device.l
    drain, gate, source, body = device.nets
    placed.half_w = l / 2.0 + GUARD_HALF_W[kind]
    placed.half_h = w / 2.0 + GUARD_HALF_H[kind]
    # the vias of source and drain are staggered so that their metal3 pads keep apart
    offset = 0.3 if w >= 0.9 else 0.0
    placed.terminals = [
        Terminal(source, -(l / 2.0 + SD_OFFSET), -sense * offset, "band"),
        Terminal(drain, l / 2.0 + SD_OFFSET, sense * offset, "band"),
        Terminal(gate, 0.0, sense * (w / 2.0 + GATE_PAD), "gate"),
    ]
    if body != source:
        placed.terminals.append(Terminal(body, -(l / 2.0 + GUARD_SIDE), sense * (w / 2.0 + GUARD_BAR[kind]), "gate"))
    return placed


def clear(x, others):
    return all(abs(x - other) >= RISER_CLEAR for other in others)


def place_band_partner(devices, sense, blocked_band, blocked_gate):
    row = []
    cursor = 0.0
    flip = False
    previous = None
    for device in devices:
        # units of a string alternate, so that each joint lies at one end of two neighbours
        if device.kind == "res":
            flip = not flip if previous is not None and previous.kind == "res" and previous.nets[1] == device.nets[0] \
                else False
        placed = footprint(device, sense, flip)
        previous = device
        x = snap(cursor + placed.half_w)

        def fits(x):
            return all(clear(x + t.x, blocked_band if t.side == "band" else blocked_gate) for t in placed.terminals)

        while not fits(x):
            x = snap(x + 0.05)
        placed.x = x
        row.append(placed)
        cursor = x + placed.half_w + GAP
    return row


def risers(row, side):
    return [p.x + t.x for p in row for t in p.terminals if t.side == side]


def strap_joints(row, keep):
    """Joints of neighbouring resistor units become metal1 straps; a joint net that is
    wired elsewhere keeps one riser. Returns the straps as (x1, x2, y, net)."""
    straps = []
    for left, right in zip(row, row[1:]):
        if left.device.kind != "res" or right.device.kind != "res":
            continue
        for a in list(left.terminals):
            for b in list(right.terminals):
                if a.net == b.net and a.y == b.y:
                    straps.append((left.x + a.x, right.x + b.x, a.y, a.net))
                    right.terminals.remove(b)
                    if a.net not in keep:
                        left.terminals.remove(a)
    return straps


def place(cell):
    """Rows in pairs around a band: even rows have their band below, odd rows above."""
    rows_devices = row_devices(cell)
    rows = []
    for index, devices in enumerate(rows_devices):
        sense = 1 if index % 2 == 0 else -1
        if sense > 0:
            blocked_gate = risers(rows[-1], "gate") if rows else []
            rows.append(place_band_partner(devices, sense, [], blocked_gate))
        else:
            rows.append(place_band_partner(devices, sense, risers(rows[-1], "band"), []))

    keep = set(cell_file.ports(cell))
    for device in cell_file.mos_devices(cell) + cell_file.capacitor_devices(cell):
        keep.update(device.nets)
    for _, _, first, last in cell_file.STRINGS:
        keep.update((first, last))
    straps = [strap_joints(row, keep) for row in rows]
    return rows, straps


@dataclass
class Channel:
    name: str
    rows: list
    tracks: dict = field(default_factory=dict)
    count: int = 0
    top: float = 0.0


def channels_of(rows):
    """Gate channel above row 0, then band, gate channel, band ... ending in a gate channel."""
    result = [Channel("gate0", [0])]
    for index in range(0, len(rows), 2):
        result.append(Channel(f"band{index // 2}", [r for r in (index, index + 1) if r < len(rows)]))
        result.append(Channel(f"gate{index // 2 + 1}", [r for r in (index + 1, index + 2) if r < len(rows)]))
    return [channel for channel in result if channel.rows]


def channel_for(channels, row_index, side):
    prefix = "band" if side == "band" else "gate"
    sense = 1 if row_index % 2 == 0 else -1
    for channel in channels:
        if row_index in channel.rows and channel.name.startswith(prefix):
            return channel
    raise DesignError(f"layout: row {row_index} has no {side} channel")


def row_channels(channels, row_index):
    return {channel_for(channels, row_index, "gate").name, channel_for(channels, row_index, "band").name}


def crossings(row):
    """x at which a metal3 jumper may cross a row: the devices hold metal3 only at
    their risers, which the caller keeps clear of."""
    lo = min(p.x - p.half_w for p in row)
    hi = max(p.x + p.half_w for p in row)
    count = int((hi - lo) / 0.5)
    return [snap(lo + 0.5 * index) for index in range(count + 1)]


def port_order(ports):
    """Port columns from left to right: the side ports, then the inputs by index."""
    missing = [net for net in SIDE_PORTS if net not in ports]
    if missing:
        raise DesignError(f"layout: ports missing from the cell: {' '.join(missing)}")
    inputs = [net for net in ports if re.fullmatch(r"PI\d+", net)]
    stray = [net for net in ports if net not in SIDE_PORTS and net not in inputs]
    if stray:
        raise DesignError(f"layout: no column place for ports {' '.join(stray)}")
    return [*SIDE_PORTS, *sorted(inputs, key=lambda net: int(net[2:]))]


def column_width(net):
    return PORT_WIDTH.get(net, LINK_WIDTH)


def column_positions(nets, start):
    """Column centres at LINK_PITCH, widened so that a wide column keeps the same
    spacing to its neighbours' via pads."""
    result = {}
    previous = None
    for net in nets:
        if previous is None:
            x = start
        else:
            x = result[previous] + (max(column_width(previous), VIA_PAD) + max(column_width(net), VIA_PAD)) / 2.0 \
                + LINK_PITCH - VIA_PAD
        result[net] = snap(x)
        previous = net
    return result


def route(rows, channels, forced, ports):
    """Spans of every net in every channel, local jumpers across one row and the
    columns at the right edge for the nets that span more and for the ports."""
    spans = {}
    riser_x = {channel.name: [] for channel in channels}
    for row_index, row in enumerate(rows):
        for placed in row:
            for terminal in placed.terminals:
                channel = channel_for(channels, row_index, terminal.side)
                x = placed.x + terminal.x
                lo, hi = spans.get((channel.name, terminal.net), (x, x))
                spans[(channel.name, terminal.net)] = (min(lo, x), max(hi, x))
                riser_x[channel.name].append(x)

    where = {}
    for channel_name, net in spans:
        where.setdefault(net, []).append(channel_name)

    jumpers = {}
    free = {row_index: crossings(row) for row_index, row in enumerate(rows)}
    global_nets = []
    for net in sorted(where):
        names = set(where[net])
        if len(names) == 1 and net not in forced and net not in ports:
            continue
        row_index = next((r for r in range(len(rows)) if len(names) == 2 and row_channels(channels, r) == names), None)
        if row_index is None or net in forced or net in ports:
            global_nets.append(net)
            continue
        centre = sum(sum(spans[(name, net)]) / 2.0 for name in names) / len(names)
        for x in sorted(free[row_index], key=lambda x: abs(x - centre)):
            if all(clear(x, riser_x[name]) for name in names):
                jumpers[net] = (x, row_index)
                free[row_index].remove(x)
                for name in names:
                    riser_x[name].append(x)
                    lo, hi = spans[(name, net)]
                    spans[(name, net)] = (min(lo, x), max(hi, x))
                break
        else:
            global_nets.append(net)

    right = max(p.x + p.half_w for row in rows for p in row)
    columns = [net for net in global_nets if net not in ports] + [net for net in ports if net in where]
    link_x = column_positions(columns, right + 2.0)
    for (name, net), (lo, hi) in list(spans.items()):
        if net in link_x:
            spans[(name, net)] = (lo, max(hi, link_x[net]))

    for channel in channels:
        intervals = sorted((lo - 0.6, hi + 0.6, net) for (name, net), (lo, hi) in spans.items()
                           if name == channel.name)
        ends = []
        for lo, hi, net in intervals:
            for index, end in enumerate(ends):
                if end < lo - 0.3:
                    ends[index] = hi
                    channel.tracks[net] = (index, lo, hi)
                    break
            else:
                ends.append(hi)
                channel.tracks[net] = (len(ends) - 1, lo, hi)
        channel.count = len(ends)
    return link_x, jumpers


def layout_plan(cell):
    rows, straps = place(cell)
    channels = channels_of(rows)
    ports = port_order(cell_file.ports(cell))
    forced = {net for device in cell_file.capacitor_devices(cell) for net in device.nets}
    link_x, jumpers = route(rows, channels, forced, ports)
    for net in ports:
        if not net_channels(channels, net):
            raise DesignError(f"layout: port {net} has no track")
    heights = [max(p.half_h for p in row) * 2.0 for row in rows]

    # from the top down: gate0, row 0, band0, row 1, gate1, row 2 ...
    sequence = []
    for channel in channels:
        sequence.append(("channel", channel))
        if channel.name.startswith("gate"):
            below = 2 * int(channel.name[4:])
        else:
            below = 2 * int(channel.name[4:]) + 1
        if below < len(rows):
            sequence.append(("row", below))
    y = TOP
    row_y = {}
    for kind, item in sequence:
        if kind == "channel":
            item.top = snap(y - CHANNEL_MARGIN)
            y -= item.count * TRACK_PITCH + 2 * CHANNEL_MARGIN
        else:
            row_y[item] = snap(y - heights[item] / 2.0 - 0.5)
            y -= heights[item] + 1.0
    return rows, straps, channels, row_y, link_x, jumpers, y


def track_y(channel, net):
    return snap(channel.top - TRACK_PITCH * channel.tracks[net][0] - TRACK_WIDTH / 2.0)


def net_channels(channels, net):
    return [channel for channel in channels if net in channel.tracks]


def plan_lines(cell):
    rows, straps, channels, row_y, link_x, jumpers, bottom = layout_plan(cell)
    ports = cell_file.ports(cell)
    lines = [f"# generated by donor_lattice.body_bias_layout from {cell.source_name}"]

    # devices and their risers
    for row_index, row in enumerate(rows):
        sense = 1 if row_index % 2 == 0 else -1
        y0 = row_y[row_index]
        for placed in row:
            device = placed.device
            if device.kind == "res":
                lines.append(f"place_resistor {device.cell} x{device.name} {placed.x} {y0} {device.l}")
            else:
                tied = int(device.nets[3] == device.nets[2])
                lines.append(f"place_mos {device.cell} x{device.name} {placed.x} {y0} {device.w} {device.l}"
                             f" {sense} {tied}")
            for terminal in placed.terminals:
                channel = channel_for(channels, row_index, terminal.side)
                is_body = (device.kind != "res" and terminal.side == "gate" and terminal.x != 0.0)
                lines.append(f"riser {'body' if is_body else 'via'} {snap(placed.x + terminal.x)}"
                             f" {snap(y0 + terminal.y)} {track_y(channel, terminal.net)}")
        for x1, x2, y, net in straps[row_index]:
            lines.append(f"strap {snap(x1)} {snap(x2)} {snap(y0 + y)}")

    for channel in channels:
        for net, (index, lo, hi) in sorted(channel.tracks.items(), key=lambda item: item[1][0]):
            lines.append(f"track {snap(lo)} {snap(hi)} {track_y(channel, net)}")

    for net, (x, row_index) in jumpers.items():
        lines.append(f"link {x} {' '.join(str(track_y(c, net)) for c in net_channels(channels, net))}")
    for net, x in link_x.items():
        if net not in ports:
            lines.append(f"link {x} {' '.join(str(track_y(c, net)) for c in net_channels(channels, net))}")

    # port columns up to the top edge
    for net in port_order(ports):
        lines.append(f"port_column {link_x[net]} {column_width(net)} {TOP}"
                     f" {' '.join(str(track_y(c, net)) for c in net_channels(channels, net))}")

    # capacitors in a column below the rows, right of their nets' columns, each joined
    # to those columns at its own height. Columns further right end above the capacitors
    capacitor_nets = [net for device in cell_file.capacitor_devices(cell) for net in device.nets]
    for net in capacitor_nets:
        if net not in link_x:
            raise DesignError(f"layout: capacitor net {net} has no column at the right edge")
    x_cap = max(link_x[net] + column_width(net) / 2.0 for net in capacitor_nets) + 3.8
    y_cap = bottom - 8.0
    for device in cell_file.capacitor_devices(cell):
        top, low = device.nets
        half = device.w / 2.0 + 0.93
        xc = snap(x_cap + half)
        yc = snap(y_cap - device.l / 2.0 - 0.5)
        lines.append(f"place_mim {device.cell} x{device.name} {xc} {yc} {device.w} {device.l}"
                     f" {link_x[top]} {link_x[low]} {min(track_y(c, top) for c in net_channels(channels, top))}"
                     f" {min(track_y(c, low) for c in net_channels(channels, low))}")
        y_cap = yc - device.l / 2.0 - 8.0

    # pins on the top edge, numbered in the cell's port order
    for index, net in enumerate(ports, start=1):
        lines.append(f"port_pin {net} {link_x[net]} {TOP} {column_width(net)} {index}")
    return lines


def write_plan(cell, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(plan_lines(cell)) + "\n")
