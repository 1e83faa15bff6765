# gatebiasnet

gatebiasnet treats a forward-body-bias (FBB) island as an interconnect problem. The bias generator drives the n-well and p-well nets, and every cell on the island loads them with a junction whose current changes sign at low bias and grows exponentially with FBB, and whose capacitance grows with FBB. The project measures those loads for sky130_fd_sc_hd cells in ngspice and fits each well with a SPICE junction element, so that an island can later be solved as an RC tree with nonlinear loads.

This release covers the well-load models of sky130_fd_sc_hd__buf_8 and sky130_fd_sc_hd__nor3_4 on the kit's plain netlists and the well-load report, `doc/wells_report.md`. Everything else of the specification is listed in `signoff/pending`.

## Setting up

You need Python 3.11 or newer with its venv module, GNU make, ngspice 45 on PATH, the sky130A kit under `$PDK_ROOT`, and the installed `signoff` command. The project's sign-off is `signoff`, and only a run whose last line is `SIGNOFF PASS` is signed off.

```
make          # characterise, fit and write models/ and doc/wells_report.md for the cells in scope
make check    # characterise and fit again, compare with models/ and the report, then the tests, the sign-off run and the check of signoff/pending
```

`make` creates a venv in `.venv` and installs the Python packages that the code imports from PyPI: numpy, scipy, lmfit, liberty-parser, matplotlib and pytest. Each is served under its own name, so no substitute is used, and each is pinned to one version in `pyproject.toml`, so that a rebuild on another host fits with the same code. networkx (island trees) is also served under its own name and is added to `pyproject.toml` with the part that imports it. `.ci/run` installs the system packages it needs and calls `make check`.

The `gatebiasnet` command has one subcommand per step.

| command | reads | writes |
|---|---|---|
| `gatebiasnet wells [CELL ...]` | the kit | `build/wells/plain/CELL.csv` (measured points) and `CELL.json` (every fitted well) |
| `gatebiasnet fit [CELL ...] [--build DIR]` | `build/wells/plain/CELL.csv` | `DIR/CELL.json`, a fit without new ngspice runs |
| `gatebiasnet publish [CELL ...]` | `build/wells/plain/CELL.json` | `models/wells/plain/CELL.json`, the wells that pass |
| `gatebiasnet compare [CELL ...] [--build DIR]` | `DIR/CELL.json`, `models/wells/plain/CELL.json` | nothing; fails where a rebuilt model moved |
| `gatebiasnet report [--out FILE] [--plots DIR] [--against FILE]` | `models/wells/plain/`, `build/wells/plain/CELL.csv`, the kit | `doc/wells_report.md` and its plots in `build/reports/`; with `--against`, fails where a committed report differs |
| `gatebiasnet pending --models` | `signoff/pending`, `build/wells/plain/` | nothing; fails where the list and the build disagree |

## The well-load models

Each cell is placed in a testbench with its own sources on VPWR, VGND, VPB, VNB and on every input. Each well source holds that well's FBB, so the n-well sits at VPWR minus its FBB and the p-well at VGND plus its FBB. The pin currents are recorded in SPICE's terminal convention (positive into the cell), and the model works with each well's forward current, which is the negative VPB current and the positive VNB current.

| quantity | fit points | held-out points |
|---|---|---|
| FBB, current | 0 to 0.55 V in 25 mV steps | the 12.5 mV midpoints |
| FBB, capacitance | 0 to 0.55 V in 50 mV steps | the 25 mV midpoints |
| temperature | -40, 25 and 125 C | 0 and 85 C at every bias |
| single well | none | each well alone at 0.25 and 0.55 V, the other at 0 V |
| input state | every vector | every vector |

Decks set `gmin=1e-15`, `abstol=1e-15` and `reltol=1e-5`, because ngspice's default gmin puts about 1.8 pA on every reverse-biased junction. The capacitance is taken by charge difference. The well is ramped up and down by 10 mV across the same 4 ns window, and C = (Q_up - Q_down) / (2 dV), so that the conduction charge cancels. At 0 V the window runs from 0 to 10 mV rather than from -5 to +5 mV, because the kit's body charge steps at zero bias (on the buf_8 n-well at 25 C, 9.44 fF just below and 8.15 fF just above) and a centred window would average the two sides. One ngspice session per cell and temperature loads the models once and loops over states and points. Sessions run in a pool of `nproc` workers, single-threaded, each in its own folder under `build/wells/plain/runs/`.

