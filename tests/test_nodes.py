# Switch-level node levels
from collections import Counter

import pytest

from gatebiasnet.wells import nodes
from gatebiasnet.wells.nodes import NodeError

FIGHT = """.subckt fight A B VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
"""


def cell_levels(kit, cell, state):
    devices = nodes.transistors(kit.subckt(cell))
    return devices, nodes.levels(devices, kit.inputs(cell), state)


def test_buf_8_sizes_in_metres(kit):
    print("[test] nodes: buf_8 transistors and their W and L in metres")
    devices = {device.name: device for device in nodes.transistors(kit.subckt("buf_8"))}
    assert len(devices) == 22
    pfet = devices["X3"]
    assert (pfet.drain, pfet.gate, pfet.source, pfet.bulk) == ("VPWR", "a_27_47#", "X", "VPB")
    assert pfet.model == "sky130_fd_pr__pfet_01v8_hvt" and pfet.kind == "pfet"
    assert (pfet.w, pfet.l) == (1e-6, 1.5e-7)
    assert (devices["X0"].kind, devices["X0"].w) == ("nfet", 6.5e-7)


def test_scale_matches_kit(kit):
    print("[test] nodes: the netlist scale is the one the kit's tt models set")
    assert kit.scale() == nodes.SCALE


@pytest.mark.parametrize("state, inner, output", [("0", 1, 0), ("1", 0, 1)])
def test_buf_8_levels(kit, state, inner, output):
    print(f"[test] nodes: buf_8 state {state} gives a_27_47# {inner} and X {output}")
    _, level = cell_levels(kit, "buf_8", state)
    print(f"[test]   {level}")
    assert level["a_27_47#"] == inner
    assert level["X"] == output
    assert (level["VPWR"], level["VGND"], level["A"]) == (1, 0, int(state))


def test_nor3_4_stack_floats_when_cut(kit):
    print("[test] nodes: nor3_4 state 101 leaves its PMOS stack floating, state 000 pulls it up")
    assert kit.inputs("nor3_4") == ["A", "B", "C"]
    _, level = cell_levels(kit, "nor3_4", "101")
    print(f"[test]   101: {level}")
    assert level["a_27_297#"] is None and level["a_449_297#"] is None
    assert level["Y"] == 0
    _, level = cell_levels(kit, "nor3_4", "000")
    print(f"[test]   000: {level}")
    assert (level["a_27_297#"], level["a_449_297#"], level["Y"]) == (1, 1, 1)


def test_node_on_both_rails_fails():
    print("[test] nodes: a node pulled to both rails names the node and the state")
    devices = nodes.transistors(FIGHT)
    assert nodes.levels(devices, ["A", "B"], "00")["Y"] == 1
    assert nodes.levels(devices, ["A", "B"], "11")["Y"] == 0
    assert nodes.levels(devices, ["A", "B"], "01")["Y"] is None
    with pytest.raises(NodeError, match="state 10: node Y is reached from both rails") as caught:
        nodes.levels(devices, ["A", "B"], "10")
    print(f"[test]   {caught.value}")


def test_state_must_fit_inputs():
    print("[test] nodes: a state of the wrong length is refused")
    devices = nodes.transistors(FIGHT)
    with pytest.raises(NodeError, match="does not give one bit"):
        nodes.levels(devices, ["A", "B"], "1")


def test_undriven_gate_fails():
    print("[test] nodes: a gate that nothing drives is refused")
    devices = nodes.transistors(FIGHT)
    with pytest.raises(NodeError, match="gate B of X1 is driven by nothing"):
        nodes.levels(devices, ["A"], "1")


@pytest.mark.parametrize("line, message", [
    ("X0 Y A VGND sky130_fd_pr__nfet_01v8 w=650000u l=150000u", "unparsable"),
    ("X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w= l=150000u", "unparsable"),
    ("X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 l=150000u", "no w"),
    ("X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u", "no l"),
    ("X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=6x5 l=150000u", "unreadable w"),
    ("X0 Y A VGND VNB sky130_fd_pr__res_generic_po w=650000u l=150000u", "neither an nfet"),
    ("R0 Y A 100", "not a transistor instance"),
])
def test_bad_line_fails(line, message):
    print(f"[test] nodes: {message} in {line!r}")
    text = FIGHT.replace(FIGHT.splitlines()[1], line)
    with pytest.raises(NodeError, match=message) as caught:
        nodes.transistors(text)
    print(f"[test]   {caught.value}")
    assert line in str(caught.value)


@pytest.mark.parametrize("state, forward_n, forward_p", [("0", 14, 19), ("1", 19, 14)])
def test_buf_8_junction_counts(kit, state, forward_n, forward_p):
    print(f"[test] nodes: buf_8 state {state} forward junctions n={forward_n} p={forward_p}")
    devices, level = cell_levels(kit, "buf_8", state)
    counts = {}
    for well in ("n", "p"):
        junctions = nodes.well_junctions(devices, level, well)
        counts[well] = Counter(junction.bias for junction in junctions)
        print(f"[test]   {well}-well: {dict(counts[well])}")
        assert len(junctions) == 22
        assert {junction.transistor.kind for junction in junctions} == {nodes.WELL_KINDS[well]}
    assert counts["n"] == {"forward": forward_n, "reverse": 22 - forward_n}
    assert counts["p"] == {"forward": forward_p, "reverse": 22 - forward_p}


def test_floating_junctions(kit):
    print("[test] nodes: nor3_4 state 101 has floating n-well junctions on its PMOS stack")
    devices, level = cell_levels(kit, "nor3_4", "101")
    floating = {junction.node for junction in nodes.well_junctions(devices, level, "n")
                if junction.bias == "floating"}
    assert floating == {"a_27_297#", "a_449_297#"}
    assert all(junction.bias == "forward"
               for junction in nodes.well_junctions(devices, level, "p"))
