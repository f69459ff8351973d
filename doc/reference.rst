Command reference
=================

soloseed is driven by flow scripts. A flow script is plain Tcl that calls the commands below in order. It selects the kit, reads the kit's Liberty header and the sign-off limits, sets the refinement and the corner, defines cells and arcs, runs the characterisation and writes the library. The method behind ``run_char`` is described in *Characterisation method*.

Running a flow
--------------

A flow is run with the entry point in ``bin``::

    bin/soloseed FLOW.tcl ?-D NAME=VALUE ...?

Each ``-D NAME=VALUE`` gives the flow the value of one of its parameters. ``NAME`` must start with a letter or underscore and hold only letters, digits and underscores. A missing flow or any other argument prints the usage line and exits with code 2. The variable ``root`` is set to the repository folder.

A flow's first command names its parameters: the variables that it and the files it sources read when they are defined, and replace with a default when they are not::

    parameters NAME ...

``parameters`` sets each named variable that a ``-D`` defines, in the flow's namespace. A ``-D`` name that the flow does not name is refused before anything runs, with ``soloseed: error: FLOW does not read NAME; it reads A, B, C`` and exit code 1, so ``-D jobz=4`` never runs with the default job count. A name that the flow sets itself, such as ``corner`` in a corner's own flow or ``extract`` in ``flows/tt_025C_1v80_extracted.tcl``, is not among its parameters and is refused the same way. A defined parameter that the flow then sets itself stops the run at that ``set`` with ``soloseed: error: FLOW sets NAME itself, so -D NAME has no effect; it reads ...``. A flow that never calls ``parameters`` refuses every ``-D`` once it has run.

.. list-table::
   :header-rows: 1

   * - Flows
     - Parameters
   * - ``tt_025C_1v80``, ``tt_025C_1v80_lv1v20``, ``tt_025C_1v60_hv1v95``, ``tt_025C_1v80_extracted``
     - ``jobs``, ``sample``, ``cells``, ``library``
   * - ``ss_100C_1v60_lv1v20``, ``ff_n40C_1v95_lv1v20``, ``ss_150C_1v60``
     - ``jobs``, ``sample``, ``cells``, ``library``, ``extract``
   * - ``check_capacitance``, ``check_constraints``, ``check_ranges``, ``check_paths``
     - ``jobs``, ``corner``, ``sample``, ``library``
   * - ``check_refined``
     - ``jobs``, ``corner``, ``sample``, ``library``, ``build``
   * - ``check_supply``
     - ``jobs``, ``corner``, ``sample``, ``library``, ``kit_library``
   * - ``check_mapping``
     - ``corner``, ``sample``, ``library``, ``kit_library``
   * - ``check_temperature``
     - ``corner``, ``sample``, ``library``
   * - ``check_power``
     - ``jobs``, ``corner``, ``sample``, ``library``, ``sta``
   * - ``power_report``
     - ``corner``, ``sample``, ``library``, ``kit_library``
   * - ``mc``
     - ``jobs``, ``corner``, ``sample``, ``cells``, ``library``, ``mc_cells``, ``samples``, ``first_seed``
   * - ``reference``
     - ``jobs``, ``corner``, ``sample``, ``mc_cells``, ``samples``, ``first_seed``, ``reference_samples``, ``reference_first_seed``
   * - ``proof``
     - the parameters of ``reference``, ``library`` and ``run_lanes``
   * - ``kit_corners``
     - ``jobs``, ``extract``
   * - ``kit_medians``
     - ``plain``, ``extracted``
   * - ``kit_power_medians``
     - ``library``, ``kit_library``
   * - ``check_offset``
     - ``configurations``
   * - ``check_pending``
     - none

The check flows read ``sample`` through the corner's set-up, and every corner's set-up names its sample. ``flows/corner.tcl`` stops a check run with ``-D sample=true`` at a corner whose set-up names no ``sample_cells``, rather than judge the whole library under the sample's name.

The flow is sourced in the namespace ``::flow``, into which every command of the package is imported. Scripts that the flow sources, such as the cell definitions in ``cells/``, run in the same namespace and call the commands by their plain names.

An error ends the run with exit code 1. An error raised by a soloseed command is printed to stderr as ``soloseed: error: MESSAGE``. Any other Tcl error, for example a mistyped command or a wrong number of arguments, is printed with its full Tcl stack. A flow that completes exits with code 0.

``make lib`` runs ``flows/CORNER.tcl`` with ``-D jobs=$(JOBS)``. ``CORNER`` is tt_025C_1v80 unless ``make lib CORNER=NAME`` names another corner, and ``JOBS`` defaults to the core count. A flow reads ``jobs`` when it is defined and otherwise asks ``nproc``.

Every library is a release library with a fixed sample of cells, which its corner set-up names in ``sample_cells``. Its flow (``flows/CORNER.tcl``) writes the whole library and, from the same run, the sample ``..._sample.lib`` beside it. With ``-D sample=true`` it characterises and writes the sample alone, and the project's checks read the sample library. The flows of the corners from extracted netlists extract the cells' layouts afresh, and ``-D extract=false`` makes those of ss_100C_1v60_lv1v20, ff_n40C_1v95_lv1v20 and ss_150C_1v60 read the netlists of an earlier extraction.

``make release`` runs each flow whole in the order of the table below, runs the project's checks on the whole library (and ``check_constraints`` at tt_025C_1v80, tt_025C_1v80_extracted and ss_150C_1v60, the libraries that hold the latch) into ``build/release/CORNER.checks.log``, and copies the library to ``build/release/liberty/``. It then signs off every release configuration on those copies with ``-D folder=build/release/liberty``, runs ``flows/check_offset.tcl`` on their reports and writes the output of ``flows/kit_medians.tcl`` to ``build/release/kit_medians.tsv``. Only then does it copy each library to ``liberty/`` and its sample to ``liberty/sample/``, so a failure at any earlier step leaves both folders as they were. It then runs the kit-corner study, ``flows/kit_corners.tcl``, into ``build/release/kit_corners.log``, and ``check_mapping`` and ``flows/power_report.tcl`` on the whole tt_025C_1v80 library into ``build/release/power_report.log``.

A corner's set-up in ``flows/corners`` sets the kit header it reads (``kit_header``), the limits file, ``library_cells`` (empty for every defined cell) and ``sample_cells``, and then sources ``flows/corners/release.tcl``, which chooses the cells and the library file from ``sample``. The corners from extracted netlists source ``flows/corners/release_extracted.tcl`` instead, which selects the extracted netlists and defines the cells before it sources ``release.tcl``. Thresholds, units and index grids come from the kit header, and the nominal conditions from the corner.

.. list-table::
   :header-rows: 1
   :widths: 20 14 18 24 24

   * - Corner
     - Kit header
     - Netlists
     - Library
     - Sample
   * - tt_025C_1v80
     - tt_025C_1v80
     - kit SPICE, and kit CDL for lpflow_lsbuf_lh_isowell_4
     - every defined cell
     - lpflow_lsbuf_lh_hl_isowell_tap_1, lpflow_inputiso1p_1, lpflow_inputisolatch_1, lpflow_clkbufkapwr_2, lpflow_inputiso1n_1
   * - tt_025C_1v80_lv1v20
     - tt_025C_1v80
     - as tt_025C_1v80
     - lpflow_lsbuf_lh_isowell_4, lpflow_lsbuf_lh_hl_isowell_tap_1
     - the whole library
   * - tt_025C_1v60_hv1v95
     - tt_025C_1v80
     - as tt_025C_1v80
     - lpflow_lsbuf_lh_hl_isowell_tap_1
     - the whole library
   * - tt_025C_1v80_extracted
     - tt_025C_1v80
     - extracted
     - every defined cell
     - lpflow_lsbuf_lh_isowell_4, lpflow_lsbuf_lh_hl_isowell_tap_1
   * - ss_100C_1v60_lv1v20
     - ss_100C_1v60
     - extracted
     - lpflow_lsbuf_lh_isowell_4, lpflow_lsbuf_lh_hl_isowell_tap_1
     - lpflow_lsbuf_lh_isowell_4
   * - ff_n40C_1v95_lv1v20
     - ff_n40C_1v95
     - extracted
     - lpflow_lsbuf_lh_isowell_4, lpflow_lsbuf_lh_hl_isowell_tap_1
     - lpflow_lsbuf_lh_isowell_4
   * - ss_150C_1v60
     - ss_100C_1v60
     - extracted
     - every defined cell
     - lpflow_inputiso1p_1

The cells defined are those of ``cells/sky130_fd_sc_hd/lpflow.tcl``: the six of the specification, lpflow_inputiso0n_1, lpflow_inputiso0p_1, lpflow_inputiso1n_1, lpflow_isobufsrc_1, _2, _4 and _16, and lpflow_isobufsrckapwr_16.

Files written by a run
----------------------

