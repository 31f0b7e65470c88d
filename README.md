# wholepad

wholepad characterises the IHP SG13G2 I/O pad cells from the kit's own transistor netlist. It writes ngspice decks from templates, runs them through libngspice, fits the measured delays, transitions and pin capacitances into tables and writes a Liberty file for each corner. It also writes a Verilog model with a specify block for each cell and an SDF file of a small test design for each corner. It writes one IBIS file of the six cells, build/ibis/wholepad_sg13g2_io.ibs, with I-V tables, waveforms, C_comp, [Ramp] and receiver thresholds in typ, min and max columns. A checker compares our tables with the kit's, and rechecks the IBIS tables against fresh DC runs. The IBIS playback check, the consistency checker of the views and the datasheet are still planned.

The kit's antenna diode card stalls ngspice 45 in transient runs of every pad, so the build first writes the kit's io netlist with a repaired card to build/netlists/sg13g2_io_ngspice.spi, as the design note "Antenna diode repair and deck recipe" explains. Our decks include copies of each cell cut from that file, and signoff simulates the same file, so that both sides run the same circuit and a fault in our copy step still shows. reports/antenna-repair.md compares the repaired card with the kit's at DC and in transients. The library holds all six pads at every corner where the deck recipe study adopted a recipe, which is every corner of the kit. What is not built yet stands in signoff/pending with its reason.

## Cells and arcs

| cell | pins besides the supplies | arcs |
|---|---|---|
| sg13g2_IOPadIn | pad (inout), p2c | pad to p2c |
| sg13g2_IOPadOut4mA, sg13g2_IOPadOut16mA, sg13g2_IOPadOut30mA | c2p, pad (inout, function c2p) | c2p to pad |
| sg13g2_IOPadTriOut16mA | c2p, c2p_en, pad (inout, three_state "!c2p_en") | c2p to pad, c2p_en to pad three_state_enable and three_state_disable |
| sg13g2_IOPadInOut30mA | c2p, c2p_en, pad, p2c | c2p to pad and pad to p2c |

An enable deck holds c2p at the level the pad is driven to and starts the pad at the other rail. A disable deck drives the pad against 1 kOhm to the opposite rail with no other load, and its delay runs from c2p_en at 50% of vdd until the pad has moved 10% of iovdd from its driven level. The delay does not depend on the load, so each row of its tables repeats one value. A released pad makes no edge of the cell's own, so each disable transition repeats the enable transition of the same pad edge. OpenSTA merges the slews of all the arcs that drive a pin, the largest into the late arrival and the least into the early one, and it merges those of a c2p_en that case analysis holds as well. With this definition both merged slews at the pad of a three-state driver stay within the slews of its driven edges. The Liberty file's comment gives the same definitions.

sg13g2_IOPadInOut30mA has no c2p_en arcs in our library, and signoff/pending lists them with their error. Its enable arc falls much faster than its c2p arc at small loads, so OpenSTA gave the pad that fast edge on the early arrival of a path with c2p_en held high, and the path into sg13g2_IOPadIn came out more than 10% early. The Verilog model takes its specify delays from one corner, so the arcs are left out at every corner.

The input of an arc from a core pin is a straight ramp whose 10% to 90% time is the table's input transition. The pad to p2c arcs are driven with a pad driver's edge instead. The receiver switches near 18% of iovdd (Vinl and Vinh in reports/ibis.md), far from the 50% point that the delay is measured from, and a straight ramp reaches that level at another time than a driver's edge of the same transition does. At each corner the build measures the pad edge of sg13g2_IOPadOut30mA with c2p at the first input transition and the pad at the last load of its grid, 0.02 ns and 30 pF. The pad to p2c decks drive the pad with that edge, scaled in time so that its 10% to 90% time is the table's input transition. The Liberty file holds the two edges as normalized_driver_waveform groups named pad_edge_rise and pad_edge_fall, and the pad pins of sg13g2_IOPadIn and sg13g2_IOPadInOut30mA name them in driver_waveform_rise and driver_waveform_fall, so that signoff drives these arcs with the same edge. reports/timed-paths.md times whole paths from the 4 mA, 16 mA and 30 mA drivers into both receivers, and from the two three-state drivers with c2p_en held high by case analysis, each on OpenSTA's late and early arrival.

