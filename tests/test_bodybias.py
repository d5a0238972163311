import re

import numpy as np
import pytest
from spicelib import RawWrite, Trace

from conftest import CASES

from donor_lattice.benches import bodybias
from donor_lattice.benches.bodybias import BodyBiasError
from donor_lattice.design import REPOSITORY
from donor_lattice.sizing import corners

DECK = REPOSITORY / "benches" / "bodybias.sp"


def line_design():
    from donor_lattice import line as line_file
    return line_file.load(REPOSITORY / "design" / "line.toml")
FINAL = 2.7


def default_discharge(time, case):
    # entry and deselection close the switches 200 ns after the edge, wake-up opens them at the edge
    if case == "wake":
        return np.where(time < bodybias.EDGE, 3.3, 0.0)
    return np.where(time < bodybias.EDGE + 200e-9, 0.0, 3.3)


def write_case(folder, case, gate, time, body, bases, skip=(), discharge=None):
    if discharge is None:
        discharge = default_discharge(np.asarray(time), case)
    raw = RawWrite(plot_name="Transient Analysis", fastacces=False)
    raw.add_trace(Trace("time", np.asarray(time, dtype=np.float64)))
    raw.add_trace(Trace("V(xdut.vbi)", np.asarray(body, dtype=np.float64)))
    if "discharge" not in skip:
        raw.add_trace(Trace("V(xdut.discharge)", np.asarray(discharge, dtype=np.float64)))
    raw.add_trace(Trace("V(iref)", np.asarray(body, dtype=np.float64) + 0.05))
    for index, wave in enumerate(bases):
        if f"ps{index}" not in skip:
            raw.add_trace(Trace(f"V(ps{index})", np.asarray(wave, dtype=np.float64)))
    raw.save(str(folder / f"bodybias_{case}_{gate}.raw"))


def quiet_case(case, points=200):
    # wake-up: every base at FINAL from the edge on, the body line 50 mV below.
    # entry and deselection: the same before the edge, and every node at 0 V
    # within 10 ns after it
    time = np.unique(np.concatenate([np.linspace(0, bodybias.CASES[case], points),
                                     bodybias.EDGE + np.array([0, 10e-9, 100e-9, 200e-9, 300e-9])]))
    if case == "wake":
        level = np.where(time < bodybias.EDGE, 0.0, 1.0)
    else:
        level = np.where(time < bodybias.EDGE + 10e-9, 1.0, 0.0)
    body = (FINAL - 0.05) * level
    bases = np.tile(FINAL * level, (bodybias.PIXELS, 1))
    return time, body, bases


def write_quiet(folder, skip_case=None):
    for gate in bodybias.GATES:
        for case in bodybias.CASES:
            if (case, gate) != skip_case:
                write_case(folder, case, gate, *quiet_case(case))


# excess

@pytest.mark.parametrize("peak", [0.3001, 0.2999])
def test_excess_just_either_side_of_the_bound(tmp_path, peak):
    write_quiet(tmp_path, skip_case=("entry", "vg33"))
    time, body, bases = quiet_case("entry")
    body[120] = bases[:, 120].min() + peak
    write_case(tmp_path, "entry", "vg33", time, body, bases)
    found = bodybias.figures(tmp_path)
    assert found["vbi_excess_v"] == pytest.approx(peak, abs=1e-6)
    assert found["excess_entry_v"] == pytest.approx(peak, abs=1e-6)
    assert (found["vbi_excess_v"] > 0.3) == (peak > 0.3)


@pytest.mark.parametrize("first, second", [(3, 9), (9, 3)])
def test_lowest_base_is_taken_at_every_point(tmp_path, first, second):
    # one base is lowest early and the other late, and the excess peaks late
    write_quiet(tmp_path, skip_case=("wake", "vg0"))
    time, body, bases = quiet_case("wake")
    body[10:] = FINAL - 0.35
    bases[first, 50:100] = FINAL - 0.2
    bases[second, 100:150] = FINAL - 0.3
    body[60] = FINAL - 0.05
    body[140] = FINAL - 0.1
    write_case(tmp_path, "wake", "vg0", time, body, bases)
    assert bodybias.figures(tmp_path)["vbi_excess_v"] == pytest.approx(0.2, abs=1e-6)


