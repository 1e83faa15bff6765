# Slow branch cross-checks
import dataclasses
import math

import pytest

from gatebiasnet.wells import crosscheck
from gatebiasnet.wells.crosscheck import CrossCheckError
from gatebiasnet.wells.model import SlowBranch

from conftest import ROOT

TEMP = 125.0
FBB = 0.55
# a2bb2o_1's p-well is a published well whose state 0000 carries a slow branch
COMMITTED = ROOT / "models" / "wells" / "plain" / "sky130_fd_sc_hd__a2bb2o_1.json"


@pytest.fixture(scope="module")
def branch():
    return SlowBranch(CS=1.5e-15, VJS=0.9, MS=0.6, TCS=1e-3, TPS=-6e-4, GS1=4e-12, EAS1=0.01,
                      GS2=8e-14, EAS2=1.0, NS=2.9, TNS=3.6e-3)


@pytest.fixture(scope="module")
def element(tmp_path_factory, branch):
    print(f"\n[test] slow crosscheck: hand-built branch, n-well, {FBB} V, {TEMP:g} C (ngspice)")
    return crosscheck.slow_element(branch, TEMP, FBB, tmp_path_factory.mktemp("slow_n"))


def report(entry):
    print(f"[test]   {entry['frequency']:.4g} Hz: ngspice {entry['ngspice'] * 1e15:.5f} fF, "
          f"model {entry['model'] * 1e15:.5f} fF, {entry['difference']:+.2e}")


def test_element_agrees(element):
    print("[test] slow crosscheck: the n-well branch lies within 2% of ngspice")
    report(element)
    assert abs(element["difference"]) <= element["limit"] == crosscheck.SLOW_ELEMENT_LIMIT

    # at the step frequency the branch shows half its charge
    assert element["ngspice"] == pytest.approx(1.36e-15, rel=0.01)


def test_p_well_agrees(tmp_path, branch):
    print("[test] slow crosscheck: the same branch on the p-well lies within 2% of ngspice")
    entry = crosscheck.slow_element(branch, TEMP, FBB, tmp_path, well="p")
    report(entry)
    assert abs(entry["difference"]) <= entry["limit"]


def test_doubled_conductance_is_caught(element, branch):
    print("[test] slow crosscheck: a model with GS doubled misses the limit")
    doubled = dataclasses.replace(branch, GS1=2 * branch.GS1, GS2=2 * branch.GS2)
    frequency = element["frequency"]
    model = doubled.admittance(FBB, TEMP, frequency).imag / (2 * math.pi * frequency)
    with pytest.raises(CrossCheckError, match="outside 2%") as caught:
        crosscheck.slow_element_entry(element["ngspice"], model, frequency=frequency)
    print(f"[test]   {caught.value}")


@pytest.mark.parametrize("divisor", ["f", "2 pi f"])
def test_frequency_for_omega_is_caught(element, branch, divisor):
    print(f"[test] slow crosscheck: a model that takes f for omega, divided by {divisor}, "
          f"misses the limit")
    frequency = element["frequency"]
    admittance = branch.admittance(FBB, TEMP, frequency / (2 * math.pi))
    model = admittance.imag / (frequency if divisor == "f" else 2 * math.pi * frequency)
    with pytest.raises(CrossCheckError, match="outside 2%") as caught:
        crosscheck.slow_element_entry(element["ngspice"], model, frequency=frequency)
    print(f"[test]   {caught.value}")


def test_committed_branch(tmp_path):
    print("[test] slow crosscheck: the committed a2bb2o_1 p-well branch of state 0000 in ngspice")
    committed = crosscheck.committed_branch(COMMITTED, state="0000", well="p")
    assert committed is not None, "a2bb2o_1's p-well in state 0000 carries no slow branch"
    entry = crosscheck.slow_element(committed, TEMP, FBB, tmp_path, well="p")
    report(entry)
    assert abs(entry["difference"]) <= entry["limit"]


def test_missing_element_is_refused():
    print("[test] slow crosscheck: a well that is not in the model file is refused")
    with pytest.raises(crosscheck.CrossCheckError, match="no n-well element"):
        crosscheck.committed_branch(COMMITTED, state="0000", well="n")


def test_circuit_agrees(tmp_path, kit):
    print(f"\n[test] slow crosscheck: nor3_4 state 010 n-well, {FBB} V, {TEMP:g} C, 2 us ramps "
          f"and 1 kHz (one ngspice run)")
    entry = crosscheck.slow_circuit(tmp_path, kit=kit)
    print(f"[test]   charge {entry['charge'] * 1e15:.4f} fF, AC {entry['ac'] * 1e15:.4f} fF, "
          f"{entry['difference']:+.2%}")
    assert (entry["cell"], entry["well"], entry["state"]) == ("nor3_4", "n", "010")
    assert abs(entry["difference"]) <= entry["limit"] == crosscheck.SLOW_CIRCUIT_LIMIT
    assert entry["ac"] == pytest.approx(11.0e-15, rel=0.02)


JUDGES = {"circuit": crosscheck.slow_circuit_entry, "element": crosscheck.slow_element_entry}
ORDER = {"circuit": ("charge", "AC"), "element": ("ngspice", "model")}


@pytest.mark.parametrize("judge", JUDGES)
@pytest.mark.parametrize("bad", [math.nan, math.inf, None, "1e-15"])
def test_entries_refuse_non_finite(judge, bad):
    print(f"[test] slow crosscheck: the {judge} entry refuses {bad!r}")
    with pytest.raises(CrossCheckError, match="not a finite number"):
        JUDGES[judge](bad, 1e-14)
    with pytest.raises(CrossCheckError, match="not a finite number"):
        JUDGES[judge](1e-14, bad)


@pytest.mark.parametrize("judge", JUDGES)
@pytest.mark.parametrize("pair", [(0.0, 1e-14), (1e-14, -1e-14)])
def test_entries_refuse_non_positive(judge, pair):
    print(f"[test] slow crosscheck: the {judge} entry refuses {pair}")
    with pytest.raises(CrossCheckError, match="must be positive"):
        JUDGES[judge](*pair)


@pytest.mark.parametrize("judge", JUDGES)
@pytest.mark.parametrize("above", [True, False])
def test_entries_hold_the_limit(judge, above):
    first, second = ORDER[judge]
    side = "above" if above else "below"
    print(f"[test] slow crosscheck: the {judge} entry at 1.9% and 2.1%, {first} {side} {second}")
    reference = 11.0e-15
    for factor, passes in ((1.019, True), (1.021, False)):
        value = reference * factor if above else reference / factor
        if passes:
            entry = JUDGES[judge](value, reference)
            assert abs(entry["difference"]) < 0.02
        else:
            with pytest.raises(CrossCheckError, match="outside 2%"):
                JUDGES[judge](value, reference)
