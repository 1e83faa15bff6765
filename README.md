# gatebiasnet

gatebiasnet treats a forward-body-bias (FBB) island as an interconnect problem. The bias generator drives the n-well and p-well nets, and every cell on the island loads them with a junction whose current changes sign at low bias and grows exponentially with FBB, and whose capacitance grows with FBB. The project measures those loads for sky130_fd_sc_hd cells in ngspice and fits each well with a SPICE junction element, so that an island can later be solved as an RC tree with nonlinear loads.

This release covers the well-load models of the six cells of the specification, sky130_fd_sc_hd__a2bb2o_1, mux2i_2, fa_1, nor3_4, o311ai_1 and buf_8, and of the mapping floor inv_1, nand2_1 and nor2_1, on the kit's plain netlists, and the well-load report, `doc/wells_report.md`, with the thesis's reference gate. Every cell is characterised. The wells whose models miss their class bound are left out of `models/` and listed in `signoff/pending` with their worst error, and so is everything else of the specification that is not built yet.

## Setting up

You need Python 3.11 or newer with its venv module, GNU make, ngspice 45 on PATH, the sky130A kit under `$PDK_ROOT`, and the installed `signoff` command. The project's sign-off is `signoff`, and only a run whose last line is `SIGNOFF PASS` is signed off.

```
make          # characterise, fit and write models/ and doc/wells_report.md for the cells in scope
make check    # characterise and fit the CI sample again, compare it with models/ and the report, then the tests, the sign-off run and the check of signoff/pending
make cost     # run `make` and print its cost in seconds of one core per input state and temperature
```

`make` creates a venv in `.venv` and installs the Python packages that the code imports from PyPI: numpy, scipy, lmfit, liberty-parser, matplotlib and pytest. Each is served under its own name, so no substitute is used, and each is pinned to one version in `pyproject.toml`, so that a rebuild on another host fits with the same code. networkx (island trees) is also served under its own name and is added to `pyproject.toml` with the part that imports it. `.ci/run` installs the system packages it needs and calls `make check`.

The `gatebiasnet` command has one subcommand per step.

| command | reads | writes |
|---|---|---|
| `gatebiasnet wells [CELL ...] [--sample]` | the kit | `build/wells/plain/CELL.csv` (measured points) and `CELL.json` (every fitted well) |
| `gatebiasnet fit [CELL ...] [--sample] [--build DIR]` | `build/wells/plain/CELL.csv` | `DIR/CELL.json`, a fit without new ngspice runs |
| `gatebiasnet publish [CELL ...]` | `build/wells/plain/CELL.json` | `models/wells/plain/CELL.json`, the wells that pass |
| `gatebiasnet compare [CELL ...] [--sample] [--build DIR]` | `DIR/CELL.json`, `models/wells/plain/CELL.json` | nothing; fails where a rebuilt model moved |
| `gatebiasnet report [--out FILE] [--plots DIR] [--against FILE] [--sample]` | `models/wells/plain/`, `build/wells/plain/CELL.csv`, the kit | `doc/wells_report.md` and its plots in `build/reports/`; with `--against`, fails where a committed report differs, and with `--sample` as well, where the sample's part of it differs |
| `gatebiasnet pending --models` | `signoff/pending`, `build/wells/plain/`, `models/wells/plain/` | nothing; fails where the list disagrees with the build or lists a published well |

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

Each well and input state gets one element, built from ngspice's own parts between the well node and its rail:

| part | parameters | role |
|---|---|---|
| main diode | IS, N, RS, EG, XTI, TT | the forward junctions on driven nodes and their series resistance |
| second diode | IS2, N2, RS2, EG2, XTI2, CJO, VJ, M, FC, CTA, TPB | the depletion charge behind its own resistance |
| stack path | IF, NF, EAF, ID, ND, NU, EAD, ISJ, NJ, EGJ, XTIJ | the junctions on a floating node of a transistor stack |
| capacitor | C0, TC0 | the bias-free capacitance |
| leakage | IR, EA, VR | I_r = IR (1 - V / VR), opposite to the forward current |

IS, IS2 and ISJ follow SPICE's diode law with TNOM at 25 C. CJO and VJ follow the linear law (tlevc=1), C0 a linear coefficient, and IR, IF and ID an Arrhenius law. The terminal capacitance is TT g1 / (1 + RS g1)^2 + Cj(Vj2) / (1 + RS2 g2)^2 + C0, where g1 and g2 are the two junction conductances. The second diode lets the well capacitance roll off where the conduction grows, which the plain view shows at -40 C and 0 C above 0.45 V, without forcing the RS that the current needs. On the plain view EG and EA are fitting parameters and may be negative, because the junction current falls with temperature.

