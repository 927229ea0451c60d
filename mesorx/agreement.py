import argparse
import os
import sys
from pathlib import Path

import numpy as np

from . import characterise, executables, measure, model
from .channel import END_CAPACITANCE, IMPEDANCE, Stripline, differential_spice
from .common import UNIT_INTERVAL
from .lane import pwl, transmitter
from .prbs import prbs
from .spice import SimulationError, read_wrdata

BITS = 96
TAIL_BITS = 40
IDLE_UI = 8
SETTLE_BITS = 16
CODE = characterise.TAP_CODE
ORDER = 7


def transistor_deck(point, netlist, vdd, bits, stop):
    """The bench transmitter, the channel and the pad, CTLE, summers and slicers on bias_gen, tap off."""
    times, values = transmitter(bits, IDLE_UI * UNIT_INTERVAL)
    lines = characterise.header_lines(
        "mesorx model agreement, PRBS7 through the channel to the summers", point, netlist,
        [characterise.lane_part("front", ["pad", "ctle", "summers", "slicers", "bias"], characterise.FRONT_PORTS),
         ".include channel.spice"])
    lines += [
        "* transmitter, 800 mVppd into 100 ohm, AC-coupled",
        f"vtxp txp_open 0 pwl({pwl(times, values)})",
        f"vtxn txn_open 0 pwl({pwl(times, [-v for v in values])})",
        f"rtxp txp_open txp {IMPEDANCE:g}",
        f"rtxn txn_open txn {IMPEDANCE:g}",
        f"ctxp txp 0 {END_CAPACITANCE:g}",
        f"ctxn txn 0 {END_CAPACITANCE:g}",
        "ccouplep txp chp 10n",
        "ccouplen txn chn 10n",
        "xchannel chp chn rxp rxn channel",
        *characterise.front_sources(vdd, drive=False),
        *characterise.sources(characterise.BANKS + characterise.TAPS + characterise.TRIMS, characterise.levels(CODE)),
        f".tran 2p {stop:.6e} 0 10p",
        ".control",
        "set num_threads=1",
        "run",
        "wrdata waves.txt v(rxp,rxn) v(xfront.sume_p,xfront.sume_n) v(xfront.sumo_p,xfront.sumo_n)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def eyes(folder, transistor_path, sent):
    """The eye heights of the model and the transistors, each at the model's own sampling instants."""
    time, even, odd = model.read_summers(Path(folder) / "summers.txt")
    decisions = model.read_decisions(Path(folder) / "decisions.txt")
    index, _ = model.align(decisions, sent, IDLE_UI, SETTLE_BITS)
    waves = read_wrdata(transistor_path, ["pad", "even", "odd"])
    transistor_time = waves["pad"][0]
    halves = {"model": [], "transistor": []}
    for half, wave, name in ((0, even, "even"), (1, odd, "odd")):
        keep = (decisions["half"] == half) & (index >= SETTLE_BITS) & (index < BITS)
        instants, bits = decisions["time"][keep], sent[index[keep]]
        if instants.size == 0 or instants.max() + UNIT_INTERVAL > transistor_time[-1]:
            raise SimulationError("the transistor run ends before the last compared bit")
        halves["model"].append((time, wave, instants, bits))
        halves["transistor"].append((transistor_time, waves[name][1], instants, bits))
    window = (time >= halves["model"][0][2].min()) & (time <= halves["model"][0][2].max())
    difference = np.concatenate([np.interp(time[window], transistor_time, waves[name][1]) - wave[window]
                                 for wave, name in ((even, "even"), (odd, "odd"))])
    return (measure.eye(halves["model"], UNIT_INTERVAL), measure.eye(halves["transistor"], UNIT_INTERVAL),
            float(np.sqrt(np.mean(difference ** 2))))


def agreement(header, netlist, folder, temperature, vdd, parameters=None):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if parameters is None:
        values, _ = characterise.characterise(header, netlist, folder / "characterise", temperature, vdd)
        parameters = folder / "parameters.txt"
        from . import parameters as parameter_file
        parameter_file.write(parameters, values)
    sent = prbs(ORDER, BITS + TAIL_BITS, 1)
    executable = executables.built("tb_open")
    phase = model.centred_phase(executable, folder / "centre", parameters, CODE)
    model.open_loop(executable, folder / "model", parameters, CODE, phase, BITS + TAIL_BITS, order=ORDER, idle=IDLE_UI,
                    noise=False, waves=True)

    point = characterise.point_header(header, folder, temperature, vdd)
    run_folder = folder / "transistors"
    run_folder.mkdir(parents=True, exist_ok=True)
    (run_folder / "channel.spice").write_text(differential_spice(Stripline()))
    stop = (IDLE_UI + BITS + TAIL_BITS // 2 + 4) * UNIT_INTERVAL
    characterise.simulate(transistor_deck(point, netlist, vdd, sent, stop), run_folder, "agreement", temperature, minutes=60)
    model_eye, transistor_eye, rms = eyes(folder / "model", run_folder / "waves.txt", sent)
    return {"model": model_eye, "transistor": transistor_eye, "rms": rms, "phase": phase,
            "error_pct": 100 * (model_eye.height - transistor_eye.height) / transistor_eye.height}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m mesorx.agreement")
    parser.add_argument("--parameters", type=Path, default=None, help="a parameter file of this point, instead of characterising")
    options = parser.parse_args(argv)
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist or not os.environ.get("SIGNOFF_DIR"):
        raise SystemExit("run the agreement check through signoff sim, which sets SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR")
    temperature, vdd = float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"])
    result = agreement(header, netlist, Path(os.environ["SIGNOFF_DIR"]), temperature, vdd, options.parameters)
    print(f"agreement_bits = {BITS - SETTLE_BITS}")
    print(f"agreement_code = {CODE}")
    print(f"agreement_phase_ps = {result['phase'] * 1e12:.1f}")
    print(f"transistor_eye_height_mv = {result['transistor'].height * 1e3:.2f}")
    print(f"model_eye_height_mv = {result['model'].height * 1e3:.2f}")
    print(f"transistor_eye_width_ui = {result['transistor'].width:.3f}")
    print(f"model_eye_width_ui = {result['model'].width:.3f}")
    print(f"model_eye_error_pct = {result['error_pct']:.2f}")
    print(f"summer_difference_rms_mv = {result['rms'] * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
