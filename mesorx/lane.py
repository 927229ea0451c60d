"""The lane bench: PRBS7 at 1.6 Gb/s through the channel and the transistor lane, on the codes and
phase that the logic trains on the model at the same corner.

Run by `signoff sim signoff/mesorx.toml lane`, which sets SIGNOFF_HEADER, SIGNOFF_NETLIST and
SIGNOFF_DIR.
"""

import argparse
import os
import re
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import characterise, closed_loop, executables, gearbox_check, measure, model, parameters
from .channel import END_CAPACITANCE, Stripline, differential_spice
from .common import (BIT_RATE, CLOCK_PERIOD, GEARBOX_CLOCK, GEARBOX_INPUT, ROOT, TRIM_LIMIT, TRIMS, TRUNCATION, UNIT_INTERVAL,
                     ModelError, control_levels, ctle_banks)
from .prbs import prbs
from .slicer_deck import INPUT_BEFORE_EDGE
from .spice import SimulationError, read_wrdata, run

WORD_BITS = 8
IDLE = 4e-9
BITS = 160
SETTLE_BITS = 24
MINIMUM_BITS = 127
SEED = 1
CHANNEL_ALLOWANCE = 20e-9
TAIL_WORDS = 1
SOLVERS = ("klu", "sparse")
SWEEP_PHASES = 12
SWEEP_BITS = 20000
MODEL_IDLE_MARGIN = 20e-9
MODEL_TAIL_BITS = 20
COMPARED_TAIL_BITS = 4

SUPPLIES = ["vdda", "vddd", "vddc"]
SAVED = ["xlane.sume_p", "xlane.sume_n", "xlane.sumo_p", "xlane.sumo_n", "xlane.ck0", "xlane.ck180", "clk_word",
         *(f"dout{i}" for i in range(8)), *(f"eout{i}" for i in range(8))]

HALVES = (("even", "ee"), ("odd", "eo"))
EOUT_SIGMAS = 3
EOUT_MINIMUM = 8
KICK_MINIMUM = 4
EYE_MINIMUM = 16


def lane_codes(trained, calibration):
    """The codes that the logic drives into the lane, from its trained codes and its four
    calibration codes. Each error slicer sits at its calibration code plus its half's dLev,
    saturated at the DAC's ends as rx_core saturates it, and must match what the logic drove."""
    codes = {"boost": int(trained["boost"]), "tap": int(trained["tap"])}
    for slicer in ("de", "do"):
        codes[f"trim_{slicer}"] = int(calibration[slicer])
    for slicer, half in (("ee", "even"), ("eo", "odd")):
        level = int(trained[f"level_{half}"])
        if not 0 <= level <= TRIM_LIMIT:
            raise ValueError(f"dLev of the {half} half is {level}, outside 0 to {TRIM_LIMIT}")
        codes[f"trim_{slicer}"] = int(np.clip(calibration[slicer] + level, -TRIM_LIMIT, TRIM_LIMIT))
    if not 0 <= codes["boost"] <= 15 or abs(codes["tap"]) > 31:
        raise ValueError(f"boost {codes['boost']} or tap {codes['tap']} is outside its range")
    for slicer in TRIMS:
        if abs(calibration[slicer]) > TRIM_LIMIT:
            raise ValueError(f"the calibration code of {slicer} is {calibration[slicer]}, outside its range")
        if codes[f"trim_{slicer}"] != int(trained[f"trim_{slicer}"]):
            raise ValueError(f"the logic drove trim_{slicer} = {trained[f'trim_{slicer}']}, "
                             f"not the {codes[f'trim_{slicer}']} of its calibration code and dLev")
    return codes


def decision_delay(point):
    """The mean delay from a bench clock edge to the slicers' effective sampling instants."""
    return (point["clock_delay_even"] + point["clock_delay_odd"]) / 2 + point["sampling_instant"]


