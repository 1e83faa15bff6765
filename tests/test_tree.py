# Island bias trees
import json
import re
import math
import shlex
import shutil
from collections import Counter

import networkx as nx
import numpy as np
import pytest
from conftest import REFERENCE_VALUES

from gatebiasnet import cli
from gatebiasnet.island import tree
from gatebiasnet.island.tree import TreeError
from gatebiasnet.kit import KitError, get_kit
from gatebiasnet.wells import cells, model

# buf_8 and inv_1 are the only cells with both wells published
MIX = [("buf_8", "0"), ("inv_1", "1")]

# stand-in cell for nor3_4, whose n-well is withdrawn
STAND_IN_CELL = "sky130_fd_sc_hd__nor3_4"
STAND_IN_STATES = [f"{index:03b}" for index in range(8)]


class StandInLaw:
    """A junction of 1e-14 A and N 1.25 with a fixed charge, and no GIDL."""

    N = 1.25
    VJR = 1e6
    MJR = 0.5

    def saturation(self, temp):
        return 1e-14

    def sides(self, temp):
        return 2e-10, 2e-10, 0.0

    def amplitude(self, width):
        return np.zeros(np.shape(width))

    def junction(self, vf, temp):
        nvt = 1.25 * model.K_OVER_Q * (np.asarray(temp, dtype=float) + model.CELSIUS_TO_KELVIN)
        grown = np.exp(np.minimum(np.asarray(vf, dtype=float) / nvt, 80.0))
        return 1e-14 * (grown - 1), 1e-14 * grown / nvt

    def capacitance(self, vf, temp, width):
        return np.full(np.shape(np.asarray(vf) + np.asarray(temp)), 2e-16 * width / 1e-6)

    def gidl(self, vdg, vdb, width):
        zeros = np.zeros(np.shape(np.asarray(vdg) + np.asarray(vdb)))
        return zeros, zeros, zeros


PFET = "sky130_fd_pr__pfet_01v8_hvt"

# one stack node between the rail and the far side, with the stand-in law on its junction
NODE_VALUES = {
    "names": ["x"],
    "junctions": [{"node": "x", "device": PFET, "count": 4, "width": 4e-6}],
    "channels": [{"group": group, "device": PFET, "gate": 0.0, "width": 1e-6,
                  "device_widths": [1e-6], "ends": ends,
                  "parameters": {"ISP": 1e-7, "EAI": 0.2, "VTO": 0.9, "TCV": 1e-3,
                                 "GAMMA": 0.3, "PHI": 0.8, "NSUB": 1.5, "SIGMA": 0.05}}
                 for group, ends in (("A", [0.0, "x"]), ("B", ["x", 1.8]))],
    "ground_fF": [1.0],
    "well_fF": [0.5],
    "between": [],
}


def element_with_nodes():
    """The reference element with one internal node, built without the device-law table."""
    return model.Element.from_dict(dict(REFERENCE_VALUES, nodes=NODE_VALUES),
                                   laws={PFET: StandInLaw()})


def small(kit, **changes):
    values = dict(seed=3, loads=10, rth=1000.0, fbb=0.5, temp=25.0, mix=MIX)
    values.update(changes)
    return tree.generate(kit, **values)


@pytest.fixture
def hand(cases):
    return json.loads((cases / "tree_small.json").read_text())


def stand_in_models(folder, nodes=None):
    """The published cell files, with nor3_4 replaced by a cell file of the reference element
    on both wells. nodes maps a well to the states whose element has internal nodes."""
    folder.mkdir(parents=True, exist_ok=True)
    for path in cells.MODELS.glob("*.json"):
        shutil.copy(path, folder)

    # write the stand-in cell file
    with_nodes = element_with_nodes().to_dict()
    wells = {}
    for well in ("n", "p"):
        chosen = (nodes or {}).get(well, ())
        elements = {state: {"parameters": with_nodes if state in chosen else REFERENCE_VALUES}
                    for state in STAND_IN_STATES}
        elements["mean"] = {"average_of": STAND_IN_STATES}
        wells[well] = {"elements": elements, "status": "pass"}
    data = {"cell": STAND_IN_CELL, "kit": "sky130hd", "view": cells.VIEW,
            "inputs": ["A", "B", "C"], "states": STAND_IN_STATES, "tnom": model.TNOM,
            "wells": wells}
    (folder / f"{STAND_IN_CELL}.json").write_text(json.dumps(data, indent=1))
    return folder


