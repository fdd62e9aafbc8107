==============
SNAG datasheet
==============

1. Design
=========

SNAG ages the PMOS devices of sky130_fd_sc_hd cell netlists by the NBTI laws of *Circuit performance degradation on FPGAs considering NBTI and process variations* (section III) and characterises the fresh and aged netlists in ngspice. Every threshold, delay, slew, capacitance, energy and leakage value in its Liberty files comes from its own ngspice runs on the kit's plain SPICE view with the kit's combined device models.

The flow runs in the order below, and each step reads only what the steps above it wrote.

========================  ==========================================  ======================================
Step                      Reads                                       Writes
========================  ==========================================  ======================================
``snag netlists``         kit SPICE view                              ``build/netlists/fresh/CELL.spice``
``snag vth``              fresh netlists, sky130_fd_pr models         ``build/vth.csv``, ``reports/vth.csv``
``snag law``              stated points, ``build/vth.csv``            ``build/law.csv``, ``reports/nbti.csv``
``snag age``              fresh netlists, ``build/law.csv``           ``build/shift.csv``, ``build/netlists/``
``snag characterize``     corner netlists, ``snag/decks/``            ``build/char/CORNER/CELL.json``
``snag liberty``          characterisation results, kit LEF           ``build/lib/CORNER.lib``
``snag grade``            fresh and aged Liberty, ``grade.v``         ``reports/findings.*``
========================  ==========================================  ======================================

This release builds the nine cells of the default library at all eight corners: the support cells sky130_fd_sc_hd__inv_1, sky130_fd_sc_hd__buf_1 and sky130_fd_sc_hd__nand2_1, and the graded cells sky130_fd_sc_hd__mux2i_1, sky130_fd_sc_hd__a2bb2o_4, sky130_fd_sc_hd__fa_1, sky130_fd_sc_hd__o311ai_2, sky130_fd_sc_hd__nand3b_1 and sky130_fd_sc_hd__ebufn_8 with its three-state arcs. The whole library is signed off by ``signoff run signoff/snag.toml`` outside CI, because it costs far more than the CI limit allows. At a fresh corner whose kit median misses, the cells above the bound are left out of the written library by the rule of section 11.1, which takes ebufn_8, a2bb2o_4, fa_1 and o311ai_2 out of the ss corners, and ebufn_8 is left out of ff_vdm_10y, where its 1→Z time steps between grid points that no refinement resolves (section 7.1). CI builds and signs off the CI sample (inv_1, buf_1, nand2_1, nand3b_1 and ebufn_8) at all eight corners with ``signoff/ci.toml``, ebufn_8 left out of ff_vdm_10y there too, and grades it on ``grade.v`` reduced to its cells. The studies not built yet stand on ``signoff/pending``.

Two checks of SNAG's own run after the flow in CI. ``snag map`` maps ``tests/cases/designs/map.v`` onto every written library with Yosys and ABC and proves the mapped netlist equal to the design, and ``snag tristate`` holds every delay and slew table of a three-state output to direct runs (section 7.1). ``snag grade`` runs last in CI, after the sign-off run, and prints the findings of section 9. Its verdicts gate nothing, but a missing library, table or OpenSTA report fails it.

2. NBTI model
=============

The stress law is ΔVth = A·t\ :sup:`n` and the relaxation law is ΔVth = ΔVth0·(1 − B·log10(t)), both as a fraction of the fresh threshold magnitude of the same device at the same corner. The constants are fitted to the paper's stated points (10% after 10 years of stress, 8.9% after 5 years, 3% recovery after 5 years of relaxation, with one year of 365.25 days). Dynamic stress at duty cycle 0.5 gives f(t) = A·(t/2)\ :sup:`n`·(1 − B·log10(t/2)), with the relaxation factor held at 1 below 1 s of relaxation. The constants below are printed by ``snag law`` into ``reports/nbti.csv``.

==========  ==============  =========================================
Constant    Value           Stated points
==========  ==============  =========================================
n           0.16812         10% at 10 y and 8.9% at 5 y
A           3.7248e-3 s^-n  10% at 10 y
B           3.6594e-3       3% recovery after 5 y
f(10 y)     0.08633         0.089 × 0.97
f(1e8 s)    0.071296
==========  ==============  =========================================

The constant-degradation model (CDM) scales f by 1 at every corner. The variation-dependent model (VDM) scales it by the static column of the paper's Table II over its TT row, which is 0.3 at ss, 1 at tt and 3 at ff. The law has no temperature or voltage term and is applied unchanged at each corner's own temperature and supply.

The paper's Table I gives 3% dynamic degradation per decade. The rise of f from 1 to 10 years is 2.75 points with the fitted constants (3.21 points static, against the paper's 10%). ``reports/nbti.csv`` places both figures side by side, and the laws are not adjusted toward the paper's.

3. Thresholds
=============

Each device size found in the fresh netlists is swept in ngspice with the drain 50 mV from the source and the gate in 1 mV steps. Vth is the gate voltage magnitude at which the drain current reaches 100 nA·W/L, interpolated between steps. The values below are from ``snag vth`` (``reports/vth.csv``) in the whole-library run of section 8.2, at each fresh corner's own temperature and supply. Every length is 0.15 um. The CI sample holds all seven sizes, so the four other graded cells add none, and its runs give the same values.

===========================  ====  =======  ========  ========  ====================
Device                       W um  tt 25 C  ss 100 C  ff −40 C  Cells
===========================  ====  =======  ========  ========  ====================
sky130_fd_pr__nfet_01v8      0.42  0.7012   0.7166    0.7069    nand3b_1, fa_1
sky130_fd_pr__nfet_01v8      0.52  0.6985   0.6867    0.7267    buf_1
sky130_fd_pr__nfet_01v8      0.65  0.6938   0.6757    0.7108    every cell but buf_1
sky130_fd_pr__pfet_01v8_hvt  0.42  0.8697   0.8601    0.8757    nand3b_1, fa_1
sky130_fd_pr__pfet_01v8_hvt  0.79  0.8811   0.8199    0.9383    buf_1
sky130_fd_pr__pfet_01v8_hvt  0.94  0.8929   0.8248    0.9606    ebufn_8
sky130_fd_pr__pfet_01v8_hvt  1.00  0.8970   0.8275    0.9642    every cell but buf_1
===========================  ====  =======  ========  ========  ====================

The ss and ff corners differ from tt in temperature as well as process, so their ratios to tt (0.92 and 1.07 for the 1 um PMOS) do not follow the paper's INIT column (1.08 and 0.92), which compares processes at one temperature. The sweep of ``tests/test_vth.py::test_pmos_threshold_two_methods``, run on the build of the CI run at commit 3a11610, gave 0.8627 V by maximum-transconductance extrapolation for the 1 um PMOS at tt, 34 mV below the constant-current value. The test holds the two methods within 60 mV.

4. Ageing
=========

An aged netlist moves the threshold of every PMOS inside the device model, where the paper moves VTH0. The kit's subcircuit ``sky130_fd_pr__pfet_01v8_hvt`` holds its binned models and sets its inner device's ``delvto`` from the kit's threshold parameters, so ``snag age`` copies that subcircuit from the kit's ``models_fet.spice``. The copy adds the instance parameter ``nbti_delvto`` to the kit's ``delvto`` expression and carries the kit's ``.param`` defaults on its ``.subckt`` line, because ngspice stops on a deck that includes a subcircuit with inner ``.param`` lines twice. The threshold sweeps of the shift solver use the copy ``sky130_fd_pr__pfet_01v8_hvt__nbti`` in ``build/netlists/nbti/nbti_models.spice``. Every aged cell has its own copy under its own name in ``build/netlists/nbti/CELL.spice`` (``sky130_fd_pr__pfet_01v8_hvt__nbti_inv_1`` for inv_1), with the same text apart from the name. No two aged cells define the same subcircuit, because ngspice-45 stops on a deck that includes one copy through two cells when one of them sets ``m`` ("Too few parameters for subcircuit type"). The files are written on every run, name the kit file and lines they came from, and are not committed. Every aged PMOS instance uses its cell's copy with its literal W and L, any multiplier ``m`` and its own ``nbti_delvto``, and each aged netlist includes its cell's file by a path relative to itself. NMOS instances are copied unchanged.

The measured constant-current threshold shift of section 3 is the quantity that equals the law. A ``delvto`` change moves it by only 0.90 to 0.96 of the change, depending on size, corner and magnitude. ``snag age`` therefore solves the change of every row of the law table (size, corner, scheme and life) with the threshold sweep of section 3, by secant steps that start from the law's shift over 0.92, until the measured shift is within 0.1 mV of the law's. The law's shift, the solved change and the measured shift are written to ``build/shift.csv``, and their ratios to ``reports/shift.csv``. The 10-year PMOS shifts and the solved changes in mV of the smallest and the largest PMOS are listed below, from ``reports/shift.csv`` of the CI run at commit 0c87ba6, which also holds the 0.79 um (buf_1) and 0.94 um (ebufn_8) devices. In that run's ageing bench every PMOS row was within 0.098 mV of the bench's own hand value at all eight corners, and every second-life row within 0.062 mV.

==============  ===========  ===============  ===========  ===============
Corner          W 0.42 law   W 0.42 delvto    W 1.00 law   W 1.00 delvto
==============  ===========  ===============  ===========  ===============
tt_10y          75.08        −82.42           77.44        −83.93
ss_cdm_10y      74.26        −81.41           71.44        −78.25
ss_vdm_10y      22.28        −24.63           21.43        −23.64
ff_cdm_10y      75.60        −83.19           83.24        −89.23
ff_vdm_10y      226.81       −244.79          249.71       −260.43
==============  ===========  ===============  ===========  ===============

The ageing step is compared with a second calculation in ``tests/test_aged_delay.py``. A hand-written deck of inv_1 sets the kit's global parameter ``sw_vth0_sky130_fd_pr__pfet_01v8_hvt_mc`` to the solved change over the size terms of the kit's ``delvto`` expression (3.0373 for W = 1 um and L = 0.15 um) and uses the kit's own device. The test checks that this value gives the law's measured shift within 0.1 mV, and that the rise delays of the characterisation path at tt and tt_10y and their difference agree with the hand deck within 0.5 ps at three points. The hand deck gave the rise delays below on the build of the CI run at commit 3a11610.

