# Second-order delta-sigma modulator, SKY130

This IP is one channel of a stereo audio ADC: a fully differential, second-order, single-bit
switched-capacitor delta-sigma modulator on SKY130 at 1.8 V (1.71 to 1.89 V, -40 to 85 C), designed at
transistor level. A static SPEED pin selects a 22.05 kHz band at OSR 128 from a 5.6448 MHz clock, or a
44.1 kHz band at OSR 128 from 11.2896 MHz, and doubles every OTA current in the fast mode. Both
integrators use a class A/AB push-pull current-mirror OTA (pMOS input pair, mirror ratio n = 1.6,
cascoded outputs) with switched-capacitor common-mode feedback on split-off pull-down slices. The
first OTA is chopped at fs/2 to move its flicker noise out of the audio band.

```
 VINP/VINN -> [integrator1: Cs1 2p, Ci1 8p, chopped OTA1, CMFB] -y1-> [integrator2: Cs2 1p, Cr2 0.5p, Ci2 2p, OTA2, CMFB] -y2-> [comparator] -> DOUT
                  ^ reference switches                                 ^ reference switches                                     | D, DB
                  +----------------------------------------------------+---------------------------------------------------------+
 CLK -> [clock_gen] -> P1 P2 P1A P2A CH and complements          IBIAS, SPEED -> [bias] -> OTA, cascode and CMFB bias voltages
```

The loop is y1 += 0.25 (x - v), y2 += 0.5 y1 - 0.25 v, v = sign(y2), with x and v in units of
VREF = VREFP - VREFN = 1 V; full scale is 2 V peak-to-peak differential.

## Results

All figures below come from one run: `signoff run` on `signoff/integrator1.toml` and
`signoff/modulator.toml` in the CI run (`bash .ci/run` on a clean clone with an empty HOME) of commit
3d6fdf5 on 2026-12-22. Since then only documents, one open item in `signoff/pending`, the bitstream
plot's title and a refactor of one layout script have changed (the refactor leaves the drawn geometry identical, checked by an XOR of the
two GDS files on every layer). A second clean-clone CI run, of commit 4878f85, gave the same figures
in every row and took 31 minutes. After it, the settling bench's two transients became one loop and
the leak bench's comment was corrected; `signoff sim` of the settling bench at tt gave the same
figures as the CI run, and the leak bench at the fast, hot crossing the same as `make crossings`.
Corners are those of the locked limits: tt (1.8 V, 27 C), ss_cold (1.71 V, -40 C), ss_hot (1.71 V,
85 C) and ff_cold (1.89 V, -40 C). Where a row holds in both modes, a cell gives the slow mode
(5.6448 MHz) then the fast mode (11.2896 MHz).

The first integrator is drawn: `layout/ota1.tcl` and `layout/int1_network.tcl` draw its two cells,
and every whole-modulator, settling and OTA1 loop run simulates their C-only extractions, with the
other blocks on their schematics. "Extracted" below means exactly that.

### Rows of the specification

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | From |
|---|---|---|---|---|---|---|
| bitstream_mean_typical: mean of the bitstream, +0.3 FS DC, fast mode | 0.275 to 0.325 | 0.2891 | | | | extracted |
| bitstream_mean, both modes | 0.275 to 0.325 | 0.2969 / 0.2891 | 0.2969 / 0.3047 | 0.2969 / 0.2969 | 0.2969 / 0.2891 | extracted |
| int1_settling: error at 38 ns, largest step from y1 near 0 V and near -0.5 V, worse of the two, fast mode (%) | at most 0.1 | 0.0059 | 0.0035 | 0.0082 | 0.0057 | extracted |
| ota1_pm_integration (deg) | at least 55 | 82.0 / 82.8 | 82.1 / 82.7 | 83.2 / 84.7 | 80.7 / 81.0 | extracted |
| ota1_pm_sampling (deg) | at least 55 | 76.2 / 76.1 | 78.0 / 77.7 | 77.7 / 78.4 | 74.8 / 74.1 | extracted |
| ota1_cm_pm (deg) | at least 45 | 91.1 / 91.4 | 91.3 / 91.6 | 91.4 / 92.1 | 91.2 / 91.0 | extracted |
| ota2_pm_integration (deg) | at least 55 | 88.0 / 89.6 | 90.3 / 93.3 | 89.7 / 92.1 | 86.7 / 87.7 | schematic |
| ota2_pm_sampling (deg) | at least 55 | 76.8 / 76.4 | 77.5 / 76.8 | 77.8 / 77.5 | 75.4 / 74.8 | schematic |
| ota2_cm_pm (deg) | at least 45 | 90.0 / 90.0 | 90.5 / 90.4 | 90.0 / 90.1 | 90.2 / 90.1 | schematic |
| power_fast: supply power, fast mode, references excluded (mW) | at most 3.6 | 1.91 | | | | extracted |
| sndr_22k (dB) | at least 80 | not measured | | | | model, not built |
| sndr_44k (dB) | at least 72 | not measured | | | | model, not built |
| model_agreement (%) | at most 2 | not measured | | | | model, not built |
| dynamic_range_22k, stretch (dB) | at least 88 | not measured | | | | model, not built |
| comparator_offset_sigma, stretch, 30 samples (mV) | at most 10 | 2.61 | | | | schematic, mismatch |

