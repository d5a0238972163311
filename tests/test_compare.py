import subprocess
import sys

import pytest

from conftest import CASES, REPOSITORY

from donor_lattice import design as design_file
from donor_lattice import ngspice
from donor_lattice.sizing import bareline, compare, corners
from donor_lattice.sizing.compare import CompareError, Row

DESIGN = CASES / "pixel_bareline.toml"


def agreeing_row(name="tt"):
    return Row(corner=name, offset=0.0987, tool_vbi=2.63, bare_vbi=2.63,
               gates={0.15: 3.135, 0.3: 3.176, 0.45: 3.213, 0.6: 3.255},
               tool_shift={0.15: -60.0, 0.3: -39.5, 0.45: -24.3, 0.6: -12.1},
               bare_ratio={0.3: 0.31, 0.6: 0.59},
               bare_shift={0.3: -37.7, 0.45: -21.9, 0.6: -11.2})


# agreement rule

@pytest.mark.parametrize("target", [0.3, 0.6])
@pytest.mark.parametrize("factor, agrees", [(1.0999, True), (1.1001, False), (0.9001, True), (0.8999, False)])
def test_ratio_limit(target, factor, agrees):
    assert compare.ratio_agrees(target * factor, target) is agrees


@pytest.mark.parametrize("first, second, agrees", [
    (-20.0, -24.99, True),
    (-20.0, -25.01, False),
    (3.0, 7.99, True),
    (3.0, 8.01, False),
    (0.5, -0.5, False),
    (2.0, 0.0, True),
])
def test_shift_limit_in_both_orders(first, second, agrees):
    assert compare.shift_agrees(first, second) is agrees
    assert compare.shift_agrees(second, first) is agrees


def test_agreeing_row_passes():
    assert compare.verdict(agreeing_row()) == ("pass", [])


@pytest.mark.parametrize("change, words", [
    (lambda row: row.bare_ratio.update({0.6: 0.6 * 1.1001}), "ratio 0.6601 at the tool's 0.6"),
    (lambda row: row.bare_ratio.update({0.3: 0.3 * 0.8999}), "ratio 0.2700 at the tool's 0.3"),
    (lambda row: row.bare_shift.update({0.45: -24.3 + 5.01}), "decade shift at 0.45"),
    (lambda row: row.tool_shift.update({0.3: -37.7 - 5.01}), "decade shift at 0.3"),
    (lambda row: (row.tool_shift.update({0.6: 1.0}), row.bare_shift.update({0.6: -1.0})), "decade shift at 0.6"),
])
def test_one_point_outside_is_a_miss(change, words):
    row = agreeing_row()
    change(row)
    result, reasons = compare.verdict(row)
    assert result == "miss"
    assert len(reasons) == 1 and words in reasons[0]


def test_failure_is_never_a_pass():
    row = agreeing_row()
    row.failures.append("bare line decade at 0.3: ngspice reported 'no convergence'")
    assert compare.verdict(row) == ("failed", row.failures)


# one corner

def test_failed_simulation_fails_the_corner(monkeypatch, tmp_path):
    def replica_base(design, corner, current, folder):
        return 2.7287

    def decade(*arguments, **options):
        raise ngspice.NgspiceError("ngspice reported 'a DC step needed the transient operating point'")

    def walk(*arguments, **options):
        return bareline.Walk(vg=3.2, ratio=0.3, bases=(2.7,) * bareline.PIXELS)

    monkeypatch.setattr(bareline, "replica_base", replica_base)
    monkeypatch.setattr(bareline, "decade", decade)
    monkeypatch.setattr(bareline, "walk", walk)
    row = compare.compare_corner(design_file.load(DESIGN), corners.by_name("tt"), 0.0987,
                                 REPOSITORY / "design" / "kit_characterisation.json", tmp_path)
    result, reasons = compare.verdict(row)
    assert result == "failed"
    assert [reason.split(":")[0] for reason in reasons] == [
        "bare line decade at 0.3", "bare line decade at 0.45", "bare line decade at 0.6"]
    assert set(row.bare_ratio) == {0.3, 0.6}


