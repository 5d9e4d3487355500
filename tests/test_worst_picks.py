"""Every worst, least or greatest value a lab picks and grades or reports, on unequal synthetic inputs given in both
orders: a pick whose min and max change places (or whose `>` becomes `<`) fails here. Each lab's measurement runs
on waveforms written here (lodge.waves.read is replaced by a lookup of them), never on a simulator's.

Picks inside lodge.measure and lodge.noise, and the junction and stress picks of labs 4, 8 and 9 that other tests
already catch when swapped, are not repeated here."""
from pathlib import Path

import numpy as np
import pytest

from conftest import case_path
from lodge import netlist, plots, waves
from lodge.labs import CornerResult, lab2, lab3, lab4, lab5, lab8
from lodge.labs.timing import PERIOD_NS, fft_plan, sampling_instant_ns
from lodge.params import load_params

ORDERS = [pytest.param(1, id="as-written"), pytest.param(-1, id="reversed")]


def _params(lab_mod, lab_id):
    return load_params(lab_mod.LAB.param_schema(), case_path(lab_id, "reference"))


def _record(nodes: dict, t_end: float, extra_times=()) -> dict:
    """A waveform record: each node either piecewise linear through its (t, v) points or a function of time,
    all on one time axis holding every node's breakpoints (so reading a node anywhere is exact)."""
    times = {0.0, float(t_end), *map(float, extra_times)}
    for v in nodes.values():
        if not callable(v):
            times |= {float(t) for t, _ in v}
    t = np.array(sorted(times))
    out = {"time": t}
    for name, v in nodes.items():
        if callable(v):
            out[name] = np.asarray(v(t), dtype=float) + 0 * t
        else:
            pts = sorted(v)
            out[name] = np.interp(t, [p[0] for p in pts], [p[1] for p in pts])
    return out


def _serve(monkeypatch, files: dict):
    """lodge.waves.read hands back the record named like the file the lab asks for."""
    monkeypatch.setattr(waves, "read", lambda path: files[Path(path).name])


def _held_at(periods_values: dict) -> list:
    """(t, v) points that hold each period's value where timing.held_level_values reads it (40 ns into hold)."""
    return [((sampling_instant_ns(k) + 40.0) * 1e-9, v) for k, v in periods_values.items()]


def _stat(x) -> float:
    x = np.asarray(x, dtype=float)
    return abs(x.mean()) + 3 * x.std(ddof=1)


# Monte Carlo differences (V) at three levels: the second has the largest |mean| + 3 sigma (one seed far out), the
# first the largest |mean| (a pick on the mean alone would take it), the last the smallest of both.
def _mc_columns(n_seeds: int) -> list:
    far = np.zeros(n_seeds)
    far[-1] = 4e-3
    return [np.full(n_seeds, 2e-3), far, np.full(n_seeds, -1e-3)]


def _mc_matrix(n_seeds: int, order: int) -> tuple[np.ndarray, int, int]:
    """(seeds x levels, the worst level's index, the worst seed's row): the worst level first or last, and its far
    seed first or last, by order."""
    a, far, c = _mc_columns(n_seeds)
    if order == 1:
        d = np.column_stack([far, a, c])
        return d, 0, n_seeds - 1
    d = np.column_stack([c, a, far[::-1]])
    return d, 2, 0


