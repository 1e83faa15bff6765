#!/usr/bin/env python3
# Research-figure case from a nor3_4 build
import csv
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
SOURCE = ROOT / "build" / "wells" / "plain" / "sky130_fd_sc_hd__nor3_4.csv"
TARGET = Path(__file__).resolve().parent / "nor3_4_dc.csv"

# one state whose p-well current changes sign and one whose current keeps it
STATES = ("000", "011")


def main():
    # keep the DC points of both wells at equal bias
    with SOURCE.open(newline="") as handle:
        reader = csv.DictReader(handle)
        rows = [row for row in reader if row["state"] in STATES and row["kind"] == "dc"
                and row["purpose"] in ("fit", "held")]
        fields = reader.fieldnames
    if {row["state"] for row in rows} != set(STATES):
        raise SystemExit(f"{SOURCE} lacks one of the states {', '.join(STATES)}")
    with TARGET.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=fields)
        writer.writeheader()
        writer.writerows(rows)
    print(f"{TARGET.name}: {len(rows)} DC rows of states {', '.join(STATES)} from "
          f"{SOURCE.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
