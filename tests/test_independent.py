"""Graded figures against benches of their own. Each bench here is written in this file, not from the lab's
template: its own clock (another phase), its own stimulus and probe timing, its own read-out instants, spectrum
and Ron extraction, on the same models and the same netlist (the block's subcircuit with its junction lines).
It reads ngspice's own text output (wrdata), not the grader's waveform reader or measurements. Tolerances are
tight enough to catch a factor of 2, the wrong clock edge, a probe of the wrong sense and min for max.

Covered (README names the two figures compared only where they are large, and why): the bootstrapped samplers of
labs 4 and 9 (blocks bootstrap33 and thinox18, tt) before layout and after it (labs 7 and 9_layout: the reference's
extracted netlist): pedestal and its nonlinearity, Ron variation, SFDR, hold feedthrough, oxide stress and
junction forward bias (every FET line of the simulated subcircuit parsed here, each read at its own terminal
nodes), the pair's Monte Carlo pedestal of labs 4 and 7 (this file's own seeds), lab 9's hold capacitance (by
charge); lab 4's settling on a slow switch; lab 2's transmission gate at tt: Ron max, bandwidth, SFDR, and settling
on the reference and on the planted narrow switch; lab 3's pedestal and Monte Carlo (its reference and planted
gates) at tt; lab 8 before and after layout: gain error, differential SFDR, hold feedthrough, oxide stress, well
forward bias, Monte Carlo, pedestal CMRR, noise and settling, and its differential pedestal and CMRR on the planted
hold-capacitor mismatch, its settling on the planted late bottom-plate switch, at tt."""
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from conftest import grade_case
from lodge import labs
from lodge.models import library
from lodge.params import load_params
from lodge.paths import CASES

T_NS = 100.0  # 10 MS/s
TRACK_FROM_NS, TRACK_NS = 5.0, 50.0  # this bench's clock: high from 5 to 55 ns of each period (the grader's: 10-60)
PERIODS_PER_LEVEL = 3  # the pedestal and Ron are read in the last period of each level (the first ones settle)
PROBE_FROM_NS, PROBE_TO_NS = 20.0, 45.0  # into the track phase
# Per lab: supply, five DC levels over the span, the Ron probe its row names, the sine (centre, amplitude).
BENCH = {"lab4": {"vdd": 3.3, "levels": (0.5, 1.0, 1.5, 2.0, 2.5), "probe_a": 100e-6, "sine": (1.5, 1.0)},
         "lab9": {"vdd": 1.8, "levels": (0.4, 0.65, 0.9, 1.15, 1.4), "probe_a": 50e-6, "sine": (0.9, 0.5)}}
# After layout: the layout lab, its circuit lab (whose setting above serves), and where its reference run is.
LAYOUT = {"lab7": "lab4", "lab9_layout": "lab9"}


def _reference(lab_id: str):
    """(circuit lab, its reference parameters, the grader's figures at tt, the sampler text to simulate): for a
    layout lab, its reference's post_ figures and extracted netlist (the layout tests' own run of it). The
    figures are by name, each row's detail under (name, "extra")."""
    circuit_id = LAYOUT.get(lab_id, lab_id)
    lab = labs.get(circuit_id)
    params = load_params(lab.param_schema(), CASES / circuit_id / "reference.yaml")
    if lab_id in LAYOUT:
        if lab_id == "lab7":
            import test_layout
            report, folder = test_layout.layout_case("reference", test_layout.SHORT), test_layout.OUT / "reference"
        else:
            import test_lab9
            report, folder = test_lab9.laid_out("reference"), test_lab9.OUT / "lab9_layout" / "reference"
        rows = {r.figure[len("post_"):]: r for r in report.rows if r.corner == "tt" and r.figure.startswith("post_")}
        sampler = (folder / "pex" / "sampler_rc.spice").read_text()
    else:
        rows = {r.figure: r for r in grade_case(lab_id, "reference").rows if r.corner == "tt"}
        sampler = lab.sampler_text(params)
    graded = {f: r.value for f, r in rows.items()} | {(f, "extra"): r.extra or {} for f, r in rows.items()}
    return lab, params, graded, sampler


def _fets(sampler: str) -> list[tuple]:
    """(model, drain, gate, source, bulk) of every FET line of the subcircuit text, as written (extracted terminals
    such as pb.t4 included)."""
    out = []
    for line in sampler.splitlines():
        words = [w for w in line.split() if "=" not in w]
        if words and words[0][0] in "Xx" and "fet" in words[-1]:
            out.append((words[-1], *words[1:5]))
    return out


PORTS = ("in", "out", "clk", "clkb", "vdd", "vss")


def _top(node: str, ports: tuple = PORTS) -> str:
    return node if node in ports else f"x1.{node}"


def _deck(lab, params, sampler: str, sources: str, stop_ns: float, vdd: float, clocked: bool = True,
          control: list | None = None) -> str:
    """clocked False: the switch held in hold from t = 0 (clk at 0 V, clkb at the supply, DC sources). control:
    the analyses and writes, in place of one transient that writes every FET terminal to out.txt."""
    rise, fall = params["clk_rise_ns"], params["clk_fall_ns"]
    high = TRACK_NS - (rise + fall) / 2
    d0 = TRACK_FROM_NS - rise / 2
    return "\n".join([
        "* independent bench", f".lib {library()} tt", ".option temp=27",
        f".option reltol=1e-5 chgtol={lab.chgtol} method=gear",
        sampler.replace(".ends sampler", lab.junction_text(params) + "\n.ends sampler"),
        f"Vdd vdd 0 {vdd}", "Vss vss 0 0",
        f"Vclk clk 0 PULSE(0 {vdd} {d0}n {rise}n {fall}n {high}n {T_NS}n)" if clocked else "Vclk clk 0 0",
        f"Vclkb clkb 0 PULSE({vdd} 0 {d0}n {rise}n {fall}n {high}n {T_NS}n)" if clocked else f"Vclkb clkb 0 {vdd}",
        sources, "X1 in out clk clkb vdd vss sampler",
        ".control", "set wr_singlescale", "set wr_vecnames"] + (control or [
        f"tran 0.1n {stop_ns}n 0 0.2n", "wrdata out.txt " + " ".join(f"v({n})" for n in ["in", "out"] + sorted(
            {_top(n) for fet in _fets(sampler) for n in fet[1:]} - {"in", "out"}))]) + [".endc", ".end", ""])


def _run(tmp: Path, deck: str, table: str | None = "out.txt") -> np.ndarray | None:
    """The columns of the wrdata table `table`: time, then the vectors in the order written (v(in), v(out)
    first); None for a deck that writes its own tables."""
    tmp.mkdir(parents=True, exist_ok=True)
    (tmp / "deck.sp").write_text(deck)
    subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp, capture_output=True, text=True, timeout=3600, check=True)
    return np.loadtxt(tmp / table, skiprows=1) if table else None


def _named(tmp: Path, data: np.ndarray) -> dict:
    """{vector name: column} from wrdata's header line."""
    names = (tmp / "out.txt").read_text().splitlines()[0].split()
    return {n.lower(): data[:, k] for k, n in enumerate(names)}


def _staircase(periods: list) -> str:
    """PWL points of a level per period, each from 0.5 ns after its period starts (late in this bench's hold)."""
    return " ".join(f"{k * T_NS + (0.5 if k else 0)}n {v} {(k + 1) * T_NS}n {v}" for k, v in enumerate(periods))


def _sfdr_db(held, m: int) -> float:
    """This file's spectrum of coherently held samples: the signal bin m over the largest other bin, DC left out."""
    spectrum = np.abs(np.fft.rfft(held)) ** 2
    spectrum[0] = 0.0
    return float(10 * np.log10(spectrum[m] / np.max(np.delete(spectrum, m))))


