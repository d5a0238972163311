import os
import re
import subprocess
import sys

from conftest import CASES, HDL21_PYTHON, REPOSITORY, run_generator

# written by the hdl21 path with
# make netlist DESIGN=tests/cases/pixel_reference.toml LINE=tests/cases/line_reference.toml \
#     BODY_BIAS=tests/cases/body_bias_reference.toml NETLIST_DIR=tests/cases/hdl21
REFERENCE = CASES / "hdl21"
DESIGN = "tests/cases/pixel_reference.toml"
LINE = "tests/cases/line_reference.toml"
BODY_BIAS = "tests/cases/body_bias_reference.toml"
NETLISTS = ("retina_pixel.spice", "retina_pixel_end.spice", "retina_line.spice", "body_bias.spice")
PIP_MISSING = "ERROR: No matching distribution found for hdl21==7.0.0"


def netlists(folder):
    return {name: (folder / name).read_text() for name in NETLISTS}


def make_netlist(folder, *settings, **environment):
    for name in ("HDL21_PYTHON", "PYTHON", "MAKEFLAGS", "MFLAGS", "MAKELEVEL", "PIP_FIND_LINKS"):
        environment.setdefault(name, None)
    merged = {key: value for key, value in {**os.environ, **environment}.items() if value is not None}

    # the tool environment is the one running the tests, so make must leave build/venv alone
    command = ["make", "--no-print-directory", "-o", "build/venv/.stamp", "netlist", f"TOOLPY={sys.executable}",
               f"HDL21_VENV={folder / 'hdl21-venv'}", f"NETLIST_DIR={folder / 'netlist'}",
               f"DESIGN={DESIGN}", f"LINE={LINE}", f"BODY_BIAS={BODY_BIAS}", *settings]
    return subprocess.run(command, cwd=REPOSITORY, env=merged, capture_output=True, text=True, timeout=600)


def fallback_line(run):
    lines = [line for line in run.stdout.splitlines() if line.startswith("netlist: ")]
    assert len(lines) == 1, run.stdout
    return lines[0]


def test_failed_pip_falls_back_to_plain_writer(tmp_path):
    run = make_netlist(tmp_path, PIP_NO_INDEX="1", PIP_CONFIG_FILE=os.devnull)
    assert run.returncode == 0, run.stdout + run.stderr

    state = (tmp_path / "hdl21-venv" / "state.txt").read_text().strip()
    assert re.fullmatch(rf"failed: (\S+: {re.escape(PIP_MISSING)}|no Python 3.11 or 3.12 among .+)", state)
    reason = state.removeprefix("failed: ")
    assert fallback_line(run) == f"netlist: plain SPICE fallback (hdl21 not installed, {reason})"
    assert sorted(path.name for path in (tmp_path / "hdl21-venv").iterdir()) == ["state.txt"]
    assert netlists(tmp_path / "netlist") == netlists(REFERENCE)


def test_missing_interpreter_falls_back_to_plain_writer(tmp_path):
    interpreter = tmp_path / "python3.13"
    run = make_netlist(tmp_path, f"HDL21_PYTHON={interpreter}")
    assert run.returncode == 0, run.stdout + run.stderr

    reason = f"no Python 3.11 or 3.12 among {interpreter}"
    assert (tmp_path / "hdl21-venv" / "state.txt").read_text() == f"failed: {reason}\n"
    assert fallback_line(run) == f"netlist: plain SPICE fallback (hdl21 not installed, {reason})"
    assert netlists(tmp_path / "netlist") == netlists(REFERENCE)

    again = make_netlist(tmp_path, f"HDL21_PYTHON={interpreter}")
    assert again.returncode == 0 and "hdl21: " not in again.stdout
    assert fallback_line(again) == fallback_line(run)


def test_references_are_hdl21_output(tmp_path):
    run = run_generator(tmp_path, "--design", DESIGN, "--line", LINE, "--body-bias", BODY_BIAS)
    assert run.returncode == 0, run.stderr

    if HDL21_PYTHON.exists():
        assert run.stdout.strip() == "netlist: hdl21"
    assert netlists(tmp_path) == netlists(REFERENCE)


def test_garbled_state_stops_the_build(tmp_path):
    (tmp_path / "hdl21-venv").mkdir()
    (tmp_path / "hdl21-venv" / "state.txt").write_text("hdl21 7.0.0\n")
    run = make_netlist(tmp_path)

    assert run.returncode != 0
    assert "holds neither an install nor a failure" in run.stderr
    assert not (tmp_path / "netlist").exists()


def test_plain_option_skips_hdl21(tmp_path):
    run = run_generator(tmp_path, "--design", DESIGN, "--line", LINE, "--body-bias", BODY_BIAS,
                        "--plain", "hdl21 not installed, pip failed")
    assert run.returncode == 0, run.stderr
    assert run.stdout.strip() == "netlist: plain SPICE fallback (hdl21 not installed, pip failed)"
    assert netlists(tmp_path) == netlists(REFERENCE)
