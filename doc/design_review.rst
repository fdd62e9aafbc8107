=============
Design review
=============

1. Findings
===========

The plan was tested by independent readings, each hunting failures with cases worked from the kit's own SPICE and Liberty files. R1 to R9 come from the first readings, which were given only the requirements and the plan. R10 came from a measurement after those readings, and R11 and R12 from two single readings of the changes that R10 caused. R13 to R15 came from a second reading of the plan and the specification, in which nothing was simulated. R16 came from the first signoff run of the ageing bench, and R17 to R20 from one reading of the plan's changes after the first two cells were built, with probes. R21 came from an independent second simulation of the first release, and R22 and R23 from one reading of the change that R21 caused, with probes. R24 came from the first characterisation of ebufn_8, R25 and R26 from a second simulation of the eight-corner release, and R27 to R31 from one reading, with probes, of the plan's next steps (path replay, wired view and ring study). R32 came from a failed CI run of the project, R33 and R34 from the first build of the whole library, and R35 from the first replay of the release paths. R36 to R39 came from a reading of the path-replay release with probes, and R40 to R44 from one reading of the requirements and the plan that followed it. R45 and R46 came from the release run of state-dependent timing, R47 from direct runs of the committed libraries at signoff's gmin, and R48 from direct runs of them between grid points. A finding whose part is not built yet names the row of ``signoff/pending`` that holds it.

