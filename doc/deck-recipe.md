# Antenna diode repair and deck recipe

Every transient deck of the library runs on the kit's io netlist with a repaired antenna diode, under ngspice's default options and with a largest time step chosen per corner for cost. This note explains why the kit's diode card has to be repaired, what the repair changes and how closely it follows the kit's card, and how the time step is chosen. The figures come from reports/antenna-repair.md and reports/deck-recipe.md, written by `cargo run --release -- check` and `cargo run --release -- recipe`.

## Where ngspice fails

With the kit's own cards, transient runs of sg13g2_IOPadOut4mA and sg13g2_IOPadIn either stop with "Timestep too small" or creep forward by about 1e-17 s per accepted point until the runner halts them at their point limit. The failing node always lies inside a D element of the kit's `dantenna` subcircuit, such as `d.xdut.xnclamp.xdgate.d1#internal`, the antenna diode on the gate of the output NMOS of sg13g2_IOPadOut4mA. The deck tests/cases/diode/dc.sp, one antenna diode behind 10 kOhm, fails the same way on its own.

## Cause

ngspice 45 places the breakdown knee of a diode where an exponential of slope nbv·Vt carries ibv, at a breakdown voltage of about bv − nbv·Vt·ln(ibv/is) with bv moved by tcv over temperature. It takes the breakdown formula for every bias below the smaller of that knee and −3·n·Vt. The `darea` card of `dantenna` has bv = 11.64 V, nbv = 48.9 and ibv = 3.458e-7 A on is = 2.315e-19 A per square micrometre, so at 27 C and unit area its breakdown voltage computes to −23.8 V. The knee therefore sits at +23.8 V of bias, on the forward side of zero, and ngspice switches to the breakdown formula at −3·n·Vt, which is −78 mV at 25 C. There the current steps from about −is to about −3.5e-11 A. The `dperim` card (bv = 31.86 V, nbv = 112.1) does the same with a knee at +16.2 V. ngspice 45 does not scale ibv by the element's area, so the step is the same on every element.

ngspice forms the diffusion charge as tt times the current, and tt is 0.7 µs, so the charge steps too. Across a step in charge the Newton iteration has no solution at any time step. A small antenna diode has about 714 kOhm of series resistance, so its junction sits near zero bias whenever its node leaves or returns to ground, and it meets the step on nearly every edge. No tolerance removes such a discontinuity, and a raised gmin finishes some decks only by adding tt times gmin of capacitance to every element.

The repair step computes the knee of every diode card that the io netlist reaches, for every element geometry that uses it and at every corner temperature, and repairs each card whose knee lies above −3·n·Vt. The highest knees are these (reports/antenna-repair.md).

| card | highest knee (V) | where | repaired |
|---|---|---|---|
| darea | +30.24 | −40 C, the smallest element (0.307 µm²) | yes |
| dperim | +32.51 | −40 C, the smallest element | yes |
| dcorner | −10.77 | −40 C | no |
| dparea | −1.56 | −40 C, the smallest element | no |
| dpperim | −5.31 | −40 C, the smallest element | no |

dpcorner has no breakdown. The ESD cards of sg13g2_esd.lib belong to devices that the io netlist does not use.

## The repair

A repaired card keeps every kit parameter but bv, ibv, nbv and tcv, so the junction keeps its saturation, recombination and high-injection currents, its series resistance, its capacitance and its transit time. Beside each repaired element sits a reversed diode that carries the soft-breakdown current without a step. Its card has is = ibv·exp(−bv/(nbv·Vt)) at tnom, n = nbv, no area, no capacitance and no transit time. With xti = 0 and eg = bv + tcv·Tnom (in kelvin), ngspice's temperature law for the saturation current gives exactly ibv·exp(−bv(T)/(nbv·Vt(T))) at every temperature, which is the kit's breakdown current at zero bias. All values are read from the kit's cards when the build starts.

The repaired elements form the subcircuit `dantenna_ngspice`, with the cards `darea_ngspice`, `darea_ngspice_breakdown`, `dperim_ngspice` and `dperim_ngspice_breakdown`. These names are our own because ngspice keeps the first definition of a name, and signoff loads the kit's cards before our netlist. The build writes the kit's io netlist whole to build/netlists/sg13g2_io_ngspice.spi, with each of the seven `dantenna` instances pointed at `dantenna_ngspice` and the cards and subcircuit appended. Our per-cell copies are cut from that file, and signoff simulates the same file through its schematic key, so that a fault in our copy step still shows against signoff's runs.

## Equivalence with the kit's card

Three checks hold the repair. The `kit::repair` unit tests hold its structure, and the DC and transient checks run in both `cargo test --release` and `cargo run --release -- check`.

