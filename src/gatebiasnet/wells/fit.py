# Well element fit
import dataclasses
import math
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field

import lmfit
import numpy as np

from gatebiasnet.spice import worker_count
from gatebiasnet.wells import measure, nodefit, paths
from gatebiasnet.wells.paths import forward
from gatebiasnet.wells.model import (Average, Element, ModelError, element_of, window_centre,
                                     cap_allowance, current_allowance, excess, worst)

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

# The tied copy carries a tenth of the main diode's IS. On a cell with one forward junction the
# two diodes of one law can swap roles along a valley (IS and RS against IS2 and RS2), so the
# ratio is anchored too.
TIED_SHARE = (-1.0, 1.0)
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

# Each part of the split is fitted relative to its own size down to this resolution, so that
# a part of a few pA is not left free under the class bound's 1 pA floor.
PART_REL = 0.05
RESOLUTION = 1e-15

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
    direct: np.ndarray = None
    leak: np.ndarray = None
    internal: np.ndarray = None
    node: np.ndarray = None
    sweep_v: np.ndarray = None
    sweep_t: np.ndarray = None
    sweep_f: np.ndarray = None
    sweep: np.ndarray = None
    sweep_labels: list = field(default_factory=list)
    well_name: str = ""
    block: object = None
    block_pin: np.ndarray = None
    block_gidl: np.ndarray = None
    linear: dict = field(default_factory=dict)
    memo: dict = field(default_factory=dict)

    def check(self, what):
        if self.current.size < 4 or self.cap.size < 4:
            raise FitError(f"{what}: too few points to fit ({self.current.size} currents, "
                           f"{self.cap.size} capacitances)")
        if self.sweep.size == 0:
            raise FitError(f"{what}: the fit points carry no AC sweep")
        if not np.all(np.isfinite(self.sweep)):
            raise FitError(f"{what}: a measured sweep value is not finite")
        for name in ("current", "cap", "direct", "leak", "internal"):
            values = getattr(self, name)
            if values is None:
                raise FitError(f"{what}: the fit points carry no {name} current; the measurement "
                               f"splits the pin current by conduction path")
            if not np.all(np.isfinite(values)):
                raise FitError(f"{what}: a measured {name} value is not finite")


def parts(row, well, vdd=paths.VDD):
    """Forward junctions on driven nodes, leakage (reverse junctions and the remainder),
    junctions on floating stack nodes, and the stack node's distance from the rail."""
    if row.get(f"direct_{well}") is None:
        return None
    reverse = row[f"reverse_{well}"]
    return (row[f"direct_{well}"] - reverse, reverse + paths.remainder(row, well),
            row[f"internal_{well}"], paths.stack_distance(row, well, vdd))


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
    sweeps = {}
    for row in rows:
        if not keep(row):
            continue
        fbb = row["fbb_n"] if well == "n" else row["fbb_p"]
        key = (row["temp"], row["fbb_n"], row["fbb_p"])
        if row["kind"] == "dc":
            if row["purpose"] == "single" and fbb == 0:
                continue
            currents.setdefault(key, []).append((fbb, forward(row, well), row["state"],
                                                 parts(row, well)))
        elif row["kind"] == "cap" and row["well"] == well:
            caps.setdefault(key, []).append((fbb, row["c"], row["state"], None))
        elif (row["kind"] == "sweep" and row["well"] == well
              and row["frequency"] <= measure.JUDGED_MAX * (1 + measure.FREQUENCY_MATCH)):
            sweeps.setdefault(key + (row["frequency"],), []).append(row["c"])

    def arrays(table):
        keys = sorted(table)
        v = np.array([table[k][0][0] for k in keys])
        t = np.array([k[0] for k in keys])
        y = np.array([np.mean([entry[1] for entry in table[k]]) for k in keys])
        labels = [f"{'mean' if state is None else 'state ' + state}, {k[0]:g} C, "
                  f"FBB n={k[1]:g} p={k[2]:g} V" for k in keys]
        return v, t, y, labels

    def split(table):
        """Mean of each part over the states, or None where a point has no split."""
        entries = [entry for k in sorted(table) for entry in table[k]]
        if not entries or any(entry[3] is None for entry in entries):
            return None, None, None, None
        keys = sorted(table)
        direct, leak, internal = (np.array([np.mean([entry[3][index] for entry in table[k]])
                                            for k in keys]) for index in range(3))
        nodes = [entry[3][3] for entry in entries]
        if state is None or any(node is None for node in nodes):
            if state is not None and any(node is not None for node in nodes):
                raise FitError(f"well {well}, state {state}: a stack node lacks its voltage at "
                               f"some points")
            return direct, leak, internal, None
        return direct, leak, internal, np.array([table[k][0][3][3] for k in keys])

    cv, ct, cy, clabels = arrays(currents)
    kv, kt, ky, klabels = arrays(caps)
    keys = sorted(sweeps)
    sweep = {
        "sweep_v": np.array([k[1] if well == "n" else k[2] for k in keys]),
        "sweep_t": np.array([k[0] for k in keys]),
        "sweep_f": np.array([k[3] for k in keys]),
        "sweep": np.array([np.mean(sweeps[k]) for k in keys]),
        "sweep_labels": [f"{'mean' if state is None else 'state ' + state}, {k[0]:g} C, "
                         f"FBB n={k[1]:g} p={k[2]:g} V, {k[3]:.4g} Hz" for k in keys],
    }
    return WellData(cv, ct, cy, kv, kt, ky, clabels, klabels, *split(currents), **sweep,
                    well_name=well)


