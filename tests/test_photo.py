import math
import re

import numpy as np
import pytest

from conftest import CASES, save_sweep

from donor_lattice import ngspice
from donor_lattice.benches import photo
from donor_lattice.benches.photo import PhotoError
from donor_lattice.sizing import corners

GATES = {0.6: 3.158, 0.45: 3.102, 0.3: 3.047, 0.15: 2.981}
QUIET_SHIFTS = {0.6: 8.0, 0.45: 11.0, 0.3: 13.0, 0.15: -20.0}
CENTRE = 100e-9
RAIL_RATIO = 0.9
WINDOW_HEADER = "corner,vg_r15_v,shift_r15_pct,shift_r30_pct,shift_r45_pct,shift_r60_pct,dark_floor_na\n"
TOOL_ROW = "2.98,30.2,21.2,15,10.6,0.326"

DARK_LOG = CASES / "photo_tt_hot_dark.txt"
SHIFT_LOG = CASES / "photo_tt_hot_shift_op.txt"
REPORT = CASES / "photo_tt_hot_report.txt"
LIT_REPORT = CASES / "photo_tt_report.txt"


def near(value):
    return pytest.approx(value, rel=1e-5, abs=1e-6)


def rising(gates):
    return [0.6 * math.exp((gate - 3.2) / 0.03) for gate in gates]


def bright_ratios():
    return [RAIL_RATIO, *photo.TARGETS]


def dim_ratios(shifts):
    return [RAIL_RATIO] + [target * (1 + shifts[target] / 100) for target in photo.TARGETS]


def quiet_dark(peak=15):
    # a slight rise along the line, so that a peak elsewhere is told apart from the last column
    dark = [0.35e-9 + 0.002e-9 * column for column in range(photo.PIXELS)]
    dark[peak] = 1.2e-9
    return dark


def currents(ratios):
    # the neighbours average to the ratio, the left one carrying more
    found = {}
    for point, ratio in enumerate(ratios):
        found[point, 6], found[point, 7], found[point, 8] = 1.2 * ratio * CENTRE, CENTRE, 0.8 * ratio * CENTRE
    return found


def sweep_rows(ratios, gates):
    values = currents(ratios)
    return [(point, column, gate, values[point, column])
            for point, gate in enumerate(gates[:len(ratios)]) for column in photo.COLUMNS]


def save(path, rows, skip=()):
    save_sweep(path, rows, CENTRE, skip)


def save_columns(folder, name, rows, skip=()):
    # the bench sweeps each column on its own
    for column in photo.COLUMNS:
        save(folder / f"photo_{name}_{column}.raw", [row for row in rows if row[1] == column], skip)


def write_final(folder, biases=None, points=photo.DARK_POINT, skip=()):
    biases = photo.final_points(GATES) if biases is None else biases
    save_columns(folder, "bright", sweep_rows(bright_ratios()[:points], biases), skip)
    save_columns(folder, "dim", sweep_rows(dim_ratios(QUIET_SHIFTS)[:points], biases), skip)


def write_dark(folder, dark_gate=0.0, dark=None, skip=()):
    dark = quiet_dark() if dark is None else dark
    save(folder / "photo_dark.raw", [(photo.DARK_POINT, column, dark_gate, current)
                                     for column, current in enumerate(dark)], skip)


def figures(shifts=QUIET_SHIFTS):
    return photo.figures(currents(bright_ratios()), currents(dim_ratios(shifts)), GATES)


# set-point search

GRID = [round(3.3 - 0.025 * index, 6) for index in range(16)]


@pytest.mark.parametrize("target", photo.TARGETS)
def test_crossing_of_a_rising_ratio(target):
    gate = photo.crossing(GRID, rising(GRID), target)
    assert gate == pytest.approx(3.2 + 0.03 * math.log(target / 0.6), abs=1e-6)


@pytest.mark.parametrize("target, below", [(0.1, True), (0.62, False)])
def test_crossing_beyond_the_measured_biases_follows_the_end_slope(target, below):
    gates = [3.15, 3.175, 3.2]
    found = photo.crossing(gates, rising(gates), target)
    assert found == pytest.approx(3.2 + 0.03 * math.log(target / 0.6), abs=2e-4)
    assert (found < 3.15) == below and (found > 3.2) == (not below)


