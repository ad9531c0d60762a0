* Solver of the whole-modulator decks, admitted by the solver trial (design notes); never with .noise
.options klu chgtol=3e-15
* largest step 8 ns in both modes: at 16 ns the slow mode's comparator changed state within one step
.csparam tmax = 8e-9
