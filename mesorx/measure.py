from dataclasses import dataclass

import numpy as np
from scipy.interpolate import PchipInterpolator


class MeasurementError(ValueError):
    pass


def finite_wave(time, wave):
    time, wave = np.asarray(time, float), np.asarray(wave, float)
    if time.ndim != 1 or time.shape != wave.shape or time.size < 2:
        raise MeasurementError("a waveform needs a value at each of two or more times")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(wave)):
        raise MeasurementError("a waveform holds a value that is not a number")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("a waveform's times do not rise")
    return time, wave


def crossings(time, wave, level, rising=True):
    """Times at which wave crosses level in one direction, by linear interpolation."""
    time, wave = finite_wave(time, wave)
    above = wave > level
    index = np.nonzero(~above[:-1] & above[1:] if rising else above[:-1] & ~above[1:])[0]
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def sample_bits(time, waves, instants, vdd):
    """Logic levels of each wave at each instant: 1, 0, or -1 where the level is neither."""
    instants = np.asarray(instants, float)
    if not np.all(np.isfinite(instants)):
        raise MeasurementError("a sampling instant is not a number")
    bits = []
    for wave in waves:
        values = np.interp(instants, *finite_wave(time, wave))
        level = np.where(values > 0.7 * vdd, 1, np.where(values < 0.3 * vdd, 0, -1))
        bits.append(level)
    return np.array(bits, dtype=int)


def words_to_stream(word_bits):
    """Rows of sampled words, bit 0 the oldest, as one stream in time order."""
    word_bits = np.asarray(word_bits, dtype=int)
    if word_bits.ndim != 2 or word_bits.size == 0:
        raise MeasurementError("words need one row for each bit of the word")
    return word_bits.T.reshape(-1)


@dataclass
class Comparison:
    errors: int
    bits: int
    latency: int
    first: int


def compare_bits(sent, received, latencies, settle, minimum):
    """Compare received[j] with sent[j - latency] for the latency that agrees best.

    Only sent bits from index settle on are compared. The window must hold at least minimum
    bits at the chosen latency, or the comparison cannot be made.
    """
    sent, received = np.asarray(sent, int), np.asarray(received, int)
    if sent.size == 0 or received.size == 0:
        raise MeasurementError("nothing was sent or nothing was received")
    if not np.all((sent == 0) | (sent == 1)) or not np.all(np.isin(received, (-1, 0, 1))):
        raise MeasurementError("sent bits must be 0 or 1, and received bits 0, 1 or -1 for an unknown level")
    latencies = list(latencies)
    if not latencies:
        raise MeasurementError("no latency to compare at")
    best = None
    for latency in latencies:
        start = max(settle, -latency)
        stop = min(sent.size, received.size - latency)
        if stop - start < minimum:
            continue
        errors = int(np.count_nonzero(received[start + latency:stop + latency] != sent[start:stop]))
        if best is None or errors < best.errors:
            best = Comparison(errors, stop - start, latency, start)
    if best is None:
        raise MeasurementError(f"no latency in {latencies[0]}..{latencies[-1]} leaves {minimum} bits to compare")
    return best


def dac_threshold(codes, thresholds, code):
    """A trim DAC's threshold at code, from its thresholds measured at the rising codes, by the
    piecewise cubic Hermite curve with Fritsch-Carlson slopes that the model interpolates with."""
    codes, thresholds = np.asarray(codes, float), np.asarray(thresholds, float)
    if codes.ndim != 1 or codes.shape != thresholds.shape or codes.size < 2:
        raise MeasurementError("a DAC curve needs a threshold at each of two or more codes")
    if not np.all(np.isfinite(codes)) or not np.all(np.isfinite(thresholds)) or not np.isfinite(code):
        raise MeasurementError("a DAC curve or code is not a number")
    if np.any(np.diff(codes) <= 0):
        raise MeasurementError("the DAC curve's codes do not rise")
    if not codes[0] <= code <= codes[-1]:
        raise MeasurementError(f"code {code} lies outside the measured codes {codes[0]:g} to {codes[-1]:g}")
    return float(PchipInterpolator(codes, thresholds)(code))


@dataclass
class ErrorBits:
    mismatches: int
    ones_compared: int
    zeros_compared: int
    ones: int
    ones_above: int

    @property
    def compared(self):
        return self.ones_compared + self.zeros_compared


def error_bits(values, sent, errors, threshold, margin):
    """An error slicer's bits against the summer output at its sampling instants.

    values holds the summer output at each instant, sent the data bit due there, and errors the
    error bit that the slicer gave, -1 for no logic level. threshold and margin are one value or
    one for each instant. A value further than margin from the threshold is compared, and its
    error bit must be 1 above the threshold and 0 below it. An error bit at no logic level is
    compared and counts as a mismatch wherever it lies. ones and ones_above count the sent ones
    and those whose error bit is 1.
    """
    values, sent, errors = np.asarray(values, float), np.asarray(sent, int), np.asarray(errors, int)
    threshold, margin = np.broadcast_to(np.asarray(threshold, float), values.shape), np.broadcast_to(np.asarray(margin, float), values.shape)
    if values.ndim != 1 or values.size == 0 or sent.shape != values.shape or errors.shape != values.shape:
        raise MeasurementError("error bits need a summer value, a sent bit and an error bit at each instant")
    if not all(np.all(np.isfinite(array)) for array in (values, threshold, margin)) or np.any(margin < 0):
        raise MeasurementError("a summer value, threshold or margin is not a number, or a margin is negative")
    if not np.all((sent == 0) | (sent == 1)) or not np.all(np.isin(errors, (-1, 0, 1))):
        raise MeasurementError("sent bits must be 0 or 1, and error bits 0, 1 or -1 for an unknown level")
    compared = (np.abs(values - threshold) > margin) | (errors == -1)
    expected = (values > threshold).astype(int)
    mismatches = int(np.count_nonzero(compared & (errors != expected)))
    return ErrorBits(mismatches, int(np.count_nonzero(compared & (sent == 1))), int(np.count_nonzero(compared & (sent == 0))),
                     int(np.count_nonzero(sent == 1)), int(np.count_nonzero((sent == 1) & (errors == 1))))