# ---------------------------------------------------------------- lab 2
@pytest.mark.parametrize("order", ORDERS)
def test_lab2_grades_the_lowest_bandwidth_and_the_larger_settling_error(monkeypatch, order):
    """Guards lab2.Lab2.measure's `min(bws)` (bandwidth_mhz: the worst of three DC levels) and `max(errors)`
    (settling_error_mv: the larger of the two steps' errors)."""
    params = _params(lab2, "lab2")
    fall_s = params["clk_fall_ns"] * 1e-9
    lo, hi = lab2.SPAN
    f = np.logspace(5, 11, 601)
    corners = [4e8, 6e7, 1.5e9][::order]
    files = {f"bw_{k}.raw": {"frequency": f, "v(aout)": 1 / (1 + 1j * f / fc)} for k, fc in enumerate(corners)}
    vin = np.linspace(0, 3.3, 67) - lab2.PROBE_V / 2
    files["ron.raw"] = {"v(rin)": vin, "i(vprobe_n)": -lab2.PROBE_V / (300 + 50 * vin),
                        "i(vprobe_tg)": -lab2.PROBE_V / (200 + 10 * vin)}
    e_up, e_down = (1e-3, 4e-3)[::order]  # what is left of the step up and of the step down
    t_up, t_down = (sampling_instant_ns(k) * 1e-9 - fall_s / 2 for k in (1, 2))
    plan = fft_plan(True)
    held_t = np.array(plan.held_times_s())
    sine = lambda t: 1.5 + np.sin(2 * np.pi * plan.fin_hz * t)  # noqa: E731
    files["tran.raw"] = _record({"v(sout)": [(0.0, lo), (t_up, hi - e_up), (t_down, lo + e_down)],
                                 "v(fout_tg)": sine, "v(fout_n)": sine}, plan.stop_ns * 1e-9, held_t)
    _serve(monkeypatch, files)
    res = lab2.LAB.measure(Path("run"), params, "tt", True)
    assert res.figures["bandwidth_mhz"] == pytest.approx(60.0, rel=3e-3)  # 60 MHz, not 400 or 1500
    assert "bandwidth_mhz" not in res.extras  # a -3 dB point in the sweep: no lower bound
    assert res.figures["settling_error_mv"] == pytest.approx(4.0, rel=1e-9)


# ---------------------------------------------------------------- lab 3
def _lab3_measured(monkeypatch, order):
    params = _params(lab3, "lab3")
    levels = np.array(lab3.LEVELS)
    idx = range(lab3.PRIME, lab3.PRIME + len(levels))
    ped = np.array([-0.4e-3, 0.9e-3, -1.3e-3, 0.2e-3, 0.6e-3])
    nominal = {f"v({n})": _held_at({k: 1.0 for k in idx}) for n in ("out_fn", "out_fp", "out_fn0", "out_fp0")}
    nominal["v(out_l)"] = _held_at({k: v + p for k, v, p in zip(idx, levels, ped)})
    nominal["v(out_nd)"] = _held_at({k: v + 10 * p for k, v, p in zip(idx, levels, ped)})
    t_end = (len(levels) + lab3.PRIME) * PERIOD_NS * 1e-9 + 10e-9
    files = {"nominal.raw": _record(nominal, t_end)}
    seeds = lab3.SEEDS_SHORT
    d, worst, far_row = _mc_matrix(len(seeds), order)
    in_p, in_m = lab3.mc_inputs()
    mc_idx = list(range(lab3.PRIME, lab3.PRIME + len(lab3.MC_LEVELS)))
    for row, seed in enumerate(seeds):
        files[f"mc_{seed}.raw"] = _record(
            {"v(out_p)": _held_at({k: in_p[j] + d[row, j] for j, k in enumerate(mc_idx)}),
             "v(out_m)": _held_at({k: in_m[j] for j, k in enumerate(mc_idx)})}, t_end)
    _serve(monkeypatch, files)
    return params, lab3.LAB.measure(Path("run"), params, "tt", True), d, worst, seeds[far_row]


