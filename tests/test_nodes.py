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


# Internal nodes and channel groups
STACK = ["a_27_297#", "a_449_297#"]
A_GROUP = "X10+X2+X3+X8"
B_GROUP = "X0+X15+X4+X6"
C_GROUP = "X13+X18+X19+X20"
PFET = "sky130_fd_pr__pfet_01v8_hvt"
NFET = "sky130_fd_pr__nfet_01v8"

FLOATING_GATE = """.subckt floating_gate A B VGND VNB VPB VPWR Y
X0 M A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X1 Y B M VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X2 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X3 Y B VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X4 Z M VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X5 Z M VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
"""


def cell_devices(kit, cell):
    return nodes.transistors(kit.subckt(cell), kit.scale()), kit.inputs(cell)


@pytest.mark.parametrize("cell, state, n_well, p_well", [
    ("nor3_4", "100", STACK, []),
    ("nor3_4", "111", STACK, []),
    ("nor3_4", "010", ["a_449_297#"], []),
    ("nor3_4", "000", [], []),
    ("buf_8", "0", [], []),
    ("buf_8", "1", [], []),
    ("nand2_1", "00", [], ["a_113_47#"]),
])
def test_internal_nodes(kit, cell, state, n_well, p_well):
    print(f"[test] nodes: {cell} state {state} has internal nodes n={n_well} p={p_well}")
    devices, inputs = cell_devices(kit, cell)
    assert nodes.internal_nodes(devices, inputs, state, "n") == n_well
    assert nodes.internal_nodes(devices, inputs, state, "p") == p_well


def test_nor3_4_weak_stack_keeps_its_level(kit):
    print("[test] nodes: nor3_4 state 100 pulls its stack to 0 through weak PMOS and calls it "
          "internal")
    devices, inputs = cell_devices(kit, "nor3_4")
    level = nodes.levels(devices, inputs, "100")
    assert [level[node] for node in STACK] == [0, 0]
    assert nodes.internal_nodes(devices, inputs, "100", "n") == STACK


def test_nor3_4_n_well_groups(kit):
    print("[test] nodes: nor3_4's n-well has an A, a B and a C group of four devices each")
    devices, _ = cell_devices(kit, "nor3_4")
    groups = {group.name: group for group in nodes.device_groups(devices, "n")}
    assert sorted(groups) == sorted([A_GROUP, B_GROUP, C_GROUP])
    group = groups[A_GROUP]
    print(f"[test]   {group.name}: {group.node_a} to {group.node_b}, gate {group.gate}, "
          f"W {group.width:g} m")
    assert [device.name for device in group.devices] == ["X10", "X2", "X3", "X8"]
    assert (group.node_a, group.node_b, group.gate) == ("VPWR", "a_27_297#", "A")
    assert (group.kind, group.model, group.width) == ("pfet", PFET, 4e-6)
    assert (groups[B_GROUP].node_a, groups[B_GROUP].node_b) == tuple(STACK)
    assert (groups[C_GROUP].node_a, groups[C_GROUP].node_b) == ("Y", "a_449_297#")
    assert len(nodes.device_groups(devices, "p")) == 3


def test_group_of_two_models_fails():
    print("[test] nodes: a group that mixes two device models is refused")
    text = FIGHT.replace(".ends", "X2 Y B VPWR VPB sky130_fd_pr__pfet_01v8 w=1e+06u "
                                  "l=150000u\n.ends")
    with pytest.raises(NodeError, match="group X1\\+X2 mixes") as caught:
        nodes.device_groups(nodes.transistors(text), "n")
    print(f"[test]   {caught.value}")


def test_nor3_4_state_block(kit):
    print("[test] nodes: nor3_4 state 100 n-well block in volts from VPWR")
    devices, inputs = cell_devices(kit, "nor3_4")
    block = nodes.state_block(devices, inputs, "100", "n")
    print(f"[test]   {block}")
    assert block["nodes"] == STACK
    assert block["junctions"] == [{"node": node, "device": PFET, "count": 8, "width": 8e-6}
                                  for node in STACK]
    channels = {channel["group"]: channel for channel in block["channels"]}
    assert channels[A_GROUP] == {"group": A_GROUP, "device": PFET, "gate": 0.0, "width": 4e-6,
                                 "device_widths": [1e-6] * 4, "ends": [0.0, "a_27_297#"]}
    assert (channels[B_GROUP]["gate"], channels[B_GROUP]["ends"]) == (1.8, STACK)
    assert (channels[C_GROUP]["gate"], channels[C_GROUP]["ends"]) == (1.8, [1.8, "a_449_297#"])


def test_nand2_1_state_block(kit):
    print("[test] nodes: nand2_1 state 00 p-well block in volts from VGND")
    devices, inputs = cell_devices(kit, "nand2_1")
    block = nodes.state_block(devices, inputs, "00", "p")
    print(f"[test]   {block}")
    assert block == {
        "nodes": ["a_113_47#"],
        "junctions": [{"node": "a_113_47#", "device": NFET, "count": 2, "width": 1.3e-6}],
        "channels": [
            {"group": "X2", "device": NFET, "gate": 0.0, "width": 6.5e-7,
             "device_widths": [6.5e-7], "ends": [0.0, "a_113_47#"]},
            {"group": "X3", "device": NFET, "gate": 0.0, "width": 6.5e-7,
             "device_widths": [6.5e-7], "ends": [1.8, "a_113_47#"]},
        ],
    }
    assert nodes.state_block(devices, inputs, "00", "n") is None
    assert nodes.state_block(devices, inputs, "11", "p") is None


@pytest.mark.parametrize("state", ["0", "1"])
def test_buf_8_has_no_state_block(kit, state):
    print(f"[test] nodes: buf_8 state {state} has no internal node on either well")
    devices, inputs = cell_devices(kit, "buf_8")
    assert nodes.state_block(devices, inputs, state, "n") is None
    assert nodes.state_block(devices, inputs, state, "p") is None


def test_floating_gate_fails():
    print("[test] nodes: a channel on an internal node with a floating gate is refused")
    devices = nodes.transistors(FLOATING_GATE)
    assert nodes.internal_nodes(devices, ["A", "B"], "11", "n") == ["M", "Z"]
    with pytest.raises(NodeError, match="group X4: gate M is weakly driven or floating") as caught:
        nodes.state_block(devices, ["A", "B"], "11", "n")
    print(f"[test]   {caught.value}")
