Characterisation method
=======================

``run_char`` characterises every cell at the current corner from the cell's transistor netlist in ngspice. Each refinement pass writes one deck per cell, and the deck holds a literal list of points. A point is one input transition and one output load of one arc. ngspice prints a marker line for every edge of every point, and the Tcl code reduces those lines to delay, transition, capacitance and the energy of each power pin. Leakage is taken from DC operating points in the first pass. The grid starts from the kit's index values and is refined where bilinear interpolation of the simulated table misses the simulated value between grid points. Every value in a written table was simulated at that index value.

The commands and their options are listed in *Command reference*.

The package lies in lib/soloseed in one folder per concern, and lib/soloseed/soloseed.tcl loads its files in a fixed order.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Folder
     - Files and their steps
   * - char/
     - commands.tcl (the exported command set and its shared helpers), kit.tcl (kit and header), corner.tcl (corner, rail map, temperature flag), refinement.tcl (limits and refinement target), cell.tcl (cell and arc definitions), deck.tcl (deck text), session.tcl (ngspice sessions), cache.tcl, measure.tcl (markers and their reduction), grid.tcl (grids and their refinement), char.tcl (run_char and its passes), bisection.tcl, constraints.tcl, latch.tcl, power.tcl (power sources, leakage states and energy points), parameters.tcl (flow parameters)
   * - netlist/
     - netlist.tcl (the kit SPICE), cdl.tcl, extraction.tcl (Magic)
   * - liberty/
     - liberty_reader.tcl, liberty_writer.tcl, power.tcl (the writer's power groups and templates)
   * - mismatch/
     - lanes.tcl, supervisor.tcl, stats.tcl (statistics and sigma tables), reproduction.tcl, agreement.tcl, reference.tcl (per-process reference), mc.tcl (run_mc and its report)
   * - checks/
     - supply.tcl, ranges.tcl, refined.tcl, capacitance.tcl, paths.tcl (timed paths, SDF and table lookup), driven.tcl (level shifters driven from a gate on their input rail), mapping.tcl, verilog.tcl (the Verilog reader of the paths and mapping), sweep.tcl (the latch's sweep), medians.tcl, pending.tcl, offset.tcl (the refinement offset), kit_corners.tcl (the kit-corner study), temperature.tcl (check_temperature), power.tcl (check_power), power_sta.tcl (OpenSTA's report_power against a hand sum, and the report of a mapped design), power_medians.tcl (the median of the written leakage and energy against the kit's tables)

Rail map
--------

Each cell has one rail map per corner. It gives the voltage of every ``pg_pin`` of the cell, looked up in the corner's ``-rails`` under the rail that the cell definition wires the pin to. That rail is the pin's voltage name unless ``-rail_map`` names another. The map is built from the corner and the cell definition whenever it is read, and no copy of it is kept. A signal pin's swing runs from the voltage of its related ground pin to that of its related power pin, both taken from the map.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Reader
     - Use of the map
   * - Deck supplies
     - One DC source ``vrail_PIN`` per ``pg_pin`` at the map's voltage.
   * - Input sources
     - The active input ramps between the two ends of its own swing, and a held input sits at the end its ``-when`` state selects.
   * - Measurement thresholds
     - Input thresholds are placed on the input pin's swing, and output delay and slew thresholds on the output pin's swing.
   * - Settling check
     - The output's start and end levels are judged against the output pin's swing.
   * - Capacitance
     - The input's charge is divided by the input pin's swing.
   * - Clamp check
     - The isolation output's levels are judged against its own swing.

A level-shifter input is therefore driven and measured at its own rail. The written ``voltage_map`` entries and the operating voltage are taken from the corner's rails and not from the map. ``check_supply`` sets rails of its own and does not read the map either.

A deck whose map is wrong is still measured consistently. The sign-off's fault ``lvpwr_vpwr_swap`` swaps the ``LOWLVPWR`` and ``VPWR`` entries of the map of lpflow_lsbuf_lh_isowell_4. Its deck then puts 1.8 V on ``LOWLVPWR`` and 1.2 V on ``VPWR`` at tt_025C_1v80_lv1v20, drives A to 1.8 V and measures X on a 1.2 V swing. The cell still switches, the sample of the dual-rail library is written, and the sign-off (dualrail_sample) finds it wrong on delay (see *Results*).

Level shifters
--------------

The two level shifters are characterised with their own input rail, ``LOWLVPWR`` for lpflow_lsbuf_lh_isowell_4 and ``VPWRIN`` for lpflow_lsbuf_lh_hl_isowell_tap_1, both at the kit's tt_025C_1v80 corner, where every rail is at 1.8 V, and at the dual-rail corner tt_025C_1v80_lv1v20, where the input rails are at 1.2 V. The dual-rail corner uses the kit's tt models and the kit's tt index grids, and its library holds only the two level shifters. Its voltage_map lists every rail at the corner's voltage.

Two more dual-rail corners hold both level shifters with their input rails at 1.2 V, from the netlists extracted from the kit's layout. ss_100C_1v60_lv1v20 uses the ss models at 100 C with every other rail at 1.6 V, and ff_n40C_1v95_lv1v20 the ff models at -40 C with every other rail at 1.95 V. Each reads the index grids and thresholds of the kit's library at the same process, voltage and temperature (ss_100C_1v60 and ff_n40C_1v95).

At tt_025C_1v60_hv1v95 lpflow_lsbuf_lh_hl_isowell_tap_1 works from high to low. ``VPWRIN`` is at 1.95 V and every other rail at 1.6 V, so A is driven and measured on a 1.95 V swing and X on a 1.6 V swing. The corner uses the tt models and the kit's tt_025C_1v80 grids, and its library holds this cell alone, because lpflow_lsbuf_lh_isowell_4 is declared LH only.

Hot corner
----------

ss_150C_1v60 holds every cell that tt_025C_1v80 holds, from the extracted netlists, with the ss models at 150 C and every rail at 1.6 V. The kit ships no library above 100 C, so the corner reads the index grids and thresholds of the kit's ss_100C_1v60 library, and its nominal conditions and operating_conditions are its own (1.6 V, 150 C). ngspice evaluates the models at 150 C as at any temperature, but the kit's models are characterised from -40 to 125 C only, so ``set_corner`` flags the corner as extrapolated. The run prints the flag, ``write_liberty`` writes the same sentence above the library group and as the library's ``comment`` attribute, and ``check_temperature`` holds the library and doc/results.rst to it. Refinement, the decks and the checks are those of every other corner.

The input and output voltage ranges are declared in the cell definitions, taken from the kit's tt_025C_1v80 library (the cells' ``input_voltage_range`` and ``output_voltage_range``, 1.2 to 2.1 V for both). ``check_ranges`` simulates each level shifter with its input rail at both ends of the declared input range at every corner (*Command reference*).

lpflow_lsbuf_lh_isowell_4 is simulated from the kit CDL. Its kit SPICE, which is extracted from the layout, has no path from X to ``VGND``, and in ngspice its X settles at neither rail. The test ``kit-spice-shifter-stuck`` (tests/cdl.test) runs the kit SPICE at DC with ``LOWLVPWR`` at 1.2 V and every other rail at 1.8 V, and X is at 0.43 V with A at 0 V and at 0.91 V with A at 1.2 V. The CDL netlist of the same cell gives 0 V and 1.8 V in the test beside it. The sign-off's ``schematic`` key is set for this cell in every sign-off configuration that holds it, and the netlist the sign-off converts (build/signoff/NAME/netlists) holds the same instances, nodes, models and parameters as the project's conversion. The ``m`` of a CDL device is kept as ngspice's instance multiplier for the nominal decks.

Netlists from layout
--------------------

The library tt_025C_1v80_extracted is characterised from netlists that the project extracts from the kit's layout with Magic, and so are ss_100C_1v60_lv1v20, ff_n40C_1v95_lv1v20 and ss_150C_1v60. Decks, refinement, measurements and the writer are those of the schematic netlists. Only the subcircuit inlined in each deck differs. ``set_netlist_source extracted`` makes every following ``define_cell`` read the cell's schematic as its ``-netlist`` names it (kit SPICE, or kit CDL for lpflow_lsbuf_lh_isowell_4), extract the cell's layout and characterise the extracted netlist in the schematic's place.

Magic runs in batch (``magic -dnull -noconsole``) under the kit's ``sky130A.magicrc``, once a cell, in its own run folder ``build/extracted/run/PID/CELL`` under the id of the process, so that two flows extracting at once never share a folder, with the script ``magic/extract.tcl``. It loads the kit's view ``libs.ref/sky130_fd_sc_hd/mag/CELL.mag``, marks the cell read-only and sets the extract path to the run folder, because Magic otherwise writes its .ext file beside the .mag in the kit's own tree. The extraction holds area and coupling capacitance and no resistance, and ``ext2spice`` writes every capacitor (``cthresh 0``) into a flat netlist.

The raw netlist is then brought into the schematic's form by ``extract_cell``.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Step
     - Rule
   * - Ports
     - The subcircuit takes the schematic's ports in the schematic's order. A schematic port that the extraction lacks, or an extracted port that the schematic lacks, fails the cell.
   * - Substrate
     - Magic's substrate node (the ``substrate`` line of the .ext file) is renamed to the pin that the schematic gives every NMOS body, VNB in most cells and VGND in lpflow_lsbuf_lh_hl_isowell_tap_1, which has no VNB pin. Every extracted NMOS must have its body on that pin afterwards.
   * - Joined nets
     - A net drawn in more than one piece is accepted only when the cell definition joins it (``-joined``). lpflow_lsbuf_lh_isowell_4 is two rows high, and its VGND is drawn as a bottom and a top rail that the neighbouring rows join. Magic names both pieces VGND, so the netlist joins them by name. A joined net that is drawn in one piece fails.
   * - Devices
     - Every transistor of the schematic must have exactly one in the extraction of the same model, width and length, on nets in the same place in the circuit, and the counts must agree. A device with ``m`` or ``mult`` counts as that many devices in parallel. Ports keep their names and internal nets are matched by structure, because the schematic and the extraction need not name them alike. Both netlists are labelled together by partition refinement, in which each net's label grows by the kinds of the transistors it touches and the terminal it touches them at, with drain and source taken as one kind of terminal. The refinement stops at the first round in which the two netlists' transistor kinds differ, and the cell fails naming a schematic device that has no match and an extracted device that has none, both near the difference.
   * - Floating nets
     - A net with no device terminal and no port carries only capacitance. ngspice finds no DC path for it, and its operating point fails with a singular matrix, so such a net is dropped with its capacitors. The only one in the six cells of the specification is a piece of n-well in lpflow_lsbuf_lh_isowell_4 (0.384 fF to the supplies and less than 0.003 fF to any signal net).
   * - Capacitors
     - Capacitors between the same two nets are merged and written in the order of their net names. Magic writes them in an order that changes from run to run, and the deck text, and so the cache key, must not.

ext2spice wraps a long line into continuation lines that start with ``+`` (the ``.subckt`` line of lpflow_isobufsrckapwr_16, with its eight ports, is one), so the raw netlist's continuation lines are joined to the line before them first. Anything in the .ext file or the raw netlist that is not one of Magic's own records, a device with four nodes and a kit model, or a capacitor in femtofarads fails the cell with the file and line. The netlist goes to ``build/extracted/CELL.spice`` and a row of device count, capacitance, dropped nets, joined nets and substrate to ``build/extracted/CELL.tsv``.

The library's own flow extracts every cell afresh. The project's checks on that library (``-D corner=tt_025C_1v80_extracted``) read the same files again and fail when one is missing. The sign-off simulates exactly these files (the ``extracted`` key of the extracted, dualrail_corners and hot configurations and of their samples), and it refuses a netlist that is not an extraction of the cell's schematic. The test suite tests/family_extraction.test extracts every one of the kit's 34 lpflow cells and holds each netlist to its schematic device for device, so the extraction of every cell of the family is proved, whether the cell is defined yet or not.

Deck
----

The deck of a cell follows ``decks/cell.sp``. It holds the corner's section of the kit's combined model library, the corner temperature, the subcircuit read from the netlist, the rail sources ``vrail_PIN``, one PWL source ``vpin_PIN`` per input, the cell instance and one capacitor ``cload_PIN`` per output. The deck of a latch's held leakage states also holds the ``.param`` and ``.nodeset`` lines of section Leakage and internal energy. The ``.control`` block prints ``SOLOSEED_LOADED``, runs the points in order and prints ``SOLOSEED_END``. Every transient runs with the options of the deck's ``.option`` line::

    .option method=gear reltol=1e-3 trtol=0.15 chgtol=1e-16 noinit klu

ngspice runs in the session's run folder ``build/run/CORNER/CELL/passN``, or ``build/run/CORNER/CELL/held`` for the held leakage states, as ``stdbuf -oL ngspice -b deck.sp > session.log 2>&1``, so that ngspice's stderr, where it reports measurement errors, reaches the same log. The folder holds a ``.spiceinit`` with ``num_threads=1``, ``ngbehavior=hsa`` and ``ng_nomodcheck``. At most ``-jobs`` sessions run at once.

Points
------

An arc point follows ``decks/arc_point.sp``. It sets the output load and then runs two transients, one per input edge. Edge ``a`` ramps the active input from the low end of its swing to the high end, and edge ``b`` ramps it from high to low. Before each transient every input source is set again, the active input to its ramp and every other input to the level of its ``-when`` state. Each transient starts from its own DC operating point, which ngspice computes with the inputs at their levels at time 0, so the falling edge starts from the state a high input gives and not from the end of the rising edge. ``destroy all`` follows each edge.

The input holds its starting level until the edge starts at 50 ps and then ramps linearly to the other end of its swing. The full ramp is set so that the time between the lower and upper slew thresholds equals the index value times ``slew_derate_from_library``, as the Liberty derate defines for the library's transition values. The rise thresholds give the ramp of edge ``a`` and the fall thresholds that of edge ``b``.

The measurement window closes at the edge start plus the ramp plus a settling time. The settling time is sized from the ramp and from the output's time constant, which takes the cell's ``-drive_kohm`` as the output resistance and the point's load as the capacitance.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Quantity
     - Setting
   * - Edge start
     - 50 ps
   * - Settling time
     - 1 ns plus 3 times the ramp plus 6 times ``-drive_kohm`` times the load
   * - Window end
     - edge start plus ramp plus settling time
   * - Transient stop time
     - 1.001 times the window end, because ngspice refuses a value read at the very end of a run
   * - Transient step argument
     - window end divided by 1000
   * - Maximum time step
     - window end divided by 100

Measurements
------------

Every crossing measured is the first one after the edge start, and charge is integrated from the edge start to the window end. The output's direction on each edge follows the arc's sense. A positive-unate output rises on edge ``a`` and falls on edge ``b``, and a negative-unate output does the opposite. Thresholds come from the kit header and are placed on each pin's own swing.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Figure
     - Definition
   * - ``cell_rise``, ``cell_fall``
     - The time from the input crossing ``input_threshold_pct`` of its swing to the first output crossing of ``output_threshold_pct`` of its swing in the output's direction.
   * - ``rise_transition``, ``fall_transition``
     - The output's time between ``slew_lower_threshold_pct`` and ``slew_upper_threshold_pct`` of its swing, divided by ``slew_derate_from_library``.
   * - ``rise_capacitance``
     - The charge drawn from the input's source over the window of edge ``a``, divided by the swing of the pin's own rail.
   * - ``fall_capacitance``
     - The charge returned to the input's source over the window of edge ``b``, divided by the same swing.
   * - ``capacitance``
     - The mean of ``rise_capacitance`` and ``fall_capacitance``.
   * - ``rise_power``, ``fall_power``, ``leakage_power``
     - Energy and leakage of each power pin, defined in section Leakage and internal energy.

The rise and fall thresholds of each attribute are used on edges of that direction. Delays and transitions are converted to the library's time unit and capacitances to its capacitance unit.

Capacitance is measured at every arc point, but the written value of an input pin is taken at the first slew and first load of the pin's first arc, in definition order. Refinement only adds values inside the starting range, so this is always the first point of the starting grid. An input that is the ``-from`` pin of no arc gets no capacitance.

A point is reduced only when the output has settled. Its level at the edge start must lie within 10% of its swing from the rail it starts at, and its level at the window end within 10% of the swing from the rail it ends at. The slew of both edges must be positive, and the input must draw charge on the rising edge and return charge on the falling edge. A point that fails one of these checks fails its cell, with the reason naming the edge and the level or value found.

Session outcome
---------------

A session's log is judged by the rules below, in this order. The first rule broken fails the session and with it the cell at this corner.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Rule
     - Failure reason
   * - No log line holds ``Error:``, ``failed!``, ``Timestep too small`` or ``simulation(s) aborted``.
     - The first such line. The point is that of the last ``SOLOSEED_BEGIN`` before it.
   * - ngspice exits with code 0.
     - ``ngspice exited with CODE`` and the last line of the log that is not blank. A session ended by a signal shows ``killed`` and the signal.
   * - Every marker line parses and has a known name, a point, an edge and every field of its kind. Every field other than ``edge`` is numeric, and a value holding ``nan`` or ``inf`` is not.
     - The garbled line, the unknown name, or the point with the field that is missing or not a number.
   * - Every expected marker is present. An arc point expects ``SOLOSEED_EDGE``, a clamp point ``SOLOSEED_CLAMP`` and an input-energy point ``SOLOSEED_INPUT``, each for edges ``a`` and ``b``, and a leakage point expects ``SOLOSEED_LEAK`` for edge ``op``.
     - The point and the edge whose marker is missing.
   * - The log holds ``SOLOSEED_END``.
     - ``the session never reached its end marker``.

A session is also watched while it runs, by the stall rule of the mismatch supervisor (section Mismatch), with its ``SOLOSEED_BEGIN`` lines taken as the start of each point and ``SOLOSEED_LOADED`` as the end of the model load. A stalled session is killed with its process group, and its exit reads ``stalled`` with the count that was passed, so the cell fails at the point it was running.

A session that passes these rules is then reduced point by point with the settling checks above. A failure is recorded in the corner's ``failures.tsv`` with the cell, the pass, the point with its arc, slew and load, and the reason. No point is ever given a default value. A failed cell keeps no result, so ``write_liberty`` leaves it out, and ``run_char`` raises an error once its reports are written.

Clamp check
-----------

An isolation cell gets a clamp point in the first pass, at the first slew and first load of the cell's first arc. It follows ``decks/clamp_point.sp`` with the same ramp and window as an arc point. The enable pin is held at ``enable_state``, every other input is held low and the data pin rises on edge ``a`` and falls on edge ``b``. The output must lie within 10% of its swing from the rail of the clamp value at the start and at the end of both edges, so the clamp value is checked for both data values. The check takes the clamp value as the output's state for the clamps ``0`` and ``1``.

The clamp of a latch follows ``decks/latch_clamp_point.sp``. Each edge starts from the operating point with the enable open and the data at the value to be stored (0 on edge ``a``, 1 on edge ``b``), closes the latch at the point's slew and then moves the data to the other value. The output must stay within 10% of its swing from the stored value when the data moves, at the window end and at its extreme in between.

An isolation output whose related power pin differs from the data pin's gets a second clamp point in the first pass, at the same slew and load. In lpflow_isobufsrckapwr_16, X and SLEEP are on ``KAPWR`` and A on ``VPWR``, and the cell must hold X at 0 while ``VPWR`` is off. The block sets the source of the data pin's related power pin (``vrail_VPWR``) to 0 V with ``alter`` before the point and back to the corner voltage after it, and every other rail, ``VPB`` among them, keeps its voltage. The data input keeps its corner levels, so it still ramps on both edges, and the output must hold its clamp value for both data values within the same 10% of its swing. A failure at this point is named ``clamp with VPWR off`` in ``failures.tsv``. A latch clamp and an output on the data pin's own rail get no such point.

Latch arcs
----------

The data to output arc of lpflow_inputisolatch_1 is an ordinary combinational arc with the enable held high. The ``rising_edge`` arc from the enable follows ``decks/clock_point.sp``. Each edge starts from the operating point with the enable high and the data at the value to be stored, closes the latch at 50 ps, moves the data to the other value 0.5 ns after the enable has fallen, and opens the latch again 0.5 ns after the data has settled. Every edge of the enable and the data has the point's slew. Edge ``a`` stores 0 and opens on a data of 1, so the output rises, and edge ``b`` stores 1 and opens on a 0, so it falls. The delay runs from the opening enable to the output, and the window after the opening is sized as for an arc point. The enable's rising charge is read on the opening edge of edge ``a`` and its falling charge on the closing edge of edge ``b``, so the enable's capacitance comes from this arc like any pin's. These tables are refined like every other arc.

Constraints
-----------

Setup, hold and pulse width of the latch are found by bisection inside the cell's ``.control`` block, once the cell's arcs are final. Each point of the constraint grid and each data edge runs one bisection (``decks/bisect.sp``) whose trial is a transient from its own operating point, with the enable high and the data at the old value. The output carries 5 fF. Times of an edge are taken at its 50% crossing, and every ramp is straight with its 20 to 80% time equal to its slew.

.. list-table::
   :header-rows: 1
   :widths: 18 40 42

   * - Constraint
     - Trial at offset x
     - Passes when
   * - ``setup_falling``
     - The data moves x before the enable falls (``decks/setup_trial.sp``).
     - The output ends within 10% of its swing from the new value, and the data to output delay is at most 1.1 times that of an early data, whose edge lies 1 ns plus twice the sum of both ramps before the enable falls (``decks/reference_trial.sp``).
   * - ``hold_falling``
     - The data moves x after the enable falls (``decks/hold_trial.sp``).
     - The output ends within 10% of its swing from the old value, and its largest distance from the old value over the whole transient stays below 10% of the swing.
   * - ``min_pulse_width``
     - The latch closes on the old value, the data moves to the new one, and the enable rises and falls again x apart, each at the point's slew (``decks/pulse_trial.sp``). A pulse shorter than the ramp is a triangle that turns back at its middle.
     - The output ends within 10% of its swing from the new value. The written width is the larger of the two data values.

The data rising gives ``rise_constraint`` and the data falling ``fall_constraint``. A trial passes for large offsets and fails for small ones, so the least passing offset is the constraint. The bracket is scaled from the data to output delay d, interpolated in the cell's own table at the data's slew and 5 fF (the larger of both edges), and from the ramps r of the enable and the data: setup and hold start from plus and minus 2d + r_enable + r_data, and the pulse width from 0 to 2d + 2r_enable. Both ends are simulated first. When the lower end passes or the upper end fails, the bracket is widened once about its centre to twice its width (a pulse width never below 0), and when its ends still do not straddle the answer the bisection prints ``status=0`` and the cell fails. Otherwise 12 halvings follow, so the resolution is the final bracket's width over 4096. Offsets are carried between trials in ngspice variables, which keep six significant digits. The value written is the least passing offset found. A value within one resolution of either end of the bracket is never written, and the cell fails. The resolution of every value is written to ``build/char/CORNER/constraints.tsv``.

The sign-off checks at one grid point that the cell works at each constraint and is disturbed 30% short of it. A value near zero has no such margin, so an item that fails only for that reason may stand on ``signoff/pending`` as a row whose reason starts with ``tool:`` and gives the measured edge of function. ``check_pending`` accepts such a row on a setup, hold or pulse-width item of the arcs check and on no other item. The offset sweep of ``check_constraints`` stands in for it.

Leakage and internal energy
---------------------------

Every library carries the leakage of each input state and the internal energy of each arc and of each input that switches alone, per power pin. Both come from the first pass. The leakage is taken from DC operating points at the top of the pass-1 session, and the energy from the supply charge of the arc points that the pass simulates anyway. Refinement reads neither, so the energy tables lie on the kit's index of each arc, and the points that later passes add carry no energy.

The power of a cell is drawn through its power sources. Every ``primary_power`` and ``backup_power`` pin is a source under its own name. Every ``nwell`` and ``deepnwell`` pin is a source too, because the n-well carries leakage of its own into the reverse-biased PMOS drains. Its current is counted at the well's own voltage and written under the power pin that names the well as ``related_bias_pin`` (``VPWR`` in every cell of the library). A well that is the bias pin of no power pin, or of more than one, fails the cell. Ground and p-well pins are not sources. The power of a source is its voltage times the current it delivers, so the groups of one state sum to the power of every supply of the cell.

A leakage state is one combination of the cell's signal inputs. The latch has six. With its enable high the stored value is the data, which gives two states, and with its enable low each data value comes with both stored values, which gives four. A state's ``when`` names every input in definition order, with ``!`` before a low one, joined by ``&``, and a latch state adds the output that follows the stored value (for example ``!D&!SLEEP_B&Q``).

Each state is one DC operating point at a ``gmin`` of 1e-15 S, because the default of 1e-12 S across every junction carries currents of the order of the leakage itself. The leakage points come first in the pass-1 deck. The block sets ``option gmin=1e-15``, and each point holds every input at its state's level, runs ``op``, prints ``SOLOSEED_LEAK`` with edge ``op``, the level of every output and the current of every ``pg_pin`` source, and runs ``destroy all``. ``option gmin=1e-12`` follows the last leakage point, so every transient of the session runs at ngspice's default. Every output of a leakage point must lie within 10% of its swing from the level that the function gives in the state (for the latch, from the stored value), or the cell fails with the state's ``when``. The leakage of a power pin is the sum over its sources, in the header's ``leakage_power_unit``, and ``cell_leakage_power`` is the mean over the states of the sum over the power pins.

An operating point of the closed latch cannot tell which value it holds, so the four states with the enable low run in a session of their own, ``build/run/CORNER/CELL/held``. Its netlist holds ``.param soloseed_held=... soloseed_held_n=...`` and a ``.nodeset`` that starts the two storage nodes named by the ``storage`` key of ``define_cell -latch`` at the rail of the stored value and at the other rail of the output's swing. The states with a stored 1 run first. Before the first stored 0 the block sets both parameters with ``alterparam``, runs ``reset`` and sets the low ``gmin`` again, because ``reset`` restores the options of the netlist. The nodeset is kept out of the pass-1 deck, because a nodeset in the netlist moves the operating point of every transient slightly and with it the delays. The held session runs beside pass 1 under the same job limit and is cached like any session. Its failures carry ``held states`` in the pass column of ``failures.tsv``. A latch defined without ``storage`` gets no nodeset, and a held state whose output falls to the other value fails the cell.

Every arc point measures, for each power source, the integral of the source's current over the edge's window (``q_PIN``) and the current at time 0 (``i_PIN``), which is that of the transient's starting operating point, and the points of pass 1 are reduced to energy. Both figures are printed with the window's length (``window``) on the point's ``SOLOSEED_EDGE`` lines. The window runs from the edge start to the window end of the arc point. On both edges of the latch's ``rising_edge`` arc it runs from the start of the opening enable edge to the window end. The energy of a power pin is the sum over its sources of the source's voltage times the charge it delivers over the window, less the leakage over the window. The leakage is the starting state's up to the input's 50% crossing, half the ramp into the window, and the final state's after it. The current of the transient's starting operating point stands for the starting state, and the final state's is that current plus the difference between the two states' leakage points (the latch's held states among them), so the two sessions' ``gmin`` values cancel and an edge that ends in its starting state's current gives the plain charge less the starting current. Energies are therefore reduced once every leakage point of the cell is in. Without the split, an input that switches a DC current, as the bleeder's SHORT switches 52.6 uA, gets an energy that grows with the window (*Design review*, row 58). Each edge's starting and final states are those its deck drives: an arc's input moves with the other inputs at its ``-when``, and the clock arc opens from the closed state holding the old value into the open one with the new data.