def lane_phase(model_phase, model_point, lane_point, boost):
    """The lane's bench clock delay that samples the summers' eye where the model's phase does,
    and the correction in it.

    The lane's transmitter starts after IDLE. Between two characterised points the eye moves by
    the change of data_delay at the boost code, and the sampling instants by the change of the
    mean clock delay and of the slicers' effective sampling instant after the clock edge, so the
    phase moves by the difference (Phase convention of the model manual).
    """
    data = lane_point["data_delay"][boost] - model_point["data_delay"][boost]
    correction = float(data - (decision_delay(lane_point) - decision_delay(model_point)))
    return float(np.mod(model_phase + IDLE + correction, CLOCK_PERIOD)), correction


def transmitter(bits, start, edge=50e-12, swing=0.4):
    """PWL points of each side's open-circuit voltage: electrical idle, then NRZ with linear edges."""
    level = np.where(np.asarray(bits) > 0, swing, -swing)
    times, values = [0.0], [0.0]
    previous = 0.0
    for index, value in enumerate(level):
        if value != previous:
            edge_time = start + index * UNIT_INTERVAL
            times += [edge_time - edge / 2, edge_time + edge / 2]
            values += [previous, value]
            previous = value
    return times, values


def pwl(times, values):
    return " ".join(f"{t:.6e} {v:.6g}" for t, v in zip(times, values))


def deck(header, cells, ctle, bits, phase, codes, banks, stop, folder, name, solver="klu"):
    times, values = transmitter(bits, IDLE)
    controls = control_levels(codes, banks)
    order = ["rxp", "rxn", "ckp", "ckn", "pd", "rst", "charge", "rs0", "rs1", "rs2", "rs3", "cs0", "cs1", "rd0", "rd1", "peak0",
             "peak1", *(f"tap{i}" for i in range(6)), *(f"trim_{s}{i}" for s in ("de", "do", "ee", "eo") for i in range(7)),
             *(f"dout{i}" for i in range(8)), *(f"eout{i}" for i in range(8)), "clk_word", "vdda", "vddd", "vddc", "0"]
    lines = [
        "mesorx lane, PRBS7 at 1.6 Gb/s",
        f".include {header}",
        f".include {cells}",
        f".include {ctle}",
        f".include {ROOT / 'spice' / 'rx_lane.spice'}",
        ".include channel.spice",
        "",
        "* transmitter, 800 mVppd into 100 ohm, AC-coupled",
        f"vtxp txp_open 0 pwl({pwl(times, values)})",
        f"vtxn txn_open 0 pwl({pwl(times, [-v for v in values])})",
        "rtxp txp_open txp 50",
        "rtxn txn_open txn 50",
        f"ctxp txp 0 {END_CAPACITANCE:g}",
        f"ctxn txn 0 {END_CAPACITANCE:g}",
        "ccouplep txp chp 10n",
        "ccouplen txn chn 10n",
        "xchannel chp chn rxp rxn channel",
        "",
        "* bench clock, 800 MHz through 50 ohm",
        f"vckp ckp_open 0 pulse(0.7 1.1 {phase:.6e} 50p 50p 575p {CLOCK_PERIOD:.6e})",
        f"vckn ckn_open 0 pulse(1.1 0.7 {phase:.6e} 50p 50p 575p {CLOCK_PERIOD:.6e})",
        "rckp ckp_open ckp 50",
        "rckn ckn_open ckn 50",
        "",
        "* supplies and codes",
        *(f"v{name} {name} 0 {{vdd}}" for name in SUPPLIES),
        *(f"vc_{name} {name} 0 {'{vdd}' if level else 0}" for name, level in controls.items()),
        "",
        "xlane " + " ".join(order) + " rx_lane",
        "",
        "* gearbox inputs",
        *(f"cgear_{port} {port} 0 {GEARBOX_INPUT:g}" for port in [*(f"dout{i}" for i in range(8)), *(f"eout{i}" for i in range(8))]),
        f"cgear_clk_word clk_word 0 {GEARBOX_CLOCK:g}",
        "",
        f".options {'klu ' if solver == 'klu' else ''}trtol={TRUNCATION}",
        "* A largest step of 20 ps in place of 10 ps gave the same bits and eye heights within 1 % at ss and ff.",
        f".tran 5p {stop:.6e} 0 20p",
        ".control",
        "set num_threads=1",
        "save " + " ".join([f"v({name})" for name in SAVED] + [f"i(v{name})" for name in SUPPLIES]),
        "run",
        f"wrdata {name}.waves.txt " + " ".join([f"v({name})" for name in SAVED] + [f"i(v{name})" for name in SUPPLIES]),
        ".endc",
        ".end",
    ]
    (folder / "channel.spice").write_text(differential_spice(Stripline()))
    return "\n".join(lines) + "\n"