The model rows stand in `signoff/pending` until the model is built; the verdict of the modulator's
configuration is SIGNOFF OPEN for them alone.

### The drawn cells (`signoff/integrator1.toml`, kind analog): SIGNOFF PASS

| Cell | DRC | LVS | Area (um2) | Wiring (fF) |
|---|---|---|---|---|
| ota1 | no violation (KLayout deck and Magic full rules) | 19 devices and 10 ports match | 1,623 | 441 |
| int1_network | no violation | 116 devices and 28 ports match | 76,946 | 3,130 |

| Row (on the cell alone, extracted) | Limit | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| ota1_dc_gain: OTA1's open-loop DC gain, least of 0 and +-0.4 V differential output (dB) | at least 60 | 64.0 / 66.5 | 65.7 / 68.7 | 64.8 / 65.7 | 63.0 / 66.8 |
| cs1_ci1_ratio: Cs1/Ci1 of the integration phase against 0.25, wiring included (%) | at most 0.2 | 0.0113 | 0.0101 | 0.0101 | 0.0128 |

OTA1 puts its input pair in common centroid (A B B A B A A B, dummies at both ends) and interdigitates
each mirror group about one centroid; int1_network holds Cs1 and Ci1 of both sides in one 8 x 5
common-centroid array with a ring of 30 dummy units at VSS.

![OTA1 layout](doc/layout_ota1.png)

![int1_network layout](doc/layout_int1_network.png)

The pictures are made by `doc/plot_layout.py` from the GDS that `make layout` writes.

### The project's own rows

These hold the architecture's block budgets and cases from the design reviews (R2-3, R3-2).

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | From |
|---|---|---|---|---|---|---|
| clock_nonoverlap: P1 and P2 families, complements counted (ns) | at least 0.5 | 1.42 | 1.81 | 1.92 | 1.07 | schematic |
| clock_nonoverlap_mismatch: 10 fixed-seed mismatch samples (ns) | at least 0.5 | 1.40 to 1.45 | | | | schematic, mismatch |
| clock_p2a_high: P2A high at 11.2896 MHz (ns) | at least 38 | 42.0 | 41.2 | 41.3 | 42.5 | schematic |
| clock_early_fall, clock_early_fall_max: P1A, P2A before P1, P2 (ns) | 0.4 to 1.2 | 0.76 | 0.92 | 1.01 | 0.57 | schematic |
| input_switch_ron: 0.4 to 1.4 V (ohm) | at most 1800 | 498 | 1026 | 711 | 343 | schematic |
| output_chopper_ron: 0.45 to 1.35 V (ohm) | at most 150 | 65 | 128 | 91 | 45 | schematic |
| reference_settling: 0.1 % on 2 pF (ns) | at most 3 | 2.10 | 2.45 | 2.72 | 1.55 | schematic |
| comparator_decision: +-1 mV (ns) | at most 5 | 1.73 | 2.33 | 2.22 | 1.33 | schematic |
| comparator_wrong_decisions | 0 | 0 | 0 | 0 | 0 | schematic |
| gate_nonoverlap: at the first integrator's switch gates, fast mode (ns) | at least 0.5 | 1.13 | 1.50 | 1.53 | 0.84 | extracted |
| settling_final_value: drift of the final value, fast mode (%) | at most 0.01 | 0 | 0 | 0 | 0 | extracted |

### Other figures the benches print

From the same run, slow / fast mode; the OTA1 and settling figures are extracted, the rest schematic.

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
| settling error from y1 near 0 V, near -0.5 V, fast mode (%, R3-2) | 0.0059, 0.0002 | 0.0035, 0.0017 | 0.0082, 0.0038 | 0.0057, 0.0001 |
| summing nodes, lowest and highest in the first 38 ns of the largest step (V, R3-2) | -0.057, 0.902 | -0.099, 0.848 | -0.057, 0.863 | -0.058, 0.914 |
| P2A high at the integrator, fast mode (ns) | 42.3 | 41.7 | 41.6 | 42.7 |
| comparator kick, differential, +-1 mV cycles; full scale (mV, R3-1) | 1.02; 25.0 | 0.57; 21.9 | 0.86; 22.2 | 1.18; 28.6 |
| reference switch Ron: pMOS at 1.4 V, nMOS at 0.4 V (ohm, R3-5) | 92, 68 | 92, 65 | 110, 98 | 74, 48 |
| slowest loaded P/PA phase edge, 10-90 %; CH edge (ns, R3-6) | 0.67; 1.02 | 0.96; 1.47 | 0.87; 1.33 | 0.51; 0.77 |

The OTA1 noise figures fell by a factor of two to three against the first circuit when the input
pair's bulk went to VDD and the mirror loads to low Vt (see the design notes); the in-band estimate
is now under the plan's 260 pV^2 at every corner.

