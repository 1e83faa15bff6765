# Well-load report
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from gatebiasnet.wells import cells, figures, fit, measure, reference
from gatebiasnet.wells.model import ModelError, element_of, worst

BINS = (0.0, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0)
DOC = cells.ROOT / "doc" / "wells_report.md"
PLOTS = cells.ROOT / "build" / "reports"
PENDING = cells.ROOT / "signoff" / "pending"
FIT_TEMPS = measure.FIT_TEMPS

THESIS = "Body bias aware digital design"


# A report rebuilt on another host may differ from the committed one by two units of a
# figure's last printed digit or 1% of it, whichever is larger, so that a histogram count or a
# last digit can move while a stale report cannot pass.
NUMBER = re.compile(r"[-+]?\d+(?:\.(\d+))?(?:e[-+]?\d+)?")
AGAINST_DIGITS = 2
AGAINST_REL = 0.01


class ReportError(RuntimeError):
    pass


@dataclass
class CellData:
    name: str
    states: list
    wells: dict
    rows: list


def histogram(ratios):
    """Text histogram of normalised errors; each bin holds its upper edge, so 1.0 still passes."""
    ratios = np.asarray(ratios, dtype=float)
    counts = np.bincount(np.digitize(ratios, BINS[1:], right=True), minlength=len(BINS))
    scale = max(1, int(np.ceil(counts.max() / 50))) if ratios.size else 1
    lines = []
    for index, count in enumerate(counts):
        if index < len(BINS) - 1:
            label = f"{BINS[index]:.1f}-{BINS[index + 1]:.1f}"
        else:
            label = f"> {BINS[-1]:.1f}"
        lines.append(f"  {label:>9} {count:5d} {'#' * int(np.ceil(count / scale))}")
    return lines


# Inputs
def model_files(folder=cells.MODELS, only=None):
    """The committed model files, or those of the cells named in only."""
    folder = Path(folder)
    found = sorted(folder.glob("*.json"))
    if only is not None:
        found = [path for path in found if path.stem in only]
        missing = sorted(set(only) - {path.stem for path in found})
        if missing:
            raise ReportError(f"no model file in {folder} for {', '.join(missing)}")
    if not found:
        raise ReportError(f"no model files in {folder}; run `make` first")
    return found


def elements_of(path, data):
    """Every published well's elements, parsed, or a clear error naming the file and element."""
    wells = {}
    for well, entry in sorted(data["wells"].items()):
        if entry.get("status") != "pass":
            continue
        parsed = {}
        elements = entry.get("elements", {})
        for state in elements:
            try:
                parsed[state] = element_of(elements, state)
            except ModelError as error:
                raise ReportError(f"{path}: {well}-well, {state}: {error}") from None
        missing = [state for state in list(data["states"]) + ["mean"] if state not in parsed]
        if missing:
            raise ReportError(f"{path}: {well}-well has no element for {', '.join(missing)}")
        wells[well] = parsed
    if not wells:
        raise ReportError(f"{path}: no well model")
    return wells


def load_cell(path, build=cells.BUILD):
    data = cells.load(path)
    wells = elements_of(path, data)
    rows = measure.read_rows(Path(build) / f"{data['cell']}.csv")
    return CellData(data["cell"], list(data["states"]), wells, rows)


