"""Graded figures against benches of their own. Each bench here is written in this file, not from the lab's
template: its own clock (another phase), its own stimulus and probe timing, its own read-out instants, spectrum
and Ron extraction, on the same models and the same netlist (the block's subcircuit with its junction lines).
It reads ngspice's own text output (wrdata), not the grader's waveform reader or measurements. Tolerances are
tight enough to catch a factor of 2, the wrong clock edge, a probe of the wrong sense and min for max.

Covered so far: the bootstrapped samplers of labs 4 and 9 (blocks bootstrap33 and thinox18, tt) before layout and
after it (labs 7 and 9_layout: the reference's extracted netlist): pedestal, Ron variation, SFDR; lab 2's transmission gate at tt: Ron max, bandwidth, SFDR."""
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
    layout lab, its reference's post_ figures and extracted netlist (the layout tests' own run of it)."""
    circuit_id = LAYOUT.get(lab_id, lab_id)
    lab = labs.get(circuit_id)
    params = load_params(lab.param_schema(), CASES / circuit_id / "reference.yaml")
    if lab_id == "lab7":
        import test_layout
        report, folder = test_layout.layout_case("reference", test_layout.SHORT), test_layout.OUT / "reference"
    elif lab_id == "lab9_layout":
        import test_lab9
        report, folder = test_lab9.laid_out("reference"), test_lab9.OUT / "lab9_layout" / "reference"
    else:
        graded = {r.figure: r.value for r in grade_case(lab_id, "reference").rows if r.corner == "tt"}
        return lab, params, graded, lab.sampler_text(params)
    graded = {r.figure[len("post_"):]: r.value for r in report.rows if r.corner == "tt" and r.figure.startswith("post_")}
    return lab, params, graded, (folder / "pex" / "sampler_rc.spice").read_text()


def _deck(lab, params, sampler: str, sources: str, stop_ns: float, vdd: float) -> str:
    rise, fall = params["clk_rise_ns"], params["clk_fall_ns"]
    high = TRACK_NS - (rise + fall) / 2
    d0 = TRACK_FROM_NS - rise / 2
    return "\n".join([
        "* independent bench", f".lib {library()} tt", ".option temp=27",
        f".option reltol=1e-5 chgtol={lab.chgtol} method=gear",
        sampler.replace(".ends sampler", lab.junction_text(params) + "\n.ends sampler"),
        f"Vdd vdd 0 {vdd}", "Vss vss 0 0",
        f"Vclk clk 0 PULSE(0 {vdd} {d0}n {rise}n {fall}n {high}n {T_NS}n)",
        f"Vclkb clkb 0 PULSE({vdd} 0 {d0}n {rise}n {fall}n {high}n {T_NS}n)",
        sources, "X1 in out clk clkb vdd vss sampler",
        ".control", "set wr_singlescale", "set wr_vecnames", f"tran 0.1n {stop_ns}n 0 0.2n",
        "wrdata out.txt v(in) v(out)", ".endc", ".end", ""])


def _run(tmp: Path, deck: str) -> np.ndarray:
    tmp.mkdir(parents=True, exist_ok=True)
    (tmp / "deck.sp").write_text(deck)
    subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp, capture_output=True, text=True, timeout=3600, check=True)
    return np.loadtxt(tmp / "out.txt", skiprows=1)  # time, v(in), v(out)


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
    periods = [levels[0]] * 2 + [v for v in levels for _ in range(PERIODS_PER_LEVEL)]
    # each period's level from 0.5 ns after its start (late in this bench's hold) to its end
    vin = " ".join(f"{k * T_NS + (0.5 if k else 0)}n {v} {(k + 1) * T_NS}n {v}" for k, v in enumerate(periods))
    last = [2 + j * PERIODS_PER_LEVEL + PERIODS_PER_LEVEL - 1 for j in range(len(levels))]
    probe = ["0n 0"]
    for k in last:  # the probe current drawn from the hold node late in track
        t0, t1 = k * T_NS + TRACK_FROM_NS + PROBE_FROM_NS, k * T_NS + TRACK_FROM_NS + PROBE_TO_NS
        probe += [f"{t0}n 0", f"{t0 + 0.2}n {b['probe_a']}", f"{t1}n {b['probe_a']}", f"{t1 + 0.2}n 0"]
    sources = f"Vin in 0 PWL({vin})\nIprobe out 0 PWL({' '.join(probe)})"
    data = _run(tmp_path_factory.mktemp(f"{lab_id}_static"),
                _deck(lab, params, sampler, sources, len(periods) * T_NS + 10, b["vdd"]))
    ped = np.array([_at(data, k * T_NS + TRACK_FROM_NS + TRACK_NS + 40.0) - v for k, v in zip(last, levels)])
    ron = np.array([(_at(data, k * T_NS + TRACK_FROM_NS + PROBE_FROM_NS - 1.0)
                     - _at(data, k * T_NS + TRACK_FROM_NS + PROBE_TO_NS - 0.5)) / b["probe_a"] for k in last])
    return lab_id, lab, params, sampler, b, graded, ped, ron


@pytest.mark.sim
def test_pedestal_against_its_own_bench(case):
    lab_id, _, _, _, _, graded, ped, _ = case
    largest = float(np.max(np.abs(ped))) * 1e3
    assert graded["pedestal_mv"] == pytest.approx(largest, rel=0.05, abs=0.2), (lab_id, ped, graded["pedestal_mv"])
    # the grader's figure is the largest |pedestal| of the levels, not the least: they differ here by far more
    assert float(np.min(np.abs(ped))) * 1e3 < 0.85 * graded["pedestal_mv"], (lab_id, ped)


@pytest.mark.sim
def test_ron_variation_against_its_own_bench(case):
    lab_id, _, _, _, _, graded, _, ron = case
    assert np.all(ron > 50) and np.all(ron < 5000), (lab_id, ron)  # a probe of the wrong sense reads negative
    variation = 100.0 * (ron.max() - ron.min()) / ron.min()
    assert graded["ron_variation_pct"] == pytest.approx(variation, abs=0.5), (lab_id, ron, graded["ron_variation_pct"])


@pytest.mark.sim
def test_sfdr_against_its_own_bench(case, tmp_path_factory):
    lab_id, lab, params, sampler, b, graded, _, _ = case
    n, m = 64, 31  # coherent: fin = m/n fs, m odd (the grader's short form, read at its own instants here)
    fin = m / n * 1e9 / T_NS
    skip = 2
    centre, amplitude = b["sine"]
    data = _run(tmp_path_factory.mktemp(f"{lab_id}_fft"),
                _deck(lab, params, sampler, f"Vin in 0 SIN({centre} {amplitude} {fin})", (skip + n + 1) * T_NS,
                      b["vdd"]))
    held = np.array([_at(data, k * T_NS + TRACK_FROM_NS + TRACK_NS + 40.0) for k in range(skip, skip + n)])
    spectrum = np.abs(np.fft.rfft(held)) ** 2
    spectrum[0] = 0.0
    sfdr = 10 * np.log10(spectrum[m] / np.max(np.delete(spectrum, m)))
    assert graded["sfdr_db"] == pytest.approx(sfdr, abs=1.0), (lab_id, sfdr, graded["sfdr_db"])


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


def _lab2_deck(body: str, analysis: str, out: str) -> str:
    return "\n".join(["* independent bench, lab 2", f".lib {library()} tt", ".option temp=27",
                      ".option reltol=1e-5 method=gear", "Vdd vdd 0 3.3", "Vss vss 0 0", body, ".control",
                      "set wr_singlescale", "set wr_vecnames", analysis, f"wrdata out.txt {out}", ".endc", ".end", ""])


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
    spectrum = np.abs(np.fft.rfft(held)) ** 2
    spectrum[0] = 0.0
    sfdr = 10 * np.log10(spectrum[m] / np.max(np.delete(spectrum, m)))
    assert graded["sfdr_db"] == pytest.approx(sfdr, abs=1.0), (sfdr, graded["sfdr_db"])
