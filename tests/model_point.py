import numpy as np

from mesorx import parameters
from mesorx.common import ctle_banks

UNIT_INTERVAL = 625e-12
SAMPLES = 32
DAC_CODES = [-63, -48, -32, -24, -16, -8, -4, 0, 4, 8, 16, 24, 32, 40, 48, 56, 63]


def dac_curve(codes):
    """A monotonic DAC that widens its step away from zero, as the trim DAC does."""
    codes = np.asarray(codes, float)
    return 4e-3 * codes * (1 + (codes / 40) ** 2)


def code_table():
    """The records of the current CTLE code table."""
    banks = [ctle_banks(code) for code in range(16)]
    return {f"bank_{bank}": [row[bank] for row in banks] for bank in ("rs", "cs", "rd", "peak")}


def point(amplitude=0.1, start=2, length=2, clock_delay=100e-12, sections=None, instant=0.0, tap=None):
    """A synthetic parameter set: a rectangular pulse of one unit interval, no filtering, no noise."""
    pulse = np.zeros(length * SAMPLES)
    pulse[:SAMPLES] = amplitude
    identity = np.tile([1.0, 0, 0, 0, 0], 3)
    return {
        "unit_interval": UNIT_INTERVAL,
        "samples_per_ui": SAMPLES,
        "clock_period": 2 * UNIT_INTERVAL,
        "temperature": 27.0,
        "supply": 1.8,
        **code_table(),
        "pulse_start_ui": start,
        "pulse_length_ui": length,
        "pulse": np.tile(pulse, 16),
        "sections_even": np.tile(identity, 16),
        "sections_odd": np.tile(identity if sections is None else np.ravel(sections), 16),
        "compression": np.zeros(16),
        "tap_positive": np.zeros(32) if tap is None else tap,
        "tap_negative": np.zeros(32) if tap is None else -np.asarray(tap),
        "dac_points": len(DAC_CODES),
        "dac_codes": DAC_CODES,
        **{f"dac_{slicer}": dac_curve(DAC_CODES) for slicer in ("de", "do", "ee", "eo")},
        "noise_even": np.zeros(16),
        "noise_odd": np.zeros(16),
        "jitter": 0.0,
        "clock_delay_even": clock_delay,
        "clock_delay_odd": clock_delay,
        "slicer_delay": 150e-12,
        "sampling_instant": instant,
        "word_edges": 17,
        "word_rise_delay": 700e-12,
        "word_fall_delay": 720e-12,
        "turn_on": 2e-9,
        "data_delay": np.full(16, 3 * UNIT_INTERVAL),
    }


def write(path, **options):
    parameters.write(path, point(**options))
    return path
