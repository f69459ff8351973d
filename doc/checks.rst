Project checks
==============

The sign-off re-simulates each written table at a grid point and at a point between grid points, compares the median error with the kit's tables, and compares capacitance, leakage and energy only roughly, with the power pins summed. What a library user relies on beyond that is checked by the project itself: the supply data, whole timed paths, the SDF that OpenSTA writes from the library, synthesis with the written cells, and a second simulation of the figures that the sign-off does not re-simulate exactly. Every library is a release library, and CI builds each only as its fixed sample. ``make check`` runs the checks below on every sample after the build and before the sign-off, with the latch's sweep and the mismatch proofs on the tt_025C_1v80 sample, and a failing check fails the build. To keep CI within its time, ``check_power`` is left out of the samples of ss_100C_1v60_lv1v20, ff_n40C_1v95_lv1v20 and ss_150C_1v60, and ``check_ranges`` is left out of the ss_150C_1v60 sample, which holds no level shifter. ``make release`` runs every check but the mismatch proofs on each whole library, with the latch's sweep on the three libraries that hold the latch (tt_025C_1v80, tt_025C_1v80_extracted and ss_150C_1v60), and signs the libraries off before it copies them to liberty/.

.. list-table::
   :header-rows: 1
   :widths: 24 26 50

   * - Check
     - Flow
     - Bound
   * - Supply data
     - flows/check_supply.tcl
     - every supply attribute as the kit's, ``always_on`` of the cell and of each pin among them, and every output level within 0.05 V of the rail its related pin names; on a cell without outputs, more than 1 uA through the related power and ground pins of each high input and no more than 1 uA elsewhere
   * - Level-shifter input range
     - flows/check_ranges.tcl
     - both output edges between the rails within 10% of the swing at each end of the range, and the table's delays within 0.1 ps at the corner's own rail
   * - Latch setup and hold
     - flows/check_constraints.tcl
     - the bisected value within two sweep steps of the swept edge, each step no larger than the bisection's resolution
   * - Written grid values
     - flows/check_refined.tcl
     - the larger of 5% and 2 ps, from the sign-off's limits file
   * - Pin capacitance
     - flows/check_capacitance.tcl
     - 5% of the written value, each edge
   * - Timed paths
     - flows/check_paths.tcl
     - 10% of the ngspice path delay, each point
   * - Gate-driven level shifters
     - flows/check_paths.tcl
     - 12% of the ngspice path delay, each edge, the one wider bound of this class of arcs (section Gate-driven level shifters)
   * - Table lookup
     - flows/check_paths.tcl
     - 0.1% between OpenSTA and the lookup done here
   * - SDF
     - flows/check_paths.tcl
     - no warning, every arc annotated, arrivals within 0.01 ps of OpenSTA's own
   * - Mapping
     - flows/check_mapping.tcl
     - every written cell counted with its area within 0.001, one latch mapped
   * - Leakage and internal energy
     - flows/check_power.tcl
     - each power pin's energy and leakage against a second simulation, the load's share of the output rail against a hand value, and OpenSTA's report_power against a sum by hand, each within the bound of section Leakage and internal energy
   * - Temperature flag
     - flows/check_temperature.tcl
     - past -40 to 125 C the note in the library's comment, above its library group and in doc/results.rst; inside, none
   * - Reproduction and nominal sample
     - flows/proof.tcl
     - every figure of a rerun seed, and of sample 0 against the library, within 0.1 ps
   * - Sigma agreement
     - flows/reference.tcl, flows/proof.tcl
     - lane against reference sigma within the figure of each class (flows/mismatch.tcl)

Timed paths
-----------

A timed path is a chain of written cells described once, as a flat Verilog netlist in ``sta/``. The flow of the corner (``flows/paths/CORNER.tcl``) names the driven input port, the output port at the end, the load on that port, the input slews and the level of every other input. The load at the end is made of real receivers, which are written cells in the same netlist, and of the ``-load`` capacitance, which stands for the wire.