def element_from(params, block=None):
    values = {name: params[name].value for name in params
              if not name.startswith(("log_", "NG", "NW", "NB"))
              and not name.endswith(("_fF", "_ps"))}
    for name in ("IS", "IS2", "CJO", "IR"):
        values[name] = 10 ** params["log_" + name].value
    values["C0"] = params["C0_fF"].value * 1e-15
    values["TT"] = params["TT_ps"].value * 1e-12
    if values.pop("tied") > 0.5:
        for name in ("N", "EG", "XTI"):
            values[name + "2"] = values[name]
    nodes = None
    if block is not None:
        nodes = nodefit.with_caps(block, {name: params[name].value
                                          for name in nodefit.cap_names(block)})
    return Element(**values, nodes=nodes)


CURRENT_PARAMS = ("log_IS", "N", "RS", "EG", "XTI")
LEAK_PARAMS = ("log_IR", "EA", "VR")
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
    if params["log_IS2"].vary and params["tied"].value > 0.5:
        ratio = params["log_IS2"].value - params["log_IS"].value
        terms.append(ANCHOR_WEIGHT * (ratio - TIED_SHARE[0]) / TIED_SHARE[1])
    return np.array(terms)


def part_residual(model, measured):
    """Relative residual of one part of the split, down to the resolution."""
    return (model - measured) / (PART_REL * np.abs(measured) + RESOLUTION)


def residuals(params, data, classes=("current", "cap"), anchored=False):
    """Both diodes against the forward junctions on driven nodes, and the capacitance."""
    element = element_from(params, data.block)
    fast = dataclasses.replace(element, nodes=None)
    parts = []
    for temp in np.unique(np.concatenate([data.current_t, data.cap_t])):
        pick = data.current_t == temp
        if "current" in classes and pick.any():
            main, second, _ = element.junctions(data.current_v[pick], temp)
            parts.append(part_residual(main[1] + second[1], data.direct[pick]))
        pick = data.cap_t == temp
        if "cap" in classes and pick.any():
            model = fast.capacitance(data.cap_v[pick], temp) + block_part(data, element, "cap",
                                                                          temp)
            parts.append((model - data.cap[pick]) / cap_allowance(data.cap[pick]))
        pick = data.sweep_t == temp
        if "sweep" in classes and pick.any():
            model = fast.capacitance_at(data.sweep_v[pick], temp, data.sweep_f[pick])
            model = model + block_part(data, element, "sweep", temp)
            parts.append((model - data.sweep[pick]) / cap_allowance(data.sweep[pick]))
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


