"""Labs 1 to 4: each reference passes at tt, ss and ff; each planted wrong answer fails the row it names.
Also the engine's contract: one model load per corner, exit codes, determinism, report format."""
import json
import re

import numpy as np
import pytest
import yaml

import patched
from conftest import CORNERS, OUT, assert_caught, assert_reference, case_path, failed_figures, grade_case
from lodge.cli import main
from lodge.grade import grade
from lodge.paths import CASES

# (lab, planted case, the row the issue names), for the labs this file covers
PLANTED = [(p["lab"], p["case"], p["row"]) for p in yaml.safe_load((CASES / "planted.yaml").read_text())
           if p["lab"] in ("lab1", "lab2", "lab3", "lab4")]
# Lab 4 grades PVT conditions: its reference at the short form (every row's worst condition, spec.yaml), its
# planted wrong answers at tt, where each already fails its row (CI budget: lab 4 and 7 within 12 minutes on
# two cores).
SHORT_FORM = {lab: tuple(__import__("lodge.labs", fromlist=["get"]).get(lab).conditions.names(True))
              for lab in ("lab2", "lab3", "lab4")}
LAB4_SHORT = SHORT_FORM["lab4"]
PLANTED_AT = {"lab4": ("tt",)}


def test_lab1_reference_passes_and_lecture_copy_fails_only_its_row():
    ref = grade_case("lab1", "reference")
    assert ref.passed and len(ref.rows) == 15
    wrong = grade_case("lab1", "wrong_lecture_figure")
    assert failed_figures(wrong) == {"c_min_b12_vfs0.5"}
    row = next(r for r in wrong.rows if r.figure == "c_min_b12_vfs0.5")
    assert row.extra["student"] == 2.4 and row.extra["expected"] == pytest.approx(3.3355, abs=1e-3)
    assert "**DISAGREES** by -28.0 %" in wrong.notes_md
    assert "c_min_b12_vfs0.5 (lecture 2.4 pF, recomputed 3.34 pF" in wrong.notes_md


@pytest.mark.sim
@pytest.mark.parametrize("lab", ["lab2", "lab3", "lab4"])
def test_reference_passes_every_row_at_every_corner(lab):
    corners = SHORT_FORM[lab]  # what CI runs, and what its summary requires of a reference
    report = grade_case(lab, "reference", corners)
    assert_reference(report, lab)  # lab 4's single-ended pedestal is listed in spec/unmet.yaml: UNMET
    assert {r.corner for r in report.rows} == set(corners)
    for r in report.rows:
        assert r.value is not None


@pytest.mark.sim
@pytest.mark.parametrize("lab,case,row", PLANTED)
def test_planted_wrong_answer_fails_its_row(lab, case, row):
    assert_caught(planted(lab, case), row)


_planted = {}


def planted(lab, case):
    """A planted wrong answer: a parameter file graded by the product, or a patch (a deliberate bug in the
    block's own code, tests/cases/<lab>/<case>.patch) graded on a patched copy, once per session."""
    if not patched.patch_path(lab, case).exists():
        return grade_case(lab, case, PLANTED_AT.get(lab, CORNERS))
    if (lab, case) not in _planted:
        _planted[(lab, case)] = patched.run(lab, case, "grade", PLANTED_AT.get(lab, CORNERS))
    return _planted[(lab, case)]


@pytest.mark.sim
def test_slow_edge_spoils_only_sfdr():
    wrong = failed_figures(grade_case("lab4", "wrong_slow_edge", PLANTED_AT["lab4"]))
    reference = failed_figures(grade_case("lab4", "reference", LAB4_SHORT))  # its listed, unmet pedestal row
    assert wrong - reference == {"sfdr_db"}


@pytest.mark.sim
def test_lab4_bulk_tied_to_in_forward_biases_the_well_in_hold():
    report = planted("lab4", "wrong_bulk_tied_to_in")
    row = next(r for r in report.rows if r.figure == "well_forward_bias_v")
    assert row.value > 0.5 and row.extra["phase"] == "hold" and "bulk in" in row.extra["junction"]
    ref = next(r for r in grade_case("lab4", "reference", LAB4_SHORT).rows
               if r.figure == "well_forward_bias_v" and r.corner == "tt")
    assert ref.value < 0.3


@pytest.mark.sim
def test_lab4_reference_reports_what_it_grades():
    """The extras behind the new rows: the worst junction and when, the droop beside the feedthrough, the
    Monte Carlo's seeds and spread (mismatch is on: the seeds differ), the booster's n-well shown."""
    report = grade_case("lab4", "reference", LAB4_SHORT)
    rows = {(r.figure, r.corner): r for r in report.rows}
    fb = rows[("well_forward_bias_v", "tt")].extra
    assert fb["phase"] in ("track", "hold") and fb["time_ns"] > 100 and "->" in fb["junction"]
    mc = rows[("pedestal_mc_mean_3sigma_mv", "tt")].extra
    assert mc["seeds"] == 8 and mc["sigma_mv"] > 0
    assert "raw_pp_mv" in rows[("hold_feedthrough_mv", "tt")].extra
    assert "XMCP source vdd -> well bt" in report.notes_md


