"""The effective sampling instant of one slicer, outside CI.

Run with the header and netlist of a corner, as signoff sim writes them for any bench:
SIGNOFF_HEADER=... SIGNOFF_NETLIST=... SIGNOFF_DIR=... SIGNOFF_VDD=... python3 -m mesorx.slicer_instant
"""

import argparse
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import measure
from .common import CLOCK_PERIOD, TRUNCATION
from .slicer_deck import CLOCK, INPUT_BEFORE_EDGE, SLICERS, SUMMER, Lane, code_bits, deck
from .slicer_search import SPREAD, SearchError, shared_thresholds
from .spice import SimulationError, read_wrdata

STEP = 8e-3
EDGE = 50e-12
RETURN = 0.75e-9
READ = 0.55e-9
WARM_PERIODS = 4
SETTLED = 0.45e-9
REFERENCE = 0.6e-9
TOLERANCE = 1e-3
LEVELS = 20
MISPLACED = 2


def find_threshold(lane, slicer, code):
    """The slicer's threshold at its input and the pad level that puts the input there, from the
    search of the DAC bench, and the pad-to-input gain."""
    offset = lane.evaluate(slicer)[slicer].input
    lane.set_pad(0.1)
    gain = (lane.evaluate(slicer)[slicer].input - offset) / 0.1
    if not gain > 0:
        raise SimulationError(f"the slicer's input does not follow the pad (gain {gain:.3g})")
    lane.set_code(slicer, code)
    readings = []

    def evaluate(level):
        lane.set_pad(level)
        found = lane.evaluate(slicer)
        readings.append((level, found[slicer].decision))
        return found

    expected = 4e-3 * code
    try:
        threshold = shared_thresholds(evaluate, [slicer], (expected - offset) / gain, max(3e-3, 0.02 * abs(expected)) / gain,
                                      TOLERANCE, LEVELS, (-3, 3), gain, SPREAD)[slicer]
    except SearchError as error:
        raise SimulationError(f"{slicer} at code {code}: {error}") from None
    pad = (min(level for level, decision in readings if decision == 1) + max(level for level, decision in readings if decision == 0)) / 2
    return threshold, pad, gain


def schedule(first_edge, offsets):
    """Trials two clock periods apart: a rising pad step at each offset from its edge, then a
    falling one at each, and one of each REFERENCE after its edge, which the slicer never sees.
    Each trial is (edge, offset, direction)."""
    trials = []
    for direction in (1, -1):
        for offset in [*offsets, REFERENCE]:
            trials.append((first_edge + 2 * len(trials) * CLOCK_PERIOD, float(offset), direction))
    return trials


def pad_points(trials, centre, step):
    """PWL points of the bench transmitter's differential: each trial steps from one side of the
    centre to the other at its offset, with EDGE-long edges, and back RETURN after its edge."""
    points = [(0.0, centre - step)]
    for edge, offset, direction in trials:
        before, after = centre - direction * step, centre + direction * step
        if points[-1][1] != before:
            points += [(edge - CLOCK_PERIOD - EDGE / 2, points[-1][1]), (edge - CLOCK_PERIOD + EDGE / 2, before)]
        points += [(edge + offset - EDGE / 2, before), (edge + offset + EDGE / 2, after),
                   (edge + RETURN - EDGE / 2, after), (edge + RETURN + EDGE / 2, before)]
    return points


