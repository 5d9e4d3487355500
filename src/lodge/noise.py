"""Noise and jitter helpers for labs 5 and 6: pure functions on numbers and numpy arrays.

Each one is tested in tests/test_noise.py on a synthetic signal with a known answer. Nothing here runs a
simulator; labs 5 and 6 hand in arrays and get numbers back (as in lodge.measure).
"""
import math

import numpy as np
from scipy import integrate

from .measure import BOLTZMANN, T_ROOM


# ---------------------------------------------------------------- variance and its own uncertainty
def variance_with_error(values) -> tuple[float, float]:
    """Sample variance (ddof = 1) and its standard error for Gaussian data, s^2 sqrt(2/(N-1))."""
    x = np.asarray(values, dtype=float)
    n = len(x)
    if n < 3:
        raise ValueError("a variance needs at least three samples")
    var = float(np.var(x, ddof=1))
    return var, var * math.sqrt(2.0 / (n - 1))


def rms_relative_error(n: int) -> float:
    """Relative standard error of an rms estimate from n Gaussian samples: half that of the variance,
    sqrt(2/(n-1))/2 = 1/sqrt(2(n-1))."""
    if n < 3:
        raise ValueError("need at least three samples")
    return 1.0 / math.sqrt(2.0 * (n - 1))


def lag1_correlation(values) -> float:
    """Correlation of successive samples (about the mean): near 0 for independent samples."""
    x = np.asarray(values, dtype=float) - np.mean(values)
    den = float(np.dot(x, x))
    if den == 0.0:
        return float("nan")
    return float(np.dot(x[:-1], x[1:]) / den)


def effective_samples(n: int, rho: float) -> float:
    """Number of independent samples worth the same as n samples of an AR(1) sequence with lag-1
    correlation rho (for a variance estimate): n (1 - rho^2)/(1 + rho^2). Negative rho counts as 0."""
    r2 = max(rho, 0.0) ** 2
    return n * (1.0 - r2) / (1.0 + r2)


# ---------------------------------------------------------------- kT/C and .noise spectra
def c_from_noise_f(v_rms: float, temp_k: float = T_ROOM) -> float:
    """The capacitance whose kT/C equals a measured sampled noise: C = kT / v_n^2 (farad).
    Zero or non-finite noise gives NaN (never a huge, passing capacitance)."""
    if not (math.isfinite(v_rms) and v_rms > 0.0):
        return float("nan")
    return BOLTZMANN * temp_k / v_rms ** 2


def deviation_from_range_pct(v: float, v_a: float, v_b: float) -> float:
    """How far v lies outside the range between v_a and v_b, in percent of the nearer end (0 inside).
    Lab 5 compares a measured noise with kT/C for every C between the MIM alone and the whole hold node:
    which of the switch's capacitances stay on the node in hold is the design's, not the bench's."""
    lo, hi = min(v_a, v_b), max(v_a, v_b)
    if not (lo > 0 and math.isfinite(hi)):
        raise ValueError("the range needs two positive finite ends")
    if v < lo:
        return 100.0 * (1.0 - v / lo)
    if v > hi:
        return 100.0 * (v / hi - 1.0)
    return 0.0


def noise_resistance(psd_v2_per_hz: float, temp_k: float = T_ROOM) -> float:
    """The resistance whose thermal noise 4kTR equals a one-sided voltage PSD (V^2/Hz)."""
    return psd_v2_per_hz / (4.0 * BOLTZMANN * temp_k)


