import math

import numpy as np
import pytest
from spicelib import RawWrite, Trace

from conftest import CASES

from donor_lattice.benches import body_bias
from donor_lattice.benches.body_bias import ALPHA, BodyBiasError, Step
from donor_lattice.sizing import corners

REPLICA = 2.7269
DARK = 3.1
VDD = 3.3

# spicelib names each vector after its type, as ngspice's write does
RAW_NAMES = {"time": "time", "vbi": "V(vbi)", "min": "V(xdut.min)", "replica": "V(iref)", "low": "V(pi7)",
             "row_gate": "V(row_gate)", "discharge": "V(discharge)", "supply": "I(vvdd)", "load": "I(vload)",
             "input": "I(vpi7)"}


def write_raw(path, time, skip=()):
    raw = RawWrite(plot_name="Transient Analysis", fastacces=False)
    raw.add_trace(Trace("time", np.asarray(time, dtype=np.float64)))
    for index, (key, name) in enumerate(RAW_NAMES.items()):
        if key != "time" and key not in skip:
            kind = "current" if name.startswith("I(") else "voltage"
            raw.add_trace(Trace(name, np.full(len(time), 2.5 + 0.01 * index), whattype=kind))
    raw.save(str(path))


def ideal(offsets, replica, knee=None, alpha=ALPHA):
    knee = body_bias.knee_target(27) if knee is None else knee
    return [(offset, replica + offset, replica - 0.045 - alpha * max(0.0, offset + knee)) for offset in offsets]


def spot_points(**options):
    return ideal(list(body_bias.SPOT) + body_bias.upper_offsets(REPLICA, DARK, 0.2), REPLICA, **options)


def low_points():
    return ideal(body_bias.LOW, body_bias.LOW_REPLICA)


def bend(points, percent):
    *head, (offset, vl, vbi), (last_offset, last_vl, _) = points
    last = vbi - ALPHA * (1 + percent / 100) * (last_vl - vl)
    return head + [(offset, vl, vbi), (last_offset, last_vl, last)]


def staircase_waves(steps, minimum=lambda step: step.low, spacing=0.25e-6):
    end = steps[-1].end
    time = np.linspace(0.0, end, int(round(end / spacing)) + 1)
    # a point on a step's end belongs to that step
    index = np.minimum(np.searchsorted([step.end for step in steps], time, side="left"), len(steps) - 1)
    waves = {key: np.zeros_like(time) for key in body_bias.TRACES}
    waves["time"] = time
    waves["replica"] = np.array([steps[i].replica for i in index])
    waves["low"] = np.array([steps[i].low for i in index])
    waves["vbi"] = waves["replica"] - 0.05
    waves["min"] = np.array([minimum(steps[i]) for i in index])
    return waves


def middle(waves, step):
    return int(np.argmin(np.abs(waves["time"] - (step.start + step.end) / 2)))


# raw file

def test_raw_file_reads_back(tmp_path):
    time = np.linspace(0, 10e-6, 11)
    write_raw(tmp_path / "bench.raw", time)
    waves = body_bias.read_raw(tmp_path / "bench.raw")
    assert set(waves) == set(body_bias.TRACES)
    assert waves["time"] == pytest.approx(time)
    assert waves["vbi"][0] == pytest.approx(2.51, abs=1e-6)
    assert waves["input"][-1] == pytest.approx(2.59, abs=1e-6)


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(BodyBiasError, match="wrote no"):
        body_bias.read_raw(tmp_path / "none.raw")


@pytest.mark.parametrize("content", [bytes(range(256)) * 8, b"not a raw file\n",
                                     (CASES / "bareline_garbled_raw.txt").read_bytes()])
def test_garbled_raw_file_fails(tmp_path, content):
    (tmp_path / "bench.raw").write_bytes(content)
    with pytest.raises(BodyBiasError):
        body_bias.read_raw(tmp_path / "bench.raw")


def test_raw_file_without_a_trace_fails(tmp_path):
    write_raw(tmp_path / "bench.raw", np.linspace(0, 10e-6, 11), skip=("min",))
    with pytest.raises(BodyBiasError, match="no trace xdut.min"):
        body_bias.read_raw(tmp_path / "bench.raw")


