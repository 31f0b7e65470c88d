# Deck recipe

Every transient deck of the library runs with the recipe of its corner. A recipe sets the largest time step and whether an arc deck may end at autostop once its last crossing is measured. Our decks set no simulator option, so gmin and the tolerances stay at ngspice's defaults. This note explains how we chose the recipes. The study's tables are in reports/deck-recipe.md, made by `cargo run --release -- recipe`.

## The antenna diode

The kit's `dantenna` card stalls ngspice 45 in transient runs of every pad. ngspice places the breakdown knee of `darea` and `dperim` on the forward side of zero and takes its breakdown formula for every bias below -3·n·Vt, so the current and the diffusion charge step there (`ngspice -b tests/cases/diode/dc.sp` shows the step in DC). The repair step writes the kit's io netlist with each `dantenna` instance pointed at a repaired card without the step (reports/antenna-repair.md), and all our decks simulate that file. With the repaired card every deck of the study finishes at every corner under ngspice's default options, so the recipe is chosen for accuracy and cost alone.

## Study

At each corner the study runs a fixed list for the built cells, sg13g2_IOPadIn and sg13g2_IOPadOut4mA. It holds both edges at the fastest and slowest grid points of every arc and the rise and fall pin-charge decks. A candidate runs each arc deck at its own settings and once more on to its stop time without autostop, which shows that the tail after the last crossing finishes too.

An arc deck stops at its own ramp plus twice the time from the input's start to the last output crossing of a window deck. The window deck is the arc's slowest point run to autostop at a 20 ps largest step. A missing crossing is a failed run.

The reference of every figure is the same deck with ngspice's default tolerances and a 1 ps largest step, run on to its stop time. A figure may move from it by 1% of its value, and a time by no less than 0.4 ps. A candidate is adopted at a corner when every deck of its list finishes and no figure of either cell moves past its allowance. Of the adopted candidates the corner takes the one that costs least ngspice CPU over the arc and charge decks that a build runs, the smaller step on a tie.

Each deck states its own limit of accepted time points, twice its stop time over its largest step plus 10,000 for the edges, so that a run that stalls still halts by count.

## Outcome

| corner | largest step (ps) | arc decks end at autostop | worst shift (% of allowance) | worst figure |
|---|---|---|---|---|
| fast_1p32V_3p6V_m40C | 5 | yes | 90.5 | sg13g2_IOPadIn pad to p2c rise transition, fastest point |
| fast_1p65V_3p6V_m40C | 2 | yes | 25.0 | sg13g2_IOPadOut4mA c2p fall capacitance |
| slow_1p08V_3p0V_125C | 5 | yes | 32.9 | sg13g2_IOPadOut4mA c2p fall capacitance |
| slow_1p35V_3p0V_125C | 5 | yes | 57.7 | sg13g2_IOPadOut4mA c2p rise capacitance |
| typ_1p2V_3p3V_25C | 5 | yes | 84.4 | sg13g2_IOPadOut4mA c2p rise capacitance |
| typ_1p5V_3p3V_25C | 5 | yes | 77.0 | sg13g2_IOPadIn pad to p2c rise transition, fastest point |

Under the default tolerances the largest step sets the error of the fast edges. At 10 ps the fastest sg13g2_IOPadIn transition or the c2p charge moves past its allowance at every corner, and at fast_1p65V_3p6V_m40C 5 ps moves the fastest sg13g2_IOPadIn rise transition by 157% of it. The study's first run also tried 50 and 100 ps, which moved the worst figure of every corner by 28 to 133 times its allowance, and the list now runs from 2 to 20 ps. An autostop deck gives the same figures as its settled twin, since it takes the same time points up to its last crossing, and it costs less.

## signoff's settings

signoff's own arcs decks set their options and time step themselves: `noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15`, abstol at 1e-9 times vdd, and a largest step of ten times a print step of about a two-hundredth of the run. At each corner the study runs sg13g2_IOPadOut4mA c2p to pad fall at its slowest grid point once with those settings. Against our adopted recipe they move the delay by +0.09% to +0.17% and the transition by +0.28% to +0.39%, so the difference between our decks and signoff's takes at most 8% of signoff's arc bound of 5%.

## Not in the study yet

The IBIS waveform, playback, three-state and timed-path decks must settle too. They join the fixed list when they are built, and signoff/pending names them until then.