.. list-table::
   :header-rows: 1
   :widths: 14 46 14 26

   * - Path
     - Stages
     - Receivers
     - Slews, load
   * - short
     - lpflow_clkbufkapwr_2, lpflow_inputiso1p_1 (A to X)
     - two
     - 0.04 and 0.5 ns, 5 fF
   * - long
     - clkbufkapwr_2, inputiso1p_1 (A to X), inputiso1p_1 (SLEEP to X), clkbufkapwr_2, inputiso1p_1 (A to X), clkbufkapwr_2, with three side loads on inner nets
     - four
     - 0.04 and 0.5 ns, 5 fF
   * - latch
     - lpflow_isobufsrc_8 (A to X), lpflow_inputisolatch_1 (D to Q, transparent), clkbufkapwr_2, or in the tt_025C_1v80 sample lpflow_inputiso1p_1 (A to X) in the first stage and as a receiver
     - two
     - 0.04 and 0.5 ns, 5 fF
   * - shift_lh (tt_025C_1v80_lv1v20)
     - lpflow_lsbuf_lh_isowell_4 from the 1.2 V input, inputiso1p_1 (A to X)
     - two
     - 0.04 and 0.5 ns, 5 fF
   * - shift_hl_lh (tt_025C_1v80_lv1v20)
     - lpflow_lsbuf_lh_hl_isowell_tap_1 from the 1.2 V input, clkbufkapwr_2
     - one
     - 0.04 and 0.5 ns, 5 fF
   * - shifters (tt_025C_1v80_extracted, ss_100C_1v60_lv1v20, ss_150C_1v60)
     - lpflow_lsbuf_lh_hl_isowell_tap_1, lpflow_lsbuf_lh_isowell_4
     - one
     - 0.04 and 0.5 ns, 5 fF
   * - lsbuf (ss_100C_1v60_lv1v20, ff_n40C_1v95_lv1v20)
     - lpflow_lsbuf_lh_isowell_4 from the 1.2 V input
     - none
     - 0.04 and 0.5 ns, 5 fF
   * - shift_hl (tt_025C_1v60_hv1v95)
     - lpflow_lsbuf_lh_hl_isowell_tap_1 from the 1.95 V input
     - none
     - 0.04 and 0.5 ns, 5 fF
   * - isolation
     - lpflow_inputiso0n_1 (A to X), lpflow_isobufsrckapwr_16 (A to X), lpflow_inputiso1n_1 (SLEEP_B to X), lpflow_inputiso0p_1 (A to X), lpflow_isobufsrc_4 (A to X), with two side loads on the output of lpflow_isobufsrckapwr_16
     - two
     - 0.04 and 0.5 ns, 5 fF
   * - iso (ss_150C_1v60 sample)
     - lpflow_inputiso1p_1, lpflow_inputiso1p_1 (A to X)
     - one
     - 0.04 and 0.5 ns, 5 fF

The paths of the dual-rail corner start in the 1.2 V domain of the level shifter's input rail. The 1.8 V cells behind the level shifter are taken from the tt_025C_1v80 sample, whose rails they share at this corner, by ``check_paths -with``, and are simulated at the dual-rail corner's rails.

The libraries at ss_100C_1v60_lv1v20, ff_n40C_1v95_lv1v20 and tt_025C_1v60_hv1v95 hold level shifters alone, and no written cell has an input on their output rail, so their paths end in the ``-load`` capacitance. The shifters path at ss_100C_1v60_lv1v20 drives the second level shifter's 1.2 V input from the first one's 1.6 V output, beyond the input swing that its tables describe, and is timed there on the whole library. It is not timed at ff_n40C_1v95_lv1v20, where the same overdrive from 1.95 V puts OpenSTA 16.3% above ngspice (*Design review*, row 47). The samples of both corners hold lpflow_lsbuf_lh_isowell_4 alone and are timed on the lsbuf path.

The short, long and latch paths are timed on the tt_025C_1v80 library and on its sample. The isolation path, the chain of the tap level shifters and the clock path run through cells that no sample holds, so they are timed on the whole library alone, which ``make release`` builds, and CI never times them. The clock path (``sta/path_clock.v``) is a tree of the clock buffers and inverters on ``KAPWR``: six stages of mixed drives (lpflow_clkbufkapwr_1, lpflow_clkinvkapwr_4, lpflow_clkbufkapwr_8, lpflow_clkinvkapwr_16, lpflow_clkbufkapwr_2 and lpflow_clkinvkapwr_2), each net with one to four side loads of other drives, and three receivers at the end. The whole tt_025C_1v80_extracted library is timed on these paths and on the shifters path, and its sample, which holds the level shifters alone, on the shifters path. The whole ss_150C_1v60 library is timed on the paths of the extracted tt library, every rail at 1.6 V. Its sample holds lpflow_inputiso1p_1 alone and is timed on the iso path.