def summer_halves(time, value, vdd, bits, start, stop):
    """Each summer's differential wave, its slicers' clock edges (the crossings of half the
    supply), and the sent bit due at each.

    The delay from the transmitter to the summers is found in whole bits, as the one at which
    the signs of both summers at the edges agree best with the bits sent.
    """
    halves = []
    for summer, clock in (("sume", "xlane.ck0"), ("sumo", "xlane.ck180")):
        wave = value[f"xlane.{summer}_p"] - value[f"xlane.{summer}_n"]
        instants = measure.crossings(time, value[clock], vdd / 2)
        instants = instants[(instants > start) & (instants < stop - UNIT_INTERVAL)]
        halves.append((wave, instants, np.rint((instants - IDLE) / UNIT_INTERVAL - 0.5).astype(int)))
    scores = []
    for delay in range(bits.size):
        agree = 0
        for wave, instants, index in halves:
            known = (index - delay >= SETTLE_BITS) & (index - delay < bits.size)
            agree += np.count_nonzero((np.interp(instants[known], time, wave) > 0) == (bits[index[known] - delay] > 0))
        scores.append(agree)
    delay = int(np.argmax(scores))
    result = []
    for wave, instants, index in halves:
        known = (index - delay >= SETTLE_BITS) & (index - delay < bits.size)
        result.append((time, wave, instants[known], index[known] - delay))
    return result, delay


def at_instant(halves, instant):
    """The halves with each clock edge moved on to the slicers' effective sampling instant after it."""
    return [(time, wave, edges + instant, index) for time, wave, edges, index in halves]


def error_slicers(values, codes):
    """Each error slicer's threshold and margin, even then odd.

    The threshold is the DAC curve that the characterisation measured at this point, read at the
    slicer's trim code, its calibration code plus its half's dLev. The margin is EOUT_SIGMAS times
    the rms noise that the model states at the summer output at the trained boost code, which
    both slicers of that half see. It is the summer's integrated output noise from the
    characterisation's .noise run, and leaves out the slicers' own noise.
    """
    slicers = []
    for half, slicer in HALVES:
        if f"dac_{slicer}" not in values or f"noise_{half}" not in values or "dac_codes" not in values:
            raise measure.MeasurementError(f"the model's parameters hold no DAC curve of {slicer} or noise of the {half} half")
        threshold = measure.dac_threshold(values["dac_codes"], values[f"dac_{slicer}"], codes[f"trim_{slicer}"])
        noise = np.asarray(values[f"noise_{half}"], float)
        if not 0 <= codes["boost"] < noise.size or not np.isfinite(noise[codes["boost"]]) or noise[codes["boost"]] < 0:
            raise measure.MeasurementError(f"the model states no noise of the {half} half at boost code {codes['boost']}")
        slicers.append((threshold, EOUT_SIGMAS * float(noise[codes["boost"]])))
    return slicers


def steady_kick(time, wave, instants, index, sent, instant):
    """The change of a summer's output from INPUT_BEFORE_EDGE before its slicers' clock edges to
    instant after them, over the sent ones whose neighbours are ones too, and how many there
    were. Those ones hold still at the summer, so the change is the kick of the slicers' own clock
    edge, which the DAC curve holds already because it was measured on a steady input."""
    neighbours = (index >= 1) & (index < sent.size - 1)
    steady = np.zeros(index.size, bool)
    steady[neighbours] = (sent[index[neighbours]] == 1) & (sent[index[neighbours] - 1] == 1) & (sent[index[neighbours] + 1] == 1)
    if np.count_nonzero(steady) < KICK_MINIMUM:
        raise measure.MeasurementError(f"{np.count_nonzero(steady)} ones between ones, fewer than {KICK_MINIMUM}, "
                                       "to find the kick of the slicers' clock edge from")
    change = np.interp(instants[steady] + instant, time, wave) - np.interp(instants[steady] - INPUT_BEFORE_EDGE, time, wave)
    return float(np.mean(change)), int(np.count_nonzero(steady))


