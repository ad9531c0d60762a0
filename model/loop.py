"""The modulator's loop, cycle by cycle, with each non-ideality written as its equation.

Units: differential volts. x, v and every integrator output are differences of the two sides; the
reference VREF = VREFP - VREFN is 1 V, so x = +-1 is full scale and v = +-1 is the fed-back reference.

Cycle n is P1 then P2 (architecture, Modulator architecture: both integrators integrate in P2):

    P1   the comparator strobes:       v[n] = +1 if y2[n-1] > vos_cmp else -1
         Cs1 samples the input x[n]; Cs2 samples y1[n-1]
    P2   y1[n] from y1[n-1], a1 (x[n] - v[n])            (first integrator)
         y2[n] from y2[n-1], a2 y1[n-1] - b2 v[n]        (second integrator)

Each integrator's charge balance on its summing node, with an OTA of finite gain, gives (section
"Finite gain" below) the fully settled output y*; settling in the phase then leaves an error, and the
output clips at the OTA's measured swing.

Sampling phase of the first integrator. The input chopper swaps at the end of each integration phase
and the output chopper at the next rise of P1; whatever of the first integrator's state is lost over
the swap, as a share of itself and a step that follows the decision it has just integrated, is held as:

    y1 <- (1 - lam) y1 - mu v[n-1] + c

(lam, mu and c fitted from the sampling phases of the model's transistor replay). The second integrator samples that y1.

Finite gain. With the OTA's summing node at -y / A (A the open-loop gain), conservation of charge on
the summing node (Ci to the output, Cp to ground, Cs switched from its sampled input to the node) gives

    y* (1 + 1 / T2(y*)) = y (1 + 1 / T1(y)) + (Cs / Ci) (u + e)

where T2 = A Ci / (Ci + Cs + Cp) is the loop gain in the integration phase, T1 = A Ci / (Ci + Cp) the
loop gain while the OTA holds (sampling phase), u the sampled input less the reference and e the OTA's
input-referred noise at the end of the phase. 1 / T2 is a quadratic in the output, fitted through the
loop gains at 0 and +-0.4 V (R2-2), so gain falls as the output swings; T1 / T2 is fixed by the two
phases' feedback factors. The implicit equation is solved by fixed-point iteration.

Settling. The output must move by d = y* - y. Linear settling has the time constant tau = 1 / (2 pi fc)
of the integration-phase loop crossing; a step whose first slope d / tau exceeds the slew rate SR first
slews for ts = |d| / SR - tau. The error left after the phase's time t is

    |d| e^(-t / tau)                   if |d| <= SR tau
    SR tau e^(-(t - ts) / tau)         if ts < t
    |d| - SR t                         otherwise (still slewing)

and is lost with the charge that stays on Cs when its top-plate switch opens.

Noise (each an input-referred sequence, one value a cycle): kT/C of the first integrator's sampling
capacitors, OTA1's sampled noise (white and flicker) multiplied by the chopping sign, the second
integrator's kT/C and OTA2's noise (not chopped). Offsets: OTA1's (chopped with its noise), OTA2's and
the comparator's.

Stage 2 of the 2-1 cascade (architecture, "2-1 cascade mode"), in the same cycle n:

    P1   comparator 2 strobes with comparator 1:  v2[n] = +1 if y3[n-1] > vos_cmp2 else -1
         Cs3 samples y2[n-1], the value that comparator 1 strobes
    P2   y3[n] from y3[n-1], a3 (x2[n] - v2[n]),  x2[n] = c (8 y2[n-1] - v1[n])   (third integrator)

With a3 = 1/4 and c = 1/8 that is y3 += 0.25 y2 - v1 / 32 - 0.25 v2. The circuit's three coefficients
are measured, not taken from the equation:

    y3 += k_y2 y2[n-1] - k_v1 v1[n] - k_v2 v2[n]

with OTA3's finite gain, settling, swing and noise acting on it as OTA2's act on the second integrator
(integrate() with a = k_y2). Stage 2's input in units of its own reference is x2 = (k_y2 y2 - k_v1 v1) / k_v2.

Canceller. With e1[n] = v1[n] - 8 y2[n-1], the first stage's quantization error in the units of an
unscaled loop, the loop above gives V1 = z^-2 X + (1 - z^-1)^2 E1, and stage 2, a first-order loop on
x2 = -c e1, gives V2 = -c z^-1 E1 + (1 - z^-1) E2. So

    Y[n] = v1[n-1] + 8 (v2[n] - 2 v2[n-1] + v2[n-2])   (CASCADE high)
    Y[n] = v1[n-1]                                      (CASCADE low)

is z^-3 X + 8 (1 - z^-1)^3 E2 with CASCADE high: E1 cancels, and Y is an odd integer from -33 to +33 in
units of VREF. A delay one cycle off in the canceller or in stage 2's sampling of y2 leaves
(1 - z^-1)^3 E1 in Y, shaped as often as E2's term and without its factor 8, so the SQNR hardly moves
(107.2 dB either way in the ideal loop at -3 dBFS); the identity above shows it exactly.
"""