def test_lab4_bench_models_the_drawn_isolation_and_lvs_does_not(tmp_path):
    """The well junctions (kit diode cards, areas from the layout writer) are in the bench, not in the
    subcircuit LVS compares; the planted tied bulk puts them on `in`."""
    from lodge import blocks
    from lodge.grade import bench_context
    from lodge.labs import lab4
    from lodge.params import load_params
    from lodge.render import render
    lab = lab4.LAB
    params = load_params(lab.param_schema(), case_path("lab4", "reference"))
    geo = blocks.layout_module("bootstrap33").well_geometry(params)
    assert geo["pw_area"] > 10 and geo["dnw_area"] > geo["pw_area"]
    deck = render("lab4_bootstrap/bench.sp.j2", {**bench_context(lab, params, "tt", True), "benches": ["static"]})
    assert f"pb vdd sky130_fd_pr__model__parasitic__diode_pw2dn area={geo['pw_area']} perim={geo['pw_perim']}" in deck
    assert "sky130_fd_pr__model__parasitic__diode_ps2dn" in deck and "chgtol=1e-14" in deck
    assert "diode" not in lab.sampler_text(params)
    tied = patched.evaluate("lab4", "wrong_bulk_tied_to_in", f"""
from lodge.labs import lab4
from lodge.params import load_params
p = load_params(lab4.LAB.param_schema(), {str(case_path("lab4", "reference"))!r})
result = [lab4.LAB.junction_text(p), lab4.LAB.sampler_text(p)]
""")
    assert "XDPW in vdd" in tied[0] and " pb " not in tied[1]  # the planted tied bulk puts them on `in`


def test_lab4_every_condition_rendered_at_once_models_the_junctions(tmp_path):
    """Conditions render in parallel threads: each deck has the junction lines (a race on the first load of
    the layout writer once left two out; run alone, this test is that first load)."""
    from concurrent.futures import ThreadPoolExecutor
    from lodge.grade import bench_context
    from lodge.labs import lab4
    from lodge.params import load_params
    from lodge.render import render
    lab = lab4.LAB
    params = load_params(lab.param_schema(), case_path("lab4", "reference"))
    deck = lambda c: render("lab4_bootstrap/bench.sp.j2", {**bench_context(lab, params, c, True), "benches": ["static"]})
    with ThreadPoolExecutor(8) as pool:
        decks = list(pool.map(deck, lab.conditions.names(False)[:8]))
    assert all("XDPW pb vdd" in d for d in decks)


def test_detrended_peak_to_peak_separates_a_tone_from_a_droop():
    from lodge.measure import detrended_pp
    t = np.linspace(0, 1e-6, 5001)
    v = 1.5 + 0.4e-3 * np.sin(2 * np.pi * 5e6 * t + 0.3) - 2e3 * t  # 0.8 mV pp tone, -2 mV/us droop
    pp, slope = detrended_pp(t, v, 0.0, 5e6)
    assert pp == pytest.approx(0.8e-3, rel=0.02) and slope == pytest.approx(-2e3, rel=0.02)
    assert detrended_pp(t, 1.5 - 2e3 * t, 0.0, 5e6)[0] == pytest.approx(0.0, abs=1e-12)
    with pytest.raises(ValueError):
        detrended_pp(t, v, 2e-6, 5e6)


def test_junction_forward_bias_after_start_up():
    from lodge.measure import junction_forward_bias
    t = np.linspace(0, 1e-6, 1001)
    anode = np.where(t < 1e-7, 1.0, 0.0) + 0.25 * (np.abs(t - 5e-7) < 1e-9)  # start-up spike, then 0.25 V at 0.5 us
    v, at = junction_forward_bias(anode, np.zeros_like(t), t, 1e-7)
    assert v == pytest.approx(0.25) and at == pytest.approx(5e-7)
    assert junction_forward_bias(-anode, np.zeros_like(t), t, 1e-7)[0] <= 0


@pytest.mark.sim
@pytest.mark.parametrize("lab", ["lab2", "lab3", "lab4"])
def test_models_load_once_per_corner(lab):
    corners = SHORT_FORM[lab]  # what CI runs, and what its summary requires of a reference
    grade_case(lab, "reference", corners)
    runs = [json.loads(line) for line in (OUT / lab / "reference" / "runs.jsonl").read_text().splitlines()]
    assert sorted(r["corner"] for r in runs) == sorted(corners)  # one ngspice process per corner
    assert all(r["model_loads"] == 1 for r in runs)
    for c in corners:
        deck = (OUT / lab / "reference" / c / "bench.sp").read_text()
        assert "mc_source" in deck or lab not in ("lab3", "lab4")
        assert not re.search(r"^\s*(source|\.include)\b", deck, re.M | re.I), "no second netlist read"