def error_check(halves, eout, latency, sent, slicers, instant):
    """Each error slicer's bits against the summer output at its effective sampling instant, even
    then odd, at the latency of the data. slicers holds the threshold and margin of each, and
    instant the time after the clock edge.

    The slicer decides on its input after its clock edge, where the kick of its own clock edge
    moves the summer output by a few millivolts within some 20 ps. The DAC curve was measured on
    a steady input read INPUT_BEFORE_EDGE before the edge, so it holds the kick already. Each
    summer output at the instant is therefore taken less its half's kick, found on the steady
    ones of the same run. Returns the result and the kick of each half, with the count of steady
    ones that gave it."""
    results, kicks = [], []
    for (time, wave, instants, index), (threshold, margin) in zip(halves, slicers, strict=True):
        kick, steady = steady_kick(time, wave, instants, index, sent, instant)
        position = index + latency
        inside = (position >= 0) & (position < eout.size)
        values = np.interp(instants[inside] + instant, time, wave) - kick
        results.append(measure.error_bits(values, sent[index[inside]], eout[position[inside]], threshold, margin))
        kicks.append((kick, steady))
    return results, kicks


def error_figures(results, slicers, kicks, instant):
    """The eout figures of both error slicers, and the reason the check fails on too few bits, if it does."""
    ones = sum(result.ones for result in results)
    figures = {"eout_mismatches": sum(result.mismatches for result in results),
               "eout_ones_compared": sum(result.ones_compared for result in results),
               "eout_zeros_compared": sum(result.zeros_compared for result in results),
               "eout_fewest_ones_compared": min(result.ones_compared for result in results),
               "eout_fewest_zeros_compared": min(result.zeros_compared for result in results),
               "eout_ones_above_fraction": f"{sum(result.ones_above for result in results) / ones:.3f}" if ones else "nan"}
    for (half, _), (threshold, margin), (kick, steady) in zip(HALVES, slicers, kicks):
        figures |= {f"eout_threshold_{half}_mv": f"{threshold * 1e3:.2f}", f"eout_margin_{half}_mv": f"{margin * 1e3:.2f}",
                    f"eout_kick_{half}_mv": f"{kick * 1e3:.2f}", f"eout_steady_ones_{half}": steady}
    figures["eout_instant_ps"] = f"{instant * 1e12:.1f}"
    short = [f"{half} half {result.ones_compared} ones and {result.zeros_compared} zeros"
             for (half, _), result in zip(HALVES, results)
             if result.ones_compared < EOUT_MINIMUM or result.zeros_compared < EOUT_MINIMUM]
    reason = f"eout compared the {', '.join(short)}, fewer than {EOUT_MINIMUM} of each" if short else ""
    return figures, reason


def clock_delay(time, ck0, vdd, phase, start):
    """The median delay from each bench clock edge's start to the next rising ck0, after start."""
    rising = measure.crossings(time, ck0, vdd / 2)
    edges = phase + CLOCK_PERIOD * np.arange(int((time[-1] - phase) / CLOCK_PERIOD) + 1)
    delays = []
    for edge in edges[edges > start]:
        later = rising[(rising > edge) & (rising < edge + CLOCK_PERIOD)]
        if later.size:
            delays.append(later[0] - edge)
    if not delays:
        raise measure.MeasurementError("ck0 has no rising edge after the bench clock's")
    return float(np.median(delays))


