# Second-order delta-sigma modulator, SKY130

This IP is one channel of a stereo audio ADC: a fully differential, second-order, single-bit
switched-capacitor delta-sigma modulator on SKY130 at 1.8 V (1.71 to 1.89 V, -40 to 85 C), designed at
transistor level. A static SPEED pin selects a 22.05 kHz band at OSR 128 from a 5.6448 MHz clock, or a
44.1 kHz band at OSR 128 from 11.2896 MHz, and doubles every OTA current in the fast mode. Both
integrators use a class A/AB push-pull current-mirror OTA (pMOS input pair, mirror ratio n = 1.6,
cascoded outputs) with switched-capacitor common-mode feedback on split-off pull-down slices. The
first OTA is chopped at fs/2 to move its flicker noise out of the audio band; its input chopper swaps
at the end of each integration phase, before the output chopper, so the swap costs the integrator no
charge. A static CASCADE pin adds the 2-1 cascade mode: a first-order stage 2 on the first stage's
quantization error, with its own decision DOUT2 (section "The 2-1 cascade mode" below).

```
 VINP/VINN -> [integrator1: Cs1 2p, Ci1 8p, chopped OTA1, CMFB] -y1-> [integrator2: Cs2 1p, Cr2 0.5p, Ci2 2p, OTA2, CMFB] -y2-> [comparator] -> DOUT
                  ^ reference switches                                 ^ reference switches                         |           | D, DB
                  +----------------------------------------------------+--------------------------------------------|-----------+
                                                                                                                    v
                                            y2 -> [integrator3: Cs3 0.5p, Cr3a 62f by D1, Cr3b 0.5p by D2, Ci3 2p, OTA3, CMFB3] -y3-> [comparator 2] -> DOUT2
                                                      ^ stage 2's phases, D1, bias                                                    | D2
 CASCADE, P1..P2AB, D, bias -> [cascade_enable] ------+ (held off with CASCADE low; DOUT2 gated)                                       +-> Cr3b
 CLK -> [clock_gen] -> P1 P2 P1A P2A CH and complements          IBIAS, SPEED -> [bias] -> OTA, cascode and CMFB bias voltages
 P2A, CHB -> [chop_retime, in integrator1] -> CHI, CHIB (input chopper)
```

The loop is y1 += 0.25 (x - v), y2 += 0.5 y1 - 0.25 v, v = sign(y2), with x and v in units of
VREF = VREFP - VREFN = 1 V; full scale is 2 V peak-to-peak differential. Stage 2 is y3 += 0.25 y2 -
v / 32 - 0.25 v2, v2 = sign(y3).

## Results

The last clean-clone CI run (`bash .ci/run` with an empty HOME, a copy of the shared documents
beside the clone) is that of commit b5f161a on 2026-12-24, the first with stage 2 of the 2-1 cascade
in the modulator's top level: `integrator1`, `modulator` and `stage2` all ended in **SIGNOFF PASS**, every row met at every corner, all six planted faults caught, exit status 0, in 103 min 32 s. Every figure in this section comes from that run unless a
line names another. `doc/datasheet_tables.rst` is generated from it and holds every row at every
corner. Corners are those of the locked limits: tt (1.8 V, 27 C), ss_cold (1.71 V, -40 C), ss_hot
(1.71 V, 85 C) and ff_cold (1.89 V, -40 C). Where a row holds in both modes, a cell gives the slow mode
(5.6448 MHz, CASCADE low) then the fast mode (11.2896 MHz, CASCADE high). `doc/datasheet.rst` holds
the figures for a user of the IP.

Three cells are drawn: `layout/ota1.tcl` and `layout/int1_network.tcl` draw the first integrator's
two, and `layout/int3_caps.tcl` stage 2's capacitor array. Every whole-modulator, settling, loop and
stage-2 run simulates their C-only extractions (OTA1's with each transistor's fingers merged into one
device, design notes), with the other blocks on their schematics. "Extracted" below means exactly that.

### Rows of the specification

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | From |
|---|---|---|---|---|---|---|
| bitstream_mean_typical: mean of the bitstream, +0.3 FS DC, fast mode | 0.275 to 0.325 | 0.2969 | | | | extracted |
| bitstream_mean, both modes | 0.275 to 0.325 | 0.2969 / 0.2969 | 0.2969 / 0.2969 | 0.2969 / 0.2969 | 0.3047 / 0.2969 | extracted |
| int1_settling: error at 38 ns, largest step from y1 near 0 V and near -0.5 V, worse of the two, fast mode (%) | at most 0.1 | 0.0056 | 0.0028 | 0.0082 | 0.0046 | extracted |
| ota1_pm_integration (deg) | at least 55 | 82.0 / 82.8 | 82.1 / 82.8 | 83.2 / 84.7 | 80.7 / 81.0 | extracted |
| ota1_pm_sampling (deg) | at least 55 | 76.2 / 76.1 | 78.0 / 77.7 | 77.8 / 78.4 | 74.8 / 74.1 | extracted |
| ota1_cm_pm (deg) | at least 45 | 91.1 / 91.4 | 91.3 / 91.6 | 91.4 / 92.1 | 91.2 / 91.0 | extracted |
| ota2_pm_integration (deg) | at least 55 | 88.0 / 89.6 | 90.3 / 93.3 | 89.7 / 92.1 | 86.7 / 87.8 | schematic, stage 2's array extracted |
| ota2_pm_sampling (deg), Cs3 on y2 | at least 55 | 81.9 / 82.4 | 84.5 / 85.8 | 83.5 / 84.6 | 80.3 / 80.5 | schematic, stage 2's array extracted |
| ota2_cm_pm (deg) | at least 45 | 90.4 / 90.6 | 90.7 / 90.9 | 90.6 / 91.0 | 90.4 / 90.5 | schematic, stage 2's array extracted |
| power_fast: supply power, fast mode, CASCADE high, references excluded (mW) | at most 3.6 | 2.26 | | | | extracted |
| sndr_22k: -3 dBFS at 1.419 kHz, 22.05 kHz band, slow mode (dB) | at least 80 | 84.8 | 84.5 | 84.5 | 85.1 | model |
| sndr_44k: -3 dBFS at 1.419 kHz, 44.1 kHz band, fast mode (dB) | at least 72 | 83.7 | 85.1 | 83.8 | 85.8 | model |
| model_agreement: y1, model against the transistor replay, rms over 256 cycles (% of VREF) | at most 2 | 0.81 | 0.61 | 0.49 | 1.26 | model, extracted |
| dynamic_range_22k, stretch (dB) | at least 88 | 89.5 | 91.2 | 89.7 | 89.3 | model |
| comparator_offset_sigma, stretch, 30 samples (mV) | at most 10 | 2.62 | | | | schematic, mismatch |

