"""Lab 9's hold_cap_ktc_ff, measured from the sampler's own sampled noise (hand analysis section 13.11): the
pure functions on synthetic signals (a known variance gives the known C, a gain scales it, the source's step
and its correction against an independent convolution and an independent RC simulation), the plan and the
deck without tools, then (marked sim) the reference at tt against the drawn 0.5 pF and the planted small hold
capacitor, which must fail the row with a measured value."""
import math

import numpy as np
import pytest
import yaml
from scipy import integrate, signal

from conftest import assert_caught
from lodge import measure, noise
from lodge.grade import bench_context, grade
from lodge.labs import BenchError, lab4, lab9
from lodge.params import load_params
from lodge.paths import CASES
from lodge.render import render
from lodge.spec import row_specs

LAB9 = lab9.LAB
KT = measure.BOLTZMANN * measure.T_ROOM


def params(name="reference", **over) -> dict:
    return {**load_params(LAB9.param_schema(), CASES / "lab9" / f"{name}.yaml"), **over}


def level(ron=273.4, held_gain=0.996) -> dict:
    return {"ron_ohm": ron, "held_gain": held_gain}


def plan_for(short=True, ron=273.4, c_drawn=0.5e-12, temp_c=27.0, fall_ns=0.1):
    return lab9.ktc_plan(level(ron), c_drawn, LAB9.ktc_bound_ff() * 1e-15, fall_ns, temp_c, short)


# ---------------------------------------------------------------- pure functions, synthetic signals

def _ratio_by_convolution(x: float) -> float:
    """The same variance ratio from first principles: the RC's response (tau = 1) at a source point to each
    triangle of the linearly interpolated source, integrated numerically, squared and summed."""
    def g(k):  # response at t = 0 to the unit triangle centred at -k x (half-width x)
        c = -k * x
        lo, hi = c - x, min(c + x, 0.0)
        tri = lambda s: max(0.0, 1.0 - abs(s - c) / x)  # noqa: E731
        return integrate.quad(lambda s: tri(s) * math.exp(s), lo, hi, points=[c] if c < 0 else None,
                              epsabs=1e-14, epsrel=1e-12)[0]
    total = sum(g(k) ** 2 for k in range(int(40 / x) + 2))
    return total / (x / 2.0)  # kT/C over NA^2 is x/2 (white_source_amplitude)


@pytest.mark.parametrize("x", [0.05, 0.1, 0.3, 1.0])
def test_step_ratio_agrees_with_a_direct_convolution(x):
    assert noise.interpolated_source_rc_variance_ratio(x) == pytest.approx(_ratio_by_convolution(x), rel=1e-7)


def test_step_ratio_small_steps_and_the_bench_step():
    f = noise.interpolated_source_rc_variance_ratio
    assert f(1e-6) == pytest.approx(1 - 5e-7, abs=1e-12)
    assert f(0.99e-4) == pytest.approx(f(1.01e-4), abs=2e-6)  # the series and the closed form meet
    assert f(0.1) == pytest.approx(0.95164, abs=1e-5) and f(0.05) == pytest.approx(0.97541, abs=1e-5)
    assert f(0.1) == pytest.approx(noise.held_source_rc_variance_ratio(0.1), abs=1e-4)  # held steps read mid-step
    with pytest.raises(ValueError):
        f(0.0)


def test_known_variance_gives_the_known_capacitance_and_a_gain_scales_it():
    c0 = 0.5e-12
    x = np.random.default_rng(1).standard_normal(1008)
    x = (x - x.mean()) / x.std(ddof=1) * math.sqrt(KT / c0)  # a held sequence of variance kT/C0 exactly
    var, _ = noise.variance_with_error(x)
    assert noise.ktc_capacitance_f(var) == pytest.approx(c0, rel=1e-12)
    # the same noise read through a gain of 0.99: referred back to the input it is the same C
    var99, _ = noise.variance_with_error(0.99 * x)
    assert noise.ktc_capacitance_f(var99, 0.99) == pytest.approx(c0, rel=1e-12)
    assert noise.ktc_capacitance_f(var, 0.99) == pytest.approx(0.99 ** 2 * c0, rel=1e-12)  # scaled by g^2
    assert noise.ktc_capacitance_f(var, 1.0, 400.0) == pytest.approx(c0 * 400 / 300, rel=1e-12)
    for bad in (0.0, -1e-9, float("nan")):  # no noise never passes as a huge capacitance
        assert math.isnan(noise.ktc_capacitance_f(bad))


