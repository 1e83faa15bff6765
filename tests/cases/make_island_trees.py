#!/usr/bin/env python3
# Fixed island tree set
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
FOLDER = HERE / "island"

# mixes of cells and states; the last has no stack path, so its trees stay below rho 1 under
# the dropped-companion fault
STACKS = "buf_8:0,nor3_4:101,nand2_1:10,nor2_1:01,inv_1:1"
OTHER_STACKS = "buf_8:1,nor3_4:011,nand2_1:00,nor2_1:11,inv_1:0"
NO_STACKS = "buf_8:0,inv_1:1,nand2_1:01,nor2_1:00,nor3_4:100"

TREES = [
    "--seed 1 --loads 10 --rth 10 --fbb 0.25 --temp 25 --mix " + STACKS,
    "--seed 2 --loads 10 --rth 1000 --fbb 0.5 --temp -40 --mix " + OTHER_STACKS,
    "--seed 3 --loads 10 --rth 10000 --fbb 0.5 --temp 125 --mix " + STACKS,
    "--seed 4 --loads 50 --rth 1000 --fbb 0.25 --temp 125 --mix " + OTHER_STACKS,
    "--seed 5 --loads 50 --rth 10000 --fbb 0.5 --temp 25 --mix " + STACKS,
    "--seed 6 --loads 50 --rth 10 --fbb 0.5 --temp -40 --mix " + NO_STACKS,
    "--seed 7 --loads 200 --rth 1000 --fbb 0.5 --temp 25 --mix buf_8:0",
    "--seed 8 --loads 200 --rth 10000 --fbb 0.5 --temp 25 --mix buf_8:0",
    "--seed 9 --loads 200 --rth 10 --fbb 0.5 --temp 25 --mix buf_8:0 --split 1,10",
    "--seed 10 --loads 200 --rth 1000 --fbb 0.25 --temp -40 --mix " + STACKS,
    "--seed 11 --loads 200 --rth 10 --fbb 0.25 --temp 125 --mix " + OTHER_STACKS,
    "--seed 12 --loads 30 --rth 10000 --fbb 0.25 --temp -40 --mix " + NO_STACKS,
    "--seed 13 --loads 50 --rth 10000 --fbb 0.25 --temp -40 --mix " + NO_STACKS,
    "--seed 14 --loads 170 --rth 10000 --fbb 0.25 --temp -40 --mix " + NO_STACKS,
]


def main():
    FOLDER.mkdir(exist_ok=True)
    for old in FOLDER.glob("*.json"):
        old.unlink()
    for index, arguments in enumerate(TREES):
        words = arguments.split()
        name = f"tree{index + 1:02d}"
        print(f"[trees] {name}: gatebiasnet tree {arguments}", flush=True)
        subprocess.run(["gatebiasnet", "tree", *words, "--name", name,
                        "--out", str((FOLDER / f"{name}.json").relative_to(Path.cwd()))],
                       check=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
