import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from conftest import CASES, REPOSITORY

from donor_lattice import design as design_file
from donor_lattice import ngspice
from donor_lattice.sizing import bareline, corners
from donor_lattice.sizing.bareline import BarelineError

START = 1e-6
READ = ngspice.read
TIME = np.linspace(0, 500e-6, 5001)


def approach(final=1.0, tau=10e-6):
    return np.where(TIME < START, 0.0, final * (1 - np.exp(-(TIME - START) / tau)))


# settling

def test_exponential_settles_at_its_time_constant():
    assert bareline.settle_time(TIME, approach(), START) == pytest.approx(10e-6 * np.log(100), rel=1e-3)


def test_negative_output_settles_alike():
    assert bareline.settle_time(TIME, approach(-1.0), START) == pytest.approx(
        bareline.settle_time(TIME, approach(1.0), START))


@pytest.mark.parametrize("excursion, expected", [
    (0.0099, 0.0),
    (0.0101, 49.00099e-6),
])
def test_step_just_inside_and_outside_the_band(excursion, expected):
    difference = np.where(TIME < START, 0.0, 1.0)
    difference[(TIME >= START) & (TIME <= 50e-6 + 1e-12)] += excursion
    assert bareline.settle_time(TIME, difference, START) == pytest.approx(expected, abs=1e-9)


def test_second_excursion_sets_the_settling_time():
    difference = approach()
    difference[(TIME >= 100e-6) & (TIME < 120e-6 - 1e-12)] += 0.02
    assert bareline.settle_time(TIME, difference, START) == pytest.approx(118.95e-6, abs=0.01e-6)


def test_slow_tail_is_a_short_run():
    with pytest.raises(BarelineError, match="too short"):
        bareline.settle_time(TIME, approach(tau=200e-6), START)


@pytest.mark.parametrize("drift, flat", [(0.0009, True), (0.0011, False)])
def test_tail_flatness_limit(drift, flat):
    tail = TIME >= 450e-6
    difference = np.where(TIME < START, 0.0, 1.0)
    difference[tail] += drift * (TIME[-1] - TIME[tail]) / 50e-6
    if flat:
        assert bareline.settle_time(TIME, difference, START) == 0.0
    else:
        with pytest.raises(BarelineError, match="too short"):
            bareline.settle_time(TIME, difference, START)


@pytest.mark.parametrize("time, difference", [
    ([], []),
    (TIME, approach()[:-1]),
    (TIME[::-1], approach()),
    (TIME, np.where(TIME > 200e-6, np.nan, 1.0)),
    (TIME, np.zeros_like(TIME)),
])
def test_bad_waveform_fails(time, difference):
    with pytest.raises(BarelineError):
        bareline.settle_time(time, difference, START)


# ratio

def line_currents(lit, left, right):
    currents = np.full(bareline.PIXELS, 100.0)
    currents[lit] = 10.0
    if lit > 0:
        currents[lit - 1] = left
    if lit < bareline.PIXELS - 1:
        currents[lit + 1] = right
    return currents


@pytest.mark.parametrize("left, right", [(2.0, 4.0), (4.0, 2.0)])
def test_ratio_averages_unequal_neighbours(left, right):
    assert bareline.ratio(line_currents(7, left, right), 7) == pytest.approx(0.3)


@pytest.mark.parametrize("lit", [0, 15])
def test_ratio_at_the_ends_has_one_neighbour(lit):
    assert bareline.ratio(line_currents(lit, 3.0, 3.0), lit) == pytest.approx(0.3)


def test_ratio_of_a_sweep():
    currents = np.stack([line_currents(7, 2.0, 4.0), line_currents(7, 6.0, 6.0)])
    assert bareline.ratio(currents, 7) == pytest.approx([0.3, 0.6])


@pytest.mark.parametrize("currents, lit", [
    (np.ones(15), 7),
    (np.ones(16), 16),
    (np.ones(16), -1),
])
def test_ratio_rejects_bad_input(currents, lit):
    with pytest.raises(BarelineError):
        bareline.ratio(currents, lit)


# sanity check

@pytest.mark.parametrize("value", [-1e-15, 0.0, np.nan, np.inf])
def test_bad_emitter_current_is_rejected(value):
    currents = np.full((3, bareline.PIXELS), 1e-9)
    currents[1, 4] = value
    with pytest.raises(BarelineError, match=r"\(1, 4\)"):
        bareline.check_currents(currents)


