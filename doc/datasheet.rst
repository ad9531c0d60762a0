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

A static CASCADE pin selects the 2-1 cascade mode: a first-order stage 2 digitizes the first stage's
quantization error from y2, y3 += 0.25 y2 - v / 32 - 0.25 v2, v2 = sign(y3), and gives its own
decision on DOUT2. A canceller outside the analog part combines the two streams into a word,
Y[n] = v1[n-1] + 8 (v2[n] - 2 v2[n-1] + v2[n-2]), in which the first stage's error cancels; in this
version that canceller exists in the model only (Limits of this version). With CASCADE low stage 2
draws at most 1 uA, DOUT2 stays at 0, and the IP is the second-order modulator.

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
CASCADE      in        0/VDD      static; 1 runs stage 2 of the 2-1 cascade; 0 holds it off (at most 1 uA)
DOUT         out       0/VDD      the bitstream; changes a few ns after CLK's rise, so take it at CLK's
                                  falling edge (the benches load it with sky130_fd_sc_hd__dfrtn_1)
DOUT2        out       0/VDD      stage 2's decision with CASCADE high (1 feeds back +VREF in stage 2), 0
                                  with CASCADE low; timed as DOUT and taken at CLK's falling edge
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
- **extracted**: transistor runs in which the drawn cells (the first integrator's ``ota1`` and
  ``int1_network``, stage 2's capacitor array ``int3_caps``) are the C-only extractions of their
  layouts and every other block its schematic. OTA1's extraction has each transistor's fingers merged
  into one device, as LVS sees it (design notes).
- **schematic**: transistor runs of schematics, with junction areas and estimated wire loads.

Noise in a clocked circuit is not simulated by ngspice in transient; every noise figure is an estimate
from .noise with the clocks held, and says so.

The figures come from ``signoff run`` on ``signoff/modulator.toml``, ``signoff/integrator1.toml`` and
``signoff/stage2.toml`` in the clean-clone CI run (``bash .ci/run`` with an empty HOME) of commit
b5f161a on 2026-12-24, the first with stage 2 in the top level. The tables of every row, of the model's
parameters and of DOUT's and DOUT2's timing further down were written by ``scripts/datasheet_tables.py``
from that run.

Main figures
------------

====================================================== =============== ================= ================
Figure                                                 Limit           Worst corner      From
====================================================== =============== ================= ================
SNDR, 22.05 kHz band, -3 dBFS at 1.419 kHz, slow mode  at least 80 dB  84.5 dB (ss_hot)  model
SNDR, 44.1 kHz band, -3 dBFS at 1.419 kHz, fast mode   at least 72 dB  83.7 dB (tt)      model
Dynamic range, 22.05 kHz band (stretch)                at least 88 dB  89.3 dB (ff_cold) model
Cascade's Y: SNDR, 22.05 kHz band, -3 dBFS             at least 88 dB  90.0 dB (ss_hot)  model
Cascade's Y: SNDR, 44.1 kHz band, -3 dBFS              at least 88 dB  89.1 dB (ss_hot)  model
Cascade's Y: dynamic range, 22.05 kHz band             at least 91 dB  92.9 dB (ss_hot)  model
Model against transistors, y1 rms over 256 cycles      at most 2 %     1.26 % (ff_cold)  model, extracted
Model against transistors, y3 rms over 256 cycles      at most 2 %     0.37 % (ss_cold)  model, extracted
First integrator's loss at each chopper swap           at most 0.1 %   -0.0076 % (ff_c.) model, extracted
Mean of the bitstream at +0.3 FS, both modes           0.275 to 0.325  0.3047 (ff_c.)    extracted
Settling of the largest step at 38 ns, fast mode       at most 0.1 %   0.0082 % (ss_hot) extracted
Supply power, fast mode, CASCADE high, tt              at most 3.6 mW  2.26 mW           extracted
Supply power, fast mode, CASCADE low, tt               (same limit)    1.91 mW           extracted
Supply power, slow mode, CASCADE low, tt               (same limit)    0.98 mW           extracted
Stage 2's supply current, CASCADE low                  at most 1 uA    0.040 uA (ss_hot) schematic
Comparator offset, sigma of 30 samples (stretch)       at most 10 mV   2.62 mV (tt)      schematic
DOUT, DOUT2 off their level near the capture edge      0 in 301        0                 extracted
====================================================== =============== ================= ================

Supply power counts VDD's current with IBIAS (sunk from the bias block's diode) and without the
references' currents. Drawn area: ``ota1`` 1,623 um2 and ``int1_network`` 77,666 um2 (79,289 um2 for
the first integrator; ``signoff/integrator1.toml``, DRC clean, LVS matched), and stage 2's capacitor
array ``int3_caps`` 16,679 um2 (``signoff/stage2.toml``). The second integrator, the rest of stage 2,
the clock generator, the input chopper's retiming cell ``chop_retime``, the comparators and the bias
are not drawn yet.