On the edge where the output rises, the output's related power pin also charges the load. C times the output's swing times that pin's voltage, which is C V squared for an output that swings from rail to rail (half stored in the load, half lost in the pull-up), is subtracted from that pin's energy. The tables therefore hold the cell's internal energy only, and a timing tool adds the switching energy of the net from the load. On the edge where the output falls the supplies deliver nothing to the load. Energies are written in the header's ``capacitive_load_unit`` times its ``voltage_unit`` squared, which is pJ for the kit's libraries. ``rise_power`` takes the edge on which the output rises and ``fall_power`` the edge on which it falls, as the arc's sense orders them, and on the clock arc edge ``a`` rises. Every arc gets one pair of tables per power pin over its kit index.

An input whose edges leave the output still draws energy too, and it gets input-energy points in pass 1, after the arc and clamp points, from ``decks/input_point.sp``.

.. list-table::
   :header-rows: 1
   :widths: 26 22 52

   * - Input state
     - Cells
     - Edges and windows
   * - Every input, in each state of the other inputs where the function does not depend on it
     - every cell but the latch
     - As an arc point, with the other inputs held at the state. The input rises on edge ``a`` and falls on edge ``b``.
   * - The enable with the data equal to the stored value, for both values (``D&Q`` and ``!D&!Q``)
     - lpflow_inputisolatch_1
     - The enable falls at the edge start and, on edge ``a``, rises again as in the clock arc. Edge ``a`` opens the latch, with the window of the clock arc's opening edge. Edge ``b`` closes it, with a window from the edge start to the time the clock arc reopens the latch.
   * - The data while the latch is closed (``!SLEEP_B``)
     - lpflow_inputisolatch_1
     - The latch closes on the old value and the data moves as in the clock arc, rising on edge ``a`` with a stored 0 and falling on edge ``b`` with a stored 1. The window runs from the data edge's start through the ramp and the settling time of an arc point.

