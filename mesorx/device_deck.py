import argparse
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from .spice import SimulationError, run

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = "build/xschem/{cell}.spice"
WIDTH_TOLERANCE = 0.01
# parameters that add up over the fingers of one device; any other parameter of a device drawn as
# several fingers is read finger by finger in a foreach loop
ADDITIVE = {"gds", "gm", "gmbs", "cgg", "cdd", "css", "cgso", "cgdo", "capbd", "capbs", "resistance"}
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd", "nrd": "nrs", "nrs": "nrd"}
RESISTOR = re.compile(r"sky130_fd_pr__res_(\w+?)_po(?:_(\d+)p(\d+))?$")
REFERENCE = re.compile(r"@([mr])\.([\w.]+)\.(\w+)\[(\w+)\]")
PARAMETER = re.compile(r"(\w+)=('[^']*'|\"[^\"]*\"|[^\s'\"]+)")
FIGURE = re.compile(r"^([a-z]\w*) = (\S+)$", re.M)
UNREAD_MV = 9999


class DeviceError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    nets: tuple
    model: str
    parameters: dict

    @property
    def mos(self):
        return "fet_" in self.model

    @property
    def wrapped(self):
        """A generated resistor, such as sky130_fd_pr__res_high_po_0p69, holds the kit's generic
        one as x0."""
        found = RESISTOR.match(self.model)
        return bool(found and found.group(2))

    def number(self, name, default=None):
        value = self.parameters.get(name)
        if value is None:
            if default is None:
                raise DeviceError(f"{self.name} has no {name}")
            return default
        try:
            return float(value)
        except ValueError:
            raise DeviceError(f"{self.name} has {name}={value}, not a number") from None

    def width(self):
        """The whole width; xschem writes a multiplier as both mult and m, and ngspice takes m."""
        return self.number("w") * self.number("m", 1)

    def signature(self):
        """What each of a device's fingers shares with it: the model, a resistor's width, the
        gate and bulk, and the drain and source or a two-terminal device's nets in either order."""
        found = RESISTOR.match(self.model)
        if found and found.group(2):
            model, width = f"sky130_fd_pr__res_{found.group(1)}_po", float(f"{found.group(2)}.{found.group(3)}")
        elif found:
            model, width = self.model, self.number("w")
        else:
            model, width = self.model, None
        if self.mos:
            if len(self.nets) != 4:
                raise DeviceError(f"{self.name} is a transistor with {len(self.nets)} nets")
            drain, gate, source, bulk = self.nets
            return model, width, gate, bulk, tuple(sorted((drain, source)))
        return model, width, tuple(sorted(self.nets[:2])), self.nets[2:]


@dataclass(frozen=True)
class Finger:
    name: str
    swapped: bool
    wrapped: bool


def joined_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def parse_device(line):
    words = line.split()
    model = next((index for index, word in enumerate(words) if word.lower().startswith("sky130_fd_pr__")), None)
    if model is None or model < 3:
        raise DeviceError(f"no kit device in: {line}")
    rest = line.split(None, model + 1)[model + 1] if len(words) > model + 1 else ""
    parameters = {name.lower(): value.strip("'\"") for name, value in PARAMETER.findall(rest)}
    if PARAMETER.sub("", rest).strip():
        raise DeviceError(f"a parameter without a value in: {line}")
    return Device(words[0].lower(), tuple(net.lower() for net in words[1:model]), words[model].lower(), parameters)


def subcircuit(text, name):
    """The lines of one subcircuit, continuations joined; xschem's commented .subckt counts."""
    found, inside = None, None
    for line in joined_lines(text):
        words = line.split()
        head = words[0].lower().lstrip("*") if words else ""
        if head == ".subckt" and len(words) > 1 and words[1].lower() == name:
            if inside is not None or found is not None:
                raise DeviceError(f"the netlist defines {name} twice")
            inside = [line]
        elif inside is not None:
            inside.append(line)
            if head == ".ends":
                found, inside = inside, None
    if inside is not None:
        raise DeviceError(f"{name} has no .ends")
    if found is None:
        raise DeviceError(f"the netlist has no subcircuit {name}")
    return found


