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


def held_bits(bits, before, after, amplitude=0.1, edge=2e-12, step=0.5e-12):
    """One half-rate output: bit k held from before to after its instant at 2 k UI, and 0 between."""
    instants = (2 * np.arange(len(bits)) + 1) * UI
    time = np.arange(0, (2 * len(bits) + 2) * UI, step)
    wave = np.zeros(time.size)
    for instant, bit in zip(instants, bits):
        rise = np.clip((time - instant - before) / edge + 0.5, 0, 1)
        fall = np.clip((instant + after - time) / edge + 0.5, 0, 1)
        wave += amplitude * (2 * bit - 1) * np.minimum(rise, fall)
    return time, wave, instants


def test_eye_wider_than_its_window_is_measured_over_two_unit_intervals():
    bits = prbs(7, 63)
    time, wave, instants = held_bits(bits, -0.5 * UI, 0.9 * UI)
    result = measure.eye([(time, wave, instants[1:-1], bits[1:-1])], UI)
    assert result.width == pytest.approx(1.4, abs=0.01)
    assert result.centre == pytest.approx(0.2 * UI, abs=2e-12)
    assert result.height == pytest.approx(0.2, abs=1e-3)
    time, wave, instants = held_bits(bits, -0.9 * UI, 0.5 * UI)
    mirrored = measure.eye([(time, wave, instants[1:-1], bits[1:-1])], UI)
    assert mirrored.width == pytest.approx(1.4, abs=0.01)
    assert mirrored.centre == pytest.approx(-0.2 * UI, abs=2e-12)


def test_eye_open_across_two_unit_intervals_is_refused():
    bits = prbs(7, 63)
    time, wave, instants = held_bits(bits, -0.8 * UI, 1.1 * UI)
    with pytest.raises(measure.MeasurementError, match="two unit intervals"):
        measure.eye([(time, wave, instants[1:-1], bits[1:-1])], UI)


@pytest.mark.parametrize("bad", [2, -1])
def test_eye_refuses_a_bit_that_is_not_0_or_1(bad):
    bits = prbs(7, 127)
    time, wave = piecewise(bits, 0.1)
    labels = bits[2:-2].copy()
    labels[40] = bad
    with pytest.raises(measure.MeasurementError, match="not 0 or 1"):
        measure.eye([(time, wave, centres(127)[2:-2], labels)], UI)


def test_eye_refuses_a_wave_or_instant_that_is_not_a_number():
    bits = prbs(7, 127)
    time, wave = piecewise(bits, 0.1)
    spoiled = wave.copy()
    spoiled[5000] = np.nan
    with pytest.raises(measure.MeasurementError):
        measure.eye([(time, spoiled, centres(127)[2:-2], bits[2:-2])], UI)
    instants = centres(127)[2:-2].copy()
    instants[3] = np.nan
    with pytest.raises(measure.MeasurementError):
        measure.eye([(time, wave, instants, bits[2:-2])], UI)


def test_eye_refuses_instants_at_the_ends_of_the_wave():
    bits = prbs(7, 127)
    time, wave = piecewise(bits, 0.1)
    instants = centres(127)[2:-2].copy()
    instants[0] = 0.2 * UI
    with pytest.raises(measure.MeasurementError, match="ends"):
        measure.eye([(time, wave, instants, bits[2:-2])], UI)


def test_eye_counts_its_bits_and_refuses_too_few():
    bits = prbs(7, 127)
    time, wave = piecewise(bits, 0.1)
    result = measure.eye([(time, wave, centres(127)[2:-2], bits[2:-2])], UI, minimum=40)
    assert (result.ones, result.zeros) == (int(np.sum(bits[2:-2])), int(np.sum(1 - bits[2:-2])))
    with pytest.raises(measure.MeasurementError, match="fewer than 80"):
        measure.eye([(time, wave, centres(127)[2:-2], bits[2:-2])], UI, minimum=80)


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