| check | what it compares | bound | worst result |
|---|---|---|---|
| structure | the repaired file against the kit's, line for line, and each repaired card's parameters against the kit's | only the seven renamed instances and the appended cards differ, and only the four parameters are dropped | as bound (`kit::repair` tests) |
| DC | one kit element and one repaired element (l = 1.26 µm, w = 27.78 µm, as in sg13g2_DCNDiode), from 0.6 V forward to 7.2 V reverse at each corner | the removed step plus 1% of the kit's current | 98.9% of the bound at −40 C and 25 C, 98.7% at 125 C |
| transient | sg13g2_IOPadIn at fast_1p65V_3p6V_m40C, both edges, at the fastest and slowest grid points, on the kit's card and on ours with the same options | 0.1% on delay and on transition | 0.011% |

The largest DC difference at every corner is the removed step itself, a constant current of 2.3e-12 A at −40 C, 3.3e-11 A at 25 C and 3.6e-10 A at 125 C, which the kit's card adds as soon as the bias passes −3·n·Vt. A test copy whose breakdown current is doubled fails the DC check. The DC decks lower gmin to 1e-18 S on both sides, because ngspice puts gmin across every junction and the repaired element has two junctions more than the kit's. At the default gmin that adds 2e-12 S, which at −40 C is as large as the breakdown current itself. A test copy of the kit's cards in which `dcorner` is given nbv = 48.9 has that card repaired too.

The transient check runs where the kit's card finishes, which is sg13g2_IOPadIn at the fast corners under `method=gear trtol=0.05` with a 50 ps step. Nowhere else can the kit's card serve as a transient reference, and the kit's own Liberty tables remain the independent reference (reports/kit-comparison.md).

## Deck recipe

A recipe sets the largest time step of a corner's decks and whether an arc deck may end at autostop once its last crossing is measured. Our decks set no simulator option, so gmin and the tolerances stay at ngspice's defaults. On the repaired netlist every deck of the study finishes at every corner, so the recipe is chosen for accuracy and cost alone.

### Study

At each corner the study runs a fixed list that holds every kind of deck that the library and our checks run. It holds both edges at the fastest and slowest grid points of every arc of the six pads, combinational, enable and disable, the driven-level deck before each disable edge, the rise and fall pin-charge decks of every pin whose capacitance the library writes, both edges of each timed path of our check with its board at that corner, and both edges of the driver waveform, the pad edge of sg13g2_IOPadOut30mA that drives every arc from a pad. A candidate runs each arc, enable, disable and timed-path deck at its own settings and once more on to its stop time without autostop, which shows that the tail after the last crossing finishes too.

An arc deck stops at its own ramp plus twice the time from the input's start to the last output crossing of a window deck. The window deck is the arc's slowest point run to autostop at a 20 ps largest step. A missing crossing is a failed run. A disable deck moves from the driven level that its own settings give, and an arc deck from a pad takes the driver waveform that its own settings give. A driver-waveform deck ends at autostop under every candidate, once the pad has crossed the last share of its swing.

The reference of every figure is the same deck with ngspice's default tolerances and a 1 ps largest step. It ends at autostop where a build's deck does, and runs on to its stop time where a build's deck does. Ending at autostop changes no figure, since the run takes the same time points up to its last crossing. In the latest study all 2298 figures that both a candidate's autostop run and its twin run on to the stop time gave are equal to ngspice's last printed digit. A figure may move from its reference by 1% of its value, and a time by no less than 0.4 ps. A candidate is adopted at a corner when every deck of its list finishes and no figure moves past its allowance. Of the adopted candidates the corner takes the one that costs least ngspice CPU over the decks that a build and our checks run, the smaller step on a tie.

Each deck states its own limit of accepted time points, twice its stop time over its largest step plus 10,000 for the edges, so that a run that stalls still halts by count.

### Outcome

The study of the change that gave the pads of the output cells their driver-off capacitance (`cargo run --release -- recipe`, reports/deck-recipe.md) adopted 5 ps and autostop at every corner. It made 4014 runs in 8329 s of ngspice CPU. It took the runs of the previous study from the cache, where they had run while other runs shared the machine, and ran the new pin-charge decks of the output pads.

| corner | largest step (ps) | arc decks end at autostop | worst shift (% of allowance) | worst figure |
|---|---|---|---|---|
| fast_1p32V_3p6V_m40C | 5 | yes | 57.7 | sg13g2_IOPadOut4mA c2p fall capacitance |
| fast_1p65V_3p6V_m40C | 5 | yes | 92.7 | sg13g2_IOPadIn pad to p2c rise transition, fastest point |
| slow_1p08V_3p0V_125C | 5 | yes | 32.9 | sg13g2_IOPadOut4mA c2p fall capacitance |
| slow_1p35V_3p0V_125C | 5 | yes | 57.8 | sg13g2_IOPadOut30mA c2p rise capacitance |
| typ_1p2V_3p3V_25C | 5 | yes | 84.4 | sg13g2_IOPadOut4mA c2p rise capacitance |
| typ_1p5V_3p3V_25C | 5 | yes | 61.8 | sg13g2_IOPadInOut30mA pad to p2c rise transition, fastest point |

Each kind of deck under its corner's adopted candidate moves its figures by at most these shares of the allowance, over the six corners.

