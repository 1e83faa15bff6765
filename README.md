# gatebiasnet

gatebiasnet treats a forward-body-bias (FBB) island as an interconnect problem. The bias generator drives the n-well and p-well nets, and every cell on the island loads them with a junction whose current changes sign at low bias and grows exponentially with FBB, and whose capacitance grows with FBB. The project measures those loads for sky130_fd_sc_hd cells in ngspice, fits each well with a SPICE junction element, and solves whole islands as RC trees with those nonlinear loads in its own transient solver, held to ngspice on the same netlists.

This release covers the well-load models of the six cells of the specification, sky130_fd_sc_hd__a2bb2o_1, mux2i_2, fa_1, nor3_4, o311ai_1 and buf_8, and of the mapping floor inv_1, nand2_1 and nor2_1, on the kit's plain netlists, and the well-load report, `doc/wells_report.md`, with the thesis's reference gate, and the island trees with the own solver against ngspice. Every cell is characterised. The wells whose models miss their class bound are left out of `models/` and listed in `signoff/pending` with their worst error, and so is everything else of the specification that is not built yet.

## Setting up

You need Python 3.11 or newer with its venv module, GNU make, ngspice 45 on PATH, the sky130A kit under `$PDK_ROOT`, and the installed `signoff` command. The project's sign-off is `signoff`, and only a run whose last line is `SIGNOFF PASS` is signed off.

```
make          # characterise, fit and write models/ and doc/wells_report.md for the cells in scope
make check    # characterise and fit the CI sample again, compare it with models/ and the report, then the tests, both sign-off runs and the check of signoff/pending
make cost     # run `make` and print its cost in seconds of one core per input state and temperature
make island-cost  # the own island solver's wall time over ngspice's on the 200-load trees
```

`make` creates a venv in `.venv` and installs the Python packages that the code imports from PyPI: numpy, scipy, lmfit, liberty-parser, matplotlib, networkx (island trees) and pytest. Each is served under its own name, so no substitute is used, and each is pinned to one version in `pyproject.toml`, so that a rebuild on another host fits with the same code. `.ci/run` installs the system packages it needs and calls `make check`.

The `gatebiasnet` command has one subcommand per step.

| command | reads | writes |
|---|---|---|
| `gatebiasnet wells [CELL ...] [--sample]` | the kit | `build/wells/plain/CELL.csv` (measured points) and `CELL.json` (every fitted well) |
| `gatebiasnet fit [CELL ...] [--sample] [--build DIR]` | `build/wells/plain/CELL.csv` | `DIR/CELL.json`, a fit without new ngspice runs |
| `gatebiasnet publish [CELL ...]` | `build/wells/plain/CELL.json` | `models/wells/plain/CELL.json`, the wells that pass |
| `gatebiasnet compare [CELL ...] [--sample] [--build DIR]` | `DIR/CELL.json`, `models/wells/plain/CELL.json` | nothing; fails where a rebuilt model moved |
| `gatebiasnet report [--out FILE] [--plots DIR] [--against FILE] [--sample]` | `models/wells/plain/`, `build/wells/plain/CELL.csv`, the kit | `doc/wells_report.md` and its plots in `build/reports/`; with `--against`, fails where a committed report differs, and with `--sample` as well, where the sample's part of it differs |
| `gatebiasnet tree --seed S --loads N --rth R --fbb V --temp T --mix CELL:STATE,... [--squares Q] [--split A,B] --out FILE` | the kit's tech LEF and Magic tech file, `models/wells/plain/` | a tree file, and its loop gain on the screen |
| `gatebiasnet island TREE ... [--runs DIR]` | tree files, `models/wells/plain/` | ngspice runs in `DIR/TREE/`; prints the agreement figures and fails where one exceeds its bound |
| `gatebiasnet pending --models` | `signoff/pending`, `build/wells/plain/`, `models/wells/plain/` | nothing; fails where the list disagrees with the build or lists a published well |

## The well-load models

Each cell is placed in a testbench with its own sources on VPWR, VGND, VPB, VNB and on every input. Each well source holds that well's FBB, so the n-well sits at VPWR minus its FBB and the p-well at VGND plus its FBB. The pin currents are recorded in SPICE's terminal convention (positive into the cell), and the model works with each well's forward current, which is the negative VPB current and the positive VNB current.

| quantity | fit points | held-out points |
|---|---|---|
| FBB, current | 0 to 0.55 V in 25 mV steps | the 12.5 mV midpoints |
| FBB, capacitance | 0 to 0.55 V in 50 mV steps | the 25 mV midpoints |
| frequency, at every capacitance point | 1 Hz to 10 GHz, five points per decade | the geometric midpoints |
| temperature | -40, 25 and 125 C | 0 and 85 C at every bias, and in the sign-off -25, -10, 10 and 55 C at every bias |
| single well | none | each well alone at 0.25 and 0.55 V, the other at 0 V |
| input state | every vector | every vector |

Decks set `gmin=1e-15`, `abstol=1e-15` and `reltol=1e-5`, because ngspice's default gmin puts about 1.8 pA on every reverse-biased junction. The capacitance is taken by charge difference. The well is ramped up and down by 10 mV across the same 4 ns window, and C = (Q_up - Q_down) / (2 dV), so that the conduction charge cancels. At 0 V the window runs from 0 to 10 mV rather than from -5 to +5 mV, because the kit's body charge steps at zero bias (on the buf_8 n-well at 25 C, 9.44 fF just below and 8.15 fF just above) and a centred window would average the two sides. Every capacitance point also carries an AC sweep from the same DC operating point, C(f) = Im(Y) / (2 pi f), written to `build/wells/plain/CELL.sweep.csv` beside the points file. A sweep at 0 V runs at 5 mV, the centre of the charge difference's window, because an AC analysis at exactly 0 V falls on the reverse side of the same step. One ngspice session per cell and temperature loads the models once and loops over states and points. Sessions run in a pool of `nproc` workers, single-threaded, each in its own folder under `build/wells/plain/runs/`.

Each well and input state gets one element between the well node and its rail:

| part | parameters | role |
|---|---|---|
| main diode | IS, N, RS, EG, XTI, TT | the forward junctions on driven nodes and their series resistance |
| second diode | IS2, N2, RS2, EG2, XTI2, CJO, VJ, M, FC, CTA, TPB | the depletion charge behind its own resistance |
| internal nodes | one node per internal stack node, with its junctions, channels, GIDL and linear capacitances | the junctions on floating and weakly driven stack nodes, at DC and at every rate |
| capacitor | C0, TC0 | the bias-free capacitance |
| leakage | IR, EA, VR | I_r = IR (1 - V / VR), opposite to the forward current |

IS and IS2 follow SPICE's diode law with TNOM at 25 C. With T0 = 25 C, CJO and VJ follow the linear law (tlevc=1), CJO_T = CJO (1 + CTA (T - T0)) and VJ_T = VJ - TPB (T - T0), C0 the relative law C0_T = C0 (1 + TC0 (T - T0)), and IR the Arrhenius law IR_T = IR exp((EA / k) (1 / T0 - 1 / T)), with T and T0 in kelvin and EA in eV. The fast part's terminal capacitance is TT g1 / (1 + RS g1)^2 + Cj(Vj2) / (1 + RS2 g2)^2 + C0, where g1 and g2 are the two junction conductances. The second diode lets the well capacitance roll off where the conduction grows, which the plain view shows at -40 C and 0 C above 0.45 V, without forcing the RS that the current needs. On the plain view EG and EA are fitting parameters and may be negative, because the junction current falls with temperature.

### Internal nodes

A stack node is internal in a state when no path of conducting transistors ties it to a rail or to a driven output, or when the stack passes it only at its weak level (a PMOS passing a 0, an NMOS passing a 1). `nodes.internal_nodes` applies this rule from the netlist and the input vector, and the junction split and the element use the same rule (case X6 of `doc/design_review.rst`). Such a node's level is set by leakage, and its charge follows the well only as fast as that leakage allows, so a 2 ns ramp sees part of it and the AC sweep shows the rest. In this release's measurement of nor3_4's n-well in state 111 at 85 C, C(f) falls from 9.90 fF below 50 Hz to 7.30 fF above 30 kHz at 0.005 V, and at 0.5 V dips and comes back, because its two stack nodes give steps of opposite sign. The element therefore carries the nodes themselves, joined as the cell joins them.

