#!/usr/bin/env python3
# Stack-path case from a mux2i_2 build and two held-out temperatures
import csv
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "src"))

from gatebiasnet.wells import measure  # noqa: E402

SOURCE = ROOT / "build" / "wells" / "plain" / "sky130_fd_sc_hd__mux2i_2.csv"
TARGET = Path(__file__).resolve().parent / "mux2i_2_state101.csv"
FOLDER = ROOT / "build" / "cases" / "mux2i_2_state101"
STATE = "101"
HELD_TEMPS = (0.0, 85.0)
HELD_BIASES = (0.1, 0.25, 0.35, 0.45, 0.55)


def main():
    # keep the fit points of the state as the build measured them
    with SOURCE.open(newline="") as handle:
        reader = csv.DictReader(handle)
        rows = [row for row in reader if row["state"] == STATE and row["purpose"] == "fit"]
        fields = reader.fieldnames
    if not rows:
        raise SystemExit(f"{SOURCE} has no fit points of state {STATE}")

    # split the held-out temperatures by conduction path, marked as held
    points = [measure.Point("dc", v, v) for v in HELD_BIASES]
    for temp in HELD_TEMPS:
        print(f"simulating state {STATE} at {temp:g} C", flush=True)
        held = measure.run_session("mux2i_2", temp, points, FOLDER / f"t{temp:+.0f}",
                                   state_list=[STATE])
        rows += [dict(row, purpose="held") for row in held]

    with TARGET.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=fields)
        writer.writeheader()
        writer.writerows(rows)
    print(f"{TARGET.name}: {len(rows)} rows of state {STATE}, fit points from "
          f"{SOURCE.relative_to(ROOT)} and split points at {', '.join(f'{t:g} C' for t in HELD_TEMPS)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
