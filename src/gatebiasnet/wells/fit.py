# Well element fit
import math
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field

import lmfit
import numpy as np

from gatebiasnet.spice import worker_count
from gatebiasnet.wells.model import (Element, ModelError, cap_allowance, current_allowance,
                                     excess, worst)

WELLS = ("n", "p")

# every stage ends on its tolerance; reaching the evaluation limit first is an error
TOLERANCE = 1e-10
EVALUATION_LIMIT = 100000

# VJ and CJO are linear in temperature, so the ends of the range bound them
GUARD_TEMPS = (-40.0, 125.0)
GUARD_VJ = 0.3

# Every fit with a free grading coefficient ran M to its upper bound, where M and VJ trade
# along a valley towards an exponential law and the optimum is not unique, so M is held.
GRADING = 0.98

# Weak anchors, value and scale, on the parameters that trade against each other along valleys
# (CJO against C0 and their temperature coefficients, RS2 against IS2), so that the optimum is
# unique. At ANCHOR_WEIGHT a parameter one scale from its anchor costs as much as a point
# 0.03 of its allowance off.
ANCHORS = {
    "VJ": (0.8, 1.0),
    "FC": (0.5, 0.5),
    "CTA": (0.0, 0.01),
    "TPB": (0.0, 0.01),
    "TC0": (0.0, 0.01),
    "TT_ps": (0.0, 100.0),
    "RS2": (1000.0, 3000.0),
    "EG2": (0.0, 1.0),
    "XTI2": (0.0, 10.0),
}
CJO_SHARE = (0.5, 0.5)
ANCHOR_WEIGHT = 0.03

# a well enters models/ only this far inside its bound, so that a rebuild elsewhere stays inside
ENTRY = 0.95

# The plain view's junction current falls with temperature, so EG and EA are fitting
# parameters that may go negative. A bound inside the optimum slows the fit to a crawl.
BOUNDS = {
    "log_IS": (-22, -6),
    "N": (0.8, 3.0),
    "RS": (0.0, 1e4),
    "log_CJO": (-18, -11),
    "VJ": (0.1, 3.0),
    "M": (0.02, GRADING),
    "FC": (0.05, 0.95),
    "EG": (-3.0, 3.0),
    "XTI": (-40.0, 40.0),
    "TT_ps": (0.0, 1000.0),
    "log_IS2": (-22, -6),
    "N2": (0.8, 3.0),
    "RS2": (0.0, 1e4),
    "EG2": (-3.0, 3.0),
    "XTI2": (-40.0, 40.0),
    "CTA": (-0.01, 0.01),
    "TPB": (-0.01, 0.01),
    "C0_fF": (0.0, 1000.0),
    "TC0": (-0.01, 0.01),
    "log_IR": (-18, -8),
    "tied": (0.0, 1.0),
    "EA": (-2.0, 2.0),
    "VR": (0.05, 1e3),
}


class FitError(RuntimeError):
    pass


class UnsettledFit(FitError):
    """A fit that did not meet its tolerance, or whose role choice is undecided."""


@dataclass
class WellData:
    """Forward current and terminal capacitance of one well, in that well's FBB."""

    current_v: np.ndarray
    current_t: np.ndarray
    current: np.ndarray
    cap_v: np.ndarray
    cap_t: np.ndarray
    cap: np.ndarray
    current_labels: list = field(default_factory=list)
    cap_labels: list = field(default_factory=list)

    def check(self, what):
        if self.current.size < 4 or self.cap.size < 4:
            raise FitError(f"{what}: too few points to fit ({self.current.size} currents, "
                           f"{self.cap.size} capacitances)")
        for name in ("current", "cap"):
            if not np.all(np.isfinite(getattr(self, name))):
                raise FitError(f"{what}: a measured {name} is not finite")


def forward(row, well):
    """Forward current of one well from the pin currents (positive into the cell)."""
    return -row["i_vpb"] if well == "n" else row["i_vnb"]


