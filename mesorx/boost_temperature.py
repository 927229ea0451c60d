import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TEMPERATURES = (-40, -10, 27, 95, 125)
RUNS = ROOT / "build" / "signoff" / "mesorx.sim.ctle_ac" / "spec" / "ctle_ac"


class BoostError(ValueError):
    pass


def boost_db(log, code):
    """The boost at 800 MHz over DC that the ctle_ac deck printed for one code, the last one printed."""
    if not 0 <= code <= 15:
        raise BoostError(f"code {code} is outside 0 to 15")
    found = re.findall(rf"^boost_db_c{code:02d}\s*=\s*(\S+)", log, re.M)
    if not found:
        raise BoostError(f"the run printed no boost for code {code}")
    try:
        value = float(found[-1])
    except ValueError:
        raise BoostError(f"boost_db_c{code:02d} = {found[-1]!r} is not a number") from None
    if value != value or abs(value) == float("inf"):
        raise BoostError(f"boost_db_c{code:02d} is not finite")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m mesorx.boost_temperature",
                                     description="the boost at one code against temperature, from the runs of "
                                                 "signoff sim signoff/mesorx.toml ctle_ac --at temp=...")
    parser.add_argument("--code", type=int, required=True)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--runs", type=Path, default=RUNS)
    options = parser.parse_args(argv)
    print(f"CTLE boost at 800 MHz over DC, code {options.code}, {options.corner} corner (schematic, ctle_ac bench)")
    print("temperature_c  boost_db")
    for temperature in TEMPERATURES:
        log = options.runs / f"{options.corner}_temp_{float(temperature)}" / "run.log"
        if not log.is_file():
            raise SystemExit(f"{log} is missing; run signoff sim with --at temp=... first")
        print(f"{temperature:13d}  {boost_db(log.read_text(), options.code):8.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