Each well and input state gets one element, and a state-averaged element is fitted for island work. The element is built from ngspice's own parts between the well node and its rail:

| part | parameters | role |
|---|---|---|
| main diode | IS, N, RS, EG, XTI, TT | the forward conduction and its series resistance |
| second diode | IS2, N2, RS2, EG2, XTI2, CJO, VJ, M, FC, CTA, TPB | the depletion charge behind its own resistance |
| capacitor | C0, TC0 | the bias-free capacitance |
| leakage | IR, EA, VR | I_r = IR (1 - V / VR), opposite to the forward current |

IS and IS2 follow SPICE's diode law with TNOM at 25 C. CJO and VJ follow the linear law (tlevc=1), C0 a linear coefficient and IR an Arrhenius law. The terminal capacitance is TT g1 / (1 + RS g1)^2 + Cj(Vj2) / (1 + RS2 g2)^2 + C0, where g1 and g2 are the two junction conductances. The second diode lets the well capacitance roll off where the conduction grows, which the plain view shows at -40 C and 0 C above 0.45 V, without forcing the RS that the current needs. On the plain view EG and EA are fitting parameters and may be negative, because the junction current falls with temperature.

### Fit

Current and terminal capacitance are fitted together by least squares, with every residual scaled by its class bound, so the fit minimises the quantity that the acceptance check measures. Every stage takes steps scaled by the Jacobian and ends when its tolerance (1e-10, relative) is met. A stage that reaches 100000 evaluations first is unsettled, never a result. The fit is built so that its optimum is unique.