def well_data(rows, well, state=None, purposes=("fit",), both_wells=True):
    """Points of one well and state (None: the mean over states)."""
    def keep(row):
        if row["purpose"] not in purposes:
            return False
        if state is not None and row["state"] != state:
            return False
        if both_wells and row["purpose"] != "single" and row["fbb_n"] != row["fbb_p"]:
            return False
        return True

    currents = {}
    caps = {}
    for row in rows:
        if not keep(row):
            continue
        fbb = row["fbb_n"] if well == "n" else row["fbb_p"]
        key = (row["temp"], row["fbb_n"], row["fbb_p"])
        if row["kind"] == "dc":
            if row["purpose"] == "single" and fbb == 0:
                continue
            currents.setdefault(key, []).append((fbb, forward(row, well), row["state"]))
        elif row["kind"] == "cap" and row["well"] == well:
            caps.setdefault(key, []).append((fbb, row["c"], row["state"]))

    def arrays(table):
        keys = sorted(table)
        v = np.array([table[k][0][0] for k in keys])
        t = np.array([k[0] for k in keys])
        y = np.array([np.mean([entry[1] for entry in table[k]]) for k in keys])
        labels = [f"{'mean' if state is None else 'state ' + state}, {k[0]:g} C, "
                  f"FBB n={k[1]:g} p={k[2]:g} V" for k in keys]
        return v, t, y, labels

    cv, ct, cy, clabels = arrays(currents)
    kv, kt, ky, klabels = arrays(caps)
    return WellData(cv, ct, cy, kv, kt, ky, clabels, klabels)


def element_from(params):
    values = {name: params[name].value for name in params
              if not name.startswith("log_") and not name.endswith(("_fF", "_ps"))}
    for name in ("IS", "IS2", "CJO", "IR"):
        values[name] = 10 ** params["log_" + name].value
    values["C0"] = params["C0_fF"].value * 1e-15
    values["TT"] = params["TT_ps"].value * 1e-12
    if values.pop("tied") > 0.5:
        for name in ("N", "EG", "XTI"):
            values[name + "2"] = values[name]
    return Element(**values)


CURRENT_PARAMS = ("log_IS", "N", "RS", "EG", "XTI", "log_IR", "EA", "VR")
SECOND_PARAMS = ("log_IS2", "N2", "RS2", "EG2", "XTI2")
CAP_PARAMS = ("log_CJO", "VJ", "FC", "CTA", "TPB", "C0_fF", "TC0", "TT_ps")


def anchors(params):
    """Anchor terms of the varying parameters and of the depletion share of the zero-bias C."""
    terms = [ANCHOR_WEIGHT * (params[name].value - value) / scale
             for name, (value, scale) in ANCHORS.items() if params[name].vary]
    if params["log_CJO"].vary or params["C0_fF"].vary:
        cjo = 10 ** params["log_CJO"].value * 1e15
        share = cjo / (cjo + params["C0_fF"].value)
        terms.append(ANCHOR_WEIGHT * (share - CJO_SHARE[0]) / CJO_SHARE[1])
    return np.array(terms)


def residuals(params, data, classes=("current", "cap"), anchored=False):
    element = element_from(params)
    parts = []
    for temp in np.unique(np.concatenate([data.current_t, data.cap_t])):
        pick = data.current_t == temp
        if "current" in classes and pick.any():
            model = element.current(data.current_v[pick], temp)
            parts.append((model - data.current[pick]) / current_allowance(data.current[pick]))
        pick = data.cap_t == temp
        if "cap" in classes and pick.any():
            model = element.capacitance(data.cap_v[pick], temp)
            parts.append((model - data.cap[pick]) / cap_allowance(data.cap[pick]))
    # keep VJ and CJO sane over the whole temperature range
    element_low = []
    for temp in GUARD_TEMPS:
        p = element.at(temp)
        element_low.append(max(0.0, GUARD_VJ - p["VJ"]) * 100)
        element_low.append(max(0.0, -p["CJO"]) * 1e17)
    parts.append(np.array(element_low))
    if anchored:
        parts.append(anchors(params))
    result = np.concatenate(parts)
    if not np.all(np.isfinite(result)):
        return np.full_like(result, 1e6)
    return result


