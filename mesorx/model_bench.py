import argparse
import os
import sys
import time
from pathlib import Path

import numpy as np

from . import characterise, closed_loop, executables, model, parameters, wake
from .closed_loop import CONTROL_RESET, PICO, ClosedLoopError, Script
from .prbs import TAPS

# ends of each corner's wake step, temperature in C and supply in V, inside the specified range
STEPS = {"tt": ((27, 1.80), (57, 1.71)), "ss": ((95, 1.80), (125, 1.71)), "ff": ((-10, 1.80), (-40, 1.89))}

SWEEP_PHASES = 12
SWEEP_BITS = 20000
TRAINED_BITS = 20000
IDLE_NS = 20000
BLEND_STEPS = 20
LOCK_LIMIT_NS = 20000
CODES_AFTER_WAKE_NS = 50000
CODE_WINDOW_NS = 10240
WAKE_BITS = 1_000_000
MARGIN_NS = 10000
MARGIN_SETTLE_NS = 500
SEED = 1

# Slicer offsets of the whole path, drawn at the path's sigma that the design review estimates
# (about 28 mV of CTLE offset at the slicer with the slicer's own), one fixed seed a corner, so
# that the held trims are not zero and meet the DAC's change across the wake step.
PATH_OFFSET_SIGMA = 29e-3
OFFSET_SEEDS = {"tt": 1, "ss": 2, "ff": 3}
SLICERS = ("de", "do", "ee", "eo")

COUNTER_CLEAR = 0x0040
COUNTER_HOLD = 0x0080
LOOPS = 0x001c


def wake_script(phase):
    """Training from reset at the first point, then idle with the clock stopped while the blend
    moves to the second point, and wake at the same source phase."""
    script = Script()
    script.phase(phase)
    closed_loop.power_up(script)
    script.state("train_track", "TRACK", closed_loop.TRAIN_LIMIT_NS)
    script.codes("trained")
    script.count("trained_count", TRAINED_BITS)

    # idle, the clock stopped, temperature and supply stepping
    script.idle(True)
    script.state("idle_entered", "IDLE", 2000)
    script.clock(False)
    script.mark("idle_start")
    for step in range(1, BLEND_STEPS + 1):
        script.wait(IDLE_NS / BLEND_STEPS)
        script.blend(step / BLEND_STEPS)

    # wake
    script.idle(False)
    script.clock(True)
    script.mark("wake")
    script.lock("wake_lock", 1, LOCK_LIMIT_NS)
    script.write("CONTROL", CONTROL_RESET | COUNTER_CLEAR)
    script.mark("count_start")
    script.count("wake_count", WAKE_BITS)
    script.mark("count_end")
    script.write("CONTROL", CONTROL_RESET | COUNTER_HOLD)
    script.read("wake_checker_errors", "ERROR_COUNT")
    script.read("wake_checker_bits_low", "BIT_COUNT_LOW")
    script.read("wake_checker_bits_high", "BIT_COUNT_HIGH")
    script.read("wake_register_alarms", "ALARMS")
    script.read("wake_register_status", "STATUS")
    script.read("wake_register_calibration_fail", "CALIBRATION_FAIL")
    script.codes("wake_end")
    return script


def fresh_script(phase):
    """Training from reset, its codes and its registers once the sequencer tracks."""
    script = Script()
    script.phase(phase)
    closed_loop.power_up(script)
    script.state("fresh_track", "TRACK", closed_loop.TRAIN_LIMIT_NS)
    script.codes("fresh")
    script.read("fresh_register_alarms", "ALARMS")
    script.read("fresh_register_status", "STATUS")
    script.read("fresh_register_calibration_fail", "CALIBRATION_FAIL")
    return script


