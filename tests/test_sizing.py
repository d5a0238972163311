import csv
import json
import math
from dataclasses import replace

import numpy as np
import pytest
import sympy as sp

from conftest import CASES, REPOSITORY

from donor_lattice import design as design_file
from donor_lattice.sizing import __main__ as command
from donor_lattice.sizing import corners, kit, model, solve, transfer
from donor_lattice.sizing.model import Sizes

PNP = "sky130_fd_pr__pnp_05v5_W3p40L3p40"


@pytest.fixture(scope="module")
def data():
    return kit.load()


@pytest.fixture(scope="module")
def chosen():
    sizes = design_file.load(REPOSITORY / "design" / "pixel.toml")
    return Sizes(sizes.pnp_cell, sizes.pnp_count, sizes.link_w, sizes.link_l, command.body_offset(REPOSITORY / "design" / "pixel.toml"))


def window_rows():
    lines = [line for line in (REPOSITORY / "design" / "window.csv").read_text().splitlines() if not line.startswith("#")]
    return {row["corner"]: row for row in csv.DictReader(lines)}


# the paper's equations

def test_cancellation_gives_the_papers_conductance():
    expected = model.I0 * model.WL / model.Is * sp.exp((model.kappa * model.Vg + (1 - model.kappa) * model.Vb - model.VE) / model.Vt)
    assert sp.simplify(model.CONDUCTANCE - expected) == 0


def test_normalised_conductance_scales_as_current_to_m_minus_one():
    values = (1e-15, 150.0, 0.65, 0.8, 3.1, 2.6, 3.3, 1e-17, 0.0257)
    low = model.normalised_conductance_of(*values, 10e-9)
    high = model.normalised_conductance_of(*values, 100e-9)
    assert high / low == pytest.approx(10 ** (0.8 - 1), rel=1e-9)


def test_infinite_line_decay_against_closed_form():
    # a 101-pixel line lit in the middle stands for the infinite one
    coupling = 0.612
    profile = model.finite_line(coupling, pixels=101, lit=50)
    closed = float(model.decay_of(coupling))
    assert closed + 1 / closed == pytest.approx(2 + 1 / coupling, rel=1e-12)
    assert profile[51] == pytest.approx(closed, rel=1e-6)
    assert profile[52] == pytest.approx(closed ** 2, rel=1e-6)
    # twice the coupling is far outside the tolerance
    assert abs(float(model.decay_of(2 * coupling)) - profile[51]) > 0.05


def test_finite_line_is_mirrored():
    left = model.finite_line(0.6, lit=3)
    right = model.finite_line(0.6, lit=12)
    assert np.allclose(left, right[::-1], rtol=1e-12)


def test_channel_resistance_follows_gate_overdrive():
    low = model.channel_resistance_of(100e-6, 150.0, 2.0, 0.8, 0.5, 0.4, 0.3)
    high = model.channel_resistance_of(100e-6, 150.0, 3.0, 0.8, 0.5, 0.4, 0.3)
    threshold = 0.8 + 0.5 * (math.sqrt(0.8 + 0.3) - math.sqrt(0.8))
    assert low / high == pytest.approx((3.0 - threshold) / (2.0 - threshold), rel=1e-12)


# kit tables and the line model

def test_link_current_is_odd_in_drain_source_voltage(data):
    link = model.CornerModel(data, "tt").link(1.0).at_gate(0.45)
    forward = link(np.array([0.10, 0.20]), np.array([0.15, 0.26]))
    backward = link(np.array([0.15, 0.26]), np.array([0.10, 0.20]))
    assert np.allclose(forward, -backward, rtol=1e-12)
    assert np.all(forward > 0)


def test_dark_base_rests_where_gmin_holds_it(data):
    pnp = model.CornerModel(data, "tt").pnp[PNP]
    rest = pnp.veb_for_base_current(0.0)
    # the gmin across the collector junction pulls a dark base about 0.1 V below its emitter
    assert 0.05 < rest < 0.2


