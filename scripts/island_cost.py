#!/usr/bin/env python3
# Own solver's wall time over ngspice's on the largest trees
import sys
import tempfile
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))

from gatebiasnet.island import mna, netlist, tree  # noqa: E402

TREES = ROOT / "tests" / "cases" / "island"
LARGEST = 200


def main():
    rows = []
    with tempfile.TemporaryDirectory(prefix="island_cost_") as scratch:
        for path in sorted(TREES.glob("*.json")):
            try:
                loaded = tree.load(path)
            except tree.ModelWithdrawn as error:
                print(f"[island cost] {path.stem}: not run, {error}", flush=True)
                continue
            if len(loaded["loads"]) != LARGEST:
                continue
            built = netlist.build(loaded, tree.elements(loaded))

            # time both simulators on the same netlist, one after the other
            reference = netlist.run_ngspice(built, Path(scratch) / loaded["name"])
            started = time.perf_counter()
            own = mna.transient(built)
            own_seconds = time.perf_counter() - started
            rows.append((loaded["name"], reference.seconds, reference.iterations, own_seconds,
                         own.iterations, own.steps))
            print(f"[island cost] {loaded['name']}: ngspice {reference.seconds:.3f} s "
                  f"({reference.iterations} iterations), own {own_seconds:.3f} s "
                  f"({own.iterations} iterations, {own.steps} steps), ratio "
                  f"{own_seconds / reference.seconds:.2f}", flush=True)
    if not rows:
        raise SystemExit(f"island cost: no {LARGEST}-load tree in {TREES}")
    total_reference = sum(row[1] for row in rows)
    total_own = sum(row[3] for row in rows)
    print(f"[island cost] {len(rows)} trees of {LARGEST} loads: ngspice {total_reference:.3f} s, "
          f"own {total_own:.3f} s, ratio {total_own / total_reference:.2f}, worst tree "
          f"{max(row[3] / row[1] for row in rows):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
