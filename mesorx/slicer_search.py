import math
from dataclasses import dataclass, field

TRIM_LOW = -63
TRIM_HIGH = 63

# A slicer's decisions at one code repeat to about 1.5 mV at its input. In the 40 mismatch
# samples of two slicer_trim runs on the lane a zero lay up to 1.56 mV above a one, so the
# searches accept overlaps up to SPREAD and end at their middle.
SPREAD = 2e-3


class SearchError(ValueError):
    pass


def checked_density(value, code):
    if not isinstance(value, (int, float)) or not math.isfinite(value) or not 0 <= value <= 1:
        raise SearchError(f"density at code {code} is {value!r}, not a fraction from 0 to 1")
    return float(value)


@dataclass
class Calibration:
    code: int
    rail: bool
    found: int
    densities: dict = field(default_factory=dict)


def offset_steps(low=TRIM_LOW, high=TRIM_HIGH):
    """The offset calibration search of rx_offset_cal over one slicer, as a generator.

    It yields each trim code whose ones density it needs, is sent that density, and returns the
    Calibration. The search bisects for the smallest code whose density is at most one half (a
    positive code lowers the density), flags a slicer at a rail, and otherwise keeps whichever of
    that code and the one below has its density nearer one half, the higher code on a tie. Each
    code is measured once, so that two slicers' searches can share clock periods.
    """
    measured = {}

    def at(code):
        if code not in measured:
            measured[code] = checked_density((yield code), code)
        return measured[code]

    lo, hi = low, high
    while hi > lo:
        mid = (lo + hi) // 2
        if (yield from at(mid)) <= 0.5:
            hi = mid
        else:
            lo = mid + 1
    found = lo
    if found == high and (yield from at(high)) > 0.5 or found == low and (yield from at(low)) <= 0.5:
        return Calibration(found, True, found, measured)
    at_found = yield from at(found)
    below = yield from at(found - 1)
    return Calibration(nearer_half(found, at_found, below), False, found, measured)


def offset_search(density, low=TRIM_LOW, high=TRIM_HIGH):
    """offset_steps driven by density(code), one code at a time."""
    steps = offset_steps(low, high)
    try:
        code = next(steps)
        while True:
            code = steps.send(density(code))
    except StopIteration as done:
        return done.value


def nearer_half(code, density_at_code, density_below):
    """The code or the one below, whichever density lies nearer one half; the code on a tie."""
    return code - 1 if abs(density_below - 0.5) < abs(density_at_code - 0.5) else code


def recheck(calibration, density):
    """The search's result under other conditions, from the densities at the code that the
    bisection found and the code below, measured again. None when the bisection would now end
    elsewhere, or at a rail, so that the search must run again."""
    found = calibration.found
    if calibration.rail or found in (TRIM_LOW, TRIM_HIGH):
        return None
    at_found = checked_density(density(found), found)
    below = checked_density(density(found - 1), found - 1)
    if not below > 0.5 >= at_found:
        return None
    return Calibration(nearer_half(found, at_found, below), False, found, {found: at_found, found - 1: below})


@dataclass
class Reading:
    decision: int
    input: float


