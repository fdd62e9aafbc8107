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
``snag law``              stated points, ``build/vth.csv``            ``build/shift.csv``, ``reports/nbti.csv``
``snag age``              fresh netlists, ``build/shift.csv``         ``build/netlists/CORNER/CELL.spice``
``snag characterize``     corner netlists, ``snag/decks/``            ``build/char/CORNER/CELL.json``
``snag liberty``          characterisation results, kit LEF           ``build/lib/CORNER.lib``
========================  ==========================================  ======================================

This release builds sky130_fd_sc_hd__inv_1 and sky130_fd_sc_hd__nand3b_1 at the corners tt and tt_10y. Every other cell, corner and study of the plan stands on ``signoff/pending``.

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

Each device size found in the fresh netlists is swept in ngspice with the drain 50 mV from the source and the gate in 1 mV steps. Vth is the gate voltage magnitude at which the drain current reaches 100 nA·W/L, interpolated between steps. The values below are from ``snag vth`` (``reports/vth.csv``) in the CI run at commit 952d0a4, at each fresh corner's own temperature and supply.

============================  =====  =========  ==========  ==========
Device                        W um   tt 25 C    ss 100 C    ff −40 C
============================  =====  =========  ==========  ==========
sky130_fd_pr__nfet_01v8       0.42   0.7012     0.7166      0.7069
sky130_fd_pr__nfet_01v8       0.65   0.6938     0.6757      0.7108
sky130_fd_pr__pfet_01v8_hvt   0.42   0.8697     0.8601      0.8757
sky130_fd_pr__pfet_01v8_hvt   1.00   0.8970     0.8275      0.9642
============================  =====  =========  ==========  ==========

The ss and ff corners differ from tt in temperature as well as process, so their ratios to tt (0.92 and 1.07 for the 1 um PMOS) do not follow the paper's INIT column (1.08 and 0.92), which compares processes at one temperature. The sweep of ``tests/test_vth.py::test_pmos_threshold_two_methods``, run at commit 952d0a4, gave 0.8627 V by maximum-transconductance extrapolation for the 1 um PMOS at tt, 34 mV below the constant-current value. The test holds the two methods within 60 mV.

4. Ageing
=========

An aged netlist replaces every PMOS instance with a wrapper subcircuit that places a DC source of ΔVth in series with the gate and then instantiates the kit device with the same W and L. For the channel current this is a threshold shift of exactly ΔVth. NMOS instances are copied unchanged. The 10-year PMOS shifts in mV are listed below, from ``build/shift.csv`` of the same CI run.

==============  ========  ========
Corner          W 0.42    W 1.00
==============  ========  ========
tt_10y          75.08     77.44
ss_cdm_10y      74.26     71.44
ss_vdm_10y      22.28     21.43
ff_cdm_10y      75.60     83.24
ff_vdm_10y      226.81    249.71
==============  ========  ========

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

Every sensitising side state of an arc is simulated, and a timing group without ``when`` holds at each grid point the slowest of them. Each grid point is one transient in which the input makes both edges. One ngspice process holds one cell at one corner, loads the models once and steps through the side states and grid points with ``alterparam`` and ``reset``. Every run loads the PDK's own ngspice settings (``libs.tech/ngspice/spinit``).

Fresh and aged tables are compared at simulated points, so each arc has one grid per process. The grid is set by the values below.

======================================  ==========================================================
Parameter                               Value
======================================  ==========================================================
input slew axis                         10 ps to 1.5 ns, geometric, 8 points
load axis                               0.5 fF to the top load, geometric, 8 points
top load                                load at which the most aged corner of the process reaches
                                        an output slew of 1.5 ns
refinement tolerance at a cell centre   max(2.5%, 1 ps) against bilinear interpolation
added points                            at most 4 per axis, at most 2 per axis in one round
shared by                               the fresh corner and its aged corners
======================================  ==========================================================