def block_part(data, element, kind, temp):
    """The node block's share of the charge differences or of the sweep at one temperature.

    The stages that fit the fast parts hold the block's capacitances, so each set of them is
    evaluated once and kept, keyed by its values.
    """
    block = element.nodes
    if block is None:
        return 0.0
    key = (kind, temp, block.ground, block.well, tuple(c for _, _, c in block.between))
    if key not in data.memo:
        linear = data.linear[(kind, temp)]
        if kind == "cap":
            value = block.ramp_capacitance(linear, measure.RAMP)
        else:
            pick = data.sweep_t == temp
            biases, index = np.unique(data.sweep_v[pick], return_inverse=True)
            omega = 2 * np.pi * data.sweep_f[pick]
            value = block.admittance(linear, omega, index).imag / omega
        if len(data.memo) >= MEMO_SIZE:
            data.memo.clear()
        data.memo[key] = value
    return data.memo[key]


# block evaluations kept per well at most
MEMO_SIZE = 64


def prepare(data, block):
    """The node block's DC solution and small-signal terms at every point that a capacitance
    is fitted at, computed once, since the channels are fixed before the capacitances are
    fitted; and the block's pin current at every current point."""
    data.block = block
    data.linear = {}
    data.memo = {}
    data.block_pin = np.zeros_like(data.current)
    data.block_gidl = np.zeros_like(data.current)
    if block is None:
        return
    for temp in np.unique(data.current_t):
        pick = data.current_t == temp
        linear = block.linearised(data.current_v[pick], temp)
        data.block_pin[pick] = linear.pin
        data.block_gidl[pick] = linear.gidl
    for temp in np.unique(data.cap_t):
        pick = data.cap_t == temp
        data.linear[("cap", temp)] = block.linearised(window_centre(data.cap_v[pick]), temp)
    for temp in np.unique(data.sweep_t):
        pick = data.sweep_t == temp
        data.linear[("sweep", temp)] = block.linearised(np.unique(data.sweep_v[pick]), temp)


def start(data):
    """Starting values from the data: slope at mid bias, zero-bias leakage, zero-bias capacitance."""
    nominal = np.abs(data.current_t - 25) == np.min(np.abs(data.current_t - 25))
    v = data.current_v[nominal]
    i = data.direct[nominal]
    mid = (v > 0.25) & (v < 0.42) & (i > 0)
    n = 1.2
    log_is = -13.0
    if mid.sum() >= 2:
        slope = np.polyfit(v[mid], np.log(i[mid]), 1)
        vt = 0.025693
        n = float(np.clip(1 / (slope[0] * vt), 0.9, 2.9))
        log_is = float(np.clip(slope[1] / math.log(10), -21, -7))
    zero = np.abs(v) < 1e-9
    leak = -float(data.leak[nominal][zero][0]) if zero.any() else 1e-13
    c_zero = float(np.median(data.cap[np.abs(data.cap_v) < 0.11]))
    return {
        "log_IS": log_is, "N": n, "RS": 20.0, "TT_ps": 0.0,
        "log_IS2": BOUNDS["log_IS2"][0], "N2": n, "RS2": 0.0, "EG2": 0.1, "XTI2": 0.0,
        "log_CJO": math.log10(max(0.5 * c_zero, 1e-17)),
        "VJ": 0.7, "M": GRADING, "FC": 0.5, "EG": 0.1, "XTI": 0.0, "CTA": 0.0, "TPB": 0.0,
        "C0_fF": 0.5 * c_zero * 1e15, "TC0": 0.0, "log_IR": math.log10(min(max(leak, 1e-17), 1e-9)),
        "EA": 0.05, "VR": 1.0, "tied": 0.0,
    }


def make_params(values, block=None):
    params = lmfit.Parameters()
    for name, (low, high) in BOUNDS.items():
        params.add(name, value=float(np.clip(values[name], low, high)), min=low, max=high)
    if block is not None:
        low, high = nodefit.CAP_BOUND
        for name, value in nodefit.cap_values(block).items():
            params.add(name, value=float(np.clip(value, low, high)), min=low, max=high)
    return params


