#!/usr/bin/env python3
# Fixed island tree set
import json
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

HERE = Path(__file__).resolve().parent
FOLDER = HERE / "island"
MODELS = HERE.parents[1] / "models" / "wells" / "plain"
CELL_PREFIX = "sky130_fd_sc_hd__"

# n-well elements of nor3_4's stack states, from the fit that misses its bound
NOR3_4_NWELL = HERE / "nor3_4_nwell.json"

# mixes of the mapping floor with buf_8 and nor3_4
FLOOR = "buf_8:0,nor3_4:101,nand2_1:10,nor2_1:01,inv_1:1"
OTHER_FLOOR = "buf_8:1,nor3_4:011,nand2_1:00,nor2_1:11,inv_1:0"
THIRD_FLOOR = "buf_8:0,inv_1:1,nand2_1:01,nor2_1:00,nor3_4:100"

# buf_8 and inv_1 alone, the cells with both wells published
PUBLISHED = "buf_8:0,inv_1:1,buf_8:1,inv_1:0"

# the published states with internal nodes (nand2_1's p-well, nor2_1's n-well) and buf_8
NODES = "nand2_1:10,nor2_1:10,nand2_1:00,nor2_1:11,buf_8:0"

TREES = [
    "--seed 1 --loads 10 --rth 10 --fbb 0.25 --temp 25 --mix " + FLOOR,
    "--seed 2 --loads 10 --rth 1000 --fbb 0.5 --temp -40 --mix " + OTHER_FLOOR,
    "--seed 3 --loads 10 --rth 10000 --fbb 0.5 --temp 125 --mix " + FLOOR,
    "--seed 4 --loads 50 --rth 1000 --fbb 0.25 --temp 125 --mix " + OTHER_FLOOR,
    "--seed 5 --loads 50 --rth 10000 --fbb 0.5 --temp 25 --mix " + FLOOR,
    "--seed 6 --loads 50 --rth 10 --fbb 0.5 --temp -40 --mix " + THIRD_FLOOR,
    "--seed 7 --loads 200 --rth 1000 --fbb 0.5 --temp 25 --mix buf_8:0",
    "--seed 8 --loads 200 --rth 10000 --fbb 0.5 --temp 25 --mix buf_8:0",
    "--seed 9 --loads 200 --rth 10 --fbb 0.5 --temp 25 --mix buf_8:0 --split 1,10",
    "--seed 10 --loads 200 --rth 1000 --fbb 0.25 --temp -40 --mix " + FLOOR,
    "--seed 11 --loads 200 --rth 10 --fbb 0.25 --temp 125 --mix " + OTHER_FLOOR,
    "--seed 12 --loads 30 --rth 10000 --fbb 0.25 --temp -40 --mix " + THIRD_FLOOR,
    "--seed 13 --loads 50 --rth 10000 --fbb 0.25 --temp -40 --mix " + THIRD_FLOOR,
    "--seed 14 --loads 170 --rth 10000 --fbb 0.25 --temp -40 --mix " + THIRD_FLOOR,
    "--seed 15 --loads 10 --rth 10 --fbb 0.25 --temp 25 --mix " + PUBLISHED,
    "--seed 16 --loads 10 --rth 1000 --fbb 0.5 --temp -40 --mix " + PUBLISHED,
    "--seed 17 --loads 10 --rth 10000 --fbb 0.5 --temp 125 --mix " + PUBLISHED,
    "--seed 18 --loads 50 --rth 1000 --fbb 0.25 --temp 125 --mix " + PUBLISHED,
    "--seed 19 --loads 50 --rth 10000 --fbb 0.5 --temp 25 --mix " + PUBLISHED,
    "--seed 20 --loads 50 --rth 10 --fbb 0.5 --temp -40 --mix " + PUBLISHED,
    "--seed 21 --loads 200 --rth 1000 --fbb 0.25 --temp -40 --mix " + PUBLISHED,
    "--seed 22 --loads 200 --rth 10 --fbb 0.25 --temp 125 --mix " + PUBLISHED,
    "--seed 23 --loads 30 --rth 10000 --fbb 0.25 --temp -40 --mix " + PUBLISHED,
    "--seed 24 --loads 50 --rth 10000 --fbb 0.25 --temp -40 --mix " + PUBLISHED,
    "--seed 25 --loads 170 --rth 10000 --fbb 0.25 --temp -40 --mix " + PUBLISHED,
    "--seed 26 --loads 10 --rth 1000 --fbb 0.5 --temp 85 --mix " + NODES,
    "--seed 27 --loads 50 --rth 10000 --fbb 0.25 --temp 125 --mix " + NODES,
    "--seed 28 --loads 50 --rth 10 --fbb 0.5 --temp 125 --mix " + NODES,
    "--seed 29 --loads 200 --rth 1000 --fbb 0.5 --temp 25 --mix buf_8:0*199,nor3_4:100",
    "--seed 3 --loads 10 --rth 10 --fbb 0.25 --temp 25 --mix " + PUBLISHED,
    "--seed 2 --loads 10 --rth 10 --fbb 0.5 --temp -40 --mix " + PUBLISHED,
    "--seed 6 --loads 10 --rth 10 --fbb 0.25 --temp 25 --mix " + PUBLISHED,
    "--seed 15 --loads 10 --rth 10 --fbb 0.5 --temp 25 --mix " + PUBLISHED,
    "--seed 7 --loads 10 --rth 10 --fbb 0.25 --temp 25 --mix " + PUBLISHED,
]


def published(arguments):
    """True when every cell of the tree's mix has both wells in models/."""
    words = arguments.split()
    mix = words[words.index("--mix") + 1]
    for item in mix.split(","):
        cell = item.split(":")[0]
        path = MODELS / f"{CELL_PREFIX}{cell}.json"
        if not path.is_file():
            return False
        wells = json.loads(path.read_text())["wells"]
        if sorted(wells) != ["n", "p"]:
            return False
    return True


def placing_models(folder):
    """The published cell files with nor3_4's n-well taken from the case file of its stack
    states. That well misses its bound and is not published; here it only lets the generator
    place a new tree's loads, whose wires and taps do not depend on it."""
    for path in MODELS.glob("*.json"):
        shutil.copy(path, folder)
    target = Path(folder) / f"{CELL_PREFIX}nor3_4.json"
    cell = json.loads(target.read_text())
    case = json.loads(NOR3_4_NWELL.read_text())
    cell["wells"]["n"] = {"elements": case["elements"], "status": "pass"}
    target.write_text(json.dumps(cell))
    return folder


def main():
    FOLDER.mkdir(exist_ok=True)
    for index, arguments in enumerate(TREES):
        words = arguments.split()
        name = f"tree{index + 1:02d}"
        out = str((FOLDER / f"{name}.json").relative_to(Path.cwd()))
        command = ["gatebiasnet", "tree", *words, "--name", name, "--out", out]

        # A tree with a withdrawn load model is written once, with the stand-in well placing its
        # loads, and is kept after that; the island benches list it as not run.
        if not published(arguments):
            if (FOLDER / f"{name}.json").is_file():
                print(f"[trees] {name}: kept, a load model of its mix is withdrawn", flush=True)
                continue
            print(f"[trees] {name}: gatebiasnet tree {arguments}, placed with nor3_4's n-well "
                  f"from {NOR3_4_NWELL.name}", flush=True)
            with tempfile.TemporaryDirectory() as folder:
                subprocess.run(command + ["--models", placing_models(folder)], check=True)
            continue
        print(f"[trees] {name}: gatebiasnet tree {arguments}", flush=True)
        subprocess.run(command, check=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
