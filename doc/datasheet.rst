Second-order delta-sigma modulator, SKY130: datasheet
=====================================================

What it does
------------

One channel of a stereo audio ADC: a fully differential, second-order, single-bit switched-capacitor
delta-sigma modulator on SKY130 at 1.8 V. It turns a differential analog input of up to 2 V
peak-to-peak into a one-bit stream at the clock rate, whose density of ones follows the input
(DOUT = 1 feeds back +VREF). A decimation filter outside this IP takes the stream down to the audio
rate. A static SPEED pin selects one of two modes:

============= ============= ================ ===== ================================
Mode          Clock         Signal band      OSR   OTA currents
============= ============= ================ ===== ================================
slow (0)      5.6448 MHz    22.05 kHz        128   tail 100 uA (OTA1), 50 uA (OTA2)
fast (1)      11.2896 MHz   44.1 kHz         128   doubled
============= ============= ================ ===== ================================

The loop is y1 += 0.25 (x - v), y2 += 0.5 y1 - 0.25 v, v = sign(y2), with x and v in units of
VREF = VREFP - VREFN = 1 V; its noise transfer is (1 - z^-1)^2. The first integrator's OTA is
chopped at fs/2, so that its flicker noise leaves the audio band.

Ports
-----

============ ========= ========== ==========================================================================
Port         Direction Level      Notes
============ ========= ========== ==========================================================================
VDD, VSS     supply    1.8 V      1.71 to 1.89 V
CLK          in        0/VDD      5.6448 or 11.2896 MHz, 50 % duty, from a 50 ohm source with 1 ns edges
SPEED        in        0/VDD      static; 1 selects the fast mode and doubles every OTA current
VINP, VINN   in        CM 0.9 V   full scale 2 V peak-to-peak differential; source 100 ohm a side
VREFP, VREFN in        1.4, 0.4 V from sources of 20 ohm; VREF = 1 V
VCM          in        0.9 V      output common mode of both integrators
VCMI         in        0.45 V     OTA input common mode and top-plate reset level
IBIAS        in        10 uA      sunk from the bias block's pMOS diode to VDD (counted in supply power)
DOUT         out       0/VDD      the bitstream; changes a few ns after CLK's rise, so take it at CLK's
                                  falling edge (the benches load it with sky130_fd_sc_hd__dfrtn_1)
============ ========= ========== ==========================================================================

Operating conditions: 1.71 to 1.89 V, -40 to 85 C. Every figure below holds at the four corners of
the specification: tt (1.8 V, 27 C), ss_cold (1.71 V, -40 C), ss_hot (1.71 V, 85 C) and ff_cold
(1.89 V, -40 C), the slow corners with high and ff_cold with low resistors and capacitors.

Where the figures come from
---------------------------

Three kinds of figure, each named as such:

- **model**: the Python model in ``model/`` (numpy, scipy, numba). SNDR and dynamic range need records
  far longer than a transistor run in CI can make, so they come from the model. At each corner the
  model bench simulates the blocks on transistors with its own decks and takes every parameter from
  them, and the replay bench checks the model against a 256-cycle whole-modulator transistor run.
- **extracted**: transistor runs in which the first integrator's two drawn cells (``ota1`` and
  ``int1_network``) are the C-only extractions of their layouts and every other block its schematic.
- **schematic**: transistor runs of schematics, with junction areas and estimated wire loads.

Noise in a clocked circuit is not simulated by ngspice in transient; every noise figure is an estimate
from .noise with the clocks held, and says so.

The main figures come from ``signoff run`` on ``signoff/modulator.toml`` and
``signoff/integrator1.toml`` in the clean-clone CI run (``bash .ci/run`` with an empty HOME) of commit
5a3354b on 2026-12-23; the model's figures at ss_hot, which that run did not give (README), from
``signoff sim`` of ``model`` and ``replay`` at ss_hot on commit 777dee0. The tables of every row, of
the model's parameters and of DOUT's timing further down were written by
``scripts/datasheet_tables.py`` from the clean-clone CI run of commit c55a6e2 on 2026-12-24, in which
both configurations ended in SIGNOFF PASS. They also hold the first rows of the 2-1 cascade mode,
whose stage 2 is so far built as blocks and in the model only, not in the top level: OTA3's loop
(schematic) and the SNDR and dynamic range of the canceller's word Y (model), at least 89.3 dB at
-3 dBFS in either band and a dynamic range of 92.8 dB at the worst corner (ss_hot).

Main figures
------------

