from pathlib import Path

from .common import CLOCK_PERIOD, control_levels, ctle_banks
from .lane_parts import lane_part, slicer_loads
from .slicer_search import Reading
from .spice import Session, SimulationError

ROOT = Path(__file__).resolve().parent.parent
SLICERS = ("de", "do", "ee", "eo")
CLOCK = {"de": "ck0", "ee": "ck0", "do": "ck180", "eo": "ck180"}
SUMMER = {"de": "sume", "ee": "sume", "do": "sumo", "eo": "sumo"}
PORTS = ["rxp", "rxn", "ckp", "ckn", "pd", "charge", "rs0", "rs1", "rs2", "rs3", "cs0", "cs1", "rd0", "rd1", "peak0", "peak1",
         *(f"tap{i}" for i in range(6)), *(f"trim_{s}{i}" for s in ("de", "do", "ee", "eo") for i in range(7)), "vdda", "vddd",
         "vddc", "0"]
SUPPLIES = ["vdda", "vddd", "vddc"]

# The bench clock's first rising edge; how long after a slicer's clock edge its decision is
# read, which leaves the other half's edge untouched; how long a new code or pad level is given
# to settle before a slicer samples it; where the slicer's input is read, just before it
# samples; the pad step beyond which the input must be seen to settle; how little it may then
# differ from its value one clock period before; and for how many more edges at most.
CLOCK_START = 0.3e-9
READ_AFTER_EDGE = 0.55e-9
SETTLE = 0.45e-9
INPUT_BEFORE_EDGE = 30e-12
LARGE_STEP = 0.5
STEADY = 0.25e-3
STEADY_EDGES = 3
WARM_PERIODS = 1
SAVED = ["xlane.ck0", "xlane.ck180", "xlane.sume_p", "xlane.sume_n", "xlane.sumo_p", "xlane.sumo_n",
         *(f"xlane.{slicer}_q" for slicer in SLICERS)]


def deck(header, cells, title, boost=0, truncation=None):
    """A plain deck of the lane from the pads to the slicers, without the channel: the bench
    transmitter held at a DC differential from 50 ohm a side, the 800 MHz bench clock from 50 ohm
    with real edges, and every control on its own source so that a search can alter it. The
    deserialisers are there as the load of their input and clock inverters, and the clock buffer
    as the part of it that drives ck0, ck180 and ckshift. truncation, where given, is the
    transient's truncation error tolerance in place of ngspice's."""
    levels = control_levels({"tap": 0, **{f"trim_{name}": 0 for name in SLICERS}}, ctle_banks(boost))
    lines = [
        title,
        f".include {header}",
        f".include {cells}",
        f".include {ROOT / 'spice' / 'ctle.spice'}",
        lane_part("lane", ["pad", "ctle", "summers", "slicers", "deser", "clock", "bias"], [*PORTS[:-1], "vss"], slicer_loads(cells)),
        "",
        "* bench transmitter, DC-coupled at the termination's common mode",
        "vpadp rxp_open 0 {2*vdd/3}",
        "vpadn rxn_open 0 {2*vdd/3}",
        "rpadp rxp_open rxp 50",
        "rpadn rxn_open rxn 50",
        "",
        "* bench clock, 800 MHz through 50 ohm",
        f"vckp ckp_open 0 pulse(0.7 1.1 {CLOCK_START:.6e} 50p 50p 575p {CLOCK_PERIOD:.6e})",
        f"vckn ckn_open 0 pulse(1.1 0.7 {CLOCK_START:.6e} 50p 50p 575p {CLOCK_PERIOD:.6e})",
        "rckp ckp_open ckp 50",
        "rckn ckn_open ckn 50",
        "",
        "* supplies and codes",
        *(f"v{name} {name} 0 {{vdd}}" for name in SUPPLIES),
        *(f"vc_{name} {name} 0 {'{vdd}' if level else 0}" for name, level in levels.items() if name in PORTS),
        "",
        "xlane " + " ".join(PORTS) + " lane",
        "",
        ".options klu noinit" + (f" trtol={truncation}" if truncation else ""),
        ".end",
    ]
    return "\n".join(lines) + "\n"


def code_bits(code):
    """A signed trim code as the levels of its seven pins: magnitude, then sign."""
    if not -63 <= code <= 63 or int(code) != code:
        raise ValueError(f"trim code {code} is outside -63..+63")
    magnitude = abs(int(code))
    return [(magnitude >> i) & 1 for i in range(6)] + [int(code < 0)]