The port ``sleep`` is held low in the short, long, latch, isolation and iso paths. In the latch path ``sleep_b`` holds the latch open, and OpenSTA times it through the latch as ``define_path -transparent`` describes (*Command reference*). It drives SLEEP of every lpflow_inputiso1p_1 that passes A, and A of the third stage of the long path, which passes its SLEEP input, so both arcs of the cell are timed. One side load of the long path also takes an inner net on its SLEEP pin. In the isolation path ``sleep_b`` is held high as well, so every gate passes its data. The third stage, lpflow_inputiso1n_1, has its data held at 0 by ``sleep`` and passes the path on its enable, so its negative-unate enable arc is timed, and the second stage, lpflow_isobufsrckapwr_16, drives the rest of the path from ``KAPWR``.

OpenSTA runs ``sta/path.tcl`` on the written library and the netlist. It sets the load on the end port with ``set_load`` and the input transition with ``set_input_transition``, holds the other inputs with ``set_case_analysis``, and reports the arrival at the end port for each input edge with ``find_timing_paths``. The arcs from a held input are also disabled with ``set_disable_timing``. OpenSTA takes the worst slew at an output over all of its arcs, including the arc from a held pin, whose slew is zero and whose table is then extrapolated below its first index. In the long path this raised the slew at the output of lpflow_inputiso1p_1 from 19.08 ps to 19.36 ps, which is a property of the timer and not of the library.

The same chain is simulated in one ngspice session from ``decks/path.sp``, with one point from ``decks/path_point.sp`` for each slew and input edge. Every instance is the cell's transistor netlist from the kit, and every ``pg_pin`` of every instance gets a source of its own at the voltage of its cell's rail map. The driven port ramps between the ends of the swing of the pins it reaches, which must agree, with the ramp of a characterisation point, and a held port sits at the rail its level selects. The end port carries a capacitor of ``-load``. Each point starts from its own DC operating point. The delay is measured from the input crossing at the input threshold of its swing to the output crossing at the output threshold of the swing of the pin that drives the end port, and the output edge is the one OpenSTA reports. The window is 1 ns plus four times the ramp plus four times the arrival that OpenSTA expects. The output must have settled at the starting and final rails, within 10% of its swing, at both ends of the window.

A path passes when OpenSTA's arrival lies within 10% of the ngspice delay at every slew and edge. The worst error is the largest by size.

Table lookup
------------

For every path the arrival is also computed here from the written tables, independently of OpenSTA. The chain of combinational arcs from the driven port to the end port is traced through the netlist. For each stage, the output edge follows the arc's ``timing_sense``, the load is the sum of ``rise_capacitance`` or ``fall_capacitance`` of the input pins on the output net for that edge, plus ``-load`` at the end, and the delay and the output transition are interpolated bilinearly in the written tables. The output transition is the next stage's input transition. A point outside a table's index fails rather than being extrapolated. OpenSTA's arrival must agree within 0.1% and with the same output edge, which a factor of 2 on one stage or a swapped edge would break.

SDF
---

OpenSTA writes one SDF file for each path and slew (``write_sdf -digits 6 -no_timestamp``). Each file is then read back alone into a fresh OpenSTA with the same library, netlist, load and case values by ``sta/sdf.tcl``. The OpenSTA log of both runs must hold no ``Warning`` or ``Error`` line, ``report_annotated_delay`` must show every cell arc and net arc annotated, and the arrivals timed from the SDF delays must lie within 0.01 ps of the arrivals timed from the library.

Gate-driven level shifters
--------------------------

A level shifter's tables are made with a straight ramp on A, while in a design A is driven by a gate on the input rail. ``define_driven_path`` describes such a path in the flow of the corner: a kit gate on the level shifter's input rail takes a ramp at the port and drives A with no wire, and X drives one or more kit receivers on the output rail. At tt_025C_1v80_lv1v20 and ff_n40C_1v95_lv1v20 each level shifter of the library, or of the sample in CI, is driven from a kit inv_1 whose port has a 10 ps edge, into one and into four kit inv_2.

