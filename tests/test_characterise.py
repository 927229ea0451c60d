import numpy as np
import pytest

from mesorx import characterise, measure
from mesorx.channel import END_CAPACITANCE, IMPEDANCE, Stripline
from mesorx.spice import SimulationError

UNIT_INTERVAL = 625e-12


@pytest.fixture(scope="module")
def stripline():
    return Stripline()


def test_pulse_response_matches_fft_of_s21(stripline):
    frequency = np.logspace(6, np.log10(30e9), 200)
    impedance = 2 / (1 / IMPEDANCE + 2j * np.pi * frequency * END_CAPACITANCE)
    response = characterise.pulse_responses(frequency, [impedance], stripline)[0]

    count = characterise.PULSE_WINDOW_UI * characterise.SAMPLES
    grid = np.fft.rfftfreq(count, characterise.STEP)
    grid[0] = grid[1] * 1e-3
    edge = characterise.CLOCK_EDGE
    spectrum = 2 * characterise.TRANSMITTER_SWING * UNIT_INTERVAL * np.sinc(grid * UNIT_INTERVAL) * np.sinc(grid * edge) \
        * np.exp(-1j * np.pi * grid * UNIT_INTERVAL)
    expected = np.fft.irfft(stripline.s21(grid, END_CAPACITANCE) / 2 * spectrum, count) / characterise.STEP

    peak = np.max(expected)
    assert peak > 0.1
    assert np.max(np.abs(response - expected)) < 0.005 * peak
    assert np.argmax(response) == np.argmax(expected)
    assert np.argmax(response) * characterise.STEP == pytest.approx(13.3e-9 + 0.6e-9, abs=1e-9)
    assert np.sum(response) / characterise.SAMPLES == pytest.approx(
        2 * characterise.TRANSMITTER_SWING * IMPEDANCE / (2 * IMPEDANCE + 12.0), rel=0.01)


def test_fir_window_holds_the_pulse_in_whole_unit_intervals():
    pulse = np.zeros(characterise.PULSE_WINDOW_UI * characterise.SAMPLES)
    pulse[20 * 32 + 5:23 * 32] = 0.1
    pulse[30 * 32 + 3] = 0.1 * characterise.PULSE_FLOOR * 2
    start, length = characterise.fir_window(np.array([pulse]))
    assert start == 20 - characterise.PULSE_LEAD_UI
    assert start + length == 31


def test_fir_window_refuses_a_pulse_that_never_dies_away():
    pulse = np.full(characterise.PULSE_WINDOW_UI * characterise.SAMPLES, 0.1)
    with pytest.raises(SimulationError):
        characterise.fir_window(np.array([pulse]))


@pytest.mark.parametrize("coefficient", [0.0, 0.3, 1.5])
def test_compression_fit_recovers_a_known_tanh(coefficient):
    linear = 0.3 * np.sin(np.linspace(0, 20, 2000))
    measured = linear if coefficient == 0 else np.tanh(coefficient * linear) / coefficient
    fitted, error = characterise.compression_fit(linear, measured)
    assert fitted == pytest.approx(coefficient, abs=1e-3)
    assert error < 1e-6


def test_compression_fit_refuses_mismatched_input():
    with pytest.raises(measure.MeasurementError):
        characterise.compression_fit(np.ones(10), np.ones(9))
    with pytest.raises(measure.MeasurementError):
        characterise.compression_fit(np.zeros(10), np.zeros(10))


def test_settling_time_of_an_exponential():
    time = np.linspace(0, 100e-9, 100001)
    wave = 0.2 - 0.2 * np.exp(-time / 10e-9)
    assert characterise.settling_time(time, wave, 5e-3, 5e-9) == pytest.approx(10e-9 * np.log(0.2 / 5e-3), abs=0.1e-9)
    assert characterise.settling_time(time, -wave, 5e-3, 5e-9) == pytest.approx(10e-9 * np.log(0.2 / 5e-3), abs=0.1e-9)


def test_edge_delays_take_the_first_edge_within_a_period():
    starts = np.arange(5) * 1.25e-9
    edges = np.sort(np.concatenate([starts + 400e-12, starts + 900e-12]))
    assert characterise.edge_delays(edges, starts) == pytest.approx(np.full(5, 400e-12))
    with pytest.raises(measure.MeasurementError):
        characterise.edge_delays(np.array([10e-9]), starts)


@pytest.mark.parametrize("text, value", [("50f", 50e-15), ("1.5p", 1.5e-12), ("10n", 10e-9), ("2meg", 2e6), ("3", 3.0)])
def test_spice_values(text, value):
    assert characterise.spice_value(text) == pytest.approx(value)


def test_spice_value_refuses_a_word():
    with pytest.raises(SimulationError):
        characterise.spice_value("fifty")


def test_lane_part_keeps_the_wire_estimates_of_its_groups():
    text = characterise.lane_part("front", ["pad", "ctle", "summers", "slicers", "bias"], characterise.FRONT_PORTS)
    assert "cpadp rxp vss 100f" in text
    assert "xclk" not in text and "xdesde" not in text
    with pytest.raises(SimulationError):
        characterise.lane_part("front", ["pad"], ["rxp", "ck0"])


def test_point_header_overrides_the_corners_temperature_and_supply(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* corner\n.temp 27\n.param vdd=1.8\n")
    point = characterise.point_header(header, tmp_path, 57, 1.71)
    deck = "\n".join(["override check", f".include {point}", "vs s 0 {vdd}", "r1 s 0 1k tc1=0.01", ".control",
                      "op", "let current = -i(vs)", 'echo "current = $&current"', ".endc", ".end"]) + "\n"
    log = characterise.simulate(deck, tmp_path / "run", "check", 57.0)
    assert characterise.printed(log, "current") == pytest.approx(1.71 / (1000 * (1 + 0.01 * 30)), rel=1e-5)
    with pytest.raises(SimulationError, match="not 27"):
        characterise.simulate(deck, tmp_path / "again", "check", 27.0)


@pytest.mark.parametrize("delay, instant", [(164.3e-12, 38.8e-12), (209.4e-12, 62.1e-12), (123.1e-12, 17.5e-12)])
def test_sampling_instant_follows_the_slicer_delay_as_measured(delay, instant):
    assert characterise.sampling_instant(delay) == pytest.approx(instant, abs=0.2e-12)


@pytest.mark.parametrize("delay", [float("nan"), 0.0, -100e-12, 80e-12, 700e-12])
def test_a_slicer_delay_that_gives_no_instant_fails(delay):
    with pytest.raises(measure.MeasurementError):
        characterise.sampling_instant(delay)
