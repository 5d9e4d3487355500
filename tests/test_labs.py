"""Labs 1 to 4: each reference passes at tt, ss and ff; each planted wrong answer fails the row it names.
Also the engine's contract: one model load per corner, exit codes, determinism, report format."""
import json
import re

import pytest
import yaml

from conftest import CORNERS, OUT, case_path, failed_figures, grade_case
from lodge.cli import main
from lodge.grade import grade
from lodge.paths import CASES

# (lab, planted case, the row the issue names), for the labs this file covers
PLANTED = [(p["lab"], p["case"], p["row"]) for p in yaml.safe_load((CASES / "planted.yaml").read_text())
           if p["lab"] in ("lab1", "lab2", "lab3", "lab4")]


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
    report = grade_case(lab, "reference")
    failing = [(r.figure, r.corner, r.value, r.note) for r in report.rows if not r.passed]
    assert not failing, failing
    assert {r.corner for r in report.rows} == set(CORNERS)
    for r in report.rows:
        assert r.value is not None


@pytest.mark.sim
@pytest.mark.parametrize("lab,case,row", PLANTED)
def test_planted_wrong_answer_fails_its_row(lab, case, row):
    report = grade_case(lab, case)
    named = [r for r in report.rows if r.figure == row]
    assert named, f"no row {row}"
    assert not any(r.passed for r in named), [(r.corner, r.value) for r in named]
    assert not report.passed


@pytest.mark.sim
def test_slow_edge_spoils_only_sfdr():
    assert failed_figures(grade_case("lab4", "wrong_slow_edge")) == {"sfdr_db"}


@pytest.mark.sim
@pytest.mark.parametrize("lab", ["lab2", "lab3", "lab4"])
def test_models_load_once_per_corner(lab):
    grade_case(lab, "reference")
    runs = [json.loads(line) for line in (OUT / lab / "reference" / "runs.jsonl").read_text().splitlines()]
    assert sorted(r["corner"] for r in runs) == sorted(CORNERS)  # one ngspice process per corner
    assert all(r["model_loads"] == 1 for r in runs)
    for c in CORNERS:
        deck = (OUT / lab / "reference" / c / "bench.sp").read_text()
        assert "mc_source" in deck or lab != "lab3"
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
def test_a_failing_simulation_fails_its_rows_with_the_reason(tmp_path):
    report = grade("lab2", case_path("lab2", "reference"), ["tt"], True, tmp_path, timeout_s=0.5)
    assert not report.passed
    assert all(r.value is None and "timed out after" in r.note for r in report.rows)
