"""Graded figures against benches of their own. Each bench here is written in this file, not from the lab's
template: its own clock (another phase), its own stimulus and probe timing, its own read-out instants, spectrum
and Ron extraction, on the same models and the same netlist (the block's subcircuit with its junction lines).
It reads ngspice's own text output (wrdata), not the grader's waveform reader or measurements. Tolerances are
tight enough to catch a factor of 2, the wrong clock edge, a probe of the wrong sense and min for max.

Covered so far: the bootstrapped samplers of labs 4 and 9 (blocks bootstrap33 and thinox18, tt, before layout):
pedestal, Ron variation, SFDR."""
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


def _sampler(lab, params) -> str:
    return lab.sampler_text(params).replace(".ends sampler", lab.junction_text(params) + "\n.ends sampler")


def _deck(lab, params, sources: str, stop_ns: float, vdd: float) -> str:
    rise, fall = params["clk_rise_ns"], params["clk_fall_ns"]
    high = TRACK_NS - (rise + fall) / 2
    d0 = TRACK_FROM_NS - rise / 2
    return "\n".join([
        "* independent bench", f".lib {library()} tt", ".option temp=27",
        f".option reltol=1e-5 chgtol={lab.chgtol} method=gear", _sampler(lab, params),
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


@pytest.fixture(scope="module", params=sorted(BENCH))
def case(request, tmp_path_factory):
    """(lab id, this bench's setting, the grader's tt figures, the static bench's pedestal and Ron per level)."""
    lab_id = request.param
    lab, b = labs.get(lab_id), BENCH[request.param]
    params = load_params(lab.param_schema(), CASES / lab_id / "reference.yaml")
    graded = {r.figure: r.value for r in grade_case(lab_id, "reference").rows if r.corner == "tt"}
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
                _deck(lab, params, sources, len(periods) * T_NS + 10, b["vdd"]))
    ped = np.array([_at(data, k * T_NS + TRACK_FROM_NS + TRACK_NS + 40.0) - v for k, v in zip(last, levels)])
    ron = np.array([(_at(data, k * T_NS + TRACK_FROM_NS + PROBE_FROM_NS - 1.0)
                     - _at(data, k * T_NS + TRACK_FROM_NS + PROBE_TO_NS - 0.5)) / b["probe_a"] for k in last])
    return lab_id, lab, params, b, graded, ped, ron


@pytest.mark.sim
def test_pedestal_against_its_own_bench(case):
    lab_id, _, _, _, graded, ped, _ = case
    largest = float(np.max(np.abs(ped))) * 1e3
    assert graded["pedestal_mv"] == pytest.approx(largest, rel=0.05, abs=0.2), (lab_id, ped, graded["pedestal_mv"])
    # the grader's figure is the largest |pedestal| of the levels, not the least: they differ here by far more
    assert float(np.min(np.abs(ped))) * 1e3 < 0.85 * graded["pedestal_mv"], (lab_id, ped)


@pytest.mark.sim
def test_ron_variation_against_its_own_bench(case):
    lab_id, _, _, _, graded, _, ron = case
    assert np.all(ron > 50) and np.all(ron < 5000), (lab_id, ron)  # a probe of the wrong sense reads negative
    variation = 100.0 * (ron.max() - ron.min()) / ron.min()
    assert graded["ron_variation_pct"] == pytest.approx(variation, abs=0.5), (lab_id, ron, graded["ron_variation_pct"])


@pytest.mark.sim
def test_sfdr_against_its_own_bench(case, tmp_path_factory):
    lab_id, lab, params, b, graded, _, _ = case
    n, m = 64, 31  # coherent: fin = m/n fs, m odd (the grader's short form, read at its own instants here)
    fin = m / n * 1e9 / T_NS
    skip = 2
    centre, amplitude = b["sine"]
    data = _run(tmp_path_factory.mktemp(f"{lab_id}_fft"),
                _deck(lab, params, f"Vin in 0 SIN({centre} {amplitude} {fin})", (skip + n + 1) * T_NS, b["vdd"]))
    held = np.array([_at(data, k * T_NS + TRACK_FROM_NS + TRACK_NS + 40.0) for k in range(skip, skip + n)])
    spectrum = np.abs(np.fft.rfft(held)) ** 2
    spectrum[0] = 0.0
    sfdr = 10 * np.log10(spectrum[m] / np.max(np.delete(spectrum, m)))
    assert graded["sfdr_db"] == pytest.approx(sfdr, abs=1.0), (lab_id, sfdr, graded["sfdr_db"])