def trial_deck(header, cells, slicer, code, points, stop):
    codes = {name: 0 for name in SLICERS} | {slicer: code}
    lines = []
    for line in deck(header, cells, f"mesorx slicer {slicer} sampling instant", truncation=TRUNCATION).splitlines():
        words = line.split()
        if words and words[0].startswith("vc_trim_"):
            name, bit = words[0][8:10], int(words[0][10])
            line = f"{words[0]} {words[1]} 0 {'{vdd}' if code_bits(codes[name])[bit] else 0}"
        elif words and words[0] in ("vpadp", "vpadn"):
            sign = "+" if words[0] == "vpadp" else "-"
            line = f"{words[0]} {words[1]} 0 pwl(" + " ".join(f"{time:.6e} {{2*vdd/3{sign}{level / 2:.9g}}}" for time, level in points) + ")"
        elif line == ".end":
            continue
        lines.append(line)
    names = [f"xlane.{CLOCK[slicer]}", f"xlane.{SUMMER[slicer]}_p", f"xlane.{SUMMER[slicer]}_n", f"xlane.{slicer}_q"]
    lines += [".control", "set num_threads=1", f"tran 5p {stop:.6e} 0 20p", "wrdata trials.txt " + " ".join(f"v({name})" for name in names),
              ".endc", ".end"]
    return "\n".join(lines) + "\n", names


def crossings_of_steps(time, clock, summer, output, vdd, trials):
    """For each trial but the references, its direction, when the summer output's own step crossed
    half its height, from the trial's edge, and the decision. The step is taken as the trial's
    summer output less the reference trial's of the same direction, so that the kick of the
    slicers' clock edge, which both hold, drops out."""
    edges = measure.crossings(time, clock, vdd / 2)
    if edges.size == 0:
        raise measure.MeasurementError("the slicer's clock has no rising edge")
    grid = np.arange(-200e-12, SETTLED + 1e-12, 1e-12)
    found = []
    for direction in (1, -1):
        rows = [(edge, offset) for edge, offset, sign in trials if sign == direction]
        reference_edge = next(edge for edge, offset in rows if offset == REFERENCE)
        reference_edge = edges[np.argmin(np.abs(edges - reference_edge))]
        reference = np.interp(reference_edge + grid, time, summer)
        for edge, offset in rows:
            if offset == REFERENCE:
                continue
            edge = edges[np.argmin(np.abs(edges - edge))]
            step = direction * (np.interp(edge + grid, time, summer) - reference)
            height = step[-1]
            if not height > 0:
                raise measure.MeasurementError(f"the summer output did not follow the pad step at {offset * 1e12:.0f} ps")
            crossing = measure.crossings(edge + grid, step, height / 2)
            if crossing.size == 0:
                raise measure.MeasurementError(f"the summer output's step at {offset * 1e12:.0f} ps never crossed half its height")
            level = np.interp(edge + READ, time, output)
            if 0.3 * vdd <= level <= 0.7 * vdd:
                raise measure.MeasurementError(f"the slicer's output lay between the rails after the step at {offset * 1e12:.0f} ps")
            found.append((direction, float(crossing[0] - edge), int(level > vdd / 2)))
    return found


