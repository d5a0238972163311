import csv
from dataclasses import replace

import pytest

from conftest import CASES, REPOSITORY

from donor_lattice import design as design_file
from donor_lattice.sizing import __main__ as command
from donor_lattice.sizing import corners, kit, model, solve, transfer
from donor_lattice.sizing.model import COMPENSATE_ISOLATED, Sizes


@pytest.fixture(scope="module")
def data():
    return kit.load()


@pytest.fixture(scope="module")
def transfers():
    return transfer.load(names=[corner.name for corner in corners.load()])


def window_rows():
    lines = (REPOSITORY / "design" / "window.csv").read_text().splitlines()
    return lines[0], {row["corner"]: row for row in csv.DictReader(lines[1:])}


def isolated_sizes(lowering=0.0):
    chosen = design_file.load(REPOSITORY / "design" / "pixel.toml")
    return Sizes(chosen.pnp_cell, chosen.pnp_count, chosen.link_w, chosen.link_l, 0.05,
                 compensate=COMPENSATE_ISOLATED, line_offset=lowering)


# reader

def test_reader_scales_to_volts_and_farads():
    cells = transfer.load(CASES / "transfer_reference.csv", ["tt", "ss_cold"])
    expected = {"alpha": 0.540161, "offset": 46.472e-3, "knee": 44.6559e-3, "input_capacitance": 126.999e-15}
    assert {name: getattr(cells["tt"], name) for name in expected} == pytest.approx(expected, rel=1e-12)
    assert cells["ss_cold"].offset == pytest.approx(36.2699e-3, rel=1e-12)


def test_committed_table_covers_every_corner(transfers):
    assert set(transfers) == {corner.name for corner in corners.load()}


@pytest.mark.parametrize("case, message", [
    ("absent.csv", "body_bias table not found"),
    ("transfer_missing_corner.csv", "no row for corner ss_cold"),
    ("transfer_missing_column.csv", "no column knee_mv"),
    ("transfer_garbled.csv", r"alpha_meas at ss_cold is not a number \('0.54o'\)"),
    ("transfer_nan.csv", "offset_mv at ss_cold is nan"),
    ("transfer_inf.csv", "input_ff at ss_cold is inf"),
])
def test_bad_table_fails(case, message):
    with pytest.raises(model.ModelError, match=message):
        transfer.load(CASES / case, ["tt", "ss_cold"])


def test_publish_fails_without_the_table(capsys):
    assert command.main(["publish", "--transfer", str(CASES / "absent.csv"), "--window",
                         str(CASES / "absent_window.csv")]) == 1
    assert "body_bias table not found" in capsys.readouterr().err
    assert not (CASES / "absent_window.csv").exists()


# the law

CELL = transfer.Transfer(alpha=0.54, offset=0.04, knee=0.045, input_capacitance=0.0)


def test_term_is_zero_below_the_knee():
    assert CELL.body_line(2.7, 2.7 - 0.046) == pytest.approx(2.7 - 0.04, abs=1e-12)
    assert CELL.body_line(2.7, 2.7 - 0.045) == pytest.approx(2.7 - 0.04, abs=1e-12)


def test_term_acts_just_above_the_knee():
    assert CELL.body_line(2.7, 2.7 - 0.044) == pytest.approx(2.7 - 0.04 - 0.54 * 0.001, abs=1e-12)


@pytest.mark.parametrize("lowest, replica, expected", [
    # VL above VR, the dimmest light
    (2.76, 2.70, 2.70 - 0.04 - 0.54 * 0.105),
    # the same two levels the other way round, past the knee
    (2.70, 2.76, 2.76 - 0.04),
    # VL below VR inside the knee, and the same gap above VR
    (2.68, 2.70, 2.70 - 0.04 - 0.54 * 0.025),
    (2.70, 2.68, 2.68 - 0.04 - 0.54 * 0.065),
])
def test_law_with_the_lowest_base_either_side_of_the_replica(lowest, replica, expected):
    assert CELL.body_line(replica, lowest) == pytest.approx(expected, abs=1e-12)


def test_lowering_raises_the_body_line():
    assert CELL.body_line(2.7, 2.8, lowering=0.003) - CELL.body_line(2.7, 2.8) == pytest.approx(0.003, abs=1e-12)