![y1, y2 and DOUT over the last 40 cycles of the tt, fast-mode bitstream run](doc/bitstream_tt.png)

The plot is made by `doc/plot_bitstream.py` from the tt, fast-mode bitstream run of the CI run above.

### Corner crossings

`make -j4 crossings` runs each block's shortest bench and the bitstream bench once at the two
crossings that the specification's ranges allow (ss at 1.89 V and -40 C with low passives, ff at
1.71 V and 85 C with high passives), with the first integrator extracted. Every row is met at both;
`doc/crossings.rst` lists each verdict and the run that made it. At the fast and hot crossing the
largest step settles to 0.0137 %, and the top-plate reset switches leak 16 ppm of Cs1 x 1 V on one
side and 2.3 ppm between the sides over the first 38 ns (R3-2).

### Design review

`doc/design_review.rst` holds every finding with the bench and figure that show it and its state:
DR-1 to DR-8 and R2-1 to R2-3 on the plan, and R3-1 to R3-6 on the first circuit. R3-1 is built
but cuts the comparator's kick by only about 10 %; a preamplifier or neutralisation would be needed
for more, and is not built. `doc/design_notes.rst` keeps each failure met on the way.

### Planted faults

Each is a patch in `tests/faults/` that signoff applies to a copy of the project; both were caught
in the run above.

| Fault | Configuration | Caught by |
|---|---|---|
| `tgate_pmos_gate_on_en`: the transmission gate's pMOS gate wired to EN | modulator | row input_switch_ron |
| `array_map_typo`: one Ci1+ unit of the array map typed as Ci1- | integrator1 | LVS |

### Bench times

From the same CI run: 30 minutes for the whole of `.ci/run` on 8 cores, 228 CPU minutes in all, with
every core busy for most of it. Times a run, on one core each:

| Bench | Runs | Time a run |
|---|---|---|
| bitstream | 8 | 450 to 1040 s; ff_cold in the slow mode is the longest, over DR-8's 10 minutes under this load (listed in `signoff/pending`) |
| settling | 4 (two transients each) | 443 to 462 s |
| power | 1 | 202 s |
| comparator_offset | 30 mismatch samples | 172 to 203 s |
| clock_gen | 4 corners and 10 mismatch samples | 27 to 32 s |
| ota1_loop, ota2_loop, switches, comparator | 4 to 8 each | 2 to 48 s |

## Set-up and test

On a fresh machine of the project's kind (Debian, with the SKY130A PDK under `PDK_ROOT` and the EDA
tools on the path), from a clone:

```
bash .ci/run      # installs make, gawk and the Python packages, then runs make check
make check        # netlists, layouts, own tests, signoff run on each configuration in signoff/, open items
```

`make sim` runs the main job alone: the whole modulator at tt (`CORNER=ss_hot make sim` for another
corner), through `signoff sim`, printing the bitstream mean. `make layout` runs the two Magic Tcl
scripts in `layout/` and writes `build/layout/ota1.gds` and `build/layout/int1_network.gds`.
`make -j4 crossings`, outside CI, runs each block's shortest bench and the bitstream bench at the two
corner crossings of `benches/crossings.toml` and writes `doc/crossings.rst`. `make spectrum`, outside
CI (about three hours on one core), runs the whole modulator on transistors for 8,256 cycles at tt in
the fast mode with a -3 dBFS tone on an exact bin, and puts its bitstream through the SNDR code
(`build/spectrum/report.txt`).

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
| `xschem/` | leaf cells: `clock_gen`, `tgate`, `chopper`, `bias`, `ota1`, `ota2`, `cmfb`, `reference_switches`, `comparator` |
| `spice/` | `int1_network` (the first integrator around OTA1, one drawn cell), and `integrator1`, `integrator2` and `modulator`: netlists of instances with estimated wire loads between cells |
| `layout/` | Magic Tcl scripts that draw `ota1` and `int1_network` |
| `benches/` | ngspice decks of the sign-off benches, the bitstream measurement, the corner-crossing configuration and the transistor spectrum (`spectrum.sp`, `spectrum.toml`) |
| `model/` | the Python model: the loop's equations (`loop.py`), parameter fits (`params.py`), its block decks (`decks/`, run by `blocks.py`), the `model` command bench (`bench.py`) and the SNDR code (`sndr.py`) |
| `signoff/` | the locked limits, the modulator's configuration (kind models), the drawn cells' configuration `integrator1` (kind analog) and the list of open items |
| `doc/` | design review table, design notes, corner crossings, plots and their scripts |
| `scripts/` | the netlist wrapper, the crossings table writer, the transistor spectrum's report and the datasheet's tables |
| `tests/` | tests of the model, the SNDR code and the bitstream measurement; `tests/cases/` holds the bitstream files that the SNDR tests read (with their generator); `tests/faults/` holds the planted faults |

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
| DOUT | out | 0/VDD | 1 feeds back +VREF; changes just after P1 rises, so a flip-flop clocked by CLK takes it |
