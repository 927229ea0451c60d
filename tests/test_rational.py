import numpy as np
import pytest

from mesorx import rational

STEP = 625e-12 / 32
TWO_PI = 2 * np.pi


def known():
    """An inductive-load CTLE with a second stage and a summer pole, in the fitted form."""
    zeros = -TWO_PI * np.array([250e6, 2.0e9, 6.0e9])
    quadratic = TWO_PI * 3.0e9 * np.array([-1 / (2 * 0.9) + 1j * np.sqrt(1 - 1 / (4 * 0.81)),
                                           -1 / (2 * 0.9) - 1j * np.sqrt(1 - 1 / (4 * 0.81))])
    second = TWO_PI * 5.0e9 * np.array([-0.6 + 0.8j, -0.6 - 0.8j])
    poles = np.concatenate([-TWO_PI * np.array([800e6, 9e9]), quadratic, second])
    return rational.Rational(0.45, zeros, poles)


def frequencies():
    return np.logspace(7, np.log10(20e9), 60)


def test_fit_recovers_a_known_transfer_function():
    truth = known()
    grid = frequencies()
    result = rational.fit(grid, truth(grid))
    assert result.rms_db < 0.01 and result.rms_degrees < 0.05
    dense = np.logspace(7, np.log10(20e9), 400)
    ratio = result.rational(dense) / truth(dense)
    assert np.max(np.abs(20 * np.log10(np.abs(ratio)))) < 0.02
    assert np.max(np.abs(np.degrees(np.angle(ratio)))) < 0.2
    assert result.rational.gain == pytest.approx(truth.gain, rel=1e-3)
    assert np.sort(np.abs(result.rational.poles)) == pytest.approx(np.sort(np.abs(truth.poles)), rel=0.02)


def test_fit_reports_a_response_it_cannot_describe():
    grid = frequencies()
    rough = known()(grid) * (1 + 0.3 * np.sin(np.arange(grid.size)))
    with pytest.raises(rational.FitError):
        rational.fit(grid, rough)


@pytest.mark.parametrize("response", [np.full(60, np.nan), np.zeros(60), np.ones(59)])
def test_fit_refuses_garbled_input(response):
    with pytest.raises(rational.FitError):
        rational.fit(frequencies(), response)


def ramp_response(step_response, times):
    """The response to an input that rises linearly over the sample before zero, as the hold takes a step."""
    offsets = np.linspace(0, STEP, 201)
    return np.array([np.trapezoid(step_response(time + offsets), offsets) / STEP for time in times])


def test_second_order_section_step_matches_the_analytic_one():
    natural, damping = TWO_PI * 2e9, 0.35
    damped = natural * np.sqrt(1 - damping ** 2)
    poles = np.array([-damping * natural + 1j * damped, -damping * natural - 1j * damped])
    low_pass = rational.Rational(1.0, np.array([]), poles)

    def analytic(time):
        time = np.maximum(time, 0)
        value = 1 - np.exp(-damping * natural * time) * (np.cos(damped * time) + damping / np.sqrt(1 - damping ** 2) * np.sin(damped * time))
        return np.where(time > 0, value, 0.0)

    sections = rational.discretise(low_pass, STEP)
    times = np.arange(400) * STEP
    output = rational.run_sections(sections, np.ones(times.size))
    assert np.max(np.abs(output - ramp_response(analytic, times))) < 1e-6
    assert np.max(np.abs(output - analytic(times + STEP / 2))) < 0.01
    assert output[-1] == pytest.approx(1.0, abs=1e-6)
    overshoot = np.max(output) - 1
    assert overshoot == pytest.approx(np.exp(-np.pi * damping / np.sqrt(1 - damping ** 2)), abs=0.01)


def test_lead_lag_section_step_matches_the_analytic_one():
    zero, pole = TWO_PI * 300e6, TWO_PI * 1.5e9
    lead = rational.Rational(0.5, np.array([-zero]), np.array([-pole]))

    def analytic(time):
        return np.where(time >= 0, 0.5 * (1 + (pole / zero - 1) * np.exp(-pole * np.maximum(time, 0))), 0.0)

    sections = rational.discretise(lead, STEP)
    times = np.arange(300) * STEP
    output = rational.run_sections(sections, np.ones(times.size))
    assert np.max(np.abs(output - ramp_response(analytic, times))) < 1e-6
    assert output[-1] == pytest.approx(0.5, abs=1e-5)


def test_sections_keep_the_whole_response_in_band():
    truth = known()
    sections = rational.discretise(truth, STEP)
    assert sections.shape == (3, 5)
    grid = np.logspace(7, np.log10(2e9), 50)
    z = np.exp(2j * np.pi * grid * STEP)
    digital = np.ones(grid.size, complex)
    for b0, b1, b2, a1, a2 in sections:
        digital *= (b0 + b1 / z + b2 / z ** 2) / (1 + a1 / z + a2 / z ** 2)
    ratio = digital / truth(grid)
    assert np.max(np.abs(20 * np.log10(np.abs(ratio)))) < 0.06
    assert np.max(np.abs(np.degrees(np.angle(ratio)))) < 0.1


def test_a_pole_at_infinity_is_left_out_of_the_sections():
    truth = known()
    far = rational.Rational(truth.gain, truth.zeros, np.concatenate([truth.poles, [-5e28]]))
    sections = rational.discretise(far, STEP)
    assert np.all(np.abs(sections[:, 4]) < 1) and np.all(np.abs(sections[:, 3]) < 1 + sections[:, 4])
    assert np.allclose(sections, rational.discretise(truth, STEP))
