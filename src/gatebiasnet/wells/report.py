# Well-load report
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from gatebiasnet.wells import cells, crosscheck, figures, fit, measure, reference
from gatebiasnet.wells.model import ModelError, element_of, worst

BINS = (0.0, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0)
DOC = cells.ROOT / "doc" / "wells_report.md"
PLOTS = cells.ROOT / "build" / "reports"
PENDING = cells.ROOT / "signoff" / "pending"
FIT_TEMPS = measure.FIT_TEMPS

THESIS = "Body bias aware digital design"

# held-out classes and their titles; the capacitance class holds the charge differences and
# C(f) up to the top of the judged band, and the sweep class repeats its C(f) part alone
CLASSES = {"current": "current", "capacitance": "capacitance", "sweep": "C(f) alone"}

COLOURS = {-40.0: "tab:blue", 25.0: "tab:green", 125.0: "tab:red"}

# the internal nodes' charge step, C(1 Hz) - C(1 GHz), and poles at this bias and temperature
NODE_FBB = figures.TOP
NODE_TEMP = 25.0
STEP_FREQUENCIES = (1.0, 1e9)

# buf_8 n-well roll-off above the judged band, read from its sweep rows
ROLLOFF = {"cell": "buf_8", "well": "n", "state": "0", "temp": 25.0}
ROLLOFF_FREQUENCIES = (1e3, 1e10)

COUNTS = ("No", "One", "Two", "Three", "Four", "Five", "Six", "Seven", "Eight", "Nine", "Ten")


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


def sample_with_models(names, models=cells.MODELS, pending=PENDING):
    """The sample cells that have a model file. A cell without one must have both wells
    listed as misses, so that its absence is the fit's verdict and not a lost file."""
    listed = listed_wells(pending)
    kept = []
    for name in names:
        if (Path(models) / f"{name}.json").is_file():
            kept.append(name)
        elif not all((name, well) in listed for well in ("n", "p")):
            raise ReportError(f"no model file in {models} for {name}, and its wells are not "
                              f"both listed in {pending}")
    if not kept:
        raise ReportError(f"no sample cell has a model file in {models}")
    return kept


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
    classes = {name: ([], []) for name in CLASSES}
    for well, elements in sorted(cell.wells.items()):
        for state, element in elements.items():
            data = fit.well_data(cell.rows, well, None if state == "mean" else state,
                                 purposes=("held", "single"))
            if data.current.size == 0 or data.cap.size == 0 or data.sweep.size == 0:
                raise ReportError(f"{cell.name} {well}-well, {state}: no held-out points")

            # judge returns its current ratios grouped by temperature without labels, so the
            # labels must already be in that order
            if np.any(np.diff(data.current_t) < 0):
                raise ReportError(f"{cell.name} {well}-well, {state}: held-out points are not "
                                  f"sorted by temperature")
            judged = fit.judge(element, data)
            ratios = list(judged["capacitance_ratios"])
            labels = judged["capacitance_labels"]
            charges = data.cap.size
            for name, part, names in (
                    ("current", list(judged["current_ratios"]), data.current_labels),
                    ("capacitance", ratios, labels),
                    ("sweep", ratios[charges:], labels[charges:])):
                classes[name][0].extend(part)
                classes[name][1].extend(f"{well}-well, {label}" for label in names)
    return classes


def own_points(ratios, labels, well):
    return [(ratio, label) for ratio, label in zip(ratios, labels)
            if label.startswith(f"{well}-well,")]


def well_worst(errors, well):
    """Worst held-out error per class of one well."""
    result = {}
    for name, (ratios, labels) in errors.items():
        own = own_points(ratios, labels, well)
        result[name] = worst([ratio for ratio, _ in own], [label for _, label in own])[0]
    return result


def charge_worst(errors, well):
    """Worst held-out charge difference of one well: the capacitance class less its C(f) part."""
    swept = set(errors["sweep"][1])
    own = [(ratio, label) for ratio, label in own_points(*errors["capacitance"], well)
           if label not in swept]
    return worst([ratio for ratio, _ in own], [label for _, label in own])[0]