@pytest.mark.parametrize("reach, fails", [(0.0499, False), (0.0501, True)])
def test_crossing_reaches_at_most_50_mv_beyond(reach, fails):
    gates = [3.15, 3.175, 3.2]
    target = 0.6 * math.exp((3.15 - reach - 3.2) / 0.03)
    if fails:
        with pytest.raises(PhotoError, match="by more than 50 mV"):
            photo.crossing(gates, rising(gates), target)
    else:
        assert photo.crossing(gates, rising(gates), target) == pytest.approx(3.15 - reach, abs=1e-4)


def test_crossing_above_the_rail_fails():
    gates = [3.25, 3.275, 3.3]
    with pytest.raises(PhotoError, match="outside 0 to 3.3 V"):
        photo.crossing(gates, rising(gates), 0.6 * math.exp(0.11 / 0.03))


def test_falling_ratio_fails():
    with pytest.raises(PhotoError, match="does not rise"):
        photo.crossing(GRID, rising(GRID)[::-1], 0.3)


@pytest.mark.parametrize("gates, ratios, message", [
    ([3.3, 3.275, 3.25], [2.0, 1.0], "one ratio each"),
    ([3.3, 3.275, 3.25], [2.0, float("nan"), 0.5], "not a positive number"),
    ([3.3, 3.275, 3.25], [2.0, 0.0, 0.5], "not a positive number"),
    ([3.3, 3.3, 3.25], [2.0, 1.0, 0.5], "a gate bias twice"),
])
def test_garbled_search_input_fails(gates, ratios, message):
    with pytest.raises(PhotoError, match=message):
        photo.crossing(gates, ratios, 0.3)


def test_kept_points_drop_an_earlier_one_close_to_a_later_one():
    seen = [(3.3, 0.9), (3.1, 0.31), (3.1004, 0.302), (3.0, 0.12)]
    assert photo.kept_points(seen) == [(3.0, 0.12), (3.1004, 0.302), (3.3, 0.9)]


@pytest.mark.parametrize("spacing, count", [(0.39e-3, 4), (0.41e-3, 3)])
def test_kept_points_just_either_side_of_the_spacing(spacing, count):
    seen = [(3.3, 0.9), (3.1, 0.31), (3.1004, 0.302), (3.0, 0.12)]
    assert len(photo.kept_points(seen, spacing)) == count


def test_start_gates_are_the_tool_biases(tmp_path):
    window = tmp_path / "window.csv"
    window.write_text("corner,vg_r15_v,vg_r30_v,vg_r45_v,vg_r60_v\ntt,3.04,3.1,3.15,3.19\n")
    assert photo.start_gates("tt", window) == {0.6: 3.19, 0.45: 3.15, 0.3: 3.1, 0.15: 3.04}


def test_start_gates_without_a_bias_fail(tmp_path):
    window = tmp_path / "window.csv"
    window.write_text("corner,vg_r15_v,vg_r30_v,vg_r45_v\ntt,3.04,3.1,3.15\n")
    with pytest.raises(PhotoError, match="no number in column vg_r60_v"):
        photo.start_gates("tt", window)


# figures

@pytest.mark.parametrize("shifts", [{0.3: 10, 0.45: -12, 0.6: 5}, {0.6: 5, 0.45: -12, 0.3: 10}])
def test_largest_shift_in_both_orders(shifts):
    assert photo.largest_shift(shifts) == (0.45, -12)


@pytest.mark.parametrize("shifts, message", [({}, "no shifts"), ({0.3: 10, 0.45: float("nan")}, "not a number")])
def test_largest_shift_of_garbled_input_fails(shifts, message):
    with pytest.raises(PhotoError, match=message):
        photo.largest_shift(shifts)