def _at(data, t_ns):
    return float(np.interp(t_ns * 1e-9, data[:, 0], data[:, 2]))


@pytest.fixture(scope="module", params=sorted(BENCH) + sorted(LAYOUT))
def case(request, tmp_path_factory):
    """(lab id, circuit lab, parameters, sampler text, this bench's setting, the grader's tt figures, the static
    bench's pedestal and Ron per level)."""
    lab_id = request.param
    lab, params, graded, sampler = _reference(lab_id)
    b = BENCH[LAYOUT.get(lab_id, lab_id)]
    levels = b["levels"]
    # two priming periods, a full-scale step up and back (each arriving in hold: the junctions' worst event, a
    # well that runs ahead of the held value at the start of track), then the levels
    periods = [levels[0]] * 2 + [levels[-1], levels[0]] + [v for v in levels for _ in range(PERIODS_PER_LEVEL)]
    # each period's level from 0.5 ns after its start (late in this bench's hold) to its end
    vin = _staircase(periods)
    last = [4 + j * PERIODS_PER_LEVEL + PERIODS_PER_LEVEL - 1 for j in range(len(levels))]
    probe = ["0n 0"]
    for k in last:  # the probe current drawn from the hold node late in track
        t0, t1 = k * T_NS + TRACK_FROM_NS + PROBE_FROM_NS, k * T_NS + TRACK_FROM_NS + PROBE_TO_NS
        probe += [f"{t0}n 0", f"{t0 + 0.2}n {b['probe_a']}", f"{t1}n {b['probe_a']}", f"{t1 + 0.2}n 0"]
    sources = f"Vin in 0 PWL({vin})\nIprobe out 0 PWL({' '.join(probe)})"
    tmp = tmp_path_factory.mktemp(f"{lab_id}_static")
    data = _run(tmp, _deck(lab, params, sampler, sources, len(periods) * T_NS + 10, b["vdd"]))
    ped = np.array([_at(data, k * T_NS + TRACK_FROM_NS + TRACK_NS + 40.0) - v for k, v in zip(last, levels)])
    ron = np.array([(_at(data, k * T_NS + TRACK_FROM_NS + PROBE_FROM_NS - 1.0)
                     - _at(data, k * T_NS + TRACK_FROM_NS + PROBE_TO_NS - 0.5)) / b["probe_a"] for k in last])
    return lab_id, lab, params, sampler, b, graded, ped, ron, _named(tmp, data)


SFDR_N, SFDR_M, SFDR_SKIP = 64, 31, 2  # coherent: fin = m/n fs, m odd (the grader's short form, read here at
# its own instants)


@pytest.fixture(scope="module")
def sine(case, tmp_path_factory):
    """The full-span sine bench of the case: every vector this bench writes, by name."""
    lab_id, lab, params, sampler, b, *_ = case
    fin = SFDR_M / SFDR_N * 1e9 / T_NS
    centre, amplitude = b["sine"]
    tmp = tmp_path_factory.mktemp(f"{lab_id}_fft")
    data = _run(tmp, _deck(lab, params, sampler, f"Vin in 0 SIN({centre} {amplitude} {fin})",
                           (SFDR_SKIP + SFDR_N + 1) * T_NS, b["vdd"]))
    return _named(tmp, data)


@pytest.mark.sim
def test_pedestal_against_its_own_bench(case):
    lab_id, _, _, _, _, graded, ped, *_ = case
    largest = float(np.max(np.abs(ped))) * 1e3
    assert graded["pedestal_mv"] == pytest.approx(largest, rel=0.05, abs=0.2), (lab_id, ped, graded["pedestal_mv"])
    # the grader's figure is the largest |pedestal| of the levels, not the least: they differ here by far more
    assert float(np.min(np.abs(ped))) * 1e3 < 0.85 * graded["pedestal_mv"], (lab_id, ped)


@pytest.mark.sim
def test_pedestal_nonlinearity_against_its_own_bench(case):
    """The same static bench's pedestals: the largest deviation from the straight line through the end levels'
    (the grader's short-form levels are this bench's), against the grader's (10 %, and 0.02 mV); the least
    inner deviation is well below it (the figure is the largest, not the least)."""
    lab_id, _, _, _, b, graded, ped, *_ = case
    levels = np.array(b["levels"])
    line = ped[0] + (ped[-1] - ped[0]) * (levels - levels[0]) / (levels[-1] - levels[0])
    deviation = 1e3 * np.abs(ped - line)
    figure = graded["pedestal_nonlinearity_mv"]
    assert figure == pytest.approx(float(deviation.max()), rel=0.1, abs=0.02), (lab_id, deviation, figure)
    assert float(deviation[1:-1].min()) < 0.8 * figure, (lab_id, deviation, figure)


@pytest.mark.sim
def test_ron_variation_against_its_own_bench(case):
    lab_id, _, _, _, _, graded, _, ron, *_ = case
    assert np.all(ron > 50) and np.all(ron < 5000), (lab_id, ron)  # a probe of the wrong sense reads negative
    variation = 100.0 * (ron.max() - ron.min()) / ron.min()
    assert graded["ron_variation_pct"] == pytest.approx(variation, abs=0.5), (lab_id, ron, graded["ron_variation_pct"])


@pytest.mark.sim
def test_sfdr_against_its_own_bench(case, sine):
    lab_id, *_, graded = case[:6]
    t, out = sine["time"], sine["v(out)"]
    held = np.interp([(k * T_NS + TRACK_FROM_NS + TRACK_NS + 40.0) * 1e-9 for k in range(SFDR_SKIP, SFDR_SKIP + SFDR_N)],
                     t, out)
    sfdr = _sfdr_db(held, SFDR_M)
    assert graded["sfdr_db"] == pytest.approx(sfdr, abs=1.0), (lab_id, sfdr, graded["sfdr_db"])


@pytest.mark.sim
def test_hold_feedthrough_against_its_own_bench(case, tmp_path_factory):
    """The switch held in hold from t = 0, the full-span sine on in for five of its periods: peak-to-peak of the
    hold node over the last three once its straight-line drift is taken out (fitted together with the tone, so
    that the tone does not tilt the line; the tone itself stays), against the grader's (10 %, and 2 uV where the
    figure is itself a few uV)."""
    lab_id, lab, params, sampler, b, graded, *_ = case
    fin = SFDR_M / SFDR_N * 1e9 / T_NS
    stop_ns = 5e9 / fin
    tmp = tmp_path_factory.mktemp(f"{lab_id}_hold")
    w = _named(tmp, _run(tmp, _deck(lab, params, sampler, f"Vin in 0 SIN({b['sine'][0]} {b['sine'][1]} {fin})",
                                    stop_ns, b["vdd"], clocked=False)))
    t, out = w["time"], w["v(out)"]
    last = t >= (stop_ns - 3e9 / fin) * 1e-9
    t, out = t[last], out[last]
    basis = np.column_stack([np.ones_like(t), t - t[0], np.sin(2 * np.pi * fin * t), np.cos(2 * np.pi * fin * t)])
    coef = np.linalg.lstsq(basis, out, rcond=None)[0]
    rest = out - basis[:, :2] @ coef[:2]
    pp_mv = 1e3 * float(rest.max() - rest.min())
    assert graded["hold_feedthrough_mv"] == pytest.approx(pp_mv, rel=0.1, abs=0.002), (lab_id, pp_mv, graded["hold_feedthrough_mv"])


