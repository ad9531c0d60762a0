Design notes
============

Failures met while designing the blocks, each with its cause and fix. Figures come from schematic
simulations at the corner named.

OTA and bias
------------

Input pair out of headroom with standard-Vt pMOS
   Symptom: with ``pfet_01v8`` for the input pair, |Vth| is about 0.95 V at tt, so with VCMI at
   0.45 V the tail node sits near 1.6 V and the tail source has almost no Vsd at ss_cold and 1.71 V.
   Cause: the standard pMOS threshold is far above the 0.75 V the plan assumed. Fix: the pair is
   ``pfet_01v8_lvt`` at L = 0.35 um, bulk on the source, which leaves about 0.5 V across the tail at
   ss_cold in fast mode.

CMFB level 70 mV away from the balance point
   Symptom: with the output common mode held at VCM by a DC servo, VCMC settled 70 mV below the
   replica level VBCM at tt. The switched-capacitor CMFB would carry that as an output common-mode
   error. Cause: mirror and replica devices had different finger widths, and SKY130's models bin by
   finger width, so the ratios were not the drawn ones. Fix: every mirror in the OTA and every replica
   in ``bias`` uses the same finger width and length (2 um nMOS fingers, 5 um pMOS fingers, 4 um tail
   fingers) and ratios are finger counts. About 20 to 60 mV of offset is left, from the different Vds
   of diode and mirror; it lowers the output common mode by that much and is within the swing.

Output stack at the edge of triode, 54 dB
   Symptom: 54 dB DC gain at tt in fast mode; the bottom nMOS and top pMOS of the output stacks had
   Vds within 10 mV of Vdsat. Cause: the cascode bias diodes were too strong, so the cascodes sat too
   close to their mirrors. Fix: the VBNC diode is 0.42/1 um and the VBPC diode 0.42/0.35 um, leaving
   about 0.1 V over Vdsat under the cascodes; the DC gain is 58 to 63 dB at every corner.

Crossings lower than planned, settling short at ss_hot
   Symptom: with 2 pF of MIM load on each OTA1 output, the integration-phase crossing was 26 to
   60 MHz, against the plan's 95 to 160 MHz; with 1 pF and the 80/120 um output chopper, the settling
   error at ss_hot in fast mode was 0.083 %, close to the 0.1 % limit. Cause: gm1 is 0.5 to 0.8 mS,
   not 1.2 mS, and the output chopper adds about 0.4 pF to each output. Fix: no MIM load on OTA1; the
   chopper, the CMFB and Ci1 are its whole load. The settling error at ss_hot falls to 0.009 %, the
   phase margin stays above 77 degrees and the sampling-phase crossing at ff_cold is 113 MHz. OTA2
   keeps 1 pF a side. The OTA's sampled thermal noise rises with the wider bandwidth; the model
   takes it from .noise when it is built.

OTA1 DC gain 0.5 dB under its budget
   Symptom: ``ota1_dc_gain`` (OTA1 alone, open loop) gave 59.5 to 59.9 dB at tt, ss_hot and ff_cold,
   under the architecture's 60 dB within +-0.4 V. Cause: the pMOS output cascodes at L = 0.3 um had too
   little intrinsic gain, which capped the output resistance on that side. Fix: the cascodes are 26
   fingers of 5 um at L = 0.5 um; the gain is 61.3 to 67.8 dB on the schematic at all four corners, and
   the phase margins moved by under 2 degrees.

Input pair out of saturation at the fast, hot, low-supply crossing
   Symptom: at ff, 1.71 V, 85 C with high passives, ``int1_settling`` gave 1.75 % (extracted), OTA1's
   integration crossing fell from 61 to 21 MHz in fast mode and OTA1 alone had 56 dB of DC gain, with
   the supply current unchanged. Cause: the low-Vt input pair's Vsg falls faster than the standard-Vt
   nMOS diode loads' Vgs at that corner, so the pair kept only 0.13 V of Vsd (VCMI + Vsg - Vgs) and
   sat at the edge of saturation; VCMI is fixed at 0.45 V by the specification's port table. Fix: the
   nMOS diodes, mirrors and CMFB slices of both OTAs are nfet_01v8_lvt at the same sizes, and so is
   the VBCM replica in ``bias``; the pair keeps 0.2 V there, and OTA1 alone gains 59.7 dB there and
   61.5 to 68 dB at the four corners of the specification (schematic).

OTA crossings low when hot at the fast corner
   Symptom: with the low-Vt mirror loads, ``int1_settling`` was still 0.16 % at the ff, 1.71 V, 85 C
   crossing, with OTA1's integration crossing at 33 MHz against 55 MHz at tt (extracted). Cause: the
   input pair (low Vt, bulk on its source) had gm 0.61 mS and gds 0.29 mS per side there: its |Vth| is
   so low that VCMI + Vsg - Vgs of the load left it near triode. Fix: the pair's bulk is on VDD, and the
   body effect raises |Vth| by some 0.15 V; the tail still has 0.65 V under VDD at ss_cold. The loop
   crossing there rose to 60 MHz on the schematic and ``int1_settling`` to 0.0137 % (extracted, make
   crossings). At ff_cold the sampling crossing is now 149 MHz on the schematic, over the plan's
   130 MHz budget, with 73 degrees of phase margin; extracted it is 111 MHz (CI run of 3d6fdf5).

Switches
--------

Reset switch leaking while the top plate sits below ground
   Symptom: at the fast and hot crossing (ff, 1.71 V, 85 C), ``settling_leak`` measured 128 ppm of
   Cs1 x 1 V through one side's top-plate reset switch over the first 38 ns of the largest step, and
   91 ppm between the sides. Cause: the integration kick takes the top plate and summing node to
   -0.15 V, so the open low-Vt nMOS, gate at 0 V, sees 0.15 V of gate drive against a threshold near
   0.3 V. Fix: the reset nMOS is standard-Vt (it passes only VCMI = 0.45 V); 18 ppm a side and 3 ppm
   between the sides at that crossing, schematic.


Transmission gates dead near mid-rail at ss_cold
   Symptom: at 1.71 V and -40 C, a 10 um ``nfet_01v8_lvt`` alone gives 23 kohm and a
   ``pfet_01v8`` 37 kohm at 1.0 V; a 100/100 um chopper was still 1.64 kohm against 150 ohm. Cause:
   both thresholds, with body effect, add up to more than the supply there. Fix: the tgate's pMOS is
   ``pfet_01v8_lvt`` at L = 0.35 um (1.47 kohm for 10 um at 1.0 V). The output chopper is 80/120 um,
   128 ohm at ss_cold, its worst corner.

CMFB switches standard-Vt
   Symptom: the CMFB's refresh switches pass VCM, VBCM and VCMC, all between 0.7 and 0.9 V, with
   minimum standard-Vt devices, which the tgate result above shows to be off at ss_cold. This was
   found from that result, not from a CMFB simulation. Fix: low-Vt switches, nMOS 1/0.15 um and pMOS
   2/0.35 um.

Input switch too weak
   Symptom: a 4/8 um input tgate reaches 2.18 kohm at ss_cold. Fix: 8/16 um, 1.03 kohm worst, so
   (100 ohm + Ron) Cs1 is 2.25 ns.

Reference settling
   Symptom: with 12/48 um reference tgates the bottom plate settled in 3.24 ns at ss_hot, over the
   3 ns budget; the rise onto VREFP was pMOS-limited and then the fall. Fix: 16/64 um, 2.69 ns.

