# Least-cost and hottest-temperature picks of the fit
import numpy as np
import pytest
from conftest import synthetic

from gatebiasnet.wells import fit, measure, model
from gatebiasnet.wells.model import Element, StackPath

# a stack node that sits 10 to 150 mV below its rail over the fit range
PATH = {"IF": 1e-12, "NF": 2.5, "EAF": 0.4, "ID": 1e-13, "ND": 2.0, "NU": 1.5, "EAD": 0.6,
        "ISJ": 2e-16, "NJ": 1.1, "EGJ": 0.8, "XTIJ": 3.0}
GRID = np.linspace(0.0, 0.55, 23)


@pytest.mark.parametrize("costs", [[1.0, 3.0, 2.0], [3.0, 2.0, 1.0], [2.0, 1.0, 3.0]])
def test_role_keeps_the_cheapest_start(monkeypatch, reference_values, costs):
    print(f"[test] fit picks: start costs {costs} keep the cheapest start")
    data = synthetic(Element.from_dict(reference_values))
    params = fit.make_params(fit.start(data))
    cost_of = {vj: cost for (vj, _), cost in zip(fit.CAP_STARTS, costs)}

    # cost each start by its VJ and skip the scoring
    def stage(trial, data, names, classes, what="well"):
        return trial.copy(), cost_of[trial["VJ"].value]

    monkeypatch.setattr(fit, "stage", stage)
    monkeypatch.setattr(fit, "element_from", lambda params, stack=(): params)
    monkeypatch.setattr(fit, "judge", lambda element, data, sweep=True: {"current_excess": 0.3,
                                                             "capacitance_excess": 0.4})

    score, kept, failures = fit.fit_role(params, data, fit.CAP_PARAMS, fit.CAP_PARAMS)
    cheapest = fit.CAP_STARTS[int(np.argmin(costs))][0]
    print(f"[test]   kept VJ {kept['VJ'].value:g} V, cheapest start VJ {cheapest:g} V")
    assert kept["VJ"].value == cheapest
    assert score == 0.4 and failures == []


def test_stack_start_uses_the_hottest_thermal_voltage():
    print("[test] fit picks: the NJ start of a known stack path lies near its NJ")
    path = StackPath(**PATH)
    temps = measure.FIT_TEMPS
    current_v = np.tile(GRID, len(temps))
    current_t = np.repeat(temps, GRID.size)
    internal = np.concatenate([path.current(GRID, temp) for temp in temps])
    node = np.concatenate([path.node(GRID, temp) for temp in temps])
    zeros = np.zeros_like(current_v)
    data = fit.WellData(current_v, current_t, internal, current_v, current_t,
                        np.full_like(current_v, 1e-14), direct=zeros, leak=zeros,
                        internal=internal, node=node)

    start = fit.stack_start(data)
    print(f"[test]   NJ start {start['NJ']:.3f} against {PATH['NJ']} "
          f"at {max(temps):g} C ({model.CELSIUS_TO_KELVIN + max(temps):.2f} K)")
    assert start["NJ"] == pytest.approx(PATH["NJ"], rel=0.1)
