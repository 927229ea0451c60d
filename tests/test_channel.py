import subprocess

import numpy as np
import pytest

from mesorx.channel import NYQUIST, NYQUIST_LOSS_DB, Stripline, differential_spice

UNIT_INTERVAL = 625e-12
EDGE = 50e-12
START = 1e-9
POINTS = 2000


@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    folder = tmp_path_factory.mktemp("channel")
    (folder / "channel.spice").write_text(differential_spice(Stripline()))
    (folder / "check.sp").write_text(f"""channel pulse and loss
.include channel.spice
vsource source 0 dc 0 ac 1 pulse(0 1 {START} {EDGE} {EDGE} {UNIT_INTERVAL - EDGE} 1)
rsource source near 50
xline near far stripline
rload far 0 50
.control
set num_threads=1
ac lin {POINTS} 10meg 20g
wrdata ac.txt v(far)
reset
tran 1p 40n 0 2p
wrdata tran.txt v(far)
.endc
.end
""")
    done = subprocess.run(["ngspice", "-b", "check.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout[-2000:]
    ac = np.loadtxt(folder / "ac.txt")
    tran = np.loadtxt(folder / "tran.txt")
    return ac[:, 0], 2 * (ac[:, 1] + 1j * ac[:, 2]), tran[:, 0], tran[:, 1]


def test_ladder_is_down_by_the_nyquist_loss():
    model = Stripline()
    assert -20 * np.log10(abs(model.s21([NYQUIST])[0])) == pytest.approx(NYQUIST_LOSS_DB, abs=0.02)


def test_netlist_has_the_model_s21(simulated):
    frequency, s21, _, _ = simulated
    model = Stripline().s21(frequency)
    band = frequency < 5e9
    assert np.max(np.abs(20 * np.log10(np.abs(s21[band]) / np.abs(model[band])))) < 0.05
    nyquist = np.argmin(np.abs(frequency - NYQUIST))
    assert -20 * np.log10(abs(s21[nyquist])) == pytest.approx(NYQUIST_LOSS_DB, abs=0.1)


def test_pulse_response_matches_fft_of_s21(simulated):
    frequency, s21, time, response = simulated
    step = frequency[1] - frequency[0]
    grid = np.concatenate([[0.0], frequency])
    dc = Stripline().s21(np.array([1.0]))[0]
    transfer = np.concatenate([[dc], s21]) / 2

    # trapezoidal 1 V pulse of one unit interval, centred at START + UI/2
    centre = START + EDGE / 2 + (UNIT_INTERVAL - EDGE) / 2 + EDGE / 2
    pulse = UNIT_INTERVAL * np.sinc(grid * UNIT_INTERVAL) * np.sinc(grid * EDGE) * np.exp(-2j * np.pi * grid * centre)
    spectrum = transfer * pulse
    samples = 2 * (POINTS + 1)
    expected = np.fft.irfft(spectrum, samples) * samples * step
    expected_time = np.arange(samples) / (samples * step)

    reference = np.interp(time, expected_time, expected)
    peak = np.max(response)
    assert peak > 0.1
    assert np.max(np.abs(response - reference)) < 0.02 * peak
    assert time[np.argmax(response)] == pytest.approx(expected_time[np.argmax(expected)], abs=10e-12)