def half_power_frequency(freq, psd) -> float:
    """First frequency where a low-pass noise PSD falls to half its first (low-frequency) value,
    log-interpolated: the corner 1/(2 pi R C) of a single-pole RC."""
    f, s = np.asarray(freq, dtype=float), np.asarray(psd, dtype=float)
    if not np.all(np.isfinite(s)):
        raise ValueError("noise spectrum holds NaN or inf")
    target = s[0] / 2.0
    below = np.nonzero(s < target)[0]
    if s[0] <= 0.0 or len(below) == 0 or below[0] == 0:
        raise ValueError("noise spectrum never falls to half its low-frequency value within the sweep")
    k = below[0]
    lf0, lf1 = math.log10(f[k - 1]), math.log10(f[k])
    ls0, ls1, lt = math.log10(s[k - 1]), math.log10(s[k]), math.log10(target)
    return 10 ** (lf0 + (ls0 - lt) / (ls0 - ls1) * (lf1 - lf0))


def rms_up_to(freq, running_rms, f_stop: float) -> float:
    """Value of a running rms integral (lodge.measure.integrated_noise) at f_stop (log interpolation in f).
    f_stop beyond the sweep is an error, not the last value."""
    f = np.asarray(freq, dtype=float)
    if f_stop > f[-1] * (1 + 1e-9) or f_stop < f[0]:
        raise ValueError(f"integration limit {f_stop:.3g} Hz outside the sweep {f[0]:.3g}-{f[-1]:.3g} Hz")
    return float(np.interp(math.log10(f_stop), np.log10(f), np.asarray(running_rms, dtype=float)))


def lorentzian_rms_fraction(f_over_fc: float) -> float:
    """Fraction of the total rms of a single-pole (RC) white-noise spectrum found below f:
    sqrt((2/pi) atan(f/fc)). 10 fc: 0.968, 100 fc: 0.9968, 1000 fc: 0.99968."""
    return math.sqrt(2.0 / math.pi * math.atan(f_over_fc))


# ---------------------------------------------------------------- noise source sizing
def white_source_amplitude(r_ohm: float, nt_s: float, temp_k: float = T_ROOM) -> float:
    """rms NA of ngspice's TRRANDOM(2 NT 0 NA 0) whose low-frequency one-sided PSD equals 4kTR.

    The source holds an independent Gaussian value of rms NA for each step NT; that process has a
    two-sided PSD NA^2 NT sinc^2(f NT), one-sided 2 NA^2 NT at low frequency. Setting 2 NA^2 NT = 4kTR gives
    NA = sqrt(2kTR/NT)."""
    return math.sqrt(2.0 * BOLTZMANN * temp_k * r_ohm / nt_s)


def held_source_rc_variance_ratio(nt_over_tau: float, phase: float = 0.5) -> float:
    """Variance of a single-pole RC (time constant tau) driven by the held white source (sized by
    white_source_amplitude), read `phase` (0 to 1) of the way into a step of the source, over kT/C.

    With x = NT/tau, a = exp(-x) and a_p = exp(-phase x): at the step boundaries the output's variance is
    NA^2 (1 - a)/(1 + a); `phase` into a step it is a_p^2 of that plus (1 - a_p)^2 NA^2 (the new held value
    is independent of the output so far). With NA^2 = 2kTR/NT, over kT/C: (2/x)[a_p^2 (1-a)/(1+a) + (1-a_p)^2].
    The bench opens the switch half a step into the source's grid (phase 0.5): about 1 - x/2 there."""
    x, p = float(nt_over_tau), float(phase)
    if x <= 0 or not 0.0 <= p <= 1.0:
        raise ValueError("NT/tau must be positive and the phase within a step")
    a, a_p = math.exp(-x), math.exp(-p * x)
    return (2.0 / x) * (a_p ** 2 * (1.0 - a) / (1.0 + a) + (1.0 - a_p) ** 2)


