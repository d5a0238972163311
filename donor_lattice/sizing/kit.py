import json
import math
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from donor_lattice import design as design_file
from donor_lattice import ngspice
from donor_lattice.design import REPOSITORY, kit_library
from donor_lattice.sizing import corners as corner_file
from donor_lattice.sizing import geometry
from donor_lattice.sizing.model import thermal_voltage

KIT = "sky130A"
CHARACTERISATION = REPOSITORY / "design" / "kit_characterisation.json"
GENERATOR = "python -m donor_lattice.sizing characterise"
FORMAT = 2
GMIN = 1e-15

PNP_CELLS = ("sky130_fd_pr__pnp_05v5_W3p40L3p40", "sky130_fd_pr__pnp_05v5_W0p68L0p68")
LINK_DEVICE = "sky130_fd_pr__nfet_g5v0d10v5"
LINK_LENGTHS = (1.0, 1.5, 2.0, 3.0, 4.0, 8.0)
LINK_REFERENCE_W = 100.0

# emitter-base voltage of one phototransistor
VEB = np.round(np.arange(0.10, 1.0001, 0.01), 4)
VEB_CAP = np.round(np.arange(0.30, 1.0001, 0.05), 4)

# link gate and mean channel voltage against the body. the current is taken at
# two drain-source voltages about the same mean, because the kit's current at
# the tens of millivolts across a link is not the difference of two forward
# currents taken in saturation (10 to 20% apart at L = 8 um)
VGB = np.round(np.arange(0.0, 1.2001, 0.05), 4)
VMID = np.round(np.arange(-0.30, 0.9001, 0.05), 4)
VDS_SMALL = 0.005
VDS_LARGE = 0.06
VGB_CAP = np.round(np.arange(0.0, 1.2001, 0.1), 4)
VSB_CAP = np.round(np.arange(-0.30, 0.9001, 0.1), 4)
CAP_FREQUENCY = 1e3

# junction leakage of the link's source and drain, which reaches down to a gate at 0 V
VGB_LEAK = np.round(np.arange(-3.3, 1.2001, 0.3), 4)
DESIGN = REPOSITORY / "design" / "pixel.toml"


class CharacterisationError(Exception):
    pass


def emitter_rail(corner):
    return corner.vdd


# phototransistor

def pnp_deck(corner, cell):
    vdd = emitter_rail(corner)
    points = " ".join(f"{vdd - veb:.4f}" for veb in VEB_CAP)
    return f"""* {cell} emitter and base currents against emitter-base voltage
{ngspice.header(kit_library(KIT), corner.process, corner.temp)}
vemitter e 0 {vdd}
vbase b 0 dc {vdd - 0.6} ac 1
xq 0 b e {cell}
* a second device with its emitter on its base carries the collector junction's leakage alone
eleak bl 0 b 0 1
xqleak 0 bl bl {cell}
.control
set num_threads=1
dc vbase {vdd - VEB[0]:.4f} {vdd - VEB[-1]:.4f} -0.01
let ie = -i(vemitter)
let ib = i(vbase)
let leak = -i(eleak)
write pnp_dc.raw ie ib leak
set appendwrite
foreach vb {points}
  alter vbase dc=$vb
  ac lin 1 {CAP_FREQUENCY:g} {CAP_FREQUENCY:g}
  let cbase = -imag(i(vbase))/(2*pi*{CAP_FREQUENCY:g})
  write pnp_cap.raw cbase
end
quit
.endc
.end
"""


def fresh(folder, *names):
    # the capacitance runs append to their raw files, so a file left by an earlier run must go first
    for name in names:
        (Path(folder) / name).unlink(missing_ok=True)


def characterise_pnp(corner, cell, folder):
    fresh(folder, "pnp_dc.raw", "pnp_cap.raw")
    ngspice.run(pnp_deck(corner, cell), folder, "pnp")
    dc = ngspice.read(Path(folder) / "pnp_dc.raw", ["ie", "ib", "leak"])
    emitter = np.real(dc["ie"])
    leak = np.real(dc["leak"])
    if emitter.size != VEB.size or leak.size != VEB.size:
        raise CharacterisationError(f"{folder}: expected {VEB.size} points, got {emitter.size}")
    # the forward base current, with the collector junction's leakage (and gmin across it) taken
    # back out, so the model can add the leakage at every bias, dark bases included
    base = np.real(dc["ib"]) + leak
    floor = 100 * GMIN * corner.vdd
    above = (emitter > floor) & (base > floor)
    first = VEB.size - np.argmin(above[::-1]) if not above.all() else 0
    if not above[-1] or VEB.size - first < 20:
        raise CharacterisationError(f"{folder}: {cell} gave too few points above {floor:.2g} A")
    capacitance = read_plots(Path(folder) / "pnp_cap.raw", "cbase", VEB_CAP.size)
    return {"cell": cell, "veb": VEB[first:].tolist(), "ie": emitter[first:].tolist(),
            "ib_forward": base[first:].tolist(), "veb_leak": VEB.tolist(), "leak": leak.tolist(),
            "veb_cap": VEB_CAP.tolist(), "cbase": capacitance.tolist()}