### The drawn cells (`signoff/integrator1.toml`, kind analog): SIGNOFF PASS

| Cell | DRC | LVS | Area (um2) | Wiring (fF) |
|---|---|---|---|---|
| ota1 | no violation (KLayout deck and Magic full rules) | 19 devices and 10 ports match | 1,623 | 441 |
| int1_network | no violation | 116 devices and 30 ports match | 77,666 | 3,087 |

| Row (on the cell alone, extracted) | Limit | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| ota1_dc_gain: OTA1's open-loop DC gain, least of 0 and +-0.4 V differential output (dB) | at least 60 | 64.0 / 66.5 | 65.8 / 68.8 | 64.8 / 65.7 | 62.9 / 66.8 |
| cs1_ci1_ratio: Cs1/Ci1 of the integration phase against 0.25, wiring included (%) | at most 0.2 | 0.0113 | 0.0101 | 0.0101 | 0.0128 |

OTA1 puts its input pair in common centroid (A B B A B A A B, dummies at both ends) and interdigitates
each mirror group about one centroid; int1_network holds Cs1 and Ci1 of both sides in one 8 x 5
common-centroid array with a ring of 30 dummy units at VSS.

![OTA1 layout](doc/layout_ota1.png)

![int1_network layout](doc/layout_int1_network.png)

OTA1's rows are judged on Magic's extraction with each transistor's fingers merged into one device
(`scripts/merge_fingers.py`): LVS matches its 19 devices, its wiring is Magic's 441 fF, and its DC
gain reads as it did on the finger-by-finger extraction in the run of c55a6e2 within 0.1 dB.

### Stage 2's drawn cell (`signoff/stage2.toml`, kind analog): SIGNOFF PASS

| Cell | DRC | LVS | Area (um2) | Wiring (fF) |
|---|---|---|---|---|
| int3_caps | no violation (KLayout deck and Magic full rules) | 14 devices and 13 ports match | 16,679 | 590 |

| Row (on the cell alone, extracted) | Limit | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| int3_y2_path_ratio: Cs3/Cr3b, the y2 path against the canceller's, charge gains with wiring (%) | at most 0.1 | 0.051 | 0.046 | 0.046 | 0.058 |

The bench also prints the ratios to Ci3 (Cs3/Ci3 0.16 to 0.20 % and Cr3b/Ci3 0.21 to 0.26 % over
0.25, which only set stage 2's loop gain) and the D1 path, Cr3a/Cr3b against 1/8 (+0.57 % at tt, -1.5
to +2.6 % at the corners, where the kit's edge term moves the small MIM). The array is 3 by 4 units,
`A B A B / R S T Q / B A B A` (A, B Ci3 of each side, S, T Cs3, R, Q Cr3b), so Ci3 of each side and the
pairs of Cs3 and Cr3b share the array's centre, inside a ring of 18 dummy units at VSS; each Cr3a sits
beside the array.

![int3_caps layout](doc/layout_int3_caps.png)

The pictures are made by `doc/plot_layout.py` from the GDS that `make layout` writes.

### The project's own rows

These hold the architecture's block budgets and cases from the design reviews (R2-3, R3-2, R4-1,
R4-2, and the solver trial of R5-3).

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | From |
|---|---|---|---|---|---|---|
| clock_nonoverlap: P1 and P2 families, complements counted (ns) | at least 0.5 | 1.42 | 1.81 | 1.92 | 1.07 | schematic |
| clock_nonoverlap_mismatch: 10 fixed-seed mismatch samples (ns) | at least 0.5 | 1.40 to 1.45 | | | | schematic, mismatch |
| clock_p2a_high: P2A high at 11.2896 MHz (ns) | at least 38 | 42.0 | 41.2 | 41.3 | 42.5 | schematic |
| clock_early_fall, clock_early_fall_max: P1A, P2A before P1, P2 (ns) | 0.4 to 1.2 | 0.75 | 0.92 | 1.01 | 0.57 | schematic |
| input_switch_ron: 0.4 to 1.4 V (ohm) | at most 1800 | 498 | 1026 | 711 | 343 | schematic |
| output_chopper_ron: 0.45 to 1.35 V (ohm) | at most 150 | 65 | 128 | 91 | 45 | schematic |
| reference_settling: 0.1 % on 2 pF (ns) | at most 3 | 2.10 | 2.45 | 2.72 | 1.55 | schematic |
| comparator_decision: +-1 mV (ns) | at most 5 | 1.73 | 2.33 | 2.22 | 1.33 | schematic |
| comparator_wrong_decisions | 0 | 0 | 0 | 0 | 0 | schematic |
| gate_nonoverlap: at the first integrator's switch gates, fast mode (ns) | at least 0.5 | 1.13 | 1.50 | 1.53 | 0.84 | extracted |
| settling_final_value: drift of the final value, fast mode (%) | at most 0.01 | 0 | 0 | 0 | 0 | extracted |
| power_slow: supply power, slow mode, references excluded, held to the fast mode's limit (mW) | at most 3.6 | 0.98 | | | | extracted |
| chop_swap_loss: the first integrator's loss at each chopper swap, fitted over the replay (%) | -0.1 to 0.1 | -0.0054 | -0.0068 | -0.0047 | -0.0076 | model, extracted |
| the same loss, fitted by the `model` bench on its 40-cycle run (%, no row) | | -0.0051 | -0.0062 | -0.0048 | -0.0073 | model, extracted |
| dout_errors: cycles in which DOUT, and DOUT2 in the fast mode, leaves its decision's level within 2 ns of CLK's fall, 301 cycles | 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | extracted |
| dout2_held: cycles in which DOUT2 rises over 10 % of VDD within 2 ns of CLK's fall, slow mode (CASCADE low) | 0 | 0 | 0 | 0 | 0 | extracted |
| chopper_phase_errors: cycles in which CHI and CH disagree in the middle of P2, 301 cycles | 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | extracted |
| chopper_phase_errors_replay: the same over the replay's 297 integration phases | 0 | 0 | 0 | 0 | 0 | extracted |