@pytest.mark.parametrize("shift", [15.01, 14.99])
def test_shift_either_side_of_the_row(shift):
    found = figures({**QUIET_SHIFTS, 0.3: shift})
    assert found["shift_pct"] == near(shift)
    assert found["shift_signed_pct"] == near(shift)
    assert found["shift_target"] == 0.3
    assert found["shift_r30_signed_pct"] == near(shift)
    assert found["ratio_r30"] == near(0.3)
    assert found["vg_r30_v"] == GATES[0.3]


def test_negative_shift_at_the_stretch_row():
    found = figures()
    assert found["shift_r15_signed_pct"] == near(-20.0)
    assert found["shift_r15_pct"] == near(20.0)
    assert found["shift_pct"] == near(13.0)


@pytest.mark.parametrize("peak", [3, 12])
def test_dark_floor_and_its_largest_column(peak):
    found = photo.dark_figures(quiet_dark(peak))
    assert found["dark_floor_na"] == near(0.364)
    assert found["dark_floor_max_na"] == near(1.2)
    assert found["dark_floor_max_column"] == peak
    assert found["dark_end_ratio"] == near(0.38 / 0.364)


def test_dark_end_column_against_the_middle():
    assert photo.dark_figures(quiet_dark())["dark_end_ratio"] == near(1.2 / 0.364)


@pytest.mark.parametrize("value", [0.0, -1e-10, float("nan")])
def test_dark_current_that_is_not_positive_fails(value):
    dark = quiet_dark()
    dark[4] = value
    with pytest.raises(PhotoError, match="not positive"):
        photo.dark_figures(dark)


def test_dark_line_short_of_a_column_fails():
    with pytest.raises(PhotoError, match="15 dark columns, expected 16"):
        photo.dark_figures(quiet_dark()[:-1])


# raw files

def test_quiet_raw_files(tmp_path):
    write_final(tmp_path)
    bright, dim = photo.read_final(tmp_path, GATES)
    assert photo.ratio_of(bright, 3) == near(0.3)
    assert photo.figures(bright, dim, GATES)["shift_r45_signed_pct"] == near(11.0)


def test_dark_raw_file(tmp_path):
    write_dark(tmp_path)
    assert photo.read_dark(tmp_path) == [near(current) for current in quiet_dark()]


@pytest.mark.parametrize("name", ["photo_bright_6.raw", "photo_dim_8.raw"])
def test_missing_raw_fails(tmp_path, name):
    write_final(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(PhotoError, match="wrote no"):
        photo.read_final(tmp_path, GATES)


def test_missing_dark_raw_fails(tmp_path):
    with pytest.raises(PhotoError, match="wrote no"):
        photo.read_dark(tmp_path)


def test_garbled_raw_fails(tmp_path):
    write_final(tmp_path)
    (tmp_path / "photo_dim_7.raw").write_text("Title: garbled\nNo. Variables: x\n")
    with pytest.raises(PhotoError, match="cannot read|has no trace"):
        photo.read_final(tmp_path, GATES)


def test_missing_trace_fails(tmp_path):
    write_final(tmp_path, skip=("i(vsmo)",))
    with pytest.raises(PhotoError, match="no trace vsmo"):
        photo.read_final(tmp_path, GATES)


def test_missing_point_fails(tmp_path):
    write_final(tmp_path, points=4)
    with pytest.raises(PhotoError, match="12 points, expected 15, missing point 4"):
        photo.read_final(tmp_path, GATES)


def test_gate_off_its_bias_fails(tmp_path):
    biases = photo.final_points(GATES)
    biases[3] += 1e-3
    write_final(tmp_path, biases)
    with pytest.raises(PhotoError, match="point 3 sat at 3.048 V, not at 3.047 V"):
        photo.read_final(tmp_path, GATES)


def test_dark_case_off_zero_fails(tmp_path):
    write_dark(tmp_path, dark_gate=0.1)
    with pytest.raises(PhotoError, match="the dark case ran at 0.1 V"):
        photo.read_dark(tmp_path)


# reports and the comparison with the tool

def report_text(shifts=QUIET_SHIFTS):
    result = figures(shifts)
    for target in photo.TARGETS:
        result[f"tool_shift_{photo.tag(target)}_pct"] = 0.0
    result["search_runs"] = 1
    result["vbi_object_mv"] = 0.2
    return photo.report(result)


def test_report_parses(tmp_path):
    path = tmp_path / "command.log"
    path.write_text(report_text())
    found = photo.read_report(path)
    assert found["shift_r15_signed_pct"] == near(-20.0)
    assert found["vg_r60_v"] == GATES[0.6]
    assert found["vbi_object_mv"] == near(0.2)


def test_dark_report_lines_are_not_figures(tmp_path):
    path = tmp_path / "command.log"
    path.write_text(photo.report(photo.dark_figures(quiet_dark()), quiet_dark()))
    with pytest.raises(PhotoError, match="unparsed line 'dark smoothing emitter currents"):
        photo.read_report(path)


def test_report_of_a_check_run_parses():
    # the figure lines of python -m donor_lattice.benches.photo check at tt on the line with the body_bias cell
    found = photo.read_report(LIT_REPORT)
    assert found["shift_pct"] == -found["shift_r30_signed_pct"] == 6.79861
    assert found["vg_r15_v"] == 3.04496
    assert found["vbi_object_mv"] == 0.111722


def test_report_of_the_former_bench_with_its_dark_table_fails():
    with pytest.raises(PhotoError, match="unparsed line 'dark smoothing emitter currents"):
        photo.read_report(REPORT)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("\nshift_pct = ", "\nshift_pct: "), "unparsed line 'shift_pct:"),
    (lambda text: re.sub(r"^vbi_object_mv = .*$", "", text, flags=re.M), "no figure vbi_object_mv"),
    (lambda text: re.sub(r"^shift_r15_pct = .*\n", "", text, flags=re.M), "no figure shift_r15_pct"),
])
def test_garbled_report_fails(tmp_path, change, message):
    path = tmp_path / "command.log"
    path.write_text(change(report_text()))
    with pytest.raises(PhotoError, match=message):
        photo.read_report(path)


