import re
import subprocess
from dataclasses import replace

import pytest

from conftest import CASES, REPOSITORY

from donor_lattice import design
from donor_lattice.sizing import geometry

PIXEL = REPOSITORY / "design" / "pixel.toml"
MAGICRC = design.pdk_root() / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"

MEASURE = """\
source layout/retina_pixel.tcl
set scale [cif scale out]
select top cell
puts "measure cell [lmap value [box values] {expr {$value * $scale}}]"
select area dnwell
puts "measure dnwell [lmap value [select bbox] {expr {$value * $scale}}]"
quit -noprompt
"""


def draw(design_path, folder):
    (folder / "layout").symlink_to(REPOSITORY / "layout")
    design.write_tcl(design.load(design_path), folder / "build" / "layout" / "pixel_params.tcl")
    (folder / "measure.tcl").write_text(MEASURE)
    run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), "measure.tcl"],
                         cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=300)
    boxes = {}
    for name, numbers in re.findall(r"^measure (\w+) (.*)$", run.stdout, re.MULTILINE):
        boxes[name] = [float(number) for number in numbers.split()]
    return boxes, run.stdout + run.stderr


# constants

def test_constants_agree_with_layout():
    found = geometry.check_tcl()
    assert found["pitch"] == geometry.PITCH == 39.5
    assert found["rail_names"] == geometry.RAILS


def test_riser_space_agrees_with_layout():
    values = [float(match.group(2)) for line in geometry.LAYOUT.read_text().splitlines()
              if (match := geometry.SET_LINE.match(line)) and match.group(1) == "riser_space"]
    assert values == [geometry.RISER_SPACE] == [0.8]


def test_deep_nwell_spacing_agrees_with_kit():
    tech = (design.pdk_root() / "sky130A" / "libs.tech" / "magic" / "sky130A.tech").read_text()
    deck = (design.pdk_root() / "sky130A" / "libs.tech" / "klayout" / "drc" / "sky130A_mr.drc").read_text()
    assert [int(value) for value in re.findall(r"^\s*spacing dnwell dnwell (\d+)", tech, re.MULTILINE)] == [6300]
    assert re.search(r"^dnwell\.\S*space\(6\.3\b.*\"dnwell\.2\"", deck, re.MULTILINE)
    assert geometry.DEEP_NWELL_SPACING == 6.3


@pytest.mark.parametrize("case, message", [
    ("absent.tcl", r"absent\.tcl: layout script not found"),
    ("layout_garbled.tcl", r"layout_garbled\.tcl:1: set pitch must be a plain number, got '39,5'"),
    ("layout_missing_pitch.tcl", r"layout_missing_pitch\.tcl: no top-level set line for pitch"),
    ("layout_twice.tcl", r"layout_twice\.tcl:11: rail_step is set again \(first on line 10\)"),
    ("layout_drift.tcl", r"disagree: pitch is 40 there and 39\.5 here"),
])
def test_bad_layout_script_fails_clearly(case, message):
    with pytest.raises(geometry.GeometryError, match=message):
        geometry.check_tcl(CASES / case)


# limits

@pytest.mark.parametrize("length, largest", [(2.0, 11), (3.0, 8), (4.0, 6), (6.0, 4), (8.0, 3)])
def test_finger_past_largest_is_refused(length, largest):
    assert geometry.largest_fingers(length) == largest
    geometry.check_fingers(length, largest)
    assert geometry.deep_nwell_gap(length, largest) >= geometry.DEEP_NWELL_SPACING
    with pytest.raises(geometry.GeometryError, match=r"less than the kit's 6\.3 um"):
        geometry.check_fingers(length, largest + 1)


def test_longest_link_has_no_finger():
    assert geometry.largest_fingers(26.9) == 1
    with pytest.raises(geometry.GeometryError, match="no link finger"):
        geometry.largest_fingers(27.0)
    with pytest.raises(geometry.GeometryError, match="positive number"):
        geometry.check_fingers(0.0, 3)