def start(data):
    """Starting values from the data: slope at mid bias, zero-bias leakage, zero-bias capacitance."""
    nominal = np.abs(data.current_t - 25) == np.min(np.abs(data.current_t - 25))
    v = data.current_v[nominal]
    i = data.current[nominal]
    mid = (v > 0.25) & (v < 0.42) & (i > 0)
    n = 1.2
    log_is = -13.0
    if mid.sum() >= 2:
        slope = np.polyfit(v[mid], np.log(i[mid]), 1)
        vt = 0.025693
        n = float(np.clip(1 / (slope[0] * vt), 0.9, 2.9))
        log_is = float(np.clip(slope[1] / math.log(10), -21, -7))
    zero = np.abs(v) < 1e-9
    leak = -float(i[zero][0]) if zero.any() else 1e-13
    c_zero = float(np.median(data.cap[np.abs(data.cap_v) < 0.11]))
    return {
        "log_IS": log_is, "N": n, "RS": 20.0, "TT_ps": 0.0,
        "log_IS2": BOUNDS["log_IS2"][0], "N2": n, "RS2": 0.0, "EG2": 0.1, "XTI2": 0.0,
        "log_CJO": math.log10(max(0.5 * c_zero, 1e-17)),
        "VJ": 0.7, "M": GRADING, "FC": 0.5, "EG": 0.1, "XTI": 0.0, "CTA": 0.0, "TPB": 0.0,
        "C0_fF": 0.5 * c_zero * 1e15, "TC0": 0.0, "log_IR": math.log10(min(max(leak, 1e-17), 1e-9)),
        "EA": 0.05, "VR": 1.0, "tied": 0.0,
    }


def make_params(values):
    params = lmfit.Parameters()
    for name, (low, high) in BOUNDS.items():
        params.add(name, value=float(np.clip(values[name], low, high)), min=low, max=high)
    return params


def stage(params, data, names, classes, what="well"):
    """Least squares over the named parameters, with steps scaled by the Jacobian."""
    for name in params:
        params[name].vary = name in names
    minimizer = lmfit.Minimizer(residuals, params, fcn_args=(data, classes, True),
                                calc_covar=False)
    result = minimizer.least_squares(max_nfev=EVALUATION_LIMIT, x_scale="jac", ftol=TOLERANCE,
                                     xtol=TOLERANCE, gtol=TOLERANCE)
    if not result.success or result.nfev >= EVALUATION_LIMIT:
        raise UnsettledFit(f"{what}: the fit of {len(names)} parameters stopped after "
                           f"{result.nfev} evaluations without meeting its tolerance "
                           f"({result.message})")
    fitted = result.params
    for name in fitted:
        fitted[name].vary = True
    return fitted, float(np.sum(result.residual ** 2))


def roles(current, data, what="well"):
    """Roles for the second diode, simplest first, each as a name and a function that sets it up.

    tied: a weak copy of the main diode (same N, EG, XTI) behind its own resistance RS2,
    which carries the depletion charge, so the capacitance rolls off where the main current
    grows, apart from the RS that the current needs. shunt: the same with its own law.
    split: a diode of its own law for conduction that one emission coefficient cannot follow.
    """
    def tied():
        params = current.copy()
        params["log_IS2"].value = current["log_IS"].value - 1
        params["log_IS"].value = current["log_IS"].value - math.log10(1.1)
        for name in ("N", "EG", "XTI"):
            params[name + "2"].value = current[name].value
        params["RS2"].value = 1000.0
        params["tied"].value = 1.0
        return params, CAP_PARAMS + ("RS2",), CURRENT_PARAMS + ("log_IS2", "RS2") + CAP_PARAMS

    def shunt():
        params = tied()[0]
        params["tied"].value = 0.0
        return params, CAP_PARAMS + ("RS2",), CURRENT_PARAMS + SECOND_PARAMS + CAP_PARAMS

    def split():
        params = current.copy()
        params["N2"].value = min(current["N"].value + 0.3, BOUNDS["N2"][1])
        params["EG2"].value = current["EG"].value + 0.3
        params["XTI2"].value = current["XTI"].value
        params["log_IS2"].value = current["log_IS"].value
        params["RS2"].value = current["RS"].value
        params, _ = stage(params, data, CURRENT_PARAMS + SECOND_PARAMS, ("current",), what)
        return params, CAP_PARAMS, CURRENT_PARAMS + SECOND_PARAMS + CAP_PARAMS

    return (("tied", tied), ("shunt", shunt), ("split", split))