def test_step_correction_inverts_the_ratio():
    r, c, nt = 273.0, 0.504e-12, 13.67e-12
    raw = c / noise.interpolated_source_rc_variance_ratio(nt / (r * c))
    assert noise.step_corrected_capacitance_f(raw, r, nt) == pytest.approx(c, rel=1e-10)
    assert math.isnan(noise.step_corrected_capacitance_f(float("nan"), r, nt))
    assert noise.settled_fraction(8e-9, 1e-9) == pytest.approx(1 - math.exp(-16))


def test_symmetric_probe_reads_the_small_signal_resistance():
    r0, a = 300.0, 2.0e6  # V = R0 I + a I^2: 11 % of bend at 10 uA... from one probe
    drop = lambda i: r0 * i + a * i * i  # noqa: E731
    assert noise.symmetric_probe_resistance(drop(1e-5), drop(-1e-5), 1e-5) == pytest.approx(r0, rel=1e-12)
    assert drop(1e-5) / 1e-5 == pytest.approx(r0 * 1.0667, rel=1e-3)


def test_windowed_source_is_seeded_zero_outside_its_windows_and_white_inside():
    ends = [60_000_000 + k * 100_000_000 for k in range(2, 202)]
    pts = noise.windowed_noise_pwl(ends, 410, 13_670, 4.0e-4, 9109)
    assert pts == noise.windowed_noise_pwl(ends, 410, 13_670, 4.0e-4, 9109)  # the same seed, the same source
    assert pts != noise.windowed_noise_pwl(ends, 410, 13_670, 4.0e-4, 9110)
    t = np.array([p[0] for p in pts])
    v = np.array([p[1] for p in pts])
    assert np.all(np.diff(t) > 0)
    fs = np.round(t * 1e15).astype(np.int64)
    inside = np.zeros(len(fs), bool)
    for e in ends:
        inside |= (fs > e - 410 * 13_670) & (fs <= e)
        assert e in set(fs.tolist()) and (e + 13_670) in set(fs.tolist())
    assert np.all(v[~inside] == 0.0)
    assert np.std(v[inside]) == pytest.approx(4.0e-4, rel=0.02)  # 82000 values: 0.25 % rms error
    with pytest.raises(ValueError):
        noise.windowed_noise_pwl([10_000_000, 11_000_000], 410, 13_670, 1e-4, 1)  # windows overlap


def test_the_whole_chain_on_an_independently_simulated_rc():
    """The source as the bench writes it, through a plain RC simulated by scipy (first-order hold: the PWL's
    linear interpolation), read as the bench reads: the corrected figure finds C, the uncorrected one reads
    about NT/(2 tau) high."""
    r, c, temp_c = 273.0, 0.504e-12, 26.85
    plan = lab9.ktc_plan(level(r), 0.5e-12, 52.1e-15, 0.1, temp_c, False)
    rc = signal.lti([1.0], [r * c, 1.0])
    reads = []
    for d in plan.decks:
        pts = plan.pwl(d)
        n = plan.steps_per_window + 1
        for w in range(len(d["ends_fs"])):
            chunk = pts[1 + w * (n + 1): 1 + w * (n + 1) + n]  # the window: its start (0) to its end
            tt = np.array([p[0] for p in chunk])
            _, y, _ = signal.lsim(rc, np.array([p[1] for p in chunk]), tt - tt[0], interp=True)
            idx = plan.steps_per_window - plan.spacing_steps * np.arange(plan.reads_per_window - 1, -1, -1)
            reads.append(y[idx])
    k = lab9.ktc_figures(np.array(reads), plan)
    assert k["n"] == lab9.N_FULL
    assert k["c_node_f"] == pytest.approx(c, rel=3 * k["rel_se"])  # 3 sigma: 6.7 % at 4032 reads
    assert k["c_raw_f"] / k["c_node_f"] == pytest.approx(1 / noise.interpolated_source_rc_variance_ratio(
        plan.nt_s / (r * k["c_node_f"])), rel=1e-9)
    assert abs(k["lag1"]) < 0.1  # reads 3 tau apart: exp(-3) = 0.05