def test_time_going_backwards_fails(tmp_path):
    time = np.linspace(0, 10e-6, 11)
    time[5] = time[3]
    write_raw(tmp_path / "bench.raw", time)
    with pytest.raises(BodyBiasError, match="not rising"):
        body_bias.read_raw(tmp_path / "bench.raw")


# flat windows and settling

@pytest.mark.parametrize("factor, flat", [(0.99, True), (1.01, False)])
def test_flat_window_either_side_of_the_limit(factor, flat):
    step = Step("spot+0.1000", 0.0, 40e-6, REPLICA, REPLICA + 0.1, "dark", False)
    time = np.linspace(0, 40e-6, 401)
    spread = factor * body_bias.FLAT
    waves = {"time": time, "vbi": 2.6 + spread * (np.arange(time.size) % 2)}
    if flat:
        assert body_bias.settled(waves, step) == pytest.approx(2.6 + spread / 2, abs=1e-9)
    else:
        with pytest.raises(BodyBiasError, match="moves"):
            body_bias.settled(waves, step)


def settling_waves(excursion, entry=30e-6):
    time = np.linspace(0, 100e-6, 1001)
    return {"time": time, "vbi": np.where(time < entry, 2.6 + excursion, 2.6)}


def test_settling_time_of_a_step():
    found = body_bias.settle_time(settling_waves(0.02), 0.0, 100e-6, 2.6)
    assert found == pytest.approx(30e-6, abs=0.1e-6)


def test_trace_inside_the_band_settles_at_once():
    assert body_bias.settle_time(settling_waves(0.003), 0.0, 100e-6, 2.6) == 0.0


def test_trace_outside_the_band_at_the_end_fails():
    with pytest.raises(BodyBiasError, match="still outside"):
        body_bias.settle_time(settling_waves(0.02, entry=200e-6), 0.0, 100e-6, 2.6)


@pytest.mark.parametrize("margin, expected", [(0.1e-3, 30e-6), (-0.1e-3, 0.0)])
def test_settling_band_edge(margin, expected):
    waves = settling_waves(body_bias.SETTLE_BAND + margin)
    assert body_bias.settle_time(waves, 0.0, 100e-6, 2.6) == pytest.approx(expected, abs=0.1e-6)


# slope, largest and crossing

@pytest.mark.parametrize("values, expected", [([1, -3], -3), ([-3, 1], -3), ([3, -1], 3), ([-1, 3], 3)])
def test_largest_keeps_its_sign(values, expected):
    assert body_bias.largest(values) == expected


def test_largest_of_nothing_fails():
    with pytest.raises(BodyBiasError):
        body_bias.largest([])


def test_slope():
    assert body_bias.slope([(0.1, 2.0), (0.2, 1.946)]) == pytest.approx(-0.54)
    assert body_bias.slope([(0.0, 1.0), (1.0, 3.1), (2.0, 4.9), (3.0, 7.0)]) == pytest.approx(1.98)


@pytest.mark.parametrize("points", [[], [(0.1, 2.0)]])
def test_slope_needs_two_points(points):
    with pytest.raises(BodyBiasError, match="two points"):
        body_bias.slope(points)


def test_crossing_rising_and_falling():
    time = np.linspace(0, 10e-9, 11)
    assert body_bias.crossing(time, time * 1e8, 0.35, 0.0, falling=False) == pytest.approx(3.5e-9)
    assert body_bias.crossing(time, 1 - time * 1e8, 0.35, 0.0, falling=True) == pytest.approx(6.5e-9)


def test_crossing_after_start():
    time = np.linspace(0, 10e-9, 11)
    values = np.array([1.0, 0.0, 0.0, 1.0, 1.0, 1.0, 0.6, 0.2, 0.0, 0.0, 0.0])
    assert body_bias.crossing(time, values, 0.3, 2.5e-9, falling=True) == pytest.approx(6.75e-9)


def test_no_crossing_fails():
    time = np.linspace(0, 10e-9, 11)
    with pytest.raises(BodyBiasError, match="no fall below"):
        body_bias.crossing(time, np.ones_like(time), 0.3, 0.0, falling=True)


