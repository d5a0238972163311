import re

import pytest

from conftest import CASES, save_sweep

from donor_lattice.benches import profile
from donor_lattice.benches.profile import ProfileError
from donor_lattice.sizing import corners

BIASES = {"vg_r30": 3.0916, "vg_r45": 3.1375, "vg_r60": 3.1846}
GRID = [0.0, 0.5, 1.0, 1.5, 2.0, 2.5, 2.8, 3.0, 3.1, 3.2, 3.3]
CENTRE = 100e-9


def quiet_ratios():
    # rising with the gate bias, 0.31 and 0.62 at the published biases
    return [0.001, 0.001, 0.001, 0.001, 0.001, 0.002, 0.01, 0.1, 0.33, 0.65, 0.88, 0.31, 0.62]


def quiet_profile(pixel):
    return [CENTRE * 0.5 ** abs(column - pixel) for column in range(profile.PIXELS)]


def save(path, rows, skip=()):
    save_sweep(path, rows, CENTRE, skip)


def write_sweep(folder, ratios=None, left=None, gates=None, skip=()):
    ratios = quiet_ratios() if ratios is None else ratios
    gates = GRID + [BIASES["vg_r30"], BIASES["vg_r60"]] if gates is None else gates
    rows = []
    for point, (ratio, gate) in enumerate(zip(ratios, gates)):
        # the two neighbours average to the ratio, the left one carrying the share given
        share = 0.5 if left is None else left
        values = {6: 2 * share * ratio * CENTRE, 7: CENTRE, 8: 2 * (1 - share) * ratio * CENTRE}
        rows += [(point, column, gate, values[column]) for column in profile.SWEEP_COLUMNS]
    save(folder / "profile_lit7.raw", rows, skip)


def write_mirror(folder, pixel, currents, gate=None):
    gate = BIASES["vg_r45"] if gate is None else gate
    rows = [(profile.MIRROR_POINT, column, gate, value) for column, value in enumerate(currents)]
    save(folder / f"profile_lit{pixel}.raw", rows)


def write_quiet(folder, first=None, second=None, **sweep):
    write_sweep(folder, **sweep)
    write_mirror(folder, 3, quiet_profile(3) if first is None else first)
    write_mirror(folder, 12, quiet_profile(12) if second is None else second)


def figures(folder):
    return profile.figures(folder, BIASES)[0]


def near(value):
    return pytest.approx(value, rel=1e-5, abs=1e-6)


def test_quiet_run(tmp_path):
    write_quiet(tmp_path)
    found = figures(tmp_path)
    assert found["ratio_max"] == near(0.88)
    assert found["ratio_min"] == near(0.001)
    assert found["ratio_max_vg_v"] == near(3.3)
    assert found["model_err_low_pct"] == near(100 * (0.31 / 0.3 - 1))
    assert found["model_err_high_pct"] == near(100 * (0.62 / 0.6 - 1))
    assert found["mirror_pct"] == pytest.approx(0.0, abs=1e-9)
    assert found["peak_offset"] == 0


# each figure just past its limit

@pytest.mark.parametrize("highest", [0.5999, 0.6001])
def test_ratio_max_either_side_of_the_row(tmp_path, highest):
    ratios = quiet_ratios()
    ratios[9], ratios[10] = 0.55, highest
    ratios[12] = 0.58
    write_quiet(tmp_path, ratios=ratios)
    assert figures(tmp_path)["ratio_max"] == near(highest)


@pytest.mark.parametrize("lowest", [0.2999, 0.3001])
def test_ratio_min_either_side_of_the_row(tmp_path, lowest):
    ratios = [lowest + 0.01 * point for point in range(13)]
    ratios[0] = lowest
    write_quiet(tmp_path, ratios=ratios)
    assert figures(tmp_path)["ratio_min"] == near(lowest)


@pytest.mark.parametrize("error", [25.01, -25.01, 24.99, -24.99])
def test_model_error_low_either_side_of_the_row(tmp_path, error):
    ratios = quiet_ratios()
    ratios[profile.LOW_POINT] = 0.3 * (1 + error / 100)
    write_quiet(tmp_path, ratios=ratios)
    found = figures(tmp_path)
    assert found["model_err_low_pct"] == near(abs(error))
    assert found["model_err_low_signed_pct"] == near(error)