- The grading coefficient M is held at 0.98. Left free, it ran to its upper bound in every element, where M and VJ trade along a valley towards an exponential law.
- Weak anchors hold the parameters that trade against each other along valleys (CJO against C0 and their temperature coefficients, RS2 against IS2, FC, TT and the second diode's own temperature law). A parameter one anchor scale away costs as much as a point 0.03 of its allowance off.
- The capacitance parameters start from three points, each start is carried through the joint stage, and the lowest cost is kept.

The fit tries the second diode in three roles, simplest first: tied to the main diode's N, EG and XTI, with its own law, and as a conduction path of its own. It takes the first role whose worst normalised error on the fit points is 0.8 or less, because the freer roles follow the three fit temperatures but stray between them. A score within 0.01 of 0.8, or two lowest scores within 0.01 of each other, would be decided the other way on a host whose numeric kernels differ, so the element is left unsettled. A freer role whose fit does not meet its tolerance is dropped, and the tied role must settle. `build/wells/plain/CELL.json` records the role, the scores and the dropped roles of every element.

| class | bound at every held-out point |
|---|---|
| well current | 5% of abs(I) + 1 pA |
| well capacitance | 5% of C + 0.05 fF |

A well passes only when every state's element and the state mean settle and hold 0.95 of the bound at every held-out point, so that a rebuild on another host cannot carry it past 1. A well that misses is left out of `models/wells/plain/` and stands in `signoff/pending` with its worst error, which `gatebiasnet pending --models` accepts within 5% of the measured one. `build/wells/plain/CELL.json` holds every fitted well with its fit and held-out errors, and `models/wells/plain/CELL.json` is the committed copy of the wells that pass, written by `gatebiasnet publish`.

### Rebuilds on another host

numpy's vector kernels and OpenBLAS's kernels differ between processors, so a rebuild does not give the same parameter digits. It must give the same model. `make check` rebuilds every cell in scope and `gatebiasnet compare` evaluates the rebuilt and the committed element of every well and state at every fit and held-out point. It fails when a current or capacitance moved by more than 0.05 of its allowance, or when a well passes in one and not in the other, and it names the cell, well, state and point. `tests/test_fit_kernels.py` fits both wells of buf_8 in state 0 under the default kernels and under numpy's baseline kernels with OpenBLAS on its Sandybridge core and four threads, and holds the two within 0.01 of the allowance.

## Results

The figures below are the held-out worst errors, as a fraction of the allowance, printed by `make` (`gatebiasnet wells`) in the run that wrote the committed `models/wells/plain/`. `signoff run signoff/wells.toml` re-simulated the same points at each corner and printed the same worst values for the cells' passing wells.

| cell | well | current | capacitance | status |
|---|---|---|---|---|
| buf_8 | n-well | 0.08 | 0.41 | in models/ |
| buf_8 | p-well | 0.11 | 0.19 | in models/ |
| nor3_4 | n-well | 10.29 | 1.23 | misses, listed |
| nor3_4 | p-well | 0.35 | 0.58 | in models/ |

The nor3_4 n-well misses in the states that turn the PMOS stack off (110 worst, then 101, at 85 C). Floating nodes in the stack add a conduction path that shows at 125 C and is below the allowance at -40 and 25 C, so the three fit temperatures determine its temperature law at one temperature alone, and the fitted element strays at 85 C. Its state 111 is not settled, because its role score lies within 0.01 of the 0.8 threshold.

Both cells were also fitted from the same measurements under numpy's baseline kernels with OpenBLAS on its Sandybridge core and four threads (`gatebiasnet fit --build DIR` with NPY_DISABLE_CPU_FEATURES="X86_V4 X86_V3", OPENBLAS_CORETYPE=Sandybridge and OPENBLAS_NUM_THREADS=4). Every settled element of both wells of both cells lay within 1.4e-4 of the allowance of the committed one at every fit and held-out point, and every role and status was the same.

## The well-load report

`doc/wells_report.md` is generated by `gatebiasnet report`, which `make` runs after the models are written. It covers every well in `models/wells/plain/` and gives, per cell, a text histogram of the held-out errors with the worst point named, the research figures of the thesis "Body bias aware digital design" (section 4.2.2) recomputed on sky130 and set beside the thesis's values, and what the simulation does and does not represent. PNG plots of the I-V and C-V curves and of the histograms go to `build/reports/` and are not committed.

The research figures are the sign-change bias of each state at the five temperatures, the decades of current growth from 0 to 0.55 V at 25 C, the decades between -40 and 125 C at 0.55 V, and the capacitance growth C(0.55 V) / C(0) - 1. Currents come from the measured points, because the fit weighs nothing below its 1 pA floor, and the capacitance growth from the fitted element. None of them is a pass mark. On the plain view the sign change moves up with temperature and the forward current falls, the opposite of the thesis, because every junction of the plain netlists has the same 1e-14 A saturation current.

The report command also runs two cross-checks, which the tests run too:

| check | point | limit |
|---|---|---|
| charge-difference capacitance against AC, C = Im(Y) / (2 pi f) | buf_8 n-well, state 0, -40 C, 0.55 V | 2% |
| forward current against the forward-biased junctions x 1e-14 A x exp(V / (NJS V_T)), NJS from the kit's model bin | buf_8 both wells, state 1, 25 C, 0.55 V | 5% |

`make check` writes the report again into `build/reports/` from the rebuilt measurements and holds the committed one to it. Its text must match, and each number must lie within two units of its last printed digit or 1% of its value, whichever is larger.

## Sign-off

`signoff run signoff/wells.toml` re-simulates the held-out points of each corner (-40, 0, 25, 85 and 125 C) from the netlist and header that signoff supplies, with the same deck templates, and `benches/wells.py` prints `current_excess` and `capacitance_excess` per cell for the wells that passed. The spec rows hold both at 1 or less. The bench writes the worst point and a text histogram of the normalised errors to `run.log` in its folder under `build/signoff/wells/`. A model file other than the cell's build file can be given as the bench's second argument.

The locked limits hold the class bounds as four spec rows on the bench `wells_bounds` (`benches/wells_bounds.py`). It prints `current_bound_pct`, `current_floor_pa`, `capacitance_bound_pct` and `capacitance_floor_af` from the constants in `src/gatebiasnet/wells/model.py` that every cell bench judges with, and it runs whether or not a cell has a model. The locked rows hold them at 5, 1, 5 and 50.

The swapped-wells fault (`tests/faults/swap_wells.patch`) trades the two well sources in the bias fragment, and the buf_8 current row must fail under it. `gatebiasnet precheck-swap` shows first that the two wells of buf_8 differ in forward-current magnitude by more than twice the allowance in every state at 0.55 V and 25 C, so that the catch does not rest on a sign or a rail.

## Layout

| path | contents |
|---|---|
| `decks/` | the bias fragment and the DC, charge-difference and AC deck templates |
| `src/gatebiasnet/` | kit access, ngspice runs, well measurement, element, fit, the comparison of rebuilds and the report |
| `benches/` | the held-out bench of each cell and the class-bound bench, which signoff runs |
| `signoff/` | the sign-off configuration, its locked limits and the list of unmet figures |
| `models/wells/plain/` | fitted elements of the wells that pass (generated) |
| `doc/wells_report.md` | the well-load report (generated) |
| `tests/` | pytest suite, `cases/` with its inputs, `faults/` with the planted bugs |
| `doc/design_review.rst` | the project's review table |