def test_static_bench_gives_ron_and_the_gains_at_the_level():
    splan = lab4.static_plan(True, (0.4, 1.4))
    t = np.arange(0, (len(splan["periods"]) + 1) * 100e-9, 0.05e-9)
    out = np.zeros_like(t)
    for k, p in enumerate(splan["periods"]):  # period k tracks from 10 to 60 ns and holds until 110 ns
        m = (t >= k * 100e-9 + 10e-9) & (t < (k + 1) * 100e-9 + 10e-9)
        ph = (t[m] - k * 100e-9) * 1e9
        held = p - 0.004 * (p - 0.9) - 0.009  # a pedestal of slope -4 mV/V: held gain 0.996
        out[m] = np.where(ph < 60, p, held)
        if k in splan["level_periods"]:
            out[m] = np.where((ph > 30.5) & (ph < 50.0), out[m] - lab9.LAB.probe_a * 300.0, out[m])
    f = lab9.static_level_figures(t, out, splan["levels"], splan["level_periods"], 0.9, lab9.LAB.probe_a)
    assert f["ron_ohm"] == pytest.approx(300.0, rel=1e-9) and f["held_gain"] == pytest.approx(0.996, abs=1e-12)
    # the drop read with another probe current than the one drawn is another resistance: the current is the lab's
    f2 = lab9.static_level_figures(t, out, splan["levels"], splan["level_periods"], 0.9, 2 * lab9.LAB.probe_a)
    assert f2["ron_ohm"] == pytest.approx(150.0, rel=1e-9)
    with pytest.raises(BenchError):
        lab9.static_level_figures(t, out, splan["levels"], splan["level_periods"], 1.4, lab9.LAB.probe_a)  # no level above


def test_plan_sizes_the_source_from_ron_and_reads_in_track():
    plan = plan_for()
    assert plan.feasible and plan.nt_fs == round(273.4 * 0.5e-12 * 1e15 / lab9.NT_PER_TAU)
    assert plan.na_v == pytest.approx(math.sqrt(2 * measure.BOLTZMANN * 300.15 * 273.4 / plan.nt_s))
    assert plan.reads_per_window == 12 and plan.steps_per_window == lab9.NT_PER_TAU * (8 + 3 * 11)
    assert [d["seed"] for d in plan.decks] == [9109] and plan.decks[0]["reads"] == lab9.N_SHORT
    assert [d["seed"] for d in plan_for(short=False).decks] == [9109, 10109, 11109, 12109]
    assert plan_for(short=False).decks[0]["ends_fs"] == plan.decks[0]["ends_fs"]  # short form = first full deck
    times = plan.read_times_s(plan.decks[0])
    assert times.shape == (84, 12)
    for k, row in enumerate(times):  # the last read at the start of the sampling edge, the reference's window
        p = lab4.PRIME_PERIODS + k  # (41 tau, 7 ns) after the static bench's Ron probe (30-50 ns)
        assert row[-1] == pytest.approx((p * 100 + 60 - 0.05) * 1e-9, abs=1e-18)
        assert row[0] - plan.lead_s >= (p * 100 + lab4.PROBE_TO_NS) * 1e-9
    assert plan.lead_s == pytest.approx(8 * 273.4 * 0.5e-12, rel=1e-3)
    d = plan.decks[0]  # after the last window, the deck's own gain (two periods) and Ron probe (two more)
    last = lab4.PRIME_PERIODS + 83
    assert d["gain_periods"] == [last + 1, last + 2] and d["probe_periods"] == [last + 3, last + 4]
    gain = plan.gain_pwl(d)
    assert [v for _, v in gain] == [0.0, 0.0, -lab9.GAIN_DV, -lab9.GAIN_DV, lab9.GAIN_DV, lab9.GAIN_DV, 0.0]
    assert gain[1][0] == pytest.approx(((last + 1) * 100 + 5) * 1e-9)  # changed in hold, before its track
    assert list(plan.gain_times_s(d)) == pytest.approx([((last + k) * 100 + 59.95) * 1e-9 for k in (1, 2)])
    probe = plan.probe_pwl(d)
    assert max(i for _, i in probe) == lab9.SS_PROBE_A and min(i for _, i in probe) == -lab9.SS_PROBE_A
    on = [t for t, i in probe if i != 0]  # drawn in track only: 15 ns into the period to 1 ns before the edge
    assert on[0] == pytest.approx(((last + 3) * 100 + 15.5) * 1e-9) and on[-1] == pytest.approx(((last + 4) * 100 + 58.95) * 1e-9)
    assert list(plan.probe_times_s(d)) == pytest.approx([((last + k) * 100 + 58.85) * 1e-9 for k in (3, 4)])
    assert plan.tstop_s(d) == pytest.approx(((last + 4) * 100 + 60.95) * 1e-9)
    small = plan_for(c_drawn=30e-15)  # a node below the bound is planned on the bound
    assert small.c_plan_f == pytest.approx(LAB9.ktc_bound_ff() * 1e-15)
    track = (60 - 0.05 - lab9.WINDOW_FROM_NS) * 1e-9  # where a window may lie
    slow = plan_for(ron=2000.0, c_drawn=1e-12)  # tau 2 ns: fewer reads fit after a whole lead-in
    assert slow.feasible and slow.reads_per_window == 5 and slow.lead_s == pytest.approx(16e-9, rel=1e-3)
    slower = plan_for(ron=3500.0, c_drawn=2e-12)  # tau 7 ns: one read, a shorter lead-in (at least 5 tau)
    assert slower.feasible and slower.reads_per_window == 1 and 35e-9 <= slower.lead_s <= track
    for p_ in (slow, slower):
        assert p_.steps_per_window * p_.nt_s <= track
    for bad in (plan_for(ron=5000.0, c_drawn=2e-12), plan_for(ron=float("nan"))):  # tau 10 ns: 5 tau > 45 ns
        assert not bad.feasible and bad.reason  # the design's: the row fails with the reason


