# Research figures of the well loads
import math

import numpy as np

from gatebiasnet.wells import fit
from gatebiasnet.wells.model import ModelError

# below this magnitude a measured current has no sign
RESOLUTION = 1e-15

TOP = 0.55
TEMPS = (-40.0, 0.0, 25.0, 85.0, 125.0)
GROWTH_TEMP = 25.0
SPAN_TEMPS = (-40.0, 125.0)
CAP_TEMPS = (-40.0, 25.0, 125.0)

# coarse grid of the halving test and the moves it allows
COARSE_STEP = 0.025
HALVING_VOLTS = 0.005
HALVING_DECADES = 0.1

NO_CROSSING = "no crossing in 0 to 0.55 V"


class FigureError(ValueError):
    pass


def curve(rows, well, state, temp, coarse=False):
    """Measured forward current against FBB, both wells at the same bias (state None: mean)."""
    data = fit.well_data(rows, well, state, purposes=("fit", "held"))
    pick = data.current_t == temp
    v = data.current_v[pick]
    i = data.current[pick]
    if coarse:
        on_grid = np.abs(v / COARSE_STEP - np.round(v / COARSE_STEP)) < 1e-6
        v, i = v[on_grid], i[on_grid]
    order = np.argsort(v)
    v, i = v[order], i[order]
    if v.size < 2:
        raise FigureError(f"{well}-well, {state_name(state)}, {temp:g} C: fewer than two "
                          f"measured currents")
    if not np.all(np.isfinite(i)):
        raise FigureError(f"{well}-well, {state_name(state)}, {temp:g} C: a measured current is "
                          f"not finite")
    return v, i


def state_name(state):
    return "state mean" if state is None else f"state {state}"


def crossings(v, i, resolution=RESOLUTION):
    """Biases where the current changes sign, interpolated between the points that bracket it.

    Points whose magnitude lies below the resolution carry no sign, so a current that rests on
    zero is not a crossing. Where such points lie between two points of opposite sign, the
    current is zero there within the resolution, and the crossing is placed at their middle
    bias rather than interpolated across them, so that a coarser grid that lands one point
    nearer the crossing does not move it.
    """
    v = np.asarray(v, dtype=float)
    i = np.asarray(i, dtype=float)
    if v.shape != i.shape or v.size < 2:
        raise FigureError("a sign change needs two or more points of bias and current")
    if np.any(np.diff(v) <= 0):
        raise FigureError("biases must rise from point to point")
    if not np.all(np.isfinite(i)):
        raise FigureError("a current is not finite")
    signed = np.flatnonzero(np.abs(i) >= resolution)
    found = []
    for left, right in zip(signed, signed[1:]):
        if np.sign(i[left]) == np.sign(i[right]):
            continue
        if right - left > 1:
            found.append(float((v[left + 1] + v[right - 1]) / 2))
        else:
            fraction = i[left] / (i[left] - i[right])
            found.append(float(v[left] + fraction * (v[right] - v[left])))
    return found


def at_bias(v, i, bias):
    hit = np.flatnonzero(np.abs(np.asarray(v) - bias) < 1e-9)
    if hit.size != 1:
        raise FigureError(f"no measured current at {bias:g} V")
    return float(i[hit[0]])


def growth(v, i, resolution=RESOLUTION):
    """Decades from abs(I) at 0 V, or the resolution where larger, to abs(I) at 0.55 V."""
    low = abs(at_bias(v, i, 0.0))
    high = abs(at_bias(v, i, TOP))
    base = "I(0 V)" if low >= resolution else "resolution"
    if high < resolution:
        raise FigureError(f"the current at {TOP:g} V lies below the resolution")
    return math.log10(high / max(low, resolution)), base


def span(cold, hot, resolution=RESOLUTION):
    """Signed decades from the cold to the hot current at 0.55 V."""
    cold_value = abs(at_bias(*cold, TOP))
    hot_value = abs(at_bias(*hot, TOP))
    if min(cold_value, hot_value) < resolution:
        raise FigureError(f"a current at {TOP:g} V lies below the resolution")
    return math.log10(hot_value / cold_value)


def cap_growth(element, temp):
    low, high = element.capacitance(np.array([0.0, TOP]), temp)
    if not (math.isfinite(low) and math.isfinite(high)) or low <= 0:
        raise FigureError(f"the element's capacitance at 0 V and {temp:g} C is not usable")
    return float(high / low - 1)


def well_figures(rows, well, states, elements, coarse=False):
    """Figures of every state and the state mean of one well.

    Currents come from the measured points, because the fit weighs nothing below its 1 pA
    floor and a fitted element can cross zero where the measured current never does.
    Capacitance growth comes from the fitted element.
    """
    table = {}
    for state in list(states) + [None]:
        curves = {temp: curve(rows, well, state, temp, coarse) for temp in TEMPS}
        element = elements.get("mean" if state is None else state)
        if element is None:
            raise FigureError(f"{well}-well, {state_name(state)}: no fitted element")
        try:
            caps = {temp: cap_growth(element, temp) for temp in CAP_TEMPS}
        except ModelError as error:
            raise FigureError(f"{well}-well, {state_name(state)}: {error}") from None
        table["mean" if state is None else state] = {
            "crossings": {temp: crossings(*curves[temp]) for temp in TEMPS},
            "growth": growth(*curves[GROWTH_TEMP]),
            "span": span(curves[SPAN_TEMPS[0]], curves[SPAN_TEMPS[1]]),
            "cap_growth": caps,
            "forward_top": {temp: at_bias(*curves[temp], TOP) for temp in TEMPS},
        }
    return table


def halving_moves(fine, coarse):
    """Largest move of a crossing (V) and of a decade figure between two grids.

    A crossing that one grid finds and the other does not is an infinite move.
    """
    volts = 0.0
    decades = 0.0
    for state, figures in fine.items():
        other = coarse[state]
        for temp, found in figures["crossings"].items():
            if len(found) != len(other["crossings"][temp]):
                volts = math.inf
                continue
            for first, second in zip(found, other["crossings"][temp]):
                volts = max(volts, abs(first - second))
        decades = max(decades, abs(figures["growth"][0] - other["growth"][0]),
                      abs(figures["span"] - other["span"]))
    return volts, decades


def describe_crossings(found):
    if not found:
        return NO_CROSSING
    return ", ".join(f"{value:.3f}" for value in found)