@pytest.mark.sim
@pytest.mark.parametrize("case", ["lab9", "lab9_layout"], indirect=True)  # the labs that grade hold_cap_ktc_ff
def test_hold_capacitance_against_its_own_bench(case, tmp_path_factory):
    """The capacitance kT/C refers to, measured by charge instead of noise: the switch held in hold from t = 0,
    the input at the middle of the span, a 2 uA step drawn from the hold node at 10 ns; C = I dt / dV over 15 to
    35 ns (about 80 mV on 0.5 pF). Against the grader's hold_cap_ktc_ff (its sampled noise, 4.5 % standard error in
    the short form; the hold node's capacitance is the one its noise sees through the switch, to within its
    share of the channel): 15 %. Labs that grade it: 9, and 9 after layout."""
    lab_id, lab, params, sampler, b, graded, *_ = case
    i_a = 2e-6
    tmp = tmp_path_factory.mktemp(f"{lab_id}_hold_cap")
    w = _named(tmp, _run(tmp, _deck(lab, params, sampler, f"Vin in 0 {b['sine'][0]}\n"
                                    f"Iinj out 0 PWL(0 0 10n 0 10.1n {i_a})", 40.0, b["vdd"], clocked=False)))
    v15, v35 = (float(np.interp(t * 1e-9, w["time"], w["v(out)"])) for t in (15.0, 35.0))
    c_ff = 1e15 * i_a * 20e-9 / (v15 - v35)
    assert graded["hold_cap_ktc_ff"] == pytest.approx(c_ff, rel=0.15), (lab_id, c_ff, graded["hold_cap_ktc_ff"])


def _net(node: str) -> str:
    return re.sub(r"\.[tn][0-9]+$", "", node)


def _stress_and_junctions(sampler: str, records: list, from_s: float, ports: tuple = PORTS) -> dict:
    """This file's own reading of the oxide and junction rows: for every FET line of the subcircuit, at its own
    terminal nodes, over every record: largest |Vgs|, |Vgd|, |Vgb|, |Vds|; the largest forward bias of an nfet
    in an isolated well (bulk not on vss) from its bulk to its drain or source, and of a pfet's drain or source
    to its n-well, each after from_s (the grader: after its first period)."""
    got = {"vgs": 0.0, "vgd": 0.0, "vgb": 0.0, "vds": 0.0, "well": -9.0, "pfet": -9.0}
    for w in records:
        late = w["time"] > from_s
        for model, *pins in _fets(sampler):
            d, g, s, b = (w[f"v({_top(n, ports)})"] if _top(n, ports) != "vss" else 0 * w["time"] for n in pins)
            for key, v in (("vgs", g - s), ("vgd", g - d), ("vgb", g - b), ("vds", d - s)):
                got[key] = max(got[key], float(np.max(np.abs(v))))
            if "nfet" in model and _net(pins[3]) != "vss":
                got["well"] = max(got["well"], float(np.max((b - d)[late])), float(np.max((b - s)[late])))
            if "pfet" in model:
                got["pfet"] = max(got["pfet"], float(np.max((d - b)[late])), float(np.max((s - b)[late])))
    return got


@pytest.mark.sim
def test_oxide_stress_and_junctions_against_its_own_bench(case, sine):
    """Every FET of the simulated subcircuit read at its own terminals (after layout the extracted ones: lab 7's
    MBI has its body pb.t4 1.5 kohm of well away from its source pb.t5, so its junction is read apart, where the
    schematic's pb, pb would read 0 V). The worst case of this bench's static and sine records, after two
    periods, against the grader's (its own records and phase): 3 % for the oxide, 0.03 V for the junctions."""
    lab_id, lab, _, sampler, _, graded, _, _, static = case
    got = _stress_and_junctions(sampler, [static, sine], 2 * T_NS * 1e-9)
    for key in ("vgs", "vgd", "vgb"):
        assert graded[f"gate_stress_{key}_v"] == pytest.approx(got[key], rel=0.03), (lab_id, key, got)
    assert graded["well_forward_bias_v"] == pytest.approx(got["well"], abs=0.03), (lab_id, got)
    if "drain_stress_vds_v" in graded:  # the thin-oxide block's rows
        assert graded["drain_stress_vds_v"] == pytest.approx(got["vds"], rel=0.03), (lab_id, got)
        assert graded["pfet_forward_bias_v"] == pytest.approx(got["pfet"], abs=0.03), (lab_id, got)


@pytest.mark.sim
def test_lab4_settling_against_its_own_bench(tmp_path):
    """The reference's settling is a few nV, nothing a second bench can compare; a narrow, long switch (0.9 / 1.0
    um) onto the largest hold capacitor (2 pF) leaves millivolts: the grader's figure for that file at tt against
    this bench's, full-scale steps 0.5 -> 2.5 -> 0.5 V arriving in hold, |out - in| when the sampling edge starts to
    fall, the larger of the two (5 %)."""
    import yaml
    from lodge.grade import grade
    lab = labs.get("lab4")
    slow = {"w_switch_um": 0.9, "l_switch_um": 1.0, "c_hold_pf": 2.0}
    values = yaml.safe_load((CASES / "lab4" / "reference.yaml").read_text()) | slow
    path = tmp_path / "slow.yaml"
    path.write_text(yaml.safe_dump(values))
    graded = {r.figure: r for r in grade("lab4", path, ["tt"], True, tmp_path / "grade").rows}["settling_error_mv"]
    params = load_params(lab.param_schema(), path)
    periods = [0.5, 0.5, 2.5, 0.5, 0.5]
    vin = _staircase(periods)
    data = _run(tmp_path / "bench", _deck(lab, params, lab.sampler_text(params), f"Vin in 0 PWL({vin})",
                                          len(periods) * T_NS, 3.3))
    edge = TRACK_FROM_NS + TRACK_NS - params["clk_fall_ns"] / 2
    err_mv = 1e3 * max(abs(_at(data, k * T_NS + edge) - periods[k]) for k in (2, 3))
    assert err_mv > 0.1 * graded.limit, err_mv  # the case is one this bench can read
    assert graded.value == pytest.approx(err_mv, rel=0.05), (err_mv, graded.value)


MC_SEEDS = tuple(range(1, 9))  # this bench's own deck draws its own mismatch from them (not the grader's draws)


@pytest.mark.sim
@pytest.mark.parametrize("case", ["lab4", "lab7"], indirect=True)  # the labs that grade the pair (lab 9 does not)
def test_pedestal_monte_carlo_against_its_own_bench(case, tmp_path_factory):
    """Two copies of the sampler on one input, both clocked, mismatch on (the kit's mc_mm_switch), eight seeds of
    this deck (its draws are not the grader's: another deck, another order): |mean| + 3 sigma of the held
    difference at the bottom, centre and top of the span. The grader's figure, from its own eight seeds, within
    the spread two such estimates have (0.65 to 1.5 times this one, so a factor of 2 fails), its sigma likewise,
    and its level the one where this bench's figure is largest (a least-for-largest pick reads another)."""
    lab_id, lab, params, sampler, b, graded, *_ = case
    levels = (b["levels"][0], b["levels"][2], b["levels"][-1])
    periods = [levels[0]] * 2 + list(levels)
    vin = _staircase(periods)
    tmp = tmp_path_factory.mktemp(f"{lab_id}_mc")
    stop_ns = len(periods) * T_NS + 10
    runs = [line for seed in MC_SEEDS for line in (f"setseed {seed}", "mc_source", f"tran 0.1n {stop_ns}n 0 0.2n",
                                                    f"wrdata mc_{seed}.txt v(out) v(outm)")]
    _run(tmp, _deck(lab, params, sampler, f"Vin in 0 PWL({vin})\nX2 in outm clk clkb vdd vss sampler\n"
                    ".param mc_mm_switch=1", stop_ns, b["vdd"], control=runs), table=None)
    diff = []
    for seed in MC_SEEDS:
        d = np.loadtxt(tmp / f"mc_{seed}.txt", skiprows=1)
        diff.append([np.interp((k * T_NS + TRACK_FROM_NS + TRACK_NS + 40.0) * 1e-9, d[:, 0], d[:, 1] - d[:, 2])
                     for k in (2, 3, 4)])
    diff = 1e3 * np.array(diff)
    figure = np.abs(diff.mean(axis=0)) + 3 * diff.std(axis=0, ddof=1)
    extra = graded[("pedestal_mc_mean_3sigma_mv", "extra")]
    assert 0.65 < graded["pedestal_mc_mean_3sigma_mv"] / figure.max() < 1.5, (lab_id, figure, graded)
    assert 0.65 < extra["sigma_mv"] / diff.std(axis=0, ddof=1)[figure.argmax()] < 1.5, (lab_id, diff, extra)
    assert extra["level_v"] == pytest.approx(levels[int(figure.argmax())]), (lab_id, figure, extra)