@dataclass
class Eye:
    height: float
    width: float
    centre: float
    opening_at_sample: float
    ones: int
    zeros: int


def eye(halves, unit_interval, step=1e-12, minimum=1):
    """The eye of one or more half-rate outputs, pooled.

    halves holds (time, differential wave, sampling instants, bits) for each half, where bits[k]
    is the bit that the wave should carry at instants[k]. The opening at an offset is the lowest
    one less the highest zero there. The width is the open range around the sampling instant,
    and the height is taken at its centre. The offsets span one unit interval about the
    instants. An eye still open at an end of that span is measured again over two, because a
    half-rate output whose tap moves its crossings outward can hold its bit for longer than a
    unit interval, and one still open at an end of two unit intervals is refused. Fewer than
    minimum ones or zeros are refused.
    """
    for span in (1, 2):
        result, open_at_end = eye_over(halves, unit_interval, step, minimum, span * unit_interval)
        if not open_at_end:
            return result
    raise MeasurementError("the eye is open across two unit intervals, so its width cannot be measured")


def eye_over(halves, unit_interval, step, minimum, span):
    offsets = np.arange(-span / 2, span / 2 + step / 2, step)
    ones, zeros = np.full(offsets.size, np.inf), np.full(offsets.size, -np.inf)
    counts = [0, 0]
    for time, wave, instants, bits in halves:
        time, wave = finite_wave(time, wave)
        instants, bits = np.asarray(instants, float), np.asarray(bits, int)
        if instants.ndim != 1 or instants.size != bits.size or instants.size == 0:
            raise MeasurementError("each half needs one bit for each sampling instant")
        if not np.all(np.isfinite(instants)) or not np.all((bits == 0) | (bits == 1)):
            raise MeasurementError("a sampling instant is not a number, or a bit is not 0 or 1")
        if instants.min() - span / 2 < time[0] or instants.max() + span / 2 > time[-1]:
            raise MeasurementError("a sampling instant lies too close to the ends of the waveform")
        values = np.interp(instants[:, None] + offsets[None, :], time, wave)
        counts[0] += int(np.count_nonzero(bits == 1))
        counts[1] += int(np.count_nonzero(bits == 0))
        if np.any(bits == 1):
            ones = np.minimum(ones, values[bits == 1].min(axis=0))
        if np.any(bits == 0):
            zeros = np.maximum(zeros, values[bits == 0].max(axis=0))
    if min(counts) < max(minimum, 1):
        raise MeasurementError(f"the eye has {counts[0]} ones and {counts[1]} zeros, fewer than {max(minimum, 1)} of each")
    opening = ones - zeros
    middle = offsets.size // 2
    if opening[middle] <= 0:
        open_index = np.nonzero(opening > 0)[0]
        if open_index.size == 0:
            return Eye(float(opening.max()), 0.0, 0.0, float(opening[middle]), *counts), False
        middle = open_index[np.argmax(opening[open_index])]
    low, high = middle, middle
    while low > 0 and opening[low - 1] > 0:
        low -= 1
    while high < offsets.size - 1 and opening[high + 1] > 0:
        high += 1
    centre = (low + high) // 2
    width = (high - low) * step
    result = Eye(float(opening[centre]), float(width / unit_interval), float(offsets[centre]),
                 float(opening[offsets.size // 2]), *counts)
    return result, low == 0 or high == offsets.size - 1


def energy_per_bit(time, supplies, start, stop, bit_rate):
    """Energy a bit from the supplies' average power over [start, stop].

    supplies holds (volts, current drawn) for each supply, the current sampled at time, which
    may be unevenly spaced. Each supply must deliver power on average, or its current has the
    wrong sign.
    """
    time = np.asarray(time, float)
    if time.ndim != 1 or time.size < 2 or not np.all(np.isfinite(time)) or np.any(np.diff(time) <= 0):
        raise MeasurementError("the run's times are missing, not numbers or do not rise")
    if not supplies:
        raise MeasurementError("no supply to take the energy from")
    if not (np.isfinite(start) and np.isfinite(stop)) or stop <= start or start < time[0] or stop > time[-1]:
        raise MeasurementError("the energy window lies outside the run")
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    total = 0.0
    for number, (volts, current) in enumerate(supplies):
        _, current = finite_wave(time, current)
        if not np.isfinite(volts) or volts <= 0:
            raise MeasurementError(f"supply {number} is at {volts} V")
        energy = np.trapezoid(volts * np.interp(grid, time, current), grid)
        if energy <= 0:
            raise MeasurementError(f"supply {number} delivers no power, so its current has the wrong sign")
        total += energy
    return total / (stop - start) / bit_rate
