import math
import os
import re
import subprocess
from pathlib import Path

RESULT = re.compile(r"^(\w+) = (\S+)\s*$", re.MULTILINE)

# the kit's own spinit settings, plus one thread so that runs stay
# reproducible and several tests can share the machine
SPICEINIT = """set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
"""


class NgspiceError(Exception):
    pass


def operating_point(deck, measures, folder, timeout=300):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)

    control = ["", ".control", "set num_threads=1", "set numdgt=12", "op"]
    for name, expression in measures.items():
        control.append(f"let {name} = {expression}")
        control.append(f"print {name}")
    control += ["quit", ".endc", ".end", ""]
    (folder / "bench.spice").write_text(deck.rstrip() + "\n" + "\n".join(control))

    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        run = subprocess.run(["ngspice", "-b", "bench.spice"], cwd=folder, env=environment,
                             capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise NgspiceError(f"ngspice ran longer than {timeout} s in {folder}") from None
    log = run.stdout + run.stderr
    (folder / "ngspice.log").write_text(log)

    if run.returncode != 0:
        raise NgspiceError(f"ngspice exited with {run.returncode}, see {folder / 'ngspice.log'}")
    found = {name: value for name, value in RESULT.findall(run.stdout)}
    results = {}
    for name in measures:
        if name not in found:
            raise NgspiceError(f"ngspice gave no value for {name}, see {folder / 'ngspice.log'}")
        try:
            results[name] = float(found[name])
        except ValueError:
            raise NgspiceError(f"ngspice gave {found[name]!r} for {name}") from None
        if not math.isfinite(results[name]):
            raise NgspiceError(f"ngspice gave {found[name]} for {name}")
    return results
