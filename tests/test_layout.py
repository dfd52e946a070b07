import sys
from collections import Counter
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
import draw  # noqa: E402

NETLIST = """\
.subckt blk a b c vdd vss
xn1 a b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=4 ad=1 as=1 pd=1 ps=1  $ note
xp1 a b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=1 as=1
+ pd=1 ps=1 m=3
xr1 a c vss sky130_fd_pr__res_high_po w=0.35 l=10
xc1_1 a c sky130_fd_pr__cap_mim_m3_1 w=20 l=20
cwire_a a vss 3f
.ends blk
"""


def test_schematic_sizes(tmp_path):
    path = tmp_path / "blk.spice"
    path.write_text(NETLIST)
    ports, devices = draw.read_schematic(path, "blk")
    assert ports == ["a", "b", "c", "vdd", "vss"]
    assert sorted(devices) == ["xc1_1", "xn1", "xp1", "xr1"]
    assert (devices["xn1"].fingers, devices["xn1"].finger_width) == (4, 1.0)
    # m copies count as fingers of the same drawn width
    assert (devices["xp1"].width, devices["xp1"].fingers, devices["xp1"].copies) == (3.0, 3, 3)
    assert devices["xr1"].kind == "res" and devices["xr1"].length == 10


def test_schematic_errors(tmp_path):
    path = tmp_path / "blk.spice"
    path.write_text(NETLIST.replace("sky130_fd_pr__res_high_po", "nokit_res"))
    with pytest.raises(draw.LayoutError, match="not a kit device"):
        draw.read_schematic(path, "blk")
    with pytest.raises(draw.LayoutError, match="no subcircuit"):
        draw.read_schematic(path, "other")


def test_chain_shares_every_neighbour():
    sequence = [("xa", "g", "d1", "s", 0.5), ("xa", "g", "d1", "s", 0.5),
                ("xb", "h", "d2", "s", 0.5), ("xb", "h", "d2", "s", 0.5)]
    strips = draw.chain(sequence)
    assert len(strips) == 1
    for left, right in zip(strips[0], strips[0][1:]):
        assert left.right == right.left


def test_chain_breaks_where_nothing_is_shared():
    strips = draw.chain([("xa", "g", "d1", "s1", 0.5), ("xb", "g", "d2", "s2", 0.5)])
    assert len(strips) == 2


def test_interleave_keeps_every_finger_and_adds_shorted_dummies():
    a = draw.Device("xa", "p", ["d1", "in", "tail", "tail"], 40.0, 0.5, 40)
    b = draw.Device("xb", "p", ["d2", "ref", "tail", "tail"], 40.0, 0.5, 40)
    rows = draw.interleave([a, b], "ABBA", 2)
    fingers = [f for row in rows for strip in row for f in strip]
    counts = Counter(f.device for f in fingers)
    assert counts["xa"] == 40 and counts["xb"] == 40 and counts["dummy"] > 0
    for f in fingers:
        if f.device == "dummy":
            assert f.gate == f.left == f.right
    # each row holds half of each device, so the two share a centroid
    for row in rows:
        per_row = Counter(f.device for strip in row for f in strip)
        assert per_row["xa"] == per_row["xb"] == 20


def test_unit_array_rings_the_units_with_dummies():
    devices = {f"xc1_{k}": draw.Device(f"xc1_{k}", "cap", ["in", "x"], 20, 20) for k in range(5)}
    devices.update({f"xc2_{k}": draw.Device(f"xc2_{k}", "cap", ["x", "out"], 20, 20)
                    for k in range(2)})
    names, grid = draw.unit_array(devices, ["xc1", "xc2"])
    assert len(names) == 7
    cells = [cell for line in grid for cell in line]
    assert Counter((top, bottom) for top, bottom, _, _ in cells if top != "vss") == {
        ("in", "x"): 5, ("x", "out"): 2}
    for cell in grid[0] + grid[-1] + [line[0] for line in grid] + [line[-1] for line in grid]:
        assert cell[:2] == ("vss", "vss")


def test_unit_array_refuses_mixed_sizes():
    devices = {"xc1_1": draw.Device("xc1_1", "cap", ["a", "b"], 20, 20),
               "xc1_2": draw.Device("xc1_2", "cap", ["a", "b"], 10, 10)}
    with pytest.raises(draw.LayoutError, match="differ in size"):
        draw.unit_array(devices, ["xc1"])
    with pytest.raises(draw.LayoutError, match="missing"):
        draw.unit_array(devices, ["xc9"])