@pytest.mark.parametrize("order", ORDERS)
def test_lab3_grades_the_monte_carlo_level_where_mean_plus_3sigma_is_largest(monkeypatch, order):
    """Guards lab3.Lab3.measure's `measure.largest_abs_index` over the levels' |mean| + 3 sigma
    (pedestal_mc_mean_3sigma_mv and its level) and the `np.argmax` naming the worst seed in its detail."""
    _, res, d, worst, far_seed = _lab3_measured(monkeypatch, order)
    stats = [_stat(d[:, j]) for j in range(d.shape[1])]
    assert max(stats) == stats[worst] and min(stats) < stats[worst]
    assert res.figures["pedestal_mc_mean_3sigma_mv"] == pytest.approx(1e3 * stats[worst], rel=1e-6)
    assert res.extras["pedestal_mc_mean_3sigma_mv"]["level_v"] == lab3.MC_LEVELS[worst]
    assert res.extras["pedestal_mc_mean_3sigma_mv"]["worst_seed"] == far_seed
    assert res.figures["pedestal_mv"] == pytest.approx(1.3, rel=1e-6)  # the largest |pedestal| of the five


@pytest.mark.parametrize("order", ORDERS)
def test_lab3_notes_and_histogram_show_the_worst_monte_carlo_level(monkeypatch, tmp_path, order):
    """Guards the `measure.largest_abs_index` picks of lab3.Lab3.notes_md (the mean and sigma it reports) and of
    lab3.Lab3.plots (the level whose histogram it draws)."""
    params, res, d, worst, _ = _lab3_measured(monkeypatch, order)
    notes = lab3.LAB.notes_md(params, {"tt": res})
    mean, sigma = 1e3 * d[:, worst].mean(), 1e3 * d[:, worst].std(ddof=1)
    assert f"| {mean:.4f} | {sigma:.4f} |" in notes  # 0.5 mV and 1.4142 mV: the far seed's level
    drawn = {}
    monkeypatch.setattr(plots, "xy", lambda *a, **k: tmp_path / "xy.png")
    monkeypatch.setattr(plots, "histogram", lambda data, path, *a, **k: drawn.update(data) or path)
    lab3.LAB.plots(params, {"tt": res}, tmp_path)
    assert list(drawn) == [f"tt, P at {lab3.MC_LEVELS[worst]:g} V"]
    assert np.allclose(drawn[f"tt, P at {lab3.MC_LEVELS[worst]:g} V"], 1e3 * d[:, worst])


# ---------------------------------------------------------------- lab 4 (and lab 9, which inherits it)
@pytest.mark.parametrize("order", ORDERS)
def test_lab4_grades_the_larger_settling_error_and_the_largest_pedestal(monkeypatch, order):
    """Guards lab4.Lab4.measure's `max(errs)` (settling_error_mv over the two full-scale steps) and its
    `measure.largest_abs_index(ped)` (pedestal_mv and the level it is read at)."""
    params = _params(lab4, "lab4")
    fall_s = params["clk_fall_ns"] * 1e-9
    splan = lab4.static_plan(True, lab4.LAB.block.span)
    errs = [1e-3, 4e-3][::order]
    sign = {k: -1 if splan["periods"][k] > 1.5 else 1 for k in splan["settle_periods"]}
    out = [(0.0, splan["periods"][0])]
    out += [(sampling_instant_ns(k) * 1e-9 - fall_s / 2, splan["periods"][k] + sign[k] * e)
            for k, e in zip(splan["settle_periods"], errs)]
    ped = np.array([-0.027, -0.031, 0.012, -0.048, 0.030])[::order]
    for k, level, p in zip(splan["level_periods"], splan["levels"], ped):
        out += [((k * PERIOD_NS + lab4.PROBE_FROM_NS - 1.0) * 1e-9, level),
                ((k * PERIOD_NS + lab4.PROBE_TO_NS - 1.0) * 1e-9, level - 400.0 * lab4.PROBE_A),
                ((sampling_instant_ns(k) + 40.0) * 1e-9, level + p)]
    files = {"static.raw": _record({"v(out)": out}, len(splan["periods"]) * PERIOD_NS * 1e-9 + 10e-9)}
    plan = fft_plan(True)
    sine = lambda t: 1.5 + np.sin(2 * np.pi * plan.fin_hz * t)  # noqa: E731
    files["fft.raw"] = _record({n: sine for n in ("v(out)", "v(in)", "v(x1.gate)", "v(clk)")}, plan.stop_ns * 1e-9,
                               plan.held_times_s())
    t_ft = np.linspace(0, lab4.FEEDTHROUGH_PERIODS / plan.fin_hz, 501)
    files["feedthrough.raw"] = {"time": t_ft, "v(out)": 1.5 + 1e-4 * np.sin(2 * np.pi * plan.fin_hz * t_ft)}
    _serve(monkeypatch, files)
    monkeypatch.setattr(lab4.LAB, "_stress_and_bias", lambda *a, **k: None)  # each has its own test below
    monkeypatch.setattr(lab4.LAB, "_monte_carlo", lambda *a, **k: None)
    res = lab4.LAB.measure(Path("run"), params, "tt", True)
    assert res.figures["settling_error_mv"] == pytest.approx(4.0, rel=1e-6)
    assert res.figures["pedestal_mv"] == pytest.approx(48.0, rel=1e-9)
    assert res.extras["pedestal_mv"]["level_v"] == splan["levels"][list(ped).index(-0.048)]