Every bitstream run also prints `load_q_errors` (and `load_q2_errors`), the cycles in which the kit
flip-flop that loads DOUT (DOUT2) holds another bit than the decision: 0 in all eight runs of the CI
run. It is no figure of the IP (design notes). DOUT changes 2.9 to 6.2 ns after CLK's rise and DOUT2
3.1 to 6.3 ns in the fast mode at every corner, which leaves at least 38.0 ns of setup and 47.2 ns of
hold at the capture edge (the datasheet's DOUT timing table).

### Other figures the benches print

Slow / fast mode; the OTA1 and settling figures are extracted, the rest schematic. The OTA and noise
rows were read from the CI run of 9dd7ff8: the loop benches hold the clocks, so the chopper mend does
not reach them, and the two read again in the run of 47af151 (OTA1 at tt and OTA2 at ff_cold, fast
mode) printed the same figures. The settling, summing-node, P2A, kick and clock rows come from the runs
of 47af151 and 665c24d, which agree.

| Figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| OTA1 crossing, integration (MHz) | 37 / 63 | 39 / 69 | 33 / 54 | 44 / 76 |
| OTA1 crossing, sampling (MHz) | 55 / 93 | 60 / 111 | 49 / 83 | 64 / 111 |
| OTA1 loop gain at 0 V, +0.4 V differential output (dB) | 62.2, 61.9 / 65.0, 64.5 | 63.9, 63.6 / 67.2, 66.7 | 63.2, 62.7 / 64.7, 63.7 | 61.1, 60.9 / 65.1, 64.7 |
| OTA2 crossing, integration (MHz) | 22 / 37 | 22 / 37 | 19 / 30 | 28 / 47 |
| OTA2 loop gain at 0 V, +0.4 V (dB) | 57.0, 56.8 / 58.5, 58.0 | 58.3, 58.0 / 60.4, 60.0 | 57.5, 57.1 / 58.1, 57.3 | 56.5, 56.3 / 58.6, 58.4 |
| OTA1 in-band noise, chopped, an estimate from .noise (pV^2, R3-3) | 139 / 153 | 92 / 107 | 175 / 196 | 96 / 109 |
| OTA1 unchopped input noise at 1 kHz, .noise estimate (nV/rtHz) | 223 / 252 | 195 / 214 | 241 / 277 | 195 / 219 |
| OTA1 unchopped input noise at 1 MHz, .noise estimate (nV/rtHz) | 18.3 / 15.7 | 14.6 / 12.7 | 21.2 / 18.2 | 14.5 / 12.7 |
| settling error from y1 near 0 V, near -0.5 V, fast mode (%, R3-2) | 0.0062, 0.0002 | 0.0027, 0.0011 | 0.0083, 0.0039 | 0.0055, 0.00004 |
| summing nodes, lowest and highest in the first 38 ns of the largest step (V, R3-2) | -0.056, 0.903 | -0.096, 0.848 | -0.057, 0.863 | -0.054, 0.914 |
| P2A high at the integrator, fast mode (ns) | 42.3 | 41.7 | 41.6 | 42.7 |
| comparator kick, differential, +-1 mV cycles; full scale (mV, R3-1) | 1.02; 25.0 | 0.57; 21.9 | 0.86; 22.2 | 1.18; 28.6 |
| reference switch Ron: pMOS at 1.4 V, nMOS at 0.4 V (ohm, R3-5) | 92, 68 | 92, 65 | 110, 98 | 74, 48 |
| slowest loaded P/PA phase edge, 10-90 %; CH edge (ns, R3-6) | 0.67; 1.02 | 0.96; 1.48 | 0.87; 1.34 | 0.51; 0.77 |
| input chopper's CHI after P2A's fall; ahead of CH; done before P1 rises (ns, R4-2) | 0.51; 2.69; 1.66 | 0.79; 3.56; 2.08 | 0.71; 3.67; 2.20 | 0.38; 1.98; 1.26 |

The OTA1 noise figures fell by a factor of two to three against the first circuit when the input
pair's bulk went to VDD and the mirror loads to low Vt (see the design notes); the in-band estimate
is now under the plan's 260 pV^2 at every corner.

![y1, y2 and DOUT over the last 40 cycles of the tt, fast-mode bitstream run](doc/bitstream_tt.png)

The plot is made by `doc/plot_bitstream.py` from the tt, fast-mode bitstream run of the CI run above,
with DOUT itself in its lowest panel.

### The model

`model/` is the modulator's Python model (numpy, scipy, numba). `model/loop.py` runs the loop cycle by
cycle with each non-ideality as its own equation: finite DC gain that falls with the output (1/T
quadratic through the loop gains at 0 and +-0.4 V, R2-2), the two phases' feedback factors, settling
limited by the integration loop's crossing and by slew, clipping at the swing that the OTA reaches,
kT/C of every sampling capacitor at the corner's temperature, OTA1's white and flicker noise times the
chopping sign, OTA2's noise, the comparator's offset, the capacitors as extracted with the kit's MIM
matching, and the first integrator's loss at each chopper swap (below).

Two command benches in `signoff/modulator.toml` run at each corner, each with its own decks
(`model/decks/`) simulated through the corner's header and netlist with the first integrator extracted.
The `model` bench (`python3 -m model.bench`) gives every parameter: both OTAs in their integrators at
both speeds (loop gain at 0 and +-0.4 V in the integration phase and at 0 V in the sampling phase,
crossings, clip levels, offset, transconductance and largest output current, and .noise), the
comparator's systematic offset, and a 40-cycle whole-modulator run in the fast mode
(`model/decks/chop_loss.sp`, -6 dBFS at fs/32), from whose sampling phases from cycle 12 on it fits the
first integrator's loss at each chopper swap. The model's SNDR comes from the SNDR code
(`model/sndr.py`: a Kaiser window of beta 16, DC and the tone six bins either side) on 2^17-cycle
records at -3 dBFS and 1.419 kHz; the dynamic range from a sweep of the input level, where the fitted
SNDR line crosses 0 dB. Every random draw has a fixed seed. The bench prints every fitted parameter
beside the figures; `doc/datasheet.rst` tabulates them. The `replay` bench (`python3 -m
model.replay`) runs OTA1's deck in the fast mode and the 297-cycle transistor replay below, and fits
the chopper-swap loss again over the whole replay (the row `chop_swap_loss`). The planted fault on
`sndr_22k` therefore reruns only the short `model` bench.

The replay records the input at each P1A fall, the decision in each P2 and y1 at each P2A fall over
cycles 42 to 297 of a fast-mode run with a -3 dBFS sine at fs/256; the model replays the input and
bitstream through its first integrator from the transistor run's y1 at cycle 41. Its first version
disagreed by 8.2 % at tt. The transistor run's steps showed integration phases exactly as the model
had them and the whole error in the sampling phases: at each chopper swap the first integrator lost
about 0.4 % of its state and 0.6 to 0.9 mV that follows the last decision. The model carries such a
loss as its own equation, fitted from the replay's own sampling phases in the fast mode (the charge
state y1 - (sp - sn) at each P2A fall and just before the next P1A fall) and used in both modes.