# knee and alpha

def test_knee_of_the_ideal_law():
    knee, error = body_bias.knee_figures(spot_points(), REPLICA, 27)
    assert knee == pytest.approx(body_bias.knee_target(27), abs=1e-9)
    assert error == pytest.approx(0.0, abs=1e-9)


def test_shifted_knee_shows_its_error():
    _, error = body_bias.knee_figures(spot_points(knee=body_bias.knee_target(27) + 0.011), REPLICA, 27)
    assert error == pytest.approx(0.011, abs=1e-9)
    assert error > 0.010


def test_rising_transfer_fails():
    with pytest.raises(BodyBiasError, match="rises"):
        body_bias.knee_figures(spot_points(alpha=-ALPHA), REPLICA, 27)


def test_knee_needs_every_fit_step():
    spot = [point for point in spot_points() if point[0] != 0.05]
    with pytest.raises(BodyBiasError, match="knee fit"):
        body_bias.knee_figures(spot, REPLICA, 27)


def test_alpha_of_the_ideal_law():
    alpha, alpha_low, deviation = body_bias.alpha_figures(spot_points(), low_points())
    assert alpha == pytest.approx(ALPHA)
    assert alpha_low == pytest.approx(ALPHA)
    assert deviation == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("percent", [3.1, -3.1])
def test_one_local_secant_off(percent):
    _, _, deviation = body_bias.alpha_figures(bend(spot_points(), percent), low_points())
    assert deviation == pytest.approx(percent, abs=1e-6)
    assert abs(deviation) > 3


@pytest.mark.parametrize("spot, low, expected", [(3.1, -4.0, -4.0), (-4.0, 3.1, -4.0),
                                                 (4.0, -3.1, 4.0), (-3.1, 4.0, 4.0)])
def test_larger_departure_wins_with_its_sign(spot, low, expected):
    _, _, deviation = body_bias.alpha_figures(bend(spot_points(), spot), bend(low_points(), low))
    assert deviation == pytest.approx(expected, abs=1e-6)


# second simulation

HAND = {"offset_mv": 45.0, "alpha_meas": 0.54, "tie_mv": 0.2, "supply_ua": 11.9, "pulldown_ma": 1.5}


def test_equal_figures_agree():
    assert body_bias.compare(dict(HAND), dict(HAND)) == {name: 0.0 for name in HAND}


@pytest.mark.parametrize("name", list(body_bias.CHECK_LIMITS))
@pytest.mark.parametrize("sign", [1, -1])
def test_difference_either_side_of_its_limit(name, sign):
    limit = body_bias.CHECK_LIMITS[name]
    inside = dict(HAND, **{name: HAND[name] + sign * 0.99 * limit})
    assert abs(body_bias.compare(inside, HAND)[name]) < limit
    beyond = dict(HAND, **{name: HAND[name] + sign * 1.01 * limit})
    with pytest.raises(BodyBiasError, match=name):
        body_bias.compare(beyond, HAND)


@pytest.mark.parametrize("name", list(body_bias.CHECK_SHARES))
@pytest.mark.parametrize("sign", [1, -1])
def test_share_either_side_of_its_limit(name, sign):
    share = body_bias.CHECK_SHARES[name]
    inside = dict(HAND, **{name: HAND[name] * (1 + sign * 0.99 * share)})
    assert abs(body_bias.compare(inside, HAND)[name]) < share
    beyond = dict(HAND, **{name: HAND[name] * (1 + sign * 1.01 * share)})
    with pytest.raises(BodyBiasError, match=name):
        body_bias.compare(beyond, HAND)


def test_share_needs_a_positive_operating_point():
    with pytest.raises(BodyBiasError, match="not a positive"):
        body_bias.compare(dict(HAND), dict(HAND, pulldown_ma=-1.5))


@pytest.mark.parametrize("name, bench", [("offset_mv", 90.0), ("tie_mv", 0.4), ("supply_ua", 23.8),
                                         ("pulldown_ma", 0.75)])
def test_gross_disagreement_fails(name, bench):
    hand = dict(HAND, tie_mv=-0.4)
    with pytest.raises(BodyBiasError, match=name):
        body_bias.compare(dict(hand, **{name: bench}), hand)