Every pad's capacitance is measured with its driver off. A three-state cell holds c2p_en low. An output cell has no c2p_en, so its deck holds the predriver outputs ngate at iovss and pgate at iovdd, as the IBIS driver-off decks do. Our decks load the pad outside the cell, so each table value holds the pad's own charge. OpenSTA adds a driving pin's own capacitance to the load of its net, so the Liberty writer gives the load index of every driving pad as the load outside the cell plus the pad's capacitance, rise_capacitance for rising tables and fall_capacitance for falling ones. OpenSTA then looks up each table at the load our run had.

## Set-up

| command | what it does |
|---|---|
| `cargo run --release -- build` | characterises the cells with the kit at `$PDK_ROOT`, writes `build/lib/wholepad_sg13g2_io_CORNER.lib`, and writes a Verilog model per cell to `build/verilog/CELL.v` whose specify delays are the typ_1p2V_3p3V_25C table values at each arc's first input transition and first load, and then writes build/ibis/wholepad_sg13g2_io.ibs and reports/ibis.md |
| `bash .ci/run` | installs what the tests use, runs the tests, builds the library afresh, runs our checks and signoff, and prints signoff/pending |

Both need the machine's ngspice 45 with libngspice, OpenSTA (`sta`), Yosys, Icarus Verilog (`iverilog`, `vvp`) and signoff. `bash .ci/run` also needs python3, with which it installs pyibis-ami from PyPI into build/venv, and it passes with an empty HOME.

## Verbs

| verb | what it does |
|---|---|
| `build` | characterises the cells at every corner where the deck recipe study adopted a recipe |
| `check` | compares our tables and pin capacitances with the kit's (reports/kit-comparison.md with a histogram per corner, and every point of a corner in build/kit-comparison/CORNER.csv, which is not committed), maps a small design with Yosys on each Liberty file (reports/mapping.md), compares the repaired antenna diode with the kit's card (reports/antenna-repair.md), and times whole paths in OpenSTA through our Liberty, and through the kit's stdcell Liberty for the stdcells that frame most of them, against ngspice runs of the same paths (reports/timed-paths.md). A timed path fails more than 10% from ngspice, or with a pad slew or driver load outside the max_transition or max_capacitance of our Liberty |
| `recipe` | runs the deck recipe study over every kind of deck that the library and our checks run, and writes reports/deck-recipe.md |
| `grids` | settles the table grids with between-point runs, rewrites src/grids/ and writes reports/grids.md, as the design note "Grid settling" explains |

The build also writes build/sdf/CORNER.sdf, with its delays in ns, for the test design in tests/cases/sdf/. It takes each delay at the load that OpenSTA uses, the stated port load plus the capacitance of every cell pin on the net, and `check` fails when OpenSTA's Liberty or annotated delay of any arc lies more than 0.5 ps from it (reports/arc-agreement.md).

`check` also sets a load on the pad of each three-state cell in OpenSTA and compares the delay and slew of each driving arc with an ngspice run at the same load outside the cell, at two points between grid points per arc and edge. It fails past the specification's arc bound (reports/pad-load.md). tests/pad_load.rs does the same for sg13g2_IOPadTriOut16mA at 1 pF with a deck written apart.

`check` also runs the testbench tests/cases/sdf/testbench.v of that design in Icarus Verilog with `-gspecify`, once with our models' specify delays and once with each corner's SDF file as the build writes it, through $sdf_annotate, and fails when an output edge lies more than 1 ps from its delay (reports/icarus.md).

