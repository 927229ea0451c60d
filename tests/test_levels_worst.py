import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
MODELS = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A" / "libs.tech" / "combined"
HEADER = [
    ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1",
    *(f".include {MODELS}/continuous/{name}.spice" for name in
      ("parameters_fet_tt", "parameters_res_nom", "parameters_cap_nom", "models_global", "models_fet")),
    f".include {MODELS}/corners/tt.spice",
    ".temp 27",
]

needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None or not MODELS.is_dir(),
                                   reason="ngspice and the kit's models are needed")


def tail_block():
    """The levels bench's lines that keep the worst stage 1 tail margin and its code."""
    text = (ROOT / "benches" / "levels.sp").read_text()
    found = re.search(r"^    \* stage 1 tails\n(    foreach device .*?\n    end\n)", text, re.M | re.S)
    if not found:
        raise ValueError("benches/levels.sp has no stage 1 tail block")
    return found.group(1)


def run(tmp_path, first, second, block):
    """Two stage 1 tails judged by the bench's block at code 3 with their drains at the levels in
    first, then at code 7 with those in second. Returns the worst margin and its code."""
    netlist = [
        ".subckt stage1 dp dn vss",
        "vgate gate vss 0.75",
        "xmtp dp gate vss vss sky130_fd_pr__nfet_01v8 W=5 L=0.35 nf=1",
        "xmtn dn gate vss vss sky130_fd_pr__nfet_01v8 W=5 L=0.35 nf=1",
        ".ends",
        ".subckt ctle dp dn vss", "xstage1 dp dn vss stage1", ".ends",
        ".subckt path dp dn vss", "xctle dp dn vss ctle", ".ends",
        f"vdp dp 0 {first[0]}", f"vdn dn 0 {first[1]}", "xpath dp dn 0 path",
    ]
    control = [
        ".control", "let lowest = vector(2)", "let lowest = 0 * lowest + 10000", "let where = 0 * lowest - 1",
        "let k = 3", "op", block,
        f"alter vdp dc = {second[0]}", f"alter vdn dc = {second[1]}", "setplot const", "let k = 7", "op", block,
        "setplot const", "let worst = lowest[1]", "let code = where[1]",
        'echo "worst = $&worst"', 'echo "code = $&code"', ".endc", ".end",
    ]
    deck = tmp_path / "deck.sp"
    deck.write_text("levels block test\n" + "\n".join(HEADER + netlist + control) + "\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    output = done.stdout + done.stderr
    worst = re.search(r"^worst = (\S+)$", output, re.M)
    code = re.search(r"^code = (\S+)$", output, re.M)
    if done.returncode or re.search(r"^Error", output, re.M) or not worst or not code:
        raise RuntimeError(output[-2000:])
    return float(worst.group(1)), float(code.group(1))


@needs_ngspice
def test_a_margin_is_vds_less_vdsat_in_millivolts(tmp_path):
    worst, code = run(tmp_path, (0.6, 0.6), (0.6, 0.6), tail_block())
    assert 300 < worst < 600
    assert code == 3


@needs_ngspice
def test_the_lower_side_and_its_code_are_kept_in_both_orders(tmp_path):
    block = tail_block()
    low, _ = run(tmp_path, (0.3, 0.3), (0.3, 0.3), block)
    high, _ = run(tmp_path, (0.6, 0.6), (0.6, 0.6), block)
    assert high - low > 100
    assert run(tmp_path, (0.3, 0.6), (0.6, 0.6), block) == (pytest.approx(low, abs=0.01), 3)
    assert run(tmp_path, (0.6, 0.3), (0.6, 0.6), block) == (pytest.approx(low, abs=0.01), 3)
    assert run(tmp_path, (0.6, 0.6), (0.6, 0.3), block) == (pytest.approx(low, abs=0.01), 7)
    assert run(tmp_path, (0.6, 0.6), (0.3, 0.6), block) == (pytest.approx(low, abs=0.01), 7)


@needs_ngspice
def test_a_device_that_is_not_there_fails(tmp_path):
    block = tail_block().replace("xctle.xstage1.xmtn", "xctle.xstage1.xmissing")
    with pytest.raises(RuntimeError):
        run(tmp_path, (0.3, 0.6), (0.6, 0.6), block)


def test_a_bench_without_the_block_fails(tmp_path, monkeypatch):
    bench = tmp_path / "benches" / "levels.sp"
    bench.parent.mkdir()
    bench.write_text("title\n.control\nop\n.endc\n.end\n")
    monkeypatch.setitem(globals(), "ROOT", tmp_path)
    with pytest.raises(ValueError):
        tail_block()