def test_gate_riser_clears_source_and_drain():
    assert geometry.gate_riser_index(1.31, 21) == 0
    assert geometry.gate_riser_index(1.3, 21) == 1
    assert geometry.gate_riser_index(1.0, 21) == 1
    assert geometry.gate_riser_index(1.5, 15) == 0
    assert geometry.gate_riser_index(2.0, 2) == 0
    assert geometry.gate_riser_index(1.0, 3) == 1
    geometry.check_fingers(1.0, 3)
    for fingers in (1, 2):
        with pytest.raises(geometry.GeometryError, match=rf"no gate of {fingers} fingers of L = 1 um clears"):
            geometry.check_fingers(1.0, fingers)


def test_short_finger_and_small_array_are_refused():
    assert geometry.check_finger_width(15.0, 6) == pytest.approx(2.5)
    with pytest.raises(geometry.GeometryError, match=r"fingers of 2\.49 um"):
        geometry.check_finger_width(14.94, 6)
    assert geometry.array_rows(10) == 4
    with pytest.raises(geometry.GeometryError, match="at least 10 a side, got 9"):
        geometry.array_rows(9)


# sizes

@pytest.mark.parametrize("case, height, area", [
    ("pixel_link_l1.toml", 91.21, 3602.795),
    ("pixel_link_l8.toml", 470.98, 18603.71),
])
def test_pixel_size(case, height, area):
    pixel = design.load(CASES / case)
    assert geometry.pixel_width(pixel) == 39.5
    assert geometry.pixel_height(pixel) == pytest.approx(height, abs=1e-6)
    assert geometry.pixel_width(pixel) * geometry.pixel_height(pixel) == pytest.approx(area, abs=0.01)


def test_finger_width_rounds_like_the_layout():
    assert geometry.finger_width(300.0, 11) == pytest.approx(27.27)
    assert geometry.finger_width(200.0, 3) == pytest.approx(66.67)
    eight = design.load(CASES / "pixel_link_l8.toml")
    taller = replace(eight, link_w=1500.0)
    assert geometry.pixel_height(taller) - geometry.pixel_height(eight) == pytest.approx(100.0)


@pytest.mark.parametrize("case", [
    PIXEL,
    CASES / "pixel_link_l1.toml",
    CASES / "pixel_link_l1p5.toml",
    CASES / "pixel_link_l2.toml",
    CASES / "pixel_link_l2_four.toml",
    CASES / "pixel_link_l4.toml",
    CASES / "pixel_link_l6.toml",
    CASES / "pixel_link_l8.toml",
    CASES / "pixel_count10.toml",
    CASES / "pixel_count20.toml",
], ids=lambda path: path.stem)
def test_drawn_pixel_matches_geometry(tmp_path, case):
    boxes, output = draw(case, tmp_path)
    assert set(boxes) == {"cell", "dnwell"}, output
    pixel = design.load(case)

    x1, y1, x2, y2 = boxes["cell"]
    assert (x1, y1) == pytest.approx((0.0, 0.0), abs=1e-3)
    assert x2 == pytest.approx(geometry.pixel_width(pixel), abs=1e-3)
    assert y2 == pytest.approx(geometry.pixel_height(pixel), abs=1e-3)

    left, _, right, _ = boxes["dnwell"]
    width = geometry.deep_nwell_width(pixel.link_l, pixel.link_fingers)
    assert right - left == pytest.approx(width, abs=1e-3)
    assert geometry.PITCH - (right - left) >= geometry.DEEP_NWELL_SPACING


@pytest.mark.parametrize("case, message", [
    ("pixel_count9.toml", r"9 phototransistors a side leave a column of the array with one row"),
    ("pixel_short_finger.toml", r"link fingers of 2\.0 um are shorter than 2\.5 um"),
    ("pixel_link_l1_two.toml", r"no gate of the 2-finger link clears the source and drain risers by 0\.8 um"),
])
def test_layout_and_geometry_refuse_alike(tmp_path, case, message):
    boxes, output = draw(CASES / case, tmp_path)
    assert not boxes
    assert re.search(message, output)
    assert not (tmp_path / "build" / "layout" / "retina_pixel.gds").exists()

    with pytest.raises(geometry.GeometryError):
        geometry.pixel_height(design.load(CASES / case))
