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
    fitted, detail = fit.fit_well(data, "synthetic")
    print(f"[test]   role {detail}")
    assert detail["role"] == "tied" and detail["dropped"] == {}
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


@pytest.mark.parametrize("scores, index", [
    ([0.5], 0), ([0.7, 0.5], 0), ([0.9, 0.7], 1), ([0.789], 0),
    ([1.2, 1.5, 1.0], 2), ([1.5, 1.2], 1), ([1.2, 1.5], 0), ([0.9, 0.811], 1),
])
def test_role_choice(scores, index):
    print(f"[test] fit: scores {scores} choose role {index}")
    assert fit.choose(scores) == index


@pytest.mark.parametrize("scores", [[0.791], [0.809], [0.9, 0.805], [1.2, 1.205], [1.205, 1.2]])
def test_undecided_role_choice(scores):
    print(f"[test] fit: scores {scores} leave the role undecided")
    with pytest.raises(fit.FitError, match="undecided"):
        fit.choose(scores)


def test_evaluation_limit_is_an_error(reference_values, monkeypatch):
    print("[test] fit: a stage that reaches its evaluation limit fails")
    data = synthetic(Element.from_dict(reference_values))
    monkeypatch.setattr(fit, "EVALUATION_LIMIT", 5)
    with pytest.raises(fit.FitError, match="stopped after .* evaluations without meeting"):
        fit.fit_well(data, "limited")


def fake_roles(monkeypatch, outcomes):
    """Roles whose fits give the listed scores, or fail where the outcome is None."""
    def roles(current, data, what):
        return [(name, lambda: (current, (), ())) for name in outcomes]

    def fit_role(params, data, cap_names, names, what):
        score = outcomes[fake_roles.order.pop(0)]
        if score is None:
            raise fit.UnsettledFit("stopped after 100000 evaluations")
        return score, params

    fake_roles.order = list(outcomes)
    monkeypatch.setattr(fit, "roles", roles)
    monkeypatch.setattr(fit, "fit_role", fit_role)


def test_freer_role_that_fails_is_dropped(reference_values, monkeypatch):
    print("[test] fit: a shunt role that does not converge is dropped and named")
    data = synthetic(Element.from_dict(reference_values))
    fake_roles(monkeypatch, {"tied": 0.9, "shunt": None, "split": 0.85})
    _, detail = fit.fit_well(data, "dropping")
    print(f"[test]   {detail}")
    assert detail["role"] == "split"
    assert detail["scores"] == {"tied": 0.9, "split": 0.85}
    assert list(detail["dropped"]) == ["shunt"]


def test_tied_role_must_converge(reference_values, monkeypatch):
    print("[test] fit: a tied role that does not converge stops the fit")
    data = synthetic(Element.from_dict(reference_values))
    fake_roles(monkeypatch, {"tied": None, "shunt": 0.5, "split": 0.4})
    with pytest.raises(fit.FitError, match="100000 evaluations"):
        fit.fit_well(data, "tied fails")


def settled(current, capacitance):
    held = {"current_excess": current, "current_worst_at": f"current {current}",
            "capacitance_excess": capacitance, "capacitance_worst_at": f"capacitance {capacitance}"}
    return {"parameters": {}, "held": held}


@pytest.mark.parametrize("results, status, worst", [
    ({"0": settled(0.2, 0.95), "1": settled(0.3, 0.1), "mean": settled(0.1, 0.2)}, "pass", 0.95),
    ({"0": settled(0.2, 0.951), "1": settled(0.3, 0.1), "mean": settled(0.1, 0.2)}, "miss", 0.951),
    ({"0": settled(0.96, 0.1), "1": settled(0.3, 0.1), "mean": settled(0.1, 0.2)}, "miss", 0.96),
    ({"0": settled(0.2, 0.3), "1": {"unsettled": "undecided"}, "mean": settled(0.1, 0.2)}, "miss",
     0.3),
])
def test_well_status(monkeypatch, results, status, worst):
    print(f"[test] fit: a well whose elements give {results} is a {status}")
    monkeypatch.setattr(fit, "fit_one", lambda job: results[job[2] or "mean"])
    wells = fit.fit_cell("cell", [], ["0", "1"], workers=1)
    for entry in wells.values():
        assert entry["status"] == status
        assert max(entry["held_current_excess"], entry["held_capacitance_excess"]) == worst
        assert entry["unsettled"] == ({"1": "undecided"} if "unsettled" in results["1"] else {})


def test_well_with_no_settled_element(monkeypatch):
    print("[test] fit: a well with no settled element stops the fit")
    monkeypatch.setattr(fit, "fit_one", lambda job: {"unsettled": "undecided"})
    with pytest.raises(fit.FitError, match="no element could be settled, undecided"):
        fit.fit_cell("cell", [], ["0"], workers=1)