CAP_STARTS = ((0.8, 0.5), (0.4, 0.3), (1.5, 0.7))

# a role is taken once its worst ratio on the fit points is this far inside the bound
ENOUGH = 0.8

# a score this close to ENOUGH could fall on either side on another host
UNDECIDED = 0.01


def fit_role(params, data, cap_names, names, what="well"):
    """Each capacitance start, then both classes together; the lowest cost is kept."""
    c_zero = float(np.median(data.cap[np.abs(data.cap_v) < 0.11]))
    best = None
    for vj, share in CAP_STARTS:
        trial = params.copy()
        trial["VJ"].value = vj
        trial["log_CJO"].value = math.log10(share * c_zero)
        trial["C0_fF"].value = (1 - share) * c_zero * 1e15
        trial, _ = stage(trial, data, cap_names, ("cap",), what)
        trial, cost = stage(trial, data, names, ("current", "cap"), what)
        if best is None or cost < best[0]:
            best = (cost, trial)
    return float(np.max(np.abs(residuals(best[1], data)))), best[1]


def choose(scores):
    """Index of the first role whose score holds ENOUGH, else of the lowest score.

    A score within UNDECIDED of ENOUGH, or two lowest scores within UNDECIDED of each other,
    could be chosen the other way on another host, so neither is decided here.
    """
    for index, score in enumerate(scores):
        if abs(score - ENOUGH) < UNDECIDED:
            raise UnsettledFit(f"role choice undecided: score {score:.4f} lies within "
                               f"{UNDECIDED:g} of {ENOUGH:g}")
        if score <= ENOUGH:
            return index
    order = np.argsort(scores)
    if len(scores) > 1 and scores[order[1]] - scores[order[0]] < UNDECIDED:
        raise UnsettledFit(f"role choice undecided: the two lowest scores "
                           f"{scores[order[0]]:.4f} and {scores[order[1]]:.4f} lie within "
                           f"{UNDECIDED:g} of each other")
    return int(order[0])


def fit_well(data, what="well"):
    """Fit one element: current first, then capacitance, then both together, since RS enters both.

    Roles are tried from the simplest, and the first that holds ENOUGH on the fit points is
    taken, because the freer roles follow the fit temperatures but stray between them. A freer
    role whose fit does not meet its tolerance is dropped with its reason, because its diodes
    trade temperature laws along a valley that ends on the bounds. The tied role must converge.
    Returns the element and the role, the scores and the dropped roles.
    """
    data.check(what)
    current, _ = stage(make_params(start(data)), data, CURRENT_PARAMS, ("current",), what)
    names = []
    scores = []
    fitted = []
    dropped = {}
    for role, setup in roles(current, data, what):
        try:
            params, cap_names, fit_names = setup()
            score, params = fit_role(params, data, cap_names, fit_names, what)
        except UnsettledFit as error:
            if role == "tied":
                raise
            dropped[role] = str(error)
            continue
        names.append(role)
        scores.append(score)
        fitted.append(params)
        if score <= ENOUGH:
            break
    try:
        index = choose(scores)
        element = element_from(fitted[index])
        element.validate()
    except UnsettledFit as error:
        raise UnsettledFit(f"{what}: {error}") from None
    except ModelError as error:
        raise FitError(f"{what}: fitted element is not valid: {error}") from None
    detail = {"role": names[index], "scores": dict(zip(names, scores)), "dropped": dropped}
    return element, detail


def judge(element, data):
    """Worst normalised error per class, with the point where it occurs."""
    current_model = np.concatenate([element.current(data.current_v[data.current_t == t], t)
                                    for t in np.unique(data.current_t)])
    order = np.concatenate([np.flatnonzero(data.current_t == t) for t in np.unique(data.current_t)])
    current_ratio = excess(current_model, data.current[order], current_allowance)
    cap_model = np.concatenate([element.capacitance(data.cap_v[data.cap_t == t], t)
                                for t in np.unique(data.cap_t)])
    cap_order = np.concatenate([np.flatnonzero(data.cap_t == t) for t in np.unique(data.cap_t)])
    cap_ratio = excess(cap_model, data.cap[cap_order], cap_allowance)
    current_worst = worst(current_ratio, [data.current_labels[k] for k in order])
    cap_worst = worst(cap_ratio, [data.cap_labels[k] for k in cap_order])
    return {
        "current_excess": current_worst[0], "current_worst_at": current_worst[1],
        "capacitance_excess": cap_worst[0], "capacitance_worst_at": cap_worst[1],
        "current_ratios": current_ratio, "capacitance_ratios": cap_ratio,
    }


