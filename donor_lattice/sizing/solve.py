import math
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field, replace

from scipy.optimize import brentq

from donor_lattice.sizing import geometry
from donor_lattice.sizing.model import COMPENSATE_ISOLATED, CornerModel, ModelError, Sizes

TARGETS = (0.15, 0.3, 0.45, 0.6)
BINDING = (0.3, 0.45, 0.6)
GATE_LIMIT = 3.25
DECADE_LIMIT = 15.0
SETTLE_LIMIT = 100e-6
FPN_TARGET = 4.0

# the bare line leaves out the switches, the wiring and the body line, so the
# predicted settling must stay a quarter below the specification's limit
SETTLE_TARGET = 75e-6

# beta sigma of one device, from the kit's mismatch coefficients
BETA_SIGMA = {"sky130_fd_pr__pnp_05v5_W0p68L0p68": 0.055, "sky130_fd_pr__pnp_05v5_W3p40L3p40": 0.45 * 0.055}

# a pixel seven times brighter than the replica's reference sits about 50 mV
# below it, so the body line never comes closer to the replica base than this
LEAST_OFFSET = 0.05
OFFSETS = (0.05, 0.075, 0.1, 0.15, 0.2)
COUNTS = (10, 15, 20)
DRAWN_PNP = "sky130_fd_pr__pnp_05v5_W3p40L3p40"


class SolveError(Exception):
    pass


@dataclass
class CornerResult:
    name: str
    vbi: float
    gates: dict
    shifts: dict = field(default_factory=dict)
    fpn: float = None
    settle: dict = field(default_factory=dict)
    source_coefficient: float = None
    gate_coefficient: float = None
    beta: float = None
    dark_floor: float = None
    offset: float = None


@dataclass
class Candidate:
    sizes: Sizes
    fingers: int
    corners: list = field(default_factory=list)
    misses: list = field(default_factory=list)

    @property
    def gate_high(self):
        return worst([(corner.gates.get(0.6), corner.name) for corner in self.corners], missing=math.inf)

    @property
    def shift(self):
        return worst([(abs(corner.shifts.get(target, math.inf)), f"{corner.name} at {target}")
                      for corner in self.corners for target in BINDING], missing=math.inf)

    @property
    def settle(self):
        return worst([(corner.settle.get(target), f"{corner.name} at {target}")
                      for corner in self.corners for target in (0.3, 0.6)], missing=math.inf)

    @property
    def fpn(self):
        return worst([(corner.fpn, corner.name) for corner in self.corners], missing=math.inf)

    @property
    def feasible(self):
        return bool(self.corners) and not self.misses and self.gate_high[0] <= GATE_LIMIT and self.fpn[0] <= FPN_TARGET


def worst(pairs, missing=None):
    """largest value with its label. a missing value counts as `missing`, or fails without one."""
    if not pairs:
        raise SolveError("no values to take the worst of")
    best = None
    for value, label in pairs:
        if value is None or (isinstance(value, float) and math.isnan(value)):
            if missing is None:
                raise SolveError(f"no value for {label}")
            value = missing
        if best is None or value > best[0]:
            best = (value, label)
    return best


# link width

def fingers_for(length, width):
    fingers = geometry.largest_fingers(length)
    while fingers > 1 and width / fingers < geometry.LEAST_FINGER_WIDTH:
        fingers -= 1
    return fingers


def drawable_width(length, width):
    """width rounded up so that every finger lands on the layout grid."""
    fingers = fingers_for(length, width)
    unit = fingers * geometry.FINGER_GRID
    width = round(math.ceil(width / unit - 1e-9) * unit, 6)
    geometry.check_fingers(length, fingers)
    geometry.check_finger_width(width, fingers)
    return width, fingers


def gate_of_high_ratio(data, sizes, corner_names):
    gates = []
    for name in corner_names:
        gate = CornerModel(data, name).line(sizes).gate_for_ratio(0.6)
        gates.append((gate, name))
    return worst(gates, missing=math.inf)[0]


def width_for_window(data, pnp_cell, count, length, offset, corner_names, low=None, high=None, alpha=0.0,
                     compensate="gate"):
    """least link width that puts the 0.6 point at or below GATE_LIMIT at every corner, or None."""
    low = low if low is not None else 10.0 * length
    high = high if high is not None else 1000.0 * length

    def excess(log_width):
        sizes = Sizes(pnp_cell, count, math.exp(log_width), length, offset, alpha=alpha, compensate=compensate)
        return gate_of_high_ratio(data, sizes, corner_names) - GATE_LIMIT

    if excess(math.log(high)) > 0:
        return None
    if excess(math.log(low)) <= 0:
        return low
    return math.exp(brentq(lambda value: min(excess(value), 1.0), math.log(low), math.log(high), xtol=1e-3))