class Lane:
    """The lane deck run as one transient that pauses after each decision that a search asks
    for, so that codes and the pad level can be changed between one slicer's decisions."""

    def __init__(self, header, cells, folder, vdd, name, boost=0, truncation=None):
        self.vdd = vdd
        self.session = Session(deck(header, cells, f"mesorx slicers on the lane front end, {name}", boost, truncation), folder, name)
        self.session.command("save " + " ".join(f"v({node})" for node in SAVED))
        self.codes = {slicer: 0 for slicer in SLICERS}
        self.pad = 0.0
        self.changed = {"pad": 0.0, **{slicer: 0.0 for slicer in SLICERS}}
        self.time = CLOCK_START + WARM_PERIODS * CLOCK_PERIOD
        self.large = True
        self.session.advance(self.time, "tran 25p 10u")
        self.edges = {clock: self.session.measure(f"tran edge_{clock} when v(xlane.{clock})={vdd / 2:.6g} rise=last")
                      for clock in ("ck0", "ck180")}
        self.periods = 0

    def close(self):
        self.session.close()

    def set_code(self, slicer, code):
        bits = code_bits(code)
        if code == self.codes[slicer]:
            return
        self.session.command("\n".join(f"alter vc_trim_{slicer}{i} dc = {self.vdd if bit else 0:.6g}" for i, bit in enumerate(bits)))
        self.codes[slicer] = code
        self.changed[slicer] = self.time

    def set_pad(self, differential):
        """The bench transmitter's open-circuit differential, in volts."""
        if differential == self.pad:
            return
        self.session.command(f"alter vpadp dc = {2 * self.vdd / 3 + differential / 2:.9g}\n"
                             f"alter vpadn dc = {2 * self.vdd / 3 - differential / 2:.9g}")
        self.large = self.large or abs(differential - self.pad) > LARGE_STEP
        self.pad = differential
        self.changed["pad"] = self.time

    def next_edge(self, slicers):
        """The first edge of the slicers' clock that comes after their codes and the pad level
        have settled."""
        clocks = {CLOCK[slicer] for slicer in slicers}
        if len(clocks) != 1:
            raise ValueError(f"slicers {slicers} do not share a clock")
        ready = max(max(self.changed[slicer] for slicer in slicers), self.changed["pad"], self.time - READ_AFTER_EDGE) + SETTLE
        edge = self.edges[clocks.pop()]
        while edge < ready:
            edge += CLOCK_PERIOD
        return edge

    def evaluate(self, *slicers):
        """Run to the next decision of slicers that share a clock and read each: the decision and
        the differential at its input just before it sampled. Returns {slicer: Reading}.

        A pad step of a volt or more, as from code +63 to code -8, drives the CTLE out of its
        linear range, and the first decision after it disagreed with the input read 30 ps before
        it by several millivolts. So after a pad step beyond LARGE_STEP, and while any input then
        differs by more than STEADY from its value one clock period before, the decision at the
        next edge is read in its place, up to STEADY_EDGES more edges. The summer's output
        ripples by about 0.4 mV within a period even when settled, so the input is compared at
        the same point of the clock. A slicer whose output is still between the rails when it is
        read, as one can be at ss and 125 C with its input within microvolts of its threshold, is
        read again at the next edge in the same way."""
        for attempt in range(STEADY_EDGES + 1):
            edge = self.next_edge(slicers)
            stop = edge + READ_AFTER_EDGE
            if stop > self.time:
                self.periods += (stop - self.time) / CLOCK_PERIOD
                self.session.advance(stop, "tran 25p 10u")
                self.time = stop
            found = {slicer: self.read(slicer, edge, stop) for slicer in slicers}
            decided = all(decision is not None for decision, _, _ in found.values())
            steady = all(abs(moved) <= STEADY for _, _, moved in found.values())
            if decided and (not self.large or attempt and steady):
                break
        self.large = False
        for slicer, (decision, _, _) in found.items():
            if decision is None:
                raise SimulationError(f"slicer {slicer} left q between the rails at {STEADY_EDGES + 1} edges in a row")
        return {slicer: Reading(decision, value) for slicer, (decision, value, _) in found.items()}

    def read(self, slicer, edge, stop):
        """A slicer's decision at an edge (None while its output is between the rails), the
        differential at its input just before, and how far that moved over the clock period before."""
        level = self.session.measure(f"tran q find v(xlane.{slicer}_q) at={stop:.6e}")
        decision = None if 0.3 * self.vdd <= level <= 0.7 * self.vdd else int(level > self.vdd / 2)
        summer, sample = SUMMER[slicer], edge - INPUT_BEFORE_EDGE
        inputs = []
        for time in (sample - CLOCK_PERIOD, sample):
            positive = self.session.measure(f"tran inputp find v(xlane.{summer}_p) at={time:.6e}")
            negative = self.session.measure(f"tran inputn find v(xlane.{summer}_n) at={time:.6e}")
            inputs.append(positive - negative)
        return decision, inputs[1], inputs[1] - inputs[0]