import numpy as np
from numba import njit


@njit
def settled(y, u, a, g1, g0, gq1, gq2, iterations):
    """Fully settled output y* of one integration: y* (1 + 1/T2(y*)) = y (1 + 1/T1(y)) + a u.

    1/T2(y) = g0 + gq1 y + gq2 y^2 and 1/T1 = g1 (1/T2), g1 = T2/T1 at zero output.
    """
    inv_t1 = g1 * (g0 + gq1 * y + gq2 * y * y)
    rhs = y * (1.0 + inv_t1) + a * u
    ys = rhs / (1.0 + g0)
    for _ in range(iterations):
        ys = rhs / (1.0 + g0 + gq1 * ys + gq2 * ys * ys)
    return ys


@njit
def settling_error(d, tau, slew, t):
    """Error left after time t of a step d with time constant tau and slew rate slew (signed as d)."""
    size = abs(d)
    if size <= slew * tau:
        err = size * np.exp(-t / tau)
    else:
        ts = size / slew - tau
        if ts < t:
            err = slew * tau * np.exp(-(t - ts) / tau)
        else:
            err = size - slew * t
    return err if d >= 0 else -err


@njit
def integrate(y, u, a, g1, g0, gq1, gq2, tau, slew, t_int, y_lo, y_hi):
    """One integration phase: settled value, less the settling error, clipped at the swing."""
    ys = settled(y, u, a, g1, g0, gq1, gq2, 4)
    yn = ys - settling_error(ys - y, tau, slew, t_int)
    if yn > y_hi:
        yn = y_hi
    elif yn < y_lo:
        yn = y_lo
    return yn


@njit
def hold(y, v_prev, lam, mu, c):
    """The first integrator's state after the sampling phase's chopper swap."""
    return (1.0 - lam) * y - mu * v_prev + c


@njit
def run_loop(x, p1, p2, a2, b2, e1, e2, vos_cmp):
    """The whole modulator for the input sequence x; returns the bitstream v and y1, y2 each cycle.

    p1, p2: (a, g1, g0, gq1, gq2, tau, slew, t_int, y_lo, y_hi, lam, mu, c) of each integrator; the
    last three act in the sampling phase (the second integrator's are zero).
    e1: the first integrator's input-referred noise and offset each cycle (kT/C and chopped OTA1).
    e2: the second integrator's noise each cycle, referred to its output step (kT/C and OTA2).
    """
    n = x.shape[0]
    v = np.empty(n)
    y1 = np.empty(n)
    y2 = np.empty(n)
    y1_prev = 0.0
    y2_prev = 0.0
    v_prev = 1.0
    for k in range(n):
        vk = 1.0 if y2_prev > vos_cmp else -1.0
        y1_prev = hold(y1_prev, v_prev, p1[10], p1[11], p1[12])
        u1 = x[k] - vk + e1[k]
        y1k = integrate(y1_prev, u1, p1[0], p1[1], p1[2], p1[3], p1[4], p1[5], p1[6], p1[7], p1[8], p1[9])
        # the second integrator's input step is a2 y1[n-1] - b2 v; written as a2 u2 with u2 below
        u2 = y1_prev - (b2 / a2) * vk + e2[k] / a2
        y2k = integrate(y2_prev, u2, a2, p2[1], p2[2], p2[3], p2[4], p2[5], p2[6], p2[7], p2[8], p2[9])
        v[k] = vk
        y1[k] = y1k
        y2[k] = y2k
        y1_prev = y1k
        y2_prev = y2k
        v_prev = vk
    return v, y1, y2