def test_line_profile_is_mirrored(data, chosen):
    line = model.CornerModel(data, "tt").line(chosen)
    gate = float(window_rows()["tt"]["vg_r30_v"])
    left, _ = line.emitter_currents(gate, line.stimulus(lit=3))
    right, _ = line.emitter_currents(gate, line.stimulus(lit=12))
    assert np.allclose(left, right[::-1], rtol=1e-4)
    assert int(np.argmax(left)) == 3


def test_committed_window_follows_the_model(data, chosen):
    # the window is published through the body_bias cell's transfer, with its offset lowered
    rows = window_rows()
    assert set(rows) == {corner.name for corner in corners.load()}
    cell = transfer.load(names=["tt"])["tt"]
    sizes = replace(chosen, compensate=model.COMPENSATE_ISOLATED, line_offset=cell.offset - float(rows["tt"]["offset_v"]))
    line = model.CornerModel(data, "tt", cell).line(sizes)
    for target, column in ((0.3, "vg_r30_v"), (0.6, "vg_r60_v")):
        assert line.gate_for_ratio(target) == pytest.approx(float(rows["tt"][column]), abs=5e-4)
    assert line.body_line(line.stimulus()) == pytest.approx(float(rows["tt"]["vbi_v"]), abs=5e-4)


# a listed miss: the window follows the body_bias cell as drawn, whose offset the model would lower by
# 6.0 mV to bring the 0.6 point at ss and -40 C from 3.2526 V to 3.25 V (doc/sizing.rst)
@pytest.mark.xfail(strict=True, reason="the 0.6 point at ss_cold is 3.2526 V with the cell's own offset")
def test_window_meets_the_gate_limit_at_every_corner():
    for name, row in window_rows().items():
        assert float(row["vg_r60_v"]) <= solve.GATE_LIMIT + 5e-5, name


def test_fixed_pattern_against_a_sampled_model(data, chosen):
    # the sensitivity figure against 200 fixed-seed beta samples of the same model
    line = model.CornerModel(data, "tt").line(chosen)
    gate = float(window_rows()["tt"]["vg_r30_v"])
    sigma = solve.BETA_SIGMA[PNP]
    predicted = line.fixed_pattern(gate, sigma)

    generator = np.random.default_rng(7)
    photo = np.full(model.PIXELS, model.STIMULUS)
    base_ib = line.pnp.ib
    spread = sigma / math.sqrt(line.count)
    isolated_veb = line.isolated_veb()
    beta = line.pnp.beta_plus_one(isolated_veb) - 1
    start = line.solve(gate, photo)
    differences = []
    for _ in range(200):
        scale = 1 + spread * generator.standard_normal(model.PIXELS + 1)
        factor = 1 + (scale - 1) * beta / (beta + 1)
        line.pnp.ib = lambda veb, factor=factor: base_ib(veb) / factor[:-1]
        try:
            veb = line.newton(gate, photo, start)
        finally:
            line.pnp.ib = base_ib
        assert veb is not None
        isolated = line.count * line.pnp.ie(line.pnp.veb_for_base_current(model.STIMULUS * factor[-1] / line.count))
        differences.append(isolated - line.count * line.pnp.ie(veb[7]))
    sampled = 300 * np.std(differences) / line.edge_response(gate)
    print(f"fixed pattern: predicted {predicted:.3f}%, sampled {sampled:.3f}%")
    assert sampled == pytest.approx(predicted, rel=0.25)


# solver decisions

def corner_result(name, gate_high, shift=5.0, settle=50e-6, fpn=3.0):
    return solve.CornerResult(name, 2.6, {0.15: 3.0, 0.3: 3.1, 0.45: 3.15, 0.6: gate_high},
                              {0.3: shift, 0.45: shift / 2, 0.6: shift / 3}, fpn, {0.3: settle, 0.6: settle})


def candidate(*results, width=400.0):
    item = solve.Candidate(Sizes(PNP, 15, width, 1.0, 0.05), 21)
    item.corners.extend(results)
    return item