The loss was then found and mended in the circuit (R4-2, design notes). The input chopper changed
state 0.9 ns after P1's rise, while the second integrator's Cs2, joining y1, held the summing nodes
40 to 80 mV apart, and carried the charge of OTA1's input gates across. The input chopper now takes its
own clocks, CHI and CHIB, from `chop_retime`, a static flip-flop in `integrator1` that retimes the
divider's state to P2A's fall: it swaps at the quiet end of the integration, while the summing nodes
are equal, 2.0 to 3.7 ns before the output chopper. The fitted loss is the row `chop_swap_loss`.
Between the two swaps OTA1 runs with its feedback inverted for those few ns, so y1 shows a spike of a
few hundred mV between the integration and sampling phases (the bitstream plot above); the charge on Ci1 does
not move, y1 returns within the sampling phase, and the second integrator takes y1 only at P1A's fall.

The model finds OTA1's flicker noise in band small: with chopping taken out of the model, SNDR in the
22.05 kHz band falls by at most 1.6 dB (ss_hot) and by 0.9 dB at tt (`sndr_22k_unchopped_db`); the
noise draws of each run leave a few tenths of a dB either way.

### Transistor spectrum (`make spectrum`, outside CI)

The whole modulator on transistors (first integrator extracted) at tt in the fast mode, with a -3 dBFS
sine on bin 13 of 8,192 cycles after 64 of warm-up, took 3 h 41 min on one core (run from the working
tree just before commit f70d470, with that commit's deck and a circuit unchanged since 6ed17d8; the
model's figure uses the tt parameters of the CI run of 9dd7ff8). Through the SNDR
code its recorded bitstream gives **37.6 dB**, against the model's 83.8 dB for the same stimulus.
The loop is not the cause: the same run's decisions, read as the sign of y2 at each strobe, give
84.3 dB. The flip-flop that the bench hangs on DOUT changed state at the falling edge of CLK in 17 of
its 4,111 transitions, so 20 of the 8,192 recorded bits (0.24 %) are not the loop's decisions; those
errors lie outside the loop and make a flat floor near -50 dBFS a bin; `doc/datasheet.rst` gives the
whole comparison. The cause is the solver's step, not the cell (R4-1, design notes): both of the cell's
internal clock inverters switched within one step of up to 1 ns, whose control does not watch nodes of
a few fC; with a finer charge floor or step the same 80 cycles show no such change. DOUT is now taken at
CLK's falling edge, half a cycle from each change, by the kit's falling-edge flip-flop, and the
figures judge DOUT itself rather than that load: `dout_errors` counts the cycles in which DOUT leaves
its decision's level (over 90 % or under 10 % of VDD) within 2 ns of CLK's fall, and the load's own
misses are printed as `load_q_errors` (design notes). `make spectrum` now records DOUT at each CLK fall
with the same check, and `make dout-capture` (the first 80 cycles of that stimulus, 15,497 time points)
found no window error and no bit other than the loop's decision. The 8,192-cycle spectrum is to be
rerun in the 2-1 cascade mode once its canceller exists, so that one run gives both outputs; until then
it stands in `signoff/pending` (`dout_capture`).

### The 2-1 cascade mode

The architecture's "2-1 cascade mode" adds a first-order second stage that digitizes the first
stage's quantization error, and a canceller `dnc` that combines the two decisions,
Y[n] = v1[n-1] + 8 (v2[n] - 2 v2[n-1] + v2[n-2]), an odd word from -33 to +33 in which the first
stage's error cancels and stage 2's own is shaped three times. The static CASCADE pin turns stage 2 on;
with CASCADE low it draws at most 1 uA, DOUT2 sits at 0 and Y[n] = v1[n-1], so the IP is the
second-order modulator. Stage 2 is in the modulator's top level and in every whole-modulator run: the
slow-mode runs are made with CASCADE low and the fast-mode runs with CASCADE high (CR-2). The canceller
exists in the model only: its SystemVerilog, the flow and its place in the runs are not built
(`canceller_dnc` in `signoff/pending`).

```
 y2 (held in P1) -> [integrator3: Cs3 0.5p from y2, Cr3a 62 fF by D1, Cr3b 0.5p by D2, Ci3 2p, OTA3, CMFB3] -y3-> [comparator 2] -> DOUT2
 CASCADE, P1..P2AB, D, bias lines -> [cascade_enable] -> stage 2's phases, D1 and bias (held off with CASCADE low), EN, ENB; DOUT2 gated
```

- `ota3` and `cmfb3` (xschem): OTA2 and its CMFB with every width halved. OTA3's tail gives 27 to 28.5
  uA in the slow mode and 50 to 53 uA in the fast mode against 25 and 50 uA (design notes).
- `integrator3` (`spice/integrator3.spice`) with its capacitors in `int3_caps`: Cs3, Cr3b and Ci3 are
  one, one and four units of the 0.5 pF MIM in a common-centroid array with a ring of dummy units
  (CR-4), Cr3a one small MIM of its own a side; with ENB high its outputs, summing nodes and CMFB node
  are held at VSS. `int3_caps` is drawn (`layout/int3_caps.tcl`) and every bench simulates its
  extraction.
- `cascade_enable` (xschem): passes the phase family, stage 1's decision D and the bias lines to stage
  2 with CASCADE high and holds them off with CASCADE low; DOUT2 is comparator 2's output gated by
  CASCADE. Its bench runs outside CI: `signoff sim benches/cascade_enable.toml cascade_enable
  --corner tt` (schematic).
- The model's stage 2 (`model/loop.py`) takes OTA3's gain, speed, slew, noise and swing from its own
  deck (`model/decks/ota3.sp`), stage 2's three coefficients from a transient deck of `integrator3`
  itself driven with known y2, D1 and D2 (`model/decks/int3_coeffs.sp`), and its capacitors from the
  extraction of `int3_caps`. The SNDR code reads Y words as well as a bitstream (`format = words`).
- The `replay` bench replays stage 2 (CR-1): the model's stage 2, driven by the transistor run's y2 as
  Cs3 holds it at P1A's fall, its D1 and its D2, from its y3 at cycle 41, against the transistor y3
  over the 256 compared cycles, and its own decision against D2 where |y3| exceeds 10 mV.

Rows of the cascade in the CI run of b5f161a (slow / fast mode where a row holds in both):

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | From |
|---|---|---|---|---|---|---|
| sndr_cascade_22k: Y, -3 dBFS, 22.05 kHz band (dB) | at least 88 | 90.77 | 92.08 | 90.03 | 91.80 | model |
| sndr_cascade_44k: Y, -3 dBFS, 44.1 kHz band (dB) | at least 88 | 90.03 | 90.85 | 89.12 | 90.73 | model |
| dr_cascade_22k (dB) | at least 91 | 93.52 | 94.70 | 92.85 | 94.35 | model |
| int3_agreement: y3, model's stage 2 against the transistor replay, rms over 256 cycles (% of VREF) | at most 2 | 0.27 | 0.37 | 0.20 | 0.34 | model, extracted |
| int3_decision_mismatches: model's decision against D2 where abs(y3) > 10 mV | 0 | 0 | 0 | 0 | 0 | model, extracted |
| stage2_off_current: stage 2's supply current, CASCADE low (uA) | at most 1 | 0.019 / 0.019 | 0.002 / 0.003 | 0.039 / 0.040 | 0.004 / 0.005 | schematic, array extracted |
| ota3_pm_integration (deg) | at least 55 | 88.2 / 89.2 | 89.9 / 91.9 | 89.4 / 91.0 | 87.3 / 88.0 | schematic, array extracted |
| ota3_pm_sampling (deg) | at least 55 | 79.2 / 78.9 | 79.6 / 79.0 | 79.7 / 79.6 | 78.4 / 77.9 | schematic, array extracted |
| ota3_cm_pm (deg) | at least 45 | 90.1 / 90.1 | 90.4 / 90.2 | 90.1 / 90.1 | 90.2 / 90.0 | schematic, array extracted |
| power_fast_cascade_low: the fast mode's supply power with CASCADE low, beside power_fast's 2.26 mW (mW) | at most 3.6 | 1.91 | | | | extracted |

Stage 2 costs 0.35 mW in the fast mode (2.26 against 1.91 mW), the architecture's budget. With
CASCADE low Y is v1[n-1], and the model's Y then gives the bitstream's SNDR at every corner (84.83 dB
at tt, `sndr_cascade_low_22k_db`, as `sndr_22k`). y3 peaks at 0.37 to 0.38 V at -3 dBFS and 0.48 to 0.63 V at -1 dBFS, x2 at 1.02 to 1.14 (units of VREF, slow mode), far
inside OTA3's swing of about 1.7 V differential. The coefficient deck reads stage 2's y2 path 0.053 to 0.087 %
under its D2 path at the corners (0.056 % at tt, where the drawn array's ratio bench reads 0.051 %). With the noise off the
ideal cascade reaches 107.2 dB at -3 dBFS and the second-order loop 85.0 dB (the model with ideal
parameters, a test in `tests/test_model.py`; the architecture gives 107.7 and 85.8 dB).

The model's plot of SNDR against level (`doc/model_sndr_level.png`, from the tt model run of this CI
run) shows the cascade's curve beside the second-order mode's.

### Corner crossings

`make -j8 crossings` runs each block's shortest bench and the bitstream bench once at the two
crossings that the specification's ranges allow (ss at 1.89 V and -40 C with low passives, ff at
1.71 V and 85 C with high passives), with the drawn cells extracted; `doc/crossings.rst` names each
bench's commit. On a1252e1 (OTA1's merged fingers, stage 2 in the top level) `ota1_loop`, `ota2_loop`,
`ota3_loop`, `stage2_off`, `settling`, `settling_leak` and `bitstream` were run again; `clock_gen`,
`switches` and `comparator`, whose circuits did not change, keep their runs on 5a3354b. Every row was
met at both crossings but one: with CASCADE low stage 2 draws 3.42 and 3.43 uA at the ff, hot crossing
(slow, fast mode), over its 1 uA, against 2.5 nA at the cold crossing; the same in both modes, so it is
leakage (design notes, listed as `stage2_off_ff_hot`). The settling error is 0.0053 % at the cold
crossing and 0.0141 % at the hot one, `settling_leak` 23.9 and 2.5 ppm. The bitstream runs (CASCADE low in the slow
mode, high in the fast mode) gave a mean of 0.29688 in both modes at both crossings, `dout_errors`,
`dout2_errors`, `dout2_held` and `chopper_phase_errors` 0, DOUT changing 3.8 to 5.1 ns after CLK's rise
(1,188 to 1,705 s a run, ten runs at once on the 8 cores).