=================  ==========  ===========  =========  ==========================
Slew, load         tt (ps)     tt_10y (ps)  Δ (ps)     Δ by gate source (R21)
=================  ==========  ===========  =========  ==========================
0.1 ns, 10 fF      130.11      145.78       +15.66     +12.85
0.01 ns, 126.7 fF  949.35      1101.59      +152.23    +111.3
1.5 ns, 0.5 fF     244.81      311.71       +66.90     +68.8
=================  ==========  ===========  =========  ==========================

The first release placed a DC source of the shift in series with each PMOS gate. The last column gives that method's slowdowns at the same measured shift of 77.44 mV, from the independent second simulation that led to design review R21, and was not run again here. The source understated the slowdown by up to 27%.

4.1 Aged leakage
----------------

With the shift inside the model, aged leakage is the device's own. It differs from fresh by less than 0.3% in every state of inv_1 and nand3b_1 (at most 0.27% lower and 0.004% higher), as listed below in pW from ``build/lib/tt.lib`` and ``build/lib/tt_10y.lib`` of the CI run at commit 0c87ba6. The last column is tt_10y with the gate source of the first release, from its CI run at commit 952d0a4, which was not run again because that method is no longer in the flow. The source lifted the gate of an off PMOS above the rail, and the extra current flowed in the n-well.

==========  ============  ========  ========  ===========
Cell        State         tt        tt_10y    gate source
==========  ============  ========  ========  ===========
inv_1       !A            0.2249    0.2250    0.2250
inv_1       A             2.7278    2.7203    3.9277
nand3b_1    !A_N&!B&!C    0.1766    0.1766    0.1767
nand3b_1    !A_N&!B&C     0.2925    0.2925    0.2926
nand3b_1    !A_N&B&!C     0.3280    0.3280    0.3280
nand3b_1    !A_N&B&C      8.2591    8.2367    11.8585
nand3b_1    A_N&!B&!C     4.1324    4.1285    5.8765
nand3b_1    A_N&!B&C      4.1352    4.1313    5.8793
nand3b_1    A_N&B&!C      4.1541    4.1503    5.8982
nand3b_1    A_N&B&C       4.2981    4.2943    6.0422
==========  ============  ========  ========  ===========

A threshold magnitude 77 mV higher cuts the subthreshold current of an off PMOS about tenfold, yet these states hardly move, because the off PMOS's leakage is its n-well current. ``tests/test_second_calculation.py::test_aged_leakage_by_terminal`` splits the leakage of inv_1 with A high (PMOS off) by supply terminal in a hand-written deck on SNAG's own tt and tt_10y netlists. The DC currents below were printed by the test's functions on the build of the CI run at commit 3a11610.

=============================  ============  ============
Quantity                       tt            tt_10y
=============================  ============  ============
VPWR (PMOS source) current     4.570 fA      0.419 fA
VPB (n-well) current           1510.87 fA    1510.87 fA
leakage from the terminals     2.72779 pW    2.72032 pW
written leakage_power          2.72779 pW    2.72032 pW
=============================  ============  ============

The source current falls 10.9 times with the shift, while the n-well current, which a threshold shift does not touch, carries 99.7% of the leakage. The test requires the source current to fall at least fivefold and the sum of the two currents times the supply to equal the written leakage within 1%, and it fails when the two terminals are swapped.

5. Characterisation
===================

The conditions follow the kit's libraries so that the tables can be compared with them.

======================  =====================================================
Quantity                Value
======================  =====================================================
delay thresholds        50% of the supply, input and output
slew thresholds         20% and 80%, slew_derate_from_library 1.0
input waveform          linear ramp, full swing in slew/0.6
units                   1 ns, 1 pF, 1 V, 1 nW, 1 mA, 1 kohm
======================  =====================================================

The fresh netlist of a cell is the kit's SPICE view with parallel devices merged into one instance with ngspice's multiplier ``m``. Devices merge when model, size, gate and bulk are the same and source and drain join the same two nets. The view holds no junction areas or parasitics, so the merge is exact in nominal runs, and ebufn_8 is simulated as 8 instances instead of 38. Under the kit's mismatch sampling a merged instance draws one sample for all of its fingers, so its spread is too wide. Every run includes, in place from the PDK, the ``.param`` lines of the process's section of ``libs.tech/combined/sky130.lib.spice`` and five of its files (``parameters_fet_PROCESS``, ``parameters_res_nom``, ``parameters_cap_nom``, ``models_global`` and ``models_fet``). These load in about 0.2 s, against several seconds for the whole section. A netlist with a device that these files do not define is refused with the device's name. signoff loads the whole section.

6. Corners
==========

The library corners of the specification are listed below. The fresh corners match the kit's tt_025C_1v80, ss_100C_1v60 and ff_n40C_1v95.

============  =======  ==========  =========  ==============================
Corner        Process  Supply V    Temp C     Ageing
============  =======  ==========  =========  ==============================
tt            tt       1.80        25         none
ss            ss       1.60        100        none
ff            ff       1.95        −40        none
tt_10y        tt       1.80        25         10 y, factor 1 (CDM and VDM)
ss_cdm_10y    ss       1.60        100        10 y, CDM factor 1
ss_vdm_10y    ss       1.60        100        10 y, VDM factor 0.3
ff_cdm_10y    ff       1.95        −40        10 y, CDM factor 1
ff_vdm_10y    ff       1.95        −40        10 y, VDM factor 3
============  =======  ==========  =========  ==============================

7. Characterisation method
==========================

Every sensitising side state of an arc is simulated. An arc with one sensitising state for each output edge is written as one timing group without ``when``, as are the three-state arcs of ebufn_8, where each level of A gives its own edge. An arc with several states gets one group per state, with that state's sense, its ``when`` and the matching ``sdf_cond``, for unate and non-unate arcs alike (a2bb2o_4 A1_N to X has three groups of one sense, fa_1 A to SUM four of two senses). Nothing is simulated for this beyond the states that were run anyway. The read-back check matches each ``when`` to exactly one sensitising state of the arc as a Boolean function and refuses any other. OpenSTA takes the group of the state that constant side inputs select, so a timed path with tied side inputs uses the table of its own state (section 10.1). signoff's reference check pairs every group with the kit's single table of the arc, so a fast state counts against the kit as much as the slowest, and the kit medians of section 11.1 are measured on the library as written. Each grid point is one transient in which the input makes both edges. One ngspice process holds one cell at one corner, loads the models once and steps through the side states and grid points with ``alterparam`` and ``reset``. Every run loads the PDK's own ngspice settings (``libs.tech/ngspice/spinit``).

A batch writes ``result.json`` in its run folder, and a later run reuses it when its key is unchanged. The key is a digest of what ngspice reads and of the code that writes the deck and reads its output, as listed below. Comment lines and the deck's title never enter it, so the provenance lines of the generated netlists and aged model copies (command and commit) do not run a batch again, while a changed ``delvto`` digit or device line does (``tests/test_batch.py``). ``.ci/run`` empties ``build/char`` first, so every landing runs every batch in ngspice.

