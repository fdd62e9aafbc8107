=============
Design review
=============

1. Findings
===========

The plan was read for faults by reviewers who had no part in it, and each finding below comes with a failing case. R1 to R12 are the first review and the measurement after it. R13 to R15 came from a second reading of the plan and the specification, in which nothing was simulated. R16 came from the first signoff run of the ageing bench, not from a review reading. A finding whose part is not built yet names the row of ``signoff/pending`` that holds it.

The table gives each finding, its severity, the fix and the test or run that covers it.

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
     - Not built yet: ``plan:grading``.
   * - R2
     - Fresh and aged corners with their own grids share almost no points, and pairing tables by index reports a slower arc as unchanged.
     - high
     - One grid per cell arc and process, shared by the fresh corner and both aged corners, with the top load set by the most aged corner.
     - ``tests/test_flow.py::test_shared_grid`` (tt and tt_10y tables of every arc have equal indices). The grading test with unequal indices is not built yet: ``plan:grading``.
   * - R3
     - ``path.v`` uses cells that the CI sample does not build, so the 10% timed-path gate could not run in CI.
     - high
     - ``path_ci.v`` through the CI sample, replayed at every written corner.
     - Not built yet: ``plan:path-replay``.
   * - R4
     - The 2.5% refinement rule had no absolute floor and chased zero crossings at 0.04 ps.
     - medium
     - Refine on max(2.5%, 1 ps), with at most four added points per axis.
     - ``tests/test_grid.py`` (just past each limit, at a zero crossing, the cap of four).
   * - R5
     - The sweep listed sizes before the netlists were read, so buf_1's 0.79 um PMOS had no threshold and an NMOS fault crashed instead of failing.
     - medium
     - Netlists first, every (model, W, L) swept, NMOS rows of zero in the shift table, and ``snag age`` stops on an unswept size.
     - ``tests/test_age.py`` (unswept size named), the ``nmos_instead_of_pmos`` fault of ``signoff/ci.toml``.
   * - R6
     - 504 batches for the default library cost 84 core-minutes of model loads alone.
     - medium
     - One batch per cell and corner, per-point windows and counted budgets.
     - ``reports/characterisation.md`` gives the measured cost of the CI cells. The whole library is not built yet: ``plan:cell:*``.
   * - R7
     - A fixed 10 ps step cannot resolve 2 ps at the fastest points, and a fixed 1 ps step costs too much.
     - medium
     - Step and window per point, crossings by ``.meas``.
     - ``tests/test_characterize.py`` step-halving test at the fastest tt point of inv_1.
   * - R8
     - A support or path cell that misses leaves a library that ABC cannot map and a path that cannot be linked.
     - medium
     - Such a miss leaves the whole corner out, and the mapping and path checks fail on an absent cell.
     - Not built yet: ``plan:yosys-map``, ``plan:path-replay``. See R13.
   * - R9
     - With the exponent doubled or halved and A fitted at 10 y, the 10-year shift can still land on a stated point.
     - medium
     - The ageing bench also ages the fresh netlists to 1e8 s with both schemes (row pmos_shift_1e8s).
     - The ``exponent_doubled`` fault of ``signoff/ci.toml`` fails ``spec:pmos_shift_1e8s``.
   * - R10
     - Layout-extracted netlists miss the 10% kit median at ss and ff, which would drop the ff corner and with it the VDM factor 3.
     - high
     - The kit's plain SPICE view is the fresh netlist, held to the specification's 25% for plain netlists. The Magic extraction stays as a second view for arcs that age on an internal node.
     - signoff's reference check at tt in every CI run, with the medians in ``reports/kit_median.md``. The ss and ff corners and the wired view are not built yet: ``plan:corner:*``, ``plan:wired-view``.
   * - R11
     - Plain-view pin capacitances lack wiring and junctions, and ebufn_8 Z depends on the level of A.
     - medium
     - Capacitances come from the timing netlist with wired values beside them, and Z is measured at both levels of A.
     - Not built yet: ``plan:cell:sky130_fd_sc_hd__ebufn_8``, ``plan:wired-view``.
   * - R12
     - Magic was used by the flow but not in the CI tool check, and the wired cross-check had no budget.
     - low
     - Magic is in the tool check, and the cross-check is in the budget.
     - ``.ci/run`` tool check. The wired cross-check is not built yet: ``plan:wired-view``.
   * - R13
     - Every graded cell runs through ``path.v``, so all nine cells count as path cells, and one graded cell that misses at ss removes the ss corner and the findings of its two aged corners for five cells whose models pass.
     - medium
     - One replayed path per graded cell, built from support cells. A graded cell's miss then removes that cell and its path only, and only a support-cell miss removes a corner.
     - Not built yet: ``plan:path-replay`` holds the rule.
   * - R14
     - The derate verdict uses only the plain netlist, which understates the slowdown of arcs that age on an internal node (nand3b_1 A_N to Y fall), so a wired netlist can miss the derate where the plain one is covered.
     - medium
     - For arcs that age on an internal node, the derate test is also applied to the wired fresh and aged runs, grid extremes included, and "covered" needs both.
     - Not built yet: ``plan:grading`` holds the rule.
   * - R15
     - The 2 ps floor lets an arc at 40 ps fresh and 43.5 ps aged pass a 5% derate (limit 44 ps) that STA applies as 42 ps. The error is systematic and adds along a path.
     - medium
     - Test aged ≤ (1 + D)·fresh with no allowance beyond the measured noise of the aged-to-fresh difference, and give the additive margin otherwise.
     - Not built yet: ``plan:grading`` holds the rule.
   * - R16
     - One ageing wrapper per model passed W and L to the kit device as parameters. Under the kit's ngspice settings (``ngbehavior=hsa`` from the PDK's ``spinit``, which signoff's benches use) the 1 um PMOS then fell in another model bin than the same literal size, so at ff its |Vth| moved by 3.9 mV and pmos_shift failed at ff_vdm_10y by 4.9 mV. SNAG's own runs did not load the kit's settings, so its sweep disagreed with signoff's by the same amount.
     - high
     - Every SNAG ngspice run loads the PDK's ``spinit`` through a ``.spiceinit`` in its run folder, and the ageing step writes one wrapper per device size with literal W and L.
     - ``spec:pmos_shift`` and ``spec:pmos_shift_1e8s`` at every corner in ``signoff run signoff/ci.toml`` (errors within ±0.001 mV), ``tests/test_age.py::test_every_pmos_of_a_cell_wrapped``.
