import argparse
import os
import sys
from pathlib import Path

import numpy as np

from .channel import Stripline
from .characterise import PULSE_WINDOW_UI, SAMPLES, STEP, pulse_responses

CODES = 16
CURSORS = range(-1, 5)
PHASES = {"early": -SAMPLES // 8, "peak": 0, "late": SAMPLES // 8}
SWEEP = "cursors_c{code:02d}.txt"


class CursorError(ValueError):
    pass


def grid():
    return np.fft.rfftfreq(PULSE_WINDOW_UI * SAMPLES, STEP)


def resample(frequency, response, target):
    """The response on the target frequencies, with log magnitude interpolated over log frequency
    and the unwrapped phase over frequency.

    Below the sweep the lowest point is held, and above it the response is taken as zero, so the
    sweep must reach well past the channel's useful band.
    """
    frequency, response = np.asarray(frequency, float), np.asarray(response, complex)
    if frequency.ndim != 1 or frequency.size < 8 or response.shape != frequency.shape:
        raise CursorError("a response needs one value for each of at least 8 frequencies")
    if not np.all(np.isfinite(frequency)) or not np.all(np.isfinite(response)):
        raise CursorError("a response holds a value that is not finite")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise CursorError("the frequencies must be positive and rising")
    if np.any(response == 0):
        raise CursorError("a response is zero at some frequency")
    phase = np.unwrap(np.angle(response))
    if np.any(np.abs(np.diff(phase)) > np.pi / 2):
        raise CursorError("the sweep is too coarse to follow the phase")
    inside = np.clip(target, frequency[0], frequency[-1])
    magnitude = np.exp(np.interp(np.log(inside), np.log(frequency), np.log(np.abs(response))))
    result = magnitude * np.exp(1j * np.interp(inside, frequency, phase))
    return np.where(target > frequency[-1], 0, result)


def summer_pulse(frequency, path, pad_impedance, stripline=None):
    """The summer output for one symbol of the bench transmitter through the bench channel, at
    SAMPLES a unit interval, from the path's response and the pad impedance of one sweep."""
    pad = pulse_responses(frequency, [pad_impedance], stripline)[0]
    response = resample(frequency, path, grid())
    return np.fft.irfft(np.fft.rfft(pad) * response, pad.size)


def cursors(wave, offset=0):
    """h-1 to h4 of a pulse response, sampled offset samples from its peak."""
    wave = np.asarray(wave, float)
    if wave.ndim != 1 or wave.size == 0 or not np.all(np.isfinite(wave)):
        raise CursorError("a pulse response must be one row of finite samples")
    peak = int(np.argmax(wave)) + offset
    indices = [peak + k * SAMPLES for k in CURSORS]
    if indices[0] < 0 or indices[-1] >= wave.size:
        raise CursorError("the pulse peak lies too near the end of its window")
    return {k: float(wave[index]) for k, index in zip(CURSORS, indices)}


def read_sweep(path):
    """Frequency, path response and differential pad impedance of one code's sweep."""
    path = Path(path)
    if not path.is_file():
        raise CursorError(f"{path} is missing")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError:
        raise CursorError(f"{path} is not a table of numbers") from None
    if table.shape[1] != 6 or table.shape[0] < 8 or not np.all(np.isfinite(table)):
        raise CursorError(f"{path} is not two complex responses over a sweep")
    if np.any(table[:, 3] != table[:, 0]):
        raise CursorError(f"{path} holds two different sweeps")
    return table[:, 0], table[:, 1] + 1j * table[:, 2], table[:, 4] + 1j * table[:, 5]


def crossing(h2):
    """The last code before h2 falls through zero, if it starts above zero, ends below it and
    changes sign exactly once, else None."""
    h2 = np.asarray(h2, float)
    positive = h2 > 0
    changes = np.nonzero(positive[:-1] != positive[1:])[0]
    if not positive[0] or positive[-1] or changes.size != 1:
        return None
    return int(changes[0])


def loop_figures(table):
    """The boost loop's figures, each the worst over the phases in table.

    table holds, for each phase, a list over codes of {k: h_k}. h2_margin is the smaller of h2 at
    the lowest code and -h2 at the highest. h2_single is 1 where h2 falls through zero exactly once
    at every phase. The loop then dithers between the codes either side of the crossing, and
    h1_low and h1_high bound h1 at those two codes. h1_step is the largest change of h1 between
    neighbouring codes from one code below that pair to one code above it.
    """
    if not table:
        raise CursorError("no phase to judge")
    margins, singles, steps, lows, highs, codes = [], [], [], [], [], []
    for rows in table.values():
        if len(rows) != CODES:
            raise CursorError(f"a phase holds {len(rows)} codes, not {CODES}")
        h1 = np.array([row[1] for row in rows])
        h2 = np.array([row[2] for row in rows])
        margins.append(min(h2[0], -h2[-1]))
        code = crossing(h2)
        singles.append(0 if code is None else 1)
        if code is None:
            continue
        first, last = max(code - 1, 0), min(code + 2, CODES - 1)
        steps.append(np.max(np.abs(np.diff(h1[first:last + 1]))))
        lows.append(min(h1[code], h1[code + 1]))
        highs.append(max(h1[code], h1[code + 1]))
        codes.append(code)
    figures = {"h2_margin": min(margins), "h2_single": min(singles)}
    if min(singles):
        figures |= {"h1_step": max(steps), "h1_low": min(lows), "h1_high": max(highs),
                    "code_low": min(codes), "code_high": max(codes)}
    return figures


def measure(folder, stripline=None):
    """Cursors of every code at every phase, {phase: [{k: h_k}]}, from the sweeps in folder."""
    stripline = stripline or Stripline()
    table = {name: [] for name in PHASES}
    for code in range(CODES):
        frequency, path, impedance = read_sweep(Path(folder) / SWEEP.format(code=code))
        wave = summer_pulse(frequency, path, impedance, stripline)
        for name, offset in PHASES.items():
            table[name].append(cursors(wave, offset))
    return table


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m mesorx.cursors")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--table", action="store_true", help="print h-1 to h4 of every code and phase")
    options = parser.parse_args(argv)
    if not options.folder:
        parser.error("give the folder of a ctle_ac run, or set SIGNOFF_DIR")

    try:
        table = measure(options.folder)
        figures = loop_figures(table)
    except CursorError as error:
        print(f"cursors: {error}", file=sys.stderr)
        return 1

    for code, row in enumerate(table["peak"]):
        print(f"h1_mv_c{code:02d} = {1e3 * row[1]:.4g}")
        print(f"h2_mv_c{code:02d} = {1e3 * row[2]:.4g}")
    if options.table:
        for name, rows in table.items():
            for code, row in enumerate(rows):
                print(f"{name} c{code:02d} " + " ".join(f"h{k}={1e3 * row[k]:.2f}" for k in CURSORS))
    print(f"boost_h2_margin_mv = {1e3 * figures['h2_margin']:.4g}")
    print(f"boost_h2_single = {figures['h2_single']}")
    if figures["h2_single"]:
        print(f"boost_h2_code_low = {figures['code_low']}")
        print(f"boost_h2_code_high = {figures['code_high']}")
        print(f"boost_h1_step_mv = {1e3 * figures['h1_step']:.4g}")
        print(f"boost_h1_low_mv = {1e3 * figures['h1_low']:.4g}")
        print(f"boost_h1_high_mv = {1e3 * figures['h1_high']:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
