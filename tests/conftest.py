# Shared fixtures
import importlib.util
from pathlib import Path

import pytest

from gatebiasnet.kit import get_kit

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture(scope="session")
def root():
    return ROOT


@pytest.fixture(scope="session")
def cases():
    return CASES


def load_bench(name):
    """A bench script of benches/ as a module."""
    spec = importlib.util.spec_from_file_location(f"bench_{name}", ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="session")
def kit():
    return get_kit("sky130hd")


@pytest.fixture
def reference_values():
    """A plausible well element, close to what the fit gives for buf_8."""
    return {
        "IS": 1.4e-13, "N": 1.26, "RS": 40.0,
        "CJO": 3e-15, "VJ": 0.6, "M": 0.3, "FC": 0.5,
        "EG": 0.0, "XTI": 0.0, "CTA": 0.0, "TPB": 0.0,
        "TT": 0.0, "IS2": 1.4e-14, "N2": 1.26, "RS2": 1000.0, "EG2": 0.0, "XTI2": 0.0,
        "C0": 6e-15, "TC0": -1e-3,
        "IR": 5e-12, "EA": 0.0, "VR": 0.7,
    }