def settle(function, params, args, what, label):
    """Least squares with steps scaled by the Jacobian, which must end on its tolerance."""
    minimizer = lmfit.Minimizer(function, params, fcn_args=args, calc_covar=False)
    result = minimizer.least_squares(max_nfev=EVALUATION_LIMIT, x_scale="jac", ftol=TOLERANCE,
                                     xtol=TOLERANCE, gtol=TOLERANCE)
    if not result.success or result.nfev >= EVALUATION_LIMIT:
        raise UnsettledFit(f"{what}: {label} stopped after {result.nfev} evaluations without "
                           f"meeting its tolerance ({result.message})")
    return result


def stage(params, data, names, classes, what="well"):
    """Least squares over the named parameters."""
    for name in params:
        params[name].vary = name in names
    result = settle(residuals, params, (data, classes, True), what,
                    f"the fit of {len(names)} parameters")
    fitted = result.params
    for name in fitted:
        fitted[name].vary = True
    return fitted, float(np.sum(result.residual ** 2))


# Leakage branch
def leak_residuals(params, data):
    """The leakage branch against the reverse junctions and the remainder, less the GIDL that
    the node block carries. The block's junctions stay out of it, so that their error is not
    fitted away here."""
    element = element_from(params)
    parts = []
    for temp in np.unique(data.current_t):
        pick = data.current_t == temp
        p = element.at(temp)
        model = -p["IR"] * (1 - data.current_v[pick] / p["VR"])
        target = data.leak[pick] - data.block_gidl[pick]
        parts.append(part_residual(model, target))
    return np.concatenate(parts)


def fit_leak(params, data, what="well"):
    """The leakage branch against the reverse junctions and the remainder."""
    for name in params:
        params[name].vary = name in LEAK_PARAMS
    result = settle(leak_residuals, params, (data,), what, "the leakage fit")
    fitted = result.params
    for name in fitted:
        fitted[name].vary = True
    return fitted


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
    """Each capacitance start, then both classes together; the lowest cost is kept.

    A start whose stages do not meet their tolerance is dropped, because it has no end point
    to compare, and the role is unsettled only when every start is. The score is the whole
    element's worst error on the fit points against the class bounds, with the internal nodes
    and the leakage branch in place, over the currents and the charge differences.
    """
    low = np.abs(data.cap_v) < 0.11
    c_zero = max(float(np.median((data.cap - block_ramp(data))[low])), 2 * CAP_FLOOR)
    best = None
    failures = []
    for vj, share in CAP_STARTS:
        trial = params.copy()
        trial["VJ"].value = vj
        trial["log_CJO"].value = math.log10(share * c_zero)
        trial["C0_fF"].value = (1 - share) * c_zero * 1e15
        try:
            trial, _ = stage(trial, data, cap_names, ("cap",), what)
            trial, cost = stage(trial, data, names, ("current", "cap"), what)
        except UnsettledFit as error:
            failures.append(f"start VJ {vj:g} V: {error}")
            continue
        if best is None or cost < best[0]:
            best = (cost, trial)
    if best is None:
        raise UnsettledFit(failures[0])
    judged = judge(element_from(best[1], data.block), data, sweep=False)
    return max(judged["current_excess"], judged["capacitance_excess"]), best[1], failures


# the fast parts start from at least this capacitance
CAP_FLOOR = 1e-17


def block_ramp(data):
    """The node block's share of each charge difference at its starting capacitances."""
    share = np.zeros_like(data.cap)
    if data.block is None:
        return share
    for temp in np.unique(data.cap_t):
        pick = data.cap_t == temp
        share[pick] = data.block.ramp_capacitance(data.linear[("cap", temp)], measure.RAMP)
    return share


def choose(scores, same=None):
    """Index of the first role whose score holds ENOUGH, else of the lowest score.

    A score within UNDECIDED of ENOUGH, or two lowest scores within UNDECIDED of each other,
    could be chosen the other way on another host. Where same(i, j) says that the two roles'
    elements are one element, it does not matter and the simpler role (the earlier one) is
    kept; otherwise neither is decided here.
    """
    same = same or (lambda first, second: False)
    for index, score in enumerate(scores):
        if abs(score - ENOUGH) < UNDECIDED:
            others = [k for k in range(len(scores)) if k != index]
            if others and all(same(index, k) for k in others):
                return min([index] + others)
            raise UnsettledFit(f"role choice undecided: score {score:.4f} lies within "
                               f"{UNDECIDED:g} of {ENOUGH:g}")
        if score <= ENOUGH:
            return index
    order = [int(k) for k in np.argsort(scores, kind="stable")]
    if len(scores) > 1 and scores[order[1]] - scores[order[0]] < UNDECIDED:
        if same(order[0], order[1]):
            return min(order[0], order[1])
        raise UnsettledFit(f"role choice undecided: the two lowest scores "
                           f"{scores[order[0]]:.4f} and {scores[order[1]]:.4f} lie within "
                           f"{UNDECIDED:g} of each other")
    return order[0]