The node block works in mirrored volts: u is a node's distance from the well's own rail (u = 1.8 V - v on the n-well, u = v on the p-well) and the well sits at its FBB V, so both wells share one form.

| part | law | source |
|---|---|---|
| junctions of a node | SPICE's diode law per junction (IS 1e-14 A and N 1.2556 for the pfet, 1.2928 for the nfet, the same at every temperature), times their count; the depletion charge per metre of width on both sides of zero bias, times their width, with the kit's step at zero spread over 10 uV | `models/devices.json`, measured once per device type by `scripts/device_laws.py` on `decks/device_laws.sp` |
| channel of a device group (parallel devices with one gate between the same two nodes) | I = IS_T (F((VP - ua + V) / V_T) - F((VP - ub + V) / V_T)), F(x) = ln(1 + e^(x/2))^2, VP = (g - V - VTO_T - GAMMA (sqrt(PHI - V) - sqrt(PHI)) + SIGMA abs(ub - ua)) / NSUB, with IS_T = ISP exp((EAI / k) (1 / T0 - 1 / T)) and VTO_T = VTO - TCV (T - T0), T0 = 25 C (T and T0 in kelvin in the exponent, EAI in eV, k in eV/K) | fitted per state and group to BSIM4's current, gm, gds and gmbs at every DC fit point |
| GIDL of every device end on a node | BSIM4's form, W AG x exp(-BG / x) vdb^3 / (CG + vdb^3) with x = vdg - EGIDL, one AG per device width because the kit bins it by width; zero on the nfet | `models/devices.json` |
| charges | a linear capacitance from each node to AC ground and to the well, and one between two internal nodes that a channel joins | fitted to the charge difference and the sweep |

The DC solution is a Newton iteration on the node block that starts every node at the well's FBB and limits each node's step to 0.1 V, so a node that settles a whole FBB away needs a few tens of steps and no exponential sees more than one step's change. It fails after 200 steps. C(f) comes from the node equations linearised at the DC solution, one small complex solve per point. A charge difference sees each mode of those equations as a charge behind its own time constant, counted with the share of a triangle ramp that it keeps up with, which falls as r^2 / 3 for a mode slower than the ramp.

`Element.current(fbb, temp)` is the fast part and the node block's junction and GIDL current, `Element.capacitance(fbb, temp)` the fast part's capacitance, `Element.ramp_capacitance(fbb, temp, ramp)` what a charge difference sees, and `Element.capacitance_at(fbb, temp, frequency)` C(f). A model file of the format before the internal nodes (with a stack path or slow branch) is refused with a message that asks for a new fit.

The state mean, for island work, is the average of the state elements, each at 1 / states. A single element fitted to the mean of the states' capacitances missed on nor3_4's n-well (1.35 of the allowance at 0 C and 0.55 V, case B14 of `doc/design_review.rst`), because the mean of curves that roll off at different currents is not the curve of one element.

### Conduction paths

The pin current of a well is the sum of its transistors' junction currents and a small remainder of gate, GIDL and body-network current. At every DC fit point the deck therefore records BSIM4's `ibd` and `ibs` of every transistor and the voltage of every channel node, and the measurement sums the junctions per well:

| sum | junctions | fitted by |
|---|---|---|
| forward | on a node driven to the well's own rail level (VPWR for the n-well, VGND for the p-well) | both diodes |
| reverse | on a node driven strongly to the other level | the leakage branch, with the remainder less the node block's GIDL |
| internal | on an internal node | the node block, whose junctions and channels set the node |

For every device group with an end on an internal node, the deck also records BSIM4's `id`, `gm`, `gds`, `gmbs`, `igidl` and `igisl` (igidl belongs to the netlist drain, igisl to the netlist source), and the measurement writes the group's channel current, gm, gds, gmbs, the GIDL at each end and both ends' voltages to `build/wells/plain/CELL.groups.csv`. The class of a node is set once per state from the netlist and the input vector, never from a voltage, because a driven output sags at high current (buf_8's X sits 33 mV below VPWR at -40 C and 0.55 V). Held-out points record the pin current only, which is all that is judged.

### Fit

Each channel is fitted first, to its group's current, gm, gds and gmbs at every DC fit point, with residuals relative to each value (5% per unit) down to floors of 1e-22 A and 1e-21 S, because a cold node is set by currents of 1e-20 A. Three threshold starts are tried and the lowest cost is kept. The junction and GIDL laws come from the device table, so the node block's DC solution and its share of the pin current follow without further fitting. The leakage branch is fitted to the reverse sum and the remainder, less the block's GIDL, and the diodes to the forward sum together with the terminal capacitance, whose residuals are scaled by the capacitance bound, because RS enters both. The whole element is then judged on the pin current. Every stage takes steps scaled by the Jacobian and ends when its tolerance (1e-10, relative) is met. A stage that reaches 100000 evaluations first (20000 for a channel) is unsettled, never a result.

- The grading coefficient M is held at 0.98. Left free, it ran to its upper bound in every element, where M and VJ trade along a valley towards an exponential law.
- Weak anchors hold the parameters that trade against each other along valleys (CJO against C0 and their temperature coefficients, RS2 against IS2, the tied copy's IS2 at a tenth of IS, FC, TT and the second diode's own temperature law). A parameter one anchor scale away costs as much as a point 0.03 of its allowance off.
- The capacitance parameters start from three points, each start is carried through the joint stage, and the lowest cost is kept. A start whose stages do not meet their tolerance is dropped and named in the build file, and the role is unsettled only when every start is. These stages hold the node block's capacitances at their starts.
- Once the role is chosen, the fast part's capacitance parameters and the node block's capacitances are fitted to the charge difference and the sweep up to 1 GHz together, with every residual scaled by the capacitance bound. The sweep stays out of the role's own stages, where its forty-odd points per bias would outweigh the currents through RS.

The fit tries the second diode in three roles, simplest first: tied to the main diode's N, EG and XTI, with its own law, and as a conduction path of its own. It takes the first role whose whole element has a worst normalised error on the fit points of 0.8 or less, because the freer roles follow the three fit temperatures but stray between them. A score within 0.01 of 0.8, or two lowest scores within 0.01 of each other, would be decided the other way on a host whose numeric kernels differ. Where the roles involved give elements that agree within 0.01 of the allowance at every fit point (current, charge difference and sweep), they are one element and the simpler role is kept (case B22); otherwise the element is left unsettled. A freer role whose fit does not meet its tolerance is dropped, and the tied role must settle. `build/wells/plain/CELL.json` records the role, the scores, the dropped roles, each channel's worst fit error per quantity and each node's worst distance from its measured voltage.

| class | bound at every held-out point |
|---|---|
| well current | 5% of abs(I) + 1 pA |
| well capacitance | 5% of C + 0.05 fF, for the charge difference and for C(f) at every held-out frequency up to 1 GHz |

A well passes only when every state's element settles and every element and the state mean hold 0.95 of the bound at every held-out point, so that a rebuild on another host cannot carry it past 1. A well that misses is left out of `models/wells/plain/` and stands in `signoff/pending` with its worst error, which `gatebiasnet pending --models` accepts within 5% of the measured one. `build/wells/plain/CELL.json` holds every fitted well with its fit and held-out errors, and `models/wells/plain/CELL.json` is the committed copy of the wells that pass, written by `gatebiasnet publish`.

### Rebuilds on another host

numpy's vector kernels and OpenBLAS's kernels differ between processors, so a rebuild does not give the same parameter digits. It must give the same model. `make check` rebuilds the CI sample (below) and `gatebiasnet compare` evaluates the rebuilt and the committed element of every well and state at every fit and held-out point. It fails when a current or capacitance moved by more than 0.05 of its allowance, or when a well passes in one and not in the other, and it names the cell, well, state and point. `tests/test_fit_kernels.py` fits both wells of buf_8 in state 0 under the default kernels and under numpy's baseline kernels with OpenBLAS on its Sandybridge core and four threads, and holds the two within 0.01 of the allowance.