def test_missing_characterisation_fails_the_corner(tmp_path):
    row = compare.compare_corner(design_file.load(DESIGN), corners.by_name("tt"), 0.0987,
                                 tmp_path / "kit.json", tmp_path)
    assert compare.verdict(row)[0] == "failed"


# command line

def fake_corner(design, corner, offset, characterisation, folder):
    if corner.name == "ss":
        raise RuntimeError("worker lost")
    row = agreeing_row(corner.name)
    if corner.name == "ff":
        row.failures.append("bare line ratio at 0.6: ngspice reported 'no convergence'")
    return row


def test_failed_corners_are_counted_as_misses(monkeypatch, capsys, tmp_path):
    monkeypatch.setattr(compare, "compare_corner", fake_corner)
    arguments = [str(DESIGN), "--offset", "0.0987", "--corner", "tt", "--corner", "ss", "--corner", "ff",
                 "--workers", "1", "--folder", str(tmp_path), "--csv", str(tmp_path / "compare.csv")]
    assert compare.main(arguments) == 0
    output = capsys.readouterr().out.splitlines()
    assert output[-1] == "misses = 2 of 3"
    assert "ss: failed, the worker stopped with RuntimeError: worker lost" in output
    assert "ff: failed, bare line ratio at 0.6: ngspice reported 'no convergence'" in output
    assert [line.split()[-1] for line in output if line.split()[0] in ("tt", "ss", "ff")] == ["pass", "failed",
                                                                                             "failed"]
    table = (tmp_path / "compare.csv").read_text().splitlines()
    assert table[0].startswith("# generated by python -m donor_lattice.sizing.compare ")
    assert "--offset 0.0987" in table[0] and "--corner ss" in table[0]
    assert table[1].split(",")[:2] == ["corner", "result"]
    assert [line.split(",")[1] for line in table[2:]] == ["pass", "failed", "failed"]


def test_missing_design_file_fails(tmp_path):
    with pytest.raises(design_file.DesignError, match="not found"):
        compare.main([str(tmp_path / "missing.toml"), "--offset", "0.1", "--folder", str(tmp_path)])


def test_missing_design_file_exits_with_an_error(tmp_path):
    run = subprocess.run([sys.executable, "-m", "donor_lattice.sizing.compare", str(tmp_path / "missing.toml"),
                          "--offset", "0.1", "--folder", str(tmp_path)],
                         cwd=REPOSITORY, capture_output=True, text=True, timeout=120)
    assert run.returncode == 1
    assert "missing.toml: design file not found" in run.stderr


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(corners.CornerError, match="nocorner"):
        compare.main([str(DESIGN), "--offset", "0.1", "--corner", "nocorner", "--folder", str(tmp_path)])


@pytest.mark.parametrize("workers", ["0", "-2", "four"])
def test_bad_worker_count_fails(workers):
    with pytest.raises(SystemExit):
        compare.parser().parse_args([str(DESIGN), "--offset", "0.1", "--workers", workers])


# offsets from the window table

def test_window_offsets_per_corner():
    assert compare.window_offsets(CASES / "window_two_corners.csv", ["ss_cold", "tt"]) == {"ss_cold": 0.075,
                                                                                          "tt": 0.05}


@pytest.mark.parametrize("path, words", [
    (CASES / "window_two_corners.csv", "no offset_v for ff"),
    (CASES / "window_no_offset.csv", "no readable"),
    (CASES / "window_missing.csv", "not found"),
])
def test_bad_window_table_fails(path, words):
    with pytest.raises(CompareError, match=words):
        compare.window_offsets(path, ["tt", "ff"])


def test_moved_gate_bias_is_listed():
    row = agreeing_row()
    row.taken = {0.3: 3.176 + 50e-6, 0.45: 3.213 + 5e-9, 0.6: 3.255 - 100e-6}
    assert compare.moved(row) == "0.3:+50 0.6:-100"