def test_read_out_must_be_in_track():
    t = np.linspace(0, 100e-9, 1001)
    clk = np.where((t > 10e-9) & (t < 60e-9), 1.8, 0.0)
    lab9.check_in_track(t, clk, np.array([[50e-9, 55e-9]]), 1.8)
    with pytest.raises(BenchError, match="not in track"):
        lab9.check_in_track(t, clk, np.array([[50e-9, 70e-9]]), 1.8)


def _noise_deck(p, extra=None):
    ctx = {**bench_context(LAB9, p, "tt", True), **(extra or {})}
    deck = lab9.noise_decks(plan_for(), 0.9)[0]
    return render("lab9_thinox/bench.sp.j2", {**ctx, **deck.context, "benches": list(deck.benches)}), ctx


def _subckt(text):
    return text[text.index(".subckt sampler"):text.index(".ends sampler")]


def test_noise_deck_runs_the_benches_own_sampler_before_and_after_layout():
    p = params()
    noise_deck, ctx = _noise_deck(p)
    bench = render("lab9_thinox/bench.sp.j2", {**ctx, "benches": list(LAB9.benches)})
    assert _subckt(noise_deck) == _subckt(bench)  # the sampler X1 as lab 9 simulates it
    assert "X1 in out clk clkb vdd vss sampler" in noise_deck
    assert "Vdc dc 0 DC 0.9" in noise_deck and "seed 9109" in noise_deck and "write ktc_0.raw" in noise_deck
    assert "Iprobe out 0 PWL(" in noise_deck and "Vgain ofs dc PWL(" in noise_deck and "Vnoise in ofs PWL(" in noise_deck
    assert noise_deck.count(".lib ") == 1 and noise_deck.splitlines()[0].startswith("* ")
    assert noise_deck == _noise_deck(p)[0]  # the same condition, the same deck
    # the measurement cache is keyed on stage 1's deck: it carries the noise template's digest
    assert f"sha256 {lab9.noise_template_digest()}" in bench
    extracted = {"sampler_netlist": ".subckt sampler in out clk clkb vdd vss\nR0 in out 1\nC0 out vss 0.5p\n.ends sampler\n"}
    post_noise, post_ctx = _noise_deck(p, extracted)
    post_bench = render("lab9_thinox/bench.sp.j2", {**post_ctx, "benches": list(LAB9.benches)})
    assert _subckt(post_noise) == _subckt(post_bench) and "C0 out vss 0.5p" in post_noise