The stack path has a node of its own. In the well's coordinates, with u the node's distance from the well's rail and V the FBB, the off transistors on the rail's side feed it with IF exp(V / (NF V_T)) (1 - exp(-u / V_T)), which grows as the body effect lowers their threshold, those on the far side drain it with ID exp((V / ND - u / NU) / V_T), and its junctions conduct ISJ (exp((V - u) / (NJ V_T)) - 1) into the well. The node settles where the three balance, and the element finds it by halving the bracket from 0 to 2 V twelve times and then taking Newton steps inside it. The feed and drain are DC controlled currents with no charge on them, so ngspice runs the path as two B sources and a `D` element, and `tests/test_stack_ngspice.py` holds ngspice's node voltage and junction current to the element's own solution. A state with no floating node has no stack path.

The state mean, for island work, is the average of the state elements, each at 1 / states. A single element fitted to the mean of the states' capacitances missed on nor3_4's n-well (1.35 of the allowance at 0 C and 0.55 V, case B14 of `doc/design_review.rst`), because the mean of curves that roll off at different currents is not the curve of one element.

### Conduction paths

The pin current of a well is the sum of its transistors' junction currents and a small remainder of gate, GIDL and body-network current. At every DC fit point the deck therefore records BSIM4's `ibd` and `ibs` of every transistor and the voltage of every channel node, and the measurement sums the junctions per well:

| sum | junctions | fitted by |
|---|---|---|
| forward | on a node driven to the well's own rail level (VPWR for the n-well, VGND for the p-well) | both diodes |
| reverse | on a node driven to the other level | the leakage branch, with the remainder |
| internal | on a node that no path of conducting transistors ties to a rail or an output | the stack path, with the node's voltage |

The class of a node is set once per state from the netlist and the input vector, never from a voltage, because a driven output sags at high current (buf_8's X sits 33 mV below VPWR at -40 C and 0.55 V). `build/wells/plain/CELL.csv` holds the direct sum (forward and reverse), the reverse sum, the internal sum and the mean voltage of the internal nodes of each well at every fit point, and the raw per-transistor values stay in `junctions.csv` in each run folder. Held-out points record the pin current only, which is all that is judged.

### Fit

Each part is fitted to its own sum at the three fit temperatures, with residuals relative to the sum down to a resolution of 1e-15 A, so that a part of a few pA is not left free under the class bound's 1 pA floor: the stack path to the internal sum and its node's distance from the rail (to 5 mV), the leakage branch to the reverse sum and the remainder, and the diodes to the forward sum together with the terminal capacitance, whose residuals are scaled by the capacitance bound, because RS enters both. The whole element is then judged on the pin current. Every stage takes steps scaled by the Jacobian and ends when its tolerance (1e-10, relative) is met. A stage that reaches 100000 evaluations first is unsettled, never a result. The fit is built so that its optimum is unique.

- The grading coefficient M is held at 0.98. Left free, it ran to its upper bound in every element, where M and VJ trade along a valley towards an exponential law.
- Weak anchors hold the parameters that trade against each other along valleys (CJO against C0 and their temperature coefficients, RS2 against IS2, the tied copy's IS2 at a tenth of IS, FC, TT, the second diode's own temperature law, the stack junction's EGJ and XTIJ, and the activation energies EAF and EAD of the stack path's feed and drain, which trade against each other when the internal sum at -40 C lies below the resolution). A parameter one anchor scale away costs as much as a point 0.03 of its allowance off.
- The capacitance parameters start from three points, each start is carried through the joint stage, and the lowest cost is kept. A start whose stages do not meet their tolerance is dropped and named in the build file, and the role is unsettled only when every start is.

The fit tries the second diode in three roles, simplest first: tied to the main diode's N, EG and XTI, with its own law, and as a conduction path of its own. It takes the first role whose whole element has a worst normalised error on the fit points of 0.8 or less, because the freer roles follow the three fit temperatures but stray between them. A score within 0.01 of 0.8, or two lowest scores within 0.01 of each other, would be decided the other way on a host whose numeric kernels differ, so the element is left unsettled. A freer role whose fit does not meet its tolerance is dropped, and the tied role must settle. `build/wells/plain/CELL.json` records the role, the scores and the dropped roles of every element.

| class | bound at every held-out point |
|---|---|
| well current | 5% of abs(I) + 1 pA |
| well capacitance | 5% of C + 0.05 fF |

A well passes only when every state's element settles and every element and the state mean hold 0.95 of the bound at every held-out point, so that a rebuild on another host cannot carry it past 1. A well that misses is left out of `models/wells/plain/` and stands in `signoff/pending` with its worst error, which `gatebiasnet pending --models` accepts within 5% of the measured one. `build/wells/plain/CELL.json` holds every fitted well with its fit and held-out errors, and `models/wells/plain/CELL.json` is the committed copy of the wells that pass, written by `gatebiasnet publish`.

### Rebuilds on another host

numpy's vector kernels and OpenBLAS's kernels differ between processors, so a rebuild does not give the same parameter digits. It must give the same model. `make check` rebuilds the CI sample (below) and `gatebiasnet compare` evaluates the rebuilt and the committed element of every well and state at every fit and held-out point. It fails when a current or capacitance moved by more than 0.05 of its allowance, or when a well passes in one and not in the other, and it names the cell, well, state and point. `tests/test_fit_kernels.py` fits both wells of buf_8 in state 0 under the default kernels and under numpy's baseline kernels with OpenBLAS on its Sandybridge core and four threads, and holds the two within 0.01 of the allowance.

All nine cells were also fitted again from the measurements of the `make cost` run that wrote `models/`, under numpy's baseline kernels with OpenBLAS on its Sandybridge core and four threads (NPY_DISABLE_CPU_FEATURES="X86_V4 X86_V3", OPENBLAS_CORETYPE=Sandybridge and OPENBLAS_NUM_THREADS=4), in a one-off run of `cli.fit_and_write` on a copy of the measurement files. `compare.compare_cell` found every published element within 0.0196 of the allowance of the committed one at every fit and held-out point (nor3_4's n-well in state 111 at 85 C). Every well had the same status in both. The worst errors of the wells that miss came out the same to four digits, except o311ai_1's n-well (2.13 against 2.12, at the same point of state 11111).