def test_gate_just_past_the_limit_is_unmet():
    assert candidate(corner_result("ss_cold", 3.249)).feasible
    assert not candidate(corner_result("ss_cold", 3.251)).feasible


def test_fixed_pattern_just_past_the_target_is_unmet():
    assert candidate(corner_result("tt", 3.2, fpn=3.99)).feasible
    assert not candidate(corner_result("tt", 3.2, fpn=4.01)).feasible


@pytest.mark.parametrize("order", [1, -1])
def test_worst_corner_in_both_orders(order):
    results = [corner_result("tt", 3.2, shift=-12.0, settle=60e-6), corner_result("ff_hot", 3.24, shift=9.0, settle=70e-6)][::order]
    item = candidate(*results)
    assert item.shift == (12.0, "tt at 0.3")
    assert item.settle == (70e-6, "ff_hot at 0.3")
    assert item.gate_high == (3.24, "ff_hot")


def test_missing_gate_counts_as_worst():
    assert solve.worst([(3.2, "tt"), (None, "ss_cold")], missing=math.inf) == (math.inf, "ss_cold")
    with pytest.raises(solve.SolveError, match="no value for ss_cold"):
        solve.worst([(3.2, "tt"), (None, "ss_cold")])


@pytest.mark.parametrize("order", [1, -1])
def test_choice_prefers_least_shift_among_settled(order):
    slow = candidate(corner_result("tt", 3.2, shift=5.0, settle=90e-6))
    fast_small = candidate(corner_result("tt", 3.2, shift=12.0, settle=60e-6))
    fast_large = candidate(corner_result("tt", 3.2, shift=20.0, settle=40e-6))
    picks = [slow, fast_small, fast_large][::order]
    assert solve.choose(picks) is fast_small


@pytest.mark.parametrize("order", [1, -1])
def test_choice_takes_fastest_when_none_settles(order):
    slower = candidate(corner_result("tt", 3.2, shift=5.0, settle=150e-6))
    faster = candidate(corner_result("tt", 3.2, shift=9.0, settle=120e-6))
    assert solve.choose([slower, faster][::order]) is faster


def test_no_feasible_candidate_fails():
    with pytest.raises(solve.SolveError, match="no candidate"):
        solve.choose([candidate(corner_result("tt", 3.3))])


def test_drawable_width_lands_on_the_grid():
    width, fingers = solve.drawable_width(1.0, 424.8123)
    assert fingers == 21
    assert width >= 424.8123
    assert abs(width / fingers * 100 - round(width / fingers * 100)) < 1e-6


# characterisation file

@pytest.mark.parametrize("case, message", [
    ("absent.json", "characterisation file not found"),
    ("kit_garbled.json", "not a valid characterisation file"),
    ("kit_wrong_format.json", "not a characterisation file of format"),
])
def test_bad_characterisation_fails_clearly(case, message, capsys):
    with pytest.raises(kit.CharacterisationError, match=message):
        kit.load(CASES / case)
    assert command.main(["solve", "--characterisation", str(CASES / case)]) == 1
    assert message in capsys.readouterr().err


def test_unknown_corner_fails(data):
    with pytest.raises(model.ModelError, match="no corner nocorner"):
        model.CornerModel(data, "nocorner")


def test_committed_characterisation_is_rebuilt(data, tmp_path):
    # one table of one corner, measured again
    corner = corners.by_name("tt")
    table = kit.characterise_link(corner, 1.0, tmp_path)
    committed = data["corners"]["tt"]["link"]["1"]
    assert np.allclose(table["log_conductance"], committed["log_conductance"], rtol=1e-4, atol=1e-3)
    assert np.allclose(table["csd"], committed["csd"], rtol=1e-3)
    header = json.loads((REPOSITORY / "design" / "kit_characterisation.json").read_text())["generated"]
    assert header.startswith("generated by python -m donor_lattice.sizing characterise")