# one candidate

def evaluate_corner(data, name, sizes, wakeup=True, transfer=None):
    line = CornerModel(data, name, transfer).line(sizes)
    result = CornerResult(name, line.vbi, {target: line.gate_for_ratio(target) for target in TARGETS},
                          offset=line.offset)
    for target, gate in result.gates.items():
        if gate is not None:
            result.shifts[target] = line.decade_shift(gate, target)
    low = result.gates.get(0.3)
    if low is not None:
        result.fpn = line.fixed_pattern(low, BETA_SIGMA[sizes.pnp_cell])
        middle, gate, body = line.operating(low, line.stimulus())
        result.vbi = body
        veb = middle[7:9].mean()
        vsb = line.channel_voltage(veb, body)[0]
        result.source_coefficient = line.link.source_coefficient(gate - body, vsb, line.corner.temp)
        result.gate_coefficient = line.link.gate_coefficient(gate - body, vsb, line.corner.temp)
        result.beta = float(line.pnp.beta_plus_one(line.isolated_veb()) - 1)
    result.dark_floor = float(line.count * line.pnp.ie(line.dark_base(vbi=result.vbi)))
    if wakeup:
        for target in (0.3, 0.6):
            if result.gates.get(target) is not None:
                result.settle[target] = line.wakeup(result.gates[target])
    return result


def evaluate(data, sizes, fingers, corner_names, wakeup=True):
    candidate = Candidate(sizes, fingers)
    for name in corner_names:
        try:
            corner = evaluate_corner(data, name, sizes, wakeup)
        except ModelError as error:
            candidate.misses.append(f"{name}: {error}")
            continue
        add_corner(candidate, corner)
    return candidate


def add_corner(candidate, corner):
    candidate.corners.append(corner)
    for target in TARGETS:
        if corner.gates[target] is None:
            candidate.misses.append(f"{corner.name}: ratio {target} is not reached at 3.3 V")


def size_and_evaluate(arguments):
    data, pnp_cell, count, length, offset, corner_names, *compensation = arguments
    alpha, compensate = compensation or (0.0, "gate")
    unsized = Sizes(pnp_cell, count, math.nan, length, offset, alpha=alpha, compensate=compensate)
    try:
        width = width_for_window(data, pnp_cell, count, length, offset, corner_names, alpha=alpha,
                                 compensate=compensate)
        if width is None:
            candidate = Candidate(unsized, 0)
            candidate.misses.append(f"no width up to {1000 * length:g} um puts 0.6 at {GATE_LIMIT} V")
            return candidate
        width, fingers = drawable_width(length, width)
        # the width search stops within 0.1% of the limit, and a compensated line sometimes lands a
        # few microvolts above it after rounding, so the width grows by grid steps until it holds
        for _ in range(WIDEN_STEPS):
            sizes = Sizes(pnp_cell, count, width, length, offset, alpha=alpha, compensate=compensate)
            if gate_of_high_ratio(data, sizes, corner_names) <= GATE_LIMIT:
                break
            width = round(width + fingers * geometry.FINGER_GRID, 6)
        else:
            raise SolveError(f"{WIDEN_STEPS} grid steps above {width:.2f} um still miss {GATE_LIMIT} V")
        return evaluate(data, sizes, fingers, corner_names)
    except (ModelError, SolveError, geometry.GeometryError) as error:
        candidate = Candidate(unsized, 0)
        candidate.misses.append(str(error))
        return candidate


def search(data, corner_names, lengths=None, offsets=OFFSETS, counts=COUNTS, workers=4):
    lengths = lengths or [float(key) for key in next(iter(data["corners"].values()))["link"]]
    jobs = [(data, DRAWN_PNP, count, length, offset, corner_names)
            for count in counts for length in sorted(lengths) for offset in offsets if offset >= LEAST_OFFSET]
    with ProcessPoolExecutor(max_workers=workers) as pool:
        candidates = list(pool.map(size_and_evaluate, jobs))
    return candidates


# decade compensation, attempt 4

ALPHAS = tuple(round(0.05 * step, 2) for step in range(17))
WIDEN_STEPS = 20
PNP_KINDS = (("sky130_fd_pr__pnp_05v5_W3p40L3p40", (10, 15, 20)),
             ("sky130_fd_pr__pnp_05v5_W0p68L0p68", (15, 30, 60)))


def shift_range(candidate, targets=BINDING):
    values = [corner.shifts[target] for corner in candidate.corners for target in targets if target in corner.shifts]
    if not values:
        return math.nan, math.nan
    return min(values), max(values)


