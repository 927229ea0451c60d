import os
import shutil
from pathlib import Path

import pytest

from mesorx.device_deck import DeviceError, Netlist, bench, devices, expand, find, judged, subcircuit
from mesorx.spice import SimulationError

SCHEMATIC = """** sch_path: cell.sch
**.subckt cell a b g bias vss
XMA a g b vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' mult=1 m=1
XMT b bias vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=5 nf=1 mult=2 m=2
XR a g vss sky130_fd_pr__res_high_po W=0.69 L=2 mult=1 m=1
**.ends
.end
"""

# XMA drawn as two fingers, the second with its drain and source the other way round, XMT as
# two, and XR by the generator
EXTRACTED = """* cell, extracted by Magic
.subckt cell a b g bias vss
X0 a g b vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=2.58 as=0.3 ps=1.3 w=2 l=0.15
X1 b g a vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=1.3 as=0.58 ps=2.58 w=2 l=0.15
X2 b bias vss vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.5
X3 vss bias b vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.5
X4 g a vss sky130_fd_pr__res_high_po_0p69 l=2
Cw0 a vss 1e-15
.ends
"""

ABOVE = """.subckt top a b g bias vss
xcell a b g bias vss cell
.ends
"""

DECK = "xtop a b g bias 0 top\n"


def netlist(extracted=EXTRACTED, schematic=SCHEMATIC):
    return Netlist(extracted, [ABOVE, DECK], lambda cell: schematic)


def test_a_device_drawn_as_fingers_is_found_with_its_swapped_finger():
    fingers = netlist().resolve("xtop.xcell.xma")
    assert [(finger.name, finger.swapped) for finger in fingers] == [("x0", False), ("x1", True)]


def test_a_device_with_m_is_found_as_wide_as_w_times_m():
    assert [finger.name for finger in netlist().resolve("xtop.xcell.xmt")] == ["x2", "x3"]


def test_two_matches_are_found_in_both_orders():
    lines = EXTRACTED.splitlines()
    x2, x3 = lines.index(next(line for line in lines if line.startswith("X2"))), lines.index(next(line for line in lines if line.startswith("X3")))
    lines[x2], lines[x3] = lines[x3], lines[x2]
    swapped = "\n".join(lines) + "\n"
    assert [finger.name for finger in netlist(swapped).resolve("xtop.xcell.xmt")] == ["x2", "x3"]
    assert netlist(swapped).paths("xtop.xcell.xmt") == netlist().paths("xtop.xcell.xmt") == ["xtop.xcell.x2", "xtop.xcell.x3"]


def test_a_device_that_is_not_there_fails():
    with pytest.raises(DeviceError, match="no device matches"):
        netlist(EXTRACTED.replace("X4 g a vss", "X4 g b vss")).resolve("xtop.xcell.xr")
    with pytest.raises(DeviceError, match="has no device"):
        netlist().resolve("xtop.xcell.xmissing")
    with pytest.raises(DeviceError, match="no instance"):
        netlist().resolve("xtop.xother.xma")


def test_a_missing_finger_fails_on_width():
    with pytest.raises(DeviceError, match="wide"):
        netlist(EXTRACTED.replace("X3 vss bias b vss", "X3 vss bias vss vss")).resolve("xtop.xcell.xmt")


def test_two_schematic_devices_alike_fail():
    schematic = SCHEMATIC.replace("**.ends", "XMB a g b vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2 m=1\n**.ends")
    with pytest.raises(DeviceError, match="shares"):
        netlist(schematic=schematic).resolve("xtop.xcell.xma")


@pytest.mark.parametrize("garbled", [
    EXTRACTED.replace("w=2 l=0.15", "w=2 l=", 1),
    EXTRACTED.replace("w=2 l=0.15", "w=two l=0.15", 1),
    EXTRACTED.replace("sky130_fd_pr__nfet_01v8 ad=0.58", "nfet ad=0.58", 1),
    EXTRACTED.replace(".ends\n", ""),
    EXTRACTED.replace(".subckt cell", ".subckt other"),
    EXTRACTED + EXTRACTED,
])
def test_a_garbled_netlist_fails(garbled):
    with pytest.raises(DeviceError):
        netlist(garbled).resolve("xtop.xcell.xma")


def test_a_foreach_list_names_every_finger():
    deck = "  foreach device xtop.xcell.xma xtop.xcell.xmt\n"
    assert expand(deck, netlist()) == "  foreach device xtop.xcell.x0 xtop.xcell.x1 xtop.xcell.x2 xtop.xcell.x3\n"


def test_a_parameter_that_adds_up_is_summed_and_another_fails():
    summed = expand("let g = @m.xtop.xcell.xma.msky130_fd_pr__nfet_01v8[gds]\n", netlist())
    assert summed == "let g = (@m.xtop.xcell.x0.msky130_fd_pr__nfet_01v8[gds] + @m.xtop.xcell.x1.msky130_fd_pr__nfet_01v8[gds])\n"
    with pytest.raises(DeviceError, match="does not add up"):
        expand("let v = @m.xtop.xcell.xma.msky130_fd_pr__nfet_01v8[vds]\n", netlist())


def test_a_save_and_a_generated_resistor_are_named():
    saved = expand(".save v(a) @m.xtop.xcell.xma.msky130_fd_pr__nfet_01v8[vds]\n", netlist())
    assert saved == ".save v(a) @m.xtop.xcell.x0.msky130_fd_pr__nfet_01v8[vds] @m.xtop.xcell.x1.msky130_fd_pr__nfet_01v8[vds]\n"
    assert expand("let r = @r.xtop.xcell.xr.rbody[resistance]\n", netlist()) == "let r = @r.xtop.xcell.x4.x0.rbody[resistance]\n"


