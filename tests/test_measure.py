"""Every measurement routine on synthetic signals with a known answer."""
import math

import numpy as np
import pytest

from lodge import measure


def tone(n, m, amp=1.0, phase=0.3, offset=1.5):
    k = np.arange(n)
    return offset + amp * np.sin(2 * np.pi * m * k / n + phase)


def test_coherent_tone_picks_odd_cycles_near_target():
    assert measure.coherent_tone(10e6, 128, 4.9e6) == (63, 63 * 10e6 / 128)
    assert measure.coherent_tone(10e6, 64, 4.9e6) == (31, 31 * 10e6 / 64)
    m, _ = measure.coherent_tone(10e6, 1024, 4.9e6)
    assert m % 2 == 1 and math.gcd(m, 1024) == 1


def test_pure_tone_amplitude_and_huge_sfdr():
    x = tone(128, 63, amp=0.7)
    met = measure.spectral_metrics(x, 63)
    assert met["amplitude"] == pytest.approx(0.7, rel=1e-9)
    assert met["sfdr_db"] > 250


@pytest.mark.parametrize("harmonic_dbc", [-40.0, -66.0, -80.0])
def test_known_second_harmonic_sets_sfdr(harmonic_dbc):
    n, m = 128, 63
    k = np.arange(n)
    a2 = 10 ** (harmonic_dbc / 20)
    x = np.sin(2 * np.pi * m * k / n) + a2 * np.sin(2 * np.pi * 2 * m * k / n + 1.0)
    met = measure.spectral_metrics(x, m)
    assert met["sfdr_db"] == pytest.approx(-harmonic_dbc, abs=1e-6)
    assert met["spur_bin"] == measure.alias_bin(2 * m, n) == 2
    assert met["thd_db"] == pytest.approx(harmonic_dbc, abs=1e-6)
    assert met["snr_db"] > 250  # the harmonic is not noise


def test_known_noise_sets_snr():
    rng = np.random.default_rng(7)
    n, m, amp, sigma = 4096, 2001, 1.0, 1e-3
    x = tone(n, m, amp) + rng.normal(0, sigma, n)
    expected = 10 * math.log10((amp ** 2 / 2) / sigma ** 2)
    met = measure.spectral_metrics(x, m)
    # the SNR of a 4096-point record scatters by about 10 log10(1 + sqrt(2/N)) = 0.1 dB
    assert met["snr_db"] == pytest.approx(expected, abs=0.3)
    assert met["sndr_db"] <= met["snr_db"]