def turn_off_variance_ratio(fall_over_tau: float, vov_v: float, vdd_v: float) -> float:
    """Held variance over kT/C when a noise source of fixed density 4kT Ron (the bench's model) drives a
    switch whose gate falls linearly from vdd_v to 0 in fall_over_tau time constants tau = Ron C.

    The channel resistance follows R = Ron vov / (vov - (vdd - vg)) (square law, linear region) and is
    infinite once the overdrive is gone. The variance obeys d(s^2)/dt = -2 s^2/(R C) + 2 kT Ron/(R^2 C^2):
    as R rises the fixed source's share falls (a real channel's noise rises with R and keeps kT/C), so a
    slow edge loses variance. Returns s^2(end of edge) / (kT/C)."""
    if fall_over_tau <= 0:
        return 1.0
    if not 0 < vov_v <= vdd_v:
        raise ValueError("need 0 < overdrive <= VDD")
    t_off = fall_over_tau * vov_v / vdd_v  # the channel is gone when vdd - vg = vov

    def rhs(t, s):
        r = vov_v / (vov_v - vdd_v * t / fall_over_tau)
        return [-2.0 * s[0] / r + 2.0 / r ** 2]

    sol = integrate.solve_ivp(rhs, (0.0, t_off * (1 - 1e-9)), [1.0], rtol=1e-10, atol=1e-12,
                              max_step=t_off / 200)
    return float(sol.y[0, -1])


def held_gain(held_lo, held_hi, dv: float) -> float:
    """Gain from a sampler's input to its held value, d(held)/d(input), from held values at the inputs
    v0 - dv and v0 + dv: mean(held_hi - held_lo) / (2 dv). A symmetric difference: a pedestal quadratic in
    the input cancels exactly, so the gain is the slope at v0. A switch's charge injection makes it more
    than 1 (a higher input leaves less channel charge to pull the node down), for the signal and for the
    noise tracked on the node alike; dividing the held noise by it refers the noise to the input."""
    lo, hi = np.asarray(held_lo, dtype=float), np.asarray(held_hi, dtype=float)
    if dv <= 0 or lo.shape != hi.shape or lo.size == 0:
        raise ValueError("need dv > 0 and as many held values at each input (at least one)")
    return float(np.mean(hi - lo) / (2.0 * dv))


# ---------------------------------------------------------------- jittered clocks (lab 6)
def jittered_edges(nominal_s, tau_s: float, seed: int, grid_s: float = 1e-15) -> np.ndarray:
    """Edge instants with independent Gaussian errors of rms tau_s (numpy default_rng(seed)), rounded to
    a grid of grid_s (default 1 fs, the resolution pwl_text writes). The rounding adds a uniform error of
    rms grid/sqrt(12): 0.3 fs by default, nothing beside any jitter of interest."""
    t = np.asarray(nominal_s, dtype=float)
    if tau_s < 0:
        raise ValueError("jitter must not be negative")
    rng = np.random.default_rng(seed)
    jittered = t + rng.normal(0.0, 1.0, size=t.shape) * tau_s
    return np.round(jittered / grid_s) * grid_s if grid_s else jittered


def clock_pwl(rise_mid_s, fall_mid_s, rise_s: float, fall_s: float, v_low: float, v_high: float,
              t_end_s: float) -> list[tuple[float, float]]:
    """PWL points (t, v) of a clock that starts low, rises with its 50 % point at each rise_mid_s and falls
    with its 50 % point at each fall_mid_s (linear edges of 0-100 % duration rise_s, fall_s). Edges must
    alternate rise, fall, rise, ... and must not overlap; a ValueError says where they do."""
    rises, falls = np.asarray(rise_mid_s, dtype=float), np.asarray(fall_mid_s, dtype=float)
    if len(rises) != len(falls):
        raise ValueError("as many falling as rising edges are needed")
    pts = [(0.0, v_low)]
    for r, f in zip(rises, falls):
        for t0, t1, va, vb in ((r - rise_s / 2, r + rise_s / 2, v_low, v_high),
                               (f - fall_s / 2, f + fall_s / 2, v_high, v_low)):
            if t0 <= pts[-1][0]:
                raise ValueError(f"clock edges overlap near t = {t0 * 1e9:.3f} ns")
            pts += [(t0, va), (t1, vb)]
    if t_end_s > pts[-1][0]:
        pts.append((t_end_s, v_low))
    return pts


