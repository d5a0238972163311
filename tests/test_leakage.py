from dataclasses import replace

import numpy as np
import pytest

from conftest import REPOSITORY

from donor_lattice import design as design_file
from donor_lattice import ngspice
from donor_lattice.sizing import __main__ as command
from donor_lattice.sizing import geometry, kit, model, standin
from donor_lattice.sizing.bareline import BarelineError, line_devices
from donor_lattice.sizing.model import ModelError, Sizes

DESIGN = REPOSITORY / "design" / "pixel.toml"


@pytest.fixture(scope="module")
def data():
    return kit.load()


@pytest.fixture(scope="module")
def chosen():
    design = design_file.load(DESIGN)
    return Sizes(design.pnp_cell, design.pnp_count, design.link_w, design.link_l, command.body_offset(DESIGN))


@pytest.fixture(scope="module")
def hot(data, chosen):
    return model.CornerModel(data, "tt_hot").line(chosen)


# dark floor

def test_dark_floor_against_one_base_in_ngspice(hot, chosen, tmp_path):
    # a middle base: its phototransistors, both links' sides as fingers with source and drain on it,
    # and the discharge switch, at the tool's body line, links off
    design = design_file.load(DESIGN)
    finger = design.link_finger_w
    area = finger * geometry.SD_STRIPE / 2
    perimeter = finger + geometry.SD_STRIPE
    lines = [f"* one dark base at tt_hot",
             ngspice.header(design.kit_library, "tt", 85).rstrip(),
             "ve e 0 3.3", f"vbi vbi 0 {hot.vbi:.6f}"]
    lines += [f"xq{index} 0 b e {design.pnp_cell}" for index in range(design.pnp_count)]
    lines += [f"xl{index} b 0 b vbi {design.link_device} w={finger:.6g} l={design.link_l:g} ad={area:.6g} "
              f"as={area:.6g} pd={perimeter:.6g} ps={perimeter:.6g}" for index in range(design.link_fingers)]
    area = design.discharge_w * geometry.SD_STRIPE
    perimeter = 2 * (design.discharge_w + geometry.SD_STRIPE)
    lines.append(f"xd b 0 0 0 {design.discharge_device} w={design.discharge_w:g} l={design.discharge_l:g} "
                 f"ad={area:.6g} as={area:.6g} pd={perimeter:.6g} ps={perimeter:.6g}")
    found = ngspice.operating_point("\n".join(lines) + "\n", {"emitter": "-i(ve)", "base": "v(b)"}, tmp_path)
    veb = hot.dark_base()
    assert 3.3 - found["base"] == pytest.approx(veb, abs=2e-3)
    assert found["emitter"] == pytest.approx(float(hot.count * hot.pnp.ie(veb)), rel=0.05)


def test_leak_terms_add_up(hot):
    veb = hot.dark_base()
    terms = hot.leak_terms(veb, 0.0, hot.vbi, 2)
    outside, _ = hot.leak(veb, 0.0, hot.vbi, 2)
    assert float(outside) == pytest.approx(sum(float(value) for name, value in terms.items()
                                               if name != "phototransistor"), rel=1e-9)
    balance = hot.count * hot.pnp.ib(veb) - outside
    assert abs(float(balance)) < 1e-3 * float(terms["link"])


def test_link_leak_grows_with_reverse_bias(hot):
    low, high = hot.link.leak(-2.8, 0.1), hot.link.leak(-2.8, 0.5)
    assert 0 < float(low) < float(high)


def test_link_sides_of_the_line():
    assert model.LINK_SIDES.tolist() == [1] + [2] * 14 + [3]


@pytest.mark.parametrize("old, new, switch", [("w_um = 0.42", "w_um = 0.84", "discharge switch"),
                                              ("w_um = 2\n", "w_um = 4\n", "emitter switch")])
def test_switch_of_another_size_fails(data, tmp_path, old, new, switch):
    text = DESIGN.read_text().replace(old, new)
    assert text != DESIGN.read_text()
    path = tmp_path / "pixel.toml"
    path.write_text(text)
    with pytest.raises(ModelError, match=switch):
        command.check_switches(data, design_file.load(path))


def test_characterisation_of_format_one_fails(tmp_path):
    path = tmp_path / "kit.json"
    path.write_text('{"format": 1, "corners": {}}')
    with pytest.raises(kit.CharacterisationError, match="format 2"):
        kit.load(path)


# emitter switches

def test_switches_raise_the_ratio_more_at_the_bright_end(data, chosen):
    lines = [model.CornerModel(data, "ss_hot") for _ in range(2)]
    lines[1].emitter_resistance = 0.0
    shifts = []
    for corner in lines:
        line = corner.line(chosen)
        shifts.append(line.decade_shift(line.gate_for_ratio(0.3), 0.3))
    assert 1.0 < shifts[1] - shifts[0] < 8.0