=================================  ==============================================================
Part of the key                    Taken as
=================================  ==============================================================
spinit, deck                       statement lines, blanks collapsed, without the title
netlist and every included file    statement lines, blanks collapsed, recursively
kit model files of the process     statement lines, read once per process
corner                             name, process, supply, temperature, scheme, life
code                               ``snag/decks/*.sp`` and ``deck.py``, ``batch.py``, ``plan.py``,
                                   ``spice.py`` byte for byte
=================================  ==============================================================

Fresh and aged tables are compared at simulated points, so each arc has one grid per process. The grid is set by the values below.

======================================  ==========================================================
Parameter                               Value
======================================  ==========================================================
input slew axis                         10 ps to 1.5 ns, geometric, 8 points
load axis                               0.5 fF to the top load, geometric, 8 points
top load                                load at which the most aged corner of the process reaches
                                        an output slew of 1.5 ns
refinement tolerance at a cell centre   max(2.5%, 1 ps) against bilinear interpolation
added points                            at most 4 per axis, and up to 8 per axis for centres that
                                        miss the bound of max(5%, 2 ps); at most 2 per axis in one
                                        round
shared by                               the fresh corner and its aged corners
======================================  ==========================================================

The top load of an arc is found by probe runs at the top input slew on the most aged corner of the process. It is the least load at which any side state and output edge reaches an output slew of 1.5 ns, and the probe loads extend only when none does. The same probes give the window of each later point, which follows the slower output edge, and its time step, which follows the faster one, each by the greatest slope and intercept over the side states.

The centre of every grid cell is simulated at the fresh and the most aged corner. A centre outside the tolerance adds the midpoint of its interval to the axis with the larger bend, worst first. Past four added points on an axis, only a centre that misses the bound of max(5%, 2 ps) adds one. A centre that still misses the bound when the refinement stops is a miss of its corner: the cell's result at that corner records it, and the Liberty step writes no such result. A graded cell with a miss stands on ``signoff/pending`` by name with its error, and a support cell with a miss fails the step. The other aged corners of the process take the same grid, and their centres are not simulated. max_capacitance is the load at which the corner's own output slew reaches 1.5 ns, capped at the top load.

Pin capacitance is charge over swing for a rising and a falling ramp. Internal energy is the supply charge over an output edge less the load's C·V² on a rising output and less leakage over the window. Leakage is taken at every input state. Every transient and operating point of the characterisation runs with gmin at 1e-15 S, the gmin that ``signoff/ci.toml`` and ``signoff/snag.toml`` set for signoff's own direct runs, because ngspice's default of 1e-12 S carries most of the off current of the hvt devices, and in a transient it drains the charge that this current leaves on the inner nodes of an NMOS stack, so a falling output driven from a lower input of the stack comes early. cell_leakage_power is the mean of the states.

7.1 Three-state outputs
-----------------------

ebufn_8 drives Z with function ``A`` while TE_B is low and releases it while TE_B is high (``three_state : "TE_B"``). Its timing groups are listed below. Each three-state grid point is one transient in which TE_B falls (enable) with A held, and each input slew of a side state has one more transient for the disable edge.

====================  ===========  ===================================  =====================================
Timing group          Related pin  Side state                           Tables
====================  ===========  ===================================  =====================================
combinational         A            TE_B low                             delay and transition, rise and fall
three_state_enable    TE_B         A high (Z rises), A low (Z falls)    delay and transition, rise and fall
three_state_disable   TE_B         A low (cell_rise), A high            cell_rise and cell_fall, constant
                                   (cell_fall)                          along the load, transitions scalar
                                                                        zero
====================  ===========  ===================================  =====================================

A disabled Z that drives only its load floats between the rails, at 0.448 V with A low and 1.345 V with A high at tt, on the side of its enabled level. An enable edge from there would never cross 50%, so the deck starts Z at the other rail with an initial condition, as signoff's arcs check starts it. The enable delay runs from TE_B's 50% crossing to Z's.

OpenSTA adds the capacitance of a three-state output pin to the net that the pin drives, and the kit's tables are indexed by that total (its first ebufn_8 Z timing load, 0.0102496 pF, is its first power-table load of 0.0005 pF plus its Z capacitance of 0.00975 pF). Every table of Z, the internal power of A to Z included, is therefore indexed by the simulated external load plus Z's own written capacitance at the corner, and max_capacitance is on the same total. Indexed by external load alone, the ebufn_8 fall path at tt timed 9.7% slow against its transistor-level replay in the second simulation behind design review R27. The characterisation results keep the simulated loads as ``external_loads``. Z's capacitance is smaller at the aged corners (11.69 fF at tt_10y against 12.25 fF at tt), so the grid that a process shares is shared in external load, and the written index of an aged corner differs from the fresh one by that change.

A disable arc is timed from TE_B's 50% crossing to the moment the current out of Z falls to 5% of its enabled value, while Z drives a 1 kΩ pull to the opposite rail (to ground when Z was high, to VDD when it was low) and a fixed load of 5 fF. A 0 V source in series with the cell's Z pin measures that current. Each disable transient runs at the fixed load, so one transient serves every load of its input slew, and the disable tables are constant along the load index, as the kit's are. The deck's initial condition holds Z at its rail while the operating point is solved, so the edge waits 0.6 ns for the pull to settle Z, and the enabled current must move by less than 1% over the second half of that wait. At the end of its window Z must lie within 2% of the supply from the pull's rail.

The criterion was chosen by ``python3 -m snag criterion`` on the kit's own slew points. The search runs the fresh netlists of tt, ss and ff at every input slew of the kit's ebufn_8 disable tables with pulls of 1, 2, 5, 10, 20 and 50 kΩ and fixed loads of 0, 5 and 10.25 fF, and times the current out of Z falling to 1, 5, 10, 20 and 50% of its enabled value and Z moving by 5, 10 and 20% of the supply, in 756 transients. A candidate's error at a corner is the median of \|ours − kit\| / \|kit\| over every entry of the kit's cell_rise and cell_fall tables. The candidate with the lowest largest corner median is adopted only if that median is at most the specification's 25% at every fresh corner. Three candidates (1 kΩ with a move of 20% of the supply) cannot be timed, because a 1 kΩ pull holds Z at 0.286 V at ss with A high, closer to ground than 20% of the supply, and they are listed as unreachable and not ranked. The ten best candidates are listed below from ``reports/disable_criterion.md``, written by the search at commit 3a11610 on the build of the CI run of that commit (the same ranking as its first run at commit b0650e4).

======  =======  =======  ===========  ======  ======  ======
Rank    Pull kΩ  Load fF  Threshold    tt %    ss %    ff %
======  =======  =======  ===========  ======  ======  ======
1       1        5        current 5%   5.2     21.9    15.6
2       1        0        current 5%   9.0     24.3    6.1
3       1        10.25    current 5%   9.1     18.9    24.5
4       2        0        current 10%  13.8    27.7    19.8
5       2        5        current 10%  18.1    20.6    29.0
6       1        10.25    current 10%  24.0    34.0    8.0
7       1        5        current 10%  26.5    35.9    11.9
8       10       0        voltage 20%  19.0    36.9    25.2
9       2        10.25    current 10%  21.7    16.9    36.9
10      1        0        current 10%  31.7    37.5    17.3
======  =======  =======  ===========  ======  ======  ======

The first candidate was adopted. Note that it is the best fit to the kit out of 144 candidates, so its median against the kit is a fitted figure, not an independent check, and it lies 3.1 points inside the bound at ss. The two candidates that differ from it only in the load also meet the bound.

The criterion that it replaced timed the disable edge to the gate of the output stage's supply device reaching its threshold. Against the kit it gave the offsets below, on the build of the CI run at commit 92b9445, compared at the kit's grid points inside its index ranges. An offset is ours minus the kit's.

=======  ==========  ================  =================
Corner   Table       Median ps (%)     Largest ps (%)
=======  ==========  ================  =================
tt       cell_rise   −31.71 (−30.5)    −77.83 (−43.8)
tt       cell_fall   −47.74 (−98.3)    +78.65 (+961)
ss       cell_rise   −63.94 (−43.2)    −126.29 (−53.7)
ss       cell_fall   −78.47 (−102.5)   −84.07 (−236)
ff       cell_rise   −20.02 (−25.6)    −22.02 (−42.3)
ff       cell_fall   −31.17 (−95.4)    +58.85 (+280)
=======  ==========  ================  =================

The adopted criterion's offsets from the kit are reported per corner and table in the disable section of ``reports/kit_median.md`` and in section 8. A negative offset means that SNAG reports Z released earlier than the kit does. A bus hand-over check that trusts an early release lets the next driver turn on while this one still conducts, so a negative offset is optimistic for such a check and a positive one pessimistic.

The disable criterion is checked at tt, 0.1 ns and 10 fF by ``tests/test_three_state.py::test_disable_against_hand_calculation``, which reads the time of each level of A from the waveform of a hand-written deck with the same pull and load and requires agreement within 0.5 ps. The search's own deck, written apart from the characterisation's, gave 69.42 ps (cell_rise) and 55.13 ps (cell_fall) at tt and 10 ps for the adopted candidate, and the characterisation wrote 69.4239 ps and 55.1342 ps at that grid point. ``tests/test_three_state.py::test_enable_starts_at_the_other_rail`` holds the enable delays to hand-written decks with the same initial condition in the same way. The figures of both are in section 8.

The 1→Z table of the aged ff corner goes negative at slow slews. With A high, Z is pulled up through X0, whose gate is the inverted A, in series with X1, whose gate is TE_B itself, while the TE_B inverter drives only the NMOS leg. On a slow ramp the current out of Z therefore falls to the share once TE_B comes within about one X1 threshold of VDD. That threshold (0.94 um PMOS, section 3) is 0.9606 V at ff and 1.2094 V at ff_vdm_10y, after the law's shift of 248.78 mV. The share is reached with TE_B at 1.002 V fresh and at 0.785 V aged, 51% and 40% of the supply, so at 1.5 ns, where TE_B rises at 0.78 V/ns, the aged current is cut 243 ps before TE_B's 50% crossing. The value is physical and is kept. At the slow slews the current falls through the share only once, its enabled value had settled, and at 1.5 ns the cut comes 2.49 ns before the characterisation's window closes, so neither a rebound nor the settle nor the window sets it. In a probe on the same build, not repeated by the tests, the aged netlist with X1's shift alone set to zero gave +47.72 ps at 1.5 ns, and with X0's alone set to zero −245.76 ps.

The figures below come from the hand decks of ``tests/test_three_state.py::test_one_to_z_against_hand_deck`` on the build of ``snag run --cells ci --no-grade`` at commit b29ef54, with the hand decks at the characterisation's gmin, which gave the same figures as the build at commit 4f48859. The TE_B ramp starts at 1 ns, Z drives 5 fF and 1 kΩ to ground, and the table value is the written cell_fall of that corner, at ff_vdm_10y the one of the one-cell library that SNAG's writer makes of the characterised result. The test requires agreement within 5% or 2 ps.

==========  ========  ==========  =======  =======  ========  =========  =========  =========
Corner      Slew ns   TE_B 50%    Enabled  Share    Cut ns    TE_B at    Hand ps    Table ps
                      ns          mA       mA                 cut V
==========  ========  ==========  =======  =======  ========  =========  =========  =========
ff          0.0528    1.0440      0.6027   0.0301   1.0862    1.910      42.19      42.19
ff          0.3584    1.2987      0.6027   0.0301   1.3315    1.082      32.83      32.82
ff          1.5       2.2500      0.6027   0.0301   2.2841    1.002      34.12      34.12
ff_vdm_10y  0.0528    1.0440      0.3645   0.0182   1.1026    1.950      58.65      58.66
ff_vdm_10y  0.0637    1.0531      0.3645   0.0182   1.0973    1.785      44.14      44.14
ff_vdm_10y  0.3584    1.2987      0.3645   0.0182   1.2743    0.895      −24.38     −24.38
ff_vdm_10y  1.5       2.2500      0.3645   0.0182   2.0070    0.785      −243.02    −243.02
==========  ========  ==========  =======  =======  ========  =========  =========  =========

Before the edge the 1 kΩ pull holds Z at 0.603 V fresh and 0.365 V aged, and the share is 5% of that corner's own enabled current. At the cut the gate of X0 and X2 (a_116_47) lies within 11 mV of ground and Z within 40 mV of it at every point.

The aged table also rises from 53.27 ps at 0.0205 ns to 58.66 ps at 0.0528 ns and then drops to 44.14 ps at 0.0637 ns. The TE_B inverter's output (a_301_47) falls after TE_B, and a_116_47 dips 10 to 20 mV below ground with that edge. X0, whose gate-source voltage then lies near its threshold, carries a few µA more (3.0 µA at 0.0637 ns). As the slew grows, this rebound comes closer to the time at which the current reaches the share of 18.2 µA and holds it above the share for longer. At 0.0637 ns the current reaches the share at 1.0973 ns, rises above it again at 1.1073 ns and falls for good at 1.1131 ns. The criterion takes the first crossing, which gives 44.14 ps, where the last crossing would give 59.94 ps. The refinement splits the interval of the step until the slew axis holds its eight added points, which puts the step of the first crossing between 0.05485 and 0.05553 ns, where the table falls from 59.03 to 45.97 ps. At the centre of that interval ngspice gives 59.09 ps against 52.50 ps in the table, 6.59 ps apart against the 2.95 ps allowed. Probe decks at slews between the grid lines placed the step of the last crossing between 0.066 and 0.070 ns (59.47 to 42.97 ps). Any single threshold on this current therefore steps by 13 to 17 ps at some slew, and the criterion is not changed. No table interpolates across such a step, so ebufn_8 is left out of ff_vdm_10y, in the CI sample and in the whole library, on a row of ``signoff/pending`` that gives the error. The test also requires the one rebound at 0.0637 ns and a single crossing at every other point of the table above.

Z carries the capacitance measured by charge over swing with TE_B high, at both levels of A, and the larger is written. At tt it is 10.13 fF with A low and 12.25 fF with A high, each the mean of the rising and the falling value. An ngspice AC analysis averaged over the swing gives 10.50 fF and 12.45 fF. The falling value with A high was 12.12 fF in the characterisation and 11.77 fF in the test's run, whose window is longer. The cause of that difference was not measured.

signoff's arcs check drives the load index of Z as the external load and does not simulate the three_state_disable tables, so ``snag tristate`` holds the tables of Z to direct runs of its own. Every delay and slew table of the combinational, three_state_enable and three_state_disable groups is simulated at five points between its grid lines. The points lie 0.3 of the way along the slew interval and 0.7 along the load interval in log space, in the first, middle and last intervals of both axes and in the two intervals that pair the first of one axis with the last of the other. None of them is a point that the characterisation ran. Each direct run drives the index less Z's written pin capacitance as its external load, and the direct value is the largest over the side states that give the table. Every interpolated table value must agree with the direct run within 5% or 2 ps, whichever is larger. This is an accuracy gate, so a miss fails CI, and it never stands on ``signoff/pending``.

8. Results
==========

The CI sample's results come from its CI run, and those of the whole library from a timed run outside CI.

8.1 CI sample
-------------

The results below come from ``.ci/run`` on a clean clone of commit fb1eac7, on cores 0 and 1 with an empty HOME, as written to ``reports/kit_median.md``, ``reports/cost.md``, ``reports/tristate.md`` and ``reports/path.md``. ``snag run --cells ci --no-grade`` ran all 119 batches in ngspice in 13.9 minutes, and the libraries that it wrote equal the committed ones of ``liberty/``. The tests took 2.8 minutes and the sign-off ended ``SIGNOFF OPEN``. signoff's liberty check passed 149 of 150 items, and the one that failed is ebufn_8 at ff_vdm_10y, left out on its row (section 7.1). Its logic (39 items), reference (3), faults (3) and rebuilt (3) checks passed for the five cells at all eight corners. Its arcs check passed 712 of 798 items, and the 86 that failed are the delay and slew items of ebufn_8's Z tables, which stand on the two ``tool:`` rows of ``signoff/pending`` (section 10). The spec check was open only on the two ring rows.

signoff's pooled kit median error over every comparable delay and slew entry of a fresh corner is given below against the specification's 25% for plain netlists. SNAG does not compute that median again. It groups the same entries by cell and by output edge, and these groups are reported, not judged.

===================  ==========  ==========  ==========
Group                tt %        ss %        ff %
===================  ==========  ==========  ==========
pooled (signoff)     9.74        22.95       14.59
inv_1                11.27       17.24       15.35
buf_1                11.88       23.55       8.25
nand2_1              6.26        15.91       13.29
nand3b_1             7.17        22.82       11.84
ebufn_8              32.24       39.86       26.33
output rising        11.87       14.13       18.00
output falling       7.78        26.44       11.59
===================  ==========  ==========  ==========

The ss margin is thin, as the plan expected, at 2.05 points. ebufn_8 is the furthest cell at every corner. Its ours-minus-kit offsets are negative at every entry at tt and ss and at 1021 of 1036 at ff, in signoff's reference tables, so its plain netlist is faster than the kit's tables. Before its Z tables were indexed by total net capacitance, signoff read them at loads about 12 fF below the kit's for the same index, which hid part of that gap: at commit 5ee2663 ebufn_8 stood at 20.58%, 30.48% and 14.67%, and the pooled medians at 8.44%, 21.58% and 12.49%.

The disable tables against the kit, from the disable section of ``reports/kit_median.md``, are given below. An offset is ours minus the kit's, and the kit's points outside the slew range of our table (14 at ss) are left out. The percentages of largest magnitude come from kit entries near zero, such as the kit's tt cell_fall of −0.5 ps at 0.65 ns.

=======  ==========  ========  ================  =================
Corner   Table       Entries   Median ps (%)     Largest ps (%)
=======  ==========  ========  ================  =================
tt       cell_rise   49        −4.04 (−3.66)     −67.89 (−26.7)
tt       cell_fall   49        +3.56 (+6.91)     +66.49 (+4746)
ss       cell_rise   35        −27.65 (−20.94)   −103.28 (−29.3)
ss       cell_fall   35        −0.47 (−0.60)     +28.89 (+241)
ff       cell_rise   49        +7.34 (+12.80)    +10.09 (+15.9)
ff       cell_fall   49        +7.87 (+20.50)    +74.48 (+1445)
=======  ==========  ========  ================  =================

At the median, cell_rise (0 to Z) is early at tt and ss, by 28 ps at ss, and so optimistic for a bus hand-over check, while cell_fall is within 4 ps of the kit at tt and ss. At ff both tables are late by 7 to 8 ps at the median, which is pessimistic.

``snag tristate`` checked 350 points of ebufn_8's Z tables at the seven corners that hold it, 50 at each, and none missed. The worst was 5.45 ps against a limit of 16.61 ps (0.33 of the limit), in the A to Z cell_rise at ss_cdm_10y. The disable tables came to at most 0.22 of their limit. ``map.v`` mapped onto every library as one each of buf_1, inv_1, nand2_1 and nand3b_1 and was proven equal to the design.

The final grids run from 8 × 8 points (nand3b_1 A_N to Y and ebufn_8 A to Z at ss) to 13 × 13 (nand2_1 A to Y at ff) and 16 × 10 (ebufn_8 TE_B to Z at ff, whose slew axis holds eight added points around the step of section 7.1), and the top loads from 70 fF (buf_1 at ss) to 473 fF (ebufn_8 A to Z at tt). The characterisation of the five cells at eight corners took 119 model loads and 18136 transients in 25.7 core-minutes (``reports/cost.md``, section 1). A model load took 0.12 s on average by ngspice's own netloadtime, which is elapsed time, not CPU time. The per-transient figure subtracts that elapsed time from the CPU time of each batch, so it is approximate. It comes to about 0.084 core-seconds per transient on average (0.024 for inv_1 at tt to 0.168 for ebufn_8 at ff_cdm_10y). ebufn_8 took 9.9 core-minutes of it and nand3b_1 9.1. ngspice's own peak was at most 33 MB, and no batch was reused.

The figures of the second calculations below were printed by the tests' own functions on the build of ``snag run --cells ci --no-grade`` at commit b29ef54, with the hand decks at the characterisation's gmin. The max_capacitance and 1→Z figures, printed again on the build of the CI run at fb1eac7, were the same. At tt, 0.1 ns and 10 fF the disable times were 101.441 ps (A low) and 48.996 ps (A high) against 101.440 ps and 48.996 ps from the hand deck's waveform, and the enable times 138.780 ps and 90.330 ps against 138.907 ps and 90.285 ps. At ff_vdm_10y inv_1's max_capacitance of 99.28 fF gave an output slew of 1.499 ns, and ebufn_8's 401.17 fF (390.80 fF external) in its characterised result 1.491 ns, and 20% more load gave 1.788 ns for both. Both limits lie at the top load of their grids, where the slowest row of the table stands at 1.499 ns and 1.491 ns.

The second calculations of the grading were printed by the tests' own functions on the build of ``snag run --cells ci --no-grade`` at commit b29ef54, and gave the same figures as on the build of the run at commit 0c87ba6. The ageing change at the middle grid point, printed again on the build of the CI run at fb1eac7, was the same. At the middle tt grid point of inv_1 A to Y (0.358 ns, 8.41 fF) the written tables gave a change of 25.919 ps rising and −0.350 ps falling, and direct runs of the tt and tt_10y netlists gave 25.919 ps and −0.349 ps. report_dcalc gave 73.875 ps for inv_1 A to Y rise at tt in ``grade_ci.v``, at an input slew of 18.522 ps and a load of 7.365 fF, against 73.900 ps from a direct run at that slew and load, and an output slew of 83.336 ps against 83.329 ps. The fall delay of the same arc (42.307 ps) and twice the rise delay both miss that bound by far. One batch deck run through ``run_deck`` (inv_1 at tt, its second round) took 2.178 core-seconds, equal to the CPU time timed around it.

8.2 Whole library
-----------------

The release of this version was made by ``SNAG_LIBRARY_TREE=/work/rel/snag bash tests/time_library 2-7`` at commit 5ead2d1, on 6 cores with an empty HOME, as written to ``reports/library_wall.csv``. It ran in the tree kept from the same command at two earlier commits. At b29ef54 it ran all 193 batches of the nine cells at the eight corners in ngspice in 73.7 minutes. At 97af2f2, the first with the refinement past four points per axis, it ran the 18 batches that the refined ff grids changed or added and reused the other 185, in 7.2 minutes, and stopped in the Liberty step, because ebufn_8's 1→Z table at ff_vdm_10y still missed between its grid points (section 7.1). At 5ead2d1 ``snag run`` reused all 203 batches, so the flow took 1.3 minutes. ``signoff run signoff/snag.toml`` took 0.9 minutes and ended ``SIGNOFF OPEN``, and ``snag path --cells library`` passed every path at every corner (section 10.1). ``reports/release.md``, ``reports/findings.md``, section 2 of ``reports/kit_median.md``, section 2 of ``reports/path.md`` and section 2 of ``reports/cost.md`` come from this run. o311ai_2 is back in ff_vdm_10y: on the refined grid its C1 to Y fall, which crosses zero there, holds between grid points, and signoff's arcs check passed all 146 items of the cell at that corner. The committed sample of the rebuilt check is ``liberty/ff_cdm_10y/sky130_fd_sc_hd__o311ai_2.lib``, a cell with one group per side state.

signoff's logic (64 items), reference (3), rebuilt (1) and faults (3) checks passed for the library at all eight corners. The liberty check passed 209 of 222 items, and the 13 that failed are the cells left out on their rows, twelve by the kit-median rule at the ss corners and ebufn_8 at ff_vdm_10y. The arcs check passed 3148 of 3196 items, and the 48 that failed are ebufn_8's Z delay and slew items on the two ``tool:`` rows. The spec check was open only on the two ring rows. The ageing bench swept every device size of the nine cells' netlists at all eight corners.

The kit median errors of this release are given below, as measured by ``signoff run signoff/measure.toml --only reference`` on libraries of all nine cells with one group per side state (section 11.1). The pooled row of the rest is signoff's figure from the sign-off run, whose ss libraries leave out the four cells above the bound.

==========================  =====  =====  =====
Group                       tt %   ss %   ff %
==========================  =====  =====  =====
pooled, nine cells          17.82  31.96  11.62
pooled, library as written  17.82  21.64  11.62
mux2i_1                     8.18   24.66  10.27
a2bb2o_4                    16.97  32.35  9.53
fa_1                        20.83  36.13  13.94
o311ai_2                    24.80  35.52  10.58
ebufn_8                     32.24  39.86  26.33
nand3b_1                    7.17   22.82  11.84
inv_1                       11.27  17.24  15.35
buf_1                       11.88  23.55  8.25
nand2_1                     6.26   15.91  13.29
==========================  =====  =====  =====

Splitting the states raised the pooled tt figure from 13.62% to 17.79% and the ss figure from 28.40% to 32.03% (nine cells, run at c0080cf against the release at 1ae3c9c), because every state's table is now compared with the kit's single table of the arc, so a fast state counts against the kit as much as the slowest (R41). o311ai_2 moved most, from 18.45% to 24.85% at tt, because its B1 and C1 arcs have seven states each, while the cells of the CI sample did not move. At ss the nine cells miss the bound of 25%, so the rule leaves out ebufn_8, a2bb2o_4, fa_1 and o311ai_2, whose own medians lie above it, and the remaining five pass at 21.64%. The ss corners are therefore back in the whole library with those five cells. At tt and ff the pools pass and every cell is kept, ebufn_8 too at 32.24% and 26.33%, and o311ai_2 lies 0.20 points under the bound at tt and mux2i_1 0.34 points under it at ss. The CI sample keeps ebufn_8 at ss, where its own pool of five cells passes at 22.95%.

The cost of the batches of this release, 185 run at b29ef54 and 18 at 97af2f2, is given below by cell over the eight corners, from section 2 of ``reports/cost.md``. Core-seconds are the CPU time of the ngspice processes, and the per-transient figure subtracts the elapsed model load time from each batch, so it is approximate.

========  ========  =======  ==========  ====================  ===========  =======
Cell      Core-min  Share %  Transients  Core-s per transient  Model loads  Peak MB
========  ========  =======  ==========  ====================  ===========  =======
fa_1      181.0     49.7     19736       0.550                 19           62
o311ai_2  72.4      19.9     33961       0.128                 25           75
a2bb2o_4  58.4      16.0     11648       0.301                 17           50
mux2i_1   24.7      6.8      10646       0.139                 23           39
ebufn_8   11.1      3.0      5346        0.124                 29           33
nand3b_1  8.7       2.4      4965        0.104                 23           32
nand2_1   4.4       1.2      4355        0.059                 25           30
buf_1     2.1       0.6      1311        0.096                 19           28
inv_1     1.6       0.4      2159        0.044                 23           27
total     364.5     100.0    94127       0.232                 203          75
========  ========  =======  ==========  ====================  ===========  =======

The whole library took 364.5 core-minutes, 64.5 over the plan's budget of 300. Its batches ran in 73.7 minutes on 6 cores at b29ef54 and 7.2 more at 97af2f2, against the plan's estimate of about 40 minutes on 8. Nearly the same transients took 523.2 core-minutes and 104.3 minutes on 6 cores at 0ed3f26, while the two other cores ran test suites for most of the run, 415.1 core-minutes and 81.8 minutes at 78ffb9f, and 509.7 core-minutes on all 8 cores at c0080cf, so the core-seconds of a transient depend on how busy the machine is. At b29ef54 the two other cores ran the CI sample's flow and tests for the first 20 minutes. fa_1 dominates with 181.0 core-minutes (49.7%), as the plan expected, at 0.55 core-seconds per transient, twelve times inv_1's. Its batches also set the wall time, because each of its rounds is one batch per corner and the rounds of a process run one after another. The budget stands on ``signoff/pending`` as ``plan:budget:library``. Splitting a batch by arc, which the plan allows, would shorten the wall time but not the core-minutes. The largest peak of ngspice's own "Maximum ngspice program size" was 75 MB (o311ai_2 at ff_cdm_10y), under the plan's 400 MB.

9. Findings
===========

``snag grade`` compares each aged corner with the fresh corner of its process at the shared points of every delay and output slew table, three-state arcs included, and OpenSTA's ``report_dcalc`` gives a second slowdown of each arc in context. ``tests/cases/designs/grade.v`` places every cell once, each input driven by a support cell from a primary input with a 0.1 ns transition and each output loaded by four support-cell inputs (ebufn_8's Z by six and 50 fF). At each corner ``sta/dcalc.tcl`` times a copy of it in ``build/dcalc/CORNER/`` that keeps the graded instances of the cells graded there and every driver and load, so a subset run or a corner with a cell left out is timed on what its library holds. Each remaining cell sees the slews and loads of the whole design, and the CI sample gets the figures that ``grade_ci.v`` gave it (``tests/test_dcalc.py`` on the tt library of the CI flow). An arc with several side states is graded as one row per group, each with its ``when``. report_dcalc prints the groups of one pin pair and sense as blocks with equal headers and in no stated order, so ``sta/dcalc.tcl`` walks the timing edges of each instance and prints each edge's condition before its delays, as OpenSTA writes it (``(!A2_N*B1)*!B2``). The reader matches that condition to the group's ``when`` as a Boolean function, and a condition that matches no group or two fails with the cell and pin. The change at a point is Δ = aged − fresh in ps, and a percentage is given only where the fresh value is at least 10 ps. A flat late derate D covers a row when aged ≤ (1 + D)·fresh + ε at every point, with ε = 0.2 ps, the bound that the step-halving test holds on the noise of aged − fresh. An arc that passes through a stage holding a PMOS that drives an internal node gating another device ages on that node. It reads "open (wired view)" when its plain tables pass, until the wired view is built. The rules are stated in full in ``reports/findings.md``, which holds one row for every cell, arc, group, edge and aged corner, with the plot ``reports/findings.png``.

The figures below come from ``snag grade`` in the release run of section 8.2 (commit 5ead2d1), with D = 0.05. The whole library is graded at all five aged corners. At ss_cdm_10y and ss_vdm_10y it holds inv_1, buf_1, nand2_1, nand3b_1 and mux2i_1, because the kit-median rule leaves the other four cells out of the ss corners (section 11.1), and ebufn_8 is left out of ff_vdm_10y (section 7.1). So 21 of the 30 pairs of a graded cell and an aged corner have findings, against 14 of 30 in the release at d36cd3c, which left out the ss corners, a2bb2o_4 and mux2i_1 at ff_vdm_10y. ``reports/findings.md`` holds 424 rows, of which 317 are not covered, 96 covered and 11 open (wired view). The worst row of each cell over its graded corners is given below, with its worst row at tt_10y where that is another. The worst percentage is given with its point. The dcalc column is report_dcalc's slowdown of the same group and edge in ``grade.v``.

========  ===============================  ==========  =======  ===============  ========  ========  =======  =========
Cell      Arc, edge                        Corner      Worst %  At slew, load    Worst Δ   Median %  dcalc %  Margin ps
========  ===============================  ==========  =======  ===============  ========  ========  =======  =========
mux2i_1   S to Y when !A0&A1 rise          ff_vdm_10y  80.3     1.5 ns, 0.5 fF   637.0 ps  60.4      61.1     577.6
mux2i_1   S to Y when !A0&A1 rise          tt_10y      24.1     1.5 ns, 0.5 fF   220.3 ps  15.9      15.1     144.0
a2bb2o_4  B2 to X when A1_N&A2_N&B1 fall   ff_vdm_10y  69.6     1.5 ns, 0.5 fF   307.9 ps  44.9      44.2     277.5
a2bb2o_4  B2 to X when A1_N&A2_N&B1 fall   tt_10y      19.6     1.5 ns, 0.5 fF   100.9 ps  11.6      11.3     73.8
fa_1      CIN to SUM when !A&!B rise       ff_vdm_10y  53.1     10 ps, 99.7 fF   378.1 ps  30.6      33.6     341.1
fa_1      CIN to SUM when A&B fall         tt_10y      17.1     1.5 ns, 0.5 fF   96.9 ps   10.4      9.2      66.5
o311ai_2  C1 to Y when !A1&!A2&A3&B1 rise  ff_vdm_10y  86.6     1.5 ns, 0.5 fF   478.8 ps  49.5      43.8     415.6
o311ai_2  C1 to Y when !A1&!A2&A3&B1 rise  tt_10y      28.7     1.5 ns, 0.5 fF   179.2 ps  14.2      12.0     99.9
ebufn_8   TE_B to Z enable rise            ff_cdm_10y  92.9     1.5 ns, 0.5 fF   167.7 ps  15.0      14.7     108.6
ebufn_8   TE_B to Z enable rise            tt_10y      53.2     1.5 ns, 0.5 fF   218.4 ps  15.6      14.8     142.3
nand3b_1  B to Y rise                      ff_vdm_10y  78.2     1.5 ns, 0.5 fF   493.3 ps  49.0      48.2     428.9
nand3b_1  B to Y rise                      tt_10y      24.8     1.5 ns, 0.5 fF   183.8 ps  14.3      13.7     103.0
inv_1     A to Y rise                      ff_vdm_10y  75.8     1.12 ns, 0.5 fF  490.9 ps  49.4      46.5     426.5
inv_1     A to Y rise                      tt_10y      27.3     1.5 ns, 0.5 fF   182.8 ps  14.2      13.1     102.3
buf_1     A to X fall                      ff_vdm_10y  67.8     1.5 ns, 0.5 fF   203.8 ps  35.8      19.9     183.5
buf_1     A to X fall                      tt_10y      21.4     1.5 ns, 0.5 fF   76.4 ps   8.4       5.1      56.3
nand2_1   A to Y rise                      ff_vdm_10y  81.2     1.5 ns, 0.5 fF   491.5 ps  48.1      46.7     427.1
nand2_1   A to Y rise                      tt_10y      27.7     1.5 ns, 0.5 fF   183.0 ps  14.1      13.2     102.5
========  ===============================  ==========  =======  ===============  ========  ========  =======  =========

The largest percentages lie at the slowest input slew and the smallest load, where the output waits for the input ramp to reach the aged PMOS's higher threshold. fa_1 is the exception: its worst percentage lies at the fastest slew and a large load (CIN to SUM when !A&!B rise at ff_vdm_10y), where most of the delay is that of its output inverter, whose aged PMOS pulls SUM up. At ff_vdm_10y, whose VDM factor of 3 gives the largest shift, the rising delay of a single stage grows by about half at the median. ebufn_8, which is not graded there (section 7.1), has its worst percentage at ff_cdm_10y, where its enable rise at 1.5 ns on TE_B and the smallest load goes from 119 ps to 230 ps, because TE_B drives the aged series PMOS of the output stage directly. Loads of Z are external loads. The states of one arc do not age alike. a2bb2o_4's A1_N to X fall at ff_vdm_10y slows by 36.0% at worst in the state that the path ties (!A2_N&!B1&!B2), against 43.0% and 45.5% in the other two, and fa_1's B to SUM fall there by 26.8% and 33.2% in its two falling states. The A0 and A1 groups of mux2i_1 lie within 2.6 percentage points of each other at their worst, and the groups of o311ai_2 within 2.2 points, except at ff_vdm_10y, where its C1 rise groups span 5.5 points and its B1 rise groups 3.3.

The ss aged corners hold the five cells that the rule keeps. Their worst row at each of the two corners is given below, from the same run, with the count of rows that a 5% derate does not cover.

========  ==========  ========================  ========  ========  ========  ========  ===========
Cell      Corner      Worst group, edge         Worst %   Worst Δ   Median %  dcalc %   Not covered
========  ==========  ========================  ========  ========  ========  ========  ===========
mux2i_1   ss_cdm_10y  A1 to Y when !A0&S rise   24.2      214.9 ps  16.3      16.2      7 of 12
mux2i_1   ss_vdm_10y  A0 to Y when !A1&!S rise  7.0       59.2 ps   4.5       4.4       6 of 12
nand3b_1  ss_cdm_10y  B to Y rise               24.2      192.2 ps  14.3      15.1      4 of 6
nand3b_1  ss_vdm_10y  B to Y rise               7.1       53.2 ps   4.0       4.1       2 of 6
inv_1     ss_cdm_10y  A to Y rise               30.5      199.2 ps  14.2      14.5      1 of 2
inv_1     ss_vdm_10y  A to Y rise               8.8       55.0 ps   4.0       3.9       1 of 2
buf_1     ss_cdm_10y  A to X fall               21.2      95.1 ps   8.3       5.2       2 of 2
buf_1     ss_vdm_10y  A to X fall               6.2       27.8 ps   2.3       1.4       1 of 2
nand2_1   ss_cdm_10y  A to Y rise               29.4      199.3 ps  14.3      14.6      2 of 4
nand2_1   ss_vdm_10y  A to Y rise               8.5       55.1 ps   4.0       4.0       2 of 4
========  ==========  ========================  ========  ========  ========  ========  ===========

At ss_cdm_10y the worst slowdowns are close to those of tt_10y, and at ss_vdm_10y, whose VDM factor is 0.3, they are about 0.3 of those at ss_cdm_10y.

The rows that a 5% derate leaves uncovered are counted below for each cell, at the tt and ff aged corners and at the ss aged corners, with the smallest and largest margin. Every other row is covered, or reads open.

========  ==============================  ===========  ====  =============
Cell      Graded corners                  Not covered  Open  Margin ps
========  ==============================  ===========  ====  =============
mux2i_1   tt_10y, ff_cdm_10y, ff_vdm_10y  21 of 36     3     38.5 to 577.6
mux2i_1   ss_cdm_10y, ss_vdm_10y          13 of 24     3     2.8 to 158.4
a2bb2o_4  tt_10y, ff_cdm_10y, ff_vdm_10y  72 of 72     0     3.3 to 597.3
fa_1      tt_10y, ff_cdm_10y, ff_vdm_10y  108 of 108   0     2.1 to 579.5
o311ai_2  tt_10y, ff_cdm_10y, ff_vdm_10y  51 of 102    0     64.1 to 654.2
ebufn_8   tt_10y, ff_cdm_10y              10 of 12     2     1.2 to 142.3
nand3b_1  tt_10y, ff_cdm_10y, ff_vdm_10y  12 of 18     0     31.1 to 430.5
nand3b_1  ss_cdm_10y, ss_vdm_10y          6 of 12      2     6.7 to 113.3
inv_1     tt_10y, ff_cdm_10y, ff_vdm_10y  3 of 6       0     65.9 to 426.5
inv_1     ss_cdm_10y, ss_vdm_10y          2 of 4       0     10.8 to 116.6
buf_1     tt_10y, ff_cdm_10y, ff_vdm_10y  6 of 6       0     38.4 to 342.2
buf_1     ss_cdm_10y, ss_vdm_10y          3 of 4       1     5.3 to 110.9
nand2_1   tt_10y, ff_cdm_10y, ff_vdm_10y  6 of 12      0     66.3 to 428.5
nand2_1   ss_cdm_10y, ss_vdm_10y          4 of 8       0     8.7 to 117.2
========  ==============================  ===========  ====  =============

Covered at every graded corner are the falling outputs whose pull-down NMOS does not age and whose arc passes through one stage: inv_1 A, nand2_1 A and B, nand3b_1 B and C, mux2i_1 A0 and A1 in all four groups, and o311ai_2 A1, A2, A3 and every B1 and C1 group. o311ai_2 misses on every rise. a2bb2o_4 and fa_1 miss on every group and edge, because every arc passes through a first stage whose PMOS has aged. Their smallest margins are falls at ff_cdm_10y: fa_1's B to SUM when A&!CIN (2.1 ps) and a2bb2o_4's A1_N to X when !A2_N&!B1&!B2 (3.3 ps). Eleven rows read open (wired view), because their plain tables pass and their arc passes through an internal stage: ebufn_8's TE_B to Z disable rise at tt_10y and ff_cdm_10y, mux2i_1's S to Y when !A0&A1 fall at all five aged corners and its S to Y when A0&!A1 rise at ss_vdm_10y, and nand3b_1's A_N to Y both edges and buf_1's A to X rise at ss_vdm_10y. At ss_vdm_10y (VDM factor 0.3) the uncovered rising outputs miss by 6.3 to 10.8 ps and buf_1's A to X fall by 5.3 ps, and at ss_cdm_10y the uncovered rows miss by 69 to 158 ps.

The CI sample is graded in CI at all five aged corners, ss included. In ``snag grade --cells ci`` of the CI run at commit fb1eac7 (section 8.1) the rising outputs of inv_1, nand2_1 and nand3b_1 B and C missed at ss_vdm_10y (VDM factor 0.3) by 6.7 to 10.8 ps, as did ebufn_8's TE_B to Z enable rise by 20.1 ps and buf_1's A to X fall by 5.3 ps. A 5% derate therefore covers no rising output at any aged corner of the whole library or of the CI sample. The only rising rows of the whole library that are not "not covered" read open (wired view), at ss_vdm_10y.

report_dcalc's slowdown in context lies near the grader's median, because the grading designs drive each arc at low input slews (18 to 106 ps in ``grade_ci.v``) and small loads, inside the low-slew part of the tables. It also shows what a table comparison of one cell cannot: the input slew of an arc comes from an aged driver. inv_1's A to Y fall is unchanged in its own tables (Δ within ±0.03 ps at tt_10y) and reads +2.5% by report_dcalc in ``grade_ci.v`` in the CI run at commit fb1eac7, because the buf_1 that drives it rises more slowly. A derate verdict per arc therefore does not cover the slew that an aged driver passes on, and each row gives the slew change of its edge beside it.

9.1 Path slowdown
-----------------

A whole timed path slows less than the sum of its arcs' findings, because its stages run at input slews of 11 to 100 ps and loads of 1 to 14 fF, where ageing adds least. The slowdown of the CI paths (section 10.1) at each aged corner is given below, aged less fresh, from the replays of ``snag path --cells ci`` in the CI run at commit fb1eac7 (``reports/path.md``, section 1). ebufn_8 is left out of ff_vdm_10y, and with it its path. OpenSTA's arrival gives the same slowdown within 1.7 ps (0.4 percentage points).

==========  ===============  ===============  ===============  ===============
Corner      nand3b_1 rise    nand3b_1 fall    ebufn_8 rise     ebufn_8 fall
==========  ===============  ===============  ===============  ===============
tt_10y      28.0 ps (8.7%)   20.9 ps (7.4%)   30.0 ps (9.2%)   24.0 ps (7.6%)
ss_cdm_10y  49.6 ps (9.9%)   31.7 ps (7.6%)   47.7 ps (9.9%)   36.5 ps (8.0%)
ss_vdm_10y  13.5 ps (2.7%)   8.7 ps (2.1%)    13.0 ps (2.7%)   10.0 ps (2.2%)
ff_cdm_10y  18.8 ps (8.1%)   16.6 ps (7.7%)   21.8 ps (8.8%)   18.8 ps (7.8%)
ff_vdm_10y  74.0 ps (31.7%)  61.1 ps (28.4%)  left out          left out
==========  ===============  ===============  ===============  ===============

In the same run the path slowdown was 0.26 to 0.56 of the sum of the median Δ of the path's five arcs over their grids, and 0.04 to 0.08 of the sum of their worst Δ, which lie at 1.5 ns input slew. A flat 5% derate covers both CI paths only at ss_vdm_10y. At every other aged corner both paths slow by 7.4% to 34.6%, so the derate leaves each of them uncovered, as it leaves their rising arcs in the findings.

10. Verification
================

``signoff run signoff/snag.toml`` is the sign-off of the whole library and ``signoff run signoff/ci.toml`` that of the CI sample, which CI runs. Both include the locked specification, and only a last line of ``SIGNOFF PASS`` is signed off. signoff reads the Liberty files with OpenSTA and Yosys, checks the logic of every cell in ngspice, simulates every delay and slew table again at a grid point and between grid points (5% or 2 ps) and compares the tables of tt, ss and ff with the kit's. Two kinds of table are held by SNAG's own ``snag tristate`` instead. signoff does not simulate three_state_disable tables, and its arcs check drives the load index of a three-state output as the external load, while the index is the total net capacitance (section 7.1), so it fails ebufn_8's Z delay and slew tables. Those items stand on ``signoff/pending`` as rows whose reason starts with ``tool:``. The ``ageing`` bench runs at all eight corners and holds the specification rows below.

===================  ============================================================  =========
Row                  Figure                                                        Limit
===================  ============================================================  =========
pmos_shift           measured PMOS shift less 0.08633·k·\|Vth0\| at 10 years       ±1 mV
nmos_shift           measured NMOS shift                                           ±1 mV
pmos_shift_1e8s      PMOS shift at 1e8 s, both schemes, less 0.0713·k·\|Vth0\|     ±1 mV
===================  ============================================================  =========

The bench takes its expected values from the stated points and its own corner table, not from SNAG's law code. It measures every device size of the corner's netlists beside a plain kit device of the same size. The three planted faults below are patches in ``tests/faults/``, and each turns a passing row into a failing one in signoff's faults check.

==========================  ==================================  ===================
Fault                       Change                              Row that fails
==========================  ==================================  ===================
nmos_instead_of_pmos        the shift goes to NMOS, not PMOS    nmos_shift
reversed_sign               the law's shift changes sign        pmos_shift
exponent_doubled            the time exponent n is doubled      pmos_shift_1e8s
==========================  ==================================  ===================

SNAG's own checks run in CI beside it. ``snag tristate`` is the accuracy gate of the three-state output tables (section 7.1). ``snag map`` maps ``tests/cases/designs/map.v`` onto each written library with ABC, places buf_1 on the output that the design takes straight from an input, and requires a netlist of that library's cells only, which Yosys's ``sat`` then proves equal to the design with the cells built from their Liberty functions. A library without buf_1 or nand2_1 fails the check. A support cell that misses at a corner leaves the corner out of the written libraries, listed as ``NAME:liberty:CORNER/present``, and a graded cell that misses leaves only itself out. ``snag map`` fails when no library was mapped, as when every corner stands on the pending list, and when a mapped netlist holds no cells.

The CI sample has no arc with several side states for one edge, so the per-state groups of section 7 are held in CI by a small library of their own. ``tests/test_states_library.py`` writes it from planted characterisation records with SNAG's own writer, in the planted order of the groups and in the reverse order: an a2bb2o_4 whose A1_N to X arc has three groups of one sense scaled 1.0, 1.5 and 1.2, and an fa_1 whose A to SUM arc has two groups of each sense, with every table value different. On a small design the report_dcalc reader matches every group in both orders, and each delay equals the bilinear value of its own group's table off the grid and no other group's. For each of the seven states a copy of the path design with the side inputs tied to that state is timed by OpenSTA with that state's table alone, and the deck that ``write_path_spice`` writes holds the side inputs at the levels of that group's ``when``. ``map.v`` maps onto both libraries. The test takes about 10 s.

The two cost reductions are held exact by tests. ebufn_8 merged and unmerged (8 and 38 instances) gave delays and slews at most 1 fs apart, one unit in the last of the six digits that the decks print, at one point of each arc at tt and tt_10y (TE_B to Z at tt_10y, on the build of ``snag run --cells ci --no-grade`` at commit b29ef54). The trimmed model include and the whole section gave equal drain currents for every swept size at tt, ss and ff at 15 bias points each.

Figures that signoff does not simulate again are compared at one point with a second calculation in the tests, as listed below. Each check also has a case that must fail, such as swapped terminals, a time off by a factor of 1000 or a limit 20% too high.

=============================  ===============================================  ===================  ==============================================================
Figure                         Second calculation                               Limit                Test
=============================  ===============================================  ===================  ==============================================================
law constants                  hand values from the stated points               1e-6 relative        ``test_law.py``
constant-current threshold     maximum-transconductance extrapolation,          60 mV                ``test_vth.py::test_pmos_threshold_two_methods``
                               1 um PMOS at tt
grid point of inv_1            hand-written deck                                0.5 ps               ``test_characterize.py::test_grid_point_against_direct_deck``
pin capacitance of inv_1 A     AC analysis averaged over the swing              10%                  ``test_characterize.py::test_capacitance_against_ac``
fastest point (inv_1, ff)      run at half the time step                        0.2 ps               ``test_characterize.py::test_fastest_point_step_halving``
internal energy, leakage       hand deck integrating the supply current,        5% or 0.2 fJ, 1%     ``test_characterize.py::test_energy_and_leakage_against_direct_deck``
                               and its operating point
aged rise delay of inv_1       hand deck shifting the kit's global threshold    0.5 ps               ``test_aged_delay.py``
solved shift, 0.42 um PMOS     sweep of its own at ff_vdm_10y                   0.1 mV               ``test_age.py::test_ff_vdm_small_pmos_meets_law``
disable time                   waveform of a hand-written deck, both levels     0.5 ps               ``test_three_state.py::test_disable_against_hand_calculation``
1→Z time at ff, ff_vdm_10y     waveform of a hand-written deck, 3 or 4 slews    5% or 2 ps           ``test_three_state.py::test_one_to_z_against_hand_deck``
refinement centre that misses  waveform of a hand-written deck at the            0.5 ps               ``test_three_state.py::test_refinement_miss_against_hand_deck``
                               recorded slew, ebufn_8 1→Z at ff_vdm_10y
enable time                    hand-written decks, same initial condition       0.5 ps               ``test_three_state.py::test_enable_starts_at_the_other_rail``
Z off-state capacitance        AC analysis averaged over the swing              10%                  ``test_three_state.py::test_off_capacitance_against_ac``
aged leakage by terminal       DC split of inv_1's supply currents              1%, fivefold fall    ``test_second_calculation.py::test_aged_leakage_by_terminal``
batch core-seconds             CPU time timed around the same run_deck run      5%                   ``test_second_calculation.py::test_flow_cost_against_outside_timing``
model load time                elapsed time of a load-only run from outside     0.1 to 1 of it       ``test_second_calculation.py::test_load_time_against_outside_timing``
max_capacitance                direct run of the slowest row at the limit,      3% of 1.5 ns         ``test_second_calculation.py::test_max_capacitance_against_direct_run``
                               inv_1 and ebufn_8 at ff_vdm_10y
three-state load index         index less Z's capacitance against the           1e-9 relative        ``test_flow.py::test_three_state_index_is_simulated_load_plus_pin_capacitance``
                               simulated loads, all eight corners
aged − fresh of inv_1 A to Y   hand decks of the tt and tt_10y netlists at      0.5 ps               ``test_second_calculation.py::test_ageing_change_against_direct_runs``
                               the middle grid point, rise and fall
noise of aged − fresh          fresh ff and aged ff_vdm_10y runs at half the    0.2 ps (ε)           ``test_characterize.py::test_fastest_point_delta_step_halving``
                               step at the fastest point
report_dcalc delay and slew    direct run of inv_1 A to Y rise at tt at         5% or 2 ps           ``test_dcalc.py::test_dcalc_delay_against_direct_run``
                               OpenSTA's input slew and load
path delay and slowdown        hand-written chain of the kit cells of the       1 ps                 ``test_second_calculation.py::test_path_delay_by_hand_chain``
                               nand3b_1 path at tt and tt_10y, both edges                            and ``test_path_slowdown_by_hand_chain``
=============================  ===============================================  ===================  ==============================================================

The ratio columns of ``reports/vth.csv`` are held to hand values in ``tests/test_vth.py``. At the fastest point, on the build of ``snag run --cells ci --no-grade`` at commit b29ef54, the fresh ff values moved by at most 0.005 ps at half the step, the ff_vdm_10y values by at most 0.011 ps, and aged − fresh by at most 0.006 ps (fall_transition), against ε = 0.2 ps.

10.1 Path replay
----------------

Each graded cell has one timed path of five stages, in ``tests/cases/designs/path_ci.v`` for nand3b_1 and ebufn_8 and in ``path.v`` for all six. The graded cell is the third stage, behind buf_1 and inv_1 and ahead of nand2_1 (inv_1 for ebufn_8) and buf_1, and its side inputs are tied so that the arc of the path is sensitised, as listed below. The ebufn_8 path goes through A, because OpenSTA 3.1 ends on a segmentation fault with an empty deck when ``write_path_spice`` writes a path through TE_B.

========  ==========  ====================================
Path      Arc         Side inputs
========  ==========  ====================================
nand3b_1  A_N to Y    B and C high
ebufn_8   A to Z      TE_B low
mux2i_1   A0 to Y     S and A1 low
a2bb2o_4  A1_N to X   A2_N, B1 and B2 low
fa_1      A to SUM    B and CIN low
o311ai_2  A1 to Y     A2 and A3 low, B1 and C1 high
========  ==========  ====================================

``sta/path.tcl`` reads the corner's library and the design, sets a 0.1 ns input transition and 5 fF on the output, reports the arrival of the path from a rising and from a falling input with each stage's pins, and writes each path with ``write_path_spice``. OpenSTA reads port-only stubs of the cells, because it takes the last word of each X line as a subcircuit name. The deck that it writes is not the path that it timed, so ``snag path`` edits it as listed below. It fails when the deck is not as expected, when a supply differs from the corner's voltage, when the input ramp differs from the timed slew over the library's 20% to 80% span by more than 0.5%, and when the output load lies outside the last stage's tables.

=======================================  ========================================================================
Edit                                     Reason, measured on the CI build
=======================================  ========================================================================
the corner's netlists in place of the    the stubs stand in for the cells, and aged corners take the aged
stubs, and the trimmed model include     netlists
the output load of ``set_load``          without it the nand3b_1 path at tt replays at 272.0 ps, against
                                         323.0 ps with it and OpenSTA's 321.3 ps
the corner's ``.temp``                   without it ngspice runs at 27 C, and the ss path at 523.8 ps against
                                         501.1 ps at the corner's temperature
net resistors raised from 1e-4 Ω to 1 Ω  the ebufn_8 fall path at ss stops with "Timestep too small"
stop time of the input ramp plus twice   OpenSTA's own stop time leaves no room for a path much slower than
the arrival                              its arrival, so a slow replay loses its measure
=======================================  ========================================================================

ngspice runs the edited deck with the kit's ``spinit`` in the run folder and measures the delay from the input's 50% crossing to the output's. The replayed delay must lie within 10% of OpenSTA's arrival for every path, edge and corner. This is an accuracy gate, so ``snag path`` fails, and CI with it, when a replay misses, when OpenSTA cannot time a path or writes no deck, when ngspice stops or does not produce the measure, and when a cell of a path is absent from the library without a pending row that leaves it out. A graded cell left out on its row removes only its own path (R13). The test that a wrong library fails the gate scales every delay table of nand3b_1 by a factor sized to the cell's share of each path, so that OpenSTA's arrival moves by at least 15%. At tt nand3b_1 is 31% of the path from a rising input and 21% from a falling one, so the factor is 1.79, and the arrival moves by 24.7% and 16.5% and misses the gate. Scaled by 1.3 instead, the tables move the path by 9.4% and 6.3%, which the gate passes.

CI replays the paths of nand3b_1 and ebufn_8 at every corner that holds the cell, all eight for nand3b_1 and seven for ebufn_8, which is left out of ff_vdm_10y. In ``snag path --cells ci`` of the CI run at commit fb1eac7 (section 8.1) every replay lay within 2% of OpenSTA's arrival, as below. ``reports/path.md`` gives every path and edge.

==========  =============  ==========================
Corner      Worst error    Path and input edge
==========  =============  ==========================
tt          +1.21%         ebufn_8, fall
ss          +1.99%         ebufn_8, fall
ff          −0.29%         nand3b_1, fall
tt_10y      +0.94%         ebufn_8, fall
ss_cdm_10y  +1.84%         nand3b_1, fall
ss_vdm_10y  +1.93%         nand3b_1, fall
ff_cdm_10y  −0.33%         nand3b_1, fall
ff_vdm_10y  −0.58%         nand3b_1, fall
==========  =============  ==========================

The release run replays all six paths of ``path.v`` at every corner where its graded cell is kept (section 8.2). In the run at 78ffb9f the a2bb2o_4 path from a falling input missed the gate at all five corners of that library, its replay 10.21% to 12.36% below OpenSTA's arrival, and so did the mux2i_1 path from a rising input at ff_vdm_10y (−11.77%). Each unate arc was then written as one table holding its slowest side state, while each path ties one state, and these two paths tie the fastest (design review R35). With one group per side state (section 7), OpenSTA takes the group of the tied state. In the release run at 5ead2d1 every path passed at every corner that holds its cell, the worst at −2.62% (mux2i_1 from a rising input at ff_vdm_10y), as section 2 of ``reports/path.md`` gives. The a2bb2o_4 path lay within −1.18% to +1.28% at its five corners, and the mux2i_1 path within −2.62% to +1.32% at all eight.

``read_design`` in ``snag/path.py`` refuses a path design in which a stage has more than one input on a net or a side input that is not tied to 0 or 1 in a level that passes the path. ``tests/test_states_library.py`` checks on the per-state unit library (section 10) that OpenSTA times each tied path with its own state's group and that the deck written by ``write_path_spice`` holds the side inputs at that group's levels.

11. Open items
==============

Every cell, row and study of the plan that is not built yet stands on ``signoff/pending``, which CI prints. ``snag liberty`` fails when a cell has no characterisation result at a corner, unless that cell and corner stand on the list, and when a result records a grid cell centre that still misses the bound after the refinement (section 7), unless an exact row names the graded cell and corner. A row applies to the configuration that its NAME gives, ``ci`` to the CI sample, ``snag`` to the whole library and a pattern such as ``*`` to every configuration that it matches, so a cell left out of the whole library stays in the CI sample. Rows whose reason starts with "kit median:" are written by ``snag reference-rule`` alone (section 11.1). A row ``library:corner:CORNER`` leaves its corner out of every file of the whole library, and never out of the CI sample. A row ``NAME:liberty:CELL/CORNER/present`` that names a characterised graded cell exactly leaves that cell out of the corner's library, its findings and its path, as the kit-median rule's rows do at the ss corners (section 11.1) and the row of ebufn_8 at ff_vdm_10y does for the step in its 1→Z table (section 7.1). A cell that failed to characterise is left out on any row that matches it, a wildcard such as ``ci:liberty:CELL/*/present`` included. The ring rows of the specification fail until the ring bench is built. Two rows hold signoff's arcs items of ebufn_8's Z delay and slew tables, which the tool drives at the wrong load (section 10). No release is cut while the list holds a row.