# ---------------------------------------------------------------- lab 2: the transmission gate
SD_UM = 0.29  # the diffusion beside each gate the labs draw (area and perimeter of source and drain)


def _tg(name, d, s, gate_n, gate_p, p) -> str:
    """The transmission gate as two device lines of the kit's thick-oxide FETs (sizes from the parameter file)."""
    def fet(kind, dev, g, b, w, l_):
        return (f"X{dev} {d} {g} {s} {b} sky130_fd_pr__{kind}fet_g5v0d10v5 W={w} L={l_} ad={w * SD_UM:g} "
                f"as={w * SD_UM:g} pd={2 * (w + SD_UM):g} ps={2 * (w + SD_UM):g}")
    return "\n".join([fet("n", name + "N", gate_n, "vss", p["wn_um"], p["ln_um"]),
                      fet("p", name + "P", gate_p, "vdd", p["wp_um"], p["lp_um"])])


def _hold_cap(name, top, c_pf) -> str:
    side = round((c_pf * 1000.0 / 2.0) ** 0.5 - 0.15, 3)  # cap_mim_m3_1: 2 fF/um2 (W + 0.15)(L + 0.15), square
    return f"X{name} {top} vss sky130_fd_pr__cap_mim_m3_1 W={side} L={side}"


def _lab2_deck(body: str, analysis: str, out: str | None) -> str:
    """A deck of the thick-oxide devices at 3.3 V: the analysis, then `out` written to out.txt (None: the
    analysis writes its own tables)."""
    return "\n".join(["* independent bench, lab 2", f".lib {library()} tt", ".option temp=27",
                      ".option reltol=1e-5 method=gear", "Vdd vdd 0 3.3", "Vss vss 0 0", body, ".control",
                      "set wr_singlescale", "set wr_vecnames", analysis] + ([f"wrdata out.txt {out}"] if out else [])
                     + [".endc", ".end", ""])


@pytest.fixture(scope="module")
def lab2_case():
    lab = labs.get("lab2")
    params = load_params(lab.param_schema(), CASES / "lab2" / "reference.yaml")
    graded = {r.figure: r.value for r in grade_case("lab2", "reference").rows if r.corner == "tt"}
    return params, graded


@pytest.mark.sim
def test_lab2_ron_max_against_its_own_bench(lab2_case, tmp_path):
    """Ron from a 10 uA current pushed into the gate's far side (its only load), the input swept by DC: the
    drop over the current is Ron, largest over 0.5-2.5 V."""
    p, graded = lab2_case
    body = "\n".join(["Vin a 0 DC 0", _tg("M", "b", "a", "vdd", "vss", p), "Iprobe 0 b DC 10u"])
    data = _run(tmp_path, _lab2_deck(body, "dc Vin 0.5 2.5 0.02", "v(a) v(b)"))
    ron = (data[:, 2] - data[:, 1]) / 10e-6
    assert np.all(ron > 0)
    assert graded["ron_max_ohm"] == pytest.approx(float(ron.max()), rel=0.03), (ron.max(), graded["ron_max_ohm"])
    assert float(ron.min()) < 0.9 * graded["ron_max_ohm"]  # the largest, not the least


@pytest.mark.sim
def test_lab2_bandwidth_against_its_own_bench(lab2_case, tmp_path):
    """-3 dB of the gate into the hold capacitor at 0.5, 1.5 and 2.5 V, read off a 100-point-per-decade AC sweep
    (log interpolation of |H| in dB), the lowest of the three."""
    p, graded = lab2_case
    bws = []
    for k, level in enumerate((0.5, 1.5, 2.5)):
        body = "\n".join([f"Vin a 0 DC {level} AC 1", _tg("M", "b", "a", "vdd", "vss", p),
                          _hold_cap("C", "b", p["c_hold_pf"])])
        data = _run(tmp_path / str(k), _lab2_deck(body, "ac dec 100 1e5 1e11", "vdb(b)"))
        f, db = data[:, 0], data[:, 1]
        j = int(np.argmax(db < db[0] - 3.0))
        bws.append(10 ** np.interp(db[0] - 3.0, [db[j], db[j - 1]], [np.log10(f[j]), np.log10(f[j - 1])]))
    assert graded["bandwidth_mhz"] == pytest.approx(min(bws) / 1e6, rel=0.02), (bws, graded["bandwidth_mhz"])
    assert max(bws) / 1e6 > 1.1 * graded["bandwidth_mhz"]  # the lowest of the levels, not the highest


@pytest.mark.sim
def test_lab2_sfdr_against_its_own_bench(lab2_case, tmp_path):
    p, graded = lab2_case
    n, m, skip = 64, 31, 2
    fin = m / n * 1e9 / T_NS
    rise, fall = p["clk_rise_ns"], p["clk_fall_ns"]
    high, d0 = TRACK_NS - (rise + fall) / 2, TRACK_FROM_NS - rise / 2
    body = "\n".join([f"Vclk clk 0 PULSE(0 3.3 {d0}n {rise}n {fall}n {high}n {T_NS}n)",
                      f"Vclkb clkb 0 PULSE(3.3 0 {d0}n {rise}n {fall}n {high}n {T_NS}n)",
                      f"Vin a 0 SIN(1.5 1.0 {fin})", _tg("M", "b", "a", "clk", "clkb", p),
                      _hold_cap("C", "b", p["c_hold_pf"])])
    data = _run(tmp_path, _lab2_deck(body, f"tran 0.1n {(skip + n + 1) * T_NS}n 0 0.2n", "v(a) v(b)"))
    held = np.array([_at(data, k * T_NS + TRACK_FROM_NS + TRACK_NS + 40.0) for k in range(skip, skip + n)])
    sfdr = _sfdr_db(held, m)
    assert graded["sfdr_db"] == pytest.approx(sfdr, abs=1.0), (sfdr, graded["sfdr_db"])