def analyse(path, bits, vdd, phase, slicers, instant, first_bit=SETTLE_BITS):
    names = SAVED + [f"i_{name}" for name in SUPPLIES]
    waves = read_wrdata(path, names)
    time = waves["clk_word"][0]
    value = {name: waves[name][1] for name in names}
    stop = time[-1]

    # words at each rising clk_word, bit 0 the oldest
    edges = measure.crossings(time, value["clk_word"], vdd / 2)
    edges = edges[edges > IDLE]
    if edges.size < 4:
        raise SimulationError("clk_word has too few rising edges")
    data_words = measure.sample_bits(time, [value[f"dout{i}"] for i in range(8)], edges, vdd)
    error_words = measure.sample_bits(time, [value[f"eout{i}"] for i in range(8)], edges, vdd)
    received = measure.words_to_stream(data_words)
    errors_out = measure.words_to_stream(error_words)
    comparison = measure.compare_bits(bits, received, range(-bits.size, received.size), first_bit, MINIMUM_BITS)

    # eye at the summers, about the slicers' effective sampling instants as the model's
    halves, summer_delay = summer_halves(time, value, vdd, bits, IDLE, stop)
    sampled = at_instant(halves, instant)
    pooled = [(t, wave, instants, bits[index]) for t, wave, instants, index in sampled]
    opening = measure.eye(pooled, UNIT_INTERVAL, minimum=EYE_MINIMUM)

    # error bits against the summers, same latency as the data
    checked, kicks = error_check(halves, errors_out, comparison.latency, bits, slicers, instant)

    # energy over the data part of the run
    supplies = [(vdd, -value[f"i_{name}"]) for name in SUPPLIES]
    energy = measure.energy_per_bit(time, supplies, IDLE + 20e-9, stop, BIT_RATE)
    return {"comparison": comparison, "eye": opening, "energy": energy, "summer_delay": summer_delay, "eout": checked, "kicks": kicks,
            "sampled": sampled, "data_words": data_words.T, "error_words": error_words.T, "error_stream": errors_out,
            "clock_delay": clock_delay(time, value["xlane.ck0"], vdd, phase, IDLE + CHANNEL_ALLOWANCE)}


def sent_words(latency, sent):
    """The count of whole received words, from the first, that end by the last bit sent."""
    if latency + sent < WORD_BITS:
        raise measure.MeasurementError("no whole received word holds a bit sent")
    return (latency + sent) // WORD_BITS


def window_eye(halves, sent, first, stop):
    """The pooled eye of the halves over the sent bits from first up to stop."""
    kept = []
    for time, wave, instants, index in halves:
        keep = (index >= first) & (index < stop)
        kept.append((time, wave, instants[keep], sent[index[keep]]))
    return measure.eye(kept, UNIT_INTERVAL, minimum=EYE_MINIMUM)


def simulate(header, cells, ctle, bits, phase, codes, vdd, folder, name, stop, solver="klu"):
    banks = ctle_banks(codes["boost"])
    (folder / f"{name}.waves.txt").unlink(missing_ok=True)
    run(deck(header, cells, ctle, bits, phase, codes, banks, stop, folder, name, solver), folder, name, minutes=50)
    return folder / f"{name}.waves.txt"


def signed_word(value):
    value = int(value) & 0xffff
    return value - 0x10000 if value & 0x8000 else value


def printed_figures(path, names):
    """Figures that an earlier run of this bench printed, by name; a missing or garbled one fails."""
    text = Path(path).read_text()
    figures = {}
    for name in names:
        found = re.findall(rf"^{re.escape(name)} = (\S+)$", text, re.M)
        if not found:
            raise SimulationError(f"{path} holds no {name}")
        try:
            figures[name] = float(found[-1])
        except ValueError:
            raise SimulationError(f"{name} = {found[-1]!r} in {path} is not a number") from None
    return figures


@dataclass
class Training:
    phase: float
    codes: dict
    calibration: dict
    errors: int
    bits: int
    clean_phases: int
    phases: int
    assertion_failures: int