def test_small_positive_currents_pass():
    currents = np.full((3, bareline.PIXELS), 1e-17)
    assert bareline.check_currents(currents) is not None


# crossing and sweep steps

@pytest.mark.parametrize("order", [slice(None), slice(None, None, -1)])
def test_crossing_in_either_order(order):
    gates = np.array([3.1, 3.2, 3.3])[order]
    ratios = np.array([0.1, 0.4, 0.7])[order]
    assert bareline.crossing(gates, ratios, 0.3) == pytest.approx(3.1 + 0.2 / 3)


@pytest.mark.parametrize("target", [0.05, 0.8])
def test_crossing_outside_the_sweep(target):
    assert bareline.crossing([3.1, 3.2, 3.3], [0.1, 0.4, 0.7], target) is None


def test_crossing_needs_matching_arrays():
    with pytest.raises(BarelineError):
        bareline.crossing([3.1, 3.2, 3.3], [0.1, 0.4], 0.3)


def test_gate_steps_run_downward():
    values, step = bareline.gate_steps([3.1, 3.3, 3.2])
    assert list(values) == [3.3, 3.2, 3.1]
    assert step == pytest.approx(0.1)


@pytest.mark.parametrize("gates", [[], [3.3, 3.2, 3.0], [3.3, 3.3, 3.2], [3.3, np.nan]])
def test_gate_steps_reject_bad_sweeps(gates):
    with pytest.raises(BarelineError):
        bareline.gate_steps(gates)


# result files

@pytest.fixture
def no_ngspice(monkeypatch):
    def run(deck, folder, name="bench"):
        folder.mkdir(parents=True, exist_ok=True)
        (folder / f"{name}.log").write_text("ngspice-45 done\n")
        return folder
    monkeypatch.setattr(ngspice, "run", run)


def test_missing_profile_raw_fails(pixel_design, no_ngspice, tmp_path):
    with pytest.raises(ngspice.NgspiceError, match="wrote no"):
        bareline.profile(pixel_design, corners.by_name("tt"), 2.6, [3.3, 3.2], 20e-9, 7, tmp_path, base=2.7)


def test_missing_wakeup_raw_fails(pixel_design, no_ngspice, tmp_path):
    with pytest.raises(ngspice.NgspiceError, match="wrote no"):
        bareline.wakeup(pixel_design, corners.by_name("tt"), 2.6, 3.2, 20e-9, 7, tmp_path)


def test_garbled_profile_raw_fails(pixel_design, monkeypatch, tmp_path):
    def run(deck, folder, name="bench"):
        folder.mkdir(parents=True, exist_ok=True)
        (folder / f"{name}.log").write_text("ngspice-45 done\n")
        shutil.copy(CASES / "bareline_garbled_raw.txt", folder / "profile.raw")
        return folder
    monkeypatch.setattr(ngspice, "run", run)
    with pytest.raises(ngspice.NgspiceError, match="cannot read"):
        bareline.profile(pixel_design, corners.by_name("tt"), 2.6, [3.3, 3.2], 20e-9, 7, tmp_path, base=2.7)


def test_short_sweep_fails(pixel_design, no_ngspice, monkeypatch, tmp_path):
    def read(path, names):
        waves = {name: np.full(2, 1e-9) for name in names}
        waves["gate"] = np.array([3.3, 3.2])
        return waves
    monkeypatch.setattr(ngspice, "read", read)
    with pytest.raises(BarelineError, match="2 points, 3 were asked"):
        bareline.profile(pixel_design, corners.by_name("tt"), 2.6, [3.3, 3.2, 3.1], 20e-9, 7, tmp_path, base=2.7)


# command line

def test_unknown_corner_fails_before_simulation(tmp_path):
    with pytest.raises(corners.CornerError):
        bareline.main(["profile", str(REPOSITORY / "design" / "pixel.toml"), "--corner", "nocorner", "--offset", "0.1",
                       "--folder", str(tmp_path)])


@pytest.mark.parametrize("text", ["3.3:2.9", "2.9:3.3:0.01", "3.3:2.9:0", "high:2.9:0.01"])
def test_bad_gate_range_fails(text):
    with pytest.raises(SystemExit):
        bareline.parser().parse_args(["profile", "design/pixel.toml", "--offset", "0.1", "--gates", text])


