import pytest

from mesorx.lane_parts import element_nodes, input_load, lane_part
from mesorx.spice import SimulationError

CELL = """* a two-stage buffer
.subckt buffer in out clk vdd vss
XMp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84
+ nf=1
XMn1 mid in vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
XMp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.68 nf=1
XMn2 out mid vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 nf=1
cmid mid vss 2f
XMclk clkb clk vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
.ends
"""


@pytest.fixture
def netlist(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(CELL)
    return path


def test_element_nodes_stop_at_the_model_or_value():
    assert element_nodes("XMn1 mid in vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42") == ["mid", "in", "vss", "vss"]
    assert element_nodes("xbuf a b c vdd vss buffer") == ["a", "b", "c", "vdd", "vss"]
    assert element_nodes("cmid mid vss 2f") == ["mid", "vss"]


def test_input_load_keeps_only_the_elements_on_the_inputs(netlist):
    name, ports, text = input_load(netlist, "buffer", ("in", "clk"))
    assert name == "buffer_inputs" and ports == ["in", "clk", "vdd", "vss"]
    kept = [line.split()[0] for line in text.splitlines()[1:-1]]
    assert kept == ["XMp1", "XMn1", "XMclk"]
    assert "nf=1" in text.splitlines()[1]


def test_input_load_refuses_a_missing_cell_or_port(netlist):
    with pytest.raises(SimulationError):
        input_load(netlist, "nokit_buffer", ("in",))
    with pytest.raises(SimulationError):
        input_load(netlist, "buffer", ("data",))


def test_lane_part_puts_the_deserialisers_input_load_in_their_place(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(""".subckt deser_1to4 d ck ckshift ckw q0 q1 q2 q3 vdd vss
XMdinv_p d_b d vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1
XMshift shift0 d_b q0 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
XMck ck_b ck vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
XMsh sh_b ckshift vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
XMw w_b ckw vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
.ends
""")
    text = lane_part("part", ["deser"], ["de_q", "ck180", "ckshift", "clk_word", "vddd", "vss"],
                     {"deser": (cells, "deser_1to4", ("d", "ck", "ckshift", "ckw"))})
    assert "xdesde de_q ck180 ckshift clk_word vddd vss deser_1to4_inputs" in text
    assert "XMshift" not in text and text.count(".subckt deser_1to4_inputs") == 1
