# Element fit on synthetic data
import numpy as np
import pytest
from conftest import synthetic

from gatebiasnet.wells import fit, measure
from gatebiasnet.wells.model import Element


def test_fit_recovers_a_known_element(reference_values):
    truth = Element.from_dict(reference_values)
    data = synthetic(truth)
    print(f"[test] fit: {data.current.size} currents, {data.cap.size} capacitances and "
          f"{data.sweep.size} swept values from a known element")
    assert data.current.size == 69 and data.cap.size == 36 and data.sweep.size == 36 * 46

    # fit and judge on the same points
    fitted, detail = fit.fit_well(data, "synthetic")
    print(f"[test]   role {detail}")
    assert detail["role"] == "tied" and detail["dropped"] == {}
    assert sorted(detail["parts"]) == ["direct", "leak"] and fitted.nodes is None
    assert detail["nodes"] == "no internal node on this well"
    assert max(detail["parts"].values()) < 0.2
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
    assert judged["capacitance_excess"] == max(judged["charge_excess"], judged["sweep_excess"])
    assert len(judged["capacitance_labels"]) == data.cap.size + data.sweep.size
    assert n_error < 0.02
    assert rs_error < 0.2


def test_too_few_points(reference_values):
    print("[test] fit: three points per class are refused")
    data = synthetic(Element.from_dict(reference_values))
    few = fit.WellData(data.current_v[:3], data.current_t[:3], data.current[:3],
                       data.cap_v[:3], data.cap_t[:3], data.cap[:3],
                       direct=data.direct[:3], leak=data.leak[:3], internal=data.internal[:3])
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
    with pytest.raises(fit.FitError, match="undecided"):
        fit.choose(scores, lambda first, second: False)


@pytest.mark.parametrize("scores", [[1.2827, 1.2827], [1.2, 1.205], [1.205, 1.2], [0.805, 0.803],
                                    [0.803, 0.805]])
def test_tied_roles_keep_the_simpler(scores):
    print(f"[test] fit: tied scores {scores} whose elements agree keep the first role")
    asked = []

    def same(first, second):
        asked.append((first, second))
        return True

    assert fit.choose(scores, same) == 0
    assert asked and all(sorted(pair) == [0, 1] for pair in asked)


def test_tie_of_roles_that_differ_stays_undecided():
    print("[test] fit: tied scores whose elements differ stay undecided")
    with pytest.raises(fit.FitError, match="undecided"):
        fit.choose([1.2, 1.2], lambda first, second: first == second)


def test_agreement_of_two_elements(reference_values):
    print("[test] fit: two elements within 0.01 of the allowance agree, at 0.02 they do not")
    base = Element.from_dict(reference_values)
    data = synthetic(base)
    assert fit.agree(base, Element.from_dict(reference_values), data)

    # move C0 by a share of the tightest capacitance allowance
    tightest = float(np.min(fit.cap_allowance(np.concatenate([data.cap, data.sweep]))))
    for share, expected in ((0.005, True), (0.02, False)):
        moved = Element.from_dict(dict(reference_values,
                                       C0=reference_values["C0"] + share * tightest))
        print(f"[test]   C0 moved by {share} of {tightest:.3g} F: agree {expected}")
        assert fit.agree(base, moved, data) is expected
        assert fit.agree(moved, base, data) is expected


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
        return score, params, []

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
    return {"held": held}


def element_rows(element):
    """Fit and held-out points of states 0 and 1 at 25 C, as the element gives them."""
    rows = []
    for state in ("0", "1"):
        for purpose, fbb in (("fit", 0.3), ("fit", 0.5), ("held", 0.4)):
            current = float(element.current(fbb, 25.0))
            rows.append({"purpose": purpose, "kind": "dc", "state": state, "temp": 25.0,
                         "well": "", "fbb_n": fbb, "fbb_p": fbb, "i_vpb": -current,
                         "i_vnb": current, "c": None})
            for well in fit.WELLS:
                rows.append({"purpose": purpose, "kind": "cap", "state": state, "temp": 25.0,
                             "well": well, "fbb_n": fbb, "fbb_p": fbb, "i_vpb": None,
                             "i_vnb": None, "c": float(element.capacitance(fbb, 25.0))})

                # sweep a few judged frequencies of the point's grid
                grid = [f for f in measure.frequencies(purpose) if f <= measure.JUDGED_MAX]
                for frequency in grid[::15]:
                    c = float(element.capacitance_at(fbb, 25.0, frequency))
                    rows.append({"purpose": purpose, "kind": "sweep", "state": state,
                                 "temp": 25.0, "well": well, "fbb_n": fbb, "fbb_p": fbb,
                                 "frequency": frequency, "c": c})
    return rows