def test_gate_range_counts_points():
    assert len(bareline.gate_range("3.3:2.9:0.01")) == 41


# simulation at tt

# the expected figures belong to these sizes, not to the current design file
@pytest.fixture(scope="module")
def first_sizes():
    return design_file.load(CASES / "pixel_bareline.toml")


@pytest.fixture(scope="module")
def typical_sweep(first_sizes, tmp_path_factory):
    corner = corners.by_name("tt")
    folder = tmp_path_factory.mktemp("bareline")
    base = bareline.replica_base(first_sizes, corner, 20e-9, folder / "replica")
    gates, currents = bareline.profile(first_sizes, corner, base - 0.1, [3.3, 3.25, 3.2, 3.15], 20e-9, 7,
                                       folder, base=base)
    return base, gates, currents


def test_replica_base_falls_with_current(first_sizes, typical_sweep, tmp_path):
    base, _, _ = typical_sweep
    brighter = bareline.replica_base(first_sizes, corners.by_name("tt"), 200e-9, tmp_path)
    assert 2.5 < base < 3.0
    assert 0.03 < base - brighter < 0.1


def test_ratio_rises_with_gate_bias(typical_sweep):
    _, gates, currents = typical_sweep
    ratios = bareline.ratio(currents, 7)
    assert list(gates) == pytest.approx([3.3, 3.25, 3.2, 3.15])
    assert np.all(np.diff(ratios) < 0)
    assert 0.6 < ratios[0] < 0.85
    assert ratios[-1] < 0.3
    assert np.all(np.argmax(currents, axis=1) == 7)


def test_short_wakeup_run_is_refused(first_sizes, typical_sweep, tmp_path):
    base, _, _ = typical_sweep
    with pytest.raises(BarelineError, match="too short"):
        bareline.wakeup(first_sizes, corners.by_name("tt"), base - 0.1, 3.2, 20e-9, 7, tmp_path, stop=50e-6)


# decade shift

SWEEP = re.compile(r"^dc (\S+) (\S+) (\S+) (\S+)$", re.MULTILINE)


class FakeLine:
    """stands in for ngspice: the lit pixel carries 10 units, its neighbours 3 at 20 nA and 2 at 2 nA."""

    def __init__(self, failing=(), points_lost=0):
        self.failing = [Path(folder) for folder in failing]
        self.points_lost = points_lost
        self.runs = []
        self.decks = {}

    def run(self, deck, folder, name="bench"):
        folder = Path(folder)
        self.runs.append(folder)
        if folder in self.failing:
            raise ngspice.NgspiceError("ngspice reported 'a DC step needed the transient operating point'")
        folder.mkdir(parents=True, exist_ok=True)
        self.decks[folder] = deck
        return folder

    def read(self, path, names):
        _, start, stop, step = SWEEP.search(self.decks[Path(path).parent]).groups()
        start, stop, step = float(start), float(stop), float(step)
        scale = np.arange(start, stop + step / 2, step)
        scale = scale[:scale.size - self.points_lost]
        waves = {}
        for pixel in range(bareline.PIXELS):
            waves[f"emitter{pixel}"] = np.full(scale.size, 1.0)
        waves["emitter7"] = np.full(scale.size, 10.0)
        neighbour = np.where(scale < 3e-9, 2.0, 3.0) if path.name == "decade.raw" else np.full(scale.size, 3.0)
        waves["emitter6"] = waves["emitter8"] = neighbour
        waves["gate"] = waves["i-sweep"] = scale
        for pixel in range(bareline.PIXELS):
            waves[f"base{pixel}"] = np.full(scale.size, 2.7)
        return {name: waves[name] for name in names}


@pytest.fixture
def fake_line(monkeypatch):
    def install(**options):
        line = FakeLine(**options)
        monkeypatch.setattr(ngspice, "run", line.run)
        monkeypatch.setattr(ngspice, "read", line.read)
        return line
    return install


def test_decade_shift_reads_the_last_stimulus_point(pixel_design, fake_line, tmp_path):
    line = fake_line()
    result = bareline.decade(pixel_design, corners.by_name("tt"), 2.6, 3.2, tmp_path, base=2.7)
    assert result.vg == pytest.approx(3.2, abs=1e-6)
    assert (result.bright, result.dim, result.step) == pytest.approx((0.3, 0.2, 18e-9))
    assert bareline.decade_shift(pixel_design, corners.by_name("tt"), 2.6, 3.2, 0.25, tmp_path, base=2.7) \
        == pytest.approx(-20.0)
    assert line.runs[:2] == [tmp_path / "walk", tmp_path / "decade_18na"]