Every step that reads a library (grading, report_dcalc, ``snag tristate``, ``snag path`` and the reports) takes the cells of a corner from one function, ``liberty.corner_cells``, whose rules are given below.

==================================================  =====================================================
Case                                                Handling
==================================================  =====================================================
row ``library:corner:CORNER``                       corner left out of the whole library, never of the
                                                    CI sample
no library, row ``NAME:liberty:CORNER/present``     corner left out
no library, no such row                             fails
graded cell held, exact row of its configuration    cell left out
graded cell held, wildcard row only                 cell kept
graded cell missing, any matching row of its        cell left out
configuration
graded cell missing, no such row                    fails
support cell missing from a written library         fails, whatever the rows
==================================================  =====================================================

11.1 Kit-median leave-out rule
------------------------------

The kit median of a fresh corner is signoff's pooled figure over every cell of the corner's library, which the specification holds to 25% for plain netlists. Every release run measures it again on ``signoff/measure.toml``, which names the nine cells at tt, ss and ff in the libraries ``build/lib/measure/CORNER.lib``. ``snag measure`` writes them with every characterised cell, whatever the pending list leaves out, and keeps each library's digest and the commit in ``build/lib/measure/measured.json``. The run is ``signoff run signoff/measure.toml --only reference``, which exits 1 when a pool misses. ``snag reference-rule`` then reads signoff's pooled figure and bound of each corner from that run's ``report.json``, and each cell's own median from its reference table, and renews its rows of ``signoff/pending`` as given below.

