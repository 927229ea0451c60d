import argparse
import os
import sys
from pathlib import Path

from .slicer_deck import Lane
from .slicer_search import SPREAD, SearchError, offset_steps, shared_thresholds, worst
from .spice import SimulationError

# The searches of one slicer on each clock share the clock periods: de with do, then ee with eo.
# The even and odd halves meet only through the tap pairs, whose current is off at tap code 0,
# so each search sees what it would see in the order de, do, ee, eo.
PAIRS = (("de", "do"), ("ee", "eo"))
HALVES = (("de", "ee"), ("do", "eo"))
ERROR = {"de": "ee", "do": "eo"}
SAMPLES = 1
SWEEP = (32, 63)
SETTLE_PERIODS = 2
STEP = 6e-3
TOLERANCE = 1e-3
LEVELS = 14
PAD_LIMIT = 3.0

# The pad-to-slicer gain that sizes a search's first steps; the thresholds themselves come from
# the inputs read at the slicers.
PAD_GAIN = 0.24


def calibrate(lane, pairs=PAIRS):
    """rx_offset_cal's search over the four slicers with the pads at zero differential, the
    slicers of each group of pairs searched in the same clock periods."""
    calibrations = {}
    for pair in pairs:
        steps = {slicer: offset_steps() for slicer in pair}
        pending = {slicer: next(steps[slicer]) for slicer in pair}
        for slicer in pair:
            lane.set_code(slicer, pending[slicer])
        while pending:
            for slicer in pair:
                if slicer not in pending:
                    continue
                ones = sum(lane.evaluate(slicer)[slicer].decision for _ in range(SAMPLES))
                try:
                    pending[slicer] = steps[slicer].send(ones / SAMPLES)
                    lane.set_code(slicer, pending[slicer])
                except StopIteration as done:
                    calibrations[slicer] = done.value
                    lane.set_code(slicer, done.value.code)
                    del pending[slicer]
    return calibrations


def settle(lane):
    for _ in range(SETTLE_PERIODS):
        lane.evaluate("de")
        lane.evaluate("do")


def thresholds(lane, slicers, first, step, readings):
    """The thresholds of slicers on one clock, from their decisions at shared pad levels. Each
    level's readings are added to readings."""

    def evaluate(level):
        lane.set_pad(level)
        readings[level] = lane.evaluate(*slicers)
        return readings[level]

    try:
        return shared_thresholds(evaluate, list(slicers), first, step, TOLERANCE, LEVELS, (-PAD_LIMIT, PAD_LIMIT), PAD_GAIN,
                                 SPREAD)
    except SearchError as error:
        raise SimulationError(f"slicers {', '.join(slicers)}: {error}") from None


def measure(lane, pairs=PAIRS):
    """Calibrate, then find each slicer's residual offset at its input: the error slicers at their
    calibrated codes, the data slicers with the error slicers at code 0 and at each SWEEP code.
    Each residual is the threshold less the input at idle, the pads at zero differential."""
    lane.set_pad(0.0)
    calibrations = calibrate(lane, pairs)
    search_periods = lane.periods
    settle(lane)
    idle, residuals, gain = {}, {}, {}
    for half in HALVES:
        readings = {}
        found = thresholds(lane, half, 0.0, STEP / PAD_GAIN, readings)
        farthest = max(readings, key=abs)
        for slicer in half:
            idle[slicer] = readings[0.0][slicer].input
            residuals[slicer] = found[slicer] - idle[slicer]
            gain[slicer] = (readings[farthest][slicer].input - idle[slicer]) / farthest
            if not gain[slicer] > 0:
                raise SimulationError(f"slicer {slicer}'s input does not follow the pad (gain {gain[slicer]:.3g})")
    swept = {data: {0: residuals[data]} for data in ERROR}
    for code in SWEEP:
        for error in ERROR.values():
            lane.set_code(error, code)
        settle(lane)
        for data in ERROR:
            readings = {}
            below = (swept[data][0] - TOLERANCE / 2) / gain[data]
            found = thresholds(lane, (data,), below, 0.9 * TOLERANCE / gain[data], readings)
            swept[data][code] = found[data] - idle[data]
    return calibrations, residuals, swept, idle, search_periods


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m mesorx.slicer_trim")
    parser.add_argument("--sequential", action="store_true", help="search one slicer at a time, to check the shared periods")
    options = parser.parse_args(argv)
    header, netlist, folder = (os.environ.get(name) for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    if not header or not netlist or not folder:
        raise SystemExit("run the slicer_trim bench through signoff sim, which sets SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    lane = Lane(header, netlist, Path(folder), vdd, "slicer_trim")
    try:
        pairs = tuple((slicer,) for slicer in ("de", "do", "ee", "eo")) if options.sequential else PAIRS
        calibrations, residuals, swept, idle, search_periods = measure(lane, pairs)
        periods = lane.periods
    except (SimulationError, SearchError) as error:
        print(f"slicer_trim: {error}", file=sys.stderr)
        return 1
    finally:
        lane.close()
    offsets = {slicer: residuals[slicer] for slicer in ("ee", "eo")}
    for data, by_code in swept.items():
        offsets |= {f"{data} with the error slicers at {code}": value for code, value in by_code.items()}
    name, value = worst(offsets)
    print(f"seed = {os.environ.get('SIGNOFF_SEED', '0')}")
    for slicer in ("de", "do", "ee", "eo"):
        print(f"trim_{slicer} = {calibrations[slicer].code}")
        print(f"rail_{slicer} = {int(calibrations[slicer].rail)}")
        print(f"residual_{slicer}_mv = {residuals[slicer] * 1e3:.2f}")
    for data, by_code in swept.items():
        for code, residual in by_code.items():
            if code:
                print(f"residual_{data}_error_{code}_mv = {residual * 1e3:.2f}")
    print(f"idle_even_mv = {idle['de'] * 1e3:.2f}")
    print(f"idle_odd_mv = {idle['do'] * 1e3:.2f}")
    print(f"search_periods = {search_periods:.0f}")
    print(f"periods = {periods:.0f}")
    print(f"offset_mv = {abs(value) * 1e3:.2f}")
    print(f"slicer_trim: the worst offset is {name}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