### The CI sample

`make` characterises every cell in scope (`CELLS` in `src/gatebiasnet/wells/cells.py`). `make check` rebuilds a fixed sample of them, written once as `SAMPLE` in the same file:

| cell | why it is in the sample |
|---|---|
| buf_8 | the cell of the swapped-wells fault, with both wells passing |
| nor3_4 | floating PMOS-stack nodes in its n-well, the first stack path |
| mux2i_2 | stacks in both wells and the fewest input states of the four cells with them |

For a sample cell, CI compares the rebuilt models with the committed ones at every fit and held-out point, the signoff bench judges the rebuilt model, and the report's part of that cell is held to the committed report. For every other cell the signoff bench judges the committed model in `models/wells/plain/` at the held-out points of each corner, which it simulates itself, and `gatebiasnet pending --models` refuses a miss row for a well that is in `models/`. Only `make` checks a miss row's worst error against the fit of a cell outside the sample, and only `make` writes that cell's part of the report.

## Results

The figures below are the held-out worst errors, as a fraction of the allowance, printed by `make` (`gatebiasnet wells`, in the `make cost` run that wrote the committed `models/wells/plain/`). A well whose worst figure is over 0.95, or one of whose states does not settle, is left out of `models/` and stands in `signoff/pending` with its error, state and point.

| cell | well | current | capacitance | status |
|---|---|---|---|---|
| buf_8 | n-well | 0.41 | 0.41 | in `models/` |
| buf_8 | p-well | 0.19 | 0.13 | in `models/` |
| nor3_4 | n-well | 0.51 | 0.86 | in `models/` |
| nor3_4 | p-well | 0.37 | 0.58 | in `models/` |
| inv_1 | n-well | 0.08 | 0.16 | in `models/` |
| inv_1 | p-well | 0.06 | 0.04 | in `models/` |
| nand2_1 | n-well | 0.14 | 0.23 | in `models/` |
| nand2_1 | p-well | 0.17 | 0.19 | in `models/` |
| nor2_1 | n-well | 0.25 | 0.20 | in `models/` |
| nor2_1 | p-well | 0.09 | 0.24 | in `models/` |
| a2bb2o_1 | n-well | 0.20 | 0.88 | listed: 10 of 16 states do not settle |
| a2bb2o_1 | p-well | 0.17 | 0.71 | in `models/` |
| mux2i_2 | n-well | 0.31 | 1.32 | listed: capacitance at 0 C, 0.55 V |
| mux2i_2 | p-well | 0.24 | 0.48 | in `models/` |
| fa_1 | n-well | 0.31 | 1.77 | listed: capacitance at 0 C, 0.55 V |
| fa_1 | p-well | 0.29 | 1.16 | listed: capacitance at 0 C, 0.55 V |
| o311ai_1 | n-well | 2.12 | 0.87 | listed: internal path at 85 C |
| o311ai_1 | p-well | 0.38 | 0.41 | in `models/` |

