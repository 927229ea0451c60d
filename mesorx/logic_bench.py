import os
import re
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator

from . import boost_table, characterise, closed_loop, executables, model, parameters, wake
from .closed_loop import (BOOST_LOOP_BIT, CONTROL_RESET, RESTART_BIT, STATES, TAP_LOOP_BIT, ClosedLoopError, Script,
                          power_up)

ROOT = model.ROOT
UNIT_INTERVAL = closed_loop.UNIT_INTERVAL
SLICERS = ("de", "do", "ee", "eo")
MICROSECOND = 1e3  # in ns, the unit of the script steps

# Offsets of the whole path at each slicer, about one sigma of the CTLE and summer offset that the
# design review estimates in DR4 (28 mV at the slicer), with both signs.
PATH_OFFSETS = {"de": 25e-3, "do": -31e-3, "ee": 18e-3, "eo": -12e-3}

# An inverted echo one unit interval behind the main pulse, the double reflection between two
# strong discontinuities of opposite sign about 4.5 cm apart on a card, which takes a quarter of
# the pulse off the first post-cursor. A tenth was too little once the CTLE left h1 a few
# millivolts above zero, and the tap then trained to 0.
ECHO_DELAY_UI = 1
ECHO_GAIN = -0.25

# The trim DAC at tt as the design review's DR24 gives it from the transistors (62 mV at code 16,
# 160 mV at 32, 350 mV at 48), a cubic through those points.
DAC_LINEAR = 3.448e-3
DAC_CUBIC = 1.668e-6
ERROR_OFFSETS = {"ee": 30e-3, "eo": -30e-3}

SWEEP_PHASES = 12
SWEEP_BITS = 4000
TRAIN_LIMIT = 2.5e6
SHORT_TIMEOUT = 100
LOCK_LIMIT = 100e3
CLEAN_BITS = 20000
STOPPED_US = 25
CHARGE_US = 80.0
CHARGE_SLACK_US = 0.5
TRACK_WINDOW_US = 10.24
WAKE_WINDOW_US = 50.08
CODES_AFTER_WAKE_US = 50
SMALLEST_TAP = 3
DENSITY_WORDS = 2000
DENSITY_TOLERANCE = 0.05
LOOP_BITS = 0x001c


class BenchError(RuntimeError):
    pass


@dataclass
class Case:
    name: str
    script: Script
    check: object
    offsets: dict = field(default_factory=lambda: dict(PATH_OFFSETS))
    parameters: Path = None
    source: str = "auto"
    rail_checks: bool = True


# trace queries
def in_force(trace, start, stop=None):
    """Indices of the trace rows in force at some time from start to stop (ns)."""
    time = trace["time_ns"]
    stop = time[-1] if stop is None else stop
    first = max(int(np.searchsorted(time, start, side="right")) - 1, 0)
    last = int(np.searchsorted(time, stop, side="right"))
    return np.arange(first, max(last, first + 1))


def values(trace, column, start, stop=None):
    return set(trace[column][in_force(trace, start, stop)].astype(int).tolist())


def walked(trace, start, stop, columns=closed_loop.TRAINED):
    """The codes that took more than one value from start to stop."""
    return [column for column in columns if len(values(trace, column, start, stop)) > 1]


def edges(trace, column, value):
    """Times at which a column takes a value it did not hold in the row before."""
    data = trace[column]
    change = np.flatnonzero((data[1:] == value) & (data[:-1] != value)) + 1
    return trace["time_ns"][change]


def order_of(trace, column, start, stop=None, ignore=-1):
    """The values a column takes in the rows after start up to stop, in order, repeats and ignore left out."""
    time = trace["time_ns"]
    stop = time[-1] if stop is None else stop
    sequence = []
    for value in trace[column][(time > start) & (time <= stop)].astype(int):
        if value != ignore and (not sequence or sequence[-1] != value):
            sequence.append(int(value))
    return sequence


def first_entry(trace, state, start):
    """The time of the first row after start that enters a sequencer state; its calibration and loop
    flags still belong to the state before, because they are registered."""
    times = edges(trace, "state", STATES.index(state))
    times = times[times > start]
    if times.size == 0:
        raise BenchError(f"the trace never enters {state} after {start:.0f} ns")
    return float(times[0])


