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
     - Island loads are ngspice ``D`` elements with a linear C0 and a leakage branch, parameters evaluated at the tree's temperature with TNOM equal to it. The element of ``src/gatebiasnet/wells/model.py`` exposes ``Element.at(temp)`` for that.
     - Pending: ``unbuilt:island:solver``.
   * - D2
     - serious
     - Without series resistance the plain view's n-well at -40 C misses its bound near 0.55 V, and its capacitance falls above 0.45 V.
     - RS per well, fitted with the current and the terminal capacitance C/(1 + RS G)^2 + C0 together. The current now holds (buf_8 n-well 0.85 of the allowance or less in state 1), but the capacitance drop at -40 C and 0 C is steeper than that form can follow, so the buf_8 n-well still misses (worst 1.54).
     - ``gatebiasnet wells`` prints the -40 C errors at 0.425, 0.525 and 0.5375 V for both wells. The miss is listed as ``miss:wells:sky130_fd_sc_hd__buf_8:n-well``.
   * - D3
     - serious
     - With the companion conductance dropped, the faulted solver converges only while rho = R sum(G) v / (N V_T) stays below 1, so most 0.5 V trees end on the Newton limit and the catch would be a solver error.
     - The fixed tree set is to hold trees with rho between 0.1 and 0.5, and the island current joins the agreement figures.
     - Pending: ``unbuilt:island:fault:dropped_companion``.
   * - D4
     - serious
     - Linearising every load at the generator's FBB understates the island current by 33% (200 buf_8 behind 1 kohm).
     - Each load is to be linearised at its own node voltage from the DC solution, with the lumped Norton current checked against the DC island current.
     - Pending: ``unbuilt:reduce``.
   * - D5
     - serious
     - An n-well stored as -I_fwd(FBB) in FBB coordinates gives a negative conductance, and ngspice sees the same wrong element.
     - Every net is in volts. In the testbench each well source holds that well's FBB and the forward current is minus the source current on both wells. The island writer is to place the n-well element with its anode on VPWR.
     - Pending: ``unbuilt:island:transistor_level``.
   * - D6
     - moderate
     - Growth to 0.55 V measured from the minimum of abs(I), which is zero at the sign change, depends on the grid.
     - Growth is to be taken from abs(I(0 V)) on the fitted element.
     - Pending: ``unbuilt:report:wells``.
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
     - Both views are to be characterised. The plain view is the default and is built.
     - Pending: ``unbuilt:wells:extracted`` and ``unbuilt:report:wells``.
   * - R2
     - moderate
     - ngspice's default gmin of 1e-12 S puts 1.8 pA on every reverse-biased junction.
     - The session deck sets ``gmin=1e-15``, ``abstol=1e-15`` and ``reltol=1e-5``.
     - ``tests/test_spice.py`` checks that the rendered session deck holds the options.
   * - R3
     - moderate
     - At 0.55 V the conduction charge in the window is hundreds of times the displacement charge of a 10 mV step.
     - Up and down ramps of 2 ns each over the same window, C = (Q_up - Q_down) / (2 dV).
     - ``tests/test_capacitance.py`` compares it with the AC capacitance at -40 C and 0.55 V on buf_8 within 2%.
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
     - The playback netlist is to carry the summed nonlinear load (diode, leakage and bias-dependent charge) at the pi model's far node, with the linearised moments kept for small-signal figures.
     - Pending: ``unbuilt:reduce``, whose reason states the rule.
   * - S2
     - serious
     - The plan allowed a class bound up to twice as wide with a measured reason, and the locked wells limits hold no class bound, so a wider bound would pass unseen.
     - The project has no wider bound. 5% + 1 pA and 5% + 0.05 fF hold for every cell, and a well that misses is left out and listed. The limits file under the lock is outside the project, so it still holds no bound.
     - ``tests/test_model.py`` pins the four constants, and the spec rows of ``signoff/wells.toml`` hold every excess at 1.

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
     - SPICE's default temperature law makes CJO rise and VJ fall with temperature, but the plain view's well capacitance falls with temperature at every bias (buf_8 n-well at 0 V: 9.06, 8.78 and 8.49 fF at -40, 25 and 125 C). A linear VJ law left free also made the held-out 85 C capacitance run away (150 times the allowance), because VJ(T) reached the bias.
     - CJO and VJ follow the linear law (tlevc=1: CTA, TPB) and C0 a linear TC0. The fit holds VJ above 0.3 V at -40, 0, 25, 85 and 125 C.
     - The held-out points at 0 and 85 C in every bench run.
   * - B2
     - serious
     - The buf_8 n-well capacitance at -40 C drops from 10.9 fF at 0.40 V to 8.1 fF at 0.525 V and rises to 8.3 fF at 0.55 V (AC analysis from 1e5 to 1e9 Hz agrees, and the p-well bias does not move it). The drop is steeper than C/(1 + RS G)^2 with the RS that the current needs.
     - None yet. The n-well is left out of ``models/`` with its worst error.
     - ``miss:wells:sky130_fd_sc_hd__buf_8:n-well``.
   * - B3
     - serious
     - In the nor3_4 states that turn off the PMOS stack, floating internal nodes make the n-well's effective emission coefficient rise from about 1.26 at 25 C to about 1.41 at 125 C, which one diode cannot follow (worst 5.07 at 85 C).
     - None yet. The n-well is left out of ``models/`` with its worst error.
     - ``miss:wells:sky130_fd_sc_hd__nor3_4:n-well``.
   * - B4
     - minor
     - At 125 C and 0 V the AC capacitance of the buf_8 n-well (9.16 fF) lies 8% above the charge-difference value (8.46 fF, 8.51 fF with 20 ns ramps), while the two agree within 1% at every other point tried. The window from -5 to +5 mV crosses zero bias, where the kit's body charge bends.
     - None needed for the models, which are fitted and judged on charge difference. The AC cross-check is taken at -40 C and 0.55 V, where conduction is largest.
     - ``tests/test_capacitance.py``.
