#!/usr/bin/env python3
# Own solver against ngspice on the fixed tree set
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))

import gatebiasnet  # noqa: E402
from gatebiasnet import pending  # noqa: E402
from gatebiasnet.island import agree, tree  # noqa: E402
from gatebiasnet.wells import model  # noqa: E402

TREES = ROOT / "tests" / "cases" / "island"
PENDING = ROOT / "signoff" / "pending"


def tree_files(folder=TREES):
    files = sorted(Path(folder).glob("*.json"))
    if not files:
        raise SystemExit(f"island bench: no tree files in {folder}")
    return files


def unlisted_trees(withdrawn, path=None):
    """Trees that could not run and have no miss row of their own."""
    return pending.unlisted(withdrawn, "miss:island:", path or PENDING)


def figures(outcomes):
    """Worst figure of each kind over the trees that ran, with the tree and place of each."""
    done = [outcome for outcome in outcomes if not outcome.solver_error]
    if not done:
        raise SystemExit("island bench: no tree ran to the end in the own solver")
    values, where = {}, {}
    for kind in ("voltage", "settling", "current"):
        ratios = [getattr(outcome, kind)[0] for outcome in done]
        labels = [f"tree {outcome.name}, {getattr(outcome, kind)[1]}" for outcome in done]
        values[f"{kind}_excess"], where[kind] = model.worst(ratios, labels)
    values["voltage_bound_pct"] = agree.VOLTAGE_BOUND * 100
    values["settling_bound_pct"] = agree.SETTLING_BOUND * 100
    values["settling_floor_ps"] = agree.SETTLING_FLOOR * 1e12
    values["solver_errors"] = len(outcomes) - len(done)
    values["trees"] = len(outcomes)
    return values, where


def main():
    if Path(gatebiasnet.__file__).resolve().parents[2] != ROOT:
        raise SystemExit(f"island bench: imported {gatebiasnet.__file__}, not this tree's package")
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "island" / "bench"))

    # run both simulators on every tree of the set whose loads are all published
    outcomes = []
    log = []
    withdrawn = {}
    for path in tree_files():
        try:
            loaded = tree.load(path)
        except tree.ModelWithdrawn as error:
            withdrawn[path.stem] = str(error)
            print(f"[island bench] {path.stem}: not run, {error}", flush=True)
            continue
        print(f"[island bench] {loaded['name']}: {len(loaded['loads'])} loads", flush=True)
        outcome = agree.compare(loaded, folder / loaded["name"])
        line = agree.summary(outcome)
        print(line, flush=True)
        log.append(line)
        outcomes.append(outcome)

    # a tree left out for a withdrawn load model must stand in the list of unmet figures
    unlisted = unlisted_trees(withdrawn)
    if unlisted:
        raise SystemExit(f"island bench: {', '.join(unlisted)} could not run, because a load "
                         f"model is withdrawn, and {'is' if len(unlisted) == 1 else 'are'} not "
                         f"listed as miss:island:NAME in {PENDING}")
    log += [f"not run: {name}: {reason}" for name, reason in sorted(withdrawn.items())]

    # worst of each figure, where it lies, and the bounds it used
    values, where = figures(outcomes)
    log += [f"worst {kind}: {values[f'{kind}_excess']:.4f} of the bound, {place}"
            for kind, place in where.items()]
    log += [f"solver error: {outcome.name}: {outcome.solver_error}"
            for outcome in outcomes if outcome.solver_error]
    (folder / "run.log").parent.mkdir(parents=True, exist_ok=True)
    (folder / "run.log").write_text("\n".join(log) + "\n")
    print("\n".join(log[len(outcomes):]))
    for key, value in values.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