Every p-well but fa_1's passes. The n-wells of the four larger cells miss in two ways. On mux2i_2 and fa_1 the capacitance at 0 C and 0.55 V, between the fit temperatures, lies outside the element's roll-off while the fit points hold 0.8 (case B20 of `doc/design_review.rst`). On o311ai_1 one stack path stands for two floating nodes in series (state 11111), and at 85 C it carries about four times the measured internal sum (case B21). a2bb2o_1's n-well misses on its capacitance as well, but most of its states do not settle, because the freer roles of the second diode converge on the tied one and the role choice is refused (case B22).

nor3_4's n-well missed by 10.29 in the first release, in the states that float its PMOS stack, and passes since the stack path took the junctions on the floating nodes. The fitted stack path of its state 101 (A and C high) at 0.55 V is set below beside the measured split. The -40, 25 and 125 C figures were measured by the same `make` run. 85 C is held out, so the fit never saw it, and its split comes from a one-off ngspice run of that one point with the same deck.

| temperature | pin forward current | internal sum, ngspice | stack node above the n-well, ngspice | internal sum, stack path | stack node above the n-well, stack path |
|---|---|---|---|---|---|
| -40 C | 9.07e-05 A | 7.05e-16 A | 0.000 V | 5.71e-16 A | 0.000 V |
| 25 C | 1.01e-06 A | 2.07e-12 A | 0.085 V | 1.63e-12 A | 0.079 V |
| 85 C | 5.85e-08 A | 1.73e-10 A | 0.271 V | 1.59e-10 A | 0.267 V |
| 125 C | 1.54e-08 A | 1.41e-09 A | 0.391 V | 1.43e-09 A | 0.391 V |

buf_8's n-well current rose from 0.08 in the first release to 0.41, at -40 C and 0.0125 V in state 0, where the leakage branch carries most of the pin current (case B17).

### Run time

`make cost` runs `make` and prints what each cell cost, as measured with `getrusage` over `gatebiasnet wells` and every ngspice process and fit worker it waited for. `scripts/cost.py` is a benchmark that prints figures and fails only when `make` fails or a cell's figures are missing. These are the figures of the `make cost` run that wrote `models/`, on this host with 8 cores. Some tests ran beside it during its first 15 minutes.

| cell | state-temperature runs | measuring (s of one core) | fitting (s of one core) | s of one core per state and temperature |
|---|---|---|---|---|
| buf_8 | 10 | 80 | 34 | 11.42 |
| nor3_4 | 40 | 201 | 560 | 19.03 |
| inv_1 | 10 | 57 | 57 | 11.41 |
| nand2_1 | 20 | 64 | 85 | 7.46 |
| nor2_1 | 20 | 63 | 160 | 11.15 |
| a2bb2o_1 | 80 | 201 | 856 | 13.21 |
| mux2i_2 | 40 | 171 | 654 | 20.63 |
| fa_1 | 40 | 210 | 802 | 25.29 |
| o311ai_1 | 160 | 297 | 3479 | 23.60 |

The whole `make` took 1803 s and 8149 s of one core. Every cell is over the specification's budget of 4 s of one core per input state and temperature, so the budget stands in `signoff/pending` (case B19). Each ngspice session loads the kit's models in about 7 s, which sets the cost of the cells with few states, and the fit of the stacked cells takes most of the rest.

## The well-load report

`doc/wells_report.md` is generated by `gatebiasnet report`, which `make` runs after the models are written. It covers every well in `models/wells/plain/` and gives, per cell, a text histogram of the held-out errors with the worst point named, the research figures of the thesis "Body bias aware digital design" (section 4.2.2) recomputed on sky130 and set beside the thesis's values, and what the simulation does and does not represent. PNG plots of the I-V and C-V curves and of the histograms go to `build/reports/` and are not committed.