Slow P1GB edge
   Symptom: P1GB rose in 0.35 ns against 0.26 ns on DENB, which cut the non-overlap at the gates to
   1.08 ns. Fix: the NAND pMOS is 10 um in all four gating stages, which keeps them matched; 0.21 ns
   and 1.23 ns.

Clock generator
---------------

Early fall too long
   Symptom: with L = 1 um inverters in the delay line, P1A and P2A fell 1.03 ns (tt) and 1.42 ns
   (ss_hot) before P1 and P2, over 1.2 ns. Cause: long-channel delay grows at ss_hot. Fix: L = 0.8 um,
   0.57 to 1.01 ns over the corners.

Non-overlap lost to the shorter line
   Symptom: the non-overlap fell to 1.28 ns at tt, because the delay line is in the non-overlap path.
   Fix: two L = 0.4 um buffers between each NOR and the early tap, which set the non-overlap without
   moving the early fall: 1.53 ns at tt.

Complement skew at ss_cold
   Symptom: with pMOS drivers twice the nMOS, a complement led its true edge by 0.14 ns at ss_cold and
   CH, CHB crossed 0.22 V off mid-supply. Cause: weak pMOS at ss_cold. Fix: p/n 2.5 drivers, a stronger
   CH predriver and a faster inverter in the divider; at most 0.03 ns lead and 0.14 V off centre.

Comparator
----------

False hysteresis from a coarse time step
   Symptom: the offset bench found thresholds at +-18 mV on the nominal comparator. Cause: a 0.5 ns
   maximum step is coarse across a decision of about 1 ns. Fix: 0.05 ns, which gives +-0.07 mV, inside
   the ramp's 0.25 mV step.

Time step too small at a ramp corner
   Symptom: the offset run stopped with "timestep too small". Cause: a corner of the ramp source fell
   on a clock edge. Fix: ramp corners a quarter period away from the clock edges.

Losing side close to setting the latch
   Symptom: at 0.02 mV input both latch outputs dip to about 0.7 V before they part (ss_hot), and the
   losing driver's output reached 0.66 V, near the NOR latch's nMOS threshold. Fix: skewed drivers
   into the SR latch; the losing side stays under 0.27 V, for about 0.2 ns of decision time.

Offset against speed
   The first cut (input pair L 0.5 um, latch L 0.3 um) decided in 1.24 ns at ss_hot. The input pair
   went to 8/1 um and the latch to L 0.5 um for offset: 2.1 ns at ss_hot and 2.58 mV sigma at tt.

Layout
------

Metal1 under its least area at the generators' gate pads
   Symptom: Magic and KLayout reported m1.6 at every unused gate contact and via.5a at every via1 on
   the kit generators' 0.23 um stripes. Cause: an isolated gate pad has 0.067 to 0.071 um2 of metal1,
   under 0.083 um2, and the stripes are narrower than a via1's metal1 enclosure. Fix: OTA1 puts a
   0.26 x 0.32 um metal1 patch under every via1 and on every gate pad; int1_network draws only the
   lower gate contact (``topc 0``). Tap contacts are inset 0.15 um from the tap's end (licon.7).

One gate bus merged VCMC with the diode nets
   Symptom: LVS of ``ota1`` merged VCMC with da and db. Cause: a gate net's metal2 piece ran from its
   first finger to its last, and the quarter slices at both ends of a mirror row made VCMC's piece
   cross the da and db gates. Fix: one metal2 piece for each run of adjacent fingers of one net.

Top cell renamed by ``save``
   Symptom: signoff found no cell ``int1_network`` in the GDS, only one named after its path.
   Cause: ``save build/layout/int1_network`` before ``gds write`` renames the top cell to the path.
   Fix: the scripts end with ``gds write`` alone.

MIM plates too close to the trunks
   Symptom: capm.2b_a and capm.11 errors along the array's left edge. Cause: the metal3 trunks ran
   1.1 um from the dummy units' bottom plates. Fix: the trunks moved 1 um further out.

Comparator
----------

Isolation that starved the input pair
   Symptom: with the isolation switches on CLK and the reset moved to the latch side, the kick fell
   17-fold at tt (25.2 to 1.46 mV differential at full scale) but the offset sigma was 26.5 mV on 4
   samples. Cause: in reset the pair's drains and tail sat at 0 V; at the strobe the latch sides shared
   their charge into the pair's heavy drains and fell to 0.13 V within 0.2 ns, leaving the pair about
   10 mV to work with, so the latch's own mismatch decided. Fix: the pair's drains keep their reset to
   VDD; the kick then falls by about 10 % only.

Latch sides reset only through the latch
   Symptom: two wrong decisions and a 267 ns decision at tt. Cause: the new latch-side nodes YP and
   YN were reset only through the latch's pMOS. Fix: each has its own reset pMOS (W 0.5 L 0.15).

Weak isolation switches slow the decision
   Symptom: W 0.42 L 0.5 switches cut the kick to 0.71 mV but gave 6.2 mV offset sigma on 4 quick
   samples and 2.9 ns decisions at ss_hot. Fix: W 1 L 0.15.

Stage 2 of the 2-1 cascade
--------------------------

OTA3's tail 11 % over its current in the slow mode
   Symptom: with every width of OTA2 halved, OTA3's tail gives 27.1 to 28.5 uA in the slow mode
   against 25 uA, and 50.0 to 52.8 uA in the fast mode (tt, ss_hot, ff_cold, schematic, operating
   points of the ota3_loop deck). Cause: halving each width halves the finger width to 2 um while the
   VBP diode keeps 4 um fingers, and narrow fingers carry more current per um, as in "CMFB level 70 mV
   away" above. Not changed, so that every width stays half of OTA2's: 1.8 um fingers would give 25.0
   to 26.6 uA in the slow mode but 45.9 to 48.7 uA in the fast mode. OTA3's loop rows hold with 21
   degrees of margin or more either way.

Cr3a sized with a capacitance formula the kit model does not use
   Symptom: the first Cr3a, W = L = 5.43 um from an area and perimeter formula, measured 62.3 fF
   through integrator3's coefficient deck, +0.4 % on the D1 path. Cause: the kit's MIM model is area
   only, 2 fF/um^2 (W + 0.15 um) (L + 0.15 um) at typical passives. Fix: W = L = 5.42 um, an eighth
   of a unit within 0.06 %; the 0.15 um edge term moves it by -2.2 and +2.2 % at the low and high
   capacitor corners, which costs the cascade little (a 20 % error on the D1 path costs 0.8 dB).

Stage 2's coefficients read while P2 had begun
   Symptom: the model's coefficient deck of integrator3 first fitted all three coefficients 2.4 % high,
   with a 157 uV residue. Cause: y3 was read 0.5 ns before P2A's rise, when the switching that starts
   P2 already moves it. Fix: read y3 at the end of P1, 0.5 ns before P1A falls, as the chopper-swap fit
   reads y1; the residue fell to 3.6 uV and the coefficients to 0.249657, 0.031336 and 0.249690 at tt
   (fast mode, ideal 0.25, 0.03125, 0.25).