def margin_script(phase):
    """Training from reset, then the loops stopped so that the recorded window holds one set of codes."""
    script = Script()
    script.phase(phase)
    closed_loop.power_up(script)
    script.state("margin_track", "TRACK", closed_loop.TRAIN_LIMIT_NS)
    script.write("CONTROL", CONTROL_RESET & ~LOOPS)
    script.mark("margin_frozen")
    script.wait(MARGIN_SETTLE_NS + MARGIN_NS + 100)
    script.codes("margin")
    return script


def path_offsets(corner):
    """The slicer path offsets of a corner, in volts."""
    draws = np.random.default_rng(OFFSET_SEEDS[corner]).normal(0.0, PATH_OFFSET_SIGMA, len(SLICERS))
    return dict(zip(SLICERS, draws.tolist()))


def run_failures(result, label, state_label):
    """The testbench's own checks of one run: training that reached TRACK, and the alarms and
    status that the logic reports at its end."""
    figures = result.figures
    failures = []
    if figures[f"{state_label}_met"] != 1:
        failures.append(f"{label}: training did not reach TRACK within {closed_loop.TRAIN_LIMIT_NS / 1e3:.0f} us")
    failures += wake.register_failures(figures[f"{label}_register_alarms"], figures[f"{label}_register_status"],
                                       figures[f"{label}_register_calibration_fail"], label)
    return failures


def dac_thresholds(path):
    """Each slicer's threshold at every trim code from the model's +dump_dac file, point a only."""
    table = np.loadtxt(path, ndmin=2)
    if table.ndim != 2 or table.shape[1] != 4 or not np.all(np.isfinite(table)):
        raise wake.WakeError(f"{path} is not a table of thresholds")
    first = table[table[:, 0] == 0]
    return {(int(slicer), int(code)): volts for _, slicer, code, volts in first}


def prbs_labels(decided, order=31):
    """The sent bits of a PRBS stream, checked by predicting each decision from those before it."""
    decided = np.asarray(decided, int)
    taps = TAPS[order]
    if decided.size <= order:
        raise wake.WakeError("too few decisions to check against the pattern")
    predicted = decided[order - taps[0]:decided.size - taps[0]] ^ decided[order - taps[1]:decided.size - taps[1]]
    wrong = int(np.count_nonzero(predicted != decided[order:]))
    if wrong:
        raise wake.WakeError(f"{wrong} decisions of the margin window do not follow the pattern")
    return decided


def margin(folder, values, codes, jitter_sigma, offsets):
    """Vertical margin at 1e-12 of both data slicers, from the recorded summer outputs and decisions.
    Each slicer's threshold is its DAC's at its trim code plus its path offset."""
    times, even, odd = model.read_summers(folder / "summers.txt")
    decisions = model.read_decisions(folder / "decisions.txt")
    order = np.argsort(decisions["time"], kind="stable")
    labels = prbs_labels(decisions["data"][order])
    thresholds = dac_thresholds(folder / "dac.txt")
    shift = wake.Q_1E12 * jitter_sigma
    margins = []
    for half, wave, slicer in ((0, even, "de"), (1, odd, "do")):
        keep = order[decisions["half"][order] == half]
        instants = decisions["time"][keep]
        inside = (instants - shift > times[0]) & (instants + shift < times[-1])
        samples = [np.interp(instants[inside] + offset, times, wave) for offset in (-shift, 0.0, shift)]
        noise = values[f"noise_{'even' if half == 0 else 'odd'}"][codes["boost"]]
        threshold = thresholds[(half, codes[f"trim_{slicer}"])] + offsets[slicer]
        margins.append(wake.eye_margin(samples, labels[decisions["half"][order] == half][inside], threshold, noise))
    return min(margins)


def cpu_seconds():
    used = os.times()
    return time.process_time() + used.children_user + used.children_system


def print_codes(prefix, codes):
    print("\n".join(f"{prefix}_{name} = {value}" for name, value in codes.items()))


