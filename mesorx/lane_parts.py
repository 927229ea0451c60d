import re
from pathlib import Path

from .spice import SimulationError

ROOT = Path(__file__).resolve().parent.parent

GROUPS = {
    "pad": {"xesd", "cpadp", "cpadn", "xterm"},
    "ctle": {"xctle", "cctlep", "cctlen"},
    "summers": {"xsume", "xsumo", "csumep", "csumen", "csumop", "csumon"},
    "slicers": {"xde", "xee", "xdo", "xeo", "cdeq", "cdeqb", "cdoq", "cdoqb", "ceeq", "ceoq"},
    "deser": {"xdesde", "xdesdo", "xdesee", "xdeseo"},
    "clock": {"xclk", "cck0", "cck180", "cckshift", "cck400", "cclkword"},
    "bias": {"xbias", "cibctle1", "cibctle2", "cibsume", "cibsumo", "cibde", "cibdo", "cibee", "cibeo"},
}


def lane_elements():
    """The element lines of the lane level, each under its instance name."""
    elements = {}
    for line in re.sub(r"\n\+", " ", (ROOT / "spice" / "rx_lane.spice").read_text()).splitlines():
        words = line.split()
        if not words or words[0].startswith("*") or words[0].lower().startswith((".subckt", ".ends")):
            continue
        elements[words[0].lower()] = line
    known = set().union(*GROUPS.values())
    if unknown := set(elements) - known:
        raise SimulationError(f"spice/rx_lane.spice has elements that no bench group holds: {sorted(unknown)}")
    return elements


def subcircuit(netlist, cell):
    """A cell's ports and element lines from a netlist file, continuation lines joined."""
    text = re.sub(r"\n\+", " ", Path(netlist).read_text())
    found = re.search(rf"(?ims)^\.subckt\s+{re.escape(cell)}\s+([^\n]*)\n(.*?)^\.ends\b", text)
    if not found:
        raise SimulationError(f"{netlist} holds no subcircuit {cell}")
    ports = [word for word in found.group(1).split() if "=" not in word]
    lines = [line for line in found.group(2).splitlines() if line.strip() and not line.lstrip().startswith("*")]
    return ports, lines


def element_nodes(line):
    """The nodes of an element line: every word after the name up to the model or value."""
    words = line.split()
    end = next((index for index, word in enumerate(words) if "=" in word), len(words))
    if words[0][0].lower() == "x":
        return words[1:end - 1]
    return words[1:3]


def input_load(netlist, cell, inputs, supplies=("vdd", "vss")):
    """The load that a cell puts on its inputs: a subcircuit of the cell's own elements that touch
    an input port, with the input ports and the supplies as its ports."""
    ports, lines = subcircuit(netlist, cell)
    if missing := [port for port in (*inputs, *supplies) if port not in ports]:
        raise SimulationError(f"{cell} has no ports {missing}")
    kept = [line for line in lines if set(element_nodes(line)) & set(inputs)]
    if not kept:
        raise SimulationError(f"no element of {cell} touches its inputs {list(inputs)}")
    name = f"{cell}_inputs"
    return name, [*inputs, *supplies], "\n".join([f".subckt {name} " + " ".join([*inputs, *supplies]), *kept, f".ends {name}"]) + "\n"


def output_drivers(netlist, cell, outputs, supplies=("vdd", "vss")):
    """The part of a cell that drives its outputs: every element whose channel, or both ends,
    reaches an output through the channels of others, the elements that drive their gates in turn,
    and as their load each other element with its gate on one of those nets. The subcircuit's
    ports are the cell's ports that its elements touch."""
    ports, lines = subcircuit(netlist, cell)
    if missing := [port for port in (*outputs, *supplies) if port not in ports]:
        raise SimulationError(f"{cell} has no ports {missing}")

    # A body on a net other than a supply is kept driven as a channel node is, so that no well
    # of a kept device floats.
    def roles(line):
        nodes = element_nodes(line)
        if line.split()[0][0].lower() == "x" and len(nodes) == 4:
            drain, gate, source, body = nodes
            return {drain, source, body} - set(supplies), {gate} - set(supplies)
        return set(nodes) - set(supplies), set()

    nets, kept = set(outputs), []
    grown = True
    while grown:
        grown = False
        for line in lines:
            channel, gate = roles(line)
            if line not in kept and channel & nets:
                kept.append(line)
                nets |= channel | gate
                grown = True
    kept += [line for line in lines if line not in kept and roles(line)[1] & nets]
    touched = {node for line in kept for node in element_nodes(line)}
    used = [port for port in ports if port in touched or port in supplies]
    name = f"{cell}_drivers"
    return name, used, "\n".join([f".subckt {name} " + " ".join(used), *[line for line in lines if line in kept],
                                  f".ends {name}"]) + "\n"


def deser_loads(netlist):
    """The deserialisers as the load of the slicers and the clock buffer: their input and clock
    inverters. The shift registers behind them took about 40 % of a slicer bench's time and drive
    nothing that those benches read."""
    return {"deser": (netlist, "deser_1to4", ("d", "ck", "ckshift", "ckw"), input_load)}


def slicer_loads(netlist):
    """The deserialisers and the clock buffer as the slicer benches need them. The deserialisers
    are the load of their data and bit clock inverters. The clock buffer is the part that drives
    ck0, ck180 and ckshift, with its dividers and start-up register left out. Those are about a
    third of the elements of a slicer bench and drive only clk_word and ck400, which there only
    the deserialisers' word inverters read."""
    return {"deser": (netlist, "deser_1to4", ("d", "ck", "ckshift"), input_load),
            "clock": (netlist, "clk_buf", ("ck0", "ck180", "ckshift"), output_drivers)}


def lane_part(name, groups, ports, loads=None):
    """A subcircuit of the lane level that holds only the named groups, with its wire estimates.

    loads maps a group to (netlist, cell, nets, cut): each instance of that cell in the group is
    replaced by cut(netlist, cell, nets), input_load or output_drivers, so that a bench that needs
    a block only as the load of the stage before it, or only as the driver of some of its outputs,
    does not simulate the whole block. An element of the group on a net that the cut left with
    no port is left out with it.
    """
    elements = lane_elements()
    lines, definitions, dropped = [], [], set()
    for group in groups:
        for instance in sorted(GROUPS[group]):
            if instance not in elements:
                continue
            line = elements[instance]
            if loads and group in loads and instance.startswith("x"):
                netlist, cell, nets, cut = loads[group]
                words = line.split()
                if words[-1].lower() != cell:
                    raise SimulationError(f"{instance} is not an instance of {cell}")
                cell_ports, _ = subcircuit(netlist, cell)
                part, part_ports, text = cut(netlist, cell, nets)
                if text not in definitions:
                    definitions.append(text)
                nodes = dict(zip(cell_ports, words[1:-1]))
                dropped |= set(nodes.values()) - {nodes[port] for port in part_ports}
                line = " ".join([instance, *(nodes[port] for port in part_ports), part])
            lines.append(line)
    active = {node for line in lines if line[0].lower() != "c" for node in element_nodes(line)}
    lines = [line for line in lines if not set(element_nodes(line)) & (dropped - active)]
    nets = {word for line in lines for word in line.split()[1:]}
    if missing := [port for port in ports if port not in nets]:
        raise SimulationError(f"{name} has no net for ports {missing}")
    return "".join(definitions) + "\n".join([f".subckt {name} " + " ".join(ports), *lines, f".ends {name}"]) + "\n"
