"""The lane bench: PRBS7 at 1.6 Gb/s from the bench transmitter through the channel and the
transistor lane to the deserialiser outputs, with the bits compared against those sent.

Run by `signoff sim signoff/mesorx.toml lane`, which sets SIGNOFF_HEADER, SIGNOFF_NETLIST and
SIGNOFF_DIR. --standin swaps named cells for the behavioural blocks in benches/standin, which
are bench-only and never part of the lane that is signed off.
"""

import argparse
import csv
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import measure
from .channel import END_CAPACITANCE, Stripline, differential_spice
from .prbs import prbs
from .spice import SimulationError, read_wrdata, run

ROOT = Path(__file__).resolve().parent.parent
UNIT_INTERVAL = 625e-12
BIT_RATE = 1 / UNIT_INTERVAL
CLOCK_PERIOD = 2 * UNIT_INTERVAL
WORD_BITS = 8
IDLE = 4e-9
SETTLE_BITS = 24
MINIMUM_BITS = 127
SEED = 1
PHASE_BITS = 48
CHANNEL_ALLOWANCE = 20e-9

# The gearbox takes each output on a sky130_fd_sc_hd__dfxtp_1 D pin (1.68 fF in the kit's
# Liberty) at about 100 um of route, and clocks 16 of them directly (1.79 fF each) from clk_word.
GEARBOX_INPUT = 10e-15
GEARBOX_CLOCK = 30e-15

CELLS = ["rx_esd", "rx_term", "ctle_stage1", "ctle_stage2", "dfe_summer", "slicer", "deser_1to4", "clk_buf", "bias_gen"]
SUPPLIES = ["vdda", "vddd", "vddc"]
SAVED = ["xlane.sume_p", "xlane.sume_n", "xlane.sumo_p", "xlane.sumo_n", "xlane.ck0", "xlane.ck180", "clk_word",
         *(f"dout{i}" for i in range(8)), *(f"eout{i}" for i in range(8))]

# First-cut codes, fixed until the logic trains them on the model. The boost code is decoded
# through spice/ctle_codes.csv; a tap of sign 0 subtracts the previous decision.
CODES = {"boost": 9, "tap": 10, "tap_sign": 0, "trim": {"de": 0, "do": 0, "ee": 26, "eo": 26}}
EOUT_MARGIN = 0.01

# The error slicers stand in for dLev at the mean one level of the centred eye, which the
# centring run measures. The one level spans 40 to 190 mV over the corners, more than any one
# fixed code can follow. The code uses the specification's step and stays in the DAC's usable range.
TRIM_STEP = 4e-3
TRIM_USABLE = 40


def ctle_banks(code):
    table = ROOT / "spice" / "ctle_codes.csv"
    with table.open() as handle:
        for row in csv.DictReader(handle):
            if int(row["code"]) == code:
                return {bank: int(row[bank]) for bank in ("rs", "cs", "rd", "peak")}
    raise SimulationError(f"{table} has no row for boost code {code}")


def signed_bits(name, magnitude, negative, width):
    bits = {f"{name}{i}": (magnitude >> i) & 1 for i in range(width)}
    bits[f"{name}{width}"] = int(negative)
    return bits


def control_levels(codes, banks):
    levels = {"pd": 0, "rst": 0, "charge": 0}
    for bank, width in (("rs", 4), ("cs", 2), ("rd", 2), ("peak", 2)):
        levels |= {f"{bank}{i}": (banks[bank] >> i) & 1 for i in range(width)}
    levels |= signed_bits("tap", codes["tap"], codes["tap_sign"], 5)
    for slicer, trim in codes["trim"].items():
        levels |= signed_bits(f"trim_{slicer}", abs(trim), trim < 0, 6)
    return levels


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


def deck(header, cells, ctle, bits, phase, codes, banks, stop, folder, name):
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
        f".tran 5p {stop:.6e} 0 10p",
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


def cell_netlist(netlist, standins, folder):
    """The cells' netlist, less the subcircuits that stand-ins replace."""
    text = Path(netlist).read_text()
    for name in standins:
        text = re.sub(rf"(?ims)^\.subckt {name}\b.*?^\.ends\b[^\n]*\n", "", text)
        text += (ROOT / "benches" / "standin" / f"{name}.spice").read_text()
    path = folder / "cells.spice"
    path.write_text(text)
    return path