def listed_wells(path=PENDING):
    """Miss rows of the list of unmet figures, by cell and well."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    listed = {}
    for line in path.read_text().splitlines():
        match = re.match(r"^miss:wells:(\S+):([np])-well\s+(.*)$", line)
        if match:
            listed[(match.group(1), match.group(2))] = match.group(3)
    return listed


# Held-out error
def held_errors(cell):
    """Normalised held-out error of every published element, per class, with point labels."""
    classes = {"current": ([], []), "capacitance": ([], [])}
    for well, elements in sorted(cell.wells.items()):
        for state, element in elements.items():
            data = fit.well_data(cell.rows, well, None if state == "mean" else state,
                                 purposes=("held", "single"))
            if data.current.size == 0 or data.cap.size == 0:
                raise ReportError(f"{cell.name} {well}-well, {state}: no held-out points")
            # judge returns its ratios grouped by temperature, so the labels must be too
            if np.any(np.diff(data.current_t) < 0) or np.any(np.diff(data.cap_t) < 0):
                raise ReportError(f"{cell.name} {well}-well, {state}: held-out points are not "
                                  f"sorted by temperature")
            judged = fit.judge(element, data)
            for name, ratios, labels in (
                    ("current", judged["current_ratios"], data.current_labels),
                    ("capacitance", judged["capacitance_ratios"], data.cap_labels)):
                classes[name][0].extend(ratios)
                classes[name][1].extend(f"{well}-well, {label}" for label in labels)
    return classes


def well_worst(errors, well):
    """Worst held-out error per class of one well."""
    result = {}
    for name, (ratios, labels) in errors.items():
        own = [(ratio, label) for ratio, label in zip(ratios, labels)
               if label.startswith(f"{well}-well,")]
        result[name] = worst([ratio for ratio, _ in own], [label for _, label in own])[0]
    return result


# Figures
def cell_figures(cell, coarse=False):
    return {well: figures.well_figures(cell.rows, well, cell.states, elements, coarse)
            for well, elements in sorted(cell.wells.items())}


def halving(cell, fine):
    coarse = cell_figures(cell, coarse=True)
    moves = [figures.halving_moves(fine[well], coarse[well]) for well in fine]
    return max(move[0] for move in moves), max(move[1] for move in moves)


# Plots
def plot_cell(cell, folder):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    colours = {-40.0: "tab:blue", 25.0: "tab:green", 125.0: "tab:red"}
    for well, elements in sorted(cell.wells.items()):
        element = elements["mean"]
        data = fit.well_data(cell.rows, well, None, purposes=("fit", "held"))
        figure, (iv, cv) = plt.subplots(1, 2, figsize=(11, 4.5))
        for temp in FIT_TEMPS:
            pick = data.current_t == temp
            v, i = data.current_v[pick], data.current[pick]
            forward = i > 0
            iv.semilogy(v[forward], i[forward], "o", color=colours[temp], ms=4,
                        label=f"{temp:g} C, forward")
            iv.semilogy(v[~forward], -i[~forward], "o", mfc="none", color=colours[temp], ms=4,
                        label=f"{temp:g} C, reverse")
            line = np.linspace(0, figures.TOP, 221)
            iv.semilogy(line, np.abs(element.current(line, temp)), "-", color=colours[temp],
                        lw=1)
            pick = data.cap_t == temp
            cv.plot(data.cap_v[pick], data.cap[pick] * 1e15, "o", color=colours[temp], ms=4,
                    label=f"{temp:g} C")
            cv.plot(line, element.capacitance(line, temp) * 1e15, "-", color=colours[temp],
                    lw=1)
        iv.set(xlabel="FBB (V)", ylabel="abs(forward current) (A)",
               title=f"{cell.name} {well}-well, state mean")
        iv.legend(fontsize=7)
        cv.set(xlabel="FBB (V)", ylabel="capacitance (fF)",
               title="points measured, lines fitted")
        cv.legend(fontsize=7)
        path = folder / f"{cell.name}_{well}well.png"
        figure.tight_layout()
        figure.savefig(path, dpi=110)
        plt.close(figure)
        written.append(path)

    errors = held_errors(cell)
    figure, axes = plt.subplots(1, 2, figsize=(10, 3.8))
    for axis, (name, (ratios, _)) in zip(axes, errors.items()):
        axis.hist(np.minimum(ratios, 1.2), bins=np.append(np.array(BINS), 1.2),
                  color="tab:gray", log=True)
        axis.set(xlabel="held-out error / allowance", ylabel="points",
                 title=f"{cell.name}, {name}")
    path = folder / f"{cell.name}_histogram.png"
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)
    written.append(path)
    return written


# Markdown
def short(name):
    return name.split("__", 1)[-1]


def amps(value):
    """A current in engineering units, three significant digits."""
    if value == 0 or not np.isfinite(value):
        return f"{value:g} A"
    for scale, prefix in ((1, ""), (1e-3, "m"), (1e-6, "u"), (1e-9, "n"), (1e-12, "p"),
                          (1e-15, "f")):
        if abs(value) >= scale * 0.9995:
            return f"{value / scale:.3g} {prefix}A"
    return f"{value / 1e-18:.3g} aA"


def reference_lines(gate):
    """The reference gate beside Table 4.1 of the thesis."""
    def farads(value):
        return f"{value * 1e15:.2f} fF" if abs(value) < 1e-12 else f"{value * 1e9:.3f} nF"

    rows = (("N-well current (into VPB)", "i_vpb", amps), ("P-well current (into VNB)", "i_vnb", amps),
            ("N-well capacitance", "c_n", farads), ("P-well capacitance", "c_p", farads))
    lines = [
        "### Reference gate",
        "",
        f"The reference gate is the mean of {' and '.join(reference.CELLS)} over their "
        f"{gate.states} input states at {reference.FBB:g} V FBB on both wells and "
        f"{reference.TEMP:g} C, from the measured points. Its 1 mm2 circuit holds 1 mm2 / "
        f"{gate.area:.4f} um2 of such gates. The thesis's gate (Table 4.1) runs at 1.2 V in a "
        f"90 nm process and sky130's at 1.8 V, so the two are set beside each other and not "
        f"compared. Currents are in SPICE's terminal convention, as in the thesis.",
        "",
        "| quantity | sky130 gate | thesis gate | sky130 1 mm2 | thesis 1 mm2 |",
        "|---|---|---|---|---|",
        f"| cell area | {gate.area:.4f} um2 | {reference.THESIS_GATE['area']:g} um2 | 1 mm2 | "
        f"1 mm2 |",
    ]
    for label, key, shown in rows:
        lines.append(f"| {label} | {shown(gate.gate[key])} | {shown(reference.THESIS_GATE[key])} | "
                     f"{shown(gate.square[key])} | {shown(reference.THESIS_SQUARE[key])} |")
    lines.append("")
    return lines


def render(cells_data, results, checks, listed, plots_folder, gate):
    lines = [
        "# Well-load report",
        "",
        "This file is generated by `gatebiasnet report` (src/gatebiasnet/wells/report.py), "
        "which `make` runs, and must not be edited. Its figures come from the `make` run that "
        "wrote models/wells/plain/: the ngspice measurements of `gatebiasnet wells` in "
        "build/wells/plain/, the committed well models, and the three cross-checks, which the "
        "report command runs itself.",
        "",
        "## What the simulation represents",
        "",
        "Each cell is simulated from the kit's plain SPICE netlist at the tt corner with 1.8 V "
        "on VPWR. The FBB is applied to the netlist's bulk terminals, VPB (n-well) and VNB "
        "(p-well), by sources referenced to VPWR and VGND, and the well current is read from "
        "those sources with gmin and abstol at 1e-15. Each cell is judged on its own, so well "
        "resistance, tap placement and the coupling of neighbouring cells are left out.",
        "",
        "On silicon the NMOS body of these cells can be biased only inside a deep n-well, "
        "which isolates the p-well from the substrate. The simulation only drives the "
        "netlist's bulk terminal, so the deep n-well's own junction and capacitance are not "
        "part of any figure here.",
        "",
        "The kit's plain netlists carry no junction areas or perimeters (ad, as, pd and ps "
        "are 0), so BSIM4 (version 4.5, which the kit's bins select) gives every drain and "
        "source junction its default saturation current of 1e-14 A, whatever the device size "
        "and temperature. The plain view's "
        "forward current therefore falls as temperature rises, which is the opposite of a "
        "real junction. The measured forward current at 0.55 V (state mean) shows it:",
        "",
        "| cell | well | -40 C | 25 C | 125 C |",
        "|---|---|---|---|---|",
    ]
    for cell in cells_data:
        for well, table in results[cell.name]["figures"].items():
            top = table["mean"]["forward_top"]
            lines.append(f"| {short(cell.name)} | {well}-well | {amps(top[-40.0])} | "
                         f"{amps(top[25.0])} | {amps(top[125.0])} |")
    lines += [
        "",
        "The extracted view, which carries Magic's junction geometry and gives the physical "
        "trend, is not characterised yet, so no two-view figure is given here.",
        "",
        "## Cells",
        "",
        "The report covers every well in models/wells/plain/. A well that misses its class "
        "bound is left out of models/ and of the figures below, and stands in signoff/pending "
        "with its worst error.",
        "",
        "| cell | well | states | held-out current | held-out capacitance |",
        "|---|---|---|---|---|",
    ]
    for cell in cells_data:
        for well in sorted(cell.wells):
            entry = results[cell.name]["worst"][well]
            lines.append(f"| {short(cell.name)} | {well}-well | {len(cell.states)} and the "
                         f"mean | {entry['current']:.2f} | {entry['capacitance']:.2f} |")
    for cell_name, well in sorted(listed):
        worst_figure = re.search(r"\bworst (\d+(?:\.\d+)?)", listed[(cell_name, well)])
        shown = f"worst {worst_figure.group(1)}" if worst_figure else "no worst figure"
        lines.append(f"| {short(cell_name)} | {well}-well | left out, listed in "
                     f"signoff/pending | {shown} | |")
    lines += [
        "",
        "## Held-out error",
        "",
        "Each count is a held-out point (bias midpoints, 0 and 85 C, and each well alone) of "
        "one element, every input state and the state mean. The error is the one the signoff "
        "bench prints: the difference between model and ngspice over its allowance (5% + 1 pA "
        "for current, 5% + 0.05 fF for capacitance). At most 1 passes.",
        "",
    ]
    for cell in cells_data:
        for name, (ratios, labels) in results[cell.name]["errors"].items():
            value, where = worst(ratios, labels)
            lines += [f"### {short(cell.name)}, {name}", "",
                      f"Worst {value:.3f} at {where}, {len(ratios)} points.", "", "```"]
            lines += histogram(ratios)
            lines += ["```", ""]
    lines += [
        "## Research figures",
        "",
        f"These figures are recomputed on sky130 and set beside the values of the thesis "
        f"\"{THESIS}\" (section 4.2.2), whose reference gate runs at 1.2 V in a 90 nm "
        f"process. None of them is a pass mark. Currents are taken from the measured points, "
        f"because the fit weighs nothing below its 1 pA floor. A sign change is interpolated "
        f"between the measured points that bracket it on the 12.5 mV grid, and a current that "
        f"keeps its sign above {figures.RESOLUTION:g} A is reported as \"{figures.NO_CROSSING}\". "
        f"Growth is counted from abs(I(0 V)) or from {figures.RESOLUTION:g} A where that is "
        f"larger, marked \"(from resolution)\". Capacitance growth, C(0.55 V) / C(0) - 1, comes "
        f"from the fitted element. Halving the bias grid moves every figure by less than "
        f"{figures.HALVING_VOLTS * 1e3:g} mV or {figures.HALVING_DECADES:g} decade.",
        "The thesis's values stand beside the state mean of every well at the end of this "
        "section.",
        "",
    ]
    for cell in cells_data:
        result = results[cell.name]
        for well, table in result["figures"].items():
            lines += [f"### {short(cell.name)}, {well}-well", "",
                      "Sign-change bias (V):", "",
                      "| state | " + " | ".join(f"{t:g} C" for t in figures.TEMPS) + " |",
                      "|---|" + "---|" * len(figures.TEMPS)]
            for state, entry in table.items():
                shown = [figures.describe_crossings(entry["crossings"][t]) for t in figures.TEMPS]
                lines.append(f"| {state} | " + " | ".join(shown) + " |")
            lines += ["", "Growth, temperature span and capacitance growth:", "",
                      "| state | growth at 25 C (decades) | -40 to 125 C at 0.55 V (decades) | "
                      + " | ".join(f"C growth {t:g} C" for t in figures.CAP_TEMPS) + " |",
                      "|---|---|---|" + "---|" * len(figures.CAP_TEMPS)]
            for state, entry in table.items():
                decades, base = entry["growth"]
                marked = f"{decades:.2f}" + (" (from resolution)" if base == "resolution" else "")
                caps = " | ".join(f"{100 * entry['cap_growth'][t]:.1f}%"
                                  for t in figures.CAP_TEMPS)
                lines.append(f"| {state} | {marked} | {entry['span']:+.2f} | {caps} |")
            lines.append("")
        volts, decades = result["halving"]
        lines += [f"Halving the grid of {short(cell.name)} moves a sign change by at most "
                  f"{volts * 1e3:.2f} mV and a decade figure by at most {decades:.3f}.", ""]
    lines += ["### Against the thesis", ""]
    lines += trend_notes(cells_data, results)
    lines += reference_lines(gate)
    lines += [
        "## Cross-checks",
        "",
        "Three figures are checked against a second calculation at one point each, in the "
        "report command and in the tests.",
        "",
        "| check | point | result | second calculation | difference | limit |",
        "|---|---|---|---|---|---|",
    ]
    ac = checks["ac"]
    lines.append(f"| charge difference against AC, C = Im(Y) / (2 pi f) | {short(ac['cell'])} "
                 f"{ac['well']}-well, state {ac['state']}, {ac['temp']:g} C, {ac['fbb']:g} V | "
                 f"{ac['charge'] * 1e15:.3f} fF | {ac['ac'] * 1e15:.3f} fF | "
                 f"{100 * ac['difference']:+.2f}% | {100 * ac['limit']:g}% |")
    for hand in checks["hand"]:
        lines.append(f"| forward current against {hand['forward']} junctions x 1e-14 A x "
                     f"exp(V / (NJS V_T)), NJS {hand['njs']:g} ({hand['model']}) | "
                     f"{short(hand['cell'])} {hand['well']}-well, state {hand['state']}, "
                     f"{hand['temp']:g} C, {hand['fbb']:g} V | {amps(hand['measured'])} | "
                     f"{amps(hand['predicted'])} | {100 * hand['difference']:+.2f}% | "
                     f"{100 * hand['limit']:g}% |")
    inner = checks["internal"]
    forward = ", ".join(f"{volts:.3f}" for _, volts in sorted(inner["forward"].items()))
    lines.append(f"| internal junction sum against {inner['junctions']} junctions on floating "
                 f"stack nodes x 1e-14 A x exp(V_node / (NJS V_T)), V_node {forward} V above the "
                 f"well, NJS "
                 f"{inner['njs']:g} ({inner['model']}) | {short(inner['cell'])} "
                 f"{inner['well']}-well, state {inner['state']}, {inner['temp']:g} C, "
                 f"{inner['fbb']:g} V | {amps(inner['measured'])} | {amps(inner['predicted'])} | "
                 f"{100 * inner['difference']:+.2f}% | {100 * inner['limit']:g}% |")
    lines += [
        "",
        "## Plots",
        "",
        f"`gatebiasnet report` writes these plots under {plots_folder}/ (not committed): the "
        "I-V curve of each well (log magnitude, filled where the current is forward and open "
        "where it is reverse) and its C-V curve at -40, 25 and 125 C, with the measured points "
        "and the state mean of the fitted elements, and the held-out error histograms of each "
        "cell.",
        "",
        "| file | contents |",
        "|---|---|",
    ]
    for cell in cells_data:
        for well in sorted(cell.wells):
            lines.append(f"| {cell.name}_{well}well.png | I-V and C-V, {well}-well |")
        lines.append(f"| {cell.name}_histogram.png | held-out error, both classes |")
    return "\n".join(lines) + "\n"


def trend_notes(cells_data, results):
    """The state mean of every well beside the thesis, and the sense of each trend."""
    lines = ["| well (state mean) | sign change at 25 C (V) | sign change, -40 to 125 C | "
             "growth at 25 C | -40 to 125 C at 0.55 V | C growth at 25 C |",
             "|---|---|---|---|---|---|",
             "| thesis, reference gate | about 0.1 V | lower when hotter | 6 decades | "
             "+7 decades | up to about 60% |"]
    for cell in cells_data:
        for well, table in results[cell.name]["figures"].items():
            mean = table["mean"]
            cold = mean["crossings"][-40.0]
            hot = mean["crossings"][125.0]
            if len(cold) == 1 and len(hot) == 1:
                sense = "up" if hot[0] > cold[0] else "down"
                moves = f"{cold[0]:.3f} to {hot[0]:.3f} V ({sense})"
            else:
                moves = (f"{figures.describe_crossings(cold)} to "
                         f"{figures.describe_crossings(hot)}")
            at_25 = figures.describe_crossings(mean["crossings"][25.0])
            lines.append(f"| {short(cell.name)} {well}-well | {at_25} | {moves} | "
                         f"{mean['growth'][0]:.2f} decades | {mean['span']:+.2f} decades | "
                         f"{100 * mean['cap_growth'][25.0]:.1f}% |")
    lines += [
        "",
        "A sign change marked (up) moves up with temperature, the opposite of the thesis. A "
        "negative span means that the current at 0.55 V falls from -40 to 125 C, where the "
        "thesis reports a rise. Both follow from the fixed 1e-14 A junction current of the "
        "plain view, under which the forward current falls as temperature rises.",
        "",
    ]
    return lines


def build(models=cells.MODELS, build_folder=cells.BUILD, only=None):
    """Every figure of the report, for every model file or the cells named in only."""
    cells_data = [load_cell(path, build_folder) for path in model_files(models, only)]
    results = {}
    for cell in cells_data:
        try:
            table = cell_figures(cell)
            moves = halving(cell, table)
        except figures.FigureError as error:
            raise ReportError(f"{cell.name}: {error}") from None
        if moves[0] >= figures.HALVING_VOLTS or moves[1] >= figures.HALVING_DECADES:
            raise ReportError(f"{cell.name}: halving the grid moves a figure by "
                              f"{moves[0] * 1e3:.2f} mV or {moves[1]:.3f} decades")
        errors = held_errors(cell)
        worst_of = {well: well_worst(errors, well) for well in cell.wells}
        results[cell.name] = {"figures": table, "halving": moves, "errors": errors,
                              "worst": worst_of}
    return cells_data, results


def write(path, text):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


# Committed report against a rebuilt one
def line_cell(line, names):
    """The cell a heading or table row belongs to, by its first words, or None."""
    if line.startswith("#"):
        first = line.lstrip("#").strip().split(",")[0]
    elif line.startswith("|"):
        first = line.strip("|").split("|")[0].strip()
    else:
        return None
    first = short(first)
    for name in names:
        if first == name or first.startswith(f"{name} ") or first.startswith(f"{name}_"):
            return name
    return None


def project(text, keep, names=cells.CELLS):
    """The report without the headings, blocks and table rows of the cells not in keep."""
    unknown = sorted(set(keep) - set(names))
    if unknown:
        raise ReportError(f"no such cell in scope: {', '.join(unknown)}")
    kept = []
    block = None
    for line in text.splitlines():
        owner = line_cell(line, names)
        if line.startswith("#"):
            block = owner
        if (owner or block) in keep or (owner or block) is None:
            kept.append(line)
    return "\n".join(kept) + "\n"


def skeleton(line):
    """The words of a line with its numbers and its histogram bar taken out."""
    return NUMBER.sub("#", re.sub(r" #+$", "", line.rstrip()))


def numbers_close(old, new):
    unit = 10.0 ** -len(old.group(1)) if old.group(1) and "e" not in old.group(0) else 1.0
    first, second = float(old.group(0)), float(new.group(0))
    return abs(first - second) <= max(AGAINST_DIGITS * unit, AGAINST_REL * abs(first))


def compare_text(committed, rebuilt):
    """Lines where a rebuilt report differs from the committed one beyond the tolerance."""
    old_lines = committed.splitlines()
    new_lines = rebuilt.splitlines()
    if len(old_lines) != len(new_lines):
        return [f"the committed report has {len(old_lines)} lines, the rebuilt one "
                f"{len(new_lines)}"]
    problems = []
    for number, (old, new) in enumerate(zip(old_lines, new_lines), 1):
        if skeleton(old) != skeleton(new):
            problems.append(f"line {number}: text differs: {old!r} against {new!r}")
            continue
        stripped_old = re.sub(r" #+$", "", old.rstrip())
        stripped_new = re.sub(r" #+$", "", new.rstrip())
        for first, second in zip(NUMBER.finditer(stripped_old), NUMBER.finditer(stripped_new)):
            if not numbers_close(first, second):
                problems.append(f"line {number}: {first.group(0)} became {second.group(0)}")
    return problems
