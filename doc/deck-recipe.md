# Deck recipe

Every transient deck of the library runs with one recipe: a set of ngspice options and a largest time step. This note explains why the kit's pads need one, how we chose it and what it costs. The study's tables are in reports/deck-recipe.md, made by `cargo run --release -- recipe`.

## Where ngspice fails

With ngspice's defaults, transient runs of sg13g2_IOPadOut4mA and sg13g2_IOPadIn either stop with "Timestep too small" or creep forward by about 1e-17 s per accepted point until the runner halts them at their point limit. The failing node is always inside a D element of the kit's `dantenna` subcircuit. In sg13g2_IOPadOut4mA it is `d.xdut.xnclamp.xdgate.d1#internal`, the antenna diode on the gate of the output NMOS. In sg13g2_IOPadIn it is `xdut.xleveldown.padres` behind the secondary protection, or a pad diode of sg13g2_DCNDiode. The deck templates/diode.sp, one antenna diode behind 10 kOhm, fails the same way on its own at every corner under ngspice's defaults (reports/deck-recipe.md, candidate defaults).

## Cause

The `darea` model of `dantenna` has a soft breakdown (bv = 11.64 V, nbv = 48.9, ibv = 3.458e-7 A) on a very small saturation current (is = 2.315e-19 A per square micrometre). ngspice places the breakdown knee where an exponential of slope nbv·Vt carries ibv. At 25 C, nbv·Vt is 1.26 V and ibv/is is about 1.5e12, so the knee lands near 11.64 − 1.26 × ln(1.5e12), about −24 V. ngspice then takes the breakdown formula for every bias below −3·n·Vt, which is −78 mV at 25 C. At that point the diode current steps from about −is to about −3.5e-11 A, which `ngspice -b tests/cases/diode/dc.sp` shows between 70 and 80 mV of reverse bias. The `dperim` element behaves the same way.

ngspice forms the diffusion charge as tt times the current, and tt is 0.7 µs, so the charge steps too. Across a step in charge the Newton iteration has no solution at any time step, and the smaller the step the larger the current the step implies. A small antenna diode has about 714 kOhm of series resistance (rs of `darea` over its area of 0.307), so its junction sits near zero bias whenever its node leaves or returns to ground, and it meets the step on nearly every edge.

## What the options can do

No tolerance removes a discontinuity. On the one-diode deck we tried abstol up to 1e-8, vntol up to 3e-3, chgtol, reltol, trtol, method=gear with maxord 1, bypass, xmu and rshunt, and none finished it.

gmin finishes many decks, but it is not neutral. ngspice adds gmin across each junction before it forms the diffusion charge, so every D element with tt gains a capacitance of tt times gmin. That is 0.7 fF per element at gmin = 1e-9 and 70 fF at 1e-7. The large sg13g2_DCNDiode elements on the pad make the pad capacitance of sg13g2_IOPadIn move by about 30% at gmin = 1e-8 (reports/deck-recipe.md, candidate g1e-8), which is why the plan saw the slow-corner fall delay move with gmin.

The largest time step matters more than any option. A deck of `.tran 1p ...` runs with a largest step of 1 ps, so the junction meets the step in charge with a tiny time step. With a largest step of tens of picoseconds the integrator often crosses it in one time point, where the implied current is small. A larger step costs accuracy, above all in the transitions, so we pair it with a tight trtol under Gear integration and judge it against runs with a smaller step.

## Adoption

The study runs a fixed list of 21 decks under each of 13 candidates at each of the six corners. For each cell the list holds both edges at the fastest and slowest grid points of its arc, the same decks run on without autostop to twice their last crossing, and the rise and fall pin-charge decks. A one-diode deck shows the cause and is not judged. A candidate is adopted for a cell at a corner when every deck of the cell finishes and every figure lies within 1% (and no less than 0.4 ps) of the same deck under a tighter candidate. A candidate with a raised gmin is judged against the default gmin, or, where no default-gmin run finished, against a straight line through three gmin values that span a decade, taken to the default gmin, with the fit's residual added to the shift.

## Outcome

The study adopted `method=gear trtol=0.05` with a largest step of 50 ps for sg13g2_IOPadIn at fast_1p32V_3p6V_m40C and fast_1p65V_3p6V_m40C. Its worst figure there, the slowest fall transition, uses 92% of the allowance (reports/deck-recipe.md). No candidate finishes every deck of sg13g2_IOPadOut4mA at any corner, nor of either cell at the typical and slow corners, gmin = 1e-7 included. Those cells and corners stay out of the library and stand in signoff/pending with what the study measured.

The recipe goes into signoff's [spice] options too. signoff's decks set their own integration method, tolerances and largest time step after our options, so little of the recipe reaches them, and at fast_1p65V_3p6V_m40C one of its arcs decks stalls at the same kind of diode. That item stands in signoff/pending as a tool row, and a between-point recheck of our own stands in for it.

The fault lies in how ngspice 45 evaluates the kit's diode model, not in the circuit. We do not edit the kit's models, since signoff simulates the kit's own files.