The isolation cells thus get two input states each and the latch three. A buffer or level shifter has one input, on which its output always depends, and gets none. An input point is simulated at every input transition of the index of the pin's first arc (of the cell's first arc for a pin that starts none), with the first load of the cell's first arc on the output. Each edge prints ``SOLOSEED_INPUT`` with the output's level at the window's start and end, its lowest and highest level over the window, and the charge fields of an arc point. All four levels must lie within 10% of the output's swing from the level it holds, or the cell fails naming the input, the edge and the state. The energy is that of an arc edge without a load share. The input's ``rise_power`` is its rising edge and ``fall_power`` its falling edge. Input energy is measured on cells of one output only, and a cell with more outputs and an input state fails.

A cell without outputs has no arc. The bleeder (lpflow_bleeder_1) gets its leakage points, one per state of SHORT, and input points for SHORT at every transition of the kit's ``internal_power`` table of that pin, from ``decks/input_point_bare.sp``, with no load and no output level to watch. Each edge prints ``SOLOSEED_PIN`` with the input source's charge, and the pin's ``rise_capacitance`` and ``fall_capacitance`` are the charges of the fastest point over the pin's swing. The input has no other input to hold, so its groups carry no ``when``. A decap has no signal pin: its one leakage point has every power pin's current and writes a group per power pin with no ``when``. Each source's current below 1e-16 A in magnitude is taken as 0 before the power is summed, because the models resolve none: the decaps give +8.7e-19 A and -8.7e-19 A, 2 to the power -60 and rounding noise of either sign, which would otherwise write a negative ``leakage_power``.