def train(executable, folder, parameter_path):
    """Sweep the clock phase with the loops closed, take the centre of the eye that the sweep
    found, and train from reset there, reading the four calibration codes at the end."""
    points, _, parts = closed_loop.sweep(executable, folder / "sweep", parameter_path, SWEEP_PHASES, SWEEP_BITS,
                                         workers=2, seed=SEED)
    clean = [closed_loop.clean(point) for point in points]
    phase = closed_loop.sweep_centre(points)
    script = closed_loop.training_script(phase, SWEEP_BITS)
    for slicer in TRIMS:
        script.read(f"calibration_{slicer}", f"CAL_{slicer.upper()}")
    final = closed_loop.run(executable, folder / "final", script, parameter_path, phase=phase, seed=SEED)
    figures = final.figures
    failures = sum(int(part.figures["assertion_failures"]) for part in parts) + int(figures["assertion_failures"])
    return Training(phase, closed_loop.codes_of(figures, "train"),
                    {slicer: signed_word(figures[f"calibration_{slicer}"]) for slicer in TRIMS},
                    closed_loop.point_errors(figures, "train", SWEEP_BITS), int(figures["train_count_bits"]),
                    sum(clean), len(points), failures)


def model_idle(turn_on):
    """Electrical idle ahead of the model's bits, in whole clock periods so that the halves keep
    their bits. The model draws random decisions for turn_on after time zero, and the tap would
    carry them into the summers, so the idle outlasts it."""
    return 2 * int(np.ceil((turn_on + MODEL_IDLE_MARGIN) / CLOCK_PERIOD))


def model_eye(executable, folder, parameter_path, codes, phase, turn_on):
    """The model's summer eye on the lane's bits, codes and phase, noise off, over the window that
    the comparison takes, and the index of the sent bit and the error bit of each of its decisions
    in that window."""
    sent = prbs(7, BITS + MODEL_TAIL_BITS, SEED)
    trims = {slicer: codes[f"trim_{slicer}"] for slicer in TRIMS}
    idle = model_idle(turn_on)
    model.open_loop(executable, folder, parameter_path, codes["boost"], phase, sent.size, tap=codes["tap"], trims=trims,
                    order=7, idle=idle, noise=False, waves=True)
    time, even, odd = model.read_summers(Path(folder) / "summers.txt")
    decisions = model.read_decisions(Path(folder) / "decisions.txt")
    index, _ = model.align(decisions, sent, idle, SETTLE_BITS)
    halves = [(time, wave, decisions["time"][decisions["half"] == half], index[decisions["half"] == half])
              for half, wave in ((0, even), (1, odd))]
    inside = (index >= SETTLE_BITS) & (index < BITS - COMPARED_TAIL_BITS)
    return window_eye(halves, sent, SETTLE_BITS, BITS - COMPARED_TAIL_BITS), (index[inside], decisions["error"][inside])


def error_agreement(index, model_errors, sent, eout, latency):
    """The fraction of the sent ones whose error bit the model gives as one, the count of bits
    whose error bits differ between the model and the transistors, and the count compared.

    index holds the sent bit of each model decision and model_errors its error bit, and eout the
    transistors' error bits, which hold sent bit k at k plus latency. An error bit at no logic
    level differs from the model's."""
    index, model_errors, eout = np.asarray(index, int), np.asarray(model_errors, int), np.asarray(eout, int)
    if index.ndim != 1 or index.shape != model_errors.shape or not np.all((model_errors == 0) | (model_errors == 1)):
        raise measure.MeasurementError("the model needs an error bit of 0 or 1 for each sent bit")
    if not np.all(np.isin(eout, (-1, 0, 1))):
        raise measure.MeasurementError("the transistors' error bits must be 0, 1 or -1 for an unknown level")
    position = index + latency
    inside = (index >= 0) & (index < len(sent)) & (position >= 0) & (position < eout.size)
    ones = np.asarray(sent)[index[inside]] == 1
    if np.count_nonzero(ones) < EYE_MINIMUM or np.count_nonzero(~ones) < EYE_MINIMUM:
        raise measure.MeasurementError(f"the model's and the transistors' error bits share {np.count_nonzero(ones)} ones and "
                                       f"{np.count_nonzero(~ones)} zeros, fewer than {EYE_MINIMUM} of each")
    differ = int(np.count_nonzero(model_errors[inside] != eout[position[inside]]))
    return float(np.mean(model_errors[inside][ones])), differ, int(np.count_nonzero(inside))