Only one of these runs at a time in a checkout, and a second is refused with the name of the run that holds build/wholepad.lock. A build reads every grid and kit corner before its first deck runs, and a garbled or missing input fails it at once. It removes build/lib first and writes each corner's library into build/staging/lib, which moves to build/lib only when the whole build succeeds, so that a failed build leaves no library there, earlier or partial. Cached results in build/cache carry a checksum and the key they were stored under. An entry that fails the checksum, or whose key is not the key of the deck that reads it, is reported by its path and run again. Every file error names its file.

## IBIS

The IBIS file declares IBIS Version 7.0, which holds every keyword it uses, [C Comp Corner] among them. It has one [Component] with a signal pin for each cell's pad, named after the cell, and one pin each for iovdd and iovss. Each cell is a [Model] of its own name.

| column | corner |
|---|---|
| typ | typ_1p2V_3p3V_25C |
| min | slow_1p08V_3p0V_125C |
| max | fast_1p32V_3p6V_m40C |

The I-V tables come from DC sweeps of a source on the pad with the driver driven high, driven low and off, on the per-cell copies of the repaired netlist. The output cells have no enable, so their off decks hold the predriver nodes xdut.ngate at iovss and xdut.pgate at iovdd. Each table runs from -3.6 to 7.2 V in its own reference, and every row of every column is a sweep point. Rows start 150 mV apart and are added where a straight line between two rows misses the sweep by more than half of 2% or 50 uA. [GND Clamp] and [POWER Clamp] split the driver-off current so that they add up to it at every voltage. C_comp is the pad's charge over its swing with the driver off, written in size order under C_comp and by corner under [C Comp Corner]. Vinl and Vinh come from down and up DC transfer sweeps of the two receivers. reports/ibis.md lists the figures, and signoff/pending lists what IBIS still lacks.

Each driver has four [Rising Waveform] and [Falling Waveform] tables, each edge into 50 ohm to iovss and into 50 ohm to iovdd. Each table and column is one transient on the per-cell copy of the repaired netlist, with the adopted deck recipe of the column's corner. c2p ramps with the first input transition of the Liberty grid of the c2p to pad arc, and time zero is the middle of that ramp. The deck samples the pad every 10 ps from the start of the ramp to 20 ns after its end, and a run that has not settled by then fails. A table runs from the first sample, the DC level before the edge, to the first sample from which every column stays within 0.1% of its swing of its settled level. Its rows are samples that the three columns share, and a sample becomes a row wherever the straight line between the rows around it would miss it by more than 0.2% of a column's swing. [Ramp] is read from the rows of the waveform into 50 ohm to the opposite rail, iovss for the rise and iovdd for the fall, as dV and dt from 20% to 80% of the swing between its first and last rows, with R_load = 50.

`check` reads the written file back and reruns fresh DC operating points on the kit's own netlist file at one seeded voltage inside every interval of every table and column. It fails past 2% or 50 uA, whichever is larger (reports/iv-recheck.md). It also solves the file's I-V tables at DC into the fixture of every waveform, with the driver low and high, and the first and last value of each waveform column must lie within 2% of the swing between the two solutions, or within 50 uA times the fixture in parallel with the driver's small-signal resistance, whichever is larger (reports/waveform-ends.md). The same report lists rows and ramps that are not in the order IBIS expects, min weakest and max strongest, which the file holds as measured. CI then parses the file with pyibis-ami's IBIS parser in a virtual environment under build/ and compares every value it reads with ours (reports/ibis-reading.md). pyibis-ami does not read [Notes], [C Comp Corner], [Rising Waveform], [Falling Waveform] or the supply pins, and the report lists them.

