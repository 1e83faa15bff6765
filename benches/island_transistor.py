#!/usr/bin/env python3
# Transistor-level islands against the own solver
import os
import sys
import time as clock
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))

import gatebiasnet  # noqa: E402
from gatebiasnet import pending  # noqa: E402
from gatebiasnet.island import transistor, tree  # noqa: E402
from gatebiasnet.wells import model  # noqa: E402

TREES = ROOT / "tests" / "cases" / "island_transistor"
PENDING = ROOT / "signoff" / "pending"
KINDS = ("voltage", "settling", "current", "charge")


def island_trees(island, folder=TREES, models=None, kit=tree.DEFAULT_KIT):
    """The trees of one island in condition order, or no trees and the reason it cannot run."""
    loaded = []
    for temp, fbb in transistor.conditions():
        path = Path(folder) / f"{transistor.condition_name(island, temp, fbb)}.json"

        # A tree that cannot be drawn for a withdrawn load model has no file. Any other
        # missing file is an error.
        if not path.is_file():
            try:
                transistor.generate(island, temp, fbb, kit, models)
            except tree.ModelWithdrawn as error:
                return [], str(error)
            raise SystemExit(f"transistor bench: {path} is missing")
        try:
            loaded.append(tree.load(path, models))
        except tree.ModelWithdrawn as error:
            return [], str(error)
    return loaded, ""


def unlisted_islands(withdrawn, path=None):
    """Islands that could not run and have no miss row of their own."""
    listed = {key for _, key, _ in pending.read(path or PENDING)}
    return sorted(name for name in withdrawn if f"miss:island:transistor:{name}" not in listed)


def figures(outcomes, islands):
    """Worst figure of each kind over the trees that ran, with the tree and place of each."""
    done = [outcome for outcome in outcomes if not outcome.solver_error]
    if not done:
        raise SystemExit("transistor bench: no island tree ran to the end in the own solver")
    values, where = {}, {}
    for kind in KINDS:
        ratios = [getattr(outcome, kind)[0] for outcome in done]
        labels = [f"tree {outcome.name}, {getattr(outcome, kind)[1]}" for outcome in done]
        values[f"{kind}_excess"], where[kind] = model.worst(ratios, labels)
    values["islands"] = islands
    values["conditions"] = len(outcomes)
    values["solver_errors"] = len(outcomes) - len(done)
    return values, where


def main():
    if Path(gatebiasnet.__file__).resolve().parents[2] != ROOT:
        raise SystemExit(f"transistor bench: imported {gatebiasnet.__file__}, not this tree's "
                         f"package")
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "island" / "transistor"))

    # read every island, and leave out those whose loads are not all published
    ready = {}
    withdrawn = {}
    for island in transistor.ISLANDS:
        loaded, reason = island_trees(island)
        if reason:
            withdrawn[island] = reason
            print(f"[transistor bench] {island}: not run, {reason}", flush=True)
        else:
            ready[island] = loaded

    # an island left out for a withdrawn load model must stand in the list of unmet figures
    unlisted = unlisted_islands(withdrawn)
    if unlisted:
        raise SystemExit(f"transistor bench: {', '.join(unlisted)} could not run, because a "
                         f"load model is withdrawn, and {'is' if len(unlisted) == 1 else 'are'} "
                         f"not listed as miss:island:transistor:NAME in {PENDING}")

    # all conditions of one island in one ngspice session
    outcomes = []
    log = []
    for island, loaded in ready.items():
        print(f"[transistor bench] {island}: {len(loaded)} conditions of "
              f"{len(loaded[0]['loads'])} loads in one ngspice session", flush=True)
        started = clock.perf_counter()
        done = transistor.compare_session(loaded, folder / island)
        log.append(f"[transistor bench] {island}: ngspice session "
                   f"{done[0].seconds['ngspice']:.1f} s, both simulators "
                   f"{clock.perf_counter() - started:.1f} s")
        print(log[-1], flush=True)
        for outcome in done:
            log.append(transistor.summary(outcome))
            print(log[-1], flush=True)
        outcomes += done

    # worst of each figure and where it lies
    values, where = figures(outcomes, len(ready))
    tail = [f"not run: {name}: {reason}" for name, reason in sorted(withdrawn.items())]
    tail += [f"worst {kind}: {values[f'{kind}_excess']:.4f} of the bound, {place}"
             for kind, place in where.items()]
    tail += [f"solver error: {outcome.name}: {outcome.solver_error}"
             for outcome in outcomes if outcome.solver_error]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.log").write_text("\n".join(log + tail) + "\n")
    print("\n".join(tail))
    for key, value in values.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