# Whole cell
def judge_held(element, rows, well, state):
    data = well_data(rows, well, state, purposes=("held", "single"))
    if data.current.size == 0 or data.cap.size == 0:
        raise FitError(f"well {well}, state {state or 'mean'}: no held-out points to judge")
    return summary(judge(element, data))


def summary(judged):
    return {key: value for key, value in judged.items() if not key.endswith("_ratios")}


def fit_one(job):
    """One element, or the reason it could not be settled, which keeps its well out of models/."""
    rows, well, state, cell = job
    what = f"{cell} {well}-well, {'state ' + state if state else 'state mean'}"
    data = well_data(rows, well, state)
    points = {"current": int(data.current.size), "capacitance": int(data.cap.size),
              "temps": sorted({float(t) for t in data.current_t})}
    try:
        element, detail = fit_well(data, what)
    except UnsettledFit as error:
        return {"unsettled": str(error), "fit_points": points}
    return {
        "parameters": element.to_dict(),
        "role": detail,
        "fit_points": points,
        "fit": summary(judge(element, data)),
        "held": judge_held(element, rows, well, state),
    }


def fit_cell(cell, rows, state_list, workers=None):
    """Every state's element and the state mean, for both wells; a well passes only whole."""
    jobs = [(rows, well, state, cell) for well in WELLS for state in list(state_list) + [None]]
    workers = workers or worker_count()
    if workers > 1:
        with ProcessPoolExecutor(max_workers=min(workers, len(jobs))) as executor:
            results = list(executor.map(fit_one, jobs))
    else:
        results = [fit_one(job) for job in jobs]

    wells = {}
    for (_, well, state, _), result in zip(jobs, results):
        entry = wells.setdefault(well, {"elements": {}})
        entry["elements"][state or "mean"] = result
    for well, entry in wells.items():
        held = [element["held"] for element in entry["elements"].values() if "held" in element]
        unsettled = {name: element["unsettled"] for name, element in entry["elements"].items()
                     if "unsettled" in element}
        if not held:
            raise FitError(f"{cell} {well}-well: no element could be settled, "
                           f"{next(iter(unsettled.values()))}")
        worst_current = worst([h["current_excess"] for h in held],
                              [h["current_worst_at"] for h in held])
        worst_cap = worst([h["capacitance_excess"] for h in held],
                          [h["capacitance_worst_at"] for h in held])
        entry["held_current_excess"], entry["held_current_worst_at"] = worst_current
        entry["held_capacitance_excess"], entry["held_capacitance_worst_at"] = worst_cap
        entry["unsettled"] = unsettled
        passes = max(worst_current[0], worst_cap[0]) <= ENTRY and not unsettled
        entry["status"] = "pass" if passes else "miss"
    return wells


def errors_at(wells, rows, temp, biases):
    """Worst normalised error over a well's elements at a few biases of one temperature."""
    table = {}
    for well, entry in sorted(wells.items()):
        for bias in biases:
            ratios = {"current": [], "capacitance": []}
            for state, element_entry in entry["elements"].items():
                if "parameters" not in element_entry:
                    continue
                element = Element.from_dict(element_entry["parameters"])
                data = well_data(rows, well, None if state == "mean" else state,
                                 purposes=("fit", "held"))
                for name, v, t, y, model_of, allowance in (
                        ("current", data.current_v, data.current_t, data.current,
                         element.current, current_allowance),
                        ("capacitance", data.cap_v, data.cap_t, data.cap,
                         element.capacitance, cap_allowance)):
                    pick = (np.abs(v - bias) < 1e-9) & (t == temp)
                    if pick.any():
                        ratios[name].extend(excess(model_of(v[pick], temp), y[pick], allowance))
            table[(well, bias)] = {name: worst(values, [name] * len(values))[0] if values else None
                                   for name, values in ratios.items()}
    return table