def test_nyquist_bin_counted_once():
    n = 64
    x = np.cos(np.pi * np.arange(n))  # all power in bin N/2, amplitude 1
    p = measure.spectrum(x)
    assert p[n // 2] == pytest.approx(1.0)  # a Nyquist tone keeps its whole (not halved) power: cos^2 mean = 1


def test_sample_at_refuses_outside_record():
    t = np.linspace(0, 1, 11)
    assert measure.sample_at(t, 2 * t, np.array([0.25]))[0] == pytest.approx(0.5)
    with pytest.raises(ValueError):
        measure.sample_at(t, t, np.array([1.5]))


def test_ron_from_known_resistor_and_variation():
    vin = np.linspace(0, 3.3, 67)
    r_true = 200 + 100 * vin  # ohm
    i = -0.005 / r_true  # probe current flows back through the source: sign must not matter
    ron = measure.on_resistance(0.005, i)
    assert np.allclose(ron, r_true)
    assert measure.ron_variation_pct(vin, ron, 0.5, 2.5) == pytest.approx(100 * (450 - 250) / 250)
    assert measure.max_in_span(vin, ron, 0.5, 2.5) == pytest.approx(450)


def test_bandwidth_of_known_rc():
    r, c = 500.0, 0.5e-12
    f = np.logspace(5, 11, 601)
    h = 1 / (1 + 2j * np.pi * f * r * c)
    assert measure.bandwidth_3db(f, h) == pytest.approx(1 / (2 * np.pi * r * c), rel=2e-3)


def test_settling_of_known_rc_step():
    tau = 6.56e-9
    t = np.linspace(0, 100e-9, 100001)
    v = 0.5 + 2.0 * (1 - np.exp(-t / tau))
    err = measure.settling_error(t, v, 50e-9, 2.5)
    assert err == pytest.approx(2.0 * math.exp(-50 / 6.56), rel=1e-4)
    assert 1e3 * err == pytest.approx(0.977, rel=0.02)  # the settling bound of the hand analysis


def test_endpoint_nonlinearity_ignores_offset_and_gain():
    x = np.linspace(0.5, 2.5, 9)
    assert measure.endpoint_nonlinearity(x, -0.04 - 0.01 * x) == pytest.approx(0, abs=1e-15)
    bow = 0.001 * (x - 0.5) * (2.5 - x)  # a parabola peaking at 1 mV in the middle
    assert measure.endpoint_nonlinearity(x, 0.3 + 0.02 * x + bow) == pytest.approx(0.001)


def test_mean_plus_3sigma():
    v = np.array([1.0, 2.0, 3.0, 4.0])
    total, mean, sigma = measure.mean_plus_3sigma(v)
    assert mean == 2.5 and sigma == pytest.approx(np.std(v, ddof=1))
    assert total == pytest.approx(2.5 + 3 * sigma)
    assert measure.mean_plus_3sigma(-v)[0] == pytest.approx(total)


def test_integrated_noise_of_known_rc_psd_converges_to_kt_over_c():
    r, c, temp = 300.0, 0.5e-12, 300.0
    f = np.logspace(3, 14, 20001)
    psd = 4 * measure.BOLTZMANN * temp * r / (1 + (2 * np.pi * f * r * c) ** 2)
    total = measure.integrated_noise(f, psd)[-1]
    assert total == pytest.approx(measure.ktc_noise_v(c, temp), rel=1e-3)


def test_budget_formulas_against_hand_numbers():
    assert measure.c_min_farad(10, 2.0) * 1e15 == pytest.approx(13.03, abs=0.01)
    assert measure.c_min_farad(12, 0.5) * 1e12 == pytest.approx(3.34, abs=0.01)
    assert measure.jitter_bound_s(12, 1e6) * 1e12 == pytest.approx(77.7, abs=0.1)
    assert measure.jitter_snr_db(4.9e6, 100e-12) == pytest.approx(50.23, abs=0.01)
    assert measure.ktc_noise_v(0.5e-12) * 1e6 == pytest.approx(91.0, abs=0.1)
    assert measure.lsb_v(10, 2.0) * 1e3 == pytest.approx(1.953, abs=1e-3)


def test_oxide_stress_of_known_waveforms():
    g = np.array([0, 5.3, 5.3, 0, 0])
    s = np.array([0, 2.5, 2.5, 0, 0])
    res = measure.oxide_stress(g, np.zeros(5), s, np.zeros(5))
    assert res == {"vgs": pytest.approx(2.8), "vgd": pytest.approx(5.3), "vgb": pytest.approx(5.3)}


# Every worst or greatest value that is judged or reported, on unequal inputs in both orders: min for max, or
# the first element for the worst, fails here.
@pytest.mark.parametrize("order", [1, -1])
def test_worst_values_in_both_orders(order):
    ped = np.array([-0.027, -0.031, 0.012, -0.048, 0.030])[::order]  # the largest |pedestal| is -48 mV
    assert ped[measure.largest_abs_index(ped)] == -0.048
    levels = np.linspace(0.5, 2.5, 5)[::order]
    ron = np.array([380.0, 372.0, 365.0, 371.0, 395.0])[::order]
    assert measure.ron_variation_pct(levels, ron, 0.5, 2.5) == pytest.approx(100 * (395 - 365) / 365)
    assert measure.max_in_span(levels, ron, 0.5, 2.5) == 395.0
    t = np.linspace(0, 4e-9, 5)
    anode = np.array([0.0, 0.2, -0.1, 0.15, 0.05])[::order]
    v, at = measure.junction_forward_bias(anode, np.zeros(5), t, 0.0)
    assert v == 0.2 and at == t[list(anode).index(0.2)]
    assert measure.forward_bias_v(anode, [np.zeros(5), np.full(5, 0.1)][::order]) == 0.2
    g = np.array([0.0, 5.1, -0.2, 4.0, 0.0])[::order]
    assert measure.oxide_stress(g, np.zeros(5), np.zeros(5), np.zeros(5))["vgs"] == pytest.approx(5.1)
    stats = [measure.mean_plus_3sigma(np.array(x)) for x in ([1.0, 1.2, 0.8], [0.1, 2.0, -1.5], [0.0, 0.1, 0.0])][::order]
    assert stats[measure.largest_abs_index([s[0] for s in stats])][0] == max(s[0] for s in stats)


def test_largest_abs_index_refuses_no_values():
    with pytest.raises(ValueError):
        measure.largest_abs_index([])
    with pytest.raises(ValueError):
        measure.largest_abs_index([0.1, float("nan")])