def density(figures, label, half):
    ones = figures[f"{label}_{half}_ones"]
    if ones < 100:
        raise BenchError(f"{label}: {ones:.0f} data ones on the {half} half are too few for a density")
    return figures[f"{label}_{half}_above"] / ones


class Checks:
    """Collects the expectations that a case missed."""

    def __init__(self, figures):
        self.figures = figures
        self.missed = []

    def expect(self, condition, message):
        if not condition:
            self.missed.append(message)
        return condition

    def met(self, label, what):
        return self.expect(self.figures[f"{label}_met"] == 1, f"{what} not reached")

    def clean(self, label, what):
        synced = self.figures[f"{label}_synced"] == 1
        errors = int(self.figures[f"{label}_errors"])
        return self.expect(synced and errors == 0, f"{what}: {errors} errors in {int(self.figures[f'{label}_bits'])} bits"
                           + ("" if synced else ", received bits never matched the sent ones"))

    def code(self, label, name):
        return int(self.figures[f"{label}_{name}"])

    def codes(self, label):
        return closed_loop.codes_of(self.figures, label)

    def trims(self, model_values, label, offsets):
        """Each calibrated trim within one DAC step of cancelling its slicer's path offset."""
        for slicer in SLICERS:
            code = self.code(label, f"trim_{slicer}")
            residue = dac_volts(model_values, slicer, code) + offsets[slicer]
            step = abs(dac_volts(model_values, slicer, code + (1 if residue < 0 else -1)) - dac_volts(model_values, slicer, code))
            self.expect(abs(residue) <= step, f"trim_{slicer} {code} leaves {residue * 1e3:.1f} mV of the path offset")

    def near(self, found, wanted, what, steps=1):
        """Each code of found within steps of the same code of wanted."""
        far = [f"{name} {found[name]} against {wanted[name]}" for name in wanted if abs(found[name] - wanted[name]) > steps]
        return self.expect(not far, f"{what}: " + ", ".join(far) + f", more than {steps} step{'s' if steps > 1 else ''} apart")


# model variants
def dac_volts(model_values, slicer, code):
    return float(PchipInterpolator(model_values["dac_codes"], model_values[f"dac_{slicer}"])(code))


def echoed(model_values, delay_ui=ECHO_DELAY_UI, gain=ECHO_GAIN):
    """The parameters with an echo of every pulse response, delay_ui later and scaled by gain."""
    changed = {name: np.array(value, copy=True) for name, value in model_values.items()}
    samples = int(np.ravel(model_values["samples_per_ui"])[0])
    length = int(np.ravel(model_values["pulse_length_ui"])[0])
    pulses = np.reshape(model_values["pulse"], (16, length * samples))
    longer = np.zeros((16, (length + delay_ui) * samples))
    longer[:, :length * samples] = pulses
    longer[:, delay_ui * samples:] += gain * pulses
    changed["pulse"] = longer.ravel()
    changed["pulse_length_ui"] = np.array([length + delay_ui])
    return changed


def cubic_dac(model_values):
    """The parameters with every trim DAC on the cubic of the transistor DAC."""
    changed = {name: np.array(value, copy=True) for name, value in model_values.items()}
    codes = np.asarray(model_values["dac_codes"], float)
    for slicer in SLICERS:
        changed[f"dac_{slicer}"] = DAC_LINEAR * codes + DAC_CUBIC * codes ** 3
    return changed


def offset_beyond_range(model_values, slicer):
    """An offset half as large again as the slicer's whole DAC range, so that no trim can cancel it."""
    return 1.5 * float(np.max(np.abs(model_values[f"dac_{slicer}"])))