| kind | decks a corner | worst shift (% of allowance) | where |
|---|---|---|---|
| arc | 28 | 92.7 | sg13g2_IOPadIn pad to p2c rise transition, fastest point, fast_1p65V_3p6V_m40C |
| enable | 8 | 7.2 | sg13g2_IOPadInOut30mA fall transition, fastest point, fast_1p32V_3p6V_m40C |
| disable | 8 | 2.0 | sg13g2_IOPadTriOut16mA fall delay, fastest point, fast_1p32V_3p6V_m40C |
| driven level | 4 | 0.0 | every corner |
| pin charge | 26 | 84.4 | sg13g2_IOPadOut4mA c2p rise capacitance, typ_1p2V_3p3V_25C |
| timed path | 10 | 1.8 | sg13g2_IOPadOut30mA into sg13g2_IOPadIn, fall, fast_1p65V_3p6V_m40C |
| driver waveform | 2 | 6.9 | first share of the fall, fast_1p65V_3p6V_m40C |

Under the default tolerances the largest step sets the error of the fast edges. At 10 ps a pin capacitance moves past its allowance at every corner. While the pad to p2c arcs were driven by a straight ramp, 5 ps moved the fastest sg13g2_IOPadIn rise transition at fast_1p65V_3p6V_m40C by 157% of its allowance, and that corner took 2 ps. The study's first run also tried 50 and 100 ps, which moved the worst figure of every corner by 28 to 133 times its allowance, and the list now runs from 2 to 20 ps.

### ngspice at the stop time

ngspice 45 can end a transient with "Timestep too small" at its very last time point, after every measure of the deck has been taken. In the first run of this study, with every reference run on to its stop time, this ended the 1 ps reference of sg13g2_IOPadInOut30mA c2p to pad fall at typ_1p2V_3p3V_25C at both grid points, with "trouble with node viovdd#branch" at the stop time itself. It also ends 25 candidate runs at 10 ps that run on to their stop time, every timed-path deck at every corner and sg13g2_IOPadTriOut16mA c2p to pad fall at its slowest point at typ_1p2V_3p3V_25C. The first of those references, run by hand with `ngspice -b`, fails with a stop time of 9.9995 ns and of 10.0005 ns and finishes with 9.999, 9.9997, 9.99951 and 10 ns. A print step of 0.5 or 10 ps and a minbreak of 1e-13 or 1e-16 s fail the same way, so we found no setting that removes it.

A deck that ends at autostop never reaches its stop time, so the references of the decks that a build ends at autostop end there too. The charge and driven-level decks of a build run on to their stop time. Every one of them finished in this study under every candidate and the reference at every corner, and a build that meets the failure stops for that cell with the deck's path.

### signoff's settings

signoff's own arcs decks set `.option noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15` with abstol at 1e-9 times vdd, and take a largest step of ten times a print step of about a two-hundredth of the run. At each corner the study runs sg13g2_IOPadOut4mA c2p to pad fall at its slowest grid point once with those settings. Against our adopted recipe they move the delay by +0.09% to +0.17% and the transition by +0.28% to +0.39%, so the difference between our decks and signoff's takes at most 8% of signoff's arc bound of 5%.

### Not in the study yet

The IBIS waveform and playback decks must settle too. The waveform decks run with the adopted recipe of their corner and are not yet in the study, and the playback decks are not built yet. signoff/pending names both until they join the fixed list.

## Budget

With the settled grids a corner's build makes 1216 runs. The build step of `bash .ci/run` on a clean clone of ae856fd, with an empty HOME, took 682 s on this machine's 8 cores and 5,027 s of ngspice CPU for the Liberty corners. Each corner runs its decks in three batches over all cells, first the windows, driven levels and pin charges, then the grid points and the disable windows, then the disable points, so that every worker has work.

| corner | runs | ngspice CPU (s) |
|---|---|---|
| fast_1p32V_3p6V_m40C | 1216 | 732 |
| fast_1p65V_3p6V_m40C | 1216 | 1123 |
| slow_1p08V_3p0V_125C | 1216 | 968 |
| slow_1p35V_3p0V_125C | 1216 | 872 |
| typ_1p2V_3p3V_25C | 1216 | 700 |
| typ_1p5V_3p3V_25C | 1216 | 632 |

In the same run the IBIS file added 60 DC sweeps, 36 pad charge decks and 60 ramp transients, 140 s of ngspice CPU. 18 of those pad charge decks equal pin charge decks of the Liberty and came from its cache. The 60 waveform transients have since replaced the ramp transients. In a build of b1c5efc with `--jobs 4` they took 189 s of ngspice CPU of the 240 s that all its IBIS runs took. The I-V recheck in `check` runs 48 sweeps and 7 shorter runs afresh in 16.2 s of ngspice CPU.

The whole of that CI run took 22 min 40 s: 285 s of tests, 682 s of build, 21 s of our checks and the rest in signoff, whose faults step took 339 s for its five faults. CI plans for 30 minutes, so it builds the whole library. On a 2-core machine the build alone would take about 43 minutes, and CI there would need the sample configurations of the architecture's budget.
