# soloseed

soloseed characterises the low-power (lpflow) cells of sky130_fd_sc_hd in ngspice 45 and writes Liberty that OpenSTA and Yosys read. It is a Tcl package driven by flow scripts with a command set in the style of production characterisers (set_kit, read_liberty_header, set_corner, define_cell, define_arc, run_char, write_liberty, and define_path with the project's checks). Every number in a written library comes from the project's own ngspice runs on the kit's combined sky130 model library. The kit's Liberty is read for its units, thresholds, index grids and each cell's cell_footprint only.

## Libraries

`make release` builds every library below whole, signs it off and copies it into liberty/. The verdicts and kit medians are those of `make release` on commit d298a5d, whose libraries liberty/ holds. Kit medians are the median error of delays and slews against the kit's tables of the same corner, from the sign-off's reference item in that run. A corner whose rails the kit's tables do not have is compared with no kit table.

| Library | Corner | Cells | Netlists | Kit median (bound), run | Verdict of `signoff run` |
|---|---|---|---|---|---|
| tt_025C_1v80 | tt models, 25 C, every rail 1.8 V | 34, the family | kit SPICE (kit CDL for lpflow_lsbuf_lh_isowell_4) | 14.71% (25%), `make release` on d298a5d | soloseed: SIGNOFF PASS |
| tt_025C_1v80_extracted | tt models, 25 C, every rail 1.8 V | 34, the family | extracted from the kit's layout with Magic | 6.69% (10%), `make release` on d298a5d | extracted: SIGNOFF PASS |
| ss_150C_1v60 | ss models, 150 C (extrapolated), every rail 1.6 V | 34, the family | extracted | none: the kit ships no table above 100 C | hot: SIGNOFF PASS |
| tt_025C_1v80_lv1v20 | tt models, 25 C, LOWLVPWR and VPWRIN 1.2 V, the others 1.8 V | the 7 level shifters | kit SPICE (kit CDL for lpflow_lsbuf_lh_isowell_4) | none: no kit table has these rails | dualrail: SIGNOFF PASS |
| tt_025C_1v60_hv1v95 | tt models, 25 C, VPWRIN 1.95 V, the others 1.6 V | the 3 HL_LH level shifters | kit SPICE | none: no kit table has these rails | highlow: SIGNOFF PASS |
| ss_100C_1v60_lv1v20 | ss models, 100 C, LOWLVPWR and VPWRIN 1.2 V, the others 1.6 V | the 7 level shifters | extracted | none: no kit table has these rails | dualrail_corners: SIGNOFF PASS |
| ff_n40C_1v95_lv1v20 | ff models, -40 C, LOWLVPWR and VPWRIN 1.2 V, the others 1.95 V | the 7 level shifters | extracted | none: no kit table has these rails | dualrail_corners: SIGNOFF PASS |
| tt_100C_1v80 | tt models, 100 C, every rail 1.8 V | not built yet | | | stands on signoff/pending as plan:tt_100C_1v80 |

tt_025C_1v80, tt_025C_1v80_extracted and ss_150C_1v60 hold all 34 cells of the family. signoff/pending holds one row, plan:tt_100C_1v80, the kit corner not built yet, so no release is cut.

## Adding a cell

A cell is declared in cells/sky130_fd_sc_hd/lpflow.tcl with `define_cell`, which reads its ports from the kit SPICE (or with `-netlist cdl` from the kit CDL) and its area from the kit LEF, and one `define_arc` for each timing arc. The tap level shifter from LOWLVPWR is declared so (cells/sky130_fd_sc_hd/lpflow.tcl declares the five tap level shifters in one loop):

```tcl
define_cell sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1 \
    -pg_pins {{LOWLVPWR primary_power} {VPWR primary_power VPWR VPB} {VGND primary_ground} {VPB nwell}} \
    -rail_map {LOWLVPWR LOWLVPWR VPWR VPWR VGND VGND VPB VPB} \
    -pins {{A input LOWLVPWR VGND} {X output VPWR VGND}} \
    -functions {X "(A)"} \
    -level_shifter {type LH data A input_voltage_range {1.2 2.1} output_voltage_range {1.2 2.1}
        source "the kit's tt_025C_1v80 library, the cell's input_voltage_range and output_voltage_range"}
define_arc sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1 -from A -to X -sense positive_unate
```

A cell without an output takes no `define_arc` and no `-functions`: the bleeder gives its one input, and a decap gives `-pins {}`. The bleeder's input energy then takes its transitions from the kit's table of that pin.

```tcl
define_cell sky130_fd_sc_hd__lpflow_bleeder_1 \
    -pg_pins {{VPWR primary_power VPWR VPB} {VGND primary_ground VGND VNB} {VPB nwell} {VNB pwell}} \
    -pins {{SHORT input VPWR VGND}} -always_on {SHORT}
```

Each pg_pin gives its pg_type and, where it has one, its voltage_name and the well that biases it. Each signal pin gives its direction and the power and ground pins it is related to. `-rail_map` wires each pg_pin to a rail of the corner, `-isolation`, `-level_shifter`, `-latch` and `-always_on` give the power-intent data, and `-footprint` overrides the kit's cell_footprint. An arc of an isolation cell holds its other inputs with `-when`. doc/reference.rst gives every option and message.

Then:

1. `make lib` characterises the new cell at tt_025C_1v80 beside the others, which the cache keeps, and `make lib CORNER=NAME` at any other corner. A level shifter joins the dual-rail corners by its type (`level_shifter_cells`), and every cell joins tt_025C_1v80, the extracted library and ss_150C_1v60.
2. A cell with a pin that is no signal (a second input rail, a bias) gets a `[[cell]]` entry in each sign-off configuration that holds it, with its `bias` and `levels`, as the level shifters have.
3. The cell must be in the locked cell list of each configuration whose corners hold it. The lock is part of the specification and is not edited here.
4. `make release` builds, checks and signs off every library whole, and only then rewrites liberty/. The cell's rows then come off signoff/pending.

## What the libraries carry

The written library carries complete supply data: pg_pin groups with pg_type and voltage_name, related_power_pin and related_ground_pin on every signal pin, power_down_function on outputs, a voltage_map for every rail of the corner, and the isolation, level-shifter and always-on attributes of the cells that have them. A cell that stays on whole (lpflow_clkbufkapwr_2) carries always_on in its cell group, and a cell of which only some pins stay on carries it in those pin groups (SLEEP and X of lpflow_isobufsrckapwr_16, whose A is on VPWR). The KAPWR cells (lpflow_clkbufkapwr_*, lpflow_clkinvkapwr_* and the clamp of lpflow_isobufsrckapwr_16) work with VPWR off only while VPB stays up, because their PMOS bodies sit on VPB, and the clock cells fail with VPB at 0 V: KAPWR then feeds the n-well through the forward-biased PMOS junctions and the output stops following A. The clamp of every isolation cell is simulated for both data values, and that of lpflow_isobufsrckapwr_16, whose output runs from KAPWR, also with VPWR at 0 V. Every library also carries leakage and internal energy per power pin: a `leakage_power` group for each input state (and for the latch each stored value) and power pin, `cell_leakage_power`, and `internal_power` tables for each arc and for each input that switches while its output stays still, with the n-well's share under the power pin whose `related_bias_pin` is the well. That pin is VPWR in the KAPWR cells too, although no device of theirs is on VPWR and the well current flows from whichever supply holds VPB, so an analysis with VPWR off leaves that share out. The isolation latch gets its latch group, a clock-edge arc, and setup, hold and pulse width found by bisection. Every cell carries the kit's cell_footprint, one name for each drive family, and the library says `in_place_swap_mode : match_footprint`; OpenSTA's equivalence by function alone puts lpflow_isobufsrc_1 with lpflow_inputiso0p_1, so the footprint is what keeps a resizer that matches footprints within a drive family. The level shifters are characterised with their own input rail, both at the kit's tt_025C_1v80 corner and at the dual-rail corner tt_025C_1v80_lv1v20, where LOWLVPWR and VPWRIN are at 1.2 V and every other rail at 1.8 V. The release library tt_025C_1v80_lv1v20 holds the family's seven level shifters.

The release library tt_025C_1v80 holds all 34 cells of the lpflow family, which cells/sky130_fd_sc_hd/lpflow.tcl defines, characterised from the kit's schematic netlists. They are the six cells of the specification, eight more isolation cells (lpflow_inputiso0n_1, lpflow_inputiso0p_1, lpflow_inputiso1n_1, lpflow_isobufsrc_1, _2, _4 and _16, and lpflow_isobufsrckapwr_16), five more level shifters (lpflow_lsbuf_lh_isowell_tap_1, _2 and _4 from LOWLVPWR, with no VNB pin, and lpflow_lsbuf_lh_hl_isowell_tap_2 and _4 from VPWRIN), four more always-on clock buffers (lpflow_clkbufkapwr_1, _4, _8 and _16), the always-on clock inverters (lpflow_clkinvkapwr_1, _2, _4, _8 and _16, Y = !A, one negative-unate arc on KAPWR), the bleeder and the decaps. The bleeder (lpflow_bleeder_1) has one input and no output: its SHORT pin carries its capacitance, an input `internal_power` group and `always_on`, and its leakage in both states, where the state with SHORT high carries the bleed current from VPWR through its five series NMOS, which is what the cell is for. A decap (lpflow_decapkapwr_3, _4, _6, _8 and _12) has no signal pin and carries its pg pins, area, footprint and a `leakage_power` per power pin with no `when`. The models resolve no current of the decaps: each source's leakage current below 1e-16 A in magnitude is written as 0, so the decaps' leakage is written as 0. The energy of an input that changes the cell's DC current, as SHORT does, takes the starting state's leakage up to the input's 50% crossing and the final state's after it, so that it does not grow with the simulated window. The release library tt_025C_1v80_extracted holds the same cells characterised at tt_025C_1v80 from netlists that the project extracts from the kit's layout with Magic (coupling and area capacitance, no resistance), and each extracted netlist must match its schematic device for device. Its median error against the kit's tables is held to 10%, against 25% for the libraries from the kit's schematic netlists.

Two more release libraries hold the seven level shifters at the kit's slow and fast corners with their input rail at 1.2 V, from the extracted netlists: ss_100C_1v60_lv1v20 (ss models, 100 C, every other rail 1.6 V) and ff_n40C_1v95_lv1v20 (ff models, -40 C, every other rail 1.95 V). The release library tt_025C_1v60_hv1v95 holds the three lpflow_lsbuf_lh_hl_isowell_tap cells working from high to low, with VPWRIN at 1.95 V and VPWR at 1.6 V. The kit's own ss_100C_1v60 and ff_n40C_1v95 libraries are not rebuilt, because their tables were made with corner models wider than the ones the kit ships now. The kit-corner study that `make release` runs records the delay ratios that show it.

Nominal voltage and temperature and the operating conditions of every library are those of its corner, whichever kit header it reads its thresholds and index grids from.

The release library ss_150C_1v60 holds the cells of tt_025C_1v80 from the extracted netlists at 150 C with ss models and every rail at 1.6 V, for sign-off past the kit's hottest library. 150 C lies outside the -40 to 125 C over which the kit's models are characterised, so every figure of that library is extrapolated: the library says so in its `comment` attribute and in a comment above its library group, the run prints the same line, and doc/results.rst lists the corner as extrapolated. The kit ships no table above 100 C, so no figure of this library is compared with a kit table.

## Commands

Both commands install what they need on a fresh Debian machine (scripts/setup) and run from the repository root.

| Command | What it does |
|---|---|
| `make lib` | builds the whole tt_025C_1v80 library, build/lib/tt_025C_1v80/soloseed_lpflow__tt_025C_1v80.lib, and its sample beside it. `make lib CORNER=NAME` builds the library of any other corner in the same way |
| `make check` | runs the tests, prints the pending list, builds the fixed sample of every release library from an empty cache, runs the project's own checks and the mismatch proofs on the samples, signs off every sample configuration and prints the kit medians of the tt_025C_1v80 and extracted samples |

`make mc` builds the whole tt_025C_1v80 library, runs the mismatch lanes of every cell (100 samples each), writes their reports under build/mc and the sigma library build/lib/tt_025C_1v80/soloseed_lpflow__tt_025C_1v80_lvf.lib. `make check` runs them for lpflow_lsbuf_lh_hl_isowell_tap_1 alone on the tt_025C_1v80 sample, with a per-process reference of 200 samples, and proves the run by reproduction and sigma agreement.

`make release` builds every release library whole (tt_025C_1v80, tt_025C_1v80_lv1v20, tt_025C_1v60_hv1v95, tt_025C_1v80_extracted, ss_100C_1v60_lv1v20, ff_n40C_1v95_lv1v20 and ss_150C_1v60), runs the project's own checks on each into build/release and copies it to build/release/liberty/. It then signs off every release configuration on those copies, checks the refinement offset against their reports and writes the kit medians to build/release/kit_medians.tsv. Only when all of these pass does it copy each library to liberty/ and its fixed sample, written by the same run, to liberty/sample/. It commits nothing itself. It then runs the kit-corner study (flows/kit_corners.tcl) into build/release/kit_corners.log, and OpenSTA's report_power of the mapping design with the tt_025C_1v80 library (flows/power_report.tcl) into build/release/power_report.log. CI does not sign off the whole libraries. It rebuilds each sample alone from an empty cache and holds it equal to liberty/sample/, so a change that moves a sample's numbers fails until `make release` is run again.

Of the 28 cells beyond the specification, three are in the tt_025C_1v80 sample: lpflow_inputiso1n_1, lpflow_bleeder_1 (an input with no output) and lpflow_decapkapwr_3 (no signal pin). The other seven isolation cells, the five level shifters added since (lpflow_lsbuf_lh_isowell_tap_1, _2 and _4, lpflow_lsbuf_lh_hl_isowell_tap_2 and _4), the four other clock buffers, the five clock inverters, the other four decaps, the clamp point of lpflow_isobufsrckapwr_16 with VPWR at 0 V, the timed paths through the new isolation cells and through the clock inverters and buffers, and the chains of tap level shifters at tt_025C_1v80_lv1v20 and tt_025C_1v60_hv1v95 are characterised, checked and signed off by `make release` alone, never in CI.

`make check` is the command that CI runs (.ci/run). It fails when a test fails, when a row of signoff/pending names an accuracy check, when a sample's build fails, when one of the project's own checks fails on a written sample, when the sign-off of a sample fails, and when the offset between these decks and the sign-off's exceeds the one the grid refinement assumes. The project's own checks compare the supply data (always_on of the cell and of each pin among them) with the kit and with simulation, switch each level shifter at both ends of its declared input_voltage_range, sweep the latch's setup and hold apart from their bisection, simulate written grid values (the latch's clock arc among them) and pin capacitances a second time, check the temperature flag, time chains of written cells in OpenSTA against ngspice, time each level shifter at tt_025C_1v80_lv1v20 and ff_n40C_1v95_lv1v20 driven from a kit inv_1 on its input rail, read back the SDF that OpenSTA writes, map a small design with Yosys, and simulate each power pin's leakage and energy a second time and hold OpenSTA's report_power to a sum by hand from the written groups (`check_power`, on every whole library in `make release`, and in CI on the samples of tt_025C_1v80, tt_025C_1v80_lv1v20, tt_025C_1v60_hv1v95 and tt_025C_1v80_extracted). `JOBS=N` limits the ngspice sessions that run at once (the default is the core count).