Elements with internal nodes have not been fitted again under numpy's baseline kernels in this release. `make check` compares the sample's rebuilt elements, nor3_4's and mux2i_2's internal nodes among them, with the committed ones on the CI host.

### The CI sample

`make` characterises every cell in scope (`CELLS` in `src/gatebiasnet/wells/cells.py`). `make check` rebuilds a fixed sample of them, written once as `SAMPLE` in the same file:

| cell | why it is in the sample |
|---|---|
| buf_8 | the cell of the swapped-wells fault, with both wells passing |
| nor3_4 | internal PMOS-stack nodes in its n-well, one or two per state, both floating and weakly driven |
| mux2i_2 | internal nodes in both wells, and the fewest input states of the cells with them; its n-well misses, so the sample checks that a rebuild misses it too |

For a sample cell, CI compares the rebuilt models with the committed ones at every fit and held-out point, the signoff bench judges the rebuilt model, and the report's part of that cell is held to the committed report. For every other cell the signoff bench judges the committed model in `models/wells/plain/` at the held-out points of each corner, which it simulates itself, and `gatebiasnet pending --models` refuses a miss row for a well that is in `models/`. Only `make` checks a miss row's worst error against the fit of a cell outside the sample, and only `make` writes that cell's part of the report.

## Results

The figures below are the held-out worst errors, as a fraction of the allowance, printed by `gatebiasnet fit` in the run that wrote the committed `models/wells/plain/` with internal nodes, from the measurements of this release, and read from its build files: the current, the charge difference and C(f) up to 1 GHz. A well whose worst figure is over 0.95, or one of whose states does not settle, is left out of `models/` and stands in `signoff/pending` with its error, state and point.

| cell | well | current | charge difference | C(f) | states with internal nodes | status |
|---|---|---|---|---|---|---|
| buf_8 | n-well | 0.41 | 0.40 | 0.42 | 0 of 2 | in `models/` |
| buf_8 | p-well | 0.19 | 0.13 | 0.15 | 0 of 2 | in `models/` |
| nor3_4 | n-well | 0.75 | 0.97 | 1.06 | 6 of 8 | listed |
| nor3_4 | p-well | 0.37 | 0.43 | 0.45 | 0 of 8 | in `models/` |
| inv_1 | n-well | 0.08 | 0.15 | 0.16 | 0 of 2 | in `models/` |
| inv_1 | p-well | 0.06 | 0.05 | 0.05 | 0 of 2 | in `models/` |
| nand2_1 | n-well | 0.14 | 0.24 | 0.26 | 0 of 4 | in `models/` |
| nand2_1 | p-well | 0.35 | 0.19 | 0.44 | 2 of 4 | in `models/` |
| nor2_1 | n-well | 0.37 | 0.21 | 0.36 | 2 of 4 | in `models/` |
| nor2_1 | p-well | 0.09 | 0.23 | 0.25 | 0 of 4 | in `models/` |
| a2bb2o_1 | n-well | 1.73 | 3.30 | 3.30 | 10 of 16 | listed: 3 of 16 states do not settle |
| a2bb2o_1 | p-well | 0.17 | 0.68 | 0.82 | 7 of 16 | in `models/` |
| mux2i_2 | n-well | 0.31 | 1.31 | 1.39 | 6 of 8 | listed: 1 of 8 states does not settle |
| mux2i_2 | p-well | 0.24 | 0.42 | 0.62 | 6 of 8 | in `models/` |
| fa_1 | n-well | 0.33 | 2.01 | 2.10 | 6 of 8 | listed |
| fa_1 | p-well | 0.29 | 1.21 | 1.21 | 6 of 8 | listed |
| o311ai_1 | n-well | 0.39 | 3.03 | 3.02 | 18 of 32 | listed: 1 of 32 states does not settle |
| o311ai_1 | p-well | 0.39 | 0.40 | 0.68 | 18 of 32 | in `models/` |

