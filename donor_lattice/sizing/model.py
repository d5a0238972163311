import math
from dataclasses import dataclass, replace

import numpy as np
import sympy as sp
from scipy.integrate import solve_ivp
from scipy.interpolate import CubicSpline, RectBivariateSpline
from scipy.optimize import brentq

BOLTZMANN_OVER_CHARGE = 8.617333262e-5
PIXELS = 16
LIT = 7
STIMULUS = 20e-9
GATE_MAX = 3.3
FOLLOW_NONE, FOLLOW_BODY, FOLLOW_BOTH = "none", "body", "body+gate"
COMPENSATE_GATE, COMPENSATE_BODY, COMPENSATE_ISOLATED = "gate", "body", "isolated"

# link sides, source or drain, on each smoothing base: one at pixel 0, two inside the line,
# and three at pixel 15, whose own link has both ends on its base. The replica's dummy link has both
LINK_SIDES = np.array([1] + [2] * (PIXELS - 2) + [3])
REPLICA_SIDES = 2

# the compensation driver's output stops this far below the emitter supply
RAIL_MARGIN = 0.01

# a smoothing emitter reaches the rail through the row switch and the column switch
EMITTER_SWITCHES = 2

# the driven line of the gate and body modes moves by this share of its step, at first, and later by
# the share that the map's measured gain calls for
LOOP_RELAXATION = 0.5
LOOP_SOLVES = 300

# a line solve scatters by about 1 uV with the path that reached it, so the loop stops at ten times
# that. At 0.1 uV it cycled between two solves for ever (design review D3)
LOOP_TOLERANCE = 1e-5


class ModelError(Exception):
    pass


def thermal_voltage(temp):
    return BOLTZMANN_OVER_CHARGE * (temp + 273.15)


# the paper's equations

Vt, I0, WL, kappa, m = sp.symbols("V_t I_0 W_L kappa m", positive=True)
Vg, Vs, Vd, Vb, VE, Is = sp.symbols("V_g V_s V_d V_b V_E I_s", real=True)
Ie1, Ie2 = sp.symbols("I_e1 I_e2", positive=True)
mu_cox, Vth0, gamma, phi, Vsb = sp.symbols("mu_Cox V_th0 gamma phi V_sb", positive=True)
Vgs = sp.symbols("V_gs", real=True)
x, lam = sp.symbols("x lambda", positive=True)

# subthreshold link, body referenced, with the source coefficient m in place of 1
LINK_CURRENT = I0 * WL * sp.exp(kappa * (Vg - Vb) / Vt) * (sp.exp(-m * (Vs - Vb) / Vt) - sp.exp(-m * (Vd - Vb) / Vt))

# emitter current of a base at Vs or Vd, solved for the base voltage
BASE_OF_EMITTER = VE - Vt * sp.log(Ie1 / Is), VE - Vt * sp.log(Ie2 / Is)

# with m = 1 the junction cancels the link's exponentials into a conductance on the emitter currents
CANCELLED = sp.simplify(sp.expand(LINK_CURRENT.subs({m: 1, Vs: BASE_OF_EMITTER[0], Vd: BASE_OF_EMITTER[1]})))
CONDUCTANCE = sp.simplify(CANCELLED / (Ie1 - Ie2))

# small-signal conductance normalised to the emitter current, for any m
NORMALISED = sp.simplify((sp.diff(LINK_CURRENT, Vd).subs(Vd, Vs) * Vt / Ie1).subs(Vs, BASE_OF_EMITTER[0]))

# linear-region channel resistance with the threshold raised by the body bias
THRESHOLD = Vth0 + gamma * (sp.sqrt(2 * phi + Vsb) - sp.sqrt(2 * phi))
CHANNEL_RESISTANCE = 1 / (mu_cox * WL * (Vgs - THRESHOLD))

# infinite-line decay, lambda + 1/lambda = 2 + 1/x with x = g (beta + 1)
DECAY_EQUATION = sp.Eq(lam + 1 / lam, 2 + 1 / x)
DECAY = [root for root in sp.solve(DECAY_EQUATION, lam) if root.subs(x, 1) < 1][0]