@pytest.mark.sim
def test_report_files_follow_the_contract():
    report = grade_case("lab2", "reference")
    data = json.loads((OUT / "lab2" / "reference" / "report.json").read_text())
    assert data["lab"] == "lab2" and data["pass"] is True and data["params"].endswith("reference.yaml")
    for row in data["rows"]:
        assert {"figure", "corner", "value", "limit", "op", "unit", "brief", "pass"} <= set(row)
        assert row["op"] in ("<=", ">=")
    md = (OUT / "lab2" / "reference" / "report.md").read_text()
    assert "| figure | corner | measured | limit | brief | result |" in md
    for png in report.plots:
        assert png.exists() and png.stat().st_size > 5000


@pytest.mark.sim
def test_same_parameters_same_report(tmp_path):
    a = grade("lab2", case_path("lab2", "reference"), ["tt"], True, tmp_path / "a")
    b = grade("lab2", case_path("lab2", "reference"), ["tt"], True, tmp_path / "b")
    assert a.passed and b.passed
    assert (tmp_path / "a/report.json").read_bytes() == (tmp_path / "b/report.json").read_bytes()
    strip = lambda p: [l for l in p.read_text().splitlines() if not l.startswith("Wall time")]  # noqa: E731
    assert strip(tmp_path / "a/report.md") == strip(tmp_path / "b/report.md")
    for png in ("ron_vs_vin.png", "spectrum.png"):
        assert (tmp_path / "a" / png).read_bytes() == (tmp_path / "b" / png).read_bytes()


@pytest.mark.sim
@pytest.mark.parametrize("lab", ["lab5", "lab6"])
def test_random_benches_repeat_exactly(tmp_path, lab):
    """Labs with random sources (seeded noise source, Python-drawn jittered edges) give the same figures
    on a second run."""
    again = grade(lab, case_path(lab, "reference"), ["tt"], True, tmp_path)
    first = {r.figure: r for r in grade_case(lab, "reference").rows if r.corner == "tt"}
    for r in again.rows:
        assert r.value == first[r.figure].value, r.figure


@pytest.mark.sim
def test_monte_carlo_is_reproducible(tmp_path):
    a = grade("lab3", case_path("lab3", "reference"), ["tt"], True, tmp_path / "a")
    first = grade_case("lab3", "reference")
    row_a = next(r for r in a.rows if r.figure == "pedestal_mc_mean_3sigma_mv")
    row_b = next(r for r in first.rows if r.figure == "pedestal_mc_mean_3sigma_mv" and r.corner == "tt")
    assert row_a.value == row_b.value and row_a.extra == row_b.extra
    assert row_a.extra["sigma_mv"] > 0  # mismatch is on: the seeds really differ


def test_cli_exit_codes(tmp_path, capsys):
    assert main(["grade", "lab1", str(case_path("lab1", "reference")), "--quiet", "--out", str(tmp_path / "a")]) == 0
    assert main(["grade", "lab1", str(case_path("lab1", "wrong_lecture_figure")), "--quiet",
                 "--out", str(tmp_path / "b")]) == 1
    out = capsys.readouterr().out
    assert "FAIL  c_min_b12_vfs0.5" in out


@pytest.mark.sim
def test_a_failing_simulation_is_an_error_not_a_grade(tmp_path, monkeypatch, capsys):
    """A timeout is the tools' failure: status ERROR, exit 2 (the README's promise), never FAIL."""
    monkeypatch.setenv("LODGE_SIM_CACHE", "0")  # a kept measurement would (rightly) need no simulation
    report = grade("lab2", case_path("lab2", "reference"), ["tt"], True, tmp_path, timeout_s=0.5)
    assert not report.passed and report.status == "ERROR" and "timed out after" in report.error
    assert all(r.value is None and "timed out after" in r.note for r in report.rows)
    assert json.loads((tmp_path / "report.json").read_text())["status"] == "ERROR"
    code = main(["grade", "lab2", str(case_path("lab2", "reference")), "--timeout", "1", "--corners", "tt",
                 "--short", "--quiet", "--out", str(tmp_path / "cli")])
    assert code == 2
    assert "ERROR (not a grade: timed out after 1 s at tt)" in capsys.readouterr().out