def test_compare_picks_the_better_latency_in_either_order():
    sent = prbs(7, 256)
    received = np.concatenate([np.zeros(37, dtype=int), sent])
    received[37 + 150] ^= 1
    for latencies in ([36, 37, 38], [38, 37, 36]):
        result = measure.compare_bits(sent, received, latencies, settle=16, minimum=127)
        assert (result.latency, result.errors) == (37, 1)


@pytest.mark.parametrize("sent, received", [([0, 1, 2] * 60, [0, 1, 1] * 60), ([0, 1, 1] * 60, [0, 1, 3] * 60)])
def test_compare_refuses_garbled_bits(sent, received):
    with pytest.raises(measure.MeasurementError):
        measure.compare_bits(sent, received, [0], settle=0, minimum=127)


def test_compare_refuses_no_latency():
    sent = prbs(7, 200)
    with pytest.raises(measure.MeasurementError):
        measure.compare_bits(sent, sent, [], settle=0, minimum=127)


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


@pytest.mark.parametrize("words", [[1, 0, 1], [[]], np.zeros((0, 8))])
def test_words_refuse_a_shape_that_is_not_rows_of_bits(words):
    with pytest.raises(measure.MeasurementError):
        measure.words_to_stream(words)


@pytest.mark.parametrize("time, wave, instants", [
    ([0.0, 1.0, 2.0], [0.0, np.nan, 1.8], [0.5]),
    ([0.0, 1.0, 2.0], [0.0, 1.8], [0.5]),
    ([0.0, 1.0, 2.0], [0.0, 1.8, 0.0], [np.nan]),
])
def test_sampled_levels_refuse_a_garbled_wave_or_instant(time, wave, instants):
    with pytest.raises(measure.MeasurementError):
        measure.sample_bits(time, [wave], instants, 1.8)


@pytest.mark.parametrize("time, wave", [
    ([0.0, 1.0, 2.0], [0.0, np.nan, 1.0]),
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0]),
    ([0.0], [0.0]),
])
def test_crossings_refuse_a_garbled_wave(time, wave):
    with pytest.raises(measure.MeasurementError):
        measure.crossings(time, wave, 0.5)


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


@pytest.mark.parametrize("current", [np.full(11, np.nan), np.where(np.arange(11) == 4, np.inf, 1e-3), np.full(10, 1e-3)])
def test_energy_refuses_a_current_that_is_not_a_number(current):
    time = np.linspace(0, 10e-9, 11)
    with pytest.raises(measure.MeasurementError):
        measure.energy_per_bit(time, [(1.8, current)], 1e-9, 9e-9, 1.6e9)


def test_energy_refuses_one_supply_that_gives_power_in_either_order():
    time = np.linspace(0, 10e-9, 11)
    drawn, given = (1.8, np.full(11, 10e-3)), (1.8, np.full(11, -1e-3))
    for supplies in ([drawn, given], [given, drawn]):
        with pytest.raises(measure.MeasurementError, match="wrong sign"):
            measure.energy_per_bit(time, supplies, 1e-9, 9e-9, 1.6e9)


def test_energy_refuses_no_supply_and_a_garbled_run():
    time = np.linspace(0, 10e-9, 11)
    with pytest.raises(measure.MeasurementError):
        measure.energy_per_bit(time, [], 1e-9, 9e-9, 1.6e9)
    with pytest.raises(measure.MeasurementError):
        measure.energy_per_bit(time[::-1], [(1.8, np.full(11, 1e-3))], 1e-9, 9e-9, 1.6e9)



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



def test_dac_threshold_of_a_worked_curve():
    # Fritsch-Carlson by hand on (0, 0), (1, 1), (2, 4): slopes 0, 1.5 and 4 at the three codes.
    assert measure.dac_threshold([0, 1, 2], [0.0, 1.0, 4.0], 0.5) == pytest.approx(0.3125)
    assert measure.dac_threshold([0, 1, 2], [0.0, 1.0, 4.0], 1.5) == pytest.approx(2.1875)
    assert measure.dac_threshold([0, 1, 2], [0.0, 1.0, 4.0], 1) == pytest.approx(1.0)


