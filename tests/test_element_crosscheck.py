# Cross-checks of the internal nodes
import json
import math
import os
import shutil
import subprocess
import sys

import pytest

from gatebiasnet.wells import cells, crosscheck
from gatebiasnet.wells.crosscheck import CrossCheckError, FixedPoint
from gatebiasnet.wells.model import Element, element_of

from conftest import REFERENCE_VALUES, ROOT

CELL = "sky130_fd_sc_hd__nor3_4"
PFET = "sky130_fd_pr__pfet_01v8_hvt"

# channel groups of the nor3_4 PMOS stack, near what the fit gives for them
GROUPS = {
    "A": {"ISP": 8.2e-11, "EAI": 0.41, "VTO": 0.31, "TCV": 9.6e-4, "GAMMA": 0.25, "PHI": 0.7,
          "NSUB": 1.13, "SIGMA": 0.047},
    "B": {"ISP": 6.3e-12, "EAI": 0.91, "VTO": 0.25, "TCV": -6.3e-4, "GAMMA": 0.082, "PHI": 0.7,
          "NSUB": 1.24, "SIGMA": 0.033},
    "C": {"ISP": 7.0e-10, "EAI": 0.65, "VTO": 0.48, "TCV": -8.9e-5, "GAMMA": 0.026, "PHI": 0.7,
          "NSUB": 1.11, "SIGMA": 0.055},
}


def stack_nodes(gates=(0.0, 0.0, 0.0)):
    """The two n-well stack nodes of nor3_4 between VPWR and the output, in mirrored
    coordinates; gates of 0 V hold a group off (its input high)."""
    first, second = "a_27_297#", "a_449_297#"
    ends = {"A": [0.0, first], "B": [first, second], "C": [1.8, second]}
    return {
        "names": [first, second],
        "junctions": [{"node": name, "device": PFET, "count": 8, "width": 8e-6}
                      for name in (first, second)],
        "channels": [{"group": group, "device": PFET, "gate": gate, "width": 4e-6,
                      "device_widths": [1e-6] * 4, "ends": ends[group],
                      "parameters": dict(GROUPS[group])}
                     for group, gate in zip("ABC", gates)],
        "ground_fF": [1.7, 30.6],
        "well_fF": [1.5, 0.0],
        "between": [{"ends": [first, second], "fF": 0.2}],
    }


def one_node(gates=(0.0, 1.8)):
    """One stack node between VPWR and the output, as in nor3_4 with only B high: group B
    off towards VPWR, group C on towards the output."""
    return {
        "names": ["x"],
        "junctions": [{"node": "x", "device": PFET, "count": 8, "width": 8e-6}],
        "channels": [{"group": group, "device": PFET, "gate": gate, "width": 4e-6,
                      "device_widths": [1e-6] * 4, "ends": ends,
                      "parameters": dict(GROUPS[group])}
                     for group, gate, ends in (("B", gates[0], [0.0, "x"]),
                                               ("C", gates[1], ["x", 1.8]))],
        "ground_fF": [30.0], "well_fF": [1.0], "between": [],
    }


def model_file(folder, blocks):
    """A model file holding one n-well element per state, each with the given node block."""
    elements = {state: {"parameters": dict(REFERENCE_VALUES, nodes=block)}
                for state, block in blocks.items()}
    data = {"cell": CELL, "view": "plain", "states": list(blocks),
            "wells": {"n": {"status": "pass", "elements": elements}}}
    path = folder / f"{CELL}.json"
    path.write_text(json.dumps(data))
    return path


@pytest.fixture(scope="module")
def source(tmp_path_factory):
    """A model file with the stand-in block in state 111, so that the figures do not hang on
    what build/ holds; the report runs the check on the fitted nor3_4 file."""
    return model_file(tmp_path_factory.mktemp("model"), {"111": stack_nodes()})


@pytest.fixture(scope="module")
def element(tmp_path_factory, source):
    point = crosscheck.ELEMENT_POINT
    print(f"[test] element crosscheck: nor3_4 n-well, state {point.state}, {point.fbb} V, "
          f"{point.temp:g} C (one ngspice run)")
    return crosscheck.element_check(source, tmp_path_factory.mktemp("element"))


def report(entry):
    for point in entry["points"]:
        print(f"[test]   {point['frequency']:.5g} Hz: model {point['model'] * 1e15:.5f} fF, "
              f"ngspice {point['ngspice'] * 1e15:.5f} fF, {point['difference']:+.2e}")
    print(f"[test]   DC levels: worst {entry['dc_difference'] * 1e6:+.3f} uV at "
          f"{entry['dc_node']}")