def shared_thresholds(evaluate, names, first, step, tolerance, limit, bounds, gain, spread=None):
    """The thresholds of slicers that decide on one stimulus, found together from their decisions.

    evaluate(level) applies a stimulus level and returns {name: Reading}: each slicer's decision
    (1 for a one) and the differential at its input just before it sampled. From the first level,
    the level steps outwards, doubling, for each slicer whose decisions have not yet changed. A
    slicer's bracket is then taken at its input, from the highest input that gave a zero to the
    lowest that gave a one, and the widest bracket is halved until every bracket is narrower than
    tolerance. Every level serves every slicer. A threshold is the input midway across its final
    bracket. limit counts levels; bounds limits the levels that may be applied; gain is the
    expected slope from level to input. A zero may lie above a one at the input by up to spread
    (the tolerance unless given), which then ends that slicer's search at the middle of the
    overlap; beyond it the readings are refused.

    The bracket is kept at the input and not at the level because the input lags the level. The
    CTLE's low-frequency shelf makes a step at the pads overshoot at the slicer and settle over
    several clock periods, so that a level once read as a one may later read as a zero. The next
    level is aimed at the middle of the bracket from the later of the bracket's two readings,
    through gain, the slope from level to input that the caller measured or expects. Aiming from
    the latest reading failed when two slicers' brackets lay apart, as each jump between them
    missed by a share of its length, and a slope fitted to the readings themselves failed as the
    first readings after a large step carry the overshoot.
    """
    if not names:
        raise SearchError("there is no slicer to search")
    if not step > 0 or not tolerance > 0 or not gain > 0:
        raise SearchError("a threshold search needs a positive step, tolerance and gain")
    low_bound, high_bound = bounds
    spread = tolerance if spread is None else spread
    readings = []
    stride = {name: step for name in names}

    def run(level):
        if not low_bound <= level <= high_bound:
            raise SearchError(f"the search needs a level beyond {low_bound:.4g} to {high_bound:.4g}")
        if len(readings) >= limit:
            raise SearchError(f"no threshold within {limit} levels")
        found = evaluate(level)
        for name in names:
            reading = found.get(name)
            if reading is None or reading.decision not in (0, 1) or not math.isfinite(reading.input):
                raise SearchError(f"level {level:.4g} gave no usable reading for {name}")
        readings.append((level, found))

    def ends(name):
        zeros = [(found[name].input, index) for index, (_, found) in enumerate(readings) if found[name].decision == 0]
        ones = [(found[name].input, -index) for index, (_, found) in enumerate(readings) if found[name].decision == 1]
        return (max(zeros) if zeros else None), (min(ones) if ones else None)

    def bracket(name):
        below, above = ends(name)
        return (below[0] if below else None), (above[0] if above else None)

    run(first)
    while True:
        widest, width = None, tolerance
        for name in names:
            below, above = bracket(name)
            if below is None or above is None:
                levels = [level for level, _ in readings]
                run(min(max(levels) + stride[name], high_bound) if above is None else max(min(levels) - stride[name], low_bound))
                stride[name] *= 2
                break
            if below - above > spread:
                raise SearchError(f"{name} gave a zero {(below - above) * 1e3:.3g} mV above a one at its input")
            if above - below > width:
                widest, width = name, above - below
        else:
            if widest is None:
                break
            (below, zero_index), (above, one_index) = ends(widest)
            level, found = readings[max(zero_index, -one_index)]
            target = level + ((below + above) / 2 - found[widest].input) / gain
            run(min(max(target, low_bound), high_bound))
    result = {}
    for name in names:
        below, above = bracket(name)
        result[name] = (below + above) / 2
    return result


def monotonic(thresholds):
    """1 when the threshold rises with every step of code, else 0."""
    if len(thresholds) < 2:
        raise SearchError("monotonicity needs at least two codes")
    values = [thresholds[code] for code in sorted(thresholds)]
    if not all(math.isfinite(value) for value in values):
        raise SearchError("a threshold is not a number")
    return int(all(later > earlier for earlier, later in zip(values, values[1:])))


def step_near_zero(thresholds):
    """The threshold change a code between the nearest measured codes either side of zero."""
    below = [code for code in thresholds if code < 0]
    above = [code for code in thresholds if code > 0]
    if not below or not above:
        raise SearchError("the step near zero needs a code either side of zero")
    low, high = max(below), min(above)
    return (thresholds[high] - thresholds[low]) / (high - low)


def worst(values):
    """The name and value of the entry of largest magnitude."""
    if not values:
        raise SearchError("there is nothing to pick a worst from")
    for name, value in values.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SearchError(f"{name} is {value!r}, not a number")
    name = max(values, key=lambda key: abs(values[key]))
    return name, values[name]
