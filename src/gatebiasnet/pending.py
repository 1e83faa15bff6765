# The list of unmet figures
import json
import re
from pathlib import Path

CONFIGURATIONS = ("wells", "island", "libs")
ACCURACY_CHECKS = ("arcs", "reference", "spec")
KEY = re.compile(r"^[A-Za-z0-9_.*/:+-]+$")

# the worst error a row quotes, and how far it may lie from the measured one
LISTED_WORST = re.compile(r"\bworst (\d+(?:\.\d+)?)(?![\d.])")
WORST_SPREAD = 0.05


class PendingError(RuntimeError):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise PendingError(f"{path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        parts = line.split(None, 1)
        if len(parts) < 2 or not KEY.match(parts[0]):
            raise PendingError(f"{path}:{number}: not a row of key and reason: {line!r}")
        rows.append((number, parts[0], parts[1].strip()))
    return rows


def accuracy_row(key):
    fields = key.split(":")
    if len(fields) < 2:
        return False
    name = fields[0].split("-")[0]
    return name in CONFIGURATIONS and fields[1] in ACCURACY_CHECKS


def cell_files(folder):
    """Every cell file of a folder, parsed, each with its cell name."""
    for path in sorted(Path(folder).glob("*.json")):
        data = json.loads(path.read_text())
        if "cell" not in data:
            raise PendingError(f"{path}: no cell name")
        yield path, data


def missed_wells(build):
    """Wells whose fitted model misses its class bound, from the built cell files."""
    misses = {}
    for path, data in cell_files(build):
        for well, entry in data.get("wells", {}).items():
            if entry.get("status") not in ("pass", "miss"):
                raise PendingError(f"{path}: {well}-well has no pass or miss status")
            worst = max(entry["held_current_excess"], entry["held_capacitance_excess"])
            misses[f"miss:wells:{data['cell']}:{well}-well"] = (entry["status"], worst)
    return misses


def built_cells(build):
    """Cells that have a built cell file."""
    return {data["cell"] for _, data in cell_files(build)}


def published_wells(models):
    """Keys of the miss rows that the wells in the model folder would have."""
    return {f"miss:wells:{data['cell']}:{well}-well" for _, data in cell_files(models)
            for well in data.get("wells", {})}


def listed_worst(reason):
    """The figure after the first 'worst' in a reason, or None."""
    match = LISTED_WORST.search(reason)
    return float(match.group(1)) if match else None


def worst_matches(listed, measured):
    """A listed worst error stands for the measured one within 5% of the measured."""
    return listed is not None and abs(listed - measured) <= WORST_SPREAD * measured


def check(path, build=None, models=None):
    """Problems with the list; an empty result means it can stand.

    With build, each miss row is matched with the built cell files there. With models, a miss
    row must not name a well that is published, which also covers the cells that a CI run
    does not rebuild.
    """
    problems = []
    rows = read(path)
    keys = {}
    for number, key, reason in rows:
        if len(reason.split()) < 3:
            problems.append(f"line {number}: {key} needs a reason of three words or more")
        if key in keys:
            problems.append(f"line {number}: {key} is listed twice")
        keys[key] = reason
        if accuracy_row(key) and not reason.startswith("tool:"):
            problems.append(f"line {number}: {key} is an accuracy check, which may not stand "
                            f"on the list")

    if build is not None:
        for key, (status, worst) in missed_wells(build).items():
            if status == "miss":
                if key not in keys:
                    problems.append(f"{key} misses its class bound ({worst:.2f}) but is not listed")
                elif listed_worst(keys[key]) is None:
                    problems.append(f"{key} is listed without its measured worst error {worst:.2f}")
                elif not worst_matches(listed_worst(keys[key]), worst):
                    problems.append(f"{key} is listed with worst {listed_worst(keys[key]):g}, "
                                    f"more than 5% from the measured {worst:.2f}")
            elif key in keys:
                problems.append(f"{key} is listed but passes ({worst:.2f}); remove the row")
        for cell in sorted(built_cells(build)):
            key = f"unbuilt:wells:{cell}"
            if key in keys:
                problems.append(f"{key} is listed as not characterised, but the cell is built; "
                                f"remove the row")
    if models is not None:
        for key in sorted(published_wells(models) & set(keys)):
            problems.append(f"{key} is listed as a miss, but the well is in {models}")
    return problems


def unlisted(names, prefix, path):
    """Names that have no row PREFIXNAME in the list at path."""
    listed = {key for _, key, _ in read(path)}
    return sorted(name for name in names if f"{prefix}{name}" not in listed)


def printout(path):
    rows = read(path)
    lines = [f"signoff/pending: {len(rows)} rows not met or not built"]
    lines += [f"  {key}  {reason}" for _, key, reason in rows]
    return "\n".join(lines)