The run, cache and report files are placed under the folder given to ``run_char -build``, which the shipped flows set to ``build`` in the repository. The library is written where the flow tells ``write_liberty``. The files that soloseed writes itself go to a temporary name first and are then renamed, so a reader never sees a partly written file.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Path
     - Contents
   * - ``build/run/CORNER/CELL/passN/deck.sp``
     - The deck of one cell at one corner for refinement pass N. It is written only when the cache has no entry for it.
   * - ``build/run/CORNER/CELL/passN/session.log``
     - ngspice's stdout and stderr for that deck, line buffered.
   * - ``build/run/CORNER/CELL/passN/.spiceinit``
     - The ngspice settings of the session (``num_threads=1``, ``ngbehavior=hsa``, ``ng_nomodcheck``).
   * - ``build/run/CORNER/CELL/held/``
     - The session of a latch's held leakage states, run beside pass 1, with the same three files.
   * - ``build/extracted/CELL.spice``, ``CELL.tsv``
     - The netlist extracted from the cell's layout and its summary row (``extract_cell``).
   * - ``build/extracted/run/PID/CELL/``
     - Magic's log, .ext file and raw netlist of one extraction by the process PID.
   * - ``build/cache/KK/KEY.markers``
     - The marker lines of one complete session. KEY is the cache key and KK its first two characters.
   * - ``build/char/CORNER/summary.tsv``
     - One row per cell and arc with the columns ``cell``, ``arc``, ``kit_grid``, ``grid``, ``points``, ``passes``, ``worst_figure`` and ``worst_error_of_allowed``, and a last line ``# seconds`` with the run time.
   * - ``build/run/CORNER/CELL/constraints/``
     - The bisection session of a cell's constraints, run once its arcs are final.
   * - ``build/char/CORNER/constraints.tsv``
     - One row per constraint point and data edge with the columns ``cell``, ``type``, ``related_slew``, ``constrained_slew``, ``edge``, ``value`` and ``resolution``, in library units.
   * - ``build/sweep/KIND_EDGE/``
     - The sessions of one ``sweep_edge`` run.
   * - ``build/mc/CORNER/CELL/lanes/LANE/processK/``
     - The lane deck ``lane.sp``, its ``.spiceinit`` and ``lane.log`` of one lane process. A lane that is restarted gets a new process folder.
   * - ``build/mc/CORNER/CELL/samples.csv``
     - One line a sample, appended and flushed as it ends: ``seed``, ``lane``, ``status`` (``ok``, ``failed`` or ``timed_out``), ``reason`` (quoted) and one column ``ARC/SLEW/LOAD/FIGURE`` per figure of every point, in library units, empty for a sample that is not ok.
   * - ``build/mc/CORNER/CELL/run.txt``
     - The run's settings and counts as ``KEY VALUE`` lines: cell, corner, samples, first_seed, lanes, processes, points, seconds, and the clock ticks a second, the model load, the median sample and the lanes' CPU ticks with their ratio.
   * - ``build/mc/CORNER/CELL/report.txt``
     - The report of ``write_mc_report``.
   * - ``build/mc/CORNER/CELL/reference.csv``, ``reference.txt``, ``reference/seedS/``
     - The per-process reference samples, their time and CPU ticks, and the session of each seed.
   * - ``build/mc/CORNER/CELL/reproduction/seedS/``
     - The rerun of one seed by ``check_reproduction``.
   * - ``build/char/CORNER/failures.tsv``
     - The columns ``cell``, ``pass``, ``point`` and ``reason``, one row per failure. The file is always written and holds only its header line when nothing failed.
   * - ``build/lib/CORNER/*.lib``
     - The Liberty library, at the path the flow gives to ``write_liberty``.
   * - ``build/supply/CORNER/CELL/``
     - The ``deck.sp``, ``session.log`` and ``.spiceinit`` of one ``check_supply`` session.
   * - ``build/paths/CORNER/PATH/sta/``
     - The OpenSTA setup files and logs of ``check_paths`` (``path.log``, ``sdf.SLEW.log``) and the SDF file of each slew (``MODULE.SLEW.sdf``).
   * - ``build/paths/CORNER/PATH/spice/``
     - The ngspice session of one path.
   * - ``build/paths/CORNER/paths.tsv``
     - One row per path, slew and input edge with the columns ``path``, ``slew``, ``in_edge``, ``out_edge``, ``sta``, ``lookup``, ``ngspice``, ``error_pct`` and ``ngspice_transition``, times in library units.
   * - ``build/driven/CORNER/PATH/``
     - The ngspice session of one ``check_driven_paths`` path (``spice/``), the one-cell netlist ``driven.v``, and the OpenSTA setup file, log and SDF file of each edge (``sta.EDGE.log``).
   * - ``build/driven/CORNER/driven.tsv``
     - One row per driven path and edge at A with the columns ``path``, ``edge``, ``gate``, ``slew``, ``load``, ``sta``, ``lookup``, ``timed``, ``ngspice`` and ``error_pct``, times in library units and the load in its capacitance unit.
   * - ``build/refined/CORNER/CELL/FROM-TO/``
     - The ngspice session of one ``check_refined`` arc.
   * - ``build/capacitance/CORNER/CELL/``
     - The ngspice session of one ``check_capacitance`` cell.
   * - ``build/mapping/LIBRARY/``
     - The generated design, the Yosys script and log, the ``stat`` report and the mapped netlist ``mapped.v`` of ``check_mapping``.
   * - ``build/power/CORNER/CELL/``
     - The ngspice session of one ``check_power`` cell.
   * - ``build/power/sta/LIBRARY/``
     - The netlist ``design.v``, the OpenSTA setup and log (``power.setup.tcl``, ``power.log``) and ``report.txt`` of the ``report_power`` comparison of ``check_power``.
   * - ``build/power/report/LIBRARY/``
     - The OpenSTA setup, log and ``report.txt`` of ``flows/power_report.tcl``.
   * - ``build/ranges/CORNER/CELL/END/``
     - The ngspice session of one level shifter at one end (``low`` or ``high``) of its input range, from ``check_ranges``.
   * - ``build/ranges/CORNER/ranges.tsv``
     - One row per level shifter, range end and output edge with the columns ``cell``, ``end``, ``input_volts``, ``output_edge`` and ``delay_s``.

A session's folder is deleted and made afresh before ngspice starts in it. ``kit_grid`` and ``grid`` in the summary give the table size as rows by columns (for example ``7x7``) before and after refinement. ``points`` counts the arc points simulated for the arc and ``worst_error_of_allowed`` is the largest interpolation error found in the last check, as a share of the error allowed there.

Marker lines
------------

Every deck prints marker lines with ngspice's ``echo``. The lines of ``run_char`` decks come from the templates in ``decks/``. A marker line starts with its name and carries ``name=value`` pairs. Times are in seconds, charges in coulombs and levels in volts, as ngspice prints them.

.. list-table::
   :header-rows: 1
   :widths: 22 38 40

   * - Marker
     - Fields
     - Printed
   * - ``SOLOSEED_LOADED``
     - none
     - At the top of the ``.control`` block, once the models and the cell are loaded.
   * - ``SOLOSEED_BEGIN``
     - ``point``
     - Before the first command of each point.
   * - ``SOLOSEED_EDGE``
     - ``point``, ``edge``, ``delay``, ``slew``, ``charge``, ``level_start``, ``level_end``, and ``q_PIN``, ``i_PIN`` and ``window`` for the power sources
     - After the measurements of each edge of an arc point. ``edge`` is ``a`` for the rising input edge and ``b`` for the falling one.
   * - ``SOLOSEED_LEAK``
     - ``point``, ``edge``, ``level_PIN`` for every output, ``i_PIN`` for every ``pg_pin``
     - After the operating point of each leakage state, where ``edge`` is ``op``.
   * - ``SOLOSEED_INPUT``
     - ``point``, ``edge``, ``level_start``, ``level_end``, ``level_low``, ``level_high``, and the power-source fields of ``SOLOSEED_EDGE``
     - After each edge of an input-energy point. ``level_low`` and ``level_high`` are the output's lowest and highest voltage over the window.
   * - ``SOLOSEED_PIN``
     - ``point``, ``edge``, ``charge``, and the power-source fields of ``SOLOSEED_EDGE``
     - After each edge of an input-energy point of a cell without outputs, in characterisation and in ``check_power``. ``charge`` is the integral of the input source's current over the window, from which characterisation takes the pin's capacitance at its fastest transition.
   * - ``SOLOSEED_ENERGY``
     - ``point``, ``edge``, ``level_end``, and the power-source fields of ``SOLOSEED_EDGE``
     - After each edge of an energy point of ``check_power``.
   * - ``SOLOSEED_STATE``
     - ``point``, ``edge``, ``level_PIN`` for every output, ``i_PIN`` for the power sources
     - After the operating point of each leakage state of ``check_power``, where ``edge`` is ``op``.
   * - ``SOLOSEED_CLAMP``
     - ``point``, ``edge``, ``level_start``, ``level_end``
     - After each edge of each clamp point of an isolation cell.
   * - ``SOLOSEED_LEVEL``
     - ``point``, ``edge``, and one field per output named after the pin, or on a cell without outputs ``i_PIN`` for every ``pg_pin``
     - After the operating point of each input vector of a ``check_supply`` deck, where ``edge`` is ``dc``, or after a vector that closes a latch has stored 0 or 1, where ``edge`` is ``store0`` or ``store1``.
   * - ``SOLOSEED_PATH``
     - ``point``, ``edge``, ``delay``, ``slew``, ``level_start``, ``level_end``
     - After each point of a path deck. ``edge`` is ``rise`` or ``fall``, the edge at the driven port.
   * - ``SOLOSEED_CHARGE``
     - ``point``, ``edge``, ``charge``, ``level_start``, ``level_end``, ``current_end``
     - After each edge of a ``check_capacitance`` point. ``charge`` is the integral of the driver resistor's current into the pin, the levels are the pin's voltage at the edge start and at the window end, and ``current_end`` is the resistor's current at the window end.
   * - ``SOLOSEED_START``, ``SOLOSEED_DONE``
     - ``seed``
     - Before and after each sample of a lane deck. Seed 0 is the nominal sample.
   * - ``SOLOSEED_BISECT``
     - ``point``, ``edge``, ``value``, ``low``, ``status``, ``reference``, ``bracket_low``, ``bracket_high``
     - After each bisection of a constraint point. ``edge`` is the data edge (``rise`` or ``fall``, for a pulse width the data's new value). ``value`` is the least passing offset found and ``low`` the greatest failing one. ``status`` is 1 when the bracket straddled the answer and 0 when it did not, even widened. ``reference`` is the early data's delay of a setup, else 0.
   * - ``SOLOSEED_SWEEP``, ``SOLOSEED_REFERENCE``
     - ``trial``, ``offset``, ``stored``, ``crossed``, ``delay``, ``glitch``
     - After each offset of a ``sweep_edge`` deck, and after its early-data transient of a setup.
   * - ``SOLOSEED_STA``, ``SOLOSEED_SDF``
     - ``slew``, ``in_edge``, ``out_edge``, ``arrival``
     - Printed by the OpenSTA scripts in ``sta/`` for each slew and input edge, the arrival in library time units, timed from the library or from the SDF.
   * - ``SOLOSEED_END``
     - ``points``, or ``vectors`` in a ``check_supply`` deck
     - Once, after the last point, with the number of points or vectors in the deck.

``delay`` is the time from the input threshold crossing to the output threshold crossing. ``slew`` is the output's time between its slew thresholds, before the derate is applied. ``charge`` is the integral of the current through the input's source ``vpin_PIN``, which is negative on a rising edge. ``level_start`` and ``level_end`` are the output voltage when the input edge starts and at the end of the measurement window. A ``SOLOSEED_LEVEL`` field gives the output's DC voltage. The power sources are the cell's power pins and n-well pins. ``q_PIN`` is the integral of the current through the source ``vrail_PIN`` over the energy window, ``i_PIN`` the current through it at time 0, which is that of the starting operating point (of the operating point itself in ``SOLOSEED_LEAK``), and ``window`` the window's length. ngspice gives a source's current as flowing into its positive terminal, so a source that delivers power shows a negative current.

Errors common to every command
------------------------------

Options are read in pairs after the positional arguments. The messages below can come from any command that reads options or needs an earlier step.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Message
     - Raised when
   * - ``COMMAND: options come in pairs, got: ARGS``
     - An option has no value.
   * - ``COMMAND: unknown option NAME (expected one of ...)``
     - The option is not one of the command's options. The message lists them.
   * - ``COMMAND: missing option NAME``
     - A required option is not given.
   * - ``no kit: call set_kit first``
     - A kit file is needed before ``set_kit``.
   * - ``no Liberty header: call read_liberty_header first``
     - A header value is needed before ``read_liberty_header``.
   * - ``no corner: call set_corner first``
     - A command that needs the corner runs before ``set_corner``.
   * - ``no limits: call read_limits first``
     - A bound is needed before ``read_limits``.
   * - ``no refinement offset: call set_refinement first``
     - ``run_char`` runs before ``set_refinement``.
   * - ``unknown cell CELL``
     - A command names a cell that ``define_cell`` has not defined.
   * - ``cannot read PATH``
     - A file the command must read is missing or unreadable.

set_kit
-------

::

    set_kit NAME ?-library LIBRARY? ?-root FOLDER?

Selects the installed kit ``NAME`` and one of its standard-cell libraries. The kit's files are located from the kit folder, and the command returns the kit name.

.. list-table::
   :header-rows: 1
   :widths: 15 20 20 45

   * - Option
     - Value
     - Default
     - Meaning
   * - ``-library``
     - library name
     - ``sky130_fd_sc_hd``
     - The cell library under ``libs.ref``.
   * - ``-root``
     - folder
     - ``$PDK_ROOT``
     - The folder that holds the installed kits.

The files used later are the combined model library ``libs.tech/combined/sky130.lib.spice``, and under ``libs.ref/LIBRARY`` the kit SPICE ``spice/LIBRARY.spice``, the LEF ``lef/LIBRARY.lef`` and the Liberty folder ``lib``. Of these files only the model library is checked here, and the SPICE and LEF files are first read by ``define_cell``.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Message
     - Raised when
   * - ``set_kit: PDK_ROOT is not set and no -root was given``
     - Neither ``-root`` nor ``PDK_ROOT`` names the kit folder.
   * - ``set_kit: kit NAME is not installed under ROOT (installed: ...)``
     - ``ROOT/NAME`` is no folder. The message lists the folders found.
   * - ``set_kit: kit NAME has no cell library LIBRARY (PATH)``
     - The kit has no ``libs.ref/LIBRARY`` folder.
   * - ``set_kit: kit NAME has no combined model library (PATH)``
     - The combined model library is missing.

kit_get
-------

::

    kit_get KEY

Returns one fact of the kit selected by ``set_kit``, so that a flow can name a kit file. It takes no options. ``KEY`` is ``name``, ``root``, ``library``, ``reference`` (the library's ``libs.ref`` folder), ``models``, ``spice``, ``cdl``, ``lef`` or ``lib`` (the Liberty folder). It raises ``no kit: call set_kit first`` before ``set_kit``.

read_liberty_header
-------------------

::

    read_liberty_header FILE ?-cells LIST?

Reads the library-level attributes, units, ``voltage_map`` entries, ``operating_conditions``, ``lu_table_template`` and ``power_lut_template`` groups of a kit library and returns the library name. Of a ``power_lut_template`` the sizes of its indices are kept, which ``write_liberty`` matches with its power tables. When a kit is set, a relative ``FILE`` that does not exist in the current folder is looked up in the kit's Liberty folder. The index grids of a kit cell are read when an arc first needs them. No table value of the kit reaches the written library.

.. list-table::
   :header-rows: 1
   :widths: 15 20 20 45

   * - Option
     - Value
     - Default
     - Meaning
   * - ``-cells``
     - list of cell names
     - empty
     - Kit cells whose index grids are read at once.

The header must hold ``time_unit``, ``capacitive_load_unit``, the rise and fall forms of ``input_threshold_pct``, ``output_threshold_pct``, ``slew_lower_threshold_pct`` and ``slew_upper_threshold_pct``, and ``slew_derate_from_library``, ``nom_voltage``, ``nom_temperature`` and ``nom_process``. ``time_unit`` must be in ps, ns or us, and ``capacitive_load_unit`` in ff or pf. ``voltage_unit`` (V or mV) and ``leakage_power_unit`` (W, mW, uW, nW or pW) set the units of energy and leakage. They are read when ``run_char`` reduces the first pass, and any other unit fails every cell with ``KEY 'TEXT' is not understood``.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Message
     - Raised when
   * - ``PATH: the library header has no KEY``
     - A required attribute is missing.
   * - ``PATH: time_unit 'UNIT' is not understood``
     - The time unit is not a number followed by ps, ns or us.
   * - ``PATH: capacitive_load_unit 'ARGS' is not understood``
     - The capacitance unit is not a number followed by ff or pf.
   * - ``PATH: no cell group, so no library header can be told apart``
     - The file holds no cell group.
   * - ``PATH: expected one library group``
     - The header does not hold exactly one library group.
   * - ``PATH: no cell CELL``
     - A cell of ``-cells``, or the kit cell of an arc, is not in the file.
   * - ``PATH:LINE: ...``
     - The Liberty text cannot be parsed at that line.

read_limits
-----------

::

    read_limits FILE

Reads the ``[limits]`` table of a sign-off limits file and returns its keys and values. It takes no options. Every line of that table must be ``KEY = NUMBER``, and comments after ``#`` are ignored. Other tables of the file are skipped. The refinement uses two keys.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Key
     - Meaning
   * - ``arc_error_pct``
     - The sign-off's delay and transition bound as a percentage of the simulated value.
   * - ``arc_error_ps``
     - The sign-off's least bound in picoseconds. The bound at a value is the larger of the two.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Message
     - Raised when
   * - ``PATH:N: limit line 'LINE' is not KEY = NUMBER``
     - A line of ``[limits]`` is not a key and one number.
   * - ``PATH: [limits] has no KEY``
     - ``arc_error_pct`` or ``arc_error_ps`` is missing.

set_refinement
--------------

::

    set_refinement -offset_share SHARE -offset_run TEXT ?-passes N?

Sets the number of refinement passes and the share of the sign-off bound that is set aside for the offset between these decks and the sign-off's own at grid points. The refinement target is described in *Characterisation method*, section Grid refinement.

.. list-table::
   :header-rows: 1
   :widths: 15 20 20 45

   * - Option
     - Value
     - Default
     - Meaning
   * - ``-passes``
     - positive integer
     - ``3``
     - The most sessions per cell. A miss left after the last pass fails the cell.
   * - ``-offset_share``
     - number from 0 up to but not including 1
     - required
     - The share of the bound set aside for the grid-point offset.
   * - ``-offset_run``
     - text
     - required
     - Where the share comes from. ``check_offset`` prints it.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Message
     - Raised when
   * - ``set_refinement: -passes must be a positive integer``
     - ``-passes`` is not an integer of 1 or more.
   * - ``set_refinement: -offset_share must be at least 0 and below 1``
     - ``-offset_share`` is not a number in that range.

set_corner
----------

::

    set_corner NAME -process SECTION -temp CELSIUS -rails {RAIL VOLTS ...}

Sets the corner for every later command and returns its name. The name is used for the run, cache and report folders and for the written ``operating_conditions``. A temperature below -40 C or above 125 C, the range over which the kit's models are characterised, is accepted and flagged as extrapolated: the run prints ``soloseed: NAME at T C lies outside the models' range of -40 to 125 C, so its figures are extrapolated``, and ``write_liberty`` writes the same sentence as a comment above the library group and as the library's ``comment`` attribute. -40 C and 125 C themselves are not flagged.

.. list-table::
   :header-rows: 1
   :widths: 15 20 20 45

   * - Option
     - Value
     - Default
     - Meaning
   * - ``-process``
     - ``tt``, ``ss``, ``ff``, ``sf``, ``fs`` or one of them with ``_mm``
     - required
     - The section of the combined model library.
   * - ``-temp``
     - number
     - required
     - The simulation temperature in C.
   * - ``-rails``
     - pairs of rail name and volts
     - required
     - The voltage of every rail. A cell's ``pg_pin`` finds its voltage here by its voltage name.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Message
     - Raised when
   * - ``set_corner: process 'SECTION' is not a section of the combined model library``
     - ``-process`` is not one of the listed sections.
   * - ``set_corner: temperature 'VALUE' is not a number``
     - ``-temp`` is not a number.
   * - ``set_corner: -rails takes pairs of rail and volts``
     - ``-rails`` is empty or has an odd count of words.
   * - ``set_corner: rail RAIL has voltage 'VALUE'``
     - A rail's voltage is not a number.

define_cell
-----------

::

    define_cell NAME -pg_pins LIST -pins LIST ?option value ...?

Defines a cell under its kit name and returns the name. The subcircuit ``NAME`` is read from the netlist, and every port must be a pin or a ``pg_pin`` of the definition. Defining a cell again replaces the earlier definition and its arcs.

.. list-table::
   :header-rows: 1
   :widths: 15 25 15 45

   * - Option
     - Value
     - Default
     - Meaning
   * - ``-pg_pins``
     - list of ``{PIN PG_TYPE ?VOLTAGE_NAME? ?BIAS_PIN?}``
     - required
     - The power and ground pins. ``PG_TYPE`` is ``primary_power``, ``primary_ground``, ``backup_power``, ``backup_ground``, ``nwell``, ``pwell``, ``deepnwell`` or ``deeppwell``. ``VOLTAGE_NAME`` defaults to the pin name and must be a rail of the corner. ``BIAS_PIN`` is a well ``pg_pin`` of the cell, written as ``related_bias_pin``.
   * - ``-pins``
     - list of ``{PIN DIRECTION POWER GROUND}``
     - required
     - The signal pins. ``DIRECTION`` is ``input`` or ``output``. ``POWER`` and ``GROUND`` name the pin's related ``pg_pins``, whose rails set its drive levels and thresholds. A cell with no signal pin (a decap) gives ``-pins {}``.
   * - ``-netlist``
     - ``spice``, ``cdl`` or a SPICE file
     - ``spice``
     - Where the subcircuit is read. ``spice`` reads the kit SPICE and ``cdl`` the kit CDL, converted to ngspice as described below. After ``set_netlist_source extracted`` this is the schematic that the extracted netlist is brought in line with.
   * - ``-joined``
     - list of ports
     - empty
     - Nets drawn in more than one piece in the cell's layout, which the row joins. Read only when the cell is extracted.
   * - ``-rail_map``
     - pairs of ``pg_pin`` and corner rail
     - each ``pg_pin`` to the rail of its ``VOLTAGE_NAME``
     - The corner rail that each ``pg_pin`` is wired to in every deck. The deck's supplies, the drive levels of the inputs and every measurement threshold are taken from this one map. A pair given here replaces the default of that ``pg_pin``.
   * - ``-level_shifter``
     - dict with ``type``, ``data``, ``input_voltage_range``, ``output_voltage_range``, ``source`` and optionally ``main_rail``
     - empty
     - The level-shifter data. ``type`` is ``LH``, ``HL`` or ``HL_LH`` and is written as ``level_shifter_type``. ``data`` is the input written with ``level_shifter_data_pin`` and with ``input_signal_level``, the ``VOLTAGE_NAME`` of its related power pin. The two ranges are rising pairs of volts, written as given. ``source`` names the document the ranges come from and is not written. ``main_rail`` (default ``VPWR``) is a ``primary_power`` pin, written with ``std_cell_main_rail``. The output's ``power_down_function`` then also holds the data pin's power pin.
   * - ``-functions``
     - pairs of output and Liberty function
     - empty
     - The function of every output, written as given.
   * - ``-isolation``
     - dict with ``enable``, ``enable_state``, ``condition``, ``data``, ``output``, ``clamp``
     - empty
     - The isolation data. ``enable``, ``data`` and ``output`` are pins, ``enable_state`` is 0 or 1, ``condition`` is the Liberty expression written as ``isolation_enable_condition`` and as the clamp function, and ``clamp`` is ``0``, ``1`` or ``latch``. Where the output's related power pin differs from the data pin's, the clamp is also checked with the data pin's rail at 0 V (*Characterisation method*, section Clamp check).
   * - ``-latch``
     - dict with ``state``, ``state_n``, ``data_in``, ``enable`` and optionally ``storage``
     - empty
     - A level-sensitive latch, open while ``enable`` is high, written as the ``latch`` group with ``data_in`` and ``enable``. The enable pin is written with ``clock : true``. An output's function names ``state`` or ``state_n``. ``storage`` is the pair of internal nodes of the subcircuit that hold the state and its complement, in that order, as the netlist names them (``{a_629_21# a_476_47#}`` for lpflow_inputisolatch_1, in the kit netlist and in the extracted one). The held leakage states are solved with a ``.nodeset`` on these nodes (*Characterisation method*, section Leakage and internal energy), and without them a held state that loses its value fails the cell.
   * - ``-always_on``
     - ``true``, ``false`` or a list of pins
     - ``false``
     - ``true`` writes ``always_on : true`` in the cell group, for a cell that stays on whole. A list of signal pins writes it in the group of each listed pin and not in the cell group, for a cell of which only those pins stay on while its primary power is off (``{SLEEP X}`` for lpflow_isobufsrckapwr_16, whose A is on ``VPWR``).
   * - ``-drive_kohm``
     - positive number
     - ``15``
     - The output resistance in kilohm assumed when the simulation window is sized.
   * - ``-kit_cell``
     - kit cell name
     - ``NAME``
     - The kit cell whose tables give the arcs' grids.
   * - ``-footprint``
     - name without quotes, backslashes or spaces
     - the kit cell's
     - The ``cell_footprint`` written for the cell. By default it is the ``cell_footprint`` of the kit cell in the kit header, which names the cell's drive family (``sky130_fd_sc_hd__isobufsrc`` for every drive of lpflow_isobufsrc).
   * - ``-area``
     - number
     - from the LEF
     - The cell area. By default it is the width times the height of the ``SIZE`` of the cell's ``MACRO`` in the kit LEF.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Message
     - Raised when
   * - ``define_cell NAME: unknown pin PIN (the netlist has ...)``
     - A pin or ``pg_pin`` is not a port of the subcircuit.
   * - ``define_cell NAME: netlist port PORT is neither a pin nor a pg_pin``
     - A port of the subcircuit is not defined.
   * - ``define_cell NAME: pin PIN is related to 'RAIL', which is no pg_pin of the cell``
     - A signal pin names a power or ground pin that is not in ``-pg_pins``.
   * - ``define_cell NAME: pg_pin PIN has pg_type 'TYPE'``
     - The ``pg_type`` is not one of the listed types.
   * - ``define_cell NAME: pg_pin PIN has related_bias_pin 'BIAS', which is no well pg_pin of the cell``
     - ``BIAS_PIN`` is not a ``pg_pin`` of the cell with a well ``pg_type``.
   * - ``define_cell NAME: pin PIN has direction 'DIRECTION'``
     - The direction is not ``input`` or ``output``.
   * - ``define_cell NAME: output PIN has no function``
     - An output is missing from ``-functions``.
   * - ``define_cell NAME: a function is given for PIN, which is no output``
     - ``-functions`` names an input or an unknown pin.
   * - ``define_cell NAME: -isolation needs KEY``
     - A key of ``-isolation`` is missing.
   * - ``define_cell NAME: clamp is 0, 1 or latch``
     - The ``clamp`` value is another word.
   * - ``define_cell NAME: isolation KEY pin PIN is unknown``
     - ``enable``, ``data`` or ``output`` is not a pin of the cell.
   * - ``define_cell NAME: isolation enable_state is 0 or 1``
     - ``enable_state`` is another value.
   * - ``define_cell NAME: -always_on is true, false or a list of pins, and PIN is no pin of the cell``
     - ``-always_on`` is no boolean and names a word that is not a signal pin of the cell.
   * - ``define_cell NAME: -drive_kohm must be a positive number``
     - ``-drive_kohm`` is not a number above 0.
   * - ``define_cell NAME: -footprint is a name without quotes, backslashes or spaces, not 'VALUE'``
     - ``-footprint`` holds a character that would break its quoted string.
   * - ``define_cell NAME: -netlist is spice, cdl or a readable SPICE file, not 'VALUE'``
     - ``-netlist`` is neither ``spice``, ``cdl`` nor a readable file.
   * - ``define_cell NAME: -joined names NET, which is no port of the cell``
     - A net of ``-joined`` is not a port of the schematic.
   * - ``define_cell NAME: -rail_map takes pairs of pg_pin and rail``
     - ``-rail_map`` holds an odd number of words.
   * - ``define_cell NAME: -rail_map names PIN, which is no pg_pin of the cell``
     - A ``-rail_map`` pair names a pin outside ``-pg_pins``.
   * - ``define_cell NAME: -level_shifter needs KEY``
     - A key of ``-level_shifter`` is missing.
   * - ``define_cell NAME: level_shifter type is LH, HL or HL_LH``
     - ``type`` is another word.
   * - ``define_cell NAME: level_shifter data pin PIN is no input``
     - ``data`` is an output or unknown.
   * - ``define_cell NAME: KEY is a rising pair of positive volts, not 'VALUE'``
     - A range is not two numbers, the first above 0 and below the second.
   * - ``define_cell NAME: main rail PIN is no primary_power pg_pin``
     - ``main_rail`` names another pin.
   * - ``PATH: no subcircuit NAME``
     - The netlist has no ``.subckt NAME``.
   * - ``PATH: subcircuit NAME has no .ends``
     - The subcircuit is not closed.
   * - ``define_cell NAME: -latch needs KEY, a name``
     - A key of ``-latch`` is missing or not a name.
   * - ``define_cell NAME: latch KEY PIN is no input``
     - ``data_in`` or ``enable`` is not an input.
   * - ``define_cell NAME: the latch's data_in and enable are one pin``
     - Both keys name the same pin.
   * - ``define_cell NAME: latch KEY NAME is the name of a pin``
     - ``state`` or ``state_n`` is a pin name.
   * - ``define_cell NAME: latch storage is the pair of internal nodes that hold the state and its complement``
     - ``storage`` is not two node names of letters, digits, ``_``, ``#`` and ``.``.
   * - ``PATH:LINE: MESSAGE``
     - A line of the kit CDL cannot be converted (see below).
   * - ``LEF: no MACRO NAME``
     - ``-area`` is not given and the kit LEF has no macro of the cell.
   * - ``LEF:LINE: MACRO NAME has no SIZE``
     - The macro has no ``SIZE`` statement.

The kit CDL is converted line by line. Continuation lines are joined and comment lines are dropped. Each MOSFET line ``MNAME D G S B MODEL KEY=VALUE ...`` becomes the instance ``XMNAME D G S B sky130_fd_pr__MODEL ...`` of the model subcircuit. The parameters ``w``, ``l``, ``m``, ``mult``, ``nf``, ``sa``, ``sb``, ``sd``, ``ad``, ``as``, ``pd``, ``ps``, ``nrd`` and ``nrs`` keep their values, which are in microns as the models' scale expects, and ``topography``, ``area`` and ``perim`` are dropped. A line of any other element, a MOSFET line with fewer than six fields, a parameter that is not ``KEY=VALUE``, an unknown key, a value that is not a number (other than ``topography=normal``) and a missing ``.ends`` fail with the file, the line number and the line.

level_shifter_cells
-------------------

::

    level_shifter_cells TYPES

Returns the defined cells whose ``-level_shifter`` type is one of ``TYPES`` (``LH``, ``HL`` or ``HL_LH``), in the order of their definitions. The dual-rail corners set ``library_cells`` to ``[level_shifter_cells {LH HL_LH}]`` and the high-to-low corner to ``[level_shifter_cells HL_LH]``, after the cells are defined, so a level shifter added to ``cells/sky130_fd_sc_hd/lpflow.tcl`` joins every corner of its kind. A type outside the three fails with ``level_shifter_cells: type is LH, HL or HL_LH, not 'TYPE'``.

set_netlist_source
------------------

::

    set_netlist_source SOURCE ?-build FOLDER? ?-extract BOOLEAN?

Selects the netlist that every following ``define_cell`` characterises and returns ``SOURCE``. With ``schematic``, the default, it is the netlist that ``-netlist`` names. With ``extracted``, ``define_cell`` reads that schematic and then either extracts the cell's layout with ``extract_cell`` or reads the netlist an earlier extraction wrote. The method is described in *Characterisation method*, section Netlists from layout.

.. list-table::
   :header-rows: 1
   :widths: 15 20 20 45

   * - Option
     - Value
     - Default
     - Meaning
   * - ``-build``
     - folder
     - ``build``
     - The folder under which ``extracted/`` is written or read.
   * - ``-extract``
     - boolean
     - ``true``
     - ``true`` runs Magic for every cell. ``false`` reads ``FOLDER/extracted/CELL.spice`` as the library's own flow wrote it, and fails when the file is missing or its ports are not the schematic's.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Message
     - Raised when
   * - ``set_netlist_source: the source is schematic or extracted, not 'SOURCE'``
     - ``SOURCE`` is another word.
   * - ``set_netlist_source: -extract is true or false, not 'VALUE'``
     - ``-extract`` is no boolean.
   * - ``CELL: no extracted netlist PATH (the library's own flow extracts it)``
     - ``-extract false`` and the file is missing.
   * - ``CELL: the ports of PATH are not the schematic's (PORTS)``
     - ``-extract false`` and the file's ports differ from the schematic's.

extract_cell
------------

::

    extract_cell CELL -schematic SUBCKT ?-joined LIST? ?-build FOLDER? ?-mag FILE? ?-magicrc FILE?

Extracts one cell from the kit's layout with Magic, writes ``FOLDER/extracted/CELL.spice`` and ``FOLDER/extracted/CELL.tsv``, and returns the netlist as ``define_cell`` reads a subcircuit. ``define_cell`` calls it after ``set_netlist_source extracted``. ``SUBCKT`` is the schematic as a dict with ``text`` and ``ports``, as the SPICE and CDL readers return it.

.. list-table::
   :header-rows: 1
   :widths: 15 20 20 45

   * - Option
     - Value
     - Default
     - Meaning
   * - ``-schematic``
     - subcircuit dict
     - required
     - The schematic that gives the port order and the NMOS body pin.
   * - ``-joined``
     - list of nets
     - empty
     - Nets drawn in pieces that are joined by name.
   * - ``-build``
     - folder
     - ``build``
     - The folder of ``extracted/`` and of the run folder ``extracted/run/PID/CELL``, PID being the process's id.
   * - ``-mag``
     - file
     - the kit's ``mag/CELL.mag``
     - The layout read.
   * - ``-magicrc``
     - file
     - the kit's ``libs.tech/magic/sky130A.magicrc``
     - Magic's technology set-up.

Continuation lines (``+``) of the raw netlist are joined to the line before them before it is read, and each joined line keeps the number of its first line. The netlist must then hold the schematic's transistors device for device, as *Characterisation method*, section Netlists from layout, describes, or the cell fails.

``CELL.tsv`` holds one row with the columns ``cell``, ``devices``, ``wiring_ff`` (the sum of every capacitor kept, in fF), ``dropped_nets``, ``dropped_ff``, ``joined``, ``magic_substrate`` and ``body_pin``. The run folder keeps Magic's log ``magic.log``, its .ext file and the raw netlist ``raw.spice``.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Message
     - Raised when
   * - ``extract_cell CELL: no readable layout (PATH)``, ``no readable Magic set-up (PATH)``
     - The .mag file or the magicrc is missing.
   * - ``extract_cell CELL: Magic failed ...``, ``Magic ended without extracting the cell``, ``Magic wrote no FILE``
     - Magic exits non-zero, reports an error of the script, does not print its end line or writes no .ext file or netlist. The message names the log.
   * - ``PATH:LINE: unknown .ext line 'LINE'``, ``garbled KIND line``, ``PATH: no substrate line``
     - The .ext file holds a record of no known kind, a ``port``, ``node`` or ``substrate`` record without a quoted name, or no substrate.
   * - ``PATH:LINE: unexpected line 'LINE'`` and the device and capacitor messages
     - The raw netlist holds anything but one ``.subckt`` of the cell, devices with four nodes and a kit model and numeric parameters, capacitors of two nodes in femtofarads, and ``.ends``.
   * - ``extract_cell CELL: NET is drawn in N pieces, and the cell does not join it``
     - A net is split and not in ``-joined``.
   * - ``extract_cell CELL: NET is joined, but it is not drawn in pieces``
     - A net of ``-joined`` is drawn whole.
   * - ``extract_cell CELL: the schematic's NMOS bodies are on ..., not on one pin``
     - The schematic's NMOS bodies are not all on one port.
   * - ``extract_cell CELL: NMOS NAME has its body on NET, not PIN``
     - An extracted NMOS body is off the substrate.
   * - ``extract_cell CELL: the extracted netlist lacks the schematic's port PORT``, ``has port PORT, which the schematic lacks``
     - The ports differ.
   * - ``PATH:LINE: continuation 'LINE' has no line before it``
     - The raw netlist starts with a continuation line.
   * - ``extract_cell CELL: the schematic has N devices and the extraction M``
     - The transistor counts differ once ``m`` and ``mult`` are expanded.
   * - ``extract_cell CELL: schematic device DEVICE has no match in the extraction, nor extracted device DEVICE in the schematic``
     - A transistor differs in model, width, length or the place of its nets. Each DEVICE is written as ``NAME (MODEL w=W l=L, drain D, gate G, source S, body B)``.
   * - ``extract_cell CELL: the KIND line 'LINE' is no transistor``, ``the KIND line 'LINE' gives no w and l``, ``'TEXT' is not a SPICE number``
     - A line of the schematic or the extraction (KIND) is not a transistor instance of six fields or more with its ``w`` and ``l``, or a ``w``, ``l``, ``m`` or ``mult`` value cannot be read.

define_arc
----------

::

    define_arc CELL -from PIN -to PIN ?-sense SENSE? ?option value ...?

Defines a timing arc or a constraint of a defined cell. A delay arc (``combinational`` or ``rising_edge``) returns ``FROM-TO``, and a constraint (``setup_falling``, ``hold_falling`` or ``min_pulse_width``) returns ``TYPE-TO``. The arc's grid starts from the kit's index values. Every ``cell_rise``, ``cell_fall``, ``rise_transition`` and ``fall_transition`` table of the kit cell's timing group with the same pin, related pin and timing type adds its ``index_1`` (input transition) and ``index_2`` (output load) values, in library units. Every input other than ``-from`` must be held by ``-when``, so no input of the deck floats.

.. list-table::
   :header-rows: 1
   :widths: 15 25 15 45

   * - Option
     - Value
     - Default
     - Meaning
   * - ``-from``
     - input pin
     - required
     - The switching input.
   * - ``-to``
     - output pin
     - required
     - The output.
   * - ``-sense``
     - ``positive_unate``, ``negative_unate`` or ``non_unate``
     - required for a delay arc
     - The timing sense. A positive-unate output rises on the rising input edge. A ``rising_edge`` arc is ``non_unate``, and a constraint takes no sense.
   * - ``-type``
     - ``combinational``, ``rising_edge``, ``setup_falling``, ``hold_falling`` or ``min_pulse_width``
     - ``combinational``
     - The timing type. A ``rising_edge`` arc runs from the enable of the cell's latch to its output. A setup or hold runs from the enable (``-from``) to the latch data (``-to``), and a pulse width from the enable to itself.
   * - ``-when``
     - pairs of input and ``0`` or ``1``
     - empty
     - The state of every other input, held at the pin's ground or power rail.
   * - ``-grid``
     - kit cell name
     - the cell's ``-kit_cell``
     - The kit cell whose tables give the grid.
   * - ``-index_1``
     - list of positive numbers
     - empty
     - Input transitions used instead of the kit's.
   * - ``-index_2``
     - list of positive numbers
     - empty
     - Output loads used instead of the kit's.

When ``-index_1`` and ``-index_2`` are given, the kit grid is not read and ``-grid`` has no effect. They are given together, with two or more values each, for a delay arc. A ``rising_edge`` arc needs no ``-when`` for the latch data, which its deck moves itself.

A constraint takes its grid from the kit's ``rise_constraint`` and ``fall_constraint`` tables of the same pin, related pin and timing type, ``index_1`` over the enable's slew and ``index_2`` over the data's. A pulse width has ``index_1`` alone. Constraint grids are not refined.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Message
     - Raised when
   * - ``unknown cell CELL``
     - The cell is not defined.
   * - ``define_arc CELL: -from PIN is no input of the cell``
     - ``-from`` is unknown or an output.
   * - ``define_arc CELL: -to PIN is no output of the cell``
     - ``-to`` is unknown or an input.
   * - ``define_arc CELL: -sense of a TYPE arc is SENSES, not 'SENSE'``
     - ``-sense`` does not fit the arc type.
   * - ``define_arc CELL: -type is combinational, rising_edge, setup_falling, hold_falling or min_pulse_width, not 'TYPE'``
     - ``-type`` is another word.
   * - ``define_arc CELL: a rising_edge arc starts at the enable of the cell's latch``
     - The cell has no latch, or ``-from`` is not its enable.
   * - ``define_arc CELL: a TYPE constraint is related to the enable of the cell's latch``
     - The cell has no latch, or ``-from`` is not its enable.
   * - ``define_arc CELL: a TYPE constraint is on PIN, not on TO``
     - ``-to`` is not the latch data (setup, hold) or the enable (pulse width).
   * - ``define_arc CELL: a TYPE constraint takes no -sense and no -when``
     - A constraint is given a sense or held inputs.
   * - ``define_arc CELL: no constraint grid for TYPE of TO against FROM (kit cell 'KIT')``
     - The kit cell has no matching constraint table, or a pulse width has an ``index_2``.
   * - ``define_arc CELL: -when names PIN, which is no other input``
     - ``-when`` names an output, an unknown pin or the ``-from`` pin.
   * - ``define_arc CELL: -when gives PIN the state 'STATE'``
     - A held state is not 0 or 1.
   * - ``define_arc CELL: -when does not hold input PIN``
     - An input other than ``-from`` is not in ``-when``.
   * - ``define_arc CELL: -index_1 and -index_2 are given together or not at all``
     - Only one of them is given.
   * - ``define_arc CELL: index value 'VALUE' is not a positive number``
     - ``-index_1`` or ``-index_2`` holds another value.
   * - ``define_arc CELL: no grid of two or more values in each axis for FROM to TO (kit cell 'KIT')``
     - The kit cell has no matching table, or an axis has fewer than two values.

run_char
--------

::

    run_char ?-cells LIST? ?-jobs N? ?-build FOLDER?

Characterises the cells at the current corner and returns the number of cells. For every cell it writes one deck per pass, runs ngspice or takes the session from the cache, reduces the marker lines and refines the grid, as described in *Characterisation method*. It then writes ``summary.tsv`` and ``failures.tsv``. A failure in one cell does not stop the others, and a failed cell keeps no result. When any cell failed, every failure is printed to stderr as ``soloseed: failed: CELL, PASS, POINT, REASON`` and the command raises an error after the reports are written.

.. list-table::
   :header-rows: 1
   :widths: 15 20 20 45

   * - Option
     - Value
     - Default
     - Meaning
   * - ``-cells``
     - list of defined cells
     - every defined cell
     - The cells to characterise, in definition order by default.
   * - ``-jobs``
     - positive integer
     - ``1``
     - The most ngspice sessions running at once, one thread each.
   * - ``-build``
     - folder
     - ``build``
     - The folder that receives the run, cache and report files.

Each cell prints ``soloseed: cache hit CELL pass N (P points)`` or ``soloseed: cache miss CELL pass N (P points)`` for every pass, and ``soloseed: CELL pass N ran in S s`` when its session completes. A latch's held leakage states print the same lines with ``held states`` in place of ``pass N``.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Message
     - Raised when
   * - ``run_char: N failure(s), listed in PATH``
     - A session, a point or a refinement failed. ``PATH`` is the corner's ``failures.tsv``.
   * - ``run_char: cell CELL has outputs and no arcs``
     - A cell to characterise has an output and no ``define_arc``. A cell without outputs (the bleeder, the decaps) needs none: its leakage states are solved, and each input's energy and capacitance are simulated at the transitions of the pin's energy table in the kit (``decks/input_point_bare.sp``).
   * - ``CELL: input PIN starts no arc, and kit cell KIT_CELL has no energy table of PIN with two or more transitions``
     - An input of a cell without arcs has no kit table to take its transitions from.
   * - ``CELL: no leakage of state 'WHEN', which an edge starts or ends in``
     - An edge's energy needs the leakage of its starting and final states (the leakage term is split at the input's 50% crossing), and the session solved no such state.
   * - ``CELL: the energy window of W s closes before the input's 50% crossing``
     - An energy window is shorter than half the input's ramp.
   * - ``-jobs must be a positive integer``
     - ``-jobs`` is not an integer of 1 or more.
   * - ``CELL: rail VOLTAGE_NAME of pg_pin PIN is not set at corner CORNER``
     - The corner's ``-rails`` has no rail for a ``pg_pin`` of the cell.
   * - ``MODELS: no section SECTION``
     - The model library has no ``.lib`` section of the corner's process.
   * - ``ngspice -v failed: TEXT``
     - ngspice cannot be started.
   * - ``ngspice -v printed no version line``
     - ngspice's version output holds no ``ngspice-`` version line.
   * - ``the refinement target at VALUE is TARGET, so no grid can meet it``
     - The offset share and the 0.1 ps margin leave no error to allow.
   * - ``CELL: n-well WELL is the related_bias_pin of N power pins, so its power has no one pin to go under``
     - An n-well pin is the bias pin of no power pin or of several.
   * - ``CELL: input energy is measured on cells of one output, not N``
     - A cell with an input-energy state has more than one output.
   * - ``CELL: no output follows the latch state STATE``
     - No output's function is the latch's ``state`` alone.

write_liberty
-------------

::

    write_liberty FILE ?-cells LIST? ?-name NAME? ?-comment TEXT?

Writes the library of the current corner and returns the cells written. A cell with no characterisation at the corner is left out with the message ``soloseed: CELL has no characterisation at CORNER and is not written``. Units, thresholds, slew derate and ``nom_process`` are copied from the kit header. ``nom_temperature`` and ``nom_voltage`` are the corner's temperature and ``VPWR`` voltage, because a corner may read the header of another corner. The ``operating_conditions`` group is named after the corner and holds ``nom_process``, the corner temperature and the ``VPWR`` voltage, and a ``voltage_map`` is written for every rail of the corner. The library holds ``in_place_swap_mode : match_footprint``, and every cell holds its ``cell_footprint`` after its ``area``, so that a tool swaps a cell in place only for one of the same footprint, as with the kit's libraries. Table templates are named ``del_1_ROWS_COLUMNS``, constraint templates ``vio_ROWS_COLUMNS`` (``related_pin_transition`` by ``constrained_pin_transition``) and ``constraint_ROWS`` (``related_pin_transition``). A setup and a hold are written on the latch data as ``timing`` groups with ``rise_constraint`` (data rising) and ``fall_constraint`` (data falling), and a pulse width on the enable with ``rise_constraint`` alone. Each input's ``max_transition`` is the least of the largest ``index_1`` values of its arcs, and each output's ``max_capacitance`` is the least of the largest ``index_2`` values of its arcs.

Every cell also holds its power groups, whose method is given in *Characterisation method*, section Leakage and internal energy. Power values are written with six significant digits, energies in ``capacitive_load_unit`` times ``voltage_unit`` squared and leakage in ``leakage_power_unit``.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Group
     - Contents
   * - ``cell_leakage_power``
     - The mean over the cell's leakage states of the sum over its power pins.
   * - ``leakage_power``
     - One group per leakage state and power pin (``primary_power`` or ``backup_power``), with the state's ``when``, ``related_pg_pin`` and ``value``. An n-well's leakage is part of the value of the power pin whose ``related_bias_pin`` it is.
   * - ``internal_power`` of an output
     - One group per arc that ends at the output and per power pin, with ``related_pin``, ``related_pg_pin`` and the arc's ``when`` where the arc has one. ``rise_power`` and ``fall_power`` hold the energy of the output's rising and falling edge over ``input_transition_time`` by ``total_output_net_capacitance``, on the arc's kit index.
   * - ``internal_power`` of an input
     - One group per input-energy state of the pin and per power pin, with ``related_pg_pin`` and the state's ``when``. ``rise_power`` and ``fall_power`` hold the energy of the input's rising and falling edge over ``input_transition_time`` alone.

A power table names the kit header's ``power_lut_template`` whose indices have the table's size (``power_outputs_1`` and ``power_inputs_1`` in the kit's libraries), and that template is written into the library. A size that no kit template has gets a template of its own, ``power_1_ROWS_COLUMNS`` or ``power_1_ROWS``.

.. list-table::
   :header-rows: 1
   :widths: 15 20 20 45

   * - Option
     - Value
     - Default
     - Meaning
   * - ``-cells``
     - list of defined cells
     - every defined cell
     - The cells to write, in definition order by default.
   * - ``-name``
     - library name
     - the file name without its extension
     - The name of the library group.
   * - ``-comment``
     - text without ``*/``
     - empty
     - A comment written as the file's first line. The shipped flows name themselves in it.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Message
     - Raised when
   * - ``write_liberty: no cell of CELLS is characterised at CORNER``
     - No cell of the list has a result, for example after every cell failed.
   * - ``write_liberty: corner CORNER has no VPWR rail for its operating voltage``
     - The corner's ``-rails`` has no ``VPWR``.
   * - ``write_liberty: cell CELL has no -footprint, and its kit cell KIT_CELL has no cell_footprint``
     - Neither ``define_cell -footprint`` nor the kit header gives the cell a footprint. No default is written.
   * - ``write_liberty: cell CELL has no -footprint, and its kit cell KIT_CELL cannot be read (MESSAGE)``
     - The kit header has no such cell or cannot be read, so the footprint cannot be looked up.

