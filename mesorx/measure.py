from dataclasses import dataclass

import numpy as np


class MeasurementError(ValueError):
    pass


def crossings(time, wave, level, rising=True):
    """Times at which wave crosses level in one direction, by linear interpolation."""
    time, wave = np.asarray(time, float), np.asarray(wave, float)
    above = wave > level
    index = np.nonzero(~above[:-1] & above[1:] if rising else above[:-1] & ~above[1:])[0]
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def sample_bits(time, waves, instants, vdd):
    """Logic levels of each wave at each instant: 1, 0, or -1 where the level is neither."""
    bits = []
    for wave in waves:
        values = np.interp(instants, time, wave)
        level = np.where(values > 0.7 * vdd, 1, np.where(values < 0.3 * vdd, 0, -1))
        bits.append(level)
    return np.array(bits, dtype=int)


def words_to_stream(word_bits):
    """Rows of sampled words, bit 0 the oldest, as one stream in time order."""
    return np.asarray(word_bits, dtype=int).T.reshape(-1)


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


@dataclass
class Threshold:
    level: float
    mismatches: int
    compared: int


def fit_threshold(values, bits, margin):
    """The level that best explains bits as values above it, and the bits that disagree
    with it among values further than margin from it."""
    values, bits = np.asarray(values, float), np.asarray(bits, int)
    if values.size != bits.size or values.size == 0:
        raise MeasurementError("a threshold needs one bit for each value")
    if not np.all(np.isfinite(values)) or not np.all((bits == 0) | (bits == 1)):
        raise MeasurementError("a threshold needs finite values and bits of 0 or 1")
    # Refuse bits that never change, since a level beyond every value would then explain them
    # with no mismatch, and a stuck slicer would pass.
    if np.all(bits == bits[0]):
        raise MeasurementError("the bits never change, so no threshold can be fitted")
    order = np.argsort(values)
    ordered, ordered_bits = values[order], bits[order]
    ones_below = np.concatenate([[0], np.cumsum(ordered_bits == 1)])
    zeros_above = np.count_nonzero(ordered_bits != 1) - np.concatenate([[0], np.cumsum(ordered_bits != 1)])
    best = int(np.argmin(ones_below + zeros_above))
    if best == 0:
        level = ordered[0] - margin
    elif best == ordered.size:
        level = ordered[-1] + margin
    else:
        level = (ordered[best - 1] + ordered[best]) / 2
    clear = np.abs(values - level) > margin
    mismatches = int(np.count_nonzero((values[clear] > level).astype(int) != bits[clear]))
    return Threshold(float(level), mismatches, int(np.count_nonzero(clear)))


@dataclass
class Eye:
    height: float
    width: float
    centre: float
    opening_at_sample: float


def eye(halves, unit_interval, step=1e-12):
    """The eye of one or more half-rate outputs, pooled.

    halves holds (time, differential wave, sampling instants, bits) for each half, where bits[k]
    is the bit that the wave should carry at instants[k]. The opening at an offset is the lowest
    one less the highest zero there. The width is the open range around the sampling instant,
    and the height is taken at its centre.
    """
    offsets = np.arange(-unit_interval / 2, unit_interval / 2 + step / 2, step)
    ones, zeros = np.full(offsets.size, np.inf), np.full(offsets.size, -np.inf)
    for time, wave, instants, bits in halves:
        instants, bits = np.asarray(instants, float), np.asarray(bits, int)
        if instants.size != bits.size or instants.size == 0:
            raise MeasurementError("each half needs one bit for each sampling instant")
        if instants.min() - unit_interval / 2 < time[0] or instants.max() + unit_interval / 2 > time[-1]:
            raise MeasurementError("a sampling instant lies too close to the ends of the waveform")
        values = np.interp(instants[:, None] + offsets[None, :], time, wave)
        if np.any(bits == 1):
            ones = np.minimum(ones, values[bits == 1].min(axis=0))
        if np.any(bits == 0):
            zeros = np.maximum(zeros, values[bits == 0].max(axis=0))
    if not np.all(np.isfinite(ones)) or not np.all(np.isfinite(zeros)):
        raise MeasurementError("the eye needs both ones and zeros")
    opening = ones - zeros
    middle = offsets.size // 2
    if opening[middle] <= 0:
        open_index = np.nonzero(opening > 0)[0]
        if open_index.size == 0:
            return Eye(float(opening.max()), 0.0, 0.0, float(opening[middle]))
        middle = open_index[np.argmax(opening[open_index])]
    low, high = middle, middle
    while low > 0 and opening[low - 1] > 0:
        low -= 1
    while high < offsets.size - 1 and opening[high + 1] > 0:
        high += 1
    centre = (low + high) // 2
    width = (high - low) * step
    return Eye(float(opening[centre]), float(width / unit_interval), float(offsets[centre]), float(opening[offsets.size // 2]))


def energy_per_bit(time, supplies, start, stop, bit_rate):
    """Energy a bit from the supplies' average power over [start, stop].

    supplies holds (volts, current drawn) for each supply, the current sampled at time, which
    may be unevenly spaced.
    """
    time = np.asarray(time, float)
    if stop <= start or start < time[0] or stop > time[-1]:
        raise MeasurementError("the energy window lies outside the run")
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    total = 0.0
    for volts, current in supplies:
        power = volts * np.interp(grid, time, np.asarray(current, float))
        total += np.trapezoid(power, grid)
    average = total / (stop - start)
    if average <= 0:
        raise MeasurementError("the supplies deliver no power, so a current has the wrong sign")
    return average / bit_rate