conductance_of = sp.lambdify((I0, WL, kappa, Vg, Vb, VE, Is, Vt), CONDUCTANCE, "numpy")
normalised_conductance_of = sp.lambdify((I0, WL, kappa, m, Vg, Vb, VE, Is, Vt, Ie1), NORMALISED, "numpy")
channel_resistance_of = sp.lambdify((mu_cox, WL, Vgs, Vth0, gamma, phi, Vsb), CHANNEL_RESISTANCE, "numpy")
decay_of = sp.lambdify(x, DECAY, "numpy")


def finite_line(coupling, pixels=PIXELS, lit=LIT):
    """Emitter currents of a linear line with free ends, x = g (beta + 1), lit pixel normalised to 1."""
    laplacian = np.zeros((pixels, pixels))
    for index in range(pixels - 1):
        laplacian[index, index] += 1
        laplacian[index + 1, index + 1] += 1
        laplacian[index, index + 1] -= 1
        laplacian[index + 1, index] -= 1
    drive = np.zeros(pixels)
    drive[lit] = 1.0
    currents = np.linalg.solve(np.eye(pixels) + coupling * laplacian, drive)
    return currents / currents[lit]


# kit tables

def spline_with_lines(grid, values):
    """Cubic spline that continues as a straight line beyond its grid."""
    spline = CubicSpline(grid, values)
    low, high = grid[0], grid[-1]
    slope_low, slope_high = spline(low, 1), spline(high, 1)

    def evaluate(point, derivative=0):
        point = np.asarray(point, dtype=float)
        inside = np.clip(point, low, high)
        if derivative == 0:
            value = spline(inside)
            value = np.where(point < low, values[0] + slope_low * (point - low), value)
            return np.where(point > high, values[-1] + slope_high * (point - high), value)
        value = spline(inside, 1)
        value = np.where(point < low, slope_low, value)
        return np.where(point > high, slope_high, value)

    return evaluate


def linear_table(grid, values):
    """Piecewise-linear table held flat beyond its ends, with its slope."""
    grid, values = np.asarray(grid, dtype=float), np.asarray(values, dtype=float)
    slopes = np.diff(values) / np.diff(grid)

    def evaluate(point, derivative=0):
        point = np.asarray(point, dtype=float)
        if derivative == 0:
            return np.interp(point, grid, values)
        index = np.clip(np.searchsorted(grid, point) - 1, 0, slopes.size - 1)
        inside = (point >= grid[0]) & (point <= grid[-1])
        return np.where(inside, slopes[index], 0.0)

    return evaluate


class Phototransistor:
    """one kit phototransistor. The base current is the forward current less the collector
    junction's leakage, gmin across it included, which sets where a dark base rests"""

    def __init__(self, table):
        self.cell = table["cell"]
        veb = np.array(table["veb"])
        self.log_ie = spline_with_lines(veb, np.log(np.array(table["ie"])))
        self.log_ib = spline_with_lines(veb, np.log(np.array(table["ib_forward"])))
        self.leak = linear_table(table["veb_leak"], table["leak"])
        self.log_cap = spline_with_lines(np.array(table["veb_cap"]), np.log(np.array(table["cbase"])))
        self.veb_range = veb[0], veb[-1]

    def ie(self, veb):
        return np.exp(self.log_ie(veb))

    def ib(self, veb):
        return np.exp(self.log_ib(veb)) - self.leak(veb)

    def dib(self, veb):
        return np.exp(self.log_ib(veb)) * self.log_ib(veb, 1) - self.leak(veb, 1)

    def capacitance(self, veb):
        return np.exp(self.log_cap(veb))

    def veb_for_base_current(self, current):
        low, high = self.veb_range
        return brentq(lambda veb: float(self.ib(veb)) - current, low - 0.5, high)

    def beta_plus_one(self, veb):
        return self.ie(veb) / self.ib(veb)