def test_a_hold_capacitor_below_the_bound_can_be_graded():
    """The layout writer draws no hold capacitor below 0.09 pF; the wells do not depend on it."""
    assert LAB9.well_junctions(params(c_hold_pf=0.03)) == LAB9.well_junctions(params())
    assert LAB9.c_drawn_f(params("wrong_small_hold")) < LAB9.ktc_bound_ff() * 1e-15
    assert LAB9.c_drawn_f(params()) == pytest.approx(0.5e-12, rel=1e-3)


def test_row_and_planted_case():
    row = next(r for r in row_specs(LAB9.row_data()) if r.figure == "hold_cap_ktc_ff")
    assert (row.op, row.limit, row.unit) == (">=", 52.1, "fF")
    text = next(r for r in LAB9.row_data() if r["figure"] == "hold_cap_ktc_ff")["definition"]
    assert "noise" in text and "1008" in text and "as drawn" not in text
    planted = yaml.safe_load((CASES / "planted.yaml").read_text())
    assert {"lab": "lab9", "case": "wrong_small_hold", "row": "hold_cap_ktc_ff"} in planted


# ---------------------------------------------------------------- simulations (ngspice)

@pytest.fixture(scope="module")
def out(tmp_path_factory):
    return tmp_path_factory.mktemp("lab9_noise")


@pytest.mark.sim
def test_reference_at_tt_measures_the_drawn_hold_capacitor_and_its_node(out):
    """Independent of the noise: the drawn 0.5 pF (cap_mim_m3_1, 2.0 fF/um2) plus the switch's own capacitance
    on out (its drain junction, overlap and channel: at most 2 % of 0.5 pF for a 3 x 0.15 um switch; 4.2 fF
    measured by a charge pulse, hand analysis section 13.11). Tolerance: 3 standard errors of the figure
    (4.46 % at 1008 reads) either side, the parasitics' 2 % on the high side; the source's step is corrected
    and Ron at the level agrees with the small-signal Ron to 0.1 %."""
    report = grade("lab9", CASES / "lab9" / "reference.yaml", ["tt"], True, out / "reference", feedback="instructor")
    assert report.error is None
    row = next(r for r in report.rows if r.figure == "hold_cap_ktc_ff")
    ex = row.extra
    c_h, se = LAB9.c_drawn_f(params()) * 1e15, ex["rel_se_pct"] / 100
    assert se == pytest.approx(2 / math.sqrt(2 * (lab9.N_SHORT - 1)), rel=0.02)
    assert c_h * (1 - 3 * se) <= ex["c_node_ff"] <= c_h * 1.02 * (1 + 3 * se)
    assert row.value == pytest.approx(ex["c_node_ff"] * 300 / 300.15, rel=1e-6) and row.passed
    assert ex["reads"] == lab9.N_SHORT and abs(ex["gain"] - 1) < 1e-3
    assert ex["nt_over_tau"] == pytest.approx(c_h / ex["c_node_ff"] / lab9.NT_PER_TAU, rel=1e-3)
    assert ex["correction"] == pytest.approx(noise.interpolated_source_rc_variance_ratio(ex["nt_over_tau"])
                                             * ex["ron_ohm"] / ex["ron_small_signal_ohm"], abs=1e-4)
    assert ex["ron_small_signal_ohm"] == pytest.approx(ex["ron_ohm"], rel=0.01)  # 27 mV of probe: 0.1 % apart
    # the same in volts: the input-referred rms against kT/C of the drawn capacitor (91.0 uV)
    assert ex["rms_uv"] / ex["gain"] == pytest.approx(measure.ktc_noise_v(c_h * 1e-15) * 1e6, rel=1.5 * 3 * se)


@pytest.mark.sim
def test_planted_small_hold_capacitor_fails_with_a_measured_value(out):
    report = grade("lab9", CASES / "lab9" / "wrong_small_hold.yaml", ["tt"], True, out / "small", feedback="instructor")
    assert_caught(report, "hold_cap_ktc_ff")
    row = next(r for r in report.rows if r.figure == "hold_cap_ktc_ff")
    assert 30.0 * (1 - 3 * 0.0446) <= row.value <= 30.0 * 1.2 * (1 + 3 * 0.0446)  # 30 fF and its switch's node