# two roles whose elements differ by no more than this share of the allowance at every fit
# point are one element
TIE = 0.01


def agree(first, second, data):
    """True when two elements differ by at most TIE of the allowance at every fit point,
    over the currents, the charge differences and the sweep."""
    for name in ("current", "cap", "sweep"):
        values = getattr(data, name)
        for temp in np.unique(getattr(data, f"{name}_t")):
            pick = getattr(data, f"{name}_t") == temp
            v = getattr(data, f"{name}_v")[pick]
            if name == "current":
                a, b = first.current(v, temp), second.current(v, temp)
                allowance = current_allowance(values[pick])
            elif name == "cap":
                linear = data.linear.get(("cap", temp))
                a = first.ramp_capacitance(v, temp, measure.RAMP, linear=linear)
                b = second.ramp_capacitance(v, temp, measure.RAMP, linear=linear)
                allowance = cap_allowance(values[pick])
            else:
                linear = data.linear.get(("sweep", temp))
                f = data.sweep_f[pick]
                a = first.capacitance_at(v, temp, f, linear=linear)
                b = second.capacitance_at(v, temp, f, linear=linear)
                allowance = cap_allowance(values[pick])
            if np.any(np.abs(a - b) / allowance > TIE):
                return False
    return True


def fit_well(data, what="well", skeleton=None, group_rows=(), laws=None):
    """Fit one element part by part, then the capacitance with the diodes, since RS enters both.

    With a skeleton, the state has internal nodes on this well: each channel is fitted to its
    group's current, gm, gds and gmbs first, and the node block's junctions, channels and GIDL
    then set the nodes and their share of the pin current. The leakage branch takes the reverse
    junctions and the remainder less what the block carries, and the main diode the forward
    junctions on driven nodes. Roles for the second diode are tried from the simplest, and the
    first that holds ENOUGH on the fit points is taken, because the freer roles follow the fit
    temperatures but stray between them. A freer role whose fit does not meet its tolerance is
    dropped with its reason, because its diodes trade temperature laws along a valley that ends
    on the bounds. The tied role must converge.
    Returns the element and the role, the scores, the dropped roles and the parts' worst errors.
    """
    data.check(what)
    worst_parts = {}
    block = None
    detail_nodes = "no internal node on this well"
    if skeleton is not None:
        try:
            block, channel_errors = nodefit.build_block(skeleton, group_rows, data.well_name,
                                                        laws, what)
            nodes_off = nodefit.node_errors(block, group_rows, data.well_name)
        except (nodefit.NodeFitError, ModelError) as error:
            raise UnsettledFit(f"{what}: {error}") from None
        worst_parts["channels"] = channel_errors
        worst_parts["nodes_v"] = {node: {"volts": value, "at": where}
                                  for node, (value, where) in nodes_off.items()}
        detail_nodes = f"{len(block.names)} internal nodes, {len(block.channels)} channels"
    try:
        prepare(data, block)
    except ModelError as error:
        raise UnsettledFit(f"{what}: {error}") from None
    params = fit_leak(make_params(start(data), block), data, what)
    worst_parts["leak"] = float(np.max(np.abs(leak_residuals(params, data))))
    current, _ = stage(params, data, CURRENT_PARAMS, ("current",), what)

    node_caps = tuple(nodefit.cap_names(block)) if block is not None else ()
    names = []
    scores = []
    fitted = []
    dropped = {}
    dropped_starts = {}
    for role, setup in roles(current, data, what):
        try:
            params, cap_names, fit_names = setup()
            score, params, failures = fit_role(params, data, cap_names, fit_names, what)
        except UnsettledFit as error:
            if role == "tied":
                raise
            dropped[role] = str(error)
            continue
        names.append(role)
        scores.append(score)
        fitted.append(params)
        if failures:
            dropped_starts[role] = failures
        if score <= ENOUGH - UNDECIDED:
            break

    # The capacitance parameters, which carry no current, are fitted to the charge difference
    # and the sweep together once the role is chosen. The sweep has some forty points for each
    # charge difference, so it stays out of the role's stages, where it would outweigh the
    # currents through RS.
    def same(first, second):
        return agree(element_from(fitted[first], block), element_from(fitted[second], block),
                     data)

    try:
        index = choose(scores, same)
        chosen, _ = stage(fitted[index].copy(), data, CAP_PARAMS + node_caps, ("cap", "sweep"),
                          what)
        element = element_from(chosen, block)
        element.validate()
    except UnsettledFit as error:
        raise UnsettledFit(f"{what}: {error}") from None
    except ModelError as error:
        raise FitError(f"{what}: fitted element is not valid: {error}") from None
    main, second, _ = zip(*(element.junctions(data.current_v[data.current_t == t], t)
                            for t in np.unique(data.current_t)))
    order = np.concatenate([np.flatnonzero(data.current_t == t) for t in np.unique(data.current_t)])
    direct = np.concatenate([m[1] + s[1] for m, s in zip(main, second)])
    worst_parts["direct"] = float(np.max(np.abs(part_residual(direct, data.direct[order]))))
    if block is not None:
        worst_parts["internal"] = float(np.max(np.abs(part_residual(data.block_pin,
                                                                     data.internal))))
    detail = {"role": names[index], "scores": dict(zip(names, scores)), "dropped": dropped,
              "dropped_starts": dropped_starts, "parts": worst_parts, "nodes": detail_nodes}
    return element, detail


