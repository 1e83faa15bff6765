# Capacitance cross-check
import pytest

from gatebiasnet.wells import crosscheck, measure


def test_charge_difference_matches_ac(tmp_path, kit):
    print("[test] capacitance: buf_8 n-well, state 0, -40 C, 0.55 V (one ngspice run)")
    result = crosscheck.ac_capacitance(tmp_path, kit=kit)
    print(f"[test]   charge difference {result['charge'] * 1e15:.4f} fF, "
          f"AC {result['ac'] * 1e15:.4f} fF, {result['difference']:+.3%}")
    assert (result["cell"], result["well"], result["state"]) == ("buf_8", "n", "0")
    assert (result["fbb"], result["temp"]) == (0.55, -40.0)
    assert result["charge"] > 0
    assert abs(result["difference"]) <= result["limit"] == crosscheck.AC_LIMIT


@pytest.mark.parametrize("charge, ac", [(8.4e-15, 8.0e-15), (8.0e-15, 8.4e-15)])
def test_charge_apart_from_ac(charge, ac):
    print(f"[test] capacitance: {charge * 1e15:.1f} fF against {ac * 1e15:.1f} fF misses the limit")
    with pytest.raises(crosscheck.CrossCheckError, match="outside 2%"):
        crosscheck.ac_entry(charge, ac)


@pytest.mark.parametrize("charge, ac", [(float("nan"), 8e-15), (8e-15, float("inf")), (None, 8e-15)])
def test_capacitance_must_be_finite(charge, ac):
    print(f"[test] capacitance: charge {charge!r} and AC {ac!r} fail")
    with pytest.raises(crosscheck.CrossCheckError, match="not a finite number"):
        crosscheck.ac_entry(charge, ac)


def test_body_charge_steps_at_zero_bias(tmp_path):
    print("[test] capacitance: buf_8 n-well AC capacitance at -1 mV and +1 mV, 25 C")
    points = [measure.Point("ac", -0.001, -0.001, "n"), measure.Point("ac", 0.001, 0.001, "n")]
    rows = measure.run_session("buf_8", 25.0, points, tmp_path / "step", state_list=["0"])
    below, above = (row["c"] for row in rows)
    print(f"[test]   {below * 1e15:.3f} fF below, {above * 1e15:.3f} fF above")
    assert below > 1.1 * above
