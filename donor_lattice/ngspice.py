import logging
import math
import re
from pathlib import Path

import numpy as np
from spicelib import RawRead
from spicelib.simulators.ngspice_simulator import NGspiceSimulator

# the kit's own spinit settings, plus one thread so that runs stay
# reproducible and several runs can share the machine
SPICEINIT = """set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
"""

# gmin as in signoff's [spice] options. abstol and vntol are tightened
# because dark bases carry picoamperes and the default 1 pA tolerance lets
# the operating point of a lightly lit line wander by tens of percent. KLU
# replaces Sparse 1.3, which failed on the line below about 3.22 V of gate
# bias at tt
OPTIONS = ".option gmin=1e-15 abstol=1e-15 vntol=1e-7 itl1=1000 itl2=1000 klu"

# a stuck run is a failure, never a result
TIMEOUT = 900

ERROR_LINE = re.compile(r"^.*(\berror\b|timestep too small|singular matrix|no convergence).*$",
                        re.IGNORECASE | re.MULTILINE)

logging.getLogger("spicelib").setLevel(logging.ERROR)
NGspiceSimulator.set_compatibility_mode("hsa")


class NgspiceError(Exception):
    pass


def header(library, process, temperature):
    return f".lib {library} {process}\n.temp {temperature:g}\n{OPTIONS}\n"


def run(deck, folder, name="bench"):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    netlist = folder / f"{name}.spice"
    netlist.write_text(deck.rstrip() + "\n")

    try:
        code = NGspiceSimulator.run(netlist.name, timeout=TIMEOUT, cwd=folder, exe_log=True)
    except Exception as error:
        raise NgspiceError(f"ngspice did not finish in {folder}: {error}") from None
    log = ""
    for path in (folder / f"{name}.log", folder / f"{name}.exe.log"):
        if path.is_file():
            log += path.read_text(errors="replace")
    problems = [match.group(0) for match in ERROR_LINE.finditer(log)]
    if code != 0:
        said = f" after '{problems[0].strip()}'" if problems else ""
        raise NgspiceError(f"ngspice exited with {code}{said}, see {folder / (name + '.log')}")
    # the transient operating point reports success on the line while
    # leaving emitter currents of the wrong sign, so it counts as a failure
    if "Transient op started" in log:
        problems.append("a DC step needed the transient operating point")
    if problems:
        raise NgspiceError(f"ngspice reported '{problems[0].strip()}' in {folder / (name + '.log')}")
    return folder


def read(path, names):
    path = Path(path)
    if not path.is_file():
        raise NgspiceError(f"ngspice wrote no {path}")
    try:
        raw = RawRead(str(path), verbose=False)
        available = {trace.lower(): trace for trace in raw.get_trace_names()}
        result = {}
        for name in names:
            # spicelib names a written vector after its type, v(x) or i(x)
            found = [available[key] for key in (name.lower(), f"v({name.lower()})", f"i({name.lower()})")
                     if key in available]
            if not found:
                raise NgspiceError(f"{path} has no trace {name}")
            result[name] = np.real_if_close(np.asarray(raw.get_wave(found[0])))
    except NgspiceError:
        raise
    except Exception as error:
        raise NgspiceError(f"cannot read {path}: {error}") from None
    for name, wave in result.items():
        if wave.size == 0 or not np.all(np.isfinite(wave)):
            raise NgspiceError(f"{path}: trace {name} is empty or not finite")
    return result


def operating_point(deck, measures, folder):
    control = [".control", "set num_threads=1", "op"]
    for name, expression in measures.items():
        control.append(f"let {name} = {expression}")
    control += [f"write op.raw {' '.join(measures)}", "quit", ".endc", ".end"]
    run(deck.rstrip() + "\n" + "\n".join(control), folder)
    waves = read(Path(folder) / "op.raw", list(measures))
    results = {}
    for name, wave in waves.items():
        value = float(np.real(wave.ravel()[0]))
        if not math.isfinite(value):
            raise NgspiceError(f"ngspice gave {value} for {name}")
        results[name] = value
    return results