# cases
def calibration_fail(model_values):
    script = Script()
    power_up(script)
    for register in ("LEVEL_TIMEOUT", "TRAIN_TIMEOUT", "LOCK_TIMEOUT"):
        script.write(register, SHORT_TIMEOUT)
    script.state("calibrated", "LEVEL", 200 * MICROSECOND)
    script.codes("calibrated")
    script.read("flags", "CALIBRATION_FAIL")
    script.read("status", "STATUS")
    script.state("tracking", "TRACK", 200 * MICROSECOND)
    script.wait(20 * MICROSECOND)
    script.codes("late")
    script.read("alarms", "ALARMS")

    def check(result):
        checks = Checks(result.figures)
        figures = result.figures
        if checks.met("calibrated", "LEVEL after the calibration"):
            checks.expect(figures["flags"] == 0b0010, f"CALIBRATION_FAIL reads {int(figures['flags']):#06b}, not 0b0010 (do)")
            checks.expect(int(figures["status"]) >> 9 & 1, "STATUS bit 9 (a slicer at a rail) is clear")
            checks.expect(checks.code("calibrated", "trim_do") == -63, "trim_do did not stay at its rail of -63")
            checks.expect(all(abs(checks.code("calibrated", f"trim_{slicer}")) < 63 for slicer in ("de", "ee", "eo")),
                          "a slicer in range ended at a rail")
            checks.expect(checks.code("calibrated", "cal_done") == 1, "cal_done is low after a completed calibration")
            checks.expect(values(result.trace, "lock", figures["calibrated_ns"]) == {0},
                          "lock was reported with a slicer beyond its range")
        if checks.met("tracking", "TRACK after the time-outs"):
            checks.expect(int(figures["alarms"]) >> 11 & 1, "ALARMS bit 11 (LOCK timed out) is clear")
        return checks.missed

    offsets = dict(PATH_OFFSETS, do=offset_beyond_range(model_values, "do"))
    # The lane is broken on purpose, so its loops may track at a rail.
    return Case("calibration_fail", script, check, offsets=offsets, rail_checks=False)


def trained(script, limit=TRAIN_LIMIT):
    power_up(script)
    script.state("trained", "TRACK", limit)


def negative_tap(model_values, path):
    parameters.write(path, echoed(model_values))
    script = Script()
    trained(script)
    script.count("prbs", CLEAN_BITS)
    script.codes("codes")

    def check(result):
        checks = Checks(result.figures)
        if checks.met("trained", "TRACK"):
            tap = checks.code("codes", "tap")
            checks.expect(tap < 0, f"the trained tap is {tap}, not negative")
            checks.clean("prbs", "after training")
        return checks.missed

    return Case("negative_tap", script, check, parameters=path)


def clock_stopped(model_values):
    script = Script()
    trained(script)
    script.count("before", CLEAN_BITS)
    script.idle(1)
    script.state("asleep", "IDLE", 2 * MICROSECOND)
    script.wait(200)
    script.codes("entered")
    script.clock(0)
    script.wait(20 * MICROSECOND)
    script.codes("stopped")
    script.clock(1)
    script.wait(100)
    script.idle(0)
    script.wait(1)
    script.codes("released")
    script.state("woke", "WAKE_LEVEL", 5 * MICROSECOND)
    script.codes("woke")
    script.lock("relocked", 1, LOCK_LIMIT)
    script.count("after", CLEAN_BITS)

    def check(result):
        checks = Checks(result.figures)
        figures = result.figures
        if not checks.met("trained", "TRACK before idle"):
            return checks.missed
        checks.clean("before", "before idle")
        if checks.met("asleep", "IDLE"):
            checks.expect(checks.code("entered", "pd") == 1, "pd low in IDLE")
            checks.expect(checks.code("stopped", "state") == STATES.index("IDLE"), "the sequencer left IDLE with no clock")
            checks.expect(checks.code("stopped", "word_edges") == checks.code("entered", "word_edges"),
                          "clk_word ran with pd asserted")
            checks.expect(checks.codes("stopped") == checks.codes("entered"), "codes moved while the clock was stopped")
        checks.expect(checks.code("released", "pd") == 0, "pd still high after the idle pin fell")
        if checks.met("woke", "WAKE_LEVEL after wake"):
            checks.expect(checks.codes("woke") == checks.codes("entered"), "the codes at wake are not the held ones")
            checks.expect(figures["woke_ns"] - figures["released_time_ns"] < 2 * MICROSECOND,
                          "wake took more than 2 us")
        if checks.met("relocked", "lock after wake"):
            checks.clean("after", "after wake")
        return checks.missed

    return Case("clock_stopped", script, check)


