import re
import subprocess
import sys
import tomllib
from collections import Counter

import pytest

from conftest import CASES, HDL21_PYTHON, REPOSITORY

from donor_lattice import body_bias as cell_file
from donor_lattice import body_bias_layout
from donor_lattice.design import DesignError
from donor_lattice.generators import body_bias

DESIGN = REPOSITORY / "design" / "body_bias.toml"
REFERENCE = CASES / "body_bias_reference.toml"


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
