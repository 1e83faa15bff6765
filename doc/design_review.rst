Design review
=============

This table holds every failing case found against the design, the fix or the reason there is none, and the test or run that covers it. A case whose part is not built yet points at its row in ``signoff/pending``, which holds it until the part exists.

Cases of the plan's review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 28 22

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - D1
     - serious
     - An ngspice reference that models each junction as a B source with ddt(Q) oscillates or stops with "Timestep too small" on a node with no other capacitance.
     - Island loads are ngspice ``D`` elements with a linear C0 and a leakage branch (``src/gatebiasnet/island/netlist.py``). An element with internal nodes is refused by name until the island carries them. Every parameter is evaluated at the tree's temperature by ``Element.at(temp)`` and written with TNOM equal to it.
     - The island bench of ``signoff/island.toml`` runs every tree of the fixed set in ngspice, the smallest (tree01, 10 loads) and the five 200-load trees among them. A failed ngspice run fails the bench, and ``agree.final_check`` fails a run whose last point lies more than 0.1 mV from its closing operating point. ``tests/test_island_ngspice.py`` runs tree01 and tree11 and finds no ``ddt(`` in the deck.
   * - D2
     - serious
     - Without series resistance the plain view's n-well at -40 C misses its bound near 0.55 V, and its capacitance falls above 0.45 V.
     - RS on the main diode, fitted with the current and the terminal capacitance together. The capacitance drop is steeper than C/(1 + RS G)^2 with the RS that the current needs (case B2), so the depletion charge sits on a second diode behind its own resistance RS2. Both buf_8 wells pass (n-well worst 0.41 of the current allowance and 0.42 of the capacitance allowance with C(f), in the ``gatebiasnet wells`` run that wrote ``models/`` with the slow branch).
     - ``gatebiasnet wells`` prints the -40 C errors at 0.425, 0.525 and 0.5375 V for both wells (buf_8 n-well 0.01, 0.01 and 0.03 on current, 0.04 and 0.40 on capacitance, in the same run). The signoff spec rows judge every held-out point.
   * - D3
     - serious
     - With the companion conductance dropped, the faulted solver converges only while rho = R sum(G) v / (N V_T) stays below 1, so most 0.5 V trees end on the Newton limit and the catch would be a solver error.
     - The fixed tree set holds tree04, tree11, tree12 and tree13 with rho between 0.17 and 0.36 (printed by ``gatebiasnet tree``), and tree14 near 0.87 as an unfaulted control. The island current at the end of the run is an agreement figure. A tree that ends on the Newton limit counts in ``solver_errors`` and is left out of the three figures.
     - The ``[[fault]]`` of ``signoff/island.toml`` (``tests/faults/drop_companion.patch``) must fail ``trees_current``. ``tests/test_island_ngspice.py`` applies the patch to a copy and holds tree12 and tree13 to a run without a solver error and a missed figure, with the unpatched copy passing tree12.
   * - D4
     - serious
     - Linearising every load at the generator's FBB understates the island current by 33% (200 buf_8 behind 1 kohm).
     - Each load is linearised at its own node voltage from the own solver's DC solution of the full tree (``reduce.linear.linearise``), and the linearised tree, folded into one linear load on the generator, must draw the DC island current within the current class bound before anything is fitted. On tree07 the lumped figures are G = 1.24 mS and a Norton current of -528 uA on the n-well.
     - The bench ``island_reduction`` reduces tree07 and tree08 with every other published tree. ``tests/test_reduce.py`` holds the check just inside and just past its bound, the folded current against a two-tap network by hand, and tree17's folded current to its island current within 1e-6.
   * - D5
     - serious
     - An n-well stored as -I_fwd(FBB) in FBB coordinates gives a negative conductance, and ngspice sees the same wrong element.
     - Every net is in volts. In the testbench each well source holds that well's FBB and the forward current is minus the source current on both wells. The island netlist places the n-well element with its anode on VPWR and its cathode on the load node, and the n-well generator steps from VDD down to VDD - FBB.
     - ``tests/test_island_solver.py`` checks the orientation of every n-well diode and the direction of both generators. The bench ``island_transistor`` of ``signoff/island.toml`` holds the own solver with the fitted elements to ten transistor-level buf_8 cells on real VPB and VNB nets, which alone can see a wrong orientation that both simulators share.
   * - D6
     - moderate
     - Growth to 0.55 V measured from the minimum of abs(I), which is zero at the sign change, depends on the grid.
     - Growth is taken from abs(I(0 V)), or from the 1e-15 A resolution where that is larger, and the report names which. The current figures come from the measured points rather than the fitted element, because the fit weighs nothing below its 1 pA floor and an element can cross zero where the measured current never does (the committed nor3_4 p-well elements cross at 1.68 mV in state 001 and 0.26 mV in state 011 at 25 C, where the measured current keeps its sign, case B10). The sign change is interpolated between the measured points that bracket it.
     - ``tests/test_figures.py`` halves the grid on the buf_8 and nor3_4 test cases and holds every move under 5 mV and 0.1 decade. ``gatebiasnet report`` refuses a larger move and prints the largest (2.78 mV on buf_8 and 1.90 mV on nor3_4 in the ``gatebiasnet report`` run that wrote ``doc/wells_report.md``).
   * - D7
     - moderate
     - A swap in the instance forward-biases both wells by 1.3 V and is caught on any cell, and signed pin currents always differ.
     - The fault trades the two well sources, so both wells stay forward biased in the right sense. The pre-check compares forward-current magnitudes and needs a difference above twice the allowance in every input state.
     - ``tests/test_precheck.py`` refuses buf_8 at 0.3 V and 25 C and accepts 0.55 V. ``make check`` runs ``gatebiasnet precheck-swap``, and the ``[[fault]]`` of ``signoff/wells.toml`` must fail ``spec:buf_8_current``.
   * - D8
     - moderate
     - The nominal library's median against the kit's tables has little margin under 25%.
     - The median is to be measured as soon as the first nominal cells exist.
     - Pending: ``unbuilt:libs:nom``.
   * - R1
     - serious
     - The plain netlists carry no junction areas, so BSIM4 gives every junction 1e-14 A and the forward current falls with temperature.
     - Both views are to be characterised. The plain view is the default and is built. The well-load report states the cause and gives the measured forward current of every reported well at 0.55 V and -40, 25 and 125 C. The default of 1e-14 A belongs to BSIM4 version 4.5, which the kit's bins select (4.7 and later give zero), so a change of version would fail the hand calculation.
     - ``tests/test_crosscheck.py`` and the report's cross-check table: buf_8 in state 1 at 25 C and 0.55 V against 19 n-well junctions with NJS 1.2556 (-1.38%) and 14 p-well junctions with NJS 1.2928 (-0.15%), within 5%. A doubled count misses by -50.7% and a swapped well by +118.6%. The two-view table is pending as ``unbuilt:wells:extracted``.
   * - R2
     - moderate
     - ngspice's default gmin of 1e-12 S puts 1.8 pA on every reverse-biased junction.
     - The session deck sets ``gmin=1e-15``, ``abstol=1e-15`` and ``reltol=1e-5``.
     - ``tests/test_spice.py`` checks that the rendered session deck holds the options.
   * - R3
     - moderate
     - At 0.55 V the conduction charge in the window is hundreds of times the displacement charge of a 10 mV step.
     - Up and down ramps of 2 ns each over the same window, C = (Q_up - Q_down) / (2 dV).
     - ``gatebiasnet report`` and ``tests/test_capacitance.py`` compare it with the AC capacitance of the buf_8 n-well in state 0 at -40 C and 0.55 V within 2% (8.320 fF against 8.331 fF, -0.13%, in the ``gatebiasnet report`` run that wrote ``doc/wells_report.md``).
   * - R4
     - serious
     - Yosys's ABC stops with an error on a library of the six specified cells.
     - Every library is to hold inv_1, nand2_1 and nor2_1.
     - Pending: ``unbuilt:design``.
   * - R5
     - minor
     - Magic writes the .ext beside the .mag it reads, which is under $PDK_ROOT.
     - The .mag is to be copied into the run folder first. Measurement of the plain view writes only into its run folder.
     - ``tests/test_pdk.py`` checks that no kit file changes during a measurement. The extraction itself is pending as ``unbuilt:wells:extracted``.

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 28 22

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - S1
     - serious
     - A pi model with the loads linearised into a constant conductance and a Norton source rests at about 0.23 V before the step on 200 buf_8 behind 1 kohm, and settles in 1.8 RC against about 3.0 RC for the nonlinear tree, 30 to 40% short of the 10% bound. Worked by calculation only, not simulated, because the reduction is not built.
     - The reduced netlist carries the loads' own elements, summed per cell and state in groups of similar Elmore delay (case X1), and a pi model for the wires. The linearised moments and pi model serve small-signal figures only.
     - The bench ``island_reduction``: tree07 holds 0.001 on settling and 0.005 on current, tree08 0.002 and 0.000, in the ``signoff run`` of this release. ``tests/test_reduce.py`` shows four loads of one state summed into one element of count 4, the island currents within the own solver's Newton tolerance of 1e-6.
   * - S2
     - serious
     - The plan allowed a class bound up to twice as wide with a measured reason, and the locked wells limits hold no class bound, so a wider bound would pass unseen.
     - The project has no wider bound. 5% + 1 pA and 5% + 0.05 fF hold for every cell, and a well that misses is left out and listed. The locked wells limits now hold the four bounds as spec rows on the bench ``wells_bounds``, which prints the constants that every cell bench judges with and runs whether or not a cell has a model.
     - The four locked rows in ``signoff/wells.toml``. ``tests/test_wells_bounds.py`` shows that the printed figures follow the constants, and ``tests/test_model.py`` pins them.

Cases found while building
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 28 22

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - B1
     - moderate
     - SPICE's default temperature law makes CJO rise and VJ fall with temperature, but the plain view's well capacitance falls with temperature at every bias (buf_8 n-well at 0.3 V: 10.21, 9.68 and 9.22 fF at -40, 25 and 125 C, in ``build/wells/plain/`` from ``make``). A linear VJ law left free also made the held-out 85 C capacitance run away (150 times the allowance, in a one-off fit of the first element that no committed run repeats), because VJ(T) reached the bias.
     - CJO and VJ follow the linear law (tlevc=1: CTA, TPB) and C0 a linear TC0. The fit holds VJ above 0.3 V and CJO positive at -40 and 125 C, which bounds both over the range because the law is linear.
     - The held-out points at 0 and 85 C in every bench run.
   * - B2
     - serious
     - The buf_8 n-well capacitance at -40 C drops from 10.9 fF at 0.40 V to 8.1 fF at 0.525 V and rises to 8.3 fF at 0.55 V (measured by ``make``). A one-off AC sweep from 1e5 to 1e9 Hz agreed and showed that the p-well bias does not move it. One diode gave a worst of 1.54 on held-out points in the first ``make`` run, because the drop is steeper than C/(1 + RS G)^2 with the RS that the current needs.
     - The depletion charge sits on a second diode behind its own resistance RS2, so it rolls off where the second diode conducts. The second diode is first tied to the main diode's N, EG and XTI. The form was chosen after the held-out misses of the one-diode element were seen, and the held-out points still never enter the fit.
     - The spec rows of ``signoff/wells.toml`` (buf_8 n-well worst 0.41 and 0.42 in the ``gatebiasnet wells`` run that wrote ``models/``).
   * - B3
     - serious
     - In the nor3_4 states that turn off the PMOS stack (101, 110, 111), floating internal nodes add conduction that is 50% of the n-well current at 125 C and 0.3 V and below the allowance at -40 and 25 C. The three fit temperatures then set its temperature law at 125 C alone, and the fitted element strays at 85 C (worst 10.29 at 0.55 V in state 110, in the ``make`` run of the first release).
     - The well current is split by conduction path (case H2). The junctions on internal stack nodes belong to the element's internal nodes (case W2), whose channels are fitted to each device group's current, gm, gds and gmbs at all three fit temperatures. In the fit that wrote ``models/`` with internal nodes, nor3_4's n-well holds 0.75 on the held-out current (state 101, 125 C, 0.2875 V) and misses by 1.06 on C(f) at 0 C and 0.55 V (state 011, case B20).
     - The nor3_4 rows of ``signoff/wells.toml`` at all five corners.
   * - B4
     - minor
     - In one-off ngspice runs made before the window change, the AC capacitance of the buf_8 n-well at 125 C and 0 V (9.16 fF) lay 8% above the charge-difference value with a window centred on 0 V (8.46 fF), while the two agreed within 1% at the eleven other points tried. The cause is case B5.
     - The charge-difference window no longer crosses zero bias (case B5). The AC cross-check is taken at -40 C and 0.55 V, where conduction is largest.
     - ``tests/test_capacitance.py``.
   * - B5
     - moderate
     - The kit's body charge steps at zero bias. On the buf_8 n-well at 25 C the AC capacitance is 9.44 fF at -1 mV and 8.15 fF at +1 mV, so a charge-difference window from -5 to +5 mV reports the average (8.78 fF), about 0.6 fF above the forward-bias curve, and no smooth element can pass both that point and the 25 mV midpoint.
     - At 0 V the window runs from 0 to 10 mV, inside the specified FBB range. Every other window stays centred.
     - ``tests/test_capacitance.py`` measures the step (9.443 fF below, 8.153 fF above), and ``tests/test_measure.py`` checks the window at and just past 0 V. The fit runs and the signoff bench share ``cap_window``.
   * - B6
     - moderate
     - A second diode with its own N, EG and XTI can trade places with the main diode and reach the XTI bound of 40, which follows the three fit temperatures but strays between them.
     - The roles are tried simplest first (tied, own law, own conduction path), and the first whose worst error on the fit points is 0.8 or less is taken. A role choice that another host could decide the other way leaves the element unsettled (case B7), and a freer role that does not converge is dropped (case B9).
     - The held-out points at 0 and 85 C in every bench run.
   * - B7
     - serious
     - The role threshold of 0.8 can be decided either way by a last-digit difference. In probe runs of this session the nor3_4 n-well scored 0.8185 in state 011, and in state 111 a freer role scored 0.7991 under the default numeric kernels and 0.7948 under numpy's baseline kernels with OpenBLAS on its Sandybridge core.
     - A score within 0.01 of 0.8, or two lowest scores within 0.01 of each other, leaves the element unsettled. An unsettled element keeps its well out of ``models/``, and the well is listed with the state and the reason.
     - ``tests/test_fit.py`` (role choice on both sides of the band and in both orders, well status with an unsettled element). nor3_4's n-well state 111 in ``miss:wells:sky130_fd_sc_hd__nor3_4:n-well``.
   * - B8
     - moderate
     - The capacitance start was chosen by its score before the joint stage, so two nearly equal starts led to different optima. nor3_4's p-well in state 010, whose data match states 001 and 100, fitted to 0.135 and 0.261 of the allowance on the fit points under the default numeric kernels and to 0.324 and 0.182 under numpy's baseline kernels with OpenBLAS on its Sandybridge core, in two probe runs of this session that differed in nothing else. The two elements lay 0.22 of the allowance apart at -40 C and 0.525 V.
     - Every start is carried through the joint stage and the lowest cost is kept.
     - The two-kernel run of case H1, in which states 001, 010 and 100 give the same element.
   * - B9
     - moderate
     - In the shunt role the two diodes trade temperature laws (EG down and XTI up on one, the reverse on the other) while the cost keeps falling, and trust-region-reflective steps towards the bounds of 40 never meet the tolerance (nor3_4 n-well, state 011, over 100000 evaluations). The same crawl held EG above its old lower bound of 0 in the tied role of state 010.
     - A freer role whose fit does not meet its tolerance is dropped, named in the cell's build file, and the tied role must settle. EG, EG2 and EA may be negative on the plain view, so no bound lies inside their optimum.
     - ``tests/test_fit.py`` (a dropped shunt role, a tied role that must converge, the evaluation limit as an error).
   * - B10
     - moderate
     - nor3_4's p-well current at 0 V is -7.7e-21 A in state 001 and of the same order in every state but 000, far below the resolution of the measurement. Growth counted from it would read about 14.7 decades at 25 C, a figure of the solver's tolerance rather than of the cell.
     - Growth is counted from the 1e-15 A resolution where abs(I(0 V)) lies below it, and the report marks it "(from resolution)". A current that keeps its sign above the resolution is reported as "no crossing in 0 to 0.55 V".
     - ``tests/test_figures.py`` (growth names its base, a measured state with no crossing, an exact zero on a grid point).
   * - B11
     - minor
     - ngspice stores a ``meas`` result with seven significant digits, whatever ``numdgt`` holds. On the buf_8 n-well at -40 C and 0.55 V the two ramp charges are -6.013381e-13 and -6.011723e-13 C (ngspice log of the ``make`` run), so the capacitance has a resolution of about 5e-18 F, 0.06% of its value.
     - None in this release. The resolution is about 1% of the capacitance allowance at the worst point, and the AC cross-check agrees within 0.13% there.
     - The AC cross-check of case R3.
   * - B12
     - moderate
     - A committed report can fall out of step with the models and measurements that a rebuild gives, and nothing would show it.
     - ``make check`` writes the report again from the rebuilt measurements and the committed models, and holds the committed one to it. The text must match, and every number must lie within two units of its last printed digit or 1% of its value, whichever is larger, so that a histogram count or a last digit can move on another host.
     - ``tests/test_report.py`` (moves inside and just past the tolerance in both orders, changed text, a lost line) and the ``report`` target of ``make check``.

   * - B13
     - moderate
     - The direct sum holds the reverse-biased junctions on nodes at the other rail's level, a nearly constant -4.7e-14 A on nor3_4's n-well in state 101, which no diode carries. Near 0.025 V at 125 C the direct sum changes sign, so a diode fitted to it relative to its size would be pulled towards a smaller IS.
     - The measurement records the reverse share of the direct sum on its own. The forward share goes to the two diodes, and the reverse share joins the remainder on the leakage branch, whose I_r = IR (1 - V / VR) holds a constant.
     - ``tests/test_paths.py`` (classes and sums on measured rows). ``build/wells/plain/CELL.json`` records the worst relative residual of each part of every element.
   * - B14
     - serious
     - One element fitted to the mean of the states' measurements missed on nor3_4's n-well (1.35 of the capacitance allowance at 0 C and 0.55 V, in a ``gatebiasnet fit`` run of this release before the change), because the mean of C-V curves that roll off at different currents is not the curve of one element. The same element form had missed there in the first release (1.23).
     - The state mean is the average of the state elements, each at 1 / states (``model.Average``), so every part stays as built and ngspice can run it as the elements with their area scaled. The cell file names the states it averages.
     - The mean's held-out points in every bench run (nor3_4 p-well mean 0.31 on capacitance with C(f) in the ``gatebiasnet wells`` run that wrote ``models/``). ``tests/test_fit.py`` checks the mean entry and its unsettled case, and ``tests/test_stack.py`` the average in both orders.
   * - B15
     - moderate
     - On a well with one forward junction (inv_1's n-well in state 1) the tied role's two diodes, which share one law, swap roles along a valley (IS and RS against IS2 and RS2), and the joint stage ran to its limit of 100000 evaluations.
     - The tied copy's IS2 is anchored at a tenth of IS, like the other valleys.
     - inv_1's rows of ``signoff/wells.toml``. ``make`` settles every element of the five cells.
   * - B16
     - moderate
     - One of the three capacitance starts of nor2_1's n-well in state 01 (VJ 1.5 V) ran RS2 to its bound of 10 kohm at a cost of 2.85 and crawled to the evaluation limit, which left the element unsettled although the other two starts converged.
     - A start whose stages do not meet their tolerance is dropped and named in the build file (``dropped_starts``), and the role is unsettled only when every start is. A dropped start has no end point, so it cannot be the lowest cost on any host.
     - ``tests/test_fit.py`` (one start dropped, every start dropped).
   * - B17
     - minor
     - The leakage branch is linear in V, and the remainder it carries is not (on nor3_4's n-well in state 101 it falls from 6.0 pA at 0 V to 1.8 pA at 0.55 V with a rising slope). Fitted relative to its size over the whole range, the branch is up to about 14% off on buf_8's n-well, and buf_8's n-well held-out current rose from 0.08 to 0.41 of the allowance (state 0, -40 C, 0.0125 V, where the leakage is most of the pin current). A joint fit of the leakage with the diodes on the pin current less the internal sum brought buf_8's n-well back to 0.08 in one ``gatebiasnet fit`` run, but its p-well then missed at 85 C (9.97).
     - None in this release. No well misses by its leakage branch, and a leakage form with curvature would need a controlled source in place of the resistor and current source.
     - The held-out rows of every cell.
   * - B18
     - serious
     - The stack path's feed and drain trade their activation energies along a valley when the internal sum lies below the resolution at -40 C, so that two temperatures set the node. On mux2i_2's n-well in state 101 a change of the node solution at the rounding level (Newton steps in place of 64 halvings, case B19) moved the free fit from 0.31 to 5.21 of the held-out current allowance (85 C, 0.35 V). That fit had EAF 2.1 and EAD 2.9 eV and gave 0.01 times the measured internal sum at 0 C and up to 107 times it at 85 C, with the same residual on the fit points (1.75).
     - Weak anchors hold EAF and EAD at 0.5 eV with a scale of 1 eV, as for the other valleys (case H1). In one-off fits from the ``make`` measurements, the anchored fit of the same state gave 0.75 to 1.48 times the measured internal sum at 0 and 85 C, and the stack fits of nor3_4 (state 101) and fa_1 (states 000 and 111) did not move.
     - Withdrawn with the stack path: the internal nodes (case W2) take their junction law from the device table and fit no activation energy of a feed or drain. ``tests/test_stack.py`` was removed with the path.
   * - B19
     - moderate
     - Characterisation cost 7.5 to 25.3 s of one core per input state and temperature in the ``make cost`` run of the cell release, and 9.4 to 43.4 s with the sweep and the slow branch (the ``gatebiasnet wells`` run that wrote ``models/``), against a budget of 4 s. The measurement alone takes 1.9 to 8.0 s. Each ngspice session loads the kit's models in about 7 s, which dominates the cells with few states. The fit takes 3.4 to 21.7 s per state and temperature, from finite-difference Jacobians at a tolerance of 1e-10, three capacitance starts per role, and a stack node found by 64 halvings in every evaluation.
     - In part. The stack node is now found by 12 halvings and Newton steps inside the bracket, which fall back to the full halving where they do not settle. This took the stack-path fit of mux2i_2's n-well in state 101 from 27 to 7 s of one core, and moved the committed models of nor3_4, nand2_1 and nor2_1 by at most 0.0103 of the allowance. Analytic Jacobians and one session per cell are not built. The budget stands in ``signoff/pending`` with its measured figures.
     - ``make cost`` prints the figures. The stack path and its halving are gone with the internal nodes (case W2); the cost of the internal-node fit is in the closing row of ``signoff/pending``.
   * - B20
     - serious
     - mux2i_2's n-well (state 101), fa_1's n-well (state 110 with internal nodes, 101 before) and p-well (state 001), and nor3_4's n-well (state 011) miss the capacitance bound at 0 C and 0.55 V (1.39, 2.10, 1.21 and 1.06 in the fit that wrote ``models/`` with internal nodes) while their fit points hold 0.8, so the elements follow the -40 and 25 C curves but not the roll-off between them. The measured capacitance at 0.55 V is not monotonic in temperature (mux2i_2's state 101 reads 8.46, 7.71 and 8.35 fF at -40, 0 and 25 C), and the fitted CJO and VJ laws (CTA 0.0063, TPB -0.0051 on nor3_4's state 011) put a dip at -20 C that the measurement does not have.
     - None in this release. The wells stand in ``signoff/pending`` with their errors. In one-off fits with CJO and VJ held constant in temperature, as the device law measures the kit's junction charge (``models/devices.json``, TCJR 0), nor3_4's state 011 held 0.66 and mux2i_2's state 101 0.53, but nor3_4's state 101 rose from 0.97 to 1.13 (charge difference, 0 C, 0 V), buf_8's n-well from 0.42 to 0.83 and fa_1's states still missed (1.65 and 1.12), so the change was not taken. A later trial traced the miss to the bias shape of the second diode's roll-off rather than its temperature law: at 0.55 V the data's g2 RS2 grows e-fold every 45 mV at 0 C and 55 mV at 25 C against the element's 32 mV (N 1.256), and the RS2 it implies on nor3_4's state 011 runs 1292, 898 and 1127 ohm at -40, 0 and 25 C, which no temperature coefficient follows. Second-order temperature terms on CJO, VJ and C0 (1.02 to 1.20) and a temperature coefficient on RS2 (1.02) did not help. A forward knee current on the second diode (SPICE's IKF) brought nor3_4's state 011 to 0.53 and mux2i_2's state 101 to 0.58, but nor3_4's state 101 stayed at 0.97 from its internal nodes, state 000 became undecided (both roles at 3.7393 on the fit points), and the fits took two to four times as long, so it was not taken in this release either.
     - ``gatebiasnet pending --models`` in ``make`` and ``make check``.
   * - B21
     - serious
     - o311ai_1's n-well in state 11111 floats two nodes in series in its PMOS stack (A1, A2 and A3 off), and one stack path carries both at their count-weighted mean voltage. At 85 C the path gives 3.1 to 4.7 times the measured internal sum, and the pin current misses by 2.12 of the allowance at 0.25 V (n-well alone), in a one-off split of that state at 85 C.
     - The internal nodes carry each floating node of the stack as a node of its own (case W2). The well stands in ``signoff/pending`` while it misses.
     - ``gatebiasnet pending --models``.
   * - B22
     - moderate
     - On a2bb2o_1's n-well (10 of 16 states) and o311ai_1's n-well (8 of 32) the freer roles converge on the tied role's element, so the two lowest scores agree to four digits and the role choice is refused as undecided, although either choice gives the same element. Their scores on the fit points are 0.85 to 1.84, from the capacitance at -40 C and 0.45 to 0.5 V, so these wells miss either way. Taking the lowest-scoring role gave held-out errors up to 3.24 (a2bb2o_1, state 0100, capacitance at 0 C and 0.55 V on the n-well alone) in one-off fits.
     - Where two roles reach the same score, or a score lies within 0.01 of 0.8, and their elements agree within 0.01 of the allowance at every fit point (current, charge difference and sweep), they are one element and the simpler role is kept (``fit.choose`` with ``fit.agree``). Ties whose elements differ stay unsettled (case B35).
     - ``tests/test_fit.py`` (tied roles in both orders keep the first role; elements 0.005 and 0.02 of the allowance apart agree and do not, in both orders). The ``not settled`` lines of ``gatebiasnet fit``.
   * - B23
     - moderate
     - CI rebuilds three cells only, so a committed model or report part of another cell that no longer matches its fit would not be caught by CI's compare and report check.
     - The signoff benches judge every committed model at the held-out points of each corner, which they simulate themselves, and ``gatebiasnet pending --models`` refuses a miss row for a published well. ``make`` checks every miss row against its fit and writes the whole report.
     - ``tests/test_report.py`` (the sample's part of a two-cell report is the report of that cell alone), ``tests/test_pending.py`` (a listed well that is published), and the bench rows of every cell.
   * - B24
     - serious
     - With ``chgtol=1e-19`` ngspice stopped on tree12 (30 loads, 10 kohm, 0.25 V, -40 C) with "Timestep too small" at 1.05e-14 s, trouble at ``vpwr#branch``, so the reference could not judge the tree.
     - Both simulators use ``chgtol=1e-16`` in the truncation test, still far below ngspice's default of 1e-14. With it ngspice runs every tree of the set.
     - The island bench, which runs tree12 in ngspice.
   * - B25
     - serious
     - A truncation test on the charge alone let the trapezoidal rule ring on the stiff root node behind 10 ohm. On a one-load probe tree (buf_8 at -40 C and 0.25 V behind 10 ohm, run once in both simulators while the solver was built) the own solver's island current alternated between -7.4 and +1.7 nA around -2.8 nA at the end of the run, while ngspice, whose test also bounds the charge's current, gave -2.81 nA. With SPICE's test both simulators still ring by about 13% of a 1.2 nA current on tree04, each with its own phase.
     - The own solver takes SPICE's truncation test, the larger of a current tolerance (abstol + reltol times the charge's current) and a charge tolerance over the step. The island current at the end of the run is the mean of the last two stored points in both simulators, which carry the alternating error with opposite signs.
     - ``current_excess`` of the island bench (tree04 at 0.004 of its bound), and ``tests/test_island_settle.py`` for ``agree.end_current``.
   * - B26
     - moderate
     - nor2_1's p-well in state 01 fits RS = 3.5e-36 ohm. Its conductance of 2.8e35 S cancelled every other entry of its load node, and the own solver's elimination met an exact zero pivot (a singular matrix at the end of the ramp).
     - ``netlist.series`` writes an RS below 1 uohm as 0 for both simulators, which moves the element's current by less than 1e-30 V times its conductance.
     - ``tests/test_island_netlist.py`` (RS just below and just above the floor), and tree06, tree12, tree13 and tree14, which carry nor2_1 in state 01.
   * - B27
     - moderate
     - A stack node closes a loop of its own under the dropped-companion fault, because its junction is its only large conductance. Ten nor3_4 loads in state 101 give rho 10.9 behind 10 ohm at 0.25 V, so a tree with that state cannot serve as a low-rho tree at any R_th.
     - None needed in the solver. The low-rho trees use loads whose rho stays below 0.5 (tree12 and tree13 have no internal nodes, tree04 and tree11 carry the other stack states at 125 C).
     - The loop gain that ``gatebiasnet tree`` prints for every tree of the set.
   * - B28
     - minor
     - On the 10- and 50-load trees the own solver takes 2 to 20 times ngspice's wall time (0.4 to 0.7 s against 0.03 to 0.2 s), because each Newton iteration costs a fixed number of numpy calls whatever the size of the tree.
     - None. The plan's bound is set on the 200-load trees, where the own solver takes 0.73 to 1.26 times ngspice's time.
     - ``make island-cost``.
   * - B29
     - serious
     - An AC analysis at exactly 0 V falls on the reverse side of the kit's body-charge step, where the charge difference's window (0 to 10 mV) does not: nor3_4's n-well in state 100 at 125 C reads 6.13 fF at 1 GHz at 0 V and 5.85 fF at 50 mV, so the sweep at 0 V sat above both neighbours.
     - The sweep of a 0 V point runs at 5 mV, the centre of the charge difference's window, on both wells where both sit at 0 V (``measure.with_sweeps``), and its rows carry that bias.
     - ``tests/test_sweep.py`` (a 0 V point sweeps at 5 mV, with one and with both wells at 0 V).
   * - B30
     - serious
     - The plan's branch conductance GS0 exp(V / (NS V_T)) with one NS cannot follow nor3_4's n-well in state 100: the step's conductance is flat in FBB at -40 C (3.7 pS at 0 V, 3.5 pS at 0.55 V) and grows by 75 mV per e-fold at 25 C, 118 mV at 85 C and 141 mV at 125 C. With the fast part of the committed element held, the best branch of that form missed the fit points by 1.06 and the held-out points by 1.39 in a one-off fit.
     - GS = GS1 A(EAS1) + GS2 A(EAS2) exp(V / (NS V_T (1 + TNS (T - TNOM)))), with A an Arrhenius factor, so the first term holds the cold conductance and the second the subthreshold channel. The same one-off fit gave 0.44 on the fit points with TNS.
     - Withdrawn with the slow branch, which the internal nodes replace (case W2). ``tests/test_slow_fit.py`` was removed with it.
   * - B31
     - serious
     - A floating stack node does not give a single step. nor3_4's n-well in state 111 at 125 C and 0.55 V dips from 9.62 fF at 1 kHz to 9.36 fF near 400 kHz and climbs back to 9.48 fF, and nor2_1's state 11 shows a small step near 500 Hz at -40 C and a larger one that moves from 3 kHz at 85 C to 500 kHz at 125 C. The slow branch misses every such state (nor3_4 state 111 held-out 4.33, nor2_1 state 11 2.41, nand2_1 state 00 1.45), which takes those three wells out of ``models/``. In one-off fits a depletion charge on the stack path's own node, driven through the path's feed, drain and junction conductances, reached 1.96 on nor3_4 state 111 but 45.9 on state 101 at 85 C, because the path's DC fit leaves those conductances loose where the internal sum lies below the resolution.
     - The internal nodes of each state are nodes of the element (case W2). nor3_4's state 111 holds 0.42 on held-out C(f) and nor2_1's state 11 0.36, and nor2_1's n-well and nand2_1's p-well now stand in ``models/``.
     - The held-out C(f) rows of ``signoff/wells.toml``, and the ``miss:wells`` rows of ``signoff/pending`` for the wells that still miss.
   * - B32
     - moderate
     - With the sweep in the role stages, its some forty points per charge difference outweighed the currents through RS: nor3_4's n-well in state 100 took the shunt role and its held-out current rose from 0.16 to 1.45.
     - The role is chosen on the currents and charge differences alone, as before. Only then are the capacitance parameters that carry no current, and the internal nodes' capacitances, fitted to the charge difference and the sweep together (``fit.fit_well``).
     - The held-out current of every well.

Cases found at the first review of the project
----------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 28 22

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - H1
     - serious
     - On a clean clone on another host (AMD EPYC, no AVX-512) ``make`` rebuilt both committed models with every parameter moved in its sixth digit, buf_8's n-well held-out current came out 0.144 against the committed 0.164, and CI failed because the pending row quoted 9.43 where the rebuild measured 9.41. On this host the old fit gave buf_8's n-well in state 0 a held-out current of 0.108 under the default kernels and 0.044 under numpy's AVX2 kernels with OpenBLAS on its Sandybridge core (probe runs of this session). The cause: the joint stage ended on its limit of 20000 evaluations, so its end point depended on the path. The eighth-power stage weighed small residuals by their sixth power and left the optimum flat. M and VJ ran along a valley to M's bound, RS2 traded against IS2, and the bound of 0 on EG and EA lay inside the optimum.
     - Every stage is least squares with steps scaled by the Jacobian and ends on its tolerance, and its evaluation limit is an error. The eighth-power stage is gone. M is held at 0.98, and weak anchors hold the other valleys. Every capacitance start runs through the joint stage (case B8), and role choices near a threshold are refused (case B7). The numeric packages are pinned. The pending check accepts a listed worst error within 5% of the measured one.
     - ``make check`` runs ``gatebiasnet compare`` (every fit and held-out point within 0.05 of the allowance, tested in ``tests/test_compare.py``). ``tests/test_fit_kernels.py`` fits buf_8 in state 0 under two kernel sets and holds them within 0.01. ``tests/test_pending.py`` covers the 5% rule. In a run of this session, ``gatebiasnet fit --build`` under numpy's baseline kernels with OpenBLAS on its Sandybridge core and four threads gave every settled element of both cells within 1.4e-4 of the allowance of the ``make`` run that wrote ``models/``, with the same roles and statuses.
   * - H2
     - serious
     - nor3_4's n-well in state 101 at 0.55 V: the junctions on the floating PMOS-stack nodes carry 6.9e-16, 2.1e-12, 1.7e-10 and 1.4e-9 A at -40, 25, 85 and 125 C. Fitted to the pin current alone, the path shows at 125 C only, the two diodes trade roles, and the element gave 3.1e-8 A at 85 C against 5.85e-8 A.
     - Every DC fit point records BSIM4's ``ibd`` and ``ibs`` of every transistor and every node voltage, and the measurement sums each well's junctions into forward, reverse and internal ones (``src/gatebiasnet/wells/paths.py``). Each part is fitted on its own at the three fit temperatures (case V3), and the whole element is judged on the pin current.
     - The nor3_4 rows of ``signoff/wells.toml``. ``tests/test_crosscheck.py`` and the report's cross-check table hold the internal sum of state 101 at 125 C and 0.55 V against 16 junctions x 1e-14 A at each node's own forward voltage (0.391 V, NJS 1.2556): 1.410e-9 A measured against 1.410e-9 A, +0.03%, within 5%. A doubled count, a lost node, a negated sum and a sum with ``ibd`` and ``ibs`` swapped all fail there. ``tests/test_paths.py`` checks that the two sums and the remainder make up the pin current on measured rows.
   * - V1
     - serious
     - A node classed internal when it sits more than 1 mV from both rails moves buf_8's output X between classes from one fit point to the next, because X sags 33 mV below VPWR at -40 C and 0.55 V.
     - The class is set once per state from the netlist and the input vector: a node is internal when no path of conducting transistors ties it to a rail or an output, or the stack passes it only at its weak level (``nodes.internal_nodes``, case X6). No voltage enters it.
     - ``tests/test_paths.py``: X of buf_8 in state 1 stays forward at 0 V and at -40 C and 0.55 V (one ngspice run, X at 1.7666 V), and nor3_4's stack nodes are internal in one state and direct in another.
   * - V2
     - serious
     - A single diode in the well's FBB cannot follow a stack node whose forward voltage is set by the off transistors' leakage (local emission coefficient from 1.3 to 2.6 on nor3_4 in state 101 at 125 C).
     - The stack is modelled as built, with each internal node a node of the element (case W2), which replaces the one-node stack path.
     - The nor3_4 rows of ``signoff/wells.toml``. ``tests/test_node_block.py`` holds the node solution from a far start and a one-node C(f) to its closed form; the element check of ``doc/wells_report.md`` runs a node block in ngspice.
   * - V3
     - moderate
     - Residuals scaled by the 1 pA floor leave a part of a few pA free (the internal sum is 2.1 pA at 25 C), and fitted elements cross zero where the measured current never does.
     - Each part is fitted relative to its own size down to 1e-15 A. Research figures of current come from the measured points, and a current that keeps its sign above 1e-15 A is reported as "no crossing in 0 to 0.55 V".
     - ``tests/test_figures.py`` (two crossings, none, an exact zero) and the report's research figures.
   * - V4
     - serious
     - Summed nonlinear loads at a pi model's far node draw 16% less island current than the full tree when the taps are unequal, because the moments weight resistance by charge.
     - One series resistance cannot repair it (case X1). The loads are summed per group of similar Elmore delay, each group behind the resistance that gives it its delay, and the summed elements carry the loads' capacitance, so the wire's pi model carries only the wires' own. The fixed tree set holds the unequal-tap tree (tree09: 200 buf_8, the first 100 on one well square and the rest on ten, behind 10 ohm at 0.5 V).
     - The bench ``island_reduction``: tree09 holds 0.089 on settling and 0.016 on current, 0.16% of the full tree's island current, in the ``signoff run`` of this release. ``tests/test_reduce.py`` holds the wire's C1 + C2 to the wire capacitance, and under ``tests/faults/double_load_charge.patch``, which leaves the loads' capacitance in the wire's pi model, finds the settling figure above 1 on tree07 and tree17 (8.2 and 4.6 in a run of the test).
   * - V5
     - moderate
     - A well near its bound passes on one host and misses on another (nor3_4 states at 1.01 and 1.04 in the first build), and locked bound rows on a cell's bench would fail when that cell has no model.
     - A well enters ``models/`` only at 0.95 or less. The locked bound rows sit on the bench ``wells_bounds``, which always runs.
     - ``tests/test_fit.py`` (well status at 0.95 and just past it), the four locked rows.
   * - M1
     - moderate
     - Of 24 single-line mutants of the well code drawn at random, nine survived the tests, two of them equivalent: input levels inverted in ``measure.state_step``, the non-finite check of ``fit.WellData`` removed, ``fit.well_data`` taking the other well's FBB, the last fit stage's exponent squared, the cell bench judging wells that miss and its import guard removed, and ``spice.pool_map`` entering its pool with no job.
     - A test for each. The exponent mutant no longer applies, because the eighth-power stage is gone (case H1).
     - ``tests/test_measure.py``, ``tests/test_well_data.py``, ``tests/test_wells_bench.py`` and ``tests/test_spice.py``. Each mutant was applied again to a copy of the tree in a one-off run of this session and failed its test.

Cases of the slow-charge review
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 28 22

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - W1
     - serious
     - nor3_4's n-well in state 100 at 125 C and 0.55 V holds 7.25 fF at 1 GHz and at a 2 ns ramp but 9.80 fF at 1 kHz, and the element fitted to the fast part missed the slow capacitance by 4.9 allowances. nor2_1 (state 10) and nand2_1's p-well (state 10) show the same.
     - Every capacitance point carries an AC sweep from 1 Hz to 10 GHz at five points per decade (held-out points at the midpoints), and the held-out capacitance class judges C(f) up to 1 GHz beside the charge difference. The slow branch first built for it is replaced by the internal nodes of each state (case W2).
     - The capacitance rows of ``signoff/wells.toml``, whose benches sweep every held-out point. In the fit that wrote ``models/`` with internal nodes, nor3_4's n-well in state 100 holds 0.52 on held-out C(f) and nand2_1's p-well in state 10 stands in ``models/``.
   * - V6
     - serious
     - A branch resistance that depends on temperature alone misses C(f) by 3.65 allowances at 125 C on nor3_4's state 100, because the step moves 33 times in frequency from 0 to 0.55 V.
     - The slow branch with two Arrhenius terms was built first (case B30). The internal nodes replace it (case W2): each channel carries its own Arrhenius law on the specific current, a linear law on the threshold and the body effect of the FBB.
     - The held-out C(f) rows at 0 and 85 C of every well with internal nodes (nor3_4's state 100 holds 0.52).
   * - V8
     - serious
     - Judged up to 10 GHz, the element misses the kit's body-network roll-off (buf_8's n-well from 11.38 fF at 1 kHz to 9.51 fF at 10 GHz) by 1.26.
     - The fast capacitance parameters are fitted to the sweep with the charge difference, C(f) is judged up to 1 GHz, and the report states the roll-off above it from the measured sweep.
     - The held-out C(f) rows; the band statement of ``doc/wells_report.md``. The bench ``island_transistor`` keeps the island's own time constant near 1.5 ns with R_th of 10 kohm (case B40).
   * - V10
     - moderate
     - A second simulation at 1 kHz cannot see the conductance that sets a slow node: doubling it moves C by 0.15% there, against 8.7% at the step.
     - ngspice's AC analysis of a netlist of the node block (``decks/node_block_ac.sp``: each channel as a B source with the EKV expression written out, each junction group as a ``D`` element with a capacitor of its charge at the DC point, GIDL as a B source) is held to the project's C(f) within 2% at each pole frequency of nor3_4's state 111 at 85 C and 0.005 V, and its DC node levels within 1 mV. By hand, the pole of a one-node state, its conductance over its capacitance, is held within 5% of the frequency where the element's C(f) is halfway through its step. The circuit's 2 us ramp charge difference is held to its 1 kHz AC value within 2% (nor3_4 state 010, 125 C, 0.55 V).
     - ``tests/test_element_crosscheck.py`` (the first channel of a block doubled by ``tests/faults/double_channel.patch`` misses by 12.5%; a hand pole over twice the capacitance misses) and the report's cross-check table.

Cases of the internal-node change
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 28 22

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - W2
     - serious
     - nor3_4's n-well in state 111 at 85 C: C(f) falls 9.90 to 7.29 fF near 1 kHz at 0.005 V, is flat within 0.04 fF at 0.25 V, and dips 9.70 to 9.43 fF and back to 9.53 fF at 0.5 V. The one slow branch missed by 4.33 allowances, because the two stack nodes give steps of opposite sign.
     - The internal nodes of each state are nodes of the element (``model.NodeBlock``): each node's junctions from the device table (``models/devices.json``, measured once per device type), one EKV channel per device group fitted to BSIM4's current, gm, gds and gmbs, GIDL of every device end on a node, and linear capacitances to AC ground, to the well and between nodes, fitted to the charge difference and the sweep. The slow branch and the stack path are gone, and a model file that carries them is refused.
     - The held-out C(f) rows of every cell in ``signoff/wells.toml``. In the fit that wrote ``models/``, nor3_4's state 111 holds 0.57 on current and 0.42 on C(f) at the held-out points, nor2_1's n-well and nand2_1's and mux2i_2's p-wells pass, and nor3_4's n-well misses by 1.06 at 0 C and 0.55 V from its fast part (case B20). ``tests/test_node_block.py`` holds a one-node C(f) to its closed form within 1e-6.
   * - X2
     - serious
     - Internal nodes started at the generator's voltage need 41 to 67 Newton steps to fall 0.8 to 1.4 V, and the one-node stack path overflowed this way.
     - In the element, the node block's DC solution starts every node at the well's FBB and limits each node's step to 0.1 V, the junction law continues linearly above an exponent of 80 and the channel form uses a softplus, so no exponential overflows. In the island, every internal node starts at its element's own DC solution for the generator's voltage, each channel end's gate voltage and each GIDL field voltage is limited by SPICE's ``fetlim``, the deck's softplus takes y + e^-y above 30 and its GIDL is zero where the exponent falls below -700.
     - ``tests/test_node_block.py`` (nodes started at either rail reach the same solution at -40 and 125 C). ``tests/test_island_nodes.py``: ten nor3_4 in states 100 and 110 at -40 C and 0.5 V reach their DC point in 3 iterations at zero FBB and 6 at the final FBB, and ``fetlim`` is held to SPICE's branches worked by hand.
   * - X6
     - low
     - Two rules for "internal": in nor3_4 state 100 the stack nodes reach Y through the on B and C devices, so the split called them direct while the element carried them, and their reverse current (about 1.6e-13 A at 125 C) was counted twice.
     - One rule, ``nodes.internal_nodes`` (weakly driven or floating nodes of the well's devices), for the junction split (``paths.cell_paths``) and the element (``nodes.state_block``).
     - ``tests/test_paths.py`` and ``tests/test_nodes.py`` on nor3_4 state 100's classes and block.
   * - B33
     - moderate
     - The device law leaves out the kit's series resistance of each junction (259 ohm on a 1 um pfet, 783 ohm on a 0.42 um one, with 31 ohm of body network, in the ``scripts/device_laws.py`` run that wrote ``models/devices.json``), because the law is fitted against the internal junction voltage. At -40 C and 0.55 V a 0.42 um pfet junction sits 13 mV below the terminal bias, and the law at the terminal voltage overstates its current about 1.7 times.
     - None needed for the internal nodes, whose junctions carry at most nanoamps. The fast part carries the series resistance of the driven junctions in RS and RS2.
     - The fit errors of ``models/devices.json``; the held-out current of every well with internal nodes.
   * - B34
     - moderate
     - The element check takes the device laws (IS, N, the depletion charge at the DC point) from the project's own law code, so a fault in ``DeviceLaw.capacitance`` or ``DeviceLaw.saturation`` would reach both sides of it.
     - The device laws are checked on their own: ``tests/test_device_laws.py`` holds the junction against a hand calculation, each side of the depletion law and the GIDL derivatives against central differences.
     - ``tests/test_device_laws.py``.
   * - B35
     - moderate
     - Tied roles whose elements differ: on a2bb2o_1's n-well (states 0011, 1101 and 1110) the two lowest scores agree to four digits (0.9999 and 1.6617), but the elements differ by more than 0.01 of the allowance somewhere on the fit points, so the tie rule of case B22 cannot settle them.
     - None in this release. Such a state is unsettled and its well stands in ``signoff/pending``.
     - ``tests/test_fit.py`` (tied roles whose elements differ stay undecided); the ``not settled`` lines of ``gatebiasnet fit``.

Cases of the island's internal nodes
------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 28 22

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - V9
     - moderate
     - Ten-load transistor-level islands cannot see the slow charge in their voltages. On ten nor3_4 in state 100 at 125 C the stack nodes still draw 62 nA at 0.4 us against 43 nA at the DC point, while the well nodes stand within 0.3 mV.
     - The generator's delivered charge is judged at every output time, within 5% of it plus 0.05 fF times the FBB per load. The ten-nor3_4 island is one of the three transistor-level islands.
     - The charge row of the bench ``island_transistor``. The ten-nor3_4 island needs nor3_4's n-well and stays listed (``miss:island:transistor:nor34``). With the n-well elements of that fit, ``tests/test_island_internal_charge.py`` shows 10.3 and 4.7 fC arriving after 10 ns at 0.5 and 0.25 V on the circuit (2.1 and 2.7 times the allowance), holds the island at 0.134 and 0.152 on charge, and fails it at 3.0 and 3.9 under ``tests/faults/drop_internal_charge.patch``, which leaves the internal charges out.
   * - X3
     - moderate
     - The dropped-companion fault on an internal node: a junction-to-rest conductance ratio above 1 makes the faulted DC point diverge, so a low-rho tree with such a load would fail the fault's test on a solver error.
     - ``gatebiasnet tree`` prints each internal-node gain beside rho (nor2_1's n-well in state 11 at 25 C and 0.5 V: 90). The fault's trees hold only buf_8 and inv_1. Under the fault the node-mix trees with gains above 1 (tree26, tree28) end on a non-finite internal node, which counts as a solver error, and a block that goes non-finite is named.
     - ``tests/test_island_nodes.py`` (the gain against a hand calculation from the channels' derivatives, in both orders of two nodes; tree17 and tree23 hold only gains below 0.5); the dropped-companion fault of ``signoff/island.toml``.
   * - X4
     - moderate
     - The island current at the end of a run is not the DC current where an internal charge still flows, and a linear grid over a slow pole misses the nanosecond response.
     - The island current is compared at both simulators' DC operating point at the final FBB (ngspice's closing ``op``, the own solver's DC point after one more Newton solve). The run lasts 12 times the slowest internal pole of any load, and the output is stored at 100 points per decade from a tenth of the rise.
     - The current rows of both island benches; ``tests/test_island_nodes.py`` holds a one-load tree's DC island current to the element's current at its node within 1e-12 (3e-15 in the last run) and a capacitor's delivered charge to C times the step within 0.5%.
   * - B36
     - moderate
     - The device law's junction capacitance steps down by 37% at zero bias, and a ``D`` element cannot step.
     - None exact. The island's junction charge follows the law's reverse side exactly and continues above a 5 uV knee with SPICE's linear extension, up to 60% above the law's forward side, so a node that stands forward of its well carries more charge in the island than in the element. Both simulators carry the same charge.
     - The transistor-level islands, which judge the island's charge against the cells. The nor2_1 and nand2_1 stack states of the node mix stand reverse of their wells.
   * - B37
     - serious
     - The slowest internal pole at the final bias set too short a run: on ten nor3_4 in state 100 at 125 C it is 34 ns at 0.5 V, the run ended at 0.41 us, and the transistor-level cells still stood 0.19 mV from their DC point.
     - The run takes the slowest pole over 11 biases from zero to the FBB (1.1 us at zero bias there), so the same island runs 13.7 us and both simulators end on their DC points.
     - ``agree.final_check`` on both simulators in both island benches; ``tests/test_island_internal_charge.py``.
   * - B38
     - low
     - The DC island current carried 1e-9 of Newton tolerance, and on the n-well 1e-11 of rounding through an RS that hangs on VPWR, because the RS current is the difference of two voltages near 1.8 V.
     - The DC point is solved once more from the converged point, and a diode whose RS hangs on a rail is counted by its own branch current, which equals the RS current at every converged point.
     - ``tests/test_island_nodes.py`` (the one-load hand check at 1e-12).
   * - B39
     - low
     - With the island current compared at the DC point, the dropped-companion fault is no longer seen on tree15 (rho 3e-4): the fault's error of G v per junction stays under the 1 pA per load floor there, and the figures stay at 0.017, 0.011 and 0.005. At the end of the run the current stood at 143.
     - None. The fault is caught on tree17, tree21 and tree23 (current 9.1, 3.7 and 6.3 in the last run), where rho lies between 0.1 and 0.5, and ends on the Newton limit where rho is above 1.
     - ``tests/test_island_ngspice.py`` keeps the tree15 case as a strict expected failure, listed as ``miss:island:fault_tree15``; ``test_fault_runaway`` (tree16) and ``test_fault_misses`` (tree23, tree17).
   * - B40
     - low
     - A 1 kohm tap in front of about 11 fF of well gives each transistor-level load a pole near 11 ps, far below the 1 ns of case V8.
     - None for the taps. R_th of 10 kohm gives the root a time constant near 1.5 ns, which filters the 1 ps step, so the taps follow the root with no fast response to carry (the buf_8 island's worst voltage error is 0.040 of its bound, at 9.7 ps).
     - The voltage row of the bench ``island_transistor``.

Cases of the reduction
----------------------

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 28 22

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - V7
     - serious
     - The slow branch as an RC leaf in the moments: one nor3_4 among 199 buf_8 on 1 kohm taps turns the pi model's R from 105 ohm into 1.29e10 ohm at 25 C, and the far-node load can no longer draw the tree's 39.7 uA.
     - The moments and the pi model take each load's capacitance above its internal poles only (``Element.operating``), and the internal nodes stay in the summed element of their group. The fixed set holds tree29, one nor3_4 in state 100 among 199 buf_8 behind 1 kohm at 0.5 V and 25 C.
     - tree29 needs nor3_4's n-well and is listed (``miss:island:tree29``). With the n-well elements of the fit that misses (``tests/cases/nor3_4_nwell.json``), a script run of the reduction with those elements (not committed) gave a pi R of 55.9 ohm on the n-well and 0.004 on settling and 0.001 on current in this release. The node-mix trees tree26 to tree28, whose stack states carry internal nodes, run in the bench.
   * - X1
     - serious
     - The unequal-tap tree (100 buf_8 n-well loads on 950 ohm taps and 100 on 9.5 kohm behind 10 ohm, 0.5 V): the pi R is 72.8 ohm, and the series resistance that matches the full tree's 124.6 uA is -49 ohm. With 10 fF at the far node the reduced netlist has a pole at +8.4e11 /s and ran away to 1e285 V in ngspice. Refusing the negative value leaves a 14 to 16% DC miss.
     - Loads are summed per group of similar Elmore delay (within 10% of the group's least), each group behind the resistance that gives it its delay, from the driving point or from the wire's far node. A negative or non-finite resistance in a reduced netlist is an error that names the tree (``playback.check_resistances``). On tree09 the pi R is 72.07 ohm and the n-well has 10 groups.
     - The bench ``island_reduction`` on tree09; ``tests/test_reduce.py`` (a reduced netlist with -49 ohm, zero, NaN or infinity fails naming the tree, and the loads' delays on a two-tap tree and the groups' places at the far node against hand values).
   * - B41
     - moderate
     - Path resistances weighted by each load's DC current keep the island current exactly, but the groups then carry less of the driving point's second moment than the tree, because the wires' own charge does not enter them. In script runs of the reduction bench's trees with such path resistances (not committed), fitting the wire to what they leave gave no positive pi on tree07, tree08, tree09, tree22 and tree25 (C1 down to -2.6e-14 F), and the wire's own pi model left tree15, tree20 and tree22 at 2.20, 1.24 and 1.30 on settling.
     - Loads are grouped by their Elmore delay from the driving point, which weighs each shared wire by the charge below it, each group keeps its delay, and the wire is fitted to what the groups leave, so the reduced netlist keeps the tree's three moments. tree20 (buf_8 and inv_1 at 0.5 V and -40 C behind 10 ohm) holds 0.08 on current in the ``signoff run`` of this release.
     - The bench ``island_reduction``; ``tests/test_reduce.py`` holds the reduced netlist to the tree's three moments and every group's delay on tree17 and tree30.
   * - B42
     - moderate
     - On tree15 (10 loads behind 10 ohm at 0.25 V, 72 fF of wire against 33 fF of loads) the reduced netlist settled 11% late on the p-well in a script run of the first build (not committed) (23.68 against 21.31 ps, 1.11 of the bound), with every load's capacitance taken at its final bias. Grouping every load apart gave 1.10, so the groups are not the cause: the wire and the 3 kohm taps act on one time scale.
     - The groups and the wire are weighed with the charge that the step delivers to each load, the mean of its capacitance from zero to its node voltage, because the depletion charge is smaller at low bias, and the slower groups charge behind the wire (case B43).
     - The settling row of the bench ``island_reduction``; ``tests/test_reduce.py`` holds the step's charge to a 100001-point trapezoid sum within 1e-6, off the grid and in the last interval.
   * - B43
     - moderate
     - Ten loads behind 10 ohm, wire outweighing p-well loads (tree15, tree30 to tree34): groups at the driving point settled up to 1.92 of the bound.
     - Groups slower than the wire's far node hang from it.
     - Bench ``island_reduction``: 0.17 (tree33).

