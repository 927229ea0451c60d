from dataclasses import dataclass

import numpy as np
from scipy.optimize import least_squares
from scipy.signal import cont2discrete, lfilter, ss2tf, zpk2ss, zpk2sos

# Frequencies are scaled to 1 GHz inside the fit, so that the polynomial coefficients stay near one.
SCALE = 2 * np.pi * 1e9
ZEROS = 3
POLES = 6
ITERATIONS = 40
LIMIT_RMS_DB = 0.5
LIMIT_RMS_DEGREES = 3.0
# a pole whose decay over one sample step is past this is taken as a pole at infinity
FAST_POLE_STEPS = 50.0


class FitError(ValueError):
    pass


@dataclass
class Rational:
    """gain * prod(1 - s/z) / prod(1 - s/p), with zeros and poles in rad/s."""

    gain: float
    zeros: np.ndarray
    poles: np.ndarray

    def __call__(self, frequencies):
        s = 2j * np.pi * np.asarray(frequencies, float)
        value = np.full(s.shape, self.gain, complex)
        for zero in self.zeros:
            value = value * (1 - s / zero)
        for pole in self.poles:
            value = value / (1 - s / pole)
        return value


@dataclass
class Fit:
    rational: Rational
    rms_db: float
    rms_degrees: float
    worst_db: float
    worst_degrees: float


def _sanathanan_koerner(x, response, zeros, poles):
    """Linearised least squares, reweighted by the last denominator, for relative error."""
    weight = 1 / np.abs(response)
    denominator = np.ones(x.size, complex)
    for _ in range(ITERATIONS):
        scale = weight / np.abs(denominator)
        matrix = np.hstack([x[:, None] ** np.arange(zeros + 1),
                            -response[:, None] * x[:, None] ** np.arange(1, poles + 1)]) * scale[:, None]
        target = response * scale
        solution = np.linalg.lstsq(np.vstack([matrix.real, matrix.imag]), np.concatenate([target.real, target.imag]), rcond=None)[0]
        numerator = solution[:zeros + 1]
        denominator_coefficients = np.concatenate([[1.0], solution[zeros + 1:]])
        denominator = np.polyval(denominator_coefficients[::-1], x)
    return numerator, denominator_coefficients


def _split(roots):
    real = np.sort(roots[np.abs(roots.imag) <= 1e-9 * np.abs(roots)].real)
    upper = roots[roots.imag > 1e-9 * np.abs(roots)]
    return real, upper


class _Shape:
    """Parameter vector of a rational function in normalised frequency.

    Real zeros are free in sign, complex zeros are (real part, log imaginary part), real poles
    are -exp(t), and each complex pole pair is a quadratic 1 + x/(q w) + (x/w)^2 with w and q
    taken as exp(t), so that every pole stays in the left half plane.
    """

    def __init__(self, real_zeros, complex_zeros, real_poles, complex_poles):
        self.counts = (len(real_zeros), len(complex_zeros), len(real_poles), len(complex_poles))

    @staticmethod
    def start(gain, zeros, poles):
        real_zeros, complex_zeros = _split(zeros)
        poles = np.where(poles.real > 0, -poles.conj(), poles)
        real_poles, complex_poles = _split(poles)
        shape = _Shape(real_zeros, complex_zeros, real_poles, complex_poles)
        theta = [gain, *real_zeros]
        for zero in complex_zeros:
            theta += [zero.real, np.log(zero.imag)]
        theta += list(np.log(-real_poles))
        for pole in complex_poles:
            natural = abs(pole)
            theta += [np.log(natural), np.log(natural / (-2 * pole.real))]
        return shape, np.array(theta, float)

    def evaluate(self, theta, x):
        real_zeros, complex_zeros, real_poles, complex_poles = self.counts
        value = np.full(x.shape, theta[0], complex)
        index = 1
        for _ in range(real_zeros):
            value = value * (1 - x / theta[index])
            index += 1
        for _ in range(complex_zeros):
            zero = theta[index] + 1j * np.exp(theta[index + 1])
            value = value * (1 - x / zero) * (1 - x / np.conj(zero))
            index += 2
        for _ in range(real_poles):
            value = value / (1 + x / np.exp(theta[index]))
            index += 1
        for _ in range(complex_poles):
            natural, quality = np.exp(theta[index]), np.exp(theta[index + 1])
            value = value / (1 + x / (quality * natural) + (x / natural) ** 2)
            index += 2
        return value

    def roots(self, theta):
        real_zeros, complex_zeros, real_poles, complex_poles = self.counts
        zeros, poles = [], []
        index = 1
        for _ in range(real_zeros):
            zeros.append(complex(theta[index]))
            index += 1
        for _ in range(complex_zeros):
            zero = theta[index] + 1j * np.exp(theta[index + 1])
            zeros += [zero, np.conj(zero)]
            index += 2
        for _ in range(real_poles):
            poles.append(complex(-np.exp(theta[index])))
            index += 1
        for _ in range(complex_poles):
            natural, quality = np.exp(theta[index]), np.exp(theta[index + 1])
            poles += list(np.roots([1 / natural ** 2, 1 / (quality * natural), 1]))
            index += 2
        return np.array(zeros, complex) * SCALE, np.array(poles, complex) * SCALE