@pytest.mark.parametrize("order", ORDERS)
def test_lab4_monte_carlo_grades_the_level_where_mean_plus_3sigma_is_largest(monkeypatch, order):
    """Guards lab4.Lab4._monte_carlo's `measure.largest_abs_index` over the levels (pedestal_mc_mean_3sigma_mv
    and its level_v; lab 9 grades the same code)."""
    blk = lab4.LAB.block
    mplan = lab4.mc_plan(blk.span, blk.vcm)
    seeds = lab4.MC_SEEDS_SHORT
    d, worst, _ = _mc_matrix(len(seeds), order)
    t_end = len(mplan["periods"]) * PERIOD_NS * 1e-9 + 10e-9
    at_level = list(zip(mplan["level_periods"], mplan["levels"]))
    files = {f"mc_{seed}.raw": _record(
        {"v(out)": _held_at({k: lv + d[row, j] for j, (k, lv) in enumerate(at_level)}),
         "v(outm)": _held_at(dict(at_level))}, t_end)
        for row, seed in enumerate(seeds)}
    _serve(monkeypatch, files)
    res = CornerResult()
    lab4.LAB._monte_carlo(res, Path("run"), True)
    stats = [_stat(d[:, j]) for j in range(d.shape[1])]
    assert res.figures["pedestal_mc_mean_3sigma_mv"] == pytest.approx(1e3 * max(stats), rel=1e-6)
    assert res.extras["pedestal_mc_mean_3sigma_mv"]["level_v"] == mplan["levels"][worst]


SAMPLER_DECK = """.subckt sampler in out clk clkb vdd vss
XA na ga sa vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5
XB nb gb sb vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5
.ends sampler
"""


def _write_deck(run_dir: Path, text: str, order: int):
    """The first deck of a run as the stress rows read it: its two devices in the order given."""
    first, a, b, end = text.splitlines()
    (run_dir / "bench.sp").write_text("\n".join([first, a, b, end] if order == 1 else [first, b, a, end]) + "\n")


def _two_device_records(t, peaks: dict) -> list:
    """One record per entry of peaks ({device letter: its gate's peak}); every other node at 0 V, vdd 3.3 V."""
    zero = np.zeros_like(t)
    records = []
    for rec in peaks:
        w = {"time": t, **{f"v({n})": zero.copy() for n in ("in", "out", "clk", "clkb", "vss")}, "v(vdd)": zero + 3.3}
        for dev in "ab":
            for n in ("n", "s"):
                w[f"v(x1.{n}{dev})"] = zero.copy()
            w[f"v(x1.g{dev})"] = rec[dev] * np.sin(np.pi * t / t[-1])
        records.append(w)
    return records