The coefficient deck's warm-up servo stalled the solver at ss_hot
   Symptom: the model bench's integrator3 deck took 557 s at ss_hot against 62 s at tt: 20 Newton
   iterations a time point and a fifth of its points rejected (``rusage``, 50 cycles). Cause: the
   servo that centres y3 during the warm-up was a behavioural source clipped with max and min, whose
   slope jumps at the clip; at ss_hot it sat at the clip. A 20-cycle run without the servo was as slow
   (y3 drifting to OTA3's swing), one with a tanh limit took 19 s. Fix: the servo limits with tanh at
   the same gain and span: 65 s at ss_hot and 63 s at tt (``signoff sim`` of ``model``), the
   coefficients within 3 ppm of the clipped servo's and every row's figure within 0.02 dB.

A planted fault on the D1 path that the cascade's rows cannot see
   Symptom: Cr3a switched by D2 in place of D1, as a planted fault, moved the model's cascade at tt
   only from 90.78 to 90.53 dB (slow mode) and 89.70 dB (fast mode), and its dynamic range not at all,
   though the coefficient deck read the D1 path at -100 %. Cause: without the D1 term stage 2 still
   digitizes -e1 up to a term in v1 that the canceller shapes three times, and the leaked first-stage
   error stays under the thermal floor. Fix: the planted fault on stage 2 crosses Cs3's sides, so stage
   2 integrates -0.25 y2: the model's cascade falls to 79.0 dB at tt (signoff sim on a patched copy),
   under the 88 dB of sndr_cascade_22k.

The CASCADE gate's delays unequal across the phase family
   Symptom: the first cascade_enable passed P1..P2AB with delays 54 ps apart at tt and 102 ps at
   ss_hot, the NAND paths faster on rise than the NOR paths. Cause: series pairs drawn at twice the
   width, where two short-channel devices in series lose little strength. Fix: series pairs at 1.4
   times (nMOS) and 1.75 times (pMOS); 23 to 44 ps at tt, ss_hot and ff_cold with estimated loads.
   With integrator3's and comparator 2's measured gate loads (Q1 81 fF, Q2 146 fF, up to 2.4 times the
   estimate) those widths spread 98 and 129 ps and slowed the edges to 0.36 and 0.48 ns (tt, ss_hot).
   Fix: the Q1, Q2, Q1A and Q2A paths sized for those loads: 27 and 47 ps, edges 0.16 and 0.22 ns, the
   non-overlap changed by -3.6 and -14.5 ps (cascade_enable bench, schematic).

A bias-line switch too weak near 1 V
   Symptom: the switch that passes VBNC to OTA3 measured 9.6 kohm at tt (W 1/2) and still 34 kohm at
   ss_cold at twice the width, standard Vt. Cause: near 1 V neither device of the transmission gate is
   well on. Fix: low-Vt devices for VBNC (n 2 / p 4 at L 0.35) and VBCM (1 / 2): under 3.6 kohm at
   tt, ss_hot, ff_cold and ss_cold.

The cascade_enable bench's figures printed empty
   Symptom: the transient's figures came out empty. Cause: the ``op`` run for the switch resistance
   came after ``tran`` and made the operating point the current plot. Fix: print the transient's
   figures before ``op``.

Stage 2's capacitor array judged in a configuration with no drawn checks
   Symptom: ``signoff run`` of a configuration that includes the modulator's, with the array as a
   cell, refused ``--only drc,lvs,pex``. Cause: the modulator's locked limits make it kind models,
   which has no drawn group. Fix: ``signoff/stage2.toml``, kind analog, judges the array alone (DRC,
   LVS, extraction, its ratio row and a planted layout fault), as ``signoff/integrator1.toml`` does the
   first integrator's cells.

Stage 2's capacitor array: the right side's top plates left open
   Symptom: the first ``int3_caps`` layout extracted two floating top-plate nets. Cause: the metal3
   bridge from the via3 to the via2 of each trunk was drawn for the left side only, so the GP tracks
   never reached their trunk. Fix: the bridge runs from the trunk towards its via3 on either side;
   DRC (Magic and KLayout) and LVS then pass (``signoff/stage2.toml``).

The capacitor ratio row first judged the ratio the canceller does not use
   Symptom: the first ``int3_caps`` row held Cs3/Ci3 and Cr3b/Ci3 to 0.25 within 0.2 %, and the
   drawn array read 0.21 to 0.26 % at the four corners (``int3_ratio``, extracted). Cause: in a
   first-order loop with a one-bit quantizer Ci3 sets only the loop's gain; the signal that reaches
   V2, and so the cancellation of e1, follows Cs3/Cr3b (and Cr3a/Cr3b for the D1 path), which the
   model reads as ``int3_y2_path_error_pct`` from the coefficient deck. Both plates of each ratio
   see the same wiring, so their errors share a sign. Fix: the row ``int3_y2_path_ratio`` holds
   Cs3/Cr3b to 1 within the architecture's "about 0.1 %": 0.046 to 0.058 % at the corners; the bench
   still prints the ratios to Ci3 and the D1 path (0.57 % at tt).

The model read stage 2's capacitors from a level that no longer held them
   Symptom: with the capacitors moved into ``int3_caps`` the model's reader stopped with "no MIM
   unit between tp and sbp". Cause: it read the MIM lines of ``int3_network`` in the schematic. Fix:
   it reads ``int3_caps`` from the netlist that signoff gives the bench, the extraction with its
   wiring, as it reads the first integrator's (CR-4: capacitor values read from the netlist).

Stage 2 drew 1.2 uA with CASCADE low
   Symptom: ``stage2_off`` read 1.14 to 1.25 uA in the fast mode at tt, ss_hot and ff_cold (0.48
   to 0.63 uA in the slow mode), over the 1 uA allowed. Cause: with CASCADE low the gate parks Q2
   high, so that Cs3's bottom plates rest on VCM, and integrator3's D1 reference switches enable on
   Q2 and D1, so their gates and Cr3a's bottom plates followed stage 1's decision every cycle
   (1.06 of 1.07 uA at tt, by a split supply; 4 to 40 nA with D1 held still). Fix: ``cascade_enable``
   gates D1 as it gates the phases, D1GB = NAND(D1, EN) and D1G its inverse, and integrator3's D1
   switches take D1G and D1GB, so with CASCADE low Cr3a's bottom plates rest on VREFN: 2 to 40 nA at
   the four corners in both modes (``stage2_off``, schematic). Stage 1's decision line now drives one
   small NAND input in place of the D1 block's 23 fF. With CASCADE high the gate adds 0.3 to 0.6 ns to
   D1 (D1G one inverter after D1GB), far inside the half cycle before P2 rises.

Stage 2's leakage at the fast, hot crossing
   Symptom: ``stage2_off`` read 3.42 and 3.43 uA at the ff, 1.71 V, 85 C crossing (``make crossings``
   on a1252e1), where the locked corners read 1.6 to 40 nA. Cause: the same in both modes, so not the
   switching mended above but the subthreshold leakage of stage 2's transistors, which ff at 85 C
   multiplies. Not mended: a switch on stage 2's supply, or high-Vt devices in the gates that stay
   powered, would cut it; listed in ``signoff/pending`` (``stage2_off_ff_hot``).

D1GB ripples while stage 2 is off
   Symptom: with CASCADE low, D1GB sat 22 mV under the supply at tt in the first sizing of the D1 gate.
   Cause: D1 keeps toggling, and couples through the NAND's D1 devices into D1GB, which only the
   minimum pMOS on EN holds. A pMOS four times wider still left 11 mV, and EN next to the output 14 mV.
   Not changed: 25 mV is far inside a logic input's margin and draws no current; the bench prints it
   as ``d1_off_err_mv``.

The D1 gate's edges unequal
   Symptom: with its stacked nMOS at twice the inverter's width, D1GB fell in 0.16 ns but rose in 0.20
   ns. Fix: the stack at 1.4 times, the ratio of the phase gates: edges 0.29, 0.43 and 0.23 ns at tt,
   ss_hot and ff_cold (``cascade_enable`` bench).

The coefficient deck stalled on the array's extraction under KLU
   Symptom: the model bench at tt stopped at its 30 minutes: integrator3's coefficient deck ran 18 CPU
   minutes where it had taken about a minute. Cause: with KLU, any coupling capacitor of the drawn
   array's extraction between two of its signal nets (even one of 2.2 aF between GN and SBN) took the
   Newton iterations from 4 to 7 to 18 a time point (20-cycle cuts of the deck); its capacitors to VSS
   did not, and with Sparse 1.3 the same deck with every capacitor took 33 s. A whole-modulator run
   under KLU did not see it: the 101-cycle trial deck with the array extracted and with its schematic
   took 496.4 and 497.0 s, 128,748 and 128,774 iterations. Fix: the coefficient deck solves with
   Sparse 1.3; its coefficients at tt, 0.250047, 0.031450 and 0.250188, agree with the ratio bench's
   drawn array within 0.01 % on the y2 path.

Tools and benches
-----------------

The extracted OTA1 simulated finger by finger
   Symptom: each whole-modulator time point cost 40 ms at ff_cold (2,329 s for the fast-mode
   bitstream run in the CI run of c55a6e2), two thirds of it in the devices' load. Cause: the
   extraction of OTA1 held 244 transistors, 236 fingers and 8 shorted dummies, where its schematic has
   19 devices with nf fingers: 41 % of the 597 transistors of a whole-modulator run. A 30-cycle cut
   of that run took 163 s with the extraction and 111 s with OTA1's schematic, the same number of
   time points. Fix: ``make layout`` extracts OTA1 with Magic (``scripts/extract_cell.tcl``, wiring
   capacitance, no resistance) and ``scripts/merge_fingers.py`` makes the fingers of each device one
   transistor of the summed width with nf fingers and the summed junctions, and drops the shorted
   dummies, which carry nothing; every capacitor stays. signoff takes it as OTA1's extraction
   (``extracted``): LVS matches its 19 devices and its wiring is Magic's 441.2 fF. In the solver
   trial's batch, against the same reference, the run with it kept every decision (dy1 0.244 mV, dy2
   1.524 mV) and took 227.9 s against 396.9 s for the same run with the finger-by-finger extraction
   (0.57); the 30-cycle cut took 84 s.

