import os
import subprocess
import sys
from pathlib import Path

import pytest

from donor_lattice import design

REPOSITORY = design.REPOSITORY
CASES = Path(__file__).resolve().parent / "cases"
HDL21_PYTHON = REPOSITORY / "build" / "hdl21-venv" / "bin" / "python"


def generator_python():
    return HDL21_PYTHON if HDL21_PYTHON.exists() else Path(sys.executable)


def build_netlist(folder, design_path=None):
    command = [str(generator_python()), "-m", "donor_lattice.generators", str(folder)]
    if design_path is not None:
        command += ["--design", str(design_path)]
    environment = dict(os.environ, PYTHONPATH=str(REPOSITORY))
    run = subprocess.run(command, cwd=REPOSITORY, env=environment, capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stderr
    return Path(folder) / "retina_pixel.spice", run.stdout


@pytest.fixture(scope="session")
def pixel_design():
    return design.load(REPOSITORY / "design" / "pixel.toml")


@pytest.fixture(scope="session")
def pixel_netlist(tmp_path_factory):
    return build_netlist(tmp_path_factory.mktemp("netlist"))