### Design review

`doc/design_review.rst` holds every finding with the bench and figure that show it and its state:
DR-1 to DR-8 and R2-1 to R2-3 on the plan, R3-1 to R3-6 on the first circuit, R4-1 to R4-5 on the
signed-off modulator and R5-1 to R5-5 on the verification plan, the canceller and CI time. R3-1 is
built but cuts the comparator's kick by only about 10 %; a preamplifier or neutralisation would be
needed for more, and is not built (R4-5, listed). R4-4 (the empty third of `int1_network`) is listed.
R5-1 to R5-3 are built, with the run and CI times not met on this machine (listed); R5-4 and R5-5
belong to the canceller and are open. CR-1 to CR-4 on the cascade are built, CR-1 for the replay of
stage 2 and not yet for the canceller's words. `doc/design_notes.rst` keeps each failure met on the way.

### Planted faults

Each is a patch in `tests/faults/` that signoff applies to a copy of the project, each aimed at the
shortest bench that a row on it allows; all six were caught in the run above.

| Fault | Configuration | Caught by |
|---|---|---|
| `tgate_pmos_gate_on_en`: the transmission gate's pMOS gate wired to EN | modulator | row input_switch_ron (4 switch runs) |
| `array_map_typo`: one Ci1+ unit of the array map typed as Ci1- | integrator1 | LVS |
| `int1_decision_swapped`: the first integrator's D and DB pins taken in swapped order, so its references feed back the opposite of the decision | modulator | row sndr_44k, through the model's 40-cycle whole-modulator run: a fitted chopper-swap loss of 10.9 % and 9.9 dB at tt (a `signoff sim` of the patched copy) |
| `bias_tail_diode_whole_tail`: the bias block's tail diode drawn as the whole of OTA1's tail (W 40, ten fingers' width) instead of one finger, so every OTA tail mirrors a tenth of its current | modulator | row sndr_22k, through the model's own OTA decks: 51.4 to 63.8 dB at the corners |
| `int3_cs3_sides_crossed`: Cs3 samples y2 with its sides crossed, so stage 2 integrates -0.25 y2 and the canceller no longer cancels the first stage's error | modulator | row sndr_cascade_22k, through integrator3's coefficient deck in the model bench: 79.0 dB at tt (a `signoff sim` of the patched copy) |
| `int3_array_map_typo`: one Ci3+ unit of stage 2's array map typed as Ci3- | stage2 | LVS |

The three on the model rerun only the `model` bench at four corners: its block decks and its 40-cycle run, not
the replay. A fault on stage 2's D1 path (Cr3a switched by D2) was tried first and moved the cascade's
SNDR by only 0.25 dB (design notes).

### Bench times

The CI run of b5f161a took 103 min 32 s for the whole of `.ci/run` on 8 cores and 639 CPU minutes, with
nothing else on the machine, against the 40 minutes and 200 CPU minutes that the cascade's issue
allows (R5-2; listed in `signoff/pending` as `ci_time`): the modulator's spec check 80 minutes
(4,798 s) and its planted faults 22 minutes (1,312 s). The run of c55a6e2, before stage 2 entered the top level,
took 81 min 59 s and 530 CPU minutes. This machine's cores are slower than those of the CI run of
665c24d (50 min 27 s, 219 CPU minutes there): the same tt replay, with the same solver, took 1,403 s
here against 411 to 466 s there. Times a run in the run of b5f161a, on one core each with every core
busy (from each run folder's files):

| Bench | Runs | Time a run | In the run of c55a6e2 |
|---|---|---|---|
| bitstream | 8 | 1,434 to 2,126 s; 2,432 and 2,938 s at ff_cold (slow, fast) | 1,425 to 1,676 s; 2,318 and 2,329 s |
| replay | 4 corners | 1,564 to 1,849 s; 2,476 s at ff_cold | 1,147 to 1,236 s; 1,667 s |
| model | 4 corners | 482 to 514 s; 790 s at ff_cold | 384 to 430 s; 615 s |
| power, power_cascade_low | 3 | 515 to 681 s | 487 and 501 s |
| settling | 4 | 108 to 179 s | 190 to 343 s |
| stage2_off | 8 | 20 to 49 s | |
| comparator_offset | 30 mismatch samples | about 50 s | about 50 s |
| ota1_loop, ota2_loop, ota3_loop | 8 each | 5 to 31 s | 9 to 40 s |

Two changes pull against each other. OTA1's extraction now has each transistor's fingers merged into
one device and its shorted dummies dropped (design notes): 244 transistors became 20, and in the solver
trial's batch a whole-modulator run took 0.57 of its time with every decision and y1, y2 within the
trial's bounds of the reference (R5-1's "about two thirds"; in CI the settling runs, OTA1 without
stage 2, went from 190 to 343 s to 108 to 179 s). Stage 2 then came into every whole-modulator run: some 240 transistors more, which
cost 1.8 times as much a Newton iteration and, running in the fast mode, a fifth more time points.
At ff_cold, against the run of c55a6e2, the slow-mode bitstream run (CASCADE low) took 1.05 times
its time, the fast-mode run 1.26 times and the replay bench 1.49 times.

R5-1 (CR-2): before stage 2 entered CI, the ff_cold runs were timed with it (`signoff sim` of
`bitstream` at each speed and of `replay` at ff_cold on the working tree of b5f161a, started
together on the 8 cores with nothing else running but a `model` run at tt for their first 7 minutes):

| Run at ff_cold | With stage 2, three at once | Without stage 2, run of c55a6e2, all cores busy |
|---|---|---|
| bitstream, slow mode, CASCADE low | 1,788 s | 2,318 s |
| bitstream, fast mode, CASCADE high | 2,096 s | 2,329 s |
| replay (its transistor run) | 2,348 s (2,146 s) | 1,667 s |

Every row of these runs was met. Each is over the 20 minutes that R5-1 allows a whole-modulator run
in CI and over its 27, so the runs stand in `signoff/pending` (`bitstream_run_time`,
`replay_run_time`) with their figures; the bitstream and replay benches run with a limit of 60
minutes, which the fast-mode ff_cold bitstream run (2,938 s in CI) meets with 11 minutes to spare.
The critical path: signoff submits the runs in the order of the rows, the locked rows first, so the
eight bitstream runs take the eight cores first and the replays start only as they end; the ff_cold
replay then ends the spec check.

The solver trial (R5-3, design notes) admitted KLU with a 3 fC charge floor and an 8 ns step limit
at 0.83 and 0.92 of the stock run's time; a second trial, of ngspice's truncation factor, admitted
nothing (its start-up took another path). The same trial admitted the merged OTA1.

## Set-up and test

On a fresh machine of the project's kind (Debian, with the SKY130A PDK under `PDK_ROOT` and the EDA
tools on the path), from a clone:

```
bash .ci/run      # installs make, gawk and the Python packages, then runs make check
make check        # netlists, layouts, own tests, signoff run on each configuration in signoff/, open items
```

`make sim` runs the main job alone: the whole modulator at tt in both modes (`CORNER=ss_hot make sim`
for another corner), through `signoff sim`, printing the bitstream mean, `dout_errors` and DOUT's
timing (about 30 minutes on this machine, where its two runs took 1,583 and 1,827 s in the CI run of b5f161a). `make layout` runs the three Magic Tcl scripts in `layout/`
and writes `build/layout/ota1.gds`, `build/layout/int1_network.gds` and `build/layout/int3_caps.gds`,
and the extraction of OTA1 that every bench simulates, its fingers merged
(`build/layout/ota1_merged.spice`, by `scripts/extract_cell.tcl` and `scripts/merge_fingers.py`).
`make -j8 crossings`, outside CI, runs each block's shortest bench and the bitstream bench at the two
corner crossings of `benches/crossings.toml` and writes `doc/crossings.rst`. `make spectrum`, outside
CI (about three hours on one core), runs the whole modulator on transistors for 8,256 cycles at tt in
the fast mode with a -3 dBFS tone on an exact bin, and puts its bitstream through the SNDR code
(`build/spectrum/report.txt`). `make dout-capture`, outside CI (about seven minutes on one core of
this machine), runs the first 80 cycles of that stimulus with every time point saved, and fails if DOUT
leaves its level within 2 ns of a CLK fall or carries a bit other than the loop's decision
(`build/dout_capture/report.txt`). `make -j5 solver-trial`, outside CI (several hours of CPU), runs
the solver admission test of the architecture's "Verification": a 101-cycle reference with tight
numerics, the stock run and each candidate setting (`benches/solver_trial.sp`), compared by
`scripts/solver_trial.py` (`build/solver_trial/report.txt`).