def pwl_text(points, complement_of: float | None = None, per_line: int = 4) -> str:
    """SPICE PWL body '(t1 v1 t2 v2 ...)', times in whole femtoseconds, volts; per_line pairs a line.
    complement_of=VDD writes VDD - v (the inverted clock with the same edges)."""
    pairs = []
    for t, v in points:
        val = v if complement_of is None else complement_of - v
        pairs.append(f"{round(t * 1e15)}f {val:.6g}")  # whole femtoseconds: exact, equal times stay equal
    lines = [" ".join(pairs[k:k + per_line]) for k in range(0, len(pairs), per_line)]
    return "(" + "\n+ ".join(lines) + ")"


def jitter_snr_spread_db(n: int, excluded_bins: int = 8) -> float:
    """Standard deviation (dB) of an SNR measured from one coherent record of n samples when the noise
    is sampling jitter on a sine: e_k = x'(t_k) d_k with d_k independent N(0, tau^2).

    The noise power is sum_k c_k^2 d_k^2 with c_k = A w cos(phi_k); over a coherent record sum c^4 /
    (sum c^2)^2 = 3/(2n), so the relative variance of the power is 2 * 3/(2n) = 3/n. Removing
    excluded_bins of the n/2 bins (tone and harmonics) keeps the fraction 1 - 2 excluded_bins / n of
    that power, with the variance scaled by the same count. In dB: (10/ln 10) sqrt(3/n_kept)."""
    kept = n * (1.0 - 2.0 * excluded_bins / n)
    return 10.0 / math.log(10.0) * math.sqrt(3.0 / kept)


def expected_jitter_snr_db(fin_hz: float, tau_s: float, n: int, excluded_bins: int = 8) -> float:
    """-20 log10(2 pi fin tau) plus the small bias of measuring it on n samples while excluding
    excluded_bins of the n/2 bins from the noise: the excluded bins carry their share of white noise."""
    base = -20.0 * math.log10(2.0 * math.pi * fin_hz * tau_s)
    return base - 10.0 * math.log10(1.0 - 2.0 * excluded_bins / n)


# ---------------------------------------------------------------- windowed noise source (lab 9)
def interpolated_source_rc_variance_ratio(nt_over_tau: float) -> float:
    """Variance of a single-pole RC (time constant tau) driven by a white source written as a PWL through
    independent Gaussian values of rms NA a step NT apart (linear interpolation between them, sized by
    white_source_amplitude: its low-frequency density is that of held steps, NA^2 NT two-sided), read at
    one of the source's points, over kT/C.

    Exact for the RC: across one step the output obeys y_{k+1} = a y_k + b0 u_k + b1 u_{k+1} with x = NT/tau,
    a = exp(-x), b1 = 1 - (1 - a)/x, b0 = (1 - a)/x - a (the response to a ramp). Stationary at a point:
    var = NA^2 [b1^2 + (a b1 + b0)^2 / (1 - a^2)], and kT/C = NA^2 x / 2. About 1 - x/2 for small x (the
    same as held steps read half a step in): 0.9516 at NT = tau/10, 0.9754 at tau/20."""
    x = float(nt_over_tau)
    if not (x > 0 and math.isfinite(x)):
        raise ValueError("NT/tau must be a positive number")
    if x < 1e-4:  # the closed form loses digits to cancellation; its series is exact to x^2 here
        return 1.0 - x / 2.0 + x * x / 6.0
    a = math.exp(-x)
    b1 = 1.0 - (1.0 - a) / x
    b0 = (1.0 - a) / x - a
    return (b1 ** 2 + (a * b1 + b0) ** 2 / (1.0 - a * a)) * 2.0 / x