@pytest.mark.parametrize("bright, dim", [(3, 9), (9, 3)])
def test_lowest_isolated_base_follows_the_brightest_pixel(data, transfers, bright, dim):
    line = model.CornerModel(data, "tt", transfers["tt"]).line(isolated_sizes())
    photo = line.stimulus(20e-9, bright) + line.stimulus(5e-9, dim)
    assert line.lowest_isolated_base(photo) == pytest.approx(line.lowest_isolated_base(line.stimulus()), abs=1e-9)
    assert line.lowest_isolated_base(line.stimulus(5e-9, dim)) > line.lowest_isolated_base(photo) + 0.02


def test_body_line_at_tt_against_the_worked_law(data, transfers):
    # pixel 7 at 20 nA with the published offset, as worked out in doc/sizing.rst from the
    # printed VR and VL
    lowering = transfers["tt"].offset - float(window_rows()[1]["tt"]["offset_v"])
    line = model.CornerModel(data, "tt", transfers["tt"]).line(isolated_sizes(lowering))
    stimulus = line.stimulus()
    assert line.replica_base == pytest.approx(2.726931, abs=1e-6)
    assert line.lowest_isolated_base(stimulus) == pytest.approx(2.726931, abs=1e-6)
    worked = 2.726931 - (0.046472 - lowering) - 0.540161 * max(0.0, 2.726931 - 2.726931 + 0.0446559)
    assert worked == pytest.approx(2.656335, abs=1e-5)
    assert line.body_line(stimulus) == pytest.approx(worked, abs=1e-5)
    _, gate, body = line.operating(3.1, stimulus)
    assert (gate, body) == (3.1, line.body_line(stimulus))


def test_input_devices_load_the_isolated_base(data, transfers):
    plain = model.CornerModel(data, "tt").line(replace(isolated_sizes(), compensate="body"))
    cell = model.CornerModel(data, "tt", transfers["tt"]).line(isolated_sizes())
    veb = cell.isolated_veb()
    assert cell.isolated_capacitance(veb) - plain.isolated_capacitance(veb) == pytest.approx(126.999e-15, rel=1e-9)


def test_isolated_mode_needs_the_transfer(data):
    with pytest.raises(model.ModelError, match="needs the body_bias cell's transfer"):
        model.CornerModel(data, "tt").line(isolated_sizes())


# lowering of the offset

def test_lowering_just_past_the_limit_is_positive():
    lowering = solve.lowering_for_limit(lambda value: 3.2501 - 0.9 * value, 0.036)
    assert lowering == pytest.approx(0.0001 / 0.9, abs=1e-6)
    assert lowering > 0


@pytest.mark.parametrize("gate", [3.2499, solve.GATE_LIMIT])
def test_lowering_is_zero_at_or_inside_the_limit(gate):
    assert solve.lowering_for_limit(lambda value: gate - 0.9 * value, 0.036) == 0.0


def test_lowering_that_needs_more_than_the_offset_fails():
    with pytest.raises(solve.SolveError, match="leaves the 0.6 point above"):
        solve.lowering_for_limit(lambda value: 3.30 - 0.9 * value, 0.036)


def test_unreached_ratio_counts_as_above_the_limit():
    assert solve.lowering_for_limit(lambda value: None if value < 0.002 else 3.25 - value, 0.036) > 0


# published window

def test_window_is_publish_output_with_one_lowering(transfers):
    first, rows = window_rows()
    assert first.startswith("# generated by python -m donor_lattice.sizing publish")
    assert set(rows) == set(transfers)
    lowerings = [transfers[name].offset - float(row["offset_v"]) for name, row in rows.items()]
    assert max(lowerings) - min(lowerings) < 2e-5
    assert min(lowerings) > -1e-5


# damped loop of the gate and body modes

def test_gate_line_loop_settles_where_full_steps_cycled(data):
    # the width search of the gate line at alpha 0.55 met this point, where the undamped loop ran
    # out of its 60 solves (design review D3)
    sizes = Sizes("sky130_fd_pr__pnp_05v5_W3p40L3p40", 15, 935.4233421227493, 1.0, 0.05, alpha=0.55,
                  compensate="gate")
    line = model.CornerModel(data, "ss").line(sizes)
    veb, gate, body = line.operating(3.18, line.stimulus())
    rise = line.replica_veb - float(veb.max())
    assert gate == pytest.approx(3.18 - 0.55 * rise, abs=model.LOOP_TOLERANCE)
    assert body == line.vbi