The mismatch lanes and the per-process reference use the same arc templates, so their ``SOLOSEED_EDGE`` lines carry the charge fields too. The mismatch reduction ignores them.

Grid refinement
---------------

Each arc starts from its kit index, which is the union of the ``index_1`` and ``index_2`` values of the kit cell's four tables for the arc, or from the values given to ``define_arc``. Every interval of an index has two steering points, at one third and two thirds of its length. A pass simulates the tensor of each axis's index values and steering points, leaving out the points that an earlier pass already simulated. The first pass therefore simulates every point of the tensor. All arcs of a cell share one deck per pass.

After each pass the four table figures (``cell_rise``, ``cell_fall``, ``rise_transition`` and ``fall_transition``) are checked at every tensor point that is not a grid point. The bilinear interpolation of the table on the current index is compared with the simulated value there. The allowed error at a simulated value is the refinement target.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Quantity
     - Definition
   * - Bound
     - The larger of ``arc_error_pct`` percent of the simulated value and ``arc_error_ps``, read by ``read_limits`` from the sign-off's limits file, which gives 5% and 2 ps.
   * - Offset share
     - ``-offset_share`` of ``set_refinement``. The shipped flows set 0.10, and ``check_offset`` compares it with the sign-off's grid-point offset after the sign-off has run.
   * - Target
     - The bound times one less the offset share, less 0.1 ps.
   * - Passes
     - ``-passes`` of ``set_refinement``, 3 unless given.

