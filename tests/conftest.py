# Shared fixtures
import copy
import importlib.util
from pathlib import Path

import numpy as np
import pytest

from gatebiasnet.kit import get_kit
from gatebiasnet.wells import cells, fit, measure

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture(scope="session")
def root():
    return ROOT


@pytest.fixture(scope="session")
def cases():
    return CASES


def load_bench(name, folder="benches"):
    """A script of benches/ (or another folder of the tree) as a module."""
    spec = importlib.util.spec_from_file_location(f"bench_{name}", ROOT / folder / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def committed_model(name):
    """A cell file of models/ as parsed JSON."""
    return cells.load(ROOT / "models" / "wells" / "plain" / f"{name}.json")


def synthetic(element):
    """Fit points of every fit temperature, split by path, as a known element gives them."""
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
    direct = np.empty_like(current_v)
    leak = np.empty_like(current_v)
    internal = np.zeros_like(current_v)
    cap = np.empty_like(cap_v)
    for temp in measure.FIT_TEMPS:
        pick = current_t == temp
        v = current_v[pick]
        current[pick] = element.current(v, temp)
        main, second, p = element.junctions(v, temp)
        direct[pick] = main[1] + second[1]
        leak[pick] = -p["IR"] * (1 - v / p["VR"])
        pick = cap_t == temp
        cap[pick] = element.ramp_capacitance(cap_v[pick], temp, measure.RAMP)
    current_labels = [f"{t:g} C, {v:g} V" for v, t in zip(current_v, current_t)]
    cap_labels = [f"{t:g} C, {v:g} V" for v, t in zip(cap_v, cap_t)]

    # sweep every capacitance point over the judged part of the fit grid
    grid = [f for f in measure.frequencies("fit") if f <= measure.JUDGED_MAX]
    sweep_v = np.repeat([measure.sweep_bias(v) for v in cap_v], len(grid))
    sweep_t = np.repeat(cap_t, len(grid))
    sweep_f = np.tile(grid, cap_v.size)
    sweep = np.empty_like(sweep_v)
    for temp in measure.FIT_TEMPS:
        pick = sweep_t == temp
        sweep[pick] = element.capacitance_at(sweep_v[pick], temp, sweep_f[pick])
    sweep_labels = [f"{t:g} C, {v:g} V, {f:.4g} Hz" for v, t, f in zip(sweep_v, sweep_t, sweep_f)]
    return fit.WellData(current_v, current_t, current, cap_v, cap_t, cap,
                        current_labels, cap_labels, direct=direct, leak=leak, internal=internal,
                        sweep_v=sweep_v, sweep_t=sweep_t,
                        sweep_f=sweep_f, sweep=sweep, sweep_labels=sweep_labels)


@pytest.fixture(scope="session")
def kit():
    return get_kit("sky130hd")


# a plausible well element, close to what the fit gives for buf_8
REFERENCE_VALUES = {
    "IS": 1.4e-13, "N": 1.26, "RS": 40.0,
    "CJO": 3e-15, "VJ": 0.6, "M": 0.3, "FC": 0.5,
    "EG": 0.0, "XTI": 0.0, "CTA": 0.0, "TPB": 0.0,
    "TT": 0.0, "IS2": 1.4e-14, "N2": 1.26, "RS2": 1000.0, "EG2": 0.0, "XTI2": 0.0,
    "C0": 6e-15, "TC0": -1e-3,
    "IR": 5e-12, "EA": 0.0, "VR": 0.7,
    "nodes": None,
}


@pytest.fixture
def reference_values():
    return copy.deepcopy(REFERENCE_VALUES)
