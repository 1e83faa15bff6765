# Swapped-wells pre-check
import pytest

from gatebiasnet import spice
from gatebiasnet.wells import model, precheck

LARGER = 1e-6
ALLOWANCE = model.CURRENT_REL * LARGER + model.CURRENT_ABS


@pytest.mark.parametrize("factor, distinct", [(0.999, False), (1.001, True)])
@pytest.mark.parametrize("swap", [False, True])
def test_compare_at_twice_the_allowance(factor, distinct, swap):
    smaller = LARGER - factor * precheck.MARGIN * ALLOWANCE
    currents = (smaller, LARGER) if swap else (LARGER, smaller)
    difference, allowance, result = precheck.compare(*currents)
    print(f"[test] precheck: {currents[0]:.5g} A against {currents[1]:.5g} A, "
          f"{difference / allowance:.4f} allowances")
    assert allowance == pytest.approx(ALLOWANCE, rel=1e-12)
    assert result is distinct


def test_buf_8_at_25_c(tmp_path, kit):
    # At 0.3 V one buf_8 state lies under two allowances, so the pre-check refuses that point.
    print("[test] precheck: buf_8 at 0.3 V and 0.55 V FBB, 25 C (two ngspice runs side by side)")
    low, high = spice.pool_map(
        lambda fbb: precheck.swapped_wells("buf_8", fbb, 25.0, tmp_path / f"fbb_{fbb}", kit),
        [0.3, 0.55], workers=2)
    print(precheck.describe(low))
    print(precheck.describe(high))
    assert [state["state"] for state in high["states"]] == ["0", "1"]
    assert not low["distinct"]
    assert high["distinct"]