def write_runs(folder):
    # differences to the tool of 3.01 and 2.99 points, positive at tt and negative at ss
    benches = {"tt": {0.6: 10.6, 0.45: 12.01, 0.3: 18.19, 0.15: 30.2},
               "ss": {0.6: 10.6, 0.45: 17.99, 0.3: 24.21, 0.15: 30.2}}
    for name, shifts in benches.items():
        (folder / "runs" / name).mkdir(parents=True)
        (folder / "runs" / name / "command.log").write_text(report_text(shifts))
    window = folder / "window.csv"
    window.write_text(WINDOW_HEADER + f"tt,{TOOL_ROW}\nss,{TOOL_ROW}\n")
    limits = folder / "limits.toml"
    limits.write_text("".join(f'[[corner]]\nname = "{name}"\nprocess = "{name}"\ntemp = 27\nvdd = 3.3\n\n'
                              for name in benches))
    return folder / "runs", corners.load(limits), window


def test_tool_against_bench_at_two_corners(tmp_path):
    runs, corner_list, window = write_runs(tmp_path)
    rows = photo.compare_rows(runs, corner_list, window=window)
    agrees = {(row["corner"], row["target"]): row["agrees"] for row in rows}
    assert agrees == {("tt", 0.6): True, ("tt", 0.45): True, ("tt", 0.3): False, ("tt", 0.15): True,
                      ("ss", 0.6): True, ("ss", 0.45): True, ("ss", 0.3): False, ("ss", 0.15): True}
    differences = [row["difference"] for row in rows if row["target"] in (0.45, 0.3)]
    assert differences == [pytest.approx(value) for value in (2.99, 3.01, -2.99, -3.01)]


def test_comparison_table_names_its_generator(tmp_path):
    runs, corner_list, window = write_runs(tmp_path)
    lines = photo.compare_text(photo.compare_rows(runs, corner_list, window=window), runs, window).splitlines()
    assert lines[0].startswith("# generated by python -m donor_lattice.benches.photo compare from ")
    assert lines[0].endswith(f"of a signoff run and {window.as_posix()}")
    assert "tt,0.3,3.0470,+18.19,+21.2,+3.01,no" in lines