def windowed_noise_pwl(window_ends_fs, n_steps: int, nt_fs: int, na_v: float, seed: int) -> list:
    """PWL points (t in s, v in V) of a seeded white noise source that is zero except in a window of n_steps
    steps of nt_fs femtoseconds ending at each of window_ends_fs (integer femtoseconds, ascending): in each
    window it runs from 0 at the window's start through n_steps independent Gaussian values of rms na_v
    (numpy default_rng(seed), drawn in window order, so the same seed gives the same source), the last one
    at the window's end, and back to 0 one step later. Linear between points (ngspice's PWL): one
    breakpoint a step, where held steps need two. Times are whole femtoseconds, as pwl_text writes them."""
    ends = [int(e) for e in window_ends_fs]
    if n_steps < 1 or nt_fs < 1 or na_v < 0:
        raise ValueError("need at least one step of at least 1 fs and a non-negative amplitude")
    span = n_steps * nt_fs
    if ends and ends[0] - span <= 0:
        raise ValueError("the first window starts before t = 0")
    if any(b - span <= a + nt_fs for a, b in zip(ends, ends[1:])):
        raise ValueError("noise windows overlap")
    values = np.random.default_rng(seed).standard_normal((len(ends), n_steps)) * na_v
    pts = [(0.0, 0.0)]
    for end, vals in zip(ends, values):
        start = end - span
        pts.append((start * 1e-15, 0.0))
        pts += [((start + (j + 1) * nt_fs) * 1e-15, float(v)) for j, v in enumerate(vals)]
        pts.append(((end + nt_fs) * 1e-15, 0.0))
    return pts


def ktc_capacitance_f(variance_v2: float, gain: float = 1.0, temp_k: float = T_ROOM) -> float:
    """The capacitance whose kT/C equals a sampled noise variance referred to the input: C = kT g^2 / var,
    g the gain from input to the sampled value (the variance over g^2 is the input-referred one). Zero,
    negative or non-finite variance (a bench without noise) gives NaN, never a huge passing capacitance."""
    if not (math.isfinite(variance_v2) and variance_v2 > 0.0 and math.isfinite(gain) and gain > 0.0):
        return float("nan")
    return BOLTZMANN * temp_k * gain ** 2 / variance_v2


def step_corrected_capacitance_f(c_raw_f: float, r_ohm: float, nt_s: float, iterations: int = 50) -> float:
    """A capacitance from kT/var (c_raw_f) corrected for the noise source's finite step: the source reads
    interpolated_source_rc_variance_ratio(NT/(R C)) of kT/C, so C = c_raw ratio(NT/(R C)), solved by fixed
    point (the ratio moves slowly with C: converged to 1e-12 in a few iterations for NT < tau). NaN stays NaN."""
    if not (math.isfinite(c_raw_f) and c_raw_f > 0):
        return float("nan")
    if not (r_ohm > 0 and nt_s > 0):
        raise ValueError("need a positive resistance and step")
    c = c_raw_f
    for _ in range(iterations):
        new = c_raw_f * interpolated_source_rc_variance_ratio(nt_s / (r_ohm * c))
        if abs(new - c) <= 1e-12 * c:
            return new
        c = new
    return c


def settled_fraction(lead_s: float, tau_s: float) -> float:
    """Share of its stationary variance an RC output reaches lead_s after a white source starts from a quiet
    node: 1 - exp(-2 lead/tau)."""
    if not (lead_s >= 0 and tau_s > 0):
        raise ValueError("need lead >= 0 and tau > 0")
    return 1.0 - math.exp(-2.0 * lead_s / tau_s)


def symmetric_probe_resistance(drop_plus_v: float, drop_minus_v: float, current_a: float) -> float:
    """Small-signal resistance at an operating point from the drops a probe of +I and of -I cause (the
    node's fall when +I is drawn from it, and its fall, negative, when -I is): (drop+ - drop-) / (2 I). A
    resistance whose drop bends with the current, V = R0 I + a I^2, gives R0 exactly; one probe alone gives
    R0 + a I."""
    if not current_a > 0:
        raise ValueError("the probe current must be positive")
    return (drop_plus_v - drop_minus_v) / (2.0 * current_a)
