# Committed elements inside the fit's bounds
import math

import pytest
from conftest import ROOT

from gatebiasnet.wells import cells, fit, nodefit

MODELS = sorted((ROOT / "models" / "wells" / "plain").glob("*.json"))

# fitted name, element name and its scale from the fitted value
DIRECT = {"N": "N", "RS": "RS", "VJ": "VJ", "M": "M", "FC": "FC", "EG": "EG", "XTI": "XTI",
          "N2": "N2", "RS2": "RS2", "EG2": "EG2", "XTI2": "XTI2", "CTA": "CTA", "TPB": "TPB",
          "TC0": "TC0", "EA": "EA", "VR": "VR"}
LOGS = {"log_IS": "IS", "log_IS2": "IS2", "log_CJO": "CJO", "log_IR": "IR"}
SCALED = {"C0_fF": ("C0", 1e15), "TT_ps": ("TT", 1e12)}


def inside(value, bounds, what):
    low, high = bounds
    assert low <= value <= high, f"{what} = {value!r} lies outside [{low}, {high}]"


def check_element(parameters, where):
    for name, key in DIRECT.items():
        inside(parameters[key], fit.BOUNDS[name], f"{where}: {key}")
    for name, key in LOGS.items():
        inside(math.log10(parameters[key]), fit.BOUNDS[name], f"{where}: log10 {key}")
    for name, (key, scale) in SCALED.items():
        inside(parameters[key] * scale, fit.BOUNDS[name], f"{where}: {key}")
    block = parameters["nodes"]
    if block is None:
        return 0
    for entry in block["channels"]:
        values = dict(entry["parameters"])
        values["log_ISP"] = math.log10(values.pop("ISP"))
        for name, bounds in nodefit.CHANNEL_BOUNDS.items():
            inside(values[name], bounds, f"{where}: channel {entry['group']} {name}")
    for key in ("ground_fF", "well_fF"):
        for value in block[key]:
            inside(value, nodefit.CAP_BOUND, f"{where}: {key}")
    for entry in block["between"]:
        inside(entry["fF"], nodefit.CAP_BOUND, f"{where}: between {entry['ends']}")
    return len(block["channels"])


def test_models_are_present():
    print(f"[test] model bounds: {len(MODELS)} committed cell files")
    assert MODELS


@pytest.mark.parametrize("path", MODELS, ids=[path.stem for path in MODELS])
def test_every_parameter_lies_inside_the_fit_bounds(path):
    print(f"[test] model bounds: every element of {path.name} inside the fit's bounds")
    content = cells.load(path)
    checked = 0
    for well, entry in content["wells"].items():
        for state, element in entry["elements"].items():
            if "parameters" in element:
                check_element(element["parameters"], f"{path.stem} {well}-well state {state}")
                checked += 1
    print(f"[test]   {checked} elements")
    assert checked


def test_a_parameter_just_outside_its_bound_is_caught(reference_values):
    print("[test] model bounds: M just past the fit's lower bound is caught")
    low = fit.BOUNDS["M"][0]
    check_element(dict(reference_values, M=low), "at the bound")
    with pytest.raises(AssertionError, match="outside"):
        check_element(dict(reference_values, M=low * 0.999), "past the bound")