=====================================================  =========================================================
Case at a fresh corner                                 Rows of the rule
=====================================================  =========================================================
pooled median within the bound                         none, so every cell is kept, also one above the bound
pooled median above the bound                          ``snag:liberty:CELL/CORNER/present`` for each cell above
                                                       the bound, at the corner and its aged corners
the rest above the bound in ``signoff/snag.toml``      ``library:corner:CORNER`` for the corner and its aged
                                                       corners
no cell above the bound, or a support cell among them  ``library:corner:CORNER`` at once
pooled median above the bound, and no lib for the      ``library:corner:CORNER``, with the rest not judged
corner in ``signoff/snag.toml``
=====================================================  =========================================================

Cells are never removed one by one until the figure passes. The rows depend on the pool, so the CI sample can keep a cell at ss that the whole library leaves out. Each row gives the cell's own median, the pooled figure, the bound, and the configuration and commit of the measurement, and every other line of the list is kept as it stands. The second stage reads the pool of ``signoff/snag.toml`` at a corner only where it holds exactly the rest, the measured cells less those above the bound and those that other rows leave out, so a run made before the rows is not taken for the rest. ``snag reference-rule`` fails when the measurement is missing or garbled, when signoff's reference check did not reach a verdict, when the report is not of the libraries that ``snag measure`` wrote, and when ``signoff/snag.toml`` names a lib for a corner that the rows leave out or names none for one that they keep. A corner left out whole therefore stops the release run until its lib is dropped from ``signoff/snag.toml``. ``bash tests/time_library`` measures and applies the rule before the sign-off, and writes the libraries and grades again when the rows changed. After the sign-off it applies the second stage (``--second-stage``), and signs off again when that changes the rows.

