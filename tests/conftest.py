import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from spicelib import RawWrite, Trace

from donor_lattice import design

REPOSITORY = design.REPOSITORY
CASES = Path(__file__).resolve().parent / "cases"
HDL21_PYTHON = REPOSITORY / "build" / "hdl21-venv" / "bin" / "python"


def generator_python():
    return HDL21_PYTHON if HDL21_PYTHON.exists() else Path(sys.executable)


def run_generator(folder, *options):
    command = [str(generator_python()), "-m", "donor_lattice.generators", str(folder), *map(str, options)]
    return subprocess.run(command, cwd=REPOSITORY, env=dict(os.environ, PYTHONPATH=str(REPOSITORY)),
                          capture_output=True, text=True, timeout=300)


def build_netlist(folder, design_path=None):
    run = run_generator(folder, *(() if design_path is None else ("--design", design_path)))
    assert run.returncode == 0, run.stderr
    return Path(folder) / "retina_pixel.spice", run.stdout


@pytest.fixture(scope="session")
def pixel_design():
    return design.load(REPOSITORY / "design" / "pixel.toml")


@pytest.fixture(scope="session")
def pixel_netlist(tmp_path_factory):
    return build_netlist(tmp_path_factory.mktemp("netlist"))


def save_sweep(path, rows, isolated, skip=()):
    """A raw file of (point, column, gate, smoothing current) rows, with a flat isolated current."""
    # a time axis, because spicelib could not read back a file with a DC sweep axis that it had written.
    # it stores the traces in single precision, so the figures hold to about 1e-7
    columns = list(zip(*rows))
    raw = RawWrite(plot_name="Transient Analysis", fastacces=False)
    raw.add_trace(Trace("time", np.arange(len(rows), dtype=np.float64)))
    for name, values in zip(("v(point)", "v(column)", "v(vg)", "i(vsmo)"), columns):
        if name not in skip:
            raw.add_trace(Trace(name, np.asarray(values, dtype=np.float64)))
    raw.add_trace(Trace("i(viso)", np.full(len(rows), isolated)))
    # a body line 70 mV below the replica base, as the body_bias cell holds it
    if "v(xdut.vbi)" not in skip:
        raw.add_trace(Trace("v(xdut.vbi)", np.full(len(rows), 2.6563)))
    raw.add_trace(Trace("v(iref)", np.full(len(rows), 2.7269)))
    raw.save(str(path))

