* Solver options of the transient decks. Only lines that a comparison against the deck's own run with
* Sparse 1.3 and the stock tolerances admitted are here; never include this in a deck with .noise or .ac
* (KLU breaks .noise).

* KLU in place of Sparse 1.3: admitted for the settling bench, whose figures came out identical to
* every printed digit at tt in the fast mode (first integrator extracted) with 15 % less analysis time.
* The whole-modulator decks take their own, benches/modulator_solver.inc.
.options klu
