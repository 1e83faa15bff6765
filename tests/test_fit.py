# Element fit on synthetic data
import numpy as np
import pytest

from gatebiasnet.wells import fit, measure
from gatebiasnet.wells.model import Element


def synthetic(element):
    current_v, current_t, cap_v, cap_t = [], [], [], []
    for temp in measure.FIT_TEMPS:
        grid = measure.steps(measure.CURRENT_STEP)
        current_v += grid
        current_t += [temp] * len(grid)
        grid = measure.steps(measure.CAP_STEP)
        cap_v += grid
        cap_t += [temp] * len(grid)
    current_v, current_t = np.array(current_v), np.array(current_t)
    cap_v, cap_t = np.array(cap_v), np.array(cap_t)

    # evaluate the element one temperature at a time, as the fit does
    current = np.empty_like(current_v)
    cap = np.empty_like(cap_v)
    for temp in measure.FIT_TEMPS:
        pick = current_t == temp
        current[pick] = element.current(current_v[pick], temp)
        pick = cap_t == temp
        cap[pick] = element.capacitance(cap_v[pick], temp)
    current_labels = [f"{t:g} C, {v:g} V" for v, t in zip(current_v, current_t)]
    cap_labels = [f"{t:g} C, {v:g} V" for v, t in zip(cap_v, cap_t)]
    return fit.WellData(current_v, current_t, current, cap_v, cap_t, cap,
                        current_labels, cap_labels)


def test_fit_recovers_a_known_element(reference_values):
    truth = Element.from_dict(reference_values)
    data = synthetic(truth)
    print(f"[test] fit: {data.current.size} currents and {data.cap.size} capacitances "
          f"from a known element")
    assert data.current.size == 69 and data.cap.size == 36

    # fit and judge on the same points
    fitted = fit.fit_well(data, "synthetic")
    judged = fit.judge(fitted, data)
    n_error = abs(fitted.N / truth.N - 1)
    rs_error = abs(fitted.RS / truth.RS - 1)
    print(f"[test]   worst current {judged['current_excess']:.3g} at "
          f"{judged['current_worst_at']}, capacitance {judged['capacitance_excess']:.3g} at "
          f"{judged['capacitance_worst_at']}")
    print(f"[test]   N {fitted.N:.5g} ({n_error:.2%} off), RS {fitted.RS:.4g} ohm "
          f"({rs_error:.2%} off)")
    assert judged["current_excess"] < 0.2
    assert judged["capacitance_excess"] < 0.2
    assert n_error < 0.02
    assert rs_error < 0.2


def test_too_few_points(reference_values):
    print("[test] fit: three points per class are refused")
    data = synthetic(Element.from_dict(reference_values))
    few = fit.WellData(data.current_v[:3], data.current_t[:3], data.current[:3],
                       data.cap_v[:3], data.cap_t[:3], data.cap[:3])
    with pytest.raises(fit.FitError, match="too few points"):
        fit.fit_well(few, "sparse")