def test_switch_resistance_of_the_characterisation(data):
    for name, corner in data["corners"].items():
        assert 1e3 < corner["switch"]["resistance"] < 2e4, name


def test_drop_follows_the_emitter_current(hot):
    veb = 0.6
    assert hot.drop(veb) == pytest.approx(hot.corner.emitter_resistance * hot.count * float(hot.pnp.ie(veb)))
    vsb, slope = hot.channel_voltage(veb, hot.vbi)
    assert vsb == pytest.approx(3.3 - hot.drop(veb) - veb - hot.vbi)
    assert slope < -1


# compensation

def test_no_compensation_is_the_plain_solve(hot):
    photo = hot.stimulus()
    veb, gate, body = hot.operating(3.05, photo)
    assert gate == 3.05 and body == hot.vbi
    assert np.array_equal(veb, hot.solve(3.05, photo))


@pytest.mark.parametrize("line", ["gate", "body"])
def test_driven_line_falls_by_alpha_of_the_rise(data, chosen, line):
    sizes = replace(chosen, alpha=0.3, compensate=line)
    compensated = model.CornerModel(data, "tt_hot").line(sizes)
    veb, gate, body = compensated.operating(3.05, compensated.stimulus(2e-9))
    rise = compensated.replica_veb - float(np.max(veb))
    assert rise > 0.05
    driven, nominal = (gate, 3.05) if line == "gate" else (body, compensated.vbi)
    assert driven == pytest.approx(nominal - 0.3 * rise, abs=1e-6)


def test_compensation_lowers_the_hot_shift(data, chosen):
    plain = model.CornerModel(data, "ff_hot").line(chosen)
    compensated = model.CornerModel(data, "ff_hot").line(replace(chosen, alpha=0.3))
    shifts = [line.decade_shift(line.gate_for_ratio(0.3), 0.3) for line in (plain, compensated)]
    assert shifts[1] < shifts[0] - 10


def test_driven_gate_stops_below_the_rail(data, chosen):
    line = model.CornerModel(data, "tt").line(replace(chosen, alpha=0.3, line_offset=0.2))
    _, gate, _ = line.operating(3.2, line.stimulus())
    assert gate == pytest.approx(3.3 - model.RAIL_MARGIN)


def test_unknown_compensated_line_fails(data, chosen):
    with pytest.raises(ModelError, match="unknown compensated line"):
        model.CornerModel(data, "tt").line(replace(chosen, alpha=0.3, compensate="nowhere"))


# bare line with the stand-in

def test_bare_line_carries_the_junctions_and_switches():
    design = design_file.load(DESIGN)
    lines = line_devices(design, 20e-9, 7, False, "rep").splitlines()
    links = [line for line in lines if line.startswith("xl")]
    assert len(links) == (15 + 1 + 1) * design.link_fingers
    assert all("ad=" in line and "ps=" in line for line in links)
    assert len([line for line in lines if line.startswith("xd")]) == 17
    assert len([line for line in lines if line.startswith("xqr_")]) == design.pnp_count
    assert len([line for line in lines if line.startswith("xs")]) == 2 * 17


def test_stand_in_gate_line_is_limited_below_the_rail():
    text = standin.line_sources(standin.StandIn(0.3), 0.05, 3.3)
    assert "min(v(vset) - 0.3 * (" in text and ", 3.29)" in text
    assert standin.lowest_base().count("min(") == 15


def test_stand_in_of_an_unknown_line_fails():
    with pytest.raises(BarelineError, match="unknown compensated line"):
        standin.line_sources(standin.StandIn(0.3, "nowhere"), 0.05, 3.3)


@pytest.mark.parametrize("order", [1, -1])
def test_stand_in_set_point_in_both_sweep_orders(order):
    sets = np.linspace(3.3, 3.0, 61)[::order]
    ratios = 0.6 * np.exp((sets - 3.2) / 0.03)
    assert standin.set_point(sets, ratios, 0.3) == pytest.approx(3.2 + 0.03 * np.log(0.5), abs=1e-4)
    assert standin.set_point(sets, ratios, 50.0) is None


@pytest.mark.parametrize("width, shared, area, perimeter", [(20.23, True, 2.93335, 20.52), (0.42, False, 0.1218, 1.42),
                                                            (2.0, False, 0.58, 4.58)])
def test_junction_matches_the_extraction(width, shared, area, perimeter):
    # the areas and perimeters that Magic gave a link finger, the discharge switch and an emitter switch
    assert geometry.junction(width, shared) == pytest.approx((area, perimeter))