def test_figure_table_has_a_row_a_corner(tmp_path):
    runs, corner_list, window = write_runs(tmp_path)
    lines = photo.figure_text(runs, corner_list, window).splitlines()
    assert lines[0].startswith("# generated by python -m donor_lattice.benches.photo compare from ")
    assert lines[1].split(",")[:6] == ["corner", "vg_r15_v", "vg_r30_v", "vg_r45_v", "vg_r60_v", "shift_r15_pct"]
    assert [line.split(",")[0] for line in lines[2:]] == ["tt", "ss"]
    assert lines[2].split(",")[6:8] == ["+18.19", "+12.01"]


def test_tool_shifts_from_the_window(tmp_path):
    window = tmp_path / "window.csv"
    window.write_text("# written by the test\n" + WINDOW_HEADER + f"tt,{TOOL_ROW}\n")
    assert photo.tool_shifts("tt", window) == {0.6: 10.6, 0.45: 15.0, 0.3: 21.2, 0.15: 30.2}


@pytest.mark.parametrize("text, message", [
    (None, "window table not found"),
    (WINDOW_HEADER + f"ss,{TOOL_ROW}\n", "0 rows for corner tt"),
    (WINDOW_HEADER + f"tt,{TOOL_ROW}\ntt,{TOOL_ROW}\n", "2 rows for corner tt"),
    (WINDOW_HEADER + "tt,2.98,30.2,21.2,x,10.6\n", "no number in column shift_r45_pct"),
])
def test_garbled_window_fails(tmp_path, text, message):
    window = tmp_path / "window.csv"
    if text is not None:
        window.write_text(text)
    with pytest.raises(PhotoError, match=message):
        photo.tool_shifts("tt", window)


# decks and the setup include

def control_of(text):
    return text[text.index("\n.control"):]


def test_deck_gate_table_covers_every_point():
    text = photo.read_deck()
    table = re.search(r"^bvg VG 0 V = pwl\(v\(point\), (.*)\)$", text, re.M).group(1)
    values = [value.strip() for value in table.split(",")]
    assert [float(value) for value in values[0::2]] == list(range(photo.TABLE_SIZE))
    assert values[1::2] == [f"vg{index}" for index in range(photo.TABLE_SIZE)]


def test_deck_sweeps_the_set_points_and_the_object():
    control = control_of(photo.read_deck())
    last = len(photo.TARGETS)
    assert re.findall(r"^alter vcolumn dc=(\d)\ndc vpoint (\d+) (\d+) 1$", control, re.M) == \
        [(str(column), "0", str(last)) for column in photo.COLUMNS] * 2
    one, five = control.index("write photo_one.raw"), control.index("write photo_five.raw")
    lit = re.findall(r"^alter ip[is](\d+) dc=20n$", control[one:five], re.M)
    assert sorted(set(int(pixel) for pixel in lit)) == [5, 6, 8, 9] and len(lit) == 8
    assert f"\nalter vpoint dc={photo.TARGETS.index(0.45) + 1}\n" in control[:one]
    assert "photo_dark.raw" not in control


def test_dark_deck_reads_every_column_at_0_v():
    text = photo.read_deck()
    control = control_of(photo.dark_deck(text))
    assert photo.dark_deck(text).startswith(text.partition("\n.control")[0].rstrip())
    assert f"\nalter vpoint dc={photo.DARK_POINT}\nalter ipi7 dc=10p\ndc vcolumn 0 15 1\n" in control
    assert "alter ips" not in control
    assert photo.final_points(GATES)[photo.DARK_POINT] == 0.0


def write_level(path, body, replica):
    # an operating point written by ngspice itself, with the body line inside an instance as in the line
    deck = f"""* levels
vsupply vdd33 0 3.3
.subckt box a
vbody vbi 0 {body}
rload a vbi 1k
.ends box
xdut out box
vreplica iref 0 {replica}
.control
op
write {path.name} v(xdut.vbi) v(iref)
quit
.endc
.end
"""
    ngspice.run(deck, path.parent, path.stem)