# Internal nodes
def charge_step(element, fbb=NODE_FBB, temp=NODE_TEMP):
    """C(1 Hz) - C(1 GHz) of an element, the part of its capacitance that lags at speed."""
    low, high = element.capacitance_at(fbb, temp, np.array(STEP_FREQUENCIES))
    return float(low - high)


def node_states(cell, well):
    """The states of a well whose element has internal nodes."""
    return [state for state in cell.states if cell.wells[well][state].nodes is not None]


def largest_step(cell, well):
    """The state whose internal nodes hold the largest charge step in absolute value, or None
    where no state has internal nodes."""
    found = node_states(cell, well)
    if not found:
        return None
    steps = {state: abs(charge_step(cell.wells[well][state])) for state in found}
    return max(found, key=lambda state: steps[state])


def poles(element, fbb=NODE_FBB, temp=NODE_TEMP):
    """Pole frequencies of an element's node block, rising."""
    try:
        linear = element.nodes.linearised(np.array([fbb]), temp)
        return [float(value) for value in crosscheck.pole_frequencies(element.nodes, linear)]
    except (ModelError, crosscheck.CrossCheckError) as error:
        raise ReportError(f"poles at {fbb:g} V and {temp:g} C: {error}") from None


def state_worst(errors, well, state):
    """Worst held-out charge difference and C(f) of one state's element."""
    prefix = f"{well}-well, state {state}, "
    swept = set(errors["sweep"][1])
    charge = [(ratio, label) for ratio, label in zip(*errors["capacitance"])
              if label.startswith(prefix) and label not in swept]
    sweep = [(ratio, label) for ratio, label in zip(*errors["sweep"]) if label.startswith(prefix)]
    return {name: worst([ratio for ratio, _ in pairs], [label for _, label in pairs])[0]
            for name, pairs in (("charge", charge), ("sweep", sweep))}


def node_summary(cell, errors):
    """Per well, the states with internal nodes and the one with the largest charge step."""
    summary = {}
    for well in sorted(cell.wells):
        state = largest_step(cell, well)
        entry = {"states": len(node_states(cell, well)), "state": state}
        if state is not None:
            element = cell.wells[well][state]
            try:
                entry["poles"] = poles(element)
            except ReportError as error:
                raise ReportError(f"{cell.name} {well}-well, state {state}: {error}") from None
            entry.update(step=charge_step(element), **state_worst(errors, well, state))
        summary[well] = entry
    return summary


def measured_sweep(rows, well, state, temp, fbb=figures.TOP, purpose="fit"):
    """Measured C(f) at one bias on both wells, every frequency (state None: the mean)."""
    found = {}
    for row in rows:
        if (row["kind"] == "sweep" and row["well"] == well and row["purpose"] == purpose
                and row["temp"] == temp and abs(row["fbb_n"] - fbb) < 1e-9
                and abs(row["fbb_p"] - fbb) < 1e-9
                and (state is None or row["state"] == state)):
            found.setdefault(float(f"{row['frequency']:.6g}"), []).append(row["c"])
    frequencies = np.array(sorted(found))
    return frequencies, np.array([np.mean(found[frequency]) for frequency in frequencies])


def rolloff(cells_data, case=ROLLOFF):
    """C(f) of the roll-off case at each of ROLLOFF_FREQUENCIES, or None if its cell is not
    reported."""
    cell = next((cell for cell in cells_data if short(cell.name) == case["cell"]), None)
    if cell is None:
        return None
    frequencies, values = measured_sweep(cell.rows, case["well"], case["state"], case["temp"])
    found = {}
    for target in ROLLOFF_FREQUENCIES:
        hit = np.flatnonzero(np.abs(frequencies / target - 1) < 1e-3)
        if hit.size != 1:
            raise ReportError(f"{cell.name} {case['well']}-well, state {case['state']}: no "
                              f"sweep row at {hertz(target)}, {figures.TOP:g} V and "
                              f"{case['temp']:g} C")
        found[target] = float(values[hit[0]])
    return found


