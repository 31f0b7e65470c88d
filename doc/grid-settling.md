# Grid settling

Each Liberty table of the library is measured at the points of a grid of input transitions and loads, and OpenSTA interpolates bilinearly between them. The grids start from the kit's own index values, so that our tables can be compared with the kit's at the kit's points, and gain points where interpolation between our own runs misses a run between them. The grids are settled outside CI by `cargo run --release -- grids` and committed as small index files in src/grids/, one for each arc and the same at every corner. reports/grids.md, which the same command writes, gives every arc and corner with its rounds, its between-point runs and its worst between-point error.

## Rule

A round runs every arc between the values of its grid at every corner where the cell is built, on both edges. The between points are the middle of each interval along each axis, at each grid value of the other axis, and the centre of each cell. A between run misses where the grid's interpolation lies further from it than half the specification's arc bound, 2.5% or 1 ps, whichever is larger. The other half is left for the differences between our decks and signoff's. A run whose figure is not a number misses.

Interpolation error grows with the square of an interval, so an interval whose own middles miss is cut into as many equal parts as the square root of its worst miss in half bounds, rounded up, at most four in one round. A centre that misses in a cell whose sides were not cut cuts the one axis whose middles on those sides missed by more, the transition axis on a tie. Each centre is judged against the cuts of the middles alone, so the order of the runs does not change the grid.

A disable arc does not depend on the load by its definition, so it is run between transitions alone. It reads the grid file of the enable arc of the same pins, and both arcs' runs decide that file together.

A grid is settled when a round finds no miss. Settling stops after four rounds or when a grid would hold more than 24 points on an axis. A grid that is not settled by then is still written, with the error of its last round in reports/grids.md, and the command fails naming it. Its arcs then belong in signoff/pending by name with that error, and out of the library where they miss the whole bound.

## Why sg13g2_IOPadIn grew to about 20 by 20

The earlier rule cut both axes at every centre that missed. We ran `cargo run --release -- grids` with the rule above from the grids committed before it, 12 by 11 points for sg13g2_IOPadIn, and the command writes every between run of every round to build/grids-between.tsv. In its first round, 27 of the 4212 between runs of sg13g2_IOPadIn missed half the bound, all of them rise delays at the slow and typical corners, at 1.002 to 1.23 times half the bound. Each lies where the rise delay is within 57 ps of zero, and for 22 of them 2.5% of the delay is below 1 ps, so the 1 ps floor sets the bound. p2c switches at about 18% of iovdd, so the rise delay falls through zero along the transition axis, and its curvature there costs a little more than 1 ps in the intervals from 0.6 to 0.9, 0.9 to 1.2 and 1.8 to 2.4 ns. No middle along the load axis missed, and the worst of them reached 0.26 of half the bound.

Seventeen of the 27 misses were centres. Applied to the same round, the earlier rule would have cut nine of the ten load intervals for them, taking the grid from 12 by 11 to 15 by 20 points in one round, and a second round would have run every between point of that larger grid. The rule above cuts the transition axis alone, at 0.75, 1.05 and 2.1 ns, and the grid settled at 15 by 11 points in two rounds.

The same curvature is the miss of sg13g2_IOPadInOut30mA. Its pad to p2c grid held only the kit's seven transitions, and at slow_1p35V_3p0V_125C its rise delay table lay 6.1 to 6.3 ps below ngspice at 1.8 ns at every load in the first round. It settled at 14 by 8 points in three rounds.

## Results

The first settling run settled every grid of the six pads at every corner in 25260 between-point runs, while the pad to p2c arcs were driven by a straight ramp. Once they took the driver waveform (README, "Cells and arcs"), we ran `cargo run --release -- grids` again from those grids. In its first round nine between runs of sg13g2_IOPadIn missed half the bound, all of them rise delays in the last transition interval, from 2.4 to 3.5 ns, at the slow corners, the worst at 108.9% of the whole bound at slow_1p08V_3p0V_125C. Five runs of sg13g2_IOPadInOut30mA missed in the same place. Both grids gained 2.95 ns and settled in the second round, and the run made 26952 between-point runs in all. The worst between-point error of its last round, in per cent of the whole arc bound, is the largest over the six corners. The added transitions hold those of both runs.

| grid | points | added transitions (ns) | added loads (pF) | rounds | worst error of the last round (%) |
|---|---|---|---|---|---|
| sg13g2_IOPadIn pad to p2c | 16 by 11 | 0.75, 1.05, 2.1, 2.95 | none | 2 | 35.1 |
| sg13g2_IOPadInOut30mA pad to p2c | 15 by 8 | 0.18, 0.36, 0.8, 1, 1.4, 1.6, 2, 2.95 | 0.036, 0.072 | 2 | 42.9 |
| sg13g2_IOPadInOut30mA c2p to pad, enable and disable | 7 by 6 | none | none | 1 | 22.9 |
| sg13g2_IOPadTriOut16mA c2p to pad, enable and disable | 7 by 6 | none | none | 1 | 13.2 |
| sg13g2_IOPadOut4mA, sg13g2_IOPadOut16mA and sg13g2_IOPadOut30mA c2p to pad | 7 by 6 | none | none | 1 | 43.3 |

The added points cost 88 runs a corner for sg13g2_IOPadIn and 156 for sg13g2_IOPadInOut30mA, so a corner's build makes 1254 runs. No arc is left out of the library.