@pytest.mark.parametrize("one, five", [(2.6563, 2.6570), (2.6570, 2.6563)])
def test_object_levels_in_both_orders(tmp_path, one, five):
    write_level(tmp_path / "photo_one.raw", one, 2.7269)
    write_level(tmp_path / "photo_five.raw", five, 2.7269)
    levels = photo.object_levels(tmp_path)
    assert 1e3 * (levels["five"] - levels["one"]) == pytest.approx(1e3 * (five - one))


@pytest.mark.parametrize("body", [2.7270, 2.7269 - 0.3001])
def test_object_level_off_the_cell_fails(tmp_path, body):
    write_level(tmp_path / "photo_one.raw", body, 2.7269)
    write_level(tmp_path / "photo_five.raw", 2.6563, 2.7269)
    with pytest.raises(PhotoError, match="no operating point of the cell"):
        photo.object_levels(tmp_path)


def test_missing_object_run_fails(tmp_path):
    write_level(tmp_path / "photo_one.raw", 2.6563, 2.7269)
    with pytest.raises(PhotoError, match="ngspice wrote no"):
        photo.object_levels(tmp_path)


@pytest.mark.parametrize("text, message", [
    (".include photo_setup.inc\n.control\n.endc\n.end\n", "must be a title"),
    ("photo\n.control\n.endc\n.end\n", "does not include photo_setup.inc"),
    ("photo\n.include photo_setup.inc\n.end\n", "no .control block"),
])
def test_garbled_deck_fails(tmp_path, text, message):
    path = tmp_path / "photo.sp"
    path.write_text(text)
    with pytest.raises(PhotoError, match=message):
        photo.read_deck(path)


def test_operating_point_deck_lights_pixel_7_bright_then_dim():
    control = control_of(photo.op_deck(photo.read_deck(), 3))
    bright, _, dim = control.partition("alter ipi7 dc=2n")
    assert "alter ipi7 dc=20n" in bright and "alter ips7 dc=20n" in bright and "alter ips7 dc=2n" in dim
    assert "alter vpoint dc=3\n" in bright
    for part in (bright, dim):
        assert re.findall(r"alter vcolumn dc=(\d+)\nop\nprint i\(vsmo\)", part) == ["6", "7", "8"]
    assert "\ndc " not in control and "write" not in control


def test_setup_names_its_generator():
    text = photo.setup_text("tt_hot", "header.spice", "cells.spice", [3.3, 3.2, 3.1], "the search grid")
    lines = text.splitlines()
    assert lines[0] == "* generated by python -m donor_lattice.benches.photo for corner tt_hot, the search grid"
    assert lines[1:3] == [".include header.spice", ".include cells.spice"]
    values = re.findall(r"\bvg(\d+)=(\S+)", text)
    assert [int(index) for index, _ in values] == list(range(photo.TABLE_SIZE))
    assert [value for _, value in values] == ["3.3", "3.2"] + ["3.1"] * (photo.TABLE_SIZE - 2)


@pytest.mark.parametrize("points, message", [
    ([], "1 to 21 points, got 0"),
    ([3.3] * 22, "1 to 21 points, got 22"),
    ([3.3, 3.4], "outside 0 to 3.3 V"),
    ([3.3, -0.1], "outside 0 to 3.3 V"),
    ([3.3, float("nan")], "outside 0 to 3.3 V"),
])
def test_garbled_gate_table_fails(points, message):
    with pytest.raises(PhotoError, match=message):
        photo.table_values(points)


# hand check against ngspice's own print

def test_printed_dark_table_of_one_corner():
    printed = photo.printed_dark(DARK_LOG.read_text())
    reported = [float(value) for value in re.findall(r"^\s+\d+\s+(\S+)$", REPORT.read_text(), re.M)]
    assert len(printed) == photo.PIXELS
    assert [1e9 * value for value in printed] == [pytest.approx(value, rel=1e-5) for value in reported]
    assert photo.compare("dark_floor_na", 0.351216, 1e9 * printed[photo.LIT], 1e-3) < 1e-3