DOUT's and DOUT2's timing
-------------------------

DOUT changes a few ns after CLK's rise (P1 rises, the comparator strobes and its buffer drives DOUT) and
then holds for a cycle, so take it at CLK's falling edge, about half a cycle from either change. DOUT2
is comparator 2's decision, strobed with comparator 1 and buffered the same way, and is taken at the
same edge. The benches load each with the kit's falling-edge flip-flop ``sky130_fd_sc_hd__dfrtn_1``
(reset tied off). The table at the end of the next section gives, for each bitstream run (300 cycles,
extracted), DOUT's and in the fast mode (CASCADE high) DOUT2's earliest and latest change after CLK's
rise (50 % crossings), the setup margin (the latest change to the falling edge), the hold margin (the
falling edge to the next change), and the cycles in which the output left its decision's level (over
90 % or under 10 % of VDD) within 2 ns of CLK's fall. In the CI run of b5f161a DOUT changed 2.9 to 6.2
ns and DOUT2 3.1 to 6.3 ns after CLK's rise in the fast mode, which leaves at least 38.0 ns of setup
and 47.2 ns of hold, with no such cycle in any of the eight runs; with CASCADE low DOUT2 stayed under
10 % of VDD at every capture edge (``dout2_held``). The load's own output is printed as
``load_q_errors`` and is no figure of the IP: the solver's step control does not watch its few-fC
internal nodes (design notes, "DOUT's load is not a figure of the IP").

The 2-1 cascade mode
--------------------

With CASCADE high, stage 2 runs from the supply ramp with the rest; with CASCADE low it is held off:
its phases, bias lines and D1 are parked, its outputs and summing nodes held at VSS, DOUT2 at 0. Its
rows at every corner, from the CI run of b5f161a (slow mode / fast mode where a row holds in both):

================================================ ============= ============= ============= ============= ============
Figure                                           tt            ss_cold       ss_hot        ff_cold       From
================================================ ============= ============= ============= ============= ============
SNDR of Y, 22.05 kHz band, -3 dBFS (dB)          90.77         92.08         90.03         91.80         model
SNDR of Y, 44.1 kHz band, -3 dBFS (dB)           90.03         90.85         89.12         90.73         model
Dynamic range of Y, 22.05 kHz band (dB)          93.52         94.70         92.85         94.35         model
SNDR of the bitstream, same input (dB)           84.83         84.54         84.46         85.12         model
y3 against transistors, rms (% of VREF)          0.27          0.37          0.20          0.34          model, extr.
Stage 2's current, CASCADE low (nA)              19 / 19       1.6 / 3.0     39 / 40       4.3 / 4.8     schematic
================================================ ============= ============= ============= ============= ============

Supply power at tt in the fast mode: 2.26 mW with CASCADE high, 1.91 mW with CASCADE low, so stage 2
costs 0.35 mW; the slow mode (CASCADE low) takes 0.98 mW. The canceller that makes Y from DOUT and
DOUT2 is not built as logic yet; Y above is the model's.

Swing at -3 dBFS (model, differential peaks over a 2^17-cycle record, CI run of b5f161a): y1 0.78 to
0.81 V and y2 0.74 to 0.83 V over the four corners and both modes, y3 0.37 to 0.38 V (0.48 to 0.63 V
at -1 dBFS), against OTA clip levels of about +-1.7 to 1.9 V differential.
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

.. image:: layout_int3_caps.png

``doc/plot_model.py`` makes the first two from the tt model run of the CI run of b5f161a (its fitted
parameters, rerun with the bench's stimulus and seeds); the level plot gives the second-order mode's
bitstream and the cascade's Y. ``doc/plot_layout.py`` makes the layout pictures from the GDS that
``make layout`` writes.

Limits of this version
----------------------

- Take DOUT and DOUT2 at CLK's falling edge (timing, above). The transistor spectrum with that capture
  is not yet rerun.
- With CASCADE low stage 2 leaks 3.4 uA at the ff, 1.71 V, 85 C crossing of the operating range
  (``make crossings``), over the 1 uA it is to draw; at the four corners above it draws 1.6 to 40 nA.
- The 2-1 cascade's canceller ``dnc`` is not built as logic: Y exists in the model only, and the
  cascade's SNDR and dynamic range are the model's.
- In a whole-modulator simulation, ngspice's step control can let a kit flip-flop's latch change state
  within one long step (design notes); so the benches judge DOUT and DOUT2 themselves at the capture
  edge, and the loads' outputs are printed for information only.
- The comparator's isolation switches cut its kick on y2 by only about 10 % (review finding R3-1);
  decisions, decision time and offset hold.
- A whole-modulator transistor run takes far over DR-8's 10 minutes on one core, and over the 20
  minutes that the cascade's review allows it in CI (``signoff/pending``).
- Only the first integrator and stage 2's capacitor array are drawn; the second integrator, the rest
  of stage 2, the clock generator, the comparators and the bias are schematics.