def transmitter_stops(model_values):
    script = Script()
    trained(script)
    script.write("CONTROL", CONTROL_RESET & ~TAP_LOOP_BIT)
    script.write("TAP", 0)
    script.wait(4 * TRACK_WINDOW_US * MICROSECOND)
    script.count("before", CLEAN_BITS)
    script.codes("held")
    script.source("idle")
    script.mark("stopped")
    script.wait(STOPPED_US * MICROSECOND)
    script.source("one")
    script.mark("constant")
    script.wait(STOPPED_US * MICROSECOND)
    script.source("alternate")
    script.wait(STOPPED_US * MICROSECOND)
    script.source("idle")
    script.mark("silent")
    script.idle(1)
    script.state("asleep", "IDLE", 2 * MICROSECOND)
    script.clock(0)
    script.wait(10 * MICROSECOND)
    script.clock(1)
    script.idle(0)
    script.state("woke", "WAKE_LEVEL", 5 * MICROSECOND)
    script.state("window_over", "TRACK", (WAKE_WINDOW_US + 5) * MICROSECOND)
    script.wait(2 * TRACK_WINDOW_US * MICROSECOND)
    script.codes("late")
    script.source("auto")
    script.mark("started")
    script.lock("relocked", 1, LOCK_LIMIT)
    script.count("after", CLEAN_BITS)

    def check(result):
        checks = Checks(result.figures)
        figures = result.figures
        trace = result.trace
        if not checks.met("trained", "TRACK"):
            return checks.missed
        checks.clean("before", "before the transmitter stopped")
        held = checks.codes("held")
        checks.expect(held["tap"] == 0, f"the tap is {held['tap']} after it was written to 0 with its loop off")
        moved = walked(trace, figures["constant_ns"] + 1 * MICROSECOND, figures["silent_ns"])
        checks.expect(not moved, f"{', '.join(moved)} walked with the input constant or alternating")
        moved = walked(trace, figures["stopped_ns"] + 1 * MICROSECOND, figures["started_ns"],
                       ("boost", "tap", "trim_de", "trim_do"))
        checks.expect(not moved, f"{', '.join(moved)} walked while the transmitter was stopped")
        checks.expect(checks.code("late", "discarded") > checks.code("held", "discarded"), "no adaptation window was discarded")
        if checks.met("woke", "WAKE_LEVEL after wake") and checks.met("window_over", "TRACK at the end of the wake window"):
            rows = in_force(trace, figures["window_over_ns"], figures["started_ns"])
            for name in closed_loop.TRAINED:
                found = trace[name][rows].astype(int)
                worst = int(found[np.argmax(np.abs(found - held[name]))])
                checks.expect(abs(worst - held[name]) <= 1, f"{name} at {worst} after the silent wake window, "
                                                           f"against {held[name]} before the transmitter stopped")
        if checks.met("relocked", "lock after the transmitter started"):
            checks.clean("after", "after the late start")
        return checks.missed

    return Case("transmitter_stops", script, check)


def restarted_calibration(model_values):
    script = Script()
    trained(script)
    script.codes("trained_codes")
    script.write("CONTROL", CONTROL_RESET | RESTART_BIT)
    script.mark("restarted")
    script.state("recalibrated", "LEVEL", 200 * MICROSECOND)
    script.wait(1 * MICROSECOND)
    script.codes("recalibrated_codes")
    script.state("retrained", "TRACK", TRAIN_LIMIT)
    script.count("after", CLEAN_BITS)

    def check(result):
        checks = Checks(result.figures)
        figures = result.figures
        trace = result.trace
        if not checks.met("trained", "TRACK"):
            return checks.missed
        tap = checks.code("trained_codes", "tap")
        if not checks.expect(abs(tap) >= SMALLEST_TAP, f"the trained tap is {tap}, too small to show in the trims"):
            return checks.missed
        if checks.met("recalibrated", "LEVEL after the restarted calibration"):
            entry = first_entry(trace, "CALIBRATE", figures["restarted_ns"])
            searching = in_force(trace, entry, figures["recalibrated_ns"])
            searching = searching[trace["searching"][searching] >= 0]
            taps = sorted(set(trace["tap"][searching].astype(int).tolist()))
            checks.expect(taps == [0], f"the tap was {taps} while calibration ran, not 0")
            checks.trims(model_values, "recalibrated_codes", PATH_OFFSETS)
            back = checks.code("recalibrated_codes", "tap")
            checks.expect(back == tap, f"the tap is {back} once adaptation runs again, not the trained {tap}")
        if checks.met("retrained", "TRACK after the restart"):
            checks.clean("after", "after the restart")
        return checks.missed

    return Case("restarted_calibration", script, check)


