"""Measurements: pure functions on numpy arrays, each tested on synthetic signals with a known answer.

Nothing here knows about SPICE; the labs hand in arrays and get numbers back.
"""
import math

import numpy as np

BOLTZMANN = 1.380649e-23  # J/K, exact (SI 2019)
T_ROOM = 300.0  # K: the temperature every kT/C figure in this lab set is computed at


# ---------------------------------------------------------------- sampling budgets (lab 1, hand analysis)
def c_min_farad(bits: int, v_fs: float, temp_k: float = T_ROOM) -> float:
    """Smallest C with kT/C <= Delta^2/12, Delta = V_FS / 2^B:  C >= 12 k T 2^(2B) / V_FS^2."""
    return 12.0 * BOLTZMANN * temp_k * 4.0 ** bits / v_fs ** 2


def jitter_bound_s(bits: int, fs_hz: float) -> float:
    """Worst-case aperture bound dt << 1/(2^B pi fs): full-scale sine at fs/2 moves by < Delta/2."""
    return 1.0 / (2.0 ** bits * math.pi * fs_hz)


def jitter_snr_db(fin_hz: float, tau_s: float) -> float:
    """SNR of a sine sampled with Gaussian rms jitter tau: -20 log10(2 pi fin tau)."""
    return -20.0 * math.log10(2.0 * math.pi * fin_hz * tau_s)


def ktc_noise_v(c_farad: float, temp_k: float = T_ROOM) -> float:
    return math.sqrt(BOLTZMANN * temp_k / c_farad)


def lsb_v(bits: int, v_fs: float) -> float:
    return v_fs / 2 ** bits


