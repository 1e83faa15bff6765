#!/usr/bin/env python3
# Fixed island tree set
import json
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
FOLDER = HERE / "island"
MODELS = HERE.parents[1] / "models" / "wells" / "plain"
CELL_PREFIX = "sky130_fd_sc_hd__"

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
]


def published(arguments):
    """True when every cell of the tree's mix has both wells in models/."""
    words = arguments.split()
    mix = words[words.index("--mix") + 1]
    for item in mix.split(","):
        cell, state = item.split(":")
        path = MODELS / f"{CELL_PREFIX}{cell}.json"
        if not path.is_file():
            return False
        wells = json.loads(path.read_text())["wells"]
        if sorted(wells) != ["n", "p"]:
            return False
    return True


def main():
    FOLDER.mkdir(exist_ok=True)
    for index, arguments in enumerate(TREES):
        words = arguments.split()
        name = f"tree{index + 1:02d}"

        # A tree with a withdrawn load model cannot be written again, so its committed file
        # stays as it was written, and the island bench lists it as not run.
        if not published(arguments):
            if not (FOLDER / f"{name}.json").is_file():
                raise SystemExit(f"{name}: a load model is withdrawn and no file is committed")
            print(f"[trees] {name}: kept, a load model of its mix is withdrawn", flush=True)
            continue
        print(f"[trees] {name}: gatebiasnet tree {arguments}", flush=True)
        subprocess.run(["gatebiasnet", "tree", *words, "--name", name,
                        "--out", str((FOLDER / f"{name}.json").relative_to(Path.cwd()))],
                       check=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