def boost_above(model_values):
    script = Script()
    trained(script)
    script.wait(2 * TRACK_WINDOW_US * MICROSECOND)
    script.codes("fresh")
    script.write("CONTROL", CONTROL_RESET & ~BOOST_LOOP_BIT)
    script.add("BOOST", 1)
    script.wait(6 * TRACK_WINDOW_US * MICROSECOND)
    script.codes("raised")
    script.idle(1)
    script.state("asleep", "IDLE", 2 * MICROSECOND)
    script.wait(5 * MICROSECOND)
    script.idle(0)
    script.mark("woke")
    script.write("CONTROL", CONTROL_RESET)
    script.state("waking", "WAKE_LEVEL", 5 * MICROSECOND)
    script.wait((CODES_AFTER_WAKE_US + 2) * MICROSECOND)
    script.count("after", CLEAN_BITS)

    def check(result):
        checks = Checks(result.figures)
        figures = result.figures
        if not checks.met("trained", "TRACK"):
            return checks.missed
        fresh, raised = checks.codes("fresh"), checks.codes("raised")
        if not checks.expect(raised["boost"] == fresh["boost"] + 1,
                             f"boost {raised['boost']} before idle, not one above the fresh {fresh['boost']}"):
            return checks.missed
        if checks.met("waking", "WAKE_LEVEL"):
            woken = wake.codes_at(result.trace, figures["woke_ns"] + CODES_AFTER_WAKE_US * MICROSECOND)
            checks.expect(woken["boost"] == fresh["boost"],
                          f"boost {woken['boost']} {CODES_AFTER_WAKE_US} us after wake, not the fresh {fresh['boost']}")
            checks.near({"tap": woken["tap"]}, {"tap": fresh["tap"]}, f"{CODES_AFTER_WAKE_US} us after wake")
        checks.clean("after", "after wake")
        return checks.missed

    return Case("boost_above", script, check)


def idle_in_calibration(model_values):
    script = Script()
    power_up(script)
    script.state("calibrating", "CALIBRATE", 5 * MICROSECOND)
    script.wait(6 * MICROSECOND)
    script.codes("interrupted")
    script.idle(1)
    script.state("asleep", "IDLE", 2 * MICROSECOND)
    script.clock(0)
    script.wait(5 * MICROSECOND)
    script.clock(1)
    script.idle(0)
    script.mark("woke")
    script.state("recalibrating", "CALIBRATE", 5 * MICROSECOND)
    script.cal_done("recalibrated", 1, 200 * MICROSECOND)
    script.state("trained", "TRACK", TRAIN_LIMIT)
    script.count("first", CLEAN_BITS)
    script.idle(1)
    script.reset()
    script.wait(5 * MICROSECOND)
    script.codes("reset_idle")
    script.idle(0)
    script.mark("woke_again")
    script.state("charging", "CHARGE", 5 * MICROSECOND)
    script.write("CHARGE_TIME", 2)
    script.state("calibrating_again", "CALIBRATE", 10 * MICROSECOND)
    script.cal_done("calibrated_again", 1, 200 * MICROSECOND)
    script.state("trained_again", "TRACK", TRAIN_LIMIT)
    script.count("second", CLEAN_BITS)

    def check(result):
        checks = Checks(result.figures)
        figures = result.figures
        trace = result.trace
        if checks.met("calibrating", "CALIBRATE"):
            checks.expect(values(trace, "searching", figures["interrupted_time_ns"]) - {-1} != {0},
                          "idle did not come after the first slicer's search")
            checks.expect(checks.code("interrupted", "cal_done") == 0, "cal_done set before the search ended")
        checks.met("asleep", "IDLE during calibration")
        if checks.met("recalibrating", "CALIBRATE after wake"):
            entry = first_entry(trace, "CALIBRATE", figures["woke_ns"])
            searched = order_of(trace, "searching", entry, figures["recalibrated_ns"])
            checks.expect(searched == [0, 1, 2, 3], f"calibration after wake searched {searched}, not de, do, ee, eo")
        checks.met("recalibrated", "cal_done after the restarted calibration")
        if checks.met("trained", "TRACK after the restarted calibration"):
            checks.clean("first", "after the restarted calibration")
        checks.expect(checks.code("reset_idle", "state") == STATES.index("IDLE") and checks.code("reset_idle", "pd") == 1,
                      "idle at reset release did not hold the lane in IDLE with pd")
        checks.expect(checks.code("reset_idle", "cal_done") == 0 and checks.code("reset_idle", "charge") == 0,
                      "cal_done or charge high in idle after reset")
        checks.met("charging", "CHARGE after wake from reset")
        if checks.met("calibrating_again", "CALIBRATE after the charge"):
            entry = first_entry(trace, "CALIBRATE", figures["woke_again_ns"])
            searched = order_of(trace, "searching", entry, figures["calibrated_again_ns"])
            checks.expect(searched == [0, 1, 2, 3], f"calibration after reset searched {searched}, not de, do, ee, eo")
        checks.met("calibrated_again", "cal_done after idle at reset release")
        if checks.met("trained_again", "TRACK after idle at reset release"):
            checks.clean("second", "after idle at reset release")
        return checks.missed

    return Case("idle_in_calibration", script, check)