def best_compensated(candidates):
    """the settled, feasible candidate with the least largest shift, or None."""
    settled = [candidate for candidate in candidates if candidate.feasible and candidate.settle[0] <= SETTLE_TARGET]
    if not settled:
        return None
    return min(settled, key=lambda candidate: candidate.shift[0])


def compensation_search(data, corner_names, sizes, variants=("gate", "body"), alphas=ALPHAS, kinds=PNP_KINDS,
                        workers=4):
    """alpha alone at the given sizes for each variant, then the phototransistor kind and count at the
    best alpha and its two neighbours."""
    jobs = [(data, sizes.pnp_cell, sizes.pnp_count, sizes.link_l, sizes.offset, corner_names, alpha, variant)
            for variant in variants for alpha in alphas]
    with ProcessPoolExecutor(max_workers=workers) as pool:
        scan = list(pool.map(size_and_evaluate, jobs))
    jobs = []
    for variant in variants:
        best = best_compensated([candidate for candidate in scan if candidate.sizes.compensate == variant])
        if best is None:
            continue
        near = [alpha for alpha in alphas if abs(alpha - best.sizes.alpha) < 0.051]
        jobs += [(data, cell, count, sizes.link_l, sizes.offset, corner_names, alpha, variant)
                 for alpha in near for cell, counts in kinds for count in counts
                 if (cell, count) != (sizes.pnp_cell, sizes.pnp_count)]
    with ProcessPoolExecutor(max_workers=workers) as pool:
        kinds_found = list(pool.map(size_and_evaluate, jobs))
    return scan, kinds_found


def choose(candidates):
    """the candidate with the least decade shift among those that settle by SETTLE_TARGET."""
    feasible = [candidate for candidate in candidates if candidate.feasible]
    if not feasible:
        raise SolveError("no candidate meets the gate window and the fixed pattern target")
    settled = [candidate for candidate in feasible if candidate.settle[0] <= SETTLE_TARGET]
    if not settled:
        return min(feasible, key=lambda candidate: candidate.settle[0])
    return min(settled, key=lambda candidate: (candidate.shift[0], candidate.sizes.link_w * candidate.sizes.link_l))


# the body_bias cell's transfer

OFFSET_CORNER = "ss_cold"
LOWERING_STEP = 0.005


def lowering_for_limit(gate_of, largest, limit=GATE_LIMIT, step=LOWERING_STEP):
    """least lowering d of the cell's offset, at most largest, with gate_of(d) at or below limit.
    gate_of falls as d grows and gives None where the ratio is not reached."""
    def excess(lowering):
        gate = gate_of(lowering)
        return math.inf if gate is None else gate - limit

    if excess(0.0) <= 0:
        return 0.0
    low = 0.0
    while True:
        high = min(low + step, largest)
        if excess(high) <= 0:
            break
        if high >= largest:
            raise SolveError(f"lowering the offset by up to {1e3 * largest:.2f} mV leaves the 0.6 point "
                             f"above {limit} V")
        low = high
    return brentq(lambda value: min(excess(value), 1.0), low, high, xtol=1e-7)


def offset_lowering(data, sizes, transfers, name=OFFSET_CORNER):
    """lowering of the cell's offset at every corner that brings the 0.6 point at name back to
    GATE_LIMIT, zero where it already lies at or below it, with the 0.6 point that results."""
    corner = CornerModel(data, name, transfers[name])

    def gate_of(lowering):
        return corner.line(replace(sizes, compensate=COMPENSATE_ISOLATED, line_offset=lowering)).gate_for_ratio(0.6)

    lowering = lowering_for_limit(gate_of, transfers[name].offset)
    return lowering, gate_of(lowering)


def offset_lowering_gate(data, sizes, transfers, lowering, name=OFFSET_CORNER):
    """the 0.6 point at name with the cell's offset lowered by lowering."""
    corner = CornerModel(data, name, transfers[name])
    return corner.line(replace(sizes, compensate=COMPENSATE_ISOLATED, line_offset=lowering)).gate_for_ratio(0.6)


def publish_corner(job):
    data, name, sizes, transfer = job
    return evaluate_corner(data, name, sizes, transfer=transfer)


def publish(data, sizes, fingers, transfers, corner_names, workers=4):
    """every corner through the cell's transfer, failing if any corner misses a target."""
    candidate = Candidate(sizes, fingers)
    jobs = [(data, name, sizes, transfers[name]) for name in corner_names]
    with ProcessPoolExecutor(max_workers=workers) as pool:
        for corner in pool.map(publish_corner, jobs):
            add_corner(candidate, corner)
    if candidate.misses:
        raise SolveError("the transfer misses a target: " + "; ".join(candidate.misses))
    return candidate