Twelve wells pass, six of them of the six specified cells (buf_8's two and the p-wells of nor3_4, a2bb2o_1, mux2i_2 and o311ai_1), against four with the slow branch. With the stack's nodes in the element, C(f) of a floating or weakly driven node follows the measurement, steps of opposite sign included: nor3_4's state 111 holds 0.42 at the held-out points (4.33 with the slow branch), and nor2_1's n-well and the p-wells of nand2_1, mux2i_2 and o311ai_1 now stand in `models/`. Every well that still misses does so at 0 C, the held-out temperature between -40 and 25 C, on the fast part's capacitance at or near 0.55 V (case B20 of `doc/design_review.rst`): the measured capacitance at 0.55 V is not monotonic in temperature (nor3_4's n-well in state 011 reads 10.22, 10.79 and 11.38 fF at -40, 0 and 25 C, mux2i_2's in state 101 8.46, 7.71 and 8.35 fF), and the element's roll-off behind RS2 does not follow it between the fit temperatures. The role choice stays undecided on a few states whose tied roles give elements that differ (case B35).

The island trees whose loads need a withdrawn well or an element with internal nodes are kept and listed as not run, and tree15 to tree25 repeat their sizes, resistances, biases and temperatures with buf_8 and inv_1, whose wells both pass and have no internal nodes.

### Run time

`gatebiasnet wells` prints what each cell cost, as measured with `getrusage` over itself and every ngspice process and fit worker it waited for, and `make cost` runs `make` around it. The committed models were written by a measurement of every cell and `gatebiasnet fit`, which print no such line, so the table holds the cells that this release also ran through `gatebiasnet wells`, on this host with 8 cores shared with other fits.

| cell | state-temperature runs | measuring (s of one core) | fitting (s of one core) | s of one core per state and temperature |
|---|---|---|---|---|
| inv_1 | 10 | 51 | 59 | 10.98 |
| nand2_1 | 20 | 93 | 130 | 11.15 |
| nor2_1 | 20 | 78 | 191 | 13.42 |

The cells with more internal nodes cost more in the fit: `gatebiasnet fit` took 13 s of wall time on buf_8, 155 s on nor2_1, 182 s on nor3_4, 232 s on mux2i_2, 253 s on a2bb2o_1, 664 s on fa_1 and about 30 minutes on o311ai_1 (64 elements), with 8 workers. Every cell is over the specification's budget of 4 s of one core per input state and temperature, so the budget stands in `signoff/pending` (case B19). Each ngspice session loads the kit's models in about 7 s, and the fit, with finite-difference Jacobians in every channel and capacitance stage, takes the rest.

## The well-load report

`doc/wells_report.md` is generated by `gatebiasnet report`, which `make` runs after the models are written. It covers every well in `models/wells/plain/` and gives, per cell, a text histogram of the held-out errors with the worst point named, the research figures of the thesis "Body bias aware digital design" (section 4.2.2) recomputed on sky130 and set beside the thesis's values, and what the simulation does and does not represent. PNG plots of the I-V and C-V curves and of the histograms go to `build/reports/` and are not committed.

The research figures are the sign-change bias of each state at the five temperatures, the decades of current growth from 0 to 0.55 V at 25 C, the decades between -40 and 125 C at 0.55 V, and the capacitance growth C(0.55 V) / C(0) - 1. Currents come from the measured points, because the fit weighs nothing below its 1 pA floor, and the capacitance growth from the fitted element. None of them is a pass mark. On the plain view the sign change moves up with temperature and the forward current falls, the opposite of the thesis, because every junction of the plain netlists has the same 1e-14 A saturation current.

The report also sets the thesis's reference gate beside its Table 4.1 (section 4.2.2): the mean of nand2_1 and nor2_1 over their eight input states at 0.5 V FBB and 25 C, per well current and capacitance, with the mean cell area from the kit's Liberty file, and scaled to a 1 mm2 circuit. The report command simulates that one point of both cells in its own ngspice session, so it does not depend on which cells a run has characterised. The thesis's gate runs at 1.2 V in a 90 nm process and sky130's at 1.8 V, and the plain view's fixed junction current makes sky130's well currents about a thousand times larger, so none of it is a pass mark.

The report command also runs these cross-checks, which the tests run too:

| check | point | limit |
|---|---|---|
| charge-difference capacitance against AC, C = Im(Y) / (2 pi f) | buf_8 n-well, state 0, -40 C, 0.55 V | 2% |
| forward current against the forward-biased junctions x 1e-14 A x exp(V / (NJS V_T)), NJS from the kit's model bin | buf_8 both wells, state 1, 25 C, 0.55 V | 5% |
| internal junction sum against the junctions on the floating stack nodes x 1e-14 A x exp(V_node / (NJS V_T)), each at its node's own forward voltage | nor3_4 n-well, state 101, 125 C, 0.55 V | 5% |
| charge difference over 2 us ramps against AC at 1 kHz, where the stack nodes keep up | nor3_4 n-well, state 010, 125 C, 0.55 V | 2% |
| the node block's C(f) against ngspice's AC analysis of a netlist of the block (`decks/node_block_ac.sp`: each channel a B source with the EKV expression written out, each junction group a `D` element with its charge at the DC point, GIDL a B source), at each pole frequency, and the DC node levels | nor3_4 n-well, state 111, 85 C, 0.005 V, from the rebuild | 2%, 1 mV |
| a one-node state's pole by hand, its conductance over its capacitance, against the frequency where the element's C(f) is halfway through its step | the first one-node state of nor3_4's rebuild, 25 C, 0.55 V | 5% |

`make check` writes the part of the report that covers the CI sample again into `build/reports/`, from the rebuilt measurements, and holds the same part of the committed report to it: every line outside the sections, table rows and plots of the other cells. Its text must match, and each number must lie within two units of its last printed digit or 1% of its value, whichever is larger.

## Bias islands

A bias island is an RC tree on each well net. The bias generator is a Thevenin source that steps from 0 to its FBB (0.25 or 0.5 V) in 1 ps behind R_th (10 ohm to 10 kohm). The n-well net is in volts like every other net, so its generator steps from VDD down to VDD - FBB. A trunk of met2 segments leaves the generator, met1 branches hang off it, and every load sits behind its own tap. Wire resistance and capacitance come from the kit's tech LEF (`RESISTANCE RPERSQ`, `CAPACITANCE CPERSQDIST` and `EDGECAPACITANCE` of met1 and met2), and each tap is a number of well squares at the sheet resistance of Magic's tech file (the `nwell` and `rpw` lines, 950 and 3050 ohm per square). Each load is one cell of `models/wells/plain/` in one input state, and carries that state's element on both wells. Both nets share the wire topology and are solved together in one netlist.

```
gatebiasnet tree --seed 7 --loads 200 --rth 1000 --fbb 0.5 --temp 25 --mix buf_8:0 --out tree.json
gatebiasnet island tree.json
```

`gatebiasnet tree` draws the tree from its seed with numpy's generator, so the same command gives the same file on any host, and writes that command into the file. The loads take the cells and states of `--mix` in turn, and `CELL:STATE*COUNT` repeats one (`--mix buf_8:0*199,nor3_4:100` puts one nor3_4 among 200 loads). `--models` reads the cell files from another folder. It prints the loop gain rho of each net (below). A tree file is refused where a key is missing or unknown, a value is not a positive finite number, the wires do not form one tree rooted at the generator, a load's cell has no element on one of its wells in its state, or a wire's r and c or a load's tap differ from what its layer or sheet gives by more than 1e-5. `gatebiasnet island` runs the tree in the own solver and in ngspice and prints the three agreement figures.

### The netlist

Each load's element becomes ngspice's own parts between the load node and its rail: the main diode (IS, N, RS, TT) and the second diode (IS2, N2, RS2, CJO, VJ, M, FC) as `D` elements, C0 as a capacitor, and the leakage branch as a resistor VR / IR beside a current source IR. The n-well element has its anode on VPWR and its cathode on the load node, and the p-well element its anode on the load node and its cathode on VGND. Every temperature law is evaluated at the tree's temperature in Python, and each model is written with TNOM equal to that temperature, so ngspice scales nothing. A fitted RS below 1 uohm is written as 0, because its conductance would swamp the matrix (nor2_1's p-well in state 01 fits 3.5e-36 ohm).

An element with internal nodes brings them into the netlist as nodes of its load (`n_x4_i1`, `n_x4_i2` and so on), with the parts below. Every current is written in the element's mirrored frame, where a node's voltage is its distance from the well's own rail (VDD - V on the n-well, V on the p-well), so that both wells share one form.

| part | netlist |
|---|---|
| junctions of a node on the well | one `D` element per junction entry, IS the device law's saturation current times the junction count, N the law's, and the depletion charge of the law's reverse side (CJO the reverse capacitance times the width, VJ and M the law's) |
| channel of each device group | a B source `channel(...)` between its two ends, with ISP, the threshold and V_T evaluated at the tree's temperature; an end on a rail goes to VPWR or VGND |
| GIDL of the device ends on a node | a B source `gidl(...)` from the node into the well, the amplitudes of the ends that share a gate summed |
| linear charges | capacitors from the node to its rail, to the load node and between nodes |

The B sources carry no charge and no ddt(). Their functions are `decks/node_laws.inc`, which the element check's deck reads too. Above 30 the softplus is written as y + e^-y, and the GIDL field term is zero where its exponent falls below -700, so no exponential can overflow in either simulator.

Note that the law's capacitance steps down by 37% at zero bias (2.48e-16 F just below, 1.55e-16 F just above, per junction of nor3_4), and a `D` element cannot step. The island's junction charge therefore follows the reverse side exactly and continues above a knee at 5 uV with SPICE's linear extension, which lies up to 60% above the law's forward side. It matters only where a node stands forward of the well.