def test_failed_point_is_taken_beside_it(pixel_design, fake_line, tmp_path):
    sweeps = [tmp_path / "nudge+50uv" / f"decade_{step * 1e9:g}na" for step in bareline.DECADE_STEPS]
    line = fake_line(failing=[tmp_path / "walk"] + sweeps)
    result = bareline.decade(pixel_design, corners.by_name("tt"), 2.6, 3.2, tmp_path, base=2.7)
    assert result.vg == pytest.approx(3.2 - 50e-6, abs=1e-6)
    assert line.runs[-1] == tmp_path / "nudge-50uv" / "decade_18na"


def test_failed_single_step_is_split(pixel_design, fake_line, tmp_path):
    fake_line(failing=[tmp_path / "decade_18na", tmp_path / "decade_6na"])
    result = bareline.decade(pixel_design, corners.by_name("tt"), 2.6, 3.2, tmp_path, base=2.7)
    assert result.step == pytest.approx(1e-9)
    assert result.dim == pytest.approx(0.2)


def test_decade_fails_when_every_point_fails(pixel_design, fake_line, tmp_path):
    walks = [bareline.nudged(tmp_path, nudge) / "walk" for nudge in bareline.NUDGES]
    line = fake_line(failing=walks)
    with pytest.raises(BarelineError, match="failed at every point"):
        bareline.decade(pixel_design, corners.by_name("tt"), 2.6, 3.2, tmp_path, base=2.7)
    assert line.runs == walks


def test_short_stimulus_sweep_fails(pixel_design, fake_line, tmp_path):
    fake_line(points_lost=1)
    with pytest.raises(BarelineError, match="were asked for"):
        bareline.decade(pixel_design, corners.by_name("tt"), 2.6, 3.2, tmp_path, base=2.7)


def test_garbled_decade_raw_fails_without_a_retry(pixel_design, fake_line, monkeypatch, tmp_path):
    line = fake_line()
    fake_read = line.read

    def read(path, names):
        if Path(path).name == "decade.raw":
            shutil.copy(CASES / "bareline_garbled_raw.txt", path)
            return READ(path, names)
        return fake_read(path, names)
    monkeypatch.setattr(ngspice, "read", read)
    with pytest.raises(ngspice.NgspiceError, match="cannot read"):
        bareline.decade(pixel_design, corners.by_name("tt"), 2.6, 3.2, tmp_path, base=2.7)
    assert line.runs == [tmp_path / "walk", tmp_path / "decade_18na"]


def test_missing_walk_raw_fails(pixel_design, no_ngspice, tmp_path):
    with pytest.raises(ngspice.NgspiceError, match="wrote no"):
        bareline.walk(pixel_design, corners.by_name("tt"), 2.6, 3.2, tmp_path, base=2.7)


@pytest.mark.parametrize("vg", [3.3, 3.35, 2.4, float("nan"), True])
def test_gate_outside_the_walk_fails(pixel_design, vg, tmp_path):
    with pytest.raises(BarelineError, match="gate bias"):
        bareline.decade(pixel_design, corners.by_name("tt"), 2.6, vg, tmp_path, base=2.7)


@pytest.mark.parametrize("target", [0.0, -0.3, float("nan")])
def test_bad_target_fails(pixel_design, target, tmp_path):
    with pytest.raises(BarelineError, match="target"):
        bareline.decade_shift(pixel_design, corners.by_name("tt"), 2.6, 3.2, target, tmp_path, base=2.7)


def test_decade_command_needs_a_target_with_a_gate():
    with pytest.raises(SystemExit):
        bareline.main(["decade", "design/pixel.toml", "--offset", "0.1", "--gate", "3.2"])


def test_decade_shift_at_tt(first_sizes, typical_sweep, tmp_path):
    base, gates, currents = typical_sweep
    result = bareline.decade(first_sizes, corners.by_name("tt"), base - 0.1, 3.2, tmp_path, base=base)
    assert result.bright == pytest.approx(bareline.ratio(currents, 7)[np.argmin(np.abs(gates - 3.2))], rel=1e-3)
    assert result.dim < result.bright
    assert -40.0 < result.shift(0.4) < -15.0
