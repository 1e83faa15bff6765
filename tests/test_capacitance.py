# Capacitance cross-check
import pytest

from gatebiasnet.wells import measure


def test_charge_difference_matches_ac(tmp_path, kit):
    print("[test] capacitance: buf_8 n-well, state 0, -40 C, 0.55 V (one ngspice run)")
    points = [measure.Point("cap", 0.55, 0.55, "n"), measure.Point("ac", 0.55, 0.55, "n")]
    rows = measure.run_session("buf_8", -40.0, points, tmp_path, kit=kit, state_list=["0"])
    charge, ac = (row["c"] for row in rows)
    print(f"[test]   charge difference {charge * 1e15:.4f} fF, AC {ac * 1e15:.4f} fF, "
          f"{charge / ac - 1:+.3%}")
    assert [row["kind"] for row in rows] == ["cap", "ac"]
    assert charge > 0
    assert charge == pytest.approx(ac, rel=0.02)


def test_body_charge_steps_at_zero_bias(tmp_path):
    print("[test] capacitance: buf_8 n-well AC capacitance at -1 mV and +1 mV, 25 C")
    points = [measure.Point("ac", -0.001, -0.001, "n"), measure.Point("ac", 0.001, 0.001, "n")]
    rows = measure.run_session("buf_8", 25.0, points, tmp_path / "step", state_list=["0"])
    below, above = (row["c"] for row in rows)
    print(f"[test]   {below * 1e15:.3f} fF below, {above * 1e15:.3f} fF above")
    assert below > 1.1 * above