The centre of every grid cell is simulated at the fresh and the most aged corner. A centre outside the tolerance adds the midpoint of its interval to the axis with the larger bend, worst first. max_capacitance is the load at which the corner's own output slew reaches 1.5 ns, capped at the top load.

Pin capacitance is charge over swing for a rising and a falling ramp. Internal energy is the supply charge over an output edge less the load's C·V² on a rising output and less leakage over the window. Leakage is taken at every input state with gmin at 1e-15 S, because ngspice's default of 1e-12 S carries most of the off current of the hvt devices. ``signoff/ci.toml`` sets the same gmin. cell_leakage_power is the mean of the states.

8. Results
==========

The results below come from ``.ci/run`` on a clean clone at commit 952d0a4 with an empty HOME, limited to 2 cores, as written to ``reports/kit_median.md`` (``snag report reference``, run after it on the same build) and ``reports/cost.md`` (``snag report cost``). That run took 6 minutes 24 seconds in all and ended ``SIGNOFF OPEN`` with only the two ring rows open.

The kit median error, signoff's pooled median over every comparable delay and slew entry of both cells at tt as printed in its report, is 7.79% against the specification's 25% for plain netlists. SNAG does not compute that median again. It groups the same entries by cell and by output edge, as listed below, and these groups are not judged.

===================  =========  ==========
Group                Entries    Median %
===================  =========  ==========
inv_1                576        11.29
nand3b_1             1440       7.06
output rising        1008       8.21
output falling       1008       7.46
===================  =========  ==========

The final grids are 12 × 12 for inv_1 A to Y and nand3b_1 B and C to Y, and 9 × 8 for nand3b_1 A_N to Y. The characterisation of both cells at tt and tt_10y took 14 model loads and 2152 transients in 6.2 core-minutes, at 7.1 to 8.4 core-seconds per model load and 0.06 (inv_1) to 0.15 (nand3b_1) core-seconds per transient.

9. Verification
===============

``signoff run signoff/ci.toml`` is the sign-off of this release, and only a last line of ``SIGNOFF PASS`` is signed off. signoff reads the Liberty files with OpenSTA and Yosys, checks the logic of every cell in ngspice, simulates every delay and slew table again at a grid point and between grid points (5% or 2 ps), and compares the tt tables with the kit's. The ``ageing`` bench runs at all eight corners and holds the specification rows below.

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
reversed_sign               the wrapper source is turned round  pmos_shift
exponent_doubled            the time exponent n is doubled      pmos_shift_1e8s
==========================  ==================================  ===================

Figures that signoff does not simulate again are compared at one point with a second calculation in the tests. The law constants are held to hand values, the constant-current threshold to the maximum-transconductance extrapolation, one grid point of inv_1 to a separate hand-written deck (within 0.5 ps), the pin capacitance of inv_1 A to an ngspice AC analysis averaged over the swing (within 10%), the fastest tt point of inv_1 to a run at half the step (within 0.2 ps), and the internal energy of each output edge and the leakage of each input state of inv_1 at 0.1 ns and 10 fF to a hand-written deck that integrates the supply current and solves the operating point (within 5% or 0.2 fJ, and 1%). The ratio columns of ``reports/vth.csv`` are held to hand values in ``tests/test_vth.py``.

10. Open items
==============

Every corner, cell, row and study of the plan that is not built yet stands on ``signoff/pending``, which CI prints. ``snag liberty`` fails when a cell has no characterisation result at a corner, unless that cell and corner stand on the list. The ring rows of the specification fail until the ring bench is built. No release is cut while the list holds a row.

The gate-series source of the ageing wrapper holds the internal gate of an off PMOS above the rail, which a shift of the model's own threshold would not do. Aged leakage therefore rises in some states where a higher threshold magnitude should lower it (nand3b_1 with A_N low and B and C high, 8.26 pW at tt and 11.86 pW at tt_10y in the CI run at commit 952d0a4). Aged leakage_power is written as simulated and is not a finding. The currents that differ are of a few pA against switching currents of tens of uA, so they are not expected to move delay or slew, but this was not measured separately.