`make test` runs the project's own tests (`python3 -m pytest -q tests`): the model's equations on cases
with known answers, the SNDR code (a tone in white noise of known power, a window left out, the band's
edge off by one bin, two unequal tones in both orders, a truncated and a garbled bitstream file, which
must fail with a clear error), the sampling-phase loss fit (a known loss, a kick after P1A's fall that
it must not see, a loss the equation does not hold), the chopper phase count, and the bitstream
measurement (on made-up waveforms: DOUT reaching its level 2.5 ns and 1.5 ns before CLK's fall, a 0.2
ns glitch inside and 3 ns outside the window, the load's wrong Q, the choppers' disagreements, DOUT's
timing, and undecided levels, a garbled clock, a short or garbled file and a missing column, which must
fail) and the solver trial's comparison (its window, a planted decision mismatch, a distance at the
bound, a missing file), the cascade's model (the canceller's identity, a delay one cycle off, the ideal
loop's SQNR, stage 2's capacitors read with an extraction's wiring), the word files (a known SNDR, a
truncated and a garbled file, which must fail), DOUT2 in both CASCADE levels (counted in `dout_errors`
with CASCADE high, held at 0 with CASCADE low, a missing or odd CASCADE level, which must fail) and the
finger merge of OTA1's extraction (both orientations of a finger, a shorted dummy, other lengths kept
apart, differing ports, an unparsed word, which must fail); 149 pass. One case is a listed miss, marked as an expected failure so that it does not fail CI:
`test_ideal_second_order_loop_is_plausible[0.125]` feeds the SNDR code a loop with y2 += 0.5 y1 - 0.125
v, whose poles sit on the unit circle, so its 42 dB lies outside the test's 75 to 100 dB; the same test
with the design's 0.25 passes.