@njit
def run_second_stage(y2, v1, p3, k_v1, k_v2, e3, vos_cmp2):
    """Stage 2 of the cascade, driven by the first stage; returns v2, y3 and x2 each cycle.

    y2[n] is y2 after cycle n's integration and v1[n] the decision of cycle n, as run_loop returns them.
    p3: the third integrator's vector (integrator_vector), its a being k_y2; k_v1, k_v2: its coefficients
    on v1 and v2. e3: its noise each cycle, referred to its output step (kT/C and OTA3).
    """
    n = y2.shape[0]
    v2 = np.empty(n)
    y3 = np.empty(n)
    x2 = np.empty(n)
    k_y2 = p3[0]
    y2_held = 0.0       # y2[n-1]: run_loop's start, the value comparator 1 strobes in cycle 0
    y3_prev = 0.0
    for k in range(n):
        v2k = 1.0 if y3_prev > vos_cmp2 else -1.0
        # the step k_y2 y2 - k_v1 v1 - k_v2 v2 + e3, written as k_y2 u3
        u3 = y2_held - (k_v1 * v1[k] + k_v2 * v2k - e3[k]) / k_y2
        y3k = integrate(y3_prev, u3, k_y2, p3[1], p3[2], p3[3], p3[4], p3[5], p3[6], p3[7], p3[8], p3[9])
        v2[k] = v2k
        y3[k] = y3k
        x2[k] = (k_y2 * y2_held - k_v1 * v1[k]) / k_v2
        y3_prev = y3k
        y2_held = y2[k]
    return v2, y3, x2


def canceller(v1, v2, cascade=True):
    """The canceller's word Y[n] in units of VREF, from the decisions v1, v2 (+-1) of cycles 0 to n.

    The history before cycle 0 is +1, the loop's start (run_loop's v_prev).
    """
    v1 = np.asarray(v1, dtype=float)
    v1_last = np.concatenate(([1.0], v1[:-1]))
    if not cascade:
        return v1_last
    v2 = np.asarray(v2, dtype=float)
    v2_last = np.concatenate(([1.0], v2[:-1]))
    v2_before = np.concatenate(([1.0, 1.0], v2[:-2]))[:len(v2)]
    return v1_last + 8 * (v2 - 2 * v2_last + v2_before)


@njit
def replay_first(x, v, v_start, y1_start, p1, e1):
    """The first integrator alone, driven by a recorded input x and bitstream v, from y1_start at the
    end of the cycle before whose decision was v_start."""
    n = x.shape[0]
    y1 = np.empty(n)
    y = y1_start
    v_prev = v_start
    for k in range(n):
        y = hold(y, v_prev, p1[10], p1[11], p1[12])
        y = integrate(y, x[k] - v[k] + e1[k], p1[0], p1[1], p1[2], p1[3], p1[4], p1[5], p1[6], p1[7],
                      p1[8], p1[9])
        y1[k] = y
        v_prev = v[k]
    return y1


@njit
def replay_third(y2_held, v1, v2, y3_start, p3, k_v1, k_v2, e3):
    """Stage 2 alone, driven by the y2 that Cs3 held in each cycle and the recorded decisions v1 and v2,
    from y3_start at the end of the cycle before; e3 as in run_second_stage."""
    n = y2_held.shape[0]
    y3 = np.empty(n)
    y = y3_start
    for k in range(n):
        u3 = y2_held[k] - (k_v1 * v1[k] + k_v2 * v2[k] - e3[k]) / p3[0]
        y = integrate(y, u3, p3[0], p3[1], p3[2], p3[3], p3[4], p3[5], p3[6], p3[7], p3[8], p3[9])
        y3[k] = y
    return y3


def chop_sign(n, chopped=True):
    """The chopping sign of each integration phase: CH toggles at each rise of P1, so it alternates."""
    if not chopped:
        return np.ones(n)
    return np.where(np.arange(n) % 2 == 0, 1.0, -1.0)