A point misses when its error exceeds the target. Each interval that holds a missed point is cut in three at its steering points, which join the index. An interval is cut only in an axis where the missed point lies off the index. A miss at steering points of both axes cuts one interval in each axis, and a miss on an index line cuts only the interval of the other axis. The next pass simulates the new tensor points, and the values simulated earlier are kept and used again.

The midpoint of an interval is never simulated. Every simulated coordinate lies at a value of the starting index plus a multiple of a third, a ninth or a smaller power-of-three fraction of that starting interval, and the midpoint of an interval of the final index never does. The sign-off's points between grid points are therefore judged at places the refinement has not seen.

A cell is done when no arc has a miss. A cell runs at most the number of passes ``set_refinement`` gives, and a miss left after the last pass fails the cell. The failure row names the arc and gives the worst figure, its slew and load, the simulated and interpolated values and the allowed error. ``summary.tsv`` records the kit and final table sizes, the points simulated, the passes and the worst error as a share of the allowed error for every arc.

Cache
-----

Every session has a key, which is the SHA-256 of the deck text, the ngspice version line and a digest of the models. The deck text holds the inlined subcircuit, the pass number and the full point list. The version line is the line of ``ngspice -v`` that names ``ngspice-`` and a version number. The model digest is the SHA-256 of the digests of the model library file, of every file that an ``.include`` line in the corner's ``.lib`` section names, and of every file those files include in turn.

