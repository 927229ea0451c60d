import argparse
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import measure, parameters, rational
from .channel import DELAY, END_CAPACITANCE, IMPEDANCE, LADDER_DELAY, Stripline
from .common import CLOCK_PERIOD, GEARBOX_CLOCK, UNIT_INTERVAL, ctle_banks
from .lane_parts import deser_loads, lane_elements, lane_part
from .slicer_dac import thresholds
from .spice import SimulationError, read_wrdata, run

ROOT = Path(__file__).resolve().parent.parent
SAMPLES = 32
STEP = UNIT_INTERVAL / SAMPLES
CODES = range(16)
DAC_CODES = [-63, -56, -48, -40, -32, -24, -16, -8, 0, 8, 16, 24, 32, 40, 48, 56, 63]
BOLTZMANN = 1.380649e-23

# bench transmitter and bench clock, as in the lane bench
TRANSMITTER_SWING = 0.4
CLOCK_LOW, CLOCK_HIGH, CLOCK_EDGE = 0.7, 1.1, 50e-12

AC_START, AC_STOP, AC_PER_DECADE, NOISE_PER_DECADE = 10e6, 20e9, 15, 8
PULSE_WINDOW_UI = 256
PULSE_FLOOR = 2e-3
PULSE_LEAD_UI = 2

LONG_RUN = 0.355
COMPRESSION_CODES = [15, 0]
COMPRESSION_SETTLE, COMPRESSION_RUN = 1.0e-9, 3.0e-9
TAP_CODE = 8

CLOCK_PHASE = 0.5e-9
PD_FALL = 0.4e-9
PD_EDGE = 100e-12
SLICER_INPUT = 0.05
CLOCK_SKIP = 3e-9

# The slicers' effective sampling instant after their clock's crossing of half the supply
# follows the slicer delay. A line through the instants measured at the trained error codes at
# tt, ss and ff (slicer manual, Effective sampling instant) misses each by under 0.1 ps.
INSTANT_SLOPE = 0.516
INSTANT_OFFSET = -46.0e-12

# The AC deck keeps the default solver, because its noise analyses print no figure under KLU.
KLU_NOTE = "* KLU gave the default solver's outputs to within 10 nV at tt, ss and ff"
OPERATING_KLU_NOTE = ("* KLU gave the default solver's node voltages to within 60 uV at tt, ss and ff, except the error"
                      " slicers' latches, which no control holds. At tt KLU settled them at a rail and the default solver"
                      " at their balance point, and the tap, long-run and AC decks seeded from either moved by under 0.2 uV.")

WAKE_INPUT = 0.05
WAKE_STOP = 300e-9
WAKE_TOLERANCE = 5e-3
WAKE_COMMON_TOLERANCE = 50e-3
WAKE_FINAL = 5e-9
WAKE_MARGIN = 20e-9

BANKS = [f"{bank}{i}" for bank, width in (("rs", 4), ("cs", 2), ("rd", 2), ("peak", 2)) for i in range(width)]
TAPS = [f"tap{i}" for i in range(6)]
TRIMS = [f"trim_{slicer}{i}" for slicer in ("de", "do", "ee", "eo") for i in range(7)]


def point_header(header, folder, temperature, vdd):
    """The corner's header with its temperature and supply replaced.

    A second .temp and .param vdd after the header's own override them in ngspice, which each
    run confirms from the temperature it reports.
    """
    path = Path(folder) / "point.spice"
    path.write_text(Path(header).read_text() + f"\n* characterisation point\n.temp {temperature:g}\n.param vdd={vdd:g}\n")
    return path