def current_worst_of(ratio, data, order):
    return worst(ratio, [data.current_labels[k] for k in order])


def judge(element, data, sweep=True):
    """Worst normalised error per class, with the point where it occurs.

    The capacitance class holds the charge differences and, with sweep, C(f) at every swept
    frequency up to the top of the judged band.
    """
    current_model = np.concatenate([element.current(data.current_v[data.current_t == t], t)
                                    for t in np.unique(data.current_t)])
    order = np.concatenate([np.flatnonzero(data.current_t == t) for t in np.unique(data.current_t)])
    current_ratio = excess(current_model, data.current[order], current_allowance)
    cap_model = np.concatenate([element.ramp_capacitance(data.cap_v[data.cap_t == t], t,
                                                         measure.RAMP)
                                for t in np.unique(data.cap_t)])
    cap_order = np.concatenate([np.flatnonzero(data.cap_t == t) for t in np.unique(data.cap_t)])
    charge_ratio = excess(cap_model, data.cap[cap_order], cap_allowance)
    charge_labels = [data.cap_labels[k] for k in cap_order]
    if not sweep:
        charge_worst = worst(charge_ratio, charge_labels)
        return {"current_excess": current_worst_of(current_ratio, data, order)[0],
                "capacitance_excess": charge_worst[0]}
    sweep_order = np.concatenate([np.flatnonzero(data.sweep_t == t)
                                  for t in np.unique(data.sweep_t)])
    sweep_model = np.concatenate([
        element.capacitance_at(data.sweep_v[data.sweep_t == t], t, data.sweep_f[data.sweep_t == t])
        for t in np.unique(data.sweep_t)])
    sweep_ratio = excess(sweep_model, data.sweep[sweep_order], cap_allowance)
    sweep_labels = [data.sweep_labels[k] for k in sweep_order]
    current_worst = current_worst_of(current_ratio, data, order)
    charge_worst = worst(charge_ratio, charge_labels)
    sweep_worst = worst(sweep_ratio, sweep_labels)
    cap_ratio = np.concatenate([charge_ratio, sweep_ratio])
    cap_worst = worst(cap_ratio, charge_labels + sweep_labels)
    return {
        "current_excess": current_worst[0], "current_worst_at": current_worst[1],
        "capacitance_excess": cap_worst[0], "capacitance_worst_at": cap_worst[1],
        "charge_excess": charge_worst[0], "charge_worst_at": charge_worst[1],
        "sweep_excess": sweep_worst[0], "sweep_worst_at": sweep_worst[1],
        "current_ratios": current_ratio, "capacitance_ratios": cap_ratio,
        "capacitance_labels": charge_labels + sweep_labels,
    }


