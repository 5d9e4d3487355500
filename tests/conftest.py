"""Shared test helpers. Simulating tests are marked `sim` (ngspice) or `layout` (Magic, netgen, KLayout).

grade_case() grades a parameter file from tests/cases once per session (short form, the lab's short-form
conditions unless told) and hands the
Report to every test that asks for it, so a planted case is simulated once however many tests read it.
"""
import os
from pathlib import Path

import pytest

from lodge.grade import grade
from lodge.paths import CASES, REPO

CORNERS = ("tt", "ss", "ff")
OUT = REPO / "build" / "test"
_cache = {}


def case_path(lab: str, name: str) -> Path:
    return CASES / lab / f"{name}.yaml"


def grade_case(lab: str, name: str, corners=None, short: bool = True):
    """corners None: the lab's own set for the form (its short form is what CI runs, and what the CI summary
    requires of a reference report)."""
    from lodge.labs import get
    corners = tuple(get(lab).conditions.names(short) if corners is None else corners)
    key = (lab, name, corners, short)
    if key not in _cache:
        _cache[key] = grade(lab, case_path(lab, name), list(corners), short, OUT / lab / name,
                            feedback="instructor")  # the CI summary reads every value
    return _cache[key]


def failed_figures(report) -> set:
    return {r.figure for r in report.rows if not r.passed}


def assert_caught(report, figure: str):
    """A planted fault is caught only by a measurement: the run had no tool failure (an ERROR is never a
    verdict) and the named row is measured and fails at every condition it was graded at."""
    assert report.error is None, f"tool failure, not a verdict: {report.error}"
    named = [r for r in report.rows if r.figure == figure]
    assert named, f"no row {figure}"
    assert all(r.value is not None for r in named), [(r.corner, r.note) for r in named if r.value is None]
    assert not any(r.passed for r in named), [(r.corner, r.value) for r in named if r.passed]
    assert report.status == "FAIL"


def assert_reference(report, lab_id: str):
    """A reference passes every row it is graded on, except rows spec/unmet.yaml lists, which must be measured
    and fail (UNMET); no row is unmeasured, none fails unlisted, none listed passes (the CI summary's rule)."""
    from lodge.unmet import row_state
    assert report.error is None, f"tool failure: {report.error}"
    assert report.rows
    states = {(r.figure, r.corner, r.value): row_state(lab_id, r.figure, r.corner, r.value, r.passed)
              for r in report.rows}
    bad = {k: s for k, s in states.items() if s not in ("PASS", "UNMET")}
    assert not bad, bad


def rows_named(report, keyword: str) -> list:
    return [r for r in report.rows if keyword in r.figure]


@pytest.fixture(scope="session")
def grade_case_fixture():
    return grade_case