@pytest.mark.sim
@pytest.mark.parametrize("name", ["reference", "wrong_narrow_switch"])
def test_lab2_settling_against_its_own_bench(name, tmp_path):
    """Full-scale steps (0.5 -> 2.5 V 15 ns into this bench's hold of period 0, back 15 ns into that of period 1);
    what is left of each when the gate starts to fall in the next track phase, the larger of the two, against
    the grader's at tt. The planted narrow switch leaves millivolts (5 %); the reference, nothing the limit
    could see (both under 1 % of it)."""
    p = load_params(labs.get("lab2").param_schema(), CASES / "lab2" / f"{name}.yaml")
    graded = {r.figure: r for r in grade_case("lab2", name).rows if r.corner == "tt"}["settling_error_mv"]
    rise, fall = p["clk_rise_ns"], p["clk_fall_ns"]
    high, d0 = TRACK_NS - (rise + fall) / 2, TRACK_FROM_NS - rise / 2
    up, down = TRACK_FROM_NS + TRACK_NS + 15.0, T_NS + TRACK_FROM_NS + TRACK_NS + 15.0
    body = "\n".join([f"Vclk clk 0 PULSE(0 3.3 {d0}n {rise}n {fall}n {high}n {T_NS}n)",
                      f"Vclkb clkb 0 PULSE(3.3 0 {d0}n {rise}n {fall}n {high}n {T_NS}n)",
                      f"Vin a 0 PWL(0n 0.5 {up}n 0.5 {up + 0.2}n 2.5 {down}n 2.5 {down + 0.2}n 0.5)",
                      _tg("M", "b", "a", "clk", "clkb", p), _hold_cap("C", "b", p["c_hold_pf"])])
    data = _run(tmp_path, _lab2_deck(body, f"tran 0.1n {3 * T_NS}n 0 0.1n", "v(a) v(b)"))
    edge = TRACK_FROM_NS + TRACK_NS - fall / 2  # this bench's sampling edge starts to fall
    err_mv = 1e3 * max(abs(_at(data, T_NS + edge) - 2.5), abs(_at(data, 2 * T_NS + edge) - 0.5))
    if name == "reference":
        assert graded.value < 0.01 * graded.limit and err_mv < 0.01 * graded.limit, (err_mv, graded.value)
    else:
        assert err_mv > graded.limit  # the case this bench reproduces fails its row by far
        assert graded.value == pytest.approx(err_mv, rel=0.05), (err_mv, graded.value)


# ---------------------------------------------------------------- lab 3: the gate with its dummies
def _fet_line(kind, name, d, g, s, b, w, l_):
    return (f"X{name} {d} {g} {s} {b} sky130_fd_pr__{kind}fet_g5v0d10v5 W={w} L={l_} ad={w * SD_UM:g} "
            f"as={w * SD_UM:g} pd={2 * (w + SD_UM):g} ps={2 * (w + SD_UM):g}")


def _lab3_clocks(p) -> list[str]:
    """This bench's clocks, and the dummies' (the same edges, later by the student's skew)."""
    rise, fall = p["clk_rise_ns"], p["clk_fall_ns"]
    high, d0, skew = TRACK_NS - (rise + fall) / 2, TRACK_FROM_NS - rise / 2, p["dummy_skew_ns"]
    return [f"Vclk clk 0 PULSE(0 3.3 {d0}n {rise}n {fall}n {high}n {T_NS}n)",
            f"Vclkb clkb 0 PULSE(3.3 0 {d0}n {rise}n {fall}n {high}n {T_NS}n)",
            f"Vdclk dclk 0 PULSE(0 3.3 {d0 + skew}n {rise}n {fall}n {high}n {T_NS}n)",
            f"Vdclkb dclkb 0 PULSE(3.3 0 {d0 + skew}n {rise}n {fall}n {high}n {T_NS}n)"]


def _lab3_half(tag: str, vin: str, out: str, p) -> list[str]:
    """The gate from vin onto its hold capacitor at out, each device's dummy (of the student's size) on out."""
    lines = [_tg("M" + tag, out, vin, "clk", "clkb", p), _hold_cap("C" + tag, out, p["c_hold_pf"])]
    if p["dummy_wn_um"] > 0:
        lines.append(_fet_line("n", "DN" + tag, out, "dclkb", out, "vss", p["dummy_wn_um"], p["dummy_ln_um"]))
    if p["dummy_wp_um"] > 0:
        lines.append(_fet_line("p", "DP" + tag, out, "dclk", out, "vdd", p["dummy_wp_um"], p["dummy_lp_um"]))
    return lines


@pytest.mark.sim
@pytest.mark.parametrize("name", ["reference", "wrong_no_dummy"])
def test_lab3_pedestal_against_its_own_bench(name, tmp_path):
    """The transmission gate with a dummy of the student's size beside each device on the hold node (source and
    drain on it, driven by the complementary clock, delayed by the student's skew), onto the hold capacitor;
    DC levels 0.5 to 2.5 V, two periods each; the held value 40 ns into the second period's hold minus the
    level, the largest |.|, against the grader's at tt (5 %). The planted case without dummies fails its row."""
    p = load_params(labs.get("lab3").param_schema(), CASES / "lab3" / f"{name}.yaml")
    graded = {r.figure: r for r in grade_case("lab3", name).rows if r.corner == "tt"}["pedestal_mv"]
    levels = (0.5, 1.0, 1.5, 2.0, 2.5)
    periods = [v for v in levels for _ in range(2)]
    vin = _staircase(periods)
    lines = _lab3_clocks(p) + [f"Vin a 0 PWL({vin})"] + _lab3_half("", "a", "b", p)
    data = _run(tmp_path, _lab2_deck("\n".join(lines), f"tran 0.1n {len(periods) * T_NS + 10}n 0 0.2n", "v(a) v(b)"))
    ped = np.array([_at(data, (2 * j + 1) * T_NS + TRACK_FROM_NS + TRACK_NS + 40.0) - v for j, v in enumerate(levels)])
    largest = 1e3 * float(np.max(np.abs(ped)))
    assert graded.value == pytest.approx(largest, rel=0.05, abs=0.02), (name, ped, graded.value)
    assert (largest > graded.limit) is (name != "reference")


# ---------------------------------------------------------------- lab 8: the bottom-plate pair
L8_RISE_NS = 15.0  # this bench's clk rises at 15 ns of each period (the grader's at 10)


L8_PORTS = ("inp", "inm", "outp", "outm", "clk", "clkb", "clke", "clkh", "vcmb", "vcmt", "vdd", "vss")


LAB8_FORMS = ("pre", "post")  # the block's schematic (lab 8's reference), and its extraction (lab 8's layout reference)


@pytest.fixture(scope="module", params=LAB8_FORMS)
def lab8_case(request):
    """(lab, reference parameters, the grader's figures at tt, the block text to simulate, form): before layout
    the schematic with its bench-only lines; after it the reference layout's extraction as lab 8's benches
    simulate it (wire resistors shorted) with the junction lines, and the post_ figures of the layout tests' own
    run."""
    from lodge.labs import lab8
    lab = labs.get("lab8")
    params = load_params(lab.param_schema(), CASES / "lab8" / "reference.yaml")
    if request.param == "pre":
        rows = {r.figure: r for r in grade_case("lab8", "reference").rows if r.corner == "tt"}
        text = lab8.schematic_text(params, lab8.pre_layout_extra(params))
    else:
        import test_lab8
        report = test_lab8.laid_out("reference")
        rows = {r.figure[len("post_"):]: r for r in report.rows if r.corner == "tt" and r.figure.startswith("post_")}
        extracted = (test_lab8.OUT / "layout_reference" / "pex" / "bpsampler_simulated.spice").read_text()
        text = extracted.replace(".ends bpsampler", lab8.junction_lines() + "\n.ends bpsampler")
    graded = ({f: r.value for f, r in rows.items()} | {(f, "extra"): r.extra or {} for f, r in rows.items()}
              | {(f, "limit"): r.limit for f, r in rows.items()})
    return lab, params, graded, text, request.param


