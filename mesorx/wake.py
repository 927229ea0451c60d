import numpy as np

from .closed_loop import STATES, TRAINED

Q_1E12 = 7.03

ALARMS = {
    0: "dLev of the even half held at its rail while tracking",
    1: "dLev of the odd half held at its rail while tracking",
    2: "tap held at a magnitude of 31 while tracking",
    3: "boost held at 0 or 15 while tracking",
    4: "calibration code of ee plus dLev saturated",
    5: "calibration code of eo plus dLev saturated",
    8: "CALIBRATE timed out",
    9: "LEVEL or WAKE_LEVEL timed out",
    10: "TRAIN timed out",
    11: "LOCK timed out",
}
ALARM_MASK = sum(1 << bit for bit in ALARMS)
STATE_MASK = 0x000f
STATUS_CAL_DONE = 1 << 4
STATUS_LOCK = 1 << 6
STATUS_PD = 1 << 8
STATUS_CAL_RAIL = 1 << 9


class WakeError(ValueError):
    pass


def _number(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise WakeError(f"{name} = {value!r} is not a number") from None
    if not np.isfinite(number):
        raise WakeError(f"{name} is not finite")
    return number


def lock_time_us(wake_ns, lock_ns, met, limit_ns):
    """Time from idle release to the checker's lock, in microseconds.

    A lock that was never seen gives the whole wait, which is a lower bound and fails any limit
    shorter than the wait.
    """
    wake_ns, lock_ns, limit_ns = (_number(value, name) for value, name in
                                  ((wake_ns, "wake_ns"), (lock_ns, "lock_ns"), (limit_ns, "limit_ns")))
    if not met:
        return limit_ns / 1000.0
    if lock_ns < wake_ns:
        raise WakeError(f"lock at {lock_ns} ns comes before the wake at {wake_ns} ns")
    return (lock_ns - wake_ns) / 1000.0


def codes_at(trace, time_ns):
    """Every trained code in force at time_ns, from the last trace row at or before it."""
    times = np.asarray(trace.get("time_ns", []), float)
    if times.size == 0:
        raise WakeError("the trace has no rows")
    if time_ns < times[0] or time_ns > times[-1]:
        raise WakeError(f"{time_ns:.0f} ns lies outside the trace, {times[0]:.0f} to {times[-1]:.0f} ns")
    row = int(np.searchsorted(times, time_ns, side="right")) - 1
    missing = [name for name in TRAINED if name not in trace]
    if missing:
        raise WakeError(f"the trace has no {', '.join(missing)}")
    return {name: int(trace[name][row]) for name in TRAINED}


def code_centres(trace, start_ns, end_ns):
    """Every trained code's mean over the window from start_ns to end_ns, each trace row holding
    until the next. The loops dither by a step or two about their settled code, and this is the
    code they dither about."""
    times = np.asarray(trace.get("time_ns", []), float)
    if times.size == 0:
        raise WakeError("the trace has no rows")
    if not start_ns < end_ns:
        raise WakeError(f"the window from {start_ns:.0f} to {end_ns:.0f} ns is empty")
    if start_ns < times[0] or end_ns > times[-1]:
        raise WakeError(f"{start_ns:.0f} to {end_ns:.0f} ns lies outside the trace, {times[0]:.0f} to {times[-1]:.0f} ns")
    missing = [name for name in TRAINED if name not in trace]
    if missing:
        raise WakeError(f"the trace has no {', '.join(missing)}")
    if not np.all(np.isfinite(times)) or np.any(np.diff(times) < 0):
        raise WakeError("the trace's time is not finite or runs backwards")
    for name in TRAINED:
        values = np.asarray(trace[name], float)
        if values.shape != times.shape or not np.all(np.isfinite(values)):
            raise WakeError(f"the trace's {name} is cut or not a number")
    first = int(np.searchsorted(times, start_ns, side="right")) - 1
    last = int(np.searchsorted(times, end_ns, side="left"))
    edges = np.concatenate([[start_ns], times[first + 1:last], [end_ns]])
    weights = np.diff(edges) / (end_ns - start_ns)
    return {name: float(np.dot(np.asarray(trace[name], float)[first:last], weights)) for name in TRAINED}


def code_distance(first, second):
    """The largest distance in steps between two sets of trained codes, and the code that gives it."""
    missing = [name for name in TRAINED if name not in first or name not in second]
    if missing:
        raise WakeError(f"no {', '.join(missing)} to compare")
    steps = {name: abs(float(first[name]) - float(second[name])) for name in TRAINED}
    if not all(np.isfinite(value) for value in steps.values()):
        raise WakeError(f"a code to compare is not a number: {first} against {second}")
    worst = max(steps, key=steps.get)
    return steps[worst], worst


def register_failures(alarms, status, calibration_fail, label, state="TRACK"):
    """A message for each alarm that is set and each status bit that is wrong at the end of a run."""
    alarms, status, calibration_fail = (int(_number(value, name)) for value, name in
                                        ((alarms, "alarms"), (status, "status"), (calibration_fail, "calibration_fail")))
    if min(alarms, status, calibration_fail) < 0:
        raise WakeError(f"{label}: a register read saw no clock")
    failures = [f"{label}: {text}" for bit, text in ALARMS.items() if alarms >> bit & 1]
    if alarms & ~ALARM_MASK:
        failures.append(f"{label}: unknown alarm bits {alarms & ~ALARM_MASK:#x}")
    if status & STATE_MASK != STATES.index(state):
        code = status & STATE_MASK
        failures.append(f"{label}: sequencer in {STATES[code] if code < len(STATES) else code}, not {state}")
    for bit, wanted, text in ((STATUS_CAL_DONE, True, "cal_done low"), (STATUS_LOCK, True, "lock low"),
                              (STATUS_PD, False, "pd high"), (STATUS_CAL_RAIL, False, "a slicer at a rail in calibration")):
        if bool(status & bit) != wanted:
            failures.append(f"{label}: {text}")
    if calibration_fail:
        failures.append(f"{label}: CALIBRATION_FAIL reads {calibration_fail:#x}")
    return failures


def boost_failures(boost_db, label):
    """A message for each code step whose boost does not rise, which the sign-sign boost loop needs."""
    boost = np.asarray(boost_db, float)
    if boost.size != 16 or not np.all(np.isfinite(boost)):
        raise WakeError(f"{label}: the boost needs one finite value for each of the 16 codes")
    return [f"{label}: boost falls or stays from code {code} to {code + 1} ({boost[code]:.2f} to {boost[code + 1]:.2f} dB)"
            for code in range(15) if boost[code + 1] <= boost[code]]


def lock_drops(trace, start_ns, end_ns):
    """Times that lock falls between start_ns and end_ns, each of which stands for at least one error."""
    if "lock" not in trace or "time_ns" not in trace:
        raise WakeError("the trace has no lock")
    times, lock = np.asarray(trace["time_ns"], float), np.asarray(trace["lock"], float)
    if end_ns < start_ns:
        raise WakeError(f"the window ends at {end_ns} ns before it starts at {start_ns} ns")
    inside = (times[1:] > start_ns) & (times[1:] <= end_ns)
    return int(np.count_nonzero(inside & (lock[:-1] == 1) & (lock[1:] == 0)))


def errors_after_lock(checker_errors, checker_bits, compared_errors, compared_bits, synced):
    """Errors and bits after the wake lock, each the worse of the logic's checker and the bench's own
    comparison with the bits sent. A comparison that never found the pattern counts every bit."""
    checker_errors, checker_bits, compared_errors, compared_bits = (
        int(_number(value, name)) for value, name in ((checker_errors, "checker_errors"), (checker_bits, "checker_bits"),
                                                      (compared_errors, "compared_errors"), (compared_bits, "compared_bits")))
    if min(checker_errors, checker_bits, compared_errors, compared_bits) < 0:
        raise WakeError("a count is negative or its register read saw no clock")
    if not synced:
        compared_errors = max(compared_errors, compared_bits, 1)
    return max(checker_errors, compared_errors), min(checker_bits, compared_bits)


def eye_margin(values, bits, threshold, noise, q=Q_1E12):
    """Vertical margin of one slicer at a bit error ratio set by q.

    values holds the noise-free summer output at each decision of the slicer, one row for each
    instant tried (the sampling instant and the instants q jitter sigmas either side), and bits
    the bit sent at each decision. The margin is the smallest distance of a one above, or a zero
    below, the threshold over every instant, less q times the rms noise.
    """
    values = np.atleast_2d(np.asarray(values, float))
    bits = np.asarray(bits)
    if values.shape[-1] != bits.size or bits.size == 0:
        raise WakeError("the eye needs one sent bit for each decision")
    if not np.all(np.isfinite(values)) or not np.isfinite(threshold) or not np.isfinite(noise) or noise < 0:
        raise WakeError("the eye needs finite values, threshold and noise")
    ones, zeros = bits == 1, bits == 0
    if not ones.any() or not zeros.any() or np.any(~(ones | zeros)):
        raise WakeError("the eye needs bits of 0 and 1, and both of them")
    inner = min(np.min(values[:, ones]) - threshold, threshold - np.max(values[:, zeros]))
    return float(inner - q * noise)
