"""Writes the plots in doc/plots: `python3 -m mesorx.plots channel`, `eye FOLDER` with the
folder of a lane run (the one that `signoff sim signoff/mesorx.toml lane --corner tt` leaves), or
`trace FOLDER` with the folder of a model bench run (`signoff sim signoff/mesorx.toml model`)."""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
import skrf

from . import closed_loop, lane, measure, parameters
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
    bits = prbs(7, lane.BITS, lane.SEED)
    names = lane.SAVED + [f"i_{name}" for name in lane.SUPPLIES]
    waves = read_wrdata(Path(folder) / "lane.waves.txt", names)
    time = waves["clk_word"][0]
    value = {name: waves[name][1] for name in names}
    halves, _ = lane.summer_halves(time, value, 1.8, bits, lane.IDLE, time[-1])
    instant = float(parameters.read(Path(folder) / "parameters.txt")["sampling_instant"][0])
    sampled = lane.at_instant(halves, instant)
    opening = measure.eye([(t, wave, instants, bits[index]) for t, wave, instants, index in sampled], lane.UNIT_INTERVAL)
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    offsets = np.linspace(-lane.UNIT_INTERVAL, lane.UNIT_INTERVAL, 400)
    for t, wave, edges, index in halves:
        for edge in edges:
            axis.plot(offsets * 1e12, np.interp(edge + offsets, t, wave) * 1e3, color="tab:blue", linewidth=0.3, alpha=0.4)
    axis.axvline(0, color="grey", linewidth=0.8)
    axis.axvline(instant * 1e12, color="grey", linewidth=0.8, linestyle="--")
    axis.set_xlabel("time from the slicers' clock edge (ps), sampling instant dashed")
    axis.set_ylabel("summer output (mV)")
    axis.set_title(f"typical corner: {opening.height * 1e3:.0f} mV, {opening.width:.2f} UI", fontsize=9)
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(PLOTS / "eye_tt.png")


def trace(folder):
    folder = Path(folder)
    codes = closed_loop.read_trace(folder / "wake" / "trace.txt")
    figures = closed_loop.parse_figures((folder / "wake" / "tb_closed.log").read_text(),
                                        ["train_track_ns", "idle_start_ns", "wake_ns", "wake_lock_ns", "script_done"])
    corner = folder.name
    bench = (folder / "command.log").read_text()
    ends = [re.search(rf"^{name} = (\S+)$", bench, re.M) for name in
            ("first_temperature_c", "first_supply_v", "second_temperature_c", "second_supply_v")]
    if not all(ends):
        raise SystemExit(f"{folder / 'command.log'} does not name both ends of the wake step")
    step = "{} C, {} V to {} C, {} V".format(*(end.group(1) for end in ends))
    time = codes["time_ns"] / 1e3
    wake = figures["wake_ns"] / 1e3
    spans = ((0.0, figures["train_track_ns"] / 1e3 + 10.0, "from reset"),
             (figures["idle_start_ns"] / 1e3 - 5.0, wake + 60.0, "through idle and wake"))
    figure, axes = plt.subplots(1, 2, figsize=(7.5, 3.4), dpi=100, sharey=True,
                                gridspec_kw={"width_ratios": [2, 1]})
    for axis, (start, stop, title) in zip(axes, spans):
        for name, style in (("boost", "-"), ("tap", "-"), ("level_even", "--"), ("level_odd", ":"), ("trim_de", "-"),
                            ("trim_do", "-")):
            axis.step(time, codes[name], where="post", linestyle=style, linewidth=1.0, label=name)
        for when, label, height in ((figures["train_track_ns"] / 1e3, "TRACK", 0.98), (figures["idle_start_ns"] / 1e3, "idle", 0.98),
                                    (wake, "wake", 0.98), (figures["wake_lock_ns"] / 1e3, "lock", 0.6)):
            if start <= when <= stop:
                axis.axvline(when, color="grey", linewidth=0.6)
                axis.text(when, height, f" {label}", transform=axis.get_xaxis_transform(), fontsize=7, rotation=90,
                          va="top", ha="left" if label == "lock" else "right")
        axis.axvspan(max(start, figures["idle_start_ns"] / 1e3), min(stop, wake), color="0.9")
        axis.set_xlim(start, stop)
        axis.set_xlabel("time (us)")
        axis.set_title(title, fontsize=9)
        axis.grid(True, linewidth=0.3)
    axes[0].set_ylabel("code")
    axes[0].legend(fontsize=7, ncol=2)
    figure.suptitle(f"training and wake on the model, {corner} corner, step {step} (model bench)", fontsize=9)
    figure.tight_layout()
    figure.savefig(PLOTS / f"training_{corner}.png")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m mesorx.plots")
    parser.add_argument("plot", choices=["channel", "eye", "trace"])
    parser.add_argument("folder", nargs="?")
    options = parser.parse_args(argv)
    PLOTS.mkdir(parents=True, exist_ok=True)
    if options.plot == "channel":
        channel()
    elif not options.folder:
        parser.error(f"{options.plot} needs the folder of a run")
    elif options.plot == "trace":
        trace(options.folder)
    else:
        eye(options.folder)
    return 0


if __name__ == "__main__":
    sys.exit(main())