@pytest.mark.parametrize("order", ORDERS)
def test_lab4_oxide_stress_grades_the_worst_device_and_reports_each_devices_worst(tmp_path, order):
    """Guards lab4.Lab4._stress_and_bias's `value > worst[key][0]` (gate_stress_*_v and the device named) and its
    per-device `max(...)` over the benches (the oxide-stress table of the notes)."""
    params = _params(lab4, "lab4")
    _write_deck(tmp_path, SAMPLER_DECK, order)
    t = np.linspace(0, 1e-6, 101)
    recs = _two_device_records(t, [{"a": 5.0, "b": 4.6}, {"a": 4.0, "b": 5.4}][::order])
    res = CornerResult()
    lab4.LAB._stress_and_bias(res, tmp_path, params, dict(zip(("static", "fft"), recs)))
    for key in ("vgs", "vgd", "vgb"):
        assert res.figures[f"gate_stress_{key}_v"] == pytest.approx(5.4, rel=1e-9)
        assert res.extras[f"gate_stress_{key}_v"]["device"] == "XB"  # gate peaks at 5.4 V in one bench
    assert res.data["stress"]["XA"]["vgs"] == pytest.approx(5.0, rel=1e-9)  # its worst bench, not its last
    assert res.data["stress"]["XB"]["vgd"] == pytest.approx(5.4, rel=1e-9)


# ---------------------------------------------------------------- lab 5
@pytest.mark.parametrize("order", ORDERS)
def test_lab5_reports_the_lowest_hold_node_over_every_transient_deck(monkeypatch, order):
    """Guards lab5.Lab5.measure's `node_min = min(node_min, float(np.min(...)))`: the hold node's lowest value over
    every deck of the full form (hold_node_min_v and the note that the drain junction clamps the held noise)."""
    params = _params(lab5, "lab5")
    ron, fc, tperv = 2000.0, 1.6e8, 10e-9
    sz = {"tdelv": 1e-9, "tperv": tperv, "ntv": 0.1e-9, "ron": ron, "onoise_total": 9e-5}
    files = {"sizing.raw": {k: np.array([v]) for k, v in sz.items()}}
    f = np.logspace(3, 16, 261)
    files["noise_spectrum.raw"] = {"frequency": f, "onoise_spectrum": np.sqrt(4e-17 / (1 + (f / fc) ** 2))}
    gt = lab5.held_times(sz, lab5.GAIN_SAMPLES)
    files["gain.raw"] = _record({"v(clk)": [(0.0, 0.0)], "v(glo)": [(0.0, 0.498)], "v(ghi)": [(0.0, 0.502)]},
                                gt[-1] + tperv, gt)
    lows = [0.1, -0.35, -0.05, 0.2][::order]  # one dip per deck, between two held samples
    rng = np.random.default_rng(3)
    counts = lab5.deck_samples(False)
    assert len(counts) == len(lows)
    for k, (n, low) in enumerate(zip(counts, lows)):
        times = lab5.held_times(sz, n)
        dip = times[10] + tperv / 2
        t = np.sort(np.concatenate([[0.0, dip, times[-1] + tperv], times]))
        v = 0.5 + 1e-4 * rng.standard_normal(len(t))
        v[t == dip] = low
        files[f"held_{k}.raw"] = {"time": t, "v(clk)": np.zeros_like(t), "v(tout)": v}
    _serve(monkeypatch, files)
    res = lab5.LAB.measure(Path("run"), params, "tt", False)
    assert res.extras["noise_tran_vs_ktc_pct"]["hold_node_min_v"] == -0.35
    assert "-0.35 V" in res.notes["noise_c_equiv_ff"]