def test_printed_dark_table_with_a_column_missing_fails():
    log = re.sub(r"^15\t.*\n", "", DARK_LOG.read_text(), flags=re.M)
    with pytest.raises(PhotoError, match="expected 0 to 15"):
        photo.printed_dark(log)


def test_two_printed_dark_tables_fail():
    log = DARK_LOG.read_text()
    with pytest.raises(PhotoError, match="more than one printed dark table"):
        photo.printed_dark(log + log)


def test_log_without_a_dark_table_fails():
    with pytest.raises(PhotoError, match=r"holds columns \[\]"):
        photo.printed_dark("ngspice-45 done\n")


def test_shift_from_six_operating_points():
    # the operating points of a check run at tt_hot, with the figure of the signoff run beside
    hand = photo.printed_shift(SHIFT_LOG.read_text())
    bright = (4.426398e-08 + 4.426723e-08) / 2 / 1.475512e-07
    dim = (3.230799e-09 + 3.233582e-09) / 2 / 8.497462e-09
    assert hand == pytest.approx(100 * (dim / bright - 1), rel=1e-12)
    assert photo.compare("shift_r30_signed_pct", 26.7938, hand, photo.HAND_LIMIT) < photo.HAND_LIMIT


def test_shift_log_with_an_operating_point_missing_fails():
    log = SHIFT_LOG.read_text()
    last = re.findall(r"^i\(vsmo\) = .*$", log, re.M)[-1]
    with pytest.raises(PhotoError, match="5 printed operating points"):
        photo.printed_shift(log.replace(last, ""))


@pytest.mark.parametrize("value, message", [("3.0e-08x", "holds no number"), ("nan", "not all positive")])
def test_shift_log_with_a_bad_value_fails(value, message):
    log = SHIFT_LOG.read_text()
    first = re.search(r"^i\(vsmo\) = (\S+)$", log, re.M).group(1)
    with pytest.raises(PhotoError, match=message):
        photo.printed_shift(log.replace(first, value, 1))


@pytest.mark.parametrize("offset", [0.101, -0.101])
def test_hand_check_just_past_its_limit(offset):
    with pytest.raises(PhotoError, match="differ by more than 0.1"):
        photo.compare("shift_r30_signed_pct", 26.7938 + offset, 26.7938, photo.HAND_LIMIT)


@pytest.mark.parametrize("offset", [0.099, -0.099])
def test_hand_check_just_inside_its_limit(offset):
    assert photo.compare("shift_r30_signed_pct", 26.7938 + offset, 26.7938, photo.HAND_LIMIT) == pytest.approx(0.099)


# command line

def test_run_command_outside_signoff_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert photo.main(["run"]) == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err


def test_false_operating_point_of_the_cell_fails(tmp_path):
    write_final(tmp_path)
    path = tmp_path / "photo_dim_7.raw"
    rows = [row for row in sweep_rows(dim_ratios(QUIET_SHIFTS), photo.final_points(GATES)) if row[1] == 7]
    from spicelib import RawWrite, Trace
    raw = RawWrite(plot_name="Transient Analysis", fastacces=False)
    raw.add_trace(Trace("time", np.arange(len(rows), dtype=np.float64)))
    for name, values in zip(("v(point)", "v(column)", "v(vg)", "i(vsmo)"), zip(*rows)):
        raw.add_trace(Trace(name, np.asarray(values, dtype=np.float64)))
    raw.add_trace(Trace("i(viso)", np.full(len(rows), CENTRE)))
    raw.add_trace(Trace("v(xdut.vbi)", np.full(len(rows), -0.6577)))
    raw.add_trace(Trace("v(iref)", np.full(len(rows), 2.7269)))
    raw.save(str(path))
    with pytest.raises(PhotoError, match="operating point is not the cell's"):
        photo.read_final(tmp_path, GATES)


def test_report_of_the_lit_cases_has_no_dark_table(tmp_path):
    write_final(tmp_path)
    bright, dim = photo.read_final(tmp_path, GATES)
    result = photo.figures(bright, dim, GATES)
    assert "dark_floor_na" not in result and "dark_case" not in result
    assert "dark smoothing" not in photo.report(result)