@pytest.mark.parametrize("value", [None, float("nan"), True])
def test_compare_needs_finite_numbers(value):
    bench = dict(HAND, alpha_meas=value)
    if value is None:
        del bench["alpha_meas"]
    with pytest.raises(BodyBiasError, match="finite number"):
        body_bias.compare(bench, HAND)


# mismatch statistics

def test_sigma_and_its_bound():
    values = np.random.default_rng(7).normal(45.0, 2.0, 30)
    sigma, bound = body_bias.sigma_bound(values)
    assert sigma == pytest.approx(np.std(values, ddof=1))
    assert bound == pytest.approx(3 * sigma * math.sqrt(29 / 19.768))


@pytest.mark.parametrize("values", [[1.0] * 29, [1.0] * 29 + [float("nan")]])
def test_sigma_bound_refuses(values):
    with pytest.raises(BodyBiasError):
        body_bias.sigma_bound(values)


# reports

def test_report_reads_back(tmp_path):
    path = tmp_path / "command.log"
    path.write_text("offset_mv = 45.1\n\n  alpha_meas=0.54  \n")
    assert body_bias.read_report(path) == {"offset_mv": 45.1, "alpha_meas": 0.54}


@pytest.mark.parametrize("text, message", [("offset_mv = abc\n", "not a number"),
                                           ("offset_mv = 45\noffset_mv = 46\n", "twice"),
                                           ("offset_mv = nan\n", "not a finite"),
                                           ("body_bias at tt\noffset_mv = 45\n", "unparsed line")])
def test_bad_report_fails(tmp_path, text, message):
    (tmp_path / "command.log").write_text(text)
    with pytest.raises(BodyBiasError, match=message):
        body_bias.read_report(tmp_path / "command.log")


def test_missing_report_fails(tmp_path):
    with pytest.raises(BodyBiasError, match="not found"):
        body_bias.read_report(tmp_path / "command.log")


def test_report_order():
    text = body_bias.report({"extra_mv": 1.0, "wake_us": 2.0, "replica_v": 2.7})
    assert [line.split()[0] for line in text.splitlines()] == ["replica_v", "wake_us", "extra_mv"]


def test_report_refuses_nan():
    with pytest.raises(BodyBiasError, match="offset_mv"):
        body_bias.report({"offset_mv": float("nan")})


# replica level

def replica_table(path, *rows):
    path.write_text("# written by the test\ncorner,process,temp_c,replica_v\n" + "".join(row + "\n" for row in rows))
    return path


def test_replica_level_of_a_corner(tmp_path):
    table = replica_table(tmp_path / "table.csv", "tt,tt,27,2.7269", "ss,ss,27,2.7214")
    assert body_bias.replica_level("ss", table) == 2.7214


@pytest.mark.parametrize("rows", [("tt,tt,27,2.7269",), ("ss,ss,27,2.7214", "ss,ss,27,2.7214"),
                                  ("ss,ss,27,abc",), ("ss,ss,27,1.9",), ("ss,ss,27,3.4",), ("ss,ss,27,nan",)])
def test_replica_level_refuses(tmp_path, rows):
    with pytest.raises(BodyBiasError):
        body_bias.replica_level("ss", replica_table(tmp_path / "table.csv", *rows))


def test_missing_replica_table_fails(tmp_path):
    with pytest.raises(BodyBiasError, match="not found"):
        body_bias.replica_level("tt", tmp_path / "none.csv")


# schedule

def test_upper_offsets_end_on_the_dark_level():
    assert body_bias.upper_offsets(REPLICA, DARK, 0.2) == pytest.approx([0.2, 0.3, DARK - REPLICA])


@pytest.mark.parametrize("mismatch", [False, True])
def test_schedule_is_contiguous(mismatch):
    steps = body_bias.schedule(REPLICA, DARK, VDD, mismatch)
    assert [step.name for step in steps[:2]] == ["off", "wake"]
    assert steps[0].start == 0.0
    assert all(after.start == before.end for before, after in zip(steps, steps[1:]))