def all_zero(model_values):
    script = Script()
    trained(script)
    script.count("before", CLEAN_BITS)
    script.codes("locked")
    script.source("zero")
    script.mark("zero")
    script.wait(STOPPED_US * MICROSECOND)
    script.codes("dead")
    script.count("dead_count", 1000)
    script.source("idle")
    script.mark("zero_end")
    power_up(script)
    for register in ("LEVEL_TIMEOUT", "TRAIN_TIMEOUT", "LOCK_TIMEOUT"):
        script.write(register, SHORT_TIMEOUT)
    script.cal_done("calibrated", 1, 200 * MICROSECOND)
    script.source("zero")
    script.mark("zero_again")
    script.state("tracking", "TRACK", 200 * MICROSECOND)
    script.wait(20 * MICROSECOND)
    script.codes("never")
    script.read("alarms", "ALARMS")

    def check(result):
        checks = Checks(result.figures)
        figures = result.figures
        if checks.met("trained", "TRACK"):
            checks.clean("before", "before the input went to zero")
            checks.expect(values(result.trace, "lock", figures["zero_ns"] + 1 * MICROSECOND, figures["zero_end_ns"]) == {0},
                          "lock reported on an all-zero input")
            checks.expect(checks.code("dead", "error_count") > checks.code("locked", "error_count"),
                          "no error counted on an all-zero input")
            checks.expect(figures["dead_count_synced"] == 0, "the bench matched an all-zero input to the pattern")
        if checks.met("calibrated", "cal_done before the all-zero input"):
            checks.expect(values(result.trace, "lock", figures["zero_again_ns"]) == {0},
                          "lock reported on an all-zero input after training")
            errors, bits = checks.code("never", "error_count"), checks.code("never", "bit_count")
            checks.expect(bits == 0 or errors > 0, f"the checker reports {bits} bits with no error on an all-zero input")
            if checks.met("tracking", "TRACK after the time-outs"):
                checks.expect(int(figures["alarms"]) >> 11 & 1, "ALARMS bit 11 (LOCK timed out) is clear")
        return checks.missed

    return Case("all_zero", script, check, rail_checks=False)


def unequal_error_offsets(model_values, path):
    parameters.write(path, cubic_dac(model_values))
    script = Script()
    trained(script)
    script.count("prbs", CLEAN_BITS)
    script.wait(2 * TRACK_WINDOW_US * MICROSECOND)
    script.codes("codes")
    script.density("levels", DENSITY_WORDS)
    script.write("CONTROL", CONTROL_RESET & ~LOOP_BITS)
    for label, step in (("below", -1), ("above", 2)):
        script.add("LEVEL_EVEN", step)
        script.add("LEVEL_ODD", step)
        script.density(label, DENSITY_WORDS)

    def check(result):
        checks = Checks(result.figures)
        if not checks.met("trained", "TRACK"):
            return checks.missed
        checks.clean("prbs", "after training")
        even, odd = checks.code("codes", "level_even"), checks.code("codes", "level_odd")
        higher = "even" if ERROR_OFFSETS["ee"] > ERROR_OFFSETS["eo"] else "odd"
        gap = even - odd if higher == "even" else odd - even
        checks.expect(gap >= 3, f"dLev even {even} and odd {odd}: the {higher} half, whose error slicer has the higher "
                                f"offset, is not 3 or more codes above the other")
        for half, code in (("even", even), ("odd", odd)):
            shares = {code + step: density(result.figures, label, half)
                      for label, step in (("below", -1), ("levels", 0), ("above", 1))}
            nearest = min(shares, key=lambda key: abs(shares[key] - 0.5))
            checks.expect(abs(shares[code] - 0.5) <= abs(shares[nearest] - 0.5) + DENSITY_TOLERANCE,
                          f"dLev {half} holds {code}, where {shares[code]:.2f} of its ones are above the error threshold, "
                          f"against {shares[nearest]:.2f} at {nearest}")
        return checks.missed

    offsets = dict(PATH_OFFSETS, **ERROR_OFFSETS)
    return Case("unequal_error_offsets", script, check, offsets=offsets, parameters=path)


