#!/usr/bin/env python3
# Fit-kernel case from a buf_8 build
import csv
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "src"))

from gatebiasnet.wells import measure  # noqa: E402

SOURCE = ROOT / "build" / "wells" / "plain" / "sky130_fd_sc_hd__buf_8.csv"
TARGET = Path(__file__).resolve().parent / "buf_8_state0.csv"
STATE = "0"


def read_state(source):
    """Rows of the state as text, and the file's columns."""
    with source.open(newline="") as handle:
        reader = csv.DictReader(handle)
        rows = [row for row in reader if row["state"] == STATE]
        fields = reader.fieldnames
    if not rows:
        raise SystemExit(f"{source} holds no state {STATE}")
    return rows, fields


def write(rows, fields, target):
    with target.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=fields)
        writer.writeheader()
        writer.writerows(rows)


def on_decade(row):
    """True for the grid frequencies that start each decade of the row's sweep."""
    frequency = float(row["frequency"])
    grid = measure.frequencies(row["purpose"])[::measure.PER_DECADE]
    return any(abs(frequency - kept) <= measure.FREQUENCY_MATCH * kept for kept in grid)


def main():
    # keep state 0 of every fit and held-out point
    rows, fields = read_state(SOURCE)
    write(rows, fields, TARGET)
    print(f"{TARGET.name}: {len(rows)} rows of state {STATE} from {SOURCE.relative_to(ROOT)}")

    # Keep one sweep frequency per decade (every fifth of the grid, from its first), so the
    # file stays near 150 kB rather than the 780 kB of the whole state.
    source = measure.sweep_path(SOURCE)
    target = measure.sweep_path(TARGET)
    sweeps, fields = read_state(source)
    kept = [row for row in sweeps if on_decade(row)]

    # check that every sweep kept one row per decade
    counts = {}
    for row in kept:
        key = tuple(row[name] for name in ("purpose", "temp", "well", "fbb_n", "fbb_p"))
        counts[key] = counts.get(key, 0) + 1
    for key, count in counts.items():
        expected = len(measure.frequencies(key[0])[::measure.PER_DECADE])
        if count != expected:
            raise SystemExit(f"{source}: the sweep {key} keeps {count} rows, not {expected}")
    caps = sum(1 for row in rows if row["kind"] == "cap")
    if len(counts) != caps:
        raise SystemExit(f"{source}: {len(counts)} sweeps for {caps} capacitance points")

    write(kept, fields, target)
    print(f"{target.name}: {len(kept)} of {len(sweeps)} sweep rows of state {STATE}, "
          f"{len(counts)} sweeps at one frequency per decade, {target.stat().st_size / 1e3:.0f} kB")

    # copy the channel group rows of the state; buf_8 has no internal node, so none is expected
    with measure.groups_path(SOURCE).open(newline="") as handle:
        reader = csv.DictReader(handle)
        groups = [row for row in reader if row["state"] == STATE]
        fields = reader.fieldnames
    if groups:
        raise SystemExit(f"{measure.groups_path(SOURCE)}: buf_8 state {STATE} has group rows")
    write(groups, fields, measure.groups_path(TARGET))
    print(f"{measure.groups_path(TARGET).name}: no group rows, as buf_8 has no internal node")
    return 0


if __name__ == "__main__":
    sys.exit(main())