def _lab8_deck(text: str, p, inputs: str, stop_ns: float, period_ns: float = T_NS, control: list | None = None,
               clocks: list | None = None) -> str:
    """The block (text: its subcircuit) with the specification's four phases at this bench's own phase: clk high
    L8_RISE_NS to +50 ns, clke falling advance_ns earlier, clkh high in between, nonoverlap_ns clear of clk (50 %
    points), every period_ns (a long one: one track phase, then hold); clocks: other clock sources in their place
    (DC states). Writes outp, outm, inp, inm, then every FET terminal (control: the analyses and writes in place
    of that)."""
    tr, tf, adv, no = p["clk_rise_ns"], p["clk_fall_ns"], p["advance_ns"], p["nonoverlap_ns"]
    t0 = L8_RISE_NS
    nodes = sorted(({_top(n, L8_PORTS) for fet in _fets(text) for n in fet[1:]} | {"x1.top_p", "x1.top_m"})
                   - {"outp", "outm", "inp", "inm", "vss"})  # the top plates by name (labelled in the layout)
    return "\n".join([
        "* independent bench, lab 8", f".lib {library(tnoimod0=True)} tt", ".option temp=27",
        ".option reltol=1e-5 method=gear", text,
        "Vdd vdd 0 3.3", "Vss vss 0 0", "Vcmb vcmb 0 1.5", "Vcmt vcmt 0 DC 1.5 AC 1"] + (clocks or [
        f"Vclk clk 0 PULSE(0 3.3 {t0 - tr / 2}n {tr}n {tf}n {TRACK_NS - (tr + tf) / 2}n {period_ns}n)",
        f"Vclkb clkb 0 PULSE(3.3 0 {t0 - tr / 2}n {tr}n {tf}n {TRACK_NS - (tr + tf) / 2}n {period_ns}n)",
        f"Vclke clke 0 PULSE(0 3.3 {t0 - tr / 2}n {tr}n {tf}n {TRACK_NS - adv - (tr + tf) / 2}n {period_ns}n)",
        f"Vclkh clkh 0 PULSE(3.3 0 {t0 - no - tf / 2}n {tf}n {tr}n {TRACK_NS + 2 * no - (tr + tf) / 2}n {period_ns}n)"]) + [
        inputs, "X1 " + " ".join(L8_PORTS) + " bpsampler",
        ".control", "set wr_singlescale", "set wr_vecnames"] + (control or [
            f"tran 0.1n {stop_ns}n 0 0.2n", "wrdata out.txt v(outp) v(outm) v(inp) v(inm) "
            + " ".join(f"v({n})" for n in nodes)]) + [".endc", ".end", ""])


def _held_diff(w: dict, k: int) -> float:
    """outp - outm 40 ns into this bench's hold of period k."""
    t = (k * T_NS + L8_RISE_NS + TRACK_NS + 40.0) * 1e-9
    return float(np.interp(t, w["time"], w["v(outp)"] - w["v(outm)"]))


def _held_common(w: dict, k: int, level: float) -> float:
    """The common-mode pedestal 40 ns into this bench's hold of period k, both inputs at `level`: (outp + outm) / 2
    against what bottom-plate sampling holds, vcmt + vcmb - level."""
    t = (k * T_NS + L8_RISE_NS + TRACK_NS + 40.0) * 1e-9
    return float(np.interp(t, w["time"], (w["v(outp)"] + w["v(outm)"]) / 2)) - (1.5 + 1.5 - level)


def _lab8_static_inputs(periods: list) -> str:
    """PWL sources of both sides, (in_p, in_m) per period, each period's level from 0.5 ns after its start."""
    def pwl(side):
        return _staircase([v[side] for v in periods])
    return f"Vinp inp 0 PWL({pwl(0)})\nVinm inm 0 PWL({pwl(1)})"


L8_DIFFS = (-1.0, -0.5, 0.0, 0.5, 1.0)  # differential DC inputs, two periods each, after two priming periods
# then full-scale steps per side, both ways and in both modes: the junctions' and the oxide's worst events
L8_STATIC = ([(1.5, 1.5)] * 2 + [(1.5 + d / 2, 1.5 - d / 2) for d in L8_DIFFS for _ in range(2)]
             + [(2.0, 1.0), (1.0, 2.0), (1.0, 1.0), (2.0, 2.0), (1.0, 1.0), (1.5, 1.5)])
L8_LEVELS = (1.0, 1.5, 2.0)  # both inputs at one level: the pedestal rows' zero differential input


@pytest.fixture(scope="module")
def lab8_static(lab8_case, tmp_path_factory):
    _, p, _, text, form = lab8_case
    tmp = tmp_path_factory.mktemp(f"lab8_static_{form}")
    return _named(tmp, _run(tmp, _lab8_deck(text, p, _lab8_static_inputs(L8_STATIC), len(L8_STATIC) * T_NS + 10)))


@pytest.fixture(scope="module")
def lab8_sine(lab8_case, tmp_path_factory):
    """The sides in antiphase, 1 V peak to peak each about 1.5 V, coherent (N 64, M 31)."""
    _, p, _, text, form = lab8_case
    fin = SFDR_M / SFDR_N * 1e9 / T_NS
    tmp = tmp_path_factory.mktemp(f"lab8_sine_{form}")
    return _named(tmp, _run(tmp, _lab8_deck(text, p, f"Vinp inp 0 SIN(1.5 0.5 {fin})\nVinm inm 0 SIN(1.5 -0.5 {fin})",
                                            (SFDR_SKIP + SFDR_N + 1) * T_NS)))


def _lab8_levels(text: str, p, tmp: Path, seeds: tuple = ()) -> tuple:
    """Both inputs at each of L8_LEVELS (after two priming periods at 1.5 V), the nominal deck (seeds empty) or
    mismatch on with this file's seeds: (differential, common-mode) pedestals in volts, one row per run."""
    periods = [(1.5, 1.5)] * 2 + [(v, v) for v in L8_LEVELS]
    stop_ns = len(periods) * T_NS + 10
    names = [f"mc_{s}" for s in seeds] or ["nominal"]
    runs = [line for seed, name in zip(seeds or (None,), names)
            for line in ([f"setseed {seed}", "mc_source"] if seed else [])
            + [f"tran 0.1n {stop_ns}n 0 0.2n", f"wrdata {name}.txt v(outp) v(outm)"]]
    _run(tmp, _lab8_deck(text, p, _lab8_static_inputs(periods) + ("\n.param mc_mm_switch=1" if seeds else ""),
                         stop_ns, control=runs), table=None)
    dm, cm = [], []
    for name in names:
        d = np.loadtxt(tmp / f"{name}.txt", skiprows=1)
        w = {"time": d[:, 0], "v(outp)": d[:, 1], "v(outm)": d[:, 2]}
        dm.append([_held_diff(w, 2 + j) for j in range(len(L8_LEVELS))])
        cm.append([_held_common(w, 2 + j, v) for j, v in enumerate(L8_LEVELS)])
    return np.array(dm), np.array(cm)


def _cmrr_db(cm: float, dm: float) -> float:
    return float(20 * np.log10(abs(cm) / abs(dm)))


@pytest.mark.sim
def test_lab8_gain_error_against_its_own_bench(lab8_case, lab8_static):
    """Differential DC inputs -1, -0.5, 0, 0.5, 1 V about 1.5 V, two periods each: the slope of the held
    differential output (second period) against the input, 100 (1 - |slope|), against the grader's (10 %)."""
    graded = lab8_case[2]
    held = [_held_diff(lab8_static, 3 + 2 * j) for j in range(len(L8_DIFFS))]
    slope = np.polyfit(L8_DIFFS, held, 1)[0]
    gain_error = 100.0 * abs(1.0 - abs(slope))
    assert graded["gain_error_pct"] == pytest.approx(gain_error, rel=0.1), (held, gain_error, graded["gain_error_pct"])


@pytest.mark.sim
def test_lab8_differential_sfdr_against_its_own_bench(lab8_case, lab8_sine):
    """The held differential read 40 ns into this bench's hold, its own spectrum: SFDR against the grader's
    (1 dB)."""
    graded = lab8_case[2]
    held = np.array([_held_diff(lab8_sine, k) for k in range(SFDR_SKIP, SFDR_SKIP + SFDR_N)])
    sfdr = _sfdr_db(held, SFDR_M)
    assert graded["sfdr_diff_db"] == pytest.approx(sfdr, abs=1.0), (sfdr, graded["sfdr_diff_db"])