def summer_halves(time, value, vdd, bits, start, stop):
    """Each summer's differential wave, its sampling instants, and the sent bit due at each.

    The delay from the transmitter to the summers is found in whole bits, as the one at which
    the signs of both summers at their instants agree best with the bits sent.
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


def error_threshold(halves, eout, latency):
    """The error slicers' threshold as fitted to the summer output at their own instants, and
    the error bits that disagree with it. The fit leaves out the DAC's accuracy, so what is left
    is the order and alignment of eout."""
    values, bits = [], []
    for time, wave, instants, index in halves:
        position = index + latency
        inside = (position >= 0) & (position < eout.size)
        values.append(np.interp(instants[inside], time, wave))
        bits.append(eout[position[inside]])
    return measure.fit_threshold(np.concatenate(values), np.concatenate(bits), EOUT_MARGIN)


def analyse(path, bits, vdd, first_bit=SETTLE_BITS):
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
    received = measure.words_to_stream(measure.sample_bits(time, [value[f"dout{i}"] for i in range(8)], edges, vdd))
    errors_out = measure.words_to_stream(measure.sample_bits(time, [value[f"eout{i}"] for i in range(8)], edges, vdd))
    comparison = measure.compare_bits(bits, received, range(-bits.size, received.size), first_bit, MINIMUM_BITS)

    # eye at the summers
    halves, summer_delay = summer_halves(time, value, vdd, bits, IDLE, stop)
    pooled = [(t, wave, instants, bits[index]) for t, wave, instants, index in halves]
    opening = measure.eye(pooled, UNIT_INTERVAL)

    # error bits against the summers, same latency as the data
    threshold = error_threshold(halves, errors_out, comparison.latency)

    # energy over the data part of the run
    supplies = [(vdd, -value[f"i_{name}"]) for name in SUPPLIES]
    energy = measure.energy_per_bit(time, supplies, IDLE + 20e-9, stop, BIT_RATE)
    return {"comparison": comparison, "eye": opening, "energy": energy, "summer_delay": summer_delay, "eout": threshold}


def simulate(header, cells, ctle, bits, phase, codes, vdd, folder, name, stop):
    standin = ctle.parent.name == "standin"
    banks = {"rs": 0, "cs": 0, "rd": 0, "peak": 0} if standin else ctle_banks(codes["boost"])
    (folder / f"{name}.waves.txt").unlink(missing_ok=True)
    run(deck(header, cells, ctle, bits, phase, codes, banks, stop, folder, name), folder, name, minutes=50)
    return folder / f"{name}.waves.txt"


def one_level(halves, offset):
    """The mean summer output of the ones, sampled offset after each instant."""
    values = [np.interp(instants + offset, t, wave)[sent == 1] for t, wave, instants, sent in halves]
    values = np.concatenate(values)
    if values.size == 0:
        raise measure.MeasurementError("no one was sent, so there is no one level")
    return float(np.mean(values))


def error_code(level):
    return int(np.clip(round(level / TRIM_STEP), -TRIM_USABLE, TRIM_USABLE))


def centred_phase(header, cells, ctle, vdd, folder):
    """The bench clock delay that puts the sampling instants at the centre of the summers' eye,
    and the mean one level there.

    A short run with the tap off finds where the instants fall in the eye; the clock is then
    moved by that much. The clock path's own delay is in the run, so no figure is assumed.
    """
    bits = prbs(7, PHASE_BITS, SEED)
    codes = CODES | {"tap": 0}
    stop = IDLE + CHANNEL_ALLOWANCE + PHASE_BITS * UNIT_INTERVAL
    path = simulate(header, cells, ctle, bits, 0.0, codes, vdd, folder, "phase", stop)
    names = SAVED + [f"i_{name}" for name in SUPPLIES]
    waves = read_wrdata(path, names)
    time = waves["clk_word"][0]
    value = {name: waves[name][1] for name in names}
    halves, _ = summer_halves(time, value, vdd, bits, IDLE, time[-1])
    pooled = [(t, wave, instants, bits[index]) for t, wave, instants, index in halves]
    opening = measure.eye(pooled, UNIT_INTERVAL)
    return float(np.mod(opening.centre, CLOCK_PERIOD)), one_level(pooled, opening.centre)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m mesorx.lane")
    parser.add_argument("--standin", default="", help="cells to replace by bench-only behavioural blocks, comma separated")
    parser.add_argument("--bits", type=int, default=256)
    parser.add_argument("--phase", type=float, default=None, help="bench clock delay in seconds, instead of a centring run")
    options = parser.parse_args(argv)

    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist or not os.environ.get("SIGNOFF_DIR"):
        raise SystemExit("run the lane through signoff sim, which sets SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR")
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    standins = [name for name in options.standin.split(",") if name]
    if unknown := set(standins) - set(CELLS):
        raise SystemExit(f"no stand-in for {sorted(unknown)}")

    cells = cell_netlist(netlist, standins, folder)
    ctle = ROOT / "spice" / "ctle.spice"
    if not ctle.exists() and "ctle_stage1" in standins:
        ctle = ROOT / "benches" / "standin" / "ctle.spice"
    codes = CODES
    if options.phase is None:
        phase, level = centred_phase(header, cells, ctle, vdd, folder)
        code = error_code(level)
        codes = CODES | {"trim": CODES["trim"] | {"ee": code, "eo": code}}
    else:
        phase = options.phase

    bits = prbs(7, options.bits, SEED)
    stop = IDLE + options.bits * UNIT_INTERVAL + CHANNEL_ALLOWANCE + 3 * WORD_BITS * UNIT_INTERVAL
    path = simulate(header, cells, ctle, bits, phase, codes, vdd, folder, "lane", stop)
    result = analyse(path, bits, vdd)
    comparison, opening = result["comparison"], result["eye"]

    print(f"errors = {comparison.errors}")
    print(f"bits = {comparison.bits}")
    print(f"latency_ui = {comparison.latency}")
    print(f"summer_delay_ui = {result['summer_delay']}")
    print(f"error_trim_code = {codes['trim']['ee']}")
    print(f"eout_threshold_mv = {result['eout'].level * 1e3:.1f}")
    print(f"eout_mismatches = {result['eout'].mismatches}")
    print(f"eye_height_mv = {opening.height * 1e3:.2f}")
    print(f"eye_width_ui = {opening.width:.3f}")
    print(f"eye_centre_ps = {opening.centre * 1e12:.1f}")
    print(f"clock_phase_ps = {phase * 1e12:.1f}")
    print(f"energy_pj_per_bit = {result['energy'] * 1e12:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
