import numpy as np
import pytest

from mesorx import measure
from mesorx.prbs import prbs
from mesorx.spice import SimulationError, read_wrdata

UI = 625e-12


def piecewise(bits, amplitude, rising_delay=0.0, falling_delay=0.0, isi=0.0, edge=2e-12, step=0.5e-12):
    """Levels amplitude*b[k] + isi*b[k-1], with each change at its boundary plus a known shift."""
    symbols = 2 * np.asarray(bits) - 1
    levels = amplitude * symbols + isi * np.concatenate([[-1], symbols[:-1]])
    time = np.arange(0, len(bits) * UI, step)
    wave = np.full(time.size, levels[0])
    for index in range(1, len(bits)):
        change = levels[index] - levels[index - 1]
        if change == 0:
            continue
        shift = rising_delay if change > 0 else -falling_delay
        boundary = index * UI + shift
        wave = wave + change * np.clip((time - boundary) / edge + 0.5, 0, 1)
    return time, wave


def centres(count):
    return (np.arange(count) + 0.5) * UI


def test_eye_of_clean_nrz_is_twice_the_amplitude_and_one_ui():
    bits = prbs(7, 127)
    time, wave = piecewise(bits, 0.1)
    result = measure.eye([(time, wave, centres(127)[2:-2], bits[2:-2])], UI)
    assert result.height == pytest.approx(0.2, abs=1e-3)
    assert result.width == pytest.approx(1.0, abs=0.02)


def test_eye_height_loses_twice_the_isi():
    bits = prbs(7, 127)
    time, wave = piecewise(bits, 0.1, isi=0.03)
    result = measure.eye([(time, wave, centres(127)[2:-2], bits[2:-2])], UI)
    assert result.height == pytest.approx(0.2 - 2 * 0.03, abs=1e-3)


def test_eye_width_and_centre_follow_each_edge():
    bits = prbs(7, 127)
    time, wave = piecewise(bits, 0.1, rising_delay=100e-12, falling_delay=20e-12)
    result = measure.eye([(time, wave, centres(127)[2:-2], bits[2:-2])], UI)
    assert result.width == pytest.approx((UI - 120e-12) / UI, abs=0.01)
    assert result.centre == pytest.approx(40e-12, abs=3e-12)
    time, wave = piecewise(bits, 0.1, rising_delay=-100e-12, falling_delay=-20e-12)
    mirrored = measure.eye([(time, wave, centres(127)[2:-2], bits[2:-2])], UI)
    assert mirrored.width == pytest.approx((UI - 120e-12) / UI, abs=0.01)
    assert mirrored.centre == pytest.approx(-40e-12, abs=3e-12)


def test_eye_pools_halves_and_keeps_the_worse_in_either_order():
    bits = prbs(7, 127)
    time, good = piecewise(bits, 0.1)
    _, poor = piecewise(bits, 0.05)
    even, odd = slice(2, -2, 2), slice(3, -2, 2)
    first = measure.eye([(time, good, centres(127)[even], bits[even]), (time, poor, centres(127)[odd], bits[odd])], UI)
    second = measure.eye([(time, poor, centres(127)[even], bits[even]), (time, good, centres(127)[odd], bits[odd])], UI)
    assert first.height == pytest.approx(0.1, abs=1e-3)
    assert second.height == pytest.approx(0.1, abs=1e-3)


def test_closed_eye_has_no_width():
    bits = prbs(7, 127)
    time, wave = piecewise(bits, 0.1)
    result = measure.eye([(time, wave, centres(127)[2:-2], 1 - bits[2:-2])], UI)
    assert result.width == 0.0
    assert result.height < 0


def test_eye_needs_both_levels_and_a_bit_for_each_instant():
    bits = np.ones(20, dtype=int)
    time, wave = piecewise(bits, 0.1)
    with pytest.raises(measure.MeasurementError):
        measure.eye([(time, wave, centres(20)[2:-2], bits[2:-2])], UI)
    with pytest.raises(measure.MeasurementError):
        measure.eye([(time, wave, centres(20)[2:-2], bits[2:-3])], UI)


def test_threshold_of_aligned_error_bits():
    values = np.random.default_rng(3).uniform(-0.2, 0.2, 400)
    result = measure.fit_threshold(values, (values > 0.1).astype(int), 0.01)
    assert result.level == pytest.approx(0.1, abs=0.005)
    assert result.mismatches == 0
    assert result.compared > 350


def test_threshold_finds_misaligned_and_inverted_bits():
    values = np.random.default_rng(4).uniform(-0.2, 0.2, 400)
    bits = (values > 0.05).astype(int)
    shifted = measure.fit_threshold(values, np.roll(bits, 1), 0.01)
    inverted = measure.fit_threshold(values, 1 - bits, 0.01)
    assert shifted.mismatches > 50
    assert inverted.mismatches > 50


def test_threshold_refuses_unequal_lengths():
    with pytest.raises(measure.MeasurementError):
        measure.fit_threshold([0.1, 0.2], [1], 0.01)


