#!/usr/bin/env python3
# Fit-kernel case from a buf_8 build
import csv
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
SOURCE = ROOT / "build" / "wells" / "plain" / "sky130_fd_sc_hd__buf_8.csv"
TARGET = Path(__file__).resolve().parent / "buf_8_state0.csv"


def main():
    # keep state 0 of every fit and held-out point
    with SOURCE.open(newline="") as handle:
        reader = csv.DictReader(handle)
        rows = [row for row in reader if row["state"] == "0"]
        fields = reader.fieldnames
    if not rows:
        raise SystemExit(f"{SOURCE} holds no state 0")
    with TARGET.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=fields)
        writer.writeheader()
        writer.writerows(rows)
    print(f"{TARGET.name}: {len(rows)} rows of state 0 from {SOURCE.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