def bench(sweep_phases=SWEEP_PHASES):
    if not all(os.environ.get(name) for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER")):
        raise SystemExit("run the model bench through signoff sim, which sets SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR")
    corner = os.environ["SIGNOFF_CORNER"]
    if corner not in STEPS:
        raise SystemExit(f"the model bench has no wake step for corner {corner}")
    folder = Path(os.environ["SIGNOFF_DIR"])
    offsets = path_offsets(corner)
    spent = {"start": cpu_seconds()}
    failures = []
    try:
        executable = executables.built("tb_closed")
    except model.ModelError as error:
        raise SystemExit(f"model bench: {error}") from None

    # both ends of the wake step
    points = []
    for name, (temperature, vdd) in zip(("first", "second"), STEPS[corner]):
        values, summary = characterise.characterise(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                                                    folder / f"characterise_{name}", temperature, vdd)
        path = folder / f"parameters_{name}.txt"
        parameters.write(path, values)
        characterise.report(values, summary, prefix=name)
        for half in ("even", "odd"):
            failures += wake.boost_failures(summary[f"boost_{half}_db"], f"{name} point, {half} summer")
        points.append((path, values))
        spent[f"characterise_{name}"] = cpu_seconds()
    (first, first_values), (second, _) = points

    # phase sweep with the loops closed, at the first point
    sweep, _, parts = closed_loop.sweep(executable, folder / "sweep", first, sweep_phases, SWEEP_BITS, seed=SEED,
                                        offsets=offsets)
    spent["sweep"] = cpu_seconds()
    for point in sweep:
        print(closed_loop.describe(point))
    phase = closed_loop.sweep_centre(sweep)
    model_failures = sum(int(part.figures["assertion_failures"]) for part in parts)

    # wake
    run = closed_loop.run(executable, folder / "wake", wake_script(phase), first, second, phase=phase, seed=SEED,
                          offsets=offsets, minutes=30)
    figures = run.figures
    model_failures += int(figures["assertion_failures"])
    failures += run_failures(run, "wake", "train_track")
    if figures["bench_failures"]:
        failures.append(f"wake: {figures['bench_failures']:.0f} register accesses saw no clock")
    lock_us = wake.lock_time_us(figures["wake_ns"], figures["wake_lock_ns"], figures["wake_lock_met"] == 1, LOCK_LIMIT_NS)
    checker_bits = int(figures["wake_checker_bits_low"]) + 65536 * int(figures["wake_checker_bits_high"])
    drops = wake.lock_drops(run.trace, figures["wake_lock_ns"], figures["count_end_ns"])
    errors, bits = wake.errors_after_lock(figures["wake_checker_errors"], checker_bits, figures["wake_count_errors"],
                                          figures["wake_count_bits"], figures["wake_count_synced"] == 1)
    errors = max(errors, drops)
    applied = wake.codes_at(run.trace, figures["wake_ns"] + CODES_AFTER_WAKE_NS)
    after_wake_centres = wake.code_centres(run.trace, figures["wake_ns"] + CODES_AFTER_WAKE_NS - CODE_WINDOW_NS,
                                           figures["wake_ns"] + CODES_AFTER_WAKE_NS)

    # fresh training at the second point with the held source phase
    fresh = closed_loop.run(executable, folder / "fresh", fresh_script(phase), second, phase=phase, seed=SEED,
                            offsets=offsets)
    model_failures += int(fresh.figures["assertion_failures"])
    failures += run_failures(fresh, "fresh", "fresh_track")
    fresh_codes = closed_loop.codes_of(fresh.figures, "fresh")
    fresh_centres = wake.code_centres(fresh.trace, fresh.figures["fresh_track_ns"] - CODE_WINDOW_NS,
                                      fresh.figures["fresh_track_ns"])
    # The code applied 50 us after wake against the code that the fresh training's loops settle
    # about, over its last four updates at the training rate.
    steps, worst = wake.code_distance(applied, fresh_centres)
    mean_steps, _ = wake.code_distance(after_wake_centres, fresh_centres)

    # margin at 1e-12 at the trained codes and phase of the first point
    window = run.figures["train_track_ns"] + MARGIN_SETTLE_NS
    extra = {"summer_file": "summers.txt", "decision_file": "decisions.txt", "dump_dac": "dac.txt",
             "record_from_ns": f"{window:.3f}", "record_to_ns": f"{window + MARGIN_NS:.3f}"}
    marginal = closed_loop.run(executable, folder / "margin", margin_script(phase), first, second, phase=phase, seed=SEED,
                               offsets=offsets, plusargs=extra)
    model_failures += int(marginal.figures["assertion_failures"])
    margin_codes = closed_loop.codes_of(marginal.figures, "margin")
    margin_mv = None
    if abs(marginal.figures["margin_track_ns"] - run.figures["train_track_ns"]) > 1.0:
        print("margin: the replayed training reached TRACK at another time, so its window is not the frozen codes")
    else:
        try:
            margin_mv = 1e3 * margin(folder / "margin", first_values, margin_codes, float(np.ravel(first_values["jitter"])[0]),
                                     offsets)
        except (wake.WakeError, model.ModelError) as error:
            print(f"margin: {error}")

    # report
    for failure in failures:
        print(f"assertion: {failure}")
    print(f"path_offset_sigma_mv = {PATH_OFFSET_SIGMA * 1e3:.1f}")
    print("\n".join(f"path_offset_{slicer}_mv = {volts * 1e3:.2f}" for slicer, volts in offsets.items()))
    print(f"training_phase_ps = {phase * PICO:.1f}")
    print(f"training_clean_phases = {sum(closed_loop.clean(point) for point in sweep)}")
    print(f"training_phases = {len(sweep)}")
    trained_clean = figures["train_track_met"] == 1 and figures["trained_count_synced"] == 1
    print(f"training_errors = {int(figures['trained_count_errors']) if trained_clean else TRAINED_BITS}")
    print(f"training_bits = {int(figures['trained_count_bits'])}")
    print_codes("trained", closed_loop.codes_of(figures, "trained"))
    print_codes("after_wake", applied)
    print_codes("fresh", fresh_codes)
    print_codes("after_wake_centre", {name: f"{value:.2f}" for name, value in after_wake_centres.items()})
    print_codes("fresh_centre", {name: f"{value:.2f}" for name, value in fresh_centres.items()})
    print(f"wake_code_worst = {closed_loop.TRAINED.index(worst)}")
    print(f"wake_lock_us = {lock_us:.3f}")
    print(f"wake_errors = {errors}")
    print(f"wake_bits = {bits}")
    print(f"wake_checker_errors = {int(figures['wake_checker_errors'])}")
    print(f"wake_compared_errors = {int(figures['wake_count_errors'])}")
    print(f"wake_lock_drops = {drops}")
    print(f"wake_code_steps = {steps:.2f}")
    print(f"wake_code_mean_steps = {mean_steps:.2f}")
    print(f"model_assertion_failures = {model_failures}")
    print(f"bench_assertion_failures = {len(failures)}")
    print(f"assertion_failures = {model_failures + len(failures)}")
    if margin_mv is not None:
        print(f"margin_1e12_mv = {margin_mv:.2f}")
    spent["wake"] = cpu_seconds()
    steps_done = list(spent.items())
    for (_, before), (name, after) in zip(steps_done, steps_done[1:]):
        print(f"{name}_cpu_s = {after - before:.0f}")
    print(f"model_cpu_s = {steps_done[-1][1] - steps_done[0][1]:.0f}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m mesorx.model_bench")
    parser.add_argument("--phases", type=int, default=SWEEP_PHASES, help="clock phases of the sweep")
    options = parser.parse_args(argv)
    try:
        return bench(options.phases)
    except (ClosedLoopError, wake.WakeError, model.ModelError, characterise.SimulationError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
