"""Run one bench of signoff/mesorx.toml at the crossed corners of the specified ranges.

The locked corners pair slow transistors with high resistors and capacitors, hot and at low
supply, and fast ones with low resistors and capacitors, cold and at high supply. The crossed
corners pair them the other way. A corner of its own would also run every locked row in CI, so
these runs are made outside CI from a configuration written to build/crossed.
"""

import argparse
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

CORNERS = {
    "ss_cold": {"process": "ss", "vdd": 1.71, "temp": -40, "res": "high", "cap": "high"},
    "ff_hot_low": {"process": "ff", "vdd": 1.71, "temp": 125, "res": "low", "cap": "low"},
    "ss_low_rc": {"process": "ss", "vdd": 1.71, "temp": 125, "res": "low", "cap": "low"},
    "ff_high_rc": {"process": "ff", "vdd": 1.89, "temp": -40, "res": "high", "cap": "high"},
}


def value(item):
    if isinstance(item, bool):
        return "true" if item else "false"
    if isinstance(item, str):
        return '"' + item.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(item, list):
        return "[" + ", ".join(value(entry) for entry in item) + "]"
    if isinstance(item, dict):
        return "{" + ", ".join(f"{key} = {value(entry)}" for key, entry in item.items()) + "}"
    return repr(item)


def configuration(source):
    project = tomllib.loads(source.read_text())
    lines = ['kind = "models"', 'kit = "sky130"', "", "[models]",
             'no_liberty = "crossed-corner runs of the block benches, outside CI"', ""]
    for name, corner in CORNERS.items():
        lines += ["[[corner]]", f'name = "{name}"', *(f"{key} = {value(entry)}" for key, entry in corner.items()), ""]
    if "spice" in project:
        lines += ["[spice]", *(f"{key} = {value(entry)}" for key, entry in project["spice"].items()), ""]
    lines += ["[library]", *(f"{key} = {value(entry)}" for key, entry in project["library"].items()), ""]
    for cell in project.get("cell", []):
        lines += ["[[cell]]", *(f"{key} = {value(entry)}" for key, entry in cell.items()), ""]
    for bench in project.get("bench", []):
        lines += ["[[bench]]", *(f"{key} = {value(entry)}" for key, entry in bench.items()), ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m mesorx.crossed")
    parser.add_argument("bench")
    parser.add_argument("--corner", choices=sorted(CORNERS), action="append", help="default: every crossed corner")
    options = parser.parse_args(argv)

    folder = ROOT / "build" / "crossed"
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "mesorx.toml"
    path.write_text(configuration(ROOT / "signoff" / "mesorx.toml"))
    status = 0
    for corner in options.corner or list(CORNERS):
        done = subprocess.run(["signoff", "sim", str(path.relative_to(ROOT)), options.bench, "--corner", corner], cwd=ROOT)
        status = status or done.returncode
    return status


if __name__ == "__main__":
    sys.exit(main())