# link

def link_deck(corner, length):
    width = LINK_REFERENCE_W
    cap_loop = []
    for vgb in VGB_CAP:
        for vsb in VSB_CAP:
            cap_loop += [f"alter vgsd dc={vgb:.4f}", f"alter vsd dc={vsb:.4f}",
                         f"alter vgb dc={vgb:.4f}", f"alter vsbb dc={vsb:.4f}",
                         f"alter vgg dc={vgb:.4f}", f"alter vsg dc={vsb:.4f}",
                         f"ac lin 1 {CAP_FREQUENCY:g} {CAP_FREQUENCY:g}",
                         f"let csd = -imag(i(vsd))/(2*pi*{CAP_FREQUENCY:g})",
                         f"let cbody = -imag(i(vbb))/(2*pi*{CAP_FREQUENCY:g})",
                         f"let cgate = -imag(i(vgg))/(2*pi*{CAP_FREQUENCY:g})",
                         "write link_cap.raw csd cbody cgate"]
    devices = []
    for name, vds in (("small", VDS_SMALL), ("large", VDS_LARGE)):
        devices += [f"vdh{name} d{name} mid {vds / 2}", f"vsh{name} mid s{name} {vds / 2}",
                    f"vd{name} d{name} dx{name} 0", f"vs{name} s{name} sx{name} 0",
                    f"x{name} dx{name} g sx{name} 0 {LINK_DEVICE} w={width:g} l={length:g}"]
    junction = junction_size(width, shared=True)
    return f"""* {LINK_DEVICE} L = {length:g} um channel current, junction leakage and capacitances
{ngspice.header(kit_library(KIT), corner.process, corner.temp)}
vg g 0 0
vmid mid 0 0
{chr(10).join(devices)}
vleak lk 0 0
vgleak glk 0 0
xleak lk glk lk 0 {LINK_DEVICE} w={width:g} l={length:g} {junction}
vgsd gsd 0 0
vsd sd 0 dc 0 ac 1
xlsd sd gsd sd 0 {LINK_DEVICE} w={width:g} l={length:g}
vgb gb 0 0
vsbb sb 0 0
vbb bb 0 dc 0 ac 1
xlb sb gb sb bb {LINK_DEVICE} w={width:g} l={length:g}
vgg gg 0 dc 0 ac 1
vsg sg 0 0
xlg sg gg sg 0 {LINK_DEVICE} w={width:g} l={length:g}
.control
set num_threads=1
dc vmid {VMID[0]:.4f} {VMID[-1]:.4f} 0.05 vg {VGB[0]:.4f} {VGB[-1]:.4f} 0.05
let small = (i(vdsmall) - i(vssmall))/2
let large = (i(vdlarge) - i(vslarge))/2
write link_dc.raw small large
dc vleak {VMID[0]:.4f} {VMID[-1]:.4f} 0.05 vgleak {VGB_LEAK[0]:.4f} {VGB_LEAK[-1]:.4f} 0.3
let leak = -i(vleak)/2
write link_leak.raw leak
set appendwrite
{chr(10).join(cap_loop)}
quit
.endc
.end
"""


def read_plots(path, name, count):
    from spicelib import RawRead

    if not Path(path).is_file():
        raise CharacterisationError(f"ngspice wrote no {path}")
    raw = RawRead(str(path), verbose=False)
    values = []
    for plot in raw.plots:
        names = {trace.lower(): trace for trace in plot.get_trace_names()}
        key = name if name in names else f"v({name})"
        if key not in names:
            raise CharacterisationError(f"{path}: a plot has no trace {name}")
        values.append(float(np.real(plot.get_wave(names[key])[0])))
    if len(values) != count:
        raise CharacterisationError(f"{path}: expected {count} points of {name}, got {len(values)}")
    return np.array(values)


