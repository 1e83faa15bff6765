# Hand calculation of the forward well current
import csv
import math

import pytest

from gatebiasnet.kit import JunctionModel
from gatebiasnet.wells import crosscheck, paths
from gatebiasnet.wells.crosscheck import CrossCheckError, FixedPoint

MIXED = """.subckt mixed A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X2 Y A VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=1e+06u l=150000u
.ends
"""


class MixedKit:
    """Two pfet flavours with unequal NJS on one n-well."""

    def __init__(self, kit, njs):
        self.kit = kit
        self.njs = njs

    def subckt(self, cell):
        return MIXED

    def inputs(self, cell):
        return ["A"]

    def scale(self):
        return self.kit.scale()

    def junction(self, device, w, l):
        return JunctionModel(device, device + "_model", self.njs.get(device, 1.2928),
                             1e-5, 1e-10, False)


@pytest.fixture(scope="module")
def hand(tmp_path_factory, kit):
    print("\n[test] crosscheck: buf_8 state 1, 0.55 V, 25 C (one ngspice run)")
    results = crosscheck.hand_forward(tmp_path_factory.mktemp("hand"), kit=kit)
    for entry in results:
        print(f"[test]   {entry['well']}-well: {entry['forward']} forward, {entry['reverse']} "
              f"reverse, NJS {entry['njs']} ({entry['model']}), predicted "
              f"{entry['predicted']:.4g} A, measured {entry['measured']:.4g} A, "
              f"{entry['difference']:+.2%}")
    return {entry["well"]: entry for entry in results}


@pytest.fixture(scope="module")
def tally(kit):
    return crosscheck.junction_tally(kit)


def test_tally(tally):
    print("[test] crosscheck: buf_8 state 1 has 19 forward n-well and 14 forward p-well junctions")
    assert tally["n"] == {"forward": 19, "reverse": 3, "njs": 1.2556, "model": "phighvt_model.32"}
    assert tally["p"] == {"forward": 14, "reverse": 8, "njs": 1.2928, "model": "nshort_model.40"}


def test_hand_calculation_holds(hand):
    print("[test] crosscheck: both wells lie within the hand limit")
    assert list(hand) == ["n", "p"]
    for well, entry in hand.items():
        assert (entry["cell"], entry["well"], entry["state"]) == ("buf_8", well, "1")
        assert (entry["fbb"], entry["temp"]) == (0.55, 25.0)
        assert entry["measured"] > 0
        assert abs(entry["difference"]) <= entry["limit"] == crosscheck.HAND_LIMIT
    assert hand["n"]["predicted"] == pytest.approx(4.82e-6, rel=0.01)
    assert hand["p"]["predicted"] == pytest.approx(2.17e-6, rel=0.01)


@pytest.mark.parametrize("well", ["n", "p"])
def test_doubled_count_is_caught(hand, tally, well):
    print(f"[test] crosscheck: twice the {well}-well junction count misses the limit")
    doubled = dict(tally[well], forward=2 * tally[well]["forward"])
    with pytest.raises(CrossCheckError, match="outside 5%") as caught:
        crosscheck.hand_entry(well, doubled, hand[well]["measured"])
    print(f"[test]   {caught.value}")


@pytest.mark.parametrize("well, other", [("n", "p"), ("p", "n")])
def test_swapped_well_is_caught(hand, tally, well, other):
    print(f"[test] crosscheck: the {other}-well's count and NJS against the {well}-well's current "
          f"miss the limit")
    with pytest.raises(CrossCheckError, match="outside 5%") as caught:
        crosscheck.hand_entry(well, tally[other], hand[well]["measured"])
    print(f"[test]   {caught.value}")


@pytest.mark.parametrize("measured", [math.nan, math.inf, None, ""])
def test_measured_value_must_be_finite(tally, measured):
    print(f"[test] crosscheck: a measured current of {measured!r} fails")
    with pytest.raises(CrossCheckError, match="not a finite number"):
        crosscheck.hand_entry("n", tally["n"], measured)


def test_floating_junctions_are_refused(kit):
    print("[test] crosscheck: nor3_4 state 101 has floating n-well junctions, so it is refused")
    with pytest.raises(CrossCheckError, match="floating nodes a_27_297#, a_449_297#"):
        crosscheck.junction_tally(kit, FixedPoint("nor3_4", "101", 0.55, 25.0))