@pytest.mark.parametrize("larger, smaller", [(("wake", "vg0"), ("deselect", "vg33")),
                                             (("deselect", "vg33"), ("wake", "vg0"))])
def test_worst_case_over_runs(tmp_path, larger, smaller):
    write_quiet(tmp_path)
    for (case, gate), peak in ((larger, 0.12), (smaller, 0.08)):
        time, body, bases = quiet_case(case)
        lit = np.nonzero(bases[0] == FINAL)[0]
        body[lit[len(lit) // 2]] = FINAL + peak
        write_case(tmp_path, case, gate, time, body, bases)
    found = bodybias.figures(tmp_path)
    assert found["vbi_excess_v"] == pytest.approx(0.12, abs=1e-6)
    assert found[f"excess_{larger[0]}_v"] == pytest.approx(0.12, abs=1e-6)
    assert found[f"excess_{smaller[0]}_v"] == pytest.approx(0.08, abs=1e-6)


# settling

def test_settling_of_an_exponential():
    time = np.linspace(0, 300e-6, 30001)
    tau = 5e-6
    wave = np.where(time < bodybias.EDGE, 0.0, FINAL * (1 - np.exp(-(time - bodybias.EDGE) / tau)))
    expected = tau * np.log(100)
    assert bodybias.settle(time, wave) == pytest.approx(expected, abs=2e-8)


def test_settling_counts_the_last_excursion():
    time = np.linspace(0, 300e-6, 3001)
    wave = np.where(time < bodybias.EDGE, 0.0, FINAL)
    wave[(time > 40e-6) & (time < 50e-6)] = FINAL * 1.02
    assert bodybias.settle(time, wave) == pytest.approx(50e-6 - bodybias.EDGE, abs=2e-7)


@pytest.mark.parametrize("slower, faster", [("vg0", "vg33"), ("vg33", "vg0")])
def test_settling_takes_the_slower_gate_bias(tmp_path, slower, faster):
    write_quiet(tmp_path)
    for gate, tau in ((slower, 8e-6), (faster, 2e-6)):
        time = np.linspace(0, bodybias.CASES["wake"], 30001)
        rise = np.where(time < bodybias.EDGE, 0.0, 1 - np.exp(-(time - bodybias.EDGE) / tau))
        bases = np.tile(FINAL * rise, (bodybias.PIXELS, 1))
        write_case(tmp_path, "wake", gate, time, (FINAL - 0.05) * rise, bases)
    found = bodybias.figures(tmp_path)
    assert found["vbi_settle_us"] == pytest.approx(8 * np.log(100), abs=0.02)
    assert found["base7_settle_us"] == pytest.approx(8 * np.log(100), abs=0.02)


def test_unsettled_wave_fails():
    time = np.linspace(0, 300e-6, 301)
    wave = np.linspace(0, FINAL, 301)
    wave[-1] = FINAL * 1.5
    with pytest.raises(BodyBiasError, match="last tenth"):
        bodybias.settle(time, wave)


def test_zero_final_value_fails():
    time = np.linspace(0, 300e-6, 301)
    with pytest.raises(BodyBiasError, match="0 V"):
        bodybias.settle(time, np.zeros_like(time))


# broken waveforms

def test_missing_waveform_fails(tmp_path):
    write_quiet(tmp_path, skip_case=("deselect", "vg0"))
    with pytest.raises(BodyBiasError, match="wrote no"):
        bodybias.figures(tmp_path)


def test_truncated_waveform_fails(tmp_path):
    write_quiet(tmp_path, skip_case=("deselect", "vg0"))
    time, body, bases = quiet_case("deselect")
    cut = 150
    write_case(tmp_path, "deselect", "vg0", time[:cut], body[:cut], bases[:, :cut])
    with pytest.raises(BodyBiasError, match="stops at"):
        bodybias.figures(tmp_path)


def test_missing_base_fails(tmp_path):
    write_quiet(tmp_path, skip_case=("entry", "vg0"))
    write_case(tmp_path, "entry", "vg0", *quiet_case("entry"), skip=("ps15",))
    with pytest.raises(BodyBiasError, match="no trace ps15"):
        bodybias.figures(tmp_path)


def test_garbled_waveform_fails(tmp_path):
    write_quiet(tmp_path, skip_case=("wake", "vg33"))
    (tmp_path / "bodybias_wake_vg33.raw").write_bytes((CASES / "bareline_garbled_raw.txt").read_bytes())
    with pytest.raises(BodyBiasError):
        bodybias.figures(tmp_path)


def test_time_that_does_not_rise_fails(tmp_path):
    write_quiet(tmp_path, skip_case=("wake", "vg33"))
    time, body, bases = quiet_case("wake")
    time[100] = time[99]
    write_case(tmp_path, "wake", "vg33", time, body, bases)
    with pytest.raises(BodyBiasError, match="does not rise"):
        bodybias.figures(tmp_path)


# command line

def test_post_prints_every_figure(tmp_path, capsys):
    write_quiet(tmp_path)
    assert bodybias.main(["post", str(tmp_path)]) == 0
    printed = dict(re.findall(r"^(\w+) = (\S+)$", capsys.readouterr().out, re.MULTILINE))
    assert set(printed) == {"vbi_excess_v", "excess_wake_v", "excess_entry_v", "excess_deselect_v",
                            "vbi_settle_us", "base7_settle_us", "discharge_lead_ns"}
    assert float(printed["discharge_lead_ns"]) == pytest.approx(190, abs=1)
    assert float(printed["vbi_excess_v"]) == pytest.approx(0.0, abs=1e-6)


def test_post_needs_a_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert bodybias.main(["post"]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_post_fails_on_an_empty_folder(tmp_path, capsys):
    assert bodybias.main(["post", str(tmp_path)]) == 1
    assert "wrote no" in capsys.readouterr().err


# the deck and the script agree

def test_deck_runs_what_the_script_reads():
    text = DECK.read_text()
    title = text.splitlines()[0]
    assert title.strip() and title.lstrip()[0] not in ".*+"
    assert "pwl(0 {pd_before*vdd} 1u {pd_before*vdd} 1.01u {pd_after*vdd})" in text
    assert bodybias.EDGE == 1e-6
    writes = re.findall(r"^write bodybias_(\w+)_(vg\d+)\.raw (.*)$", text, re.MULTILINE)
    assert sorted((case, gate) for case, gate, _ in writes) == sorted(
        (case, gate) for case in bodybias.CASES for gate in bodybias.GATES)
    for case, gate, traces in writes:
        names = traces.split()
        assert "v(xdut.vbi)" in names
        assert all(f"v(ps{index})" in names for index in range(bodybias.PIXELS))
    units = {"u": 1e-6, "m": 1e-3}
    runs = re.findall(r"^tran \S+ ([\d.]+)([um]) .*$", text, re.MULTILINE)
    assert len(runs) == len(writes)
    for (value, unit), (case, _, _) in zip(runs, writes):
        assert float(value) * units[unit] == pytest.approx(bodybias.CASES[case])


# hand check

@pytest.mark.parametrize("body", [2.6769 + 0.0031, 2.6769 - 0.0031])
def test_hand_check_just_past_its_limit(body):
    with pytest.raises(BodyBiasError, match="more than 3 mV"):
        bodybias.compare(body, 2.6769)


@pytest.mark.parametrize("body", [2.6769 + 0.0029, 2.6769 - 0.0029])
def test_hand_check_just_inside_its_limit(body):
    assert abs(bodybias.compare(body, 2.6769)) < 0.003


@pytest.mark.parametrize("body, expected", [(float("nan"), 2.6), (2.6, float("inf")), (None, 2.6)])
def test_hand_check_needs_finite_figures(body, expected):
    with pytest.raises(BodyBiasError, match="finite"):
        bodybias.compare(body, expected)


def test_hand_check_on_a_missing_netlist(tmp_path, pixel_design):
    with pytest.raises(BodyBiasError, match="not found"):
        bodybias.line_levels(tmp_path / "none.spice", corners.by_name("tt"), tmp_path, pixel_design, line_design())


@pytest.mark.parametrize("lowest, term", [(2.70, 0.0), (2.75, 0.54 * 0.005), (2.80, 0.54 * 0.055)])
def test_expected_body_follows_the_cell_above_its_knee(tmp_path, lowest, term):
    table = tmp_path / "body_bias.csv"
    table.write_text("corner,alpha_meas,offset_mv,knee_mv,input_ff\ntt,0.54,46,45,127\n")
    assert bodybias.expected_body(2.79, lowest, "tt", table) == pytest.approx(2.79 - 0.046 - term, abs=1e-9)


def test_expected_body_needs_the_corner(tmp_path):
    table = tmp_path / "body_bias.csv"
    table.write_text("corner,alpha_meas,offset_mv,knee_mv,input_ff\ntt,0.54,46,45,127\n")
    with pytest.raises(BodyBiasError, match="no row for corner ss"):
        bodybias.expected_body(2.79, 2.8, "ss", table)


def test_hand_check_on_the_schematic_line(tmp_path, pixel_design, pixel_netlist):
    netlist = pixel_netlist[0].parent / "retina_line.spice"
    body, replica, lowest = bodybias.line_levels(netlist, corners.by_name("tt"), tmp_path, pixel_design, line_design())
    assert lowest < replica + 0.02
    assert abs(bodybias.compare(body, bodybias.expected_body(replica, lowest, "tt"))) < 0.003


def test_replica_command_on_a_missing_netlist(tmp_path, capsys):
    assert bodybias.main(["replica", "--netlist", str(tmp_path / "none.spice"), "--csv", str(tmp_path / "out.csv")]) == 1
    assert "not found" in capsys.readouterr().err
    assert not (tmp_path / "out.csv").exists()


def test_replica_table_is_generated():
    text = (REPOSITORY / "doc" / "line_replica.csv").read_text()
    lines = text.splitlines()
    assert lines[0] == "# generated by python -m donor_lattice.benches.bodybias replica"
    assert lines[1] == "corner,process,temp_c,replica_v,vbi_v,lowest_pi_v,offset_mv"
    assert [line.split(",")[0] for line in lines[2:]] == [corner.name for corner in corners.load()]


# order at power-down entry

@pytest.mark.parametrize("early, late", [(("entry", "vg0"), ("deselect", "vg33")), (("deselect", "vg33"), ("entry", "vg0"))])
def test_discharge_lead_takes_the_shortest_run(tmp_path, early, late):
    write_quiet(tmp_path)
    for (case, gate), delay in ((early, 60e-9), (late, 400e-9)):
        time, body, bases = quiet_case(case)
        time = np.unique(np.concatenate([time, bodybias.EDGE + np.array([delay])]))
        _, body, bases = time, *quiet_case_on(time, case)
        discharge = np.where(time < bodybias.EDGE + delay, 0.0, 3.3)
        write_case(tmp_path, case, gate, time, body, bases, discharge=discharge)
    assert bodybias.figures(tmp_path)["discharge_lead_ns"] == pytest.approx(50, abs=0.5)


def quiet_case_on(time, case):
    level = np.where(time < bodybias.EDGE + 10e-9, 1.0, 0.0)
    return (FINAL - 0.05) * level, np.tile(FINAL * level, (bodybias.PIXELS, 1))


def test_discharge_before_the_body_line_falls_is_negative(tmp_path):
    write_quiet(tmp_path, skip_case=("entry", "vg33"))
    time, body, bases = quiet_case("entry")
    body = np.where(time < bodybias.EDGE + 300e-9, FINAL - 0.05, 0.0)
    discharge = np.where(time < bodybias.EDGE + 100e-9, 0.0, 3.3)
    write_case(tmp_path, "entry", "vg33", time, body, bases, discharge=discharge)
    assert bodybias.figures(tmp_path)["discharge_lead_ns"] == pytest.approx(-200, abs=0.5)


def test_body_line_that_never_falls_fails(tmp_path):
    write_quiet(tmp_path, skip_case=("deselect", "vg0"))
    time, body, bases = quiet_case("deselect")
    body = np.full_like(time, FINAL - 0.05)
    write_case(tmp_path, "deselect", "vg0", time, body, bases)
    with pytest.raises(BodyBiasError, match="VBI below 0.3 V never happens"):
        bodybias.figures(tmp_path)


def test_missing_discharge_trace_fails(tmp_path):
    write_quiet(tmp_path, skip_case=("entry", "vg0"))
    write_case(tmp_path, "entry", "vg0", *quiet_case("entry"), skip=("discharge",))
    with pytest.raises(BodyBiasError, match="no trace xdut.discharge"):
        bodybias.figures(tmp_path)