def characterise_link(corner, length, folder):
    fresh(folder, "link_dc.raw", "link_leak.raw", "link_cap.raw")
    ngspice.run(link_deck(corner, length), folder, "link")
    currents = ngspice.read(Path(folder) / "link_dc.raw", ["small", "large"])
    small, large = (np.real(currents[name]) for name in ("small", "large"))
    if small.size != VGB.size * VMID.size or large.size != small.size:
        raise CharacterisationError(f"{folder}: expected {VGB.size * VMID.size} points, got {small.size}")
    # the inner sweep is the mean channel voltage
    small, large = small.reshape(VGB.size, VMID.size), large.reshape(VGB.size, VMID.size)

    # deep in weak inversion the current sinks into a residue of about 0.1 fA.
    # below a hundred times that, the conductance is continued along the
    # channel voltage at the slope of the last good points, and below a
    # thousand times that the shape is the weak-inversion sinh(m vds / 2 Vt)
    residue = 1e-16
    if np.any(small < -1e-13) or np.any(large < -1e-13):
        raise CharacterisationError(f"{folder}: the link conducts backwards")
    thermal = thermal_voltage(corner.temp)
    conductance = np.log(np.maximum(small, 1e-30) / VDS_SMALL)
    shape = np.empty_like(conductance)
    step = VMID[1] - VMID[0]
    for row in range(VGB.size):
        good = small[row] > 100 * residue
        last = VMID.size if good.all() else int(np.argmin(good))
        if last < 2:
            raise CharacterisationError(f"{folder}: no measurable link current at VGB = {VGB[row]} V")
        slope = min((conductance[row, last - 1] - conductance[row, last - 2]) / step, -0.3 / thermal)
        conductance[row, last:] = conductance[row, last - 1] + slope * (VMID[last:] - VMID[last - 1])
        for column in range(VMID.size):
            if column < last and small[row, column] > 1000 * residue:
                spread = large[row, column] / (small[row, column] / VDS_SMALL * VDS_LARGE)
                shape[row, column] = shape_of(spread) / VDS_LARGE
            else:
                shape[row, column] = -slope / 2.0

    leak = np.real(ngspice.read(Path(folder) / "link_leak.raw", ["leak"])["leak"])
    if leak.size != VGB_LEAK.size * VMID.size:
        raise CharacterisationError(f"{folder}: expected {VGB_LEAK.size * VMID.size} leakage points, got {leak.size}")

    caps = {}
    count = VGB_CAP.size * VSB_CAP.size
    for name in ("csd", "cbody", "cgate"):
        caps[name] = read_plots(Path(folder) / "link_cap.raw", name, count).reshape(VGB_CAP.size, VSB_CAP.size)
    return {"length": length, "width": LINK_REFERENCE_W, "log_conductance": conductance.tolist(),
            "shape": shape.tolist(), "leak": leak.reshape(VGB_LEAK.size, VMID.size).tolist(),
            **{name: value.tolist() for name, value in caps.items()}}


def shape_of(spread):
    """z with sinh(z)/z = spread above 1, or -z with tanh(z)/z = spread below 1."""
    if abs(spread - 1.0) < 1e-9:
        return 0.0
    if spread > 1.0:
        return brentq(lambda z: math.sinh(z) / z - spread, 1e-6, 50.0)
    if spread <= 0.0:
        raise CharacterisationError(f"link current changes sign across the channel (ratio {spread:.3g})")
    return -brentq(lambda z: math.tanh(z) / z - spread, 1e-6, 1e6)


# discharge switch, off, with its drain on a base

def junction_size(width, shared):
    area, perimeter = geometry.junction(width, shared)
    return f"ad={area:.6g} as={area:.6g} pd={perimeter:.6g} ps={perimeter:.6g}"


def discharge_deck(corner, device, width, length):
    vdd = emitter_rail(corner)
    return f"""* {device} W = {width:g} um L = {length:g} um off, drain swept over the base range
{ngspice.header(kit_library(KIT), corner.process, corner.temp)}
vdrain d 0 {vdd - 0.5}
vjunction d dj 0
xjunction dj 0 0 0 {device} w={width:g} l={length:g} {junction_size(width, shared=False)}
vchannel d dc 0
xchannel dc 0 0 0 {device} w={width:g} l={length:g}
.control
set num_threads=1
dc vdrain {vdd - VEB[0]:.4f} {vdd - VEB[-1]:.4f} -0.01
let total = i(vjunction)
let channel = i(vchannel)
write discharge.raw total channel
quit
.endc
.end
"""