# Whole cell
def judge_held(element, rows, well, state):
    data = well_data(rows, well, state, purposes=("held", "single"))
    if data.current.size == 0 or data.cap.size == 0 or data.sweep.size == 0:
        raise FitError(f"well {well}, state {state or 'mean'}: no held-out points to judge")
    return summary(judge(element, data))


def summary(judged):
    return {key: value for key, value in judged.items()
            if not key.endswith(("_ratios", "_labels"))}


def fit_one(job):
    """One element, or the reason it could not be settled, which keeps its well out of models/."""
    rows, well, state, cell, skeleton = job
    what = f"{cell} {well}-well, state {state}"
    data = well_data(rows, well, state)
    group_rows = [row for row in rows if row["kind"] == "group" and row["well"] == well]
    points = {"current": int(data.current.size), "capacitance": int(data.cap.size),
              "sweep": int(data.sweep.size),
              "temps": sorted({float(t) for t in data.current_t})}
    try:
        element, detail = fit_well(data, what, skeleton, group_rows)
    except UnsettledFit as error:
        return {"unsettled": str(error), "fit_points": points}
    return {
        "parameters": element.to_dict(),
        "role": detail,
        "fit_points": points,
        "fit": summary(judge(element, data)),
        "held": judge_held(element, rows, well, state),
    }


def pool(function, jobs, workers):
    if workers > 1 and len(jobs) > 1:
        with ProcessPoolExecutor(max_workers=min(workers, len(jobs))) as executor:
            return list(executor.map(function, jobs))
    return [function(job) for job in jobs]


def mean_entry(rows, well, state_list, elements):
    """The state mean: every state's element at 1 / states, judged like one element."""
    unsettled = [state for state in state_list if "parameters" not in elements[state]]
    if unsettled:
        return {"unsettled": f"the mean needs every state, and state {unsettled[0]} is not settled"}
    average = Average(tuple(Element.from_dict(elements[state]["parameters"])
                            for state in state_list))
    return {
        "average_of": list(state_list),
        "fit": summary(judge(average, well_data(rows, well, None))),
        "held": judge_held(average, rows, well, None),
    }


def fit_cell(cell, rows, state_list, skeletons, workers=None):
    """Every state's element and the state mean, for both wells; a well passes only whole.

    skeletons gives the node block of each well and state, {(well, state): skeleton}, None
    where the state has no internal node on that well.
    """
    workers = workers or worker_count()
    by_state = {}
    for row in rows:
        by_state.setdefault(row["state"], []).append(row)
    jobs = [(by_state.get(state, []), well, state, cell, skeletons[(well, state)])
            for well in WELLS for state in state_list]
    results = pool(fit_one, jobs, workers)

    wells = {}
    for (_, well, state, _, _), result in zip(jobs, results):
        entry = wells.setdefault(well, {"elements": {}})
        entry["elements"][state] = result
    for well, entry in wells.items():
        entry["elements"]["mean"] = mean_entry(rows, well, state_list, entry["elements"])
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
                if "unsettled" in element_entry:
                    continue
                element = element_of(entry["elements"], state)
                data = well_data(rows, well, None if state == "mean" else state,
                                 purposes=("fit", "held"))
                def charge(v, temp, element=element):
                    return element.ramp_capacitance(v, temp, measure.RAMP)

                for name, v, t, y, model_of, allowance in (
                        ("current", data.current_v, data.current_t, data.current,
                         element.current, current_allowance),
                        ("capacitance", data.cap_v, data.cap_t, data.cap, charge,
                         cap_allowance)):
                    pick = (np.abs(v - bias) < 1e-9) & (t == temp)
                    if pick.any():
                        ratios[name].extend(excess(model_of(v[pick], temp), y[pick], allowance))
            table[(well, bias)] = {name: worst(values, [name] * len(values))[0] if values else None
                                   for name, values in ratios.items()}
    return table