ngspice simulates the whole path from ``decks/driven_path.sp`` with one point of ``decks/driven_point.sp`` for each edge at A, each from its own operating point. The gates are the kit's transistor netlists, and the level shifter's netlist is the library's own. A point measures the gate's delay from the port to A, the delay from the port to X, the slew at A between the slew thresholds on the input rail, and the charge that the receivers draw through a zero-volt source, which over the output swing is their load. The window is 2 ns plus the port's ramp plus four times the slowest entry of the cell's delay tables. X must have settled within 10% of its swing at both ends of the window and A within 10% at its final rail, and the receivers must draw charge on a rising X and return it on a falling one.

OpenSTA then times the level shifter alone, with ``sta/path.tcl`` on a netlist of the one cell, at the measured slew and load, and the table is also looked up here within 0.1% of OpenSTA, as in section Table lookup. The timed path is the gate's delay from ngspice plus OpenSTA's arrival, so the gate is the same on both sides and the comparison falls on the level shifter's tables alone.

The level shifter's input pull-down must overcome the cross-coupled PMOS on the output rail, so the cell switches high in its input swing. There a gate on a 1.2 V rail has a long tail that the 20 to 80% slew does not carry (a kit inv_1 driving lpflow_lsbuf_lh_isowell_4 at tt_025C_1v80_lv1v20 takes 196 ps from 80 to 95% of the swing at a slew of 189 ps, where a ramp of that slew takes 47 ps, in a throwaway deck of this construction), and a path in which such a gate drives a level shifter is timed early on a rising A. The tables keep the ramp, because an input edge with the gate's tail would make the chains of level shifters, already timed late (section Timed paths), later still (*Design review*, row 71). This class of arcs, the data arc of a level shifter from an input rail below its output rail, is held instead to the bound in the table above, the one wider bound of the specification for it. ``define_driven_path`` refuses a level shifter outside the class. The worst path of the class found with the kit's inv_1, buf_1, nand2_1 and nor2_1 on the 1.2 V rail, with and without 2 fF of wire, into one and four inv_2, at the three corners with a 1.2 V input rail, was 11.02% early (throwaway decks of this construction, not part of the project).

Level-shifter input range
-------------------------

``check_ranges`` sets the level shifter's input rail to each end of its declared ``input_voltage_range`` in turn, keeps every other rail at the corner's value, and simulates the arc from the data pin at its first grid point with the characterisation deck. The output must leave one rail and reach the other within 10% of its swing, in the direction of the arc's sense, on both edges, and each delay must be above zero. The delays at each end are printed and written to ``build/ranges/CORNER/ranges.tsv``. At the dual-rail corner the low end of the range is the corner's own input rail, and the delays there are compared with the written table at its first grid point, which the same deck wrote. A swapped rise and fall or a wrong input rail shows there as a difference.

Latch setup and hold
--------------------

``check_constraints`` simulates the written setup and hold of lpflow_inputisolatch_1 again at the first grid point (both slews 10 ps), for both data edges, with ``sweep_edge``. The sweep's decks and reduction are written apart from the bisection's and share only the definitions of *Characterisation method*, section Constraints. It steps the offset from the written value in steps of the bisection's resolution there, at least 2 ps each way, and finds the least offset from which every larger one passes. The two must agree within two steps. The pulse width has no such sweep, and the sign-off's rough check is the only second simulation of it.

Written grid values
-------------------

One grid point of every written combinational and ``rising_edge`` arc is simulated again with the path deck, as a path of one cell whose output carries the index load. The point is taken at index values that refinement added to the kit's index where there are any, because the sign-off's grid point may miss them. The written ``cell_rise``, ``cell_fall``, ``rise_transition`` and ``fall_transition`` there must lie within the sign-off's bound of the new values. The path deck and its reduction are written apart from the characterisation deck, so a fault in either shows as a difference.

A combinational arc has one point of ``decks/path_point.sp`` for each input edge, and the cell's other inputs are held at the arc's ``-when`` states.

The ``rising_edge`` arc of lpflow_inputisolatch_1 has one point of ``decks/path_clock_point.sp`` for each output edge, on the same circuit, supplies and thresholds. The data pin is driven by a PWL source of its own (``vport_data``) instead of a held level. Each point starts from its own operating point with the enable high and the data at the value to be stored. The latch is closed at 50 ps, the data moves to the other value 1 ns after the enable has fallen, and the latch opens 1 ns after the data has settled. Every edge of the enable and the data has the point's slew. The first point stores 0 and opens on a 1, so the output rises, and the second stores 1 and opens on a 0, so it falls. The delay runs from the opening enable to the output, and the window after the opening is sized as for a path point, with the written delay in place of OpenSTA's arrival. The output must still hold the stored value when the latch opens, so a latch that never closed or an output edge taken the wrong way round fails the settling check. The gap is twice the characterisation deck's 0.5 ns, so a delay that still depended on it would show as a difference.