The run is 15 times the largest Elmore time constant of the tree, with the loads' fast capacitance at the generator's FBB and no conduction, or 12 times the slowest internal pole of any load, whichever is longer, and no step is longer than 1/200 of it. The poles are those of the node equations with the well held, at 11 biases from zero to the FBB, because the pole at the final bias alone is too fast (nor3_4's n-well in state 100 at 125 C: 34 ns at 0.5 V, 1.1 us at zero bias). ngspice runs with `gmin=1e-15 abstol=1e-15 vntol=1e-7 chgtol=1e-16 reltol=1e-5 method=trap`, and its closing `op` gives the operating point and both island currents at the final FBB.

### The own solver

`src/gatebiasnet/island/mna.py` solves the same netlist by modified nodal analysis. The unknowns are ordered from the leaves to the root (a load's internal nodes and series-resistance nodes ahead of the load node, the load nodes ahead of their wire node), so that each unknown outside a load's internal nodes couples to one later unknown only, and the matrix, held in scipy.sparse's CSC layout, is eliminated level by level from the leaves without fill-in. The internal nodes of one load form a dense block that touches the tree only at its load node. Each block is eliminated first into its load node's diagonal and right-hand side, the blocks of one size together, and a block that is singular is an error that names its load. A netlist that breaks this structure is refused. The fixed nodes (VGND, VPWR and the two generators) move to the right-hand side.

| part | method |
|---|---|
| junctions | ngspice's diode equations, with its reverse branch below -3 N V_T and gmin across every junction; Newton with SPICE's companion stamps (G in the matrix, I(v) - G v on the right-hand side) and SPICE's `pnjlim` on every junction |
| channels and GIDL | the element's own equations (`model.ekv_current`, `devices.gidl_law`), stamped with their conductances to both ends and the well; SPICE's `fetlim` on each channel end's gate voltage and on each GIDL field voltage |
| starting point | every node of a net at its generator's voltage, and every internal node at its element's own DC solution for that voltage |
| integration | trapezoidal on charge, backward Euler on the first step after each breakpoint (time zero and the end of the ramp) |
| convergence | every node moves by less than 1e-6 relative plus 1 uV, no limit acts, and every junction, channel and GIDL current agrees with its linear prediction within 1e-6 relative plus 1e-15 A |
| step size | SPICE's truncation test on every charge, with the tolerances written to ngspice (trtol 7) |
| limits | 100 Newton iterations per time point, 500 rejected steps per run, and 200000 steps, each an error that names the tree, the time and the node |

Started at the generator's voltage, the two-node nor3_4 element in states 100 and 110 needs 41 to 67 Newton iterations. From the elements' own node levels, ten of them at -40 C and 0.5 V reach their DC point in 3 iterations at zero FBB and 6 at the final FBB (`tests/test_island_nodes.py`).

The island current is the current that each generator delivers into its net, summed from what the net passes to VGND and VPWR. The difference across R_th would lose it in rounding at 10 ohm. A diode whose RS hangs on VPWR passes its current there through the RS, and its own branch current is taken, because the RS current is the difference of two voltages near VPWR. The DC island current is taken after one more Newton solve from the converged point. The settling time of a node is the last time it leaves the band of 1% of its final FBB around its final value, by linear interpolation between stored points. The final value is the operating point at the final FBB, and a run whose last point lies more than 0.1 mV from it is an error.

The loop gain rho of a net is the spectral radius of the iteration that a solver without the junctions' companion conductance would run, found by power iteration at the final operating point. For loads that share one resistance R to the generator it is R sum(G) v / (N V_T). The internal nodes have a loop of their own, and `gatebiasnet tree` prints each internal-node gain beside rho: the junction conductance of each node over the rest of its conductance, the largest over five biases from zero to the FBB, per cell, state and well. nor2_1's n-well in state 11 reaches 90 at 25 C and 0.5 V, nand2_1's p-well in state 00 reaches 15.6, and the states whose nodes are held by GIDL stay near 1e-14.

### Agreement with ngspice

| figure | bound |
|---|---|
| node voltage, every load node and output time | 5% of the FBB step |
| settling time, every load node | 5% of ngspice's, or 2 ps where that is larger |
| island current at both simulators' DC operating point at the final FBB, each net | 5% of ngspice's + 1 pA per load |

The output times are time zero and 100 per decade from a tenth of the generator's rise to the end of the run, so that a settling time of a few picoseconds and an internal pole of a millisecond are both resolved. Both simulators' stored points are interpolated onto them. The island current is compared at the DC point, not at the end of the run, because an internal charge can still flow there (ten nor3_4 in state 100 at 125 C still draw 62 nA at 0.4 us against 43 nA at the DC point).

The fixed tree set is in `tests/cases/island/`, written by `tests/cases/make_island_trees.py` with `gatebiasnet tree`. The first mix holds buf_8 (0), nor3_4 (101), nand2_1 (10), nor2_1 (01) and inv_1 (1), the second buf_8 (1), nor3_4 (011), nand2_1 (00), nor2_1 (11) and inv_1 (0), the third buf_8 (0), inv_1 (1), nand2_1 (01), nor2_1 (00) and nor3_4 (100), the published mix buf_8 (0), inv_1 (1), buf_8 (1) and inv_1 (0), and the node mix nand2_1 (10), nor2_1 (10), nand2_1 (00), nor2_1 (11) and buf_8 (0), whose four stack states have internal nodes. tree01 to tree06, tree10 to tree14 and tree29 need nor3_4's n-well, which is not in `models/`, so the island benches do not run them and they are listed in `signoff/pending`. The figures below are from the bench `island_trees` in the `signoff run signoff/island.toml` of this release, each as a fraction of its bound.

| tree | loads | R_th | FBB | temperature | loads' mix | rho | slowest settling, own / ngspice | voltage | settling | current |
|---|---|---|---|---|---|---|---|---|---|---|
| tree07 | 200 | 1 kohm | 0.5 V | 25 C | buf_8 (0) | 18.8 | 6903.5 / 6903.5 ps | 0.022 | 0.016 | 0.000 |
| tree08 | 200 | 10 kohm | 0.5 V | 25 C | buf_8 (0) | 35.7 | 44269 / 44248 ps | 0.010 | 0.012 | 0.000 |
| tree09 | 200 | 10 ohm | 0.5 V | 25 C | buf_8 (0), taps of 1 and 10 squares | 6.19 | 1014.1 / 1013.8 ps | 0.012 | 0.011 | 0.000 |
| tree15 | 10 | 10 ohm | 0.25 V | 25 C | published | 0.000287 | 120.91 / 120.89 ps | 0.017 | 0.009 | 0.000 |
| tree16 | 10 | 1 kohm | 0.5 V | -40 C | published | 37.1 | 297.2 / 297.33 ps | 0.009 | 0.009 | 0.000 |
| tree17 | 10 | 10 kohm | 0.5 V | 125 C | published | 0.257 | 4896 / 4896.8 ps | 0.019 | 0.003 | 0.000 |
| tree18 | 50 | 1 kohm | 0.25 V | 125 C | published | 0.000214 | 1577.8 / 1577.9 ps | 0.009 | 0.003 | 0.000 |
| tree19 | 50 | 10 kohm | 0.5 V | 25 C | published | 21.8 | 9293.9 / 9297.2 ps | 0.014 | 0.013 | 0.000 |
| tree20 | 50 | 10 ohm | 0.5 V | -40 C | published | 27.7 | 109.09 / 109.11 ps | 0.006 | 0.008 | 0.000 |
| tree21 | 200 | 1 kohm | 0.25 V | -40 C | published | 0.145 | 5727.1 / 5727.2 ps | 0.017 | 0.004 | 0.000 |
| tree22 | 200 | 10 ohm | 0.25 V | 125 C | published | 6.39e-05 | 424.29 / 424.31 ps | 0.008 | 0.003 | 0.000 |
| tree23 | 30 | 10 kohm | 0.25 V | -40 C | published | 0.208 | 8883.1 / 8882.1 ps | 0.021 | 0.005 | 0.000 |
| tree24 | 50 | 10 kohm | 0.25 V | -40 C | published | 0.343 | 13965 / 13964 ps | 0.020 | 0.006 | 0.000 |
| tree25 | 170 | 10 kohm | 0.25 V | -40 C | published | 1.08 | 41678 / 41678 ps | 0.017 | 0.001 | 0.000 |
| tree26 | 10 | 1 kohm | 0.5 V | 85 C | node mix | 0.0944 | 468.79 / 469.04 ps | 0.029 | 0.115 | 0.000 |
| tree27 | 50 | 10 kohm | 0.25 V | 125 C | node mix | 0.00108 | 9883.4 / 9909.4 ps | 0.024 | 0.058 | 0.000 |
| tree28 | 50 | 10 ohm | 0.5 V | 125 C | node mix | 0.0131 | 125.36 / 126.01 ps | 0.023 | 0.121 | 0.000 |
| tree30 | 10 | 10 ohm | 0.25 V | 25 C | published | 0.000266 | 101.84 / 101.83 ps | 0.013 | 0.005 | 0.000 |
| tree31 | 10 | 10 ohm | 0.5 V | -40 C | published | 24.4 | 79.041 / 79.018 ps | 0.021 | 0.012 | 0.000 |
| tree32 | 10 | 10 ohm | 0.25 V | 25 C | published | 0.000259 | 97.329 / 97.317 ps | 0.011 | 0.003 | 0.000 |
| tree33 | 10 | 10 ohm | 0.5 V | 25 C | published | 0.99 | 134.62 / 134.61 ps | 0.010 | 0.003 | 0.000 |
| tree34 | 10 | 10 ohm | 0.25 V | 25 C | published | 0.000271 | 111.27 / 111.26 ps | 0.021 | 0.007 | 0.000 |

tree09 puts the first 100 loads on one well square and the other 100 on ten, behind 10 ohm. tree30 to tree34 take tree15's options with other seeds, FBB or temperatures. tree17, tree21, tree23 and tree24 have rho between 0.1 and 0.5, and tree25 runs near 1 as a control. Both simulators solve the same DC equations, so the current figures stay near 1e-6 of their bound. The trees of the node mix run 12 times their slowest internal pole, 1.0 ms at 85 C and 0.1 ms at 125 C, on about 1000 output times.

`make island-cost` (`scripts/island_cost.py`) runs ngspice and the own solver one after the other on each 200-load tree and prints the ratio of their wall times. ngspice's time is that of its process, with the deck read and the data written. In one run on this host the own solver took 0.73 to 1.26 times ngspice's time per tree and 0.89 times over the five trees, against the bound of 2. ngspice took 0.6 to 1.5 s and about 600 Newton iterations per tree with the tolerances above.

### Transistor-level islands

The element netlist is held to ngspice on the same elements, so a fault that both simulators share, such as a wrong n-well orientation or a poor fit, can only be seen against the cells themselves. Each island of the transistor-level set is therefore simulated with the kit's plain-netlist cells in place of the elements, and compared with the own solver on the element netlist of the same tree. The wires, taps, R_th and generators are taken by name from the element netlist (`rth`, `rw`, `rt` and `cw` parts), and each load becomes one instance of its cell's subcircuit with VPWR on the supply, VGND on ground, VPB on the load's n-well node, VNB on its p-well node, each input tied to VPWR or VGND by its state bit, and each output on a node of its own. The diodes, C0 and the leakage branch of the elements are left out.

| island | loads' mix | seed |
|---|---|---|
| `buf8` | buf_8 (0), buf_8 (1) | 1 |
| `mix` | buf_8 (0), nor3_4 (100), nor2_1 (10) | 2 |
| `nor34` | nor3_4 (100) | 3 |

Every island has 10 loads behind 1 kohm taps on both wells and R_th of 10 kohm, and is drawn at 25, 85 and 125 C and at 0.25 and 0.5 V FBB from the same seed, so the six trees of one island share their wires. `tests/cases/make_island_transistor.py` writes them to `tests/cases/island_transistor/` (such as `buf8_t25_f025.json`). An island whose loads need a withdrawn well cannot be drawn, so the script keeps its committed files or, where there are none, prints that it skipped it.

The deck is `decks/island_transistor.sp`, with one `decks/island_condition.ctl` step for each tree. The six trees of an island run in one ngspice session, because most of a session's time goes to loading the kit's models. Each step sets the temperature with `option temp`, moves both generators with `alter`, runs the transient to the element netlist's run length and the closing `op`, and writes both generators' currents and every load node's voltage. On the buf8 island every tree gives exactly the same numbers in the shared session as in a session of its own, and `tests/test_island_transistor.py` checks this for buf8_t125_f050. The session refuses trees whose supply, wires or loads differ.

| figure | bound |
|---|---|
| node voltage, every load node and output time | 5% of the FBB step |
| settling time, every load node, each simulator to its own operating point | 5% of ngspice's, or 2 ps where that is larger |
| island current at the operating point at the final FBB, each net | 5% of ngspice's + 1 pA per load |
| charge delivered by each generator since time zero, every output time | 5% of ngspice's + 0.05 fF times the FBB per load |

The delivered charge is integrated by the trapezoidal rule on each simulator's own points and then interpolated onto the output times. As in the element bench, a run whose last point lies more than 0.1 mV from its operating point is an error, and an own run that fails or does not settle counts as a solver error.

On this host a session of one buf8 tree took about 10 s and the session of all six 10.6 to 15.4 s in four bench runs, and the own solver took about 1 s per tree. The figures below are from one of those runs, each as a fraction of its bound.

| tree | slowest settling, own / ngspice | voltage | settling | current | charge |
|---|---|---|---|---|---|
| buf8_t25_f025 | 6273.2 / 6257.8 ps | 0.023 | 0.049 | 0.004 | 0.052 |
| buf8_t25_f050 | 4637.1 / 4613.4 ps | 0.023 | 0.103 | 0.004 | 0.053 |
| buf8_t85_f025 | 6201.3 / 6183.1 ps | 0.032 | 0.059 | 0.020 | 0.033 |
| buf8_t85_f050 | 6285.2 / 6255.6 ps | 0.032 | 0.095 | 0.004 | 0.049 |
| buf8_t125_f025 | 6153.6 / 6150.9 ps | 0.040 | 0.019 | 0.105 | 0.043 |
| buf8_t125_f050 | 6577.6 / 6576.5 ps | 0.040 | 0.024 | 0.006 | 0.039 |

`mix` and `nor34` need nor3_4's n-well, which is not in `models/`, so neither is drawn yet and both are listed in `signoff/pending`. With the n-well elements of the fit that misses (`tests/cases/nor3_4_nwell.json`, states 100 and 110), ten nor3_4 at 125 C held 0.043 and 0.061 on voltage, 0.033 and 0.147 on settling, 0.027 and 0.017 on current and 0.134 and 0.152 on charge at 0.5 and 0.25 V in `tests/test_island_internal_charge.py`. There the stack nodes carry a charge that arrives after 10 ns: 10.3 fC on the n-well net at 0.5 V and 4.7 fC at 0.25 V by the end of the transistor-level run, beyond what the DC current delivers, which is 2.1 and 2.7 times the charge allowance at its worst time. The test's fault (`tests/faults/drop_internal_charge.patch`) leaves the internal nodes' charges out of the netlist and the own solver, and the charge figure then reaches 3.0 and 3.9.

The elements are judged up to 1 GHz, and the transistor-level set runs only behind 10 kohm. Put in place of the elements on trees behind 10 ohm, the cells fail the island bounds. In runs of tree09, tree15, tree20, tree22 and tree28 with the kit's cells on the same wires, taps and generator (not a bench of this release, and tree30 to tree34 were not run so), the node voltage misses its bound while the loads charge on all five, and on tree28 the n-well loads also settle late, while the trees behind 1 and 10 kohm hold every bound. buf_8's n-well element keeps part of its depletion charge behind RS2, a time constant of a few picoseconds that the cell does not show above 10 GHz, so on trees behind 10 ohm the island figures are those of the elements, not of the cells.

## Reduction

A bias tree with hundreds of nonlinear loads is too large to carry into timing work, so `gatebiasnet reduce` gives each driving point (the root of each well net, behind R_th) a pi model and a reduced netlist that settles and draws current like the tree.

```
gatebiasnet reduce tests/cases/island/tree07.json
gatebiasnet reduce --nodes tests/cases/island/tree07.json
gatebiasnet reduce --play tests/cases/island/tree09.json
```

The first form prints, for each net, the pi model with the lumped conductance and Norton current, the Elmore delay of the driving point, the wire of the reduced netlist and its load groups. `--nodes` adds the Elmore delay and the voltage moments of every node, and `--play` runs the reduced netlist and the full tree in ngspice and prints both settling times and island currents.

### Linearised loads and moments

Every load is linearised at its own node voltage from the own solver's DC solution of the full tree at the final FBB, not at the generator's FBB, because the IR drop is large (200 buf_8 behind 1 kohm settle at 0.46 V). Each load gets G = dI/dV, the capacitance above its internal poles (the fast parts and the share that its internal nodes take at once through their capacitive division) and the Norton current I(v) - G v, all from one DC solution of its element (`Element.operating`). Before anything is fitted, the linearised tree is folded from the leaves into one linear load on the generator, and its current must agree with the DC island current within the current class bound (5% + 1 pA per load), or the reduction fails and names the tree.

The moments are found by path tracing on the RC tree of wires, taps and the loads' capacitances. The voltage moments m1 to m3 of every node are taken for the generator's step through R_th, so -m1 is each node's Elmore delay, and the admittance moments y1 to y3 at the driving point are those of the tree below it. No conductance enters, and neither do the internal nodes, because the resistance behind their charge is about 1e10 ohm at 25 C and would take over the pi model (case V7). The pi model is O'Brien and Savarino's, C2 = y2^2 / y3, C1 = y1 - C2 and R = -y3^2 / y2^3, with the total load conductance and Norton current lumped at its far node. Moments that admit no pi with positive parts are an error that names the driving point, and a C1 within 1e-9 of y1 from zero is written as 0. These linearised figures serve small-signal work only.

### Playback

A linearised load cannot be played back against a conducting island: 200 buf_8 behind 1 kohm have G = 1.24 mS and a Norton current of -528 uA, so such a netlist rests far from zero before the step (case S1). The reduced netlist therefore keeps the loads' own nonlinear elements.

| part | reduced netlist |
|---|---|
| generator | the tree's own, the same step behind the same R_th |
| load groups | loads whose Elmore delays from the driving point lie within 10% of the group's least, with one element per cell and state scaled by its count (every current, charge and capacitance times the count, every series resistance over it) |
| wire | a pi model fitted to what the groups leave of the driving point's three admittance moments |
| hanging | a group whose delay lies beyond the wire's far node hangs from that node, every other group from the driving point, each behind the resistance that gives it its own delay |

A group's delay is the mean of its members' Elmore delays weighted by their capacitance, and the Elmore delay of a load is sum(R_e C_e) over the wires and the tap on its path, each with the capacitance below it. Loads are grouped by delay, not by the delay over each load's own capacitance, because that resistance would put a 0.5 fF inv_1 and a 6 fF buf_8 at one place of the tree into one group on two time scales.

Because the summed elements carry the loads' capacitance, the wire's pi model carries only the wires' own (its C1 + C2 is the wire capacitance), and its far node has the delay R C2. On a small island behind 10 ohm the wire can hold more charge than the loads (43 to 72 fF of wire against 31 to 34 fF of p-well loads on tree15 and tree30 to tree34), and the outer loads charge behind the wire, not beside it. A group whose delay D exceeds R C2 therefore hangs from the far node behind (D - R C2) / C, and the wire's R becomes R C2 / (C2 + C_far), where C_far is the capacitance of the groups at the far node, so that the far node keeps its delay. The other groups hang from the driving point behind D / C. Every group keeps its own Elmore delay, and the reduced netlist keeps the tree's first three admittance moments wherever the groups hang. Grouping also keeps the current of unequal taps: with 100 buf_8 n-well loads on 950 ohm taps and 100 on 9.5 kohm behind 10 ohm (tree09), one summed load behind the pi model draws 16% too little, and the series resistance that would match the DC current is negative (cases V4 and X1). A negative or non-finite resistance anywhere in a reduced netlist is an error that names the tree, never a clamped value.

A step charges every load from zero bias, so the groups and the wire are weighed with the charge that the step delivers to each load over its final FBB, the mean of its capacitance from zero to its node voltage, and not with the capacitance at the final bias, which is larger. The charge is the running trapezoidal sum on 20001 points up to the highest node voltage of the cell and state, because an internal node's junction steps the capacitance where the node crosses zero bias (nor2_1's n-well in state 11 by 1% at 66 mV), which a Gauss rule would straddle.

The reduced netlist and the full tree run in ngspice from the same generator step, each for its own run length, and both write the driving points.

| figure | bound |
|---|---|
| settling time of each driving point, to the 1% band of its DC point | 10% of the full tree's |
| island current of each net at ngspice's DC point at the final FBB | 10% of the full tree's |

The Elmore delay of each driving point is printed beside the settling times, with the full tree's 50% delay at the driving point, which it bounds on every tree of the set. It never gates.

### Results

The figures below are from the `signoff run signoff/island.toml` of this release, each excess as a fraction of its bound. The settling figure is the worse of the two nets, and the pi model and Elmore delay are the n-well's.

| tree | groups n / p (at the far node) | pi model, n-well (C1, R, C2) | Elmore delay, n-well | settling, n-well, reduced / full | settling, p-well, reduced / full | settling | current |
|---|---|---|---|---|---|---|---|
| tree07 | 7 (2) / 7 (3) | 230.1 fF, 79.53 ohm, 2171 fF | 2400.7 ps | 6796.1 / 6795.3 ps | 4920.7 / 4920.1 ps | 0.001 | 0.005 |
| tree08 | 7 (3) / 7 (4) | 197.1 fF, 66.43 ohm, 2085 fF | 22820 ps | 44178 / 44187 ps | 31457 / 31453 ps | 0.002 | 0.000 |
| tree09 | 10 (6) / 8 (5) | 508.1 fF, 72.07 ohm, 1961 fF | 24.689 ps | 339.18 / 342.22 ps | 276.62 / 275.7 ps | 0.089 | 0.016 |
| tree15 | 6 (4) / 5 (4) | 27.02 fF, 179.1 ohm, 95.71 fF | 1.2273 ps | 28.361 / 28.564 ps | 21.553 / 21.309 ps | 0.114 | 0.000 |
| tree16 | 6 (4) / 5 (3) | 27.42 fF, 173.5 ohm, 74.28 fF | 101.7 ps | 291.52 / 292.11 ps | 264.42 / 264.71 ps | 0.020 | 0.022 |
| tree17 | 6 (4) / 6 (4) | 27.36 fF, 163.1 ohm, 82.97 fF | 1103.3 ps | 4879.1 / 4879.3 ps | 4142.5 / 4142.6 ps | 0.000 | 0.000 |
| tree18 | 10 (6) / 11 (7) | 31.48 fF, 66.55 ohm, 296.7 fF | 328.23 ps | 1550.5 / 1550.8 ps | 1192.8 / 1192.5 ps | 0.003 | 0.000 |
| tree19 | 7 (5) / 8 (6) | 21.79 fF, 83.63 ohm, 340.4 fF | 3621.9 ps | 9279.2 / 9282 ps | 7276.4 / 7273.3 ps | 0.004 | 0.001 |
| tree20 | 9 (5) / 8 (5) | 29.01 fF, 85.06 ohm, 310 fF | 3.3899 ps | 52.468 / 52.704 ps | 45.94 / 45.94 ps | 0.045 | 0.084 |
| tree21 | 10 (3) / 8 (5) | 139.8 fF, 37.61 ohm, 1107 fF | 1247.3 ps | 5673.4 / 5673 ps | 4035.9 / 4036.5 ps | 0.001 | 0.000 |
| tree22 | 11 (3) / 11 (5) | 136.7 fF, 74.61 ohm, 1014 fF | 11.504 ps | 206.63 / 209.23 ps | 158.31 / 159.22 ps | 0.124 | 0.000 |
| tree23 | 5 (5) / 5 (5) | 24.94 fF, 71.3 ohm, 174.2 fF | 1991.3 ps | 8868.7 / 8868 ps | 6455.8 / 6455 ps | 0.001 | 0.000 |
| tree24 | 8 (6) / 8 (7) | 30.69 fF, 59.41 ohm, 285.5 fF | 3162 ps | 13943 / 13943 ps | 9965.8 / 9965.4 ps | 0.000 | 0.000 |
| tree25 | 11 (3) / 10 (5) | 111.5 fF, 58.07 ohm, 875.3 fF | 9867.8 ps | 41617 / 41620 ps | 28879 / 28881 ps | 0.001 | 0.000 |
| tree26 | 5 (4) / 5 (5) | 25.51 fF, 147.9 ohm, 68.3 fF | 93.806 ps | 452.01 / 449.09 ps | 404.95 / 402.99 ps | 0.065 | 0.000 |
| tree27 | 8 (4) / 8 (6) | 38.44 fF, 70.56 ohm, 179.5 fF | 2179.3 ps | 9830.6 / 9892.7 ps | 7840.1 / 7868.5 ps | 0.063 | 0.000 |
| tree28 | 11 (7) / 12 (10) | 43.43 fF, 58.78 ohm, 222.4 fF | 2.6585 ps | 42.709 / 42.434 ps | 35.732 / 35.387 ps | 0.097 | 0.000 |
| tree30 | 6 (3) / 6 (4) | 25.79 fF, 147.3 ohm, 76.26 fF | 1.0206 ps | 21.189 / 21.093 ps | 14.633 / 14.659 ps | 0.046 | 0.000 |
| tree31 | 3 (3) / 3 (3) | 24.08 fF, 170.1 ohm, 76.95 fF | 1.0102 ps | 19.706 / 19.814 ps | 13.462 / 13.333 ps | 0.097 | 0.035 |
| tree32 | 7 (6) / 6 (5) | 26.97 fF, 148.4 ohm, 66.74 fF | 0.93713 ps | 18.889 / 18.68 ps | 12.383 / 12.326 ps | 0.112 | 0.000 |
| tree33 | 6 (4) / 5 (4) | 28.89 fF, 192.7 ohm, 103.8 fF | 1.3271 ps | 28.958 / 29.132 ps | 21.804 / 21.444 ps | 0.168 | 0.007 |
| tree34 | 7 (3) / 7 (4) | 29.55 fF, 169.1 ohm, 81.78 fF | 1.1133 ps | 23.877 / 24.048 ps | 17.199 / 17.027 ps | 0.101 | 0.000 |

The closest tree to a bound is tree33 (10 loads behind 10 ohm at 0.5 V and 25 C), which holds 0.17 on settling at its p-well driving point. The trees of ten loads behind 10 ohm hold 0.05 to 0.17, the larger trees behind 10 ohm 0.05 to 0.12, and every tree behind 1 or 10 kohm 0.07 or less. Every tree holds its island current within 0.9% of the full tree's (tree20, n-well).

tree29 puts one nor3_4 in state 100 among 199 buf_8 behind 1 kohm (case V7). It needs nor3_4's n-well, which is not in `models/`, so neither the solver bench nor the reduction bench runs it, and it is listed in `signoff/pending`. With the n-well elements of the fit that misses (`tests/cases/nor3_4_nwell.json`), a script run of this release gave a pi R of 55.9 ohm on the n-well, where case V7 found 1.29e10 ohm with the slow branch in the moments, and 0.004 on settling and 0.001 on current. tree01 to tree06 and tree10 to tree14 are listed for the same reason.

The reduction of a 200-load tree, with its own DC solution of the full tree, and the reduced netlist's ngspice run take less time than the full tree's ngspice run: at most 0.48 of it over the five 200-load trees in the run above (tree21), with the bench's other workers sharing the cores, and at most 0.76 in a `.ci/run` of the same code held to two cores of this host (tree21).

The planted fault `tests/faults/double_load_charge.patch` fits the wire to the driving point's whole moments, so that its pi model carries the loads' capacitance beside the summed elements. `tests/test_reduce.py` applies it to a copy of the tree, where the settling figure reaches 8.2 on tree07 and 4.6 on tree17.

## Sign-off

`signoff run signoff/wells.toml` re-simulates the held-out points of each corner of the locked limits (-40, -25, -10, 0, 10, 25, 55, 85 and 125 C), with their AC sweeps, from the netlist and header that signoff supplies, with the same deck templates, and `benches/wells.py` prints `current_excess` and `capacitance_excess` per cell for the wells that passed. The capacitance figure is the worst over the charge difference and C(f) up to 1 GHz, and `run.log` gives the worst of each alone. The spec rows hold both at 1 or less. A cell of the CI sample is judged on the model that `make check` has just rebuilt, and every other cell on its committed model in `models/wells/plain/`. A cell whose wells all miss (fa_1 in this release) has no bench, and its wells stand in `signoff/pending`. The bench writes the worst point and a text histogram of the normalised errors to `run.log` in its folder under `build/signoff/wells/`. Another model file can be given as the bench's second argument.

The locked limits name -25, -10, 10 and 55 C as fit temperatures beside -40, 25 and 125 C, but the fit of this release uses the three only. The bench therefore holds out every bias at those four corners, and the seven-temperature fit stands in `signoff/pending`. In the `signoff run signoff/wells.toml` of this release every published well holds its bound there, the worst being 0.80 of the capacitance allowance (mux2i_2 and a2bb2o_1 at -25 C).

The locked limits hold the class bounds as four spec rows on the bench `wells_bounds` (`benches/wells_bounds.py`). It prints `current_bound_pct`, `current_floor_pa`, `capacitance_bound_pct` and `capacitance_floor_af` from the constants in `src/gatebiasnet/wells/model.py` that every cell bench judges with, and it runs whether or not a cell has a model. The locked rows hold them at 5, 1, 5 and 50.

`signoff run signoff/island.toml` runs the bench `island_trees` (`benches/island_trees.py`) once, with no corner, because every tree carries its own temperature. It runs both simulators on every tree of the fixed set and prints `voltage_excess`, `settling_excess` and `current_excess`, the worst of each over the trees, the bounds it used (`voltage_bound_pct`, `settling_bound_pct` and `settling_floor_ps`, which the locked rows hold at 5, 5 and 2) and `solver_errors`, the trees that ended on a limit of the own solver, which the project's own row holds at 0. The worst tree, node and time of each figure go to `run.log` in `build/signoff/island/`. A failed ngspice run fails the bench.

The same configuration runs the bench `island_transistor` (`benches/island_transistor.py`), also with no corner, because each island carries its own temperatures and FBB and runs the kit's plain netlists itself. It prints one line for each island and condition and then `voltage_excess`, `settling_excess`, `current_excess` and `charge_excess`, the worst of each over the trees, which the spec rows hold at 1 or less, `islands` and `conditions`, the islands and trees that ran, and `solver_errors`, which is held at 0. An island that cannot run for a withdrawn load model must have its row `miss:island:transistor:NAME` in `signoff/pending`, or the bench fails. The worst tree, node and time of each figure, and each session's wall time, go to `run.log` (`build/island/transistor/` when the bench runs alone).

The bench `island_reduction` (`benches/island_reduction.py`) reduces every tree of the fixed set whose loads are published and plays it back against the full tree in ngspice, a pool of workers over the trees. It prints `settling_excess` and `current_excess`, the worst over the trees, which the spec rows hold at 1 or less, `reduction_bound_pct` (10), `reduction_errors`, the trees whose reduction ended on an error that names them, which is held at 0, and `cost_ratio`, the largest ratio of the reduction and playback time to the full tree's ngspice time over the 200-load trees, which does not gate. A tree that misses can be left out of the two figures only by a row `miss:island:reduction:NAME` that quotes its measured worst, and the bench fails when such a tree passes or misses by another figure. Each tree's pi models, Elmore delays, groups, settling times, island currents and times go to `run.log` (`build/island/reduction/` when the bench runs alone).

The dropped-companion fault (`tests/faults/drop_companion.patch`) leaves the junctions' G out of the matrix and keeps I(v) - G v on the right-hand side, and the island current row must fail under it. Trees with rho above 1 end on the Newton limit under the fault and count as solver errors, which are not the catch, and so do the node-mix trees whose internal-node gain is above 1 (tree26 and tree28 end on a non-finite internal node). tree17, tree21 and tree23 complete under it. In the last `signoff run` their current figures were 9.1, 3.7 and 6.3 and their settling figures 6.3, 2.5 and 4.4. On tree15 (rho 3e-4) the fault stays inside every bound, because its error of G v per junction is below the 1 pA per load floor at the DC point, and that case is listed (`miss:island:fault_tree15`).

The swapped-wells fault (`tests/faults/swap_wells.patch`) trades the two well sources in the bias fragment, and the buf_8 current row must fail under it. `gatebiasnet precheck-swap` shows first that the two wells of buf_8 differ in forward-current magnitude by more than twice the allowance in every state at 0.55 V and 25 C, so that the catch does not rest on a sign or a rail.

## Layout

| path | contents |
|---|---|
| `decks/` | the bias fragment, the DC, charge-difference and AC deck templates, the node laws of the B sources and the transistor-level island deck |
| `src/gatebiasnet/` | kit access, ngspice runs, well measurement, element, fit, the comparison of rebuilds and the report, in `island/` the trees, their netlist, the own solver, the agreement figures and the transistor-level islands, and in `reduce/` the moments, pi models, load groups and playback |
| `benches/` | the held-out bench of each cell, the class-bound bench and the three island benches, which signoff runs |
| `scripts/cost.py` | the characterisation cost of `make` (`make cost`) |
| `scripts/island_cost.py` | the own solver's wall time over ngspice's on the 200-load trees (`make island-cost`) |
| `signoff/` | the sign-off configuration, its locked limits and the list of unmet figures |
| `models/wells/plain/` | fitted elements of the wells that pass (generated) |
| `doc/wells_report.md` | the well-load report (generated) |
| `tests/` | pytest suite, `cases/` with its inputs, `faults/` with the planted bugs |
| `doc/design_review.rst` | the project's review table |