The project needs these tools:

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off command: runs the benches at every corner and holds each figure to the locked limits |
| ngspice 45 | every simulation, through `signoff` |
| xschem | leaf netlists from the schematics in `xschem/` |
| Magic 8.3 | the layout scripts in `layout/`, with the kit's device generators |
| SKY130A PDK in `PDK_ROOT` | device models, xschem symbols, the flip-flop that loads DOUT |
| GNU make, gawk | the build |
| Python 3 with numpy, scipy, numba, matplotlib, pytest | the model and its SNDR code (`model/`), the bitstream measurement, their tests and the plots |
| Python with the klayout module (`$PYTHON_EXE`) | the layout pictures (`doc/plot_layout.py`), not CI |

The last line of `signoff run` is its verdict. Only a run whose last line is SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, which `make check`
prints after the runs.

## Files

| Path | Contents |
|---|---|
| `xschem/` | leaf cells: `clock_gen`, `chop_retime` (the input chopper's clocks), `tgate`, `chopper`, `bias`, `ota1`, `ota2`, `ota3`, `cmfb`, `cmfb3`, `reference_switches`, `comparator`, `cascade_enable` (stage 2's gate) |
| `spice/` | `int1_network` (the first integrator around OTA1, one drawn cell), `int3_caps` (stage 2's capacitors, one drawn cell), and `integrator1`, `integrator2`, `integrator3` (stage 2 of the cascade) and `modulator`: netlists of instances with estimated wire loads between cells |
| `layout/` | Magic Tcl scripts that draw `ota1`, `int1_network` and `int3_caps` (stage 2's capacitor array) |
| `benches/` | ngspice decks of the sign-off benches, the whole-modulator solver setting (`modulator_solver.inc`), the bitstream measurement, the corner-crossing configuration, the transistor spectrum (`spectrum.sp`, `spectrum.toml`), DOUT's 80-cycle capture run (`dout_capture.sp`, `dout_capture.toml`), the solver trial (`solver_trial.sp`, `solver_trial.toml`) and the CASCADE gate's bench (`cascade_enable.sp`, `cascade_enable.toml`) |
| `model/` | the Python model: the loop's equations (`loop.py`), parameter fits (`params.py`), its block decks (`decks/`, run by `blocks.py`), the `model` and `replay` command benches (`bench.py`, `replay.py`) and the SNDR code (`sndr.py`) |
| `signoff/` | the locked limits, the modulator's configuration (kind models), the drawn cells' configurations `integrator1` and `stage2` (kind analog) and the list of open items |
| `doc/` | design review table, design notes, corner crossings, plots and their scripts |
| `scripts/` | the netlist wrapper, OTA1's extraction and finger merge, the crossings table writer, the transistor spectrum's report, the solver trial's comparison and the datasheet's tables |
| `tests/` | tests of the model, the SNDR code, the bitstream measurement, the finger merge and the solver trial's comparison; `tests/cases/` holds the bitstream and word files that the SNDR tests read (with their generators); `tests/faults/` holds the planted faults |

## Ports of `modulator`

| Port | Direction | Level | Notes |
|---|---|---|---|
| VDD, VSS | supply | 1.8 V | |
| CLK | in | 0/VDD | 5.6448 or 11.2896 MHz, 50 % duty |
| SPEED | in | 0/VDD | static; 1 doubles every OTA current |
| VINP, VINN | in | CM 0.9 V | full scale 2 V peak-to-peak differential |
| VREFP, VREFN | in | 1.4 V, 0.4 V | |
| VCM | in | 0.9 V | output common mode of both CMFBs |
| VCMI | in | 0.45 V | OTA input common mode, top-plate reset level |
| IBIAS | in | 10 uA | sunk from the bias block's pMOS diode to VDD |
| CASCADE | in | 0/VDD | static; 1 runs stage 2 of the 2-1 cascade, 0 holds it off (at most 1 uA) with DOUT2 at 0 |
| DOUT | out | 0/VDD | 1 feeds back +VREF; changes a few ns after CLK's rise, so take it at CLK's falling edge (the benches load it with the kit's falling-edge flip-flop `sky130_fd_sc_hd__dfrtn_1`) |
| DOUT2 | out | 0/VDD | stage 2's decision with CASCADE high, 0 with CASCADE low; timed and loaded as DOUT |