## Tools

| Tool | Use |
|---|---|
| ngspice 45 | every simulation |
| tclsh 8.6 with tcllib | the package and its tests (Debian packages tcl and tcllib) |
| signoff | the project's sign-off, with one configuration in signoff/ for each release library and one for its sample, as the table below gives |
| Magic | extracts the kit's cell layouts (magic/extract.tcl) |
| OpenSTA (sta) | reads the written libraries in the sign-off, and times paths, writes and reads SDF and reports power in the project's own checks |
| Yosys | reads the written libraries in the sign-off, and maps a small design with each in the project's own checks |
| sky130A in $PDK_ROOT | models, cell netlists, LEF and the kit's Liberty |

| Configuration | Judges | Run by |
|---|---|---|
| soloseed | the whole tt_025C_1v80 library | `make release` |
| dualrail | the whole tt_025C_1v80_lv1v20 library | `make release` |
| highlow | the whole tt_025C_1v60_hv1v95 library | `make release` |
| extracted | the whole tt_025C_1v80_extracted library | `make release` |
| dualrail_corners | the whole ss_100C_1v60_lv1v20 and ff_n40C_1v95_lv1v20 libraries | `make release` |
| hot | the whole ss_150C_1v60 library | `make release` |
| soloseed_sample | the tt_025C_1v80 sample (lpflow_lsbuf_lh_hl_isowell_tap_1, lpflow_inputiso1p_1, lpflow_inputisolatch_1, lpflow_clkbufkapwr_2, lpflow_inputiso1n_1), and the faults seed_after_reset and option_seed_in_lane | `make check` |
| dualrail_sample | the tt_025C_1v80_lv1v20 sample (lpflow_lsbuf_lh_isowell_4, lpflow_lsbuf_lh_hl_isowell_tap_1), and the faults lvpwr_vpwr_swap and energy_rail_swap | `make check` |
| highlow_sample | the tt_025C_1v60_hv1v95 sample (lpflow_lsbuf_lh_hl_isowell_tap_1) | `make check` |
| extracted_sample | the tt_025C_1v80_extracted sample (lpflow_lsbuf_lh_isowell_4, lpflow_lsbuf_lh_hl_isowell_tap_1) | `make check` |
| dualrail_corners_sample | the ss_100C_1v60_lv1v20 and ff_n40C_1v95_lv1v20 samples (lpflow_lsbuf_lh_isowell_4) | `make check` |
| hot_sample | the ss_150C_1v60 sample (lpflow_inputiso1p_1) | `make check` |

