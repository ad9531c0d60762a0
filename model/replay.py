"""The `replay` command bench: the model's first integrator and stage 2 against a 297-cycle transistor run."""

import math
import sys
import time

import numpy as np

from model import blocks, loop, params
from model.bench import (capacitors, chopper_phase_errors, corner, first_integrator, is_chopped, run, run_samples,
                         say, say_loss, stage2_caps, stage2_capacitors, stage2_samples, third_integrator)

REPLAY_FIRST = 42        # first compared cycle; y1 at the end of cycle 41 is the replay's start
REPLAY_CYCLES = 256
# stage 2's decisions are compared where the transistor y3 that comparator 2 strobes exceeds this
Y3_DECIDED_V = 10e-3


def main():
    env = corner()
    # the replay's equation takes only OTA1 in the fast mode from the block decks
    ota1 = blocks.ota_deck("ota1", 1, env["folder"], env["header"], env["netlist"])

    started = time.monotonic()
    values, waves = blocks.replay_deck(env["folder"], env["header"], env["netlist"])
    replay_seconds = time.monotonic() - started
    rec, period_fast = run_samples(values, waves, env["vdd"], REPLAY_FIRST - 1)
    # the chopper-swap loss over the whole replay, which the model's first integrator then carries
    loss = params.hold_fit(values, waves, env["vdd"], blocks.crossings)
    chopped, toggles = is_chopped(rec["chop"])
    phase_errors, phases = chopper_phase_errors(waves, env["vdd"], values["t0_s"])

    c1, _ = capacitors(env, ota1)
    int1 = first_integrator(ota1, c1, float(np.min(rec["t_int"])), loss)

    # the first integrator driven by the transistor run's input and bitstream, from its y1 at cycle 41
    first = slice(1, None)
    e1 = rec["chop"][first] * ota1["offset_mv"] * 1e-3
    y1_model = loop.replay_first(rec["x"][first], rec["v"][first], rec["v"][0], rec["y1"][0],
                                 loop.integrator_vector(int1), e1)
    diff = y1_model - rec["y1"][first]
    if len(diff) != REPLAY_CYCLES:
        raise blocks.BlockError(f"replay: {len(diff)} compared cycles, not {REPLAY_CYCLES}")

    say("int1_rms_pct", 100 * math.sqrt(float(np.mean(diff ** 2))) / params.VREF)
    say("int1_max_diff_mv", 1e3 * float(np.max(np.abs(diff))))
    say("int1_mean_diff_mv", 1e3 * float(np.mean(diff)))
    say("replay_wall_s", replay_seconds)
    say("replay_y1_rms_v", math.sqrt(float(np.mean(rec["y1"][first] ** 2))))
    say("replay_chop_toggles", toggles)
    say("model_chopped", 1 if chopped else 0)
    say_loss(loss)
    say("chopper_phase_errors", phase_errors)
    say("chopper_phases_read", phases)
    sys.stdout.flush()
    stage2_replay(env, ota1, rec, values, waves)


def stage2_replay(env, ota1, rec, values, waves):
    """Stage 2 of the model driven by the transistor run (CASCADE high): the y2 that Cs3 held, the recorded
    D1 and D2, from the transistor y3 at cycle 41; its y3 against the transistor y3 over the compared
    cycles, and its own decision (comparator 2's offset included) against D2 where |y3| is decided."""
    args = (env["folder"], env["header"], env["netlist"])
    ota3 = blocks.ota_deck("ota3", 1, *args)
    coeff_values, coeff_waves = blocks.int3_coeffs_deck(*args)
    coeffs = params.stage2_fit(coeff_values, coeff_waves, env["vdd"], blocks.crossings)
    vos_cmp2 = blocks.comparator_deck(*args)["offset_mv"] * 1e-3
    i3 = third_integrator(ota3, ota3, stage2_caps(stage2_capacitors(env, ota1)), coeffs, float(np.min(rec["t_int"])))
    # OTA3's offset, referred to the output step as in the model's noise (loop.third_integrator_noise)
    switched = i3["cs_f"] + i3["cra_f"] + i3["crb_f"]
    s2 = stage2_samples(values, waves, env["vdd"], REPLAY_FIRST - 1)
    first = slice(1, None)
    e3 = np.full(REPLAY_CYCLES, switched / i3["ci_f"] * ota3["offset_mv"] * 1e-3)
    y3_model = loop.replay_third(s2["y2"][first], rec["v"][first], s2["v2"][first], s2["y3"][0],
                                 loop.integrator_vector(i3), i3["k_v1"], i3["k_v2"], e3)
    y3 = s2["y3"][first]
    diff = y3_model - y3
    if len(diff) != REPLAY_CYCLES:
        raise blocks.BlockError(f"replay: {len(diff)} compared cycles of stage 2, not {REPLAY_CYCLES}")
    # comparator 2 strobes in cycle k the y3 of cycle k - 1
    held_model = np.concatenate(([s2["y3"][0]], y3_model[:-1]))
    held = s2["y3"][:-1]
    decided = np.abs(held) > Y3_DECIDED_V
    own = np.where(held_model > vos_cmp2, 1.0, -1.0)
    mismatched = decided & (own != s2["v2"][first])
    say("int3_rms_pct", 100 * math.sqrt(float(np.mean(diff ** 2))) / params.VREF)
    say("int3_max_diff_mv", 1e3 * float(np.max(np.abs(diff))))
    say("int3_mean_diff_mv", 1e3 * float(np.mean(diff)))
    say("int3_decision_mismatches", int(mismatched.sum()))
    say("int3_decisions_compared", int(decided.sum()))
    say("replay_y3_rms_v", math.sqrt(float(np.mean(y3 ** 2))))
    say("replay_y3_peak_v", float(np.max(np.abs(y3))))
    say("replay_d2_mean", float(np.mean(s2["v2"][first])))
    say("replay_int3_k_y2", coeffs["k_y2"])
    if mismatched.any():
        cycles = np.arange(REPLAY_FIRST, REPLAY_FIRST + REPLAY_CYCLES)[mismatched]
        print("int3_decision_mismatches in cycles: " + " ".join(str(int(k)) for k in cycles))


if __name__ == "__main__":
    run(main, "replay")