The cache stores the marker lines of a session under its key in ``build/cache``, and it stores them only after the session has passed the outcome rules. Reduced numbers are never stored, so a change in the reduction or the refinement takes effect on a cache hit. A change in a deck template, a point, the netlist, the corner or the ngspice version changes the key. An entry is used only when it passes the marker rules again for the points expected. Otherwise the session is run anew and the entry is written over. A cache hit writes no run folder and starts no ngspice.

Mismatch
--------

``run_mc`` runs N samples of a cell with the seeds ``first_seed`` to ``first_seed + N - 1``. The seeds are split into L contiguous ranges, as even as they divide, where L is the least of the job limit, the core count and N. Each range is one lane, which is one long-lived ngspice process on the ``_mm`` section of the corner's models (``tt_mm`` at tt_025C_1v80), with its seeds written as a literal list in its ``.control`` block (``decks/lane.sp``). Lane 1 first runs sample 0 with mismatch off (``decks/lane_nominal.sp``): ``alterparam mc_mm_switch=0``, ``reset``, the measurements, the done marker and ``destroy all``, then ``alterparam mc_mm_switch=1``. Every other sample runs ``setseed S``, ``reset``, the measurements, ``SOLOSEED_DONE`` and ``destroy all``, in that order (``decks/lane_sample.sp``). The deck never holds ``.option seed``, because stock ngspice 45 applies it again at every reset and overrides ``setseed``.