For pin capacitance, an input whose first arc is a clock edge is simulated with the latch data held high, as in the clock arc's edge ``a``.

Pin capacitance
---------------

``check_capacitance`` simulates every written input pin a second time, from ``decks/pin_cap.sp`` and ``decks/pin_cap_point.sp``, with one deck per cell and one point per input. The pin is driven by a source ``vdrive_PIN`` through a resistor ``rdrive_PIN`` instead of the ideal source of the characterisation, and the charge is read from the resistor's current. The source makes the same straight ramp as an arc point at the first slew of the pin's first written arc, and the arc's output carries the arc's first load. The resistor is 0.02 times the shorter of the rise and fall ramps divided by the larger written capacitance, so the driver's time constant is 2% of the ramp and the pin follows the ramp while the output switches. The other inputs sit behind 1 mΩ at the levels of their ``-when`` states. Edge ``a`` rises and edge ``b`` falls, each from its own DC operating point. The input of a cell without outputs (the bleeder's SHORT) starts no arc, and is driven at the first transition of the kit's energy table of the pin with no load, from ``decks/pin_cap_point_bare.sp``. A cell without inputs (a decap) has nothing to judge and is printed so. The bleeder's falling SHORT is listed as unsettled at tt_025C_1v80 and ss_150C_1v60, where it leaves 1.36% and 1.30% of its charge to flow (``-listed_unsettled`` in flows/check_capacitance.tcl): its residual is printed and does not fail the check, its figures are still compared, and a listed edge that settles fails (*Design review*, row 68).

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Quantity
     - Setting
   * - Transient options
     - ``method=gear reltol=1e-4 trtol=0.15 chgtol=1e-18``
   * - Edge start
     - 50 ps
   * - Settling time
     - 1 ns plus 3 times the ramp plus 6 times ``-drive_kohm`` times the load plus 10 driver time constants
   * - Maximum time step
     - the smaller of the window end divided by 100 and the ramp divided by 20
   * - Charge
     - the integral of the voltage across ``rdrive_PIN`` divided by its resistance, from the edge start to the window end
   * - Settling check
     - the pin within 1% of its swing from its rail at the edge start and at the window end, and the current at the window end times the window below 1% of the charge

The rising charge divided by the pin's own swing is compared with ``rise_capacitance``, the falling charge with ``fall_capacitance``, and their mean with ``capacitance``. A figure written twice too large, or rise and fall written the wrong way round where they differ by more than the bound, therefore fails. The written rise and fall values of the cells built so far differ by less than 0.4%, so a swap between them cannot show on these cells, and only the tests with planted numbers exercise that case. Changing the driver's share of the ramp from 0.5% to 50% moved every result by less than 0.02 percentage points, because the charge between settled states does not depend on the resistor.

Mapping
-------

``check_mapping`` generates a design that instantiates every cell of the written library by name and holds the fixed glue of ``synth/glue.v``, which is an xor and one inferred level-sensitive latch. Yosys runs ``synth/mapping.ys`` on it. The written libraries hold no inverter, so ``abc -liberty`` cannot map with them alone, and the glue is mapped with the kit's library with every lpflow cell marked ``dont_use``. The latch is mapped by ``dfflibmap`` with the written library when it holds a latch cell, which the tt_025C_1v80 library does (lpflow_inputisolatch_1). The dual-rail library holds only the level shifters, so its latch is mapped with the kit's library (to sky130_fd_sc_hd__dlxtp_1), and the run says so in a line of its own. ``stat -liberty`` on the written library must count every written cell with its written area, no internal cell may be left and no kit lpflow cell may be used.

Temperature flag
----------------

``check_temperature`` reads a written library's ``default_operating_conditions`` and ``nom_temperature``. When the temperature lies below -40 C or above 125 C, the library's ``comment`` attribute and one comment above its library group must each be the sentence that ``set_corner`` prints, naming the corner, its temperature and the models' range, and a line of doc/results.rst must name the corner as extrapolated. When it lies inside, neither the comment attribute nor a comment above the library group may say extrapolated. It runs on every sample in CI, and ``make release`` runs it on every whole library. The tests take the range's ends (-40 C and 125 C, not flagged) and a value just past each (-40.01 C and 125.01 C, flagged), a flagged library that lacks its comment attribute or its header comment, results that do not list the corner, an unflagged library whose header says extrapolated, and a missing or garbled temperature.

