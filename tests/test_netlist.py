import re
import sys

import pytest

from conftest import CASES, HDL21_PYTHON, build_netlist, run_generator

from donor_lattice.generators import pixel

PNP = "sky130_fd_pr__pnp_05v5_W3p40L3p40"
NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"
PORTS = "VDD33 VE VSS VG VBI PD ROW_B SEL_B DSEL_B ISO SMO PI PS PS_NEXT".split()


def read_cell(text):
    lines = [line for line in text.splitlines() if line.strip() and not line.startswith("*")]
    header, body, footer = lines[0].split(), lines[1:-1], lines[-1].split()
    assert header[:2] == [".subckt", "retina_pixel"]
    assert footer[0] == ".ends"
    devices = []
    for line in body:
        words = line.split()
        parameters = dict(word.split("=") for word in words if "=" in word)
        positional = [word for word in words if "=" not in word]
        devices.append((positional[0], positional[-1], tuple(positional[1:-1]), tuple(sorted(parameters.items()))))
    return header[2:], devices


def of_cell(devices, cell, nets=None):
    return [device for device in devices if device[1] == cell and (nets is None or device[2] == nets)]


def test_ports_and_devices(tmp_path):
    path, output = build_netlist(tmp_path, CASES / "pixel_reference.toml")
    text = path.read_text()
    ports, devices = read_cell(text)

    assert ports == PORTS
    assert text.splitlines()[0].startswith("* ")
    assert "generated" in text.splitlines()[0] and "pixel_reference.toml" in text.splitlines()[0]
    if HDL21_PYTHON.exists():
        assert output.strip() == "netlist: hdl21"

    assert len(devices) == 41
    assert all(device[0].startswith("x") for device in devices)
    assert not re.search(r"\b(m|nf|mult)\s*=", text, re.IGNORECASE)

    isolated = of_cell(devices, PNP, ("VSS", "PI", "EI"))
    smoothing = of_cell(devices, PNP, ("VSS", "PS", "ES"))
    assert len(isolated) == 15 and len(smoothing) == 15
    assert all(device[3] == () for device in isolated + smoothing)

    links = of_cell(devices, NFET, ("PS_NEXT", "VG", "PS", "VBI"))
    assert len(links) == 4
    assert {device[3] for device in links} == {(("l", "8"), ("w", "300"))}

    switches = of_cell(devices, PFET)
    assert sorted(device[2] for device in switches) == sorted([
        ("EI", "ROW_B", "CI", "VDD33"), ("ES", "ROW_B", "CS", "VDD33"),
        ("CI", "SEL_B", "ISO", "VDD33"), ("CS", "SEL_B", "SMO", "VDD33"),
        ("CI", "DSEL_B", "VE", "VDD33"), ("CS", "DSEL_B", "VE", "VDD33"),
    ])
    assert {device[3] for device in switches} == {(("l", "0.5"), ("w", "2"))}

    discharge = of_cell(devices, NFET, ("PS", "PD", "VSS", "VSS"))
    assert [device[3] for device in discharge] == [(("l", "2"), ("w", "0.42"))]


def test_default_build_follows_design(pixel_netlist, pixel_design):
    path, _ = pixel_netlist
    text = path.read_text()
    _, devices = read_cell(text)
    count, fingers = pixel_design.pnp_count, pixel_design.link_fingers
    link_size = (("l", pixel.number(pixel_design.link_l)), ("w", pixel.number(pixel_design.link_finger_w)))

    assert "design/pixel.toml" in text.splitlines()[0]
    assert len(of_cell(devices, pixel_design.pnp_cell, ("VSS", "PI", "EI"))) == count
    assert len(of_cell(devices, pixel_design.pnp_cell, ("VSS", "PS", "ES"))) == count
    links = of_cell(devices, pixel_design.link_device, ("PS_NEXT", "VG", "PS", "VBI"))
    assert [device[3] for device in links] == [link_size] * fingers
    assert len(devices) == 2 * count + fingers + 7


def test_count_follows_design(tmp_path):
    path, _ = build_netlist(tmp_path, CASES / "pixel_count3.toml")
    _, devices = read_cell(path.read_text())

    assert len(of_cell(devices, PNP, ("VSS", "PI", "EI"))) == 3
    assert len(of_cell(devices, PNP, ("VSS", "PS", "ES"))) == 3
    assert len(devices) == 3 + 3 + 4 + 6 + 1


def test_fallback_matches_built_netlist(pixel_netlist, pixel_design):
    path, _ = pixel_netlist
    _, built = read_cell(path.read_text())
    _, fallback = read_cell(pixel.plain_netlist(pixel_design))

    assert sorted(fallback) == sorted(built)


def test_fallback_runs_without_hdl21(tmp_path, monkeypatch, capsys, pixel_design):
    monkeypatch.setitem(sys.modules, "hdl21", None)
    target = pixel.build(pixel_design, tmp_path)

    output = capsys.readouterr().out.strip()
    assert output.startswith("netlist: plain SPICE fallback (hdl21 not importable: ")
    assert target.read_text() == pixel.plain_netlist(pixel_design)


def test_netlist_has_no_ideal_elements(pixel_netlist):
    path, _ = pixel_netlist
    body = [line for line in path.read_text().splitlines() if line and not line.startswith(("*", "."))]
    assert all(line[0] in "xX" for line in body)


def test_generator_rejects_bad_design(tmp_path):
    run = run_generator(tmp_path, "--design", CASES / "pixel_missing_key.toml")
    assert run.returncode != 0
    assert "missing key link.fingers" in run.stderr
    assert not (tmp_path / "retina_pixel.spice").exists()


def test_cleanup_keeps_only_sizes():
    statement = ("xlink0 PS_NEXT VG PS VBI sky130_fd_pr__nfet_g5v0d10v5 w='300' l='8' nf='1' "
                 "ad='int((nf+1)/2) * w/nf * 0.29' mult='1' m='1'")
    cleaned = pixel.clean_instance(statement, {NFET})
    assert cleaned == f"xlink0 PS_NEXT VG PS VBI {NFET} w=300 l=8"


@pytest.mark.parametrize("extra", ["m='2'", "nf='4'", "mult='3'"])
def test_cleanup_refuses_multipliers(extra):
    statement = f"xlink0 PS_NEXT VG PS VBI {NFET} w='300' l='8' {extra}"
    with pytest.raises(pixel.NetlistError, match="does not allow"):
        pixel.clean_instance(statement, {NFET})