The research figures are the sign-change bias of each state at the five temperatures, the decades of current growth from 0 to 0.55 V at 25 C, the decades between -40 and 125 C at 0.55 V, and the capacitance growth C(0.55 V) / C(0) - 1. Currents come from the measured points, because the fit weighs nothing below its 1 pA floor, and the capacitance growth from the fitted element. None of them is a pass mark. On the plain view the sign change moves up with temperature and the forward current falls, the opposite of the thesis, because every junction of the plain netlists has the same 1e-14 A saturation current.

The report also sets the thesis's reference gate beside its Table 4.1 (section 4.2.2): the mean of nand2_1 and nor2_1 over their eight input states at 0.5 V FBB and 25 C, per well current and capacitance, with the mean cell area from the kit's Liberty file, and scaled to a 1 mm2 circuit. The report command simulates that one point of both cells in its own ngspice session, so it does not depend on which cells a run has characterised. The thesis's gate runs at 1.2 V in a 90 nm process and sky130's at 1.8 V, and the plain view's fixed junction current makes sky130's well currents about a thousand times larger, so none of it is a pass mark.

The report command also runs three cross-checks, which the tests run too:

| check | point | limit |
|---|---|---|
| charge-difference capacitance against AC, C = Im(Y) / (2 pi f) | buf_8 n-well, state 0, -40 C, 0.55 V | 2% |
| forward current against the forward-biased junctions x 1e-14 A x exp(V / (NJS V_T)), NJS from the kit's model bin | buf_8 both wells, state 1, 25 C, 0.55 V | 5% |
| internal junction sum against the junctions on the floating stack nodes x 1e-14 A x exp(V_node / (NJS V_T)), each at its node's own forward voltage | nor3_4 n-well, state 101, 125 C, 0.55 V | 5% |

`make check` writes the part of the report that covers the CI sample again into `build/reports/`, from the rebuilt measurements, and holds the same part of the committed report to it: every line outside the sections, table rows and plots of the other cells. Its text must match, and each number must lie within two units of its last printed digit or 1% of its value, whichever is larger.

## Sign-off

`signoff run signoff/wells.toml` re-simulates the held-out points of each corner (-40, 0, 25, 85 and 125 C) from the netlist and header that signoff supplies, with the same deck templates, and `benches/wells.py` prints `current_excess` and `capacitance_excess` per cell for the wells that passed. The spec rows hold both at 1 or less. A cell of the CI sample is judged on the model that `make check` has just rebuilt, and every other cell on its committed model in `models/wells/plain/`. A cell whose wells all miss (fa_1 in this release) has no bench, and its wells stand in `signoff/pending`. The bench writes the worst point and a text histogram of the normalised errors to `run.log` in its folder under `build/signoff/wells/`. Another model file can be given as the bench's second argument.

The locked limits hold the class bounds as four spec rows on the bench `wells_bounds` (`benches/wells_bounds.py`). It prints `current_bound_pct`, `current_floor_pa`, `capacitance_bound_pct` and `capacitance_floor_af` from the constants in `src/gatebiasnet/wells/model.py` that every cell bench judges with, and it runs whether or not a cell has a model. The locked rows hold them at 5, 1, 5 and 50.

The swapped-wells fault (`tests/faults/swap_wells.patch`) trades the two well sources in the bias fragment, and the buf_8 current row must fail under it. `gatebiasnet precheck-swap` shows first that the two wells of buf_8 differ in forward-current magnitude by more than twice the allowance in every state at 0.55 V and 25 C, so that the catch does not rest on a sign or a rail.

## Layout

| path | contents |
|---|---|
| `decks/` | the bias fragment and the DC, charge-difference and AC deck templates |
| `src/gatebiasnet/` | kit access, ngspice runs, well measurement, element, fit, the comparison of rebuilds and the report |
| `benches/` | the held-out bench of each cell and the class-bound bench, which signoff runs |
| `scripts/cost.py` | the characterisation cost of `make` (`make cost`) |
| `signoff/` | the sign-off configuration, its locked limits and the list of unmet figures |
| `models/wells/plain/` | fitted elements of the wells that pass (generated) |
| `doc/wells_report.md` | the well-load report (generated) |
| `tests/` | pytest suite, `cases/` with its inputs, `faults/` with the planted bugs |
| `doc/design_review.rst` | the project's review table |