The playback check, which will drive a behavioural model of each driver built from the file into loads that no fixture used, is not built yet. The written models of sg13g2_IOPadOut30mA and sg13g2_IOPadInOut30mA already miss its waveform bound. When the design review of the landed IBIS file (finding 26) played back the file of bf462ef, whose waveforms come from the same two 50 ohm fixtures, the pad voltage of these two drivers left 3% of Vcc in such loads. The 4 mA and 16 mA drivers and every delay held. signoff/pending names both models in its playback row.

## Sign-off

signoff is the project's sign-off tool, and only a last line of SIGNOFF PASS is signed off. `signoff run signoff/wholepad.toml` judges the Liberty files against fresh ngspice runs of the repaired io netlist that the build writes, so it runs after the build. What is not met yet stands in signoff/pending with its reason.

A cell that fails at a corner is left out of that corner's library only when signoff/pending holds a row `project:left_out:CELL/CORNER` with its measured error. A kit corner without an adopted deck recipe is not built, and it must stand there as `project:left_out:*/CORNER`. Without such a row the build fails, and a row under which nothing is left out fails it too. `check` fails on a library that lacks a characterised cell which no row leaves out. A corner whose temperature lies outside -40 to 125 C is flagged as extrapolated in the opening comments of its Liberty and SDF files.

signoff's arcs check puts a table's load index on the pad as the whole load, so on every driving pad its runs hold the pad's capacitance twice. In `signoff run signoff/wholepad.toml` on the build of the change that shifted the index of the two three-state pads, 14 of their slew items at 1.15 to 2.17 pF missed by 5.0% to 8.9% while every delay item passed. On the build of the change that gave the pads of the three output cells their capacitance, 8 of their slew items at 1.17 to 2.23 pF missed by 5.2% to 7.6%, and again every delay item passed. Each of those items stands in signoff/pending as a tool row of its own with its measured error, so that every other slew item of the five cells is still judged, and reports/pad-load.md stands in for them.

signoff's reference check reports N/A for I/O cells, so our kit comparison stands in for it. It compares every delay and transition with the kit's table at the kit's grid points, apart from the kit's disable transitions, which repeat its disable delays, and the kit's tables of the c2p_en arcs that our sg13g2_IOPadInOut30mA leaves out. It fails when a corner's median error exceeds the specification's bound, which it reads from signoff/wholepad.limits.toml with the arc bound that grid settling uses. It also names, without failing, each measured kind of table whose own median error exceeds that bound.

## Layout

The modules form layers that use only those below them, from the bottom kit, spice, char, views and check. src/table.rs, src/limits.rs, src/lock.rs and src/pending.rs lie below them all, and tests/layers.rs holds the order.

| path | holds |
|---|---|
| src/kit/ | reading the kit: netlist, io Liberty headers and tables, the stdcell Liberty of each corner, model sections, LEF, and the antenna diode repair |
| src/spice/ | deck rendering, the runner and its cache, the measure parser |
| src/char/ | measurement plans, the Liberty model they fill, the timed-path decks, the deck recipe study and grid settling |
| src/views/ | the Liberty, Verilog and SDF writers, and the IBIS writer with its reader |
| src/check/ | the kit comparison, the pin capacitance table, the Yosys mapping, the timed paths, the antenna diode comparison, the arc agreement, the Icarus timing, the pad load and the I-V recheck of the IBIS tables |
| src/table.rs | two-dimensional tables and their interpolation |
| src/pending.rs | reading signoff/pending and its left-out rows |
| src/grids/ | the committed table grids |
| templates/ | ngspice deck templates |
| tcl/ | the OpenSTA scripts of the timed paths, the arc agreement and the pad load |
| scripts/ | the Python check that reads our IBIS file with pyibis-ami and compares its reading with ours, and its tests |
| signoff/ | the signoff configuration and the pending list |
| tests/cases/, tests/fixtures/, tests/faults/ | inputs we wrote, files taken from the kit and reports that OpenSTA printed, deliberate test bugs as patches |
| reports/ | short committed reports |
| doc/ | design notes and the design review table |