# ---------------------------------------------------------------- coherent sampling and spectra
def coherent_tone(fs_hz: float, n: int, f_target_hz: float) -> tuple[int, float]:
    """Cycle count M (odd, hence coprime with a power-of-two N) whose fin = M fs / N is nearest the target."""
    if n & (n - 1):
        raise ValueError("N must be a power of two")
    m_near = f_target_hz * n / fs_hz
    candidates = [m for m in range(1, n // 2, 2)]
    m = min(candidates, key=lambda k: (abs(k - m_near), k))
    return m, m * fs_hz / n


def alias_bin(k: int, n: int) -> int:
    k %= n
    return n - k if k > n // 2 else k


def spectrum(samples: np.ndarray) -> np.ndarray:
    """One-sided power per bin of a coherent record (rectangular window), DC removed, bins 0..N/2."""
    x = np.asarray(samples, dtype=float)
    n = len(x)
    power = np.abs(np.fft.rfft(x - x.mean())) ** 2 / n ** 2
    power[1:n // 2] *= 2.0  # fold negative frequencies in (not DC, not Nyquist)
    return power


def spectral_metrics(samples: np.ndarray, signal_bin: int, n_harmonics: int = 7) -> dict:
    """SFDR, SNR, SNDR and THD (dB) of a coherently sampled tone in `signal_bin`.

    SNR counts every bin but DC, the tone and its first n_harmonics harmonics (aliased); SNDR counts all
    but DC and the tone; SFDR is the tone over the largest other bin.
    """
    power = spectrum(samples)
    n = len(samples)
    tone = power[signal_bin]
    rest = power.copy()
    rest[0] = 0.0
    rest[signal_bin] = 0.0
    harmonic_bins = sorted({alias_bin(h * signal_bin, n) for h in range(2, n_harmonics + 2)} - {0, signal_bin})
    harmonics = rest[harmonic_bins].sum()
    noise = rest.sum() - harmonics
    spur = int(np.argmax(rest))
    tiny = np.finfo(float).tiny
    return {
        "sfdr_db": 10 * math.log10(tone / max(rest[spur], tiny)),
        "snr_db": 10 * math.log10(tone / max(noise, tiny)),
        "sndr_db": 10 * math.log10(tone / max(rest.sum(), tiny)),
        "thd_db": 10 * math.log10(max(harmonics, tiny) / tone),
        "spur_bin": spur,
        "amplitude": math.sqrt(2 * tone),
    }


def sample_at(t: np.ndarray, v: np.ndarray, times: np.ndarray) -> np.ndarray:
    """Values of a waveform at given instants (linear interpolation between simulator points)."""
    if np.min(times) < t[0] or np.max(times) > t[-1]:
        raise ValueError("sample instant outside the simulated time")
    return np.interp(times, t, v)


# ---------------------------------------------------------------- switch figures
def on_resistance(v_drop: float, current: np.ndarray) -> np.ndarray:
    """Ron from a probe of known voltage across the switch and the current it drives."""
    return v_drop / np.abs(np.asarray(current, dtype=float))


def ron_variation_pct(v_in: np.ndarray, ron: np.ndarray, lo: float, hi: float) -> float:
    """(max - min) / min of Ron over lo <= Vin <= hi, in percent."""
    v_in, ron = np.asarray(v_in), np.asarray(ron)
    span = (v_in >= lo - 1e-9) & (v_in <= hi + 1e-9)
    if span.sum() < 2:
        raise ValueError("fewer than two Ron points in the span")
    r = ron[span]
    return 100.0 * (r.max() - r.min()) / r.min()


def max_in_span(v_in: np.ndarray, y: np.ndarray, lo: float, hi: float) -> float:
    v_in, y = np.asarray(v_in), np.asarray(y)
    span = (v_in >= lo - 1e-9) & (v_in <= hi + 1e-9)
    if not span.any():
        raise ValueError("no point in the span")
    return float(y[span].max())


def bandwidth_3db(freq: np.ndarray, response: np.ndarray) -> float:
    """First frequency where |H| falls 3 dB below its low-frequency value (log-interpolated)."""
    mag_db = 20 * np.log10(np.abs(np.asarray(response)))
    target = mag_db[0] - 10 * math.log10(2.0)
    below = np.nonzero(mag_db < target)[0]
    if len(below) == 0 or below[0] == 0:
        raise ValueError("response never falls 3 dB within the sweep")
    k = below[0]
    lf0, lf1 = math.log10(freq[k - 1]), math.log10(freq[k])
    frac = (mag_db[k - 1] - target) / (mag_db[k - 1] - mag_db[k])
    return 10 ** (lf0 + frac * (lf1 - lf0))


def settling_error(t: np.ndarray, v: np.ndarray, t_end: float, target: float) -> float:
    """|v(t_end) - target|: what is left of a step at the end of the track phase."""
    return float(abs(np.interp(t_end, t, v) - target))


def endpoint_nonlinearity(x: np.ndarray, y: np.ndarray) -> float:
    """Largest |y - line through the first and last points|: what is left once offset and gain are removed."""
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    line = y[0] + (y[-1] - y[0]) * (x - x[0]) / (x[-1] - x[0])
    return float(np.max(np.abs(y - line)))


def mean_plus_3sigma(values: np.ndarray) -> tuple[float, float, float]:
    """(|mean| + 3 sigma, mean, sigma) with the sample standard deviation (ddof = 1)."""
    v = np.asarray(values, dtype=float)
    mean, sigma = float(v.mean()), float(v.std(ddof=1))
    return abs(mean) + 3 * sigma, mean, sigma


def rms_about_mean(values: np.ndarray) -> float:
    return float(np.std(np.asarray(values, dtype=float), ddof=1))


def integrated_noise(freq: np.ndarray, psd_v2_per_hz: np.ndarray) -> np.ndarray:
    """Running integral (trapezoid) of an output noise PSD: total rms noise up to each frequency, in V."""
    f, s = np.asarray(freq, dtype=float), np.asarray(psd_v2_per_hz, dtype=float)
    steps = 0.5 * (s[1:] + s[:-1]) * np.diff(f)
    return np.sqrt(np.concatenate(([0.0], np.cumsum(steps))))


def largest_abs_index(values) -> int:
    """Index of the largest |value| (the first of equals): the level a worst-case figure such as the pedestal is
    read at."""
    values = np.abs(np.asarray(values, dtype=float))
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("no finite values to take the largest of")
    return int(np.argmax(values))


def peak_abs(values: np.ndarray) -> float:
    return float(np.max(np.abs(np.asarray(values, dtype=float))))


def oxide_stress(v_gate: np.ndarray, v_drain: np.ndarray, v_source: np.ndarray, v_bulk: np.ndarray) -> dict:
    """Largest |Vgs|, |Vgd| and |Vgb| a device sees over a waveform (the voltages across its gate oxide)."""
    g = np.asarray(v_gate, dtype=float)
    return {"vgs": peak_abs(g - v_source), "vgd": peak_abs(g - v_drain), "vgb": peak_abs(g - v_bulk)}


# ---------------------------------------------------------------- hold mode (lab 4, lab 7 after extraction)
def hold_feedthrough_pp(t: np.ndarray, v: np.ndarray, fin_hz: float, cycles: int) -> float:
    """Peak-to-peak of the hold node over the last `cycles` whole input periods of the record (the clock held
    in hold): what a full-scale input leaks onto the held charge. Earlier periods are left out so that the
    start of the run does not count."""
    t_from = t[-1] - cycles / fin_hz
    if t_from < t[0]:
        raise ValueError(f"record of {t[-1] - t[0]:.3g} s is shorter than {cycles} input periods")
    window = v[t >= t_from]
    return float(np.max(window) - np.min(window))


def forward_bias_v(v_anode: np.ndarray, v_cathodes: list) -> float:
    """Largest forward bias of a p-n junction over a record: max over time and over every cathode (n side)
    of V(anode) - V(cathode). Negative when the junction stays reverse-biased throughout."""
    return float(max(np.max(v_anode - v_k) for v_k in v_cathodes))


def detrended_pp(t: np.ndarray, v: np.ndarray, t_from: float, f_hz: float) -> tuple[float, float]:
    """(peak-to-peak of v with its drift removed, the drift's slope in V/s) over t >= t_from. The drift is the
    straight-line part of a least-squares fit of line + sine at f_hz (a tone at the input's frequency would
    otherwise tilt a line fitted alone): what moves with the input stays, a steady leakage droop goes."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    win = t >= t_from
    if win.sum() < 5:
        raise ValueError(f"fewer than five points after t = {t_from:.3g} s")
    tw, vw = t[win] - t[win][0], v[win]
    w = 2 * np.pi * f_hz * tw
    coef, *_ = np.linalg.lstsq(np.column_stack([np.ones_like(tw), tw, np.sin(w), np.cos(w)]), vw, rcond=None)
    resid = vw - coef[1] * tw
    return float(np.max(resid) - np.min(resid)), float(coef[1])


def junction_forward_bias(v_anode: np.ndarray, v_cathode: np.ndarray, t: np.ndarray,
                          t_from: float) -> tuple[float, float]:
    """(largest V(anode) - V(cathode) for t >= t_from, the instant it occurs): the forward bias of one p-n
    junction over a record, negative when it stays reverse-biased."""
    t = np.asarray(t, dtype=float)
    win = t >= t_from
    if not win.any():
        raise ValueError(f"no point after t = {t_from:.3g} s")
    diff = (np.asarray(v_anode, dtype=float) - np.asarray(v_cathode, dtype=float))[win]
    i = int(np.argmax(diff))
    return float(diff[i]), float(t[win][i])