The measurements are the arc points of the nominal decks, from the same templates, at the 3 by 3 subset of each written table (the first, middle and last index value in each axis). The kit's models draw one mismatch value for each instance, scaled by ``mult`` only, so the lane deck writes a device with ``m=N`` as N devices with ``m=1``. With one m=4 device, the sigma of the drain current over 40 seeds came out 2.2 times that of four m=1 devices (``multiplicity-sigma`` in tests/lanes.test).

The supervisor is a Tcl event loop that starts each lane as its own process group (``setsid``, ``stdbuf -oL``, stderr in the same log) and polls every 200 ms. On every tick it reads what each log gained and the lane's own CPU ticks (utime plus stime in /proc/PID/stat). A lane prints ``SOLOSEED_LOADED`` after the model load and ``SOLOSEED_START seed=S`` before each sample. A sample is recorded ok when its ``SOLOSEED_DONE`` appears, and failed with the line as its reason when an ``Error:``, ``failed!``, ``Timestep too small`` or aborted line comes after its start, or when a marker is garbled. The lane carries on in both cases.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Limit (a count)
     - Value
   * - stall after a start
     - 20 times the median CPU ticks of a completed sample of the run
   * - floor before a process's first sample
     - 3 times the largest CPU ticks any process of the run used up to its ``SOLOSEED_LOADED``, plus the stall limit above (or 6000 ticks while no sample has completed), and 6000 ticks before any process has reported its load
   * - idle
     - 300 supervisor ticks without CPU growth
   * - restarts
     - 3 new processes per lane after its first

