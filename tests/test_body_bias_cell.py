import re
import subprocess
import sys
import tomllib
from collections import Counter

import pytest

from conftest import CASES, HDL21_PYTHON, REPOSITORY

from donor_lattice import body_bias as cell_file
from donor_lattice import body_bias_layout, design
from donor_lattice.design import DesignError
from donor_lattice.generators import body_bias

DESIGN = REPOSITORY / "design" / "body_bias.toml"
REFERENCE = CASES / "body_bias_reference.toml"
MAGICRC = design.pdk_root() / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"


def read_instances(text):
    instances = {}
    for line in text.splitlines():
        if not line.startswith("x"):
            continue
        words = line.split()
        positional = [word for word in words if "=" not in word]
        parameters = {key: float(value) for key, value in (word.split("=") for word in words if "=" in word)}
        instances[positional[0]] = (positional[-1], tuple(positional[1:-1]), parameters)
    return instances


def expected_sizes(table):
    expected = {}
    for role, kind, size, *_ in cell_file.WIRING:
        entry = table["device"][size]
        names = [role.format(k=k) for k in range(cell_file.INPUTS)] if "{k}" in role else [role]
        for name in names:
            for number in range(entry["count"]):
                expected[f"x{name}_{number}"] = (table["mos"][kind], {"w": entry["w_um"], "l": entry["l_um"]})
    for role, key, _, _ in cell_file.STRINGS:
        for index in range(table["resistor"][key]):
            expected[f"x{role}_{index}"] = (table["resistor"]["device"], {"l": table["resistor"]["l_um"]})
    for role, _, _ in cell_file.CAPACITORS:
        entry = table["capacitor"][role]
        for number in range(entry["count"]):
            expected[f"x{role}_mim_{number}"] = (table["capacitor"]["device"], {"w": entry["w_um"], "l": entry["l_um"]})
    return expected


@pytest.fixture(scope="module")
def cell():
    return cell_file.load(DESIGN)


@pytest.fixture(scope="module")
def netlist_text(pixel_netlist):
    path, _ = pixel_netlist
    return (path.parent / body_bias.FILE_NAME).read_text()


# netlist

def test_ports(netlist_text, cell):
    header = next(line for line in netlist_text.splitlines() if line.startswith(".subckt"))
    assert header.split()[1] == cell_file.CELL
    assert tuple(header.split()[2:]) == cell_file.ports(cell)


def test_devices_follow_the_toml(netlist_text, cell):
    instances = read_instances(netlist_text)
    expected = expected_sizes(tomllib.loads(DESIGN.read_text()))

    assert all(device.startswith("sky130_fd_pr__") for device, _, _ in instances.values())
    assert {name: (device, sizes) for name, (device, _, sizes) in instances.items()} == expected
    assert len(instances) == len(cell_file.devices(cell)) == 504


def test_no_multipliers(netlist_text):
    assert not re.search(r"\b(m|mf|nf|mult)\s*=", netlist_text, re.IGNORECASE)


def test_writers_agree():
    cell = cell_file.load(REFERENCE)
    if HDL21_PYTHON.exists():
        script = ("import sys; from donor_lattice import body_bias as cell_file; "
                  "from donor_lattice.generators import body_bias; "
                  "sys.stdout.write(body_bias.hdl21_netlist(cell_file.load(sys.argv[1])))")
        run = subprocess.run([str(HDL21_PYTHON), "-c", script, str(REFERENCE)], cwd=REPOSITORY,
                             capture_output=True, text=True, timeout=300)
        assert run.returncode == 0, run.stderr
        written = run.stdout
    else:
        written = (CASES / "hdl21" / body_bias.FILE_NAME).read_text()
    assert body_bias.plain_netlist(cell) == written


def test_no_dangling_net(netlist_text, cell):
    terminals = Counter(net for _, nets, _ in read_instances(netlist_text).values() for net in nets)
    internal = set(terminals) - set(cell_file.ports(cell))

    assert internal == set(cell_file.internal_nets(cell))
    assert {net: terminals[net] for net in internal if terminals[net] < 2} == {}


# toml

