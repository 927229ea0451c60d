import argparse
import os
import re
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import boost_table, executables, model
from .common import UNIT_INTERVAL

ROOT = model.ROOT
TESTBENCH = ROOT / "model" / "tb_closed.sv"
TOP = "tb_closed"
PICO = 1e12
NANO = 1e9

STATES = ("CHARGE", "CALIBRATE", "LEVEL", "TRAIN", "LOCK", "TRACK", "IDLE", "WAKE", "WAKE_LEVEL", "WAKE_TRAIN", "HALT")
REGISTERS = {
    "CONTROL": 0x00, "STATUS": 0x01, "CALIBRATION_FAIL": 0x02, "ALARMS": 0x03,
    "CAL_DE": 0x04, "CAL_DO": 0x05, "CAL_EE": 0x06, "CAL_EO": 0x07,
    "LEVEL_EVEN": 0x08, "LEVEL_ODD": 0x09, "TAP": 0x0a, "BOOST": 0x0b, "TRIM_EE": 0x0c, "TRIM_EO": 0x0d,
    "CHARGE_TIME": 0x10, "CALIBRATION_TIMEOUT": 0x11, "LEVEL_TIMEOUT": 0x12, "TRAIN_TIMEOUT": 0x13,
    "LOCK_TIMEOUT": 0x14, "WAKE_WAIT": 0x15, "WAKE_WINDOW": 0x16, "SETTLE_UPDATES": 0x17,
    "CALIBRATION_SAMPLES": 0x18, "CALIBRATION_SETTLE": 0x19, "TRAIN_PERIOD": 0x1a, "TRACK_PERIOD": 0x1b,
    "LEVEL_THRESHOLD_TRAIN": 0x1c, "LEVEL_THRESHOLD_TRACK": 0x1d,
    "EQUALISER_THRESHOLD_TRAIN": 0x1e, "EQUALISER_THRESHOLD_TRACK": 0x1f,
    "ERROR_COUNT": 0x20, "BIT_COUNT_LOW": 0x21, "BIT_COUNT_HIGH": 0x22, "DISCARDED_WINDOWS": 0x23,
}
CONTROL_RESET = 0x003c
RESTART_BIT = 0x0001
TAP_LOOP_BIT = 0x0008
BOOST_LOOP_BIT = 0x0010
PRBS31_BIT = 0x0020
SOURCES = ("auto", "prbs", "idle", "one", "zero", "alternate")
TRACE = ("time_ns", "state", "boost", "tap", "level_even", "level_odd", "trim_de", "trim_do", "trim_ee", "trim_eo",
         "lock", "errors", "bits", "charge", "pd", "cal_done", "idle", "clock_stop", "source", "searching")
CODES = ("time_ns", "state", "boost", "tap", "level_even", "level_odd", "trim_de", "trim_do", "trim_ee", "trim_eo", "lock",
         "cal_done", "calibration_fail", "alarms", "error_count", "bit_count", "discarded", "pd", "charge", "word_edges")
TRAINED = ("boost", "tap", "level_even", "level_odd", "trim_de", "trim_do", "trim_ee", "trim_eo")
RAILS = {"boost": (0, 15), "tap": (-31, 31), "level_even": (0, 63), "level_odd": (0, 63)}
ENDING = ("trace_rows", "bench_failures", "script_done", "assertion_failures")
LABEL = re.compile(r"[a-z][a-z0-9_]*\Z")

# Settings of a training from reset. Only the charge is shortened, which no loop depends on. The
# register block leaves reset two clk_core cycles after clk_word starts, and a write before then is
# lost, so the write waits RELEASE_NS after rst_n rises.
TRAIN_LIMIT_NS = 2.5e6
RELEASE_NS = 200
SWEEP_PHASES = 24
SWEEP_BITS = 20000


class ClosedLoopError(RuntimeError):
    pass