Stage 2 doubles the cost of a fast-mode time point
   Symptom: the 101-cycle trial deck at tt in the fast mode took 497 s with stage 2 running, against
   228 s before stage 2 (another batch, both with the merged OTA1). Cause: stage 2 and DOUT2's load
   add about 240 transistors to the 373 of stage 1 (its two reference-switch blocks and the CASCADE gate
   alone some 120), so each Newton iteration costs 1.8 times as much, and its edges and decisions add a
   fifth more time points (28,491 against 23,750, 128,748 iterations against 105,150). With CASCADE low
   stage 2 is static, so only the first factor stays. Measured, R5-1 (``signoff sim`` of ``bitstream``
   and ``replay`` at ff_cold, the three started together on the 8 cores with nothing else running but a
   ``model`` run at tt for its first 7 minutes): the slow-mode bitstream run 1,788 s, the fast-mode run
   2,096 s (ngspice's own time from the run folders) and the replay bench 2,348 s (its transistor run
   2,146 s), every row of each run's mode met. Not mended: each is over R5-1's 20 minutes and its 27, and stands in
   ``signoff/pending``.

Whole-modulator runs longer with the integrator extracted
   Symptom: in the clean-clone CI run the slow-mode bitstream run at ff_cold took 1040 s, over the
   plan's 10 minutes a run (DR-8); the first circuit's longest was 584 s. Cause: the extracted first
   integrator adds some 490 wiring capacitors to the matrix, and all 8 cores were busy, so each run
   also shared memory bandwidth. Not mended: the whole of CI stays at 30 minutes; the row stands in
   ``signoff/pending``.

Generator name without the kit prefix
   Symptom: Magic stopped with "No import routine for sky130 library cell nfet_01v8_lvt". Cause: the
   device generator takes the full kit name. Fix: ``sky130::sky130_fd_pr__nfet_01v8_lvt`` and alike.

Indexing a one-point AC result
   Symptom: ``int1_ratio`` stopped with "indexing a scalar". Cause: ``mag()`` of a one-point AC
   vector is a scalar in ngspice. Fix: no index.

Edge measures on an unsaved supply
   Symptom: ``clock_gen``'s new edge measures failed with "no such variable", and one long ``let``
   with nested ``max()`` with "RHS invalid". Cause: ``v(vdd)`` was not saved, and ngspice's parser
   refused the nesting. Fix: the thresholds come from the bench's own level, and the edges are
   gathered in a ``foreach`` loop.

Kick read against the source's own response
   Symptom: the kick measured as the difference between the comparator input and the source picked
   up the source network's RC response to the input step. Fix: an unloaded copy of the source
   network is the reference, and the input steps come 5 ns after the clock falls.


Loop servo settling on a second operating point
   Symptom: ``ota1_dc_gain`` stopped with its output at -1.67 V differential when asked for +-0.4 V.
   Cause: its DC servo on the inverting input had no clamp, and ngspice found a solution with that
   input some 200 V below ground. Fix: the servos are clamped within the supply, the input one to
   0.9 V; the bench still stops with no figure if the servos miss their levels.


xschem netlists a cell's parameters only through its symbol
   Symptom: a leaf netlisted on its own (``top_is_subckt``) loses its parameters from the ``.subckt``
   line, and netlisting it through a wrapper with floating pins exits 10. Fix: the Makefile netlists
   each leaf through a one-instance wrapper with a port on every pin of its symbol.

Loop benches without an operating point
   Symptom: with the clocks held, the OTA inputs and VCMC float (DR-5); with VCMC tied to VBCM through
   1 Gohm the output common mode ran to a rail. Cause: VCMC has to sit 20 to 60 mV off VBCM for
   balance, and the output is a high-gain node. Fix: DC servos through 1 Gohm, whose sense nodes sit
   behind 1 F so that they are gone at AC.

Noise density square-rooted twice
   Symptom: ``ota1_loop`` printed 890 uV/rtHz at 1 kHz. Cause: ngspice's ``inoise_spectrum`` is
   already in V/rtHz, and the bench took its square root again. Fix: the bench reads it as it is; the
   figure is about 790 nV/rtHz at tt in fast mode.

Sampling error read on the switching edge
   Symptom: ``settling`` reported 4.86 mV of input sampling error at ss_hot in a cycle whose bottom
   plates saw no step at all. Cause: the reading sat on P1A's 50 % point, so it caught the top-plate
   switch's own charge injection rather than settling through Ron. Fix: the reading is taken 1 ns
   before P1A falls; the error is under 0.1 uV at every corner.

