import argparse
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from . import executables, measure
from .common import UNIT_INTERVAL, ModelError, ctle_banks

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model" / "rx_lane_model.sv"
OPEN_LOOP = ROOT / "model" / "tb_open.sv"
PICO = 1e12
LATENCY_SEARCH = 256


def build(folder, sources=(OPEN_LOOP,), top="tb_open", jobs=2, include=()):
    """Build the model with the given testbench and logic under Verilator, and return the executable."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    command = ["verilator", "--binary", "--timing", "-O3", "-Wno-fatal", "-Wno-WIDTHEXPAND", "-Wno-WIDTHTRUNC",
               "--top-module", top, "-Mdir", str(folder / "obj"), "-o", top, "-j", str(jobs),
               *(f"-I{Path(path)}" for path in include), str(MODEL), *(str(Path(source)) for source in sources)]
    done = subprocess.run(command, capture_output=True, text=True)
    (folder / "build.log").write_text(done.stdout + done.stderr)
    executable = folder / "obj" / top
    if done.returncode != 0 or not executable.is_file():
        raise ModelError(f"Verilator could not build {top}: {(done.stdout + done.stderr).strip()[-2000:]}")
    return executable


def run(executable, plusargs, folder, minutes=30):
    """Run a built model with +name=value arguments and return what it printed."""
    arguments = [str(executable), *(f"+{name}={value}" for name, value in plusargs.items())]
    try:
        done = subprocess.run(arguments, cwd=folder, capture_output=True, text=True, timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise ModelError(f"{executable.name} ran past {minutes} minutes") from None
    text = done.stdout + done.stderr
    (Path(folder) / f"{executable.name}.log").write_text(text)
    if done.returncode != 0:
        raise ModelError(f"{executable.name} failed: {text.strip()[-2000:]}")
    return text


def printed(text, name):
    found = re.findall(rf"^{name}\s*=\s*(\S+)", text, re.M)
    if not found:
        raise ModelError(f"the model printed no {name}")
    return float(found[-1])


def code_plusargs(boost, tap=0, trims=None):
    banks = ctle_banks(boost)
    arguments = {bank: banks[bank] for bank in ("rs", "cs", "rd", "peak")}
    arguments["tap"] = tap
    for slicer, value in (trims or {}).items():
        arguments[f"trim_{slicer}"] = value
    return arguments


def read_summers(path):
    table = np.loadtxt(path, ndmin=2)
    if table.shape[0] < 2 or table.shape[1] != 3 or not np.all(np.isfinite(table)):
        raise ModelError(f"{path} is not a table of time and two summer outputs")
    return table[:, 0] / PICO, table[:, 1], table[:, 2]


def read_decisions(path):
    table = np.loadtxt(path, ndmin=2)
    if table.shape[0] < 1 or table.shape[1] != 5:
        raise ModelError(f"{path} is not a table of decisions")
    return {"time": table[:, 0] / PICO, "half": table[:, 1].astype(int), "value": table[:, 2],
            "data": table[:, 3].astype(int), "error": table[:, 4].astype(int)}


def align(decisions, sent, first_symbol, settle):
    """The sent bit due at each decision, at the whole-bit delay where the decisions agree best."""
    position = np.floor(decisions["time"] / UNIT_INTERVAL).astype(int) - first_symbol
    best, delay = -1, 0
    for candidate in range(LATENCY_SEARCH):
        index = position - candidate
        known = (index >= settle) & (index < sent.size)
        score = np.count_nonzero(decisions["data"][known] == sent[index[known]])
        if score > best:
            best, delay = score, candidate
    return position - delay, delay


def summer_eye(summer_path, decision_path, sent, first_symbol, settle=16, margin=2):
    """The eye of both summer outputs, pooled, at the model's own sampling instants."""
    time, even, odd = read_summers(summer_path)
    decisions = read_decisions(decision_path)
    index, delay = align(decisions, sent, first_symbol, settle)
    halves = []
    for half, wave in ((0, even), (1, odd)):
        keep = (decisions["half"] == half) & (index >= settle) & (index < sent.size - margin)
        keep &= (decisions["time"] > time[0] + UNIT_INTERVAL) & (decisions["time"] < time[-1] - UNIT_INTERVAL)
        halves.append((time, wave, decisions["time"][keep], sent[index[keep]]))
    return measure.eye(halves, UNIT_INTERVAL), delay