def devices(lines):
    """The kit devices of a subcircuit's lines, by lower-case instance name."""
    found = {}
    for line in lines[1:-1]:
        if not line.strip() or line.lstrip()[0] not in "xX":
            continue
        device = parse_device(line)
        if device.name in found:
            raise DeviceError(f"{device.name} is named twice")
        found[device.name] = device
    return found


def find(reference, targets, schematic):
    """The devices of targets that make up the schematic device reference: each with its
    signature, and a transistor's together as wide as it. A finger whose drain and source lie the
    other way round is marked swapped. No other device of the schematic may share the signature."""
    signature = reference.signature()
    if any(other.name != reference.name and other.signature() == signature for other in schematic.values()):
        raise DeviceError(f"{reference.name} shares its model and nets with another device of its schematic")
    matches = sorted((target for target in targets.values() if target.signature() == signature), key=lambda d: d.name)
    if not matches:
        raise DeviceError(f"no device matches {reference.name} ({reference.model} on {' '.join(reference.nets)})")
    if reference.mos:
        width = sum(match.width() for match in matches)
        if abs(width - reference.width()) > WIDTH_TOLERANCE * reference.width():
            raise DeviceError(f"{reference.name} is {reference.width():g} um wide and the devices that match it {width:g} um")
    elif len(matches) > 1:
        raise DeviceError(f"{reference.name} matches {len(matches)} devices: {' '.join(m.name for m in matches)}")
    return [Finger(match.name, reference.mos and match.nets[0] != reference.nets[0], match.wrapped) for match in matches]


def instances(texts):
    """Each subcircuit's instances and their masters, {subcircuit: {instance: master}}; the top
    level of a deck is the subcircuit ''."""
    found, scope = {"": {}}, ""
    for text in texts:
        for line in joined_lines(text):
            words = line.split()
            if not words:
                continue
            head = words[0].lower()
            if head == ".subckt":
                scope = words[1].lower()
                found.setdefault(scope, {})
            elif head == ".ends":
                scope = ""
            elif head[0] == "x":
                master = [word for word in words[1:] if "=" not in word]
                if master:
                    found[scope][head] = master[-1].lower()
    return found


class Netlist:
    """A simulated netlist read against the cells' schematics, so that an instance path of the
    schematic, such as xpath.xctle.xstage1.xmip, names the devices that make it up here."""

    def __init__(self, text, above, schematic):
        self.text = text
        self.above = instances(above)
        self.schematic = schematic
        self.fingers = {}

    def resolve(self, path):
        parts = path.lower().split(".")
        scope = ""
        for part in parts[:-1]:
            master = self.above.get(scope, {}).get(part)
            if master is None:
                raise DeviceError(f"{path}: {scope or 'the deck'} has no instance {part}")
            scope = master
        key = (scope, parts[-1])
        if key not in self.fingers:
            reference = devices(subcircuit(self.schematic(scope), scope))
            if parts[-1] not in reference:
                raise DeviceError(f"{path}: the schematic of {scope} has no device {parts[-1]}")
            self.fingers[key] = find(reference[parts[-1]], devices(subcircuit(self.text, scope)), reference)
        return self.fingers[key]

    def elements(self, path, inner):
        """The path of inner, an element of the kit's model, in each device that makes up the
        schematic device at path."""
        stem = path.lower().rsplit(".", 1)[0]
        return [f"{stem}.{finger.name}.{'x0.' if finger.wrapped else ''}{inner}" for finger in self.resolve(path)]

    def paths(self, path):
        stem = path.lower().rsplit(".", 1)[0]
        return [f"{stem}.{finger.name}" for finger in self.resolve(path)]

    def oriented(self):
        """The netlist with the drain and source of every finger found so far in the schematic's
        order, the same circuit, so that vds or css means there what it means in the schematic."""
        swaps = {(cell, finger.name) for (cell, _), fingers in self.fingers.items() for finger in fingers if finger.swapped}
        lines, scope = [], ""
        for line in joined_lines(self.text):
            words = line.split()
            head = words[0].lower() if words else ""
            if head == ".subckt":
                scope = words[1].lower()
            elif head == ".ends":
                scope = ""
            elif (scope, head) in swaps:
                device = parse_device(line)
                drain, gate, source, bulk = device.nets
                parameters = " ".join(f"{SWAPPED.get(key, key)}={value if value.split() == [value] else repr(value)}"
                                      for key, value in device.parameters.items())
                line = f"{words[0]} {source} {gate} {drain} {bulk} {device.model} {parameters}"
            lines.append(line)
        return "\n".join(lines) + "\n"


