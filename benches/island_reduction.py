#!/usr/bin/env python3
# Reduced netlists against the full trees in ngspice
import os
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))

import gatebiasnet  # noqa: E402
from gatebiasnet import pending, spice  # noqa: E402
from gatebiasnet.island import tree  # noqa: E402
from gatebiasnet.reduce import playback  # noqa: E402
from gatebiasnet.reduce.moments import ReduceError  # noqa: E402
from gatebiasnet.wells import model  # noqa: E402

TREES = ROOT / "tests" / "cases" / "island"
PENDING = ROOT / "signoff" / "pending"
LISTED = "miss:island:reduction:"

# trees of this many loads give the reduction's cost against the full tree's ngspice run
COST_LOADS = 200


def tree_files(folder=TREES):
    files = sorted(Path(folder).glob("*.json"))
    if not files:
        raise SystemExit(f"reduction bench: no tree files in {folder}")
    return files


def listed_rows(path=None):
    """Key and reason of every row of the list of unmet figures."""
    return {key: reason for _, key, reason in pending.read(path or PENDING)}


def run(job):
    """One tree: its playback, or the reduction error that names it."""
    path, folder = job
    loaded = tree.load(path)
    try:
        return playback.compare(loaded, Path(folder) / loaded["name"])
    except (ReduceError, spice.SimulationError) as error:
        return f"{loaded['name']}: {error}"


def figures(outcomes, listed):
    """Worst settling and current excess over the trees not listed as reduction misses, with
    the place of each; a listed tree must still miss by about its listed worst."""
    gated = [o for o in outcomes if f"{LISTED}{o.name}" not in listed]
    if not gated:
        raise SystemExit("reduction bench: no tree that is not listed ran to the end")
    values, where = {}, {}
    for kind in ("settling", "current"):
        ratios = [getattr(o, f"{kind}_excess")[0] for o in gated]
        labels = [f"tree {o.name}, {getattr(o, f'{kind}_excess')[1]}" for o in gated]
        values[f"{kind}_excess"], where[kind] = model.worst(ratios, labels)
    problems = []
    for outcome in outcomes:
        key = f"{LISTED}{outcome.name}"
        if key not in listed:
            continue
        measured = max(outcome.settling_excess[0], outcome.current_excess[0])
        if measured <= 1:
            problems.append(f"{key} is listed but the tree passes ({measured:.3f}); remove "
                            f"the row")
        elif not pending.worst_matches(pending.listed_worst(listed[key]), measured):
            problems.append(f"{key} is listed without its measured worst {measured:.2f}")
    values["reduction_bound_pct"] = playback.PLAYBACK_BOUND * 100
    values["trees"] = len(outcomes)
    values["listed_trees"] = len(outcomes) - len(gated)
    return values, where, problems


def cost_ratio(outcomes):
    """Reduction and playback time over the full tree's ngspice time, the largest over the
    trees of COST_LOADS loads, with the tree."""
    ratios = [(o.seconds["reduce_and_play"] / o.seconds["full_ngspice"], o.name)
              for o in outcomes if o.loads == COST_LOADS]
    return max(ratios) if ratios else None


def main():
    if Path(gatebiasnet.__file__).resolve().parents[2] != ROOT:
        raise SystemExit(f"reduction bench: imported {gatebiasnet.__file__}, not this tree's "
                         f"package")
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "island" / "reduction"))
    listed = listed_rows()

    # every tree of the set whose loads are all published
    jobs, withdrawn = [], {}
    for path in tree_files():
        try:
            tree.load(path)
        except tree.ModelWithdrawn as error:
            withdrawn[path.stem] = str(error)
            print(f"[reduction bench] {path.stem}: not run, {error}", flush=True)
            continue
        jobs.append((path, folder))
    unlisted = pending.unlisted(withdrawn, "miss:island:", PENDING)
    if unlisted:
        raise SystemExit(f"reduction bench: {', '.join(unlisted)} could not run, because a load "
                         f"model is withdrawn, and {'is' if len(unlisted) == 1 else 'are'} not "
                         f"listed as miss:island:NAME in {PENDING}")

    # reduce and play back each tree in a pool, one ngspice thread per worker
    print(f"[reduction bench] {len(jobs)} trees on {spice.worker_count()} workers", flush=True)
    with ProcessPoolExecutor(max_workers=min(spice.worker_count(), len(jobs))) as pool:
        results = list(pool.map(run, jobs))
    outcomes = [r for r in results if not isinstance(r, str)]
    errors = [r for r in results if isinstance(r, str)]
    log = []
    for outcome in outcomes:
        lines = playback.describe(outcome)
        lines.append(f"[reduce] {outcome.name}: reduction and playback "
                     f"{outcome.seconds['reduce_and_play']:.3f} s, full ngspice "
                     f"{outcome.seconds['full_ngspice']:.3f} s")
        print("\n".join(line for line in lines if " group " not in line), flush=True)
        log += lines
    log += [f"reduction error: {error}" for error in errors]
    log += [f"not run: {name}: {reason}" for name, reason in sorted(withdrawn.items())]

    # worst of each figure over the trees not listed, and the listed ones
    values, where, problems = figures(outcomes, listed)
    values["reduction_errors"] = len(errors)
    summary = [f"reduction error: {error}" for error in errors]
    summary += [f"worst {kind}: {values[f'{kind}_excess']:.4f} of the bound, {place}"
                for kind, place in where.items()]
    ratio = cost_ratio(outcomes)
    if ratio is not None:
        summary.append(f"reduction and playback against the full tree's ngspice run, "
                       f"{COST_LOADS} loads: at most {ratio[0]:.3f} of it (tree {ratio[1]})")
        values["cost_ratio"] = ratio[0]
    log += summary[len(errors):]
    (folder / "run.log").parent.mkdir(parents=True, exist_ok=True)
    (folder / "run.log").write_text("\n".join(log) + "\n")
    print("\n".join(summary), flush=True)
    if problems:
        raise SystemExit("reduction bench: " + "; ".join(problems))
    for key, value in values.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
