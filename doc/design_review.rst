Design review
=============

The plan was reviewed before any circuit existed, by reviewers who had only the specification and the
plan. Findings DR-1 to DR-8 came from that first round. A second reading of the plan and the
specification gave cases R2-1 to R2-3, a review of the first circuit gave R3-1 to R3-6, a review
of the signed-off modulator gave R4-1 to R4-5, a review of the plan of the 2-1 cascade gave CR-1 to
CR-4, and a review of the verification plan, the canceller's logic and CI time gave R5-1 to R5-5.
Each finding is listed with the bench and figure that show it handled, and its state. Figures name
the run that made them in the README's results table.

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 30 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Shown by, state
   * - DR-1
     - The CMFB took current from the nMOS diode loads, which moves pull-up and pull-down alike, so the
       output common mode had no loop gain and would sit at a rail.
     - serious
     - A quarter of each output nMOS is a separate slice under the same cascode, its gate on VCMC. The
       refresh level VBCM comes from a replica of one diode finger in ``bias`` that follows SPEED.
     - ``ota1_loop`` and ``ota2_loop`` print ``cm_pm_deg`` with the output common mode they measured
       around; the ``bitstream`` runs start from a supply ramp. Handled.
   * - DR-2
     - The push-pull OTA's transconductance is 2 n gm1, twice the plan's, so every crossing was twice
       as high.
     - serious
     - Crossings budgeted with the push-pull Gm. With the measured gm1 (0.5 to 0.8 mS rather than
       1.2 mS) every crossing stays under 130 MHz at ff_cold without the planned 2 pF loads, so OTA1
       has none and OTA2 has 1 pF a side.
     - ``ota1_loop`` and ``ota2_loop`` print each crossing frequency beside its phase margin, at
       ff_cold in fast mode too. Handled.
   * - DR-3
     - Flicker noise of the mirrors caps SNR at about 79 dB without chopping.
     - serious
     - OTA1 is chopped at fs/2 with input and output choppers; CH, CHB come from a transistor
       divide-by-two in ``clock_gen`` that toggles at each rise of P1.
     - ``ota1_loop`` prints the unchopped input-referred noise density at 1 kHz and 1 MHz from .noise
       (an estimate); the ``bitstream`` runs use the divider. The model turns OTA1's white and
       flicker noise (from its own .noise run, an estimate) into SNDR with the chopping sign, and
       prints beside sndr_22k what it would be without chopping (``sndr_22k_unchopped_db``): at most
       1.6 dB lower at any corner: the flicker noise of OTA1 as built (about 220 nV/rtHz at 1 kHz in
       the slow mode at tt, an estimate) is far under the plan's 79 dB case. Handled.
   * - DR-4
     - Output swing was budgeted at ss_cold, but Vdsat grows with temperature, so ss_hot sets it.
     - serious
     - Stacked output devices sized for Vdsat under 0.15 V at ss_hot in fast mode; cascode biases leave
       about 0.1 V over Vdsat.
     - ``ota1_loop`` and ``ota2_loop`` print the loop gain at 0 and at +-0.4 V differential output;
       ``bitstream`` at ss_hot in both modes. Handled.
   * - DR-5
     - With the clocks held, the OTA inputs and VCMC have no DC path, so the loop benches have no true
       operating point.
     - serious
     - Each such node gets 1 Gohm from a DC servo in the bench, behind 1 F so that it is gone at AC.
     - The loop benches print the input and output common mode and stop with an error when either is
       more than 50 mV from VCMI or VCM. Handled.
   * - DR-6
     - The reference decode could overlap the input switch.
     - minor
     - ``reference_switches`` gives P1 and P2 the same NAND and inverter stage as the data-gated
       enables, and the integrators drive their bottom-plate switches from those outputs.
     - ``settling`` prints ``nonoverlap_min_ns`` at the switch gates. Handled.
   * - DR-7
     - Switch on-resistance was checked at ss_cold only.
     - minor
     - Input switch 8/16 um with a low-Vt pMOS, held to its Ron budget at ss_hot and ss_cold.
     - ``settling`` prints ``sampling_error_mv`` at the end of P1. Handled.
   * - DR-8
     - The whole-modulator runs could take CI past 30 minutes.
     - minor
     - Each run saves only the nodes it measures; the bench times are recorded in the README.
     - CI log. With the first integrator extracted, the whole of CI took 30 minutes on 8 cores, but
       the slow-mode bitstream run at ff_cold took 1040 s with every core busy, over the plan's 10
       minutes a run; the model's 297-cycle replay at ff_cold took 855 s with two other runs on the
       machine. Open, both listed in ``signoff/pending``.
   * - R2-1
     - The CMFB on the diode loads cannot move the output common mode (as DR-1).
     - serious
     - As DR-1.
     - As DR-1. Already handled.
   * - R2-2
     - No bench or model term covers output swing, so an OTA that clips at -3 dBFS would pass every
       row.
     - serious
     - The loop benches measure the loop gain at 0 and +-0.4 V differential output at every corner.
       The model must take that gain curve and the clipping limits, so that the SNDR rows respond.
     - The model takes the loop gains at 0 and +-0.4 V (its own OTA decks, both phases) as a
       quadratic of 1/T in the output, and clips at the output that the OTA reaches with its inputs
       overdriven; the sndr rows therefore respond to both. Handled.
   * - R2-3
     - The settling bench had no true final value: with the real clock, integration ends near 38 ns
       and a reading against the end of the phase passes slow settling.
     - serious
     - ``settling`` stops the clock after the measured cycle's high phase, so P2 goes on for 300 ns;
       the final value is read there and the 38 ns reading from the same waveform. It also prints the
       drift between 250 and 290 ns, which must be nil.
     - ``settling``: ``error_pct``, ``final_drift_pct``. Fixed.
   * - R3-1
     - The comparator had no input isolation: the specification asks for it, and the reference paper
       (A High-Performance, Low-Power Sigma-Delta Modulator for Digital Audio Applications, section on
       the comparator) puts two switch transistors between the input pair and the latch against kickback.
     - serious
     - Two nMOS switches (W 1 L 0.15, gate CLK) between the input pair's drains and the latch's
       sources, each latch side with its own reset pMOS; the pair's drains keep their reset to VDD.
       ``comparator`` drives the inputs through 2.2 kohm and 1.4 pF (OTA2's output in P1, measured
       with the clocks held) and prints the kick against an unloaded copy of that source. The switches
       cut the differential kick at +-1 mV by about 10 % only (1.15 to 1.02 mV at tt, schematic); the
       full-scale and common-mode kicks are unchanged, because most of the kick is the input pair's own
       channel charge as its tail falls at the strobe. A variant that cut the kick 17-fold left the
       pair without drive at the strobe and had 26 mV of offset sigma on 4 samples, so it was dropped.
     - ``comparator``: ``kickback_mv``, ``kickback_fs_mv``, ``kick_single_mv``,
       ``kick_end_p1_uv``; ``comparator_decision``, ``comparator_wrong_decisions`` and the offset
       sigma still met. Isolation built; a larger cut of the kick (a preamplifier or neutralisation)
       is not built.
   * - R3-2
     - The integration kick: the largest step first kicks y1 against the step and drives the summing
       nodes to -0.15 V and +0.96 V; the bench took the step only from y1 near 0 V, not from -0.5 V,
       the worst start. The reset switches' leak while the nodes sit below ground was unchecked at the
       fast and hot crossing.
     - serious
     - ``settling`` runs the largest step from y1 near 0 V and near -0.5 V, each start set by the
       decision sequence and checked in the run, and ``int1_settling`` takes the worse error. It prints
       the summing nodes' lowest and highest voltage. At the fast and hot crossing the low-Vt reset
       nMOS leaked up to 128 ppm of Cs1 x 1 V on one side and 91 ppm between the sides; the reset
       switches take a standard-Vt nMOS, which cut that to 18 and 3 ppm (``settling_leak``, schematic).
     - ``settling``: ``error_pct``, ``summing_min_v``, ``summing_max_v``; ``settling_leak`` in
       the corner crossings. Fixed.
   * - R3-3
     - OTA1's in-band noise, chopped, is above the plan's budget of 160 pV^2 thermal plus under
       100 pV^2 of chopped flicker, because its mirrors' flicker noise reaches past fs/2.
     - serious
     - ``ota1_loop`` prints ``inband_noise_pv2_estimate`` (an estimate from .noise: the output noise
       referred to the input by the closed-loop gain at 1 kHz, summed at the odd multiples of fs/2 over
       2 fB) at every corner in both modes. It was 282 and 314 pV^2 at tt (slow, fast). Sizes chosen
       with it in view: mirrors long enough to move their flicker below fs/2 would put their poles under
       the crossings (the plan's own finding), so the mirrors stay; the input pair's bulk went to VDD
       and the mirror loads to low Vt (both for the corner crossings), which raised the pair's gm, and
       the estimate fell under the plan's 260 pV^2 (the README gives it at every corner).
     - ``ota1_loop``: ``inband_noise_pv2_estimate``. Fixed; the model takes OTA1's white and flicker
       noise from its own .noise run of the same loop, an estimate likewise.
   * - R3-4
     - The settling bench's warm-up did not do what its comment said: y1 started the step near 0 V,
       not low.
     - minor
     - The sequence now sets the start on purpose (cycles 22 and 23), the comment says what it does,
       and the run stops with no figure if y1 is more than 0.1 V from the intended start.
     - ``settling``: ``start_0_v``, ``start_m05_v`` in its log. Fixed.
   * - R3-5
     - The four reference switches shared one size, so the VREFN gates carried a 64 um pMOS that they
       do not need.
     - minor
     - Each reference switch is one device sized for the level it passes, as in the reference paper:
       a pfet_01v8_lvt of W = WP to VREFP and an nfet_01v8_lvt of W = WN to VREFN.
     - ``switches``: ``ref_settle_ns`` (row ``reference_settling``). Fixed.
   * - R3-6
     - The block benches drove the phases with 1 ns edges; the real phases have about 0.3 ns.
     - minor
     - ``clock_gen`` prints the 10-90 % edges of its loaded outputs: 0.50 to 0.66 ns at tt, 0.96 ns at
       most at ss_cold, and 1.02 ns for CH at tt, slower than the 0.3 ns the review assumed. The
       comparator, offset and switch benches use the tt edges as linear ramps (0.81 ns rising,
       0.63 ns falling, 1.27 ns for CH); clock_gen's own CLK keeps an external 1 ns edge.
     - ``clock_gen``: ``edge_p_max_ns``, ``edge_ch_max_ns``; the block rows still met. Fixed.
   * - R4-1
     - DOUT as a user captures it was not trustworthy: in the 8,192-cycle transistor spectrum the kit's
       rising-edge flip-flop on DOUT changed state at CLK's falling edge 17 times, so the recorded
       stream read 37.6 dB against 84.3 dB from the same run's decisions.
     - serious
     - The cause is the solver's step, not the cell (design notes): the cell's internal nodes hold
       less charge than ngspice's step control watches. DOUT is now taken at CLK's falling edge, half a
       cycle from either change, as the architecture's "Timing of the outputs" says, by the kit's
       falling-edge flip-flop. Every bitstream run prints ``dout_errors`` (captured bit against the
       decision D in P2 of the same cycle, every cycle of the run) and DOUT's earliest and latest change
       after CLK's rise with the capture margins; ``make dout-capture`` reruns the 80 cycles that showed
       two early captures.
     - ``bitstream``: row ``dout_errors``, ``dout_change_earliest_ns``, ``dout_change_latest_ns``,
       ``capture_setup_ns``, ``capture_hold_ns``; ``make dout-capture``: no change after CLK's rise,
       no wrong bit. ``dout_errors`` now judges DOUT itself within 2 ns of CLK's fall, and the load's Q
       is printed as ``load_q_errors`` (design notes): 0 in every bitstream run of the CI run of
       5a3354b. Handled. The 8,192-cycle spectrum is rerun in the cascade mode once the canceller
       exists (``signoff/pending``).
   * - R4-2
     - The first integrator lost about 0.4 % of its state and 0.6 to 0.9 mV that follows the last
       decision at each chopper swap; the 2-1 cascade needs the loss near 0.1 %.
     - serious
     - Measured: the input chopper changed state 0.9 ns after P1's rise, while Cs2's kick held the
       summing nodes 40 to 80 mV apart, and carried the charge of OTA1's input gates across. The input
       chopper now has its own clocks from ``chop_retime``, retimed to P2A's fall, so it swaps while the
       summing nodes are equal, 2.0 to 3.7 ns before the output chopper (design notes). The model fits
       the loss from its replay's sampling phases.
     - ``replay``: row ``chop_swap_loss`` (fitted loss within +-0.1 % at every corner),
       ``chop_loss_pct``; ``model``: the same fit on its 40-cycle run; ``clock_gen``: ``chi_lead_ns``, ``chi_done_before_p1_ns``. Fixed.
   * - R4-3
     - ``.ci/run`` took 65 minutes and 324 CPU minutes, with no room for the cascade's runs; the
       model ran a second whole-modulator run (``chop_loss``), its planted fault reran the model at four
       corners, and the settling bench ran at a 50 ps step from start to end.
     - serious
     - The chopper-swap fit comes from the replay's run, so the model has one whole-modulator run;
       the settling bench takes 50 ps steps only where it reads, with KLU; the comparator offset ramp
       takes 0.5 mV a cycle; ``int1_decision_swapped`` is aimed at the single tt run of
       ``bitstream_mean_typical``. Solver changes for the whole-modulator runs were measured and none
       met the bit-for-bit tolerances first stated (design notes). Once the lock named
       ``replay.int1_rms_pct``, the model split into a short ``model`` bench and a ``replay`` bench, so
       the planted fault on the SNDR rows reruns only ``model``; R5-3's admission test then admitted a
       solver setting.
     - The CI run's times in the README; ``ci_time``, ``bitstream_run_time`` and ``replay_run_time``
       in ``signoff/pending`` with their figures. Open.
   * - R4-4
     - ``int1_network`` leaves about a third of its area empty between the capacitor array and the
       switch row.
     - minor
     - Compacting waits for the next drawn cells.
     - ``signoff/integrator1.toml``: ``int1_network.area_um2``; ``int1_network_area`` in
       ``signoff/pending``. Listed.
   * - R4-5
     - The comparator's isolation switches cut the kick on y2 by only about 10 %.
     - minor
     - Left as it is; a preamplifier or neutralisation would cut more.
     - ``comparator``: ``kickback_mv``; ``comparator_kickback`` in ``signoff/pending``. Listed.
   * - CR-1
     - A model stage 2 that makes its own decisions parts from a correct transistor stage 2 where y3 sits
       within millivolts of zero, and no row judged Y on transistors.
     - serious
     - The model's stage 2 is driven by the transistor y2, D1 and D2 in the fast-mode replay, within 2 %
       of VREF rms, its decision compared with D2 only where abs(y3) is over 10 mV; later the
       canceller's words in d_cosim.
     - ``replay``: ``int3_agreement`` and ``int3_decision_mismatches`` at every corner (model against
       the transistor replay with CASCADE high; README). The canceller's words in d_cosim
       (``y_mismatches``) wait for the canceller (``canceller_dnc``). Built for the replay.
   * - CR-2
     - Stage 2 adds about 43 % to each time point of a whole-modulator run, past signoff's 30 minutes
       for the longest runs.
     - serious
     - Slow-mode runs with CASCADE low, fast-mode runs with CASCADE high, no ninth run, the run time
       cut first, ff_cold timed with stage 2 before it enters CI, no run over 20 minutes in CI.
     - The bitstream runs make the slow mode with CASCADE low and the fast mode with CASCADE high,
       eight runs as before; ``dout_errors`` counts DOUT2 in the fast mode and ``dout2_held`` holds it
       at 0 in the slow mode. The runs are timed (R5-1) and each is over 20 minutes on this machine
       (``bitstream_run_time``, ``replay_run_time``). Built; the time is not met.
   * - CR-3
     - The cascade's noise estimate assumed a stage 1 that had not been built.
     - minor
     - The estimate quotes the loop as built.
     - ``model``: ``sndr_cascade_22k``, ``sndr_cascade_44k`` and ``dr_cascade_22k`` at every corner
       (model, stage 2's parameters from OTA3's deck and integrator3's coefficient deck). Built.
   * - CR-4
     - A gain error on stage 2's y2 path costs far more than one on its D1 path.
     - minor
     - Cs3 and Ci3 are one and four units of int2's 0.5 pF MIM; Cr3a is one small MIM of its own.
     - ``int3_caps`` drawn in a 3 by 4 common-centroid array with a ring of dummy units
       (``layout/int3_caps.tcl``; ``signoff/stage2.toml``: DRC, LVS, row ``int3_y2_path_ratio``,
       Cs3/Cr3b within 0.046 to 0.058 % of 1 at the corners, extracted); every bench simulates its
       extraction, and the model reads the capacitors from it and prints ``int3_y2_path_error_pct``
       from integrator3's coefficient deck. Handled.
   * - R5-1
     - Stage 2's devices stay in the netlist of the slow-mode runs with CASCADE low and cost time
       although they are off, so the slow-mode ff_cold bitstream run would pass 20 minutes.
     - serious
     - Time the ff_cold bitstream run in both modes and the ff_cold replay with stage 2 before it enters
       the CI runs, each against 20 minutes, after an admitted solver setting.
     - OTA1's extraction with each transistor's fingers as one device took a whole-modulator run to
       0.57 of its time, admitted by the solver trial's test (design notes). With stage 2 the three
       ff_cold runs took 1,788, 2,096 and 2,348 s, three at once on the 8 cores (README, "Bench
       times"); stage 2 is in the CI runs, each over 20 minutes and 27 (``bitstream_run_time``,
       ``replay_run_time``). Built; the time is not met.
   * - R5-2
     - CI's CPU time would pass what a 2-core machine finishes in 120 minutes once stage 2 is in.
     - serious
     - The replay is its own bench, so the planted fault on ``sndr_22k`` reruns only ``model`` (block
       decks and a 40-cycle run); the comparator offset ramps span +-10 mV; the whole-modulator decks
       take the admitted solver setting (R5-3).
     - The README's CI time and CPU minutes of a clean-clone run; ``ci_time`` in ``signoff/pending``.
       Built; the time is not met on this machine (README).
   * - R5-3
     - The admission test first written for a solver setting rejected every setting and favoured the
       coarsest.
     - serious
     - A fixed window from cycle 20 to the last cycle before the stock run parts from a reference with
       tight numerics; the candidate keeps the reference's decisions and stays within 1.5 times the
       stock run's distance or 0.5 mV, and never over 2 mV. ``make solver-trial`` runs it with
       ``benches/solver_trial.sp`` and ``scripts/solver_trial.py``.
     - The design notes' tables; KLU with a 3 fC charge floor and an 8 ns step limit in both modes
       adopted; a larger truncation factor (trtol 14 to 40) not admitted. Built.
   * - R5-4
     - The exact check of the canceller's words ran past the end of the recorded replay.
     - serious
     - ``y_mismatches`` is counted in the fast-mode bitstream runs over Y[45] to Y[300].
     - The canceller is not built (``cascade_mode``). Open.
   * - R5-5
     - The canceller's output becomes valid later after reset than the plan said.
     - minor
     - Y is held at 0 until its first valid word, at the sixth fall after release.
     - The canceller is not built (``cascade_mode``). Open.