def expand(deck, netlist):
    """The deck with each schematic device named by its devices in the netlist. The paths of a
    `foreach device` list become those of every device that makes each one up, a `.save` saves a
    parameter of each, and any other reference becomes the sum over them, which only a parameter
    that adds up allows."""
    lines = []
    for line in deck.splitlines():
        words = line.split()
        if len(words) > 2 and words[:2] == ["foreach", "device"]:
            indent = line[:len(line) - len(line.lstrip())]
            line = indent + "foreach device " + " ".join(path for word in words[2:] for path in netlist.paths(word))
        elif words and words[0].lower() == ".save":
            saved = []
            for word in words[1:]:
                found = REFERENCE.fullmatch(word)
                if found:
                    kind, path, inner, parameter = found.groups()
                    saved += [f"@{kind}.{element}[{parameter}]" for element in netlist.elements(path, inner)]
                else:
                    saved.append(word)
            line = ".save " + " ".join(saved)
        else:
            line = REFERENCE.sub(lambda found: summed(found, netlist), line)
        lines.append(line)
    return "\n".join(lines) + "\n"


def summed(found, netlist):
    kind, path, inner, parameter = found.groups()
    elements = netlist.elements(path, inner)
    if len(elements) > 1 and parameter.lower() not in ADDITIVE:
        raise DeviceError(f"{path} is made up of {len(elements)} devices, over which its {parameter} does not add up")
    terms = [f"@{kind}.{element}[{parameter}]" for element in elements]
    return terms[0] if len(terms) == 1 else "(" + " + ".join(terms) + ")"


def absolute_includes(deck, root):
    """The deck with each .include line naming its file from the project's root, and those files."""
    lines, paths = [], []
    for line in deck.splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include":
            path = Path(words[1].strip("'\""))
            path = path if path.is_absolute() else root / path
            if not path.is_file():
                raise DeviceError(f"{line.strip()}: no such file")
            paths.append(path)
            line = f".include {path}"
        lines.append(line)
    return "\n".join(lines) + "\n", paths


def judged(output):
    """The figures that the deck printed, each a number. Every worst margin starts at 10 V and
    carries the code where it was found, which stays -1, so a group that judged no device fails."""
    figures = {}
    for name, value in FIGURE.findall(output):
        try:
            figures[name] = float(value)
        except ValueError:
            raise SimulationError(f"{name} = {value} is not a number") from None
    if not figures:
        raise SimulationError("the deck printed no figure")
    for name, value in figures.items():
        if "margin" in name and not name.endswith("_code") and value >= UNREAD_MV:
            raise SimulationError(f"{name} was never read: no device of its group was judged")
        if name.endswith("_code") and value < 0:
            raise SimulationError(f"{name} is {value:g}: no device of its group was judged")
    return figures


def bench(deck_path, header, netlist_path, folder, root=ROOT):
    title, body = Path(deck_path).read_text().split("\n", 1)
    body, includes = absolute_includes(body, root)
    netlist = Netlist(Path(netlist_path).read_text(), [body, *(path.read_text() for path in includes)],
                      lambda cell: (root / SCHEMATIC.format(cell=cell)).read_text())
    body = expand(body, netlist)
    if not netlist.fingers:
        raise DeviceError(f"{deck_path} names no device")
    (Path(folder) / "cells.spice").write_text(netlist.oriented())
    figures = judged(run("\n".join([title, f".include {header}", ".include cells.spice", body]), folder, name="run"))
    figures["devices_named"] = len(netlist.fingers)
    figures["devices_found"] = sum(len(fingers) for fingers in netlist.fingers.values())
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m mesorx.device_deck")
    parser.add_argument("deck", help="a deck that names devices by their schematic instance paths")
    options = parser.parse_args(argv)
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    if not all(os.environ.get(name) for name in names):
        raise SystemExit("run the deck through signoff sim, which sets SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR")
    try:
        figures = bench(options.deck, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_DIR"])
    except (DeviceError, SimulationError, OSError) as error:
        print(f"{options.deck}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
