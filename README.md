# gatebiasnet

gatebiasnet treats a forward-body-bias (FBB) island as an interconnect problem. The bias generator drives the n-well and p-well nets, and every cell on the island loads them with a junction whose current changes sign at low bias and grows exponentially with FBB, and whose capacitance grows with FBB. The project measures those loads for sky130_fd_sc_hd cells in ngspice and fits each well with a SPICE junction element, so that an island can later be solved as an RC tree with nonlinear loads.

This release covers the well-load models of sky130_fd_sc_hd__buf_8 and sky130_fd_sc_hd__nor3_4 on the kit's plain netlists. Everything else of the specification is listed in `signoff/pending`.

## Setting up

You need Python 3.11 or newer with its venv module, GNU make, ngspice 45 on PATH, the sky130A kit under `$PDK_ROOT`, and the installed `signoff` command. The project's sign-off is `signoff`, and only a run whose last line is `SIGNOFF PASS` is signed off.

```
make          # characterise and fit the well loads of the cells in scope
make check    # the same, then the tests, the sign-off run and the check of signoff/pending
```

`make` creates a venv in `.venv` and installs the Python packages that the code imports from PyPI: numpy, scipy, lmfit, liberty-parser and pytest. Each is served under its own name, so no substitute is used. networkx (island trees) and matplotlib (report plots) are also served under their own names and are added to `pyproject.toml` with the parts that import them. `.ci/run` installs the system packages it needs and calls `make check`.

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

IS and IS2 follow SPICE's diode law with TNOM at 25 C. CJO and VJ follow the linear law (tlevc=1), C0 a linear coefficient and IR an Arrhenius law. The terminal capacitance is TT g1 / (1 + RS g1)^2 + Cj(Vj2) / (1 + RS2 g2)^2 + C0, where g1 and g2 are the two junction conductances. The second diode lets the well capacitance roll off where the conduction grows, which the plain view shows at -40 C and 0 C above 0.45 V, without forcing the RS that the current needs. The fit tries the second diode in three roles, simplest first: tied to the main diode's N, EG and XTI, with its own law, and as a conduction path of its own. It takes the first role whose worst normalised error on the fit points is 0.8 or less, because the freer roles follow the three fit temperatures but stray between them. Current and terminal capacitance are fitted together, first by least squares and then by a sum of eighth powers of the normalised errors, which comes close to the worst error that the acceptance check measures.

| class | bound at every held-out point |
|---|---|
| well current | 5% of abs(I) + 1 pA |
| well capacitance | 5% of C + 0.05 fF |

A well passes only when every state's element and the state mean hold the bound at every held-out point. A well that misses is left out of `models/wells/plain/` and stands in `signoff/pending` with its worst error. `build/wells/plain/CELL.json` holds every fitted well with its fit and held-out errors, and `models/wells/plain/CELL.json` is the committed copy of the wells that pass, written by `gatebiasnet wells`.

## Results

The figures below are the held-out worst errors, as a fraction of the allowance, printed by `make` (`gatebiasnet wells`) in the run that wrote the committed `models/wells/plain/`. The signoff bench re-simulates the same points at each corner and printed the same worst values in its `run.log`.

| cell | well | current | capacitance | status |
|---|---|---|---|---|
| buf_8 | n-well | 0.16 | 0.50 | in models/ |
| buf_8 | p-well | 0.11 | 0.21 | in models/ |
| nor3_4 | n-well | 9.43 | 1.04 | misses, listed |
| nor3_4 | p-well | 0.28 | 0.46 | in models/ |

The nor3_4 n-well misses in the states that turn the PMOS stack off (101, 110 and 111 worst, at 85 C). Floating nodes in the stack add a conduction path that shows at 125 C and is below the allowance at -40 and 25 C, so the three fit temperatures determine its temperature law at one temperature alone, and the fitted element strays at 85 C.

## Sign-off

`signoff run signoff/wells.toml` re-simulates the held-out points of each corner (-40, 0, 25, 85 and 125 C) from the netlist and header that signoff supplies, with the same deck templates, and `benches/wells.py` prints `current_excess` and `capacitance_excess` per cell. The spec rows hold both at 1 or less. The bench writes the worst point and a text histogram of the normalised errors to `run.log` in its folder under `build/signoff/wells/`.

The swapped-wells fault (`tests/faults/swap_wells.patch`) trades the two well sources in the bias fragment, and the buf_8 current row must fail under it. `gatebiasnet precheck-swap` shows first that the two wells of buf_8 differ in forward-current magnitude by more than twice the allowance in every state at 0.55 V and 25 C, so that the catch does not rest on a sign or a rail.

## Layout

| path | contents |
|---|---|
| `decks/` | the bias fragment and the DC, charge-difference and AC deck templates |
| `src/gatebiasnet/` | kit access, ngspice runs, well measurement, element and fit |
| `benches/wells.py` | the held-out bench that signoff runs |
| `signoff/` | the sign-off configuration, its locked limits and the list of unmet figures |
| `models/wells/plain/` | fitted elements of the wells that pass (generated) |
| `tests/` | pytest suite, `faults/` with the planted bugs |
| `doc/design_review.rst` | the project's review table |
