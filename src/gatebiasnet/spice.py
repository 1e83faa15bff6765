# Decks and ngspice runs
import math
import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

DECKS = Path(__file__).resolve().parents[2] / "decks"

PLACEHOLDER = re.compile(r"\{([A-Za-z_][A-Za-z0-9_]*)\}")

# ngspice prints these only when a run went wrong
FAILURE = re.compile(
    r"\berror\b|timestep too small|singular matrix|simulation\(s\) aborted|"
    r"no such vector|not found|cannot|can't|failed|iteration limit",
    re.IGNORECASE,
)

SPICEINIT = """set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
set norefvalue
"""


class DeckError(RuntimeError):
    pass


class SimulationError(RuntimeError):
    pass


def template(name):
    path = DECKS / name
    if not path.is_file():
        raise DeckError(f"deck template {path} is missing")
    return path.read_text()


def render(text, **values):
    names = set(PLACEHOLDER.findall(text))
    missing = sorted(names - set(values))
    if missing:
        raise DeckError(f"deck placeholders without a value: {', '.join(missing)}")
    return PLACEHOLDER.sub(lambda m: str(values[m.group(1)]), text)


def render_template(name, **values):
    return render(template(name), **values)


def check_title(deck):
    first = deck.lstrip("\n").splitlines()[0] if deck.strip() else ""
    if not first.startswith("*"):
        raise DeckError("a deck must begin with a SPICE title line")


def run_ngspice(deck, folder, name="run"):
    """Run one deck single-threaded in its own folder and return its output."""
    check_title(deck)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    deck_path = folder / f"{name}.sp"
    deck_path.write_text(deck)
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise SimulationError("ngspice is not on PATH")
    env = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run([ngspice, "-b", deck_path.name], cwd=folder, env=env,
                            capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(output)
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited {result.returncode} in {folder}/{name}.sp; "
                              f"last lines:\n{tail(output)}")
    bad = [line for line in output.splitlines() if FAILURE.search(line)]
    if bad:
        raise SimulationError(f"ngspice reported a failure in {folder}/{name}.sp: {bad[0].strip()}")
    return output


def tail(text, lines=8):
    return "\n".join(text.strip().splitlines()[-lines:])


def worker_count():
    """Workers for a pool: GATEBIASNET_JOBS, else the cores this process may run on (nproc)."""
    return int(os.environ.get("GATEBIASNET_JOBS", 0)) or len(os.sched_getaffinity(0)) or 1


def pool_map(function, jobs, workers=None):
    """Run jobs in a pool of nproc threads, each of which starts one ngspice process."""
    jobs = list(jobs)
    workers = workers or worker_count()
    if workers == 1 or len(jobs) <= 1:
        return [function(job) for job in jobs]
    with ThreadPoolExecutor(max_workers=min(workers, len(jobs))) as executor:
        return list(executor.map(function, jobs))


TABLE_ROW = re.compile(r"(\d+)((?:\s+\S+)+)")


def parse_records(output, tag="@"):
    """Split ngspice output into records: a tag line and the 'name = value' lines under it.

    The rows of a vector table that `print` writes under a tag (an index, then one number per
    vector) go to the record's "table" as lists of floats, in the order printed.
    """
    records = []
    current = None
    for line in output.splitlines():
        stripped = line.strip()
        if stripped.startswith(tag):
            words = stripped[len(tag):].split()
            if not words:
                raise SimulationError(f"empty record tag in ngspice output: {line!r}")
            current = {"kind": words[0], "keys": words[1:], "values": {}, "table": []}
            records.append(current)
            continue
        if current is None:
            continue
        row = TABLE_ROW.fullmatch(stripped)
        if row:
            try:
                numbers = [float(word.rstrip(",")) for word in row.group(2).split()]
            except ValueError:
                raise SimulationError(f"unreadable table row in ngspice output: {line!r}") from None
            if not all(math.isfinite(number) for number in numbers):
                raise SimulationError(f"non-finite value in ngspice output: {line!r}")
            if int(row.group(1)) != len(current["table"]):
                raise SimulationError(f"table row {row.group(1)} out of order in ngspice output: "
                                      f"{line!r}")
            current["table"].append(numbers)
            continue
        match = re.fullmatch(r"([A-Za-z_][\w.]*)\s*=\s*(\S+)", stripped)
        if match:
            name = match.group(1).split(".")[-1]
            try:
                value = float(match.group(2))
            except ValueError:
                raise SimulationError(f"unreadable value in ngspice output: {line!r}") from None
            if not math.isfinite(value):
                raise SimulationError(f"non-finite value in ngspice output: {line!r}")
            if name in current["values"]:
                raise SimulationError(f"value {name} printed twice under one record: {line!r}")
            current["values"][name] = value
    return records