def test_element_agrees(element):
    print("[test] element crosscheck: C at every pole within 2% of ngspice, DC within 1 mV")
    report(element)
    assert (element["cell"], element["well"], element["state"]) == ("nor3_4", "n", "111")
    assert len(element["points"]) == 2
    assert element["limit"] == crosscheck.ELEMENT_LIMIT
    for point in element["points"]:
        assert abs(point["difference"]) <= element["limit"]
    assert abs(element["dc_difference"]) <= element["dc_limit"] == crosscheck.ELEMENT_DC_LIMIT


def test_block_with_gidl_agrees(tmp_path):
    print("[test] element crosscheck: with group C on, one node sits high, where its GIDL "
          "counts, and still agrees")
    block = element_of({"110": {"parameters": dict(REFERENCE_VALUES,
                                                   nodes=stack_nodes((0.0, 0.0, 1.8)))}},
                       "110").nodes
    point = FixedPoint("nor3_4", "110", 0.005, 85.0)
    linear = block.linearised([point.fbb], point.temp)
    high = max(range(2), key=lambda k: linear.u[0, k])
    entry = block.channels[1]
    law = block.laws[PFET]
    leak = sum(law.gidl(linear.u[0, high] - entry.gate, linear.u[0, high] - point.fbb,
                        width)[1] for width in entry.device_widths)
    share = leak / -linear.into_u[0, high, high]
    print(f"[test]   node {block.names[high]} at {linear.u[0, high]:.4f} V, GIDL carries "
          f"{share:.1%} of its conductance")
    assert share > 0.01
    result = crosscheck.block_check(block, tmp_path, point)
    report(result)
    assert abs(result["difference"]) <= result["limit"]


# planted fault
def package_copy(folder, patch=None):
    """src, models and decks in a folder of their own, with a fault patch applied."""
    folder.mkdir(parents=True)
    for part in ("src", "models", "decks"):
        shutil.copytree(ROOT / part, folder / part,
                        ignore=shutil.ignore_patterns("__pycache__", "*.egg-info"))
    if patch is not None:
        subprocess.run(["patch", "-p1", "--quiet", "-i", str(patch)], cwd=folder, check=True)
    return folder


FAULT_SCRIPT = """
import json, sys
import gatebiasnet
from gatebiasnet.wells import crosscheck
try:
    entry = crosscheck.element_check(sys.argv[1], sys.argv[2])
    outcome = {"error": None, "difference": entry["difference"]}
except crosscheck.CrossCheckError as error:
    outcome = {"error": str(error)}
outcome["package"] = gatebiasnet.__file__
print(json.dumps(outcome))
"""