def simulate(deck, folder, name, temperature, minutes=20):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    log = run(deck, folder, name, minutes)
    reported = [float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", log)]
    if not reported or any(abs(value - temperature) > 1e-6 for value in reported):
        raise SimulationError(f"{name} ran at {sorted(set(reported))} C, not {temperature:g} C")
    return log


def printed(log, name):
    found = re.findall(rf"^{name}\s*=\s*(\S+)", log, re.M)
    if not found:
        raise SimulationError(f"the run printed no {name}")
    return float(found[-1])


def levels(code=TAP_CODE, tap=0, tap_sign=0):
    banks = ctle_banks(code)
    result = {}
    for bank, width in (("rs", 4), ("cs", 2), ("rd", 2), ("peak", 2)):
        result |= {f"{bank}{i}": (banks[bank] >> i) & 1 for i in range(width)}
    result |= {f"tap{i}": (tap >> i) & 1 for i in range(5)}
    result["tap5"] = tap_sign
    result |= {name: 0 for name in TRIMS}
    return result


def sources(names, values):
    return [f"vc_{name} {name} 0 {'{vdd}' if values[name] else 0}" for name in names]


def pwl_sources(schedule, names, start_levels):
    """PWL control sources that step at the given times: schedule is [(time, levels)]."""
    lines = []
    for name in names:
        points = [(0.0, start_levels[name])]
        for when, values in schedule:
            if values[name] != points[-1][1]:
                points += [(when - 10e-12, points[-1][1]), (when + 10e-12, values[name])]
        text = " ".join(f"{when:.6e} {'{vdd}' if level else 0}" for when, level in points)
        lines.append(f"vc_{name} {name} 0 pwl({text})")
    return lines


def header_lines(title, point, netlist, extra=()):
    return [title, f".include {point}", f".include {netlist}", f".include {ROOT / 'spice' / 'ctle.spice'}", *extra,
            "vdda vdda 0 {vdd}", "vddd vddd 0 {vdd}"]


FRONT_PORTS = ["rxp", "rxn", "ck0", "ck180", "pd", "charge", *BANKS, *TAPS, *TRIMS, "vdda", "vddd", "vss"]


def front_sources(latch, drive=True):
    """The pad drive, held controls and the front, with the data slicers' latches forced to latch by .ic."""
    return [
        *(["* pad drive, a floating source behind 50 ohm a side, so that the termination sets the common mode",
           f"rdrivep rxp drivep {IMPEDANCE:g}", f"rdriven driven rxn {IMPEDANCE:g}"] if drive else []),
        "* slicers held in reset, their latches holding a one, which drives each summer's tap",
        "vck0 ck0 0 0",
        "vck180 ck180 0 0",
        "vpd pd 0 0",
        "vcharge charge 0 0",
        "xfront " + " ".join(FRONT_PORTS[:-1]) + " 0 front",
        f".ic v(xfront.de_q)={latch:g} v(xfront.de_qb)=0 v(xfront.do_q)={latch:g} v(xfront.do_qb)=0",
    ]


def operating_point_deck(point, netlist, vdd):
    """The front's operating point with the data slicers' latches at one.

    An operating point with .nodeset alone settles the latches at their balance point, so the
    point is taken as the start of a transient, where .ic holds them.
    """
    lines = header_lines("mesorx model characterisation, operating point of the front", point, netlist,
                         [lane_part("front", ["pad", "ctle", "summers", "slicers", "bias"], FRONT_PORTS)])
    lines += [*front_sources(vdd), "vdrive drivep driven 0", *sources(BANKS + TAPS + TRIMS, levels(TAP_CODE)),
              OPERATING_KLU_NOTE, ".control", "set num_threads=1", "option klu", "set filetype=ascii", "tran 1p 2p",
              "write operating.raw",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def nodesets(folder):
    """.nodeset lines from the first point of operating.raw, which make each later operating point
    converge from it in a few iterations instead of by gmin stepping."""
    path = Path(folder) / "operating.raw"
    if not path.is_file():
        raise SimulationError(f"{path} is missing")
    text = path.read_text()
    names = re.findall(r"^\t\d+\tv\((\S+)\)\tvoltage$", text, re.M)
    values = text.split("Values:", 1)[1].split()
    if not names or len(values) < len(names) + 3:
        raise SimulationError(f"{path} holds no operating point")
    count = int(re.search(r"No\. Variables: (\d+)", text).group(1))
    first = [float(value) for value in values[2:1 + count]]
    variables = re.findall(r"^\t\d+\t(\S+)\t\S+$", text, re.M)[1:]
    pairs = [(name[2:-1], value) for name, value in zip(variables, first) if name.startswith("v(") and "#" not in name]
    return [".nodeset " + " ".join(f"v({name})={value:.9g}" for name, value in pairs[index:index + 20])
            for index in range(0, len(pairs), 20)]


def ac_deck(point, netlist, nodeset):
    lines = header_lines("mesorx model characterisation, pad to summers in ac and noise", point, netlist,
                         [lane_part("front", ["pad", "ctle", "summers", "slicers", "bias"], FRONT_PORTS)])
    lines += [
        "* pad source, 50 ohm a side, coupled so that the termination keeps its own common mode",
        "vtxp txp 0 dc 0 ac 0.5",
        "vtxn txn 0 dc 0 ac -0.5",
        f"rtxp txp chp {IMPEDANCE:g}",
        f"rtxn txn chn {IMPEDANCE:g}",
        "ccouplep chp rxp 10n",
        "ccouplen chn rxn 10n",
        "* slicers held in reset, their clocks low",
        "vck0 ck0 0 0",
        "vck180 ck180 0 0",
        "vpd pd 0 0",
        "vcharge charge 0 0",
        *sources(BANKS + TAPS + TRIMS, levels(TAP_CODE)),
        "xfront " + " ".join(FRONT_PORTS[:-1]) + " 0 front",
        *nodeset,
        ".control",
        "set num_threads=1",
        "op",
        "let supply_now = v(vdda)",
        "let summer_common = (v(xfront.sume_p) + v(xfront.sume_n) + v(xfront.sumo_p) + v(xfront.sumo_n)) / 4",
        'echo "point_supply = $&supply_now"',
        'echo "summer_common_mode = $&summer_common"',
        'set supply = "$&supply_now"',
    ]
    for code in CODES:
        values = levels(code)
        lines += [f"alter vc_{name} dc = {'$supply' if values[name] else 0}" for name in BANKS]
        lines += [
            f"ac dec {AC_PER_DECADE} {AC_START:g} {AC_STOP:g}",
            f"wrdata ac{code:02d}.txt v(xfront.sume_p,xfront.sume_n)/v(rxp,rxn) v(xfront.sumo_p,xfront.sumo_n)/v(rxp,rxn)"
            f" v(rxp,rxn)/(v(txp,chp)/{IMPEDANCE:g})",
        ]
        lines += [
            f"noise v(xfront.sume_p,xfront.sume_n) vtxp dec {NOISE_PER_DECADE} {AC_START:g} {AC_STOP:g}",
            "setplot",
            f'echo "noise_c{code:02d} = $&onoise_total"',
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def analyse_ac(folder, log):
    frequency, even, odd, impedance = None, [], [], []
    for code in CODES:
        path = Path(folder) / f"ac{code:02d}.txt"
        if not path.is_file():
            raise SimulationError(f"{path} is missing")
        table = np.loadtxt(path)
        if table.ndim != 2 or table.shape[1] != 9 or not np.all(np.isfinite(table)):
            raise SimulationError(f"{path} is not three complex responses")
        frequency = table[:, 0]
        even.append(table[:, 1] + 1j * table[:, 2])
        odd.append(table[:, 4] + 1j * table[:, 5])
        impedance.append(table[:, 7] + 1j * table[:, 8])
    noise = [printed(log, f"noise_c{code:02d}") for code in CODES]
    return {"frequency": frequency, "even": even, "odd": odd, "impedance": impedance, "noise": noise,
            "summer_common_mode": printed(log, "summer_common_mode"), "supply": printed(log, "point_supply")}


def boost_db(frequency, response, at=800e6):
    """Gain at the given frequency over the gain at the lowest frequency of the run, in dB, with
    the magnitude interpolated on a logarithmic frequency axis."""
    frequency, magnitude = np.asarray(frequency, float), np.abs(np.asarray(response))
    if frequency.size < 2 or frequency.size != magnitude.size or np.any(np.diff(frequency) <= 0) \
            or not frequency[0] < at <= frequency[-1] or np.any(magnitude <= 0) or not np.all(np.isfinite(magnitude)):
        raise measure.MeasurementError("a boost needs a rising frequency axis that spans the frequency, and a finite response")
    level = np.interp(np.log(at), np.log(frequency), 20 * np.log10(magnitude))
    return float(level - 20 * np.log10(magnitude[0]))


def pulse_responses(frequency, impedances, stripline=None):
    """The differential pad voltage for one +1 symbol, at SAMPLES a unit interval from its start.

    Each side is the bench transmitter (TRANSMITTER_SWING open-circuit behind IMPEDANCE, with
    END_CAPACITANCE at its pad and linear edges of CLOCK_EDGE) driving the stripline's ladder and
    delay line into half of the measured differential pad impedance. The transmitter's coupling
    capacitors are left out, because their time constant is over a microsecond.
    """
    stripline = stripline or Stripline()
    count = PULSE_WINDOW_UI * SAMPLES
    grid = np.fft.rfftfreq(count, STEP)
    grid[0] = grid[1] * 1e-3
    ladders, _ = stripline.abcd(grid)
    theta = 2 * np.pi * grid * (DELAY - LADDER_DELAY)
    line = np.array([[np.cos(theta), 1j * IMPEDANCE * np.sin(theta)], [1j * np.sin(theta) / IMPEDANCE, np.cos(theta)]])
    shunt = 1j * 2 * np.pi * grid * END_CAPACITANCE
    spectrum = 2 * TRANSMITTER_SWING * UNIT_INTERVAL * np.sinc(grid * UNIT_INTERVAL) * np.sinc(grid * CLOCK_EDGE) \
        * np.exp(-1j * np.pi * grid * UNIT_INTERVAL)
    responses = []
    for impedance in impedances:
        admittance = 2 / np.asarray(impedance)
        load = np.interp(grid, frequency, admittance.real) + 1j * np.interp(grid, frequency, admittance.imag / frequency) * grid
        total = np.einsum("ijn,jkn->ikn", np.array([[np.ones_like(shunt), 0 * shunt], [shunt, np.ones_like(shunt)]]),
                          np.einsum("nij,jkn->ikn", ladders, line))
        a, b, c, d = total[0, 0], total[0, 1], total[1, 0], total[1, 1]
        transfer = 1 / (a + b * load + IMPEDANCE * (c + d * load))
        responses.append(np.fft.irfft(transfer * spectrum, count) / STEP)
    return np.array(responses)


def fir_window(responses):
    """The whole unit intervals that hold every response above PULSE_FLOOR of its peak."""
    peak = np.max(np.abs(responses))
    above = np.nonzero(np.max(np.abs(responses), axis=0) > PULSE_FLOOR * peak)[0]
    start = max(0, above[0] // SAMPLES - PULSE_LEAD_UI)
    stop = above[-1] // SAMPLES + 1
    if stop >= PULSE_WINDOW_UI - 1:
        raise SimulationError("the pulse response does not die away within its window")
    return start, stop - start


def tap_deck(point, netlist, vdd, nodeset):
    """The summers' outputs with no input, at every tap code of both signs, as a DC sweep.

    The sweep's voltage is the tap code, which behavioural sources turn into the five magnitude
    bits, so that each code's operating point starts from the last one's.
    """
    held = [name for name in BANKS + TAPS + TRIMS if name not in TAPS[:5]]
    bits = [f"btap{i} tap{i} 0 v = {vdd:g} * (floor((v(code) + 0.5) / {2 ** i}) - 2 * floor((v(code) + 0.5) / {2 ** (i + 1)}))"
            for i in range(5)]
    lines = header_lines("mesorx model characterisation, tap weights", point, netlist,
                         [lane_part("front", ["pad", "ctle", "summers", "slicers", "bias"], FRONT_PORTS)])
    lines += [*front_sources(vdd), "vdrive drivep driven 0", *sources(held, levels(TAP_CODE)), "vcode code 0 0", *bits, *nodeset,
              KLU_NOTE, ".control", "set num_threads=1", "option klu"]
    for sign in (0, 1):
        lines += [f"alter vc_tap5 dc = {vdd * sign:g}", "dc vcode 0 31 1",
                  f"wrdata taps{sign}.txt v(xfront.sume_p,xfront.sume_n) v(xfront.sumo_p,xfront.sumo_n) v(xfront.de_q) v(xfront.do_q)"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def analyse_taps(folder, vdd, polarity):
    """Each tap code's weight, the change of each summer's output from code 0 of the same sign
    with the previous decision a one, as the mean of both summers."""
    weights = {}
    for sign in (0, 1):
        path = Path(folder) / f"taps{sign}.txt"
        if not path.is_file():
            raise SimulationError(f"{path} is missing")
        table = np.loadtxt(path, ndmin=2)
        if table.shape != (32, 8) or not np.all(np.isfinite(table)) or np.any(np.abs(table[:, 0] - np.arange(32)) > 1e-6):
            raise SimulationError(f"{path} is not the 32 tap codes")
        if np.min(table[:, [5, 7]]) < 0.7 * vdd:
            raise SimulationError("a data slicer's latch let go of its one during the tap run")
        outputs = table[:, [1, 3]]
        weights[sign] = polarity * np.mean(outputs - outputs[0], axis=1)
    return weights


def long_run_schedule():
    """Control steps [(time, levels)] and pad levels [(time, level)] of the long-run run, the
    windows of the compression fits, and its stop time. The first code starts from a settled
    long run at the operating point."""
    steps, pad, windows = [], [(0.0, -LONG_RUN)], []
    now = 0.0
    for index, code in enumerate(COMPRESSION_CODES):
        steps.append((now, levels(code)))
        start = now
        now += COMPRESSION_SETTLE if index else COMPRESSION_SETTLE / 2
        for level in (LONG_RUN, -LONG_RUN):
            pad.append((now, level))
            now += COMPRESSION_RUN
        windows.append((code, start + (COMPRESSION_SETTLE / 2 if index else 0.0), now))
    return steps, pad, windows, now


def step_shape(pulse):
    """The channel's normalised step response from one pulse response, from its first sample above 1 %."""
    cumulative = np.cumsum(np.reshape(pulse, (-1, SAMPLES)), axis=0).ravel()
    cumulative = cumulative / cumulative[-1]
    first = int(np.nonzero(cumulative > 0.01)[0][0])
    return cumulative[first:]


def long_run_drive(pad, shape, stop):
    """PWL points of the floating source that gives the pad's long runs, each joined by the channel's step."""
    times = np.arange(0.0, stop, STEP)
    level = np.full(times.size, pad[0][1])
    previous = pad[0][1]
    for when, value in pad[1:]:
        index = np.searchsorted(times, when)
        rise = np.interp(np.arange(times.size - index), np.arange(shape.size), shape, right=1.0)
        level[index:] += (value - previous) * rise
        previous = value
    keep = np.concatenate([[True], np.abs(np.diff(level, 2)) > 1e-5, [True]])
    return ", ".join(f"{when:.6e}, {2 * value:.6g}" for when, value in zip(times[keep], level[keep]))


def long_run_deck(point, netlist, vdd, nodeset, shape):
    steps, pad, _, stop = long_run_schedule()
    lines = header_lines("mesorx model characterisation, long runs at the pad", point, netlist,
                         [lane_part("front", ["pad", "ctle", "summers", "slicers", "bias"], FRONT_PORTS)])
    lines += [
        *front_sources(vdd),
        "* a behavioural source, because a pwl voltage source sets a breakpoint at every point and doubles the run's time",
        f"bdrive drivep driven v = pwl(time, {long_run_drive(pad, shape, stop)})",
        *pwl_sources(steps, BANKS + TAPS + TRIMS, steps[0][1]),
        *nodeset,
        f".tran 2p {stop:.6e} 0 10p",
        KLU_NOTE,
        ".control",
        "set num_threads=1",
        "option klu",
        "run",
        "wrdata runs.txt v(rxp,rxn) v(xfront.sume_p,xfront.sume_n) v(xfront.sumo_p,xfront.sumo_n)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def resample(time, wave, start, stop):
    grid = np.arange(start, stop, STEP)
    return grid, np.interp(grid, time, wave)


def compression_fit(linear, measured):
    """The c of tanh(c x) / c that best maps the linear prediction onto the measured output."""
    from scipy.optimize import minimize_scalar
    linear, measured = np.asarray(linear, float), np.asarray(measured, float)
    if linear.size != measured.size or linear.size == 0:
        raise measure.MeasurementError("a compression fit needs one measured value for each linear one")
    scale = np.max(np.abs(linear))
    if scale <= 0:
        raise measure.MeasurementError("a compression fit needs a signal")

    def error(c):
        model = linear if c == 0 else np.tanh(c * linear) / c
        return np.mean((model - measured) ** 2)

    result = minimize_scalar(error, bounds=(0.0, 5.0 / scale), method="bounded", options={"xatol": 1e-6 / scale})
    best = 0.0 if error(0.0) <= result.fun else float(result.x)
    return best, float(np.sqrt(error(best)))


def analyse_long_runs(folder, sections):
    """The compression coefficient at each code of the long-run run, and the rms error of its fit."""
    names = ["pad", "even", "odd"]
    waves = read_wrdata(Path(folder) / "runs.txt", names)
    time = waves["pad"][0]
    grid, pad = resample(time, waves["pad"][1], 0.0, time[-1])
    _, _, windows, _ = long_run_schedule()
    result = {}
    for code, start, stop in windows:
        inside = (grid >= start) & (grid < stop)
        # the linear path starts from the settled long run of the operating point
        settled = np.concatenate([np.full(4096, pad[0]), pad])
        linear = [rational.run_sections(sections[half][code], settled)[4096:] for half in ("even", "odd")]
        measured = [np.interp(grid, time, waves[half][1]) for half in ("even", "odd")]
        result[code] = compression_fit(np.concatenate([value[inside] for value in linear]),
                                       np.concatenate([value[inside] for value in measured]))
    return result


CLOCKED_PORTS = ["ckp", "ckn", "pd", "rst", "sume_p", "sume_n", "sumo_p", "sumo_n", *TRIMS, "clk_word", "vdda", "vddd", "vddc", "vss"]


def clock_stop_time():
    return PD_FALL + 20 * CLOCK_PERIOD


def slicer_input(first_toggle, stop, common, polarity):
    points, level, when = [(0.0, polarity)], polarity, first_toggle
    while when < stop:
        points += [(when - CLOCK_EDGE / 2, level), (when + CLOCK_EDGE / 2, -level)]
        level = -level
        when += CLOCK_PERIOD
    positive = " ".join(f"{t:.6e} {common + side * SLICER_INPUT / 2:.6g}" for t, side in points)
    negative = " ".join(f"{t:.6e} {common - side * SLICER_INPUT / 2:.6g}" for t, side in points)
    return positive, negative


def clock_deck(point, netlist, common):
    stop = clock_stop_time()
    even = slicer_input(CLOCK_PHASE + CLOCK_PERIOD / 2, stop, common, 1)
    odd = slicer_input(CLOCK_PHASE + CLOCK_PERIOD, stop, common, 1)
    lines = header_lines("mesorx model characterisation, clock path and word clock release", point, netlist,
                         [lane_part("clocked", ["slicers", "deser", "clock", "bias"], CLOCKED_PORTS, deser_loads(netlist))])
    lines += [
        "vddc vddc 0 {vdd}",
        "* bench clock, 800 MHz through 50 ohm a side",
        f"vckp ckp_open 0 pulse({CLOCK_LOW:g} {CLOCK_HIGH:g} {CLOCK_PHASE:.6e} {CLOCK_EDGE:g} {CLOCK_EDGE:g}"
        f" {CLOCK_PERIOD / 2 - CLOCK_EDGE:.6e} {CLOCK_PERIOD:.6e})",
        f"vckn ckn_open 0 pulse({CLOCK_HIGH:g} {CLOCK_LOW:g} {CLOCK_PHASE:.6e} {CLOCK_EDGE:g} {CLOCK_EDGE:g}"
        f" {CLOCK_PERIOD / 2 - CLOCK_EDGE:.6e} {CLOCK_PERIOD:.6e})",
        f"rckp ckp_open ckp {IMPEDANCE:g}",
        f"rckn ckn_open ckn {IMPEDANCE:g}",
        f"vpd pd 0 pwl(0 {{vdd}} {PD_FALL - PD_EDGE / 2:.6e} {{vdd}} {PD_FALL + PD_EDGE / 2:.6e} 0)",
        "vrst rst 0 0",
        "* slicer inputs at the summers' common mode, each half's sign changing between its own samples",
        f"vsep sume_p 0 pwl({even[0]})",
        f"vsen sume_n 0 pwl({even[1]})",
        f"vsop sumo_p 0 pwl({odd[0]})",
        f"vson sumo_n 0 pwl({odd[1]})",
        *sources(TRIMS, {name: 0 for name in TRIMS}),
        "xclocked " + " ".join(CLOCKED_PORTS[:-1]) + " 0 clocked",
        f"cgear_clk_word clk_word 0 {GEARBOX_CLOCK:g}",
        f".tran 5p {stop:.6e} 0 20p",
        ".control",
        "set num_threads=1",
        "* KLU gave the default solver's figures to well under 1 fs at tt, ss and ff, at about two thirds of its time",
        "option klu",
        "run",
        "wrdata clock.txt v(xclocked.ck0) v(xclocked.ck180) v(xclocked.de_q) v(xclocked.do_q) v(clk_word)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def edge_delays(edges, starts):
    """For each edge start, the delay to the first edge after it, within one clock period."""
    delays = []
    for start in starts:
        later = edges[(edges > start) & (edges < start + CLOCK_PERIOD)]
        if later.size:
            delays.append(later[0] - start)
    if not delays:
        raise measure.MeasurementError("no edge follows its clock edge within a period")
    return np.array(delays)


def analyse_clock(folder, vdd):
    names = ["ck0", "ck180", "de_q", "do_q", "clk_word"]
    waves = read_wrdata(Path(folder) / "clock.txt", names)
    time = waves["ck0"][0]
    value = {name: waves[name][1] for name in names}
    half = vdd / 2
    starts = CLOCK_PHASE + CLOCK_PERIOD * np.arange(int((time[-1] - CLOCK_PHASE) / CLOCK_PERIOD) + 1)
    steady = starts[starts > CLOCK_SKIP]
    ck0 = measure.crossings(time, value["ck0"], half)
    ck180 = measure.crossings(time, value["ck180"], half)
    even_delay = float(np.median(edge_delays(ck0, steady)))
    odd_delay = float(np.median(edge_delays(ck180, steady + CLOCK_PERIOD / 2)))

    # latch output after each sample, and its polarity against the input sign
    slicer = []
    signs = []
    for wave, clock_edges, first_toggle in ((value["de_q"], ck0, CLOCK_PHASE + CLOCK_PERIOD / 2),
                                            (value["do_q"], ck180, CLOCK_PHASE + CLOCK_PERIOD)):
        changes = np.sort(np.concatenate([measure.crossings(time, wave, half), measure.crossings(time, wave, half, rising=False)]))
        edges = clock_edges[clock_edges > CLOCK_SKIP]
        slicer += list(edge_delays(changes, edges))
        for edge in edges[:-1]:
            toggles = int(np.count_nonzero((first_toggle + CLOCK_PERIOD * np.arange(64)) < edge))
            sign = 1 if toggles % 2 == 0 else -1
            after = np.interp(edge + CLOCK_PERIOD / 2, time, wave)
            signs.append(sign * (1 if after > half else -1))
    if abs(np.mean(signs)) < 0.9:
        raise SimulationError("the slicers' outputs do not follow the sign of their inputs")
    polarity = int(np.sign(np.mean(signs)))

    # first word clock edges after pd falls
    rises = measure.crossings(time, value["clk_word"], half)
    falls = measure.crossings(time, value["clk_word"], half, rising=False)
    rises, falls = rises[rises > PD_FALL], falls[falls > PD_FALL]
    if rises.size == 0 or falls[falls > rises[0]].size == 0:
        raise SimulationError("clk_word gives no whole pulse after pd falls")
    rise, fall = rises[0], falls[falls > rises[0]][0]
    launch = int(np.floor((rise - CLOCK_PHASE) / CLOCK_PERIOD))
    finish = int(np.floor((fall - CLOCK_PHASE) / CLOCK_PERIOD))
    if finish - launch != 2:
        raise SimulationError(f"clk_word falls {finish - launch} bench clock edges after it rises, not 2")
    first_after_pd = int(np.ceil((PD_FALL - CLOCK_PHASE) / CLOCK_PERIOD))
    rise_times = measure.crossings(time, value["ck0"], 0.2 * vdd)
    top_times = measure.crossings(time, value["ck0"], 0.8 * vdd)
    rise_times = rise_times[rise_times > CLOCK_SKIP]
    rise_time = float(np.median(edge_delays(top_times, rise_times)))
    return {
        "clock_delay_even": even_delay,
        "clock_delay_odd": odd_delay,
        "slicer_delay": float(np.median(slicer)),
        "polarity": polarity,
        "word_edges": launch - first_after_pd + 1,
        "word_rise_delay": float(rise - (CLOCK_PHASE + launch * CLOCK_PERIOD)),
        "word_fall_delay": float(fall - (CLOCK_PHASE + finish * CLOCK_PERIOD)),
        "word_first": float(rise - PD_FALL),
        "clock_slew": 0.6 * vdd / rise_time,
    }


def sampling_instant(slicer_delay):
    """The slicers' effective sampling instant after their clock's crossing of half the supply,
    from the slicer delay measured at the same point."""
    instant = INSTANT_OFFSET + INSTANT_SLOPE * slicer_delay
    if not np.isfinite(slicer_delay) or not 0 <= instant < slicer_delay < CLOCK_PERIOD / 2:
        raise measure.MeasurementError(f"a slicer delay of {slicer_delay * 1e12:.4g} ps gives no sampling instant")
    return float(instant)


WAKE_PORTS = ["rxp", "rxn", "pd", "charge", *BANKS, *TAPS, "do_q", "do_qb", "de_q", "de_qb", "vdda", "vss"]


def wake_deck(point, netlist):
    lines = header_lines("mesorx model characterisation, bias, ctle and summers waking from pd", point, netlist,
                         [lane_part("waking", ["pad", "ctle", "summers", "bias"], WAKE_PORTS)])
    lines += [
        "* a steady input at the pads from a floating source behind 50 ohm a side",
        f"rdrivep rxp drivep {IMPEDANCE:g}",
        f"vdrive drivep driven {2 * WAKE_INPUT:g}",
        f"rdriven driven rxn {IMPEDANCE:g}",
        f"vpd pd 0 pwl(0 {{vdd}} {PD_FALL - PD_EDGE / 2:.6e} {{vdd}} {PD_FALL + PD_EDGE / 2:.6e} 0)",
        "vcharge charge 0 0",
        "* the data slicers that drive the taps are left out, their latches held at one",
        "vdoq do_q 0 {vdd}",
        "vdoqb do_qb 0 0",
        "vdeq de_q 0 {vdd}",
        "vdeqb de_qb 0 0",
        *sources(BANKS + TAPS, levels(TAP_CODE)),
        "xwaking " + " ".join(WAKE_PORTS[:-1]) + " 0 waking",
        f".tran 10p {WAKE_STOP:.6e} 0 50p",
        KLU_NOTE,
        ".control",
        "set num_threads=1",
        "option klu",
        "run",
        "wrdata wake.txt v(xwaking.sume_p) v(xwaking.sume_n) v(xwaking.sumo_p) v(xwaking.sumo_n)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def settling_time(time, wave, tolerance, final_window):
    """The last time wave lies outside tolerance of its mean over the final window."""
    final = np.mean(wave[time >= time[-1] - final_window])
    outside = np.nonzero(np.abs(wave - final) > tolerance)[0]
    return float(time[outside[-1] + 1]) if outside.size else float(time[0])


def analyse_wake(folder):
    """Time from pd falling until both summers' differential outputs lie within WAKE_TOLERANCE of
    their final values and their common modes within WAKE_COMMON_TOLERANCE."""
    names = ["sume_p", "sume_n", "sumo_p", "sumo_n"]
    waves = read_wrdata(Path(folder) / "wake.txt", names)
    time = waves["sume_p"][0]
    settle = 0.0
    for summer in ("sume", "sumo"):
        positive, negative = waves[f"{summer}_p"][1], waves[f"{summer}_n"][1]
        settle = max(settle, settling_time(time, positive - negative, WAKE_TOLERANCE, WAKE_FINAL),
                     settling_time(time, (positive + negative) / 2, WAKE_COMMON_TOLERANCE, WAKE_FINAL))
    if settle > WAKE_STOP - WAKE_MARGIN:
        raise SimulationError(f"the summers are not settled {(WAKE_STOP - WAKE_MARGIN - PD_FALL) * 1e9:.0f} ns after wake")
    return settle - PD_FALL


def spice_value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumk]?)", text.lower())
    if not match:
        raise SimulationError(f"{text!r} is not a SPICE value")
    return float(match.group(1)) * {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}[match.group(2)]


def clock_jitter(temperature, slew):
    """An estimate, the kT/C noise of the lane's ck0 wire divided by the ck0 edge's slew.

    The clock path's noise cannot come from a .noise run, because its stages switch, so only
    the last node's sampled noise is counted, which makes this a lower bound.
    """
    capacitance = spice_value(lane_elements()["cck0"].split()[3])
    return float(np.sqrt(BOLTZMANN * (temperature + 273.15) / capacitance) / slew)


def peak_time(wave):
    index = int(np.argmax(wave))
    if 0 < index < wave.size - 1:
        left, centre, right = wave[index - 1:index + 2]
        index += 0.5 * (left - right) / (left - 2 * centre + right)
    return index * STEP


def characterise(header, netlist, folder, temperature, vdd):
    """Every model parameter at one temperature and supply of the corner, as parameters.write takes them."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    point = point_header(header, folder, temperature, vdd)
    simulate(operating_point_deck(point, netlist, vdd), folder / "operating", "operating", temperature)
    nodeset = nodesets(folder / "operating")
    with ThreadPoolExecutor(max_workers=2) as pool:
        ac_run = pool.submit(simulate, ac_deck(point, netlist, nodeset), folder / "ac", "ac", temperature)
        wake_run = pool.submit(simulate, wake_deck(point, netlist), folder / "wake", "wake", temperature)
        tap_run = pool.submit(simulate, tap_deck(point, netlist, vdd, nodeset), folder / "taps", "taps", temperature)
        (folder / "dac").mkdir(exist_ok=True)
        dac_run = pool.submit(thresholds, point, netlist, folder / "dac", vdd, DAC_CODES)
        ac = analyse_ac(folder / "ac", ac_run.result())
        if abs(ac["supply"] - vdd) > 1e-9:
            raise SimulationError(f"the runs took a supply of {ac['supply']:g} V, not {vdd:g} V")
        pulses = pulse_responses(ac["frequency"], ac["impedance"])
        clock_run = pool.submit(simulate, clock_deck(point, netlist, ac["summer_common_mode"]), folder / "clock", "clock",
                                temperature)
        long_run = pool.submit(simulate, long_run_deck(point, netlist, vdd, nodeset, step_shape(pulses[TAP_CODE])),
                               folder / "runs", "runs", temperature)
        fits = {half: [rational.fit(ac["frequency"], response) for response in ac[half]] for half in ("even", "odd")}
        sections = {half: [rational.discretise(item.rational, STEP) for item in fits[half]] for half in fits}
        start, length = fir_window(pulses)
        wake_run.result()
        turn_on = analyse_wake(folder / "wake")
        clock_run.result()
        clock = analyse_clock(folder / "clock", vdd)
        tap_run.result()
        weights = analyse_taps(folder / "taps", vdd, clock["polarity"])
        long_run.result()
        compression = analyse_long_runs(folder / "runs", sections)
        curve = dac_run.result()
    if sorted(curve) != sorted(DAC_CODES):
        raise SimulationError("the DAC characterisation did not return a threshold for every code asked")

    measured = sorted(compression)
    per_code = np.interp(list(CODES), measured, [compression[code][0] for code in measured])
    data_delay = [peak_time(rational.run_sections(sections["even"][code], pulses[code])) for code in CODES]
    banks = [ctle_banks(code) for code in CODES]
    values = {
        "unit_interval": UNIT_INTERVAL,
        "samples_per_ui": SAMPLES,
        "clock_period": CLOCK_PERIOD,
        "temperature": temperature,
        "supply": vdd,
        **{f"bank_{bank}": [row[bank] for row in banks] for bank in ("rs", "cs", "rd", "peak")},
        "pulse_start_ui": start,
        "pulse_length_ui": length,
        "pulse": pulses[:, start * SAMPLES:(start + length) * SAMPLES],
        "sections_even": np.array(sections["even"]),
        "sections_odd": np.array(sections["odd"]),
        "compression": per_code,
        "tap_positive": weights[0],
        "tap_negative": weights[1],
        "dac_points": len(DAC_CODES),
        "dac_codes": DAC_CODES,
        **{f"dac_{slicer}": [curve[code] for code in DAC_CODES] for slicer in ("de", "do", "ee", "eo")},
        "noise_even": ac["noise"],
        "noise_odd": ac["noise"],
        "jitter": clock_jitter(temperature, clock["clock_slew"]),
        **{name: clock[name] for name in ("clock_delay_even", "clock_delay_odd", "slicer_delay")},
        "sampling_instant": sampling_instant(clock["slicer_delay"]),
        **{name: clock[name] for name in ("word_edges", "word_rise_delay", "word_fall_delay")},
        "turn_on": turn_on,
        "data_delay": data_delay,
    }
    summary = {
        "fit_rms_db": max(item.rms_db for half in fits.values() for item in half),
        "fit_rms_degrees": max(item.rms_degrees for half in fits.values() for item in half),
        "compression_rms_mv": max(compression[code][1] for code in measured) * 1e3,
        "word_first_ns": clock["word_first"] * 1e9,
        "summer_common_mode_v": ac["summer_common_mode"],
        **{f"boost_{half}_db": [boost_db(ac["frequency"], response) for response in ac[half]] for half in ("even", "odd")},
    }
    return values, summary


def report(values, summary, prefix="model"):
    lines = [
        f"{prefix}_temperature_c = {values['temperature']:g}",
        f"{prefix}_supply_v = {values['supply']:g}",
        f"{prefix}_fit_rms_db = {summary['fit_rms_db']:.3f}",
        f"{prefix}_fit_rms_degrees = {summary['fit_rms_degrees']:.2f}",
        f"{prefix}_pulse_peak_mv = {np.max(values['pulse']) * 1e3:.1f}",
        f"{prefix}_compression_per_v = {np.max(values['compression']):.3f}",
        f"{prefix}_compression_rms_mv = {summary['compression_rms_mv']:.2f}",
        f"{prefix}_tap_full_scale_mv = {values['tap_positive'][31] * 1e3:.2f}",
        f"{prefix}_tap_full_scale_negative_mv = {values['tap_negative'][31] * 1e3:.2f}",
        f"{prefix}_noise_mv = {np.max(values['noise_even']) * 1e3:.3f}",
        f"{prefix}_jitter_ps = {values['jitter'] * 1e12:.4f}",
        f"{prefix}_clock_delay_ps = {values['clock_delay_even'] * 1e12:.1f}",
        f"{prefix}_slicer_delay_ps = {values['slicer_delay'] * 1e12:.1f}",
        f"{prefix}_sampling_instant_ps = {values['sampling_instant'] * 1e12:.1f}",
        f"{prefix}_word_first_ns = {summary['word_first_ns']:.2f}",
        f"{prefix}_turn_on_ns = {values['turn_on'] * 1e9:.1f}",
    ]
    print("\n".join(lines))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m mesorx.characterise")
    parser.add_argument("--temp", type=float, default=None, help="temperature in C, default the corner's")
    parser.add_argument("--vdd", type=float, default=None, help="supply in V, default the corner's")
    parser.add_argument("--output", type=Path, default=None, help="parameter file, default in the run folder")
    options = parser.parse_args(argv)

    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist or not os.environ.get("SIGNOFF_DIR"):
        raise SystemExit("run the characterisation through signoff sim, which sets SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR")
    temperature = options.temp if options.temp is not None else float(os.environ["SIGNOFF_TEMP"])
    vdd = options.vdd if options.vdd is not None else float(os.environ["SIGNOFF_VDD"])
    folder = Path(os.environ["SIGNOFF_DIR"]) / f"characterise_{temperature:g}c_{vdd:g}v"
    output = options.output or folder / "parameters.txt"

    started = time.process_time()
    values, summary = characterise(header, netlist, folder, temperature, vdd)
    parameters.write(output, values)
    report(values, summary)
    children = os.times()
    print(f"characterise_cpu_s = {time.process_time() - started + children.children_user + children.children_system:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