@pytest.mark.parametrize("case, message", [
    ("body_bias_garbled.toml", "not valid TOML"),
    ("body_bias_absent.toml", "body_bias file not found"),
    ("body_bias_missing_key.toml", r"missing key resistor\.reference"),
    ("body_bias_zero_width.toml", r"device\.cell_input\.w_um must be a positive number, got 0"),
    ("body_bias_inputs15.toml", r"cell\.inputs must be 16, got 15"),
])
def test_bad_toml(case, message):
    with pytest.raises(DesignError, match=message):
        cell_file.load(CASES / case)


# layout plan

def placements(path):
    return [line.split()[1:3] for line in path.read_text().splitlines() if line.startswith("place_")]


def test_plan_places_every_device_once(tmp_path, cell):
    path = tmp_path / "body_bias_plan.tcl"
    body_bias_layout.write_plan(cell, path)
    placed = placements(path)
    names = [name for _, name in placed]

    assert len(names) == len(set(names))
    assert {name: device for device, name in placed} == {f"x{device.name}": device.cell
                                                         for device in cell_file.devices(cell)}


def test_plan_command(tmp_path):
    path = tmp_path / "body_bias_plan.tcl"
    run = subprocess.run([sys.executable, "-m", "donor_lattice.body_bias", "plan", str(REFERENCE), str(path)],
                         cwd=REPOSITORY, capture_output=True, text=True, timeout=120)

    assert run.returncode == 0, run.stderr
    assert path.read_text().splitlines()[0].endswith("from tests/cases/body_bias_reference.toml")
    assert len(placements(path)) == len(cell_file.devices(cell_file.load(REFERENCE)))


@pytest.mark.parametrize("arguments", [
    [],
    ["plan", "body_bias.toml"],
    ["tcl", "body_bias.toml", "out.tcl"],
])
def test_plan_command_refuses_wrong_arguments(tmp_path, arguments):
    run = subprocess.run([sys.executable, "-m", "donor_lattice.body_bias", *arguments],
                         cwd=tmp_path, capture_output=True, text=True, timeout=60)

    assert run.returncode == 2
    assert run.stderr.startswith("usage: ")
    assert not (tmp_path / "out.tcl").exists()


# port columns

def plan_records(cell):
    records = {}
    for line in body_bias_layout.plan_lines(cell):
        words = line.split()
        records.setdefault(words[0], []).append(words[1:])
    return records


def port_columns(records):
    columns = {}
    for words in records["port_column"]:
        x, width, top, *ys = map(float, words)
        columns[x] = (width, top, min(ys))
    return columns


@pytest.fixture(scope="module")
def records(cell):
    return plan_records(cell)


def test_every_port_reaches_the_top_edge(records, cell):
    columns = port_columns(records)
    pins = {words[0]: (float(words[1]), float(words[2]), float(words[3]), int(words[4]))
            for words in records["port_pin"]}

    assert list(pins) == list(cell_file.ports(cell))
    assert [index for *_, index in pins.values()] == list(range(1, len(pins) + 1))
    assert len(columns) == len(pins)
    for net, (x, y, width, _) in pins.items():
        assert y == body_bias_layout.TOP
        assert columns[x][:2] == (width, body_bias_layout.TOP)
        assert columns[x][2] < y


def test_every_track_of_a_port_meets_its_column(cell):
    _, _, channels, _, link_x, _, _ = body_bias_layout.layout_plan(cell)
    records = plan_records(cell)
    joined = {float(words[0]): {float(y) for y in words[3:]} for words in records["port_column"]}

    for net in cell_file.ports(cell):
        tracks = body_bias_layout.net_channels(channels, net)
        assert tracks
        assert joined[link_x[net]] == {body_bias_layout.track_y(channel, net) for channel in tracks}
        assert all(channel.tracks[net][2] >= link_x[net] for channel in tracks)


def test_port_columns_in_order(records, cell):
    pins = sorted((float(words[1]), words[0]) for words in records["port_pin"])
    order = [net for _, net in pins]

    assert order == ["IREF", "ROW_GATE", "DISCHARGE", "VBI", "VDD33", "VSS", *(f"PI{k}" for k in range(16))]
    assert body_bias_layout.port_order(list(reversed(cell_file.ports(cell)))) == order


def test_supply_and_pull_down_columns_are_wide(records):
    widths = {words[0]: float(words[3]) for words in records["port_pin"]}

    assert {net: width for net, width in widths.items() if width >= 1.0} == {"VBI": 1.0, "VDD33": 1.0, "VSS": 1.0}
    assert all(width >= 0.4 for width in widths.values())


