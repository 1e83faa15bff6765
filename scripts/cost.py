#!/usr/bin/env python3
# Characterisation cost
import argparse
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))

from gatebiasnet.wells import cells  # noqa: E402

BUDGET = 4.0
COST = re.compile(r"^\[cost\] (\S+): (\d+) state-temperature runs, ([\d.]+) s measuring, "
                  r"([\d.]+) s fitting, ([\d.]+) s of one core per state and temperature$")


def run(command):
    """Run a command, echo its output, and return the lines with its wall and CPU time."""
    started = time.time()
    process = subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE,
                               stderr=subprocess.STDOUT, text=True)
    lines = []
    for line in process.stdout:
        print(line, end="", flush=True)
        lines.append(line.rstrip("\n"))
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    wall = time.time() - started
    return process.returncode, lines, wall, usage.ru_utime + usage.ru_stime


def costs(lines):
    """Per-cell cost lines, in the order printed; a cell printed twice is an error."""
    found = {}
    for line in lines:
        match = COST.match(line)
        if not match:
            if line.startswith("[cost]"):
                raise SystemExit(f"cost: unreadable line {line!r}")
            continue
        name = match.group(1)
        if name in found:
            raise SystemExit(f"cost: {name} printed twice")
        found[name] = {"runs": int(match.group(2)), "measuring": float(match.group(3)),
                       "fitting": float(match.group(4)), "per_run": float(match.group(5))}
    return found


def table(found, expected):
    missing = [name for name in expected if name not in found]
    if missing:
        raise SystemExit(f"cost: no cost line for {', '.join(missing)}")
    lines = ["| cell | state-temperature runs | measuring (s) | fitting (s) | "
             "s of one core per state and temperature |", "|---|---|---|---|---|"]
    for name in expected:
        entry = found[name]
        over = " (over the budget)" if entry["per_run"] >= BUDGET else ""
        lines.append(f"| {name.split('__')[-1]} | {entry['runs']} | {entry['measuring']:.0f} | "
                     f"{entry['fitting']:.0f} | {entry['per_run']:.2f}{over} |")
    return lines


def main():
    parser = argparse.ArgumentParser(description="characterisation cost of `make` on this host")
    parser.add_argument("target", nargs="?", default="models",
                        help="make target to run (default: %(default)s)")
    args = parser.parse_args()

    # run the whole make
    print(f"[cost] running `make {args.target}` in {ROOT} on {os.cpu_count()} cores", flush=True)
    status, lines, wall, cpu = run(["make", args.target])
    if status != 0:
        raise SystemExit(f"cost: make {args.target} failed with status {status}")

    # report per cell and for the whole run
    from gatebiasnet.kit import get_kit
    kit = get_kit()
    expected = [kit.full_name(cell) for cell in cells.CELLS]
    print()
    print("\n".join(table(costs(lines), expected)))
    print()
    print(f"whole `make {args.target}`: {wall:.0f} s wall, {cpu:.0f} s of one core, "
          f"{os.cpu_count()} cores, budget {BUDGET:g} s of one core per state and temperature")
    return 0


if __name__ == "__main__":
    sys.exit(main())
