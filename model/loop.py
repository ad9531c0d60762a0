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


def simulate(x, fs, params, seed, chopped=True):
    """Run the modulator on the input x (units of VREF) at clock fs; returns v, y1, y2."""
    rng = np.random.default_rng(seed)
    e1, e2 = noise_sequences(len(x), fs, params, rng, chopped)
    i1 = params["int1"]
    i2 = params["int2"]
    return run_loop(np.asarray(x, dtype=float), integrator_vector(i1), integrator_vector(i2),
                    i2["a"], i2["b"], e1, e2, params["comparator"]["offset_v"])
