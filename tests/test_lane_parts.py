import pytest

from mesorx.lane_parts import element_nodes, input_load, lane_part, output_drivers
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
                     {"deser": (cells, "deser_1to4", ("d", "ck", "ckshift", "ckw"), input_load)})
    assert "xdesde de_q ck180 ckshift clk_word vddd vss deser_1to4_inputs" in text
    assert "XMshift" not in text and text.count(".subckt deser_1to4_inputs") == 1


DIVIDER = """* a clock buffer with a divider behind it
.subckt clocks ckin rst ck ckdiv vdd vss
XMbp ckb ckin vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1
XMbn ckb ckin vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
XMdp ck ckb vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.68 nf=1
XMdn ck ckb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 nf=1
XMtp tap ckb vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1
XMtn tap ckb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
XMlatch div tap rstx vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
XMrst rstx rst vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
XMop ckdiv div vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1
cck ck vss 3f
.ends
"""


def test_output_drivers_keep_the_cone_of_the_outputs_and_the_gates_on_it(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(DIVIDER)
    name, ports, text = output_drivers(netlist, "clocks", ("ck",))
    kept = [line.split()[0] for line in text.splitlines()[1:-1]]
    assert name == "clocks_drivers" and ports == ["ckin", "ck", "vdd", "vss"]
    assert kept == ["XMbp", "XMbn", "XMdp", "XMdn", "XMtp", "XMtn", "cck"]


def test_output_drivers_refuse_a_missing_output(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(DIVIDER)
    with pytest.raises(SimulationError):
        output_drivers(netlist, "clocks", ("ck400",))


def test_lane_part_leaves_out_the_loads_of_nets_that_a_cut_leaves_undriven(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(DIVIDER.replace(".subckt clocks ckin rst ck ckdiv vdd vss",
                                     ".subckt clk_buf ckp ckn pd rst ck0 ck180 ckshift ck400 clk_word vdd vss")
                     .replace("ckin", "ckp").replace("ckdiv", "clk_word").replace(" ck ", " ck0 ").replace("cck ck ", "cck ck0 "))
    text = lane_part("part", ["clock"], ["ckp", "ck0", "vddc", "vss"],
                     {"clock": (cells, "clk_buf", ("ck0",), output_drivers)})
    assert "xclk ckp ck0 vddc vss clk_buf_drivers" in text
    assert "cclkword" not in text and "cck400" not in text and "cck0 ck0 vss" in text


def test_output_drivers_keep_the_driver_of_a_body_off_the_supplies(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(""".subckt well ckin ck vdd vss
XMbias nwell ckin vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1
XMdp ck ckin vdd nwell sky130_fd_pr__pfet_01v8 l=0.15 w=1.68 nf=1
XMdn ck ckin vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 nf=1
.ends
""")
    _, _, text = output_drivers(netlist, "well", ("ck",))
    assert [line.split()[0] for line in text.splitlines()[1:-1]] == ["XMbias", "XMdp", "XMdn"]
