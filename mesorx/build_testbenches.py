import argparse
import sys

from . import closed_loop, executables, model


def make(top, jobs=2):
    if top == "tb_open":
        executable = model.build(executables.FOLDER / top, jobs=jobs)
    else:
        executable = closed_loop.build(executables.FOLDER / top, jobs=jobs)
    # Verilator's make may leave an unchanged executable with its old time, so mark it built now.
    executable.touch()
    return executable


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m mesorx.build_testbenches")
    parser.add_argument("tops", nargs="*", metavar="TOP", help=f"one of {', '.join(executables.TOPS)}; default both")
    parser.add_argument("--jobs", type=int, default=2)
    options = parser.parse_args(argv)
    if unknown := set(options.tops) - set(executables.TOPS):
        parser.error(f"no model testbench is named {', '.join(sorted(unknown))}")
    for top in options.tops or executables.TOPS:
        reason = executables.stale(top)
        if reason:
            print(f"building {top}: {reason}")
            make(top, options.jobs)
            if executables.stale(top):
                print(f"{top} is still out of date after its build", file=sys.stderr)
                return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