The floor applies to every new process, restarts included, so a restarted lane is not killed while it loads the models again. Limits are read from the lane's own CPU ticks, so other runs on the same cores do not count against a lane. A stalled lane's process group is killed and its started seed recorded as timed out. A seed that never started is not. A lane that exits before its end marker has its started seed recorded as failed with the exit and its last log line. In both cases a fresh process runs the rest of the lane's seeds from the next seed. A lane that has used its restarts has its remaining seeds recorded as failed with that reason. Every seed is recorded exactly once, in ``samples.csv``, one line appended and flushed a sample, so the counts add up to N plus sample 0.

The report and the sigma tables are computed from ``samples.csv`` over the ok samples, with sigma taken with n - 1, and a point with fewer than two good samples fails. The sigma tables are written on the 3 by 3 subset of the nominal index, as ``early_and_late``, into a copy of the nominal library (``write_sigma_liberty``).


Proofs of the mismatch run
--------------------------

Three proofs run after the lanes, in ``flows/reference.tcl`` and ``flows/proof.tcl``.

.. list-table::
   :header-rows: 1
   :widths: 22 48 30

   * - Proof
     - Method
     - Bound
   * - Reproduction
     - The first and last seed of every lane and the first seed of every restarted process, each alone in a fresh process from the lane template (``check_reproduction``)
     - every figure within 0.1 ps of the lane's
   * - Nominal sample
     - Sample 0 against the written library at the same grid points
     - 0.1 ps
   * - Sigma agreement
     - 200 seeds disjoint from the lanes' (1001 to 1200), one process a sample from ``decks/reference.sp`` (``.option seed=S``, no ``setseed``, no ``reset``), at the centre point of each arc (``run_reference``, ``check_agreement``)
     - one absolute figure per class of figures, derived in *Results*

The reference has a template of its own, so a fault planted in the lane template does not reach it. It runs once per build and keeps its samples in build/mc, and the fault commands only compare with it. Each fault command runs ``flows/proof.tcl -D run_lanes=1``, which runs the lanes of the copy again and then reproduction and sigma agreement.

Two faults are planted by the sign-off in copies of the project. ``seed_after_reset`` moves ``setseed`` after ``reset`` in the lane template. On stock ngspice 45 each sample is then drawn before its own seed is set, with the seed of the sample before it, and the first sample of a lane with the seed ngspice takes at start. Sigma does not collapse under this fault, although the specification expects it to, and the fault is caught by reproduction, because a seed rerun alone is drawn from another state than in its lane. ``option_seed_in_lane`` adds ``.option seed=1`` to the lane template. ngspice applies it again at every ``reset``, so every sample is the same, sigma collapses, and sigma agreement catches it, while reproduction passes, because the rerun draws the same values.