def open_loop(executable, folder, parameters_a, boost, phase, bits, parameters_b=None, tap=0, trims=None, order=7, idle=64,
              seed=1, noise=True, waves=False, blend=0.0):
    """One open-loop run of tb_open; returns its printed figures and, with waves, the summers' eye."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    plusargs = {"model_a": Path(parameters_a).resolve(), "model_b": Path(parameters_b or parameters_a).resolve(),
                **code_plusargs(boost, tap, trims), "phase": f"{phase * PICO:.3f}", "bits": bits, "prbs": order,
                "idle": idle, "seed": seed, "noise": int(noise), "blend": blend}
    if waves:
        plusargs |= {"summer_file": folder / "summers.txt", "decision_file": folder / "decisions.txt"}
    started = time.perf_counter()
    text = run(executable, plusargs, folder)
    result = {"errors": int(printed(text, "errors")), "bits": int(printed(text, "bits")),
              "assertion_failures": int(printed(text, "assertion_failures")), "seconds": time.perf_counter() - started}
    if waves:
        from .prbs import prbs
        sent = prbs(order, bits, 1)
        result["eye"], result["delay"] = summer_eye(folder / "summers.txt", folder / "decisions.txt", sent, idle)
    return result


def centred_phase(executable, folder, parameters, boost, tap=0, trims=None, bits=2000):
    """The bench clock phase that puts the model's sampling instants at the centre of its own summers' eye."""
    first = open_loop(executable, folder, parameters, boost, 0.0, bits, tap=tap, trims=trims, order=7, noise=False, waves=True)
    return float(np.mod(first["eye"].centre, 2 * UNIT_INTERVAL))


def configuration(temperature=None, vdd=None):
    """A configuration under build/model that adds the model's benches to the project's cells and
    locked corners, so that they run with signoff sim outside CI. Its bench model_point
    characterises one temperature and supply of the corner, by default the corner's own."""
    import tomllib
    project = tomllib.loads((ROOT / "signoff" / "mesorx.toml").read_text())
    cells = project["library"]["cells"]
    listed = ", ".join(f'"{cell}"' for cell in cells)
    lines = ['include = "signoff/mesorx.limits.toml"', "", "[library]", f"cells = [{listed}]",
             f'schematic = "{project["library"]["schematic"]}"', ""]
    for cell in project.get("cell", []):
        lines += ["[[cell]]", *(f'{key} = "{value}"' for key, value in cell.items()), ""]
    point = "python3 -m mesorx.characterise" + (f" --temp {temperature:g}" if temperature is not None else "") \
        + (f" --vdd {vdd:g}" if vdd is not None else "")
    for name, command, minutes in (("model_open", "python3 -m mesorx.model bench", 30),
                                   ("model_agreement", "python3 -m mesorx.agreement", 60),
                                   ("model_point", point, 30)):
        lines += ["[[bench]]", f'name = "{name}"', f'command = "{command}"', f"cell = [{listed}]", f"minutes = {minutes}", ""]
    folder = ROOT / "build" / "model"
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "mesorx.toml"
    path.write_text("\n".join(lines))
    return path


def bench(bits, boost):
    """Characterise at the corner's own point, build the model and run it open loop from the centre of its eye."""
    import os
    from . import characterise, parameters
    if not all(os.environ.get(name) for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")):
        raise SystemExit("run the model bench through signoff sim, which sets SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR")
    folder = Path(os.environ["SIGNOFF_DIR"])
    temperature, vdd = float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"])
    values, summary = characterise.characterise(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                                                folder / "characterise", temperature, vdd)
    path = folder / "parameters.txt"
    parameters.write(path, values)
    characterise.report(values, summary)
    executable = executables.built("tb_open")
    phase = centred_phase(executable, folder / "centre", path, boost)
    result = open_loop(executable, folder / "run", path, boost, phase, bits, order=31, waves=False)
    print(f"model_phase_ps = {phase * PICO:.1f}")
    used = os.times()
    print(f"characterise_cpu_s = {used.children_user + used.children_system:.0f}")
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m mesorx.model")
    commands = parser.add_subparsers(dest="command", required=True)
    configure = commands.add_parser("configure", help="write build/model/mesorx.toml for signoff sim")
    configure.add_argument("--temp", type=float, default=None, help="temperature of the bench model_point")
    configure.add_argument("--vdd", type=float, default=None, help="supply of the bench model_point")
    on_corner = commands.add_parser("bench", help="characterise and run open loop, under signoff sim")
    on_corner.add_argument("--boost", type=int, default=8)
    on_corner.add_argument("--bits", type=int, default=100000)
    runs = commands.add_parser("run", help="run the open-loop testbench that make models built from a parameter file")
    runs.add_argument("parameters", type=Path, help="parameter file of point a")
    runs.add_argument("--parameters-b", type=Path, default=None, help="parameter file of point b")
    runs.add_argument("--blend", type=float, default=0.0)
    runs.add_argument("--folder", type=Path, default=ROOT / "build" / "model" / "run")
    runs.add_argument("--boost", type=int, default=8)
    runs.add_argument("--tap", type=int, default=0, help="signed tap code")
    runs.add_argument("--trim", type=int, nargs=4, default=[0, 0, 0, 0], metavar=("DE", "DO", "EE", "EO"))
    runs.add_argument("--phase", type=float, default=None, help="bench clock phase in ps, default the centre of the eye")
    runs.add_argument("--bits", type=int, default=100000)
    runs.add_argument("--prbs", type=int, choices=(7, 31), default=31)
    runs.add_argument("--eye", action="store_true", help="write the summer outputs and print their eye")
    runs.add_argument("--no-noise", action="store_true")
    options = parser.parse_args(argv)

    if options.command == "configure":
        print(f"configuration = {configuration(options.temp, options.vdd).relative_to(ROOT)}")
        return 0
    if options.command == "bench":
        result = bench(options.bits, options.boost)
    else:
        executable = executables.built("tb_open")
        trims = dict(zip(("de", "do", "ee", "eo"), options.trim))
        phase = options.phase / PICO if options.phase is not None else \
            centred_phase(executable, options.folder / "centre", options.parameters, options.boost, options.tap, trims)
        result = open_loop(executable, options.folder, options.parameters, options.boost, phase, options.bits,
                           options.parameters_b, options.tap, trims, options.prbs, noise=not options.no_noise,
                           waves=options.eye, blend=options.blend)
        print(f"model_phase_ps = {phase * PICO:.1f}")
    print(f"errors = {result['errors']}")
    print(f"bits = {result['bits']}")
    print(f"assertion_failures = {result['assertion_failures']}")
    print(f"model_seconds = {result['seconds']:.2f}")
    if "eye" in result:
        print(f"eye_height_mv = {result['eye'].height * 1e3:.2f}")
        print(f"eye_width_ui = {result['eye'].width:.3f}")
        print(f"eye_centre_ps = {result['eye'].centre * PICO:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