def skeletons_of(states, weak=()):
    """Node blocks as fit_cell takes them, one node on each (well, state) listed."""
    return {(well, state): {"nodes": ["a_27_47#"]} if (well, state) in weak else None
            for well in fit.WELLS for state in states}


@pytest.mark.parametrize("results, status, worst", [
    ({"0": settled(0.2, 0.95), "1": settled(0.3, 0.1)}, "pass", 0.95),
    ({"0": settled(0.2, 0.951), "1": settled(0.3, 0.1)}, "miss", 0.951),
    ({"0": settled(0.96, 0.1), "1": settled(0.3, 0.1)}, "miss", 0.96),
    ({"0": settled(0.2, 0.3), "1": {"unsettled": "undecided"}}, "miss", 0.3),
])
def test_well_status(monkeypatch, reference_values, results, status, worst):
    print(f"[test] fit: a well whose states give {results} is a {status}")
    element = Element.from_dict(reference_values)

    # every settled state is the same element, so the state mean matches the rows exactly
    jobs = []

    def fit_one(job):
        jobs.append(job)
        result = dict(results[job[2]])
        if "held" in result:
            result["parameters"] = element.to_dict()
        return result

    monkeypatch.setattr(fit, "fit_one", fit_one)
    skeletons = skeletons_of(["0", "1"], weak=[("p", "1")])
    wells = fit.fit_cell("cell", element_rows(element), ["0", "1"], skeletons, workers=1)

    # each job holds its own state's rows and the node block of its state and well
    assert [(well, state, bool(skeleton)) for _, well, state, _, skeleton in jobs] == [
        ("n", "0", False), ("n", "1", False), ("p", "0", False), ("p", "1", True)]
    assert all({row["state"] for row in job[0]} == {job[2]} for job in jobs)
    for well, entry in wells.items():
        mean = entry["elements"]["mean"]
        print(f"[test]   {well}-well mean: {mean.get('average_of') or mean['unsettled']}")
        assert entry["status"] == status
        assert max(entry["held_current_excess"], entry["held_capacitance_excess"]) == worst
        if "unsettled" in results["1"]:
            assert entry["unsettled"]["1"] == "undecided"
            assert list(entry["unsettled"]) == ["1", "mean"]
            assert "state 1 is not settled" in mean["unsettled"]
        else:
            assert entry["unsettled"] == {}
            assert mean["average_of"] == ["0", "1"] and "parameters" not in mean
            assert max(mean["fit"]["current_excess"], mean["held"]["current_excess"]) < 1e-9
            assert max(mean["fit"]["capacitance_excess"],
                       mean["held"]["capacitance_excess"]) < 1e-9


def test_well_with_no_settled_element(monkeypatch):
    print("[test] fit: a well with no settled element stops the fit")
    monkeypatch.setattr(fit, "fit_one", lambda job: {"unsettled": "undecided"})
    with pytest.raises(fit.FitError, match="no element could be settled, undecided"):
        fit.fit_cell("cell", [], ["0"], skeletons_of(["0"]), workers=1)


def failing_start_stage(monkeypatch, failing):
    """A stage that fails on the capacitance stage of the listed starts, by their VJ."""
    real = fit.stage
    calls = []

    def stage(params, data, names, classes, what="well"):
        if classes == ("cap",):
            calls.append(params["VJ"].value)
            if params["VJ"].value in failing:
                raise fit.UnsettledFit(f"{what}: the fit of {len(names)} parameters stopped "
                                       f"after 100000 evaluations")
        return real(params, data, names, classes, what)

    monkeypatch.setattr(fit, "stage", stage)
    return calls


def test_crawling_start_is_dropped(reference_values, monkeypatch):
    print("[test] fit: a capacitance start that does not settle is dropped and named")
    data = synthetic(Element.from_dict(reference_values))
    failing_start_stage(monkeypatch, {1.5})
    element, detail = fit.fit_well(data, "one start crawls")
    print(f"[test]   {detail['dropped_starts']}")
    assert detail["role"] == "tied"
    assert list(detail["dropped_starts"]) == ["tied"]
    assert detail["dropped_starts"]["tied"][0].startswith("start VJ 1.5 V:")
    assert fit.judge(element, data)["current_excess"] < 1


def test_every_start_crawling_leaves_the_role_unsettled(reference_values, monkeypatch):
    print("[test] fit: when every capacitance start crawls the tied role is unsettled")
    data = synthetic(Element.from_dict(reference_values))
    failing_start_stage(monkeypatch, {vj for vj, _ in fit.CAP_STARTS})
    with pytest.raises(fit.UnsettledFit, match="100000 evaluations"):
        fit.fit_well(data, "every start crawls")
