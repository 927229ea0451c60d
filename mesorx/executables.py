import argparse
import os
import sys
from pathlib import Path

from . import closed_loop, model

ROOT = model.ROOT
FOLDER = ROOT / "build" / "model"
TOPS = ("tb_open", "tb_closed")


def sources(top):
    """Every file that the executable of top is built from, the generator of the boost decoder
    and the build's own command line included."""
    common = [model.MODEL, ROOT / "mesorx" / "model.py"]
    if top == "tb_open":
        return [*common, model.OPEN_LOOP]
    if top == "tb_closed":
        return [*common, closed_loop.TESTBENCH, ROOT / "mesorx" / "closed_loop.py", ROOT / "mesorx" / "boost_table.py",
                ROOT / "spice" / "ctle_codes.csv", *sorted((ROOT / "rtl").glob("*.sv"))]
    raise ValueError(f"no model testbench is named {top}")


def path(top):
    return FOLDER / top / "obj" / top


def stale(top):
    """Why the executable of top must be built again, or None when it is newer than its sources."""
    executable = path(top)
    if not executable.is_file():
        return f"{os.path.relpath(executable, ROOT)} is missing"
    built = executable.stat().st_mtime
    newer = [source for source in sources(top) if not source.is_file() or source.stat().st_mtime > built]
    if newer:
        return f"{os.path.relpath(newer[0], ROOT)} is newer than {os.path.relpath(executable, ROOT)}, or missing"
    return None


def built(top):
    """The executable of top that make models built. The benches run these and never build
    their own, so that the sign-off compiles each testbench once."""
    reason = stale(top)
    if reason:
        raise model.ModelError(f"{reason}; run make models")
    return path(top)


def make(top, jobs=2):
    if top == "tb_open":
        executable = model.build(FOLDER / top, jobs=jobs)
    else:
        executable = closed_loop.build(FOLDER / top, jobs=jobs)
    # Verilator's make may leave an unchanged executable with its old time, so mark it built now.
    executable.touch()
    return executable


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m mesorx.executables")
    parser.add_argument("tops", nargs="*", metavar="TOP", help=f"one of {', '.join(TOPS)}; default both")
    parser.add_argument("--jobs", type=int, default=2)
    options = parser.parse_args(argv)
    if unknown := set(options.tops) - set(TOPS):
        parser.error(f"no model testbench is named {', '.join(sorted(unknown))}")
    for top in options.tops or TOPS:
        reason = stale(top)
        if reason:
            print(f"building {top}: {reason}")
            make(top, options.jobs)
            if stale(top):
                print(f"{top} is still out of date after its build", file=sys.stderr)
                return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