def fit(frequencies, response, zeros=ZEROS, poles=POLES):
    """A rational function of the given orders fitted in magnitude and phase, with its error."""
    frequencies = np.asarray(frequencies, float)
    response = np.asarray(response, complex)
    if frequencies.size != response.size or frequencies.size < 2 * (zeros + poles):
        raise FitError("a fit needs one response for each frequency and more points than parameters")
    if not np.all(np.isfinite(response)) or np.any(response == 0) or np.any(frequencies <= 0):
        raise FitError("a fit needs finite, non-zero responses at positive frequencies")
    x = 2j * np.pi * frequencies / SCALE
    numerator, denominator = _sanathanan_koerner(x, response, zeros, poles)
    zero_roots = np.roots(numerator[::-1])
    pole_roots = np.roots(denominator[::-1])
    if np.any(np.abs(zero_roots) < 1e-6) or np.any(np.abs(pole_roots) < 1e-6):
        raise FitError("the fit put a zero or a pole at the origin")
    shape, theta = _Shape.start(numerator[0] / denominator[0], zero_roots, pole_roots)

    # The least-squares search tries parameters that overflow, and a warning printed as
    # "value = ..." would read as a figure, so the errors are kept quiet and made large instead.
    def residual(parameters):
        with np.errstate(all="ignore"):
            error = np.log(shape.evaluate(parameters, x) / response)
            result = np.concatenate([error.real, np.angle(np.exp(1j * error.imag))])
        return np.where(np.isfinite(result), result, 1e6)

    result = least_squares(residual, theta, method="lm", max_nfev=4000)
    error = result.fun
    magnitude_db = error[:x.size] * 20 / np.log(10)
    phase_degrees = np.degrees(error[x.size:])
    zero_values, pole_values = shape.roots(result.x)
    rational = Rational(float(result.x[0]), zero_values, pole_values)
    outcome = Fit(rational, float(np.sqrt(np.mean(magnitude_db ** 2))), float(np.sqrt(np.mean(phase_degrees ** 2))),
                  float(np.max(np.abs(magnitude_db))), float(np.max(np.abs(phase_degrees))))
    if outcome.rms_db > LIMIT_RMS_DB or outcome.rms_degrees > LIMIT_RMS_DEGREES:
        raise FitError(f"the fit misses the response by {outcome.rms_db:.2f} dB and {outcome.rms_degrees:.1f} degrees rms")
    return outcome


def discretise(rational, step, count=POLES // 2):
    """The rational function at the sample step as second-order sections (b0, b1, b2, a1, a2), a0 = 1.

    The whole function is taken by first-order hold, which is exact for an input that is linear
    between samples, and then factored into sections. Held section by section, each would lose
    its own hold's roll-off, and a zero-order hold would add half a sample of delay.
    """
    zeros = np.asarray(rational.zeros, complex) * step
    poles = np.asarray(rational.poles, complex) * step
    if np.any(poles.real >= 0):
        raise FitError("a pole lies in the right half plane")

    # The fit can push a real pole towards infinity, where it is 1 at every frequency of the
    # model. Left in, its size ruins the roots of the held polynomial and gives an unstable
    # section, so such a pole is left out.
    poles = poles[np.abs(poles) < FAST_POLE_STEPS]
    gain = (rational.gain * np.prod(-poles) / np.prod(-zeros)).real
    a, b, c, d = zpk2ss(zeros, poles, gain)
    a, b, c, d, _ = cont2discrete((a, b, c, d), 1.0, method="foh")
    numerator, denominator = ss2tf(a, b, c, d)
    numerator = numerator[0]
    digital_zeros = np.roots(np.trim_zeros(numerator, "f"))
    digital_poles = np.roots(denominator)
    digital_gain = np.trim_zeros(numerator, "f")[0] / denominator[0]
    if np.any(np.abs(digital_poles) >= 1):
        raise FitError("a section of the held function is unstable")
    sos = zpk2sos(digital_zeros, digital_poles, digital_gain, pairing="nearest")
    if len(sos) > count:
        raise FitError(f"the function needs {len(sos)} sections, more than {count}")
    rows = [[b0 / a0, b1 / a0, b2 / a0, a1 / a0, a2 / a0] for b0, b1, b2, a0, a1, a2 in sos]
    return np.array(rows + [[1.0, 0.0, 0.0, 0.0, 0.0]] * (count - len(rows)), float)


def run_sections(coefficients, signal):
    """The cascade in transposed direct form II from rest, as the model runs it."""
    output = np.asarray(signal, float)
    for b0, b1, b2, a1, a2 in coefficients:
        output = lfilter([b0, b1, b2], [1.0, a1, a2], output)
    return output