def test_threshold_refuses_stuck_bits():
    values = np.random.default_rng(5).uniform(-0.2, 0.2, 400)
    for level in (0, 1):
        with pytest.raises(measure.MeasurementError):
            measure.fit_threshold(values, np.full(values.size, level), 0.01)


def test_threshold_refuses_garbled_values_and_bits():
    with pytest.raises(measure.MeasurementError):
        measure.fit_threshold([0.1, float("nan"), -0.1], [1, 0, 0], 0.01)
    with pytest.raises(measure.MeasurementError):
        measure.fit_threshold([0.1, 0.2, -0.1], [1, 2, 0], 0.01)


def test_compare_finds_the_latency_and_one_planted_error():
    sent = prbs(7, 256)
    received = np.concatenate([np.zeros(37, dtype=int), sent])
    received[37 + 150] ^= 1
    result = measure.compare_bits(sent, received, range(0, 80), settle=16, minimum=127)
    assert result.latency == 37
    assert result.errors == 1
    assert result.bits == 256 - 16


def test_compare_counts_differences_in_either_order():
    first = prbs(7, 200)
    second = first.copy()
    second[[20, 90, 91]] ^= 1
    one = measure.compare_bits(first, second, [0], settle=0, minimum=127)
    other = measure.compare_bits(second, first, [0], settle=0, minimum=127)
    assert one.errors == other.errors == 3


def test_stuck_lane_is_full_of_errors():
    sent = prbs(7, 256)
    for stuck in (0, 1):
        result = measure.compare_bits(sent, np.full(300, stuck), range(0, 60), settle=16, minimum=127)
        assert result.errors > 50


def test_invalid_levels_never_match():
    sent = prbs(7, 200)
    received = sent.copy()
    received[100] = -1
    assert measure.compare_bits(sent, received, [0], settle=0, minimum=127).errors == 1


def test_compare_refuses_a_short_window():
    sent = prbs(7, 100)
    with pytest.raises(measure.MeasurementError):
        measure.compare_bits(sent, sent, [0], settle=0, minimum=127)


def test_words_come_out_oldest_first():
    words = np.array([[1, 0], [0, 0], [1, 1]])
    assert list(measure.words_to_stream(words)) == [1, 0, 1, 0, 0, 1]


def test_sampled_levels_and_the_forbidden_band():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    wave = np.array([0.0, 1.8, 0.9, 0.1])
    assert list(measure.sample_bits(time, [wave], [1.0, 2.0, 3.0], 1.8)[0]) == [1, -1, 0]


def test_crossings_in_each_direction():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    wave = np.array([0.0, 1.0, 0.0, 1.0])
    assert list(measure.crossings(time, wave, 0.5)) == pytest.approx([0.5, 2.5])
    assert list(measure.crossings(time, wave, 0.5, rising=False)) == pytest.approx([1.5])


def test_energy_of_a_known_current():
    time = np.linspace(0, 100e-9, 1001)
    current = np.full(time.size, 10e-3)
    assert measure.energy_per_bit(time, [(1.8, current)], 10e-9, 90e-9, 1.6e9) == pytest.approx(11.25e-12, rel=1e-6)


def test_energy_on_uneven_steps_and_two_supplies():
    time = np.concatenate([np.linspace(0, 50e-9, 11), np.linspace(50.001e-9, 100e-9, 1001)])
    square = np.where(time < 50e-9, 20e-3, 0.0)
    total = measure.energy_per_bit(time, [(1.8, square), (1.8, np.full(time.size, 5e-3))], 0, 100e-9, 1.6e9)
    assert total == pytest.approx((1.8 * 10e-3 + 1.8 * 5e-3) / 1.6e9, rel=1e-3)


def test_energy_refuses_a_supply_that_gives_power():
    time = np.linspace(0, 10e-9, 11)
    with pytest.raises(measure.MeasurementError):
        measure.energy_per_bit(time, [(1.8, np.full(11, -1e-3))], 1e-9, 9e-9, 1.6e9)
    with pytest.raises(measure.MeasurementError):
        measure.energy_per_bit(time, [(1.8, np.full(11, 1e-3))], 1e-9, 20e-9, 1.6e9)


def test_wrdata_reads_pairs_of_columns(tmp_path):
    path = tmp_path / "out.txt"
    path.write_text(" 0 1 0 5\n 1e-9 2 1e-9 6\n")
    data = read_wrdata(path, ["a", "b"])
    assert list(data["b"][1]) == [5, 6]


def test_wrdata_refuses_missing_garbled_and_short_output(tmp_path):
    with pytest.raises(SimulationError):
        read_wrdata(tmp_path / "absent.txt", ["a"])
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" 0 1\n 1e-9 nan?\n")
    with pytest.raises(SimulationError):
        read_wrdata(garbled, ["a"])
    short = tmp_path / "short.txt"
    short.write_text(" 0 1 0\n")
    with pytest.raises(SimulationError):
        read_wrdata(short, ["a", "b"])
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(SimulationError):
        read_wrdata(empty, ["a"])