def boundary(steps, direction):
    """The instant that best separates a direction's steps by their decisions: a step that crosses
    before it is seen, one that crosses after it is not. Near the instant a step's decision can
    go the other way, as the slicer's decisions at one input repeat only to about a millivolt,
    so the instant is the split with fewest such steps, the middle one of equally good splits.
    Returns the instant and the steps on the wrong side of it."""
    seen = 1 if direction > 0 else 0
    rows = sorted((crossing, decision) for sign, crossing, decision in steps if sign == direction)
    decisions = np.array([decision for _, decision in rows])
    if decisions.size < 2 or np.all(decisions == seen) or np.all(decisions != seen):
        raise measure.MeasurementError("the steps of one direction need both decisions around the instant")
    wrong = [int(np.count_nonzero(decisions[:split] != seen) + np.count_nonzero(decisions[split:] == seen))
             for split in range(1, decisions.size)]
    best = [split for split, count in zip(range(1, decisions.size), wrong) if count == min(wrong)]
    split = best[len(best) // 2]
    if min(wrong) > MISPLACED:
        raise measure.MeasurementError(f"{min(wrong)} steps lie on the wrong side of the best instant, more than {MISPLACED}")
    return (rows[split - 1][0] + rows[split][0]) / 2, min(wrong)


def effective_instant(steps):
    """The mean of the rising and falling steps' instants, which takes out the error of the
    centre level about the threshold, each direction's instant, and the steps on the wrong side."""
    (rising, wrong_rising), (falling, wrong_falling) = boundary(steps, 1), boundary(steps, -1)
    return (rising + falling) / 2, rising, falling, wrong_rising + wrong_falling


def kick(time, clock, summer, vdd, trials, offsets):
    """The reference trials' summer output at each offset from their edges less its value
    INPUT_BEFORE_EDGE before the edge: the kick of the slicers' clock edge on a steady input."""
    edges = measure.crossings(time, clock, vdd / 2)
    rows = []
    for edge, offset, _ in trials:
        if offset != REFERENCE:
            continue
        edge = edges[np.argmin(np.abs(edges - edge))]
        rows.append(np.interp(edge + np.asarray(offsets), time, summer) - np.interp(edge - INPUT_BEFORE_EDGE, time, summer))
    return np.mean(rows, axis=0)


def measure_instant(header, cells, folder, vdd, slicer, code, offsets):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    lane = Lane(header, cells, folder, vdd, "threshold", truncation=TRUNCATION)
    try:
        threshold, centre, gain = find_threshold(lane, slicer, code)
        first = lane.edges[CLOCK[slicer]] + WARM_PERIODS * CLOCK_PERIOD
    finally:
        lane.close()
    trials = schedule(first, offsets)
    text, names = trial_deck(header, cells, slicer, code, pad_points(trials, centre, STEP / gain), trials[-1][0] + 2 * CLOCK_PERIOD)
    (folder / "trials.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "trials.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "trials.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise SimulationError(f"ngspice failed on {folder / 'trials.sp'}")
    waves = read_wrdata(folder / "trials.txt", names)
    time = waves[names[0]][0]
    clock, output = waves[names[0]][1], waves[names[3]][1]
    summer = waves[names[1]][1] - waves[names[2]][1]
    steps = crossings_of_steps(time, clock, summer, output, vdd, trials)
    return threshold, effective_instant(steps), steps, (time, clock, summer, trials)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m mesorx.slicer_instant")
    parser.add_argument("--slicer", choices=SLICERS, default="ee")
    parser.add_argument("--code", type=int, default=24)
    parser.add_argument("--first", type=float, default=-16, help="first step offset from the clock edge in ps")
    parser.add_argument("--last", type=float, default=16, help="last step offset in ps")
    parser.add_argument("--spacing", type=float, default=2, help="step offsets apart in ps")
    options = parser.parse_args(argv)
    header, netlist, folder = (os.environ.get(name) for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    if not header or not netlist or not folder or not os.environ.get("SIGNOFF_VDD"):
        raise SystemExit("slicer_instant needs SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and SIGNOFF_VDD")
    vdd = float(os.environ["SIGNOFF_VDD"])
    offsets = np.arange(options.first, options.last + options.spacing / 2, options.spacing) * 1e-12
    try:
        threshold, (instant, rising, falling, wrong), steps, (time, clock, summer, trials) = measure_instant(
            header, netlist, Path(folder) / f"instant_{options.slicer}_{options.code}", vdd, options.slicer, options.code, offsets)
    except (SimulationError, measure.MeasurementError) as error:
        print(f"slicer_instant: {error}", file=sys.stderr)
        return 1
    moved = kick(time, clock, summer, vdd, trials, [instant])
    print(f"threshold_mv = {threshold * 1e3:.2f}")
    print(f"steps = {len(steps)}")
    print(f"instant_rising_ps = {rising * 1e12:.1f}")
    print(f"instant_falling_ps = {falling * 1e12:.1f}")
    print(f"instant_ps = {instant * 1e12:.1f}")
    print(f"steps_misplaced = {wrong}")
    print(f"kick_at_instant_mv = {moved[0] * 1e3:.2f}")
    cpu = os.times()
    print(f"cpu_s = {cpu.children_user + cpu.children_system:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