# Figures
def cell_figures(cell, coarse=False):
    # The figures read DC points only, so the sweep rows are left out, because well_data
    # would otherwise average every C(f) point again on each of its many calls.
    points = [row for row in cell.rows if row["kind"] != "sweep"]
    return {well: figures.well_figures(points, well, cell.states, elements, coarse)
            for well, elements in sorted(cell.wells.items())}


def halving(cell, fine):
    coarse = cell_figures(cell, coarse=True)
    moves = [figures.halving_moves(fine[well], coarse[well]) for well in fine]
    return max(move[0] for move in moves), max(move[1] for move in moves)


# Plots
def plot_cell(cell, folder, errors=None):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    points = [row for row in cell.rows if row["kind"] != "sweep"]
    for well, elements in sorted(cell.wells.items()):
        element = elements["mean"]
        data = fit.well_data(points, well, None, purposes=("fit", "held"))
        figure, (iv, cv) = plt.subplots(1, 2, figsize=(11, 4.5))
        for temp in FIT_TEMPS:
            pick = data.current_t == temp
            v, i = data.current_v[pick], data.current[pick]
            forward = i > 0
            iv.semilogy(v[forward], i[forward], "o", color=COLOURS[temp], ms=4,
                        label=f"{temp:g} C, forward")
            iv.semilogy(v[~forward], -i[~forward], "o", mfc="none", color=COLOURS[temp], ms=4,
                        label=f"{temp:g} C, reverse")
            line = np.linspace(0, figures.TOP, 221)
            iv.semilogy(line, np.abs(element.current(line, temp)), "-", color=COLOURS[temp],
                        lw=1)
            pick = data.cap_t == temp
            cv.plot(data.cap_v[pick], data.cap[pick] * 1e15, "o", color=COLOURS[temp], ms=4,
                    label=f"{temp:g} C")
            cv.plot(line, element.capacitance(line, temp) * 1e15, "-", color=COLOURS[temp],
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
        written.append(plot_sweep(plt, cell, well, folder))

    if errors is None:
        errors = held_errors(cell)
    figure, axes = plt.subplots(1, len(errors), figsize=(5 * len(errors), 3.8))
    for axis, (name, (ratios, _)) in zip(axes, errors.items()):
        axis.hist(np.minimum(ratios, 1.2), bins=np.append(np.array(BINS), 1.2),
                  color="tab:gray", log=True)
        axis.set(xlabel="held-out error / allowance", ylabel="points",
                 title=f"{cell.name}, {CLASSES[name]}")
    path = folder / f"{cell.name}_histogram.png"
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)
    written.append(path)
    return written


def plot_sweep(plt, cell, well, folder):
    """C(f) at 0.55 V of the state with the largest charge step, measured and fitted."""
    state = largest_step(cell, well) or "mean"
    element = cell.wells[well][state]
    line = np.logspace(*measure.SWEEP_DECADES, 201)
    figure, axis = plt.subplots(figsize=(8, 5))
    for temp in FIT_TEMPS:
        colour = COLOURS[temp]
        frequencies, values = measured_sweep(cell.rows, well, None if state == "mean" else state,
                                             temp)
        if frequencies.size == 0:
            raise ReportError(f"{cell.name} {well}-well, {state}: no measured C(f) at "
                              f"{figures.TOP:g} V and {temp:g} C")
        axis.semilogx(frequencies, values * 1e15, "o", color=colour, ms=3.5,
                      label=f"{temp:g} C")
        axis.semilogx(line, element.capacitance_at(figures.TOP, temp, line) * 1e15, "-",
                      color=colour, lw=1)
        axis.axhline(float(element.capacitance(figures.TOP, temp)) * 1e15, color=colour,
                     ls="--", lw=0.8)
        if element.nodes is not None:
            for pole in poles(element, figures.TOP, temp):
                axis.axvline(pole, color=colour, ls="-.", lw=0.8)
    axis.axvline(measure.JUDGED_MAX, color="black", lw=1.2,
                 label=f"{hertz(measure.JUDGED_MAX)}, top of the judged band")

    # legend entries for the line styles shared by every temperature
    axis.plot([], [], "-", color="gray", lw=1, label="fitted capacitance_at")
    axis.plot([], [], "--", color="gray", lw=0.8, label="fast parts, without internal nodes")
    if element.nodes is not None:
        axis.plot([], [], "-.", color="gray", lw=0.8, label="poles of the internal nodes")
    shown = "state mean" if state == "mean" else f"state {state}"
    axis.set(xlabel="frequency (Hz)", ylabel="C(f) = Im(Y) / (2 pi f) (fF)",
             title=f"{cell.name} {well}-well, {shown}, {figures.TOP:g} V FBB on both wells")
    axis.legend(fontsize=7)
    path = folder / f"{cell.name}_{well}well_cf.png"
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)
    return path