def channel_shape(shape, vds):
    """sinh(a |vds|) / (a |vds|), or tanh of the same for a negative shape a."""
    shape, vds = np.asarray(shape, dtype=float), np.asarray(vds, dtype=float)
    z = np.maximum(np.abs(shape * vds), 1e-12)
    return np.where(shape >= 0, np.sinh(np.minimum(z, 50.0)) / z, np.tanh(z) / z)


class LinkTable:
    def __init__(self, table, vgb, vmid, vgb_cap, vsb_cap, vgb_leak):
        self.length = float(table["length"])
        # junction leakage of one side, source or drain, per reference width
        self.leak_table = RectBivariateSpline(np.array(vgb_leak), np.array(vmid), np.array(table["leak"]), kx=1, ky=1)
        self.leak_range = (float(vgb_leak[0]), float(vgb_leak[-1])), (float(vmid[0]), float(vmid[-1]))
        self.reference_width = float(table["width"])
        self.vgb, self.vmid = np.array(vgb), np.array(vmid)
        self.vgb_cap, self.vsb_cap = np.array(vgb_cap), np.array(vsb_cap)
        self.log_conductance = RectBivariateSpline(self.vgb, self.vmid, np.array(table["log_conductance"]), kx=3, ky=3)
        self.shape = RectBivariateSpline(self.vgb, self.vmid, np.array(table["shape"]), kx=1, ky=1)
        self.caps = {name: RectBivariateSpline(self.vgb_cap, self.vsb_cap, np.array(table[name]), kx=1, ky=1)
                     for name in ("csd", "cbody", "cgate")}

    def at_gate(self, vgb):
        """channel current per um of width at one gate bias, as a function of (vsb source, vsb drain)."""
        if not self.vgb[0] <= vgb <= self.vgb[-1]:
            raise ModelError(f"gate-to-body voltage {vgb:.3f} V lies outside the characterised "
                             f"{self.vgb[0]:g} to {self.vgb[-1]:g} V")
        log_conductance = spline_with_lines(self.vmid, self.log_conductance(vgb, self.vmid)[0]
                                            - math.log(self.reference_width))
        shape = spline_with_lines(self.vmid, self.shape(vgb, self.vmid)[0])

        def current(source, drain):
            vds = drain - source
            middle = 0.5 * (source + drain)
            return np.exp(log_conductance(middle)) * vds * channel_shape(shape(middle), vds)

        return current

    def leak(self, vgb, vsb):
        """junction current of one source or drain side per um of width, drawn from the base."""
        (gate_low, gate_high), (channel_low, channel_high) = self.leak_range
        vgb = np.clip(vgb, gate_low, gate_high)
        vsb = np.clip(vsb, channel_low, channel_high)
        return self.leak_table.ev(np.broadcast_to(vgb, np.shape(vsb)), vsb) / self.reference_width

    def source_coefficient(self, vgb, vmid, temp):
        return -thermal_voltage(temp) * float(self.log_conductance(vgb, vmid, dy=1)[0, 0])

    def gate_coefficient(self, vgb, vmid, temp):
        return thermal_voltage(temp) * float(self.log_conductance(vgb, vmid, dx=1)[0, 0])

    def capacitance(self, name, vgb, vsb):
        """capacitance per um2 of channel."""
        area = self.reference_width * self.length
        vgb = np.clip(vgb, self.vgb_cap[0], self.vgb_cap[-1])
        vsb = np.clip(vsb, self.vsb_cap[0], self.vsb_cap[-1])
        return self.caps[name].ev(vgb, vsb) / area


@dataclass(frozen=True)
class Sizes:
    pnp_cell: str
    pnp_count: int
    link_w: float
    link_l: float
    offset: float
    reference_current: float = STIMULUS
    # decade compensation: the gate line (or the body line) falls by alpha times the rise of the
    # lowest smoothing base over the replica base. "isolated" takes the body_bias cell's transfer of
    # the corner instead of alpha and offset, and line_offset then lowers the cell's offset
    alpha: float = 0.0
    compensate: str = "gate"
    line_offset: float = 0.0