@pytest.mark.parametrize("njs", [
    {"sky130_fd_pr__pfet_01v8_hvt": 1.2556, "sky130_fd_pr__pfet_01v8_lvt": 1.3},
    {"sky130_fd_pr__pfet_01v8_hvt": 1.3, "sky130_fd_pr__pfet_01v8_lvt": 1.2556},
])
def test_one_njs_per_well(kit, njs):
    print(f"[test] crosscheck: unequal NJS on one well is refused ({njs})")
    point = FixedPoint("mixed", "0", 0.55, 25.0)
    with pytest.raises(CrossCheckError, match="more than one NJS: 1.2556 .*; 1.3 "):
        crosscheck.junction_tally(MixedKit(kit, njs), point)
    equal = {device: 1.2556 for device in njs}
    assert crosscheck.junction_tally(MixedKit(kit, equal), point)["n"]["forward"] == 4


# Internal junction sum of a floating stack
@pytest.fixture(scope="module")
def internal(tmp_path_factory, kit):
    print("\n[test] crosscheck: nor3_4 state 101, 0.55 V, 125 C (one ngspice run)")
    folder = tmp_path_factory.mktemp("internal")
    entry = crosscheck.hand_internal(folder, kit=kit)
    print(f"[test]   {entry['junctions']} junctions, forward {entry['forward']}, NJS "
          f"{entry['njs']}, predicted {entry['predicted']:.4g} A, measured "
          f"{entry['measured']:.4g} A, {entry['difference']:+.2%}")
    return entry, folder


def test_internal_sum_against_hand(internal):
    entry, _ = internal
    print("[test] crosscheck: 16 junctions on the two stack nodes, within 5%")
    assert entry["junctions"] == 16
    assert entry["njs"] == 1.2556
    assert all(0.35 < volts < 0.45 for volts in entry["forward"].values())
    assert abs(entry["difference"]) <= entry["limit"] == crosscheck.HAND_LIMIT
    assert entry["measured"] == pytest.approx(1.41e-9, rel=0.01)


def node_voltages(entry):
    """Each floating node's own voltage, back from its forward voltage above the n-well."""
    well = paths.VDD - crosscheck.INTERNAL_POINT.fbb
    return {node: volts + well for node, volts in entry["forward"].items()}


def test_internal_doubled_or_missing_node_fails(internal, kit):
    entry, _ = internal
    tally = crosscheck.internal_tally(kit)
    voltages = node_voltages(entry)
    print("[test] crosscheck: the unchanged tally passes, a doubled count and a lost node fail")
    crosscheck.internal_entry(tally, voltages, entry["measured"])
    doubled = dict(tally, counts={node: 2 * count for node, count in tally["counts"].items()})
    with pytest.raises(CrossCheckError, match="outside 5%"):
        crosscheck.internal_entry(doubled, voltages, entry["measured"])
    first = sorted(tally["counts"])[0]
    lost = dict(tally, counts={node: count for node, count in tally["counts"].items()
                               if node != first})
    with pytest.raises(CrossCheckError, match="outside 5%"):
        crosscheck.internal_entry(lost, voltages, entry["measured"])


def test_internal_swapped_sense_fails(internal, kit):
    entry, folder = internal
    tally = crosscheck.internal_tally(kit)
    voltages = node_voltages(entry)
    print("[test] crosscheck: a negated sum and a sum with ibd and ibs swapped fail")
    with pytest.raises(CrossCheckError, match="outside 5%"):
        crosscheck.internal_entry(tally, voltages, -entry["measured"])

    # take each internal junction's value from the device's other terminal
    with (folder / "junctions.csv").open(newline="") as handle:
        raw = [row for row in csv.DictReader(handle) if row["quantity"] in ("ibd", "ibs")]
    values = {(row["device"], row["quantity"]): float(row["value"]) for row in raw}
    other = {"ibd": "ibs", "ibs": "ibd"}
    swapped = sum(values[(row["device"], other[row["quantity"]])] for row in raw
                  if row["well"] == "n" and row["class"] == "internal")
    print(f"[test]   swapped sum {swapped:.4g} A")
    with pytest.raises(CrossCheckError, match="outside 5%"):
        crosscheck.internal_entry(tally, voltages, swapped)


def test_internal_refuses_a_state_without_floating_node(kit):
    print("[test] crosscheck: nor3_4 state 000 has no floating node to check")
    with pytest.raises(CrossCheckError, match="no floating node"):
        crosscheck.internal_tally(kit, FixedPoint("nor3_4", "000", 0.55, 125.0))


def test_internal_needs_every_node_voltage(kit):
    tally = crosscheck.internal_tally(kit)
    print("[test] crosscheck: a missing or non-finite node voltage fails")
    with pytest.raises(CrossCheckError, match="no voltage for node"):
        crosscheck.internal_entry(tally, {}, 1.41e-9)
    voltages = {node: math.nan for node in tally["counts"]}
    with pytest.raises(CrossCheckError, match="not a finite number"):
        crosscheck.internal_entry(tally, voltages, 1.41e-9)