check_supply
------------

::

    check_supply LIBRARY -kit_library FILE ?-jobs N? ?-build FOLDER?

Checks the supply data of a written library and returns the number of its cells. Every cell of ``LIBRARY`` is compared with the same cell of the kit library. Its ``pg_pin`` names, ``pg_type``, ``voltage_name``, ``related_bias_pin`` and ``physical_connection``, its ``always_on``, and the direction, the related power and ground pins and the ``always_on`` of its signal pins must agree. An absent ``always_on`` counts as false. Each cell is then simulated at DC with every power pin on a voltage of its own, and every output must sit at the rail of the related pin that its function selects. A cell without outputs is judged by its currents instead: in each input vector, the related power and ground pins of its high inputs must carry more than 1 uA (the bleeder's SHORT switches about 52.6 uA from ``VPWR`` at tt) and every other power and ground pin no more than that; a cell without inputs (a decap) must draw no more than 1 uA from any pin. The currents of each vector are printed. The cells must be defined with ``define_cell`` first, because their subcircuits are simulated, and the corner must be set.

.. list-table::
   :header-rows: 1
   :widths: 15 20 20 45

   * - Option
     - Value
     - Default
     - Meaning
   * - ``-kit_library``
     - Liberty file
     - required
     - The kit library to compare with.
   * - ``-jobs``
     - positive integer
     - ``1``
     - The most ngspice sessions running at once.
   * - ``-build``
     - folder
     - ``build``
     - The folder that receives the ``supply`` sessions.

The primary and backup power pins are set, in name order, from 1.8 V downwards in steps of 0.15 V. N-well pins are set to 1.8 V, and ground and p-well pins to 0 V. Each input vector drives every input at the voltage of its related power or ground pin, and an output level is accepted within 0.05 V of the expected rail. A vector that closes a latch is not judged at its operating point, because a bistable cell may settle at its metastable point there (the latch extracted from the kit's layout gives Q at 0.762 V). It is run twice as a 4 ns transient instead: the latch opens with its data at the value to store, closes at 1 ns, the vector's own data is applied at 2 ns, and the outputs are read at 3.9 ns. After storing 0 and after storing 1, each output must sit at the rail that its function gives for that stored value. Every fault is printed to stderr as ``soloseed: supply: FAULT``.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Message
     - Raised when
   * - ``check_supply: N fault(s) in LIBRARY``
     - The supply data disagrees with the kit or with simulation, or a supply session failed.
   * - ``LIBRARY: no cell``
     - The written library holds no cell.
   * - ``LIBRARY: no library group``
     - The written file holds no library group.
   * - ``KIT: no cell CELL``
     - The kit library has no cell of that name.
   * - ``'VALUE' is no Liberty boolean``
     - An ``always_on`` of the written or the kit library is neither true nor false.

define_path
-----------

::

    define_path NAME -netlist FILE -from PORT -to PORT -load PF -slews LIST ?-case {PORT VALUE ...}? ?-transparent {PORT VALUE ...}?

Declares a timed path for ``check_paths`` and returns its name. The netlist is read at once. It must be one flat Verilog module of cell instances with named connections, and buses, escaped names and positional connections are not read. The slews and the load are in the library's units (ns and pF for the kit's tt library).

.. list-table::
   :header-rows: 1
   :widths: 15 20 20 45

   * - Option
     - Value
     - Default
     - Meaning
   * - ``-netlist``
     - Verilog file
     - required
     - The path design, a module of written cells.
   * - ``-from``
     - input port
     - required
     - The port that is driven with a ramp.
   * - ``-to``
     - output port
     - required
     - The end of the path. It carries ``-load`` besides the cells it drives.
   * - ``-load``
     - number, at least 0
     - required
     - The extra capacitance at the end, taken as a wire.
   * - ``-slews``
     - list of positive numbers
     - required
     - The input transitions the path is timed and simulated at.
   * - ``-case``
     - port and value pairs
     - none
     - Every other input port, held at 0 or 1.
   * - ``-transparent``
     - port and value pairs
     - none
     - Latch enables held open at 0 or 1. ngspice holds them like ``-case`` ports. OpenSTA follows a latch's data to its output only in a clocked analysis, so each becomes a clock of period 100 that is open from time 0, the driven port gets an input delay of 1.0 on that clock, and the arrival at the end less that delay is compared. The chain must then be unate, and each input edge is matched to the output edge that the chain's senses give.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Message
     - Raised when
   * - ``define_path NAME: -from PORT is no input port of MODULE``
     - The port is missing or is an output. ``-to`` gives the same message for an output.
   * - ``define_path NAME: input port PORT is neither -from nor held by -case or -transparent``
     - An input would be left floating.
   * - ``define_path NAME: PORT is both held and a latch enable``
     - A port is in ``-case`` and in ``-transparent``.
   * - ``FILE:LINE: statement not read: TEXT``
     - The netlist holds a statement other than a port, wire or instance declaration.
   * - ``FILE:LINE: 'NAME' is not a plain net name (buses and escaped names are not read)``
     - A port or wire is a bus or an escaped name.
   * - ``FILE:LINE: net NET of INSTANCE is not declared``
     - A connection names an undeclared net.

check_paths
-----------

::

    check_paths LIBRARY ?-paths LIST? ?-with LIST? ?-jobs N? ?-build FOLDER?

Times every defined path with OpenSTA on the written library and the libraries of ``-with``, checks its SDF and its table lookups, simulates it in ngspice from the transistor netlists of its cells and returns the number of points compared. The method and the bounds are given in *Project checks*. The cells of every path must be defined with ``define_cell`` and present in ``LIBRARY``, and the corner must be set. A fault in one path does not stop the others. Each point is printed as ``soloseed: path NAME slew S EDGE to EDGE: OpenSTA T, lookup T, ngspice T, error E%``, and every fault is printed to stderr as ``soloseed: paths: NAME: FAULT``.

.. list-table::
   :header-rows: 1
   :widths: 15 20 20 45

   * - Option
     - Value
     - Default
     - Meaning
   * - ``-paths``
     - list of defined paths
     - every defined path
     - The paths to check.
   * - ``-with``
     - list of Liberty files
     - empty
     - Libraries read before ``LIBRARY``, for cells of the paths that ``LIBRARY`` does not hold. OpenSTA times a cell held by several libraries from the last one read, so ``LIBRARY`` is read last and the lookup takes each cell from the last library that holds it too.
   * - ``-jobs``
     - positive integer
     - ``1``
     - The most ngspice sessions running at once.
   * - ``-build``
     - folder
     - ``build``
     - The folder that receives ``paths/CORNER``.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Message
     - Raised when
   * - ``check_paths: N fault(s)``
     - A path is more than 10% off ngspice, a lookup or SDF comparison fails, or a step cannot run.
   * - ``check_paths: no path is defined``
     - No ``define_path`` ran before.
   * - ``OpenSTA failed on NAME (LOG): LINE``
     - OpenSTA exits with an error.
   * - ``OpenSTA: LINE``
     - The OpenSTA log holds a ``Warning`` or ``Error`` line.
   * - ``no SOLOSEED_STA arrival at slew S for a EDGE at the input``
     - OpenSTA reports no path for that edge.
   * - ``slew S, input EDGE: the path end both rises and falls, and only unate paths are compared``
     - The path is not unate.

define_driven_path
------------------

::

    define_driven_path NAME -cell CELL -driver GATE -sense SENSE -receiver GATE -fanout N -slew S ?-netlist FILE?

Declares a level shifter driven from a gate on its input rail, for ``check_driven_paths``, and returns its name. The path is the port, ``-driver`` on the rail of the level shifter's data pin, the level shifter, and ``-fanout`` copies of ``-receiver`` on the rail of its output. The gates are read from ``-netlist`` at once, and each must have the ports A, ``VPWR``, ``VPB``, ``VGND`` and ``VNB`` and one output. The slew is in the library's time unit.

.. list-table::
   :header-rows: 1
   :widths: 15 20 20 45

   * - Option
     - Value
     - Default
     - Meaning
   * - ``-cell``
     - defined level shifter
     - required
     - Its data pin must have one arc, and its rail must lie below the output's at the corner, which is the class of arcs that the check's bound covers.
   * - ``-driver``
     - subcircuit name
     - required
     - The gate at the port, whose output drives the data pin with no wire.
   * - ``-sense``
     - ``positive_unate`` or ``negative_unate``
     - required
     - The driver's sense, which sets the port's edge for each edge at the data pin.
   * - ``-receiver``
     - subcircuit name
     - required
     - The gate whose input loads the level shifter's output; its own output is left open.
   * - ``-fanout``
     - whole number, at least 1
     - required
     - The number of receivers.
   * - ``-slew``
     - positive number
     - required
     - The port's ramp, as an input transition of a characterisation point.
   * - ``-netlist``
     - SPICE file
     - the kit's SPICE
     - The file that holds both gates.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Message
     - Raised when
   * - ``define_driven_path NAME: CELL is no level shifter``
     - The cell has no ``-level_shifter``.
   * - ``define_driven_path NAME: PIN of CELL swings to V V, not below its output's V V, so the path is not of the class that its bound covers``
     - The data pin's rail is at or above the output's at this corner.
   * - ``define_driven_path NAME: GATE has ports LIST besides A and its rails, where one output is needed``
     - A gate has a second input or no output.
   * - ``define_driven_path NAME: GATE has no port PORT``
     - A gate lacks A or a rail pin.

check_driven_paths
------------------

::

    check_driven_paths LIBRARY ?-with LIST? ?-jobs N? ?-build FOLDER?

Simulates every driven path in ngspice, times its level shifter with OpenSTA on the written library at the slew and load measured there, and returns the number of edges compared. The method and the bound are given in *Project checks*, section Gate-driven level shifters. Each edge is printed as ``soloseed: driven NAME EDGE: gate T, slew S, load C, OpenSTA T, timed T, ngspice T, error E%``, and every fault to stderr as ``soloseed: driven paths: FAULT``. ``-with``, ``-jobs`` and ``-build`` are as for ``check_paths``, and the build folder receives ``driven/CORNER``.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Message
     - Raised when
   * - ``check_driven_paths: N fault(s)``
     - A path is more than the class's bound off ngspice, a lookup differs from OpenSTA, or a step cannot run.
   * - ``check_driven_paths: no driven path is defined``
     - No ``define_driven_path`` ran before.
   * - ``NAME, EDGE: the output is at V V at FIELD, not settled at its high rail``
     - X has not reached its rail at an end of the window (``low rail`` likewise).
   * - ``NAME, EDGE: the receivers' charge is Q C on a rising output``
     - The receivers return charge on a rising X or draw it on a falling one.

check_ranges
------------

::

    check_ranges LIBRARY ?-jobs N? ?-build FOLDER?

Simulates every level shifter of a written library at both ends of its ``input_voltage_range`` and returns the number of level shifters. A cell is a level shifter when it holds ``is_level_shifter : true``. It must hold one ``input_voltage_range`` and one ``output_voltage_range``, each a rising pair, and one input with ``level_shifter_data_pin : true`` and an ``input_signal_level`` that equals the ``voltage_name`` of that pin's related power pin in the cell definition. The corner's own input and main rails must lie within the declared ranges. The cells must be defined with ``define_cell`` and ``define_arc``, and the corner must be set.

At each end, the corner rail that the rail map wires to the data pin's power pin is set to the end's voltage, and the arc from the data pin is simulated at its first grid point with the deck of ``run_char``. Both output edges must start within 10% of the output swing of one rail and end within 10% of the other, in the direction that the arc's sense gives, with a delay above zero. Where an end equals the corner's own input rail, the two delays must equal the written ``cell_rise`` and ``cell_fall`` at the first grid point within 0.1 ps, because that deck is the one that wrote them. Each delay is printed as ``soloseed: CELL with its input rail at V V (END end): output EDGE, delay D ps``, and every fault is printed to stderr as ``soloseed: ranges: FAULT``.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Message
     - Raised when
   * - ``check_ranges: N fault(s) in LIBRARY``
     - A rail lies outside a declared range, an output does not switch, a delay is not above zero, a session fails, or a delay at the corner's own rail differs from the table.
   * - ``check_ranges: LIBRARY holds no level shifter``
     - No cell of the library is a level shifter.
   * - ``PATH: level shifter CELL has N KEY attributes``
     - A range is missing or given twice.
   * - ``PATH:LINE: KEY of CELL is not a rising pair``
     - A range is not two rising numbers.
   * - ``PATH: level shifter CELL needs one level_shifter_data_pin with an input_signal_level``
     - The data pin is missing, doubled or has no level.
   * - ``CELL: the library gives PIN the input_signal_level LEVEL, the definition NAME``
     - The written level differs from the cell definition.

check_constraints
-----------------

::

    check_constraints LIBRARY ?-jobs N? ?-build FOLDER? ?-char FILE?

Compares the written setup and hold of every latch cell with ``sweep_edge`` and returns the number of values compared. For each latch, each of ``setup_falling`` and ``hold_falling`` and each data edge, the written value at the first grid point (the first ``index_1`` and ``index_2`` values) is read with the constraint lookup, and the bisection's resolution there is taken from ``FILE`` (default ``FOLDER/char/CORNER/constraints.tsv``), whose value must equal the written one. The sweep runs from the written value in steps of that resolution, at least four steps and 2 ps each way, and the edge it finds must lie within two steps of the written value. Each comparison is printed as ``soloseed: CELL TYPE EDGE at slews S and S: bisected V ps, swept V ps in steps of S ps (N steps)``, and every fault to stderr as ``soloseed: constraints: FAULT``. It fails when the library holds no latch, when a written value or its resolution is missing, and on a fault.

sweep_edge
----------

::

    sweep_edge KIND EDGE SLEW_ENABLE SLEW_DATA CENTER STEP COUNT ?-load F? ?-supply V? ?-process P? ?-temp T? ?-jobs N? ?-build FOLDER? ?-subckt SUBCKT?

Simulates lpflow_inputisolatch_1 at the offsets ``CENTER + k * STEP`` for ``k`` from ``-COUNT`` to ``COUNT`` and returns a dict with the edge of function (``edge``), ``step``, the early data's delay of a setup (``reference``) and every offset's verdict (``verdicts``). ``KIND`` is ``setup`` or ``hold``, ``EDGE`` the data edge, and every time is in seconds (slews as 20 to 80% times), the load in farads (default 5 fF). Its decks (``decks/sweep.sp`` and ``decks/sweep_point.sp``) and their reduction are written apart from the bisection, each offset a transient from its own operating point. The latch is the kit SPICE subcircuit, or ``SUBCKT`` (a subcircuit dict as ``define_cell`` keeps it), which ``check_constraints`` sets to the netlist the library was characterised from, so that a library from extracted netlists is swept on the same netlist. Each offset is judged by the rule of *Characterisation method*, section Constraints, and the edge is the least offset from which every larger offset passes. It fails when the sweep holds no passing or no failing offset, when its largest offset fails, on a missing, doubled or garbled marker, and on a failed session.

check_refined
-------------

::

    check_refined LIBRARY ?-jobs N? ?-build FOLDER?

Simulates one written grid point of every combinational and ``rising_edge`` arc again, with the path deck and a single cell, and compares the written ``cell_rise``, ``cell_fall``, ``rise_transition`` and ``fall_transition`` there with the new values. It returns the number of arcs. A ``rising_edge`` arc is simulated from ``decks/path_clock_point.sp``, which drives the latch's data pin to store a value before the enable opens (*Project checks*, section Written grid values). The point is taken at index values that refinement added to the kit's index where there are any, and otherwise at the middle index value of that axis. Each figure must agree within the bound of ``read_limits``, the larger of 5% and 2 ps. The cells must be defined in the flow, and ``read_limits`` must have run.

.. list-table::
   :header-rows: 1
   :widths: 15 20 20 45

   * - Option
     - Value
     - Default
     - Meaning
   * - ``-jobs``
     - positive integer
     - ``1``
     - The most ngspice sessions running at once.
   * - ``-build``
     - folder
     - ``build``
     - The folder that receives ``refined/CORNER/CELL/FROM-TO``.

Each figure is printed with the cell, the arc, the point and whether each index value was added by refinement or taken from the kit, and a figure outside the bound ends with ``MISS``. A ``rising_edge`` arc is named with its type, as in ``SLEEP_B to Q (rising_edge)``.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Message
     - Raised when
   * - ``check_refined: N written value(s) differ from the second simulation by more than the bound``
     - A figure misses.
   * - ``check_refined: LIBRARY holds no delay arc``
     - The library has no combinational or ``rising_edge`` arc.
   * - ``CELL: the TYPE arc FROM to TO has no second simulation here``
     - A written arc that is no constraint is neither combinational nor ``rising_edge``.
   * - ``CELL: the arc FROM to TO has no FIGURE table``
     - One of the four delay and transition tables is missing.
   * - ``CELL: the written arc FROM to TO is not defined in the flow``
     - The flow has no ``define_arc`` for a written arc.
   * - ``CELL: the written TYPE arc FROM to TO is a TYPE arc in the flow``
     - The written ``rising_edge`` arc is defined with another type.
   * - ``CELL: output PIN has the function 'FUNCTION', neither the latch's state nor its inverse``
     - The output of a ``rising_edge`` arc does not follow the latch.
   * - ``ngspice failed at point N: REASON``
     - The session fails the outcome rules of *Characterisation method*.

check_capacitance
-----------------

::

    check_capacitance LIBRARY ?-jobs N? ?-build FOLDER? ?-listed_unsettled LIST?

Simulates the capacitance of every input pin of a written library a second time and compares it with the written ``rise_capacitance``, ``fall_capacitance`` and ``capacitance``. Every cell of ``LIBRARY`` must be defined with ``define_cell`` and ``define_arc``, and every input of the cell must be written with all three figures. Each pin is simulated at the first ``index_1`` and ``index_2`` value of the written timing group of its first arc, with the other inputs at that arc's ``-when`` states. An input of a cell without outputs is simulated at the first transition of its kit energy table with no load (``decks/pin_cap_point_bare.sp``), and a cell without inputs is printed as having nothing to judge. One line per pin is printed with the written and simulated values and their error in percent. The command returns one row per pin and figure. A fault in the library's content is reported before any simulation runs. The method is given in *Project checks*.

.. list-table::
   :header-rows: 1
   :widths: 15 20 20 45

   * - Option
     - Value
     - Default
     - Meaning
   * - ``-jobs``
     - positive integer
     - ``1``
     - The most ngspice sessions running at once, one per cell.
   * - ``-build``
     - folder
     - ``build``
     - The folder that receives ``capacitance/CORNER/CELL/`` with the ``deck.sp``, ``session.log`` and ``.spiceinit`` of each session.
   * - ``-listed_unsettled``
     - list of ``{CELL PIN rise|fall REASON}``
     - empty
     - Edges whose charge is known not to settle within the window. Such an edge prints ``soloseed: capacitance CELL input PIN, EDGE: listed miss: ...; REASON`` instead of failing, and its figures are still compared. A listed edge that settles is a fault.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Message
     - Raised when
   * - ``check_capacitance: a -listed_unsettled entry is {cell pin rise|fall reason}, not 'ENTRY'``
     - An entry of ``-listed_unsettled`` lacks its edge or its reason.
   * - ``check_capacitance: N fault(s) in LIBRARY``
     - A cell is not defined, an input is not written or lacks a figure, a timing group is missing, a session failed, the pin did not settle, or a figure is more than 5% from its simulated value. Each fault is printed to stderr as ``soloseed: capacitance: FAULT``.
   * - ``PATH:LINE: CELL pin PIN has FIGURE 'VALUE', not a positive number``
     - A written capacitance is not a number above 0.
   * - ``check_capacitance: -jobs must be a positive integer``
     - ``-jobs`` is not an integer of 1 or more.

check_mapping
-------------

::

    check_mapping LIBRARY -kit_library FILE ?-build FOLDER?

Proves that Yosys synthesises a small design with a written library and returns the number of its cells. The design is generated from ``LIBRARY`` into ``FOLDER/mapping/LIBNAME/design.v``. Its top module ``soloseed_mapping_top`` instantiates every written cell once by name. The first input of each cell is driven by the xor of the glue module in ``synth/glue.v``, and every other pin goes to a top-level port of its own. The glue also holds exactly one inferred level-sensitive latch. The written libraries hold no inverter, so ``abc`` maps the glue with the kit library with every lpflow cell marked ``dont_use``. ``dfflibmap`` maps the latch with ``LIBRARY`` when it holds a cell with a ``latch`` group, and otherwise with the kit library, which is reported in a line of its own. Yosys runs with the script from ``synth/mapping.ys`` and with ``TMPDIR=/tmp``, because abc hangs with a long temporary path.

.. list-table::
   :header-rows: 1
   :widths: 15 20 20 45

   * - Option
     - Value
     - Default
     - Meaning
   * - ``-kit_library``
     - Liberty file
     - required
     - The kit library that maps the glue, and the latch when ``LIBRARY`` holds no latch cell.
   * - ``-build``
     - folder
     - ``build``
     - The folder that receives ``mapping/LIBNAME/`` with ``design.v``, ``mapping.ys``, ``mapping.log``, ``stat.txt`` and the mapped netlist ``mapped.v``, which ``flows/power_report.tcl`` reads.

The run passes when Yosys exits with status 0 and its log reaches ``End of script``. The only Yosys warning allowed is the one latch inferral for the glue's ``held`` signal, and abc may print only its notes on a network without flip-flops and on the kit's multi-output cells. In the ``stat -liberty LIBRARY`` report of the top module, every written cell must be counted as often as the design holds it, with an area per cell within 0.001 of its ``area`` attribute. No internal ``$`` cell other than ``$scopeinfo`` may remain, and no kit lpflow cell may be used. ``dfflibmap`` must map exactly one latch, to a cell that holds a ``latch`` group. Every fault is printed to stderr as ``soloseed: mapping: FAULT``.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Message
     - Raised when
   * - ``check_mapping: N fault(s) in LIBRARY (see LOG)``
     - A check above fails.
   * - ``check_mapping: yosys exited with status S in FOLDER: REASON``
     - Yosys fails or is killed. ``REASON`` is the first ``ERROR:`` line.
   * - ``check_mapping: yosys is not on PATH``
     - Yosys cannot be found.
   * - ``STAT: yosys wrote no stat report``, ``STAT: the stat report is empty``
     - The run left no usable report.
   * - ``STAT: the stat report of TOP has no cell lines``, ``STAT:LINE: cell line not read: 'TEXT'``, ``STAT: the cell lines of TOP add up to N, the report says M``
     - The report cannot be read in full.
   * - ``LIBRARY: no cell``, ``LIBRARY:LINE: cell CELL has no numeric area``
     - The written library cannot be turned into a design.

check_power
-----------

::

    check_power LIBRARY ?-jobs N? ?-build FOLDER? ?-sta BOOLEAN?

Simulates the leakage and energy of every cell of a written library a second time, power pin by power pin, and compares OpenSTA's ``report_power`` with a sum by hand from the written groups. It returns one row per compared figure with the cell, the item, the pin, the written and simulated values, the allowed difference and the verdict. The points, bounds and OpenSTA's rules are given in *Project checks*, section Leakage and internal energy. Every cell of ``LIBRARY`` must be defined with ``define_cell`` and ``define_arc``, and the corner must be set. ``flows/check_power.tcl`` runs it on the corner's library, or its sample with ``-D sample=true``, and passes ``-D sta`` on.

.. list-table::
   :header-rows: 1
   :widths: 15 20 20 45

   * - Option
     - Value
     - Default
     - Meaning
   * - ``-jobs``
     - positive integer
     - ``1``
     - The most ngspice sessions running at once, one per cell.
   * - ``-build``
     - folder
     - ``build``
     - The folder that receives ``power/CORNER/CELL/`` and ``power/sta/LIBNAME/``.
   * - ``-sta``
     - boolean
     - ``true``
     - Whether the ``report_power`` comparison runs. It needs ``sta`` on ``PATH``.

Each cell prints ``soloseed: power of CELL simulated in S s``, and each figure ``soloseed: power CELL ITEM PIN: WRITTEN against SIMULATED, allowed difference D, passes`` or ``MISSES``. The ``report_power`` comparison prints a table of each instance's internal and leakage power, reported and by hand, with their ratios, and ``soloseed: power_sta: report_power of N cell(s) of LIBNAME within 1% of the hand sums`` when it passes. It runs after the figures are printed and before their misses are judged. A passing command ends with ``soloseed: power of LIBRARY agrees with its second simulation in N figure(s)``.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Message
     - Raised when
   * - ``check_power: N figure(s) of LIBRARY miss their bound``
     - A figure of the second simulation misses. Each miss is printed to stderr first as ``soloseed: check_power misses: CELL ITEM PIN: WRITTEN against SIMULATED, allowed difference D``.
   * - ``check_power: CELL: the session failed at point N: REASON``
     - A session fails the outcome rules of *Characterisation method*, section Session outcome.
   * - ``check_power: -jobs must be a positive integer``
     - ``-jobs`` is not an integer of 1 or more.
   * - ``CELL ARC: no internal_power group``, ``CELL: input PIN has no internal_power group when WHEN``, ``no internal_power group of PIN``
     - An arc, an input-energy state or a power pin has no group in the library.
   * - ``internal_power of PIN has no FIGURE``, ``internal_power of PIN has no FIGURE value at row R, column C``
     - A table or a value at the compared point is missing.
   * - ``CELL ARC: the energy tables have no two loads``
     - An arc's tables have fewer than two loads, so there is no load step.
   * - ``CELL: leakage state 'WHEN' is no state of the cell``, ``CELL: no written leakage state needs no stored value``, ``CELL: no leakage_power of PIN when WHEN``
     - The written leakage states are not those of the cell definition.
   * - ``CELL: PIN is at V V after holding WHEN``
     - The output left the state's level during the leakage hold.
   * - ``power_sta: N miss(es) in LIBRARY (see REPORT)``
     - A figure of ``report_power`` lies beyond its bound from the hand sum, a hand sum is zero, or an instance's row is missing or unknown. Each miss is printed to stderr first as ``soloseed: power_sta: MISS``.
   * - ``power_sta: OpenSTA (sta) is not on PATH``
     - OpenSTA cannot be found.
   * - ``power_sta: OpenSTA on LIBNAME (LOG): LINE``, ``OpenSTA failed on power (LOG): LINE``
     - The OpenSTA log holds a ``Warning`` or ``Error`` line, OpenSTA wrote no report, or OpenSTA exits with an error.
   * - ``REPORT: no report_power table``, ``REPORT: report_power line not read: 'LINE'``, ``REPORT: instance NAME is reported twice``
     - The report cannot be read in full.
   * - ``CELL: density D per ns at PIN comes near one over the slowest slew of S ns``
     - An activity is too close to OpenSTA's cap for the hand sum to follow it.
   * - ``CELL: the power tables of PIN share no KIND grid point``, ``CELL: no power table is indexed by the KIND of PIN``
     - No input transition or output load lies on every table of a pin.
   * - ``CELL: a leakage_power group (line N) lacks a when or a related_pg_pin``
     - A leakage group cannot be weighted.
   * - ``PATH:LINE: leakage_power has value 'VALUE', not a number``, ``PATH:LINE: cell_leakage_power 'VALUE' is not a number``, ``PATH:LINE: internal_power holds NAME, not a power table``
     - The library's power groups are garbled.

power_report
------------

::

    bin/soloseed flows/power_report.tcl -D corner=CORNER ?-D sample=BOOLEAN? ?-D library=FILE? ?-D kit_library=FILE?

Reports the power of the design that ``check_mapping`` has just mapped, and is a flow rather than a command. It reads ``build/mapping/LIBNAME/mapped.v``, where LIBNAME is the library group's name, with the kit library and then the written library in OpenSTA, sets every input of the top module to the data activity of ``check_power`` (*Project checks*, section Leakage and internal energy) and runs ``report_power`` on the whole design. The report is printed, with any ``Warning`` or ``Error`` line of OpenSTA printed to stderr as ``soloseed: power_sta: LINE``, and kept in ``build/power/report/LIBNAME/report.txt``. The library defaults to the corner's, or to its sample with ``-D sample=true``, and the kit library to the kit library that the corner's set-up names. ``make release`` runs ``check_mapping`` and this flow on the whole tt_025C_1v80 library into ``build/release/power_report.log``.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Message
     - Raised when
   * - ``power_sta::report: cannot read PATH``
     - The mapped netlist or a library is missing, for example when ``check_mapping`` has not run.
   * - ``OpenSTA failed on power (LOG): LINE``
     - OpenSTA exits with an error.
   * - ``power_sta::report: OpenSTA wrote no report (LOG)``
     - OpenSTA ran but left no report.
   * - ``REPORT: report_power prints no Total row``, ``REPORT: the Total row holds 'TEXT', not a number``
     - The report cannot be read.

run_mc
------

::

    run_mc -cells LIST -samples N ?-jobs J? ?-first_seed S? ?-build FOLDER?

Runs the mismatch lanes of each cell at the current corner and returns, per cell, the counts of ok, failed and timed-out samples. The method is given in *Characterisation method*, section Mismatch. Every cell needs a nominal result at the corner from ``run_char`` in the same flow, whose written grid gives the points. Options are checked before any work.

.. list-table::
   :header-rows: 1
   :widths: 15 20 20 45

   * - Option
     - Value
     - Default
     - Meaning
   * - ``-cells``
     - list of defined cells
     - required
     - The cells to run.
   * - ``-samples``
     - integer of at least 1
     - required
     - N, the samples of each cell, with the seeds ``S`` to ``S + N - 1``. Sample 0 is run besides.
   * - ``-jobs``
     - positive integer
     - ``1``
     - The most lanes at once. The lane count is the least of this, the core count and N.
   * - ``-first_seed``
     - integer of at least 1
     - ``1``
     - S. Seed 0 stands for the nominal sample only, because ``setseed`` refuses it.
   * - ``-build``
     - folder
     - ``build``
     - The folder that receives ``mc/CORNER/CELL``.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Message
     - Raised when
   * - ``run_mc: -samples must be an integer of at least 1, not 'VALUE'``
     - N is missing, not an integer, or below 1.
   * - ``run_mc: -first_seed must be an integer of at least 1, because setseed refuses 0, not 'VALUE'``
     - S is 0 or another value that is no positive integer.
   * - ``run_mc: -jobs must be an integer of at least 1, not 'VALUE'``
     - The job limit is no positive integer.
   * - ``run_mc: CELL has no nominal result at CORNER; run_char it first``
     - The cell was not characterised in this flow.
   * - ``run_mc: CELL has no timing arc, so no figure of it has a sigma``
     - The cell is the bleeder or a decap. ``flows/mc.tcl`` leaves such cells out of its default list and prints a line for each.
   * - ``unknown cell CELL``
     - The cell is not defined.

Each cell prints one line with its samples, lanes, time and counts, and one with the model load, the median sample and the lanes' CPU ticks in all, with their ratio to N times one load and one sample.

write_mc_report
---------------

::

    write_mc_report FILE -run FOLDER

Writes the plain-text report of one cell's run from ``FOLDER/samples.csv`` and ``FOLDER/run.txt``. It gives the run's cell, corner, N, first seed, lanes and processes, the accounting of ok, failed and timed-out samples, per arc, point and figure the good samples, mean, sigma (with n - 1), mean minus and plus three sigma and the value of sample 0 (in ps), the statement that per-device draws were not logged, because stock ngspice 45 has no draw log, and every failed and timed-out seed with its reason. It fails when the counts do not add up to N plus sample 0, when a seed is missing or doubled, when a point has fewer than two good samples, and on a garbled line of either file.

write_sigma_liberty
-------------------

::

    write_sigma_liberty NOMINAL OUT SIGMAS

Copies the nominal library to ``OUT`` and adds ``ocv_sigma_cell_rise``, ``ocv_sigma_cell_fall``, ``ocv_sigma_rise_transition`` and ``ocv_sigma_fall_transition`` with ``sigma_type : early_and_late`` to the timing group of every arc in ``SIGMAS``, over the 3 by 3 subset of the arc's written index, and an ``lu_table_template`` of that size when the library has none. ``SIGMAS`` is built from a samples file by ``soloseed::stats::sigma_tables``. The rest of the text is left as it was. ``flows/mc.tcl`` writes it as ``build/lib/CORNER/soloseed_lpflow__CORNER_lvf.lib`` and reads it in OpenSTA's POCV mode (``set sta_pocv_mode normal``, ``sta/pocv.tcl``) on the one-cell path ``sta/pocv_tap.v``, which must show no warning and a sigma above 0 on the cell's arc.

run_reference
-------------

::

    run_reference -cells LIST ?-samples N? ?-first_seed S? ?-jobs J? ?-build FOLDER?

Runs the per-process mismatch reference of each cell: N samples (default 200) with the seeds ``S`` to ``S + N - 1`` (default 1001, so they are disjoint from the lanes' seeds), each in an ngspice process of its own from ``decks/reference.sp``, which sets ``.option seed=S`` and holds neither ``setseed`` nor ``reset``. Each process measures the centre point of every arc (the middle slew and load of the 3 by 3 subset), and at most J run at once under the stall rule of the nominal sessions. The samples are written to ``FOLDER/mc/CORNER/CELL/reference.csv`` in the format of ``samples.csv``, and the time and CPU ticks to ``reference.txt``. The options are checked as those of ``run_mc``.

check_reproduction
------------------

::

    check_reproduction -cells LIST -library FILE ?-jobs J? ?-build FOLDER?

Runs every seed that ``run.txt`` lists under ``rerun_seeds`` (the first and last seed of every lane, and the first seed of every restarted process) alone, in a fresh ngspice process from the lane template, and compares every figure with the lane's value in ``samples.csv``. It also compares sample 0 with the written library ``FILE`` at the same grid points. Every difference must be 0.1 ps or less. A listed seed that is not ok in the lanes, a missing figure and a failed rerun are faults. Each seed prints its worst difference, the run prints the worst of all, and every fault goes to stderr as ``soloseed: reproduction: FAULT`` before ``reproduction: N fault(s)`` ends the command.

check_agreement
---------------

::

    check_agreement -cells LIST -figures {FIGURE PS ...} ?-build FOLDER?

Compares, for every column of ``reference.csv``, the sigma of the reference samples with the sigma of the lanes' ok samples other than sample 0 (both with n - 1). Their difference must lie within the figure given for the column's figure (``cell_rise``, ``cell_fall``, ``rise_transition`` or ``fall_transition``), in ps. Each comparison is printed, and every fault goes to stderr as ``soloseed: sigma agreement: FAULT`` before ``sigma agreement: N fault(s)`` ends the command. A point with fewer than two good samples, a missing file and a figure with no bound fail.

check_temperature
-----------------

::

    check_temperature LIBRARY -results FILE

Checks the temperature flag of a written library and returns 1 when its temperature lies outside -40 to 125 C, 0 when it lies inside. The corner is the library's ``default_operating_conditions`` and the temperature its ``nom_temperature``. Outside the range, the library's ``comment`` attribute and one comment above its library group must each be the sentence that ``set_corner`` prints for that corner and temperature, and a line of ``FILE`` (doc/results.rst in ``flows/check_temperature.tcl``) must name the corner and the word extrapolated. Inside the range, neither the comment attribute nor a comment above the library group may say extrapolated; the results file must still be readable, but no line of it is asked for. One line names the corner, its temperature and what was found.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Message
     - Raised when
   * - ``check_temperature: LIBRARY at T C fails KEYS for a corner outside the models' range``
     - The comment attribute (``comment_note``), the header comment (``header_note``) or the results (``results``) lack the flag.
   * - ``check_temperature: LIBRARY at T C fails KEYS for a corner inside the models' range``
     - The comment attribute (``comment_says``) or a header comment (``header_says``) says extrapolated.
   * - ``LIBRARY: the library has no KEY``
     - ``default_operating_conditions`` or ``nom_temperature`` is missing.
   * - ``LIBRARY: nom_temperature 'VALUE' is not a number``
     - The temperature is garbled.
   * - ``cannot read FILE``
     - The library or the results file is missing.

check_offset
------------

::

    check_offset REPORT

Reads the sign-off's ``report.json`` and finds the worst offset between the sign-off's table value and its own ngspice value at grid points, as a share of the bound there. It takes no options. The items read are those of ``checks.arcs.items`` whose name ends in ``/delay/ARC/rise``, ``/delay/ARC/fall``, ``/slew/ARC/rise`` or ``/slew/ARC/fall``. The command prints the worst share with its item and the share and source given to ``set_refinement``, and returns the worst share. It needs ``read_liberty_header``, ``read_limits`` and ``set_refinement`` first and uses the ``json`` package of tcllib. ``flows/check_offset.tcl`` runs it on ``build/signoff/NAME/report.json`` for every configuration NAME of ``-D configurations``. These are by default the six sample configurations that ``make check`` signs off, and ``make release`` names the six release configurations.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Item key
     - Meaning
   * - ``table_ps``
     - The value of the written table at the grid point, in ps.
   * - ``ngspice_ps``
     - The sign-off's ngspice value, in ps. A list is read value by value.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Message
     - Raised when
   * - ``the grid-point offset WORST exceeds the SHARE that refinement assumes``
     - The worst share is larger than ``-offset_share``.
   * - ``REPORT: no arcs items``
     - The report has no ``checks.arcs.items``.
   * - ``REPORT: NAME has no KEY``
     - A grid-point item lacks ``table_ps`` or ``ngspice_ps``.
   * - ``REPORT: NAME has a figure that is not a number``
     - A value is not numeric.
   * - ``REPORT: no grid-point delay or slew item``
     - No item name matches.

kit_medians
-----------

::

    kit_medians FILE ?FILE ...?

Reads the reference tables that the sign-off writes (``build/signoff/NAME/models/reference.CORNER.csv``) and returns one row per cell, and a last row ``all``, with the count of entries and their median error in percent for each file. The error of an entry is the difference between the project's and the kit's value over the size of the kit's value, because a few kit delays are negative at the slowest input ramps. Only ``cell_rise``, ``cell_fall``, ``rise_transition`` and ``fall_transition`` entries count. A cell that a file lacks shows ``0`` and ``-``. ``flows/kit_medians.tcl`` prints the table for the files of ``-D plain`` and ``-D extracted``, by default those of the soloseed and extracted configurations, and ``make release`` writes it to ``build/release/kit_medians.tsv``. At the end of ``make check`` it reads those of soloseed_sample and extracted_sample. The sign-off's own median is the one that is bounded.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Message
     - Raised when
   * - ``cannot read PATH``
     - A file is missing.
   * - ``PATH: the header is not that of a reference table``
     - The first line is not the sign-off's header.
   * - ``PATH:LINE: garbled row 'ROW'``
     - A row has not seven fields, a value is no number, or the kit's value is 0.
   * - ``PATH: no delay or transition row``
     - The file holds constraints only.

kit_power_medians
-----------------

::

    kit_power_medians LIBRARY KIT_LIBRARY

Compares the leakage and internal energy of a written library with the kit's library of the same corner and returns one row per written cell, and a last row ``all``, with the count of leakage states and their median error and the count of energy points and theirs, in percent. A leakage state is one that the kit lists, and its written value is the sum of the written groups whose ``when`` has the same terms, in any order. An energy point is a point of the kit's grid of an output arc, and its value is rise plus fall energy summed over the written groups of the arc's related pin, because the kit moves half the load's C V squared between its rise and fall tables. Index values match within a relative 1e-5. The error is the difference over the size of the kit's value. A kit state, arc or grid point that the written library lacks, units that differ or do not parse, a garbled value and a kit value of zero fail. The figure is not a bound. ``flows/kit_power_medians.tcl`` prints the table, by default for liberty/soloseed_lpflow__tt_025C_1v80.lib and the kit's tt_025C_1v80 library.

kit_corner_runs
---------------

::

    kit_corner_runs ?-jobs N? ?-build FOLDER?

Simulates every defined cell at the kit's three corners at tt's slews and loads and returns the delays that ``kit_corner_report`` compares with the kit's libraries. The corners are set in turn with ``set_corner``, and ff_n40C_1v95 is left as the current corner when the command returns.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Corner
     - Model section
     - Temperature
     - Power rails
   * - tt_025C_1v80
     - ``tt``
     - 25 C
     - 1.8 V
   * - ss_100C_1v60
     - ``ss``
     - 100 C
     - 1.6 V
   * - ff_n40C_1v95
     - ``ff``
     - -40 C
     - 1.95 V

The rails ``VPWR``, ``VPB``, ``KAPWR``, ``LOWLVPWR`` and ``VPWRIN`` are all set to the corner's voltage and ``VGND`` and ``VNB`` to 0 V, so a level shifter runs with equal input and output rails.

Every delay arc is simulated at two points of the index that ``define_arc`` read from the header. The ``first`` point is the first slew and the first load. The ``middle`` point takes on each axis the value at position N/2 of its N values, counted from 0 and rounded down, which is the fourth of seven. The header must be the kit's ``LIBRARY__tt_025C_1v80.lib``, so every corner runs at tt's points. Each cell has one session per corner with both points of all its delay arcs and no clamp point, built from the deck and point templates of ``run_char``. The points are reduced with the checks of *Characterisation method*, section Measurements, and only ``cell_rise`` and ``cell_fall`` are kept. A failed session or point raises an error once the sessions of its corner have finished.

The result is labelled with the netlist source in force when the command is called. The label is ``extracted`` after ``set_netlist_source extracted`` and ``plain`` after ``set_netlist_source schematic``. The netlists themselves are chosen when the cells are defined, so the cells must be defined under the same source. The command returns the dict ``{SOURCE {CORNER {KEY RECORD ...} ...}}``. KEY is ``{CELL FROM-TO FIGURE POINT}`` with POINT ``first`` or ``middle``. RECORD holds ``cell``, ``from``, ``to``, ``type``, ``figure``, ``point``, ``slew``, ``load`` and ``value``, which is the delay in the library's time unit. The results of the two sources are joined with ``dict merge`` for the report.

.. list-table::
   :header-rows: 1
   :widths: 15 20 20 45

   * - Option
     - Value
     - Default
     - Meaning
   * - ``-jobs``
     - positive integer
     - ``1``
     - The most ngspice sessions running at once, one thread each.
   * - ``-build``
     - folder
     - ``build``
     - The folder that receives the sessions in ``run/CORNER/CELL/SOURCE`` and the cache in ``cache``.

The cache follows *Characterisation method*, section Cache. Each session prints ``soloseed: cache hit CELL kit corner study at CORNER, SOURCE netlists (P points)`` or the same line with ``cache miss``, and ``soloseed: CELL SOURCE netlists at CORNER ran in S s`` when it completes.

``flows/kit_corners.tcl``, which ``make release`` runs last, reads the kit's sky130_fd_sc_hd tt_025C_1v80 header and defines the cells of ``cells/sky130_fd_sc_hd/lpflow.tcl`` twice. It runs the study on the schematic netlists and then on the extracted ones, both with ``-build build/kit_corners``, and passes the merged result to ``kit_corner_report`` with ``-folder build/kit_corners``. The extracted netlists are read from ``build/extracted`` as the release flow wrote them, and the cells are extracted afresh when any of them is missing. ``-D extract=true`` or ``-D extract=false`` overrides that choice. ``-D jobs=N`` sets the job limit, which otherwise is the core count from ``nproc``.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Message
     - Raised when
   * - ``kit_corner_runs: -jobs must be a positive integer, not 'VALUE'``
     - ``-jobs`` is not an integer of 1 or more.
   * - ``kit_corner_runs: the points come from the header of LIBRARY__tt_025C_1v80.lib, not of FILE``
     - The header in force was read from a file of another name.
   * - ``kit_corner_runs: no cell is defined``
     - No ``define_cell`` has run.
   * - ``kit corner study at CORNER from SOURCE netlists: CELL, SOURCE, WHERE, REASON``
     - A session breaks a rule of *Characterisation method*, section Session outcome, or a point fails its settling checks. WHERE is ``point N (FROM-TO, slew SLEW, load LOAD)``, or ``none`` before the first point.
   * - ``kit corner study at CORNER from SOURCE netlists: CELL: REASON``
     - The marker lines of a session do not pass the marker rules for its points.
   * - ``kit corner study: no corner NAME (the study has tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95)``
     - ``soloseed::kit_corners::set_study_corner`` is given another corner.
   * - ``CELL: rail RAIL of pg_pin PIN is not set at corner CORNER``
     - The cell's rail map names a rail that the study does not set.
   * - ``MODELS: no section SECTION``
     - The model library has no ``.lib`` section of the corner's process.
   * - ``ngspice -v failed: TEXT``, ``ngspice -v printed no version line``
     - ngspice cannot be started or names no version.

A second deck, ``decks/kit_corner_check.sp``, measures one delay of the study with a circuit of its own. It is built and run by ``check_deck``, ``check_delay`` and ``check_result`` in the namespace ``soloseed::kit_corners``, and no flow calls them. They are used by the tests in ``tests/kit_corners.test``, which check one study delay at ss_100C_1v60 and one at ff_n40C_1v95. Each must lie within 2% of the check deck's delay, and the other figure of the same arc point must differ from it by more than 2%.

::

    soloseed::kit_corners::check_delay CELL -from PIN -to PIN -input EDGE -output EDGE ?-when {PIN STATE ...}? -slew SLEW -load LOAD -volts VOLTS -folder FOLDER

The deck runs at the current corner's model section and temperature with ``.option reltol=1e-4 abstol=1e-13 vntol=1e-7``. Every ``pg_pin`` of type ``primary_ground``, ``backup_ground``, ``pwell`` or ``deeppwell`` is at 0 V and every other one at VOLTS. Every input other than ``-from`` must be held by ``-when``, at VOLTS for a true state and at 0 V for a false one. The ``-from`` pin is driven by one straight ramp over the full swing in the direction of ``-input`` (``rise`` or ``fall``). Its time between the edge's slew thresholds is SLEW times ``slew_derate_from_library``, and it crosses the first of those thresholds at 200 ps. ``-to`` carries the capacitor LOAD alone. SLEW and LOAD are in the library's units. The transient has a step and a maximum step of 1 ps and stops 5 ns after the ramp ends. The delay is measured from the input's first crossing of ``input_threshold_pct`` to the output's first crossing of ``output_threshold_pct`` in the direction of ``-output``, and is returned in the library's time unit. The session runs in FOLDER, which is deleted and made afresh, and the cache is not used.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Message
     - Raised when
   * - ``check_delay: KEY is rise or fall, not 'VALUE'``
     - ``-input`` or ``-output`` is another word.
   * - ``check_delay: KEY must be a positive number``
     - ``-slew``, ``-load`` or ``-volts`` is not a number above 0.
   * - ``kit corner check: input PIN of CELL is not held``
     - ``-when`` lacks an input other than ``-from``.
   * - ``kit corner check: LINE``
     - A log line holds ``Error:``, ``failed!``, ``Timestep too small`` or ``simulation(s) aborted``. LINE is the first such line.
   * - ``kit corner check: ngspice exited with CODE``
     - ngspice exits with another code than 0, or the session is stopped as stalled.
   * - ``kit corner check: the log holds no single measured delay``
     - The log has no ``check_delay =`` line, has more than one, or its value is not a number.

kit_corner_report
-----------------

::

    kit_corner_report RUNS ?-folder FOLDER?

Compares the delays of ``kit_corner_runs`` with the kit's own libraries of the three corners, writes ``FOLDER/points.tsv`` and ``FOLDER/ratios.tsv``, prints both tables and returns the ratio ranges. RUNS may hold several sources. The tt_025C_1v80 run of its first source gives the rows and their cells, and every other source must hold each of those rows at every corner.

.. list-table::
   :header-rows: 1
   :widths: 15 20 20 45

   * - Option
     - Value
     - Default
     - Meaning
   * - ``-folder``
     - folder
     - ``build/kit_corners``
     - The folder that receives ``points.tsv`` and ``ratios.tsv``.

The kit libraries read are ``LIBRARY__tt_025C_1v80.lib``, ``LIBRARY__ss_100C_1v60.lib`` and ``LIBRARY__ff_n40C_1v95.lib`` in the kit's Liberty folder, and only their headers and the study's cells are parsed. Each library must have the header's input, output and slew thresholds, its ``slew_derate_from_library`` and its time and capacitance units. A row's kit value comes from the ``cell_rise`` or ``cell_fall`` table of the one ``timing`` group on the arc's output pin whose ``related_pin`` is the arc's input and whose ``timing_type`` is the arc's type, which is ``combinational`` when the group names none. The table's template must put the input slew on ``index_1`` and the load on ``index_2``, and the table is read at tt's slew and load by bilinear interpolation on that library's own ``index_1`` and ``index_2``, so the tt value is the table entry itself. A point outside a library's index is not extrapolated and fails.

Each row holds the kit's value and every source's simulated value at the three corners, and the ratios of the ss and ff values to the tt value of the same source. A simulated point must match tt's slew and load within one part in 10^9, and both values of a ratio must be positive. The ranges give, for ss and ff, for the kit and for every source, and for the first points, the middle points and both together, the least and the greatest ratio with the rows they come from. Of equal ratios the first row is kept.

Both files are tab-separated with a header line. The sources are ordered ``kit`` first and then as in RUNS.

.. list-table::
   :header-rows: 1
   :widths: 15 30 55

   * - File
     - Columns
     - Contents
   * - ``points.tsv``
     - ``cell``, ``arc``, ``figure``, ``point``
     - The cell, the arc as ``FROM-TO``, ``cell_rise`` or ``cell_fall``, and ``first`` or ``middle``.
   * - ``points.tsv``
     - ``slew_ps``, ``load_ff``
     - tt's slew in ps and load in fF, to four significant digits.
   * - ``points.tsv``
     - ``SOURCE_tt_ps``, ``SOURCE_ss_ps``, ``SOURCE_ff_ps``
     - The delay of each source at each corner in ps, to three decimals.
   * - ``points.tsv``
     - ``SOURCE_ss_tt``, ``SOURCE_ff_tt``
     - The ratios to tt of each source, to three decimals, after all the delays.
   * - ``ratios.tsv``
     - ``corner``, ``ratio``, ``source``, ``points``, ``count``
     - The corner, ``ss/tt`` or ``ff/tt``, the source, ``first``, ``middle`` or ``both``, and the number of rows compared.
   * - ``ratios.tsv``
     - ``least``, ``least_at``, ``greatest``, ``greatest_at``
     - The least and the greatest ratio to three decimals, each with its row as ``CELL FROM-TO FIGURE POINT (slew SLEW ps, load LOAD fF)``.

The command prints ``soloseed: kit corner study, N points, written to FOLDER/points.tsv``, where N is the number of rows, and the points table in aligned columns. It then prints ``soloseed: ratio ranges, written to FOLDER/ratios.tsv`` and the ranges table. It returns one dict per line of ``ratios.tsv``, keyed by the columns, with ``least`` and ``greatest`` not rounded.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Message
     - Raised when
   * - ``kit_corner_report: no run at tt_025C_1v80``
     - RUNS is empty or its first source has no tt_025C_1v80 run.
   * - ``cannot read PATH``
     - A kit library is missing.
   * - ``PATH: KEY is VALUE, where the decks measure by HEADER_VALUE``
     - A threshold or the slew derate of a kit library is not a number or differs from the header's.
   * - ``PATH: the KEY unit differs from the header's``
     - The ``time`` or ``capacitance`` unit of a kit library differs from the header's.
   * - ``PATH: no cell CELL``
     - A kit library lacks a study cell.
   * - ``PATH: the library header has no KEY``, ``PATH:LINE: ...``
     - A kit library cannot be read, as for ``read_liberty_header``.
   * - ``PATH: cell CELL was not read``
     - A row names a cell that the kit library was not read for.
   * - ``PATH: cell CELL has N TYPE arcs from FROM to TO, not one``
     - The kit library has no matching ``timing`` group or more than one.
   * - ``PATH: cell CELL has no FIGURE table for FROM to TO``
     - The matching ``timing`` group lacks the figure's table.
   * - ``PATH: cell CELL FIGURE of FROM to TO uses template 'TEMPLATE' over 'VARIABLES', not input_net_transition by total_output_net_capacitance``
     - The table's template is missing from the kit library or does not put the input slew on ``index_1`` and the load on ``index_2``.
   * - ``PATH: CELL FROM to TO FIGURE at slew SLEW, load LOAD: REASON``
     - tt's point lies outside the kit library's index, where REASON is ``VALUE lies outside the index LOW to HIGH``, or an index of the table has fewer than two values.
   * - ``kit corner study: no runs``
     - ``soloseed::kit_corners::point_rows`` is given no runs.
   * - ``kit corner study: no SOURCE run at CORNER of CELL FROM-TO FIGURE at the POINT point``
     - A source lacks a row of the first source at a corner.
   * - ``kit corner study: CELL FROM-TO FIGURE ran at slew RUN_SLEW, load RUN_LOAD at CORNER from SOURCE netlists, not at slew SLEW, load LOAD``
     - A simulated point differs from tt's slew or load by more than one part in 10^9.
   * - ``kit corner study: no ratio SOURCE SHORT/tt of CELL FROM-TO FIGURE at the POINT point of VALUE to TT_VALUE, as both must be positive``
     - A delay of a ratio is 0 or negative. SHORT is ``ss`` or ``ff``.
   * - ``kit corner study: no rows for COLUMN``
     - No row exists for a range, as when no cell has a delay arc.

check_pending
-------------

::

    check_pending FILE

Reads the pending list, prints its rows and returns their count. It takes no options. A row is a key and a reason separated by white space, and blank lines and lines starting with ``#`` are skipped. The key is ``NAME:CHECK`` or ``NAME:CHECK:ITEM``. A row whose ``CHECK`` is one of the sign-off's accuracy checks, ``reference`` or ``arcs``, is an accuracy gate and may not stand on the list.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Message
     - Raised when
   * - ``N accuracy gate(s) on the pending list``
     - A row names an accuracy check. Each such row is printed to stderr with its line number.
   * - ``PATH: no pending list``
     - The file does not exist.
   * - ``PATH:N: a row is a key and a reason: 'LINE'``
     - A row has no reason.
   * - ``PATH:N: 'KEY' is no NAME:CHECK or NAME:CHECK:ITEM key``
     - The key has another form.