class CornerModel:
    def __init__(self, data, corner_name, transfer=None):
        if corner_name not in data["corners"]:
            raise ModelError(f"the characterisation has no corner {corner_name}")
        corner = data["corners"][corner_name]
        self.name = corner_name
        self.transfer = transfer
        self.temp = float(corner["temp"])
        self.vdd = float(corner["vdd"])
        self.pnp = {cell: Phototransistor(table) for cell, table in corner["pnp"].items()}
        grids = data["grids"]
        self.links = {float(key): LinkTable(table, grids["vgb"], grids["vmid"], grids["vgb_cap"], grids["vsb_cap"],
                                            grids["vgb_leak"])
                      for key, table in corner["link"].items()}
        discharge = corner["discharge"]
        self.discharge_size = (discharge["device"], float(discharge["width"]), float(discharge["length"]))
        self.discharge = {part: linear_table(discharge["veb"], discharge[part]) for part in ("channel", "junction")}
        switch = corner["switch"]
        self.switch_size = (switch["device"], float(switch["width"]), float(switch["length"]))
        self.emitter_resistance = EMITTER_SWITCHES * float(switch["resistance"])

    def link(self, length):
        if length not in self.links:
            raise ModelError(f"link length {length:g} um is not characterised (have {sorted(self.links)})")
        return self.links[length]

    def line(self, sizes):
        return Line(self, sizes)