def charge_sequence(model_values):
    script = Script()
    script.reset()
    script.mark("released")
    script.state("calibrating", "CALIBRATE", 150 * MICROSECOND)
    script.state("calibrated", "LEVEL", 200 * MICROSECOND)
    script.codes("calibrated_codes")
    script.state("trained", "TRACK", TRAIN_LIMIT)
    script.count("use", CLEAN_BITS)
    script.idle(1)
    script.state("asleep", "IDLE", 2 * MICROSECOND)
    script.wait(10 * MICROSECOND)
    script.idle(0)
    script.state("woke", "WAKE_LEVEL", 5 * MICROSECOND)
    script.lock("relocked", 1, LOCK_LIMIT)
    script.wait(10 * MICROSECOND)
    script.mark("end")

    def check(result):
        checks = Checks(result.figures)
        figures = result.figures
        trace = result.trace
        falls = edges(trace, "charge", 0)
        falls = falls[falls > figures["released_ns"]]
        if not checks.expect(falls.size > 0, "charge never fell"):
            return checks.missed
        length = (falls[0] - figures["released_ns"]) / MICROSECOND
        checks.expect(CHARGE_US <= length <= CHARGE_US + CHARGE_SLACK_US,
                      f"charge high for {length:.2f} us after power-up, not {CHARGE_US:g} us")
        checks.expect(values(trace, "charge", figures["released_ns"] + 1, falls[0] - 1) == {1},
                      "charge fell and rose again during power-up")
        checks.expect(values(trace, "charge", falls[0] + 1) == {0}, "charge high again after power-up, in use or in idle")
        before = in_force(trace, figures["released_ns"], falls[0] - 1)
        checks.expect(not np.any((trace["state"][before] == STATES.index("CALIBRATE")) | (trace["searching"][before] >= 0)),
                      "calibration started during the charge")
        checks.met("calibrating", "CALIBRATE")
        if checks.met("calibrated", "LEVEL after the calibration"):
            checks.trims(model_values, "calibrated_codes", PATH_OFFSETS)
        if checks.met("trained", "TRACK"):
            checks.clean("use", "after power-up")
        checks.met("asleep", "IDLE")
        checks.met("woke", "WAKE_LEVEL")
        checks.met("relocked", "lock after wake")
        return checks.missed

    return Case("charge_sequence", script, check)