@pytest.mark.parametrize("error", [25.01, -25.01])
def test_model_error_high_just_past_the_row(tmp_path, error):
    ratios = quiet_ratios()
    ratios[profile.HIGH_POINT] = 0.6 * (1 + error / 100)
    write_quiet(tmp_path, ratios=ratios)
    found = figures(tmp_path)
    assert found["model_err_high_pct"] == near(abs(error))
    assert found["model_err_high_signed_pct"] == near(error)


@pytest.mark.parametrize("share", [2.01, 1.99])
def test_mirror_either_side_of_the_row(tmp_path, share):
    second = quiet_profile(12)
    second[15 - 5] += share / 100 * CENTRE
    write_quiet(tmp_path, second=second)
    assert figures(tmp_path)["mirror_pct"] == near(share)


def test_peak_offset_just_past_the_row(tmp_path):
    first = quiet_profile(3)
    first[4] = 1.5 * CENTRE
    write_quiet(tmp_path, first=first)
    assert figures(tmp_path)["peak_offset"] == 1


# unequal values in both orders

@pytest.mark.parametrize("left", [0.3, 0.7])
def test_unequal_neighbours_in_both_orders(tmp_path, left):
    write_quiet(tmp_path, left=left)
    found = figures(tmp_path)
    assert found["model_err_low_signed_pct"] == near(100 * (0.31 / 0.3 - 1))
    assert found["ratio_max"] == near(0.88)


@pytest.mark.parametrize("order", [(1.2, 1.0), (1.0, 1.2)])
def test_unequal_peaks_in_both_orders(tmp_path, order):
    first = [value * order[0] for value in quiet_profile(3)]
    second = [value * order[1] for value in quiet_profile(12)]
    write_quiet(tmp_path, first=first, second=second)
    # the difference at the peak, 0.2 of the smaller peak, over the larger peak
    assert figures(tmp_path)["mirror_pct"] == near(100 * 0.2 / 1.2)


@pytest.mark.parametrize("offsets", [(2, 0), (0, 2)])
def test_larger_peak_offset_in_both_orders(tmp_path, offsets):
    first = quiet_profile(3 + offsets[0])
    second = quiet_profile(12 - offsets[1])
    write_quiet(tmp_path, first=first, second=second)
    assert figures(tmp_path)["peak_offset"] == 2


def test_mirror_is_symmetric_in_its_profiles():
    first = quiet_profile(3)
    second = [value * 1.1 for value in quiet_profile(12)]
    assert profile.mirror_pct(first, second) == near(profile.mirror_pct(second, first))


def test_a_flat_peak_fails(tmp_path):
    first = quiet_profile(3)
    first[4] = first[3]
    write_quiet(tmp_path, first=first)
    with pytest.raises(ProfileError, match="peaks at 2 columns"):
        figures(tmp_path)


# missing or garbled input

