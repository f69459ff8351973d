# soloseed

soloseed characterises the low-power (lpflow) cells of sky130_fd_sc_hd in ngspice 45 and writes Liberty that OpenSTA and Yosys read. It is a Tcl package driven by flow scripts with a command set in the style of production characterisers (set_kit, read_liberty_header, set_corner, define_cell, define_arc, run_char, write_liberty, and define_path with the project's checks). Every number in a written library comes from the project's own ngspice runs on the kit's combined sky130 model library. The kit's Liberty is read for its units, thresholds, nominal conditions and index grids only.

The written library carries complete supply data: pg_pin groups with pg_type and voltage_name, related_power_pin and related_ground_pin on every signal pin, power_down_function on outputs, a voltage_map for every rail of the corner, and the isolation, level-shifter and always-on attributes of the cells that have them. The level shifters are characterised with their own input rail, both at the kit's tt_025C_1v80 corner and at the dual-rail corner tt_025C_1v80_lv1v20, where LOWLVPWR and VPWRIN are at 1.2 V and every other rail at 1.8 V.

## Commands

Both commands install what they need on a fresh Debian machine (scripts/setup) and run from the repository root.

| Command | What it does |
|---|---|
| `make lib` | builds build/lib/tt_025C_1v80/soloseed_lpflow__tt_025C_1v80.lib and build/lib/tt_025C_1v80_lv1v20/soloseed_lpflow__tt_025C_1v80_lv1v20.lib |
| `make check` | runs the tests, builds both libraries from an empty cache, runs the project's own checks and the sign-off on each, and prints the pending list |

`make check` is the command that CI runs (.ci/run). It fails when a test fails, when a row of signoff/pending names an accuracy check, when the build fails, when one of the project's own checks fails on a written library, when the sign-off fails, and when the offset between these decks and the sign-off's exceeds the one the grid refinement assumes. The project's own checks compare the supply data with the kit and with simulation, switch each level shifter at both ends of its declared input_voltage_range, simulate written grid values and pin capacitances a second time, time chains of written cells in OpenSTA against ngspice, read back the SDF that OpenSTA writes, and map a small design with Yosys. `JOBS=N` limits the ngspice sessions that run at once (the default is the core count).

## Tools

| Tool | Use |
|---|---|
| ngspice 45 | every simulation |
| tclsh 8.6 with tcllib | the package and its tests (Debian packages tcl and tcllib) |
| signoff | the project's sign-off, configured in signoff/soloseed.toml (tt_025C_1v80) and signoff/dualrail.toml (tt_025C_1v80_lv1v20) |
| OpenSTA (sta) | reads the written libraries in the sign-off, and times paths and writes and reads SDF in the project's own checks |
| Yosys | reads the written libraries in the sign-off, and maps a small design with each in the project's own checks |
| sky130A in $PDK_ROOT | models, cell netlists, LEF and the kit's Liberty |

signoff is a tool the project needs. Its last line is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands on signoff/pending, which holds every part of the specification not built yet and every measured miss by name.

## Layout

| Path | Contents |
|---|---|
| bin/soloseed | runs a flow script (`bin/soloseed FLOW.tcl -D NAME=VALUE`) |
| lib/soloseed/ | the Tcl package |
| decks/ | SPICE deck templates |
| cells/sky130_fd_sc_hd/ | define_cell and define_arc scripts |
| flows/ | flow scripts for the corner and for the project's own checks, with the corner set-up in flows/corners and the timed paths in flows/paths |
| sta/ | OpenSTA scripts and the Verilog netlists of the timed paths |
| synth/ | the Yosys script and the glue of the mapping design |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | tcltest suites (tests/all.tcl), own inputs in tests/cases, the sign-off's fault patches in tests/faults |
| doc/ | reference manual, method, results and design review |
| shared/ | copies of the reference documents |