@pytest.fixture
def stand_in(tmp_path):
    return stand_in_models(tmp_path / "models")


def garbled(tmp_path, data):
    path = tmp_path / "tree.json"
    path.write_text(json.dumps(data, indent=1))
    return path


# kit readers
def test_wire_layers(kit):
    print("[test] tree: met1 and met2 from the tech LEF")
    layers = kit.wire_layers()
    assert set(layers) == {"met1", "met2"}
    assert layers["met1"] == pytest.approx({"rpersq": 0.125, "cpersq": 25.7784e-18,
                                            "edge": 40.567e-18}, rel=1e-12)
    assert layers["met2"] == pytest.approx({"rpersq": 0.125, "cpersq": 16.9423e-18,
                                            "edge": 37.759e-18}, rel=1e-12)


def test_well_sheets(kit):
    print("[test] tree: typical well sheet resistance from the Magic tech file")
    assert kit.well_sheets() == {"n": 950.0, "p": 3050.0}


def test_missing_layer(kit):
    print("[test] tree: a layer the LEF lacks is named")
    with pytest.raises(KitError, match="met9"):
        kit.wire_layers(("met1", "met9"))


def test_missing_keyword_and_line(kit, tmp_path, monkeypatch):
    print("[test] tree: a missing LEF keyword and a missing well line are named")
    lef = tmp_path / "sky130A" / kit.techlef_rel
    lef.parent.mkdir(parents=True)
    lef.write_text("LAYER met1\n  RESISTANCE RPERSQ 0.125 ;\n  EDGECAPACITANCE 40.567E-6 ;\n"
                   "END met1\n")
    tech = tmp_path / "sky130A" / kit.magic_rel
    tech.parent.mkdir(parents=True)
    tech.write_text("resist\n variants ()\n resist (nwell)/well 950000\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match="met1 has no CAPACITANCE CPERSQDIST"):
        kit.wire_layers(("met1",))
    with pytest.raises(KitError, match=r"\(rpw\)/well"):
        kit.well_sheets()


# generation
def test_generated_tree(kit):
    print("[test] tree: a generated island is one tree rooted at root")
    result = small(kit)
    wires = tree.graph(result)
    assert nx.is_tree(wires.to_undirected())
    assert tree.order(result)[-1] == "root"
    assert sorted(tree.order(result)) == sorted(wires)
    assert all(load["at"] in wires for load in result["loads"])
    assert [load["name"] for load in result["loads"]] == [f"x{index}" for index in range(10)]
    assert {load["cell"] for load in result["loads"]} == {"sky130_fd_sc_hd__buf_8",
                                                          "sky130_fd_sc_hd__inv_1"}

    # check every wire against its layer
    layers = result["layers"]
    for wire in result["wires"]:
        values = layers[wire["layer"]]
        assert wire["r"] == pytest.approx(values["rpersq"] * wire["length"] / wire["width"])
        assert wire["c"] == pytest.approx(values["cpersq"] * wire["length"] * wire["width"]
                                          + 2 * values["edge"] * wire["length"])
        if wire["layer"] == tree.TRUNK_LAYER:
            assert tree.TRUNK_LENGTH[0] <= wire["length"] <= tree.TRUNK_LENGTH[1]
            assert tree.TRUNK_WIDTH[0] <= wire["width"] <= tree.TRUNK_WIDTH[1]
        else:
            assert tree.BRANCH_LENGTH[0] <= wire["length"] <= tree.BRANCH_LENGTH[1]
            assert tree.BRANCH_WIDTH[0] <= wire["width"] <= tree.BRANCH_WIDTH[1]
    print(f"[test]   {tree.describe(result)}")


def test_same_seed_same_tree(kit):
    print("[test] tree: the same seed gives the same file, another seed another one")
    first = json.dumps(small(kit), indent=1)
    assert json.dumps(small(kit), indent=1) == first
    assert json.dumps(small(kit, seed=4), indent=1) != first
    assert json.loads(first)["name"] == "t010_r1k_f050_t25_s3"


def test_split_taps(kit):
    print("[test] tree: a split puts exactly half of the loads on each tap")
    result = small(kit, loads=200, split=(1, 10))
    squares = Counter(load["squares"]["n"] for load in result["loads"])
    assert squares == {1.0: 100, 10.0: 100}
    assert all(load["squares"]["n"] == 1.0 for load in result["loads"][:100])
    for load in result["loads"]:
        assert load["squares"]["p"] == load["squares"]["n"]
        assert load["tap"] == {well: load["squares"][well] * result["sheet"][well]
                               for well in ("n", "p")}


def test_mix_without_a_model(kit):
    print("[test] tree: a cell without a model file or without an n-well is named")
    with pytest.raises(TreeError, match="sky130_fd_sc_hd__nocell_1, state 0: no model file"):
        small(kit, mix=[("buf_8", "0"), ("nocell_1", "0")])
    with pytest.raises(TreeError, match="a2bb2o_1, state 0000: no n-well model"):
        small(kit, mix=[("a2bb2o_1", "0000")])
    with pytest.raises(TreeError, match="buf_8, state 11: the n-well model .* no element"):
        small(kit, mix=[("buf_8", "11")])


@pytest.mark.parametrize("loads", [10, 200])
def test_load_count_limits_pass(kit, loads):
    print(f"[test] tree: {loads} loads are accepted")
    assert len(small(kit, loads=loads)["loads"]) == loads


@pytest.mark.parametrize("changes, key", [
    ({"loads": 9}, "loads"), ({"loads": 201}, "loads"), ({"loads": 10.0}, "loads"),
    ({"rth": 9.0}, "rth"), ({"rth": 10001.0}, "rth"),
    ({"fbb": 0.0}, "fbb"), ({"fbb": 0.56}, "fbb"),
    ({"temp": -41.0}, "temp"), ({"temp": 126.0}, "temp"),
    ({"squares": 0.0}, "squares"), ({"split": (1, -10)}, "squares"),
])
def test_request_out_of_range(kit, changes, key):
    print(f"[test] tree: {changes} is refused")
    with pytest.raises(TreeError, match=key):
        small(kit, **changes)


def test_generated_tree_round_trip(kit, tmp_path):
    print("[test] tree: a generated tree reads back with the elements of its loads")
    result = small(kit)
    path = tree.write(result, tmp_path / "tree.json")
    assert tree.load(path) == result
    pairs = tree.elements(result)
    assert len(pairs) == 10
    for pair in pairs:
        assert set(pair) == {"n", "p"}
        assert all(isinstance(element, model.Element) for element in pair.values())


# reading files
def test_hand_tree(cases, stand_in):
    print("[test] tree: the small fixed tree reads and orders from the leaves")
    result = tree.load(cases / "tree_small.json", stand_in)
    assert tree.order(result) == ["w2", "w4", "w3", "w1", "root"]
    resistance = tree.root_resistance(result)
    assert resistance["w4"] == pytest.approx(0.125 * (40 / 0.28 + 60 / 0.5 + 20 / 0.2), rel=1e-6)
    pairs = tree.elements(result, stand_in)
    assert [type(pair["n"]) for pair in pairs] == [model.Element] * 3
    assert all(pair[well].nodes is None for pair in pairs for well in ("n", "p"))


def test_withdrawn_model(cases, stand_in):
    print("[test] tree: a tree with a load of a withdrawn well is refused naming the well")
    with pytest.raises(tree.ModelWithdrawn) as caught:
        tree.load(cases / "island" / "tree01.json")
    message = str(caught.value)
    print(f"[test]   {message}")
    assert re.search(r"tree01\.json: load x1: cell sky130_fd_sc_hd__nor3_4, state 101: "
                     r"no n-well model in .*sky130_fd_sc_hd__nor3_4\.json$", message)
    assert isinstance(caught.value, TreeError)

    # with nor3_4 on both wells the tree loads, nand2_1's p-well in state 10 with its nodes
    pairs = tree.elements(tree.load(cases / "island" / "tree01.json", stand_in), stand_in)
    assert pairs[2]["p"].nodes is not None


def test_garbled_tree_is_not_withdrawn(tmp_path, cases, stand_in):
    print("[test] tree: a garbled tree or a failed well is a plain tree error, not a withdrawal")

    # garble a wire of a tree whose loads are withdrawn
    data = json.loads((cases / "island" / "tree01.json").read_text())
    data["wires"][0]["r"] = "abc"
    with pytest.raises(TreeError, match=r"wires\[0\]\.r 'abc'") as caught:
        tree.load(garbled(tmp_path, data))
    assert not isinstance(caught.value, tree.ModelWithdrawn)

    # mark the stand-in's n-well as a miss
    path = stand_in / f"{STAND_IN_CELL}.json"
    cell = json.loads(path.read_text())
    cell["wells"]["n"]["status"] = "miss"
    path.write_text(json.dumps(cell))
    hand = json.loads((cases / "tree_small.json").read_text())
    with pytest.raises(TreeError, match="load x1: .*n-well model .* status 'miss'") as caught:
        tree.load(garbled(tmp_path, hand), stand_in)
    assert not isinstance(caught.value, tree.ModelWithdrawn)


def test_internal_nodes_are_carried(tmp_path, cases):
    print("[test] tree: a load whose element has internal nodes loads with its node block")
    models = stand_in_models(tmp_path / "models", nodes={"p": ["100"]})
    loaded = tree.load(cases / "tree_small.json", models)
    pairs = tree.elements(loaded, models)
    assert pairs[1]["p"].nodes is not None and pairs[1]["p"].nodes.names == ("x",)
    assert pairs[1]["n"].nodes is None


def test_element_with_internal_nodes():
    print("[test] tree: the stand-in element with internal nodes is what the model builds")
    element = element_with_nodes()
    assert element.nodes is not None and element.nodes.names == ("x",)
    assert model.Average((model.Element.from_dict(REFERENCE_VALUES), element)).nodes is not None
    assert model.Average((model.Element.from_dict(REFERENCE_VALUES),)).nodes is None


@pytest.mark.parametrize("where, value, key", [
    (("wires", 0, "r"), "abc", r"wires\[0\]\.r"),
    (("wires", 1, "length"), math.nan, r"wires\[1\]\.length"),
    (("wires", 2, "length"), -5.0, r"wires\[2\]\.length -5\.0 is not positive"),
    (("wires", 3, "c"), True, r"wires\[3\]\.c"),
    (("wires", 0, "width"), 0, r"wires\[0\]\.width"),
    (("loads", 1, "tap", "p"), -3050.0, r"loads\[1\]\.tap\.p"),
    (("loads", 2, "squares", "n"), "10", r"loads\[2\]\.squares\.n"),
    (("generator", "rth"), 0.0, r"generator\.rth"),
    (("generator", "rise"), None, r"generator\.rise"),
    (("layers", "met1", "edge"), math.inf, r"layers\.met1\.edge"),
    (("wires", 0, "layer"), "met7", r"wires\[0\]\.layer 'met7'"),
])
def test_garbled_value(tmp_path, hand, where, value, key, stand_in):
    print(f"[test] tree: {value!r} at {'.'.join(map(str, where))} is refused")
    entry = hand
    for step in where[:-1]:
        entry = entry[step]
    entry[where[-1]] = value
    with pytest.raises(TreeError, match=key):
        tree.load(garbled(tmp_path, hand), stand_in)


def test_missing_and_unknown_keys(tmp_path, hand, stand_in):
    print("[test] tree: a missing or an unknown key is named")
    del hand["wires"][1]["c"]
    with pytest.raises(TreeError, match=r"wires\[1\] is missing key 'c'"):
        tree.load(garbled(tmp_path, hand), stand_in)
    hand["wires"][1]["c"] = 1e-15
    hand["owner"] = "x"
    with pytest.raises(TreeError, match="tree has unknown key 'owner'"):
        tree.load(garbled(tmp_path, hand), stand_in)


def test_unreadable_file(tmp_path):
    print("[test] tree: a file that is not JSON is refused")
    path = tmp_path / "tree.json"
    path.write_text("{ wires")
    with pytest.raises(TreeError, match="tree.json: not valid JSON"):
        tree.load(path)
    with pytest.raises(TreeError, match="cannot be read"):
        tree.load(tmp_path / "absent.json")


@pytest.mark.parametrize("wire, message", [
    ({"from": "w4", "to": "w1"}, "loop through"),
    ({"from": "w1", "to": "w2"}, "loop through"),
    ({"from": "w4", "to": "w4"}, "back to itself"),
    ({"from": "w4", "to": "root"}, "loop through"),
    ({"from": "w8", "to": "w9"}, "w8, w9 are not connected to root"),
    ({"from": "w9", "to": "w4"}, "w4 hangs from both w3 and w9"),
])
def test_bad_topology(tmp_path, hand, wire, message, stand_in):
    print(f"[test] tree: a wire from {wire['from']} to {wire['to']} is refused")
    hand["wires"].append(dict(hand["wires"][1], **wire))
    with pytest.raises(TreeError, match=message):
        tree.load(garbled(tmp_path, hand), stand_in)


def test_wire_into_root(tmp_path, hand, stand_in):
    print("[test] tree: a tree rooted elsewhere is refused")
    hand["wires"][0].update({"from": "w1", "to": "root"})
    with pytest.raises(TreeError, match="not rooted at root"):
        tree.load(garbled(tmp_path, hand), stand_in)


def test_unknown_kit(tmp_path, hand, stand_in):
    print("[test] tree: a tree on nokit is refused")
    hand["kit"] = "nokit"
    with pytest.raises(TreeError, match="unknown kit 'nokit'"):
        tree.load(garbled(tmp_path, hand), stand_in)


def test_load_at_unknown_node(tmp_path, hand, stand_in):
    print("[test] tree: a load on a node that no wire reaches is refused")
    hand["loads"][1]["at"] = "w99"
    with pytest.raises(TreeError, match=r"loads\[1\]\.at 'w99' \(load x1\) is not a wire node"):
        tree.load(garbled(tmp_path, hand), stand_in)


def test_duplicate_load_name(tmp_path, hand, stand_in):
    print("[test] tree: two loads of one name are refused")
    hand["loads"][2]["name"] = "x0"
    with pytest.raises(TreeError, match=r"loads\[2\]\.name 'x0'"):
        tree.load(garbled(tmp_path, hand), stand_in)


def test_load_without_a_model(tmp_path, hand, stand_in):
    print("[test] tree: a load whose cell lacks a file or a well is named")
    hand["loads"][1]["cell"] = "sky130_fd_sc_hd__nocell_1"
    with pytest.raises(TreeError, match="load x1: cell sky130_fd_sc_hd__nocell_1, state 100: "
                                        "no model file"):
        tree.load(garbled(tmp_path, hand), stand_in)
    hand["loads"][1].update({"cell": "sky130_fd_sc_hd__a2bb2o_1", "state": "0000"})
    with pytest.raises(TreeError, match="load x1: cell sky130_fd_sc_hd__a2bb2o_1, state 0000: "
                                        "no n-well model"):
        tree.load(garbled(tmp_path, hand), stand_in)
    hand["loads"][1].update({"cell": "sky130_fd_sc_hd__buf_8", "state": "mean"})
    assert len(tree.elements(tree.load(garbled(tmp_path, hand), stand_in), stand_in)) == 3
    with pytest.raises(TreeError, match="load x0: cell sky130_fd_sc_hd__buf_8, state 1 .*n-well"):
        tree.elements(dict(hand, loads=[dict(hand["loads"][0], state="1 ")]), stand_in)


# command
def test_tree_command(tmp_path, capsys):
    print("[test] tree: the command writes a file that its own command line rebuilds")
    out = tmp_path / "island.json"
    status = cli.main(["tree", "--seed", "5", "--loads", "20", "--rth", "2200", "--fbb", "0.45",
                       "--temp", "-40", "--mix", "buf_8:0,inv_1:1", "--split", "1,10",
                       "--out", str(out)])
    assert status == 0
    line, gains = capsys.readouterr().out.strip().splitlines()[-2:]
    print(f"[test]   {line}")
    print(f"[test]   {gains}")
    assert line.startswith("[tree] t020_r2k2_f045_tm40_q1-10_s5: 20 loads, R_th 2200 ohm, "
                           "FBB 0.45 V, T -40 C, wire R from root to farthest load ")
    assert line.endswith(" fF")
    assert gains.startswith("[tree] t020_r2k2_f045_tm40_q1-10_s5: rho n-well ")
    first = out.read_text()
    result = tree.load(out)
    assert result["kit"] == get_kit().name

    # rebuild from the recorded command line
    words = shlex.split(result["command"])
    assert words[:2] == ["gatebiasnet", "tree"]
    out.unlink()
    assert cli.main(words[1:]) == 0
    assert out.read_text() == first


def test_tree_command_refuses(tmp_path, capsys):
    print("[test] tree: the command reports a refused island")
    status = cli.main(["tree", "--seed", "1", "--loads", "5", "--rth", "1000", "--fbb", "0.5",
                       "--temp", "25", "--mix", "buf_8:0", "--out", str(tmp_path / "x.json")])
    assert status == 1
    assert "loads 5 lies outside 10..200" in capsys.readouterr().err
    assert not (tmp_path / "x.json").exists()


@pytest.mark.parametrize("where, factor", [
    (("wires", 0, "r"), 2.0),
    (("wires", 1, "c"), 0.5),
    (("wires", 2, "r"), 1 + 2e-5),
    (("loads", 0, "tap"), 10.0),
], ids=["doubled r", "halved c", "r just past the rounding", "tap of ten squares"])
def test_value_that_disagrees_with_its_layer(tmp_path, hand, where, factor, stand_in):
    print("[test] tree: a stored r, c or tap off its layer or sheet is refused")
    group, index, key = where
    if key == "tap":
        hand[group][index]["tap"]["p"] *= factor
        label = f"{group}[{index}].tap.p"
    else:
        hand[group][index][key] *= factor
        label = f"{group}[{index}].{key}"
    with pytest.raises(tree.TreeError, match=re.escape(label)):
        tree.load(garbled(tmp_path, hand), stand_in)


def test_value_within_rounding_of_its_layer(tmp_path, hand, stand_in):
    print("[test] tree: r within the rounding of the stored digits is accepted")
    hand["wires"][2]["r"] *= 1 + 5e-6
    assert tree.load(garbled(tmp_path, hand), stand_in)["wires"][2]["r"] == hand["wires"][2]["r"]


def test_tap_in_ohms(kit):
    print("[test] tree: --tap gives every load that many ohms on both wells and names the tree")
    made = small(kit, tap=1000.0)
    assert made["name"] == "t010_r1k_f050_t25_k1k_s3"
    assert "--tap 1000" in made["command"]
    for load in made["loads"]:
        assert load["tap"] == pytest.approx({"n": 1000.0, "p": 1000.0}, rel=1e-12)


@pytest.mark.parametrize("changes, message", [
    ({"tap": 0.0}, "tap 0.0 ohm is not a positive number"),
    ({"tap": -1000.0}, "tap -1000.0 ohm is not a positive number"),
    ({"tap": "1k"}, "tap '1k' ohm is not a positive number"),
    ({"tap": 1000.0, "split": (1, 10)}, "tap replaces squares and split"),
    ({"tap": 1000.0, "squares": 2.0}, "tap replaces squares and split"),
])
def test_tap_refused(kit, changes, message):
    print(f"[test] tree: a tap request {changes} is refused")
    with pytest.raises(TreeError, match=message):
        small(kit, **changes)



# mix counts and the model folder
def test_mix_counts():
    print("[test] tree: CELL:STATE*COUNT repeats a pair, and the command line writes runs back")
    mix = tree.parse_mix("buf_8:0*3,nor3_4:100, inv_1:1*1")
    assert mix == [("buf_8", "0")] * 3 + [("nor3_4", "100"), ("inv_1", "1")]
    assert tree.mix_text(mix, "") == "buf_8:0*3,nor3_4:100,inv_1:1"
    assert tree.mix_text(tree.parse_mix("buf_8:0,inv_1:1,buf_8:0"), "") == "buf_8:0,inv_1:1,buf_8:0"
    for text in ("buf_8:0*0", "buf_8:0*", "buf_8:0*-2", "buf_8:0*2.5", "buf_8*3", "buf_8:0*x"):
        with pytest.raises(TreeError, match="CELL:STATE|whole number"):
            tree.parse_mix(text)


def test_tree_command_with_counts_and_models(tmp_path, capsys):
    print("[test] tree: one nor3_4 among buf_8 from a stand-in model folder rebuilds from its "
          "own command line")
    models = stand_in_models(tmp_path / "models")
    out = tmp_path / "v7.json"
    assert cli.main(["tree", "--seed", "4", "--loads", "12", "--rth", "1000", "--fbb", "0.5",
                     "--temp", "25", "--mix", "buf_8:0*11,nor3_4:100", "--models", str(models),
                     "--out", str(out)]) == 0
    result = tree.load(out, models)
    assert [load["cell"] for load in result["loads"]].count("sky130_fd_sc_hd__nor3_4") == 1
    assert "--mix 'buf_8:0*11,nor3_4:100'" in result["command"]
    first = out.read_text()
    out.unlink()
    assert cli.main(shlex.split(result["command"])[1:] + ["--models", str(models)]) == 0
    assert out.read_text() == first

    # without the stand-in, nor3_4's n-well is missing and the command says so
    capsys.readouterr()
    assert cli.main(["tree", "--seed", "4", "--loads", "12", "--rth", "1000", "--fbb", "0.5",
                     "--temp", "25", "--mix", "buf_8:0*11,nor3_4:100", "--models",
                     str(tmp_path / "empty"), "--out", str(tmp_path / "none.json")]) == 1
    assert "no model file" in capsys.readouterr().err