# ---------------------------------------------------------------- lab 8
@pytest.mark.parametrize("order", ORDERS)
def test_lab8_grades_the_largest_differential_pedestal_and_settling_error(monkeypatch, order):
    """Guards lab8.Lab8.measure's `max(abs(v) for v in ped_dm)` (pedestal_diff_mv over the common levels), its
    per-side `max(...)` over the levels and `max(errs.values())` over the sides (settling_error_mv, and each
    side's worst in its detail)."""
    params = _params(lab8, "lab8")
    vcmb = lab8.vcm("vcmb")
    st = lab8.static_plan(True, lab8.block().vcm)
    periods = st["periods"]
    ped_dm = dict(zip(st["cm_idx"], [0.3e-3, -0.9e-3, 0.5e-3][::order]))
    held = {"p": {}, "m": {}}
    for k, (a, b) in enumerate(periods):
        diff = (a - b) + ped_dm.get(k, 0.0)
        held["p"][k], held["m"][k] = 1.5 + diff / 2, 1.5 - diff / 2
    settled = range(lab8.PRIME_PERIODS, len(periods))
    err_p = [0.1e-3, 0.2e-3, 0.7e-3, 0.1e-3, 0.3e-3, 0.2e-3]
    err_m = [0.2e-3, 0.4e-3, 0.1e-3, 0.3e-3, 0.1e-3, 0.2e-3]
    errs = {"p": err_p[::order], "m": err_m[::order]} if order == 1 else {"p": err_m[::-1], "m": err_p[::-1]}
    nodes = {}
    for s, sfx, _, out in lab8.SIDES:
        pts = [(0.0, held[s][0])] + _held_at(held[s])
        nodes[f"v({out})"] = pts
        tops = []
        for k, e in zip(settled, errs[s]):
            t_edge = lab8.sampling_edge_ns(params, k) * 1e-9
            v_out = np.interp(t_edge, [p[0] for p in pts], [p[1] for p in pts])
            tops.append((t_edge, v_out + periods[k][0 if s == "p" else 1] - vcmb + e))
        nodes[f"v(x1.top{sfx})"] = tops
    files = {"static.raw": _record(nodes, len(periods) * PERIOD_NS * 1e-9 + 10e-9)}
    plan = fft_plan(True)
    files["fft.raw"] = _record({"v(outp)": lambda t: 1.5 + 0.5 * np.sin(2 * np.pi * plan.fin_hz * t),
                                "v(outm)": lambda t: 1.5 - 0.5 * np.sin(2 * np.pi * plan.fin_hz * t)},
                               plan.stop_ns * 1e-9, plan.held_times_s())
    t_ft = np.linspace(0, 7 / plan.fin_hz, 701)
    files["feedthrough.raw"] = {"time": t_ft, "v(outp)": 1.5 + 1e-4 * np.sin(2 * np.pi * plan.fin_hz * t_ft),
                                "v(outm)": np.full_like(t_ft, 1.5)}
    _serve(monkeypatch, files)
    for part in ("_stress", "_noise", "_monte_carlo"):  # each read elsewhere; _stress and _monte_carlo below
        monkeypatch.setattr(lab8.LAB, part, lambda *a, **k: None)
    res = lab8.LAB.measure(Path("run"), params, "tt", True)
    assert res.figures["pedestal_diff_mv"] == pytest.approx(0.9, rel=1e-6)
    assert res.figures["settling_error_mv"] == pytest.approx(0.7, rel=1e-6)
    worst_side = "p" if order == 1 else "m"
    assert res.extras["settling_error_mv"][f"side_{worst_side}_mv"] == pytest.approx(0.7, rel=1e-6)
    assert res.extras["settling_error_mv"][f"side_{'m' if order == 1 else 'p'}_mv"] == pytest.approx(0.4, rel=1e-6)


BP_DECK = """.subckt bpsampler inp inm outp outm clk clkb clke clkh vcmb vcmt vdd vss
XA na ga sa vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5
XB nb gb sb vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5
.ends bpsampler
"""