def characterise_discharge(corner, device, width, length, folder):
    ngspice.run(discharge_deck(corner, device, width, length), folder, "discharge")
    currents = ngspice.read(Path(folder) / "discharge.raw", ["total", "channel"])
    total, channel = (np.real(currents[name]) for name in ("total", "channel"))
    if total.size != VEB.size or channel.size != VEB.size:
        raise CharacterisationError(f"{folder}: expected {VEB.size} points, got {total.size}")
    return {"device": device, "width": width, "length": length, "veb": VEB.tolist(),
            "channel": channel.tolist(), "junction": (total - channel).tolist()}


# emitter switch, on, at the small drain-source voltage it carries

SWITCH_VDS = 0.005


def switch_deck(corner, device, width, length):
    vdd = emitter_rail(corner)
    return f"""* {device} W = {width:g} um L = {length:g} um on, source and body at the supply
{ngspice.header(kit_library(KIT), corner.process, corner.temp)}
vsupply s 0 {vdd}
vdrain d 0 {vdd - SWITCH_VDS}
xswitch d 0 s s {device} w={width:g} l={length:g} {junction_size(width, shared=False)}
.control
set num_threads=1
op
let current = i(vdrain)
write switch.raw current
quit
.endc
.end
"""


def characterise_switch(corner, device, width, length, folder):
    ngspice.run(switch_deck(corner, device, width, length), folder, "switch")
    current = float(np.real(ngspice.read(Path(folder) / "switch.raw", ["current"])["current"]).ravel()[0])
    if not current > 0:
        raise CharacterisationError(f"{folder}: the switch carries {current:g} A, not a positive current")
    return {"device": device, "width": width, "length": length, "resistance": SWITCH_VDS / current}


# one corner

def characterise_corner(corner, folder, discharge, switch):
    folder = Path(folder)
    result = {"name": corner.name, "process": corner.process, "temp": corner.temp, "vdd": corner.vdd,
              "pnp": {}, "link": {}}
    for cell in PNP_CELLS:
        result["pnp"][cell] = characterise_pnp(corner, cell, folder / f"pnp_{cell[-10:]}")
    for length in LINK_LENGTHS:
        result["link"][f"{length:g}"] = characterise_link(corner, length, folder / f"link_l{length:g}")
    result["discharge"] = characterise_discharge(corner, *discharge, folder / "discharge")
    result["switch"] = characterise_switch(corner, *switch, folder / "switch")
    return result


def characterise(folder, workers=4, only=None, design=DESIGN):
    folder = Path(folder)
    template = design_file.load(design)
    discharge = (template.discharge_device, template.discharge_w, template.discharge_l)
    switch = (template.switch_device, template.switch_w, template.switch_l)
    selected = [corner for corner in corner_file.load() if only is None or corner.name in only]
    with ProcessPoolExecutor(max_workers=workers) as pool:
        futures = {corner.name: pool.submit(characterise_corner, corner, folder / corner.name, discharge, switch)
                   for corner in selected}
        corners = {name: future.result() for name, future in futures.items()}
    return {"generated": f"generated by {GENERATOR}, do not edit", "format": FORMAT, "kit": KIT,
            "gmin": GMIN, "grids": {"vgb": VGB.tolist(), "vmid": VMID.tolist(), "vgb_cap": VGB_CAP.tolist(),
                                     "vsb_cap": VSB_CAP.tolist(), "vgb_leak": VGB_LEAK.tolist()},
            "corners": corners}


def write(data, path=CHARACTERISATION):
    Path(path).write_text(json.dumps(compact(data), separators=(",", ":")) + "\n")


def compact(data):
    # five significant digits keep the file small and lie far below the model error
    def walk(item):
        if isinstance(item, float):
            return float(f"{item:.5g}") if math.isfinite(item) else item
        if isinstance(item, list):
            return [walk(entry) for entry in item]
        if isinstance(item, dict):
            return {key: walk(value) for key, value in item.items()}
        return item
    return walk(data)


def load(path=CHARACTERISATION):
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError:
        raise CharacterisationError(f"{path}: characterisation file not found, run {GENERATOR}") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise CharacterisationError(f"{path}: not a valid characterisation file ({error})") from None
    if not isinstance(data, dict) or data.get("format") != FORMAT or not isinstance(data.get("corners"), dict):
        raise CharacterisationError(f"{path}: not a characterisation file of format {FORMAT}")
    return data
