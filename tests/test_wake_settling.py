import re
from pathlib import Path

import pytest

from mesorx.spice import SimulationError, run

BENCH = Path(__file__).resolve().parent.parent / "benches" / "lane_wake.sp"


def stand_in(ctle_capacitance="20p", summer=True):
    text = BENCH.read_text()
    control = text[text.index(".control"):]
    summer_lines = [
        "vsummer summer 0 pwl(0 1.45 10n 1.45 10.01n 1.40)",
        "rsummer summer summerrc 1k",
        "csummer summerrc 0 10p",
        "vripple sume_p summerrc sin(0 0.02 800meg)",
    ] if summer else []
    return "\n".join([
        "lane_wake measurement against known settling",
        ".subckt lane clk_word",
        "vclock clk_word 0 pulse(0 1.8 11.3n 20p 20p 600p 1.25n)",
        "vslicer de_q 0 pwl(0 0 25n 0 25.1n 1.8)",
        "vctle ctle 0 pwl(0 1.0 10n 1.0 10.01n 1.2)",
        "rctle ctle ctlep 1k",
        f"cctle ctlep 0 {ctle_capacitance}",
        *summer_lines,
        ".ends",
        "xlane clk_word lane",
        ".tran 5p 300n 0 10p",
        control,
    ])


def figures(text):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", text)}


def test_settling_of_known_steps_under_ripple(tmp_path):
    result = figures(run(stand_in(), tmp_path, "wake", minutes=2))
    assert result["wake_clock_ns"] == pytest.approx(1.21, abs=0.02)
    assert result["wake_slicer_ns"] == pytest.approx(14.95, abs=0.02)
    # 20 ns from 0.2 V to 5 mV is 20 ln 40 = 73.8 ns, read to the end of a 1.25 ns cycle
    assert 72.5 < result["wake_ctle_ns"] < 75.2
    # 10 ns from 50 mV to 5 mV is 10 ln 10 = 23.0 ns, with 20 mV of ripple at the clock rate
    assert 21.7 < result["wake_summer_ns"] < 24.4


def test_settling_past_the_run_is_not_printed(tmp_path):
    text = run(stand_in(ctle_capacitance="100p"), tmp_path, "wake", minutes=2)
    assert "ctle not settled within the run" in text
    assert "wake_ctle_ns" not in figures(text)
    assert "wake_summer_ns" in figures(text)


def test_missing_output_fails(tmp_path):
    with pytest.raises(SimulationError):
        run(stand_in(summer=False), tmp_path, "wake", minutes=2)