The rule's figures of the release run at commit 5ead2d1 are given in section 8.2. At ss the nine cells pooled 31.96%, and ebufn_8 (39.86%), fa_1 (36.13%), o311ai_2 (35.52%) and a2bb2o_4 (32.35%) lie above the bound, so they are left out of ss, ss_cdm_10y and ss_vdm_10y. ``signoff run signoff/snag.toml`` then gave the remaining five cells 21.64% at ss, so the second stage kept the corner. The rows name the measurement at commit b29ef54, the first to give these figures on the library as it is written now, and the later runs, the last at 5ead2d1, measured the same figures at ss and left the rows as they stood. A cell above the bound at a corner whose pool passes stays in with its own figure, as ebufn_8 does at tt (32.24%) and ff (26.33%) in the whole library and at every fresh corner of the CI sample, whose own pool at ss is 22.95%.

The tests below are kept as listed misses. CI reports them and does not fail on them.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Test
     - Miss
   * - ``test_three_state.py::test_one_to_z_between_the_slews_of_the_step[0.0552]``
     - ebufn_8's characterised aged 1→Z table at ff_vdm_10y interpolates 52.33 ps at 0.0552 ns across the step of its first crossing (section 7.1), against 59.09 ps by hand, beyond 5% or 2 ps, on the build of the CI run at fb1eac7. The cell is left out of that corner for it. At 0.056 ns, past the step on the refined grid, the same test passes (45.77 ps against 45.48 ps).
   * - ``test_second_calculation.py::test_recorded_cost_against_outside_runs``
     - The recorded core-seconds of one batch against the same deck timed alone outside the flow. The CI run at dbc252e recorded 4.592 core-seconds against 3.591 s alone (1.28 times, limit 20%), because batches share cores. Later CI runs passed it.
