"""The CI summary's verdicts on written reports: it passes only on the honest case, never on what is missing,
unmeasured (ERROR), caught by a tool failure, eased, or failing without being listed in spec/unmet.yaml."""
import copy
import io
import json

import pytest
import yaml

from lodge import ci_summary, spec, unmet

LISTED = {"figure": "pedestal_mv", "block": "b", "specification": "<= 1 LSB", "limit": {"op": "<=", "value": 1.953, "unit": "mV"},
          "measured": "30 mV", "issue": "issue-x", "graded": {"labs": ["labA"], "figures": ["pedestal_mv"]}}


def row(figure, value, limit=1.0, op="<=", corner="tt", quoted="<= 1"):
    passed = value is not None and (value <= limit if op == "<=" else value >= limit)
    return {"figure": figure, "corner": corner, "value": value, "limit": limit, "op": op, "unit": "mV",
            "brief": quoted, "pass": passed}  # the report's key for the quoted figure


def write(root, lab, case, rows, status=None, error=None):
    folder = root / lab / case
    folder.mkdir(parents=True, exist_ok=True)
    passed = bool(rows) and all(r["pass"] for r in rows) and not error
    data = {"lab": lab, "status": status or ("ERROR" if error else ("PASS" if passed else "FAIL")), "pass": passed,
            "rows": rows}
    if error:
        data["error"] = error
    (folder / "report.json").write_text(json.dumps(data))
    (folder / "report.md").write_text("Wall time: 1.0 s\n")


@pytest.fixture
def world(tmp_path, monkeypatch):
    """Two labs' references (labA: one row UNMET and listed), one planted fault caught, one unmet entry."""
    out, cases = tmp_path / "test", tmp_path / "cases"
    cases.mkdir()
    (cases / "planted.yaml").write_text(yaml.safe_dump([{"lab": "labA", "case": "wrong_x", "row": "sfdr_db"}]))
    unmet_file = tmp_path / "unmet.yaml"
    unmet_file.write_text(yaml.safe_dump([LISTED]))
    monkeypatch.setattr(ci_summary, "TEST_OUT", out)
    monkeypatch.setattr(ci_summary, "CASES", cases)
    monkeypatch.setattr(ci_summary, "REFERENCES", [("labA", "reference"), ("labB", "reference")])
    monkeypatch.setattr(unmet, "UNMET", unmet_file)
    write(out, "labA", "reference", [row("sfdr_db", 70.0, 66.0, ">="), row("pedestal_mv", 30.0, 1.953)])
    write(out, "labB", "reference", [row("settling_error_mv", 0.1, 0.977)])
    write(out, "labA", "wrong_x", [row("sfdr_db", 40.0, 66.0, ">="), row("pedestal_mv", 30.0, 1.953)])
    return out


def verdict() -> tuple[bool, str]:
    stream = io.StringIO()
    ok = ci_summary.summarize(stream)
    return ok, stream.getvalue()


def test_the_honest_case_passes(world):
    ok, text = verdict()
    assert ok, text
    assert "UNMET" in text and "caught" in text


def test_a_planted_row_that_was_not_measured_is_not_caught(world):
    write(world, "labA", "wrong_x", [row("sfdr_db", None, 66.0, ">=")])
    ok, text = verdict()
    assert not ok and "ERROR (row not measured)" in text


def test_a_planted_report_with_a_tool_failure_is_not_caught(world):
    write(world, "labA", "wrong_x", [row("sfdr_db", 40.0, 66.0, ">=")], error="ngspice timed out at ss")
    ok, text = verdict()
    assert not ok and "ERROR (tool failure)" in text


def test_a_planted_row_that_passes_is_missed(world):
    write(world, "labA", "wrong_x", [row("sfdr_db", 40.0, 66.0, ">="),
                                     row("sfdr_db", 66.01, 66.0, ">=", corner="ss")])
    ok, text = verdict()
    assert not ok and "MISSED" in text


def test_a_planted_report_not_written_or_without_its_row_is_not_caught(world):
    write(world, "labA", "wrong_x", [row("pedestal_mv", 30.0, 1.953)])
    assert not verdict()[0]
    (world / "labA" / "wrong_x" / "report.json").unlink()
    ok, text = verdict()
    assert not ok and "not run" in text


def test_a_missing_reference_fails(world):
    (world / "labB" / "reference" / "report.json").unlink()
    ok, text = verdict()
    assert not ok and "MISSING" in text


def test_an_error_reference_with_no_rows_fails_without_a_crash(world):
    write(world, "labB", "reference", [], error="ngspice was killed")
    ok, text = verdict()
    assert not ok and "ERROR: ngspice was killed" in text
    write(world, "labB", "reference", [])
    assert not verdict()[0]


def test_an_unmeasured_reference_row_fails_even_where_it_is_listed(world):
    write(world, "labA", "reference", [row("sfdr_db", 70.0, 66.0, ">="), row("pedestal_mv", None, 1.953)])
    ok, text = verdict()
    assert not ok and "ERROR" in text


def test_a_failing_reference_row_passes_ci_only_where_it_is_listed(world):
    write(world, "labB", "reference", [row("settling_error_mv", 0.978, 0.977)])
    ok, text = verdict()
    assert not ok and "FAIL" in text
    write(world, "labB", "reference", [row("settling_error_mv", 0.976, 0.977)])
    assert verdict()[0]


def test_a_listed_row_that_passes_fails_ci_until_the_list_loses_it(world):
    write(world, "labA", "reference", [row("sfdr_db", 70.0, 66.0, ">="), row("pedestal_mv", 1.9, 1.953)])
    ok, text = verdict()
    assert not ok and "STALE" in text


def test_an_eased_frozen_row_fails(world, monkeypatch):
    ref = spec.load_reference()
    eased = copy.deepcopy(ref)
    eased["rows"]["ron_variation"]["limit"] = 20.0
    monkeypatch.setattr(ci_summary, "load_reference", lambda: eased)
    ok, text = verdict()
    assert not ok and "EASED" in text
    monkeypatch.setattr(ci_summary, "load_reference", lambda: ref)
    assert verdict()[0]


def test_every_lab_has_a_reference_report_the_summary_expects():
    from lodge.labs import LAB_IDS
    assert {lab for lab, _ in ci_summary.REFERENCES} == set(LAB_IDS)
    assert ("lab8", "layout_reference") in ci_summary.REFERENCES