The table gives each finding with its severity, the fix and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 32 7 30 26

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R1
     - A slowdown taken as aged/fresh − 1 breaks where delays cross zero (ff inv_1 fall is negative at 1.5 ns and 0.5 fF), so an arc that got faster reads as not covered and a 1 ps change on 0.5 ps tops the findings.
     - high
     - Grade Δ = aged − fresh in ps, give a percentage only where fresh ≥ 10 ps, and give the additive margin where a derate does not cover the arc.
     - ``tests/test_grade.py``: ``test_negative_fresh_delay_getting_more_negative_is_covered``, ``test_half_ps_fresh_delay_has_no_percentage``, ``test_percentage_only_from_ten_ps``, ``test_negative_delay_is_scaled_by_the_derate``, and ``test_worst_change_in_both_orders``, ``test_worst_percentage_apart_from_worst_change``, ``test_median_of_even_and_odd_counts_in_any_order`` and ``test_margin_in_both_orders`` with unequal values in both orders. ``snag grade`` in ``tests/run`` writes ``reports/findings.md``.
   * - R2
     - Fresh and aged corners with their own grids share almost no points, and pairing tables by index reports a slower arc as unchanged.
     - high
     - One grid per cell arc and process, shared by the fresh corner and both aged corners, with the top load set by the most aged corner.
     - ``tests/test_flow.py::test_shared_grid`` (tt and tt_10y tables of every arc have equal indices). ``tests/test_grade.py::test_different_indices_are_refused`` (slew axis, load axis and three-state external loads, each naming cell, arc and file) and ``test_three_state_loads_compared_as_external_load``.
   * - R3
     - ``path.v`` uses cells that the CI sample does not build, so the 10% timed-path gate could not run in CI.
     - high
     - ``path_ci.v`` through the CI sample, replayed at every written corner.
     - ``snag path --cells ci`` in ``tests/run`` replays the nand3b_1 and ebufn_8 paths of ``path_ci.v`` at all eight corners and fails CI when a replay lies more than 10% from OpenSTA's arrival. In the CI run at 4e82e8e the worst replay lay 1.99% off (ss, ebufn_8 falling).
   * - R4
     - The 2.5% refinement rule had no absolute floor and chased zero crossings at 0.04 ps.
     - medium
     - Refine on max(2.5%, 1 ps), with at most four added points per axis, and up to eight where a centre misses the bound (R48).
     - ``tests/test_grid.py``: ``test_relative_limit``, ``test_absolute_floor``, ``test_zero_crossing``, ``test_refine_adds_the_midpoint_just_past_the_limit``, ``test_refine_at_a_zero_crossing``, ``test_two_points_a_round_and_four_in_all`` and ``test_eight_points_at_most_over_rounds``.
   * - R5
     - The sweep listed sizes before the netlists were read, so buf_1's 0.79 um PMOS had no threshold and an NMOS fault crashed instead of failing.
     - medium
     - Netlists first, every (model, W, L) swept, NMOS rows of zero in the shift table, and ``snag age`` stops on an unswept size.
     - ``tests/test_vth.py::test_devices_of_netlists``, ``tests/test_age.py::test_missing_pmos_size_names_device`` and ``tests/test_age.py::test_missing_nmos_size_names_device``. The ``nmos_instead_of_pmos`` fault of ``signoff run signoff/ci.toml`` fails ``spec:nmos_shift``.
   * - R6
     - 504 batches for the default library cost 84 core-minutes of model loads alone.
     - medium
     - One batch per cell and corner, per-point windows and counted budgets.
     - ``snag report cost`` writes the measured cost of the CI sample at eight corners from the flow run of ``bash tests/run`` to section 1 of ``reports/cost.md``, with the timed ``.ci/run`` of ``reports/ci_wall.csv``, and that of the whole library to section 2, with the run of ``bash tests/time_library`` (193 model loads of 0.25 s each and 91928 transients at 78ffb9f).
   * - R7
     - A fixed 10 ps step cannot resolve 2 ps at the fastest points, and a fixed 1 ps step costs too much.
     - medium
     - Step and window per point, crossings by ``.meas``.
     - ``tests/test_characterize.py::test_fastest_point_step_halving`` at the fastest point of the library, inv_1 at ff (10 ps, 0.5 fF), within 0.2 ps.
   * - R8
     - A support or path cell that misses leaves a library that ABC cannot map and a path that cannot be linked.
     - medium
     - Such a miss leaves the whole corner out, and the mapping and path checks fail on an absent cell.
     - ``tests/test_liberty.py``: ``test_missing_support_cell_without_corner_row_fails`` and ``test_missing_support_cell_leaves_the_corner_out`` (a corner without inv_1 is not written, and stands listed as NAME:liberty:CORNER/present or fails). ``tests/test_mapping.py`` fails the mapping check on a library without nand2_1 or buf_1, and ``snag map`` in ``tests/run`` maps all eight libraries. ``tests/test_path.py``: ``test_support_cell_absent_fails_even_with_a_cell_row`` and ``test_graded_cell_absent_without_a_row_fails`` fail the path replay on a library without a cell that a path needs. See R13.
   * - R9
     - The exponent fault was checked only at 10 y. With the exponent doubled or halved and A refitted to 10% at 10 y, the 10-year dynamic shift moves to 0.07683 or 0.09151 of \|Vth0\| (−8.5 mV or +4.6 mV for the 1 um PMOS at tt_10y, whose 10-year shift is 77.44 mV). A law fitted at 5 y instead holds A·(5 y)\ :sup:`n` = 0.089 for any n, so f(10 y) = 0.089 × 0.97 whatever n is, and a wrong exponent escapes a check at 10 y only.
     - medium
     - The ageing bench also ages the fresh netlists to 1e8 s with both schemes and compares the shift with 0.0713·k·\|Vth0\| (row pmos_shift_1e8s). A doubled or halved exponent moves that shift by −27% or +17% with A fitted at 10 y, and by −18% or +10% with A fitted at 5 y.
     - The ``exponent_doubled`` fault of ``signoff run signoff/ci.toml`` fails ``spec:pmos_shift_1e8s``. ``tests/test_bench.py::test_hand_value_second_life`` holds the bench's hand value at 1e8 s. A halved exponent is not planted.
   * - R10
     - Layout-extracted netlists miss the 10% kit median at ss and ff, which would drop the ff corner and with it the VDM factor 3.
     - high
     - The kit's plain SPICE view is the fresh netlist, held to the specification's 25% for plain netlists. The Magic extraction stays as a second view for arcs that age on an internal node.
     - The reference check of ``signoff run signoff/ci.toml`` at tt, ss and ff. ``snag report reference`` writes signoff's pooled medians to ``reports/kit_median.md`` with per-cell and rise/fall medians, which are not judged. The reference check of ``signoff run signoff/snag.toml`` covers the whole library at tt and ff, and the library's section of ``reports/kit_median.md`` gives its medians. The library missed 25% at ss, so its ss corners were left out (R33), until the leave-out rule of R36 took the place of that decision. The wired view is not built yet: ``plan:wired-view``.
   * - R11
     - Plain-view pin capacitances lack wiring and junctions, and ebufn_8 Z depends on the level of A.
     - medium
     - Capacitances come from the timing netlist with wired values beside them, and Z is measured at both levels of A.
     - ``tests/test_three_state.py::test_off_capacitance_against_ac`` (Z with TE_B high at both levels of A against an AC analysis averaged over the swing, within 10%). The larger value is written as Z's capacitance. The wired values are not built yet: ``plan:wired-view``.
   * - R12
     - Magic was used by the flow but not in the CI tool check, and the wired cross-check had no budget.
     - low
     - Magic is in the tool check, and the cross-check is in the budget.
     - ``.ci/run`` tool check. The wired cross-check is not built yet: ``plan:wired-view``.
   * - R13
     - ``path.v`` ran through all six graded cells, so every graded cell was a path cell. One fa_1 arc that misses 5% at ss would then remove the whole ss corner and the findings of its aged corners for five cells whose models pass, while CI, which does not build fa_1, stays green.
     - high
     - One replayed path per graded cell, built from that cell and the support cells. A graded cell that misses removes only itself, its findings and its path, and only a support cell that misses removes a corner.
     - ``tests/test_path.py``: ``test_graded_cell_left_out_removes_only_its_path`` (ebufn_8 left out on its row removes only path_ebufn_8), ``test_support_cell_absent_fails_even_with_a_cell_row``, ``test_library_design_holds_one_path_per_graded_cell`` and ``test_design_that_breaks_the_rules_fails`` (fewer than five stages, graded cell not in the middle, a cell that is neither graded nor support). ``snag path`` in ``tests/run`` replays the paths of ``path_ci.v``.
   * - R14
     - The derate verdict used only the plain netlist, which understates ageing on an internal node. With illustrative figures, nand3b_1 A_N to Y fall passes on the plain netlist (104 ps against 107 ps) and misses on the wired one (134 ps against 133.25 ps).
     - high
     - For arcs that age on an internal node the derate test also runs on the wired fresh and aged runs (grid corners and one inner point), and "covered" needs both. Until the wired view exists such an arc reads "open (wired view)".
     - ``tests/test_grade.py``: ``test_internal_arc_reads_open_when_plain_passes_and_not_covered_when_it_misses``, ``test_arcs_that_age_on_an_internal_node`` (every arc of the nine cells from its plain netlist, R34), ``test_stack_node_and_nmos_only_stages_do_not_count``, ``test_pmos_stage_behind_an_nmos_only_stage_counts`` and ``test_each_output_of_a_pin_is_judged_on_its_own``. The wired runs are not built yet: ``plan:wired-view``, so such arcs read "open (wired view)" at best.
   * - R15
     - The 2 ps allowance let an arc at 40 ps fresh and 43.5 ps aged pass a 5% derate (allowed 44 ps) that STA applies as 42 ps. The error adds along a path, and twenty such stages miss by 30 ps.
     - high
     - An arc is covered only where aged ≤ (1 + D)·fresh + ε, with ε = 0.2 ps the bound on the noise of the aged-to-fresh difference. Otherwise the additive margin is given.
     - ``tests/test_grade.py::test_verdict_just_past_the_noise`` and ``test_just_past_the_noise_on_each_side`` (ε ± 0.001 ps). ``tests/test_characterize.py::test_fastest_point_delta_step_halving`` holds the change of aged − fresh at half the step below ε at inv_1's fastest point at ff and ff_vdm_10y, with ``test_noise_limit`` just past it.
   * - R16
     - SNAG's runs did not load the kit's ``spinit`` (``ngbehavior=hsa``), which signoff's benches use, and one ageing wrapper per model passed W and L to the kit device as parameters. The 1 um PMOS then fell in another model bin than the same literal size, so at ff its threshold moved by 3.9 mV and pmos_shift failed at ff_vdm_10y by 4.9 mV.
     - high
     - Every SNAG ngspice run loads the PDK's ``spinit`` through a ``.spiceinit`` in its run folder, and every aged instance carries its literal W and L (since R21 on the aged model copy).
     - ``spec:pmos_shift`` at all eight corners and ``spec:pmos_shift_1e8s`` at tt, ss and ff of ``signoff run signoff/ci.toml``, and ``tests/test_age.py::test_every_pmos_of_a_cell_aged``.
   * - R17
     - OpenSTA 3.1 stops with a segmentation fault (exit 139, empty deck) in ``write_path_spice`` for any path through ebufn_8 TE_B, so a CI path through TE_B could never run and would fail CI. An unconstrained path through TE_B is the disable arc in any case.
     - high
     - The ebufn_8 path goes through A with TE_B low, and the enable arcs are held by signoff's arcs check. A replay whose OpenSTA run crashes or whose deck is empty fails.
     - The enable arcs of ebufn_8 pass signoff's arcs check at all eight corners of ``signoff run signoff/ci.toml``. ``snag path`` in ``tests/run`` replays the ebufn_8 path through A at all eight corners. ``tests/test_path.py``: ``test_path_through_enable_fails`` (OpenSTA ends on signal 11 and leaves an empty deck for ``path_te_b.v``), ``test_empty_deck_fails`` and ``test_missing_deck_fails``.
   * - R18
     - ebufn_8 (38 devices) costs about four times nand3b_1 per transient. The CI sample at eight corners came to 82 to 92 core-minutes, and CI to 63 to 69 minutes on 2 cores against its bound of 60.
     - high
     - Parallel devices are merged with ``m`` (ebufn_8 from 38 to 8, delays within 1 fs at a quarter of the CPU time), the models are loaded from the five files that the logic cells need (0.21 s against 11 s), and the budgets are recomputed.
     - ``tests/test_merge.py::test_merged_ebufn_8_times_as_unmerged`` (one point of each arc at tt and tt_10y, every delay and slew within 1 fs), ``tests/test_models.py::test_trimmed_include_matches_full_section`` (every swept size at tt, ss and ff, 15 bias points each, within 1e-6 relative) and ``test_device_outside_the_five_files_is_refused``. The timed ``.ci/run`` on 2 cores is in ``reports/cost.md``.
   * - R19
     - The whole-library budget of 150 core-minutes was 1.75 to 4.7 times too low. fa_1 (28 devices, 18 side states) alone is about half of the total.
     - medium
     - A budget of 300 core-minutes with merged devices, held by a measured run of the whole library in the cost report.
     - ``bash tests/time_library all`` at c0080cf: 509.7 core-minutes, fa_1 261.8 of them (51.4%), and 83.0 minutes on 8 cores. ``bash tests/time_library 2-7`` at 78ffb9f: 415.1 core-minutes, fa_1 210.1 of them (50.6%), and 81.8 minutes on 6 cores, in section 2 of ``reports/cost.md``. The budget is missed and stands on ``signoff/pending`` as ``plan:budget:library``.
   * - R20
     - signoff's arcs check skips three_state_disable arcs, so the disable tables had no check against direct runs. A disabled Z floats at 0.45 V (A low) or 1.34 V (A high) at tt, so an enable run from the operating point does not start at the other rail.
     - medium
     - SNAG's own gate checks every disable table against direct runs at points that the characterisation never used, to 5% or 2 ps, and fails CI when missed. Enable runs set Z to the other rail by an initial condition.
     - ``snag tristate`` in ``tests/run`` at all eight corners, written to ``reports/tristate.md``, which since R27 checks every delay and slew table of a three-state output. ``tests/test_tristate.py`` fails a library with one disable, enable or A to Z entry made 30% wrong and holds the limit just past 5% and 2 ps on both sides. ``tests/test_three_state.py::test_enable_starts_at_the_other_rail`` starts Z at each rail and shows the floating levels without the initial condition.
   * - R21
     - The ageing source in series with the PMOS gate and a shift of the model's own threshold give the same measured shift (77.44 mV for the 1 um PMOS at tt_10y) but not the same slowdown. inv_1 rise at 0.1 ns and 10 fF aged by +12.85 ps against +15.67 ps, and at 0.01 ns and 126.7 fF by +111.3 ps against +152.3 ps, so the source understated the slowdown by up to 27% and could turn a derate verdict to covered. It also raised aged leakage of inv_1 with A high by 44% through the n-well.
     - high
     - ``snag age`` generates a renamed copy of the kit's PMOS subcircuit with ``nbti_delvto`` added to its own ``delvto``, and every aged PMOS instance uses it. The source comparison stays in the datasheet as a measured note.
     - ``spec:pmos_shift`` at all eight corners of ``signoff run signoff/ci.toml``, and ``tests/test_aged_delay.py::test_aged_rise_against_global_threshold`` (inv_1 rise at the three points against a hand-written deck that shifts the kit's global threshold parameter, within 0.5 ps).
   * - R22
     - A ``delvto`` change equal to the law's shift moves the measured threshold by only 0.91 to 0.94 of it (71.39 mV for 77.44 mV at tt_10y, W = 1 um), so pmos_shift would fail by −6 mV at tt_10y and −17 mV at ff_vdm_10y for W = 0.42 um, and one factor per size still misses ff_vdm_10y by +10.5 mV. A faultless build would then fail the same row as the faults.
     - high
     - The measured constant-current shift is what equals the law. ``snag age`` solves the ``delvto`` change of every row of the law table by secant steps of the threshold sweep until the measured shift is within 0.1 mV, and writes both to ``build/shift.csv``.
     - ``spec:pmos_shift`` at all eight corners and ``spec:pmos_shift_1e8s`` at tt, ss and ff of ``signoff run signoff/ci.toml``, ``tests/test_age.py::test_ff_vdm_small_pmos_meets_law`` and the solver tests of ``tests/test_age.py``.
   * - R23
     - A deck that includes two aged netlists (any path through two aged cells) stops in ngspice, because the copied subcircuit's inner ``.param`` lines break on the second include. The NMOS copy that the ``nmos_instead_of_pmos`` fault makes then failed as well, because ngspice misreads a ``.subckt`` line default that holds a comma (the kit's NMOS mismatch term) on the second include.
     - high
     - The generator moves the subcircuit's ``.param`` defaults onto its ``.subckt`` line and writes a default that holds a comma into the ``delvto`` expression. A second include then only warns, and the currents are those of the kit's device.
     - ``tests/test_age.py::test_two_aged_cells_in_one_deck``, ``tests/test_age.py::test_copies_at_no_shift_equal_the_kit`` (both copies included twice, within 1e-6 of the kit's devices) and the ``nmos_instead_of_pmos`` fault of ``signoff run signoff/ci.toml``.
   * - R24
     - The top-load search asked every state and output edge to reach 1.5 ns before it took the least crossing. ebufn_8's falling Z stays below 1.5 ns up to 1 pF at tt_10y, so the search went on to 1, 3 and 10 pF, where the rising edge was already past 1.5 ns at the first load, and the top load came out at 1 pF instead of about 0.47 pF.
     - medium
     - The top load is the least load at which any state and edge reaches 1.5 ns, and the search extends only when none does.
     - ``tests/test_refine.py::test_one_state_reaching_the_limit_sets_the_top_load`` (both orders of the states) and ``test_slew_just_short_of_the_limit_asks_for_more_loads``. ``tests/test_flow.py::test_top_load_reaches_the_slew_limit`` reads the top of every arc of the CI sample at tt_10y back from the tables.
   * - R25
     - The disable criterion (TE_B's 50% crossing to the gate of the output stage's supply device reaching its threshold) passed SNAG's own disable gate but was far from the kit's ebufn_8 tables: at tt, cell_fall (1 to Z) was 0.07 ps at 10 ps slew against the kit's 51.5 ps, and cell_rise (0 to Z) 39.4 ps against 70.5 ps. signoff's reference comparison leaves disable tables out, so the gap went unreported.
     - medium
     - The criterion is chosen by a stated search on the kit's own slew points at tt, ss and ff over pull resistance, fixed load and current or voltage threshold. The candidate with the lowest largest corner median is adopted only if that median is at most 25% at every fresh corner. The search adopted a 1 kΩ pull to the opposite rail, 5 fF and the current out of Z falling to 5% of its enabled value (datasheet section 7.1). The disable tables' offset from the kit is reported per corner and table.
     - ``python3 -m snag criterion`` (``reports/disable_criterion.md`` and ``.csv``), ``tests/test_criterion.py`` (the adoption rule just past 25%, the least pick in both orders, and ``test_characterisation_uses_the_adopted_candidate``), ``tests/test_three_state.py::test_disable_against_hand_calculation`` (both levels of A against a hand deck's waveform, within 0.5 ps), and the disable section of ``reports/kit_median.md`` at tt, ss and ff from ``snag report reference`` in ``tests/run``.
   * - R26
     - Aged leakage moved by less than 0.3% although a threshold about 84 mV higher should cut the off PMOS's subthreshold current about tenfold, and the datasheet called the cause unmeasured.
     - low
     - The datasheet states the mechanism with a split of inv_1's leakage by supply terminal: the off PMOS's leakage is its n-well current, which a threshold shift does not change.
     - ``tests/test_second_calculation.py::test_aged_leakage_by_terminal`` (inv_1 at tt and tt_10y with A high: the VPWR current falls at least fivefold, and the VPWR and VPB currents times the supply equal the written leakage within 1%) and ``test_swapped_terminals_fail``.
   * - R27
     - OpenSTA adds ebufn_8's own Z capacitance (12.25 fF at tt, driver off) to the net that Z drives, while SNAG indexed the Z tables by external load alone. The ebufn_8 fall path at tt then timed 347.9 ps against 314.0 ps replayed (−9.7% of the 10% gate), and 310.3 ps with Z's capacitance zeroed in a copy of the library. The kit indexes by total net capacitance (its first Z timing load, 0.0102496 pF, is its first power-table load plus its Z capacitance).
     - high
     - Every table of a three-state output is indexed by the simulated external load plus the pin's own written capacitance, and its max_capacitance is on the same total. signoff's arcs check applies the index as the external load and so fails the Z tables; that fault of the tool stands on ``signoff/pending`` as a ``tool:`` row, and SNAG's own direct-run gate of every Z table at the external load stands in and fails CI when missed.
     - ``tests/test_liberty.py``: ``test_three_state_index_is_total_net_capacitance`` and ``test_total_index_just_past_its_tolerance``. ``tests/test_flow.py::test_three_state_index_is_simulated_load_plus_pin_capacitance`` at all eight corners. ``snag tristate`` in ``tests/run``. ``snag path`` in ``tests/run`` replays the ebufn_8 path at all eight corners (reports/path.md, section 1).
   * - R28
     - An aged merged ebufn_8 (instances with ``m``) and an aged inv_1 in one deck stop ngspice ("Undefined parameter [m]"), so every aged ebufn_8 path would crash at the five aged corners.
     - high
     - Any set of aged cells must load in one deck, while signoff still runs each aged netlist as it is. ``snag age`` writes one copy of the aged models for each cell, ``build/netlists/nbti/CELL.spice``, under names of its own (``sky130_fd_pr__pfet_01v8_hvt__nbti_inv_1``), and each aged netlist includes its own cell's copy. No two aged cells then define the same subcircuit.
     - ``tests/test_age.py::test_aged_ebufn_8_and_inv_1_in_one_deck`` (tt_10y, both include orders, equal delays to within 1 fs, each cell also against a deck with it switching alone), ``test_two_aged_cells_in_one_deck`` and ``test_aged_netlist_includes_its_own_cell_file``. ``snag path`` in ``tests/run`` replays decks of four or five aged cells at the five aged corners.
   * - R29
     - The deck that ``write_path_spice`` writes is not the path that OpenSTA timed: it has no output load, no ``.temp``, 1e-4 Ω net resistors that stop the ebufn_8 fall path, and a stop time 8% after the output crossing.
     - high
     - ``snag path`` adds the load and the corner's temperature, raises the net resistors to 1 Ω and sets the stop time from OpenSTA's arrival.
     - ``tests/test_path.py``: ``test_edit_adds_the_load_of_set_load``, ``test_edit_adds_the_corner_temperature``, ``test_edit_raises_net_resistors_to_one_ohm`` and ``test_edit_sets_stop_time_with_room_for_twice_the_arrival``, and with ngspice ``test_replay_without_the_output_load_misses`` (nand3b_1 path at tt, 272.0 ps without the load and 323.0 ps with it, against 321.3 ps), ``test_replay_without_the_temperature_runs_at_27_degrees`` (at ss, 523.8 ps at 27 C and 501.1 ps at the corner's temperature, against 495.5 ps) and ``test_net_resistors_as_written_stop_the_ebufn_8_fall_path`` (at ss, "Timestep too small" with 1e-4 Ω).
   * - R30
     - The test that a wrong library fails the path gate scaled one nand3b_1 table by 1.3, which moves a 321 ps path by only 8.1%, so it could not fail the 10% gate.
     - medium
     - The test scales every delay table of the graded cell by a factor computed from its share of the path, so the path moves by at least 15%.
     - ``tests/test_path.py::test_library_with_scaled_cell_fails_the_gate`` (both edges at tt move by at least 15% and miss the gate) and ``test_tables_scaled_by_1_3_move_the_path_too_little`` (nand3b_1's delay tables scaled by 1.3 move the paths at tt by 9.4% and 6.3%, and the replays stay within the gate). With the computed factor of 1.79 OpenSTA's arrival moved by 24.7% and 16.5%, and the replays lay 19.4% and 13.5% below it.
   * - R31
     - The wired second calculation took only the internal node's capacitors (0.825 fF on nand3b_1 a_53_93) and gave 10.69 ps of slowdown against 12.59 ps wired at 20 ps and 1 fF (−15%), because it left out the junction geometry of the node's drains.
     - medium
     - The hand deck adds the node's capacitors and its drains' junction geometry, at 0.3 ns and 5 fF.
     - Not built yet: ``plan:wired-view``.
   * - R32
     - The core-seconds that the flow recorded for a batch were compared with the median of three runs of the same deck alone, within 20%. In the CI run at dbc252e the batch had run beside others on shared cores and recorded 4.592 core-s against 3.591 s alone (1.28 times), so CI failed on a difference of machine load, not of measurement.
     - low
     - The gate runs the batch's deck through the flow's own ``run_deck`` and compares its core-seconds with the CPU time timed around that same run, within 5%. The comparison of the recorded figure with runs alone stays as a listed miss that does not fail CI.
     - ``tests/test_second_calculation.py``: ``test_flow_cost_against_outside_timing``, ``test_flow_cost_off_by_a_factor_fails`` (factors 2, 0.5, 1000 and 0.001), ``test_cost_limit`` and the listed miss ``test_recorded_cost_against_outside_runs`` (xfail, not strict).
   * - R33
     - The nine cells miss the kit median at ss. signoff's pooled median error there is 28.40% against the 25% bound for plain netlists (o311ai_2, fa_1 and a2bb2o_4 lie above 30% per cell), while the CI sample passes at 22.95%.
     - high
     - The bound is not eased. The ss corners are left out of the whole library's files and of ``signoff/snag.toml``, on the rows ``library:corner:ss``, ``library:corner:ss_cdm_10y`` and ``library:corner:ss_vdm_10y`` of ``signoff/pending``, which give the error. ``snag liberty`` and the readers of the libraries honour such a row for the whole library only, so the CI sample keeps ss. signoff's reference check is refused on the pending list. The leave-out rule of R36 now writes these rows, and leaves a whole corner out only when the cells below the bound still miss.
     - The reference check of ``signoff run signoff/snag.toml`` on the libraries of the whole-library run before ss was left out (section 8.2 of the datasheet). ``tests/test_liberty.py``: ``test_corner_row_leaves_the_corner_out_of_the_library``, ``test_corner_row_does_not_apply_to_the_ci_sample``, ``test_other_rows_leave_no_corner_out`` and ``test_corner_cells_of_a_left_out_corner``. ``tests/test_grade.py::test_command_leaves_out_a_corner_of_the_library``. ``tests/test_pending.py::test_gate_row_fails`` with reference rows.
   * - R34
     - The first rule for arcs that age on an internal node counted any PMOS whose channel touched a node that is no pin, so the nodes of a series PMOS stack made mux2i_1 A0 and A1 and o311ai_2 A1, A2 and A3 read "open (wired view)", although they drive their output in one stage. The rule also judged a pin for all outputs at once, which fa_1's two outputs need apart.
     - medium
     - An arc ages on an internal node when it passes through a stage that holds a PMOS and drives a node that is no pin and gates a device, judged per input and output. A stack node gates nothing and does not count.
     - ``tests/test_grade.py``: ``test_arcs_that_age_on_an_internal_node`` over the plain netlists of the nine cells in ``tests/cases/netlists``, ``test_stack_node_and_nmos_only_stages_do_not_count`` and ``test_each_output_of_a_pin_is_judged_on_its_own``.
   * - R35
     - A unate arc is written as one table that holds its slowest side state at each point, as signoff's arcs check requires, while a timed path ties its side inputs to one state. The release paths tie a2bb2o_4 A1_N with A2_N, B1 and B2 low and mux2i_1 A0 with S and A1 low, which are the fastest states. At tt the a2bb2o_4 A1_N to X fall at the second slew and the smallest load is 108.2 ps with B1 and B2 low, 130.7 ps with B1 high and 150.2 ps with B2 high, which the table holds (characterisation of the release run at 78ffb9f). In the release run at 78ffb9f the replay of the a2bb2o_4 path from a falling input, whose a2bb2o_4 stage falls, lay 10.21% to 12.36% below OpenSTA's arrival at every corner of the whole library, and that of the mux2i_1 path from a rising input 11.77% below it at ff_vdm_10y.
     - high
     - An arc with several sensitising states is written as one group per state, with its ``when`` and ``sdf_cond``, and the read-back check matches each ``when`` to exactly one state as a Boolean function (datasheet section 7). The paths keep their side states tied to constants, ``read_design`` refuses a path design whose side inputs are not tied in a passing level, and the findings beside a path take the group of each stage's tied state. The 10% gate is not eased.
     - The release run at 3124d04 (``SNAG_LIBRARY_TREE=/work/rel/snag bash tests/time_library 2-7``), in which a2bb2o_4 is at tt, ff and their aged corners and mux2i_1 at ff_vdm_10y, and every release path passed, the a2bb2o_4 path within −1.18% to +1.28% and the mux2i_1 path within −2.62% to +1.32% (``reports/path.md``, section 2, and datasheet section 10.1). ``tests/test_logic.py``: ``test_unate_arc_with_several_states_gets_a_group_per_state``, ``test_group_count_of_the_default_library`` and ``test_ci_sample_keeps_one_group_without_when``. ``tests/test_characterize.py``: ``test_each_side_state_keeps_its_own_tables`` (the slowest state changes between grid points) and ``test_single_state_arc_keeps_one_group_without_when``. ``tests/test_liberty.py``: ``test_one_group_for_each_side_state``, ``test_when_in_another_order_of_the_same_term_is_accepted``, ``test_when_that_is_not_one_sensitising_state_fails`` and ``test_read_back_refuses_a_when_that_is_not_its_state``. ``tests/test_grade.py``: ``test_same_sense_groups_are_graded_apart`` and ``test_groups_in_another_order_give_the_same_rows``. ``tests/test_states_library.py``: ``test_tied_path_is_timed_with_its_state_group`` and ``test_tied_deck_holds_the_side_levels_of_the_group_used``.
   * - R36
     - The whole library missed the kit median at ss (28.40% pooled against 25%, with fa_1 at 33.79%, o311ai_2 32.84%, a2bb2o_4 31.22% and ebufn_8 39.90%), and the whole ss corner was left out, so no cell has findings at the hottest corner, also the five below the bound.
     - high
     - At a fresh corner whose pooled median misses, the cells whose own median exceeds the bound leave that corner and its aged corners on rows ``snag:liberty:CELL/CORNER/present``, ``signoff/snag.toml`` judges the rest, and only a second miss removes the corner on rows ``library:corner:CORNER``. ``snag reference-rule`` writes those rows, and never removes cells one by one (datasheet section 11.1). A row's NAME now selects its configuration, so a ``snag`` row leaves a cell out of the whole library and not out of the CI sample.
     - ``tests/test_reference_rule.py``: ``test_cells_just_either_side_of_the_bound`` (24.99, 25.0 and 25.01% in both orders of the reference table), ``test_unequal_cells_in_both_orders``, ``test_pool_just_past_the_bound_misses``, ``test_pool_on_the_bound_passes``, ``test_pool_that_passes_keeps_a_cell_above_the_bound``, ``test_second_stage_that_passes_keeps_the_cell_rows``, ``test_second_stage_that_still_misses_leaves_the_whole_corner_out``, ``test_whole_corner_when_no_cell_lies_above_the_bound``, ``test_whole_corner_when_a_support_cell_lies_above_the_bound``, ``test_missing_or_garbled_measurement_fails`` and ``test_renewal_keeps_every_other_line_as_it_is``. ``tests/test_liberty.py``: ``test_cell_row_leaves_a_cell_out_of_its_own_configuration`` and the other tests of rows of each configuration. In the release run at 1ae3c9c the nine cells pooled 32.03% at ss, the rule left ebufn_8, fa_1, o311ai_2 and a2bb2o_4 out of the ss corners, and the sign-off gave the remaining five 21.64%, so ss, ss_cdm_10y and ss_vdm_10y are back in the whole library with findings for inv_1, buf_1, nand2_1, nand3b_1 and mux2i_1 (datasheet sections 8.2, 9 and 11.1). ``tests/test_reference_rule.py``: ``test_equal_figures_keep_the_commit_that_measured_them`` and ``test_changed_figure_renews_its_rows_with_the_new_commit``.
   * - R37
     - The plan had the project write its own Magic extraction for the wired view, while ``signoff extract`` writes a flat C-only extraction of every kit cell in the schematic's port order, and its help states that other extractions differ from it by more than 5%.
     - medium
     - Not built yet. The wired view is the netlist of ``signoff extract``, and the library stays on the plain view.
     - Open on the row ``plan:wired-view`` of ``signoff/pending``.
   * - R38
     - The aged model copies name the commit that wrote them and the batch key read them byte for byte, so every commit characterised every aged corner again (61 minutes on 8 cores in the second release run).
     - medium
     - The key takes the statement lines of what ngspice reads, without comment lines or the deck's title, so provenance never enters it (datasheet section 7).
     - ``tests/test_batch.py``: ``test_comment_keeps_the_key`` (provenance and other comments of the model copy and the aged netlist), ``test_statement_changes_the_key`` (the last written digit of a solved ``nbti_delvto``, a device line, a model line and a continuation line), ``test_deck_line_changes_the_key``, ``test_provenance_only_copy_reuses_the_batch``, ``test_missing_model_copy_fails`` and ``test_finished_batch_is_not_run_again`` (a netlist comment reuses the batch, a changed width runs it).
   * - R39
     - The recorded peak memory was the ngspice child's ``ru_maxrss``, which counts the Python parent's resident size at the fork (340 MB for a trivial deck under a 300 MB parent, against ngspice's own 16.8 MB), so the 400 MB budget was judged on the parent's size.
     - low
     - Every batch ends with ``rusage space`` and records ngspice's own "Maximum ngspice program size", read strictly. ``snag report cost`` fails when the largest is not under 400 MB.
     - ``tests/test_second_calculation.py``: ``test_peak_memory_of_a_run_against_ngspice_own`` (a batch run under a 300 MB Python parent records the figure of its own log) and ``test_peak_memory_just_past_the_budget``. ``tests/test_batch.py``: ``test_peak_memory``, ``test_garbled_peak_memory_fails`` and ``test_batch_without_peak_memory_fails``. ``tests/test_report.py``: ``test_memory_budget_just_either_side`` (399.9, 400.0 and 400.1 MB through ``snag report cost``), ``test_memory_budget_in_both_orders`` and ``test_memory_under_budget_in_both_orders``.
   * - R40
     - report_dcalc prints the ``when`` groups of one pin pair and sense as blocks with equal headers and in no stated order, and the reader refuses a second group of one sense, so per-state grading would stop ``snag grade``.
     - high
     - ``sta/dcalc.tcl`` walks the timing edges of each graded instance and prints each edge's pins and condition, as OpenSTA writes it, before its delays. ``snag/dcalc.py`` matches the condition to the group's ``when`` over the cell's inputs as a Boolean function, and fails with the cell and pin when it matches no group or two, and with file and line on a garbled condition or a missing edge line.
     - ``tests/test_dcalc.py``: ``test_three_groups_of_one_sense_are_keyed_by_their_when``, ``test_every_state_group_matches_its_own_table_only``, ``test_swapped_states_are_caught``, ``test_groups_of_either_order_in_the_report_give_the_same_figures``, ``test_groups_of_either_order_in_the_library_give_the_same_figures``, ``test_sta_and_liberty_forms_compare_as_functions``, ``test_condition_that_matches_no_group_fails``, ``test_condition_that_matches_two_groups_fails``, ``test_garbled_condition_fails_with_file_and_line`` and ``test_edge_without_a_condition_of_a_state_group_fails``, on a saved report of three a2bb2o_4 A1_N groups scaled unequally. ``tests/test_states_library.py::test_dcalc_gives_every_group_its_own_table_value`` through OpenSTA in both group orders. ``snag grade`` in the release run at 1ae3c9c matched all 396 groups, edges and corners of the whole library (``reports/findings.md``).
   * - R41
     - signoff's reference check pairs every ``when`` group with the kit's single group of the arc, so the medians on which the ss leave-out was decided no longer hold once states are split (a2bb2o_4 A1_N to X fall at tt: −18.8, −29.3 and −41.5% for its three states).
     - medium
     - The kit medians are measured again on the library as written, with its per-state groups, before any leave-out: ``bash tests/time_library`` runs ``signoff/measure.toml`` and the rule after ``snag run`` and before the sign-off.
     - ``tests/test_time_library.py``: ``test_passing_run`` and ``test_rows_of_the_first_stage_rebuild_before_signoff`` (order of the steps on stand-ins). The release run at 1ae3c9c measured the per-state library before the rule: tt 17.79%, ss 32.03% and ff 11.68% pooled over the nine cells, against 13.62%, 28.40% and 12.02% with one group per arc and sense (datasheet section 8.2).
   * - R42
     - A left-out cell's median is never measured again, so its row's figure goes stale, and a cell above the bound stays in wherever the pool passes (ebufn_8 at tt 32.21% and ff 25.81% in the CI sample), which the plan did not state.
     - medium
     - Every release run measures every characterised cell with signoff's reference check on ``signoff/measure.toml``, which holds them all, and each row of the rule carries the figure of that run and its commit. The datasheet states the pool dependence (section 11.1), and ``reports/kit_median.md`` section 2 gives every cell's own median at tt, ss and ff beside the pooled figure.
     - ``tests/test_reference_rule.py``: ``test_libraries_hold_every_characterised_cell_whatever_the_rows``, ``test_missing_pool_leaves_out_the_cells_above_the_bound`` (a stale row is renewed with the new figure), ``test_section_gives_every_cell_and_what_the_rule_left_out`` and ``test_measurement_configuration_holds_every_cell_at_the_fresh_corners``. The release run at b29ef54 measured all nine cells at tt, ss and ff on ``signoff/measure.toml`` (``reports/kit_median.md``, section 2.4), and the rows carry those figures, which the runs at 606307b and 3124d04 measured again unchanged.
   * - R43
     - A key over ngspice's inputs alone would keep results after a change of the code that renders decks or reads their output (settle tolerance, window check, energy formula), and a second CI run in one tree would run no ngspice.
     - medium
     - The key also takes the deck templates and ``deck.py``, ``batch.py``, ``plan.py`` and ``spice.py`` byte for byte, and ``.ci/run`` empties ``build/char`` first. ``snag characterize`` prints how many batches it ran and reused, and the CI cost report counts reused batches.
     - ``tests/test_batch.py::test_changed_source_changes_the_key`` (the settle tolerance of ``batch.py`` and the disable share of ``deck.py``). ``tests/test_report.py::test_reused_batches_in_the_cost``. The cost report of the CI run named in ``reports/cost.md`` section 1 shows no reused batch.
   * - R44
     - No arc of the CI sample has several side states for one edge, so ``when`` writing, OpenSTA and Yosys reading such groups, the report_dcalc matching and tied-path selection would first run in a release.
     - medium
     - ``tests/test_states_library.py`` writes a small library with SNAG's own writer from planted records: a2bb2o_4 with three A1_N to X groups of one sense and fa_1 with A to SUM groups of both senses, every table value different, in both orders of the groups.
     - ``tests/test_states_library.py`` in CI (about 10 s): ``test_library_holds_same_and_mixed_sense_groups_in_its_order``, ``test_dcalc_gives_every_group_its_own_table_value``, ``test_a2bb2o_4_groups_keep_their_planted_scales``, ``test_tied_path_is_timed_with_its_state_group`` and ``test_tied_deck_holds_the_side_levels_of_the_group_used`` for each of the seven states in both orders, and ``test_map_design_maps_onto_the_state_library``.
   * - R45
     - With one group per side state signoff's arcs check simulates each state's own table between grid points. o311ai_2's C1 to Y fall in the group when A1&!A2&A3&B1 at ff_vdm_10y gives −10.6 ps at 1308 ps slew and 8.518 fF, where ngspice gives −8.571 ps, 2.03 ps apart against the 2 ps allowed. The delay crosses zero there, where the refinement had used its four added points per axis, and a table holding the slowest state did not show it.
     - medium
     - The refinement adds points past four per axis where a centre misses the bound (R48), and o311ai_2 is back in ff_vdm_10y. The 2 ps bound is not eased.
     - The arcs checks of the release runs at 30b37df and 5ead2d1 passed all 146 items of o311ai_2 at ff_vdm_10y (datasheet section 8.2).
   * - R46
     - A batch key holds the deck's text, and with it the absolute paths of the netlists that the deck includes, so a copy of ``build/char`` in a new clone runs every batch again. ``bash tests/time_library`` always cloned afresh, so a release with unchanged batches still took the full characterisation time.
     - low
     - ``SNAG_LIBRARY_TREE=DIR`` runs the release in a kept clone brought to HEAD with its ``build/`` kept. The key is left as it is, because a change of the deck code runs every batch again.
     - ``tests/test_time_library.py``: ``test_kept_tree_keeps_its_build`` and ``test_kept_tree_that_is_no_clone_fails``. The release run at 3124d04 reused all 193 batches of the run at b29ef54 in the same tree.
   * - R47
     - Transients ran at ngspice's default gmin, which drains NMOS stack nodes, so falls from lower stack inputs were up to 4 ps optimistic.
     - high
     - Every characterisation step runs at signoff's 1e-15 S.
     - ``tests/test_stack_gmin.py`` at tt, tt_10y and ff_vdm_10y.
   * - R48
     - Refinement stopped at four points per axis, shipping tables whose centres missed 5% or 2 ps (nand2_1 falls, ff_vdm_10y).
     - high
     - Up to eight points per axis where a centre misses; remaining misses are not written.
     - ``tests/test_between_points.py``, ``tests/test_grid.py``.
