import re

import numpy as np
import pytest
from spicelib import RawWrite, Trace

from donor_lattice.benches import flash
from donor_lattice.benches.flash import FlashError

FINAL = 2.6563


def body_wave(time, lead):
    # the body line sits 0.3 V low before the flash and steps to within lead of its final value at 10 us
    after = time - flash.FLASH
    return np.where(after < 0, FINAL - 0.3, np.where(after < 10e-6, FINAL - lead, FINAL))


def write_run(path, time=None, body=None, skip=()):
    time = np.linspace(0, flash.LENGTH, 1201) if time is None else time
    body = body_wave(time, 0.01) if body is None else body
    raw = RawWrite(plot_name="Transient Analysis", fastacces=False)
    raw.add_trace(Trace("time", np.asarray(time, dtype=np.float64)))
    traces = {"v(xdut.vbi)": body, "v(iref)": np.full(time.size, 2.7269),
              "v(pi7)": np.where(time < flash.FLASH, 3.2, 2.7269), "v(ps6)": np.where(time < flash.FLASH, 3.1, 2.85),
              "i(viso)": np.full(time.size, 300e-9), "i(vsmo)": np.full(time.size, 150e-9)}
    for name, wave in traces.items():
        if name not in skip:
            raw.add_trace(Trace(name, np.asarray(wave, dtype=np.float64)))
    raw.save(str(path))
    return path


def test_deck_matches_the_module():
    text = flash.read_deck()
    assert re.search(r"^tran \S+ 120u$", text, re.M) and flash.LENGTH == 120e-6
    assert "vpd PD 0 pwl(0 {vdd} 5u {vdd} 5.01u 0)" in text and flash.WAKE == 5e-6
    assert "ipi7 PI7 VSS pwl(0 0 {flash} 0 {flash + 10n} 20n)" in text
    setup = flash.setup_text("tt", "h.spice", "n.spice", 3.1, 3.209)
    assert f"flash={flash.FLASH:.6g}" in setup
    assert setup.count("v(pi") == 16 and "v(ps" not in setup


@pytest.mark.parametrize("lead, inside", [(0.0039, True), (0.0041, False)])
def test_body_settling_just_either_side_of_the_band(tmp_path, lead, inside):
    waves = flash.read_run(write_run(tmp_path / "flash.raw", body=body_wave(np.linspace(0, flash.LENGTH, 1201), lead)))
    figures = flash.figures_of(waves, "tt")
    if inside:
        assert figures["vbi_us"] < 1.0
    else:
        assert figures["vbi_us"] == pytest.approx(10, abs=0.2)


def test_body_line_that_still_moves_gives_a_lower_bound(tmp_path):
    time = np.linspace(0, flash.LENGTH, 1201)
    body = FINAL + 0.05 * (time - flash.FLASH) / flash.LENGTH
    figures = flash.figures_of(flash.read_run(write_run(tmp_path / "flash.raw", body=body)), "tt")
    assert figures["vbi_settled"] == 0
    assert figures["vbi_us"] == pytest.approx(1e6 * (flash.LENGTH - flash.FLASH))


def test_missing_or_garbled_run_fails(tmp_path):
    with pytest.raises(FlashError, match="wrote no"):
        flash.read_run(tmp_path / "none.raw")
    (tmp_path / "bad.raw").write_text("Title: garbled\nNo. Variables: x\n")
    with pytest.raises(FlashError):
        flash.read_run(tmp_path / "bad.raw")
    with pytest.raises(FlashError, match="no trace pi7"):
        flash.read_run(write_run(tmp_path / "flash.raw", skip=("v(pi7)",)))


def test_short_run_fails(tmp_path):
    time = np.linspace(0, flash.LENGTH / 2, 600)
    with pytest.raises(FlashError, match="stops at"):
        flash.read_run(write_run(tmp_path / "flash.raw", time=time, body=body_wave(time, 0)))


@pytest.mark.parametrize("values", [(12.0, 8.0), (8.0, 12.0)])
def test_slower_set_point_in_both_orders(values):
    assert flash.slower(list(values)) == 12.0


def test_no_set_point_fails():
    with pytest.raises(FlashError, match="no set-point"):
        flash.slower([])


@pytest.mark.parametrize("body, fails", [(FINAL + 0.0031, True), (FINAL - 0.0031, True), (FINAL + 0.0029, False)])
def test_final_body_line_against_the_transfer(body, fails):
    if fails:
        with pytest.raises(FlashError, match="more than 3 mV"):
            flash.compare(body, FINAL)
    else:
        assert flash.compare(body, FINAL) == pytest.approx(0.0029)


def test_hand_estimate_and_its_inputs():
    assert flash.hand_difference_us(0.3, 1e-12, 10.0, 30e-9) == pytest.approx(100.0)
    for bad in (0.0, float("nan"), -1.0, None):
        with pytest.raises(FlashError, match="positive"):
            flash.hand_difference_us(0.3, 1e-12, 10.0, bad)


def test_figures_are_named_by_set_point():
    assert flash.tagged("vbi_us", "r30") == "vbi_r30_us"
    assert flash.tagged("vbi_dark_v", "r60") == "vbi_dark_r60_v"