def test_right_edge_columns_keep_their_space(records):
    # metal3 of every column right of the rows, with its via pads
    rows_right = max(float(words[1]) for words in records["riser"])
    extents = sorted([(float(words[0]) - max(float(words[1]), 0.5) / 2.0,
                       float(words[0]) + max(float(words[1]), 0.5) / 2.0) for words in records["port_column"]]
                     + [(float(words[0]) - 0.25, float(words[0]) + 0.25) for words in records["link"]
                        if float(words[0]) > rows_right])
    gaps = [round(right[0] - left[1], 3) for left, right in zip(extents, extents[1:])]

    assert min(gaps) >= 0.3


def test_nothing_blocks_the_port_columns(records):
    columns = port_columns(records)
    left = min(x - width / 2.0 for x, (width, _, _) in columns.items())
    risers = [float(words[1]) for words in records["riser"]]
    others = [float(words[0]) for words in records["link"] if float(words[0]) < left]

    assert max(risers) + 0.25 + 0.3 <= left
    assert max(others) + 0.25 + 0.3 <= left


def test_columns_over_the_capacitors_stop_above_them(records):
    capacitors = [(float(words[2]) - float(words[4]) / 2.0 - 1.0, float(words[3]) + float(words[5]) / 2.0 + 1.0)
                  for words in records["place_mim"]]
    capacitor_left = min(x for x, _ in capacitors)
    capacitor_top = max(y for _, y in capacitors)
    over = {x: low for x, (width, _, low) in port_columns(records).items() if x + width / 2.0 > capacitor_left}

    assert len(over) == 16
    assert min(over.values()) > capacitor_top


def test_missing_port_fails_the_plan(monkeypatch, cell):
    ports = tuple(net for net in cell_file.ports(cell) if net != "DISCHARGE")
    monkeypatch.setattr(cell_file, "ports", lambda cell: ports)

    with pytest.raises(DesignError, match="ports missing from the cell: DISCHARGE"):
        body_bias_layout.plan_lines(cell)


def test_port_without_a_track_fails_the_plan(monkeypatch, cell):
    ports = (*cell_file.ports(cell), "PI16")
    monkeypatch.setattr(cell_file, "ports", lambda cell: ports)

    with pytest.raises(DesignError, match="port PI16 has no track"):
        body_bias_layout.plan_lines(cell)


def test_port_outside_the_column_order_fails_the_plan(monkeypatch, cell):
    ports = (*cell_file.ports(cell), "SPARE")
    monkeypatch.setattr(cell_file, "ports", lambda cell: ports)

    with pytest.raises(DesignError, match="no column place for ports SPARE"):
        body_bias_layout.plan_lines(cell)


def read_frame(path):
    pins = {}
    bbox = None
    for line in path.read_text().splitlines():
        if match := re.fullmatch(r"set bias_pin\((\w+)\) \{(\S+) (\S+) (\S+)\}", line):
            pins[match.group(1)] = tuple(float(value) for value in match.group(2, 3, 4))
        elif match := re.fullmatch(r"set bias_bbox \{(\S+) (\S+) (\S+) (\S+)\}", line):
            bbox = tuple(float(value) for value in match.groups())
        elif not line.startswith("#"):
            raise AssertionError(f"frame line not understood: {line}")
    return pins, bbox


def test_drawn_frame_matches_the_plan(tmp_path, cell):
    (tmp_path / "layout").symlink_to(REPOSITORY / "layout")
    body_bias_layout.write_plan(cell, tmp_path / "build" / "layout" / "body_bias_plan.tcl")
    run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), "layout/body_bias.tcl"],
                         cwd=tmp_path, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=600)
    assert (tmp_path / "build" / "layout" / "body_bias.gds").exists(), run.stdout + run.stderr

    pins, bbox = read_frame(tmp_path / "build" / "layout" / "body_bias_frame.tcl")
    planned = {words[0]: tuple(float(value) for value in words[1:4]) for words in plan_records(cell)["port_pin"]}
    x1, _, x2, y2 = bbox

    assert list(pins) == list(cell_file.ports(cell))
    assert pins == planned
    assert all(y == y2 and x1 < x - width / 2.0 and x + width / 2.0 < x2 for x, y, width in pins.values())