def cases(model_values, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    return [
        calibration_fail(model_values),
        negative_tap(model_values, folder / "echo.txt"),
        clock_stopped(model_values),
        transmitter_stops(model_values),
        idle_in_calibration(model_values),
        all_zero(model_values),
        unequal_error_offsets(model_values, folder / "cubic_dac.txt"),
        charge_sequence(model_values),
        restarted_calibration(model_values),
        boost_above(model_values),
    ]


def run_case(case, executable, folder, nominal, phase, seed):
    """Run one case and return the expectations it missed and its CPU seconds; a case that cannot run misses."""
    try:
        result = closed_loop.run(executable, Path(folder) / case.name, case.script, case.parameters or nominal,
                                 phase=phase, seed=seed, offsets=case.offsets, source=case.source,
                                 plusargs={"rail_checks": int(case.rail_checks)})
    except (ClosedLoopError, model.ModelError, OSError) as error:
        return [f"could not run: {error}"], 0.0
    try:
        missed = list(case.check(result))
    except (ClosedLoopError, BenchError, KeyError, IndexError, ValueError) as error:
        missed = [f"could not be decided: {error!r}"]
    if result.figures["assertion_failures"] != 0:
        missed.append(f"{int(result.figures['assertion_failures'])} model assertions failed")
    if result.figures["bench_failures"] != 0:
        missed.append(f"{int(result.figures['bench_failures'])} register accesses found no clock")
    return missed, result.cpu_seconds


def reset_test(folder):
    """The Icarus reset test of rx_core; the unknown outputs it counts, and whether it passed."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    table = ROOT / "spice" / "ctle_codes.csv"
    (folder / "boost_table.svh").write_text(boost_table.decoder(boost_table.read_table(table), "spice/ctle_codes.csv"))
    sources = [str(ROOT / "tests" / "rtl" / "reset_test.sv"), *(str(path) for path in sorted((ROOT / "rtl").glob("*.sv")))]
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-I", str(folder), "-o",
                               str(folder / "reset_test.vvp"), *sources], capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog could not compile the reset test: {compiled.stderr.strip()[-1000:]}")
    done = subprocess.run(["vvp", "-n", str(folder / "reset_test.vvp")], capture_output=True, text=True, cwd=folder)
    text = done.stdout + done.stderr
    (folder / "reset_test.log").write_text(text)
    return unknown_outputs(text), done.returncode == 0


def unknown_outputs(text):
    found = re.findall(r"^reset_unknown_outputs = (\d+)$", text, re.M)
    if len(found) != 1:
        raise BenchError("the reset test printed no single reset_unknown_outputs")
    return int(found[0])


def typical_corner():
    """The run folder, header, netlist, temperature and supply of the typical corner, which is all this bench runs."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP", "SIGNOFF_VDD")
    if not all(os.environ.get(name) for name in names):
        raise BenchError("run the logic bench through signoff, which sets " + ", ".join(names))
    header = Path(os.environ["SIGNOFF_HEADER"])
    if os.environ.get("SIGNOFF_PROCESS") != "tt" or "corners/tt.spice" not in header.read_text():
        raise BenchError(f"the logic bench runs at the typical corner only, and was given {os.environ.get('SIGNOFF_CORNER')}")
    return (Path(os.environ["SIGNOFF_DIR"]), header, Path(os.environ["SIGNOFF_NETLIST"]),
            float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"]))


def cpu_now():
    own = time.process_time()
    children = os.times()
    return own + children.children_user + children.children_system


def main():
    started = cpu_now()
    try:
        folder, header, netlist, temperature, vdd = typical_corner()
        executable = executables.built("tb_closed")
    except (BenchError, model.ModelError) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1
    nominal = folder / "parameters.txt"
    model_values, summary = characterise.characterise(header, netlist, folder / "characterise", temperature, vdd)
    parameters.write(nominal, model_values)
    characterise.report(model_values, summary)
    print(f"characterise_cpu_s = {cpu_now() - started:.0f}")

    points, sweep_cpu, _ = closed_loop.sweep(executable, folder / "sweep", nominal, SWEEP_PHASES, SWEEP_BITS)
    for point in points:
        print(closed_loop.describe(point))
    phase = closed_loop.sweep_centre(points)
    print(f"phase_ps = {phase * 1e12:.1f}")
    print(f"sweep_cpu_s = {sweep_cpu:.0f}")

    failures = 0
    chosen = cases(model_values, folder / "cases")
    for number, case in enumerate(chosen):
        missed, cpu = run_case(case, executable, folder / "cases", nominal, phase, seed=number + 1)
        failures += bool(missed)
        print(f"case {case.name}: {'fail' if missed else 'pass'}, {cpu:.1f} CPU s")
        for item in missed:
            print(f"  missed: {item}")
        print(f"case_{case.name}_cpu_s = {cpu:.1f}")

    try:
        unknown, passed = reset_test(folder / "reset_test")
    except BenchError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1
    if not passed:
        print("reset test failed beyond its unknown outputs")
        failures += 1
    print(f"failures = {failures}")
    print(f"cases = {len(chosen)}")
    print(f"reset_unknown_outputs = {unknown}")
    print(f"logic_cpu_s = {cpu_now() - started:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