The locked limits file run as a configuration
   Symptom: ``make check`` failed with no bench found for any row. Cause: the Makefile ran
   ``signoff run`` on every ``signoff/*.toml``, the included limits file too. Fix: ``make check``
   leaves out ``*.limits.toml``.

A pending row with nothing failing under it
   Symptom: ``signoff run`` failed on the row for the stretch row ``dynamic_range_22k``. Cause: an
   unmeasured stretch row is only noted, so nothing fails under its row. Fix: the row is gone; the
   ``model`` row in ``signoff/pending`` names the stretch row as waiting for the model.

Bitstream run past its 20-minute time-out
   Symptom: the CI run of 4725f78 stopped the slow-mode bitstream run at ff_cold after 20 minutes, with
   no value.
   Cause: two more ngspice runs shared the 8 cores with CI (a test of the KLU solver and the spectrum
   run), and that run already took 1040 s with the cores busy. Fix: the bench may take 30 minutes
   (``minutes = 30``); the run's time stays an open item (``signoff/pending``).

The KLU solver, measured and not adopted
   ngspice 45 here is built with KLU but uses Sparse 1.3 unless a deck says ``.options klu``. On 60
   cycles of the model's replay at ff_cold, with the same load, KLU took 210 s against Sparse's 285 s.
   Not adopted in this version: a new solver changes every whole-modulator trajectory (the loop is
   chaotic, so the bitstream parts after some cycles) and every figure would need its run again. The
   solver trial below later admitted KLU with a 3 fC charge floor against a reference run with tight
   numerics.

The capture target read a run folder of the wrong name
   Symptom: ``make dout-capture`` failed with no report although its run showed no early capture.
   Cause: signoff names a run's folder by its conditions in alphabetical order
   (``tt_chgtol_fc_10.0_speed_1.0_tmax_ns_1.0``), not in the order given on the command line. Fix: the
   target reads that folder.

The model bench split from the replay
   The replay (about 6 to 17 minutes a corner) and the block decks with the SNDR runs were one bench,
   because the locked row model_agreement read its figure from the bench named ``model``; so the planted
   fault on ``sndr_22k`` reran the replay at four corners. Once the lock named ``replay.int1_rms_pct``,
   the bench split in two. ``model`` runs the block decks and a whole-modulator run of its own of 40
   cycles in the fast mode (``model/decks/chop_loss.sp``, -6 dBFS at fs/32), from whose sampling phases
   from cycle 12 on it fits the chopper-swap loss, the integration time and the chopping pattern. In
   the first run of the short deck at tt, cycles 12 to 39 (28 phases) gave -0.0044 %, against -0.0048 %
   over the replay's cycles 25 to 297 in the CI run of 665c24d. ``replay`` runs only the block deck
   that its equation uses (OTA1 in its integrator in the fast mode) and the 297-cycle replay, and fits
   the loss over the whole replay, as before; the row ``chop_swap_loss`` reads that fit.

DOUT's load is not a figure of the IP
   The bitstream runs first counted ``dout_errors`` from the output Q of the kit flip-flop that loads
   DOUT. That count judged the load, not the IP. ngspice's step control leaves out nodes whose charge
   lies under its floor of 10 fC, and the cell's internal nodes hold a few fC. So a long step across a
   clock edge can leave the cell with a bit that the real cell would not take (two notes under Model).
   ``dout_errors`` now judges DOUT itself: in each cycle DOUT must stay above 90 % of VDD for a 1 or
   below 10 % for a 0 from 2 ns before CLK's fall to 2 ns after it, the window of the capture's setup
   and hold. The mean of the bitstream reads DOUT at CLK's fall, so it counts the same bits. The load
   stays on DOUT, and the bench prints the cycles in which its Q differs from the decision as
   ``load_q_errors``, a figure with no row. In one bitstream run at tt in the fast mode (first
   integrator extracted) ``dout_errors`` was 0 and ``load_q_errors`` 2, in cycles 131 and 300: in
   cycle 131 Q took the new bit at CLK's fall and went back 0.55 ns later, and in cycle 300 it did not
   follow DOUT. Both cycles lie in the mean's cycles 45 to 300, so the mean read from DOUT is 0.2969
   where the load's Q gave 0.3125.

The offset bench's ramps far wider than the offsets
   Symptom: ``comparator_offset`` took 41 to 53 s a sample in CI for ramps of +-20 mV at 0.5 mV a
   cycle, while the 30 samples' offsets at tt lie between -5.00 and +5.25 mV (thresholds -5.14 to
   +5.36 mV). Fix: the ramps span +-10 mV, about twice the largest offset, still at 0.5 mV a cycle
   (40 cycles each way); a sample beyond the span prints no offset and its run fails. -10 mV lies on
   the old ramp's grid, so every strobe sees the same input as before. Against the +-20 mV deck, 30
   samples at tt, three at a time on a machine shared with other runs: the largest change of a
   sample's offset 0.13 uV, sigma 2.624181 mV against 2.624195 mV, 50 to 66 s a sample against 72
   to 125 s (25 against 45 CPU minutes in all). The model's nominal-offset run already used these
   lines; its substitution (``COMPARATOR_RAMP`` in ``model/blocks.py``) now leaves them as they are.

The settling bench's start at the cold, high-supply crossing
   Symptom: at ss_hivdd_cold_lowrc (ss, 1.89 V, -40 C, low passives) the settling bench stopped with
   "y1 started at -0.928792 V, not near -0.5 V", so int1_settling, gate_nonoverlap and
   settling_final_value had no figure there; the same crossing had met before the input chopper took
   its clocks from ``chop_retime``. Cause: the bench, not the circuit. Its warm-up counted on the state
   that the supply's ramp leaves: the run starts with every node at 0 V (uic) and CLK low for 1 us, so
   the integrator sits in P2. At tt the clock divider and ``chop_retime`` come up in step, the first P2
   integrates D low and y1 sits at +0.25 V, so the alternating decisions bring it to 0 V after cycle
   21. At the crossing they come up apart (CHI high, CH low): until the first P2A fall OTA1 runs with
   its feedback inverted, y1 rails at -1.86 V with the summing nodes at 0 and 1.6 V, and y1 then runs
   0.43 V below tt's path, -0.42 V after cycle 21 and -0.93 V at the start of the step. With CLK
   running the first P2A fall puts the choppers in step, and the loop takes any start state. Fix: in
   cycles 1 to 19 the bench's input is a servo, x = 2 (T - y1) within full scale, with T = 0.25 V
   before a high decision and 0 V before a low one, which halves y1's distance to its path each cycle;
   from P2 of cycle 19 the input is zero as before. Runs (``signoff sim``, fast mode, first integrator
   extracted), before and after: error from 0 V 0.00615003 % to 0.00612955 % at tt, 0.00266116 to
   0.00266123 % at ss_cold, 0.00828692 to 0.00828682 % at ss_hot, 0.00552728 to 0.00532653 % at
   ff_cold, where the start moved most (2.7 to 0.3 mV); from -0.5 V 0.000199 to 0.000195 % at tt,
   0.00114 to 0.00100 % at ss_cold, 0.00386 % at ss_hot and 0.00004 to 0.00005 % at ff_cold;
   non-overlap (1.132, 1.5, 1.534, 0.836 ns), P2A's high time and the summing nodes' extremes (within
   0.07 mV) unchanged, drift at most 3e-8 % (2e-5 % at ss_cold before). The largest change is 2 ppm of
   the step, at ff_cold. At the crossings: y1 starts at +0.27 mV and -0.5023 V at ss_hivdd_cold_lowrc,
   error 0.0049 % (0.0004 % from -0.5 V), non-overlap 1.145 ns, drift 0; at ff_lovdd_hot_highrc
   0.0137 %, 1.073 ns, drift 0. ``settling_leak``, on the same sequence: 23.9 ppm between the sides at
   ss_hivdd_cold_lowrc and 2.5 ppm at ff_lovdd_hot_highrc, against 23.2 and 2.3 ppm in the last
   crossings table.

The solver admission trial of the whole-modulator decks
   What was run: each setting of ``make solver-trial`` by its own command, ``signoff sim
   benches/solver_trial.toml solver_trial --corner tt`` with ``--at`` speed, tmax_ns, chgtol_fc,
   reltol and klu, one run folder each under ``build/solver_trial/``, five at a time. ``make
   solver-trial`` then wrote the report (``scripts/solver_trial.py``). The timing repeats used the same
   command with other folders. The deck is the bitstream stimulus (+0.3 FS DC, supply ramp, first
   integrator extracted) for 101 cycles. ``option klu`` in ``.control`` before ``tran`` selects KLU:
   the log then says "Using KLU as Direct Linear Solver" where a Sparse run says "Using SPARSE 1.3 as
   Direct Linear Solver", and the script refuses a run whose log and ``klu`` parameter disagree. The
   reference is Sparse 1.3 with reltol 1e-4, chgtol 0.1 fC and a 0.25 ns limit, fast mode. y1 and y2
   are read at each run's own strobe (P1's rise through VDD/2, interpolated), D three quarters into
   each cycle. The stock run parts from the reference at cycle 47, as in the earlier trial, so the
   window is cycles 20 to 46 and the bounds are 0.693 mV (1.5 times the stock run's 0.462 mV) for y1
   and 2 mV (the cap; 1.5 times 3.336 mV is more) for y2. The earlier trial's stock distances (0.130
   and 1.332 mV) were not reproduced. The result: KLU alone and KLU at 2 or 4 ns miss the y2 bound,
   as does the stock run itself. Every candidate with a charge floor of 1 or 3 fC keeps the
   reference's decisions from cycle 4 to 101 and passes.

   ====================  ========  =======  =======  =======  ========  =======  =========  ========
   Run                   Parts at  dy1 mV   dy2 mV   Points   Rejected  Time s   Ratio      Admitted
   ====================  ========  =======  =======  =======  ========  =======  =========  ========
   reference             \-        \-       \-       141,671  45,237    3,262    \-         \-
   stock, 1 ns, 10 fC    47        0.462    3.336    19,080   3,370     466-582  1          no
   KLU, 1 ns, 10 fC      47        0.462    3.336    19,080   3,372     419      0.87 A     no
   KLU, 2 ns, 10 fC      47        0.515    3.408    14,890   3,430     398      0.83 A     no
   KLU, 4 ns, 10 fC      47        0.374    3.176    13,095   3,507     335      0.70 A     no
   KLU, 2 ns, 1 fC       none      0.128    0.989    24,044   7,698     550      1.09 B     yes
   KLU, 4 ns, 1 fC       none      0.120    0.964    22,352   7,841     555      1.10 B     yes
   KLU, 8 ns, 1 fC       none      0.128    1.190    21,626   7,741     544      1.08 B     yes
   KLU, 16 ns, 1 fC      none      0.125    0.913    21,409   7,715     523      1.03 C     yes
   KLU, 4 ns, 3 fC       none      0.284    1.822    18,154   6,273     466      0.91 C     yes
   KLU, 8 ns, 3 fC       none      0.279    1.484    17,482   6,283     421      0.83 C     yes
   KLU, 16 ns, 3 fC      1         0.254    1.466    17,250   6,247     444      0.95 D     yes
   KLU, 4 ns, 0.1 fC     none      0.048    0.287    34,025   12,487    592      about 1.4  yes
   ====================  ========  =======  =======  =======  ========  =======  =========  ========

   Points are accepted time points; the time is ngspice's transient analysis time. The machine ran
   other work beside these runs, so a time is only compared with a stock run started in the same
   batch (A to D): the stock run took 481, 504, 510 and 466 s in them (582 s in the first batch,
   with KLU at 2 and 4 ns). KLU at 8 ns and 3 fC took 430 s in batch D as well (0.92). The run at
   0.1 fC had no stock run in its batch; it took 1.27 times the 1 fC runs beside it.

   Cause of the stock run's miss: its P1 rises 50 to 150 ps before the reference's (mostly 145 ps),
   and y2 falls by about 4 mV (y1 by 90 mV) within 0.3 ns of P1's rise, as Cs2 joins y1 and the
   comparator strobes, so a read at the strobe measures the edge's timing. 1 ns before each strobe
   the stock run lies only 0.25 mV (y1) and 1.78 mV (y2) from the reference. The clock generator's
   internal nodes hold less charge than the 10 fC floor, so their edges are not under step control,
   as with DOUT's load. In the window P1's rise lies within 70 ps of the reference's at 1 fC and
   within 50 ps at 3 fC. Over cycles 20 to 101, 1 ns before each strobe, y2 then stays within 0.94 mV
   (1 fC) and 1.17 mV (3 fC) of the reference, where the stock run had drifted 1.78 mV by cycle 46.
   At the strobe, past the window, the 3 fC runs reach 2.03 mV (8 ns) and 2.65 mV (4 ns) in y2, over
   the cap, and the 1 fC runs at most 1.53 mV. The floor doubles the rejected steps, and the longer
   step limit wins that back only at 3 fC.

   The 16 ns limit takes another start: during the supply ramp the comparator powers up with D high
   where every other run has it low, so the first three decisions differ and the two runs join from
   cycle 4. The window starts at cycle 20, so the test admits it, but its start-up is not the
   reference's.

   Fastest admitted: KLU, an 8 ns limit and a charge floor of 3 fC, at 0.83 and 0.92 of the stock
   run's time in two batches. For the decks: ``.options klu chgtol=3e-15`` and ``tran 1n $&tstop 0
   8n uic``. Its margin is thin past the window (above). The 1 fC settings are the closer ones, but
   none of them is faster than the stock run. The whole-modulator decks take it through
   ``benches/modulator_solver.inc``, and the README's CI run shows every row with it.

   Slow mode (speed=0, 101 cycles), against a slow-mode stock run (27,978 points, 3,335 rejected;
   718 s in the first batch, 669 s alone, 514 s in batch D); no reference, so for information:

   ====================  ========  =======  =======  =======  ========  ======
   Run                   Parts at  dy1 mV   dy2 mV   Points   Rejected  Time s
   ====================  ========  =======  =======  =======  ========  ======
   KLU, 4 ns, 10 fC      87        0.490    1.517    15,106   3,357     526
   KLU, 8 ns, 10 fC      none      0.483    1.802    13,410   3,502     481
   KLU, 8 ns, 1 fC       56        0.478    4.928    22,669   7,798     570
   KLU, 8 ns, 3 fC       56        0.578    4.186    18,537   6,347     387
   KLU, 16 ns, 3 fC      1         197      180      17,798   6,298     445
   ====================  ========  =======  =======  =======  ========  ======

   The distances run over cycles 20 to the cycle before each run parts from cycle 20 on. KLU at 16 ns
   and 3 fC, twice the fast mode's limit, took 0.87 of the slow stock run's time in batch D, but it
   powers up with D high like the fast 16 ns run. Its decisions differ in cycles 1 to 3, agree from
   cycle 4 to 45, and y1 lies up to 197 mV from the stock run's, so it cannot be compared. KLU at 8 ns
   and 3 fC powers up as the stock run does, and took 387 s in a batch of its own. The 1 and 3 fC
   runs lie 4 to 5 mV from the slow stock run in y2. That is the size of the fast stock run's own
   miss (3.3 mV), so it measures the stock run more than the candidates.

The truncation factor: no larger trtol is admitted
   What was run: five more settings of ``make solver-trial`` (the deck and Makefile now take trtol,
   ngspice's overestimate factor of the truncation error, default 7) in one batch of eight on the
   8 cores, with KLU at 8 ns and 3 fC repeated beside them, against the same reference and stock
   runs (``build/solver_trial``). A screening first ran the CI run's tt fast-mode bitstream deck, cut
   to 30 cycles, with ngspice directly, seven settings at once: trtol 14, 20 and 40 took 0.64, 0.62
   and 0.49 of the adopted setting's time, reltol 2e-3 0.74, and gear integration (1.46), xmu 0.4
   (1.05) and abstol 1e-10 with vntol 1e-5 (1.02) nothing. 76 % of that run's analysis time is the
   devices' load, 13 % the matrix factorisation; 26 % of its time points are rejected.

   ==================  ========  =======  =======  =======  ========  ======  ========
   Run                 Parts at  dy1 mV   dy2 mV   Points   Rejected  Time s  Admitted
   ==================  ========  =======  =======  =======  ========  ======  ========
   8 ns, 3 fC, 7       none      0.279    1.484    17,482   6,283     301     yes
   8 ns, 3 fC, 14      10        549      470      11,671   2,958     245     no
   8 ns, 3 fC, 20      8         531      549      9,423    1,879     215     no
   8 ns, 3 fC, 28      10        520      427      8,145    1,636     187     no
   8 ns, 3 fC, 40      1         323      275      6,992    1,025     168     no
   4 ns, 3 fC, 20      47        3.677    4.115    10,101   1,863     208     no
   ==================  ========  =======  =======  =======  ========  ======  ========

   Cause: with the larger factor the supply ramp and the first cycles take longer steps, the bias and
   both common-mode loops come up on another path, and the decisions part from the reference within
   the first ten cycles; over the window the runs lie hundreds of mV away. At 4 ns the start-up holds,
   but y1 then lies 3.7 mV from the reference at the strobes, five times the bound of 0.693 mV. The
   slow mode at trtol 20 and 40 parted from the slow stock run at cycles 10 and 1. The adopted
   setting stays (KLU, 3 fC, 8 ns, trtol 7).

Model
-----

The first integrator lost part of its state at each chopper swap
   Symptom: the first transistor replay at tt disagreed with the model by 8.2 % of VREF rms, with a
   slow drift of up to 146 mV. A fit of the transistor run's steps showed integration phases exactly
   as the model has them (0.2499 x - 0.2500 v, and the finite-gain loss of 1.1e-4 y1), and the
   whole error in the sampling phases: the charge state y1 - (sp - sn) lost 0.41 % of itself and
   0.87 mV times the decision just integrated. First step: the model carried the loss as its own
   equation, y1 <- (1 - lam) y1 - mu v[n-1] + c in each sampling phase, and the replay agreed within
   1.1 %. Cause, measured later on the chop_loss deck with CH, CHB, the summing nodes, OTA1's inputs and
   outputs saved around the swaps (extracted, tt, fast mode): Cs2 joins y1 at P1's rise and OTA1 cannot
   follow at once, so sp and sn differed by 40 to 80 mV and GN and GP by up to 70 mV just as CH and CHB
   crossed, 0.9 ns after P1's rise. The input chopper then carried the charge on OTA1's input gates and
   their wiring to the other side (about 0.1 pF times 70 mV, the size of the loss), with all four of
   its switches briefly on. Almost the whole loss fell within that crossing; nothing was lost before
   P1's rise. With the input chopper still, sp and sn touch only capacitors and lose nothing, whatever
   the output chopper does. Fix: the input chopper has its own clocks, CHI and CHIB, from a new leaf,
   ``chop_retime``: a static master-slave flip-flop clocked by P2A that takes the divider's state and
   changes state at P2A's fall, the quiet end of the integration, while sp = sn, 2.0 to 3.7 ns before
   the output chopper follows at P1's rise (``clock_gen`` bench, schematic, four corners). The loss
   fell from +0.37 % to -0.008 to -0.079 % at the four corners (chop_loss deck, extracted, fast mode)
   and the decision-dependent step from 0.89 to 0.02 mV. One attempt.

The sampling-phase loss read inside the switching transient at the end of P1
   Symptom: after the chopper mend, the fitted loss read -0.032 % at tt and -0.068 % at ff_cold on the
   replay's stimulus, while the same runs read 2 ns before P2A's rise gave -0.008 %. Cause: the fit read
   the charge state 0.5 ns before P2A rises, inside the transient that P1's fall starts 1.05 to 1.8 ns
   earlier, where y1 and the summing nodes move for a moment without any change of charge. Fix: the fit
   reads the state just before P1A falls, at the end of the sampling phase, and the replay saves P1A
   for it; a test plants a 5 mV kick after P1A's fall that the fit must not see.

A sampling-phase loss measured with the bench's decision
   Symptom: with lam and mu fitted from a deck whose decision came from the bench (through 1 kohm,
   3 ns into P1, in a fixed pattern), the replay still disagreed by 3.0 %; that deck gave lam = 2.5e-3
   against 4.1e-3 in the running loop, and its fit left 0.2 mV of residue. Cause: the loss also depends
   on when and how D changes within P1, which the bench's source does not copy. Fix: the chop_loss
   deck runs the whole modulator with its own input (-6 dBFS at fs/64) and the comparator's own
   decisions; lam = 3.8e-3 and mu = 0.90 mV (tt, fast mode, 0.05 mV of residue), and the replay
   agrees within 1.06 %. Later the fit moved into the replay's own run, which is a running loop with
   the comparator's decisions too, so the model needs no second whole-modulator run and the chop_loss
   deck is gone.

Replay missing its last cycle
   Symptom: the model stopped with "P2A does not fall after cycle 297". Cause: P2A falls a few ns after
   the clock edge that ends the cycle, and the run stopped on that edge. Fix: the run goes on 10 ns.

Clip levels at the target
   Symptom: the OTA deck's clip levels read exactly 1.599 V. Cause: the output reached the 1.6 V
   differential that the servo asked for; the clamped input servo never overdrove the input. Fix: the
   targets are +-3.4 V, beyond the rails, and the deck reads what the output reaches (about +-1.8 V
   differential at tt).

Dynamic range with its sign turned
   Symptom: dr_22k_db read -91 dB. Cause: the level at which the SNDR line crosses 0 dB was printed, not
   full scale less that level. Fix: the range is intercept / slope of the fitted line.

Spectrum tone inside DC's lobe
   Symptom: the SNDR code refused the first spectrum deck's tone on bin 7 of 8192. Cause: the tone and
   DC each take their Kaiser main lobe, six bins either side, so a tone under bin 13 shares bins with
   DC. Fix: the tone is on bin 13 (17.92 kHz in fast mode); its 3rd harmonic then lies beyond the band.

A planted fault that only stopped the model
   Symptom: with the first integrator's D and DB swapped, signoff's faults check did not count the
   fault as caught: the model bench stopped with an error (first at a check on the sampling-phase
   loss's fit, then in the SNDR code, which found no tone in the model's record), so model_agreement
   had no value rather than a failing one. Cause: signoff counts a fault only where a row goes from
   pass to fail. Fix: the fit's residue is printed, not a stop, and the bench prints the replay's
   figures before the SNDR runs; a record that the SNDR code refuses leaves only the SNDR and
   dynamic range figures out. With the fault, int1_rms_pct reads 306 % at tt.

Recorded bitstream with bits from the wrong clock edge
   Symptom: ``make spectrum`` gave 37.6 dB SNDR on transistors against the model's 83.8 dB, with a flat
   floor near -50 dBFS a bin: the loop is sound (its decisions, read as the sign of y2 at each strobe,
   give 84.3 dB), but the kit's rising-edge flip-flop that took DOUT changed state at the falling edge
   of CLK 17 times in 8,192 cycles. The 80-cycle capture deck (``make dout-capture``, tt, fast mode,
   first integrator extracted) shows it in cycles 34 and 74 (counted from 1). Cause: the solver's
   steps, not the cell. Across those two falls ngspice stepped 0.3, 0.67 and 1.0 ns, so both of the
   cell's internal clock inverters switched inside one step, and in the next the master took DOUT's new
   value while the slave was still open. In the cell as it really behaves, the slave's clock falls 230
   to 270 ps after CLK's 50 % point and the master changes 58 to 99 ps after that. The step control
   missed it because the cell's nodes hold a few fC, under ngspice's default charge floor of 10 fC
   (``chgtol``), so nothing in the cell shortens the step. With ``chgtol=1e-16`` (15,409 to 30,717
   time points) or a 20 ps step limit (409,740 points, 1,655 s) the same 80 cycles show no change at
   the fall. Fix: DOUT is taken at CLK's falling edge, where it has been stable for about 40 ns (the
   architecture, "Timing of the outputs"), by the kit's falling-edge flip-flop
   ``sky130_fd_sc_hd__dfrtn_1`` with its reset tied off; the 80-cycle deck then shows no change after
   CLK's rise and no captured bit that differs from the decision.

A kit latch flipped by itself inside one long step
   Symptom: with the falling-edge flip-flop, the ff_cold slow-mode bitstream run, before the chopper
   mend, lost one bit (cycle 53, ``dout_errors`` 1). Cause: 0.35 ns after CLK's rise in cycle 54,
   within one step of 284 ps, the flip-flop's slave latch went from 1.89 V to 0.11 V while its D,
   DOUT and master stayed at 1.89 V; nothing in the circuit drives it there, and with
   ``chgtol=1e-16`` the slave moves by at most 62 mV at a rising edge over the same 55 cycles. The same
   solver limit as above. Not mended: a charge floor of 1e-16 in every whole-modulator deck cost 1.9
   times the run time at tt in the fast mode (757 s against 392 s) and, as a change of the numerics,
   would part every bitstream from today's (see the next note). After the chopper mend the CI run of
   47af151 counted 1 and 2 wrong bits at tt (slow, fast mode) and 3 and 2 at ff_cold, none at ss_cold
   and ss_hot; at tt in the fast mode the load's output went to the new bit at the capture edge and
   back 0.55 ns later, and in the run's last cycle it did not follow DOUT at all. Attempts, each
   recorded: (1) the falling-edge capture itself (0 at tt in the fast mode before the mend);
   (2) ``chgtol=1e-16`` (removes the events, at 1.9 times the run time); (3) CLK written as a repeated
   piecewise-linear wave with a breakpoint every 0.1 ns over each edge and the 1 ns after it, which
   holds the step there to 0.1 ns: 0 wrong bits at tt and ff_cold in the fast mode, with 103,005 time
   points against 54,742, but in the slow mode ngspice's repeat of the wave put a one-point glitch to
   1.05 V into CLK once per run, which the bench's edge check refused. Left open in
   ``signoff/pending`` with the best figure; a bench clock whose fine steps come without a repeated
   PWL (for example a pulse source per edge) is the next attempt.

Whole-modulator runs: no solver change met the stated tolerances
   The baseline, the bitstream deck at tt in the fast mode (first integrator extracted, Sparse 1.3,
   ``tran 1n``), took 407 s for 64,764 time points (54,465 accepted, 10,299 rejected, 268,930
   iterations); loading the matrix took 66 % of it, factoring 20 % and solving 8 %, and 22.8 us of the
   27 us run ran at the 1 ns step limit. Trials against it, with the tolerances of the same bits over
   cycles 45 to 300 and y1 within 0.2 mV at each strobe: KLU (371 s) parted the bits from cycle 204
   and moved y1 by 0.28 mV before; KLU with a 4 ns step limit (267 s; 918 to 551 s at ff_cold in the
   slow mode) parted from cycle 204 and moved y1 by 0.96 mV; KLU with bypass (278 s) parted from cycle
   95. A tighter reltol of 1e-4 (1,145 s) parted from cycle 93 and was already 1.4 mV from the baseline
   by cycle 82. Cause: the loop amplifies any difference in the numerics (y2 drifts apart by 0.07 to
   0.5 mV a cycle until a decision flips), and the stock run is itself no closer than about 1 mV to a
   more accurate one, so bit-for-bit agreement measures identical arithmetic, not accuracy. Not
   adopted: every change; the whole-modulator decks keep Sparse 1.3 and ``tran 1n``. A statistical
   criterion (the mean, the model's agreement) would be needed to admit one. The bitstream mean was
   0.29688 in every one of these runs. The admission test against a reference with tight numerics (the solver
   trial, below) replaced this bit-for-bit comparison.

The settling bench's 50 ps step from start to end
   Symptom: the bench took 451 s a run at tt (68,460 time points a transient), almost all of it in the
   22-cycle warm-up at a 50 ps step. Fix: ``set nostepsizelimit`` with a start time bounds the step by a
   fiftieth of the output span, and ``stop when time > T`` with ``resume`` switches the bound during
   the run, because the solver reads it again at each resume; the bench takes 50 ps steps only from
   20 ns before cycle 23 to 50 ns into the measured integration phase and from 240 ns into it to the
   end, and KLU (whose figures were identical to every printed digit). Against the 50 ps run at tt in
   the fast mode: error from y1 near 0 V 0.0059871 % against 0.0059070 %, from -0.5 V 0.0002106 %
   against 0.0002108 %, the drift and the non-overlap the same, the summing nodes' extremes within
   0.19 mV and y1 at the start within 0.13 mV; 84 s a run. The run first failed its own end check,
   ending 1.8 ps short of its end time; the check now allows 1 ns.

A slow-mode step of 16 ns that let the comparator decide early
   Symptom: the slow-mode decks first took twice the fast mode's limit, 16 ns, as the architecture
   allows for half the clock and half the OTA currents. In the clean-clone CI run of 5a3354b every
   row was met with it, but the tt slow-mode bitstream run printed DOUT's latest change 176.8 ns after
   CLK's rise: in cycle 171 a 16 ns step ended 0.03 ns before CLK's rise, and in the next step of
   0.25 ns, with CLK at 0.44 V and P1 still low, D and DOUT fell to the new decision, a nanosecond or
   more before the comparator is strobed. The trial's 16 ns runs had also powered up with the
   comparator in its other state. Cause: the step control, as with the kit flip-flop, does not watch
   the comparator's latch nodes over a long step, so the latch may settle inside the step. Fix: 8 ns
   in both modes, which keeps the stock run's power-up; the fast-mode runs at 8 ns showed DOUT's
   changes 2.9 to 6.1 ns after CLK's rise at every corner, and the four slow-mode runs at 8 ns
   (``signoff sim`` on 96ba872) 2.9 to 6.7 ns, with every bitstream row met. One attempt.
