# Slow branch in the fit and the judge
import numpy as np
import pytest
from conftest import synthetic

from gatebiasnet.wells import fit
from gatebiasnet.wells.model import Element

# a branch like nor3_4's n-well in state 100, with its step near 1 kHz at 25 C and 0.55 V
BRANCH = {"CS": 1.3e-15, "VJS": 0.9, "MS": 0.6, "TCS": 2e-3, "TPS": -4e-4, "GS1": 4e-12,
          "EAS1": 0.02, "GS2": 7e-14, "EAS2": 1.0, "NS": 2.8, "TNS": 3.7e-3}


def with_branch(values):
    return Element.from_dict(dict(values, slow=[BRANCH]))


def test_fit_recovers_a_known_branch(reference_values):
    truth = with_branch(reference_values)
    data = synthetic(truth)
    print(f"[test] slow fit: {data.sweep.size} swept points of a known element with a branch")
    fitted, detail = fit.fit_well(data, "synthetic with a branch", slow=True)
    judged = fit.judge(fitted, data)
    print(f"[test]   {detail['slow']}, sweep worst {judged['sweep_excess']:.3g} at "
          f"{judged['sweep_worst_at']}, charge difference {judged['charge_excess']:.3g}")
    assert detail["slow"] == "fitted" and len(fitted.slow) == 1
    assert judged["sweep_excess"] < 0.2 and judged["charge_excess"] < 0.2


def test_no_weak_node_gets_no_branch(reference_values):
    print("[test] slow fit: a state with no weakly driven node is fitted without a branch")
    data = synthetic(Element.from_dict(reference_values))
    fitted, detail = fit.fit_well(data, "synthetic without a branch", slow=False)
    assert fitted.slow == () and detail["slow"] == "no weakly driven node on this well"
    assert fitted.to_dict()["slow"] == []


def test_flat_sweep_drops_the_branch(reference_values):
    print("[test] slow fit: a weak node whose sweep shows no drop gets no branch")
    data = synthetic(Element.from_dict(reference_values))
    assert fit.slow_start(data) is None
    fitted, detail = fit.fit_well(data, "synthetic, flat sweep", slow=True)
    assert fitted.slow == () and detail["slow"].startswith("dropped")


def test_branch_start_reads_the_step(reference_values):
    print("[test] slow fit: the start reads the charge and the exponential from the sweep")
    truth = with_branch(reference_values)
    values = fit.slow_start(synthetic(truth))
    charge = truth.slow[0].charge_capacitance(np.array([0.0, 0.55]), 25.0) * 1e15
    print(f"[test]   start CS {values['CS_fF']:.3f} fF, truth {charge[0]:.3f} to "
          f"{charge[1]:.3f} fF, NS {values['NS']:.2f}")
    assert charge[0] * 0.8 < values["CS_fF"] < charge[1] * 1.2
    assert 1.0 <= values["NS"] <= 40.0 and values["branch"] == 1.0


@pytest.mark.parametrize("name", ["log_GS1", "log_GS2"])
@pytest.mark.parametrize("below, settled", [(1e-7, False), (1e-3, True)])
def test_conductance_at_the_limit(reference_values, name, below, settled):
    print(f"[test] slow fit: {name} {below:g} decades below its bound is "
          f"{'settled' if settled else 'unsettled'}")
    params = fit.make_params(fit.start(synthetic(Element.from_dict(reference_values))))
    params[name].value = fit.BOUNDS[name][1] - below
    if settled:
        fit.conductance_limit(params, "synthetic")
    else:
        with pytest.raises(fit.UnsettledFit, match="ran to the fit's limit"):
            fit.conductance_limit(params, "synthetic")


@pytest.mark.parametrize("charge_first", [True, False])
def test_worst_over_charge_and_sweep(reference_values, charge_first):
    print(f"[test] slow judge: the capacitance worst is the larger of a charge-difference and "
          f"an AC error, {'charge' if charge_first else 'sweep'} point larger")
    element = Element.from_dict(reference_values)
    data = synthetic(element)
    data.cap = data.cap.copy()
    data.sweep = data.sweep.copy()
    big, small = 0.7, 0.4
    data.cap[3] *= 1 + (big if charge_first else small) * 0.05
    data.sweep[100] *= 1 + (small if charge_first else big) * 0.05
    judged = fit.judge(element, data)
    expected = data.cap_labels[3] if charge_first else data.sweep_labels[100]
    print(f"[test]   worst {judged['capacitance_excess']:.3f} at {judged['capacitance_worst_at']}")
    assert judged["capacitance_worst_at"] == expected
    assert judged["capacitance_excess"] == pytest.approx(
        max(judged["charge_excess"], judged["sweep_excess"]), rel=1e-12, abs=0)
    assert 0.6 < judged["capacitance_excess"] < 0.7


def test_data_without_a_sweep_is_refused(reference_values):
    print("[test] slow fit: fit points without a sweep are refused")
    data = synthetic(Element.from_dict(reference_values))
    data.sweep = data.sweep[:0]
    with pytest.raises(fit.FitError, match="no AC sweep"):
        data.check("synthetic")