@pytest.mark.sim
def test_lab8_oxide_stress_and_well_against_its_own_bench(lab8_case, lab8_static, lab8_sine):
    """Every FET of the block at its own terminals (after layout the extracted ones) over this file's static and
    sine benches: the largest |Vgs|, |Vgd| or |Vgb| (3 %) and the isolated wells' forward bias after two periods
    (0.03 V), against the grader's."""
    graded, text = lab8_case[2], lab8_case[3]
    got = _stress_and_junctions(text, [lab8_static, lab8_sine], 2 * T_NS * 1e-9, L8_PORTS)
    assert graded["gate_stress_v"] == pytest.approx(max(got["vgs"], got["vgd"], got["vgb"]), rel=0.03), got
    assert graded["well_forward_bias_v"] == pytest.approx(got["well"], abs=0.03), got


@pytest.mark.sim
def test_lab8_common_mode_pedestal_against_its_own_bench(lab8_case, lab8_static):
    """The pedestal CMRR's numerator: both inputs at 1.5 V, the common mode of the held outputs against what
    bottom-plate sampling holds, (outp + outm) / 2 - (vcmt + vcmb - 1.5 V), against the mean the grader's Monte
    Carlo reports for it (mismatch moves the common mode little): 5 %, and its sign."""
    graded = lab8_case[2]
    cm_mv = 1e3 * _held_common(lab8_static, len(L8_STATIC) - 1, 1.5)
    reported = graded[("pedestal_cmrr_db", "extra")]["ped_cm_mv"]
    assert reported == pytest.approx(cm_mv, rel=0.05, abs=0.05), (cm_mv, reported)


@pytest.fixture(scope="module")
def lab8_mc(lab8_case, tmp_path_factory):
    """This file's Monte Carlo of the case: (differential, common-mode) pedestals, seeds x L8_LEVELS, in volts."""
    _, p, _, text, form = lab8_case
    return _lab8_levels(text, p, tmp_path_factory.mktemp(f"lab8_mc_{form}"), MC_SEEDS)


@pytest.mark.sim
def test_lab8_monte_carlo_against_its_own_bench(lab8_case, lab8_mc):
    """Both inputs at 1.0, 1.5 and 2.0 V, mismatch on, this deck's own eight seeds: |mean| + 3 sigma of the
    held differential output, the largest of the levels, against the grader's (its first six seeds): 0.6 to
    1.6 times (the spread of a six- and an eight-seed estimate), and its sigma likewise."""
    graded = lab8_case[2]
    diff = 1e3 * lab8_mc[0]
    sigma = diff.std(axis=0, ddof=1)
    figure = np.abs(diff.mean(axis=0)) + 3 * sigma
    extra = graded[("pedestal_mc_mean_3sigma_mv", "extra")]
    assert 0.6 < graded["pedestal_mc_mean_3sigma_mv"] / figure.max() < 1.6, (figure, graded)
    assert 0.6 < extra["sigma_mv"] / sigma[int(figure.argmax())] < 1.6, (diff, extra)


@pytest.mark.sim
def test_lab8_pedestal_cmrr_against_its_own_bench(lab8_case, lab8_mc, tmp_path):
    """20 log10(|ped_cm| / |ped_dm|), the least over the levels of this file's nominal deck and of its own Monte
    Carlo (|mean ped_cm| over |mean| + 3 sigma of ped_dm), against the grader's. On the reference the Monte Carlo
    sets it (the nominal deck's differential pedestal is nanovolts before layout, 100 dB and more above it; after
    layout the extraction's asymmetry leaves 74-82 dB, still 35 dB above), so the two estimates differ as a six-
    and an eight-seed 3 sigma do: 4 dB (a factor of 2 is 6 dB; the nominal deck's least would be 35 dB off)."""
    _, p, graded, text, _ = lab8_case
    dm_nominal, cm_nominal = _lab8_levels(text, p, tmp_path)
    dm, cm = lab8_mc
    nominal = [_cmrr_db(c, d) for c, d in zip(cm_nominal[0], dm_nominal[0])]
    mc = [_cmrr_db(c, abs(d) + 3 * s) for c, d, s in zip(cm.mean(axis=0), dm.mean(axis=0), dm.std(axis=0, ddof=1))]
    assert min(nominal) > min(mc) + 20, (nominal, mc)
    assert graded["pedestal_cmrr_db"] == pytest.approx(min(nominal + mc), abs=4.0), (nominal, mc, graded)


@pytest.mark.sim
def test_lab8_differential_pedestal_and_cmrr_on_a_mismatched_pair(tmp_path):
    """pedestal_diff_mv (largest |outp - outm| 40 ns into hold, both inputs at one level, nominal deck) where it is
    large: the planted hold-capacitor mismatch (on the reference it is nanovolts, below any bench's numerical
    noise). This file's nominal deck against the grader's (5 %), and the pedestal CMRR, where the nominal deck's
    least level and the Monte Carlo's are within a few dB, against the grader's (1.5 dB)."""
    import test_lab8
    lab = labs.get("lab8")
    p = load_params(lab.param_schema(), CASES / "lab8" / "wrong_cap_mismatch.yaml")
    graded = {r.figure: r.value for r in test_lab8.graded("wrong_cap_mismatch", ("tt",)).rows}
    from lodge.labs import lab8
    text = lab8.schematic_text(p, lab8.pre_layout_extra(p))
    dm_nominal, cm_nominal = _lab8_levels(text, p, tmp_path / "nominal")
    dm, cm = _lab8_levels(text, p, tmp_path / "mc", MC_SEEDS)
    largest = 1e3 * float(np.max(np.abs(dm_nominal[0])))
    assert graded["pedestal_diff_mv"] == pytest.approx(largest, rel=0.05), (dm_nominal, graded["pedestal_diff_mv"])
    nominal = [_cmrr_db(c, d) for c, d in zip(cm_nominal[0], dm_nominal[0])]
    mc = [_cmrr_db(c, abs(d) + 3 * s) for c, d, s in zip(cm.mean(axis=0), dm.mean(axis=0), dm.std(axis=0, ddof=1))]
    assert graded["pedestal_cmrr_db"] == pytest.approx(min(nominal + mc), abs=1.5), (nominal, mc, graded["pedestal_cmrr_db"])


def _noise_v2(text: str, p, tmp: Path, state: str, out: str) -> float:
    """This file's noise reading: ngspice .noise of the output `out` in a DC state of the clocks, 25 points a
    decade, integrated here as the definition bounds it: from 1 kHz to 10 GHz, or to 20 times the frequency where
    the spectrum falls to half its value at 1 MHz where that is higher (trapezoids in f, the top point
    log-interpolated)."""
    level = {"hold": ("0", "0", "3.3"), "tied": ("0", "3.3", "3.3")}[state]  # clk, clke, clkh
    clocks = [f"Vclk clk 0 {level[0]}", f"Vclkb clkb 0 {3.3 - float(level[0])}", f"Vclke clke 0 {level[1]}",
              f"Vclkh clkh 0 {level[2]}"]
    control = [f"noise v({out}) Vcmt dec 25 1e3 1e13", "setplot previous", "wrdata noise.txt onoise_spectrum"]
    _run(tmp, _lab8_deck(text, p, "Vinp inp 0 1.5\nVinm inm 0 1.5", 0, control=control, clocks=clocks), table=None)
    d = np.loadtxt(tmp / "noise.txt", skiprows=1)
    f, s = d[:, 0], d[:, 1] ** 2
    lf, ls = np.log10(f), np.log10(s)
    half = np.log10(np.interp(6.0, lf, s) / 2)
    k = int(np.nonzero((lf > 6.0) & (ls < half))[0][0])
    f_half = 10 ** (lf[k - 1] + (ls[k - 1] - half) / (ls[k - 1] - ls[k]) * (lf[k] - lf[k - 1]))
    top = max(1e10, 20 * f_half)
    assert top < f[-1], (state, out, f_half)
    keep = f < top
    f_in = np.append(f[keep], top)
    s_in = np.append(s[keep], 10 ** np.interp(np.log10(top), lf, ls))
    return float(np.trapezoid(s_in, f_in))


