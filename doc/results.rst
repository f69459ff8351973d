Results
=======

The figures of the sections from *Library at tt_025C_1v80* to *Speed* come from one run of ``make check`` on commit 3cf49c2, in a fresh clone with an empty HOME, limited to two cores (``taskset -c 0,1``, so ``JOBS`` was 2), and each later section names the runs that made its own. The library was built from an empty cache at tt_025C_1v80 and judged by ``signoff run signoff/soloseed.toml`` (signoff 1.6c).

Library at tt_025C_1v80
-----------------------

Both cells of this release were characterised in 64.0 s, as build/char/tt_025C_1v80/summary.tsv records. The whole ``make check`` took 141 s.

.. list-table::
   :header-rows: 1
   :widths: 34 10 10 10 10 8 18

   * - Cell
     - Arc
     - Kit grid
     - Written grid
     - Points
     - Passes
     - Worst steering error, share of target
   * - sky130_fd_sc_hd__lpflow_inputiso1p_1
     - A to X
     - 7 by 7
     - 9 by 11
     - 775
     - 2
     - 0.697 (cell_rise)
   * - sky130_fd_sc_hd__lpflow_inputiso1p_1
     - SLEEP to X
     - 7 by 7
     - 7 by 7
     - 361
     - 2
     - 0.999 (cell_rise)
   * - sky130_fd_sc_hd__lpflow_clkbufkapwr_2
     - A to X
     - 7 by 7
     - 7 by 7
     - 361
     - 1
     - 0.859 (cell_rise)

The worst steering error is the largest interpolation error at the one-third and two-third points in the last pass, as a share of the refinement target there. The SLEEP to X arc ran a second pass only because the cell's other arc needed one, and gained no point.

Sign-off
--------

The verdict was SIGNOFF OPEN. The checks logic (2 of 2), arcs (27 of 27) and reference (1 of 1) passed. Liberty passed 10 of 14 items, and the four that failed are the four cells of the specification not built yet, each on ``signoff/pending``. The lock check had nothing to compare in the clone and printed N/A. The median error against the kit's tt_025C_1v80 tables (kit_median_error_tt_025C_1v80_plain_pct) was 14.6%, against the specification's 25%.

The sign-off re-simulated one grid point and one point between grid points of every table. The points between grid points are the ones refinement never simulated.

.. list-table::
   :header-rows: 1
   :widths: 38 20 14 14 14

   * - Table between grid points
     - Slew, load
     - Table (ps)
     - ngspice (ps)
     - Error, share of bound
   * - lpflow_inputiso1p_1 cell_fall A to X
     - 466.5 ps, 1.178 fF
     - 316.87
     - 322.51
     - 0.35
   * - lpflow_inputiso1p_1 fall_transition A to X
     - 466.5 ps, 1.178 fF
     - 35.37
     - 35.72
     - 0.18
   * - lpflow_inputiso1p_1 cell_rise A to X
     - 202.4 ps, 1.178 fF
     - 88.86
     - 90.79
     - 0.43
   * - lpflow_inputiso1p_1 rise_transition A to X
     - 202.4 ps, 1.178 fF
     - 23.00
     - 22.91
     - 0.04
   * - lpflow_inputiso1p_1 cell_fall SLEEP to X
     - 38.09 ps, 0.907 fF
     - 160.86
     - 161.18
     - 0.04
   * - lpflow_inputiso1p_1 fall_transition SLEEP to X
     - 38.09 ps, 0.907 fF
     - 27.19
     - 27.40
     - 0.10
   * - lpflow_inputiso1p_1 cell_rise SLEEP to X
     - 16.53 ps, 43.28 fF
     - 364.67
     - 364.62
     - 0.00
   * - lpflow_inputiso1p_1 rise_transition SLEEP to X
     - 16.53 ps, 43.28 fF
     - 462.54
     - 463.37
     - 0.04
   * - lpflow_clkbufkapwr_2 cell_fall A to X
     - 38.09 ps, 66.12 fF
     - 247.67
     - 247.60
     - 0.01
   * - lpflow_clkbufkapwr_2 fall_transition A to X
     - 38.09 ps, 66.12 fF
     - 229.33
     - 229.12
     - 0.02
   * - lpflow_clkbufkapwr_2 cell_rise A to X
     - 38.09 ps, 66.12 fF
     - 303.24
     - 303.47
     - 0.02
   * - lpflow_clkbufkapwr_2 rise_transition A to X
     - 38.09 ps, 66.12 fF
     - 354.04
     - 354.13
     - 0.01

The bound is the larger of 5% of the ngspice value and 2 ps. The worst point between grid points reached 0.43 of it.

Offset to the sign-off's simulation
-----------------------------------

``check_offset`` read the twelve grid-point items of the same report. The worst offset was 0.0529 of the bound, at lpflow_inputiso1p_1 SLEEP to X cell_rise, slew 122.5 ps and load 164.8 fF, where the table holds 1293.02 ps and the sign-off's ngspice gave 1296.45 ps. Refinement assumes an offset share of 0.10 (flows/refinement.tcl). At small values the offsets stayed under 0.06 ps, for example 155.975 ps against 155.972 ps for SLEEP to X cell_fall at slew 10 ps and load 1.314 fF.

The same report gave the input capacitances within the sign-off's rough comparison: 1.090 fF (A) and 1.079 fF (SLEEP) of lpflow_inputiso1p_1 and 1.708 fF (A) of lpflow_clkbufkapwr_2. The sign-off's own charge over swing ran from 0.7226 to 1.090 fF, 0.944 to 1.081 fF and 1.706 to 1.709 fF, over the states it tried.

Hand comparisons
----------------

The tests in tests/sim.test compare the measurement chain with hand values on an RC stage (10 kOhm, 10 fF) whose input rail is 1.2 V and whose output follows a 1.8 V rail. At a 10 ps input slew the hand delay is 69.4 ps and the 20 to 80% transition 138.6 ps, from the ramp response of the RC stage, and the series capacitor gives 10 fF. Both edges must agree within 1%. The supply check in tests/supply.test and in ``make check`` simulates every written cell at DC with a distinct voltage on each power pin. In this run lpflow_clkbufkapwr_2 had KAPWR at 1.80 V and VPWR at 1.65 V, and X followed KAPWR as its written related_power_pin says.

Project checks
--------------

The figures of this section come from one run of ``.ci/run`` on commit 74563ae, in a fresh clone with an empty HOME, limited to two cores (``taskset -c 0,1``, so ``JOBS`` was 2). The whole ``make check`` took 203 s. The library was built again from an empty cache in 53.5 s, with the grid sizes, the sign-off's verdict, the kit median (14.6%) and the worst grid-point offset (0.0529 of the bound) of the first run.

Each timed path was timed by OpenSTA on the written library and simulated in one ngspice session. Delays are in ps, and the error is OpenSTA's against ngspice.

.. list-table::
   :header-rows: 1
   :widths: 12 12 14 16 16 16 14

   * - Path
     - Slew (ps)
     - Input edge
     - OpenSTA
     - Lookup
     - ngspice
     - Error
   * - short
     - 40
     - rise
     - 157.9
     - 157.9
     - 157.6
     - +0.15%
   * - short
     - 40
     - fall
     - 258.6
     - 258.6
     - 256.1
     - +0.99%
   * - short
     - 500
     - rise
     - 233.0
     - 233.0
     - 235.2
     - -0.91%
   * - short
     - 500
     - fall
     - 408.6
     - 408.6
     - 409.0
     - -0.10%
   * - long
     - 40
     - rise
     - 395.2
     - 395.2
     - 402.0
     - -1.68%
   * - long
     - 40
     - fall
     - 725.8
     - 725.8
     - 713.7
     - +1.70%
   * - long
     - 500
     - rise
     - 473.0
     - 473.0
     - 482.1
     - -1.88%
   * - long
     - 500
     - fall
     - 879.4
     - 879.4
     - 869.8
     - +1.10%

The worst path error was -1.88%, against the specification's 10%. The lookup done from the written tables agreed with OpenSTA to 3e-6 of the arrival or better. Every SDF file read back into a fresh OpenSTA without a warning, with every cell and net arc annotated (19 cell arcs in the long path and 6 in the short one), and gave the same arrivals within 0.001 ps.

The second simulation of one written grid point per arc gave the values below (ps). The A to X point of lpflow_inputiso1p_1 lies at a slew and a load that refinement added. The other two arcs were not refined, so their middle kit index values were taken.

.. list-table::
   :header-rows: 1
   :widths: 30 22 12 12 12 12

   * - Arc, point
     - Figure
     - Written
     - ngspice
     - Difference
     - Bound
   * - inputiso1p_1 A to X, 933.8 ps, 0.771 fF
     - cell_rise
     - 111.927
     - 111.914
     - 0.013
     - 5.596
   * - 
     - rise_transition
     - 34.475
     - 34.427
     - 0.048
     - 2.000
   * - 
     - cell_fall
     - 451.131
     - 451.122
     - 0.009
     - 22.556
   * - 
     - fall_transition
     - 44.378
     - 44.362
     - 0.016
     - 2.218
   * - inputiso1p_1 SLEEP to X, 122.5 ps, 9.08 fF
     - cell_rise
     - 144.477
     - 144.489
     - 0.012
     - 7.224
   * - 
     - cell_fall
     - 244.861
     - 244.831
     - 0.030
     - 12.242
   * - clkbufkapwr_2 A to X, 122.5 ps, 11.87 fF
     - cell_rise
     - 129.496
     - 129.499
     - 0.003
     - 6.475
   * - 
     - cell_fall
     - 145.300
     - 145.297
     - 0.003
     - 7.265

The transitions of the last two arcs differed by 0.03 ps or less. The pin capacitances simulated through a series resistor agreed with the written ones within 0.10%.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Pin
     - rise_capacitance (fF)
     - fall_capacitance (fF)
     - Largest error
   * - inputiso1p_1 A
     - 1.0901, 1.0900
     - 1.0899, 1.0902
     - 0.03%
   * - inputiso1p_1 SLEEP
     - 1.0772, 1.0763
     - 1.0812, 1.0816
     - 0.08%
   * - clkbufkapwr_2 A
     - 1.7093, 1.7086
     - 1.7069, 1.7086
     - 0.10%

Each capacitance pair gives the written value first and the simulated one second. Yosys mapped the mapping design in about 1 s. ``stat -liberty`` counted lpflow_clkbufkapwr_2 with 5.005 and lpflow_inputiso1p_1 with 6.256, their written areas, and the inferred latch went to the kit's sky130_fd_sc_hd__dlxtp_1, because the written library holds no latch cell yet.


Level shifters
--------------

The figures of this section come from one run of ``.ci/run`` on commit ea0a323, in a fresh clone with an empty HOME, limited to two cores (``taskset -c 0,1``). The whole ``make check`` took 438 s, with both libraries built from an empty cache (87.5 s for tt_025C_1v80 with four cells, 37.5 s for tt_025C_1v80_lv1v20) and both sign-off runs, the fault included.

Neither level shifter needed a refinement pass at either corner.

.. list-table::
   :header-rows: 1
   :widths: 34 22 12 12 20

   * - Cell, arc A to X
     - Corner
     - Grid
     - Points
     - Worst steering error, share of target
   * - lpflow_lsbuf_lh_isowell_4
     - tt_025C_1v80
     - 7 by 7
     - 361
     - 0.386 (cell_fall)
   * - lpflow_lsbuf_lh_hl_isowell_tap_1
     - tt_025C_1v80
     - 7 by 7
     - 361
     - 0.370 (cell_rise)
   * - lpflow_lsbuf_lh_isowell_4
     - tt_025C_1v80_lv1v20
     - 7 by 7
     - 361
     - 0.320 (cell_fall)
   * - lpflow_lsbuf_lh_hl_isowell_tap_1
     - tt_025C_1v80_lv1v20
     - 7 by 7
     - 361
     - 0.195 (cell_rise)