====================================================== =============== ================= ================
Figure                                                 Limit           Worst corner      From
====================================================== =============== ================= ================
SNDR, 22.05 kHz band, -3 dBFS at 1.419 kHz, slow mode  at least 80 dB  83.6 dB (tt)      model
SNDR, 44.1 kHz band, -3 dBFS at 1.419 kHz, fast mode   at least 72 dB  83.6 dB (ss_cold) model
Dynamic range, 22.05 kHz band (stretch)                at least 88 dB  89.0 dB (ss_hot)  model
Model against transistors, y1 rms over 256 cycles      at most 2 %     1.31 % (ff_cold)  model, extracted
First integrator's loss at each chopper swap           at most 0.1 %   -0.0079 % (ff_c.) model, extracted
Mean of the bitstream at +0.3 FS, both modes           0.275 to 0.325  0.3047 (tt, ss_c) extracted
Settling of the largest step at 38 ns, fast mode       at most 0.1 %   0.0083 % (ss_hot) extracted
Supply power, fast mode, tt                            at most 3.6 mW  1.91 mW           extracted
Supply power, slow mode, tt                            (same limit)    0.98 mW           extracted
Comparator offset, sigma of 30 samples (stretch)       at most 10 mV   2.62 mV (tt)      schematic
DOUT off its level within 2 ns of the capture edge     0 in 301        0                 extracted
====================================================== =============== ================= ================

Supply power counts VDD's current with IBIAS (sunk from the bias block's diode) and without the
references' currents. Drawn area: ``ota1`` 1,623 um2 and ``int1_network`` 77,666 um2 (79,289 um2 for
the first integrator; ``signoff/integrator1.toml``, DRC clean, LVS matched). The second integrator,
clock generator, the input chopper's retiming cell ``chop_retime``, the comparator and the bias are not
drawn yet.

DOUT's timing
-------------

DOUT changes a few ns after CLK's rise (P1 rises, the comparator strobes and its buffer drives DOUT) and
then holds for a cycle, so take it at CLK's falling edge, about half a cycle from either change. The
benches do so with the kit's falling-edge flip-flop ``sky130_fd_sc_hd__dfrtn_1`` (reset tied off).
The table at the end of the next section gives, for each bitstream run (300 cycles, extracted): DOUT's
earliest and latest change after CLK's rise (50 % crossings), the setup margin (DOUT's latest change to
the falling edge) and the hold margin (the falling edge to DOUT's next change), and ``dout_errors``,
the cycles in which DOUT left its decision's level (over 90 % or under 10 % of VDD) within 2 ns of
CLK's fall. In the CI run of c55a6e2 DOUT changed 2.9 to 6.2 ns after CLK's rise in every fast-mode
run, which leaves at least 38.1 ns of setup and 47.2 ns of hold, and dout_errors was 0 in all eight
runs. The load's own output is printed as ``load_q_errors`` and is no
figure of the IP: the solver's step control does not watch its few-fC internal nodes (design notes,
"DOUT's load is not a figure of the IP").

Swing at -3 dBFS (model, differential peaks over a 2^17-cycle record): y1 0.77 to 0.81 V and y2 0.70
to 0.83 V over the four corners and both modes, against OTA clip levels of about +-1.8 V differential.
The loop gains are measured at 0 and +-0.4 V differential (R2-2), where they fall by at most 1 dB;
beyond that the model extrapolates its quadratic of 1/T, which is not measured. The transistor spectrum run's peaks at -3 dBFS in the fast mode were 0.87 V (y1) and 0.76 V (y2).

Every row at every corner
-------------------------

A cell gives the slow mode, then the fast mode, where a row holds in both. The model's parameters
follow the rows: each is fitted at its corner by the model bench.

.. include:: datasheet_tables.rst

Model against transistors
-------------------------

The model replays the transistor run's recorded input and bitstream through its own first integrator
and compares y1 at the end of each integration phase, over 256 cycles in the fast mode with a -3 dBFS
sine at fs/256: the row model_agreement. Each non-ideality is an equation of its own in
``model/loop.py``: finite DC gain falling with the output swing (a quadratic of 1/T through the loop
gains at 0 and +-0.4 V), the phases' two feedback factors, settling limited by the crossing and the
slew rate, clipping at the OTA's swing, kT/C of every sampling capacitor, OTA1's white and flicker
noise times the chopping sign, OTA2's noise, the comparator's offset, the capacitors as extracted with
the kit's MIM matching drawn once, and the first integrator's loss at each chopper swap.