class Script:
    """The steps of one run of the closed-loop testbench, and the figures that they print."""

    def __init__(self):
        self.lines = []
        self.figures = []

    def _label(self, label, suffixes):
        if not LABEL.match(label):
            raise ClosedLoopError(f"label {label!r} is not lower-case letters, digits and underscores")
        names = [f"{label}_{suffix}" if suffix else label for suffix in suffixes]
        if any(name in self.figures for name in names):
            raise ClosedLoopError(f"label {label} is used twice")
        self.figures += names

    def reset(self):
        self.lines.append("reset")

    def write(self, register, value):
        address = REGISTERS[register] if isinstance(register, str) else int(register)
        self.lines.append(f"write {address} {int(value) & 0xffff}")

    def add(self, register, delta):
        """Read a register and write it back with delta added, in 16 bits."""
        address = REGISTERS[register] if isinstance(register, str) else int(register)
        self.lines.append(f"add {address} {int(delta)}")

    def read(self, label, register):
        address = REGISTERS[register] if isinstance(register, str) else int(register)
        self._label(label, [""])
        self.lines.append(f"read {label} {address}")

    def wait(self, nanoseconds):
        self.lines.append(f"wait {float(nanoseconds):.3f}")

    def state(self, label, state, limit_ns):
        self._label(label, ["met", "ns"])
        self.lines.append(f"state {label} {STATES.index(state)} {float(limit_ns):.3f}")

    def lock(self, label, value, limit_ns):
        self._label(label, ["met", "ns"])
        self.lines.append(f"lock {label} {int(bool(value))} {float(limit_ns):.3f}")

    def cal_done(self, label, value, limit_ns):
        self._label(label, ["met", "ns"])
        self.lines.append(f"cal_done {label} {int(bool(value))} {float(limit_ns):.3f}")

    def idle(self, on):
        self.lines.append(f"idle {int(bool(on))}")

    def clock(self, running):
        self.lines.append(f"clock {int(bool(running))}")

    def phase(self, seconds):
        self.lines.append(f"phase {seconds * PICO:.3f}")

    def blend(self, value):
        self.lines.append(f"blend {float(value):.6f}")

    def source(self, mode):
        if mode not in SOURCES:
            raise ClosedLoopError(f"source {mode!r} is not one of {', '.join(SOURCES)}")
        self.lines.append(f"source {mode}")

    def count(self, label, bits):
        self._label(label, ["synced", "errors", "bits"])
        self.lines.append(f"count {label} {int(bits)}")

    def density(self, label, words):
        self._label(label, ["even_ones", "even_above", "odd_ones", "odd_above"])
        self.lines.append(f"density {label} {int(words)}")

    def codes(self, label):
        self._label(label, CODES)
        self.lines.append(f"codes {label}")

    def mark(self, label):
        self._label(label, ["ns"])
        self.lines.append(f"mark {label}")

    def text(self):
        return "\n".join(self.lines) + "\n"


@dataclass
class Run:
    figures: dict
    trace: dict
    text: str
    cpu_seconds: float
    folder: Path = field(default=None)


def build(folder, jobs=2):
    """Build rx_core with the lane model and the closed-loop testbench, and return the executable."""
    folder = Path(folder)
    include = folder / "include"
    include.mkdir(parents=True, exist_ok=True)
    table = ROOT / "spice" / "ctle_codes.csv"
    (include / "boost_table.svh").write_text(boost_table.decoder(boost_table.read_table(table), "spice/ctle_codes.csv"))
    sources = [TESTBENCH, *sorted((ROOT / "rtl").glob("*.sv"))]
    return model.build(folder, sources, TOP, jobs=jobs, include=[include])


def parse_figures(text, names):
    """The value of each named figure, the last one printed; a missing or garbled figure fails."""
    figures = {}
    for name in names:
        found = re.findall(rf"^{re.escape(name)} = (.*)$", text, re.M)
        if not found:
            raise ClosedLoopError(f"the testbench printed no {name}")
        try:
            value = float(found[-1])
        except ValueError:
            raise ClosedLoopError(f"{name} = {found[-1]!r} is not a number") from None
        if not np.isfinite(value):
            raise ClosedLoopError(f"{name} = {found[-1]!r} is not finite")
        figures[name] = value
    if figures.get("script_done") != 1:
        raise ClosedLoopError("the testbench did not finish its script")
    return figures


def read_trace(path):
    """The trace columns of a run; a missing, cut or garbled trace fails."""
    path = Path(path)
    if not path.is_file():
        raise ClosedLoopError(f"{path} is missing")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not rows:
        raise ClosedLoopError(f"{path} is empty")
    if any(len(row) != len(TRACE) for row in rows):
        raise ClosedLoopError(f"{path} has a row without {len(TRACE)} columns")
    try:
        table = np.array(rows, dtype=float)
    except ValueError:
        raise ClosedLoopError(f"{path} holds a word that is not a number") from None
    if not np.all(np.isfinite(table)) or np.any(np.diff(table[:, 0]) < 0):
        raise ClosedLoopError(f"{path} holds a value that is not finite, or time runs backwards")
    return {name: table[:, index] for index, name in enumerate(TRACE)}


