# Least-cost and hottest-temperature picks of the fit
import numpy as np
import pytest
from conftest import synthetic

from gatebiasnet.wells import fit
from gatebiasnet.wells.model import Element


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
    monkeypatch.setattr(fit, "element_from", lambda params, block=None: params)
    monkeypatch.setattr(fit, "judge", lambda element, data, sweep=True: {"current_excess": 0.3,
                                                             "capacitance_excess": 0.4})

    score, kept, failures = fit.fit_role(params, data, fit.CAP_PARAMS, fit.CAP_PARAMS)
    cheapest = fit.CAP_STARTS[int(np.argmin(costs))][0]
    print(f"[test]   kept VJ {kept['VJ'].value:g} V, cheapest start VJ {cheapest:g} V")
    assert kept["VJ"].value == cheapest
    assert score == 0.4 and failures == []
