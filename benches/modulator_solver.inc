* Solver of the whole-modulator decks, admitted by the solver trial (design notes); never with .noise
.options klu chgtol=3e-15
* largest step: 8 ns in the fast mode, twice that in the slow mode, whose clock and OTA currents are half
.csparam tmax = {8e-9 * (2 - speed)}