def eye_error_pct(model_height, transistor_height):
    """The model's eye height against the transistors', as a percentage of the latter, and its size."""
    if not np.isfinite(model_height) or not np.isfinite(transistor_height) or transistor_height <= 0:
        raise measure.MeasurementError("the transistors' eye is closed, so the model has nothing to be compared with")
    signed = 100 * (model_height - transistor_height) / transistor_height
    return signed, abs(signed)


def cpu_seconds():
    used = os.times()
    return time.process_time() + used.children_user + used.children_system


def print_figures(figures):
    print("\n".join(f"{name} = {value}" for name, value in figures.items()))


def bench(options):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP", "SIGNOFF_VDD"):
        if not os.environ.get(name):
            raise SystemExit("run the lane through signoff sim, which sets SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR, "
                             "SIGNOFF_TEMP and SIGNOFF_VDD")
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ["SIGNOFF_DIR"])
    temperature, vdd = float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"])
    ctle = ROOT / "spice" / "ctle.spice"

    spent = {"start": cpu_seconds()}
    figures = {}
    if options.trained is None:
        try:
            closed_executable, open_executable = executables.built("tb_closed"), executables.built("tb_open")
        except ModelError as error:
            raise SystemExit(f"lane: {error}") from None

        # model at the corner's own point
        values, summary = characterise.characterise(header, netlist, folder / "characterise", temperature, vdd)
        parameter_path = folder / "parameters.txt"
        parameters.write(parameter_path, values)
        characterise.report(values, summary)
        spent["characterise"] = cpu_seconds()

        # training on the model
        training = train(closed_executable, folder / "training", parameter_path)
        spent["training"] = cpu_seconds()
        codes = lane_codes(training.codes, training.calibration)
        model_phase = training.phase
        phase, correction = lane_phase(model_phase, values, values, codes["boost"])
        figures |= {f"trained_{name}": value for name, value in training.codes.items()}
        figures |= {f"calibration_{slicer}": value for slicer, value in training.calibration.items()}
        figures |= {"training_errors": training.errors, "training_bits": training.bits,
                    "training_clean_phases": training.clean_phases, "training_phases": training.phases,
                    "model_assertion_failures": training.assertion_failures,
                    "model_phase_ps": f"{model_phase * 1e12:.1f}", "phase_correction_ps": f"{correction * 1e12:.1f}",
                    "model_clock_delay_ps": f"{values['clock_delay_even'] * 1e12:.1f}"}
    else:
        names = [*(f"trained_{name}" for name in closed_loop.TRAINED), *(f"calibration_{slicer}" for slicer in TRIMS),
                 "clock_phase_ps"]
        earlier = printed_figures(options.trained, names)
        codes = lane_codes({name: int(earlier[f"trained_{name}"]) for name in closed_loop.TRAINED},
                           {slicer: int(earlier[f"calibration_{slicer}"]) for slicer in TRIMS})
        phase = earlier["clock_phase_ps"] * 1e-12
        values = parameters.read(options.parameters or options.trained.parent / "parameters.txt")

    # transistor lane on the trained codes
    slicers = error_slicers(values, codes)
    instant = float(np.ravel(values["sampling_instant"])[0])
    bits = prbs(7, BITS, SEED)
    stop = IDLE + (BITS + TAIL_WORDS * WORD_BITS) * UNIT_INTERVAL + CHANNEL_ALLOWANCE
    path = simulate(header, netlist, ctle, bits, phase, codes, vdd, folder, "lane", stop, options.solver)
    spent["transistors"] = cpu_seconds()
    transistor_cpu = spent["transistors"] - list(spent.values())[-2]
    result = analyse(path, bits, vdd, phase, slicers, instant)
    comparison, opening = result["comparison"], result["eye"]
    eout, too_few = error_figures(result["eout"], slicers, result["kicks"], instant)

    # the same outputs through the gearbox and checker
    # Play no word past the last bit sent, since the transmitter then holds its level and the
    # checker would count the end of the pattern as errors.
    words = sent_words(comparison.latency, bits.size)
    checked = gearbox_check.check(folder / "gearbox", result["data_words"][:words], result["error_words"][:words])
    spent["gearbox"] = cpu_seconds()

    # model eye on the same bits, codes and phase
    if options.trained is None:
        modelled, (model_index, model_errors) = model_eye(open_executable, folder / "model_eye", parameter_path, codes, model_phase,
                                                          values["turn_on"])
        fraction, differ, shared = error_agreement(model_index, model_errors, bits, result["error_stream"], comparison.latency)
        compared = window_eye(result["sampled"], bits, SETTLE_BITS, BITS - COMPARED_TAIL_BITS)
        signed, size = eye_error_pct(modelled.height, compared.height)
        figures |= {"model_eye_height_mv": f"{modelled.height * 1e3:.2f}",
                    "compared_eye_height_mv": f"{compared.height * 1e3:.2f}",
                    "model_eye_width_ui": f"{modelled.width:.3f}", "compared_eye_width_ui": f"{compared.width:.3f}",
                    "model_eye_at_instant_mv": f"{modelled.opening_at_sample * 1e3:.2f}",
                    "compared_eye_at_instant_mv": f"{compared.opening_at_sample * 1e3:.2f}",
                    "model_eye_difference_pct": f"{signed:.2f}", "model_eye_error_pct": f"{size:.2f}",
                    "model_eout_ones_above_fraction": f"{fraction:.3f}", "eout_model_differences": differ,
                    "eout_model_compared": shared}
        spent["model_eye"] = cpu_seconds()

    figures |= {"lane_trim_ee": codes["trim_ee"], "lane_trim_eo": codes["trim_eo"],
                "errors": comparison.errors, "bits": comparison.bits, "latency_ui": comparison.latency,
                "checker_errors": checked.errors, "checker_bits": checked.bits, "checker_lock": int(checked.locked),
                "checker_lock_drops": checked.drops, "summer_delay_ui": result["summer_delay"], **eout,
                "eye_height_mv": f"{opening.height * 1e3:.2f}", "eye_width_ui": f"{opening.width:.3f}",
                "eye_bits": opening.ones + opening.zeros,
                "eye_centre_ps": f"{opening.centre * 1e12:.1f}", "clock_phase_ps": f"{phase * 1e12:.3f}",
                "clock_delay_ps": f"{result['clock_delay'] * 1e12:.1f}",
                "energy_pj_per_bit": f"{result['energy'] * 1e12:.2f}", "solver": options.solver}
    steps = list(spent.items())
    figures |= {f"{name}_cpu_s": f"{after - before:.0f}" for (_, before), (name, after) in zip(steps, steps[1:])}
    figures |= {"lane_cpu_s": f"{steps[-1][1] - steps[0][1]:.0f}", "cpu_s_per_bit": f"{transistor_cpu / BITS:.2f}"}
    print_figures(figures)

    # Too few error bits fail the rows lane_eout_ones and lane_eout_zeros, and leave the bench's
    # other figures standing.
    if too_few:
        print(f"lane: {too_few}", file=sys.stderr)
    if (comparison.errors == 0) != checked.clean:
        print(f"lane: the direct comparison found {comparison.errors} errors, but the checker {checked.errors} "
              f"with lock {int(checked.locked)} and {checked.drops} falls of lock", file=sys.stderr)
        return 1
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m mesorx.lane")
    parser.add_argument("--solver", choices=SOLVERS, default="klu", help="ngspice solver of the transistor run")
    parser.add_argument("--trained", type=Path, default=None,
                        help="output of an earlier run whose codes and phase to use, instead of training, outside CI")
    parser.add_argument("--parameters", type=Path, default=None,
                        help="with --trained, the model's parameter file of that run, by default parameters.txt beside it")
    options = parser.parse_args(argv)
    try:
        return bench(options)
    except (SimulationError, measure.MeasurementError, gearbox_check.CheckerError, ValueError, RuntimeError) as error:
        print(f"lane: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
