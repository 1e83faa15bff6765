# Rebuilt models against committed ones
import numpy as np

from gatebiasnet.wells import fit
from gatebiasnet.wells.measure import RAMP
from gatebiasnet.wells.model import ModelError, cap_allowance, current_allowance, element_of

# largest change of a model between two builds, in allowances at the measured point
LIMIT = 0.05
PURPOSES = ("fit", "held", "single")


class CompareError(RuntimeError):
    pass


def differences(first, second, data):
    """Signed change from the first element to the second at every point, in allowances."""
    result = {}
    for name, v, t, measured, labels, allowance in (
            ("current", data.current_v, data.current_t, data.current, data.current_labels,
             current_allowance),
            ("capacitance", data.cap_v, data.cap_t, data.cap, data.cap_labels, cap_allowance),
            ("sweep", data.sweep_v, data.sweep_t, data.sweep, data.sweep_labels,
             cap_allowance)):
        change = np.empty(v.size)
        for temp in np.unique(t):
            pick = t == temp
            if name == "current":
                change[pick] = second.current(v[pick], temp) - first.current(v[pick], temp)
            elif name == "capacitance":
                change[pick] = (second.ramp_capacitance(v[pick], temp, RAMP)
                                - first.ramp_capacitance(v[pick], temp, RAMP))
            else:
                frequency = data.sweep_f[pick]
                change[pick] = (second.capacitance_at(v[pick], temp, frequency)
                                - first.capacitance_at(v[pick], temp, frequency))
        ratio = change / allowance(measured)
        if not np.all(np.isfinite(ratio)):
            raise CompareError("a compared model value is not finite")
        result[name] = (ratio, list(labels))
    return result


def element(elements, state, where):
    try:
        return element_of(elements, state)
    except (KeyError, TypeError, ModelError) as error:
        raise CompareError(f"{where}: no readable element ({error})") from None


def compare_cell(committed, rebuilt, rows, limit=LIMIT):
    """Problems between a committed and a rebuilt model file of one cell, and the largest change.

    Every well and state of either file is compared at every fit and held-out point of the
    measurement rows. A well in one file and not in the other is a problem too.
    """
    cell = committed.get("cell")
    if rebuilt.get("cell") != cell:
        raise CompareError(f"committed model is {cell}, rebuilt model is {rebuilt.get('cell')}")
    problems = []
    largest = (0.0, "no well passes in either file")
    committed_wells = committed.get("wells", {})
    rebuilt_wells = {well: entry for well, entry in rebuilt.get("wells", {}).items()
                     if entry.get("status") == "pass"}
    for well in sorted(set(committed_wells) | set(rebuilt_wells)):
        if well not in rebuilt_wells:
            problems.append(f"{cell} {well}-well: committed, but the rebuild does not pass it")
            continue
        if well not in committed_wells:
            problems.append(f"{cell} {well}-well: the rebuild passes it, but it is not committed")
            continue
        old = committed_wells[well].get("elements", {})
        new = rebuilt_wells[well].get("elements", {})
        if set(old) != set(new):
            problems.append(f"{cell} {well}-well: states differ, committed {sorted(old)}, "
                            f"rebuilt {sorted(new)}")
            continue
        for state in sorted(old):
            where = f"{cell} {well}-well, {'state ' + state if state != 'mean' else 'state mean'}"
            data = fit.well_data(rows, well, None if state == "mean" else state,
                                 purposes=PURPOSES)
            if data.current.size == 0 or data.cap.size == 0 or data.sweep.size == 0:
                raise CompareError(f"{where}: no measured points to compare at")
            changes = differences(element(old, state, where + " (committed)"),
                                  element(new, state, where + " (rebuilt)"), data)
            for name, (ratio, labels) in changes.items():
                index = int(np.argmax(np.abs(ratio)))
                if abs(ratio[index]) >= largest[0]:
                    largest = (float(abs(ratio[index])), f"{cell} {well}-well, {name}, "
                                                         f"{labels[index]}")
                for value, label in zip(ratio, labels):
                    if abs(value) > limit:
                        problems.append(f"{cell} {well}-well, {label}: {name} moved {value:+.3f} "
                                        f"of the allowance (limit {limit:g})")
    return problems, largest