A release configuration reads its libraries from the folder of its `folder` entry under [vars], which is liberty/ by default, and `make release` runs it with `-D folder=build/release/liberty` on the libraries it has just built. A sample configuration reads the sample that `make check` has just built and holds it equal by [[rebuilt]] to its file in liberty/sample/. The locked limits file of soloseed_sample also lists lpflow_bleeder_1 and lpflow_decapkapwr_3, which stand on signoff/pending until they are defined.

signoff is a tool the project needs. Its last line is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands on signoff/pending, which holds every part of the specification and every cell of the family not built yet, and every measured miss, by name.

## Layout

| Path | Contents |
|---|---|
| bin/soloseed | runs a flow script (`bin/soloseed FLOW.tcl -D NAME=VALUE`); a name that the flow does not read is refused with the names it reads |
| lib/soloseed/ | the Tcl package, in folders by concern: char/ (commands, kit, corner, refinement, cells, decks, sessions, cache, measurements, grids, run_char, bisection, constraints, latch, power, flow parameters), netlist/ (kit SPICE, CDL, extraction), liberty/ (reader, writer, power writer), mismatch/ (lanes, supervisor, statistics, reproduction, agreement, per-process reference) and checks/ (supply, ranges, refined values, capacitance, paths, driven paths, mapping, Verilog reader, sweep, medians, pending, offset, kit corners, temperature, power, power_sta, power medians against the kit) |
| decks/ | SPICE deck templates |
| cells/sky130_fd_sc_hd/ | define_cell and define_arc scripts |
| flows/ | flow scripts for each corner and for the project's own checks, with the corner set-up in flows/corners and the timed paths in flows/paths |
| sta/ | OpenSTA scripts and the Verilog netlists of the timed paths |
| synth/ | the Yosys script and the glue of the mapping design |
| signoff/ | the sign-off configurations of the release libraries and of their samples, the locked limits files (among them those of tt_100C_1v80, which has no configuration yet) and the pending list |
| tests/ | tcltest suites (tests/all.tcl), own inputs in tests/cases, the sign-off's fault patches in tests/faults |
| magic/ | the Magic extraction script |
| liberty/ | the release libraries (`make release`), with their samples in liberty/sample/ |
| doc/ | reference manual, method, results and design review |
| shared/ | copies of the reference documents |
