#!/usr/bin/env python3
# Held-out check of the well models at one corner
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))

import numpy as np  # noqa: E402

import gatebiasnet  # noqa: E402
from gatebiasnet.wells import cells, fit, measure, model  # noqa: E402
from gatebiasnet.wells.report import histogram  # noqa: E402


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP", "SIGNOFF_DIR", "SIGNOFF_VDD",
             "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"wells bench: {', '.join(missing)} not set; signoff runs this bench")
    return {name: os.environ[name] for name in names}


def main():
    if len(sys.argv) not in (2, 3):
        raise SystemExit("usage: benches/wells.py CELL [MODEL_FILE]")
    if Path(gatebiasnet.__file__).resolve().parents[2] != ROOT:
        raise SystemExit(f"wells bench: imported {gatebiasnet.__file__}, not this tree's package")
    env = environment()
    cell = sys.argv[1]
    temp = float(env["SIGNOFF_TEMP"])
    folder = Path(env["SIGNOFF_DIR"])

    # judge the wells that passed: a sample cell's rebuild, every other cell's committed model
    built = cells.load(sys.argv[2] if len(sys.argv) == 3 else cells.judged_json(cell))
    judged = {well: entry for well, entry in built["wells"].items() if entry["status"] == "pass"}
    if not judged:
        raise SystemExit(f"wells bench: {built['cell']} has no well model to judge")

    # simulate the held-out points of this corner
    print(f"[wells bench] {built['cell']} at {env['SIGNOFF_CORNER']}: simulating held-out points",
          flush=True)
    rows = measure.run_session(cell, temp, measure.held_points(temp), folder / "ngspice",
                               models=f'.include "{env["SIGNOFF_HEADER"]}"',
                               netlist=env["SIGNOFF_NETLIST"],
                               vdd=float(env["SIGNOFF_VDD"]))

    # compare every state's element and the state mean
    classes = {"current": ([], []), "capacitance": ([], [])}
    parts = {"charge difference": ([], []), "sweep": ([], [])}
    figures = {}
    for well, entry in sorted(judged.items()):
        for state in entry["elements"]:
            element = model.element_of(entry["elements"], state)
            data = fit.well_data(rows, well, None if state == "mean" else state,
                                 purposes=("held", "single"))
            judged_points = fit.judge(element, data)
            charges = data.cap.size
            for name, values, labels in (
                    ("charge difference", judged_points["capacitance_ratios"][:charges],
                     judged_points["capacitance_labels"][:charges]),
                    ("sweep", judged_points["capacitance_ratios"][charges:],
                     judged_points["capacitance_labels"][charges:])):
                parts[name][0].extend(values)
                parts[name][1].extend(f"{well}-well, {label}" for label in labels)
            for name, ratios_key, labels in (("current", "current_ratios", data.current_labels),
                                             ("capacitance", "capacitance_ratios",
                                              judged_points["capacitance_labels"])):
                ratios = judged_points[ratios_key]
                classes[name][0].extend(ratios)
                classes[name][1].extend(f"{well}-well, {label}" for label in labels)
                key = f"{well}well_{name}_excess"
                figures[key] = max(figures.get(key, 0.0), float(np.max(ratios)))

    log = [f"{built['cell']} at {env['SIGNOFF_CORNER']} ({temp:g} C), wells judged: "
           f"{', '.join(sorted(judged))}"]
    for name, (ratios, labels) in classes.items():
        value, where = model.worst(ratios, labels)
        figures[f"{name}_excess"] = value
        log.append(f"{name}: worst {value:.3f} of the allowance at {where}, {len(ratios)} points")
        log += histogram(ratios)
    for name, (ratios, labels) in parts.items():
        value, where = model.worst(ratios, labels)
        log.append(f"capacitance, {name} alone: worst {value:.3f} of the allowance at {where}, "
                   f"{len(ratios)} points")
    (folder / "run.log").write_text("\n".join(log) + "\n")
    print("\n".join(log))
    for key in sorted(figures):
        print(f"{key} = {figures[key]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
