#!/usr/bin/env python3
# Class bounds of the well benches
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))

from gatebiasnet.wells import model  # noqa: E402


def figures():
    """The bounds that fit.judge applies, in the units of the locked rows."""
    return {
        "current_bound_pct": model.CURRENT_REL * 100,
        "current_floor_pa": model.CURRENT_ABS * 1e12,
        "capacitance_bound_pct": model.CAP_REL * 100,
        "capacitance_floor_af": model.CAP_ABS * 1e18,
    }


def main():
    for name, value in figures().items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