def test_doubled_channel_is_caught(tmp_path, source, element):
    print("[test] element crosscheck: a copy whose first channel carries twice its current "
          "misses the limit")
    copy = package_copy(tmp_path / "faulty", ROOT / "tests" / "faults" / "double_channel.patch")
    env = dict(os.environ, PYTHONPATH=str(copy / "src"))
    done = subprocess.run([sys.executable, "-c", FAULT_SCRIPT, str(source), str(tmp_path / "run")],
                          cwd=tmp_path, env=env, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr[-2000:]
    outcome = json.loads(done.stdout.strip().splitlines()[-1])
    assert outcome["package"].startswith(str(copy / "src"))
    print(f"[test]   {outcome['error']}")
    assert outcome["error"] is not None and "outside 2%" in outcome["error"]
    missed = float(outcome["error"].split(" is ")[1].split("%")[0])
    assert abs(missed) > 2 * 100 * crosscheck.ELEMENT_LIMIT


# judging the element check
FREQUENCIES = [300.0, 1.6e3]
LEVELS = [0.012, 0.023]


def judge(model, ngspice, model_levels=LEVELS, ngspice_levels=LEVELS):
    return crosscheck.element_entry(FREQUENCIES, model, ngspice, model_levels, ngspice_levels,
                                    names=("a", "b"))


@pytest.mark.parametrize("above", [True, False])
def test_element_limit(above):
    side = "above" if above else "below"
    print(f"[test] element crosscheck: the model at 1.9% and 2.1% {side} ngspice")
    reference = [4.0e-15, 3.0e-15]
    for factor, passes in ((1.019, True), (1.021, False)):
        model = [reference[0], reference[1] * factor if above else reference[1] / factor]
        if passes:
            assert abs(judge(model, reference)["difference"]) < 0.02
        else:
            with pytest.raises(CrossCheckError, match="outside 2%") as caught:
                judge(model, reference)
            print(f"[test]   {caught.value}")


@pytest.mark.parametrize("sign", [1, -1])
def test_dc_limit(sign):
    print(f"[test] element crosscheck: a DC level {sign * 0.9:+g} mV and {sign * 1.1:+g} mV off")
    values = [4.0e-15, 3.0e-15]
    passed = judge(values, values, ngspice_levels=[LEVELS[0], LEVELS[1] + sign * 0.9e-3])
    assert passed["dc_node"] == "b"
    with pytest.raises(CrossCheckError, match="outside 1 mV"):
        judge(values, values, ngspice_levels=[LEVELS[0], LEVELS[1] + sign * 1.1e-3])


@pytest.mark.parametrize("order", [(1.005, 1.015), (1.015, 1.005)])
def test_worst_pole_in_both_orders(order):
    print(f"[test] element crosscheck: pole differences {order}; the larger one is shown")
    reference = [4.0e-15, 3.0e-15]
    entry = judge([value * factor for value, factor in zip(reference, order)], reference)
    worst = order.index(max(order))
    assert entry["frequency"] == FREQUENCIES[worst]
    assert entry["difference"] == pytest.approx(max(order) - 1)


@pytest.mark.parametrize("order", [(0.2e-3, -0.5e-3), (-0.5e-3, 0.2e-3)])
def test_worst_level_in_both_orders(order):
    print(f"[test] element crosscheck: DC level differences {order} V; the larger one is shown")
    values = [4.0e-15, 3.0e-15]
    entry = judge(values, values, ngspice_levels=[a + b for a, b in zip(LEVELS, order)])
    assert entry["dc_node"] == "ab"[order.index(-0.5e-3)]
    assert entry["dc_difference"] == pytest.approx(-0.5e-3)


@pytest.mark.parametrize("bad", [math.nan, math.inf, None, "4e-15"])
def test_element_refuses_non_finite(bad):
    print(f"[test] element crosscheck: a C of {bad!r} fails")
    with pytest.raises(CrossCheckError, match="not a finite number"):
        judge([4.0e-15, bad], [4.0e-15, 3.0e-15])
    with pytest.raises(CrossCheckError, match="not a finite number"):
        judge([4.0e-15, 3.0e-15], [bad, 3.0e-15])


def test_element_refuses_missing_values():
    print("[test] element crosscheck: a lost frequency or DC level fails")
    with pytest.raises(CrossCheckError, match="2 frequencies, 2 model and 1 ngspice"):
        judge([4.0e-15, 3.0e-15], [4.0e-15])
    with pytest.raises(CrossCheckError, match="2 model and 0 ngspice DC levels"):
        judge([4.0e-15, 3.0e-15], [4.0e-15, 3.0e-15], ngspice_levels=[])


# reading ngspice's output
OUTPUT = """Doing analysis at TEMP = 85.000000 and TNOM = 27.000000
@dc
u1 = 1.258035e-02
u2 = 2.312753e-02
@ac 0
c = 4.77661e-15
@ac 1
c = 3.87798e-15
"""


def test_output_is_read():
    print("[test] element crosscheck: DC levels and C at each frequency are read back")
    levels, values = crosscheck.read_block_output(OUTPUT, 2, FREQUENCIES, "test")
    assert levels == [1.258035e-02, 2.312753e-02]
    assert values == [4.77661e-15, 3.87798e-15]


@pytest.mark.parametrize("change, message", [
    (("@dc\n", ""), "0 DC records"),
    (("u2 = 2.312753e-02\n", ""), "no DC level u2"),
    (("@ac 1\nc = 3.87798e-15\n", ""), "no single C at 1600 Hz"),
    (("c = 3.87798e-15", "c = 3.87798e-15junk"), "unreadable value"),
    (("c = 3.87798e-15", "c = nan"), "non-finite value"),
    (("u1 = 1.258035e-02", "u1 = inf"), "non-finite value"),
    ((OUTPUT, ""), "0 DC records"),
])
def test_garbled_output_fails(change, message):
    print(f"[test] element crosscheck: output with {change[0][:20]!r} replaced fails ({message})")
    with pytest.raises(CrossCheckError, match=message):
        crosscheck.read_block_output(OUTPUT.replace(*change), 2, FREQUENCIES, "test")


def test_missing_ngspice_fails(tmp_path, monkeypatch, source):
    print("[test] element crosscheck: without ngspice on PATH the check fails")
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(CrossCheckError, match="ngspice is not on PATH"):
        crosscheck.element_check(source, tmp_path / "run")


def test_element_of_a_file_is_refused(tmp_path):
    print("[test] element crosscheck: an unsettled state, a state without nodes and a missing "
          "file fail")
    path = model_file(tmp_path, {"111": stack_nodes()})
    data = json.loads(path.read_text())
    data["wells"]["n"]["elements"]["111"] = {"unsettled": "role choice undecided"}
    path.write_text(json.dumps(data))
    with pytest.raises(CrossCheckError, match="no parameters \\(role choice undecided\\)"):
        crosscheck.element_block(path)
    data["wells"]["n"]["elements"]["111"] = {"parameters": dict(REFERENCE_VALUES)}
    path.write_text(json.dumps(data))
    with pytest.raises(CrossCheckError, match="no internal nodes"):
        crosscheck.element_block(path)
    with pytest.raises(CrossCheckError, match="no element"):
        crosscheck.element_block(path, state="000")
    with pytest.raises(CrossCheckError, match="missing"):
        crosscheck.element_block(tmp_path / "none.json")


def test_deck_writes_the_block_out(tmp_path):
    print("[test] element crosscheck: the deck holds a diode, a capacitor and GIDL per junction "
          "group, and a B source per channel")
    path = model_file(tmp_path, {"111": stack_nodes()})
    block = crosscheck.element_block(path)
    lines, names = crosscheck.block_netlist(block, 0.005, 85.0, [0.01, 0.02])
    for line in lines:
        print(f"[test]   {line[:100]}")
    assert names == {"a_27_297#": "n1", "a_449_297#": "n2"}
    assert sum(line.startswith("dj") and "m=8" in line for line in lines) == 2
    assert sum(line.startswith("cj") for line in lines) == 2
    assert sum(line.startswith("bch") and " i = channel(" in line for line in lines) == 3
    assert sum(line.startswith("bgidl") for line in lines) == 4
    assert "vrail1 rail1 0 dc 1.8" in lines
    assert "bch3 n2 rail1 i = channel(" in "\n".join(lines)


# pole of one node by hand
@pytest.fixture(scope="module")
def single():
    return Element.from_dict(dict(REFERENCE_VALUES, nodes=one_node()))


def test_hand_pole_agrees(single):
    print("[test] element crosscheck: one node's G / (2 pi C) against the halfway point of C(f)")
    entry = crosscheck.hand_pole(single, 0.55, 25.0)
    print(f"[test]   node at {entry['level']:.4f} V, G {entry['conductance']:.4g} S, C "
          f"{entry['capacitance']:.4g} F: hand {entry['hand']:.5g} Hz, halfway "
          f"{entry['halfway']:.5g} Hz, {entry['difference']:+.2e}")
    assert abs(entry["difference"]) <= entry["limit"] == crosscheck.POLE_LIMIT
    linear = single.nodes.linearised([0.55], 25.0)
    assert entry["level"] == pytest.approx(linear.u[0, 0], abs=1e-9)


@pytest.mark.parametrize("above", [True, False])
def test_pole_limit(above):
    side = "above" if above else "below"
    print(f"[test] element crosscheck: the halfway frequency 4.9% and 5.1% {side} the hand pole")
    hand = 1e3
    for share, passes in ((0.049, True), (0.051, False)):
        halfway = hand * (1 + share if above else 1 - share)
        if passes:
            assert abs(crosscheck.pole_entry(hand, halfway, "test")["difference"]) < 0.05
        else:
            with pytest.raises(CrossCheckError, match="outside 5%"):
                crosscheck.pole_entry(hand, halfway, "test")


@pytest.mark.parametrize("bad", [math.nan, math.inf, None, 0.0, -1e3])
def test_pole_refuses_bad_values(bad):
    print(f"[test] element crosscheck: a halfway frequency of {bad!r} fails")
    with pytest.raises(CrossCheckError, match="not a finite number|must be positive"):
        crosscheck.pole_entry(1e3, bad, "test")


def test_pole_without_channels_is_caught(single):
    print("[test] element crosscheck: a hand pole from the junctions' conductance alone misses")
    entry = crosscheck.hand_pole(single, 0.55, 25.0)
    law = single.nodes.laws[PFET]
    junctions = 8 * law.junction(0.55 - entry["level"], 25.0)[1]
    print(f"[test]   junctions {junctions:.4g} S of {entry['conductance']:.4g} S")
    with pytest.raises(CrossCheckError, match="outside 5%") as caught:
        crosscheck.pole_entry(junctions / (2 * math.pi * entry["capacitance"]), entry["halfway"],
                              "test")
    print(f"[test]   {caught.value}")


def test_pole_with_doubled_capacitance_is_caught(single):
    print("[test] element crosscheck: a hand pole over twice the capacitance misses")
    entry = crosscheck.hand_pole(single, 0.55, 25.0)
    with pytest.raises(CrossCheckError, match="outside 5%"):
        crosscheck.pole_entry(entry["hand"] / 2, entry["halfway"], "test")


def test_pole_needs_one_node(single):
    print("[test] element crosscheck: an element with two nodes or none has no hand pole")
    two = Element.from_dict(dict(REFERENCE_VALUES, nodes=stack_nodes()))
    with pytest.raises(CrossCheckError, match="no single internal node"):
        crosscheck.hand_pole(two, 0.55, 25.0)
    with pytest.raises(CrossCheckError, match="no single internal node"):
        crosscheck.hand_pole(Element.from_dict(REFERENCE_VALUES), 0.55, 25.0)


def test_one_node_state(tmp_path):
    print("[test] element crosscheck: the first one-node state of a file is picked")
    path = model_file(tmp_path, {"000": stack_nodes(), "010": one_node(), "011": one_node()})
    assert crosscheck.one_node_state(path) == "010"
    entry = crosscheck.pole_check(path)
    print(f"[test]   state {entry['state']}: hand {entry['hand']:.5g} Hz, halfway "
          f"{entry['halfway']:.5g} Hz")
    assert (entry["cell"], entry["well"], entry["state"]) == ("nor3_4", "n", "010")

    # unsettled one-node states are named
    data = json.loads(path.read_text())
    for state in ("010", "011"):
        data["wells"]["n"]["elements"][state] = {"unsettled": "did not settle"}
    path.write_text(json.dumps(data))
    with pytest.raises(CrossCheckError, match="states 010, 011 are not settled"):
        crosscheck.one_node_state(path)


# slow ramps on the circuit
def test_circuit_agrees(tmp_path, kit):
    print("\n[test] element crosscheck: nor3_4 state 010 n-well, 0.55 V, 125 C, 2 us ramps and "
          "1 kHz (one ngspice run)")
    entry = crosscheck.slow_circuit(tmp_path, kit=kit)
    print(f"[test]   charge {entry['charge'] * 1e15:.4f} fF, AC {entry['ac'] * 1e15:.4f} fF, "
          f"{entry['difference']:+.2%}")
    assert (entry["cell"], entry["well"], entry["state"]) == ("nor3_4", "n", "010")
    assert abs(entry["difference"]) <= entry["limit"] == crosscheck.SLOW_CIRCUIT_LIMIT
    assert entry["ac"] == pytest.approx(11.0e-15, rel=0.02)


@pytest.mark.parametrize("bad", [math.nan, math.inf, None, "1e-15"])
def test_circuit_refuses_non_finite(bad):
    print(f"[test] element crosscheck: the circuit entry refuses {bad!r}")
    with pytest.raises(CrossCheckError, match="not a finite number"):
        crosscheck.slow_circuit_entry(bad, 1e-14)
    with pytest.raises(CrossCheckError, match="not a finite number"):
        crosscheck.slow_circuit_entry(1e-14, bad)


@pytest.mark.parametrize("pair", [(0.0, 1e-14), (1e-14, -1e-14)])
def test_circuit_refuses_non_positive(pair):
    print(f"[test] element crosscheck: the circuit entry refuses {pair}")
    with pytest.raises(CrossCheckError, match="must be positive"):
        crosscheck.slow_circuit_entry(*pair)


@pytest.mark.parametrize("above", [True, False])
def test_circuit_limit(above):
    side = "above" if above else "below"
    print(f"[test] element crosscheck: the circuit entry at 1.9% and 2.1%, charge {side} AC")
    reference = 11.0e-15
    for factor, passes in ((1.019, True), (1.021, False)):
        value = reference * factor if above else reference / factor
        if passes:
            assert abs(crosscheck.slow_circuit_entry(value, reference)["difference"]) < 0.02
        else:
            with pytest.raises(CrossCheckError, match="outside 2%"):
                crosscheck.slow_circuit_entry(value, reference)
