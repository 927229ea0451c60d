import argparse
import os
import sys
from pathlib import Path

from .common import TRUNCATION
from .slicer_deck import Lane
from .slicer_search import SPREAD, SearchError, monotonic, shared_thresholds, step_near_zero
from .spice import SimulationError

CODES = [-63, -56, -48, -40, -32, -24, -16, -8, 0, 8, 16, 24, 32, 40, 48, 56, 63]
SLICER = "de"
TOLERANCE = 1e-3
RELATIVE = 1e-2
STEP = 3e-3
LEVELS = 14
STEP_GUESS = 4e-3
PAD_LIMIT = 3.0

# The range that the trim DAC must reach from code 0: on the positive side the largest one level
# at the summer output (175 mV, at ss) with three sigma of the path's offset, on the negative
# side that offset alone. The path's offset sigma is the CTLE's 28 mV and the slicer's 8 mV.
PATH_SIGMA = (28e-3 ** 2 + 8e-3 ** 2) ** 0.5
REACH_POSITIVE = 175e-3 + 3 * PATH_SIGMA
REACH_NEGATIVE = 3 * PATH_SIGMA


def predicted(found, code):
    """A first guess at a code's threshold, and whether it mirrors the opposite code about code 0."""
    if -code in found and 0 in found and code:
        return 2 * found[0] - found[-code], True
    return extrapolated(found, code), False


def extrapolated(found, code):
    """A guess from the codes already measured on the same side and code 0."""
    side = sorted((known for known in found if known != 0 and (known > 0) == (code > 0)), key=lambda known: abs(known - code))
    zero = found.get(0, 0.0)
    points = side[:2] + ([0] if 0 in found else side[2:3])
    if len(points) == 3:
        return sum(found[point] * (code - x) * (code - y) / ((point - x) * (point - y))
                   for point, (x, y) in zip(points, ((points[1], points[2]), (points[0], points[2]), (points[0], points[1]))))
    if len(points) == 2:
        a, b = points
        return found[a] + (found[b] - found[a]) * (code - a) / (b - a)
    return zero + STEP_GUESS * code


def thresholds(header, netlist, folder, vdd, codes):
    """The trim DAC's threshold at each code, as the differential at the slicer's input.

    header: the file of models and corner settings (SIGNOFF_HEADER), included first.
    netlist: the file of the cells' subcircuits (SIGNOFF_NETLIST); spice/ctle.spice and
        spice/rx_lane.spice are included after it.
    folder: where the deck, the commands sent to ngspice and its log are written.
    vdd: the supply in volts, as the header sets it.
    codes: the signed trim codes to measure, each from -63 to +63.

    The even data slicer is measured on the lane from the pads (bias_gen, the CTLE, both summers
    and all four slicers, the deserialisers' input and clock inverters, clk_buf from the 800 MHz
    bench clock), with the other slicers at code 0 and the tap off. Codes are taken from 0
    outwards, the positive side first, each from a guess that the codes before it give. A
    negative code whose positive twin is known starts from that twin's threshold mirrored about
    code 0, which the symmetric DAC meets within a few millivolts. The bench transmitter's DC
    level then steps out from the guess until the slicer's decision changes, and bisects, one
    decision a clock period in one running transient, until the bracket is narrower than 1 mV or
    1 % of the threshold at the slicer's input. The threshold is the input midway across the
    bracket, or across an overlap of a zero above a one within SPREAD. The transient runs at the
    truncation error tolerance TRUNCATION.
    Returns {code: threshold in volts}; a search that cannot end raises SimulationError.
    """
    codes = list(codes)
    if not codes or len(set(codes)) != len(codes):
        raise ValueError("thresholds needs a list of distinct codes")
    lane = Lane(header, netlist, folder, vdd, "slicer_dac", truncation=TRUNCATION)
    found = {}
    try:
        offset = lane.evaluate(SLICER)[SLICER].input
        lane.set_pad(0.1)
        gain = (lane.evaluate(SLICER)[SLICER].input - offset) / 0.1
        if not gain > 0:
            raise SimulationError(f"the slicer's input does not follow the pad (gain {gain:.3g})")

        def evaluate(level):
            lane.set_pad(level)
            return lane.evaluate(SLICER)

        for code in sorted(codes, key=lambda code: (code < 0, abs(code))):
            lane.set_code(SLICER, code)
            expected, mirrored = predicted(found, code)
            tolerance = max(TOLERANCE, RELATIVE * abs(expected))
            step = (tolerance if mirrored else max(STEP, 2 * RELATIVE * abs(expected))) / gain
            try:
                found[code] = shared_thresholds(evaluate, [SLICER], (expected - offset) / gain, step, tolerance, LEVELS,
                                                (-PAD_LIMIT, PAD_LIMIT), gain, max(tolerance, SPREAD))[SLICER]
            except SearchError as error:
                raise SimulationError(f"code {code}: {error}") from None
    finally:
        lane.close()
    return {code: found[code] for code in codes}


def figure_name(code):
    return f"threshold_{'neg' if code < 0 else 'pos' if code > 0 else ''}{abs(code)}_mv"


def main(argv=None):
    argparse.ArgumentParser(prog="python3 -m mesorx.slicer_dac").parse_args(argv)
    header, netlist, folder = (os.environ.get(name) for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    if not header or not netlist or not folder:
        raise SystemExit("run the slicer_dac_step bench through signoff sim, which sets SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    try:
        found = thresholds(header, netlist, Path(folder), vdd, CODES)
    except SimulationError as error:
        print(f"slicer_dac_step: {error}", file=sys.stderr)
        return 1
    for code in CODES:
        print(f"{figure_name(code)} = {found[code] * 1e3:.2f}")
    print(f"monotonic = {monotonic(found)}")
    print(f"slicer_dac_step_mv = {step_near_zero(found) * 1e3:.3f}")
    print(f"reach_positive_mv = {(found[63] - found[0]) * 1e3:.1f}")
    print(f"reach_negative_mv = {(found[0] - found[-63]) * 1e3:.1f}")
    print(f"reach_positive_needed_mv = {REACH_POSITIVE * 1e3:.1f}")
    print(f"reach_negative_needed_mv = {REACH_NEGATIVE * 1e3:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