# Markdown
def short(name):
    return name.split("__", 1)[-1]


def hertz(value):
    """A frequency in engineering units, three significant digits."""
    for scale, prefix in ((1e9, "G"), (1e6, "M"), (1e3, "k")):
        if value >= scale * 0.9995:
            return f"{value / scale:.3g} {prefix}Hz"
    return f"{value:.3g} Hz"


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
        "build/wells/plain/, the committed well models, and the cross-checks, which the "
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
        f"The capacitance class holds the charge differences and the AC sweep, C(f) = Im(Y) / "
        f"(2 pi f), at the held-out frequencies up to {hertz(measure.JUDGED_MAX)} (the "
        f"geometric midpoints of the fit's five points per decade). The C(f) histogram repeats "
        f"the sweep part of that class alone.",
        "",
    ]
    for cell in cells_data:
        for name, (ratios, labels) in results[cell.name]["errors"].items():
            value, where = worst(ratios, labels)
            lines += [f"### {short(cell.name)}, {CLASSES[name]}", "",
                      f"Worst {value:.3f} at {where}, {len(ratios)} points.", "", "```"]
            lines += histogram(ratios)
            lines += ["```", ""]
    lines += node_lines(cells_data, results)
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
        f"from the fitted element's fast capacitance, which a 2 ns charge difference sees. "
        f"Halving the bias grid moves every figure by less than "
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
    rows = check_rows(checks)
    count = COUNTS[len(rows)] if len(rows) < len(COUNTS) else str(len(rows))
    lines += [
        "## Cross-checks",
        "",
        f"{count} figures are checked against a second calculation at one point each, in the "
        f"report command and in the tests.",
        "",
        "| check | point | result | second calculation | difference | limit |",
        "|---|---|---|---|---|---|",
    ]
    lines += rows
    lines += [
        "",
        "## Plots",
        "",
        f"`gatebiasnet report` writes these plots under {plots_folder}/ (not committed): the "
        "I-V curve of each well (log magnitude, filled where the current is forward and open "
        "where it is reverse) and its C-V curve at -40, 25 and 125 C, with the measured points "
        "and the state mean of the fitted elements, the C(f) curve of each well, and the "
        "held-out error histograms of each cell. The C(f) plot shows the state of the Internal "
        "nodes table (the state mean where the well has no internal nodes) at 0.55 V on both "
        "wells and -40, 25 and 125 C: the measured sweep up to 10 GHz, the fitted element's "
        "C(f), the capacitance of its fast parts as dashed lines, the poles of its internal "
        "nodes, and the top of the judged band at 1 GHz.",
        "",
        "| file | contents |",
        "|---|---|",
    ]
    for cell in cells_data:
        for well in sorted(cell.wells):
            lines.append(f"| {cell.name}_{well}well.png | I-V and C-V, {well}-well |")
        for well in sorted(cell.wells):
            state = results[cell.name]["nodes"][well]["state"]
            shown = "state mean" if state is None else f"state {state}"
            lines.append(f"| {cell.name}_{well}well_cf.png | C(f), {well}-well, {shown} |")
        lines.append(f"| {cell.name}_histogram.png | held-out error: current, capacitance and "
                     f"C(f) alone |")
    return "\n".join(lines) + "\n"


