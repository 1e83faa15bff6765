#!/usr/bin/env python3
# Internal-node elements of nor3_4's n-well from a build
import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
SOURCE = ROOT / "build" / "wells" / "plain" / "sky130_fd_sc_hd__nor3_4.json"
TARGET = Path(__file__).resolve().parent / "nor3_4_nwell.json"

# the stack states of the island tests: two nodes held by GIDL, and two nodes of which one
# floats between off devices
STATES = ("100", "110")


def main():
    # take the n-well elements of the states with their node blocks
    cell = json.loads(SOURCE.read_text())
    well = cell["wells"]["n"]
    missing = [state for state in STATES
               if "parameters" not in well["elements"].get(state, {})
               or well["elements"][state]["parameters"].get("nodes") is None]
    if missing:
        raise SystemExit(f"{SOURCE} has no n-well element with internal nodes for state "
                         f"{', '.join(missing)}")
    data = {
        "generated": "Written by tests/cases/make_nor3_4_nwell.py from the `gatebiasnet fit` "
                     "output in build/wells/plain/; do not edit.",
        "cell": cell["cell"],
        "well": "n",
        "status": well["status"],
        "held_current_excess": well["held_current_excess"],
        "held_capacitance_excess": well["held_capacitance_excess"],
        "elements": {state: well["elements"][state] for state in STATES},
    }
    TARGET.write_text(json.dumps(data, indent=1) + "\n")
    print(f"{TARGET.name}: n-well elements of states {', '.join(STATES)} (status "
          f"{well['status']}) from {SOURCE.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