# ---------------------------------------------------------------- lab 2's Ron sweep, lab 3's pair, conditions
def test_lab2_ron_sweep_reads_both_ends_of_the_span():
    from lodge.labs.lab2 import PROBE_V, SPAN, ron_sweep
    for short in (True, False):
        sw = ron_sweep(short)
        n = int(round((sw["ron_stop_v"] - sw["ron_start_v"]) / sw["ron_step_v"])) + 1
        midpoints = [sw["ron_start_v"] + k * sw["ron_step_v"] + PROBE_V / 2 for k in range(n)]
        for end in SPAN:
            assert min(abs(v - end) for v in midpoints) < 1e-9, (short, end)


@pytest.mark.sim
def test_lab2_ron_sweep_reaches_2p5_v_in_the_simulation(tmp_path, monkeypatch):
    from lodge import waves
    from lodge.labs.lab2 import PROBE_V
    monkeypatch.setenv("LODGE_SIM_CACHE", "0")  # the raw waveform is wanted
    grade("lab2", case_path("lab2", "reference"), ["tt"], True, tmp_path)
    vin = waves.read(tmp_path / "tt" / "ron.raw")["v(rin)"] + PROBE_V / 2
    assert abs(vin - 0.5).min() < 1e-9 and abs(vin - 2.5).min() < 1e-9


def test_lab3_pair_is_driven_in_antiphase_and_its_pedestal_is_differential():
    import numpy as np
    from lodge.labs.lab3 import differential_pedestal, mc_inputs
    p, m = mc_inputs()
    assert list(p) == [0.5, 1.5, 2.5] and list(m) == [2.5, 1.5, 0.5]
    # synthetic halves: a pedestal shared by both halves that grows with the level (2 mV per V) plus 0.3 mV
    # of mismatch on P. Fed the same input it would cancel; in antiphase it shows, except at 1.5 V.
    shared = lambda v: -5e-3 + 2e-3 * (v - 1.5)  # noqa: E731
    held_p, held_m = p + shared(p) + 0.3e-3, m + shared(m)
    got = differential_pedestal(held_p, held_m, p, m)
    assert np.allclose(got, [-4e-3 + 0.3e-3, 0.3e-3, 4e-3 + 0.3e-3])
    assert np.allclose(differential_pedestal(p + shared(p), p + shared(p), p, p), 0.0)  # the old bench: blind


def test_every_kit_corner_is_accepted():
    from lodge import labs
    from lodge.grade import parse_corners, run_conditions
    for lab_id in ("lab2", "lab3"):
        assert run_conditions(labs.get(lab_id), parse_corners("tt,ss,ff,sf,fs"), True) == ["tt", "ss", "ff", "sf", "fs"]
    assert {"sf", "fs"} <= set(labs.get("lab2").conditions.names(False))
    assert {"sf", "fs"} <= set(labs.get("lab2").conditions.names(True))


@pytest.mark.sim
def test_lab2_grades_the_skewed_corners(tmp_path):
    report = grade("lab2", case_path("lab2", "reference"), ["sf", "fs"], True, tmp_path)
    assert {r.corner for r in report.rows} == {"sf", "fs"} and report.passed


# ---------------------------------------------------------------- property: no valid file fails for a bench reason
def _valid_files(lab_id):
    from hypothesis import strategies as st
    from lodge import labs
    schema = labs.get(lab_id).param_schema()

    def value(rule):
        s = st.floats(min_value=rule["min"], max_value=rule["max"], allow_nan=False)
        s = s.map(lambda v: float(f"{v:.3g}")).filter(lambda v: rule["min"] <= v <= rule["max"])
        return st.one_of(st.just(0.0), s) if rule.get("allow_zero") else s

    return st.fixed_dictionaries({k: value(r) for k, r in schema.items()})


def _extreme(lab_id, end):
    from lodge import labs
    return {k: r[end] for k, r in labs.get(lab_id).param_schema().items()}


def _measured_everywhere(lab_id, params, tmp_path):
    """Grade one file (short form, tt): the bench must measure every row (a row may fail its limit: that
    is the student's design; an ERROR or an unmeasured row is the bench's)."""
    import uuid
    path = tmp_path / f"{uuid.uuid4().hex}.yaml"
    path.write_text(yaml.safe_dump(params))
    report = grade(lab_id, path, ["tt"], True, tmp_path / path.stem)
    assert report.error is None, (params, report.error)
    assert all(r.value is not None for r in report.rows), (params, [(r.figure, r.note) for r in report.rows])


@pytest.mark.sim
@pytest.mark.parametrize("lab_id", ["lab2", "lab3"])
def test_no_valid_parameter_file_fails_for_a_bench_reason(lab_id, tmp_path_factory):
    from hypothesis import HealthCheck, example, given, settings

    @settings(max_examples=2, deadline=None, derandomize=True, database=None,
              suppress_health_check=list(HealthCheck))
    @given(_valid_files(lab_id))
    @example(_extreme(lab_id, "min"))
    @example(_extreme(lab_id, "max"))
    def check(params):
        _measured_everywhere(lab_id, params, tmp_path_factory.mktemp(lab_id))

    check()
