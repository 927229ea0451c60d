"""Writes the plots in doc/plots: `python3 -m mesorx.plots channel`, or `eye FOLDER` with the
folder of a lane run (the one that `signoff sim signoff/mesorx.toml lane --corner tt` leaves)."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
import skrf

from . import lane, measure
from .channel import END_CAPACITANCE, IMPEDANCE, NYQUIST, Stripline
from .prbs import prbs
from .spice import read_wrdata

PLOTS = Path(__file__).resolve().parent.parent / "doc" / "plots"


def channel_network(end_capacitance):
    frequencies = np.linspace(10e6, 5e9, 500)
    model = Stripline()
    matrices, delay = model.abcd(frequencies)
    ends = np.array([[[1, 0], [2j * np.pi * f * end_capacitance, 1]] for f in frequencies])
    whole = ends @ (matrices * delay[:, None, None]) @ ends
    return skrf.Network(frequency=skrf.Frequency.from_f(frequencies, unit="Hz"), s=skrf.network.a2s(whole, IMPEDANCE), name="stripline")


def channel():
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    for capacitance, label in ((0.0, "stripline"), (END_CAPACITANCE, "with 200 fF at each end")):
        network = channel_network(capacitance)
        axis.plot(network.f / 1e9, network.s_db[:, 1, 0], label=label, linestyle="-" if capacitance == 0 else "--")
    axis.axvline(NYQUIST / 1e9, color="grey", linewidth=0.8)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("SDD21 (dB)")
    axis.set_ylim(-50, 0)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(PLOTS / "channel_loss.png")


def eye(folder):
    bits = prbs(7, 256, lane.SEED)
    names = lane.SAVED + [f"i_{name}" for name in lane.SUPPLIES]
    waves = read_wrdata(Path(folder) / "lane.waves.txt", names)
    time = waves["clk_word"][0]
    value = {name: waves[name][1] for name in names}
    halves, _ = lane.summer_halves(time, value, 1.8, bits, lane.IDLE, time[-1])
    opening = measure.eye([(t, wave, instants, bits[index]) for t, wave, instants, index in halves], lane.UNIT_INTERVAL)
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    offsets = np.linspace(-lane.UNIT_INTERVAL, lane.UNIT_INTERVAL, 400)
    for t, wave, instants, index in halves:
        for instant in instants:
            axis.plot(offsets * 1e12, np.interp(instant + offsets, t, wave) * 1e3, color="tab:blue", linewidth=0.3, alpha=0.4)
    axis.axvline(0, color="grey", linewidth=0.8)
    axis.set_xlabel("time from the sampling clock (ps)")
    axis.set_ylabel("summer output (mV)")
    axis.set_title(f"typical corner: {opening.height * 1e3:.0f} mV, {opening.width:.2f} UI", fontsize=9)
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(PLOTS / "eye_tt.png")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m mesorx.plots")
    parser.add_argument("plot", choices=["channel", "eye"])
    parser.add_argument("folder", nargs="?")
    options = parser.parse_args(argv)
    PLOTS.mkdir(parents=True, exist_ok=True)
    if options.plot == "channel":
        channel()
    elif not options.folder:
        parser.error("eye needs the folder of a lane run")
    else:
        eye(options.folder)
    return 0


if __name__ == "__main__":
    sys.exit(main())
