import os

from .common import ROOT, ModelError

FOLDER = ROOT / "build" / "model"
TOPS = ("tb_open", "tb_closed")


def sources(top):
    """Every file that the executable of top is built from, the generator of the boost decoder
    and the build's own command line included."""
    common = [ROOT / "model" / "rx_lane_model.sv", ROOT / "mesorx" / "model.py"]
    if top == "tb_open":
        return [*common, ROOT / "model" / "tb_open.sv"]
    if top == "tb_closed":
        return [*common, ROOT / "model" / "tb_closed.sv", ROOT / "mesorx" / "closed_loop.py", ROOT / "mesorx" / "boost_table.py",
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
        raise ModelError(f"{reason}; run make models")
    return path(top)
