"""Every gate at its edge. Each graded row of every lab (circuit rows, post-layout rows, DRC per deck, LVS, rings,
shields, area, labels) is evaluated just past its limit, where it must fail, and just inside, where it must pass,
on the side its operator closes; a row over several conditions fails when one condition alone is just past
while the others are just inside. An easing of the comparison (a limit moved by 1 %, or <= read as <) fails
here. The lab-1 edge cases the specification's check names run through the command itself."""
import math
import subprocess
import sys

import pytest

from lodge import labs
from lodge.paths import REPO
from lodge.spec import NO_CORNER, evaluate, row_specs

PAST = 1e-3  # a thousandth of the limit past it: inside any 1 % easing
COUNTS = {"errors", "match", "rings", "labels"}  # integer rows: one count past is the least step
SHARED_CASES = REPO.parent / "shared" / "cases"


def _all_rows():
    for lab_id in labs.LAB_IDS:
        lab = labs.get(lab_id)
        data = lab.row_data() + (lab.layout_row_data() if hasattr(lab, "layout_row_data") else [])
        for spec in row_specs(data):
            yield pytest.param(lab_id, spec, id=f"{lab_id}-{spec.figure}")


def _edge(spec, past: bool) -> float:
    """The value just past (past=True) or exactly at the limit's inside edge (a limit is inclusive)."""
    if spec.unit in COUNTS:
        step = 1.0
    else:
        step = PAST * (abs(spec.limit) or 1.0)
    if not past:
        return spec.limit
    return spec.limit + step if spec.op == "<=" else spec.limit - step


def _grade(spec, values: dict) -> dict:
    corners = list(values) if NO_CORNER not in spec.corners else [NO_CORNER]
    rows = evaluate([spec], {(spec.figure, c): v for c, v in values.items()}, corners)
    return {r.corner: r.passed for r in rows}


@pytest.mark.parametrize("lab_id,spec", list(_all_rows()))
def test_every_row_fails_just_past_its_limit_and_passes_at_it(lab_id, spec):
    corner = NO_CORNER if NO_CORNER in spec.corners else "tt"
    assert _grade(spec, {corner: _edge(spec, past=True)}) == {corner: False}
    assert _grade(spec, {corner: _edge(spec, past=False)}) == {corner: True}
    inside = spec.limit - (_edge(spec, True) - spec.limit)  # as far inside as the failing value is past
    assert _grade(spec, {corner: inside}) == {corner: True}
    assert _grade(spec, {corner: float("nan")}) == {corner: False}  # unmeasurable is never a pass
    assert _grade(spec, {corner: None}) == {corner: False}


@pytest.mark.parametrize("lab_id,spec", [p for p in _all_rows() if NO_CORNER not in p.values[1].corners])
def test_one_condition_just_past_fails_that_condition_alone(lab_id, spec):
    conditions = labs.get(lab_id).conditions.names(True)
    if len(conditions) < 2:
        conditions = ["tt", "ss", "ff"]
    for bad in conditions:  # each condition in turn, first, middle and last alike
        values = {c: _edge(spec, past=(c == bad)) for c in conditions}
        verdict = _grade(spec, values)
        assert verdict == {c: c != bad for c in conditions}, (bad, verdict)


def _lodge(*args):
    return subprocess.run([sys.executable, "-m", "lodge.cli", *args], capture_output=True, text=True, cwd=REPO)


@pytest.mark.parametrize("name,failing", [("past_high", "c_min_b16_vfs1"), ("past_low", "jitter_bound_b12_fs1ghz"),
                                          ("inside_high", None)])
def test_lab1_edge_cases_of_the_specification(tmp_path, name, failing):
    """The specification's lab-1 edge cases (../shared/cases/c-lab1-edge): an entry 1.005 % off, high or low,
    fails its row alone (exit 1); 0.995 % high passes every row (exit 0)."""
    import json
    case = SHARED_CASES / "c-lab1-edge" / f"{name}.yaml"
    assert case.exists(), f"{case}: the specification's case is missing beside the repository"
    run = _lodge("grade", "lab1", str(case), "--out", str(tmp_path / name), "--feedback", "instructor", "--quiet")
    rows = json.loads((tmp_path / name / "report.json").read_text())["rows"]
    assert {r["figure"] for r in rows if not r["pass"]} == ({failing} if failing else set()), run.stdout
    assert run.returncode == (1 if failing else 0), run.stderr
    assert all(r["value"] is not None and math.isfinite(r["value"]) for r in rows if r["figure"] == failing)