Leakage and internal energy
---------------------------

``check_power`` simulates the written leakage and energy of every cell of a library a second time, power pin by power pin, and then compares OpenSTA's ``report_power`` with a sum by hand from the written groups. Each cell has one ngspice session in ``build/power/CORNER/CELL``, built on ``decks/cell.sp`` with points from ``decks/power_point.sp`` and ``decks/leakage_state.sp``. The cells must be defined in the flow, because their arcs, input states and leakage states are those of *Characterisation method*, section Leakage and internal energy.

.. list-table::
   :header-rows: 1
   :widths: 20 28 32 20

   * - Figure
     - Where
     - Compared with
     - Bound
   * - ``rise_power`` and ``fall_power`` of each power pin
     - The middle grid point of every arc's written tables (the value at position N/2 of each index, counted from 0), and the cell's first input state at the middle of its input transitions
     - The same edges simulated with every window twice as long from its start (``SOLOSEED_ENERGY``)
     - the larger of 2% and 0.5 fJ
   * - ``leakage_power`` of each power pin
     - The state with the smallest written power-pin value among the states that need no stored value, and the state with the largest, where that is another (on the bleeder, SHORT high, whose bleed current is the cell's function)
     - The current of every source at the state's operating point, solved again in the check's own deck at the leakage points' ``gmin`` and a current tolerance of 1e-16 A, times the source's voltage (``SOLOSEED_STATE``)
     - the larger of 10% and 0.0005 pW
   * - Raw energy of the output's power pin on the output's rising edge, as a step between two loads
     - The first input transition and the two largest loads of every arc
     - (C2 - C1) times the output's swing times the pin's voltage
     - 5% of that step
   * - Growth of the written ``rise_power`` between the same two loads, each power pin
     - As above
     - zero
     - 10% of the step above
   * - Internal, leakage and total power of each instance in ``report_power``
     - One instance of every cell
     - The sum by hand described below
     - 1%

The second simulation has decks of its own, and the longer windows take in any charge that a slow tail still draws after the characterisation's window end. It reduces the charges with the characterisation's energy formula and source list, so the energy rows test the decks, the windows, the table positions and the writer. The slope rows test the formula itself. The raw step is computed without the load share and must match the hand value of the extra load charge, and the written tables, from which the load share has been taken, must hardly grow between the same loads. A load share taken twice or not at all, and a source counted under the wrong power pin, show there, while energy written under the wrong pin shows in the energy rows. The leakage states are the one with the smallest written value, because a fault that scales the leakage is hardest to tell from the floor there, and the one with the largest, because a factor of two in the bleeder's bleed current would pass a check of its smallest state alone. The floor lies below half of every written value above 1 fW, so a halved current fails there; the decaps' currents, under the resolution of 1e-16 A and written as 0, and the n-well pins of the clock inverters with A low, read at 0.17 to 0.75 fW within a factor of 2 of that resolution, lie below it (*Design review*, row 70). The state is an operating point solved to 1e-16 A, not ngspice's 1 pA. It was a 100 ns transient that held the state, and the transient's mean current strays at the fA level with its length and steps, where the operating point does not (row 69).

The energy of an edge takes the leakage of its starting state up to the input's 50% crossing and of its final state after it, from the written library's ``leakage_power`` groups (*Characterisation method*, section Leakage and internal energy). A wrong leakage there moves the longer window's energy further than the written one, so the energy rows show it as well as the hold rows. A cell without outputs has its input points simulated from ``decks/power_point_bare.sp`` with no load and no output level. A state that needs a stored value is left out, because the check's deck holds no nodeset. Every input sits at the state's level, and every output must sit within 10% of its swing from the state's level.

Each compared figure is printed as ``soloseed: power CELL ITEM PIN: WRITTEN against SIMULATED, allowed difference D, passes`` or ``MISSES``, in library units. The OpenSTA comparison runs next, and a miss there ends the check. Every miss of the second simulation is then printed to stderr as ``soloseed: check_power misses: CELL ITEM PIN: ...``, and the check fails.

The sign-off's fault ``energy_rail_swap`` (signoff/dualrail_sample.toml) writes the energy that each level shifter draws from its input rail under its output rail and the reverse. The sign-off sums the pins and cannot see it. Its build, like that of ``lvpwr_vpwr_swap``, makes the tt_025C_1v80_lv1v20 sample of lpflow_lsbuf_lh_isowell_4 alone, the cell that the fault's item names. On that sample, where the two rails differ, ``check_power`` must print ``check_power misses: sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 A-X rise_power LOWLVPWR``.

What OpenSTA counts
~~~~~~~~~~~~~~~~~~~

The OpenSTA comparison (``sta/power.tcl``) reads the written library alone and a generated netlist in ``build/power/sta/LIBRARY`` that holds one instance ``u_CELL`` of every cell with each pin on a port of its own. Each input port gets a transition and an activity and each output port a load, and ``report_power -instances`` reports every instance. Each input's transition and each output's load is the middle of the index values shared by every power table that looks it up, so every lookup lands on a grid point and needs no interpolation. The hand sum follows the rules of OpenSTA 3.1 below, so the comparison shows that OpenSTA reads every group, template and ``when`` as written, not that those rules are right.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Part
     - Rule
   * - Activities
     - Data inputs toggle 0.02 times per ns at a duty of 0.3, ``SLEEP`` 0.002 times per ns at 0.2 and ``SLEEP_B`` 0.002 times per ns at 0.8. The enables differ in duty so that a state weighted the wrong way shows. OpenSTA caps a pin's density at one over its transition, so every density times the cell's slowest written transition must stay below 0.5, or the check fails.
   * - Output activity
     - An output's density is the sum over its inputs of each input's density times the chance that the input reaches the output (the Boolean difference of the function), and its duty is the chance that the function is true, every input taken as independent. The latch output takes the data's duty, and the data's density while that is at most half the enable's density, else the data's density times the enable's duty.
   * - Output energy
     - Each ``internal_power`` group of an output is weighted by its related pin's density times the chance that the pin reaches the output: the Boolean difference where the function holds the pin, the chance of the group's ``when`` where it does not, and 0.5 where neither applies. The output's density is shared among the groups of each ``related_pg_pin`` by these weights, each group at the mean of its rise and fall energy, and the pins are summed.
   * - Input energy
     - An input's group counts at the pin's density times the chance of its ``when``, except where the ``when`` names an output whose function holds the pin, where the Boolean difference is taken instead.
   * - Leakage
     - Only groups whose ``related_pg_pin`` is a ``primary_power`` pin count. The groups of a ``backup_power`` pin (``KAPWR`` of lpflow_clkbufkapwr_2), and of ground and well pins, are dropped. Per pin, each state counts at the product of its pins' duties, with the latch output taken as independent of its data, and ``cell_leakage_power`` adds its value times one less the duties of that pin's states with a positive value. A cell with no group left counts ``cell_leakage_power`` alone.
   * - Switching
     - Half of each output's load times the square of the voltage of its ``related_power_pin``, times the output's density. It is part of the total only.

The library keeps its ``backup_power`` leakage groups, so OpenSTA's leakage of lpflow_clkbufkapwr_2 and lpflow_isobufsrckapwr_16 leaves out what each cell draws from ``KAPWR``. The check fails when a figure differs from the hand sum by more than 1% of it, when a hand sum is zero, and when an instance has no row or the report holds a row for an instance that the netlist lacks. Each miss is printed to stderr as ``soloseed: power_sta: MISS``. The tests take each figure just past and just inside 1% either way, a backup_power pin relabelled ``primary_power``, the latch's data density just below and just above half the enable's, a density near the cap, a garbled report or library, and a machine without ``sta``.

``make release`` also reports the power of a whole design with ``flows/power_report.tcl``. After ``check_mapping`` has mapped its design with the tt_025C_1v80 library, OpenSTA reads the kit library and the written one and the mapped netlist, sets every input to the data activity above and runs ``report_power``. The report goes to ``build/release/power_report.log``. It is not judged against a bound, and the flow fails only when OpenSTA fails or its report has no Total row.

Mismatch proofs
---------------

The mismatch run of lpflow_lsbuf_lh_hl_isowell_tap_1 (100 samples) is proved by reproduction, by its sample 0 against the nominal library and by sigma agreement with a per-process reference of 200 samples, as *Characterisation method*, section Proofs of the mismatch run, describes. A reproduction or sigma-agreement fault fails ``make check``, and neither may stand on ``signoff/pending``.