def test_mismatch_schedule_has_its_steps():
    steps = body_bias.schedule(REPLICA, DARK, VDD, mismatch=True)
    assert [step.name for step in steps[2:]] == [f"mismatch{offset:+.4f}" for offset in body_bias.MISMATCH]


def test_low_staircase_stops_below_the_dark_level():
    dark = 2.55
    low = body_bias.by_kind(body_bias.schedule(2.3, dark, VDD), "low")
    assert [step.name for step in low] == [f"low{offset:+.4f}" for offset in body_bias.LOW[:-1]]
    assert all(step.low < dark - body_bias.DARK_MARGIN for step in low)


def test_dark_level_too_close_above_the_replica_fails():
    with pytest.raises(BodyBiasError, match="too close"):
        body_bias.schedule(REPLICA, REPLICA + 0.21, VDD)


# figures from waves

@pytest.mark.parametrize("first, second", [(0.3e-3, -0.5e-3), (-0.5e-3, 0.3e-3), (0.5e-3, -0.3e-3),
                                           (-0.3e-3, 0.5e-3)])
def test_tie_keeps_the_larger_departure_with_its_sign(first, second):
    steps = body_bias.schedule(REPLICA, DARK, VDD)
    departures = {"tied+0.0250": first, "tied+0.2000": second}
    waves = staircase_waves(steps, lambda step: step.low + departures.get(step.name, 0.0))
    expected = first if abs(first) > abs(second) else second
    assert body_bias.tie_error(waves, steps) == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("wake, flash", [(8e-3, 12e-3), (12e-3, 8e-3)])
def test_excess_over_wake_and_flash(wake, flash):
    steps = body_bias.schedule(REPLICA, DARK, VDD)
    waves = staircase_waves(steps)
    for name, peak in (("wake", wake), ("flash", flash), ("spot+0.1000", 0.03)):
        step = body_bias.step_named(steps, name)
        waves["vbi"][middle(waves, step)] = step.replica + peak
    assert body_bias.excess(waves, steps) == pytest.approx(max(wake, flash))


def test_row_gate_where_the_body_line_passes_0v3():
    steps = body_bias.schedule(REPLICA, DARK, VDD)
    waves = staircase_waves(steps)
    entry = body_bias.step_named(steps, "entry")
    after = np.clip((waves["time"] - entry.start) / 4e-6, 0.0, 1.0)
    waves["vbi"] = np.where(waves["time"] < entry.start, 2.6, 2.6 * (1 - after))
    waves["row_gate"] = VDD * np.clip((waves["time"] - entry.start) / 8e-6, 0.0, 1.0)
    # VBI passes 0.3 V at 4 us * 2.3 / 2.6 into the step, while the gate is still rising
    assert body_bias.entry_gate(waves, steps) == pytest.approx(VDD * 0.5 * 2.3 / 2.6, rel=1e-3)


# body line surgery

LINE = """* extracted by magic
.subckt retina_line VDD33 VSS VG PI7
X0 VBI G1 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X1 VDD33 VBI OUT VDD33 sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X2 OUT G2 VBI VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X3 PS1 VG PS0 vbi sky130_fd_pr__nfet_g5v0d10v5 ad=2.93 pd=20.48 as=2.93 ps=20.48 w=20.19 l=1
X4 VSS PI7 xpixel7_ei sky130_fd_pr__pnp_05v5_W3p40L3p40
C0 VBI VSS 1.2f
.ends retina_line
"""


def test_surgery_takes_out_the_generator():
    text, removed = body_bias.exposed(LINE)
    lines = text.splitlines()
    assert removed == 3
    assert lines[1] == ".subckt retina_line VDD33 VSS VG PI7 VBI"
    assert [line.split()[0] for line in lines[2:-1]] == ["X3", "X4", "C0"]


@pytest.mark.parametrize("text, message", [
    (LINE.replace("PS0 vbi", "PS0 VSS"), "no transistor"),
    (LINE + LINE.replace("* extracted by magic\n", ""), "2 definitions"),
    (LINE.replace(" w=20.19 l=1", "\n+ w=20.19 l=1"), "continuation"),
    (LINE.replace("VG PI7\n", "VG PI7 VBI\n"), "port"),
])
def test_surgery_refuses(text, message):
    with pytest.raises(BodyBiasError, match=message):
        body_bias.exposed(text)