@pytest.mark.parametrize("order", ORDERS)
def test_lab8_oxide_stress_grades_the_worst_device_and_reports_each_devices_worst(tmp_path, order):
    """Guards lab8.Lab8._stress's `value > worst[0]` (gate_stress_v and the device and voltage named) and its
    per-device `max(entry[key], value)` over the three benches (the oxide-stress table of the notes)."""
    params = _params(lab8, "lab8")
    _write_deck(tmp_path, BP_DECK, order)
    t = np.linspace(0, 1e-6, 101)
    zero = np.zeros_like(t)
    recs = []
    for peaks in [{"a": 5.0, "b": 4.6}, {"a": 4.0, "b": 5.4}, {"a": 3.0, "b": 3.0}][::order]:
        w = {"time": t, **{f"v({n})": zero.copy() for n in netlist.probe_nodes(BP_DECK, "bpsampler", skip=("vss",))}}
        for dev in "ab":
            w[f"v(x1.g{dev})"] = peaks[dev] * np.sin(np.pi * t / t[-1])
            w[f"v(x1.s{dev})"] = zero + (1.0 if dev == "a" else 0.0)  # XA's Vgs below its Vgd and Vgb
        recs.append(w)
    res = CornerResult()
    lab8.LAB._stress(res, tmp_path, params, tuple(recs))
    assert res.figures["gate_stress_v"] == pytest.approx(5.4, rel=1e-9)
    assert res.extras["gate_stress_v"]["device"] in ("XB vgd", "XB vgs", "XB vgb")
    assert res.data["stress"]["XA"] == {"vgs": pytest.approx(4.0), "vgd": pytest.approx(5.0),
                                        "vgb": pytest.approx(5.0)}
    assert res.data["stress"]["XB"]["vgs"] == pytest.approx(5.4, rel=1e-9)


@pytest.mark.parametrize("order", ORDERS)
def test_lab8_monte_carlo_grades_the_worst_level_and_reports_the_least_rejections(monkeypatch, order):
    """Guards lab8.Lab8._monte_carlo's `measure.largest_abs_index` over the levels (pedestal_mc_mean_3sigma_mv, with
    that level's mean and sigma beside it) and the two reported least rejections, `min(cmrr_nominal)` and
    `min(mc_cmrr)` (nominal_db and mc_db of pedestal_cmrr_db's detail)."""
    vcmb, vcmt = lab8.vcm("vcmb"), lab8.vcm("vcmt")
    plan = lab8.mc_plan(lab8.block().vcm)
    seeds = lab8.SEEDS_SHORT
    d, worst, _ = _mc_matrix(len(seeds), order)
    ped_cm = np.array([-12e-3, -20e-3, -8e-3])[::order]  # the mean common-mode pedestal at each level
    levels = [plan["periods"][k][0] for k in plan["cm_idx"]]
    files = {}
    for row, seed in enumerate(seeds):
        base = {k: (vcmt + vcmb - lv) + c for k, lv, c in zip(plan["cm_idx"], levels, ped_cm)}
        files[f"mc_{seed}.raw"] = _record(
            {"v(outp)": _held_at({k: base[k] + d[row, j] / 2 for j, k in enumerate(plan["cm_idx"])}),
             "v(outm)": _held_at({k: base[k] - d[row, j] / 2 for j, k in enumerate(plan["cm_idx"])})},
            len(plan["periods"]) * PERIOD_NS * 1e-9 + 10e-9)
    _serve(monkeypatch, files)
    nominal = [55.0, 48.5, 61.0][::order]
    res = CornerResult()
    lab8.LAB._monte_carlo(res, Path("run"), True, vcmb, vcmt, nominal)
    stats = [_stat(d[:, j]) for j in range(d.shape[1])]
    assert res.figures["pedestal_mc_mean_3sigma_mv"] == pytest.approx(1e3 * max(stats), rel=1e-6)
    assert res.extras["pedestal_mc_mean_3sigma_mv"]["mean_mv"] == pytest.approx(1e3 * d[:, worst].mean(), abs=1e-4)
    assert res.extras["pedestal_mc_mean_3sigma_mv"]["sigma_mv"] == pytest.approx(1e3 * d[:, worst].std(ddof=1),
                                                                                  abs=1e-4)
    mc_db = [20 * np.log10(abs(c) / s) for c, s in zip(ped_cm, stats)]
    assert max(mc_db) - min(mc_db) > 3  # unequal rejections
    assert res.extras["pedestal_cmrr_db"]["nominal_db"] == 48.5
    assert res.extras["pedestal_cmrr_db"]["mc_db"] == pytest.approx(round(min(mc_db), 2), abs=1e-9)