def node_lines(cells_data, results):
    """The Internal nodes section: each well's largest charge step and the judged band."""
    lines = [
        "## Internal nodes",
        "",
        "In some input states a stack node is left floating or weakly driven, and its charge "
        "follows the well only through subthreshold channels, its junctions and GIDL. The "
        "fitted element holds these nodes as a node block: each node with the device law's "
        "junction, the fitted channels to its neighbours and rails, and its linear "
        "capacitances. A charge difference over 2 ns ramps sees little of their charge. An AC "
        "sweep sees all of it well below the block's poles and none of it well above.",
        "",
        f"The table gives, for each well, the number of states with internal nodes and the "
        f"state whose nodes hold the largest charge step C({hertz(STEP_FREQUENCIES[0])}) - "
        f"C({hertz(STEP_FREQUENCIES[1])}) of its element, in absolute value, at "
        f"{NODE_FBB:g} V and {NODE_TEMP:g} C, with the block's poles at that point. The "
        f"held-out columns are the worst of that state's element, for the charge differences "
        f"and for C(f) separately.",
        "",
        f"| cell | well | states with internal nodes | largest step | "
        f"C({hertz(STEP_FREQUENCIES[0])}) - C({hertz(STEP_FREQUENCIES[1])}) | poles | "
        f"held-out charge difference | held-out C(f) |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for cell in cells_data:
        for well, entry in results[cell.name]["nodes"].items():
            if entry["state"] is None:
                lines.append(f"| {short(cell.name)} | {well}-well | {entry['states']} | none | "
                             f"| | | |")
                continue
            shown = ", ".join(hertz(pole) for pole in entry["poles"])
            lines.append(f"| {short(cell.name)} | {well}-well | {entry['states']} | "
                         f"{entry['state']} | {entry['step'] * 1e15:.3f} fF | {shown} | "
                         f"{entry['charge']:.2f} | {entry['sweep']:.2f} |")

    case = ROLLOFF
    band = (f"C(f) is judged up to {hertz(measure.JUDGED_MAX)}, the top of the judged band. "
            f"Above it, C(f) is measured up to 10 GHz and shown in the plots, and it is not "
            f"judged.")
    values = rolloff(cells_data, case)
    if values is None:
        band += (f" {case['cell']} is not among the cells of this report, so its roll-off above "
                 f"the band is not shown.")
    else:
        low, high = (values[frequency] for frequency in ROLLOFF_FREQUENCIES)
        band += (f" The {case['well']}-well of {case['cell']} shows the roll-off. Its sweep rows "
                 f"from the `gatebiasnet wells` run in build/wells/plain/ (state {case['state']}, "
                 f"{figures.TOP:g} V on both wells, {case['temp']:g} C, fit points) give "
                 f"{low * 1e15:.2f} fF at {hertz(ROLLOFF_FREQUENCIES[0])} and {high * 1e15:.2f} "
                 f"fF at {hertz(ROLLOFF_FREQUENCIES[1])}.")
    lines += ["", band]
    lines.append("")
    return lines


def check_rows(checks):
    """One Cross-checks row per figure checked."""
    rows = []
    ac = checks["ac"]
    rows.append(f"| charge difference against AC, C = Im(Y) / (2 pi f) | {short(ac['cell'])} "
                f"{ac['well']}-well, state {ac['state']}, {ac['temp']:g} C, {ac['fbb']:g} V | "
                f"{ac['charge'] * 1e15:.3f} fF | {ac['ac'] * 1e15:.3f} fF | "
                f"{100 * ac['difference']:+.2f}% | {100 * ac['limit']:g}% |")
    for hand in checks["hand"]:
        rows.append(f"| forward current against {hand['forward']} junctions x 1e-14 A x "
                    f"exp(V / (NJS V_T)), NJS {hand['njs']:g} ({hand['model']}) | "
                    f"{short(hand['cell'])} {hand['well']}-well, state {hand['state']}, "
                    f"{hand['temp']:g} C, {hand['fbb']:g} V | {amps(hand['measured'])} | "
                    f"{amps(hand['predicted'])} | {100 * hand['difference']:+.2f}% | "
                    f"{100 * hand['limit']:g}% |")
    inner = checks["internal"]
    forward = ", ".join(f"{volts:.3f}" for _, volts in sorted(inner["forward"].items()))
    rows.append(f"| internal junction sum against {inner['junctions']} junctions on floating "
                f"stack nodes x 1e-14 A x exp(V_node / (NJS V_T)), V_node {forward} V above the "
                f"well, NJS "
                f"{inner['njs']:g} ({inner['model']}) | {short(inner['cell'])} "
                f"{inner['well']}-well, state {inner['state']}, {inner['temp']:g} C, "
                f"{inner['fbb']:g} V | {amps(inner['measured'])} | {amps(inner['predicted'])} | "
                f"{100 * inner['difference']:+.2f}% | {100 * inner['limit']:g}% |")
    slow = checks["slow_circuit"]
    rows.append(f"| charge difference over {slow['ramp'] * 1e6:g} us ramps against AC at "
                f"{hertz(slow['frequency'])}, where the weakly driven stack node keeps up | "
                f"{short(slow['cell'])} {slow['well']}-well, state {slow['state']}, "
                f"{slow['temp']:g} C, {slow['fbb']:g} V | {slow['charge'] * 1e15:.3f} fF | "
                f"{slow['ac'] * 1e15:.3f} fF | {100 * slow['difference']:+.2f}% | "
                f"{100 * slow['limit']:g}% |")
    block = checks["element"]
    shown = ", ".join(hertz(point["frequency"]) for point in block["points"])
    rows.append(f"| node block of build/wells/plain/, C = Im(Y) / (2 pi f) of the model against "
                f"ngspice AC of the block written out as diodes, EKV and GIDL B sources and "
                f"capacitors, at its poles ({shown}), worst shown. DC levels within "
                f"{abs(block['dc_difference']) * 1e6:.1f} uV (limit {block['dc_limit'] * 1e3:g} "
                f"mV) | {short(block['cell'])} {block['well']}-well, state {block['state']}, "
                f"{block['temp']:g} C, {block['fbb']:g} V, {hertz(block['frequency'])} | "
                f"{block['model'] * 1e15:.3f} fF | {block['ngspice'] * 1e15:.3f} fF | "
                f"{100 * block['difference']:+.2f}% | {100 * block['limit']:g}% |")
    pole = checks["pole"]
    rows.append(f"| frequency where the element's C(f) is halfway through its step, against "
                f"the pole of its one internal node by hand, G / (2 pi C) from the junction law, "
                f"channel and GIDL derivatives over junction, ground and well capacitance | "
                f"{short(pole['cell'])} {pole['well']}-well, state {pole['state']}, "
                f"{pole['temp']:g} C, {pole['fbb']:g} V | {hertz(pole['halfway'])} | "
                f"{hertz(pole['hand'])} | {100 * pole['difference']:+.2f}% | "
                f"{100 * pole['limit']:g}% |")
    return rows


def trend_notes(cells_data, results):
    """The state mean of every well beside the thesis, and the sense of each trend."""
    lines = ["| well (state mean) | sign change at 25 C (V) | sign change, -40 to 125 C | "
             "growth at 25 C | -40 to 125 C at 0.55 V | C growth at 25 C, fast |",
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
                         f"{100 * mean['cap_growth'][NODE_TEMP]:.1f}% |")
    lines += [
        "",
        "A sign change marked (up) moves up with temperature, the opposite of the thesis. A "
        "negative span means that the current at 0.55 V falls from -40 to 125 C, where the "
        "thesis reports a rise. Both follow from the fixed 1e-14 A junction current of the "
        "plain view, under which the forward current falls as temperature rises.",
        "",
        "The capacitance growth is that of the element's fast parts, without its internal "
        "nodes.",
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
                              "worst": worst_of, "nodes": node_summary(cell, errors)}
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