@pytest.mark.sim
def test_lab8_noise_against_its_own_bench(lab8_case, tmp_path):
    """noise_c_equiv_ff = 2 kT / v_n^2 at 300 K: v_n^2 the charge noise across each side's hold capacitor with both
    plates tied (out - top, S2 and S3 on, S1 off), summed over the sides, plus the hold phase's differential noise
    (S3 on); this file's own states, sweep and integral, against the grader's (5 %)."""
    _, p, graded, text, form = lab8_case
    v2 = (_noise_v2(text, p, tmp_path / "hold", "hold", "outp,outm")
          + sum(_noise_v2(text, p, tmp_path / f"tied_{s}", "tied", f"out{s},x1.top_{s}") for s in "pm"))
    c_ff = 1e15 * 2 * 1.380649e-23 * 300.0 / v2
    assert graded["noise_c_equiv_ff"] == pytest.approx(c_ff, rel=0.05), (form, c_ff, graded["noise_c_equiv_ff"])


@pytest.mark.sim
def test_lab8_hold_feedthrough_against_its_own_bench(lab8_case, tmp_path):
    """One track phase, then hold (the clocks' period 1 ms), the differential sine: peak-to-peak of the
    differential output over the last three of five input periods after the track phase, against the grader's
    (10 %, and 2 uV)."""
    _, p, graded, text, _ = lab8_case
    fin = SFDR_M / SFDR_N * 1e9 / T_NS
    stop_ns = T_NS + 5e9 / fin
    tmp = tmp_path / "bench"
    w = _named(tmp, _run(tmp, _lab8_deck(text, p, f"Vinp inp 0 SIN(1.5 0.5 {fin})\nVinm inm 0 SIN(1.5 -0.5 {fin})",
                                         stop_ns, period_ns=1e6)))
    last = w["time"] >= (stop_ns - 3e9 / fin) * 1e-9
    diff = (w["v(outp)"] - w["v(outm)"])[last]
    pp_mv = 1e3 * float(diff.max() - diff.min())
    assert graded["hold_feedthrough_mv"] == pytest.approx(pp_mv, rel=0.1, abs=0.002), (pp_mv, graded)


def _lab8_settling_mv(text: str, p, tmp: Path) -> float:
    """Per side, what the hold capacitor holds against the input when clke starts to fall, |(top - out) - (in -
    vcmb)|, worst of both sides over full-scale steps per side (1.0 <-> 2.0 V) and a differential step."""
    periods = [(1.5, 1.5)] * 2 + [(2.0, 2.0), (1.0, 1.0), (2.0, 1.0), (1.0, 2.0), (1.5, 1.5)]
    w = _named(tmp, _run(tmp, _lab8_deck(text, p, _lab8_static_inputs(periods), len(periods) * T_NS + 10)))
    err = 0.0
    for k in range(2, len(periods)):
        t = (k * T_NS + L8_RISE_NS + TRACK_NS - p["advance_ns"] - p["clk_fall_ns"] / 2) * 1e-9
        for side in ("p", "m"):
            held = np.interp(t, w["time"], w[f"v(x1.top_{side})"] - w[f"v(out{side})"])
            err = max(err, abs(float(held) - (float(np.interp(t, w["time"], w[f"v(in{side})"])) - 1.5)))
    return 1e3 * err


@pytest.mark.sim
def test_lab8_settling_of_the_reference_against_its_own_bench(lab8_case, tmp_path):
    """The reference before and after layout: this bench's settling error and the grader's both under 5 % of the
    limit (the planted late bottom-plate switch below compares the figure where it is large)."""
    _, p, graded, text, _ = lab8_case
    limit = graded[("settling_error_mv", "limit")]
    err = _lab8_settling_mv(text, p, tmp_path / "bench")
    assert err < 0.05 * limit and graded["settling_error_mv"] < 0.05 * limit, (err, graded["settling_error_mv"])


@pytest.mark.sim
def test_lab8_settling_of_a_late_bottom_plate_against_its_own_bench(tmp_path):
    """The planted late bottom-plate switch (S1's charge lands while out is still tied): this bench's settling
    error past the limit and the grader's within 10 % of it, at tt."""
    from lodge.labs import lab8
    lab = labs.get("lab8")
    p = load_params(lab.param_schema(), CASES / "lab8" / "wrong_late_bottom_plate.yaml")
    graded = {r.figure: r for r in grade_case("lab8", "wrong_late_bottom_plate").rows if r.corner == "tt"}["settling_error_mv"]
    err = _lab8_settling_mv(lab8.schematic_text(p, lab8.pre_layout_extra(p)), p, tmp_path / "bench")
    assert err > graded.limit
    assert graded.value == pytest.approx(err, rel=0.1), (err, graded.value)


@pytest.mark.sim
@pytest.mark.parametrize("name", ["reference", "wrong_dummy_early"])
def test_lab3_monte_carlo_against_its_own_bench(name, tmp_path):
    """The pair in antiphase about 1.5 V (P at 0.5, 1.5, 2.5 V, M at 2.5, 1.5, 0.5 V), mismatch on, this deck's
    own eight seeds: |mean| + 3 sigma of the differential pedestal per level, the largest, against the grader's
    (0.65 to 1.5 times, the spread of two eight-seed estimates, and at the same level). The planted early dummy
    fails its row here too."""
    p = load_params(labs.get("lab3").param_schema(), CASES / "lab3" / f"{name}.yaml")
    row = {r.figure: r for r in grade_case("lab3", name).rows if r.corner == "tt"}["pedestal_mc_mean_3sigma_mv"]
    levels = (0.5, 1.5, 2.5)
    periods = [levels[0]] + list(levels)

    def pwl(vs):
        return _staircase(vs)
    stop_ns = len(periods) * T_NS + 10
    body = "\n".join(_lab3_clocks(p) + [f"Vp ap 0 PWL({pwl(periods)})", f"Vm am 0 PWL({pwl([3.0 - v for v in periods])})",
                                        ".param mc_mm_switch=1"] + _lab3_half("P", "ap", "bp", p)
                     + _lab3_half("Q", "am", "bm", p))
    runs = [line for seed in MC_SEEDS for line in (f"setseed {seed}", "mc_source", f"tran 0.1n {stop_ns}n 0 0.2n",
                                                    f"wrdata mc_{seed}.txt v(bp) v(bm)")]
    _run(tmp_path, _lab2_deck(body, "\n".join(runs), None), table=None)
    diff = []
    for seed in MC_SEEDS:
        d = np.loadtxt(tmp_path / f"mc_{seed}.txt", skiprows=1)
        held = [np.interp((k * T_NS + TRACK_FROM_NS + TRACK_NS + 40.0) * 1e-9, d[:, 0], d[:, 1] - d[:, 2])
                for k in (1, 2, 3)]
        diff.append([h - (v - (3.0 - v)) for h, v in zip(held, levels)])
    diff = 1e3 * np.array(diff)
    figure = np.abs(diff.mean(axis=0)) + 3 * diff.std(axis=0, ddof=1)
    assert 0.65 < row.value / figure.max() < 1.5, (name, figure, row.value)
    assert row.extra["level_v"] == pytest.approx(levels[int(figure.argmax())]), (name, figure, row.extra)
    assert bool(figure.max() > row.limit) is (name != "reference"), (name, figure, row.limit)