ISO_DECK = """.subckt sampler in out clk clkb vdd vss
XA na ga sa pa sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5
XB nb gb sb pb sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5
.ends sampler
"""


def _well_records(t, peaks: list, nodes) -> list:
    """One record per entry of peaks ({device letter: its well's peak above its source, after the first
    period}); every other node at 0 V, vdd 3.3 V."""
    zero = np.zeros_like(t)
    late = np.clip((t - 200e-9) / 100e-9, 0, 1) * np.sin(np.pi * t / t[-1]) ** 2
    out = []
    for rec in peaks:
        w = {"time": t, **{f"v({n})": zero.copy() for n in nodes}, "v(vdd)": zero + 3.3}
        for dev in "ab":
            w[f"v(x1.p{dev})"] = rec[dev] * late
        out.append(w)
    return out


@pytest.mark.parametrize("order", ORDERS)
def test_lab4_well_forward_bias_grades_the_worst_junction_of_every_bench(tmp_path, order):
    """Guards lab4.Lab4._stress_and_bias's `v > bias[group][0]`: two nfets in isolated wells, each worst in another
    bench, devices and benches in both orders: the larger forward bias (0.35 V, XB) is graded, never the last
    read or the smaller."""
    params = _params(lab4, "lab4")
    _write_deck(tmp_path, ISO_DECK, order)
    t = np.linspace(0, 1e-6, 201)
    nodes = ("in", "out", "clk", "clkb", "vss") + tuple(f"x1.{n}{d}" for n in "ngs" for d in "ab")
    recs = _well_records(t, [{"a": 0.25, "b": 0.1}, {"a": 0.05, "b": 0.35}][::order], nodes)
    res = CornerResult()
    lab4.LAB._stress_and_bias(res, tmp_path, params, dict(zip(("static", "fft"), recs)))
    assert res.figures["well_forward_bias_v"] == pytest.approx(0.35, rel=1e-3)
    assert res.extras["well_forward_bias_v"]["junction"].startswith("XB")


BP_ISO_DECK = ISO_DECK.replace(".subckt sampler in out clk clkb vdd vss",
                               ".subckt bpsampler inp inm outp outm clk clkb clke clkh vcmb vcmt vdd vss") \
    .replace(".ends sampler", ".ends bpsampler")


@pytest.mark.parametrize("order", ORDERS)
def test_lab8_well_forward_bias_grades_the_worst_junction_of_every_bench(tmp_path, order):
    """Guards lab8.Lab8._stress's `fb > forward[0]`: as for lab 4, over lab 8's three benches, in both orders."""
    params = _params(lab8, "lab8")
    _write_deck(tmp_path, BP_ISO_DECK, order)
    t = np.linspace(0, 1e-6, 201)
    nodes = netlist.probe_nodes(BP_ISO_DECK, "bpsampler", skip=("vss",))
    recs = _well_records(t, [{"a": 0.25, "b": 0.1}, {"a": 0.05, "b": 0.35}, {"a": 0.0, "b": 0.0}][::order], nodes)
    res = CornerResult()
    lab8.LAB._stress(res, tmp_path, params, tuple(recs))
    assert res.figures["well_forward_bias_v"] == pytest.approx(0.35, rel=1e-3)
    assert res.extras["well_forward_bias_v"]["device"].startswith("XB")