That last one was found by the replay: the first version of the model, without it, disagreed by 8 %.
At each swap the first integrator lost about 0.4 % of its state and about 0.6 to 0.9 mV that follows
the last decision. The circuit now swaps the input chopper at the end of each integration phase,
before the output chopper (``chop_retime``; design notes, "The first integrator lost part of its state
at each chopper swap"), and the loss that the model fits from the replay's own sampling phases is the
row chop_swap_loss, at most 0.1 % either way at every corner.

Transistor spectrum
-------------------

``make spectrum`` ran the whole modulator on transistors, first integrator extracted, at tt in the
fast mode, with a -3 dBFS sine on bin 13 of 8,192 cycles (17.92 kHz) after 64 cycles of warm-up, and
put the bitstream that the kit's flip-flop takes from DOUT through the SNDR code. It ran from the
working tree just before commit f70d470, with that commit's spectrum deck and a circuit unchanged
since 6ed17d8, and took 3 h 41 min on one core while CI runs shared the machine. Beside it, the
model at tt with the same stimulus, window and record length (parameters from the CI run of 9dd7ff8):

=================================== ============= =============
Same stimulus, 44.1 kHz band        Transistors   Model
=================================== ============= =============
SNDR                                37.6 dB       83.8 dB
Signal                              -3.09 dBFS    -3.10 dBFS
In-band noise and distortion        -40.7 dBFS    -86.9 dBFS
Largest harmonic in the band (2nd)  -37.6 dBc     -83.8 dBc
y1 and y2 peaks (differential)      0.87, 0.76 V  (model at -3 dBFS: 0.80, 0.79 V)
=================================== ============= =============

The difference is far over 3 dB, and its cause is found: it is not the loop. Taking each decision
from the sign of y2 at the strobe of the same transistor run instead of from the flip-flop gives
84.3 dB, within 0.5 dB of the model. The recorded bitstream differs from those decisions in 20 of
the 8,192 cycles (0.24 %), with y2 between 29 and 238 mV at each, far beyond any offset; such errors
are outside the loop, so nothing shapes them, and they make a flat floor near -50 dBFS a bin. In
each of them the flip-flop's output changed at the falling edge of CLK, half a cycle early (17 of its
4,111 transitions; every other one falls within 5 % of a cycle after the rising edge). So the IP's
loop meets the model, but a DOUT capture that the bench's flip-flop takes on the wrong clock edge
spoils the recorded stream now and then. A rerun of the first 80 cycles showed two of them. The cause
is the solver's step (design notes): both of the cell's internal clock inverters switched within one
step, which ngspice's step control, blind to nodes of a few fC, let grow to 1 ns; with a finer charge
floor or a 20 ps step the same 80 cycles show none. DOUT is now taken at CLK's falling edge (DOUT's timing, above),
and the 80-cycle rerun (``make dout-capture``) shows no early change and no wrong bit. The spectrum
itself is to be rerun with the new capture in the 2-1 cascade mode (``signoff/pending``); the 2nd
harmonic that the code
names is the noise of that floor inside the 2nd harmonic's lobe. The 3rd harmonic lies beyond the
band (bin 39). The transistor run's y1 peak, 0.87 V, is over the model's 0.80 V.

Plots
-----

.. image:: model_spectrum.png

.. image:: model_sndr_level.png

.. image:: layout_ota1.png

.. image:: layout_int1_network.png

``doc/plot_model.py`` makes the first two from the tt model run of the CI run of 9dd7ff8 (its fitted parameters,
rerun with the bench's stimulus and seeds); ``doc/plot_layout.py`` makes the layout pictures from the
GDS that ``make layout`` writes.

Limits of this version
----------------------

- Take DOUT at CLK's falling edge (DOUT's timing, above). The transistor spectrum with that capture
  is not yet rerun.
- In a whole-modulator simulation, ngspice's step control can let a kit flip-flop's latch change state
  within one long step (design notes); so the benches judge DOUT itself at its capture edge, and the
  load's output is printed for information only.
- The comparator's isolation switches cut its kick on y2 by only about 10 % (review finding R3-1);
  decisions, decision time and offset hold.
- A whole-modulator transistor run takes over DR-8's 10 minutes on one core at ff_cold with all cores
  busy (``signoff/pending``); on the machine of the run above every whole-modulator run took longer
  than that.
- Only the first integrator is drawn; the second integrator, the clock generator, the comparator and
  the bias are schematics.