``signoff run signoff/soloseed.toml`` said SIGNOFF OPEN. Logic (4 of 4), arcs (45 of 45) and reference passed, and liberty passed 16 of 18 items, the two that failed being lpflow_isobufsrc_8 and lpflow_inputisolatch_1, which stand on ``signoff/pending`` as not built. The kit median with the four cells written was 15.7%. ``signoff run signoff/dualrail.toml`` said SIGNOFF PASS, with liberty (10 of 10), logic (2 of 2), arcs (18 of 18) and the fault. The worst grid-point offset of the dual-rail report was 0.0299 of the bound (lpflow_lsbuf_lh_hl_isowell_tap_1 rise_transition, 274.43 ps in the table and 274.84 ps in the sign-off's ngspice).

The fault ``lvpwr_vpwr_swap`` was caught on the delay item named in its entry. The patched library held lpflow_lsbuf_lh_isowell_4, and its cell_rise of lpflow_lsbuf_lh_isowell_4 at slew 282.3 ps and load 0.5 fF read 498.2 ps, where the clean library holds 306.4 ps and the sign-off's ngspice gave 306.4 ps, an increase of 191.8 ps (62.6%) against an allowed 15.3 ps.

``check_ranges`` gave the delays below (ps) at the first grid point (slew 10 ps, load 0.5 fF), with the input rail at each end of the declared range and every other rail at 1.8 V. The two corners differ only in the input rail, which the check sets itself, so both gave the same figures. The low end at tt_025C_1v80_lv1v20 equals the written table's first point.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Cell
     - Rise at 1.2 V
     - Fall at 1.2 V
     - Rise at 2.1 V
     - Fall at 2.1 V
   * - lpflow_lsbuf_lh_isowell_4
     - 152.87
     - 316.41
     - 143.94
     - 140.86
   * - lpflow_lsbuf_lh_hl_isowell_tap_1
     - 129.94
     - 297.73
     - 122.92
     - 87.30

The timed paths of the dual-rail corner start at the 1.2 V input rail.

.. list-table::
   :header-rows: 1
   :widths: 14 12 14 16 16 16 12

   * - Path
     - Slew (ps)
     - Input edge
     - OpenSTA
     - Lookup
     - ngspice
     - Error
   * - shift_lh
     - 40
     - rise
     - 270.1
     - 270.1
     - 270.1
     - -0.01%
   * - shift_lh
     - 40
     - fall
     - 520.0
     - 520.0
     - 517.6
     - +0.47%
   * - shift_lh
     - 500
     - rise
     - 525.9
     - 525.9
     - 525.3
     - +0.11%
   * - shift_lh
     - 500
     - fall
     - 788.0
     - 788.0
     - 786.2
     - +0.23%
   * - shift_hl_lh
     - 40
     - rise
     - 238.6
     - 238.6
     - 241.3
     - -1.11%
   * - shift_hl_lh
     - 40
     - fall
     - 401.1
     - 401.1
     - 399.6
     - +0.36%
   * - shift_hl_lh
     - 500
     - rise
     - 464.4
     - 464.4
     - 466.9
     - -0.54%
   * - shift_hl_lh
     - 500
     - fall
     - 685.5
     - 685.5
     - 684.0
     - +0.22%

Yosys mapped the mapping design with the dual-rail library, and ``stat -liberty`` counted both level shifters with their written areas (40.038 and 35.034). The input capacitance of A, measured at its own rail, was 5.406 fF (lpflow_lsbuf_lh_isowell_4) and 5.409 fF (lpflow_lsbuf_lh_hl_isowell_tap_1) at 1.2 V, and 5.621 and 5.620 fF at 1.8 V.

Isolation buffer and isolation latch
------------------------------------

The figures of this section come from one run of ``.ci/run`` on commit 20d38d0, in a fresh clone with an empty HOME, limited to two cores (``taskset -c 0,1``). The whole ``make check`` took 987 s. The tt_025C_1v80 library with all six cells was built from an empty cache in 570.9 s. The second pass of lpflow_isobufsrc_8, with 2004 points, is the longest session.

.. list-table::
   :header-rows: 1
   :widths: 34 14 12 12 10 18

   * - Cell, arc
     - Kit grid
     - Written grid
     - Points
     - Passes
     - Worst steering error, share of target
   * - lpflow_isobufsrc_8, A to X
     - 7 by 7
     - 7 by 7
     - 361
     - 2
     - 0.696 (fall_transition)
   * - lpflow_isobufsrc_8, SLEEP to X
     - 7 by 7
     - 15 by 19
     - 2365
     - 2
     - 0.696 (cell_fall)
   * - lpflow_inputisolatch_1, D to Q
     - 7 by 7
     - 7 by 7
     - 361
     - 1
     - 0.713 (cell_rise)
   * - lpflow_inputisolatch_1, SLEEP_B to Q (rising_edge)
     - 7 by 7
     - 7 by 7
     - 361
     - 1
     - 0.535 (fall_transition)

The A to X arc of lpflow_isobufsrc_8 ran a second pass only because its other arc needed one. ``signoff run signoff/soloseed.toml`` said SIGNOFF PASS with all six cells: liberty (22 of 22), logic (6 of 6), arcs (86 of 86), reference and rebuilt (the committed liberty/ library equal to the one just built). The kit median was 18.6% with all six cells written, against 15.7% with the four of commit ea0a323, and the sign-off's median of the constraints against the kit's (kit_median_error_tt_025C_1v80_constraints_pct, not bounded) was 19.7%.

The sign-off judged the constraints at SLEEP_B slew 500 ps and D slew 10 ps, and every item passed.

.. list-table::
   :header-rows: 1
   :widths: 30 14 28 28

   * - Item
     - Written (ps)
     - The cell works at (ps)
     - Disturbed at (ps)
   * - setup, D rising
     - -144.0
     - -136.8
     - -187.1
   * - setup, D falling
     - 108.5
     - 114.8
     - 66.8
   * - hold, D rising
     - 157.3
     - 165.2
     - 110.1
   * - hold, D falling
     - -55.57
     - -49.27
     - -97.24
   * - pulse width, SLEEP_B 10 ps
     - 161.5
     - 169.6
     - 113.1

No constraint item needed a 'tool:' row. The written tables beside the kit's, at three points of the diagonal (both slews 10 ps, 500 ps and 1500 ps), in ps:

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Table
     - 10 ps, written and kit
     - 500 ps, written and kit
     - 1500 ps, written and kit
   * - setup_falling rise_constraint
     - 17.6, 0.8
     - -53.8, -60.3
     - -188.8, -165.2
   * - setup_falling fall_constraint
     - 193.6, 303.5
     - 258.2, 362.1
     - 374.5, 512.3
   * - hold_falling rise_constraint
     - -2.7, 13.0
     - 68.5, 75.2
     - 207.4, 176.6
   * - hold_falling fall_constraint
     - -155.4, -199.4
     - -209.2, -248.2
     - -303.3, -360.5
   * - min_pulse_width rise_constraint
     - 161.5, 311.5
     - 157.0, 833.3
     - 125.4, 2500.0

The kit's pulse widths at 500 ps and 1500 ps equal the full 0 to 100% ramp of the enable (833.3 ps and 2500 ps), which the definition here does not require. A pulse shorter than the ramp is a triangle, and the latch passes its data once the pulse stays above its switching point long enough.

``check_constraints`` compared the written values at both slews 10 ps with the offset sweep, in steps of the bisection's resolution there (0.2708 ps):

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Constraint
     - Bisected (ps)
     - Swept (ps)
     - Steps apart
   * - setup, D rising
     - 17.600
     - 17.600
     - 0
   * - setup, D falling
     - 193.605
     - 193.605
     - 0
   * - hold, D rising
     - -2.708
     - -2.437
     - 1
   * - hold, D falling
     - -155.426
     - -155.426
     - 0

The timed path through lpflow_isobufsrc_8 with SLEEP low and the transparent latch agreed with ngspice within 1.8% at every slew and edge (worst +1.80%, 40 ps, falling). Yosys mapped the inferred latch of the mapping design to lpflow_inputisolatch_1 with ``dfflibmap`` from the written library, and ``stat -liberty`` counted every cell of the library with its written area. The worst grid-point offset of the sign-off's report stayed at 0.0529 of the bound over 36 items.

Mismatch lanes
--------------

The figures of this section come from one run of ``.ci/run`` on commit 8508377, in a fresh clone with an empty HOME, limited to two cores (``taskset -c 0,1``, so ``JOBS`` was 2). The whole ``make check`` took 1109 s.

``flows/mc.tcl`` ran 100 samples of lpflow_lsbuf_lh_hl_isowell_tap_1 (its one arc, A to X, at the 3 by 3 subset of its 7 by 7 table, seeds 1 to 100) and sample 0 on 2 lanes, one process each with no restart. All 101 samples were ok, and none failed or timed out.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Figure
     - Value
   * - lanes, processes
     - 2, 2
   * - wall time of the lane run
     - 48.7 s
   * - model load (CPU time up to ``SOLOSEED_LOADED``, the largest of the lanes)
     - 5.84 s
   * - median CPU time a sample (nine points, two edges each)
     - 0.81 s
   * - CPU time of both lanes in all
     - 94.03 s
   * - against 100 times (load plus one sample), 665 s
     - 0.141

At the centre point (slew 122.5 ps, load 8.01 fF) the report gave the sigmas 8.27 ps (cell_rise), 3.17 ps (cell_fall), 2.80 ps (rise_transition) and 1.56 ps (fall_transition). The sigma library build/lib/tt_025C_1v80/soloseed_lpflow__tt_025C_1v80_lvf.lib was read by OpenSTA in POCV mode with no warning, and the one-cell path at a 100 ps input slew and 5 fF showed a sigma of 7.223 ps on the cell's arc. The report states that per-device draws were not logged.

A run of ``flows/mc.tcl`` for every cell on the files of the same commit, outside CI and with six lanes, ran 100 samples of each of the six cells with no failed or timed-out sample, and OpenSTA read the sigma library of all six.

Mismatch proofs
---------------

The figures of this section come from one run of ``.ci/run`` on commit 20ef89f, in a fresh clone with an empty HOME, limited to two cores (``taskset -c 0,1``, so ``JOBS`` was 2). Every step of ``make check`` printed its time.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Step
     - Time (s)
   * - tests
     - 149
   * - both libraries from an empty cache
     - 548
   * - the project's checks on both libraries
     - 152
   * - latch setup and hold against the sweep
     - 39
   * - mismatch lanes, report and sigma library
     - 66
   * - per-process reference, 200 samples
     - 771
   * - reproduction and sigma agreement
     - 17
   * - sign-off of tt_025C_1v80, with the three faults' commands (321 s)
     - 331
   * - sign-off of tt_025C_1v80_lv1v20, with its fault
     - 59
   * - ``make check`` in all
     - 2133

The lanes ran seeds 1 to 100 and sample 0 on 2 lanes with no restart, so reproduction reran seeds 1, 50, 51 and 100, each alone in a fresh process. Every figure of each, and of sample 0 against the written library, matched to the printed digit: the worst difference was 0.0000 ps, against the bound of 0.1 ps.

The reference ran seeds 1001 to 1200, one process each, all ok. At the centre point (slew 122.5 ps, load 8.01 fF) the sigmas were as below, in ps.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - Lanes (100)
     - Reference (200)
     - Difference
     - Figure F
   * - cell_rise
     - 8.268
     - 7.228
     - +1.040
     - 4.0
   * - cell_fall
     - 3.165
     - 2.710
     - +0.455
     - 1.6
   * - rise_transition
     - 2.805
     - 2.820
     - -0.016
     - 1.0
   * - fall_transition
     - 1.558
     - 1.429
     - +0.129
     - 1.0

Sigma agreement
~~~~~~~~~~~~~~~

The standard error of a sigma estimate from n samples is sigma over the square root of 2(n - 1), so the difference of the lanes' (n = 100) and the reference's (n = 200) estimates has a standard error of 0.087 sigma. A run makes four comparisons, one a figure of the one arc, and a false failure rate of 0.1% a run over all of them puts z at 3.66 (two-sided, 0.025% each). A figure F of a class must be at least z times 0.087 times the largest sigma of the class, so that an honest run passes, and at most 0.84 times the smallest, so that a collapsed sigma fails. The bounds below take the larger of both estimates for the largest sigma and the smaller of both for the smallest.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Class
     - Lower bound (ps)
     - Upper bound (ps)
     - F (ps)
   * - delays (cell_rise and cell_fall) as one class
     - 3.66 x 0.087 x 8.268 = 2.63
     - 0.84 x 2.710 = 2.28
     - none
   * - cell_rise
     - 2.63
     - 0.84 x 7.228 = 6.07
     - 4.0
   * - cell_fall
     - 3.66 x 0.087 x 3.165 = 1.01
     - 2.28
     - 1.6
   * - transitions
     - 3.66 x 0.087 x 2.820 = 0.90
     - 0.84 x 1.429 = 1.20
     - 1.0

No figure fits both delays, so they are two classes. The figures are set in flows/mismatch.tcl.

Seed faults
~~~~~~~~~~~

The sign-off caught both seed faults for the reason their entries state. Under ``seed_after_reset`` the copy's reproduction found 68 figures apart, seed 100 by up to 102.5 ps. Under ``option_seed_in_lane`` every lane sample was the same, the four lane sigmas were 0, and sigma agreement failed on all four figures, while reproduction passed.

Sigma does not collapse under ``seed_after_reset``. A run of ``flows/mc.tcl`` and ``flows/proof.tcl`` with two lanes on the files of commit 5ec1855 with that patch applied, outside CI, gave the lane sigmas 8.257, 3.151, 2.817 and 1.543 ps, all within F of the reference, and reproduction failed with 136 figures apart, seed 50 by up to 95.0 ps.

Speed
~~~~~

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Run
     - Samples
     - CPU time (s)
     - CPU time a sample (s)
   * - lanes (9 points a sample, models loaded twice)
     - 101
     - 122.7
     - 1.21
   * - reference (1 point a sample, models loaded each time)
     - 200
     - 1482.0
     - 7.41

A reference sample cost 6.1 times a lane sample, although it measures one point and a lane sample nine. The lanes took 0.179 of 100 times one model load (5.84 s) and one sample (1.03 s, the median of this run).

Extracted library
-----------------

The library tt_025C_1v80_extracted holds all six cells at tt_025C_1v80, characterised from netlists extracted from the kit's layout with Magic. ``make release`` wrote liberty/soloseed_lpflow__tt_025C_1v80_extracted.lib and liberty/sample/soloseed_lpflow__tt_025C_1v80_extracted_sample.lib, which were committed in ff34931, and ``make release`` on commit 87d1785 wrote both again, byte for byte the same. The figures of the sign-off, the kit medians and the step times below come from one run of ``.ci/run`` on commit ff34931, in a fresh clone with ../shared beside it, an empty HOME and two cores (``taskset -c 0,1``, so ``JOBS`` was 2). The project's checks on the whole library come from the log of ``make release`` on commit 87d1785 (build/release/tt_025C_1v80_extracted.checks.log).

Extraction
~~~~~~~~~~

The sign-off accepted every netlist as an extraction of its cell's schematic, which it checks before it simulates. The capacitance is the sum of every capacitor kept in ``build/extracted/CELL.spice``, coupling and area, to signal and supply nets alike.

.. list-table::
   :header-rows: 1
   :widths: 40 12 16 16 16

   * - Cell
     - Devices
     - Capacitance (fF)
     - Dropped (fF)
     - NMOS body pin
   * - lpflow_lsbuf_lh_isowell_4
     - 22
     - 11.920
     - 0.384
     - VNB
   * - lpflow_lsbuf_lh_hl_isowell_tap_1
     - 16
     - 9.786
     - 0
     - VGND
   * - lpflow_inputiso1p_1
     - 6
     - 2.859
     - 0
     - VNB
   * - lpflow_isobufsrc_8
     - 36
     - 11.744
     - 0
     - VNB
   * - lpflow_inputisolatch_1
     - 16
     - 6.957
     - 0
     - VNB
   * - lpflow_clkbufkapwr_2
     - 6
     - 2.834
     - 0
     - VNB

The dropped capacitance is that of the floating piece of n-well in lpflow_lsbuf_lh_isowell_4 (*Characterisation method*, section Netlists from layout). Its VGND was joined from its two rails, and Magic's substrate was already named after the NMOS body pin in every cell, so no substrate was renamed.

Kit median
~~~~~~~~~~

``signoff run signoff/extracted.toml`` said SIGNOFF PASS on the committed library: lock, liberty (22 of 22), logic (6 of 6), arcs (86 of 86) and reference passed. The median error against the kit's tt_025C_1v80 tables (kit_median_error_tt_025C_1v80_extracted_pct) was 7.87%, against the specification's 10%. The same run's ``signoff/soloseed.toml`` gave 18.62% for the library from schematic netlists, against 25%. The sample's sign-off (``signoff/extracted_sample.toml``) said SIGNOFF PASS with a median of 5.75%, and its rebuilt check held the sample built in CI from an empty cache equal to liberty/sample/.

The medians per cell below were computed by ``flows/kit_medians.tcl`` from the two sign-off runs' reference tables (models/reference.tt_025C_1v80.csv), as the median of the error against the size of the kit's value over every delay and transition entry. Constraints are not counted.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Cell
     - Entries, plain
     - Median, plain (%)
     - Entries, extracted
     - Median, extracted (%)
   * - lpflow_lsbuf_lh_isowell_4
     - 196
     - 19.59
     - 196
     - 4.34
   * - lpflow_lsbuf_lh_hl_isowell_tap_1
     - 196
     - 13.83
     - 196
     - 7.72
   * - lpflow_inputiso1p_1
     - 592
     - 15.23
     - 392
     - 8.69
   * - lpflow_isobufsrc_8
     - 1336
     - 21.98
     - 1336
     - 10.67
   * - lpflow_inputisolatch_1
     - 392
     - 15.46
     - 392
     - 4.91
   * - lpflow_clkbufkapwr_2
     - 196
     - 11.16
     - 196
     - 2.67
   * - all
     - 2908
     - 18.62
     - 2708
     - 7.87

Every cell moved closer to the kit. lpflow_isobufsrc_8 stays the worst and lies above 10% on its own, while the specification's bound is on the library's median. The plain library's lpflow_inputiso1p_1 holds more entries, because its A to X arc gained index values in refinement, and the extracted one's did not.

Grids and sign-off items
~~~~~~~~~~~~~~~~~~~~~~~~

Only lpflow_isobufsrc_8 needed a second pass, and only its SLEEP to X arc gained index values, from 7 by 7 to 15 by 19, as in the plain library. The worst point between grid points in the sign-off's arcs check reached 0.40 of the bound (lpflow_inputisolatch_1 D to Q fall_transition at slew 1075 ps and 6.218 fF, 102.6 ps in the table against 104.7 ps). ``check_offset`` found the worst grid-point offset at 0.0484 of the bound (lpflow_inputisolatch_1 SLEEP_B to Q cell_fall, 351.253 ps against 352.104 ps), within the 0.10 that refinement assumes, and 0.0039 in the sample.

Project checks
~~~~~~~~~~~~~~

``make release`` ran every project check on the whole library. The supply data of all six cells agreed with the kit and with simulation, the latch included, whose held values are stored by a transient (design review row 38). Both level shifters switched at both ends of their input range. The written capacitance of all nine inputs agreed with the second simulation within 0.06%. The sweep of the latch's setup and hold, on the same extracted netlist (row 39), found all four values within one step of the bisection.

The timed paths, in ps, with OpenSTA's error against ngspice:

.. list-table::
   :header-rows: 1
   :widths: 20 15 15 20 15 15

   * - Path
     - Input slew
     - Edge
     - OpenSTA
     - ngspice
     - Error
   * - shifters
     - 40
     - rise
     - 533.5
     - 528.9
     - +0.86%
   * - shifters
     - 40
     - fall
     - 458.9
     - 455.1
     - +0.83%
   * - shifters
     - 500
     - rise
     - 616.1
     - 615.1
     - +0.16%
   * - shifters
     - 500
     - fall
     - 627.7
     - 628.5
     - -0.13%
   * - short
     - 40
     - fall
     - 352.4
     - 347.2
     - +1.52%
   * - long
     - 40
     - fall
     - 1035.7
     - 1015.0
     - +2.04%
   * - latch
     - 40
     - fall
     - 590.6
     - 579.5
     - +1.92%
   * - latch
     - 500
     - rise
     - 497.8
     - 504.9
     - -1.41%

The table gives the shifters path whole and, of the other three paths, the points with the largest error. All 16 points lay within 2.04% of ngspice, against the specification's 10%. The path ``shifters`` chains lpflow_lsbuf_lh_hl_isowell_tap_1 into lpflow_lsbuf_lh_isowell_4 and is the one path of the CI sample. Yosys mapped the mapping design with every written cell counted at its area, and the inferred latch went to lpflow_inputisolatch_1.

Two-core run
~~~~~~~~~~~~

The run took 40 min 59 s in all, of which ``make check`` took 2459 s.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Step
     - Time (s)
   * - tests, 28 suites, two at a time
     - 173
   * - tt_025C_1v80 and tt_025C_1v80_lv1v20 from an empty cache
     - 674
   * - extracted sample from an empty cache, with the extraction of six cells
     - 92
   * - the project's checks on both libraries
     - 220
   * - the project's checks on the extracted sample
     - 77
   * - latch setup and hold against the sweep
     - 52
   * - mismatch lanes, report and sigma library
     - 83
   * - per-process reference, 200 samples
     - 761
   * - reproduction and sigma agreement
     - 16
   * - sign-off of tt_025C_1v80, with the two seed faults
     - 249
   * - sign-off of tt_025C_1v80_lv1v20, with its fault
     - 42
   * - sign-off of the committed extracted library
     - 12
   * - sign-off of the extracted sample
     - 7

The steps that the extracted library added (its sample, the checks on the sample and two sign-offs) took 188 s. The suites, two at a time, took 173 s, where earlier runs took 149 to 275 s one at a time. Nothing was trimmed, because the run stayed under 50 minutes.

Dual-rail, high-to-low and kit corners
--------------------------------------

This release adds three libraries and a study of the kit's slow and fast corners. ss_100C_1v60_lv1v20 and ff_n40C_1v95_lv1v20 hold both level shifters with their input rails at 1.2 V, characterised from the netlists extracted from the kit's layout. tt_025C_1v60_hv1v95 holds lpflow_lsbuf_lh_hl_isowell_tap_1 with VPWRIN at 1.95 V above a 1.6 V VPWR, from the kit SPICE. The library files under liberty/ and liberty/sample/ were written by ``make release`` on commit 6957e69 from an empty cache, in a fresh clone on six cores (35 min 56 s), and written again byte for byte, with the new tt_025C_1v80 sample, by ``make release`` on commit 7546d5a. The study's figures below come from the first of these runs, and the second printed the same. The sign-off verdicts, grid offsets and step times come from one run of ``.ci/run`` on commit 7546d5a, in a fresh clone with ../shared beside it, an empty HOME and two cores (``taskset -c 4,5``, so ``JOBS`` was 2).

.. list-table::
   :header-rows: 1
   :widths: 22 16 22 14 14 12

   * - Corner
     - Models, temperature
     - Rails
     - Netlists
     - Kit header
     - Built in CI
   * - ss_100C_1v60_lv1v20
     - ss, 100 C
     - LOWLVPWR and VPWRIN 1.2 V, others 1.6 V
     - extracted
     - ss_100C_1v60
     - lpflow_lsbuf_lh_isowell_4
   * - ff_n40C_1v95_lv1v20
     - ff, -40 C
     - LOWLVPWR and VPWRIN 1.2 V, others 1.95 V
     - extracted
     - ff_n40C_1v95
     - lpflow_lsbuf_lh_isowell_4
   * - tt_025C_1v60_hv1v95
     - tt, 25 C
     - VPWRIN 1.95 V, others 1.6 V
     - kit SPICE
     - tt_025C_1v80
     - whole

Every library writes nom_voltage, nom_temperature and its operating_conditions from its corner (VPWR and the corner temperature), so tt_025C_1v60_hv1v95 holds nom_voltage 1.6 although it reads the tt_025C_1v80 header. None of the three corners needed a second refinement pass. The worst steering error of the last pass was 0.52 of the target (lpflow_lsbuf_lh_hl_isowell_tap_1 cell_fall at ff_n40C_1v95_lv1v20).

Sign-off
~~~~~~~~

The sign-off's verdicts, with the worst point between grid points of each corner as a share of the bound (5% or 2 ps), and the worst grid-point offset that ``check_offset`` read from the same report:

.. list-table::
   :header-rows: 1
   :widths: 22 20 12 28 18

   * - Configuration
     - Corner
     - Verdict
     - Worst between grid points
     - Worst grid-point offset
   * - dualrail_corners (committed)
     - ss_100C_1v60_lv1v20
     - SIGNOFF PASS
     - 0.185, lpflow_lsbuf_lh_isowell_4 cell_fall at 1202 ps and 4.237 fF (1269 ps in the table, 1281 ps in ngspice)
     - 0.0054
   * - dualrail_corners (committed)
     - ff_n40C_1v95_lv1v20
     - SIGNOFF PASS
     - 0.159, lpflow_lsbuf_lh_isowell_4 rise_transition at 38.09 ps and 12.34 fF (41.79 ps, 41.46 ps)
     - 0.0054 (both corners)
   * - dualrail_corners_sample (built in CI)
     - both
     - SIGNOFF PASS
     - the same two items as the committed file
     - 0.0054
   * - highlow (built in CI)
     - tt_025C_1v60_hv1v95
     - SIGNOFF PASS
     - 0.259, cell_fall at 202.4 ps and 2.218 fF (181.7 ps, 184.1 ps)
     - 0.1042

dualrail_corners passed liberty (20 of 20), logic (4 of 4) and arcs (36 of 36), its sample liberty (14 of 14), logic, arcs (18 of 18) and rebuilt (2 of 2), and highlow liberty (7 of 7), logic and arcs (9 of 9). The lock check passed in every configuration.

The kit ships no tables at these three corners, so each locked limits file states ``unlike_kit`` and the reference check printed N/A with that reason. The sample configuration held both samples, built in CI from an empty cache, equal to liberty/sample/.

The committed refinement offset share was 0.10. At tt_025C_1v60_hv1v95 the sign-off's grid point of lpflow_lsbuf_lh_hl_isowell_tap_1 rise_transition at 10 ps and 50.86 fF read 857.15 ps against 852.69 ps in the table, an offset of 0.1042 of the bound, so ``check_offset`` failed. The same deck run again with the step cut to 0.2 ps gave 851.40 ps, and the sign-off's own deck settings gave 855.83 ps, so most of the offset lies in the sign-off's sampling of a slow edge. The share was set to 0.11 (*Design review*, row 46). Under the tighter target lpflow_inputiso1p_1 SLEEP to X at tt_025C_1v80 went from 7 by 7 to 9 by 9, and the committed tt_025C_1v80 library changed with it. The extracted library came out byte for byte the same.

Delays at one shared point
~~~~~~~~~~~~~~~~~~~~~~~~~~

The first grid point (slew 10 ps, load 0.5 fF) lies on every corner's grid. The table gives the delays of both level shifters from the extracted netlists there, in ps, with the input rail at 1.2 V and at 2.1 V. The values at each corner's own input rail are written table entries, and the others were simulated by ``check_ranges`` in the ``make release`` run, with the deck that wrote the tables. lpflow_lsbuf_lh_isowell_4 is isowell_4 and lpflow_lsbuf_lh_hl_isowell_tap_1 is tap_1.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Corner, VPWR
     - isowell_4 rise, fall at 1.2 V
     - tap_1 rise, fall at 1.2 V
     - isowell_4 rise, fall at 2.1 V
     - tap_1 rise, fall at 2.1 V
   * - ff_n40C_1v95_lv1v20, 1.95 V
     - 162.06, 462.80
     - 144.13, 415.11
     - 158.15, 161.14
     - 140.48, 111.69
   * - tt_025C_1v80_extracted, 1.8 V
     - 221.16, 507.75
     - 196.99, 445.80
     - 212.43, 199.40
     - 188.63, 136.20
   * - ss_100C_1v60_lv1v20, 1.6 V
     - 338.67, 572.06
     - 302.66, 478.92
     - 320.81, 279.49
     - 285.29, 186.19

Every delay orders ff < tt < ss at both input rails. The input rail sets the falling output above all. With the input at 1.2 V its NMOS must overcome the cross-coupled PMOS on VPWR, so the fall is 2.9 times the rise at ff, where VPWR is highest, 2.3 times at tt and 1.6 to 1.7 times at ss. With the input at 2.1 V the fall is at most 2% longer than the rise. The rise changes with the input rail by 6.1% at most.

The libraries from the kit SPICE give, at the same point, the delays below (ps).

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Corner, input rail, VPWR
     - isowell_4 rise, fall
     - tap_1 rise, fall
   * - tt_025C_1v80, 1.8 V, 1.8 V
     - 144.77, 154.04
     - 123.56, 101.59
   * - tt_025C_1v80_lv1v20, 1.2 V, 1.8 V
     - 152.87, 316.41
     - 129.94, 297.73
   * - tt_025C_1v60_hv1v95, 1.95 V, 1.6 V
     - none (LH only)
     - 151.40, 105.12

High to low
~~~~~~~~~~~

At tt_025C_1v60_hv1v95 A of lpflow_lsbuf_lh_hl_isowell_tap_1 is driven and measured on a 1.95 V swing and X on a 1.6 V swing. At the first grid point its fall (105.12 ps) is close to that at tt_025C_1v80 (101.59 ps), where every rail is at 1.8 V, and far below that at tt_025C_1v80_lv1v20 (297.73 ps), where the input is at 1.2 V. Its rise (151.40 ps) is slower than at either, because VPWR is at 1.6 V. ``check_ranges`` switched it at both ends of its declared input range at this corner (rise 158.35 and fall 302.08 ps at 1.2 V, rise 151.17 and fall 99.53 ps at 2.1 V). ``check_refined`` simulated the written grid point at slew 122.5 ps and load 8.006 fF again and found cell_rise 274.587 against 274.586 ps and cell_fall 185.759 against 185.759 ps. The input capacitance of A, measured on the 1.95 V rail, was 5.593 fF written and 5.594 fF simulated.

Timed paths
~~~~~~~~~~~

``check_paths`` gave the worst points below. The whole libraries were timed in the ``make release`` runs and the samples and tt_025C_1v60_hv1v95 in the CI run.

.. list-table::
   :header-rows: 1
   :widths: 30 16 14 14 13 13

   * - Library
     - Path
     - Slew, input edge
     - OpenSTA (ps)
     - ngspice (ps)
     - Error
   * - ss_100C_1v60_lv1v20
     - lsbuf
     - 500 ps, rise
     - 612.3
     - 616.9
     - -0.74%
   * - ss_100C_1v60_lv1v20
     - shifters
     - 40 ps, rise
     - 851.5
     - 777.2
     - +9.56%
   * - ff_n40C_1v95_lv1v20
     - lsbuf
     - 500 ps, rise
     - 415.3
     - 416.4
     - -0.26%
   * - tt_025C_1v60_hv1v95
     - shift_hl
     - 500 ps, fall
     - 257.5
     - 260.7
     - -1.21%
   * - tt_025C_1v80 sample
     - latch (from lpflow_inputiso1p_1)
     - 40 ps, fall
     - 486.3
     - 479.3
     - +1.45%

The samples of both dual-rail corners gave the lsbuf figures of their whole libraries. Yosys mapped the mapping design with every library and sample, counting each written cell at its area, and the latch went to the kit's sky130_fd_sc_hd__dlxtp_1 where the library holds no latch cell.

The chain of both level shifters drives the second one's 1.2 V input from the first one's VPWR, beyond the swing its tables describe. At ss_100C_1v60_lv1v20 it lies within the specification's 10% (worst +9.56%), and the whole library is timed on it. At ff_n40C_1v95_lv1v20 ``check_paths`` with the same path, run once outside CI on the library that is now committed, gave +16.31% at 40 ps and +10.00% at 500 ps on the rising input, so that library is timed on lpflow_lsbuf_lh_isowell_4 alone (*Design review*, row 47). The written capacitance of A agreed with its second simulation within 0.04% at both corners (6.474 fF at ss_100C_1v60_lv1v20 and 6.784 fF at ff_n40C_1v95_lv1v20 for lpflow_lsbuf_lh_isowell_4).

Kit corners
~~~~~~~~~~~

The kit's own ss_100C_1v60 and ff_n40C_1v95 libraries are not rebuilt. Their tables were made with corner models wider than the ones the kit ships now, so a library from the current models at either corner misses the specification's kit median whatever its netlists (*Design review*, rows 41 and 42). ``flows/kit_corners.tcl``, which ``make release`` runs, keeps the evidence. It simulates the cell_rise and cell_fall of every delay arc of the six cells (18 figures) at tt_025C_1v80, ss_100C_1v60 and ff_n40C_1v95 with the characterisation decks, from the kit SPICE (CDL for lpflow_lsbuf_lh_isowell_4) and from the extracted netlists, at tt's first grid point and at tt's middle slew and load. The kit's ss and ff tables are interpolated at the same points.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Ratio, points
     - Kit tables
     - Models, kit SPICE
     - Models, extracted
   * - ss/tt, first point
     - 1.616 to 2.327
     - 1.382 to 1.882
     - 1.436 to 1.921
   * - ss/tt, middle point
     - 1.425 to 2.043
     - 1.255 to 1.662
     - 1.288 to 1.701
   * - ff/tt, first point
     - 0.581 to 0.729
     - 0.665 to 0.820
     - 0.655 to 0.813
   * - ff/tt, middle point
     - 0.474 to 0.813
     - 0.563 to 0.845
     - 0.591 to 0.848

At every one of the 36 points the kit's ss/tt ratio is larger than the models' and its ff/tt ratio smaller. The kit's ratio over the extracted netlists' ratio has a median of 1.157 at ss (1.085 to 1.326) and 0.905 at ff (0.802 to 0.984), and the kit SPICE gives 1.177 and 0.894. The extracted netlists move a ratio from the kit SPICE's by 2.0% at the median (5.0% at most), so the shift lies in the corner models. At tt the extracted delays of the study lie 3.8% above the kit's at the signed median, while the kit SPICE lies 21.5% below, without the wiring capacitance. The ratios at the first point, where the grids of all three kit corners agree:

.. list-table::
   :header-rows: 1
   :widths: 34 11 11 11 11 11 11

   * - Arc, figure
     - ss/tt kit
     - ss/tt extracted
     - ss/tt kit SPICE
     - ff/tt kit
     - ff/tt extracted
     - ff/tt kit SPICE
   * - inputiso1p_1 A to X cell_rise
     - 1.785
     - 1.594
     - 1.561
     - 0.680
     - 0.735
     - 0.745
   * - inputiso1p_1 A to X cell_fall
     - 2.327
     - 1.755
     - 1.729
     - 0.581
     - 0.661
     - 0.671
   * - inputiso1p_1 SLEEP to X cell_rise
     - 1.774
     - 1.597
     - 1.565
     - 0.683
     - 0.731
     - 0.741
   * - inputiso1p_1 SLEEP to X cell_fall
     - 2.289
     - 1.747
     - 1.714
     - 0.591
     - 0.665
     - 0.678
   * - isobufsrc_8 A to X cell_rise
     - 1.796
     - 1.541
     - 1.523
     - 0.680
     - 0.734
     - 0.739
   * - isobufsrc_8 A to X cell_fall
     - 1.784
     - 1.454
     - 1.438
     - 0.674
     - 0.813
     - 0.820
   * - isobufsrc_8 SLEEP to X cell_rise
     - 1.737
     - 1.539
     - 1.504
     - 0.678
     - 0.763
     - 0.782
   * - isobufsrc_8 SLEEP to X cell_fall
     - 1.616
     - 1.436
     - 1.382
     - 0.729
     - 0.741
     - 0.751
   * - inputisolatch_1 D to Q cell_rise
     - 2.087
     - 1.921
     - 1.882
     - 0.620
     - 0.655
     - 0.665
   * - inputisolatch_1 D to Q cell_fall
     - 2.183
     - 1.661
     - 1.627
     - 0.600
     - 0.682
     - 0.694
   * - inputisolatch_1 SLEEP_B to Q cell_rise
     - 2.052
     - 1.807
     - 1.791
     - 0.634
     - 0.660
     - 0.671
   * - inputisolatch_1 SLEEP_B to Q cell_fall
     - 2.186
     - 1.713
     - 1.672
     - 0.586
     - 0.660
     - 0.673
   * - clkbufkapwr_2 A to X cell_rise
     - 1.823
     - 1.633
     - 1.601
     - 0.672
     - 0.708
     - 0.720
   * - clkbufkapwr_2 A to X cell_fall
     - 1.794
     - 1.503
     - 1.467
     - 0.675
     - 0.800
     - 0.814
   * - lsbuf_lh_isowell_4 A to X cell_rise
     - 1.813
     - 1.523
     - 1.498
     - 0.679
     - 0.743
     - 0.750
   * - lsbuf_lh_isowell_4 A to X cell_fall
     - 1.875
     - 1.517
     - 1.487
     - 0.651
     - 0.765
     - 0.776
   * - lsbuf_lh_hl_isowell_tap_1 A to X cell_rise
     - 1.803
     - 1.526
     - 1.499
     - 0.678
     - 0.743
     - 0.756
   * - lsbuf_lh_hl_isowell_tap_1 A to X cell_fall
     - 1.882
     - 1.532
     - 1.504
     - 0.654
     - 0.758
     - 0.771

The smallest kit ratio at ss is lpflow_isobufsrc_8 SLEEP to X cell_fall (1.616, against 1.436 from the extracted netlist), and the largest lpflow_inputiso1p_1 A to X cell_fall (2.327, against 1.755). The kit's ratios reach 2.3 on the falling outputs of lpflow_inputiso1p_1 and lpflow_inputisolatch_1, where the models give 1.6 to 1.8. A user who signs off with the kit's ss_100C_1v60 and ff_n40C_1v95 libraries therefore times these cells, relative to tt and at the median, about 16% slower at ss and 10% faster at ff than the current models do.

Two study delays were simulated again from a deck of their own (decks/kit_corner_check.sp, trapezoidal integration and its own sources and measure) by ``second-ss`` and ``second-ff`` in tests/kit_corners.test. lpflow_inputiso1p_1 A to X cell_fall at ss_100C_1v60 and the first point read 233.491 ps in the study and 233.439 ps in the check (+0.022%), and SLEEP to X cell_rise at ff_n40C_1v95 and the middle point 112.934 and 112.937 ps (-0.002%), against a bound of 2%.

Two-core run
~~~~~~~~~~~~

The run on commit 6957e69, with tt_025C_1v80 still built whole in CI, took 3321 s in ``make check``, past the 50 minutes at which the architecture's Budgets buy time back. The first lever was used: tt_025C_1v80 became a release library (commit 7546d5a). CI builds its fixed sample of every cell but lpflow_isobufsrc_8 and holds it equal to liberty/sample/ by [[rebuilt]], the committed whole library is signed off from its file, and the paths, mapping, constraints, lanes and seed faults use the sample. The latch path of the sample starts from lpflow_inputiso1p_1 in place of lpflow_isobufsrc_8. The run on commit 7546d5a took 2710 s in ``make check`` (45 min 10 s), so no sample was trimmed. Both runs had other work on the remaining cores for most of their length (``make release`` on six cores, and the other CI run), and the per-process reference, which needs no other core, took 952 s and 928 s against 761 to 820 s in earlier runs.

.. list-table::
   :header-rows: 1
   :widths: 52 24 24

   * - Step
     - 6957e69 (s)
     - 7546d5a (s)
   * - tests, 30 suites, two at a time
     - 226
     - 210
   * - libraries built whole (6957e69: tt_025C_1v80, tt_025C_1v80_lv1v20 and tt_025C_1v60_hv1v95; 7546d5a: the last two)
     - 836
     - 91
   * - release samples (7546d5a adds tt_025C_1v80's five cells)
     - 198
     - 483
   * - the project's checks on the libraries built whole
     - 307
     - 126
   * - the project's checks on the samples
     - 163
     - 343
   * - latch setup and hold against the sweep
     - 66
     - 57
   * - mismatch lanes, report and sigma library
     - 82
     - 89
   * - per-process reference, 200 samples
     - 952
     - 928
   * - reproduction and sigma agreement
     - 28
     - 26
   * - sign-off of tt_025C_1v80, with the two seed faults
     - 366
     - 276
   * - sign-off of tt_025C_1v80_lv1v20, with its fault
     - 59
     - 45
   * - sign-off of the committed extracted library and of its sample
     - 23
     - 20
   * - sign-off of tt_025C_1v60_hv1v95
     - 2
     - 2
   * - sign-off of the committed dual-rail corners and of their sample
     - 12
     - 12
   * - ``make check`` in all
     - 3321
     - 2710

Libraries, samples and checks run one corner a target under ``make -j``. The two dual-rail samples hold one cell each and run side by side, and the small libraries share the cores. The kit median of the committed tt_025C_1v80 library was 18.71% in both runs (18.62% before the refinement offset changed), and that of the extracted library 7.87%.

Hot corner
----------

ss_150C_1v60 is extrapolated: 150 C lies outside the -40 to 125 C over which the kit's models are characterised, so every figure of the library at this corner is extrapolated. The library says so in its ``comment`` attribute and in a comment above its library group, and every run at the corner prints the same sentence.

The library holds all six cells from the netlists extracted from the kit's layout, with the ss models at 150 C and every rail at 1.6 V. It reads the units, thresholds and index grids of the kit's ss_100C_1v60 library, because the kit ships none above 100 C, and writes nom_voltage 1.6, nom_temperature 150 and its operating_conditions from the corner. The files liberty/soloseed_lpflow__ss_150C_1v60.lib and liberty/sample/soloseed_lpflow__ss_150C_1v60_sample.lib were written by ``make release`` on commit 5b3c589 from an empty cache, in a fresh clone on six cores (``taskset -c 2-7``, 45 min 21 s). That run wrote every release library and sample again, and each is byte for byte the committed file (compared with ``cmp``), the five written before this release included. Its grid summary (build/char/ss_150C_1v60/summary.tsv) gives the grids below.

.. list-table::
   :header-rows: 1
   :widths: 30 12 12 12 12 22

   * - Cell, arc
     - Kit grid
     - Written grid
     - Points
     - Passes
     - Worst steering error (share of target)
   * - lpflow_inputiso1p_1 A to X
     - 7 by 7
     - 9 by 13
     - 925
     - 2
     - 0.940, cell_rise
   * - lpflow_inputiso1p_1 SLEEP to X
     - 7 by 7
     - 9 by 13
     - 925
     - 2
     - 0.915, cell_rise
   * - lpflow_isobufsrc_8 A to X
     - 7 by 7
     - 9 by 11
     - 775
     - 2
     - 0.937, cell_rise
   * - lpflow_isobufsrc_8 SLEEP to X
     - 7 by 7
     - 15 by 19
     - 2365
     - 2
     - 0.821, fall_transition
   * - lpflow_inputisolatch_1 D to Q, SLEEP_B to Q
     - 7 by 7
     - 7 by 7
     - 361 each
     - 1
     - 0.878 and 0.639, cell_rise
   * - lpflow_clkbufkapwr_2 A to X
     - 7 by 7
     - 7 by 7
     - 361
     - 1
     - 0.991, cell_rise
   * - lpflow_lsbuf_lh_isowell_4 A to X
     - 7 by 7
     - 7 by 7
     - 361
     - 1
     - 0.643, cell_fall
   * - lpflow_lsbuf_lh_hl_isowell_tap_1 A to X
     - 7 by 7
     - 7 by 7
     - 361
     - 1
     - 0.683, cell_fall

Sign-off
~~~~~~~~

The verdicts come from one run of ``.ci/run`` on commit 5b3c589, in a fresh clone with ../shared beside it, an empty HOME and two cores (*Two-core run* below).

.. list-table::
   :header-rows: 1
   :widths: 22 12 40 26

   * - Configuration
     - Verdict
     - Worst between grid points (share of the bound)
     - Worst grid-point offset
   * - hot (committed file)
     - SIGNOFF PASS
     - 0.795, lpflow_clkbufkapwr_2 fall_transition at 3387 ps and 3.496 fF (109.8 ps in the table, 114.3 ps in ngspice)
     - 0.0750, lpflow_inputisolatch_1 SLEEP_B to Q rise_transition at 1775 ps and 346.4 fF (4657 ps, 4675 ps)
   * - hot_sample (built in CI)
     - SIGNOFF PASS
     - 0.098, lpflow_inputiso1p_1 SLEEP to X cell_fall at 2312 ps and 1.985 fF (1036 ps, 1041 ps)
     - 0.0546, lpflow_inputiso1p_1 SLEEP to X rise_transition at 3925 ps and 352.5 fF (4742 ps, 4755 ps)

hot passed lock (2 of 2), liberty (22 of 22), logic (6 of 6) and arcs (86 of 86). hot_sample passed lock, liberty (7 of 7), logic (1 of 1), arcs (18 of 18) and rebuilt (1 of 1), which held the sample built in CI from an empty cache equal to liberty/sample/. Both grid-point offsets lie below the 0.11 that refinement assumes.

The kit ships no table at 150 C, so the sign-off's reference check is not applicable at this corner: it printed N/A ("the kit ships none of its cells at ss, 1.6 V, 150 C; no table was compared with the kit's"), and no figure of this library is compared with a kit table. The sign-off still simulated every arc at a grid point and between grid points at 150 C.

Project checks
~~~~~~~~~~~~~~

The project's checks ran on the whole library in the ``make release`` run above (build/release/ss_150C_1v60.checks.log), and on the sample in the two-core ``.ci/run``.

* Supply data of all six cells agree with the kit's ss_100C_1v60 library and with simulation.
* ``check_ranges`` switched both level shifters at both ends of their declared input range: lpflow_lsbuf_lh_isowell_4 rise 332.00 and fall 497.69 ps at 1.2 V, rise 313.91 and fall 266.53 ps at 2.1 V; lpflow_lsbuf_lh_hl_isowell_tap_1 rise 294.71 and fall 410.66 ps at 1.2 V, rise 277.20 and fall 179.87 ps at 2.1 V. Neither end is the corner's own 1.6 V rail, so no end was compared with the written table. The sample holds no level shifter, and this check is not run on it (*Design review*, row 51).
* ``check_refined`` simulated one written grid point of every arc again, 36 figures, the worst 0.023 of the bound (lpflow_inputiso1p_1 SLEEP to X rise_transition, 97.008 ps written, 96.898 ps simulated). The latch's clock arc at slew 223.6 ps and load 13.16 fF read cell_rise 661.239 against 661.225 ps, rise_transition 221.970 against 221.809 ps, cell_fall 705.529 against 705.691 ps and fall_transition 189.298 against 189.340 ps.
* ``check_capacitance`` found all nine input capacitances within 0.05% of a second simulation.
* ``check_paths`` timed the short, long, latch and shifters paths at 16 points, the worst -2.09% (long, slew 0.5 ns, rising input), and the sample's iso path at 4 points, the worst -1.27%.
* ``check_mapping`` mapped the design with every cell of the library and the latch to lpflow_inputisolatch_1.
* ``check_temperature`` found the note in the comment attribute and above the library group, and the corner listed here as extrapolated.

Delays at one shared point
~~~~~~~~~~~~~~~~~~~~~~~~~~

The first grid point (slew 10 ps, load 0.5 fF) lies on the grid of every corner. The table gives the written delay of every arc at ss_150C_1v60 beside the delay that the kit-corner study simulated at ss_100C_1v60 from the same extracted netlists with the characterisation decks (``flows/kit_corners.tcl`` in the same ``make release`` run, whose 72 printed points are the same as those of the run on commit 6957e69), and the kit's ss_100C_1v60 table there (ps).

.. list-table::
   :header-rows: 1
   :widths: 34 14 16 14 12

   * - Cell, arc, figure
     - ss_150C_1v60
     - ss_100C_1v60, study
     - ss_100C_1v60, kit
     - 150 C over 100 C
   * - lpflow_inputiso1p_1 A to X, cell_rise
     - 93.20
     - 93.81
     - 103.41
     - 0.993
   * - lpflow_inputiso1p_1 A to X, cell_fall
     - 327.73
     - 344.29
     - 401.36
     - 0.952
   * - lpflow_inputiso1p_1 SLEEP to X, cell_rise
     - 100.23
     - 100.13
     - 107.59
     - 1.001
   * - lpflow_inputiso1p_1 SLEEP to X, cell_fall
     - 355.14
     - 372.45
     - 431.69
     - 0.954
   * - lpflow_isobufsrc_8 A to X, cell_rise
     - 160.64
     - 163.61
     - 215.56
     - 0.982
   * - lpflow_isobufsrc_8 A to X, cell_fall
     - 175.39
     - 183.32
     - 209.85
     - 0.957
   * - lpflow_isobufsrc_8 SLEEP to X, cell_rise
     - 53.08
     - 57.95
     - 81.89
     - 0.916
   * - lpflow_isobufsrc_8 SLEEP to X, cell_fall
     - 19.02
     - 18.09
     - 24.48
     - 1.052
   * - lpflow_inputisolatch_1 D to Q, cell_rise
     - 233.90
     - 230.43
     - 251.89
     - 1.015
   * - lpflow_inputisolatch_1 D to Q, cell_fall
     - 431.89
     - 457.79
     - 562.65
     - 0.943
   * - lpflow_inputisolatch_1 SLEEP_B to Q, cell_rise
     - 415.67
     - 419.39
     - 452.59
     - 0.991
   * - lpflow_inputisolatch_1 SLEEP_B to Q, cell_fall
     - 455.10
     - 474.20
     - 587.06
     - 0.960
   * - lpflow_clkbufkapwr_2 A to X, cell_rise
     - 104.84
     - 104.45
     - 121.09
     - 1.004
   * - lpflow_clkbufkapwr_2 A to X, cell_fall
     - 110.60
     - 115.91
     - 128.43
     - 0.954
   * - lpflow_lsbuf_lh_isowell_4 A to X, cell_rise
     - 317.48
     - 324.16
     - 388.29
     - 0.979
   * - lpflow_lsbuf_lh_isowell_4 A to X, cell_fall
     - 315.83
     - 334.76
     - 385.67
     - 0.943
   * - lpflow_lsbuf_lh_hl_isowell_tap_1 A to X, cell_rise
     - 280.74
     - 288.61
     - 325.07
     - 0.973
   * - lpflow_lsbuf_lh_hl_isowell_tap_1 A to X, cell_fall
     - 228.78
     - 241.13
     - 273.69
     - 0.949

Every delay at 150 C lies between 8.4% below and 5.2% above the one at 100 C (median 0.966). The falling outputs speed up most, by 4.0% to 5.7% on every arc but lpflow_isobufsrc_8 SLEEP to X, whose fall slows by 5.2%, and the rises move by less than 3% on every arc but the rise of that one, which is 8.4% faster. At 1.6 V the threshold voltage falls with temperature and offsets the loss of mobility, so heat barely slows these cells; the architecture (Kit corners) gives the kit's tt_100C_1v80 to tt_025C_1v80 delay ratio as 0.97 to 1.04 for the same reason. The 150 C figures carry that trend past the models' range, and nothing here measures how well the models hold there.

Two-core run
~~~~~~~~~~~~

``.ci/run`` on commit 5b3c589 ran in a fresh clone with ../shared beside it, an empty HOME and two cores (``taskset -c 0,1``, so ``JOBS`` was 2), while ``make release`` ran on the other six cores for 45 of its 47 minutes. It passed in 46 min 40 s, of which ``make check`` took 2800 s, so no sample was trimmed, and the first lever of the architecture's Budgets (tt_025C_1v80 as a release library with a CI sample, commit 7546d5a) remains the only one used. The step times beside those of the run on commit 7546d5a:

.. list-table::
   :header-rows: 1
   :widths: 52 24 24

   * - Step
     - 7546d5a (s)
     - 5b3c589 (s)
   * - tests (30 and 32 suites, two at a time)
     - 210
     - 237
   * - libraries built whole (tt_025C_1v80_lv1v20, tt_025C_1v60_hv1v95)
     - 91
     - 83
   * - release samples (5b3c589 adds lpflow_inputiso1p_1 at ss_150C_1v60)
     - 483
     - 591
   * - the project's checks on the libraries built whole (5b3c589 adds check_temperature)
     - 126
     - 105
   * - the project's checks on the samples (5b3c589 adds the hot sample, check_temperature and the clock arc of check_refined)
     - 343
     - 328
   * - latch setup and hold against the sweep
     - 57
     - 51
   * - mismatch lanes, report and sigma library
     - 89
     - 90
   * - per-process reference, 200 samples
     - 928
     - 867
   * - reproduction and sigma agreement
     - 26
     - 24
   * - sign-off of tt_025C_1v80, with the two seed faults
     - 276
     - 326
   * - sign-off of tt_025C_1v80_lv1v20, with its fault
     - 45
     - 46
   * - sign-off of the committed extracted library and of its sample
     - 20
     - 22
   * - sign-off of tt_025C_1v60_hv1v95
     - 2
     - 3
   * - sign-off of the committed dual-rail corners and of their sample
     - 12
     - 13
   * - sign-off of the committed hot library and of its sample
     -
     - 13
   * - ``make check`` in all
     - 2710
     - 2800

The 571 test cases passed, and every configuration said SIGNOFF PASS with its lock check passed. The worst grid-point offset of the nine reports was 0.1042 (tt_025C_1v60_hv1v95, as before), below the 0.11 that refinement assumes. The kit median of the committed tt_025C_1v80 library was 18.71% and that of the extracted library 7.87%, as in the runs before.

Leakage and internal energy
---------------------------

Every library now carries leakage per state and power pin and internal energy per arc, input state and power pin (*Characterisation method*, Leakage and internal energy). ``make release`` ran from an empty cache on the working tree that became commit 8b8c420, before its last refactoring of the writer and its tighter leakage floor, in a fresh clone on six cores while the unit tests ran beside it, and took 44 min 17 s. It wrote every release library and sample again. With the power groups, ``cell_leakage_power`` lines and power templates taken out, each file is byte for byte the one committed before (compared with ``cmp``), so no delay, transition, constraint or capacitance moved. The release flows of the commit itself, run again on the same cache, wrote every library and sample byte for byte as that run did.

Leakage at tt
~~~~~~~~~~~~~

The written leakage of liberty/soloseed_lpflow__tt_025C_1v80.lib, per state and power pin, with the cell's ``cell_leakage_power`` (pW). The n-well's power is in the ``VPWR`` rows.

.. list-table::
   :header-rows: 1
   :widths: 34 26 16 12 12

   * - Cell
     - State
     - Power pin
     - Leakage (pW)
     - Cell mean (pW)
   * - lpflow_inputiso1p_1
     - ``!A&!SLEEP``
     - VPWR
     - 2.879
     - 2.976
   * -
     - ``!A&SLEEP``
     - VPWR
     - 0.427
     -
   * -
     - ``A&!SLEEP``
     - VPWR
     - 4.298
     -
   * -
     - ``A&SLEEP``
     - VPWR
     - 4.298
     -
   * - lpflow_isobufsrc_8
     - ``!A&!SLEEP``
     - VPWR
     - 1.882
     - 15.119
   * -
     - ``!A&SLEEP``
     - VPWR
     - 22.259
     -
   * -
     - ``A&!SLEEP``
     - VPWR
     - 9.061
     -
   * -
     - ``A&SLEEP``
     - VPWR
     - 27.276
     -
   * - lpflow_inputisolatch_1
     - ``!D&SLEEP_B&!Q``
     - VPWR
     - 8.256
     - 7.821
   * -
     - ``D&SLEEP_B&Q``
     - VPWR
     - 7.336
     -
   * -
     - ``!D&!SLEEP_B&Q``
     - VPWR
     - 7.375
     -
   * -
     - ``D&!SLEEP_B&Q``
     - VPWR
     - 7.375
     -
   * -
     - ``!D&!SLEEP_B&!Q``
     - VPWR
     - 8.269
     -
   * -
     - ``D&!SLEEP_B&!Q``
     - VPWR
     - 8.318
     -
   * - lpflow_clkbufkapwr_2
     - ``!A``
     - KAPWR
     - 0.092
     - 4.205
   * -
     - ``!A``
     - VPWR
     - 5.439
     -
   * -
     - ``A``
     - KAPWR
     - 0.159
     -
   * -
     - ``A``
     - VPWR
     - 2.720
     -
   * - lpflow_lsbuf_lh_isowell_4
     - ``!A``
     - LOWLVPWR
     - 0.047
     - 11.85
   * -
     - ``!A``
     - VPWR
     - 14.531
     -
   * -
     - ``A``
     - LOWLVPWR
     - 2.820
     -
   * -
     - ``A``
     - VPWR
     - 6.302
     -
   * - lpflow_lsbuf_lh_hl_isowell_tap_1
     - ``!A``
     - VPWRIN
     - 0.076
     - 7.831
   * -
     - ``!A``
     - VPWR
     - 6.429
     -
   * -
     - ``A``
     - VPWRIN
     - 2.728
     -
   * -
     - ``A``
     - VPWR
     - 6.429
     -

Each level shifter's input rail leaks 0.05 to 2.8 pW and its output rail 6.3 to 14.5 pW. In lpflow_clkbufkapwr_2 most of the leakage comes from the n-well, under ``VPWR``, while ``KAPWR`` draws 0.09 to 0.16 pW. The smallest power-pin value written in any library is 0.0021 pW, the input rail of both level shifters with A low at ff_n40C_1v95_lv1v20.

Energy at one point
~~~~~~~~~~~~~~~~~~~

The written internal energy at the first grid point of every group of the same library (slew 10 ps, and load 0.5 fF on the output groups). Output groups refer to the output's edge and input groups to the input's edge. The load's C V squared is taken out of the output rail's rising energy, so a rising edge can show less energy than a falling one, and an edge on which charge returns to a supply through the cell's capacitances shows a negative value. Rise plus fall is positive on every group at this point.

.. list-table::
   :header-rows: 1
   :widths: 30 22 14 12 11 11

   * - Cell
     - Group
     - Power pin
     - Slew, load
     - rise_power (fJ)
     - fall_power (fJ)
   * - lpflow_inputiso1p_1
     - input A when ``SLEEP``
     - VPWR
     - 10.0 ps
     - -0.521
     - 0.749
   * -
     - input SLEEP when ``A``
     - VPWR
     - 10.0 ps
     - -1.277
     - 1.382
   * -
     - A to X when ``!SLEEP``
     - VPWR
     - 10.0 ps, 0.5 fF
     - 4.159
     - 7.543
   * -
     - SLEEP to X when ``!A``
     - VPWR
     - 10.0 ps, 0.5 fF
     - 4.519
     - 8.455
   * - lpflow_isobufsrc_8
     - input A when ``SLEEP``
     - VPWR
     - 10.0 ps
     - 23.133
     - 32.401
   * -
     - input SLEEP when ``!A``
     - VPWR
     - 10.0 ps
     - -10.273
     - 15.505
   * -
     - A to X when ``!SLEEP``
     - VPWR
     - 10.0 ps, 0.5 fF
     - 58.164
     - 56.997
   * -
     - SLEEP to X when ``A``
     - VPWR
     - 10.0 ps, 0.5 fF
     - 44.174
     - -13.117
   * - lpflow_inputisolatch_1
     - input D when ``!SLEEP_B``
     - VPWR
     - 10.0 ps
     - -2.025
     - 2.229
   * -
     - input SLEEP_B when ``D&Q``
     - VPWR
     - 10.0 ps
     - 4.056
     - 8.308
   * -
     - input SLEEP_B when ``!D&!Q``
     - VPWR
     - 10.0 ps
     - 4.200
     - 8.280
   * -
     - D to Q when ``SLEEP_B``
     - VPWR
     - 10.0 ps, 0.5 fF
     - 11.464
     - 15.478
   * -
     - SLEEP_B to Q
     - VPWR
     - 10.0 ps, 0.5 fF
     - 16.938
     - 16.267
   * - lpflow_clkbufkapwr_2
     - A to X
     - KAPWR
     - 10.0 ps, 0.5 fF
     - 6.839
     - 11.268
   * -
     - A to X
     - VPWR
     - 10.0 ps, 0.5 fF
     - -0.069
     - 0.079
   * - lpflow_lsbuf_lh_isowell_4
     - A to X
     - LOWLVPWR
     - 10.0 ps, 0.5 fF
     - -1.485
     - 17.238
   * -
     - A to X
     - VPWR
     - 10.0 ps, 0.5 fF
     - 45.667
     - 43.119
   * - lpflow_lsbuf_lh_hl_isowell_tap_1
     - A to X
     - VPWRIN
     - 10.0 ps, 0.5 fF
     - -1.432
     - 17.225
   * -
     - A to X
     - VPWR
     - 10.0 ps, 0.5 fF
     - 29.329
     - 28.547

Project check
~~~~~~~~~~~~~

``check_power`` passed on every release library in the ``make release`` run above (``build/release/CORNER.checks.log``), on the libraries built whole in CI and on the extracted sample (the two-core run below). The worst figure of each kind, as a share of its allowed difference:

.. list-table::
   :header-rows: 1
   :widths: 26 20 54

   * - Library
     - Figures
     - Worst share of the allowed difference
   * - tt_025C_1v80
     - 60
     - energy 0.221 (lpflow_isobufsrc_8 A to X fall_power, 56.77 fJ against 57.02 fJ), leakage 0.002, raw step 0.033, growth 0.017
   * - tt_025C_1v80_extracted
     - 60
     - energy 0.343 (lpflow_isobufsrc_8 A to X fall_power, 74.67 fJ against 75.18 fJ), leakage 0.020, raw step 0.023, growth 0.011
   * - ss_100C_1v60_lv1v20
     - 18
     - energy 0.001, leakage 0.000, raw step 0.020, growth 0.011
   * - ff_n40C_1v95_lv1v20
     - 18
     - energy 0.004, leakage 0.002 (0.0021 pW against 0.0021 pW), raw step 0.022, growth 0.011
   * - ss_150C_1v60
     - 60
     - energy 0.436 (lpflow_isobufsrc_8 A to X fall_power, 62.08 fJ against 62.63 fJ), leakage 0.000, raw step 0.021, growth 0.011

The release logs were written with the leakage floor of 0.01 pW, which was then tightened to 0.0005 pW (*Design review*, row 54). Every leakage row of those logs passes the tighter floor as well, because the largest difference below 0.1 pW was 0.00002 pW. The second simulation's longer window finds up to 0.9% more energy on the falling edge of lpflow_isobufsrc_8, whose output stage still draws a tail after the characterisation's window, within the 2% bound. OpenSTA's report_power agreed with the hand sum to 1e-5 or better on every instance of every library.

OpenSTA 3.1 counts a ``leakage_power`` group only where its ``related_pg_pin`` is a ``primary_power`` pin, so report_power leaves out the ``KAPWR`` groups of lpflow_clkbufkapwr_2 (0.09 to 0.16 pW at tt) and the hand sum does the same. Relabelled ``primary_power`` in a test library, the same groups count in full (``check-kapwr-primary`` in tests/power_sta.test). OpenSTA also treats the latch's Q as independent of D in a ``when`` and adds ``cell_leakage_power`` for the share of the time that its state duties leave uncovered.

Kit tables
~~~~~~~~~~

The kit's tables follow another convention, so their comparison is a figure and not a bound. ``flows/kit_power_medians.tcl`` compares the written leakage of every state the kit lists, summed over the power pins, with the kit's value, and the written rise plus fall energy of every output arc, summed over the power pins, with the kit's rise plus fall at every point of the kit's grid (the kit moves half the load's C V squared from fall_power into rise_power, so only the sum compares). The median size of the error (%):

.. list-table::
   :header-rows: 1
   :widths: 36 16 16 16 16

   * - Cell
     - Leakage, tt_025C_1v80
     - Energy, tt_025C_1v80
     - Leakage, extracted
     - Energy, extracted
   * - lpflow_clkbufkapwr_2
     - 20.2
     - 28.7
     - 20.3
     - 4.0
   * - lpflow_inputiso1p_1
     - 160.2
     - 30.6
     - 159.2
     - 10.4
   * - lpflow_inputisolatch_1
     - 50.4
     - 19.9
     - 49.4
     - 29.8
   * - lpflow_isobufsrc_8
     - 84.9
     - 39.5
     - 89.1
     - 57.1
   * - lpflow_lsbuf_lh_hl_isowell_tap_1
     - 45.6
     - 34.3
     - 44.4
     - 1.9
   * - lpflow_lsbuf_lh_isowell_4
     - 59.9
     - 26.4
     - 58.0
     - 2.7
   * - all (20 states, 441 points)
     - 50.7
     - 30.1
     - 53.5
     - 8.7

The energy of the extracted library lies within 10% of the kit's on four of six cells, while the leakage differs by factors of up to 12 from state to state in both libraries (lpflow_inputiso1p_1 with A high: 0.35 and 1.15 pW in the kit, 4.3 pW written). The commands were ``bin/soloseed flows/kit_power_medians.tcl`` and the same with ``-D library=liberty/soloseed_lpflow__tt_025C_1v80_extracted.lib``, on commit 8b8c420.

Mapping design
~~~~~~~~~~~~~~

``flows/power_report.tcl`` ran after ``check_mapping`` on liberty/soloseed_lpflow__tt_025C_1v80.lib, in the release clone with the code of commit 8b8c420 (build/release/power_report.log). The design holds one instance of each written cell, the inferred latch mapped to a second lpflow_inputisolatch_1, and one kit sky130_fd_sc_hd__xor2_1 of glue. Every input port toggles 0.02 times per ns with a duty of 0.3, and OpenSTA's default input transition and load apply. report_power gave (W):

.. list-table::
   :header-rows: 1
   :widths: 24 19 19 19 19

   * - Group
     - Internal
     - Switching
     - Leakage
     - Total
   * - Sequential
     - 4.904e-07
     - 0
     - 1.554e-11
     - 4.904e-07
   * - Combinational
     - 7.290e-06
     - 1.343e-06
     - 4.394e-11
     - 8.633e-06
   * - Total
     - 7.781e-06
     - 1.343e-06
     - 5.948e-11
     - 9.124e-06

Sign-off
~~~~~~~~

The sign-off's arcs check compares three leakage states of each cell and the rise plus fall energy of each pin, summed over the power pins, with its own ngspice run within a factor of 1.35, and says that it compares them roughly. In the two-core run below every leakage and energy item of the nine configurations passed. At tt_025C_1v80 (signoff/soloseed.toml, 13 leakage and 12 energy items) Liberty and the sign-off's ngspice at gmin 1e-15 agree within 0.22% on every leakage state (lpflow_isobufsrc_8 with A and SLEEP low, 1.882 pW against 1.878 pW), while the sign-off's figure at its configured gmin is 2.2 to 38 times larger. On the output pins of soloseed, dualrail, extracted and hot the energies agree within 0.2% (lpflow_isobufsrc_8 of the extracted library, 151.8 fJ against 151.5 fJ). The input pins of the isolation cells agree within 6.7% (lpflow_inputiso1p_1 SLEEP in the extracted library, 0.1182 fJ against 0.1108 fJ), because their rise and fall energies nearly cancel and the sum is small. The largest ratio is that of the latch's data pin while the latch is closed, 0.2039 fJ against 0.164 fJ at tt_025C_1v80, 0.3474 fJ against 0.2259 fJ in the extracted library and 0.453 fJ against 0.1785 fJ at ss_150C_1v60. Its rise and fall energies nearly cancel too (-2.03 and 2.23 fJ at tt), and the written rise is taken with a stored 0 and the fall with a stored 1, so the small sum depends on the stored value that a reader assumes.

The fault ``energy_rail_swap`` (signoff/dualrail.toml) was caught for its stated reason, in the two-core run and again in the release run below. The patched build wrote each level shifter's input-rail energy under ``VPWR`` and the reverse, and ``check_power`` at tt_025C_1v80_lv1v20 exited with 1 and printed ``check_power misses: sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 A-X rise_power LOWLVPWR``, with 47.69 fJ written where the second simulation gave -0.63 fJ (build/signoff/dualrail/faults/energy_rail_swap). ``lvpwr_vpwr_swap`` was caught as before, on the delay item named in its entry.

Two-core run
~~~~~~~~~~~~

``.ci/run`` on commit 8b8c420 ran in a fresh clone with ../shared beside it, an empty HOME and two cores (``taskset -c 0,1``, so ``JOBS`` was 2), with the other six cores idle. It passed in 46 min 17 s, of which ``make check`` took 2777 s, so no sample was trimmed and no further lever of the architecture's Budgets was used. The step times beside those of the run on commit 5b3c589:

.. list-table::
   :header-rows: 1
   :widths: 52 24 24

   * - Step
     - 5b3c589 (s)
     - 8b8c420 (s)
   * - tests (8b8c420: 36 suites, two at a time)
     - 237
     - 177
   * - libraries built whole (tt_025C_1v80_lv1v20, tt_025C_1v60_hv1v95)
     - 83
     - 63
   * - release samples
     - 591
     - 560
   * - the project's checks on the libraries built whole (8b8c420 adds check_power)
     - 105
     - 143
   * - the project's checks on the samples (8b8c420 adds check_power on the extracted sample)
     - 328
     - 315
   * - latch setup and hold against the sweep
     - 51
     - 48
   * - mismatch lanes, report and sigma library
     - 90
     - 74
   * - per-process reference, 200 samples
     - 867
     - 889
   * - reproduction and sigma agreement
     - 24
     - 25
   * - sign-off of tt_025C_1v80, with the two seed faults
     - 326
     - 364
   * - sign-off of tt_025C_1v80_lv1v20, with its two faults (8b8c420 adds energy_rail_swap)
     - 46
     - 55
   * - sign-off of the committed extracted library and of its sample
     - 22
     - 27
   * - sign-off of tt_025C_1v60_hv1v95
     - 3
     - 3
   * - sign-off of the committed dual-rail corners and of their sample
     - 13
     - 16
   * - sign-off of the committed hot library and of its sample
     - 13
     - 17
   * - ``make check`` in all
     - 2800
     - 2777

The run of 5b3c589 had ``make release`` on the other six cores for most of its time, which explains why several steps that did not change ran faster now. The power points added to pass 1 and the held-state session cost less than that difference. Every test case passed, and every configuration said SIGNOFF PASS with its lock check passed. The worst grid-point offset of the nine reports was 0.0546 of the bound (lpflow_inputiso1p_1 SLEEP to X rise_transition at ss_150C_1v60), below the 0.11 that refinement assumes. The kit medians of the committed tt_025C_1v80 and extracted libraries were 18.71% and 7.87%, as before.

Release
-------

The release was cut on commit 8b8c420, with ``signoff/pending`` empty. ``make release`` ran on its code (*Leakage and internal energy* above) and wrote every release library and sample as committed. ``signoff run signoff/NAME.toml --release`` then ran on every configuration, in the clone of the two-core ``.ci/run`` on the same commit, with ../shared beside it and the libraries, samples, mismatch run and reference that run had built:

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Configuration
     - Verdict
     - Not applicable (the sign-off's reasons)
   * - soloseed
     - SIGNOFF PASS
     - spec, goals
   * - dualrail
     - SIGNOFF PASS
     - reference (input rail at 1.2 V), spec, rebuilt, goals
   * - extracted
     - SIGNOFF PASS
     - spec, rebuilt, goals, faults
   * - extracted_sample
     - SIGNOFF PASS
     - spec, goals, faults
   * - highlow
     - SIGNOFF PASS
     - reference (no kit table), spec, rebuilt, goals, faults
   * - dualrail_corners
     - SIGNOFF PASS
     - reference (no kit table), spec, rebuilt, goals, faults
   * - dualrail_corners_sample
     - SIGNOFF PASS
     - reference (no kit table), spec, goals, faults
   * - hot
     - SIGNOFF PASS
     - reference (no kit table at 150 C), spec, rebuilt, goals, faults
   * - hot_sample
     - SIGNOFF PASS
     - reference (no kit table at 150 C), spec, goals, faults

The lock check passed in every configuration, soloseed's two seed faults were caught again (faults 2 of 2), and dualrail's lvpwr_vpwr_swap and energy_rail_swap were caught (faults 2 of 2). ``signoff/pending`` holds no row.

The release before this one was cut on commit 5b3c589 with the same verdicts, on libraries without power groups.

The lpflow family: isolation cells
----------------------------------

The eight isolation cells of the family beyond the specification (lpflow_inputiso0n_1, lpflow_inputiso0p_1, lpflow_inputiso1n_1, lpflow_isobufsrc_1, _2, _4 and _16 and lpflow_isobufsrckapwr_16) joined the libraries at tt_025C_1v80, tt_025C_1v80_extracted and ss_150C_1v60, which now hold 14 of the family's 34 cells. The other 20 stand on ``signoff/pending``, one row for each configuration that lists them, with ``plan:tt_100C_1v80``. The libraries were first built by flows run one by one on eight cores with other runs beside them, and then written again from the cache they left by ``make release`` on commit e234b12 (``JOBS=4``, 28 min 52 s, most of it the project's checks and the kit-corner study). With the eight new cells stripped, every library holds the six cells of the previous release byte for byte, so no figure of those cells moved.

Libraries
~~~~~~~~~

The kit median is the sign-off's median error of delays and transitions against the kit's tables of the same corner (``kit_median_error``), from the ``make release`` run. The slowest cell is the one whose ngspice sessions took the longest in all, and the time is the sum of every session of the library. Sessions ran one thread each, but the first builds shared the machine, so these times are longer than a build alone would take.

.. list-table::
   :header-rows: 1
   :widths: 22 8 14 26 20 10

   * - Library
     - Cells
     - Netlists
     - Kit median (worst cell)
     - Slowest cell (s of sessions)
     - Sessions (s)
   * - tt_025C_1v80
     - 14
     - schematic
     - 16.02% against 25% (lpflow_isobufsrc_16, 38.47%)
     - lpflow_isobufsrc_16 (1,285)
     - 3,830
   * - tt_025C_1v80_extracted
     - 14
     - extracted
     - 7.73% against 10% (lpflow_isobufsrc_16, 25.06%)
     - lpflow_isobufsrc_16 (995)
     - 3,522
   * - ss_150C_1v60
     - 14
     - extracted
     - none, the kit ships no table above 100 C
     - lpflow_isobufsrc_16 (1,481)
     - 4,335
   * - tt_025C_1v80_lv1v20
     - 2
     - schematic
     - none (``unlike_kit``)
     - lpflow_lsbuf_lh_hl_isowell_tap_1 (62)
     - 110
   * - tt_025C_1v60_hv1v95
     - 1
     - schematic
     - none (``unlike_kit``)
     - lpflow_lsbuf_lh_hl_isowell_tap_1 (63)
     - 63
   * - ss_100C_1v60_lv1v20
     - 2
     - extracted
     - none (``unlike_kit``)
     - lpflow_lsbuf_lh_isowell_4 (97)
     - 173
   * - ff_n40C_1v95_lv1v20
     - 2
     - extracted
     - none (``unlike_kit``)
     - lpflow_lsbuf_lh_isowell_4 (91)
     - 156

The tt_025C_1v80 sessions count the four cells of a first trial run at ``-jobs 4`` (lpflow_inputiso0n_1, lpflow_inputiso0p_1, lpflow_inputiso1n_1 and lpflow_isobufsrckapwr_16, 618 s), whose sessions the whole build found in the cache. lpflow_isobufsrc_16 bounds every library from below, because its second pass (2,004 points at tt_025C_1v80, 2,748 at ss_150C_1v60) runs in one session, as the specification's one session a cell requires. At ss_150C_1v60 every new cell but lpflow_isobufsrckapwr_16 needed a second pass, and no arc needed a third.

The per-cell medians of ``flows/kit_medians.tcl`` (build/release/kit_medians.tsv) for the new cells:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Cell
     - Schematic netlists (%)
     - Extracted netlists (%)
   * - lpflow_inputiso0n_1
     - 13.16
     - 4.29
   * - lpflow_inputiso0p_1
     - 17.42
     - 5.28
   * - lpflow_inputiso1n_1
     - 15.07
     - 12.59
   * - lpflow_isobufsrc_1
     - 8.28
     - 6.93
   * - lpflow_isobufsrc_2
     - 4.90
     - 2.82
   * - lpflow_isobufsrc_4
     - 10.77
     - 4.97
   * - lpflow_isobufsrc_16
     - 38.47
     - 25.06
   * - lpflow_isobufsrckapwr_16
     - 30.24
     - 16.29

The bound is on the library's median, not on a cell's, and both libraries hold it. lpflow_isobufsrc_16 is far from the kit in both, as it was in the throwaway runs before this design (38.5% and 25.1%).

Sign-off
~~~~~~~~

``make release`` signed off every whole library on the files it had just built. Each said SIGNOFF OPEN, with the liberty check open on the rows of the cells that later issues add and nothing else open.

.. list-table::
   :header-rows: 1
   :widths: 24 16 16 14 30

   * - Configuration
     - Liberty
     - Logic
     - Arcs
     - Reference
   * - soloseed
     - 46 of 66
     - 14 of 14
     - 311 of 311
     - 16.02%
   * - extracted
     - 46 of 66
     - 14 of 14
     - 311 of 311
     - 7.73%
   * - hot
     - 46 of 66
     - 14 of 14
     - 315 of 315
     - not applicable (no kit table at 150 C)
   * - dualrail
     - 10 of 15
     - 2 of 2
     - 26 of 26
     - not applicable (input rail at 1.2 V)
   * - highlow
     - 7 of 9
     - 1 of 1
     - 13 of 13
     - not applicable (no kit table)
   * - dualrail_corners
     - 20 of 30
     - 4 of 4
     - 52 of 52
     - not applicable (no kit table)

The lock check passed in each. The worst grid-point offset of the six reports was 0.1042 of the bound (lpflow_lsbuf_lh_hl_isowell_tap_1 rise_transition at tt_025C_1v60_hv1v95, as measured on commit 6957e69), and among the new cells 0.0746 (lpflow_inputiso0p_1 A to X rise_transition at tt_025C_1v80), both below the 0.11 that refinement assumes.

Project checks
~~~~~~~~~~~~~~

``make release`` ran every project check on every whole library (build/release/CORNER.checks.log) and each passed. On the three libraries with 14 cells, ``check_supply`` found the pg pins, related pins and ``always_on`` of the cell and of each pin equal to the kit's and each output at the rail of its written related pin, with ``KAPWR`` at 1.80 V and ``VPWR`` at 1.65 V for lpflow_isobufsrckapwr_16. ``check_capacitance`` held all 25 inputs within 5%, ``check_power`` agreed with its second simulation in 157 figures, OpenSTA's report_power agreed with the hand sums within 1% for the 14 cells, and ``check_mapping`` counted every cell. Each clamp held for both data values, and that of lpflow_isobufsrckapwr_16 also with ``VPWR`` at 0 V, in the pass-1 session of each library.

``make release`` on commit e234b12 swept the latch's setup and hold apart from their bisection at tt_025C_1v80 and tt_025C_1v80_extracted only, although ss_150C_1v60 holds the latch too. ``flows/check_constraints.tcl`` was then run by hand on the whole ss_150C_1v60 library, and the four values agreed with the sweep within two steps of 0.517 ps (setup with D rising bisected at 35.154 ps and swept at 34.637 ps, one step apart, and the other three equal at 376.357, 11.890 and -289.505 ps). ``make release`` now runs the sweep on all three libraries that hold the latch.

The isolation path (sta/path_isolation.v) runs through lpflow_inputiso0n_1 enabled low, lpflow_isobufsrckapwr_16 driving from ``KAPWR``, the enable of lpflow_inputiso1n_1 with its data held at 0, lpflow_inputiso0p_1 and lpflow_isobufsrc_4, with side loads and receivers of the other new cells. OpenSTA against ngspice:

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Library
     - 40 ps, in rise
     - 40 ps, in fall
     - 500 ps, in rise
     - 500 ps, in fall
   * - tt_025C_1v80
     - +0.22%
     - +0.23%
     - -0.09%
     - -0.27%
   * - tt_025C_1v80_extracted
     - +0.27%
     - +0.36%
     - -0.01%
     - -0.12%

The worst path point of each library stayed on the paths of the six cells (tt_025C_1v80 -1.88%, extracted +2.04%, ss_150C_1v60 -2.09%), and ss_100C_1v60_lv1v20 gave +9.56% on its chain of both level shifters at 40 ps, as in earlier releases.

Kit corners
~~~~~~~~~~~

The kit-corner study of ``make release`` now covers the 14 cells (100 points). At the first grid point the kit's ss to tt delay ratio of the eight new cells is 1.58 to 2.29 and the current models give 1.38 to 1.72 from schematic netlists and 1.44 to 1.75 from extracted ones, and the ff to tt ratio is 0.59 to 0.74 in the kit against 0.67 to 0.82 and 0.66 to 0.81. The new cells show the same shift as the six, so the reason for not rebuilding the kit's ss and ff libraries holds for the family.

Two-core trial
~~~~~~~~~~~~~~

``.ci/run`` ran on commit 93eb07a in a fresh clone with ../shared beside it, an empty HOME and two cores (``taskset -c 0,1``), with the samples of that code copied into its liberty/sample/ because ``make release`` had not yet written them, and with builds and tests of this issue on the other six cores. It passed in 47 min 15 s (``make check`` 2,835 s). Every sample configuration said SIGNOFF PASS except soloseed_sample, which said SIGNOFF OPEN on the rows of lpflow_bleeder_1 and lpflow_decapkapwr_3 alone. The seed faults were caught by reproduction and sigma agreement, lvpwr_vpwr_swap on ``delay/A-X/rise`` of lpflow_lsbuf_lh_isowell_4 (498.2 ps in the patched table against 306.4 ps), and energy_rail_swap by ``check_power``. The unit tests took 397 s of it, because the supply, power and clamp tests of the new cells each loaded the kit's models again. Those tests were then made to judge the kit comparison without a simulation, to run on the stand-in kit, and to sum one cell of each arrangement of power pins, and the kit's cells are parsed once a process for their grids.

Two-core run
~~~~~~~~~~~~

``.ci/run`` on commit a4abea8 ran in a fresh clone with ../shared beside it, an empty HOME and two cores (``taskset -c 0,1``, so ``JOBS`` was 2), with the other six cores idle. It passed in 38 min 3 s, of which ``make check`` took 2,282 s, so no lever of the architecture's Budgets was used. The 738 test cases passed.

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - Step
     - 8b8c420 (s)
     - a4abea8 (s)
   * - tests (a4abea8: 37 suites)
     - 177
     - 216
   * - libraries built whole in CI (none since a4abea8)
     - 63
     - 0
   * - release samples from an empty cache, with the extraction of the 14 cells
     - 560
     - 534
   * - the project's checks on the libraries built whole, then on the samples
     - 143 and 315
     - 422
   * - latch setup and hold against the sweep
     - 48
     - 41
   * - mismatch lanes, report and sigma library
     - 74
     - 68
   * - per-process reference, 200 samples
     - 889
     - 662
   * - reproduction and sigma agreement
     - 25
     - 18
   * - sign-off of the tt_025C_1v80 library (8b8c420) or sample (a4abea8), with the two seed faults
     - 364
     - 257
   * - sign-off of tt_025C_1v80_lv1v20 (8b8c420) or its sample (a4abea8), with its two faults
     - 55
     - 46
   * - the other sign-offs (8b8c420: seven configurations, a4abea8: four samples)
     - 63
     - 18
   * - ``make check`` in all
     - 2,777
     - 2,282

The tt_025C_1v80 sample gained lpflow_inputiso1n_1 and lost lpflow_lsbuf_lh_isowell_4, and ``check_power`` now runs on the samples of tt_025C_1v80, tt_025C_1v80_lv1v20, tt_025C_1v60_hv1v95 and tt_025C_1v80_extracted. Several steps that did not change ran faster than on 8b8c420 (the reference by 227 s), so this machine ran at a pace between the two runs of the architecture's Budgets. soloseed_sample said SIGNOFF OPEN on the rows of lpflow_bleeder_1 and lpflow_decapkapwr_3 alone, and every other sample configuration said SIGNOFF PASS. The four faults were caught for their stated reasons. The worst grid-point offset of the six sample reports was 0.1042 of the bound (lpflow_lsbuf_lh_hl_isowell_tap_1 rise_transition at tt_025C_1v60_hv1v95), below the 0.11 that refinement assumes. The samples' kit medians were 15.13% (tt_025C_1v80) and 5.75% (extracted).

No release is cut on this commit, because ``signoff/pending`` holds 75 rows: the 20 cells of the family that later issues add, in each configuration that lists them, and ``plan:tt_100C_1v80``.

The lpflow family: level shifters and footprints
------------------------------------------------

The five other level shifters of the family joined every library of their kind: lpflow_lsbuf_lh_isowell_tap_1, _2 and _4 (from ``LOWLVPWR``, no ``VNB`` pin) and lpflow_lsbuf_lh_hl_isowell_tap_2 and _4 (from ``VPWRIN``). tt_025C_1v80, tt_025C_1v80_extracted and ss_150C_1v60 now hold 19 of the family's 34 cells, the three dual-rail libraries the seven level shifters, and tt_025C_1v60_hv1v95 the three HL_LH ones. The other 15 cells stand on ``signoff/pending``, one row for each configuration that lists them, with ``plan:tt_100C_1v80``.

The kit SPICE of each of the five was run in a throwaway ngspice deck at tt with ``VPWR`` at 1.8 V and its input rail at 1.2, 1.8 and 2.1 V, and X followed A both ways in every case (X at 4.7 nV or 1.800 V), so all five are simulated from the kit SPICE. The kit SPICE of lpflow_lsbuf_lh_isowell_tap_N and of lpflow_lsbuf_lh_hl_isowell_tap_N holds the same devices on the same nets for each drive N, apart from the name of the input rail, and so do the netlists the project extracts from their layouts. Their delays in ``check_ranges`` are therefore equal to the last digit, at every corner, and their kit medians differ only where the kit's own tables do.

The build folder was empty when this work began. Every library was built from an empty cache by its own flow, the seven flows running side by side on eight cores (``-jobs`` 1 to 3 each, up to 12 sessions at once), and then written again from that cache by ``make release`` on commit daea692 (``JOBS=8``, 16 min 48 s, every characterisation session a cache hit; the kit-corner study ran its own sessions). With the new cells and the ``cell_footprint`` lines stripped, each library holds the cells of the previous release byte for byte.

Libraries
~~~~~~~~~

The kit median is the sign-off's ``kit_median_error`` of delays and transitions against the kit's tables of the same corner, from the ``make release`` run. Session times are the sums of the ``ran in`` lines of each first build's log, so they include the contention of the seven builds.

.. list-table::
   :header-rows: 1
   :widths: 22 8 12 24 22 12

   * - Library
     - Cells
     - Netlists
     - Kit median (worst cell)
     - Slowest cell (s of sessions)
     - Sessions (s), of which the five new cells
   * - tt_025C_1v80
     - 19
     - schematic
     - 15.81% against 25% (lpflow_isobufsrc_16, 38.47%)
     - lpflow_isobufsrc_16 (617)
     - 2,021, 218
   * - tt_025C_1v80_extracted
     - 19
     - extracted
     - 7.11% against 10% (lpflow_isobufsrc_16, 25.06%)
     - lpflow_isobufsrc_16 (601)
     - 2,060, 225
   * - ss_150C_1v60
     - 19
     - extracted
     - none, the kit ships no table above 100 C
     - lpflow_isobufsrc_16 (813)
     - 2,589, 225
   * - tt_025C_1v80_lv1v20
     - 7
     - schematic
     - none (``unlike_kit``)
     - lpflow_lsbuf_lh_isowell_tap_4 (58)
     - 269, 224
   * - tt_025C_1v60_hv1v95
     - 3
     - schematic
     - none (``unlike_kit``)
     - lpflow_lsbuf_lh_hl_isowell_tap_2 (45)
     - 131, 90
   * - ss_100C_1v60_lv1v20
     - 7
     - extracted
     - none (``unlike_kit``)
     - lpflow_lsbuf_lh_isowell_tap_4 (41)
     - 255, 184
   * - ff_n40C_1v95_lv1v20
     - 7
     - extracted
     - none (``unlike_kit``)
     - lpflow_lsbuf_lh_isowell_tap_4 (45)
     - 261, 196

Every new cell kept the kit's 7 by 7 grid and needed one refinement pass at every corner. The per-cell medians of ``flows/kit_medians.tcl`` (build/release/kit_medians.tsv) for the new cells, with lpflow_lsbuf_lh_hl_isowell_tap_1 beside them:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Cell
     - Schematic netlists (%)
     - Extracted netlists (%)
   * - lpflow_lsbuf_lh_isowell_tap_1
     - 13.83
     - 7.74
   * - lpflow_lsbuf_lh_isowell_tap_2
     - 14.85
     - 4.03
   * - lpflow_lsbuf_lh_isowell_tap_4
     - 14.71
     - 4.44
   * - lpflow_lsbuf_lh_hl_isowell_tap_2
     - 14.86
     - 4.01
   * - lpflow_lsbuf_lh_hl_isowell_tap_4
     - 14.79
     - 4.46
   * - lpflow_lsbuf_lh_hl_isowell_tap_1
     - 13.83
     - 7.72

Sign-off
~~~~~~~~

``make release`` signed off every whole library on the files it had just built. dualrail, highlow and dualrail_corners said SIGNOFF PASS, because every cell that their locked lists name is built. soloseed, extracted and hot said SIGNOFF OPEN, with the liberty check open on the 15 rows of the cells that the next issue adds and nothing else open.

.. list-table::
   :header-rows: 1
   :widths: 24 16 16 14 30

   * - Configuration
     - Liberty
     - Logic
     - Arcs
     - Reference
   * - soloseed
     - 61 of 76
     - 19 of 19
     - 376 of 376
     - 15.81%
   * - extracted
     - 61 of 76
     - 19 of 19
     - 376 of 376
     - 7.11%
   * - hot
     - 61 of 76
     - 19 of 19
     - 380 of 380
     - not applicable (no kit table at 150 C)
   * - dualrail
     - 25 of 25
     - 7 of 7
     - 91 of 91
     - not applicable (input rail at 1.2 V)
   * - highlow
     - 13 of 13
     - 3 of 3
     - 39 of 39
     - not applicable (no kit table)
   * - dualrail_corners
     - 50 of 50
     - 14 of 14
     - 182 of 182
     - not applicable (no kit table)

The lock check passed in each. ``check_offset`` on the six reports gave a worst grid-point offset of 0.0886 of the bound (lpflow_lsbuf_lh_hl_isowell_tap_4 rise_transition at ss_100C_1v60_lv1v20, 4244.92 ps in the table and 4263.81 ps in the sign-off's ngspice), below the 0.11 that refinement assumes.

Project checks
~~~~~~~~~~~~~~

``make release`` ran every project check on every whole library (build/release/CORNER.checks.log) and each passed. ``check_supply`` found the pg pins, related pins and power intent of all 19 cells equal to the kit's, the tap shifters with no ``VNB`` among them. ``check_capacitance`` held the 30 inputs of each library of 19 cells and every input of the four smaller ones within 5%, and ``check_power`` agreed with its second simulation in 202 figures at each library of 19 cells, 63 at each dual-rail one and 27 at tt_025C_1v60_hv1v95. ``check_mapping`` counted every written cell in each library.

``check_ranges`` switched every level shifter at both ends of its declared input range (1.2 and 2.1 V) at each of the seven corners that holds it. At the first grid point (slew 10 ps, load 0.5 fF), in ps, for lpflow_lsbuf_lh_isowell_tap_N (the lpflow_lsbuf_lh_hl_isowell_tap_N of the same drive gave the same figures):

.. list-table::
   :header-rows: 1
   :widths: 28 8 16 16 16 16

   * - Corner
     - N
     - Rise at 1.2 V
     - Fall at 1.2 V
     - Rise at 2.1 V
     - Fall at 2.1 V
   * - tt_025C_1v80 and tt_025C_1v80_lv1v20
     - 1, 2, 4
     - 129.94, 138.97, 157.02
     - 297.73, 321.78, 360.78
     - 122.92, 131.72, 149.57
     - 87.30, 111.58, 150.88
   * - tt_025C_1v80_extracted
     - 1, 2, 4
     - 196.99, 199.55, 221.93
     - 445.80, 464.76, 509.68
     - 188.63, 191.00, 213.17
     - 136.20, 154.98, 200.05
   * - ss_100C_1v60_lv1v20
     - 1, 2, 4
     - 302.66, 306.10, 339.86
     - 478.92, 506.84, 574.19
     - 285.29, 288.48, 321.92
     - 186.19, 213.56, 280.38
   * - ff_n40C_1v95_lv1v20
     - 1, 2, 4
     - 144.13, 146.52, 162.63
     - 415.11, 430.07, 464.64
     - 140.48, 142.73, 158.71
     - 111.69, 126.47, 161.67
   * - ss_150C_1v60
     - 1, 2, 4
     - 294.71, 299.12, 333.14
     - 410.66, 436.75, 499.49
     - 277.20, 281.33, 314.99
     - 179.87, 205.23, 267.36

At tt_025C_1v60_hv1v95 lpflow_lsbuf_lh_hl_isowell_tap_1, _2 and _4 gave 158.35, 168.70 and 190.23 ps (rise) and 302.08, 333.35 and 385.00 ps (fall) with ``VPWRIN`` at 1.2 V, and 151.17, 161.45 and 182.88 ps and 99.53, 130.99 and 182.62 ps at 2.1 V. At the three corners whose input rail is 1.2 V, the low end agreed with the written table's first point.

Footprints
~~~~~~~~~~

Every cell of the seven libraries and of their samples carries the kit's ``cell_footprint``, and each library says ``in_place_swap_mode : match_footprint`` (counted in the committed files: one footprint a cell). At tt_025C_1v80 the 19 cells carry ten names: the five isolation buffers share ``sky130_fd_sc_hd__isobufsrc``, lpflow_lsbuf_lh_isowell_4 and the three tap shifters from ``LOWLVPWR`` share ``sky130_fd_sc_hd__lsbuf_lh_isowell_tap`` as in the kit, the three from ``VPWRIN`` share ``sky130_fd_sc_hd__lsbuf_lh_hl_isowell_tap``, and every other cell has a name of its own. ``sta::find_equiv_cells`` of OpenROAD's OpenSTA on the committed tt_025C_1v80 library of commit 6a14c76, which had no footprints, put lpflow_inputiso0p_1 with the five isolation buffers, and on the kit's own library it did not. The project did not run a resizer on the written libraries: OpenROAD's ``report_equiv_cells`` stops with RSZ-0022 (no buffers found) on a library that holds no buffer, and the written libraries hold none.

Timed paths
~~~~~~~~~~~

``check_paths`` in ``make release`` timed the new paths below, OpenSTA against ngspice. The chain of the tap shifters at tt_025C_1v80 was added after that run, and ``flows/check_paths.tcl -D corner=tt_025C_1v80`` was then run on the release library with commit 8daaae3, as ``make release`` now runs it.

.. list-table::
   :header-rows: 1
   :widths: 34 22 11 11 11 11

   * - Path
     - Library
     - 40 ps, rise
     - 40 ps, fall
     - 500 ps, rise
     - 500 ps, fall
   * - shifters_hl: lpflow_lsbuf_lh_hl_isowell_tap_1, _2 and _4 in a chain
     - tt_025C_1v60_hv1v95
     - -5.81%
     - +2.05%
     - -5.76%
     - +1.23%
   * - shifters_tap: lpflow_lsbuf_lh_isowell_tap_1, lpflow_lsbuf_lh_hl_isowell_tap_2, lpflow_lsbuf_lh_isowell_tap_2, lpflow_lsbuf_lh_hl_isowell_tap_4 and lpflow_lsbuf_lh_isowell_tap_4 in a chain
     - tt_025C_1v80
     - -0.26%
     - +1.03%
     - -0.57%
     - +0.47%
   * - shifters_tap, the same chain
     - tt_025C_1v80_lv1v20
     - +16.70% (listed miss)
     - -1.35%
     - +13.07% (listed miss)
     - -1.16%
   * - shift_tap_1 to shift_tap_5: each tap shifter from its own 1.2 V rail into lpflow_clkbufkapwr_2, worst of the five
     - tt_025C_1v80_lv1v20
     - -1.11%
     - +0.36%
     - -0.53%
     - +0.22%

The chain at tt_025C_1v80_lv1v20 drives each later stage's A, whose tables hold a 1.2 V input, from the 1.8 V ``VPWR`` of the stage before. It misses the specification's 10% on the rising input and stays in ``check_paths`` as a listed miss with that reason (*Design review*, row 67). The same chain with every input on its own 1.8 V rail lies within 1.03%, and each tap shifter timed from its own rail within 1.11%. The worst point of the other paths of each library did not move: tt_025C_1v80 -1.88%, extracted +2.04%, ss_150C_1v60 -2.09%, ss_100C_1v60_lv1v20 +9.56% on the chain of lpflow_lsbuf_lh_hl_isowell_tap_1 and lpflow_lsbuf_lh_isowell_4 (row 47).

Kit corners
~~~~~~~~~~~

The kit-corner study of ``make release`` now covers the 19 cells. At the first grid point the kit's ss to tt delay ratio of the five new cells is 1.80 to 1.88 and the current models give 1.50 from schematic netlists (1.495 to 1.504) and 1.52 to 1.53 from extracted ones, and the ff to tt ratio is 0.65 to 0.68 in the kit against 0.75 to 0.78 and 0.74 to 0.77 (build/release/kit_corners.log). The new cells show the same shift as the others, so the reason for not rebuilding the kit's ss and ff libraries holds for them.

Two-core run
~~~~~~~~~~~~

``.ci/run`` on commit d129f8c ran in a fresh clone with ../shared beside it, an empty HOME and two cores (``taskset -c 0,1``, so ``JOBS`` was 2), with the other six cores idle. It passed in 23 min 3 s, of which ``make check`` took 1,384 s, so no lever of the architecture's Budgets was used. The 752 test cases passed. The samples did not change in cells, so the steps compare with the run on a4abea8 in *The lpflow family: isolation cells*; the machine ran faster than then, in the steps that did not change as well.

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - Step
     - a4abea8 (s)
     - d129f8c (s)
   * - tests
     - 216
     - 134
   * - release samples from an empty cache, with the extraction of every defined cell
     - 534
     - 285
   * - the project's checks on the samples
     - 422
     - 259
   * - latch setup and hold against the sweep
     - 41
     - 24
   * - mismatch lanes, report and sigma library
     - 68
     - 38
   * - per-process reference, 200 samples
     - 662
     - 436
   * - reproduction and sigma agreement
     - 18
     - 13
   * - sign-off of the tt_025C_1v80 sample, with the two seed faults
     - 257
     - 156
   * - sign-off of the tt_025C_1v80_lv1v20 sample, with its two faults
     - 46
     - 28
   * - the other four sample sign-offs
     - 18
     - 10
   * - ``make check`` in all
     - 2,282
     - 1,384

soloseed_sample said SIGNOFF OPEN on the rows of lpflow_bleeder_1 and lpflow_decapkapwr_3 alone, and every other sample configuration said SIGNOFF PASS, each [[rebuilt]] check holding the sample built in CI equal to liberty/sample/. The four faults were caught (faults 2 of 2 in soloseed_sample and in dualrail_sample). The worst grid-point offset of the six sample reports was 0.1042 of the bound (lpflow_lsbuf_lh_hl_isowell_tap_1 rise_transition at tt_025C_1v60_hv1v95), below the 0.11 that refinement assumes. The samples' kit medians were 15.13% (tt_025C_1v80) and 5.75% (extracted).

No release is cut on this commit, because ``signoff/pending`` holds 48 rows: the 15 cells of the family that the next issue adds in each of the three configurations that list them (45 rows), the two of them that the tt sample lists (2 rows), and ``plan:tt_100C_1v80``.

The lpflow family: clock cells, the bleeder and the decaps
----------------------------------------------------------

The last 15 cells of the family joined tt_025C_1v80, tt_025C_1v80_extracted and ss_150C_1v60, which now hold all 34: lpflow_clkbufkapwr_1, _4, _8 and _16 (as lpflow_clkbufkapwr_2), lpflow_clkinvkapwr_1, _2, _4, _8 and _16 (Y = !A, one negative-unate arc, on ``KAPWR`` and always on), the bleeder lpflow_bleeder_1 (one input, SHORT, and no output) and the decaps lpflow_decapkapwr_3, _4, _6, _8 and _12 (no signal pin). ``signoff/pending`` holds one row, ``plan:tt_100C_1v80``.

The figures of this section come from ``make release`` on commit d298a5d (``JOBS=8``, 25 min, from the cache of the first builds below; liberty/ was committed from it as 6dc1056), unless a paragraph names another run. The first build of each library ran its own flow beside the others before that run, on eight cores, and its session times are the sums of its log's ``ran in`` lines.

Libraries
~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 22 8 12 30 28

   * - Library
     - Cells
     - Netlists
     - Kit median (worst cell)
     - Sessions of the new cells (s), slowest cell
   * - tt_025C_1v80
     - 34
     - schematic
     - 14.71% against 25% (lpflow_isobufsrc_16, 38.47%)
     - 569 (the nine clock cells 547), lpflow_clkinvkapwr_16 (198)
   * - tt_025C_1v80_extracted
     - 34
     - extracted
     - 6.69% against 10% (lpflow_isobufsrc_16, 25.06%)
     - 622 (the nine clock cells 599), lpflow_clkinvkapwr_16 (243)
   * - ss_150C_1v60
     - 34
     - extracted
     - none, the kit ships no table above 100 C
     - 878, lpflow_clkinvkapwr_16 (257)

Each clock cell kept its kit grid at every corner or gained points in a second pass (lpflow_clkinvkapwr_16 ran 2,004 points at tt in pass 2), and none needed a third. The bleeder's session (9 points) and each decap's (1 point) took 3 to 4 s. The per-cell kit medians of the new cells (build/release/kit_medians.tsv), in %:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Cell
     - Schematic netlists
     - Extracted netlists
   * - lpflow_clkbufkapwr_1
     - 15.09
     - 9.61
   * - lpflow_clkbufkapwr_4
     - 13.64
     - 5.48
   * - lpflow_clkbufkapwr_8
     - 17.19
     - 5.16
   * - lpflow_clkbufkapwr_16
     - 23.59
     - 10.48
   * - lpflow_clkinvkapwr_1
     - 11.12
     - 9.29
   * - lpflow_clkinvkapwr_2
     - 7.69
     - 4.33
   * - lpflow_clkinvkapwr_4
     - 9.40
     - 3.40
   * - lpflow_clkinvkapwr_8
     - 13.88
     - 5.25
   * - lpflow_clkinvkapwr_16
     - 20.34
     - 12.63

The sign-off compares no figure of the bleeder and the decaps with the kit (``not compared, for want of a shipped table``): they have no timing arc. The medians of the whole libraries moved from 15.81% and 7.11% (daea692) to 14.71% and 6.69% because the clock cells joined them. The delay, transition and constraint tables and the pin capacitances of the 19 earlier cells did not change (116 tables and figures of the tt_025C_1v80 library compared with those of the release before, all equal); their energies moved in the last digits with the split leakage term below, and none of their leakage figures changed in any library (every ``leakage_power`` value compared with the release before).

The bleeder and the decaps
~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure of lpflow_bleeder_1
     - tt_025C_1v80
     - tt_025C_1v80_extracted
     - ss_150C_1v60
   * - ``leakage_power`` with SHORT high, ``VPWR`` (nW)
     - 94,627
     - 94,627
     - 25,926
   * - ``leakage_power`` with SHORT low, ``VPWR`` (nW)
     - 4.57e-5
     - 6.37e-6
     - 0.0589
   * - SHORT ``capacitance`` (fF)
     - 1.750
     - 2.452
     - 2.344

The bleed current with SHORT high is 52.6 uA at 1.8 V, 94.6 uW, against the 101.87 uW that the kit's tt_025C_1v80 library lists for the state (its ``leakage_power`` when SHORT), 7.1% below it. The extracted netlist holds the same current, because the extraction adds capacitance and no resistance. The kit lists SHORT at 2.186 fF, 25% above the schematic figure and 11% below the extracted one.

SHORT's energy on ``VPWR`` is negative on the rising edge at every transition (at tt from -0.0025 pJ at 10 ps to -0.067 pJ at 1.5 ns) and on the falling edge from 53 ps up. The leakage term takes the final state's 94.6 uW from the input's 50% crossing on, and the current of the five series NMOS is not symmetric about that crossing, so the window draws less than the split leakage. The kit's table follows another convention (positive on the rising edge), so it is not compared, as for every energy (*Leakage and internal energy*). With the split, SHORT's energy at the characterisation's window and at twice it agreed within 2% on both edges (``kit-window`` in tests/bleeder.test, run by every ``.ci/run``), where the energy without it moved by more than 50%; ``check_power`` held the same figures at its doubled window within 2% or 0.5 fJ at the three corners.

Every decap's leakage is 0 on both power pins at every corner: each source's current lay below the resolution of 1e-16 A. The kit lists 3.24 pW of ``cell_leakage_power`` for lpflow_decapkapwr_3, which the models do not give.

Sign-off
~~~~~~~~

``make release`` signed off every whole library on the files it had just built, and all six configurations said SIGNOFF PASS. The lock check passed in each.

.. list-table::
   :header-rows: 1
   :widths: 24 16 16 14 30

   * - Configuration
     - Liberty
     - Logic
     - Arcs
     - Reference
   * - soloseed
     - 100 of 100
     - 28 of 28
     - 493 of 493
     - 14.71%
   * - extracted
     - 100 of 100
     - 28 of 28
     - 493 of 493
     - 6.69%
   * - hot
     - 100 of 100
     - 28 of 28
     - 509 of 509
     - not applicable (no kit table at 150 C)
   * - dualrail
     - 25 of 25
     - 7 of 7
     - 91 of 91
     - not applicable (input rail at 1.2 V)
   * - highlow
     - 13 of 13
     - 3 of 3
     - 39 of 39
     - not applicable (no kit table)
   * - dualrail_corners
     - 50 of 50
     - 14 of 14
     - 182 of 182
     - not applicable (no kit table)

The sign-off read the bleeder and the decaps and compared their pins with their netlists, and said that it simulates neither their logic (``no output, so no logic to simulate``) nor their leakage nor SHORT's capacitance (``no Liberty arc to simulate``). Those figures rest on the project's checks below. ``check_offset`` on the six reports gave a worst grid-point offset of 0.1042 of the bound (lpflow_lsbuf_lh_hl_isowell_tap_1 rise_transition at tt_025C_1v60_hv1v95), below the 0.11 that refinement assumes; the worst among the new cells was 0.0555 (lpflow_clkbufkapwr_16 A to X delay at tt_025C_1v80).

Project checks
~~~~~~~~~~~~~~

``make release`` ran every project check on every whole library (build/release/CORNER.checks.log) and each passed.

- ``check_supply`` found the pg pins, related pins and power intent of all 34 cells equal to the kit's, SHORT's ``always_on`` among them. The bleeder's currents with every test rail at 1.8 V: 52.6 uA from ``VPWR`` with SHORT high and 1.84 pA with it low at tt (1.83 pA extracted), 23.6 uA and 38.9 pA at ss_150C_1v60; no other power pin carried more than 1 uA. The decaps drew nothing above 1 uA from any pin (their ``KAPWR`` currents were 0, 8.7e-19 A or 1.7e-18 A in magnitude, and ``VPWR`` 0).
- ``check_capacitance`` held the 40 inputs of each library of 34 cells within 5%, SHORT among them (at tt 1.8423 and 1.6583 fF written, 1.8450 and 1.6603 fF simulated, +0.15% and +0.12%), and said of each decap that it has nothing to judge. SHORT's falling edge leaves 1.36% of its charge to flow at tt_025C_1v80 and 1.30% at ss_150C_1v60, past the check's 1%, and stands there as a listed miss (*Design review*, row 68); at tt_025C_1v80_extracted it left 0.96% and passed.
- ``check_power`` agreed with its second simulation in 323 figures at tt_025C_1v80, 317 at tt_025C_1v80_extracted and 333 at ss_150C_1v60, the bleeder's state with SHORT high among them (94,627 nW written and simulated at tt), and OpenSTA's ``report_power`` of all 34 instances lay within 1% of the hand sums. The leakage rows now solve each state as an operating point in the check's own deck (row 69).
- ``check_mapping`` counted every written cell, the bleeder and the decaps with their areas among them.
- ``check_refined``, ``check_ranges``, ``check_temperature`` and the latch's sweep passed as before.

Clock path
~~~~~~~~~~

``check_paths`` timed the clock path (``sta/path_clock.v``) in each library that holds the clock cells, OpenSTA against ngspice, in %:

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Library
     - 40 ps, input rise
     - 40 ps, input fall
     - 500 ps, input rise
     - 500 ps, input fall
   * - tt_025C_1v80
     - -0.28
     - +0.27
     - -0.55
     - -0.04
   * - tt_025C_1v80_extracted
     - +0.87
     - +0.83
     - +0.48
     - +0.37
   * - ss_150C_1v60
     - +0.42
     - +0.24
     - +0.02
     - -0.22

Every stage's load lies inside its kit's largest load and inside its written tables. At tt_025C_1v80 ``KAPWR`` and ``VPWR`` are both at 1.8 V in the path's deck, so the path itself cannot tell the two rails apart; ``check_supply`` does, with every power pin at a voltage of its own.

Power of the mapping design
~~~~~~~~~~~~~~~~~~~~~~~~~~~

OpenSTA's ``report_power`` of the mapping design with the tt_025C_1v80 library (build/release/power_report.log) now holds the bleeder with SHORT on the glue's xor, high half of the time. Its bleed current then dominates the leakage: 39.7 uW of the design's 94.0 uW, listed under ``Clock`` because the xor also drives the clock cells' inputs.

Kit corners
~~~~~~~~~~~

The kit-corner study now covers the 28 cells with arcs. At the first grid point the nine new clock cells' ss to tt delay ratio is 1.48 to 1.87 in the kit's tables against 1.29 to 1.62 from schematic netlists and 1.36 to 1.65 from extracted ones, and their ff to tt ratio is 0.66 to 0.78 against 0.70 to 0.87 and 0.69 to 0.85 (build/release/kit_corners.log). The shift has the sign it has for the other cells, so the reason for not rebuilding the kit's ss and ff libraries holds for them.

Two-core run
~~~~~~~~~~~~

``.ci/run`` on commit 6dc1056 (the release's liberty/) ran in a fresh clone with ../shared beside it, an empty HOME and two cores (``taskset -c 0,1``, so ``JOBS`` was 2), with the other six cores mostly idle. It passed in 30 min 5 s, of which ``make check`` took 1,805 s, within the architecture's 50 minutes, so no lever of its Budgets was used. The 805 test cases passed. The tt sample gained the bleeder and lpflow_decapkapwr_3.

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - Step
     - d129f8c (s)
     - 6dc1056 (s)
   * - tests
     - 134
     - 199
   * - release samples from an empty cache, with the extraction of every defined cell
     - 285
     - 358
   * - the project's checks on the samples
     - 259
     - 346
   * - latch setup and hold against the sweep
     - 24
     - 26
   * - mismatch lanes, report and sigma library
     - 38
     - 43
   * - per-process reference, 200 samples
     - 436
     - 561
   * - reproduction and sigma agreement
     - 13
     - 18
   * - sign-off of the tt_025C_1v80 sample, with the two seed faults
     - 156
     - 192
   * - sign-off of the tt_025C_1v80_lv1v20 sample, with its two faults
     - 28
     - 46
   * - the other four sample sign-offs
     - 10
     - 16
   * - ``make check`` in all
     - 1,384
     - 1,805

The steps that did not change in content (the reference, the lanes, the proofs) also took 13% to 38% longer than on d129f8c, so part of the growth is the machine's pace; the tests grew by 53 cases, and the extraction of the 15 new cells and the seven-cell tt sample add to the samples and their checks. Every sample configuration said SIGNOFF PASS, each [[rebuilt]] check holding the sample built in CI equal to liberty/sample/, and the four faults were caught (faults 2 of 2 in soloseed_sample and in dualrail_sample). The worst grid-point offset of the six sample reports was 0.1042 of the bound, below the 0.11 that refinement assumes. The samples' kit medians were 15.13% (tt_025C_1v80) and 5.75% (extracted).

Gate-driven level shifters
--------------------------

``check_driven_paths`` timed each level shifter of the committed tt_025C_1v80_lv1v20 and ff_n40C_1v95_lv1v20 libraries driven from a kit inv_1 on its 1.2 V input rail, from a 10 ps edge at the port with no wire, into one and into four kit inv_2 on ``VPWR``. The figures come from ``flows/check_paths.tcl -D corner=CORNER -D library=liberty/soloseed_lpflow__CORNER.lib`` on commit 6d2c1a7, the step that ``make release`` runs on each of these libraries. ``make release`` itself was not run, because no library changed. Each error is that of the whole path: the inverter's delay from ngspice plus OpenSTA's arrival through the level shifter at the slew and load measured at its pins, against ngspice of the whole path.

.. list-table::
   :header-rows: 1
   :widths: 34 22 11 11 11 11

   * - Level shifter
     - Library
     - rise, one inv_2
     - rise, four
     - fall, one
     - fall, four
   * - lpflow_lsbuf_lh_isowell_4
     - tt_025C_1v80_lv1v20
     - -10.70%
     - -9.96%
     - -1.38%
     - -0.52%
   * - lpflow_lsbuf_lh_isowell_tap_1 and lpflow_lsbuf_lh_hl_isowell_tap_1
     - tt_025C_1v80_lv1v20
     - -7.67%
     - -9.02%
     - -1.22%
     - +0.70%
   * - lpflow_lsbuf_lh_isowell_tap_2 and lpflow_lsbuf_lh_hl_isowell_tap_2
     - tt_025C_1v80_lv1v20
     - -7.87%
     - -7.31%
     - -1.34%
     - -0.46%
   * - lpflow_lsbuf_lh_isowell_tap_4 and lpflow_lsbuf_lh_hl_isowell_tap_4
     - tt_025C_1v80_lv1v20
     - -7.94%
     - -7.32%
     - -1.40%
     - -0.63%
   * - lpflow_lsbuf_lh_isowell_4
     - ff_n40C_1v95_lv1v20
     - -8.77%
     - -8.60%
     - -1.31%
     - -0.87%
   * - lpflow_lsbuf_lh_isowell_tap_1 and lpflow_lsbuf_lh_hl_isowell_tap_1
     - ff_n40C_1v95_lv1v20
     - -8.95%
     - -10.99%
     - -1.14%
     - -0.15%
   * - lpflow_lsbuf_lh_isowell_tap_2 and lpflow_lsbuf_lh_hl_isowell_tap_2
     - ff_n40C_1v95_lv1v20
     - -8.92%
     - -9.30%
     - -1.26%
     - -0.70%
   * - lpflow_lsbuf_lh_isowell_tap_4 and lpflow_lsbuf_lh_hl_isowell_tap_4
     - ff_n40C_1v95_lv1v20
     - -8.78%
     - -8.60%
     - -1.30%
     - -0.87%

The tap shifters from ``LOWLVPWR`` and from ``VPWRIN`` of one drive gave the same figures to every printed digit at both corners. Every edge lies within the 12% of its class, and the rising input misses the specification's 10% on three of the 56 edges (lpflow_lsbuf_lh_isowell_4 into one inv_2 at tt_025C_1v80_lv1v20, and both tap shifters of drive 1 into four at ff_n40C_1v95_lv1v20). The slew at A was 189 to 205 ps rising and 39 ps falling at tt_025C_1v80_lv1v20, and 280 to 281 ps rising and 35 ps falling at ff_n40C_1v95_lv1v20, and the inv_2 loads came to 4.10 fF each at tt_025C_1v80_lv1v20 and 4.19 fF at ff_n40C_1v95_lv1v20. OpenSTA and the lookup done here agreed on every edge. The other paths of both runs kept their figures: worst -1.11% at tt_025C_1v80_lv1v20, with the tap chain's listed misses at +16.70% and +13.07%, and -0.26% at ff_n40C_1v95_lv1v20.

Two-core run
~~~~~~~~~~~~

``.ci/run`` on commit a523d7e ran in a fresh clone with ../shared beside it, an empty HOME and two cores (``taskset -c 0,1``, so ``JOBS`` was 2), with the other six cores idle. It passed, and ``make check`` took 3,158 s, past the architecture's 50 minutes. The steps whose content did not change ran 1.3 to 2.0 times as long as on 6dc1056, so most of the growth is the machine's pace. The rows of ``check_driven_paths`` took about 24 s of the tt_025C_1v80_lv1v20 sample's checks, timed alone on two cores, and the ff_n40C_1v95_lv1v20 sample has half as many. The Budgets' first lever is used: both faults of dualrail_sample build lpflow_lsbuf_lh_isowell_4 alone, the cell their items name, and that sign-off took 62 s where it took 82 s in the same run on commit a1e9ecc, before the lever. The seed faults of soloseed_sample already run the lanes of lpflow_lsbuf_lh_hl_isowell_tap_1 alone. The second lever, a shorter sample, needs a change to a locked cell list and was not taken.

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - Step
     - 6dc1056 (s)
     - a523d7e (s)
   * - tests
     - 199
     - 449
   * - release samples from an empty cache, with the extraction of every defined cell
     - 358
     - 702
   * - the project's checks on the samples
     - 346
     - 659
   * - latch setup and hold against the sweep
     - 26
     - 50
   * - mismatch lanes, report and sigma library
     - 43
     - 82
   * - per-process reference, 200 samples
     - 561
     - 803
   * - reproduction and sigma agreement
     - 18
     - 23
   * - sign-off of the tt_025C_1v80 sample, with the two seed faults
     - 192
     - 305
   * - sign-off of the tt_025C_1v80_lv1v20 sample, with its two faults
     - 46
     - 62
   * - the other four sample sign-offs
     - 16
     - 23
   * - ``make check`` in all
     - 1,805
     - 3,158

The 818 test cases passed, every sample configuration said SIGNOFF PASS with each [[rebuilt]] check holding its sample equal to liberty/sample/, and the four faults were caught. The driven rows of the samples were within 12% (worst -10.70% at tt_025C_1v80_lv1v20 and -8.77% at ff_n40C_1v95_lv1v20, both lpflow_lsbuf_lh_isowell_4 into one inv_2), the worst grid-point offset was 0.1042 of the bound, and the samples' kit medians were 15.13% (tt_025C_1v80) and 5.75% (extracted).