class Line:
    def __init__(self, corner, sizes, switches=True):
        if sizes.pnp_cell not in corner.pnp:
            raise ModelError(f"phototransistor {sizes.pnp_cell} is not characterised")
        if sizes.compensate not in (COMPENSATE_GATE, COMPENSATE_BODY, COMPENSATE_ISOLATED):
            raise ModelError(f"unknown compensated line {sizes.compensate!r}")
        self.transfer = None
        self.offset = sizes.offset
        if sizes.compensate == COMPENSATE_ISOLATED:
            if corner.transfer is None:
                raise ModelError(f"{corner.name}: the isolated-base compensation needs the body_bias cell's transfer")
            self.transfer = corner.transfer
            self.offset = self.transfer.offset - sizes.line_offset
        self.corner = corner
        self.sizes = sizes
        self.pnp = corner.pnp[sizes.pnp_cell]
        self.link = corner.link(sizes.link_l)
        self.count = sizes.pnp_count
        self.emitter_resistance = corner.emitter_resistance if switches else 0.0
        self.input_capacitance = 0.0 if self.transfer is None else self.transfer.input_capacitance
        self.replica_veb = self.base_for_current(sizes.reference_current, REPLICA_SIDES, GATE_MAX,
                                                 corner.vdd - 0.6 - self.offset)
        # the replica's emitter has the pixels' two switches too, so its base sits their drop lower
        self.replica_base = corner.vdd - self.drop(self.replica_veb) - self.replica_veb
        self.vbi = self.replica_base - self.offset
        self._cache = {}
        self._solutions = {}

    # emitter switches

    def drop(self, veb):
        """voltage across the two switches of an emitter, and so the base's shift below the emitter-base voltage."""
        return self.emitter_resistance * self.count * self.pnp.ie(veb)

    def channel_voltage(self, veb, vbi):
        """base against the body line, and its slope in veb, which the switches' drop steepens."""
        slope = -(1.0 + self.drop(veb) * self.pnp.log_ie(veb, 1))
        return self.corner.vdd - self.drop(veb) - veb - vbi, slope

    # leakage of the base node

    def leak_terms(self, veb, vg, vbi, sides):
        """currents drawn from a base by everything but its phototransistors' forward current, in A."""
        veb = np.asarray(veb, dtype=float)
        vsb = self.channel_voltage(veb, vbi)[0]
        return {"phototransistor": self.count * self.pnp.leak(veb),
                "link": sides * self.sizes.link_w * self.link.leak(vg - vbi, vsb),
                "discharge channel": self.corner.discharge["channel"](veb),
                "discharge junction": self.corner.discharge["junction"](veb)}

    def leak(self, veb, vg, vbi, sides=LINK_SIDES):
        """leakage outside the phototransistors, whose own is in their base current, and its slope."""
        veb = np.asarray(veb, dtype=float)
        step = 1e-4

        def outside(point):
            terms = self.leak_terms(point, vg, vbi, sides)
            return sum(value for name, value in terms.items() if name != "phototransistor")

        return outside(veb), (outside(veb + step) - outside(veb - step)) / (2 * step)

    def base_for_current(self, current, sides, vg, vbi):
        """emitter-base voltage of one base whose phototransistors carry current plus its own leakage."""
        def balance(veb):
            return float(self.count * self.pnp.ib(veb) - current - self.leak(veb, vg, vbi, sides)[0])
        low, high = 0.0, self.pnp.veb_range[1]
        if balance(low) > 0 or balance(high) < 0:
            raise ModelError(f"{self.corner.name}: no base voltage carries {current:.3g} A with its leakage")
        return brentq(balance, low, high, xtol=1e-9)

    def dark_base(self, vg=0.0, vbi=None):
        """emitter-base voltage of a dark base inside the line with its links off."""
        return self.base_for_current(0.0, 2, vg, self.vbi if vbi is None else vbi)

    # operating point

    def _channel(self, vgb):
        key = round(vgb, 9)
        if key not in self._cache:
            self._cache[key] = self.link.at_gate(vgb)
        return self._cache[key]

    def residual(self, veb, vg, photo, vbi=None):
        """current into each base, zero at the operating point, and its jacobian in veb."""
        vbi = self.vbi if vbi is None else vbi
        channel = self._channel(vg - vbi)
        vsb, vsb_slope = self.channel_voltage(veb, vbi)
        width = self.sizes.link_w
        source, drain = vsb[:-1], vsb[1:]
        # link k carries current from base k + 1 into base k
        flow = width * channel(source, drain)
        step = 1e-6
        by_source = width * (channel(source + step, drain) - channel(source - step, drain)) / (2 * step)
        by_drain = width * (channel(source, drain + step) - channel(source, drain - step)) / (2 * step)

        leak, leak_slope = self.leak(veb, vg, vbi)
        residual = self.count * self.pnp.ib(veb) - photo - leak
        residual[:-1] += flow
        residual[1:] -= flow
        jacobian = np.diag(self.count * self.pnp.dib(veb) - leak_slope)
        # vsb falls as veb rises, a little faster than one to one
        by_source = by_source * vsb_slope[:-1]
        by_drain = by_drain * vsb_slope[1:]
        for index in range(len(veb) - 1):
            jacobian[index, index] += by_source[index]
            jacobian[index, index + 1] += by_drain[index]
            jacobian[index + 1, index] -= by_source[index]
            jacobian[index + 1, index + 1] -= by_drain[index]
        return residual, jacobian

    def newton(self, vg, photo, start, iterations=100, vbi=None):
        veb = np.array(start, dtype=float)
        # far dark bases float on femtoamperes of link residue, so the
        # tolerance is a fixed share of the stimulus, not of each base
        tolerance = 1e-5 * max(float(photo.max()), 1e-12)
        # each base has its own step limit, halved whenever its step turns
        # round, which breaks the two-step cycles seen at the edge of the lit region
        limit = np.full(veb.size, 0.03)
        previous = np.zeros(veb.size)
        for _ in range(iterations):
            residual, jacobian = self.residual(veb, vg, photo, vbi)
            step = np.linalg.solve(jacobian, -residual)
            # a dark base floats up towards its emitter, never past it, and a
            # base held there or moved by less than a microvolt has converged
            held = (veb <= 0.0) & (step < 0)
            if np.all((np.abs(residual) < tolerance) | held | (np.abs(step) < 1e-6)):
                return veb
            turned = step * previous < 0
            limit = np.where(turned, 0.5 * limit, np.minimum(0.03, 1.2 * limit))
            step = np.clip(step, -limit, limit)
            previous = step
            veb = np.clip(veb + step, 0.0, 1.0)
        return None

    def solve(self, vg, photo, vbi=None):
        """emitter-base voltages, reached by stepping the gate bias from the nearest solved point,
        then the body line from its own value to vbi."""
        photo = np.asarray(photo, dtype=float)
        if vbi is not None and abs(vbi - self.vbi) > 1e-12:
            key = (tuple(np.round(photo, 15)), round(vg, 9), round(vbi, 9))
            if key not in self._solutions:
                veb = self.solve(vg, photo)
                steps = max(1, int(math.ceil(abs(vbi - self.vbi) / 0.01)))
                for point in np.linspace(self.vbi, vbi, steps + 1)[1:]:
                    veb = self.newton(vg, photo, veb, vbi=float(point))
                    if veb is None:
                        raise ModelError(f"{self.corner.name}: the line did not converge at VBI = {point:.4f} V")
                self._solutions[key] = veb
            return self._solutions[key]
        known = self._solutions.setdefault(tuple(np.round(photo, 15)), {})
        if round(vg, 9) in known:
            return known[round(vg, 9)]
        if not known:
            # the links are on at the top of the range, so the line is well conditioned there
            uniform = np.full(photo.size, self.pnp.veb_for_base_current(max(photo.sum(), 1e-15) / photo.size / self.count))
            top = self.newton(GATE_MAX, photo, uniform)
            if top is None:
                raise ModelError(f"{self.corner.name}: the line did not converge at VG = {GATE_MAX} V")
            known[round(GATE_MAX, 9)] = top
        anchor = min(known, key=lambda other: abs(other - vg))
        steps = max(1, int(math.ceil(abs(vg - anchor) / 0.02)))
        veb = known[anchor]
        for point in np.linspace(anchor, vg, steps + 1)[1:]:
            veb = self.newton(point, photo, veb)
            if veb is None:
                raise ModelError(f"{self.corner.name}: the line did not converge at VG = {point:.4f} V")
            known[round(float(point), 9)] = veb
        return veb

    def lowest_isolated_base(self, photo):
        """VL, the isolated base of the brightest pixel, below its emitter by the switches' drop."""
        veb = self.isolated_veb(float(np.max(photo)))
        return self.corner.vdd - float(self.drop(veb)) - veb

    def body_line(self, photo):
        """VBI that the body_bias cell drives for this stimulus."""
        return self.transfer.body_line(self.replica_base, self.lowest_isolated_base(photo), self.sizes.line_offset)

    def operating(self, vg, photo, iterations=LOOP_SOLVES):
        """emitter-base voltages, gate line and body line at the set gate bias vg. The body_bias
        cell's VBI needs no loop, because the isolated bases take no current from the line. The
        gate and body modes follow the lowest smoothing base, found by repeated, damped solves."""
        photo = np.asarray(photo, dtype=float)
        sizes = self.sizes
        if self.transfer is not None:
            body = self.body_line(photo)
            return self.solve(vg, photo, body), vg, body
        if sizes.alpha == 0 and sizes.line_offset == 0:
            return self.solve(vg, photo), vg, self.vbi
        gate_driven = sizes.compensate == COMPENSATE_GATE
        driven = vg if gate_driven else self.vbi
        relaxation = LOOP_RELAXATION
        previous = None
        for _ in range(iterations):
            gate, body = (driven, self.vbi) if gate_driven else (vg, driven)
            veb = self.solve(gate, photo, body)
            rise = self.replica_veb - float(np.max(veb))
            if gate_driven:
                wanted = min(vg - sizes.alpha * rise + sizes.line_offset, self.corner.vdd - RAIL_MARGIN)
            else:
                wanted = self.vbi - sizes.alpha * rise + sizes.line_offset
            if abs(wanted - driven) < LOOP_TOLERANCE:
                return veb, gate, body
            # the map's gain g from the last two solves; a step of 1 / (1 - g) of the
            # difference lands on the fixed point of a linear map
            if previous is not None and abs(driven - previous[0]) > LOOP_TOLERANCE:
                gain = (wanted - previous[1]) / (driven - previous[0])
                relaxation = min(1.0, max(1.0 / 16, 1.0 / (1.0 - min(gain, 0.0))))
            previous = (driven, wanted)
            driven = driven + relaxation * (wanted - driven)
        raise ModelError(f"{self.corner.name}: the compensated line did not settle at VG = {vg:.4f} V "
                         f"within {iterations} solves")

    def emitter_currents(self, vg, photo):
        veb = self.operating(vg, photo)[0]
        return self.count * self.pnp.ie(veb), veb

    # figures

    def stimulus(self, current=STIMULUS, lit=LIT):
        photo = np.zeros(PIXELS)
        photo[lit] = current
        return photo

    def ratio(self, vg, current=STIMULUS, lit=LIT):
        currents, _ = self.emitter_currents(vg, self.stimulus(current, lit))
        neighbours = [currents[index] for index in (lit - 1, lit + 1) if 0 <= index < PIXELS]
        return float(np.mean(neighbours) / currents[lit])

    def gate_for_ratio(self, target, current=STIMULUS, high=GATE_MAX, step=0.02):
        """gate bias at which the ratio reaches target, or None if it is not reached at high."""
        high = min(high, self.vbi + self.link.vgb[-1])
        if self.ratio(high, current) < target:
            return None
        # walk down until the ratio falls below target, so the dark bases are
        # never asked for far below the set-point
        upper = high
        while True:
            lower = upper - step
            if lower < self.vbi + self.link.vgb[0]:
                raise ModelError(f"{self.corner.name}: ratio stays above {target} down to VG = {upper:.3f} V")
            if self.ratio(lower, current) < target:
                break
            upper = lower
        return brentq(lambda vg: self.ratio(vg, current) - target, lower, upper, xtol=1e-5)

    def decade_shift(self, vg, target, low_current=STIMULUS / 10, follow=FOLLOW_NONE):
        """percent change of the ratio when the stimulus falls to low_current at the same gate bias.

        follow = "body" feeds the replica with the stimulus, so the body line moves with the
        lit base, and "body+gate" moves the gate line by the same step."""
        if follow == FOLLOW_NONE:
            return 100.0 * (self.ratio(vg, low_current) / target - 1.0)
        if follow not in (FOLLOW_BODY, FOLLOW_BOTH):
            raise ModelError(f"unknown follow mode {follow!r}")
        scale = low_current / STIMULUS
        dim = Line(self.corner, replace(self.sizes, reference_current=self.sizes.reference_current * scale))
        gate = vg + (dim.vbi - self.vbi) if follow == FOLLOW_BOTH else vg
        return 100.0 * (dim.ratio(gate, low_current) / target - 1.0)

    def isolated_veb(self, current=STIMULUS):
        return self.pnp.veb_for_base_current(current / self.count)

    def isolated_capacitance(self, veb):
        """isolated base node, its phototransistors and the body_bias cell's input device."""
        return self.count * self.pnp.capacitance(veb) + self.input_capacitance

    def edge_response(self, vg, current=STIMULUS, lit=LIT):
        currents, _ = self.emitter_currents(vg, self.stimulus(current, lit))
        return float(self.count * self.pnp.ie(self.isolated_veb(current)) - currents[lit])

    def fixed_pattern(self, vg, beta_sigma, current=STIMULUS, lit=LIT):
        """3 sigma of the uniform-illumination difference output at lit, in % of the edge response."""
        photo = np.full(PIXELS, current)
        veb, gate, body = self.operating(vg, photo)
        _, jacobian = self.residual(veb, gate, photo, body)
        base = self.count * self.pnp.ib(veb)
        beta = self.pnp.beta_plus_one(veb) - 1
        # a relative change e of (beta + 1) divides the base current by (1 + e)
        spread = beta_sigma / math.sqrt(self.count) * beta / (beta + 1)
        sensitivity = np.linalg.solve(jacobian, np.diag(base))
        smoothing = self.count * self.pnp.ie(veb[lit]) * self.pnp.log_ie(veb[lit], 1) * sensitivity[lit]
        isolated_veb = self.isolated_veb(current)
        isolated = (self.count * self.pnp.ie(isolated_veb) * self.pnp.log_ie(isolated_veb, 1)
                    / self.pnp.log_ib(isolated_veb, 1))
        sigma = math.sqrt(float(isolated ** 2 * spread[lit] ** 2 + np.sum((smoothing * spread) ** 2)))
        return 300.0 * sigma / self.edge_response(vg, current, lit)

    # wake-up

    def base_capacitance(self, veb, vg, vbi=None):
        vbi = self.vbi if vbi is None else vbi
        vsb = self.channel_voltage(veb, vbi)[0]
        vgb = vg - vbi
        link_area = self.sizes.link_w * self.sizes.link_l
        caps = self.count * self.pnp.capacitance(veb)
        for index in range(len(veb)):
            links = (index > 0) + (index < len(veb) - 1)
            caps[index] += 0.5 * links * link_area * float(self.link.capacitance("csd", vgb, vsb[index]))
        return caps

    def wakeup(self, vg, current=STIMULUS, lit=LIT, band=0.01, start_veb=0.95, horizon=2e-3):
        """time after the emitter rail steps up at which the difference output stays within band."""
        # at the rail edge the switches limit the emitter current, which this model does not
        # carry, and at the tail their drop is below a millivolt, so the integration leaves them out
        if self.emitter_resistance:
            return Line(self.corner, self.sizes, switches=False).wakeup(vg, current, lit, band, start_veb, horizon)
        photo = self.stimulus(current, lit)
        # the driven lines are held at their final values, as VG and VBI are
        final, vg, vbi = self.operating(vg, photo)
        isolated_final = self.isolated_veb(current)
        target = self.count * (self.pnp.ie(isolated_final) - self.pnp.ie(final[lit]))

        def slope(_, state):
            veb, isolated = state[:-1], state[-1]
            residual, _ = self.residual(veb, vg, photo, vbi)
            # current into a base raises it and lowers its emitter-base voltage
            dveb = -residual / self.base_capacitance(veb, vg, vbi)
            disolated = -(self.count * self.pnp.ib(isolated) - current) / self.isolated_capacitance(isolated)
            return np.append(dveb, disolated)

        def jacobian(_, state):
            veb = state[:-1]
            _, matrix = self.residual(veb, vg, photo, vbi)
            full = np.zeros((len(state), len(state)))
            full[:-1, :-1] = -matrix / self.base_capacitance(veb, vg, vbi)[:, None]
            isolated = state[-1]
            full[-1, -1] = -self.count * self.pnp.dib(isolated) / self.isolated_capacitance(isolated)
            return full

        times = np.concatenate([[0.0], np.geomspace(1e-9, horizon, 4000)])
        start = np.full(PIXELS + 1, start_veb)
        run = solve_ivp(slope, (0.0, horizon), start, method="BDF", jac=jacobian, t_eval=times,
                        rtol=1e-6, atol=1e-7)
        if not run.success:
            raise ModelError(f"{self.corner.name}: the wake-up integration failed ({run.message})")
        difference = self.count * (self.pnp.ie(run.y[-1]) - self.pnp.ie(run.y[lit]))
        return settle_time(run.t, difference, target, band)


def settle_time(times, values, final, band):
    """last time at which values lie outside band (relative) of final, None if still outside at the end."""
    times, values = np.asarray(times, dtype=float), np.asarray(values, dtype=float)
    if times.size == 0 or times.size != values.size or not np.all(np.isfinite(values)):
        raise ModelError("settle time needs equal, finite, non-empty arrays")
    if final == 0 or not math.isfinite(final):
        raise ModelError("settle time needs a finite, non-zero final value")
    outside = np.abs(values - final) > band * abs(final)
    if outside[-1]:
        return None
    if not outside.any():
        return float(times[0])
    return float(times[np.nonzero(outside)[0][-1] + 1])