def test_dac_threshold_follows_a_straight_curve_of_either_sign():
    codes = [-63, -32, 0, 8, 32, 63]
    assert measure.dac_threshold(codes, [4e-3 * code for code in codes], 25) == pytest.approx(0.100)
    assert measure.dac_threshold(codes, [-4e-3 * code for code in codes], 25) == pytest.approx(-0.100)


@pytest.mark.parametrize("codes, thresholds, code", [
    ([-63, 0, 63], [-0.3, 0.0, 0.3], 64),
    ([-63, 0, 63], [-0.3, 0.0, 0.3], np.nan),
    ([-63, 63, 0], [-0.3, 0.3, 0.0], 5),
    ([-63, 0, 63], [-0.3, np.nan, 0.3], 5),
    ([-63, 0, 63], [-0.3, 0.3], 5),
    ([0], [0.0], 0),
])
def test_dac_threshold_refuses_a_garbled_curve_or_code(codes, thresholds, code):
    with pytest.raises(measure.MeasurementError):
        measure.dac_threshold(codes, thresholds, code)


def error_case(ones, threshold=0.1, rng=None):
    """Ones at threshold plus the given offsets, zeros 200 mV below, alternating."""
    values = np.empty(2 * len(ones))
    values[0::2], values[1::2] = threshold + np.asarray(ones), threshold - 0.2
    sent = np.tile([1, 0], len(ones))
    return values, sent


def test_error_bits_of_a_known_slicer():
    offsets = np.array([-8e-3, -6e-3, -2e-3, 1e-3, 4e-3, 7e-3, 9e-3])
    values, sent = error_case(offsets)
    result = measure.error_bits(values, sent, (values > 0.1).astype(int), 0.1, 5e-3)
    assert result == measure.ErrorBits(0, 4, 7, 7, 4)
    assert result.compared == 11


def test_error_bits_count_a_slicer_on_the_wrong_side_and_a_swapped_sign():
    offsets = np.array([-8e-3, -6e-3, -2e-3, 1e-3, 4e-3, 7e-3, 9e-3])
    values, sent = error_case(offsets)
    errors = (values > 0.1).astype(int)
    errors[0] = 1
    assert measure.error_bits(values, sent, errors, 0.1, 5e-3).mismatches == 1
    assert measure.error_bits(values, sent, 1 - (values > 0.1).astype(int), 0.1, 5e-3).mismatches == 11
    assert measure.error_bits(values, sent, (values > 0.1).astype(int), -0.1, 5e-3).mismatches == 3


def test_error_bits_take_a_threshold_for_each_instant():
    values, sent = error_case(np.array([9e-3, 9e-3]))
    errors = (values > 0.1).astype(int)
    assert measure.error_bits(values, sent, errors, [0.1, 0.1, 0.12, 0.1], 5e-3).mismatches == 1


def test_error_bits_at_no_logic_level_always_count():
    values, sent = error_case(np.array([-8e-3, 1e-3, 9e-3]))
    errors = (values > 0.1).astype(int)
    errors[2] = -1
    result = measure.error_bits(values, sent, errors, 0.1, 5e-3)
    assert result.mismatches == 1 and result.ones_compared == 3


@pytest.mark.parametrize("values, sent, errors, margin", [
    ([0.1, np.nan], [1, 0], [1, 0], 5e-3),
    ([0.1, -0.1], [1, 2], [1, 0], 5e-3),
    ([0.1, -0.1], [1, 0], [1, 3], 5e-3),
    ([0.1, -0.1], [1, 0], [1], 5e-3),
    ([], [], [], 5e-3),
    ([0.1, -0.1], [1, 0], [1, 0], -5e-3),
])
def test_error_bits_refuse_a_missing_or_garbled_input(values, sent, errors, margin):
    with pytest.raises(measure.MeasurementError):
        measure.error_bits(values, sent, errors, 0.0, margin)
