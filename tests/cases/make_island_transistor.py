#!/usr/bin/env python3
# Transistor-level island trees
import sys
from pathlib import Path

from gatebiasnet.island import transistor, tree
from gatebiasnet.kit import get_kit

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
FOLDER = HERE / "island_transistor"


def main():
    kit = get_kit()
    FOLDER.mkdir(exist_ok=True)
    for island in transistor.ISLANDS:
        for temp, fbb in transistor.conditions():
            name = transistor.condition_name(island, temp, fbb)
            path = FOLDER / f"{name}.json"

            # A tree whose load model is withdrawn cannot be drawn again, so a committed file
            # stays as it was, and the bench lists the island as not run.
            try:
                made = transistor.generate(island, temp, fbb, kit, out=path.relative_to(ROOT))
            except tree.ModelWithdrawn as error:
                if path.is_file():
                    print(f"[islands] {name}: kept, {error}", flush=True)
                else:
                    print(f"[islands] {name}: skipped, {error}, and no file is committed",
                          flush=True)
                continue
            tree.write(made, path)
            print(f"[islands] {name}: {made['command']}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