@pytest.mark.parametrize("name", ["profile_lit7.raw", "profile_lit3.raw", "profile_lit12.raw"])
def test_missing_raw_fails(tmp_path, name):
    write_quiet(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(ProfileError, match="wrote no"):
        figures(tmp_path)


def test_garbled_raw_fails(tmp_path):
    write_quiet(tmp_path)
    (tmp_path / "profile_lit3.raw").write_text("Title: garbled\nNo. Variables: x\n")
    with pytest.raises(ProfileError, match="cannot read|has no trace"):
        figures(tmp_path)


def test_missing_trace_fails(tmp_path):
    write_quiet(tmp_path, skip=("i(vsmo)",))
    with pytest.raises(ProfileError, match="no trace vsmo"):
        figures(tmp_path)


def test_missing_point_fails(tmp_path):
    write_quiet(tmp_path, ratios=quiet_ratios()[:-1])
    with pytest.raises(ProfileError, match="36 points, expected 39, missing point 12"):
        figures(tmp_path)


def test_gate_off_the_published_bias_fails(tmp_path):
    gates = GRID + [BIASES["vg_r30"] + 1e-3, BIASES["vg_r60"]]
    write_quiet(tmp_path, gates=gates)
    with pytest.raises(ProfileError, match="not at the published vg_r30"):
        figures(tmp_path)


def test_mirror_gate_off_the_published_bias_fails(tmp_path):
    write_quiet(tmp_path)
    write_mirror(tmp_path, 12, quiet_profile(12), gate=BIASES["vg_r45"] - 2e-6)
    with pytest.raises(ProfileError, match="not at the published vg_r45"):
        figures(tmp_path)


@pytest.mark.parametrize("value", [0.0, -1e-9, float("nan")])
def test_current_that_is_not_positive_fails(tmp_path, value):
    first = quiet_profile(3)
    first[9] = value
    write_quiet(tmp_path, first=first)
    with pytest.raises(ProfileError, match="not positive|not finite"):
        figures(tmp_path)


def test_missing_window_table_fails(tmp_path):
    with pytest.raises(ProfileError, match="window table not found"):
        profile.read_biases("tt", tmp_path / "window.csv")


@pytest.mark.parametrize("text, message", [
    ("corner,vg_r30_v,vg_r45_v,vg_r60_v\nss,3.1,3.15,3.2\n", "no row for corner tt"),
    ("corner,vg_r30_v,vg_r45_v\ntt,3.1,3.15\n", "no number in column vg_r60_v"),
    ("corner,vg_r30_v,vg_r45_v,vg_r60_v\ntt,3.1,x,3.2\n", "no number in column vg_r45_v"),
    ("corner,vg_r30_v,vg_r45_v,vg_r60_v\ntt,3.1,3.15,3.4\n", "outside 0 to 3.3 V"),
    ("corner,vg_r30_v,vg_r45_v,vg_r60_v\ntt,3.1,3.15,3.2\ntt,3.0,3.05,3.1\n", "corner tt has two rows"),
])
def test_garbled_window_table_fails(tmp_path, text, message):
    path = tmp_path / "window.csv"
    path.write_text("# written by the test\n" + text)
    with pytest.raises(ProfileError, match=message):
        profile.read_biases("tt", path)


def test_committed_window_has_every_corner():
    for corner in corners.load():
        biases = profile.read_biases(corner.name)
        assert biases["vg_r30"] < biases["vg_r45"] < biases["vg_r60"]


def test_figures_command_without_window_fails(tmp_path, capsys):
    write_quiet(tmp_path)
    assert profile.main(["figures", str(tmp_path), "--corner", "tt", "--window", str(tmp_path / "none.csv")]) == 1
    assert "window table not found" in capsys.readouterr().err


def test_figures_command_prints_every_figure(tmp_path, capsys):
    write_quiet(tmp_path)
    window = tmp_path / "window.csv"
    window.write_text("corner,vg_r30_v,vg_r45_v,vg_r60_v\ntt,{vg_r30},{vg_r45},{vg_r60}\n".format(**BIASES))
    assert profile.main(["figures", str(tmp_path), "--corner", "tt", "--window", str(window)]) == 0
    printed = dict(re.findall(r"^(\w+) = (\S+)$", capsys.readouterr().out, re.MULTILINE))
    for name in ("ratio_max", "ratio_min", "model_err_low_pct", "model_err_high_pct", "mirror_pct", "peak_offset"):
        assert name in printed


def test_run_command_outside_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert profile.main(["run"]) == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err


# deck and include

def test_deck_gate_table_matches_the_points():
    text = profile.read_deck()
    table = re.search(r"^bvg VG 0 V = pwl\(v\(point\), (.*)\)$", text, re.MULTILINE).group(1)
    values = [value.strip() for value in table.split(",")]
    points = [float(value) for value in values[0::2]]
    gates = values[1::2]
    assert points == list(range(profile.MIRROR_POINT + 1))
    assert [float(gate) for gate in gates[:profile.GRID_POINTS]] == GRID
    assert gates[profile.LOW_POINT] == "vg_r30"
    assert gates[profile.HIGH_POINT] == "vg_r60"
    assert gates[profile.MIRROR_POINT] == "vg_r45"


def test_deck_needs_a_title(tmp_path):
    path = tmp_path / "profile.sp"
    path.write_text(".include profile_setup.inc\n.end\n")
    with pytest.raises(ProfileError, match="must be a title"):
        profile.read_deck(path)


def test_setup_names_its_generator(tmp_path):
    text = profile.setup_text("tt", BIASES, "header.spice", "cells.spice")
    assert text.startswith("* generated by python -m donor_lattice.benches.profile for corner tt from design/window.csv\n")
    assert ".param vg_r30=3.0916 vg_r45=3.1375 vg_r60=3.1846" in text


# hand check against ngspice's own print

def test_mirror_from_printed_currents_of_one_corner():
    # the log of a check run at tt on the extracted line, with the figure that the raw files gave
    log = (CASES / "profile_tt_check.txt").read_text()
    figure = float(re.search(r"^mirror_pct = (\S+)$", log, re.MULTILINE).group(1))
    hand = profile.hand_mirror(log)
    assert abs(profile.compare(figure, hand)) <= profile.HAND_LIMIT
    assert figure > 0


@pytest.mark.parametrize("figure", [0.0781313 + 0.00101, 0.0781313 - 0.00101])
def test_hand_check_just_past_its_limit(figure):
    with pytest.raises(ProfileError, match="differ by"):
        profile.compare(figure, 0.0781313)


def test_printed_profile_with_a_column_missing_fails():
    log = (CASES / "profile_tt_check.txt").read_text()
    lines = [line for line in log.splitlines() if not re.match(r"^15\s", line)]
    with pytest.raises(ProfileError, match="expected 0 to 15"):
        profile.hand_mirror("\n".join(lines))


def test_log_without_print_fails():
    with pytest.raises(ProfileError, match="0 printed profiles"):
        profile.hand_mirror("ngspice-45 done\n")


# tables of doc/benches.rst from the printed reports of a signoff run

REPORT = CASES / "profile_tt_report.txt"


def write_runs(folder, text=None, corners_given=("tt", "ss")):
    text = REPORT.read_text() if text is None else text
    for name in corners_given:
        (folder / "runs" / name).mkdir(parents=True, exist_ok=True)
        (folder / "runs" / name / "command.log").write_text(text)
    limits = folder / "limits.toml"
    limits.write_text("".join(f'[[corner]]\nname = "{name}"\nprocess = "{name}"\ntemp = 27\nvdd = 3.3\n\n'
                              for name in corners_given))
    return folder / "runs", corners.load(limits)


def test_report_case_parses():
    found, curve = profile.read_report(REPORT)
    assert found["ratio_at_low_bias"] == pytest.approx(0.30395)
    assert [gate for gate, _ in curve] == GRID
    assert curve[-1][1] == pytest.approx(found["ratio_max"])


def test_tables_from_two_corners(tmp_path):
    runs, corner_list = write_runs(tmp_path)
    window = tmp_path / "window.csv"
    window.write_text("corner,vg_r30_v,vg_r45_v,vg_r60_v\ntt,3.0916,3.1375,3.1846\nss,3.1217,3.1678,3.2152\n")
    figure_table, curve_table = profile.tables(runs, corner_list, window)
    lines = figure_table.splitlines()
    assert lines[0].startswith("# generated by python -m donor_lattice.benches.profile table from ")
    assert lines[2].startswith("tt,tt,27,3.0916,0.3039,+1.32,3.1846,0.6021,+0.36,0.8790,3.3,")
    assert lines[3].startswith("ss,ss,27,3.1217,")
    curve = curve_table.splitlines()
    assert curve[1] == "vg_v,tt,ss"
    assert curve[-1] == "3.3,0.879,0.879"
    assert len(curve) == 2 + profile.GRID_POINTS


def test_missing_report_fails(tmp_path):
    runs, corner_list = write_runs(tmp_path)
    (runs / "ss" / "command.log").unlink()
    with pytest.raises(ProfileError, match="bench report not found"):
        profile.tables(runs, corner_list)


def test_garbled_report_line_fails(tmp_path):
    text = REPORT.read_text().replace("mirror_pct = ", "mirror_pct: ")
    runs, corner_list = write_runs(tmp_path, text)
    with pytest.raises(ProfileError, match="unparsed line 'mirror_pct:"):
        profile.tables(runs, corner_list)


def test_report_without_a_figure_fails(tmp_path):
    text = "\n".join(line for line in REPORT.read_text().splitlines() if not line.startswith("peak_offset"))
    runs, corner_list = write_runs(tmp_path, text)
    with pytest.raises(ProfileError, match="no figure peak_offset"):
        profile.tables(runs, corner_list)


def test_report_with_a_short_curve_fails(tmp_path):
    text = "\n".join(line for line in REPORT.read_text().splitlines() if not line.startswith("  3.3  "))
    runs, corner_list = write_runs(tmp_path, text)
    with pytest.raises(ProfileError, match="10 points of the gate-bias curve"):
        profile.tables(runs, corner_list)


def test_reports_on_different_grids_fail(tmp_path):
    runs, corner_list = write_runs(tmp_path)
    text = REPORT.read_text().replace("\n  2.8  ", "\n  2.7  ")
    (runs / "ss" / "command.log").write_text(text)
    with pytest.raises(ProfileError, match="grid at ss differs"):
        profile.tables(runs, corner_list)


def test_table_command_writes_both_tables(tmp_path, capsys):
    runs, _ = write_runs(tmp_path)
    arguments = ["table", "--runs", str(runs), "--limits", str(tmp_path / "limits.toml"),
                 "--csv", str(tmp_path / "profile.csv"), "--curve-csv", str(tmp_path / "ratio.csv")]
    assert profile.main(arguments) == 0
    assert (tmp_path / "profile.csv").read_text().count("\n") == 4
    assert (tmp_path / "ratio.csv").read_text().startswith("# generated by")


# second simulation of the ratio at the published 0.3 bias

RATIO_LOG = CASES / "profile_tt_ratio_op.txt"


def test_operating_point_deck_lights_pixel_7_at_the_low_bias():
    deck = profile.op_deck(profile.read_deck())
    control = deck[deck.index(".control"):]
    assert "alter ipi7 dc=20n" in control and "alter ips7 dc=20n" in control
    assert f"alter vpoint dc={profile.LOW_POINT}" in control
    assert re.findall(r"alter vcolumn dc=(\d+)", control) == ["6", "7", "8"]
    assert control.count("\nop\n") == 3
    assert "\ndc " not in control and "write" not in control


def test_operating_point_deck_needs_a_control_block():
    with pytest.raises(ProfileError, match="no .control block"):
        profile.op_deck("profile\n.include profile_setup.inc\n.end\n")


def test_ratio_from_three_operating_points_of_one_corner():
    # the log of the operating points of a check run at tt on the extracted line
    hand = profile.printed_ratio(RATIO_LOG.read_text())
    assert hand == pytest.approx((3.000713e-08 + 3.000684e-08) / 2 / 9.872346e-08)
    assert profile.compare_ratio(0.30395, hand) < profile.RATIO_LIMIT


@pytest.mark.parametrize("factor", [1 + 1.01e-3, 1 - 1.01e-3, 2.0, 0.5])
def test_ratio_check_just_past_its_limit(factor):
    with pytest.raises(ProfileError, match="differ by"):
        profile.compare_ratio(0.30395 * factor, 0.30395)


def test_ratio_check_with_the_centre_taken_for_a_neighbour_fails():
    # columns 6 and 7 exchanged: a ratio of about 2.1 instead of 0.3
    log = RATIO_LOG.read_text().replace("3.000713e-08", "X").replace("9.872346e-08", "3.000713e-08").replace("X", "9.872346e-08")
    with pytest.raises(ProfileError, match="differ by"):
        profile.compare_ratio(0.30395, profile.printed_ratio(log))


def test_ratio_log_with_a_point_missing_fails():
    log = RATIO_LOG.read_text().replace("i(vsmo) = 3.000684e-08", "")
    with pytest.raises(ProfileError, match="2 printed operating points"):
        profile.printed_ratio(log)


@pytest.mark.parametrize("value, message", [("nan", "not all positive"), ("-3.0e-08", "not all positive"),
                                            ("3.0e-08x", "holds no number")])
def test_ratio_log_with_a_bad_value_fails(value, message):
    log = RATIO_LOG.read_text().replace("3.000684e-08", value)
    with pytest.raises(ProfileError, match=message):
        profile.printed_ratio(log)


def test_peak_offset_from_printed_currents_of_one_corner():
    assert profile.printed_peak_offset((CASES / "profile_tt_check.txt").read_text()) == 0


def test_check_header_takes_the_kit_from_the_design(tmp_path):
    path = profile.check_header(corners.by_name("tt"), tmp_path)
    text = path.read_text()
    assert "/sky130A/" in text and text.splitlines()[1].endswith(" tt")
    assert ".option gmin=1e-15 klu" in text


def test_check_header_with_a_kit_not_installed_fails(tmp_path):
    design = tmp_path / "pixel.toml"
    design.write_text(profile.PIXEL_DESIGN.read_text().replace('name = "sky130A"', 'name = "nokit"'))
    with pytest.raises(ProfileError, match="nokit"):
        profile.check_header(corners.by_name("tt"), tmp_path, design)


def test_points_solved_again_replace_the_printed_ones(tmp_path):
    place = tmp_path / "profile_lit3_again0"
    place.mkdir()
    (place / "again.log").write_text("v(column) = 4.000000e+00\ni(vsmo) = 1.5e-08\n")
    assert profile.printed_again(tmp_path, 3) == {4: 1.5e-08}
    assert profile.printed_again(tmp_path, 12) == {}


def test_garbled_point_solved_again_fails(tmp_path):
    place = tmp_path / "profile_lit12_again0"
    place.mkdir()
    (place / "again.log").write_text("ngspice-45 done\n")
    with pytest.raises(ProfileError, match="no printed column"):
        profile.printed_again(tmp_path, 12)
