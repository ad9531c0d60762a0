"""The `replay` command bench: the model's first integrator against a 297-cycle transistor run."""

import math
import time

import numpy as np

from model import blocks, loop, params
from model.bench import (capacitors, chopper_phase_errors, corner, first_integrator, is_chopped, run, run_samples,
                         say, say_loss)

REPLAY_FIRST = 42        # first compared cycle; y1 at the end of cycle 41 is the replay's start
REPLAY_CYCLES = 256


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


if __name__ == "__main__":
    run(main, "replay")