def flicker_sequence(n, fs, k_flicker, alpha, rng):
    """A sampled sequence whose one-sided density is k_flicker / f^alpha (V^2/Hz) from fs/n to fs/2.

    White Gaussian bins shaped in frequency: bin m of a length-n real sequence holds a share
    S(f_m) fs / n of its variance, so each bin's amplitude is sqrt(S fs / n) times n / 2 for numpy's
    unnormalised inverse transform (real and imaginary parts each carrying half). DC is left out: an
    offset is its own term.
    """
    if k_flicker <= 0:
        return np.zeros(n)
    m = np.arange(n // 2 + 1)
    f = m * fs / n
    density = np.zeros(m.shape)
    density[1:] = k_flicker / f[1:] ** alpha
    amplitude = np.sqrt(density * fs / n) * n / 2
    spectrum = amplitude * (rng.standard_normal(m.shape) + 1j * rng.standard_normal(m.shape)) / np.sqrt(2)
    spectrum[0] = 0
    if n % 2 == 0:
        spectrum[-1] = spectrum[-1].real * np.sqrt(2)
    return np.fft.irfft(spectrum, n)


def integrator_vector(block):
    """Pack an integrator's parameters (a dict from model.params) for the compiled loop."""
    return np.array([block["a"], block["g1"], block["g0"], block["gq1"], block["gq2"], block["tau_s"],
                     block["slew_v_per_s"], block["t_int_s"], block["y_lo_v"], block["y_hi_v"],
                     block.get("hold_leak", 0.0), block.get("hold_v", 0.0), block.get("hold_offset_v", 0.0)])


def noise_sequences(n, fs, params, rng, chopped=True):
    """Input-referred noise of each integrator for n cycles at the clock fs (V, differential).

    First integrator: kT/C of Cs1 (4 kT / Cs1: two sides, two phases) plus OTA1's white and flicker
    noise and offset, all times the chopping sign except kT/C. Second integrator, referred to its
    output step: kT/C of Cs2 and Cr2 (4 kT (Cs2 + Cr2) / Ci2^2) and OTA2's noise and offset times
    (Cs2 + Cr2) / Ci2, the step that its summing node's error makes.
    """
    k_t = 1.380649e-23 * (params["temp_c"] + 273.15)
    i1 = params["int1"]
    i2 = params["int2"]
    o1 = params["ota1"]
    o2 = params["ota2"]
    ktc1 = np.sqrt(4 * k_t / i1["cs_f"]) * rng.standard_normal(n)
    ota1 = (np.sqrt(o1["white_v2"]) * rng.standard_normal(n)
            + flicker_sequence(n, fs, o1["flicker_k"], o1["flicker_alpha"], rng) + o1["offset_v"])
    e1 = ktc1 + chop_sign(n, chopped) * ota1
    ktc2 = np.sqrt(4 * k_t * (i2["cs_f"] + i2["cr_f"])) / i2["ci_f"] * rng.standard_normal(n)
    ota2 = (np.sqrt(o2["white_v2"]) * rng.standard_normal(n)
            + flicker_sequence(n, fs, o2["flicker_k"], o2["flicker_alpha"], rng) + o2["offset_v"])
    e2 = ktc2 + (i2["cs_f"] + i2["cr_f"]) / i2["ci_f"] * ota2
    return e1, e2


def third_integrator_noise(n, fs, params, rng):
    """Stage 2's noise referred to its output step, as the second integrator's: kT/C of Cs3, Cr3a and
    Cr3b (4 kT (Cs3 + Cr3a + Cr3b) / Ci3^2) and OTA3's noise and offset times (Cs3 + Cr3a + Cr3b) / Ci3."""
    k_t = 1.380649e-23 * (params["temp_c"] + 273.15)
    i3 = params["int3"]
    o3 = params["ota3"]
    switched = i3["cs_f"] + i3["cra_f"] + i3["crb_f"]
    ktc3 = np.sqrt(4 * k_t * switched) / i3["ci_f"] * rng.standard_normal(n)
    ota3 = (np.sqrt(o3["white_v2"]) * rng.standard_normal(n)
            + flicker_sequence(n, fs, o3["flicker_k"], o3["flicker_alpha"], rng) + o3["offset_v"])
    return ktc3 + switched / i3["ci_f"] * ota3


def simulate(x, fs, params, seed, chopped=True):
    """Run the modulator on the input x (units of VREF) at clock fs; returns v, y1, y2."""
    rng = np.random.default_rng(seed)
    e1, e2 = noise_sequences(len(x), fs, params, rng, chopped)
    i1 = params["int1"]
    i2 = params["int2"]
    return run_loop(np.asarray(x, dtype=float), integrator_vector(i1), integrator_vector(i2),
                    i2["a"], i2["b"], e1, e2, params["comparator"]["offset_v"])


def simulate_cascade(x, fs, params, seed, chopped=True, cascade=True):
    """The 2-1 cascade on the input x: stage 1 exactly as simulate() runs it with the same seed, then
    stage 2 and the canceller. Returns a dict of v1, v2, y1, y2, y3, x2 and Y, one value a cycle."""
    rng = np.random.default_rng(seed)
    e1, e2 = noise_sequences(len(x), fs, params, rng, chopped)
    i1 = params["int1"]
    i2 = params["int2"]
    v1, y1, y2 = run_loop(np.asarray(x, dtype=float), integrator_vector(i1), integrator_vector(i2),
                          i2["a"], i2["b"], e1, e2, params["comparator"]["offset_v"])
    e3 = third_integrator_noise(len(x), fs, params, rng)
    i3 = params["int3"]
    v2, y3, x2 = run_second_stage(y2, v1, integrator_vector(i3), i3["k_v1"], i3["k_v2"], e3,
                                  params["comparator2"]["offset_v"])
    return {"v1": v1, "v2": v2, "y1": y1, "y2": y2, "y3": y3, "x2": x2, "Y": canceller(v1, v2, cascade)}