def test_surgery_behind_another_subcircuit():
    other = ".subckt other A VBI\nX9 VBI A A A sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends other\n"
    text, removed = body_bias.exposed(other + LINE)
    assert removed == 3
    assert ".subckt retina_line VDD33 VSS VG PI7 VBI" in text.splitlines()
    assert "X3 PS1 VG PS0 vbi" in text
    assert "X9 VBI A A A" in text


def test_surgery_needs_the_end_of_the_cell():
    with pytest.raises(BodyBiasError, match="no .ends"):
        body_bias.exposed(LINE.replace(".ends retina_line\n", ""))

def write_reports(runs, corner_list, skip=None):
    for corner in corner_list:
        figures = {name: 1.5 for name in body_bias.TABLE_FIGURES if (corner.name, name) != skip}
        folder = runs / "body_bias" / corner.name
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(body_bias.report(figures) + "\n")


def test_table_of_every_corner(tmp_path):
    corner_list = corners.load(corners.LIMITS)
    write_reports(tmp_path, corner_list)
    lines = body_bias.table_text(tmp_path, corner_list).splitlines()
    assert lines[0].startswith("# generated by")
    assert lines[1] == "corner,process,temp_c," + ",".join(body_bias.TABLE_FIGURES)
    assert [line.split(",")[0] for line in lines[2:]] == [corner.name for corner in corner_list]


def test_table_needs_every_figure(tmp_path):
    corner_list = corners.load(corners.LIMITS)
    write_reports(tmp_path, corner_list, skip=("ss", "knee_mv"))
    with pytest.raises(BodyBiasError, match="report of ss lacks knee_mv"):
        body_bias.table_text(tmp_path, corner_list)


def write_samples(runs, count, skip=None):
    values = np.random.default_rng(3).normal(0.0, 1.0, (count, 2))
    for index, (offset, alpha) in enumerate(values):
        folder = runs / "body_bias_mc" / f"{index:02d}"
        folder.mkdir(parents=True)
        figures = {"offset_vr_mv": 45 + offset, "alpha_meas": ALPHA, "alpha_pct": alpha}
        figures.pop(skip if index == 0 else None, None)
        (folder / "command.log").write_text(body_bias.report(figures) + "\n")


def test_mismatch_figures_of_thirty_samples(tmp_path):
    write_samples(tmp_path, 30)
    samples = body_bias.sample_reports(tmp_path)
    text = body_bias.mismatch_text(samples)
    assert len(samples) == 30
    assert [line.split(":")[0] for line in text.splitlines()] == ["offset_vr_mv", "alpha_pct"]


def test_sample_without_alpha_fails(tmp_path):
    write_samples(tmp_path, 30, skip="alpha_pct")
    with pytest.raises(BodyBiasError, match="1 samples lack alpha_pct"):
        body_bias.mismatch_text(body_bias.sample_reports(tmp_path))


def test_no_samples_fails(tmp_path):
    with pytest.raises(BodyBiasError, match="no mismatch samples"):
        body_bias.sample_reports(tmp_path)


# command line

def test_no_command():
    assert body_bias.main([]) == 2


def test_check_on_a_missing_netlist(tmp_path, capsys):
    assert body_bias.main(["check", "--netlist", str(tmp_path / "none.spice"), "--folder", str(tmp_path)]) == 1
    assert "not found" in capsys.readouterr().err


def test_table_on_a_missing_run(tmp_path, capsys):
    csv = tmp_path / "body_bias.csv"
    assert body_bias.main(["table", "--runs", str(tmp_path / "none"), "--csv", str(csv)]) == 1
    assert "not found" in capsys.readouterr().err
    assert not csv.exists()


def test_table_without_samples_keeps_the_old_csv(tmp_path, capsys):
    write_reports(tmp_path, corners.load(corners.LIMITS))
    csv = tmp_path / "body_bias.csv"
    csv.write_text("old\n")
    assert body_bias.main(["table", "--runs", str(tmp_path), "--csv", str(csv)]) == 1
    assert "no mismatch samples" in capsys.readouterr().err
    assert csv.read_text() == "old\n"