def run_child(arguments, folder, minutes):
    """Run one process and return its output and its own CPU seconds."""
    log = Path(folder) / f"{TOP}.log"
    with log.open("w") as handle:
        child = subprocess.Popen(arguments, cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
        timer = threading.Timer(minutes * 60, child.kill)
        timer.start()
        try:
            _, status, usage = os.wait4(child.pid, 0)
        finally:
            timer.cancel()
    child.returncode = os.waitstatus_to_exitcode(status)
    text = log.read_text()
    if child.returncode != 0:
        raise ClosedLoopError(f"{TOP} failed with exit code {child.returncode}: {text.strip()[-2000:]}")
    return text, usage.ru_utime + usage.ru_stime


def run(executable, folder, script, parameters, parameters_b=None, phase=0.0, seed=1, order=31, noise=True,
        offsets=None, source="auto", prbs_seed=1, limit_ns=20e6, minutes=30, plusargs=None):
    """Run a script on the built testbench and return its figures, its trace and its CPU time.
    plusargs adds others, such as source_stop_ns and source_start_ns, or the model's own."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if source not in SOURCES:
        raise ClosedLoopError(f"source {source!r} is not one of {', '.join(SOURCES)}")
    (folder / "script.txt").write_text(script.text())
    trace = folder / "trace.txt"
    if trace.exists():
        trace.unlink()
    extra = dict(plusargs or {})
    plusargs = {"model_a": Path(parameters).resolve(), "model_b": Path(parameters_b or parameters).resolve(),
                "script": (folder / "script.txt").resolve(), "trace": trace.resolve(), "phase": f"{phase * PICO:.3f}",
                "seed": seed, "prbs": order, "prbs_seed": prbs_seed, "source": source, "noise": int(noise),
                "limit_ns": f"{limit_ns:.0f}"}
    for slicer, volts in (offsets or {}).items():
        plusargs[f"offset_{slicer}"] = f"{volts:.6e}"
    plusargs |= extra
    arguments = [str(Path(executable).resolve()), *(f"+{name}={value}" for name, value in plusargs.items())]
    text, cpu = run_child(arguments, folder, minutes)
    figures = parse_figures(text, [*script.figures, *ENDING])
    return Run(figures, read_trace(trace), text, cpu, folder)


def codes_of(figures, label):
    return {name: int(figures[f"{label}_{name}"]) for name in TRAINED}


def power_up(script, order=31, charge_units=2):
    """Reset, choose the checker's pattern and shorten the charge, as every training does."""
    script.reset()
    script.wait(RELEASE_NS)
    script.write("CHARGE_TIME", charge_units)
    if order == 7:
        script.write("CONTROL", CONTROL_RESET & ~PRBS31_BIT)


def training_script(phase, bits, order=31, label="train"):
    script = Script()
    script.phase(phase)
    power_up(script, order)
    script.state(f"{label}_track", "TRACK", TRAIN_LIMIT_NS)
    script.count(f"{label}_count", bits)
    script.codes(label)
    return script


@dataclass
class Training:
    phase: float
    codes: dict
    errors: int
    bits: int
    tracked: bool
    sweep: list
    run: Run


def railed(codes):
    """The loops whose code ended at a rail."""
    return [name for name, ends in RAILS.items() if codes[name] in ends]


def clean(point):
    """A point of a sweep that trained, tracked and counted no error, with no loop at a rail."""
    return point["errors"] == 0 and point["tracked"] and not railed(point)


def inside(points):
    """Whether each point of a sweep lies inside the eye, which is where it is clean. With the loops
    closed the DFE may keep the eye open at every phase, and the eye is then the phases at which the
    one level trained highest, the smaller dLev of the two halves at its largest."""
    try:
        flags = [clean(point) for point in points]
        levels = [min(int(point["level_even"]), int(point["level_odd"])) for point in points]
    except (KeyError, TypeError, ValueError):
        raise ClosedLoopError("a point of the sweep lacks its errors or a trained code") from None
    if len(flags) < 3 or not all(flags):
        return flags
    highest = max(levels)
    if levels.count(highest) == len(levels):
        raise ClosedLoopError("every phase of the sweep was error-free with the same dLev, so the sweep found no edge")
    return [level == highest for level in levels]


def describe(point):
    """One line of a sweep point for a bench's log."""
    rails = ", ".join(railed(point))
    return (f"sweep {point['phase'] * PICO:6.1f} ps: errors {point['errors']}, boost {point['boost']}, tap {point['tap']}, "
            f"dLev {point['level_even']} and {point['level_odd']}" + (f", at a rail: {rails}" if rails else ""))


def sweep_centre(points):
    """The phase at the centre of the eye that a sweep found."""
    return centre([point["phase"] for point in points], inside(points))


def point_errors(figures, label, bits):
    """Errors of one trained point, all its bits when it never reached TRACK or never synchronised."""
    if figures[f"{label}_track_met"] != 1 or figures[f"{label}_count_synced"] != 1:
        return bits
    return int(figures[f"{label}_count_errors"])


def train_at(executable, folder, parameters, phase, bits=SWEEP_BITS, **options):
    """Train from reset at one bench clock phase, then count errors over bits; the codes and errors."""
    order = options.get("order", 31)
    result = run(executable, folder, training_script(phase, bits, order), parameters, phase=phase, **options)
    figures = result.figures
    return Training(phase, codes_of(figures, "train"), point_errors(figures, "train", bits),
                    int(figures["train_count_bits"]), figures["train_track_met"] == 1, [], result)


def centre(phases, clean, period=UNIT_INTERVAL):
    """Centre of the longest circular run of error-free phases, which are evenly spaced over one period."""
    phases = np.asarray(phases, float)
    clean = np.asarray(clean, bool)
    count = phases.size
    if count < 3 or clean.size != count:
        raise ClosedLoopError("a phase sweep needs three or more points, each with a result")
    if not clean.any():
        raise ClosedLoopError("no phase of the sweep was error-free")
    if clean.all():
        raise ClosedLoopError("every phase of the sweep was error-free, so the sweep found no edge of the eye")
    start = int(np.argmin(clean))
    best, best_first, length, first = 0, 0, 0, 0
    for step in range(1, count + 1):
        index = (start + step) % count
        if clean[index]:
            if length == 0:
                first = index
            length += 1
            if length > best:
                best, best_first = length, first
        else:
            length = 0
    spacing = period / count
    middle = phases[best_first] + (best - 1) / 2 * spacing
    return float(np.mod(middle, period))


def sweep_script(points, bits, order=31):
    """Training from reset and a count of errors at each (index, phase) point, one after another."""
    script = Script()
    for index, phase in points:
        script.phase(phase)
        power_up(script, order)
        script.state(f"point{index}_track", "TRACK", TRAIN_LIMIT_NS)
        script.count(f"point{index}_count", bits)
        script.codes(f"point{index}")
    return script


def sweep(executable, folder, parameters, phases=SWEEP_PHASES, bits=SWEEP_BITS, workers=2, offset=0.0, **options):
    """Train from reset at each of a count of phases over one unit interval, and count errors at each.
    A phase at the edge of the eye may train a loop to its rail, which the sweep reports in the
    point instead of as a model assertion."""
    options["plusargs"] = {"rail_checks": 0, **options.get("plusargs", {})}
    order = options.get("order", 31)
    points = offset + UNIT_INTERVAL * np.arange(phases) / phases
    shares = [list(range(worker, phases, workers)) for worker in range(workers)]

    def part(worker):
        script = sweep_script([(index, points[index]) for index in shares[worker]], bits, order)
        return run(executable, Path(folder) / f"part{worker}", script, parameters, phase=points[shares[worker][0]],
                   **options)

    with ThreadPoolExecutor(max_workers=workers) as pool:
        parts = list(pool.map(part, range(workers)))
    results = []
    for worker, indices in enumerate(shares):
        figures = parts[worker].figures
        for index in indices:
            label = f"point{index}"
            results.append({"phase": float(points[index]), "errors": point_errors(figures, label, bits), "bits": bits,
                            "tracked": figures[f"{label}_track_met"] == 1, **codes_of(figures, label)})
    results.sort(key=lambda point: point["phase"])
    return results, sum(part.cpu_seconds for part in parts), parts


def train(executable, folder, parameters, phases=SWEEP_PHASES, bits=SWEEP_BITS, workers=2, **options):
    """Sweep the phase over one unit interval, take the centre of the error-free range, and train there from reset."""
    folder = Path(folder)
    points, cpu, _ = sweep(executable, folder / "sweep", parameters, phases, bits, workers, **options)
    phase = sweep_centre(points)
    final = train_at(executable, folder / "final", parameters, phase, bits, **options)
    final.sweep = points
    final.run.cpu_seconds += cpu
    return final


def report(training, prefix="training"):
    lines = [f"{prefix}_phase_ps = {training.phase * PICO:.1f}"]
    lines += [f"{prefix}_{name} = {value}" for name, value in training.codes.items()]
    lines += [f"{prefix}_errors = {training.errors}", f"{prefix}_bits = {training.bits}",
              f"{prefix}_clean_phases = {sum(clean(point) for point in training.sweep)}",
              f"{prefix}_phases = {len(training.sweep)}", f"{prefix}_cpu_s = {training.run.cpu_seconds:.1f}"]
    print("\n".join(lines))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m mesorx.closed_loop")
    parser.add_argument("parameters", type=Path, help="parameter file of the model")
    parser.add_argument("--folder", type=Path, default=ROOT / "build" / "closed_loop")
    parser.add_argument("--phases", type=int, default=SWEEP_PHASES)
    parser.add_argument("--bits", type=int, default=SWEEP_BITS)
    parser.add_argument("--prbs", type=int, choices=(7, 31), default=31)
    parser.add_argument("--seed", type=int, default=1)
    options = parser.parse_args(argv)
    executable = executables.built("tb_closed")
    training = train(executable, options.folder, options.parameters, options.phases, options.bits,
                     order=options.prbs, seed=options.seed)
    for point in training.sweep:
        print(describe(point))
    report(training)
    return 0


if __name__ == "__main__":
    sys.exit(main())