def test_the_schematic_finds_itself():
    schematic = netlist(extracted=SCHEMATIC.replace("**.subckt", ".subckt").replace("**.ends", ".ends"))
    assert [(finger.name, finger.swapped, finger.wrapped) for finger in schematic.resolve("xtop.xcell.xr")] == [("xr", False, False)]
    assert schematic.paths("xtop.xcell.xma") == ["xtop.xcell.xma"]


def test_the_swapped_finger_is_turned_round_and_nothing_else():
    found = netlist()
    found.resolve("xtop.xcell.xma")
    text = found.oriented()
    turned = devices(subcircuit(text, "cell"))
    assert turned["x1"].nets == ("a", "g", "b", "vss")
    assert (turned["x1"].parameters["ad"], turned["x1"].parameters["as"]) == ("0.58", "0.3")
    assert turned["x0"] == devices(subcircuit(EXTRACTED, "cell"))["x0"]
    assert "Cw0 a vss 1e-15" in text


def test_figures_are_read_and_a_margin_never_read_fails():
    assert judged("worst_margin_mv = 120.5\nworst_margin_code = 3\nnote = 1\n") == {
        "worst_margin_mv": 120.5, "worst_margin_code": 3, "note": 1}
    with pytest.raises(SimulationError, match="never read"):
        judged("worst_margin_mv = 10000\nworst_margin_code = 3\n")
    with pytest.raises(SimulationError, match="no device"):
        judged("worst_margin_mv = 50\nworst_margin_code = -1\n")
    with pytest.raises(SimulationError):
        judged("worst_margin_mv = nan-ish\n")
    with pytest.raises(SimulationError):
        judged("nothing printed\n")


MODELS = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A" / "libs.tech" / "combined"
HEADER = [
    ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1",
    *(f".include {MODELS}/continuous/{name}.spice" for name in
      ("parameters_fet_tt", "parameters_res_nom", "parameters_cap_nom", "models_global", "models_fet", "models_resistors",
       "models_capacitors")),
    f".include {MODELS}/corners/tt.spice",
    f".include {MODELS}/rescap/res_typical__cap_typical.spice",
    ".temp 27",
]
BENCH = """device margin
.include above.spice
vsupply a 0 1.0
vsource b 0 0.1
vgate g 0 0.9
vbias bias 0 0.7
xtop a b g bias 0 top
.control
op
let lowest = 10000
let k = 0
foreach device xtop.xcell.xma
  let margin = 1000 * (@m.{$device}.msky130_fd_pr__nfet_01v8[vds] - @m.{$device}.msky130_fd_pr__nfet_01v8[vdsat])
  if margin < lowest
    let lowest = margin
  end
end
let g = 1e6 * @m.xtop.xcell.xma.msky130_fd_pr__nfet_01v8[gds]
echo "pair_margin_mv = $&lowest"
echo "pair_margin_code = $&k"
echo "pair_gds_us = $&g"
.endc
.end
"""


@pytest.mark.skipif(shutil.which("ngspice") is None or not MODELS.is_dir(), reason="ngspice and the kit's models are needed")
def test_a_swapped_finger_reads_as_the_schematic_does(tmp_path):
    (tmp_path / "header.spice").write_text("\n".join(HEADER) + "\n")
    (tmp_path / "above.spice").write_text(ABOVE)
    (tmp_path / "deck.sp").write_text(BENCH)
    schematic_cell = tmp_path / "build" / "xschem" / "cell.spice"
    schematic_cell.parent.mkdir(parents=True)
    schematic_cell.write_text(SCHEMATIC)
    results = []
    for name, text in (("schematic", SCHEMATIC.replace("**.subckt", ".subckt").replace("**.ends", ".ends")), ("extracted", EXTRACTED)):
        folder = tmp_path / name
        folder.mkdir()
        (folder / "netlist.spice").write_text(text)
        results.append(bench(tmp_path / "deck.sp", tmp_path / "header.spice", folder / "netlist.spice", folder, root=tmp_path))
    schematic, extracted = results
    assert (schematic["devices_named"], schematic["devices_found"]) == (1, 1)
    assert (extracted["devices_named"], extracted["devices_found"]) == (1, 2)
    assert 200 < schematic["pair_margin_mv"] < 900
    # the two netlists give the fingers other junction areas; a finger read the wrong way round
    # gives about -1 V
    assert extracted["pair_margin_mv"] == pytest.approx(schematic["pair_margin_mv"], abs=20)
    # gds adds up over the two fingers, one of which alone gives about half; separate fingers of
    # 2 um and one device of two fingers fall in different bins of the kit's model
    assert extracted["pair_gds_us"] == pytest.approx(schematic["pair_gds_us"], rel=0.25)


def test_a_deck_that_names_no_device_fails(tmp_path):
    (tmp_path / "above.spice").write_text(ABOVE)
    (tmp_path / "deck.sp").write_text("no devices\n.include above.spice\nxtop a b g bias 0 top\n.control\nop\n.endc\n.end\n")
    (tmp_path / "netlist.spice").write_text(EXTRACTED)
    with pytest.raises(DeviceError, match="names no device"):
        bench(tmp_path / "deck.sp", tmp_path / "header.spice", tmp_path / "netlist.spice", tmp_path, root=tmp_path)
