import csv
from pathlib import Path

from .spice import SimulationError

ROOT = Path(__file__).resolve().parent.parent
UNIT_INTERVAL = 625e-12
BIT_RATE = 1 / UNIT_INTERVAL
CLOCK_PERIOD = 2 * UNIT_INTERVAL
TRIM_LIMIT = 63
TRIMS = ("de", "do", "ee", "eo")

# The gearbox takes each output on a sky130_fd_sc_hd__dfxtp_1 D pin (1.68 fF in the kit's
# Liberty) at about 100 um of route, and clocks 16 of them directly (1.79 fF each) from clk_word.
GEARBOX_INPUT = 10e-15
GEARBOX_CLOCK = 30e-15

# The lane and the DAC search run at a truncation error tolerance of 2 in place of ngspice's 7.
# At 7 the transient placed a slicer's threshold up to 3.7 mV from the converged one at trim
# code 24 at tt, by an amount that followed the phase of the slicer's clock.
TRUNCATION = 2


class ModelError(RuntimeError):
    pass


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
    levels |= signed_bits("tap", abs(codes["tap"]), codes["tap"] < 0, 5)
    for slicer in TRIMS:
        trim = codes[f"trim_{slicer}"]
        levels |= signed_bits(f"trim_{slicer}", abs(trim), trim < 0, 6)
    return levels
